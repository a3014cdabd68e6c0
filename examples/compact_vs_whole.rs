//! The compact transistor-level deck of each synthesized path (the instances that drive or load
//! a switching net, the rest held at their levels) against the whole netlist's (every instance,
//! the same window), for every case of tests/cases/synth and both input edges:
//! `cargo run --release --example compact_vs_whole [WORK]` writes reports/compact_vs_whole.md.
//! Run once outside CI (the whole sub_cmp_sel16 alone takes several hundred core-seconds): the
//! committed report's run took 8 ngspice runs, 1504.8 core-s CPU, 1629.7 s summed run wall,
//! 443 s elapsed. CI only reads the committed report: tests/signoff_synth.rs checks its rows
//! against the bound.
//! The report holds no run cost (CPU or elapsed time), so a rerun on the same inputs writes the
//! same text; the cost goes to stdout. The paths and constants are chosen as the
//! sign-off chooses them, on the eight fresh libraries of samples/.

use meltcalc::dcalc::{Constraints, Dcalc};
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::bound::COMPACT_VS_WHOLE;
use meltcalc::verify::path::sensitize::worst_paths;
use meltcalc::verify::path::{Extent, PathBench, path_deck};
use std::path::{Path, PathBuf};

#[path = "common/fresh.rs"]
mod fresh;

/// As tests/common: input transition, output load and the sensitisation's seed.
const SLEW: f64 = 0.1;
const LOAD: f64 = 0.005;
const SEED: u64 = 20;
const CASES: [&str; 3] = ["magcmp8", "alu8", "sub_cmp_sel16"];

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let work = std::env::args().nth(1).map_or_else(|| root.join("target/compact_vs_whole"), PathBuf::from);
    let kit = Kit::locate().unwrap_or_else(|e| fail(&e.to_string()));
    let runner = Runner::new(&work).unwrap_or_else(|e| fail(&e.to_string()));
    let fresh::Fresh { libs, setups, subckts, models } =
        fresh::fresh(root, &kit, &runner).unwrap_or_else(|e| fail(&e.to_string()));
    let mut md = format!(
        "# Compact path decks against the whole netlist\n\n{}\n\n\
         Written outside CI by `cargo run --release --example compact_vs_whole` (`examples/compact_vs_whole.rs`) \
         at {}. \
         CI does not simulate the whole netlists: it only reads this committed \
         report, whose rows `tests/signoff_synth.rs::compact_deck_equals_the_whole_netlist_as_reported` checks \
         against the bound for every path it chooses.\n\n\
         Each synthesized case's chosen paths \
         (`tests/signoff_synth.rs`) run in ngspice twice, the compact deck (the instances that drive or load a \
         net switching with the path's input, the rest held at their levels, their loads outside the deck as \
         pin caps) and the whole netlist (every instance, the same window). Bound: 0.5 %.\n\n\
         | case | path | input edge | compact (ns) | whole (ns) | difference | of the bound |\n\
         |---|---|---|---|---|---|---|\n",
        meltcalc::write::variant::DISCLAIMER,
        commit(),
    );
    // Every case's paths first, then all their decks in one batch.
    let mut paths = Vec::new();
    for name in CASES {
        let v = root.join(format!("tests/cases/synth/{name}_mapped.v"));
        let text = std::fs::read_to_string(&v).unwrap_or_else(|e| fail(&format!("{}: {e}", v.display())));
        let flat = meltcalc::netlist::flatten(&meltcalc::netlist::parse(&text).unwrap(), name).unwrap();
        let d = Dcalc::new(&libs, &flat, &Constraints::uniform(&flat, SLEW, LOAD)).unwrap();
        let chosen = worst_paths(&d, SEED).unwrap_or_else(|e| fail(&e.to_string()));
        let mut seen: Vec<&meltcalc::verify::path::sensitize::Chosen> = Vec::new();
        for c in &chosen {
            if seen.iter().any(|o| (&o.from, &o.to, &o.case) == (&c.from, &c.to, &c.case)) {
                continue;
            }
            seen.push(c);
            let deck = |extent| {
                let pb = PathBench {
                    libs: &libs,
                    subckts: &subckts,
                    models: &models,
                    header: &setups[0].kit_lib.header,
                    slew: SLEW,
                    load: LOAD,
                    extent,
                };
                path_deck(&flat, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| fail(&e.to_string()))
            };
            paths.push((name, c.from.clone(), c.to.clone(), [deck(Extent::Compact), deck(Extent::Sized)]));
        }
    }
    let (c0, t0) = (runner.cost(), std::time::Instant::now());
    let decks: Vec<_> = paths.iter().flat_map(|p| p.3.iter().map(|d| d.deck.clone())).collect();
    let runs = runner.run_all(&decks).unwrap_or_else(|e| fail(&e.to_string()));
    let mut worst = 0.0f64;
    for ((name, from, to, decks), r) in paths.iter().zip(runs.chunks(2)) {
        let sims: Vec<_> =
            decks.iter().zip(r).map(|(d, r)| d.read(r).unwrap_or_else(|e| fail(&e.to_string()))).collect();
        for (a, b) in [(&sims[0].rise, &sims[1].rise), (&sims[0].fall, &sims[1].fall)] {
            let edge = if a.input_rises { "rise" } else { "fall" };
            let f = COMPACT_VS_WHOLE.figure(format!("{name}.{from}.{edge}"), a.arrival, b.arrival, "");
            worst = worst.max(f.value);
            md += &format!(
                "| {name} | {from} -> {to} | {edge} | {:.5} | {:.5} | {:+.3} % | {:.2} |\n",
                a.arrival,
                b.arrival,
                100.0 * (a.arrival - b.arrival) / b.arrival,
                f.value
            );
            println!("{}", f.line());
        }
    }
    md += &format!("\nWorst {worst:.2} of the bound.\n");
    println!("ngspice: {}, {:.0} s elapsed", runner.cost().since(&c0), t0.elapsed().as_secs_f64());
    let out = root.join("reports/compact_vs_whole.md");
    std::fs::write(&out, md).unwrap_or_else(|e| fail(&format!("{}: {e}", out.display())));
    println!("wrote {}", out.display());
    if worst > 1.0 {
        fail(&format!("a compact deck is {worst:.2} of the bound away from the whole netlist"));
    }
}

fn fail(why: &str) -> ! {
    eprintln!("compact_vs_whole: {why}");
    std::process::exit(1);
}

/// The commit the report is made at, as `git rev-parse --short HEAD` gives it, with `+changes`
/// where the work tree differs from it: the report names its run.
fn commit() -> String {
    let git = |args: &[&str]| {
        std::process::Command::new("git")
            .args(args)
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    match (git(&["rev-parse", "--short", "HEAD"]), git(&["status", "--porcelain", "--untracked-files=no"])) {
        (Some(c), Some(s)) if s.is_empty() => format!("commit {c}"),
        (Some(c), Some(_)) => format!("commit {c} with uncommitted changes"),
        _ => fail("git cannot name the commit this report is made at"),
    }
}
