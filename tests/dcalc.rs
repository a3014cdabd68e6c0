//! Delay calculator: table lookup, Verilog reader, and propagation on libraries built in
//! code with invented, exactly bilinear tables so expected arrivals follow from arithmetic worked out in the tests.
mod common;

use meltcalc::dcalc::calc::{Dcalc, pin_cap};
use meltcalc::dcalc::{Arrivals, Constraints, MinMax, Report, Rf, report};
use meltcalc::fit::table::Table;
use meltcalc::liberty::model::*;
use meltcalc::netlist::{Flat, flatten, parse};
use meltcalc::verify::bound::ARITH;
use nalgebra::DMatrix;

const CHAIN: &str = include_str!("cases/inv_chain11.v");

/// The code's value against the one worked out in the test (`bound::ARITH`).
fn close(a: f64, b: f64) -> bool {
    let f = ARITH.figure("dcalc.arith", a, b, "code vs worked out in the test");
    if !f.met() {
        println!("{}", f.line());
    }
    f.met()
}

// ---------------------------------------------------------------- lookup

fn grid() -> Table {
    // Deliberately non-bilinear values so interpolation weights matter; the four corners of the
    // table (1, 4, 6, 15) and of each cell all differ, so an index or axis taken for another
    // gives another value.
    let v = DMatrix::from_row_slice(3, 3, &[1.0, 2.0, 4.0, 3.0, 5.0, 9.0, 6.0, 7.0, 15.0]);
    Table::new(vec![0.1, 0.2, 0.5], vec![0.01, 0.02, 0.06], v).unwrap()
}

#[test]
fn lookup_on_grid_is_exact() {
    let t = grid();
    for (i, &x1) in t.index_1.iter().enumerate() {
        for (j, &x2) in t.index_2.iter().enumerate() {
            assert_eq!(t.lookup(x1, x2), t.values[(i, j)], "({}, {})", x1, x2);
        }
    }
}

/// Bilinear formula on cell (i, j) with fractions d1, d2 (any sign when extrapolating).
fn bilinear(t: &Table, i: usize, j: usize, x1: f64, x2: f64) -> f64 {
    let d1 = (x1 - t.index_1[i]) / (t.index_1[i + 1] - t.index_1[i]);
    let d2 = (x2 - t.index_2[j]) / (t.index_2[j + 1] - t.index_2[j]);
    let v = &t.values;
    (1.0 - d1) * (1.0 - d2) * v[(i, j)]
        + d1 * (1.0 - d2) * v[(i + 1, j)]
        + d1 * d2 * v[(i + 1, j + 1)]
        + (1.0 - d1) * d2 * v[(i, j + 1)]
}

#[test]
fn lookup_off_grid_bilinear() {
    let t = grid();
    // Centre of cell (0,0): mean of its corners.
    assert!(close(t.lookup(0.15, 0.015), (1.0 + 2.0 + 3.0 + 5.0) / 4.0));
    // Arbitrary point in cell (1,1), worked out in the test: d1 = (0.3-0.2)/0.3 = 1/3, d2 = 0.25.
    let d1 = 1.0 / 3.0;
    let d2 = 0.25;
    let worked = (1.0 - d1) * (1.0 - d2) * 5.0 + d1 * (1.0 - d2) * 7.0 + d1 * d2 * 15.0 + (1.0 - d1) * d2 * 9.0;
    assert!(close(t.lookup(0.3, 0.03), worked));
}

