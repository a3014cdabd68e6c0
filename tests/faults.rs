//! Planted faults, each caught by a sign-off value outside its tolerance on the arc it touches
//! (never by a simulator error; a NaN never counts). Data faults (an edited Liberty model or
//! library, an edited kit netlist: tests/common/faults.rs) are transformations these tests
//! apply to what production gives back or is handed. Code faults are patches
//! (tests/cases/faults/*.patch, each headed as a deliberate test bug) applied one at a time to
//! a copy of the crate's sources under the target folder, built there and run against the
//! check in tests/fault_checks.rs (or another test file) that must catch them. The same
//! checks pass on the crate as it is (tests/signoff_*.rs, tests/fault_checks.rs), so each
//! check can both pass and fail.
mod common;
use common::faults::{self, Fault};
use common::*;
use meltcalc::characterize::{Characterized, Variant, benches, characterize};
use meltcalc::liberty::model::Direction;
use meltcalc::verify::bound::{self, UNSEEN};
use meltcalc::verify::checks::{pin_cap, reference_caps, sense};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::readback::pin_names as pins;
use meltcalc::verify::unseen::{runs, states, unseen, worst_groups};
use meltcalc::verify::{sta_arc, sta_arc_case, sta_read_check};
use meltcalc::write::liberty::write_library;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

const SEED: u64 = 0x6d65_6c74;

fn fresh_bench() -> meltcalc::deck::bench::Bench {
    benches(&fixture().setup, &Variant::fresh()).unwrap().remove(0)
}

/// The fresh library with a Liberty fault, written to a file.
fn faulty_fresh_lib(f: Fault) -> (Characterized, std::path::PathBuf) {
    faulty_lib(&fixture().fresh, f)
}

/// A cell's library with a Liberty fault, written to a file.
fn faulty_lib(fresh: &Characterized, f: Fault) -> (Characterized, std::path::PathBuf) {
    let mut c = fresh.clone();
    faults::liberty(f, &mut c.library);
    // One folder per call: tests run in parallel and several plant the same fault.
    static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let n = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let p = scratch(&format!("fault_{f:?}_{}_{n}", short(&c.cell().name))).join("faulty.lib");
    std::fs::write(&p, write_library(&c.library, &[format!("planted fault {f:?}")])).unwrap();
    (c, p)
}

fn named<'a>(figs: &'a [Figure], suffix: &str) -> &'a Figure {
    figs.iter().find(|f| f.name.ends_with(suffix)).unwrap()
}

#[test]
fn swapped_rise_fall_tables_caught_by_unseen_points() {
    let (c, _) = faulty_fresh_lib(Fault::SwapRiseFall);
    let f = fixture();
    let figs = unseen(&f.runner, &f.setup, &fresh_bench(), c.cell(), "fault_swap", 20, SEED).unwrap();
    caught(named(&figs, "cell_rise"));
    caught(named(&figs, "fall_transition"));
}

#[test]
fn capacitance_in_wrong_unit_caught_by_pin_cap() {
    let f = fixture();
    let (_, lib) = faulty_fresh_lib(Fault::CapUnit);
    let cells = sta_read_check(&scratch("fault_cap_sta"), &[lib]).unwrap();
    let a = cells[0].pins.iter().find(|p| p.name == "A").unwrap();
    // OpenSTA gives min/max over the edges; rise > fall for this pin in the project's measurement
    let c = f.fresh.cell().pin("A").unwrap();
    let written = if c.rise_capacitance >= c.fall_capacitance {
        (a.cap_max_pf, a.cap_min_pf)
    } else {
        (a.cap_min_pf, a.cap_max_pf)
    };
    // Against the second method (the AC reference), which shares no deck or measure with the
    // characterisation that wrote the value.
    let refs = reference_caps(&f.runner, &[(&f.setup, &Variant::fresh())]).unwrap();
    caught(&pin_cap(&refs[0], "A", written, "fault_cap").unwrap());
}

