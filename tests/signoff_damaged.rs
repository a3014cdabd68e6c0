//! Damaged variants of the CI sample (tests/common DAMAGED_SAMPLE): unseen points for every
//! timable variant, and the committed damaged samples equal what the sample writes.
mod common;
use common::*;
use meltcalc::characterize::benches;
use meltcalc::verify::unseen::{runs, states, worst_groups};

const SEED: u64 = 0x6f62_6421; // "obd!"
/// Points per state arc.
const POINTS: usize = 10;

#[test]
fn unseen_points_every_timable_variant_of_the_sample() {
    let f = fixture();
    let mut n = 0;
    for d in damaged_sample() {
        let Some(c) = d.timable() else {
            println!("{}: not timable, no tables", d.tag());
            continue;
        };
        let b = benches(d.setup(), &d.variant).unwrap();
        let r = runs(&f.runner, d.setup(), &b, POINTS, SEED).unwrap();
        let tag = d.tag();
        for fig in states(c.cell(), &b, &r, &tag).unwrap() {
            check(&fig);
        }
        for fig in worst_groups(c.cell(), &b, &r, &tag).unwrap() {
            check(&fig);
        }
        n += 1;
    }
    assert!(n >= 3, "the sample has at least three timable variants (inv_2 P1, nand3_1 P1 X2, fa_1 P1)");
}

#[test]
fn committed_damaged_samples_are_what_the_sample_writes() {
    let mut seen = 0;
    for d in damaged_sample() {
        let Some(lib) = &d.lib else { continue };
        let sample = root().join("samples").join(lib.file_name().unwrap());
        if sample.is_file() {
            assert_eq!(
                std::fs::read_to_string(lib).unwrap(),
                std::fs::read_to_string(&sample).unwrap(),
                "{} is stale",
                sample.display()
            );
            seen += 1;
        }
    }
    assert!(seen >= 2, "inv_2 and nand3_1 damaged samples are committed");
}
