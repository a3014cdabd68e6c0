//! Planted faults. Each is a defect a real characteriser could have; each must be caught by
//! a sign-off check as a value outside its tolerance on the arc it touches, never by a
//! simulator error. A fault is never a parameter of the production path: the checks apply it
//! as a transformation of what production is handed (the kit netlist, the scenario, the
//! variant) or of what it gives back (the Liberty model, the swing classification, the
//! calculator's arrivals), and tests/faults.rs proves each one changed what it claims to.

use crate::characterize::{Setup, Swing, Variant};
use crate::dc::{self, Transfer};
use crate::dcalc::calc::Arrivals;
use crate::dcalc::mode::Remedies;
use crate::deck::bench::Bench;
use crate::deck::{Deck, NLDM_TRAN, Terminal};
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Library, Pin, Thresholds, Timing, TimingSense};
use crate::logic::State;
use crate::measure::swing::misses;
use crate::run::Runner;
use crate::scenario::{PowerLaw, Scenario};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    /// cell_rise<->cell_fall and rise_transition<->fall_transition exchanged.
    SwapRiseFall,
    /// Pin capacitance written in fF where the library says pF (x1000).
    CapUnit,
    /// timing_sense flipped (negative_unate <-> positive_unate).
    WrongSense,
    /// One transistor's channel length doubled in the characterised netlist.
    LengthDoubled,
    /// Breakdown source from gate to source instead of gate to drain.
    BsourceGateSource,
    /// K of output high and output low exchanged.
    SwapK,
    /// p read as 2 instead of its table value.
    PAs2,
    /// The `when` and `sdf_cond` of the first two states of the first arc with several
    /// states exchanged (each condition now selects the other state's tables).
    SwapWhen,
    /// Every unconditioned group written as the element-wise minimum over its states.
    WorstAsMin,
    /// The tables of the first two output pins exchanged, group for group where related pin
    /// and sense agree (fa_1: COUT and SUM).
    SwapOutputs,
    /// The first conditioned group of a non-unate input written with the other state's sense
    /// (mux2i_1: S).
    OtherStateSense,
    /// Partial-swing classification: the DC levels (V) compared with the output thresholds
    /// as fractions of VDD (the x VDD forgotten), so every threshold sits at 1/VDD of its place.
    SwingThresholdsInVdd,
    /// Delay calculator: the libraries it is handed have lost every `when` (and `sdf_cond`),
    /// so the side inputs' case-analysis constants select no group: every state's group stays
    /// live and the worst (max) or best (min) state is taken instead of the one the constants
    /// select.
    WhenIgnoresCase,
    /// Delay calculator: earliest and latest arrivals exchanged in what it gives back.
    SwapMinMax,
    /// Characterisation decks: the input ramps of every NLDM deck last 0.8 times as long as
    /// the input transition asks (applied to the decks by `deck`, through
    /// `Runner::intercepted`).
    RampScaled,
    /// DC transfer: VIL and VIH exchanged in what the unity-gain search gives back (and the
    /// margins taken from them).
    DcSwapUnity,
    /// DC transfer: NML and NMH computed with VOL and VOH exchanged.
    DcMarginsSwappedLevels,
    /// DC transfer: the first arc state with a side input simulated with that input flipped,
    /// and its curve written for the true state (`dc_benches`, then `dc_transfers` restores the
    /// label).
    DcWrongState,
    /// DC transfer: the sweep stopped `SHORT_SWEEP` V short of the upper rail, so the level at
    /// the high input rail is read at VDD - 0.1 V (VOH of a positive-unate arc, VOL of a
    /// negative-unate one), and the margins taken from it.
    DcShortSweep,
    /// Delay calculator, accurate mode: the remedies it is handed keep the dead arcs' slews
    /// (`live_slews` off), so a held input's transition sets a slew again.
    DeadArcSlews,
    /// Path sign-off: a side input's constant applied to the wrong port: the first port of the
    /// case whose constant differs from the next port's gives its constant to that next port
    /// (a bus bit off by one), in the constants handed to the calculator.
    CaseWrongPort,
}

