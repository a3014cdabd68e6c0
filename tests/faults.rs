//! Planted faults: each must be caught by a sign-off value outside its tolerance on the arc
//! it touches (not by a simulator error). The same checks pass on the unfaulted libraries
//! (tests/signoff_*.rs), so each check can both pass and fail.
mod common;
use common::*;
use meltcalc::characterize::{Characterized, Variant, benches, characterize};
use meltcalc::scenario;
use meltcalc::verify::checks::{dc_levels, pin_cap, sense, unseen};
use meltcalc::verify::faults::{self, Fault};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::{sta_arc, sta_read_check};
use meltcalc::write::liberty::write_library;

const SEED: u64 = 0x6d65_6c74;

fn fresh_bench() -> meltcalc::deck::bench::Bench {
    benches(&fixture().setup, &Variant::fresh()).unwrap().remove(0)
}

/// The fresh library with a Liberty fault, written to a file.
fn faulty_fresh_lib(f: Fault) -> (Characterized, std::path::PathBuf) {
    let mut c = fixture().fresh.clone();
    faults::liberty(Some(f), &mut c.library);
    let p = scratch(&format!("fault_{f:?}")).join("faulty.lib");
    std::fs::write(&p, write_library(&c.library, &[format!("planted fault {f:?}")])).unwrap();
    (c, p)
}

fn named<'a>(figs: &'a [Figure], suffix: &str) -> &'a Figure {
    figs.iter().find(|f| f.name.ends_with(suffix)).unwrap()
}

#[test]
fn swapped_rise_fall_tables_caught_by_unseen_points() {
    let (c, _) = faulty_fresh_lib(Fault::SwapRiseFall);
    let figs = unseen(&fixture().runner, &fresh_bench(), c.cell(), "fault_swap", 20, SEED).unwrap();
    caught(named(&figs, "cell_rise"));
    caught(named(&figs, "fall_transition"));
}

#[test]
fn capacitance_in_wrong_unit_caught_by_pin_cap() {
    let f = fixture();
    let (_, lib) = faulty_fresh_lib(Fault::CapUnit);
    let cells = sta_read_check(&scratch("fault_cap_sta"), &[lib]).unwrap();
    let a = cells[0].pins.iter().find(|p| p.name == "A").unwrap();
    let b = fresh_bench();
    let (i1, i2) = meltcalc::characterize::kit_grid(&f.setup, "Y").unwrap();
    // OpenSTA gives min/max over the edges; rise > fall for this pin in our measurement
    let c = f.fresh.cell().pin("A").unwrap();
    let written = if c.rise_capacitance >= c.fall_capacitance {
        (a.cap_max_pf, a.cap_min_pf)
    } else {
        (a.cap_min_pf, a.cap_max_pf)
    };
    caught(&pin_cap(&f.runner, &b, (&i1, &i2), written, "fault_cap").unwrap());
}

#[test]
fn wrong_timing_sense_caught_by_output_level() {
    let f = fixture();
    let (_, lib) = faulty_fresh_lib(Fault::WrongSense);
    let t = &f.fresh.cell().pin("Y").unwrap().timing[0];
    let (s, l) = (t.cell_rise.index_1[2], t.cell_rise.index_2[2]);
    let v = sta_arc(&scratch("fault_sense_sta"), &lib, &f.fresh.cell().name, "A", "Y", s, l).unwrap();
    caught(&sense(&f.runner, &fresh_bench(), v.timing_sense, "fault_sense").unwrap());
}

#[test]
fn doubled_length_caught_by_unseen_points() {
    let f = fixture();
    let c = characterize(&f.runner, &f.setup, &Variant::fresh().with_fault(Fault::LengthDoubled)).unwrap();
    let figs = unseen(&f.runner, &fresh_bench(), c.cell(), "fault_length", 20, SEED).unwrap();
    caught(named(&figs, "cell_fall"));
}

/// A breakdown fault in the deck: characterise P1 with it, then predict P1's DC levels from
/// the fresh I-V and the committed table.
fn p1_fault_vol(fault: Fault) -> Figure {
    let f = fixture();
    let c = characterize(&f.runner, &f.setup, &p1().with_fault(fault)).unwrap();
    let figs = dc_levels(
        &f.runner,
        &fresh_bench(),
        &scenario::by_level("P1").unwrap(),
        c.arcs[0].dc,
        &format!("fault_{fault:?}"),
    )
    .unwrap();
    named(&figs, "vol").clone()
}

#[test]
fn bsource_gate_source_caught_by_vol() {
    caught(&p1_fault_vol(Fault::BsourceGateSource));
}

#[test]
fn swapped_k_caught_by_vol() {
    caught(&p1_fault_vol(Fault::SwapK));
}

#[test]
fn p_as_2_caught_by_vol() {
    caught(&p1_fault_vol(Fault::PAs2));
}
