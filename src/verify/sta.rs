//! OpenSTA wrappers: read-back of Liberty, one arc through one instance, and a chain path.
//! Scripts are Tcl templates in scripts/sta/; we prepend `set var value` lines and run
//! `sta -no_init -no_splash -exit <script>` in the work folder. Any "Warning"/"Error" line is
//! an error (OpenSTA keeps going after most of them), and each script must reach its last
//! line (it prints MELTCALC_DONE), so an early exit inside Tcl is caught too.

use super::tool::{self, check_ident, complaints};
use crate::err;
use crate::error::Result;
use crate::liberty::model::TimingSense;
use std::path::{Path, PathBuf};

const READ_CHECK_TCL: &str = include_str!("../../scripts/sta/read_check.tcl");
const ARC_TCL: &str = include_str!("../../scripts/sta/arc.tcl");
const PATH_TCL: &str = include_str!("../../scripts/sta/path.tcl");
const DONE: &str = "MELTCALC_DONE";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    /// OpenSTA's report marks: `^` rise, `v` fall.
    fn from_mark(s: &str) -> Option<Edge> {
        match s {
            "^" => Some(Edge::Rise),
            "v" => Some(Edge::Fall),
            _ => None,
        }
    }
}

/// A library pin as OpenSTA holds it. Capacitances in pF: OpenSTA keeps the min and max over
/// rise_capacitance / fall_capacitance (both equal `capacitance` when those are absent).
#[derive(Debug, Clone, PartialEq)]
pub struct StaPin {
    pub name: String,
    /// "input", "output", "internal", "bidirect", "tristate", ...
    pub direction: String,
    pub cap_min_pf: f64,
    pub cap_max_pf: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaCell {
    pub library: String,
    pub name: String,
    /// pg_pins are not listed by OpenSTA.
    pub pins: Vec<StaPin>,
}

/// One edge pair of the arc as report_dcalc printed it (ns, pF).
#[derive(Debug, Clone, PartialEq)]
pub struct DcalcArc {
    pub from_edge: Edge,
    pub to_edge: Edge,
    /// "Arc sense:" of the timing arc set, as OpenSTA names it.
    pub sense: String,
    pub load_pf: f64,
    pub delay: f64,
    pub slew: f64,
}

/// Delays and output slews of one arc, ns. For a non_unate arc each value is the larger of
/// the two edge pairs ending in that output edge, as OpenSTA would use for max timing.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcValues {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// Sense found by value: which output edges OpenSTA derived from each input edge.
    pub timing_sense: TimingSense,
    /// Output edge that follows an input rise; None when both do (non_unate).
    pub rise_follows: Option<Edge>,
    pub arcs: Vec<DcalcArc>,
}

/// One row of a report_checks path.
#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    pub pin: String,
    /// Cell name, or "in"/"out" for top-level ports.
    pub cell: String,
    pub edge: Edge,
    pub slew: Option<f64>,
    pub delay: f64,
    pub arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathEdge {
    pub points: Vec<PathPoint>,
    /// Instance output pins along the path, in order (one per stage).
    pub stages: Vec<PathPoint>,
    /// Arrival at the output port, ns.
    pub total: f64,
}

/// `rise`: the primary input rises; `fall`: it falls.
#[derive(Debug, Clone, PartialEq)]
pub struct PathTiming {
    pub rise: PathEdge,
    pub fall: PathEdge,
}

/// Tcl word for a path: braces keep spaces; braces or backslashes inside are refused.
fn tcl_word(p: &Path) -> Result<String> {
    let s = p.to_str().ok_or_else(|| err!(705, "path {} is not UTF-8", p.display()))?;
    if s.contains(['{', '}', '\\', '\n']) {
        return Err(err!(705, "path `{}` has characters we do not quote for Tcl", s));
    }
    Ok(format!("{{{}}}", s))
}