pub const ALL: [Fault; 21] = [
    Fault::SwapRiseFall,
    Fault::CapUnit,
    Fault::WrongSense,
    Fault::LengthDoubled,
    Fault::BsourceGateSource,
    Fault::SwapK,
    Fault::PAs2,
    Fault::SwapWhen,
    Fault::WorstAsMin,
    Fault::SwapOutputs,
    Fault::OtherStateSense,
    Fault::SwingThresholdsInVdd,
    Fault::WhenIgnoresCase,
    Fault::SwapMinMax,
    Fault::RampScaled,
    Fault::DcSwapUnity,
    Fault::DcMarginsSwappedLevels,
    Fault::DcWrongState,
    Fault::DcShortSweep,
    Fault::DeadArcSlews,
    Fault::CaseWrongPort,
];

/// How far short of the upper rail the sweep stops under `Fault::DcShortSweep`, V.
pub const SHORT_SWEEP: f64 = 0.1;

/// How long a ramp lasts under `Fault::RampScaled`, as a fraction of its true duration.
pub const RAMP_SCALE: f64 = 0.8;

/// The remedies as a faulty accurate mode would hand them to the calculator: under
/// `DeadArcSlews`, the dead arcs' slews kept.
pub fn remedies(f: Fault, r: &mut Remedies) {
    if f == Fault::DeadArcSlews {
        r.live_slews = false;
    }
}

/// Case-analysis constants as a faulty path check would hand them to the calculator: under
/// `CaseWrongPort`, the first port whose constant differs from the next port's gives it to
/// that port.
pub fn case(f: Fault, case: &mut [(String, bool)]) {
    if f != Fault::CaseWrongPort {
        return;
    }
    if let Some(k) = (0..case.len().saturating_sub(1)).find(|&k| case[k].1 != case[k + 1].1) {
        case[k + 1].1 = case[k].1;
    }
}

/// A deck as a faulty deck builder would hand it to ngspice. Under `RampScaled`, the NLDM
/// decks (told by their template's first line) get their `Vin_r`/`Vin_f` PWL ramps scaled to
/// `RAMP_SCALE` of their duration, the points after each ramp moved with its end; every
/// other deck, and every deck under another fault, is returned as it is.
pub fn deck(f: Fault, d: &Deck) -> Deck {
    let nldm = d.text.lines().next() == NLDM_TRAN.lines().next();
    if f != Fault::RampScaled || !nldm {
        return d.clone();
    }
    let lines: Vec<String> = d
        .text
        .lines()
        .map(|l| match l.split_whitespace().next() {
            Some("Vin_r" | "Vin_f") => scaled_pwl(l).unwrap_or_else(|| l.to_string()),
            _ => l.to_string(),
        })
        .collect();
    Deck { name: d.name.clone(), text: lines.join("\n") + "\n" }
}

/// `V.. a b PWL(t v t v ...)` with every segment whose level changes lasting RAMP_SCALE as
/// long (times in ns with an `n` suffix, as the deck builder writes them).
fn scaled_pwl(line: &str) -> Option<String> {
    let (head, rest) = line.split_once("PWL(")?;
    let (body, tail) = rest.split_once(')')?;
    let tok: Vec<&str> = body.split_whitespace().collect();
    let time = |t: &str| t.strip_suffix('n').unwrap_or(t).parse::<f64>().ok();
    let mut pts = Vec::new();
    for p in tok.chunks(2) {
        pts.push((time(p[0])?, *p.get(1)?));
    }
    let mut out = vec![pts[0]];
    let mut shift = 0.0;
    for w in pts.windows(2) {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        if v0 != v1 {
            shift -= (1.0 - RAMP_SCALE) * (t1 - t0);
        }
        out.push((t1 + shift, v1));
    }
    let body: Vec<String> = out.iter().map(|(t, v)| format!("{}n {v}", (t * 1e6).round() / 1e6)).collect();
    Some(format!("{head}PWL({}){tail}", body.join(" ")))
}

