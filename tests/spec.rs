//! Spec check (src/verify/spec.rs): a written library's header and pin limits against the
//! kit's tt header, and its corner against the decks. On invented libraries and on the kit's
//! own file (every compared field, changed alone, gives exactly one mismatch), and on every
//! library the sign-off wrote.
mod common;
use common::*;
use meltcalc::characterize::Setup;
use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::{Stimulus, TMAX_NS};
use meltcalc::kit::Kit;
use meltcalc::kit::cell::read_subckt;
use meltcalc::liberty::model::*;
use meltcalc::liberty::read_library_cells;
use meltcalc::verify::spec::{Mismatch, corner_check, operating_conditions, spec, spec_text};
use meltcalc::write::liberty::write_library;
use std::path::PathBuf;
use std::sync::OnceLock;

fn pin(name: &str, direction: Direction, max_transition: Option<f64>, max_capacitance: Option<f64>) -> Pin {
    Pin {
        name: name.into(),
        direction,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        max_transition,
        max_capacitance,
        function: None,
        related_power_pin: None,
        related_ground_pin: None,
        input_voltage: None,
        output_voltage: None,
        timing: vec![],
    }
}

/// Invented library (invented header, no kit values) with one two-pin cell.
fn invented_lib() -> Library {
    Library {
        name: "invented__tt_025C_1v80".into(),
        header: invented::header("tt_025C_1v80", vec![("VPWR".into(), 1.8), ("VGND".into(), 0.0)]),
        input_voltages: vec![],
        output_voltages: vec![],
        cells: vec![Cell {
            name: "inv_x".into(),
            area: 1.0,
            cell_footprint: None,
            pg_pins: vec![],
            pins: vec![
                pin("A", Direction::Input, Some(1.5), None),
                pin("Y", Direction::Output, Some(1.4978), Some(0.3)),
            ],
        }],
    }
}

fn show(m: &[Mismatch]) {
    for x in m {
        println!("  mismatch {x}");
    }
}

/// Exactly one mismatch, named `name`.
fn one(m: &[Mismatch], name: &str) {
    show(m);
    assert_eq!(m.len(), 1, "{name}: {m:?}");
    assert_eq!(m[0].name, name);
}

