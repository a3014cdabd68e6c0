//! The path deck's text: nodes, held inputs, instances, loads, the window and the measures;
//! and reading its measures back.

use super::switching::switching;
use super::{COMPACT_FACTOR, COMPACT_NS, EdgeSim, Extent, PathBench, PathSim, STAGE_NS, StageArrival, Switching};
use crate::dcalc::calc::{Constraints, Dcalc, MinMax};
use crate::dcalc::graph::Graph;
use crate::deck::stimulus::{self, Stimulus, TMAX_NS, fmt, ns};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Direction, Thresholds};
use crate::netlist::{Conn, Flat};
use crate::run::Measures;
use std::collections::{BTreeMap, HashMap, HashSet};

const PATH_TRAN: &str = include_str!("../../../templates/path_tran.sp");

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
    pub(super) t_fall_start: f64,
    derate: f64,
    vdd: f64,
    /// Ammeters and charge measures in the deck (not in `Extent::Whole`).
    charge: bool,
    th: Thresholds,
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
/// at `to`. Errors: 722 no subckt, 723 a pin unconnected or a supply connected, 725 an input
/// without a case constant, 726 `from`/`to`/`case` not ports as they should be, 727 a level
/// the functions leave unknown, 728 `to` does not switch; the netlist's own errors
/// (811-815, naming the line) come from the delay calculator's graph.
pub fn path_deck(m: &Flat, pb: &PathBench, from: &str, to: &str, case: &[(String, bool)]) -> Result<PathDeck> {
    let PathBench { libs, subckts, models, header, slew, load, extent } = *pb;
    let top = &m.name;
    if !m.inputs.iter().any(|i| i == from) {
        return Err(err!(726, "path deck {top}: from {from} is not an input port"));
    }
    let to_conn = match m.outputs.iter().find(|(o, _)| o == to) {
        Some((_, c)) => c,
        None => return Err(err!(726, "path deck {top}: to {to} is not an output port")),
    };
    let mut ports: BTreeMap<String, bool> = BTreeMap::new();
    for (p, v) in case {
        if p == from {
            return Err(err!(726, "path deck {top}: case holds {p}, which is the path's input"));
        }
        if !m.inputs.contains(p) {
            return Err(err!(726, "path deck {top}: case names {p}, which is not an input port"));
        }
        if ports.insert(p.clone(), *v).is_some() {
            return Err(err!(726, "path deck {top}: case names {p} twice"));
        }
    }
    if let Some(i) = m.inputs.iter().find(|i| *i != from && !ports.contains_key(*i)) {
        return Err(err!(
            725,
            "path deck {top}: input {i} has no case constant (the transistor-level run needs every side input fixed)"
        ));
    }

    // Which nets switch, and the order they switch in.
    let g = Graph::build(libs, m)?;
    let switching = switching(&g, from, &ports)?;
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
        let b = ports[i];
        holds += &format!(
            "Vhold_{} {} 0 {}\n",
            node_of[i.as_str()],
            node_of[i.as_str()],
            if b { fmt(vdd) } else { "0".into() }
        );
    }
    let mut insts = String::new();
    let mut ammeters = String::new();
    let mut used: Vec<&Subckt> = Vec::new();
    let mut open = 0;
    // Compact: the instances that drive or load a switching net; what else they read is held.
    let switching_nets: HashSet<&str> = switching.iter().map(|s| s.net.as_str()).chain([from]).collect();
    let kept: Vec<bool> = m
        .instances
        .iter()
        .map(|i| {
            extent != Extent::Compact
                || i.conns.iter().any(|(_, c)| matches!(c, Conn::Net(n) if switching_nets.contains(n.as_str())))
        })
        .collect();
    // Nets a kept instance drives, and the level of every net with `from` low.
    let driven: HashSet<usize> = g.stages.iter().filter(|st| kept[st.inst]).map(|st| st.net).collect();
    let low = {
        let mut c = ports.clone();
        c.insert(from.to_string(), false);
        crate::dcalc::sim::values(&g, &c)?
    };
    let mut held = String::new();
    let mut held_nets: HashSet<usize> = HashSet::new();
    for (k, inst) in m.instances.iter().enumerate().filter(|(k, _)| kept[*k]) {
        for (p, c) in &inst.conns {
            let Conn::Net(net) = c else { continue };
            let n = g.net(net).expect("a net of the graph");
            let output = g.insts[k].cell.pin(p).is_some_and(|q| q.direction == Direction::Output);
            if output || driven.contains(&n) || m.inputs.contains(net) || !held_nets.insert(n) {
                continue;
            }
            let level = low[n].ok_or_else(|| err!(727, "path deck {top}: the level of {net} is unknown"))?;
            let node = &node_of[net.as_str()];
            held += &format!(
                "* {} held: its driver is not in the compact deck\nVheld_{node} {node} 0 {}\n",
                comment(net),
                if level { fmt(vdd) } else { "0".into() }
            );
        }
    }
    for (k, inst) in m.instances.iter().enumerate() {
        if !kept[k] {
            continue;
        }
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
                // A switching net's driver reaches it through its ammeter (Vq<j>), except in
                // the whole deck (kept as it was: an ammeter there makes the operating point of
                // inv_chain11_p1 singular at the damaged stage's output).
                (_, Some(Conn::Net(net))) => {
                    let of = |s: &Switching| &s.net == net && s.inst == inst.name && s.pin == *p;
                    match switching.iter().position(of).filter(|_| extent != Extent::Whole) {
                        Some(j) => {
                            let n = &node_of[net.as_str()];
                            // Fq/Cq integrate the ammeter's current: v(nq<j>) is the charge
                            // delivered, in pC; Rq gives the node a DC path.
                            ammeters += &format!(
                                "Vq{j} {n}q {n} 0\nFq{j} 0 nq{j} Vq{j} 1\nCq{j} nq{j} 0 1p\nRq{j} nq{j} 0 1e12\n"
                            );
                            format!("{}q", node_of[net.as_str()])
                        }
                        None => node_of[net.as_str()].clone(),
                    }
                }
                (_, Some(Conn::Const(b))) => rail(*b),
                (p, None) if g.insts[k].cell.pin(p).is_some_and(|q| q.direction == Direction::Output) => {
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
    // Compact: a kept driver's loads that are not in the deck, as their Liberty pin caps.
    let mut left: BTreeMap<usize, f64> = BTreeMap::new();
    for (k, inst) in m.instances.iter().enumerate().filter(|(k, _)| !kept[*k]) {
        for (p, c) in &inst.conns {
            let (Conn::Net(net), Some(pin)) = (c, g.insts[k].cell.pin(p)) else { continue };
            let n = g.net(net).expect("a net of the graph");
            if pin.direction == Direction::Input && driven.contains(&n) {
                *left.entry(n).or_default() += pin.capacitance.unwrap_or(0.0);
            }
        }
    }
    for (n, c) in left {
        let node = &node_of[g.nets[n].as_str()];
        loads += &format!(
            "* loads of {} not in the compact deck: their pin caps\nCleft_{node} {node} 0 {}p\n",
            comment(&g.nets[n]),
            fmt(c)
        );
    }
    for (k, (o, c)) in m.outputs.iter().enumerate() {
        loads += &match c {
            Conn::Net(n) if !driven.contains(&g.net(n).expect("a net of the graph")) && extent == Extent::Compact => {
                format!("* output {} is not in the compact deck: no load\n", comment(o))
            }
            Conn::Net(n) => format!("* output {}\nCload{k} {} 0 {}p\n", comment(o), node_of[n.as_str()], fmt(load)),
            Conn::Const(b) => format!("* output {} is the constant {}: no load\n", comment(o), u8::from(*b)),
        };
    }

    // The window after each edge grows with the longest switching chain.
    let depth = switching.iter().map(|s| s.depth).max().unwrap_or(0);
    let mut st = Stimulus::new(slew, load, th, TMAX_NS);
    let extra = match extent {
        Extent::Whole => STAGE_NS * depth as f64,
        // The calculator's latest arrival stands for the conservative window's fixed settle.
        _ => {
            (COMPACT_FACTOR * latest_arrival(m, pb, from, &ports)? + COMPACT_NS).min(STAGE_NS * depth as f64)
                - stimulus::SETTLE_NS
        }
    };
    st.t_f0 += extra;
    st.t_f1 += extra;
    st.tstop += 2.0 * extra;
    let meas = measures(&switching, &st, th, vdd, extent != Extent::Whole, &|net| node_of[net].clone());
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
        ("holds", holds + &held),
        ("instances", insts + &ammeters),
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
        vdd,
        charge: extent != Extent::Whole,
        th: th.clone(),
    })
}