fn tcl_list(ps: &[PathBuf]) -> Result<String> {
    let words: Result<Vec<String>> = ps.iter().map(|p| tcl_word(p)).collect();
    Ok(format!("[list {}]", words?.join(" ")))
}

fn abs(p: &Path) -> Result<PathBuf> {
    std::path::absolute(p).map_err(|e| err!(708, "bad path {}: {}", p.display(), e))
}

/// Writes `<name>.tcl` = `set` lines + template, runs OpenSTA, returns stdout+stderr.
fn run_sta(work: &Path, name: &str, vars: &[(&str, String)], template: &str) -> Result<String> {
    tool::ensure_dir(work)?;
    let mut script = String::from("# filled in by meltcalc::verify::sta\n");
    for (k, v) in vars {
        script.push_str(&format!("set {} {}\n", k, v));
    }
    script.push_str(template);
    let file = format!("{name}.tcl");
    tool::write(&work.join(&file), &script)?;
    let run = tool::run(work, "sta", &["-no_init", "-no_splash", "-exit", &file], &[], &format!("{name}.log"))?;
    let text = run.text();
    let bad = complaints(&text);
    if !bad.is_empty() {
        return Err(err!(703, "OpenSTA complained ({}/{}.log):\n{}", work.display(), name, bad.join("\n")));
    }
    if !text.lines().any(|l| l.trim() == DONE) {
        return Err(err!(
            704,
            "OpenSTA stopped before the end of {}/{}:\n{}",
            work.display(),
            file,
            tool::tail(&text, 20)
        ));
    }
    Ok(text)
}

fn num(s: &str, ctx: &str) -> Result<f64> {
    s.parse::<f64>().map_err(|_| err!(704, "cannot read number `{}` in OpenSTA line: {}", s, ctx))
}

/// Reads all `libs` in one OpenSTA; fails on any warning, error or crash; returns every cell's
/// pins as OpenSTA sees them, for comparison with what was written.
pub fn sta_read_check(work: &Path, libs: &[PathBuf]) -> Result<Vec<StaCell>> {
    if libs.is_empty() {
        return Err(err!(705, "sta_read_check: no Liberty files given"));
    }
    let libs: Result<Vec<PathBuf>> = libs.iter().map(|p| abs(p)).collect();
    let text = run_sta(work, "read_check", &[("libs", tcl_list(&libs?)?)], READ_CHECK_TCL)?;
    parse_read_check(&text)
}

fn parse_read_check(text: &str) -> Result<Vec<StaCell>> {
    let mut cells: Vec<StaCell> = Vec::new();
    for line in text.lines() {
        let t: Vec<&str> = line.split_whitespace().collect();
        match t.as_slice() {
            ["CELL", lib, name] => {
                cells.push(StaCell { library: lib.to_string(), name: name.to_string(), pins: vec![] })
            }
            ["PIN", name, dir, cmin, cmax] => {
                let cell = cells.last_mut().ok_or_else(|| err!(704, "PIN before CELL: {}", line))?;
                cell.pins.push(StaPin {
                    name: name.to_string(),
                    direction: dir.to_string(),
                    cap_min_pf: num(cmin, line)? * 1e12,
                    cap_max_pf: num(cmax, line)? * 1e12,
                });
            }
            _ => {}
        }
    }
    Ok(cells)
}

