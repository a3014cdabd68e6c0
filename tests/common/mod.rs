//! Shared by the sign-off tests: the eight cells fresh, and inv_2 under P1 (cached in the
//! target folder, so each test binary after the first reuses the ngspice results).
#![allow(dead_code)]

pub mod invented;

use meltcalc::characterize::{Characterized, Setup, Variant, characterize};
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::figure::{Figure, unmet_names};
use std::path::PathBuf;
use std::sync::OnceLock;

pub const CELL: &str = "sky130_fd_sc_hd__inv_2";
pub const DEVICE: &str = "X0";

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Work folder of all test runs (run folders, cache, pruned models): in the target folder.
pub fn work() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-work")
}

/// A scratch folder for one test.
pub fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("scratch").join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

pub struct Fixture {
    pub runner: Runner,
    pub setup: Setup,
    pub fresh: Characterized,
    pub p1: Characterized,
    pub fresh_lib: PathBuf,
    pub p1_lib: PathBuf,
}

pub fn p1() -> Variant {
    Variant::damaged(meltcalc::scenario::by_level("P1").unwrap(), DEVICE)
}

pub fn fixture() -> &'static Fixture {
    static F: OnceLock<Fixture> = OnceLock::new();
    F.get_or_init(|| {
        let kit = Kit::locate().expect("kit");
        let runner = Runner::new(&work()).expect("runner");
        let setup = Setup::new(&kit, &runner, CELL).expect("setup");
        let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-out");
        let (vf, vp) = (Variant::fresh(), p1());
        let fresh = characterize(&runner, &setup, &vf).expect("fresh");
        let p1 = characterize(&runner, &setup, &vp).expect("P1");
        let ver = runner.ngspice_version().to_string();
        let fresh_lib = meltcalc::write::variant::write(&out, &fresh, &vf, &ver).unwrap();
        let p1_lib = meltcalc::write::variant::write(&out, &p1, &vp, &ver).unwrap();
        Fixture { runner, setup, fresh, p1, fresh_lib, p1_lib }
    })
}

/// One of the eight cells, characterised fresh and written.
pub struct CellFix {
    pub setup: Setup,
    pub fresh: Characterized,
    pub lib: PathBuf,
}

/// The eight cells fresh, in `CELLS` order, on the fixture's runner.
pub fn cells() -> &'static [CellFix] {
    static C: OnceLock<Vec<CellFix>> = OnceLock::new();
    C.get_or_init(|| {
        let f = fixture();
        let kit = Kit::locate().expect("kit");
        let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-out");
        meltcalc::characterize::CELLS
            .iter()
            .map(|name| {
                let setup = Setup::new(&kit, &f.runner, name).expect("setup");
                let v = Variant::fresh();
                let fresh = characterize(&f.runner, &setup, &v).unwrap_or_else(|e| panic!("{name}: {e}"));
                let lib = meltcalc::write::variant::write(&out, &fresh, &v, f.runner.ngspice_version()).unwrap();
                CellFix { setup, fresh, lib }
            })
            .collect()
    })
}

/// One of the eight cells by its short name ("nand3_1").
pub fn cell(name: &str) -> &'static CellFix {
    cells().iter().find(|c| c.fresh.cell().name == format!("sky130_fd_sc_hd__{name}")).unwrap()
}

/// One damaged variant of the CI sample, characterised (a Liberty written when timable).
pub struct DamagedFix {
    /// Index into `cells()` of its fresh cell.
    pub cell: usize,
    pub variant: Variant,
    pub outcome: meltcalc::characterize::Outcome,
    /// The written Liberty of a timable variant.
    pub lib: Option<PathBuf>,
}

