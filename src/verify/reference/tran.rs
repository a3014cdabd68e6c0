//! The reference transient (templates/ref_tran.sp): one instance of the kit's cell, or of a
//! damaged copy the reference builds on its own (`breakdown`), one input edge per run, the
//! kit's full model library and its cell netlist file included whole. The ramp, the window,
//! the thresholds, the `.measure` lines and their reading are this module's own; only
//! `deck::fill` (plain `{{key}}` substitution) and the runner are shared with characterisation.

use super::breakdown::RefBreakdown;
use super::kit::{KitHeader, cells_spice, full_models, subckt_ports};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::{Kit, MODEL_SECTION};
use crate::run::Measures;
use std::path::PathBuf;

pub const REF_TRAN: &str = include_str!("../../../templates/ref_tran.sp");

/// Fixed max step, ns, on every edge alike: the project's own ceiling of 0.5 ps for the
/// reference (the specification states none), a quarter of P5's 2 ps. ngspice interpolates a
/// crossing between time points, so a measure moves by far less than the step: characterisation's
/// sized steps, each at least 0.5 ps, stay within 0.06 ps of a 0.1 ps-step run (tests/step.rs).
pub const STEP_NS: f64 = 0.0005;

/// The ramp starts this long after the DC operating point, ns.
pub const T0_NS: f64 = 0.1;

/// Window after the ramp ends, ns: fixed, so that nothing about the arc is assumed. The
/// slowest edge of the eight cells at the largest grid load (about 1.5 ns 20-80 %) settles
/// within `SETTLE_FRACTION` of its rail well inside it; a run that does not is error 767.
pub const WINDOW_NS: f64 = 10.0;

/// The output's last level is read this long before tstop, ns (FIND at tstop itself can miss).
pub const END_BEFORE_NS: f64 = 0.01;

/// A settled output lies within this fraction of nom_voltage of a rail at the end (a fresh
/// cell), and moves less than it over the window's last `FLAT_NS` (every cell).
pub const SETTLE_FRACTION: f64 = 0.01;

/// The stretch at the end of the window over which the output must hold still, ns. A damaged
/// copy's output need not end at a rail (inv_2 P1 holds its low level at 0.122 V), so for it
/// this is the whole settling rule.
pub const FLAT_NS: f64 = 1.0;

/// One cell as the reference simulates it: the kit's netlist file, the full models, the
/// kit header, the subckt's port order and the cell's outputs (from the Liberty under test).
#[derive(Debug, Clone)]
pub struct RefCell {
    pub name: String,
    pub header: KitHeader,
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub outputs: Vec<String>,
    /// A damaged copy's subckt text (`breakdown`), defined in the deck after the kit's
    /// netlist; `name` is then the copy's. None: the kit's own cell.
    pub copy: Option<String>,
}

impl RefCell {
    pub fn new(kit: &Kit, header: &KitHeader, cell: &str, outputs: &[String]) -> Result<RefCell> {
        let netlist = cells_spice(kit);
        let text = std::fs::read_to_string(&netlist).map_err(|e| err!(766, "{}: {e}", netlist.display()))?;
        Ok(RefCell {
            name: cell.to_string(),
            header: header.clone(),
            models: full_models(kit),
            netlist,
            ports: subckt_ports(&text, cell)?,
            outputs: outputs.to_vec(),
            copy: None,
        })
    }

    /// The kit's `cell` with the reference's own breakdown source `b` (a copy under the name
    /// `b` gives it, with the kit cell's ports).
    pub fn damaged(kit: &Kit, header: &KitHeader, cell: &str, outputs: &[String], b: &RefBreakdown) -> Result<RefCell> {
        let mut c = RefCell::new(kit, header, cell, outputs)?;
        let text = std::fs::read_to_string(&c.netlist).map_err(|e| err!(766, "{}: {e}", c.netlist.display()))?;
        let (name, copy) = b.subckt(&text, cell, outputs)?;
        c.name = name;
        c.copy = Some(copy);
        Ok(c)
    }
}

/// One reference run: an arc in one state (side inputs at their levels), one input edge, one
/// (input transition, load) point.
#[derive(Debug, Clone, PartialEq)]
pub struct RefPoint {
    pub pin: String,
    pub related_pin: String,
    pub side: Vec<(String, bool)>,
    pub input_rises: bool,
    /// input_net_transition, ns
    pub slew: f64,
    /// total_output_net_capacitance, pF
    pub load: f64,
}

