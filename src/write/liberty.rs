//! `model::Library` -> NLDM Liberty text that OpenSTA and Yosys read.
//! Numbers are printed with Rust's shortest round-trip form (plain decimal, never an
//! exponent), so reading the text back gives the model's f64 values bit for bit and
//! write -> read -> write is a fixed point; no quantisation step is needed.

use std::fmt::Write;

use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Header, Library, Pin, Timing};

/// Liberty text of `lib`; `notes` become a /* */ comment block at the top.
pub fn write_library(lib: &Library, notes: &[String]) -> String {
    let mut o = String::new();
    if !notes.is_empty() {
        o.push_str("/*\n");
        for n in notes {
            // a note must not close the comment early
            let _ = writeln!(o, " * {}", n.replace("*/", "* /"));
        }
        o.push_str(" */\n");
    }
    let _ = writeln!(o, "library (\"{}\") {{", lib.name);
    header(&mut o, &lib.header);
    voltage_groups(&mut o, lib);
    for t in grids(lib) {
        let _ = writeln!(o, "    lu_table_template (\"{}\") {{", template_name(t));
        o.push_str("        variable_1 : input_net_transition;\n");
        o.push_str("        variable_2 : total_output_net_capacitance;\n");
        let _ = writeln!(o, "        index_1 (\"{}\");", list(&t.index_1));
        let _ = writeln!(o, "        index_2 (\"{}\");", list(&t.index_2));
        o.push_str("    }\n");
    }
    for c in &lib.cells {
        cell(&mut o, c);
    }
    o.push_str("}\n");
    o
}

/// Checks a library before it is written: every `function` and `related_pin` must name a pin
/// of its cell. OpenSTA segfaults on a function naming an unknown port (e.g. a flop's `IQ`,
/// whose internal pin and ff group the model does not hold), so such a cell must not be written.
/// OpenSTA reads voltage groups with no message at all, so they are checked here too (605).
pub fn check_library(lib: &Library) -> Result<()> {
    for c in &lib.cells {
        let known = |n: &str| c.pins.iter().any(|p| p.name == n);
        for p in &c.pins {
            let names = p.function.as_deref().map(function_names).unwrap_or_default();
            if let Some(bad) = names.iter().find(|n| !known(n)) {
                return Err(err!(601, "cell {} pin {}: function names unknown pin {}", c.name, p.name, bad));
            }
            if let Some(t) = p.timing.iter().find(|t| !known(&t.related_pin)) {
                return Err(err!(
                    601,
                    "cell {} pin {}: timing related_pin {} is not a pin",
                    c.name,
                    p.name,
                    t.related_pin
                ));
            }
        }
    }
    check_voltages(lib)
}

/// 605: every voltage group a pin names must be in the library, once, with finite levels and
/// low <= high (a swapped pair would read as an input that switches above its high level).
fn check_voltages(lib: &Library) -> Result<()> {
    let inputs = lib.input_voltages.iter().map(|v| ("input_voltage", &v.name, [v.vil, v.vih, v.vimin, v.vimax]));
    let outputs = lib.output_voltages.iter().map(|v| ("output_voltage", &v.name, [v.vol, v.voh, v.vomin, v.vomax]));
    let groups: Vec<(&str, &String, [f64; 4])> = inputs.chain(outputs).collect();
    for (k, (kind, name, v)) in groups.iter().enumerate() {
        if groups[..k].iter().any(|(kd, n, _)| kd == kind && n == name) {
            return Err(err!(605, "{kind} \"{name}\" is defined twice"));
        }
        if let Some(x) = v.iter().find(|x| !x.is_finite()) {
            return Err(err!(605, "{kind} \"{name}\": a level is {x}; every level must be finite"));
        }
        if v[0] > v[1] {
            let (lo, hi) = if *kind == "input_voltage" { ("vil", "vih") } else { ("vol", "voh") };
            return Err(err!(605, "{kind} \"{name}\": {lo} {} is above {hi} {}", num(v[0]), num(v[1])));
        }
    }
    for c in &lib.cells {
        for p in &c.pins {
            for (kind, want) in [("input_voltage", &p.input_voltage), ("output_voltage", &p.output_voltage)] {
                let Some(want) = want else { continue };
                if !groups.iter().any(|(kd, n, _)| *kd == kind && *n == want) {
                    return Err(err!(605, "cell {} pin {}: {kind} \"{want}\" is not in the library", c.name, p.name));
                }
            }
        }
    }
    Ok(())
}

