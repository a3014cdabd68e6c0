//! Sign-off checks of the breakdown model itself: the B-source line of a generated cell deck
//! against I = K*V^p from Table I, and the DC levels a source between a gate and the output
//! gives, against a prediction from first principles (the fresh cell's output I-V).

use super::bound::{self, BSOURCE, DC_LEVEL};
use super::checks::get;
use super::figure::Figure;
use crate::characterize::DC_STEP;
use crate::deck::bench::{Bench, bsource_iv};
use crate::deck::{BSOURCE_PREFIX, Deck};
use crate::err;
use crate::error::Result;
use crate::kit::topology::channel_sides;
use crate::measure::dc::DcLevels;
use crate::run::Runner;
use crate::scenario::Scenario;

/// The breakdown B-source line of a generated deck: its one element named `Bobd_...`.
pub fn bsource_line(deck: &Deck) -> Result<&str> {
    let n = BSOURCE_PREFIX.len();
    let lines: Vec<&str> = deck
        .text
        .lines()
        .map(str::trim)
        .filter(|l| l.get(..n).is_some_and(|p| p.eq_ignore_ascii_case(BSOURCE_PREFIX)))
        .collect();
    match lines[..] {
        [l] => Ok(l),
        _ => Err(err!(716, "deck {}: {} breakdown lines ({BSOURCE_PREFIX}...), expected one", deck.name, lines.len())),
    }
}

/// The B-source line of the DC transfer deck characterisation runs for `damaged` (the very
/// text ngspice simulates), swept alone at V(g,d) = +-1 V and +-VDD: the current ngspice
/// reports through it against I = K*V^p of `sc` from Table I. The worst of the four points.
pub fn bsource(runner: &Runner, damaged: &Bench, sc: &Scenario, tag: &str) -> Result<Figure> {
    let deck = damaged.dc_transfer(DC_STEP)?;
    let line = bsource_line(&deck)?;
    line_against_table(runner, line, &format!("deck {}", deck.name), damaged.vdd, sc, &format!("bsource.{tag}"))
}

/// Any B-source line (`from`: where it was taken) swept alone at V(g,d) = +-1 V and +-`vdd`:
/// the current ngspice reports through it against I = K*V^p of `sc` from Table I, the worst
/// of the four points as figure `name`.
pub fn line_against_table(
    runner: &Runner,
    line: &str,
    from: &str,
    vdd: f64,
    sc: &Scenario,
    name: &str,
) -> Result<Figure> {
    let at = [-vdd, -1.0, 1.0, vdd];
    let m = runner.run(&bsource_iv(line, &at)?)?;
    let mut figs = Vec::new();
    for (k, v) in at.iter().enumerate() {
        let (sim, want) = (get(&m, &format!("i_{k}"))?, sc.current(*v));
        let what = format!("at {v} V: ngspice through `{}` of {from} vs Table I {}", abridged(line), sc.level);
        figs.push(BSOURCE.figure(name, sim, want, what));
    }
    Ok(bound::worst(figs).expect("four points"))
}

/// A line cut to its element and nodes, for messages.
fn abridged(line: &str) -> String {
    line.split_whitespace().take(3).collect::<Vec<_>>().join(" ")
}

/// I-V sample step, V (see `bound::DC_LEVEL`).
const IV_STEP: f64 = 0.002;

/// The voltage on `device`'s gate as a function of the arc's input level: the input itself
/// (None) or a side input's rail. The prediction adds the source's current to the output
/// node, so the device's output-side channel terminal must be the arc's output pin and its
/// gate must sit on an ideal source; anything else is an error.
fn gate_level(fresh: &Bench, device: &str) -> Result<Option<f64>> {
    let st = &fresh.state;
    let outputs: Vec<String> = std::iter::once(&st.pin).chain(&fresh.other_outputs).cloned().collect();
    let (out_side, _) = channel_sides(&fresh.cell, &outputs, device)?;
    let cell = &fresh.cell.name;
    if out_side != st.pin {
        return Err(err!(
            718,
            "cell {cell}: {device}'s output-side terminal is {out_side}, not the arc's output {}; \
             the DC prediction needs a source into the output node",
            st.pin
        ));
    }
    let g = fresh.cell.device(device).map(|d| d.gate()).unwrap_or_default();
    if g == st.related_pin {
        return Ok(None);
    }
    match st.side.iter().find(|(p, _)| p == g) {
        Some((_, high)) => Ok(Some(if *high { fresh.vdd } else { 0.0 })),
        None => Err(err!(
            718,
            "cell {cell}: {device}'s gate {g} is neither the arc's input {} nor a side input of arc {}; \
             the DC prediction needs the gate on an ideal source",
            st.related_pin,
            fresh.arc_name()
        )),
    }
}

/// The breakdown level from first principles: for the input at each rail, where the fresh
/// cell's output I-V (ngspice, side inputs at their state) balances the Table I current of a
/// source from `device`'s gate (the arc's input or a side input) into the output. The lower
/// balance point against the damaged cell's VOL, the higher against its VOH.
pub fn dc_levels(
    runner: &Runner,
    fresh: &Bench,
    sc: &Scenario,
    device: &str,
    measured: DcLevels,
    tag: &str,
) -> Result<Vec<Figure>> {
    let gate = gate_level(fresh, device)?;
    let vdd = fresh.vdd;
    let n = (vdd / IV_STEP).round() as usize;
    let at: Vec<f64> = (0..=n).map(|k| k as f64 * IV_STEP).collect();
    let mut levels = Vec::new();
    for vin in [vdd, 0.0] {
        let vg = gate.unwrap_or(vin);
        let m = runner.run(&fresh.output_iv(vin, 0.001, &at)?)?;
        // Net current into the output node at forced V: the cell's (-i(Vout) is what it sinks)
        // minus the breakdown current it receives from the gate; zero at the DC level.
        let f = |k: usize| get(&m, &format!("i_out_{k}")).map(|i| i + sc.current(vg - at[k]));
        let mut pred = None;
        for (k, x) in at.iter().enumerate().take(n) {
            let (a, b) = (f(k)?, f(k + 1)?);
            if a == 0.0 || a.signum() != b.signum() {
                pred = Some(x + IV_STEP * a / (a - b));
                break;
            }
        }
        levels.push(pred.ok_or_else(|| err!(714, "input at {vin} V: no balance point on the I-V curve"))?);
    }
    let (lo, hi) = (levels[0].min(levels[1]), levels[0].max(levels[1]));
    let what = format!("measured vs predicted from fresh I-V and Table I {} on {device}", sc.level);
    Ok(vec![
        DC_LEVEL.figure(format!("dc.{tag}.vol"), measured.vol, lo, &what),
        DC_LEVEL.figure(format!("dc.{tag}.voh"), measured.voh, hi, &what),
    ])
}