#[test]
fn wrong_timing_sense_caught_by_output_level() {
    let f = fixture();
    let (_, lib) = faulty_fresh_lib(Fault::WrongSense);
    let t = &f.fresh.cell().pin("Y").unwrap().timing[0];
    let (s, l) = (t.cell_rise.index_1[2], t.cell_rise.index_2[2]);
    let v = sta_arc(&scratch("fault_sense_sta"), &lib, &f.fresh.cell().name, "A", "Y", s, l).unwrap();
    caught(&sense(&f.runner, &fresh_bench(), v.timing_sense, "fault_sense").unwrap());
}

#[test]
fn doubled_length_caught_by_unseen_points() {
    let f = fixture();
    let faulty = faults::length_doubled(&f.setup, &f.runner).unwrap();
    let c = characterize(&f.runner, &faulty, &Variant::fresh()).unwrap();
    let figs = unseen(&f.runner, &f.setup, &fresh_bench(), c.cell(), "fault_length", 20, SEED).unwrap();
    caught(named(&figs, "cell_fall"));
}

/// a21oi_2 B1: the `when` of states !A1&!A2 and !A1&A2 exchanged. With case analysis in state
/// !A1&!A2, OpenSTA now reads the other state's table: against direct ngspice of that state.
#[test]
fn swapped_when_strings_caught_by_case_analysis_against_ngspice() {
    let f = fixture();
    let c = cell("a21oi_2");
    let (faulty, lib) = faulty_lib(&c.fresh, Fault::SwapWhen);
    let b: Vec<_> =
        benches(&c.setup, &Variant::fresh()).unwrap().into_iter().filter(|b| b.state.related_pin == "B1").collect();
    let b = &b[..1];
    assert_eq!(b[0].state.when().as_deref(), Some("!A1&!A2"));
    let r = runs(&f.runner, &c.setup, b, 4, SEED).unwrap();
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = b[0].state.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let mut figs = Vec::new();
    for (k, ((s, l), sim)) in r[0].iter().enumerate() {
        let v =
            sta_arc_case(&scratch(&format!("fault_when_{k}")), &lib, &cell.name, &ins, &outs, "B1", "Y", &case, *s, *l)
                .unwrap()
                .live_values()
                .unwrap();
        figs.push(UNSEEN.figure(
            "fault_when.a21oi_2.cell_rise",
            v.cell_rise,
            sim.cell_rise,
            format!("OpenSTA with case !A1&!A2 at ({s}, {l}) vs ngspice"),
        ));
    }
    caught(&bound::worst(figs).unwrap());
}

/// a21oi_2: the worst group written as the minimum over states, against the independent
/// maximum over the states' direct ngspice runs.
#[test]
fn worst_group_as_minimum_caught_against_the_states_maximum() {
    let f = fixture();
    let c = cell("a21oi_2");
    let (faulty, _) = faulty_lib(&c.fresh, Fault::WorstAsMin);
    let b = benches(&c.setup, &Variant::fresh()).unwrap();
    let r = runs(&f.runner, &c.setup, &b, 10, SEED).unwrap();
    let figs = worst_groups(faulty.cell(), &b, &r, "fault_worst_min.a21oi_2").unwrap();
    caught(named(&figs, "cell_rise"));
}

/// fa_1: SUM's and COUT's tables exchanged, caught by every state against its group.
#[test]
fn swapped_fa_outputs_caught_by_unseen_points() {
    let f = fixture();
    let c = cell("fa_1");
    let (faulty, _) = faulty_lib(&c.fresh, Fault::SwapOutputs);
    let b = benches(&c.setup, &Variant::fresh()).unwrap();
    let r = runs(&f.runner, &c.setup, &b, 10, SEED).unwrap();
    let figs = worst_groups(faulty.cell(), &b, &r, "fault_swap_outputs.fa_1").unwrap();
    caught(named(&figs, "cell_rise"));
    caught(named(&figs, "cell_fall"));
    // The conditioned groups were not touched: the states still agree.
    for fig in states(faulty.cell(), &b, &r, "fault_swap_outputs.fa_1").unwrap() {
        check(&fig);
    }
}

