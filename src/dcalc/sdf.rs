//! SDF 3.0 from the calculator: one CELL per instance with the IOPATH delays of its arcs for
//! the constraints it was timed with.
//! - Each arc edge's delay is the one the run's arrivals timed it with: looked up at the slew
//!   its input's arrival carries, per analysis, and the stage's load (`Dcalc::timed_delays`). In
//!   `--mode sta` these are OpenSTA's own, and a reader's arrivals equal the run's. In the
//!   accurate mode a cell where several inputs switch is timed from its causal input, which may
//!   not be the latest; a reader of the SDF (OpenSTA, or any STA) takes the latest input for max
//!   and the earliest for min whatever the logic, and no per-arc delay can make it do otherwise
//!   without holding a delay that is wrong when another input switches the cell. `differ` names
//!   every instance output edge whose arrival a reader gets otherwise, with that arrival (the
//!   CLI's warning 836); the file still holds each arc's own delay.
//! - A group with `sdf_cond` is written under `(COND <sdf_cond> ...)`, which OpenSTA matches
//!   against the Liberty `sdf_cond` string; the unconditioned groups of a pin pair that also has
//!   conditioned ones under `(CONDELSE ...)`. A bare IOPATH would set every group between the
//!   pins (notes/opensta-dcalc.md), so it is written only where a pair has no condition at all.
//! - Rise and fall are the output edges. Where one output edge is reached from both input
//!   edges (the positive and negative groups of a non-unate input), each input edge gets its
//!   own IOPATH with `(posedge A)` / `(negedge A)`.
//! - A value is `(v)` when min and max agree, else `(min::max)`; `()` where the edge has no
//!   delay (its input is constant). Wires are lumped loads: no INTERCONNECT.

use crate::dcalc::calc::{Arrivals, Dcalc, MinMax, PerNet, Rf};
use crate::dcalc::graph::PinConn;
use crate::err;
use crate::error::Result;
use crate::verify::bound::STA_READBACK_TABLE;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Delays of one (from pin, condition) of an instance output pin, keyed by (from, to) edge.
type Edges = BTreeMap<(Rf, Rf), [f64; 2]>;

/// An instance's IOPATHs: (output pin, from pin, sdf_cond) -> edges.
type Paths<'a> = BTreeMap<(&'a str, &'a str, Option<&'a str>), Edges>;

/// The SDF of `d` with the delays the arrivals `arr` timed (`Dcalc::timed_delays`).
pub fn sdf(d: &Dcalc, arr: &Arrivals) -> String {
    let g = &d.graph;
    let delays = d.timed_delays(arr);
    let mut out = String::new();
    let _ = writeln!(out, "(DELAYFILE");
    let _ = writeln!(out, "  (SDFVERSION \"3.0\")");
    let _ = writeln!(out, "  (DESIGN \"{}\")", g.top);
    let _ = writeln!(out, "  (VENDOR \"meltcalc\")");
    let _ = writeln!(out, "  (PROGRAM \"meltcalc\")");
    let _ = writeln!(out, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, "  (DIVIDER /)");
    let _ = writeln!(out, "  (TIMESCALE 1ns)");
    // Per instance, per (output pin, from pin, sdf_cond): the edges' delays.
    let mut cells: Vec<Paths> = vec![BTreeMap::new(); g.insts.len()];
    for (ad, delay) in d.delays.iter().zip(&delays) {
        let a = &g.arcs[ad.arc];
        let st = &g.stages[a.stage];
        let key = (st.pin.name.as_str(), a.from_pin, a.timing.sdf_cond.as_deref());
        cells[st.inst].entry(key).or_default().insert((ad.from_rf, ad.to_rf), *delay);
    }
    for (k, paths) in cells.iter().enumerate() {
        if paths.is_empty() {
            continue;
        }
        let inst = &g.insts[k];
        let _ = writeln!(out, "  (CELL");
        let _ = writeln!(out, "    (CELLTYPE \"{}\")", inst.cell.name);
        let _ = writeln!(out, "    (INSTANCE {})", hier_name(&inst.name));
        let _ = writeln!(out, "    (DELAY");
        let _ = writeln!(out, "      (ABSOLUTE");
        for (&(to, from, cond), edges) in paths {
            let conditioned = paths.keys().any(|k| k.0 == to && k.1 == from && k.2.is_some());
            for line in iopaths(from, to, edges) {
                let _ = match (cond, conditioned) {
                    (Some(c), _) => writeln!(out, "        (COND {c} {line})"),
                    (None, true) => writeln!(out, "        (CONDELSE {line})"),
                    (None, false) => writeln!(out, "        {line}"),
                };
            }
        }
        let _ = writeln!(out, "      )");
        let _ = writeln!(out, "    )");
        let _ = writeln!(out, "  )");
    }
    let _ = writeln!(out, ")");
    out
}