/// Off the grid in both axes, in the last interval of both, in the first of one and the last of
/// the other, and outside (extrapolated from the end segments), each against arithmetic worked
/// out here with the table's numbers; the table's corners all differ, and each point's value
/// differs from the one with the axes exchanged or the interval one off.
#[test]
fn lookup_off_grid_in_the_last_interval_and_outside_worked_out() {
    let t = grid();
    let corners = [t.values[(0, 0)], t.values[(0, 2)], t.values[(2, 0)], t.values[(2, 2)]];
    for (i, a) in corners.iter().enumerate() {
        assert!(corners[i + 1..].iter().all(|b| b != a), "corners {corners:?} all differ");
    }
    // (x1, x2, value worked out: d1 on index_1's interval, d2 on index_2's, then the four
    // corners of the interval weighted (1-d1)(1-d2), d1(1-d2), (1-d1)d2, d1 d2).
    let cases = [
        // Last interval of both: [0.2, 0.5] d1 = 0.5, [0.02, 0.06] d2 = 0.75; corners 5, 7, 9, 15.
        (0.35, 0.05, 0.5 * 0.25 * 5.0 + 0.5 * 0.25 * 7.0 + 0.5 * 0.75 * 9.0 + 0.5 * 0.75 * 15.0),
        // First interval of index_1 (d1 = 0.3), last of index_2 (d2 = 0.25); corners 2, 5, 4, 9.
        (0.13, 0.03, 0.7 * 0.75 * 2.0 + 0.3 * 0.75 * 5.0 + 0.7 * 0.25 * 4.0 + 0.3 * 0.25 * 9.0),
        // Last of index_1 (d1 = 0.9), first of index_2 (d2 = 0.6); corners 3, 6, 5, 7.
        (0.47, 0.016, 0.1 * 0.4 * 3.0 + 0.9 * 0.4 * 6.0 + 0.1 * 0.6 * 5.0 + 0.9 * 0.6 * 7.0),
        // Above both: the last intervals extended, d1 = (0.8-0.2)/0.3 = 2, d2 = (0.08-0.02)/0.04 = 1.5.
        (0.8, 0.08, -1.0 * -0.5 * 5.0 + 2.0 * -0.5 * 7.0 + -1.0 * 1.5 * 9.0 + 2.0 * 1.5 * 15.0),
        // Below both: the first intervals extended, d1 = (0.05-0.1)/0.1 = -0.5, d2 = (0.0-0.01)/0.01 = -1.
        (0.05, 0.0, 1.5 * 2.0 * 1.0 + -0.5 * 2.0 * 3.0 + 1.5 * -1.0 * 2.0 + -0.5 * -1.0 * 5.0),
        // Above index_1 (d1 = 2), below index_2 (d2 = -1): the last and the first interval; corners 3, 6, 5, 7.
        (0.8, 0.0, -1.0 * 2.0 * 3.0 + 2.0 * 2.0 * 6.0 + -1.0 * -1.0 * 5.0 + 2.0 * -1.0 * 7.0),
    ];
    let exchanged = Table::new(t.index_1.clone(), t.index_2.clone(), t.values.transpose()).unwrap();
    for (x1, x2, worked) in cases {
        let got = t.lookup(x1, x2);
        println!("lookup({x1}, {x2}) = {got}, worked out {worked}");
        assert!(close(got, worked), "({x1}, {x2}): {got} vs {worked}");
        let other = exchanged.lookup(x1, x2);
        assert!(!ARITH.figure("dcalc.arith", other, worked, "").met(), "({x1}, {x2}): the axes exchanged give {other}");
    }
}

#[test]
fn lookup_extrapolates_from_end_segments() {
    let t = grid();
    // Below and above both axes: the first / last segment is extended (OpenSTA findAxisIndex).
    let cases = [
        (0.0, 0.0, 0, 0),
        (0.0, 0.1, 0, 1),
        (1.0, 0.0, 1, 0),
        (1.0, 0.1, 1, 1),
        (0.05, 0.03, 0, 1),
        (0.7, 0.015, 1, 0),
        (0.3, 0.005, 1, 0),
        (0.15, 0.08, 0, 1),
    ];
    for (x1, x2, i, j) in cases {
        let want = bilinear(&t, i, j, x1, x2);
        assert!(close(t.lookup(x1, x2), want), "({}, {}) {} vs {}", x1, x2, t.lookup(x1, x2), want);
    }
    // One case worked out in the test: x1 = 1.0 on [0.2, 0.5] -> d1 = 8/3; x2 = 0.1 on [0.02, 0.06] -> d2 = 2.
    let (d1, d2) = (8.0 / 3.0, 2.0);
    let worked = (1.0 - d1) * (1.0 - d2) * 5.0 + d1 * (1.0 - d2) * 7.0 + d1 * d2 * 15.0 + (1.0 - d1) * d2 * 9.0;
    assert!(close(t.lookup(1.0, 0.1), worked));
}

#[test]
fn lookup_one_point_axes() {
    let t = Table::new(vec![0.1], vec![0.01], DMatrix::from_element(1, 1, 7.0)).unwrap();
    assert_eq!(t.lookup(5.0, -3.0), 7.0);
    let row = Table::new(vec![0.1], vec![0.0, 1.0], DMatrix::from_row_slice(1, 2, &[1.0, 3.0])).unwrap();
    assert!(close(row.lookup(99.0, 0.5), 2.0));
    assert!(close(row.lookup(0.0, 2.0), 5.0));
    let col = Table::new(vec![0.0, 1.0], vec![0.2], DMatrix::from_row_slice(2, 1, &[1.0, 3.0])).unwrap();
    assert!(close(col.lookup(-1.0, 42.0), -1.0));
}

