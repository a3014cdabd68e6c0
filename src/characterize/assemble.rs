//! Measures -> Liberty model. The arc's sense must be the same at every grid point.

use super::{Characterized, Setup, Variant, grid, library_name};
use crate::deck::Deck;
use crate::deck::bench::Bench;
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Library, Pin, Timing};
use crate::measure::{dc, nldm, pincap};
use crate::run::Measures;
use crate::verify::faults;
use nalgebra::DMatrix;

pub fn library(
    setup: &Setup,
    v: &Variant,
    benches: &[Bench],
    decks: &[Vec<Deck>],
    results: &[Measures],
) -> Result<Characterized> {
    let kit_cell = setup.kit_cell();
    let name = benches[0].cell.name.clone();
    let mut cell = Cell { name: name.clone(), ..kit_cell.clone() };
    for p in &mut cell.pins {
        p.timing.clear();
    }
    let mut dcs = Vec::new();
    let mut caps = Vec::new();
    let mut k = 0;
    for (b, ds) in benches.iter().zip(decks) {
        let res = &results[k..k + ds.len()];
        k += ds.len();
        let (i1, i2) = grid(setup, &b.related_pin, &b.pin)?;
        let n = i1.len() * i2.len();
        let points: Vec<nldm::ArcPoint> = res[..n]
            .iter()
            .zip(&ds[..n])
            .map(|(m, d)| nldm::arc_point(m, b.vdd, &b.th).map_err(|e| err!(e.code, "deck {}: {}", d.name, e.msg)))
            .collect::<Result<_>>()?;
        let sense = points[0].sense;
        if let Some(p) = points.iter().position(|p| p.sense != sense) {
            return Err(err!(403, "{} {} -> {}: sense changes at point {p}", name, b.related_pin, b.pin));
        }
        let table = |f: fn(&nldm::ArcPoint) -> f64| {
            Table::new(
                i1.clone(),
                i2.clone(),
                DMatrix::from_fn(i1.len(), i2.len(), |i, j| round(f(&points[i * i2.len() + j]))),
            )
        };
        let kt = kit_cell
            .pin(&b.pin)
            .and_then(|p| p.timing.iter().find(|t| t.related_pin == b.related_pin))
            .ok_or_else(|| err!(232, "kit has no arc"))?;
        let timing = Timing {
            related_pin: b.related_pin.clone(),
            timing_sense: sense,
            timing_type: "combinational".into(),
            when: kt.when.clone(),
            sdf_cond: kt.sdf_cond.clone(),
            cell_rise: table(|p| p.cell_rise)?,
            cell_fall: table(|p| p.cell_fall)?,
            rise_transition: table(|p| p.rise_transition)?,
            fall_transition: table(|p| p.fall_transition)?,
        };
        let out = pin_mut(&mut cell, &b.pin)?;
        out.max_capacitance = i2.last().copied();
        out.max_transition = None;
        out.timing.push(timing);
        let c = pincap::pin_cap(&res[n], b.vdd)?;
        if !caps.iter().any(|(p, _): &(String, _)| p == &b.related_pin) {
            let inp = pin_mut(&mut cell, &b.related_pin)?;
            inp.rise_capacitance = Some(round(c.rise_capacitance));
            inp.fall_capacitance = Some(round(c.fall_capacitance));
            inp.capacitance = Some(round(c.capacitance()));
            inp.max_transition = i1.last().copied();
            caps.push((b.related_pin.clone(), c));
        }
        dcs.push(((b.related_pin.clone(), b.pin.clone()), dc::levels(&res[n + 1])?));
    }
    let mut library = Library { name: library_name(&name), header: setup.kit_lib.header.clone(), cells: vec![cell] };
    faults::liberty(v.fault, &mut library);
    Ok(Characterized { library, dc: dcs, pin_caps: caps })
}

fn pin_mut<'c>(cell: &'c mut Cell, name: &str) -> Result<&'c mut Pin> {
    let cname = cell.name.clone();
    cell.pins.iter_mut().find(|p| p.name == name).ok_or_else(|| err!(233, "cell {cname}: no pin {name}"))
}

/// Tables are written to 1e-7 of the unit (0.1 fs, 0.1 aF): far below what we measure.
fn round(x: f64) -> f64 {
    (x * 1e7).round() / 1e7
}
