//! `meltcalc dcalc` as a new user meets it: every bad netlist and every bad number is one
//! numbered error (naming the netlist line where there is one), never a panic, and no SDF
//! file is left behind, whole or half-written; the SDF of a run that extrapolates reads clean
//! in OpenSTA; the printed stage table of the stage case holds OpenSTA's values per pin, each
//! under its own heading. Uses the committed samples: no ngspice.
#[path = "common/stages.rs"]
mod stages;
use meltcalc::verify::bound::{ACCURATE_EARLIER, DCALC_VS_STA, Side};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::sta_ports::{PIN_PROPERTIES, StaCase, sta_pins, sta_ports};
use stages::{StageRow, stage_rows};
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

/// `meltcalc dcalc` of a module of tests/cases/side_levels.v (a21oi_2 u3 with A2 tied to 1, in
/// -> u4 -> out) with `libs` (inv_2 and a21oi_2), 0.05 ns and 0.01 pF, `extra` flags: per edge
/// at out, u3's line on the latest path as (from pin, `when` or ""), and stderr.
fn side_run(top: &str, libs: &[String], extra: &[&str]) -> ([(String, String); 2], String) {
    let v = root().join("tests/cases/side_levels.v");
    let mut args: Vec<String> = ["dcalc", "--netlist", v.to_str().unwrap(), "--top", top, "--paths-only"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    for l in libs {
        args.extend(["--lib".to_string(), l.clone()]);
    }
    args.extend(["--input-transition", "0.05", "--load", "0.01"].iter().map(|s| s.to_string()));
    args.extend(extra.iter().map(|s| s.to_string()));
    let out = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).output().unwrap();
    let (text, err) =
        (String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned());
    assert!(out.status.success(), "{top}: {err}");
    let u3 = |edge: &str| -> (String, String) {
        let head = format!("Path to out {edge} (max)");
        let at = text.find(&head).unwrap_or_else(|| panic!("{top}: no `{head}` in\n{text}"));
        let line = text[at..].lines().find(|l| l.contains("u3/Y")).unwrap_or_else(|| panic!("{top}: no u3 on {head}"));
        let from = line.split(" from ").nth(1).expect("from pin");
        let pin = from.split_whitespace().next().unwrap().to_string();
        let when = from.split_once('[').map_or(String::new(), |(_, w)| w.trim_end_matches(']').to_string());
        println!("{top} {}: out {edge}: u3 from {pin} [{when}]", extra.join(" "));
        (pin, when)
    };
    ([u3("rise"), u3("fall")], err)
}

fn side_libs() -> Vec<String> {
    vec![sample("inv_2"), sample("a21oi_2")]
}

/// The accurate mode times a21oi_2 u3 (Y = !((A1&A2)|B1), A2 tied to 1) with the `when` group its
/// other inputs' levels at the switching input's event select, each input switching before and
/// after the other: side_order (A1 from in, B1 two inverters later): out fall on B1 with A1
/// already 0 ([!A1&A2]), out rise on A1 with B1 still 0 ([A2&!B1]); side_swap (the pins
/// exchanged): out rise on B1 with A1 still 0, out fall on A1 with B1 already 0; side_held (A1
/// held at 0 by --case): [!A1&A2] on both edges; side_together (A1 and B1 two inverters each,
/// the events within the ordering margin): undecided, the worst group (no `when`) with warning
/// 838 naming u3 and the input. The sta mode keeps OpenSTA's rule: with A1 free, every group of
/// B1 is live and the worst wins (no `when`). No ngspice: the committed samples.
#[test]
fn accurate_mode_picks_the_when_group_of_the_side_levels_at_the_event() {
    let libs = side_libs();
    let g = |pin: &str, when: &str| (pin.to_string(), when.to_string());
    let cases: [(&str, &[&str], [(String, String); 2]); 4] = [
        ("side_order", &[], [g("A1", "A2&!B1"), g("B1", "!A1&A2")]),
        ("side_swap", &[], [g("B1", "!A1&A2"), g("A1", "A2&!B1")]),
        ("side_held", &["--case", "a=0"], [g("B1", "!A1&A2"), g("B1", "!A1&A2")]),
        ("side_together", &[], [g("A1", ""), g("B1", "")]),
    ];
    for (top, extra, want) in cases {
        let (got, err) = side_run(top, &libs, extra);
        assert_eq!(got, want, "{top}: u3's group per out edge (rise, fall)\n{err}");
        let undecided = err.lines().filter(|l| l.starts_with("meltcalc-838: warning: u3 ")).count();
        assert!(!err.contains("meltcalc-837"), "{top}: {err}");
        if top == "side_together" {
            for pin in ["A1", "B1"] {
                assert!(
                    err.contains(&format!("switches on {pin} at")) && undecided == 2,
                    "{top}: 838 for {pin}:\n{err}"
                );
            }
        } else {
            assert_eq!(undecided, 0, "{top}: {err}");
        }
    }
    let (sta, err) = side_run("side_order", &libs, &["--mode", "sta"]);
    assert_eq!(sta[1], g("B1", ""), "sta mode: B1's worst group");
    assert!(!err.contains("meltcalc-838") && !err.contains("meltcalc-837"), "{err}");
}

