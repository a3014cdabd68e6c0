//! Sign-off checks that compare what meltcalc wrote with an independent measurement.
//! Each returns Figures (value, bound); a planted fault must push a value past its bound.

use super::bound::{self, KIT_MEDIAN, PIN_CAP, SENSE, Side};
use super::figure::Figure;
use crate::deck::bench::Bench;
use crate::deck::stimulus::{Stimulus, TMAX_NS};
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Timing, TimingSense};
use crate::measure::pincap;
use crate::run::{Measures, Runner};

pub const CLASSES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub fn class_table<'t>(t: &'t Timing, class: &str) -> &'t Table {
    match class {
        "cell_rise" => &t.cell_rise,
        "cell_fall" => &t.cell_fall,
        "rise_transition" => &t.rise_transition,
        _ => &t.fall_transition,
    }
}

/// The group a state's bench measures: same related_pin and sense, and its `when` (the
/// unconditioned worst group for a state without side inputs).
pub fn state_timing<'c>(cell: &'c Cell, b: &Bench) -> Result<&'c Timing> {
    let st = &b.state;
    let when = st.when();
    cell.group(&st.pin, &st.related_pin, st.sense, when.as_deref()).ok_or_else(|| {
        err!(
            710,
            "cell {}: no {} group {} -> {} when {:?}",
            cell.name,
            st.sense.liberty(),
            st.related_pin,
            st.pin,
            when
        )
    })
}

/// Ours against the kit's shipped tables on the kit's grid, per class pooled over every kit
/// group of the cell: each kit group (output, related_pin, sense) against our unconditioned
/// (worst) group of the same output, related_pin and sense. Per class the signed errors (%)
/// and the median |error| as a figure.
pub fn vs_kit(kit: &Cell, ours: &Cell, tag: &str) -> Result<Vec<(Figure, Vec<f64>)>> {
    let mut pairs = Vec::new();
    for kp in &kit.pins {
        for k in &kp.timing {
            let o = ours.group(&kp.name, &k.related_pin, k.timing_sense, None).ok_or_else(|| {
                err!(710, "cell {}: no {} group {} -> {}", ours.name, k.timing_sense.liberty(), k.related_pin, kp.name)
            })?;
            pairs.push((k, o));
        }
    }
    let mut out = Vec::new();
    for class in CLASSES {
        let mut errs = Vec::new();
        let mut vals = Vec::new();
        for (k, o) in &pairs {
            let (kt, ot) = (class_table(k, class), class_table(o, class));
            // Compare on the kit's points only, which our (possibly refined) grid must contain.
            let on = |ax: &[f64], x: f64| ax.contains(&x);
            if !kt.index_1.iter().all(|x| on(&ot.index_1, *x)) || !kt.index_2.iter().all(|x| on(&ot.index_2, *x)) {
                return Err(err!(711, "{class}: our grid does not contain the kit's points"));
            }
            for (i, x1) in kt.index_1.iter().enumerate() {
                for (j, x2) in kt.index_2.iter().enumerate() {
                    let (kv, ov) = (kt.values[(i, j)], ot.lookup(*x1, *x2));
                    errs.push(100.0 * (ov - kv) / kv);
                    vals.push((ov, kv));
                }
            }
        }
        let fig = KIT_MEDIAN.median_figure(
            format!("kit.{tag}.{class}"),
            &vals,
            format!("ours against the kit's tables, {} groups", pairs.len()),
        );
        out.push((fig, errs));
    }
    Ok(out)
}

/// Text histogram of signed errors (%).
pub fn histogram(errs: &[f64]) -> String {
    let edges = [-50.0, -25.0, -10.0, -5.0, 0.0, 5.0, 10.0, 25.0, 50.0];
    let mut s = String::new();
    let mut lo = f64::NEG_INFINITY;
    for hi in edges.iter().copied().chain([f64::INFINITY]) {
        let n = errs.iter().filter(|e| **e >= lo && **e < hi).count();
        let label = match (lo.is_finite(), hi.is_finite()) {
            (false, _) => format!("< {hi}%"),
            (_, false) => format!(">= {lo}%"),
            _ => format!("[{lo}, {hi})%"),
        };
        s += &format!("{label:>14} | {:<3} {}\n", n, "#".repeat(n));
        lo = hi;
    }
    s
}

/// The second pin-capacitance measurement: grid point (1, 1) of the kit's grid, away from the
/// middle point the written value came from.
fn second_cap_deck(b: &Bench, grid: (&[f64], &[f64])) -> Result<crate::deck::Deck> {
    b.pin_cap(&Stimulus::new(grid.0[1], grid.1[1], &b.th, TMAX_NS))
}

