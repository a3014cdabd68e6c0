//! Liberty `input_voltage` / `output_voltage` groups and the tools that read meltcalc's files: the
//! committed samples, each pin's voltage group replaced by one with invented levels (these are
//! tool checks, not measurements), written again; meltcalc's reader gives back every value bit for bit, OpenSTA
//! reads every file with no Warning or Error, Yosys reads each file (`read_liberty -lib` and,
//! for the equivalence proof, `read_liberty`) under `-e '.*'`, and ABC maps a design onto the
//! eight fresh libraries with the result proven equivalent. The spec check against the kit
//! (which has no voltage groups) says the same of each sample with its measured groups, with
//! invented ones and with none.
mod common;
use common::*;
use meltcalc::liberty::model::{Direction, InputVoltage, Library, OutputVoltage, voltage_group_name};
use meltcalc::liberty::read_library_file;
use meltcalc::verify::readback;
use meltcalc::verify::spec::spec_text;
use meltcalc::verify::{sta_read_check, yosys_map_libs, yosys_map_outputs};
use meltcalc::write::liberty::{check_library, write_library};
use std::path::PathBuf;

/// The committed samples, sorted by file name.
fn samples() -> Vec<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(root().join("samples"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "lib"))
        .collect();
    v.sort();
    assert!(v.len() >= 9, "expected the eight fresh samples and damaged ones, found {v:?}");
    v
}

/// `lib` without voltage groups (the samples carry the measured ones).
fn without_voltages(mut lib: Library) -> Library {
    lib.input_voltages.clear();
    lib.output_voltages.clear();
    for p in lib.cells.iter_mut().flat_map(|c| c.pins.iter_mut()) {
        (p.input_voltage, p.output_voltage) = (None, None);
    }
    lib
}

/// `lib` with a voltage group per pin, in place of any it had: input_voltage on inputs,
/// output_voltage on outputs (both on an inout). The levels differ from pin to pin by a few mV,
/// so a group read back against the wrong pin shows.
fn with_voltages(lib: Library) -> Library {
    let mut lib = without_voltages(lib);
    let note = |k: &str| Some(format!("invented {k} levels for a tool check */ not measured"));
    for c in &mut lib.cells {
        for (k, p) in c.pins.iter_mut().enumerate() {
            let name = voltage_group_name(&c.name, &p.name);
            let d = k as f64 / 1000.0;
            if matches!(p.direction, Direction::Input | Direction::Inout) {
                let (vil, vih) = (0.7 + d, 1.0 + d);
                let v = InputVoltage { name: name.clone(), vil, vih, vimin: 0.0, vimax: 1.8, note: note("input") };
                lib.input_voltages.push(v);
                p.input_voltage = Some(name.clone());
            }
            if matches!(p.direction, Direction::Output | Direction::Inout) {
                let (vol, voh) = (0.1 + d, 1.7 - d);
                lib.output_voltages.push(OutputVoltage {
                    name: name.clone(),
                    vol,
                    voh,
                    vomin: 0.0,
                    vomax: 1.8,
                    note: note("output"),
                });
                p.output_voltage = Some(name);
            }
        }
    }
    lib
}

