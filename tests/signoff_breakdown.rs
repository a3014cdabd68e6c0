//! The breakdown model itself: B-source current against I = K*V^p from the table, and the
//! DC levels it gives inv_2 against a first-principles prediction.
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::scenario;
use meltcalc::verify::checks::{bsource, dc_levels, sense};

#[test]
fn bsource_current_matches_table_all_levels() {
    let f = fixture();
    for sc in scenario::table() {
        check(&bsource(&f.runner, &sc).unwrap());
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
    // The brief expects about 0.12 V; the exact figure is the prediction below.
    assert!(rise > 0.05 && rise < 0.25, "VOL rise {rise} V is far from the ~0.12 V expected");
    for fig in dc_levels(&f.runner, fresh_bench, &scenario::by_level("P1").unwrap(), p1, "p1").unwrap() {
        check(&fig);
    }
    for fig in
        dc_levels(&f.runner, fresh_bench, &scenario::by_level("P1").unwrap().with_zero(), fresh, "fresh").unwrap()
    {
        check(&fig);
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
