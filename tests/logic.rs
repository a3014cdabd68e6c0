//! Boolean functions of real kit cells: the `function` strings of the sky130A tt Liberty,
//! parsed and sensitised, checked against brute-force truth tables and the kit's timing senses.

use meltcalc::liberty::model::{Cell, Direction, Library, TimingSense};
use meltcalc::liberty::read_library_cells;
use meltcalc::logic::{Expr, State, parse_function, sensitize};
use std::path::Path;
use std::sync::OnceLock;

const CELLS: &[&str] = &["inv_2", "nand3_1", "nor2_4", "a21oi_2", "o2bb2ai_1", "mux2i_1", "xor2_1", "fa_1"];
/// (cell, output) of every function under test.
const OUTPUTS: &[(&str, &str)] = &[
    ("inv_2", "Y"),
    ("nand3_1", "Y"),
    ("nor2_4", "Y"),
    ("a21oi_2", "Y"),
    ("o2bb2ai_1", "Y"),
    ("mux2i_1", "Y"),
    ("xor2_1", "X"),
    ("fa_1", "COUT"),
    ("fa_1", "SUM"),
];
/// (input, positive states, negative states)
type Counts = &'static [(&'static str, usize, usize)];

fn kit() -> &'static Library {
    static LIB: OnceLock<Library> = OnceLock::new();
    LIB.get_or_init(|| {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let names: Vec<String> = CELLS.iter().map(|c| format!("sky130_fd_sc_hd__{c}")).collect();
        read_library_cells(&text, &names.iter().map(String::as_str).collect::<Vec<_>>()).unwrap()
    })
}

fn cell(short: &str) -> &'static Cell {
    kit().cell(&format!("sky130_fd_sc_hd__{short}")).unwrap()
}

fn inputs(c: &Cell) -> Vec<String> {
    c.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect()
}

/// (function, states) of one output of a kit cell.
fn states(short: &str, out: &str) -> (Expr, Vec<State>) {
    let c = cell(short);
    let text = c.pin(out).and_then(|p| p.function.clone()).unwrap_or_else(|| panic!("{short} {out}: no function"));
    let f = parse_function(&text).unwrap();
    let s = sensitize(out, &f, &inputs(c));
    (f, s)
}

/// (positive, negative) state counts of one input.
fn senses(s: &[State], input: &str) -> (usize, usize) {
    let of = |t| s.iter().filter(|s| s.related_pin == input && s.sense == t).count();
    (of(TimingSense::PositiveUnate), of(TimingSense::NegativeUnate))
}

#[test]
fn kit_state_counts() {
    // (cell, output, [(input, positive, negative)])
    let want: &[(&str, &str, Counts)] = &[
        ("inv_2", "Y", &[("A", 0, 1)]),
        ("nand3_1", "Y", &[("A", 0, 1), ("B", 0, 1), ("C", 0, 1)]),
        ("nor2_4", "Y", &[("A", 0, 1), ("B", 0, 1)]),
        ("a21oi_2", "Y", &[("A1", 0, 1), ("A2", 0, 1), ("B1", 0, 3)]),
        ("o2bb2ai_1", "Y", &[("A1_N", 3, 0), ("A2_N", 3, 0), ("B1", 0, 3), ("B2", 0, 3)]),
        ("mux2i_1", "Y", &[("A0", 0, 2), ("A1", 0, 2), ("S", 1, 1)]),
        ("xor2_1", "X", &[("A", 1, 1), ("B", 1, 1)]),
        ("fa_1", "COUT", &[("A", 2, 0), ("B", 2, 0), ("CIN", 2, 0)]),
        ("fa_1", "SUM", &[("A", 2, 2), ("B", 2, 2), ("CIN", 2, 2)]),
    ];
    for (c, out, per_input) in want {
        let (_, s) = states(c, out);
        let total: usize = per_input.iter().map(|(_, p, n)| p + n).sum();
        println!("{c} {out}: {} states", s.len());
        assert_eq!(s.len(), total, "{c} {out}");
        for (input, p, n) in *per_input {
            assert_eq!(senses(&s, input), (*p, *n), "{c} {out} input {input}");
        }
        assert!(s.iter().all(|s| s.pin == *out && s.sense != TimingSense::NonUnate));
    }
}

