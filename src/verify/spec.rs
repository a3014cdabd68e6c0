//! Spec check: what a written library declares against the kit's tt header, and its corner
//! against the decks that made its numbers. These are equalities, not tolerances: every value
//! here is copied from the kit, so any difference is a mismatch (name, written, kit).
//!
//! Compared: units, the eight threshold percentages, slew_derate_from_library, nom_process /
//! nom_voltage / nom_temperature, the operating_conditions name, default_max_transition,
//! voltage_map and, per pin, the limits: an output (or inout) pin's max_transition and
//! max_capacitance equal the kit pin's, an input pin's max_transition equals the kit pin's.
//! The operating_conditions group's own process / voltage / temperature are not in the model
//! (`Header` holds only its name); [`spec_text`] reads them from both files' text.

use std::fmt;

use crate::err;
use crate::error::Result;
use crate::liberty::model::{Direction, Header, Library, Pin};
use crate::liberty::parse::parse;
use crate::liberty::read::read_library_present_cells;
use crate::liberty::read_library;
use crate::write::liberty::num;

/// One difference: what the written library says against what the kit says.
#[derive(Debug, Clone, PartialEq)]
pub struct Mismatch {
    pub name: String,
    pub written: String,
    pub kit: String,
}

impl fmt::Display for Mismatch {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: written {}, kit {}", self.name, self.written, self.kit)
    }
}

/// Collects mismatches; values are shown as the writer prints them, absent as "absent".
#[derive(Default)]
struct Diff(Vec<Mismatch>);

impl Diff {
    fn text(&mut self, name: impl Into<String>, written: &str, kit: &str) {
        if written != kit {
            self.0.push(Mismatch { name: name.into(), written: written.into(), kit: kit.into() });
        }
    }
    /// Exact: the written value is the kit's, copied and printed round-trip.
    fn num(&mut self, name: impl Into<String>, written: f64, kit: f64) {
        if written != kit || written.is_nan() {
            self.0.push(Mismatch { name: name.into(), written: num(written), kit: num(kit) });
        }
    }
    fn opt(&mut self, name: impl Into<String>, written: Option<f64>, kit: Option<f64>) {
        let show = |v: Option<f64>| v.map_or_else(|| "absent".to_string(), num);
        let same = match (written, kit) {
            (Some(w), Some(k)) => w == k,
            (None, None) => true,
            _ => false,
        };
        if !same {
            self.0.push(Mismatch { name: name.into(), written: show(written), kit: show(kit) });
        }
    }
}

