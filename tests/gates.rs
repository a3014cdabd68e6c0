//! Gate edges: for every bound in `bound::ALL`, for each kind it has (relative, absolute) and
//! each side (+ and -), a value just past the limit fails and one just inside passes, through
//! the same `Bound::figure` every check uses. Also the median and one-sided forms, non-finite
//! values, and a scan of the sources so that a bound left out of `ALL`, or a tolerance written
//! outside src/verify/bound.rs, fails this test; and `caught()` of the planted faults refusing a
//! non-finite figure. No ngspice.
mod common;
use meltcalc::verify::bound::{self, ALL, Bound, KIT_MEDIAN, SWING_SIDE, Side};
use meltcalc::verify::figure::Figure;
use std::path::{Path, PathBuf};

/// How far past / inside the limit, as a fraction of what is allowed.
const EDGE: f64 = 1e-6;

#[derive(Debug, Clone, Copy)]
enum Kind {
    Rel,
    Abs,
}

/// References at which `kind` alone decides what is allowed (the other part, if set, allows
/// a thousand times less), on both signs of the reference.
fn references(b: &Bound, kind: Kind) -> Vec<f64> {
    let r = match (kind, b.rel, b.abs) {
        (Kind::Rel, Some(rel), Some(abs)) => 1000.0 * abs / rel,
        (Kind::Rel, Some(_), None) => 1.0,
        (Kind::Abs, Some(rel), Some(abs)) => abs / rel / 1000.0,
        // a reference the size of the tolerance, so that f64 resolves a part in 1e6 of it even
        // for tolerances near f64 rounding (bound::ARITH)
        (Kind::Abs, None, Some(abs)) => 1000.0 * abs,
        _ => return vec![],
    };
    let mut v = vec![r, -r];
    if matches!(kind, Kind::Abs) && b.rel.is_none() {
        v.push(0.0);
    }
    v
}

fn deciding(b: &Bound, kind: Kind, reference: f64) -> f64 {
    match kind {
        Kind::Rel => b.rel.unwrap() * reference.abs(),
        Kind::Abs => b.abs.unwrap(),
    }
}

fn show(f: &Figure) {
    println!("{}", f.line());
}

#[test]
fn every_bound_fails_just_past_and_passes_just_inside_each_edge() {
    let mut cases = 0;
    for b in ALL {
        println!("== {} = {} ({}): {}", b.name, b.describe(), b.unit, b.why);
        for kind in [Kind::Rel, Kind::Abs] {
            for r in references(b, kind) {
                let a = b.allowed(r);
                assert_eq!(a, deciding(b, kind, r), "{}: {kind:?} does not decide at reference {r}", b.name);
                for side in [1.0, -1.0] {
                    let name =
                        |what: &str| format!("gate.{}.{kind:?}.{}.{what}", b.name, if side > 0.0 { "+" } else { "-" });
                    let past = b.figure(name("past"), r + side * a * (1.0 + EDGE), r, format!("reference {r}"));
                    let inside = b.figure(name("inside"), r + side * a * (1.0 - EDGE), r, format!("reference {r}"));
                    show(&past);
                    show(&inside);
                    assert!(!past.met(), "{}: just past the {kind:?} limit passes: {}", b.name, past.line());
                    assert!(inside.met(), "{}: just inside the {kind:?} limit fails: {}", b.name, inside.line());
                    cases += 2;
                }
            }
        }
    }
    println!("{cases} edge cases over {} bounds", ALL.len());
}

#[test]
fn every_bound_has_both_kinds_tested_that_it_sets() {
    for b in ALL {
        for (kind, set) in [(Kind::Rel, b.rel.is_some()), (Kind::Abs, b.abs.is_some())] {
            assert_eq!(!references(b, kind).is_empty(), set, "{}: {kind:?}", b.name);
        }
    }
}

