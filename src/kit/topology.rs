//! Where in a cell's netlist a breakdown source sits: each device's polarity, which of its
//! channel terminals is on the output side, and the default device of each polarity.
//!
//! SPICE names the first channel terminal "drain", but the kit netlists list the two channel
//! terminals in either order (inv_2's X1 is `VPWR A Y`). The output-side terminal is found from
//! the channel graph instead: nodes joined by devices' channels, supply rails never crossed.
//! A *stage output* is an output port or an internal node that drives a gate (fa_1's carry
//! node). The output-side terminal is the one fewer channel hops from a stage output; a
//! terminal on a rail never is; a tie keeps the netlist's first terminal.

use super::cell::{Device, Subckt};
use crate::err;
use crate::error::Result;
use std::collections::{HashMap, VecDeque};

pub const RAILS: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

pub fn is_rail(n: &str) -> bool {
    RAILS.contains(&n)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    Nmos,
    Pmos,
}

impl Polarity {
    pub fn of(d: &Device) -> Option<Polarity> {
        let m = d.model.to_ascii_lowercase();
        match (d.is_mos(), m.contains("nfet"), m.contains("pfet")) {
            (true, true, false) => Some(Polarity::Nmos),
            (true, false, true) => Some(Polarity::Pmos),
            _ => None,
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Polarity::Nmos => "NMOS",
            Polarity::Pmos => "PMOS",
        }
    }
}

/// Channel hops from the nearest of `from` to every node reachable without crossing a rail.
fn hops(sub: &Subckt, from: &[String]) -> HashMap<String, usize> {
    let mut dist: HashMap<String, usize> = HashMap::new();
    let mut q = VecDeque::new();
    for n in from.iter().filter(|n| !is_rail(n)) {
        dist.insert(n.clone(), 0);
        q.push_back(n.clone());
    }
    while let Some(n) = q.pop_front() {
        let k = dist[&n];
        for d in sub.devices.iter().filter(|d| d.is_mos()) {
            for (a, b) in [(d.drain(), d.source()), (d.source(), d.drain())] {
                if a == n && !is_rail(b) && !dist.contains_key(b) {
                    dist.insert(b.to_string(), k + 1);
                    q.push_back(b.to_string());
                }
            }
        }
    }
    dist
}

/// Output ports and internal nodes that drive a gate.
fn stage_outputs(sub: &Subckt, outputs: &[String]) -> Vec<String> {
    let mut s: Vec<String> = outputs.to_vec();
    for d in sub.devices.iter().filter(|d| d.is_mos()) {
        let g = d.gate();
        if !sub.ports.iter().any(|p| p == g) && !s.iter().any(|x| x == g) {
            s.push(g.to_string());
        }
    }
    s
}

/// The device's (output-side, other) channel terminals.
pub fn channel_sides(sub: &Subckt, outputs: &[String], device: &str) -> Result<(String, String)> {
    let d = sub
        .device(device)
        .filter(|d| d.is_mos())
        .ok_or_else(|| err!(213, "cell {}: no MOS device {device}", sub.name))?;
    let dist = hops(sub, &stage_outputs(sub, outputs));
    let h = |n: &str| if is_rail(n) { usize::MAX } else { dist.get(n).copied().unwrap_or(usize::MAX - 1) };
    let (a, b) = (d.drain().to_string(), d.source().to_string());
    Ok(if h(&b) < h(&a) { (b, a) } else { (a, b) })
}

/// The nodes a breakdown source on `device` joins: its gate, and its output-side channel
/// terminal (`output_side`, the gate-drain case) or the other one (gate-source).
pub fn source_nodes(sub: &Subckt, outputs: &[String], device: &str, output_side: bool) -> Result<(String, String)> {
    let (out_side, inner) = channel_sides(sub, outputs, device)?;
    let g = sub.device(device).map(|d| d.gate().to_string()).unwrap_or_default();
    Ok((g, if output_side { out_side } else { inner }))
}

/// Where a breakdown source meets one of the cell's input pins.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PinTerminal {
    pub pin: String,
    /// The source's terminal there: "gate" or "channel terminal".
    pub terminal: &'static str,
}

/// The input pins among a source's nodes (`source_nodes`), gate first. A source with a
/// terminal on an input pin passes DC current through that pin, so the pin's driver supplies
/// it: the cell's delay then depends on the driver's strength and fanout, which no NLDM table
/// carries. Empty for a source between internal nodes, output pins or rails.
pub fn pin_terminals(inputs: &[String], (gate, other): (&str, &str)) -> Vec<PinTerminal> {
    let mut out = Vec::new();
    for (node, terminal) in [(gate, "gate"), (other, "channel terminal")] {
        if inputs.iter().any(|i| i == node) && !out.iter().any(|p: &PinTerminal| p.pin == node) {
            out.push(PinTerminal { pin: node.to_string(), terminal });
        }
    }
    out
}

