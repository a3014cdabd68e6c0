use meltcalc::deck::bench::Bench;
use meltcalc::deck::stimulus::Stimulus;
use meltcalc::kit::{cell, models, Kit};
use meltcalc::liberty::model::Thresholds;
fn main() {
    let kit = Kit::locate().unwrap();
    let net = std::fs::read_to_string(kit.cells_spice()).unwrap();
    let c = cell::read_subckt(&net, "sky130_fd_sc_hd__inv_2").unwrap();
    let work = std::path::Path::new("/tmp/mc-probe");
    let runner = meltcalc::run::Runner::new(work).unwrap();
    let m = models::pruned_copy(&kit, &c.models(), &runner.models_dir()).unwrap();
    let th = Thresholds { input_threshold_pct_rise: 50.0, input_threshold_pct_fall: 50.0, output_threshold_pct_rise: 50.0, output_threshold_pct_fall: 50.0, slew_lower_threshold_pct_rise: 20.0, slew_lower_threshold_pct_fall: 20.0, slew_upper_threshold_pct_rise: 80.0, slew_upper_threshold_pct_fall: 80.0, slew_derate_from_library: 1.0 };
    let b = Bench { cell: c, models: m, vdd: 1.8, temp: 25.0, related_pin: "A".into(), pin: "Y".into(), th: th.clone(), breakdown: None };
    let args: Vec<f64> = std::env::args().skip(1).map(|a| a.parse().unwrap()).collect();
    let (slew, load, tmax) = (args[0], args[1], args[2]);
    let st = Stimulus::new(slew, load, &th, tmax);
    let t0 = std::time::Instant::now();
    let r = runner.run(&b.nldm(&st, "p").unwrap()).unwrap();
    let p = meltcalc::measure::nldm::arc_point(&r, 1.8, &th).unwrap();
    let c = meltcalc::measure::pincap::pin_cap(&runner.run(&b.pin_cap(&st).unwrap()).unwrap(), 1.8).unwrap();
    println!("{p:?} {c:?} {:?}", t0.elapsed());
}
