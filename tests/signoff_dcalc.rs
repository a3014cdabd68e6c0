//! Sign-off of the delay calculator on every committed path case (tests/cases/paths.tsv),
//! timed with the eight written libraries and those of the damaged variants the cases name:
//! - against OpenSTA reading the same Liberty: every output port's arrival and slew, rise and
//!   fall, max and min, with the case's constants and with none (where min and max differ),
//!   within 0.1 %;
//! - SDF: OpenSTA reads the calculator's SDF with no Warning or Error, and its arrivals after
//!   read_sdf equal the calculator's in `--mode sta`; in the default mode (`accurate`) the SDF
//!   holds the delay of every arc edge each arrival came through, and OpenSTA's arrival after
//!   read_sdf at every instance output pin, edge and analysis equals the calculator's wherever
//!   warning 836 (`sdf::differ`) does not name it, and the value the warning states where it
//!   does; the named set is exactly where OpenSTA's arrival and the calculator's differ;
//! - against ngspice of the whole transistor-level netlist (side inputs at the constants):
//!   the arrival at `to` after each input edge in the default mode (`accurate`, the one offered
//!   for path sign-off), within 10 % per path; `sta` measured beside it;
//! - planted fault: a `when` group chosen with the side inputs' constants ignored (the
//!   libraries handed to the calculator without their `when`s) is caught by the ngspice
//!   comparison on `when_pick`. Min and max exchanged is a patch of tests/faults.rs.
//!
//! Computes reports/dcalc.md and fails when the committed copy differs.
mod common;
use common::faults::{self, Fault};
use common::*;
use meltcalc::dcalc::calc::Arrivals;
use meltcalc::dcalc::graph::{Driver, PinConn};
use meltcalc::dcalc::sdf::{Differ, differ};
use meltcalc::dcalc::{Constraints, Dcalc, MinMax, Mode, Rf, write_sdf};
use meltcalc::liberty::model::Library;
use meltcalc::netlist::{Flat, flatten, parse};
use meltcalc::verify::bound::{ARITH, Bound, DCALC_VS_STA, PATH_VS_SPICE, STA_READBACK_TABLE};
use meltcalc::verify::figure::Figure;
use meltcalc::verify::sta_ports::{PinTiming, PortTiming, StaCase, sta_pins, sta_ports};
use meltcalc::verify::yosys_map_libs;
use std::path::PathBuf;
use std::sync::OnceLock;

/// A committed case as the checks below use it.
type Case = PathRun;

struct Data {
    /// The eight fresh cells', for Yosys.
    fresh_paths: Vec<PathBuf>,
    /// Those and the damaged variants' the cases name, for the calculator and OpenSTA.
    lib_paths: Vec<PathBuf>,
    libs: Vec<Library>,
}

/// The written libraries.
fn data() -> &'static Data {
    static D: OnceLock<Data> = OnceLock::new();
    D.get_or_init(|| {
        let mut d = Data {
            fresh_paths: cells().iter().map(|c| c.lib.clone()).collect(),
            lib_paths: cells().iter().map(|c| c.lib.clone()).collect(),
            libs: cells().iter().map(|c| c.fresh.library.clone()).collect(),
        };
        for x in path_runs().iter().flat_map(|p| &p.damaged) {
            if !d.lib_paths.contains(&x.lib) {
                d.lib_paths.push(x.lib.clone());
                d.libs.push(x.library.clone());
            }
        }
        d
    })
}

/// One netlist timed with one set of constants, by the calculator and by OpenSTA.
struct Spec {
    /// Figure-name prefix: `<case>.case` / `<case>.free`.
    name: String,
    verilog: PathBuf,
    top: String,
    flat: Flat,
    case: Vec<(String, bool)>,
    slew: f64,
    load: f64,
}

