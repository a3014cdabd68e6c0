//! OpenSTA and Yosys wrappers on the libraries written for the tests in tests/cases/ (test_inv.lib and the
//! one-cell test_*.lib files), whose invented table values are repeated or rebuilt here so every
//! expected number is worked out in the test; plus eight cells cut from the kit at test time.

use meltcalc::liberty::model::TimingSense;
use meltcalc::verify::bound::{ARITH, STA_WORKED};
use meltcalc::verify::{
    CaseGroup, CaseValues, Edge, Mapper, sta_arc, sta_arc_case, sta_path, sta_read_check, yosys_map, yosys_map_libs,
    yosys_map_outputs, yosys_prove_equivalent,
};
use std::path::{Path, PathBuf};

const LIB: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/test_inv.lib");
const CHAIN: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/chain3_test_inv.v");

// test_inv.lib: index_1 = input_net_transition (ns), index_2 = total_output_net_capacitance (pF)
const IDX1: [f64; 3] = [0.1, 0.5, 1.5];
const IDX2: [f64; 3] = [0.01, 0.05, 0.2];
const CELL_RISE: [[f64; 3]; 3] = [[0.10, 0.20, 0.50], [0.14, 0.26, 0.60], [0.22, 0.38, 0.80]];
const RISE_TR: [[f64; 3]; 3] = [[0.05, 0.25, 0.95], [0.09, 0.29, 1.00], [0.20, 0.40, 1.10]];
const CELL_FALL: [[f64; 3]; 3] = [[0.08, 0.16, 0.40], [0.12, 0.22, 0.50], [0.20, 0.34, 0.70]];
const FALL_TR: [[f64; 3]; 3] = [[0.04, 0.20, 0.80], [0.08, 0.24, 0.85], [0.18, 0.34, 0.95]];
// pin A: rise_capacitance 0.003, fall_capacitance 0.002 (capacitance 0.0025 is overridden)
const CAP_A_RISE: f64 = 0.003;
const CAP_A_FALL: f64 = 0.002;

fn work(name: &str) -> PathBuf {
    let w = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verify_tools").join(name);
    let _ = std::fs::remove_dir_all(&w);
    w
}

/// OpenSTA's value against the one worked out in the test: library values are single precision inside
/// OpenSTA, reports have 8 decimals (`bound::STA_WORKED`).
fn close(got: f64, want: f64, what: &str) {
    let f =
        STA_WORKED.figure("verify_tools.sta_worked", got, want, format!("{what}: OpenSTA vs worked out in the test"));
    println!("{}", f.line());
    assert!(f.met(), "{}", f.line());
}

/// Segment of the index holding x; the end segments also extrapolate (as OpenSTA does).
fn seg(idx: &[f64; 3], x: f64) -> (usize, f64) {
    let i = if x <= idx[1] { 0 } else { 1 };
    (i, (x - idx[i]) / (idx[i + 1] - idx[i]))
}

/// Bilinear interpolation, written out in the test.
fn lookup(t: &[[f64; 3]; 3], slew: f64, cap: f64) -> f64 {
    let (i, u) = seg(&IDX1, slew);
    let (j, v) = seg(&IDX2, cap);
    (1.0 - u) * (1.0 - v) * t[i][j]
        + (1.0 - u) * v * t[i][j + 1]
        + u * (1.0 - v) * t[i + 1][j]
        + u * v * t[i + 1][j + 1]
}

fn broken_copy(name: &str, from: &str, to: &str) -> (PathBuf, PathBuf) {
    let w = work(name);
    std::fs::create_dir_all(&w).unwrap();
    let text = std::fs::read_to_string(LIB).unwrap();
    assert!(text.contains(from), "test_inv.lib no longer contains {from:?}");
    let lib = w.join("broken.lib");
    std::fs::write(&lib, text.replacen(from, to, 1)).unwrap();
    (w.join("run"), lib)
}

/// One instance of the a21oi-like test cell (A1, A2, B1 -> Y) under `case`, read back
/// with sta_arc_case from `pin` at (slew, load).
fn a21oi_case(name: &str, pin: &str, case: &[(&str, bool)], s: f64, c: f64) -> meltcalc::Result<CaseValues> {
    sta_arc_case(&work(name), Path::new(A21OI), "test_a21oi", &["A1", "A2", "B1"], &["Y"], pin, "Y", case, s, c)
}

/// The same for the xor-like test cell (A, B -> X).
fn xor_case(name: &str, pin: &str, case: &[(&str, bool)], s: f64, c: f64) -> meltcalc::Result<CaseValues> {
    sta_arc_case(&work(name), Path::new(XOR), "test_xor2", &["A", "B"], &["X"], pin, "X", case, s, c)
}

#[test]
fn read_check_is_clean_and_reads_back_pins() {
    let cells = sta_read_check(&work("read_ok"), &[PathBuf::from(LIB)]).unwrap();
    assert_eq!(cells.len(), 1);
    let c = &cells[0];
    assert_eq!((c.library.as_str(), c.name.as_str()), ("test_inv", "test_inv"));
    let names: Vec<(&str, &str)> = c.pins.iter().map(|p| (p.name.as_str(), p.direction.as_str())).collect();
    assert_eq!(names, [("A", "input"), ("Y", "output")]);
    close(c.pins[0].cap_min_pf, CAP_A_FALL, "A cap min");
    close(c.pins[0].cap_max_pf, CAP_A_RISE, "A cap max");
    close(c.pins[1].cap_max_pf, 0.0, "Y cap");
}

#[test]
fn read_check_fails_on_missing_brace() {
    let text = std::fs::read_to_string(LIB).unwrap();
    let cut = text.trim_end().strip_suffix('}').unwrap();
    let w = work("read_brace");
    std::fs::create_dir_all(&w).unwrap();
    let lib = w.join("broken.lib");
    std::fs::write(&lib, cut).unwrap();
    let e = sta_read_check(&w.join("run"), &[lib]).unwrap_err();
    assert!(e.code / 100 == 7 && e.msg.contains("syntax error"), "{e}");
}

