use meltcalc::characterize::*;
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
fn main() {
    let kit = Kit::locate().unwrap();
    let runner = Runner::new(std::path::Path::new("/work/main/target/tmp/meltcalc-work")).unwrap();
    let setup = Setup::new(&kit, &runner, "sky130_fd_sc_hd__fa_1").unwrap();
    let b = benches(&setup, &Variant::fresh()).unwrap();
    let est = procedure::estimates(&runner, &setup, &b[..1]).unwrap();
    let decks = procedure::grid_decks(&setup, &b[0], &est[0]).unwrap();
    for (k, d) in decks.iter().enumerate().step_by(28) {
        std::fs::write(format!("/tmp/fadeck/{k}.sp"), &d.text).unwrap();
    }
    println!("{}", setup.models.display());
}
