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

/// Planted faults of the DC files a job writes (`dc.csv`, `dc_curves/<variant cell>.csv`):
/// each an edit of the written text, which `common::dc_files::hold` must catch by a value past
/// its bound (tests/signoff_dc.rs).
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum DcFault {
    /// The values of two `dc.csv` columns under each other's heading (NML and NMH).
    SwapColumns(&'static str, &'static str),
    /// Every value of one `dc.csv` column multiplied: -1 its sign flipped, 1000 mV written for V.
    Scale(&'static str, f64),
    /// In the curve file of one variant cell, the points of its a-th and b-th states exchanged,
    /// each state's heading (related_pin, pin, when) kept.
    SwapCurves(&'static str, usize, usize),
}

fn csv_line(fields: &[String]) -> String {
    fields.iter().map(|f| meltcalc::write::summary::csv_field(f)).collect::<Vec<_>>().join(",")
}

/// Every line of a CSV text with `edit` applied to its fields (the header's too), `index` the
/// column's position by header name (None when the header lacks it).
fn edit_csv(text: &str, edit: impl Fn(usize, &mut Vec<String>)) -> String {
    let recs = super::dc_files::records(text).expect("a written CSV");
    recs.into_iter()
        .enumerate()
        .map(|(k, mut r)| {
            edit(k, &mut r);
            csv_line(&r) + "\n"
        })
        .collect()
}

fn column(text: &str, name: &str) -> usize {
    let head = super::dc_files::records(text).expect("a written CSV").remove(0);
    head.iter().position(|h| h == name).unwrap_or_else(|| panic!("no column {name}"))
}

/// The written files with the fault applied.
pub fn dc_files(f: DcFault, w: &super::dc_files::Written) -> super::dc_files::Written {
    let mut w = w.clone();
    match f {
        DcFault::SwapColumns(a, b) => {
            let (a, b) = (column(&w.csv, a), column(&w.csv, b));
            w.csv = edit_csv(&w.csv, |k, r| {
                if k > 0 {
                    r.swap(a, b)
                }
            });
        }
        DcFault::Scale(c, factor) => {
            let c = column(&w.csv, c);
            w.csv = edit_csv(&w.csv, |k, r| {
                if k > 0 && !r[c].is_empty() {
                    r[c] = format!("{}", factor * r[c].parse::<f64>().expect("a number"));
                }
            });
        }
        DcFault::SwapCurves(file, a, b) => {
            let text = w.curves.get(file).unwrap_or_else(|| panic!("no curve file {file}"));
            let mut recs = super::dc_files::records(text).expect("a written CSV");
            let head = recs.remove(0);
            let mut blocks: Vec<Vec<Vec<String>>> = Vec::new();
            for r in recs {
                match blocks.last_mut() {
                    Some(bl) if bl[0][..3] == r[..3] => bl.push(r),
                    _ => blocks.push(vec![r]),
                }
            }
            let (ha, hb) = (blocks[a][0][..3].to_vec(), blocks[b][0][..3].to_vec());
            blocks.swap(a, b);
            for r in &mut blocks[a] {
                r.splice(..3, ha.iter().cloned());
            }
            for r in &mut blocks[b] {
                r.splice(..3, hb.iter().cloned());
            }
            let mut t = csv_line(&head) + "\n";
            for r in blocks.iter().flatten() {
                t += &(csv_line(r) + "\n");
            }
            w.curves.insert(file.to_string(), t);
        }
    }
    w
}

/// Garbled or removed DC files: each must fail `hold` (an error, or a figure missed).
#[derive(Debug, Clone, PartialEq)]
pub enum DcGarble {
    /// One `dc.csv` column removed, header and values.
    DropColumn(String),
    /// One `dc.csv` column's heading renamed.
    RenameColumn(String),
    /// One value of a `dc.csv` column (first data row) replaced by text that is not its kind.
    GarbleValue(String),
    /// A column `dc.csv` does not have.
    ExtraColumn,
    /// The first data row of `dc.csv` removed.
    DropRow,
    /// A curve file removed.
    DropCurveFile(String),
    /// A curve file's `vout_v` column removed.
    DropCurveColumn(String),
    /// A curve file's first point's output replaced by text.
    GarbleCurvePoint(String),
    /// A curve file's last point removed.
    DropCurvePoint(String),
}

pub fn dc_garbled(g: &DcGarble, w: &super::dc_files::Written) -> super::dc_files::Written {
    let mut w = w.clone();
    let curve_edit = |w: &mut super::dc_files::Written, file: &str, edit: &dyn Fn(&str) -> String| {
        let t = w.curves.get(file).unwrap_or_else(|| panic!("no curve file {file}")).clone();
        w.curves.insert(file.to_string(), edit(&t));
    };
    match g {
        DcGarble::DropColumn(c) => {
            let c = column(&w.csv, c);
            w.csv = edit_csv(&w.csv, |_, r| {
                r.remove(c);
            });
        }
        DcGarble::RenameColumn(c) => {
            let c = column(&w.csv, c);
            w.csv = edit_csv(&w.csv, |k, r| {
                if k == 0 {
                    r[c] = format!("{}_x", r[c])
                }
            });
        }
        DcGarble::GarbleValue(c) => {
            let c = column(&w.csv, c);
            w.csv = edit_csv(&w.csv, |k, r| {
                if k == 1 {
                    r[c] = "1.0.0?".into()
                }
            });
        }
        DcGarble::ExtraColumn => {
            w.csv = edit_csv(&w.csv, |k, r| r.push(if k == 0 { "extra_v".into() } else { "0.1".into() }));
        }
        DcGarble::DropRow => {
            let mut lines: Vec<&str> = w.csv.lines().collect();
            lines.remove(1);
            w.csv = lines.join("\n") + "\n";
        }
        DcGarble::DropCurveFile(f) => {
            w.curves.remove(f.as_str()).unwrap_or_else(|| panic!("no curve file {f}"));
        }
        DcGarble::DropCurveColumn(f) => curve_edit(&mut w, f, &|t| {
            let c = column(t, "vout_v");
            edit_csv(t, |_, r| {
                r.remove(c);
            })
        }),
        DcGarble::GarbleCurvePoint(f) => curve_edit(&mut w, f, &|t| {
            let c = column(t, "vout_v");
            edit_csv(t, |k, r| {
                if k == 1 {
                    r[c] = "1.0.0?".into()
                }
            })
        }),
        DcGarble::DropCurvePoint(f) => curve_edit(&mut w, f, &|t| {
            let mut lines: Vec<&str> = t.lines().collect();
            lines.pop();
            lines.join("\n") + "\n"
        }),
    }
    w
}
