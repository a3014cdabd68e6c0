//! Liberty reader and writer: the kit's tt file, round trips, and OpenSTA / Yosys acceptance.
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use meltcalc::fit::table::Table;
use meltcalc::liberty::model::*;
use meltcalc::liberty::{parse::parse, read_library, read_library_cells, read_library_file};
use meltcalc::verify::bound::STA_PROPERTY;
use meltcalc::write::liberty::{check_library, write_library};
use nalgebra::DMatrix;

fn kit_tt() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn scratch(name: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty_rw");
    std::fs::create_dir_all(&d).unwrap();
    d.join(name)
}

fn table(index_1: &[f64], index_2: &[f64], f: impl Fn(f64, f64) -> f64) -> Table {
    let values = DMatrix::from_fn(index_1.len(), index_2.len(), |i, j| f(index_1[i], index_2[j]));
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

fn arc(related: &str, sense: TimingSense, s: &[f64], c: &[f64], k: f64) -> Timing {
    // invented delays; thirds and sevenths so printing must be exact to round-trip
    Timing {
        related_pin: related.into(),
        timing_sense: sense,
        timing_type: "combinational".into(),
        when: None,
        sdf_cond: None,
        cell_rise: table(s, c, |s, c| k * (0.02 + s / 3.0 + 4.1 * c)),
        cell_fall: table(s, c, |s, c| k * (0.015 + s / 7.0 + 2.9 * c)),
        rise_transition: table(s, c, |s, c| k * (0.01 + s / 11.0 + 6.3 * c)),
        fall_transition: table(s, c, |s, c| k * (0.008 + s / 13.0 + 3.7 * c)),
    }
}

fn pg_pins() -> Vec<PgPin> {
    let pg = |n: &str, t: &str, bias: Option<&str>, phys: Option<&str>| PgPin {
        name: n.into(),
        pg_type: t.into(),
        voltage_name: n.into(),
        related_bias_pin: bias.map(Into::into),
        physical_connection: phys.map(Into::into),
    };
    vec![
        pg("VGND", "primary_ground", Some("VNB"), None),
        pg("VNB", "pwell", None, Some("device_layer")),
        pg("VPB", "nwell", None, Some("device_layer")),
        pg("VPWR", "primary_power", Some("VPB"), None),
    ]
}

fn input(name: &str, cap: f64) -> Pin {
    Pin {
        name: name.into(),
        direction: Direction::Input,
        capacitance: Some(cap),
        rise_capacitance: Some(cap + 0.0002),
        fall_capacitance: Some(cap - 0.0002),
        max_transition: Some(1.5),
        max_capacitance: None,
        function: None,
        related_power_pin: Some("VPWR".into()),
        related_ground_pin: Some("VGND".into()),
        input_voltage: None,
        output_voltage: None,
        timing: vec![],
    }
}

fn output(function: &str, timing: Vec<Timing>) -> Pin {
    Pin {
        name: "Y".into(),
        direction: Direction::Output,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        max_transition: Some(1.4978),
        max_capacitance: Some(0.2),
        function: Some(function.into()),
        related_power_pin: Some("VPWR".into()),
        related_ground_pin: Some("VGND".into()),
        input_voltage: None,
        output_voltage: None,
        timing,
    }
}

/// Invented voltage levels (thirds, so printing must be exact to round-trip).
fn input_voltage(name: &str) -> InputVoltage {
    InputVoltage { name: name.into(), vil: 1.8 / 3.0, vih: 1.8 * 2.0 / 3.0, vimin: -0.3, vimax: 2.1, note: None }
}

fn output_voltage(name: &str) -> OutputVoltage {
    OutputVoltage { name: name.into(), vol: 0.1 / 3.0, voh: 1.8 - 0.1 / 3.0, vomin: 0.0, vomax: 1.8, note: None }
}

/// Invented library: an inverter on a 4x3 grid and a nand2 on a 2x2 grid (two templates); the
/// inverter's pins name voltage groups, the nand2's do not.
fn small_lib() -> Library {
    let s4 = [0.01, 0.05, 0.2, 1.0];
    let c3 = [0.0005, 0.005, 0.05];
    let mut nand_b = arc("B", TimingSense::NegativeUnate, &[0.01, 1.5], &[0.0005, 0.1], 1.3);
    nand_b.when = Some("A".into());
    nand_b.sdf_cond = Some("A == 1'b1".into());
    Library {
        name: "meltcalc_test_tt".into(),
        header: common::invented::header(
            "tt_025C_1v80",
            vec![("VPWR".into(), 1.8), ("VGND".into(), 0.0), ("VPB".into(), 1.8), ("VNB".into(), 0.0)],
        ),
        input_voltages: vec![input_voltage(&voltage_group_name("mc_inv_1", "A"))],
        output_voltages: vec![output_voltage(&voltage_group_name("mc_inv_1", "Y"))],
        cells: vec![
            Cell {
                name: "mc_inv_1".into(),
                area: 3.7536,
                cell_footprint: Some("mc_inv".into()),
                pg_pins: pg_pins(),
                pins: vec![
                    Pin { input_voltage: Some(voltage_group_name("mc_inv_1", "A")), ..input("A", 0.004459) },
                    Pin {
                        output_voltage: Some(voltage_group_name("mc_inv_1", "Y")),
                        ..output("(!A)", vec![arc("A", TimingSense::NegativeUnate, &s4, &c3, 1.0)])
                    },
                ],
            },
            Cell {
                name: "mc_nand2_1".into(),
                area: 3.7536,
                cell_footprint: None,
                pg_pins: pg_pins(),
                pins: vec![
                    input("A", 0.00237),
                    input("B", 0.002395),
                    output(
                        "(!A) | (!B)",
                        vec![arc("A", TimingSense::NegativeUnate, &[0.01, 1.5], &[0.0005, 0.1], 1.1), nand_b],
                    ),
                ],
            },
        ],
    }
}

fn notes() -> Vec<String> {
    vec!["meltcalc test library".into(), "invented values */ not from the kit".into()]
}

#[test]
fn kit_tt_header_and_inv_2() {
    let text = std::fs::read_to_string(kit_tt()).unwrap();
    let t0 = Instant::now();
    let lib = read_library_cells(&text, &["sky130_fd_sc_hd__inv_2"]).unwrap();
    eprintln!("kit tt: parse + read inv_2: {:?}", t0.elapsed());
    let h = &lib.header;
    assert_eq!(lib.name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(h.units.time_unit, "1ns");
    assert_eq!(h.units.voltage_unit, "1V");
    assert_eq!(h.units.capacitive_load_unit, (1.0, "pf".to_string()));
    let t = &h.thresholds;
    assert_eq!((t.input_threshold_pct_rise, t.input_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((t.output_threshold_pct_rise, t.output_threshold_pct_fall), (50.0, 50.0));
    assert_eq!((t.slew_lower_threshold_pct_rise, t.slew_lower_threshold_pct_fall), (20.0, 20.0));
    assert_eq!((t.slew_upper_threshold_pct_rise, t.slew_upper_threshold_pct_fall), (80.0, 80.0));
    assert_eq!(t.slew_derate_from_library, 1.0);
    assert_eq!((h.nom_voltage, h.nom_temperature, h.nom_process), (1.8, 25.0, 1.0));
    assert_eq!(h.operating_conditions, "tt_025C_1v80");
    assert_eq!(h.default_max_transition, 1.5);
    assert!(h.voltage_map.contains(&("VPWR".to_string(), 1.8)));

    assert_eq!(lib.cells.len(), 1);
    let inv = lib.cell("sky130_fd_sc_hd__inv_2").unwrap();
    assert_eq!(inv.area, 3.7536);
    assert_eq!(inv.pg_pins.len(), 4);
    let a = inv.pin("A").unwrap();
    assert_eq!((a.direction, a.capacitance), (Direction::Input, Some(0.004459)));
    let y = inv.pin("Y").unwrap();
    assert_eq!(y.function.as_deref(), Some("(!A)"));
    assert_eq!(y.timing.len(), 1);
    let arc = &y.timing[0];
    assert_eq!((arc.related_pin.as_str(), arc.timing_sense), ("A", TimingSense::NegativeUnate));
    let cr = &arc.cell_rise;
    assert_eq!(cr.index_1.len(), 7);
    assert_eq!((cr.index_1[0], cr.index_1[6]), (0.01, 1.5));
    assert_eq!((cr.index_2.len(), cr.index_2[0]), (7, 0.0005));
    assert_eq!(cr.values.shape(), (7, 7));
}

#[test]
fn kit_tt_whole_file() {
    let text = std::fs::read_to_string(kit_tt()).unwrap();
    let t0 = Instant::now();
    let ast = parse(&text).unwrap();
    let t_parse = t0.elapsed();
    let lib = read_library(&text).unwrap();
    eprintln!("kit tt: parse {:?}, parse + read all {:?}, {} cells", t_parse, t0.elapsed() - t_parse, lib.cells.len());
    assert_eq!(ast.root.groups_named("cell").count(), lib.cells.len());
    assert!(lib.cells.len() > 400);
    // a whole-file read through the path API agrees
    assert_eq!(read_library_file(&kit_tt()).unwrap().cells.len(), lib.cells.len());
}

#[test]
fn round_trip_equal_and_fixed_point() {
    let lib = small_lib();
    let text = write_library(&lib, &notes());
    let back = read_library(&text).unwrap();
    assert_eq!(back, lib);
    assert_eq!(write_library(&back, &notes()), text);
    // two grids -> two templates named by size and a hash of the index values
    assert_eq!(text.matches("lu_table_template (\"del_1_4_3_").count(), 1);
    assert_eq!(text.matches("lu_table_template (\"del_1_2_2_").count(), 1);
    // the kit's inv_2 round-trips too
    let kit = std::fs::read_to_string(kit_tt()).unwrap();
    let inv = read_library_cells(&kit, &["sky130_fd_sc_hd__inv_2"]).unwrap();
    let w = write_library(&inv, &[]);
    assert_eq!(read_library(&w).unwrap(), inv);
}

#[test]
fn missing_header_attribute_is_named() {
    let text = write_library(&small_lib(), &[]);
    for attr in [
        "time_unit",
        "voltage_unit",
        "current_unit",
        "pulling_resistance_unit",
        "leakage_power_unit",
        "capacitive_load_unit",
        "input_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "nom_process",
        "nom_voltage",
        "nom_temperature",
        "default_operating_conditions",
        "default_max_transition",
    ] {
        let cut: String = text
            .lines()
            .filter(|l| !l.trim_start().starts_with(&format!("{} ", attr)))
            .map(|l| format!("{}\n", l))
            .collect();
        assert_ne!(cut, text, "{attr} not written");
        let e = read_library(&cut).unwrap_err();
        assert_eq!(e.code, 502, "{e}");
        assert!(e.msg.contains(&format!("missing {attr}")) && e.msg.contains("line 1:"), "{e}");
    }
    // and inside a cell: the error points at the cell's line
    let cut = text.replacen("        area : 3.7536;\n", "", 1);
    let e = read_library(&cut).unwrap_err();
    let line = cut.lines().position(|l| l.contains("cell (\"mc_inv_1\")")).unwrap() + 1;
    assert!(e.msg.contains(&format!("line {line}:")) && e.msg.contains("missing area"), "{e}");
}

#[test]
fn syntax_tolerance_and_errors() {
    let src = "/* head */ library (x) {\n  // line comment\n  time_unit : \"1ns\"\n  delay_model : table_lookup\n  \
               define(a, library, string);\n  g () { values(\"1, 2\", \\\n   \"3, 4\"); }\n}\n";
    let ast = parse(src).unwrap();
    let r = &ast.root;
    assert_eq!(r.simple("time_unit").unwrap().value.text, "1ns");
    assert_eq!(r.simple("delay_model").unwrap().value.text, "table_lookup");
    assert_eq!(r.complex("define").unwrap().args.len(), 3);
    let v = r.group("g").unwrap().complex("values").unwrap();
    assert_eq!(v.args.iter().map(|a| a.text).collect::<Vec<_>>(), ["1, 2", "3, 4"]);
    assert_eq!(ast.line(v.tail), 6);

    let e = parse("library (x) {\n  a : 1;\n  b ( 1, ;\n}\n").unwrap_err();
    assert_eq!(e.code, 501);
    assert!(e.msg.contains("line 3"), "{e}");
    let e = parse("library (x) {\n  a : 1;\n").unwrap_err();
    assert_eq!(e.code, 501, "{e}");
}

fn write_small(name: &str) -> (PathBuf, Library) {
    let lib = small_lib();
    let path = scratch(name);
    std::fs::write(&path, write_library(&lib, &notes())).unwrap();
    (path, lib)
}

#[test]
fn opensta_reads_written_library() {
    let (path, lib) = write_small("sta.lib");
    let tcl = scratch("read.tcl");
    std::fs::write(
        &tcl,
        format!(
            "read_liberty {}\n\
             puts \"cap [get_property [get_lib_pins {n}/mc_inv_1/A] capacitance]\"\n\
             puts \"area [get_property [get_lib_cells {n}/mc_nand2_1] area]\"\n\
             report_lib_cell {n}/mc_nand2_1\n",
            path.display(),
            n = lib.name
        ),
    )
    .unwrap();
    let out = Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&tcl).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{text}");
    assert!(!text.contains("Warning") && !text.contains("Error"), "{text}");
    // OpenSTA reports a pin's capacitance as the larger of rise/fall
    let a = lib.cell("mc_inv_1").unwrap().pin("A").unwrap();
    let cap: f64 = text.lines().find_map(|l| l.strip_prefix("cap ")).unwrap().trim().parse().unwrap();
    let f = STA_PROPERTY.figure("liberty_rw.cap", cap, a.rise_capacitance.unwrap(), "OpenSTA's A capacitance");
    assert!(f.met(), "{}\n{text}", f.line());
    let area: f64 = text.lines().find_map(|l| l.strip_prefix("area ")).unwrap().trim().parse().unwrap();
    let f = STA_PROPERTY.figure("liberty_rw.area", area, 3.7536, "OpenSTA's mc_nand2_1 area");
    assert!(f.met(), "{}\n{text}", f.line());
    assert!(text.contains("B -> Y"), "{text}");
}

#[test]
fn yosys_reads_written_library() {
    let (path, _) = write_small("yosys.lib");
    let tmp = meltcalc::verify::ShortTmp::new().unwrap();
    let out = Command::new("yosys")
        .env("TMPDIR", tmp.as_str())
        .args(["-q", "-e", ".*", "-p"])
        .arg(format!("read_liberty -lib {}", path.display()))
        .output()
        .unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{text}");
}

#[test]
fn check_rejects_function_on_unknown_pin() {
    let mut lib = small_lib();
    check_library(&lib).unwrap();
    // as a kit flop read without its internal pin: Q = "IQ" would crash OpenSTA
    lib.cells[0].pins[1].function = Some("IQ".into());
    let e = check_library(&lib).unwrap_err();
    assert_eq!(e.code, 601);
    assert!(e.msg.contains("IQ"), "{e}");
    let kit = std::fs::read_to_string(kit_tt()).unwrap();
    let dff = read_library_cells(&kit, &["sky130_fd_sc_hd__dfxtp_1"]).unwrap();
    assert!(check_library(&dff).is_err());
}

/// Voltage groups with notes: written after the header and before the templates, each note a
/// comment line that cannot close early; the pin attributes right after `direction`; read back
/// without the notes and bit for bit; and write -> read -> write a fixed point.
#[test]
fn voltage_groups_written_where_and_read_back() {
    let mut lib = small_lib();
    lib.input_voltages[0].note = Some("invented levels */ not measured\nsecond line".into());
    lib.output_voltages[0].note = Some("invented output levels".into());
    // a group no pin names is written and read as well
    lib.input_voltages.push(input_voltage("spare"));
    check_library(&lib).unwrap();
    let text = write_library(&lib, &notes());
    let lines: Vec<&str> = text.lines().collect();
    let at = |want: &str| lines.iter().position(|l| *l == want).unwrap_or_else(|| panic!("no line `{want}`\n{text}"));
    let (vin, vout) = (at("    input_voltage (\"mc_inv_1_A\") {"), at("    output_voltage (\"mc_inv_1_Y\") {"));
    assert_eq!(lines[vin - 1], "    /* invented levels * / not measured second line */");
    assert_eq!(lines[vout - 1], "    /* invented output levels */");
    assert_eq!(
        &lines[vin + 1..vin + 6],
        ["        vil : 0.6;", "        vih : 1.2;", "        vimin : -0.3;", "        vimax : 2.1;", "    }"]
    );
    assert_eq!(lines[vout + 3], "        vomin : 0.0;");
    let last_header = lines.iter().rposition(|l| l.starts_with("    voltage_map (")).unwrap();
    let first_template = lines.iter().position(|l| l.starts_with("    lu_table_template (")).unwrap();
    assert!(last_header < vin && vin < at("    input_voltage (\"spare\") {") && vout < first_template, "{text}");
    let dir = |pin: &str| at(&format!("        pin (\"{pin}\") {{")) + 1;
    assert_eq!(lines[dir("A") + 1], "            input_voltage : \"mc_inv_1_A\";");
    assert_eq!(lines[dir("Y") + 1], "            output_voltage : \"mc_inv_1_Y\";");
    assert_eq!(text.matches("input_voltage : ").count(), 1);

    let back = read_library(&text).unwrap();
    let mut want = lib.clone();
    want.input_voltages.iter_mut().for_each(|v| v.note = None);
    want.output_voltages.iter_mut().for_each(|v| v.note = None);
    assert_eq!(back, want);
    let again = write_library(&back, &notes());
    assert_eq!(read_library(&again).unwrap(), back);
    assert_eq!(write_library(&read_library(&again).unwrap(), &notes()), again);
    // only the two note lines differ
    let dropped: Vec<&str> = text.lines().filter(|l| !again.lines().any(|a| a == *l)).collect();
    assert_eq!(dropped, [lines[vin - 1], lines[vout - 1]]);
}

#[test]
fn voltage_group_levels_are_checked_when_read() {
    let text = write_library(&small_lib(), &[]);
    let line = |t: &str, want: &str| t.lines().position(|l| l.trim() == want).unwrap() + 1;
    for (attr, value) in [("vil", "0.6"), ("vimax", "2.1"), ("voh", "1.7666666666666666"), ("vomin", "0.0")] {
        let was = format!("{attr} : {value};");
        assert!(text.contains(&was), "{was} not written");
        for bad in ["nan", "inf", "-inf"] {
            let cut = text.replacen(&was, &format!("{attr} : {bad};"), 1);
            let e = read_library(&cut).unwrap_err();
            assert_eq!(e.code, 510, "{e}");
            assert!(e.msg.starts_with(&format!("liberty line {}: ", line(&cut, &format!("{attr} : {bad};")))), "{e}");
        }
        let cut = text.replacen(&was, "", 1);
        let e = read_library(&cut).unwrap_err();
        assert_eq!(e.code, 502, "{e}");
        assert!(e.msg.contains(&format!("missing {attr}")), "{e}");
    }
}

#[test]
fn check_rejects_bad_voltage_groups() {
    let refused = |lib: &Library, what: &str| {
        let e = check_library(lib).unwrap_err();
        assert_eq!(e.code, 605, "{e}");
        assert!(e.msg.contains(what), "want `{what}`: {e}");
    };
    let lib = small_lib();
    let mut l = lib.clone();
    l.cells[1].pins[0].input_voltage = Some("nowhere".into());
    refused(&l, "cell mc_nand2_1 pin A: input_voltage \"nowhere\" is not in the library");
    // a name held only by the other kind of group
    let mut l = lib.clone();
    l.cells[0].pins[1].output_voltage = Some("mc_inv_1_A".into());
    refused(&l, "output_voltage \"mc_inv_1_A\" is not in the library");
    for (k, x) in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY].into_iter().enumerate() {
        let mut l = lib.clone();
        match k {
            0 => l.input_voltages[0].vimin = x,
            1 => l.output_voltages[0].voh = x,
            _ => l.input_voltages[0].vil = x,
        }
        refused(&l, "every level must be finite");
    }
    let mut l = lib.clone();
    l.input_voltages[0].vil = 1.3;
    refused(&l, "input_voltage \"mc_inv_1_A\": vil 1.3 is above vih 1.2");
    let mut l = lib.clone();
    l.output_voltages[0].vol = 1.8;
    refused(&l, "output_voltage \"mc_inv_1_Y\": vol 1.8 is above voh 1.7666666666666666");
    let mut l = lib.clone();
    l.input_voltages.push(input_voltage("mc_inv_1_A"));
    refused(&l, "input_voltage \"mc_inv_1_A\" is defined twice");
    // equal low and high levels are allowed; so is one name for an input and an output group
    let mut l = lib.clone();
    l.input_voltages[0].vil = l.input_voltages[0].vih;
    l.output_voltages.push(output_voltage("mc_inv_1_A"));
    check_library(&l).unwrap();
}
