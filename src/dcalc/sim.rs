//! Constants and case analysis, as OpenSTA's Sim does it: port constants (`set_case_analysis`)
//! and tied pins propagate through cell functions in three-valued logic; then each arc is live
//! or disabled:
//! - an arc from a constant pin is disabled;
//! - an arc whose output no longer depends on its input under the constants is disabled
//!   (OpenSTA: the arc's simulated timing sense is `none`);
//! - a `when` that evaluates to 0 disables its group; one that evaluates to 1 disables the
//!   unconditioned groups between the same two pins; an undetermined `when` leaves its group
//!   live, so with no constants every group is live and the worst wins.

use crate::dcalc::graph::{Graph, PinConn};
use crate::err;
use crate::error::Result;
use crate::verify::faults::{self, Fault};
use std::collections::{BTreeMap, HashSet};

#[derive(Debug, Clone)]
pub struct Sim {
    /// Per net: its constant level, if any.
    pub value: Vec<Option<bool>>,
    /// Per arc of the graph.
    pub live: Vec<bool>,
}

impl Sim {
    pub fn level(&self, c: PinConn) -> Option<bool> {
        level(&self.value, Some(c))
    }
}

/// Errors: 817 a case on a port that is not an input.
pub fn simulate(g: &Graph, case: &BTreeMap<String, bool>, fault: Option<Fault>) -> Result<Sim> {
    let mut value = vec![None; g.nets.len()];
    for (port, &v) in case {
        let n = g
            .net(port)
            .filter(|n| g.inputs.contains(n))
            .ok_or_else(|| err!(817, "case analysis on {port}, which is not an input port of {}", g.top))?;
        value[n] = Some(v);
    }
    for &s in &g.order {
        let st = &g.stages[s];
        let inst = &g.insts[st.inst];
        if let Some(f) = st.function {
            let v = g.exprs[f].eval3(&|p| level(&value, inst.conn(p)));
            value[st.net] = v;
        }
    }
    let mut live = vec![true; g.arcs.len()];
    // (stage, from pin) pairs with a conditioned group whose `when` holds.
    let mut cond_true: HashSet<(usize, &str)> = HashSet::new();
    for (k, a) in g.arcs.iter().enumerate() {
        let inst = &g.insts[g.stages[a.stage].inst];
        let at = |p: &str| level(&value, inst.conn(p));
        if level(&value, Some(a.from)).is_some() {
            live[k] = false;
            continue;
        }
        if let Some(f) = g.stages[a.stage].function {
            let with = |x: bool| g.exprs[f].eval3(&|p| if p == a.from_pin { Some(x) } else { at(p) });
            if let (Some(lo), Some(hi)) = (with(false), with(true)) {
                if lo == hi {
                    live[k] = false;
                    continue;
                }
            }
        }
        if let Some(w) = a.when {
            // Planted fault: the side inputs' constants are ignored when choosing the state.
            let ignore = faults::when_ignores_case(fault);
            match g.exprs[w].eval3(&|p| if ignore { None } else { at(p) }) {
                Some(false) => live[k] = false,
                Some(true) => {
                    cond_true.insert((a.stage, a.from_pin));
                }
                None => {}
            }
        }
    }
    for (k, a) in g.arcs.iter().enumerate() {
        if a.when.is_none() && cond_true.contains(&(a.stage, a.from_pin)) {
            live[k] = false;
        }
    }
    Ok(Sim { value, live })
}

fn level(value: &[Option<bool>], c: Option<PinConn>) -> Option<bool> {
    match c? {
        PinConn::Net(n) => value[n],
        PinConn::Const(b) => Some(b),
    }
}
