//! The 11-stage inv_2 chain: the delay calculator against OpenSTA reading the written Liberty
//! (within 1 %), and both against ngspice on the transistor-level chain (within 10 %).
mod common;
use common::*;
use meltcalc::dcalc::{Constraints, Dcalc, MinMax, Rf};
use meltcalc::verify::bound::{DCALC_VS_STA, PATH_VS_SPICE};
use meltcalc::verify::path::{Extent, PathBench, simulate};
use meltcalc::verify::sta_path;

const SLEW: f64 = 0.05; // ns, input transition
const LOAD: f64 = 0.01; // pF, on the chain output

#[test]
fn inv_chain11_calc_sta_spice() {
    let f = fixture();
    let v = root().join("tests/cases/inv_chain11.v");
    let nl = meltcalc::netlist::parse(&std::fs::read_to_string(&v).unwrap()).unwrap();
    let top = "inv_chain11";
    let libs = vec![f.fresh.library.clone()];
    let m = meltcalc::netlist::flatten(&nl, top).unwrap();
    let cons = Constraints::uniform(&m, SLEW, LOAD);
    let d = Dcalc::new(&libs, &m, &cons).unwrap();
    let sta = sta_path(&scratch("sta_chain"), std::slice::from_ref(&f.fresh_lib), &v, top, SLEW, LOAD).unwrap();
    let pb = PathBench {
        libs: &libs,
        subckts: std::slice::from_ref(&f.setup.base),
        models: &f.setup.models,
        header: &f.setup.kit_lib.header,
        slew: SLEW,
        load: LOAD,
        extent: Extent::Whole,
    };
    let sim = simulate(&f.runner, &m, &pb).unwrap();
    let out = d.graph.net("out").unwrap();
    let arr = d.arrivals(&[d.graph.net("in").unwrap()]);
    let max = MinMax::Max as usize;
    for (rf, sta_edge, sim_edge) in [(Rf::Rise, &sta.rise, &sim.rise), (Rf::Fall, &sta.fall, &sim.fall)] {
        // Eleven inversions: the input edge arrives at out as the opposite edge.
        let calc_total = arr.at[max][out][rf.opposite() as usize].unwrap().time;
        let spice_total = sim_edge.last().unwrap().1;
        println!("input {}: stage  calc  OpenSTA  ngspice (ns)", rf.name());
        for (k, (inst, t_sim)) in sim_edge.iter().enumerate() {
            let st = &sta_edge.stages[k];
            let net = d.graph.stages[k].net;
            let e = if k % 2 == 0 { rf.opposite() } else { rf };
            let c = arr.at[max][net][e as usize].unwrap().time;
            println!("  {inst:>4} {c:.5} {:.5} {t_sim:.5}", st.arrival);
        }
        check(&DCALC_VS_STA.figure(
            format!("path.calc_vs_sta.{}", rf.name()),
            calc_total,
            sta_edge.total,
            "calc vs OpenSTA",
        ));
        for (who, v) in [("sta", sta_edge.total), ("calc", calc_total)] {
            check(&PATH_VS_SPICE.figure(
                format!("path.{who}_vs_spice.{}", rf.name()),
                v,
                spice_total,
                format!("{who} vs ngspice"),
            ));
        }
    }
}
