//! The reference's timing check: a fixed-seed sample of off-grid (input transition, load)
//! points on the states of a *written* Liberty cell, run on the reference deck (`tran`), and
//! each table class of the written groups interpolated there against what the reference
//! measured, through `bound::UNSEEN`. The states come from the written groups themselves: a
//! group's `when` (a conjunction of literals, `!A1&A2`) sets the side inputs, its related_pin
//! and timing_sense the arc. Which class a run measures follows from the direction the output
//! took (its levels); whether that direction is the one the written sense predicts is a
//! figure of its own (`bound::SENSE`, one-sided).
//!
//! The sample, per cell: for every output pin `POINTS_PER_PIN` points, the first inside the
//! grid's largest-slew interval (where a fault in the input ramp shows most), each on one state
//! picked by the seed, both input edges; and for the pins of `ALL_STATES` every state at one
//! more point, both edges, whose maximum over each sense's states is also held against the
//! unconditioned (worst) group.

use super::kit::KitHeader;
use super::tran::{self, RefCell, RefEdge, RefPoint};
use crate::err;
use crate::error::Result;
use crate::kit::{Kit, LIBRARY};
use crate::liberty::model::{Cell, Direction, Pin, Timing, TimingSense};
use crate::run::Runner;
use crate::verify::bound::{self, SENSE, Side, UNSEEN};
use crate::verify::checks::{CLASSES, class_table};
use crate::verify::figure::Figure;
use crate::verify::off_grid::{Within, require};
use crate::verify::sample::{SplitMix, off_grid};

/// Output pins whose every state runs at one point, both edges: (cell, related pin (None:
/// every input), output pin).
pub const ALL_STATES: [(&str, Option<&str>, &str); 3] = [
    ("sky130_fd_sc_hd__a21oi_2", Some("B1"), "Y"),
    ("sky130_fd_sc_hd__mux2i_1", Some("S"), "Y"),
    ("sky130_fd_sc_hd__fa_1", None, "SUM"),
];

/// Sampled points per output pin (the first in the largest-slew interval of the grid).
pub const POINTS_PER_PIN: usize = 2;

/// One reference run and the written group it is held against.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub point: RefPoint,
    /// The group's `when` (None: the arc has no side inputs) and timing_sense.
    pub when: Option<String>,
    pub sense: TimingSense,
    /// Part of an `ALL_STATES` set (every state of the pin at one point).
    pub all_states: bool,
}

/// A cell's reference runs.
#[derive(Debug, Clone)]
pub struct Sample {
    pub cell: RefCell,
    pub cases: Vec<Case>,
}

