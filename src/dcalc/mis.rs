//! Multiple input switching: after one edge of one input, every other input held, the calculator
//! knows each net's level before and after, so at a cell where several inputs switch it can tell
//! which input's change gives the output its final level (the causal input): the first of those
//! that reach a controlling level, the last of those that release it. OpenSTA takes the latest
//! input whatever the logic; the accurate mode times from the causal one. Both modes name such a
//! cell in a warning: 832 where two inputs switch within one's transition (the table, made with
//! one input moving, does not hold there), 833 where the causal input is not the latest.
//!
//! The levels also tell which `when` group of the switching arc holds (`side_groups`): each other
//! input of the cell is at a known level at the arc's event when it is held, when it switched
//! clearly before (its final level) or when it switches clearly after (its initial level), where
//! "clearly" is `ORDER_MARGIN`. Where a level is undecided, or no group holds in the state the
//! levels make, the worst group stays, with a warning: 837 and 838.

use crate::dcalc::calc::{Dcalc, MinMax, Rf};
use crate::dcalc::graph::{Graph, PinConn};
use crate::dcalc::sim::{eval_exact, values};
use crate::error::Result;
use crate::liberty::model::Direction;
use crate::logic::Expr;
use std::collections::BTreeMap;
use std::ops::Range;

/// How far apart two inputs' events (50 % crossings) must be for the calculator to order them,
/// as a fraction of the larger of the two transitions: closer than that, the two inputs move
/// together and a table made with one input moving and the other still does not hold (warning
/// 832), and neither input's level at the other's event is taken as known (warning 838). Half
/// a transition puts the earlier input, on a linear ramp, at 80 % of its swing or beyond when
/// the later one is at 50 % (the transitions are 20-80 % times): a rule of the product (the
/// window warning 832 names), not a tolerance on a measured value.
pub const ORDER_MARGIN: f64 = 0.5;

/// The window within which two events are not ordered (ns): `ORDER_MARGIN` times the larger of
/// the two transitions.
pub fn order_window(a: &Input, b: &Input) -> f64 {
    ORDER_MARGIN * a.slew.max(b.slew)
}

/// The level of a switching input `side` (levels `before` and `after` the start edge) at the
/// event of another input `event` of the same cell: `after` when it arrived at least
/// `order_window` before, `before` when it arrives at least that much after, None (undecided)
/// in between.
pub fn level_at(side: &Input, before: bool, after: bool, event: &Input) -> Option<bool> {
    let w = order_window(side, event);
    if event.time - side.time >= w {
        Some(after)
    } else if side.time - event.time >= w {
        Some(before)
    } else {
        None
    }
}

/// Which of one input's groups (the same input edge to the same output edge) hold: `whens[k]`
/// is the k-th group's `when` (None: unconditioned), `known(pin)` the level of another input of
/// the cell at the event (None: undecided). The groups whose `when` holds when any does (as a
/// constant `when` of 1 turns off the unconditioned ones); else every group but those whose
/// `when` is 0; every group when that leaves none.
pub fn pick(whens: &[Option<&Expr>], known: &dyn Fn(&str) -> Option<bool>) -> Vec<bool> {
    let v: Vec<Option<Option<bool>>> = whens.iter().map(|w| w.map(|e| eval_exact(e, known))).collect();
    let keep: Vec<bool> = if v.contains(&Some(Some(true))) {
        v.iter().map(|x| *x == Some(Some(true))).collect()
    } else {
        v.iter().map(|x| *x != Some(Some(false))).collect()
    };
    if keep.contains(&true) { keep } else { vec![true; whens.len()] }
}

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
            let width = order_window(a, b);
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

