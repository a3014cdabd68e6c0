//! The breakdown model itself: the B-source line of each level's generated inv_2 deck against
//! I = K*V^p from the table, and the DC levels it gives inv_2 and nand3_1 against a
//! first-principles prediction.
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches, characterize_variant};
use meltcalc::scenario;
use meltcalc::verify::bound::VOL_RISE_P1;
use meltcalc::verify::breakdown::{bsource, dc_levels, line_against_table};
use meltcalc::verify::checks::sense;

#[test]
fn bsource_line_of_each_generated_deck_matches_table_all_levels() {
    let f = fixture();
    for sc in scenario::table() {
        let dev = f.setup.default_device(sc.stress).unwrap();
        let b = &benches(&f.setup, &Variant::damaged(sc.clone(), &dev)).unwrap()[0];
        check(&bsource(&f.runner, b, &sc, &format!("inv_2.{}.{dev}", sc.level)).unwrap());
    }
}

/// The reference's own breakdown source (`verify::reference::breakdown`, its own expression
/// text), as it places it in inv_2's copy, swept alone at +-1 V and +-VDD against Table I, all
/// six levels: the same figure as characterisation's line above.
#[test]
fn reference_bsource_line_matches_table_all_levels() {
    use meltcalc::verify::reference::breakdown::RefBreakdown;
    let f = fixture();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let netlist = std::fs::read_to_string(kit.cells_spice()).unwrap();
    for sc in scenario::table() {
        let dev = f.setup.default_device(sc.stress).unwrap();
        let (name, text) = RefBreakdown::new(&sc, &dev).subckt(&netlist, CELL, &["Y".to_string()]).unwrap();
        let lines: Vec<&str> = text.lines().filter(|l| l.starts_with("Bref_")).collect();
        assert_eq!(lines.len(), 1, "{name}: one breakdown source");
        let tag = format!("bsource.reference.inv_2.{}.{dev}", sc.level);
        let vdd = meltcalc::verify::reference::kit::KitHeader::read(&kit).unwrap().nom_voltage;
        check(
            &line_against_table(&f.runner, lines[0], &format!("the reference's copy {name}"), vdd, &sc, &tag).unwrap(),
        );
    }
}

#[test]
fn p1_raises_vol_by_the_predicted_amount() {
    let f = fixture();
    let fresh_bench = &benches(&f.setup, &Variant::fresh()).unwrap()[0];
    let (fresh, p1) = (f.fresh.arcs[0].dc, f.p1.arcs[0].dc);
    let rise = p1.vol - fresh.vol;
    println!(
        "VOL fresh {:.4} V, P1 {:.4} V: rise {:.4} V; VOH fresh {:.4} V, P1 {:.4} V",
        fresh.vol, p1.vol, rise, fresh.voh, p1.voh
    );
    // The project's own plausibility window, 0.05..0.25 V (VOL_RISE_P1 about the window's
    // centre), around the rise Table I's P1 level gives inv_2 (measured 0.122 V); the
    // specification states no figure for it, and the exact figure is the prediction below.
    check(&VOL_RISE_P1.figure("inv_2.P1.vol_rise", rise, 0.15, "VOL rise P1 - fresh, window centre 0.15 V"));
    let sc = scenario::by_level("P1").unwrap();
    for fig in dc_levels(&f.runner, fresh_bench, &sc, DEVICE, p1, "p1").unwrap() {
        check(&fig);
    }
    for fig in dc_levels(&f.runner, fresh_bench, &sc.with_zero(), DEVICE, fresh, "fresh").unwrap() {
        check(&fig);
    }
}

/// Every state of `cell` damaged at `level` on `device`: its classified DC levels against the
/// prediction from the fresh I-V of the same state.
fn dc_levels_every_state(setup: &Setup, level: &str, device: &str) {
    let f = fixture();
    let sc = scenario::by_level(level).unwrap();
    let out = characterize_variant(&f.runner, setup, &Variant::damaged(sc.clone(), device)).unwrap();
    let fresh = benches(setup, &Variant::fresh()).unwrap();
    for (b, s) in fresh.iter().zip(out.swings()) {
        let tag = format!("{}.{level}.{device}.{}", short(&setup.base.name), b.arc_name());
        for fig in dc_levels(&f.runner, b, &sc, device, s.dc, &tag).unwrap() {
            check(&fig);
        }
    }
}

/// inv_2 at every level on its default device (P1..P3 on NMOS X0, N1..N3 on PMOS X1, gate A
/// and drain Y each), timable or not.
#[test]
fn every_level_of_inv_2_gives_the_predicted_dc_levels() {
    let f = fixture();
    for sc in scenario::table() {
        dc_levels_every_state(&f.setup, &sc.level, &f.setup.default_device(sc.stress).unwrap());
    }
}

/// nand3_1 P1 on X3 (gate A, drain Y): in state A -> Y the gate is the arc's input, in B -> Y
/// and C -> Y it is a side input held high.
#[test]
fn nand3_1_p1_gives_the_predicted_dc_levels_in_every_state() {
    dc_levels_every_state(&cell("nand3_1").setup, "P1", "X3");
}

/// Where the prediction does not hold, it says so: nand3_1's X2 (drain on the internal stack
/// node) and fa_1's X24 (gate on an internal node).
#[test]
fn dc_prediction_refuses_a_source_off_the_output_or_off_an_ideal_gate() {
    let f = fixture();
    let sc = scenario::by_level("P1").unwrap();
    let levels = meltcalc::measure::dc::DcLevels { voh: 1.8, vol: 0.0 };
    for (name, device, pin, what) in
        [("nand3_1", "X2", "Y", "not the arc's output"), ("fa_1", "X24", "COUT", "neither the arc's input")]
    {
        let b = benches(&cell(name).setup, &Variant::fresh()).unwrap().into_iter().find(|b| b.state.pin == pin);
        let e = dc_levels(&f.runner, &b.unwrap(), &sc, device, levels, "refused").unwrap_err();
        println!("{e}");
        assert_eq!(e.code, 718);
        assert!(e.msg.contains(what) && e.msg.contains(device), "{e}");
    }
}

#[test]
fn written_sense_matches_simulated_output_level() {
    let f = fixture();
    for (v, c, tag) in [(Variant::fresh(), &f.fresh, "fresh"), (p1(), &f.p1, "p1")] {
        let b = &benches(&f.setup, &v).unwrap()[0];
        let t = &c.cell().pin("Y").unwrap().timing[0];
        check(&sense(&f.runner, b, t.timing_sense, tag).unwrap());
    }
}
