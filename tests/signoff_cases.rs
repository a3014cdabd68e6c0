//! Cases of ../shared/cases that time a path (P2: within 10 % of transistor level per path),
//! run by the README's test command as they stand there (netlists and run flags read from each
//! case's folder and README):
//! - c-mis-path: a reconvergent path (in -> nand3_1 A directly and B through four inv_2). The
//!   default mode (`accurate`, the one offered for path sign-off) against the project's own
//!   ngspice of the whole transistor-level netlist and against the case's transistor-level
//!   figures, both edges, from the case's command and with `--from` left out (the one free
//!   input is the start); a miss fails. `--mode sta` (OpenSTA's rules, not offered for path
//!   sign-off) is measured and printed, with its note 835 and the warning 833 it must give.
//! - c-mis-aoi: a reconvergent path through a21oi_2 (in -> A1 directly and B1 through two inv_2,
//!   A2 tied to 1) and its control (A1 tied to 0): the default mode against the project's own
//!   ngspice of each whole netlist and the case's figures, both edges; u3 on in fall takes the
//!   `when` group of the state its side input's level at the event makes.
mod common;
use common::*;
use meltcalc::verify::bound::PATH_VS_SPICE;
use meltcalc::verify::figure::Figure;
use meltcalc::verify::path::{PathCase, read_manifest};
use std::path::Path;
use std::process::Command;

/// The flags of the case README's run command (the text between the backquotes after `Run:`),
/// as (flag, value) pairs in order; a flag without a value (none of the cases has one) fails.
fn run_flags(readme: &str) -> Vec<(String, String)> {
    let at = readme.find("Run: `").expect("the case README names its command after `Run: `") + "Run: `".len();
    let cmd = &readme[at..at + readme[at..].find('`').expect("the command's closing backquote")];
    let words: Vec<&str> = cmd.split_whitespace().skip_while(|w| !w.starts_with("--")).collect();
    let mut out = Vec::new();
    let mut k = 0;
    while k < words.len() {
        let flag = words[k];
        assert!(flag.starts_with("--") && k + 1 < words.len(), "{cmd}: `{flag}` without a value");
        // A placeholder (`<fresh inv_2>`) runs to the word that closes it.
        let mut end = k + 1;
        if words[end].starts_with('<') {
            while !words[end].ends_with('>') {
                end += 1;
                assert!(end < words.len(), "{cmd}: unclosed placeholder");
            }
        }
        let value = words[k + 1..=end].join(" ");
        assert!(!value.starts_with("--"), "{cmd}: `{flag}` without a value");
        out.push((flag.to_string(), value));
        k = end + 1;
    }
    out
}

fn flag<'a>(flags: &'a [(String, String)], name: &str) -> Vec<&'a str> {
    flags.iter().filter(|(f, _)| f == name).map(|(_, v)| v.as_str()).collect()
}

/// The case's transistor-level figures: per row of its table whose first cell reads
/// `<out edge> (in <input edge>)`, (input rises, the figure in the column named `column`).
fn reference(readme: &str, column: &str) -> Vec<(bool, f64)> {
    let rows: Vec<Vec<&str>> = readme
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("|---"))
        .map(|l| l.trim_matches('|').split('|').map(str::trim).collect())
        .collect();
    let col = rows[0].iter().position(|h| *h == column).unwrap_or_else(|| panic!("no column `{column}`"));
    let out: Vec<(bool, f64)> = rows[1..]
        .iter()
        .map(|r| {
            let input_rises = match r[0].split("(in ").nth(1) {
                Some(e) if e.starts_with("rise") => true,
                Some(e) if e.starts_with("fall") => false,
                _ => panic!("row `{}`: no input edge", r[0]),
            };
            (input_rises, r[col].parse().unwrap_or_else(|e| panic!("`{}`: {e}", r[col])))
        })
        .collect();
    assert_eq!(out.len(), 2, "both edges in the case's table");
    out
}

/// The fresh sample library of a cell: samples/meltcalc_<cell>__tt_025C_1v80.lib.
fn sample(cell: &str) -> String {
    root().join(format!("samples/meltcalc_{cell}__tt_025C_1v80.lib")).to_string_lossy().into_owned()
}

