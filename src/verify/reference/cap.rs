//! Input pin capacitance by a second method that shares only the kit's netlist with
//! characterisation (`templates/ref_cap.sp`). Characterisation integrates the current of a
//! ramped input over each edge (transient, its own stimulus and measures); here a small-signal
//! AC analysis at DC bias points of the input gives C(V) = -Im(I) / (2 pi f V_ac), and the
//! charge between the two DC states is Q = integral of C dV from 0 to VDD, so C = Q / VDD. That
//! charge does not depend on the path between the states, so it equals the charge per edge
//! once characterisation's window has settled.
//!
//! A damaged variant's breakdown source on an input pin is not left out by the AC analysis on
//! its own: its small-signal current G (v_pin - v_out) has an imaginary part wherever the
//! output lags the input, proportional to f like a capacitor's (inv_2 P1: -0.000237 pF of
//! 0.00376, the same from 100 kHz to 10 MHz). Characterisation takes the source's whole
//! current out (a mirror of its expression), so this deck reads the source's AC current through
//! a 0 V source in series on the pin's side and takes it out too (`Sample::breakdown`).
//!
//! C(V) is smooth over most of the bias, but near a stage's switching point the Miller effect
//! makes it peak, and in a cell with stages in series (fa_1) a node with a gain of hundreds
//! turns it into spikes a few millivolts wide, some of them negative (fa_1 B with A=0, CIN=1:
//! down to -90 fF, negative over 3 mV, where the plain 5 mV grid misses 4 % of the charge). So the bias is sampled in two passes, one ngspice run each per
//! cell: a uniform grid of COARSE_STEPS intervals, then every pair of intervals where the
//! trapezoid differs from the one over the pair's ends by more than `bound::CAP_REFINE` of the state's
//! charge, and its neighbours, again in FINE_STEPS intervals (0.1 mV at 1.8 V). The integration
//! error is shown by integrating every other point against all (`RefCap::half`).
//!
//! The Runner reads `meas` commands of the control block like `.meas` lines
//! (`Deck::measures`), so one run covers every state of a cell, one AC analysis per bias
//! point on one copy of the cell: the full library's ~5 s load is paid once per pass.

use super::kit::{self, KitHeader};
use super::ports::{connections, level, node, supplies, without_level};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use crate::kit::cell::Subckt;
use crate::run::{Measures, Runner};
use crate::verify::bound::CAP_REFINE;

pub const TEMPLATE: &str = include_str!("../../../templates/ref_cap.sp");

/// Small-signal frequency, Hz: low enough that every driven node follows the input at every
/// bias (inv_2's capacitance agrees within 2e-5 from 1 kHz to 10 MHz; unloaded outputs keep
/// that margin: with a 17.5 fF load it moves by 4e-4 at 10 MHz and 3 % at 100 MHz), high enough
/// that a node held only by off devices keeps its charge, as it does over a transient edge
/// (fa_1's states differ by up to about 1 % at 1 kHz, where such nodes start to follow).
pub const FREQ_HZ: f64 = 1e6;

/// Intervals of the first, uniform pass over 0..VDD (5 mV at 1.8 V).
pub const COARSE_STEPS: usize = 360;

/// Intervals a refined pair of coarse intervals is split into (0.1 mV at 1.8 V: fa_1's
/// spikes then integrate within 3e-5 of a 0.05 mV split, measured).
pub const FINE_STEPS: usize = 100;

/// Farads to picofarads (the kit's capacitive_load_unit).
const PF: f64 = 1e12;

/// One state of an input: the pin measured and every other input at its level.
#[derive(Debug, Clone, PartialEq)]
pub struct CapState {
    pub pin: String,
    pub side: Vec<(String, bool)>,
}

impl CapState {
    /// `A` or `A (B=1 C=0)`.
    pub fn describe(&self) -> String {
        if self.side.is_empty() {
            return self.pin.clone();
        }
        let side: Vec<String> = self.side.iter().map(|(p, l)| format!("{p}={}", u8::from(*l))).collect();
        format!("{} ({})", self.pin, side.join(" "))
    }
}

