//! The independent reference deck: a fixed-seed sample of off-grid points on every
//! cell, output pin and table class of the written fresh libraries, plus every state of
//! a21oi_2 B1, mux2i_1 S and fa_1 SUM, each run on the reference deck (one cell instance, one
//! input edge, the kit's full model library, its own ramp, window and measures) against
//! interpolation of the written tables: worst error <= max(5 %, 2 ps) per cell and class, and
//! every output edge in the direction the written sense predicts. The reference shares only
//! the kit's netlist with characterisation, so it catches on its own the timing faults the
//! spine plants, and a deck fault the unseen-point check shares with characterisation (the
//! ramp patch of tests/faults.rs, caught by tests/fault_checks.rs's reference check). The main
//! job's variant report (the largest change of inv_2 P1 per class) is held against the
//! reference run fresh and with a breakdown source of its own, and against its case.
mod common;
use common::faults::{self, Fault};
use common::*;
use meltcalc::characterize::{Variant, characterize};
use meltcalc::kit::Kit;
use meltcalc::liberty::model::{Cell, Library, Timing, TimingSense};
use meltcalc::liberty::read_library_file;
use meltcalc::run::Runner;
use meltcalc::verify::bound::UNSEEN;
use meltcalc::verify::checks::CLASSES;
use meltcalc::verify::figure::Figure;
use meltcalc::verify::reference::kit::KitHeader;
use meltcalc::verify::reference::timing::{self, compare, worst_groups};
use meltcalc::write::liberty::write_library;

const SEED: u64 = 0x6d65_6c74; // "melt"

fn header() -> (Kit, KitHeader) {
    let kit = Kit::locate().unwrap();
    let h = KitHeader::read(&kit).unwrap();
    (kit, h)
}

/// The reference's figures for one written library of one cell: per class, direction, and
/// (for the `ALL_STATES` pins) the worst groups. Runs go through `runner` (cached).
fn reference_figures(runner: &Runner, lib: &Library, tag: &str) -> Vec<Figure> {
    let (kit, h) = header();
    let cell = &lib.cells[0];
    let s = timing::sample(&kit, &h, cell, SEED).unwrap();
    let edges = costed(runner, &format!("reference {tag}: {} decks", s.cases.len()), || {
        timing::run(runner, std::slice::from_ref(&s)).unwrap().remove(0)
    });
    let mut figs = compare(cell, &s, &edges, tag).unwrap();
    figs.extend(worst_groups(cell, &s, &edges, tag).unwrap());
    for fig in &figs {
        println!("{}", fig.line());
    }
    figs
}

/// `f`, with the ngspice runs and CPU core-seconds `runner` started meanwhile (tests that run at
/// the same time share the runner, so theirs may be counted too).
fn costed<T>(runner: &Runner, what: &str, f: impl FnOnce() -> T) -> T {
    let (c0, t0) = (runner.cost(), std::time::Instant::now());
    let out = f();
    println!("{what}: {}, {:.1} s elapsed", runner.cost().since(&c0), t0.elapsed().as_secs_f64());
    out
}

fn named<'a>(figs: &'a [Figure], suffix: &str) -> &'a Figure {
    figs.iter().find(|f| f.name.ends_with(suffix)).unwrap_or_else(|| panic!("no figure {suffix}"))
}

/// A library written to a file and read back, as the checks read every library.
fn written(lib: &Library, name: &str, note: &str) -> Library {
    let p = scratch(name).join("lib.lib");
    std::fs::write(&p, write_library(lib, &[note.to_string()])).unwrap();
    read_library_file(&p).unwrap()
}

/// The inv_2 A -> Y group of a library.
fn arc(lib: &Library) -> &Timing {
    &lib.cells[0].pin("Y").unwrap().timing[0]
}