/// mux2i_1 S: the first state's group written with the other state's sense. OpenSTA reads that
/// group's sense; the output level it predicts is against the state's simulated DC level.
#[test]
fn other_state_sense_caught_by_output_level() {
    let f = fixture();
    let c = cell("mux2i_1");
    let (faulty, lib) = faulty_lib(&c.fresh, Fault::OtherStateSense);
    let b: Vec<_> =
        benches(&c.setup, &Variant::fresh()).unwrap().into_iter().filter(|b| b.state.related_pin == "S").collect();
    let st = &b[0].state;
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = st.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let t = &c.fresh.cell().pin("Y").unwrap().timing[0];
    let v = sta_arc_case(
        &scratch("fault_mux_sense"),
        &lib,
        &cell.name,
        &ins,
        &outs,
        "S",
        "Y",
        &case,
        t.cell_rise.index_1[3],
        t.cell_rise.index_2[3],
    )
    .unwrap();
    let g = v.groups.iter().find(|g| g.when_is(st.when().as_deref()).unwrap()).expect("the state's group");
    println!("state {:?}: function gives {}, OpenSTA reads {}", st.when(), st.sense.liberty(), g.sense.liberty());
    caught(&sense(&f.runner, &b[0], g.sense, "fault_mux_sense").unwrap());
}

/// nand3_1 P1 on X2 (partial swing: VOL 0.2027 V) written with every timing_sense flipped:
/// the sense OpenSTA reads for the first state predicts the direction opposite to the one the
/// output takes in ngspice.
#[test]
fn wrong_timing_sense_on_a_partial_swing_variant_caught_by_direction() {
    let f = fixture();
    let d = damaged_sample().iter().find(|d| d.tag() == "nand3_1.P1.X2").expect("nand3_1 P1 on X2 in the sample");
    let (faulty, lib) = faulty_lib(d.timable().expect("nand3_1 P1 on X2 is timable"), Fault::WrongSense);
    let b = &benches(d.setup(), &d.variant).unwrap()[0];
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = b.state.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let t = &cell.pin(&b.state.pin).unwrap().timing[0];
    let (s, l) = (t.cell_rise.index_1[2], t.cell_rise.index_2[2]);
    let (rp, pin) = (&b.state.related_pin, &b.state.pin);
    let v =
        sta_arc_case(&scratch("fault_sense_nand3_x2"), &lib, &cell.name, &ins, &outs, rp, pin, &case, s, l).unwrap();
    // With the constants of the state OpenSTA disables an edge against the function's sense,
    // so the group is found by its `when`, live or not: the sense is what OpenSTA read.
    let g = v.groups.iter().find(|g| g.when_is(b.state.when().as_deref()).unwrap()).expect("the state's group");
    assert_ne!(g.sense, b.state.sense, "the fault flips the sense OpenSTA reads");
    caught(&sense(&f.runner, b, g.sense, "fault_sense.nand3_1.P1.X2").unwrap());
}

// ------------------------------------------------------------------ code faults: patches

/// A code fault: its patch (tests/cases/faults/<patch>.patch), the test file and test of the
/// patched copy that must catch it, and the figures it must push past their bounds (each named
/// by the end of its name, which holds the arc it touches).
struct CodeFault {
    patch: &'static str,
    test_file: &'static str,
    test: &'static str,
    caught: &'static [&'static str],
    /// Figures (by a part of their names) of a check that shares the bug with the code it
    /// checks: the patch must leave them within their bounds (that check's blind spot, shown).
    blind: &'static [&'static str],
}

const P1_CHECK: &str = "p1_dc_levels_and_bsource_line_against_the_documents_table";
const SWING_CHECK: &str = "swing_classification_against_the_transient";
const DC_CHECK: &str = "dc_transfers_against_the_reference";