/// Header fields: units, thresholds, derate, nom_*, operating_conditions name,
/// default_max_transition and voltage_map (by name, in any order).
pub fn header(written: &Header, kit: &Header) -> Vec<Mismatch> {
    let mut d = Diff::default();
    let (w, k) = (&written.units, &kit.units);
    for (n, a, b) in [
        ("time_unit", &w.time_unit, &k.time_unit),
        ("voltage_unit", &w.voltage_unit, &k.voltage_unit),
        ("current_unit", &w.current_unit, &k.current_unit),
        ("pulling_resistance_unit", &w.pulling_resistance_unit, &k.pulling_resistance_unit),
        ("leakage_power_unit", &w.leakage_power_unit, &k.leakage_power_unit),
    ] {
        d.text(n, a, b);
    }
    let cap = |c: &(f64, String)| format!("({}, \"{}\")", num(c.0), c.1);
    d.text("capacitive_load_unit", &cap(&w.capacitive_load_unit), &cap(&k.capacitive_load_unit));
    let (w, k) = (&written.thresholds, &kit.thresholds);
    for (n, a, b) in [
        ("input_threshold_pct_rise", w.input_threshold_pct_rise, k.input_threshold_pct_rise),
        ("input_threshold_pct_fall", w.input_threshold_pct_fall, k.input_threshold_pct_fall),
        ("output_threshold_pct_rise", w.output_threshold_pct_rise, k.output_threshold_pct_rise),
        ("output_threshold_pct_fall", w.output_threshold_pct_fall, k.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", w.slew_lower_threshold_pct_rise, k.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", w.slew_lower_threshold_pct_fall, k.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", w.slew_upper_threshold_pct_rise, k.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", w.slew_upper_threshold_pct_fall, k.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", w.slew_derate_from_library, k.slew_derate_from_library),
        ("nom_process", written.nom_process, kit.nom_process),
        ("nom_voltage", written.nom_voltage, kit.nom_voltage),
        ("nom_temperature", written.nom_temperature, kit.nom_temperature),
        ("default_max_transition", written.default_max_transition, kit.default_max_transition),
    ] {
        d.num(n, a, b);
    }
    d.text("operating_conditions", &written.operating_conditions, &kit.operating_conditions);
    let find = |m: &[(String, f64)], n: &str| m.iter().find(|(x, _)| x == n).map(|(_, v)| *v);
    for (n, v) in &kit.voltage_map {
        d.opt(format!("voltage_map.{n}"), find(&written.voltage_map, n), Some(*v));
    }
    for (n, v) in &written.voltage_map {
        if find(&kit.voltage_map, n).is_none() {
            d.opt(format!("voltage_map.{n}"), Some(*v), None);
        }
    }
    d.0
}

/// The kit cell a written cell comes from: a damaged copy is `<cell>__obd_<level>_<device>`
/// (see `deck::damaged`).
pub fn kit_cell_name(written: &str) -> &str {
    written.split("__obd_").next().unwrap_or(written)
}

fn is_pin(p: &Pin) -> bool {
    matches!(p.direction, Direction::Input | Direction::Output | Direction::Inout)
}

/// Per-pin limits of every written cell against its kit cell; a cell or pin on one side only
/// is a mismatch too.
pub fn pins(written: &Library, kit: &Library) -> Vec<Mismatch> {
    let mut d = Diff::default();
    for c in &written.cells {
        let Some(kc) = kit.cell(kit_cell_name(&c.name)) else {
            d.text(format!("{}.cell", c.name), "present", "absent");
            continue;
        };
        for p in c.pins.iter().filter(|p| is_pin(p)) {
            let at = |what: &str| format!("{}.{}.{what}", c.name, p.name);
            let Some(kp) = kc.pin(&p.name) else {
                d.text(at("pin"), "present", "absent");
                continue;
            };
            d.text(at("direction"), p.direction.liberty(), kp.direction.liberty());
            d.opt(at("max_transition"), p.max_transition, kp.max_transition);
            if p.direction != Direction::Input {
                d.opt(at("max_capacitance"), p.max_capacitance, kp.max_capacitance);
            }
        }
        for kp in kc.pins.iter().filter(|p| is_pin(p) && c.pin(&p.name).is_none()) {
            d.text(format!("{}.{}.pin", c.name, kp.name), "absent", "present");
        }
    }
    d.0
}

/// Header and pin limits of two models (no operating_conditions process/voltage/temperature:
/// see [`spec_text`]).
pub fn spec(written: &Library, kit: &Library) -> Vec<Mismatch> {
    let mut m = header(&written.header, &kit.header);
    m.extend(pins(written, kit));
    m
}

/// The default operating_conditions group as written in a file.
#[derive(Debug, Clone, PartialEq)]
pub struct OpConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

/// The operating_conditions group that `default_operating_conditions` names, from Liberty text.
pub fn operating_conditions(text: &str) -> Result<OpConditions> {
    let ast = parse(text)?;
    let root = &ast.root;
    let name = root
        .simple("default_operating_conditions")
        .map(|s| s.value.text)
        .ok_or_else(|| err!(730, "liberty: no default_operating_conditions"))?;
    let g = root
        .groups_named("operating_conditions")
        .find(|g| g.arg0() == Some(name))
        .ok_or_else(|| err!(730, "liberty: no operating_conditions group \"{name}\""))?;
    let get = |k: &str| -> Result<f64> {
        let s = g.simple(k).ok_or_else(|| err!(730, "operating_conditions \"{name}\": missing {k}"))?;
        s.value.text.trim().parse().map_err(|_| err!(730, "operating_conditions \"{name}\": {k} is not a number"))
    };
    Ok(OpConditions {
        name: name.to_string(),
        process: get("process")?,
        voltage: get("voltage")?,
        temperature: get("temperature")?,
    })
}

pub fn operating_conditions_spec(written: &OpConditions, kit: &OpConditions) -> Vec<Mismatch> {
    let mut d = Diff::default();
    d.text("operating_conditions", &written.name, &kit.name);
    d.num("operating_conditions.process", written.process, kit.process);
    d.num("operating_conditions.voltage", written.voltage, kit.voltage);
    d.num("operating_conditions.temperature", written.temperature, kit.temperature);
    d.0
}

/// Everything: a written library's text against the kit's tt Liberty text. Only the kit cells
/// the written cells come from are read.
pub fn spec_text(written_text: &str, kit_text: &str) -> Result<Vec<Mismatch>> {
    let written = read_library(written_text)?;
    let names: Vec<&str> = written.cells.iter().map(|c| kit_cell_name(&c.name)).collect();
    // a written cell the kit lacks is a mismatch (from `pins`), not a read error
    let kit = read_library_present_cells(kit_text, &names)?;
    let mut m = spec(&written, &kit);
    let (ow, ok) = (operating_conditions(written_text)?, operating_conditions(kit_text)?);
    // the name is compared by `header` already
    m.extend(operating_conditions_spec(&ow, &ok).into_iter().filter(|x| x.name != "operating_conditions"));
    Ok(m)
}

/// A corner as sky130 names it: "tt_025C_1v80" is model section tt, 25 C, 1.80 V;
/// "ff_n40C_1v95" is ff, -40 C, 1.95 V.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub section: String,
    pub temperature: f64,
    pub voltage: f64,
}

