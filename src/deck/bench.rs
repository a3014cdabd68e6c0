//! A cell on the bench for one arc: fills each template with the cell, its models, the
//! supply and the stimulus.

use super::stimulus::{self, Stimulus, fmt, ns};
use super::{
    BSOURCE_IV, DC_GAIN, DC_SWEEP, DC_TRANSFER, DC_ZOOM, Deck, IN_PATH_TRAN, NLDM_TRAN, OUTPUT_IV, PIN_CAP, SWING_TRAN,
    fill,
};
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::Thresholds;
use crate::liberty::model::TimingSense;
use crate::logic::State;
use crate::scenario::Scenario;
use std::path::PathBuf;

/// A breakdown source in the cell: its scenario and its (gate, other terminal) subckt nodes.
pub type Breakdown = (Scenario, String, String);

#[derive(Debug, Clone)]
pub struct Bench {
    pub cell: Subckt,
    pub models: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    /// The arc and its state: input, output, and every other input the function names at its level.
    pub state: State,
    /// The cell's other outputs: each on a node of its own, unloaded.
    pub other_outputs: Vec<String>,
    pub th: Thresholds,
    /// The breakdown source in `cell`, if any: scenario and (gate, drain) subckt nodes.
    pub breakdown: Option<Breakdown>,
}

impl Bench {
    /// Bench node of a cell port in the copy whose nodes end in `sfx` ("" for a deck with one
    /// copy): the arc's input on `in<sfx>`, its output on `out<sfx>`, a side input on the rail
    /// of its level, another output on `nc<sfx>_<pin>`, supplies and bodies on their rails.
    /// None for a port that would float (an input the state does not name).
    fn port_node(&self, port: &str, sfx: &str) -> Option<String> {
        Some(match port {
            p if p == self.state.related_pin => format!("in{sfx}"),
            p if p == self.state.pin => format!("out{sfx}"),
            "VPWR" | "VPB" => "vpwr".into(),
            "VGND" | "VNB" => "0".into(),
            p => match self.state.side.iter().find(|(s, _)| s == p) {
                Some((_, true)) => "vpwr".into(),
                Some((_, false)) => "0".into(),
                None if self.other_outputs.iter().any(|o| o == p) => format!("nc{sfx}_{}", p.to_ascii_lowercase()),
                None => return None,
            },
        })
    }

    /// Top-level name of a subckt node as seen from a one-copy bench (`Xdut` instance).
    pub fn node(&self, n: &str) -> String {
        match self.port_node(n, "") {
            Some(b) if self.cell.ports.iter().any(|p| p == n) => b,
            _ => format!("xdut.{}", n.to_ascii_lowercase()),
        }
    }

    fn connections(&self, sfx: &str) -> Result<String> {
        let nodes = self.cell.ports.iter().map(|p| {
            self.port_node(p, sfx).ok_or_else(|| {
                err!(214, "cell {}: port {p} has no bench connection in arc {}", self.cell.name, self.arc_name())
            })
        });
        Ok(nodes.collect::<Result<Vec<_>>>()?.join(" "))
    }

    /// `A.Y` or, with side inputs, `A.Y.B1_C0`: unique per arc state, used in deck names.
    pub fn arc_name(&self) -> String {
        let st = &self.state;
        let mut s = format!("{}.{}", st.related_pin, st.pin);
        if !st.side.is_empty() {
            s.push('.');
            s += &st.side.iter().map(|(p, v)| format!("{p}{}", u8::from(*v))).collect::<Vec<_>>().join("_");
        }
        s
    }

    fn common(&self) -> Result<Vec<(&'static str, String)>> {
        let side: Vec<String> = self.state.side.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect();
        Ok(vec![
            ("cell", self.cell.name.clone()),
            ("related_pin", self.state.related_pin.clone()),
            ("pin", self.state.pin.clone()),
            ("models", self.models.display().to_string()),
            ("temp", fmt(self.temp)),
            ("subckt", self.cell.to_spice()),
            ("vdd", fmt(self.vdd)),
            (
                "side",
                if side.is_empty() { "* no side inputs".into() } else { format!("* side inputs: {}", side.join(" ")) },
            ),
        ])
    }

    fn v(&self, pct: f64) -> String {
        fmt(self.vdd * pct / 100.0)
    }