#[test]
fn reference_every_cell_and_class() {
    let f = fixture();
    let (kit, h) = header();
    let libs: Vec<Library> = cells().iter().map(|c| read_library_file(&c.lib).unwrap()).collect();
    let samples: Vec<_> = libs.iter().map(|l| timing::sample(&kit, &h, &l.cells[0], SEED).unwrap()).collect();
    let n: usize = samples.iter().map(|s| s.cases.len()).sum();
    let edges = costed(&f.runner, &format!("reference: {n} decks"), || timing::run(&f.runner, &samples).unwrap());
    for ((l, s), e) in libs.iter().zip(&samples).zip(&edges) {
        let cell: &Cell = &l.cells[0];
        let tag = timing::short(&cell.name);
        println!("== {tag}: {} reference runs", s.cases.len());
        for fig in compare(cell, s, e, tag).unwrap() {
            check(&fig);
        }
        for fig in worst_groups(cell, s, e, tag).unwrap() {
            check(&fig);
        }
    }
}

#[test]
fn reference_catches_swapped_rise_and_fall_tables() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let mut lib = fresh.clone();
    faults::liberty(Fault::SwapRiseFall, &mut lib);
    let lib = written(&lib, "ref_fault_swap", "planted fault SwapRiseFall");
    assert_eq!(arc(&lib).cell_rise, arc(&fresh).cell_fall, "the fault swaps A -> Y's tables");
    assert_ne!(arc(&lib).cell_rise, arc(&fresh).cell_rise, "the fault changes A -> Y's cell_rise");
    let figs = reference_figures(&f.runner, &lib, "fault_swap.inv_2");
    caught(named(&figs, ".cell_rise"));
    caught(named(&figs, ".fall_transition"));
}

#[test]
fn reference_catches_wrong_timing_sense() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let mut lib = fresh.clone();
    faults::liberty(Fault::WrongSense, &mut lib);
    let lib = written(&lib, "ref_fault_sense", "planted fault WrongSense");
    assert_eq!(arc(&fresh).timing_sense, TimingSense::NegativeUnate);
    assert_eq!(arc(&lib).timing_sense, TimingSense::PositiveUnate, "the fault flips A -> Y's sense");
    let figs = reference_figures(&f.runner, &lib, "fault_sense.inv_2");
    caught(named(&figs, ".direction"));
}

#[test]
fn reference_catches_a_doubled_length() {
    let f = fixture();
    let fresh = read_library_file(&f.fresh_lib).unwrap();
    let c = costed(&f.runner, "inv_2 characterised with a doubled length", || {
        let faulty = faults::length_doubled(&f.setup, &f.runner).unwrap();
        characterize(&f.runner, &faulty, &Variant::fresh()).unwrap()
    });
    let lib = written(&c.library, "ref_fault_length", "planted fault LengthDoubled");
    assert_ne!(arc(&lib).cell_fall, arc(&fresh).cell_fall, "the fault changes A -> Y's cell_fall");
    let figs = reference_figures(&f.runner, &lib, "fault_length.inv_2");
    caught(named(&figs, ".cell_fall"));
}

// ------------------------------------------------- the main job's variant report

/// The case that holds the main job's expected changes (its README's table, parsed).
const VARIANT_CASE: &str = "../shared/cases/c-variant-changes/README.md";

/// One table class of the P1 row as a report gives it: change in ns and % of the fresh value.
#[derive(Debug, Clone, Copy)]
struct Written {
    delta: f64,
    pct: f64,
}

