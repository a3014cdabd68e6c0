//! Sign-off of the DC transfer curves. DC curves have no reader in OpenSTA or Yosys, so they are
//! played back in ngspice against the transistor netlist by the independent reference
//! (`reference::dc`: its own `.op` deck, the kit's full model library), at points the sweep never
//! visited; and the levels are checked against what the physics of a stress requires.
//!
//! Per transfer, the reference runs `.op` at:
//! - `PLAYBACK_POINTS` inputs from a fixed seed, none a curve point: half uniform over 0..VDD,
//!   half where the curve crosses outputs uniform over its range (so the steep stretch, where
//!   interpolation is hardest, is always visited); curve against `.op` within `DC_PLAYBACK`;
//! - both rails: VOL and VOH against `.op` at the rail that drives each; NML and NMH against
//!   VIL - VOL(.op) and VOH(.op) - VIH;
//! - around VIL and VIH: the slope s(d) from the two `.op` runs 5 mV either side of the point d
//!   away from the written one, at d = -15, 0, +15 mV, and the same from runs 0.5 mV either side
//!   (`STENCILS`). Where s reaches unity is the reference's position of the point (piecewise
//!   linear over the three), which must lie within `DC_PLAYBACK` of the written one: the slope
//!   tolerance that corresponds to 15 mV of position. And s(+15) - s(-15) must lie above 0 at
//!   VIL (the gain rises through 1) and below 0 at VIH (`UNITY_SIDE`): a VIL and VIH swapped
//!   have the right slope but the wrong side.

use super::bound::{DC_PLAYBACK, DC_SIDE, Side, UNITY_SIDE};
use super::figure::Figure;
use super::reference::dc::{OpDut, OpState, playback};
use super::sample::SplitMix;
use crate::characterize::{Setup, Variant, variant_subckt};
use crate::dc::{Transfer, interpolate, sign};
use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use crate::run::Runner;

/// Inputs played back per curve, besides the rails and the unity-gain probes.
pub const PLAYBACK_POINTS: usize = 10;

/// Distances from a written VIL or VIH of the slope probes, V.
pub const PROBE_AT: [f64; 3] = [-0.015, 0.0, 0.015];

/// Half-widths of the two slope stencils, V: two `.op` runs 5 mV either side (the project's own
/// choice of stencil: the specification, P6, states only the 15 mV the positions are held to),
/// and a ten times finer pair. On a multi-stage cell the gain climbs from 1 to hundreds within a few
/// mV, where the 5 mV stencil reads a slope far from the derivative (xor2_1 A -> X when !B: 3.3
/// at the written VIH, whose small-signal gain is 1), so its unity point lies up to 14 mV from
/// the true one; the fine pair's lies within a fraction of a mV. Both are held to 15 mV.
pub const STENCILS: [f64; 2] = [0.005, 0.0005];

/// Per stencil and probe distance, the inputs below and above the written point + d.
pub type Probes = [[[f64; 2]; 3]; 2];

/// Values of one unity point's probes.
const PROBE_VALUES: usize = 12;

/// Seed of the playback points; each transfer k of a case uses `SEED + k`.
pub const SEED: u64 = 0xDC_0008;

/// One variant's transfers as characterisation wrote them, to play back.
#[derive(Clone)]
pub struct Case<'a> {
    /// Names its figures: `dc_playback.<tag>.<arc>.<what>`.
    pub tag: String,
    pub setup: &'a Setup,
    pub variant: &'a Variant,
    pub transfers: &'a [Transfer],
}

/// The inputs one transfer is played back at, in the order the reference reads them.
#[derive(Debug, Clone, PartialEq)]
pub struct Points {
    pub playback: Vec<f64>,
    pub rails: [f64; 2],
    pub vil: Option<Probes>,
    pub vih: Option<Probes>,
}

impl Points {
    pub fn all(&self) -> Vec<f64> {
        let mut v = self.playback.clone();
        v.extend(self.rails);
        for p in [self.vil, self.vih].into_iter().flatten() {
            v.extend(p.iter().flatten().flatten());
        }
        v
    }
}

fn probes(x: f64) -> Probes {
    STENCILS.map(|h| PROBE_AT.map(|d| [x + d - h, x + d + h]))
}

/// Rounded to 0.1 uV, and moved off any curve point (by a quarter of the interval it lies in).
fn between(curve: &[(f64, f64)], x: f64) -> f64 {
    let x = (x * 1e7).round() / 1e7;
    let i = curve.partition_point(|p| p.0 < x);
    match curve.get(i) {
        Some(p) if p.0 == x => {
            let next = curve.get(i + 1).or_else(|| i.checked_sub(1).and_then(|j| curve.get(j)));
            next.map_or(x, |q| x + 0.25 * (q.0 - x))
        }
        _ => x,
    }
}

