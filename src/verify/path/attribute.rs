//! Where a path's error against ngspice comes from, stage by stage. Along the calculator's
//! path, each stage's error (the calculator's arc delay minus ngspice's, 50 % to 50 % between
//! the same two nets of the whole-netlist run) is split by re-simulating the stage alone
//! (`stage`, four copies in one deck):
//! - table: the calculator's delay against the stage alone at the calculator's input slew and
//!   load (the table's interpolation, and the state its group was made in);
//! - slew: the calculator's input slew against ngspice's at the stage input;
//! - load: the calculator's pin-cap sum against the charge the fanout drew in its actual state;
//! - mis: the stage's other switching inputs held against moving as they did in ngspice
//!   (multiple input switching);
//! - rest: what the stage alone with all of that still misses against the whole netlist (the
//!   input's waveform is not a ramp, the load not a lumped capacitor). The parts add up to the
//!   stage's error when `rest` is small: tests/signoff_synth.rs bounds it by 1 % of the path.

use super::stage::{Fanout, Moving, Shape, StageCase, stage_deck};
use super::{EdgeSim, PathDeck};
use crate::dcalc::calc::{Arrivals, Dcalc, MinMax, Rf};
use crate::dcalc::graph::{Graph, PinConn};
use crate::dcalc::mis;
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Direction, Header};
use crate::run::Runner;
use std::path::Path;

/// One stage of the path and its error's parts (ns; each is calculator-side minus ngspice-side).
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub inst: String,
    pub cell: String,
    /// Input pin -> output pin, with the output's edge.
    pub arc: String,
    pub out_rises: bool,
    pub net: String,
    pub calc: f64,
    pub spice: f64,
    pub table: f64,
    pub slew: f64,
    pub load: f64,
    pub mis: f64,
    pub rest: f64,
    /// The other inputs that switched (pin names).
    pub moving: Vec<String>,
    /// Input slew (ns) and load (pF): the calculator's and ngspice's (the charge the fanout
    /// drew to the output's threshold crossing over the swing).
    pub calc_slew: f64,
    pub spice_slew: f64,
    pub calc_load: f64,
    pub spice_load: f64,
}

impl Stage {
    pub fn error(&self) -> f64 {
        self.calc - self.spice
    }

    /// The largest part by size and its name.
    pub fn cause(&self) -> (&'static str, f64) {
        [("table", self.table), ("slew", self.slew), ("load", self.load), ("mis", self.mis), ("rest", self.rest)]
            .into_iter()
            .max_by(|a, b| a.1.abs().total_cmp(&b.1.abs()))
            .expect("five parts")
    }
}

/// A path's stages with their parts, and the arrivals at its end.
#[derive(Debug, Clone, PartialEq)]
pub struct Attribution {
    pub stages: Vec<Stage>,
    pub calc: f64,
    pub spice: f64,
}

