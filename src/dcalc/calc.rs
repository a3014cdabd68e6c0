//! NLDM delay calculation with lumped loads, then arrival propagation, latest (max) and
//! earliest (min), as OpenSTA does it with `set_input_transition`, `set_load`,
//! `set_case_analysis` and no parasitics:
//! - a net's load for an edge is the sum of its load pins' rise_/fall_capacitance plus the port
//!   load (dcalc/GraphDelayCalc.cc loadCap);
//! - per analysis (min, max) the slew of a net for an edge is the min / max over the live arcs
//!   ending in that edge, whichever arc sets the arrival, and each arc's delay is looked up at
//!   its input pin's slew of the same analysis;
//! - arrivals are then the latest (max) / earliest (min) over live arcs.

use crate::dcalc::caps::StateCaps;
use crate::dcalc::graph::{Driver, Graph, PinConn};
use crate::dcalc::mis;
use crate::dcalc::mode::Remedies;
use crate::dcalc::sim::{Sim, simulate};
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Direction, Library, Pin, TimingSense};
use crate::netlist::Flat;
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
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
    pub fn opposite(self) -> Rf {
        match self {
            Rf::Rise => Rf::Fall,
            Rf::Fall => Rf::Rise,
        }
    }
}

/// The two analyses: earliest and latest arrival.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum MinMax {
    Min = 0,
    Max = 1,
}

impl MinMax {
    pub const BOTH: [MinMax; 2] = [MinMax::Min, MinMax::Max];
    pub fn name(self) -> &'static str {
        match self {
            MinMax::Min => "min",
            MinMax::Max => "max",
        }
    }
    /// Whether `a` is a worse value than `b` for this analysis.
    pub fn worse(self, a: f64, b: f64) -> bool {
        match self {
            MinMax::Min => a < b,
            MinMax::Max => a > b,
        }
    }
}

/// SDC-like constraints: `set_input_transition` (ns, both edges) per input port, `set_load`
/// (pF) per output port and `set_case_analysis` per input port. Ports not named get 0 and no
/// constant, as in OpenSTA.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Constraints {
    pub input_transition: BTreeMap<String, f64>,
    pub load: BTreeMap<String, f64>,
    pub case: BTreeMap<String, bool>,
}

impl Constraints {
    /// The same transition on every input and load on every output of `flat`.
    pub fn uniform(flat: &Flat, transition: f64, load: f64) -> Constraints {
        Constraints {
            input_transition: flat.inputs.iter().map(|p| (p.clone(), transition)).collect(),
            load: flat.outputs.iter().map(|(p, _)| (p.clone(), load)).collect(),
            case: BTreeMap::new(),
        }
    }

    /// Errors: 817 a constraint on a port that is not an input / output, 819 a transition
    /// or load that is not a finite number >= 0.
    fn check(&self, flat: &Flat) -> Result<()> {
        for (p, &v) in &self.input_transition {
            if !flat.inputs.contains(p) {
                return Err(err!(817, "input transition on {p}, which is not an input of {}", flat.name));
            }
            finite_non_negative("input transition", p, v, "ns")?;
        }
        for (p, &v) in &self.load {
            if !flat.outputs.iter().any(|(o, _)| o == p) {
                return Err(err!(817, "load on {p}, which is not an output of {}", flat.name));
            }
            finite_non_negative("load", p, v, "pF")?;
        }
        Ok(())
    }
}

/// `PORT=0` or `PORT=1`, as `--case` and the path manifest write a case-analysis constant.
pub fn case_item(s: &str) -> Option<(String, bool)> {
    match s.rsplit_once('=')? {
        (p, "0") if !p.is_empty() => Some((p.to_string(), false)),
        (p, "1") if !p.is_empty() => Some((p.to_string(), true)),
        _ => None,
    }
}

fn finite_non_negative(what: &str, port: &str, v: f64, unit: &str) -> Result<()> {
    if v.is_finite() && v >= 0.0 {
        Ok(())
    } else {
        Err(err!(819, "{what} on {port} is {v} {unit}: it must be a finite number >= 0"))
    }
}