/// The input where the curve first reaches output `y` (linear between points).
fn input_at(curve: &[(f64, f64)], y: f64) -> Option<f64> {
    curve.windows(2).find_map(|w| {
        let (a, b) = (w[0], w[1]);
        let inside = (a.1 - y) * (b.1 - y) <= 0.0 && a.1 != b.1;
        inside.then(|| a.0 + (y - a.1) * (b.0 - a.0) / (b.1 - a.1))
    })
}

/// The playback points of one transfer, from a fixed seed.
pub fn points(t: &Transfer, seed: u64) -> Points {
    let mut r = SplitMix::new(seed);
    let c = &t.curve;
    let (lo, hi) = c.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(l, h), p| (l.min(p.1), h.max(p.1)));
    let mut playback = Vec::new();
    for k in 0..PLAYBACK_POINTS {
        let x = if k % 2 == 0 {
            t.vdd * r.unit()
        } else {
            let y = lo + (hi - lo) * r.unit();
            input_at(c, y).unwrap_or(t.vdd * r.unit())
        };
        playback.push(between(c, x.clamp(0.0, t.vdd)));
    }
    Points { playback, rails: [0.0, t.vdd], vil: t.vil.map(probes), vih: t.vih.map(probes) }
}

/// What the reference gave at one transfer's points.
#[derive(Debug, Clone, PartialEq)]
pub struct Played {
    pub points: Points,
    /// The reference's output at `points.all()`, in order.
    pub out: Vec<f64>,
}

impl Played {
    /// (input, reference output) of the playback points.
    pub fn playback(&self) -> Vec<(f64, f64)> {
        self.points.playback.iter().copied().zip(self.out.iter().copied()).collect()
    }
    /// Reference output with the input at 0 V and at VDD.
    pub fn rails(&self) -> (f64, f64) {
        let n = self.points.playback.len();
        (self.out[n], self.out[n + 1])
    }
    /// The reference's (VOL, VOH): its output at the rail that drives the output low and high
    /// by the gain sign `s` of the state (read here, not by characterisation's `dc::levels`).
    pub fn levels(&self, s: f64) -> (f64, f64) {
        let (at0, atv) = self.rails();
        if s > 0.0 { (at0, atv) } else { (atv, at0) }
    }
    /// The three slopes (at `PROBE_AT`) of stencil `k` of the VIL or VIH probes, gain-signed
    /// by `s`.
    pub fn slopes(&self, vil: bool, s: f64, k: usize) -> Option<[f64; 3]> {
        let n = self.points.playback.len() + 2;
        let off = if vil || self.points.vil.is_none() { n } else { n + PROBE_VALUES };
        let probes = if vil { self.points.vil? } else { self.points.vih? };
        let v = &self.out[off + 6 * k..off + 6 * k + 6];
        let pr = probes[k];
        Some([0, 1, 2].map(|i| s * (v[2 * i + 1] - v[2 * i]) / (pr[i][1] - pr[i][0])))
    }
}

/// Every case's transfers played back: one reference deck per case.
pub fn play(runner: &Runner, kit: &Kit, cases: &[Case]) -> Result<Vec<Vec<Played>>> {
    let mut duts = Vec::new();
    let mut plans = Vec::new();
    for c in cases {
        let (copy, _) = variant_subckt(c.setup, c.variant)?;
        let copy = c.variant.scenario.as_ref().map(|_| copy);
        let pts: Vec<Points> = c.transfers.iter().enumerate().map(|(k, t)| points(t, SEED + k as u64)).collect();
        let states = c
            .transfers
            .iter()
            .zip(&pts)
            .map(|(t, p)| OpState {
                input: t.state.related_pin.clone(),
                output: t.state.pin.clone(),
                side: t.state.side.clone(),
                at: p.all(),
            })
            .collect();
        duts.push(OpDut {
            cell: c.setup.base.name.clone(),
            inputs: c.setup.inputs(),
            outputs: c.setup.outputs(),
            copy,
            states,
        });
        plans.push(pts);
    }
    let res = playback(runner, kit, &duts)?;
    Ok(plans
        .into_iter()
        .zip(res)
        .map(|(pts, outs)| pts.into_iter().zip(outs).map(|(points, out)| Played { points, out }).collect())
        .collect())
}

/// Where s(d) reaches 1 over the probe distances, piecewise linear: the crossing nearest the
/// written point, or the line through the outer two extended when none lies between.
pub fn unity_offset(s: [f64; 3]) -> f64 {
    let d = PROBE_AT;
    let cross = |i: usize| {
        let (a, b) = (s[i] - 1.0, s[i + 1] - 1.0);
        (a * b <= 0.0 && a != b).then(|| d[i] + (d[i + 1] - d[i]) * a / (a - b))
    };
    match (cross(0), cross(1)) {
        (Some(l), Some(r)) => {
            if l.abs() <= r.abs() {
                l
            } else {
                r
            }
        }
        (Some(x), None) | (None, Some(x)) => x,
        (None, None) => (1.0 - s[1]) * (d[2] - d[0]) / (s[2] - s[0]),
    }
}