#[test]
fn table_new_checks() {
    let m = DMatrix::from_element(2, 2, 0.0);
    assert_eq!(Table::new(vec![0.1, 0.1], vec![0.0, 1.0], m.clone()).unwrap_err().code, 820);
    assert_eq!(Table::new(vec![0.2, 0.1], vec![0.0, 1.0], m.clone()).unwrap_err().code, 820);
    assert_eq!(Table::new(vec![0.1, 0.2, 0.3], vec![0.0, 1.0], m.clone()).unwrap_err().code, 820);
    assert_eq!(Table::new(vec![], vec![0.0, 1.0], m).unwrap_err().code, 820);
}

// ---------------------------------------------------------------- parser

#[test]
fn parse_chain() {
    let n = parse(CHAIN).unwrap();
    assert_eq!(n.modules.len(), 1);
    let m = &n.modules[0];
    assert_eq!(m.name, "inv_chain11");
    assert_eq!(m.inputs, vec!["in"]);
    assert_eq!(m.outputs, vec!["out"]);
    assert_eq!(m.wires.len(), 10);
    assert_eq!(m.instances.len(), 11);
    assert_eq!(m.instances[0].cell, "sky130_fd_sc_hd__inv_2");
    assert_eq!(m.instances[10].name, "u11");
    assert_eq!(
        m.instances[10].conns,
        vec![
            ("A".into(), meltcalc::netlist::Conn::Net("n10".into())),
            ("Y".into(), meltcalc::netlist::Conn::Net("out".into()))
        ]
    );
}

#[test]
fn parse_comments_attributes_ansi_escaped_and_two_modules() {
    let src = "/* header\n comment */ module a(input x, output y); (* keep *)\n\
               cell \\u1 (.A(x), // pin A\n .Y(y), .Z()); endmodule\n\
               module b(p); input p; endmodule\n";
    let n = parse(src).unwrap();
    assert_eq!(n.modules.len(), 2);
    let a = n.module("a").unwrap();
    assert_eq!((a.inputs.clone(), a.outputs.clone()), (vec!["x".into()], vec!["y".into()]));
    assert_eq!(a.instances[0].name, "u1");
    assert_eq!(a.instances[0].conns.len(), 2);
    assert_eq!(n.module("b").unwrap().inputs, vec!["p"]);
}

#[test]
fn parse_errors_carry_line_numbers() {
    let e = parse("module m (a);\n  input a;\n  reg r;\nendmodule\n").unwrap_err();
    assert_eq!(e.code, 804);
    assert!(e.msg.contains("line 3"), "{}", e);
    // Buses are read; a range that is not two integers is still 802.
    let e = parse("module m (a);\n  input [N-1:0] a;\nendmodule\n").unwrap_err();
    assert_eq!(e.code, 802);
    assert!(e.msg.contains("line 2"), "{}", e);
    let e = parse("module m (a, b);\ninput a;\noutput b;\n\nassign b = ~a;\nendmodule\n").unwrap_err();
    assert_eq!(e.code, 803);
    assert!(e.msg.contains("line 5"), "{}", e);
    let e = parse("module m (a);\ninput a;\nX u1 (a);\nendmodule").unwrap_err();
    assert_eq!(e.code, 804);
    assert!(e.msg.contains("line 3"), "{}", e);
    let e = parse("module m (a);\ninput a;\n").unwrap_err();
    assert_eq!(e.code, 801);
    let e = parse("module m (a)\ninput a;\nendmodule").unwrap_err();
    assert!(e.msg.contains("line 2") && e.code == 801, "{}", e);
}

// ---------------------------------------------------------------- library in code

/// a + b*slew + c*load on a grid: exactly bilinear, so lookup (and extrapolation) is exact.
fn plane(a: f64, b: f64, c: f64) -> Table {
    let i1 = vec![0.01, 0.1, 1.0];
    let i2 = vec![0.001, 0.01, 0.1];
    let v = DMatrix::from_fn(3, 3, |i, j| a + b * i1[i] + c * i2[j]);
    Table::new(i1, i2, v).unwrap()
}

#[derive(Clone, Copy)]
struct Arc4 {
    rise: (f64, f64, f64),
    fall: (f64, f64, f64),
    rise_tr: (f64, f64, f64),
    fall_tr: (f64, f64, f64),
}

fn timing(related: &str, sense: TimingSense, k: Arc4) -> Timing {
    let p = |t: (f64, f64, f64)| plane(t.0, t.1, t.2);
    Timing {
        related_pin: related.into(),
        timing_sense: sense,
        timing_type: "combinational".into(),
        when: None,
        sdf_cond: None,
        cell_rise: p(k.rise),
        cell_fall: p(k.fall),
        rise_transition: p(k.rise_tr),
        fall_transition: p(k.fall_tr),
    }
}