/// `variants.csv`'s row of `variant_cell`: per class (`CLASSES` order) its change, read by the
/// column headings `<class>_change_ns` and `<class>_change_pct`.
fn csv_changes(csv: &str, variant_cell: &str) -> Vec<Written> {
    // The tests' CSV reader (`common::dc_files::records`): a malformed line fails here too.
    let recs = common::dc_files::records(csv).unwrap_or_else(|e| panic!("variants.csv: {e}"));
    let (head, rest) = recs.split_first().expect("variants.csv is empty");
    let rows: Vec<&Vec<String>> = rest.iter().filter(|f| f.get(4).is_some_and(|c| c == variant_cell)).collect();
    assert_eq!(rows.len(), 1, "variants.csv: one row of {variant_cell}:\n{csv}");
    let col = |h: String| {
        let k = head.iter().position(|x| *x == h).unwrap_or_else(|| panic!("variants.csv has no column {h}"));
        rows[0][k].parse::<f64>().unwrap_or_else(|e| panic!("variants.csv {h} `{}`: {e}", rows[0][k]))
    };
    CLASSES
        .iter()
        .map(|c| Written { delta: col(format!("{c}_change_ns")), pct: col(format!("{c}_change_pct")) })
        .collect()
}

/// `variants.md`'s "where the largest change is" line of `variant_cell`: per class its change
/// (ps read as ns) and %, and where it lies.
fn md_changes(md: &str, variant_cell: &str) -> Vec<(Written, String)> {
    let head = format!("- {variant_cell}: ");
    let line = md.lines().find_map(|l| l.strip_prefix(&head)).unwrap_or_else(|| panic!("variants.md: no {head}"));
    let parts: Vec<&str> = line.split("; ").collect();
    assert_eq!(parts.len(), CLASSES.len(), "variants.md: {line}");
    CLASSES
        .iter()
        .zip(parts)
        .map(|(c, p)| {
            // "cell_rise -150.9 ps, -12.2 % (A -> Y at 0.01 ns, 0.331431 pF)"
            let rest = p.strip_prefix(&format!("{c} ")).unwrap_or_else(|| panic!("variants.md: `{p}` is not {c}"));
            let (ps, rest) = rest.split_once(" ps, ").unwrap_or_else(|| panic!("variants.md: `{p}`"));
            let (pct, at) = rest.split_once(" % (").unwrap_or_else(|| panic!("variants.md: `{p}`"));
            let num = |s: &str| s.parse::<f64>().unwrap_or_else(|e| panic!("variants.md `{s}` in `{p}`: {e}"));
            (Written { delta: num(ps) / 1e3, pct: num(pct) }, at.trim_end_matches(')').to_string())
        })
        .collect()
}

/// The case README's table, per class (`CLASSES` order): its change (ps read as ns) and %, and
/// the grid point (input transition ns, load pF) where it lies.
fn case_changes(text: &str) -> Vec<(Written, (f64, f64))> {
    let num = |s: &str, unit: &str| {
        let v = s.trim().strip_suffix(unit).unwrap_or_else(|| panic!("{VARIANT_CASE}: `{s}` lacks {unit}"));
        v.trim().parse::<f64>().unwrap_or_else(|e| panic!("{VARIANT_CASE}: `{s}`: {e}"))
    };
    CLASSES
        .iter()
        .map(|c| {
            let row = text
                .lines()
                .find_map(|l| l.strip_prefix(&format!("| {c} |")))
                .unwrap_or_else(|| panic!("{VARIANT_CASE}: no row of {c}"));
            let f: Vec<&str> = row.split('|').map(str::trim).collect();
            let (slew, load) = f[2].split_once(',').unwrap_or_else(|| panic!("{VARIANT_CASE}: where `{}`", f[2]));
            (Written { delta: num(f[0], "ps") / 1e3, pct: num(f[1], "%") }, (num(slew, "ns"), num(load, "pF")))
        })
        .collect()
}

/// The reference's delay or transition of `class` from a run whose output took that edge.
fn ref_measured(e: &meltcalc::verify::reference::tran::RefEdge, class: &str) -> Option<f64> {
    match (class, e.output_rises) {
        ("cell_rise", true) | ("cell_fall", false) => Some(e.delay),
        ("rise_transition", true) | ("fall_transition", false) => Some(e.transition),
        _ => None,
    }
}

