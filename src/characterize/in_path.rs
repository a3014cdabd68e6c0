//! A damaged variant as a stage of a path. Its NLDM tables are measured with an ideal source on
//! the input and an ideal capacitor on the output; in a path neither holds. A breakdown source
//! whose gate is an input pin draws DC current from whatever drives the pin, which slows the
//! driver and lowers its swing (no NLDM table holds a DC input current), and an output that no
//! longer reaches a rail drives the next cell with less than the full-swing ramp its table was
//! made with. So before a variant is written for path use, each arc state is timed as the middle
//! stage of a three-stage path, a fresh `DRIVER` in front and another after it loaded by each of
//! `LOADS_PF`, the input ramp each of `SLEWS_NS`: the calculator (`dcalc`, the default mode, with the
//! driver's and the variant's tables) against ngspice of the same three stages (the kit's
//! netlists, the variant's breakdown source as characterised), both input edges, within the
//! path bound (`PATH_VS_SPICE`, P2). A variant with any point past it is not written: it is
//! reported with its measured path errors and the DC current its pins draw from their drivers.
//!
//! A variant whose breakdown source has a terminal on an input pin (`pin_drawn`, decided from
//! the netlist before any run of this check) is never written for path use: the DC current it
//! passes through that pin comes from the pin's driver, so its delay depends on the driver's
//! strength and fanout, which Liberty does not carry; one driver's check cannot vouch for
//! another (`../shared/cases/c-written-variant-driver`: nand3_1 N1 on X2, gate on C, within the
//! bound with inv_2 as driver and past it with a fresh nand3_1 or o2bb2ai_1, or three such pins
//! on one driver). Only a variant whose source sits on internal nodes, output pins or rails,
//! whose driver sees the pin's capacitance alone as for a fresh cell, is timed here.

use crate::characterize::{Characterized, Setup, Variant};
use crate::dcalc::{Constraints, Dcalc, MinMax, Mode, Rf};
use crate::deck::Terminal;
use crate::deck::bench::Bench;
use crate::deck::stimulus::{Stimulus, TMAX_NS};
use crate::err;
use crate::error::Result;
use crate::kit::topology::{PinTerminal, pin_terminals, source_nodes};
use crate::liberty::model::{Direction, Library, TimingSense};
use crate::run::Runner;
use crate::verify::bound::PATH_VS_SPICE;
use crate::verify::figure::Figure;

/// The fresh cell that drives the variant's input and loads its output: the library's inverter.
pub const DRIVER: &str = "sky130_fd_sc_hd__inv_2";

/// The path's input transitions (ns): fast edges, where the stage's own delay is short and a
/// driver slowed by the pin's current weighs most, and a slower one (the error is not
/// monotonic in the slew: inv_2 P1 misses at 0.05 ns and not at 0.01 ns).
pub const SLEWS_NS: [f64; 3] = [0.01, 0.05, 0.2];

/// The loads on the path's end (pF): from the kit grid's lightest up by decades; each
/// (slew, load) is a run of its own.
pub const LOADS_PF: [f64; 3] = [0.0005, 0.005, 0.05];

/// One arc state at one load and input edge: the three stages' delay, ngspice and calculator.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    /// `A -> Y when B&!C` (the state's `when`, none for a state without side inputs).
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub input_rises: bool,
    /// ns, the delay threshold at the path's input to the same at its end.
    pub spice: f64,
    pub calc: f64,
    /// DC current into the arc's input pin from its driver (A), with the path's input low and
    /// high: nonzero only where a breakdown source's gate is that pin.
    pub i_low: f64,
    pub i_high: f64,
    /// V(gate, drain) of the breakdown source at the same two instants (V); None for a fresh cell.
    pub v_gd: Option<[f64; 2]>,
}

impl Point {
    pub fn figure(&self, cell: &str) -> Figure {
        let edge = if self.input_rises { "rise" } else { "fall" };
        PATH_VS_SPICE.figure(
            format!("in_path.{cell}.{}.{}.{}.{edge}", self.arc, self.slew, self.load),
            self.calc,
            self.spice,
            format!(
                "calc vs ngspice, {DRIVER} -> {cell} ({}) -> {DRIVER}, {} ns input {edge}, {} pF",
                self.arc, self.slew, self.load
            ),
        )
    }

    /// The signed error in %.
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.calc - self.spice) / self.spice
    }
}

