//! Sign-off checks that compare what meltcalc wrote with an independent measurement.
//! Each returns Figures (value, bound); a planted fault must push a value past its bound.

use super::figure::Figure;
use super::sample::off_grid;
use crate::deck::bench::{Bench, bsource_iv};
use crate::deck::stimulus::{Stimulus, TMAX_NS};
use crate::err;
use crate::error::Result;
use crate::fit::table::Table;
use crate::liberty::model::{Cell, Timing, TimingSense};
use crate::measure::dc::DcLevels;
use crate::measure::{nldm, pincap};
use crate::run::{Measures, Runner};
use crate::scenario::Scenario;

pub const CLASSES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

pub fn class_table<'t>(t: &'t Timing, class: &str) -> &'t Table {
    match class {
        "cell_rise" => &t.cell_rise,
        "cell_fall" => &t.cell_fall,
        "rise_transition" => &t.rise_transition,
        _ => &t.fall_transition,
    }
}

fn class_value(p: &nldm::ArcPoint, class: &str) -> f64 {
    match class {
        "cell_rise" => p.cell_rise,
        "cell_fall" => p.cell_fall,
        "rise_transition" => p.rise_transition,
        _ => p.fall_transition,
    }
}

fn arc_timing<'c>(cell: &'c Cell, related_pin: &str, pin: &str) -> Result<&'c Timing> {
    cell.pin(pin)
        .and_then(|p| p.timing.iter().find(|t| t.related_pin == related_pin))
        .ok_or_else(|| err!(710, "cell {}: no arc {related_pin} -> {pin}", cell.name))
}

fn median(mut v: Vec<f64>) -> f64 {
    v.sort_by(f64::total_cmp);
    let n = v.len();
    if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) }
}

/// Brief's bound on median |error| against the kit's shipped tables, %.
pub const KIT_MEDIAN_PCT: f64 = 25.0;

