//! Tables: NLDM lookup as OpenSTA does it, and the worst group over an arc's states.

pub mod table;
pub mod worst;