/// Every state from an independent brute force over all input assignments: the same list,
/// in the same order, and each `when` read back as a Liberty function selects exactly its side.
#[test]
fn kit_states_match_truth_tables() {
    for &(c, out) in OUTPUTS {
        let (f, got) = states(c, out);
        let ins = inputs(cell(c));
        let n = ins.len();
        // Every input is named, so the brute force over all inputs needs no deduplication.
        assert!(ins.iter().all(|p| f.vars().contains(p)), "{c} {out}");
        let mut want = Vec::new();
        for (k, x) in ins.iter().enumerate() {
            // rows over all inputs, cell order, first most significant; x's bit counted out
            for row in 0..1usize << n {
                if row >> (n - 1 - k) & 1 == 1 {
                    continue;
                }
                let level = |r: usize, p: &str| {
                    let i = ins.iter().position(|q| q == p).unwrap();
                    r >> (n - 1 - i) & 1 == 1
                };
                let low = f.eval(&|p| level(row, p));
                let high = f.eval(&|p| level(row | 1 << (n - 1 - k), p));
                if low == high {
                    continue;
                }
                let side: Vec<(String, bool)> = ins
                    .iter()
                    .filter(|p| *p != x && f.vars().contains(p))
                    .map(|p| (p.clone(), level(row, p)))
                    .collect();
                let sense = if high { TimingSense::PositiveUnate } else { TimingSense::NegativeUnate };
                want.push(State { related_pin: x.clone(), pin: out.to_string(), side, sense });
            }
        }
        assert_eq!(got, want, "{c} {out}");
        for s in &got {
            let Some(when) = s.when() else { continue };
            let cond = parse_function(&when).unwrap();
            let others: Vec<&String> = ins.iter().filter(|p| **p != s.related_pin).collect();
            for row in 0..1usize << others.len() {
                let level = |p: &str| {
                    let i = others.iter().position(|q| *q == p).unwrap();
                    row >> (others.len() - 1 - i) & 1 == 1
                };
                let selected = s.side.iter().all(|(p, l)| level(p) == *l);
                assert_eq!(cond.eval(&level), selected, "{c} {out}: when {when}");
            }
        }
    }
}

/// The senses found for each input are those of the kit's own timing arcs.
#[test]
fn kit_senses_match_kit_arcs() {
    for &(c, out) in OUTPUTS {
        let (_, s) = states(c, out);
        let pin = cell(c).pin(out).unwrap();
        for input in inputs(cell(c)) {
            let mut kit: Vec<&str> =
                pin.timing.iter().filter(|t| t.related_pin == input).map(|t| t.timing_sense.liberty()).collect();
            let mut ours: Vec<&str> = s.iter().filter(|s| s.related_pin == input).map(|s| s.sense.liberty()).collect();
            kit.sort();
            kit.dedup();
            ours.sort();
            ours.dedup();
            assert_eq!(ours, kit, "{c} {out} input {input}");
        }
    }
}

#[test]
fn kit_conditions() {
    let (_, s) = states("nand3_1", "Y");
    assert_eq!(s[0].related_pin, "A");
    assert_eq!(s[0].when().as_deref(), Some("B&C"));
    assert_eq!(s[0].sdf_cond().as_deref(), Some("B == 1'b1 && C == 1'b1"));
    assert_eq!(s[0].tag(), "A_Y__B1_C1");

    let (_, s) = states("a21oi_2", "Y");
    let b1: Vec<String> = s.iter().filter(|s| s.related_pin == "B1").filter_map(State::when).collect();
    assert_eq!(b1, ["!A1&!A2", "!A1&A2", "A1&!A2"]);

    let (_, s) = states("o2bb2ai_1", "Y");
    let a1n = s.iter().find(|s| s.related_pin == "A1_N").unwrap();
    // Y = (!B1&!B2) | (A1_N&A2_N): A1_N passes with A2_N high and B1 or B2 high.
    assert_eq!(a1n.when().as_deref(), Some("A2_N&!B1&B2"));
    assert_eq!(a1n.sdf_cond().as_deref(), Some("A2_N == 1'b1 && B1 == 1'b0 && B2 == 1'b1"));
    assert_eq!(a1n.tag(), "A1_N_Y__A2_N1_B10_B21");

    let (_, s) = states("inv_2", "Y");
    assert_eq!((s[0].when(), s[0].sdf_cond(), s[0].tag()), (None, None, "A_Y".to_string()));
}

#[test]
fn kit_functions_to_verilog() {
    let v = |c: &str, out: &str| {
        parse_function(cell(c).pin(out).unwrap().function.as_deref().unwrap()).unwrap().to_verilog()
    };
    assert_eq!(v("inv_2", "Y"), "~A");
    assert_eq!(v("nand3_1", "Y"), "((~A | ~B) | ~C)");
    assert_eq!(v("mux2i_1", "Y"), "((~A0 & ~S) | (~A1 & S))");
    assert_eq!(v("fa_1", "COUT"), "(((A & B) | (A & CIN)) | (B & CIN))");
}
