//! NLDM delay calculation with a lumped load, then latest-arrival propagation, as OpenSTA
//! does it with `set_input_transition` / `set_load` and no parasitics:
//! - slews and arc delays are found once per pin (dcalc/GraphDelayCalc1.cc, findArcDelay):
//!   the slew of a net for an edge is the largest slew over all arcs ending in that edge,
//!   whichever arc sets the arrival;
//! - arrivals are then the latest over arcs (arrival of the from net + arc delay).

use crate::dcalc::graph::{Driver, Graph};
use crate::err;
use crate::error::Result;
use crate::liberty::model::{Library, Pin, TimingSense};
use crate::netlist::{Netlist, flatten};
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Rf {
    Rise = 0,
    Fall = 1,
}

impl Rf {
    pub const BOTH: [Rf; 2] = [Rf::Rise, Rf::Fall];
    pub fn name(self) -> &'static str {
        match self {
            Rf::Rise => "rise",
            Rf::Fall => "fall",
        }
    }
    fn opposite(self) -> Rf {
        match self {
            Rf::Rise => Rf::Fall,
            Rf::Fall => Rf::Rise,
        }
    }
}

/// SDC-like constraints: `set_input_transition` (ns, both edges) per input port and
/// `set_load` (pF) per output port. Ports not named get 0, as in OpenSTA.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Constraints {
    pub input_transition: BTreeMap<String, f64>,
    pub load: BTreeMap<String, f64>,
}

impl Constraints {
    /// The same transition on every input and load on every output of `top`.
    pub fn uniform(netlist: &Netlist, top: &str, transition: f64, load: f64) -> Result<Constraints> {
        let m = flatten(netlist, top)?;
        Ok(Constraints {
            input_transition: m.inputs.iter().map(|p| (p.clone(), transition)).collect(),
            load: m.outputs.iter().map(|(p, _)| (p.clone(), load)).collect(),
        })
    }
}

/// Delay and output slew of one arc (one input edge to one output edge) of a stage.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcDelay {
    pub stage: usize,
    pub from_pin: String,
    pub from_net: usize,
    pub from_rf: Rf,
    pub to_rf: Rf,
    pub delay: f64,
    pub slew: f64,
}

/// Arrival of one edge on a net, with the arc it came through (None at a start point).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Event {
    pub time: f64,
    /// Index into `Dcalc::arcs`.
    pub via: Option<usize>,
}

/// Where arrivals start: every input on both edges, or one input on one edge.
#[derive(Debug, Clone, PartialEq)]
pub enum Start {
    AllInputs,
    Edge { port: String, rf: Rf },
}

#[derive(Debug, Clone)]
pub struct Arrivals {
    pub start: Start,
    /// Per net, [rise, fall].
    pub at: Vec<[Option<Event>; 2]>,
}

/// Delay calculation of a module.
#[derive(Debug, Clone)]
pub struct Dcalc<'l> {
    pub graph: Graph<'l>,
    /// Per net, [rise, fall] (ns).
    pub slew: Vec<[f64; 2]>,
    /// Per net, [rise, fall] lumped load (pF).
    pub load: Vec<[f64; 2]>,
    pub arcs: Vec<ArcDelay>,
}

/// Everything the report shows: delays, and arrivals for each input port rising and falling.
#[derive(Debug, Clone)]
pub struct Timing<'l> {
    pub top: String,
    pub dcalc: Dcalc<'l>,
    pub runs: Vec<Arrivals>,
}

/// Time `top` of `netlist` with cells from `libs` (first library holding a cell wins).
pub fn calc<'l>(libs: &'l [Library], netlist: &Netlist, top: &str, cons: &Constraints) -> Result<Timing<'l>> {
    let dcalc = Dcalc::new(libs, netlist, top, cons)?;
    let mut runs = Vec::new();
    for &n in &dcalc.graph.inputs {
        for rf in Rf::BOTH {
            runs.push(dcalc.arrivals(&Start::Edge { port: dcalc.graph.nets[n].clone(), rf })?);
        }
    }
    Ok(Timing { top: top.to_string(), dcalc, runs })
}

/// Pin capacitance seen by an edge: rise_capacitance / fall_capacitance when given, else
/// capacitance. OpenSTA stores `capacitance` for both edges and lets rise_/fall_capacitance
/// override one (liberty/LibertyReader.cc visitCapacitance/visitRiseCap/visitFallCap), and the
/// lumped load uses the driver's output edge (dcalc/GraphDelayCalc1.cc loadCap -> sdc/Sdc.cc
/// pinCaps -> LibertyPort::capacitance(rf, min_max)).
pub fn pin_cap(pin: &Pin, rf: Rf) -> f64 {
    let edge = match rf {
        Rf::Rise => pin.rise_capacitance,
        Rf::Fall => pin.fall_capacitance,
    };
    edge.or(pin.capacitance).unwrap_or(0.0)
}

