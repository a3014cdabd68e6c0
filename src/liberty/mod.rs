//! Liberty: generic syntax tree (`ast`, `parse`), the model meltcalc works on (`model`)
//! and the conversion between them (`read`).

pub mod ast;
pub mod model;
pub mod parse;
pub mod read;

pub use read::{read_library, read_library_cells, read_library_file};
