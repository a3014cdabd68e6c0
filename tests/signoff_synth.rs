//! Synthesized cases (tests/cases/synth: RTL of the project's own, mapped by Yosys/ABC onto the
//! eight fresh libraries, proven equivalent in tests/synth_cases.rs): the worst path per input
//! edge, sensitised with every other input held (`verify::path::sensitize`), against ngspice of
//! the transistor-level netlist (the compact deck: the instances that drive or load a switching
//! net), timed by the calculator in both modes:
//! - the default mode (`accurate`, the one offered for path sign-off) within 10 % on every path,
//!   else the test fails; `sta` (OpenSTA's rules) measured and reported, not offered for path
//!   sign-off (it stands in UNMET.md by name with its measured error);
//! - every net of each path toggles exactly once per input edge in the ngspice run;
//! - the attribution of each stage's error (table, input slew, load, multiple input switching)
//!   adds up to the stage's error within 1 % of the path delay;
//! - each remedy of the accurate mode lowers no case's error (and lowers some);
//! - the compact deck equals the whole netlist's within 0.5 % (reports/compact_vs_whole.md, by
//!   `cargo run --release --example compact_vs_whole` once outside CI; checked current here);
//! - the slew at every net of every path (accurate mode) against ngspice's: the check
//!   tests/faults.rs runs on a copy of the crate patched to keep the dead arcs' slews.
//!
//! Computes reports/synth_paths.md and reports/synth_remedies.md and fails when a committed copy
//! differs.
mod common;
use common::*;
use meltcalc::dcalc::{Arrivals, Constraints, Dcalc, MinMax, Mode, Remedies, Rf};
use meltcalc::verify::bound::{ARITH, ATTRIBUTION_REST, COMPACT_VS_WHOLE, PATH_SLEW, PATH_VS_SPICE};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::path::attribute::{Attribution, attribute};
use meltcalc::verify::path::sensitize::Chosen;
use meltcalc::verify::path::{EdgeSim, PathDeck};
use std::sync::OnceLock;

fn edge_name(rises: bool) -> &'static str {
    if rises { "rise" } else { "fall" }
}

/// One chosen path of a synthesized case with its ngspice run.
struct Timed<'a> {
    run: &'a SynthRun,
    chosen: &'a Chosen,
    deck: &'a PathDeck,
    edge: &'a EdgeSim,
}