/// Every code fault, in the order the copy applies them.
const CODE_FAULTS: [CodeFault; 13] = [
    CodeFault {
        patch: "p_as_2",
        test_file: "fault_checks",
        test: P1_CHECK,
        caught: &[
            "p1_check.inv_2.P1.X0.A.Y.vol",
            "p1_check.nand3_1.P1.X3.A.Y.B1_C1.vol",
            "bsource.p1_check.inv_2.P1.X0.A.Y",
        ],
        blind: &[],
    },
    CodeFault {
        patch: "swap_k",
        test_file: "fault_checks",
        test: P1_CHECK,
        caught: &[
            "p1_check.inv_2.P1.X0.A.Y.vol",
            "p1_check.nand3_1.P1.X3.A.Y.B1_C1.vol",
            "bsource.p1_check.inv_2.P1.X0.A.Y",
        ],
        blind: &[],
    },
    CodeFault {
        patch: "bsource_gate_source",
        test_file: "fault_checks",
        test: P1_CHECK,
        caught: &["p1_check.inv_2.P1.X0.A.Y.vol", "p1_check.nand3_1.P1.X3.A.Y.B1_C1.vol"],
        blind: &[],
    },
    CodeFault {
        patch: "swing_thresholds_in_vdd",
        test_file: "fault_checks",
        test: SWING_CHECK,
        caught: &["swing_check.inv_2.P2.X0.A.Y.output_threshold_pct_fall.vol"],
        blind: &[],
    },
    CodeFault {
        patch: "swing_wrong_side",
        test_file: "fault_checks",
        test: SWING_CHECK,
        caught: &[
            "swing_check.inv_2.P1.X0.A.Y.slew_lower_threshold_pct_fall.vol",
            "swing_check.nand3_1.P1.X3.A.Y.B1_C1.slew_lower_threshold_pct_fall.vol",
        ],
        blind: &[],
    },
    CodeFault {
        patch: "dc_swap_unity",
        test_file: "fault_checks",
        test: DC_CHECK,
        caught: &["dc_check.inv_2.fresh.A_Y.vil_side", "dc_check.inv_2.fresh.A_Y.vih_side"],
        blind: &[],
    },
    CodeFault {
        patch: "dc_margins_swapped_levels",
        test_file: "fault_checks",
        test: DC_CHECK,
        caught: &["dc_check.inv_2.fresh.A_Y.nml", "dc_check.inv_2.fresh.A_Y.nmh"],
        blind: &[],
    },
    CodeFault {
        patch: "dc_wrong_state",
        test_file: "fault_checks",
        test: DC_CHECK,
        caught: &["dc_check.nand3_1.fresh.A_Y__B1_C1.curve"],
        blind: &[],
    },
    CodeFault {
        patch: "dc_short_sweep",
        test_file: "fault_checks",
        test: DC_CHECK,
        caught: &["dc_check.inv_2.P2.X0.A_Y.vol"],
        blind: &[],
    },
    CodeFault {
        patch: "ramp_scaled",
        test_file: "fault_checks",
        test: "inv_2_tables_against_the_reference_deck",
        caught: &["ref_check.inv_2.cell_fall"],
        blind: &["unseen_check.inv_2."],
    },
    CodeFault {
        patch: "swap_min_max",
        test_file: "fault_checks",
        test: "mixed8_min_and_max_arrivals_against_opensta",
        caught: &["dcalc_check.mixed8.free.arrival.y.rise.max"],
        blind: &[],
    },
    CodeFault {
        patch: "case_wrong_port",
        test_file: "fault_checks",
        test: "cli_case_constants_against_opensta",
        caught: &["cli_check.xor_parity.arrival.x8.rise.max"],
        blind: &[],
    },
    CodeFault {
        patch: "dead_arc_slews",
        test_file: "signoff_synth",
        test: "accurate_slews_of_every_path_net_against_spice",
        caught: &["accurate.slew._091_"],
        blind: &[],
    },
];