/// A cell to measure: the kit's cell by name, or a copy of it defined in the deck (a damaged
/// variant as characterised: the device under test), with the states of its inputs.
#[derive(Debug, Clone)]
pub struct Dut {
    /// The kit's cell (its ports are read from the kit's netlist).
    pub cell: String,
    /// Its input pins (the Liberty's directions): each gets a source; every other port that is
    /// not a supply is an output, left unloaded on a node of its own.
    pub inputs: Vec<String>,
    /// A copy with its own name to define in the deck and measure instead of the kit's cell.
    pub copy: Option<Subckt>,
    /// Distinct states, in first-seen order.
    pub states: Vec<CapState>,
}

impl Dut {
    /// `states` may repeat (two outputs' arcs share an input state): each is measured once.
    pub fn new(
        cell: &str,
        inputs: &[String],
        copy: Option<Subckt>,
        states: impl IntoIterator<Item = CapState>,
    ) -> Result<Dut> {
        if let Some(c) = &copy {
            if c.name == cell {
                return Err(err!(772, "a copy of {cell} under the kit's own name cannot be told from the kit's cell"));
            }
        }
        let mut uniq: Vec<CapState> = Vec::new();
        for s in states {
            if !uniq.contains(&s) {
                uniq.push(s);
            }
        }
        Ok(Dut { cell: cell.to_string(), inputs: inputs.to_vec(), copy, states: uniq })
    }

    /// The subckt the deck instantiates.
    pub fn name(&self) -> &str {
        self.copy.as_ref().map_or(&self.cell, |c| &c.name)
    }
}

/// One bias point of one state, pF: the capacitance and the part of the input's AC current
/// that its breakdown sources carried (taken out of `c`; 0 without one).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub v: f64,
    pub c: f64,
    pub breakdown: f64,
}

/// One state's capacitance by this method.
#[derive(Debug, Clone, PartialEq)]
pub struct RefCap {
    pub state: CapState,
    /// Q / VDD over every bias point, pF.
    pub capacitance: f64,
    /// The same over every other bias point, pF: its distance from `capacitance` bounds the
    /// integration error.
    pub half: f64,
    /// Bias points in all, and how many of them the refinement added.
    pub points: usize,
    pub refined: usize,
    /// What the breakdown sources on the pin added to the input's AC current, as a capacitance
    /// over 0..VDD (pF; taken out of `capacitance`).
    pub breakdown: f64,
}

impl RefCap {
    /// |half - all| / |all|.
    pub fn integration_error(&self) -> f64 {
        ((self.half - self.capacitance) / self.capacitance).abs()
    }
}

/// Trapezoid integral of samples (bias V, C) sorted by bias.
pub fn trapezoid(s: &[(f64, f64)]) -> f64 {
    s.windows(2).map(|w| (w[1].0 - w[0].0) * 0.5 * (w[0].1 + w[1].1)).sum()
}

/// Every other sample, the last always kept (both integrals span the same bias).
pub fn every_other(s: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut h: Vec<(f64, f64)> = s.iter().step_by(2).copied().collect();
    if s.len() % 2 == 0 {
        h.extend(s.last().copied());
    }
    h
}

/// The first pass's biases: COARSE_STEPS uniform intervals over 0..vdd.
pub fn coarse_biases(vdd: f64) -> Vec<f64> {
    (0..=COARSE_STEPS).map(|k| vdd * k as f64 / COARSE_STEPS as f64).collect()
}

/// The second pass's biases for one state from its coarse samples (uniform, an even number of
/// intervals): each pair of intervals whose trapezoid with its middle point differs from the
/// one over its ends by more than `bound::CAP_REFINE` allows of the whole charge, and the pairs
/// beside it,
/// split into FINE_STEPS intervals (the coarse points left out).
pub fn refine(coarse: &[(f64, f64)]) -> Vec<f64> {
    let pairs = coarse.len().saturating_sub(1) / 2;
    let q = trapezoid(coarse).abs();
    let mut hot = vec![false; pairs];
    for m in 0..pairs {
        let [a, b, c] = [coarse[2 * m], coarse[2 * m + 1], coarse[2 * m + 2]];
        let with = trapezoid(&[a, b, c]);
        let without = trapezoid(&[a, c]);
        // A NaN marks its pair too.
        let smooth = (with - without).abs() <= CAP_REFINE.allowed(q);
        if !smooth {
            hot[m.saturating_sub(1)..(m + 2).min(pairs)].fill(true);
        }
    }
    let mut out = Vec::new();
    for (m, _) in hot.iter().enumerate().filter(|(_, h)| **h) {
        let (v0, v1) = (coarse[2 * m].0, coarse[2 * m + 2].0);
        for j in (1..FINE_STEPS).filter(|j| 2 * j != FINE_STEPS) {
            out.push(v0 + (v1 - v0) * j as f64 / FINE_STEPS as f64);
        }
    }
    out
}

