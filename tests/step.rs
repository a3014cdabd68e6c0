//! The transient max step: on a fixed sample, every measure agrees with a 0.1 ps-step run
//! within `bound::STEP`, max(0.2 % of the fine-step value, 0.1 ps).
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::deck::stimulus::{Stimulus, TMAX_NS};
use meltcalc::measure::nldm::arc_point;
use meltcalc::verify::bound::{STEP, worst};

const FINE_NS: f64 = 0.0001;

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
        let mut figs: [Vec<_>; 4] = Default::default();
        let mut worst_ps: f64 = 0.0;
        for (k, pair) in res.chunks(2).enumerate() {
            let (a, fine) = (arc_point(&pair[0], b.vdd, &b.th).unwrap(), arc_point(&pair[1], b.vdd, &b.th).unwrap());
            let (s, c) = sample[k];
            for (n, (class, x, y)) in [
                ("cell_rise", a.cell_rise, fine.cell_rise),
                ("cell_fall", a.cell_fall, fine.cell_fall),
                ("rise_transition", a.rise_transition, fine.rise_transition),
                ("fall_transition", a.fall_transition, fine.fall_transition),
            ]
            .into_iter()
            .enumerate()
            {
                worst_ps = worst_ps.max(1000.0 * (x - y).abs());
                let detail = format!("worst at slew {s} ns, load {c} pF: step {TMAX_NS} ns vs step {FINE_NS} ns");
                figs[n].push(STEP.figure(format!("step.{tag}.{class}"), x, y, detail));
            }
        }
        println!("{tag}: worst |step {TMAX_NS} ns - step {FINE_NS} ns| = {worst_ps:.4} ps");
        for class_figs in figs {
            check(&worst(class_figs).unwrap());
        }
    }
}