#[test]
fn non_finite_values_never_pass() {
    for b in ALL {
        let r = references(b, if b.rel.is_some() { Kind::Rel } else { Kind::Abs })[0];
        for (m, rf) in [
            (f64::NAN, r),
            (f64::INFINITY, r),
            (f64::NEG_INFINITY, r),
            (r, f64::NAN),
            (r, f64::INFINITY),
            (r, f64::NEG_INFINITY),
            (f64::NAN, f64::NAN),
        ] {
            let f = b.figure(format!("gate.{}.nonfinite", b.name), m, rf, "non-finite");
            show(&f);
            assert!(!f.met(), "{}: non-finite passes: {}", b.name, f.line());
        }
    }
    let f = KIT_MEDIAN.median_figure("gate.kit_median.nan", &[(1.0, 1.0), (f64::NAN, 1.0), (1.0, 1.0)], "NaN");
    show(&f);
    assert!(!f.met());
    let f = KIT_MEDIAN.median_figure("gate.kit_median.inf", &[(1.0, 1.0), (1.0, f64::INFINITY), (1.0, 1.0)], "inf");
    show(&f);
    assert!(!f.met());
    let f = KIT_MEDIAN.median_figure("gate.kit_median.empty", &[], "no points");
    show(&f);
    assert!(!f.met());
}

/// Median form: five points whose median |error| is just past (or inside) the bound, with
/// the other points well inside and well past, so only the median decides.
#[test]
fn median_form_fails_just_past_and_passes_just_inside_on_both_signs() {
    let rel = KIT_MEDIAN.rel.expect("the median form is relative");
    assert!(KIT_MEDIAN.abs.is_none(), "the median form is relative only");
    for reference in [0.05_f64, -0.05, 2.0] {
        for side in [1.0, -1.0] {
            for (what, k, met) in [("past", 1.0 + EDGE, false), ("inside", 1.0 - EDGE, true)] {
                // sorted |errors|: the middle one is the edge case and carries the side under test
                let errs = [(0.0, 1.0), (0.5 * rel, -side), (rel * k, side), (3.0 * rel, side), (10.0 * rel, -side)];
                let pairs: Vec<(f64, f64)> =
                    errs.iter().map(|(x, sign)| (reference + sign * x * reference.abs(), reference)).collect();
                let f = KIT_MEDIAN.median_figure(
                    format!("gate.kit_median.{}.{what}", if side > 0.0 { "+" } else { "-" }),
                    &pairs,
                    format!("reference {reference}"),
                );
                show(&f);
                assert_eq!(f.met(), met, "{}", f.line());
            }
        }
    }
    // even count: the mean of the two middle points decides
    let r = 1.0;
    let at = |e: f64| (r + e, r);
    let just = |k: f64| [at(0.0), at(rel * k - 0.01), at(-(rel * k + 0.01)), at(0.9)];
    let (past, inside) = (
        KIT_MEDIAN.median_figure("gate.kit_median.even.past", &just(1.0 + EDGE), "even"),
        KIT_MEDIAN.median_figure("gate.kit_median.even.inside", &just(1.0 - EDGE), "even"),
    );
    show(&past);
    show(&inside);
    assert!(!past.met() && inside.met());
}

/// One-sided form (`Bound::side_figure`, the swing check's): for every bound, each side and
/// each limit of both signs, a value past the limit on the wrong side by just over the
/// allowance fails, by just under passes, one on the required side passes however far, and
/// non-finite values fail.
#[test]
fn side_form_fails_just_past_and_passes_just_inside_on_both_sides() {
    assert!(ALL.contains(&&SWING_SIDE));
    for b in ALL {
        for kind in [Kind::Rel, Kind::Abs] {
            for limit in references(b, kind) {
                let a = b.allowed(limit);
                for (side, wrong) in [(Side::Above, -1.0), (Side::Below, 1.0)] {
                    let name = |what: &str| format!("gate.{}.side.{kind:?}.{side:?}.{what}", b.name);
                    let at = |k: f64, what: &str| b.side_figure(name(what), limit + wrong * k * a, limit, side, "");
                    let (past, inside, right) = (at(1.0 + EDGE, "past"), at(1.0 - EDGE, "inside"), at(-1e3, "right"));
                    show(&past);
                    show(&inside);
                    assert!(!past.met(), "{}: just past the {side:?} limit passes: {}", b.name, past.line());
                    assert!(inside.met(), "{}: just inside the {side:?} limit fails: {}", b.name, inside.line());
                    assert!(right.met() && right.value < 0.0, "{}", right.line());
                    for m in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
                        assert!(!b.side_figure(name("nonfinite"), m, limit, side, "").met(), "{}: {m}", b.name);
                    }
                    assert!(!b.side_figure(name("nan_limit"), limit, f64::NAN, side, "").met());
                }
            }
        }
    }
}