impl DamagedFix {
    pub fn fresh(&self) -> &'static CellFix {
        &cells()[self.cell]
    }
    pub fn setup(&self) -> &'static Setup {
        &self.fresh().setup
    }
    pub fn timable(&self) -> Option<&Characterized> {
        match &self.outcome {
            meltcalc::characterize::Outcome::Timable(c) => Some(c),
            meltcalc::characterize::Outcome::NotTimable(_) => None,
        }
    }
    /// "inv_2.P1.X0", for figure names.
    pub fn tag(&self) -> String {
        let sc = self.variant.scenario.as_ref().unwrap();
        format!("{}.{}.{}", short(&self.setup().base.name), sc.level, self.variant.device)
    }
}

/// The CI's fixed sample of damaged variants (issue 7): inv_2 at all six levels, nand3_1
/// (multi-input) and fa_1 at one positive and one negative level, each on the cell's default
/// device of the level's polarity; and nand3_1 P1 on X2 (bottom of the NMOS stack), the
/// committed multi-input sample, timable where the default device is not.
pub const DAMAGED_SAMPLE: [(&str, &str, Option<&str>); 11] = [
    ("sky130_fd_sc_hd__inv_2", "P1", None),
    ("sky130_fd_sc_hd__inv_2", "P2", None),
    ("sky130_fd_sc_hd__inv_2", "P3", None),
    ("sky130_fd_sc_hd__inv_2", "N1", None),
    ("sky130_fd_sc_hd__inv_2", "N2", None),
    ("sky130_fd_sc_hd__inv_2", "N3", None),
    ("sky130_fd_sc_hd__nand3_1", "P1", None),
    ("sky130_fd_sc_hd__nand3_1", "N1", None),
    ("sky130_fd_sc_hd__nand3_1", "P1", Some("X2")),
    ("sky130_fd_sc_hd__fa_1", "P1", None),
    ("sky130_fd_sc_hd__fa_1", "N1", None),
];

/// The sample, characterised on the fixture's runner, in `DAMAGED_SAMPLE` order.
pub fn damaged_sample() -> &'static [DamagedFix] {
    static D: OnceLock<Vec<DamagedFix>> = OnceLock::new();
    D.get_or_init(|| {
        let f = fixture();
        let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-out");
        DAMAGED_SAMPLE
            .iter()
            .map(|(cell, level, device)| {
                let k = meltcalc::characterize::CELLS.iter().position(|c| c == cell).expect("one of the eight");
                let setup = &cells()[k].setup;
                let sc = meltcalc::scenario::by_level(level).unwrap();
                let dev = device.map(String::from).unwrap_or_else(|| setup.default_device(sc.stress).unwrap());
                let variant = Variant::damaged(sc, &dev);
                let outcome = meltcalc::characterize::characterize_variant(&f.runner, setup, &variant)
                    .unwrap_or_else(|e| panic!("{cell} {level} {dev}: {e}"));
                let lib = match &outcome {
                    meltcalc::characterize::Outcome::Timable(c) => {
                        Some(meltcalc::write::variant::write(&out, c, &variant, f.runner.ngspice_version()).unwrap())
                    }
                    meltcalc::characterize::Outcome::NotTimable(_) => None,
                };
                DamagedFix { cell: k, variant, outcome, lib }
            })
            .collect()
    })
}

/// Short cell name for figure names: "nand3_1".
pub fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

/// Print the figure; fail unless it is met or listed in UNMET.md (listed figures still run
/// and print their value).
pub fn check(f: &Figure) {
    println!("{}", f.line());
    let unmet = std::fs::read_to_string(root().join("UNMET.md")).unwrap_or_default();
    if unmet_names(&unmet).contains(&f.name) {
        println!("  (listed in UNMET.md)");
        return;
    }
    assert!(f.met(), "figure not met: {}", f.line());
}

/// Many figures of one check: each that misses goes through `check` (so it fails, unless
/// UNMET.md lists it), then the worst is printed as the check's figure.
pub fn check_all(figs: &[Figure]) {
    for f in figs.iter().filter(|f| !f.met()) {
        check(f);
    }
    if let Some(worst) = figs.iter().max_by(|a, b| a.value.total_cmp(&b.value)) {
        println!("{}  (worst of {})", worst.line(), figs.len());
    }
}

