//! OpenSTA timing of a whole netlist (verify::sta_ports), the reference for the delay calculator,
//! on tests/cases/ports_mix.v over three sample cells (nand3_1, xor2_1, inv_2): hierarchy, buses,
//! an escaped instance name. Each test also pins one rule of OpenSTA 3.1.0 that the delay
//! calculator must copy (notes/opensta-dcalc.md): loads per edge, slews merged over every arc
//! whatever the constants, min analysis from min slews, constants propagated through cell
//! functions, and what read_sdf takes. Expected values come from the sample Liberty files through
//! meltcalc's own reader and `fit::table::Table::lookup` (f64; OpenSTA works in f32).

use meltcalc::liberty::model::{Cell, Library, Timing};
use meltcalc::liberty::read_library_file;
use meltcalc::verify::bound::{ARITH, Bound, STA_LOOKUP, STA_REPORT_ROWS, Side};
use meltcalc::verify::{PortTiming, StaCase, StaPath, StaPorts, sta_ports, sta_ports_report};
use std::path::{Path, PathBuf};

const CELLS: [&str; 3] = ["nand3_1", "xor2_1", "inv_2"];
const SLEW: f64 = 0.05;
const LOAD: f64 = 0.01;
/// A difference that tells two of OpenSTA's rules apart: far more than f32 lookups differ from
/// ours (`bound::STA_LOOKUP`).
fn telling() -> f64 {
    100.0 * STA_LOOKUP.allowed(0.0)
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn lib_paths() -> Vec<PathBuf> {
    CELLS.iter().map(|c| root().join(format!("samples/meltcalc_sky130_fd_sc_hd__{c}__tt_025C_1v80.lib"))).collect()
}

fn verilog() -> PathBuf {
    root().join("tests/cases/ports_mix.v")
}

fn work(name: &str) -> PathBuf {
    let w = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sta_ports").join(name);
    let _ = std::fs::remove_dir_all(&w);
    w
}

struct Libs(Vec<Library>);

impl Libs {
    fn read() -> Libs {
        Libs(lib_paths().iter().map(|p| read_library_file(p).unwrap()).collect())
    }

    fn cell(&self, short: &str) -> &Cell {
        let name = format!("sky130_fd_sc_hd__{short}");
        self.0.iter().find_map(|l| l.cell(&name)).unwrap_or_else(|| panic!("no cell {name}"))
    }

    /// Every timing() group of `short` from `from` to `out`, in Liberty order.
    fn groups(&self, short: &str, out: &str, from: &str) -> Vec<&Timing> {
        let pin = self.cell(short).pin(out).unwrap();
        pin.timing.iter().filter(|t| t.related_pin == from).collect()
    }

    /// The pin capacitance OpenSTA uses for a driver edge: rise_capacitance for a rise.
    fn cap(&self, short: &str, pin: &str, rise: bool) -> f64 {
        let p = self.cell(short).pin(pin).unwrap();
        let c = if rise { p.rise_capacitance } else { p.fall_capacitance };
        c.or(p.capacitance).unwrap()
    }
}

fn delay(g: &Timing, rise: bool, slew: f64, load: f64) -> f64 {
    if rise { g.cell_rise.lookup(slew, load) } else { g.cell_fall.lookup(slew, load) }
}

fn transition(g: &Timing, rise: bool, slew: f64, load: f64) -> f64 {
    if rise { g.rise_transition.lookup(slew, load) } else { g.fall_transition.lookup(slew, load) }
}

/// OpenSTA's value against the expected one, as a figure of `bound` (report rows: STA_REPORT_ROWS;
/// f32 lookups: STA_LOOKUP).
fn close(got: f64, want: f64, bound: &Bound, what: &str) {
    let f = bound.figure(format!("sta_ports.{}", bound.name), got, want, format!("{what}: OpenSTA vs expected"));
    println!("{}", f.line());
    assert!(f.met(), "{}", f.line());
}

fn run(name: &str, case: &[(&str, bool)], sdf: Option<&Path>, from: Option<&str>) -> StaPorts {
    let libs = lib_paths();
    let v = verilog();
    let case: Vec<(String, bool)> = case.iter().map(|(p, b)| (p.to_string(), *b)).collect();
    let c = StaCase { case: &case, sdf, from, ..StaCase::new(&libs, &v, "mix", SLEW, LOAD) };
    let r = sta_ports_report(&work(name), &c).unwrap();
    for t in &r.timings {
        println!(
            "{name}: {} {} {} arrival {:.9} slew {:.9}",
            t.port,
            if t.rise { "rise" } else { "fall" },
            if t.max { "max" } else { "min" },
            t.arrival,
            t.slew
        );
    }
    r
}

fn timing<'a>(r: &'a StaPorts, port: &str, rise: bool, max: bool) -> &'a PortTiming {
    r.timing(port, rise, max).unwrap_or_else(|| panic!("no timing at {port} rise={rise} max={max}"))
}