fn input(name: &str, cap: f64, rise: Option<f64>, fall: Option<f64>) -> Pin {
    Pin {
        name: name.into(),
        direction: Direction::Input,
        capacitance: Some(cap),
        rise_capacitance: rise,
        fall_capacitance: fall,
        max_transition: None,
        max_capacitance: None,
        function: None,
        related_power_pin: None,
        related_ground_pin: None,
        input_voltage: None,
        output_voltage: None,
        timing: vec![],
    }
}

fn output(name: &str, timing: Vec<Timing>) -> Pin {
    Pin { direction: Direction::Output, capacitance: None, timing, ..input(name, 0.0, None, None) }
}

fn cell(name: &str, pins: Vec<Pin>) -> Cell {
    let pg = |n: &str, t: &str| PgPin {
        name: n.into(),
        pg_type: t.into(),
        voltage_name: n.into(),
        related_bias_pin: None,
        physical_connection: None,
    };
    Cell {
        name: name.into(),
        area: 1.0,
        cell_footprint: None,
        pg_pins: vec![pg("VPWR", "primary_power"), pg("VGND", "primary_ground")],
        pins,
    }
}

fn library(cells: Vec<Cell>) -> Library {
    Library {
        name: "invented".into(),
        header: common::invented::header("invented", vec![]),
        input_voltages: vec![],
        output_voltages: vec![],
        cells,
    }
}

const INV: Arc4 =
    Arc4 { rise: (0.01, 0.5, 2.0), fall: (0.02, 0.4, 3.0), rise_tr: (0.03, 0.2, 4.0), fall_tr: (0.025, 0.1, 5.0) };
const CAP_A: f64 = 0.002;
const CAP_A_RISE: f64 = 0.0025;
const CAP_A_FALL: f64 = 0.0021;

fn inv_lib() -> Library {
    let inv = cell(
        "sky130_fd_sc_hd__inv_2",
        vec![
            input("A", CAP_A, Some(CAP_A_RISE), Some(CAP_A_FALL)),
            output("Y", vec![timing("A", TimingSense::NegativeUnate, INV)]),
        ],
    );
    library(vec![inv])
}

fn eval(k: (f64, f64, f64), slew: f64, load: f64) -> f64 {
    k.0 + k.1 * slew + k.2 * load
}

/// Expected (arrival, slew) at `out` through the chain for an input edge, worked out in the test.
fn chain_worked(in_rf: Rf, in_slew: f64, port_load: f64) -> Vec<(Rf, f64, f64)> {
    let (mut rf, mut t, mut s) = (in_rf, 0.0, in_slew);
    let mut stages = Vec::new();
    for k in 1..=11 {
        rf = if rf == Rf::Rise { Rf::Fall } else { Rf::Rise };
        // Load for the output edge: next stage's rise/fall_capacitance, or the port load.
        let load = if k < 11 { if rf == Rf::Rise { CAP_A_RISE } else { CAP_A_FALL } } else { port_load };
        let (d, tr) = if rf == Rf::Rise { (INV.rise, INV.rise_tr) } else { (INV.fall, INV.fall_tr) };
        t += eval(d, s, load);
        s = eval(tr, s, load);
        stages.push((rf, t, s));
    }
    stages
}

#[test]
fn pin_cap_prefers_edge_values() {
    let p = input("A", 0.002, Some(0.003), None);
    assert_eq!(pin_cap(&p, Rf::Rise), 0.003);
    assert_eq!(pin_cap(&p, Rf::Fall), 0.002);
}

fn flat(src: &str, top: &str) -> Flat {
    flatten(&parse(src).unwrap(), top).unwrap()
}

/// Arrivals from one input port.
fn from_port(d: &Dcalc, port: &str) -> Arrivals {
    d.arrivals(&[d.graph.net(port).unwrap()])
}

const MAX: usize = MinMax::Max as usize;
const MIN: usize = MinMax::Min as usize;

