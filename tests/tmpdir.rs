//! Tests leave nothing in /tmp. Yosys's `abc` pass leaves its `yosys-abc-XXXXXX` folder in
//! TMPDIR whenever ABC fails, and it fails by design on a one-cell library (the extract
//! route), so every Yosys run gets a short TMPDIR of its own that is removed afterwards.
use meltcalc::verify::{Mapper, ShortTmp, yosys_map};
use std::path::{Path, PathBuf};

const LIB: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/test_inv.lib");

/// Folders in /tmp named `yosys-abc-*` holding a file that mentions `marker`.
fn abc_leftovers(marker: &str) -> Vec<PathBuf> {
    let mut out = Vec::new();
    for e in std::fs::read_dir("/tmp").unwrap().flatten() {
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

/// This process's short TMPDIRs still in /tmp.
fn our_short_tmps() -> Vec<PathBuf> {
    let prefix = format!("mc-{}-", std::process::id());
    std::fs::read_dir("/tmp")
        .unwrap()
        .flatten()
        .filter(|e| e.file_name().to_string_lossy().starts_with(&prefix))
        .map(|e| e.path())
        .collect()
}

#[test]
fn yosys_leaves_nothing_in_tmp() {
    // Port names unique to this process, so a leftover of ours is told from other jobs' ones.
    let marker = format!("probe{}", std::process::id());
    let (a, y) = (format!("{marker}_a"), format!("{marker}_y"));
    let work = Path::new(env!("CARGO_TARGET_TMPDIR")).join("tmpdir").join("yosys");
    let _ = std::fs::remove_dir_all(&work);
    let r = yosys_map(&work, Path::new(LIB), "test_inv", &format!("!{a}"), &[&a], &y).unwrap();
    assert_eq!(r.mapper, Mapper::Extract, "ABC must have failed for this test to mean something");
    let left = abc_leftovers(&marker);
    println!("yosys-abc folders of ours left in /tmp: {left:?}");
    assert!(left.is_empty());
    assert!(our_short_tmps().is_empty(), "{:?}", our_short_tmps());
}

#[test]
fn short_tmp_is_short_and_removed_with_its_contents() {
    let t = ShortTmp::new().unwrap();
    let p = t.path().to_path_buf();
    assert!(p.is_dir() && t.as_str().len() <= 26, "{}", p.display());
    std::fs::create_dir_all(p.join("yosys-abc-x")).unwrap();
    std::fs::write(p.join("yosys-abc-x/input.blif"), "x").unwrap();
    drop(t);
    assert!(!p.exists(), "{} left behind", p.display());
}
