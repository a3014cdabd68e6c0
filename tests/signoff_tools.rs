//! OpenSTA and Yosys read what meltcalc wrote: no Warning/Error, and values read back through
//! OpenSTA equal the written ones — per state arc with case analysis on the side inputs (which
//! proves each `when` selects its own table), and without (the worst group wins). Yosys maps a
//! design onto the eight libraries and the result is proven equivalent.
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches};
use meltcalc::liberty::model::{Cell, Direction, TimingSense};
use meltcalc::verify::bound::STA_READBACK_TABLE;
use meltcalc::verify::checks::{CapRow, pin_cap_integration, pin_cap_report, pin_caps, reference_caps, sense};
use meltcalc::verify::readback::{self, pin_names as pins, sample_points};
use meltcalc::verify::reference::cap::RefCap;
use meltcalc::verify::{sta_arc, sta_arc_case, sta_read_check, yosys_map, yosys_map_libs};
use std::path::PathBuf;
use std::sync::OnceLock;
use std::time::Instant;

/// Every library the tests wrote: the eight fresh cells and inv_2 under P1.
fn libs() -> Vec<(PathBuf, &'static Cell)> {
    let f = fixture();
    let mut v: Vec<_> = cells().iter().map(|c| (c.lib.clone(), c.fresh.cell())).collect();
    v.push((f.p1_lib.clone(), f.p1.cell()));
    v
}

#[test]
fn opensta_reads_every_written_library_and_pin_caps_read_back() {
    let all = libs();
    let paths: Vec<PathBuf> = all.iter().map(|(p, _)| p.clone()).collect();
    let sta_cells = sta_read_check(&scratch("sta_read"), &paths).unwrap();
    for (_, cell) in &all {
        for fig in readback::pin_caps(&sta_cells, cell, short(&cell.name)).unwrap() {
            check(&fig);
        }
    }
}

/// Per state: with case analysis on its side inputs, OpenSTA leaves live exactly the group of
/// that state (its `when`, or the worst group for a state without side inputs), its delays and
/// slews equal the written table, and the sense OpenSTA uses matches the simulated output level.
#[test]
fn case_analysis_reads_back_every_state_arc() {
    let f = fixture();
    let mut n = 0;
    for c in cells() {
        let cell = c.fresh.cell();
        for b in benches(&c.setup, &Variant::fresh()).unwrap() {
            let t = meltcalc::verify::checks::state_timing(cell, &b).unwrap();
            for (i, j) in sample_points(t.cell_rise.index_1.len(), t.cell_rise.index_2.len()) {
                let w = scratch(&format!("sta_case_{n}"));
                n += 1;
                let (figs, sense_read) = readback::state_arc(&w, &c.lib, cell, &b, (i, j), short(&cell.name)).unwrap();
                for fig in &figs {
                    check(fig);
                }
                if (i, j) == (0, 0) {
                    check(&sense(&f.runner, &b, sense_read, short(&cell.name)).unwrap());
                }
            }
        }
    }
}

/// Without case analysis every group is live and the largest wins: OpenSTA's values equal
/// the maximum over the unconditioned groups of the related pin.
#[test]
fn without_case_analysis_the_worst_group_wins() {
    let mut n = 0;
    for c in cells() {
        let cell = c.fresh.cell();
        let (ins, outs) = (pins(cell, Direction::Input), pins(cell, Direction::Output));
        for o in &outs {
            for rp in &ins {
                let worst: Vec<_> =
                    cell.pin(o).unwrap().timing.iter().filter(|t| t.related_pin == *rp && t.when.is_none()).collect();
                if worst.is_empty() {
                    continue;
                }
                let t0 = worst[0];
                let (i1, i2) = (&t0.cell_rise.index_1, &t0.cell_rise.index_2);
                let (i, j) = (i1.len() / 2, i2.len() / 3);
                let w = scratch(&format!("sta_nocase_{n}"));
                n += 1;
                let v = sta_arc_case(&w, &c.lib, &cell.name, &ins, &outs, rp, o, &[], i1[i], i2[j]).unwrap();
                let got = v.live_values().unwrap();
                let max = |f: fn(&meltcalc::liberty::model::Timing) -> &meltcalc::fit::table::Table| {
                    worst.iter().map(|t| f(t).values[(i, j)]).fold(f64::NEG_INFINITY, f64::max)
                };
                let name = format!("sta_worst.{}.{rp}_{o}", short(&cell.name));
                check(&STA_READBACK_TABLE.figure(&name, got.cell_rise, max(|t| &t.cell_rise), "cell_rise"));
                check(&STA_READBACK_TABLE.figure(&name, got.cell_fall, max(|t| &t.cell_fall), "cell_fall"));
                if let Some(a) = &v.arrival_rise {
                    // The path search's arrival at the output with a zero-delay input port.
                    check(&STA_READBACK_TABLE.figure(&name, a.arrival, max(|t| &t.cell_rise), "arrival rise"));
                }
                if let Some(a) = &v.arrival_fall {
                    check(&STA_READBACK_TABLE.figure(&name, a.arrival, max(|t| &t.cell_fall), "arrival fall"));
                }
            }
        }
    }
}

