//! The transient max step: on a fixed sample, every measure agrees with a 0.1 ps-step run
//! within 0.1 ps.
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::deck::stimulus::{Stimulus, TMAX_NS};
use meltcalc::measure::nldm::arc_point;

const FINE_NS: f64 = 0.0001;
const AGREE_NS: f64 = 0.0001;

#[test]
fn max_step_agrees_with_fine_step() {
    let f = fixture();
    let sample = [(0.01, 0.0005), (0.0531329, 0.0043596), (0.2823108, 0.0380118), (0.03, 0.2), (1.5, 0.331431)];
    for (v, tag) in [(Variant::fresh(), "fresh"), (p1(), "p1")] {
        let b = &benches(&f.setup, &v).unwrap()[0];
        let mut decks = Vec::new();
        for (k, (s, c)) in sample.iter().enumerate() {
            decks.push(b.nldm(&Stimulus::new(*s, *c, &b.th, TMAX_NS), &format!("step{k}")).unwrap());
            decks.push(b.nldm(&Stimulus::new(*s, *c, &b.th, FINE_NS), &format!("fine{k}")).unwrap());
        }
        let res = f.runner.run_all(&decks).unwrap();
        let mut worst: f64 = 0.0;
        for (k, pair) in res.chunks(2).enumerate() {
            let (a, fine) = (arc_point(&pair[0], b.vdd, &b.th).unwrap(), arc_point(&pair[1], b.vdd, &b.th).unwrap());
            for (x, y) in [
                (a.cell_rise, fine.cell_rise),
                (a.cell_fall, fine.cell_fall),
                (a.rise_transition, fine.rise_transition),
                (a.fall_transition, fine.fall_transition),
            ] {
                worst = worst.max((x - y).abs());
                assert!((x - y).abs() <= AGREE_NS, "{tag} point {k} {:?}: {x} vs fine {y}", sample[k]);
            }
        }
        println!("{tag}: worst |step {TMAX_NS} ns - step {FINE_NS} ns| = {:.4} ps", worst * 1000.0);
    }
}
