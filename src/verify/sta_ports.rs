//! OpenSTA timing of a whole netlist, the reference for the delay calculator: arrival and slew at
//! every output port bit (rise/fall, min/max) from every input port starting at time 0, with
//! optional `set_case_analysis` on input ports, an SDF file and a `-from` port; plus the latest
//! (max) and earliest (min) path to each output port bit and edge as report_checks prints it,
//! stage by stage; and (`sta_pins`, scripts/sta/pins.tcl) the slew and arrival of every instance
//! output pin as get_property reads them.
//! Script: scripts/sta/ports.tcl. What OpenSTA does with constants, slews, min analysis, loads
//! and SDF is written down, with the experiments, in notes/opensta-dcalc.md.

use super::bound::STA_REPORT;
use super::sta::{abs, num, run_sta, tcl_list, tcl_word};
use super::tool::check_ident;
use crate::err;
use crate::error::Result;
use std::path::{Path, PathBuf};

const PORTS_TCL: &str = include_str!("../../scripts/sta/ports.tcl");
const PINS_TCL: &str = include_str!("../../scripts/sta/pins.tcl");

/// One OpenSTA run over a netlist. Times in ns, capacitances in pF.
#[derive(Debug, Clone, Copy)]
pub struct StaCase<'a> {
    pub libs: &'a [PathBuf],
    pub verilog: &'a Path,
    pub top: &'a str,
    /// set_input_transition on every input port (rise and fall, min and max).
    pub input_transition: f64,
    /// set_load on every output port.
    pub load: f64,
    /// set_case_analysis 0/1 on input ports; a bus bit is named `a[2]`.
    pub case: &'a [(String, bool)],
    /// read_sdf before timing.
    pub sdf: Option<&'a Path>,
    /// Only paths that start at this input port (report_checks -from); None: every input.
    pub from: Option<&'a str>,
}

impl<'a> StaCase<'a> {
    /// No constants, no SDF, every input.
    pub fn new(libs: &'a [PathBuf], verilog: &'a Path, top: &'a str, input_transition: f64, load: f64) -> Self {
        StaCase { libs, verilog, top, input_transition, load, case: &[], sdf: None, from: None }
    }
}

/// Arrival and slew at one output port bit for one edge and one analysis (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct PortTiming {
    pub port: String,
    pub rise: bool,
    /// true: latest (max) arrival; false: earliest (min).
    pub max: bool,
    pub arrival: f64,
    /// The port's slew for this edge and analysis. OpenSTA keeps one slew per pin, merged over
    /// every live arc into it, so with `from` it is not restricted to paths from that port.
    pub slew: f64,
}

/// One row of a report_checks path (ns, pF).
#[derive(Debug, Clone, PartialEq)]
pub struct StaPathPoint {
    /// `u1/x1/A`, or a port name (`a[0]`) for the first and last rows.
    pub pin: String,
    /// Cell name, or "in"/"out" for top-level ports.
    pub cell: String,
    pub rise: bool,
    /// Load on the net this pin drives (input ports and instance output pins only).
    pub cap: Option<f64>,
    pub slew: f64,
    /// Delay of the arc or wire ending at this pin.
    pub delay: f64,
    pub arrival: f64,
}

impl StaPathPoint {
    /// An instance output pin: the end of one stage.
    pub fn is_driver(&self) -> bool {
        self.cap.is_some() && self.cell != "in"
    }
}

/// The latest (max) or earliest (min) path to one output port bit for one output edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub port: String,
    pub rise: bool,
    pub max: bool,
    /// From the input port to the output port, every pin.
    pub points: Vec<StaPathPoint>,
}

impl StaPath {
    /// Arrival at the output port.
    pub fn arrival(&self) -> f64 {
        self.points.last().map_or(f64::NAN, |p| p.arrival)
    }

    /// The input port the path starts from.
    pub fn start(&self) -> &str {
        self.points.first().map_or("", |p| p.pin.as_str())
    }

    /// The instance output pins along the path, one per stage.
    pub fn stages(&self) -> Vec<&StaPathPoint> {
        self.points.iter().filter(|p| p.is_driver()).collect()
    }