/// The stage-alone decks of the calculator's path to `to` (its edge in the ngspice run `e`),
/// from the one input edge `arr` starts at, every other input held as in `deck`; then run them
/// and split each stage's error. Errors 736 (a path net ngspice did not measure, a cell with no
/// subckt) and those of the stage decks and the runner.
#[allow(clippy::too_many_arguments)]
pub fn attribute(
    runner: &Runner,
    name: &str,
    d: &Dcalc,
    arr: &Arrivals,
    deck: &PathDeck,
    e: &EdgeSim,
    subckts: &[Subckt],
    models: &Path,
    header: &Header,
    slew: f64,
    load: f64,
) -> Result<Attribution> {
    let g = &d.graph;
    let to = d.port_net(&deck.to).ok_or_else(|| err!(736, "{name}: {} carries no net", deck.to))?;
    let to_rf = if e.to_rises { Rf::Rise } else { Rf::Fall };
    let levels_of = mis::levels(d, &arr.from, &[if e.input_rises { Rf::Rise } else { Rf::Fall }])
        .ok_or_else(|| err!(736, "{name}: the arrivals start at more than one input edge, or an input is not held"))?;
    let path = arr.path(MinMax::Max, to, to_rf, d);
    let max = MinMax::Max as usize;
    // ngspice's arrival, slew and shape of a net (the start: 0, the input's ramp).
    let spice = |n: usize| -> Result<(f64, f64, Option<Shape>)> {
        if arr.from.contains(&n) {
            return Ok((0.0, slew, None));
        }
        let k = deck
            .switching
            .iter()
            .position(|s| s.net == g.nets[n])
            .ok_or_else(|| err!(736, "{name}: net {} is not one ngspice measured", g.nets[n]))?;
        let s = &e.stages[k];
        Ok((s.arrival, s.slew, Some(Shape(s.shape.clone()))))
    };
    let mut cases = Vec::new();
    for w in path.windows(2) {
        let ((n_in, rf_in, t_in, _), (n, rf, t, via)) = (w[0], w[1]);
        let ad = &d.delays[via.expect("a stage after the start")];
        let a = &g.arcs[ad.arc];
        let st = &g.stages[a.stage];
        let inst = &g.insts[st.inst];
        let subckt = subckts
            .iter()
            .find(|s| s.name == inst.cell.name)
            .ok_or_else(|| err!(736, "{name}: no subckt for {}", inst.cell.name))?;
        let (s_in, s_out) = (spice(n_in)?, spice(n)?);
        let k_out = deck.switching.iter().position(|s| s.net == g.nets[n]).expect("measured above");
        let (mut constants, mut moving) = (Vec::new(), Vec::new());
        for (p, c) in inst.pins.iter().filter(|(p, _)| p.direction == Direction::Input && p.name != a.from_pin) {
            match *c {
                PinConn::Const(b) => constants.push((p.name.clone(), b)),
                PinConn::Net(m) if mis::switches(&levels_of, m) => {
                    let (t_m, s_m, shape) = spice(m)?;
                    moving.push(Moving {
                        pin: p.name.clone(),
                        rises: levels_of[1][m] == Some(true),
                        skew: t_m - s_in.0,
                        slew: s_m,
                        shape,
                    });
                }
                PinConn::Net(m) => constants.push((p.name.clone(), levels_of[0][m].unwrap_or(false))),
            }
        }
        let switched = |m: usize| -> Result<bool> { Ok(spice(m)?.0 <= s_out.0) };
        let fanout = fanout_of(g, n, &levels_of, &switched, subckts, load, name)?;
        let port_load = if g.outputs.iter().any(|(_, o)| *o == PinConn::Net(n)) { load } else { 0.0 };
        let sc = StageCase {
            name: format!("stage.{name}.{}", cases.len()),
            subckt,
            cell: inst.cell,
            out_pin: st.pin.name.clone(),
            out_rises: rf == Rf::Rise,
            path_pin: a.from_pin.to_string(),
            path_rises: rf_in == Rf::Rise,
            constants,
            moving,
            calc_slew: arr.at[max][n_in][rf_in as usize].map_or(0.0, |ev| ev.slew),
            calc_load: d.load[n][rf as usize],
            spice_slew: s_in.1,
            spice_load: e.stages[k_out].charge_cap,
            spice_shape: s_in.2,
            fanout,
            port_load,
        };
        let stage = Stage {
            inst: inst.name.clone(),
            cell: inst.cell.name.clone(),
            arc: format!("{}->{}", a.from_pin, st.pin.name),
            out_rises: rf == Rf::Rise,
            net: g.nets[n].clone(),
            calc: t - t_in,
            spice: s_out.0 - s_in.0,
            // The parts come from the stage's run, below.
            table: f64::NAN,
            slew: f64::NAN,
            load: f64::NAN,
            mis: f64::NAN,
            rest: f64::NAN,
            moving: sc.moving.iter().map(|m| m.pin.clone()).collect(),
            calc_slew: sc.calc_slew,
            spice_slew: sc.spice_slew,
            calc_load: sc.calc_load,
            spice_load: sc.spice_load,
        };
        cases.push((stage_deck(&sc, models, header)?, stage));
    }
    let decks: Vec<_> = cases.iter().map(|(dk, _)| dk.deck.clone()).collect();
    let runs = runner.run_all(&decks)?;
    let mut stages = Vec::new();
    for ((dk, mut s), r) in cases.into_iter().zip(runs) {
        let alone = dk.read(&r)?;
        let last = alone.mis.unwrap_or(alone.load);
        (s.table, s.slew, s.load, s.mis, s.rest) = (
            s.calc - alone.table,
            alone.table - alone.slew,
            alone.slew - alone.load,
            alone.load - last,
            last - s.spice,
        );
        stages.push(s);
    }
    let calc = path.last().map_or(f64::NAN, |p| p.2);
    Ok(Attribution { stages, calc, spice: e.arrival })
}

/// The cells loading net `n`, as they sat when its edge crossed: each with its pin on `n`, its
/// other inputs at their levels (a switching one at its level after its edge when `switched`
/// says it crossed first), its outputs loaded by their own fanout's pin caps and an output
/// port's `load`. Error 736: a cell with no subckt.
fn fanout_of<'a>(
    g: &Graph<'a>,
    n: usize,
    levels: &mis::Levels,
    switched: &dyn Fn(usize) -> Result<bool>,
    subckts: &'a [Subckt],
    load: f64,
    name: &str,
) -> Result<Vec<Fanout<'a>>> {
    let port = |m: usize| if g.outputs.iter().any(|(_, o)| *o == PinConn::Net(m)) { load } else { 0.0 };
    let mut out = Vec::new();
    for fi in &g.insts {
        for (p, _) in fi.pins.iter().filter(|(p, c)| p.direction == Direction::Input && *c == PinConn::Net(n)) {
            let subckt = subckts
                .iter()
                .find(|s| s.name == fi.cell.name)
                .ok_or_else(|| err!(736, "{name}: no subckt for {}", fi.cell.name))?;
            let (mut held, mut loads) = (Vec::new(), Vec::new());
            for (q, c) in fi.pins.iter().filter(|(q, _)| q.name != p.name) {
                match (*c, q.direction) {
                    (PinConn::Net(m), Direction::Output) => {
                        let pins: f64 = g.fanout[m].iter().map(|x| x.capacitance.unwrap_or(0.0)).sum();
                        loads.push((q.name.clone(), pins + port(m)));
                    }
                    (PinConn::Const(b), _) => held.push((q.name.clone(), b)),
                    (PinConn::Net(m), _) => {
                        let after = mis::switches(levels, m) && switched(m)?;
                        held.push((q.name.clone(), levels[usize::from(after)][m].unwrap_or(false)));
                    }
                }
            }
            // An output pin with no net: unloaded.
            for q in fi.cell.pins.iter().filter(|q| q.direction == Direction::Output) {
                if !loads.iter().any(|(x, _): &(String, f64)| *x == q.name) {
                    loads.push((q.name.clone(), 0.0));
                }
            }
            out.push(Fanout { subckt, cell: fi.cell, pin: p.name.clone(), levels: held, loads });
        }
    }
    Ok(out)
}
