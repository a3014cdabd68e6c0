//! Writers for meltcalc's outputs.

pub mod liberty;
pub mod variant;