    pub fn point(&self, pin: &str) -> Option<&StaPathPoint> {
        self.points.iter().find(|p| p.pin == pin)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaPorts {
    /// Output port bits in OpenSTA's order.
    pub ports: Vec<String>,
    pub timings: Vec<PortTiming>,
    /// Max and min paths; an edge no path reaches has none.
    pub paths: Vec<StaPath>,
}

impl StaPorts {
    pub fn timing(&self, port: &str, rise: bool, max: bool) -> Option<&PortTiming> {
        self.timings.iter().find(|t| t.port == port && t.rise == rise && t.max == max)
    }

    pub fn path(&self, port: &str, rise: bool, max: bool) -> Option<&StaPath> {
        self.paths.iter().find(|p| p.port == port && p.rise == rise && p.max == max)
    }
}

/// Every output port bit, rise/fall, min/max: the arrival and slew OpenSTA finds (edges no path
/// reaches are left out).
pub fn sta_ports(work: &Path, c: &StaCase) -> Result<Vec<PortTiming>> {
    Ok(sta_ports_report(work, c)?.timings)
}

/// [`sta_ports`] plus, from the same run, the max and min path to each output port bit and edge.
pub fn sta_ports_report(work: &Path, c: &StaCase) -> Result<StaPorts> {
    let vars = script_vars(c)?;
    let text = run_sta(work, "ports", &vars, PORTS_TCL)?;
    parse_ports(&text).map_err(|e| err!(e.code, "{} ({} in {})", e.msg, c.top, c.verilog.display()))
}

/// A port name as meltcalc passes it to Tcl in braces: an identifier, or one bit `a[2]` of a bus.
fn check_port(what: &str, s: &str) -> Result<()> {
    let (base, bit) = match s.strip_suffix(']').and_then(|r| r.split_once('[')) {
        Some((b, i)) => (b, Some(i)),
        None => (s, None),
    };
    check_ident(what, base)?;
    match bit {
        Some(i) if i.is_empty() || !i.bytes().all(|b| b.is_ascii_digit()) => {
            Err(err!(705, "{what} `{s}` is not a name or a bus bit name[N]"))
        }
        _ => Ok(()),
    }
}

fn edge_word(s: &str, line: &str) -> Result<bool> {
    match s {
        "rise" => Ok(true),
        "fall" => Ok(false),
        _ => Err(err!(704, "unexpected edge `{s}` in OpenSTA line: {line}")),
    }
}

fn minmax_word(s: &str, line: &str) -> Result<bool> {
    match s {
        "max" => Ok(true),
        "min" => Ok(false),
        _ => Err(err!(704, "unexpected min/max `{s}` in OpenSTA line: {line}")),
    }
}

fn parse_ports(text: &str) -> Result<StaPorts> {
    let mut ports = Vec::new();
    let mut timings = Vec::new();
    let mut vertex: Vec<(String, bool, bool, f64)> = Vec::new();
    let mut paths: Vec<StaPath> = Vec::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["OUTPORT", p] => ports.push(p.to_string()),
            ["ARRIVAL", p, rf, mm, a, s] => timings.push(PortTiming {
                port: p.to_string(),
                rise: edge_word(rf, line)?,
                max: minmax_word(mm, line)?,
                arrival: num(a, line)? * 1e9,
                slew: num(s, line)? * 1e9,
            }),
            ["VERTEX", p, rf, mm, a] => {
                vertex.push((p.to_string(), edge_word(rf, line)?, minmax_word(mm, line)?, num(a, line)? * 1e9))
            }
            ["PATH", p, rf, mm] => paths.push(StaPath {
                port: p.to_string(),
                rise: edge_word(rf, line)?,
                max: minmax_word(mm, line)?,
                points: Vec::new(),
            }),
            _ => {
                if let Some(path) = paths.last_mut() {
                    if let Some(p) = path_row(line)? {
                        path.points.push(p);
                    }
                }
            }
        }
    }
    // Without -from, find_timing_paths and the vertex's worst arrival must agree, edge for edge.
    if !vertex.is_empty() {
        let mut a: Vec<(String, bool, bool, f64)> =
            timings.iter().map(|t| (t.port.clone(), t.rise, t.max, t.arrival)).collect();
        let key = |x: &(String, bool, bool, f64)| (x.0.clone(), x.1, x.2);
        a.sort_by_key(key);
        vertex.sort_by_key(key);
        if a != vertex {
            return Err(err!(704, "OpenSTA path ends {:?} disagree with vertex arrivals {:?}", a, vertex));
        }
    }
    paths.retain(|p| !p.points.is_empty());
    for p in &paths {
        let last = p.points.last().map(|q| (q.pin.as_str(), q.cell.as_str(), q.rise));
        if last != Some((p.port.as_str(), "out", p.rise)) {
            return Err(err!(704, "OpenSTA path to {} {} ends at {:?}", p.port, rf_name(p.rise), last));
        }
        let what = format!("OpenSTA {} path to {} {}", mm_name(p.max), p.port, rf_name(p.rise));
        let t = timings.iter().find(|t| t.port == p.port && t.rise == p.rise && t.max == p.max);
        let f = t.map(|t| STA_REPORT.figure("sta_ports.path_arrival", p.arrival(), t.arrival, "printed vs vertex"));
        match f {
            Some(f) if f.met() => {}
            Some(f) => return Err(err!(704, "{what} has no matching arrival: {}", f.line())),
            None => return Err(err!(704, "{what} has no matching arrival")),
        }
    }
    Ok(StaPorts { ports, timings, paths })
}

