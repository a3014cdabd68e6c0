//! The scenario table: parsed from Table I of "A Model for Gate Oxide Breakdown in CMOS
//! Inverters" (found by its title in the reference index), equal to the committed file, and the
//! sign convention of the B-source current.
use meltcalc::scenario::{self, Stress};
use meltcalc::verify::bound::BSOURCE_ZERO;

/// The reference documents sit in ../shared/seeds beside the repository (MELTCALC_SEEDS
/// overrides).
fn seeds() -> std::path::PathBuf {
    std::env::var_os("MELTCALC_SEEDS")
        .map(std::path::PathBuf::from)
        .unwrap_or_else(|| std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../shared/seeds"))
}

fn document() -> String {
    scenario::read_document(&seeds()).unwrap_or_else(|e| panic!("{e}"))
}

#[test]
fn committed_table_equals_the_documents_table() {
    let parsed = scenario::parse_table(&document()).unwrap();
    assert_eq!(scenario::to_tsv(&parsed), scenario::COMMITTED);
    assert_eq!(parsed, scenario::table());
    // The committed file cites the table by the document's title.
    assert!(scenario::COMMITTED.lines().next().unwrap().starts_with(&format!("# {}", scenario::CITATION)));
}

#[test]
fn the_index_gives_the_documents_file_by_its_title() {
    let index = std::fs::read_to_string(seeds().join("INDEX.md")).unwrap();
    let file = scenario::indexed_file(&index, scenario::TITLE).unwrap();
    println!("{} -> {file}", scenario::TITLE);
    assert!(seeds().join(&file).is_file());
    // Planted: a title the index lacks, a section without its file line, a name outside the folder.
    assert_eq!(scenario::indexed_file(&index, "A Model for Something Else").unwrap_err().code, 207);
    let no_file: String = index.lines().filter(|l| !l.contains("- file:")).collect::<Vec<_>>().join("\n");
    assert_eq!(scenario::indexed_file(&no_file, scenario::TITLE).unwrap_err().code, 208);
    let away = index.replace(&format!("- file: {file}"), "- file: ../spec/items.tsv");
    assert_eq!(scenario::indexed_file(&away, scenario::TITLE).unwrap_err().code, 208);
    let missing = std::env::temp_dir().join(format!("meltcalc-no-seeds-{}", std::process::id()));
    assert_eq!(scenario::read_document(&missing).unwrap_err().code, 209);
}

#[test]
fn six_levels_and_the_hard_level_linear_term() {
    let t = scenario::table();
    let names: Vec<&str> = t.iter().map(|s| s.level.as_str()).collect();
    assert_eq!(names, ["P1", "P2", "P3", "N1", "N2", "N3"]);
    assert_eq!(t.iter().filter(|s| s.stress == Stress::Positive).count(), 3);
    let lin: Vec<_> = t.iter().filter_map(|s| s.g_lin.map(|g| (s.level.clone(), g))).collect();
    assert_eq!(lin, [("P3".to_string(), 2.8e-5)]);
    // P1 as Table I gives it: output high K = 1.2e-6, p = 5; output low K = 1.2e-5, p = 5
    let p1 = &t[0];
    assert_eq!((p1.oh.k, p1.oh.p, p1.ol.k, p1.ol.p), (1.2e-6, 5.0, 1.2e-5, 5.0));
    // Each value typed here stands in the document's table row as written there.
    let doc = document();
    let row = doc.lines().find(|l| l.contains("Increasing +V stress")).expect("Table I's first row");
    for typed in ["$1.2 \\cdot 10^{-6}$\t5", "$1.2 \\cdot 10^{-5}$\t5"] {
        assert!(row.contains(typed), "Table I's first row lacks {typed}: {row}");
    }
    assert!(doc.lines().any(|l| l.starts_with("$2.8 \\cdot 10^{-5}$")), "Table I's linear term");
}

#[test]
fn current_is_continuous_and_signed() {
    for s in scenario::table() {
        assert_eq!(s.current(0.0), 0.0);
        assert!(s.current(1e-3) > 0.0 && s.current(-1e-3) < 0.0, "{}", s.level);
        for v in [1e-9, -1e-9] {
            let f = BSOURCE_ZERO.figure(format!("scenario.{}.zero", s.level), s.current(v), 0.0, format!("I({v} V)"));
            assert!(f.met(), "{}", f.line());
        }
        // V >= 0 uses the output-low pair, V < 0 the output-high pair
        let g = s.g_lin.unwrap_or(0.0);
        assert_eq!(s.current(1.0), s.ol.k + g);
        assert_eq!(s.current(-1.0), -s.oh.k - g);
    }
}

#[test]
fn bsource_line_parenthesises_the_ternary() {
    let p3 = scenario::by_level("P3").unwrap();
    let b = p3.bsource("Bobd_x0", "A", "Y");
    println!("{b}");
    assert!(b.starts_with("Bobd_x0 A Y I={((V(A,Y) >= 0 ?"));
    assert!(b.contains(") + 2.8e-5*V(A,Y))}"));
    assert_eq!(scenario::by_level("Q9").unwrap_err().code, 206);
}

#[test]
fn malformed_table_is_an_error() {
    assert_eq!(scenario::parse_table("no table here").unwrap_err().code, 201);
    let cut: String = document().lines().filter(|l| !l.starts_with("$2.8")).collect::<Vec<_>>().join("\n");
    assert_eq!(scenario::parse_table(&cut).unwrap_err().code, 204);
}
