//! Timing graph of a flattened netlist: nets with their driver and loads, one stage per
//! instance output pin, and the combinational arcs (Liberty `timing()` groups) of each stage,
//! stages in topological order. Every error names the netlist line it comes from.

use crate::err;
use crate::error::Result;
use crate::liberty::model::{Cell, Direction, Library, Pin, Timing};
use crate::logic::{Expr, parse_function};
use crate::netlist::{Conn, Flat};
use std::collections::HashMap;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Driver {
    None,
    /// Primary input port of the same name.
    Input,
    /// Stage index.
    Stage(usize),
}

/// What an instance pin sees: a net or a tied constant.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinConn {
    Net(usize),
    Const(bool),
}

/// A leaf instance and its signal pins (supply pins carry no timing and are left out).
#[derive(Debug, Clone)]
pub struct Inst<'l> {
    pub name: String,
    pub cell: &'l Cell,
    pub line: usize,
    pub pins: Vec<(&'l Pin, PinConn)>,
}

impl Inst<'_> {
    pub fn conn(&self, pin: &str) -> Option<PinConn> {
        self.pins.iter().find(|(p, _)| p.name == pin).map(|(_, c)| *c)
    }
}

/// One instance output pin and the net it drives.
#[derive(Debug, Clone)]
pub struct Stage<'l> {
    pub inst: usize,
    pub pin: &'l Pin,
    pub net: usize,
    /// The pin's `function`, index into `Graph::exprs`.
    pub function: Option<usize>,
    /// Indices into `Graph::arcs`.
    pub arcs: Vec<usize>,
}

/// A `timing()` group of a stage's pin with its related pin bound to the instance.
#[derive(Debug, Clone)]
pub struct Arc<'l> {
    pub stage: usize,
    pub from_pin: &'l str,
    pub from: PinConn,
    pub timing: &'l Timing,
    /// The group's `when`, index into `Graph::exprs`.
    pub when: Option<usize>,
}

#[derive(Debug, Clone)]
pub struct Graph<'l> {
    pub top: String,
    pub nets: Vec<String>,
    pub driver: Vec<Driver>,
    /// Input pins loading each net (their capacitance is the net's pin load).
    pub fanout: Vec<Vec<&'l Pin>>,
    pub insts: Vec<Inst<'l>>,
    pub stages: Vec<Stage<'l>>,
    pub arcs: Vec<Arc<'l>>,
    /// Parsed `function` and `when` expressions, each parsed once per library group.
    pub exprs: Vec<Expr>,
    /// Stage indices, every stage after the stages driving its arcs.
    pub order: Vec<usize>,
    pub inputs: Vec<usize>,
    /// Output ports and what they carry.
    pub outputs: Vec<(String, PinConn)>,
    index: HashMap<String, usize>,
}