/// One figure line as `Figure::line` prints it: (name, value, bound). `NaN` and `inf` parse.
fn figure_line(l: &str) -> Option<(String, f64, f64)> {
    let rest = l.strip_prefix("MET ").or_else(|| l.strip_prefix("MISS "))?.trim_start();
    let (name, rest) = rest.split_once(": ")?;
    let value = rest.split_whitespace().next()?.parse().ok()?;
    let bound = rest.split_once("(bound ")?.1.split_whitespace().next()?.parse().ok()?;
    Some((name.to_string(), value, bound))
}

/// A figure a run printed: value, bound and the whole line.
type Printed = (f64, f64, String);

/// The figures a run printed, by name (a figure printed twice keeps its last line).
fn figures_of(out: &str) -> BTreeMap<String, Printed> {
    out.lines().filter_map(|l| figure_line(l).map(|(n, v, b)| (n, (v, b, l.trim().to_string())))).collect()
}

/// The figures whose names end with `suffix`.
fn ending<'a>(figs: &'a BTreeMap<String, Printed>, suffix: &str) -> Vec<(&'a String, f64, f64, &'a str)> {
    figs.iter().filter(|(n, _)| n.ends_with(suffix)).map(|(n, (v, b, l))| (n, *v, *b, l.as_str())).collect()
}

/// The copy: `<target tmp>/fault-copy/meltcalc`, beside `shared` (a link to the crate's
/// `../shared`, which the copy's tests find as `<crate root>/../shared`), built into
/// `<target tmp>/fault-copy/target`.
fn copy_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("fault-copy")
}

/// A fresh copy of the crate's sources (every top-level entry but `target` and hidden ones).
fn make_copy() -> PathBuf {
    let dir = copy_dir();
    let krate = dir.join("meltcalc");
    let _ = std::fs::remove_dir_all(&krate);
    std::fs::create_dir_all(&krate).unwrap();
    for e in std::fs::read_dir(root()).unwrap().flatten() {
        let name = e.file_name().to_string_lossy().into_owned();
        if name == "target" || name.starts_with('.') {
            continue;
        }
        if e.file_type().unwrap().is_dir() {
            copy_tree(&e.path(), &krate.join(&name));
        } else {
            std::fs::copy(e.path(), krate.join(&name)).unwrap();
        }
    }
    let shared = dir.join("shared");
    let _ = std::fs::remove_file(&shared);
    std::os::unix::fs::symlink(root().join("../shared").canonicalize().expect("../shared beside the crate"), &shared)
        .unwrap();
    krate
}

/// The copy's target folder. When new, it is seeded with this build's compiled dependencies
/// (`deps/`, `build/`, `.fingerprint/` of `<target>/release`, timestamps kept, meltcalc's own
/// units and test binaries left out), so the copy compiles only the meltcalc crate.
fn copy_target() -> PathBuf {
    let target = copy_dir().join("target");
    let seeded = target.join("release/.fingerprint");
    if seeded.exists() {
        return target;
    }
    let exe = std::env::current_exe().unwrap();
    let profile = exe.parent().and_then(Path::parent).expect("<target>/release/deps/<test binary>");
    let tests: Vec<String> = common::files_under(&root().join("tests"), Some("rs"))
        .iter()
        .filter_map(|f| f.file_stem().map(|s| s.to_string_lossy().into_owned()))
        .collect();
    for sub in ["deps", "build", ".fingerprint"] {
        let to = target.join("release").join(sub);
        std::fs::create_dir_all(&to).unwrap();
        let entries: Vec<PathBuf> =
            std::fs::read_dir(profile.join(sub)).map(|d| d.flatten().map(|e| e.path()).collect()).unwrap_or_default();
        let keep: Vec<&PathBuf> = entries
            .iter()
            .filter(|p| {
                let name = p.file_name().unwrap().to_string_lossy();
                let stem = name.split('-').next().unwrap_or("");
                !name.contains("meltcalc") && !tests.iter().any(|t| t == stem)
            })
            .collect();
        if !keep.is_empty() {
            let ok = std::process::Command::new("cp").arg("-a").args(&keep).arg(&to).status().unwrap().success();
            assert!(ok, "seeding {} from {}", to.display(), profile.display());
        }
    }
    target
}

