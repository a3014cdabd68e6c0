//! The sign-off checks that the code-fault patches (tests/cases/faults/*.patch) must fail. On
//! the crate as it is, each check here passes. tests/faults.rs applies each patch to a copy of
//! the sources, builds this file there, runs the check the patch must fail and reads the
//! figures it prints: each check prints every figure before it judges any, so a patched run
//! shows them all. Each builds only what it checks (no `fixture()`): a patched copy reruns
//! only the decks its bug changes, over the same ngspice cache.
mod common;
use common::*;
use meltcalc::characterize::{CELLS, Setup, Variant, benches, characterize, characterize_variant};
use meltcalc::dcalc::calc::{MinMax, Rf};
use meltcalc::dcalc::{Constraints, Dcalc};
use meltcalc::kit::Kit;
use meltcalc::liberty::model::Library;
use meltcalc::liberty::read_library_file;
use meltcalc::run::Runner;
use meltcalc::scenario::{self, Scenario};
use meltcalc::verify::bound::DCALC_VS_STA;
use meltcalc::verify::breakdown::{bsource, dc_levels};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::reference::kit::KitHeader;
use meltcalc::verify::reference::timing::{self, compare};
use meltcalc::verify::sta_ports::{StaCase, sta_ports};
use meltcalc::verify::swing::swing_sides;
use meltcalc::verify::unseen::unseen;
use meltcalc::write::liberty::write_library;
use std::path::PathBuf;
use std::sync::OnceLock;

const SEED: u64 = 0x6d65_6c74; // "melt"

fn runner() -> &'static Runner {
    static R: OnceLock<Runner> = OnceLock::new();
    R.get_or_init(|| Runner::new(&work()).unwrap())
}

fn setup(cell: &str) -> Setup {
    Setup::new(&Kit::locate().unwrap(), runner(), &format!("sky130_fd_sc_hd__{cell}")).unwrap()
}

/// Every figure printed, then each judged (`check_all`: a miss fails unless UNMET.md lists it).
fn judge(figs: &[Figure]) {
    for f in figs {
        println!("{}", f.line());
    }
    check_all(figs);
}

/// A breakdown level as Table I's document gives it, parsed from the document's text (not the
/// committed table the crate reads).
fn documents_level(level: &str) -> Scenario {
    let text = scenario::read_document(&root().join("../shared/seeds")).unwrap();
    scenario::parse_table(&text).unwrap().into_iter().find(|s| s.level == level).unwrap()
}

/// P1 as the crate reads it (the committed table) characterised on inv_2 X0 and nand3_1 X3:
/// the DC levels of the A -> Y state against their prediction from the fresh I-V and Table I
/// as the document gives it, and the B-source line of the generated deck swept alone against
/// the document's I = K*V^p. Fails under a table reader that misreads K or p, and under a
/// breakdown source placed on the wrong terminal (the levels).
#[test]
fn p1_dc_levels_and_bsource_line_against_the_documents_table() {
    let table = documents_level("P1");
    let mut figs = Vec::new();
    for (cell, device) in [("inv_2", "X0"), ("nand3_1", "X3")] {
        let s = setup(cell);
        let v = Variant::damaged(scenario::by_level("P1").unwrap(), device);
        let out = characterize_variant(runner(), &s, &v).unwrap();
        let fresh = benches(&s, &Variant::fresh()).unwrap();
        let k = fresh.iter().position(|b| b.state.related_pin == "A").unwrap();
        let tag = format!("p1_check.{cell}.P1.{device}.{}", fresh[k].arc_name());
        figs.extend(dc_levels(runner(), &fresh[k], &table, device, out.swings()[k].dc, &tag).unwrap());
        figs.push(bsource(runner(), &benches(&s, &v).unwrap()[k], &table, &tag).unwrap());
    }
    judge(&figs);
}

