//! Unseen points: direct ngspice runs at off-grid (slew, load) points from a fixed seed,
//! against interpolation of the written tables. Two readings of the same runs:
//! - per state, against that state's own group (its `when`), which checks every table a
//!   conditioned group holds, its edge and its sense;
//! - per (output, related pin, sense), the maximum over the sense's states against the
//!   unconditioned group, which checks that the worst group holds the maximum (a minimum
//!   written there is caught wherever the states differ by more than the bound).
//!
//! The runs are sized as the tables' own points (from the same probes).

use super::bound::{self, UNSEEN};
use super::checks::{CLASSES, class_table, state_timing};
use super::figure::Figure;
use super::off_grid::{Within, require};
use super::sample::off_grid;
use crate::characterize::{Setup, grid, procedure};
use crate::deck::bench::Bench;
use crate::deck::stimulus::Stimulus;
use crate::err;
use crate::error::Result;
use crate::liberty::model::{Cell, Timing};
use crate::measure::nldm::ArcPoint;
use crate::run::Runner;

/// One state's runs: (slew, load) and what ngspice measured there.
pub type StateRuns = Vec<((f64, f64), ArcPoint)>;

pub fn class_value(p: &ArcPoint, class: &str) -> f64 {
    match class {
        "cell_rise" => p.cell_rise,
        "cell_fall" => p.cell_fall,
        "rise_transition" => p.rise_transition,
        _ => p.fall_transition,
    }
}

/// `n` off-grid points per output pin (fixed seed), run for every bench of that pin.
pub fn runs(runner: &Runner, setup: &Setup, benches: &[Bench], n: usize, seed: u64) -> Result<Vec<StateRuns>> {
    let est = procedure::estimates(runner, setup, benches)?;
    let mut pts = Vec::new();
    let mut decks = Vec::new();
    for (b, e) in benches.iter().zip(&est) {
        let (i1, i2) = grid(setup, &b.state.pin)?;
        let p = off_grid(&i1, &i2, n, seed);
        // The figures are P5's only at points the tables interpolate: each is held against the
        // grid here, apart from the draw.
        require(&format!("unseen points of {} {}", b.cell.name, b.arc_name()), &i1, &i2, &p, Within::Span)?;
        for (k, (s, c)) in p.iter().enumerate() {
            decks.push(b.nldm(&Stimulus::sized(*s, *c, &b.th, e), &format!("unseen{k}"))?);
        }
        pts.push(p);
    }
    let res = runner.run_all(&decks)?;
    let mut out = Vec::new();
    let mut k = 0;
    for (b, p) in benches.iter().zip(&pts) {
        let mut r = Vec::new();
        for x in p {
            r.push((*x, procedure::measure(b, &decks[k], &res[k])?));
            k += 1;
        }
        out.push(r);
    }
    Ok(out)
}

/// A group and what ngspice gave at points of its grid: ((slew, load), value, what it is).
type Against<'c> = (&'c Timing, Vec<((f64, f64), f64, String)>);

/// Per class, the worst over all points of `pairs`.
fn worst_figures(name: &str, pairs: &[Against], class_of: usize) -> Result<Figure> {
    let class = CLASSES[class_of];
    let mut figs = Vec::new();
    for (t, pts) in pairs {
        let table = class_table(t, class);
        for ((s, c), r, what) in pts {
            figs.push(UNSEEN.figure(
                name,
                table.lookup(*s, *c),
                *r,
                format!("{what} at slew {s} ns, load {c} pF: table vs ngspice"),
            ));
        }
    }
    bound::worst(figs).ok_or_else(|| err!(715, "{name}: no points"))
}

/// Every state against its own group; per class the worst over the cell's states.
pub fn states(cell: &Cell, benches: &[Bench], runs: &[StateRuns], tag: &str) -> Result<Vec<Figure>> {
    let mut out = Vec::new();
    for (ci, class) in CLASSES.iter().enumerate() {
        let mut pairs = Vec::new();
        for (b, r) in benches.iter().zip(runs) {
            let t = state_timing(cell, b)?;
            pairs.push((t, r.iter().map(|(x, p)| (*x, class_value(p, class), b.arc_name())).collect()));
        }
        out.push(worst_figures(&format!("unseen.{tag}.{class}"), &pairs, ci)?);
    }
    Ok(out)
}

/// The unconditioned group of each (output, related pin, sense) against the maximum over
/// that sense's states at each point; per class the worst over the cell's groups.
pub fn worst_groups(cell: &Cell, benches: &[Bench], runs: &[StateRuns], tag: &str) -> Result<Vec<Figure>> {
    let mut keys: Vec<(String, String, crate::liberty::model::TimingSense)> = Vec::new();
    for b in benches {
        let k = (b.state.pin.clone(), b.state.related_pin.clone(), b.state.sense);
        if !keys.contains(&k) {
            keys.push(k);
        }
    }
    let mut out = Vec::new();
    for (ci, class) in CLASSES.iter().enumerate() {
        let mut pairs = Vec::new();
        for (pin, rp, sense) in &keys {
            let t = cell.group(pin, rp, *sense, None).ok_or_else(|| {
                err!(710, "cell {}: no unconditioned {} group {rp} -> {pin}", cell.name, sense.liberty())
            })?;
            let of: Vec<&StateRuns> = benches
                .iter()
                .zip(runs)
                .filter(|(b, _)| &b.state.pin == pin && &b.state.related_pin == rp && b.state.sense == *sense)
                .map(|(_, r)| r)
                .collect();
            // Every state of one pin ran at the same points (same grid, same seed).
            let pts = (0..of[0].len())
                .map(|k| {
                    let max = of.iter().map(|r| class_value(&r[k].1, class)).fold(f64::NEG_INFINITY, f64::max);
                    (of[0][k].0, max, format!("max over {} states of {rp} -> {pin}", of.len()))
                })
                .collect();
            pairs.push((t, pts));
        }
        out.push(worst_figures(&format!("worst.{tag}.{class}"), &pairs, ci)?);
    }
    Ok(out)
}

/// One bench against `cell` (the spine's form): `n` off-grid points, per class the worst.
pub fn unseen(
    runner: &Runner,
    setup: &Setup,
    b: &Bench,
    cell: &Cell,
    tag: &str,
    n: usize,
    seed: u64,
) -> Result<Vec<Figure>> {
    let r = runs(runner, setup, std::slice::from_ref(b), n, seed)?;
    states(cell, std::slice::from_ref(b), &r, tag)
}
