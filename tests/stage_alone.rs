//! One stage alone in ngspice (`verify::path::stage`) on the kit's nor2_4: the table copy
//! matches the slew and load copies when nothing changes, a bigger load is slower, and a side
//! input that switches well before the path pin leaves the delay nearly as it is. Four runs.

use meltcalc::characterize::Setup;
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::bound::{STAGE_LOAD_SLOWER, STAGE_SIDE_EARLY, STAGE_SIDE_LATE, Side};
use meltcalc::verify::path::pruned_models;
use meltcalc::verify::path::stage::{Moving, StageAlone, StageCase, stage_deck};
use std::path::PathBuf;

const CELL: &str = "sky130_fd_sc_hd__nor2_4";

#[test]
fn nor2_4_alone_table_slew_load_mis() {
    let kit = Kit::locate().expect("kit");
    let work = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-work");
    let runner = Runner::new(&work).expect("runner");
    let setup = Setup::new(&kit, &runner, CELL).expect("setup");
    let models = pruned_models(&kit, &[&setup.base], &runner.models_dir()).expect("models");
    let header = &setup.kit_lib.header;
    // A falls, Y rises; B falls too, `skew` ns from A's crossing.
    let case = |name: &str, b_rises: bool, skew: f64, spice_slew: f64, spice_load: f64| StageCase {
        name: format!("stage.smoke.{name}"),
        subckt: &setup.base,
        cell: setup.kit_cell(),
        out_pin: "Y".into(),
        out_rises: true,
        path_pin: "A".into(),
        path_rises: false,
        constants: vec![],
        moving: vec![Moving { pin: "B".into(), rises: b_rises, skew, slew: 0.05, shape: None }],
        calc_slew: 0.05,
        calc_load: 0.01,
        spice_slew,
        spice_load,
        spice_shape: None,
        fanout: vec![],
        port_load: 0.0,
    };
    let cases = [
        case("same", false, -0.3, 0.05, 0.01),
        case("bigger", false, 0.0, 0.1, 0.03),
        case("late_b", false, 0.3, 0.05, 0.01),
        case("early_b", false, -2.0, 0.05, 0.01),
    ];
    let decks: Vec<_> = cases.iter().map(|c| stage_deck(c, &models, header).unwrap()).collect();
    // B rising makes Y fall: no rising output with it moving.
    let e = stage_deck(&case("b_rises", true, -0.3, 0.05, 0.01), &models, header).unwrap_err();
    assert_eq!(e.code, 737, "{e}");
    println!("B rising 0.3 ns before A: {e}");

    let before = runner.cost();
    let m = runner.run_all(&decks.iter().map(|d| d.deck.clone()).collect::<Vec<_>>()).unwrap();
    let cost = runner.cost().since(&before);
    let r: Vec<StageAlone> = decks.iter().zip(&m).map(|(d, m)| d.read(m).unwrap()).collect();
    for (c, a) in cases.iter().zip(&r) {
        println!(
            "{}: B skew {:+} ns, slew {} ns, load {} pF: table {:.5} slew {:.5} load {:.5} mis {:.5} ns",
            c.name,
            c.moving[0].skew,
            c.spice_slew,
            c.spice_load,
            a.table,
            a.slew,
            a.load,
            a.mis.unwrap()
        );
    }
    println!("{cost}; {:.2} core-s per deck", cost.cpu_seconds() / cost.runs.max(1) as f64);

    // Nothing changes between copies 0-2: the same delay.
    let same = &r[0];
    // The copies differ only in their time points (the runs' lengths differ): the step's bound.
    for (what, v) in [("slew", same.slew), ("load", same.load)] {
        let f = meltcalc::verify::bound::STEP.figure(
            format!("stage_alone.same.{what}"),
            v,
            same.table,
            format!("{same:?}"),
        );
        assert!(f.met(), "{}", f.line());
    }
    // B low well before A falls: copy 3 is nearly copy 2. Not exactly: the PMOS stack is
    // VPWR-A-mid-B-Y, and B's PMOS passes mid down to Y only to about |Vtp| before it turns off,
    // where the DC operating point of copy 2 has mid at 0 V. So with B's edge in the past, A's
    // PMOS starts from a charged mid and Y rises a little sooner (2 % after 0.3 ns, 1 % after
    // 2 ns: mid leaks down slowly). The whole-path run has that history too.
    let mis = same.mis.unwrap();
    let f = STAGE_SIDE_EARLY.figure("stage_alone.same.mis", mis, same.load, "B 0.3 ns before A vs B held");
    println!("{}", f.line());
    assert!(mis <= same.load && f.met(), "{}; {same:?}", f.line());
    let early = r[3].mis.unwrap();
    assert!(early <= same.load && same.load - early < same.load - mis, "{:?}", r[3]);
    // Three times the load: slower.
    let f = STAGE_LOAD_SLOWER.margin_figure(
        "stage_alone.bigger.load",
        r[1].load,
        r[1].slew,
        Side::Above,
        "0.03 pF vs 0.01 pF",
    );
    println!("{}", f.line());
    assert!(f.met(), "{}; {:?}", f.line(), r[1]);
    // B falling 0.3 ns after A: Y rises only after B falls.
    let f = STAGE_SIDE_LATE.margin_figure(
        "stage_alone.late_b.mis",
        r[2].mis.unwrap(),
        r[2].load,
        Side::Above,
        "B 0.3 ns after A vs B held",
    );
    println!("{}", f.line());
    assert!(f.met(), "{}; {:?}", f.line(), r[2]);
}
