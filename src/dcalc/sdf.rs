//! SDF 3.0 from the calculator: one CELL per instance with the IOPATH delays of its arcs for
//! the constraints it was timed with, so that an STA reading the SDF reproduces the calculator's arrivals.
//! - A group with `sdf_cond` is written under `(COND <sdf_cond> ...)`, which OpenSTA matches
//!   against the Liberty `sdf_cond` string; the unconditioned groups of a pin pair that also has
//!   conditioned ones under `(CONDELSE ...)`. A bare IOPATH would set every group between the
//!   pins (notes/opensta-dcalc.md), so it is written only where a pair has no condition at all.
//! - Rise and fall are the output edges. Where one output edge is reached from both input
//!   edges (the positive and negative groups of a non-unate input), each input edge gets its
//!   own IOPATH with `(posedge A)` / `(negedge A)`.
//! - A value is `(v)` when min and max agree, else `(min::max)`; `()` where the edge has no
//!   delay (its input is constant). Wires are lumped loads: no INTERCONNECT.

use crate::dcalc::calc::{Dcalc, Rf};
use crate::err;
use crate::error::Result;
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// Delays of one (from pin, condition) of an instance output pin, keyed by (from, to) edge.
type Edges = BTreeMap<(Rf, Rf), [f64; 2]>;

/// An instance's IOPATHs: (output pin, from pin, sdf_cond) -> edges.
type Paths<'a> = BTreeMap<(&'a str, &'a str, Option<&'a str>), Edges>;

pub fn sdf(d: &Dcalc) -> String {
    let g = &d.graph;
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
    for ad in &d.delays {
        let a = &g.arcs[ad.arc];
        let st = &g.stages[a.stage];
        let key = (st.pin.name.as_str(), a.from_pin, a.timing.sdf_cond.as_deref());
        cells[st.inst].entry(key).or_default().insert((ad.from_rf, ad.to_rf), ad.delay);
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
pub fn write_sdf(d: &Dcalc, path: &Path) -> Result<()> {
    crate::run::write_whole(path, sdf(d)).map_err(|e| err!(831, "cannot write {}: {e}", path.display()))
}
