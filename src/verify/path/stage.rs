//! One stage of a path (one cell instance) run again alone in ngspice, to attribute the error
//! of the delay calculator's arrival against ngspice of the whole netlist. The stage's delay
//! is measured four times, on four copies of the cell in one deck, each with its own sources
//! and lumped load, changing one thing at a time from what the calculator used to what the
//! whole-path run saw: the table point (the calculator's input slew and load), ngspice's input
//! slew, the load the fanout drew (its charge over VDD), and the side inputs that switch too
//! (multiple input switching). Error 737 for a stage that cannot be set up as asked.

use crate::deck::stimulus::{TMAX_NS, fmt, ns};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::{Error, Result};
use crate::kit::cell::Subckt;
use crate::liberty::model::{Cell, Direction, Header, Thresholds};
use crate::logic::{Expr, parse_function};
use crate::run::{Measures, Runner};
use std::path::Path;

const STAGE_TRAN: &str = include_str!("../../../templates/stage_tran.sp");

/// Every ramp of the deck starts at or after this time, ns, from the DC operating point.
const T_FIRST_NS: f64 = 0.05;

/// Settle allowance of a stage deck's window, ns (see `stage_deck`).
const STAGE_SETTLE_NS: f64 = 0.3;

/// An input pin of the stage that moves too (multiple input switching).
#[derive(Debug, Clone, PartialEq)]
pub struct Moving {
    pub pin: String,
    pub rises: bool,
    /// ns: its input-threshold crossing minus the path pin's (negative: it moves first).
    pub skew: f64,
    /// ns (Liberty transition: between the slew thresholds, divided by the derate).
    pub slew: f64,
    /// Its waveform as ngspice measured it, when known (`Shape`); else a linear ramp of `slew`.
    pub shape: Option<Shape>,
}

/// A measured edge: (fraction of the swing in the edge's direction, ns from its input
/// threshold crossing) at several levels, in order. The deck plays it as a PWL through them,
/// its first and last segments carried on to the rails at their own slopes.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape(pub Vec<(f64, f64)>);

/// One stage of a path as the calculator and ngspice of the whole path saw it.
#[derive(Debug, Clone)]
pub struct StageCase<'a> {
    /// Deck name, e.g. "stage.alu8.r.u12".
    pub name: String,
    /// The kit's cell netlist (ports in kit order; VPWR VPB go to vpwr, VGND VNB to 0).
    pub subckt: &'a Subckt,
    /// Its Liberty: pin directions and `function`s.
    pub cell: &'a Cell,
    pub out_pin: String,
    pub out_rises: bool,
    pub path_pin: String,
    pub path_rises: bool,
    /// Side input pins held (pins tied in the netlist included).
    pub constants: Vec<(String, bool)>,
    /// Side input pins that switch too.
    pub moving: Vec<Moving>,
    /// The calculator's input slew (ns) and lumped load (pF).
    pub calc_slew: f64,
    pub calc_load: f64,
    /// ngspice's measured input slew (ns) and the load its fanout drew (pF, charge / VDD).
    pub spice_slew: f64,
    pub spice_load: f64,
    /// ngspice's input waveform, when known: copies 1-3 play it instead of a ramp of
    /// `spice_slew`.
    pub spice_shape: Option<Shape>,
    /// The fanout as it was: when given, copies 2 and 3 drive these cells (and `port_load`)
    /// instead of the lumped `spice_load`.
    pub fanout: Vec<Fanout<'a>>,
    /// pF on the output besides the fanout's pins (an output port's load).
    pub port_load: f64,
}

/// One cell of the stage's fanout, as it sat in the path: the pin on the stage's output, its
/// other inputs at their levels, and its outputs loaded by the pin caps of their own fanout.
#[derive(Debug, Clone)]
pub struct Fanout<'a> {
    pub subckt: &'a Subckt,
    pub cell: &'a Cell,
    pub pin: String,
    pub levels: Vec<(String, bool)>,
    /// pF on each output pin.
    pub loads: Vec<(String, f64)>,
}

/// A filled stage deck and what is needed to read it.
#[derive(Debug, Clone, PartialEq)]
pub struct StageDeck {
    pub deck: Deck,
    /// The moving pins' levels in copies 0-2 (`single_input_levels`), in `moving`'s order.
    pub single: Vec<(String, bool)>,
    /// Copy 3 (`mis`) is in the deck: some side input moves.
    pub mis: bool,
}

/// The stage's delay, ns (output threshold crossing minus the path pin's), per copy.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageAlone {
    /// The calculator's slew and load, side inputs at their single-input levels.
    pub table: f64,
    /// ngspice's input slew, the calculator's load.
    pub slew: f64,
    /// ngspice's input slew and load.
    pub load: f64,
    /// As `load`, with the moving side inputs switching too; None without them.
    pub mis: Option<f64>,
}

/// What each copy is called in the deck's comments, by index.
const COPIES: [&str; 4] = ["table", "slew", "load", "mis"];

fn is_input(cell: &Cell, pin: &str) -> bool {
    cell.pin(pin).is_some_and(|p| p.direction == Direction::Input)
}

