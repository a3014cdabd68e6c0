//! The specification's checklist: every id of ../shared/spec/items.tsv (the specification's
//! deliverables) is in exactly one place, a row of UNMET.md (not built, or its figure not met) or a row of PROOF.md
//! (the tests that show it built and met). Fails when an id is in neither or both, when either
//! file names an id the specification does not have, when PROOF.md names a test that does not exist (a
//! `#[test]` fn of that name in that file) or a report that does not name the id, and when
//! items.tsv cannot be read. Gate cases run the checker on small invented inputs. No ngspice.
mod common;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The specification's deliverables, as the clone beside shared/ sees them.
fn read_items(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| {
        format!("cannot read {}: {e}; the clone must sit beside shared/ (../shared/spec/items.tsv)", path.display())
    })
}

/// (id, item) of items.tsv: a header `id<TAB>item`, then one deliverable a row.
fn items(tsv: &str) -> Result<Vec<(String, String)>, String> {
    let mut lines = tsv.lines().filter(|l| !l.trim().is_empty());
    match lines.next() {
        Some(h) if h.split('\t').next() == Some("id") => {}
        h => return Err(format!("items.tsv: no `id<TAB>item` header (first line {h:?})")),
    }
    let mut out = Vec::new();
    for l in lines {
        match l.split_once('\t') {
            Some((id, item)) if !id.trim().is_empty() && !item.trim().is_empty() => {
                out.push((id.trim().to_string(), item.trim().to_string()))
            }
            _ => return Err(format!("items.tsv: row without an id and an item: {l:?}")),
        }
    }
    if out.is_empty() {
        return Err("items.tsv: no deliverables".into());
    }
    Ok(out)
}

/// Cells of each row of the markdown table whose header starts `| id |`.
fn table_rows(md: &str) -> Vec<Vec<String>> {
    let mut rows = Vec::new();
    let mut inside = false;
    for l in md.lines() {
        let l = l.trim();
        if !l.starts_with('|') {
            inside = false;
            continue;
        }
        let cells: Vec<String> = l.trim_matches('|').split('|').map(|c| c.trim().to_string()).collect();
        if cells.first().is_some_and(|c| c == "id") {
            inside = true;
        } else if inside && !cells.iter().all(|c| c.chars().all(|ch| ch == '-' || ch == ':')) {
            rows.push(cells);
        }
    }
    rows
}

/// The backticked spans of a cell: `tests/kit.rs::unknown_kit_is_nokit`, `reports/ci.md`.
fn spans(cell: &str) -> Vec<String> {
    cell.split('`').skip(1).step_by(2).map(|s| s.trim().to_string()).filter(|s| !s.is_empty()).collect()
}

