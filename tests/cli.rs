//! The README's main command: the default job writes both inv_2 libraries and, run again on
//! the same work folder, starts no ngspice. The dcalc command times the chain.
mod common;
use common::*;
use std::process::Command;

fn meltcalc(args: &[&str]) -> String {
    let out = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(args).env("MELTCALC_WORK", work()).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "meltcalc {args:?}: {}{}", text, String::from_utf8_lossy(&out.stderr));
    print!("{text}");
    text
}

#[test]
fn default_job_then_cached_rerun_then_dcalc() {
    let out = scratch("cli_out");
    let o = out.to_str().unwrap();
    meltcalc(&["characterize", "--out", o]);
    let again = meltcalc(&["characterize", "--out", o]);
    assert!(again.contains("; 0 ngspice run(s)"), "rerun ran ngspice");
    let fresh = out.join("meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib");
    let p1 = out.join("meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80.lib");
    assert!(fresh.is_file() && p1.is_file());
    // The committed samples are what the default job writes.
    for lib in [&fresh, &p1] {
        let sample = root().join("samples").join(lib.file_name().unwrap());
        assert_eq!(
            std::fs::read_to_string(lib).unwrap(),
            std::fs::read_to_string(&sample).unwrap(),
            "{} is stale",
            sample.display()
        );
    }
    let text = std::fs::read_to_string(&p1).unwrap();
    assert!(text.contains("not a claim about sky130 silicon"));
    let chain = root().join("tests/cases/inv_chain11.v");
    let r = meltcalc(&[
        "dcalc",
        "--lib",
        fresh.to_str().unwrap(),
        "--netlist",
        chain.to_str().unwrap(),
        "--top",
        "inv_chain11",
    ]);
    assert!(r.contains("u11"));
}

#[test]
fn unknown_kit_says_nokit() {
    let out = Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["characterize", "--out", scratch("cli_nokit").to_str().unwrap()])
        .env("PDK", "gf180mcuD")
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    println!("{err}");
    assert!(!out.status.success() && err.contains("nokit"));
}

/// Every argument is checked before any ngspice run: a bad device, level, cell or output
/// folder fails with its numbered error and leaves the fresh work folder without a run.
#[test]
fn bad_arguments_fail_before_any_run() {
    let blocked = scratch("cli_blocked").join("file");
    std::fs::write(&blocked, "not a folder").unwrap();
    let blocked = blocked.join("sub");
    let cases: [(&[&str], Option<&std::path::Path>, &str); 5] = [
        (&["--device", "X99"], None, "meltcalc-213"),
        (&["--device", "X99", "--cell", "all"], None, "meltcalc-213"),
        (&["--level", "P9"], None, "meltcalc-206"),
        (&["--cell", "sky130_fd_sc_hd__nope_1"], None, "meltcalc-111"),
        (&[], Some(&blocked), "meltcalc-902"),
    ];
    for (k, (args, out, code)) in cases.iter().enumerate() {
        let work = scratch(&format!("cli_bad_{k}"));
        let out = out.map(|p| p.to_path_buf()).unwrap_or_else(|| scratch(&format!("cli_bad_out_{k}")));
        let mut all = vec!["characterize", "--out", out.to_str().unwrap(), "--work", work.to_str().unwrap()];
        all.extend_from_slice(args);
        let r = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&all).output().unwrap();
        let err = String::from_utf8_lossy(&r.stderr);
        println!("{args:?}: {}", err.trim());
        assert!(!r.status.success() && err.contains(code), "{args:?}: {err}");
        let ran = std::fs::read_dir(work.join("cache")).map(|d| d.count()).unwrap_or(0);
        assert_eq!(ran, 0, "{args:?}: ngspice ran before the argument was refused");
    }
}

/// The eight committed samples are what characterisation writes today (all tables from this
/// run's ngspice; a stale sample fails here).
#[test]
fn committed_samples_of_the_eight_cells_are_current() {
    for c in cells() {
        let sample = root().join("samples").join(c.lib.file_name().unwrap());
        let (written, committed) = (std::fs::read_to_string(&c.lib).unwrap(), std::fs::read_to_string(&sample));
        println!("{}: {} bytes", sample.display(), written.len());
        assert_eq!(Some(&written), committed.as_ref().ok(), "{} is stale or missing", sample.display());
    }
}