/// The function of `out_pin`, after checking the pins: `out_pin` an output, `path_pin` an
/// input, every input of the cell exactly once among path, constants and moving.
fn function(
    cell: &Cell,
    out_pin: &str,
    path_pin: &str,
    constants: &[(String, bool)],
    moving: &[Moving],
) -> Result<Expr> {
    let name = &cell.name;
    let out = cell
        .pin(out_pin)
        .filter(|p| p.direction == Direction::Output)
        .ok_or_else(|| err!(737, "cell {name}: {out_pin} is not an output pin"))?;
    let text = out.function.as_deref().ok_or_else(|| err!(737, "cell {name}: output {out_pin} has no function"))?;
    let f = parse_function(text)?;
    if !is_input(cell, path_pin) {
        return Err(err!(737, "cell {name}: path pin {path_pin} is not an input pin"));
    }
    let mut seen = vec![path_pin];
    for p in constants.iter().map(|(p, _)| p.as_str()).chain(moving.iter().map(|m| m.pin.as_str())) {
        if !is_input(cell, p) {
            return Err(err!(737, "cell {name}: side pin {p} is not an input pin"));
        }
        if seen.contains(&p) {
            return Err(err!(737, "cell {name}: input {p} named twice among path pin, constants and moving pins"));
        }
        seen.push(p);
    }
    if let Some(p) = cell.pins.iter().find(|p| p.direction == Direction::Input && !seen.contains(&p.name.as_str())) {
        return Err(err!(737, "cell {name}: input {} is neither the path pin, held nor moving", p.name));
    }
    Ok(f)
}

/// The output's level with these pin levels; None when the function reads a pin not given.
fn level(f: &Expr, pins: &[&[(String, bool)]]) -> Option<bool> {
    f.eval3(&|v: &str| pins.iter().flat_map(|l| l.iter()).find(|(p, _)| p == v).map(|(_, b)| *b))
}

/// Whether the output goes from !out_rises to out_rises when the path pin does its edge, the
/// other inputs at `sides_before` and then `sides_after`.
fn edge_switches(
    f: &Expr,
    path_pin: &str,
    path_rises: bool,
    out_rises: bool,
    sides_before: &[&[(String, bool)]],
    sides_after: &[&[(String, bool)]],
) -> bool {
    let at = |path: bool, sides: &[&[(String, bool)]]| {
        let p = [(path_pin.to_string(), path)];
        let mut all: Vec<&[(String, bool)]> = vec![&p];
        all.extend_from_slice(sides);
        level(f, &all)
    };
    at(!path_rises, sides_before) == Some(!out_rises) && at(path_rises, sides_after) == Some(out_rises)
}

/// The levels of the moving pins under which the path pin alone switches `out_pin` in the
/// `out_rises` direction (the output, with the constants, is !out_rises before the path pin's
/// edge and out_rises after). The moving pins' levels after their edges are tried first, then
/// the other combinations: combination m flips the moving pins whose bit is set in m (bit k for
/// `moving[k]`), m = 1, 2, 3, ... Error 737 when no combination works, or the pins are not
/// those of the cell as `stage_deck` needs them.
pub fn single_input_levels(
    cell: &Cell,
    out_pin: &str,
    path_pin: &str,
    path_rises: bool,
    out_rises: bool,
    constants: &[(String, bool)],
    moving: &[Moving],
) -> Result<Vec<(String, bool)>> {
    let f = function(cell, out_pin, path_pin, constants, moving)?;
    // Inputs are distinct pins of one cell: a handful at most.
    for m in 0..1usize << moving.len() {
        let levels: Vec<(String, bool)> =
            moving.iter().enumerate().map(|(k, mv)| (mv.pin.clone(), mv.rises != ((m >> k) & 1 == 1))).collect();
        let sides: [&[(String, bool)]; 2] = [constants, &levels];
        if edge_switches(&f, path_pin, path_rises, out_rises, &sides, &sides) {
            return Ok(levels);
        }
    }
    let edge = |r: bool| if r { "rise" } else { "fall" };
    Err(err!(
        737,
        "cell {}: {path_pin} {} does not make {out_pin} {} under the constants{}",
        cell.name,
        edge(path_rises),
        edge(out_rises),
        if moving.is_empty() { "" } else { " with the moving pins at any levels" }
    ))
}

/// Full 0..VDD ramp (ns) of a Liberty transition, and the fraction of it after which the ramp
/// crosses the input threshold.
fn ramp(slew: f64, rises: bool, th: &Thresholds) -> (f64, f64) {
    let (lo, hi, pct) = if rises {
        (th.slew_lower_threshold_pct_rise, th.slew_upper_threshold_pct_rise, th.input_threshold_pct_rise)
    } else {
        (th.slew_lower_threshold_pct_fall, th.slew_upper_threshold_pct_fall, th.input_threshold_pct_fall)
    };
    let full = slew * th.slew_derate_from_library * 100.0 / (hi - lo);
    (full, if rises { pct / 100.0 } else { 1.0 - pct / 100.0 })
}

/// One input ramp of a copy: `pin` does its edge crossing the input threshold at `offset` ns
/// after the path pin's crossing.
struct Ramp<'a> {
    pin: &'a str,
    rises: bool,
    slew: f64,
    offset: f64,
    shape: Option<Shape>,
}