/// The second method's pin capacitances (`verify::reference::cap`) of the eight cells fresh and
/// of inv_2 P1 (its damaged subckt as characterised), in that order: measured once per test
/// binary, one batch (two runs per cell, cached after the first time).
fn reference() -> &'static [Vec<RefCap>] {
    static R: OnceLock<Vec<Vec<RefCap>>> = OnceLock::new();
    R.get_or_init(|| {
        let f = fixture();
        let (fresh, p1) = (Variant::fresh(), p1());
        let mut v: Vec<(&Setup, &Variant)> = cells().iter().map(|c| (&c.setup, &fresh)).collect();
        v.push((&f.setup, &p1));
        let (c0, t0) = (f.runner.cost(), Instant::now());
        let r = reference_caps(&f.runner, &v).unwrap();
        println!("second pin-cap method: {}, {:.1} s elapsed", f.runner.cost().since(&c0), t0.elapsed().as_secs_f64());
        r
    })
}

/// Written capacitances of every input pin (rise_capacitance, fall_capacitance, capacitance)
/// against the second method, the pin's largest state; and that method's own integration
/// error (every other bias point against all) per state.
#[test]
fn written_pin_caps_match_ngspice() {
    let f = fixture();
    let r = reference();
    let mut written: Vec<(&Cell, String)> =
        cells().iter().map(|c| (c.fresh.cell(), short(&c.fresh.cell().name).to_string())).collect();
    written.push((f.p1.cell(), "inv_2_p1".into()));
    for ((cell, tag), refs) in written.iter().zip(r) {
        for s in refs {
            let bd = if s.breakdown == 0.0 {
                String::new()
            } else {
                format!("; the breakdown source's AC current, {:.7} pF, taken out", s.breakdown)
            };
            let (d, c, n, k) = (s.state.describe(), s.capacitance, s.points, s.refined);
            println!("  {tag} {d}: {c:.7} pF ({n} points, {k} refined{bd})");
        }
        check_all(&pin_cap_integration(refs, tag));
        for fig in pin_caps(cell, refs, tag).unwrap() {
            check(&fig);
        }
    }
}

/// reports/pin_caps.md is what the eight cells give: meltcalc's, the second method's and the
/// kit's caps, and per cell the median |error| of meltcalc's against the kit's
/// (`common::assert_current`).
#[test]
fn pin_cap_report_is_current() {
    let rows: Vec<CapRow> = cells()
        .iter()
        .zip(reference())
        .map(|(c, refs)| CapRow { written: c.fresh.cell(), kit: c.setup.kit_cell(), refs })
        .collect();
    let text = opening(
        "Input pin capacitance: meltcalc's, a second method's, and the kit's",
        "tests/signoff_tools.rs::pin_cap_report_is_current",
    ) + &pin_cap_report(&rows).unwrap();
    print!("{text}");
    assert_current("pin_caps.md", &text);
}

/// A small design with AND, OR, XOR and MUX logic maps onto the eight libraries with ABC, and
/// the mapped netlist is proven equivalent to the source.
#[test]
fn yosys_maps_a_design_onto_the_eight_libraries() {
    let design = "module mix (a, b, c, d, s, y0, y1, y2, y3);\n\
                  input a, b, c, d, s;\n  output y0, y1, y2, y3;\n\
                  assign y0 = a & b & c;\n  assign y1 = a | b;\n  assign y2 = a ^ b ^ c;\n\
                  assign y3 = s ? (a & d) : (b | c);\nendmodule\n";
    let paths: Vec<PathBuf> = cells().iter().map(|c| c.lib.clone()).collect();
    let r = yosys_map_libs(&scratch("yosys_eight"), &paths, design, "mix").unwrap();
    println!("mapped onto {:?} (area {})", r.cell_counts, r.area);
    assert!(r.cell_counts.keys().all(|k| k.starts_with("sky130_fd_sc_hd__")));
    assert!(r.cell_counts.len() >= 3, "expected several of the eight cells, got {:?}", r.cell_counts);
}

/// The damaged inv_2: delays at grid points through OpenSTA, and its own function mapped.
#[test]
fn p1_library_reads_back_and_maps() {
    let f = fixture();
    let cell = f.p1.cell();
    let t = &cell.pin("Y").unwrap().timing[0];
    let (i1, i2) = (&t.cell_rise.index_1, &t.cell_rise.index_2);
    for (k, (i, j)) in sample_points(i1.len(), i2.len()).into_iter().enumerate() {
        let v = sta_arc(&scratch(&format!("sta_p1_{k}")), &f.p1_lib, &cell.name, "A", "Y", i1[i], i2[j]).unwrap();
        assert_eq!(v.timing_sense, TimingSense::NegativeUnate);
        let name = format!("sta_arc.inv_2_p1.({i},{j})");
        check(&STA_READBACK_TABLE.figure(&name, v.cell_rise, t.cell_rise.values[(i, j)], "cell_rise"));
        check(&STA_READBACK_TABLE.figure(
            &name,
            v.fall_transition,
            t.fall_transition.values[(i, j)],
            "fall_transition",
        ));
    }
    let y = cell.pin("Y").unwrap();
    let r =
        yosys_map(&scratch("yosys_p1"), &f.p1_lib, &cell.name, y.function.as_deref().unwrap(), &["A"], "Y").unwrap();
    println!("{}: {:?} via {:?}", cell.name, r.cell_counts, r.mapper);
    assert_eq!(r.cell_counts.get(&cell.name), Some(&1));
}
