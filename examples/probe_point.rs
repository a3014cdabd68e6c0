// scratch: compare step strategies against a fine reference at points
use meltcalc::characterize::{Setup, Variant, benches, grid, procedure};
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::measure::nldm::arc_point;
fn main() {
    let a: Vec<String> = std::env::args().collect();
    let kit = meltcalc::kit::Kit::locate().unwrap();
    let runner = meltcalc::run::Runner::with_jobs(std::path::Path::new(&a[1]), 1).unwrap();
    let setup = Setup::new(&kit, &runner, &a[2]).unwrap();
    let bs = benches(&setup, &Variant::fresh()).unwrap();
    let k: usize = a[3].parse().unwrap();
    let b = &bs[k..k + 1];
    let est = procedure::estimates(&runner, &setup, b).unwrap();
    let (i1, i2) = grid(&setup, &b[0].state.pin).unwrap();
    let mut tot = std::collections::BTreeMap::<String, (f64, f64)>::new();
    for p in a[4..].chunks(2) {
        let (i, j): (usize, usize) = (p[0].parse().unwrap(), p[1].parse().unwrap());
        let (s, c) = (i1[i], i2[j]);
        let sized = Stimulus::sized(s, c, &b[0].th, &est[0]);
        let e = est[0].at(s, c);
        let fine = Stimulus { tmax: 0.0001, ..Stimulus::sized_with(s, c, &b[0].th, &est[0], 2.0) };
        let st = |t: f64| Stimulus { tmax: ((t * 1e9).round() / 1e9).max(0.0005), ..sized };
        let variants = [
            ("s100", st(e.fastest / 100.0), ""),
            ("s40", st(e.fastest / 40.0), ""),
            ("s20", st(e.fastest / 20.0), ""),
            ("fine", fine, ""),
        ];
        let mut res = Vec::new();
        for (name, st, opt) in variants {
            let mut d = b[0].nldm(&st, &format!("x{name}{i}_{j}")).unwrap();
            d.text = d.text.replace(".tran", &format!("{opt}.tran"));
            let t0 = std::time::Instant::now();
            let m = runner.run(&d).unwrap();
            let dt = t0.elapsed().as_secs_f64();
            let ap = arc_point(&m, 1.8, &b[0].th).unwrap();
            res.push((
                name,
                dt,
                [ap.cell_rise, ap.cell_fall, ap.rise_transition, ap.fall_transition],
                st.tmax,
                st.tstop,
            ));
        }
        let fine = res.last().unwrap().2;
        for (name, dt, v, tmax, tstop) in &res {
            let worst =
                v.iter().zip(&fine).map(|(x, y)| (x - y).abs() / (0.002 * y.abs()).max(0.0001)).fold(0.0, f64::max);
            println!("({i},{j}) {name:16} tmax {tmax:.6} tstop {tstop:.3} {dt:.3}s worst/allowed {worst:.3} {v:?}");
            let t = tot.entry(name.to_string()).or_insert((0.0, 0.0));
            t.0 += dt;
            t.1 = t.1.max(worst);
        }
    }
    for (k, (t, w)) in tot {
        println!("TOTAL {k:16} {t:.2}s worst {w:.3}");
    }
}