    fn timed(&self, st: &Stimulus) -> Vec<(&'static str, String)> {
        let mut v = vec![("slew", fmt(st.slew_ns)), ("load", fmt(st.load_pf))];
        v.extend(stimulus::vars(st));
        v
    }

    /// One NLDM point: two copies of the cell, one per input edge, both edges at t_r0 = t_f0.
    pub fn nldm(&self, st: &Stimulus, tag: &str) -> Result<Deck> {
        let th = &self.th;
        let mut vars = self.common()?;
        vars.extend(self.timed(st));
        vars.extend([("conn_r", self.connections("_r")?), ("conn_f", self.connections("_f")?)]);
        vars.extend([
            ("v_in_rise", self.v(th.input_threshold_pct_rise)),
            ("v_in_fall", self.v(th.input_threshold_pct_fall)),
            ("v_out_rise", self.v(th.output_threshold_pct_rise)),
            ("v_out_fall", self.v(th.output_threshold_pct_fall)),
            ("v_lo_rise", self.v(th.slew_lower_threshold_pct_rise)),
            ("v_hi_rise", self.v(th.slew_upper_threshold_pct_rise)),
            ("v_lo_fall", self.v(th.slew_lower_threshold_pct_fall)),
            ("v_hi_fall", self.v(th.slew_upper_threshold_pct_fall)),
        ]);
        fill(&format!("{}.{}.nldm.{tag}", self.cell.name, self.arc_name()), NLDM_TRAN, &vars)
    }

    /// Current the breakdown source draws out of the input node, as an expression of bench
    /// nodes ("0" for a fresh cell or a source away from the pin).
    fn pin_leak(&self) -> String {
        let Some((sc, g, d)) = &self.breakdown else { return "0".into() };
        let e = sc.expr(&format!("V({},{})", self.node(g), self.node(d)));
        match (g == &self.state.related_pin, d == &self.state.related_pin) {
            (true, false) => e,
            (false, true) => format!("-{e}"),
            _ => "0".into(),
        }
    }

