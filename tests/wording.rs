//! The project's own words, over every committed file (`git ls-files`):
//! - a reference document is cited by its title and section, never by its file name or number:
//!   no file names a document of ../shared/seeds by the name its index gives (the scenario
//!   module finds Table I's document by its title in the index, so no path to it is written
//!   anywhere), nor by the old numbered names (the word seed and a number, three digits, an
//!   underscore and sixteen hex digits), nor by a citation that omits the title; every
//!   damaged Liberty sample cites Table I by the document's title;
//! - a limit is the specification's or the project's own: no word for any other source of it;
//! - the project did the work, not a person: no work credited to a person's manual effort and
//!   no first person plural;
//! - no path of one machine (a home, work or temporary folder) outside `.ci/run`, which
//!   installs and runs CI on the machine.
//!
//! The patterns below are split so that this file's own lines hold none of them. Planted cases
//! run the scan on invented text and on a copy of a committed sample with the old citation.
use meltcalc::scenario::CITATION;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Every committed file, by its path from the crate root. Fails when git cannot list them.
fn committed() -> Vec<String> {
    let out = Command::new("git")
        .args(["ls-files", "-z"])
        .current_dir(root())
        .output()
        .unwrap_or_else(|e| panic!("git ls-files cannot run: {e}"));
    assert!(out.status.success(), "git ls-files failed: {}", String::from_utf8_lossy(&out.stderr));
    let files: Vec<String> =
        out.stdout.split(|b| *b == 0).filter(|f| !f.is_empty()).map(|f| String::from_utf8_lossy(f).into()).collect();
    assert!(files.len() > 50, "git ls-files listed {} files", files.len());
    files
}

/// The file names the reference index (../shared/seeds/INDEX.md) gives its documents.
fn document_files() -> Vec<String> {
    let p = root().join("../shared/seeds/INDEX.md");
    let index = std::fs::read_to_string(&p)
        .unwrap_or_else(|e| panic!("cannot read {}: {e}; the clone must sit beside shared/", p.display()));
    let files: Vec<String> =
        meltcalc::scenario::indexed_documents(&index).into_iter().filter_map(|(_, file)| file).collect();
    assert!(!files.is_empty(), "{}: no `- file:` lines", p.display());
    files
}

/// Is `w` at `text[i..]` a whole word (no letter, digit or underscore on either side)?
fn whole(text: &str, i: usize, w: &str) -> bool {
    let word = |c: char| c.is_alphanumeric() || c == '_';
    !text[..i].chars().last().is_some_and(word) && !text[i + w.len()..].chars().next().is_some_and(word)
}

/// An old numbered file name: three digits, an underscore, sixteen lower-case hex digits.
fn numbered_name(l: &str) -> bool {
    let b = l.as_bytes();
    (0..b.len().saturating_sub(19)).any(|i| {
        b[i..i + 3].iter().all(u8::is_ascii_digit)
            && b[i + 3] == b'_'
            && b[i + 4..i + 20].iter().all(|c| c.is_ascii_hexdigit() && !c.is_ascii_uppercase())
            && (i == 0 || !b[i - 1].is_ascii_alphanumeric())
    })
}

/// What is wrong with one line of a committed file, each a short reason.
fn line_problems(l: &str, documents: &[String], host_paths_allowed: bool) -> Vec<String> {
    let low = l.to_lowercase();
    let mut out = Vec::new();
    // Documents by file name or number.
    for d in documents {
        if l.contains(d.as_str()) {
            out.push(format!("names a reference document by its file name {d}"));
        }
    }
    if numbered_name(l) {
        out.push("names a reference document by its old numbered file name".into());
    }
    for n in [["seed", " 0"].concat(), ["seeds/", "0"].concat()] {
        if low.contains(&n) {
            out.push(format!("names a reference document by its number ({})", n.trim()));
        }
    }
    for vague in [["the report's ", "table"].concat(), ["oxide-breakdown ", "report"].concat()] {
        if low.contains(&vague) {
            out.push(format!("cites a document without its title (\"{vague}\")"));
        }
    }
    // Words.
    let words = [["bri", "ef"].concat(), ["w", "e"].concat(), ["o", "ur"].concat()];
    for w in &words {
        if low.match_indices(w.as_str()).any(|(i, _)| whole(&low, i, w)) {
            out.push(format!("says \"{w}\""));
        }
    }
    let hand = ["ha", "nd"].concat();
    for (i, _) in low.match_indices(&hand) {
        let before = low[..i].trim_end();
        let after = &low[i + hand.len()..];
        let by = before.ends_with(" by") || before == "by";
        let joined = after.starts_with('-') || after.starts_with('_') || low[..i].ends_with('_');
        let compound =
            ["written", "made", "built", "worked", " calculation", " edit"].iter().any(|s| after.starts_with(s));
        if (by && whole(&low, i, &hand)) || (joined && !low[..i].ends_with("short")) || compound {
            out.push(format!("says a person did the work (\"{}\")", l.trim()));
        }
    }
    // Paths of one machine.
    if !host_paths_allowed {
        for p in [["/wo", "rk/"].concat(), ["/ho", "me/"].concat(), ["/ro", "ot/"].concat(), ["/Us", "ers/"].concat()]
            .iter()
            .chain(&[["/t", "mp/"].concat(), ["/t", "mp"].concat(), ["/mn", "t/"].concat()])
        {
            let hit = l.match_indices(p.as_str()).any(|(i, _)| {
                let before = l[..i].chars().last();
                let after = l[i + p.len()..].chars().next();
                !before.is_some_and(|c| c.is_alphanumeric() || "_./$}>".contains(c))
                    && (p.ends_with('/') || !after.is_some_and(|c| c.is_alphanumeric() || c == '_'))
            });
            if hit {
                out.push(format!("names a path of one machine ({p})"));
                break;
            }
        }
    }
    out
}

