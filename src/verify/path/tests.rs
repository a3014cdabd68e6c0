//! Path decks without ngspice: node names, measures, errors, the manifest.

use super::*;
use crate::deck::stimulus::fmt;
use crate::kit::cell::Subckt;
use crate::netlist::Conn;
use crate::netlist::Instance;
use crate::run::Measures;
use crate::verify::bound::ARITH;

/// A written sample's Liberty (samples/).
pub(super) fn lib(cell: &str) -> Library {
    let p = format!("{}/samples/meltcalc_sky130_fd_sc_hd__{cell}__tt_025C_1v80.lib", env!("CARGO_MANIFEST_DIR"));
    crate::liberty::read_library_file(Path::new(&p)).unwrap()
}

/// A subckt with the kit's port order and no devices: enough for the deck's text.
pub(super) fn subckt(cell: &str, ports: &[&str]) -> Subckt {
    Subckt {
        name: format!("sky130_fd_sc_hd__{cell}"),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        devices: vec![],
        extra: vec![],
    }
}

fn inst(cell: &str, name: &str, conns: &[(&str, &str)]) -> Instance {
    Instance {
        cell: format!("sky130_fd_sc_hd__{cell}"),
        name: name.into(),
        conns: conns
            .iter()
            .map(|(p, n)| {
                let c = match *n {
                    "1'b0" => Conn::Const(false),
                    "1'b1" => Conn::Const(true),
                    n => Conn::Net(n.into()),
                };
                (p.to_string(), c)
            })
            .collect(),
        line: 1,
    }
}

struct Bench {
    libs: Vec<Library>,
    subckts: Vec<Subckt>,
}

