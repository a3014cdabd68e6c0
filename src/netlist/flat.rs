//! The top module flattened to cell instances: instances of other modules of the netlist
//! are replaced by their contents (instance and net names prefixed with the instance path
//! and `/`), and `assign` aliases are resolved so that every connection names one
//! canonical net or a constant.

use super::{Conn, Instance, Netlist};
use crate::err;
use crate::error::Result;

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Flat {
    /// The top module's name.
    pub name: String,
    /// Input port bits; each is its own canonical net.
    pub inputs: Vec<String>,
    /// Output port bits and what each carries (a canonical net, an input port, or a constant).
    pub outputs: Vec<(String, Conn)>,
    /// Leaf (cell) instances with hierarchical names; `conns` name canonical nets.
    pub instances: Vec<Instance>,
}

/// Flatten `top`. Errors: 816 no such module.
pub fn flatten(netlist: &Netlist, top: &str) -> Result<Flat> {
    let m = netlist.module(top).ok_or_else(|| err!(816, "no module {} in netlist", top))?;
    // Placeholder until hierarchy and assigns are handled: one module, no aliases.
    Ok(Flat {
        name: m.name.clone(),
        inputs: m.inputs.clone(),
        outputs: m.outputs.iter().map(|o| (o.clone(), Conn::Net(o.clone()))).collect(),
        instances: m.instances.clone(),
    })
}
