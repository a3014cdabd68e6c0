//! Unseen points: per cell, a fixed-seed sample of off-grid (slew, load) points run on every
//! state arc, direct ngspice against interpolation of the written tables: each state against
//! its own `when` group, and the maximum over each sense's states against the unconditioned
//! group. Worst error <= max(5 %, 2 ps) per cell and arc class. Also inv_2 under P1.
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::verify::unseen::{runs, states, unseen, worst_groups};

pub const SEED: u64 = 0x6d65_6c74; // "melt"
/// Points per state arc.
pub const POINTS: usize = 10;

#[test]
fn unseen_points_every_state_of_the_eight_cells() {
    let f = fixture();
    for c in cells() {
        let b = benches(&c.setup, &Variant::fresh()).unwrap();
        let r = runs(&f.runner, &c.setup, &b, POINTS, SEED).unwrap();
        let tag = short(&c.fresh.cell().name);
        for fig in states(c.fresh.cell(), &b, &r, tag).unwrap() {
            check(&fig);
        }
        for fig in worst_groups(c.fresh.cell(), &b, &r, tag).unwrap() {
            check(&fig);
        }
    }
}

#[test]
fn unseen_points_p1() {
    let f = fixture();
    let b = &benches(&f.setup, &p1()).unwrap()[0];
    for fig in unseen(&f.runner, &f.setup, b, f.p1.cell(), "inv_2_p1", 20, SEED).unwrap() {
        check(&fig);
    }
}
