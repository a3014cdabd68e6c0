//! Every committed path case (tests/cases/paths.tsv) as one transistor-level ngspice run of
//! the whole netlist: the kit's plain subckts, side inputs at the case constants, the ramp on
//! `from`, the load on every output. Prints per case and input edge the arrival and slew at
//! `to` and the arrival at every switching stage; the delay calculator is compared with these
//! elsewhere. Asserts that every stage was measured, arrivals grow along the path and the
//! slew is positive. A case with damaged cells has their breakdown sources in its deck, and a
//! second run, the ground-return control, with each source's current drawn from ground.
mod common;
use common::*;
use meltcalc::characterize::Setup;
use meltcalc::deck::bsource_name;
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::path::{EdgeSim, PathDeck, damaged_cells};

fn show(name: &str, d: &PathDeck, e: &EdgeSim) {
    let rf = |r: bool| if r { "rise" } else { "fall" };
    println!(
        "{name}: input {} {}: {} {} arrival {:.5} ns slew {:.5} ns",
        rf(e.input_rises),
        d.from,
        d.to,
        rf(e.to_rises),
        e.arrival,
        e.slew
    );
    for (k, s) in e.stages.iter().enumerate() {
        let on = if e.path.contains(&k) { "*" } else { " " };
        println!(
            "  {on} {:>2} {:<6} {:<5} {:<8} {:<5} {:.5}",
            d.switching[k].depth,
            s.inst,
            s.pin,
            s.net,
            rf(s.rises),
            s.arrival
        );
    }
}

fn sane(name: &str, d: &PathDeck, e: &EdgeSim) {
    assert_eq!(e.stages.len(), d.switching.len(), "{name}: every switching net measured");
    assert!(e.slew > 0.0 && e.slew.is_finite(), "{name}: slew {}", e.slew);
    assert!(e.arrival > 0.0, "{name}: arrival {}", e.arrival);
    assert_eq!(e.path.last(), Some(&d.to_index), "{name}: the path ends at {}", d.to);
    assert_eq!(d.switching[e.path[0]].depth, 1, "{name}: the path starts at a cell of {}", d.from);
    for w in e.path.windows(2) {
        let (a, b) = (&e.stages[w[0]], &e.stages[w[1]]);
        assert!(b.arrival > a.arrival, "{name}: {} at {} not after {} at {}", b.net, b.arrival, a.net, a.arrival);
        assert!(d.switching[w[1]].depth > d.switching[w[0]].depth, "{name}: path depth");
    }
    for s in &e.stages {
        assert!(s.arrival > 0.0, "{name}: {} at {}", s.net, s.arrival);
    }
}

#[test]
fn path_cases_spice() {
    let runs = path_runs();
    assert!(runs.len() >= 5, "{} cases", runs.len());
    for p in runs {
        let c = &p.case;
        println!(
            "{}: {} from {} to {}, {} ns, {} pF, case {:?}",
            c.name, c.top, c.from, c.to, c.input_transition, c.load, c.case
        );
        for e in [&p.spice.rise, &p.spice.fall] {
            show(&c.name, &p.deck, e);
            sane(&c.name, &p.deck, e);
        }
        assert_eq!(p.damaged.is_empty(), p.ground_return.is_none(), "{}", c.name);
        for x in &p.damaged {
            // `Bobd_x0 A Y I={...V(A,Y)...}` as characterised, `Bobd_x0 0 Y I={...V(A,Y)...}` in the control.
            let (sc, dev) = (x.variant.scenario.as_ref().unwrap(), &x.variant.device);
            let name = format!("{} ", bsource_name(dev));
            let line = |t: &'static str| t.lines().find(|l| l.starts_with(&name));
            let (gd, grounded) = (line(&p.deck.deck.text), line(&p.ground_return.as_ref().unwrap().0.deck.text));
            let (gd, grounded) = (gd.expect("source in the deck"), grounded.expect("source in the control"));
            let f: Vec<&str> = gd.split_whitespace().collect();
            assert_eq!(gd, sc.bsource(f[0], f[1], f[2]), "{}", c.name);
            assert_eq!(grounded, sc.bsource_from(f[0], "0", f[1], f[2]), "{}", c.name);
            println!("{}: {} {}: {gd}", c.name, x.library.cells[0].name, x.variant.describe());
        }
        if let Some((d, s)) = &p.ground_return {
            for e in [&s.rise, &s.fall] {
                show(&format!("{} ground return", c.name), d, e);
                sane(&c.name, d, e);
            }
        }
    }
}

/// Damaged cells are read back from their names: one that names a cell the path lacks, a
/// device the cell lacks, a level Table I lacks, or is spelled otherwise than characterisation
/// names it, is an error naming the instance.
#[test]
fn damaged_cell_names() {
    let kit = Kit::locate().unwrap();
    let runner = Runner::new(&work()).unwrap();
    let setups = [Setup::new(&kit, &runner, CELL).unwrap()];
    let flat = |cell: &str| {
        let v = format!("module t (a, y); input a; output y; {cell} u1 ( .A(a), .Y(y) ); endmodule\n");
        meltcalc::netlist::flatten(&meltcalc::netlist::parse(&v).unwrap(), "t").unwrap()
    };
    let ok = damaged_cells(&flat("sky130_fd_sc_hd__inv_2__obd_n2_x1_gs"), &setups).unwrap();
    assert_eq!(ok.len(), 1);
    assert_eq!((ok[0].0, ok[0].1.describe()), (0, "N2 on X1 gate-source".to_string()));
    assert!(damaged_cells(&flat(CELL), &setups).unwrap().is_empty());
    for (cell, code) in [
        ("sky130_fd_sc_hd__inv_4__obd_p1_x0", 734),
        ("sky130_fd_sc_hd__inv_2__obd_p1_x9", 734),
        ("sky130_fd_sc_hd__inv_2__obd_P1_X0", 734),
        ("sky130_fd_sc_hd__inv_2__obd_p7_x0", 206),
    ] {
        let e = damaged_cells(&flat(cell), &setups).unwrap_err();
        assert_eq!(e.code, code, "{cell}: {e}");
        assert!(code != 734 || e.msg.contains("instance u1"), "{e}");
    }
}
