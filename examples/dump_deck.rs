// scratch: write one NLDM deck of a cell's state k at grid point (i, j), sized
use meltcalc::characterize::{Setup, Variant, benches, grid, procedure};
use meltcalc::deck::stimulus::Stimulus;
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let runner = meltcalc::run::Runner::with_jobs(std::path::Path::new(&a[1]), 1).unwrap();
    let setup = Setup::new(&kit, &runner, &a[2]).unwrap();
    let bs = benches(&setup, &Variant::fresh()).unwrap();
    let k: usize = a[3].parse().unwrap();
    let est = procedure::estimates(&runner, &setup, &bs[k..k + 1]).unwrap();
    let (i1, i2) = grid(&setup, &bs[k].state.pin).unwrap();
    let (i, j): (usize, usize) = (a[4].parse().unwrap(), a[5].parse().unwrap());
    let st = Stimulus::sized(i1[i], i2[j], &bs[k].th, &est[0]);
    print!("{}", bs[k].nldm(&st, "dump").unwrap().text);
}
