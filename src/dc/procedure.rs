//! The DC rounds of a variant's arc states, each round one batch of decks on the runner (as
//! CharLib's procedures yield simulation tasks):
//! 1. `sweep`: every state swept up and down at `SWEEP_STEP`; the two must agree within
//!    `bound::DC_HYSTERESIS` at every point, else an error naming the deck.
//! 2. `refine`, at most `ZOOM_ROUNDS` times: every interval where the output moves more than
//!    `bound::DC_REFINE` is swept again in finer steps.
//! 3. `unity`, at most `UNITY_ROUNDS` times: the curve's step gains bracket VIL (the first
//!    rising crossing of 1) and VIH (the last falling one); the small-signal gain at
//!    `UNITY_POINTS` points across each bracket narrows it to the sub-interval where it
//!    crosses, until it is `UNITY_RESOLUTION` wide. The same first round reads the gain around
//!    the curve's steepest step, so a curve with no unity point still gets its true peak.

use super::*;
use crate::deck::Deck;
use crate::deck::bench::Bench;
use crate::run::{Measures, Runner};
use crate::verify::bound::{DC_HYSTERESIS, DC_REFINE};

/// Every state's transfer, in the order of `benches`.
pub fn transfers(runner: &Runner, benches: &[Bench]) -> Result<Vec<Transfer>> {
    // the curves go on to be refined; what else the sweep gave stays beside them
    let (mut curves, swept): (Vec<_>, Vec<_>) =
        sweep(runner, benches)?.into_iter().map(|s| (s.curve, (s.hysteresis, s.deck))).unzip();
    for round in 0..ZOOM_ROUNDS {
        if !refine(runner, benches, &mut curves, round)? {
            break;
        }
    }
    let unity = unity(runner, benches, &curves)?;
    benches.iter().zip(swept).zip(curves).zip(unity).map(|(((b, s), curve), u)| assemble(b, s, curve, u)).collect()
}

/// What the first sweep gave one state.
#[derive(Debug, Clone)]
pub struct Swept {
    pub curve: Vec<(f64, f64)>,
    pub hysteresis: f64,
    pub deck: String,
}

/// Steps of the first sweep from 0 to `vdd`.
pub fn sweep_steps(vdd: f64) -> usize {
    (vdd / SWEEP_STEP).round() as usize
}

/// Round 1: every state up and down.
pub fn sweep(runner: &Runner, benches: &[Bench]) -> Result<Vec<Swept>> {
    let decks: Vec<Deck> = benches.iter().map(|b| b.dc_sweep(SWEEP_STEP, sweep_steps(b.vdd))).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    decks.iter().zip(&res).zip(benches).map(|((d, m), b)| swept(d, m, sweep_steps(b.vdd))).collect()
}

/// The curve of one sweep deck's measures; a point where up and down differ by more than
/// `DC_HYSTERESIS` allows is error 432.
pub fn swept(deck: &Deck, m: &Measures, steps: usize) -> Result<Swept> {
    let get = |k: &str| m.get(k).copied().ok_or_else(|| deck.blame(err!(421, "measure {k} missing")));
    let mut curve = Vec::with_capacity(steps + 1);
    let mut worst: (f64, f64) = (0.0, 0.0);
    for k in 0..=steps {
        let (up, dn) = (get(&format!("up_{k}"))?, get(&format!("dn_{k}"))?);
        let x = k as f64 * SWEEP_STEP;
        let fig = DC_HYSTERESIS.figure("dc_hysteresis", dn, up, format!("{} at {x} V", deck.name));
        if !fig.met() {
            return Err(err!(432, "deck {}: swept up and down the output differs: {}", deck.name, fig.detail));
        }
        if (up - dn).abs() > worst.0 {
            worst = ((up - dn).abs(), x);
        }
        curve.push((x, up));
    }
    Ok(Swept { curve, hysteresis: worst.0, deck: deck.name.clone() })
}