#[test]
fn read_check_fails_on_warning() {
    let (w, lib) = broken_copy("read_warn", "timing_sense : negative_unate;", "timing_sense : negative_unat;");
    let e = sta_read_check(&w, &[lib]).unwrap_err();
    assert_eq!(e.code, 703, "{e}");
    assert!(e.msg.contains("unknown timing_sense"), "{e}");
}

#[test]
fn read_check_reports_a_crash() {
    // OpenSTA warns, then segfaults, on a function naming an unknown port.
    let (w, lib) = broken_copy("read_crash", "function : \"!A\";", "function : \"!B\";");
    let e = sta_read_check(&w, &[lib]).unwrap_err();
    assert!(e.code == 702 || e.code == 703, "{e}");
    assert!(e.msg.contains("unknown port B"), "{e}");
}

#[test]
fn arc_on_grid_returns_table_values() {
    for (i, j) in [(1, 1), (2, 2), (0, 0)] {
        let (s, c) = (IDX1[i], IDX2[j]);
        let a = sta_arc(&work(&format!("arc_grid_{i}{j}")), Path::new(LIB), "test_inv", "A", "Y", s, c).unwrap();
        close(a.cell_rise, CELL_RISE[i][j], "cell_rise");
        close(a.cell_fall, CELL_FALL[i][j], "cell_fall");
        close(a.rise_transition, RISE_TR[i][j], "rise_transition");
        close(a.fall_transition, FALL_TR[i][j], "fall_transition");
        assert_eq!(a.timing_sense, TimingSense::NegativeUnate);
        assert_eq!(a.rise_follows, Some(Edge::Fall));
        for x in &a.arcs {
            close(x.load_pf, c, "load");
        }
    }
}

#[test]
fn arc_off_grid_is_bilinear() {
    let (s, c) = (0.3, 0.1);
    let a = sta_arc(&work("arc_off"), Path::new(LIB), "test_inv", "A", "Y", s, c).unwrap();
    // Worked out here, cell_rise: u = 0.5, v = 1/3 -> 0.20 + (0.50-0.20)/3 = 0.30 and
    // 0.26 + (0.60-0.26)/3 = 0.37333..., mean 0.336666...
    close(a.cell_rise, (0.30 + 0.26 + 0.34 / 3.0) / 2.0, "cell_rise worked out in the test");
    close(a.cell_rise, lookup(&CELL_RISE, s, c), "cell_rise");
    close(a.cell_fall, lookup(&CELL_FALL, s, c), "cell_fall");
    close(a.rise_transition, lookup(&RISE_TR, s, c), "rise_transition");
    close(a.fall_transition, lookup(&FALL_TR, s, c), "fall_transition");
}

#[test]
fn arc_shows_a_wrong_timing_sense_by_value() {
    let (w, lib) = broken_copy("arc_sense", "timing_sense : negative_unate;", "timing_sense : positive_unate;");
    let a = sta_arc(&w, &lib, "test_inv", "A", "Y", 0.5, 0.05).unwrap();
    assert_eq!(a.timing_sense, TimingSense::PositiveUnate);
    assert_eq!(a.rise_follows, Some(Edge::Rise));
}

#[test]
fn path_through_three_stages_follows_tables() {
    let (slew, load) = (0.5, 0.05);
    let p = sta_path(&work("path3"), &[PathBuf::from(LIB)], Path::new(CHAIN), "chain3", slew, load).unwrap();
    for (edge, pe) in [(Edge::Rise, &p.rise), (Edge::Fall, &p.fall)] {
        let pins: Vec<&str> = pe.stages.iter().map(|s| s.pin.as_str()).collect();
        assert_eq!(pins, ["u1/Y", "u2/Y", "u3/Y"]);
        // Each stage inverts; an internal net's load is the next A pin's rise_capacitance
        // when that net rises and its fall_capacitance when it falls.
        let (mut s, mut t, mut rising) = (slew, 0.0, edge == Edge::Rise);
        for (k, st) in pe.stages.iter().enumerate() {
            let out_rises = !rising;
            let cap = if k == 2 {
                load
            } else if out_rises {
                CAP_A_RISE
            } else {
                CAP_A_FALL
            };
            let (d, tr) = if out_rises { (&CELL_RISE, &RISE_TR) } else { (&CELL_FALL, &FALL_TR) };
            t += lookup(d, s, cap);
            s = lookup(tr, s, cap);
            assert_eq!(st.edge, if out_rises { Edge::Rise } else { Edge::Fall });
            close(st.arrival, t, &format!("{edge:?} arrival at {}", st.pin));
            close(st.slew.unwrap(), s, &format!("{edge:?} slew at {}", st.pin));
            rising = out_rises;
        }
        close(pe.total, t, "arrival at y");
    }
}

#[test]
fn yosys_maps_not_a_to_one_test_inv() {
    let r = yosys_map(&work("yosys_inv"), Path::new(LIB), "test_inv", "!A", &["A"], "Y").unwrap();
    assert_eq!(r.cell_counts.len(), 1, "{:?}", r.cell_counts);
    assert_eq!(r.cell_counts.get("test_inv"), Some(&1));
    // ABC refuses a one-cell library, so the cell's own function is matched instead.
    assert_eq!(r.mapper, Mapper::Extract);
    let f = ARITH.figure("verify_tools.area", r.area, 4.0, "Yosys area");
    assert!(f.met(), "{}", f.line());
}

