//! Planted faults: each must be caught by a sign-off value outside its tolerance on the arc
//! it touches (not by a simulator error). The same checks pass on the unfaulted libraries
//! (tests/signoff_*.rs), so each check can both pass and fail.
mod common;
use common::*;
use meltcalc::characterize::{Characterized, Outcome, Setup, Variant, benches, characterize, characterize_variant};
use meltcalc::liberty::model::Direction;
use meltcalc::measure::swing::{Miss, output_thresholds};
use meltcalc::scenario;
use meltcalc::verify::bound::{self, UNSEEN};
use meltcalc::verify::breakdown::{bsource, dc_levels};
use meltcalc::verify::checks::{pin_cap, reference_caps, sense};
use meltcalc::verify::faults::{self, Fault};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::readback::pin_names as pins;
use meltcalc::verify::swing::swing_sides;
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
    // One folder per call: tests run in parallel and several plant the same fault.
    static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let n = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let p = scratch(&format!("fault_{f:?}_{}_{n}", short(&c.cell().name))).join("faulty.lib");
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
    // OpenSTA gives min/max over the edges; rise > fall for this pin in the project's measurement
    let c = f.fresh.cell().pin("A").unwrap();
    let written = if c.rise_capacitance >= c.fall_capacitance {
        (a.cap_max_pf, a.cap_min_pf)
    } else {
        (a.cap_min_pf, a.cap_max_pf)
    };
    // Against the second method (the AC reference), which shares no deck or measure with the
    // characterisation that wrote the value.
    let refs = reference_caps(&f.runner, &[(&f.setup, &Variant::fresh())]).unwrap();
    caught(&pin_cap(&refs[0], "A", written, "fault_cap").unwrap());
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
    let faulty = faults::setup(Fault::LengthDoubled, &f.setup, &f.runner).unwrap();
    let c = characterize(&f.runner, &faulty, &Variant::fresh()).unwrap();
    let figs = unseen(&f.runner, &f.setup, &fresh_bench(), c.cell(), "fault_length", 20, SEED).unwrap();
    caught(named(&figs, "cell_fall"));
}

/// A breakdown fault in the deck: characterise `setup`'s cell at P1 on `device` with it, then
/// predict the DC levels of the first state from `related_pin` from the fresh I-V and the
/// committed table. The VOL figure of that arc.
fn p1_fault_vol(setup: &Setup, device: &str, related_pin: &str, fault: Fault) -> Figure {
    let f = fixture();
    let sc = scenario::by_level("P1").unwrap();
    let v = faults::variant(fault, &Variant::damaged(faults::scenario(fault, &sc), device));
    let out = characterize_variant(&f.runner, setup, &v).unwrap();
    let fresh = benches(setup, &Variant::fresh()).unwrap();
    let k = fresh.iter().position(|b| b.state.related_pin == related_pin).unwrap();
    let tag = format!("fault_{fault:?}.{}.P1.{device}.{}", short(&setup.base.name), fresh[k].arc_name());
    let figs = dc_levels(&f.runner, &fresh[k], &sc, device, out.swings()[k].dc, &tag).unwrap();
    named(&figs, "vol").clone()
}

#[test]
fn bsource_gate_source_caught_by_vol() {
    caught(&p1_fault_vol(&fixture().setup, DEVICE, "A", Fault::BsourceGateSource));
}

#[test]
fn swapped_k_caught_by_vol() {
    caught(&p1_fault_vol(&fixture().setup, DEVICE, "A", Fault::SwapK));
}

#[test]
fn p_as_2_caught_by_vol() {
    caught(&p1_fault_vol(&fixture().setup, DEVICE, "A", Fault::PAs2));
}

/// nand3_1 P1 on X3 (gate A, drain Y), state A -> Y when B&C: the source moved to gate-source
/// (X3's inner node, a_193_47#) leaves the output node alone, and the VOL shift vanishes.
#[test]
fn nand3_1_bsource_gate_source_caught_by_vol() {
    caught(&p1_fault_vol(&cell("nand3_1").setup, "X3", "A", Fault::BsourceGateSource));
}

