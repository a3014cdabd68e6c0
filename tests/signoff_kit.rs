//! The eight cells fresh against the kit's shipped tt tables: per cell and arc class, the
//! median |error| over the kit's points of every kit group (each against meltcalc's worst group
//! of the same pin, related pin and sense), and a short report with per-cell histograms
//! (reports/vs_kit.md, compared with the committed copy).
mod common;
use common::*;
use meltcalc::verify::checks::{histogram, vs_kit};

#[test]
fn eight_cells_against_shipped_tables() {
    let mut md = opening(
        "The eight cells fresh vs the kit's shipped tt tables",
        "tests/signoff_kit.rs::eight_cells_against_shipped_tables",
    );
    md += "tt_025C_1v80, the kit's 7x7 grid points. Error = (meltcalc - kit) / kit; each kit `timing()` group is\n\
           compared with meltcalc's unconditioned (worst) group of the same output, related pin and sense.\n\
           Plain kit netlists (W and L only, no parasitics); every meltcalc value is from meltcalc's own ngspice\n\
           runs.\n\n\
           | cell | cell_rise | cell_fall | rise_transition | fall_transition |\n|---|---|---|---|---|\n";
    let mut hist = String::new();
    let mut figs = Vec::new();
    for c in cells() {
        let name = short(&c.fresh.cell().name).to_string();
        let f = vs_kit(c.setup.kit_cell(), c.fresh.cell(), &name).unwrap();
        md += &format!("| {name} |");
        for (fig, _) in &f {
            md += &format!(" {:.1} % |", fig.value);
        }
        md.push('\n');
        hist += &format!("## {name}\n\n");
        for (fig, errs) in &f {
            hist += &format!("{} (median |error| {:.2} %)\n```\n{}```\n", fig.name, fig.value, histogram(errs));
        }
        hist.push('\n');
        figs.extend(f.into_iter().map(|(fig, _)| fig));
    }
    md += &format!("\nMedian |error| per class; bound {}.\n\n{hist}", meltcalc::verify::bound::KIT_MEDIAN.describe());
    print!("{md}");
    for fig in &figs {
        check(fig);
    }
    assert_current("vs_kit.md", &md);
}
