//! A gate-level netlist of characterised cells as one transistor-level ngspice deck, for
//! path sign-off against OpenSTA and the delay calculator.
//!
//! One input port, `from`, gets the ramp: it rises, the netlist settles, it falls. Every other
//! input port is held at its case-analysis constant (an input without one is an error: the
//! transistor-level run needs every side input fixed), `1'b0`/`1'b1` pins are tied to the
//! rails, and every output port carries the load. Which nets switch comes from the cells'
//! Liberty `function`s evaluated with the constants and `from` low, then high; on each of them
//! the deck measures the first 50 % crossing, in the direction the logic gives, after each
//! input edge starts, and at `to` also the slew thresholds. Nodes and instances get generated
//! names (`n<k>`, `x<k>`), so any net name (`u1/n3`, `a[2]`, escaped, two names differing only
//! in case) is safe in case-insensitive ngspice; a comment block in the deck maps them back.

use crate::deck::stimulus::{self, Stimulus, TMAX_NS, fmt, ns};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Cell, Direction, Header, Library};
use crate::logic::{Expr, parse_function};
use crate::netlist::{Conn, Flat};
use crate::run::{Measures, Runner};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

pub const PATH_TRAN: &str = include_str!("../../templates/path_tran.sp");

/// Settle allowance per stage of the longest switching chain, ns, added to the conservative
/// window (`Stimulus::new`: twice the ramp + 1 ns + 30 ns/pF of output load) after each input
/// edge. The slowest stage of the eight cells, fa_1 SUM from A (negative unate), has 0.55 ns of
/// cell_rise at 0.2 ns and 0.02 pF in the written samples; 0.6 ns covers it. A window that
/// still ends too early is caught after the run (a first-edge crossing after the second edge
/// starts is error 724), never read as a delay.
pub const STAGE_NS: f64 = 0.6;

/// One net of the deck that switches with `from`: the output `pin` of instance `inst` drives
/// it.
#[derive(Debug, Clone, PartialEq)]
pub struct Switching {
    pub net: String,
    pub inst: String,
    pub cell: String,
    pub pin: String,
    /// Its level when `from` is high (it is the opposite when `from` is low).
    pub high_with_from_high: bool,
    /// The switching inputs its function reads: indices into the deck's `switching`, None for
    /// `from` itself.
    pub fanin: Vec<Option<usize>>,
    /// Stages from `from`, along its longest switching chain (a cell driven by `from` is 1).
    pub depth: usize,
}

/// What one switching net did after one input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StageArrival {
    pub inst: String,
    pub pin: String,
    pub net: String,
    /// The net rose (else it fell).
    pub rises: bool,
    /// ns after the input's threshold crossing.
    pub arrival: f64,
}

/// One input edge through the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeSim {
    pub input_rises: bool,
    /// `to`'s edge: rising or falling, its arrival (ns after the input's threshold crossing)
    /// and its transition (ns between the slew thresholds, divided by the derate, as Liberty
    /// writes it).
    pub to_rises: bool,
    pub arrival: f64,
    pub slew: f64,
    /// Every switching net, in order of depth (ties in netlist order).
    pub stages: Vec<StageArrival>,
    /// Indices into `stages` from the first cell after `from` to `to`: at each stage, the
    /// switching input that arrived last.
    pub path: Vec<usize>,
}

/// Both input edges: `rise` is the input rising.
#[derive(Debug, Clone, PartialEq)]
pub struct PathSim {
    pub rise: EdgeSim,
    pub fall: EdgeSim,
}

/// Per stage (instance name, arrival in ns after the input edge) of a one-input, one-output
/// netlist: the form tests/signoff_path.rs reads.
#[derive(Debug, Clone, PartialEq)]
pub struct SimPath {
    pub rise: Vec<(String, f64)>,
    pub fall: Vec<(String, f64)>,
}

/// What a path is simulated with: the cells' Liberty (pin directions and functions) and
/// subckts, the models (holding every device the subckts use: `pruned_models`), the kit
/// header (supply, thresholds), the input transition (ns) and the load on every output (pF).
pub struct PathBench<'a> {
    pub libs: &'a [Library],
    pub subckts: &'a [Subckt],
    pub models: &'a Path,
    pub header: &'a Header,
    pub slew: f64,
    pub load: f64,
}

/// A filled path deck and what is needed to read its measures.
#[derive(Debug, Clone, PartialEq)]
pub struct PathDeck {
    pub deck: Deck,
    pub from: String,
    pub to: String,
    /// Every net that switches with `from`, in order of depth (ties in netlist order).
    pub switching: Vec<Switching>,
    /// `to`'s net in `switching`.
    pub to_index: usize,
    /// When the input's fall starts, s: every crossing of the rise edge must come before.
    t_fall_start: f64,
    derate: f64,
}

