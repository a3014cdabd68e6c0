//! A breakdown source the reference places on its own, for the transient reference (`tran`) of
//! a damaged variant: a copy of the kit's subckt text, read here from the kit's netlist file,
//! under a name of the reference's own, with one B-source from a device's gate to its channel
//! terminal on an output pin of the cell. The current is I = K·V^p of Table I of "A Model for
//! Gate Oxide Breakdown in CMOS Inverters" (the output-low pair where V(g,d) >= 0, the
//! output-high pair where it is below, the hard level's linear term in parallel), written as
//! this module's own expression: ngspice's `pwr(x, y)` (sign(x)·|x|^y) of the positive and
//! the negative part of V(g,d), where characterisation writes a ternary of `pow` (`deck`).
//!
//! What it shares with characterisation: the kit's netlist, and the values of Table I as
//! `scenario` parses them from the document (K and p of each pair, the linear term). Not the
//! subckt reader (`kit::cell`), the choice of the drain (`kit::topology`) nor the B-source text
//! (`deck::damaged`, `Scenario::expr`). Its own rule for the drain is narrower than
//! characterisation's: only a device with a channel terminal on an output pin can be damaged
//! here (error 763 otherwise), which covers the output-stage devices (inv_2's X0, drain Y).

use crate::err;
use crate::error::Result;
use crate::scenario::Scenario;

/// One breakdown source as the reference places it.
#[derive(Debug, Clone, PartialEq)]
pub struct RefBreakdown {
    /// Table I's level, P1..N3.
    pub level: String,
    /// The damaged device of the kit subckt (`X0`).
    pub device: String,
    /// (K in A/V^p, p) where V(g,d) >= 0: Table I's output-low pair.
    pub ol: (f64, f64),
    /// (K, p) where V(g,d) < 0: the output-high pair.
    pub oh: (f64, f64),
    /// Linear term in parallel, A/V (the hard level only).
    pub g_lin: Option<f64>,
}

/// A number as ngspice reads it, exact (Rust's shortest round-trip form).
fn num(x: f64) -> String {
    format!("{x:e}")
}

impl RefBreakdown {
    /// Table I's values of one level on `device`.
    pub fn new(sc: &Scenario, device: &str) -> RefBreakdown {
        RefBreakdown {
            level: sc.level.clone(),
            device: device.to_string(),
            ol: (sc.ol.k, sc.ol.p),
            oh: (sc.oh.k, sc.oh.p),
            g_lin: sc.g_lin,
        }
    }

    /// The copy's subckt name: `<cell>__ref_<level>_<device>`, never a name characterisation
    /// gives (`__obd_`).
    pub fn name(&self, cell: &str) -> String {
        format!("{cell}__ref_{}_{}", self.level.to_ascii_lowercase(), self.device.to_ascii_lowercase())
    }

    /// The current from node `g` to node `d`, controlled by V(g,d): K_OL·V^p_OL for V >= 0 and
    /// -K_OH·|V|^p_OH below, as pwr() of max(V, 0) and min(V, 0), plus the linear term.
    pub fn current(&self, g: &str, d: &str) -> String {
        let v = format!("V({g},{d})");
        let mut e = format!(
            "{}*pwr(max({v},0),{}) + {}*pwr(min({v},0),{})",
            num(self.ol.0),
            num(self.ol.1),
            num(self.oh.0),
            num(self.oh.1)
        );
        if let Some(g) = self.g_lin {
            e += &format!(" + {}*{v}", num(g));
        }
        e
    }

