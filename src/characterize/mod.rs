//! One cell variant from kit to Liberty model. The cell's arcs come from its functions
//! (`logic::sensitize`: every state under which an output follows an input); the procedure in
//! `procedure` yields each state's decks (corner probes, then the sized grid, pin capacitance,
//! DC transfer), the runner runs them, and `assemble` turns the measures into timing groups.
//! Structure (pins, function, pg_pins, area, footprint, grid, header, limits) comes from the
//! kit's Liberty; every number in the tables and capacitances comes from the project's own ngspice runs.

pub mod assemble;
pub mod in_path;
pub mod procedure;

use crate::dc::Transfer;
use crate::deck::bench::{Bench, Breakdown};
use crate::deck::{Terminal, damaged};
use crate::err;
use crate::error::Result;
use crate::kit::cell::{Subckt, read_subckt};
use crate::kit::topology::{Polarity, default_device};
use crate::kit::{CORNER, Kit, models};
use crate::liberty::model::{Cell, Direction, Library};
use crate::logic::{State, parse_function, sensitize};
use crate::measure::dc::DcLevels;
use crate::measure::pincap::PinCap;
use crate::measure::swing::{Miss, misses};
use crate::run::Runner;
use crate::scenario::{Scenario, Stress};
use std::path::PathBuf;

/// The eight cells the users named: `--cell all`.
pub const CELLS: [&str; 8] = [
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__nor2_4",
    "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__o2bb2ai_1",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__xor2_1",
    "sky130_fd_sc_hd__fa_1",
];

/// A cell as the kit gives it: netlist, its Liberty (header, structure, grid, limits),
/// models, and the sensitised states of its outputs.
pub struct Setup {
    pub kit: Kit,
    /// Each interval of the kit's grid is split into this many (geometric) steps; 1 keeps
    /// the kit's grid. The kit's own points are always kept.
    pub grid_split: usize,
    pub base: Subckt,
    pub kit_lib: Library,
    pub models: PathBuf,
    /// Every arc state of every output, outputs and inputs in the kit's pin order.
    pub states: Vec<State>,
}

impl Setup {
    pub fn new(kit: &Kit, runner: &Runner, cell: &str) -> Result<Setup> {
        let net = std::fs::read_to_string(kit.cells_spice()).map_err(|e| err!(101, "nokit: {e}"))?;
        let base = read_subckt(&net, cell)?;
        let text = std::fs::read_to_string(kit.liberty()).map_err(|e| err!(101, "nokit: {e}"))?;
        let kit_lib = crate::liberty::read_library_cells(&text, &[cell])?;
        let states = states(&kit_lib.cells[0], &base)?;
        let models = models::pruned_copy(kit, &[&base], &runner.models_dir())?;
        Ok(Setup { kit: kit.clone(), grid_split: DEFAULT_GRID_SPLIT, base, kit_lib, models, states })
    }

    pub fn kit_cell(&self) -> &Cell {
        &self.kit_lib.cells[0]
    }

    pub fn outputs(&self) -> Vec<String> {
        self.kit_cell().pins.iter().filter(|p| p.direction == Direction::Output).map(|p| p.name.clone()).collect()
    }

    pub fn inputs(&self) -> Vec<String> {
        self.kit_cell().pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect()
    }

    /// The documented device a scenario damages by default (`kit::topology::default_device`):
    /// positive stress an NMOS, negative stress a PMOS, as in Table I of "A Model for Gate
    /// Oxide Breakdown in CMOS Inverters".
    pub fn default_device(&self, stress: Stress) -> Result<String> {
        let pol = match stress {
            Stress::Positive => Polarity::Nmos,
            Stress::Negative => Polarity::Pmos,
        };
        default_device(&self.base, &self.inputs(), &self.outputs(), pol)
    }

    /// Every MOS device of the netlist, in netlist order (`--device all`).
    pub fn mos_devices(&self) -> Vec<String> {
        self.base.devices.iter().filter(|d| Polarity::of(d).is_some()).map(|d| d.name.clone()).collect()
    }
}

/// Sensitised states of every output pin with a `function`; each pin they name must be a
/// port of the netlist.
pub fn states(cell: &Cell, net: &Subckt) -> Result<Vec<State>> {
    let inputs: Vec<String> =
        cell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();
    let mut out = Vec::new();
    for p in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        let f =
            p.function.as_deref().ok_or_else(|| err!(234, "cell {}: output {} has no function", cell.name, p.name))?;
        out.extend(sensitize(&p.name, &parse_function(f)?, &inputs));
    }
    if out.is_empty() {
        return Err(err!(231, "cell {} has no combinational arcs to characterise", cell.name));
    }
    for s in &out {
        for port in [&s.related_pin, &s.pin].into_iter().chain(s.side.iter().map(|(p, _)| p)) {
            if !net.ports.contains(port) {
                return Err(err!(235, "cell {}: pin {port} is not a port of the netlist", cell.name));
            }
        }
    }
    Ok(out)
}