impl RefPoint {
    /// `B1.Y.A1_0.A2_1.rise`: unique per run of a cell at one point, for deck names.
    pub fn tag(&self) -> String {
        let mut s = format!("{}.{}", self.related_pin, self.pin);
        for (p, v) in &self.side {
            s += &format!(".{p}_{}", u8::from(*v));
        }
        s + if self.input_rises { ".rise" } else { ".fall" }
    }
}

/// What one reference run measured: the output edge, read from the levels, and its delay and
/// transition in Liberty's terms (ns).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RefEdge {
    pub output_rises: bool,
    pub delay: f64,
    pub transition: f64,
    /// Output level at the start of the input ramp and at the end of the window, V.
    pub v_before: f64,
    pub v_end: f64,
}

/// A number as ngspice text (Rust's shortest round-trip form, never an exponent).
fn num(x: f64) -> String {
    format!("{x}")
}

/// ns as ngspice text, to the femtosecond (no float noise in the deck).
fn ns(x: f64) -> String {
    format!("{}n", num((x * 1e6).round() / 1e6))
}

/// The full 0..VDD duration of an input ramp, ns: Liberty's input_net_transition is the time
/// between the slew thresholds divided by slew_derate_from_library.
pub fn full_ramp(h: &KitHeader, slew: f64, rises: bool) -> f64 {
    let (lower, upper) = if rises {
        (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise)
    } else {
        (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall)
    };
    slew * h.slew_derate_from_library * 100.0 / (upper - lower)
}

/// (ramp start, ramp end, stop, last level read), ns.
pub fn window(h: &KitHeader, p: &RefPoint) -> (f64, f64, f64, f64) {
    let t1 = T0_NS + full_ramp(h, p.slew, p.input_rises);
    let tstop = t1 + WINDOW_NS;
    (T0_NS, t1, tstop, tstop - END_BEFORE_NS)
}

/// The deck of one reference run.
pub fn deck(c: &RefCell, p: &RefPoint, tag: &str) -> Result<Deck> {
    let h = &c.header;
    let vdd = h.nom_voltage;
    let v = |pct: f64| num(vdd * pct / 100.0);
    let name = format!("{}.ref.{}.{tag}", c.name, p.tag());
    let mut conn = Vec::new();
    let (mut supplies, mut sides) = (Vec::new(), Vec::new());
    for port in &c.ports {
        let node = if *port == p.related_pin {
            "in".to_string()
        } else if *port == p.pin {
            "out".to_string()
        } else if let Some(volts) = h.supply(port) {
            let n = format!("sup_{}", port.to_ascii_lowercase());
            supplies.push(format!("Vsup_{} {n} 0 {}", port.to_ascii_lowercase(), num(volts)));
            n
        } else if let Some((_, high)) = p.side.iter().find(|(s, _)| s == port) {
            let n = format!("side_{}", port.to_ascii_lowercase());
            sides.push(format!("Vside_{} {n} 0 {}", port.to_ascii_lowercase(), num(if *high { vdd } else { 0.0 })));
            n
        } else if c.outputs.contains(port) {
            format!("nc_{}", port.to_ascii_lowercase())
        } else {
            return Err(err!(766, "reference deck {name}: port {port} of {} has no connection", c.name));
        };
        conn.push(node);
    }
    for (s, _) in &p.side {
        if !c.ports.contains(s) {
            return Err(err!(766, "reference deck {name}: side input {s} is not a port of {}", c.name));
        }
    }
    let (t0, t1, tstop, t_end) = window(h, p);
    let (v_from, v_to, in_edge, v_in) = if p.input_rises {
        (0.0, vdd, "RISE", h.input_threshold_pct_rise)
    } else {
        (vdd, 0.0, "FALL", h.input_threshold_pct_fall)
    };
    let state: Vec<String> = p.side.iter().map(|(s, l)| format!("{s}={}", u8::from(*l))).collect();
    let vars = [
        ("cell", c.name.clone()),
        ("related_pin", p.related_pin.clone()),
        ("pin", p.pin.clone()),
        ("state", if state.is_empty() { "no side inputs".into() } else { state.join(" ") }),
        ("edge", (if p.input_rises { "rises" } else { "falls" }).into()),
        ("slew", num(p.slew)),
        ("load", num(p.load)),
        ("models", c.models.display().to_string()),
        ("section", MODEL_SECTION.to_string()),
        ("netlist", c.netlist.display().to_string()),
        ("copy", c.copy.clone().unwrap_or_else(|| "* the kit's own subckt, from the file included above".into())),
        ("temp", num(h.nom_temperature)),
        ("supplies", supplies.join("\n")),
        ("sides", if sides.is_empty() { "* no side inputs".into() } else { sides.join("\n") }),
        ("v_from", num(v_from)),
        ("v_to", num(v_to)),
        ("t0", ns(t0)),
        ("t1", ns(t1)),
        ("conn", conn.join(" ")),
        ("step", ns(STEP_NS)),
        ("tstop", ns(tstop)),
        ("v_in", v(v_in)),
        ("in_edge", in_edge.into()),
        ("t_end", ns(t_end)),
        ("t_late", ns(t_end - FLAT_NS)),
        ("v_out_rise", v(h.output_threshold_pct_rise)),
        ("v_out_fall", v(h.output_threshold_pct_fall)),
        ("v_lo_rise", v(h.slew_lower_threshold_pct_rise)),
        ("v_hi_rise", v(h.slew_upper_threshold_pct_rise)),
        ("v_lo_fall", v(h.slew_lower_threshold_pct_fall)),
        ("v_hi_fall", v(h.slew_upper_threshold_pct_fall)),
    ];
    fill(&name, REF_TRAN, &vars)
}