/// The scenario as a faulty table reader would hand it on (K swapped, p read as 2); any
/// other fault hands it on unchanged.
pub fn scenario(f: Fault, sc: &Scenario) -> Scenario {
    let mut s = sc.clone();
    match f {
        Fault::SwapK => std::mem::swap(&mut s.oh.k, &mut s.ol.k),
        Fault::PAs2 => {
            s.oh = PowerLaw { p: 2.0, ..s.oh };
            s.ol = PowerLaw { p: 2.0, ..s.ol };
        }
        _ => {}
    }
    s
}

/// The device whose length `Fault::LengthDoubled` doubles: the first of the netlist as read
/// (X0, an NMOS, in inv_2).
pub fn doubled_device(setup: &Setup) -> Option<String> {
    setup.base.devices.first().map(|d| d.name.clone())
}

/// The setup as a faulty kit reader would hand it on: under `LengthDoubled` the first
/// device's `l` doubled (with models pruned for the new size); otherwise a copy.
pub fn setup(f: Fault, s: &Setup, runner: &Runner) -> Result<Setup> {
    let mut base = s.base.clone();
    if let (Fault::LengthDoubled, Some(name)) = (f, doubled_device(s)) {
        if let Some(d) = base.devices.iter_mut().find(|d| d.name == name) {
            for (k, v) in d.params.iter_mut() {
                if k == "l" {
                    let (num, unit) = v.split_at(v.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(v.len()));
                    *v = format!("{}{unit}", num.parse::<f64>().map(|x| 2.0 * x).unwrap_or(f64::NAN));
                }
            }
        }
    }
    s.with_netlist(runner, base)
}

/// The variant as a faulty placement simulates it: under `BsourceGateSource` the source goes
/// from the gate to the other channel terminal (the variant's name then says `_gs`; the checks
/// hold it to what the gate-drain variant must give). Under any other fault, unchanged.
pub fn variant(f: Fault, v: &Variant) -> Variant {
    match f {
        Fault::BsourceGateSource => v.clone().at(Terminal::Source),
        _ => v.clone(),
    }
}

/// The partial-swing classification as a faulty classifier gives it: under
/// `SwingThresholdsInVdd` each state's misses taken again against the thresholds as
/// fractions of 1 V instead of VDD. Under any other fault, unchanged.
pub fn swings(f: Fault, swings: &mut [Swing], th: &Thresholds) {
    if f == Fault::SwingThresholdsInVdd {
        for s in swings {
            s.misses = misses(s.dc, th, 1.0);
        }
    }
}

/// The calculator's arrivals as a faulty propagation gives them back: under `SwapMinMax` the
/// earliest and latest exchanged. Under any other fault, unchanged.
pub fn arrivals(f: Fault, a: &mut Arrivals) {
    if f == Fault::SwapMinMax {
        a.at.swap(0, 1);
    }
}

/// The benches the DC rounds are handed under `DcWrongState`: the first state with a side input
/// simulated with its first side input at the other level. Under any other fault, unchanged.
pub fn dc_benches(f: Fault, benches: &[Bench]) -> Vec<Bench> {
    let mut b = benches.to_vec();
    if f == Fault::DcWrongState {
        if let Some(first) = b.iter_mut().find(|b| !b.state.side.is_empty()) {
            first.state.side[0].1 = !first.state.side[0].1;
        }
    }
    b
}