/// The pruned model copy holding every device of `subckts`, under `dir` (content-addressed).
pub fn pruned_models(kit: &Kit, subckts: &[&Subckt], dir: &Path) -> Result<PathBuf> {
    let mut devices: Vec<String> = subckts.iter().flat_map(|s| s.models()).collect();
    devices.sort();
    devices.dedup();
    crate::kit::models::pruned_copy(kit, &devices, dir)
}

/// The netlist's cells as Boolean functions.
struct Logic<'a> {
    m: &'a Flat,
    /// Per instance: its Liberty cell and, per output pin, (pin, driven net, function).
    cells: Vec<&'a Cell>,
    outs: Vec<Vec<(String, Option<String>, Expr)>>,
}

fn is_pg(pin: &str) -> bool {
    matches!(pin, "VPWR" | "VPB" | "VGND" | "VNB")
}

impl<'a> Logic<'a> {
    fn new(m: &'a Flat, libs: &'a [Library]) -> Result<Logic<'a>> {
        let mut cells = Vec::new();
        let mut outs = Vec::new();
        let mut driver: HashMap<&str, &str> = HashMap::new();
        for inst in &m.instances {
            let cell = libs
                .iter()
                .find_map(|l| l.cell(&inst.cell))
                .ok_or_else(|| err!(722, "path deck: no Liberty cell {} (instance {})", inst.cell, inst.name))?;
            let conn = |pin: &str| inst.conns.iter().find(|(p, _)| p == pin).map(|(_, c)| c);
            for (pin, _) in &inst.conns {
                if cell.pin(pin).is_none() && !is_pg(pin) {
                    return Err(err!(723, "path deck: {} has no pin {pin} (instance {})", inst.cell, inst.name));
                }
            }
            let inputs: Vec<&str> =
                cell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.as_str()).collect();
            for p in &inputs {
                if conn(p).is_none() {
                    return Err(err!(723, "path deck: {}.{p} unconnected", inst.name));
                }
            }
            let mut o = Vec::new();
            for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
                let text = pin.function.as_deref().ok_or_else(|| {
                    err!(727, "path deck: {} output {} has no function (instance {})", cell.name, pin.name, inst.name)
                })?;
                let f = parse_function(text)?;
                if let Some(v) = f.vars().into_iter().find(|v| !inputs.contains(&v.as_str())) {
                    return Err(err!(727, "path deck: {} function of {} names {v}, not an input", cell.name, pin.name));
                }
                let net = match conn(&pin.name) {
                    Some(Conn::Net(n)) => Some(n),
                    Some(Conn::Const(_)) => {
                        return Err(err!(727, "path deck: output {}.{} is tied to a constant", inst.name, pin.name));
                    }
                    None => None,
                };
                if let Some(n) = &net {
                    if m.inputs.contains(n) {
                        return Err(err!(727, "path deck: {}.{} drives input port {n}", inst.name, pin.name));
                    }
                    if let Some(other) = driver.insert(n.as_str(), inst.name.as_str()) {
                        return Err(err!(727, "path deck: net {n} is driven by both {other} and {}", inst.name));
                    }
                }
                o.push((pin.name.clone(), net.cloned(), f));
            }
            cells.push(cell);
            outs.push(o);
        }
        Ok(Logic { m, cells, outs })
    }

    /// Net levels with the input ports at `ports`, and the instances in the order they were
    /// evaluated (each after the drivers of its inputs).
    fn eval(&self, ports: &HashMap<&str, bool>) -> Result<(HashMap<String, bool>, Vec<usize>)> {
        let mut val: HashMap<String, bool> = ports.iter().map(|(p, v)| (p.to_string(), *v)).collect();
        let n = self.m.instances.len();
        let mut done = vec![false; n];
        let mut order = Vec::new();
        while order.len() < n {
            let mut progress = false;
            for (k, inst) in self.m.instances.iter().enumerate() {
                if done[k] {
                    continue;
                }
                let mut levels: HashMap<&str, bool> = HashMap::new();
                let mut ready = true;
                for (pin, c) in &inst.conns {
                    if self.cells[k].pin(pin).is_none_or(|p| p.direction != Direction::Input) {
                        continue;
                    }
                    match c {
                        Conn::Const(b) => {
                            levels.insert(pin, *b);
                        }
                        Conn::Net(net) => match val.get(net) {
                            Some(v) => {
                                levels.insert(pin, *v);
                            }
                            None => ready = false,
                        },
                    }
                }
                if !ready {
                    continue;
                }
                for (_, net, f) in &self.outs[k] {
                    if let Some(net) = net {
                        val.insert(net.clone(), f.eval(&|p| levels[p]));
                    }
                }
                done[k] = true;
                order.push(k);
                progress = true;
            }
            if !progress {
                let k = (0..n).find(|k| !done[*k]).unwrap_or(0);
                let inst = &self.m.instances[k];
                let stuck = inst.conns.iter().find_map(|(_, c)| match c {
                    Conn::Net(net) if !val.contains_key(net) => Some(net),
                    _ => None,
                });
                let driven = |net: &str| self.outs.iter().flatten().any(|(_, d, _)| d.as_deref() == Some(net));
                return Err(match stuck {
                    Some(net) if !driven(net) => {
                        err!(
                            727,
                            "path deck: net {net} (into {}) is neither an input port nor driven by a cell",
                            inst.name
                        )
                    }
                    _ => err!(727, "path deck: combinational loop through {}", inst.name),
                });
            }
        }
        Ok((val, order))
    }
}

