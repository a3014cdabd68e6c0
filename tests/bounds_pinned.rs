//! Pinned bounds: every bound of `bound::ALL` typed a second time here, with its kind (relative
//! and absolute parts, unit), and the specification's figures typed from it with the words of
//! ../shared/spec/items.tsv they come from. A value changed in src/verify/bound.rs and not
//! here (or here and not there), a bound missing from this table, a bound wider than its
//! specification figure without a measured reason or more than twice it, a limit of the
//! project's own that does not say so or gives no measured reason, or a bound whose words cite
//! any other source (the old word for the specification, or an issue) fails. Gate cases run the judge on bounds changed one field at a time.
//! No ngspice.
use meltcalc::verify::bound::{ALL, Bound, DC_LEVEL, PIN_CAP, UNSEEN};
use std::path::PathBuf;

/// One bound as pinned: `rel` and `abs` as in `Bound` (None = that part is not set).
struct Pin {
    name: &'static str,
    rel: Option<f64>,
    abs: Option<f64>,
    unit: &'static str,
}

const fn pin(name: &'static str, rel: Option<f64>, abs: Option<f64>, unit: &'static str) -> Pin {
    Pin { name, rel, abs, unit }
}

/// Every bound of `bound::ALL`. Change a value only together with src/verify/bound.rs.
const PINNED: &[Pin] = &[
    pin("kit_median", Some(0.25), None, "ns"),
    pin("unseen", Some(0.05), Some(0.002), "ns"),
    pin("pin_cap", Some(0.05), None, "pF"),
    pin("dc_level", None, Some(0.002), "V"),
    pin("bsource", Some(1e-5), None, "A"),
    pin("sense", None, Some(0.001), "V"),
    pin("dcalc_vs_sta", Some(0.001), None, "ns"),
    pin("path_vs_spice", Some(0.10), None, "ns"),
    pin("sta_readback_table", Some(1e-6), None, "ns"),
    pin("sta_readback_cap", Some(1e-6), None, "pF"),
    pin("step", Some(0.002), Some(0.0001), "ns"),
    pin("swing_side", None, Some(0.001), "V"),
    pin("sta_report", Some(1.2e-7), Some(1e-8), "ns"),
    pin("sta_report_rows", None, Some(3e-7), "ns or pF"),
    pin("sta_lookup", None, Some(1e-7), "ns"),
    pin("sta_worked", None, Some(2e-7), "ns or pF"),
    pin("sta_property", None, Some(5e-7), "pF or area"),
    pin("vol_rise_p1", None, Some(0.10), "V"),
    pin("bsource_zero", None, Some(1e-12), "A"),
    pin("arith", None, Some(1e-12), "(the values' unit)"),
    pin("cap_refine", Some(1e-4), None, "pF·V"),
    pin("cpu_rounding", None, Some(2e-6), "s per run"),
    pin("dc_playback", None, Some(0.015), "V"),
    pin("dc_refine", None, Some(0.005), "V"),
    pin("dc_hysteresis", None, Some(0.001), "V"),
    pin("dc_digits", None, Some(2e-7), "V"),
    pin("dc_gain_digits", None, Some(2e-7), "V/V"),
    pin("dc_side", None, Some(1e-6), "V"),
    pin("unity_side", None, Some(0.001), "V/V"),
    pin("attribution_rest", None, Some(0.01), "of the path delay"),
    pin("compact_vs_whole", Some(0.005), None, "ns"),
    pin("path_slew", Some(0.20), None, "ns"),
    pin("accurate_earlier", Some(0.10), None, "ns"),
    pin("stage_load_slower", None, Some(0.01), "ns"),
    pin("stage_side_late", None, Some(0.2), "ns"),
    pin("stage_side_early", Some(0.05), None, "ns"),
];

/// A figure of the specification, typed from it, with the words of its items.tsv row.
struct SpecFigure {
    id: &'static str,
    rel: Option<f64>,
    abs: Option<f64>,
    unit: &'static str,
    /// The words of the items.tsv row this figure is typed from, verbatim.
    quote: &'static str,
}