impl Timed<'_> {
    fn name(&self) -> String {
        format!("{}.{}_{}", self.run.name, self.chosen.from, edge_name(self.chosen.input_rises))
    }

    /// The calculator with the path's constants and `remedies`, and its arrivals from the
    /// path's input edge.
    fn calc<'l>(&self, libs: &'l [meltcalc::liberty::model::Library], remedies: Remedies) -> (Dcalc<'l>, Arrivals) {
        self.calc_case(libs, remedies, &self.chosen.case)
    }

    fn calc_case<'l>(
        &self,
        libs: &'l [meltcalc::liberty::model::Library],
        remedies: Remedies,
        case: &[(String, bool)],
    ) -> (Dcalc<'l>, Arrivals) {
        self.calc_with(libs, remedies, case, &Default::default())
    }

    /// With the per-state pin caps `caps` (used under `remedies.state_caps`).
    fn calc_caps<'l>(
        &self,
        libs: &'l [meltcalc::liberty::model::Library],
        remedies: Remedies,
        caps: &meltcalc::dcalc::caps::StateCaps,
    ) -> (Dcalc<'l>, Arrivals) {
        self.calc_with(libs, remedies, &self.chosen.case, caps)
    }

    fn calc_with<'l>(
        &self,
        libs: &'l [meltcalc::liberty::model::Library],
        remedies: Remedies,
        case: &[(String, bool)],
        caps: &meltcalc::dcalc::caps::StateCaps,
    ) -> (Dcalc<'l>, Arrivals) {
        let mut cons = Constraints::uniform(&self.run.flat, SYNTH_SLEW, SYNTH_LOAD);
        cons.case = case.iter().cloned().collect();
        let d = Dcalc::with_state_caps(libs, &self.run.flat, &cons, remedies, caps).unwrap();
        let from = d.graph.net(&self.chosen.from).unwrap();
        let arr = d.arrivals_edges(&[from], &[if self.chosen.input_rises { Rf::Rise } else { Rf::Fall }]);
        (d, arr)
    }

    /// Each net of the accurate mode's path after its input, with the calculator's slew there
    /// under `remedies` and ngspice's: (net, calc slew, ngspice slew).
    fn path_slews(&self, remedies: Remedies) -> Vec<(String, f64, f64)> {
        let (d, arr) = self.calc(libs(), Mode::Accurate.remedies());
        let (dr, ar) = self.calc(libs(), remedies);
        let to = d.port_net(&self.chosen.to).unwrap();
        let rf = if self.edge.to_rises { Rf::Rise } else { Rf::Fall };
        let path = arr.path(MinMax::Max, to, rf, &d);
        path.into_iter()
            .skip(1)
            .map(|(n, e, _, _)| {
                let net = &d.graph.nets[n];
                let k = self.deck.switching.iter().position(|s| s.net == *net).unwrap();
                // The slew these arrivals were timed with (the accurate mode's causal arc's).
                let calc = ar.at[1][n][e as usize].map(|ev| ev.slew).or(dr.slew[1][n][e as usize]).unwrap();
                (net.clone(), calc, self.edge.stages[k].slew)
            })
            .collect()
    }

    /// The calculator's arrival at `to` in ngspice's edge (NaN when it reaches none).
    fn arrival(&self, d: &Dcalc, arr: &Arrivals) -> f64 {
        let to = d.port_net(&self.chosen.to).unwrap();
        let rf = if self.edge.to_rises { Rf::Rise } else { Rf::Fall };
        arr.at[MinMax::Max as usize][to][rf as usize].map_or(f64::NAN, |e| e.time)
    }
}

fn timed() -> Vec<Timed<'static>> {
    let mut v = Vec::new();
    for run in synth_runs() {
        for (k, chosen) in run.chosen.iter().enumerate() {
            let (deck, sim) = &run.decks[run.deck_of[k]];
            let edge = if chosen.input_rises { &sim.rise } else { &sim.fall };
            v.push(Timed { run, chosen, deck, edge });
        }
    }
    v
}

fn libs() -> &'static [meltcalc::liberty::model::Library] {
    static L: OnceLock<Vec<meltcalc::liberty::model::Library>> = OnceLock::new();
    L.get_or_init(fresh_libs)
}

fn path_figure(t: &Timed, mode: &str, calc: f64) -> Figure {
    PATH_VS_SPICE.figure(
        format!("synth.{}.{mode}", t.name()),
        calc,
        t.edge.arrival,
        format!("calc ({mode}) vs ngspice, {} {} -> {}", t.chosen.from, edge_name(t.chosen.input_rises), t.chosen.to),
    )
}

/// Each case's attribution per mode, run once.
fn attributions() -> &'static Vec<(String, Mode, Attribution)> {
    static A: OnceLock<Vec<(String, Mode, Attribution)>> = OnceLock::new();
    A.get_or_init(|| {
        let f = fixture();
        let kit = meltcalc::kit::Kit::locate().unwrap();
        let subckts: Vec<_> = cells().iter().map(|c| c.setup.base.clone()).collect();
        let models =
            meltcalc::verify::path::pruned_models(&kit, &subckts.iter().collect::<Vec<_>>(), &f.runner.models_dir())
                .unwrap();
        let mut out = Vec::new();
        let c0 = f.runner.cost();
        for t in timed() {
            // The sta mode's: the error the calculator shares with OpenSTA.
            {
                let mode = Mode::Sta;
                let (d, arr) = t.calc(libs(), mode.remedies());
                let name = format!("{}.{}", t.name(), mode.name());
                let a = attribute(
                    &f.runner,
                    &name,
                    &d,
                    &arr,
                    t.deck,
                    t.edge,
                    &subckts,
                    &models,
                    &f.setup.kit_lib.header,
                    SYNTH_SLEW,
                    SYNTH_LOAD,
                )
                .unwrap_or_else(|e| panic!("{name}: {e}"));
                out.push((t.name(), mode, a));
            }
        }
        println!("attribution decks: {}", f.runner.cost().since(&c0));
        out
    })
}