#[test]
fn nand3_1_swapped_k_caught_by_vol() {
    caught(&p1_fault_vol(&cell("nand3_1").setup, "X3", "A", Fault::SwapK));
}

#[test]
fn nand3_1_p_as_2_caught_by_vol() {
    caught(&p1_fault_vol(&cell("nand3_1").setup, "X3", "A", Fault::PAs2));
}

/// The B-source line of the generated deck carries the faulty table reading: swept alone it
/// is not I = K*V^p of Table I.
#[test]
fn p_as_2_and_swapped_k_caught_by_the_bsource_line() {
    let f = fixture();
    let sc = scenario::by_level("P1").unwrap();
    for fault in [Fault::PAs2, Fault::SwapK] {
        let b = &benches(&f.setup, &Variant::damaged(faults::scenario(fault, &sc), DEVICE)).unwrap()[0];
        caught(&bsource(&f.runner, b, &sc, &format!("fault_{fault:?}.inv_2.P1.X0")).unwrap());
    }
}

/// The partial-swing classification with its thresholds left in units of VDD: inv_2 P2 on X0
/// (VOL 0.62 V) is classified as missing the 50 % delay threshold too (0.5 V where the kit's
/// is 0.9 V). The transient at the grid's slowest point goes below 0.9 V.
#[test]
fn swing_thresholds_in_vdd_caught_by_the_transient() {
    let f = fixture();
    let v = Variant::damaged(scenario::by_level("P2").unwrap(), DEVICE);
    let out = characterize_variant(&f.runner, &f.setup, &v).unwrap();
    let b = benches(&f.setup, &v).unwrap();
    let mut swings = out.swings();
    faults::swings(Fault::SwingThresholdsInVdd, &mut swings, &b[0].th);
    let figs = swing_sides(&f.runner, &f.setup, &b, &swings, "fault_swing_vdd.inv_2.P2.X0").unwrap();
    caught(named(&figs, "output_threshold_pct_fall.vol"));
    caught(named(&figs, "output_threshold_pct_rise.vol"));
}

