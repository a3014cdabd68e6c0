//! Values read back through OpenSTA against the written ones (OpenSTA reads unknown
//! attributes and missing `;` with no message, so "no warning" alone proves little): input pin
//! capacitances, and per state arc with case analysis on its side inputs, which group is live
//! and its delays and slews at grid points.

use super::bound::{STA_READBACK_CAP, STA_READBACK_TABLE};
use super::checks::state_timing;
use super::figure::Figure;
use super::sta::{StaCell, sta_arc_case};
use crate::deck::bench::Bench;
use crate::err;
use crate::error::Result;
use crate::liberty::model::{Cell, Direction, TimingSense};
use std::path::Path;

/// Names of the cell's pins of one direction.
pub fn pin_names(cell: &Cell, dir: Direction) -> Vec<&str> {
    cell.pins.iter().filter(|p| p.direction == dir).map(|p| p.name.as_str()).collect()
}

/// Grid points read back per state: two corners and the middle.
pub fn sample_points(n1: usize, n2: usize) -> [(usize, usize); 3] {
    [(0, 0), (n1 / 2, n2 / 2), (n1 - 1, n2 - 1)]
}

/// Every input pin's capacitance as OpenSTA holds it (min and max over rise and fall) against
/// the written rise/fall capacitances; every output pin must be read as an output.
pub fn pin_caps(sta: &[StaCell], cell: &Cell, tag: &str) -> Result<Vec<Figure>> {
    let sc = sta.iter().find(|c| c.name == cell.name).ok_or_else(|| err!(750, "OpenSTA read no cell {}", cell.name))?;
    let pin = |name: &str| sc.pins.iter().find(|q| q.name == name);
    let mut figs = Vec::new();
    for p in cell.pins.iter().filter(|p| p.direction == Direction::Input) {
        let s = pin(&p.name).ok_or_else(|| err!(750, "OpenSTA read no pin {}/{}", cell.name, p.name))?;
        let (r, f) = match (p.rise_capacitance, p.fall_capacitance) {
            (Some(r), Some(f)) => (r, f),
            _ => return Err(err!(750, "{}/{}: no rise_capacitance or fall_capacitance written", cell.name, p.name)),
        };
        let name = format!("sta_cap.{tag}.{}", p.name);
        figs.push(STA_READBACK_CAP.figure(&name, s.cap_min_pf, r.min(f), "OpenSTA min vs written"));
        figs.push(STA_READBACK_CAP.figure(&name, s.cap_max_pf, r.max(f), "OpenSTA max vs written"));
    }
    for o in pin_names(cell, Direction::Output) {
        if pin(o).is_none_or(|p| p.direction != "output") {
            return Err(err!(750, "OpenSTA does not read {}/{o} as an output", cell.name));
        }
    }
    Ok(figs)
}

/// One state arc of `cell` (written to `lib`) at grid point (i, j), with set_case_analysis on
/// its side inputs: exactly the state's group must be live (its `when`, or the worst group for
/// a state without side inputs), else an error; its delays and slews against the written
/// table. Also the sense OpenSTA uses, for a check against the simulated output level.
pub fn state_arc(
    work: &Path,
    lib: &Path,
    cell: &Cell,
    b: &Bench,
    (i, j): (usize, usize),
    tag: &str,
) -> Result<(Vec<Figure>, TimingSense)> {
    let st = &b.state;
    let t = state_timing(cell, b)?;
    let case: Vec<(&str, bool)> = st.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let (ins, outs) = (pin_names(cell, Direction::Input), pin_names(cell, Direction::Output));
    let (s, l) = (t.cell_rise.index_1[i], t.cell_rise.index_2[j]);
    let v = sta_arc_case(work, lib, &cell.name, &ins, &outs, &st.related_pin, &st.pin, &case, s, l)?;
    let live = v.live_groups();
    let when = st.when();
    if live.len() != 1 || !live[0].when_is(when.as_deref())? {
        let lw: Vec<_> = live.iter().map(|g| g.when.clone()).collect();
        return Err(err!(
            750,
            "{} {}: live groups {lw:?}, expected the one with when {when:?}",
            cell.name,
            b.arc_name()
        ));
    }
    let got = v.live_values()?;
    let name = format!("sta_case.{tag}.{}", b.arc_name());
    let figs = [
        (got.cell_rise, t.cell_rise.values[(i, j)], "cell_rise"),
        (got.cell_fall, t.cell_fall.values[(i, j)], "cell_fall"),
        (got.rise_transition, t.rise_transition.values[(i, j)], "rise_transition"),
        (got.fall_transition, t.fall_transition.values[(i, j)], "fall_transition"),
    ]
    .into_iter()
    .map(|(g, w, what)| STA_READBACK_TABLE.figure(&name, g, w, format!("{what} ({i},{j}) OpenSTA vs written")))
    .collect();
    Ok((figs, got.timing_sense))
}
