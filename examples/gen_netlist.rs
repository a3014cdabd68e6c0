//! A random levelised netlist of the eight cells for the delay-calculator benchmark:
//! `cargo run --release --example gen_netlist -- --instances 10000 --seed 1 > gen.v`.
//!
//! Structural Verilog as meltcalc and OpenSTA both read it: one module (`--top`, default
//! `bench`), scalar ports and wires, named connections, no supply pins. The design is a DAG in
//! levels: an instance of level k takes its first input from an output of level k-1 (an output
//! not yet used, while there is one), its other inputs from outputs of the last `--window`
//! levels or, now and then, from a primary input. Every net has at most `--max-fanout` loads
//! and no instance sees one net on two pins. Levels widen from 32 instances by doubling up to
//! instances/levels, so the primary inputs are not overloaded and the depth stays near
//! `--levels`. Every instance output that loads nothing is an output port (named as its net).
//! The same arguments give the same file.

use meltcalc::verify::sample::SplitMix;
use std::fmt::Write as _;
use std::io::Write as _;

/// Cell, input pins, output pins: as in samples/*.lib.
const CELLS: [(&str, &[&str], &[&str]); 8] = [
    ("sky130_fd_sc_hd__inv_2", &["A"], &["Y"]),
    ("sky130_fd_sc_hd__nand3_1", &["A", "B", "C"], &["Y"]),
    ("sky130_fd_sc_hd__nor2_4", &["A", "B"], &["Y"]),
    ("sky130_fd_sc_hd__a21oi_2", &["A1", "A2", "B1"], &["Y"]),
    ("sky130_fd_sc_hd__o2bb2ai_1", &["A1_N", "A2_N", "B1", "B2"], &["Y"]),
    ("sky130_fd_sc_hd__mux2i_1", &["A0", "A1", "S"], &["Y"]),
    ("sky130_fd_sc_hd__xor2_1", &["A", "B"], &["X"]),
    ("sky130_fd_sc_hd__fa_1", &["A", "B", "CIN"], &["COUT", "SUM"]),
];

struct Args {
    instances: usize,
    seed: u64,
    inputs: usize,
    levels: usize,
    window: usize,
    max_fanout: usize,
    top: String,
}

fn args() -> Args {
    let mut a = Args {
        instances: 10_000,
        seed: 1,
        inputs: 64,
        levels: 200,
        window: 4,
        max_fanout: 8,
        top: "bench".to_string(),
    };
    let mut it = std::env::args().skip(1);
    while let Some(flag) = it.next() {
        let value = it.next().unwrap_or_else(|| usage(&format!("{flag} needs a value")));
        let num = || value.parse::<usize>().unwrap_or_else(|_| usage(&format!("{flag} {value}: not a number")));
        match flag.as_str() {
            "--instances" => a.instances = num(),
            "--seed" => a.seed = value.parse().unwrap_or_else(|_| usage(&format!("--seed {value}: not a number"))),
            "--inputs" => a.inputs = num(),
            "--levels" => a.levels = num(),
            "--window" => a.window = num(),
            "--max-fanout" => a.max_fanout = num(),
            "--top" => a.top = value,
            _ => usage(&format!("unknown argument {flag}")),
        }
    }
    if a.instances == 0 || a.inputs == 0 || a.levels == 0 || a.window == 0 || a.max_fanout < 2 {
        usage("--instances, --inputs, --levels and --window must be > 0, --max-fanout >= 2");
    }
    a
}

fn usage(why: &str) -> ! {
    eprintln!("gen_netlist: {why}");
    eprintln!(
        "usage: gen_netlist [--instances N (10000)] [--seed S (1)] [--inputs 64] [--levels 200] [--window 4] \
         [--max-fanout 8] [--top bench]"
    );
    std::process::exit(2);
}

/// A net: primary input `in<k>` or instance output `n<k>`.
struct Net {
    name: String,
    fanout: usize,
}

struct Inst {
    cell: usize,
    /// Net per input pin, then per output pin.
    ins: Vec<usize>,
    outs: Vec<usize>,
}