/// The `set` lines of a run over `c`, each argument checked first.
fn script_vars(c: &StaCase) -> Result<Vec<(&'static str, String)>> {
    if c.libs.is_empty() {
        return Err(err!(705, "sta_ports: no Liberty files given"));
    }
    check_ident("top module", c.top)?;
    for (i, (p, _)) in c.case.iter().enumerate() {
        check_port("case port", p)?;
        if c.case[..i].iter().any(|(q, _)| q == p) {
            return Err(err!(705, "sta_ports: case on {p} given twice"));
        }
    }
    if let Some(f) = c.from {
        check_port("from port", f)?;
    }
    for (what, v) in [("input transition", c.input_transition), ("load", c.load)] {
        if !v.is_finite() || v < 0.0 {
            return Err(err!(705, "sta_ports: {what} {v} is not a non-negative number"));
        }
    }
    let libs: Result<Vec<PathBuf>> = c.libs.iter().map(|p| abs(p)).collect();
    let case: Vec<String> = c.case.iter().map(|(p, b)| format!("{{{p} {}}}", u8::from(*b))).collect();
    let sdf = match c.sdf {
        Some(p) => tcl_word(&abs(p)?)?,
        None => "{}".to_string(),
    };
    Ok(vec![
        ("libs", tcl_list(&libs?)?),
        ("verilog", tcl_word(&abs(c.verilog)?)?),
        ("top", c.top.to_string()),
        ("slew", format!("{:e}", c.input_transition)),
        ("load", format!("{:e}", c.load)),
        ("case", format!("{{{}}}", case.join(" "))),
        ("sdf", sdf),
        ("from", format!("{{{}}}", c.from.unwrap_or(""))),
    ])
}

/// The properties `sta_pins` reads of every instance output pin, in the order of its values.
pub const PIN_PROPERTIES: [&str; 8] = [
    "slew_max_rise",
    "slew_min_rise",
    "slew_max_fall",
    "slew_min_fall",
    "arrival_max_rise",
    "arrival_min_rise",
    "arrival_max_fall",
    "arrival_min_fall",
];

/// One instance output pin as OpenSTA times it: `PIN_PROPERTIES` in order, ns (None: an
/// arrival no path reaches).
#[derive(Debug, Clone, PartialEq)]
pub struct PinTiming {
    pub pin: String,
    pub values: [Option<f64>; 8],
    /// The four arrivals (`PIN_PROPERTIES[4..]`, in that order) in full, ns: the arrival of the
    /// pin vertex's worst path, where get_property rounds to 1e-6 ns. None where not reached.
    pub exact: [Option<f64>; 4],
}

impl PinTiming {
    /// The value of one of `PIN_PROPERTIES`.
    pub fn get(&self, property: &str) -> Option<f64> {
        PIN_PROPERTIES.iter().position(|p| *p == property).and_then(|k| self.values[k])
    }

