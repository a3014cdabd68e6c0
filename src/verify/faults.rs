//! Planted faults. Each is a defect a real characteriser could have; each must be caught by
//! a sign-off check as a value outside its tolerance on the arc it touches, never by a
//! simulator error. Netlist faults act on what is simulated; Liberty faults on what is written.

use crate::kit::cell::Subckt;
use crate::liberty::model::{Library, TimingSense};
use crate::scenario::{PowerLaw, Scenario};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    /// cell_rise<->cell_fall and rise_transition<->fall_transition exchanged.
    SwapRiseFall,
    /// Pin capacitance written in fF where the library says pF (x1000).
    CapUnit,
    /// timing_sense flipped (negative_unate <-> positive_unate).
    WrongSense,
    /// One transistor's channel length doubled in the characterised netlist.
    LengthDoubled,
    /// Breakdown source from gate to source instead of gate to drain.
    BsourceGateSource,
    /// K of output high and output low exchanged.
    SwapK,
    /// p read as 2 instead of its table value.
    PAs2,
}

pub const ALL: [Fault; 7] = [
    Fault::SwapRiseFall,
    Fault::CapUnit,
    Fault::WrongSense,
    Fault::LengthDoubled,
    Fault::BsourceGateSource,
    Fault::SwapK,
    Fault::PAs2,
];

/// The scenario as a faulty table reader would hand it on.
pub fn scenario(f: Option<Fault>, sc: &Scenario) -> Scenario {
    let mut s = sc.clone();
    match f {
        Some(Fault::SwapK) => std::mem::swap(&mut s.oh.k, &mut s.ol.k),
        Some(Fault::PAs2) => {
            s.oh = PowerLaw { p: 2.0, ..s.oh };
            s.ol = PowerLaw { p: 2.0, ..s.ol };
        }
        _ => {}
    }
    s
}

/// The fresh netlist as a faulty kit reader would hand it on: `device`'s l doubled.
pub fn netlist(f: Option<Fault>, cell: &mut Subckt, device: &str) {
    if f != Some(Fault::LengthDoubled) {
        return;
    }
    if let Some(d) = cell.devices.iter_mut().find(|d| d.name == device) {
        for (k, v) in d.params.iter_mut() {
            if k == "l" {
                let (num, unit) = v.split_at(v.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(v.len()));
                *v = format!("{}{unit}", num.parse::<f64>().map(|x| 2.0 * x).unwrap_or(f64::NAN));
            }
        }
    }
}

/// Whether the breakdown source's second terminal goes to the source (the fault) instead of the drain.
pub fn bsource_to_source(f: Option<Fault>) -> bool {
    f == Some(Fault::BsourceGateSource)
}

/// The written library as a faulty writer would produce it.
pub fn liberty(f: Option<Fault>, lib: &mut Library) {
    for cell in &mut lib.cells {
        for pin in &mut cell.pins {
            if f == Some(Fault::CapUnit) {
                for c in [&mut pin.capacitance, &mut pin.rise_capacitance, &mut pin.fall_capacitance] {
                    *c = c.map(|x| x * 1000.0);
                }
            }
            for t in &mut pin.timing {
                match f {
                    Some(Fault::SwapRiseFall) => {
                        std::mem::swap(&mut t.cell_rise, &mut t.cell_fall);
                        std::mem::swap(&mut t.rise_transition, &mut t.fall_transition);
                    }
                    Some(Fault::WrongSense) => {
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