const SPEC: &[SpecFigure] = &[
    SpecFigure {
        id: "P3",
        rel: Some(0.25),
        abs: None,
        unit: "ns",
        quote: "median error at most 25 % with plain netlists",
    },
    SpecFigure {
        id: "P4",
        rel: Some(0.10),
        abs: None,
        unit: "ns",
        quote: "Median error at most 10 % against the shipped tt tables with extracted netlists",
    },
    SpecFigure {
        id: "P5",
        rel: Some(0.05),
        abs: Some(0.002),
        unit: "ns",
        quote: "worst error at most max(5 %, 2 ps) over points the fit never saw",
    },
    SpecFigure { id: "P2", rel: Some(0.10), abs: None, unit: "ns", quote: "within 10 % per path" },
    SpecFigure { id: "P6", rel: None, abs: Some(0.015), unit: "V", quote: "voltages within 15 mV" },
];

fn items_tsv() -> String {
    let p = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../shared/spec/items.tsv");
    std::fs::read_to_string(&p).unwrap_or_else(|e| {
        panic!("cannot read {}: {e}; the clone must sit beside shared/ (../shared/spec/items.tsv)", p.display())
    })
}

/// The figures a quote states: "25 %" a relative part, "2 ps" and "15 mV" absolute ones (in ns
/// and V, the bounds' units).
fn stated(quote: &str) -> (Option<f64>, Option<f64>) {
    let words: Vec<&str> = quote.split(|c: char| c.is_whitespace() || c == '(' || c == ')' || c == ',').collect();
    let (mut rel, mut abs) = (None, None);
    for w in words.windows(2) {
        let Ok(x) = w[0].parse::<f64>() else { continue };
        match w[1] {
            "%" => rel = Some(x / 100.0),
            "ps" => abs = Some(x / 1000.0),
            "mV" => abs = Some(x / 1000.0),
            _ => {}
        }
    }
    (rel, abs)
}

fn same(a: Option<f64>, b: Option<f64>) -> bool {
    match (a, b) {
        (Some(x), Some(y)) => (x - y).abs() <= f64::EPSILON * x.abs().max(y.abs()),
        (None, None) => true,
        _ => false,
    }
}

/// How many times the specification's part a bound's part is (0 for an unset part; infinite
/// for a part the specification does not set).
fn times(part: Option<f64>, spec: Option<f64>) -> f64 {
    match (part, spec) {
        (None, _) => 0.0,
        (Some(_), None) => f64::INFINITY,
        (Some(x), Some(b)) => x / b,
    }
}

/// Words a bound must not use: a limit is the specification's (its id) or the project's own,
/// never the old word for the specification's, nor an issue's (split so that no line of this file
/// holds the word the wording scan forbids).
const CITED: &[&str] = &[concat!("bri", "ef"), "issue"];

/// Everything wrong with `bounds` against the pinned table and the specification's figures,
/// each message naming its bound.
fn judge(bounds: &[Bound], pinned: &[Pin], spec: &[SpecFigure]) -> Vec<String> {
    let mut out = Vec::new();
    for b in bounds {
        let n = b.name;
        match pinned.iter().find(|p| p.name == n) {
            None => out.push(format!("{n}: not in the pinned table")),
            Some(p) => {
                if !same(b.rel, p.rel) || !same(b.abs, p.abs) || b.unit != p.unit {
                    out.push(format!(
                        "{n}: bound.rs has rel {:?}, abs {:?} {:?}; the pinned table rel {:?}, abs {:?} {:?} \
                         (change both or neither)",
                        b.rel, b.abs, b.unit, p.rel, p.abs, p.unit
                    ));
                }
            }
        }
        let words = format!("{} {}", b.why, b.wider.unwrap_or("")).to_lowercase();
        for w in CITED.iter().filter(|w| words.contains(**w)) {
            out.push(format!(
                "{n}: its words cite \"{w}\"; a limit is the specification's (its id) or the project's own"
            ));
        }
        match b.spec {
            None => {
                if !b.why.contains("the project's own limit") {
                    out.push(format!(
                        "{n}: governed by no specification figure, and `why` does not say it is the project's own limit"
                    ));
                }
                if !b.why.chars().any(|c| c.is_ascii_digit()) {
                    out.push(format!("{n}: the project's own limit with no measured reason (no number in `why`)"));
                }
                if b.wider.is_some() {
                    out.push(format!("{n}: a reason for being wider than a specification figure it does not have"));
                }
            }
            Some(id) => {
                let Some(f) = spec.iter().find(|f| f.id == id) else {
                    out.push(format!("{n}: governed by {id}, which has no figure typed here"));
                    continue;
                };
                if b.unit != f.unit {
                    out.push(format!("{n}: in {}, its specification figure {id} in {}", b.unit, f.unit));
                    continue;
                }
                let k = times(b.rel, f.rel).max(times(b.abs, f.abs));
                let measured = b.wider.is_some_and(|w| w.chars().any(|c| c.is_ascii_digit()));
                if k > 2.0 {
                    out.push(format!("{n}: {k:.3} times its specification figure {id}, more than twice"));
                } else if k > 1.0 && !measured {
                    out.push(format!(
                        "{n}: wider than its specification figure {id} ({k:.3} times) without a measured reason"
                    ));
                } else if k <= 1.0 && b.wider.is_some() {
                    out.push(format!("{n}: a reason for being wider than {id}, but it is not wider"));
                }
            }
        }
    }
    for p in pinned {
        if !bounds.iter().any(|b| b.name == p.name) {
            out.push(format!("{}: pinned here but not in bound::ALL", p.name));
        }
    }
    out
}

