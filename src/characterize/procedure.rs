//! The procedure of one variant, in rounds of simulation tasks (as CharLib's procedures yield
//! them): first, per arc state, the four corners of the grid with a generous window and a
//! coarse step (the probes), the input pin's capacitance and the DC transfer; a probe whose
//! output did not settle reruns with its window doubled, at most PROBE_TRIES times; then every
//! grid point, its window and step sized from that state's probes. Each point's output must
//! have settled to the state's DC level before the next input edge, or the run is an error.

use super::{DC_STEP, Setup, grid};
use crate::deck::Deck;
use crate::deck::bench::Bench;
use crate::deck::stimulus::{Estimate, Probe, Stimulus, TMAX_NS};
use crate::err;
use crate::error::Result;
use crate::measure::dc::{self, DcLevels};
use crate::measure::nldm::{self, ArcPoint, SETTLE_V};
use crate::measure::pincap::{self, PinCap};
use crate::run::{Measures, Runner};

/// One state's measured grid (row-major: index_1 = slew, index_2 = load), its input pin
/// capacitance and its DC levels.
#[derive(Debug, Clone)]
pub struct StateRun {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub points: Vec<ArcPoint>,
    pub cap: PinCap,
    pub dc: DcLevels,
}

/// A probe runs with the window 1, 2, 4 ... times the conservative one, this many times at most.
pub const PROBE_TRIES: u32 = 4;

/// Grid positions of the four corners, the probes.
pub fn corners(n1: usize, n2: usize) -> [(usize, usize); 4] {
    [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)]
}

/// Pin capacitance is measured at the middle point of the kit's grid.
pub fn cap_stimulus(setup: &Setup, b: &Bench) -> Result<Stimulus> {
    let (i1, i2) = super::kit_grid(setup, &b.state.pin)?;
    Ok(Stimulus::new(i1[i1.len() / 2], i2[i2.len() / 2], &b.th, TMAX_NS))
}

/// The probe decks of one state at window scale 2^try.
pub fn probes(setup: &Setup, b: &Bench, tries: u32) -> Result<Vec<Deck>> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    let scale = f64::from(1u32 << tries);
    let tag = |i, j| if tries == 0 { format!("probe{i}_{j}") } else { format!("probe{i}_{j}x{scale}") };
    corners(i1.len(), i2.len())
        .into_iter()
        .map(|(i, j)| b.nldm(&Stimulus::probe(i1[i], i2[j], &b.th, scale), &tag(i, j)))
        .collect()
}

/// Every grid point of one state, sized from the probes, row by row.
pub fn grid_decks(setup: &Setup, b: &Bench, est: &Estimate) -> Result<Vec<Deck>> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    let mut decks = Vec::new();
    for (i, s) in i1.iter().enumerate() {
        for (j, c) in i2.iter().enumerate() {
            decks.push(b.nldm(&Stimulus::sized(*s, *c, &b.th, est), &format!("{i}_{j}"))?);
        }
    }
    Ok(decks)
}

/// One NLDM point: measured, its sense the state's, and how far (V) its output was from the
/// state's DC level when the next edge started.
fn measure(b: &Bench, d: &Deck, m: &Measures, dc: &DcLevels) -> Result<(ArcPoint, f64)> {
    let p = nldm::arc_point(m, b.vdd, &b.th).map_err(|e| d.blame(e))?;
    if p.sense != b.state.sense {
        return Err(err!(
            403,
            "deck {}: simulated {} but the function gives {}",
            d.name,
            p.sense.liberty(),
            b.state.sense.liberty()
        ));
    }
    Ok((p, nldm::settle_error(m, p.sense, dc).map_err(|e| d.blame(e))?))
}

fn unsettled(d: &Deck, off: f64) -> crate::Error {
    err!(
        404,
        "deck {}: output {:.1} mV from its DC level when the next edge starts (bound {:.1} mV): window too short",
        d.name,
        off * 1e3,
        SETTLE_V * 1e3
    )
}