/// `meltcalc dcalc` with `args`: (stdout, stderr); it must succeed.
fn dcalc(args: &[String]) -> (String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_meltcalc")).arg("dcalc").args(args).output().unwrap();
    let (o, e) = (String::from_utf8_lossy(&out.stdout).into_owned(), String::from_utf8_lossy(&out.stderr).into_owned());
    assert!(out.status.success(), "meltcalc dcalc {}: {e}", args.join(" "));
    (o, e)
}

/// The latest arrival the report prints for `port`'s edge (`Path to <port> <edge> (max): arrival X`).
fn arrival(report: &str, port: &str, rises: bool) -> f64 {
    let head = format!("Path to {port} {} (max): arrival ", if rises { "rise" } else { "fall" });
    let line = report.lines().find(|l| l.starts_with(&head)).unwrap_or_else(|| panic!("no `{head}` in\n{report}"));
    line[head.len()..].trim().parse().unwrap()
}

/// A case's command as a path case (the manifest's form) with the netlist in the case folder.
fn as_path_case(name: &str, dir: &Path, flags: &[(String, String)], load: &str) -> PathCase {
    let one = |f: &str| *flag(flags, f).first().unwrap_or_else(|| panic!("{name}: no {f}"));
    let case: Vec<&str> = flag(flags, "--case");
    let netlist = one("--netlist");
    assert!(dir.join(netlist).is_file(), "{name}: {netlist} in {}", dir.display());
    let line =
        [name, netlist, one("--top"), one("--from"), one("--to"), &case.join(" "), one("--input-transition"), load]
            .join("\t");
    let header = meltcalc::verify::path::MANIFEST_HEADER.join("\t");
    read_manifest(&format!("{header}\n{line}\n")).unwrap().remove(0)
}

#[test]
fn mis_path_default_mode_within_the_path_bound() {
    let dir = shared_case("mis-path");
    let readme = std::fs::read_to_string(dir.join("README.md")).unwrap();
    let flags = run_flags(&readme);
    let case = as_path_case("mis_path", &dir, &flags, flag(&flags, "--load")[0]);
    let run = &build_path_runs(&dir, vec![case.clone()])[0];
    let theirs = reference(&readme, "transistor level");
    let common_args = |from: bool| {
        let mut a: Vec<String> = vec![
            "--lib".into(),
            sample("sky130_fd_sc_hd__inv_2"),
            "--lib".into(),
            sample("sky130_fd_sc_hd__nand3_1"),
            "--netlist".into(),
            dir.join(&case.verilog).to_string_lossy().into_owned(),
        ];
        for (f, v) in flags.iter().filter(|(f, _)| !matches!(f.as_str(), "--lib" | "--netlist" | "--mode")) {
            if f != "--from" || from {
                a.push(f.clone());
                a.push(v.clone());
            }
        }
        a
    };
    let mut figs: Vec<Figure> = Vec::new();
    for from in [true, false] {
        let (report, err) = dcalc(&common_args(from));
        print!("{err}");
        for e in [&run.spice.rise, &run.spice.fall] {
            let calc = arrival(&report, &case.to, e.to_rises);
            let edge = if e.input_rises { "rise" } else { "fall" };
            let tag = if from { "" } else { ".no_from" };
            figs.push(PATH_VS_SPICE.figure(
                format!("case.mis_path.default{tag}.{edge}"),
                calc,
                e.arrival,
                format!("default mode vs the project's ngspice, in {edge} -> {}", case.to),
            ));
            let (_, t) = theirs.iter().find(|(r, _)| *r == e.input_rises).unwrap();
            figs.push(PATH_VS_SPICE.figure(
                format!("case.mis_path.default{tag}.{edge}.vs_case"),
                calc,
                *t,
                format!("default mode vs the case's transistor-level figure, in {edge} -> {}", case.to),
            ));
        }
    }
    // The sta mode: measured, not a gate; it must say it is not offered for sign-off and name
    // the reconvergent cell.
    let mut sta = common_args(true);
    sta.extend(["--mode".to_string(), "sta".to_string()]);
    let (report, err) = dcalc(&sta);
    assert!(err.contains("meltcalc-835") && err.contains("meltcalc-833"), "sta mode's note and warning:\n{err}");
    for e in [&run.spice.rise, &run.spice.fall] {
        let calc = arrival(&report, &case.to, e.to_rises);
        let f = PATH_VS_SPICE.figure("case.mis_path.sta", calc, e.arrival, "sta mode vs ngspice");
        println!("{}  (measured: `sta` is not offered for path sign-off)", f.line());
    }
    for f in &figs {
        println!("{}", f.line());
    }
    check_all(&figs);
}

