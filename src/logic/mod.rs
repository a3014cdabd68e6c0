//! Boolean functions of cells: Liberty `function` strings parsed into an expression tree, and
//! the side-input states under which an output follows each input (the arcs to characterise).

pub mod expr;
pub mod sensitize;

pub use expr::{Expr, parse_function};
pub use sensitize::{State, sensitize};
