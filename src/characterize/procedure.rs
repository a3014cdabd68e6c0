//! The procedure of one variant, in two rounds of simulation tasks (as CharLib's procedures
//! yield them): first, per arc state, the four corners of the grid with the conservative
//! window (the probes), the input pin's capacitance and the DC transfer; then every other grid
//! point, its window and step sized from that state's probes. Each point's output must have
//! settled to the state's DC level before the next input edge, or the run is an error.

use super::{DC_STEP, Setup, grid};
use crate::deck::Deck;
use crate::deck::bench::Bench;
use crate::deck::stimulus::{Estimate, Stimulus, TMAX_NS};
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

/// Grid positions of the four corners, the probes.
pub fn corners(n1: usize, n2: usize) -> [(usize, usize); 4] {
    [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1)]
}

/// Pin capacitance is measured at the middle point of the kit's grid.
pub fn cap_stimulus(setup: &Setup, b: &Bench) -> Result<Stimulus> {
    let (i1, i2) = super::kit_grid(setup, &b.state.pin)?;
    Ok(Stimulus::new(i1[i1.len() / 2], i2[i2.len() / 2], &b.th, TMAX_NS))
}

/// First round of one state: the probes, then pin capacitance, then DC transfer.
pub fn first_round(setup: &Setup, b: &Bench) -> Result<Vec<Deck>> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    let mut decks = Vec::new();
    for (i, j) in corners(i1.len(), i2.len()) {
        decks.push(b.nldm(&Stimulus::new(i1[i], i2[j], &b.th, TMAX_NS), &format!("{i}_{j}"))?);
    }
    decks.push(b.pin_cap(&cap_stimulus(setup, b)?)?);
    decks.push(b.dc_transfer(DC_STEP)?);
    Ok(decks)
}

/// Second round of one state: every grid point that is not a probe, sized from the probes.
pub fn second_round(setup: &Setup, b: &Bench, est: &Estimate) -> Result<Vec<((usize, usize), Deck)>> {
    let (i1, i2) = grid(setup, &b.state.pin)?;
    let probes = corners(i1.len(), i2.len());
    let mut decks = Vec::new();
    for (i, s) in i1.iter().enumerate() {
        for (j, c) in i2.iter().enumerate() {
            if !probes.contains(&(i, j)) {
                decks.push(((i, j), b.nldm(&Stimulus::sized(*s, *c, &b.th, est), &format!("{i}_{j}"))?));
            }
        }
    }
    Ok(decks)
}

/// One NLDM point: measured, its sense the state's, its output settled.
fn point(b: &Bench, d: &Deck, m: &Measures, dc: &DcLevels) -> Result<ArcPoint> {
    let named = |e: crate::Error| err!(e.code, "deck {}: {}", d.name, e.msg);
    let p = nldm::arc_point(m, b.vdd, &b.th).map_err(named)?;
    if p.sense != b.state.sense {
        return Err(err!(
            403,
            "deck {}: simulated {} but the function gives {}",
            d.name,
            p.sense.liberty(),
            b.state.sense.liberty()
        ));
    }
    let off = nldm::settle_error(m, p.sense, dc).map_err(named)?;
    if off > SETTLE_V {
        return Err(err!(
            404,
            "deck {}: output {:.1} mV from its DC level when the next edge starts (bound {:.1} mV): window too short",
            d.name,
            off * 1e3,
            SETTLE_V * 1e3
        ));
    }
    Ok(p)
}

/// Both rounds for every bench; one StateRun per bench, in order.
pub fn run(runner: &Runner, setup: &Setup, benches: &[Bench]) -> Result<Vec<StateRun>> {
    let first: Vec<Vec<Deck>> = benches.iter().map(|b| first_round(setup, b)).collect::<Result<_>>()?;
    let flat: Vec<Deck> = first.iter().flatten().cloned().collect();
    let res = runner.run_all(&flat)?;
    let mut partial = Vec::new();
    let mut second = Vec::new();
    for (k, (b, decks)) in benches.iter().zip(&first).enumerate() {
        let m = &res[k * decks.len()..(k + 1) * decks.len()];
        let (i1, i2) = grid(setup, &b.state.pin)?;
        let dc = dc::levels(&m[5]).map_err(|e| err!(e.code, "deck {}: {}", decks[5].name, e.msg))?;
        let cap = pincap::pin_cap(&m[4], b.vdd).map_err(|e| err!(e.code, "deck {}: {}", decks[4].name, e.msg))?;
        let mut points: Vec<Option<ArcPoint>> = vec![None; i1.len() * i2.len()];
        let mut probes = Vec::new();
        for (n, (i, j)) in corners(i1.len(), i2.len()).into_iter().enumerate() {
            let p = point(b, &decks[n], &m[n], &dc)?;
            probes.push(p.probe(i1[i], i2[j]));
            points[i * i2.len() + j] = Some(p);
        }
        let est = Estimate::from_probes(&probes).ok_or_else(|| err!(405, "{}: probes do not span the grid", b.arc_name()))?;
        second.push(second_round(setup, b, &est)?);
        partial.push((i1, i2, points, cap, dc));
    }
    let flat: Vec<Deck> = second.iter().flatten().map(|(_, d)| d.clone()).collect();
    let res = runner.run_all(&flat)?;
    let mut k = 0;
    let mut out = Vec::new();
    for ((b, decks), (index_1, index_2, mut points, cap, dc)) in benches.iter().zip(&second).zip(partial) {
        for ((i, j), d) in decks {
            points[i * index_2.len() + j] = Some(point(b, d, &res[k], &dc)?);
            k += 1;
        }
        let points = points.into_iter().collect::<Option<Vec<_>>>().expect("every grid point is a probe or sized");
        out.push(StateRun { index_1, index_2, points, cap, dc });
    }
    Ok(out)
}
