//! Pruned model copy. Loading the whole `sky130.lib.spice` tt section costs seconds per
//! ngspice process; the cells need only a few FET subckts. The copy keeps the section's own
//! `.param` lines, inlines its parameter and global files, and keeps from models_fet.spice
//! only the subckts the cells use, and within each only the size bins (`.model <name>.<k>`
//! with lmin/lmax/wmin/wmax) that hold one of the cells' (w, l). The bins sit inside the FET
//! subckt, so ngspice copies all of them for every instance, which took most of a small deck's
//! run time. The bin ngspice picks is always kept (ranges are matched with a 1e-6 relative
//! margin, so a boundary keeps both sides), and a size with no bin is an error. tests/kit.rs
//! compares one NLDM point of inv_2 and one of fa_1 with the kit's full library: their measures
//! are bit-identical.
//! The copy is made at run time under the work folder, never in the repository. It is named
//! by its content hash and checked on every use (`store_copy`), and the runner checks it
//! against its name before any deck that names it runs or is served from the cache.

use super::cell::Subckt;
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

/// SPICE number with a scale suffix (`420000u`, `1e+06u`, `1.0u`, `0.15`).
fn spice_number(t: &str) -> Option<f64> {
    let t = t.trim().to_ascii_lowercase();
    let b = t.as_bytes();
    // The numeric prefix: digits, point, sign, and an exponent `e` followed by a digit or sign.
    let mut i = 0;
    while i < b.len() {
        let c = b[i];
        let exp = c == b'e' && b.get(i + 1).is_some_and(|n| n.is_ascii_digit() || *n == b'+' || *n == b'-');
        if !(c.is_ascii_digit() || c == b'.' || c == b'+' || c == b'-' || exp) {
            break;
        }
        i += 1;
    }
    let mult = match &t[i..] {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        _ => return None,
    };
    t[..i].parse::<f64>().ok().map(|x| x * mult)
}

/// Every FET model the cells use with the (w, l) of its instances, in netlist units.
fn sizes(cells: &[&Subckt]) -> Result<Vec<(String, f64, f64)>> {
    let mut out: Vec<(String, f64, f64)> = Vec::new();
    for c in cells {
        for d in c.devices.iter().filter(|d| d.is_mos()) {
            let get = |k: &str| {
                d.param(k)
                    .and_then(spice_number)
                    .ok_or_else(|| err!(126, "cell {} device {}: no numeric {k}", c.name, d.name))
            };
            let s = (d.model.clone(), get("w")?, get("l")?);
            if !out.contains(&s) {
                out.push(s);
            }
        }
    }
    Ok(out)
}

/// `scale` of the section's `.option scale=...` (1 without one).
fn scale(text: &str) -> f64 {
    text.lines()
        .filter(|l| l.trim_start().to_ascii_lowercase().starts_with(".option"))
        .find_map(|l| {
            l.to_ascii_lowercase().split_once("scale=").and_then(|(_, v)| spice_number(v.split_whitespace().next()?))
        })
        .unwrap_or(1.0)
}

/// A bin's range parameter (`lmin = 1.5E-7`) from its model card text.
fn range(card: &str, key: &str) -> Option<f64> {
    let lower = card.to_ascii_lowercase();
    let mut from = 0;
    while let Some(i) = lower[from..].find(key) {
        let at = from + i;
        let before = lower[..at].chars().next_back();
        if before.is_none_or(|c| !c.is_ascii_alphanumeric() && c != '_') {
            let rest = lower[at + key.len()..].trim_start();
            if let Some(v) = rest.strip_prefix('=') {
                return spice_number(v.split_whitespace().next()?);
            }
        }
        from = at + key.len();
    }
    None
}