/// The case's transistor-level figures from a table whose rows name the netlist first:
/// (netlist, input rises, the figure in the column named `column`), the edge read from the
/// column `edge at out` (`<out edge> (in <input edge>)`).
fn netlist_rows(readme: &str, column: &str) -> Vec<(String, bool, f64)> {
    let rows: Vec<Vec<&str>> = readme
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("|---"))
        .map(|l| l.trim_matches('|').split('|').map(str::trim).collect())
        .collect();
    let col = |name: &str| rows[0].iter().position(|h| *h == name).unwrap_or_else(|| panic!("no column `{name}`"));
    let (net, edge, fig) = (col("netlist"), col("edge at out"), col(column));
    rows[1..]
        .iter()
        .map(|r| {
            let input_rises = match r[edge].split("(in ").nth(1) {
                Some(e) if e.starts_with("rise") => true,
                Some(e) if e.starts_with("fall") => false,
                _ => panic!("row `{}`: no input edge", r[edge]),
            };
            (r[net].to_string(), input_rises, r[fig].parse().unwrap_or_else(|e| panic!("`{}`: {e}", r[fig])))
        })
        .collect()
}

/// c-mis-aoi: in drives a21oi_2 u3's A1 directly and its B1 through two inv_2 (A2 tied to 1); on
/// in fall u3 switches on B1 after A1 has fallen, in the state of its `[!A1&A2]` group. The
/// default mode (`accurate`) from the case's command (no `--from`: in is the one free input), on
/// mis_aoi.v and its control ctl_aoi.v (A1 tied to 0), both edges, against the project's own
/// ngspice of the whole transistor-level netlist and against the case's transistor-level
/// figures where it gives one; a miss fails. The stage line of u3 on in fall names the group the
/// side level selects. The sta mode (OpenSTA's rules, not offered for path sign-off) is measured.
#[test]
fn mis_aoi_default_mode_within_the_path_bound() {
    let dir = shared_case("mis-aoi");
    let readme = std::fs::read_to_string(dir.join("README.md")).unwrap();
    let flags = run_flags(&readme);
    let theirs = netlist_rows(&readme, "transistor level");
    assert_eq!(theirs.len(), 3, "the case's three rows");
    let one = |f: &str| *flag(&flags, f).first().unwrap_or_else(|| panic!("c-mis-aoi: no {f}"));
    // The case's command, then "the same for ctl_aoi.v (top ctl_aoi)".
    let netlists = [(one("--netlist"), one("--top")), ("ctl_aoi.v", "ctl_aoi")];
    let header = meltcalc::verify::path::MANIFEST_HEADER.join("\t");
    let mut manifest = format!("{header}\n");
    for (v, top) in netlists {
        assert!(dir.join(v).is_file(), "{v} in {}", dir.display());
        let row = [top, v, top, "in", "out", "-", one("--input-transition"), one("--load")];
        manifest += &format!("{}\n", row.join("\t"));
    }
    let runs = build_path_runs(&dir, read_manifest(&manifest).unwrap());
    let mut figs: Vec<Figure> = Vec::new();
    for run in &runs {
        let args = |mode: Option<&str>| {
            let mut a: Vec<String> = vec![
                "--lib".into(),
                sample("sky130_fd_sc_hd__inv_2"),
                "--lib".into(),
                sample("sky130_fd_sc_hd__a21oi_2"),
                "--netlist".into(),
                dir.join(&run.case.verilog).to_string_lossy().into_owned(),
                "--top".into(),
                run.case.top.clone(),
            ];
            for (f, v) in
                flags.iter().filter(|(f, _)| !matches!(f.as_str(), "--lib" | "--netlist" | "--top" | "--mode"))
            {
                a.push(f.clone());
                a.push(v.clone());
            }
            if let Some(m) = mode {
                a.extend(["--mode".to_string(), m.to_string()]);
            }
            a
        };
        let (report, err) = dcalc(&args(None));
        print!("{err}");
        let name = &run.case.name;
        for e in [&run.spice.rise, &run.spice.fall] {
            let calc = arrival(&report, "out", e.to_rises);
            let edge = if e.input_rises { "rise" } else { "fall" };
            figs.push(PATH_VS_SPICE.figure(
                format!("case.{name}.default.{edge}"),
                calc,
                e.arrival,
                format!("default mode vs the project's ngspice, in {edge} -> out"),
            ));
            if let Some((_, _, t)) = theirs.iter().find(|(v, r, _)| *v == run.case.verilog && *r == e.input_rises) {
                figs.push(PATH_VS_SPICE.figure(
                    format!("case.{name}.default.{edge}.vs_case"),
                    calc,
                    *t,
                    format!("default mode vs the case's transistor-level figure, in {edge} -> out"),
                ));
            }
        }
        // On in fall (out fall) u3 switches on B1 with A1 = 0 and A2 = 1: its group [!A1&A2].
        let head = "Path to out fall (max)";
        let u3 = report[report.find(head).expect(head)..].lines().find(|l| l.contains("u3/Y")).unwrap().to_string();
        assert!(u3.contains("from B1 [!A1&A2]"), "{name}: u3 on in fall: {u3}");
        assert!(!err.contains("meltcalc-838") && !err.contains("meltcalc-837"), "{name}: {err}");
        let (sta, _) = dcalc(&args(Some("sta")));
        for e in [&run.spice.rise, &run.spice.fall] {
            let calc = arrival(&sta, "out", e.to_rises);
            let f = PATH_VS_SPICE.figure(format!("case.{name}.sta"), calc, e.arrival, "sta mode vs ngspice");
            println!("{}  (measured: `sta` is not offered for path sign-off)", f.line());
        }
    }
    for f in &figs {
        println!("{}", f.line());
    }
    check_all(&figs);
}

