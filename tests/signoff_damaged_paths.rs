//! Paths with one damaged stage: each committed case whose netlist instantiates a
//! damaged cell (`inv_chain11_p1`, `mixed8_p1`: driver and load fresh), timed by the delay
//! calculator and by OpenSTA reading the eight fresh libraries and the damaged Liberty, against
//! ngspice of the whole transistor-level netlist with the same breakdown source:
//! - OpenSTA against ngspice, the arrival at `to` after each input edge, within 10 % per path.
//!   The calculator's figures (against OpenSTA at every output within 0.1 %, against ngspice
//!   within 10 %) are signoff_dcalc.rs's, since the cases are rows of paths.tsv;
//! - measured, with no bound: both against the ground-return control, the same netlist whose
//!   breakdown sources draw their current from ground instead of the gate node. Where the
//!   damaged device's gate is a pin of its cell, the two ngspice runs differ by what the current
//!   drawn from the gate's driver does, which NLDM cannot see: (control - as is) / as is is that
//!   part of the calculator's error. Where the gate is an internal node, no source current
//!   crosses the cell's pins; the cell's own stage supplies it, as characterised, and the
//!   control then removes a current the damaged Liberty already holds.
//!
//! Computes reports/damaged_paths.md and fails when the committed copy differs. Yosys maps onto each damaged library the cases write.
mod common;
use common::*;
use meltcalc::dcalc::{Constraints, Dcalc, MinMax, Rf};
use meltcalc::liberty::model::Library;
use meltcalc::verify::bound::PATH_VS_SPICE;
use meltcalc::verify::path::EdgeSim;
use meltcalc::verify::sta_ports::{StaCase, sta_ports};

fn rf(rises: bool) -> Rf {
    if rises { Rf::Rise } else { Rf::Fall }
}

fn pct(x: f64, reference: f64) -> f64 {
    100.0 * (x - reference) / reference
}