#[test]
fn yosys_fails_when_the_library_cannot_build_the_function() {
    let e = yosys_map(&work("yosys_nand"), Path::new(LIB), "test_inv", "!(A&B)", &["A", "B"], "Y").unwrap_err();
    assert_eq!(e.code / 100, 7, "{e}");
    let e = yosys_map(&work("yosys_bad"), Path::new(LIB), "test_inv", "!C", &["A"], "Y").unwrap_err();
    assert_eq!(e.code, 706, "{e}");
}

#[test]
fn yosys_maps_with_abc_on_the_kit_library() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let kit = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let r = yosys_map(&work("yosys_kit"), &kit, "sky130_fd_sc_hd__nand2_1", "!(A&B)", &["A", "B"], "Y").unwrap();
    assert_eq!(r.mapper, Mapper::Abc);
    assert_eq!(r.cell_counts.values().sum::<usize>(), 1, "{:?}", r.cell_counts);
    assert!(r.cell_counts.keys().all(|k| k.starts_with("sky130_fd_sc_hd__nand2")), "{:?}", r.cell_counts);
}

/// test_fa.lib with SUM written as a sum of products, as meltcalc writes fa_1's (ABC refuses
/// the one-cell library and skips two-output cells, so only `extract` can map it).
fn fa_sop(w: &Path) -> PathBuf {
    let lib = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/test_fa.lib");
    let text = std::fs::read_to_string(lib).unwrap();
    let sop = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
    let edited = text.replace("function : \"A^B^CIN\";", &format!("function : \"{sop}\";"));
    assert_ne!(edited, text, "the edit changed nothing");
    std::fs::create_dir_all(w).unwrap();
    let p = w.join("test_fa_sop.lib");
    std::fs::write(&p, edited).unwrap();
    p
}

const FA_OUTPUTS: [(&str, &str); 2] =
    [("COUT", "(A&B) | (A&CIN) | (B&CIN)"), ("SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)")];

#[test]
fn yosys_maps_both_outputs_of_a_full_adder_onto_one_instance_and_proves_it() {
    let w = work("yosys_fa");
    let lib = fa_sop(&w);
    let r = yosys_map_outputs(&w.join("run"), &lib, "test_fa", &["A", "B", "CIN"], &FA_OUTPUTS).unwrap();
    println!("test_fa: {:?} via {:?}, proven {}", r.cell_counts, r.mapper, r.proven);
    assert_eq!(r.mapper, Mapper::Extract);
    assert_eq!(r.cell_counts.len(), 1, "{:?}", r.cell_counts);
    assert_eq!(r.cell_counts.get("test_fa"), Some(&1));
    assert!(r.proven);
    let log = std::fs::read_to_string(w.join("run/equiv/equiv.log")).unwrap();
    assert!(log.contains("SAT proof finished - no model found: SUCCESS!"));
    // The single-output API is the same mapping without the proof.
    let one = yosys_map(&w.join("one"), Path::new(LIB), "test_inv", "!A", &["A"], "Y").unwrap();
    assert!(!one.proven);
}

#[test]
fn yosys_map_outputs_refuses_bad_outputs() {
    let w = work("yosys_fa_bad");
    let lib = fa_sop(&w);
    let ins = ["A", "B", "CIN"];
    let map = |name: &str, outs: &[(&str, &str)]| yosys_map_outputs(&w.join(name), &lib, "test_fa", &ins, outs);
    assert_eq!(map("none", &[]).unwrap_err().code, 705);
    assert_eq!(map("twice", &[FA_OUTPUTS[0], FA_OUTPUTS[0]]).unwrap_err().code, 705);
    assert_eq!(map("in_out", &[("A", "B&CIN")]).unwrap_err().code, 705);
    assert_eq!(map("stray", &[FA_OUTPUTS[0], ("SUM", "A^D")]).unwrap_err().code, 706);
    // SUM computed as the carry: nothing of the cell matches both outputs, gates stay unmapped.
    let e = map("wrong", &[FA_OUTPUTS[0], ("SUM", FA_OUTPUTS[0].1)]).unwrap_err();
    assert_eq!(e.code, 707, "{e}");
}

/// Why scripts/yosys/map_extract.ys prepares the design with the cell's own passes and runs
/// `extract -nodefaultswaps`: with `synth` on the design, or with extract's built-in swaps of
/// commutative inputs, no full adder is found, although with neither the design's gate graph is
/// the cell's own, gate for gate.
#[test]
fn extract_needs_the_same_passes_and_no_swaps() {
    let w = work("yosys_fa_swaps");
    let lib = fa_sop(&w);
    yosys_map_outputs(&w.join("run"), &lib, "test_fa", &["A", "B", "CIN"], &FA_OUTPUTS).unwrap();
    let run = w.join("run");
    let script = std::fs::read_to_string(run.join("map_extract.ys")).unwrap();
    let passes = "read_verilog design.v\nhierarchy -check -top top\nproc\ntechmap\nopt\n";
    assert!(script.contains(passes) && script.contains("extract -nodefaultswaps -map %cellmap"));
    let variants = [
        ("default swaps", script.replace("extract -nodefaultswaps -map", "extract -map")),
        ("synth", script.replace(passes, "read_verilog design.v\nsynth -top top\n")),
    ];
    for (what, edited) in variants {
        let _ = std::fs::remove_file(run.join("stat.json"));
        let (ok, log) = yosys_raw(&run, &edited);
        assert!(ok, "{log}");
        let stat = std::fs::read_to_string(run.join("stat.json")).unwrap();
        println!("{what}: {}", stat[stat.rfind("num_cells_by_type").unwrap()..].replace(char::is_whitespace, ""));
        assert!(!stat.contains("\"test_fa\""), "extract now matches with {what}: simplify map_extract.ys?");
        assert!(stat.contains("\"$_"), "{what}: generic gates stay");
    }
}

// ---- Side inputs held by set_case_analysis: tests/cases/test_xor2.lib and test_a21oi.lib ------
// Both use test_inv's 3x3 template; every table is base + 0.2*i + 0.1*j, and each group's four
// tables have bases b, b+0.01, b+0.02, b+0.03 (cell_rise, rise_transition, cell_fall,
// fall_transition). test_a21oi's B1 states add 0.05 at one grid point each.

