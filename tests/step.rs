//! The max step of the written points: on a fixed sample — the smallest point, the largest and
//! the middle of the grid, on the first state of every cell, and of inv_2 under P1 — the sized
//! point agrees with the same point run with a 0.1 ps step within `bound::STEP`, max(0.2 % of
//! the fine value, 0.1 ps). (Each run ends at its last measure, so the window does not enter.)
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches, grid, procedure};
use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::measure::nldm::arc_point;
use meltcalc::verify::bound::{STEP, worst};
use meltcalc::verify::figure::Figure;

const FINE_NS: f64 = 0.0001;
/// Grid positions in halves of the grid: smallest, middle, largest.
const SAMPLE: [(usize, usize); 3] = [(0, 0), (1, 1), (2, 2)];

/// Sized against fine at the sample of each bench; per class the worst figure.
fn agreement(setup: &Setup, bs: &[Bench], tag: &str) -> Vec<Figure> {
    let f = fixture();
    let est = procedure::estimates(&f.runner, setup, bs).unwrap();
    let mut decks = Vec::new();
    let mut at = Vec::new();
    for (b, e) in bs.iter().zip(&est) {
        let (i1, i2) = grid(setup, &b.state.pin).unwrap();
        let (n1, n2) = (i1.len() - 1, i2.len() - 1);
        for (i, j) in SAMPLE.map(|(a, b)| (a * n1 / 2, b * n2 / 2)) {
            let sized = Stimulus::sized(i1[i], i2[j], &b.th, e);
            let fine = sized.with_tmax(FINE_NS);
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

/// The first state of the cell.
fn firsts(setup: &Setup, v: &Variant) -> Vec<Bench> {
    benches(setup, v).unwrap().into_iter().take(1).collect()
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