/// c-damaged-driver: the nor2_4 variants the case names (`meltcalc characterize` with the case's
/// cell and levels) have their breakdown source's gate on input pin A, so the job writes no
/// Liberty for them: each is reported not timable in a path, decided from the netlist (no in-path
/// run in the job). The test still times them with the in-path check (`in_path::check`, as the
/// job times an internal-source variant): at the case's own points (0.05 ns input, its two
/// loads, arc A -> Y with B held at 0) the check times the case's three stages: its calculator
/// must equal the case's (OpenSTA 3.1.0, the project's agreement bound) and its ngspice the
/// case's transistor-level figures (the path bound), the points past the path bound are the
/// case's, and the pin currents it measures are Table I's.
#[test]
fn damaged_driver_variants_are_not_written_for_path_use() {
    use meltcalc::characterize::{Outcome, Setup, Variant, benches, characterize_variant, in_path};
    use meltcalc::verify::bound::DCALC_VS_STA;
    let dir = shared_case("damaged-driver");
    let readme = std::fs::read_to_string(dir.join("README.md")).unwrap();
    // The job the case names: `meltcalc characterize --cell <cell> --level <a> --level <b>`.
    let at = readme.find("`meltcalc characterize").expect("the case's characterize command") + 1;
    let cmd = &readme[at..at + readme[at..].find('`').unwrap()];
    let words: Vec<&str> = cmd.split_whitespace().skip(1).collect();
    let cell = words[words.iter().position(|w| *w == "--cell").unwrap() + 1];
    let levels: Vec<&str> = words.windows(2).filter(|w| w[0] == "--level").map(|w| w[1]).collect();
    assert!(!levels.is_empty(), "{cmd}");
    let out = scratch("case_damaged_driver");
    let o = out.to_str().unwrap();
    let mut args = words.clone();
    args.extend(["--out", o]);
    let run = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).env("MELTCALC_WORK", work()).output().unwrap();
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(run.status.success(), "meltcalc {}: {err}", args.join(" "));
    let csv = std::fs::read_to_string(out.join("variants.csv")).unwrap();
    let f = fixture();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let setup = Setup::new(&kit, &f.runner, cell).unwrap();
    let driver = in_path::Driver::new(&f.runner, &kit).unwrap();
    let theirs = case_rows(&readme);
    let mut figs = Vec::new();
    for level in &levels {
        let sc = meltcalc::scenario::by_level(level).unwrap();
        let v = Variant::damaged(sc.clone(), &setup.default_device(sc.stress).unwrap());
        let name = format!("{cell}__obd_{}_{}", level.to_ascii_lowercase(), v.device.to_ascii_lowercase());
        let lib = out.join(format!("meltcalc_{name}__tt_025C_1v80.lib"));
        let md = std::fs::read_to_string(out.join(format!("meltcalc_{name}__tt_025C_1v80.md"))).unwrap();
        assert!(!lib.exists(), "{} written", lib.display());
        assert!(md.contains("not timable in a path: no Liberty written"), "{name}: {md}");
        assert!(md.contains("(gate on pin A) draws DC current from pin A's driver"), "{name}: {md}");
        let row = csv.lines().find(|l| l.contains(&format!(",{name},"))).unwrap_or_else(|| panic!("{name} in {csv}"));
        assert!(row.contains(",not timable in a path,") && row.contains("pin A's driver"), "{row}");
        let Outcome::Timable(c) = characterize_variant(&f.runner, &setup, &v).unwrap() else {
            panic!("{name}: timable as a cell, as the case says")
        };
        let ip = in_path::check(&f.runner, &setup, &benches(&setup, &v).unwrap(), &c, &driver).unwrap();
        println!("{name}: {}", ip.describe());
        assert!(!ip.met());
        figs.extend(pin_current_figures(&name, &ip, level));
        let tag = format!("_{}", level.to_ascii_lowercase());
        for (netlist, load, input_rises, calc, spice) in theirs.iter().filter(|r| r.0.ends_with(&format!("{tag}.v"))) {
            let p = ip
                .points
                .iter()
                .find(|p| {
                    p.arc == "A -> Y when !B" && p.slew == 0.05 && p.load == *load && p.input_rises == *input_rises
                })
                .unwrap_or_else(|| panic!("{name}: no in-path point at {load} pF"));
            let edge = if *input_rises { "rise" } else { "fall" };
            let id = format!("case.damaged_driver.{netlist}.{load}.{edge}");
            figs.push(DCALC_VS_STA.figure(
                format!("{id}.calc"),
                p.calc,
                *calc,
                "in-path calc vs the case's calculator",
            ));
            figs.push(PATH_VS_SPICE.figure(format!("{id}.spice"), p.spice, *spice, "in-path ngspice vs the case's"));
            let miss = PATH_VS_SPICE.figure(&id, p.calc, p.spice, "in-path calc vs ngspice, as the case's error");
            let case_miss = PATH_VS_SPICE.figure(&id, *calc, *spice, "the case's calculator vs its transistor level");
            println!("{}  (measured)", miss.line());
            assert_eq!(miss.met(), case_miss.met(), "{id}: the case's verdict");
        }
    }
    // A garbled driver (a cell with three inputs) is an error, never a verdict.
    let nand = Setup::new(&kit, &f.runner, "sky130_fd_sc_hd__nand3_1").unwrap();
    let bad = in_path::Driver { setup: nand, library: driver.library.clone() };
    let sc = meltcalc::scenario::by_level(levels[0]).unwrap();
    let v = Variant::damaged(sc.clone(), &setup.default_device(sc.stress).unwrap());
    let Outcome::Timable(c) = characterize_variant(&f.runner, &setup, &v).unwrap() else { panic!() };
    let e = in_path::check(&f.runner, &setup, &benches(&setup, &v).unwrap(), &c, &bad).unwrap_err();
    assert!(e.to_string().contains("meltcalc-217"), "{e}");
    for f in &figs {
        println!("{}", f.line());
    }
    assert!(figs.len() >= 8, "the case's eight rows");
    check_all(&figs);
}

