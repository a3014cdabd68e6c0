//! meltcalc: characterise sky130_fd_sc_hd cells, fresh and with gate-oxide breakdown.
//! The modules follow the pipeline: kit -> deck -> run -> measure -> fit -> write -> verify;
//! `liberty` reads Liberty (kit and our own), `dcalc` times netlists of the written cells.

pub mod error;
pub mod kit;
pub mod scenario;
pub mod deck;
pub mod run;
pub mod measure;
pub mod fit;
pub mod liberty;
pub mod write;
pub mod verify;
pub mod dcalc;
pub mod characterize;

pub use error::{Error, Result};
