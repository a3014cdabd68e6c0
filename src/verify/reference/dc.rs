//! DC operating points by a deck of its own (`templates/ref_op.sp`), to play characterisation's
//! DC transfer curves back against: the output of a cell, the kit's or a damaged copy, at given
//! voltages of one input with every other input at a fixed level (an arc state).
//! Characterisation sweeps its own bench in one `.dc` analysis; here every point is an operating
//! point of its own (`op`), on a deck that shares only the kit's netlist with characterisation
//! for a fresh cell; a damaged copy is characterisation's own subckt text (the kit's with its
//! breakdown source line), handed in, so it plays back what characterisation placed (a listed
//! miss in UNMET.md).
//!
//! One deck per cell (or copy) holds every state and point: the full model library's ~5 s load
//! is paid once per ngspice process. The runner reads `print v_<k>` after
//! `let v_<k> = v(out_<pin>)` as the measure `v_<k>` (`Deck::measures`).

use super::kit::{self, KitHeader};
use super::ports::{connections, level, node, supplies, without_level};
use crate::deck::{Deck, fill};
use crate::err;
use crate::error::Result;
use crate::kit::Kit;
use crate::kit::cell::Subckt;
use crate::run::{Measures, Runner};

pub const TEMPLATE: &str = include_str!("../../../templates/ref_op.sp");

/// One arc state and the input voltages its output is read at.
#[derive(Debug, Clone, PartialEq)]
pub struct OpState {
    /// The input swept.
    pub input: String,
    /// The output read.
    pub output: String,
    /// Every other input at its level (true: VDD, false: 0 V).
    pub side: Vec<(String, bool)>,
    /// Input voltages, V, each within 0..=VDD, read in this order.
    pub at: Vec<f64>,
}

impl OpState {
    /// `A -> Y` or `A -> Y (B=1 C=0)`.
    pub fn describe(&self) -> String {
        let arc = format!("{} -> {}", self.input, self.output);
        if self.side.is_empty() {
            return arc;
        }
        let side: Vec<String> = self.side.iter().map(|(p, l)| format!("{p}={}", u8::from(*l))).collect();
        format!("{arc} ({})", side.join(" "))
    }
}

/// A cell to play back: the kit's cell by name, or a copy of it defined in the deck under its
/// own name (a damaged variant as characterised), with its states.
#[derive(Debug, Clone)]
pub struct OpDut {
    /// The kit's cell (its ports are read from the kit's netlist).
    pub cell: String,
    /// Its input pins: each gets a DC source of its own.
    pub inputs: Vec<String>,
    /// Its output pins: each left unloaded on a node of its own. Every port is a supply (the
    /// header's voltage_map), an input or an output.
    pub outputs: Vec<String>,
    /// A copy with its own name (and the kit's ports) to define in the deck and read instead of
    /// the kit's cell.
    pub copy: Option<Subckt>,
    pub states: Vec<OpState>,
}

impl OpDut {
    /// The subckt the deck instantiates.
    pub fn name(&self) -> &str {
        self.copy.as_ref().map_or(&self.cell, |c| &c.name)
    }
}

/// A voltage as ngspice reads it back: the shortest decimal that round-trips the f64, so every
/// input voltage is played back exactly as given (0.7234567 stays 0.7234567).
fn volts(v: f64) -> String {
    // -0 reads as 0 anyway; written plain.
    format!("{}", if v == 0.0 { 0.0 } else { v })
}

/// One dut's deck builder: its ports, inputs and supplies as the kit gives them.
pub struct OpBench<'a> {
    pub dut: &'a OpDut,
    pub header: &'a KitHeader,
    pub models: String,
    pub cells: String,
    /// The kit subckt's ports, in order.
    pub ports: Vec<String>,
    /// The inputs, in port order.
    pub inputs: Vec<String>,
    /// The copy as the deck defines it.
    pub copy_text: Option<String>,
}