    /// One of the four arrival properties (`arrival_max_rise`) in full; None for an arrival no
    /// path reaches or a property that is not an arrival.
    pub fn arrival(&self, property: &str) -> Option<f64> {
        PIN_PROPERTIES[4..].iter().position(|p| *p == property).and_then(|k| self.exact[k])
    }
}

/// Every instance output pin of the design (scripts/sta/pins.tcl): OpenSTA's slew and arrival
/// per edge and analysis, read with get_property on the pin, and each arrival in full, with the
/// constraints of `c` and its SDF if given (its `from` is not used: arrivals from every input). A
/// pin without all eight properties, a value that is not a number (INF and -INF, an unreached
/// arrival, excepted), or an arrival reached in one form and not in the other is error 704.
pub fn sta_pins(work: &Path, c: &StaCase) -> Result<Vec<PinTiming>> {
    let vars = script_vars(c)?;
    let text = run_sta(work, "pins", &vars, PINS_TCL)?;
    parse_pins(&text).map_err(|e| err!(e.code, "{} ({} in {})", e.msg, c.top, c.verilog.display()))
}

fn parse_pins(text: &str) -> Result<Vec<PinTiming>> {
    let mut out: Vec<(String, [Option<Option<f64>>; 8])> = Vec::new();
    let mut exact: Vec<(String, usize, f64)> = Vec::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        if let ["EXACT", pin, prop, v] = t.as_slice() {
            let k = PIN_PROPERTIES[4..]
                .iter()
                .position(|p| p == prop)
                .ok_or_else(|| err!(704, "unexpected arrival property `{prop}` in OpenSTA line: {line}"))?;
            if exact.iter().any(|(p, j, _)| p == pin && *j == k) {
                return Err(err!(704, "OpenSTA printed the exact {prop} of {pin} twice"));
            }
            exact.push((pin.to_string(), k, num(v, line)? * 1e9));
            continue;
        }
        let ["PIN", pin, prop, v] = t.as_slice() else { continue };
        let k = PIN_PROPERTIES
            .iter()
            .position(|p| p == prop)
            .ok_or_else(|| err!(704, "unexpected property `{prop}` in OpenSTA line: {line}"))?;
        let value = match *v {
            "INF" | "-INF" if prop.starts_with("arrival") => None,
            _ => Some(num(v, line)?),
        };
        if out.last().is_none_or(|(p, _)| p != pin) {
            out.push((pin.to_string(), [None; 8]));
        }
        let slot = &mut out.last_mut().expect("pushed").1[k];
        if slot.replace(value).is_some() {
            return Err(err!(704, "OpenSTA printed {prop} of {pin} twice"));
        }
    }
    out.into_iter()
        .map(|(pin, vals)| {
            let mut values = [None; 8];
            for (k, v) in vals.into_iter().enumerate() {
                values[k] = v.ok_or_else(|| err!(704, "OpenSTA printed no {} of {pin}", PIN_PROPERTIES[k]))?;
            }
            let mut full = [None; 4];
            for (k, slot) in full.iter_mut().enumerate() {
                *slot = exact.iter().find(|(p, j, _)| *p == pin && *j == k).map(|x| x.2);
                if slot.is_some() != values[4 + k].is_some() {
                    return Err(err!(704, "OpenSTA's {} of {pin}: reached in one form only", PIN_PROPERTIES[4 + k]));
                }
            }
            Ok(PinTiming { pin, values, exact: full })
        })
        .collect()
}

fn rf_name(rise: bool) -> &'static str {
    if rise { "rise" } else { "fall" }
}

fn mm_name(max: bool) -> &'static str {
    if max { "max" } else { "min" }
}

