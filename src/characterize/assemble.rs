//! Measures -> Liberty model. Per output pin and related pin: first the unconditioned group of
//! each sense (the element-wise worst over that sense's states), then one group per state with
//! `when` and `sdf_cond`. Input pins get the largest capacitance over their states; limits
//! (max_transition, max_capacitance) are the kit pin's own; every pin its `input_voltage` or
//! `output_voltage` group from the DC transfer (`dc::groups`).

use super::procedure::StateRun;
use super::{ArcResult, Characterized, Setup, library_name};
use crate::dc::Transfer;
use crate::dc::groups::voltage_groups;
use crate::deck::bench::Bench;
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::fit::worst::worst;
use crate::liberty::model::{Cell, Library, Pin, Timing};
use crate::measure::nldm::ArcPoint;
use crate::measure::pincap::PinCap;
use nalgebra::DMatrix;

/// The state's four tables as one `timing()` group.
fn state_timing(b: &Bench, r: &StateRun) -> Result<Timing> {
    let n2 = r.index_2.len();
    let table = |f: fn(&ArcPoint) -> f64| {
        Table::new(
            r.index_1.clone(),
            r.index_2.clone(),
            DMatrix::from_fn(r.index_1.len(), n2, |i, j| round(f(&r.points[i * n2 + j]))),
        )
    };
    Ok(Timing {
        related_pin: b.state.related_pin.clone(),
        timing_sense: b.state.sense,
        timing_type: "combinational".into(),
        when: b.state.when(),
        sdf_cond: b.state.sdf_cond(),
        cell_rise: table(|p| p.cell_rise)?,
        cell_fall: table(|p| p.cell_fall)?,
        rise_transition: table(|p| p.rise_transition)?,
        fall_transition: table(|p| p.fall_transition)?,
    })
}

/// The groups of one (output, related_pin): per sense in order of first appearance, the worst
/// group, then its states that carry a `when` (a state without side inputs is the worst group).
fn pin_groups(states: Vec<Timing>) -> Result<Vec<Timing>> {
    let mut out = Vec::new();
    let mut senses = Vec::new();
    for t in &states {
        if !senses.contains(&t.timing_sense) {
            senses.push(t.timing_sense);
        }
    }
    for s in senses {
        let of: Vec<&Timing> = states.iter().filter(|t| t.timing_sense == s).collect();
        out.push(worst(&of)?);
        out.extend(of.into_iter().filter(|t| t.when.is_some()).cloned());
    }
    Ok(out)
}

pub fn library(setup: &Setup, benches: &[Bench], runs: &[StateRun], transfers: Vec<Transfer>) -> Result<Characterized> {
    let kit_cell = setup.kit_cell();
    let name = benches.first().ok_or_else(|| err!(231, "no arcs"))?.cell.name.clone();
    let mut cell = Cell { name: name.clone(), ..kit_cell.clone() };
    let mut arcs = Vec::new();
    let mut timings: Vec<Timing> = Vec::new();
    for (b, r) in benches.iter().zip(runs) {
        timings.push(state_timing(b, r)?);
        arcs.push(ArcResult { state: b.state.clone(), dc: r.dc, cap: r.cap });
    }
    let mut pin_caps: Vec<(String, PinCap)> = Vec::new();
    for a in &arcs {
        match pin_caps.iter_mut().find(|(p, _)| *p == a.state.related_pin) {
            Some((_, c)) => {
                c.rise_capacitance = c.rise_capacitance.max(a.cap.rise_capacitance);
                c.fall_capacitance = c.fall_capacitance.max(a.cap.fall_capacitance);
            }
            None => pin_caps.push((a.state.related_pin.clone(), a.cap)),
        }
    }
    for p in &mut cell.pins {
        let kit_pin = kit_cell.pin(&p.name).ok_or_else(|| err!(233, "kit cell has no pin {}", p.name))?;
        p.timing.clear();
        p.max_transition = kit_pin.max_transition;
        p.max_capacitance = kit_pin.max_capacitance;
        if let Some((_, c)) = pin_caps.iter().find(|(n, _)| *n == p.name) {
            p.rise_capacitance = Some(round(c.rise_capacitance));
            p.fall_capacitance = Some(round(c.fall_capacitance));
            p.capacitance = Some(round(c.capacitance()));
        }
    }
    // Per output pin, its related pins in the order the states give them.
    for out_pin in setup.outputs() {
        let mut groups = Vec::new();
        let mut done: Vec<&str> = Vec::new();
        for a in arcs.iter().filter(|a| a.state.pin == out_pin) {
            let rp = a.state.related_pin.as_str();
            if !done.contains(&rp) {
                done.push(rp);
                let of = arcs.iter().zip(&timings).filter(|(a, _)| a.state.pin == out_pin && a.state.related_pin == rp);
                groups.extend(pin_groups(of.map(|(_, t)| t.clone()).collect())?);
            }
        }
        pin_mut(&mut cell, &out_pin)?.timing = groups;
    }
    let (input_voltages, output_voltages) = voltage_groups(&mut cell, &transfers);
    let library = Library {
        name: library_name(&name),
        header: setup.kit_lib.header.clone(),
        input_voltages,
        output_voltages,
        cells: vec![cell],
    };
    Ok(Characterized { library, arcs, pin_caps, transfers })
}

fn pin_mut<'c>(cell: &'c mut Cell, name: &str) -> Result<&'c mut Pin> {
    let cname = cell.name.clone();
    cell.pins.iter_mut().find(|p| p.name == name).ok_or_else(|| err!(233, "cell {cname}: no pin {name}"))
}

/// Tables are written to 1e-7 of the unit (0.1 fs, 0.1 aF): far below what the project measures.
fn round(x: f64) -> f64 {
    (x * 1e7).round() / 1e7
}