/// Every arc state of a variant timed in the path.
#[derive(Debug, Clone, PartialEq)]
pub struct InPath {
    pub cell: String,
    pub points: Vec<Point>,
    /// The breakdown source's (gate, drain) nodes of the cell; None for a fresh cell.
    pub source: Option<(String, String)>,
}

impl InPath {
    /// Whether every point lies within the path bound.
    pub fn met(&self) -> bool {
        !self.points.is_empty() && self.points.iter().all(|p| p.figure(&self.cell).met())
    }

    /// The point of largest |error| (NaN ranks largest).
    pub fn worst(&self) -> Option<&Point> {
        self.points.iter().max_by(|a, b| rank(a).total_cmp(&rank(b)))
    }

    /// The largest DC current (A, by magnitude, signed) any arc's input pin draws from its driver.
    pub fn pin_current(&self) -> f64 {
        self.points.iter().flat_map(|p| [p.i_low, p.i_high]).max_by(|a, b| a.abs().total_cmp(&b.abs())).unwrap_or(0.0)
    }

    /// One line: the worst point and the largest pin current.
    pub fn describe(&self) -> String {
        match self.worst() {
            Some(w) => format!(
                "in a path ({DRIVER} -> cell -> {DRIVER}): worst {:+.1} % at {} ({} ns input {}, {} pF; calc {:.5} ns, \
                 ngspice {:.5} ns), bound {} %; largest DC pin current {:.1} uA",
                w.error_pct(),
                w.arc,
                w.slew,
                if w.input_rises { "rise" } else { "fall" },
                w.load,
                w.calc,
                w.spice,
                100.0 * PATH_VS_SPICE.rel.unwrap_or(f64::NAN),
                1e6 * self.pin_current()
            ),
            None => "in a path: no point timed".into(),
        }
    }
}

fn rank(p: &Point) -> f64 {
    let e = p.error_pct().abs();
    if e.is_nan() { f64::INFINITY } else { e }
}

/// A damaged variant not written for path use because its breakdown source has a terminal on
/// an input pin (`kit::topology::pin_terminals`).
#[derive(Debug, Clone, PartialEq)]
pub struct PinDrawn {
    /// The variant's cell name, as its Liberty would have had it.
    pub cell: String,
    pub device: String,
    pub pins: Vec<PinTerminal>,
}

impl PinDrawn {
    /// "the breakdown source on X2 (gate on pin C) draws DC current from pin C's driver; ..."
    pub fn reason(&self) -> String {
        let on: Vec<String> = self.pins.iter().map(|p| format!("{} on pin {}", p.terminal, p.pin)).collect();
        let from: Vec<String> = self.pins.iter().map(|p| format!("pin {}'s driver", p.pin)).collect();
        format!(
            "the breakdown source on {} ({}) draws DC current from {}; its delay depends on the driver's strength and \
             fanout, which Liberty does not carry, so it is not written for path use (decided from the netlist: no \
             in-path run)",
            self.device,
            on.join(", "),
            from.join(" and ")
        )
    }
}

/// Whether a variant is refused for path use by its topology: Some when its breakdown source
/// (`v.terminal`'s channel terminal and the gate) has a terminal on one of the cell's input
/// pins; None for a fresh cell or a source on internal nodes, output pins or rails, which the
/// in-path check (`check`) then times. Errors: those of a device that is not a MOS device.
pub fn pin_drawn(setup: &Setup, v: &Variant) -> Result<Option<PinDrawn>> {
    let Some(sc) = &v.scenario else { return Ok(None) };
    let (g, d) = source_nodes(&setup.base, &setup.outputs(), &v.device, v.terminal == Terminal::Drain)?;
    let pins = pin_terminals(&setup.inputs(), (&g, &d));
    if pins.is_empty() {
        return Ok(None);
    }
    let cell = crate::deck::damaged_name(&setup.base.name, sc, &v.device, v.terminal);
    Ok(Some(PinDrawn { cell, device: v.device.clone(), pins }))
}

/// The driver cell, fresh: its setup and characterised library (cached runs).
pub struct Driver {
    pub setup: Setup,
    pub library: Library,
}

impl Driver {
    pub fn new(runner: &Runner, kit: &crate::kit::Kit) -> Result<Driver> {
        let setup = Setup::new(kit, runner, DRIVER)?;
        let library =
            crate::characterize::characterize(runner, &setup, &crate::characterize::Variant::fresh())?.library;
        Ok(Driver { setup, library })
    }
}

