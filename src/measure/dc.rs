//! DC levels from the transfer sweep: VOH and VOL of a single-input arc.

use crate::err;
use crate::error::Result;
use crate::run::Measures;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DcLevels {
    pub voh: f64,
    pub vol: f64,
}

pub fn levels(m: &Measures) -> Result<DcLevels> {
    let g = |k: &str| m.get(k).copied().ok_or_else(|| err!(421, "measure {k} missing"));
    let (a, b) = (g("v_out_lo_in")?, g("v_out_hi_in")?);
    Ok(DcLevels { voh: a.max(b), vol: a.min(b) })
}