/// Per class, the reference's largest |damaged - fresh| over its runs: (change, fresh value,
/// input transition, load).
type RefChange = (f64, f64, f64, f64);

/// The written changes of one class against the reference's and the case's: the change as the
/// CSV and the Markdown write it, and the fresh value its % implies, each through
/// `bound::UNSEEN`.
fn change_figures(tag: &str, class: &str, csv: Written, md: Written, r: RefChange, case: Written) -> Vec<Figure> {
    let (rd, rf, s, c) = r;
    let at = format!("reference at {s} ns, {c} pF, fresh {rf:.5} ns");
    vec![
        UNSEEN.figure(format!("{tag}.{class}.change"), csv.delta, rd, format!("variants.csv vs {at}")),
        UNSEEN.figure(format!("{tag}.{class}.md_change"), md.delta, rd, format!("variants.md (ps) vs {at}")),
        UNSEEN.figure(
            format!("{tag}.{class}.pct_base"),
            100.0 * csv.delta / csv.pct,
            rf,
            format!("the fresh value variants.csv's change and % imply vs {at}"),
        ),
        UNSEEN.figure(
            format!("{tag}.{class}.change_vs_case"),
            csv.delta,
            case.delta,
            format!("variants.csv vs {VARIANT_CASE}"),
        ),
    ]
}