#[test]
fn every_bound_is_pinned_and_within_its_spec_figure() {
    let bounds: Vec<Bound> = ALL.iter().map(|b| **b).collect();
    for b in &bounds {
        let f = b.spec.and_then(|id| SPEC.iter().find(|f| f.id == id));
        println!(
            "{:<20} rel {:<10} abs {:<10} {:<20} spec {:<4} {}",
            b.name,
            format!("{:?}", b.rel),
            format!("{:?}", b.abs),
            b.unit,
            b.spec.unwrap_or("own"),
            f.map_or(String::new(), |f| format!("({:?} / {:?} {})", f.rel, f.abs, f.unit)),
        );
    }
    let p = judge(&bounds, PINNED, SPEC);
    for x in &p {
        println!("pinned: {x}");
    }
    assert!(p.is_empty(), "bounds out of step with the pinned table or the specification:\n{}", p.join("\n"));
}

#[test]
fn spec_figures_are_the_words_of_items_tsv() {
    let tsv = items_tsv();
    for f in SPEC {
        let row = tsv.lines().find(|l| l.split('\t').next() == Some(f.id));
        let row = row.unwrap_or_else(|| panic!("{}: no row in items.tsv", f.id));
        println!("{}: {:?} / {:?} {} from \"{}\"", f.id, f.rel, f.abs, f.unit, f.quote);
        assert!(row.contains(f.quote), "{}: the row of items.tsv no longer says \"{}\": {row}", f.id, f.quote);
        let (rel, abs) = stated(f.quote);
        assert!(
            same(rel, f.rel) && same(abs, f.abs),
            "{}: typed {:?}/{:?}, the quote says {rel:?}/{abs:?}",
            f.id,
            f.rel,
            f.abs
        );
    }
}

// ------------------------------------------------------------- gate cases on changed bounds

/// The judge on ALL with `b` put in place of the bound of the same name; its problems must name
/// `b` and say `what`.
fn fails(b: Bound, what: &str) {
    let bounds: Vec<Bound> = ALL.iter().map(|x| if x.name == b.name { b } else { **x }).collect();
    let p = judge(&bounds, PINNED, SPEC);
    println!("{} / {what}: {p:?}", b.name);
    assert!(p.iter().any(|x| x.starts_with(&format!("{}:", b.name)) && x.contains(what)), "{what}: {p:?}");
}

fn passes(b: Bound, pinned: &[Pin]) {
    let bounds: Vec<Bound> = ALL.iter().map(|x| if x.name == b.name { b } else { **x }).collect();
    let p = judge(&bounds, pinned, SPEC);
    assert!(p.is_empty(), "{p:?}");
}

/// The pinned table with `b`'s row replaced by its own values (a change made in both places).
fn pinned_with(b: &Bound) -> Vec<Pin> {
    PINNED
        .iter()
        .map(|p| if p.name == b.name { pin(p.name, b.rel, b.abs, b.unit) } else { pin(p.name, p.rel, p.abs, p.unit) })
        .collect()
}