/// Pin names in a Liberty function: operators are ! ' & * | + ^ ( ) and blanks; 0/1 are constants.
fn function_names(f: &str) -> Vec<&str> {
    f.split(|c: char| "!'&*|+^()".contains(c) || c.is_whitespace())
        .filter(|t| !t.is_empty() && *t != "0" && *t != "1")
        .collect()
}

/// Plain decimal that parses back to exactly `x`; integral values keep a ".0".
pub fn num(x: f64) -> String {
    let s = format!("{}", x);
    if x.is_finite() && !s.contains('.') { s + ".0" } else { s }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|&x| num(x)).collect::<Vec<_>>().join(", ")
}

/// One template per distinct grid, named by its size and a hash of its index values: files
/// that are read together (OpenSTA, Yosys/ABC merging the eight cells) may each define a
/// template, and a name must mean the same grid in all of them.
fn template_name(t: &Table) -> String {
    use sha2::{Digest, Sha256};
    let h = Sha256::digest(format!("{}|{}", list(&t.index_1), list(&t.index_2)).as_bytes());
    format!("del_1_{}_{}_{}", t.index_1.len(), t.index_2.len(), crate::kit::models::hex(&h[..4]))
}

fn tables(lib: &Library) -> impl Iterator<Item = &Table> {
    lib.cells
        .iter()
        .flat_map(|c| &c.pins)
        .flat_map(|p| &p.timing)
        .flat_map(|t| [&t.cell_rise, &t.cell_fall, &t.rise_transition, &t.fall_transition])
}

/// Distinct grids in order of first use; one template each.
fn grids(lib: &Library) -> Vec<&Table> {
    let mut out: Vec<&Table> = Vec::new();
    for t in tables(lib) {
        if !out.iter().any(|g| g.index_1 == t.index_1 && g.index_2 == t.index_2) {
            out.push(t);
        }
    }
    out
}