/// The partial-swing classification of inv_2 P2 on X0 (VOL 0.62 V: misses the 20 % thresholds
/// only), inv_2 P1 on X0 (VOL 0.12 V: misses none) and nand3_1 P1 on X3 (VOL 0.3686 V: misses
/// the 20 % thresholds at 0.36 V) against the transient at the grid's slowest point: a
/// threshold classified as missed must not be crossed, every other one must be.
#[test]
fn swing_classification_against_the_transient() {
    let mut figs = Vec::new();
    for (cell, level, device) in [("inv_2", "P2", "X0"), ("inv_2", "P1", "X0"), ("nand3_1", "P1", "X3")] {
        let s = setup(cell);
        let v = Variant::damaged(scenario::by_level(level).unwrap(), device);
        let swings = characterize_variant(runner(), &s, &v).unwrap().swings();
        let b = benches(&s, &v).unwrap();
        figs.extend(swing_sides(runner(), &s, &b, &swings, &format!("swing_check.{cell}.{level}.{device}")).unwrap());
    }
    judge(&figs);
}

/// The DC transfer of inv_2 fresh, nand3_1 fresh (every state has side inputs) and inv_2 P2 on
/// X0 (its VOL still moves with the input near the rail) played back against the reference's
/// `.op`: curve, levels, margins and the side of unity of VIL and VIH.
#[test]
fn dc_transfers_against_the_reference() {
    use meltcalc::verify::dc::{Case, figures, play};
    let kit = Kit::locate().unwrap();
    let mut figs = Vec::new();
    for (cell, v, tag) in [
        ("inv_2", Variant::fresh(), "inv_2.fresh"),
        ("nand3_1", Variant::fresh(), "nand3_1.fresh"),
        ("inv_2", Variant::damaged(scenario::by_level("P2").unwrap(), "X0"), "inv_2.P2.X0"),
    ] {
        let s = setup(cell);
        let t = meltcalc::dc::procedure::transfers(runner(), &benches(&s, &v).unwrap()).unwrap();
        let tag = format!("dc_check.{tag}");
        let case = Case { tag: tag.clone(), setup: &s, variant: &v, transfers: &t };
        let played = play(runner(), &kit, &[case]).unwrap().remove(0);
        for (x, p) in t.iter().zip(&played) {
            figs.extend(figures(x, p, &tag).unwrap());
        }
    }
    judge(&figs);
}

/// inv_2 fresh characterised and written, read back: the independent reference deck (its own
/// ramp, window and measures, the kit's full model library) against the written tables, and
/// the unseen points (which share characterisation's deck builder: printed, a blind spot for
/// a fault in that builder, judged here too since they must pass on the crate as it is).
#[test]
fn inv_2_tables_against_the_reference_deck() {
    let s = setup("inv_2");
    let c = characterize(runner(), &s, &Variant::fresh()).unwrap();
    let p = scratch("ref_check_inv_2").join("lib.lib");
    std::fs::write(&p, write_library(&c.library, &[])).unwrap();
    let lib = read_library_file(&p).unwrap();
    let (kit, h) = (Kit::locate().unwrap(), KitHeader::read(&Kit::locate().unwrap()).unwrap());
    let cell = &lib.cells[0];
    let sample = timing::sample(&kit, &h, cell, SEED).unwrap();
    let edges = timing::run(runner(), std::slice::from_ref(&sample)).unwrap().remove(0);
    let mut figs = compare(cell, &sample, &edges, "ref_check.inv_2").unwrap();
    let b = benches(&s, &Variant::fresh()).unwrap().remove(0);
    figs.extend(unseen(runner(), &s, &b, cell, "unseen_check.inv_2", 20, SEED).unwrap());
    judge(&figs);
}

fn sample_libs() -> (Vec<PathBuf>, Vec<Library>) {
    let paths: Vec<PathBuf> =
        CELLS.iter().map(|c| root().join(format!("samples/meltcalc_{c}__tt_025C_1v80.lib"))).collect();
    let libs = paths.iter().map(|p| read_library_file(p).unwrap()).collect();
    (paths, libs)
}