#[test]
fn damaged_stage_calc_sta_spice_and_ground_return() {
    let runs: Vec<&PathRun> = path_runs().iter().filter(|p| !p.damaged.is_empty()).collect();
    assert!(runs.len() >= 2, "{} cases with a damaged cell", runs.len());
    let mut md = opening(
        "Paths with one damaged stage",
        "tests/signoff_damaged_paths.rs::damaged_stage_calc_sta_spice_and_ground_return",
    );
    md += "The cases of `tests/cases/paths.tsv` that instantiate a \
         damaged variant (driver and load fresh), at tt: the arrival at `to` after each input edge of `from`, side \
         inputs held. calc and OpenSTA read the eight fresh libraries and the damaged Liberty. *ngspice* runs the \
         whole transistor-level netlist with the damaged cell's breakdown source as characterised: its current \
         leaves the gate node. *control* is the same netlist with that source drawing its current from ground, \
         still set by V(gate, drain). Bounds: calc vs OpenSTA 0.1 %, calc and OpenSTA vs ngspice 10 %; the control \
         is a measurement.\n\n\
         Where the damaged device's gate is a pin of its cell, the gate's driver supplies the source's current, \
         which NLDM cannot see (the cell was characterised from an ideal source, the driver's tables without it); \
         the control takes it off the driver, so *driver's current* = (control - ngspice) / ngspice is the part of \
         calc's error that current makes, and calc vs control what is left (calc vs ngspice = driver's current + \
         calc vs control, to first order). Where the gate is an internal node, \
         no source current crosses the cell's pins: the cell's own stage supplies it, as it did when the damaged \
         cell was characterised, so calc answers to ngspice, and the control removes a current the damaged \
         Liberty already holds.\n\n\
         | case | damaged (gate) | input edge | calc (ns) | OpenSTA (ns) | ngspice (ns) | control (ns) \
         | calc vs OpenSTA | OpenSTA vs ngspice | calc vs ngspice | driver's current | calc vs control |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for p in runs {
        let c = &p.case;
        let mut libs: Vec<Library> = cells().iter().map(|x| x.fresh.library.clone()).collect();
        let mut lib_paths: Vec<_> = cells().iter().map(|x| x.lib.clone()).collect();
        libs.extend(p.damaged.iter().map(|x| x.library.clone()));
        lib_paths.extend(p.damaged.iter().map(|x| x.lib.clone()));
        let mut cons = Constraints::uniform(&p.flat, c.input_transition, c.load);
        cons.case = c.case.iter().cloned().collect();
        let d = Dcalc::new(&libs, &p.flat, &cons).unwrap_or_else(|e| panic!("{}: {e}", c.name));
        let arr = d.arrivals(&[d.graph.net(&c.from).unwrap()]);
        let calc_at = |net: &str, rises: bool| {
            let n = d.graph.net(net).unwrap();
            arr.at[MinMax::Max as usize][n][rf(rises) as usize].map_or(f64::NAN, |a| a.time)
        };
        let mut s = StaCase::new(&lib_paths, &p.verilog, &c.top, c.input_transition, c.load);
        s.case = &c.case;
        s.from = Some(&c.from);
        // Links the netlist of fresh and damaged instances; any Warning or Error fails here.
        let sta =
            sta_ports(&scratch(&format!("damaged_paths_{}", c.name)), &s).unwrap_or_else(|e| panic!("{}: {e}", c.name));
        let damaged: Vec<String> = p
            .damaged
            .iter()
            .map(|x| {
                let at = if x.gate_is_pin { "pin" } else { "internal" };
                format!("{} ({} {at})", short(&x.library.cells[0].name), x.gate)
            })
            .collect();
        let through_pins = p.damaged.iter().any(|x| x.gate_is_pin);
        let (_, control) = p.ground_return.as_ref().unwrap();
        for (e, g) in [(&p.spice.rise, &control.rise), (&p.spice.fall, &control.fall)] {
            let edge = format!("{} {} -> {} {}", c.from, rf(e.input_rises).name(), c.to, rf(e.to_rises).name());
            stages(&c.name, &edge, p, e, g, &calc_at);
            let calc = calc_at(&p.deck.switching[p.deck.to_index].net, e.to_rises);
            let st = sta
                .iter()
                .find(|t| t.port == c.to && t.rise == e.to_rises && t.max)
                .unwrap_or_else(|| panic!("{}: OpenSTA reached no {edge}", c.name))
                .arrival;
            check(&PATH_VS_SPICE.figure(
                format!("damaged_path.{}.sta_vs_spice.{}_{}", c.name, c.from, rf(e.input_rises).name()),
                st,
                e.arrival,
                format!("OpenSTA vs ngspice, {edge}"),
            ));
            let driver = if through_pins { format!("{:+.2} %", pct(g.arrival, e.arrival)) } else { "none".into() };
            println!(
                "{}: {edge}: calc {calc:.5} OpenSTA {st:.5} ngspice {:.5} control {:.5} ns; calc vs ngspice {:+.2} %, \
                 driver's current {driver}, calc vs control {:+.2} %",
                c.name,
                e.arrival,
                g.arrival,
                pct(calc, e.arrival),
                pct(calc, g.arrival)
            );
            md += &format!(
                "| {} | {} | {edge} | {calc:.5} | {st:.5} | {:.5} | {:.5} | {:+.1e} % | {:+.2} % | {:+.2} % | {driver} \
                 | {:+.2} % |\n",
                c.name,
                damaged.join(", "),
                e.arrival,
                g.arrival,
                pct(calc, st),
                pct(st, e.arrival),
                pct(calc, e.arrival),
                pct(calc, g.arrival)
            );
        }
    }
    print!("{md}");
    assert_current("damaged_paths.md", &md);
}

/// Every damaged library the path cases write (nor2_4 P1 on X1 is written nowhere else): Yosys
/// maps a small design computing the cell's functions onto it (`yosys_maps_damaged`: one
/// instance of the damaged cell, `check -assert` clean, proven equivalent).
#[test]
fn yosys_maps_a_design_onto_every_damaged_library_of_the_paths() {
    let mut seen: Vec<String> = Vec::new();
    for x in path_runs().iter().flat_map(|p| &p.damaged) {
        let name = &x.library.cells[0].name;
        if seen.contains(name) {
            continue;
        }
        let fresh = cells()
            .iter()
            .find(|c| name.starts_with(&format!("{}__obd_", c.setup.base.name)))
            .unwrap_or_else(|| panic!("{name}: a variant of none of the eight cells"));
        yosys_maps_damaged(&fresh.setup, name, &x.lib, short(name));
        seen.push(name.clone());
    }
    assert!(seen.len() >= 3, "inv_2 P1, fa_1 P1 and nor2_4 P1 are instantiated: {seen:?}");
    let f = fixture();
    println!("{} libraries mapped; this process: {}", seen.len(), f.runner.cost());
}

/// Per stage of the measured path: the calculator's arrival, ngspice's as is and the control's.
fn stages(name: &str, edge: &str, p: &PathRun, e: &EdgeSim, g: &EdgeSim, calc_at: &dyn Fn(&str, bool) -> f64) {
    println!("{name}: {edge}: stage, cell, net, calc, ngspice, control (ns)");
    for &k in &e.path {
        let (s, sw) = (&e.stages[k], &p.deck.switching[k]);
        println!(
            "  {:<4} {:<36} {:<4} {:.5} {:.5} {:.5}",
            s.inst,
            sw.cell,
            s.net,
            calc_at(&s.net, s.rises),
            s.arrival,
            g.stages[k].arrival
        );
    }
}