/// `dc_playback.<tag>.<arc>.<what>`.
fn name(tag: &str, t: &Transfer, what: &str) -> String {
    format!("dc_playback.{tag}.{}.{what}", t.state.tag())
}

/// Every figure of one transfer against its playback.
pub fn figures(t: &Transfer, p: &Played, tag: &str) -> Result<Vec<Figure>> {
    let s = sign(t.state.sense)?;
    let mut out = Vec::new();
    let mut curve = Vec::new();
    for (x, r) in p.playback() {
        let c = interpolate(&t.curve, x).ok_or_else(|| err!(780, "{}: {x} V lies outside the curve", t.deck))?;
        curve.push(DC_PLAYBACK.figure(name(tag, t, "curve"), c, r, format!("curve at {x} V vs .op")));
    }
    out.extend(super::bound::worst(curve));
    let (vol_ref, voh_ref) = p.levels(s);
    out.push(DC_PLAYBACK.figure(name(tag, t, "vol"), t.vol, vol_ref, "written VOL vs .op at the rail"));
    out.push(DC_PLAYBACK.figure(name(tag, t, "voh"), t.voh, voh_ref, "written VOH vs .op at the rail"));
    if let (Some(nml), Some(vil)) = (t.nml, t.vil) {
        out.push(DC_PLAYBACK.figure(name(tag, t, "nml"), nml, vil - vol_ref, "written NML vs VIL - VOL(.op)"));
    }
    if let (Some(nmh), Some(vih)) = (t.nmh, t.vih) {
        out.push(DC_PLAYBACK.figure(name(tag, t, "nmh"), nmh, voh_ref - vih, "written NMH vs VOH(.op) - VIH"));
    }
    for (what, x, vil, side) in [("vil", t.vil, true, Side::Above), ("vih", t.vih, false, Side::Below)] {
        let Some(x) = x else { continue };
        for (k, h) in STENCILS.iter().enumerate() {
            let Some(sl) = p.slopes(vil, s, k) else { continue };
            let at = unity_offset(sl);
            let (fig, w) = if k == 0 { (what.to_string(), "") } else { (format!("{what}_fine"), " (fine)") };
            let detail =
                format!("slopes over +-{} mV{w} {:.4} {:.4} {:.4} at -15, 0, +15 mV", 1e3 * h, sl[0], sl[1], sl[2]);
            out.push(DC_PLAYBACK.figure(
                name(tag, t, &fig),
                x,
                x + at,
                format!("written {what} vs unity slope of .op, {detail}"),
            ));
            if k == 0 {
                out.push(UNITY_SIDE.side_figure(
                    name(tag, t, &format!("{what}_side")),
                    sl[2] - sl[0],
                    0.0,
                    side,
                    format!("slope 15 mV above {what} minus 15 mV below ({detail})"),
                ));
            }
        }
    }
    Ok(out)
}

/// A stress that must raise VOL (Side::Above) or lower VOH (Side::Below) against the fresh
/// cell's same state.
pub fn level_moves(fresh: &Transfer, damaged: &Transfer, voh: bool, tag: &str) -> Figure {
    let (what, m, l, side) =
        if voh { ("voh", damaged.voh, fresh.voh, Side::Below) } else { ("vol", damaged.vol, fresh.vol, Side::Above) };
    DC_SIDE.side_figure(
        format!("dc_physics.{tag}.{}.{what}", damaged.state.tag()),
        m,
        l,
        side,
        format!("damaged {what} against fresh"),
    )
}

/// A fresh cell's margins lie above 0 V (NaN, never met, when a margin does not exist).
pub fn margins_positive(t: &Transfer, tag: &str) -> Vec<Figure> {
    [("nml", t.nml), ("nmh", t.nmh)]
        .into_iter()
        .map(|(what, m)| {
            DC_SIDE.side_figure(
                format!("dc_physics.{tag}.{}.{what}", t.state.tag()),
                m.unwrap_or(f64::NAN),
                0.0,
                Side::Above,
                format!("fresh {what}"),
            )
        })
        .collect()
}

/// The worst playback difference of one transfer's voltage figures (curve, levels, margins,
/// unity-point positions), V, and the figure's name suffix; `coarse` picks the positions read
/// with the 5 mV stencil (`vil`, `vih`), else every other voltage figure.
pub fn worst_difference(figs: &[Figure], coarse: bool) -> Option<(f64, String)> {
    let allowed = DC_PLAYBACK.allowed(0.0);
    let unit = format!("x {}", DC_PLAYBACK.describe());
    figs.iter()
        .map(|f| (f, f.name.rsplit('.').next().unwrap_or_default()))
        .filter(|(f, what)| f.unit == unit && coarse == matches!(*what, "vil" | "vih"))
        .max_by(|a, b| a.0.value.total_cmp(&b.0.value))
        .map(|(f, what)| (f.value * allowed, what.to_string()))
}