/// The case's table rows: (netlist, load pF, input rises, calculator ns, transistor level ns).
fn case_rows(readme: &str) -> Vec<(String, f64, bool, f64, f64)> {
    let rows: Vec<Vec<&str>> = readme
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("|---"))
        .map(|l| l.trim_matches('|').split('|').map(str::trim).collect())
        .collect();
    let col = |name: &str| rows[0].iter().position(|h| h.starts_with(name)).unwrap_or_else(|| panic!("column {name}"));
    let (n, l, e, c, t) =
        (col("netlist"), col("L (pF)"), col("edge at out"), col("calculator"), col("transistor level"));
    rows[1..]
        .iter()
        .map(|r| {
            let num = |k: usize| r[k].parse::<f64>().unwrap_or_else(|e| panic!("`{}`: {e}", r[k]));
            let input_rises = r[e].contains("(in rise)");
            assert!(input_rises || r[e].contains("(in fall)"), "{}", r[e]);
            (format!("{}.v", r[n]), num(l), input_rises, num(c), num(t))
        })
        .collect()
}

/// The DC current each arc's input pin draws from its driver, as the in-path check reports it,
/// against I = K*V^p of Table I parsed from the document at the V(gate, drain) the same run
/// measured: the arc from the breakdown source's gate pin draws it, every other arc nothing.
/// With the input low and high exchanged (planted here) the gate pin's figures must miss.
fn pin_current_figures(name: &str, ip: &meltcalc::characterize::in_path::InPath, level: &str) -> Vec<Figure> {
    use meltcalc::verify::bound::{BSOURCE, BSOURCE_ZERO};
    let doc = meltcalc::scenario::read_document(&root().join("../shared/seeds")).unwrap();
    let sc = meltcalc::scenario::parse_table(&doc).unwrap().into_iter().find(|s| s.level == level).unwrap();
    let (gate, _) = ip.source.clone().expect("a damaged variant");
    let mut figs = Vec::new();
    let mut from_gate = 0;
    for p in &ip.points {
        let v = p.v_gd.expect("the source's voltages measured");
        let measured = [p.i_low, p.i_high];
        let id = format!("case.damaged_driver.{name}.{}.{}.{}.pin_current", p.arc, p.slew, p.load);
        if p.arc.starts_with(&format!("{gate} -> ")) {
            from_gate += 1;
            for (k, at) in ["low", "high"].iter().enumerate() {
                figs.push(BSOURCE.figure(
                    format!("{id}.{at}"),
                    measured[k],
                    sc.current(v[k]),
                    "pin current vs Table I",
                ));
            }
            let swapped =
                BSOURCE.figure(format!("{id}.swapped"), measured[1], sc.current(v[0]), "low and high exchanged");
            assert!(!swapped.met(), "the check sees low and high exchanged: {}", swapped.line());
        } else {
            for (k, at) in ["low", "high"].iter().enumerate() {
                figs.push(BSOURCE_ZERO.figure(format!("{id}.{at}"), measured[k], 0.0, "no source on this pin"));
            }
        }
    }
    assert!(from_gate > 0, "{name}: an arc from the gate pin {gate}");
    figs
}

