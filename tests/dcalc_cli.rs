//! `meltcalc dcalc` as a new user meets it: every bad netlist and every bad number is one
//! numbered error (naming the netlist line where there is one), never a panic, and no SDF
//! file is left behind, whole or half-written; the SDF of a run that extrapolates reads clean
//! in OpenSTA. Uses the committed samples: no ngspice.
use meltcalc::verify::bound::{ACCURATE_EARLIER, Side};
use meltcalc::verify::sta_ports::{StaCase, sta_ports};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("scratch").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn sample(cell: &str) -> String {
    root().join(format!("samples/meltcalc_sky130_fd_sc_hd__{cell}__tt_025C_1v80.lib")).display().to_string()
}

fn dcalc(netlist: &Path, top: &str, extra: &[&str], sdf: &Path) -> Output {
    let mut args = vec![
        "dcalc".to_string(),
        "--netlist".into(),
        netlist.display().to_string(),
        "--top".into(),
        top.into(),
        "--sdf".into(),
        sdf.display().to_string(),
    ];
    for c in ["inv_2", "nand3_1"] {
        args.extend(["--lib".to_string(), sample(c)]);
    }
    args.extend(extra.iter().map(|s| s.to_string()));
    Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).output().unwrap()
}

/// The run failed with `code`, the message names `line` (if any), nothing panicked and no
/// SDF (nor its temporary) was written.
fn refused(out: &Output, code: &str, line: Option<&str>, dir: &Path) {
    let err = String::from_utf8_lossy(&out.stderr);
    println!("{code}: {}", err.trim());
    assert!(!out.status.success(), "{code}: exit 0");
    assert!(err.contains(code), "expected {code}: {err}");
    assert!(!err.contains("panicked"), "panic: {err}");
    if let Some(l) = line {
        assert!(err.contains(l), "expected `{l}` in: {err}");
    }
    let left: Vec<_> = std::fs::read_dir(dir).unwrap().flatten().map(|e| e.file_name()).collect();
    assert!(left.is_empty(), "{code}: files left in the output folder: {left:?}");
}

#[test]
fn bad_netlists_are_numbered_errors_naming_the_line() {
    let cases = [
        ("unknown_cell", "meltcalc-811", Some("line 6")),
        ("unknown_pin", "meltcalc-812", Some("line 6")),
        ("two_drivers", "meltcalc-813", Some("line 7")),
        ("undriven", "meltcalc-814", Some("line 7")),
        ("loop", "meltcalc-815", Some("line ")),
        ("no_endmodule", "meltcalc-801", Some("no `endmodule`")),
    ];
    for (name, code, line) in cases {
        let dir = scratch(&format!("dcalc_bad_{name}"));
        let v = root().join(format!("tests/cases/bad/{name}.v"));
        let out = dcalc(&v, name, &[], &dir.join("out.sdf"));
        refused(&out, code, line, &dir);
    }
}

#[test]
fn bad_numbers_are_numbered_errors() {
    let v = root().join("tests/cases/inv_chain11.v");
    let cases: [(&[&str], &str); 10] = [
        (&["--load", "NaN"], "meltcalc-819"),
        (&["--load=inf"], "meltcalc-819"),
        (&["--load=-0.01"], "meltcalc-819"),
        (&["--input-transition", "NaN"], "meltcalc-819"),
        (&["--input-transition=inf"], "meltcalc-819"),
        (&["--input-transition=-0.05"], "meltcalc-819"),
        (&["--case", "in=2"], "meltcalc-903"),
        (&["--case", "out=1"], "meltcalc-817"),
        (&["--from", "nope"], "meltcalc-904"),
        (&["--to", "in"], "meltcalc-904"),
    ];
    for (k, (args, code)) in cases.iter().enumerate() {
        let dir = scratch(&format!("dcalc_num_{k}"));
        let out = dcalc(&v, "inv_chain11", args, &dir.join("out.sdf"));
        refused(&out, code, None, &dir);
    }
}