#[test]
fn chain_arrivals_match_worked_arithmetic() {
    let libs = [inv_lib()];
    let f = flat(CHAIN, "inv_chain11");
    let mut cons = Constraints::uniform(&f, 0.05, 0.0);
    cons.load.insert("out".into(), 0.017);
    let d = Dcalc::new(&libs, &f, &cons).unwrap();
    let run = from_port(&d, "in");
    for in_rf in Rf::BOTH {
        let want = chain_worked(in_rf, 0.05, 0.017);
        for (k, &(rf, arr, slew)) in want.iter().enumerate() {
            let net = d.graph.stages[k].net;
            // One path: min and max agree.
            for mm in [MIN, MAX] {
                let got = run.at[mm][net][rf as usize].unwrap();
                assert!(close(got.time, arr), "stage {} {:?}: {} vs {}", k + 1, rf, got.time, arr);
                assert!(close(d.slew[mm][net][rf as usize].unwrap(), slew));
            }
        }
        // Provenance: the path to out starts at the input edge and alternates.
        let out = d.graph.net("out").unwrap();
        let last = want.last().unwrap().0;
        let path = run.path(MinMax::Max, out, last, &d);
        assert_eq!(path.len(), 12);
        assert!(path.windows(2).all(|w| w[0].1 != w[1].1));
        assert_eq!((path[0].0, path[0].1), (d.graph.net("in").unwrap(), in_rf));
    }
    // Loads: rise/fall pin caps on internal nets, set_load on the port.
    let n5 = d.graph.net("n5").unwrap();
    assert_eq!(d.load[n5], [CAP_A_RISE, CAP_A_FALL]);
    let out = d.graph.net("out").unwrap();
    assert_eq!(d.load[out], [0.017, 0.017]);

    let text = report(&d, &run, &Report { stages: true, paths: true, to: vec![], worst: None });
    let want = chain_worked(Rf::Rise, 0.05, 0.017);
    assert!(text.contains(&format!("{:.5}", want[10].1)), "{}", text);
    assert!(text.lines().any(|l| l.starts_with("u11/Y ")), "{}", text);
    assert!(text.contains("Path to out fall (max)"), "{}", text);
}

/// `Report::worst`: per analysis the N ports with the latest (max) / earliest (min) arrival,
/// worst first, one path each through the port's worse edge; a constant port is left out.
#[test]
fn worst_report_picks_latest_and_earliest_ports() {
    let libs = [inv_lib()];
    let src = "module t (a, y1, y2, y3);\ninput a;\noutput y1, y2, y3;\n\
               sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y1));\nsky130_fd_sc_hd__inv_2 u2 (.A(y1), .Y(y2));\n\
               sky130_fd_sc_hd__inv_2 u3 (.A(y2), .Y(y3));\nendmodule\n";
    let f = flat(src, "t");
    let d = Dcalc::new(&libs, &f, &Constraints::uniform(&f, 0.05, 0.01)).unwrap();
    let all = d.arrivals(&[]);
    let heads = |worst: usize, to: Vec<String>| -> Vec<String> {
        let text = report(&d, &all, &Report { stages: false, paths: true, to, worst: Some(worst) });
        text.lines().filter(|l| l.starts_with("Path to ")).map(|l| l.split(':').next().unwrap().to_string()).collect()
    };
    // The worse edge of each port for each analysis.
    let edge = |port: &str, mm: MinMax| {
        let n = d.graph.net(port).unwrap();
        let [r, f] = all.at[mm as usize][n].map(|e| e.unwrap().time);
        let pick_rise = match mm {
            MinMax::Max => r >= f,
            MinMax::Min => r <= f,
        };
        format!("Path to {port} {} ({})", if pick_rise { "rise" } else { "fall" }, mm.name())
    };
    assert_eq!(heads(1, vec![]), vec![edge("y3", MinMax::Max), edge("y1", MinMax::Min)]);
    assert_eq!(
        heads(2, vec![]),
        vec![edge("y3", MinMax::Max), edge("y2", MinMax::Max), edge("y1", MinMax::Min), edge("y2", MinMax::Min)]
    );
    assert_eq!(heads(9, vec!["y2".into()]), vec![edge("y2", MinMax::Max), edge("y2", MinMax::Min)]);
    assert_eq!(heads(0, vec![]), Vec::<String>::new());
    // A constant port has no path.
    let mut cons = Constraints::uniform(&f, 0.05, 0.01);
    cons.case.insert("a".into(), true);
    let d = Dcalc::new(&libs, &f, &cons).unwrap();
    let text = report(&d, &d.arrivals(&[]), &Report { stages: false, paths: true, to: vec![], worst: Some(3) });
    assert!(!text.contains("Path to"), "{text}");
}

#[test]
fn chain_extrapolates_beyond_grid_and_warns() {
    // 0.5 pF load and 2 ns input slew are off the grid; planes extrapolate exactly.
    let libs = [inv_lib()];
    let f = flat(CHAIN, "inv_chain11");
    let cons = Constraints::uniform(&f, 2.0, 0.5);
    let d = Dcalc::new(&libs, &f, &cons).unwrap();
    let run = from_port(&d, "in");
    let want = chain_worked(Rf::Fall, 2.0, 0.5);
    let out = d.graph.net("out").unwrap();
    let got = run.at[MAX][out][Rf::Rise as usize].unwrap().time;
    assert!(close(got, want[10].1), "{} vs {}", got, want[10].1);
    assert!(d.warnings.iter().any(|w| w.contains("meltcalc-830") && w.contains("extrapolated")), "{:?}", d.warnings);
}