impl Spec {
    fn calc(&self) -> Dcalc<'static> {
        self.calc_on(&data().libs)
    }

    /// Timed with `libs` (the tests' libraries, or a planted fault's copy of them), OpenSTA's rules.
    fn calc_on<'l>(&self, libs: &'l [Library]) -> Dcalc<'l> {
        self.calc_mode(libs, Mode::Sta)
    }

    /// Timed with `libs` in `mode`.
    fn calc_mode<'l>(&self, libs: &'l [Library], mode: Mode) -> Dcalc<'l> {
        let mut cons = Constraints::uniform(&self.flat, self.slew, self.load);
        cons.case = self.case.iter().cloned().collect();
        Dcalc::with_remedies(libs, &self.flat, &cons, mode.remedies()).unwrap_or_else(|e| panic!("{}: {e}", self.name))
    }

    fn sta(&self, sdf: Option<&std::path::Path>, tag: &str) -> Vec<PortTiming> {
        let mut s = StaCase::new(&data().lib_paths, &self.verilog, &self.top, self.slew, self.load);
        s.case = &self.case;
        s.sdf = sdf;
        sta_ports(&scratch(&format!("dcalc_sta_{}_{tag}", self.name)), &s)
            .unwrap_or_else(|e| panic!("{}: {e}", self.name))
    }

    /// OpenSTA at every instance output pin (get_property, arrivals in full), after read_sdf of `sdf`.
    fn sta_pins(&self, sdf: &std::path::Path, tag: &str) -> Vec<PinTiming> {
        let mut s = StaCase::new(&data().lib_paths, &self.verilog, &self.top, self.slew, self.load);
        s.case = &self.case;
        s.sdf = Some(sdf);
        sta_pins(&scratch(&format!("dcalc_pins_{}_{tag}", self.name)), &s)
            .unwrap_or_else(|e| panic!("{}: {e}", self.name))
    }
}

/// Every committed path case with its constants and with none (min and max then differ),
/// and the reader's netlists of tests/sta_ports.rs (hierarchy, buses, part-selects, an escaped
/// instance, netlist ties) with the constants that test uses.
fn specs() -> &'static [Spec] {
    static S: OnceLock<Vec<Spec>> = OnceLock::new();
    S.get_or_init(|| {
        let mut v = Vec::new();
        for k in path_runs() {
            for (tag, case) in [("case", k.case.case.clone()), ("free", vec![])] {
                v.push(Spec {
                    name: format!("{}.{tag}", k.case.name),
                    verilog: k.verilog.clone(),
                    top: k.case.top.clone(),
                    flat: k.flat.clone(),
                    case,
                    slew: k.case.input_transition,
                    load: k.case.load,
                });
            }
        }
        // (file, top, the constants of each timing)
        type Constants<'a> = &'a [&'a [(&'a str, bool)]];
        let extra: [(&str, &str, Constants); 3] = [
            ("ports_mix.v", "mix", &[&[], &[("b", false), ("a[2]", true)], &[("c", true), ("a[2]", true)]]),
            ("ports_a21oi.v", "a21", &[&[], &[("a1", true), ("a2", false)]]),
            ("ports_tie.v", "tie", &[&[], &[("b", true), ("c", true)]]),
        ];
        for (file, top, cases) in extra {
            let verilog = root().join("tests/cases").join(file);
            let flat = flatten(&parse(&std::fs::read_to_string(&verilog).unwrap()).unwrap(), top).unwrap();
            for (k, case) in cases.iter().enumerate() {
                v.push(Spec {
                    name: format!("{top}.{k}"),
                    verilog: verilog.clone(),
                    top: top.to_string(),
                    flat: flat.clone(),
                    case: case.iter().map(|(p, b)| (p.to_string(), *b)).collect(),
                    slew: 0.05,
                    load: 0.01,
                });
            }
        }
        // The synthesized cases (tests/cases/synth), free and with each chosen path's constants.
        for r in synth_chosen() {
            let mut cases = vec![("free".to_string(), vec![])];
            for c in &r.chosen {
                let tag = format!("{}_{}", c.from, if c.input_rises { "rise" } else { "fall" });
                if !cases.iter().any(|(_, k)| *k == c.case) {
                    cases.push((tag, c.case.clone()));
                }
            }
            for (tag, case) in cases {
                v.push(Spec {
                    name: format!("synth.{}.{tag}", r.name),
                    verilog: r.verilog.clone(),
                    top: r.name.clone(),
                    flat: r.flat.clone(),
                    case,
                    slew: SYNTH_SLEW,
                    load: SYNTH_LOAD,
                });
            }
        }
        // A netlist Yosys and ABC generate from RTL onto the written libraries (Yosys's names,
        // buses and assigns), timed free and with the multiplexer's select held.
        let work = scratch("dcalc_yosys_gen_cmp");
        let rtl = std::fs::read_to_string(root().join("tests/cases/gen_cmp.v")).unwrap();
        let map = yosys_map_libs(&work, &data().fresh_paths, &rtl, "gen_cmp").unwrap();
        println!("gen_cmp mapped by Yosys/ABC: {:?}", map.cell_counts);
        let verilog = work.join("mapped.v");
        let flat = flatten(&parse(&std::fs::read_to_string(&verilog).unwrap()).unwrap(), "gen_cmp").unwrap();
        for (k, case) in [vec![], vec![("s".to_string(), true), ("b[0]".to_string(), false)]].into_iter().enumerate() {
            v.push(Spec {
                name: format!("gen_cmp.{k}"),
                verilog: verilog.clone(),
                top: "gen_cmp".into(),
                flat: flat.clone(),
                case,
                slew: 0.1,
                load: 0.01,
            });
        }
        v
    })
}

