//! The independent reference deck: a fixed-seed sample of off-grid points on every
//! cell, output pin and table class of the written fresh libraries, plus every state of
//! a21oi_2 B1, mux2i_1 S and fa_1 SUM, each run on the reference deck (one cell instance, one
//! input edge, the kit's full model library, its own ramp, window and measures) against
//! interpolation of the written tables: worst error <= max(5 %, 2 ps) per cell and class, and
//! every output edge in the direction the written sense predicts. The reference shares only
//! the kit's netlist with characterisation, so it catches on its own the timing faults the
//! spine plants, and a deck fault the unseen-point check shares with characterisation (the
//! ramp patch of tests/faults.rs, caught by tests/fault_checks.rs's reference check).
mod common;
use common::faults::{self, Fault};
use common::*;
use meltcalc::characterize::{Variant, characterize};
use meltcalc::kit::Kit;
use meltcalc::liberty::model::{Cell, Library, Timing, TimingSense};
use meltcalc::liberty::read_library_file;
use meltcalc::run::Runner;
use meltcalc::verify::figure::Figure;
use meltcalc::verify::reference::kit::KitHeader;
use meltcalc::verify::reference::timing::{self, compare, worst_groups};
use meltcalc::write::liberty::write_library;

const SEED: u64 = 0x6d65_6c74; // "melt"

fn header() -> (Kit, KitHeader) {
    let kit = Kit::locate().unwrap();
    let h = KitHeader::read(&kit).unwrap();
    (kit, h)
}

/// The reference's figures for one written library of one cell: per class, direction, and
/// (for the `ALL_STATES` pins) the worst groups. Runs go through `runner` (cached).
fn reference_figures(runner: &Runner, lib: &Library, tag: &str) -> Vec<Figure> {
    let (kit, h) = header();
    let cell = &lib.cells[0];
    let s = timing::sample(&kit, &h, cell, SEED).unwrap();
    let edges = costed(runner, &format!("reference {tag}: {} decks", s.cases.len()), || {
        timing::run(runner, std::slice::from_ref(&s)).unwrap().remove(0)
    });
    let mut figs = compare(cell, &s, &edges, tag).unwrap();
    figs.extend(worst_groups(cell, &s, &edges, tag).unwrap());
    for fig in &figs {
        println!("{}", fig.line());
    }
    figs
}

/// `f`, with the ngspice runs and CPU core-seconds `runner` started meanwhile (tests that run at
/// the same time share the runner, so theirs may be counted too).
fn costed<T>(runner: &Runner, what: &str, f: impl FnOnce() -> T) -> T {
    let (c0, t0) = (runner.cost(), std::time::Instant::now());
    let out = f();
    println!("{what}: {}, {:.1} s elapsed", runner.cost().since(&c0), t0.elapsed().as_secs_f64());
    out
}

fn named<'a>(figs: &'a [Figure], suffix: &str) -> &'a Figure {
    figs.iter().find(|f| f.name.ends_with(suffix)).unwrap_or_else(|| panic!("no figure {suffix}"))
}

/// A library written to a file and read back, as the checks read every library.
fn written(lib: &Library, name: &str, note: &str) -> Library {
    let p = scratch(name).join("lib.lib");
    std::fs::write(&p, write_library(lib, &[note.to_string()])).unwrap();
    read_library_file(&p).unwrap()
}

/// The inv_2 A -> Y group of a library.
fn arc(lib: &Library) -> &Timing {
    &lib.cells[0].pin("Y").unwrap().timing[0]
}

#[test]
fn reference_every_cell_and_class() {
    let f = fixture();
    let (kit, h) = header();
    let libs: Vec<Library> = cells().iter().map(|c| read_library_file(&c.lib).unwrap()).collect();
    let samples: Vec<_> = libs.iter().map(|l| timing::sample(&kit, &h, &l.cells[0], SEED).unwrap()).collect();
    let n: usize = samples.iter().map(|s| s.cases.len()).sum();
    let edges = costed(&f.runner, &format!("reference: {n} decks"), || timing::run(&f.runner, &samples).unwrap());
    for ((l, s), e) in libs.iter().zip(&samples).zip(&edges) {
        let cell: &Cell = &l.cells[0];
        let tag = timing::short(&cell.name);
        println!("== {tag}: {} reference runs", s.cases.len());
        for fig in compare(cell, s, e, tag).unwrap() {
            check(&fig);
        }
        for fig in worst_groups(cell, s, e, tag).unwrap() {
            check(&fig);
        }
    }
}

#[test]
fn reference_catches_swapped_rise_and_fall_tables() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let mut lib = fresh.clone();
    faults::liberty(Fault::SwapRiseFall, &mut lib);
    let lib = written(&lib, "ref_fault_swap", "planted fault SwapRiseFall");
    assert_eq!(arc(&lib).cell_rise, arc(&fresh).cell_fall, "the fault swaps A -> Y's tables");
    assert_ne!(arc(&lib).cell_rise, arc(&fresh).cell_rise, "the fault changes A -> Y's cell_rise");
    let figs = reference_figures(&f.runner, &lib, "fault_swap.inv_2");
    caught(named(&figs, ".cell_rise"));
    caught(named(&figs, ".fall_transition"));
}

#[test]
fn reference_catches_wrong_timing_sense() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let mut lib = fresh.clone();
    faults::liberty(Fault::WrongSense, &mut lib);
    let lib = written(&lib, "ref_fault_sense", "planted fault WrongSense");
    assert_eq!(arc(&fresh).timing_sense, TimingSense::NegativeUnate);
    assert_eq!(arc(&lib).timing_sense, TimingSense::PositiveUnate, "the fault flips A -> Y's sense");
    let figs = reference_figures(&f.runner, &lib, "fault_sense.inv_2");
    caught(named(&figs, ".direction"));
}

#[test]
fn reference_catches_a_doubled_length() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let c = costed(&f.runner, "inv_2 characterised with a doubled length", || {
        let faulty = faults::length_doubled(&f.setup, &f.runner).unwrap();
        characterize(&f.runner, &faulty, &Variant::fresh()).unwrap()
    });
    let lib = written(&c.library, "ref_fault_length", "planted fault LengthDoubled");
    assert_ne!(arc(&lib).cell_fall, arc(&fresh).cell_fall, "the fault changes A -> Y's cell_fall");
    let figs = reference_figures(&f.runner, &lib, "fault_length.inv_2");
    caught(named(&figs, ".cell_fall"));
}