impl<'a> OpBench<'a> {
    /// Checks the dut against the kit's netlist (every port a supply, an input or an output; a
    /// copy with the kit's ports under another name), and every state: an input swept, an output
    /// read, every other input at one level, at least one point, every point within 0..=VDD.
    pub fn new(dut: &'a OpDut, header: &'a KitHeader, kit: &Kit, netlist_text: &str) -> Result<OpBench<'a>> {
        let cell = &dut.cell;
        let ports = kit::subckt_ports(netlist_text, cell)?;
        if let Some(c) = &dut.copy {
            if c.name == *cell {
                return Err(err!(776, "a copy of {cell} under the kit's own name cannot be told from the kit's cell"));
            }
            if c.ports != ports {
                return Err(err!(773, "{}: ports {:?} differ from the kit's {cell} {:?}", c.name, c.ports, ports));
            }
        }
        let signal = |p: &String| ports.contains(p) && header.supply(p).is_none();
        if let Some(p) = dut.inputs.iter().find(|p| !signal(p)) {
            return Err(err!(773, "{cell}: input {p} is not a signal port of the kit's netlist"));
        }
        if let Some(p) = dut.outputs.iter().find(|p| !signal(p) || dut.inputs.contains(p)) {
            return Err(err!(773, "{cell}: output {p} is not a signal port of the kit's netlist, or is an input"));
        }
        if let Some(p) = ports.iter().find(|p| signal(p) && !dut.inputs.contains(p) && !dut.outputs.contains(p)) {
            return Err(err!(773, "{cell}: port {p} is neither a supply, an input nor an output"));
        }
        if dut.states.is_empty() {
            return Err(err!(773, "{cell}: no state to play back"));
        }
        let inputs: Vec<String> = ports.iter().filter(|p| dut.inputs.contains(p)).cloned().collect();
        let vdd = header.nom_voltage;
        for s in &dut.states {
            let what = || format!("{} state {}", dut.name(), s.describe());
            if !inputs.contains(&s.input) {
                return Err(err!(773, "{}: {} is not an input", what(), s.input));
            }
            if !dut.outputs.contains(&s.output) {
                return Err(err!(773, "{}: {} is not an output", what(), s.output));
            }
            for (k, (p, _)) in s.side.iter().enumerate() {
                if !inputs.contains(p) || *p == s.input || s.side[..k].iter().any(|(q, _)| q == p) {
                    return Err(err!(773, "{}: side input {p} is not another input, or is given twice", what()));
                }
            }
            if let Some(p) = without_level(&inputs, &s.input, &s.side) {
                return Err(err!(773, "{}: input {p} has no level", what()));
            }
            if s.at.is_empty() {
                return Err(err!(773, "{}: no input voltage to play back", what()));
            }
            if let Some(v) = s.at.iter().find(|v| !(0.0..=vdd).contains(*v)) {
                return Err(err!(774, "{}: input voltage {v} V is outside 0..{} V", what(), volts(vdd)));
            }
        }
        Ok(OpBench {
            dut,
            header,
            models: kit::full_models(kit).display().to_string(),
            cells: kit::cells_spice(kit).display().to_string(),
            ports,
            inputs,
            copy_text: dut.copy.as_ref().map(|c| c.to_spice().trim_end().to_string()),
        })
    }

    pub fn vdd(&self) -> f64 {
        self.header.nom_voltage
    }

    /// The control block: per point k (numbered over all states in order) the sources set for
    /// it (every input when a state starts, then the swept one), `op` and `print v_<k>`, the
    /// voltage of the state's own output.
    fn steps(&self) -> String {
        let mut s = String::new();
        let mut k = 0;
        for st in &self.dut.states {
            for (j, v) in st.at.iter().enumerate() {
                s += "destroy all\n";
                if j == 0 {
                    for p in &self.inputs {
                        let dc = level(&st.side, p, *v, self.vdd());
                        s += &format!("alter vin_{} dc = {}\n", node(p), volts(dc));
                    }
                } else {
                    s += &format!("alter vin_{} dc = {}\n", node(&st.input), volts(*v));
                }
                s += &format!("op\nlet v_{k} = v(out_{})\nprint v_{k}\n", node(&st.output));
                k += 1;
            }
        }
        s.pop();
        s
    }

    /// The deck of every state and point.
    pub fn deck(&self) -> Result<Deck> {
        let supplies = supplies(&self.ports, self.header, volts);
        let inputs: Vec<String> = self.inputs.iter().map(|p| format!("Vin_{n} in_{n} 0 DC 0", n = node(p))).collect();
        let copy =
            self.copy_text.clone().unwrap_or_else(|| "* the kit's own subckt, from the file included above".into());
        let vars = [
            ("dut", self.dut.name().to_string()),
            ("cell", self.dut.cell.clone()),
            ("models", self.models.clone()),
            ("cells", self.cells.clone()),
            ("copy", copy),
            ("temp", volts(self.header.nom_temperature)),
            ("supplies", supplies.join("\n")),
            ("inputs", inputs.join("\n")),
            ("conn", connections(&self.ports, self.header, &self.inputs, "out")),
            ("steps", self.steps()),
        ];
        fill(&format!("{}.ref_op", self.dut.name()), TEMPLATE, &vars)
    }

    /// The output voltages, per state, in point order.
    pub fn levels(&self, m: &Measures) -> Result<Vec<Vec<f64>>> {
        let mut k = 0;
        let mut out = Vec::new();
        for st in &self.dut.states {
            let mut v = Vec::new();
            for at in &st.at {
                let x = m.get(&format!("v_{k}")).copied().unwrap_or(f64::NAN);
                if !x.is_finite() {
                    return Err(err!(
                        775,
                        "{} state {}: no finite output at {} V (v_{k})",
                        self.dut.name(),
                        st.describe(),
                        volts(*at)
                    ));
                }
                v.push(x);
                k += 1;
            }
            out.push(v);
        }
        Ok(out)
    }
}

