//! A gate-level netlist of characterised cells as one transistor-level ngspice deck, for
//! path sign-off against OpenSTA and the delay calculator.
//!
//! One input port, `from`, gets the ramp: it rises, the netlist settles, it falls. Every other
//! input port is held at its case-analysis constant (an input without one is an error: the
//! transistor-level run needs every side input fixed), `1'b0`/`1'b1` pins are tied to the
//! rails, and every output port carries the load. Which nets switch comes from the cells'
//! Liberty `function`s evaluated with the constants and `from` low, then high; on each of them
//! the deck measures the first 50 % crossing, in the direction the logic gives, after each
//! input edge starts, and at `to` also the slew thresholds. Nodes and instances get generated
//! names (`n<k>`, `x<k>`), so any net name (`u1/n3`, `a[2]`, escaped, two names differing only
//! in case) is safe in case-insensitive ngspice; a comment block in the deck maps them back.
//!
//! A netlist may instantiate damaged variants (`<cell>__obd_<level>_<device>`): `damaged`
//! reads them back from their names and gives their subckts, with the breakdown source as
//! characterised or with its current returned to ground (the control that hides the DC
//! current the damaged gate draws from its driver).

pub mod attribute;
mod damaged;
mod deck;
mod manifest;
pub mod sensitize;
pub mod stage;
mod switching;
#[cfg(test)]
mod tests;

pub use damaged::{SourceReturn, damaged_cells, damaged_subckt};
pub use deck::{PathDeck, path_deck};
pub use manifest::{MANIFEST_HEADER, PathCase, parse_case, read_manifest};

use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Header, Library};
use crate::netlist::Flat;
use crate::run::Runner;
use std::path::{Path, PathBuf};

/// Settle allowance per stage of the longest switching chain, ns, added to the conservative
/// window (`Stimulus::new`: twice the ramp + 1 ns + 30 ns/pF of output load) after each input
/// edge. The slowest stage of the eight cells, fa_1 SUM from A (negative unate), has 0.55 ns of
/// cell_rise at 0.2 ns and 0.02 pF in the written samples; 0.6 ns covers it. A window that
/// still ends too early is caught after the run (a first-edge crossing after the second edge
/// starts is error 724), never read as a delay.
pub const STAGE_NS: f64 = 0.6;

/// One net of the deck that switches with `from`: the output `pin` of instance `inst` drives
/// it.
#[derive(Debug, Clone, PartialEq)]
pub struct Switching {
    pub net: String,
    pub inst: String,
    pub cell: String,
    pub pin: String,
    /// Its level when `from` is high (it is the opposite when `from` is low).
    pub high_with_from_high: bool,
    /// The switching inputs its function reads: indices into the deck's `switching`, None for
    /// `from` itself.
    pub fanin: Vec<Option<usize>>,
    /// Stages from `from`, along its longest switching chain (a cell driven by `from` is 1).
    pub depth: usize,
}

/// What one switching net did after one input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct StageArrival {
    pub inst: String,
    pub pin: String,
    pub net: String,
    /// The net rose (else it fell).
    pub rises: bool,
    /// ns after the input's threshold crossing.
    pub arrival: f64,
    /// ns between the slew thresholds of this edge, divided by the derate (as Liberty writes it).
    pub slew: f64,
    /// The edge's shape: (fraction of the swing in its direction, ns from its output threshold
    /// crossing) at its first slew threshold, halfway to the output threshold, the output
    /// threshold, halfway on, and the second slew threshold. (Adding 5, 10, 90 and 95 % made the
    /// attribution's rest larger, not smaller.)
    pub shape: Vec<(f64, f64)>,
    /// The charge the driver's output pin delivered into the net from its first slew threshold
    /// crossing to its output threshold crossing, over the voltage between (pF): the
    /// capacitance the delay sees of the fanout's pins in their actual state (and of the port
    /// load on an output). NaN in the whole deck, which has no ammeters.
    pub charge_cap: f64,
    /// The net crossed its output threshold exactly once in the edge's window (the first
    /// crossing after the edge starts is in the logic's direction and no crossing follows
    /// before the window ends).
    pub once: bool,
}