impl Ramp<'_> {
    /// The waveform as (ns from its start, fraction of VDD) points, and the time from its start
    /// to the input threshold crossing: a linear ramp, or the PWL of its `Shape`.
    fn points(&self, th: &Thresholds) -> (Vec<(f64, f64)>, f64) {
        let (full, frac) = ramp(self.slew, self.rises, th);
        let v = |x: f64| if self.rises { x } else { 1.0 - x };
        let Some(Shape(sh)) = &self.shape else {
            return (vec![(0.0, v(0.0)), (full, v(1.0))], full * frac);
        };
        let (first, second) = (sh[0], sh[1]);
        let (last, before) = (sh[sh.len() - 1], sh[sh.len() - 2]);
        // From the rail to the first point and from the last to the other rail, at the outer
        // segments' slopes.
        let head = first.0 * (second.1 - first.1) / (second.0 - first.0);
        let tail = (1.0 - last.0) * (last.1 - before.1) / (last.0 - before.0);
        let t0 = first.1 - head;
        let mut pts = vec![(0.0, v(0.0))];
        pts.extend(sh.iter().map(|&(x, t)| (t - t0, v(x))));
        pts.push((last.1 + tail - t0, v(1.0)));
        (pts, -t0)
    }
}

/// One copy of the cell: its ramps (the path pin's first) and its load.
struct Copy<'a> {
    ramps: Vec<Ramp<'a>>,
    load: f64,
    /// The real fanout instead of `load` (plus the port load).
    real: bool,
}