const XOR: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/test_xor2.lib");
const A21OI: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/test_a21oi.lib");
/// Grid points, and one point in the middle of the first grid cell (mean of its four corners).
const POINTS: [(f64, f64); 6] = [(0.1, 0.01), (0.5, 0.05), (1.5, 0.2), (0.1, 0.2), (1.5, 0.01), (0.3, 0.03)];

type T3 = [[f64; 3]; 3];

#[derive(Clone, Copy)]
struct Group {
    cell_rise: T3,
    rise_tr: T3,
    cell_fall: T3,
    fall_tr: T3,
}

/// A group with base `b`, plus 0.05 at each grid point of `bumps` in all four tables.
fn group(b: f64, bumps: &[(usize, usize)]) -> Group {
    let t = |x: f64| {
        let mut t = [[0.0; 3]; 3];
        for (i, row) in t.iter_mut().enumerate() {
            for (j, v) in row.iter_mut().enumerate() {
                *v = x + 0.2 * i as f64 + 0.1 * j as f64;
            }
        }
        for &(i, j) in bumps {
            t[i][j] += 0.05;
        }
        t
    };
    Group { cell_rise: t(b), rise_tr: t(b + 0.01), cell_fall: t(b + 0.02), fall_tr: t(b + 0.03) }
}

/// Every edge pair of an OpenSTA group equals the tables of `want` at (slew, cap).
fn check_group(g: &CaseGroup, want: &Group, slew: f64, cap: f64, what: &str) {
    assert_eq!(g.arcs.len(), 2, "{what}: {g:?}");
    for a in &g.arcs {
        let (d, s) = match a.to_edge {
            Edge::Rise => (&want.cell_rise, &want.rise_tr),
            Edge::Fall => (&want.cell_fall, &want.fall_tr),
        };
        close(a.delay, lookup(d, slew, cap), &format!("{what} {:?} delay", a.to_edge));
        close(a.slew, lookup(s, slew, cap), &format!("{what} {:?} slew", a.to_edge));
        close(a.load_pf, cap, &format!("{what} load"));
        let unate =
            if g.sense == TimingSense::PositiveUnate { a.from_edge == a.to_edge } else { a.from_edge != a.to_edge };
        assert!(unate, "{what}: edge pair {:?} -> {:?} in a {:?} group", a.from_edge, a.to_edge, g.sense);
    }
}

/// Live values (and report_checks arrivals) equal `want` at (slew, cap), with sense `sense`.
fn check_live(v: &CaseValues, want: &Group, sense: TimingSense, slew: f64, cap: f64, what: &str) {
    let l = v.live_values().unwrap();
    assert_eq!(l.timing_sense, sense, "{what}");
    close(l.cell_rise, lookup(&want.cell_rise, slew, cap), &format!("{what} cell_rise"));
    close(l.cell_fall, lookup(&want.cell_fall, slew, cap), &format!("{what} cell_fall"));
    close(l.rise_transition, lookup(&want.rise_tr, slew, cap), &format!("{what} rise_transition"));
    close(l.fall_transition, lookup(&want.fall_tr, slew, cap), &format!("{what} fall_transition"));
    let (r, f) = (v.arrival_rise.as_ref().unwrap(), v.arrival_fall.as_ref().unwrap());
    close(r.arrival, l.cell_rise, &format!("{what} report_checks arrival, output rise"));
    close(f.arrival, l.cell_fall, &format!("{what} report_checks arrival, output fall"));
    if sense != TimingSense::NonUnate {
        let inverting = sense == TimingSense::NegativeUnate;
        assert_eq!(r.from_edge, if inverting { Edge::Fall } else { Edge::Rise }, "{what}");
        assert_eq!(f.from_edge, if inverting { Edge::Rise } else { Edge::Fall }, "{what}");
    }
}

#[test]
fn case_on_the_xor_side_input_selects_one_group_and_one_sense() {
    use TimingSense::{NegativeUnate as Neg, PositiveUnate as Pos};
    // (input, side input, side value, live `when`, its sense, its tables)
    let cases = [
        ("A", "B", false, "!B", Pos, group(0.11, &[])),
        ("A", "B", true, "B", Neg, group(0.15, &[])),
        ("B", "A", false, "!A", Pos, group(0.51, &[])),
        ("B", "A", true, "A", Neg, group(0.55, &[])),
    ];
    for (k, (pin, side, val, when, sense, tabs)) in cases.iter().enumerate() {
        for (n, &(s, c)) in POINTS.iter().enumerate() {
            let what = format!("{pin}->X with {side}={}, point {n}", u8::from(*val));
            let v = xor_case(&format!("case_xor_{k}_{n}"), pin, &[(side, *val)], s, c).unwrap();
            // Two state groups and two worst groups; report_dcalc prints all four regardless.
            assert_eq!(v.groups.len(), 4, "{what}: {v:?}");
            assert_eq!(v.report_dcalc_groups, 4, "{what}");
            let live = v.live_groups();
            assert_eq!(live.len(), 1, "{what}: {v:?}");
            assert!(live[0].when_is(Some(when)).unwrap(), "{what}: live group has when {:?}", live[0].when);
            assert_eq!(live[0].sense, *sense, "{what}");
            assert!(live[0].arcs.iter().all(|a| a.search_thru), "{what}");
            // The worst group of the same sense is switched off by the true `when`.
            assert!(v.groups.iter().filter(|g| !g.live()).all(|g| g.disabled.as_deref() == Some("constant")), "{what}");
            check_group(live[0], tabs, s, c, &what);
            check_live(&v, tabs, *sense, s, c, &what);
        }
    }
}