/// One instance `u1` of `cell` driven by an input port with `input_slew_ns` and loaded by an
/// output port with `load_pf`; OpenSTA's delay and output slew for both edges of
/// `in_pin -> out_pin`, from report_dcalc with 8 digits.
pub fn sta_arc(
    work: &Path,
    lib: &Path,
    cell: &str,
    in_pin: &str,
    out_pin: &str,
    input_slew_ns: f64,
    load_pf: f64,
) -> Result<ArcValues> {
    check_ident("cell", cell)?;
    check_ident("pin", in_pin)?;
    check_ident("pin", out_pin)?;
    tool::ensure_dir(work)?;
    let verilog = work.join("arc.v");
    tool::write(
        &verilog,
        &format!(
            "// one {cell} between ports, for sta_arc\nmodule arc_top (i, o);\n  input i;\n  output o;\n  {cell} u1 (.{in_pin}(i), .{out_pin}(o));\nendmodule\n"
        ),
    )?;
    let vars = [
        ("lib", tcl_word(&abs(lib)?)?),
        ("verilog", tcl_word(&abs(&verilog)?)?),
        ("top", "arc_top".to_string()),
        ("from_pin", in_pin.to_string()),
        ("to_pin", out_pin.to_string()),
        ("slew", format!("{input_slew_ns:e}")),
        ("load", format!("{load_pf:e}")),
    ];
    let text = run_sta(work, "arc", &vars, ARC_TCL)?;
    arc_values(parse_dcalc(&text)?).map_err(|e| err!(e.code, "{} ({} {} -> {})", e.msg, cell, in_pin, out_pin))
}

fn parse_dcalc(text: &str) -> Result<Vec<DcalcArc>> {
    let mut arcs: Vec<DcalcArc> = Vec::new();
    let mut sense = String::new();
    for line in text.lines() {
        let l = line.trim_start_matches(['|', ' ']);
        let t: Vec<&str> = line.split_whitespace().collect();
        if let Some(s) = line.strip_prefix("Arc sense:") {
            sense = s.trim().to_string();
        } else if t.len() == 5 && t[2] == "->" {
            if let (Some(f), Some(to)) = (Edge::from_mark(t[1]), Edge::from_mark(t[4])) {
                arcs.push(DcalcArc {
                    from_edge: f,
                    to_edge: to,
                    sense: sense.clone(),
                    load_pf: f64::NAN,
                    delay: f64::NAN,
                    slew: f64::NAN,
                });
            }
        } else if let Some(a) = arcs.last_mut() {
            // Each edge pair prints its delay lookup, then its slew lookup; take the first.
            if let Some(v) = l.strip_prefix("total_output_net_capacitance = ") {
                if a.load_pf.is_nan() {
                    a.load_pf = num(v.trim(), line)?;
                }
            } else if let Some(v) = l.strip_prefix("Delay = ") {
                a.delay = num(v.trim(), line)?;
            } else if let Some(v) = l.strip_prefix("Slew = ") {
                a.slew = num(v.trim(), line)?;
            }
        }
    }
    if arcs.is_empty() {
        return Err(err!(704, "OpenSTA reported no timing arc"));
    }
    if let Some(a) = arcs.iter().find(|a| a.delay.is_nan() || a.slew.is_nan()) {
        return Err(err!(704, "OpenSTA report_dcalc gave no delay/slew for {:?} -> {:?}", a.from_edge, a.to_edge));
    }
    Ok(arcs)
}

fn arc_values(arcs: Vec<DcalcArc>) -> Result<ArcValues> {
    let max = |to: Edge, f: fn(&DcalcArc) -> f64| -> Result<f64> {
        arcs.iter()
            .filter(|a| a.to_edge == to)
            .map(f)
            .reduce(f64::max)
            .ok_or_else(|| err!(704, "OpenSTA has no arc ending in output {:?}", to))
    };
    let follows = |from: Edge| -> Vec<Edge> {
        let mut v: Vec<Edge> = arcs.iter().filter(|a| a.from_edge == from).map(|a| a.to_edge).collect();
        v.dedup();
        v
    };
    let (after_rise, after_fall) = (follows(Edge::Rise), follows(Edge::Fall));
    let timing_sense = match (after_rise.as_slice(), after_fall.as_slice()) {
        ([Edge::Rise], [Edge::Fall]) => TimingSense::PositiveUnate,
        ([Edge::Fall], [Edge::Rise]) => TimingSense::NegativeUnate,
        _ => TimingSense::NonUnate,
    };
    let rise_follows = match after_rise.as_slice() {
        [e] => Some(*e),
        _ => None,
    };
    Ok(ArcValues {
        cell_rise: max(Edge::Rise, |a| a.delay)?,
        cell_fall: max(Edge::Fall, |a| a.delay)?,
        rise_transition: max(Edge::Rise, |a| a.slew)?,
        fall_transition: max(Edge::Fall, |a| a.slew)?,
        timing_sense,
        rise_follows,
        arcs,
    })
}

