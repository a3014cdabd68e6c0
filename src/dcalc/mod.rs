//! Delay calculator for gate-level netlists of the written cells: NLDM tables, lumped
//! load (pin caps + set_load), latest arrival, as OpenSTA's default calculator without
//! parasitics.

pub mod calc;
pub mod graph;
pub mod report;

pub use crate::netlist::{Netlist, flatten, parse};
pub use calc::{Constraints, Rf, Start, Timing, calc};
pub use report::report;
