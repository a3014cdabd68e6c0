//! One cell variant from kit to Liberty model: the procedure yields decks (NLDM grid, pin
//! capacitance, DC transfer), the runner runs them, and the measures are assembled into
//! tables. Structure (pins, function, pg_pins, area, grid, header) comes from the kit's
//! Liberty; every number in the tables and capacitances comes from our own ngspice runs.

pub mod assemble;

use crate::deck::bench::{Bench, Breakdown};
use crate::deck::stimulus::{Stimulus, TMAX_NS};
use crate::deck::{Deck, damaged};
use crate::err;
use crate::error::Result;
use crate::kit::cell::{Subckt, read_subckt};
use crate::kit::{CORNER, Kit, models};
use crate::liberty::model::{Cell, Library};
use crate::measure::dc::DcLevels;
use crate::measure::pincap::PinCap;
use crate::run::Runner;
use crate::scenario::Scenario;
use crate::verify::faults::{self, Fault};
use std::path::PathBuf;

/// A cell as the kit gives it: netlist, its Liberty (header, structure, grid) and models.
pub struct Setup {
    pub kit: Kit,
    /// Each interval of the kit's grid is split into this many (geometric) steps; 1 keeps
    /// the kit's grid. The kit's own points are always kept.
    pub grid_split: usize,
    pub base: Subckt,
    pub kit_lib: Library,
    pub models: PathBuf,
}

impl Setup {
    pub fn new(kit: &Kit, runner: &Runner, cell: &str) -> Result<Setup> {
        let net = std::fs::read_to_string(kit.cells_spice()).map_err(|e| err!(101, "nokit: {e}"))?;
        let base = read_subckt(&net, cell)?;
        let text = std::fs::read_to_string(kit.liberty()).map_err(|e| err!(101, "nokit: {e}"))?;
        let kit_lib = crate::liberty::read_library_cells(&text, &[cell])?;
        let models = models::pruned_copy(kit, &base.models(), &runner.models_dir())?;
        Ok(Setup { kit: kit.clone(), grid_split: DEFAULT_GRID_SPLIT, base, kit_lib, models })
    }

    pub fn kit_cell(&self) -> &Cell {
        &self.kit_lib.cells[0]
    }
}

/// Fresh, or a breakdown scenario on one device; optionally with a planted fault.
#[derive(Debug, Clone)]
pub struct Variant {
    pub scenario: Option<Scenario>,
    pub device: String,
    pub fault: Option<Fault>,
}

impl Variant {
    pub fn fresh() -> Variant {
        Variant { scenario: None, device: String::new(), fault: None }
    }
    pub fn damaged(sc: Scenario, device: &str) -> Variant {
        Variant { scenario: Some(sc), device: device.to_string(), fault: None }
    }
    pub fn with_fault(mut self, f: Fault) -> Variant {
        self.fault = Some(f);
        self
    }
}

/// What one variant's characterisation gives.
#[derive(Debug, Clone)]
pub struct Characterized {
    pub library: Library,
    /// Per arc (related_pin, pin): DC levels.
    pub dc: Vec<((String, String), DcLevels)>,
    /// Per input pin.
    pub pin_caps: Vec<(String, PinCap)>,
}

impl Characterized {
    pub fn cell(&self) -> &Cell {
        &self.library.cells[0]
    }
}

/// The subckt to simulate and its bench breakdown info.
pub fn variant_subckt(setup: &Setup, v: &Variant) -> Result<(Subckt, Option<Breakdown>)> {
    let mut base = setup.base.clone();
    // The length fault hits the first device of the netlist as read (X0, an NMOS, in inv_2).
    let first = base.devices.first().map(|d| d.name.clone()).unwrap_or_default();
    faults::netlist(v.fault, &mut base, &first);
    match &v.scenario {
        None => Ok((base, None)),
        Some(sc) => {
            let sim = faults::scenario(v.fault, sc);
            let to_source = faults::bsource_to_source(v.fault);
            let (s, g, d) = damaged(&base, &sim, &v.device, to_source)?;
            Ok((s, Some((sim, g, d))))
        }
    }
}

