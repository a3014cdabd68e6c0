//! The independent reference: decks and measurements that share nothing with
//! characterisation but the kit's cell netlist. Each reads again what it needs from the kit
//! (`kit`: header, thresholds, supplies, the subckt's port order), loads the kit's full
//! combined model library (not the pruned copy), and has its own template and `.measure`
//! lines. A fault in characterisation's decks, stimulus sizing or measures is therefore not
//! shared by these checks: `tran` and `timing` for delays and slews, `cap` for pin
//! capacitance, `dc` for DC transfer curves (operating points); `breakdown` places a damaged
//! variant's breakdown source on its own for `tran`. Errors are 760-776.

pub mod breakdown;
pub mod cap;
pub mod dc;
pub mod kit;
pub mod ports;
pub mod timing;
pub mod tran;
