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

/// The key of one deck under two ngspice version lines differs; under one line it is the same,
/// and another deck under that line has another key.
#[test]
fn cache_key_differs_by_ngspice_version() {
    use meltcalc::run::cache::key;
    let deck = bsource_iv(&scenario::by_level("P1").unwrap().bsource("Bobd", "g", "d"), &[1.0]).unwrap();
    let other = bsource_iv(&scenario::by_level("P1").unwrap().bsource("Bobd", "g", "d"), &[0.5]).unwrap();
    let (v45, v44) = ("ngspice-45 : Circuit level simulation program", "ngspice-44 : Circuit level simulation program");
    assert_ne!(key(v45, &deck.text), key(v44, &deck.text), "one deck under two versions has one key");
    assert_ne!(key(v45, &deck.text), key("ngspice-45", &deck.text), "the whole version line is keyed");
    assert_eq!(key(v45, &deck.text), key(v45, &deck.text.clone()));
    assert_ne!(key(v45, &deck.text), key(v45, &other.text));
}

/// The version line of `ngspice -v`: the first line naming `ngspice-` and a number, without
/// the banner's asterisks; none in a text with no such line.
#[test]
fn ngspice_version_line_is_read_or_refused() {
    use meltcalc::run::ngspice::version_line;
    let banner = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear \
                  Solver\n** Please get your ngspice manual from https://ngspice.sourceforge.io/docs.html\n******\n";
    assert_eq!(version_line(banner).as_deref(), Some("ngspice-45 : Circuit level simulation program"));
    assert_eq!(version_line("ngspice-44\n").as_deref(), Some("ngspice-44"));
    for bad in ["", "\n", "******\n** ngspice- : Circuit level simulation program\n", "ngspice-\n", "ngspice 45\n"] {
        assert_eq!(version_line(bad), None, "{bad:?}");
    }
}

/// An executable `ngspice` in `dir` that prints `v_out` (a shell word list) for `-v` and exits
/// with `v_status`, and hands every other call to `real`, logging its arguments to `dir`/calls.
fn stand_in(dir: &std::path::Path, real: &str, v_out: &str, v_status: u8) {
    use std::os::unix::fs::PermissionsExt;
    let log = dir.join("calls");
    let script = format!(
        "#!/bin/sh\nif [ \"$1\" = -v ]; then printf '%s\\n' {v_out}; exit {v_status}; fi\n\
         echo \"$*\" >> '{}'\nexec '{real}' \"$@\"\n",
        log.display()
    );
    let p = dir.join("ngspice");
    std::fs::write(&p, script).unwrap();
    std::fs::set_permissions(&p, std::fs::Permissions::from_mode(0o755)).unwrap();
}

/// `meltcalc dc` of fresh inv_2 (6 ngspice runs) on `work`, with `path` as PATH; its output
/// and the run count it prints, or its stderr when it fails.
fn dc_job(work: &std::path::Path, out: &std::path::Path, path: &str) -> Result<(String, usize), String> {
    let r = std::process::Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["dc", "--cell", CELL, "--level", "none", "--out"])
        .arg(out)
        .arg("--work")
        .arg(work)
        .env("PATH", path)
        .output()
        .unwrap();
    let (text, err) = (String::from_utf8_lossy(&r.stdout).to_string(), String::from_utf8_lossy(&r.stderr).to_string());
    if !r.status.success() {
        return Err(err);
    }
    // "...; 6 ngspice run(s), 2.5 core-s CPU, ..." -> 6
    let runs = text
        .lines()
        .find_map(|l| l.split_once(" ngspice run(s)")?.0.rsplit(' ').next()?.parse().ok())
        .unwrap_or_else(|| panic!("no run count printed: {text}{err}"));
    Ok((text, runs))
}

/// The ngspice version is part of the key (README, Two commands; the run stage): a job on a
/// private work folder, then the same job with an `ngspice` first on PATH that reports
/// ngspice-44 and hands its runs to the real one: every deck runs again, through the stand-in,
/// and the report names ngspice-44; the real ngspice again runs nothing, nor does the stand-in
/// again (each version has its own entries). A version that cannot be read (no ngspice on PATH,
/// `-v` failing, no version line, `ngspice-` without a number) is `meltcalc-302` naming the
/// command, before any run or cache entry.
#[test]
fn another_ngspice_version_reruns_every_deck() {
    let (work, bin) = (scratch("runner_version_work"), scratch("runner_version_bin"));
    let real = std::process::Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap();
    let real = String::from_utf8(real.stdout).unwrap().trim().to_string();
    assert!(real.starts_with('/'), "ngspice not on PATH: {real:?}");
    let path = std::env::var("PATH").unwrap();
    let with_stand_in = format!("{}:{path}", bin.display());
    let out: Vec<_> = (0..5).map(|n| scratch(&format!("runner_version_out{n}"))).collect();
    let read = |n: usize, file: &str| std::fs::read_to_string(out[n].join(file)).unwrap();
    stand_in(&bin, &real, "'******' '** ngspice-44 : Circuit level simulation program' '******'", 0);

    let (_, first) = dc_job(&work, &out[0], &path).unwrap();
    let (_, second) = dc_job(&work, &out[1], &with_stand_in).unwrap();
    let through = std::fs::read_to_string(bin.join("calls")).unwrap_or_default();
    let (_, third) = dc_job(&work, &out[2], &path).unwrap();
    let (_, fourth) = dc_job(&work, &out[3], &with_stand_in).unwrap();
    println!("runs: real ngspice {first}, stand-in (ngspice-44) {second}, real again {third}, stand-in again {fourth}");
    assert!(first > 0, "the first job ran nothing");
    assert_eq!(second, first, "a job under another ngspice version was served the first version's results");
    assert_eq!(through.lines().filter(|l| l.starts_with("-b ")).count(), second, "the runs went through the stand-in");
    assert_eq!((third, fourth), (0, 0), "each version's own entries serve it");
    // Each report names the ngspice that made its numbers, and the stand-in's runs (the real
    // ngspice underneath) gave the same numbers.
    assert!(!read(0, "dc.md").contains("ngspice-44"), "the real ngspice must report another version than the stand-in");
    assert!(read(1, "dc.md").contains("with ngspice-44 : Circuit level"));
    assert_eq!((read(2, "dc.md"), read(3, "dc.md")), (read(0, "dc.md"), read(1, "dc.md")));
    assert_eq!(read(1, "dc.csv"), read(0, "dc.csv"));

    let empty = scratch("runner_version_nothing");
    let cases = [
        ("no ngspice on PATH", None, empty.display().to_string(), "no executable ngspice on PATH"),
        ("-v fails", Some(("'ngspice-44'", 1)), with_stand_in.clone(), "failed (exit status: 1)"),
        (
            "no version line",
            Some(("'** Circuit level simulation program'", 0)),
            with_stand_in.clone(),
            "no version line",
        ),
        (
            "no number",
            Some(("'** ngspice- : Circuit level simulation program'", 0)),
            with_stand_in.clone(),
            "no version line",
        ),
    ];
    for (what, v, path, says) in cases {
        if let Some((v_out, status)) = v {
            stand_in(&bin, &real, v_out, status);
        }
        let fresh = scratch("runner_version_refused");
        let err = dc_job(&fresh, &out[4], &path).expect_err(what);
        println!("{what}: {}", err.lines().last().unwrap_or(""));
        assert!(err.contains("meltcalc-302") && err.contains("ngspice -v`") && err.contains(says), "{what}: {err}");
        assert!(!fresh.join("cache").exists() && !fresh.join("runs").exists(), "{what}: a run or cache entry was made");
    }
}