/// `(IOPATH A Y (rise) (fall))`, split by input edge where an output edge has two sources.
fn iopaths(from: &str, to: &str, edges: &Edges) -> Vec<String> {
    let value = |v: Option<&[f64; 2]>| match v {
        None => "()".to_string(),
        Some([lo, hi]) if lo == hi => format!("({})", num(*lo)),
        Some([lo, hi]) => format!("({}::{})", num(*lo), num(*hi)),
    };
    let sources = |to_rf: Rf| edges.keys().filter(|(_, t)| *t == to_rf).count();
    let pin = sdf_name(from);
    let to = sdf_name(to);
    if sources(Rf::Rise) <= 1 && sources(Rf::Fall) <= 1 {
        let pick = |to_rf: Rf| edges.iter().find(|((_, t), _)| *t == to_rf).map(|(_, v)| v);
        return vec![format!("(IOPATH {pin} {to} {} {})", value(pick(Rf::Rise)), value(pick(Rf::Fall)))];
    }
    [(Rf::Rise, "posedge"), (Rf::Fall, "negedge")]
        .iter()
        .map(|&(from_rf, edge)| {
            let v = |to_rf| value(edges.get(&(from_rf, to_rf)));
            format!("(IOPATH ({edge} {pin}) {to} {} {})", v(Rf::Rise), v(Rf::Fall))
        })
        .collect()
}

/// Nine decimals of a ns (1e-18 s): far below OpenSTA's f32 resolution of what it reads.
fn num(x: f64) -> String {
    let t = format!("{x:.9}");
    let t = t.trim_end_matches('0');
    t.strip_suffix('.').unwrap_or(t).to_string()
}

/// An SDF identifier: characters other than letters, digits and `_` escaped with `\`.
fn sdf_name(s: &str) -> String {
    let mut o = String::with_capacity(s.len());
    for c in s.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            o.push('\\');
        }
        o.push(c);
    }
    o
}

/// A hierarchical instance path: each level escaped, joined with the divider `/`.
fn hier_name(s: &str) -> String {
    s.split('/').map(sdf_name).collect::<Vec<_>>().join("/")
}

/// Write the SDF of `d` to `path` whole or not at all: a temporary file beside it, renamed
/// into place. Error 831.
pub fn write_sdf(d: &Dcalc, arr: &Arrivals, path: &Path) -> Result<()> {
    crate::run::write_whole(path, sdf(d, arr)).map_err(|e| err!(831, "cannot write {}: {e}", path.display()))
}

/// An arrival as a reader of the SDF times it: the time (ns) and the index into
/// `Dcalc::delays` of the arc edge it came through (None at a start).
pub type ReaderEvent = (f64, Option<usize>);

/// The arrivals an STA reading the SDF written from `arr` gives, as OpenSTA does after
/// `read_sdf`: from the starts of `arr` (0 at both edges), each net edge the latest (max) or
/// earliest (min) over the live arc edges into it of the input's arrival plus the file's delay
/// (`delays`, one per entry of `Dcalc::delays`), whatever the logic. Ties keep the first arc.
pub fn reader_arrivals(d: &Dcalc, arr: &Arrivals, delays: &[[f64; 2]]) -> PerNet<ReaderEvent> {
    let g = &d.graph;
    let nn = g.nets.len();
    let mut at: PerNet<ReaderEvent> = [vec![[None; 2]; nn], vec![[None; 2]; nn]];
    for &n in arr.from.iter().filter(|&&n| d.sim.value[n].is_none()) {
        for per_net in at.iter_mut() {
            per_net[n] = [Some((0.0, None)); 2];
        }
    }
    // `Dcalc::delays` is in topological order of stages.
    for (i, (ad, delay)) in d.delays.iter().zip(delays).enumerate().filter(|(_, (ad, _))| ad.live) {
        let a = &g.arcs[ad.arc];
        let PinConn::Net(from) = a.from else { continue };
        let to = g.stages[a.stage].net;
        for mm in MinMax::BOTH {
            let m = mm as usize;
            let Some((t, _)) = at[m][from][ad.from_rf as usize] else { continue };
            let time = t + delay[m];
            let slot = &mut at[m][to][ad.to_rf as usize];
            if slot.is_none_or(|(old, _)| mm.worse(time, old)) {
                *slot = Some((time, Some(i)));
            }
        }
    }
    at
}

