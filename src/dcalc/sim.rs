//! Constants and case analysis, as OpenSTA 3.1.0's Sim does it (notes/opensta-dcalc.md):
//! port constants (`set_case_analysis`) and netlist ties propagate through each instance's
//! cell function, evaluated exactly per instance (a function that is constant for every level
//! of its unknown inputs is constant), not through two instances at once. Then each arc is live
//! or off for arrivals:
//! - an arc from a constant pin is off;
//! - a `when` that evaluates to 0 turns its group off; one that evaluates to 1 turns off every
//!   unconditioned group between the same two pins, whatever the senses; an undetermined
//!   `when` leaves its group live, so with no constants every group is live and the worst wins;
//! - the function's sense from the arc's input under the constants (`sense`): `none` turns the
//!   arc off; positive or negative turns off the edge pairs of the other sense.
//!
//! Constants change no slew: the calculator merges slews over every arc but those from tied pins.

use crate::dcalc::graph::{Graph, PinConn};
use crate::err;
use crate::error::Result;
use crate::liberty::model::TimingSense;
use crate::logic::Expr;
use std::collections::{BTreeMap, HashSet};

#[derive(Debug, Clone)]
pub struct Sim {
    /// Per net: its constant level, if any.
    pub value: Vec<Option<bool>>,
    /// Per arc of the graph: whether it carries arrivals.
    pub live: Vec<bool>,
    /// Per arc: the function's sense from the arc's input under the constants; None when the
    /// function has no single sense (non-unate: every edge pair stays on).
    pub sense: Vec<Option<TimingSense>>,
}

impl Sim {
    pub fn level(&self, c: PinConn) -> Option<bool> {
        level(&self.value, Some(c))
    }
}

fn level(value: &[Option<bool>], c: Option<PinConn>) -> Option<bool> {
    match c? {
        PinConn::Net(n) => value[n],
        PinConn::Const(b) => Some(b),
    }
}

/// The value of `e` for every level of its unknown pins: Some(v) when it is always v.
/// Pins are at most a handful per cell, so trying every assignment is cheap and exact.
pub fn eval_exact(e: &Expr, known: &dyn Fn(&str) -> Option<bool>) -> Option<bool> {
    let vars = e.vars();
    let unknown: Vec<&String> = vars.iter().filter(|v| known(v).is_none()).collect();
    let mut seen = None;
    for row in 0..1usize << unknown.len() {
        let at = |p: &str| match unknown.iter().position(|u| *u == p) {
            Some(k) => row >> k & 1 == 1,
            None => known(p).unwrap_or(false),
        };
        let v = e.eval(&at);
        match seen {
            None => seen = Some(v),
            Some(s) if s != v => return None,
            _ => {}
        }
    }
    seen
}

/// How a function depends on one pin under the other pins' constants.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Dependence {
    /// The output does not depend on the pin (OpenSTA: timing sense `none`).
    Independent,
    Unate(TimingSense),
    NonUnate,
}

/// The sense of `e` in pin `x` given the other pins' constants, trying every level of the
/// unknown ones.
fn function_sense(e: &Expr, x: &str, known: &dyn Fn(&str) -> Option<bool>) -> Dependence {
    let vars = e.vars();
    let unknown: Vec<&String> = vars.iter().filter(|v| v.as_str() != x && known(v).is_none()).collect();
    let (mut rises, mut falls) = (false, false);
    for row in 0..1usize << unknown.len() {
        let with = |xv: bool| {
            e.eval(&|p: &str| {
                if p == x {
                    return xv;
                }
                match unknown.iter().position(|u| u.as_str() == p) {
                    Some(k) => row >> k & 1 == 1,
                    None => known(p).unwrap_or(false),
                }
            })
        };
        match (with(false), with(true)) {
            (false, true) => rises = true,
            (true, false) => falls = true,
            _ => {}
        }
    }
    match (rises, falls) {
        (false, false) => Dependence::Independent,
        (true, false) => Dependence::Unate(TimingSense::PositiveUnate),
        (false, true) => Dependence::Unate(TimingSense::NegativeUnate),
        (true, true) => Dependence::NonUnate,
    }
}

/// Per net, its constant level under `case` (None where the functions leave it open).
/// Errors: 817 a case on a port that is not an input.
pub fn values(g: &Graph, case: &BTreeMap<String, bool>) -> Result<Vec<Option<bool>>> {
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
            value[st.net] = eval_exact(&g.exprs[f], &|p| level(&value, inst.conn(p)));
        }
    }
    Ok(value)
}

/// The constants and which arcs are live. Errors: those of `values`.
pub fn simulate(g: &Graph, case: &BTreeMap<String, bool>) -> Result<Sim> {
    let value = values(g, case)?;
    let mut live = vec![true; g.arcs.len()];
    let mut sense = vec![None; g.arcs.len()];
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
            match function_sense(&g.exprs[f], a.from_pin, &at) {
                Dependence::Independent => {
                    live[k] = false;
                    continue;
                }
                Dependence::Unate(s) => sense[k] = Some(s),
                Dependence::NonUnate => {}
            }
        }
        if let Some(w) = a.when {
            match eval_exact(&g.exprs[w], &at) {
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
    Ok(Sim { value, live, sense })
}