/// Time every arc state of `c` (characterised from `benches`, on `setup`) in the path. Errors:
/// those of the runs (a crossing missing in ngspice is error 307 naming the deck, never a
/// default), 217 a driver that is not one input and one output, 251 a state the calculator
/// cannot time in the path.
pub fn check(runner: &Runner, setup: &Setup, benches: &[Bench], c: &Characterized, driver: &Driver) -> Result<InPath> {
    let cell = benches.first().map(|b| &b.cell).ok_or_else(|| err!(251, "in_path: {} has no arc", c.cell().name))?;
    let models = crate::kit::models::pruned_copy(&setup.kit, &[cell, &driver.setup.base], &runner.models_dir())?;
    let th = &setup.kit_lib.header.thresholds;
    let mut decks = Vec::new();
    for b in benches {
        // The pruned models hold the driver's devices too.
        let mut b = b.clone();
        b.models = models.clone();
        for slew in SLEWS_NS {
            for load in LOADS_PF {
                decks.push(b.in_path(&driver.setup.base, &Stimulus::new(slew, load, th, TMAX_NS))?);
            }
        }
    }
    let per = SLEWS_NS.len() * LOADS_PF.len();
    let runs = runner.run_all(&decks)?;
    let libs = [driver.library.clone(), c.library.clone()];
    let mut points = Vec::new();
    for (k, m) in runs.iter().enumerate() {
        let (b, slew, load) = (&benches[k / per], SLEWS_NS[k % per / LOADS_PF.len()], LOADS_PF[k % LOADS_PF.len()]);
        let get =
            |name: &str| m.get(name).copied().ok_or_else(|| err!(421, "deck {}: no measure {name}", decks[k].name));
        let arc = b.state.arc();
        for input_rises in [true, false] {
            let edge = if input_rises { "rise" } else { "fall" };
            // ngspice measures in s; tables and the calculator in ns.
            let spice = 1e9 * (get(&format!("t_far_{edge}"))? - get(&format!("t_in_{edge}"))?);
            let calc = calc(&libs, &c.cell().name, &driver.setup.base.name, b, slew, load, input_rises)?;
            let (i_low, i_high) = (get("i_lo")?, get("i_hi")?);
            let v_gd = match &b.breakdown {
                Some(_) => Some([get("v_g_lo")? - get("v_d_lo")?, get("v_g_hi")? - get("v_d_hi")?]),
                None => None,
            };
            points.push(Point { arc: arc.clone(), slew, load, input_rises, spice, calc, i_low, i_high, v_gd });
        }
    }
    let source = benches[0].breakdown.as_ref().map(|(_, g, d)| (g.clone(), d.clone()));
    Ok(InPath { cell: c.cell().name.clone(), points, source })
}

