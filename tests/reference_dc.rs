//! The reference's DC playback engine (`verify::reference::dc`) on ngspice: the kit's inv_2 and
//! nand3_1 and a damaged inv_2 copy, one deck per cell variant, all in one `run_all`. Levels
//! are judged with pinned bounds (`dc_level` at the rails, `swing_side` against the kit's 20 %
//! output threshold) and by their order.
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, variant_subckt};
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::bound::{DC_LEVEL, SWING_SIDE, Side};
use meltcalc::verify::reference::dc::{OpDut, OpState, playback};
use meltcalc::verify::reference::kit::KitHeader;

const NAND3: &str = "sky130_fd_sc_hd__nand3_1";

fn pins(p: &[&str]) -> Vec<String> {
    p.iter().map(|s| s.to_string()).collect()
}

fn state(input: &str, output: &str, side: &[(&str, bool)], at: &[f64]) -> OpState {
    let side = side.iter().map(|(p, l)| (p.to_string(), *l)).collect();
    OpState { input: input.into(), output: output.into(), side, at: at.to_vec() }
}

#[test]
fn playback_of_inv_2_nand3_1_and_a_damaged_inv_2() {
    let kit = Kit::locate().unwrap();
    let h = KitHeader::read(&kit).unwrap();
    let vdd = h.nom_voltage;
    let runner = Runner::new(&work()).unwrap();
    // The damaged copy as characterisation builds it (only the test calls characterisation).
    let setup = Setup::new(&kit, &runner, CELL).unwrap();
    let p2 = Variant::damaged(meltcalc::scenario::by_level("P2").unwrap(), DEVICE);
    let (copy, _) = variant_subckt(&setup, &p2).unwrap();
    let sweep = [0.0, 0.5 * vdd, vdd];
    let inv = |copy| OpDut {
        cell: CELL.into(),
        inputs: pins(&["A"]),
        outputs: pins(&["Y"]),
        copy,
        states: vec![state("A", "Y", &[], &sweep)],
    };
    let nand = OpDut {
        cell: NAND3.into(),
        inputs: pins(&["A", "B", "C"]),
        outputs: pins(&["Y"]),
        copy: None,
        states: vec![
            state("A", "Y", &[("B", true), ("C", true)], &sweep),
            state("A", "Y", &[("B", false), ("C", true)], &sweep),
        ],
    };
    let duts = [inv(None), nand, inv(Some(copy))];
    let (c0, t0) = (runner.cost(), std::time::Instant::now());
    let got = playback(&runner, &kit, &duts).unwrap();
    println!("ref_op: {}, {:.1} s elapsed", runner.cost().since(&c0), t0.elapsed().as_secs_f64());
    for (d, per) in duts.iter().zip(&got) {
        for (s, v) in d.states.iter().zip(per) {
            println!("{} {}: {:?} V at {:?} V", d.name(), s.describe(), v, s.at);
        }
    }
    let (inv_fresh, nand_on, nand_off, inv_p2) = (&got[0][0], &got[1][0], &got[1][1], &got[2][0]);

    // inv_2: VDD, in between, 0.
    let high = DC_LEVEL.figure("ref_op.inv_2.a0", inv_fresh[0], vdd, "inv_2 Y at A = 0 V");
    let low = DC_LEVEL.figure("ref_op.inv_2.a1", inv_fresh[2], 0.0, "inv_2 Y at A = VDD");
    check(&high);
    check(&low);
    let mid = inv_fresh[1];
    assert!(inv_fresh[0] > mid && mid > inv_fresh[2], "inv_2 falls: {inv_fresh:?}");
    let at_rail = |v: f64| DC_LEVEL.figure("", v, 0.0, "").met() || DC_LEVEL.figure("", v, vdd, "").met();
    assert!(!at_rail(mid), "inv_2 Y at A = VDD/2 lies between the rails: {mid} V");

    // nand3_1 with B = C = 1 follows A; with B = 0 the output stays at VDD whatever A.
    check(&DC_LEVEL.figure("ref_op.nand3_1.b1.a0", nand_on[0], vdd, "nand3_1 Y at A = 0 V, B = C = 1"));
    check(&DC_LEVEL.figure("ref_op.nand3_1.b1.a1", nand_on[2], 0.0, "nand3_1 Y at A = VDD, B = C = 1"));
    for (v, a) in nand_off.iter().zip(&sweep) {
        check(&DC_LEVEL.figure(format!("ref_op.nand3_1.b0.a{a}"), *v, vdd, format!("nand3_1 Y at A = {a} V, B = 0")));
    }
    assert!(nand_off[2] > nand_on[2], "B = 0 holds Y high at A = VDD: {nand_off:?} vs {nand_on:?}");

    // The damaged copy: P2 on X0 lifts VOL past the kit's 20 % output threshold, which the fresh
    // cell stays below.
    let th = h.slew_lower_threshold_pct_fall / 100.0 * vdd;
    let lifted = SWING_SIDE.side_figure("ref_op.inv_2_p2.vol", inv_p2[2], th, Side::Above, "inv_2 P2 X0 Y at A = VDD");
    let fresh = SWING_SIDE.side_figure("ref_op.inv_2.vol", inv_fresh[2], th, Side::Below, "inv_2 Y at A = VDD");
    check(&lifted);
    check(&fresh);
    assert!(inv_p2[2] > inv_fresh[2], "{inv_p2:?} vs {inv_fresh:?}");
}

/// A point with no operating point (a node of the copy that has no DC solution once A is above
/// 0.5 V) fails the playback with an error; no value, stale or default, comes back for it.
#[test]
fn a_point_that_does_not_converge_is_an_error() {
    let kit = Kit::locate().unwrap();
    let runner = Runner::new(&work()).unwrap();
    let setup = Setup::new(&kit, &runner, CELL).unwrap();
    let (mut copy, _) = variant_subckt(&setup, &Variant::fresh()).unwrap();
    copy.name = format!("{CELL}__no_dc");
    // V(n) = 1k * I and I = V(A) * (V(n) < 0.5 ? 1 mA : -1 mA): no V(n) fits once V(A) > 0.5 V.
    copy.extra.push("Rnodc nodc VGND 1k".into());
    copy.extra.push("Bnodc VGND nodc I = V(A,VGND) * (V(nodc,VGND) < 0.5 ? 1m : -1m)".into());
    let dut = OpDut {
        cell: CELL.into(),
        inputs: pins(&["A"]),
        outputs: pins(&["Y"]),
        copy: Some(copy),
        states: vec![state("A", "Y", &[], &[0.0, 1.8, 0.0])],
    };
    let c0 = runner.cost();
    let e = playback(&runner, &kit, &[dut]).unwrap_err();
    println!("{e}\nref_op (never cached, it fails): {}", runner.cost().since(&c0));
    assert!([306, 307].contains(&e.code), "{e}");
}
