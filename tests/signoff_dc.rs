//! DC transfer sign-off on the CI sample (`common::dc_sample`: inv_2 fresh and the six
//! levels, nand3_1 fresh and P1, xor2_1 fresh and N1, default devices): every curve played back
//! against the independent reference at points between the sweep's and at the rails (sweep
//! points, where VOL and VOH are defined), the physics each stress
//! level must show, convergence and hysteresis, the Liberty voltage groups against the reference,
//! and reports/dc.md.
mod common;
use common::*;
use meltcalc::characterize::{Variant, benches};
use meltcalc::dc::procedure::{hot_intervals, sweep_steps, swept};
use meltcalc::deck::Deck;
use meltcalc::liberty::model::Direction;
use meltcalc::run::Measures;
use meltcalc::scenario;
use meltcalc::verify::bound::{DC_HYSTERESIS, DC_PLAYBACK, DC_REFINE};
use meltcalc::verify::breakdown::dc_levels;
use meltcalc::verify::dc::{figures, level_moves, margins_positive, report, unity_offset, worst_difference};
use meltcalc::verify::figure::Figure;

/// Every figure of the sample, per variant and arc state.
fn sample_figures() -> Vec<Vec<Vec<Figure>>> {
    dc_sample()
        .iter()
        .zip(dc_played())
        .map(|(d, played)| d.transfers.iter().zip(played).map(|(t, p)| figures(t, p, &d.tag).unwrap()).collect())
        .collect()
}

#[test]
fn playback_of_every_curve_between_the_sweeps_points_and_at_the_rails() {
    let all = sample_figures();
    for (d, per) in dc_sample().iter().zip(&all) {
        for (t, figs) in d.transfers.iter().zip(per) {
            println!(
                "{} {}: VOL {:.4} VOH {:.4} VIL {:?} VIH {:?} NML {:?} NMH {:?} max gain {:.2}",
                d.tag,
                t.state.tag(),
                t.vol,
                t.voh,
                t.vil,
                t.vih,
                t.nml,
                t.nmh,
                t.max_gain
            );
            // curve, VOL, VOH, and with unity points NML, NMH, VIL, VIH (both stencils) and sides
            let want = if t.vil.is_some() && t.vih.is_some() { 11 } else { 3 };
            assert_eq!(figs.len(), want, "{} {}", d.tag, t.state.tag());
            for f in figs {
                println!("{}", f.line());
            }
            check_all(figs);
            for (coarse, how) in [(false, "curve, levels, margins, fine stencil"), (true, "5 mV stencil")] {
                if let Some((diff, what)) = worst_difference(figs, coarse) {
                    println!("  worst playback difference ({how}) {:.3} mV ({what})", 1e3 * diff);
                }
            }
        }
    }
}

#[test]
fn positive_stress_raises_vol_negative_stress_lowers_voh_fresh_margins_positive() {
    let s = dc_sample();
    let fresh = &s[0];
    for d in s.iter().filter(|d| d.setup.base.name == fresh.setup.base.name && d.variant.scenario.is_some()) {
        let sc = d.variant.scenario.as_ref().unwrap();
        let voh = sc.level.starts_with('N');
        check(&level_moves(&fresh.transfers[0], &d.transfers[0], voh, &d.tag));
    }
    for d in s.iter().filter(|d| d.variant.scenario.is_none()) {
        for t in &d.transfers {
            for f in margins_positive(t, &d.tag) {
                check(&f);
            }
        }
    }
}

/// The spine's P1 prediction (fresh output I-V and Table I) holds for the DC transfer's VOL.
#[test]
fn p1_vol_of_the_transfer_matches_the_prediction() {
    let f = fixture();
    let p1 = dc_sample().iter().find(|d| d.tag == "inv_2.P1.X0").unwrap();
    let fresh_bench = &benches(&f.setup, &Variant::fresh()).unwrap()[0];
    let sc = scenario::by_level("P1").unwrap();
    for fig in dc_levels(&f.runner, fresh_bench, &sc, DEVICE, p1.transfers[0].levels(), "dc_transfer.p1").unwrap() {
        check(&fig);
    }
}