/// The rows of reports/internal_source_paths.md: per row of
/// tests/cases/internal_source/paths.tsv and input edge, (case, input rises, calc, ngspice). Err
/// names a row missing, doubled or one whose numbers do not parse.
fn internal_source_rows(md: &str, manifest: &str) -> Result<Vec<(String, bool, f64, f64)>, String> {
    let rows: Vec<Vec<&str>> = md
        .lines()
        .filter(|l| l.starts_with("| ") && !l.starts_with("| case"))
        .map(|l| l.trim_matches('|').split('|').map(str::trim).collect())
        .collect();
    let cases = meltcalc::verify::path::read_manifest(manifest).map_err(|e| e.to_string())?;
    let mut out = Vec::new();
    for c in &cases {
        for (edge, rises) in [("rise", true), ("fall", false)] {
            let found: Vec<&Vec<&str>> = rows.iter().filter(|r| r[0] == c.name && r.get(1) == Some(&edge)).collect();
            let [r] = found.as_slice() else {
                return Err(format!("{} rows of {} input {edge}", found.len(), c.name));
            };
            let num =
                |k: usize| r.get(k).and_then(|x| x.parse::<f64>().ok()).ok_or(format!("{} {edge}: column {k}", c.name));
            out.push((c.name.clone(), rises, num(3)?, num(4)?));
        }
    }
    if out.len() != rows.len() {
        return Err(format!("{} rows for {} points of the manifest", rows.len(), out.len()));
    }
    Ok(out)
}

/// Internal-source variants the job writes (xor2_1 P1 on X2: its breakdown source runs from the
/// internal node a_35_297# to X; mux2i_1 P2 on X4 and N2 on X5; fa_1 P1 on X14) in paths other than the in-path check's: other
/// drivers and loads, three such pins on one driver, both senses, calc against the whole transistor-level
/// path (`reports/internal_source_paths.md`, made outside CI by `examples/internal_source_paths.rs`;
/// no run here). Every point of the committed manifest must stand in the report within the path
/// bound; a report with a row dropped or a number garbled fails, and one pushed past the bound
/// misses.
#[test]
fn internal_source_variant_in_other_paths_as_reported() {
    let md = std::fs::read_to_string(root().join("reports/internal_source_paths.md")).unwrap();
    let manifest = std::fs::read_to_string(root().join("tests/cases/internal_source/paths.tsv")).unwrap();
    // Each variant the report names is one whose source touches no input pin, by the job's rule.
    let runner = meltcalc::run::Runner::new(&work()).unwrap();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let named: Vec<&str> = md.lines().filter_map(|l| l.strip_prefix("Variant `")?.split('`').next()).collect();
    assert!(named.len() >= 4, "{named:?}");
    for n in &named {
        let (cell, level, device, t) = meltcalc::deck::split_damaged_name(n).unwrap();
        let setup = meltcalc::characterize::Setup::new(&kit, &runner, cell).unwrap();
        let device = device.to_ascii_uppercase();
        let v = meltcalc::characterize::Variant::damaged(meltcalc::scenario::by_level(level).unwrap(), &device).at(t);
        assert!(meltcalc::characterize::in_path::pin_drawn(&setup, &v).unwrap().is_none(), "{n}");
    }
    let rows = internal_source_rows(&md, &manifest).unwrap();
    let figs: Vec<_> = rows
        .iter()
        .map(|(c, rises, calc, spice)| {
            let edge = if *rises { "rise" } else { "fall" };
            PATH_VS_SPICE.figure(format!("internal_source.{c}.{edge}"), *calc, *spice, "calc vs ngspice, as reported")
        })
        .collect();
    for f in &figs {
        println!("{}", f.line());
    }
    let paths = meltcalc::verify::path::read_manifest(&manifest).unwrap().len();
    assert_eq!(figs.len(), 2 * paths, "{paths} paths, both edges");
    assert!(paths >= 152, "{paths} paths");
    check_all(&figs);
    // Garbled: a row dropped, a number unreadable, a row doubled.
    let row = md.lines().find(|l| l.starts_with("| nand_b0_0.2_0.005 | rise |")).unwrap();
    for bad in [
        md.replace(&format!("{row}\n"), ""),
        md.replace(row, &row.replacen("| 0.", "| x.", 1)),
        md.replace(row, &format!("{row}\n{row}")),
    ] {
        let e = internal_source_rows(&bad, &manifest).unwrap_err();
        println!("garbled: {e}");
    }
    // Planted: one point's calc 11 % above its ngspice misses.
    let (c, rises, _, spice) = &rows[0];
    assert!(!PATH_VS_SPICE.figure(format!("internal_source.{c}.{rises}"), spice * 1.11, *spice, "planted").met());
}