/// For planted faults: the figure must be a finite value past its bound. A NaN or infinite
/// figure (an edge that vanished, a measure that failed) is not a fault caught by value.
pub fn caught(f: &Figure) {
    println!("caught? {}", f.line());
    assert!(
        f.value.is_finite() && f.bound.is_finite(),
        "planted fault NOT caught by a value (the figure is not finite): {}",
        f.line()
    );
    assert!(f.value > f.bound, "planted fault NOT caught: {}", f.line());
}

/// A damaged cell a path netlist instantiates, characterised (it must be timable) and written.
pub struct PathDamaged {
    pub variant: Variant,
    pub lib: PathBuf,
    pub library: meltcalc::liberty::model::Library,
    /// The damaged device's gate node in its cell, and whether it is a pin: then the gate's
    /// driver, outside the cell, supplies the source's current; else the cell's own stage
    /// does, as characterised.
    pub gate: String,
    pub gate_is_pin: bool,
}

/// One committed path case (tests/cases/paths.tsv) with its flattened netlist, its
/// transistor-level deck and the ngspice result.
pub struct PathRun {
    pub case: meltcalc::verify::path::PathCase,
    pub verilog: PathBuf,
    pub flat: meltcalc::netlist::Flat,
    pub deck: meltcalc::verify::path::PathDeck,
    pub spice: meltcalc::verify::path::PathSim,
    /// The damaged cells the netlist instantiates (`verify::path::damaged_cells`).
    pub damaged: Vec<PathDamaged>,
    /// With damaged cells: the ground-return control, the same deck with each breakdown
    /// source's current drawn from ground instead of its gate's driver, and its ngspice result.
    pub ground_return: Option<(meltcalc::verify::path::PathDeck, meltcalc::verify::path::PathSim)>,
}

