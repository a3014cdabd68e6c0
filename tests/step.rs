//! The max step of the written points: on a fixed sample — the smallest point, the middle and
//! the largest of the grid, on the first state of every cell, and of inv_2 under P1 — the sized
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

/// One sample point: its tag, bench, place and the sized step.
struct Point<'a> {
    tag: String,
    bench: &'a Bench,
    slew: f64,
    load: f64,
    tmax: f64,
}

/// Every sample point of every (setup, first bench, tag) in one batch (the fine runs are long:
/// the pool takes them all at once); per tag and class the worst figure.
fn agreement(cases: &[(&Setup, Bench, String)]) -> Vec<Figure> {
    let f = fixture();
    let (mut decks, mut points) = (Vec::new(), Vec::new());
    for (setup, b, tag) in cases {
        let e = &procedure::estimates(&f.runner, setup, std::slice::from_ref(b)).unwrap()[0];
        let (i1, i2) = grid(setup, &b.state.pin).unwrap();
        let (n1, n2) = (i1.len() - 1, i2.len() - 1);
        for (i, j) in SAMPLE.map(|(a, b)| (a * n1 / 2, b * n2 / 2)) {
            let sized = Stimulus::sized(i1[i], i2[j], &b.th, e);
            decks.push(b.nldm(&sized, &format!("{i}_{j}")).unwrap());
            decks.push(b.nldm(&sized.with_tmax(FINE_NS), &format!("fine{i}_{j}")).unwrap());
            points.push(Point { tag: tag.clone(), bench: b, slew: i1[i], load: i2[j], tmax: sized.tmax });
        }
    }
    let res = f.runner.run_all(&decks).unwrap();
    let mut figs: Vec<(String, [Vec<Figure>; 4])> = Vec::new();
    for (pair, p) in res.chunks(2).zip(&points) {
        let b = p.bench;
        let (a, fine) = (arc_point(&pair[0], b.vdd, &b.th).unwrap(), arc_point(&pair[1], b.vdd, &b.th).unwrap());
        if figs.last().is_none_or(|(t, _)| *t != p.tag) {
            figs.push((p.tag.clone(), Default::default()));
        }
        let by_class = &mut figs.last_mut().unwrap().1;
        for (n, (class, x, y)) in [
            ("cell_rise", a.cell_rise, fine.cell_rise),
            ("cell_fall", a.cell_fall, fine.cell_fall),
            ("rise_transition", a.rise_transition, fine.rise_transition),
            ("fall_transition", a.fall_transition, fine.fall_transition),
        ]
        .into_iter()
        .enumerate()
        {
            let detail = format!(
                "{} at slew {} ns, load {} pF: step {} ns vs {FINE_NS} ns",
                b.arc_name(),
                p.slew,
                p.load,
                p.tmax
            );
            by_class[n].push(STEP.figure(format!("step.{}.{class}", p.tag), x, y, detail));
        }
    }
    figs.into_iter().flat_map(|(_, by_class)| by_class.map(|v| worst(v).unwrap())).collect()
}

/// The first state of the cell.
fn first(setup: &Setup, v: &Variant) -> Bench {
    benches(setup, v).unwrap().remove(0)
}

#[test]
fn sized_points_agree_with_a_fine_step() {
    let f = fixture();
    let mut cases: Vec<(&Setup, Bench, String)> = cells()
        .iter()
        .map(|c| (&c.setup, first(&c.setup, &Variant::fresh()), short(&c.fresh.cell().name).to_string()))
        .collect();
    cases.push((&f.setup, first(&f.setup, &p1()), "inv_2_p1".into()));
    for fig in agreement(&cases) {
        check(&fig);
    }
}