pub fn parse_corner(name: &str) -> Result<Corner> {
    let bad = || err!(731, "corner name \"{name}\" is not <section>_<[n]temp>C_<v>v<frac>, e.g. tt_025C_1v80");
    let mut parts = name.split('_');
    let (Some(section), Some(t), Some(v), None) = (parts.next(), parts.next(), parts.next(), parts.next()) else {
        return Err(bad());
    };
    let t = t.strip_suffix('C').ok_or_else(bad)?;
    let (sign, t) = match t.strip_prefix('n') {
        Some(rest) => (-1.0, rest),
        None => (1.0, t),
    };
    let (vi, vf) = v.split_once('v').ok_or_else(bad)?;
    let digits = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
    if section.is_empty() || !digits(t) || !digits(vi) || !digits(vf) {
        return Err(bad());
    }
    Ok(Corner {
        section: section.to_string(),
        temperature: sign * t.parse::<f64>().map_err(|_| bad())?,
        voltage: format!("{vi}.{vf}").parse().map_err(|_| bad())?,
    })
}

/// (model section, temperature) of a deck: its `.lib "<path>" <section>` and `.temp <t>`
/// lines. Every `.lib` line must name the same section and there must be exactly one `.temp`.
pub fn corner_of(deck: &str) -> Result<(String, f64)> {
    let mut section: Option<String> = None;
    let mut temp: Option<f64> = None;
    for line in deck.lines().map(str::trim) {
        let lower = line.to_ascii_lowercase();
        if let Some(rest) = lower.strip_prefix(".lib").filter(|r| r.starts_with(char::is_whitespace)) {
            // keep the section's case as written: cut the same length off the original line
            let rest = line[line.len() - rest.len()..].trim();
            let after_path = match rest.strip_prefix('"') {
                Some(q) => q.split_once('"').map(|(_, a)| a),
                None => rest.split_once(char::is_whitespace).map(|(_, a)| a),
            };
            let s = after_path
                .map(str::trim)
                .filter(|s| !s.is_empty() && !s.contains(char::is_whitespace))
                .ok_or_else(|| err!(732, "deck: `{line}` is not .lib \"<path>\" <section>"))?;
            match &section {
                Some(prev) if prev != s => {
                    return Err(err!(732, "deck: .lib sections {prev} and {s} in one deck"));
                }
                _ => section = Some(s.to_string()),
            }
        } else if let Some(rest) = lower.strip_prefix(".temp").filter(|r| r.starts_with(char::is_whitespace)) {
            let t: f64 = rest.trim().parse().map_err(|_| err!(732, "deck: `{line}` is not .temp <number>"))?;
            if temp.replace(t).is_some() {
                return Err(err!(732, "deck: more than one .temp"));
            }
        }
    }
    match (section, temp) {
        (Some(s), Some(t)) => Ok((s, t)),
        (None, _) => Err(err!(732, "deck has no .lib \"<path>\" <section> line")),
        (_, None) => Err(err!(732, "deck has no .temp line")),
    }
}