fn path<'a>(r: &'a StaPorts, port: &str, rise: bool, max: bool) -> &'a StaPath {
    r.path(port, rise, max).unwrap_or_else(|| panic!("no path to {port} rise={rise} max={max}"))
}

fn ports_with_timing(r: &StaPorts) -> Vec<String> {
    let mut p: Vec<String> = r.timings.iter().map(|t| t.port.clone()).collect();
    p.sort();
    p.dedup();
    p
}

/// The delay OpenSTA printed on the row of `pin` in `p`.
fn row_delay(p: &StaPath, pin: &str) -> f64 {
    p.point(pin).unwrap_or_else(|| panic!("path to {} has no row {pin}", p.port)).delay
}

const EDGES: [(bool, bool); 4] = [(true, true), (true, false), (false, true), (false, false)];

#[test]
fn whole_netlist_arrivals_slews_loads_and_paths() {
    let libs = Libs::read();
    let r = run("plain", &[], None, None);
    let mut ports = r.ports.clone();
    ports.sort();
    assert_eq!(ports, ["w", "y[0]", "y[1]", "z"]);
    assert_eq!(r.timings.len(), 16, "every port bit, rise/fall, min/max");
    assert_eq!(r.paths.len(), 16, "a max and a min path per port bit and edge");
    for port in &ports {
        for rise in [true, false] {
            let (lo, hi) = (timing(&r, port, rise, false), timing(&r, port, rise, true));
            assert!(lo.arrival <= hi.arrival && lo.arrival > 0.0, "{port}: min {lo:?} max {hi:?}");
        }
    }
    for p in &r.paths {
        // The report's own arithmetic, and its last row against the port's arrival and slew.
        assert_eq!(p.points.first().unwrap().cell, "in");
        for w in p.points.windows(2) {
            close(w[1].arrival, w[0].arrival + w[1].delay, &STA_REPORT_ROWS, &format!("{} arrival chain", w[1].pin));
        }
        let t = timing(&r, &p.port, p.rise, p.max);
        close(p.points.last().unwrap().slew, t.slew, &STA_REPORT_ROWS, &format!("{} slew in the report", p.port));
        // Loads: per driver edge the fanout pins' rise_ or fall_capacitance plus set_load, for
        // min and max alike.
        for pt in &p.points {
            let want = match pt.pin.as_str() {
                "a[0]" => Some(libs.cap("xor2_1", "A", pt.rise) + libs.cap("nand3_1", "C", pt.rise)),
                "u1/x1/X" => Some(libs.cap("nand3_1", "A", pt.rise) + libs.cap("inv_2", "A", pt.rise)),
                "u1/g1/Y" => Some(libs.cap("nand3_1", "A", pt.rise) + libs.cap("inv_2", "A", pt.rise)),
                "u3/Y" => Some(LOAD + libs.cap("inv_2", "A", pt.rise)),
                "u4[0]/Y" | "u2/Y" | "u1/i1/Y" => Some(LOAD),
                _ => None,
            };
            if let Some(want) = want {
                close(pt.cap.unwrap(), want, &STA_REPORT_ROWS, &format!("load on {} ({})", pt.pin, p.port));
            }
        }
    }
    // Stage by stage: the last stage of each path to w against the inv_2 tables, at the slew the
    // report shows at u4[0]/A: the max slew for max paths, the min slew for min paths.
    let inv = libs.groups("inv_2", "Y", "A");
    assert_eq!(inv.len(), 1);
    for (rise, max) in EDGES {
        let p = path(&r, "w", rise, max);
        let stages: Vec<&str> = p.stages().iter().map(|s| s.pin.as_str()).collect();
        assert!(stages.ends_with(&["u1/g1/Y", "u3/Y", "u4[0]/Y"]), "stages of {p:?}");
        let a = p.point("u4[0]/A").unwrap();
        let y = p.point("u4[0]/Y").unwrap();
        let what = format!("w {} {}", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        close(y.delay, delay(inv[0], rise, a.slew, LOAD), &STA_LOOKUP, &format!("{what}: u4[0] delay"));
        close(y.slew, transition(inv[0], rise, a.slew, LOAD), &STA_LOOKUP, &format!("{what}: u4[0] slew"));
    }
}

#[test]
fn case_analysis_disables_arcs_but_not_their_slews() {
    let libs = Libs::read();
    let plain = run("case_plain", &[], None, None);
    // u2 (y[0]) with B = c = 1 and C = a[2] = 1: only A's `when B&C` group is live.
    let r = run("case_bc", &[("c", true), ("a[2]", true)], None, None);
    assert_eq!(r.timings.len(), 16);
    for t in &r.timings {
        let p = timing(&plain, &t.port, t.rise, t.max);
        // Fewer live arcs, same slews: arrivals can only move inwards.
        let side = if t.max { Side::Below } else { Side::Above };
        let f = ARITH.side_figure("sta_ports.inwards", t.arrival, p.arrival, side, format!("{t:?} against {p:?}"));
        assert!(f.met(), "{}", f.line());
        // Slews are merged over every arc into a pin, live or not: constants change no slew.
        assert_eq!(t.slew, p.slew, "slew at {} with constants", t.port);
    }
    // The slews at y[0] are the max (min) over all six groups of u2 (A at u2/A's slew of the same
    // analysis, B and C at the input ports' slew), not over the live group alone.
    let live: Vec<&Timing> =
        libs.groups("nand3_1", "Y", "A").into_iter().filter(|g| g.when.as_deref() == Some("B&C")).collect();
    assert_eq!(live.len(), 1);
    let mut tells = 0;
    for (rise, max) in EDGES {
        let p = path(&r, "y[0]", rise, max);
        let slew_a = p.point("u2/A").unwrap().slew;
        let mut all = Vec::new();
        for (from, slew) in [("A", slew_a), ("B", SLEW), ("C", SLEW)] {
            all.extend(libs.groups("nand3_1", "Y", from).iter().map(|g| transition(g, rise, slew, LOAD)));
        }
        let pick = if max { f64::max } else { f64::min };
        let merged = all.iter().cloned().reduce(pick).unwrap();
        let live_only = transition(live[0], rise, slew_a, LOAD);
        let what = format!("y[0] {} {} slew", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        close(timing(&r, "y[0]", rise, max).slew, merged, &STA_LOOKUP, &format!("{what}, all groups"));
        println!("{what}, live group alone: {live_only:.9}");
        if (merged - live_only).abs() > telling() {
            tells += 1;
        }
        // The live stage itself: its delay from the slew of the same analysis at its input.
        close(row_delay(p, "u2/Y"), delay(live[0], rise, slew_a, LOAD), &STA_LOOKUP, &format!("{what}: u2 delay"));
    }
    assert!(tells > 0, "no slew at y[0] tells the merge over all groups from the live group alone");

    // b = 0 makes u1/g1's output m a constant 1 (propagated through the nand3 function): y[1] and
    // w are constant and left out; u2/A (on m) is off, and with C = a[2] = 1 only B times y[0].
    let r = run("case_prop", &[("b", false), ("a[2]", true)], None, None);
    assert_eq!(ports_with_timing(&r), ["y[0]", "z"]);
    assert!(r.paths.iter().all(|p| p.port == "y[0]" || p.port == "z"));
    let b = libs.groups("nand3_1", "Y", "B");
    for (rise, max) in EDGES {
        let want = b.iter().map(|g| delay(g, rise, SLEW, LOAD)).fold(f64::NEG_INFINITY, f64::max);
        close(timing(&r, "y[0]", rise, max).arrival, want, &STA_LOOKUP, "y[0] through B alone");
        assert_eq!(path(&r, "y[0]", rise, max).start(), "c");
    }
}

#[test]
fn from_one_input_port() {
    let libs = Libs::read();
    let plain = run("from_plain", &[], None, None);
    let libs_p = lib_paths();
    let v = verilog();
    let c = StaCase { from: Some("c"), ..StaCase::new(&libs_p, &v, "mix", SLEW, LOAD) };
    let t = sta_ports(&work("from_c"), &c).unwrap();
    // Only y[0] is reached from c (u2/B); its slews stay the merged ones.
    assert_eq!(t.len(), 4);
    let b = libs.groups("nand3_1", "Y", "B");
    for x in &t {
        assert_eq!(x.port, "y[0]");
        let want = b.iter().map(|g| delay(g, x.rise, SLEW, LOAD)).fold(f64::NEG_INFINITY, f64::max);
        close(x.arrival, want, &STA_LOOKUP, "y[0] from c");
        assert_eq!(x.slew, timing(&plain, "y[0]", x.rise, x.max).slew);
    }
}

#[test]
fn sdf_constructs_and_values() {
    let libs = Libs::read();
    let sdf = root().join("tests/cases/ports_mix.sdf");
    let plain = run("sdf_plain", &[], None, None);
    let r = run("sdf", &[], Some(&sdf), None);
    for t in &r.timings {
        assert_eq!(t.slew, timing(&plain, &t.port, t.rise, t.max).slew, "SDF delays change no slew");
    }
    let check = |r: &StaPorts, port: &str, rise: bool, max: bool, pin: &str, want: f64| {
        let what = format!("{port} {} {} {pin}", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        close(row_delay(path(r, port, rise, max), pin), want, &STA_LOOKUP, &what);
    };
    // (min:typ:max): min analysis takes the first, max the last; (r) (f) by output edge.
    check(&r, "y[1]", true, true, "u3/Y", 0.07);
    check(&r, "y[1]", true, false, "u3/Y", 0.05);
    check(&r, "y[1]", false, true, "u3/Y", 0.10);
    check(&r, "y[1]", false, false, "u3/Y", 0.08);
    // A single value serves both; an escaped instance name.
    for max in [true, false] {
        check(&r, "w", true, max, "u4[0]/Y", 0.021);
        check(&r, "w", false, max, "u4[0]/Y", 0.022);
    }
    // (min::max) on an instance two levels down.
    check(&r, "z", true, true, "u1/i1/Y", 0.112);
    check(&r, "z", true, false, "u1/i1/Y", 0.111);
    check(&r, "z", false, true, "u1/i1/Y", 0.114);
    check(&r, "z", false, false, "u1/i1/Y", 0.113);
    // IOPATH without COND sets every group between the pins.
    let mut g1 = 0;
    for p in &r.paths {
        if p.point("u1/g1/A").is_some() {
            let y = p.point("u1/g1/Y").unwrap();
            close(y.delay, if y.rise { 0.201 } else { 0.202 }, &STA_LOOKUP, &format!("u1/g1 on {p:?}"));
            g1 += 1;
        }
    }
    assert!(g1 > 0, "no path through u1/g1/A");
    // xor2 A -> X, every group live: z rises when X falls, at most through the CONDELSE
    // (negedge A) fall value 0.314 (positive_unate unconditioned group, A falling).
    check(&r, "z", true, true, "u1/x1/X", 0.314);
    let zr = path(&r, "z", true, true);
    assert!(!zr.points[0].rise && zr.start() == "a[0]");
    // B -> X has no SDF entry: the earliest X fall keeps the Liberty delay (min over B's groups).
    let load_n = libs.cap("nand3_1", "A", false) + libs.cap("inv_2", "A", false);
    let b_min =
        libs.groups("xor2_1", "X", "B").iter().map(|g| delay(g, false, SLEW, load_n)).fold(f64::INFINITY, f64::min);
    check(&r, "z", true, false, "u1/x1/X", b_min);
    assert_eq!(path(&r, "z", true, false).start(), "a[1]");

    // With B = a[1] = 1 only the negative_unate `when B` group of A is live: COND B == 1'b1 with
    // (posedge A) gave its A-rise arc 0.302 (fall value), (negedge A) its A-fall arc 0.303.
    let r = run("sdf_case", &[("a[1]", true)], Some(&sdf), None);
    for max in [true, false] {
        check(&r, "z", true, max, "u1/x1/X", 0.302);
        check(&r, "z", false, max, "u1/x1/X", 0.303);
        assert!(path(&r, "z", true, max).points[0].rise);
    }
    // u2: COND on B reaches only B's `when A&C` group, CONDELSE on C only C's unconditioned one;
    // the other group of each pin keeps its Liberty delay (the min).
    for (from, pin, sdf_rise, sdf_fall) in [("c", "B", 0.401, 0.402), ("a[2]", "C", 0.403, 0.404)] {
        let r = run(&format!("sdf_from_{pin}"), &[], Some(&sdf), Some(from));
        assert_eq!(ports_with_timing(&r), ["y[0]"]);
        let liberty = |rise: bool| {
            libs.groups("nand3_1", "Y", pin).iter().map(|g| delay(g, rise, SLEW, LOAD)).fold(f64::INFINITY, f64::min)
        };
        close(timing(&r, "y[0]", true, true).arrival, sdf_rise, &STA_LOOKUP, &format!("{pin} rise max"));
        close(timing(&r, "y[0]", false, true).arrival, sdf_fall, &STA_LOOKUP, &format!("{pin} fall max"));
        close(timing(&r, "y[0]", true, false).arrival, liberty(true), &STA_LOOKUP, &format!("{pin} rise min"));
        close(timing(&r, "y[0]", false, false).arrival, liberty(false), &STA_LOOKUP, &format!("{pin} fall min"));
    }
}

#[test]
fn min_analysis_over_state_groups_and_slews_over_false_whens() {
    let paths: Vec<PathBuf> = ["a21oi_2", "inv_2"]
        .iter()
        .map(|c| root().join(format!("samples/meltcalc_sky130_fd_sc_hd__{c}__tt_025C_1v80.lib")))
        .collect();
    let libs = Libs(paths.iter().map(|p| read_library_file(p).unwrap()).collect());
    let v = root().join("tests/cases/ports_a21oi.v");
    let groups: Vec<&Timing> = ["A1", "A2", "B1"].iter().flat_map(|p| libs.groups("a21oi_2", "Y", p)).collect();
    assert_eq!(groups.len(), 8);
    let load = |rise: bool| LOAD + libs.cap("inv_2", "A", rise);
    let fold = |vals: Vec<f64>, max: bool| vals.into_iter().reduce(if max { f64::max } else { f64::min }).unwrap();

    // No constants: every group is live. The earliest yn is the min over all groups, per-state
    // ones included (below the min over the unconditioned worst groups); the latest is the max.
    let plain = sta_ports_report(&work("a21_plain"), &StaCase::new(&paths, &v, "a21", SLEW, LOAD)).unwrap();
    let mut tells = 0;
    for (rise, max) in EDGES {
        let all = fold(groups.iter().map(|g| delay(g, rise, SLEW, load(rise))).collect(), max);
        let worst_only =
            fold(groups.iter().filter(|g| g.when.is_none()).map(|g| delay(g, rise, SLEW, load(rise))).collect(), max);
        let what = format!("yn {} {}", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        close(timing(&plain, "yn", rise, max).arrival, all, &STA_LOOKUP, &format!("{what} over all groups"));
        println!("{what} over the unconditioned groups: {worst_only:.9}");
        if !max && worst_only - all > telling() {
            tells += 1;
        }
    }
    assert!(tells > 0, "no min arrival tells state groups from worst groups");

    // A1 = 1, A2 = 0: only B1's `when A1&!A2` group is live; the other B1 states have a `when`
    // of 0 from a live pin, yet their slews still enter the merge at yn.
    let case = vec![("a1".to_string(), true), ("a2".to_string(), false)];
    let c = StaCase { case: &case, ..StaCase::new(&paths, &v, "a21", SLEW, LOAD) };
    let r = sta_ports_report(&work("a21_case"), &c).unwrap();
    let live: Vec<&&Timing> = groups.iter().filter(|g| g.when.as_deref() == Some("A1&!A2")).collect();
    assert_eq!(live.len(), 1);
    let mut tells = 0;
    for (rise, max) in EDGES {
        let what = format!("yn {} {}", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        let t = timing(&r, "yn", rise, max);
        close(t.arrival, delay(live[0], rise, SLEW, load(rise)), &STA_LOOKUP, &format!("{what}, live group"));
        let merged = fold(groups.iter().map(|g| transition(g, rise, SLEW, load(rise))).collect(), max);
        let live_only = transition(live[0], rise, SLEW, load(rise));
        close(t.slew, merged, &STA_LOOKUP, &format!("{what} slew, all groups"));
        assert_eq!(t.slew, timing(&plain, "yn", rise, max).slew);
        println!("{what} slew, live group alone: {live_only:.9}");
        if (merged - live_only).abs() > telling() {
            tells += 1;
        }
    }
    assert!(tells > 0, "no slew at yn tells the merge over all groups from the live group alone");
}

#[test]
fn netlist_ties_leave_the_slew_merge_case_constants_do_not() {
    let libs = Libs::read();
    let paths = lib_paths();
    let v = root().join("tests/cases/ports_tie.v");
    let case = vec![("b".to_string(), true), ("c".to_string(), true)];
    let c = StaCase { case: &case, ..StaCase::new(&paths, &v, "tie", SLEW, LOAD) };
    let r = sta_ports_report(&work("tie"), &c).unwrap();
    let all: Vec<&Timing> = ["A", "B", "C"].iter().flat_map(|p| libs.groups("nand3_1", "Y", p)).collect();
    let a_only: Vec<&Timing> = libs.groups("nand3_1", "Y", "A");
    let mut tells = 0;
    for (rise, max) in EDGES {
        let what = format!("{} {}", if rise { "rise" } else { "fall" }, if max { "max" } else { "min" });
        let fold = |gs: &[&Timing]| {
            gs.iter().map(|g| transition(g, rise, SLEW, LOAD)).reduce(if max { f64::max } else { f64::min }).unwrap()
        };
        // Same live arc (A's `when B&C` group), same arrival.
        let (y, yc) = (timing(&r, "y", rise, max), timing(&r, "yc", rise, max));
        assert_eq!(y.arrival, yc.arrival, "{what}");
        // Tied pins (1'b1 in the netlist): no slew, their arcs are not timed, A's alone set y's
        // slew. Pins held by set_case_analysis: their arcs still enter yc's slew.
        close(y.slew, fold(&a_only), &STA_LOOKUP, &format!("y {what} slew, A's groups"));
        close(yc.slew, fold(&all), &STA_LOOKUP, &format!("yc {what} slew, all groups"));
        if (y.slew - yc.slew).abs() > telling() {
            tells += 1;
        }
    }
    assert!(tells > 0, "no slew tells tied pins from case-analysis constants");
}

#[test]
fn sdf_cond_not_in_the_library_is_an_error() {
    // Terms in another order than the Liberty sdf_cond: OpenSTA warns (191) and annotates nothing.
    let w = work("sdf_bad");
    std::fs::create_dir_all(&w).unwrap();
    let sdf = w.join("bad.sdf");
    std::fs::write(
        &sdf,
        "(DELAYFILE (SDFVERSION \"3.0\") (DESIGN \"mix\") (DIVIDER /) (TIMESCALE 1ns)\n\
         (CELL (CELLTYPE \"sky130_fd_sc_hd__nand3_1\") (INSTANCE u2) (DELAY (ABSOLUTE\n\
         (COND C == 1'b1 && B == 1'b1 (IOPATH A Y (0.5) (0.5)))))))\n",
    )
    .unwrap();
    let libs = lib_paths();
    let v = verilog();
    let c = StaCase { sdf: Some(&sdf), ..StaCase::new(&libs, &v, "mix", SLEW, LOAD) };
    let e = sta_ports(&w, &c).unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 703);
    assert!(e.msg.contains("Warning 191"), "{e}");
}