/// The in-path check is not one that nothing passes: fresh inv_2 and nor2_4, timed the same way
/// (fresh inv_2 before and after, every slew and load, both edges), lie within the path bound.
#[test]
fn fresh_cells_pass_the_in_path_check() {
    use meltcalc::characterize::{Variant, benches, in_path};
    let f = fixture();
    let driver = in_path::Driver::new(&f.runner, &meltcalc::kit::Kit::locate().unwrap()).unwrap();
    for cell in ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_4"] {
        let c = cells().iter().find(|c| c.setup.base.name == cell).unwrap();
        let b = benches(&c.setup, &Variant::fresh()).unwrap();
        let ip = in_path::check(&f.runner, &c.setup, &b, &c.fresh, &driver).unwrap();
        println!("{cell} fresh: {}", ip.describe());
        let figs: Vec<Figure> = ip.points.iter().map(|p| p.figure(cell)).collect();
        assert_eq!(figs.len(), b.len() * 18, "every state, slew, load and edge");
        check_all(&figs);
        assert!(ip.met());
    }
}

/// c-written-variant-driver: nand3_1 N1 on X2 (the case's `meltcalc characterize` command) has
/// its breakdown source's gate on input pin C, so pin C's driver supplies the source's DC
/// current and the variant's delay depends on that driver (the case's table: within the path
/// bound with inv_2 as driver, past it with a fresh nand3_1 or o2bb2ai_1, or three such pins on
/// one driver). The job must write no Liberty for it: its status is not timable in a path, the
/// reason names pin C (the pin the case names as the gate), decided from the netlist with no
/// in-path run, and it writes nothing half (the variant's report whole, no .lib, no other file).
#[test]
fn written_variant_driver_case_is_not_written_for_path_use() {
    use meltcalc::characterize::{Setup, Variant, in_path};
    let dir = shared_case("written-variant-driver");
    let readme = std::fs::read_to_string(dir.join("README.md")).unwrap();
    let at = readme.find("`meltcalc characterize").expect("the case's characterize command") + 1;
    let cmd = &readme[at..at + readme[at..].find('`').unwrap()];
    let words: Vec<&str> = cmd.split_whitespace().skip(1).collect();
    let arg = |f: &str| words[words.iter().position(|w| *w == f).unwrap_or_else(|| panic!("{cmd}: no {f}")) + 1];
    let (cell, level, device) = (arg("--cell"), arg("--level"), arg("--device"));
    // The pin the case names as the source's gate: "gate = pin C".
    let g = readme.find("gate = pin ").expect("the case names the gate pin") + "gate = pin ".len();
    let pin: String = readme[g..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
    // The case's table has rows past the path bound (its calculator against its transistor level).
    let rows = case_rows(&readme);
    let past = rows.iter().filter(|r| !PATH_VS_SPICE.figure("case.written_variant_driver", r.3, r.4, "").met()).count();
    println!("c-written-variant-driver: {past} of {} rows of the case's table past the path bound", rows.len());
    assert!(past > 0 && rows.len() >= 10, "the case's ten rows, some past the bound");

    let out = scratch("case_written_variant_driver");
    let mut args = words.clone();
    args.extend(["--out", out.to_str().unwrap()]);
    let run = Command::new(env!("CARGO_BIN_EXE_meltcalc")).args(&args).env("MELTCALC_WORK", work()).output().unwrap();
    let (stdout, err) = (String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(run.status.success(), "meltcalc {}: {err}", args.join(" "));
    let name = format!("{cell}__obd_{}_{}", level.to_ascii_lowercase(), device.to_ascii_lowercase());
    let lib = out.join(format!("meltcalc_{name}__tt_025C_1v80.lib"));
    let md_path = lib.with_extension("md");
    assert!(!lib.exists(), "{} written", lib.display());
    let md = std::fs::read_to_string(&md_path).unwrap();
    println!("{}", md.lines().find(|l| l.starts_with("The breakdown source")).unwrap_or_default());
    for want in [
        "not timable in a path: no Liberty written".to_string(),
        format!("gate on pin {pin}"),
        format!("DC current from pin {pin}'s driver"),
        "no in-path run".into(),
        "not a claim about sky130 silicon".into(),
        "dc.md has every state's DC transfer curve.\n".into(),
    ] {
        assert!(md.contains(&want), "{name}'s report lacks `{want}`:\n{md}");
    }
    assert!(md.contains("| C -> Y | A&B |"), "the report keeps its tables' DC levels per arc:\n{md}");
    let csv = std::fs::read_to_string(out.join("variants.csv")).unwrap();
    let row = csv.lines().find(|l| l.contains(&format!(",{name},"))).unwrap_or_else(|| panic!("{name} in {csv}"));
    assert!(row.contains(",not timable in a path,") && row.contains(&format!("pin {pin}'s driver")), "{row}");
    // Its tables were measured: the row keeps their change against the fresh cell.
    let fields: Vec<&str> = row.split(',').collect();
    assert!(fields[10].parse::<f64>().is_ok(), "{row}");
    let said =
        format!("{level} on {device}: not timable in a path: the breakdown source on {device} (gate on pin {pin})");
    assert!(err.contains(&said), "stderr lacks `{said}`:\n{err}");
    // Nothing half: the fresh cell's Liberty and report, the variant's report, the job's
    // reports and DC data; no other Liberty, no temporary file.
    let fresh = format!("meltcalc_{cell}__tt_025C_1v80");
    for p in files_under(&out, None) {
        let f = p.strip_prefix(&out).unwrap().to_string_lossy().into_owned();
        let ok = f == format!("{fresh}.lib")
            || f == format!("{fresh}.md")
            || f == format!("meltcalc_{name}__tt_025C_1v80.md")
            || ["variants.md", "variants.csv", "dc.md", "dc.csv"].contains(&f.as_str())
            || (f.starts_with("dc_curves/") && f.ends_with(".csv"))
            || (f.starts_with("dc_plots/") && f.ends_with(".svg"));
        assert!(ok, "{f}: not a file the job should leave");
        assert!(stdout.contains(&p.display().to_string()), "{f} written but not named on stdout");
    }
    // The same verdict from the library, from the netlist alone.
    let f = fixture();
    let setup = Setup::new(&meltcalc::kit::Kit::locate().unwrap(), &f.runner, cell).unwrap();
    let sc = meltcalc::scenario::by_level(level).unwrap();
    let pd = in_path::pin_drawn(&setup, &Variant::damaged(sc, device)).unwrap().expect("refused from the netlist");
    assert_eq!(pd.pins.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), [pin.as_str()]);
}
