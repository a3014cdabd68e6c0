//! tests/cases/paths.tsv: one committed path case per row.

use crate::dcalc::calc::case_item;
use crate::err;
use crate::error::Result;

/// One row of tests/cases/paths.tsv.
#[derive(Debug, Clone, PartialEq)]
pub struct PathCase {
    pub name: String,
    /// The Verilog file, relative to the manifest's folder.
    pub verilog: String,
    pub top: String,
    pub from: String,
    pub to: String,
    /// Every input but `from` at its constant.
    pub case: Vec<(String, bool)>,
    /// ns
    pub input_transition: f64,
    /// pF, on every output port
    pub load: f64,
}

/// The header line of the manifest.
pub const MANIFEST_HEADER: [&str; 8] = ["name", "verilog", "top", "from", "to", "case", "input_transition", "load"];

/// `a=0 b[2]=1` (or `-` for none) as (port, level) pairs. Error 729.
pub fn parse_case(s: &str) -> Result<Vec<(String, bool)>> {
    if s.trim() == "-" {
        return Ok(Vec::new());
    }
    s.split_whitespace()
        .map(|kv| case_item(kv).ok_or_else(|| err!(729, "case `{kv}` is not PORT=0 or PORT=1")))
        .collect()
}

/// The manifest: a header line, then one tab-separated row per case; `#` lines and blank
/// lines are skipped. Error 729 names the line.
pub fn read_manifest(text: &str) -> Result<Vec<PathCase>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty() && !l.starts_with('#'));
    match lines.next() {
        Some((_, h)) if h.split('\t').map(str::trim).eq(MANIFEST_HEADER) => {}
        _ => return Err(err!(729, "manifest: the first line must be the header {}", MANIFEST_HEADER.join(" "))),
    }
    let mut out: Vec<PathCase> = Vec::new();
    for (i, l) in lines {
        let f: Vec<&str> = l.split('\t').map(str::trim).collect();
        let at = |what: &str| err!(729, "manifest line {}: {what}", i + 1);
        if f.len() != MANIFEST_HEADER.len() {
            return Err(at(&format!("{} columns, want {}", f.len(), MANIFEST_HEADER.len())));
        }
        let num = |s: &str, what: &str| -> Result<f64> {
            match s.parse::<f64>() {
                Ok(x) if x > 0.0 && x.is_finite() => Ok(x),
                _ => Err(at(&format!("{what} `{s}` is not a positive number"))),
            }
        };
        let c = PathCase {
            name: f[0].to_string(),
            verilog: f[1].to_string(),
            top: f[2].to_string(),
            from: f[3].to_string(),
            to: f[4].to_string(),
            case: parse_case(f[5]).map_err(|e| at(&e.msg))?,
            input_transition: num(f[6], "input_transition")?,
            load: num(f[7], "load")?,
        };
        if out.iter().any(|o| o.name == c.name) {
            return Err(at(&format!("case {} twice", c.name)));
        }
        out.push(c);
    }
    Ok(out)
}
