//! Gate edges: for every bound in `bound::ALL`, for each kind it has (relative, absolute) and
//! each side (+ and -), a value just past the limit fails and one just inside passes, through
//! the same `Bound::figure` every check uses. Also the median, one-sided and margin forms, non-finite
//! values, and a scan of the sources so that a bound left out of `ALL`, or a tolerance written
//! outside src/verify/bound.rs, fails this test; and `caught()` of the planted faults refusing a
//! non-finite figure. No ngspice.
mod common;
use meltcalc::verify::bound::{self, ALL, Bound, KIT_MEDIAN, SWING_SIDE, Side};
use meltcalc::verify::figure::Figure;
use std::path::PathBuf;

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

/// Margin form (`Bound::margin_figure`, a change that must show): for every bound, each side
/// and each limit of both signs, a value beyond the limit on the required side by just under
/// the allowance fails, by just over passes, one far beyond passes, one at the limit or on the
/// wrong side fails, and non-finite values fail.
#[test]
fn margin_form_fails_just_short_and_passes_just_beyond_on_both_sides() {
    use bound::{ACCURATE_EARLIER, STAGE_LOAD_SLOWER, STAGE_SIDE_LATE};
    for b in [&ACCURATE_EARLIER, &STAGE_LOAD_SLOWER, &STAGE_SIDE_LATE] {
        assert!(ALL.contains(&b), "{}", b.name);
    }
    for b in ALL {
        for kind in [Kind::Rel, Kind::Abs] {
            for limit in references(b, kind) {
                let a = b.allowed(limit);
                for (side, sign) in [(Side::Above, 1.0), (Side::Below, -1.0)] {
                    let name = |what: &str| format!("gate.{}.margin.{kind:?}.{side:?}.{what}", b.name);
                    let at = |k: f64, what: &str| b.margin_figure(name(what), limit + sign * k * a, limit, side, "");
                    let (short, beyond) = (at(1.0 - EDGE, "short"), at(1.0 + EDGE, "beyond"));
                    show(&short);
                    show(&beyond);
                    assert!(!short.met(), "{}: just short of the {side:?} margin passes: {}", b.name, short.line());
                    assert!(beyond.met(), "{}: just beyond the {side:?} margin fails: {}", b.name, beyond.line());
                    assert!(at(1e3, "far").met(), "{}", at(1e3, "far").line());
                    for (k, what) in [(0.0, "at_limit"), (-1.0, "wrong_side"), (-1e3, "far_wrong_side")] {
                        let f = at(k, what);
                        assert!(!f.met() && f.value.is_finite(), "{}", f.line());
                    }
                    for m in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
                        assert!(!b.margin_figure(name("nonfinite"), m, limit, side, "").met(), "{}: {m}", b.name);
                    }
                    assert!(!b.margin_figure(name("nan_limit"), limit, f64::NAN, side, "").met());
                    assert!(!b.margin_figure(name("inf_limit"), limit, f64::INFINITY, side, "").met());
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

/// `check` (tests/common) fails every figure past its bound, whatever UNMET.md lists; only a
/// bound of `bound::LISTABLE` (the project's own diagnostics) may stand as a listed miss, and
/// only while UNMET.md's section of the project's own listed misses names the figure. Each term
/// of the verdict, just past and just inside the bound, and UNMET.md garbled.
#[test]
fn only_a_diagnostic_named_in_the_own_section_is_a_listed_miss() {
    use bound::{ATTRIBUTION_REST, LISTABLE, PATH_VS_SPICE, UNSEEN};
    for l in LISTABLE {
        assert!(l.spec.is_none(), "{}: a limit of the specification is a gate, never listable", l.name);
    }
    let name = "gate.listed";
    let own = format!(
        "# Figures not yet met\n\n| id | figure | bound | measured |\n|---|---|---|---|\n| P2 | `first.table` | 10 % | x |\n\n\
         ## The project's own checks: listed misses\n\n| check | figure | limit | measured | why |\n|---|---|---|---|---|\n\
         | a diagnostic | `{name}` | 1 % | x | x |\n\n## Finds in files the project cannot change\n\n| file | find |\n|---|---|\n\
         | f | `after.section` |\n"
    );
    let fig = |b: &Bound, n: &str, k: f64| b.figure(n, 1.0 + k * b.allowed(1.0), 1.0, "");
    for b in [&ATTRIBUTION_REST, &UNSEEN, &PATH_VS_SPICE] {
        let inside = fig(b, name, 1.0 - EDGE);
        let past = fig(b, name, 1.0 + EDGE);
        show(&past);
        assert_eq!(common::listed_verdict(b, &inside, &own), Ok(false), "{}: just inside passes", b.name);
        assert!(std::panic::catch_unwind(|| common::check(&past)).is_err(), "{}: check fails just past", b.name);
        let listed = common::listed_verdict(b, &past, &own);
        if LISTABLE.iter().any(|l| l.name == b.name) {
            assert_eq!(listed, Ok(true), "{}: a listed diagnostic", b.name);
        } else {
            assert!(listed.is_err(), "{}: a gate is never excused: {listed:?}", b.name);
        }
    }
    let a = &ATTRIBUTION_REST;
    for (what, n, text) in [
        ("named only in the first table", "first.table", own.clone()),
        ("named after the section", "after.section", own.clone()),
        ("not named", "gate.other", own.clone()),
        ("the section missing", name, own.replace("## The project's own checks: listed misses", "## Other")),
        ("UNMET.md empty", name, String::new()),
    ] {
        let r = common::listed_verdict(a, &fig(a, n, 1.0 + EDGE), &text);
        assert!(r.is_err(), "{what}: {r:?}");
    }
    // NaN is never met, and never a listed miss of a gate.
    let nan = UNSEEN.figure(name, f64::NAN, 0.1, "");
    assert!(common::listed_verdict(&UNSEEN, &nan, &own).is_err());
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

/// The crate's root, src/verify/bound.rs, and every Rust file under src/, tests/ and examples/.
fn crate_sources() -> (PathBuf, PathBuf, Vec<PathBuf>) {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let home = root.join("src/verify/bound.rs");
    let mut files = Vec::new();
    for d in ["src", "tests", "examples"] {
        if root.join(d).is_dir() {
            files.extend(common::files_under(&root.join(d), Some("rs")));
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
/// static or let named as a tolerance, a function named so (`report_tol`), an assertion
/// comparing `.abs()` or anything with a literal below one in exponent form (`.abs() < 1e-9`,
/// `x <= 2e-7`), and an assertion comparing with `<`, `<=`, `>` or `>=` a side that a float
/// literal multiplies, divides or offsets (`b < 0.9 * a`, `x > y + 0.01`; see
/// `margin_sites`). Each site once, as "line: code".
fn tolerance_sites(text: &str) -> Vec<String> {
    let mut out = std::collections::BTreeMap::new();
    let lines: Vec<&str> = text.lines().collect();
    for (k, line) in lines.iter().enumerate() {
        let code = line.split("//").next().unwrap_or("");
        let words: Vec<&str> = code.split_whitespace().filter(|w| *w != "mut").collect();
        for pair in words.windows(2) {
            let name: String = pair[1].chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
            if ["const", "static", "let", "fn"].contains(&pair[0]) && tolerance_name(&name, pair[0]) {
                out.insert(k + 1, code.trim().to_string());
            }
        }
        if code.contains("assert") {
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
                out.insert(k + 1, code.trim().to_string());
            }
        }
    }
    for k in margin_sites(text) {
        let code = lines.get(k - 1).map_or("", |l| l.split("//").next().unwrap_or(""));
        out.entry(k).or_insert_with(|| code.trim().to_string());
    }
    out.into_iter().map(|(k, code)| format!("{k}: {code}")).collect()
}

/// One token of Rust source for the assertion scan: a comment is dropped, a string or char
/// literal is the one token `"`.
#[derive(Debug)]
struct Tok {
    text: String,
    line: usize,
    /// A float literal (a `.`, an exponent or an f32/f64 suffix) and its value.
    float: Option<f64>,
}

/// `text` as tokens (`Tok`).
fn tokens(text: &str) -> Vec<Tok> {
    let c: Vec<char> = text.chars().collect();
    let (mut out, mut i, mut line) = (Vec::new(), 0, 1);
    let at = |k: usize| c.get(k).copied().unwrap_or('\0');
    let ident = |ch: char| ch.is_alphanumeric() || ch == '_';
    while i < c.len() {
        let start_line = line;
        let ch = c[i];
        if ch == '\n' {
            line += 1;
            i += 1;
        } else if ch.is_whitespace() {
            i += 1;
        } else if ch == '/' && at(i + 1) == '/' {
            while i < c.len() && c[i] != '\n' {
                i += 1;
            }
        } else if ch == '/' && at(i + 1) == '*' {
            i += 2;
            while i < c.len() && !(c[i] == '*' && at(i + 1) == '/') {
                line += usize::from(c[i] == '\n');
                i += 1;
            }
            i += 2;
        } else if (ch == 'r' || (ch == 'b' && at(i + 1) == 'r')) && {
            let mut k = i + if ch == 'b' { 2 } else { 1 };
            while at(k) == '#' {
                k += 1;
            }
            at(k) == '"' && (i == 0 || !ident(c[i - 1]))
        } {
            // raw string: r"..", r#".."#, br".."
            let mut k = i + if ch == 'b' { 2 } else { 1 };
            let mut hashes = 0;
            while at(k) == '#' {
                hashes += 1;
                k += 1;
            }
            k += 1;
            while k < c.len() && !(c[k] == '"' && (1..=hashes).all(|h| at(k + h) == '#')) {
                line += usize::from(c[k] == '\n');
                k += 1;
            }
            i = k + 1 + hashes;
            out.push(Tok { text: "\"".into(), line: start_line, float: None });
        } else if ch == '"' || (ch == 'b' && at(i + 1) == '"') {
            i += if ch == 'b' { 2 } else { 1 };
            while i < c.len() && c[i] != '"' {
                if c[i] == '\\' {
                    i += 1; // the escaped character, a newline of a continued string too
                }
                line += usize::from(at(i) == '\n');
                i += 1;
            }
            i += 1;
            out.push(Tok { text: "\"".into(), line: start_line, float: None });
        } else if ch == '\'' && (at(i + 1) == '\\' || at(i + 2) == '\'') {
            // char literal ('x', '\n', '\u{..}'); a lifetime is read as punctuation and a word
            i += 1;
            while i < c.len() && c[i] != '\'' {
                i += if c[i] == '\\' { 2 } else { 1 };
            }
            i += 1;
            out.push(Tok { text: "\"".into(), line: start_line, float: None });
        } else if ch.is_ascii_digit() {
            let s = i;
            let mut float = false;
            while at(i).is_ascii_digit() || at(i) == '_' {
                i += 1;
            }
            if at(i) == '.' && at(i + 1).is_ascii_digit() {
                float = true;
                i += 1;
                while at(i).is_ascii_digit() || at(i) == '_' {
                    i += 1;
                }
            } else if at(i) == '.' && at(i + 1) != '.' && !ident(at(i + 1)) {
                float = true; // `2.`
                i += 1;
            }
            if matches!(at(i), 'e' | 'E')
                && (at(i + 1).is_ascii_digit() || (matches!(at(i + 1), '+' | '-') && at(i + 2).is_ascii_digit()))
            {
                float = true;
                i += 2;
                while at(i).is_ascii_digit() || at(i) == '_' {
                    i += 1;
                }
            }
            let digits_end = i;
            while ident(at(i)) {
                i += 1;
            }
            let suffix: String = c[digits_end..i].iter().collect();
            float |= suffix.ends_with("f64") || suffix.ends_with("f32");
            let digits: String = c[s..digits_end].iter().filter(|d| **d != '_').collect();
            let value = if float { digits.parse::<f64>().ok() } else { None };
            out.push(Tok { text: c[s..i].iter().collect(), line: start_line, float: value });
        } else if ident(ch) {
            let s = i;
            while ident(at(i)) {
                i += 1;
            }
            out.push(Tok { text: c[s..i].iter().collect(), line: start_line, float: None });
        } else {
            let two: String = [ch, at(i + 1)].iter().collect();
            let three: String = [ch, at(i + 1), at(i + 2)].iter().collect();
            let n = if three == "..=" {
                3
            } else if ["::", "->", "=>", "<=", ">=", "==", "!=", "&&", "||", "..", "+=", "-=", "*=", "/="]
                .contains(&two.as_str())
            {
                2
            } else {
                1
            };
            out.push(Tok { text: c[i..i + n].iter().collect(), line: start_line, float: None });
            i += n;
        }
    }
    out
}

/// Keywords after which `(` opens a group, not a call's arguments.
const NOT_CALLED: &[&str] = &["if", "while", "match", "return", "in", "let", "else", "move", "as", "mut"];

/// Lines of `text` holding a margin in an assertion: inside an `assert…!` macro, a float
/// literal other than 0 and 1 that multiplies, divides, or is added to or subtracted from a
/// side of a comparison `<`, `<=`, `>`, `>=` (`b < 0.9 * a`, `x > y + 0.01`, `a / 1.1 <= b`),
/// in the same expression as the comparison (not inside a call's arguments, as in
/// `s.current(1e-3) > 0.0`, nor a closure's body that compares nothing); also, as in the
/// line scan, one compared with `.abs()` on its left or a literal in exponent form below one
/// on its right, so that an assertion over several lines is read whole. A bare literal
/// (`x > 0.0`, `x < -0.5`) is no margin.
fn margin_sites(text: &str) -> Vec<usize> {
    let t = tokens(text);
    let mut out = Vec::new();
    let mut i = 0;
    while i + 2 < t.len() {
        let opens = ["(", "[", "{"].contains(&t[i + 2].text.as_str());
        if !(t[i].text.contains("assert") && t[i + 1].text == "!" && opens) {
            i += 1;
            continue;
        }
        // the macro's body: tokens up to the bracket that closes it
        let (start, mut depth, mut end) = (i + 3, 1, i + 3);
        while end < t.len() {
            match t[end].text.as_str() {
                "(" | "[" | "{" => depth += 1,
                ")" | "]" | "}" => depth -= 1,
                _ => {}
            }
            if depth == 0 {
                break;
            }
            end += 1;
        }
        out.extend(margins_in(&t[start..end.min(t.len())]));
        i = end + 1;
    }
    out.sort();
    out.dedup();
    out
}

/// The margin lines of one assertion's body (`margin_sites`).
fn margins_in(b: &[Tok]) -> Vec<usize> {
    let txt = |k: usize| b.get(k).map_or("", |x| x.text.as_str());
    let is_ident = |s: &str| s.starts_with(|c: char| c.is_alphabetic() || c == '_');
    // where an operand ends, a following `-` or `+` is binary
    let operand_end = |k: usize| {
        let s = txt(k);
        (is_ident(s) && !NOT_CALLED.contains(&s))
            || s.starts_with(|c: char| c.is_ascii_digit())
            || [")", "]", "\"", "?"].contains(&s)
    };
    // turbofish brackets `::<..>` are no comparison
    let mut generic = vec![false; b.len()];
    for k in 0..b.len() {
        if txt(k) == "<" && k > 0 && txt(k - 1) == "::" {
            let mut d = 0;
            for m in k..b.len() {
                match txt(m) {
                    "<" => d += 1,
                    ">" => d -= 1,
                    _ => {}
                }
                generic[m] = true;
                if d == 0 {
                    break;
                }
            }
        }
    }
    // context: the innermost call, index or block bracket (0: the assertion itself); a
    // grouping `(` is transparent. segment: a run of one context between delimiters.
    let (mut stack, mut next_ctx): (Vec<(bool, usize)>, usize) = (Vec::new(), 1);
    let mut seg_of_ctx = std::collections::HashMap::from([(0usize, 0usize)]);
    let mut next_seg = 1;
    let mut seg = vec![0usize; b.len()];
    for k in 0..b.len() {
        let s = txt(k);
        let ctx = stack.iter().rev().find(|(group, _)| !group).map_or(0, |(_, id)| *id);
        let delimiter = [",", ";", "&&", "||", "|", "=>", "=", "+=", "-=", "*=", "/="].contains(&s)
            || ["if", "else", "let", "match", "return"].contains(&s);
        if delimiter {
            seg_of_ctx.insert(ctx, next_seg);
            next_seg += 1;
        }
        seg[k] = seg_of_ctx[&ctx];
        match s {
            "(" => {
                let p = if k > 0 { txt(k - 1) } else { "" };
                let macro_call = p == "!" && k > 1 && is_ident(txt(k - 2));
                let call = (is_ident(p) && !NOT_CALLED.contains(&p)) || [")", "]", ">"].contains(&p) || macro_call;
                if call {
                    stack.push((false, next_ctx));
                    seg_of_ctx.insert(next_ctx, next_seg);
                    next_ctx += 1;
                    next_seg += 1;
                } else {
                    stack.push((true, 0));
                }
            }
            "[" | "{" => {
                stack.push((false, next_ctx));
                seg_of_ctx.insert(next_ctx, next_seg);
                next_ctx += 1;
                next_seg += 1;
            }
            ")" | "]" | "}" => {
                stack.pop();
            }
            _ => {}
        }
    }
    let comparison = |k: usize| ["<", "<=", ">", ">="].contains(&txt(k)) && !generic[k];
    let compared: std::collections::HashSet<usize> = (0..b.len()).filter(|k| comparison(*k)).map(|k| seg[k]).collect();
    let mut out = Vec::new();
    for k in 0..b.len() {
        // the old line rule, read over the whole assertion: `.abs() <op> literal`, `<op> 1e-..`
        if comparison(k) {
            let lit = txt(k + 1).starts_with(|c: char| c.is_ascii_digit());
            let abs = k >= 4 && txt(k - 4) == "." && txt(k - 3) == "abs" && txt(k - 2) == "(" && txt(k - 1) == ")";
            let tiny = lit && txt(k + 1).contains("e-");
            if (abs && lit) || tiny {
                out.push(b[k].line);
            }
        }
        let Some(v) = b[k].float else { continue };
        if v == 0.0 || v == 1.0 || !compared.contains(&seg[k]) || (k > 0 && txt(k - 1) == ".") {
            continue;
        }
        // skip a unary minus on the left: `a * -0.5`
        let left = if k > 0 && txt(k - 1) == "-" && !(k > 1 && operand_end(k - 2)) {
            k.checked_sub(2)
        } else {
            k.checked_sub(1)
        };
        let left_op = left.is_some_and(|l| match txt(l) {
            "*" | "/" => true,
            "+" | "-" => l > 0 && operand_end(l - 1),
            _ => false,
        });
        let right_op = ["*", "/", "+", "-"].contains(&txt(k + 1));
        if left_op || right_op {
            out.push(b[k].line);
        }
    }
    out
}

/// Every numeric tolerance lives in src/verify/bound.rs: no tolerance constant or function
/// anywhere else in the crate (src/, tests/, examples/), and no assertion against a bare
/// tolerance literal or with a literal margin on a side of a comparison.
#[test]
fn no_tolerance_outside_bound_rs() {
    let (root, home, files) = crate_sources();
    let mut found = Vec::new();
    for f in files.iter().filter(|f| **f != home) {
        let rel = f.strip_prefix(&root).unwrap();
        for site in tolerance_sites(&std::fs::read_to_string(f).unwrap()) {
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
        // a literal factor or offset on a side of a comparison
        ["assert!(b <", " 0.9 * a, \"accurate {b} not well before sta {a}\");"].concat(),
        ["assert!(mis <= same.load && mis >", " 0.95 * same.load, \"{same:?}\");"].concat(),
        ["assert!(r[1].load >", " r[1].slew + 0.01, \"{:?}\", r[1]);"].concat(),
        ["assert!(r[2].mis.unwrap() >", " r[2].load + 0.2, \"{:?}\", r[2]);"].concat(),
        ["assert!(x >", "= y - 2.5e-3);"].concat(),
        ["assert!(a / 1.1 <", "= b);"].concat(),
        ["assert!(0.5", " * (a + b) > c);"].concat(),
        ["assert!(x <", " y * 2.0_f64);"].concat(),
        ["assert!(x <", " y * -0.5);"].concat(),
        ["debug_assert!(x >", " 1.05 * y);"].concat(),
        ["assert!(v.iter().all(|x| *x <", " 1.05 * lim));"].concat(),
        ["assert!(f(x) && (a + 0.1", ") < b);"].concat(),
        // an assertion over several lines is read whole
        ["assert!(\n    b <", " 0.9 * a,\n    \"msg\"\n);"].concat(),
        ["assert!(\n    (a - b).abs() <", " 1e-9,\n    \"msg\"\n);"].concat(),
        ["assert!(\n    (a - b).abs() <", "= 0.5,\n    \"msg\"\n);"].concat(),
    ];
    for h in &hits {
        assert_eq!(tolerance_sites(h).len(), 1, "not found: {h}: {:?}", tolerance_sites(h));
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
        // sign checks, bare literals, integers, identities
        "assert!(x > 0.0 && y < 1.0);",
        "assert!(x > -0.5 && y <= 2.5);",
        "assert!(v.len() > 2 * n + 1);",
        "assert!(x * 1.0 < y + 0.0);",
        // a literal inside a call's arguments, or in a closure that compares nothing
        "assert!(f(0.5 * x) > y);",
        "assert!(close(t.lookup(0.3 * 2.0, 0.03), 1.5));",
        "assert!(xs.iter().map(|x| 0.5 * x).collect::<Vec<_>>().len() > 1);",
        "assert!(a.0 < b.1 + c);",
        "assert_eq!(a + 0.5, b);",
        // in strings and comments
        "assert!(s.contains(\"b < 0.9 * a\"), \"x > 0.5 * y\");",
        "assert!(ok, \"{}\", r#\"b < 0.9 * a\"#);",
        "assert!(c == '\"' && x > y);",
        "// assert!(b < 0.9 * a);",
        "assert!(ok); /* b < 0.9 * a */",
        // no assertion
        "if b < 0.9 * a { return; }",
        "let y = x + 0.5 > z;",
    ];
    for m in &misses {
        assert!(tolerance_sites(m).is_empty(), "false alarm: {m}");
    }
    // each site once, on its line
    let two = ["assert!(a < 0.9", " * b);\nlet tol = 1;\nassert!(\n  c >\n  d + 0.1);"].concat();
    let sites = tolerance_sites(&two);
    assert_eq!(sites.len(), 3, "{sites:?}");
    assert!(sites[0].starts_with("1: ") && sites[1].starts_with("2: ") && sites[2].starts_with("5: "), "{sites:?}");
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
