//! Text reports: per stage (every instance output pin: arrival and slew, rise and fall, max
//! and min) and per path (the worst path to each output port edge, pin by pin, as
//! report_checks prints it; or only the paths to the N worst output ports).

use crate::dcalc::calc::{Arrivals, Dcalc, MinMax, Rf};
use crate::dcalc::graph::PinConn;
use std::fmt::Write;

/// What to print.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Report {
    pub stages: bool,
    pub paths: bool,
    /// Output ports whose paths are printed (all when empty), as report_checks -to.
    pub to: Vec<String>,
    /// Print only the paths to the N output ports with the latest (max) and the N with the
    /// earliest (min) arrival, one path each through its worse edge, worst first, as
    /// report_checks -path_delay min_max -group_path_count N -endpoint_path_count 1.
    /// None: every port, both edges, both analyses.
    pub worst: Option<usize>,
}

fn fmt_opt(v: Option<f64>) -> String {
    v.map_or("-".to_string(), |x| format!("{x:.5}"))
}

pub fn report(d: &Dcalc, arr: &Arrivals, what: &Report) -> String {
    let g = &d.graph;
    let mut out = String::new();
    let from: Vec<&str> = arr.from.iter().map(|&n| g.nets[n].as_str()).collect();
    let _ = writeln!(
        out,
        "Delay calculation of {} (ns, pF); from {}; {} mode",
        g.top,
        from.join(" "),
        if d.remedies == crate::dcalc::Mode::Accurate.remedies() { "accurate" } else { "sta" }
    );
    for w in d.warnings.iter().chain(&arr.warnings) {
        let _ = writeln!(out, "{w}");
    }
    if what.stages {
        stages(&mut out, d, arr);
    }
    if let (true, Some(n)) = (what.paths, what.worst) {
        worst(&mut out, d, arr, &what.to, n);
    } else if what.paths {
        for (port, c) in &g.outputs {
            if !what.to.is_empty() && !what.to.contains(port) {
                continue;
            }
            let PinConn::Net(n) = *c else {
                let _ = writeln!(out, "\n{port}: constant {}", u8::from(matches!(c, PinConn::Const(true))));
                continue;
            };
            for mm in [MinMax::Max, MinMax::Min] {
                for rf in Rf::BOTH {
                    path(&mut out, d, arr, port, n, mm, rf);
                }
            }
        }
    }
    out
}

/// Paths to the `n` worst output ports per analysis (max first), each through the port's
/// worse edge; ties keep port order, then rise before fall. Constant or unreached ports are
/// left out, as report_checks finds no path to them.
fn worst(out: &mut String, d: &Dcalc, arr: &Arrivals, to: &[String], n: usize) {
    for mm in [MinMax::Max, MinMax::Min] {
        // (arrival, port, net, edge) of each port's worse edge.
        let mut ends: Vec<(f64, &str, usize, Rf)> = Vec::new();
        for (port, c) in &d.graph.outputs {
            let PinConn::Net(net) = *c else { continue };
            if !to.is_empty() && !to.contains(port) {
                continue;
            }
            let mut end: Option<(f64, Rf)> = None;
            for rf in Rf::BOTH {
                if let Some(e) = arr.at[mm as usize][net][rf as usize] {
                    if end.is_none_or(|(t, _)| mm.worse(e.time, t)) {
                        end = Some((e.time, rf));
                    }
                }
            }
            if let Some((t, rf)) = end {
                ends.push((t, port, net, rf));
            }
        }
        // Stable: equal arrivals keep port order.
        ends.sort_by(|a, b| match mm {
            MinMax::Max => b.0.total_cmp(&a.0),
            MinMax::Min => a.0.total_cmp(&b.0),
        });
        for &(_, port, net, rf) in ends.iter().take(n) {
            path(out, d, arr, port, net, mm, rf);
        }
    }
}

fn stages(out: &mut String, d: &Dcalc, arr: &Arrivals) {
    let g = &d.graph;
    let _ = writeln!(out, "\nStages: arrival and slew per edge, max then min ('-' not reached)");
    let _ = writeln!(
        out,
        "{:<16} {:<32} {:<12} {:>8} | {:>9} {:>9} {:>9} {:>9} | {:>9} {:>9} {:>9} {:>9}",
        "pin", "cell", "net", "load", "rise_max", "slew", "rise_min", "slew", "fall_max", "slew", "fall_min", "slew"
    );
    let row = |out: &mut String, pin: &str, cell: &str, n: usize| {
        if let Some(v) = d.sim.value[n] {
            let _ = writeln!(out, "{pin:<16} {cell:<32} {:<12} constant {}", g.nets[n], u8::from(v));
            return;
        }
        let mut cols = Vec::new();
        for rf in Rf::BOTH {
            for mm in [MinMax::Max, MinMax::Min] {
                let ev = arr.at[mm as usize][n][rf as usize];
                cols.push(fmt_opt(ev.map(|e| e.time)));
                // The slew these arrivals were timed with where the net is reached.
                cols.push(fmt_opt(ev.map(|e| e.slew).or(d.slew[mm as usize][n][rf as usize])));
            }
        }
        let load = d.load[n][0].max(d.load[n][1]);
        let _ = writeln!(
            out,
            "{pin:<16} {cell:<32} {:<12} {load:>8.5} | {:>9} {:>9} {:>9} {:>9} | {:>9} {:>9} {:>9} {:>9}",
            g.nets[n], cols[0], cols[1], cols[2], cols[3], cols[4], cols[5], cols[6], cols[7]
        );
    };
    for &n in &g.inputs {
        row(out, &g.nets[n], "(input)", n);
    }
    for &s in &g.order {
        let st = &g.stages[s];
        let inst = &g.insts[st.inst];
        row(out, &format!("{}/{}", inst.name, st.pin.name), &inst.cell.name, st.net);
    }
}

fn path(out: &mut String, d: &Dcalc, arr: &Arrivals, port: &str, n: usize, mm: MinMax, rf: Rf) {
    let g = &d.graph;
    let p = arr.path(mm, n, rf, d);
    let Some(&(_, _, total, _)) = p.last() else { return };
    let _ = writeln!(out, "\nPath to {port} {} ({}): arrival {total:.5}", rf.name(), mm.name());
    let _ = writeln!(out, "  {:>9} {:>9} {:>9} {:>8}  pin (cell) [when]", "delay", "arrival", "slew", "load");
    let mark = |e: Rf| if e == Rf::Rise { '^' } else { 'v' };
    for &(net, e, t, via) in &p {
        let ev = arr.at[mm as usize][net][e as usize];
        let slew = fmt_opt(ev.map(|e| e.slew).or(d.slew[mm as usize][net][e as usize]));
        match via {
            None => {
                let _ = writeln!(out, "  {:>9} {t:>9.5} {slew:>9} {:>8}  {} {} (input)", "", "", g.nets[net], mark(e));
            }
            Some(i) => {
                let ad = &d.delays[i];
                let a = &g.arcs[ad.arc];
                let st = &g.stages[a.stage];
                let inst = &g.insts[st.inst];
                let when = a.timing.when.as_deref().map_or(String::new(), |w| format!(" [{w}]"));
                let _ = writeln!(
                    out,
                    "  {:>9.5} {t:>9.5} {slew:>9} {:>8.5}  {}/{} {} ({}) from {}{when}",
                    ev.map_or(ad.delay[mm as usize], |e| e.delay),
                    d.load[net][e as usize],
                    inst.name,
                    st.pin.name,
                    mark(e),
                    inst.cell.name,
                    a.from_pin
                );
            }
        }
    }
}