/// Names of the `#[test]` fns in a Rust source (line comments dropped; other attributes and doc
/// comments may sit between the attribute and the fn).
fn test_fns(src: &str) -> Vec<String> {
    let code: String = src.lines().map(|l| l.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n");
    let mut out = Vec::new();
    for (i, _) in code.match_indices("#[test]") {
        let rest = &code[i + "#[test]".len()..];
        let head = &rest[..rest.find('{').unwrap_or(rest.len())];
        if let Some(k) = head.find("fn ") {
            let name: String =
                head[k + 3..].trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
            if !name.is_empty() {
                out.push(name);
            }
        }
    }
    out
}

/// Everything wrong with the checklist, each message naming its id. `read` gives a file of the
/// crate by its path from the crate root (None when it does not exist).
fn problems(items_tsv: &str, unmet: &str, proof: &str, read: &dyn Fn(&str) -> Option<String>) -> Vec<String> {
    let items = match items(items_tsv) {
        Ok(i) => i,
        Err(e) => return vec![e],
    };
    let known = |id: &str| items.iter().any(|(i, _)| i == id);
    let mut out = Vec::new();
    let mut placed: Vec<(String, &str)> = Vec::new();
    for (file, md, columns) in [("UNMET.md", unmet, 4), ("PROOF.md", proof, 4)] {
        for row in table_rows(md) {
            let id = row[0].trim_matches('`').to_string();
            if !known(&id) {
                out.push(format!("{id}: {file} names an id that items.tsv does not have"));
            }
            if row.len() != columns || row.iter().any(|c| c.is_empty()) {
                out.push(format!("{id}: {file} row needs {columns} non-empty cells: {row:?}"));
            }
            if placed.iter().any(|(p, f)| *p == id && *f == file) {
                out.push(format!("{id}: listed twice in {file}"));
            }
            // A deliverable not built or not met stands on the list without a figure to excuse:
            // every figure a test prints is a gate there (tests/common::check).
            if file == "UNMET.md" && row.get(1).is_some_and(|c| c != "—") {
                out.push(format!(
                    "{id}: UNMET.md names a figure ({}); no figure of the specification is excused",
                    row[1]
                ));
            }
            placed.push((id.clone(), file));
            if file == "PROOF.md" && row.len() == columns {
                out.extend(proof_refs(&id, &row[2], read));
            }
        }
    }
    for (id, _) in &items {
        let unmet = placed.iter().any(|(p, f)| p == id && *f == "UNMET.md");
        let proof = placed.iter().any(|(p, f)| p == id && *f == "PROOF.md");
        match (unmet, proof) {
            (false, false) => out.push(format!("{id}: in neither UNMET.md nor PROOF.md")),
            (true, true) => out.push(format!("{id}: in both UNMET.md and PROOF.md")),
            _ => {}
        }
    }
    out
}

/// The tests cell of a PROOF.md row: each `file::test_fn` must be a `#[test]` fn of that name in
/// that file (tests/ or src/); an entry without `::` is a committed report under reports/ that
/// names the id (for what no test can show, such as CI time).
fn proof_refs(id: &str, cell: &str, read: &dyn Fn(&str) -> Option<String>) -> Vec<String> {
    let refs = spans(cell);
    if refs.is_empty() {
        return vec![format!("{id}: PROOF.md names no test")];
    }
    let mut out = Vec::new();
    for r in refs {
        match r.split_once("::") {
            Some((file, name)) => {
                if !(file.starts_with("tests/") || file.starts_with("src/")) || !file.ends_with(".rs") {
                    out.push(format!("{id}: {r}: a test lives in tests/<file>.rs or src/.../<file>.rs"));
                    continue;
                }
                match read(file) {
                    None => out.push(format!("{id}: {r}: no file {file}")),
                    Some(src) if !test_fns(&src).iter().any(|f| f == name) => {
                        out.push(format!("{id}: {r}: no #[test] fn {name} in {file}"))
                    }
                    Some(_) => {}
                }
            }
            None => match read(&r) {
                _ if !r.starts_with("reports/") => out.push(format!("{id}: {r}: evidence is a report under reports/")),
                None => out.push(format!("{id}: {r}: no such report")),
                Some(text) if !text.contains(id) => out.push(format!("{id}: {r}: the report does not name {id}")),
                Some(_) => {}
            },
        }
    }
    out
}

fn crate_file(p: &str) -> Option<String> {
    std::fs::read_to_string(root().join(p)).ok()
}

#[test]
fn every_id_of_the_specification_is_in_exactly_one_place() {
    let path = root().join("../shared/spec/items.tsv");
    let tsv = read_items(&path).unwrap_or_else(|e| panic!("{e}"));
    let unmet = std::fs::read_to_string(root().join("UNMET.md")).expect("UNMET.md");
    let proof = std::fs::read_to_string(root().join("PROOF.md")).expect("PROOF.md");
    for (id, item) in items(&tsv).unwrap() {
        let place = |md: &str| table_rows(md).iter().any(|r| r[0] == id);
        let at = match (place(&unmet), place(&proof)) {
            (true, false) => "UNMET.md",
            (false, true) => "PROOF.md",
            (true, true) => "both",
            (false, false) => "neither",
        };
        println!("{id:>4} {at:<9} {}", item.chars().take(90).collect::<String>());
    }
    let p = problems(&tsv, &unmet, &proof, &crate_file);
    for x in &p {
        println!("checklist: {x}");
    }
    assert!(p.is_empty(), "the specification's checklist is out of step:\n{}", p.join("\n"));
}

#[test]
fn an_unreadable_items_file_says_where_it_must_be() {
    let e = read_items(&root().join("no/such/shared/spec/items.tsv")).unwrap_err();
    println!("{e}");
    assert!(e.contains("the clone must sit beside shared/"), "{e}");
    assert!(!problems("", "", "", &|_| None).is_empty());
    assert!(problems("id\titem\nB1\n", "", "", &|_| None)[0].contains("B1"));
}

/// P15: test inputs are files the project wrote (tests/cases/) or took from elsewhere
/// (tests/fixtures/);
/// nothing else but test sources lies under tests/.
#[test]
fn test_inputs_live_in_cases_or_fixtures() {
    let tests = root().join("tests");
    let files = common::files_under(&tests, None);
    let stray: Vec<_> = files
        .iter()
        .map(|f| f.strip_prefix(&tests).unwrap())
        .filter(|f| !(f.starts_with("cases") || f.starts_with("fixtures")))
        .filter(|f| f.extension().is_none_or(|x| x != "rs"))
        .collect();
    println!("{} files under tests/, {} outside cases/ and fixtures/ that are not sources", files.len(), stray.len());
    assert!(
        stray.is_empty(),
        "test inputs belong in tests/cases/ (ours) or tests/fixtures/ (from elsewhere): {stray:?}"
    );
}

// ------------------------------------------------------------- gate cases on invented inputs

const ITEMS: &str = "id\titem\nA1\tone thing\nA2\tanother thing\nA3\tCI time\n";
const UNMET: &str = "# unmet\n\n| id | figure | bound | measured |\n|---|---|---|---|\n| A1 | — | 1 % | not built |\n";
const PROOF: &str = "| id | item | tests | figure |\n|---|---|---|---|\n\
                     | A2 | another | `tests/x.rs::shows_a2`, `src/m/y.rs::unit_a2` | 1 %: 0.5 % |\n\
                     | A3 | CI time | `reports/ci.md` | 60 min: 30 min |\n";

fn invented(p: &str) -> Option<String> {
    match p {
        "tests/x.rs" => Some("fn helper() {}\n#[test]\n/// doc\n#[ignore]\nfn shows_a2() {\n}\n".into()),
        "src/m/y.rs" => Some("#[cfg(test)]\nmod tests {\n    #[test]\n    fn unit_a2() {}\n}\n".into()),
        "reports/ci.md" => Some("# CI time (A3)\n".into()),
        "reports/other.md" => Some("# nothing here\n".into()),
        _ => None,
    }
}

/// The problems of one invented case, which must name `id` and say `what`.
fn fails(unmet: &str, proof: &str, id: &str, what: &str) {
    let p = problems(ITEMS, unmet, proof, &invented);
    println!("{id}/{what}: {p:?}");
    assert!(p.iter().any(|x| x.starts_with(&format!("{id}:")) && x.contains(what)), "{id} {what}: {p:?}");
}

#[test]
fn the_invented_checklist_passes() {
    let p = problems(ITEMS, UNMET, PROOF, &invented);
    assert!(p.is_empty(), "{p:?}");
    assert_eq!(test_fns(&invented("tests/x.rs").unwrap()), ["shows_a2"]);
}

#[test]
fn an_id_in_neither_file_fails() {
    let proof = PROOF.replace("| A3 | CI time | `reports/ci.md` | 60 min: 30 min |\n", "");
    fails(UNMET, &proof, "A3", "in neither");
}

#[test]
fn an_id_in_both_files_fails() {
    fails(&format!("{UNMET}| A2 | — | 1 % | not built |\n"), PROOF, "A2", "in both");
}

#[test]
fn an_id_twice_in_one_file_fails() {
    fails(&format!("{UNMET}| A1 | — | 1 % | not built |\n"), PROOF, "A1", "twice");
}

#[test]
fn an_unknown_id_fails_in_either_file() {
    fails(&format!("{UNMET}| Z9 | — | 1 % | not built |\n"), PROOF, "Z9", "does not have");
    fails(&UNMET.replace("| A1 | — |", "| A1 | `unseen.inv_2.cell_fall` |"), PROOF, "A1", "names a figure");
    fails(UNMET, &format!("{PROOF}| Z8 | x | `tests/x.rs::shows_a2` | 1 % |\n"), "Z8", "does not have");
}

#[test]
fn a_test_that_does_not_exist_fails() {
    fails(UNMET, &PROOF.replace("shows_a2", "no_such_test"), "A2", "no #[test] fn no_such_test in tests/x.rs");
    fails(UNMET, &PROOF.replace("shows_a2", "helper"), "A2", "no #[test] fn helper");
    fails(UNMET, &PROOF.replace("unit_a2", "unit_a3"), "A2", "no #[test] fn unit_a3 in src/m/y.rs");
    fails(UNMET, &PROOF.replace("tests/x.rs", "tests/gone.rs"), "A2", "no file tests/gone.rs");
    fails(UNMET, &PROOF.replace("`tests/x.rs::shows_a2`, `src/m/y.rs::unit_a2`", "none"), "A2", "names no test");
}

#[test]
fn evidence_must_be_a_report_that_names_the_id() {
    fails(UNMET, &PROOF.replace("reports/ci.md", "reports/other.md"), "A3", "does not name A3");
    fails(UNMET, &PROOF.replace("reports/ci.md", "reports/gone.md"), "A3", "no such report");
    fails(UNMET, &PROOF.replace("reports/ci.md", "notes/ci.md"), "A3", "under reports/");
}

#[test]
fn a_short_row_fails() {
    fails(&UNMET.replace("| A1 | — | 1 % | not built |", "| A1 | — | 1 % |"), PROOF, "A1", "4 non-empty cells");
}
