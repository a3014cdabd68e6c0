//! The top module flattened to cell instances: instances of other modules of the netlist
//! are replaced by their contents (instance and net names prefixed with the instance path
//! and `/`: `u1/u2/n3`), each child port standing for what the parent connects to it, bit by
//! bit. `assign` aliases are then resolved with union-find so that every connection names
//! one canonical net or a constant.
//!
//! The canonical member of a set of aliased nets is, in this order of preference: a constant;
//! a top input port; a top output port (so that `set_load` on it still finds it); the
//! shallowest net (fewest instance levels above it); the net seen first.
//!
//! Errors: 806 a module instancing itself, directly or through others; 808 a hierarchy
//! deeper than 64 or larger than ten million cell instances; 812 a pin that is no port of
//! the module instanced; 813 an `assign` joining two drivers (constants of different values,
//! a constant and an input port, two input ports); 816 no such module.

use super::{Conn, Instance, Module, Netlist};
use crate::err;
use crate::error::Result;
use std::collections::{BTreeMap, HashMap, HashSet};

/// Bounds by count on hostile or mistaken inputs (a module instancing two copies of the
/// one below it, thirty deep, is a billion cells).
const MAX_DEPTH: usize = 64;
const MAX_INSTANCES: usize = 10_000_000;

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Flat {
    /// The top module's name.
    pub name: String,
    /// Input port bits; each is its own canonical net.
    pub inputs: Vec<String>,
    /// Output port bits and what each carries (a canonical net, an input port, or a constant).
    pub outputs: Vec<(String, Conn)>,
    /// Leaf (cell) instances with hierarchical names and their source lines; `conns` name
    /// canonical nets.
    pub instances: Vec<Instance>,
    /// Source line of each canonical net: of the first instance pin connecting it, else of
    /// the first `assign` naming it, else (a port only) of the top `module`.
    pub net_lines: BTreeMap<String, usize>,
}

impl Flat {
    /// Line for messages about `net` (a canonical name, as `instances` use).
    pub fn net_line(&self, net: &str) -> Option<usize> {
        self.net_lines.get(net).copied()
    }

    /// A leaf instance by its hierarchical name (its `line` is where it is written).
    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }
}

/// Flatten `top`.
pub fn flatten(netlist: &Netlist, top: &str) -> Result<Flat> {
    let m = netlist.module(top).ok_or_else(|| err!(816, "no module {} in netlist", top))?;
    let mut modules = HashMap::new();
    for m in &netlist.modules {
        modules.entry(m.name.as_str()).or_insert(m);
    }
    let mut walk =
        Walk { modules, stack: vec![&m.name], ports: HashMap::new(), instances: Vec::new(), aliases: Vec::new() };
    walk.expand(m, "", 0, &HashMap::new())?;

    let mut classes = Classes::default();
    for p in &m.inputs {
        classes.node(&Conn::Net(p.clone()), 1, 0);
    }
    for p in &m.outputs {
        classes.node(&Conn::Net(p.clone()), 2, 0);
    }
    for ((a, da), (b, db), line) in &walk.aliases {
        let (ra, rb) = (classes.node(a, 3, *da), classes.node(b, 3, *db));
        classes.union(ra, rb).map_err(|(da, db)| {
            let (a, b, da, db) = (show(a), show(b), show(&da), show(&db));
            err!(813, "verilog line {}: assign {} = {} joins two drivers, {} and {}", line, a, b, da, db)
        })?;
    }

    let mut instances = walk.instances;
    for inst in &mut instances {
        for (_, c) in &mut inst.conns {
            *c = classes.canon(c);
        }
    }
    let outputs: Vec<(String, Conn)> =
        m.outputs.iter().map(|o| (o.clone(), classes.canon(&Conn::Net(o.clone())))).collect();
    let mut net_lines = BTreeMap::new();
    let mut note = |c: &Conn, line: usize| {
        if let Conn::Net(n) = c {
            net_lines.entry(n.clone()).or_insert(line);
        }
    };
    for inst in &instances {
        inst.conns.iter().for_each(|(_, c)| note(c, inst.line));
    }
    for ((a, _), (b, _), line) in &walk.aliases {
        note(&classes.canon(a), *line);
        note(&classes.canon(b), *line);
    }
    for p in &m.inputs {
        note(&Conn::Net(p.clone()), m.line);
    }
    for (_, c) in &outputs {
        note(c, m.line);
    }
    Ok(Flat { name: m.name.clone(), inputs: m.inputs.clone(), outputs, instances, net_lines })
}

/// Depth-first expansion of the hierarchy into leaf instances and aliases.
struct Walk<'n> {
    /// Modules by name (the first of a name, as `Netlist::module` finds it).
    modules: HashMap<&'n str, &'n Module>,
    /// Modules being expanded, outermost first: a module met again is a loop.
    stack: Vec<&'n str>,
    /// Port bits of each module instanced, for checking pin names.
    ports: HashMap<&'n str, HashSet<&'n str>>,
    instances: Vec<Instance>,
    /// (lhs, rhs, line) of every assign, with global names and the depth each was named at.
    aliases: Vec<(Global, Global, usize)>,
}

