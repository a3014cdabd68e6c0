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

    #[test]
    fn defaults_per_polarity() {
        let sub = read_subckt(NAND3, "nand3").unwrap();
        let (i, o) = (s(&["A", "B", "C"]), s(&["Y"]));
        assert_eq!(default_device(&sub, &i, &o, Polarity::Nmos).unwrap(), "X3");
        assert_eq!(default_device(&sub, &i, &o, Polarity::Pmos).unwrap(), "X0");
    }
}
