//! Every committed path case (tests/cases/paths.tsv) as one transistor-level ngspice run of
//! the whole netlist: the kit's plain subckts, side inputs at the case constants, the ramp on
//! `from`, the load on every output. Prints per case and input edge the arrival and slew at
//! `to` and the arrival at every switching stage; the delay calculator is compared with these
//! elsewhere. Asserts that every stage was measured, arrivals grow along the path and the
//! slew is positive.
mod common;
use common::*;
use meltcalc::characterize::{CELLS, Setup};
use meltcalc::kit::Kit;
use meltcalc::verify::path::{EdgeSim, PathBench, PathDeck, path_deck, pruned_models, read_manifest};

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
    let f = fixture();
    let kit = Kit::locate().unwrap();
    let setups: Vec<Setup> = CELLS.iter().map(|c| Setup::new(&kit, &f.runner, c).unwrap()).collect();
    let libs: Vec<_> = setups.iter().map(|s| s.kit_lib.clone()).collect();
    let subckts: Vec<_> = setups.iter().map(|s| s.base.clone()).collect();
    let models = pruned_models(&kit, &subckts.iter().collect::<Vec<_>>(), &f.runner.models_dir()).unwrap();
    let dir = root().join("tests/cases");
    let cases = read_manifest(&std::fs::read_to_string(dir.join("paths.tsv")).unwrap()).unwrap();
    assert!(cases.len() >= 5, "{} cases", cases.len());
    let mut decks = Vec::new();
    for c in &cases {
        let src = std::fs::read_to_string(dir.join(&c.verilog)).unwrap();
        let nl = meltcalc::netlist::parse(&src).unwrap_or_else(|e| panic!("{}: {e}", c.name));
        let m = meltcalc::netlist::flatten(&nl, &c.top).unwrap();
        let pb = PathBench {
            libs: &libs,
            subckts: &subckts,
            models: &models,
            header: &f.setup.kit_lib.header,
            slew: c.input_transition,
            load: c.load,
        };
        decks.push(path_deck(&m, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| panic!("{}: {e}", c.name)));
    }
    let (n0, s0, t0) = (f.runner.invocations(), f.runner.core_seconds(), std::time::Instant::now());
    let runs = f.runner.run_all(&decks.iter().map(|d| d.deck.clone()).collect::<Vec<_>>()).unwrap();
    println!(
        "{} decks: {} ngspice runs, {:.1} core-s, {:.1} s wall",
        decks.len(),
        f.runner.invocations() - n0,
        f.runner.core_seconds() - s0,
        t0.elapsed().as_secs_f64()
    );
    for ((c, d), r) in cases.iter().zip(&decks).zip(&runs) {
        let sim = d.read(r).unwrap_or_else(|e| panic!("{}: {e}", c.name));
        println!(
            "{}: {} from {} to {}, {} ns, {} pF, case {:?}",
            c.name, c.top, c.from, c.to, c.input_transition, c.load, c.case
        );
        for e in [&sim.rise, &sim.fall] {
            show(&c.name, d, e);
            sane(&c.name, d, e);
        }
    }
}