/// The ordering rule alone (`mis::level_at`): a side input is at its final level when it
/// arrived `order_window` (ORDER_MARGIN times the larger transition) or more before the event,
/// at its initial level when it arrives that much after, undecided in between; just past and
/// just inside the window on each side, with the larger transition on the side input and on
/// the event's (a window of the smaller transition would order the inside points).
#[test]
fn a_side_level_is_known_only_outside_the_ordering_window() {
    use meltcalc::dcalc::mis::{Input, ORDER_MARGIN, level_at, order_window};
    const PAST: f64 = 1.000001;
    const INSIDE: f64 = 0.999999;
    let at = |time: f64, slew: f64| Input { pin: "P", net: 0, time, slew };
    for (side_slew, event_slew) in [(0.02, 0.06), (0.06, 0.02)] {
        let w = ORDER_MARGIN * 0.06;
        assert_eq!(order_window(&at(0.1, side_slew), &at(0.2, event_slew)), w);
        // before = true, after = false, so that the two are told apart.
        let level = |side_time: f64| level_at(&at(side_time, side_slew), true, false, &at(0.1, event_slew));
        let rows = [
            ("side before, past", 0.1 - PAST * w, Some(false)),
            ("side before, inside", 0.1 - INSIDE * w, None),
            ("together", 0.1, None),
            ("side after, inside", 0.1 + INSIDE * w, None),
            ("side after, past", 0.1 + PAST * w, Some(true)),
        ];
        for (what, t, want) in rows {
            println!("slews side {side_slew} event {event_slew}: {what}: {:?}", level(t));
            assert_eq!(level(t), want, "{what} (side slew {side_slew}, event slew {event_slew})");
        }
    }
}

/// `mis::pick` over one input's groups: a `when` that holds keeps only the groups that hold (the
/// unconditioned one off); none holding keeps the unconditioned and the undecided ones and drops
/// those that are 0; none left keeps all.
#[test]
fn pick_keeps_the_holding_group_else_all_not_ruled_out() {
    use meltcalc::dcalc::mis::pick;
    use meltcalc::logic::parse_function;
    let (a, b) = (parse_function("!A1&A2").unwrap(), parse_function("A1&!A2").unwrap());
    let whens = [Some(&a), Some(&b), None];
    let level = |a1: Option<bool>| move |p: &str| if p == "A1" { a1 } else { Some(true) };
    assert_eq!(pick(&whens, &level(Some(false))), [true, false, false], "A1 = 0: [!A1&A2] alone");
    assert_eq!(pick(&whens, &level(Some(true))), [false, false, true], "A1 = 1: the unconditioned");
    assert_eq!(pick(&whens, &level(None)), [true, false, true], "A1 undecided: all but the one ruled out");
    assert_eq!(pick(&whens[..2], &level(Some(true))), [true, true], "none left: all");
}