/// Keep, in one FET subckt's text, the size bins holding one of `sizes` (w, l in metres);
/// model cards without ranges and every other line stay. Error 127 for a size with no bin.
fn keep_bins(subckt: &str, name: &str, sizes: &[(f64, f64)]) -> Result<String> {
    let inside = |x: f64, lo: f64, hi: f64| x >= lo * (1.0 - 1e-6) && x <= hi * (1.0 + 1e-6);
    let mut out = String::new();
    let mut held = vec![false; sizes.len()];
    let lines: Vec<&str> = subckt.lines().collect();
    let mut k = 0;
    while k < lines.len() {
        if !lines[k].trim_start().to_ascii_lowercase().starts_with(".model") {
            out += lines[k];
            out.push('\n');
            k += 1;
            continue;
        }
        let mut end = k + 1;
        while end < lines.len() {
            let t = lines[end].trim_start();
            if !(t.starts_with('+') || t.is_empty() || t.starts_with('*')) {
                break;
            }
            end += 1;
        }
        let card = lines[k..end].join("\n");
        let keep = match (range(&card, "lmin"), range(&card, "lmax"), range(&card, "wmin"), range(&card, "wmax")) {
            (Some(l0), Some(l1), Some(w0), Some(w1)) => {
                let mut any = false;
                for (s, (w, l)) in sizes.iter().enumerate() {
                    if inside(*l, l0, l1) && inside(*w, w0, w1) {
                        held[s] = true;
                        any = true;
                    }
                }
                any
            }
            _ => true,
        };
        if keep {
            out += &card;
            out.push('\n');
        }
        k = end;
    }
    if let Some(s) = held.iter().position(|h| !h) {
        return Err(err!(127, "device model {name}: no size bin holds w = {:e} m, l = {:e} m", sizes[s].0, sizes[s].1));
    }
    Ok(out)
}

