//! Unseen points: per cell, a fixed-seed sample of off-grid (slew, load) points run on every
//! state arc, direct ngspice against interpolation of the written tables: each state against
//! its own `when` group, and the maximum over each sense's states against the unconditioned
//! group. Worst error <= max(5 %, 2 ps) per cell and arc class. Also inv_2 under P1.
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::verify::unseen::{runs, states, unseen, worst_groups};

pub const SEED: u64 = 0x6d65_6c74; // "melt"
/// Points per state arc.
pub const POINTS: usize = 10;

#[test]
fn unseen_points_every_state_of_the_eight_cells() {
    let f = fixture();
    for c in cells() {
        let b = benches(&c.setup, &Variant::fresh()).unwrap();
        let r = runs(&f.runner, &c.setup, &b, POINTS, SEED).unwrap();
        let tag = short(&c.fresh.cell().name);
        for fig in states(c.fresh.cell(), &b, &r, tag).unwrap() {
            check(&fig);
        }
        for fig in worst_groups(c.fresh.cell(), &b, &r, tag).unwrap() {
            check(&fig);
        }
    }
}

#[test]
fn unseen_points_p1() {
    let f = fixture();
    let b = &benches(&f.setup, &p1()).unwrap()[0];
    for fig in unseen(&f.runner, &f.setup, b, f.p1.cell(), "inv_2_p1", 20, SEED).unwrap() {
        check(&fig);
    }
}

/// ../shared/cases/c-gate-excuse: a row of UNMET.md that names an accuracy figure excuses
/// nothing. inv_2's cell_fall tables scaled by 2 (a data fault done here) put the unseen check's
/// `unseen.inv_2.cell_fall` past its bound; a copy of UNMET.md with that name in both of its
/// tables must not make it pass: `check` fails, and the listed-miss verdict refuses it (UNSEEN
/// is a gate), while the same copy does list a diagnostic's figure of that name (so the planted
/// rows are read). The unscaled tables pass.
#[test]
fn a_row_of_unmet_naming_an_accuracy_figure_excuses_nothing() {
    use meltcalc::verify::bound::{ATTRIBUTION_REST, UNSEEN};
    let f = fixture();
    let b = &benches(&f.setup, &Variant::fresh()).unwrap()[0];
    let r = runs(&f.runner, &f.setup, std::slice::from_ref(b), POINTS, SEED).unwrap();
    let name = "unseen.inv_2.cell_fall";
    let figure = |cell: &meltcalc::liberty::model::Cell| {
        states(cell, std::slice::from_ref(b), &r, "inv_2").unwrap().into_iter().find(|x| x.name == name).unwrap()
    };
    let clean = figure(f.fresh.cell());
    check(&clean);
    let mut scaled = f.fresh.cell().clone();
    for t in scaled.pins.iter_mut().flat_map(|p| p.timing.iter_mut()) {
        t.cell_fall.values *= 2.0;
    }
    let bad = figure(&scaled);
    println!("caught? {}", bad.line());
    assert!(bad.value.is_finite() && bad.value > bad.bound, "the scaled table misses: {}", bad.line());
    let unmet = std::fs::read_to_string(root().join("UNMET.md")).unwrap();
    let mut planted = unmet.replacen("| R1 |", &format!("| P5 | `{name}` | max(5 %, 2 ps) | planted |\n| R1 |"), 1);
    // And a row of the project's own listed misses, after that table's rule line.
    let own = planted.find("## The project's own checks: listed misses").expect("the section");
    let rule = own + planted[own..].find("|---").unwrap();
    let after = rule + planted[rule..].find('\n').unwrap() + 1;
    planted.insert_str(after, &format!("| planted | `{name}` | max(5 %, 2 ps) | planted | planted |\n"));
    assert!(planted.matches(name).count() == 2 && own_listed(&planted).unwrap().contains(name), "rows planted");
    assert!(std::panic::catch_unwind(|| check(&bad)).is_err(), "check fails whatever UNMET.md lists");
    let e = listed_verdict(&UNSEEN, &bad, &planted).unwrap_err();
    println!("refused: {e}");
    assert_eq!(listed_verdict(&ATTRIBUTION_REST, &bad, &planted), Ok(true), "the planted rows are read");
}
