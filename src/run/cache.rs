//! Result cache: one small text file per deck key. An entry is used only when it proves
//! whole and meant for the deck asking: it carries the key, the deck's full list of expected
//! measures and a sha256 of everything before its last line:
//!
//! ```text
//! meltcalc-cache 1
//! key <hex>
//! deck <name>            (for people reading the folder; not checked)
//! measures <m1> <m2> ...
//! <m1> <value>
//! ...
//! sha256 <hex>
//! ```
//!
//! The checksum is the last line, so a file cut anywhere (a full disk, a killed writer on a
//! file system without atomic rename) fails it, and so does an edit made outside meltcalc.

use super::Measures;
use crate::err;
use crate::error::Result;
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

const MAGIC: &str = "meltcalc-cache 1";

/// Key of a deck whose text no longer names the work folder (see `Runner::run`), under the
/// version line of the ngspice that runs it (`ngspice::Ngspice`): the same deck under another
/// version is another key, so a result is never served to a version that did not make it.
pub fn key(version: &str, deck: &str) -> String {
    let mut h = Sha256::new();
    h.update(version.as_bytes());
    h.update(b"\n");
    h.update(deck.as_bytes());
    crate::kit::models::hex(&h.finalize())
}

pub fn path(dir: &Path, key: &str) -> PathBuf {
    dir.join(format!("{key}.meas"))
}

/// What a look-up found.
#[derive(Debug, PartialEq)]
pub enum Entry {
    Hit(Measures),
    Missing,
    /// The entry exists but cannot be trusted; the reason, for the note on stderr.
    Bad(String),
}

fn checksum(body: &str) -> String {
    crate::kit::models::hex(&Sha256::digest(body.as_bytes()))
}

/// The entry of `key`, checked against the key, its checksum and the deck's measures `want`.
pub fn load(dir: &Path, key: &str, want: &[String]) -> Entry {
    match std::fs::read_to_string(path(dir, key)) {
        Ok(text) => parse(&text, key, want).map_or_else(Entry::Bad, Entry::Hit),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Entry::Missing,
        Err(e) => Entry::Bad(format!("unreadable: {e}")),
    }
}

fn parse(text: &str, key: &str, want: &[String]) -> std::result::Result<Measures, String> {
    if text.is_empty() {
        return Err("empty file".into());
    }
    // The body is every byte up to and including the newline before the checksum line.
    let Some(i) = text.trim_end_matches('\n').rfind('\n') else { return Err("no checksum line (cut short)".into()) };
    let (body, last) = text.split_at(i + 1);
    let Some(sum) = last.strip_prefix("sha256 ") else { return Err("no checksum line (cut short)".into()) };
    if sum.trim_end() != checksum(body) {
        return Err("checksum mismatch (cut short or edited)".into());
    }
    let mut lines = body.lines();
    if lines.next() != Some(MAGIC) {
        return Err("not a meltcalc cache entry of this format".into());
    }
    if lines.next().and_then(|l| l.strip_prefix("key ")) != Some(key) {
        return Err("key mismatch".into());
    }
    let _deck = lines.next();
    let listed: Vec<&str> =
        lines.next().and_then(|l| l.strip_prefix("measures")).unwrap_or("").split_whitespace().collect();
    if listed != want.iter().map(String::as_str).collect::<Vec<_>>() {
        return Err(format!("measure list [{}] is not the deck's [{}]", listed.join(" "), want.join(" ")));
    }
    let mut m = Measures::new();
    for l in lines {
        let (k, v) = l.split_once(' ').ok_or_else(|| format!("bad line `{l}`"))?;
        let v: f64 = v.parse().map_err(|_| format!("bad value in `{l}`"))?;
        if !want.iter().any(|w| w == k) || m.insert(k.to_string(), v).is_some() {
            return Err(format!("unexpected measure line `{l}`"));
        }
    }
    if let Some(w) = want.iter().find(|w| !m.contains_key(*w)) {
        return Err(format!("measure {w} missing"));
    }
    Ok(m)
}

/// The text `store` writes, exposed for tests that plant damaged entries.
pub fn entry_text(key: &str, deck: &str, want: &[String], m: &Measures) -> String {
    let deck = crate::run::sanitize(deck);
    let mut body = format!("{MAGIC}\nkey {key}\ndeck {deck}\nmeasures {}\n", want.join(" "));
    for (k, v) in m {
        // `{:e}` is Rust's shortest round-trip form: the value reads back bit for bit.
        body += &format!("{k} {v:e}\n");
    }
    let sum = checksum(&body);
    body + "sha256 " + &sum + "\n"
}

/// Written to a temporary name and renamed, so a reader never sees half a file.
pub fn store(dir: &Path, key: &str, deck: &str, want: &[String], m: &Measures) -> Result<()> {
    std::fs::create_dir_all(dir).map_err(|e| err!(305, "cache {}: {e}", dir.display()))?;
    let to = path(dir, key);
    crate::run::write_whole(&to, entry_text(key, deck, want, m)).map_err(|e| err!(305, "cache {}: {e}", to.display()))
}

/// Removes an entry found bad. Another worker may have just stored a good entry for the same
/// deck over it; losing that one costs a rerun, never a wrong value.
pub fn discard(dir: &Path, key: &str) {
    let _ = std::fs::remove_file(path(dir, key));
}