/// Every curve agrees swept up and down (its largest difference), and its neighbouring points
/// lie within DC_REFINE of each other, so the written polyline holds the curve.
#[test]
fn every_curve_without_hysteresis_and_fine_enough() {
    // Apart, so that each check prints its own worst.
    let (mut hysteresis, mut figs) = (Vec::new(), Vec::new());
    for d in dc_sample() {
        for t in &d.transfers {
            let name = format!("{}.{}", d.tag, t.state.tag());
            hysteresis.push(DC_HYSTERESIS.figure(format!("dc_hysteresis.{name}"), t.hysteresis, 0.0, &t.deck));
            figs.push(DC_REFINE.figure(
                format!("dc_refine.{name}"),
                t.max_step,
                0.0,
                "largest step of the written curve",
            ));
            assert!(t.curve.windows(2).all(|w| w[0].0 < w[1].0), "{name}: inputs ascending");
            assert_eq!(t.curve.first().map(|p| p.0), Some(0.0));
            assert_eq!(t.curve.last().map(|p| p.0), Some(t.vdd));
        }
    }
    check_all(&hysteresis);
    check_all(&figs);
}

/// A sweep whose way down leaves the way up by more than DC_HYSTERESIS at one point is error
/// 432 naming the deck; one just inside is kept. And the refinement splits only steep steps.
#[test]
fn hysteresis_is_an_error_naming_the_deck() {
    let steps = sweep_steps(1.8);
    let deck = Deck { name: "cell.A.Y.dc_sweep".into(), text: String::new() };
    let mut m = Measures::new();
    for k in 0..=steps {
        let v = if k < 900 { 1.8 } else { 0.0 };
        m.insert(format!("up_{k}"), v);
        m.insert(format!("dn_{k}"), v);
    }
    let allowed = DC_HYSTERESIS.allowed(0.0);
    m.insert("dn_900".into(), allowed * (1.0 - 1e-6));
    assert!(swept(&deck, &m, steps).is_ok());
    m.insert("dn_900".into(), allowed * (1.0 + 1e-6));
    let e = swept(&deck, &m, steps).unwrap_err();
    println!("{e}");
    assert_eq!(e.code, 432);
    assert!(e.msg.contains("cell.A.Y.dc_sweep") && e.msg.contains("0.9 V"), "{e}");
    m.remove("dn_17");
    assert_eq!(swept(&deck, &m, steps).unwrap_err().code, 421);
    let c = [(0.0, 1.8), (0.001, 1.8 - DC_REFINE.allowed(0.0)), (0.002, 0.0)];
    let hot = hot_intervals(&c);
    assert_eq!(hot.len(), 1, "{hot:?}");
    assert_eq!((hot[0].0, hot[0].1), (0.001, 0.002));
}

/// ngspice's warnings that gmin or source stepping failed make a strict deck's run an error;
/// its notes that a stepping completed do not.
#[test]
fn convergence_warnings_fail_a_dc_deck() {
    use meltcalc::run::ngspice::stepping_note;
    let strict = Deck { name: "s".into(), text: format!("{}\n.end\n", meltcalc::deck::STRICT_CONVERGENCE) };
    let other = Deck { name: "o".into(), text: "* nldm\n.end\n".into() };
    let ok = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n";
    assert_eq!(stepping_note(&strict, "", ok), None);
    for bad in [
        "Warning: Dynamic gmin stepping failed",
        "Warning: gmin step failed",
        "Warning: Further gmin increment",
        "Warning: source stepping failed",
    ] {
        assert_eq!(stepping_note(&strict, "", &format!("{ok}{bad}\n")).as_deref(), Some(bad));
        assert_eq!(stepping_note(&other, "", bad), None, "only marked decks are strict");
    }
}