    /// The copy of `cell`'s subckt from the kit's netlist text, renamed (`name`), with the
    /// source `Bref_<device>` from the device's gate to its channel terminal on one of
    /// `outputs`: (name, text from `.subckt` to `.ends`). The device is an instance line of
    /// the subckt (`X0 d g s b model ...`); no such device, or a device with no channel
    /// terminal (or two) on an output pin, is error 763.
    pub fn subckt(&self, netlist_text: &str, cell: &str, outputs: &[String]) -> Result<(String, String)> {
        let mut lines = netlist_text.lines();
        let mut body: Vec<&str> = Vec::new();
        let mut head = None;
        while let Some(l) = lines.next() {
            let mut t = l.split_whitespace();
            if t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && t.next() == Some(cell) {
                head = Some(l);
                for b in lines.by_ref() {
                    if b.split_whitespace().next().is_some_and(|k| k.eq_ignore_ascii_case(".ends")) {
                        break;
                    }
                    body.push(b);
                }
                break;
            }
        }
        let head = head.ok_or_else(|| err!(763, "reference breakdown: the kit netlist has no subckt {cell}"))?;
        // The device's nodes, continuation lines joined: d g s b.
        let mut nodes = None;
        for (k, l) in body.iter().enumerate() {
            let mut t = l.split_whitespace();
            if !t.next().is_some_and(|n| n.eq_ignore_ascii_case(&self.device)) {
                continue;
            }
            let mut all: Vec<&str> = t.collect();
            for c in &body[k + 1..] {
                match c.trim_start().strip_prefix('+') {
                    Some(more) => all.extend(more.split_whitespace()),
                    None => break,
                }
            }
            if all.len() < 5 {
                return Err(err!(763, "reference breakdown: {cell} {}: not a MOS instance: {l}", self.device));
            }
            nodes = Some((all[0].to_string(), all[1].to_string(), all[2].to_string()));
        }
        let (a, g, b) = nodes.ok_or_else(|| err!(763, "reference breakdown: {cell} has no device {}", self.device))?;
        let on_output: Vec<&String> = [&a, &b].into_iter().filter(|n| outputs.contains(n)).collect();
        let [d] = on_output[..] else {
            return Err(err!(
                763,
                "reference breakdown: {cell} {}: channel terminals {a} and {b}, of which {} lie on an output pin \
                 ({outputs:?}); the reference places a source only where exactly one does",
                self.device,
                on_output.len()
            ));
        };
        let name = self.name(cell);
        let head = head.replacen(cell, &name, 1);
        let mut text = format!("{head}\n");
        for l in &body {
            text += &format!("{l}\n");
        }
        text += &format!(
            "* the reference's breakdown source: {} of Table I on {}, gate {g} to {d}\n",
            self.level, self.device
        );
        text += &format!("Bref_{} {g} {d} I={{{}}}\n", self.device.to_ascii_lowercase(), self.current(&g, d));
        text += &format!(".ends {name}\n");
        Ok((name, text))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = ".subckt nokit__inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=1 l=1\n\
                       X1 VPWR A Y VPB pfet w=2\n+ l=1\nX2 n1 A VGND VNB nfet w=1 l=1\n.ends\n\
                       .subckt nokit__other A Y\n.ends\n";

    fn p3() -> Scenario {
        crate::scenario::by_level("P3").unwrap()
    }

    #[test]
    fn copy_has_its_own_name_and_a_source_on_the_output_side() {
        let b = RefBreakdown::new(&crate::scenario::by_level("P1").unwrap(), "X1");
        let (name, text) = b.subckt(NET, "nokit__inv", &["Y".into()]).unwrap();
        assert_eq!(name, "nokit__inv__ref_p1_x1");
        println!("{text}");
        assert!(text.starts_with(".subckt nokit__inv__ref_p1_x1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet"));
        assert!(text.contains("X1 VPWR A Y VPB pfet w=2\n+ l=1\n"));
        assert!(text.ends_with(
            "Bref_x1 A Y I={1.2e-5*pwr(max(V(A,Y),0),5e0) + 1.2e-6*pwr(min(V(A,Y),0),5e0)}\n.ends nokit__inv__ref_p1_x1\n"
        ));
        assert!(!text.contains("nokit__other"));
    }

    #[test]
    fn the_hard_level_adds_its_linear_term() {
        let b = RefBreakdown::new(&p3(), "X0");
        assert_eq!(b.current("g", "d"), "3e-4*pwr(max(V(g,d),0),2e0) + 3.5e-5*pwr(min(V(g,d),0),2e0) + 2.8e-5*V(g,d)");
    }

    #[test]
    fn a_device_off_the_output_or_missing_is_763() {
        let out = ["Y".to_string()];
        for (dev, cell) in [("X2", "nokit__inv"), ("X9", "nokit__inv"), ("X0", "nokit__none")] {
            let e = RefBreakdown::new(&p3(), dev).subckt(NET, cell, &out).unwrap_err();
            assert_eq!(e.code, 763, "{dev} {cell}: {e}");
        }
    }
}
