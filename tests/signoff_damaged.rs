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

/// reports/variants.csv (the full job, run outside CI) agrees with the sample on every row the
/// sample has: status, highest VOL and lowest VOH (to the 0.1 mV written).
#[test]
fn committed_variant_report_agrees_with_the_sample() {
    let csv = std::fs::read_to_string(root().join("reports/variants.csv")).unwrap();
    assert!(
        std::fs::read_to_string(root().join("reports/variants.md"))
            .unwrap()
            .contains("not a claim about sky130 silicon")
    );
    let mut seen = 0;
    for d in damaged_sample() {
        let row =
            meltcalc::write::summary::Row::new(&d.setup().base.name, &d.variant, &d.outcome, Some(&d.fresh().fresh))
                .unwrap();
        let line = meltcalc::write::summary::csv(std::slice::from_ref(&row));
        let ours: Vec<&str> = line.lines().nth(1).unwrap().split(',').take(10).collect();
        let Some(committed) = csv.lines().find(|l| l.split(',').nth(4) == Some(ours[4])) else { continue };
        let theirs: Vec<&str> = committed.split(',').take(10).collect();
        assert_eq!(ours, theirs, "reports/variants.csv is stale for {}", d.tag());
        seen += 1;
    }
    println!("{seen} sample variants found in reports/variants.csv");
    assert!(seen >= 10, "the full job's report covers the sample's default-device variants");
}
