//! OpenSTA wrappers: read-back of Liberty, one arc through one instance (plain, or with the side
//! inputs held by set_case_analysis), and a chain path.
//! Scripts are Tcl templates in scripts/sta/; the wrapper prepends `set var value` lines and runs
//! `sta -no_init -no_splash -exit <script>` in the work folder. Any "Warning"/"Error" line is
//! an error (OpenSTA keeps going after most of them), and each script must reach its last
//! line (it prints MELTCALC_DONE), so an early exit inside Tcl is caught too.

use super::tool::{self, check_ident, complaints};
use super::yosys::liberty_functions_equal;
use crate::err;
use crate::error::Result;
use crate::liberty::model::TimingSense;
use std::path::{Path, PathBuf};

const READ_CHECK_TCL: &str = include_str!("../../scripts/sta/read_check.tcl");
const ARC_TCL: &str = include_str!("../../scripts/sta/arc.tcl");
const PATH_TCL: &str = include_str!("../../scripts/sta/path.tcl");
const CASE_TCL: &str = include_str!("../../scripts/sta/case.tcl");
const DONE: &str = "MELTCALC_DONE";
/// `meltcalc_design`, the set-up the scripts share; prepended to every script.
const DESIGN_TCL: &str = include_str!("../../scripts/sta/design.tcl");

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
pub(super) fn tcl_word(p: &Path) -> Result<String> {
    let s = p.to_str().ok_or_else(|| err!(705, "path {} is not UTF-8", p.display()))?;
    if s.contains(['{', '}', '\\', '\n']) {
        return Err(err!(705, "path `{}` has characters meltcalc does not quote for Tcl", s));
    }
    Ok(format!("{{{}}}", s))
}

pub(super) fn tcl_list(ps: &[PathBuf]) -> Result<String> {
    let words: Result<Vec<String>> = ps.iter().map(|p| tcl_word(p)).collect();
    Ok(format!("[list {}]", words?.join(" ")))
}

pub(super) fn abs(p: &Path) -> Result<PathBuf> {
    std::path::absolute(p).map_err(|e| err!(708, "bad path {}: {}", p.display(), e))
}

