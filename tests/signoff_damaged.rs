//! Damaged variants of the CI sample (tests/common DAMAGED_SAMPLE): unseen points for every
//! timable variant, the committed damaged samples equal what the sample writes, the
//! partial-swing classification of every variant against a direct transient, OpenSTA
//! reading back every written damaged Liberty, and Yosys mapping onto each of them.
mod common;
use common::*;
use meltcalc::characterize::benches;
use meltcalc::verify::checks::{sense, state_timing};
use meltcalc::verify::readback::{self, sample_points};
use meltcalc::verify::sta_read_check;
use meltcalc::verify::swing::swing_sides;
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
    use meltcalc::characterize::in_path;
    let f = fixture();
    let driver = in_path::Driver::new(&f.runner, &meltcalc::kit::Kit::locate().unwrap()).unwrap();
    for d in damaged_sample() {
        let mut row =
            meltcalc::write::summary::Row::new(&d.setup().base.name, &d.variant, &d.outcome, Some(&d.fresh().fresh))
                .unwrap();
        // As the job does: a variant timable as a cell is written only when its source has no
        // terminal on an input pin (decided from the netlist) and it passes in a path.
        if let Some(pd) = d.timable().and(in_path::pin_drawn(d.setup(), &d.variant).unwrap()) {
            println!("{}: {}", d.tag(), pd.reason());
            row.refuse_pin_drawn(&pd);
        } else if let Some(c) = d.timable() {
            let ip =
                in_path::check(&f.runner, d.setup(), &benches(d.setup(), &d.variant).unwrap(), c, &driver).unwrap();
            println!("{}: {}", d.tag(), ip.describe());
            if !ip.met() {
                row.refuse_in_path(&ip);
            }
        }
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

/// Every state of every variant, one transient each at the grid's slowest point: a timable
/// variant's states cross all six output thresholds (low and high); a not-timable variant's
/// missed thresholds are not crossed and its other thresholds are.
#[test]
fn swing_classification_of_every_variant_matches_a_transient() {
    let f = fixture();
    let c0 = f.runner.cost();
    let mut missed = 0;
    for d in damaged_sample() {
        let swings = d.outcome.swings();
        let b = benches(d.setup(), &d.variant).unwrap();
        let figs = swing_sides(&f.runner, d.setup(), &b, &swings, &d.tag()).unwrap();
        let n = swings.iter().map(|s| s.misses.len()).sum::<usize>();
        println!(
            "{}: {}, {} states, {n} missed thresholds, {} figures",
            d.tag(),
            if d.timable().is_some() { "timable" } else { "not timable" },
            swings.len(),
            figs.len()
        );
        assert_eq!(figs.len(), 12 * swings.len());
        check_all(&figs);
        missed += n;
    }
    assert!(missed > 0, "the sample has not-timable variants");
    println!("{}", f.runner.cost().since(&c0));
}

/// One OpenSTA reads every written damaged library of the sample with no Warning or Error;
/// each input pin's capacitance reads back as written, and per state arc with case analysis
/// exactly its group is live with its delays and slews at three grid points as written, and
/// the sense OpenSTA uses predicts the direction the output takes in ngspice (the one-sided
/// sense check, which holds a partial-swing state such as nand3_1 P1 on X2, VOL 0.2027 V, to
/// the same rule as a full-swing one).
#[test]
fn opensta_reads_back_every_written_damaged_library() {
    let written: Vec<_> = damaged_sample().iter().filter(|d| d.lib.is_some()).collect();
    assert!(written.len() >= 3, "inv_2 P1, nand3_1 P1 on X2 and fa_1 P1 are written");
    let paths: Vec<_> = written.iter().filter_map(|d| d.lib.clone()).collect();
    let sta_cells = sta_read_check(&scratch("sta_read_damaged"), &paths).unwrap();
    let (f, mut n, mut senses) = (fixture(), 0, Vec::new());
    for d in written {
        let (c, lib, tag) = (d.timable().expect("written, so timable"), d.lib.as_ref().unwrap(), d.tag());
        check_all(&readback::pin_caps(&sta_cells, c.cell(), &tag).unwrap());
        let mut figs = Vec::new();
        for b in benches(d.setup(), &d.variant).unwrap() {
            let t = state_timing(c.cell(), &b).unwrap();
            for (i, j) in sample_points(t.cell_rise.index_1.len(), t.cell_rise.index_2.len()) {
                let w = scratch(&format!("sta_case_damaged_{n}"));
                n += 1;
                let (f1, sense_read) = readback::state_arc(&w, lib, c.cell(), &b, (i, j), &tag).unwrap();
                figs.extend(f1);
                if (i, j) == (0, 0) {
                    senses.push(sense(&f.runner, &b, sense_read, &tag).unwrap());
                }
            }
        }
        println!("{tag}: {} states read back", figs.len() / 12);
        check_all(&figs);
    }
    check_all(&senses);
}

/// Yosys maps onto each written damaged library of the sample a small design computing the
/// cell's own functions (`yosys_maps_damaged`: one instance of the damaged cell, `check -assert`
/// clean, proven equivalent; fa_1's two outputs on one instance).
#[test]
fn yosys_maps_a_design_onto_every_written_damaged_library() {
    let written: Vec<_> = damaged_sample().iter().filter(|d| d.lib.is_some()).collect();
    assert!(written.len() >= 3, "inv_2 P1, nand3_1 P1 on X2 and fa_1 P1 are written");
    for d in &written {
        let c = d.timable().expect("written, so timable");
        yosys_maps_damaged(d.setup(), &c.cell().name, d.lib.as_ref().unwrap(), &d.tag());
    }
    let f = fixture();
    println!("{} libraries mapped; this process: {}", written.len(), f.runner.cost());
}