/// The supply of a deck: `Vpwr vpwr 0 <v>` (or `... DC <v>`).
pub fn vdd_of(deck: &str) -> Result<f64> {
    let mut found = None;
    for line in deck.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if t.len() >= 4 && t[0].eq_ignore_ascii_case("vpwr") && t[1].eq_ignore_ascii_case("vpwr") && t[2] == "0" {
            let v = match &t[3..] {
                [v] => *v,
                [dc, v] if dc.eq_ignore_ascii_case("dc") => *v,
                _ => return Err(err!(733, "deck: `{}` is not Vpwr vpwr 0 <v>", line.trim())),
            };
            let v: f64 = v.parse().map_err(|_| err!(733, "deck: `{}`: supply is not a number", line.trim()))?;
            if found.replace(v).is_some() {
                return Err(err!(733, "deck: more than one Vpwr source"));
            }
        }
    }
    found.ok_or_else(|| err!(733, "deck has no `Vpwr vpwr 0 <v>` source"))
}

/// The library's corner (its operating_conditions name) against the decks that made it: model
/// section, temperature and supply of every deck, and the library's own nom_temperature,
/// nom_voltage and name suffix. In each mismatch `written` is what the deck or library has and
/// `kit` what the corner name says. A deck without a corner or supply is an error.
pub fn corner_check(lib: &Library, decks: &[&str]) -> Result<Vec<Mismatch>> {
    let name = &lib.header.operating_conditions;
    let c = parse_corner(name)?;
    let mut d = Diff::default();
    d.text("corner.library_name", &suffix(&lib.name), &format!("__{name}"));
    d.num("corner.nom_temperature", lib.header.nom_temperature, c.temperature);
    d.num("corner.nom_voltage", lib.header.nom_voltage, c.voltage);
    for (k, deck) in decks.iter().enumerate() {
        let (section, temp) = corner_of(deck)?;
        d.text(format!("corner.deck{k}.section"), &section, &c.section);
        d.num(format!("corner.deck{k}.temp"), temp, c.temperature);
        d.num(format!("corner.deck{k}.vpwr"), vdd_of(deck)?, c.voltage);
    }
    Ok(d.0)
}

/// "__<corner>" at the end of a library name, or the whole name when it has no "__".
fn suffix(lib_name: &str) -> String {
    lib_name.rfind("__").map_or_else(|| lib_name.to_string(), |i| lib_name[i..].to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names() {
        let c = parse_corner("tt_025C_1v80").unwrap();
        assert_eq!(c, Corner { section: "tt".into(), temperature: 25.0, voltage: 1.8 });
        let c = parse_corner("ff_n40C_1v95").unwrap();
        assert_eq!((c.section.as_str(), c.temperature, c.voltage), ("ff", -40.0, 1.95));
        for bad in ["tt_025_1v80", "tt_025C_180", "tt_025C", "tt_xC_1v80", "_025C_1v80", "tt_025C_1v80_x"] {
            assert_eq!(parse_corner(bad).unwrap_err().code, 731, "{bad}");
        }
    }

    #[test]
    fn deck_corner_and_supply() {
        let deck = "* t\n.lib \"/x/models dir/m.lib.spice\" tt\n.temp 25\nVpwr vpwr 0 1.8\n.end\n";
        assert_eq!(corner_of(deck).unwrap(), ("tt".to_string(), 25.0));
        assert_eq!(vdd_of(deck).unwrap(), 1.8);
        assert_eq!(corner_of(".LIB /m.lib ss\n.TEMP -40\n").unwrap(), ("ss".to_string(), -40.0));
        assert_eq!(vdd_of("VPWR vpwr 0 DC 1.6\n").unwrap(), 1.6);
        for bad in
            [".temp 25\n", ".lib \"/m\" tt\n", ".lib \"/m\" tt\n.lib \"/m\" ff\n.temp 1\n", ".lib \"/m\"\n.temp 1\n"]
        {
            assert_eq!(corner_of(bad).unwrap_err().code, 732, "{bad}");
        }
        assert_eq!(vdd_of("Vin in 0 1.8\n").unwrap_err().code, 733);
        assert_eq!(vdd_of("Vpwr vpwr 0 1.8\nVpwr vpwr 0 1.8\n").unwrap_err().code, 733);
    }

    #[test]
    fn library_name_suffix() {
        assert_eq!(suffix("meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80"), "__tt_025C_1v80");
        assert_eq!(kit_cell_name("sky130_fd_sc_hd__inv_2__obd_p1_x0"), "sky130_fd_sc_hd__inv_2");
        assert_eq!(kit_cell_name("sky130_fd_sc_hd__inv_2"), "sky130_fd_sc_hd__inv_2");
    }
}