fn main() {
    let a = args();
    let mut rng = SplitMix::new(a.seed);
    let mut nets: Vec<Net> = (0..a.inputs).map(|k| Net { name: format!("in{k}"), fanout: 0 }).collect();
    let inputs: Vec<usize> = (0..a.inputs).collect();
    let mut insts: Vec<Inst> = Vec::with_capacity(a.instances);
    // Output nets of each level so far.
    let mut levels: Vec<Vec<usize>> = Vec::new();
    let width = a.instances.div_ceil(a.levels).max(1);
    let mut w = 32.min(width);
    while insts.len() < a.instances {
        let count = w.min(a.instances - insts.len());
        // Outputs of the previous level that load nothing yet, in random order.
        let mut unused: Vec<usize> = levels.last().map_or(Vec::new(), |l| l.clone());
        for i in (1..unused.len()).rev() {
            unused.swap(i, rng.below(i + 1));
        }
        let mut outs_here = Vec::new();
        for _ in 0..count {
            let cell = rng.below(CELLS.len());
            let (_, pins, outs) = CELLS[cell];
            let mut ins: Vec<usize> = Vec::with_capacity(pins.len());
            for p in 0..pins.len() {
                let n = if levels.is_empty() {
                    pick(&mut rng, &nets, &inputs, &ins, a.max_fanout)
                } else if p == 0 {
                    let prev = levels.last().unwrap();
                    let mut first = None;
                    while let Some(c) = unused.pop() {
                        if nets[c].fanout < a.max_fanout {
                            first = Some(c);
                            break;
                        }
                    }
                    first.or_else(|| pick(&mut rng, &nets, prev, &ins, a.max_fanout))
                } else if rng.below(16) == 0 {
                    pick(&mut rng, &nets, &inputs, &ins, a.max_fanout)
                } else {
                    let from = levels.len().saturating_sub(a.window);
                    let k = from + rng.below(levels.len() - from);
                    pick(&mut rng, &nets, &levels[k], &ins, a.max_fanout)
                };
                // Fall back on any net of the window, then any primary input, with room.
                let n =
                    n.or_else(|| {
                        let from = levels.len().saturating_sub(a.window);
                        levels[from..].iter().rev().chain(std::iter::once(&inputs)).find_map(|l| {
                            l.iter().copied().find(|&c| nets[c].fanout < a.max_fanout && !ins.contains(&c))
                        })
                    });
                let n = n.unwrap_or_else(|| {
                    eprintln!("gen_netlist: no net with room for another load: raise --max-fanout or --inputs");
                    std::process::exit(1);
                });
                nets[n].fanout += 1;
                ins.push(n);
            }
            let outs: Vec<usize> = outs
                .iter()
                .map(|_| {
                    nets.push(Net { name: format!("n{}", nets.len() - a.inputs), fanout: 0 });
                    nets.len() - 1
                })
                .collect();
            outs_here.extend_from_slice(&outs);
            insts.push(Inst { cell, ins, outs });
        }
        levels.push(outs_here);
        w = (w * 2).min(width);
    }
    let outputs: Vec<usize> = (a.inputs..nets.len()).filter(|&n| nets[n].fanout == 0).collect();

    let mut v = String::with_capacity(insts.len() * 160);
    let _ = writeln!(
        v,
        "// gen_netlist --instances {} --seed {} --inputs {} --levels {} --window {} --max-fanout {}",
        a.instances, a.seed, a.inputs, a.levels, a.window, a.max_fanout
    );
    let _ = writeln!(
        v,
        "// {} instances in {} levels, {} inputs, {} outputs, {} nets",
        insts.len(),
        levels.len(),
        a.inputs,
        outputs.len(),
        nets.len()
    );
    let ports: Vec<&str> = inputs.iter().chain(&outputs).map(|&n| nets[n].name.as_str()).collect();
    let _ = writeln!(v, "module {} (", a.top);
    for (k, chunk) in ports.chunks(16).enumerate() {
        let sep = if (k + 1) * 16 < ports.len() { "," } else { "" };
        let _ = writeln!(v, "  {}{sep}", chunk.join(", "));
    }
    let _ = writeln!(v, ");");
    for (kind, list) in [("input", &inputs), ("output", &outputs)] {
        for &n in list.iter() {
            let _ = writeln!(v, "  {kind} {};", nets[n].name);
        }
    }
    for n in (a.inputs..nets.len()).filter(|&n| nets[n].fanout > 0) {
        let _ = writeln!(v, "  wire {};", nets[n].name);
    }
    for (k, inst) in insts.iter().enumerate() {
        let (cell, pins, outs) = CELLS[inst.cell];
        let conns: Vec<String> = pins
            .iter()
            .zip(&inst.ins)
            .chain(outs.iter().zip(&inst.outs))
            .map(|(p, &n)| format!(".{p}({})", nets[n].name))
            .collect();
        let _ = writeln!(v, "  {cell} u{k} ({});", conns.join(", "));
    }
    let _ = writeln!(v, "endmodule");
    let out = std::io::stdout();
    let mut out = out.lock();
    if out.write_all(v.as_bytes()).and_then(|_| out.flush()).is_err() {
        std::process::exit(1);
    }
}

/// A random net of `pool` with room for a load and not already on this instance (16 tries).
fn pick(rng: &mut SplitMix, nets: &[Net], pool: &[usize], taken: &[usize], max_fanout: usize) -> Option<usize> {
    if pool.is_empty() {
        return None;
    }
    (0..16).map(|_| pool[rng.below(pool.len())]).find(|&n| nets[n].fanout < max_fanout && !taken.contains(&n))
}