/// Every dut's deck on the runner (one run each, all in one `run_all`); per dut, per state, the
/// output voltage at each input voltage, in order. Every dut is checked before any run.
pub fn playback(runner: &Runner, kit: &Kit, duts: &[OpDut]) -> Result<Vec<Vec<Vec<f64>>>> {
    let header = KitHeader::read(kit)?;
    let p = kit::cells_spice(kit);
    let net = std::fs::read_to_string(&p).map_err(|e| err!(773, "{}: {e}", p.display()))?;
    let benches: Vec<OpBench> = duts.iter().map(|d| OpBench::new(d, &header, kit, &net)).collect::<Result<_>>()?;
    let decks: Vec<Deck> = benches.iter().map(OpBench::deck).collect::<Result<_>>()?;
    let res = runner.run_all(&decks)?;
    benches.iter().zip(&res).zip(&decks).map(|((b, m), d)| b.levels(m).map_err(|e| d.blame(e))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::cell::read_subckt;

    fn header() -> KitHeader {
        let lib = "library (x) {\n  voltage_map(\"VPWR\", 1.8);\n  voltage_map(\"VGND\", 0.0);\n  \
                   voltage_map(\"VPB\", 1.8);\n  voltage_map(\"VNB\", 0.0);\n  \
                   input_threshold_pct_fall : 50.0;\n  input_threshold_pct_rise : 50.0;\n  nom_temperature : 25.0;\n  \
                   nom_voltage : 1.8;\n  output_threshold_pct_fall : 50.0;\n  output_threshold_pct_rise : 50.0;\n  \
                   slew_derate_from_library : 1.0;\n  slew_lower_threshold_pct_fall : 20.0;\n  \
                   slew_lower_threshold_pct_rise : 20.0;\n  slew_upper_threshold_pct_fall :  80.0;\n  \
                   slew_upper_threshold_pct_rise :  80.0;\n}\n";
        KitHeader::parse(lib).unwrap()
    }

    /// Two inputs, two outputs (so each state must read its own).
    const NET: &str = ".subckt nokit__ab A B VGND VNB VPB VPWR X Y\nX0 Y A VGND VNB nfet w=1 l=1\n\
                       X1 X B VGND VNB nfet w=1 l=1\n.ends\n";

    fn kit() -> Kit {
        Kit { root: std::path::PathBuf::from("/nokit") }
    }

    fn st(input: &str, output: &str, side: &[(&str, bool)], at: &[f64]) -> OpState {
        let side = side.iter().map(|(p, l)| (p.to_string(), *l)).collect();
        OpState { input: input.into(), output: output.into(), side, at: at.to_vec() }
    }

    fn dut(copy: Option<Subckt>, states: Vec<OpState>) -> OpDut {
        let pins = |p: &[&str]| p.iter().map(|s| s.to_string()).collect();
        OpDut { cell: "nokit__ab".into(), inputs: pins(&["B", "A"]), outputs: pins(&["Y", "X"]), copy, states }
    }

    fn copy() -> Subckt {
        let mut c = read_subckt(NET, "nokit__ab").unwrap();
        c.name = "nokit__ab__obd_p2_x0".into();
        c.extra.push("Bobd_x0 A Y I={1e-6*V(A,Y)}".into());
        c
    }

    #[test]
    fn deck_steps_each_state_with_its_levels_and_reads_its_own_output() {
        let (h, k) = (header(), kit());
        let d = dut(
            Some(copy()),
            vec![st("A", "Y", &[("B", true)], &[0.0, 0.7234567, 1.8]), st("B", "X", &[("A", false)], &[0.9000001])],
        );
        let b = OpBench::new(&d, &h, &k, NET).unwrap();
        assert_eq!(b.inputs, ["A", "B"], "port order");
        let deck = b.deck().unwrap();
        let t = &deck.text;
        assert_eq!(deck.name, "nokit__ab__obd_p2_x0.ref_op");
        assert!(t.contains(&format!(".lib \"{}\" tt\n", kit::full_models(&k).display())), "{t}");
        assert!(t.contains(&format!(".include \"{}\"\n", kit::cells_spice(&k).display())));
        // The copy defined in the deck under its own name, and instantiated.
        assert!(t.contains(".subckt nokit__ab__obd_p2_x0 A B VGND VNB VPB VPWR X Y\n"));
        assert!(t.contains("Bobd_x0 A Y I={1e-6*V(A,Y)}\n.ends nokit__ab__obd_p2_x0\n"));
        assert!(t.contains("\nXdut in_a in_b sup_vgnd sup_vnb sup_vpb sup_vpwr out_x out_y nokit__ab__obd_p2_x0\n"));
        assert!(t.contains(".temp 25\n"));
        let sources = "Vsup_vgnd sup_vgnd 0 0\nVsup_vnb sup_vnb 0 0\nVsup_vpb sup_vpb 0 1.8\nVsup_vpwr sup_vpwr 0 1.8\n\
                       Vin_a in_a 0 DC 0\nVin_b in_b 0 DC 0\n";
        assert!(t.contains(sources), "{t}");
        // Outputs unloaded: no element on them but the cell.
        let on_outputs: Vec<&str> =
            t.lines().filter(|l| l.contains("out_") && !l.starts_with('*') && !l.starts_with("let ")).collect();
        assert_eq!(on_outputs.len(), 1, "{on_outputs:?}");
        let steps = ".control\nset numdgt=12\n\
                     destroy all\nalter vin_a dc = 0\nalter vin_b dc = 1.8\nop\nlet v_0 = v(out_y)\nprint v_0\n\
                     destroy all\nalter vin_a dc = 0.7234567\nop\nlet v_1 = v(out_y)\nprint v_1\n\
                     destroy all\nalter vin_a dc = 1.8\nop\nlet v_2 = v(out_y)\nprint v_2\n\
                     destroy all\nalter vin_a dc = 0\nalter vin_b dc = 0.9000001\nop\nlet v_3 = v(out_x)\nprint v_3\n\
                     .endc\n.end\n";
        assert!(t.ends_with(steps), "{t}");
        assert_eq!(deck.measures(), ["v_0", "v_1", "v_2", "v_3"]);
        // Read back per state, in point order.
        let m: Measures = [("v_0", 1.8), ("v_1", 1.2), ("v_2", 0.0), ("v_3", 0.5)]
            .into_iter()
            .map(|(k, v)| (k.to_string(), v))
            .collect();
        assert_eq!(b.levels(&m).unwrap(), [vec![1.8, 1.2, 0.0], vec![0.5]]);
        let mut bad = m.clone();
        bad.insert("v_3".into(), f64::NAN);
        assert_eq!(b.levels(&bad).unwrap_err().code, 775);
        bad.remove("v_1");
        assert_eq!(b.levels(&bad).unwrap_err().code, 775);
        // The kit's own cell: no copy, its own name.
        let fresh = dut(None, vec![st("A", "Y", &[("B", false)], &[0.5])]);
        let deck = OpBench::new(&fresh, &h, &k, NET).unwrap().deck().unwrap();
        assert!(deck.text.contains("* the kit's own subckt") && deck.text.contains(" out_y nokit__ab\n"));
        assert_eq!(deck.name, "nokit__ab.ref_op");
    }

    #[test]
    fn input_voltages_hold_every_digit() {
        for v in [0.7234567, 0.000001, 1.799999, 0.1 + 0.2, 1.0 / 3.0] {
            assert_eq!(volts(v).parse::<f64>().unwrap(), v, "{}", volts(v));
        }
        assert_eq!(volts(-0.0), "0");
        assert_eq!(volts(0.000001), "0.000001");
    }

    #[test]
    fn bad_duts_and_states_are_refused() {
        let (h, k) = (header(), kit());
        let good = || st("A", "Y", &[("B", true)], &[0.9]);
        let code = |d: OpDut| OpBench::new(&d, &h, &k, NET).err().map(|e| e.code);
        assert_eq!(code(dut(None, vec![good()])), None);
        // Input voltages outside 0..VDD, or not numbers.
        for v in [-0.001, 1.8001, f64::NAN, f64::INFINITY] {
            assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true)], &[0.0, v])])), Some(774), "{v}");
        }
        assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true)], &[0.0, 1.8])])), None, "both rails");
        // States.
        assert_eq!(code(dut(None, vec![])), Some(773), "no state");
        assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true)], &[])])), Some(773), "no point");
        assert_eq!(code(dut(None, vec![st("A", "Y", &[], &[0.9])])), Some(773), "B has no level");
        assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true), ("B", false)], &[0.9])])), Some(773), "B twice");
        assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true), ("A", true)], &[0.9])])), Some(773), "A swept");
        assert_eq!(code(dut(None, vec![st("A", "Y", &[("B", true), ("Z", true)], &[0.9])])), Some(773), "no Z");
        assert_eq!(code(dut(None, vec![st("Y", "X", &[("A", true), ("B", true)], &[0.9])])), Some(773), "Y swept");
        assert_eq!(code(dut(None, vec![st("A", "B", &[], &[0.9])])), Some(773), "input read");
        assert_eq!(code(dut(None, vec![st("A", "VPWR", &[("B", true)], &[0.9])])), Some(773), "supply read");
        // Pins of the dut.
        let mut d = dut(None, vec![good()]);
        d.outputs.retain(|p| p != "X");
        assert_eq!(code(d), Some(773), "X is left out");
        let mut d = dut(None, vec![good()]);
        d.outputs.push("VPWR".into());
        assert_eq!(code(d), Some(773), "a supply is no output");
        let mut d = dut(None, vec![good()]);
        d.inputs.push("VGND".into());
        assert_eq!(code(d), Some(773), "a supply is no input");
        let mut d = dut(None, vec![good()]);
        d.outputs.push("A".into());
        assert_eq!(code(d), Some(773), "an input is no output");
        // Copies.
        let mut c = copy();
        c.name = "nokit__ab".into();
        assert_eq!(code(dut(Some(c), vec![good()])), Some(776));
        let mut c = copy();
        c.ports.swap(6, 7);
        assert_eq!(code(dut(Some(c), vec![good()])), Some(773), "ports reordered");
        // A cell the netlist lacks.
        assert_eq!(OpBench::new(&dut(None, vec![good()]), &h, &k, "").err().unwrap().code, 761);
    }
}
