//! Timing graph of one module: nets, their driver and fanout pins, and the combinational
//! arcs of each stage (instance output pin) in topological order.

use crate::err;
use crate::error::Result;
use crate::liberty::model::{Cell, Direction, Library, Pin, Timing};
use crate::netlist::{Conn, Flat};
use std::collections::HashMap;

#[derive(Debug, Clone, PartialEq)]
pub enum Driver {
    None,
    /// Primary input port of the same name.
    Input,
    /// Stage index.
    Stage(usize),
}

/// One instance output pin and the net it drives.
#[derive(Debug, Clone)]
pub struct Stage<'l> {
    pub inst: String,
    pub cell: &'l Cell,
    pub pin: &'l Pin,
    pub net: usize,
    pub arcs: Vec<Arc<'l>>,
}

/// A `timing ()` group of `pin` with its related input pin bound to a net.
#[derive(Debug, Clone)]
pub struct Arc<'l> {
    pub from_pin: String,
    pub from_net: usize,
    pub timing: &'l Timing,
}

#[derive(Debug, Clone)]
pub struct Graph<'l> {
    pub nets: Vec<String>,
    pub driver: Vec<Driver>,
    /// Input pins loading each net (their capacitance is the net's pin load).
    pub fanout: Vec<Vec<&'l Pin>>,
    pub stages: Vec<Stage<'l>>,
    /// Stage indices, every stage after the stages driving its arcs.
    pub order: Vec<usize>,
    pub inputs: Vec<usize>,
    pub outputs: Vec<usize>,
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

    /// Errors: 810 port, 811 unknown cell, 812 unknown pin, 813 several drivers,
    /// 814 undriven net with loads, 815 combinational loop, 818 library units.
    pub fn build(libs: &'l [Library], module: &Flat) -> Result<Graph<'l>> {
        for lib in libs {
            check_units(lib)?;
        }
        let mut g = Graph {
            nets: Vec::new(),
            driver: Vec::new(),
            fanout: Vec::new(),
            stages: Vec::new(),
            order: Vec::new(),
            inputs: Vec::new(),
            outputs: Vec::new(),
            index: HashMap::new(),
        };
        for p in &module.inputs {
            let n = g.intern(p);
            g.driver[n] = Driver::Input;
            g.inputs.push(n);
        }
        for (_, c) in &module.outputs {
            if let Conn::Net(p) = c {
                let n = g.intern(p);
                g.outputs.push(n);
            }
        }
        for inst in &module.instances {
            let cell = libs
                .iter()
                .find_map(|l| l.cell(&inst.cell))
                .ok_or_else(|| err!(811, "instance {}: cell {} is in no library", inst.name, inst.cell))?;
            let mut nets = HashMap::new();
            for (pin, conn) in &inst.conns {
                let Conn::Net(net) = conn else { continue };
                if cell.pg_pins.iter().any(|p| &p.name == pin) {
                    continue; // supply pins carry no timing
                }
                let lp = cell
                    .pin(pin)
                    .ok_or_else(|| err!(812, "instance {}: cell {} has no pin {}", inst.name, cell.name, pin))?;
                let n = g.intern(net);
                nets.insert(pin.as_str(), n);
                if lp.direction != Direction::Output {
                    g.fanout[n].push(lp);
                }
            }
            for lp in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
                let Some(&n) = nets.get(lp.name.as_str()) else { continue };
                if g.driver[n] != Driver::None {
                    return Err(err!(
                        813,
                        "net {} has more than one driver (instance {} pin {})",
                        g.nets[n],
                        inst.name,
                        lp.name
                    ));
                }
                let mut arcs = Vec::new();
                for t in lp.timing.iter().filter(|t| t.timing_type == "combinational") {
                    // related_pin may list several pins: "A B".
                    for from in t.related_pin.split_whitespace() {
                        if let Some(&from_net) = nets.get(from) {
                            arcs.push(Arc { from_pin: from.to_string(), from_net, timing: t });
                        }
                    }
                }
                g.driver[n] = Driver::Stage(g.stages.len());
                g.stages.push(Stage { inst: inst.name.clone(), cell, pin: lp, net: n, arcs });
            }
        }
        for n in 0..g.nets.len() {
            if g.driver[n] == Driver::None && !g.fanout[n].is_empty() {
                return Err(err!(814, "net {} has loads but no driver", g.nets[n]));
            }
        }
        g.order = g.topo_order()?;
        Ok(g)
    }

    /// Kahn's algorithm over stages; ties keep netlist order so results are reproducible.
    fn topo_order(&self) -> Result<Vec<usize>> {
        let n = self.stages.len();
        let mut indeg = vec![0usize; n];
        let mut succ = vec![Vec::new(); n];
        for (s, st) in self.stages.iter().enumerate() {
            for a in &st.arcs {
                if let Driver::Stage(p) = self.driver[a.from_net] {
                    indeg[s] += 1;
                    succ[p].push(s);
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
            let stuck = (0..n).find(|&s| indeg[s] > 0).unwrap();
            return Err(err!(815, "combinational loop through instance {}", self.stages[stuck].inst));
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