#[test]
fn worst_of_a_check_keeps_a_failing_point() {
    for b in ALL {
        let r = references(b, if b.rel.is_some() { Kind::Rel } else { Kind::Abs })[0];
        let a = b.allowed(r);
        let figs = [0.5, 1.0 + EDGE, 0.9].map(|k| b.figure(format!("gate.{}.worst", b.name), r + k * a, r, ""));
        let w = bound::worst(figs).unwrap();
        show(&w);
        assert!(!w.met());
        let figs = [f64::NAN, 0.5].map(|k| b.figure(format!("gate.{}.worst_nan", b.name), r + k * a, r, ""));
        assert!(!bound::worst(figs).unwrap().met());
    }
}

/// `caught()` (tests/common) takes only a finite value past its bound: NaN and infinities, and
/// a value within its bound, are no fault caught by value.
#[test]
fn caught_refuses_non_finite_figures_and_met_ones() {
    let at = |v: f64| Figure::new("gate.caught", v, 1.0, "x", format!("value {v}"));
    common::caught(&at(1.5));
    for v in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY, 1.0, 0.5, -3.0] {
        let f = at(v);
        let r = std::panic::catch_unwind(|| common::caught(&f));
        assert!(r.is_err(), "caught() accepted {}", f.line());
    }
    let nan_bound = Figure::new("gate.caught", 2.0, f64::NAN, "x", "bound NaN");
    assert!(std::panic::catch_unwind(|| common::caught(&nan_bound)).is_err());
    // a planted fault whose figure came out NaN through a real bound
    let nan = bound::UNSEEN.figure("gate.caught.unseen", f64::NAN, 0.1, "an edge that vanished");
    assert!(std::panic::catch_unwind(|| common::caught(&nan)).is_err());
}

#[test]
fn every_bound_is_sound() {
    let mut names: Vec<&str> = ALL.iter().map(|b| b.name).collect();
    names.sort();
    names.dedup();
    assert_eq!(names.len(), ALL.len(), "bound names must be unique");
    for b in ALL {
        assert!(b.rel.is_some() || b.abs.is_some(), "{}: neither relative nor absolute", b.name);
        for x in b.rel.into_iter().chain(b.abs) {
            assert!(x.is_finite() && x > 0.0, "{}: {x}", b.name);
        }
        assert!(!b.why.trim().is_empty() && !b.unit.trim().is_empty(), "{}: needs a unit and a reason", b.name);
    }
}

fn rust_files(dir: &Path, out: &mut Vec<PathBuf>) {
    for e in std::fs::read_dir(dir).unwrap().flatten() {
        let p = e.path();
        if p.is_dir() {
            rust_files(&p, out);
        } else if p.extension().is_some_and(|x| x == "rs") {
            out.push(p);
        }
    }
}

/// The crate's root, src/verify/bound.rs, and every Rust file under src/, tests/ and examples/.
fn crate_sources() -> (PathBuf, PathBuf, Vec<PathBuf>) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let home = root.join("src/verify/bound.rs");
    let mut files = Vec::new();
    for d in ["src", "tests", "examples"] {
        if root.join(d).is_dir() {
            rust_files(&root.join(d), &mut files);
        }
    }
    (root, home, files)
}

