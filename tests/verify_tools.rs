//! OpenSTA and Yosys wrappers on tests/cases/test_inv.lib, whose invented table values are
//! repeated here as literals so every expected number can be checked by hand.

use meltcalc::liberty::model::TimingSense;
use meltcalc::verify::{Edge, Mapper, sta_arc, sta_path, sta_read_check, yosys_map};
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

/// Library values are single precision inside OpenSTA, reports have 8 decimals.
const TOL: f64 = 2e-7;

fn work(name: &str) -> PathBuf {
    let w = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verify_tools").join(name);
    let _ = std::fs::remove_dir_all(&w);
    w
}

fn close(got: f64, want: f64, what: &str) {
    assert!((got - want).abs() < TOL, "{what}: OpenSTA {got}, expected {want}");
}

/// Segment of the index holding x; the end segments also extrapolate (as OpenSTA does).
fn seg(idx: &[f64; 3], x: f64) -> (usize, f64) {
    let i = if x <= idx[1] { 0 } else { 1 };
    (i, (x - idx[i]) / (idx[i + 1] - idx[i]))
}

/// Bilinear interpolation, written out by hand.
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
        assert!(a.arcs.iter().all(|x| (x.load_pf - c).abs() < TOL));
    }
}

#[test]
fn arc_off_grid_is_bilinear() {
    let (s, c) = (0.3, 0.1);
    let a = sta_arc(&work("arc_off"), Path::new(LIB), "test_inv", "A", "Y", s, c).unwrap();
    // By hand, cell_rise: u = 0.5, v = 1/3 -> 0.20 + (0.50-0.20)/3 = 0.30 and
    // 0.26 + (0.60-0.26)/3 = 0.37333..., mean 0.336666...
    close(a.cell_rise, (0.30 + 0.26 + 0.34 / 3.0) / 2.0, "cell_rise by hand");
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
    assert!((r.area - 4.0).abs() < 1e-9);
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