fn rf_of(rise: bool) -> Rf {
    if rise { Rf::Rise } else { Rf::Fall }
}

fn mm_of(max: bool) -> MinMax {
    if max { MinMax::Max } else { MinMax::Min }
}

/// Calculator against OpenSTA: one figure per output port, edge, analysis and quantity
/// (arrival, slew), and a figure for every edge one reaches and the other does not.
fn vs_sta(name: &str, d: &Dcalc, arr: &Arrivals, sta: &[PortTiming], slew_too: bool, bound: &Bound) -> Vec<Figure> {
    let mut figs = Vec::new();
    for (port, _) in &d.graph.outputs {
        for rise in [true, false] {
            for max in [true, false] {
                let (rf, mm) = (rf_of(rise), mm_of(max));
                let what = format!("{port} {} {}", rf.name(), mm.name());
                let s = sta.iter().find(|p| &p.port == port && p.rise == rise && p.max == max);
                let n = d.port_net(port);
                let calc_at = n.and_then(|n| arr.at[mm as usize][n][rf as usize]).map(|e| e.time);
                let calc_slew = n.and_then(|n| d.slew[mm as usize][n][rf as usize]);
                let fig = |q: &str, c: Option<f64>, s: Option<f64>| {
                    bound.figure(
                        format!("dcalc.{name}.{q}.{port}.{}.{}", rf.name(), mm.name()),
                        c.unwrap_or(f64::NAN),
                        s.unwrap_or(f64::NAN),
                        format!("calc vs OpenSTA, {q} at {what}"),
                    )
                };
                match (calc_at, s) {
                    (None, None) => {}
                    _ => {
                        figs.push(fig("arrival", calc_at, s.map(|p| p.arrival)));
                        if slew_too {
                            figs.push(fig("slew", calc_slew, s.map(|p| p.slew)));
                        }
                    }
                }
            }
        }
    }
    figs
}

#[test]
fn calc_vs_opensta_every_output_with_and_without_constants() {
    let mut worst = 0.0f64;
    for sp in specs() {
        let s = sp.sta(None, "liberty");
        assert!(!s.is_empty(), "{}: OpenSTA reached no output", sp.name);
        let calc = sp.calc();
        let figs = vs_sta(&sp.name, &calc, &calc.arrivals(&[]), &s, true, &DCALC_VS_STA);
        worst = figs.iter().map(|f| f.value).fold(worst, f64::max);
        check_all(&figs);
    }
    println!("MET dcalc vs OpenSTA: worst {worst:.4} of the 0.1 % bound over {} timings", specs().len());
}

#[test]
fn sdf_read_back_by_opensta_equals_the_calculator() {
    for sp in specs() {
        let calc = sp.calc();
        let sdf = scratch(&format!("dcalc_sdf_{}", sp.name)).join(format!("{}.sdf", sp.top));
        let arr = calc.arrivals(&[]);
        // Under OpenSTA's rules a reader gets the calculator's arrivals: no warning 836.
        assert_eq!(differ(&calc, &arr), vec![], "{}: --mode sta names pins a reader times otherwise", sp.name);
        write_sdf(&calc, &arr, &sdf).unwrap();
        // sta_ports fails on any Warning or Error line, read_sdf's included.
        let after = sp.sta(Some(&sdf), "sdf");
        let before = sp.sta(None, "nosdf");
        // OpenSTA after read_sdf against the calculator, and against itself before.
        check_all(&vs_sta(&format!("{}.sdf", sp.name), &calc, &calc.arrivals(&[]), &after, false, &STA_READBACK_TABLE));
        assert_eq!(after.len(), before.len(), "{}: SDF changed which edges are reached", sp.name);
        let same: Vec<Figure> = after
            .iter()
            .zip(&before)
            .map(|(a, b)| {
                assert_eq!((&a.port, a.rise, a.max), (&b.port, b.rise, b.max));
                let (rf, mm) = (rf_of(a.rise).name(), mm_of(a.max).name());
                STA_READBACK_TABLE.figure(
                    format!("dcalc.{}.sdf_vs_liberty.{}.{rf}.{mm}", sp.name, a.port),
                    a.arrival,
                    b.arrival,
                    "OpenSTA arrival after read_sdf vs before",
                )
            })
            .collect();
        check_all(&same);
    }
}

