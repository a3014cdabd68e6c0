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
