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

/// For planted faults: the figure must be outside its bound.
pub fn caught(f: &Figure) {
    println!("caught? {}", f.line());
    assert!(!f.met(), "planted fault NOT caught: {}", f.line());
}

/// One committed path case (tests/cases/paths.tsv) with its flattened netlist, its
/// transistor-level deck and the ngspice result.
pub struct PathRun {
    pub case: meltcalc::verify::path::PathCase,
    pub verilog: PathBuf,
    pub flat: meltcalc::netlist::Flat,
    pub deck: meltcalc::verify::path::PathDeck,
    pub spice: meltcalc::verify::path::PathSim,
}

/// Every row of tests/cases/paths.tsv run in ngspice once (one batch; cached after the first).
pub fn path_runs() -> &'static [PathRun] {
    use meltcalc::verify::path::{PathBench, path_deck, pruned_models, read_manifest};
    static P: OnceLock<Vec<PathRun>> = OnceLock::new();
    P.get_or_init(|| {
        let f = fixture();
        let kit = Kit::locate().unwrap();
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
            let pb = PathBench {
                libs: &libs,
                subckts: &subckts,
                models: &models,
                header: &f.setup.kit_lib.header,
                slew: c.input_transition,
                load: c.load,
            };
            let deck = path_deck(&flat, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| panic!("{}: {e}", c.name));
            built.push((c, flat, deck));
        }
        let (n0, s0, t0) = (f.runner.invocations(), f.runner.core_seconds(), std::time::Instant::now());
        let runs = f.runner.run_all(&built.iter().map(|b| b.2.deck.clone()).collect::<Vec<_>>()).unwrap();
        println!(
            "{} path decks: {} ngspice runs, {:.1} core-s, {:.1} s wall",
            built.len(),
            f.runner.invocations() - n0,
            f.runner.core_seconds() - s0,
            t0.elapsed().as_secs_f64()
        );
        built
            .into_iter()
            .zip(&runs)
            .map(|((case, flat, deck), r)| {
                let spice = deck.read(r).unwrap_or_else(|e| panic!("{}: {e}", case.name));
                PathRun { verilog: dir.join(&case.verilog), case, flat, deck, spice }
            })
            .collect()
    })
}
