//! Partial swing: which of the library's output thresholds a state's DC levels never cross.
//! NLDM tables are measured at the delay threshold (output_threshold_pct_*) and the slew
//! thresholds (slew_lower/upper_threshold_pct_*); an edge from VOL to VOH crosses a threshold
//! only if VOL is below it and VOH above. A state that misses one cannot have those tables at
//! the kit's thresholds, so its variant is "not timable" (no Liberty is written, nothing is
//! defaulted).

use super::dc::DcLevels;
use crate::liberty::model::Thresholds;

/// One threshold a state's output does not cross.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    /// Liberty attribute of the threshold, e.g. "slew_lower_threshold_pct_fall".
    pub threshold: &'static str,
    /// The threshold in V.
    pub volts: f64,
    /// "VOL" (VOL at or above the threshold) or "VOH" (VOH at or below it).
    pub level: &'static str,
    /// That level in V.
    pub value: f64,
}

impl Miss {
    pub fn describe(&self) -> String {
        let side = if self.level == "VOL" { "at or above" } else { "at or below" };
        format!("{} {:.4} V {side} {} ({:.4} V)", self.level, self.value, self.threshold, self.volts)
    }
}

/// The output thresholds of the library in V, with their Liberty names.
pub fn output_thresholds(th: &Thresholds, vdd: f64) -> [(&'static str, f64); 6] {
    let v = |pct: f64| vdd * pct / 100.0;
    [
        ("output_threshold_pct_rise", v(th.output_threshold_pct_rise)),
        ("output_threshold_pct_fall", v(th.output_threshold_pct_fall)),
        ("slew_lower_threshold_pct_rise", v(th.slew_lower_threshold_pct_rise)),
        ("slew_lower_threshold_pct_fall", v(th.slew_lower_threshold_pct_fall)),
        ("slew_upper_threshold_pct_rise", v(th.slew_upper_threshold_pct_rise)),
        ("slew_upper_threshold_pct_fall", v(th.slew_upper_threshold_pct_fall)),
    ]
}

/// Every output threshold the levels do not cross (empty: the state is timable).
pub fn misses(dc: DcLevels, th: &Thresholds, vdd: f64) -> Vec<Miss> {
    let mut out = Vec::new();
    for (name, v) in output_thresholds(th, vdd) {
        if dc.vol >= v {
            out.push(Miss { threshold: name, volts: v, level: "VOL", value: dc.vol });
        }
        if dc.voh <= v {
            out.push(Miss { threshold: name, volts: v, level: "VOH", value: dc.voh });
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn th() -> Thresholds {
        Thresholds::uniform(50.0, 20.0, 80.0)
    }

    #[test]
    fn partial_swing_misses_the_crossed_thresholds_only() {
        // inv_2 at P2 on X0: VOL 0.62 V misses both 20 % thresholds (0.36 V), not 50 %.
        let m = misses(DcLevels { voh: 1.8, vol: 0.62 }, &th(), 1.8);
        let names: Vec<_> = m.iter().map(|m| m.threshold).collect();
        assert_eq!(names, ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"]);
        assert!(m.iter().all(|m| m.level == "VOL"));
        assert!(misses(DcLevels { voh: 1.8, vol: 0.0 }, &th(), 1.8).is_empty());
        // Just at a threshold does not cross it; just past does.
        assert_eq!(misses(DcLevels { voh: 1.44, vol: 0.0 }, &th(), 1.8).len(), 2);
        assert!(misses(DcLevels { voh: 1.4401, vol: 0.3599 }, &th(), 1.8).is_empty());
        let low = misses(DcLevels { voh: 0.8, vol: 0.0 }, &th(), 1.8);
        assert_eq!(low.len(), 4);
        assert!(low.iter().all(|m| m.level == "VOH"));
    }
}