/// The transfers as a faulty DC stage gives them back, for the states `states` (in the order the
/// benches were built: `DcWrongState` writes each curve under its true state).
pub fn dc_transfers(f: Fault, transfers: &mut [Transfer], states: &[State]) -> Result<()> {
    for (t, s) in transfers.iter_mut().zip(states) {
        match f {
            Fault::DcWrongState => t.state = s.clone(),
            Fault::DcSwapUnity => {
                (t.vil, t.vih) = (t.vih, t.vil);
                (t.nml, t.nmh) = dc::margins(t.vol, t.voh, t.vil, t.vih);
            }
            Fault::DcMarginsSwappedLevels => (t.nml, t.nmh) = dc::margins(t.voh, t.vol, t.vil, t.vih),
            Fault::DcShortSweep => {
                let end = t.vdd - SHORT_SWEEP;
                t.curve.retain(|p| p.0 <= end);
                (t.vol, t.voh) = dc::levels(&t.curve, t.state.sense)?;
                (t.nml, t.nmh) = dc::margins(t.vol, t.voh, t.vil, t.vih);
            }
            _ => {}
        }
    }
    Ok(())
}

/// The written library as a faulty writer would produce it.
pub fn liberty(f: Option<Fault>, lib: &mut Library) {
    for cell in &mut lib.cells {
        match f {
            Some(Fault::SwapWhen) => swap_when(cell),
            Some(Fault::WorstAsMin) => worst_as_min(cell),
            Some(Fault::SwapOutputs) => swap_outputs(cell),
            Some(Fault::OtherStateSense) => other_state_sense(cell),
            Some(Fault::WhenIgnoresCase) => {
                for t in cell.pins.iter_mut().flat_map(|p| p.timing.iter_mut()) {
                    (t.when, t.sdf_cond) = (None, None);
                }
            }
            _ => {}
        }
        for pin in &mut cell.pins {
            if f == Some(Fault::CapUnit) {
                for c in [&mut pin.capacitance, &mut pin.rise_capacitance, &mut pin.fall_capacitance] {
                    *c = c.map(|x| x * 1000.0);
                }
            }
            for t in &mut pin.timing {
                match f {
                    Some(Fault::SwapRiseFall) => {
                        std::mem::swap(&mut t.cell_rise, &mut t.cell_fall);
                        std::mem::swap(&mut t.rise_transition, &mut t.fall_transition);
                    }
                    Some(Fault::WrongSense) => {
                        t.timing_sense = match t.timing_sense {
                            TimingSense::NegativeUnate => TimingSense::PositiveUnate,
                            TimingSense::PositiveUnate => TimingSense::NegativeUnate,
                            s => s,
                        }
                    }
                    _ => {}
                }
            }
        }
    }
}

/// Groups of `pin` with `related_pin` and `sense` that carry a `when`.
fn conditioned(pin: &Pin, related_pin: &str, sense: TimingSense) -> Vec<usize> {
    (0..pin.timing.len())
        .filter(|&k| {
            let t = &pin.timing[k];
            t.related_pin == related_pin && t.timing_sense == sense && t.when.is_some()
        })
        .collect()
}

fn swap_when(cell: &mut Cell) {
    for pin in &mut cell.pins {
        for k in 0..pin.timing.len() {
            let (rp, s) = (pin.timing[k].related_pin.clone(), pin.timing[k].timing_sense);
            if let [a, b, ..] = conditioned(pin, &rp, s)[..] {
                let (wa, sa) = (pin.timing[a].when.take(), pin.timing[a].sdf_cond.take());
                pin.timing[a].when = pin.timing[b].when.replace(wa.unwrap_or_default());
                pin.timing[a].sdf_cond = std::mem::replace(&mut pin.timing[b].sdf_cond, sa);
                return;
            }
        }
    }
}