/// C(V) of samples, as (bias, C).
fn curve(s: &[Sample]) -> Vec<(f64, f64)> {
    s.iter().map(|x| (x.v, x.c)).collect()
}

/// Plain decimal, up to 9 decimals (0.1 mV biases are exact to 1e-9 V).
fn num(x: f64) -> String {
    let s = format!("{x:.9}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" || s == "-0" { "0".into() } else { s.to_string() }
}

/// One cell's deck builder: its ports, inputs and supplies as the kit gives them.
pub struct Bench<'a> {
    pub dut: &'a Dut,
    pub header: &'a KitHeader,
    pub models: String,
    pub cells: String,
    /// The kit subckt's ports, in order.
    pub ports: Vec<String>,
    /// The inputs, in port order.
    pub inputs: Vec<String>,
    /// The copy's breakdown sources on an input pin: (pin, top-level node that reads the
    /// source's current leaving the pin).
    pub sensed: Vec<(String, String)>,
    /// The copy as the deck defines it.
    pub copy_text: Option<String>,
}

impl<'a> Bench<'a> {
    /// Checks that every input is a port and no supply, and that every state measures an input
    /// and gives every other input a level.
    pub fn new(dut: &'a Dut, header: &'a KitHeader, kit: &Kit, netlist_text: &str) -> Result<Bench<'a>> {
        let ports = kit::subckt_ports(netlist_text, &dut.cell)?;
        if let Some(p) = dut.inputs.iter().find(|p| !ports.contains(p) || header.supply(p).is_some()) {
            return Err(err!(770, "{}: input {p} is not a signal port of the kit's netlist", dut.cell));
        }
        let inputs: Vec<String> = ports.iter().filter(|p| dut.inputs.contains(p)).cloned().collect();
        for s in &dut.states {
            let named = std::iter::once(&s.pin).chain(s.side.iter().map(|(q, _)| q));
            if let Some(p) = named.into_iter().find(|p| !inputs.contains(p)) {
                return Err(err!(770, "{} state {}: {p} is not an input", dut.cell, s.describe()));
            }
            if let Some(p) = without_level(&inputs, &s.pin, &s.side) {
                return Err(err!(770, "{} state {}: input {p} has no level", dut.cell, s.describe()));
            }
        }
        if dut.states.is_empty() {
            return Err(err!(770, "{}: no input state to measure", dut.cell));
        }
        let (copy_text, sensed) = match &dut.copy {
            Some(c) => {
                let (c, sensed) = sensed_copy(c, &inputs);
                (Some(c.to_spice().trim_end().to_string()), sensed)
            }
            None => (None, Vec::new()),
        };
        Ok(Bench {
            dut,
            header,
            models: kit::full_models(kit).display().to_string(),
            cells: kit::cells_spice(kit).display().to_string(),
            ports,
            inputs,
            sensed,
            copy_text,
        })
    }

    /// The nodes reading the breakdown currents that leave `pin`.
    fn sensed_on<'s>(&'s self, pin: &'s str) -> impl Iterator<Item = &'s String> + 's {
        self.sensed.iter().filter(move |(p, _)| p == pin).map(|(_, n)| n)
    }

    pub fn vdd(&self) -> f64 {
        self.header.nom_voltage
    }

    /// The control block: per point (state index, bias), the sources set for it, one AC
    /// analysis and `meas ac c_<k>`, Im of the measured input's current at FREQ_HZ.
    fn steps(&self, points: &[(usize, f64)]) -> String {
        let f = FREQ_HZ;
        let mut s = String::new();
        let mut last = None;
        for (k, (si, v)) in points.iter().enumerate() {
            let st = &self.dut.states[*si];
            s += "destroy all\n";
            if last != Some(*si) {
                for p in &self.inputs {
                    let dc = level(&st.side, p, *v, self.vdd());
                    let ac = u8::from(*p == st.pin);
                    s += &format!("alter vin_{n} dc = {}\nalter vin_{n} acmag = {ac}\n", num(dc), n = node(p));
                }
                last = Some(*si);
            } else {
                s += &format!("alter vin_{} dc = {}\n", node(&st.pin), num(*v));
            }
            s += &format!("ac lin 3 {} {}\n", num(0.5 * f), num(1.5 * f));
            s += &format!("meas ac c_{k} FIND vi(s_{}) AT={}\n", node(&st.pin), num(f));
            for (j, n) in self.sensed_on(&st.pin).enumerate() {
                s += &format!("meas ac b_{k}_{j} FIND vi({n}) AT={}\n", num(f));
            }
        }
        s.pop();
        s
    }

    /// The deck of `points` (state index, bias V), measured in this order.
    pub fn deck(&self, points: &[(usize, f64)], pass: &str) -> Result<Deck> {
        let supplies = supplies(&self.ports, self.header, num);
        let inputs: Vec<String> = self
            .inputs
            .iter()
            .map(|p| format!("Vin_{n} in_{n} 0 DC 0 AC 0\nHin_{n} s_{n} 0 Vin_{n} 1", n = node(p)))
            .collect();
        let mut saves: Vec<String> = self.inputs.iter().map(|p| format!("v(s_{})", node(p))).collect();
        saves.extend(self.sensed.iter().map(|(_, n)| format!("v({n})")));
        let copy =
            self.copy_text.clone().unwrap_or_else(|| "* the kit's own subckt, from the file included above".into());
        let vars = [
            ("dut", self.dut.name().to_string()),
            ("cell", self.dut.cell.clone()),
            ("freq", num(FREQ_HZ)),
            ("models", self.models.clone()),
            ("cells", self.cells.clone()),
            ("copy", copy),
            ("temp", num(self.header.nom_temperature)),
            ("supplies", supplies.join("\n")),
            ("inputs", inputs.join("\n")),
            ("conn", connections(&self.ports, self.header, &self.inputs, "nc")),
            ("saves", saves.join(" ")),
            ("steps", self.steps(points)),
        ];
        fill(&format!("{}.ref_cap.{pass}", self.dut.name()), TEMPLATE, &vars)
    }

    /// Each point's sample, grouped per state in point order. The input source's current is
    /// I(Vin) = -(capacitive + breakdown current leaving the pin); Im / (2 pi f) in pF.
    pub fn samples(&self, m: &Measures, points: &[(usize, f64)]) -> Result<Vec<Vec<Sample>>> {
        let to_pf = |k: &str| {
            let im = m.get(k).copied().unwrap_or(f64::NAN);
            let c = im / (2.0 * std::f64::consts::PI * FREQ_HZ) * PF;
            if c.is_finite() { Ok(c) } else { Err(err!(771, "{}: no finite Im(I) at {k}", self.dut.name())) }
        };
        let mut out = vec![Vec::new(); self.dut.states.len()];
        for (k, (si, v)) in points.iter().enumerate() {
            let total = -to_pf(&format!("c_{k}"))?;
            let mut breakdown = 0.0;
            for j in 0..self.sensed_on(&self.dut.states[*si].pin).count() {
                breakdown += to_pf(&format!("b_{k}_{j}"))?;
            }
            out[*si].push(Sample { v: *v, c: total - breakdown, breakdown });
        }
        Ok(out)
    }
}