/// Struct literals of the bound type in `text` (comments dropped): `Bound` followed by `{`,
/// not as a type declaration (`struct`, `impl`, `for`) or a return type (`->`).
fn bound_literals(text: &str) -> Vec<String> {
    let code: String = text.lines().map(|l| l.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n");
    let word = "Bound";
    let mut out = Vec::new();
    for (i, _) in code.match_indices(word) {
        let before = &code[..i];
        if before.chars().last().is_some_and(|c| c.is_alphanumeric() || c == '_') {
            continue;
        }
        if !code[i + word.len()..].trim_start().starts_with('{') {
            continue;
        }
        let b = before.trim_end();
        let prev = b.rsplit(|c: char| !(c.is_alphanumeric() || c == '_')).next().unwrap_or("");
        if ["struct", "impl", "for", "enum"].contains(&prev) || b.ends_with("->") {
            continue;
        }
        let line_start = before.rfind('\n').map_or(0, |k| k + 1);
        out.push(code[line_start..].lines().next().unwrap_or("").trim().to_string());
    }
    out
}

/// A bound not in ALL would escape the edge tests above: every bound literal in the crate
/// must be in src/verify/bound.rs, one per entry of ALL, and each entry's constant must be
/// used outside bound.rs (a bound no check uses cannot fail).
#[test]
fn all_holds_every_bound_in_the_sources() {
    let (_, home, files) = crate_sources();
    let mut elsewhere = String::new();
    let mut in_home = 0;
    for f in &files {
        let text = std::fs::read_to_string(f).unwrap();
        let lits = bound_literals(&text);
        if *f == home {
            in_home = lits.len();
            println!("{}: {} bound literals", f.display(), lits.len());
        } else {
            for l in &lits {
                println!("{}: bound literal outside bound.rs: {l}", f.display());
            }
            assert!(lits.is_empty(), "{}: bounds live in src/verify/bound.rs", f.display());
            // this file names bounds only to test them: a use here is no check's use
            if !f.ends_with("tests/gates.rs") {
                elsewhere += &text;
            }
        }
    }
    assert_eq!(in_home, ALL.len(), "a bound in src/verify/bound.rs is missing from ALL (or ALL repeats one)");
    for b in ALL {
        let ident = b.name.to_uppercase();
        let home_text = std::fs::read_to_string(&home).unwrap();
        assert!(
            home_text.contains(&format!("pub const {ident}: Bound")),
            "{}: name must be the constant's, lower-case",
            b.name
        );
        let used = elsewhere.match_indices(&ident).any(|(i, _)| {
            let after = elsewhere[i + ident.len()..].chars().next();
            let before = elsewhere[..i].chars().last();
            !after.is_some_and(|c| c.is_alphanumeric() || c == '_')
                && !before.is_some_and(|c| c.is_alphanumeric() || c == '_')
        });
        assert!(used, "{ident} is used by no check");
    }
}

/// Parts of a name that say it holds a tolerance: `TOL_REPORT`, `tol`, `EPS`, `report_tol`.
fn tolerance_name(name: &str, declared: &str) -> bool {
    let words: &[&str] = if declared == "fn" { &["tol", "eps"] } else { &["tol", "tolerance", "eps", "epsilon"] };
    name.split('_').any(|w| words.contains(&w.to_lowercase().as_str()))
}

/// Numeric tolerances written outside bound.rs in `text` (comments dropped): a constant,
/// static or let named as a tolerance, a function named so (`report_tol`), and, where
/// `asserts` is set, an assertion comparing `.abs()` or anything with a literal below one in
/// exponent form (`.abs() < 1e-9`, `x <= 2e-7`).
fn tolerance_sites(text: &str, asserts: bool) -> Vec<String> {
    let mut out = Vec::new();
    for line in text.lines() {
        let code = line.split("//").next().unwrap_or("");
        let words: Vec<&str> = code.split_whitespace().filter(|w| *w != "mut").collect();
        for pair in words.windows(2) {
            let name: String = pair[1].chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
            if ["const", "static", "let", "fn"].contains(&pair[0]) && tolerance_name(&name, pair[0]) {
                out.push(code.trim().to_string());
            }
        }
        if asserts && code.contains("assert") {
            let compared = |op: &str| {
                code.match_indices(op).any(|(i, _)| {
                    let rest = code[i + op.len()..].trim_start_matches('=').trim_start();
                    let lit: String =
                        rest.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '.' || *c == '-').collect();
                    let abs = code[..i].trim_end().ends_with(".abs()");
                    let tiny = lit.starts_with(|c: char| c.is_ascii_digit()) && lit.contains("e-");
                    (abs && lit.starts_with(|c: char| c.is_ascii_digit())) || tiny
                })
            };
            if compared("<") || compared(">") {
                out.push(code.trim().to_string());
            }
        }
    }
    out.dedup();
    out
}