#[test]
fn worst_paths_against_spice_both_modes() {
    let mut md =
        opening("Synthesized paths against ngspice", "tests/signoff_synth.rs::worst_paths_against_spice_both_modes");
    md += "Three datapaths of the project's own (`tests/cases/synth/*.v`), mapped \
         by Yosys/ABC onto the eight fresh libraries (`cargo run --release --example synth_cases`, proven \
         equivalent to the RTL by SAT). Per case and input edge, the worst path the calculator finds without \
         constants that can be sensitised with every other input held (the k-th worst when the k-1 before it \
         cannot: `rank`), the constants from the project's own logic simulation; timed by the calculator with \
         those constants in both modes, against ngspice of the transistor-level netlist (the kit's plain \
         subckts; the instances that drive or load a switching net, the rest held at their levels; input \
         transition 0.1 ns on every input, 0.005 pF on every output). Bound: 10 % per path for the default \
         mode, `accurate`, the one offered for path sign-off (a miss fails the test); `sta`, OpenSTA's rules, is \
         measured and not offered for path sign-off (UNMET.md names it with these errors).\n\n\
         | case | path | rank | stages | ngspice (ns) | sta (ns) | sta error | accurate (ns) | accurate error |\n\
         |---|---|---|---|---|---|---|---|---|\n";
    let mut figs = Vec::new();
    for t in timed() {
        let mut row = format!(
            "| {} | {} {} -> {} {} | {} | {} | {:.4} |",
            t.run.name,
            t.chosen.from,
            edge_name(t.chosen.input_rises),
            t.chosen.to,
            edge_name(t.edge.to_rises),
            t.chosen.rank,
            t.chosen.nets.len() - 1,
            t.edge.arrival
        );
        for mode in [Mode::Sta, Mode::Accurate] {
            let (d, arr) = t.calc(libs(), mode.remedies());
            let calc = t.arrival(&d, &arr);
            for w in &arr.warnings {
                println!("{} {}: {w}", t.name(), mode.name());
            }
            let f = path_figure(&t, mode.name(), calc);
            if mode == Mode::default() {
                figs.push(f);
            } else {
                println!("{}  (measured: `{}` is not offered for path sign-off)", f.line(), mode.name());
            }
            row += &format!(" {calc:.4} | {:+.2} % |", 100.0 * (calc - t.edge.arrival) / t.edge.arrival);
        }
        md += &row;
        md += "\n";
    }
    md += &attribution_md();
    print!("{md}");
    check_all(&figs);
    assert_current("synth_paths.md", &md);
}

