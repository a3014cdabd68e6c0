//! The partial-swing classification (`measure::swing`, from DC levels) against a direct
//! transient: per state, one run at the grid's slowest point (largest input transition and
//! load), the input rising then falling, each edge followed by the conservative window. The
//! lowest output after the edge that drives it low and the highest after the edge that drives
//! it high are held against each of the library's six output thresholds: where the state
//! misses a threshold the output must not cross it, everywhere else it must cross it.

use super::bound::{SWING_SIDE, Side};
use super::checks::get;
use super::figure::Figure;
use crate::characterize::{Setup, Swing, grid};
use crate::deck::bench::Bench;
use crate::deck::stimulus::{PROBE_TMAX_NS, Stimulus};
use crate::err;
use crate::error::Result;
use crate::measure::swing::output_thresholds;
use crate::run::Runner;

/// The swing run of one state: sequential edges at the grid's slowest point. Its step is the
/// probes' coarse one: the extremes are settled levels, not edges.
pub fn slowest(setup: &Setup, b: &Bench) -> Result<Stimulus> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    let last = |v: &[f64]| v.last().copied().ok_or_else(|| err!(719, "pin {}: empty grid", b.state.pin));
    Ok(Stimulus::new(last(&i1)?, last(&i2)?, &b.th, PROBE_TMAX_NS))
}

/// One figure per state, threshold and level (VOL side: the lowest output; VOH side: the
/// highest), named `swing.<tag>.<arc>.<threshold>.<vol|voh>`. `swings` is the classification
/// of the same states as `benches`, in the same order (a timable variant's miss nothing).
pub fn swing_sides(
    runner: &Runner,
    setup: &Setup,
    benches: &[Bench],
    swings: &[Swing],
    tag: &str,
) -> Result<Vec<Figure>> {
    if benches.len() != swings.len() || benches.iter().zip(swings).any(|(b, s)| b.state != s.state) {
        return Err(err!(719, "{tag}: the classification does not list the benches' states in order"));
    }
    let decks: Vec<_> = benches.iter().map(|b| b.swing(&slowest(setup, b)?)).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    let mut figs = Vec::new();
    for ((b, s), (d, m)) in benches.iter().zip(swings).zip(decks.iter().zip(&res)) {
        let extreme = |k: &str| get(m, k).map_err(|e| d.blame(e));
        for (level, v, dc) in [("VOL", extreme("v_lo")?, s.dc.vol), ("VOH", extreme("v_hi")?, s.dc.voh)] {
            for (threshold, volts) in output_thresholds(&b.th, b.vdd) {
                let missed = s.misses.iter().any(|m| m.threshold == threshold && m.level == level);
                // A missed VOL stays above the threshold, a crossed one goes below; VOH the other way.
                let side = match (level == "VOL", missed) {
                    (true, true) | (false, false) => Side::Above,
                    _ => Side::Below,
                };
                let (what, ext) = if level == "VOL" { ("lowest", "low") } else { ("highest", "high") };
                figs.push(SWING_SIDE.side_figure(
                    format!("swing.{tag}.{}.{threshold}.{}", b.arc_name(), level.to_ascii_lowercase()),
                    v,
                    volts,
                    side,
                    format!(
                        "{level} {dc:.4} V (DC) classified {} {threshold}; {what} output after the edge that \
                         drives it {ext}, {}",
                        if missed { "missing" } else { "crossing" },
                        d.name
                    ),
                ));
            }
        }
    }
    Ok(figs)
}