/// The copy with a 0 V source in series with each B-source on an input pin, on the pin's side
/// (`Vref_<b> <pin> ref_<b>_n 0`, the source's terminal moved to `ref_<b>_n`), and a CCVS
/// putting that current (leaving the pin) on node `ref_<b>_i`. The source's expression, and so
/// its current, is unchanged. Returns the copy and (pin, top-level node) per sensed source.
fn sensed_copy(copy: &Subckt, inputs: &[String]) -> (Subckt, Vec<(String, String)>) {
    let mut c = copy.clone();
    let mut sensed = Vec::new();
    let mut extra = Vec::new();
    for l in &copy.extra {
        let t: Vec<&str> = l.splitn(4, char::is_whitespace).collect();
        let pin = match t[..] {
            [b, n1, n2, _] if b.starts_with(['B', 'b']) => {
                inputs.iter().find(|p| p.eq_ignore_ascii_case(n1) || p.eq_ignore_ascii_case(n2)).map(|p| (p, n1))
            }
            _ => None,
        };
        let Some((pin, n1)) = pin else {
            extra.push(l.clone());
            continue;
        };
        let b = t[0].to_ascii_lowercase();
        let (n, i) = (format!("ref_{b}_n"), format!("ref_{b}_i"));
        let (a, z) = if pin.eq_ignore_ascii_case(n1) { (n.as_str(), t[2]) } else { (t[1], n.as_str()) };
        extra.push(format!("Vref_{b} {pin} {n} 0"));
        extra.push(format!("{} {a} {z} {}", t[0], t[3]));
        extra.push(format!("Href_{b} {i} 0 Vref_{b} 1"));
        sensed.push((pin.clone(), format!("xdut.{i}")));
    }
    c.extra = extra;
    (c, sensed)
}

