//! Sign-off checks that compare what meltcalc wrote with an independent measurement.
//! Each returns Figures (value, bound); a planted fault must push a value past its bound.

use super::bound::{self, KIT_MEDIAN, PIN_CAP, SENSE, Side};
use super::figure::Figure;
use super::reference::cap::{self, CapState, Dut, RefCap};
use crate::characterize::{Setup, Variant};
use crate::deck::bench::Bench;
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Timing, TimingSense};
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

/// meltcalc's cell against the kit's shipped tables on the kit's grid, per class pooled over
/// every kit group of the cell: each kit group (output, related_pin, sense) against meltcalc's
/// unconditioned (worst) group of the same output, related_pin and sense. Per class the signed errors (%)
/// and the median |error| as a figure.
pub fn vs_kit(kit: &Cell, written: &Cell, tag: &str) -> Result<Vec<(Figure, Vec<f64>)>> {
    let mut pairs = Vec::new();
    for kp in &kit.pins {
        for k in &kp.timing {
            let o = written.group(&kp.name, &k.related_pin, k.timing_sense, None).ok_or_else(|| {
                err!(
                    710,
                    "cell {}: no {} group {} -> {}",
                    written.name,
                    k.timing_sense.liberty(),
                    k.related_pin,
                    kp.name
                )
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
            // Compare on the kit's points only, which meltcalc's (possibly refined) grid must contain.
            let on = |ax: &[f64], x: f64| ax.contains(&x);
            if !kt.index_1.iter().all(|x| on(&ot.index_1, *x)) || !kt.index_2.iter().all(|x| on(&ot.index_2, *x)) {
                return Err(err!(711, "{class}: meltcalc's grid does not contain the kit's points"));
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
            format!("meltcalc against the kit's tables, {} groups", pairs.len()),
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

/// The second method's capacitance (`reference::cap`) of every input state of each variant,
/// per variant one RefCap per distinct (input, side levels). A variant is simulated as
/// characterised (`characterize::variant_subckt`): a damaged copy is the device under test and
/// goes into the deck beside the kit's netlist. Every cell is one run per pass.
pub fn reference_caps(runner: &Runner, variants: &[(&Setup, &Variant)]) -> Result<Vec<Vec<RefCap>>> {
    let Some((first, _)) = variants.first() else { return Ok(Vec::new()) };
    let mut duts = Vec::new();
    for (setup, v) in variants {
        let (sub, _) = crate::characterize::variant_subckt(setup, v)?;
        let copy = (sub != setup.base).then_some(sub);
        let states = setup.states.iter().map(|s| CapState { pin: s.related_pin.clone(), side: s.side.clone() });
        duts.push(Dut::new(&setup.base.name, &setup.inputs(), copy, states)?);
    }
    cap::measure(runner, &first.kit, &duts)
}

/// A pin's reference: its state with the largest capacitance (the written one is the largest
/// over the pin's states too).
pub fn worst_state<'r>(refs: &'r [RefCap], pin: &str) -> Option<&'r RefCap> {
    refs.iter().filter(|r| r.state.pin == pin).max_by(|a, b| a.capacitance.total_cmp(&b.capacitance))
}

fn reference_of<'r>(refs: &'r [RefCap], pin: &str, tag: &str) -> Result<&'r RefCap> {
    worst_state(refs, pin).ok_or_else(|| err!(717, "{tag}: no reference capacitance of pin {pin}"))
}

/// Written rise/fall capacitance of `pin` (as read back, pF) against the second method.
pub fn pin_cap(refs: &[RefCap], pin: &str, written: (f64, f64), tag: &str) -> Result<Figure> {
    let r = reference_of(refs, pin, tag)?;
    let name = format!("pin_cap.{tag}.{pin}");
    let what = |edge: &str| format!("{edge}: written vs AC reference ({})", r.state.describe());
    Ok(bound::worst([
        PIN_CAP.figure(&name, written.0, r.capacitance, what("rise")),
        PIN_CAP.figure(&name, written.1, r.capacitance, what("fall")),
    ])
    .expect("two figures"))
}

/// Every input pin's written rise_capacitance, fall_capacitance and capacitance against the
/// second method (the pin's largest state): per pin the worst of the three.
pub fn pin_caps(cell: &Cell, refs: &[RefCap], tag: &str) -> Result<Vec<Figure>> {
    let mut figs = Vec::new();
    for p in cell.pins.iter().filter(|p| p.direction == crate::liberty::model::Direction::Input) {
        let r = reference_of(refs, &p.name, tag)?;
        let name = format!("pin_cap.{tag}.{}", p.name);
        let w = |v: Option<f64>, what: &str| v.ok_or_else(|| err!(717, "cell {} pin {}: no {what}", cell.name, p.name));
        let what = |attr: &str| format!("{attr} vs AC reference ({})", r.state.describe());
        figs.push(
            bound::worst([
                PIN_CAP.figure(&name, w(p.rise_capacitance, "rise_capacitance")?, r.capacitance, what("rise")),
                PIN_CAP.figure(&name, w(p.fall_capacitance, "fall_capacitance")?, r.capacitance, what("fall")),
                PIN_CAP.figure(&name, w(p.capacitance, "capacitance")?, r.capacitance, what("capacitance")),
            ])
            .expect("three figures"),
        );
    }
    Ok(figs)
}

/// The second method's own integration error per state: the charge over every other bias
/// point against all, which must lie well inside the bound the method checks.
pub fn pin_cap_integration(refs: &[RefCap], tag: &str) -> Vec<Figure> {
    refs.iter()
        .map(|r| {
            PIN_CAP.figure(
                format!("pin_cap_integration.{tag}.{}", r.state.pin),
                r.half,
                r.capacitance,
                format!(
                    "{}: every other bias point vs all ({} points, {} refined)",
                    r.state.describe(),
                    r.points,
                    r.refined
                ),
            )
        })
        .collect()
}

/// One cell of the pin-capacitance report: what meltcalc wrote, the kit's cell as shipped (read with
/// the project's Liberty reader, compared only), and the second method's states.
pub struct CapRow<'a> {
    pub written: &'a Cell,
    pub kit: &'a Cell,
    pub refs: &'a [RefCap],
}

/// Signed error in %, two decimals.
fn pct(value: f64, reference: f64) -> String {
    format!("{:+.2}", 100.0 * (value - reference) / reference)
}

/// The body of reports/pin_caps.md (its title and opening are the test's): per cell and input
/// pin meltcalc's capacitance, rise_capacitance and fall_capacitance (written), the second
/// method's and the kit's; per cell the median |error| of meltcalc's against the kit's (the
/// three attributes of every input pin).
pub fn pin_cap_report(rows: &[CapRow]) -> Result<String> {
    let mut t = String::from(
        "Capacitances in pF, errors in %.\n\n\
         - **meltcalc**: the written values. Per input edge, the charge the input source delivers over a ramp at the \
         middle point of the kit's grid (transient, output loaded as characterised), over VDD; per pin the largest \
         over its states.\n\
         - **second**: `verify::reference::cap`, which shares only the kit's netlist with characterisation. A \
         small-signal AC analysis at 1 MHz gives C(V) = -Im(I) / (2 pi f V_ac) at DC biases of the input from 0 to \
         VDD (every 5 mV, and every 0.1 mV where C(V) peaks), side inputs at the state's levels, outputs unloaded; \
         C = (integral of C dV) / VDD. The pin's largest state is shown (`state`); `int. err.` is the charge over \
         every other bias point against all. The sign-off check holds meltcalc's within 5 % of it (`bound::PIN_CAP`).\n\
         - **kit**: the kit's tt Liberty, read for comparison only, never written. The kit's cell netlists that \
         meltcalc simulates carry W and L only, no wiring (README, Notes and limits).\n\n\
         | cell | pin | meltcalc rise | meltcalc fall | meltcalc cap | second | state | meltcalc vs second | \
         int. err. | kit rise | kit fall | kit cap | meltcalc vs kit (rise, fall, cap) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    let (mut medians, mut signed) = (Vec::new(), Vec::new());
    for row in rows {
        let cell = row.written.name.trim_start_matches("sky130_fd_sc_hd__");
        let mut errs = Vec::new();
        for p in row.written.pins.iter().filter(|p| p.direction == crate::liberty::model::Direction::Input) {
            let r = reference_of(row.refs, &p.name, cell)?;
            let k = row.kit.pin(&p.name).ok_or_else(|| err!(717, "kit cell {} has no pin {}", row.kit.name, p.name))?;
            let need = |v: Option<f64>, who: &str, what: &str| {
                v.ok_or_else(|| err!(717, "{who} cell {cell} pin {}: no {what}", p.name))
            };
            let written = [
                need(p.rise_capacitance, "meltcalc's", "rise_capacitance")?,
                need(p.fall_capacitance, "meltcalc's", "fall_capacitance")?,
                need(p.capacitance, "meltcalc's", "capacitance")?,
            ];
            let kit = [
                need(k.rise_capacitance, "kit", "rise_capacitance")?,
                need(k.fall_capacitance, "kit", "fall_capacitance")?,
                need(k.capacitance, "kit", "capacitance")?,
            ];
            // The signed error of largest magnitude. Not as `fold(0.0, |a, d| if d.abs() > a.abs() ...)`:
            // rustc 1.85.1 with LLVM 19.1.7 (Debian 13) miscompiles that reduction at -O
            // (tests/toolchain.rs).
            let vs_second = written
                .iter()
                .map(|o| o - r.capacitance)
                .max_by(|a, b| a.abs().total_cmp(&b.abs()))
                .expect("three attributes");
            let vs_kit: Vec<String> = written.iter().zip(&kit).map(|(o, k)| pct(*o, *k)).collect();
            let e: Vec<f64> = written.iter().zip(&kit).map(|(o, k)| 100.0 * (o - k) / k).collect();
            errs.extend(e.iter().map(|x| x.abs()));
            signed.extend(e);
            t += &format!(
                "| {cell} | {} | {:.7} | {:.7} | {:.7} | {:.7} | {} | {} | {:.4} | {:.7} | {:.7} | {:.7} | {} |\n",
                p.name,
                written[0],
                written[1],
                written[2],
                r.capacitance,
                r.state.describe(),
                pct(r.capacitance + vs_second, r.capacitance),
                100.0 * r.integration_error(),
                kit[0],
                kit[1],
                kit[2],
                vs_kit.join(", "),
            );
        }
        medians.push((cell, bound::median(errs)));
    }
    let (below, all) = (signed.iter().filter(|e| **e < 0.0).count(), signed.len());
    t += &format!(
        "\n`meltcalc vs second` is the largest of the three attributes' errors against the second method. \
         meltcalc's values lie below the kit's on {below} of {all} attributes.\n\n"
    );
    t += "| cell | median \\|error\\| of meltcalc's against the kit (rise, fall, cap of every input pin), % |\n|---|---|\n";
    for (cell, m) in medians {
        t += &format!("| {cell} | {m:.2} |\n");
    }
    Ok(t)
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