/// One input edge through the netlist.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeSim {
    pub input_rises: bool,
    /// `to`'s edge: rising or falling, its arrival (ns after the input's threshold crossing)
    /// and its transition (ns between the slew thresholds, divided by the derate, as Liberty
    /// writes it).
    pub to_rises: bool,
    pub arrival: f64,
    pub slew: f64,
    /// Every switching net, in order of depth (ties in netlist order).
    pub stages: Vec<StageArrival>,
    /// Indices into `stages` from the first cell after `from` to `to`: at each stage, the
    /// switching input that arrived last.
    pub path: Vec<usize>,
}

/// Both input edges: `rise` is the input rising.
#[derive(Debug, Clone, PartialEq)]
pub struct PathSim {
    pub rise: EdgeSim,
    pub fall: EdgeSim,
}

/// Per stage (instance name, arrival in ns after the input edge) of a one-input, one-output
/// netlist: the form tests/signoff_path.rs reads.
#[derive(Debug, Clone, PartialEq)]
pub struct SimPath {
    pub rise: Vec<(String, f64)>,
    pub fall: Vec<(String, f64)>,
}

/// What a path is simulated with: the cells' Liberty (pin directions and functions) and
/// subckts, the models (holding every device the subckts use: `pruned_models`), the kit
/// header (supply, thresholds), the input transition (ns) and the load on every output (pF).
pub struct PathBench<'a> {
    pub libs: &'a [Library],
    pub subckts: &'a [Subckt],
    pub models: &'a Path,
    pub header: &'a Header,
    pub slew: f64,
    pub load: f64,
    /// `Whole` or `Compact` (see `Extent`).
    pub extent: Extent,
}

/// How much of the netlist the deck holds, and how long it runs after each edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extent {
    /// Every instance; the window grows by STAGE_NS per stage of the longest switching chain.
    Whole,
    /// Only the instances that drive or load a net switching with `from`; every other net they
    /// read is constant and held by a source at its level (the loads they leave out are put on
    /// as their Liberty pin caps). The window is sized from the calculator (COMPACT_FACTOR).
    /// For netlists of hundreds of cells (examples/compact_vs_whole.rs compares it with `Whole`
    /// outside CI; tests/signoff_synth.rs reads that report).
    Compact,
    /// Every instance, with `Compact`'s window.
    Sized,
}

/// `Extent::Compact`'s window: the input ramp twice, 30 ns/pF of the output load, and the
/// calculator's latest arrival times COMPACT_FACTOR plus COMPACT_NS in place of the conservative
/// window's fixed 1 ns and STAGE_NS per stage (on the synthesized cases ngspice's latest
/// crossing is within 0.95 to 1.05 times the calculator's). A switching net still crossing
/// when the next edge starts is error 724, never a delay, so a window that is too short cannot
/// pass unseen.
pub const COMPACT_FACTOR: f64 = 1.5;
pub const COMPACT_NS: f64 = 0.3;

/// The pruned model copy holding every device of `subckts`, under `dir` (content-addressed).
pub fn pruned_models(kit: &Kit, subckts: &[&Subckt], dir: &Path) -> Result<PathBuf> {
    crate::kit::models::pruned_copy(kit, subckts, dir)
}

/// Build and run the deck of `path_deck`.
pub fn simulate_path(
    runner: &Runner,
    m: &Flat,
    pb: &PathBench,
    from: &str,
    to: &str,
    case: &[(String, bool)],
) -> Result<PathSim> {
    let d = path_deck(m, pb, from, to, case)?;
    d.read(&runner.run(&d.deck)?)
}

/// A netlist with one input and one output: per switching stage, its arrival after the input
/// rise and after the input fall.
pub fn simulate(runner: &Runner, m: &Flat, pb: &PathBench) -> Result<SimPath> {
    let (input, output) = match (m.inputs.as_slice(), m.outputs.as_slice()) {
        ([i], [(o, _)]) => (i, o),
        _ => return Err(err!(720, "path deck: {} needs exactly one input and one output", m.name)),
    };
    let sim = simulate_path(runner, m, pb, input, output, &[])?;
    let per = |e: &EdgeSim| e.stages.iter().map(|s| (s.inst.clone(), s.arrival)).collect();
    Ok(SimPath { rise: per(&sim.rise), fall: per(&sim.fall) })
}
