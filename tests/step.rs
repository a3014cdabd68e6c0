//! Window and max step of the written points: on a fixed sample — the smallest and largest
//! points of every output pin of every cell, the other two corners and the middle, on the
//! first state of each output pin, and inv_2 under P1 — the sized point agrees with a 0.1 ps
//! step over twice the window within `bound::STEP`, max(0.2 % of the fine value, 0.1 ps).
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches, grid, procedure};
use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::measure::nldm::arc_point;
use meltcalc::verify::bound::{STEP, worst};
use meltcalc::verify::figure::Figure;

const FINE_NS: f64 = 0.0001;

/// Sized against fine at the sample of each bench; per class the worst figure.
fn agreement(setup: &Setup, bs: &[Bench], tag: &str) -> Vec<Figure> {
    let f = fixture();
    let est = procedure::estimates(&f.runner, setup, bs).unwrap();
    let mut decks = Vec::new();
    let mut at = Vec::new();
    for (b, e) in bs.iter().zip(&est) {
        let (i1, i2) = grid(setup, &b.state.pin).unwrap();
        let (n1, n2) = (i1.len() - 1, i2.len() - 1);
        for (i, j) in [(0, 0), (0, n2), (n1, 0), (n1, n2), (n1 / 2, n2 / 2)] {
            let sized = Stimulus::sized(i1[i], i2[j], &b.th, e);
            let fine = Stimulus::sized_with(i1[i], i2[j], &b.th, e, 2.0).with_tmax(FINE_NS);
            decks.push(b.nldm(&sized, &format!("{i}_{j}")).unwrap());
            decks.push(b.nldm(&fine, &format!("fine{i}_{j}")).unwrap());
            at.push((b.arc_name(), i1[i], i2[j], sized.tmax));
        }
    }
    let res = f.runner.run_all(&decks).unwrap();
    let mut figs: [Vec<Figure>; 4] = Default::default();
    for ((pair, (arc, s, c, tmax)), b) in res.chunks(2).zip(&at).zip(bs.iter().flat_map(|b| std::iter::repeat_n(b, 5)))
    {
        let (a, fine) = (arc_point(&pair[0], b.vdd, &b.th).unwrap(), arc_point(&pair[1], b.vdd, &b.th).unwrap());
        for (n, (class, x, y)) in [
            ("cell_rise", a.cell_rise, fine.cell_rise),
            ("cell_fall", a.cell_fall, fine.cell_fall),
            ("rise_transition", a.rise_transition, fine.rise_transition),
            ("fall_transition", a.fall_transition, fine.fall_transition),
        ]
        .into_iter()
        .enumerate()
        {
            let detail =
                format!("{arc} at slew {s} ns, load {c} pF: step {tmax} ns vs {FINE_NS} ns over twice the window");
            figs[n].push(STEP.figure(format!("step.{tag}.{class}"), x, y, detail));
        }
    }
    figs.into_iter().map(|v| worst(v).unwrap()).collect()
}

/// The first state of each output pin.
fn firsts(setup: &Setup, v: &Variant) -> Vec<Bench> {
    let mut seen = Vec::new();
    benches(setup, v)
        .unwrap()
        .into_iter()
        .filter(|b| {
            let new = !seen.contains(&b.state.pin);
            seen.push(b.state.pin.clone());
            new
        })
        .collect()
}

#[test]
fn sized_points_agree_with_a_fine_step() {
    for c in cells() {
        for fig in agreement(&c.setup, &firsts(&c.setup, &Variant::fresh()), short(&c.fresh.cell().name)) {
            check(&fig);
        }
    }
    let f = fixture();
    for fig in agreement(&f.setup, &firsts(&f.setup, &p1()), "inv_2_p1") {
        check(&fig);
    }
}
