//! Decks: the .sp templates in templates/ filled with a cell, its models and a stimulus.
//! A damaged variant is a copy of the cell subckt under a suffixed name with the breakdown
//! B-source between the chosen device's gate and its output-side channel terminal.

pub mod bench;
pub mod stimulus;

use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::kit::topology::source_nodes;
use crate::scenario::Scenario;

pub const NLDM_TRAN: &str = include_str!("../../templates/nldm_tran.sp");
pub const PIN_CAP: &str = include_str!("../../templates/pin_cap.sp");
pub const DC_TRANSFER: &str = include_str!("../../templates/dc_transfer.sp");
pub const OUTPUT_IV: &str = include_str!("../../templates/output_iv.sp");
pub const BSOURCE_IV: &str = include_str!("../../templates/bsource_iv.sp");
pub const SWING_TRAN: &str = include_str!("../../templates/swing_tran.sp");
pub const IN_PATH_TRAN: &str = include_str!("../../templates/in_path_tran.sp");
pub const DC_SWEEP: &str = include_str!("../../templates/dc_sweep.sp");
pub const DC_ZOOM: &str = include_str!("../../templates/dc_zoom.sp");
pub const DC_GAIN: &str = include_str!("../../templates/dc_gain.sp");

/// A deck whose text holds this line must converge at every DC point by Newton iteration alone:
/// the runner refuses its run when ngspice fell back on gmin or source stepping (`run::ngspice`).
pub const STRICT_CONVERGENCE: &str = "* meltcalc: strict convergence";

/// Element name prefix of the breakdown B-source in a damaged copy (`Bobd_x3`).
pub const BSOURCE_PREFIX: &str = "Bobd_";

/// A filled deck: its name (for messages and run folders) and its text.
#[derive(Debug, Clone, PartialEq)]
pub struct Deck {
    pub name: String,
    pub text: String,
}

impl Deck {
    /// The error with this deck's name in front, for a failure in reading its results.
    pub fn blame(&self, e: crate::Error) -> crate::Error {
        err!(e.code, "deck {}: {}", self.name, e.msg)
    }

    /// Names of the `.meas` statements: every one must come back from ngspice. A `meas`
    /// command of a `.control` block counts too (same syntax without the dot): a deck that
    /// runs many analyses from its control block (`verify::reference::cap`, one AC point per
    /// bias) names each result on its own line, and ngspice prints it as `name = value`
    /// like a `.meas` result. So does `print NAME` of one plain name: after `op`, `let NAME =
    /// v(out)` and `print NAME` give `NAME = value` (an operating point has no sweep for a
    /// `meas` to read).
    pub fn measures(&self) -> Vec<String> {
        let mut out = Vec::new();
        for l in self.text.lines() {
            let t: Vec<String> = l.split_whitespace().map(str::to_ascii_lowercase).collect();
            match t.iter().map(String::as_str).collect::<Vec<_>>()[..] {
                [m, _, name, ..] if m.starts_with(".meas") || m == "meas" => out.push(name.to_string()),
                ["print", name] if name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                    out.push(name.to_string())
                }
                _ => {}
            }
        }
        out
    }
}

/// Replace every `{{key}}`; a key left over or not used is an error, so templates and
/// code cannot drift apart silently.
pub fn fill(name: &str, template: &str, vars: &[(&str, String)]) -> Result<Deck> {
    let mut text = template.to_string();
    for (k, v) in vars {
        let pat = format!("{{{{{k}}}}}");
        if !text.contains(&pat) {
            return Err(err!(211, "deck {name}: template has no {pat}"));
        }
        text = text.replace(&pat, v);
    }
    if let Some(i) = text.find("{{") {
        let rest: String = text[i..].chars().take(30).collect();
        return Err(err!(212, "deck {name}: unfilled template field at '{rest}'"));
    }
    Ok(Deck { name: name.to_string(), text })
}

/// Which channel terminal the breakdown source meets besides the gate: the output-side one
/// (`kit::topology`, the paper's gate-drain case) or the other (gate-source, `--terminal gs`).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Drain,
    Source,
}

impl Terminal {
    /// CLI and report spelling: "gd", "gs".
    pub fn tag(self) -> &'static str {
        match self {
            Terminal::Drain => "gd",
            Terminal::Source => "gs",
        }
    }
}

/// The damaged copy: `<cell>__obd_<level>_<device>` (`..._gs` for a gate-source source) with
/// B-source Bobd_<device> from the device's gate to its output-side channel terminal, or to
/// the other one. Returns the copy and the source's (gate, other) subckt nodes.
pub fn damaged(
    base: &Subckt,
    outputs: &[String],
    sc: &Scenario,
    device: &str,
    at: Terminal,
) -> Result<(Subckt, String, String)> {
    let (g, other) = source_nodes(base, outputs, device, at == Terminal::Drain)?;
    let mut s = base.clone();
    s.name = damaged_name(&base.name, sc, device, at);
    s.extra.push(sc.bsource(&bsource_name(device), &g, &other));
    Ok((s, g, other))
}

pub fn damaged_name(cell: &str, sc: &Scenario, device: &str, t: Terminal) -> String {
    let gs = if t == Terminal::Source { "_gs" } else { "" };
    format!("{cell}__obd_{}_{}{gs}", sc.tag(), device.to_ascii_lowercase())
}

/// `damaged_name` read back: (fresh cell, level tag, device tag, terminal), e.g.
/// `sky130_fd_sc_hd__fa_1__obd_p1_x24` gives ("sky130_fd_sc_hd__fa_1", "p1", "x24", Drain).
/// None for a name without `__obd_<level>_<device>`.
pub fn split_damaged_name(name: &str) -> Option<(&str, &str, &str, Terminal)> {
    let (cell, rest) = name.rsplit_once("__obd_")?;
    let (rest, t) = match rest.strip_suffix("_gs") {
        Some(r) => (r, Terminal::Source),
        None => (rest, Terminal::Drain),
    };
    let (level, device) = rest.split_once('_')?;
    if [cell, level, device].iter().any(|s| s.is_empty()) {
        return None;
    }
    Some((cell, level, device, t))
}

/// The breakdown source's element name in the damaged copy: `Bobd_<device>`.
pub fn bsource_name(device: &str) -> String {
    format!("{BSOURCE_PREFIX}{}", device.to_ascii_lowercase())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measures_of_netlist_and_control_block() {
        let d = Deck {
            name: "t".into(),
            text: ".meas tran q_rise INTEG i(v1) FROM=0 TO=1n\n* meas ac not_me\n.control\n\
                   meas ac C_0 FIND vi(s) AT=1e6\nmeasure_not ac x\nop\nlet V_3 = v(out)\nprint V_3\n\
                   print v(out)\nprint a b\n.endc\n"
                .into(),
        };
        assert_eq!(d.measures(), ["q_rise", "c_0", "v_3"]);
    }

    #[test]
    fn damaged_names_read_back() {
        let p1 = crate::scenario::by_level("P1").unwrap();
        for (dev, t) in [("X24", Terminal::Drain), ("X0", Terminal::Source)] {
            let name = damaged_name("sky130_fd_sc_hd__fa_1", &p1, dev, t);
            let lower = dev.to_ascii_lowercase();
            assert_eq!(split_damaged_name(&name), Some(("sky130_fd_sc_hd__fa_1", "p1", lower.as_str(), t)), "{name}");
        }
        for bad in ["sky130_fd_sc_hd__inv_2", "x__obd_p1", "x__obd__x0", "__obd_p1_x0", "x__obd_p1_"] {
            assert_eq!(split_damaged_name(bad), None, "{bad}");
        }
    }
}