type Edit = (&'static str, fn(&mut Header));
type CellEdit = (&'static str, fn(&mut Cell));

/// Every header field the spec compares, each changed alone.
const HEADER_EDITS: &[Edit] = &[
    ("time_unit", |h| h.units.time_unit = "1ps".into()),
    ("voltage_unit", |h| h.units.voltage_unit = "1mV".into()),
    ("current_unit", |h| h.units.current_unit = "1uA".into()),
    ("pulling_resistance_unit", |h| h.units.pulling_resistance_unit = "1ohm".into()),
    ("leakage_power_unit", |h| h.units.leakage_power_unit = "1pW".into()),
    ("capacitive_load_unit", |h| h.units.capacitive_load_unit.1 = "ff".into()),
    ("capacitive_load_unit", |h| h.units.capacitive_load_unit.0 = 1000.0),
    ("input_threshold_pct_rise", |h| h.thresholds.input_threshold_pct_rise = 40.0),
    ("input_threshold_pct_fall", |h| h.thresholds.input_threshold_pct_fall = 40.0),
    ("output_threshold_pct_rise", |h| h.thresholds.output_threshold_pct_rise = 40.0),
    ("output_threshold_pct_fall", |h| h.thresholds.output_threshold_pct_fall = 40.0),
    ("slew_lower_threshold_pct_rise", |h| h.thresholds.slew_lower_threshold_pct_rise = 10.0),
    ("slew_lower_threshold_pct_fall", |h| h.thresholds.slew_lower_threshold_pct_fall = 10.0),
    ("slew_upper_threshold_pct_rise", |h| h.thresholds.slew_upper_threshold_pct_rise = 90.0),
    ("slew_upper_threshold_pct_fall", |h| h.thresholds.slew_upper_threshold_pct_fall = 90.0),
    ("slew_derate_from_library", |h| h.thresholds.slew_derate_from_library = 0.5),
    ("nom_process", |h| h.nom_process = 1.1),
    ("nom_voltage", |h| h.nom_voltage = 1.6),
    ("nom_temperature", |h| h.nom_temperature = 100.0),
    ("operating_conditions", |h| h.operating_conditions = "ss_100C_1v60".into()),
    ("default_max_transition", |h| h.default_max_transition = 1.0),
    ("voltage_map.VPWR", |h| h.voltage_map[0].1 = 1.6),
    ("voltage_map.VPWR", |h| {
        h.voltage_map.remove(0);
    }),
    ("voltage_map.VEXTRA", |h| h.voltage_map.push(("VEXTRA".into(), 3.3))),
];

#[test]
fn invented_library_against_itself_has_no_mismatch() {
    let lib = invented_lib();
    assert!(spec(&lib, &lib).is_empty());
    // the order of voltage_map entries does not matter
    let mut w = lib.clone();
    w.header.voltage_map.reverse();
    assert!(spec(&w, &lib).is_empty());
}

#[test]
fn each_header_field_changed_is_one_mismatch() {
    let kit = invented_lib();
    for (name, edit) in HEADER_EDITS {
        let mut w = kit.clone();
        edit(&mut w.header);
        println!("{name}:");
        one(&spec(&w, &kit), name);
    }
}

#[test]
fn pin_limits() {
    let kit = invented_lib();
    let edits: &[CellEdit] = &[
        ("inv_x.Y.max_capacitance", |c| c.pins[1].max_capacitance = Some(0.3 * (1.0 - 1e-7))),
        ("inv_x.Y.max_capacitance", |c| c.pins[1].max_capacitance = None),
        ("inv_x.Y.max_transition", |c| c.pins[1].max_transition = None),
        ("inv_x.Y.max_transition", |c| c.pins[1].max_transition = Some(1.5)),
        ("inv_x.A.max_transition", |c| c.pins[0].max_transition = Some(1.4)),
        ("inv_x.A.max_transition", |c| c.pins[0].max_transition = None),
        ("inv_x.A.direction", |c| c.pins[0].direction = Direction::Inout),
        ("inv_x.A.pin", |c| {
            c.pins.remove(0);
        }),
        ("inv_x.B.pin", |c| c.pins.push(pin("B", Direction::Input, Some(1.5), None))),
        ("other.cell", |c| c.name = "other".into()),
    ];
    for (name, edit) in edits {
        let mut w = kit.clone();
        edit(&mut w.cells[0]);
        println!("{name}:");
        one(&spec(&w, &kit), name);
    }
    // not compared: an input pin's max_capacitance; a damaged copy maps to its kit cell
    let mut w = kit.clone();
    w.cells[0].pins[0].max_capacitance = Some(0.1);
    w.cells[0].name = "inv_x__obd_p1_x0".into();
    assert!(spec(&w, &kit).is_empty());
}

/// Cells of the kit's tt file used below: combinational, flop (internal pins), multi-output.
const KIT_CELLS: &[&str] =
    &["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fa_1"];

fn kit_text() -> &'static str {
    static T: OnceLock<String> = OnceLock::new();
    T.get_or_init(|| std::fs::read_to_string(Kit::locate().expect("kit").liberty()).unwrap())
}

fn kit_lib() -> &'static Library {
    static L: OnceLock<Library> = OnceLock::new();
    L.get_or_init(|| read_library_cells(kit_text(), KIT_CELLS).unwrap())
}

#[test]
fn kit_against_itself_has_no_mismatch() {
    let kit = kit_lib();
    assert!(spec(kit, kit).is_empty());
    let oc = operating_conditions(kit_text()).unwrap();
    println!("kit operating_conditions: {oc:?}");
    assert_eq!((oc.name.as_str(), oc.process, oc.voltage, oc.temperature), ("tt_025C_1v80", 1.0, 1.8, 25.0));
    // what the writer makes of the kit's header and cells matches the kit file, groups included
    let written = write_library(kit, &[]);
    let m = spec_text(&written, kit_text()).unwrap();
    show(&m);
    assert!(m.is_empty());
}

