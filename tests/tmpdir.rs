//! Tests leave nothing in the temporary folder (TMPDIR, else the system's). Yosys's `abc` pass
//! leaves its `yosys-abc-XXXXXX` folder in TMPDIR whenever ABC fails, and it fails by design on
//! a one-cell library (the extract route), so every Yosys run gets a short TMPDIR of its own
//! under the process's, removed afterwards; a temporary folder too long for ABC is refused.
use meltcalc::verify::{Mapper, SHORT_TMP_MAX, ShortTmp, short_enough, yosys_map};
use std::path::{Path, PathBuf};

const LIB: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/test_inv.lib");

/// Folders in the temporary folder named `yosys-abc-*` holding a file that mentions `marker`.
fn abc_leftovers(marker: &str) -> Vec<PathBuf> {
    let mut out = Vec::new();
    for e in std::fs::read_dir(std::env::temp_dir()).unwrap().flatten() {
        if !e.file_name().to_string_lossy().starts_with("yosys-abc-") {
            continue;
        }
        let files = std::fs::read_dir(e.path()).into_iter().flatten().flatten();
        if files.into_iter().any(|f| std::fs::read_to_string(f.path()).is_ok_and(|t| t.contains(marker))) {
            out.push(e.path());
        }
    }
    out
}

/// This process's short TMPDIRs still in the temporary folder.
fn own_short_tmps() -> Vec<PathBuf> {
    let prefix = format!("mc-{}-", std::process::id());
    std::fs::read_dir(std::env::temp_dir())
        .unwrap()
        .flatten()
        .filter(|e| e.file_name().to_string_lossy().starts_with(&prefix))
        .map(|e| e.path())
        .collect()
}

#[test]
fn yosys_leaves_nothing_in_tmp() {
    // Port names unique to this process, so a leftover of this process is told from other jobs' ones.
    let marker = format!("probe{}", std::process::id());
    let (a, y) = (format!("{marker}_a"), format!("{marker}_y"));
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("tmpdir").join("yosys");
    let _ = std::fs::remove_dir_all(&work);
    let r = yosys_map(&work, Path::new(LIB), "test_inv", &format!("!{a}"), &[&a], &y).unwrap();
    assert_eq!(r.mapper, Mapper::Extract, "ABC must have failed for this test to mean something");
    let left = abc_leftovers(&marker);
    println!("yosys-abc folders of this process left in {}: {left:?}", std::env::temp_dir().display());
    assert!(left.is_empty());
    assert!(own_short_tmps().is_empty(), "{:?}", own_short_tmps());
}

#[test]
fn short_tmp_lies_in_tmpdir_is_short_and_is_removed_with_its_contents() {
    let t = ShortTmp::new().unwrap();
    let p = t.path().to_path_buf();
    println!("{}", p.display());
    assert!(p.is_dir() && t.as_str().len() <= SHORT_TMP_MAX, "{}", p.display());
    assert_eq!(p.parent(), Some(std::env::temp_dir().as_path()), "not under TMPDIR");
    std::fs::create_dir_all(p.join("yosys-abc-x")).unwrap();
    std::fs::write(p.join("yosys-abc-x/input.blif"), "x").unwrap();
    drop(t);
    assert!(!p.exists(), "{} left behind", p.display());
}

#[test]
fn a_temporary_folder_too_long_for_abc_is_refused() {
    // Just inside and just past the limit, in characters.
    let at = |n: usize| PathBuf::from(format!("/{}", "x".repeat(n - 1)));
    assert!(short_enough(&at(SHORT_TMP_MAX)).is_ok());
    assert_eq!(short_enough(&at(SHORT_TMP_MAX + 1)).unwrap_err().code, 743);
    // A TMPDIR that long refuses the run and makes nothing.
    let past = Path::new(env!("CARGO_TARGET_TMPDIR")).join("y".repeat(SHORT_TMP_MAX));
    let e = ShortTmp::under(&past).err().expect("a long TMPDIR must be refused");
    println!("{e}");
    assert_eq!(e.code, 743);
    assert!(!past.exists(), "nothing is made for a refused folder");
}
