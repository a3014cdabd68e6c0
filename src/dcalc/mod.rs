//! Delay calculator for gate-level netlists of the written cells, as OpenSTA's default
//! calculator without parasitics: the timing graph (`graph`), constants and case analysis
//! (`sim`), NLDM lookups with lumped loads and min/max arrivals (`calc`), text reports
//! (`report`) and SDF (`sdf`).

pub mod calc;
pub mod caps;
pub mod graph;
pub mod mis;
pub mod mode;
pub mod report;
pub mod sdf;
pub mod sim;

pub use calc::{Arrivals, Constraints, Dcalc, MinMax, Rf, calc};
pub use mode::{Mode, Remedies};
pub use report::{Report, report};
pub use sdf::{sdf, write_sdf};