/// Every row of tests/cases/paths.tsv run in ngspice once (one batch; cached after the first).
/// A damaged cell a netlist names is characterised on its fresh cell's setup and written; its
/// Liberty joins the kit's for the deck's logic, its subckt (with the breakdown source) the
/// kit's, and the case gets a second deck, the ground-return control.
pub fn path_runs() -> &'static [PathRun] {
    use meltcalc::characterize::{Outcome, characterize_variant};
    use meltcalc::verify::path::{
        Extent, PathBench, SourceReturn, damaged_cells, damaged_subckt, path_deck, pruned_models, read_manifest,
    };
    static P: OnceLock<Vec<PathRun>> = OnceLock::new();
    P.get_or_init(|| {
        let f = fixture();
        let kit = Kit::locate().unwrap();
        let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("meltcalc-out");
        let setups: Vec<Setup> =
            meltcalc::characterize::CELLS.iter().map(|c| Setup::new(&kit, &f.runner, c).unwrap()).collect();
        let libs: Vec<_> = setups.iter().map(|s| s.kit_lib.clone()).collect();
        let subckts: Vec<_> = setups.iter().map(|s| s.base.clone()).collect();
        let models = pruned_models(&kit, &subckts.iter().collect::<Vec<_>>(), &f.runner.models_dir()).unwrap();
        let dir = root().join("tests/cases");
        let cases = read_manifest(&std::fs::read_to_string(dir.join("paths.tsv")).unwrap()).unwrap();
        let mut built = Vec::new();
        for c in cases {
            let src = std::fs::read_to_string(dir.join(&c.verilog)).unwrap();
            let nl = meltcalc::netlist::parse(&src).unwrap_or_else(|e| panic!("{}: {e}", c.name));
            let flat = meltcalc::netlist::flatten(&nl, &c.top).unwrap_or_else(|e| panic!("{}: {e}", c.name));
            let (mut libs, mut subckts, mut grounded) = (libs.clone(), subckts.clone(), subckts.clone());
            let mut damaged = Vec::new();
            for (k, variant) in damaged_cells(&flat, &setups).unwrap_or_else(|e| panic!("{}: {e}", c.name)) {
                let what = format!("{}: {} {}", c.name, setups[k].base.name, variant.describe());
                let ch = match characterize_variant(&f.runner, &setups[k], &variant) {
                    Ok(Outcome::Timable(ch)) => ch,
                    Ok(Outcome::NotTimable(n)) => panic!("{what} is not timable: {}", n.reason()),
                    Err(e) => panic!("{what}: {e}"),
                };
                let lib = meltcalc::write::variant::write(&out, &ch, &variant, f.runner.ngspice_version()).unwrap();
                libs.push(ch.library.clone());
                subckts.push(damaged_subckt(&setups[k], &variant, SourceReturn::Gate).unwrap());
                grounded.push(damaged_subckt(&setups[k], &variant, SourceReturn::Ground).unwrap());
                let gate = meltcalc::characterize::variant_subckt(&setups[k], &variant).unwrap().1.unwrap().1;
                let gate_is_pin = setups[k].base.ports.contains(&gate);
                damaged.push(PathDamaged { variant, lib, library: ch.library, gate, gate_is_pin });
            }
            let deck = |subckts: &[meltcalc::kit::cell::Subckt]| {
                let pb = PathBench {
                    libs: &libs,
                    subckts,
                    models: &models,
                    header: &f.setup.kit_lib.header,
                    slew: c.input_transition,
                    load: c.load,
                    extent: Extent::Whole,
                };
                path_deck(&flat, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| panic!("{}: {e}", c.name))
            };
            let grounded = (!damaged.is_empty()).then(|| {
                let mut d = deck(&grounded);
                d.deck.name += ".ground_return";
                d
            });
            let as_is = deck(&subckts);
            built.push((c, flat, as_is, damaged, grounded));
        }
        let decks: Vec<_> =
            built.iter().flat_map(|b| std::iter::once(&b.2).chain(&b.4)).map(|d| d.deck.clone()).collect();
        let (c0, t0) = (f.runner.cost(), std::time::Instant::now());
        let mut runs = f.runner.run_all(&decks).unwrap().into_iter();
        println!(
            "{} path decks: {}, {:.1} s elapsed",
            decks.len(),
            f.runner.cost().since(&c0),
            t0.elapsed().as_secs_f64()
        );
        built
            .into_iter()
            .map(|(case, flat, deck, damaged, grounded)| {
                let mut read = |d: &meltcalc::verify::path::PathDeck| {
                    d.read(&runs.next().unwrap()).unwrap_or_else(|e| panic!("{}: {e}", case.name))
                };
                let spice = read(&deck);
                let ground_return = grounded.map(|d| {
                    let s = read(&d);
                    (d, s)
                });
                PathRun { verilog: dir.join(&case.verilog), case, flat, deck, spice, damaged, ground_return }
            })
            .collect()
    })
}

/// A copy of the folder `from` (a work folder) at `to`.
pub fn copy_tree(from: &std::path::Path, to: &std::path::Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap().flatten() {
        let dest = to.join(e.file_name());
        if e.file_type().unwrap().is_dir() {
            copy_tree(&e.path(), &dest);
        } else {
            std::fs::copy(e.path(), dest).unwrap();
        }
    }
}

