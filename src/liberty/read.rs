//! Syntax tree -> `model::Library`. Every value the model holds must be in the file:
//! a missing attribute is an error naming it and the line of its group, never a default.
//! Groups meltcalc does not model (internal_power, leakage_power, wire_load, templates,
//! ff/latch, ...) are ignored, as are `internal` pins and non-combinational timing arcs
//! (constraints, clock edges, clear/preset, three-state), whose tables `Timing` cannot hold.
//!
//! Values are checked as they are read, each error naming the line: tables go through
//! `Table::new` (shape, finite values, strictly increasing axes: 509), and header numbers must
//! be finite, capacitances, limits and area also non-negative (510); the levels of the library's
//! `input_voltage` / `output_voltage` groups must be finite too (510; the notes written before
//! them are comments, not read). `str::parse::<f64>` accepts `nan` and `inf`, so "is a number"
//! alone would let them through.

use std::path::Path;

use nalgebra::DMatrix;

use super::ast::{Ast, Group, Simple};
use super::model::{
    Cell, Direction, Header, InputVoltage, Library, OutputVoltage, PgPin, Pin, Thresholds, Timing, TimingSense, Units,
};
use super::parse::parse;
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;

/// Read a whole library.
pub fn read_library(text: &str) -> Result<Library> {
    convert(&parse(text)?, None)
}

/// Read the header and only the named cells (in the file's order); a name not found is an error.
pub fn read_library_cells(text: &str, cells: &[&str]) -> Result<Library> {
    let lib = convert(&parse(text)?, Some(cells))?;
    if let Some(missing) = cells.iter().find(|c| lib.cell(c).is_none()) {
        return Err(err!(507, "liberty: cell \"{}\" not in library \"{}\"", missing, lib.name));
    }
    Ok(lib)
}

/// Read the header and those of the named cells the library has (in the file's order).
pub fn read_library_present_cells(text: &str, cells: &[&str]) -> Result<Library> {
    convert(&parse(text)?, Some(cells))
}

pub fn read_library_file(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).map_err(|e| err!(505, "cannot read {}: {}", path.display(), e))?;
    read_library(&text).map_err(|e| err!(e.code, "{}: {}", path.display(), e.msg))
}

/// Lookups on one group that report missing or malformed attributes with a line number.
struct At<'s, 'a> {
    ast: &'s Ast<'a>,
    g: &'s Group<'a>,
    what: String,
}

impl<'s, 'a> At<'s, 'a> {
    fn new(ast: &'s Ast<'a>, g: &'s Group<'a>, what: String) -> Self {
        At { ast, g, what }
    }
    fn sub(&self, g: &'s Group<'a>, what: String) -> Self {
        At { ast: self.ast, g, what: format!("{} {}", self.what, what) }
    }
    fn line(&self) -> usize {
        self.ast.line(self.g.tail)
    }
    fn missing(&self, name: &str) -> crate::Error {
        err!(502, "liberty line {}: {}: missing {}", self.line(), self.what, name)
    }
    fn simple(&self, name: &str) -> Result<&'s Simple<'a>> {
        self.g.simple(name).ok_or_else(|| self.missing(name))
    }
    fn str(&self, name: &str) -> Result<String> {
        Ok(self.simple(name)?.value.text.to_string())
    }
    fn opt_str(&self, name: &str) -> Option<String> {
        self.g.simple(name).map(|s| s.value.text.to_string())
    }
    fn number(&self, text: &str, name: &str, tail: usize) -> Result<f64> {
        text.trim().parse::<f64>().map_err(|_| {
            err!(503, "liberty line {}: {}: {} is not a number: `{}`", self.ast.line(tail), self.what, name, text)
        })
    }
    /// `v` if finite (and, with `non_negative`, >= 0), else 510.
    fn checked(&self, v: f64, name: &str, tail: usize, non_negative: bool) -> Result<f64> {
        if v.is_finite() && (!non_negative || v >= 0.0) {
            return Ok(v);
        }
        let want = if non_negative { "a finite number >= 0" } else { "a finite number" };
        Err(err!(510, "liberty line {}: {}: {} is {}; it must be {}", self.ast.line(tail), self.what, name, v, want))
    }
    /// A finite number.
    fn num(&self, name: &str) -> Result<f64> {
        let s = self.simple(name)?;
        self.checked(self.number(s.value.text, name, s.tail)?, name, s.tail, false)
    }
    /// A finite number >= 0, if present.
    fn opt_nonneg(&self, name: &str) -> Result<Option<f64>> {
        let Some(s) = self.g.simple(name) else { return Ok(None) };
        self.checked(self.number(s.value.text, name, s.tail)?, name, s.tail, true).map(Some)
    }
    fn nonneg(&self, name: &str) -> Result<f64> {
        self.opt_nonneg(name)?.ok_or_else(|| self.missing(name))
    }
    /// Numbers of a complex attribute such as index_1("0.01, 0.02"), one Vec per argument.
    fn lists(&self, name: &str) -> Result<Vec<Vec<f64>>> {
        let c = self.g.complex(name).ok_or_else(|| self.missing(name))?;
        let parse_arg = |a: &str| -> Result<Vec<f64>> {
            a.split(',').map(str::trim).filter(|t| !t.is_empty()).map(|t| self.number(t, name, c.tail)).collect()
        };
        c.args.iter().map(|a| parse_arg(a.text)).collect()
    }
    fn list(&self, name: &str) -> Result<Vec<f64>> {
        Ok(self.lists(name)?.concat())
    }
}

