//! DC transfer per sensitised arc state: the output against the related input, the side inputs
//! at the state's levels, fresh or damaged. VOL and VOH are the output at the input rails (the
//! rail that drives the output low or high by the state's sense); VIL and VIH are the inputs
//! where the gain, sign(sense) * dVout/dVin, crosses 1: VIL the lowest rising crossing, VIH the
//! highest falling one; NML = VIL - VOL, NMH = VOH - VIH. A curve whose gain never reaches 1 (a
//! broken stage) has no VIL or VIH and no margins: it says so, with its largest gain.
//!
//! `procedure` runs the rounds: one sweep up and down (the curves must agree: no hysteresis,
//! no second operating point), finer sweeps where the output moves more than `bound::DC_REFINE`
//! between points, then the unity-gain points by multisection on the small-signal gain. Every
//! stopping rule is a count (rounds, points, a voltage resolution), never a time.

pub mod groups;
pub mod procedure;

use crate::err;
use crate::error::Result;
use crate::liberty::model::TimingSense;
use crate::logic::State;
use crate::measure::dc::DcLevels;

/// Step of the first sweep, V.
pub const SWEEP_STEP: f64 = 0.001;

/// Rounds of finer sweeps at most; after them the curve's coarsest step is what it is and
/// `Transfer::max_step` says so.
pub const ZOOM_ROUNDS: usize = 4;

/// Inner steps of one finer sweep at most, and the finest input step it may take, V.
pub const ZOOM_STEPS: usize = 200;
pub const ZOOM_MIN_STEP: f64 = 1e-7;

/// Points of each gain evaluation across a bracket (ends included), rounds at most, and the
/// bracket width at which the multisection stops, V: four rounds of 10 sub-intervals take a
/// 2 mV bracket to 0.2 uV.
pub const UNITY_POINTS: usize = 11;
pub const UNITY_ROUNDS: usize = 4;
pub const UNITY_RESOLUTION: f64 = 1e-6;

/// The small-signal frequency of the gain decks, Hz: 1 mHz makes a femtofarad's admittance
/// (6e-18 S) negligible against any conductance that holds a node at DC.
pub const GAIN_FREQ: f64 = 1e-3;

/// One arc state's DC transfer.
#[derive(Debug, Clone, PartialEq)]
pub struct Transfer {
    pub state: State,
    pub vdd: f64,
    /// (input, output) in V, input ascending from 0 to VDD: the first sweep's points and the
    /// finer sweeps' points between them.
    pub curve: Vec<(f64, f64)>,
    pub vol: f64,
    pub voh: f64,
    pub vil: Option<f64>,
    pub vih: Option<f64>,
    pub nml: Option<f64>,
    pub nmh: Option<f64>,
    /// The largest gain seen: the curve's steps and every small-signal gain evaluated.
    pub max_gain: f64,
    /// The largest |up - down| of the first sweep, V.
    pub hysteresis: f64,
    /// The largest output change between neighbouring curve points, V.
    pub max_step: f64,
    /// The first sweep's deck, for messages.
    pub deck: String,
}

impl Transfer {
    /// Output levels with the input at 0 V and at VDD, lower and higher: what the partial-swing
    /// classification reads (`measure::swing`), whatever the sense.
    pub fn levels(&self) -> DcLevels {
        let (a, b) = rail_outputs(&self.curve);
        DcLevels { voh: a.max(b), vol: a.min(b) }
    }

    /// The output at input `x`, linear between curve points (None outside the curve).
    pub fn at(&self, x: f64) -> Option<f64> {
        interpolate(&self.curve, x)
    }
}

/// +1 for a positive-unate state, -1 for a negative-unate one.
pub fn sign(sense: TimingSense) -> Result<f64> {
    match sense {
        TimingSense::PositiveUnate => Ok(1.0),
        TimingSense::NegativeUnate => Ok(-1.0),
        TimingSense::NonUnate => Err(err!(431, "a non_unate arc state has no DC transfer sense")),
    }
}

/// The output with the input at the first and at the last curve point (0 V and VDD).
pub fn rail_outputs(curve: &[(f64, f64)]) -> (f64, f64) {
    let first = curve.first().map_or(f64::NAN, |p| p.1);
    let last = curve.last().map_or(f64::NAN, |p| p.1);
    (first, last)
}

/// (VOL, VOH): the output at the rail that drives it low and at the one that drives it high.
pub fn levels(curve: &[(f64, f64)], sense: TimingSense) -> Result<(f64, f64)> {
    let (lo_in, hi_in) = rail_outputs(curve);
    Ok(if sign(sense)? > 0.0 { (lo_in, hi_in) } else { (hi_in, lo_in) })
}

