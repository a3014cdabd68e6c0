//! The input ramp and the time window of one transient point.
//!
//! Liberty's input_net_transition is the slew between the library's slew thresholds divided
//! by slew_derate_from_library, so the full 0..VDD ramp lasts
//! slew * derate / (upper - lower).
//!
//! A transient point measures both input edges at once, on two copies of the cell (see
//! templates/nldm_tran.sp): each starts from its DC operating point at t_r0 = t_f0, so the run
//! needs to last only until both outputs have crossed their far slew thresholds. How long that
//! is, and how fine a step the output edges need, depends on the arc: `Stimulus::probe` runs
//! the grid's four corners with a generous window and a coarse step, and `Stimulus::sized`
//! sizes every written point from what the probes measured (`Estimate`). A window that ends
//! too early loses a measure, which is an error naming the deck, never a default.
//! `Stimulus::new` is the older sequential form (input rises, then falls, on one copy) kept
//! for the pin capacitance and the transistor-level path decks.

use crate::liberty::model::Thresholds;

/// Max internal time step of the conservative window, ns: on the step test's sample every
/// measure agrees with a 0.1 ps-step run within 0.1 ps.
pub const TMAX_NS: f64 = 0.0005;

/// Smallest max step a sized point uses, ns (the conservative step).
pub const TMAX_MIN_NS: f64 = TMAX_NS;

/// Max step of a sized point = the fastest estimated 20-80 % output transition over
/// STEPS_PER_EDGE, and at most the input ramp over STEPS_PER_RAMP: a fast input edge into a
/// slow output still kicks the output (nand3_1 at 0.01 ns / 0.02 pF read a delay 0.56 ps short
/// with a 9 ps step and 0.14 ps short with 3.7 ps). tests/step.rs checks a sample of every cell
/// against a 0.1 ps step.
pub const STEPS_PER_EDGE: f64 = 40.0;
pub const STEPS_PER_RAMP: f64 = 4.0;

/// Max step of a probe, ns: a probe only sizes the other points (its own values are not
/// written), so 5 ps is enough: the probes' estimate has a factor 40 of margin in the step.
pub const PROBE_TMAX_NS: f64 = 0.005;

/// A sized run lasts the input ramp, WINDOW_DELAYS estimated delays and WINDOW_TRANSITIONS
/// estimated output transitions after the edge starts: the far slew threshold is crossed
/// about half a transition after the delay, so the estimate may be off by a factor 2 or more.
pub const WINDOW_DELAYS: f64 = 2.0;
pub const WINDOW_TRANSITIONS: f64 = 4.0;

/// Fixed allowance added to every sized window, ns (covers the internal stages of a cell
/// whose estimated delay is small at a corner).
pub const WINDOW_MARGIN_NS: f64 = 0.05;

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

/// Full 0..VDD ramp durations (rise, fall) for an input_net_transition.
fn ramps(slew_ns: f64, th: &Thresholds) -> (f64, f64) {
    let full = |upper: f64, lower: f64| slew_ns * th.slew_derate_from_library * 100.0 / (upper - lower);
    (
        full(th.slew_upper_threshold_pct_rise, th.slew_lower_threshold_pct_rise),
        full(th.slew_upper_threshold_pct_fall, th.slew_lower_threshold_pct_fall),
    )
}

/// The conservative window's fixed settle allowance, ns.
pub const SETTLE_NS: f64 = 1.0;

/// The conservative window after an input edge, ns: the ramp twice over plus 1 ns and an RC
/// allowance of 30 ns/pF for the load. Needs no knowledge of the arc.
fn conservative_window(slew_ns: f64, load_pf: f64, th: &Thresholds) -> f64 {
    let (rise, fall) = ramps(slew_ns, th);
    2.0 * rise.max(fall) + SETTLE_NS + 30.0 * load_pf
}

impl Stimulus {
    /// Rising input edge then falling edge, each followed by the conservative window.
    pub fn new(slew_ns: f64, load_pf: f64, th: &Thresholds, tmax: f64) -> Stimulus {
        let window = conservative_window(slew_ns, load_pf, th);
        Stimulus::with_windows(slew_ns, load_pf, th, window, window, tmax)
    }