/// Every numeric tolerance lives in src/verify/bound.rs: no tolerance constant or function
/// anywhere else in the crate, and no assertion in tests/ or src/verify/ against a bare
/// tolerance literal.
#[test]
fn no_tolerance_outside_bound_rs() {
    let (root, home, files) = crate_sources();
    let mut found = Vec::new();
    for f in files.iter().filter(|f| **f != home) {
        let rel = f.strip_prefix(&root).unwrap();
        let asserts = rel.starts_with("tests") || rel.starts_with("src/verify");
        for site in tolerance_sites(&std::fs::read_to_string(f).unwrap(), asserts) {
            println!("{}: tolerance outside bound.rs: {site}", rel.display());
            found.push(format!("{}: {site}", rel.display()));
        }
    }
    println!("{} files scanned", files.len());
    assert!(found.is_empty(), "tolerances belong in src/verify/bound.rs as a Bound in ALL: {found:#?}");
}

/// The tolerance scan on invented text: it finds what it must and leaves the rest.
#[test]
fn the_tolerance_scan_finds_tolerances() {
    // each split, so that this file's own lines hold none of them
    let hits = [
        ["con", "st TOL: f64 = 2e-7;"].concat(),
        ["con", "st TOL_LOOKUP: f64 = 1e-7;"].concat(),
        ["l", "et tol = 0.01;"].concat(),
        ["l", "et mut tol: f64 = 0.01;"].concat(),
        ["sta", "tic EPS: f64 = 1e-9;"].concat(),
        ["pub f", "n report_tol(v: f64) -> f64 {"].concat(),
        ["assert!((a - b).abs() <", " 1e-9);"].concat(),
        ["assert!((a - b).abs() <", "= 0.5, \"x\");"].concat(),
        ["assert!(err <", "= 2e-7);"].concat(),
        ["assert!(x >", " 1e-12 && y);"].concat(),
    ];
    for h in &hits {
        assert_eq!(tolerance_sites(h, true).len(), 1, "not found: {h}");
    }
    let misses = [
        "pub const STEPS_PER_EDGE: f64 = 40.0;",
        "fn syntax_tolerance_and_errors() {",
        "assert!(s.current(1e-3) > 0.0 && s.current(-1e-3) < 0.0);",
        "assert!(n >= 3, \"three\");",
        "let edge = 1e-6;",
        "// const TOL: f64 = 1.0;",
        "if (g - x).abs() > 1e-3 * g {",
        "assert!(f.met(), \"{}\", f.line());",
        "let words: &[&str] = if declared == \"fn\" { &[\"tol\"] } else { &[] };",
    ];
    for m in &misses {
        assert!(tolerance_sites(m, true).is_empty(), "false alarm: {m}");
    }
    // outside tests/ and src/verify/ only names count
    assert!(hits.iter().filter(|h| h.starts_with("assert")).all(|h| tolerance_sites(h, false).is_empty()));
}

#[test]
fn the_scan_finds_literals() {
    let decl = ["pub struct ", "Bound", " {\n    pub name: u8,\n}\nimpl ", "Bound", " {}\n"].concat();
    assert!(bound_literals(&decl).is_empty());
    let lit =
        ["pub const X: ", "Bound", " = ", "Bound", " { name: \"x\" };\nlet y = &", "Bound", "{ rel: None };"].concat();
    assert_eq!(bound_literals(&lit).len(), 2);
    let commented = ["// ", "Bound", " { not code }"].concat();
    assert!(bound_literals(&commented).is_empty());
}