/// (NML, NMH) = (VIL - VOL, VOH - VIH), each where its unity point exists.
pub fn margins(vol: f64, voh: f64, vil: Option<f64>, vih: Option<f64>) -> (Option<f64>, Option<f64>) {
    (vil.map(|l| l - vol), vih.map(|h| voh - h))
}

/// Linear interpolation of sorted (x, y) points; None outside them or for an empty curve.
pub fn interpolate(curve: &[(f64, f64)], x: f64) -> Option<f64> {
    let i = curve.partition_point(|p| p.0 < x);
    match (i.checked_sub(1).and_then(|j| curve.get(j)), curve.get(i)) {
        (_, Some(b)) if b.0 == x => Some(b.1),
        (Some(a), Some(b)) => Some(a.1 + (b.1 - a.1) * (x - a.0) / (b.0 - a.0)),
        _ => None,
    }
}

/// Gain of each curve step (sign(sense) * dVout/dVin), at the step's middle: (x, gain).
pub fn step_gains(curve: &[(f64, f64)], s: f64) -> Vec<(f64, f64)> {
    curve.windows(2).map(|w| (0.5 * (w[0].0 + w[1].0), s * (w[1].1 - w[0].1) / (w[1].0 - w[0].0))).collect()
}

/// Which way the gain crosses 1 at a unity point: rising at VIL, falling at VIH.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Crossing {
    Rising,
    Falling,
}

/// Index j of the first (Rising) or last (Falling) pair (gains[j], gains[j+1]) that crosses 1
/// that way: below 1 then at or above it, or at or above then below.
pub fn crossing(gains: &[f64], which: Crossing) -> Option<usize> {
    let hit = |j: usize| match which {
        Crossing::Rising => gains[j] < 1.0 && gains[j + 1] >= 1.0,
        Crossing::Falling => gains[j] >= 1.0 && gains[j + 1] < 1.0,
    };
    let mut js = 0..gains.len().saturating_sub(1);
    match which {
        Crossing::Rising => js.find(|&j| hit(j)),
        Crossing::Falling => js.rev().find(|&j| hit(j)),
    }
}

/// Where the gain is 1 between (x0, g0) and (x1, g1), linearly.
pub fn unity_between(x0: f64, g0: f64, x1: f64, g1: f64) -> f64 {
    x0 + (1.0 - g0) * (x1 - x0) / (g1 - g0)
}

/// `n` points from `a` to `b`, ends included.
pub fn spread(a: f64, b: f64, n: usize) -> Vec<f64> {
    (0..n).map(|k| if k + 1 == n { b } else { a + (b - a) * k as f64 / (n - 1) as f64 }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn interpolation_inside_and_outside() {
        let c = [(0.0, 1.0), (1.0, 3.0), (2.0, 3.0)];
        assert_eq!(interpolate(&c, 0.5), Some(2.0));
        assert_eq!(interpolate(&c, 0.0), Some(1.0));
        assert_eq!(interpolate(&c, 2.0), Some(3.0));
        assert_eq!(interpolate(&c, 1.5), Some(3.0));
        assert_eq!(interpolate(&c, -0.1), None);
        assert_eq!(interpolate(&c, 2.1), None);
        assert_eq!(interpolate(&[], 0.0), None);
    }

    #[test]
    fn crossings_first_rising_last_falling() {
        let g = [-0.5, 0.5, 2.0, 5.0, 0.5, 3.0, 0.2, -1.0];
        assert_eq!(crossing(&g, Crossing::Rising), Some(1));
        assert_eq!(crossing(&g, Crossing::Falling), Some(5));
        assert_eq!(crossing(&[0.2, 0.9, 0.5], Crossing::Rising), None);
        assert_eq!(crossing(&[2.0, 3.0], Crossing::Falling), None);
        assert_eq!(crossing(&[], Crossing::Rising), None);
        assert_eq!(unity_between(1.0, 0.0, 2.0, 2.0), 1.5);
    }

    #[test]
    fn levels_follow_the_sense() {
        let c = [(0.0, 1.75), (1.0, 0.75), (1.8, 0.25)];
        assert_eq!(levels(&c, TimingSense::NegativeUnate).unwrap(), (0.25, 1.75));
        assert_eq!(levels(&c, TimingSense::PositiveUnate).unwrap(), (1.75, 0.25));
        assert_eq!(levels(&c, TimingSense::NonUnate).unwrap_err().code, 431);
        let (nml, nmh) = margins(0.1, 1.7, Some(0.7), None);
        assert_eq!((nml, nmh), (Some(0.7 - 0.1), None));
        let g = step_gains(&c, -1.0);
        assert_eq!(g[0], (0.5, 1.0));
        assert_eq!(spread(0.0, 1.0, 3), [0.0, 0.5, 1.0]);
    }
}