/// Yosys maps onto the damaged library `lib` (alone) a small design computing its cell's
/// functions as the kit's Liberty gives them (`setup`: the fresh cell's), every output at once
/// (fa_1's COUT and SUM land on one instance). ABC refuses a one-cell library, so `extract`
/// maps it. The mapped netlist must be exactly one instance of `damaged` (the cell's name in
/// `lib`), `check -assert` clean, and proven equivalent to the design by SAT with the cell's
/// logic read from `lib`. Prints what it mapped.
pub fn yosys_maps_damaged(setup: &Setup, damaged: &str, lib: &std::path::Path, tag: &str) {
    use meltcalc::liberty::model::Direction;
    let kit = setup.kit_lib.cell(&setup.base.name).expect("the kit's cell");
    let pins = |dir| kit.pins.iter().filter(move |p| p.direction == dir);
    let inputs: Vec<&str> = pins(Direction::Input).map(|p| p.name.as_str()).collect();
    let outputs: Vec<(&str, &str)> = pins(Direction::Output)
        .map(|p| {
            (p.name.as_str(), p.function.as_deref().unwrap_or_else(|| panic!("{tag}: {} has no function", p.name)))
        })
        .collect();
    let w = scratch(&format!("yosys_damaged_{}", tag.replace('.', "_")));
    let r = meltcalc::verify::yosys_map_outputs(&w, lib, damaged, &inputs, &outputs)
        .unwrap_or_else(|e| panic!("{tag}: {e}"));
    let said: Vec<String> = outputs.iter().map(|(o, f)| format!("{o} = {f}")).collect();
    println!(
        "yosys.{tag}: {} mapped via {:?} to {:?} (area {}), check -assert clean, proven equivalent: {}",
        said.join("; "),
        r.mapper,
        r.cell_counts,
        r.area,
        r.proven
    );
    let one = std::collections::BTreeMap::from([(damaged.to_string(), 1)]);
    assert_eq!(r.cell_counts, one, "{tag}: one instance of the damaged cell");
    assert!(r.proven, "{tag}: not proven");
}

/// One variant of the DC CI sample with its transfers.
pub struct DcFix {
    pub setup: &'static Setup,
    pub variant: Variant,
    /// "inv_2.fresh", "inv_2.P1.X0", for figure names.
    pub tag: String,
    pub transfers: Vec<meltcalc::dc::Transfer>,
}

impl DcFix {
    pub fn case(&self) -> meltcalc::verify::dc::Case<'_> {
        meltcalc::verify::dc::Case {
            tag: self.tag.clone(),
            setup: self.setup,
            variant: &self.variant,
            transfers: &self.transfers,
        }
    }
}

/// The DC transfer's CI sample (issue 8): inv_2 fresh and at the six levels, nand3_1 fresh and
/// at P1, xor2_1 fresh and at N1, each level on the cell's default device of its polarity. One
/// batch of DC rounds for all (the same decks characterisation runs first, so cached).
pub fn dc_sample() -> &'static [DcFix] {
    static D: OnceLock<Vec<DcFix>> = OnceLock::new();
    D.get_or_init(|| {
        let f = fixture();
        let kit = Kit::locate().unwrap();
        let leak = |name: &str| -> &'static Setup { Box::leak(Box::new(Setup::new(&kit, &f.runner, name).unwrap())) };
        let plan: [(&'static Setup, &[&str]); 3] = [
            (&f.setup, &["fresh", "P1", "P2", "P3", "N1", "N2", "N3"]),
            (leak("sky130_fd_sc_hd__nand3_1"), &["fresh", "P1"]),
            (leak("sky130_fd_sc_hd__xor2_1"), &["fresh", "N1"]),
        ];
        let mut fixes = Vec::new();
        let mut benches = Vec::new();
        for (setup, levels) in plan {
            for level in levels {
                let (variant, tag) = match *level {
                    "fresh" => (Variant::fresh(), format!("{}.fresh", short(&setup.base.name))),
                    l => {
                        let sc = meltcalc::scenario::by_level(l).unwrap();
                        let dev = setup.default_device(sc.stress).unwrap();
                        (Variant::damaged(sc, &dev), format!("{}.{l}.{dev}", short(&setup.base.name)))
                    }
                };
                let b = meltcalc::characterize::benches(setup, &variant).unwrap();
                fixes.push((setup, variant, tag, b.len()));
                benches.extend(b);
            }
        }
        let (c0, t0) = (f.runner.cost(), std::time::Instant::now());
        let mut all = meltcalc::dc::procedure::transfers(&f.runner, &benches).unwrap().into_iter();
        println!(
            "DC sample: {} states, {}, {:.1} s elapsed",
            benches.len(),
            f.runner.cost().since(&c0),
            t0.elapsed().as_secs_f64()
        );
        fixes
            .into_iter()
            .map(|(setup, variant, tag, n)| DcFix { setup, variant, tag, transfers: all.by_ref().take(n).collect() })
            .collect()
    })
}

