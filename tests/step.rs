//! The max step of the written points: on a fixed sample — the four corners and the middle of
//! the grid, on the first state of every output pin of every cell, and of inv_2 under P1 — the
//! sized point agrees with the same point run with a 0.1 ps step within `bound::STEP`, max(0.2 %
//! of the fine value, 0.1 ps). Each run ends at its last measure, so this checks the step, not
//! the window (a window too short loses a measure, which is an error).
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches, grid, procedure};
use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::measure::nldm::arc_point;
use meltcalc::verify::bound::{STEP, worst};
use meltcalc::verify::figure::Figure;

const FINE_NS: f64 = 0.0001;
/// Grid positions in halves of the grid: the four corners and the middle.
const SAMPLE: [(usize, usize); 5] = [(0, 0), (0, 2), (1, 1), (2, 0), (2, 2)];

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

/// The first state of every output pin of the cell.
fn firsts(setup: &Setup, v: &Variant) -> Vec<Bench> {
    let mut out: Vec<Bench> = Vec::new();
    for b in benches(setup, v).unwrap() {
        if !out.iter().any(|o| o.state.pin == b.state.pin) {
            out.push(b);
        }
    }
    out
}

#[test]
fn sized_points_agree_with_a_fine_step() {
    let f = fixture();
    let mut cases: Vec<(&Setup, Bench, String)> = Vec::new();
    for c in cells() {
        for b in firsts(&c.setup, &Variant::fresh()) {
            let tag = format!("{}.{}", short(&c.fresh.cell().name), b.state.pin);
            cases.push((&c.setup, b, tag));
        }
    }
    for b in firsts(&f.setup, &p1()) {
        cases.push((&f.setup, b, "inv_2_p1.Y".into()));
    }
    assert_eq!(cases.len(), 10, "nine output pins of the eight cells, and inv_2 P1");
    for fig in agreement(&cases) {
        check(&fig);
    }
}