/// Two arcs converge on a NAND-like cell: the max arrival comes from the slow arc (A), the
/// min arrival from the fast one (B); the max slew is the larger over both arcs (B), the min
/// slew the smaller (A), as OpenSTA merges slews per pin and analysis.
#[test]
fn convergence_takes_latest_and_earliest() {
    let slow_sharp =
        Arc4 { rise: (1.0, 0.0, 0.0), fall: (1.0, 0.0, 0.0), rise_tr: (0.01, 0.0, 0.0), fall_tr: (0.01, 0.0, 0.0) };
    let fast_soft =
        Arc4 { rise: (0.1, 0.0, 0.0), fall: (0.1, 0.0, 0.0), rise_tr: (0.3, 0.0, 0.0), fall_tr: (0.3, 0.0, 0.0) };
    let nand = cell(
        "nand",
        vec![
            input("A", 0.001, None, None),
            input("B", 0.001, None, None),
            output(
                "Y",
                vec![
                    timing("A", TimingSense::NegativeUnate, slow_sharp),
                    timing("B", TimingSense::NegativeUnate, fast_soft),
                ],
            ),
        ],
    );
    let buf = cell(
        "buf",
        vec![input("A", 0.001, None, None), output("X", vec![timing("A", TimingSense::PositiveUnate, INV)])],
    );
    let xor =
        cell("xor", vec![input("A", 0.001, None, None), output("X", vec![timing("A", TimingSense::NonUnate, INV)])]);
    let libs = [library(vec![nand]), library(vec![buf, xor])];
    let src = "module t (a, b, y, z);\ninput a, b;\noutput y, z;\nwire m;\n\
               nand u1 (.A(a), .B(b), .Y(m), .VPWR(vdd));\nbuf u2 (.A(m), .X(y));\nxor u3 (.A(m), .X(z));\nendmodule\n";
    let f = flat(src, "t");
    let d = Dcalc::new(&libs, &f, &Constraints::default()).unwrap();
    let all = d.arrivals(&[]);
    let m = d.graph.net("m").unwrap();
    assert!(close(all.at[MAX][m][0].unwrap().time, 1.0));
    assert!(close(all.at[MIN][m][0].unwrap().time, 0.1));
    assert_eq!(d.slew[MAX][m], [Some(0.3), Some(0.3)]);
    assert_eq!(d.slew[MIN][m], [Some(0.01), Some(0.01)]);
    // m load: buf A + xor A.
    assert!(close(d.load[m][0], 0.002));
    // Positive unate keeps the edge; non unate reaches both edges from either.
    let from_b = from_port(&d, "b");
    let y = d.graph.net("y").unwrap();
    let z = d.graph.net("z").unwrap();
    let start = |rf: Rf, net| from_b.path(MinMax::Max, net, rf, &d)[0].1;
    assert_eq!((start(Rf::Fall, y), start(Rf::Rise, y)), (Rf::Rise, Rf::Fall));
    assert!(from_b.at[MAX][z][0].is_some() && from_b.at[MAX][z][1].is_some());
    let want = 0.1 + eval(INV.fall, 0.3, 0.0);
    assert!(close(from_b.at[MAX][y][1].unwrap().time, want));
    // The min analysis looks the buffer up at the min slew.
    let want = 0.1 + eval(INV.fall, 0.01, 0.0);
    assert!(close(from_b.at[MIN][y][1].unwrap().time, want));
}

#[test]
fn calc_errors() {
    let libs = [inv_lib()];
    let cons = Constraints::default();
    let code = |src: &str, top: &str| Dcalc::new(&libs, &flat(src, top), &cons).unwrap_err();
    let e = code("module m (a, y);\ninput a;\noutput y;\nnope u1 (.A(a), .Y(y));\nendmodule", "m");
    assert_eq!(e.code, 811);
    assert!(e.msg.contains("line 4"), "{e}");
    let e = code("module m (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_2 u1 (.B(a), .Y(y));\nendmodule", "m");
    assert_eq!((e.code, e.msg.contains("line 4")), (812, true), "{e}");
    let e = code("module m (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_2 u1 (.A(w), .Y(y));\nendmodule", "m");
    assert_eq!((e.code, e.msg.contains("line 4")), (814, true), "{e}");
    let e = code(
        "module m (y);\noutput y;\nsky130_fd_sc_hd__inv_2 u1 (.A(w), .Y(y));\nsky130_fd_sc_hd__inv_2 u2 (.A(y), .Y(w));\nendmodule",
        "m",
    );
    assert_eq!(e.code, 815, "{e}");
    assert!(e.msg.contains("line 3") || e.msg.contains("line 4"), "{e}");
    let e = code(
        "module m (a, y);\ninput a;\noutput y;\nsky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y));\nsky130_fd_sc_hd__inv_2 u2 (.A(a), .Y(y));\nendmodule",
        "m",
    );
    assert_eq!((e.code, e.msg.contains("line 5")), (813, true), "{e}");
    let f = flat(CHAIN, "inv_chain11");
    let mut bad = Constraints::default();
    bad.load.insert("in".into(), 0.1);
    assert_eq!(Dcalc::new(&libs, &f, &bad).unwrap_err().code, 817);
    let mut bad = Constraints::default();
    bad.case.insert("out".into(), true);
    assert_eq!(Dcalc::new(&libs, &f, &bad).unwrap_err().code, 817);
}