/// The DC sample played back by the reference (one deck per variant, once per test binary).
pub fn dc_played() -> &'static [Vec<meltcalc::verify::dc::Played>] {
    static P: OnceLock<Vec<Vec<meltcalc::verify::dc::Played>>> = OnceLock::new();
    P.get_or_init(|| {
        let f = fixture();
        let cases: Vec<_> = dc_sample().iter().map(DcFix::case).collect();
        let (c0, t0) = (f.runner.cost(), std::time::Instant::now());
        let p = meltcalc::verify::dc::play(&f.runner, &Kit::locate().unwrap(), &cases).unwrap();
        println!(
            "DC playback: {} reference decks, {}, {:.1} s elapsed",
            cases.len(),
            f.runner.cost().since(&c0),
            t0.elapsed().as_secs_f64()
        );
        p
    })
}

/// Input transition (ns) on every input and load (pF) on every output of the synthesized cases.
pub const SYNTH_SLEW: f64 = 0.1;
pub const SYNTH_LOAD: f64 = 0.005;
/// The seed of the sensitisation search.
pub const SYNTH_SEED: u64 = 20;

/// One synthesized case (tests/cases/synth/<name>_mapped.v): its worst path per input edge,
/// sensitised, and ngspice of the whole transistor-level netlist for each (one deck when both
/// edges chose the same path and constants).
pub struct SynthRun {
    pub name: String,
    pub verilog: PathBuf,
    pub flat: meltcalc::netlist::Flat,
    /// [input rise, input fall]
    pub chosen: Vec<meltcalc::verify::path::sensitize::Chosen>,
    /// Per chosen path, its deck and result (index into `decks`).
    pub deck_of: Vec<usize>,
    pub decks: Vec<(meltcalc::verify::path::PathDeck, meltcalc::verify::path::PathSim)>,
}

pub const SYNTH_CASES: [&str; 3] = ["magcmp8", "alu8", "sub_cmp_sel16"];

/// The eight fresh libraries as written.
pub fn fresh_libs() -> Vec<meltcalc::liberty::model::Library> {
    cells().iter().map(|c| c.fresh.library.clone()).collect()
}

/// The transistor-level decks of each run's chosen paths (one per distinct path and
/// constants, as `deck_of` numbers them) with `extent`, all run in one batch.
pub fn synth_decks(
    runs: &[&SynthRun],
    extent: meltcalc::verify::path::Extent,
) -> Vec<Vec<(meltcalc::verify::path::PathDeck, meltcalc::verify::path::PathSim)>> {
    use meltcalc::verify::path::{PathBench, path_deck, pruned_models};
    let f = fixture();
    let kit = Kit::locate().unwrap();
    let libs = fresh_libs();
    let subckts: Vec<_> = cells().iter().map(|c| c.setup.base.clone()).collect();
    let models = pruned_models(&kit, &subckts.iter().collect::<Vec<_>>(), &f.runner.models_dir()).unwrap();
    let pb = PathBench {
        libs: &libs,
        subckts: &subckts,
        models: &models,
        header: &f.setup.kit_lib.header,
        slew: SYNTH_SLEW,
        load: SYNTH_LOAD,
        extent,
    };
    let mut decks: Vec<(usize, meltcalc::verify::path::PathDeck)> = Vec::new();
    for (i, run) in runs.iter().enumerate() {
        let mut n = 0;
        for (k, c) in run.chosen.iter().enumerate() {
            if run.deck_of[k] == n {
                let mut d =
                    path_deck(&run.flat, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| panic!("{}: {e}", run.name));
                d.deck.name = format!("synth.{}.{n}.{extent:?}", run.name);
                decks.push((i, d));
                n += 1;
            }
        }
    }
    let (c0, t0) = (f.runner.cost(), std::time::Instant::now());
    let texts: Vec<_> = decks.iter().map(|d| d.1.deck.clone()).collect();
    let results = f.runner.run_all(&texts).unwrap();
    println!(
        "{} {extent:?} synthesized path deck(s): {}, {:.1} s elapsed",
        texts.len(),
        f.runner.cost().since(&c0),
        t0.elapsed().as_secs_f64()
    );
    let mut out: Vec<Vec<_>> = runs.iter().map(|_| Vec::new()).collect();
    for ((i, d), r) in decks.into_iter().zip(results) {
        let s = d.read(&r).unwrap_or_else(|e| panic!("{}: {e}", runs[i].name));
        out[i].push((d, s));
    }
    out
}

