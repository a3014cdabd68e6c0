//! Input pin capacitance per state of a cell's other inputs. Liberty's NLDM pin holds one
//! capacitance (meltcalc writes the largest over the pin's states); characterisation measures
//! one per sensitised state, and the calculator can hold those: with `Remedies::state_caps`, a
//! load pin whose cell's other inputs are all constant takes the capacitance of the state they
//! make, where one was measured (else the Liberty value).

use crate::dcalc::calc::Rf;

/// One input pin's capacitance with the cell's other inputs at `side`.
#[derive(Debug, Clone, PartialEq)]
pub struct StateCap {
    pub cell: String,
    pub pin: String,
    /// The other inputs the state names, with their levels.
    pub side: Vec<(String, bool)>,
    /// pF: [rise, fall].
    pub cap: [f64; 2],
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct StateCaps(pub Vec<StateCap>);

impl StateCaps {
    /// The capacitance of `cell`'s `pin` for edge `rf` in the state `level` gives the other
    /// inputs (a pin `level` leaves open matches no state).
    pub fn lookup(&self, cell: &str, pin: &str, rf: Rf, level: &dyn Fn(&str) -> Option<bool>) -> Option<f64> {
        self.0
            .iter()
            .find(|s| s.cell == cell && s.pin == pin && s.side.iter().all(|(q, v)| level(q) == Some(*v)))
            .map(|s| s.cap[rf as usize])
    }
}