/// mixed8 without constants (min and max then differ where paths reconverge), on the eight
/// committed fresh samples: the calculator's earliest and latest arrival at every output and
/// edge against OpenSTA's.
#[test]
fn mixed8_min_and_max_arrivals_against_opensta() {
    let (paths, libs) = sample_libs();
    let v = root().join("tests/cases/mixed8.v");
    let text = std::fs::read_to_string(&v).unwrap();
    let flat = meltcalc::netlist::flatten(&meltcalc::netlist::parse(&text).unwrap(), "mixed8").unwrap();
    let d = Dcalc::new(&libs, &flat, &Constraints::uniform(&flat, 0.1, 0.01)).unwrap();
    let arr = d.arrivals(&[]);
    let sta = sta_ports(&scratch("mixed8_check_sta"), &StaCase::new(&paths, &v, "mixed8", 0.1, 0.01)).unwrap();
    let mut figs = Vec::new();
    for (port, _) in &d.graph.outputs {
        for (rf, mm) in [Rf::Rise, Rf::Fall].into_iter().flat_map(|rf| [(rf, MinMax::Max), (rf, MinMax::Min)]) {
            let s = sta.iter().find(|p| &p.port == port && p.rise == (rf == Rf::Rise) && p.max == (mm == MinMax::Max));
            let calc = d.port_net(port).and_then(|n| arr.at[mm as usize][n][rf as usize]).map(|e| e.time);
            if calc.is_none() && s.is_none() {
                continue;
            }
            figs.push(DCALC_VS_STA.figure(
                format!("dcalc_check.mixed8.free.arrival.{port}.{}.{}", rf.name(), mm.name()),
                calc.unwrap_or(f64::NAN),
                s.map_or(f64::NAN, |p| p.arrival),
                format!("calc vs OpenSTA, arrival at {port} {} {}", rf.name(), mm.name()),
            ));
        }
    }
    judge(&figs);
}

/// `meltcalc dcalc` with the committed xor_parity case's constants given on the command line
/// (`--case` per port) against OpenSTA with the same constants: the latest arrival at x8 per
/// output edge, as the binary prints it (`Path to x8 rise (max): arrival ...`).
#[test]
fn cli_case_constants_against_opensta() {
    let (paths, _) = sample_libs();
    let v = root().join("tests/cases/xor_parity.v");
    let tsv = std::fs::read_to_string(root().join("tests/cases/paths.tsv")).unwrap();
    let row = tsv.lines().find(|l| l.starts_with("xor_parity\t")).unwrap();
    let case = meltcalc::verify::path::parse_case(row.split('\t').nth(5).unwrap()).unwrap();
    assert_eq!(case.len(), 8, "xor_parity holds p1..p8: {case:?}");
    let given: Vec<String> = case.iter().map(|(p, b)| format!("{p}={}", u8::from(*b))).collect();
    let mut args: Vec<String> =
        // OpenSTA's rules (`--mode sta`, which the calculator holds equal to OpenSTA), as the reference uses.
        ["dcalc", "--mode", "sta", "--top", "xor_parity", "--input-transition", "0.2", "--load", "0.02"]
            .map(String::from)
            .into();
    args.extend(["--netlist".to_string(), v.display().to_string()]);
    for p in &paths {
        args.extend(["--lib".to_string(), p.display().to_string()]);
    }
    for g in &given {
        args.extend(["--case".to_string(), g.clone()]);
    }
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).output().unwrap();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let stdout = String::from_utf8_lossy(&out.stdout);
    let mut sc = StaCase::new(&paths, &v, "xor_parity", 0.2, 0.02);
    sc.case = &case;
    let sta = sta_ports(&scratch("cli_case_check_sta"), &sc).unwrap();
    let mut figs = Vec::new();
    for rise in [true, false] {
        let edge = if rise { "rise" } else { "fall" };
        let head = format!("Path to x8 {edge} (max): arrival ");
        let calc = stdout.lines().find_map(|l| l.strip_prefix(&head)).and_then(|x| x.trim().parse::<f64>().ok());
        let s = sta.iter().find(|p| p.port == "x8" && p.rise == rise && p.max).map(|p| p.arrival);
        figs.push(DCALC_VS_STA.figure(
            format!("cli_check.xor_parity.arrival.x8.{edge}.max"),
            calc.unwrap_or(f64::NAN),
            s.unwrap_or(f64::NAN),
            format!("meltcalc dcalc --case ... vs OpenSTA with the same constants, x8 {edge} max"),
        ));
    }
    judge(&figs);
}