/// The rails, `0` and `vpwr`, are the only nodes not named `n<k>`/`nc<k>`.
fn rail(b: bool) -> String {
    if b { "vpwr".into() } else { "0".into() }
}

/// A name as it may stand in a deck comment: braces would read as template fields.
fn comment(s: &str) -> String {
    s.chars().map(|c| if c == '{' || c == '}' || c.is_control() { '?' } else { c }).collect()
}

/// The deck for `m`: `from` rises then falls, the other inputs are held at `case`, every
/// output port carries `pb.load`; measured at every net that switches and, for the slew,
/// at `to`. Errors: 722 no subckt/Liberty cell, 723 pin unconnected or unknown, 725 an input
/// without a case constant, 726 `from`/`to`/`case` not ports as they should be, 727 logic
/// (no function, undriven net, two drivers, loop), 728 `to` does not switch.
pub fn path_deck(m: &Flat, pb: &PathBench, from: &str, to: &str, case: &[(String, bool)]) -> Result<PathDeck> {
    let PathBench { libs, subckts, models, header, slew, load } = *pb;
    let top = &m.name;
    if !m.inputs.iter().any(|i| i == from) {
        return Err(err!(726, "path deck {top}: from {from} is not an input port"));
    }
    let to_conn = match m.outputs.iter().find(|(o, _)| o == to) {
        Some((_, c)) => c,
        None => return Err(err!(726, "path deck {top}: to {to} is not an output port")),
    };
    let mut ports: HashMap<&str, bool> = HashMap::new();
    for (p, v) in case {
        if p == from {
            return Err(err!(726, "path deck {top}: case holds {p}, which is the path's input"));
        }
        if !m.inputs.contains(p) {
            return Err(err!(726, "path deck {top}: case names {p}, which is not an input port"));
        }
        if ports.insert(p, *v).is_some() {
            return Err(err!(726, "path deck {top}: case names {p} twice"));
        }
    }
    if let Some(i) = m.inputs.iter().find(|i| *i != from && !ports.contains_key(i.as_str())) {
        return Err(err!(
            725,
            "path deck {top}: input {i} has no case constant (the transistor-level run needs every side input fixed)"
        ));
    }

    // Which nets switch, and the order they switch in.
    let logic = Logic::new(m, libs)?;
    ports.insert(from, false);
    let (lo, order) = logic.eval(&ports)?;
    ports.insert(from, true);
    let (hi, _) = logic.eval(&ports)?;
    for (o, c) in &m.outputs {
        if let Conn::Net(n) = c {
            if !lo.contains_key(n) {
                return Err(err!(
                    727,
                    "path deck {top}: output {o} ({n}) is neither an input port nor driven by a cell"
                ));
            }
        }
    }
    let mut sw: Vec<Switching> = Vec::new();
    let mut index: HashMap<&str, usize> = HashMap::new();
    for &k in &order {
        let inst = &m.instances[k];
        for (pin, net, f) in &logic.outs[k] {
            let Some(net) = net else { continue };
            if lo[net] == hi[net] {
                continue;
            }
            let mut fanin = Vec::new();
            for v in f.vars() {
                if let Some((_, Conn::Net(n))) = inst.conns.iter().find(|(p, _)| *p == v) {
                    if n == from {
                        fanin.push(None);
                    } else if let Some(j) = index.get(n.as_str()) {
                        fanin.push(Some(*j));
                    }
                }
            }
            let depth = 1 + fanin.iter().map(|j| j.map_or(0, |j| sw[j].depth)).max().unwrap_or(0);
            index.insert(net, sw.len());
            sw.push(Switching {
                net: net.clone(),
                inst: inst.name.clone(),
                cell: inst.cell.clone(),
                pin: pin.clone(),
                high_with_from_high: hi[net],
                fanin,
                depth,
            });
        }
    }
    // By depth, ties in evaluation order; fanin indices follow.
    let mut perm: Vec<usize> = (0..sw.len()).collect();
    perm.sort_by_key(|&j| sw[j].depth);
    let mut new_of = vec![0; sw.len()];
    for (new, &old) in perm.iter().enumerate() {
        new_of[old] = new;
    }
    let switching: Vec<Switching> = perm
        .iter()
        .map(|&old| {
            let mut s = sw[old].clone();
            s.fanin = s.fanin.iter().map(|j| j.map(|j| new_of[j])).collect();
            s
        })
        .collect();
    let to_index = match to_conn {
        Conn::Net(n) => switching.iter().position(|s| &s.net == n),
        Conn::Const(_) => None,
    }
    .ok_or_else(|| err!(728, "path deck {top}: output {to} does not switch with {from} under the case"))?;

    // Nodes: n<k> per net (inputs first, then in order of use), nc<k> per open output pin.
    let mut nodes: Vec<&str> = Vec::new();
    let mut node_of: HashMap<&str, String> = HashMap::new();
    for net in m.inputs.iter().map(String::as_str).chain(m.instances.iter().flat_map(|i| {
        i.conns.iter().filter_map(|(_, c)| match c {
            Conn::Net(n) => Some(n.as_str()),
            Conn::Const(_) => None,
        })
    })) {
        if !node_of.contains_key(net) {
            node_of.insert(net, format!("n{}", nodes.len()));
            nodes.push(net);
        }
    }
    let th = &header.thresholds;
    let vdd = header.nom_voltage;
    let v = |pct: f64| fmt(vdd * pct / 100.0);
    let mut names = String::new();
    for (k, net) in nodes.iter().enumerate() {
        names += &format!("* n{k} {}\n", comment(net));
    }
    let mut holds = String::new();
    for i in m.inputs.iter().filter(|i| *i != from) {
        let b = ports[i.as_str()];
        holds += &format!(
            "Vhold_{} {} 0 {}\n",
            node_of[i.as_str()],
            node_of[i.as_str()],
            if b { fmt(vdd) } else { "0".into() }
        );
    }
    let mut insts = String::new();
    let mut used: Vec<&Subckt> = Vec::new();
    let mut open = 0;
    for (k, inst) in m.instances.iter().enumerate() {
        let sc = subckts
            .iter()
            .find(|s| s.name == inst.cell)
            .ok_or_else(|| err!(722, "path deck: no subckt for {}", inst.cell))?;
        let mut conns = Vec::new();
        for p in &sc.ports {
            let c = inst.conns.iter().find(|(pin, _)| pin == p).map(|(_, c)| c);
            conns.push(match (p.as_str(), c) {
                ("VPWR" | "VPB" | "VGND" | "VNB", Some(_)) => {
                    return Err(err!(723, "path deck: {}.{p} is connected; leave the supplies out", inst.name));
                }
                ("VPWR" | "VPB", None) => rail(true),
                ("VGND" | "VNB", None) => rail(false),
                (_, Some(Conn::Net(net))) => node_of[net.as_str()].clone(),
                (_, Some(Conn::Const(b))) => rail(*b),
                (p, None) if logic.cells[k].pin(p).is_some_and(|q| q.direction == Direction::Output) => {
                    open += 1;
                    format!("nc{}", open - 1)
                }
                (p, None) => return Err(err!(723, "path deck: {}.{p} unconnected", inst.name)),
            });
        }
        insts += &format!("* x{k} {} {}\nx{k} {} {}\n", comment(&inst.name), sc.name, conns.join(" "), sc.name);
        if !used.iter().any(|u| u.name == sc.name) {
            used.push(sc);
        }
    }
    let mut loads = String::new();
    for (k, (o, c)) in m.outputs.iter().enumerate() {
        loads += &match c {
            Conn::Net(n) => format!("* output {}\nCload{k} {} 0 {}p\n", comment(o), node_of[n.as_str()], fmt(load)),
            Conn::Const(b) => format!("* output {} is the constant {}: no load\n", comment(o), u8::from(*b)),
        };
    }

    // The window after each edge grows with the longest switching chain.
    let depth = switching.iter().map(|s| s.depth).max().unwrap_or(0);
    let mut st = Stimulus::new(slew, load, th, TMAX_NS);
    let extra = STAGE_NS * depth as f64;
    st.t_f0 += extra;
    st.t_f1 += extra;
    st.tstop += 2.0 * extra;
    let mut meas = String::new();
    let dir = |rises: bool| if rises { "RISE" } else { "FALL" };
    for (e, input_rises, td) in [("r", true, st.t_r0), ("f", false, st.t_f0)] {
        for (k, s) in switching.iter().enumerate() {
            let rises = s.high_with_from_high == input_rises;
            let th_out = if rises { th.output_threshold_pct_rise } else { th.output_threshold_pct_fall };
            meas += &format!(
                ".meas tran {e}{k} WHEN v({})={} {}=1 TD={}\n",
                node_of[s.net.as_str()],
                v(th_out),
                dir(rises),
                ns(td)
            );
        }
        let s = &switching[to_index];
        let rises = s.high_with_from_high == input_rises;
        let (lo, hi) = if rises {
            (th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise)
        } else {
            (th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall)
        };
        for (q, pct) in [("lo", lo), ("hi", hi)] {
            meas += &format!(
                ".meas tran {e}_{q} WHEN v({})={} {}=1 TD={}\n",
                node_of[s.net.as_str()],
                v(pct),
                dir(rises),
                ns(td)
            );
        }
    }
    let mut vars = stimulus::vars(&st);
    vars.extend([
        ("top", comment(top)),
        ("from", comment(from)),
        ("to", comment(to)),
        ("slew", fmt(slew)),
        ("load", fmt(load)),
        ("names", names),
        ("models", models.display().to_string()),
        ("temp", fmt(header.nom_temperature)),
        ("subckts", used.iter().map(|s| s.to_spice()).collect()),
        ("vdd", fmt(vdd)),
        ("in", node_of[from].clone()),
        ("holds", holds),
        ("instances", insts),
        ("loads", loads),
        ("v_in_rise", v(th.input_threshold_pct_rise)),
        ("v_in_fall", v(th.input_threshold_pct_fall)),
        ("measures", meas),
    ]);
    let deck = fill(&format!("path.{}.{}.{}", top, from, to), PATH_TRAN, &vars)?;
    Ok(PathDeck {
        deck,
        from: from.to_string(),
        to: to.to_string(),
        switching,
        to_index,
        t_fall_start: st.t_f0 * 1e-9,
        derate: th.slew_derate_from_library,
    })
}

