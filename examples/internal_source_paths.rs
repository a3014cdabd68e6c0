//! Damaged variants whose breakdown source sits on internal nodes (its gate an internal node, its
//! channel terminal the output or an internal node), which the job writes, in paths other than
//! the in-path check's: other drivers
//! (fresh nand3_1, o2bb2ai_1), a driver with three such pins, other loads (nand3_1, a fanout of
//! four fresh cells), both senses of the arc (xor2_1 P1 on X2, mux2i_1 P2 on X4 and N2 on X5, fa_1 P1 on X14), the calculator (default mode, the fresh samples'
//! libraries and the variant's tables) against ngspice of the whole transistor-level path with
//! the variant's breakdown source. `cargo run --release --example internal_source_paths [WORK]`
//! writes reports/internal_source_paths.md from tests/cases/internal_source/paths.tsv. Run
//! outside CI (152 path decks, both edges each, and the variants' characterisation); CI reads
//! the committed report (tests/signoff_damaged_paths.rs checks every row against the bound).
//! The report holds no run cost, so a rerun on the same inputs writes the same text.

use meltcalc::characterize::{Outcome, characterize_variant};
use meltcalc::dcalc::{Constraints, Dcalc, MinMax, Mode, Rf};
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::verify::bound::PATH_VS_SPICE;
use meltcalc::verify::path::{
    Extent, PathBench, SourceReturn, damaged_cells, damaged_subckt, path_deck, read_manifest,
};
use std::path::{Path, PathBuf};