/// `cargo test` of one test in the copy, in release with the meltcalc crate itself at
/// opt-level 1 and incremental (its rebuild after a patch is the cost; the dependencies are this
/// build's, `copy_target`), over the tests' own ngspice work folder: decks a patch does not
/// change come from the cache. Returns stdout and stderr, and the wall seconds it took.
fn cargo_test(krate: &Path, test_file: &str, test: &str) -> (String, f64) {
    let t0 = std::time::Instant::now();
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    let out = std::process::Command::new(cargo)
        .current_dir(krate)
        .args(["--config", "profile.release.package.meltcalc.opt-level=1"])
        .args(["test", "--release", "--test", test_file, "--", "--exact", "--nocapture", test])
        .env("CARGO_TARGET_DIR", copy_target())
        .env("CARGO_INCREMENTAL", "1")
        .env("MELTCALC_TEST_WORK", work())
        .output()
        .expect("cargo runs");
    let text = format!("{}\n{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    (text, t0.elapsed().as_secs_f64())
}

/// What the copy printed: unpatched per test (the baseline), and per code fault, the figures of
/// its patched run or why there are none (a patch that no longer applies, a build that fails).
struct CopyRuns {
    baseline: BTreeMap<(&'static str, &'static str), BTreeMap<String, Printed>>,
    patched: Vec<Result<BTreeMap<String, Printed>, String>>,
}

/// The paths a patch changes (its `+++ b/<path>` lines).
fn patched_files(patch: &str) -> Vec<String> {
    patch.lines().filter_map(|l| l.strip_prefix("+++ b/")).map(|p| p.split('\t').next().unwrap().to_string()).collect()
}

/// Each test the code faults name run once on the unpatched copy, then each patch in turn:
/// applied (`patch -p1`, no fuzz), built, its test run, its files restored from the crate.
fn copy_runs() -> &'static CopyRuns {
    static R: OnceLock<CopyRuns> = OnceLock::new();
    R.get_or_init(|| {
        let krate = make_copy();
        let mut baseline = BTreeMap::new();
        for f in &CODE_FAULTS {
            if let std::collections::btree_map::Entry::Vacant(e) = baseline.entry((f.test_file, f.test)) {
                let (out, secs) = cargo_test(&krate, f.test_file, f.test);
                println!("copy, unpatched: {} {}: {secs:.1} s (build and run)", f.test_file, f.test);
                e.insert(figures_of(&out));
            }
        }
        let mut patched = Vec::new();
        for f in &CODE_FAULTS {
            let file = root().join(format!("tests/cases/faults/{}.patch", f.patch));
            let text = std::fs::read_to_string(&file).unwrap_or_default();
            let head: Vec<&str> = text.lines().take_while(|l| l.starts_with('#')).collect();
            if !head.first().is_some_and(|l| l.starts_with("# Deliberate test bug")) {
                patched.push(Err(format!("{} does not open with `# Deliberate test bug`", file.display())));
                continue;
            }
            let applied = std::process::Command::new("patch")
                .current_dir(&krate)
                .args(["-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-r", "-", "-i"])
                .arg(&file)
                .output()
                .expect("the `patch` tool, which applies each code fault");
            let result = if !applied.status.success() {
                Err(format!(
                    "{} no longer applies: {}",
                    file.display(),
                    String::from_utf8_lossy(&applied.stdout).trim()
                ))
            } else {
                let (out, secs) = cargo_test(&krate, f.test_file, f.test);
                println!("copy with {}: {} {}: {secs:.1} s (build and run)", f.patch, f.test_file, f.test);
                let figs = figures_of(&out);
                if out.contains("error: could not compile") {
                    Err(format!("the copy with {} does not build:\n{out}", f.patch))
                } else if figs.is_empty() {
                    Err(format!("the copy with {} printed no figure:\n{out}", f.patch))
                } else {
                    Ok(figs)
                }
            };
            for p in patched_files(&text) {
                std::fs::copy(root().join(&p), krate.join(&p)).unwrap();
            }
            patched.push(result);
        }
        CopyRuns { baseline, patched }
    })
}