    pub fn pin_cap(&self, st: &Stimulus) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend(self.timed(st));
        vars.retain(|(k, _)| *k != "slew");
        vars.push(("leak", self.pin_leak()));
        vars.push(("t_end", ns(end(st))));
        fill(&format!("{}.{}.pin_cap", self.cell.name, self.arc_name()), PIN_CAP, &vars)
    }

    /// How far the output swings (`v_lo`, `v_hi`) on the sequential stimulus `st` (input
    /// rising, then falling): the lowest output after the edge that drives it low and the
    /// highest after the edge that drives it high, by the state's sense.
    pub fn swing(&self, st: &Stimulus) -> Result<Deck> {
        let after_rise = (ns(st.t_r0), ns(st.t_f0));
        let after_fall = (ns(st.t_f0), ns(end(st)));
        let (lo, hi) = match self.state.sense {
            TimingSense::NegativeUnate => (after_rise, after_fall),
            TimingSense::PositiveUnate => (after_fall, after_rise),
            TimingSense::NonUnate => return Err(err!(216, "arc {}: a non_unate state has no swing", self.arc_name())),
        };
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend(self.timed(st));
        vars.extend([
            ("sense", self.state.sense.liberty().to_string()),
            ("lo_from", lo.0),
            ("lo_to", lo.1),
            ("hi_from", hi.0),
            ("hi_to", hi.1),
        ]);
        fill(&format!("{}.{}.swing", self.cell.name, self.arc_name()), SWING_TRAN, &vars)
    }

    /// The cell as the middle stage of a path (`characterize::in_path`) on the sequential
    /// stimulus `st`: `driver` (a one-input, one-output cell of the kit, fresh) drives the arc's
    /// input through the 0 V source Vpin, a second copy of `driver` loads the arc's output, and
    /// `st`'s load loads that. Measures the delay-threshold crossings at the path's input and
    /// end after each edge, and the DC current the input pin draws with the input low and high.
    /// Error 217: `driver` is not one input and one output.
    pub fn in_path(&self, driver: &Subckt, st: &Stimulus) -> Result<Deck> {
        let th = &self.th;
        let io: Vec<&String> =
            driver.ports.iter().filter(|p| !matches!(p.as_str(), "VPWR" | "VPB" | "VGND" | "VNB")).collect();
        let [a, y] = io.as_slice() else {
            return Err(err!(217, "driver {}: ports {:?}: not one input and one output", driver.name, driver.ports));
        };
        let conn = |input: &str, output: &str| {
            driver
                .ports
                .iter()
                .map(|p| match p.as_str() {
                    "VPWR" | "VPB" => "vpwr",
                    "VGND" | "VNB" => "0",
                    p if p == a.as_str() => input,
                    p if p == y.as_str() => output,
                    _ => unreachable!("every driver port is a supply, its input or its output"),
                })
                .collect::<Vec<_>>()
                .join(" ")
        };
        // The end of the path after the input rises: through two inverting stages and the arc.
        let (after_rise, after_fall) = match self.state.sense {
            TimingSense::NegativeUnate => (th.output_threshold_pct_fall, th.output_threshold_pct_rise),
            TimingSense::PositiveUnate => (th.output_threshold_pct_rise, th.output_threshold_pct_fall),
            TimingSense::NonUnate => return Err(err!(216, "arc {}: a non_unate state has no path", self.arc_name())),
        };
        // The breakdown source's gate and drain as nodes of this deck (ports on the `_p` copy).
        let node = |n: &str| match self.port_node(n, "_p") {
            Some(b) if self.cell.ports.iter().any(|p| p == n) => b,
            _ => format!("xdut.{}", n.to_ascii_lowercase()),
        };
        let (t_lo, t_hi) = (ns(st.t_r0 / 2.0), ns(st.t_f0));
        let v_meas = match &self.breakdown {
            Some((_, g, d)) => [("g", g), ("d", d)]
                .iter()
                .flat_map(|(k, n)| {
                    // A terminal on ground (a side input held low) has no voltage to find.
                    match node(n).as_str() {
                        "0" => [format!(".meas tran v_{k}_lo param='0'"), format!(".meas tran v_{k}_hi param='0'")],
                        n => [
                            format!(".meas tran v_{k}_lo FIND v({n}) AT={t_lo}"),
                            format!(".meas tran v_{k}_hi FIND v({n}) AT={t_hi}"),
                        ],
                    }
                })
                .collect::<Vec<_>>()
                .join("\n"),
            None => "* no breakdown source".to_string(),
        };
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("_p")?));
        vars.extend(self.timed(st));
        vars.extend([
            ("v_meas", v_meas),
            ("driver", driver.name.clone()),
            ("driver_subckt", driver.to_spice()),
            ("drv_conn", conn("in", "drv")),
            ("ld_conn", conn("out_p", "far")),
            ("v_in_rise", self.v(th.input_threshold_pct_rise)),
            ("v_in_fall", self.v(th.input_threshold_pct_fall)),
            ("v_far_rise", self.v(after_rise)),
            ("v_far_fall", self.v(after_fall)),
            ("t_before_rise", t_lo),
            ("t_before_fall", t_hi),
        ]);
        let name = format!("{}.{}.in_path.{}_{}", self.cell.name, self.arc_name(), fmt(st.slew_ns), fmt(st.load_pf));
        fill(&name, IN_PATH_TRAN, &vars)
    }

    pub fn dc_transfer(&self, vstep: f64) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend([("vstep", fmt(vstep)), ("vend", fmt(self.vdd + vstep))]);
        fill(&format!("{}.{}.dc", self.cell.name, self.arc_name()), DC_TRANSFER, &vars)
    }

    /// The DC transfer curve swept up and then down in steps of `vstep` (`dc::sweep`): measures
    /// `up_<k>` and `dn_<k>`, the output with the input at k steps, k = 0..=`steps`.
    pub fn dc_sweep(&self, vstep: f64, steps: usize) -> Result<Deck> {
        let at = |k: usize| fmt(k as f64 * vstep);
        let lines = |p: &str| {
            (0..=steps).map(|k| format!("meas dc {p}_{k} FIND v(out) AT={}", at(k))).collect::<Vec<_>>().join("\n")
        };
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend([
            ("vstep", fmt(vstep)),
            ("vend", fmt((steps + 1) as f64 * vstep)),
            ("vbelow", fmt(-vstep)),
            ("up", lines("up")),
            ("down", lines("dn")),
        ]);
        fill(&format!("{}.{}.dc_sweep", self.cell.name, self.arc_name()), DC_SWEEP, &vars)
    }

    /// Finer sweeps of input intervals (`dc::refine`): interval j from `a` to `b` in `n` steps,
    /// measures `z<j>_<i>` at its inner points i = 1..n-1. `round` tells the rounds' decks apart.
    pub fn dc_zoom(&self, intervals: &[(f64, f64, usize)], round: usize) -> Result<Deck> {
        let mut sweeps = Vec::new();
        for (j, (a, b, n)) in intervals.iter().enumerate() {
            let step = (b - a) / *n as f64;
            sweeps.push(format!("dc Vin {} {} {}", fmt(*a), fmt(b + step), fmt(step)));
            for i in 1..*n {
                sweeps.push(format!("meas dc z{j}_{i} FIND v(out) AT={}", fmt(a + i as f64 * step)));
            }
        }
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.push(("sweeps", sweeps.join("\n")));
        fill(&format!("{}.{}.dc_zoom{round}", self.cell.name, self.arc_name()), DC_ZOOM, &vars)
    }

    /// dVout/dVin at each input voltage of `at` (`dc::unity`): measures `g_<k>`, the real part
    /// of the output of a unit AC input at `freq` Hz. `tag` tells the rounds' decks apart.
    pub fn dc_gain(&self, at: &[f64], freq: f64, tag: &str) -> Result<Deck> {
        let mut points = Vec::new();
        for (k, x) in at.iter().enumerate() {
            points.push("destroy all".to_string());
            points.push(format!("alter vin dc = {}", fmt(*x)));
            points.push(format!("ac lin 3 {} {}", fmt(0.5 * freq), fmt(1.5 * freq)));
            points.push(format!("meas ac g_{k} FIND vr(out) AT={}", fmt(freq)));
        }
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend([("freq", fmt(freq)), ("points", points.join("\n"))]);
        fill(&format!("{}.{}.dc_gain.{tag}", self.cell.name, self.arc_name()), DC_GAIN, &vars)
    }

    /// Current into the forced output (`i(Vout)`) at each voltage of `at`, input held at `vin`.
    pub fn output_iv(&self, vin: f64, vstep: f64, at: &[f64]) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.push(("conn", self.connections("")?));
        vars.extend([
            ("vin", fmt(vin)),
            ("vstep", fmt(vstep)),
            ("vend", fmt(self.vdd + vstep)),
            ("measures", find_lines("i(Vout)", "i_out", at)),
        ]);
        fill(&format!("{}.{}.iv_{}", self.cell.name, self.arc_name(), fmt(vin)), OUTPUT_IV, &vars)
    }
}

