//! Input pin capacitance: charge per edge / VDD, breakdown leakage already taken out in the deck.

use super::PF;
use crate::err;
use crate::error::Result;
use crate::run::Measures;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCap {
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl PinCap {
    /// Liberty `capacitance`: the mean of the two edges.
    pub fn capacitance(&self) -> f64 {
        0.5 * (self.rise_capacitance + self.fall_capacitance)
    }
}

pub fn pin_cap(m: &Measures, vdd: f64) -> Result<PinCap> {
    let q = |k: &str| m.get(k).copied().ok_or_else(|| err!(411, "measure {k} missing"));
    // The source delivers charge on the rising edge, so its current is negative there.
    let c = PinCap { rise_capacitance: -q("q_rise")? / vdd * PF, fall_capacitance: q("q_fall")? / vdd * PF };
    if c.rise_capacitance <= 0.0 || c.fall_capacitance <= 0.0 {
        return Err(err!(412, "non-positive pin capacitance {c:?}"));
    }
    Ok(c)
}