/// The attribution tables of the report.
fn attribution_md() -> String {
    let mut md = String::from(
        "\n## Where the error comes from\n\n\
         Per stage of the calculator's path (the `sta` mode's: the error the calculator shares with OpenSTA): its \
         delay and ngspice's between the same two nets, and the error split by the stage re-simulated alone \
         (`src/verify/path/attribute.rs`, four copies of the cell in one deck): `table` the calculator against the \
         cell at the calculator's input slew and load; `slew` ngspice's input waveform (played through its five \
         measured crossings) instead of the calculator's ramp; `load` the cell driving its real fanout (each \
         fanout cell's other inputs at their levels when the stage switched) instead of the pin-cap sum; `mis` \
         the other switching inputs moving as they did in ngspice; `rest` what is left (bounded by 1 % of the \
         path delay). ns; the three largest stages by |error| per path in bold. The last two columns: the input slew \
         and the load, the calculator's against ngspice's (the load as the charge the driver delivered between the \
         output's first slew threshold and its delay threshold, over that swing).\n\n",
    );
    for (name, mode, a) in attributions() {
        let mut by: Vec<&meltcalc::verify::path::attribute::Stage> = a.stages.iter().collect();
        by.sort_by(|x, y| y.error().abs().total_cmp(&x.error().abs()));
        md += &format!(
            "### {name}, {} mode: calc {:.4} ns, ngspice {:.4} ns, error {:+.4} ns\n\n\
             | stage | cell | arc | calc | ngspice | error | table | slew | load | mis | rest | cause | moving | slew calc/ngspice | load calc/ngspice |\n\
             |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
            mode.name(),
            a.calc,
            a.spice,
            a.calc - a.spice
        );
        for s in &a.stages {
            let top = if by.iter().take(3).any(|b| std::ptr::eq(*b, s)) { "**" } else { "" };
            md += &format!(
                "| {top}{}{top} | {} | {} {} | {:.4} | {:.4} | {:+.4} | {:+.4} | {:+.4} | {:+.4} | {:+.4} | {:+.4} | {} | {} | {:.4} / {:.4} | {:.4} / {:.4} |\n",
                s.inst,
                short(&s.cell),
                s.arc,
                edge_name(s.out_rises),
                s.calc,
                s.spice,
                s.error(),
                s.table,
                s.slew,
                s.load,
                s.mis,
                s.rest,
                s.cause().0,
                s.moving.join(" "),
                s.calc_slew,
                s.spice_slew,
                s.calc_load,
                s.spice_load
            );
        }
        md += "\n";
    }
    md
}

#[test]
fn attribution_adds_up_within_one_percent_of_the_path() {
    let mut worst = 0.0f64;
    let mut figs = Vec::new();
    for (name, mode, a) in attributions() {
        for s in &a.stages {
            let f = ATTRIBUTION_REST.figure(
                format!("synth.{name}.{}.attribution.{}", mode.name(), s.inst),
                s.rest / a.spice,
                0.0,
                format!("rest of {} ({}) over the path delay {:.4} ns", s.inst, short(&s.cell), a.spice),
            );
            worst = worst.max(f.value);
            figs.push(f);
        }
        // The stages' errors add up to the path's (the telescoping sum, arithmetic).
        let sum: f64 = a.stages.iter().map(|s| s.error()).sum();
        check(&ARITH.figure(format!("synth.{name}.attribution.sum"), sum, a.calc - a.spice, "stage errors summed"));
    }
    for f in &figs {
        listed_miss(&ATTRIBUTION_REST, f);
    }
    println!("attribution: worst rest {worst:.3} of the bound (a diagnostic: a miss stands only as a listed miss)");
}

#[test]
fn every_path_net_toggles_once_per_input_edge() {
    for t in timed() {
        let mut nets: Vec<String> = t.chosen.nets.iter().skip(1).cloned().collect();
        for mode in [Mode::Sta, Mode::Accurate] {
            let (d, arr) = t.calc(libs(), mode.remedies());
            let to = d.port_net(&t.chosen.to).unwrap();
            let rf = if t.edge.to_rises { Rf::Rise } else { Rf::Fall };
            for (n, _, _, _) in arr.path(MinMax::Max, to, rf, &d).into_iter().skip(1) {
                nets.push(d.graph.nets[n].clone());
            }
        }
        for net in nets {
            let k = t.deck.switching.iter().position(|s| s.net == net);
            let k = k.unwrap_or_else(|| panic!("{}: path net {net} does not switch in the deck", t.name()));
            let s = &t.edge.stages[k];
            assert!(s.once, "{}: {net} does not cross its threshold exactly once: {s:?}", t.name());
        }
        println!("{}: every path net toggles once ({} nets)", t.name(), t.chosen.nets.len() - 1);
    }
}

