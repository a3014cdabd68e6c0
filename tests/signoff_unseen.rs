//! 20 off-grid (slew, load) points from a fixed seed: direct ngspice runs against
//! interpolation of the written tables, fresh and P1. Worst error <= max(5 %, 2 ps).
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::verify::checks::unseen;

pub const SEED: u64 = 0x6d65_6c74; // "melt"
pub const POINTS: usize = 20;

#[test]
fn unseen_points_fresh() {
    let f = fixture();
    let b = &benches(&f.setup, &Variant::fresh()).unwrap()[0];
    for fig in unseen(&f.runner, b, f.fresh.cell(), "fresh", POINTS, SEED).unwrap() {
        check(&fig);
    }
}

#[test]
fn unseen_points_p1() {
    let f = fixture();
    let b = &benches(&f.setup, &p1()).unwrap()[0];
    for fig in unseen(&f.runner, b, f.p1.cell(), "p1", POINTS, SEED).unwrap() {
        check(&fig);
    }
}