#[test]
fn case_on_a21oi_reads_each_b1_state_from_its_own_group() {
    let states = [
        (false, false, "!A1&!A2", group(0.40, &[(0, 0)])),
        (false, true, "!A1&A2", group(0.40, &[(1, 1)])),
        (true, false, "A1&!A2", group(0.40, &[(2, 2)])),
    ];
    for (k, (a1, a2, when, tabs)) in states.iter().enumerate() {
        for (n, &(s, c)) in POINTS.iter().enumerate() {
            let what = format!("B1->Y with {when}, point {n}");
            let v = a21oi_case(&format!("case_a21oi_{k}_{n}"), "B1", &[("A1", *a1), ("A2", *a2)], s, c).unwrap();
            assert_eq!((v.groups.len(), v.report_dcalc_groups), (4, 4), "{what}");
            let live = v.live_groups();
            assert_eq!(live.len(), 1, "{what}: {v:?}");
            assert!(live[0].when_is(Some(when)).unwrap(), "{what}: live group has when {:?}", live[0].when);
            // The worst group is there, but disabled by the state's true `when`.
            let worst = v.group(None, TimingSense::NegativeUnate).unwrap();
            assert_eq!(worst.disabled.as_deref(), Some("constant"), "{what}");
            check_group(live[0], tabs, s, c, &what);
            check_live(&v, tabs, TimingSense::NegativeUnate, s, c, &what);
        }
    }
    // Worked out here, state A1=0 A2=0 in the middle of the first grid cell: (0.45+0.50+0.60+0.70)/4.
    let v = a21oi_case("case_a21oi_worked", "B1", &[("A1", false), ("A2", false)], 0.3, 0.03).unwrap();
    close(v.arrival_rise.unwrap().arrival, 0.5625, "report_checks arrival, output rise, worked out in the test");
}

#[test]
fn case_on_a21oi_a1_with_its_one_state() {
    let tabs = group(0.21, &[]);
    for (n, &(s, c)) in POINTS.iter().enumerate() {
        let what = format!("A1->Y with A2=1 B1=0, point {n}");
        let v = a21oi_case(&format!("case_a21oi_a1_{n}"), "A1", &[("A2", true), ("B1", false)], s, c).unwrap();
        assert_eq!(v.groups.len(), 2, "{what}");
        let live = v.live_groups();
        assert_eq!(live.len(), 1, "{what}: {v:?}");
        assert!(live[0].when_is(Some("A2&!B1")).unwrap(), "{what}");
        check_group(live[0], &tabs, s, c, &what);
        check_live(&v, &tabs, TimingSense::NegativeUnate, s, c, &what);
    }
}

#[test]
fn without_case_every_group_is_live_and_the_worst_group_wins() {
    // a21oi B1: the three states and the element-wise maximum over them.
    let worst = group(0.40, &[(0, 0), (1, 1), (2, 2)]);
    for (n, &(s, c)) in POINTS.iter().enumerate() {
        let what = format!("B1->Y, no case, point {n}");
        let v = a21oi_case(&format!("nocase_a21oi_{n}"), "B1", &[], s, c).unwrap();
        assert_eq!(v.live_groups().len(), 4, "{what}: {v:?}");
        check_group(v.group(None, TimingSense::NegativeUnate).unwrap(), &worst, s, c, &what);
        // The max over all groups (what report_checks takes) is the worst group's value, also
        // between grid points, where it is above the max over the three states.
        check_live(&v, &worst, TimingSense::NegativeUnate, s, c, &what);
        assert_eq!(v.live_values().unwrap(), v.all_values().unwrap());
    }
    // Worked out here, in the middle of the first grid cell: worst cell_rise (0.45+0.50+0.60+0.75)/4 =
    // 0.575; the states give 0.5625 (bump at [0][0]), 0.5625 (at [1][1]) and 0.55 (at [2][2]).
    let v = a21oi_case("nocase_a21oi_worked", "B1", &[], 0.3, 0.03).unwrap();
    close(
        v.arrival_rise.as_ref().unwrap().arrival,
        0.575,
        "report_checks arrival, output rise, worked out in the test",
    );
    for (when, want) in [("!A1&!A2", 0.5625), ("!A1&A2", 0.5625), ("A1&!A2", 0.55)] {
        let g = v.group(Some(when), TimingSense::NegativeUnate).unwrap();
        let rise = g.arcs.iter().find(|a| a.to_edge == Edge::Rise).unwrap();
        close(rise.delay, want, &format!("state {when} cell_rise worked out in the test"));
    }

    // xor A: both senses live; each output edge takes the larger of the two senses (the
    // negative_unate group has the larger numbers here).
    let neg = group(0.15, &[]);
    for (n, &(s, c)) in POINTS.iter().enumerate() {
        let what = format!("A->X, no case, point {n}");
        let v = xor_case(&format!("nocase_xor_{n}"), "A", &[], s, c).unwrap();
        assert_eq!(v.live_groups().len(), 4, "{what}");
        check_live(&v, &neg, TimingSense::NonUnate, s, c, &what);
        check_group(v.group(None, TimingSense::PositiveUnate).unwrap(), &group(0.11, &[]), s, c, &what);
        check_group(v.group(Some("!B"), TimingSense::PositiveUnate).unwrap(), &group(0.11, &[]), s, c, &what);
    }
}

#[test]
fn partial_case_leaves_the_worst_group_live() {
    // A1=0 and A2 unset: `A1&!A2` is 0 (disabled); the other two `when`s are X, so nothing
    // evaluates to 1 and the worst group stays live and wins.
    let v = a21oi_case("partial_a21oi", "B1", &[("A1", false)], 0.1, 0.01).unwrap();
    let live: Vec<Option<&str>> = v.live_groups().iter().map(|g| g.when.as_deref()).collect();
    assert_eq!(live.len(), 3, "{v:?}");
    assert!(!v.group(Some("A1&!A2"), TimingSense::NegativeUnate).unwrap().live());
    assert!(v.group(None, TimingSense::NegativeUnate).unwrap().live());
    close(v.arrival_rise.unwrap().arrival, 0.45, "arrival = worst cell_rise[0][0]");
}

