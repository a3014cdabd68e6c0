//! The pruned model copy in the work folder is checked on every use. An edited or cut copy, or
//! a missing or wrong hash file beside it, is rebuilt with a note, and the job's output is byte
//! for byte that of a clean job; a copy edited after the setup is refused by the runner before
//! any run or cache hit, and nothing is stored. Every test works on a private work folder: a
//! copy of one clean job's folder (the cache key leaves the folder's path out, so a copy reruns
//! nothing), never the shared one.
mod common;
use common::*;
use meltcalc::characterize::{Setup, Variant, benches, characterize};
use meltcalc::kit::{Kit, models};
use meltcalc::run::Runner;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const EDITED: &str = "differs from its hash (edited or cut); rebuilt";
const HASH_FILE: &str = "missing or wrong; rebuilt";

/// `meltcalc characterize` of inv_2 fresh only; its stdout and stderr.
fn job(work: &Path, out: &Path) -> (String, String) {
    let args = ["characterize", "--level", "none", "--out", out.to_str().unwrap(), "--work", work.to_str().unwrap()];
    let r = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(args).output().unwrap();
    let (o, e) = (String::from_utf8_lossy(&r.stdout).to_string(), String::from_utf8_lossy(&r.stderr).to_string());
    assert!(r.status.success(), "meltcalc {args:?}: {o}{e}");
    (o, e)
}

/// The clean job, run once per test binary: its work folder and output folder.
fn clean() -> &'static (PathBuf, PathBuf) {
    static C: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();
    C.get_or_init(|| {
        let (work, out) = (scratch("copy_clean_work"), scratch("copy_clean_out"));
        let (o, e) = job(&work, &out);
        println!("clean job: {}", o.lines().find(|l| l.contains("ngspice run")).unwrap_or(""));
        assert!(!e.contains(EDITED) && !e.contains(HASH_FILE), "a new work folder needs no rebuild: {e}");
        // The clean job writes what the committed sample holds.
        let lib = "meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib";
        assert_eq!(
            std::fs::read(out.join(lib)).unwrap(),
            std::fs::read(root().join("samples").join(lib)).unwrap(),
            "clean job against samples/{lib}"
        );
        (work, out)
    })
}

/// A private copy of the clean job's work folder.
fn private(name: &str) -> PathBuf {
    let w = scratch(name);
    copy_tree(&clean().0, &w);
    w
}

/// Every file of a folder and its sub-folders (the DC curves and plots) and its bytes, by its
/// path below the folder.
fn files(dir: &Path) -> BTreeMap<String, Vec<u8>> {
    let mut out = BTreeMap::new();
    for e in std::fs::read_dir(dir).into_iter().flatten().flatten() {
        let name = e.file_name().to_string_lossy().into_owned();
        if e.path().is_dir() {
            out.extend(files(&e.path()).into_iter().map(|(n, b)| (format!("{name}/{n}"), b)));
        } else {
            out.insert(name, std::fs::read(e.path()).unwrap());
        }
    }
    out
}

/// The work folder's one model copy.
fn the_copy(work: &Path) -> PathBuf {
    let copies: Vec<PathBuf> = files(&work.join("models"))
        .into_keys()
        .filter(|n| n.ends_with(".lib.spice"))
        .map(|n| work.join("models").join(n))
        .collect();
    assert_eq!(copies.len(), 1, "{copies:?}");
    copies[0].clone()
}

/// One parameter value changed in place, same length: the lv gate oxide 4.148 nm -> 4.348 nm.
fn edit(copy: &Path) {
    let text = std::fs::read_to_string(copy).unwrap();
    assert!(text.contains("{4.148e-09+"), "{}: no tox to edit", copy.display());
    let edited = text.replacen("{4.148e-09+", "{4.348e-09+", 1);
    assert_eq!(edited.len(), text.len());
    std::fs::write(copy, edited).unwrap();
}