/// The last time a measure may use, ns: a little before tstop (FIND at tstop can fail).
fn end(st: &Stimulus) -> f64 {
    st.tstop - 0.01
}

/// `.meas dc <prefix>_<k> FIND <what> AT=<v>` for each voltage.
fn find_lines(what: &str, prefix: &str, at: &[f64]) -> String {
    at.iter().enumerate().map(|(k, v)| format!(".meas dc {prefix}_{k} FIND {what} AT={}\n", fmt(*v))).collect()
}

/// A B-source line (`Bname g d I={...}`, as a generated deck holds it) swept over V(g,d) with
/// the line copied as it stands; measures `i_<k>`, the current from g through the source to d,
/// at each of `at`.
pub fn bsource_iv(line: &str, at: &[f64]) -> Result<Deck> {
    let t: Vec<&str> = line.split_whitespace().collect();
    let (name, g, d) = match t[..] {
        [name, g, d, _, ..] if name.starts_with(['B', 'b']) && g != d => (name, g, d),
        _ => return Err(err!(215, "`{line}` is not a B-source line between two nodes")),
    };
    let vmax = at.iter().fold(0.0f64, |a, v| a.max(v.abs()));
    fill(
        &format!("bsource.{name}"),
        BSOURCE_IV,
        &[
            ("element", name.to_string()),
            ("g", g.to_string()),
            ("d", d.to_string()),
            ("bsource", line.to_string()),
            ("vmin", fmt(-vmax)),
            ("vmax", fmt(vmax)),
            ("vstep", "0.01".into()),
            ("measures", find_lines("i(Vd)", "i", at)),
        ],
    )
}