/// Delay and output slew of one edge pair of an arc, per analysis.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcDelay {
    /// Index into `Graph::arcs`.
    pub arc: usize,
    pub from_rf: Rf,
    pub to_rf: Rf,
    /// [min, max] (ns).
    pub delay: [f64; 2],
    pub slew: [f64; 2],
    pub live: bool,
}

/// Arrival of one edge on a net, with the arc edge it came through (None at a start point).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Event {
    pub time: f64,
    /// Index into `Dcalc::delays`.
    pub via: Option<usize>,
    /// The delay of that arc edge as these arrivals timed it (0 at a start point): `delays`'
    /// own, or, where the accurate mode times a stage from its causal input, the lookup at the
    /// input slews that timing gives.
    pub delay: f64,
    /// The net's slew for this edge and analysis as these arrivals timed it: `Dcalc::slew`, or
    /// the causal arc's output slew where the accurate mode times a stage from its causal input.
    pub slew: f64,
}

/// Per net, per edge; the outer index is `MinMax`.
pub type PerNet<T> = [Vec<[Option<T>; 2]>; 2];

/// Delay calculation of a flattened netlist.
#[derive(Debug, Clone)]
pub struct Dcalc<'l> {
    pub graph: Graph<'l>,
    pub sim: Sim,
    /// Per net, [rise, fall] lumped load (pF).
    pub load: Vec<[f64; 2]>,
    /// [min, max] per net per edge (ns); None where no live arc ends or the net is constant.
    pub slew: PerNet<f64>,
    /// Every edge pair of every arc whose input has a slew, stages in topological order.
    pub delays: Vec<ArcDelay>,
    /// Table lookups outside a table's index range (extrapolated), one line per kind.
    pub warnings: Vec<String>,
    /// The remedies this calculation uses (none: OpenSTA's rules).
    pub remedies: Remedies,
}

/// Arrivals from a set of start points (arrival 0 at every edge of each).
#[derive(Debug, Clone)]
pub struct Arrivals {
    /// Input ports the arrivals start from (all inputs when timing the whole design).
    pub from: Vec<usize>,
    pub at: PerNet<Event>,
    /// Multiple input switching, named per stage (`mis::notes`), when the logic fixes the order
    /// of events (one start edge, every other input held).
    pub warnings: Vec<String>,
}

/// Pin capacitance seen by an edge: rise_capacitance / fall_capacitance when given, else
/// capacitance. OpenSTA stores `capacitance` for both edges and lets rise_/fall_capacitance
/// override one (liberty/LibertyReader.cc), and the lumped load uses the driver's output edge.
pub fn pin_cap(pin: &Pin, rf: Rf) -> f64 {
    let edge = match rf {
        Rf::Rise => pin.rise_capacitance,
        Rf::Fall => pin.fall_capacitance,
    };
    edge.or(pin.capacitance).unwrap_or(0.0)
}

/// Output edges reached from an input edge through an arc of this sense.
pub fn out_edges(sense: TimingSense, from: Rf) -> &'static [Rf] {
    match (sense, from) {
        (TimingSense::PositiveUnate, Rf::Rise) | (TimingSense::NegativeUnate, Rf::Fall) => &[Rf::Rise],
        (TimingSense::PositiveUnate, Rf::Fall) | (TimingSense::NegativeUnate, Rf::Rise) => &[Rf::Fall],
        (TimingSense::NonUnate, _) => &Rf::BOTH,
    }
}

impl<'l> Dcalc<'l> {
    /// OpenSTA's rules. Errors: those of `Graph::build`, `Constraints::check` and `sim::simulate`.
    pub fn new(libs: &'l [Library], flat: &Flat, cons: &Constraints) -> Result<Dcalc<'l>> {
        Dcalc::with_remedies(libs, flat, cons, Remedies::default())
    }

    /// With `remedies` (see `Mode`). Errors: as `new`.
    pub fn with_remedies(
        libs: &'l [Library],
        flat: &Flat,
        cons: &Constraints,
        remedies: Remedies,
    ) -> Result<Dcalc<'l>> {
        Dcalc::with_state_caps(libs, flat, cons, remedies, &StateCaps::default())
    }