/// Each code fault's patch, applied to a copy of the sources, is caught by its check: every
/// figure it names is printed by the patched run, finite and past its bound.
#[test]
fn code_faults_patched_into_a_copy_are_caught_by_value() {
    let runs = copy_runs();
    let mut failed = Vec::new();
    for (f, r) in CODE_FAULTS.iter().zip(&runs.patched) {
        let figs = match r {
            Ok(figs) => figs,
            Err(why) => {
                failed.push(format!("{}: {why}", f.patch));
                continue;
            }
        };
        for suffix in f.caught {
            let hits = ending(figs, suffix);
            if hits.is_empty() {
                failed.push(format!("{}: no figure {suffix} in {} {}", f.patch, f.test_file, f.test));
            }
            for (name, value, bound, line) in hits {
                println!("caught? {}: {line}", f.patch);
                if !(value.is_finite() && bound.is_finite() && value > bound) {
                    failed.push(format!("{}: NOT caught by a value: {name} {value} (bound {bound})", f.patch));
                }
            }
        }
        for part in f.blind {
            let shared: Vec<_> = figs.iter().filter(|(n, _)| n.contains(part)).collect();
            if shared.is_empty() {
                failed.push(format!("{}: no figure {part} in {} {}", f.patch, f.test_file, f.test));
            }
            for (name, (value, bound, line)) in shared {
                println!("shares the bug (blind spot) {}: {line}", f.patch);
                if !(value.is_finite() && value <= bound) {
                    failed.push(format!("{}: {name} was expected to share the bug: {value} (bound {bound})", f.patch));
                }
            }
        }
    }
    assert!(failed.is_empty(), "code faults not caught:\n{}", failed.join("\n"));
}