/// Every synthesized case with its chosen paths (no ngspice: `decks` empty).
pub fn synth_chosen() -> &'static [SynthRun] {
    use meltcalc::dcalc::{Constraints, Dcalc};
    use meltcalc::verify::path::sensitize::worst_paths;
    static S: OnceLock<Vec<SynthRun>> = OnceLock::new();
    S.get_or_init(|| {
        let libs = fresh_libs();
        SYNTH_CASES
            .iter()
            .map(|name| {
                let verilog = root().join(format!("tests/cases/synth/{name}_mapped.v"));
                let nl = meltcalc::netlist::parse(&std::fs::read_to_string(&verilog).unwrap()).unwrap();
                let flat = meltcalc::netlist::flatten(&nl, name).unwrap();
                let d = Dcalc::new(&libs, &flat, &Constraints::uniform(&flat, SYNTH_SLEW, SYNTH_LOAD)).unwrap();
                let chosen = worst_paths(&d, SYNTH_SEED).unwrap_or_else(|e| panic!("{name}: {e}"));
                // One deck per distinct path and constants.
                let mut deck_of: Vec<usize> = Vec::new();
                for (k, c) in chosen.iter().enumerate() {
                    let same = chosen[..k].iter().position(|o| (&o.from, &o.to, &o.case) == (&c.from, &c.to, &c.case));
                    deck_of.push(same.map_or_else(|| deck_of.iter().max().map_or(0, |m| m + 1), |j| deck_of[j]));
                }
                SynthRun { name: name.to_string(), verilog, flat, chosen, deck_of, decks: Vec::new() }
            })
            .collect()
    })
}

/// Every synthesized case with its chosen paths and their compact decks run (in one batch).
pub fn synth_runs() -> &'static [SynthRun] {
    static S: OnceLock<Vec<SynthRun>> = OnceLock::new();
    S.get_or_init(|| {
        let chosen = synth_chosen();
        let decks = synth_decks(&chosen.iter().collect::<Vec<_>>(), meltcalc::verify::path::Extent::Compact);
        chosen
            .iter()
            .zip(decks)
            .map(|(r, decks)| SynthRun {
                name: r.name.clone(),
                verilog: r.verilog.clone(),
                flat: r.flat.clone(),
                chosen: r.chosen.clone(),
                deck_of: r.deck_of.clone(),
                decks,
            })
            .collect()
    })
}

/// The input pin caps characterisation measured per state, of the eight fresh cells.
pub fn fresh_state_caps() -> meltcalc::dcalc::caps::StateCaps {
    use meltcalc::dcalc::caps::{StateCap, StateCaps};
    StateCaps(
        cells()
            .iter()
            .flat_map(|c| {
                let cell = c.fresh.cell().name.clone();
                c.fresh.arcs.iter().map(move |a| StateCap {
                    cell: cell.clone(),
                    pin: a.state.related_pin.clone(),
                    side: a.state.side.clone(),
                    cap: [a.cap.rise_capacitance, a.cap.fall_capacitance],
                })
            })
            .collect(),
    )
}