/// The a21oi_2 sample with its B1 group for the state `!A1&A2` left out, or with that group's
/// `when` garbled into `A1&A2` (a state in which B1 does not switch Y): side_order's out fall
/// (u3 switching on B1 with A1 = 0, A2 = 1) finds no group for its state and is timed with the
/// worst of the others (the unconditioned), with warning 837 naming u3, the pin and the state.
#[test]
fn a_missing_or_garbled_when_group_falls_back_with_a_warning() {
    let text = std::fs::read_to_string(sample("a21oi_2")).unwrap();
    let key = "when : \"!A1&A2\";";
    let at = text.find(key).expect("the sample's [!A1&A2] group of B1");
    let open = text[..at].rfind("timing ()").unwrap();
    let mut depth = 0;
    let mut close = open;
    for (k, c) in text[open..].char_indices() {
        match c {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    close = open + k + 1;
                    break;
                }
            }
            _ => {}
        }
    }
    let dir = scratch("side_levels_when");
    for (what, lib) in [
        ("left out", format!("{}{}", &text[..open], &text[close..])),
        ("garbled", text.replacen(key, "when : \"A1&A2\";", 1)),
    ] {
        let path = dir.join(format!("a21oi_2_{}.lib", what.replace(' ', "_")));
        std::fs::write(&path, lib).unwrap();
        let libs = vec![sample("inv_2"), path.display().to_string()];
        let (got, err) = side_run("side_order", &libs, &[]);
        println!("{what}: {err}");
        assert_eq!(got[1], ("B1".to_string(), String::new()), "{what}: B1's unconditioned group");
        assert!(
            err.lines().any(|l| l.starts_with("meltcalc-837: warning: u3 ")
                && l.contains("switches on B1")
                && l.contains("state A1=0 A2=1")),
            "{what}: warning 837:\n{err}"
        );
    }
}

/// The case of the stage table: a netlist, its constraints, and OpenSTA's values per pin.
const STAGE_CASE: &str = "../shared/cases/c-stage-slews";

/// `expected.tsv` of the stage case: per pin, per property of its heading line (`# pin
/// slew_max_rise ...`, OpenSTA's property names), the value in ns.
fn expected_pins(text: &str) -> Vec<(String, Vec<(String, f64)>)> {
    let head: Vec<&str> = text
        .lines()
        .find_map(|l| l.strip_prefix("# pin"))
        .unwrap_or_else(|| panic!("{STAGE_CASE}/expected.tsv: no `# pin` heading"))
        .split_whitespace()
        .collect();
    assert_eq!(head.len(), PIN_PROPERTIES.len(), "{STAGE_CASE}/expected.tsv heading: {head:?}");
    let rows: Vec<(String, Vec<(String, f64)>)> = text
        .lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty())
        .map(|l| {
            let f: Vec<&str> = l.split('\t').collect();
            assert_eq!(f.len(), head.len() + 1, "{STAGE_CASE}/expected.tsv: {l}");
            let vals = head
                .iter()
                .zip(&f[1..])
                .map(|(h, v)| (h.to_string(), v.parse::<f64>().unwrap_or_else(|e| panic!("expected.tsv `{v}`: {e}"))))
                .collect();
            (f[0].to_string(), vals)
        })
        .collect();
    assert!(!rows.is_empty(), "{STAGE_CASE}/expected.tsv has no rows");
    rows
}

/// Every value of the printed stage table against `reference` (pin, property, value; None an
/// arrival no path reaches), through `bound::DCALC_VS_STA`; a pin or value the table lacks, or
/// an unreached value on one side only, gives a figure that is not met (NaN).
fn stage_figures(rows: &[StageRow], reference: &[(String, String, Option<f64>)], what: &str) -> Vec<Figure> {
    let mut figs = Vec::new();
    for (pin, prop, want) in reference {
        let got = rows.iter().find(|r| r.pin == *pin).map(|r| r.get(prop));
        let name = format!("dcalc_cli.ck_chain.{pin}.{prop}");
        match (got, want) {
            (Some(None), None) => continue,
            (Some(Some(g)), Some(w)) => {
                figs.push(DCALC_VS_STA.figure(name, g, *w, format!("printed stage table vs {what}")))
            }
            (g, w) => figs.push(DCALC_VS_STA.figure(
                name,
                f64::NAN,
                w.unwrap_or(f64::NAN),
                format!("printed {g:?} vs {what} {w:?}: one side without a value"),
            )),
        }
    }
    figs
}