/// Fresh, or a breakdown scenario on one device.
#[derive(Debug, Clone)]
pub struct Variant {
    pub scenario: Option<Scenario>,
    pub device: String,
    /// The source's second terminal: output-side channel terminal (default) or the other.
    pub terminal: Terminal,
}

impl Variant {
    pub fn fresh() -> Variant {
        Variant { scenario: None, device: String::new(), terminal: Terminal::Drain }
    }
    pub fn damaged(sc: Scenario, device: &str) -> Variant {
        Variant { scenario: Some(sc), device: device.to_string(), terminal: Terminal::Drain }
    }
    pub fn at(mut self, t: Terminal) -> Variant {
        self.terminal = t;
        self
    }
    /// "fresh", or "P2 on X3" ("P2 on X3 gate-source").
    pub fn describe(&self) -> String {
        match &self.scenario {
            None => "fresh".into(),
            Some(s) if self.terminal == Terminal::Source => format!("{} on {} gate-source", s.level, self.device),
            Some(s) => format!("{} on {}", s.level, self.device),
        }
    }
}

/// What one state of one arc gave besides its tables.
#[derive(Debug, Clone)]
pub struct ArcResult {
    pub state: State,
    /// Output levels with the input low and high.
    pub dc: DcLevels,
    /// The input pin's capacitance in this state.
    pub cap: PinCap,
}

/// What one variant's characterisation gives.
#[derive(Debug, Clone)]
pub struct Characterized {
    pub library: Library,
    /// Per state, in `Setup::states` order.
    pub arcs: Vec<ArcResult>,
    /// Per input pin, the capacitance written (the largest over the pin's states).
    pub pin_caps: Vec<(String, PinCap)>,
    /// Per state, in `Setup::states` order, its DC transfer.
    pub transfers: Vec<Transfer>,
}

impl Characterized {
    pub fn cell(&self) -> &Cell {
        &self.library.cells[0]
    }
}

/// The subckt to simulate and its bench breakdown info.
pub fn variant_subckt(setup: &Setup, v: &Variant) -> Result<(Subckt, Option<Breakdown>)> {
    let base = setup.base.clone();
    match &v.scenario {
        None => Ok((base, None)),
        Some(sc) => {
            let (s, g, d) = damaged(&base, &setup.outputs(), sc, &v.device, v.terminal)?;
            Ok((s, Some((sc.clone(), g, d))))
        }
    }
}

/// One bench per arc state, in `Setup::states` order.
pub fn benches(setup: &Setup, v: &Variant) -> Result<Vec<Bench>> {
    let (cell, breakdown) = variant_subckt(setup, v)?;
    let models = setup.models.clone();
    let h = &setup.kit_lib.header;
    let outputs = setup.outputs();
    Ok(setup
        .states
        .iter()
        .map(|s| Bench {
            cell: cell.clone(),
            models: models.clone(),
            vdd: h.nom_voltage,
            temp: h.nom_temperature,
            state: s.clone(),
            other_outputs: outputs.iter().filter(|o| **o != s.pin).cloned().collect(),
            th: h.thresholds.clone(),
            breakdown: breakdown.clone(),
        })
        .collect())
}

/// Grid refinement of the written tables. With the kit's 7x7 grid, bilinear interpolation
/// misses ngspice by up to 6.5 % (inv_2 cell_fall at slew 0.42 ns, load 0.027 pF, measured by
/// tests/signoff_unseen.rs with split 1); splitting each interval in two brings every class
/// within the specification's (P5) max(5 %, 2 ps).
pub const DEFAULT_GRID_SPLIT: usize = 2;

/// The kit's grid of an output pin (index_1 = input_net_transition, index_2 = load). Every
/// timing group of the pin must use it: ABC rejects a pin whose groups differ.
pub fn kit_grid(setup: &Setup, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let p = setup.kit_cell().pin(pin).ok_or_else(|| err!(232, "kit cell has no pin {pin}"))?;
    let t = p.timing.first().ok_or_else(|| err!(232, "kit has no timing group on pin {pin}"))?;
    let g = (t.cell_rise.index_1.clone(), t.cell_rise.index_2.clone());
    if let Some(o) = p.timing.iter().find(|o| (&o.cell_rise.index_1, &o.cell_rise.index_2) != (&g.0, &g.1)) {
        return Err(err!(
            236,
            "kit pin {pin}: timing groups of {} and {} use different grids",
            t.related_pin,
            o.related_pin
        ));
    }
    Ok(g)
}

