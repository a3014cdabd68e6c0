//! Planted faults: each must be caught by a sign-off value outside its tolerance on the arc
//! it touches (not by a simulator error). The same checks pass on the unfaulted libraries
//! (tests/signoff_*.rs), so each check can both pass and fail.
mod common;
use common::*;
use meltcalc::characterize::{Characterized, Variant, benches, characterize};
use meltcalc::liberty::model::Direction;
use meltcalc::scenario;
use meltcalc::verify::bound::{self, UNSEEN};
use meltcalc::verify::checks::{dc_levels, pin_cap, sense};
use meltcalc::verify::faults::{self, Fault};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::unseen::{runs, states, unseen, worst_groups};
use meltcalc::verify::{sta_arc, sta_arc_case, sta_read_check};
use meltcalc::write::liberty::write_library;

const SEED: u64 = 0x6d65_6c74;

fn fresh_bench() -> meltcalc::deck::bench::Bench {
    benches(&fixture().setup, &Variant::fresh()).unwrap().remove(0)
}

/// The fresh library with a Liberty fault, written to a file.
fn faulty_fresh_lib(f: Fault) -> (Characterized, std::path::PathBuf) {
    faulty_lib(&fixture().fresh, f)
}

/// A cell's library with a Liberty fault, written to a file.
fn faulty_lib(fresh: &Characterized, f: Fault) -> (Characterized, std::path::PathBuf) {
    let mut c = fresh.clone();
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
    let f = fixture();
    let figs = unseen(&f.runner, &f.setup, &fresh_bench(), c.cell(), "fault_swap", 20, SEED).unwrap();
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
    let figs = unseen(&f.runner, &f.setup, &fresh_bench(), c.cell(), "fault_length", 20, SEED).unwrap();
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

fn cell(name: &str) -> &'static CellFix {
    cells().iter().find(|c| c.fresh.cell().name == format!("sky130_fd_sc_hd__{name}")).unwrap()
}

fn pins(cell: &meltcalc::liberty::model::Cell, dir: Direction) -> Vec<&str> {
    cell.pins.iter().filter(|p| p.direction == dir).map(|p| p.name.as_str()).collect()
}

/// a21oi_2 B1: the `when` of states !A1&!A2 and !A1&A2 exchanged. With case analysis in state
/// !A1&!A2, OpenSTA now reads the other state's table: against direct ngspice of that state.
#[test]
fn swapped_when_strings_caught_by_case_analysis_against_ngspice() {
    let f = fixture();
    let c = cell("a21oi_2");
    let (faulty, lib) = faulty_lib(&c.fresh, Fault::SwapWhen);
    let b: Vec<_> =
        benches(&c.setup, &Variant::fresh()).unwrap().into_iter().filter(|b| b.state.related_pin == "B1").collect();
    let b = &b[..1];
    assert_eq!(b[0].state.when().as_deref(), Some("!A1&!A2"));
    let r = runs(&f.runner, &c.setup, b, 4, SEED).unwrap();
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = b[0].state.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let mut figs = Vec::new();
    for (k, ((s, l), sim)) in r[0].iter().enumerate() {
        let v =
            sta_arc_case(&scratch(&format!("fault_when_{k}")), &lib, &cell.name, &ins, &outs, "B1", "Y", &case, *s, *l)
                .unwrap()
                .live_values()
                .unwrap();
        figs.push(UNSEEN.figure(
            "fault_when.a21oi_2.cell_rise",
            v.cell_rise,
            sim.cell_rise,
            format!("OpenSTA with case !A1&!A2 at ({s}, {l}) vs ngspice"),
        ));
    }
    caught(&bound::worst(figs).unwrap());
}

/// a21oi_2: the worst group written as the minimum over states, against the independent
/// maximum over the states' direct ngspice runs.
#[test]
fn worst_group_as_minimum_caught_against_the_states_maximum() {
    let f = fixture();
    let c = cell("a21oi_2");
    let (faulty, _) = faulty_lib(&c.fresh, Fault::WorstAsMin);
    let b = benches(&c.setup, &Variant::fresh()).unwrap();
    let r = runs(&f.runner, &c.setup, &b, 10, SEED).unwrap();
    let figs = worst_groups(faulty.cell(), &b, &r, "fault_worst_min.a21oi_2").unwrap();
    caught(named(&figs, "cell_rise"));
}

/// fa_1: SUM's and COUT's tables exchanged, caught by every state against its group.
#[test]
fn swapped_fa_outputs_caught_by_unseen_points() {
    let f = fixture();
    let c = cell("fa_1");
    let (faulty, _) = faulty_lib(&c.fresh, Fault::SwapOutputs);
    let b = benches(&c.setup, &Variant::fresh()).unwrap();
    let r = runs(&f.runner, &c.setup, &b, 10, SEED).unwrap();
    let figs = worst_groups(faulty.cell(), &b, &r, "fault_swap_outputs.fa_1").unwrap();
    caught(named(&figs, "cell_rise"));
    caught(named(&figs, "cell_fall"));
    // The conditioned groups were not touched: the states still agree.
    for fig in states(faulty.cell(), &b, &r, "fault_swap_outputs.fa_1").unwrap() {
        check(&fig);
    }
}

/// mux2i_1 S: the first state's group written with the other state's sense. OpenSTA reads that
/// group's sense; the output level it predicts is against the state's simulated DC level.
#[test]
fn other_state_sense_caught_by_output_level() {
    let f = fixture();
    let c = cell("mux2i_1");
    let (faulty, lib) = faulty_lib(&c.fresh, Fault::OtherStateSense);
    let b: Vec<_> =
        benches(&c.setup, &Variant::fresh()).unwrap().into_iter().filter(|b| b.state.related_pin == "S").collect();
    let st = &b[0].state;
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = st.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let t = &c.fresh.cell().pin("Y").unwrap().timing[0];
    let v = sta_arc_case(
        &scratch("fault_mux_sense"),
        &lib,
        &cell.name,
        &ins,
        &outs,
        "S",
        "Y",
        &case,
        t.cell_rise.index_1[3],
        t.cell_rise.index_2[3],
    )
    .unwrap();
    let g = v.groups.iter().find(|g| g.when_is(st.when().as_deref()).unwrap()).expect("the state's group");
    println!("state {:?}: function gives {}, OpenSTA reads {}", st.when(), st.sense.liberty(), g.sense.liberty());
    caught(&sense(&f.runner, &b[0], g.sense, "fault_mux_sense").unwrap());
}
