//! From ngspice measures to Liberty quantities (ns, pF, V).

pub mod dc;
pub mod nldm;
pub mod pincap;
pub mod swing;

/// ngspice reports seconds and farads; Liberty here is ns and pF.
pub const NS: f64 = 1e9;
pub const PF: f64 = 1e12;
