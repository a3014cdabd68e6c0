//! One NLDM point of an arc: the four Liberty quantities and the arc's sense. The deck
//! measures each copy's output edge by crossing count (copy r: input rises; copy f: input
//! falls); which one is cell_rise follows from the copies' output levels before the edges.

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

/// The output edge of copy `c` ("r": input rose, "f": input fell) as (delay from the input
/// threshold crossing, transition between slew thresholds / derate).
fn edge(m: &Measures, c: &str, out_rises: bool, t_in: f64, th: &Thresholds) -> Result<(f64, f64)> {
    let dir = if out_rises { "rise" } else { "fall" };
    let t = |q: &str| get(m, &format!("{c}_{q}_{dir}"));
    let delay = (t("th")? - t_in) * NS;
    let slew = (t("hi")? - t("lo")?).abs() * NS / th.slew_derate_from_library;
    Ok((delay, slew))
}

pub fn arc_point(m: &Measures, vdd: f64, th: &Thresholds) -> Result<ArcPoint> {
    // Copy r starts with its input low, copy f with it high: their outputs' DC levels give the
    // sense; the crossings measured after the edges show that each output switched.
    let high = |k: &str| get(m, k).map(|v| v > vdd / 2.0);
    let sense = match (high("v_r_0")?, high("v_f_0")?) {
        (true, false) => TimingSense::NegativeUnate,
        (false, true) => TimingSense::PositiveUnate,
        (r, f) => return Err(err!(402, "output does not follow the input (high with the input low: {r}, high: {f})")),
    };
    let (t_in_rise, t_in_fall) = (get(m, "t_in_rise")?, get(m, "t_in_fall")?);
    let positive = sense == TimingSense::PositiveUnate;
    let (dr, sr) = edge(m, "r", positive, t_in_rise, th)?;
    let (df, sf) = edge(m, "f", !positive, t_in_fall, th)?;
    let ((cell_rise, rise_transition), (cell_fall, fall_transition)) =
        if positive { ((dr, sr), (df, sf)) } else { ((df, sf), (dr, sr)) };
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