/// After `damage` to a private work folder, the next job says `note` on stderr, runs no
/// ngspice, leaves the model folder as the clean job left it, and writes the clean output.
fn rebuilt_after(name: &str, note: &str, damage: impl Fn(&Path)) {
    let (work, out) = (private(&format!("{name}_work")), scratch(&format!("{name}_out")));
    let models = files(&work.join("models"));
    damage(&the_copy(&work));
    assert_ne!(files(&work.join("models")), models, "{name}: the damage changed nothing");
    let (o, e) = job(&work, &out);
    let line = e.lines().find(|l| l.contains(note)).unwrap_or_else(|| panic!("{name}: no note `{note}`: {e}"));
    println!("{name}: {line}");
    assert!(line.contains(the_copy(&work).to_str().unwrap()), "{name}: the note names the copy: {line}");
    assert!(o.contains("; 0 ngspice run(s)"), "{name}: the rebuilt copy must be served from the cache: {o}");
    assert_eq!(files(&work.join("models")), models, "{name}: model folder after the rebuild");
    let (clean_out, this_out) = (files(&clean().1), files(&out));
    assert!(clean_out.len() >= 4, "{clean_out:?}");
    assert_eq!(this_out, clean_out, "{name}: output differs from the clean job's");
    // And now the copy is trusted without a note.
    let (_, e) = job(&work, &scratch(&format!("{name}_out2")));
    assert!(!e.contains(note), "{name}: rebuilt twice: {e}");
}

/// (a) One parameter value of the copy edited between jobs.
#[test]
fn edited_copy_is_rebuilt_and_output_is_identical() {
    rebuilt_after("copy_edited", EDITED, edit);
}

/// (b) The copy cut to half its length.
#[test]
fn truncated_copy_is_rebuilt_and_output_is_identical() {
    rebuilt_after("copy_cut", EDITED, |c| {
        let text = std::fs::read(c).unwrap();
        std::fs::write(c, &text[..text.len() / 2]).unwrap();
    });
}

/// (d) The hash file beside the copy missing, or holding another hash.
#[test]
fn missing_or_wrong_hash_file_is_rebuilt() {
    rebuilt_after("copy_hash_missing", HASH_FILE, |c| std::fs::remove_file(models::hash_file(c)).unwrap());
    rebuilt_after("copy_hash_wrong", HASH_FILE, |c| {
        let name = c.file_name().unwrap().to_str().unwrap();
        std::fs::write(models::hash_file(c), format!("{}  {name}\n", "0".repeat(64))).unwrap();
    });
}

/// (c) A copy edited after the setup and before the runs: the runner refuses every deck with
/// error 308 naming the copy and the deck, runs nothing, serves no cache hit and stores nothing.
/// A removed copy is error 309.
#[test]
fn copy_edited_after_setup_is_refused_and_nothing_is_cached() {
    let kit = Kit::locate().unwrap();
    // An empty work folder: nothing may run, nothing may be stored.
    let work = scratch("copy_refused_empty");
    let r = Runner::new(&work).unwrap();
    let setup = Setup::new(&kit, &r, CELL).unwrap();
    let bench = benches(&setup, &Variant::fresh()).unwrap().remove(0);
    let decks = vec![bench.dc_transfer(0.01).unwrap(), bench.output_iv(1.8, 0.01, &[0.1, 0.9]).unwrap()];
    edit(&setup.models);
    for d in &decks {
        let e = r.run(d).unwrap_err();
        println!("{e}");
        assert_eq!(e.code, 308);
        assert!(e.msg.contains(setup.models.to_str().unwrap()) && e.msg.contains(&d.name), "{e}");
    }
    assert_eq!(r.run_all(&decks).unwrap_err().code, 308);
    std::fs::remove_file(&setup.models).unwrap();
    let e = r.run(&decks[0]).unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 309);
    assert_eq!(r.invocations(), 0, "a deck ran on a damaged copy");
    assert!(files(&work.join("cache")).is_empty(), "a result was stored");

    // A full cache: the job is served from it until the copy is edited, then refused, the
    // runner having read the copy before (its file changed, so it is read again).
    let work = private("copy_refused_cached");
    let r = Runner::new(&work).unwrap();
    let setup = Setup::new(&kit, &r, CELL).unwrap();
    let cache = files(&work.join("cache"));
    let good = characterize(&r, &setup, &Variant::fresh()).unwrap();
    assert_eq!(r.invocations(), 0);
    edit(&setup.models);
    let e = characterize(&r, &setup, &Variant::fresh()).map(|_| ()).unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 308);
    assert_eq!(r.invocations(), 0, "a deck ran on an edited copy");
    assert_eq!(files(&work.join("cache")), cache, "the cache changed");
    // A new setup rebuilds the copy, and the same runner serves the cache again.
    let setup = Setup::new(&kit, &r, CELL).unwrap();
    let again = characterize(&r, &setup, &Variant::fresh()).unwrap();
    assert_eq!(r.invocations(), 0);
    assert_eq!(format!("{again:?}"), format!("{good:?}"));
}
