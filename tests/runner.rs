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
    let deck = bsource_iv(&scenario::by_level("N2").unwrap().bsource("Bobd", "g", "d"), &[-1.0, 1.0]).unwrap();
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
    let mut deck = bsource_iv(&scenario::by_level("P1").unwrap().bsource("Bobd", "g", "d"), &[1.0]).unwrap();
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

/// A good entry for `deck`, run once by a first runner; returns its measures and entry path.
fn populated(work: &std::path::Path, deck: &Deck) -> (meltcalc::run::Measures, std::path::PathBuf) {
    let r = Runner::new(work).unwrap();
    let m = r.run(deck).unwrap();
    let path = meltcalc::run::cache::path(&work.join("cache"), &r.cache_key(deck));
    assert!(path.is_file());
    (m, path)
}

/// Each damaged entry is discarded and the deck reruns once, giving the true measures; the
/// entry it writes then serves a new runner with no run.
#[test]
fn damaged_cache_entries_rerun() {
    let work = scratch("runner_damaged");
    let deck = bsource_iv(&scenario::by_level("P2").unwrap().bsource("Bobd", "g", "d"), &[-1.0, 1.8]).unwrap();
    let want = deck.measures();
    assert!(want.len() >= 2, "{want:?}");
    let (good, path) = populated(&work, &deck);
    let text = std::fs::read_to_string(&path).unwrap();
    let key = Runner::new(&work).unwrap().cache_key(&deck);
    // A value line: its number starts after the first space.
    let line = text.lines().find(|l| l.starts_with(&want[0])).unwrap();
    let at = text.find(line).unwrap() + want[0].len() + 1;
    let mut fewer = good.clone();
    fewer.remove(&want[1]);
    let edited = {
        let v = &text[at..at + line.len() - want[0].len() - 1];
        // Change one mantissa digit, as an edit outside meltcalc would.
        let d = v.find(|c: char| c.is_ascii_digit() && c != '0').unwrap();
        let nv = format!("{}{}{}", &v[..d], if &v[d..d + 1] == "9" { "8" } else { "9" }, &v[d + 1..]);
        text.replacen(v, &nv, 1)
    };
    let cases: Vec<(&str, String)> = vec![
        ("empty file", String::new()),
        ("cut inside a number", text[..at + 3].to_string()),
        ("value edited outside meltcalc", edited),
        // Well formed, checksum right, but a measure short: both the listed and the unlisted way.
        ("measure missing from list", meltcalc::run::cache::entry_text(&key, &deck.name, &want[..1], &fewer)),
        ("measure missing, listed", meltcalc::run::cache::entry_text(&key, &deck.name, &want, &fewer)),
        ("entry of another key", meltcalc::run::cache::entry_text(&"0".repeat(64), &deck.name, &want, &good)),
    ];
    for (what, bad) in cases {
        std::fs::write(&path, &bad).unwrap();
        let r = Runner::new(&work).unwrap();
        let m = r.run(&deck).unwrap();
        println!("{what}: {} run(s)", r.invocations());
        assert_eq!(r.invocations(), 1, "{what}: the deck must rerun");
        assert_eq!(m, good, "{what}");
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text, "{what}: the entry is rewritten whole");
    }
    let r = Runner::new(&work).unwrap();
    assert_eq!(r.run(&deck).unwrap(), good);
    assert_eq!(r.invocations(), 0, "a good entry is reused");
}

/// The cache key leaves out where the work folder is: a copied work folder reruns nothing,
/// though its decks name their model copy by a different absolute path.
#[test]
fn copied_work_folder_reruns_nothing() {
    use meltcalc::characterize::{Setup, Variant, benches};
    let (a, b) = (scratch("runner_moved_a"), scratch("runner_moved_b"));
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let decks = |r: &Runner| {
        let setup = Setup::new(&kit, r, CELL).unwrap();
        let bench = benches(&setup, &Variant::fresh()).unwrap().remove(0);
        vec![bench.dc_transfer(0.01).unwrap(), bench.output_iv(1.8, 0.01, &[0.1, 0.9]).unwrap()]
    };
    let ra = Runner::new(&a).unwrap();
    let da = decks(&ra);
    let ma = ra.run_all(&da).unwrap();
    assert_eq!(ra.invocations(), 2);
    copy_tree(&a, &b);
    let rb = Runner::new(&b).unwrap();
    let db = decks(&rb);
    assert!(db[0].text.contains(b.to_str().unwrap()) && !db[0].text.contains(a.to_str().unwrap()));
    assert_eq!(rb.run_all(&db).unwrap(), ma);
    assert_eq!(rb.invocations(), 0, "a copied work folder reran its decks");
}

/// Run folders of dead jobs go when a runner starts; those of live jobs (this one, pid 1) stay.
#[test]
fn stale_run_folders_of_dead_pids_are_removed() {
    let work = scratch("runner_stale");
    let mut child = std::process::Command::new("true").spawn().unwrap();
    let dead = child.id();
    child.wait().unwrap();
    assert!(!meltcalc::run::pid_alive(dead));
    let runs = work.join("runs");
    let folder = |pid: u32| runs.join(format!("nldm_fall_s3-0123456789ab-{pid}-7"));
    for pid in [dead, std::process::id(), 1] {
        std::fs::create_dir_all(folder(pid)).unwrap();
        std::fs::write(folder(pid).join("deck.sp"), "* left over\n").unwrap();
    }
    let _r = Runner::new(&work).unwrap();
    assert!(!folder(dead).exists(), "stale run folder of dead pid {dead} kept");
    assert!(folder(std::process::id()).exists() && folder(1).exists(), "a live job's run folder was removed");
}
