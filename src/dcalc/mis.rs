//! Multiple input switching: after one edge of one input, every other input held, the calculator
//! knows each net's level before and after, so at a cell where several inputs switch it can tell
//! which input's change gives the output its final level (the causal input): the first of those
//! that reach a controlling level, the last of those that release it. OpenSTA takes the latest
//! input whatever the logic; the accurate mode times from the causal one. Both modes name such a
//! cell in a warning: 832 where two inputs switch within one's transition (the table, made with
//! one input moving, does not hold there), 833 where the causal input is not the latest.

use crate::dcalc::calc::{Dcalc, MinMax, Rf};
use crate::dcalc::graph::{Graph, PinConn};
use crate::dcalc::sim::values;
use crate::error::Result;
use crate::liberty::model::Direction;
use std::collections::BTreeMap;

/// Each net's level before and after the start edge: [before, after].
pub type Levels = [Vec<Option<bool>>; 2];

/// Each net's level with `from` low and with `from` high, every other input at `case`.
/// Errors: those of `sim::values`.
pub fn low_high(g: &Graph, from: &str, case: &BTreeMap<String, bool>) -> Result<Levels> {
    let at = |level: bool| {
        let mut c = case.clone();
        c.insert(from.to_string(), level);
        values(g, &c)
    };
    Ok([at(false)?, at(true)?])
}

/// `low_high` for the one start of the arrivals when every other input has a case constant;
/// None otherwise (the logic does not fix the order of events then).
pub fn held_low_high(d: &Dcalc, starts: &[usize]) -> Option<Levels> {
    let g = &d.graph;
    let [start] = starts else { return None };
    let mut case = BTreeMap::new();
    for &n in g.inputs.iter().filter(|&&n| n != *start) {
        case.insert(g.nets[n].clone(), d.sim.value[n]?);
    }
    low_high(g, &g.nets[*start], &case).ok()
}

/// Levels [low, high] as [before, after] an edge of the start.
pub fn oriented(lh: &Levels, edge: Rf) -> Levels {
    match edge {
        Rf::Rise => lh.clone(),
        Rf::Fall => [lh[1].clone(), lh[0].clone()],
    }
}

/// The levels before and after the start edge when the arrivals start at one edge of one
/// input and every other input has a case constant; None otherwise.
pub fn levels(d: &Dcalc, starts: &[usize], edges: &[Rf]) -> Option<Levels> {
    let [edge] = edges else { return None };
    Some(oriented(&held_low_high(d, starts)?, *edge))
}

pub fn switches(l: &Levels, n: usize) -> bool {
    matches!((l[0][n], l[1][n]), (Some(a), Some(b)) if a != b)
}

/// The edge a switching net makes.
pub fn edge(l: &Levels, n: usize) -> Rf {
    if l[1][n] == Some(true) { Rf::Rise } else { Rf::Fall }
}

/// One switching input of a stage: its pin, net, arrival and slew (ns).
#[derive(Debug, Clone)]
pub struct Input<'a> {
    pub pin: &'a str,
    pub net: usize,
    pub time: f64,
    pub slew: f64,
}

/// Index into `inputs` (the stage's switching inputs with their arrivals) of the causal one:
/// apply the inputs' changes in order of arrival (ties in pin order) from the levels before;
/// the causal change is the one from which the function holds its final level to the end.
/// None when the stage has no function or its output does not switch.
pub fn causal(g: &Graph, stage: usize, l: &Levels, inputs: &[Input]) -> Option<usize> {
    let st = &g.stages[stage];
    let f = &g.exprs[st.function?];
    if !switches(l, st.net) {
        return None;
    }
    let inst = &g.insts[st.inst];
    let mut order: Vec<usize> = (0..inputs.len()).collect();
    order.sort_by(|&a, &b| inputs[a].time.total_cmp(&inputs[b].time));
    let mut moved: Vec<usize> = Vec::new();
    let level = |moved: &[usize]| {
        f.eval(&|p: &str| match inputs.iter().position(|i| i.pin == p) {
            Some(k) => l[usize::from(moved.contains(&k))][inputs[k].net].unwrap_or(false),
            None => match inst.conn(p) {
                Some(PinConn::Net(n)) => l[0][n].unwrap_or(false),
                Some(PinConn::Const(b)) => b,
                None => false,
            },
        })
    };
    let last = l[1][st.net]?;
    let mut since = None;
    for &k in &order {
        moved.push(k);
        match (level(&moved) == last, since) {
            (true, None) => since = Some(k),
            (false, _) => since = None,
            _ => {}
        }
    }
    since
}

/// The switching input pins of `stage` (pin, net), in the cell's pin order.
pub fn switching_inputs<'g>(g: &'g Graph, stage: usize, l: &Levels) -> Vec<(&'g str, usize)> {
    let inst = &g.insts[g.stages[stage].inst];
    inst.pins
        .iter()
        .filter(|(p, _)| p.direction != Direction::Output)
        .filter_map(|(p, c)| match *c {
            PinConn::Net(n) if switches(l, n) => Some((p.name.as_str(), n)),
            _ => None,
        })
        .collect()
}

/// The warnings of one stage in analysis `mm` (max): 832 two switching inputs within one's
/// transition of each other, 833 the causal input not the latest.
pub fn notes(g: &Graph, stage: usize, inputs: &[Input], causal: Option<usize>, mm: MinMax) -> Vec<String> {
    let st = &g.stages[stage];
    let inst = &g.insts[st.inst];
    let at = format!("{} ({} {})", inst.name, inst.cell.name, st.pin.name);
    let mut out = Vec::new();
    for (i, a) in inputs.iter().enumerate() {
        for b in &inputs[i + 1..] {
            let width = 0.5 * a.slew.max(b.slew);
            if (a.time - b.time).abs() < width {
                out.push(format!(
                    "meltcalc-832: warning: multiple input switching at {at}: {} at {:.5} ns and {} at {:.5} ns, within half a transition ({width:.5} ns) of each other",
                    a.pin, a.time, b.pin, b.time
                ));
            }
        }
    }
    let latest = (0..inputs.len()).max_by(|&a, &b| inputs[a].time.total_cmp(&inputs[b].time));
    if let (Some(c), Some(l)) = (causal, latest)
        && mm == MinMax::Max
        && inputs[c].time < inputs[l].time
    {
        out.push(format!(
            "meltcalc-833: warning: {at} switches on {} at {:.5} ns, before {} arrives at {:.5} ns: the sta mode times it from {}, the accurate mode from {}",
            inputs[c].pin, inputs[c].time, inputs[l].pin, inputs[l].time, inputs[l].pin, inputs[c].pin
        ));
    }
    out
}
