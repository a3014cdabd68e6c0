//! Text report: per start edge, each stage's output arrival and slew for rise and fall, the
//! totals at the output ports and the edges of the worst path to each of them.

use crate::dcalc::calc::{Arrivals, Dcalc, Rf, Start, Timing};
use std::fmt::Write;

pub fn report(t: &Timing) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "Delay calculation of {} (ns, pF; load = max of rise/fall; '-' = edge not reached)", t.top);
    for run in &t.runs {
        report_run(&mut out, &t.dcalc, run);
    }
    out
}

fn report_run(out: &mut String, d: &Dcalc, run: &Arrivals) {
    let g = &d.graph;
    let start = match &run.start {
        Start::AllInputs => "all inputs, both edges".to_string(),
        Start::Edge { port, rf } => format!("{} {}", port, rf.name()),
    };
    let _ = writeln!(out, "\nstart: {}", start);
    let _ = writeln!(
        out,
        "{:<10} {:<28} {:<10} {:>8} {:>9} {:>9} {:>9} {:>9}",
        "stage", "cell/pin", "net", "load", "rise_arr", "rise_slew", "fall_arr", "fall_slew"
    );
    let row = |out: &mut String, name: &str, what: &str, n: usize| {
        let cols: Vec<String> = Rf::BOTH
            .iter()
            .flat_map(|&rf| match run.at[n][rf as usize] {
                Some(e) => [format!("{:.4}", e.time), format!("{:.4}", d.slew[n][rf as usize])],
                None => ["-".to_string(), "-".to_string()],
            })
            .collect();
        let load = d.load[n][0].max(d.load[n][1]);
        let _ = writeln!(
            out,
            "{:<10} {:<28} {:<10} {:>8.4} {:>9} {:>9} {:>9} {:>9}",
            name, what, g.nets[n], load, cols[0], cols[1], cols[2], cols[3]
        );
    };
    for &n in &g.inputs {
        row(out, &g.nets[n], "(input)", n);
    }
    for &s in &g.order {
        let st = &g.stages[s];
        row(out, &st.inst, &format!("{}/{}", st.cell.name, st.pin.name), st.net);
    }
    for &n in &g.outputs {
        row(out, &g.nets[n], "(output)", n);
        for rf in Rf::BOTH {
            let path = run.path(d, n, rf);
            if path.is_empty() {
                continue;
            }
            let edges: Vec<String> = path
                .iter()
                .map(|&(pn, e, _)| format!("{}{}", g.nets[pn], if e == Rf::Rise { '^' } else { 'v' }))
                .collect();
            let _ = writeln!(out, "  {} {} = {:.4}: {}", g.nets[n], rf.name(), path.last().unwrap().2, edges.join(" "));
        }
    }
}
