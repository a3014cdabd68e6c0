//! Values the Liberty reader refuses, each with its code and line: tables that `Table::new`
//! refuses (509), negative or non-finite capacitances and limits (510), nesting past the
//! readers' depth bounds (501, 508); and `Table::lookup`, which never panics.

use meltcalc::fit::table::Table;
use meltcalc::liberty::read_library;
use nalgebra::DMatrix;

const LIB: &str = include_str!("cases/hier_cells.lib");

/// `LIB` with the first `from` after line `line` (1-based) replaced by `to`.
fn edit(line: usize, from: &str, to: &str) -> String {
    let mut lines: Vec<String> = LIB.lines().map(String::from).collect();
    let k = (line - 1..lines.len()).find(|&k| lines[k].contains(from)).unwrap();
    lines[k] = lines[k].replacen(from, to, 1);
    lines.join("\n")
}

fn line_of(text: &str) -> usize {
    LIB.lines().position(|l| l.contains(text)).unwrap() + 1
}

fn refused(src: &str, code: u32, line: usize) {
    let e = read_library(src).unwrap_err();
    assert_eq!(e.code, code, "{}", e);
    assert!(e.msg.starts_with(&format!("liberty line {}: ", line)), "want line {}: {}", line, e);
}

#[test]
fn the_case_library_reads() {
    let lib = read_library(LIB).unwrap();
    assert_eq!(lib.cells.len(), 2);
}

#[test]
fn bad_tables_are_509_at_their_group() {
    let group = line_of("cell_rise (tmpl_2x2)");
    // The first table's index_1 / index_2 / values sit on the three lines after its group.
    refused(&edit(group, "\"0.1, 1.5\"", "\"1.5, 0.1\""), 509, group);
    refused(&edit(group, "\"0.1, 1.5\"", "\"0.1, 0.1\""), 509, group);
    refused(&edit(group, "\"0.1, 1.5\"", "\"0.1, nan\""), 509, group);
    refused(&edit(group, "\"0.01, 0.2\"", "\"0.01, inf\""), 509, group);
    refused(&edit(group, "\"0.10, 0.20\"", "\"0.10, NaN\""), 509, group);
    refused(&edit(group, "\"0.10, 0.20\"", "\"-inf, 0.20\""), 509, group);
}

#[test]
fn negative_or_non_finite_pin_values_are_510_at_their_line() {
    for attr in
        ["capacitance : 0.002", "rise_capacitance : 0.0025", "fall_capacitance : 0.0015", "max_capacitance : 0.5"]
    {
        let line = line_of(attr);
        let (name, value) = attr.split_once(" : ").unwrap();
        for bad in [format!("-{}", value), "nan".into(), "inf".into()] {
            refused(&edit(line, attr, &format!("{} : {}", name, bad)), 510, line);
        }
    }
    // max_transition is not in the case library: add one to a pin.
    let line = line_of("max_capacitance : 0.5");
    refused(&edit(line, "max_capacitance : 0.5;", "max_transition : -1.5;"), 510, line);
    let line = line_of("area : 4.0");
    refused(&edit(line, "4.0", "-4.0"), 510, line);
    let line = line_of("nom_voltage");
    refused(&edit(line, "1.80", "nan"), 510, line);
    // Zero is a valid capacitance.
    let line = line_of("capacitance : 0.002");
    assert!(read_library(&edit(line, "0.002", "0")).is_ok());
}

#[test]
fn lookup_never_panics() {
    let t = Table::new(vec![0.1, 0.2, 0.5], vec![0.01, 0.02], DMatrix::from_element(3, 2, 1.0)).unwrap();
    assert!(t.lookup(f64::NAN, 0.01).is_nan());
    assert!(t.lookup(0.1, f64::NAN).is_nan());
    let _ = t.lookup(f64::NEG_INFINITY, f64::INFINITY);
    // Public fields set directly, past `Table::new`'s checks.
    let bad = [
        Table { index_1: vec![], index_2: vec![0.1], values: DMatrix::from_element(0, 1, 1.0) },
        Table { index_1: vec![0.1, 0.2], index_2: vec![0.1], values: DMatrix::from_element(1, 1, 1.0) },
        Table { index_1: vec![0.5, 0.2, 0.1], index_2: vec![0.3, 0.1], values: DMatrix::from_element(3, 2, 1.0) },
        // A NaN point made partition_point return 0, and `0 - 1` indexed out of bounds.
        Table { index_1: vec![f64::NAN, 0.2], index_2: vec![0.1, 0.1], values: DMatrix::from_element(2, 2, 1.0) },
    ];
    for t in &bad {
        for x in [-1.0, 0.0, 0.15, 0.3, 10.0, f64::NAN, f64::INFINITY] {
            let _ = t.lookup(x, x);
        }
    }
    assert!(bad[0].lookup(0.1, 0.1).is_nan());
    assert!(bad[1].lookup(0.1, 0.1).is_nan());
}

#[test]
fn nesting_is_bounded_with_an_error() {
    let deep = format!("library (x) {{\n{}", "g () {\n".repeat(100));
    let e = meltcalc::liberty::read_library(&deep).unwrap_err();
    assert_eq!(e.code, 501, "{}", e);
    assert!(e.msg.contains("nested deeper than 64") && e.msg.starts_with("liberty line 65: "), "{}", e);
    let f = format!("{}A{}", "(".repeat(65), ")".repeat(65));
    let e = meltcalc::logic::parse_function(&f).unwrap_err();
    assert!(e.code == 508 && e.msg.contains("nested deeper than 64 at position 65"), "{}", e);
    let e = meltcalc::logic::parse_function(&"A&".repeat(3000)).unwrap_err();
    assert!(e.code == 508 && e.msg.contains("longer than 4096"), "{}", e);
    // Sixty-four levels still read.
    let f = format!("{}A{}", "(".repeat(64), ")".repeat(64));
    assert!(meltcalc::logic::parse_function(&f).is_ok());
}