#[path = "common/fresh.rs"]
mod fresh;

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let work = std::env::args().nth(1).map_or_else(|| root.join("target/internal_source_paths"), PathBuf::from);
    let dir = root.join("tests/cases/internal_source");
    let kit = Kit::locate().unwrap_or_else(|e| fail(&e.to_string()));
    let runner = Runner::new(&work).unwrap_or_else(|e| fail(&e.to_string()));
    let fresh::Fresh { libs: fresh, setups, subckts, models } =
        fresh::fresh(root, &kit, &runner).unwrap_or_else(|e| fail(&e.to_string()));
    let text = std::fs::read_to_string(dir.join("paths.tsv")).unwrap_or_else(|e| fail(&e.to_string()));
    let cases = read_manifest(&text).unwrap_or_else(|e| fail(&e.to_string()));
    let (c0, t0) = (runner.cost(), std::time::Instant::now());
    let mut built = Vec::new();
    let mut variants = Vec::new();
    for c in &cases {
        let src = std::fs::read_to_string(dir.join(&c.verilog)).unwrap_or_else(|e| fail(&e.to_string()));
        let flat = meltcalc::netlist::flatten(&meltcalc::netlist::parse(&src).unwrap(), &c.top).unwrap();
        let (mut libs, mut subs) = (fresh.clone(), subckts.clone());
        for (k, v) in damaged_cells(&flat, &setups).unwrap_or_else(|e| fail(&e.to_string())) {
            if let Some(pd) = meltcalc::characterize::in_path::pin_drawn(&setups[k], &v).unwrap() {
                fail(&format!("{}: {}: not an internal-source variant", c.name, pd.reason()));
            }
            let ch = match characterize_variant(&runner, &setups[k], &v) {
                Ok(Outcome::Timable(ch)) => ch,
                Ok(Outcome::NotTimable(n)) => fail(&format!("{} is not timable: {}", n.cell, n.reason())),
                Err(e) => fail(&e.to_string()),
            };
            let (_, bd) = meltcalc::characterize::variant_subckt(&setups[k], &v).unwrap();
            let (_, g, d) = bd.unwrap();
            let name = ch.cell().name.clone();
            if !variants.iter().any(|(n, _, _)| *n == name) {
                variants.push((name, g, d));
            }
            libs.push(ch.library.clone());
            subs.push(damaged_subckt(&setups[k], &v, SourceReturn::Gate).unwrap());
        }
        let pb = PathBench {
            libs: &libs,
            subckts: &subs,
            models: &models,
            header: &setups[0].kit_lib.header,
            slew: c.input_transition,
            load: c.load,
            extent: Extent::Whole,
        };
        let deck = path_deck(&flat, &pb, &c.from, &c.to, &c.case).unwrap_or_else(|e| fail(&e.to_string()));
        built.push((c, flat, libs, deck));
    }
    let decks: Vec<_> = built.iter().map(|b| b.3.deck.clone()).collect();
    let runs = runner.run_all(&decks).unwrap_or_else(|e| fail(&e.to_string()));
    let mut rows = Vec::new();
    for ((c, flat, libs, deck), m) in built.iter().zip(&runs) {
        let sim = deck.read(m).unwrap_or_else(|e| fail(&e.to_string()));
        let mut cons = Constraints::uniform(flat, c.input_transition, c.load);
        cons.case = c.case.iter().cloned().collect();
        let d = Dcalc::with_remedies(libs, flat, &cons, Mode::default().remedies()).unwrap();
        let arr = d.arrivals(&[d.graph.net(&c.from).unwrap()]);
        let to = d.port_net(&c.to).unwrap();
        for e in [&sim.rise, &sim.fall] {
            let rf = if e.to_rises { Rf::Rise } else { Rf::Fall };
            let calc = arr.at[MinMax::Max as usize][to][rf as usize].map_or(f64::NAN, |a| a.time);
            rows.push((c.name.clone(), c.verilog.clone(), e.input_rises, e.to_rises, calc, e.arrival));
        }
    }
    let fig = |r: &(String, String, bool, bool, f64, f64)| PATH_VS_SPICE.figure(&r.0, r.4, r.5, "calc vs ngspice");
    let rank = |r: &(String, String, bool, bool, f64, f64)| {
        let v = fig(r).value;
        if v.is_nan() { f64::INFINITY } else { v }
    };
    let worst = rows.iter().max_by(|a, b| rank(a).total_cmp(&rank(b))).unwrap();
    let mut md = format!(
        "# Internal-source variants in other paths\n\n{}\n\nWritten outside CI by `cargo run --release --example \
         internal_source_paths` (`examples/internal_source_paths.rs`). CI does not simulate these paths: \
         `tests/signoff_damaged_paths.rs::internal_source_variant_in_other_paths_as_reported` reads this committed \
         report and checks every row against the bound.\n\n",
        meltcalc::write::variant::DISCLAIMER
    );
    for (n, g, dr) in &variants {
        md += &format!("Variant `{n}`: its breakdown source runs from {g} to {dr}, no input pin.\n");
    }
    md += "\nEach netlist of `tests/cases/internal_source/` (its `paths.tsv` row: input transition, load on `out`, \
           side inputs held) run whole in ngspice with the variant's breakdown source, the input ramped rising then \
           falling; calc is `meltcalc dcalc`'s default mode on the fresh samples and the variant's tables. \
           Netlists: `p_inv` (fresh inv_2 -> variant A -> inv_2, the in-path check's own structure), `p_nand` \
           (driver a fresh nand3_1), `p_o2bb` (driver a fresh o2bb2ai_1 through B1), `p_nandfan` (the nand3_1 \
           driving A of three instances of the variant), `p_loadnand` (load a fresh nand3_1), `p_loadfan` (driver \
           nand3_1; the variant loaded by inv_2, two nand3_1 and an o2bb2ai_1), each through xor2_1's A, `b0`/`b1` \
           its side input B, so both senses of the arc (xor2_1 P1 on X2); the `m_` netlists the same through \
           mux2i_1's S (`a01`/`a10`: A0 and A1 held, both senses), and `m_a1nand`, `m_a1fan` through its A1 with S \
           at 1 (a nand3_1 driving one or three instances), on mux2i_1 P2 on X4; the `n_` netlists as the `m_` ones \
           on mux2i_1 N2 on X5, through A0 with S at 0 in place of A1; the `f_` netlists as the first ones on \
           fa_1 P1 on X14, through A to SUM, CIN at 0 and B its side input. Bound: 10 % per path (P2).\n\n\
           | case | input edge | out edge | calc (ns) | ngspice (ns) | error | of the bound |\n\
           |---|---|---|---|---|---|---|\n";
    for r in &rows {
        let f = fig(r);
        let e = |x: bool| if x { "rise" } else { "fall" };
        md += &format!(
            "| {} | {} | {} | {:.5} | {:.5} | {:+.2} % | {:.2} |\n",
            r.0,
            e(r.2),
            e(r.3),
            r.4,
            r.5,
            100.0 * (r.4 - r.5) / r.5,
            f.value
        );
    }
    md += &format!(
        "\nWorst: {} input {} at {:+.2} % ({:.2} of the bound); {} of {} points within the bound.\n",
        worst.0,
        if worst.2 { "rise" } else { "fall" },
        100.0 * (worst.4 - worst.5) / worst.5,
        fig(worst).value,
        rows.iter().filter(|r| fig(r).met()).count(),
        rows.len()
    );
    let out = root.join("reports/internal_source_paths.md");
    std::fs::write(&out, &md).unwrap_or_else(|e| fail(&e.to_string()));
    println!(
        "{}: {} path deck(s); {}, {:.1} s elapsed",
        out.display(),
        decks.len(),
        runner.cost().since(&c0),
        t0.elapsed().as_secs_f64()
    );
}

fn fail(msg: &str) -> ! {
    eprintln!("internal_source_paths: {msg}");
    std::process::exit(1)
}