/// A report_checks row with `-fields {slew cap input_pins}`: `[cap] slew delay time edge pin (cell)`;
/// header rows, "input external delay" and "data arrival time" are not pin rows.
fn path_row(line: &str) -> Result<Option<StaPathPoint>> {
    let t: Vec<&str> = line.split_whitespace().collect();
    let n = t.len();
    if n < 6 {
        return Ok(None);
    }
    let Some(cell) = t[n - 1].strip_prefix('(').and_then(|c| c.strip_suffix(')')) else { return Ok(None) };
    let rise = match t[n - 3] {
        "^" => true,
        "v" => false,
        _ => return Ok(None),
    };
    let nums: Result<Vec<f64>> = t[..n - 3].iter().map(|s| num(s, line)).collect();
    let (cap, slew, delay, arrival) = match nums?.as_slice() {
        [c, s, d, a] => (Some(*c), *s, *d, *a),
        [s, d, a] => (None, *s, *d, *a),
        _ => return Err(err!(704, "unexpected OpenSTA path row: {}", line)),
    };
    Ok(Some(StaPathPoint { pin: t[n - 2].to_string(), cell: cell.to_string(), rise, cap, slew, delay, arrival }))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_are_names_or_bits() {
        assert!(check_port("p", "a").is_ok());
        assert!(check_port("p", "a[12]").is_ok());
        assert!(check_port("p", "a[]").is_err());
        assert!(check_port("p", "a[x]").is_err());
        assert!(check_port("p", "a b").is_err());
        assert!(check_port("p", "a}").is_err());
    }

    #[test]
    fn pins_are_read_whole() {
        let mut text = String::new();
        for (k, p) in PIN_PROPERTIES.iter().enumerate() {
            let v = if *p == "arrival_min_fall" { "INF".to_string() } else { format!("0.{k}5") };
            text += &format!("PIN u1/Y {p} {v}\n");
        }
        let full = "EXACT u1/Y arrival_max_rise 4.5000000001e-10\nEXACT u1/Y arrival_min_rise 5.5e-10\n\
                    EXACT u1/Y arrival_max_fall 6.5e-10\n";
        let pins = parse_pins(&format!("x\n{text}{full}MELTCALC_DONE\n")).unwrap();
        assert_eq!(pins.len(), 1);
        assert_eq!((pins[0].get("slew_max_rise"), pins[0].get("arrival_max_fall")), (Some(0.05), Some(0.65)));
        assert_eq!(pins[0].get("arrival_min_fall"), None);
        assert_eq!(pins[0].arrival("arrival_max_rise"), Some(4.5000000001e-10 * 1e9));
        assert_eq!((pins[0].arrival("arrival_min_fall"), pins[0].arrival("slew_max_rise")), (None, None));
        let one_form = full.lines().take(2).map(|l| format!("{l}\n")).collect::<String>();
        assert_eq!(parse_pins(&format!("{text}{one_form}")).unwrap_err().code, 704, "an exact arrival missing");
        let extra = format!("{full}EXACT u1/Y arrival_min_fall 7.5e-10\n");
        assert_eq!(parse_pins(&format!("{text}{extra}")).unwrap_err().code, 704, "an exact arrival get_property lacks");
        assert_eq!(parse_pins(&format!("{text}{full}{full}")).unwrap_err().code, 704, "an exact arrival twice");
        let short: String = text.lines().take(7).map(|l| format!("{l}\n")).collect();
        assert_eq!(parse_pins(&short).unwrap_err().code, 704, "a property missing");
        assert_eq!(parse_pins(&format!("{text}{full}PIN u1/Y slew_max_rise 0.1\n")).unwrap_err().code, 704, "twice");
        assert_eq!(parse_pins("PIN u1/Y slew_max_rise INF\n").unwrap_err().code, 704, "an infinite slew");
        assert_eq!(parse_pins("PIN u1/Y slew_maxrise 0.1\n").unwrap_err().code, 704, "an unknown property");
    }

    #[test]
    fn rows() {
        let r = path_row("   0.00581320    0.05000000    0.00000000    0.00000000 v a[0] (in)").unwrap().unwrap();
        assert_eq!((r.pin.as_str(), r.cell.as_str(), r.rise, r.cap), ("a[0]", "in", false, Some(0.0058132)));
        let r = path_row("      0.16545950    0.00000000    0.17294355 ^ u1/g1/A (sky130_fd_sc_hd__nand3_1)")
            .unwrap()
            .unwrap();
        assert_eq!((r.rise, r.cap, r.slew, r.arrival), (true, None, 0.1654595, 0.17294355));
        assert!(path_row("                0.00000000    0.00000000 v input external delay").unwrap().is_none());
        assert!(path_row("                 0.41878754   data arrival time").unwrap().is_none());
    }
}