#[test]
fn kit_with_a_changed_threshold_is_one_mismatch() {
    let kit = kit_lib();
    let mut w = kit.clone();
    w.header.thresholds.slew_upper_threshold_pct_fall = 70.0;
    let m = spec(&w, kit);
    one(&m, "slew_upper_threshold_pct_fall");
    assert_eq!((m[0].written.as_str(), m[0].kit.as_str()), ("70.0", "80.0"));
    let m = spec_text(&write_library(&w, &[]), kit_text()).unwrap();
    one(&m, "slew_upper_threshold_pct_fall");
    for (name, edit) in HEADER_EDITS.iter().filter(|(n, _)| !n.starts_with("voltage_map")) {
        let mut w = kit.clone();
        edit(&mut w.header);
        one(&spec(&w, kit), name);
    }
}

/// The kit's inv_2 Y pin limits, and what meltcalc writes today (last grid load, no
/// max_transition on outputs): the spec check reports both.
#[test]
fn kit_output_pin_limits() {
    let kit = kit_lib();
    let y = kit.cell(CELL).unwrap().pin("Y").unwrap();
    println!("kit inv_2 Y: max_transition {:?}, max_capacitance {:?}", y.max_transition, y.max_capacitance);
    let mut w = kit.clone();
    let wy = w.cells.iter_mut().find(|c| c.name == CELL).unwrap().pins.iter_mut().find(|p| p.name == "Y").unwrap();
    wy.max_capacitance = Some(0.3314308);
    wy.max_transition = None;
    let mut m = spec(&w, kit);
    show(&m);
    m.sort_by(|a, b| a.name.cmp(&b.name));
    let names: Vec<&str> = m.iter().map(|x| x.name.as_str()).collect();
    assert_eq!(names, [format!("{CELL}.Y.max_capacitance"), format!("{CELL}.Y.max_transition")]);
}

#[test]
fn operating_conditions_group_values_are_compared() {
    let written = write_library(kit_lib(), &[]);
    for (field, from, to) in [
        ("temperature", " temperature : 25.0;", " temperature : 100.0;"),
        ("voltage", " voltage : 1.8;", " voltage : 1.6;"),
        ("process", " process : 1.0;", " process : 1.1;"),
    ] {
        assert_eq!(written.matches(from).count(), 1, "{from}");
        let m = spec_text(&written.replace(from, to), kit_text()).unwrap();
        one(&m, &format!("operating_conditions.{field}"));
    }
}

fn bench(cell: &str, vdd: f64, temp: f64) -> Bench {
    let net = std::fs::read_to_string(Kit::locate().unwrap().cells_spice()).unwrap();
    Bench {
        cell: read_subckt(&net, cell).unwrap(),
        // never read: the decks are compared as text
        models: PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("models/sky130_tt_pruned.lib.spice"),
        vdd,
        temp,
        state: meltcalc::logic::State {
            related_pin: "A".into(),
            pin: "Y".into(),
            side: vec![],
            sense: meltcalc::liberty::model::TimingSense::NegativeUnate,
        },
        other_outputs: vec![],
        th: invented::header("x", vec![]).thresholds,
        breakdown: None,
    }
}

fn decks(b: &Bench) -> Vec<String> {
    let st = Stimulus::new(0.1, 0.01, &b.th, TMAX_NS);
    vec![
        b.nldm(&st, "spec").unwrap().text,
        b.pin_cap(&st).unwrap().text,
        b.dc_transfer(0.001).unwrap().text,
        b.output_iv(b.vdd, 0.001, &[0.0, 0.9, 1.8]).unwrap().text,
    ]
}

#[test]
fn corner_matches_the_decks() {
    let tt = decks(&bench(CELL, 1.8, 25.0));
    let tt: Vec<&str> = tt.iter().map(String::as_str).collect();
    assert!(corner_check(kit_lib(), &tt).unwrap().is_empty());
    assert!(corner_check(&invented_lib(), &tt).unwrap().is_empty());
    // decks at another temperature and supply: two mismatches per deck
    let hot = decks(&bench(CELL, 1.6, 100.0));
    let hot: Vec<&str> = hot.iter().map(String::as_str).collect();
    let m = corner_check(kit_lib(), &hot).unwrap();
    show(&m);
    assert_eq!(m.len(), 2 * hot.len());
    assert!(m.iter().all(|x| x.name.ends_with(".temp") || x.name.ends_with(".vpwr")));
    // a library named for another corner: its nom_* and name, and every deck's section, temp, supply
    let mut ss = invented_lib();
    ss.header.operating_conditions = "ss_100C_1v60".into();
    let m = corner_check(&ss, &tt).unwrap();
    show(&m);
    assert_eq!(m.len(), 3 + 3 * tt.len());
    // a deck with another model section
    let ff = tt[0].replace("\" tt\n", "\" ff\n");
    let m = corner_check(kit_lib(), &[&ff]).unwrap();
    one(&m, "corner.deck0.section");
    // a deck without a corner cannot be judged
    assert_eq!(corner_check(kit_lib(), &["* no corner\n.end\n"]).unwrap_err().code, 732);
}

