//! The eight cells fresh against the kit's shipped tt tables: per cell and arc class, the
//! median |error| over the kit's points of every kit group (each against our worst group of
//! the same pin, related pin and sense), and a short report with per-cell histograms
//! (reports/vs_kit.md).
mod common;
use common::*;
use meltcalc::verify::checks::{histogram, vs_kit};

#[test]
fn eight_cells_against_shipped_tables() {
    let mut md = String::from(
        "# The eight cells fresh vs the kit's shipped tt tables\n\n\
         tt_025C_1v80, the kit's 7x7 grid points. Error = (meltcalc - kit) / kit; each kit `timing()` group is\n\
         compared with meltcalc's unconditioned (worst) group of the same output, related pin and sense.\n\
         Plain kit netlists (W and L only, no parasitics). Written by tests/signoff_kit.rs from meltcalc's own\n\
         ngspice runs.\n\n\
         | cell | cell_rise | cell_fall | rise_transition | fall_transition |\n|---|---|---|---|---|\n",
    );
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
    std::fs::create_dir_all(root().join("reports")).unwrap();
    std::fs::write(root().join("reports/vs_kit.md"), &md).unwrap();
    print!("{md}");
    for fig in &figs {
        check(fig);
    }
}
