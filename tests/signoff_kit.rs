//! Fresh inv_2 against the kit's shipped tt tables: median |error| per arc class, and the
//! short report with an error histogram per class (reports/inv_2_vs_kit.md).
mod common;
use common::*;
use meltcalc::verify::checks::{histogram, vs_kit};

#[test]
fn fresh_inv_2_against_shipped_tables() {
    let f = fixture();
    let figs = vs_kit(f.setup.kit_cell(), f.fresh.cell(), "A", "Y", "fresh").unwrap();
    let mut md = String::from(
        "# inv_2 fresh vs the kit's shipped tt tables\n\n\
         sky130_fd_sc_hd__inv_2, arc A -> Y, tt_025C_1v80, the kit's 7x7 grid. Error = (meltcalc - kit) / kit.\n\
         Written by tests/signoff_kit.rs from meltcalc's own ngspice runs.\n\n",
    );
    for (fig, errs) in &figs {
        md += &format!(
            "## {}\n\nmedian |error| {:.2} % (bound {} %)\n\n```\n{}```\n\n",
            fig.name,
            fig.value,
            fig.bound,
            histogram(errs)
        );
    }
    std::fs::write(root().join("reports/inv_2_vs_kit.md"), &md).unwrap();
    print!("{md}");
    for (fig, _) in &figs {
        check(fig);
    }
}
