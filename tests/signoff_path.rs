//! The 11-stage inv_2 chain: the delay calculator against OpenSTA reading the written Liberty
//! (within 1 %), and both against ngspice on the transistor-level chain (within 10 %).
mod common;
use common::*;
use meltcalc::dcalc::{Constraints, Rf, Start, calc};
use meltcalc::verify::bound::{PATH_CALC_VS_STA, PATH_VS_SPICE};
use meltcalc::verify::path::{PathBench, simulate};
use meltcalc::verify::sta_path;

const SLEW: f64 = 0.05; // ns, input transition
const LOAD: f64 = 0.01; // pF, on the chain output

#[test]
fn inv_chain11_calc_sta_spice() {
    let f = fixture();
    let v = root().join("tests/cases/inv_chain11.v");
    let nl = meltcalc::dcalc::parse(&std::fs::read_to_string(&v).unwrap()).unwrap();
    let top = "inv_chain11";
    let libs = vec![f.fresh.library.clone()];
    let cons = Constraints::uniform(&nl, top, SLEW, LOAD).unwrap();
    let t = calc(&libs, &nl, top, &cons).unwrap();
    let sta = sta_path(&scratch("sta_chain"), std::slice::from_ref(&f.fresh_lib), &v, top, SLEW, LOAD).unwrap();
    let m = meltcalc::netlist::flatten(&nl, top).unwrap();
    let pb = PathBench {
        libs: &libs,
        subckts: std::slice::from_ref(&f.setup.base),
        models: &f.setup.models,
        header: &f.setup.kit_lib.header,
        slew: SLEW,
        load: LOAD,
    };
    let sim = simulate(&f.runner, &m, &pb).unwrap();
    let out = t.dcalc.graph.net("out").unwrap();
    for (rf, sta_edge, sim_edge) in [(Rf::Rise, &sta.rise, &sim.rise), (Rf::Fall, &sta.fall, &sim.fall)] {
        let arr = t.dcalc.arrivals(&Start::Edge { port: "in".into(), rf }).unwrap();
        let calc_total = arr.at[out].iter().flatten().map(|e| e.time).fold(f64::NAN, f64::max);
        let spice_total = sim_edge.last().unwrap().1;
        println!("input {}: stage  calc  OpenSTA  ngspice (ns)", rf.name());
        for (k, (inst, t_sim)) in sim_edge.iter().enumerate() {
            let st = &sta_edge.stages[k];
            let net = t
                .dcalc
                .graph
                .net(
                    &m.instances[k]
                        .conns
                        .iter()
                        .find(|(p, _)| p == "Y")
                        .map(|(_, c)| match c {
                            meltcalc::netlist::Conn::Net(n) => n.clone(),
                            _ => panic!(),
                        })
                        .unwrap(),
                )
                .unwrap();
            let c = arr.at[net].iter().flatten().map(|e| e.time).fold(f64::NAN, f64::max);
            println!("  {inst:>4} {c:.5} {:.5} {t_sim:.5}", st.arrival);
        }
        check(&PATH_CALC_VS_STA.figure(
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
