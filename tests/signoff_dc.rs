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

/// The sample's variants whose tag starts with `prefix`, each with its reference playback.
fn with_playback(prefix: &str) -> Vec<(&'static DcFix, &'static [meltcalc::verify::dc::Played])> {
    dc_sample().iter().zip(dc_played()).filter(|(d, _)| d.tag.starts_with(prefix)).map(|(d, p)| (d, &p[..])).collect()
}

/// The DC files of the whole sample as a job writes them (`write::dc::write`, which `meltcalc
/// dc` and `meltcalc characterize` call), each variant under the cell name its benches carry.
fn write_sample(out: &std::path::Path) -> common::dc_files::Written {
    let s = dc_sample();
    let names: Vec<String> = s.iter().map(|d| benches(d.setup, &d.variant).unwrap()[0].cell.name.clone()).collect();
    let runs: Vec<meltcalc::write::dc::DcRun> = s
        .iter()
        .zip(&names)
        .map(|(d, vc)| meltcalc::write::dc::DcRun {
            cell: &d.setup.base.name,
            variant: &d.variant,
            variant_cell: vc.clone(),
            transfers: &d.transfers,
        })
        .collect();
    meltcalc::write::dc::write(out, &runs, &[]).unwrap();
    common::dc_files::read_out(out).unwrap_or_else(|e| panic!("{e}"))
}

/// Prints the worst figure of each kind, then fails on any figure missed.
fn judge(what: &str, figs: &[meltcalc::verify::figure::Figure]) {
    for (kind, w, n) in common::dc_files::worst_per_kind(figs) {
        println!("{}  (worst {kind} of {n}, {what})", w.line());
    }
    check_all(figs);
}

/// dc.csv and dc_curves/ of the whole sample (21 states), read back by the tests' own reader
/// (`common::dc_files`) and held column by column: VOL, VOH, VIL, VIH, NML and NMH against the
/// reference playback's own values (P6's 15 mV), the identity columns and the sense against the
/// kit function evaluated by the test, each curve against the reference at its playback points
/// and rails, the counts, steps, gain and hysteresis against the curve file, their bounds and
/// what was measured.
#[test]
fn written_dc_files_against_the_reference_and_the_function() {
    let out = scratch("dc_files_sample");
    let w = write_sample(&out);
    let figs =
        common::dc_files::hold(&w, &with_playback("")).and_then(|h| h.figures()).unwrap_or_else(|e| panic!("{e}"));
    judge("dc_files sample", &figs);
}

/// The command of a user (`meltcalc dc --cell sky130_fd_sc_hd__inv_2 --level all`, the sample's
/// own decks, so cache hits): its dc.csv and dc_curves/ read back and held as above; the P3
/// row's NML and NMH are printed beside the reference's VIL - VOL and VOH - VIH.
#[test]
fn cli_dc_job_files_against_the_reference_and_the_function() {
    let pairs = with_playback("inv_2.");
    let out = scratch("dc_files_cli");
    let r = std::process::Command::new(env!("CARGO_BIN_EXE_meltcalc"))
        .args(["dc", "--cell", CELL, "--level", "all", "--out", out.to_str().unwrap()])
        .env("MELTCALC_WORK", work())
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&r.stdout).to_string();
    println!("{}", said.lines().find(|l| l.contains("ngspice run(s)")).unwrap_or_default());
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let w = common::dc_files::read_out(&out).unwrap_or_else(|e| panic!("{e}"));
    let figs = common::dc_files::hold(&w, &pairs).and_then(|h| h.figures()).unwrap_or_else(|e| panic!("{e}"));
    for f in figs.iter().filter(|f| f.name.starts_with("dc_files.inv_2.P3.X0.") && f.name.ends_with("nml")) {
        println!("{}", f.line());
    }
    for f in figs.iter().filter(|f| f.name.starts_with("dc_files.inv_2.P3.X0.") && f.name.ends_with("nmh")) {
        println!("{}", f.line());
    }
    judge("dc_files cli", &figs);
}

/// The worst figure of `figs` whose kind (the name's last part) is one of `kinds`.
fn worst_of(figs: &[Figure], kinds: &[&str]) -> Figure {
    let of = figs.iter().filter(|f| kinds.contains(&f.name.rsplit('.').next().unwrap_or_default())).cloned();
    meltcalc::verify::bound::worst(of).unwrap_or_else(|| panic!("no figure of {kinds:?}"))
}