impl<'l> Dcalc<'l> {
    /// Errors: 816 unknown top, 817 constraint on a port that is not an input/output, and
    /// those of `Graph::build`.
    pub fn new(libs: &'l [Library], netlist: &Netlist, top: &str, cons: &Constraints) -> Result<Dcalc<'l>> {
        let module = flatten(netlist, top)?;
        for p in cons.input_transition.keys() {
            if !module.inputs.contains(p) {
                return Err(err!(817, "input transition on {}, which is not an input of {}", p, top));
            }
        }
        for p in cons.load.keys() {
            if !module.outputs.iter().any(|(o, _)| o == p) {
                return Err(err!(817, "load on {}, which is not an output of {}", p, top));
            }
        }
        let graph = Graph::build(libs, &module)?;
        let nn = graph.nets.len();
        let mut load = vec![[0.0; 2]; nn];
        for (n, l) in load.iter_mut().enumerate() {
            let port = cons.load.get(&graph.nets[n]).copied().unwrap_or(0.0);
            for rf in Rf::BOTH {
                l[rf as usize] = port + graph.fanout[n].iter().map(|p| pin_cap(p, rf)).sum::<f64>();
            }
        }
        let mut slew = vec![[0.0; 2]; nn];
        for &n in &graph.inputs {
            let t = cons.input_transition.get(&graph.nets[n]).copied().unwrap_or(0.0);
            slew[n] = [t, t];
        }
        let mut arcs = Vec::new();
        for &s in &graph.order {
            let st = &graph.stages[s];
            for a in &st.arcs {
                let t = a.timing;
                for from_rf in Rf::BOTH {
                    for to_rf in out_edges(t.timing_sense, from_rf) {
                        let (delay_table, slew_table) = match to_rf {
                            Rf::Rise => (&t.cell_rise, &t.rise_transition),
                            Rf::Fall => (&t.cell_fall, &t.fall_transition),
                        };
                        let in_slew = slew[a.from_net][from_rf as usize];
                        let cap = load[st.net][to_rf as usize];
                        let delay = delay_table.lookup(in_slew, cap);
                        // Negative slews are clipped to zero (liberty/TableModel.cc gateDelay).
                        let out_slew = slew_table.lookup(in_slew, cap).max(0.0);
                        let merged = &mut slew[st.net][to_rf as usize];
                        *merged = merged.max(out_slew);
                        arcs.push(ArcDelay {
                            stage: s,
                            from_pin: a.from_pin.clone(),
                            from_net: a.from_net,
                            from_rf,
                            to_rf,
                            delay,
                            slew: out_slew,
                        });
                    }
                }
            }
        }
        Ok(Dcalc { graph, slew, load, arcs })
    }

    /// Latest arrivals from `start` (arrival 0 at the start edges). Ties keep the first arc.
    pub fn arrivals(&self, start: &Start) -> Result<Arrivals> {
        let g = &self.graph;
        let mut at: Vec<[Option<Event>; 2]> = vec![[None, None]; g.nets.len()];
        let seed = Event { time: 0.0, via: None };
        match start {
            Start::AllInputs => {
                for &n in &g.inputs {
                    at[n] = [Some(seed), Some(seed)];
                }
            }
            Start::Edge { port, rf } => {
                let n = g
                    .net(port)
                    .filter(|n| g.driver[*n] == Driver::Input)
                    .ok_or_else(|| err!(817, "{} is not an input port", port))?;
                at[n][*rf as usize] = Some(seed);
            }
        }
        // self.arcs is already in topological order of stages.
        for (i, a) in self.arcs.iter().enumerate() {
            let Some(from) = at[a.from_net][a.from_rf as usize] else { continue };
            let to = self.graph.stages[a.stage].net;
            let time = from.time + a.delay;
            let slot = &mut at[to][a.to_rf as usize];
            if slot.is_none_or(|e| time > e.time) {
                *slot = Some(Event { time, via: Some(i) });
            }
        }
        Ok(Arrivals { start: start.clone(), at })
    }
}

/// Output edges reached from an input edge through an arc of this sense.
fn out_edges(sense: TimingSense, from: Rf) -> Vec<Rf> {
    match sense {
        TimingSense::PositiveUnate => vec![from],
        TimingSense::NegativeUnate => vec![from.opposite()],
        TimingSense::NonUnate => vec![Rf::Rise, Rf::Fall],
    }
}

impl Arrivals {
    /// The path ending in `rf` on `net`, start first: (net, edge, arrival).
    pub fn path(&self, dcalc: &Dcalc, net: usize, rf: Rf) -> Vec<(usize, Rf, f64)> {
        let mut path = Vec::new();
        let (mut n, mut e) = (net, rf);
        while let Some(ev) = self.at[n][e as usize] {
            path.push((n, e, ev.time));
            let Some(i) = ev.via else { break };
            let a = &dcalc.arcs[i];
            (n, e) = (a.from_net, a.from_rf);
        }
        path.reverse();
        path
    }
}
