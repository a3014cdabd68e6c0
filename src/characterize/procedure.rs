//! The procedure of one variant, in rounds of simulation tasks (as CharLib's procedures yield
//! them): first, per arc state, the DC transfer (`dc::procedure`, after which `characterize`
//! stops a variant whose output does not swing across the thresholds); then the input pin's
//! capacitance and the four corners of the grid with a generous window and a coarse step (the
//! probes); then every grid point, its window and step sized from that state's probes.

use super::{Setup, grid};
use crate::deck::Deck;
use crate::deck::bench::Bench;
use crate::deck::stimulus::{Estimate, Stimulus, TMAX_NS};
use crate::err;
use crate::error::Result;
use crate::measure::dc::DcLevels;
use crate::measure::nldm::{self, ArcPoint};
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

/// Grid positions of the four corners, the probes.
pub fn corners(n1: usize, n2: usize) -> [(usize, usize); 4] {
    [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)]
}

/// Pin capacitance is measured at the middle point of the kit's grid.
pub fn cap_stimulus(setup: &Setup, b: &Bench) -> Result<Stimulus> {
    let (i1, i2) = super::kit_grid(setup, &b.state.pin)?;
    Ok(Stimulus::new(i1[i1.len() / 2], i2[i2.len() / 2], &b.th, TMAX_NS))
}

/// The probe decks of one state: the grid's four corners.
pub fn probes(setup: &Setup, b: &Bench) -> Result<Vec<Deck>> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    corners(i1.len(), i2.len())
        .into_iter()
        .map(|(i, j)| b.nldm(&Stimulus::probe(i1[i], i2[j], &b.th), &format!("probe{i}_{j}")))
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

/// One NLDM point, its sense the state's.
pub fn measure(b: &Bench, d: &Deck, m: &Measures) -> Result<ArcPoint> {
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
    Ok(p)
}

/// Every state's input pin capacitance.
fn pin_caps(res: &[Measures], decks: &[Deck], benches: &[Bench]) -> Result<Vec<PinCap>> {
    benches
        .iter()
        .zip(decks.iter().zip(res))
        .map(|(b, (d, r))| pincap::pin_cap(r, b.vdd).map_err(|e| d.blame(e)))
        .collect()
}

/// Probe every state: its estimate for sizing the grid.
pub fn estimates(runner: &Runner, setup: &Setup, benches: &[Bench]) -> Result<Vec<Estimate>> {
    let decks: Vec<Vec<Deck>> = benches.iter().map(|b| probes(setup, b)).collect::<Result<_>>()?;
    let flat: Vec<Deck> = decks.iter().flatten().cloned().collect();
    let res = runner.run_all(&flat)?;
    estimates_from(setup, benches, &decks, &res)
}

/// The estimates from the probes' results (`res` in the order of `decks`, flattened).
fn estimates_from(setup: &Setup, benches: &[Bench], decks: &[Vec<Deck>], res: &[Measures]) -> Result<Vec<Estimate>> {
    let mut out = Vec::new();
    for (k, (b, ds)) in benches.iter().zip(decks).enumerate() {
        let (i1, i2) = grid(setup, &b.state.pin)?;
        let mut ps = Vec::new();
        for (c, (i, j)) in corners(i1.len(), i2.len()).into_iter().enumerate() {
            ps.push(measure(b, &ds[c], &res[4 * k + c])?.probe(i1[i], i2[j]));
        }
        out.push(Estimate::from_probes(&ps).ok_or_else(|| err!(405, "{}: probes do not span the grid", b.arc_name()))?);
    }
    Ok(out)
}

/// The transient rounds for every bench, after the DC transfer gave `dcs`: pin capacitances and
/// probes in one round, then the grid; one StateRun per bench, in order.
pub fn run(runner: &Runner, setup: &Setup, benches: &[Bench], dcs: Vec<DcLevels>) -> Result<Vec<StateRun>> {
    let cap_decks: Vec<Deck> = benches.iter().map(|b| b.pin_cap(&cap_stimulus(setup, b)?)).collect::<Result<_>>()?;
    let probe_decks: Vec<Vec<Deck>> = benches.iter().map(|b| probes(setup, b)).collect::<Result<_>>()?;
    let mut flat = cap_decks.clone();
    flat.extend(probe_decks.iter().flatten().cloned());
    let res = runner.run_all(&flat)?;
    let (cap_res, probe_res) = res.split_at(cap_decks.len());
    let caps = pin_caps(cap_res, &cap_decks, benches)?;
    let est = estimates_from(setup, benches, &probe_decks, probe_res)?;
    let decks: Vec<Vec<Deck>> =
        benches.iter().zip(&est).map(|(b, e)| grid_decks(setup, b, e)).collect::<Result<_>>()?;
    let flat: Vec<Deck> = decks.iter().flatten().cloned().collect();
    let res = runner.run_all(&flat)?;
    let mut k = 0;
    let mut out = Vec::new();
    for (((b, ds), dc), cap) in benches.iter().zip(&decks).zip(dcs).zip(caps) {
        let (index_1, index_2) = grid(setup, &b.state.pin)?;
        let mut points = Vec::new();
        for d in ds {
            points.push(measure(b, d, &res[k])?);
            k += 1;
        }
        out.push(StateRun { index_1, index_2, points, cap, dc });
    }
    Ok(out)
}