/// OpenSTA's name of an instance pin without its escapes (`u1\[0\]/Y` -> `u1[0]/Y`).
fn plain(pin: &str) -> String {
    pin.replace('\\', "")
}

/// OpenSTA's arrivals after read_sdf at every instance output pin of `d` against what the
/// calculator says a reader of its SDF gets: the value warning 836 states (`differ`) where it
/// names the pin, edge and analysis, else the calculator's own arrival, within
/// `bound::STA_READBACK_TABLE` (a pin OpenSTA lacks, or an edge reached on one side only, gives a
/// figure that is not met). Second: for each named edge, OpenSTA against the calculator's own
/// arrival, each of which must miss (the named edges are exactly those where the two differ).
fn readback_figures(
    name: &str,
    d: &Dcalc,
    arr: &Arrivals,
    named: &[Differ],
    pins: &[PinTiming],
) -> (Vec<Figure>, Vec<Figure>) {
    let g = &d.graph;
    let (mut meet, mut miss) = (Vec::new(), Vec::new());
    for (s, st) in g.stages.iter().enumerate() {
        if d.sim.value[st.net].is_some() {
            continue;
        }
        let pin = format!("{}/{}", g.insts[st.inst].name, st.pin.name);
        let sta = pins.iter().find(|p| plain(&p.pin) == plain(&pin));
        for rf in Rf::BOTH {
            for mm in MinMax::BOTH {
                let prop = format!("arrival_{}_{}", mm.name(), rf.name());
                let o = sta.and_then(|p| p.arrival(&prop));
                let c = arr.at[mm as usize][st.net][rf as usize].map(|e| e.time);
                let w = named.iter().find(|w| w.stage == s && w.rf == rf && w.mm == mm);
                let fig = |what: &str, x: Option<f64>, r: Option<f64>| {
                    STA_READBACK_TABLE.figure(
                        format!("dcalc.{name}.sdf_pin.{pin}.{prop}{what}"),
                        x.unwrap_or(f64::NAN),
                        r.unwrap_or(f64::NAN),
                        format!(
                            "OpenSTA after read_sdf vs {}",
                            if what == ".warning_836" { "warning 836's value" } else { "the calculator" }
                        ),
                    )
                };
                if sta.is_none() {
                    meet.push(fig(" (no such pin in OpenSTA)", None, c));
                    continue;
                }
                match w {
                    Some(w) => {
                        let r = w.reader.as_ref().map(|x| x.0);
                        if o.is_some() || r.is_some() {
                            meet.push(fig(".warning_836", o, r));
                        }
                        miss.push(fig(".named_vs_calc", o, c));
                    }
                    None if o.is_none() && c.is_none() => {}
                    None => meet.push(fig("", o, c)),
                }
            }
        }
    }
    (meet, miss)
}

