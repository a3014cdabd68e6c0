//! Files of one characterised variant: its Liberty and a short text report.

use crate::characterize::{Characterized, Variant};
use crate::err;
use crate::error::Result;
use crate::kit::CORNER;
use crate::write::liberty::{check_library, write_library};
use std::path::{Path, PathBuf};

pub const DISCLAIMER: &str =
    "Breakdown variants are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.";

/// Header notes: where the numbers came from, and what the scenario is and is not.
pub fn notes(c: &Characterized, v: &Variant, ngspice: &str) -> Vec<String> {
    let mut n = vec![
        format!("{} characterised by meltcalc {} with {ngspice}", c.cell().name, env!("CARGO_PKG_VERSION")),
        format!("corner {CORNER}: sky130A tt models; grid, thresholds and units from the kit's tt Liberty"),
        "every table and capacitance value is from meltcalc's own ngspice runs".into(),
    ];
    match &v.scenario {
        None => n.push("fresh cell (no oxide breakdown)".into()),
        Some(s) => {
            n.push(format!(
                "oxide breakdown scenario {} (Table I, seed 000_2b13ba3f65ec21e9): I = K*V(g,d)^p from gate to drain of {}",
                s.level, v.device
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
    r += "\n| arc | when | sense | VOH (V) | VOL (V) | rise_capacitance (pF) | fall_capacitance (pF) |\n";
    r += "|---|---|---|---|---|---|---|\n";
    for a in &c.arcs {
        let s = &a.state;
        r += &format!(
            "| {} -> {} | {} | {} | {:.4} | {:.4} | {:.6} | {:.6} |\n",
            s.related_pin,
            s.pin,
            s.when().unwrap_or_else(|| "-".into()),
            s.sense.liberty(),
            a.dc.voh,
            a.dc.vol,
            a.cap.rise_capacitance,
            a.cap.fall_capacitance
        );
    }
    r
}

/// Write `<out>/<library>.lib` and `<out>/<library>.md`; returns the Liberty path.
pub fn write(out: &Path, c: &Characterized, v: &Variant, ngspice: &str) -> Result<PathBuf> {
    check_library(&c.library)?;
    std::fs::create_dir_all(out).map_err(|e| err!(602, "{}: {e}", out.display()))?;
    let n = notes(c, v, ngspice);
    let lib = out.join(format!("{}.lib", c.library.name));
    std::fs::write(&lib, write_library(&c.library, &n)).map_err(|e| err!(602, "{}: {e}", lib.display()))?;
    let md = out.join(format!("{}.md", c.library.name));
    std::fs::write(&md, report(c, &n)).map_err(|e| err!(602, "{}: {e}", md.display()))?;
    Ok(lib)
}