/// One instance output edge whose arrival a reader of the SDF gets otherwise than the run.
#[derive(Debug, Clone, PartialEq)]
pub struct Differ {
    /// Index into `Graph::stages`.
    pub stage: usize,
    /// `u5/Y`: instance and output pin, as OpenSTA names the pin.
    pub pin: String,
    pub cell: String,
    pub rf: Rf,
    pub mm: MinMax,
    /// The reader's arrival (ns) and the input pin and edge it comes from (`B rise`); None: not
    /// reached.
    pub reader: Option<(f64, String)>,
    /// The run's arrival and input pin and edge.
    pub calc: Option<(f64, String)>,
    /// The arc edges (indices into `Dcalc::delays`) the reader's and the run's arrivals come
    /// through.
    pub via: [Option<usize>; 2],
}

impl Differ {
    /// Warning 836, one line: the pin and edge, the reader's arrival with the input pin it comes
    /// from, the run's.
    pub fn warning(&self) -> String {
        let which = match self.mm {
            MinMax::Max => "latest",
            MinMax::Min => "earliest",
        };
        let reader = match (&self.reader, &self.calc) {
            (Some((t, p)), Some((_, q))) if p == q => {
                format!("{t:.5} ns (from {p}, as this run: the stage before differs)")
            }
            (Some((t, p)), _) => format!("{t:.5} ns (from {p}, the {which} input over the file's delays)"),
            (None, _) => "no arrival".to_string(),
        };
        let calc = match &self.calc {
            Some((t, p)) => format!("{t:.5} ns (from {p})"),
            None => "no arrival".to_string(),
        };
        format!(
            "meltcalc-836: warning: {} ({}) {} {}: a tool reading the SDF, which times every cell from its {which} \
             input, gets {reader}; this run has {calc}",
            self.pin,
            self.cell,
            self.rf.name(),
            self.mm.name(),
        )
    }
}

/// Whether two arrivals differ by more than OpenSTA holds a time to (`bound::STA_READBACK_TABLE`:
/// single precision), or one is reached and the other not.
pub fn arrivals_differ(reader: Option<f64>, calc: Option<f64>) -> bool {
    match (reader, calc) {
        (None, None) => false,
        (Some(r), Some(c)) => r != c && !(STA_READBACK_TABLE.ratio(r, c) <= 1.0),
        _ => true,
    }
}

/// Every instance output edge, rise and fall, max and min, whose arrival a reader of the SDF
/// written from `arr` (`reader_arrivals` over `Dcalc::timed_delays`) gets otherwise than `arr`
/// (`arrivals_differ`), stages in topological order. Empty under OpenSTA's rules.
pub fn differ(d: &Dcalc, arr: &Arrivals) -> Vec<Differ> {
    let g = &d.graph;
    let delays = d.timed_delays(arr);
    let reader = reader_arrivals(d, arr, &delays);
    // The input pin and edge, and the group's `when` where it has one: a reader may take
    // another group of the same input than the run did (the default mode picks the group the
    // side inputs' levels select, a reader every group whose condition is not ruled out).
    let input = |via: Option<usize>| {
        via.map_or(String::new(), |i| {
            let a = &g.arcs[d.delays[i].arc];
            match &a.timing.when {
                Some(w) => format!("{} {} [{w}]", a.from_pin, d.delays[i].from_rf.name()),
                None => format!("{} {}", a.from_pin, d.delays[i].from_rf.name()),
            }
        })
    };
    let mut out = Vec::new();
    for &s in &g.order {
        let st = &g.stages[s];
        let inst = &g.insts[st.inst];
        for rf in Rf::BOTH {
            for mm in [MinMax::Max, MinMax::Min] {
                let (m, e) = (mm as usize, rf as usize);
                let r = reader[m][st.net][e];
                let c = arr.at[m][st.net][e];
                if arrivals_differ(r.map(|x| x.0), c.map(|x| x.time)) {
                    out.push(Differ {
                        stage: s,
                        pin: format!("{}/{}", inst.name, st.pin.name),
                        cell: inst.cell.name.clone(),
                        rf,
                        mm,
                        reader: r.map(|(t, via)| (t, input(via))),
                        calc: c.map(|ev| (ev.time, input(ev.via))),
                        via: [r.and_then(|x| x.1), c.and_then(|ev| ev.via)],
                    });
                }
            }
        }
    }
    out
}