/// An output edge's sampled levels as fractions of its swing, in the order it crosses them: its
/// first slew threshold, halfway to the output threshold, the output threshold, halfway on,
/// its second slew threshold (`_lo`/`_hi` in the edge's order, `_s0`, the crossing, `_s1`).
fn swing_levels(th: &Thresholds, rises: bool) -> [f64; 5] {
    let (first, mid, second) = if rises {
        (th.slew_lower_threshold_pct_rise, th.output_threshold_pct_rise, th.slew_upper_threshold_pct_rise)
    } else {
        (
            100.0 - th.slew_upper_threshold_pct_fall,
            100.0 - th.output_threshold_pct_fall,
            100.0 - th.slew_lower_threshold_pct_fall,
        )
    };
    [first, (first + mid) / 2.0, mid, (mid + second) / 2.0, second].map(|x| x / 100.0)
}

/// A fraction of an edge's swing as a fraction of VDD.
fn of_vdd(x: f64, rises: bool) -> f64 {
    if rises { x } else { 1.0 - x }
}

/// The calculator's latest arrival (ns) of any net after either edge of `from`, max analysis,
/// with the side inputs at `case`.
fn latest_arrival(m: &Flat, pb: &PathBench, from: &str, case: &BTreeMap<String, bool>) -> Result<f64> {
    let mut cons = Constraints::uniform(m, pb.slew, pb.load);
    cons.case = case.clone();
    let d = Dcalc::new(pb.libs, m, &cons)?;
    let arr = d.arrivals(&[d.graph.net(from).expect("from is an input")]);
    Ok(arr.at[MinMax::Max as usize].iter().flatten().flatten().map(|e| e.time).fold(0.0, f64::max))
}

