//! Writers for meltcalc's outputs.

pub mod dc;
pub mod liberty;
pub mod plot;
pub mod summary;
pub mod variant;