/// The groups the side levels leave for each of `stage`'s arcs in `d.delays[entries]` (one
/// stage's run), per entry: false where the entry is dropped. For each switching input with an
/// arrival in `inputs`, its live entries are grouped by edge pair and `pick`ed with the other
/// inputs' levels at its event: a tied pin's constant, the level of a net that does not switch,
/// `level_at` of a switching one (None when it has no arrival). Warnings, for the inputs in
/// `warn` (all when None), where the input has conditioned groups but none holds: 838 a level
/// a group's `when` reads is undecided, 837 every level is known but no group is for that state
/// (and the output does depend on the input there).
pub fn side_groups(
    d: &Dcalc,
    stage: usize,
    entries: Range<usize>,
    l: &Levels,
    inputs: &[Input],
    warn: Option<&str>,
) -> (Vec<bool>, Vec<String>) {
    let g = &d.graph;
    let st = &g.stages[stage];
    let inst = &g.insts[st.inst];
    let at = format!("{} ({} {})", inst.name, inst.cell.name, st.pin.name);
    let base = entries.start;
    let mut keep = vec![true; entries.len()];
    let mut notes = Vec::new();
    for (x, ev) in inputs.iter().enumerate() {
        let known = |p: &str| -> Option<bool> {
            if p == ev.pin {
                return None;
            }
            match inst.conn(p)? {
                PinConn::Const(b) => Some(b),
                PinConn::Net(n) if !switches(l, n) => l[0][n],
                PinConn::Net(n) => {
                    let side = inputs.iter().enumerate().find(|(k, i)| *k != x && i.pin == p && i.net == n)?.1;
                    level_at(side, l[0][n]?, l[1][n]?, ev)
                }
            }
        };
        // The live entries from this input's edge, by output edge.
        let mut pairs: Vec<(Rf, Rf, Vec<usize>)> = Vec::new();
        for k in entries.clone() {
            let e = &d.delays[k];
            if !e.live || g.arcs[e.arc].from_pin != ev.pin || e.from_rf != edge(l, ev.net) {
                continue;
            }
            match pairs.iter_mut().find(|(f, t, _)| *f == e.from_rf && *t == e.to_rf) {
                Some(p) => p.2.push(k),
                None => pairs.push((e.from_rf, e.to_rf, vec![k])),
            }
        }
        // Every conditioned group of the pin, the constants' dead ones too, and the pins their
        // `when`s read: the same for each of the input's edge pairs.
        let conditioned: Vec<&Expr> = st
            .arcs
            .iter()
            .filter(|&&a| g.arcs[a].from_pin == ev.pin)
            .filter_map(|&a| g.arcs[a].when.map(|w| &g.exprs[w]))
            .collect();
        let mut read: Vec<String> = conditioned.iter().flat_map(|e| e.vars()).collect();
        read.sort();
        read.dedup();
        for (_, _, ks) in &pairs {
            let whens: Vec<Option<&Expr>> =
                ks.iter().map(|&k| g.arcs[d.delays[k].arc].when.map(|w| &g.exprs[w])).collect();
            let kept = pick(&whens, &known);
            for (&k, &kp) in ks.iter().zip(&kept) {
                keep[k - base] = kp;
            }
            let held = whens.iter().any(|w| w.is_some_and(|e| eval_exact(e, &known) == Some(true)));
            if held || conditioned.is_empty() || warn.is_some_and(|w| w != ev.pin) {
                continue;
            }
            let undecided: Vec<String> = read
                .iter()
                .filter(|p| p.as_str() != ev.pin && known(p).is_none())
                .map(|p| {
                    let side = inputs.iter().find(|i| i.pin == p.as_str());
                    match side {
                        Some(s) => format!("{p} at {:.5} ns (within {:.5} ns)", s.time, order_window(s, ev)),
                        None => format!("{p} (no arrival)"),
                    }
                })
                .collect();
            if !undecided.is_empty() {
                notes.push(format!(
                    "meltcalc-838: warning: {at} switches on {} at {:.5} ns with the level of {} undecided: timed with the worst of {}'s groups",
                    ev.pin,
                    ev.time,
                    undecided.join(", "),
                    ev.pin
                ));
                continue;
            }
            let Some(f) = st.function.map(|f| &g.exprs[f]) else { continue };
            let with = |v: bool| eval_exact(f, &|p: &str| if p == ev.pin { Some(v) } else { known(p) });
            // The output depends on the input in this state (no let-chain: the crate builds with
            // rustc 1.85, the fallback toolchain).
            if matches!((with(false), with(true)), (Some(a), Some(b)) if a != b) {
                let state: Vec<String> = read
                    .iter()
                    .filter(|p| p.as_str() != ev.pin)
                    .map(|p| format!("{p}={}", u8::from(known(p).unwrap_or(false))))
                    .collect();
                notes.push(format!(
                    "meltcalc-837: warning: {at} switches on {} at {:.5} ns in the state {}, for which no `when` group of {} holds: timed with the worst of its other groups",
                    ev.pin,
                    ev.time,
                    state.join(" "),
                    ev.pin
                ));
            }
        }
    }
    (keep, notes)
}