/// The default mode's SDF (`accurate`, what `meltcalc dcalc --sdf` writes by default) of every
/// timing of `specs` (the committed path cases with their constants and with none, the reader's
/// netlists, the synthesized cases with each chosen path's constants, the Yosys netlist): the
/// delay of every arc edge an arrival came through is the one in the file; OpenSTA reads the file
/// with no Warning or Error; its arrival after read_sdf at every instance output pin, edge and
/// analysis equals the calculator's where warning 836 does not name it, and the warning's value
/// where it does, and differs from the calculator's there; a warning that says a pin's
/// difference comes from the stage before names that stage too. Planted: the same readings
/// against the calculator with the warnings left out miss at the named pins.
#[test]
fn default_mode_sdf_read_back_by_opensta_per_pin() {
    let (mut compared, mut named_total, mut worst) = (0usize, 0usize, 0.0f64);
    let mut with_named = Vec::new();
    for sp in specs() {
        let calc = sp.calc_mode(&data().libs, Mode::default());
        let arr = calc.arrivals(&[]);
        // The file holds the delay each arrival came through.
        let delays = calc.timed_delays(&arr);
        let mut held = Vec::new();
        for mm in MinMax::BOTH {
            for (n, edges) in arr.at[mm as usize].iter().enumerate() {
                for (e, ev) in edges.iter().enumerate() {
                    if let Some((ev, i)) = ev.and_then(|ev| Some((ev, ev.via?))) {
                        held.push(ARITH.figure(
                            format!("dcalc.{}.sdf_delay.{}.{e}.{}", sp.name, calc.graph.nets[n], mm.name()),
                            delays[i][mm as usize],
                            ev.delay,
                            "the SDF's delay vs the one the arrival came through",
                        ));
                    }
                }
            }
        }
        assert!(held.iter().all(|f| f.met()), "{}: {:?}", sp.name, held.iter().find(|f| !f.met()).map(|f| f.line()));
        let named = differ(&calc, &arr);
        // "As this run: the stage before differs": the driver of that input is named too.
        for w in named.iter().filter(|w| matches!((&w.reader, &w.calc), (Some(a), Some(b)) if a.1 == b.1)) {
            let ad = &calc.delays[w.via[1].expect("a named stage's arrival has an arc")];
            let PinConn::Net(n) = calc.graph.arcs[ad.arc].from else { panic!("{}: tied input", w.pin) };
            let before = match calc.graph.driver[n] {
                Driver::Stage(s) => named.iter().any(|x| x.stage == s && x.rf == ad.from_rf && x.mm == w.mm),
                _ => false,
            };
            assert!(before, "{}: {} says the stage before differs, which is not named", sp.name, w.warning());
        }
        let sdf = scratch(&format!("dcalc_sdf_accurate_{}", sp.name)).join(format!("{}.sdf", sp.top));
        write_sdf(&calc, &arr, &sdf).unwrap();
        // sta_pins fails on any Warning or Error line, read_sdf's included.
        let pins = sp.sta_pins(&sdf, "accurate");
        let (meet, miss) = readback_figures(&format!("{}.accurate", sp.name), &calc, &arr, &named, &pins);
        assert!(!meet.is_empty(), "{}: no pin compared", sp.name);
        check_all(&meet);
        for f in &miss {
            assert!(!f.met(), "{}: named by warning 836 but OpenSTA equals the calculator: {}", sp.name, f.line());
        }
        worst = meet.iter().map(|f| f.value).fold(worst, f64::max);
        compared += meet.len();
        if !named.is_empty() {
            for w in &named {
                println!("{}: {}", sp.name, w.warning());
            }
            // Planted: the warnings left out, the named pins must miss.
            let (planted, _) = readback_figures(&format!("{}.no_836", sp.name), &calc, &arr, &[], &pins);
            let caught: Vec<&Figure> = planted.iter().filter(|f| f.value.is_finite() && f.value > f.bound).collect();
            let worst = planted.iter().max_by(|a, b| a.value.total_cmp(&b.value)).unwrap();
            println!("caught? {}  ({} values past the bound, {} named)", worst.line(), caught.len(), named.len());
            assert_eq!(caught.len(), miss.iter().filter(|f| f.value.is_finite()).count(), "{}: planted", sp.name);
            assert!(!caught.is_empty(), "{}: the warnings left out NOT caught", sp.name);
            named_total += named.len();
            with_named.push(sp.name.as_str());
        }
    }
    assert!(named_total > 0, "no timing names a pin: the named branch of the check never ran");
    println!(
        "MET default-mode SDF read back per pin: worst {worst:.4} of the {} bound over {compared} pin arrivals of {} \
         timings; warning 836 names {named_total} pin edges in {}",
        STA_READBACK_TABLE.describe(),
        specs().len(),
        with_named.join(" ")
    );
}