/// The literals of a `when`: `!A1&A2` gives [(A1, low), (A2, high)]. Anything but a
/// conjunction of pin names, each possibly negated, is error 769.
pub fn parse_when(when: &str) -> Result<Vec<(String, bool)>> {
    when.split('&')
        .map(|lit| {
            let lit = lit.trim();
            let (name, high) = match lit.strip_prefix('!') {
                Some(n) => (n.trim(), false),
                None => (lit, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(err!(769, "when \"{when}\": `{lit}` is not a pin or a negated pin"));
            }
            Ok((name.to_string(), high))
        })
        .collect()
}

/// The groups of `pin` that stand for one state each: those with a `when`, and the
/// unconditioned groups of arcs that have no conditioned ones (no side inputs).
pub fn state_groups(pin: &Pin) -> Vec<&Timing> {
    let conditioned = |t: &Timing| {
        pin.timing
            .iter()
            .any(|o| o.when.is_some() && o.related_pin == t.related_pin && o.timing_sense == t.timing_sense)
    };
    pin.timing.iter().filter(|t| t.when.is_some() || !conditioned(t)).collect()
}

fn case(pin: &str, t: &Timing, (slew, load): (f64, f64), input_rises: bool, all_states: bool) -> Result<Case> {
    let side = t.when.as_deref().map(parse_when).transpose()?.unwrap_or_default();
    let point = RefPoint { pin: pin.into(), related_pin: t.related_pin.clone(), side, input_rises, slew, load };
    Ok(Case { point, when: t.when.clone(), sense: t.timing_sense, all_states })
}

/// FNV-1a of a name: each cell's own stream of the seed.
fn name_hash(s: &str) -> u64 {
    s.bytes().fold(0xcbf2_9ce4_8422_2325, |h, b| (h ^ u64::from(b)).wrapping_mul(0x0000_0100_0000_01b3))
}

/// The sample of one written cell (see the module's comment), fixed by `seed`.
pub fn sample(kit: &Kit, header: &KitHeader, cell: &Cell, seed: u64) -> Result<Sample> {
    let mut r = SplitMix::new(seed ^ name_hash(&cell.name));
    let outputs: Vec<String> =
        cell.pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.clone()).collect();
    let mut cases = Vec::new();
    for p in cell.pins.iter().filter(|p| !p.timing.is_empty()) {
        let groups = state_groups(p);
        let t = &groups[0].cell_rise;
        let (i1, i2) = (&t.index_1, &t.index_2);
        if i1.len() < 2 || i2.len() < 2 {
            return Err(err!(769, "cell {} pin {}: a grid of one point has no off-grid points", cell.name, p.name));
        }
        let mut pts = off_grid(&i1[i1.len() - 2..], i2, 1, r.next_u64());
        let what = format!("reference points of {} pin {}", cell.name, p.name);
        require(&what, i1, i2, &pts, Within::LastSlew)?;
        pts.extend(off_grid(i1, i2, POINTS_PER_PIN - 1, r.next_u64()));
        require(&what, i1, i2, &pts, Within::Span)?;
        for x in pts {
            let g = *r.pick(&groups);
            for rises in [true, false] {
                cases.push(case(&p.name, g, x, rises, false)?);
            }
        }
        for (_, rp, _) in ALL_STATES.iter().filter(|(c, _, o)| *c == cell.name && *o == p.name) {
            let x = off_grid(i1, i2, 1, r.next_u64())[0];
            require(&format!("{what}, every state"), i1, i2, &[x], Within::Span)?;
            for g in groups.iter().filter(|g| rp.is_none_or(|rp| g.related_pin == rp)) {
                for rises in [true, false] {
                    cases.push(case(&p.name, g, x, rises, true)?);
                }
            }
        }
    }
    Ok(Sample { cell: tran::RefCell::new(kit, header, &cell.name, &outputs)?, cases })
}

/// Every sample's runs in one batch; per sample, per case, the output edge.
pub fn run(runner: &Runner, samples: &[Sample]) -> Result<Vec<Vec<RefEdge>>> {
    let mut decks = Vec::new();
    for s in samples {
        for c in &s.cases {
            decks.push(tran::deck(&s.cell, &c.point, &format!("{}ns.{}pF", c.point.slew, c.point.load))?);
        }
    }
    let res = runner.run_all(&decks)?;
    let mut k = 0;
    let mut out = Vec::new();
    for s in samples {
        let mut edges = Vec::new();
        for _ in &s.cases {
            edges.push(tran::read(&s.cell, &decks[k], &res[k])?);
            k += 1;
        }
        out.push(edges);
    }
    Ok(out)
}

/// "nand3_1" for figure names.
pub fn short(cell: &str) -> &str {
    cell.strip_prefix(LIBRARY).and_then(|s| s.strip_prefix("__")).unwrap_or(cell)
}

/// The class a run measured: cell_rise/rise_transition for an output that rose.
fn measured(e: &RefEdge, class: &str) -> Option<f64> {
    match (class, e.output_rises) {
        ("cell_rise", true) | ("cell_fall", false) => Some(e.delay),
        ("rise_transition", true) | ("fall_transition", false) => Some(e.transition),
        _ => None,
    }
}

fn group<'c>(cell: &'c Cell, c: &Case, when: Option<&str>) -> Result<&'c Timing> {
    let p = &c.point;
    cell.group(&p.pin, &p.related_pin, c.sense, when).ok_or_else(|| {
        err!(769, "cell {}: no {} group {} -> {} when {when:?}", cell.name, c.sense.liberty(), p.related_pin, p.pin)
    })
}

fn arc(c: &Case) -> String {
    let p = &c.point;
    let when = c.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default();
    let edge = if p.input_rises { "rising" } else { "falling" };
    format!(
        "{} {} -> {}{when}, input {edge}, slew {} ns, load {} pF",
        c.sense.liberty(),
        p.related_pin,
        p.pin,
        p.slew,
        p.load
    )
}