    /// A probe: both edges at once, the conservative window, the probe's coarse step.
    pub fn probe(slew_ns: f64, load_pf: f64, th: &Thresholds) -> Stimulus {
        Stimulus::simultaneous(slew_ns, load_pf, th, conservative_window(slew_ns, load_pf, th), PROBE_TMAX_NS)
    }

    /// A point sized from the probes: window and max step from the estimate at (slew, load).
    pub fn sized(slew_ns: f64, load_pf: f64, th: &Thresholds, est: &Estimate) -> Stimulus {
        let (rise, fall) = ramps(slew_ns, th);
        let e = est.at(slew_ns, load_pf);
        let window =
            rise.max(fall) + WINDOW_DELAYS * e.delay.max(0.0) + WINDOW_TRANSITIONS * e.slowest + WINDOW_MARGIN_NS;
        let tmax = (e.fastest / STEPS_PER_EDGE).min(rise.min(fall) / STEPS_PER_RAMP).max(TMAX_MIN_NS);
        Stimulus::simultaneous(slew_ns, load_pf, th, window, tmax)
    }

    /// Both edges from t_r0 (one per copy of the cell), the run `window` long after it.
    fn simultaneous(slew_ns: f64, load_pf: f64, th: &Thresholds, window: f64, tmax: f64) -> Stimulus {
        let (rise, fall) = ramps(slew_ns, th);
        let t_r0 = 0.05;
        let tmax = round_step(tmax);
        let tstop = t_r0 + window.max(rise.max(fall));
        Stimulus { slew_ns, load_pf, t_r0, t_r1: t_r0 + rise, t_f0: t_r0, t_f1: t_r0 + fall, tstop, tmax }
    }

    fn with_windows(slew_ns: f64, load_pf: f64, th: &Thresholds, after_rise: f64, after_fall: f64, tmax: f64) -> Self {
        let (rise, fall) = ramps(slew_ns, th);
        let t_r0 = 0.05;
        let t_r1 = t_r0 + rise;
        let t_f0 = t_r0 + after_rise.max(rise);
        let t_f1 = t_f0 + fall;
        let tmax = round_step(tmax);
        Stimulus { slew_ns, load_pf, t_r0, t_r1, t_f0, t_f1, tstop: t_f0 + after_fall.max(fall), tmax }
    }

    /// The same point with another max step (the step check's fine reference).
    pub fn with_tmax(self, tmax: f64) -> Stimulus {
        Stimulus { tmax: round_step(tmax), ..self }
    }
}

/// A max step rounded down to three significant digits (a short, exact decimal in the deck).
fn round_step(t: f64) -> f64 {
    let scale = 10f64.powi(2 - t.log10().floor() as i32);
    (t * scale).floor() / scale
}

/// What one probe measured, per output edge of the arc: delay and 20-80 % transition, ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Probe {
    pub slew_ns: f64,
    pub load_pf: f64,
    /// Largest delay of the two output edges.
    pub delay: f64,
    /// Smallest and largest output transition of the two edges.
    pub fastest: f64,
    pub slowest: f64,
}

/// Delay and transitions at the grid's four corners; inside, bilinear in (slew, load).
/// Delay and transition grow almost linearly with load and with slew, so the interpolation
/// stays within a small factor of the truth; the step has a factor 40 of margin and the
/// window SETTLE_TRANSITIONS, and both are checked after the run.
#[derive(Debug, Clone, PartialEq)]
pub struct Estimate {
    /// [slew low/high][load low/high]
    pub corners: [[Probe; 2]; 2],
}

impl Estimate {
    /// From the four corner probes in any order; None unless they span two slews and two loads.
    pub fn from_probes(p: &[Probe]) -> Option<Estimate> {
        let (s0, s1) = p.iter().fold((f64::INFINITY, 0.0f64), |(a, b), q| (a.min(q.slew_ns), b.max(q.slew_ns)));
        let (c0, c1) = p.iter().fold((f64::INFINITY, 0.0f64), |(a, b), q| (a.min(q.load_pf), b.max(q.load_pf)));
        let find = |s: f64, c: f64| p.iter().copied().find(|q| q.slew_ns == s && q.load_pf == c);
        if p.len() != 4 || s0 >= s1 || c0 >= c1 {
            return None;
        }
        Some(Estimate { corners: [[find(s0, c0)?, find(s0, c1)?], [find(s1, c0)?, find(s1, c1)?]] })
    }

