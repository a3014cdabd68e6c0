//! Where a sampled point lies on the grid of the table it is read against. The unseen check
//! (`verify::unseen`) and the reference deck (`verify::reference::timing`) call their points
//! "off the grid": P5 asks for the error at points the fit never saw, which is the error of
//! the tables' interpolation only where the point is not a grid point. This module checks each
//! point against its grid apart from the sampler that draws it (`sample::off_grid`), before any
//! run: a sampler that lands on a grid line, or outside the interval it claims, makes the check
//! an error (738) instead of a figure measured at the tables' own points.

use crate::err;
use crate::error::Result;

/// Least distance of a point from either grid value of its interval, as a fraction of the
/// interval's width, on each axis: the project's meaning of "off the grid". A point nearer a
/// grid line reads that line's own value within 1 % of the interval's change; the sampler draws
/// to the same rule.
pub const MIN_INTERIOR: f64 = 0.01;

/// Which interval of `index_1` (input_net_transition) a point must lie in.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Within {
    /// Any interval of the grid's span.
    Span,
    /// The grid's largest-slew interval (index_1's last two values).
    LastSlew,
}

/// The interval of `ax` holding `x` strictly inside, and `x`'s distance from the nearer end as a
/// fraction of the interval's width; None outside the span or on a grid value.
pub fn interior(ax: &[f64], x: f64) -> Option<(usize, f64)> {
    let k = ax.windows(2).position(|w| w[0] < x && x < w[1])?;
    let (lo, hi) = (ax[k], ax[k + 1]);
    Some((k, ((x - lo) / (hi - lo)).min((hi - x) / (hi - lo))))
}