/// The deck of one stage alone: copies 0-3 as `StageCase` and templates/stage_tran.sp say.
/// Error 737 (naming the deck and the pin): pins not as the cell has them, a slew or load not
/// finite and positive, no single-input levels, or the edges of copy 3 not switching the
/// output in the `out_rises` direction.
pub fn stage_deck(sc: &StageCase, models: &Path, header: &Header) -> Result<StageDeck> {
    let name = &sc.name;
    let blame = |e: Error| err!(e.code, "stage deck {name}: {}", e.msg);
    let (cell, th, vdd) = (sc.cell, &header.thresholds, header.nom_voltage);
    let mut numbers = vec![
        ("calc_slew".to_string(), sc.calc_slew),
        ("calc_load".to_string(), sc.calc_load),
        ("spice_slew".to_string(), sc.spice_slew),
        ("spice_load".to_string(), sc.spice_load),
    ];
    numbers.extend(sc.moving.iter().map(|m| (format!("slew of moving pin {}", m.pin), m.slew)));
    if let Some((what, v)) = numbers.iter().find(|(_, v)| !(v.is_finite() && *v > 0.0)) {
        return Err(err!(737, "stage deck {name}: {what} is {v}; it must be finite and > 0"));
    }
    if let Some(m) = sc.moving.iter().find(|m| !m.skew.is_finite()) {
        return Err(err!(737, "stage deck {name}: moving pin {} has skew {}", m.pin, m.skew));
    }
    let (path, out) = (sc.path_pin.as_str(), sc.out_pin.as_str());
    let single =
        single_input_levels(cell, out, path, sc.path_rises, sc.out_rises, &sc.constants, &sc.moving).map_err(blame)?;
    let f = function(cell, out, path, &sc.constants, &sc.moving).map_err(blame)?;
    let mis = !sc.moving.is_empty();
    if mis {
        let before: Vec<(String, bool)> = sc.moving.iter().map(|m| (m.pin.clone(), !m.rises)).collect();
        let after: Vec<(String, bool)> = sc.moving.iter().map(|m| (m.pin.clone(), m.rises)).collect();
        let c = sc.constants.as_slice();
        if !edge_switches(&f, path, sc.path_rises, sc.out_rises, &[c, &before], &[c, &after]) {
            let pins: Vec<&str> = sc.moving.iter().map(|m| m.pin.as_str()).collect();
            return Err(err!(
                737,
                "stage deck {name}: with {} moving too, {path} does not make {out} {}",
                pins.join(" "),
                if sc.out_rises { "rise" } else { "fall" }
            ));
        }
    }

    // Ports: supplies to the rails, every pin to a node of its copy. Pin names become node
    // names, so they must read as one SPICE token.
    for p in cell.pins.iter().filter(|p| p.direction == Direction::Input || p.name == out) {
        if !sc.subckt.ports.contains(&p.name) {
            return Err(err!(737, "stage deck {name}: pin {} is no port of subckt {}", p.name, sc.subckt.name));
        }
    }
    for p in &sc.subckt.ports {
        let spice_safe = !p.is_empty() && p.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !matches!(p.as_str(), "VPWR" | "VPB" | "VGND" | "VNB") && (cell.pin(p).is_none() || !spice_safe) {
            return Err(err!(
                737,
                "stage deck {name}: port {p} of subckt {} is no plain pin of the cell",
                sc.subckt.name
            ));
        }
    }
    let conns = |k: usize| -> String {
        let node = |p: &String| match p.as_str() {
            "VPWR" | "VPB" => "vpwr".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            p => format!("c{k}_{p}"),
        };
        sc.subckt.ports.iter().map(node).collect::<Vec<_>>().join(" ")
    };

    let real_fanout = !sc.fanout.is_empty();
    let path_ramp =
        |slew: f64, shape: Option<Shape>| Ramp { pin: path, rises: sc.path_rises, slew, offset: 0.0, shape };
    let spice = || path_ramp(sc.spice_slew, sc.spice_shape.clone());
    let mut copies = vec![
        Copy { ramps: vec![path_ramp(sc.calc_slew, None)], load: sc.calc_load, real: false },
        Copy { ramps: vec![spice()], load: sc.calc_load, real: false },
        Copy { ramps: vec![spice()], load: sc.spice_load, real: real_fanout },
    ];
    if mis {
        let mut ramps = vec![spice()];
        ramps.extend(sc.moving.iter().map(|m| Ramp {
            pin: &m.pin,
            rises: m.rises,
            slew: m.slew,
            offset: m.skew,
            shape: m.shape.clone(),
        }));
        copies.push(Copy { ramps, load: sc.spice_load, real: real_fanout });
    }

    // The path pin crosses at t_path in every copy: late enough that every ramp starts after
    // T_FIRST_NS. The run lasts the longest ramp twice, STAGE_SETTLE_NS and 30 ns/pF of the
    // largest load after it (`Stimulus::new`'s window with 0.3 ns for its 1 ns: one cell, no
    // internal stages to wait for), and after the latest moving pin. A crossing past the end
    // is a missing measure, error 737, never a delay.
    let all = || copies.iter().flat_map(|c| c.ramps.iter());
    let lead = |r: &Ramp| r.points(th).1 - r.offset;
    let t_path = T_FIRST_NS + all().map(lead).fold(0.0, f64::max);
    let longest = all().map(|r| r.points(th).0.last().expect("two points at least").0).fold(0.0, f64::max);
    let latest = all().map(|r| r.offset).fold(0.0, f64::max);
    let max_load = copies.iter().map(|c| c.load).fold(0.0, f64::max);
    let tstop = t_path + latest + 2.0 * longest + STAGE_SETTLE_NS + 30.0 * max_load;

    let v = |pct: f64| fmt(vdd * pct / 100.0);
    let rail = |b: bool| if b { fmt(vdd) } else { "0".to_string() };
    let dir = |rises: bool| if rises { "RISE" } else { "FALL" };
    let edge = |rises: bool| if rises { "rises" } else { "falls" };
    let (v_in, v_out) = (
        v(if sc.path_rises { th.input_threshold_pct_rise } else { th.input_threshold_pct_fall }),
        v(if sc.out_rises { th.output_threshold_pct_rise } else { th.output_threshold_pct_fall }),
    );
    let mut text = String::new();
    let mut meas = String::new();
    for (k, c) in copies.iter().enumerate() {
        let moves: Vec<String> = c
            .ramps
            .iter()
            .map(|r| {
                let o = r.offset;
                let at = if r.pin == path {
                    String::new()
                } else if o < 0.0 {
                    format!(", crossing {} ns before {path}", fmt(-o))
                } else if o > 0.0 {
                    format!(", crossing {} ns after {path}", fmt(o))
                } else {
                    format!(", crossing with {path}")
                };
                format!("{} {} in {} ns{at}", r.pin, edge(r.rises), fmt(r.slew))
            })
            .collect();
        text += &format!("* copy {k} ({}): {}; load {} pF\n", COPIES[k], moves.join(", "), fmt(c.load));
        // The earliest ramp start (the output measure's TD) and the path pin's.
        let (mut first, mut path_t0) = (f64::INFINITY, 0.0);
        for p in cell.pins.iter().filter(|p| p.direction == Direction::Input) {
            let src = format!("Vc{k}_{0} c{k}_{0} 0", p.name);
            let held = sc.constants.iter().chain(&single).find(|(q, _)| *q == p.name).map(|(_, b)| *b);
            text += &match (c.ramps.iter().find(|r| r.pin == p.name), held) {
                (Some(r), _) => {
                    let (pts, lead) = r.points(th);
                    let t0 = t_path + r.offset - lead;
                    first = first.min(t0);
                    if r.pin == path {
                        path_t0 = t0;
                    }
                    let v0 = rail(!r.rises);
                    let pwl: Vec<String> =
                        pts.iter().map(|(t, x)| format!("{} {}", ns(t0 + t), fmt(vdd * x))).collect();
                    format!("{src} PWL(0 {v0} {})\n", pwl.join(" "))
                }
                (None, Some(b)) => format!("{src} {}\n", rail(b)),
                (None, None) => unreachable!("every input is the path pin, held or moving (checked)"),
            };
        }
        text += &format!("Xc{k} {} {}\n", conns(k), sc.subckt.name);
        if c.real {
            text += &neighbour_lines(&format!("c{k}_f"), &format!("c{k}_{out}"), &sc.fanout)?;
            text += &format!("Cc{k} c{k}_{out} 0 {}p\n", fmt(sc.port_load.max(1e-9)));
        } else {
            text += &format!("Cc{k} c{k}_{out} 0 {}p\n", fmt(c.load));
        }
        meas += &format!(".meas tran c{k}_in WHEN v(c{k}_{path})={v_in} {}=1 TD={}\n", dir(sc.path_rises), ns(path_t0));
        meas += &format!(".meas tran c{k}_out WHEN v(c{k}_{out})={v_out} {}=1 TD={}\n", dir(sc.out_rises), ns(first));
    }

    let levels = |l: &[(String, bool)]| {
        let s: Vec<String> = l.iter().map(|(p, b)| format!("{p}={}", u8::from(*b))).collect();
        if s.is_empty() { "none".to_string() } else { s.join(" ") }
    };
    let vars = vec![
        ("cell", cell.name.clone()),
        ("path_pin", path.to_string()),
        ("path_edge", edge(sc.path_rises).to_string()),
        ("out_pin", out.to_string()),
        ("out_edge", edge(sc.out_rises).to_string()),
        ("calc_slew", fmt(sc.calc_slew)),
        ("calc_load", fmt(sc.calc_load)),
        ("spice_slew", fmt(sc.spice_slew)),
        ("spice_load", fmt(sc.spice_load)),
        ("held", levels(&sc.constants)),
        ("single", levels(&single)),
        ("models", models.display().to_string()),
        ("temp", fmt(header.nom_temperature)),
        ("subckts", {
            let mut used = vec![sc.subckt];
            for f in &sc.fanout {
                if !used.iter().any(|u| u.name == f.subckt.name) {
                    used.push(f.subckt);
                }
            }
            used.iter().map(|u| u.to_spice()).collect::<String>()
        }),
        ("vdd", fmt(vdd)),
        ("copies", text),
        ("tmax", ns(TMAX_NS)),
        ("tstop", ns(tstop)),
        ("measures", meas),
    ];
    Ok(StageDeck { deck: fill(name, STAGE_TRAN, &vars)?, single, mis })
}

