//! The committed reports under reports/: every one carries the stress-scenario disclaimer, and
//! `common::assert_current`, which each test that computes a report compares it with, fails on
//! any difference. No ngspice: the helper is tested on invented text in a scratch folder.
mod common;
use common::*;
use meltcalc::write::variant::DISCLAIMER;
use std::path::{Path, PathBuf};

/// The .md files under `dir` (and its subfolders) that do not hold `DISCLAIMER` verbatim, as
/// paths relative to `dir`, sorted.
fn lacking_disclaimer(dir: &Path) -> Vec<String> {
    let files = files_under(dir, Some("md"));
    let mut out: Vec<String> = files
        .iter()
        .filter(|f| !std::fs::read_to_string(f).unwrap().contains(DISCLAIMER))
        .map(|f| f.strip_prefix(dir).unwrap().display().to_string())
        .collect();
    out.sort();
    out
}

#[test]
fn every_report_carries_the_disclaimer() {
    let dir = root().join("reports");
    let n =
        std::fs::read_dir(&dir).unwrap().flatten().filter(|e| e.path().extension().is_some_and(|x| x == "md")).count();
    let lacking = lacking_disclaimer(&dir);
    println!("{n} reports/*.md, {} without the disclaimer: {lacking:?}", lacking.len());
    assert!(n >= 10, "reports/ holds {n} .md files");
    assert!(lacking.is_empty(), "reports without \"{DISCLAIMER}\": {lacking:?}");
}

/// Planted: a copy of a committed report passes, the same copy with the sentence taken out
/// (or cut short by one word) fails, named.
#[test]
fn a_report_without_the_disclaimer_fails() {
    let d = scratch("reports_disclaimer");
    let text = std::fs::read_to_string(root().join("reports/dc.md")).unwrap();
    assert!(text.contains(DISCLAIMER), "reports/dc.md carries the disclaimer");
    std::fs::write(d.join("dc.md"), &text).unwrap();
    assert_eq!(lacking_disclaimer(&d), Vec::<String>::new());
    std::fs::create_dir_all(d.join("sub")).unwrap();
    std::fs::write(d.join("sub/dc.md"), text.replace(DISCLAIMER, "")).unwrap();
    std::fs::write(d.join("cut.md"), text.replace(DISCLAIMER, DISCLAIMER.trim_end_matches(" silicon."))).unwrap();
    assert_eq!(lacking_disclaimer(&d), vec!["cut.md".to_string(), "sub/dc.md".to_string()]);
}

/// Invented committed and new folders for `report_current`.
fn folders(name: &str) -> (PathBuf, PathBuf) {
    let d = scratch(name);
    let (committed, new) = (d.join("committed"), d.join("new"));
    std::fs::create_dir_all(committed.join("sub")).unwrap();
    (committed, new)
}

const TEXT: &str = "# An invented report\n\n| a | b |\n|---|---|\n| 1 | 0.12345 |\n";

#[test]
fn a_report_equal_to_the_committed_one_passes() {
    let (committed, new) = folders("report_current_equal");
    std::fs::write(committed.join("sub/r.md"), TEXT).unwrap();
    assert_eq!(report_current(&committed, &new, "sub/r.md", TEXT), Ok(()));
    assert!(!new.join("sub/r.md").exists(), "nothing written when equal");
}

#[test]
fn one_changed_character_fails_and_leaves_the_new_text() {
    let (committed, new) = folders("report_current_changed");
    std::fs::write(committed.join("sub/r.md"), TEXT).unwrap();
    let changed = TEXT.replace("0.12345", "0.12346");
    let e = report_current(&committed, &new, "sub/r.md", &changed).unwrap_err();
    println!("{e}");
    assert!(
        e.contains("reports/sub/r.md differs") && e.contains("from line 5: 1 committed line(s) against 1 computed"),
        "{e}"
    );
    assert!(e.contains(&new.join("sub/r.md").display().to_string()), "{e}");
    assert_eq!(std::fs::read_to_string(new.join("sub/r.md")).unwrap(), changed);
    assert_eq!(std::fs::read_to_string(committed.join("sub/r.md")).unwrap(), TEXT, "the committed file untouched");
    // A difference in the final newline alone fails too.
    let e = report_current(&committed, &new, "sub/r.md", TEXT.trim_end()).unwrap_err();
    assert!(e.contains("in line endings only"), "{e}");
}

#[test]
fn a_report_not_committed_fails() {
    let (committed, new) = folders("report_current_missing");
    let e = report_current(&committed, &new, "sub/gone.md", TEXT).unwrap_err();
    println!("{e}");
    assert!(e.contains("reports/sub/gone.md is not committed"), "{e}");
    assert_eq!(std::fs::read_to_string(new.join("sub/gone.md")).unwrap(), TEXT);
}

/// `assert_current` is `report_current` on reports/ and the target folder, failing the test
/// (the new text it leaves under the target folder is removed again).
#[test]
fn assert_current_panics_on_a_report_not_committed() {
    let rel = "invented_by_tests_reports/never_committed.md";
    let e = std::panic::catch_unwind(|| assert_current(rel, TEXT)).expect_err("a report not committed fails");
    let left = new_reports().join(rel);
    assert_eq!(std::fs::read_to_string(&left).unwrap(), TEXT);
    std::fs::remove_dir_all(left.parent().unwrap()).unwrap();
    let why = e.downcast_ref::<String>().cloned().unwrap_or_default();
    assert!(why.contains(&format!("reports/{rel} is not committed")), "{why}");
}

/// Every report a test computes opens with its title, the disclaimer and the test's name.
#[test]
fn the_opening_names_the_test_and_carries_the_disclaimer() {
    let o = opening("An invented report", "tests/x.rs::some_test");
    assert!(o.starts_with("# An invented report\n\n"), "{o}");
    assert!(o.contains(DISCLAIMER), "{o}");
    assert!(o.contains("Regenerated by `tests/x.rs::some_test`, which fails when this file differs"), "{o}");
}