impl PathDeck {
    /// Arrivals and `to`'s slew per input edge from the deck's measures. Error 724: a measure
    /// missing, or the rise edge still crossing when the fall starts (window too short).
    pub fn read(&self, r: &Measures) -> Result<PathSim> {
        let name = &self.deck.name;
        let g = |k: &str| r.get(k).copied().ok_or_else(|| err!(724, "deck {name}: measure {k} missing"));
        let edge = |e: &str, input_rises: bool| -> Result<EdgeSim> {
            let t_in = g(if input_rises { "t_in_rise" } else { "t_in_fall" })?;
            let mut stages = Vec::new();
            for (k, s) in self.switching.iter().enumerate() {
                let t = g(&format!("{e}{k}"))?;
                if input_rises && t >= self.t_fall_start {
                    return Err(err!(
                        724,
                        "deck {name}: {} crosses at {:.4} ns, after the input's fall starts at {:.4} ns: settle window too short",
                        s.net,
                        t * 1e9,
                        self.t_fall_start * 1e9
                    ));
                }
                stages.push(StageArrival {
                    inst: s.inst.clone(),
                    pin: s.pin.clone(),
                    net: s.net.clone(),
                    rises: s.high_with_from_high == input_rises,
                    arrival: (t - t_in) * 1e9,
                });
            }
            let (lo, hi) = (g(&format!("{e}_lo"))?, g(&format!("{e}_hi"))?);
            if input_rises && lo.max(hi) >= self.t_fall_start {
                return Err(err!(724, "deck {name}: {} still slewing when the input's fall starts", self.to));
            }
            let mut path = vec![self.to_index];
            let mut at = self.to_index;
            // The latest switching input at each stage; `from` (None) ends the walk.
            while let Some(Some(j)) = self.switching[at].fanin.iter().copied().max_by(|a, b| {
                let t = |x: &Option<usize>| x.map_or(f64::NEG_INFINITY, |j| stages[j].arrival);
                t(a).total_cmp(&t(b))
            }) {
                path.push(j);
                at = j;
            }
            path.reverse();
            let to = &stages[self.to_index];
            Ok(EdgeSim {
                input_rises,
                to_rises: to.rises,
                arrival: to.arrival,
                slew: (hi - lo).abs() * 1e9 / self.derate,
                stages,
                path,
            })
        };
        Ok(PathSim { rise: edge("r", true)?, fall: edge("f", false)? })
    }
}