/// The default device of a polarity: among the devices of that polarity whose channel reaches
/// the first output without crossing a rail, the one gated by the first input nearest that
/// output (fewest hops from its output-side terminal; netlist order on a tie); if none is gated
/// by the first input (fa_1: COUT comes from an inverter on an internal node), the nearest
/// device of all, which is the output stage.
pub fn default_device(sub: &Subckt, inputs: &[String], outputs: &[String], pol: Polarity) -> Result<String> {
    let (first_in, first_out) = match (inputs.first(), outputs.first()) {
        (Some(i), Some(o)) => (i, o),
        _ => return Err(err!(237, "cell {}: no input or output pin", sub.name)),
    };
    let dist = hops(sub, std::slice::from_ref(first_out));
    let mut best: Option<((bool, usize, usize), &Device)> = None;
    for (k, d) in sub.devices.iter().enumerate().filter(|(_, d)| Polarity::of(d) == Some(pol)) {
        let near =
            [d.drain(), d.source()].iter().filter_map(|n| if is_rail(n) { None } else { dist.get(*n) }).min().copied();
        if let Some(h) = near {
            let key = (d.gate() != first_in, h, k);
            if best.as_ref().is_none_or(|(b, _)| key < *b) {
                best = Some((key, d));
            }
        }
    }
    best.map(|(_, d)| d.name.clone())
        .ok_or_else(|| err!(237, "cell {}: no {} device reaches output {first_out}", sub.name, pol.name()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cell::read_subckt;

    const NAND3: &str = ".subckt nand3 A B C VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VGND C n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 n2 A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
";

    fn s(v: &[&str]) -> Vec<String> {
        v.iter().map(|x| x.to_string()).collect()
    }

    #[test]
    fn output_side_in_a_stack() {
        let sub = read_subckt(NAND3, "nand3").unwrap();
        let o = s(&["Y"]);
        // X0 lists VPWR first: the output side is Y all the same.
        assert_eq!(channel_sides(&sub, &o, "X0").unwrap(), ("Y".into(), "VPWR".into()));
        assert_eq!(channel_sides(&sub, &o, "X3").unwrap(), ("Y".into(), "n2".into()));
        // Middle of the stack: n2 is one hop from Y, n1 two.
        assert_eq!(channel_sides(&sub, &o, "X1").unwrap(), ("n2".into(), "n1".into()));
        assert_eq!(channel_sides(&sub, &o, "X2").unwrap(), ("n1".into(), "VGND".into()));
        assert!(channel_sides(&sub, &o, "X9").is_err());
    }

    /// An inverter on an internal node driving the output stage (as o2bb2ai_1's X4/X9), and a
    /// pass device whose channel joins input pin D to the output (gate internal).
    const INNER: &str = ".subckt inner A B D VGND VNB VPB VPWR Y
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y n1 n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 VPWR n1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 D n1 Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
";

    /// The input pins a source on `device` meets: (pin, terminal) pairs.
    fn touched(net: &str, name: &str, inputs: &[&str], device: &str, output_side: bool) -> Vec<(String, &'static str)> {
        let sub = read_subckt(net, name).unwrap();
        let nodes = source_nodes(&sub, &s(&["Y"]), device, output_side).unwrap();
        pin_terminals(&s(inputs), (&nodes.0, &nodes.1)).into_iter().map(|p| (p.pin, p.terminal)).collect()
    }

    #[test]
    fn a_source_with_a_terminal_on_an_input_pin_is_found_on_each_side_of_the_rule() {
        let nand = ["A", "B", "C"];
        // Gate on a pin, gate-drain and gate-source: nand3's X2 (gate C, drain n1, source VGND)
        // and X3 (gate A, drain Y, source n2).
        assert_eq!(touched(NAND3, "nand3", &nand, "X2", true), [("C".to_string(), "gate")]);
        assert_eq!(touched(NAND3, "nand3", &nand, "X2", false), [("C".to_string(), "gate")]);
        assert_eq!(touched(NAND3, "nand3", &nand, "X3", true), [("A".to_string(), "gate")]);
        assert_eq!(touched(NAND3, "nand3", &nand, "X0", false), [("A".to_string(), "gate")]);
        let inner = ["A", "B", "D"];
        // Internal gate, channel terminals on the output, an internal node or a rail: none.
        for (dev, out_side) in [("X2", true), ("X2", false), ("X4", true), ("X4", false)] {
            assert!(touched(INNER, "inner", &inner, dev, out_side).is_empty(), "{dev} {out_side}");
        }
        // Internal gate, a channel terminal on input pin D: on the gate-source side only.
        assert!(touched(INNER, "inner", &inner, "X5", true).is_empty());
        assert_eq!(touched(INNER, "inner", &inner, "X5", false), [("D".to_string(), "channel terminal")]);
        // An output pin is not an input: a source from an internal gate to Y touches none; the rule
        // reads the inputs it is given, so dropping the inputs drops every refusal.
        assert!(touched(NAND3, "nand3", &[], "X2", true).is_empty());
        assert!(pin_terminals(&s(&["A", "B"]), ("n1", "Y")).is_empty());
        // Both terminals on pins: gate first, one entry per pin.
        let both = pin_terminals(&s(&["A", "B"]), ("A", "B"));
        assert_eq!(
            both.iter().map(|p| (p.pin.as_str(), p.terminal)).collect::<Vec<_>>(),
            [("A", "gate"), ("B", "channel terminal")]
        );
        assert_eq!(pin_terminals(&s(&["A"]), ("A", "A")).len(), 1);
    }

    #[test]
    fn defaults_per_polarity() {
        let sub = read_subckt(NAND3, "nand3").unwrap();
        let (i, o) = (s(&["A", "B", "C"]), s(&["Y"]));
        assert_eq!(default_device(&sub, &i, &o, Polarity::Nmos).unwrap(), "X3");
        assert_eq!(default_device(&sub, &i, &o, Polarity::Pmos).unwrap(), "X0");
    }
}
