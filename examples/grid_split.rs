//! Why the written tables use a split grid: inv_2 fresh characterised on the kit's bare 7x7
//! grid (split 1) and on the default grid (each interval split in two), each against direct
//! ngspice at the same 20 off-grid points of the unseen check's seed, worst per class against
//! max(5 %, 2 ps) (P5). Outside CI; figures in README.md (Grid):
//! `cargo run --release --example grid_split` (work folder: MELTCALC_WORK, else the system's
//! temporary folder).
use meltcalc::characterize::{DEFAULT_GRID_SPLIT, Setup, Variant, benches, characterize};
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::unseen::unseen;

/// As tests/signoff_unseen.rs.
const SEED: u64 = 0x6d65_6c74;
const POINTS: usize = 20;

fn main() {
    let work = std::env::var_os("MELTCALC_WORK")
        .map(std::path::PathBuf::from)
        .unwrap_or_else(|| std::env::temp_dir().join("meltcalc-work"));
    let kit = Kit::locate().unwrap_or_else(|e| panic!("{e}"));
    let runner = Runner::new(&work).unwrap_or_else(|e| panic!("{e}"));
    for split in [1, DEFAULT_GRID_SPLIT] {
        let mut setup = Setup::new(&kit, &runner, "sky130_fd_sc_hd__inv_2").unwrap_or_else(|e| panic!("{e}"));
        setup.grid_split = split;
        let v = Variant::fresh();
        let c = characterize(&runner, &setup, &v).unwrap_or_else(|e| panic!("{e}"));
        let b = &benches(&setup, &v).unwrap_or_else(|e| panic!("{e}"))[0];
        let tag = format!("grid_split_{split}");
        for f in unseen(&runner, &setup, b, c.cell(), &tag, POINTS, SEED).unwrap_or_else(|e| panic!("{e}")) {
            println!("{}", f.line());
        }
    }
    println!("{}", runner.cost());
}