/// Times `top` in `verilog` (one input port, one output port) for the input rising and
/// falling: arrival and slew at every pin of the worst path, from report_checks -digits 8.
pub fn sta_path(
    work: &Path,
    libs: &[PathBuf],
    verilog: &Path,
    top: &str,
    input_slew_ns: f64,
    load_pf: f64,
) -> Result<PathTiming> {
    check_ident("top module", top)?;
    let libs: Result<Vec<PathBuf>> = libs.iter().map(|p| abs(p)).collect();
    let vars = [
        ("libs", tcl_list(&libs?)?),
        ("verilog", tcl_word(&abs(verilog)?)?),
        ("top", top.to_string()),
        ("slew", format!("{input_slew_ns:e}")),
        ("load", format!("{load_pf:e}")),
    ];
    let text = run_sta(work, "path", &vars, PATH_TCL)?;
    parse_path(&text)
}

fn parse_path(text: &str) -> Result<PathTiming> {
    let outpins: Vec<&str> = text.lines().filter_map(|l| l.strip_prefix("OUTPIN ")).map(str::trim).collect();
    let mut edges: Vec<(String, Vec<PathPoint>)> = Vec::new();
    for line in text.lines() {
        if let Some(e) = line.strip_prefix("EDGE ") {
            edges.push((e.trim().to_string(), Vec::new()));
        } else if let Some((_, pts)) = edges.last_mut() {
            // path_row runs only inside an edge's block, as before.
            if let Some(p) = path_row(line)? {
                pts.push(p);
            }
        }
    }
    let mut take = |want: &str| -> Result<PathEdge> {
        let i =
            edges.iter().position(|(e, _)| e == want).ok_or_else(|| err!(704, "no {want} path in OpenSTA output"))?;
        let points = edges.remove(i).1;
        let total = points
            .iter()
            .rev()
            .find(|p| p.cell == "out")
            .map(|p| p.arrival)
            .ok_or_else(|| err!(704, "OpenSTA {want} path does not reach the output port"))?;
        let stages = points.iter().filter(|p| outpins.contains(&p.pin.as_str())).cloned().collect();
        Ok(PathEdge { points, stages, total })
    };
    Ok(PathTiming { rise: take("rise")?, fall: take("fall")? })
}

/// `[slew] delay time edge pin (cell)`; other lines (headers, "input external delay",
/// "data arrival time") are not pin rows.
fn path_row(line: &str) -> Result<Option<PathPoint>> {
    let t: Vec<&str> = line.split_whitespace().collect();
    let n = t.len();
    if n < 4 {
        return Ok(None);
    }
    let cell = match t[n - 1].strip_prefix('(').and_then(|c| c.strip_suffix(')')) {
        Some(c) => c,
        None => return Ok(None),
    };
    let Some(edge) = Edge::from_mark(t[n - 3]) else { return Ok(None) };
    let nums: Result<Vec<f64>> = t[..n - 3].iter().map(|s| num(s, line)).collect();
    let nums = nums?;
    let (slew, delay, arrival) = match nums.as_slice() {
        [s, d, a] => (Some(*s), *d, *a),
        [d, a] => (None, *d, *a),
        _ => return Err(err!(704, "unexpected OpenSTA path row: {}", line)),
    };
    Ok(Some(PathPoint { pin: t[n - 2].to_string(), cell: cell.to_string(), edge, slew, delay, arrival }))
}