/// Benches for every single-input combinational arc of the kit cell.
pub fn benches(setup: &Setup, v: &Variant) -> Result<Vec<Bench>> {
    let (cell, breakdown) = variant_subckt(setup, v)?;
    let h = &setup.kit_lib.header;
    let mut out = Vec::new();
    for pin in &setup.kit_cell().pins {
        for t in &pin.timing {
            out.push(Bench {
                cell: cell.clone(),
                models: setup.models.clone(),
                vdd: h.nom_voltage,
                temp: h.nom_temperature,
                related_pin: t.related_pin.clone(),
                pin: pin.name.clone(),
                th: h.thresholds.clone(),
                breakdown: breakdown.clone(),
            });
        }
    }
    if out.is_empty() {
        return Err(err!(231, "cell {} has no combinational arcs to characterise", setup.base.name));
    }
    Ok(out)
}

/// Grid refinement of the written tables. With the kit's 7x7 grid, bilinear interpolation
/// misses ngspice by up to 6.5 % (cell_fall at slew 0.42 ns, load 0.027 pF, measured by
/// tests/signoff_unseen.rs with split 1); splitting each interval in two brings every class
/// within the brief's max(5 %, 2 ps).
pub const DEFAULT_GRID_SPLIT: usize = 2;

/// The kit's grid of an arc (index_1 = input_net_transition, index_2 = load).
pub fn kit_grid(setup: &Setup, related_pin: &str, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let t = setup
        .kit_cell()
        .pin(pin)
        .and_then(|p| p.timing.iter().find(|t| t.related_pin == related_pin))
        .ok_or_else(|| err!(232, "kit has no arc {related_pin} -> {pin}"))?;
    Ok((t.cell_rise.index_1.clone(), t.cell_rise.index_2.clone()))
}

/// The grid we characterise: the kit's, each interval split geometrically `grid_split` times.
pub fn grid(setup: &Setup, related_pin: &str, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let (i1, i2) = kit_grid(setup, related_pin, pin)?;
    Ok((split(&i1, setup.grid_split), split(&i2, setup.grid_split)))
}

/// Geometric subdivision, rounded to 1e-7 (the written precision); kit points kept exactly.
pub fn split(axis: &[f64], n: usize) -> Vec<f64> {
    let mut out = vec![axis[0]];
    for w in axis.windows(2) {
        for k in 1..n.max(1) {
            let x = w[0] * (w[1] / w[0]).powf(k as f64 / n as f64);
            out.push((x * 1e7).round() / 1e7);
        }
        out.push(w[1]);
    }
    out
}

/// Pin capacitance is measured at the kit grid's middle point.
pub fn cap_stimulus(setup: &Setup, b: &Bench) -> Result<Stimulus> {
    let (i1, i2) = kit_grid(setup, &b.related_pin, &b.pin)?;
    Ok(Stimulus::new(i1[i1.len() / 2], i2[i2.len() / 2], &b.th, TMAX_NS))
}

/// DC sweep step, V.
pub const DC_STEP: f64 = 0.001;

/// The decks of one arc: the grid points row by row, then pin capacitance, then DC transfer.
pub fn arc_decks(setup: &Setup, b: &Bench) -> Result<Vec<Deck>> {
    let (i1, i2) = grid(setup, &b.related_pin, &b.pin)?;
    let mut decks = Vec::new();
    for (i, s) in i1.iter().enumerate() {
        for (j, c) in i2.iter().enumerate() {
            decks.push(b.nldm(&Stimulus::new(*s, *c, &b.th, TMAX_NS), &format!("{i}_{j}"))?);
        }
    }
    decks.push(b.pin_cap(&cap_stimulus(setup, b)?)?);
    decks.push(b.dc_transfer(DC_STEP)?);
    Ok(decks)
}

/// Characterise one variant of the setup's cell.
pub fn characterize(runner: &Runner, setup: &Setup, v: &Variant) -> Result<Characterized> {
    let benches = benches(setup, v)?;
    let mut decks = Vec::new();
    for b in &benches {
        decks.push(arc_decks(setup, b)?);
    }
    let flat: Vec<Deck> = decks.iter().flatten().cloned().collect();
    let results = runner.run_all(&flat)?;
    assemble::library(setup, v, &benches, &decks, &results)
}

/// Library name of a variant: meltcalc_<cell>[__obd_<level>_<device>]__<corner>.
pub fn library_name(cell_name: &str) -> String {
    format!("meltcalc_{cell_name}__{CORNER}")
}
