//! Result cache: one small text file of `name value` lines per deck hash.

use super::Measures;
use crate::err;
use crate::error::Result;
use sha2::{Digest, Sha256};
use std::path::Path;

pub fn key(version: &str, deck: &str) -> String {
    let mut h = Sha256::new();
    h.update(version.as_bytes());
    h.update(b"\n");
    h.update(deck.as_bytes());
    crate::kit::models::hex(&h.finalize())
}

pub fn load(dir: &Path, key: &str) -> Option<Measures> {
    let text = std::fs::read_to_string(dir.join(format!("{key}.meas"))).ok()?;
    text.lines()
        .map(|l| {
            let (k, v) = l.split_once(' ')?;
            Some((k.to_string(), v.parse().ok()?))
        })
        .collect()
}

/// Written to a temporary name and renamed, so a reader never sees half a file.
pub fn store(dir: &Path, key: &str, m: &Measures) -> Result<()> {
    std::fs::create_dir_all(dir).map_err(|e| err!(305, "cache {}: {e}", dir.display()))?;
    let text: String = m.iter().map(|(k, v)| format!("{k} {v:e}\n")).collect();
    let tmp = crate::run::unique_tmp(dir, key);
    std::fs::write(&tmp, text).map_err(|e| err!(305, "cache {}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, dir.join(format!("{key}.meas"))).map_err(|e| err!(305, "cache: {e}"))
}