fn convert(ast: &Ast, only: Option<&[&str]>) -> Result<Library> {
    let root = &ast.root;
    if root.name != "library" {
        return Err(err!(504, "liberty line {}: top-level group is {}, not library", ast.line(root.tail), root.name));
    }
    let name = root.arg0().ok_or_else(|| err!(502, "liberty line {}: library has no name", ast.line(root.tail)))?;
    let at = At::new(ast, root, format!("library \"{}\"", name));
    let header = header(&at)?;
    let mut input_voltages = Vec::new();
    for g in root.groups_named("input_voltage") {
        let gname =
            g.arg0().ok_or_else(|| err!(502, "liberty line {}: input_voltage has no name", ast.line(g.tail)))?;
        let v = at.sub(g, format!("input_voltage \"{}\"", gname));
        input_voltages.push(InputVoltage {
            name: gname.to_string(),
            vil: v.num("vil")?,
            vih: v.num("vih")?,
            vimin: v.num("vimin")?,
            vimax: v.num("vimax")?,
            note: None,
        });
    }
    let mut output_voltages = Vec::new();
    for g in root.groups_named("output_voltage") {
        let gname =
            g.arg0().ok_or_else(|| err!(502, "liberty line {}: output_voltage has no name", ast.line(g.tail)))?;
        let v = at.sub(g, format!("output_voltage \"{}\"", gname));
        output_voltages.push(OutputVoltage {
            name: gname.to_string(),
            vol: v.num("vol")?,
            voh: v.num("voh")?,
            vomin: v.num("vomin")?,
            vomax: v.num("vomax")?,
            note: None,
        });
    }
    let mut cells = Vec::new();
    for g in root.groups_named("cell") {
        let cname = g.arg0().unwrap_or("");
        if only.is_none_or(|o| o.contains(&cname)) {
            cells.push(cell(&at.sub(g, format!("cell \"{}\"", cname)), cname)?);
        }
    }
    Ok(Library { name: name.to_string(), header, input_voltages, output_voltages, cells })
}