/// The intervals of a curve to sweep again: (from, to, inner steps) where the output moves
/// more than DC_REFINE allows, split so each step moves about half of that, within ZOOM_STEPS
/// and ZOOM_MIN_STEP.
pub fn hot_intervals(curve: &[(f64, f64)]) -> Vec<(f64, f64, usize)> {
    let allowed = DC_REFINE.allowed(0.0);
    let mut out = Vec::new();
    for w in curve.windows(2) {
        let (dx, dv) = (w[1].0 - w[0].0, (w[1].1 - w[0].1).abs());
        let finest = (dx / ZOOM_MIN_STEP).floor() as usize;
        if dv > allowed && finest >= 2 {
            let n = ((2.0 * dv / allowed).ceil() as usize).clamp(2, ZOOM_STEPS.min(finest));
            out.push((w[0].0, w[1].0, n));
        }
    }
    out
}

/// One round of finer sweeps; false when no curve needed one.
fn refine(runner: &Runner, benches: &[Bench], curves: &mut [Vec<(f64, f64)>], round: usize) -> Result<bool> {
    let hot: Vec<Vec<(f64, f64, usize)>> = curves.iter().map(|c| hot_intervals(c)).collect();
    let todo: Vec<usize> = (0..benches.len()).filter(|k| !hot[*k].is_empty()).collect();
    if todo.is_empty() {
        return Ok(false);
    }
    let decks: Vec<Deck> = todo.iter().map(|k| benches[*k].dc_zoom(&hot[*k], round)).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    for ((k, d), m) in todo.iter().zip(&decks).zip(&res) {
        let mut more = Vec::new();
        for (j, (a, b, n)) in hot[*k].iter().enumerate() {
            let step = (b - a) / *n as f64;
            for i in 1..*n {
                let name = format!("z{j}_{i}");
                let v = m.get(&name).copied().ok_or_else(|| d.blame(err!(421, "measure {name} missing")))?;
                more.push((a + i as f64 * step, v));
            }
        }
        let c = &mut curves[*k];
        c.extend(more);
        c.sort_by(|p, q| p.0.total_cmp(&q.0));
    }
    Ok(true)
}

/// What the unity rounds found for one state.
#[derive(Debug, Clone, Default)]
pub struct Unity {
    pub vil: Option<f64>,
    pub vih: Option<f64>,
    /// The largest small-signal gain evaluated.
    pub peak: f64,
}

/// One bracket being narrowed: which crossing, and its current ends.
#[derive(Debug, Clone, Copy)]
struct Bracket {
    which: Crossing,
    a: f64,
    b: f64,
}

/// Bracket of a crossing of the curve's step gains `g` (`step_gains`): the inputs around the
/// two steps whose gains cross, one curve point out on each side, within the curve.
fn sweep_bracket(curve: &[(f64, f64)], g: &[f64], which: Crossing) -> Option<Bracket> {
    let j = crossing(g, which)?;
    Some(Bracket { which, a: curve[j.saturating_sub(1)].0, b: curve[(j + 3).min(curve.len() - 1)].0 })
}

