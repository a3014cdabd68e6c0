//! Gate-level netlists: structural Verilog as Yosys and OpenROAD write it (`verilog`, with its
//! tokens in `lex`, operands in `expr` and declarations in `scope`), and the top module
//! flattened to cell instances (`flat`), which the delay calculator and the transistor-level
//! path decks both work on.
//!
//! Names: a bus bit is named as OpenSTA names it, `a[2]`; a net inside an instance of another
//! module is `<instance path>/<net>`, with `/` the hierarchy divider (SDF `DIVIDER /`).

mod expr;
pub mod flat;
mod lex;
mod scope;
pub mod verilog;

pub use flat::{Flat, flatten};
pub use verilog::parse;

/// What a pin, a port or an `assign` is connected to.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub enum Conn {
    /// A scalar net or one bus bit (`a[2]`).
    Net(String),
    /// `1'b0` / `1'b1`.
    Const(bool),
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub modules: Vec<Module>,
}

impl Netlist {
    pub fn module(&self, name: &str) -> Option<&Module> {
        self.modules.iter().find(|m| m.name == name)
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Module {
    pub name: String,
    /// 1-based line of `module`.
    pub line: usize,
    /// Port bits in header order; a bus port `[3:0] a` gives a[3], a[2], a[1], a[0].
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// Bits of the nets that are not ports: declared wires, then implicit nets, in order.
    pub wires: Vec<String>,
    pub instances: Vec<Instance>,
    /// `assign lhs = rhs;` with a net or constant on the right, bit by bit.
    pub assigns: Vec<Assign>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// Cell name, or the name of another module of the netlist.
    pub cell: String,
    pub name: String,
    /// (pin, connection) bit by bit; an empty `.A()` connection is left out. A cell pin has
    /// one entry; a bus port `[3:0] a` of a module of the netlist has one per bit, `a[3]`..`a[0]`.
    pub conns: Vec<(String, Conn)>,
    /// 1-based line where the instance starts.
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Assign {
    pub lhs: String,
    pub rhs: Conn,
    pub line: usize,
}