fn header(at: &At) -> Result<Header> {
    let cap = at.g.complex("capacitive_load_unit").ok_or_else(|| at.missing("capacitive_load_unit"))?;
    let capacitive_load_unit = match cap.args.as_slice() {
        [v, u] => {
            let scale = at.number(v.text, "capacitive_load_unit", cap.tail)?;
            (at.checked(scale, "capacitive_load_unit", cap.tail, true)?, u.text.to_string())
        }
        _ => return Err(err!(504, "liberty line {}: capacitive_load_unit needs (value, unit)", at.ast.line(cap.tail))),
    };
    let units = Units {
        time_unit: at.str("time_unit")?,
        voltage_unit: at.str("voltage_unit")?,
        current_unit: at.str("current_unit")?,
        pulling_resistance_unit: at.str("pulling_resistance_unit")?,
        leakage_power_unit: at.str("leakage_power_unit")?,
        capacitive_load_unit,
    };
    let thresholds = Thresholds {
        input_threshold_pct_rise: at.num("input_threshold_pct_rise")?,
        input_threshold_pct_fall: at.num("input_threshold_pct_fall")?,
        output_threshold_pct_rise: at.num("output_threshold_pct_rise")?,
        output_threshold_pct_fall: at.num("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: at.num("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: at.num("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: at.num("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: at.num("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: at.num("slew_derate_from_library")?,
    };
    let mut voltage_map = Vec::new();
    for c in at.g.complexes("voltage_map") {
        match c.args.as_slice() {
            [n, v] => {
                let volts = at.checked(at.number(v.text, "voltage_map", c.tail)?, "voltage_map", c.tail, false)?;
                voltage_map.push((n.text.to_string(), volts));
            }
            _ => return Err(err!(504, "liberty line {}: voltage_map needs (name, volts)", at.ast.line(c.tail))),
        }
    }
    Ok(Header {
        units,
        thresholds,
        nom_process: at.num("nom_process")?,
        nom_voltage: at.num("nom_voltage")?,
        nom_temperature: at.num("nom_temperature")?,
        operating_conditions: at.str("default_operating_conditions")?,
        voltage_map,
        default_max_transition: at.nonneg("default_max_transition")?,
    })
}

fn cell(at: &At, name: &str) -> Result<Cell> {
    let mut pg_pins = Vec::new();
    for g in at.g.groups_named("pg_pin") {
        let pat = at.sub(g, format!("pg_pin \"{}\"", g.arg0().unwrap_or("")));
        pg_pins.push(PgPin {
            name: g.arg0().ok_or_else(|| pat.missing("name"))?.to_string(),
            pg_type: pat.str("pg_type")?,
            voltage_name: pat.str("voltage_name")?,
            related_bias_pin: pat.opt_str("related_bias_pin"),
            physical_connection: pat.opt_str("physical_connection"),
        });
    }
    let mut pins = Vec::new();
    for g in at.g.groups_named("pin") {
        // pin (A, B) declares several pins with one body
        for n in &g.args {
            if let Some(p) = pin(&at.sub(g, format!("pin \"{}\"", n.text)), n.text)? {
                pins.push(p);
            }
        }
    }
    Ok(Cell {
        name: name.to_string(),
        area: at.nonneg("area")?,
        cell_footprint: at.opt_str("cell_footprint"),
        pg_pins,
        pins,
    })
}

/// None for `internal` pins, which only carry flop state timing.
fn pin(at: &At, name: &str) -> Result<Option<Pin>> {
    let direction = match at.simple("direction")?.value.text {
        "input" => Direction::Input,
        "output" => Direction::Output,
        "inout" => Direction::Inout,
        "internal" => return Ok(None),
        d => return Err(err!(504, "liberty line {}: {}: unknown direction {}", at.line(), at.what, d)),
    };
    let mut timing = Vec::new();
    for g in at.g.groups_named("timing") {
        let tat = at.sub(g, "timing".into());
        if tat.simple("timing_type")?.value.text == "combinational" {
            timing.push(arc(&tat)?);
        }
    }
    Ok(Some(Pin {
        name: name.to_string(),
        direction,
        capacitance: at.opt_nonneg("capacitance")?,
        rise_capacitance: at.opt_nonneg("rise_capacitance")?,
        fall_capacitance: at.opt_nonneg("fall_capacitance")?,
        max_transition: at.opt_nonneg("max_transition")?,
        max_capacitance: at.opt_nonneg("max_capacitance")?,
        function: at.opt_str("function"),
        related_power_pin: at.opt_str("related_power_pin"),
        related_ground_pin: at.opt_str("related_ground_pin"),
        input_voltage: at.opt_str("input_voltage"),
        output_voltage: at.opt_str("output_voltage"),
        timing,
    }))
}

fn arc(at: &At) -> Result<Timing> {
    let sense = at.simple("timing_sense")?.value.text;
    let timing_sense = TimingSense::from_liberty(sense)
        .ok_or_else(|| err!(504, "liberty line {}: {}: unknown timing_sense {}", at.line(), at.what, sense))?;
    let table = |name: &str| -> Result<Table> {
        let g = at.g.group(name).ok_or_else(|| at.missing(name))?;
        table(&at.sub(g, name.to_string()))
    };
    Ok(Timing {
        related_pin: at.str("related_pin")?,
        timing_sense,
        timing_type: at.str("timing_type")?,
        when: at.opt_str("when"),
        sdf_cond: at.opt_str("sdf_cond"),
        cell_rise: table("cell_rise")?,
        cell_fall: table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
    })
}

/// A 2-D table with its own index_1/index_2 (indices inherited from a template are not supported).
fn table(at: &At) -> Result<Table> {
    let index_1 = at.list("index_1")?;
    let index_2 = at.list("index_2")?;
    let rows = at.lists("values")?;
    if rows.len() != index_1.len() || rows.iter().any(|r| r.len() != index_2.len()) {
        return Err(err!(
            506,
            "liberty line {}: {}: values is not {} rows of {} (index_1 x index_2)",
            at.line(),
            at.what,
            index_1.len(),
            index_2.len()
        ));
    }
    let values = DMatrix::from_fn(index_1.len(), index_2.len(), |i, j| rows[i][j]);
    Table::new(index_1, index_2, values).map_err(|e| err!(509, "liberty line {}: {}: {}", at.line(), at.what, e.msg))
}