/// Every state's DC levels and pin capacitance (one round).
pub fn dc_and_caps(runner: &Runner, setup: &Setup, benches: &[Bench]) -> Result<Vec<(DcLevels, PinCap)>> {
    let mut decks = Vec::new();
    for b in benches {
        decks.push(b.dc_transfer(DC_STEP)?);
        decks.push(b.pin_cap(&cap_stimulus(setup, b)?)?);
    }
    let res = runner.run_all(&decks)?;
    benches
        .iter()
        .enumerate()
        .map(|(k, b)| {
            let dc = dc::levels(&res[2 * k]).map_err(|e| decks[2 * k].blame(e))?;
            let cap = pincap::pin_cap(&res[2 * k + 1], b.vdd).map_err(|e| decks[2 * k + 1].blame(e))?;
            Ok((dc, cap))
        })
        .collect()
}

/// Probe every state; each unsettled probe reruns with a doubled window.
pub fn estimates(runner: &Runner, setup: &Setup, benches: &[Bench], dcs: &[(DcLevels, PinCap)]) -> Result<Vec<Estimate>> {
    let mut found: Vec<Vec<Probe>> = vec![Vec::new(); benches.len()];
    let mut todo: Vec<usize> = (0..benches.len()).collect();
    for tries in 0..PROBE_TRIES {
        let decks: Vec<Vec<Deck>> = todo.iter().map(|&k| probes(setup, &benches[k], tries)).collect::<Result<_>>()?;
        let flat: Vec<Deck> = decks.iter().flatten().cloned().collect();
        let res = runner.run_all(&flat)?;
        let mut again = Vec::new();
        for (n, &k) in todo.iter().enumerate() {
            let b = &benches[k];
            let (i1, i2) = grid(setup, &b.state.pin)?;
            let mut ps = Vec::new();
            for (c, (i, j)) in corners(i1.len(), i2.len()).into_iter().enumerate() {
                let (d, m) = (&decks[n][c], &res[4 * n + c]);
                let (p, off) = measure(b, d, m, &dcs[k].0)?;
                if off > SETTLE_V {
                    if tries + 1 == PROBE_TRIES {
                        return Err(unsettled(d, off));
                    }
                    again.push(k);
                    break;
                }
                ps.push(p.probe(i1[i], i2[j]));
            }
            if ps.len() == 4 {
                found[k] = ps;
            }
        }
        todo = again;
        if todo.is_empty() {
            break;
        }
    }
    benches
        .iter()
        .zip(&found)
        .map(|(b, ps)| Estimate::from_probes(ps).ok_or_else(|| err!(405, "{}: probes do not span the grid", b.arc_name())))
        .collect()
}

/// All rounds for every bench; one StateRun per bench, in order.
pub fn run(runner: &Runner, setup: &Setup, benches: &[Bench]) -> Result<Vec<StateRun>> {
    let dcs = dc_and_caps(runner, setup, benches)?;
    let est = estimates(runner, setup, benches, &dcs)?;
    let decks: Vec<Vec<Deck>> =
        benches.iter().zip(&est).map(|(b, e)| grid_decks(setup, b, e)).collect::<Result<_>>()?;
    let flat: Vec<Deck> = decks.iter().flatten().cloned().collect();
    let res = runner.run_all(&flat)?;
    let mut k = 0;
    let mut out = Vec::new();
    for ((b, ds), (dc, cap)) in benches.iter().zip(&decks).zip(dcs) {
        let (index_1, index_2) = grid(setup, &b.state.pin)?;
        let mut points = Vec::new();
        for d in ds {
            let (p, off) = measure(b, d, &res[k], &dc)?;
            if off > SETTLE_V {
                return Err(unsettled(d, off));
            }
            points.push(p);
            k += 1;
        }
        out.push(StateRun { index_1, index_2, points, cap, dc });
    }
    Ok(out)
}
