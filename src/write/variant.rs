//! Files of one characterised variant: its Liberty and a short text report.

use crate::characterize::{Characterized, NotTimable, Variant, library_name};
use crate::deck::Terminal;
use crate::err;
use crate::error::Result;
use crate::kit::CORNER;
use crate::write::liberty::{check_library, write_library};
use std::path::{Path, PathBuf};

pub const DISCLAIMER: &str =
    "Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.";

/// Header notes: where the numbers came from, and what the scenario is and is not.
pub fn notes(cell: &str, v: &Variant, ngspice: &str) -> Vec<String> {
    let mut n = vec![
        format!("{cell} characterised by meltcalc {} with {ngspice}", env!("CARGO_PKG_VERSION")),
        format!("corner {CORNER}: sky130A tt models; grid, thresholds and units from the kit's tt Liberty"),
        "every table and capacitance value is from meltcalc's own ngspice runs".into(),
    ];
    match &v.scenario {
        None => n.push("fresh cell (no oxide breakdown)".into()),
        Some(s) => {
            let to = match v.terminal {
                Terminal::Drain => "its output-side channel terminal (drain)",
                Terminal::Source => "its other channel terminal (source)",
            };
            n.push(format!(
                "oxide breakdown scenario {} ({}): I = K*V(g,d)^p from the gate of {} to {to}",
                s.level,
                crate::scenario::CITATION,
                v.device
            ));
            n.push(format!(
                "V(g,d) >= 0: K = {:e} A/V^p, p = {}; V(g,d) < 0: K = {:e}, p = {}{}",
                s.ol.k,
                s.ol.p,
                s.oh.k,
                s.oh.p,
                s.g_lin.map(|g| format!("; plus {g:e} A/V linear")).unwrap_or_default()
            ));
        }
    }
    n.push(DISCLAIMER.into());
    n
}

pub fn report(c: &Characterized, notes: &[String]) -> String {
    let mut r = format!("# {}\n\n", c.library.name);
    for l in notes {
        r += &format!("- {l}\n");
    }
    r += "\n| pin | rise_capacitance (pF) | fall_capacitance (pF) |\n|---|---|---|\n";
    for (p, cap) in &c.pin_caps {
        r += &format!("| {p} | {:.6} | {:.6} |\n", cap.rise_capacitance, cap.fall_capacitance);
    }
    r += "\n| arc | when | sense | VOH (V) | VOL (V) | VIL (V) | VIH (V) | NML (V) | NMH (V) | rise_capacitance (pF) | \
          fall_capacitance (pF) |\n";
    r += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    let v = |x: Option<f64>| x.map_or_else(|| "none".to_string(), |x| format!("{x:.4}"));
    for (a, t) in c.arcs.iter().zip(&c.transfers) {
        let s = &a.state;
        r += &format!(
            "| {} -> {} | {} | {} | {:.4} | {:.4} | {} | {} | {} | {} | {:.6} | {:.6} |\n",
            s.related_pin,
            s.pin,
            s.when().unwrap_or_else(|| "-".into()),
            s.sense.liberty(),
            a.dc.voh,
            a.dc.vol,
            v(t.vil),
            v(t.vih),
            v(t.nml),
            v(t.nmh),
            a.cap.rise_capacitance,
            a.cap.fall_capacitance
        );
    }
    r += "\nThe Liberty's input_voltage and output_voltage groups hold, per pin, the worst of its arc states \
          (an input the lowest VIL and highest VIH, an output the highest VOL and lowest VOH); dc.md has every \
          state's curve.\n";
    r
}

/// Write `<out>/<library>.lib` and `<out>/<library>.md`; returns the Liberty path.
pub fn write(out: &Path, c: &Characterized, v: &Variant, ngspice: &str) -> Result<PathBuf> {
    check_library(&c.library)?;
    std::fs::create_dir_all(out).map_err(|e| err!(602, "{}: {e}", out.display()))?;
    let n = notes(&c.cell().name, v, ngspice);
    let lib = out.join(format!("{}.lib", c.library.name));
    std::fs::write(&lib, write_library(&c.library, &n)).map_err(|e| err!(602, "{}: {e}", lib.display()))?;
    let md = out.join(format!("{}.md", c.library.name));
    std::fs::write(&md, report(c, &n)).map_err(|e| err!(602, "{}: {e}", md.display()))?;
    Ok(lib)
}

/// The report of a variant that is not timable: per arc state its DC levels and the thresholds
/// its output does not cross.
pub fn not_timable_report(n: &NotTimable, notes: &[String]) -> String {
    let mut r = format!("# {} (not timable: no Liberty written)\n\n", library_name(&n.cell));
    for l in notes {
        r += &format!("- {l}\n");
    }
    r += "\nNLDM tables are measured where the output crosses the library's thresholds; a state whose \
          DC output levels do not cross one has no such table, so no Liberty is written (a cell with a \
          missing arc would drop paths in STA silently) and nothing is defaulted.\n\n";
    r += "| arc | when | sense | VOH (V) | VOL (V) | thresholds not crossed |\n|---|---|---|---|---|---|\n";
    for s in &n.swings {
        let st = &s.state;
        let m: Vec<String> = s.misses.iter().map(|m| m.describe()).collect();
        r += &format!(
            "| {} -> {} | {} | {} | {:.4} | {:.4} | {} |\n",
            st.related_pin,
            st.pin,
            st.when().unwrap_or_else(|| "-".into()),
            st.sense.liberty(),
            s.dc.voh,
            s.dc.vol,
            if m.is_empty() { "none".into() } else { m.join("; ") }
        );
    }
    r
}

