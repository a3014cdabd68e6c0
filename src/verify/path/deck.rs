//! The path deck's text: nodes, held inputs, instances, loads, the window and the measures;
//! and reading its measures back.

use super::switching::switching;
use super::{EdgeSim, PathBench, PathSim, STAGE_NS, StageArrival, Switching};
use crate::dcalc::graph::Graph;
use crate::deck::stimulus::{self, Stimulus, TMAX_NS, fmt, ns};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Direction, Thresholds};
use crate::netlist::{Conn, Flat};
use crate::run::Measures;
use std::collections::{BTreeMap, HashMap};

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
    let PathBench { libs, subckts, models, header, slew, load } = *pb;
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
    let meas = measures(&switching, to_index, &st, th, vdd, &|net| node_of[net].clone());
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

/// The measures: after each input edge (from its start, `td`), the first output-threshold
/// crossing of every switching net in the direction the logic gives, and `to`'s slew
/// thresholds. Names: `r<k>`/`f<k>` per net, `r_lo`/`r_hi`/`f_lo`/`f_hi` for `to`.
fn measures(
    switching: &[Switching],
    to_index: usize,
    st: &Stimulus,
    th: &Thresholds,
    vdd: f64,
    node: &dyn Fn(&str) -> String,
) -> String {
    let v = |pct: f64| fmt(vdd * pct / 100.0);
    let mut meas = String::new();
    let dir = |rises: bool| if rises { "RISE" } else { "FALL" };
    for (e, input_rises, td) in [("r", true, st.t_r0), ("f", false, st.t_f0)] {
        for (k, s) in switching.iter().enumerate() {
            let rises = s.high_with_from_high == input_rises;
            let th_out = if rises { th.output_threshold_pct_rise } else { th.output_threshold_pct_fall };
            meas +=
                &format!(".meas tran {e}{k} WHEN v({})={} {}=1 TD={}\n", node(&s.net), v(th_out), dir(rises), ns(td));
        }
        let s = &switching[to_index];
        let rises = s.high_with_from_high == input_rises;
        let (lo, hi) = if rises {
            (th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise)
        } else {
            (th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall)
        };
        for (q, pct) in [("lo", lo), ("hi", hi)] {
            meas += &format!(".meas tran {e}_{q} WHEN v({})={} {}=1 TD={}\n", node(&s.net), v(pct), dir(rises), ns(td));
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