#[test]
fn bad_transitions_and_loads_are_819() {
    let libs = [inv_lib()];
    let f = flat(CHAIN, "inv_chain11");
    for v in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY, -0.001] {
        let cons = Constraints::uniform(&f, v, 0.01);
        let e = Dcalc::new(&libs, &f, &cons).unwrap_err();
        assert_eq!(e.code, 819, "{e}");
        assert!(e.msg.contains("input transition on in"), "{e}");
        let cons = Constraints::uniform(&f, 0.05, v);
        let e = Dcalc::new(&libs, &f, &cons).unwrap_err();
        assert_eq!(e.code, 819, "{e}");
        assert!(e.msg.contains("load on out"), "{e}");
    }
    assert!(Dcalc::new(&libs, &f, &Constraints::uniform(&f, 0.0, 0.0)).is_ok());
}

/// The stage table prints each analysis's arrival and slew under its own heading, read back by
/// the headings (tests/common/stages.rs): a two-input cell whose arcs give unequal arrivals and
/// slews, with the later arrival on the sharper slew and on the slower one, each pairing with
/// the arcs on either pin (both orders). Printing one analysis's value under the other's
/// heading reads back as the other's value and fails.
#[test]
fn stage_table_prints_max_and_min_under_their_headings() {
    let arc = |delay: f64, slew: f64| Arc4 {
        rise: (delay, 0.0, 0.0),
        fall: (delay + 0.01, 0.0, 0.0),
        rise_tr: (slew, 0.0, 0.0),
        fall_tr: (slew + 0.001, 0.0, 0.0),
    };
    let (late, early) = (1.0, 0.1);
    let (soft, sharp) = (0.3, 0.02);
    let pairings = [
        (arc(late, sharp), arc(early, soft)),
        (arc(early, soft), arc(late, sharp)),
        (arc(late, soft), arc(early, sharp)),
        (arc(early, sharp), arc(late, soft)),
    ];
    let src = "module t (a, b, y);\ninput a, b;\noutput y;\nnand u1 (.A(a), .B(b), .Y(y));\nendmodule\n";
    let f = flat(src, "t");
    for (k, (on_a, on_b)) in pairings.into_iter().enumerate() {
        let nand = cell(
            "nand",
            vec![
                input("A", 0.001, None, None),
                input("B", 0.001, None, None),
                output(
                    "Y",
                    vec![timing("A", TimingSense::NegativeUnate, on_a), timing("B", TimingSense::NegativeUnate, on_b)],
                ),
            ],
        );
        let libs = [library(vec![nand])];
        let d = Dcalc::new(&libs, &f, &Constraints::uniform(&f, 0.05, 0.01)).unwrap();
        let text = report(&d, &d.arrivals(&[]), &Report { stages: true, paths: false, to: vec![], worst: None });
        println!("pairing {k}:\n{text}");
        let rows = common::stages::stage_rows(&text);
        assert_eq!(rows.len(), 1);
        let r = &rows[0];
        assert_eq!(r.pin, "u1/Y");
        // The inputs rise and fall; the output edge's own table adds 0.01 ns (fall) and 0.001 ns.
        for (rf, dd, ds) in [("rise", 0.0, 0.0), ("fall", 0.01, 0.001)] {
            let want = [
                (format!("arrival_max_{rf}"), late + dd),
                (format!("arrival_min_{rf}"), early + dd),
                (format!("slew_max_{rf}"), soft + ds),
                (format!("slew_min_{rf}"), sharp + ds),
            ];
            for (prop, w) in want {
                let got = r.get(&prop).unwrap();
                assert!(close(got, w), "pairing {k}: {prop} printed {got}, worked out {w}");
            }
        }
    }
}

