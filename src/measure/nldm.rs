//! One NLDM point of a single-input arc: the four Liberty quantities and the arc's sense.
//! The deck measures both output edges by crossing count; which one is cell_rise follows
//! from the output levels before and after each input edge.

use super::NS;
use crate::err;
use crate::error::Result;
use crate::liberty::model::{Thresholds, TimingSense};
use crate::run::Measures;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcPoint {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    pub sense: TimingSense,
}

fn get(m: &Measures, k: &str) -> Result<f64> {
    m.get(k).copied().ok_or_else(|| err!(401, "measure {k} missing"))
}

/// Output edge `w` (1 = after the input rise, 2 = after the input fall) as
/// (delay from the input threshold crossing, transition between slew thresholds / derate).
fn edge(m: &Measures, w: u8, out_rises: bool, t_in: f64, th: &Thresholds) -> Result<(f64, f64)> {
    let dir = if out_rises { "rise" } else { "fall" };
    let t = |q: &str| get(m, &format!("t{w}_{q}_{dir}"));
    let delay = (t("th")? - t_in) * NS;
    let slew = (t("hi")? - t("lo")?).abs() * NS / th.slew_derate_from_library;
    Ok((delay, slew))
}

pub fn arc_point(m: &Measures, vdd: f64, th: &Thresholds) -> Result<ArcPoint> {
    let high = |k: &str| get(m, k).map(|v| v > vdd / 2.0);
    let (h0, h1, h2) = (high("v_out_0")?, high("v_out_1")?, high("v_out_2")?);
    let sense = match (h0, h1, h2) {
        (true, false, true) => TimingSense::NegativeUnate,
        (false, true, false) => TimingSense::PositiveUnate,
        _ => return Err(err!(402, "output does not follow the input (levels high: {h0} {h1} {h2})")),
    };
    let (t_in_rise, t_in_fall) = (get(m, "t_in_rise")?, get(m, "t_in_fall")?);
    let first_rises = sense == TimingSense::PositiveUnate;
    let (d1, s1) = edge(m, 1, first_rises, t_in_rise, th)?;
    let (d2, s2) = edge(m, 2, !first_rises, t_in_fall, th)?;
    let ((cell_rise, rise_transition), (cell_fall, fall_transition)) =
        if first_rises { ((d1, s1), (d2, s2)) } else { ((d2, s2), (d1, s1)) };
    Ok(ArcPoint { cell_rise, cell_fall, rise_transition, fall_transition, sense })
}

impl ArcPoint {
    /// The point as a probe for sizing the other points of its grid.
    pub fn probe(&self, slew_ns: f64, load_pf: f64) -> crate::deck::stimulus::Probe {
        crate::deck::stimulus::Probe {
            slew_ns,
            load_pf,
            delay: self.cell_rise.max(self.cell_fall),
            fastest: self.rise_transition.min(self.fall_transition),
            slowest: self.rise_transition.max(self.fall_transition),
        }
    }
}

/// An output this far from its DC level when the next input edge starts has not settled,
/// V: 2 mV is 0.1 % of VDD, a delay change far below what the step test resolves.
pub const SETTLE_V: f64 = 0.002;

/// How far the output is from its settled level just before the second input edge and at the
/// end of the run, V: the worst of the two. The DC levels are the state's own (from its DC
/// transfer), so a damaged cell's partial swing is not mistaken for a short window.
pub fn settle_error(m: &Measures, sense: TimingSense, dc: &super::dc::DcLevels) -> Result<f64> {
    let (after_rise, after_fall) = match sense {
        TimingSense::PositiveUnate => (dc.voh, dc.vol),
        _ => (dc.vol, dc.voh),
    };
    Ok((get(m, "v_out_1")? - after_rise).abs().max((get(m, "v_out_2")? - after_fall).abs()))
}