/// Each remedy alone and both, against `sta`, on every synthesized case and every committed
/// path case: a case's error is its largest |error| over its input edges. A remedy is kept only
/// where it lowers no case's error (a case it does not touch is timed to the same bits) and
/// lowers some case's.
#[test]
fn each_remedy_lowers_the_error_on_every_case() {
    let settings = [
        ("sta", Remedies::default()),
        ("live_slews", Remedies { live_slews: true, ..Remedies::default() }),
        ("causal_inputs", Remedies { causal_inputs: true, ..Remedies::default() }),
        ("state_caps", Remedies { state_caps: true, ..Remedies::default() }),
        ("side_levels", Remedies { side_levels: true, ..Remedies::default() }),
        ("accurate", Mode::Accurate.remedies()),
    ];
    let caps = fresh_state_caps();
    // (case, edge, |error| per setting)
    let mut rows: Vec<(String, &str, Vec<f64>)> = Vec::new();
    for t in timed() {
        let errs = settings
            .iter()
            .map(|(_, r)| {
                let (d, arr) = t.calc_caps(libs(), *r, &caps);
                ((t.arrival(&d, &arr) - t.edge.arrival) / t.edge.arrival).abs()
            })
            .collect();
        rows.push((format!("synth.{}", t.run.name), edge_name(t.chosen.input_rises), errs));
    }
    let mut all = fresh_libs();
    for x in path_runs().iter().flat_map(|p| &p.damaged) {
        all.push(x.library.clone());
    }
    for p in path_runs() {
        for e in [&p.spice.rise, &p.spice.fall] {
            let errs = settings
                .iter()
                .map(|(_, r)| {
                    let mut cons = Constraints::uniform(&p.flat, p.case.input_transition, p.case.load);
                    cons.case = p.case.case.iter().cloned().collect();
                    let d = Dcalc::with_state_caps(&all, &p.flat, &cons, *r, &caps).unwrap();
                    let from = d.graph.net(&p.case.from).unwrap();
                    let arr = d.arrivals_edges(&[from], &[if e.input_rises { Rf::Rise } else { Rf::Fall }]);
                    let to = d.port_net(&p.case.to).unwrap();
                    let rf = if e.to_rises { Rf::Rise } else { Rf::Fall };
                    let c = arr.at[MinMax::Max as usize][to][rf as usize].map_or(f64::NAN, |x| x.time);
                    ((c - e.arrival) / e.arrival).abs()
                })
                .collect();
            rows.push((p.case.name.clone(), edge_name(e.input_rises), errs));
        }
    }
    let mut md = opening(
        "The accurate mode's remedies, case by case",
        "tests/signoff_synth.rs::each_remedy_lowers_the_error_on_every_case",
    );
    md += &format!(
        "The |error| against ngspice of every \
         committed path case (`tests/cases/paths.tsv`) and every synthesized path, per input edge, timed with no \
         remedy (`sta`), each remedy alone, and the `accurate` mode. A remedy is kept in the `accurate` mode when \
         no case's error (its larger edge) goes up and some case's goes down: `live_slews`, `causal_inputs` and \
         `side_levels` are; `state_caps` (a load pin whose cell's other inputs are constant takes the capacitance \
         characterisation measured in that state, where it measured one: sensitised states only) raises \
         rca4's and is not.\n\n| case | input edge | {} |\n|---|---|{}\n",
        settings.map(|s| s.0).join(" | "),
        "---|".repeat(settings.len())
    );
    for (name, edge, errs) in &rows {
        md += &format!(
            "| {name} | {edge} | {} |\n",
            errs.iter().map(|e| format!("{:.3} %", 100.0 * e)).collect::<Vec<_>>().join(" | ")
        );
    }
    print!("{md}");
    let mut cases: Vec<&String> = rows.iter().map(|r| &r.0).collect();
    cases.dedup();
    let worst = |case: &String, k: usize| rows.iter().filter(|r| &r.0 == case).map(|r| r.2[k]).fold(0.0, f64::max);
    let acc = Mode::Accurate.remedies();
    for (k, (what, r)) in settings.iter().enumerate().skip(1) {
        let raised: Vec<&&String> = cases.iter().filter(|c| worst(c, k) > worst(c, 0)).collect();
        let lowers = cases.iter().any(|c| worst(c, k) < worst(c, 0));
        println!("{what}: raises {raised:?}, lowers some: {lowers}");
        // In the accurate mode exactly when it raises no case's error and lowers some.
        let in_accurate = (!r.live_slews || acc.live_slews)
            && (!r.causal_inputs || acc.causal_inputs)
            && (!r.state_caps || acc.state_caps)
            && (!r.side_levels || acc.side_levels);
        assert_eq!(raised.is_empty() && lowers, in_accurate, "{what}: raises {raised:?}, lowers some: {lowers}");
    }
    assert_current("synth_remedies.md", &md);
}