/// Classifications on the wrong side, both ways: nand3_1 P1 on X3 (VOL 0.3686 V, missing the
/// 20 % thresholds at 0.36 V) with its misses dropped, and inv_2 P1 (VOL 0.12 V, timable) with
/// a miss of the 20 % threshold added.
#[test]
fn wrong_side_classifications_caught_by_the_transient() {
    let f = fixture();
    let c = cell("nand3_1");
    let v = Variant::damaged(scenario::by_level("P1").unwrap(), "X3");
    let mut swings = characterize_variant(&f.runner, &c.setup, &v).unwrap().swings();
    assert!(swings[0].misses.iter().any(|m| m.threshold == "slew_lower_threshold_pct_fall"), "{swings:?}");
    swings.iter_mut().for_each(|s| s.misses.clear());
    let b = benches(&c.setup, &v).unwrap();
    let figs = swing_sides(&f.runner, &c.setup, &b, &swings, "fault_dropped_miss.nand3_1.P1.X3").unwrap();
    caught(named(&figs, "A.Y.B1_C1.slew_lower_threshold_pct_fall.vol"));

    let mut swings = Outcome::Timable(Box::new(f.p1.clone())).swings();
    let b = benches(&f.setup, &p1()).unwrap();
    let (threshold, volts) = output_thresholds(&b[0].th, b[0].vdd)[3];
    assert_eq!(threshold, "slew_lower_threshold_pct_fall");
    let value = swings[0].dc.vol;
    swings[0].misses.push(Miss { threshold, volts, level: "VOL", value });
    let figs = swing_sides(&f.runner, &f.setup, &b, &swings, "fault_added_miss.inv_2.P1.X0").unwrap();
    caught(named(&figs, &format!("{threshold}.vol")));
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

/// nand3_1 P1 on X2 (partial swing: VOL 0.2027 V) written with every timing_sense flipped:
/// the sense OpenSTA reads for the first state predicts the direction opposite to the one the
/// output takes in ngspice.
#[test]
fn wrong_timing_sense_on_a_partial_swing_variant_caught_by_direction() {
    let f = fixture();
    let d = damaged_sample().iter().find(|d| d.tag() == "nand3_1.P1.X2").expect("nand3_1 P1 on X2 in the sample");
    let (faulty, lib) = faulty_lib(d.timable().expect("nand3_1 P1 on X2 is timable"), Fault::WrongSense);
    let b = &benches(d.setup(), &d.variant).unwrap()[0];
    let cell = faulty.cell();
    let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
    let case: Vec<(&str, bool)> = b.state.side.iter().map(|(p, v)| (p.as_str(), *v)).collect();
    let t = &cell.pin(&b.state.pin).unwrap().timing[0];
    let (s, l) = (t.cell_rise.index_1[2], t.cell_rise.index_2[2]);
    let (rp, pin) = (&b.state.related_pin, &b.state.pin);
    let v =
        sta_arc_case(&scratch("fault_sense_nand3_x2"), &lib, &cell.name, &ins, &outs, rp, pin, &case, s, l).unwrap();
    // With the constants of the state OpenSTA disables an edge against the function's sense,
    // so the group is found by its `when`, live or not: the sense is what OpenSTA read.
    let g = v.groups.iter().find(|g| g.when_is(b.state.when().as_deref()).unwrap()).expect("the state's group");
    assert_ne!(g.sense, b.state.sense, "the fault flips the sense OpenSTA reads");
    caught(&sense(&f.runner, b, g.sense, "fault_sense.nand3_1.P1.X2").unwrap());
}

/// The DC sample's variant `tag` with a DC fault applied to what the DC rounds are handed and
/// give back, played back against the reference: its figures, per arc state.
fn dc_fault_figures(tag: &str, fault: Fault) -> (Vec<meltcalc::dc::Transfer>, Vec<Vec<Figure>>) {
    use meltcalc::verify::dc::{Case, figures, play};
    let f = fixture();
    let d = dc_sample().iter().find(|d| d.tag == tag).unwrap();
    let clean = benches(d.setup, &d.variant).unwrap();
    let states: Vec<_> = clean.iter().map(|b| b.state.clone()).collect();
    let mut t = meltcalc::dc::procedure::transfers(&f.runner, &faults::dc_benches(fault, &clean)).unwrap();
    faults::dc_transfers(fault, &mut t, &states).unwrap();
    let case = Case { tag: format!("fault_{fault:?}.{tag}"), setup: d.setup, variant: &d.variant, transfers: &t };
    let played = play(&f.runner, &meltcalc::kit::Kit::locate().unwrap(), &[case]).unwrap().remove(0);
    let figs = t.iter().zip(&played).map(|(x, p)| figures(x, p, &format!("fault_{fault:?}.{tag}")).unwrap()).collect();
    (t, figs)
}

#[test]
fn dc_swapped_vil_and_vih_caught_by_the_side_of_unity() {
    let (_, figs) = dc_fault_figures("inv_2.fresh", Fault::DcSwapUnity);
    caught(named(&figs[0], ".vil_side"));
    caught(named(&figs[0], ".vih_side"));
}

#[test]
fn dc_margins_with_swapped_levels_caught_by_playback() {
    let (_, figs) = dc_fault_figures("inv_2.fresh", Fault::DcMarginsSwappedLevels);
    caught(named(&figs[0], ".nml"));
    caught(named(&figs[0], ".nmh"));
}

#[test]
fn dc_curve_of_the_wrong_state_caught_by_playback() {
    let (t, figs) = dc_fault_figures("nand3_1.fresh", Fault::DcWrongState);
    let k = t.iter().position(|t| !t.state.side.is_empty()).unwrap();
    caught(named(&figs[k], ".curve"));
}

#[test]
fn dc_sweep_short_of_the_rail_caught_by_the_level_at_the_rail() {
    // inv_2 P2: VOL read at 1.7 V input (its VOL still moves with the input there)
    let (_, figs) = dc_fault_figures("inv_2.P2.X0", Fault::DcShortSweep);
    caught(named(&figs[0], ".vol"));
}

/// Each planted fault changes what it claims to change, on the cell or arc its catching test
/// uses (a fault that changed nothing would be "caught" by a check that cannot pass). The
/// match has no catch-all: a new fault must say here what it changes.
#[test]
fn every_fault_changes_its_target() {
    use meltcalc::liberty::model::{Cell, Timing, TimingSense};
    let f = fixture();
    let inv = f.fresh.cell();
    let faulty_cell = |c: &Characterized, fault: Fault| faulty_lib(c, fault).0.cell().clone();
    let group = |c: &Cell, pin: &str, rp: &str, when: Option<&str>| -> Timing {
        let p = c.pin(pin).unwrap();
        p.timing.iter().find(|t| t.related_pin == rp && t.when.as_deref() == when).unwrap().clone()
    };
    let sc = scenario::by_level("P1").unwrap();
    for fault in faults::ALL {
        match fault {
            Fault::SwapRiseFall => {
                let (a, b) = (group(inv, "Y", "A", None), group(&faulty_cell(&f.fresh, fault), "Y", "A", None));
                assert!(
                    a.cell_rise != a.cell_fall && b.cell_rise == a.cell_fall && b.fall_transition == a.rise_transition
                );
            }
            Fault::CapUnit => {
                let (a, b) = (inv.pin("A").unwrap(), faulty_cell(&f.fresh, fault).pin("A").unwrap().clone());
                assert_eq!(b.capacitance.unwrap(), 1000.0 * a.capacitance.unwrap());
                assert_eq!(b.rise_capacitance.unwrap(), 1000.0 * a.rise_capacitance.unwrap());
            }
            Fault::WrongSense => {
                let b = group(&faulty_cell(&f.fresh, fault), "Y", "A", None);
                assert_eq!(
                    (group(inv, "Y", "A", None).timing_sense, b.timing_sense),
                    (TimingSense::NegativeUnate, TimingSense::PositiveUnate)
                );
            }
            Fault::LengthDoubled => {
                let s = faults::setup(fault, &f.setup, &f.runner).unwrap();
                let dev = faults::doubled_device(&f.setup).unwrap();
                let l = |s: &Setup| s.base.device(&dev).unwrap().param("l").unwrap().to_string();
                assert_eq!((l(&f.setup).as_str(), l(&s).as_str()), ("150000u", "300000u"), "{dev}");
                assert_ne!(s.models, f.setup.models, "models pruned for the new size");
            }
            Fault::BsourceGateSource => {
                let node = |v: &Variant| benches(&f.setup, v).unwrap()[0].breakdown.clone().unwrap().2;
                let v = p1();
                assert_ne!(node(&v), node(&faults::variant(fault, &v)), "the source's second terminal moved");
            }
            Fault::SwapK | Fault::PAs2 => {
                let s = faults::scenario(fault, &sc);
                let ok = if fault == Fault::SwapK {
                    s.oh.k == sc.ol.k && s.ol.k == sc.oh.k && sc.oh.k != sc.ol.k
                } else {
                    s.oh.p == 2.0 && s.ol.p == 2.0 && sc.ol.p != 2.0
                };
                assert!(ok, "{fault:?}: {s:?}");
                assert_ne!(s.bsource("B", "g", "d"), sc.bsource("B", "g", "d"), "{fault:?}: the deck's source line");
            }
            Fault::SwapWhen => {
                let a21 = cell("a21oi_2").fresh.cell();
                let faulty = faulty_cell(&cell("a21oi_2").fresh, fault);
                let (x, y) = (group(a21, "Y", "B1", Some("!A1&!A2")), group(&faulty, "Y", "B1", Some("!A1&!A2")));
                assert!(x.cell_rise != y.cell_rise, "a21oi_2 B1 when !A1&!A2 now holds another state's tables");
            }
            Fault::WorstAsMin => {
                let a21 = cell("a21oi_2").fresh.cell();
                let faulty = faulty_cell(&cell("a21oi_2").fresh, fault);
                assert!(group(a21, "Y", "B1", None).cell_rise != group(&faulty, "Y", "B1", None).cell_rise);
            }
            Fault::SwapOutputs => {
                let fa = cell("fa_1").fresh.cell();
                let faulty = faulty_cell(&cell("fa_1").fresh, fault);
                let w = |c: &Cell, pin: &str| {
                    c.pin(pin)
                        .unwrap()
                        .timing
                        .iter()
                        .find(|t| t.when.is_none() && t.related_pin == "CIN")
                        .unwrap()
                        .cell_rise
                        .clone()
                };
                assert!(w(&faulty, "COUT") == w(fa, "SUM") && w(fa, "COUT") != w(fa, "SUM"));
            }
            Fault::OtherStateSense => {
                let mux = cell("mux2i_1").fresh.cell();
                let faulty = faulty_cell(&cell("mux2i_1").fresh, fault);
                let senses = |c: &Cell| -> Vec<TimingSense> {
                    c.pin("Y").unwrap().timing.iter().filter(|t| t.related_pin == "S").map(|t| t.timing_sense).collect()
                };
                assert_ne!(senses(mux), senses(&faulty));
            }
            Fault::SwingThresholdsInVdd => {
                let v = Variant::damaged(scenario::by_level("P2").unwrap(), DEVICE);
                let b = benches(&f.setup, &v).unwrap();
                let mut swings = characterize_variant(&f.runner, &f.setup, &v).unwrap().swings();
                let before: usize = swings.iter().map(|s| s.misses.len()).sum();
                faults::swings(fault, &mut swings, &b[0].th);
                let after: usize = swings.iter().map(|s| s.misses.len()).sum();
                assert!(after > before, "inv_2 P2 misses {before} thresholds, {after} under the fault");
            }
            Fault::WhenIgnoresCase => {
                let mut lib = cell("a21oi_2").fresh.library.clone();
                let whens = |l: &meltcalc::liberty::model::Library| {
                    l.cells[0].pins.iter().flat_map(|p| &p.timing).filter(|t| t.when.is_some()).count()
                };
                let before = whens(&lib);
                faults::liberty(Some(fault), &mut lib);
                assert!(before > 0 && whens(&lib) == 0);
            }
            Fault::RampScaled => {
                use meltcalc::deck::stimulus::{Stimulus, TMAX_NS};
                let b = &benches(&f.setup, &Variant::fresh()).unwrap()[0];
                let d = b.nldm(&Stimulus::new(0.1, 0.01, &b.th, TMAX_NS), "ramp").unwrap();
                assert_ne!(faults::deck(fault, &d).text, d.text, "the NLDM deck's ramps change");
                let dc = b.dc_transfer(meltcalc::characterize::DC_STEP).unwrap();
                assert_eq!(faults::deck(fault, &dc), dc, "other decks stay");
            }
            Fault::DcSwapUnity | Fault::DcMarginsSwappedLevels | Fault::DcShortSweep => {
                let d = dc_sample().iter().find(|d| d.tag == "inv_2.P2.X0").unwrap();
                let states: Vec<_> = d.transfers.iter().map(|t| t.state.clone()).collect();
                let mut t = d.transfers.clone();
                faults::dc_transfers(fault, &mut t, &states).unwrap();
                let (a, b) = (&d.transfers[0], &t[0]);
                let changed = match fault {
                    Fault::DcSwapUnity => a.vil == b.vih && a.vih == b.vil && a.vil != a.vih,
                    Fault::DcMarginsSwappedLevels => {
                        b.nml != a.nml && b.nmh != a.nmh && b.vol == a.vol && b.voh == a.voh && b.vil == a.vil
                    }
                    _ => {
                        let end = a.vdd - faults::SHORT_SWEEP;
                        b.curve.last().unwrap().0 <= end
                            && b.vol != a.vol
                            && b.vol == a.at(b.curve.last().unwrap().0).unwrap()
                    }
                };
                assert!(changed, "{fault:?}: {a:?} -> {b:?}");
            }
            Fault::DeadArcSlews => {
                // The accurate mode's remedies lose live_slews, and on a synthesized case with its
                // path's constants some slew then differs.
                let acc = meltcalc::dcalc::Mode::Accurate.remedies();
                let mut r = acc;
                faults::remedies(fault, &mut r);
                assert!(acc.live_slews && !r.live_slews && r.causal_inputs == acc.causal_inputs);
                let libs = fresh_libs();
                let text = std::fs::read_to_string(root().join("tests/cases/synth/alu8_mapped.v")).unwrap();
                let flat = meltcalc::netlist::flatten(&meltcalc::netlist::parse(&text).unwrap(), "alu8").unwrap();
                let mut cons = meltcalc::dcalc::Constraints::uniform(&flat, SYNTH_SLEW, SYNTH_LOAD);
                let free = meltcalc::dcalc::Dcalc::new(&libs, &flat, &cons).unwrap();
                let chosen = meltcalc::verify::path::sensitize::worst_paths(&free, SYNTH_SEED).unwrap();
                cons.case = chosen[0].case.iter().cloned().collect();
                let a = meltcalc::dcalc::Dcalc::with_remedies(&libs, &flat, &cons, acc).unwrap();
                let b = meltcalc::dcalc::Dcalc::with_remedies(&libs, &flat, &cons, r).unwrap();
                assert!(a.slew != b.slew, "{fault:?}: no slew changed");
            }
            Fault::CaseWrongPort => {
                let clean: Vec<(String, bool)> = [("a[0]", true), ("a[1]", true), ("a[2]", false), ("b", true)]
                    .map(|(p, v)| (p.to_string(), v))
                    .into();
                let mut c = clean.clone();
                faults::case(fault, &mut c);
                let moved: Vec<usize> = (0..c.len()).filter(|&k| c[k] != clean[k]).collect();
                assert_eq!(moved, [2], "{fault:?}: a[1]'s constant lands on a[2] and nothing else moves");
                assert_eq!(c[2], ("a[2]".to_string(), true));
            }
            Fault::DcWrongState => {
                let d = dc_sample().iter().find(|d| d.tag == "nand3_1.fresh").unwrap();
                let clean = benches(d.setup, &d.variant).unwrap();
                let faulty = faults::dc_benches(fault, &clean);
                let k = clean.iter().position(|b| !b.state.side.is_empty()).unwrap();
                assert_ne!(clean[k].state.side, faulty[k].state.side, "one side input flipped");
                assert_ne!(clean[k].dc_sweep(0.001, 1800).unwrap().text, faulty[k].dc_sweep(0.001, 1800).unwrap().text);
                let mut t = d.transfers.clone();
                t[k].state = faulty[k].state.clone();
                faults::dc_transfers(fault, &mut t, &d.transfers.iter().map(|t| t.state.clone()).collect::<Vec<_>>())
                    .unwrap();
                assert_eq!(t[k].state, clean[k].state, "the curve is written under the true state");
            }
            Fault::SwapMinMax => {
                use meltcalc::dcalc::calc::{Arrivals, Event};
                let e = |t: f64| Some(Event { time: t, via: None, delay: 0.0, slew: 0.0 });
                let mut a =
                    Arrivals { from: vec![0], at: [vec![[e(1.0), e(2.0)]], vec![[e(3.0), e(4.0)]]], warnings: vec![] };
                let clean = a.at.clone();
                faults::arrivals(fault, &mut a);
                assert!(a.at[0] == clean[1] && a.at[1] == clean[0]);
            }
        }
        println!("{fault:?}: changes its target");
    }
}