/// Neighbour cells on node `node` (a copy's fanout), named
/// `X<prefix><j>` with nodes `<prefix><j>_<pin>`: each with its `pin` on the node, its other
/// inputs held, its outputs loaded. Error 737: a pin neither held nor loaded.
fn neighbour_lines(prefix: &str, node: &str, fanout: &[Fanout]) -> Result<String> {
    let mut text = String::new();
    for (j, f) in fanout.iter().enumerate() {
        let mut conns = Vec::new();
        for p in &f.subckt.ports {
            conns.push(match p.as_str() {
                "VPWR" | "VPB" => "vpwr".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                p if p == f.pin => node.to_string(),
                p => match (f.levels.iter().find(|(q, _)| q == p), f.loads.iter().find(|(q, _)| q == p)) {
                    (Some((_, b)), _) => {
                        if *b {
                            "vpwr".to_string()
                        } else {
                            "0".to_string()
                        }
                    }
                    (None, Some(_)) => format!("{prefix}{j}_{p}"),
                    (None, None) => {
                        return Err(err!(737, "{} ({prefix}{j}): pin {p} is neither held nor loaded", f.cell.name));
                    }
                },
            });
        }
        text += &format!("X{prefix}{j} {} {}\n", conns.join(" "), f.subckt.name);
        for (p, c) in &f.loads {
            text += &format!("C{prefix}{j}_{p} {prefix}{j}_{p} 0 {}p\n", fmt(c.max(1e-9)));
        }
    }
    Ok(text)
}

impl StageDeck {
    /// The four delays from the deck's measures. Error 737: a measure missing or not finite.
    pub fn read(&self, m: &Measures) -> Result<StageAlone> {
        let name = &self.deck.name;
        let g = |k: String| {
            m.get(&k)
                .copied()
                .filter(|v| v.is_finite())
                .ok_or_else(|| err!(737, "stage deck {name}: measure {k} missing"))
        };
        let delay = |k: usize| -> Result<f64> { Ok((g(format!("c{k}_out"))? - g(format!("c{k}_in"))?) * 1e9) };
        Ok(StageAlone {
            table: delay(0)?,
            slew: delay(1)?,
            load: delay(2)?,
            mis: if self.mis { Some(delay(3)?) } else { None },
        })
    }
}