/// Ours against the kit's shipped tables on the kit's grid: per class the signed errors (%)
/// and the median |error| as a figure.
pub fn vs_kit(kit: &Cell, ours: &Cell, related_pin: &str, pin: &str, tag: &str) -> Result<Vec<(Figure, Vec<f64>)>> {
    let (k, o) = (arc_timing(kit, related_pin, pin)?, arc_timing(ours, related_pin, pin)?);
    let mut out = Vec::new();
    for class in CLASSES {
        let (kt, ot) = (class_table(k, class), class_table(o, class));
        // Compare on the kit's points only, which our (possibly refined) grid must contain.
        let on = |ax: &[f64], x: f64| ax.contains(&x);
        if !kt.index_1.iter().all(|x| on(&ot.index_1, *x)) || !kt.index_2.iter().all(|x| on(&ot.index_2, *x)) {
            return Err(err!(711, "{class}: our grid does not contain the kit's points"));
        }
        let mut errs = Vec::new();
        for (i, x1) in kt.index_1.iter().enumerate() {
            for (j, x2) in kt.index_2.iter().enumerate() {
                let kv = kt.values[(i, j)];
                errs.push(100.0 * (ot.lookup(*x1, *x2) - kv) / kv);
            }
        }
        let med = median(errs.iter().map(|e| e.abs()).collect());
        let fig = Figure::new(
            format!("kit.{tag}.{class}"),
            med,
            KIT_MEDIAN_PCT,
            "%",
            format!("median |error| over {} points", errs.len()),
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

/// Brief's bound for unseen points: max(5 %, 2 ps).
pub const UNSEEN_REL: f64 = 0.05;
pub const UNSEEN_ABS_NS: f64 = 0.002;

/// Off-grid points: direct ngspice runs of `reference` against interpolation of `cell`'s
/// tables. Per class the figure is the worst |error| / max(5 % of reference, 2 ps), bound 1.
pub fn unseen(runner: &Runner, reference: &Bench, cell: &Cell, tag: &str, n: usize, seed: u64) -> Result<Vec<Figure>> {
    let t = arc_timing(cell, &reference.related_pin, &reference.pin)?;
    let pts = off_grid(&t.cell_rise.index_1, &t.cell_rise.index_2, n, seed);
    let decks = pts
        .iter()
        .enumerate()
        .map(|(k, (s, c))| reference.nldm(&Stimulus::new(*s, *c, &reference.th, TMAX_NS), &format!("unseen{k}")))
        .collect::<Result<Vec<_>>>()?;
    let res = runner.run_all(&decks)?;
    let sims = res.iter().map(|m| nldm::arc_point(m, reference.vdd, &reference.th)).collect::<Result<Vec<_>>>()?;
    let mut figs = Vec::new();
    for class in CLASSES {
        let table = class_table(t, class);
        let mut worst = (0.0, String::new());
        for ((s, c), p) in pts.iter().zip(&sims) {
            let (r, v) = (class_value(p, class), table.lookup(*s, *c));
            let norm = (v - r).abs() / (UNSEEN_REL * r.abs()).max(UNSEEN_ABS_NS);
            if norm > worst.0 || worst.1.is_empty() {
                worst = (
                    norm,
                    format!(
                        "worst at slew {s} ns, load {c} pF: table {v:.5} ns vs ngspice {r:.5} ns ({:+.2} %, {:+.2} ps)",
                        100.0 * (v - r) / r,
                        1000.0 * (v - r)
                    ),
                );
            }
        }
        figs.push(Figure::new(format!("unseen.{tag}.{class}"), worst.0, 1.0, "x max(5%,2ps)", worst.1));
    }
    Ok(figs)
}

/// Brief-free bound on pin capacitance: the written value against a second measurement at
/// another grid point must agree within 5 % (the spread over the grid is < 1 %, measured).
pub const PIN_CAP_REL: f64 = 0.05;

/// Written rise/fall capacitance (as read back, pF) against ngspice at grid point (1, 1).
pub fn pin_cap(runner: &Runner, b: &Bench, grid: (&[f64], &[f64]), written: (f64, f64), tag: &str) -> Result<Figure> {
    let st = Stimulus::new(grid.0[1], grid.1[1], &b.th, TMAX_NS);
    let c = pincap::pin_cap(&runner.run(&b.pin_cap(&st)?)?, b.vdd)?;
    let e = ((written.0 / c.rise_capacitance - 1.0).abs()).max((written.1 / c.fall_capacitance - 1.0).abs());
    Ok(Figure::new(
        format!("pin_cap.{tag}.{}", b.related_pin),
        e,
        PIN_CAP_REL,
        "rel",
        format!(
            "written {:.6}/{:.6} pF vs ngspice {:.6}/{:.6} pF (rise/fall)",
            written.0, written.1, c.rise_capacitance, c.fall_capacitance
        ),
    ))
}

/// Sense: the output level a Liberty sense predicts with the input held high, against the DC
/// level ngspice gives. Bound 10 % of VDD.
pub fn sense(runner: &Runner, b: &Bench, sense: TimingSense, tag: &str) -> Result<Figure> {
    let m = runner.run(&b.dc_transfer(crate::characterize::DC_STEP)?)?;
    let v_hi_in = get(&m, "v_out_hi_in")?;
    let predicted = match sense {
        TimingSense::NegativeUnate => 0.0,
        TimingSense::PositiveUnate => b.vdd,
        TimingSense::NonUnate => return Err(err!(712, "non_unate arc has no single output level")),
    };
    Ok(Figure::new(
        format!("sense.{tag}.{}_{}", b.related_pin, b.pin),
        (v_hi_in - predicted).abs(),
        0.1 * b.vdd,
        "V",
        format!("{} predicts {predicted} V with the input high; ngspice gives {v_hi_in:.4} V", sense.liberty()),
    ))
}

fn get(m: &Measures, k: &str) -> Result<f64> {
    m.get(k).copied().ok_or_else(|| err!(713, "measure {k} missing"))
}

/// Bound on predicted vs measured DC levels, V (sweep step 1 mV, I-V sampled every 2 mV).
pub const DC_LEVEL_V: f64 = 0.002;
const IV_STEP: f64 = 0.002;

/// The breakdown level from first principles: where the fresh cell's output I-V (ngspice)
/// balances the Table I current between input and output. Against the damaged cell's DC
/// levels. Only for a source between the arc's input and output pins.
pub fn dc_levels(runner: &Runner, fresh: &Bench, sc: &Scenario, measured: DcLevels, tag: &str) -> Result<Vec<Figure>> {
    let vdd = fresh.vdd;
    let n = (vdd / IV_STEP).round() as usize;
    let at: Vec<f64> = (0..=n).map(|k| k as f64 * IV_STEP).collect();
    let mut figs = Vec::new();
    for (vin, name, meas) in [(vdd, "vol", measured.vol), (0.0, "voh", measured.voh)] {
        let m = runner.run(&fresh.output_iv(vin, 0.001, &at)?)?;
        // Net current into the output node at forced V: the cell's (-i(Vout) is what it sinks)
        // minus the breakdown current it receives from the input; zero at the DC level.
        let f = |k: usize| get(&m, &format!("i_out_{k}")).map(|i| i + sc.current(vin - at[k]));
        let mut pred = None;
        for (k, &v) in at.iter().enumerate().take(n) {
            let (a, b) = (f(k)?, f(k + 1)?);
            if a == 0.0 || a.signum() != b.signum() {
                pred = Some(v + IV_STEP * a / (a - b));
                break;
            }
        }
        let pred = pred.ok_or_else(|| err!(714, "{name}: no balance point on the I-V curve"))?;
        figs.push(Figure::new(
            format!("dc.{tag}.{name}"),
            (meas - pred).abs(),
            DC_LEVEL_V,
            "V",
            format!("measured {meas:.4} V, predicted from fresh I-V and Table I {pred:.4} V"),
        ));
    }
    Ok(figs)
}

/// Bound on the B-source current against I = K*V^p from the table (ngspice prints 7 digits).
pub const BSOURCE_REL: f64 = 1e-5;

/// The B-source alone at V(g,d) = +-1 V and +-1.8 V: ngspice current against the table.
pub fn bsource(runner: &Runner, sc: &Scenario) -> Result<Figure> {
    let at = [-1.8, -1.0, 1.0, 1.8];
    let m = runner.run(&bsource_iv(sc, &at)?)?;
    let mut worst: (f64, String) = (0.0, String::new());
    for (k, v) in at.iter().enumerate() {
        let (sim, want) = (get(&m, &format!("i_{k}"))?, sc.current(*v));
        let e = (sim - want).abs() / want.abs();
        if e >= worst.0 {
            worst = (e, format!("at {v} V: ngspice {sim:e} A, table {want:e} A"));
        }
    }
    Ok(Figure::new(format!("bsource.{}", sc.level), worst.0, BSOURCE_REL, "rel", worst.1))
}