/// Every library the sign-off wrote (the eight fresh cells, inv_2 under P1 and every timable
/// variant of the damaged CI sample): header,
/// derate, limits and operating conditions equal the kit's tt values, and the corner in its
/// name matches the model section, temperature and supply of the decks that made it.
#[test]
fn written_libraries_match_the_kit_spec_and_their_decks() {
    let f = fixture();
    let mut libs: Vec<(&Setup, &meltcalc::characterize::Characterized, &PathBuf, meltcalc::characterize::Variant)> =
        cells().iter().map(|c| (&c.setup, &c.fresh, &c.lib, meltcalc::characterize::Variant::fresh())).collect();
    libs.push((&f.setup, &f.p1, &f.p1_lib, p1()));
    for d in damaged_sample() {
        if let (Some(c), Some(lib)) = (d.timable(), &d.lib) {
            libs.push((d.setup(), c, lib, d.variant.clone()));
        }
    }
    for (setup, c, path, v) in libs {
        let m = spec_text(&std::fs::read_to_string(path).unwrap(), kit_text()).unwrap();
        println!("{}: {} mismatch(es) {m:?}", c.library.name, m.len());
        assert!(m.is_empty(), "{}: {m:?}", c.library.name);
        let b = &meltcalc::characterize::benches(setup, &v).unwrap()[0];
        let decks = [
            b.nldm(&Stimulus::new(0.1, 0.01, &b.th, TMAX_NS), "spec").unwrap().text,
            b.pin_cap(&Stimulus::new(0.1, 0.01, &b.th, TMAX_NS)).unwrap().text,
            b.dc_transfer(0.001).unwrap().text,
        ];
        let m = corner_check(&c.library, &decks.iter().map(String::as_str).collect::<Vec<_>>()).unwrap();
        assert!(m.is_empty(), "{}: {m:?}", c.library.name);
    }
}

/// B7: every written cell, fresh and damaged, keeps its kit cell's structure: area, footprint,
/// pg_pins (name, type, voltage, bias pin), and per pin its direction, function and related
/// power and ground pins, as the kit's tt Liberty has them.
#[test]
fn written_cells_keep_the_kit_cells_structure() {
    let f = fixture();
    let mut libs: Vec<(&Setup, &PathBuf)> = cells().iter().map(|c| (&c.setup, &c.lib)).collect();
    libs.push((&f.setup, &f.p1_lib));
    for d in damaged_sample() {
        if let Some(lib) = &d.lib {
            libs.push((d.setup(), lib));
        }
    }
    for (setup, path) in libs {
        let kit = &setup.kit_lib.cells[0];
        let lib = meltcalc::liberty::read_library_file(path).unwrap();
        assert_eq!(lib.cells.len(), 1, "{}: one cell per file", path.display());
        let c = &lib.cells[0];
        assert!(c.name.starts_with(&kit.name), "{}: {} is not a variant of {}", path.display(), c.name, kit.name);
        assert_eq!((c.area, &c.cell_footprint), (kit.area, &kit.cell_footprint), "{}", c.name);
        assert_eq!(c.pg_pins, kit.pg_pins, "{}: pg_pins", c.name);
        let shape = |p: &Pin| {
            (p.name.clone(), p.direction, p.function.clone(), p.related_power_pin.clone(), p.related_ground_pin.clone())
        };
        let (ours, theirs): (Vec<_>, Vec<_>) =
            (c.pins.iter().map(shape).collect(), kit.pins.iter().map(shape).collect());
        assert_eq!(ours, theirs, "{}: pins", c.name);
        println!("{}: {} pg_pins and {} pins as the kit's {}", c.name, c.pg_pins.len(), c.pins.len(), kit.name);
    }
}