/// Planted on the sample's written files (`common::faults::DcFault`, edits of the written
/// text): NML and NMH under each other's heading, NML's sign flipped, VOH in mV, the curves of
/// two states exchanged; each caught by the reference figure it moves, finite and past its
/// bound. Then every number column with its sign flipped and in mV, every pair of them under
/// each other's heading, and the curves of every pair of states of one variant exchanged, each
/// caught by value; and every column removed, renamed or garbled, a row, a curve file, a curve
/// column or point removed or garbled, each failing the check.
#[test]
fn dc_file_faults_are_caught_by_value_and_garbled_files_fail() {
    use common::dc_files::{DC_COLUMNS, Written, hold, read_curves, read_dc_csv};
    use common::faults::{DcFault, DcGarble, dc_files, dc_garbled};
    let out = scratch("dc_files_faults");
    let w = write_sample(&out);
    let pairs = with_playback("");
    let figs = |w: &Written| hold(w, &pairs).unwrap_or_else(|e| panic!("{e}")).figs;
    let rows = read_dc_csv(&w.csv).unwrap();
    let xor = "sky130_fd_sc_hd__xor2_1";
    let named = [
        (DcFault::SwapColumns("nml_v", "nmh_v"), &["nml", "nmh"][..]),
        (DcFault::Scale("nml_v", -1.0), &["nml"][..]),
        (DcFault::Scale("voh_v", 1000.0), &["voh"][..]),
        (DcFault::SwapCurves(xor, 0, 1), &["curve"][..]),
    ];
    for (fault, kinds) in named {
        let bad = dc_files(fault, &w);
        // the edit changes what it claims to
        match fault {
            DcFault::SwapColumns(..) => {
                let b = read_dc_csv(&bad.csv).unwrap();
                assert!(rows.iter().zip(&b).all(|(r, b)| (b.nml, b.nmh) == (r.nmh, r.nml)), "{fault:?}");
            }
            DcFault::Scale(_, k) => {
                let b = read_dc_csv(&bad.csv).unwrap();
                let col = |r: &common::dc_files::DcRow| if k < 0.0 { r.nml.unwrap() } else { r.voh };
                assert!(rows.iter().zip(&b).all(|(r, b)| col(b) == k * col(r)), "{fault:?}");
            }
            DcFault::SwapCurves(f, a, b) => {
                let (was, now) = (read_curves(&w.curves[f], f).unwrap(), read_curves(&bad.curves[f], f).unwrap());
                assert_eq!((&now[a].0, &now[a].1), (&was[a].0, &was[b].1), "{fault:?}");
                assert_eq!((&now[b].0, &now[b].1), (&was[b].0, &was[a].1), "{fault:?}");
            }
        }
        println!("{fault:?}:");
        caught(&worst_of(&figs(&bad), kinds));
    }
    // every number column, sign and unit; every pair of them swapped
    let numbers = ["vol_v", "voh_v", "vil_v", "vih_v", "nml_v", "nmh_v", "max_gain", "hysteresis_v", "max_step_v"];
    let mut planted = Vec::new();
    for c in numbers {
        planted.extend([DcFault::Scale(c, -1.0), DcFault::Scale(c, 1000.0)]);
    }
    for (i, a) in numbers.iter().enumerate() {
        planted.extend(numbers[i + 1..].iter().map(|b| DcFault::SwapColumns(a, b)));
    }
    for (f, text) in &w.curves {
        let n = read_curves(text, f).unwrap().len();
        for a in 0..n {
            planted.extend((a + 1..n).map(|b| DcFault::SwapCurves(Box::leak(f.clone().into_boxed_str()), a, b)));
        }
    }
    let (mut least, mut least_curve): (Option<(f64, String)>, Option<(f64, String)>) = (None, None);
    for fault in &planted {
        // a curve exchanged must show against the reference's own curve, not only in the counts
        let all = figs(&dc_files(*fault, &w));
        let got = match fault {
            DcFault::SwapCurves(..) => worst_of(&all, &["curve"]),
            _ => meltcalc::verify::bound::worst(all).unwrap(),
        };
        assert!(got.value.is_finite() && got.value > got.bound, "{fault:?} NOT caught: {}", got.line());
        let slot = if matches!(fault, DcFault::SwapCurves(..)) { &mut least_curve } else { &mut least };
        if slot.as_ref().is_none_or(|(v, _)| got.value < *v) {
            *slot = Some((got.value, format!("{fault:?}: {}", got.line())));
        }
    }
    let n = planted.iter().filter(|f| matches!(f, DcFault::SwapCurves(..))).count();
    println!("caught? {} column edits and {n} exchanges of two states' curves, each by value", planted.len() - n);
    println!("caught? the least caught column edit: {}", least.unwrap().1);
    println!("caught? the least caught curve exchange: {}", least_curve.unwrap().1);
    // garbled or removed: each fails
    let (vc0, damaged) = (rows[0].variant_cell.clone(), rows.iter().find(|r| r.level != "fresh").unwrap());
    let mut garbles: Vec<DcGarble> = Vec::new();
    for c in DC_COLUMNS {
        garbles.extend([
            DcGarble::DropColumn(c.into()),
            DcGarble::RenameColumn(c.into()),
            DcGarble::GarbleValue(c.into()),
        ]);
    }
    garbles.extend([DcGarble::ExtraColumn, DcGarble::DropRow]);
    for f in [&vc0, &damaged.variant_cell] {
        garbles.extend([
            DcGarble::DropCurveFile(f.clone()),
            DcGarble::DropCurveColumn(f.clone()),
            DcGarble::GarbleCurvePoint(f.clone()),
            DcGarble::DropCurvePoint(f.clone()),
        ]);
    }
    for g in &garbles {
        let bad = dc_garbled(g, &w);
        assert_ne!(bad, w, "{g:?} changes nothing");
        match hold(&bad, &pairs) {
            Err(e) => println!("{g:?}: fails: {e}"),
            Ok(h) => {
                assert!(!h.passes(), "{g:?} passes");
                println!("{g:?}: fails: {:?}", h.errors.first().cloned().unwrap_or_else(|| "a figure missed".into()));
            }
        }
    }
    std::fs::remove_file(out.join("dc.csv")).unwrap();
    let e = common::dc_files::read_out(&out).unwrap_err();
    println!("dc.csv removed: fails: {e}");
    println!("{} garbled or removed files, each failing", garbles.len() + 1);
}