/// The printed table with the slews of the two analyses exchanged under their headings: in each
/// stage row, the value under `rise_max`'s slew swapped with `rise_min`'s, and fall alike.
fn slews_swapped(text: &str) -> String {
    let mut in_table = false;
    let mut out = String::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        in_table = (in_table || l.starts_with("Stages:")) && !l.trim().is_empty();
        if in_table && w.len() == 14 && w[4] == "|" && w[9] == "|" {
            let mut v = w.clone();
            v.swap(6, 8);
            v.swap(11, 13);
            out += &v.join(" ");
        } else {
            out += l;
        }
        out.push('\n');
    }
    out
}

/// `meltcalc dcalc --mode sta` on the stage case (`ck_chain.v`, seven of the eight fresh
/// samples, its constants, input transition and load): every stage row of the printed table,
/// arrival and slew, rise and fall, max and min, against the case's `expected.tsv` (OpenSTA
/// 3.1.0, read per pin with get_property) and against the project's own OpenSTA run on the same
/// files read the same way (`sta_pins`: every instance output pin, those outside the case's
/// table too), within `bound::DCALC_VS_STA`. Planted: the printed table with the max and min
/// slews exchanged under their headings must miss the case's values.
#[test]
fn stage_table_against_opensta_per_pin() {
    let dir = scratch("dcalc_stage_slews");
    let case = root().join(STAGE_CASE);
    let v = case.join("ck_chain.v");
    let cells = ["inv_2", "nand3_1", "nor2_4", "xor2_1", "a21oi_2", "mux2i_1", "o2bb2ai_1"];
    let mut args: Vec<String> = ["dcalc", "--netlist", v.to_str().unwrap(), "--top", "ck_chain", "--mode", "sta"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    for a in ["--input-transition", "0.05", "--load", "0.01", "--case", "one=1", "--case", "zero=0"] {
        args.push(a.into());
    }
    for c in cells {
        args.extend(["--lib".into(), sample(c)]);
    }
    let out = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    println!("{text}");
    let rows = stage_rows(&text);

    let expected = expected_pins(&std::fs::read_to_string(case.join("expected.tsv")).unwrap());
    let from_case: Vec<(String, String, Option<f64>)> = expected
        .iter()
        .flat_map(|(pin, vals)| vals.iter().map(move |(p, x)| (pin.clone(), p.clone(), Some(*x))))
        .collect();
    let libs: Vec<PathBuf> = cells.iter().map(|c| PathBuf::from(sample(c))).collect();
    let constants = [("one".to_string(), true), ("zero".to_string(), false)];
    let mut sc = StaCase::new(&libs, &v, "ck_chain", 0.05, 0.01);
    sc.case = &constants;
    let sta = sta_pins(&dir.join("sta"), &sc).unwrap();
    assert_eq!(sta.len(), rows.len(), "OpenSTA's instance output pins against the table's stage rows");
    let from_sta: Vec<(String, String, Option<f64>)> =
        sta.iter().flat_map(|p| PIN_PROPERTIES.iter().map(move |q| (p.pin.clone(), q.to_string(), p.get(q)))).collect();
    // Max and min differ where the case says, so the check can tell them apart.
    let differ = expected.iter().filter(|(_, v)| v[0].1 != v[1].1 || v[2].1 != v[3].1).count();
    println!("{differ} of {} stages of the case with max and min slews that differ", expected.len());
    assert!(differ >= 6, "the case's max and min slews differ on six stages");

    for (what, reference) in [("expected.tsv", &from_case), ("OpenSTA get_property", &from_sta)] {
        let figs = stage_figures(&rows, reference, what);
        assert_eq!(figs.len(), reference.iter().filter(|r| r.2.is_some()).count(), "{what}: every value compared");
        for f in figs.iter().filter(|f| !f.met()) {
            println!("{}", f.line());
        }
        let worst = figs.iter().max_by(|a, b| a.value.total_cmp(&b.value)).unwrap();
        println!("{}  (worst of {} against {what})", worst.line(), figs.len());
        assert!(figs.iter().all(|f| f.met()), "{what}: a stage value misses");
    }

    let planted = stage_rows(&slews_swapped(&text));
    assert_ne!(planted, rows, "the transformation exchanges the slews");
    let figs = stage_figures(&planted, &from_case, "expected.tsv");
    let caught: Vec<&Figure> = figs.iter().filter(|f| f.value.is_finite() && f.value > f.bound).collect();
    let worst = figs.iter().max_by(|a, b| a.value.total_cmp(&b.value)).unwrap();
    println!("caught? {}  ({} values past the bound)", worst.line(), caught.len());
    assert!(caught.iter().any(|f| f.name.ends_with("u7/Y.slew_min_rise")), "planted slew exchange NOT caught");
    assert!(caught.len() >= 6, "planted slew exchange caught on {} values only", caught.len());
}

/// The shared reconvergent case: `in` drives nand3_1 u5's A directly and its B through four inv_2,
/// C held at 1 by the port `one`.
const MIS_CASE: &str = "../shared/cases/c-mis-path";

/// One warning 836 as printed: pin, edge, analysis, the reader's arrival and the run's (ns; None:
/// "no arrival"). A line it cannot read panics.
fn warning_836(line: &str) -> (String, String, String, Option<f64>, Option<f64>) {
    let rest = line.strip_prefix("meltcalc-836: warning: ").unwrap_or_else(|| panic!("not an 836 line: {line}"));
    let words: Vec<&str> = rest.split_whitespace().collect();
    let (pin, rf, mm) = (words[0], words[2], words[3].trim_end_matches(':'));
    assert!(["rise", "fall"].contains(&rf) && ["max", "min"].contains(&mm), "836 line: {line}");
    let value = |after: &str| -> Option<f64> {
        let at = rest.find(after).unwrap_or_else(|| panic!("no `{after}` in {line}")) + after.len();
        let w = rest[at..].split_whitespace().next().unwrap();
        if w == "no" { None } else { Some(w.parse().unwrap_or_else(|e| panic!("`{w}` in {line}: {e}"))) }
    };
    (pin.to_string(), rf.to_string(), mm.to_string(), value(" gets "), value("; this run has "))
}

/// OpenSTA's arrivals after read_sdf at every stage row of the printed table against what the
/// run says a reader gets: the 836 value where `named` names the pin, edge and analysis (and the
/// warning's "this run" equal to the table's value), else the table's own, within
/// `bound::DCALC_VS_STA` (the table's five decimals). Second: OpenSTA against the table at each
/// named edge, each of which must miss.
fn mis_readback(
    rows: &[StageRow],
    named: &[(String, String, String, Option<f64>, Option<f64>)],
    sta: &[meltcalc::verify::sta_ports::PinTiming],
) -> (Vec<Figure>, Vec<Figure>) {
    let (mut meet, mut miss) = (Vec::new(), Vec::new());
    for r in rows.iter().filter(|r| r.pin.contains('/')) {
        let p = sta.iter().find(|p| p.pin == r.pin);
        for (rf, mm) in [("rise", "max"), ("rise", "min"), ("fall", "max"), ("fall", "min")] {
            let prop = format!("arrival_{mm}_{rf}");
            let o = p.and_then(|p| p.arrival(&prop));
            let c = r.get(&prop);
            let fig = |what: &str, x: Option<f64>, y: Option<f64>| {
                DCALC_VS_STA.figure(
                    format!("dcalc_cli.mis.sdf.{}.{prop}{what}", r.pin),
                    x.unwrap_or(f64::NAN),
                    y.unwrap_or(f64::NAN),
                    format!(
                        "OpenSTA after read_sdf vs {}",
                        if what == ".warning_836" { "warning 836's value" } else { "the stage table" }
                    ),
                )
            };
            match named.iter().find(|w| w.0 == r.pin && w.1 == rf && w.2 == mm) {
                Some(w) => {
                    meet.push(fig(".warning_836", o, w.3));
                    meet.push(DCALC_VS_STA.figure(
                        format!("dcalc_cli.mis.836_this_run.{}.{prop}", r.pin),
                        w.4.unwrap_or(f64::NAN),
                        c.unwrap_or(f64::NAN),
                        "warning 836's value of this run vs the stage table",
                    ));
                    miss.push(fig(".named_vs_table", o, c));
                }
                None if o.is_none() && c.is_none() && p.is_some() => {}
                None => meet.push(fig("", o, c)),
            }
        }
    }
    (meet, miss)
}

/// `meltcalc dcalc --sdf` on the shared reconvergent case (`mis.v`, fresh inv_2 and nand3_1
/// samples, `--case one=1`, 0.05 ns, 0.01 pF), in the default mode and in `--mode sta`: OpenSTA
/// reads each SDF with no Warning or Error, and its arrival after read_sdf at every instance output
/// pin, edge and analysis (read in full through `sta_pins`) equals the printed stage table's
/// wherever warning 836 does not name it, and the value the warning states where it does (the
/// latest input's arrival over the file's delays, for max; the earliest, for min); OpenSTA and
/// the table differ at exactly the named edges. `--mode sta` names none. Planted: the default
/// mode's warnings left out, the named edges miss.
#[test]
fn sdf_of_the_reconvergent_case_read_back_by_opensta_in_both_modes() {
    let case = root().join(MIS_CASE);
    let v = case.join("mis.v");
    let libs: Vec<PathBuf> = ["inv_2", "nand3_1"].iter().map(|c| PathBuf::from(sample(c))).collect();
    let constants = [("one".to_string(), true)];
    for mode in ["accurate", "sta"] {
        let dir = scratch(&format!("dcalc_mis_sdf_{mode}"));
        let sdf = dir.join("mis.sdf");
        let args = ["--input-transition", "0.05", "--load", "0.01", "--case", "one=1", "--mode", mode];
        let out = dcalc(&v, "mis", &args, &sdf);
        let (text, err) = (String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
        assert!(out.status.success(), "{mode}: {err}");
        print!("{err}");
        let lines = |t: &str| t.lines().filter(|l| l.starts_with("meltcalc-836")).map(String::from).collect::<Vec<_>>();
        assert_eq!(lines(&text), lines(&err), "{mode}: the report and stderr carry the same 836 lines");
        let named: Vec<_> = lines(&err).iter().map(|l| warning_836(l)).collect();
        let rows = stage_rows(&text);
        let mut sc = StaCase::new(&libs, &v, "mis", 0.05, 0.01);
        sc.case = &constants;
        sc.sdf = Some(&sdf);
        // sta_pins fails on any Warning or Error line, read_sdf's included.
        let sta = sta_pins(&dir.join("sta"), &sc).unwrap();
        let (meet, miss) = mis_readback(&rows, &named, &sta);
        assert!(meet.len() >= 4 * 6, "{mode}: every stage's four arrivals compared ({})", meet.len());
        for f in meet.iter().filter(|f| !f.met()) {
            println!("{}", f.line());
        }
        let worst = meet.iter().max_by(|a, b| a.value.total_cmp(&b.value)).unwrap();
        println!("{mode}: {}  (worst of {}; {} edges named by 836)", worst.line(), meet.len(), named.len());
        assert!(meet.iter().all(|f| f.met()), "{mode}: OpenSTA after read_sdf misses what the run says");
        for f in &miss {
            assert!(!f.met(), "{mode}: named by 836 but OpenSTA equals the table: {}", f.line());
        }
        // The figures at out's driver, which CI prints: OpenSTA after read_sdf against the value
        // warning 836 states (default mode) or the run's (sta), and 836's value of the run.
        for f in meet.iter().filter(|f| f.name.contains(".u6/Y.")) {
            println!("{}  ({mode} mode)", f.line());
        }
        if mode == "sta" {
            assert!(named.is_empty(), "--mode sta names no pin: {named:?}");
            continue;
        }
        assert!(
            named.iter().any(|w| w.0 == "u6/Y" && w.1 == "fall" && w.2 == "max"),
            "836 names out's driver, fall max: {named:?}"
        );
        let (planted, _) = mis_readback(&rows, &[], &sta);
        let caught: Vec<&Figure> = planted.iter().filter(|f| f.value.is_finite() && f.value > f.bound).collect();
        let worst = planted.iter().max_by(|a, b| a.value.total_cmp(&b.value)).unwrap();
        println!("caught? {}  ({} values past the bound)", worst.line(), caught.len());
        assert_eq!(caught.len(), named.len(), "planted: the warnings left out, every named edge misses");
    }
}