/// Build and run the deck of `path_deck`.
pub fn simulate_path(
    runner: &Runner,
    m: &Flat,
    pb: &PathBench,
    from: &str,
    to: &str,
    case: &[(String, bool)],
) -> Result<PathSim> {
    let d = path_deck(m, pb, from, to, case)?;
    d.read(&runner.run(&d.deck)?)
}

/// A netlist with one input and one output: per switching stage, its arrival after the input
/// rise and after the input fall.
pub fn simulate(runner: &Runner, m: &Flat, pb: &PathBench) -> Result<SimPath> {
    let (input, output) = match (m.inputs.as_slice(), m.outputs.as_slice()) {
        ([i], [(o, _)]) => (i, o),
        _ => return Err(err!(720, "path deck: {} needs exactly one input and one output", m.name)),
    };
    let sim = simulate_path(runner, m, pb, input, output, &[])?;
    let per = |e: &EdgeSim| e.stages.iter().map(|s| (s.inst.clone(), s.arrival)).collect();
    Ok(SimPath { rise: per(&sim.rise), fall: per(&sim.fall) })
}

/// One row of tests/cases/paths.tsv.
#[derive(Debug, Clone, PartialEq)]
pub struct PathCase {
    pub name: String,
    /// The Verilog file, relative to the manifest's folder.
    pub verilog: String,
    pub top: String,
    pub from: String,
    pub to: String,
    /// Every input but `from` at its constant.
    pub case: Vec<(String, bool)>,
    /// ns
    pub input_transition: f64,
    /// pF, on every output port
    pub load: f64,
}