/// The grid characterised: the kit's, each interval split geometrically `grid_split` times.
pub fn grid(setup: &Setup, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let (i1, i2) = kit_grid(setup, pin)?;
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

/// DC sweep step, V.
pub const DC_STEP: f64 = crate::dc::SWEEP_STEP;

/// One arc state's DC levels and the output thresholds they do not cross.
#[derive(Debug, Clone)]
pub struct Swing {
    pub state: State,
    pub dc: DcLevels,
    pub misses: Vec<Miss>,
}

/// A variant some of whose states do not swing across the library's thresholds.
#[derive(Debug, Clone)]
pub struct NotTimable {
    /// The variant's cell name, as its Liberty would have had it.
    pub cell: String,
    /// Every state, in `Setup::states` order (timable ones with no misses).
    pub swings: Vec<Swing>,
    /// Per state, in `Setup::states` order, its DC transfer.
    pub transfers: Vec<Transfer>,
}

impl NotTimable {
    /// "A -> Y: VOL 0.6200 V at or above slew_lower_threshold_pct_rise (0.3600 V); ..."
    pub fn reason(&self) -> String {
        let mut parts = Vec::new();
        for s in self.swings.iter().filter(|s| !s.misses.is_empty()) {
            let what: Vec<String> = s.misses.iter().map(Miss::describe).collect();
            parts.push(format!("{}: {}", s.state.arc(), what.join(", ")));
        }
        parts.join("; ")
    }
}

/// What characterising a variant gives: a Liberty model, or the reason there is none.
#[derive(Debug, Clone)]
pub enum Outcome {
    Timable(Box<Characterized>),
    NotTimable(NotTimable),
}

impl Outcome {
    /// Every state's DC levels and the thresholds they miss, in `Setup::states` order: what
    /// the classification gave (a timable variant's states miss none).
    pub fn swings(&self) -> Vec<Swing> {
        match self {
            Outcome::Timable(c) => {
                c.arcs.iter().map(|a| Swing { state: a.state.clone(), dc: a.dc, misses: vec![] }).collect()
            }
            Outcome::NotTimable(n) => n.swings.clone(),
        }
    }

    /// Every state's DC transfer, in `Setup::states` order.
    pub fn transfers(&self) -> &[Transfer] {
        match self {
            Outcome::Timable(c) => &c.transfers,
            Outcome::NotTimable(n) => &n.transfers,
        }
    }
}

/// Characterise one variant of the setup's cell: its DC levels first; a variant with any state
/// that misses a threshold stops there (`Outcome::NotTimable`), the others get their tables.
pub fn characterize_variant(runner: &Runner, setup: &Setup, v: &Variant) -> Result<Outcome> {
    let benches = benches(setup, v)?;
    let transfers = crate::dc::procedure::transfers(runner, &benches)?;
    let dcs: Vec<DcLevels> = transfers.iter().map(Transfer::levels).collect();
    let th = &setup.kit_lib.header.thresholds;
    let swings: Vec<Swing> = benches
        .iter()
        .zip(&dcs)
        .map(|(b, dc)| Swing { state: b.state.clone(), dc: *dc, misses: misses(*dc, th, b.vdd) })
        .collect();
    if swings.iter().any(|s| !s.misses.is_empty()) {
        let cell = benches.first().map(|b| b.cell.name.clone()).unwrap_or_default();
        return Ok(Outcome::NotTimable(NotTimable { cell, swings, transfers }));
    }
    let runs = procedure::run(runner, setup, &benches, dcs)?;
    Ok(Outcome::Timable(Box::new(assemble::library(setup, &benches, &runs, transfers)?)))
}

/// Characterise a variant that must be timable (fresh cells, tests): not timable is error 406.
pub fn characterize(runner: &Runner, setup: &Setup, v: &Variant) -> Result<Characterized> {
    match characterize_variant(runner, setup, v)? {
        Outcome::Timable(c) => Ok(*c),
        Outcome::NotTimable(n) => Err(err!(406, "{} is not timable: {}", n.cell, n.reason())),
    }
}

/// Library name of a variant: meltcalc_<cell>[__obd_<level>_<device>]__<corner>.
pub fn library_name(cell_name: &str) -> String {
    format!("meltcalc_{cell_name}__{CORNER}")
}