#[test]
fn outside_the_table_is_a_warning_naming_the_extrapolation() {
    let dir = scratch("dcalc_extrapolate");
    let v = root().join("tests/cases/inv_chain11.v");
    let sdf = dir.join("out.sdf");
    let out = dcalc(&v, "inv_chain11", &["--load", "2.0", "--input-transition", "3.0"], &sdf);
    let err = String::from_utf8_lossy(&out.stderr);
    println!("{err}");
    assert!(out.status.success(), "{err}");
    assert!(
        err.contains("meltcalc-830")
            && err.contains("extrapolated")
            && err.contains("load outside")
            && err.contains("up to 2.0"),
        "{err}"
    );
    assert!(sdf.is_file());
    // Every SDF the CI writes is read by OpenSTA with no Warning or Error (P12), this one too.
    let libs: Vec<PathBuf> = ["inv_2", "nand3_1"].iter().map(|c| PathBuf::from(sample(c))).collect();
    let mut sc = StaCase::new(&libs, &v, "inv_chain11", 3.0, 2.0);
    sc.sdf = Some(&sdf);
    let read = sta_ports(&dir.join("sta"), &sc).unwrap();
    println!("OpenSTA read the extrapolated SDF clean: {} port timings", read.len());
    assert!(!read.is_empty());
}

/// `--mode accurate` on alu8 from b[1] with every other input held as its worst path's
/// sensitisation holds them: the calculator names the cells where several inputs switch
/// (833: the output switches on an input before the latest) and times the output from the
/// input that switches it, earlier than the `sta` mode, which keeps OpenSTA's latest input.
#[test]
fn accurate_mode_names_multiple_input_switching_and_times_from_the_causal_input() {
    use meltcalc::characterize::CELLS;
    let libs: Vec<String> = CELLS.iter().map(|c| sample(c.trim_start_matches("sky130_fd_sc_hd__"))).collect();
    let parsed: Vec<_> = libs.iter().map(|p| meltcalc::liberty::read_library_file(Path::new(p)).unwrap()).collect();
    let v = root().join("tests/cases/synth/alu8_mapped.v");
    let flat =
        meltcalc::netlist::flatten(&meltcalc::netlist::parse(&std::fs::read_to_string(&v).unwrap()).unwrap(), "alu8")
            .unwrap();
    let d =
        meltcalc::dcalc::Dcalc::new(&parsed, &flat, &meltcalc::dcalc::Constraints::uniform(&flat, 0.1, 0.005)).unwrap();
    let c = &meltcalc::verify::path::sensitize::worst_paths(&d, 20).unwrap()[0];
    let run = |mode: &str| {
        let mut args = vec!["dcalc", "--netlist", v.to_str().unwrap(), "--top", "alu8", "--paths-only"];
        args.extend(["--input-transition", "0.1", "--load", "0.005", "--mode", mode, "--from", &c.from, "--to", &c.to]);
        let mut owned: Vec<String> = args.iter().map(|s| s.to_string()).collect();
        for l in &libs {
            owned.extend(["--lib".to_string(), l.clone()]);
        }
        for (p, b) in &c.case {
            owned.extend(["--case".to_string(), format!("{p}={}", u8::from(*b))]);
        }
        let out = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&owned).output().unwrap();
        assert!(out.status.success(), "{mode}: {}", String::from_utf8_lossy(&out.stderr));
        (String::from_utf8_lossy(&out.stdout).to_string(), String::from_utf8_lossy(&out.stderr).to_string())
    };
    let (sta, sta_err) = run("sta");
    let (acc, acc_err) = run("accurate");
    assert!(sta.contains("sta mode") && acc.contains("accurate mode"), "{sta}\n{acc}");
    for err in [&sta_err, &acc_err] {
        assert!(err.contains("meltcalc-833: warning:") && err.contains("the accurate mode from"), "{err}");
    }
    // The latest max arrival at `to` printed by each mode: the accurate one is earlier.
    let arrival = |out: &str| -> f64 {
        out.lines()
            .filter(|l| l.contains("max") && l.contains(&c.to))
            .filter_map(|l| l.split_whitespace().rev().find_map(|w| w.parse::<f64>().ok()))
            .fold(f64::NAN, f64::max)
    };
    let (a, b) = (arrival(&sta), arrival(&acc));
    println!("alu8 {} -> {}: sta {a} ns, accurate {b} ns", c.from, c.to);
    let f = ACCURATE_EARLIER.margin_figure(
        "dcalc_cli.alu8.accurate_earlier",
        b,
        a,
        Side::Below,
        format!("alu8 {} -> {}: accurate vs sta, latest max arrival", c.from, c.to),
    );
    println!("{}", f.line());
    assert!(f.met(), "accurate not well before sta: {}", f.line());
}