#[test]
fn case_refuses_pins_that_are_not_side_inputs() {
    let run = |name: &str, inputs: &[&str], pin: &str, case: &[(&str, bool)]| {
        sta_arc_case(&work(name), Path::new(XOR), "test_xor2", inputs, &["X"], pin, "X", case, 0.1, 0.01).unwrap_err()
    };
    assert_eq!(run("case_bad_self", &["A", "B"], "A", &[("A", true)]).code, 705);
    assert_eq!(run("case_bad_unknown", &["A", "B"], "A", &[("C", true)]).code, 705);
    assert_eq!(run("case_bad_twice", &["A", "B"], "A", &[("B", true), ("B", false)]).code, 705);
    assert_eq!(run("case_bad_pin", &["A", "B"], "C", &[]).code, 705);
    assert_eq!(run("case_bad_dup", &["A", "B", "A"], "A", &[]).code, 705);
}

// ---- Yosys/ABC onto several one-cell Liberty files, with an equivalence proof ------------------

/// The one-cell test libraries: !A, !(A&B&C), !(A|B), A^B (with `when` groups),
/// !(S?A1:A0) as a sum of products, a two-output full adder, and an a21oi (with `when` groups).
fn case_libs() -> Vec<PathBuf> {
    ["test_inv", "test_nand3", "test_nor2", "test_xor2", "test_mux2i", "test_fa", "test_a21oi"]
        .iter()
        .map(|n| Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(format!("{n}.lib")))
        .collect()
}

/// AND, OR, XOR and MUX logic, five outputs.
const MIX_DESIGN: &str = "module mix (a, b, c, d, s, y_and, y_or, y_xor, y_mux, y_mix);
  input a, b, c, d, s;
  output y_and, y_or, y_xor, y_mux, y_mix;
  assign y_and = a & b & c;
  assign y_or = a | d;
  assign y_xor = a ^ b ^ c;
  assign y_mux = s ? c : d;
  assign y_mix = (a & b) | (c ^ d);
endmodule
";

#[test]
fn yosys_maps_a_design_onto_several_one_cell_libraries_and_proves_it() {
    // test_xor2 and test_a21oi carry `when`/`sdf_cond`: neither read_liberty -lib (mapping) nor
    // read_liberty (the proof) warns on them, and Yosys runs with -e '.*'.
    let w = work("yosys_libs");
    let r = yosys_map_libs(&w, &case_libs(), MIX_DESIGN, "mix").unwrap();
    assert_eq!(r.mapper, Mapper::Abc);
    let known = ["test_inv", "test_nand3", "test_nor2", "test_xor2", "test_mux2i", "test_a21oi"];
    assert!(r.cell_counts.keys().all(|k| known.contains(&k.as_str())), "{:?}", r.cell_counts);
    // ABC skips the two-output cell; the design still maps fully (checked inside).
    assert!(!r.cell_counts.contains_key("test_fa"));
    assert!(r.cell_counts.len() >= 3, "{:?}", r.cell_counts);
    let sum: f64 = r
        .cell_counts
        .iter()
        .map(|(k, n)| *n as f64 * [4.0, 6.0, 5.0, 8.0, 10.0, 7.0][known.iter().position(|x| x == k).unwrap()])
        .sum();
    let f = ARITH.figure("verify_tools.area", r.area, sum, "Yosys area against the counts");
    assert!(f.met(), "{}", f.line());
    let log = std::fs::read_to_string(w.join("equiv/equiv.log")).unwrap();
    assert!(log.contains("SAT proof finished - no model found: SUCCESS!"));
}

#[test]
fn equivalence_proof_tells_a_wrong_netlist_from_a_right_one() {
    let w = work("yosys_equiv");
    std::fs::create_dir_all(&w).unwrap();
    let gold = w.join("gold_src.v");
    std::fs::write(&gold, "module t (a, b, y);\n  input a, b;\n  output y;\n  assign y = ~(a & b);\nendmodule\n")
        .unwrap();
    let gate = |name: &str, body: &str| {
        let p = w.join(format!("{name}.v"));
        std::fs::write(&p, format!("module t (a, b, y);\n  input a, b;\n  output y;\n  {body}\nendmodule\n")).unwrap();
        p
    };
    let right = gate("right", "test_nand3 u1 (.A(a), .B(b), .C(1'b1), .Y(y));");
    let wrong = gate("wrong", "test_nor2 u1 (.A(a), .B(b), .Y(y));");
    let mux = gate("mux", "test_mux2i u1 (.A0(a), .A1(1'b1), .S(b), .Y(y));"); // !(b ? 1 : a) = !a & !b
    yosys_prove_equivalent(&w.join("right_run"), &case_libs(), &gold, &right, "t").unwrap();
    let e = yosys_prove_equivalent(&w.join("wrong_run"), &case_libs(), &gold, &wrong, "t").unwrap_err();
    assert_eq!(e.code, 740, "{e}");
    // nand and nor differ when exactly one input is 1; Yosys names the miter inputs in_<port>.
    assert!(e.msg.contains("\\in_a") && e.msg.contains("\\in_b"), "{e}");
    assert_eq!(yosys_prove_equivalent(&w.join("mux_run"), &case_libs(), &gold, &mux, "t").unwrap_err().code, 740);
}

/// A copy of `case_libs()` with file `k` edited.
fn edited_libs(name: &str, k: usize, edit: impl Fn(&str) -> String) -> (PathBuf, Vec<PathBuf>) {
    let w = work(name);
    std::fs::create_dir_all(&w).unwrap();
    let mut libs = case_libs();
    let text = std::fs::read_to_string(&libs[k]).unwrap();
    let edited = edit(&text);
    assert_ne!(edited, text, "the edit changed nothing");
    libs[k] = w.join("edited.lib");
    std::fs::write(&libs[k], edited).unwrap();
    (w.join("run"), libs)
}

