//! The input ramp and the time window of one transient point.
//!
//! Liberty's input_net_transition is the slew between the library's slew thresholds divided
//! by slew_derate_from_library, so the full 0..VDD ramp lasts
//! slew * derate / (upper - lower).

use crate::liberty::model::Thresholds;

/// Max internal time step, ns. Chosen by the step test (tests/deck_step.rs): on a fixed sample
/// every measure agrees with a 0.1 ps-step run within 0.1 ps.
pub const TMAX_NS: f64 = 0.0005;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stimulus {
    pub slew_ns: f64,
    pub load_pf: f64,
    pub t_r0: f64,
    pub t_r1: f64,
    pub t_f0: f64,
    pub t_f1: f64,
    pub tstop: f64,
    pub tmax: f64,
}

impl Stimulus {
    /// Rising input edge then falling edge, each followed by a window long enough for the
    /// output to settle: the ramp twice over plus an RC allowance for the load.
    pub fn new(slew_ns: f64, load_pf: f64, th: &Thresholds, tmax: f64) -> Stimulus {
        let full = |upper: f64, lower: f64| slew_ns * th.slew_derate_from_library * 100.0 / (upper - lower);
        let rise = full(th.slew_upper_threshold_pct_rise, th.slew_lower_threshold_pct_rise);
        let fall = full(th.slew_upper_threshold_pct_fall, th.slew_lower_threshold_pct_fall);
        let window = 2.0 * rise.max(fall) + 1.0 + 30.0 * load_pf;
        let t_r0 = 0.05;
        let t_r1 = t_r0 + rise;
        let t_f0 = t_r1 + window;
        let t_f1 = t_f0 + fall;
        Stimulus { slew_ns, load_pf, t_r0, t_r1, t_f0, t_f1, tstop: t_f1 + window, tmax }
    }
}

/// Seconds as ngspice text, with the `n` suffix so decks read in ns.
pub fn ns(t: f64) -> String {
    format!("{}n", fmt(t))
}

/// Plain number with enough digits to be exact for our grids.
pub fn fmt(x: f64) -> String {
    let s = format!("{x:.12}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" { "0".into() } else { s.to_string() }
}

/// The template fields of the ramp and the transient: t_r0, t_r1, t_f0, t_f1, tstop, tmax.
pub fn vars(st: &Stimulus) -> Vec<(&'static str, String)> {
    vec![
        ("t_r0", ns(st.t_r0)),
        ("t_r1", ns(st.t_r1)),
        ("t_f0", ns(st.t_f0)),
        ("t_f1", ns(st.t_f1)),
        ("tstop", ns(st.tstop)),
        ("tmax", ns(st.tmax)),
    ]
}