impl<'l> Graph<'l> {
    pub fn net(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    fn intern(&mut self, name: &str) -> usize {
        if let Some(&i) = self.index.get(name) {
            return i;
        }
        self.nets.push(name.to_string());
        self.driver.push(Driver::None);
        self.fanout.push(Vec::new());
        self.index.insert(name.to_string(), self.nets.len() - 1);
        self.nets.len() - 1
    }

    fn conn(&mut self, c: &Conn) -> PinConn {
        match c {
            Conn::Net(n) => PinConn::Net(self.intern(n)),
            Conn::Const(b) => PinConn::Const(*b),
        }
    }

    /// Errors: 811 unknown cell, 812 unknown pin, 813 several drivers, 814 undriven net with
    /// loads or undriven output port, 815 combinational loop, 818 library units, 819 a
    /// `function` or `when` that does not parse; each names the netlist line.
    pub fn build(libs: &'l [Library], flat: &Flat) -> Result<Graph<'l>> {
        for lib in libs {
            check_units(lib)?;
        }
        let mut g = Graph {
            top: flat.name.clone(),
            nets: Vec::new(),
            driver: Vec::new(),
            fanout: Vec::new(),
            insts: Vec::new(),
            stages: Vec::new(),
            arcs: Vec::new(),
            exprs: Vec::new(),
            order: Vec::new(),
            inputs: Vec::new(),
            outputs: Vec::new(),
            index: HashMap::new(),
        };
        for p in &flat.inputs {
            let n = g.intern(p);
            g.driver[n] = Driver::Input;
            g.inputs.push(n);
        }
        let mut parsed: HashMap<*const String, usize> = HashMap::new();
        for inst in &flat.instances {
            let line = inst.line;
            let cell = libs.iter().find_map(|l| l.cell(&inst.cell)).ok_or_else(|| {
                err!(811, "verilog line {line}: instance {}: cell {} is in no library", inst.name, inst.cell)
            })?;
            let k = g.insts.len();
            let mut pins = Vec::new();
            for (pin, c) in &inst.conns {
                if cell.pg_pins.iter().any(|p| &p.name == pin) {
                    continue;
                }
                let lp = cell.pin(pin).ok_or_else(|| {
                    err!(812, "verilog line {line}: instance {}: cell {} has no pin {}", inst.name, cell.name, pin)
                })?;
                let pc = g.conn(c);
                if let (PinConn::Net(n), true) = (pc, lp.direction != Direction::Output) {
                    g.fanout[n].push(lp);
                }
                pins.push((lp, pc));
            }
            for &(lp, pc) in pins.iter().filter(|(p, _)| p.direction == Direction::Output) {
                let PinConn::Net(n) = pc else {
                    return Err(err!(
                        813,
                        "verilog line {line}: instance {} drives output pin {} into a constant",
                        inst.name,
                        lp.name
                    ));
                };
                if g.driver[n] != Driver::None {
                    return Err(err!(
                        813,
                        "verilog line {line}: net {} has more than one driver (instance {} pin {})",
                        g.nets[n],
                        inst.name,
                        lp.name
                    ));
                }
                let s = g.stages.len();
                let function = match &lp.function {
                    Some(f) => Some(g.expr(&mut parsed, f, line, &inst.name)?),
                    None => None,
                };
                let mut arcs = Vec::new();
                for t in lp.timing.iter().filter(|t| t.timing_type == "combinational") {
                    let when = match &t.when {
                        Some(w) => Some(g.expr(&mut parsed, w, line, &inst.name)?),
                        None => None,
                    };
                    // related_pin may list several pins: "A B".
                    for from_pin in t.related_pin.split_whitespace() {
                        if let Some(&(_, from)) = pins.iter().find(|(p, _)| p.name == from_pin) {
                            arcs.push(g.arcs.len());
                            g.arcs.push(Arc { stage: s, from_pin, from, timing: t, when });
                        }
                    }
                }
                g.driver[n] = Driver::Stage(s);
                g.stages.push(Stage { inst: k, pin: lp, net: n, function, arcs });
            }
            g.insts.push(Inst { name: inst.name.clone(), cell, line, pins });
        }
        for n in 0..g.nets.len() {
            if g.driver[n] == Driver::None && !g.fanout[n].is_empty() {
                let line = flat.net_line(&g.nets[n]).unwrap_or(0);
                return Err(err!(814, "verilog line {line}: net {} has loads but no driver", g.nets[n]));
            }
        }
        for (port, c) in &flat.outputs {
            let pc = g.conn(c);
            if let PinConn::Net(n) = pc {
                if g.driver[n] == Driver::None {
                    let line = flat.net_line(&g.nets[n]).unwrap_or(0);
                    return Err(err!(814, "verilog line {line}: output port {port} of {} has no driver", flat.name));
                }
            }
            g.outputs.push((port.clone(), pc));
        }
        g.order = g.topo_order()?;
        Ok(g)
    }

    /// Parse a `function` or `when` once per library string (keyed by its address).
    fn expr(
        &mut self,
        parsed: &mut HashMap<*const String, usize>,
        text: &String,
        line: usize,
        inst: &str,
    ) -> Result<usize> {
        if let Some(&i) = parsed.get(&(text as *const String)) {
            return Ok(i);
        }
        let e = parse_function(text)
            .map_err(|e| err!(819, "verilog line {line}: instance {inst}: liberty expression: {}", e.msg))?;
        self.exprs.push(e);
        parsed.insert(text as *const String, self.exprs.len() - 1);
        Ok(self.exprs.len() - 1)
    }

    /// Kahn's algorithm over stages; ties keep netlist order so results are reproducible.
    fn topo_order(&self) -> Result<Vec<usize>> {
        let n = self.stages.len();
        let mut indeg = vec![0usize; n];
        let mut succ = vec![Vec::new(); n];
        for (s, st) in self.stages.iter().enumerate() {
            // Every input pin of the instance orders the stage, arcs or not (constants flow
            // through functions too).
            for &(p, c) in &self.insts[st.inst].pins {
                if let (PinConn::Net(net), false) = (c, p.direction == Direction::Output) {
                    if let Driver::Stage(d) = self.driver[net] {
                        indeg[s] += 1;
                        succ[d].push(s);
                    }
                }
            }
        }
        let mut ready: std::collections::VecDeque<usize> = (0..n).filter(|&s| indeg[s] == 0).collect();
        let mut order = Vec::with_capacity(n);
        while let Some(s) = ready.pop_front() {
            order.push(s);
            for &t in &succ[s] {
                indeg[t] -= 1;
                if indeg[t] == 0 {
                    ready.push_back(t);
                }
            }
        }
        if order.len() < n {
            let stuck = (0..n).find(|&s| indeg[s] > 0).unwrap_or(0);
            let inst = &self.insts[self.stages[stuck].inst];
            return Err(err!(815, "verilog line {}: combinational loop through instance {}", inst.line, inst.name));
        }
        Ok(order)
    }
}

/// The calculator reads tables and constraints as ns and pF.
fn check_units(lib: &Library) -> Result<()> {
    let u = &lib.header.units;
    let (scale, unit) = &u.capacitive_load_unit;
    if u.time_unit != "1ns" || *scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
        return Err(err!(818, "library {}: units {} / {}{} are not 1ns / 1pf", lib.name, u.time_unit, scale, unit));
    }
    Ok(())
}