/// Every net of every synthesized path as the accurate mode times it: the calculator's slew
/// against ngspice's (`path_slew`, the project's own 20 %). A net that misses fails the test.
#[test]
fn accurate_slews_of_every_path_net_against_spice() {
    let mut figs = Vec::new();
    for t in timed() {
        for (net, slew, spice) in t.path_slews(Mode::Accurate.remedies()) {
            figs.push(PATH_SLEW.figure(
                format!("synth.{}.accurate.slew.{net}", t.name()),
                slew,
                spice,
                format!("calc slew (accurate) vs ngspice at {net}"),
            ));
        }
    }
    for f in &figs {
        println!("{}", f.line());
    }
    check_all(&figs);
}

/// The compact deck against the whole netlist's (every instance, the same window), proven
/// once outside CI by `cargo run --release --example compact_vs_whole` (the whole
/// sub_cmp_sel16 alone costs hundreds of core-seconds): reports/compact_vs_whole.md must hold
/// every chosen path of every case, both input edges, each within 0.5 % (the example chooses
/// them on the committed samples, which tests/cli.rs keeps equal to what characterisation
/// writes).
#[test]
fn compact_deck_equals_the_whole_netlist_as_reported() {
    let md = std::fs::read_to_string(root().join("reports/compact_vs_whole.md")).unwrap();
    // | case | from -> to | edge | compact | whole | difference | of the bound |
    let rows: Vec<Vec<String>> = md
        .lines()
        .filter(|l| l.starts_with("| ") && !l.starts_with("| case"))
        .map(|l| l.trim_matches('|').split('|').map(|c| c.trim().to_string()).collect())
        .collect();
    let mut figs = Vec::new();
    for run in synth_runs() {
        for (k, c) in run.chosen.iter().enumerate() {
            let sim = &run.decks[run.deck_of[k]].1;
            for edge in [&sim.rise, &sim.fall].map(|e| edge_name(e.input_rises)) {
                let path = format!("{} -> {}", c.from, c.to);
                let row = rows
                    .iter()
                    .find(|r| r[0] == run.name && r[1] == path && r[2] == edge)
                    .unwrap_or_else(|| panic!("reports/compact_vs_whole.md has no row {} {path} {edge}", run.name));
                let (compact, whole): (f64, f64) = (row[3].parse().unwrap(), row[4].parse().unwrap());
                let name = format!("synth.{}.{}.compact.{edge}", run.name, c.from);
                figs.push(COMPACT_VS_WHOLE.figure(name, compact, whole, format!("compact vs whole, {path} {edge}")));
            }
        }
    }
    check_all(&figs);
}
