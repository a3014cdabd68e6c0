//! What the reference decks (`cap`, `dc`) share about a cell's ports: node names, the
//! instance's connections, the supply sources, and the DC level of each input in a state.

use super::kit::KitHeader;

/// Node-safe lower-case name of a pin.
pub fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// The instance's nodes in port order: `sup_<pin>` for a supply of the header's voltage_map,
/// `in_<pin>` for an input, `<other>_<pin>` for any other port (an output on a node of its own).
pub fn connections(ports: &[String], header: &KitHeader, inputs: &[String], other: &str) -> String {
    let conn = ports.iter().map(|p| {
        if header.supply(p).is_some() {
            format!("sup_{}", node(p))
        } else if inputs.contains(p) {
            format!("in_{}", node(p))
        } else {
            format!("{other}_{}", node(p))
        }
    });
    conn.collect::<Vec<_>>().join(" ")
}

/// `Vsup_<pin> sup_<pin> 0 <V>` for every supply port, its voltage from the header written by
/// `volts`.
pub fn supplies(ports: &[String], header: &KitHeader, volts: impl Fn(f64) -> String) -> Vec<String> {
    ports
        .iter()
        .filter_map(|p| header.supply(p).map(|v| format!("Vsup_{n} sup_{n} 0 {}", volts(v), n = node(p))))
        .collect()
}

/// The DC level of input `pin` in a state that sets `side` and holds the swept input at `v`:
/// a side input's rail, else `v`.
pub fn level(side: &[(String, bool)], pin: &str, v: f64, vdd: f64) -> f64 {
    side.iter().find(|(q, _)| q == pin).map_or(v, |(_, high)| if *high { vdd } else { 0.0 })
}

/// The first input, other than the swept one, that a state gives no level.
pub fn without_level<'a>(inputs: &'a [String], swept: &str, side: &[(String, bool)]) -> Option<&'a String> {
    inputs.iter().find(|p| **p != swept && !side.iter().any(|(q, _)| q == *p))
}
