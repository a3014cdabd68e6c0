//! The README's main command: the default job writes the fresh inv_2 library and reports inv_2
//! P1 on X0 not timable in a path (its source's gate is pin A: no Liberty written for it) and, run again
//! on the same work folder, starts no ngspice. The dcalc command times the chain.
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
    // The rerun as the README gives it on a fresh machine: no PDK_ROOT, no PDK, an empty HOME;
    // the kit is found at the default the README states, and every run comes from the cache.
    let home = scratch("cli_empty_home");
    let r = Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["characterize", "--out", o])
        .env_clear()
        .env("PATH", std::env::var_os("PATH").unwrap())
        .env("HOME", &home)
        .env("MELTCALC_WORK", work())
        .output()
        .unwrap();
    let again = String::from_utf8_lossy(&r.stdout).to_string();
    assert!(r.status.success(), "without PDK_ROOT: {again}{}", String::from_utf8_lossy(&r.stderr));
    print!("{again}");
    assert!(again.contains("; 0 ngspice run(s)"), "rerun ran ngspice");
    let fresh = out.join("meltcalc_sky130_fd_sc_hd__inv_2__tt_025C_1v80.lib");
    let p1 = out.join("meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80.lib");
    assert!(fresh.is_file() && !p1.exists(), "the fresh library only");
    // The committed sample of the fresh cell is what the default job writes.
    let sample = root().join("samples").join(fresh.file_name().unwrap());
    assert_eq!(
        std::fs::read_to_string(&fresh).unwrap(),
        std::fs::read_to_string(&sample).unwrap(),
        "{} is stale",
        sample.display()
    );
    // P1's source has its gate on pin A: not timable in a path, decided from the netlist; its
    // report says so, with what its tables gave.
    let text = std::fs::read_to_string(p1.with_extension("md")).unwrap();
    assert!(text.contains("not timable in a path: no Liberty written") && text.contains("| A -> Y |"), "{text}");
    assert!(text.contains("(gate on pin A) draws DC current from pin A's driver"), "{text}");
    assert!(text.contains("not a claim about sky130 silicon"));
    let csv = std::fs::read_to_string(out.join("variants.csv")).unwrap();
    assert!(csv.lines().any(|l| l.contains(",sky130_fd_sc_hd__inv_2__obd_p1_x0,not timable in a path,")), "{csv}");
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
        .env("PDK", "nokit")
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&out.stderr);
    println!("{err}");
    assert!(!out.status.success() && err.contains("meltcalc-101: nokit: kit 'nokit' is not supported"), "{err}");
}

