//! Writers for meltcalc's outputs.

pub mod liberty;
pub mod summary;
pub mod variant;