#[test]
fn tools_read_samples_with_voltage_groups() {
    let work = scratch("liberty_voltage");
    let libs_dir = work.join("libs");
    std::fs::create_dir_all(&libs_dir).unwrap();
    let mut written: Vec<(PathBuf, Library)> = Vec::new();
    for sample in samples() {
        let lib = with_voltages(read_library_file(&sample).unwrap());
        check_library(&lib).unwrap();
        let path = libs_dir.join(sample.file_name().unwrap());
        std::fs::write(&path, write_library(&lib, &["tool check: invented voltage groups".into()])).unwrap();
        // meltcalc's reader: every value as written (notes are comments, not read back)
        let mut want = lib.clone();
        want.input_voltages.iter_mut().for_each(|v| v.note = None);
        want.output_voltages.iter_mut().for_each(|v| v.note = None);
        assert_eq!(read_library_file(&path).unwrap(), want, "{}", path.display());
        let pins: usize = lib.cells.iter().map(|c| c.pins.len()).sum();
        println!(
            "{}: {} input_voltage and {} output_voltage groups for {pins} pins, read back equal",
            path.file_name().unwrap().to_string_lossy(),
            lib.input_voltages.len(),
            lib.output_voltages.len()
        );
        written.push((path, want));
    }

    // OpenSTA: all files in one run, no Warning or Error, and every pin's caps as written.
    let paths: Vec<PathBuf> = written.iter().map(|(p, _)| p.clone()).collect();
    let sta_cells = sta_read_check(&work.join("sta"), &paths).unwrap();
    let mut n = 0;
    for (_, lib) in &written {
        for cell in &lib.cells {
            for fig in readback::pin_caps(&sta_cells, cell, short(&cell.name)).unwrap() {
                check(&fig);
                n += 1;
            }
        }
    }
    println!(
        "OpenSTA read {} files, {} cells, no Warning or Error; {n} pin caps read back",
        paths.len(),
        sta_cells.len()
    );

    // Yosys, each file alone: `read_liberty -lib` for the mapping, `read_liberty` for the proof.
    for (k, (path, lib)) in written.iter().enumerate() {
        for cell in &lib.cells {
            let pins = |d: Direction| cell.pins.iter().filter(move |p| p.direction == d);
            let inputs: Vec<&str> = pins(Direction::Input).map(|p| p.name.as_str()).collect();
            let outputs: Vec<(&str, &str)> =
                pins(Direction::Output).map(|p| (p.name.as_str(), p.function.as_deref().unwrap())).collect();
            let r = yosys_map_outputs(&work.join(format!("yosys_{k}")), path, &cell.name, &inputs, &outputs).unwrap();
            println!("yosys {}: {:?} via {:?}, proven {}", short(&cell.name), r.cell_counts, r.mapper, r.proven);
            assert_eq!(r.cell_counts.get(&cell.name), Some(&1));
            assert!(r.proven);
        }
    }

    // ABC: the small design of tests/signoff_tools.rs onto the eight fresh libraries.
    let design = "module mix (a, b, c, d, s, y0, y1, y2, y3);\n\
                  input a, b, c, d, s;\n  output y0, y1, y2, y3;\n\
                  assign y0 = a & b & c;\n  assign y1 = a | b;\n  assign y2 = a ^ b ^ c;\n\
                  assign y3 = s ? (a & d) : (b | c);\nendmodule\n";
    let fresh: Vec<PathBuf> =
        paths.iter().filter(|p| !p.file_name().unwrap().to_string_lossy().contains("__obd_")).cloned().collect();
    assert_eq!(fresh.len(), 8, "{fresh:?}");
    let r = yosys_map_libs(&work.join("abc"), &fresh, design, "mix").unwrap();
    println!("ABC mapped onto {:?} (area {}), proven equivalent: {}", r.cell_counts, r.area, r.proven);
    assert!(r.proven);
    assert!(r.cell_counts.keys().all(|k| k.starts_with("sky130_fd_sc_hd__")));
    assert!(r.cell_counts.len() >= 3, "expected several of the eight cells, got {:?}", r.cell_counts);
    let merged = std::fs::read_to_string(work.join("abc/abc.lib")).unwrap();
    let groups = merged.matches("input_voltage (").count() + merged.matches("output_voltage (").count();
    let want: usize = written
        .iter()
        .filter(|(p, _)| fresh.contains(p))
        .map(|(_, l)| l.input_voltages.len() + l.output_voltages.len())
        .sum();
    assert_eq!(groups, want, "the merged library for ABC keeps every voltage group once");
}

/// The spec check compares header and pin limits with the kit's, whose cells name no voltage
/// groups: it finds the same mismatches in a sample with voltage groups as without.
#[test]
fn spec_check_ignores_voltage_groups() {
    let kit = std::fs::read_to_string(meltcalc::kit::Kit::locate().expect("kit").liberty()).unwrap();
    for sample in samples() {
        let lib = read_library_file(&sample).unwrap();
        assert!(!lib.input_voltages.is_empty() && !lib.output_voltages.is_empty(), "the samples carry groups");
        let measured = spec_text(&write_library(&lib, &[]), &kit).unwrap();
        let plain = spec_text(&write_library(&without_voltages(lib.clone()), &[]), &kit).unwrap();
        let with = spec_text(&write_library(&with_voltages(lib), &[]), &kit).unwrap();
        let name = sample.file_name().unwrap().to_string_lossy().into_owned();
        println!("{name}: {} spec mismatch(es) with and without voltage groups", plain.len());
        assert_eq!(with, plain, "{name}");
        assert_eq!(measured, plain, "{name}");
    }
}