fn worst_as_min(cell: &mut Cell) {
    for pin in &mut cell.pins {
        for k in 0..pin.timing.len() {
            let t = &pin.timing[k];
            let states = conditioned(pin, &t.related_pin, t.timing_sense);
            if t.when.is_some() || states.is_empty() {
                continue;
            }
            let min = |f: fn(&Timing) -> &Table| {
                let first = f(&pin.timing[states[0]]).clone();
                let values = first.values.map_with_location(|i, j, _| {
                    states.iter().map(|&s| f(&pin.timing[s]).values[(i, j)]).fold(f64::INFINITY, f64::min)
                });
                Table { values, ..first }
            };
            let (cr, cf, rt, ft) = (
                min(|t| &t.cell_rise),
                min(|t| &t.cell_fall),
                min(|t| &t.rise_transition),
                min(|t| &t.fall_transition),
            );
            let t = &mut pin.timing[k];
            (t.cell_rise, t.cell_fall, t.rise_transition, t.fall_transition) = (cr, cf, rt, ft);
        }
    }
}

fn swap_outputs(cell: &mut Cell) {
    let outs: Vec<usize> = (0..cell.pins.len()).filter(|&k| !cell.pins[k].timing.is_empty()).collect();
    let [a, b, ..] = outs[..] else { return };
    let (mut pa, mut pb) = (cell.pins[a].timing.clone(), cell.pins[b].timing.clone());
    for ta in pa.iter_mut().filter(|t| t.when.is_none()) {
        if let Some(tb) = pb
            .iter_mut()
            .find(|t| t.when.is_none() && t.related_pin == ta.related_pin && t.timing_sense == ta.timing_sense)
        {
            std::mem::swap(&mut ta.cell_rise, &mut tb.cell_rise);
            std::mem::swap(&mut ta.cell_fall, &mut tb.cell_fall);
            std::mem::swap(&mut ta.rise_transition, &mut tb.rise_transition);
            std::mem::swap(&mut ta.fall_transition, &mut tb.fall_transition);
        }
    }
    (cell.pins[a].timing, cell.pins[b].timing) = (pa, pb);
}

fn other_state_sense(cell: &mut Cell) {
    for pin in &mut cell.pins {
        let non_unate = |rp: &str| {
            let mut s = pin.timing.iter().filter(|t| t.related_pin == rp).map(|t| t.timing_sense).collect::<Vec<_>>();
            s.dedup();
            s.len() > 1
        };
        if let Some(k) =
            (0..pin.timing.len()).find(|&k| pin.timing[k].when.is_some() && non_unate(&pin.timing[k].related_pin))
        {
            let t = &mut pin.timing[k];
            t.timing_sense = match t.timing_sense {
                TimingSense::NegativeUnate => TimingSense::PositiveUnate,
                _ => TimingSense::NegativeUnate,
            };
            return;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ramp_scaled_edits_only_the_input_ramps_of_nldm_decks() {
        let head = NLDM_TRAN.lines().next().unwrap();
        let text = format!(
            "{head}\nVpwr vpwr 0 1.8\nVin_r in_r 0 PWL(0 0 0.05n 0 0.55n 1.8)\nVin_f in_f 0 PWL(0 1.8 0.05n 1.8 0.3n 0)\n\
             Vx x 0 PWL(0 0 1n 1.8)\n.end\n"
        );
        let d = Deck { name: "n".into(), text };
        let f = deck(Fault::RampScaled, &d);
        assert!(f.text.contains("Vin_r in_r 0 PWL(0n 0 0.05n 0 0.45n 1.8)\n"), "{}", f.text);
        assert!(f.text.contains("Vin_f in_f 0 PWL(0n 1.8 0.05n 1.8 0.25n 0)\n"), "{}", f.text);
        assert!(f.text.contains("Vx x 0 PWL(0 0 1n 1.8)\n") && f.text.ends_with(".end\n"));
        assert_eq!(deck(Fault::SwapRiseFall, &d), d);
        let other = Deck { name: "o".into(), text: d.text.replacen(head, "* another deck", 1) };
        assert_eq!(deck(Fault::RampScaled, &other), other);
        // points after a ramp move with its end
        assert_eq!(
            scaled_pwl("V a 0 PWL(0 0 1n 0 2n 1 5n 1 6n 0)").unwrap(),
            "V a 0 PWL(0n 0 1n 0 1.8n 1 4.8n 1 5.6n 0)"
        );
    }
}