/// Every argument is checked before any ngspice run: a bad device, level, cell or output
/// folder fails with its numbered error and leaves the fresh work folder without a run.
#[test]
fn bad_arguments_fail_before_any_run() {
    let blocked = scratch("cli_blocked").join("file");
    std::fs::write(&blocked, "not a folder").unwrap();
    let blocked = blocked.join("sub");
    let cases: [(&[&str], Option<&std::path::Path>, &str); 7] = [
        (&["--device", "X99"], None, "meltcalc-213"),
        (&["--device", "X0", "--device", "X99", "--level", "all"], None, "meltcalc-213"),
        (&["--terminal", "gx"], None, "invalid value"),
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

/// `meltcalc dc`: the DC outputs of every variant, timable or not (inv_2 fresh, P2, N1), with
/// progress on stderr; a rerun starts no ngspice and writes the same files; a bad argument
/// fails before any run and leaves no DC file.
#[test]
fn dc_job_writes_every_variant_and_reruns_nothing() {
    let out = scratch("cli_dc");
    let o = out.to_str().unwrap();
    let args = ["dc", "--level", "P2", "--level", "N1", "--out", o];
    let r = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(args).env("MELTCALC_WORK", work()).output().unwrap();
    let (text, err) = (String::from_utf8_lossy(&r.stdout), String::from_utf8_lossy(&r.stderr));
    print!("{text}{err}");
    assert!(r.status.success());
    assert!(err.contains("DC transfer of 1 arc state(s)") && err.contains("runs done"), "progress: {err}");
    let csv = std::fs::read_to_string(out.join("dc.csv")).unwrap();
    assert_eq!(csv.lines().next(), Some(meltcalc::write::dc::CSV_HEADER));
    let rows: Vec<&str> = csv.lines().skip(1).collect();
    assert_eq!(rows.len(), 3, "{csv}");
    for (row, level) in rows.iter().zip(["fresh", "P2", "N1"]) {
        assert_eq!(row.split(',').nth(1), Some(level), "{row}");
    }
    let md = std::fs::read_to_string(out.join("dc.md")).unwrap();
    assert!(md.contains("not a claim about sky130 silicon") && md.contains("dc_plots/inv_2__A_Y.svg"));
    let svg = std::fs::read_to_string(out.join("dc_plots/inv_2__A_Y.svg")).unwrap();
    assert!(svg.starts_with("<svg") || svg.starts_with("<?xml"), "an SVG");
    for v in ["", "__obd_p2_x0", "__obd_n1_x1"] {
        let curve = out.join(format!("dc_curves/{CELL}{v}.csv"));
        assert!(std::fs::read_to_string(&curve).unwrap().lines().count() > 1800, "{}", curve.display());
    }
    let again = meltcalc(&args);
    assert!(again.contains("; 0 ngspice run(s)"), "rerun ran ngspice");
    assert_eq!(std::fs::read_to_string(out.join("dc.csv")).unwrap(), csv, "a rerun writes the same");
    let bad = scratch("cli_dc_bad");
    let r = Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["dc", "--level", "P9", "--out", bad.to_str().unwrap()])
        .env("MELTCALC_WORK", work())
        .output()
        .unwrap();
    assert!(!r.status.success() && String::from_utf8_lossy(&r.stderr).contains("meltcalc-206"));
    assert!(!bad.join("dc.csv").exists() && !bad.join("dc.md").exists(), "nothing written");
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

/// `--level all` on inv_2: seven rows (fresh and six levels on the default devices), only P1
/// timable as a cell, and it is not timable in a path (its source's gate is pin A): the damaged
/// ones get a report and no Liberty, and the job exits 0. With `--terminal gs` the name says so
/// (P2 on gs is timable as a cell and not in a path, its gate on pin A too; its tables, written here as the Liberty writer gives
/// them, are read by OpenSTA and mapped by Yosys); `--device all` runs every MOS device.
#[test]
fn level_all_reports_not_timable_variants_and_exits_0() {
    let out = scratch("cli_level_all");
    let o = out.to_str().unwrap();
    let text = meltcalc(&["characterize", "--level", "all", "--out", o]);
    assert!(text.contains("1 variant(s) written, 6 not timable"), "{text}");
    let csv = std::fs::read_to_string(out.join("variants.csv")).unwrap();
    let rows: Vec<&str> = csv.lines().skip(1).collect();
    assert_eq!(rows.len(), 7, "{csv}");
    for (level, dev, status) in [
        ("fresh", "", "written"),
        ("P1", "X0", "not timable in a path"),
        ("P2", "X0", "not timable"),
        ("P3", "X0", "not timable"),
        ("N1", "X1", "not timable"),
        ("N2", "X1", "not timable"),
        ("N3", "X1", "not timable"),
    ] {
        let row = rows.iter().find(|r| r.split(',').nth(1) == Some(level)).unwrap();
        let f: Vec<&str> = row.split(',').collect();
        assert_eq!((f[2], f[5]), (dev, status), "{row}");
        if level != "fresh" {
            let lib = out.join(format!(
                "meltcalc_{CELL}__obd_{}_{}__tt_025C_1v80.lib",
                level.to_lowercase(),
                dev.to_lowercase()
            ));
            assert_eq!(lib.is_file(), status == "written", "{}", lib.display());
            assert!(lib.with_extension("md").is_file());
        }
    }
    let md = std::fs::read_to_string(out.join("variants.md")).unwrap();
    assert!(md.contains("not a claim about sky130 silicon"));
    let p2 = std::fs::read_to_string(out.join(format!("meltcalc_{CELL}__obd_p2_x0__tt_025C_1v80.md"))).unwrap();
    assert!(p2.contains("not timable") && p2.contains("slew_lower_threshold_pct_fall"), "{p2}");

    let gs = scratch("cli_gs");
    meltcalc(&["characterize", "--level", "P2", "--terminal", "gs", "--out", gs.to_str().unwrap()]);
    let gs_md = std::fs::read_to_string(gs.join(format!("meltcalc_{CELL}__obd_p2_x0_gs__tt_025C_1v80.md"))).unwrap();
    assert!(gs_md.contains("not timable in a path") && gs_md.contains("(gate on pin A)"), "{gs_md}");
    assert!(!gs.join(format!("meltcalc_{CELL}__obd_p2_x0_gs__tt_025C_1v80.lib")).exists());
    // Its tables as the Liberty writer gives them (P12): OpenSTA reads them with no Warning or
    // Error, and Yosys maps the cell's function onto them.
    let f = fixture();
    let mut v = meltcalc::characterize::Variant::damaged(meltcalc::scenario::by_level("P2").unwrap(), "X0");
    v.terminal = meltcalc::deck::Terminal::Source;
    let c = meltcalc::characterize::characterize(&f.runner, &f.setup, &v).unwrap();
    let gs_lib = meltcalc::write::variant::write(&scratch("cli_gs_lib"), &c, &v, f.runner.ngspice_version()).unwrap();
    meltcalc::verify::sta_read_check(&scratch("cli_gs_sta"), std::slice::from_ref(&gs_lib)).unwrap();
    yosys_maps_damaged(&fixture().setup, &format!("{CELL}__obd_p2_x0_gs"), &gs_lib, "inv_2.P2.X0_gs");

    let all = scratch("cli_device_all");
    let text = meltcalc(&["characterize", "--level", "N3", "--device", "all", "--out", all.to_str().unwrap()]);
    let csv = std::fs::read_to_string(all.join("variants.csv")).unwrap();
    let devs: Vec<&str> = csv.lines().skip(2).map(|r| r.split(',').nth(2).unwrap()).collect();
    assert_eq!(devs, ["X0", "X1", "X2", "X3"], "{text}");
}
