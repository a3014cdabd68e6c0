//! OpenSTA and Yosys read what meltcalc wrote: no Warning/Error, and values read back
//! through OpenSTA equal the written ones.
mod common;
use common::*;
use meltcalc::liberty::model::TimingSense;
use meltcalc::verify::bound::{STA_READBACK_CAP, STA_READBACK_TABLE};
use meltcalc::verify::{sta_arc, sta_read_check, yosys_map};

fn libs() -> Vec<(std::path::PathBuf, &'static meltcalc::liberty::model::Cell)> {
    let f = fixture();
    vec![(f.fresh_lib.clone(), f.fresh.cell()), (f.p1_lib.clone(), f.p1.cell())]
}

#[test]
fn opensta_reads_every_written_library_and_pin_caps_read_back() {
    let f = fixture();
    let cells = sta_read_check(&scratch("sta_read"), &[f.fresh_lib.clone(), f.p1_lib.clone()]).unwrap();
    for (_, cell) in libs() {
        let sc = cells.iter().find(|c| c.name == cell.name).expect("cell read by OpenSTA");
        let a = cell.pin("A").unwrap();
        let p = sc.pins.iter().find(|p| p.name == "A").unwrap();
        let (r, fl) = (a.rise_capacitance.unwrap(), a.fall_capacitance.unwrap());
        println!("{}: A cap written {r}/{fl}, OpenSTA {}/{}", cell.name, p.cap_min_pf, p.cap_max_pf);
        for (what, got, want) in [("min", p.cap_min_pf, r.min(fl)), ("max", p.cap_max_pf, r.max(fl))] {
            check(&STA_READBACK_CAP.figure(
                format!("sta_readback.{}.A.cap_{what}", cell.name),
                got,
                want,
                "OpenSTA vs written",
            ));
        }
        assert!(sc.pins.iter().any(|p| p.name == "Y" && p.direction == "output"));
    }
}

/// The capacitance OpenSTA reads back against a second ngspice measurement at another point.
#[test]
fn written_pin_cap_matches_ngspice() {
    let f = fixture();
    let (i1, i2) = meltcalc::characterize::kit_grid(&f.setup, "Y").unwrap();
    for (v, c, tag) in [(meltcalc::characterize::Variant::fresh(), &f.fresh, "fresh"), (p1(), &f.p1, "p1")] {
        let b = &meltcalc::characterize::benches(&f.setup, &v).unwrap()[0];
        let a = c.cell().pin("A").unwrap();
        check(
            &meltcalc::verify::checks::pin_cap(
                &f.runner,
                b,
                (&i1, &i2),
                (a.rise_capacitance.unwrap(), a.fall_capacitance.unwrap()),
                tag,
            )
            .unwrap(),
        );
    }
}

#[test]
fn opensta_delay_at_grid_points_equals_written_table() {
    let mut n = 0;
    for (lib, cell) in libs() {
        let t = &cell.pin("Y").unwrap().timing[0];
        let (i1, i2) = (&t.cell_rise.index_1, &t.cell_rise.index_2);
        // corners, centre and one inner point of the grid
        for (i, j) in [(0, 0), (0, i2.len() - 1), (i1.len() - 1, 0), (i1.len() - 1, i2.len() - 1), (3, 3), (2, 5)] {
            let v = sta_arc(&scratch(&format!("sta_arc_{n}")), &lib, &cell.name, "A", "Y", i1[i], i2[j]).unwrap();
            n += 1;
            assert_eq!(v.timing_sense, TimingSense::NegativeUnate);
            for (got, want, what) in [
                (v.cell_rise, t.cell_rise.values[(i, j)], "cell_rise"),
                (v.cell_fall, t.cell_fall.values[(i, j)], "cell_fall"),
                (v.rise_transition, t.rise_transition.values[(i, j)], "rise_transition"),
                (v.fall_transition, t.fall_transition.values[(i, j)], "fall_transition"),
            ] {
                check(&STA_READBACK_TABLE.figure(
                    format!("sta_readback.{}.{what}.{i}_{j}", cell.name),
                    got,
                    want,
                    "OpenSTA vs written",
                ));
            }
        }
    }
}

#[test]
fn yosys_maps_each_library_own_function() {
    for (lib, cell) in libs() {
        let y = cell.pin("Y").unwrap();
        let r = yosys_map(
            &scratch(&format!("yosys_{}", cell.name)),
            &lib,
            &cell.name,
            y.function.as_deref().unwrap(),
            &["A"],
            "Y",
        )
        .unwrap();
        println!("{}: {:?} via {:?}", cell.name, r.cell_counts, r.mapper);
        assert_eq!(r.cell_counts.get(&cell.name), Some(&1));
        assert_eq!(r.cell_counts.values().sum::<usize>(), 1);
    }
}