/// Every problem of one file's text, each naming the file and line.
fn file_problems(path: &str, text: &str, documents: &[String]) -> Vec<String> {
    let host_paths_allowed = path == ".ci/run";
    let mut out = Vec::new();
    for (k, l) in text.lines().enumerate() {
        for p in line_problems(l, documents, host_paths_allowed) {
            out.push(format!("{path}:{}: {p}", k + 1));
        }
    }
    // A damaged Liberty cites Table I by the document's title.
    if path.ends_with(".lib") && text.contains("oxide breakdown scenario") && !text.contains(CITATION) {
        out.push(format!("{path}: a damaged Liberty that does not cite {CITATION}"));
    }
    out
}

#[test]
fn committed_files_cite_by_title_and_speak_the_projects_words() {
    let documents = document_files();
    let mut found = Vec::new();
    let mut scanned = 0;
    for f in committed() {
        let Ok(bytes) = std::fs::read(root().join(&f)) else {
            panic!("{f}: committed but cannot be read");
        };
        let Ok(text) = String::from_utf8(bytes) else { continue };
        scanned += 1;
        found.extend(file_problems(&f, &text, &documents));
    }
    for p in &found {
        println!("wording: {p}");
    }
    println!("{scanned} committed text files scanned");
    assert!(found.is_empty(), "{} problems:\n{}", found.len(), found.join("\n"));
}

#[test]
fn damaged_samples_cite_table_i_by_title() {
    let samples: Vec<String> = committed()
        .into_iter()
        .filter(|f| f.starts_with("samples/") && f.contains("__obd_") && f.ends_with(".lib"))
        .collect();
    assert!(!samples.is_empty(), "no damaged sample is committed");
    for s in &samples {
        let text = std::fs::read_to_string(root().join(s)).unwrap();
        let header = &text[..text.find("*/").expect("a header comment")];
        println!("{s}: {}", header.lines().find(|l| l.contains("scenario")).unwrap_or("(no scenario line)"));
        assert!(header.contains(CITATION), "{s}: its header does not cite {CITATION}");
    }
}

// ------------------------------------------------------------- planted cases

fn flagged(line: &str) -> bool {
    !line_problems(line, &["a-document-title.txt".to_string()], false).is_empty()
}

#[test]
fn a_copy_of_a_sample_with_the_old_citation_fails() {
    let f = "samples/meltcalc_sky130_fd_sc_hd__inv_2__obd_p1_x0__tt_025C_1v80.lib";
    let text = std::fs::read_to_string(root().join(f)).unwrap();
    assert!(file_problems(f, &text, &document_files()).is_empty(), "the sample itself must pass");
    let old = ["Table I, se", "ed 000_", "2b13ba3f65ec21e9"].concat();
    let planted = text.replace(CITATION, &old);
    assert_ne!(planted, text);
    let p = file_problems(f, &planted, &document_files());
    println!("{p:?}");
    assert!(p.iter().any(|x| x.contains("old numbered file name")), "{p:?}");
    assert!(p.iter().any(|x| x.contains("does not cite")), "{p:?}");
    // The same with the document's present file name instead.
    let doc = &document_files()[0];
    let p = file_problems(f, &text.replace(CITATION, doc), &document_files());
    assert!(p.iter().any(|x| x.contains("by its file name")), "{p:?}");
}

#[test]
fn each_kind_of_wording_is_found() {
    let hits = [
        "I = K*V^p from a-document-title.txt",
        &["Table I of 000", "_2b13ba3f65ec21e9"].concat(),
        &["Table I of se", "ed 000"].concat(),
        &["../shared/se", "eds/000_x.txt"].concat(),
        &["as in the rep", "ort's Table I"].concat(),
        &["the bri", "ef's figure"].concat(),
        &["Bri", "ef: 10 % per path"].concat(),
        &["worked out by ha", "nd"].concat(),
        &["a ha", "nd-built case"].concat(),
        &["Ha", "ndwritten test library"].concat(),
        &["fn chain_ha", "nd_calc()"].concat(),
        &["the ha", "nd calculation"].concat(),
        &["cells that w", "e simulate"].concat(),
        &["O", "ur writer"].concat(),
        &["let w = \"/wo", "rk/main/target\";"].concat(),
        &["HOME=/ro", "ot/x"].concat(),
        &["folders under /t", "mp/mc-1"].concat(),
        &["nothing left in /t", "mp"].concat(),
    ];
    for h in hits {
        assert!(flagged(h), "not found: {h}");
    }
    let misses = [
        "Table I of \"A Model for Gate Oxide Breakdown in CMOS Inverters\"",
        "a faulty reader would hand it on",
        "Shorthand: `err!(301, ...)`",
        "worked out in the test",
        "the weight of a wire; ours and the kit's; tour",
        "with a fixed seed 1 and 100 samples",
        "$TMPDIR/mc-<pid>-<n>, std::env::temp_dir()",
        "target/tmp/meltcalc-work",
        "it is `<target>/tmp`, and this binary is",
        "/opt/pdk/sky130A",
    ];
    for m in misses {
        assert!(!flagged(m), "false alarm: {m}: {:?}", line_problems(m, &["a-document-title.txt".into()], false));
    }
    // `.ci/run` alone may name the machine's paths.
    let p = ["RUSTUP_HOME=/ro", "ot/.rustup"].concat();
    assert!(file_problems(".ci/run", &p, &[]).is_empty());
    assert!(!file_problems("README.md", &p, &[]).is_empty());
}