/// Build and run the deck of `stage_deck`.
pub fn simulate_stage(runner: &Runner, sc: &StageCase, models: &Path, header: &Header) -> Result<StageAlone> {
    let d = stage_deck(sc, models, header)?;
    d.read(&runner.run(&d.deck)?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::Library;
    use crate::verify::path::tests::{lib, subckt};

    fn a21oi() -> (Library, Subckt) {
        (lib("a21oi_2"), subckt("a21oi_2", &["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]))
    }

    fn nor2() -> (Library, Subckt) {
        (lib("nor2_4"), subckt("nor2_4", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]))
    }

    fn held(s: &[(&str, bool)]) -> Vec<(String, bool)> {
        s.iter().map(|(p, b)| (p.to_string(), *b)).collect()
    }

    fn mv(pin: &str, rises: bool, skew: f64, slew: f64) -> Moving {
        Moving { pin: pin.into(), rises, skew, slew, shape: None }
    }

    /// a21oi_2: A1 rises, Y falls, B1 held low, A2 rises 0.1 ns earlier.
    fn a21oi_case<'a>(l: &'a Library, s: &'a Subckt) -> StageCase<'a> {
        StageCase {
            name: "stage.t.r.u1".into(),
            subckt: s,
            cell: &l.cells[0],
            out_pin: "Y".into(),
            out_rises: false,
            path_pin: "A1".into(),
            path_rises: true,
            constants: held(&[("B1", false)]),
            moving: vec![mv("A2", true, -0.1, 0.08)],
            calc_slew: 0.05,
            calc_load: 0.01,
            spice_slew: 0.06,
            spice_load: 0.012,
            spice_shape: None,
            fanout: vec![],
            port_load: 0.0,
        }
    }

    fn deck(sc: &StageCase, l: &Library) -> Result<StageDeck> {
        stage_deck(sc, Path::new("/models.lib"), &l.header)
    }

    /// The times (ns) of the PWL source `src`'s corners, after t = 0.
    fn pwl(text: &str, src: &str) -> Vec<f64> {
        let line = text.lines().find(|l| l.starts_with(&format!("{src} "))).unwrap_or_else(|| panic!("{src}: {text}"));
        let inner = line.split_once("PWL(").unwrap().1.trim_end_matches(')');
        let t: Vec<&str> = inner.split_whitespace().collect();
        t.chunks(2).skip(1).map(|c| c[0].trim_end_matches('n').parse().unwrap()).collect()
    }

    fn td(text: &str, meas: &str) -> f64 {
        let line = text.lines().find(|l| l.starts_with(&format!(".meas tran {meas} "))).unwrap();
        line.rsplit_once("TD=").unwrap().1.trim_end_matches('n').parse().unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    /// A measured shape plays as a PWL through its crossings, carried on to the rails at the
    /// outer segments' slopes; the real fanout replaces the lumped load in copies 2 and 3.
    #[test]
    fn measured_shape_and_real_fanout() {
        let (l, s) = a21oi();
        let (nl, ns) = nor2();
        let mut c = a21oi_case(&l, &s);
        // A1 rises: 20 % 0.03 ns before its 50 % crossing, 35 % 0.01 before, 65 % 0.02 after,
        // 80 % 0.05 after.
        c.spice_shape = Some(Shape(vec![(0.2, -0.03), (0.35, -0.01), (0.5, 0.0), (0.65, 0.02), (0.8, 0.05)]));
        c.fanout = vec![Fanout {
            subckt: &ns,
            cell: &nl.cells[0],
            pin: "A".into(),
            levels: vec![("B".into(), false)],
            loads: vec![("Y".into(), 0.004)],
        }];
        c.port_load = 0.005;
        let text = deck(&c, &l).unwrap().deck.text;
        let p = pwl(&text, "Vc1_A1");
        // 0 % at -0.03 - 0.2 * 0.02 / 0.15, 100 % at 0.05 + 0.2 * 0.03 / 0.15 = 0.09.
        let t_mid = p[3];
        let want = [-0.03 - 0.2 * 0.02 / 0.15, -0.03, -0.01, 0.0, 0.02, 0.05, 0.09];
        for (got, w) in p.iter().zip(want) {
            assert!(close(got - t_mid, w), "{p:?}");
        }
        assert!(text.contains("1.8)\n") && text.contains(" 0.36 ") && text.contains(" 0.63 "), "{text}");
        // Copy 0 keeps its linear ramp; copies 2 and 3 drive the nor2 (B held low, Y loaded).
        assert_eq!(pwl(&text, "Vc0_A1").len(), 2);
        for k in [2, 3] {
            let x = format!("Xc{k}_f0 c{k}_Y 0 0 0 vpwr vpwr c{k}_f0_Y sky130_fd_sc_hd__nor2_4\n");
            assert!(text.contains(&x), "{text}");
            assert!(text.contains(&format!("Cc{k}_f0_Y c{k}_f0_Y 0 0.004p\n")), "{text}");
            assert!(text.contains(&format!("Cc{k} c{k}_Y 0 0.005p\n")), "{text}");
        }
        assert!(text.contains("Cc1 c1_Y 0 0.01p\n") && text.contains(".subckt sky130_fd_sc_hd__nor2_4"), "{text}");
    }

    #[test]
    fn a21oi_deck_has_four_copies_with_their_own_sources_and_loads() {
        let (l, s) = a21oi();
        let d = deck(&a21oi_case(&l, &s), &l).unwrap();
        let text = &d.deck.text;
        assert_eq!(d.deck.name, "stage.t.r.u1");
        assert!(d.mis);
        assert_eq!(d.single, held(&[("A2", true)]));
        for k in 0..4 {
            let x = format!("Xc{k} c{k}_A1 c{k}_A2 c{k}_B1 0 0 vpwr vpwr c{k}_Y sky130_fd_sc_hd__a21oi_2\n");
            assert!(text.contains(&x), "{text}");
            assert!(text.contains(&format!("Vc{k}_B1 c{k}_B1 0 0\n")), "{text}");
        }
        // Copies 0-2 hold A2 at its level after the edge; copy 3 ramps it.
        for k in 0..3 {
            assert!(text.contains(&format!("Vc{k}_A2 c{k}_A2 0 1.8\n")), "{text}");
        }
        assert!(text.contains("Vc3_A2 c3_A2 0 PWL(0 0 "), "{text}");
        for (k, c) in [(0, "0.01"), (1, "0.01"), (2, "0.012"), (3, "0.012")] {
            assert!(text.contains(&format!("Cc{k} c{k}_Y 0 {c}p\n")), "{text}");
        }
        assert!(text.contains(".lib \"/models.lib\" tt\n.temp 25\n.subckt sky130_fd_sc_hd__a21oi_2 A1 A2"), "{text}");
        assert!(text.contains("Vpwr vpwr 0 1.8\n"), "{text}");
        assert!(!text.contains(".option autostop"), "{text}");
        assert_eq!(crate::verify::spec::corner_of(text).unwrap(), ("tt".to_string(), 25.0));
        assert_eq!(crate::verify::spec::vdd_of(text).unwrap(), 1.8);
        assert_eq!(
            d.deck.measures(),
            ["c0_in", "c0_out", "c1_in", "c1_out", "c2_in", "c2_out", "c3_in", "c3_out"].map(String::from)
        );
        assert!(text.contains(".meas tran c1_in WHEN v(c1_A1)=0.9 RISE=1 TD="), "{text}");
        assert!(text.contains(".meas tran c3_out WHEN v(c3_Y)=0.9 FALL=1 TD="), "{text}");

        // Full ramps are slew / 0.6 (20-80 %, derate 1); 50 % is half way. A2 starts first,
        // at 0.05 ns, and crosses 0.1 ns before A1 in copy 3.
        let (path0, path1, a2) = (0.05 / 0.6, 0.06 / 0.6, 0.08 / 0.6);
        let t_path = 0.05 + a2 / 2.0 + 0.1;
        let p0 = pwl(text, "Vc0_A1");
        assert!(close(p0[0], t_path - path0 / 2.0) && close(p0[1], t_path + path0 / 2.0), "{p0:?}");
        for k in 1..4 {
            let p = pwl(text, &format!("Vc{k}_A1"));
            assert!(close(p[0], t_path - path1 / 2.0) && close(p[1], t_path + path1 / 2.0), "{p:?}");
            assert!(close(td(text, &format!("c{k}_in")), p[0]));
            // The output's window opens when the copy's first ramp starts.
            assert!(close(td(text, &format!("c{k}_out")), if k == 3 { 0.05 } else { p[0] }));
        }
        let m = pwl(text, "Vc3_A2");
        assert!(close(m[0], 0.05) && close(m[1], 0.05 + a2), "{m:?}");
        // The run: longest ramp twice, 1 ns and 30 ns/pF of the largest load after t_path.
        assert!(text.contains(".tran 0.0005n "), "{text}");
        let tstop: f64 = text
            .lines()
            .find(|l| l.starts_with(".tran"))
            .and_then(|l| l.split_whitespace().nth(2))
            .map(|t| t.trim_end_matches('n').parse().unwrap())
            .unwrap();
        assert!(close(tstop, t_path + 2.0 * a2 + 0.3 + 30.0 * 0.012), "{tstop}");
        println!("{text}");
    }

    #[test]
    fn without_moving_pins_three_copies_and_a_late_pin_stretches_the_run() {
        let (l, s) = nor2();
        let mut sc = StageCase {
            name: "stage.nor".into(),
            subckt: &s,
            cell: &l.cells[0],
            out_pin: "Y".into(),
            out_rises: true,
            path_pin: "A".into(),
            path_rises: false,
            constants: held(&[("B", false)]),
            moving: vec![],
            calc_slew: 0.3,
            calc_load: 0.02,
            spice_slew: 0.3,
            spice_load: 0.02,
            spice_shape: None,
            fanout: vec![],
            port_load: 0.0,
        };
        let d = deck(&sc, &l).unwrap();
        assert!(!d.mis && d.single.is_empty());
        assert!(!d.deck.text.contains("c3_") && d.deck.measures().len() == 6, "{}", d.deck.text);
        // A falls from VDD to 0.
        assert!(d.deck.text.contains("Vc0_A c0_A 0 PWL(0 1.8 0.05n 1.8 0.55n 0)\n"), "{}", d.deck.text);
        assert!(d.deck.text.contains(".meas tran c2_out WHEN v(c2_Y)=0.9 RISE=1 TD=0.05n\n"), "{}", d.deck.text);
        // B falls 2 ns after A: the output rises only then, so the run lasts 2 ns longer.
        sc.constants.clear();
        sc.moving = vec![mv("B", false, 2.0, 0.3)];
        let d = deck(&sc, &l).unwrap();
        assert_eq!(d.single, held(&[("B", false)]));
        let b = pwl(&d.deck.text, "Vc3_B");
        assert!(close(b[0], 0.05 + 2.0), "{b:?}");
        let full = 0.3 / 0.6;
        let tstop = 0.05 + full / 2.0 + 2.0 + 2.0 * full + 0.3 + 30.0 * 0.02;
        assert!(d.deck.text.contains(&format!(".tran 0.0005n {} 0 0.0005n\n", ns(tstop))), "{}", d.deck.text);
    }

    fn levels(
        l: &Library,
        path: (&str, bool),
        out_rises: bool,
        constants: &[(&str, bool)],
        moving: &[(&str, bool)],
    ) -> Result<Vec<(String, bool)>> {
        let moving: Vec<Moving> = moving.iter().map(|(p, r)| mv(p, *r, 0.0, 0.1)).collect();
        single_input_levels(&l.cells[0], "Y", path.0, path.1, out_rises, &held(constants), &moving)
    }

    #[test]
    fn single_input_levels_try_the_levels_after_the_edge_first() {
        let nor = lib("nor2_4");
        // nor2: A falls, Y rises. B falling ends low: held low. B rising ends high, which
        // blocks Y: held low, its level before.
        assert_eq!(levels(&nor, ("A", false), true, &[], &[("B", false)]).unwrap(), held(&[("B", false)]));
        assert_eq!(levels(&nor, ("A", false), true, &[], &[("B", true)]).unwrap(), held(&[("B", false)]));
        // Y cannot rise when A rises.
        assert_eq!(levels(&nor, ("A", true), true, &[], &[("B", false)]).unwrap_err().code, 737);
        let a21 = lib("a21oi_2");
        // Y = !(A1&A2 | B1). B1 falls, Y rises: A1 must end with A1&A2 low.
        assert_eq!(
            levels(&a21, ("B1", false), true, &[("A2", true)], &[("A1", false)]).unwrap(),
            held(&[("A1", false)])
        );
        assert_eq!(
            levels(&a21, ("B1", false), true, &[("A2", true)], &[("A1", true)]).unwrap(),
            held(&[("A1", false)])
        );
        // Both A rise: after (1, 1) blocks Y; the next combination flips A1 (bit 0).
        assert_eq!(
            levels(&a21, ("B1", false), true, &[], &[("A1", true), ("A2", true)]).unwrap(),
            held(&[("A1", false), ("A2", true)])
        );
        // A1 rises, Y falls: A2 high and B1 low.
        assert_eq!(
            levels(&a21, ("A1", true), false, &[("B1", false)], &[("A2", true)]).unwrap(),
            held(&[("A2", true)])
        );
        assert_eq!(levels(&a21, ("A1", true), false, &[("B1", true)], &[("A2", true)]).unwrap_err().code, 737);
        // xor2 is binate: B's level picks the direction.
        let xor = lib("xor2_1");
        let x = |path_rises: bool, out_rises: bool, b_rises: bool| {
            let m = [mv("B", b_rises, 0.0, 0.1)];
            single_input_levels(&xor.cells[0], "X", "A", path_rises, out_rises, &[], &m).unwrap()
        };
        assert_eq!(x(true, true, true), held(&[("B", false)]));
        assert_eq!(x(true, false, true), held(&[("B", true)]));
        assert_eq!(x(false, true, false), held(&[("B", true)]));
    }

    /// The error of `sc`'s deck: 737, naming the deck and `what`.
    fn fails(sc: &StageCase, l: &Library, what: &str) {
        let e = deck(sc, l).unwrap_err();
        assert_eq!(e.code, 737, "{e}");
        assert!(e.msg.contains(&sc.name) && e.msg.contains(what), "{e}");
    }

    #[test]
    fn every_bad_case_is_error_737() {
        let (l, s) = a21oi();
        let ok = a21oi_case(&l, &s);
        assert!(deck(&ok, &l).is_ok());
        fails(&StageCase { out_pin: "A2".into(), ..ok.clone() }, &l, "A2 is not an output");
        fails(&StageCase { out_pin: "Z".into(), ..ok.clone() }, &l, "Z is not an output");
        fails(&StageCase { path_pin: "Y".into(), ..ok.clone() }, &l, "path pin Y");
        fails(&StageCase { path_pin: "C1".into(), ..ok.clone() }, &l, "path pin C1");
        fails(&StageCase { constants: held(&[("B1", false), ("Y", true)]), ..ok.clone() }, &l, "side pin Y");
        fails(&StageCase { constants: held(&[("B1", false), ("A1", true)]), ..ok.clone() }, &l, "A1 named twice");
        fails(&StageCase { constants: held(&[("B1", false), ("A2", true)]), ..ok.clone() }, &l, "A2 named twice");
        fails(&StageCase { constants: vec![], ..ok.clone() }, &l, "input B1 is neither");
        // B1 high holds Y low whatever A1 does.
        fails(&StageCase { constants: held(&[("B1", true)]), ..ok.clone() }, &l, "A1 rise does not make Y fall");
        fails(&StageCase { out_rises: true, ..ok.clone() }, &l, "A1 rise does not make Y rise");
        // A2 falling: the path pin alone switches Y with A2 high, but A2 ends low and Y stays high.
        let falls = StageCase { moving: vec![mv("A2", false, -0.1, 0.08)], ..ok.clone() };
        fails(&falls, &l, "with A2 moving too, A1 does not make Y fall");
        for bad in [0.0, -0.01, f64::NAN, f64::INFINITY] {
            fails(&StageCase { calc_slew: bad, ..ok.clone() }, &l, "calc_slew");
            fails(&StageCase { calc_load: bad, ..ok.clone() }, &l, "calc_load");
            fails(&StageCase { spice_slew: bad, ..ok.clone() }, &l, "spice_slew");
            fails(&StageCase { spice_load: bad, ..ok.clone() }, &l, "spice_load");
            fails(&StageCase { moving: vec![mv("A2", true, 0.0, bad)], ..ok.clone() }, &l, "moving pin A2");
        }
        fails(&StageCase { moving: vec![mv("A2", true, f64::NAN, 0.1)], ..ok.clone() }, &l, "A2 has skew");
        // The subckt must have the Liberty pins as ports, and nothing else but the supplies.
        let short = subckt("a21oi_2", &["A1", "A2", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        fails(&StageCase { subckt: &short, ..ok.clone() }, &l, "pin B1 is no port");
        let extra = subckt("a21oi_2", &["A1", "A2", "B1", "C1", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        fails(&StageCase { subckt: &extra, ..ok.clone() }, &l, "port C1");
    }

    #[test]
    fn read_gives_each_copys_delay_in_ns() {
        let (l, s) = a21oi();
        let d = deck(&a21oi_case(&l, &s), &l).unwrap();
        let mut m: Measures = Measures::new();
        for (k, t_in, t_out) in [(0, 1.0e-9, 1.05e-9), (1, 1.0e-9, 1.06e-9), (2, 1.0e-9, 1.07e-9), (3, 1.0e-9, 0.98e-9)]
        {
            m.insert(format!("c{k}_in"), t_in);
            m.insert(format!("c{k}_out"), t_out);
        }
        let a = d.read(&m).unwrap();
        assert!(close(a.table, 0.05) && close(a.slew, 0.06) && close(a.load, 0.07), "{a:?}");
        assert!(close(a.mis.unwrap(), -0.02), "{a:?}");
        m.remove("c3_out");
        let e = d.read(&m).unwrap_err();
        assert!(e.code == 737 && e.msg.contains("c3_out") && e.msg.contains("stage.t.r.u1"), "{e}");
        m.insert("c3_out".into(), f64::NAN);
        assert_eq!(d.read(&m).unwrap_err().code, 737);
        // Without moving pins there is no copy 3 to read.
        let d = deck(
            &StageCase { moving: vec![], constants: held(&[("A2", true), ("B1", false)]), ..a21oi_case(&l, &s) },
            &l,
        )
        .unwrap();
        m.remove("c3_out");
        m.remove("c3_in");
        assert_eq!(d.read(&m).unwrap().mis, None);
    }
}
