//! Damaged cells in a path netlist. An instance of `<cell>__obd_<level>_<device>` (the name
//! characterisation gives a damaged variant, `deck::damaged_name`) is that variant of the fresh
//! cell: the calculator and OpenSTA read its written Liberty, and the transistor-level deck
//! its subckt with the breakdown source. The ground-return control draws that source's current
//! from ground instead of the gate node, so the gate's driver carries none of its DC current.

use crate::characterize::{Setup, Variant, variant_subckt};
use crate::deck::{bsource_name, damaged_name, split_damaged_name};
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::netlist::Flat;

/// Where the breakdown source's current comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum SourceReturn {
    /// From the gate node, as characterised: the gate's driver supplies it.
    Gate,
    /// From ground (node 0), still set by V(gate, drain): the driver sees no DC load.
    Ground,
}

/// The damaged cells `m` instantiates, each once in netlist order, as (index into `setups` of
/// its fresh cell, variant). Error 734: a damaged name whose fresh cell is not in `setups`,
/// whose device the cell lacks, or that is not spelled as characterisation names it; 206 an
/// unknown level.
pub fn damaged_cells(m: &Flat, setups: &[Setup]) -> Result<Vec<(usize, Variant)>> {
    let mut out: Vec<(usize, Variant)> = Vec::new();
    let mut seen: Vec<&str> = Vec::new();
    for inst in &m.instances {
        let Some((cell, level, device, t)) = split_damaged_name(&inst.cell) else { continue };
        if seen.contains(&inst.cell.as_str()) {
            continue;
        }
        seen.push(&inst.cell);
        let bad = |what: String| err!(734, "path {}: instance {} of {}: {what}", m.name, inst.name, inst.cell);
        let k = setups
            .iter()
            .position(|s| s.base.name == cell)
            .ok_or_else(|| bad(format!("a damaged {cell}, which is not among the path's cells")))?;
        let dev = setups[k]
            .mos_devices()
            .into_iter()
            .find(|d| d.eq_ignore_ascii_case(device))
            .ok_or_else(|| bad(format!("{cell} has no MOS device {device}")))?;
        let sc = crate::scenario::by_level(level)?;
        let named = damaged_name(cell, &sc, &dev, t);
        if named != inst.cell {
            return Err(bad(format!("characterisation names this variant {named}")));
        }
        out.push((k, Variant::damaged(sc, &dev).at(t)));
    }
    Ok(out)
}

/// The transistor-level subckt of a damaged variant, its breakdown source's current returned
/// as `ret` says. Error 734 for a fresh variant (it has no source).
pub fn damaged_subckt(setup: &Setup, v: &Variant, ret: SourceReturn) -> Result<Subckt> {
    let (mut s, breakdown) = variant_subckt(setup, v)?;
    let (sc, g, d) = breakdown.ok_or_else(|| err!(734, "{}: a fresh cell has no breakdown source", s.name))?;
    if ret == SourceReturn::Ground {
        let name = bsource_name(&v.device);
        let line = s
            .extra
            .iter_mut()
            .find(|l| l.starts_with(&format!("{name} ")))
            .ok_or_else(|| err!(734, "{}: no breakdown source {name}", s.name))?;
        *line = sc.bsource_from(&name, "0", &g, &d);
    }
    Ok(s)
}