/// The body of reports/dc.md (its title and opening are the test's): per variant of the sample
/// and arc state, the written DC figures and the worst playback difference against the
/// reference.
pub fn report(cases: &[Case], figs: &[Vec<Vec<Figure>>], notes: &[String]) -> String {
    let v = |x: Option<f64>| x.map_or_else(|| "none".to_string(), |x| format!("{x:.4}"));
    let mut r = String::new();
    for n in notes {
        r += &format!("- {n}\n");
    }
    r += "\nEvery curve is played back by the independent reference (`verify::reference::dc`: its own `.op` \
          deck, the kit's full model library) at 10 inputs from a fixed seed between the sweep's points, at both \
          rails, and around VIL and VIH: the slope of two `.op` runs 5 mV either side of the written point (and of \
          points 15 mV away), and of two runs 0.5 mV either side, each read as the position where it reaches \
          unity. `worst playback` is the largest difference over the curve, VOL, VOH, NML, NMH and the fine \
          stencil's positions; `5 mV stencil` the position by the 5 mV stencil, the project's own choice (both \
          held to 15 mV, the specification's figure, P6, which names no stencil). On \
          xor2_1's states whose gain climbs to hundreds within a few mV the 5 mV stencil reads a slope well \
          above the derivative, so its unity point lies up to 14 mV from the written one while the fine \
          stencil's lies within 0.4 mV.\n\n";
    r += "| cell | variant | arc | VOL (V) | VOH (V) | VIL (V) | VIH (V) | NML (V) | NMH (V) | max gain | worst playback \
          (mV) | 5 mV stencil (mV) |\n";
    r += "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    let mv = |w: Option<(f64, String)>| w.map_or("-".into(), |(d, what)| format!("{:.3} ({what})", 1e3 * d));
    for (c, per) in cases.iter().zip(figs) {
        for (t, f) in c.transfers.iter().zip(per) {
            r += &format!(
                "| {} | {} | {} | {:.4} | {:.4} | {} | {} | {} | {} | {:.2} | {} | {} |\n",
                crate::write::summary::short(&c.setup.base.name),
                c.variant.describe(),
                t.state.arc(),
                t.vol,
                t.voh,
                v(t.vil),
                v(t.vih),
                v(t.nml),
                v(t.nmh),
                t.max_gain,
                mv(worst_difference(f, false)),
                mv(worst_difference(f, true)),
            );
        }
    }
    r += "\n![inv_2 A -> Y, fresh and the six levels](dc/inv_2__A_Y.svg)\n";
    r
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unity_offset_reads_the_crossing() {
        // rising through 1 halfway between 0 and +15 mV
        assert_eq!(unity_offset([0.5, 0.8, 1.2]), 0.0075);
        // at the written point
        assert_eq!(unity_offset([0.5, 1.0, 2.0]), 0.0);
        // no crossing inside: the outer line extended
        let x = unity_offset([2.0, 3.0, 4.0]);
        assert_eq!(x, -0.03);
    }

    #[test]
    fn points_stay_off_the_curve_and_inside() {
        let curve: Vec<(f64, f64)> = (0..=1800).map(|k| (k as f64 * 0.001, if k < 900 { 1.8 } else { 0.0 })).collect();
        assert_eq!(between(&curve, 0.9), 0.90025);
        assert_eq!(input_at(&curve, 0.9), Some(0.8995));
        let t = Transfer {
            state: crate::logic::State {
                related_pin: "A".into(),
                pin: "Y".into(),
                side: vec![],
                sense: crate::liberty::model::TimingSense::NegativeUnate,
            },
            vdd: 1.8,
            curve: curve.clone(),
            vol: 0.0,
            voh: 1.8,
            vil: Some(0.7),
            vih: None,
            nml: Some(0.7),
            nmh: None,
            max_gain: 1800.0,
            hysteresis: 0.0,
            max_step: 1.8,
            deck: "d".into(),
        };
        let p = points(&t, SEED);
        assert_eq!(p.playback.len(), PLAYBACK_POINTS);
        assert_eq!(p, points(&t, SEED));
        for x in &p.playback {
            assert!((0.0..=1.8).contains(x) && !curve.iter().any(|c| c.0 == *x), "{x}");
        }
        assert_eq!(p.all().len(), PLAYBACK_POINTS + 2 + PROBE_VALUES);
        assert_eq!(p.vil.unwrap()[0][1], [0.695, 0.705]);
    }
}
