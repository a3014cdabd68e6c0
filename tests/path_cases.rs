//! Every committed path case (tests/cases/paths.tsv) as one transistor-level ngspice run of
//! the whole netlist: the kit's plain subckts, side inputs at the case constants, the ramp on
//! `from`, the load on every output. Prints per case and input edge the arrival and slew at
//! `to` and the arrival at every switching stage; the delay calculator is compared with these
//! elsewhere. Asserts that every stage was measured, arrivals grow along the path and the
//! slew is positive.
mod common;
use common::*;
use meltcalc::verify::path::{EdgeSim, PathDeck};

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
    }
}
