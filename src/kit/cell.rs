//! A cell's plain SPICE subckt from the kit netlist, kept as devices so decks can copy it
//! under another name or add a breakdown source.

use crate::err;
use crate::error::Result;

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    /// Instance name without the subckt prefix, e.g. "X0".
    pub name: String,
    /// d g s b for MOSFETs.
    pub nodes: Vec<String>,
    pub model: String,
    /// w=..., l=... kept as text so the copy is exact.
    pub params: Vec<(String, String)>,
}

impl Device {
    pub fn is_mos(&self) -> bool {
        self.model.contains("fet") && self.nodes.len() == 4
    }
    pub fn drain(&self) -> &str {
        &self.nodes[0]
    }
    pub fn gate(&self) -> &str {
        &self.nodes[1]
    }
    pub fn source(&self) -> &str {
        &self.nodes[2]
    }
    pub fn param(&self, key: &str) -> Option<&str> {
        self.params.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Extra element lines added by meltcalc (breakdown B-sources).
    pub extra: Vec<String>,
}

impl Subckt {
    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// Distinct device models, for the pruned model copy.
    pub fn models(&self) -> Vec<String> {
        let mut m: Vec<String> = self.devices.iter().map(|d| d.model.clone()).collect();
        m.sort();
        m.dedup();
        m
    }

    pub fn to_spice(&self) -> String {
        let mut s = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for d in &self.devices {
            s += &format!("{} {} {}", d.name, d.nodes.join(" "), d.model);
            for (k, v) in &d.params {
                s += &format!(" {k}={v}");
            }
            s.push('\n');
        }
        for e in &self.extra {
            s += e;
            s.push('\n');
        }
        s += &format!(".ends {}\n", self.name);
        s
    }
}

/// Find `.subckt <name>` in the kit netlist text and read it.
pub fn read_subckt(netlist: &str, name: &str) -> Result<Subckt> {
    let mut lines = netlist.lines().map(str::trim);
    let header = lines
        .by_ref()
        .find(|l| {
            let mut t = l.split_whitespace();
            t.next().is_some_and(|k| k.eq_ignore_ascii_case(".subckt")) && t.next() == Some(name)
        })
        .ok_or_else(|| err!(111, "cell {name} not found in the kit netlist"))?;
    let ports = header.split_whitespace().skip(2).map(String::from).collect();
    let mut devices = Vec::new();
    for l in lines {
        if l.to_ascii_lowercase().starts_with(".ends") {
            return Ok(Subckt { name: name.to_string(), ports, devices, extra: vec![] });
        }
        if l.is_empty() || l.starts_with('*') {
            continue;
        }
        if !l.starts_with(['X', 'x', 'M', 'm']) {
            return Err(err!(112, "cell {name}: unsupported element line '{l}'"));
        }
        let toks: Vec<&str> = l.split_whitespace().collect();
        let npos = toks.iter().position(|t| t.contains('=')).unwrap_or(toks.len());
        if npos < 3 {
            return Err(err!(112, "cell {name}: malformed device line '{l}'"));
        }
        let params = toks[npos..]
            .iter()
            .map(|t| {
                let (k, v) = t.split_once('=').unwrap_or((t, ""));
                (k.to_string(), v.to_string())
            })
            .collect();
        devices.push(Device {
            name: toks[0].to_string(),
            nodes: toks[1..npos - 1].iter().map(|s| s.to_string()).collect(),
            model: toks[npos - 1].to_string(),
            params,
        });
    }
    Err(err!(113, "cell {name}: no .ends"))
}
