//! Synthesized path cases (tests/cases/synth/, Yosys only, no ngspice): each committed
//! `<name>_mapped.v` is what `cargo run --release --example synth_cases` makes of `<name>.v`
//! (Yosys and ABC onto the eight fresh libraries of samples/, byte for byte), is proven
//! equivalent to its RTL by SAT, and reads and flattens with meltcalc's own netlist reader.

use meltcalc::characterize::CELLS;
use meltcalc::netlist::{flatten, parse};
use meltcalc::verify::yosys::synth_case;
use meltcalc::verify::yosys_prove_equivalent;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Every RTL file of tests/cases/synth/, without `.v`.
const CASES: [&str; 3] = ["alu8", "magcmp8", "sub_cmp_sel16"];

/// Instances per mapped netlist: enough for a real datapath, few enough that a transistor-level
/// run of the whole netlist stays affordable.
const SIZE: std::ops::RangeInclusive<usize> = 60..=250;

fn dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/synth")
}

fn libs() -> Vec<PathBuf> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    CELLS.iter().map(|c| root.join(format!("samples/meltcalc_{c}__tt_025C_1v80.lib"))).collect()
}

fn work(name: &str) -> PathBuf {
    let w = Path::new(env!("CARGO_TARGET_TMPDIR")).join("synth_cases").join(name);
    let _ = std::fs::remove_dir_all(&w);
    w
}

fn check(name: &str) {
    let (rtl, committed) = (dir().join(format!("{name}.v")), dir().join(format!("{name}_mapped.v")));
    let work = work(name);
    let old = std::fs::read_to_string(&committed).unwrap_or_else(|e| panic!("{}: {e}", committed.display()));

    // (a) The example's mapping, run again, gives the committed file byte for byte.
    let (new, report) = synth_case(&work.join("map"), &rtl, &libs()).unwrap_or_else(|e| panic!("{name}: {e}"));
    if new != old {
        let fresh = work.join(format!("{name}_mapped.v"));
        std::fs::write(&fresh, &new).unwrap();
        let line = old
            .lines()
            .zip(new.lines())
            .position(|(a, b)| a != b)
            .unwrap_or(old.lines().count().min(new.lines().count()));
        panic!(
            "{name}: mapping {} again gives {} (differs from line {}), not {}; \
             rerun `cargo run --release --example synth_cases` if the RTL changed",
            rtl.display(),
            fresh.display(),
            line + 1,
            committed.display()
        );
    }

    // (b) The committed netlist is the RTL's function (SAT).
    yosys_prove_equivalent(&work.join("prove"), &libs(), &rtl, &committed, name)
        .unwrap_or_else(|e| panic!("{name}: {e}"));

    // (c) meltcalc reads and flattens it; instances per cell as Yosys counted them.
    let flat =
        flatten(&parse(&old).unwrap_or_else(|e| panic!("{name}: {e}")), name).unwrap_or_else(|e| panic!("{name}: {e}"));
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for i in &flat.instances {
        *counts.entry(i.cell.clone()).or_default() += 1;
    }
    println!(
        "{name}: {} instances, {} inputs, {} outputs",
        flat.instances.len(),
        flat.inputs.len(),
        flat.outputs.len()
    );
    for (cell, n) in &counts {
        println!("  {cell:28} {n:4}");
    }
    assert_eq!(counts, report.cell_counts, "{name}: the reader's instances against Yosys's stat");
    assert!(SIZE.contains(&flat.instances.len()), "{name}: {} instances, outside {SIZE:?}", flat.instances.len());
}

#[test]
fn alu8() {
    check("alu8");
}

#[test]
fn magcmp8() {
    check("magcmp8");
}

#[test]
fn sub_cmp_sel16() {
    check("sub_cmp_sel16");
}

/// Every RTL file of the folder is a case above and has its mapped netlist, and no mapped netlist
/// lacks its RTL.
#[test]
fn every_rtl_file_is_a_case() {
    let mut rtl = Vec::new();
    let mut mapped = Vec::new();
    for e in std::fs::read_dir(dir()).unwrap() {
        let f = e.unwrap().file_name().to_string_lossy().into_owned();
        match f.strip_suffix("_mapped.v") {
            Some(n) => mapped.push(n.to_string()),
            None => rtl.extend(f.strip_suffix(".v").map(str::to_string)),
        }
    }
    rtl.sort();
    mapped.sort();
    assert_eq!(rtl, CASES, "RTL files of {}", dir().display());
    assert_eq!(mapped, CASES, "mapped netlists of {}", dir().display());
}
