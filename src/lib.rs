//! meltcalc: characterise sky130_fd_sc_hd cells, fresh and with gate-oxide breakdown.
//! The modules follow the pipeline: kit -> deck -> run -> measure -> fit -> write -> verify;
//! `liberty` reads Liberty (the kit's and meltcalc's own), `logic` parses cell functions and finds the states
//! that sensitise each arc, `dcalc` times netlists of the written cells.

pub mod characterize;
pub mod dc;
pub mod dcalc;
pub mod deck;
pub mod error;
pub mod fit;
pub mod kit;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod netlist;
pub mod run;
pub mod scenario;
pub mod verify;
pub mod write;

pub use error::{Error, Result};