/// (calculator, ngspice) arrival at `to` after each input edge of `from`, the calculator
/// timing with `libs`.
fn vs_spice(k: &Case, libs: &[Library], mode: Mode) -> Vec<(bool, bool, f64, f64)> {
    let calc = specs().iter().find(|s| s.name == format!("{}.case", k.case.name)).unwrap().calc_mode(libs, mode);
    let from = calc.graph.net(&k.case.from).unwrap();
    let arr = calc.arrivals(&[from]);
    let to = calc.port_net(&k.case.to).unwrap();
    [&k.spice.rise, &k.spice.fall]
        .iter()
        .map(|e| {
            let rf = rf_of(e.to_rises);
            let c = arr.at[MinMax::Max as usize][to][rf as usize].map_or(f64::NAN, |x| x.time);
            (e.input_rises, e.to_rises, c, e.arrival)
        })
        .collect()
}

fn spice_figure(k: &Case, input_rises: bool, calc: f64, spice: f64, tag: &str) -> Figure {
    let edge = if input_rises { "rise" } else { "fall" };
    PATH_VS_SPICE.figure(
        format!("dcalc.{}{tag}.vs_spice.{}_{edge}", k.case.name, k.case.from),
        calc,
        spice,
        format!("calc vs ngspice, {} {edge} -> {}", k.case.from, k.case.to),
    )
}

#[test]
fn calc_vs_spice_every_case_both_edges() {
    let mut md = opening(
        "Delay calculator against OpenSTA and ngspice",
        "tests/signoff_dcalc.rs::calc_vs_spice_every_case_both_edges",
    );
    md += "The committed cases (`tests/cases/paths.tsv`), timed with the \
         eight fresh libraries at tt and the damaged variants the cases name (`reports/damaged_paths.md`). The \
         calculator's arrival at `to` after each input edge of `from` (side inputs held by case analysis) against \
         ngspice of the whole transistor-level netlist (the kit's plain subckts, a damaged cell's with its \
         breakdown source, the same constants, a ramp whose 20-80 % time is the input transition, the same output \
         load), in the default mode (`accurate`, the one offered for path sign-off) and in `sta` (OpenSTA's rules, \
         measured, not offered for path sign-off). Bound: 10 % per path, the default mode's (a miss fails the test).\n\n\
         | case | from -> to | input edge | ngspice (ns) | accurate (ns) | error | sta (ns) | error |\n|---|---|---|---|---|---|---|---|\n";
    for k in path_runs() {
        let sta = vs_spice(k, &data().libs, Mode::Sta);
        for ((input_rises, to_rises, calc, spice), (_, _, calc_sta, _)) in
            vs_spice(k, &data().libs, Mode::default()).into_iter().zip(sta)
        {
            let f = spice_figure(k, input_rises, calc, spice, "");
            md += &format!(
                "| {} | {} -> {} | {} -> {} | {spice:.5} | {calc:.5} | {:+.2} % | {calc_sta:.5} | {:+.2} % |\n",
                k.case.name,
                k.case.from,
                k.case.to,
                if input_rises { "rise" } else { "fall" },
                if to_rises { "rise" } else { "fall" },
                100.0 * (calc - spice) / spice,
                100.0 * (calc_sta - spice) / spice
            );
            let s = spice_figure(k, input_rises, calc_sta, spice, ".sta");
            println!("{}  (measured: `sta` is not offered for path sign-off)", s.line());
            check(&f);
        }
    }
    print!("{md}");
    assert_current("dcalc.md", &md);
}

#[test]
fn planted_fault_when_ignores_case_is_caught_by_spice() {
    let k = path_runs().iter().find(|k| k.case.name == "when_pick").expect("when_pick case");
    // The fault: the calculator is handed the libraries with every `when` lost.
    let mut libs = data().libs.clone();
    libs.iter_mut().for_each(|l| faults::liberty(Fault::WhenIgnoresCase, l));
    let a21 = |ls: &[Library]| -> usize {
        ls.iter()
            .flat_map(|l| &l.cells)
            .filter(|c| c.name.ends_with("a21oi_2"))
            .flat_map(|c| &c.pins)
            .flat_map(|p| &p.timing)
            .filter(|t| t.when.is_some())
            .count()
    };
    assert!(a21(&data().libs) > 0 && a21(&libs) == 0, "the fault removes a21oi_2's `when`s");
    for (input_rises, _, calc, spice) in vs_spice(k, &libs, Mode::default()) {
        caught(&spice_figure(k, input_rises, calc, spice, ".fault_when_ignores_case"));
    }
}
