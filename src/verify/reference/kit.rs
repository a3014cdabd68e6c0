//! What the reference decks read from the kit, read again here with a reader of their own
//! (not `liberty::read`): the library header's thresholds, derate, nominal supply and
//! temperature and voltage_map; the order of a cell's subckt ports; where the full combined
//! model library and the cell netlists are.

use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use std::path::PathBuf;

/// The kit Liberty header as the reference decks need it.
#[derive(Debug, Clone, PartialEq)]
pub struct KitHeader {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    /// `voltage_map` of the header: supply pin name and its voltage.
    pub voltage_map: Vec<(String, f64)>,
}

/// The library-level text of a Liberty file: everything before its first `cell (`.
fn header_text(text: &str) -> &str {
    let end = text.find("\n    cell (").or_else(|| text.find("cell (")).unwrap_or(text.len());
    &text[..end]
}

/// `name : value ;` at library level, as a number (quotes allowed).
fn simple(head: &str, name: &str) -> Result<f64> {
    for l in head.lines() {
        let t = l.trim();
        let Some(rest) = t.strip_prefix(name) else { continue };
        let Some(v) = rest.trim_start().strip_prefix(':') else { continue };
        let v = v.trim().trim_end_matches(';').trim().trim_matches('"');
        return v.parse::<f64>().map_err(|_| err!(760, "kit header: {name} is not a number: {v}"));
    }
    Err(err!(760, "kit header: no {name}"))
}

impl KitHeader {
    pub fn parse(liberty_text: &str) -> Result<KitHeader> {
        let h = header_text(liberty_text);
        let mut voltage_map = Vec::new();
        for l in h.lines() {
            let t = l.trim();
            if let Some(args) = t.strip_prefix("voltage_map").map(str::trim_start).and_then(|r| r.strip_prefix('(')) {
                let args = args.split(')').next().unwrap_or("");
                let (n, v) = args.split_once(',').ok_or_else(|| err!(760, "kit header: bad voltage_map {t}"))?;
                let v = v.trim().parse::<f64>().map_err(|_| err!(760, "kit header: bad voltage_map {t}"))?;
                voltage_map.push((n.trim().trim_matches('"').to_string(), v));
            }
        }
        if voltage_map.is_empty() {
            return Err(err!(760, "kit header: no voltage_map"));
        }
        Ok(KitHeader {
            input_threshold_pct_rise: simple(h, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: simple(h, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: simple(h, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: simple(h, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: simple(h, "slew_lower_threshold_pct_rise")?,
            slew_upper_threshold_pct_rise: simple(h, "slew_upper_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: simple(h, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_fall: simple(h, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: simple(h, "slew_derate_from_library")?,
            nom_voltage: simple(h, "nom_voltage")?,
            nom_temperature: simple(h, "nom_temperature")?,
            voltage_map,
        })
    }

    /// From the kit's shipped Liberty at meltcalc's corner.
    pub fn read(kit: &Kit) -> Result<KitHeader> {
        let p = kit.liberty();
        let text = std::fs::read_to_string(&p).map_err(|e| err!(760, "{}: {e}", p.display()))?;
        KitHeader::parse(&text)
    }

    /// The voltage of a supply pin, if the header maps it.
    pub fn supply(&self, pin: &str) -> Option<f64> {
        self.voltage_map.iter().find(|(n, _)| n == pin).map(|(_, v)| *v)
    }
}

/// The port order of `cell`'s subckt in the kit netlist (`.subckt NAME p1 p2 ...`, with `+`
/// continuation lines).
pub fn subckt_ports(netlist_text: &str, cell: &str) -> Result<Vec<String>> {
    let mut lines = netlist_text.lines();
    while let Some(l) = lines.next() {
        let mut t = l.split_whitespace();
        if !(t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && t.next() == Some(cell)) {
            continue;
        }
        let mut ports: Vec<String> = t.map(String::from).collect();
        for c in lines.by_ref() {
            match c.trim_start().strip_prefix('+') {
                Some(more) => ports.extend(more.split_whitespace().map(String::from)),
                None => break,
            }
        }
        return Ok(ports);
    }
    Err(err!(761, "kit netlist: no subckt {cell}"))
}

/// The kit's cell netlists (included whole by the reference decks).
pub fn cells_spice(kit: &Kit) -> PathBuf {
    kit.cells_spice()
}

/// The kit's full combined model library (never the pruned copy).
pub fn full_models(kit: &Kit) -> PathBuf {
    kit.models_lib()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn header_and_ports_are_read() {
        let lib = "library (x) {\n  voltage_map(\"VPWR\", 1.8);\n  voltage_map(\"VGND\", 0.0);\n  \
                   input_threshold_pct_fall : 50.0;\n  input_threshold_pct_rise : 50.0;\n  nom_temperature : 25.0;\n  \
                   nom_voltage : 1.8;\n  output_threshold_pct_fall : 50.0;\n  output_threshold_pct_rise : 50.0;\n  \
                   slew_derate_from_library : 1.0;\n  slew_lower_threshold_pct_fall : 20.0;\n  \
                   slew_lower_threshold_pct_rise : 20.0;\n  slew_upper_threshold_pct_fall :  80.0;\n  \
                   slew_upper_threshold_pct_rise :  80.0;\n    cell (\"c\") {\n  nom_voltage : 9;\n  }\n}\n";
        let h = KitHeader::parse(lib).unwrap();
        assert_eq!(h.nom_voltage, 1.8);
        assert_eq!(h.slew_upper_threshold_pct_fall, 80.0);
        assert_eq!(h.supply("VPWR"), Some(1.8));
        assert_eq!(h.supply("VGND"), Some(0.0));
        assert_eq!(KitHeader::parse("library (x) {\n}\n").unwrap_err().code, 760);
        let net = ".subckt a X Y\n.ends\n.subckt c A VGND\n+ VPWR Y\nX0 Y A VGND VGND n\n.ends\n";
        assert_eq!(subckt_ports(net, "c").unwrap(), ["A", "VGND", "VPWR", "Y"]);
        assert_eq!(subckt_ports(net, "d").unwrap_err().code, 761);
    }
}
