//! Pruned model copy. Loading the whole `sky130.lib.spice` tt section costs seconds per
//! ngspice process; the cells need only a few FET subckts. We copy the section's own
//! `.param` lines, inline its parameter and global files, and keep from models_fet.spice
//! only the subckts named. A test proves the copy gives bit-identical measures.
//! The copy is made at run time under the work folder, never in the repository.

use super::{Kit, MODEL_SECTION};
use crate::err;
use crate::error::Result;
use sha2::{Digest, Sha256};
use std::fs;
use std::path::{Path, PathBuf};

/// Files of the section that are inlined whole (parameters, globals such as scale).
fn inline_whole(inc: &str) -> bool {
    inc.contains("/parameters_") || inc.ends_with("models_global.spice")
}

fn is_fet_models(inc: &str) -> bool {
    inc.ends_with("continuous/models_fet.spice")
}

/// Text of `.lib <section>` .. `.endl` from the combined library.
fn section(lib_text: &str, name: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    let mut inside = false;
    for l in lib_text.lines() {
        let t = l.trim();
        let lower = t.to_ascii_lowercase();
        if !inside && lower.starts_with(".lib ") && t[5..].trim() == name {
            inside = true;
        } else if inside && lower.starts_with(".endl") {
            return Ok(out);
        } else if inside {
            out.push(t.to_string());
        }
    }
    Err(err!(121, "model section '{name}' not found in the combined library"))
}

/// The `.subckt NAME ... .ends NAME` blocks of `text` for the wanted names.
fn subckts(text: &str, wanted: &[String]) -> Result<String> {
    let mut out = String::new();
    for w in wanted {
        let start = text
            .lines()
            .position(|l| {
                let mut t = l.split_whitespace();
                t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && t.next() == Some(w)
            })
            .ok_or_else(|| err!(122, "device model {w} not found in models_fet.spice"))?;
        let mut found = false;
        for l in text.lines().skip(start) {
            out += l;
            out.push('\n');
            let mut t = l.split_whitespace();
            if t.next().is_some_and(|k| k.eq_ignore_ascii_case(".ends")) {
                found = true;
                break;
            }
        }
        if !found {
            return Err(err!(123, "device model {w}: no .ends"));
        }
    }
    Ok(out)
}

/// Build the pruned tt text for the given device models.
pub fn pruned_text(kit: &Kit, devices: &[String]) -> Result<String> {
    let lib = kit.models_lib();
    let dir = lib.parent().unwrap_or(Path::new("."));
    let text = fs::read_to_string(&lib).map_err(|e| err!(101, "nokit: {}: {e}", lib.display()))?;
    let mut out = format!(
        "* meltcalc pruned copy of {} section {MODEL_SECTION}: devices {}\n.lib {MODEL_SECTION}\n",
        lib.display(),
        devices.join(" ")
    );
    for l in section(&text, MODEL_SECTION)? {
        let lower = l.to_ascii_lowercase();
        if lower.starts_with(".include") {
            let inc = l[8..].trim().trim_matches(['"', '\'']);
            let path = dir.join(inc);
            let read = || fs::read_to_string(&path).map_err(|e| err!(124, "{}: {e}", path.display()));
            if inline_whole(inc) {
                out += &format!("* from {inc}\n{}\n", read()?);
            } else if is_fet_models(inc) {
                out += &format!("* from {inc}\n{}", subckts(&read()?, devices)?);
            }
            // other includes (bjt, diodes, resistors, capacitors, legacy corners) are not used by the cells
        } else if !l.is_empty() && !l.starts_with('*') {
            out += &l;
            out.push('\n');
        }
    }
    out += &format!(".endl {MODEL_SECTION}\n");
    Ok(out)
}

/// Write the pruned copy under `dir` (content-addressed, so parallel writers agree) and return its path.
pub fn pruned_copy(kit: &Kit, devices: &[String], dir: &Path) -> Result<PathBuf> {
    let text = pruned_text(kit, devices)?;
    let hash = Sha256::digest(text.as_bytes());
    let name = format!("sky130_{MODEL_SECTION}_pruned_{}.lib.spice", hex(&hash[..8]));
    let path = dir.join(name);
    if !path.exists() {
        fs::create_dir_all(dir).map_err(|e| err!(125, "{}: {e}", dir.display()))?;
        let tmp = crate::run::unique_tmp(dir, &hex(&hash[..8]));
        fs::write(&tmp, &text).map_err(|e| err!(125, "{}: {e}", tmp.display()))?;
        fs::rename(&tmp, &path).map_err(|e| err!(125, "{}: {e}", path.display()))?;
    }
    Ok(path)
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}