#[test]
fn yosys_map_libs_refuses_a_pin_whose_tables_have_other_indexes() {
    // ABC would drop this group from its worst case without a word.
    let (w, libs) = edited_libs("yosys_libs_index", 3, |t| {
        let other = "  lu_table_template (tmpl_other) {\n    variable_1 : input_net_transition;\n    \
                     variable_2 : total_output_net_capacitance;\n    index_1 (\"0.1, 0.6, 1.5\");\n    \
                     index_2 (\"0.01, 0.05, 0.2\");\n  }\n";
        let t = t.replacen("  cell (test_xor2)", &format!("{other}  cell (test_xor2)"), 1);
        let i = t.find("when : \"B\";").unwrap();
        format!("{}{}", &t[..i], t[i..].replacen("cell_rise (tmpl_3x3)", "cell_rise (tmpl_other)", 1))
    });
    let e = yosys_map_libs(&w, &libs, MIX_DESIGN, "mix").unwrap_err();
    assert_eq!(e.code, 742, "{e}");
    assert!(e.msg.contains("test_xor2") && e.msg.contains("related to A"), "{e}");
}

#[test]
fn yosys_map_libs_refuses_files_with_other_units() {
    let (w, libs) = edited_libs("yosys_libs_units", 2, |t| t.replace("time_unit : \"1ns\";", "time_unit : \"1ps\";"));
    let e = yosys_map_libs(&w, &libs, MIX_DESIGN, "mix").unwrap_err();
    assert_eq!(e.code, 741, "{e}");
    assert!(e.msg.contains("time_unit"), "{e}");
    let (w, libs) = edited_libs("yosys_libs_dup", 2, |t| t.replace("test_nor2", "test_nand3"));
    assert_eq!(yosys_map_libs(&w, &libs, MIX_DESIGN, "mix").unwrap_err().code, 741);
}

/// Runs Yosys on `script` in `w` (with `-e '.*'`); returns (success, log + output).
fn yosys_raw(w: &Path, script: &str) -> (bool, String) {
    std::fs::write(w.join("raw.ys"), script).unwrap();
    let tmp = meltcalc::verify::ShortTmp::new().unwrap();
    let out = std::process::Command::new("yosys")
        .args(["-q", "-e", ".*", "-l", "raw.log", "-s", "raw.ys"])
        .current_dir(w)
        .env("TMPDIR", tmp.as_str())
        .output()
        .unwrap();
    let log = std::fs::read_to_string(w.join("raw.log")).unwrap_or_default();
    (
        out.status.success(),
        format!("{log}{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr)),
    )
}

#[test]
fn abc_facts_behind_the_merged_library() {
    // yosys_map_libs leaves its inputs in the work folder: lib0.lib.. (the caller's files),
    // abc.lib (merged), design.v, map.abc.
    let w = work("abc_facts");
    yosys_map_libs(&w, &case_libs(), MIX_DESIGN, "mix").unwrap();
    let files: Vec<String> = (0..case_libs().len()).map(|i| format!("lib{i}.lib")).collect();
    let liberty: Vec<String> = files.iter().map(|f| format!("-liberty {f}")).collect();
    let head = format!(
        "libcache -scl -disable\nread_liberty -lib {}\nread_verilog design.v\nsynth -top mix\n",
        files.join(" ")
    );
    // 1. ABC refuses every one-cell file, also several given together.
    let (ok, log) = yosys_raw(&w, &format!("{head}abc {} -script map.abc\n", liberty.join(" ")));
    assert!(!ok && log.contains("Library with only 1 cell classes cannot be used"), "{}", tail(&log));
    // 2. No buffer cell: ABC's default script fails, the explicit one maps.
    let (ok, log) = yosys_raw(&w, &format!("{head}abc -liberty abc.lib\n"));
    assert!(!ok && log.contains("ABC failed"), "{}", tail(&log));
    let (ok, log) = yosys_raw(&w, &format!("{head}abc -liberty abc.lib -script map.abc\n"));
    assert!(ok && log.contains("cannot detect the buffer gate"), "{}", tail(&log));
    // 3. ABC reads all four groups of test_xor2 A -> X, `when` or not: its cell_rise is the
    // worst over them (0.15 from the negative_unate groups, in ps in its dump), its sense the
    // first group's. 4. Groups with other table indexes than the first are dropped silently:
    // with both negative_unate cell_rise tables on another template, cell_rise is 0.11.
    let merged = std::fs::read_to_string(w.join("abc.lib")).unwrap();
    let other = merged.replacen(
        "  cell (test_inv)",
        "  lu_table_template (tmpl_other) {\n    variable_1 : input_net_transition;\n    \
         variable_2 : total_output_net_capacitance;\n    index_1 (\"0.1, 0.6, 1.5\");\n    \
         index_2 (\"0.01, 0.05, 0.2\");\n  }\n  cell (test_inv)",
        1,
    );
    let x = other.find("cell (test_xor2)").unwrap();
    let (head_x, mut body) = (other[..x].to_string(), other[x..].to_string());
    for when in ["when : \"B\";", "worst negative_unate (= state B=1)"] {
        let i = body.find(when).unwrap();
        let j = i + body[i..].find("cell_rise (tmpl_3x3)").unwrap();
        body.replace_range(j..j + "cell_rise (tmpl_3x3)".len(), "cell_rise (tmpl_other)");
    }
    std::fs::write(w.join("other.lib"), format!("{head_x}{body}")).unwrap();
    let abc_xor_a_rise = |lib: &str| -> (String, f64) {
        let tmp = meltcalc::verify::ShortTmp::new().unwrap();
        let out = std::process::Command::new("yosys-abc")
            .args(["-c", &format!("read_lib -w -d {lib}")])
            .current_dir(&w)
            .env("TMPDIR", tmp.as_str())
            .output()
            .unwrap();
        assert!(out.status.success());
        let dump = std::fs::read_to_string(w.join(lib.replace(".lib", "_temp.lib"))).unwrap();
        let cell = &dump[dump.find("cell(test_xor2)").unwrap()..];
        let t = &cell[cell.find("related_pin : \"A\"").unwrap()..];
        let sense = t.lines().nth(1).unwrap().trim().to_string();
        let v = &t[t.find("values (\"").unwrap() + 9..];
        (sense, v[..v.find(',').unwrap()].trim().parse::<f64>().unwrap())
    };
    let (sense, rise) = abc_xor_a_rise("abc.lib");
    assert_eq!((sense.as_str(), rise), ("timing_sense : positive_unate;", 150.0));
    assert_eq!(abc_xor_a_rise("other.lib").1, 110.0);
}

fn tail(s: &str) -> String {
    let lines: Vec<&str> = s.lines().collect();
    lines[lines.len().saturating_sub(15)..].join("\n")
}

/// End of the group that opens at the first `{` after `start` (the kit has no braces in
/// strings or comments).
fn group_end(text: &str, start: usize) -> usize {
    let mut depth = 0;
    for (i, c) in text[start..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return start + i + 1;
                }
            }
            _ => {}
        }
    }
    panic!("unclosed group at byte {start}");
}