    /// With `remedies` and, under `state_caps`, the per-state pin caps `caps`. Errors: as `new`.
    pub fn with_state_caps(
        libs: &'l [Library],
        flat: &Flat,
        cons: &Constraints,
        remedies: Remedies,
        caps: &StateCaps,
    ) -> Result<Dcalc<'l>> {
        cons.check(flat)?;
        let graph = Graph::build(libs, flat)?;
        let sim = simulate(&graph, &cons.case)?;
        let nn = graph.nets.len();
        let mut load = vec![[0.0; 2]; nn];
        for (n, l) in load.iter_mut().enumerate() {
            for rf in Rf::BOTH {
                l[rf as usize] = graph.fanout[n].iter().map(|p| pin_cap(p, rf)).sum::<f64>();
            }
        }
        if remedies.state_caps {
            // Each load pin again, by instance: the state its cell's other inputs hold.
            for inst in &graph.insts {
                let level = |q: &str| sim.level(inst.conn(q)?);
                for (p, c) in inst.pins.iter().filter(|(p, _)| p.direction == Direction::Input) {
                    let PinConn::Net(n) = *c else { continue };
                    for rf in Rf::BOTH {
                        if let Some(cap) = caps.lookup(&inst.cell.name, &p.name, rf, &level) {
                            load[n][rf as usize] += cap - pin_cap(p, rf);
                        }
                    }
                }
            }
        }
        for (port, c) in &graph.outputs {
            if let (PinConn::Net(n), Some(&l)) = (c, cons.load.get(port)) {
                load[*n][0] += l;
                load[*n][1] += l;
            }
        }
        let mut slew: PerNet<f64> = [vec![[None; 2]; nn], vec![[None; 2]; nn]];
        // Case-analysis constants change no slew (OpenSTA 3.1.0): a held port keeps its transition.
        for &n in &graph.inputs {
            let t = cons.input_transition.get(&graph.nets[n]).copied().unwrap_or(0.0);
            for mm in MinMax::BOTH {
                slew[mm as usize][n] = [Some(t), Some(t)];
            }
        }
        let mut d = Dcalc { graph, sim, load, slew, delays: Vec::new(), warnings: Vec::new(), remedies };
        d.find_delays();
        Ok(d)
    }

    /// Arc delays stage by stage in topological order, merging slews as they come: over every
    /// arc but those from tied pins, live or not (OpenSTA 3.1.0 merges slews before constants
    /// are looked at); a stage no arc reaches has slew 0, as a tied pin does.
    fn find_delays(&mut self) {
        let g = &self.graph;
        let mut extrapolated = Extrapolated::default();
        for &s in &g.order {
            let st = &g.stages[s];
            for &k in &st.arcs {
                let a = &g.arcs[k];
                let PinConn::Net(from) = a.from else { continue };
                let t = a.timing;
                for from_rf in Rf::BOTH {
                    let in_slew = MinMax::BOTH.map(|mm| self.slew[mm as usize][from][from_rf as usize]);
                    let (Some(s_min), Some(s_max)) = (in_slew[0], in_slew[1]) else { continue };
                    for &to_rf in out_edges(t.timing_sense, from_rf) {
                        let arc = || format!("{} {}->{}", g.insts[st.inst].cell.name, a.from_pin, st.pin.name);
                        let (delay, out) = self.lookup(k, to_rf, [s_min, s_max], Some((&mut extrapolated, &arc)));
                        // Off for arrivals: the arc, or this edge pair against the sense the
                        // function has under the constants.
                        let live =
                            self.sim.live[k] && self.sim.sense[k].is_none_or(|s| out_edges(s, from_rf)[0] == to_rf);
                        for mm in MinMax::BOTH.into_iter().filter(|_| live || !self.remedies.live_slews) {
                            let m = mm as usize;
                            let slot = &mut self.slew[m][st.net][to_rf as usize];
                            if slot.is_none_or(|v| mm.worse(out[m], v)) {
                                *slot = Some(out[m]);
                            }
                        }
                        self.delays.push(ArcDelay { arc: k, from_rf, to_rf, delay, slew: out, live });
                    }
                }
            }
            for m in 0..2 {
                for e in self.slew[m][st.net].iter_mut() {
                    e.get_or_insert(0.0);
                }
            }
        }
        self.warnings = extrapolated.warnings();
    }

    /// Delay and output slew, [min, max], of arc `k` to the output edge `to_rf` at the input
    /// slews `in_slew` ([min, max]) and the stage's lumped load; lookups outside a table are
    /// noted in `extrapolated` (with the arc's name) when given.
    fn lookup(
        &self,
        k: usize,
        to_rf: Rf,
        in_slew: [f64; 2],
        extrapolated: Option<(&mut Extrapolated, &dyn Fn() -> String)>,
    ) -> ([f64; 2], [f64; 2]) {
        let a = &self.graph.arcs[k];
        let t = a.timing;
        let (delay_table, slew_table) = match to_rf {
            Rf::Rise => (&t.cell_rise, &t.rise_transition),
            Rf::Fall => (&t.cell_fall, &t.fall_transition),
        };
        let cap = self.load[self.graph.stages[a.stage].net][to_rf as usize];
        if let Some((x, arc)) = extrapolated {
            for x1 in in_slew {
                x.note(arc, delay_table, x1, cap);
            }
        }
        let delay = in_slew.map(|s| delay_table.lookup(s, cap));
        // Negative slews are clipped to zero (liberty/TableModel.cc).
        let out = in_slew.map(|s| slew_table.lookup(s, cap).max(0.0));
        (delay, out)
    }

    /// Every entry of `delays` as the arrivals `arr` timed it, [min, max] (ns): the arc edge
    /// looked up at the slew its input's arrival carries for each analysis (`Event::slew`: the
    /// slews these arrivals propagated, which the accurate mode's causal timing changes after a
    /// cell where several inputs switch) and the stage's load; the entry's own delay where its
    /// input has no arrival. Under OpenSTA's rules (and wherever no causal timing changed a slew)
    /// this is `delays`' own. What the SDF holds (`sdf::sdf`).
    pub fn timed_delays(&self, arr: &Arrivals) -> Vec<[f64; 2]> {
        self.delays
            .iter()
            .map(|d| {
                let PinConn::Net(from) = self.graph.arcs[d.arc].from else { return d.delay };
                let slew = MinMax::BOTH.map(|mm| arr.at[mm as usize][from][d.from_rf as usize].map(|e| e.slew));
                if slew == [None, None] {
                    return d.delay;
                }
                let (delay, _) = self.lookup(d.arc, d.to_rf, slew.map(|s| s.unwrap_or(0.0)), None);
                [0, 1].map(|m| if slew[m].is_some() { delay[m] } else { d.delay[m] })
            })
            .collect()
    }

    /// The input ports with no case-analysis constant: the start points when `from` is empty.
    pub fn free_inputs(&self) -> Vec<usize> {
        self.graph.inputs.iter().copied().filter(|&n| self.sim.value[n].is_none()).collect()
    }

    /// The start points of arrivals from `from`: `from`, or every free input when it is empty.
    fn starts(&self, from: &[usize]) -> Vec<usize> {
        if from.is_empty() { self.free_inputs() } else { from.to_vec() }
    }

    /// Arrivals from `from` (input port nets; every input when empty), arrival 0 at both
    /// edges of each start. Ties keep the first arc.
    pub fn arrivals(&self, from: &[usize]) -> Arrivals {
        // One start with every other input held: each edge on its own fixes the order of
        // events (multiple input switching: `mis`), in both modes for the warnings and, with
        // causal_inputs, for the arrivals: each (net, edge) takes the worse of the two.
        let Some(lh) = mis::held_low_high(self, &self.starts(from)) else {
            let mut arr = self.propagate(from, &Rf::BOTH, None);
            arr.warnings.extend(self.unresolved(from));
            return arr;
        };
        let [r, f] = Rf::BOTH.map(|e| self.propagate(from, &[e], Some(mis::oriented(&lh, e))));
        let warnings = r.warnings.iter().chain(&f.warnings).cloned().collect();
        if !self.remedies.causal_inputs && !self.remedies.side_levels {
            return Arrivals { warnings, ..self.propagate(from, &Rf::BOTH, None) };
        }
        let mut at = r.at;
        for mm in MinMax::BOTH {
            let m = mm as usize;
            for (n, edges) in f.at[m].iter().enumerate() {
                for (e, ev) in edges.iter().enumerate() {
                    if let Some(ev) = ev
                        && at[m][n][e].is_none_or(|old| mm.worse(ev.time, old.time))
                    {
                        at[m][n][e] = Some(*ev);
                    }
                }
            }
        }
        Arrivals { from: r.from, at, warnings }
    }

    /// Arrivals from `from` as `arrivals` gives them, started at the edges `edges` only
    /// (report_checks -rise_from / -fall_from).
    pub fn arrivals_edges(&self, from: &[usize], edges: &[Rf]) -> Arrivals {
        match mis::levels(self, &self.starts(from), edges) {
            Some(l) => self.propagate(from, edges, Some(l)),
            None => {
                let mut arr = self.propagate(from, edges, None);
                arr.warnings.extend(self.unresolved(from));
                arr
            }
        }
    }

    /// With causal_inputs or side_levels on but the order of events unknown (several start
    /// edges, or an input besides the start without a case constant): warning 834 naming the
    /// free inputs, since a cell where several inputs switch is then timed from its latest
    /// input, and a cell's `when` group picked by the constants only, as OpenSTA does.
    fn unresolved(&self, from: &[usize]) -> Option<String> {
        if !self.remedies.causal_inputs && !self.remedies.side_levels {
            return None;
        }
        let free = self.free_inputs();
        let starts = self.starts(from);
        if free.len() <= 1 && starts.len() <= 1 {
            return None;
        }
        let names = |v: &[usize]| v.iter().map(|&n| self.graph.nets[n].as_str()).collect::<Vec<_>>().join(" ");
        Some(format!(
            "meltcalc-834: warning: the accurate mode finds each cell's causal input only from one start input \
             with every other input held (--from PORT, --case on the rest); start(s) {} and free input(s) {}: \
             a cell where several inputs switch is timed from its latest input, and with the worst of the \
             `when` groups its constants leave, as OpenSTA does",
            names(&starts),
            names(&free)
        ))
    }

    /// Arrivals from `from` started at `edges`; with `levels` (before and after the one start
    /// edge), the stages where several inputs switch are named and, with causal_inputs, timed
    /// from their causal input; with side_levels, each switching stage's arcs take the `when`
    /// groups the other inputs' levels at the event select (`mis::side_groups`).
    fn propagate(&self, from: &[usize], edges: &[Rf], levels: Option<mis::Levels>) -> Arrivals {
        let g = &self.graph;
        let nn = g.nets.len();
        let mut at: PerNet<Event> = [vec![[None; 2]; nn], vec![[None; 2]; nn]];
        let starts: Vec<usize> = if from.is_empty() { g.inputs.clone() } else { from.to_vec() };
        // Where the accurate mode times a stage from its causal input, the stage's output slew
        // is that arc's (not the merge over every live arc), and every later lookup uses it:
        // the slews of this timing, starting from the calculation's own.
        let causal = levels.is_some() && (self.remedies.causal_inputs || self.remedies.side_levels);
        let mut slew = self.slew.clone();
        for &n in &starts {
            if self.sim.value[n].is_none() {
                for (m, per_net) in at.iter_mut().enumerate() {
                    for &e in edges {
                        let s = self.slew[m][n][e as usize].unwrap_or(0.0);
                        per_net[n][e as usize] = Some(Event { time: 0.0, via: None, delay: 0.0, slew: s });
                    }
                }
            }
        }
        let mut warnings = Vec::new();
        // self.delays is in topological order of stages: one run of entries per stage.
        let mut i = 0;
        while i < self.delays.len() {
            let stage = g.arcs[self.delays[i].arc].stage;
            let end = i + self.delays[i..].iter().take_while(|d| g.arcs[d.arc].stage == stage).count();
            let to = g.stages[stage].net;
            // The causal input's pin and edge per analysis, where the logic fixes the order.
            let mut only: [Option<(&str, Rf)>; 2] = [None, None];
            // Where several inputs switch, the causal arc also sets the output slew.
            let mut several = [false; 2];
            // Per analysis, per entry of the stage: whether the side levels leave its group.
            let mut kept = [vec![true; end - i], vec![true; end - i]];
            let mut side_notes: [Vec<String>; 2] = [Vec::new(), Vec::new()];
            if let Some(l) = levels.as_ref().filter(|l| mis::switches(l, to)) {
                for mm in MinMax::BOTH {
                    let m = mm as usize;
                    let inputs: Vec<mis::Input> = mis::switching_inputs(g, stage, l)
                        .into_iter()
                        .filter_map(|(pin, n)| {
                            let rf = mis::edge(l, n);
                            let time = at[m][n][rf as usize]?.time;
                            Some(mis::Input { pin, net: n, time, slew: slew[m][n][rf as usize].unwrap_or(0.0) })
                        })
                        .collect();
                    let c = mis::causal(g, stage, l, &inputs);
                    if mm == MinMax::Max {
                        warnings.extend(mis::notes(g, stage, &inputs, c, mm));
                    }
                    // Only where one of the stage's live arcs starts at the causal input's edge.
                    let arc_of = |(pin, rf): (&str, Rf)| {
                        self.delays[i..end].iter().any(|d| d.live && g.arcs[d.arc].from_pin == pin && d.from_rf == rf)
                    };
                    if self.remedies.causal_inputs {
                        only[m] = c.map(|c| (inputs[c].pin, mis::edge(l, inputs[c].net))).filter(|x| arc_of(*x));
                        several[m] = inputs.len() > 1;
                    }
                    if self.remedies.side_levels {
                        let warn = only[m].map(|(pin, _)| pin);
                        (kept[m], side_notes[m]) = mis::side_groups(self, stage, i..end, l, &inputs, warn);
                    }
                }
            }
            // The side-level warnings of the max analysis, and those of min it does not repeat.
            let [min_notes, max_notes] = side_notes;
            let min_only: Vec<String> =
                min_notes.iter().filter(|w| !max_notes.contains(w)).map(|w| format!("{w} (min analysis)")).collect();
            warnings.extend(max_notes);
            warnings.extend(min_only);
            // The stage's output slews of this timing, per analysis and edge (causal only).
            let mut out_slew: [[Option<f64>; 2]; 2] = [[None; 2]; 2];
            let mut reached: Vec<(usize, usize)> = Vec::new();
            // Every entry for the slews (the dead ones too unless live_slews), the live ones for
            // the arrivals.
            for (k, d) in self.delays[i..end].iter().enumerate().filter(|(_, d)| d.live || causal) {
                let a = &g.arcs[d.arc];
                let PinConn::Net(from) = a.from else { continue };
                let (delay, out) = if causal {
                    let s = MinMax::BOTH.map(|mm| slew[mm as usize][from][d.from_rf as usize].unwrap_or(0.0));
                    self.lookup(d.arc, d.to_rf, s, None)
                } else {
                    (d.delay, d.slew)
                };
                for mm in MinMax::BOTH {
                    let m = mm as usize;
                    let other = only[m].is_some_and(|(pin, rf)| pin != a.from_pin || rf != d.from_rf);
                    let dropped = !kept[m][k];
                    if (d.live || !self.remedies.live_slews) && !(other && several[m]) && !dropped {
                        let o = &mut out_slew[m][d.to_rf as usize];
                        if o.is_none_or(|v| mm.worse(out[m], v)) {
                            *o = Some(out[m]);
                        }
                    }
                    if !d.live || other || dropped {
                        continue;
                    }
                    let Some(e) = at[m][from][d.from_rf as usize] else { continue };
                    let time = e.time + delay[m];
                    let slot = &mut at[m][to][d.to_rf as usize];
                    if slot.is_none_or(|old| mm.worse(time, old.time)) {
                        *slot = Some(Event { time, via: Some(i + k), delay: delay[m], slew: 0.0 });
                        reached.push((m, d.to_rf as usize));
                    }
                }
            }
            for m in 0..2 {
                for e in 0..2 {
                    if causal && out_slew[m][e].is_some() {
                        slew[m][to][e] = out_slew[m][e];
                    }
                }
            }
            for (m, e) in reached {
                if let Some(ev) = at[m][to][e].as_mut() {
                    ev.slew = slew[m][to][e].unwrap_or(0.0);
                }
            }
            i = end;
        }
        Arrivals { from: starts, at, warnings }
    }

    /// The net an output port carries, or None for a constant.
    pub fn port_net(&self, port: &str) -> Option<usize> {
        self.graph.outputs.iter().find(|(p, _)| p == port).and_then(|(_, c)| match c {
            PinConn::Net(n) => Some(*n),
            PinConn::Const(_) => None,
        })
    }

    /// Whether net `n` is an input port (a start point).
    pub fn is_input(&self, n: usize) -> bool {
        self.graph.driver[n] == Driver::Input
    }
}