/// The calculator's delay through the three stages for one input edge: a netlist of the path
/// (side inputs tied to their levels), timed in the default mode.
fn calc(libs: &[Library], cell: &str, drv: &str, b: &Bench, slew: f64, load: f64, input_rises: bool) -> Result<f64> {
    let st = &b.state;
    let lib_cell = libs[1].cell(cell).ok_or_else(|| err!(251, "in_path: no cell {cell} in its library"))?;
    let drv_cell = libs[0].cell(drv).ok_or_else(|| err!(251, "in_path: no cell {drv} in its library"))?;
    let pins = |c: &crate::liberty::model::Cell, d: Direction| -> Vec<String> {
        c.pins.iter().filter(|p| p.direction == d).map(|p| p.name.clone()).collect()
    };
    let (a, y) = match (pins(drv_cell, Direction::Input).as_slice(), pins(drv_cell, Direction::Output).as_slice()) {
        ([a], [y]) => (a.clone(), y.clone()),
        _ => return Err(err!(251, "in_path: {drv} is not one input and one output")),
    };
    let mut conn = Vec::new();
    for p in &lib_cell.pins {
        let net = if p.name == st.related_pin {
            "drv".to_string()
        } else if p.name == st.pin {
            "out".to_string()
        } else if let Some((_, v)) = st.side.iter().find(|(s, _)| *s == p.name) {
            format!("1'b{}", u8::from(*v))
        } else if p.direction == Direction::Output {
            format!("nc_{}", p.name)
        } else {
            return Err(err!(251, "in_path: {cell} pin {} has no level in state {}", p.name, st.arc()));
        };
        conn.push(format!(".{}({net})", p.name));
    }
    let nc: String = lib_cell
        .pins
        .iter()
        .filter(|p| p.direction == Direction::Output && p.name != st.pin)
        .map(|p| format!(", nc_{}", p.name))
        .collect();
    let v = format!(
        "module in_path (in, far);\n  input in;\n  output far;\n  wire drv, out{nc};\n  {drv} u1 (.{a}(in), .{y}(drv));\n  \
         {cell} u2 ({});\n  {drv} u3 (.{a}(out), .{y}(far));\nendmodule\n",
        conn.join(", ")
    );
    let flat = crate::netlist::flatten(&crate::netlist::parse(&v)?, "in_path")?;
    let d = Dcalc::with_remedies(libs, &flat, &Constraints::uniform(&flat, slew, load), Mode::default().remedies())?;
    let (from, to) = (d.graph.net("in"), d.port_net("far"));
    let (Some(from), Some(to)) = (from, to) else { return Err(err!(251, "in_path: no in or far in {cell}'s path")) };
    let rf = if input_rises { Rf::Rise } else { Rf::Fall };
    // far's edge: two inverting stages and the arc's sense.
    let far = match (st.sense, input_rises) {
        (TimingSense::NegativeUnate, true) | (TimingSense::PositiveUnate, false) => Rf::Fall,
        _ => Rf::Rise,
    };
    let arr = d.arrivals_edges(&[from], &[rf]);
    arr.at[MinMax::Max as usize][to][far as usize].map(|e| e.time).ok_or_else(|| {
        err!(251, "in_path: the calculator reaches no {} at far through {cell} {}", far.name(), st.arc())
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(arc: &str, spice: f64, calc: f64, i: f64) -> Point {
        Point {
            arc: arc.into(),
            slew: 0.05,
            load: 0.005,
            input_rises: true,
            spice,
            calc,
            i_low: i,
            i_high: -i / 2.0,
            v_gd: None,
        }
    }

    /// The path bound's edge on each side: 1e-9 relative past it misses, as far inside passes.
    fn at(k: f64) -> Point {
        let rel = PATH_VS_SPICE.rel.unwrap();
        point("A -> Y", 0.1, 0.1 * (1.0 + k * rel), 1e-6)
    }

    #[test]
    fn the_verdict_fails_just_past_the_bound_on_each_side_and_passes_just_inside() {
        let e = 1e-9;
        for k in [1.0 - e, -(1.0 - e), 0.0] {
            assert!(InPath { cell: "c".into(), points: vec![at(k)], source: None }.met(), "{k} inside");
        }
        for k in [1.0 + e, -(1.0 + e), f64::NAN] {
            assert!(!InPath { cell: "c".into(), points: vec![at(k)], source: None }.met(), "{k} past");
        }
        // No point timed is no pass.
        assert!(!InPath { cell: "c".into(), points: vec![], source: None }.met());
        // One arc past among many within: the variant fails, and that point is the worst.
        let mut pts: Vec<Point> = (0..8).map(|k| at(0.1 * k as f64)).collect();
        pts.insert(3, point("B -> Y", 0.1, 0.1 * (1.0 - (1.0 + e) * PATH_VS_SPICE.rel.unwrap()), 0.0));
        let ip = InPath { cell: "c".into(), points: pts, source: None };
        assert!(!ip.met());
        assert_eq!(ip.worst().unwrap().arc, "B -> Y");
    }

    #[test]
    fn worst_and_pin_current_take_the_largest_magnitude_in_either_order() {
        let small = point("small", 0.1, 0.101, 1e-6);
        let large = point("large", 0.1, 0.08, -5e-5);
        for pts in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let ip = InPath { cell: "c".into(), points: pts, source: None };
            assert_eq!(ip.worst().unwrap().arc, "large");
            assert_eq!(ip.pin_current(), -5e-5);
            assert!(ip.describe().contains("-20.0 %") && ip.describe().contains("-50.0 uA"), "{}", ip.describe());
        }
        // A NaN error ranks worst.
        let nan = point("nan", 0.1, f64::NAN, 0.0);
        let ip = InPath { cell: "c".into(), points: vec![large, nan], source: None };
        assert_eq!(ip.worst().unwrap().arc, "nan");
    }
}