/// One cell of the kit's tt Liberty as a library of its own: the kit header and the cell,
/// without its leakage_power and internal_power groups.
fn cut_kit_cell(kit: &str, cell: &str) -> String {
    let header = &kit[..kit.find("cell (\"").unwrap()];
    let start = kit.find(&format!("cell (\"{cell}\")")).unwrap_or_else(|| panic!("{cell} not in the kit"));
    let mut body = kit[start..group_end(kit, start)].to_string();
    for g in ["leakage_power", "internal_power"] {
        while let Some(i) = body.find(&format!("{g} (")) {
            let end = group_end(&body, i);
            body.replace_range(i..end, "");
        }
    }
    format!("{header}{body}\n}}\n")
}

#[test]
fn yosys_maps_onto_eight_cells_cut_from_the_kit_and_proves_it() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let kit = std::fs::read_to_string(
        Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
    )
    .unwrap();
    let w = work("yosys_kit8");
    std::fs::create_dir_all(&w).unwrap();
    let cells = ["inv_2", "nand3_1", "nor2_4", "a21oi_2", "o2bb2ai_1", "mux2i_1", "xor2_1", "fa_1"];
    let libs: Vec<PathBuf> = cells
        .iter()
        .map(|c| {
            let name = format!("sky130_fd_sc_hd__{c}");
            let p = w.join(format!("{name}.lib"));
            std::fs::write(&p, cut_kit_cell(&kit, &name)).unwrap();
            p
        })
        .collect();
    let r = yosys_map_libs(&w.join("run"), &libs, MIX_DESIGN, "mix").unwrap();
    assert_eq!(r.mapper, Mapper::Abc);
    assert!(
        r.cell_counts.keys().all(|k| cells.iter().any(|c| *k == format!("sky130_fd_sc_hd__{c}"))),
        "{:?}",
        r.cell_counts
    );
    assert!(!r.cell_counts.contains_key("sky130_fd_sc_hd__fa_1"), "{:?}", r.cell_counts);
    println!("kit cells used: {:?}, area {}", r.cell_counts, r.area);
}

#[test]
fn yosys_map_libs_takes_a_liberty_file_meltcalc_wrote() {
    // The committed fresh inv_2 sample in place of test_inv: its header (quoted units,
    // voltage_map, operating conditions, pg_pins) merges with the test libraries.
    let mut libs = case_libs();
    libs[0] = Path::new(env!("CARGO_MANIFEST_DIR")).join("samples/meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib");
    let r = yosys_map_libs(&work("yosys_libs_sample"), &libs, MIX_DESIGN, "mix").unwrap();
    assert_eq!(r.cell_counts.get("test_inv"), None);
    assert!(r.cell_counts.contains_key("sky130_fd_sc_hd__inv_2"), "{:?}", r.cell_counts);
}

#[test]
fn case_on_a_two_output_cell_without_when_disables_the_wrong_sense() {
    // test_fa has no `when`: with B=0 and CIN=1, SUM = !A, and OpenSTA disables the
    // positive_unate group by the function's sense under the constants ("constant" too; its
    // edge pairs are also off the search, search_thru false).
    let lib = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/test_fa.lib");
    let neg = group(0.45, &[]);
    for (n, &(s, c)) in POINTS.iter().enumerate() {
        let what = format!("A->SUM with B=0 CIN=1, point {n}");
        let v = sta_arc_case(
            &work(&format!("case_fa_{n}")),
            &lib,
            "test_fa",
            &["A", "B", "CIN"],
            &["COUT", "SUM"],
            "A",
            "SUM",
            &[("B", false), ("CIN", true)],
            s,
            c,
        )
        .unwrap();
        assert_eq!(v.live_groups().len(), 1, "{what}: {v:?}");
        let pos = v.group(None, TimingSense::PositiveUnate).unwrap();
        assert_eq!(pos.disabled.as_deref(), Some("constant"), "{what}");
        assert!(pos.arcs.iter().all(|a| !a.search_thru), "{what}: {pos:?}");
        let neg_group = v.group(None, TimingSense::NegativeUnate).unwrap();
        assert!(neg_group.arcs.iter().all(|a| a.search_thru), "{what}");
        check_group(neg_group, &neg, s, c, &what);
        check_live(&v, &neg, TimingSense::NegativeUnate, s, c, &what);
    }
}
