//! Planted data faults: each is an edit of a file production reads or writes (a Liberty model
//! or library, the kit's netlist), done here by the tests, never by the crate. The code faults
//! (a bug in the project's code) are patches under tests/cases/faults/ that tests/faults.rs
//! applies to a copy of the sources; see there. `every_fault_changes_its_target`
//! (tests/faults.rs) shows that each edit changes what it claims to.

use meltcalc::characterize::{Setup, states};
use meltcalc::error::Result;
use meltcalc::fit::table::Table;
use meltcalc::kit::models::pruned_copy;
use meltcalc::liberty::model::{Cell, Library, Pin, Timing, TimingSense};
use meltcalc::run::Runner;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    /// cell_rise<->cell_fall and rise_transition<->fall_transition exchanged.
    SwapRiseFall,
    /// Pin capacitance written in fF where the library says pF (x1000).
    CapUnit,
    /// timing_sense flipped (negative_unate <-> positive_unate).
    WrongSense,
    /// One transistor's channel length doubled in the netlist characterised (`length_doubled`).
    LengthDoubled,
    /// The `when` and `sdf_cond` of the first two states of the first arc with several
    /// states exchanged (each condition now selects the other state's tables).
    SwapWhen,
    /// Every unconditioned group written as the element-wise minimum over its states.
    WorstAsMin,
    /// The tables of the first two output pins exchanged, group for group where related pin
    /// and sense agree (fa_1: COUT and SUM).
    SwapOutputs,
    /// The first conditioned group of a non-unate input written with the other state's sense
    /// (mux2i_1: S).
    OtherStateSense,
    /// The libraries handed to the calculator with every `when` (and `sdf_cond`) lost, so the
    /// side inputs' case-analysis constants select no group: every state's group stays live
    /// and the worst (max) or best (min) state is taken instead of the one the constants
    /// select.
    WhenIgnoresCase,
}

pub const ALL: [Fault; 9] = [
    Fault::SwapRiseFall,
    Fault::CapUnit,
    Fault::WrongSense,
    Fault::LengthDoubled,
    Fault::SwapWhen,
    Fault::WorstAsMin,
    Fault::SwapOutputs,
    Fault::OtherStateSense,
    Fault::WhenIgnoresCase,
];

/// The device whose length `length_doubled` doubles: the first of the netlist as read (X0, an
/// NMOS, in inv_2).
pub fn doubled_device(setup: &Setup) -> Option<String> {
    setup.base.devices.first().map(|d| d.name.clone())
}

/// The setup with the kit netlist edited: the first device's `l` doubled, its states checked
/// again and the models pruned for the new size.
pub fn length_doubled(s: &Setup, runner: &Runner) -> Result<Setup> {
    let mut base = s.base.clone();
    if let Some(name) = doubled_device(s) {
        if let Some(d) = base.devices.iter_mut().find(|d| d.name == name) {
            for (k, v) in d.params.iter_mut() {
                if k == "l" {
                    let (num, unit) = v.split_at(v.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(v.len()));
                    *v = format!("{}{unit}", num.parse::<f64>().map(|x| 2.0 * x).unwrap_or(f64::NAN));
                }
            }
        }
    }
    let states = states(s.kit_cell(), &base)?;
    let models = pruned_copy(&s.kit, &[&base], &runner.models_dir())?;
    Ok(Setup { kit: s.kit.clone(), grid_split: s.grid_split, base, kit_lib: s.kit_lib.clone(), models, states })
}

/// The library with a Liberty fault (`LengthDoubled` edits the netlist instead: unchanged here).
pub fn liberty(f: Fault, lib: &mut Library) {
    for cell in &mut lib.cells {
        match f {
            Fault::SwapWhen => swap_when(cell),
            Fault::WorstAsMin => worst_as_min(cell),
            Fault::SwapOutputs => swap_outputs(cell),
            Fault::OtherStateSense => other_state_sense(cell),
            Fault::WhenIgnoresCase => {
                for t in cell.pins.iter_mut().flat_map(|p| p.timing.iter_mut()) {
                    (t.when, t.sdf_cond) = (None, None);
                }
            }
            _ => {}
        }
        for pin in &mut cell.pins {
            if f == Fault::CapUnit {
                for c in [&mut pin.capacitance, &mut pin.rise_capacitance, &mut pin.fall_capacitance] {
                    *c = c.map(|x| x * 1000.0);
                }
            }
            for t in &mut pin.timing {
                match f {
                    Fault::SwapRiseFall => {
                        std::mem::swap(&mut t.cell_rise, &mut t.cell_fall);
                        std::mem::swap(&mut t.rise_transition, &mut t.fall_transition);
                    }
                    Fault::WrongSense => {
                        t.timing_sense = match t.timing_sense {
                            TimingSense::NegativeUnate => TimingSense::PositiveUnate,
                            TimingSense::PositiveUnate => TimingSense::NegativeUnate,
                            s => s,
                        }
                    }
                    _ => {}
                }
            }
        }
    }
}