/// A connection with its global name, and the hierarchy depth of the module that named it.
type Global = (Conn, usize);

impl<'n> Walk<'n> {
    /// Expand `m`, `depth` levels down, whose nets are named `prefix` + local name, except its
    /// ports bound in `bind`.
    fn expand(&mut self, m: &'n Module, prefix: &str, depth: usize, bind: &HashMap<&str, Global>) -> Result<()> {
        let global = |c: &Conn| -> Global {
            match c {
                Conn::Net(n) => {
                    bind.get(n.as_str()).cloned().unwrap_or_else(|| (Conn::Net(format!("{}{}", prefix, n)), depth))
                }
                k => (k.clone(), 0),
            }
        };
        for a in &m.assigns {
            self.aliases.push((global(&Conn::Net(a.lhs.clone())), global(&a.rhs), a.line));
        }
        for inst in &m.instances {
            let name = format!("{}{}", prefix, inst.name);
            let Some(&child) = self.modules.get(inst.cell.as_str()) else {
                if self.instances.len() >= MAX_INSTANCES {
                    return Err(err!(808, "verilog line {}: more than {} cell instances", inst.line, MAX_INSTANCES));
                }
                let conns = inst.conns.iter().map(|(p, c)| (p.clone(), global(c).0)).collect();
                self.instances.push(Instance { cell: inst.cell.clone(), name, conns, line: inst.line });
                continue;
            };
            if self.stack.contains(&child.name.as_str()) {
                return Err(err!(
                    806,
                    "verilog line {}: instance {} of module {}: a loop of modules ({} -> {})",
                    inst.line,
                    name,
                    child.name,
                    self.stack.join(" -> "),
                    child.name
                ));
            }
            if self.stack.len() >= MAX_DEPTH {
                return Err(err!(
                    808,
                    "verilog line {}: instance {}: hierarchy deeper than {}",
                    inst.line,
                    name,
                    MAX_DEPTH
                ));
            }
            let ports =
                self.ports.entry(&child.name).or_insert_with(|| child.ports.iter().map(String::as_str).collect());
            let mut child_bind = HashMap::new();
            for (pin, c) in &inst.conns {
                if !ports.contains(pin.as_str()) {
                    return Err(err!(
                        812,
                        "verilog line {}: instance {}: module {} has no port {}",
                        inst.line,
                        name,
                        child.name,
                        pin
                    ));
                }
                child_bind.insert(pin.as_str(), global(c));
            }
            self.stack.push(&child.name);
            self.expand(child, &format!("{}/", name), depth + 1, &child_bind)?;
            self.stack.pop();
        }
        Ok(())
    }
}

/// Union-find over nets and constants. Each root holds its class's canonical member and its
/// driver, if it has one that is not a cell pin (a constant or a top input port).
#[derive(Default)]
struct Classes {
    index: HashMap<Conn, usize>,
    parent: Vec<usize>,
    /// (preference, depth, first-seen order, member): the smallest is canonical.
    best: Vec<(u8, usize, usize, Conn)>,
    driver: Vec<Option<Conn>>,
}

impl Classes {
    /// The node of `c`, made with `rank` (1 input, 2 output, 3 other) and `depth` if new.
    fn node(&mut self, c: &Conn, rank: u8, depth: usize) -> usize {
        if let Some(&i) = self.index.get(c) {
            return i;
        }
        let i = self.parent.len();
        let (rank, driver) = match c {
            Conn::Const(_) => (0, Some(c.clone())),
            _ if rank == 1 => (1, Some(c.clone())),
            _ => (rank, None),
        };
        self.index.insert(c.clone(), i);
        self.parent.push(i);
        self.best.push((rank, depth, i, c.clone()));
        self.driver.push(driver);
        i
    }

    fn find(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }

    /// Join the classes of `a` and `b`; Err with both drivers when each class has one.
    fn union(&mut self, a: usize, b: usize) -> std::result::Result<(), (Conn, Conn)> {
        let (ra, rb) = (self.find(a), self.find(b));
        if ra == rb {
            return Ok(());
        }
        if let (Some(da), Some(db)) = (&self.driver[ra], &self.driver[rb]) {
            return Err((da.clone(), db.clone()));
        }
        self.parent[rb] = ra;
        let key = |b: &(u8, usize, usize, Conn)| (b.0, b.1, b.2);
        if key(&self.best[rb]) < key(&self.best[ra]) {
            self.best.swap(ra, rb);
        }
        if self.driver[ra].is_none() {
            self.driver[ra] = self.driver[rb].take();
        }
        Ok(())
    }

    fn canon(&mut self, c: &Conn) -> Conn {
        match self.index.get(c) {
            Some(&i) => {
                let r = self.find(i);
                self.best[r].3.clone()
            }
            None => c.clone(),
        }
    }
}

fn show(c: &Conn) -> String {
    match c {
        Conn::Net(n) => n.clone(),
        Conn::Const(b) => format!("1'b{}", *b as u8),
    }
}
