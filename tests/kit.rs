//! Kit access: nokit, the cell netlist, and the pruned model copy's bit identity.
mod common;
use common::*;
use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::{Stimulus, TMAX_NS};
use meltcalc::kit::{Kit, cell::read_subckt, models};
use meltcalc::logic::State;
use meltcalc::run::Runner;
use std::path::Path;

#[test]
fn unknown_kit_is_nokit() {
    // `nokit` is a made-up name: meltcalc names no kit but sky130A, in tests either.
    let e = Kit::at(Path::new("/opt/pdk"), "nokit").unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 101);
    assert!(e.to_string().contains("meltcalc-101: nokit: kit 'nokit' is not supported (only sky130A)"), "{e}");
}

#[test]
fn missing_kit_is_nokit() {
    let e = Kit::at(Path::new("/nonexistent/pdk"), "sky130A").unwrap_err();
    println!("{e}");
    assert!(e.to_string().contains("nokit"));
}

#[test]
fn inv_2_subckt_from_the_kit_netlist() {
    let kit = Kit::locate().unwrap();
    let net = std::fs::read_to_string(kit.cells_spice()).unwrap();
    let c = read_subckt(&net, CELL).unwrap();
    assert_eq!(c.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(c.devices.len(), 4);
    let x0 = c.device("X0").unwrap();
    assert_eq!((x0.drain(), x0.gate(), x0.source()), ("Y", "A", "VGND"));
    assert_eq!(c.models(), ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]);
    assert_eq!(read_subckt(&net, "no_such_cell").unwrap_err().code, 111);
}

/// The same NLDM deck against the full sky130.lib.spice and the pruned copy (the cell's FET
/// subckts, only their size bins): every measure must be bit-identical (as printed by ngspice).
/// inv_2 and fa_1 (four sizes, two of them on a bin boundary's side).
#[test]
fn pruned_models_give_bit_identical_measures() {
    let kit = Kit::locate().unwrap();
    let runner = Runner::new(&scratch("pruned_identity")).unwrap();
    let net = std::fs::read_to_string(kit.cells_spice()).unwrap();
    let lib_text = std::fs::read_to_string(kit.liberty()).unwrap();
    for (name, related_pin, pin) in [(CELL, "A", "Y"), ("sky130_fd_sc_hd__fa_1", "CIN", "COUT")] {
        let cell = read_subckt(&net, name).unwrap();
        let th = meltcalc::liberty::read_library_cells(&lib_text, &[name]).unwrap().header.thresholds;
        let pruned = models::pruned_copy(&kit, &[&cell], &runner.models_dir()).unwrap();
        let side = if name == CELL { vec![] } else { vec![("A".to_string(), true), ("B".to_string(), false)] };
        let bench = |models| Bench {
            cell: cell.clone(),
            models,
            vdd: 1.8,
            temp: 25.0,
            state: State {
                related_pin: related_pin.into(),
                pin: pin.into(),
                side: side.clone(),
                sense: meltcalc::liberty::model::TimingSense::PositiveUnate,
            },
            other_outputs: if name == CELL { vec![] } else { vec!["SUM".into()] },
            th: th.clone(),
            breakdown: None,
        };
        let st = Stimulus::new(0.1224745, 0.012873, &th, TMAX_NS);
        let n0 = runner.invocations();
        let full = runner.run(&bench(kit.models_lib()).nldm(&st, "full").unwrap()).unwrap();
        let small = runner.run(&bench(pruned.clone()).nldm(&st, "pruned").unwrap()).unwrap();
        let text = std::fs::read_to_string(&pruned).unwrap();
        println!(
            "{name}: {} measures; pruned copy {} bytes, {} model cards",
            full.len(),
            text.len(),
            text.lines().filter(|l| l.starts_with(".model")).count()
        );
        assert_eq!(runner.invocations() - n0, 2);
        assert!(!full.is_empty());
        assert_eq!(full, small);
    }
}

/// The README's table of default damaged devices is what the code picks: per cell and
/// polarity the device, its gate and its output-side terminal.
#[test]
fn default_devices_are_the_readme_table() {
    use meltcalc::characterize::{CELLS, Setup};
    use meltcalc::kit::topology::channel_sides;
    use meltcalc::scenario::Stress;
    let f = fixture();
    let kit = Kit::locate().unwrap();
    let readme = std::fs::read_to_string(root().join("README.md")).unwrap();
    for c in CELLS {
        let s = Setup::new(&kit, &f.runner, c).unwrap();
        let desc = |d: &str| {
            let (drain, _) = channel_sides(&s.base, &s.outputs(), d).unwrap();
            format!("{d} (gate {}, drain {drain})", s.base.device(d).unwrap().gate())
        };
        let row = format!(
            "| {} | {} | {} |",
            short(c),
            desc(&s.default_device(Stress::Positive).unwrap()),
            desc(&s.default_device(Stress::Negative).unwrap())
        );
        println!("{row}");
        assert!(readme.contains(&row), "README's default-device table lacks: {row}");
    }
}