/// The main job (`meltcalc characterize`: inv_2 fresh and P1 on X0) writes in `variants.csv`
/// and `variants.md`, per table class, the largest change of P1 against the fresh cell. Held
/// against the reference deck run fresh and with its own breakdown source (P1 of Table I on
/// X0) at the grid points where `../shared/cases/c-variant-changes` places the largest changes
/// and at the small corner, both input edges: per class the reference's largest |change| over
/// those runs; and against the case's table. A report that keeps the smallest change is planted
/// (a transformation of the written values here) and must be caught on every class.
#[test]
fn reference_variant_changes_of_the_main_job() {
    use meltcalc::verify::reference::breakdown::RefBreakdown;
    use meltcalc::verify::reference::tran::{self, RefCell, RefPoint};
    let f = fixture();
    let out = scratch("variant_changes_main_job");
    let run = std::process::Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["characterize", "--out", out.to_str().unwrap()])
        .env("MELTCALC_WORK", work())
        .output()
        .unwrap();
    assert!(run.status.success(), "meltcalc characterize: {}", String::from_utf8_lossy(&run.stderr));
    println!("{}", String::from_utf8_lossy(&run.stdout));
    let damaged_cell = format!("{CELL}__obd_p1_x0");
    let csv = csv_changes(&std::fs::read_to_string(out.join("variants.csv")).unwrap(), &damaged_cell);
    let md = md_changes(&std::fs::read_to_string(out.join("variants.md")).unwrap(), &damaged_cell);
    let case_text =
        std::fs::read_to_string(root().join(VARIANT_CASE)).unwrap_or_else(|e| panic!("{VARIANT_CASE}: {e}"));
    let case = case_changes(&case_text);

    // The case's points and the grid's small corner (first index of both axes), both edges.
    let fresh_lib = read_library_file(&out.join(format!("meltcalc_{CELL}__tt_025C_1v80.lib"))).unwrap();
    let t = &fresh_lib.cells[0].pin("Y").unwrap().timing[0];
    let mut points = vec![(t.cell_rise.index_1[0], t.cell_rise.index_2[0])];
    for (_, p) in &case {
        if !points.contains(p) {
            points.push(*p);
        }
    }
    let (kit, h) = header();
    let outputs = vec!["Y".to_string()];
    let b = RefBreakdown::new(&meltcalc::scenario::by_level("P1").unwrap(), DEVICE);
    let cells =
        [RefCell::new(&kit, &h, CELL, &outputs).unwrap(), RefCell::damaged(&kit, &h, CELL, &outputs, &b).unwrap()];
    let mut runs = Vec::new();
    for &(slew, load) in &points {
        for input_rises in [true, false] {
            let p = RefPoint { pin: "Y".into(), related_pin: "A".into(), side: vec![], input_rises, slew, load };
            for c in &cells {
                runs.push((c, p.clone(), tran::deck(c, &p, &format!("{slew}ns.{load}pF")).unwrap()));
            }
        }
    }
    let decks: Vec<_> = runs.iter().map(|(_, _, d)| d.clone()).collect();
    let res = costed(&f.runner, &format!("reference fresh and P1: {} decks", decks.len()), || {
        f.runner.run_all(&decks).unwrap()
    });
    let edges: Vec<_> = runs.iter().zip(&res).map(|((c, _, d), m)| tran::read(c, d, m).unwrap()).collect();
    // Per class, over the runs (fresh then damaged at each point and edge), the largest |change|.
    let mut reference: Vec<Option<RefChange>> = vec![None; CLASSES.len()];
    for (k, pair) in edges.chunks(2).enumerate() {
        let (fr, dm) = (&pair[0], &pair[1]);
        let p = &runs[2 * k].1;
        assert_eq!(fr.output_rises, dm.output_rises, "fresh and P1 take the same output edge at {p:?}");
        for (i, class) in CLASSES.iter().enumerate() {
            let (Some(a), Some(d)) = (ref_measured(fr, class), ref_measured(dm, class)) else { continue };
            println!(
                "reference {class} at {} ns, {} pF: fresh {a:.5}, P1 {d:.5}, change {:+.5} ns",
                p.slew,
                p.load,
                d - a
            );
            if reference[i].is_none_or(|(x, ..)| (d - a).abs() > x.abs()) {
                reference[i] = Some((d - a, a, p.slew, p.load));
            }
        }
    }
    let tag = "variants.inv_2.P1.X0";
    let mut figs = Vec::new();
    for (i, class) in CLASSES.iter().enumerate() {
        let r = reference[i].unwrap_or_else(|| panic!("no reference run measured {class}"));
        println!("{class}: variants.csv {:+.5} ns ({:+.2} %), variants.md at {}", csv[i].delta, csv[i].pct, md[i].1);
        figs.extend(change_figures(tag, class, csv[i], md[i].0, r, case[i].0));
    }
    for fig in &figs {
        check(fig);
    }

    // Planted: a report that keeps the smallest |change| over the grid, worked out here from the
    // two written libraries, must miss the reference on every class.
    // The job writes no Liberty for P1 (not timable in a path): its tables as characterised.
    let p1_lib = fixture().p1.library.clone();
    assert_eq!(p1_lib.cells[0].name, damaged_cell, "the fixture's P1 is the job's variant");
    let (fc, dc) = (&fresh_lib.cells[0], &p1_lib.cells[0]);
    for (i, class) in CLASSES.iter().enumerate() {
        let mut least: Option<Written> = None;
        for (dt, ft) in dc.pin("Y").unwrap().timing.iter().zip(&fc.pin("Y").unwrap().timing) {
            let (d, f) =
                (meltcalc::verify::checks::class_table(dt, class), meltcalc::verify::checks::class_table(ft, class));
            for (a, s) in d.index_1.iter().enumerate() {
                for (j, c) in d.index_2.iter().enumerate() {
                    let (delta, fv) = (d.values[(a, j)] - f.lookup(*s, *c), f.lookup(*s, *c));
                    if least.is_none_or(|l| delta.abs() < l.delta.abs()) {
                        least = Some(Written { delta, pct: 100.0 * delta / fv });
                    }
                }
            }
        }
        let least = least.unwrap();
        assert!(least.delta.abs() < csv[i].delta.abs(), "{class}: the smallest change differs from the largest");
        let planted =
            change_figures(&format!("{tag}.planted_smallest"), class, least, least, reference[i].unwrap(), case[i].0);
        caught(&planted[0]);
        caught(&planted[1]);
    }
}
