//! A gate-level netlist of characterised cells as one transistor-level ngspice deck, for
//! path sign-off against OpenSTA and the delay calculator.

use crate::deck::stimulus::{self, Stimulus, TMAX_NS, fmt};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::{Direction, Header, Library};
use crate::netlist::{Conn, Flat as Module};
use crate::run::Runner;
use std::path::Path;

pub const PATH_TRAN: &str = include_str!("../../templates/path_tran.sp");

/// Per stage (instance name, output net) and its arrival (ns) after the input edge.
#[derive(Debug, Clone, PartialEq)]
pub struct SimPath {
    pub rise: Vec<(String, f64)>,
    pub fall: Vec<(String, f64)>,
}

fn node(net: &str) -> String {
    format!("n_{}", net.to_ascii_lowercase())
}

/// What a path is simulated with: the cells' Liberty (for output pins) and subckts, the
/// models, the kit header (supply, thresholds), the input transition (ns) and output load (pF).
pub struct PathBench<'a> {
    pub libs: &'a [Library],
    pub subckts: &'a [Subckt],
    pub models: &'a Path,
    pub header: &'a Header,
    pub slew: f64,
    pub load: f64,
}

/// The deck for `m` with one input and one output; `subckts` hold every cell it uses.
pub fn deck(m: &Module, pb: &PathBench) -> Result<(Deck, Vec<(String, String)>)> {
    let PathBench { libs, subckts, models, header, slew, load } = *pb;
    let (input, output) = match (m.inputs.as_slice(), m.outputs.as_slice()) {
        ([i], [(o, _)]) => (i, o),
        _ => return Err(err!(720, "path deck: {} needs exactly one input and one output", m.name)),
    };
    let th = &header.thresholds;
    if th.output_threshold_pct_rise != th.output_threshold_pct_fall {
        return Err(err!(721, "path deck: rise and fall output thresholds differ"));
    }
    let mut insts = String::new();
    let mut stages = Vec::new();
    let mut used: Vec<&Subckt> = Vec::new();
    for inst in &m.instances {
        let sc = subckts
            .iter()
            .find(|s| s.name == inst.cell)
            .ok_or_else(|| err!(722, "path deck: no subckt for {}", inst.cell))?;
        let cell = libs
            .iter()
            .find_map(|l| l.cell(&inst.cell))
            .ok_or_else(|| err!(722, "path deck: no Liberty cell {}", inst.cell))?;
        let mut nodes = Vec::new();
        for p in &sc.ports {
            nodes.push(match (p.as_str(), inst.conns.iter().find(|(pin, _)| pin == p)) {
                (_, Some((_, Conn::Net(net)))) => node(net),
                (_, Some((_, Conn::Const(b)))) => {
                    if *b {
                        "vpwr".into()
                    } else {
                        "0".into()
                    }
                }
                ("VPWR" | "VPB", None) => "vpwr".into(),
                ("VGND" | "VNB", None) => "0".into(),
                (p, None) => return Err(err!(723, "path deck: {}.{p} unconnected", inst.name)),
            });
        }
        insts += &format!("X{} {} {}\n", inst.name, nodes.join(" "), sc.name);
        for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            if let Some((_, Conn::Net(net))) = inst.conns.iter().find(|(p, _)| p == &pin.name) {
                stages.push((inst.name.clone(), net.clone()));
            }
        }
        if !used.iter().any(|u| u.name == sc.name) {
            used.push(sc);
        }
    }
    let vdd = header.nom_voltage;
    let v_out = fmt(vdd * th.output_threshold_pct_rise / 100.0);
    let mut meas = String::new();
    for (k, (_, net)) in stages.iter().enumerate() {
        for cross in [1, 2] {
            meas += &format!(".meas tran t{k}_{cross} WHEN v({})={v_out} CROSS={cross}\n", node(net));
        }
    }
    // The chain's own settle time grows with its depth.
    let mut st = Stimulus::new(slew, load, th, TMAX_NS);
    let extra = 0.2 * stages.len() as f64;
    st.t_f0 += extra;
    st.t_f1 += extra;
    st.tstop += 2.0 * extra;
    let st = st.with_tmax(st.tmax);
    let v = |pct: f64| fmt(vdd * pct / 100.0);
    let mut vars = stimulus::vars(&st);
    vars.extend([
        ("top", m.name.clone()),
        ("slew", fmt(slew)),
        ("load", fmt(load)),
        ("models", models.display().to_string()),
        ("temp", fmt(header.nom_temperature)),
        ("subckts", used.iter().map(|s| s.to_spice()).collect()),
        ("vdd", fmt(vdd)),
        ("in", node(input)),
        ("out", node(output)),
        ("instances", insts),
        ("v_in_rise", v(th.input_threshold_pct_rise)),
        ("v_in_fall", v(th.input_threshold_pct_fall)),
        ("measures", meas),
    ]);
    let d = fill(&format!("path.{}", m.name), PATH_TRAN, &vars)?;
    Ok((d, stages))
}

/// Run the deck: per-stage arrivals after the input rise and after the input fall.
pub fn simulate(runner: &Runner, m: &Module, pb: &PathBench) -> Result<SimPath> {
    let (d, stages) = deck(m, pb)?;
    let r = runner.run(&d)?;
    let g = |k: &str| r.get(k).copied().ok_or_else(|| err!(724, "path: measure {k} missing"));
    let (tr, tf) = (g("t_in_rise")?, g("t_in_fall")?);
    let mut p = SimPath { rise: vec![], fall: vec![] };
    for (k, (inst, _)) in stages.iter().enumerate() {
        p.rise.push((inst.clone(), (g(&format!("t{k}_1"))? - tr) * 1e9));
        p.fall.push((inst.clone(), (g(&format!("t{k}_2"))? - tf) * 1e9));
    }
    Ok(p)
}