/// Every point off both axes' grid values by at least `MIN_INTERIOR` of its interval, and in the
/// interval `within` names; error 738 naming `what`, the point, the axis and where it lies.
pub fn require(what: &str, index_1: &[f64], index_2: &[f64], pts: &[(f64, f64)], within: Within) -> Result<()> {
    if pts.is_empty() {
        return Err(err!(738, "{what}: no points to check against the grid"));
    }
    for &(s, c) in pts {
        for (axis, ax, x) in [("input_net_transition", index_1, s), ("total_output_net_capacitance", index_2, c)] {
            match interior(ax, x) {
                Some((_, f)) if f >= MIN_INTERIOR => {}
                Some((k, f)) => {
                    return Err(err!(
                        738,
                        "{what}: point ({s} ns, {c} pF) is not off the grid: {axis} {x} lies {:.3} % of the \
                         interval {}..{} from its nearer end (at least {} % wanted)",
                        100.0 * f,
                        ax[k],
                        ax[k + 1],
                        100.0 * MIN_INTERIOR
                    ));
                }
                None => {
                    return Err(err!(
                        738,
                        "{what}: point ({s} ns, {c} pF) is not off the grid: {axis} {x} is a grid value or outside \
                         {:?}",
                        ax
                    ));
                }
            }
        }
        if within == Within::LastSlew {
            let n = index_1.len();
            if n < 2 || !(index_1[n - 2] < s && s < index_1[n - 1]) {
                return Err(err!(
                    738,
                    "{what}: point ({s} ns, {c} pF) is not in the largest-slew interval of {:?}",
                    index_1
                ));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const I1: [f64; 4] = [0.01, 0.05, 0.2, 1.5];
    const I2: [f64; 3] = [0.0005, 0.005, 0.05];

    /// A point at fraction `f` of interval `k` of `ax`, from its lower end.
    fn at(ax: &[f64], k: usize, f: f64) -> f64 {
        ax[k] + f * (ax[k + 1] - ax[k])
    }

    #[test]
    fn interior_points_pass_on_both_axes_and_in_the_last_interval() {
        let p = [(at(&I1, 0, 0.5), at(&I2, 1, 0.3)), (at(&I1, 2, 0.98), at(&I2, 0, 0.02))];
        require("t", &I1, &I2, &p, Within::Span).unwrap();
        require("t", &I1, &I2, &p[1..], Within::LastSlew).unwrap();
        assert_eq!(interior(&I1, at(&I1, 2, 0.25)).map(|x| x.0), Some(2));
    }

    /// Each axis, each end of an interval: just inside MIN_INTERIOR passes, just past fails.
    #[test]
    fn the_margin_s_edge_on_each_axis_and_each_end() {
        let (ok, miss) = (MIN_INTERIOR * 1.01, MIN_INTERIOR * 0.99);
        for (f_ok, f_miss) in [(ok, miss), (1.0 - ok, 1.0 - miss)] {
            let c = at(&I2, 1, 0.5);
            require("t", &I1, &I2, &[(at(&I1, 1, f_ok), c)], Within::Span).unwrap();
            let e = require("t", &I1, &I2, &[(at(&I1, 1, f_miss), c)], Within::Span).unwrap_err();
            assert!(e.code == 738 && e.msg.contains("input_net_transition"), "{e}");
            let s = at(&I1, 1, 0.5);
            require("t", &I1, &I2, &[(s, at(&I2, 0, f_ok))], Within::Span).unwrap();
            let e = require("t", &I1, &I2, &[(s, at(&I2, 0, f_miss))], Within::Span).unwrap_err();
            assert!(e.code == 738 && e.msg.contains("total_output_net_capacitance"), "{e}");
        }
    }

    /// Grid points, points outside the span and an empty list fail; one bad point among good ones.
    #[test]
    fn grid_values_outside_points_and_no_points_fail() {
        let good = (at(&I1, 1, 0.5), at(&I2, 1, 0.5));
        for bad in [(I1[2], good.1), (good.0, I2[0]), (I1[3], I2[2]), (2.0, good.1), (good.0, 1e-5)] {
            let e = require("t", &I1, &I2, &[good, bad, good], Within::Span).unwrap_err();
            assert_eq!(e.code, 738, "{bad:?}");
        }
        assert_eq!(require("t", &I1, &I2, &[], Within::Span).unwrap_err().code, 738);
    }

    /// The sampler's points pass over many seeds; the same points moved to their nearest grid
    /// value on either axis (a sampler that snaps to the grid) fail.
    #[test]
    fn the_sampler_s_points_pass_and_the_same_points_snapped_to_the_grid_fail() {
        let nearest = |ax: &[f64], x: f64| *ax.iter().min_by(|a, b| (*a - x).abs().total_cmp(&(*b - x).abs())).unwrap();
        for seed in 0..200 {
            let p = crate::verify::sample::off_grid(&I1, &I2, 20, seed);
            require("t", &I1, &I2, &p, Within::Span).unwrap();
            let last = crate::verify::sample::off_grid(&I1[2..], &I2, 1, seed);
            require("t", &I1, &I2, &last, Within::LastSlew).unwrap();
            let snap1: Vec<_> = p.iter().map(|&(s, c)| (nearest(&I1, s), c)).collect();
            let snap2: Vec<_> = p.iter().map(|&(s, c)| (s, nearest(&I2, c))).collect();
            assert_eq!(require("t", &I1, &I2, &snap1, Within::Span).unwrap_err().code, 738);
            assert_eq!(require("t", &I1, &I2, &snap2, Within::Span).unwrap_err().code, 738);
        }
    }

    /// The last slew interval is claimed: a point in the interval before it fails, the last passes.
    #[test]
    fn a_point_outside_the_claimed_last_interval_fails() {
        let c = at(&I2, 1, 0.5);
        require("t", &I1, &I2, &[(at(&I1, 2, 0.5), c)], Within::LastSlew).unwrap();
        let e = require("t", &I1, &I2, &[(at(&I1, 1, 0.5), c)], Within::LastSlew).unwrap_err();
        assert!(e.msg.contains("largest-slew interval"), "{e}");
    }
}