/// Round 3: VIL and VIH of every state by multisection on the small-signal gain.
fn unity(runner: &Runner, benches: &[Bench], curves: &[Vec<(f64, f64)>]) -> Result<Vec<Unity>> {
    let mut out = vec![Unity::default(); benches.len()];
    let mut open: Vec<Vec<Bracket>> = Vec::new();
    let mut peaks: Vec<Option<Bracket>> = Vec::new();
    for (b, c) in benches.iter().zip(curves) {
        let g: Vec<f64> = step_gains(c, sign(b.state.sense)?).into_iter().map(|p| p.1).collect();
        open.push([Crossing::Rising, Crossing::Falling].into_iter().filter_map(|w| sweep_bracket(c, &g, w)).collect());
        let steepest = (0..g.len()).max_by(|&i, &j| g[i].total_cmp(&g[j]));
        peaks.push(steepest.map(|i| Bracket {
            which: Crossing::Rising,
            a: c[i.saturating_sub(1)].0,
            b: c[(i + 2).min(c.len() - 1)].0,
        }));
    }
    for round in 0..UNITY_ROUNDS {
        let mut asked: Vec<(usize, Vec<f64>)> = Vec::new();
        for (k, brackets) in open.iter().enumerate() {
            let mut at: Vec<f64> = brackets.iter().flat_map(|br| spread(br.a, br.b, UNITY_POINTS)).collect();
            if round == 0 {
                at.extend(peaks[k].iter().flat_map(|br| spread(br.a, br.b, UNITY_POINTS)));
            }
            if !at.is_empty() {
                asked.push((k, at));
            }
        }
        if asked.is_empty() {
            break;
        }
        let decks: Vec<Deck> = asked
            .iter()
            .map(|(k, at)| benches[*k].dc_gain(at, GAIN_FREQ, &format!("r{round}")))
            .collect::<Result<_>>()?;
        let res = runner.run_all(&decks)?;
        for (((k, at), d), m) in asked.iter().zip(&decks).zip(&res) {
            let s = sign(benches[*k].state.sense)?;
            let gains: Vec<f64> = (0..at.len())
                .map(|i| {
                    let name = format!("g_{i}");
                    m.get(&name).map(|g| s * g).ok_or_else(|| d.blame(err!(421, "measure {name} missing")))
                })
                .collect::<Result<_>>()?;
            out[*k].peak = gains.iter().copied().fold(out[*k].peak, f64::max);
            let mut next = Vec::new();
            for (n, br) in open[*k].iter().enumerate() {
                let (xs, gs) =
                    (&at[n * UNITY_POINTS..(n + 1) * UNITY_POINTS], &gains[n * UNITY_POINTS..(n + 1) * UNITY_POINTS]);
                let j = crossing(gs, br.which).ok_or_else(|| {
                    err!(
                        433,
                        "deck {}: the small-signal gain does not cross 1 {} between {} and {} V where the sweep's \
                         steps did (gains {:?})",
                        d.name,
                        if br.which == Crossing::Rising { "rising" } else { "falling" },
                        br.a,
                        br.b,
                        gs
                    )
                })?;
                let (a, b) = (xs[j], xs[j + 1]);
                if b - a <= UNITY_RESOLUTION || round + 1 == UNITY_ROUNDS {
                    let x = unity_between(a, gs[j], b, gs[j + 1]);
                    match br.which {
                        Crossing::Rising => out[*k].vil = Some(x),
                        Crossing::Falling => out[*k].vih = Some(x),
                    }
                } else {
                    next.push(Bracket { which: br.which, a, b });
                }
            }
            open[*k] = next;
        }
    }
    Ok(out)
}

/// One state's Transfer from its rounds.
fn assemble(b: &Bench, (hysteresis, deck): (f64, String), curve: Vec<(f64, f64)>, u: Unity) -> Result<Transfer> {
    let (vol, voh) = levels(&curve, b.state.sense)?;
    let (nml, nmh) = margins(vol, voh, u.vil, u.vih);
    let steps = step_gains(&curve, sign(b.state.sense)?);
    let max_gain = steps.iter().map(|p| p.1).fold(u.peak, f64::max);
    let max_step = curve.windows(2).map(|w| (w[1].1 - w[0].1).abs()).fold(0.0, f64::max);
    Ok(Transfer {
        state: b.state.clone(),
        vdd: b.vdd,
        curve,
        vol,
        voh,
        vil: u.vil,
        vih: u.vih,
        nml,
        nmh,
        max_gain,
        hysteresis,
        max_step,
        deck,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hot_intervals_split_steep_steps_only() {
        let c = [(0.0, 1.8), (0.001, 1.799), (0.002, 1.0), (0.003, 0.999)];
        let h = hot_intervals(&c);
        assert_eq!(h.len(), 1);
        let (a, b, n) = h[0];
        assert_eq!((a, b), (0.001, 0.002));
        // 0.799 V in steps of about 2.5 mV
        assert_eq!(n, 200);
        // a step already at the finest resolution is left alone
        assert!(hot_intervals(&[(0.0, 0.0), (1.5e-7, 1.0)]).is_empty());
    }
}