fn bench() -> Bench {
    Bench {
        libs: ["inv_2", "nand3_1", "fa_1", "xor2_1"].iter().map(|c| lib(c)).collect(),
        subckts: vec![
            subckt("inv_2", &["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
            subckt("nand3_1", &["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]),
            subckt("fa_1", &["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]),
            subckt("xor2_1", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]),
        ],
    }
}

fn pb(b: &Bench) -> PathBench<'_> {
    PathBench {
        libs: &b.libs,
        subckts: &b.subckts,
        models: Path::new("/models.lib"),
        header: &b.libs[0].header,
        slew: 0.05,
        load: 0.01,
        extent: Extent::Whole,
    }
}

/// Net names that ngspice would misread or merge: a bus bit, a hierarchical name, an
/// escaped name with braces, two names that differ only in case.
fn awkward() -> Flat {
    Flat {
        name: "top".into(),
        inputs: vec!["in".into(), "A[0]".into(), "a[0]".into(), "s{x}".into()],
        outputs: vec![
            ("y".into(), Conn::Net("y".into())),
            ("co".into(), Conn::Net("u1/N3".into())),
            ("z".into(), Conn::Const(false)),
        ],
        instances: vec![
            inst("inv_2", "u1/u0", &[("A", "in"), ("Y", "u1/n3")]),
            inst("fa_1", "u1/fa", &[("A", "u1/n3"), ("B", "A[0]"), ("CIN", "a[0]"), ("COUT", "u1/N3")]),
            inst("nand3_1", "\\odd{{name}}", &[("A", "u1/N3"), ("B", "1'b1"), ("C", "s{x}"), ("Y", "y")]),
        ],
        ..Flat::default()
    }
}

fn case(s: &str) -> Vec<(String, bool)> {
    parse_case(s).unwrap()
}

#[test]
fn awkward_names_become_numbered_nodes() {
    let b = bench();
    let d = path_deck(&awkward(), &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap();
    let text = &d.deck.text;
    for line in text.lines().filter(|l| !l.starts_with('*') && !l.starts_with(".lib")) {
        for bad in ["[", "/", "{", "}", "\\"] {
            assert!(!line.contains(bad), "`{bad}` in deck line `{line}`");
        }
    }
    // u1/n3 and u1/N3 are two nodes; every net gets one.
    assert!(text.contains("* n4 u1/n3\n") && text.contains("* n5 u1/N3\n"), "{text}");
    assert!(text.contains("Vhold_n1 n1 0 1.8\n") && text.contains("Vhold_n2 n2 0 0\n"), "{text}");
    // fa_1's SUM is open, nand3_1's B tied high, the constant output carries no load.
    assert!(text.contains("x1 n4 n1 n2 0 0 vpwr vpwr n5 nc0 sky130_fd_sc_hd__fa_1\n"), "{text}");
    assert!(text.contains("x2 n5 vpwr n3 0 0 vpwr vpwr n6 sky130_fd_sc_hd__nand3_1\n"), "{text}");
    assert!(!text.contains("Vq0") && !text.contains("INTEG"), "{text}");
    // Compact (every instance here drives a switching net): each switching net's driver
    // reaches it through an ammeter, whose charge is measured.
    let mut p = pb(&b);
    p.extent = Extent::Compact;
    let c = path_deck(&awkward(), &p, "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap().deck.text;
    assert!(c.contains("x1 n4 n1 n2 0 0 vpwr vpwr n5q nc0 sky130_fd_sc_hd__fa_1\n"), "{c}");
    assert!(c.contains("x2 n5 vpwr n3 0 0 vpwr vpwr n6q sky130_fd_sc_hd__nand3_1\n"), "{c}");
    assert!(c.contains("Vq1 n5q n5 0\nFq1 0 nq1 Vq1 1\nCq1 nq1 0 1p\nRq1 nq1 0 1e12\n"), "{c}");
    assert!(c.contains(".meas tran r1_q0 FIND v(nq1) WHEN v(n5)=1.44 FALL=1 TD=0.05n\n"), "{c}");
    assert!(c.contains(".meas tran r1_q FIND v(nq1) WHEN v(n5)=0.9 FALL=1 TD=0.05n\n"), "{c}");
    assert!(
        text.contains("Cload0 n6 0 0.01p\n* output co\nCload1 n5 0 0.01p\n* output z is the constant 0: no load\n"),
        "{text}"
    );
    // in -> u1/n3 (falls) -> u1/N3 = COUT (A=1: B!=CIN, follows A, falls) -> y (rises)
    let sw: Vec<(&str, bool, usize)> =
        d.switching.iter().map(|s| (s.net.as_str(), s.high_with_from_high, s.depth)).collect();
    assert_eq!(sw, [("u1/n3", false, 1), ("u1/N3", false, 2), ("y", true, 3)]);
    assert_eq!(d.to_index, 2);
    assert!(text.contains(".meas tran r0 WHEN v(n4)=0.9 FALL=1 TD=0.05n\n"), "{text}");
    assert!(text.contains(".meas tran r2 WHEN v(n6)=0.9 RISE=1 TD=0.05n\n"), "{text}");
    assert!(text.contains(".meas tran r2_lo WHEN v(n6)=0.36 RISE=1"), "{text}");
    assert!(
        text.contains(".meas tran r2_s0 WHEN v(n6)=0.63 RISE=1")
            && text.contains(".meas tran r0_s0 WHEN v(n4)=1.17 FALL=1"),
        "{text}"
    );
    assert!(text.contains(".meas tran f2_lo WHEN v(n6)=0.36 FALL=1"), "{text}");
    assert!(text.contains(".meas tran r0_hi WHEN v(n4)=1.44 FALL=1"), "{text}");
    assert!(text.contains(".meas tran f2 WHEN v(n6)=0.9 FALL=1"), "{text}");
    assert!(text.contains(".meas tran r1_op WHEN v(n5)=0.9 RISE=1 TD=0.05n\n"), "{text}");
    assert!(text.contains(".meas tran x1_last WHEN v(n5)=0.9 CROSS=LAST\n"), "{text}");
    // fall edge after three stages of allowance
    let td: Vec<&str> = text.lines().filter(|l| l.starts_with(".meas tran f0 ")).collect();
    let t_f0: f64 = 0.05 + (2.0 * 0.05 / 0.6 + 1.0 + 30.0 * 0.01_f64).max(0.05 / 0.6) + 3.0 * STAGE_NS;
    assert!(td[0].ends_with(&format!("TD={}n", fmt(t_f0))), "{td:?} {t_f0}");
}

#[test]
fn read_walks_the_latest_input_back_from_to() {
    let b = bench();
    let mut p = pb(&b);
    p.extent = Extent::Compact;
    let d = path_deck(&awkward(), &p, "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap();
    let mut m = Measures::new();
    m.insert("t_in_rise".into(), 0.1e-9);
    m.insert("t_in_fall".into(), 5e-9);
    // (net, rise-window crossing, its slew thresholds, fall-window crossing, its thresholds)
    let at = [
        (0, 0.12e-9, (0.11e-9, 0.13e-9), 5.03e-9, (5.02e-9, 5.04e-9)),
        (1, 0.4e-9, (0.39e-9, 0.41e-9), 5.3e-9, (5.29e-9, 5.31e-9)),
        (2, 0.5e-9, (0.48e-9, 0.52e-9), 5.35e-9, (5.37e-9, 5.34e-9)),
    ];
    for (k, r, (rlo, rhi), f, (flo, fhi)) in at {
        // pC: 0.00054 pC over the 0.54 V from the first slew threshold to 0.9 V is 1 fF.
        for (q, v) in [("", r), ("_lo", rlo), ("_hi", rhi), ("_c", r), ("_q0", 0.0005), ("_q", 0.00104)] {
            m.insert(format!("r{k}{q}"), v);
        }
        for (q, v) in [("", f), ("_lo", flo), ("_hi", fhi), ("_c", f), ("_q0", 0.0014), ("_q", 0.00032)] {
            m.insert(format!("f{k}{q}"), v);
        }
        // Halfway between the thresholds, either side of the crossing.
        for (j, dt) in [-0.005e-9, 0.005e-9].into_iter().enumerate() {
            m.insert(format!("r{k}_s{j}"), r + dt);
            m.insert(format!("f{k}_s{j}"), f + dt);
        }
        m.insert(format!("r{k}_op"), f);
        m.insert(format!("x{k}_last"), f);
    }
    let s = d.read(&m).unwrap();
    assert_eq!(s.rise.path, [0, 1, 2]);
    for (got, want) in [(s.rise.arrival, 0.4), (s.rise.slew, 0.04), (s.fall.arrival, 0.35), (s.fall.slew, 0.03)] {
        let f = ARITH.figure("path.read", got, want, format!("{:?} {:?}", s.rise, s.fall));
        assert!(f.met(), "{}", f.line());
    }
    assert!(s.rise.to_rises && !s.fall.to_rises && !s.rise.stages[0].rises && s.fall.stages[0].rises);
    for e in [&s.rise, &s.fall] {
        assert!(e.stages.iter().all(|st| st.once), "{e:?}");
    }
    let (c_rise, c_fall) = (s.rise.stages[1].charge_cap, s.fall.stages[1].charge_cap);
    for (got, want) in [(c_rise, 0.001), (c_fall, 0.002), (s.rise.stages[1].slew, 0.02)] {
        let f = ARITH.figure("path.read.stage", got, want, format!("{:?}", s.rise.stages[1]));
        assert!(f.met(), "{}", f.line());
    }
    // The shape: the levels in order of the swing, ns from the threshold crossing.
    let x: Vec<f64> = s.rise.stages[1].shape.iter().map(|p| p.0).collect();
    assert_eq!(x, [0.2, 0.35, 0.5, 0.65, 0.8]);
    let t: Vec<f64> = s.rise.stages[1].shape.iter().map(|p| (p.1 * 1e4).round() / 1e4).collect();
    assert_eq!(t, [-0.01, -0.005, 0.0, 0.005, 0.01]);
    // A glitch: a second crossing in the rise window, or one after the fall edge's.
    let mut g = m.clone();
    g.insert("r1_op".into(), 0.45e-9);
    assert!(!d.read(&g).unwrap().rise.stages[1].once);
    let mut g = m.clone();
    g.insert("x1_last".into(), 5.6e-9);
    assert!(!d.read(&g).unwrap().fall.stages[1].once);
    let mut g = m.clone();
    g.insert("f1_c".into(), 5.1e-9);
    assert!(!d.read(&g).unwrap().fall.stages[1].once);
    // A rise-edge crossing after the fall starts: the window was too short.
    m.insert("r2".into(), d.t_fall_start + 1e-12);
    let e = d.read(&m).unwrap_err();
    assert_eq!(e.code, 724, "{e}");
    m.remove("r2");
    assert_eq!(d.read(&m).unwrap_err().code, 724);
}

#[test]
fn every_side_input_needs_its_constant() {
    let b = bench();
    let (m, pb) = (awkward(), pb(&b));
    let code = |from: &str, to: &str, c: &str| path_deck(&m, &pb, from, to, &case(c)).unwrap_err();
    let e = code("in", "y", "A[0]=1 s{x}=1");
    assert_eq!(e.code, 725);
    assert!(e.msg.contains("input a[0] has no case constant"), "{e}");
    assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 in=0").code, 726);
    assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 q=0").code, 726);
    assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=1 A[0]=0").code, 726);
    assert_eq!(code("u1/n3", "y", "A[0]=1 a[0]=0 s{x}=1").code, 726);
    assert_eq!(code("in", "u1/n3", "A[0]=1 a[0]=0 s{x}=1").code, 726);
    // B = CIN: COUT no longer follows A, so nothing after u1/n3 switches.
    assert_eq!(code("in", "y", "A[0]=1 a[0]=1 s{x}=1").code, 728);
    assert_eq!(code("in", "z", "A[0]=1 a[0]=0 s{x}=1").code, 728);
    // s{x} = 0 holds y high.
    assert_eq!(code("in", "y", "A[0]=1 a[0]=0 s{x}=0").code, 728);
}

/// The netlist's logic errors are the delay calculator's own (dcalc::graph), as numbered there.
#[test]
fn logic_errors_name_the_net() {
    let b = bench();
    let deck = |m: &Flat| path_deck(m, &pb(&b), "in", "y", &case("A[0]=1 a[0]=0 s{x}=1")).unwrap_err();
    let mut m = awkward();
    m.instances[2].conns[2].1 = Conn::Net("nowhere".into());
    let e = deck(&m);
    assert_eq!(e.code, 814);
    assert!(e.msg.contains("net nowhere"), "{e}");
    let mut m = awkward();
    m.instances[0].conns[0].1 = Conn::Net("y".into());
    let e = deck(&m);
    assert_eq!(e.code, 815);
    assert!(e.msg.contains("loop"), "{e}");
    let mut m = awkward();
    m.instances[0].conns[1].1 = Conn::Net("y".into());
    assert_eq!(deck(&m).code, 813);
    let mut m = awkward();
    m.instances[1].conns.remove(2);
    assert_eq!(deck(&m).code, 723);
    let mut m = awkward();
    m.outputs.push(("open".into(), Conn::Net("open".into())));
    let e = deck(&m);
    assert_eq!(e.code, 814);
    assert!(e.msg.contains("output port open"), "{e}");
}

#[test]
fn xor_chain_directions_follow_the_constants() {
    let b = bench();
    let m = Flat {
        name: "x".into(),
        inputs: vec!["in".into(), "p".into(), "q".into()],
        outputs: vec![("o".into(), Conn::Net("o".into()))],
        instances: vec![
            inst("xor2_1", "u1", &[("A", "in"), ("B", "p"), ("X", "m")]),
            inst("xor2_1", "u2", &[("A", "q"), ("B", "m"), ("X", "o")]),
        ],
        ..Flat::default()
    };
    for (c, m_hi, o_hi) in [("p=0 q=0", true, true), ("p=1 q=0", false, false), ("p=0 q=1", true, false)] {
        let d = path_deck(&m, &pb(&b), "in", "o", &case(c)).unwrap();
        let hi: Vec<bool> = d.switching.iter().map(|s| s.high_with_from_high).collect();
        assert_eq!(hi, [m_hi, o_hi], "{c}");
    }
}

#[test]
fn manifest_rows_and_errors() {
    let h = MANIFEST_HEADER.join("\t");
    let text =
        format!("{h}\n# a comment\n\nc1\tc1.v\ttop\ta\ty\tb[2]=1 c=0\t0.1\t0.01\nc2\tc2.v\tt\ta\ty\t-\t0.05\t0.005\n");
    let rows = read_manifest(&text).unwrap();
    assert_eq!(rows.len(), 2);
    assert_eq!(rows[0].case, [("b[2]".to_string(), true), ("c".to_string(), false)]);
    assert!(rows[1].case.is_empty() && rows[1].load == 0.005);
    for bad in [
        "c1\tc1.v\ttop\ta\ty\tb=2\t0.1\t0.01",
        "c1\tc1.v\ttop\ta\ty\t=1\t0.1\t0.01",
        "c1\tc1.v\ttop\ta\ty\t-\t-0.1\t0.01",
        "c1\tc1.v\ttop\ta\ty\t-\t0.1",
        "c2\tc2.v\tt\ta\ty\t-\t0.05\t0.005",
    ] {
        let e = read_manifest(&format!("{h}\nc2\tc2.v\tt\ta\ty\t-\t0.05\t0.005\n{bad}\n")).unwrap_err();
        assert_eq!(e.code, 729, "{bad}: {e}");
        assert!(e.msg.contains("line 3"), "{e}");
    }
    assert_eq!(read_manifest("name\tverilog\n").unwrap_err().code, 729);
}