/// Write `<out>/<library>.md` for a variant that is not timable; returns its path.
pub fn write_not_timable(out: &Path, n: &NotTimable, v: &Variant, ngspice: &str) -> Result<PathBuf> {
    write_status_report(out, &n.cell, v, ngspice, "not timable", |notes| not_timable_report(n, notes))
}

/// Write `<out>/<library of cell>.md` and no Liberty: the variant's notes with `status` in
/// their first line, the report `body` makes of them; returns its path. Every report of a
/// variant the job does not write goes this way.
fn write_status_report(
    out: &Path,
    cell: &str,
    v: &Variant,
    ngspice: &str,
    status: &str,
    body: impl FnOnce(&[String]) -> String,
) -> Result<PathBuf> {
    std::fs::create_dir_all(out).map_err(|e| err!(602, "{}: {e}", out.display()))?;
    let md = out.join(format!("{}.md", library_name(cell)));
    let mut notes = notes(cell, v, ngspice);
    notes[0] = format!("{cell} simulated by meltcalc {} with {ngspice}: {status}", env!("CARGO_PKG_VERSION"));
    std::fs::write(&md, body(&notes)).map_err(|e| err!(602, "{}: {e}", md.display()))?;
    Ok(md)
}

/// The report of a variant that is timable as a cell but misses the path bound as the middle
/// stage of a path (`characterize::in_path`): every point timed, with the DC current its input
/// pin draws from its driver.
pub fn not_in_path_report(cell: &str, ip: &crate::characterize::in_path::InPath, notes: &[String]) -> String {
    use crate::characterize::in_path::{DRIVER, LOADS_PF, SLEWS_NS};
    let mut r = format!("# {} (not timable in a path: no Liberty written)\n\n", library_name(cell));
    for l in notes {
        r += &format!("- {l}\n");
    }
    r += &format!(
        "\nIts NLDM tables were measured with an ideal source on the input and a capacitor on the output. As the \
         middle stage of a path, a fresh {DRIVER} driving it and another loading it, input transitions {SLEWS_NS:?} ns \
         and loads {LOADS_PF:?} pF on the path's end, the delay calculator (with the driver's and these tables) misses \
         ngspice of the same three stages by more than the path bound (P2, 10 %) at one point at least, so no Liberty \
         is written: an output short of a rail drives the next cell with less than the full swing its table was \
         made with (a variant whose breakdown source has a terminal on an input pin is refused before this check, \
         as its driver supplies the source's DC current). {}\n\n",
        ip.describe()
    );
    r += "| arc | input transition (ns) | load (pF) | input edge | calc (ns) | ngspice (ns) | error | pin current, input low (uA) | pin current, input high (uA) |\n|---|---|---|---|---|---|---|---|---|\n";
    for p in &ip.points {
        r += &format!(
            "| {} | {} | {} | {} | {:.5} | {:.5} | {:+.2} % | {:.1} | {:.1} |\n",
            p.arc,
            p.slew,
            p.load,
            if p.input_rises { "rise" } else { "fall" },
            p.calc,
            p.spice,
            p.error_pct(),
            1e6 * p.i_low,
            1e6 * p.i_high
        );
    }
    r
}

/// The report of a variant timable as a cell whose breakdown source has a terminal on an input
/// pin (`characterize::in_path::pin_drawn`): why no Liberty is written, then what its tables
/// gave (pin capacitances, per arc state its DC levels and noise margins) as for a written one.
pub fn pin_drawn_report(c: &Characterized, pd: &crate::characterize::in_path::PinDrawn, notes: &[String]) -> String {
    let body = report(c, notes);
    let rest = body.split_once("\n\n").map(|(_, r)| r).unwrap_or_default();
    let (list, tables) = rest.split_once("\n\n").unwrap_or((rest, ""));
    // No Liberty: the closing note on its voltage groups gives way to where the curves are.
    let tables = tables.split("\nThe Liberty's").next().unwrap_or_default();
    format!(
        "# {} (not timable in a path: no Liberty written)\n\n{list}\n\n{}. Its NLDM tables were measured with an \
         ideal source on the input, which supplies that current whatever it is; a gate-level driver supplies it at \
         a cost that depends on its strength and on how many such pins it drives, and shifts every delay through \
         it. What the tables gave:\n\n{tables}\ndc.md has every state's DC transfer curve.\n",
        c.library.name,
        upper_first(&pd.reason())
    )
}

fn upper_first(s: &str) -> String {
    let mut c = s.chars();
    c.next().map(|f| f.to_uppercase().chain(c).collect()).unwrap_or_default()
}

/// Write `<out>/<library>.md` (no Liberty) for a variant refused for path use by its topology;
/// returns its path.
pub fn write_pin_drawn(
    out: &Path,
    c: &Characterized,
    pd: &crate::characterize::in_path::PinDrawn,
    v: &Variant,
    ngspice: &str,
) -> Result<PathBuf> {
    write_status_report(out, &c.cell().name, v, ngspice, "not timable in a path", |n| pin_drawn_report(c, pd, n))
}

/// Write `<out>/<library>.md` for a variant not timable in a path; returns its path.
pub fn write_not_in_path(
    out: &Path,
    cell: &str,
    ip: &crate::characterize::in_path::InPath,
    v: &Variant,
    ngspice: &str,
) -> Result<PathBuf> {
    write_status_report(out, cell, v, ngspice, "not timable in a path", |n| not_in_path_report(cell, ip, n))
}