/// Per class, every run against its own group: the worst over the cell
/// (`reference.<cell>.<class>`); and the direction of every output edge against the one the
/// group's sense predicts, the worst over the cell (`reference.<cell>.direction`). A class no
/// run measured is error 769 (the sample must cover every class).
pub fn compare(cell: &Cell, s: &Sample, edges: &[RefEdge], tag: &str) -> Result<Vec<Figure>> {
    let mut out = Vec::new();
    for class in CLASSES {
        let name = format!("reference.{tag}.{class}");
        let mut figs = Vec::new();
        for (c, e) in s.cases.iter().zip(edges) {
            let Some(v) = measured(e, class) else { continue };
            let t = class_table(group(cell, c, c.when.as_deref())?, class);
            let (p, what) = (&c.point, arc(c));
            figs.push(UNSEEN.figure(&name, t.lookup(p.slew, p.load), v, format!("{what}: table vs reference")));
        }
        out.push(bound::worst(figs).ok_or_else(|| err!(769, "{name}: no reference run measured {class}"))?);
    }
    let name = format!("reference.{tag}.direction");
    let mut figs = Vec::new();
    for (c, e) in s.cases.iter().zip(edges) {
        let predicted_rise = c.point.input_rises == (c.sense == TimingSense::PositiveUnate);
        let sign = if predicted_rise { 1.0 } else { -1.0 };
        let word = if predicted_rise { "rise" } else { "fall" };
        figs.push(SENSE.side_figure(
            &name,
            sign * (e.v_end - e.v_before),
            0.0,
            Side::Above,
            format!(
                "{}: output predicted to {word}; reference {:.4} V before, {:.4} V at the end; signed change",
                arc(c),
                e.v_before,
                e.v_end
            ),
        ));
    }
    out.push(bound::worst(figs).ok_or_else(|| err!(769, "{name}: no reference runs"))?);
    Ok(out)
}

/// For the `ALL_STATES` sets: per class, the maximum over each (output, related pin, sense)'s
/// states at their common point against the unconditioned group there, the worst over the cell
/// (`reference.<cell>.worst.<class>`). Empty for a cell without such a set.
pub fn worst_groups(cell: &Cell, s: &Sample, edges: &[RefEdge], tag: &str) -> Result<Vec<Figure>> {
    let runs: Vec<(&Case, &RefEdge)> = s.cases.iter().zip(edges).filter(|(c, _)| c.all_states).collect();
    if runs.is_empty() {
        return Ok(Vec::new());
    }
    let mut keys: Vec<(&str, &str, TimingSense)> = Vec::new();
    for (c, _) in &runs {
        let k = (c.point.pin.as_str(), c.point.related_pin.as_str(), c.sense);
        if !keys.contains(&k) {
            keys.push(k);
        }
    }
    let mut out = Vec::new();
    for class in CLASSES {
        let name = format!("reference.{tag}.worst.{class}");
        let mut figs = Vec::new();
        for (pin, rp, sense) in &keys {
            let of: Vec<&(&Case, &RefEdge)> = runs
                .iter()
                .filter(|(c, _)| c.point.pin == *pin && c.point.related_pin == *rp && c.sense == *sense)
                .collect();
            let (x, first) = ((of[0].0.point.slew, of[0].0.point.load), of[0].0);
            if of.iter().any(|(c, _)| (c.point.slew, c.point.load) != x) {
                return Err(err!(769, "{name}: the states of {rp} -> {pin} ran at different points"));
            }
            let vals: Vec<f64> = of.iter().filter_map(|(_, e)| measured(e, class)).collect();
            if vals.is_empty() {
                continue;
            }
            let max = vals.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let t = class_table(group(cell, first, None)?, class);
            figs.push(UNSEEN.figure(
                &name,
                t.lookup(x.0, x.1),
                max,
                format!(
                    "unconditioned {} {rp} -> {pin} at slew {} ns, load {} pF vs the maximum over {} state runs",
                    sense.liberty(),
                    x.0,
                    x.1,
                    vals.len()
                ),
            ));
        }
        out.push(bound::worst(figs).ok_or_else(|| err!(769, "{name}: no state run measured {class}"))?);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn when_literals_are_read() {
        assert_eq!(parse_when("!A1&A2").unwrap(), [("A1".to_string(), false), ("A2".to_string(), true)]);
        assert_eq!(parse_when(" B ").unwrap(), [("B".to_string(), true)]);
        for bad in ["A|B", "!", "A&", "(A)"] {
            assert_eq!(parse_when(bad).unwrap_err().code, 769, "{bad}");
        }
        assert_eq!(short("sky130_fd_sc_hd__fa_1"), "fa_1");
    }
}