/// Groups of `pin` with `related_pin` and `sense` that carry a `when`.
fn conditioned(pin: &Pin, related_pin: &str, sense: TimingSense) -> Vec<usize> {
    (0..pin.timing.len())
        .filter(|&k| {
            let t = &pin.timing[k];
            t.related_pin == related_pin && t.timing_sense == sense && t.when.is_some()
        })
        .collect()
}

fn swap_when(cell: &mut Cell) {
    for pin in &mut cell.pins {
        for k in 0..pin.timing.len() {
            let (rp, s) = (pin.timing[k].related_pin.clone(), pin.timing[k].timing_sense);
            if let [a, b, ..] = conditioned(pin, &rp, s)[..] {
                let (wa, sa) = (pin.timing[a].when.take(), pin.timing[a].sdf_cond.take());
                pin.timing[a].when = pin.timing[b].when.replace(wa.unwrap_or_default());
                pin.timing[a].sdf_cond = std::mem::replace(&mut pin.timing[b].sdf_cond, sa);
                return;
            }
        }
    }
}

fn worst_as_min(cell: &mut Cell) {
    for pin in &mut cell.pins {
        for k in 0..pin.timing.len() {
            let t = &pin.timing[k];
            let states = conditioned(pin, &t.related_pin, t.timing_sense);
            if t.when.is_some() || states.is_empty() {
                continue;
            }
            let min = |f: fn(&Timing) -> &Table| {
                let first = f(&pin.timing[states[0]]).clone();
                let values = first.values.map_with_location(|i, j, _| {
                    states.iter().map(|&s| f(&pin.timing[s]).values[(i, j)]).fold(f64::INFINITY, f64::min)
                });
                Table { values, ..first }
            };
            let (cr, cf, rt, ft) = (
                min(|t| &t.cell_rise),
                min(|t| &t.cell_fall),
                min(|t| &t.rise_transition),
                min(|t| &t.fall_transition),
            );
            let t = &mut pin.timing[k];
            (t.cell_rise, t.cell_fall, t.rise_transition, t.fall_transition) = (cr, cf, rt, ft);
        }
    }
}

fn swap_outputs(cell: &mut Cell) {
    let outs: Vec<usize> = (0..cell.pins.len()).filter(|&k| !cell.pins[k].timing.is_empty()).collect();
    let [a, b, ..] = outs[..] else { return };
    let (mut pa, mut pb) = (cell.pins[a].timing.clone(), cell.pins[b].timing.clone());
    for ta in pa.iter_mut().filter(|t| t.when.is_none()) {
        if let Some(tb) = pb
            .iter_mut()
            .find(|t| t.when.is_none() && t.related_pin == ta.related_pin && t.timing_sense == ta.timing_sense)
        {
            std::mem::swap(&mut ta.cell_rise, &mut tb.cell_rise);
            std::mem::swap(&mut ta.cell_fall, &mut tb.cell_fall);
            std::mem::swap(&mut ta.rise_transition, &mut tb.rise_transition);
            std::mem::swap(&mut ta.fall_transition, &mut tb.fall_transition);
        }
    }
    (cell.pins[a].timing, cell.pins[b].timing) = (pa, pb);
}

fn other_state_sense(cell: &mut Cell) {
    for pin in &mut cell.pins {
        let non_unate = |rp: &str| {
            let mut s = pin.timing.iter().filter(|t| t.related_pin == rp).map(|t| t.timing_sense).collect::<Vec<_>>();
            s.dedup();
            s.len() > 1
        };
        if let Some(k) =
            (0..pin.timing.len()).find(|&k| pin.timing[k].when.is_some() && non_unate(&pin.timing[k].related_pin))
        {
            let t = &mut pin.timing[k];
            t.timing_sense = match t.timing_sense {
                TimingSense::NegativeUnate => TimingSense::PositiveUnate,
                _ => TimingSense::NegativeUnate,
            };
            return;
        }
    }
}
