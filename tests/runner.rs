//! Runner: cache by deck hash (counted ngspice invocations), failures named and never cached.
mod common;
use common::*;
use meltcalc::deck::Deck;
use meltcalc::deck::bench::bsource_iv;
use meltcalc::run::Runner;
use meltcalc::scenario;

#[test]
fn rerun_runs_nothing() {
    let work = scratch("runner_cache");
    let deck = bsource_iv(&scenario::by_level("N2").unwrap(), &[-1.0, 1.0]).unwrap();
    let r = Runner::new(&work).unwrap();
    let a = r.run(&deck).unwrap();
    assert_eq!(r.invocations(), 1);
    let b = r.run(&deck).unwrap();
    assert_eq!(r.invocations(), 1, "cached deck ran again");
    assert_eq!(a, b);
    // A new process-like runner on the same work folder: still nothing to run.
    let r2 = Runner::new(&work).unwrap();
    assert_eq!(r2.run_all(&[deck.clone(), deck]).unwrap()[0], a);
    assert_eq!(r2.invocations(), 0);
}

#[test]
fn failed_measure_names_the_deck_and_is_not_cached() {
    let work = scratch("runner_fail");
    let r = Runner::new(&work).unwrap();
    let mut deck = bsource_iv(&scenario::by_level("P1").unwrap(), &[1.0]).unwrap();
    deck.name = "never_crosses".into();
    deck.text = deck.text.replace(".end", ".meas dc v_never WHEN i(Vd)=1e3\n.end");
    for n in 1..=2 {
        let e = r.run(&deck).unwrap_err();
        println!("{e}");
        assert_eq!(e.code, 307);
        assert!(e.msg.contains("never_crosses") && e.msg.contains("v_never"));
        assert_eq!(r.invocations(), n, "a failed run must not be cached");
    }
    assert!(std::fs::read_dir(work.join("cache")).map(|d| d.count()).unwrap_or(0) == 0);
}

#[test]
fn broken_deck_is_an_error() {
    let r = Runner::new(&scratch("runner_broken")).unwrap();
    let deck = Deck {
        name: "broken".into(),
        text: "* broken\nX1 a b no_such_subckt\n.tran 1p 1n\n.meas tran x FIND v(a) AT=1p\n.end\n".into(),
    };
    let e = r.run(&deck).unwrap_err();
    println!("{e}");
    assert!(e.msg.contains("broken"));
    assert!(r.run_all(&[deck]).is_err());
}