fn get(d: &Deck, m: &Measures, k: &str) -> Result<f64> {
    match m.get(k) {
        Some(v) if v.is_finite() => Ok(*v),
        Some(v) => Err(err!(768, "reference deck {}: measure {k} is {v}", d.name)),
        None => Err(err!(768, "reference deck {}: measure {k} missing", d.name)),
    }
}

/// The output edge of one run. The direction comes from the levels before and after; an
/// output that does not end within `SETTLE_FRACTION` of a rail (window too short) or does not
/// cross half the supply between the two levels is an error naming the deck.
pub fn read(c: &RefCell, d: &Deck, m: &Measures) -> Result<RefEdge> {
    let h = &c.header;
    let vdd = h.nom_voltage;
    let (v_before, v_late, v_end) = (get(d, m, "v_before")?, get(d, m, "v_late")?, get(d, m, "v_end")?);
    let margin = SETTLE_FRACTION * vdd;
    if c.copy.is_none() && v_end.abs().min((v_end - vdd).abs()) > margin {
        return Err(err!(
            767,
            "reference deck {}: output not settled at the end of the window ({v_end:.4} V, more than {margin:.4} V \
             from either rail): window too short",
            d.name
        ));
    }
    if (v_end - v_late).abs() > margin {
        return Err(err!(
            767,
            "reference deck {}: output still moving at the end of the window ({v_late:.4} V {FLAT_NS} ns before \
             the last level, {v_end:.4} V at it; more than {margin:.4} V): window too short",
            d.name
        ));
    }
    if (v_end - v_before).abs() < 0.5 * vdd {
        return Err(err!(
            767,
            "reference deck {}: output did not switch ({v_before:.4} V before the edge, {v_end:.4} V at the end)",
            d.name
        ));
    }
    let output_rises = v_end > v_before;
    let dir = if output_rises { "rise" } else { "fall" };
    let t = |q: &str| get(d, m, &format!("out_{q}_{dir}"));
    let t_in = get(d, m, "t_in")?;
    let delay = (t("th")? - t_in) * 1e9;
    let transition = (t("hi")? - t("lo")?).abs() * 1e9 / h.slew_derate_from_library;
    Ok(RefEdge { output_rises, delay, transition, v_before, v_end })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::verify::bound::ARITH;

    fn header() -> KitHeader {
        KitHeader {
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_lower_threshold_pct_fall: 10.0,
            slew_upper_threshold_pct_fall: 90.0,
            slew_derate_from_library: 0.5,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            voltage_map: vec![("VPWR".into(), 1.8), ("VGND".into(), 0.0), ("VPB".into(), 1.8), ("VNB".into(), 0.0)],
        }
    }

    fn cell() -> RefCell {
        RefCell {
            name: "sky130_fd_sc_hd__x".into(),
            header: header(),
            models: "/m.lib".into(),
            netlist: "/c.spice".into(),
            ports: ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"].map(String::from).to_vec(),
            outputs: vec!["Y".into(), "Z".into()],
            copy: None,
        }
    }

    fn point(rises: bool) -> RefPoint {
        RefPoint {
            pin: "Y".into(),
            related_pin: "A".into(),
            side: vec![("B".into(), true)],
            input_rises: rises,
            slew: 0.3,
            load: 0.01,
        }
    }

    #[test]
    fn ramp_follows_the_header_thresholds_and_derate() {
        let h = header();
        let same = |got: f64, want: f64| ARITH.figure("ref.ramp", got, want, "").met();
        assert!(same(full_ramp(&h, 0.3, true), 0.3 * 0.5 * 100.0 / 60.0));
        assert!(same(full_ramp(&h, 0.3, false), 0.3 * 0.5 * 100.0 / 80.0));
    }

    #[test]
    fn deck_connects_every_port_and_measures_last_crossings() {
        let d = deck(&cell(), &point(false), "p0").unwrap();
        println!("{}", d.text);
        assert!(d.text.contains("Xdut in side_b sup_vgnd sup_vnb sup_vpb sup_vpwr out nc_z sky130_fd_sc_hd__x\n"));
        assert!(d.text.contains("Vside_b side_b 0 1.8\n") && d.text.contains("Vsup_vgnd sup_vgnd 0 0\n"));
        assert!(d.text.contains("Vin in 0 PWL(0 1.8 0.1n 1.8 0.2875n 0)\n"), "{}", d.text);
        assert!(d.text.contains(".tran 0.0005n 10.2875n 0 0.0005n\n"));
        assert!(d.text.contains(".meas tran out_hi_fall WHEN v(out)=1.62 CROSS=LAST\n"));
        assert!(d.text.contains(".meas tran t_in WHEN v(in)=0.9 FALL=1\n"));
        assert!(!d.text.lines().any(|l| l.starts_with(".option")));
        assert!(d.text.contains(".meas tran v_late FIND v(out) AT=9.2775n\n"), "{}", d.text);
        assert_eq!(d.measures().len(), 10);
        let mut p = point(true);
        p.side.clear();
        assert_eq!(deck(&cell(), &p, "p0").unwrap_err().code, 766);
    }

    #[test]
    fn direction_comes_from_the_levels_and_a_short_window_is_an_error() {
        let c = cell();
        let d = deck(&c, &point(true), "p0").unwrap();
        let mut m: Measures = [
            ("t_in", 0.25e-9),
            ("v_before", 1.8),
            ("v_late", 0.002),
            ("v_end", 0.001),
            ("out_th_rise", 9e-9),
            ("out_th_fall", 0.35e-9),
            ("out_lo_rise", 9e-9),
            ("out_hi_rise", 9e-9),
            ("out_lo_fall", 0.45e-9),
            ("out_hi_fall", 0.3e-9),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect();
        let e = read(&c, &d, &m).unwrap();
        assert!(!e.output_rises);
        let same = |got: f64, want: f64| ARITH.figure("ref.read", got, want, "").met();
        assert!(same(e.delay, 0.1) && same(e.transition, 0.3), "{e:?}");
        m.insert("v_end".into(), 0.05);
        let err = read(&c, &d, &m).unwrap_err();
        assert!(err.code == 767 && err.msg.contains(&d.name), "{err}");
        m.insert("v_end".into(), 1.79);
        assert_eq!(read(&c, &d, &m).unwrap_err().code, 767);
        m.insert("v_end".into(), f64::NAN);
        assert_eq!(read(&c, &d, &m).unwrap_err().code, 768);
        // At a rail but still moving over the last FLAT_NS: 767 too.
        m.insert("v_end".into(), 0.001);
        m.insert("v_late".into(), 0.03);
        assert_eq!(read(&c, &d, &m).unwrap_err().code, 767);
        // A damaged copy may end off the rails (a raised low level), if it holds still there.
        let mut dc = cell();
        dc.copy = Some(".subckt sky130_fd_sc_hd__x__ref_p1_x0 A B VGND VNB VPB VPWR Y Z\n.ends\n".into());
        dc.name = "sky130_fd_sc_hd__x__ref_p1_x0".into();
        let dd = deck(&dc, &point(true), "p0").unwrap();
        assert!(
            dd.text.contains("\n.subckt sky130_fd_sc_hd__x__ref_p1_x0 A B")
                && dd.text.contains(" out nc_z sky130_fd_sc_hd__x__ref_p1_x0\n")
        );
        m.insert("v_end".into(), 0.122);
        m.insert("v_late".into(), 0.123);
        let e = read(&dc, &dd, &m).unwrap();
        assert!(!e.output_rises && same(e.v_end, 0.122), "{e:?}");
        assert_eq!(read(&c, &d, &m).unwrap_err().code, 767, "a fresh cell must end at a rail");
        m.insert("v_late".into(), 0.2);
        assert_eq!(read(&dc, &dd, &m).unwrap_err().code, 767, "still moving");
    }
}