/// Writes `<name>.tcl` = `set` lines + template, runs OpenSTA, returns stdout+stderr.
pub(super) fn run_sta(work: &Path, name: &str, vars: &[(&str, String)], template: &str) -> Result<String> {
    tool::ensure_dir(work)?;
    let mut script = String::from("# filled in by meltcalc::verify::sta\n");
    for (k, v) in vars {
        script.push_str(&format!("set {} {}\n", k, v));
    }
    script.push_str(DESIGN_TCL);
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

pub(super) fn num(s: &str, ctx: &str) -> Result<f64> {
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
            lookup_line(l, line, (&mut a.load_pf, &mut a.delay, &mut a.slew))?;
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

/// One line of a report_dcalc lookup into (load, delay, slew). Each edge pair prints its delay
/// lookup, then its slew lookup; the load is taken from the first.
fn lookup_line(l: &str, line: &str, (load_pf, delay, slew): (&mut f64, &mut f64, &mut f64)) -> Result<()> {
    if let Some(v) = l.strip_prefix("total_output_net_capacitance = ") {
        if load_pf.is_nan() {
            *load_pf = num(v.trim(), line)?;
        }
    } else if let Some(v) = l.strip_prefix("Delay = ") {
        *delay = num(v.trim(), line)?;
    } else if let Some(v) = l.strip_prefix("Slew = ") {
        *slew = num(v.trim(), line)?;
    }
    Ok(())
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

// ---- One arc with side inputs held (set_case_analysis) ----------------------------------------
// What OpenSTA 3.1.0 does, read in its sources (search/Sim.cc isCondDisabled, search/SearchPred.cc
// searchThru, the Tcl of report_dcalc/report_edges) and confirmed by tests/verify_tools.rs:
// - each Liberty timing() group is one graph edge between the two pins; edges are listed in the
//   reverse of the Liberty order;
// - with constants, an edge whose `when` evaluates to 0 is disabled ("constant"), and an edge
//   without `when` is disabled as soon as any other edge between the same pins has a `when` that
//   evaluates to 1; a `when` that evaluates to X (a side input left unset) stays live and does
//   not switch the unconditioned group off, so set every side input;
// - an edge whose sense disagrees with the sense the function has under the constants is disabled
//   too, and its edge pairs are off the search (searchThru false);
// - report_dcalc prints every edge between the pins, disabled or not, and never its `when`; so
//   case.tcl walks the same edges itself and labels each with its sense, `when` and disable reason.

/// One edge pair (input edge -> output edge) of one timing() group, ns and pF.
#[derive(Debug, Clone, PartialEq)]
pub struct CaseArc {
    pub from_edge: Edge,
    pub to_edge: Edge,
    pub load_pf: f64,
    pub delay: f64,
    pub slew: f64,
    /// OpenSTA's searchThru: false when the constants on the side inputs make this edge pair
    /// impossible (its sense disagrees with the function's sense under the constants).
    pub search_thru: bool,
}

/// One Liberty timing() group between the two pins, as OpenSTA holds it (one graph edge).
#[derive(Debug, Clone, PartialEq)]
pub struct CaseGroup {
    pub sense: TimingSense,
    /// The group's `when`, as OpenSTA prints it (`A1*!A2` for `A1&!A2`); None when it has none.
    /// Compare with [`CaseGroup::when_is`], which compares Boolean functions.
    pub when: Option<String>,
    /// Why OpenSTA disabled the edge ("constant" covers a `when` that is 0, an unconditioned
    /// group beaten by a true `when`, and a sense the constants rule out); None when it is live.
    pub disabled: Option<String>,
    pub arcs: Vec<CaseArc>,
}

impl CaseGroup {
    pub fn live(&self) -> bool {
        self.disabled.is_none()
    }

    /// True when this group's `when` is the Liberty expression `when` as a Boolean function
    /// (`None` matches only a group without `when`).
    pub fn when_is(&self, when: Option<&str>) -> Result<bool> {
        match (&self.when, when) {
            (None, None) => Ok(true),
            (Some(a), Some(b)) => liberty_functions_equal(a, b),
            _ => Ok(false),
        }
    }
}

/// Max arrival at the output port for one output edge, from report_checks (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct CaseArrival {
    /// Edge at the input port that starts the worst path.
    pub from_edge: Edge,
    pub arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CaseValues {
    /// Every timing() group between the two pins, live or disabled, in OpenSTA's order.
    pub groups: Vec<CaseGroup>,
    /// report_checks -from <in port> -rise_to <out port>: None when no path reaches that edge.
    pub arrival_rise: Option<CaseArrival>,
    pub arrival_fall: Option<CaseArrival>,
    /// How many groups plain `report_dcalc -from -to` printed with the same constants (it prints
    /// disabled ones too).
    pub report_dcalc_groups: usize,
}

impl CaseValues {
    pub fn live_groups(&self) -> Vec<&CaseGroup> {
        self.groups.iter().filter(|g| g.live()).collect()
    }

    /// The one group with this `when` (Boolean equality) and sense; an error when none or several.
    pub fn group(&self, when: Option<&str>, sense: TimingSense) -> Result<&CaseGroup> {
        let mut found = Vec::new();
        for g in &self.groups {
            if g.sense == sense && g.when_is(when)? {
                found.push(g);
            }
        }
        match found.as_slice() {
            [g] => Ok(g),
            _ => Err(err!(704, "{} OpenSTA groups with when {:?} and sense {}", found.len(), when, sense.liberty())),
        }
    }

    /// Max over the live edge pairs (live group, searchThru), per output edge: what a path search
    /// uses with these constants.
    pub fn live_values(&self) -> Result<ArcValues> {
        arc_values(self.flat(|g, a| g.live() && a.search_thru))
    }

    /// Max over every edge pair of every group, as if no constant were set.
    pub fn all_values(&self) -> Result<ArcValues> {
        arc_values(self.flat(|_, _| true))
    }

    fn flat(&self, keep: impl Fn(&CaseGroup, &CaseArc) -> bool) -> Vec<DcalcArc> {
        let mut v = Vec::new();
        for g in &self.groups {
            for a in g.arcs.iter().filter(|a| keep(g, a)) {
                v.push(DcalcArc {
                    from_edge: a.from_edge,
                    to_edge: a.to_edge,
                    sense: g.sense.liberty().to_string(),
                    load_pf: a.load_pf,
                    delay: a.delay,
                    slew: a.slew,
                });
            }
        }
        v
    }
}

/// One instance `u1` of `cell` with every input pin on its own input port and every output pin
/// on its own output port (ports named after the pins); `case` holds side-input constants applied
/// with set_case_analysis on those ports. All inputs get `input_slew_ns`, all outputs `load_pf`.
/// Returns every timing() group OpenSTA has from `u1/in_pin` to `u1/out_pin` (sense, `when`,
/// whether live, and the delay and slew of each edge pair at (slew, load) with 8 digits), and the
/// max arrival report_checks finds at the output port for each output edge.
#[allow(clippy::too_many_arguments)]
pub fn sta_arc_case(
    work: &Path,
    lib: &Path,
    cell: &str,
    inputs: &[&str],
    outputs: &[&str],
    in_pin: &str,
    out_pin: &str,
    case: &[(&str, bool)],
    input_slew_ns: f64,
    load_pf: f64,
) -> Result<CaseValues> {
    check_ident("cell", cell)?;
    for p in inputs.iter().chain(outputs) {
        check_ident("pin", p)?;
    }
    let ports: Vec<&str> = inputs.iter().chain(outputs).copied().collect();
    if let Some(p) = ports.iter().enumerate().find(|(i, p)| ports[..*i].contains(p)).map(|(_, p)| p) {
        return Err(err!(705, "sta_arc_case: pin {p} of {cell} is given twice"));
    }
    if !inputs.contains(&in_pin) || !outputs.contains(&out_pin) {
        return Err(err!(705, "sta_arc_case: {in_pin} -> {out_pin} is not an input -> output of {cell}"));
    }
    for (i, (p, _)) in case.iter().enumerate() {
        if !inputs.contains(p) || *p == in_pin || case[..i].iter().any(|(q, _)| q == p) {
            return Err(err!(705, "sta_arc_case: case on {p}: not a side input of {cell}, or given twice"));
        }
    }
    tool::ensure_dir(work)?;
    let verilog = work.join("case.v");
    let mut v =
        format!("// one {cell}, every pin on a port, for sta_arc_case\nmodule case_top ({});\n", ports.join(", "));
    v.push_str(&format!("  input {};\n  output {};\n", inputs.join(", "), outputs.join(", ")));
    let conns: Vec<String> = ports.iter().map(|p| format!(".{p}({p})")).collect();
    v.push_str(&format!("  {cell} u1 ({});\nendmodule\n", conns.join(", ")));
    tool::write(&verilog, &v)?;
    let case_list: Vec<String> = case.iter().map(|(p, b)| format!("{{{p} {}}}", u8::from(*b))).collect();
    let vars = [
        ("lib", tcl_word(&abs(lib)?)?),
        ("verilog", tcl_word(&abs(&verilog)?)?),
        ("top", "case_top".to_string()),
        ("from_pin", in_pin.to_string()),
        ("to_pin", out_pin.to_string()),
        ("case", format!("{{{}}}", case_list.join(" "))),
        ("slew", format!("{input_slew_ns:e}")),
        ("load", format!("{load_pf:e}")),
    ];
    let text = run_sta(work, "case", &vars, CASE_TCL)?;
    parse_case(&text).map_err(|e| err!(e.code, "{} ({} {} -> {}, case {:?})", e.msg, cell, in_pin, out_pin, case))
}

fn parse_case(text: &str) -> Result<CaseValues> {
    let mut groups: Vec<CaseGroup> = Vec::new();
    let mut paths: Vec<(String, Vec<PathPoint>)> = Vec::new();
    let mut report_dcalc_groups = None;
    for line in text.lines() {
        let l = line.trim_start_matches(['|', ' ']);
        if let Some(s) = line.strip_prefix("EDGE_SENSE ") {
            let sense = TimingSense::from_liberty(s.trim())
                .ok_or_else(|| err!(704, "OpenSTA edge with sense `{}`", s.trim()))?;
            groups.push(CaseGroup { sense, when: None, disabled: None, arcs: vec![] });
        } else if let Some(s) = line.strip_prefix("EDGE_WHEN") {
            let g = groups.last_mut().ok_or_else(|| err!(704, "EDGE_WHEN before EDGE_SENSE"))?;
            g.when = Some(s.trim().to_string()).filter(|s| !s.is_empty());
        } else if let Some(s) = line.strip_prefix("EDGE_DISABLED") {
            let g = groups.last_mut().ok_or_else(|| err!(704, "EDGE_DISABLED before EDGE_SENSE"))?;
            g.disabled = Some(s.trim().to_string()).filter(|s| !s.is_empty());
        } else if let Some(s) = line.strip_prefix("ARC ") {
            let g = groups.last_mut().ok_or_else(|| err!(704, "ARC before EDGE_SENSE"))?;
            let t: Vec<&str> = s.split_whitespace().collect();
            let (Some(f), Some(to), Some(thru)) = (
                t.first().and_then(|m| Edge::from_mark(m)),
                t.get(1).and_then(|m| Edge::from_mark(m)),
                t.get(2).and_then(|d| match *d {
                    "0" => Some(true),
                    "1" => Some(false),
                    _ => None,
                }),
            ) else {
                return Err(err!(704, "unexpected OpenSTA line: {}", line));
            };
            g.arcs.push(CaseArc {
                from_edge: f,
                to_edge: to,
                load_pf: f64::NAN,
                delay: f64::NAN,
                slew: f64::NAN,
                search_thru: thru,
            });
        } else if let Some(s) = line.strip_prefix("DCALC_GROUPS ") {
            report_dcalc_groups = Some(s.trim().parse::<usize>().map_err(|_| err!(704, "bad line: {}", line))?);
        } else if let Some(s) = line.strip_prefix("PATH ") {
            paths.push((s.trim().to_string(), Vec::new()));
        } else if let Some((_, pts)) = paths.last_mut() {
            if let Some(p) = path_row(line)? {
                pts.push(p);
            }
        } else if let Some(a) = groups.last_mut().and_then(|g| g.arcs.last_mut()) {
            lookup_line(l, line, (&mut a.load_pf, &mut a.delay, &mut a.slew))?;
        }
    }
    if groups.is_empty() {
        return Err(err!(704, "OpenSTA has no timing arc between the pins"));
    }
    for g in &groups {
        if let Some(a) = g.arcs.iter().find(|a| a.delay.is_nan() || a.slew.is_nan() || a.load_pf.is_nan()) {
            return Err(err!(704, "OpenSTA gave no delay/slew for {:?} -> {:?}", a.from_edge, a.to_edge));
        }
    }
    let arrival = |want: &str| -> Result<Option<CaseArrival>> {
        let (_, pts) = paths
            .iter()
            .find(|(e, _)| e == want)
            .ok_or_else(|| err!(704, "no {want} path section in OpenSTA output"))?;
        let from = pts.iter().find(|p| p.cell == "in");
        let to = pts.iter().rev().find(|p| p.cell == "out");
        Ok(match (from, to) {
            (Some(f), Some(t)) => Some(CaseArrival { from_edge: f.edge, arrival: t.arrival }),
            _ => None,
        })
    };
    Ok(CaseValues {
        arrival_rise: arrival("rise")?,
        arrival_fall: arrival("fall")?,
        report_dcalc_groups: report_dcalc_groups.ok_or_else(|| err!(704, "no DCALC_GROUPS line"))?,
        groups,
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
