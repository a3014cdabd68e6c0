//! Maps every RTL file of tests/cases/synth/ (each `<name>.v` whose name does not end in
//! `_mapped.v`; top module `<name>`) onto the eight fresh libraries of samples/ with Yosys and
//! ABC, proves each result equivalent to its RTL (SAT) and writes it, under a `//` line saying
//! so, to `tests/cases/synth/<name>_mapped.v`: `cargo run --release --example synth_cases`.
//! tests/synth_cases.rs checks that a rerun gives the committed files byte for byte.

use meltcalc::characterize::CELLS;
use meltcalc::verify::yosys::synth_case;
use std::path::{Path, PathBuf};

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let libs: Vec<PathBuf> =
        CELLS.iter().map(|c| root.join(format!("samples/meltcalc_{c}__tt_025C_1v80.lib"))).collect();
    let dir = root.join("tests/cases/synth");
    let mut rtl: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| fail(&format!("cannot list {}: {e}", dir.display())))
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "v") && !p.to_string_lossy().ends_with("_mapped.v"))
        .collect();
    rtl.sort();
    let work_root = std::env::temp_dir().join(format!("meltcalc_synth_cases_{}", std::process::id()));
    for path in &rtl {
        let name = path.file_stem().and_then(|s| s.to_str()).unwrap_or_default();
        let (text, report) = synth_case(&work_root.join(name), path, &libs)
            .unwrap_or_else(|e| fail(&format!("{name}: {e} (work folder {})", work_root.display())));
        let out = dir.join(format!("{name}_mapped.v"));
        std::fs::write(&out, text).unwrap_or_else(|e| fail(&format!("cannot write {}: {e}", out.display())));
        let total: usize = report.cell_counts.values().sum();
        println!("{name}: {total} instances {:?}, area {:.2}, proven equivalent", report.cell_counts, report.area);
    }
    let _ = std::fs::remove_dir_all(&work_root);
}

fn fail(why: &str) -> ! {
    eprintln!("synth_cases: {why}");
    std::process::exit(1);
}
