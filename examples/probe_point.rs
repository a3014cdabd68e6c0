// scratch: compare sized vs fine at points
use meltcalc::characterize::{Setup, Variant, benches, procedure, grid};
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::measure::nldm::arc_point;
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let runner = meltcalc::run::Runner::new(std::path::Path::new(&a[1])).unwrap();
    let setup = Setup::new(&kit, &runner, &a[2]).unwrap();
    let bs = benches(&setup, &Variant::fresh()).unwrap();
    let k: usize = a[3].parse().unwrap();
    let b = &bs[k..k+1];
    let dcs = procedure::dc_and_caps(&runner, &setup, b).unwrap();
    let est = procedure::estimates(&runner, &setup, b, &dcs).unwrap();
    let (i1, i2) = grid(&setup, &b[0].state.pin).unwrap();
    println!("{:?}", est[0]);
    for p in a[4..].chunks(2) {
        let (i, j): (usize, usize) = (p[0].parse().unwrap(), p[1].parse().unwrap());
        let (s, c) = (i1[i], i2[j]);
        let sized = Stimulus::sized(s, c, &b[0].th, &est[0]);
        let mut fine = Stimulus::sized(s, c, &b[0].th, &est[0]); fine.tmax = 0.0001; fine.tstop = 2.0 * fine.tstop;
        let mut mid = Stimulus::new(s, c, &b[0].th, 0.0005);
        let _ = (&mut fine, &mut mid);
        let half = Stimulus { tmax: sized.tmax / 2.0, ..sized };
        let quarter = Stimulus { tmax: sized.tmax / 4.0, ..sized };
        for (name, st, opt) in [("sized", sized, ""), ("half", half, ""), ("quarter", quarter, ""), ("sized_trtol1", sized, ".options trtol=1\n"), ("sized_reltol1e-4", sized, ".options reltol=1e-4\n"), ("fine0.1", fine, "")] {
            let mut d = b[0].nldm(&st, &format!("x{name}{i}_{j}")).unwrap();
            d.text = d.text.replace(".tran", &format!("{opt}.tran"));
            let t0 = std::time::Instant::now();
            let m = runner.run(&d).unwrap();
            let dt = t0.elapsed().as_secs_f64();
            print!("{dt:.3}s ");
            let ap = arc_point(&m, 1.8, &b[0].th).unwrap();
            println!("{name} ({i},{j}) tmax {} tstop {:.3}: {:.6} {:.6} {:.6} {:.6}", st.tmax, st.tstop, ap.cell_rise, ap.cell_fall, ap.rise_transition, ap.fall_transition);
        }
    }
}