#[test]
fn a_value_changed_in_one_place_fails() {
    let mut b = UNSEEN;
    b.rel = Some(0.06);
    fails(b, "change both or neither");
    let mut b = UNSEEN;
    b.abs = None;
    fails(b, "change both or neither");
    let mut b = DC_LEVEL;
    b.unit = "mV";
    fails(b, "change both or neither");
    // a tighter bound changed in both places passes
    let mut b = UNSEEN;
    b.rel = Some(0.04);
    passes(b, &pinned_with(&b));
}

#[test]
fn a_bound_missing_from_the_table_or_from_all_fails() {
    let mut b = PIN_CAP;
    b.name = "pin_cap_new";
    let bounds: Vec<Bound> = ALL.iter().map(|x| **x).chain([b]).collect();
    let p = judge(&bounds, PINNED, SPEC);
    assert!(p.iter().any(|x| x.starts_with("pin_cap_new:") && x.contains("not in the pinned table")), "{p:?}");
    let bounds: Vec<Bound> = ALL.iter().filter(|x| x.name != "pin_cap").map(|x| **x).collect();
    let p = judge(&bounds, PINNED, SPEC);
    assert!(p.iter().any(|x| x.starts_with("pin_cap:") && x.contains("not in bound::ALL")), "{p:?}");
}

#[test]
fn wider_than_the_spec_needs_a_measured_reason_and_at_most_twice() {
    let mut b = UNSEEN;
    b.rel = Some(0.08);
    fails(b, "without a measured reason");
    b.wider = Some("because it is hard");
    fails(b, "without a measured reason");
    b.wider = Some("measured: 7.1 % at fa_1 cell_fall (0.42 ns, 0.027 pF), one class");
    passes(b, &pinned_with(&b));
    b.rel = Some(0.1 + 1e-9);
    fails(b, "more than twice");
    let mut b = DC_LEVEL;
    b.abs = Some(0.031);
    b.wider = Some("measured 25 mV");
    fails(b, "more than twice");
    // a part the specification does not set (a relative part on P6's absolute 15 mV) is more than twice
    let mut b = DC_LEVEL;
    b.rel = Some(0.001);
    b.wider = Some("measured 1.7 mV at VOH");
    fails(b, "more than twice");
    // a reason for being wider on a bound that is not
    let mut b = UNSEEN;
    b.wider = Some("measured 1 %");
    fails(b, "it is not wider");
}

#[test]
fn a_bound_without_a_spec_figure_is_the_projects_own_with_a_measured_reason() {
    let mut b = PIN_CAP;
    b.why = "  ";
    fails(b, "does not say it is the project's own limit");
    fails(b, "no measured reason");
    b.why = "the project's own limit: agrees well";
    fails(b, "no measured reason");
    b.why = "agrees within 5 % (measured 1.5 %)";
    fails(b, "does not say it is the project's own limit");
    b.why = "the project's own limit: measured within 1.5 %";
    passes(b, PINNED);
    let mut b = PIN_CAP;
    b.spec = Some("P9");
    fails(b, "no figure typed here");
    let mut b = PIN_CAP;
    b.spec = Some("P6");
    fails(b, "in pF, its specification figure P6 in V");
}

#[test]
fn a_bound_whose_words_cite_another_source_fails() {
    for why in [
        concat!("no bri", "ef figure: the project's own limit, measured 1.5 %"),
        "the project's own limit (issue 20): measured 1.5 %",
        "the project's own limit (the Issue's): measured 1.5 %",
    ] {
        let mut b = PIN_CAP;
        b.why = why;
        fails(b, "its words cite");
    }
    let mut b = UNSEEN;
    b.rel = Some(0.08);
    b.wider = Some(concat!("measured 7.1 % (the bri", "ef allows it)"));
    fails(b, concat!("its words cite \"bri", "ef\""));
}

#[test]
fn a_retyped_figure_that_drifts_from_its_words_is_seen() {
    assert_eq!(stated("worst error at most max(5 %, 2 ps) over points"), (Some(0.05), Some(0.002)));
    assert_eq!(stated("voltages within 15 mV"), (None, Some(0.015)));
    assert_eq!(stated("within 10 % per path"), (Some(0.1), None));
    assert!(!same(stated("median error at most 25 % with plain netlists").0, Some(0.5)));
}