/// Every state of every cell measured: two rounds on the runner (the coarse decks, then the
/// refined ones of the states that need it), per cell one RefCap per state.
pub fn measure(runner: &Runner, kit: &Kit, duts: &[Dut]) -> Result<Vec<Vec<RefCap>>> {
    let header = KitHeader::read(kit)?;
    let p = kit::cells_spice(kit);
    let net = std::fs::read_to_string(&p).map_err(|e| err!(770, "{}: {e}", p.display()))?;
    let benches: Vec<Bench> = duts.iter().map(|d| Bench::new(d, &header, kit, &net)).collect::<Result<_>>()?;
    let coarse = coarse_biases(header.nom_voltage);
    let points: Vec<Vec<(usize, f64)>> = benches
        .iter()
        .map(|b| (0..b.dut.states.len()).flat_map(|s| coarse.iter().map(move |v| (s, *v))).collect())
        .collect();
    let decks: Vec<Deck> = benches.iter().zip(&points).map(|(b, p)| b.deck(p, "coarse")).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    let mut samples = Vec::new();
    for ((b, p), (m, d)) in benches.iter().zip(&points).zip(res.iter().zip(&decks)) {
        samples.push(b.samples(m, p).map_err(|e| d.blame(e))?);
    }
    let fine: Vec<Vec<(usize, f64)>> = samples
        .iter()
        .map(|per| {
            per.iter().enumerate().flat_map(|(s, c)| refine(&curve(c)).into_iter().map(move |v| (s, v))).collect()
        })
        .collect();
    let todo: Vec<usize> = (0..benches.len()).filter(|k| !fine[*k].is_empty()).collect();
    let decks: Vec<Deck> = todo.iter().map(|k| benches[*k].deck(&fine[*k], "fine")).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    for ((k, m), d) in todo.iter().zip(&res).zip(&decks) {
        let more = benches[*k].samples(m, &fine[*k]).map_err(|e| d.blame(e))?;
        for (s, extra) in samples[*k].iter_mut().zip(more) {
            s.extend(extra);
        }
    }
    let vdd = header.nom_voltage;
    Ok(benches
        .iter()
        .zip(samples)
        .map(|(b, per)| {
            b.dut
                .states
                .iter()
                .zip(per)
                .map(|(st, mut s)| {
                    s.sort_by(|a, b| a.v.total_cmp(&b.v));
                    let c = curve(&s);
                    let b: Vec<(f64, f64)> = s.iter().map(|x| (x.v, x.breakdown)).collect();
                    RefCap {
                        state: st.clone(),
                        capacitance: trapezoid(&c) / vdd,
                        half: trapezoid(&every_other(&c)) / vdd,
                        points: s.len(),
                        refined: s.len() - coarse.len(),
                        breakdown: trapezoid(&b) / vdd,
                    }
                })
                .collect()
        })
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::bound::{ARITH, PIN_CAP};

    fn header() -> KitHeader {
        let lib = "library (x) {\n  voltage_map(\"VPWR\", 1.8);\n  voltage_map(\"VGND\", 0.0);\n  \
                   voltage_map(\"VPB\", 1.8);\n  voltage_map(\"VNB\", 0.0);\n  \
                   input_threshold_pct_fall : 50.0;\n  input_threshold_pct_rise : 50.0;\n  nom_temperature : 25.0;\n  \
                   nom_voltage : 1.8;\n  output_threshold_pct_fall : 50.0;\n  output_threshold_pct_rise : 50.0;\n  \
                   slew_derate_from_library : 1.0;\n  slew_lower_threshold_pct_fall : 20.0;\n  \
                   slew_lower_threshold_pct_rise : 20.0;\n  slew_upper_threshold_pct_fall :  80.0;\n  \
                   slew_upper_threshold_pct_rise :  80.0;\n}\n";
        KitHeader::parse(lib).unwrap()
    }

    const NET: &str = ".subckt nokit__nand2 A B VGND VNB VPB VPWR Y\nX0 Y A n1 VNB nfet w=1 l=1\n.ends\n";

    fn kit() -> Kit {
        Kit { root: std::path::PathBuf::from("/nokit") }
    }

    fn st(pin: &str, side: &[(&str, bool)]) -> CapState {
        CapState { pin: pin.into(), side: side.iter().map(|(p, l)| (p.to_string(), *l)).collect() }
    }

    fn ab() -> Vec<String> {
        vec!["A".into(), "B".into()]
    }

    fn sampled(f: impl Fn(f64) -> f64, v: &[f64]) -> Vec<(f64, f64)> {
        v.iter().map(|x| (*x, f(*x))).collect()
    }

    #[test]
    fn trapezoid_and_every_other() {
        let v = coarse_biases(1.8);
        assert_eq!((v.len(), v[0], v[360]), (361, 0.0, 1.8));
        let flat = sampled(|_| 2.0, &v);
        let same = |got: f64, want: f64| ARITH.figure("cap.trapezoid", got, want, "").met();
        assert!(same(trapezoid(&flat), 3.6));
        assert!(same(trapezoid(&every_other(&flat)), 3.6));
        // An even count keeps the last point, so both integrals span the same bias.
        let four = [(0.0, 1.0), (1.0, 1.0), (2.0, 1.0), (3.0, 1.0)];
        assert_eq!(every_other(&four), [(0.0, 1.0), (2.0, 1.0), (3.0, 1.0)]);
        assert_eq!(trapezoid(&every_other(&four)), 3.0);
        // A straight line is exact with any points.
        let line = sampled(|x| 1.0 + x, &v);
        assert!(same(trapezoid(&line), 1.8 + 0.5 * 1.8 * 1.8));
        assert!(refine(&line).is_empty());
    }

    /// A smooth background with a narrow spike the coarse grid cannot resolve: the refinement
    /// finds it and the integral comes within `bound::CAP_REFINE` of the exact one, where the
    /// coarse grid alone misses it; half the points agree within `bound::PIN_CAP`, as the
    /// sign-off's own integration figure asks.
    #[test]
    fn refinement_resolves_a_narrow_spike() {
        let (x0, w, a) = (0.7712, 0.0004, 50.0);
        let c = |x: f64| 3.0 + 0.5 * x - a * w * w / ((x - x0).powi(2) + w * w);
        // Exact: 3 V * 1.8 + 0.25 * 1.8^2, minus the Lorentzian's a*w*(atan ...).
        let lor = a * w * (((1.8 - x0) / w).atan() - ((0.0 - x0) / w).atan());
        let exact = 3.0 * 1.8 + 0.25 * 1.8 * 1.8 - lor;
        let coarse = sampled(c, &coarse_biases(1.8));
        let plain = trapezoid(&coarse);
        let add = refine(&coarse);
        assert!(!add.is_empty() && add.len() < 10 * FINE_STEPS, "{} points", add.len());
        assert!(add.iter().any(|v| *v > x0 - w && *v < x0 + w), "a point inside the spike");
        let mut all = coarse.clone();
        all.extend(sampled(c, &add));
        all.sort_by(|a, b| a.0.total_cmp(&b.0));
        let fine = trapezoid(&all);
        let half = trapezoid(&every_other(&all));
        assert!(
            !CAP_REFINE.figure("cap.coarse", plain, exact, "").met(),
            "coarse alone should miss: {plain} vs {exact}"
        );
        assert!(CAP_REFINE.figure("cap.fine", fine, exact, "").met(), "{fine} vs {exact}");
        assert!(PIN_CAP.figure("cap.half", half, fine, "").met(), "{half} vs {fine}");
        // NaN never passes the refinement test unnoticed: it marks its pair.
        let mut bad = coarse.clone();
        bad[101].1 = f64::NAN;
        assert!(!refine(&bad).is_empty());
    }

    #[test]
    fn deck_drives_one_input_per_state_with_the_full_library_and_unloaded_outputs() {
        let (h, k) = (header(), kit());
        let states =
            [st("A", &[("B", true)]), st("B", &[("A", true)]), st("A", &[("B", true)])].into_iter().collect::<Vec<_>>();
        let dut = Dut::new("nokit__nand2", &ab(), None, states).unwrap();
        assert_eq!(dut.states.len(), 2, "repeated states are measured once");
        let b = Bench::new(&dut, &h, &k, NET).unwrap();
        assert_eq!(b.inputs, ["A", "B"]);
        let pts = [(0, 0.0), (0, 0.9), (1, 0.0), (1, 1.8)];
        let d = b.deck(&pts, "coarse").unwrap();
        let t = &d.text;
        assert!(t.contains(&format!(".lib \"{}\" tt\n", kit::full_models(&k).display())), "{t}");
        assert!(t.contains(&format!(".include \"{}\"\n", kit::cells_spice(&k).display())));
        assert!(t.contains("Xdut in_a in_b sup_vgnd sup_vnb sup_vpb sup_vpwr nc_y nokit__nand2\n"));
        assert!(t.contains("Vsup_vpwr sup_vpwr 0 1.8\n") && t.contains("Vsup_vgnd sup_vgnd 0 0\n"));
        assert!(t.contains(".temp 25\n"));
        // Outputs unloaded: no capacitor anywhere.
        assert!(!t.lines().any(|l| l.starts_with('C') || l.starts_with('c')));
        assert_eq!(d.measures(), ["c_0", "c_1", "c_2", "c_3"]);
        // One analysis per point, each after `destroy all`; the state's levels and AC source set
        // when the state changes.
        assert_eq!(t.matches("\nac lin 3 500000 1500000\n").count(), 4);
        assert_eq!(t.matches("destroy all\n").count(), 4);
        let second = "destroy all\nalter vin_a dc = 1.8\nalter vin_a acmag = 0\nalter vin_b dc = 0\n\
                      alter vin_b acmag = 1\nac lin 3 500000 1500000\nmeas ac c_2 FIND vi(s_b) AT=1000000\n";
        assert!(t.contains(second), "{t}");
        assert!(t.contains("destroy all\nalter vin_a dc = 0.9\nac lin"));
        assert!(t.contains("Hin_b s_b 0 Vin_b 1\n") && t.contains(".save v(s_a) v(s_b)\n"));
        // Im(I) of -2 pi f * 1 fF reads 1 fF.
        let mut m = Measures::new();
        for (k, _) in pts.iter().enumerate() {
            m.insert(format!("c_{k}"), -2.0 * std::f64::consts::PI * FREQ_HZ * 1e-15);
        }
        let s = b.samples(&m, &pts).unwrap();
        assert_eq!(s.len(), 2);
        let same = |got: f64, want: f64| ARITH.figure("cap.read", got, want, "").met();
        assert!(same(s[1][1].c, 0.001) && s[1][1].v == 1.8 && s[1][1].breakdown == 0.0);
        m.insert("c_3".into(), f64::NAN);
        assert_eq!(b.samples(&m, &pts).unwrap_err().code, 771);
        m.remove("c_3");
        assert_eq!(b.samples(&m, &pts).unwrap_err().code, 771);
    }

    #[test]
    fn a_damaged_copy_is_defined_and_bad_states_are_refused() {
        let (h, k) = (header(), kit());
        let mut copy = crate::kit::cell::read_subckt(NET, "nokit__nand2").unwrap();
        copy.name = "nokit__nand2__obd_p1_x0".into();
        copy.extra.push("Bobd_x0 A Y I={1e-6*V(A,Y)}".into());
        let dut = Dut::new("nokit__nand2", &ab(), Some(copy.clone()), [st("A", &[("B", true)])]).unwrap();
        let b = Bench::new(&dut, &h, &k, NET).unwrap();
        let d = b.deck(&[(0, 0.5)], "coarse").unwrap();
        let t = &d.text;
        assert!(t.contains(".subckt nokit__nand2__obd_p1_x0 A B VGND VNB VPB VPWR Y\n"));
        // The source's current read on the pin's side, its expression unchanged.
        let sensed = "Vref_bobd_x0 A ref_bobd_x0_n 0\nBobd_x0 ref_bobd_x0_n Y I={1e-6*V(A,Y)}\n\
                      Href_bobd_x0 ref_bobd_x0_i 0 Vref_bobd_x0 1\n";
        assert!(t.contains(sensed), "{t}");
        assert!(t.contains(" nc_y nokit__nand2__obd_p1_x0\n"));
        assert!(t.contains(".save v(s_a) v(s_b) v(xdut.ref_bobd_x0_i)\n"));
        assert_eq!(d.measures(), ["c_0", "b_0_0"]);
        // Total C 1 fF of which the source carried -0.2 fF: the capacitance is 1.2 fF.
        let w = 2.0 * std::f64::consts::PI * FREQ_HZ;
        let m: Measures = [("c_0".to_string(), -w * 1e-15), ("b_0_0".to_string(), -w * 0.2e-15)].into_iter().collect();
        let s = b.samples(&m, &[(0, 0.5)]).unwrap();
        let same = |got: f64, want: f64| ARITH.figure("cap.read", got, want, "").met();
        assert!(same(s[0][0].c, 0.0012) && same(s[0][0].breakdown, -0.0002), "{s:?}");
        // A source away from the inputs, or one whose other end is the pin, is read on the pin.
        let mut other = copy.clone();
        other.extra = vec!["Bobd_x1 n1 Y I={1}".into(), "Bobd_x2 n1 B I={2}".into()];
        let (c, sensed) = sensed_copy(&other, &ab());
        assert_eq!(c.extra[0], "Bobd_x1 n1 Y I={1}");
        assert_eq!(c.extra[2], "Bobd_x2 n1 ref_bobd_x2_n I={2}");
        assert_eq!(c.extra[1], "Vref_bobd_x2 B ref_bobd_x2_n 0");
        assert_eq!(sensed, [("B".to_string(), "xdut.ref_bobd_x2_i".to_string())]);
        copy.name = "nokit__nand2".into();
        assert_eq!(Dut::new("nokit__nand2", &ab(), Some(copy), []).unwrap_err().code, 772);
        let bad =
            |s: CapState| Bench::new(&Dut::new("nokit__nand2", &ab(), None, [s]).unwrap(), &h, &k, NET).err().unwrap();
        assert_eq!(bad(st("A", &[])).code, 770, "B has no level");
        assert_eq!(bad(st("A", &[("B", true), ("Z", true)])).code, 770, "no port Z");
        assert_eq!(bad(st("Y", &[("A", true), ("B", true)])).code, 770, "an output is no input");
        let supply = Dut::new("nokit__nand2", &["A".into(), "VPWR".into()], None, [st("A", &[("VPWR", true)])]);
        assert_eq!(Bench::new(&supply.unwrap(), &h, &k, NET).err().unwrap().code, 770, "a supply is no input");
        let none = Dut::new("nokit__nand2", &ab(), None, []).unwrap();
        assert_eq!(Bench::new(&none, &h, &k, NET).err().unwrap().code, 770);
        assert_eq!(Bench::new(&none, &h, &k, "").err().unwrap().code, 761);
    }
}
