//! The worst paths of a netlist and the side-input constants that sensitise each: with every
//! input but `from` held, every net of the path toggles when `from` does, so one
//! transistor-level run of the whole netlist times that path.
//!
//! The paths are the delay calculator's (OpenSTA's rules, no constants): per input edge, the
//! latest arrival at any output, then the next ones in order until one can be sensitised. The
//! constants come from the project's own logic simulation (`dcalc::sim`, the cells' Liberty
//! functions): hill climbing on how many nets of the path toggle, counted from its start, one
//! input flipped at a time, with restarts from a fixed seed. Limits are counts, not seconds.

use crate::dcalc::calc::{Dcalc, MinMax, Rf};
use crate::dcalc::graph::{Driver, Graph, PinConn};
use crate::dcalc::mis::{low_high, switches};
use crate::err;
use crate::error::Result;
use crate::liberty::model::Direction;
use crate::verify::sample::SplitMix;
use std::collections::BTreeMap;

/// Random starts of the hill climb per path.
pub const RESTARTS: usize = 4;
/// Candidate paths tried per input edge, worst first, before giving up (error 735).
pub const CANDIDATES: usize = 1024;

/// One path to time against ngspice.
#[derive(Debug, Clone, PartialEq)]
pub struct Chosen {
    pub from: String,
    pub to: String,
    pub input_rises: bool,
    pub to_rises: bool,
    /// The calculator's arrival at `to` without constants (ns): what made it the worst.
    pub arrival: f64,
    /// Its nets from `from` to `to`.
    pub nets: Vec<String>,
    /// Every input but `from` at its constant.
    pub case: Vec<(String, bool)>,
    /// 0 for the latest arrival of this input edge, k for the k-th next one.
    pub rank: usize,
}

/// Per net of `path` after the first, the nets of its cell's other inputs (the side inputs).
fn side_nets(g: &Graph, path: &[usize]) -> Vec<Vec<usize>> {
    path.windows(2)
        .map(|w| {
            let Driver::Stage(s) = g.driver[w[1]] else { return Vec::new() };
            let inst = &g.insts[g.stages[s].inst];
            inst.pins
                .iter()
                .filter(|(p, _)| p.direction != Direction::Output)
                .filter_map(|(_, c)| match *c {
                    PinConn::Net(n) if n != w[0] => Some(n),
                    _ => None,
                })
                .collect()
        })
        .collect()
}

/// Constants for every input but `from` under which every net of `path` (net indices, `from`'s
/// first) toggles with `from`, or None when the search finds none. Among those it finds, it
/// prefers the ones that keep the side inputs of more of the path's cells still (a side input
/// that moves too makes the stage one of multiple input switching).
pub fn sensitise(g: &Graph, from: &str, path: &[usize], seed: u64) -> Result<Option<Vec<(String, bool)>>> {
    let side: Vec<&str> = g.inputs.iter().map(|&n| g.nets[n].as_str()).filter(|n| *n != from).collect();
    let sides = side_nets(g, path);
    let case =
        |bits: &[bool]| -> BTreeMap<String, bool> { side.iter().zip(bits).map(|(p, b)| (p.to_string(), *b)).collect() };
    // (path nets toggling from its start, path cells whose side inputs hold, nets toggling)
    let score = |bits: &[bool]| -> Result<(usize, usize, usize)> {
        let l = low_high(g, from, &case(bits))?;
        let prefix = path.iter().take_while(|&&n| switches(&l, n)).count();
        let still = sides.iter().filter(|ns| ns.iter().all(|&n| !switches(&l, n))).count();
        Ok((prefix, still, (0..g.nets.len()).filter(|&n| !switches(&l, n)).count()))
    };
    let mut rng = SplitMix::new(seed);
    let mut best: Option<((usize, usize, usize), Vec<bool>)> = None;
    for _ in 0..RESTARTS {
        let mut bits: Vec<bool> = side.iter().map(|_| rng.next_u64() & 1 == 1).collect();
        let mut now = score(&bits)?;
        // Each accepted flip raises the score, which is bounded: the climb ends.
        loop {
            let mut order: Vec<usize> = (0..bits.len()).collect();
            rng.shuffle(&mut order);
            let mut step = (now, None);
            for k in order {
                bits[k] = !bits[k];
                let s = score(&bits)?;
                bits[k] = !bits[k];
                if s > step.0 {
                    step = (s, Some(k));
                }
            }
            let (s, Some(k)) = step else { break };
            bits[k] = !bits[k];
            now = s;
        }
        if now.0 == path.len() && best.as_ref().is_none_or(|(b, _)| now > *b) {
            best = Some((now, bits));
        }
    }
    Ok(best.map(|(_, bits)| case(&bits).into_iter().collect()))
}

/// Per input edge (rise, then fall), the worst path the calculator finds without constants
/// (input transition `slew` on every input, `load` on every output) that `sensitise` can
/// sensitise. Error 735 when none of the `CANDIDATES` worst can be.
pub fn worst_paths(d: &Dcalc, seed: u64) -> Result<Vec<Chosen>> {
    let g = &d.graph;
    let mut out = Vec::new();
    for input_rf in Rf::BOTH {
        // (arrival, input net, output port, output edge)
        let mut cands: Vec<(f64, usize, &str, Rf)> = Vec::new();
        for &n in &g.inputs {
            let arr = d.arrivals_edges(&[n], &[input_rf]);
            for (port, _) in &g.outputs {
                let Some(to) = d.port_net(port) else { continue };
                for rf in Rf::BOTH {
                    if let Some(e) = arr.at[MinMax::Max as usize][to][rf as usize] {
                        cands.push((e.time, n, port, rf));
                    }
                }
            }
        }
        cands.sort_by(|a, b| b.0.total_cmp(&a.0).then(a.1.cmp(&b.1)).then(a.2.cmp(b.2)).then(a.3.cmp(&b.3)));
        let mut found = None;
        for (rank, &(time, n, port, rf)) in cands.iter().take(CANDIDATES).enumerate() {
            let arr = d.arrivals_edges(&[n], &[input_rf]);
            let to = d.port_net(port).expect("an output net");
            let path: Vec<usize> = arr.path(MinMax::Max, to, rf, d).iter().map(|p| p.0).collect();
            let from = g.nets[n].as_str();
            if let Some(case) = sensitise(g, from, &path, seed)? {
                found = Some(Chosen {
                    from: from.to_string(),
                    to: port.to_string(),
                    input_rises: input_rf == Rf::Rise,
                    to_rises: rf == Rf::Rise,
                    arrival: time,
                    nets: path.iter().map(|&k| g.nets[k].clone()).collect(),
                    case,
                    rank,
                });
                break;
            }
        }
        out.push(found.ok_or_else(|| {
            err!(
                735,
                "{}: none of the {} worst paths from an input {} can be sensitised with the other inputs held",
                g.top,
                cands.len().min(CANDIDATES),
                input_rf.name()
            )
        })?);
    }
    Ok(out)
}