/// The header line of the manifest.
pub const MANIFEST_HEADER: [&str; 8] = ["name", "verilog", "top", "from", "to", "case", "input_transition", "load"];

/// `a=0 b[2]=1` (or `-` for none) as (port, level) pairs. Error 729.
pub fn parse_case(s: &str) -> Result<Vec<(String, bool)>> {
    if s.trim() == "-" {
        return Ok(Vec::new());
    }
    s.split_whitespace()
        .map(|kv| match kv.rsplit_once('=') {
            Some((p, "0")) if !p.is_empty() => Ok((p.to_string(), false)),
            Some((p, "1")) if !p.is_empty() => Ok((p.to_string(), true)),
            _ => Err(err!(729, "case `{kv}` is not PORT=0 or PORT=1")),
        })
        .collect()
}

/// The manifest: a header line, then one tab-separated row per case; `#` lines and blank
/// lines are skipped. Error 729 names the line.
pub fn read_manifest(text: &str) -> Result<Vec<PathCase>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    match lines.next() {
        Some((_, h)) if h.split('\t').map(str::trim).eq(MANIFEST_HEADER) => {}
        _ => return Err(err!(729, "manifest: the first line must be the header {}", MANIFEST_HEADER.join(" "))),
    }
    let mut out: Vec<PathCase> = Vec::new();
    for (i, l) in lines {
        let f: Vec<&str> = l.split('\t').map(str::trim).collect();
        let at = |what: &str| err!(729, "manifest line {}: {what}", i + 1);
        if f.len() != MANIFEST_HEADER.len() {
            return Err(at(&format!("{} columns, want {}", f.len(), MANIFEST_HEADER.len())));
        }
        let num = |s: &str, what: &str| -> Result<f64> {
            match s.parse::<f64>() {
                Ok(x) if x > 0.0 && x.is_finite() => Ok(x),
                _ => Err(at(&format!("{what} `{s}` is not a positive number"))),
            }
        };
        let c = PathCase {
            name: f[0].to_string(),
            verilog: f[1].to_string(),
            top: f[2].to_string(),
            from: f[3].to_string(),
            to: f[4].to_string(),
            case: parse_case(f[5]).map_err(|e| at(&e.msg))?,
            input_transition: num(f[6], "input_transition")?,
            load: num(f[7], "load")?,
        };
        if out.iter().any(|o| o.name == c.name) {
            return Err(at(&format!("case {} twice", c.name)));
        }
        out.push(c);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Instance;

    fn lib(cell: &str) -> Library {
        let p = format!("{}/samples/meltcalc_sky130_fd_sc_hd__{cell}__tt_025C_1v80.lib", env!("CARGO_MANIFEST_DIR"));
        crate::liberty::read_library_file(Path::new(&p)).unwrap()
    }

    /// A subckt with the kit's port order and no devices: enough for the deck's text.
    fn subckt(cell: &str, ports: &[&str]) -> Subckt {
        Subckt {
            name: format!("sky130_fd_sc_hd__{cell}"),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices: vec![],
            extra: vec![],
        }
    }

    fn inst(cell: &str, name: &str, conns: &[(&str, &str)]) -> Instance {
        Instance {
            cell: format!("sky130_fd_sc_hd__{cell}"),
            name: name.into(),
            conns: conns
                .iter()
                .map(|(p, n)| {
                    let c = match *n {
                        "1'b0" => Conn::Const(false),
                        "1'b1" => Conn::Const(true),
                        n => Conn::Net(n.into()),
                    };
                    (p.to_string(), c)
                })
                .collect(),
            line: 1,
        }
    }

    struct Bench {
        libs: Vec<Library>,
        subckts: Vec<Subckt>,
    }

    fn bench() -> Bench {
        Bench {
            libs: ["inv_2", "nand3_1", "fa_1", "xor2_1"].iter().map(|c| lib(c)).collect(),
            subckts: vec![
                subckt("inv_2", &["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
                subckt("nand3_1", &["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]),
                subckt("fa_1", &["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]),
                subckt("xor2_1", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]),
            ],
        }
    }

    fn pb(b: &Bench) -> PathBench<'_> {
        PathBench {
            libs: &b.libs,
            subckts: &b.subckts,
            models: Path::new("/models.lib"),
            header: &b.libs[0].header,
            slew: 0.05,
            load: 0.01,
        }
    }

    /// Net names that ngspice would misread or merge: a bus bit, a hierarchical name, an
    /// escaped name with braces, two names that differ only in case.
    fn awkward() -> Flat {
        Flat {
            name: "top".into(),
            inputs: vec!["in".into(), "A[0]".into(), "a[0]".into(), "s{x}".into()],
            outputs: vec![
                ("y".into(), Conn::Net("y".into())),
                ("co".into(), Conn::Net("u1/N3".into())),
                ("z".into(), Conn::Const(false)),
            ],
            instances: vec![
                inst("inv_2", "u1/u0", &[("A", "in"), ("Y", "u1/n3")]),
                inst("fa_1", "u1/fa", &[("A", "u1/n3"), ("B", "A[0]"), ("CIN", "a[0]"), ("COUT", "u1/N3")]),
                inst("nand3_1", "\\odd{{name}}", &[("A", "u1/N3"), ("B", "1'b1"), ("C", "s{x}"), ("Y", "y")]),
            ],
            ..Flat::default()
        }
    }

    fn case(s: &str) -> Vec<(String, bool)> {
        parse_case(s).unwrap()
    }

    #[test]
    fn awkward_names_become_numbered_nodes() {
        let b = bench();
        let d = path_deck(&awkward(), &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap();
        let text = &d.deck.text;
        for line in text.lines().filter(|l| !l.starts_with('*') && !l.starts_with(".lib")) {
            for bad in ["[", "/", "{", "}", "\\"] {
                assert!(!line.contains(bad), "`{bad}` in deck line `{line}`");
            }
        }
        // u1/n3 and u1/N3 are two nodes; every net gets one.
        assert!(text.contains("* n4 u1/n3\n") && text.contains("* n5 u1/N3\n"), "{text}");
        assert!(text.contains("Vhold_n1 n1 0 1.8\n") && text.contains("Vhold_n2 n2 0 0\n"), "{text}");
        // fa_1's SUM is open, nand3_1's B tied high, the constant output carries no load.
        assert!(text.contains("x1 n4 n1 n2 0 0 vpwr vpwr n5 nc0 sky130_fd_sc_hd__fa_1\n"), "{text}");
        assert!(text.contains("x2 n5 vpwr n3 0 0 vpwr vpwr n6 sky130_fd_sc_hd__nand3_1\n"), "{text}");
        assert!(
            text.contains("Cload0 n6 0 0.01p\n* output co\nCload1 n5 0 0.01p\n* output z is the constant 0: no load\n"),
            "{text}"
        );
        // in -> u1/n3 (falls) -> u1/N3 = COUT (A=1: B!=CIN, follows A, falls) -> y (rises)
        let sw: Vec<(&str, bool, usize)> =
            d.switching.iter().map(|s| (s.net.as_str(), s.high_with_from_high, s.depth)).collect();
        assert_eq!(sw, [("u1/n3", false, 1), ("u1/N3", false, 2), ("y", true, 3)]);
        assert_eq!(d.to_index, 2);
        assert!(text.contains(".meas tran r0 WHEN v(n4)=0.9 FALL=1 TD=0.05n\n"), "{text}");
        assert!(text.contains(".meas tran r2 WHEN v(n6)=0.9 RISE=1 TD=0.05n\n"), "{text}");
        assert!(text.contains(".meas tran r_lo WHEN v(n6)=0.36 RISE=1"), "{text}");
        assert!(text.contains(".meas tran f_lo WHEN v(n6)=0.36 FALL=1"), "{text}");
        assert!(text.contains(".meas tran f2 WHEN v(n6)=0.9 FALL=1"), "{text}");
        // fall edge after three stages of allowance
        let td: Vec<&str> = text.lines().filter(|l| l.starts_with(".meas tran f0 ")).collect();
        let t_f0: f64 = 0.05 + (2.0 * 0.05 / 0.6 + 1.0 + 30.0 * 0.01_f64).max(0.05 / 0.6) + 3.0 * STAGE_NS;
        assert!(td[0].ends_with(&format!("TD={}n", fmt(t_f0))), "{td:?} {t_f0}");
    }

    #[test]
    fn read_walks_the_latest_input_back_from_to() {
        let b = bench();
        let d = path_deck(&awkward(), &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap();
        let mut m = Measures::new();
        for (k, v) in [("t_in_rise", 0.1e-9), ("t_in_fall", 5e-9), ("r0", 0.12e-9), ("r1", 0.4e-9), ("r2", 0.5e-9)] {
            m.insert(k.into(), v);
        }
        for (k, v) in [("f0", 5.03e-9), ("f1", 5.3e-9), ("f2", 5.35e-9), ("r_lo", 0.48e-9), ("r_hi", 0.52e-9)] {
            m.insert(k.into(), v);
        }
        m.insert("f_hi".into(), 5.34e-9);
        m.insert("f_lo".into(), 5.37e-9);
        let s = d.read(&m).unwrap();
        assert_eq!(s.rise.path, [0, 1, 2]);
        assert!((s.rise.arrival - 0.4).abs() < 1e-9 && (s.rise.slew - 0.04).abs() < 1e-9, "{:?}", s.rise);
        assert!(s.rise.to_rises && !s.fall.to_rises && !s.rise.stages[0].rises && s.fall.stages[0].rises);
        assert!((s.fall.arrival - 0.35).abs() < 1e-9 && (s.fall.slew - 0.03).abs() < 1e-9, "{:?}", s.fall);
        // A rise-edge crossing after the fall starts: the window was too short.
        m.insert("r2".into(), d.t_fall_start + 1e-12);
        let e = d.read(&m).unwrap_err();
        assert_eq!(e.code, 724, "{e}");
        m.remove("r2");
        assert_eq!(d.read(&m).unwrap_err().code, 724);
    }

    #[test]
    fn every_side_input_needs_its_constant() {
        let b = bench();
        let (m, pb) = (awkward(), pb(&b));
        let code = |from: &str, to: &str, c: &str| path_deck(&m, &pb, from, to, &case(c)).unwrap_err();
        let e = code("in", "y", "A[0]=1 s{x}=1");
        assert_eq!(e.code, 725);
        assert!(e.msg.contains("input a[0] has no case constant"), "{e}");
        assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 in=0").code, 726);
        assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 q=0").code, 726);
        assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 A[0]=0").code, 726);
        assert_eq!(code("u1/n3", "y", "A[0]=1 a[0]=0 s{x}=1").code, 726);
        assert_eq!(code("in", "u1/n3", "A[0]=1 a[0]=0 s{x}=1").code, 726);
        // B = CIN: COUT no longer follows A, so nothing after u1/n3 switches.
        assert_eq!(code("in", "y", "A[0]=1 a[0]=1 s{x}=1").code, 728);
        assert_eq!(code("in", "z", "A[0]=1 a[0]=0 s{x}=1").code, 728);
        // s{x} = 0 holds y high.
        assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=0").code, 728);
    }

    #[test]
    fn logic_errors_name_the_net() {
        let b = bench();
        let mut m = awkward();
        m.instances[2].conns[2].1 = Conn::Net("nowhere".into());
        let e = path_deck(&m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err();
        assert_eq!(e.code, 727);
        assert!(e.msg.contains("net nowhere"), "{e}");
        let mut m = awkward();
        m.instances[0].conns[0].1 = Conn::Net("y".into());
        let e = path_deck(&m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err();
        assert_eq!(e.code, 727);
        assert!(e.msg.contains("loop"), "{e}");
        let mut m = awkward();
        m.instances[0].conns[1].1 = Conn::Net("y".into());
        assert_eq!(path_deck(&m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err().code, 727);
        let mut m = awkward();
        m.instances[1].conns.remove(2);
        assert_eq!(path_deck(&m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err().code, 723);
        let mut m = awkward();
        m.outputs.push(("open".into(), Conn::Net("open".into())));
        let e = path_deck(&m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err();
        assert_eq!(e.code, 727);
        assert!(e.msg.contains("output open"), "{e}");
    }

    #[test]
    fn xor_chain_directions_follow_the_constants() {
        let b = bench();
        let m = Flat {
            name: "x".into(),
            inputs: vec!["in".into(), "p".into(), "q".into()],
            outputs: vec![("o".into(), Conn::Net("o".into()))],
            instances: vec![
                inst("xor2_1", "u1", &[("A", "in"), ("B", "p"), ("X", "m")]),
                inst("xor2_1", "u2", &[("A", "q"), ("B", "m"), ("X", "o")]),
            ],
            ..Flat::default()
        };
        for (c, m_hi, o_hi) in [("p=0 q=0", true, true), ("p=1 q=0", false, false), ("p=0 q=1", true, false)] {
            let d = path_deck(&m, &pb(&b), "in", "o", &case(c)).unwrap();
            let hi: Vec<bool> = d.switching.iter().map(|s| s.high_with_from_high).collect();
            assert_eq!(hi, [m_hi, o_hi], "{c}");
        }
    }

    #[test]
    fn manifest_rows_and_errors() {
        let h = MANIFEST_HEADER.join("\t");
        let text = format!(
            "{h}\n# a comment\n\nc1\tc1.v\ttop\ta\ty\tb[2]=1 c=0\t0.1\t0.01\nc2\tc2.v\tt\ta\ty\t-\t0.05\t0.005\n"
        );
        let rows = read_manifest(&text).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0].case, [("b[2]".to_string(), true), ("c".to_string(), false)]);
        assert!(rows[1].case.is_empty() && rows[1].load == 0.005);
        for bad in [
            "c1\tc1.v\ttop\ta\ty\tb=2\t0.1\t0.01",
            "c1\tc1.v\ttop\ta\ty\t=1\t0.1\t0.01",
            "c1\tc1.v\ttop\ta\ty\t-\t-0.1\t0.01",
            "c1\tc1.v\ttop\ta\ty\t-\t0.1",
            "c2\tc2.v\tt\ta\ty\t-\t0.05\t0.005",
        ] {
            let e = read_manifest(&format!("{h}\nc2\tc2.v\tt\ta\ty\t-\t0.05\t0.005\n{bad}\n")).unwrap_err();
            assert_eq!(e.code, 729, "{bad}: {e}");
            assert!(e.msg.contains("line 3"), "{e}");
        }
        assert_eq!(read_manifest("name\tverilog\n").unwrap_err().code, 729);
    }
}