/// Lookups outside a table's index, per kind (arc and index): how many, and the value
/// farthest outside.
#[derive(Default)]
struct Extrapolated(BTreeMap<String, (usize, f64)>);

impl Extrapolated {
    /// A lookup of `table` at (x1 = input transition, x2 = load) on the arc `arc()` names
    /// (a name built only for a lookup outside).
    fn note(&mut self, arc: impl Fn() -> String, table: &Table, x1: f64, x2: f64) {
        for (what, x, axis) in [("input transition", x1, &table.index_1), ("load", x2, &table.index_2)] {
            let (lo, hi) = (axis[0], axis[axis.len() - 1]);
            if x >= lo && x <= hi {
                continue;
            }
            let e = self.0.entry(format!("{}: {what} outside [{lo}, {hi}]", arc())).or_insert((0, x));
            e.0 += 1;
            let far = |v: f64| (lo - v).max(v - hi);
            if far(x) > far(e.1) {
                e.1 = x;
            }
        }
    }

    fn warnings(self) -> Vec<String> {
        self.0
            .into_iter()
            .map(|(k, (n, x))| format!("meltcalc-830: warning: {k} is extrapolated ({n} lookup(s), up to {x:.6})"))
            .collect()
    }
}

impl Arrivals {
    /// The path ending in `rf` on `net` for analysis `mm`, start first: (net, edge, arrival,
    /// index into `Dcalc::delays` of the arc edge that reached it).
    pub fn path(&self, mm: MinMax, net: usize, rf: Rf, d: &Dcalc) -> Vec<(usize, Rf, f64, Option<usize>)> {
        let mut path = Vec::new();
        let (mut n, mut e) = (net, rf);
        while let Some(ev) = self.at[mm as usize][n][e as usize] {
            path.push((n, e, ev.time, ev.via));
            let Some(i) = ev.via else { break };
            let ad = &d.delays[i];
            let PinConn::Net(from) = d.graph.arcs[ad.arc].from else { break };
            (n, e) = (from, ad.from_rf);
        }
        path.reverse();
        path
    }
}

/// Time `flat` with cells from `libs` (first library holding a cell wins) from every input.
pub fn calc<'l>(libs: &'l [Library], flat: &Flat, cons: &Constraints) -> Result<(Dcalc<'l>, Arrivals)> {
    let d = Dcalc::new(libs, flat, cons)?;
    let a = d.arrivals(&[]);
    Ok((d, a))
}