/// Build the pruned tt text for the devices of `cells`.
pub fn pruned_text(kit: &Kit, cells: &[&Subckt]) -> Result<String> {
    let sizes = sizes(cells)?;
    let mut devices: Vec<String> = sizes.iter().map(|s| s.0.clone()).collect();
    devices.sort();
    devices.dedup();
    let lib = kit.models_lib();
    let dir = lib.parent().unwrap_or(Path::new("."));
    let text = fs::read_to_string(&lib).map_err(|e| err!(101, "nokit: {}: {e}", lib.display()))?;
    let mut out = format!(
        "* meltcalc pruned copy of {} section {MODEL_SECTION}: devices {}\n.lib {MODEL_SECTION}\n",
        lib.display(),
        devices.join(" ")
    );
    // The global file (with `.option scale`) comes before models_fet.spice in the section;
    // were it not, the sizes would find no bin (error 127), never a wrong one.
    for l in section(&text, MODEL_SECTION)? {
        let lower = l.to_ascii_lowercase();
        if lower.starts_with(".include") {
            let inc = l[8..].trim().trim_matches(['"', '\'']);
            let path = dir.join(inc);
            let read = || fs::read_to_string(&path).map_err(|e| err!(124, "{}: {e}", path.display()));
            if inline_whole(inc) {
                out += &format!("* from {inc}\n{}\n", read()?);
            } else if is_fet_models(inc) {
                out += &format!("* from {inc}, size bins of the cells' devices only\n");
                let (fets, sc) = (read()?, scale(&out));
                for d in &devices {
                    let of: Vec<(f64, f64)> =
                        sizes.iter().filter(|s| &s.0 == d).map(|s| (s.1 * sc, s.2 * sc)).collect();
                    out += &keep_bins(&subckts(&fets, std::slice::from_ref(d))?, d, &of)?;
                }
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

/// Write the pruned copy for the devices of `cells` under `dir` and return its path.
pub fn pruned_copy(kit: &Kit, cells: &[&Subckt], dir: &Path) -> Result<PathBuf> {
    store_copy(&pruned_text(kit, cells)?, dir)
}

/// Name of the copy whose text has sha256 `sum` (hex): the first 8 bytes name it, so parallel
/// writers of one text agree on the file and two texts never share one.
fn copy_name(sum: &str) -> String {
    format!("sky130_{MODEL_SECTION}_pruned_{}.lib.spice", &sum[..16])
}

/// The content hash a copy's file name claims (16 hex digits), or None for another name.
pub fn name_hash(file_name: &str) -> Option<&str> {
    let (_, h) = file_name.strip_suffix(".lib.spice")?.rsplit_once("_pruned_")?;
    (h.len() == 16 && h.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b))).then_some(h)
}

/// `<copy>.sha256`: the copy's full sha256 in `sha256sum` form, so `sha256sum -c` checks it too.
pub fn hash_file(copy: &Path) -> PathBuf {
    let mut name = copy.as_os_str().to_owned();
    name.push(".sha256");
    PathBuf::from(name)
}

fn hash_line(sum: &str, copy: &Path) -> String {
    format!("{sum}  {}\n", copy.file_name().map(|n| n.to_string_lossy()).unwrap_or_default())
}

/// Put `text` under `dir` as a content-addressed copy with its hash file beside it, and return
/// the copy's path. A copy already there is read and trusted only when its sha256 equals the
/// text's and its hash file says so: an edited or cut copy, or a missing or wrong hash file,
/// gets a one-line note on stderr and is rewritten. Both files are written to a temporary name
/// and renamed, the hash file first, so a reader (another job on the same work folder) never
/// sees half a copy; the runner checks each copy against its name before a deck uses it.
pub fn store_copy(text: &str, dir: &Path) -> Result<PathBuf> {
    let sum = hex(&Sha256::digest(text.as_bytes()));
    let path = dir.join(copy_name(&sum));
    let side = hash_file(&path);
    match fs::read(&path) {
        Ok(found) if hex(&Sha256::digest(&found)) != sum => {
            eprintln!("meltcalc: model copy {} differs from its hash (edited or cut); rebuilt", path.display());
        }
        Ok(_) if fs::read_to_string(&side).ok().as_deref() != Some(hash_line(&sum, &path).as_str()) => {
            eprintln!(
                "meltcalc: model copy {}: hash file {} missing or wrong; rebuilt",
                path.display(),
                side.display()
            );
        }
        Ok(_) => return Ok(path),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
        Err(e) => return Err(err!(125, "{}: {e}", path.display())),
    }
    fs::create_dir_all(dir).map_err(|e| err!(125, "{}: {e}", dir.display()))?;
    for (to, body) in [(&side, hash_line(&sum, &path)), (&path, text.to_string())] {
        crate::run::write_whole(to, body).map_err(|e| err!(125, "{}: {e}", to.display()))?;
    }
    Ok(path)
}

/// Whether the bytes of a copy have the hash its file name claims.
pub fn matches_name(claimed: &str, bytes: &[u8]) -> bool {
    hex(&Sha256::digest(bytes)).get(..16) == Some(claimed)
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_numbers_with_suffixes() {
        assert_eq!(spice_number("420000u"), Some(420000.0 * 1e-6));
        assert_eq!(spice_number("1e+06u"), Some(1e6 * 1e-6));
        assert_eq!(spice_number("1.0u"), Some(1e-6));
        assert_eq!(spice_number("8E-6"), Some(8e-6));
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("x"), None);
    }

    #[test]
    fn bins_kept_by_range_and_every_size_needs_one() {
        let sub = ".subckt f d g s b\nM1 d g s b m l={l}\n.model m.1 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 5.5E-7 vth0 = 0.4\n.model m.2 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7\n+ wmax = 1E-6\n.model m.3 nmos\n+ lmin = 8E-6 lmax = 2E-5 wmin = 7E-6 wmax = 1E-3\n.ends\n";
        let k = keep_bins(sub, "f", &[(4.2e-7, 1.5e-7)]).unwrap();
        assert!(k.contains("m.1") && !k.contains("m.2") && !k.contains("m.3") && k.contains("vth0"));
        // On a boundary both neighbours stay.
        let k = keep_bins(sub, "f", &[(5.5e-7, 1.5e-7)]).unwrap();
        assert!(k.contains("m.1") && k.contains("m.2") && !k.contains("m.3"));
        assert_eq!(keep_bins(sub, "f", &[(3e-7, 1.5e-7)]).unwrap_err().code, 127);
    }

    #[test]
    fn copy_names_carry_their_hash() {
        let sum = hex(&Sha256::digest(b"x"));
        let name = copy_name(&sum);
        assert_eq!(name_hash(&name), Some(&sum[..16]));
        assert!(matches_name(&sum[..16], b"x") && !matches_name(&sum[..16], b"y"));
        for other in
            ["sky130_tt_pruned_0123.lib.spice", "sky130.lib.spice", "sky130_tt_pruned_0123456789ABCDEF.lib.spice"]
        {
            assert_eq!(name_hash(other), None, "{other}");
        }
    }
}