/// The reader's and the function evaluator's own edges: quoting, a stray quote, a state of
/// two blocks, the largest step and the function's states on unequal inputs in both orders.
#[test]
fn dc_file_reader_edges() {
    use common::dc_files::{Fun, largest_step, read_curves, records, side_of};
    assert_eq!(records("a,\"b,c\",\"d\"\"e\"\n").unwrap(), [["a", "b,c", "d\"e"]]);
    for bad in ["a,\"b\n", "a,b\"c\n", "a,\"b\"c\n"] {
        assert!(records(bad).is_err(), "{bad:?}");
    }
    let head = "related_pin,pin,when,vin_v,vout_v\n";
    assert!(read_curves(&format!("{head}A,Y,,0,1\nA,Y,,1,0\n"), "c").is_ok());
    assert!(read_curves(&format!("{head}A,Y,,0,1\nB,Y,,0,1\nA,Y,,1,0\n"), "c").is_err(), "two blocks");
    assert!(read_curves(&format!("{head}A,Y,,1,1\nA,Y,,0,0\n"), "c").is_err(), "descending");
    // the largest step, either order
    assert_eq!(largest_step(&[(0.0, 1.0), (1.0, 0.9), (2.0, 0.4)]), 0.5);
    assert_eq!(largest_step(&[(0.0, 1.0), (1.0, 0.5), (2.0, 0.4)]), 0.5);
    assert_eq!(side_of("!A&B").unwrap(), [("A".to_string(), false), ("B".to_string(), true)].into());
    assert!(side_of("A&A").is_err() && side_of("A|B").is_err() && side_of("&").is_err());
    let f = Fun::parse("(A&!B) | (!A&B)").unwrap();
    let at = |a, b| [("A".to_string(), a), ("B".to_string(), b)].into();
    assert_eq!(
        [false, true, true, false],
        [at(false, false), at(true, false), at(false, true), at(true, true)].map(|x| f.eval(&x).unwrap())
    );
    // precedence: not, xor, and, or
    let g = Fun::parse("A | B & C' ^ 1").unwrap();
    let at3 = |a, b, c| [("A".to_string(), a), ("B".to_string(), b), ("C".to_string(), c)].into();
    assert!(!g.eval(&at3(false, true, false)).unwrap() && g.eval(&at3(false, true, true)).unwrap());
    assert!(Fun::parse("A &").is_err() && Fun::parse("(A").is_err() && Fun::parse("A $ B").is_err());
}