    /// Interpolated probe at (slew, load), clamped to the corners' span.
    pub fn at(&self, slew_ns: f64, load_pf: f64) -> Probe {
        let c = &self.corners;
        let frac = |x: f64, lo: f64, hi: f64| ((x - lo) / (hi - lo)).clamp(0.0, 1.0);
        let u = frac(slew_ns, c[0][0].slew_ns, c[1][0].slew_ns);
        let v = frac(load_pf, c[0][0].load_pf, c[0][1].load_pf);
        let mix = |f: fn(&Probe) -> f64| {
            (1.0 - u) * (1.0 - v) * f(&c[0][0])
                + (1.0 - u) * v * f(&c[0][1])
                + u * (1.0 - v) * f(&c[1][0])
                + u * v * f(&c[1][1])
        };
        Probe { slew_ns, load_pf, delay: mix(|p| p.delay), fastest: mix(|p| p.fastest), slowest: mix(|p| p.slowest) }
    }
}

/// Seconds as ngspice text, with the `n` suffix so decks read in ns.
pub fn ns(t: f64) -> String {
    format!("{}n", fmt(t))
}

/// Plain number with enough digits to be exact for the project's grids.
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::bound::ARITH;

    fn th() -> Thresholds {
        Thresholds::uniform(50.0, 20.0, 80.0)
    }

    fn probe(s: f64, c: f64, d: f64, f: f64, sl: f64) -> Probe {
        Probe { slew_ns: s, load_pf: c, delay: d, fastest: f, slowest: sl }
    }

    #[test]
    fn estimate_is_bilinear_between_corners_and_clamped_outside() {
        let p = [
            probe(1.5, 0.3, 1.0, 0.8, 1.6),
            probe(0.01, 0.001, 0.01, 0.01, 0.02),
            probe(0.01, 0.3, 0.5, 0.7, 1.4),
            probe(1.5, 0.001, 0.2, 0.1, 0.3),
        ];
        let e = Estimate::from_probes(&p).unwrap();
        assert_eq!(e.at(0.01, 0.001), p[1]);
        let mid = e.at(0.755, 0.1505);
        let f = ARITH.figure("stimulus.mid_delay", mid.delay, (0.01 + 0.5 + 0.2 + 1.0) / 4.0, "centre of the probes");
        assert!(f.met(), "{}", f.line());
        assert_eq!(e.at(5.0, 9.0).delay, 1.0);
        assert!(Estimate::from_probes(&p[..3]).is_none());
    }

    #[test]
    fn sized_step_follows_the_fastest_edge_and_window_the_slowest() {
        let p = [
            probe(0.01, 0.001, 0.01, 0.01, 0.02),
            probe(0.01, 0.3, 0.5, 0.7, 1.4),
            probe(1.5, 0.001, 0.2, 0.1, 0.3),
            probe(1.5, 0.3, 1.0, 0.8, 1.6),
        ];
        let e = Estimate::from_probes(&p).unwrap();
        let st = Stimulus::sized(1.5, 0.3, &th(), &e);
        let f = ARITH.figure("stimulus.tmax", st.tmax, 0.02, "0.8 ns / 40");
        assert!(f.met(), "{}", f.line());
        assert_eq!(round_step(0.000555111), 0.000555);
        let ramp = 1.5 / 0.6;
        assert_eq!(st.t_f0, st.t_r0);
        let end = st.t_r0 + ramp + 2.0 * 1.0 + 4.0 * 1.6 + 0.05;
        let f = ARITH.figure("stimulus.tstop", st.tstop, end, "ramp, 2 delays, 4 transitions and the margin");
        assert!(f.met(), "{}", f.line());
        let fast = Stimulus::sized(0.01, 0.001, &th(), &e);
        assert_eq!(fast.tmax, TMAX_MIN_NS);
        assert!(fast.tstop < Stimulus::new(0.01, 0.001, &th(), TMAX_NS).tstop);
    }
}