fn header(o: &mut String, h: &Header) {
    let u = &h.units;
    let t = &h.thresholds;
    o.push_str("    technology (\"cmos\");\n    delay_model : table_lookup;\n");
    for (k, v) in [
        ("time_unit", &u.time_unit),
        ("voltage_unit", &u.voltage_unit),
        ("current_unit", &u.current_unit),
        ("pulling_resistance_unit", &u.pulling_resistance_unit),
        ("leakage_power_unit", &u.leakage_power_unit),
    ] {
        let _ = writeln!(o, "    {} : \"{}\";", k, v);
    }
    let _ =
        writeln!(o, "    capacitive_load_unit ({}, \"{}\");", num(u.capacitive_load_unit.0), u.capacitive_load_unit.1);
    for (k, v) in [
        ("input_threshold_pct_rise", t.input_threshold_pct_rise),
        ("input_threshold_pct_fall", t.input_threshold_pct_fall),
        ("output_threshold_pct_rise", t.output_threshold_pct_rise),
        ("output_threshold_pct_fall", t.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", t.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", t.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", t.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", t.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", t.slew_derate_from_library),
        ("nom_process", h.nom_process),
        ("nom_voltage", h.nom_voltage),
        ("nom_temperature", h.nom_temperature),
        ("default_max_transition", h.default_max_transition),
    ] {
        let _ = writeln!(o, "    {} : {};", k, num(v));
    }
    let _ = writeln!(o, "    operating_conditions (\"{}\") {{", h.operating_conditions);
    let _ = writeln!(o, "        process : {};", num(h.nom_process));
    let _ = writeln!(o, "        voltage : {};", num(h.nom_voltage));
    let _ = writeln!(o, "        temperature : {};", num(h.nom_temperature));
    o.push_str("    }\n");
    let _ = writeln!(o, "    default_operating_conditions : \"{}\";", h.operating_conditions);
    for (n, v) in &h.voltage_map {
        let _ = writeln!(o, "    voltage_map (\"{}\", {});", n, num(*v));
    }
}

/// The library's input_voltage then output_voltage groups, each after its note as a comment.
fn voltage_groups(o: &mut String, lib: &Library) {
    let inputs = lib.input_voltages.iter().map(|v| {
        ("input_voltage", &v.name, &v.note, [("vil", v.vil), ("vih", v.vih), ("vimin", v.vimin), ("vimax", v.vimax)])
    });
    let outputs = lib.output_voltages.iter().map(|v| {
        ("output_voltage", &v.name, &v.note, [("vol", v.vol), ("voh", v.voh), ("vomin", v.vomin), ("vomax", v.vomax)])
    });
    for (kind, name, note, levels) in inputs.chain(outputs) {
        if let Some(n) = note {
            // one comment line: a note must not close the comment early or break the line
            let _ = writeln!(o, "    /* {} */", n.replace("*/", "* /").replace(['\n', '\r'], " "));
        }
        let _ = writeln!(o, "    {kind} (\"{name}\") {{");
        for (k, v) in levels {
            let _ = writeln!(o, "        {k} : {};", num(v));
        }
        o.push_str("    }\n");
    }
}

fn cell(o: &mut String, c: &Cell) {
    let _ = writeln!(o, "    cell (\"{}\") {{", c.name);
    let _ = writeln!(o, "        area : {};", num(c.area));
    if let Some(f) = &c.cell_footprint {
        let _ = writeln!(o, "        cell_footprint : \"{}\";", f);
    }
    for p in &c.pg_pins {
        let _ = writeln!(o, "        pg_pin (\"{}\") {{", p.name);
        let _ = writeln!(o, "            pg_type : \"{}\";", p.pg_type);
        let _ = writeln!(o, "            voltage_name : \"{}\";", p.voltage_name);
        if let Some(b) = &p.related_bias_pin {
            let _ = writeln!(o, "            related_bias_pin : \"{}\";", b);
        }
        if let Some(x) = &p.physical_connection {
            let _ = writeln!(o, "            physical_connection : \"{}\";", x);
        }
        o.push_str("        }\n");
    }
    for p in &c.pins {
        pin(o, p);
    }
    o.push_str("    }\n");
}

fn pin(o: &mut String, p: &Pin) {
    let _ = writeln!(o, "        pin (\"{}\") {{", p.name);
    let _ = writeln!(o, "            direction : \"{}\";", p.direction.liberty());
    for (k, v) in [("input_voltage", &p.input_voltage), ("output_voltage", &p.output_voltage)] {
        if let Some(v) = v {
            let _ = writeln!(o, "            {k} : \"{v}\";");
        }
    }
    for (k, v) in [
        ("capacitance", p.capacitance),
        ("rise_capacitance", p.rise_capacitance),
        ("fall_capacitance", p.fall_capacitance),
        ("max_transition", p.max_transition),
        ("max_capacitance", p.max_capacitance),
    ] {
        if let Some(v) = v {
            let _ = writeln!(o, "            {} : {};", k, num(v));
        }
    }
    for (k, v) in [
        ("function", &p.function),
        ("related_power_pin", &p.related_power_pin),
        ("related_ground_pin", &p.related_ground_pin),
    ] {
        if let Some(v) = v {
            let _ = writeln!(o, "            {} : \"{}\";", k, v);
        }
    }
    for t in &p.timing {
        timing(o, t);
    }
    o.push_str("        }\n");
}

fn timing(o: &mut String, t: &Timing) {
    o.push_str("            timing () {\n");
    let _ = writeln!(o, "                related_pin : \"{}\";", t.related_pin);
    let _ = writeln!(o, "                timing_sense : \"{}\";", t.timing_sense.liberty());
    let _ = writeln!(o, "                timing_type : \"{}\";", t.timing_type);
    if let Some(w) = &t.when {
        let _ = writeln!(o, "                when : \"{}\";", w);
    }
    if let Some(s) = &t.sdf_cond {
        let _ = writeln!(o, "                sdf_cond : \"{}\";", s);
    }
    for (k, tab) in [
        ("cell_rise", &t.cell_rise),
        ("cell_fall", &t.cell_fall),
        ("rise_transition", &t.rise_transition),
        ("fall_transition", &t.fall_transition),
    ] {
        table(o, k, tab);
    }
    o.push_str("            }\n");
}

fn table(o: &mut String, name: &str, t: &Table) {
    let pad = "                    ";
    let _ = writeln!(o, "                {} (\"{}\") {{", name, template_name(t));
    let _ = writeln!(o, "{}index_1 (\"{}\");", pad, list(&t.index_1));
    let _ = writeln!(o, "{}index_2 (\"{}\");", pad, list(&t.index_2));
    let rows: Vec<String> =
        t.values.row_iter().map(|r| format!("\"{}\"", list(&r.iter().copied().collect::<Vec<_>>()))).collect();
    let _ = writeln!(o, "{}values ({});", pad, rows.join(&format!(", \\\n{}        ", pad)));
    o.push_str("                }\n");
}