/// Each planted fault changes what it claims to change, on the cell or arc its catching test
/// uses (a fault that changed nothing would be "caught" by a check that cannot pass). For a
/// data fault, the edited data against the clean; for a code fault, the patched copy's figures
/// against the unpatched copy's, which meet their bounds. The match has no catch-all: a new
/// data fault must say here what it changes.
#[test]
fn every_fault_changes_its_target() {
    use meltcalc::liberty::model::{Cell, Timing, TimingSense};
    let f = fixture();
    let inv = f.fresh.cell();
    let faulty_cell = |c: &Characterized, fault: Fault| faulty_lib(c, fault).0.cell().clone();
    let group = |c: &Cell, pin: &str, rp: &str, when: Option<&str>| -> Timing {
        let p = c.pin(pin).unwrap();
        p.timing.iter().find(|t| t.related_pin == rp && t.when.as_deref() == when).unwrap().clone()
    };
    for fault in faults::ALL {
        match fault {
            Fault::SwapRiseFall => {
                let (a, b) = (group(inv, "Y", "A", None), group(&faulty_cell(&f.fresh, fault), "Y", "A", None));
                assert!(
                    a.cell_rise != a.cell_fall && b.cell_rise == a.cell_fall && b.fall_transition == a.rise_transition
                );
            }
            Fault::CapUnit => {
                let (a, b) = (inv.pin("A").unwrap(), faulty_cell(&f.fresh, fault).pin("A").unwrap().clone());
                assert_eq!(b.capacitance.unwrap(), 1000.0 * a.capacitance.unwrap());
                assert_eq!(b.rise_capacitance.unwrap(), 1000.0 * a.rise_capacitance.unwrap());
            }
            Fault::WrongSense => {
                let b = group(&faulty_cell(&f.fresh, fault), "Y", "A", None);
                assert_eq!(
                    (group(inv, "Y", "A", None).timing_sense, b.timing_sense),
                    (TimingSense::NegativeUnate, TimingSense::PositiveUnate)
                );
            }
            Fault::LengthDoubled => {
                let s = faults::length_doubled(&f.setup, &f.runner).unwrap();
                let dev = faults::doubled_device(&f.setup).unwrap();
                let l =
                    |s: &meltcalc::characterize::Setup| s.base.device(&dev).unwrap().param("l").unwrap().to_string();
                assert_eq!((l(&f.setup).as_str(), l(&s).as_str()), ("150000u", "300000u"), "{dev}");
                assert_ne!(s.models, f.setup.models, "models pruned for the new size");
            }
            Fault::SwapWhen => {
                let a21 = cell("a21oi_2").fresh.cell();
                let faulty = faulty_cell(&cell("a21oi_2").fresh, fault);
                let (x, y) = (group(a21, "Y", "B1", Some("!A1&!A2")), group(&faulty, "Y", "B1", Some("!A1&!A2")));
                assert!(x.cell_rise != y.cell_rise, "a21oi_2 B1 when !A1&!A2 now holds another state's tables");
            }
            Fault::WorstAsMin => {
                let a21 = cell("a21oi_2").fresh.cell();
                let faulty = faulty_cell(&cell("a21oi_2").fresh, fault);
                assert!(group(a21, "Y", "B1", None).cell_rise != group(&faulty, "Y", "B1", None).cell_rise);
            }
            Fault::SwapOutputs => {
                let fa = cell("fa_1").fresh.cell();
                let faulty = faulty_cell(&cell("fa_1").fresh, fault);
                let w = |c: &Cell, pin: &str| {
                    c.pin(pin)
                        .unwrap()
                        .timing
                        .iter()
                        .find(|t| t.when.is_none() && t.related_pin == "CIN")
                        .unwrap()
                        .cell_rise
                        .clone()
                };
                assert!(w(&faulty, "COUT") == w(fa, "SUM") && w(fa, "COUT") != w(fa, "SUM"));
            }
            Fault::OtherStateSense => {
                let mux = cell("mux2i_1").fresh.cell();
                let faulty = faulty_cell(&cell("mux2i_1").fresh, fault);
                let senses = |c: &Cell| -> Vec<TimingSense> {
                    c.pin("Y").unwrap().timing.iter().filter(|t| t.related_pin == "S").map(|t| t.timing_sense).collect()
                };
                assert_ne!(senses(mux), senses(&faulty));
            }
            Fault::WhenIgnoresCase => {
                let mut lib = cell("a21oi_2").fresh.library.clone();
                let whens = |l: &meltcalc::liberty::model::Library| {
                    l.cells[0].pins.iter().flat_map(|p| &p.timing).filter(|t| t.when.is_some()).count()
                };
                let before = whens(&lib);
                faults::liberty(fault, &mut lib);
                assert!(before > 0 && whens(&lib) == 0);
            }
        }
        println!("{fault:?}: changes its target");
    }
    let runs = copy_runs();
    let mut failed = Vec::new();
    for (f, r) in CODE_FAULTS.iter().zip(&runs.patched) {
        let clean = &runs.baseline[&(f.test_file, f.test)];
        let Ok(figs) = r else {
            failed
                .push(format!("{}: no patched run (see code_faults_patched_into_a_copy_are_caught_by_value)", f.patch));
            continue;
        };
        for suffix in f.caught {
            let before = ending(clean, suffix);
            if before.is_empty() {
                failed.push(format!("{}: the unpatched copy printed no figure {suffix}", f.patch));
            }
            for (name, value, bound, _) in before {
                let after = figs.get(name).map(|x| x.0);
                println!("{}: {name}: unpatched {value} (bound {bound}), patched {after:?}", f.patch);
                if !(value.is_finite() && value <= bound) {
                    failed.push(format!("{}: the unpatched copy misses {name}: {value} (bound {bound})", f.patch));
                }
                if after.is_none_or(|a| a == value) {
                    failed.push(format!("{}: {name} unchanged by the patch ({after:?})", f.patch));
                }
            }
        }
    }
    assert!(failed.is_empty(), "code faults that change nothing:\n{}", failed.join("\n"));
}