/// The measures, after each input edge (from its start, `td`, to the next edge's start or the
/// end of the run), of every switching net `k`: `<e><k>` its first output-threshold crossing in
/// the direction the logic gives, `<e><k>_lo`/`_hi` its slew thresholds, `<e><k>_c` its first
/// crossing either way, `<e><k>_q0`/`_q` the charge its driver has delivered through `Vq<k>`
/// (pC) at its first slew threshold crossing and at its output threshold crossing (from the
/// edge's start it would hold the charge a neighbour's earlier edge couples in) (with `charge`:
/// not in the whole deck, which has no ammeters); `r<k>_op`
/// its first crossing against the rise edge's direction (in the fall window when it toggles
/// once) and `x<k>_last` its last crossing of the run (the fall edge's, when it toggles once).
/// `<e>` is `r` (input rise) or `f`.
fn measures(
    switching: &[Switching],
    st: &Stimulus,
    th: &Thresholds,
    vdd: f64,
    charge: bool,
    node: &dyn Fn(&str) -> String,
) -> String {
    let v = |pct: f64| fmt(vdd * pct / 100.0);
    let mut meas = String::new();
    let dir = |rises: bool| if rises { "RISE" } else { "FALL" };
    for (e, input_rises, td) in [("r", true, st.t_r0), ("f", false, st.t_f0)] {
        for (k, s) in switching.iter().enumerate() {
            let n = node(&s.net);
            let rises = s.high_with_from_high == input_rises;
            let th_out = if rises { th.output_threshold_pct_rise } else { th.output_threshold_pct_fall };
            let (lo, hi) = if rises {
                (th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise)
            } else {
                (th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall)
            };
            let (d, t) = (dir(rises), ns(td));
            meas += &format!(".meas tran {e}{k} WHEN v({n})={} {d}=1 TD={t}\n", v(th_out));
            for (q, pct) in [("lo", lo), ("hi", hi)] {
                meas += &format!(".meas tran {e}{k}_{q} WHEN v({n})={} {d}=1 TD={t}\n", v(pct));
            }
            meas += &format!(".meas tran {e}{k}_c WHEN v({n})={} CROSS=1 TD={t}\n", v(th_out));
            // Between the slew thresholds, halfway to the output threshold on each side: the
            // edge's shape where the next stage switches.
            let x = swing_levels(th, rises);
            for (j, x) in [x[1], x[3]].iter().enumerate() {
                meas += &format!(".meas tran {e}{k}_s{j} WHEN v({n})={} {d}=1 TD={t}\n", fmt(vdd * of_vdd(*x, rises)));
            }
            if charge {
                let first = if rises { lo } else { hi };
                meas += &format!(".meas tran {e}{k}_q0 FIND v(nq{k}) WHEN v({n})={} {d}=1 TD={t}\n", v(first));
                meas += &format!(".meas tran {e}{k}_q FIND v(nq{k}) WHEN v({n})={} {d}=1 TD={t}\n", v(th_out));
            }
            if input_rises {
                meas += &format!(".meas tran r{k}_op WHEN v({n})={} {}=1 TD={t}\n", v(th_out), dir(!rises));
            } else {
                meas += &format!(".meas tran x{k}_last WHEN v({n})={} CROSS=LAST\n", v(th_out));
            }
        }
    }
    meas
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
                let m = |q: &str| g(&format!("{e}{k}{q}"));
                let (t, lo, hi) = (m("")?, m("_lo")?, m("_hi")?);
                if input_rises && t.max(lo).max(hi) >= self.t_fall_start {
                    return Err(err!(
                        724,
                        "deck {name}: {} crosses at {:.4} ns, still switching when the input's fall starts at {:.4} ns: settle window too short",
                        s.net,
                        t.max(lo).max(hi) * 1e9,
                        self.t_fall_start * 1e9
                    ));
                }
                // Once: the first crossing either way is this one, and the next one is the
                // fall edge's (after the rise), or there is none after it (after the fall).
                let once = m("_c")? == t
                    && if input_rises {
                        g(&format!("r{k}_op"))? >= self.t_fall_start
                    } else {
                        g(&format!("x{k}_last"))? == t
                    };
                let rises = s.high_with_from_high == input_rises;
                stages.push(StageArrival {
                    inst: s.inst.clone(),
                    pin: s.pin.clone(),
                    net: s.net.clone(),
                    rises,
                    arrival: (t - t_in) * 1e9,
                    slew: (hi - lo).abs() * 1e9 / self.derate,
                    shape: {
                        let x = swing_levels(&self.th, rises);
                        let at = [lo.min(hi), m("_s0")?, t, m("_s1")?, lo.max(hi)];
                        x.iter().zip(at).map(|(&x, at)| (x, (at - t) * 1e9)).collect()
                    },
                    // pC over the swing from the first slew threshold to the crossing: pF.
                    charge_cap: if self.charge {
                        let x = swing_levels(&self.th, rises);
                        (m("_q")? - m("_q0")?).abs() / (self.vdd * (x[2] - x[0]))
                    } else {
                        f64::NAN
                    },
                    once,
                });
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
            Ok(EdgeSim { input_rises, to_rises: to.rises, arrival: to.arrival, slew: to.slew, stages, path })
        };
        Ok(PathSim { rise: edge("r", true)?, fall: edge("f", false)? })
    }
}