/// Warning 836 (`sdf::differ`): a reader of the SDF takes, at every cell, the latest input for
/// max and the earliest for min over the file's delays, whatever the logic; the accurate mode
/// times a cell where several inputs switch from its causal input. A nand2 with one input
/// straight from the start `a` (0.1 ns arc) and the other through two buffers (0.2 ns each, then
/// 0.1 ns), an inverter (0.03 ns) after it, every slew 0.05 ns; the late input on B and on A
/// (both orders). Worked out in the test: `a` falling, the early input brings the nand's output
/// up at 0.1 ns (the accurate mode's max and min), the reader's max is the late input's 0.5 ns;
/// `a` rising, the late input brings it down at 0.5 ns, the reader's min is 0.1 ns; the inverter
/// follows each 0.03 ns later. Exactly those four pin edges are named, each with both values and
/// the input each comes from; `--mode sta` names none. Min and max exchanged in the reader (or
/// in what it is compared with) gives other values and other edges, and fails.
#[test]
fn sdf_reader_takes_the_latest_and_the_earliest_input_in_both_orders() {
    use meltcalc::dcalc::Mode;
    use meltcalc::dcalc::sdf::differ;
    let fixed = |d: f64| Arc4 {
        rise: (d, 0.0, 0.0),
        fall: (d, 0.0, 0.0),
        rise_tr: (0.05, 0.0, 0.0),
        fall_tr: (0.05, 0.0, 0.0),
    };
    let with_function = |mut p: Pin, f: &str| {
        p.function = Some(f.into());
        p
    };
    let nand = cell(
        "nand",
        vec![
            input("A", 0.001, None, None),
            input("B", 0.001, None, None),
            with_function(
                output(
                    "Y",
                    vec![
                        timing("A", TimingSense::NegativeUnate, fixed(0.1)),
                        timing("B", TimingSense::NegativeUnate, fixed(0.1)),
                    ],
                ),
                "!(A&B)",
            ),
        ],
    );
    let buf = cell(
        "buf",
        vec![
            input("A", 0.001, None, None),
            with_function(output("X", vec![timing("A", TimingSense::PositiveUnate, fixed(0.2))]), "A"),
        ],
    );
    let inv = cell(
        "inv",
        vec![
            input("A", 0.001, None, None),
            with_function(output("Y", vec![timing("A", TimingSense::NegativeUnate, fixed(0.03))]), "!A"),
        ],
    );
    let libs = [library(vec![nand, buf, inv])];
    for (late, early) in [("B", "A"), ("A", "B")] {
        let src = format!(
            "module t (a, y);\ninput a;\noutput y;\nwire b1, b2, n;\nbuf u1 (.A(a), .X(b1));\nbuf u2 (.A(b1), .X(b2));\n\
             nand u3 (.{late}(b2), .{early}(a), .Y(n));\ninv u4 (.A(n), .Y(y));\nendmodule\n"
        );
        let f = flat(&src, "t");
        let cons = Constraints::uniform(&f, 0.05, 0.01);
        let sta = Dcalc::with_remedies(&libs, &f, &cons, Mode::Sta.remedies()).unwrap();
        assert_eq!(differ(&sta, &sta.arrivals(&[])), vec![], "late on {late}: --mode sta names nothing");
        let d = Dcalc::with_remedies(&libs, &f, &cons, Mode::Accurate.remedies()).unwrap();
        let named = differ(&d, &d.arrivals(&[]));
        for w in &named {
            println!("late on {late}: {}", w.warning());
        }
        // (pin, edge, analysis, the reader's arrival and input, the run's), worked out above.
        let want = [
            ("u3/Y", Rf::Rise, MinMax::Max, (0.5, format!("{late} fall")), (0.1, format!("{early} fall"))),
            ("u3/Y", Rf::Fall, MinMax::Min, (0.1, format!("{early} rise")), (0.5, format!("{late} rise"))),
            ("u4/Y", Rf::Rise, MinMax::Min, (0.13, "A fall".to_string()), (0.53, "A fall".to_string())),
            ("u4/Y", Rf::Fall, MinMax::Max, (0.53, "A rise".to_string()), (0.13, "A rise".to_string())),
        ];
        assert_eq!(named.len(), want.len(), "late on {late}: {named:#?}");
        for (pin, rf, mm, reader, calc) in want {
            let w = named
                .iter()
                .find(|w| w.pin == pin && w.rf == rf && w.mm == mm)
                .unwrap_or_else(|| panic!("late on {late}: {pin} {} {} not named", rf.name(), mm.name()));
            let (r, c) = (w.reader.clone().unwrap(), w.calc.clone().unwrap());
            assert!(close(r.0, reader.0) && r.1 == reader.1, "late on {late}: {}", w.warning());
            assert!(close(c.0, calc.0) && c.1 == calc.1, "late on {late}: {}", w.warning());
        }
    }
}
