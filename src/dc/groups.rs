//! Liberty's `input_voltage` and `output_voltage` groups of a cell from its arc states' DC
//! transfers. Liberty gives them per pin, while the transfer is per arc state, so each pin gets
//! the worst of its states: an input the lowest VIL and the highest VIH over the states where it
//! is the related pin, an output the highest VOL and the lowest VOH over the states that drive
//! it; vimin/vimax are the swept input range, vomin/vomax the lowest and highest output seen on
//! the pin's curves. An input with a state that has no unity-gain point gets no group (its note
//! says so in the report), never a default.

use super::Transfer;
use crate::liberty::model::{Cell, Direction, InputVoltage, OutputVoltage, voltage_group_name};

/// The groups, and each pin of `cell` pointed at its own.
pub fn voltage_groups(cell: &mut Cell, transfers: &[Transfer]) -> (Vec<InputVoltage>, Vec<OutputVoltage>) {
    let (mut ins, mut outs) = (Vec::new(), Vec::new());
    let cell_name = cell.name.clone();
    for p in &mut cell.pins {
        let name = voltage_group_name(&cell_name, &p.name);
        match p.direction {
            Direction::Input => {
                if let Some(g) = input_group(&name, &p.name, transfers) {
                    p.input_voltage = Some(name);
                    ins.push(g);
                }
            }
            Direction::Output => {
                if let Some(g) = output_group(&name, &p.name, transfers) {
                    p.output_voltage = Some(name);
                    outs.push(g);
                }
            }
            Direction::Inout => {}
        }
    }
    (ins, outs)
}

fn input_group(name: &str, pin: &str, transfers: &[Transfer]) -> Option<InputVoltage> {
    let of: Vec<&Transfer> = transfers.iter().filter(|t| t.state.related_pin == pin).collect();
    let first = of.first()?;
    let vil = of.iter().map(|t| t.vil).collect::<Option<Vec<f64>>>()?.into_iter().reduce(f64::min)?;
    let vih = of.iter().map(|t| t.vih).collect::<Option<Vec<f64>>>()?.into_iter().reduce(f64::max)?;
    Some(InputVoltage {
        name: name.to_string(),
        vil: round(vil),
        vih: round(vih),
        vimin: 0.0,
        vimax: first.vdd,
        note: Some(format!(
            "{pin}: worst of its {} arc state(s) from meltcalc's DC transfer: VIL the lowest, VIH the highest \
             unity-gain input; vimin..vimax the swept range",
            of.len()
        )),
    })
}

fn output_group(name: &str, pin: &str, transfers: &[Transfer]) -> Option<OutputVoltage> {
    let of: Vec<&Transfer> = transfers.iter().filter(|t| t.state.pin == pin).collect();
    let vol = of.iter().map(|t| t.vol).reduce(f64::max)?;
    let voh = of.iter().map(|t| t.voh).reduce(f64::min)?;
    let seen = || of.iter().flat_map(|t| t.curve.iter().map(|p| p.1));
    Some(OutputVoltage {
        name: name.to_string(),
        vol: round(vol),
        voh: round(voh),
        vomin: round(seen().fold(f64::INFINITY, f64::min)),
        vomax: round(seen().fold(f64::NEG_INFINITY, f64::max)),
        note: Some(format!(
            "{pin}: worst of its {} arc state(s) from meltcalc's DC transfer: VOL the highest, VOH the lowest \
             output at the input rails; vomin..vomax the lowest and highest output on the curves",
            of.len()
        )),
    })
}

/// Written to 1e-7 V (0.1 uV), the precision of ngspice's printed levels.
fn round(x: f64) -> f64 {
    (x * 1e7).round() / 1e7
}