/// PDK_ROOT and PDK take the README's defaults (/opt/pdk, sky130A) when unset or empty; a set
/// value is used as it is; a default that holds no kit is nokit naming the default and the file.
#[test]
fn unset_kit_variables_take_their_defaults() {
    let root = std::env::var("PDK_ROOT").unwrap();
    let here = Path::new(&root);
    let none = |s: &str| Some(std::ffi::OsString::from(s));
    // Unset and empty: the default root and kit.
    for (r, p) in [(None, None), (none(""), none(""))] {
        let k = Kit::from_vars(r, p, here).unwrap();
        assert_eq!(k.root, here.join("sky130A"));
    }
    assert_eq!(meltcalc::kit::DEFAULT_PDK_ROOT, "/opt/pdk");
    // A set root is used, not the default (which here holds no kit).
    let k = Kit::from_vars(none(&root), None, Path::new("/nonexistent/pdk")).unwrap();
    assert_eq!(k.root, here.join("sky130A"));
    // The default holds no kit: nokit, naming the default and the missing file.
    let e = Kit::from_vars(None, None, Path::new("/nonexistent/pdk")).unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 101);
    let m = e.to_string();
    assert!(
        m.starts_with("meltcalc-101: nokit: PDK_ROOT is not set and its default /nonexistent/pdk holds no kit: "),
        "{m}"
    );
    assert!(m.contains("/nonexistent/pdk/sky130A/") && m.contains(" is missing"), "{m}");
    // An unset root does not make another kit name acceptable.
    let e = Kit::from_vars(None, none("nokit"), here).unwrap_err();
    assert!(e.to_string().contains("kit 'nokit' is not supported"), "{e}");
}

/// Which damaged variants the job may write for path use, from the netlists alone
/// (`characterize::in_path::pin_drawn`): a breakdown source with a terminal on an input pin is
/// refused, naming the pin; one on internal nodes, output pins and rails is left to the in-path
/// check. Over every MOS device of the eight cells, at both terminals, the devices left are the
/// README's list, and every refused one names its gate pin (no kit cell joins a channel to an
/// input pin: the rule's channel-terminal side is the unit test's in `kit::topology`).
#[test]
fn sources_on_input_pins_are_refused_for_path_use_and_the_rest_is_the_readme_list() {
    use meltcalc::characterize::{CELLS, Setup, Variant, in_path::pin_drawn};
    use meltcalc::deck::Terminal;
    let runner = Runner::new(&work()).unwrap();
    let kit = Kit::locate().unwrap();
    // The README's words, wherever its lines break.
    let readme =
        std::fs::read_to_string(root().join("README.md")).unwrap().split_whitespace().collect::<Vec<_>>().join(" ");
    let sc = meltcalc::scenario::by_level("P1").unwrap();
    let mut left = Vec::new();
    for c in CELLS {
        let s = Setup::new(&kit, &runner, c).unwrap();
        assert!(pin_drawn(&s, &Variant::fresh()).unwrap().is_none(), "{c} fresh");
        let mut inner = Vec::new();
        for d in s.mos_devices() {
            let gate = s.base.device(&d).unwrap().gate().to_string();
            for t in [Terminal::Drain, Terminal::Source] {
                let pd = pin_drawn(&s, &Variant::damaged(sc.clone(), &d).at(t)).unwrap();
                match (&pd, s.inputs().contains(&gate)) {
                    (Some(p), true) => {
                        assert_eq!(p.pins.len(), 1, "{c} {d}: {p:?}");
                        assert_eq!((p.pins[0].pin.as_str(), p.pins[0].terminal), (gate.as_str(), "gate"));
                        assert!(p.reason().contains(&format!("from pin {gate}'s driver")), "{}", p.reason());
                    }
                    (None, false) => {}
                    _ => panic!("{c} {d} {t:?} (gate {gate}): {pd:?}"),
                }
            }
            if !s.inputs().contains(&gate) {
                inner.push(d);
            }
        }
        if !inner.is_empty() {
            left.push(format!("{} {}", short(c), inner.join(", ")));
        }
    }
    let line = format!("internal-source devices: {}.", left.join("; "));
    println!("{line}");
    assert!(readme.contains(&line), "README lacks: {line}");
    // A device that is not a MOS device is an error, never a verdict.
    let s = Setup::new(&kit, &runner, CELLS[1]).unwrap();
    assert!(pin_drawn(&s, &Variant::damaged(sc, "X9")).is_err());
}