/// Written rise/fall capacitance (as read back, pF) against ngspice at grid point (1, 1).
pub fn pin_cap(runner: &Runner, b: &Bench, grid: (&[f64], &[f64]), written: (f64, f64), tag: &str) -> Result<Figure> {
    let c = pincap::pin_cap(&runner.run(&second_cap_deck(b, grid)?)?, b.vdd)?;
    let name = format!("pin_cap.{tag}.{}", b.state.related_pin);
    Ok(bound::worst([
        PIN_CAP.figure(&name, written.0, c.rise_capacitance, "rise: written vs ngspice"),
        PIN_CAP.figure(&name, written.1, c.fall_capacitance, "fall: written vs ngspice"),
    ])
    .expect("two figures"))
}

/// Every input pin's written capacitances against a second measurement: each state of the
/// pin at grid point (1, 1) of the kit's grid (the written value came from the middle point),
/// the largest over the states for rise and for fall, and their mean for `capacitance`.
pub fn pin_caps(
    runner: &Runner,
    setup: &crate::characterize::Setup,
    benches: &[Bench],
    cell: &Cell,
    tag: &str,
) -> Result<Vec<Figure>> {
    let mut decks = Vec::new();
    for b in benches {
        let (i1, i2) = crate::characterize::kit_grid(setup, &b.state.pin)?;
        decks.push(second_cap_deck(b, (&i1, &i2))?);
    }
    let res = runner.run_all(&decks)?;
    let mut figs = Vec::new();
    for p in cell.pins.iter().filter(|p| p.direction == crate::liberty::model::Direction::Input) {
        let mut m = (f64::NEG_INFINITY, f64::NEG_INFINITY);
        for ((b, r), d) in benches.iter().zip(&res).zip(&decks) {
            if b.state.related_pin == p.name {
                let c = pincap::pin_cap(r, b.vdd).map_err(|e| d.blame(e))?;
                m = (m.0.max(c.rise_capacitance), m.1.max(c.fall_capacitance));
            }
        }
        let name = format!("pin_cap.{tag}.{}", p.name);
        let w = |v: Option<f64>, what: &str| v.ok_or_else(|| err!(717, "cell {} pin {}: no {what}", cell.name, p.name));
        figs.push(
            bound::worst([
                PIN_CAP.figure(&name, w(p.rise_capacitance, "rise_capacitance")?, m.0, "rise_capacitance vs ngspice"),
                PIN_CAP.figure(&name, w(p.fall_capacitance, "fall_capacitance")?, m.1, "fall_capacitance vs ngspice"),
                PIN_CAP.figure(
                    &name,
                    w(p.capacitance, "capacitance")?,
                    0.5 * (m.0 + m.1),
                    "capacitance vs ngspice mean",
                ),
            ])
            .expect("three figures"),
        );
    }
    Ok(figs)
}

/// Sense from the simulated direction: with the side inputs in the state, the DC output level
/// with the input at each rail; a positive_unate sense predicts that the output rises with the
/// input, negative_unate that it falls. The figure is `bound::SENSE` in its one-sided form on
/// sign(sense) * (V(in = VDD) - V(in = 0)), which must lie above 0 V: a partial-swing variant
/// is judged like a full-swing one, and a wrong sense lies past by the whole swing.
pub fn sense(runner: &Runner, b: &Bench, sense: TimingSense, tag: &str) -> Result<Figure> {
    let m = runner.run(&b.dc_transfer(crate::characterize::DC_STEP)?)?;
    let (lo, hi) = (get(&m, "v_out_lo_in")?, get(&m, "v_out_hi_in")?);
    let sign = match sense {
        TimingSense::NegativeUnate => -1.0,
        TimingSense::PositiveUnate => 1.0,
        TimingSense::NonUnate => return Err(err!(712, "non_unate arc has no single direction")),
    };
    Ok(SENSE.side_figure(
        format!("sense.{tag}.{}", b.arc_name()),
        sign * (hi - lo),
        0.0,
        Side::Above,
        format!(
            "{} predicts the output {} with the input; ngspice gives {lo:.4} V with the input low, {hi:.4} V high; \
             signed change",
            sense.liberty(),
            if sign > 0.0 { "rising" } else { "falling" }
        ),
    ))
}

pub(super) fn get(m: &Measures, k: &str) -> Result<f64> {
    m.get(k).copied().ok_or_else(|| err!(713, "measure {k} missing"))
}