/// The written Liberty's input_voltage and output_voltage groups (inv_2 fresh and P1, as
/// characterisation wrote them) against the reference: VOL and VOH against .op at the rails,
/// VIL and VIH against the reference's unity-slope position, each the pin's worst state.
#[test]
fn liberty_voltage_groups_against_the_reference() {
    let f = fixture();
    let s = dc_sample();
    let played = dc_played();
    let mut figs = Vec::new();
    for (lib_path, tag) in [(&f.fresh_lib, "inv_2.fresh"), (&f.p1_lib, "inv_2.P1.X0")] {
        let k = s.iter().position(|d| d.tag == tag).unwrap();
        let (d, p) = (&s[k], &played[k]);
        let lib = meltcalc::liberty::read_library_file(lib_path).unwrap();
        let cell = &lib.cells[0];
        for pin in &cell.pins {
            let name = format!("dc_liberty.{tag}.{}", pin.name);
            match pin.direction {
                Direction::Input => {
                    let g = lib.input_voltage(pin.input_voltage.as_deref().expect("an input_voltage group")).unwrap();
                    let of = d.transfers.iter().zip(p).filter(|(t, _)| t.state.related_pin == pin.name);
                    let (mut vil, mut vih) = (f64::INFINITY, f64::NEG_INFINITY);
                    for (t, pl) in of {
                        let s = meltcalc::dc::sign(t.state.sense).unwrap();
                        vil = vil.min(t.vil.unwrap() + unity_offset(pl.slopes(true, s, 1).unwrap()));
                        vih = vih.max(t.vih.unwrap() + unity_offset(pl.slopes(false, s, 1).unwrap()));
                    }
                    figs.push(DC_PLAYBACK.figure(format!("{name}.vil"), g.vil, vil, "group vil vs reference"));
                    figs.push(DC_PLAYBACK.figure(format!("{name}.vih"), g.vih, vih, "group vih vs reference"));
                }
                Direction::Output => {
                    let g =
                        lib.output_voltage(pin.output_voltage.as_deref().expect("an output_voltage group")).unwrap();
                    let of = d.transfers.iter().zip(p).filter(|(t, _)| t.state.pin == pin.name);
                    let (mut vol, mut voh) = (f64::NEG_INFINITY, f64::INFINITY);
                    for (t, pl) in of {
                        let (lo, hi) = pl.levels(meltcalc::dc::sign(t.state.sense).unwrap());
                        (vol, voh) = (vol.max(lo), voh.min(hi));
                    }
                    figs.push(DC_PLAYBACK.figure(format!("{name}.vol"), g.vol, vol, "group vol vs reference .op"));
                    figs.push(DC_PLAYBACK.figure(format!("{name}.voh"), g.voh, voh, "group voh vs reference .op"));
                }
                Direction::Inout => {}
            }
        }
    }
    assert_eq!(figs.len(), 8);
    check_all(&figs);
}

/// reports/dc.md and its inv_2 plot reports/dc/inv_2__A_Y.svg are what the sample gives
/// (`common::assert_current`).
#[test]
fn dc_report_is_current() {
    let cases: Vec<_> = dc_sample().iter().map(DcFix::case).collect();
    let notes = vec![format!("ngspice: {}", fixture().runner.ngspice_version())];
    let text = opening("DC transfer: the CI sample", "tests/signoff_dc.rs::dc_report_is_current")
        + &report(&cases, &sample_figures(), &notes);
    print!("{text}");
    let runs: Vec<meltcalc::write::dc::DcRun> = dc_sample()
        .iter()
        .filter(|d| d.tag.starts_with("inv_2."))
        .map(|d| meltcalc::write::dc::DcRun {
            cell: &d.setup.base.name,
            variant: &d.variant,
            variant_cell: String::new(),
            transfers: &d.transfers,
        })
        .collect();
    let (_, plot) = meltcalc::write::dc::plots(&runs).remove(0);
    let svg = meltcalc::write::plot::svg(&plot).unwrap();
    // Both compared before failing, so a stale pair leaves both new texts.
    let stale: Vec<String> = [("dc.md", &text), ("dc/inv_2__A_Y.svg", &svg)]
        .into_iter()
        .filter_map(|(rel, now)| report_current(&root().join("reports"), &new_reports(), rel, now).err())
        .collect();
    assert!(stale.is_empty(), "{}", stale.join("\n"));
}

/// reports/dc_full.md (the full job, `meltcalc dc --cell all --level all`, run outside CI) holds
/// the sample's variants as the sample gives them: each summary row stands there verbatim.
#[test]
fn full_job_report_agrees_with_the_sample() {
    let full = std::fs::read_to_string(root().join("reports/dc_full.md")).unwrap();
    for d in dc_sample() {
        let run = meltcalc::write::dc::DcRun {
            cell: &d.setup.base.name,
            variant: &d.variant,
            variant_cell: String::new(),
            transfers: &d.transfers,
        };
        let row = meltcalc::write::dc::summary_row(&run);
        println!("{row}");
        assert!(full.lines().any(|l| l == row), "{}: reports/dc_full.md lacks or differs from\n{row}", d.tag);
    }
}
