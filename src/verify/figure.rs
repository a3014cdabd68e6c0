//! A measured figure against its bound: what every sign-off check returns, what reports
//! print, and what UNMET.md lists by name when a bound is not yet met.

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    /// Stable name, as UNMET.md lists it, e.g. "unseen.fresh.cell_rise".
    pub name: String,
    pub value: f64,
    pub bound: f64,
    pub unit: String,
    /// What the value is made of (worst point, reference values ...).
    pub detail: String,
}

impl Figure {
    pub fn new(name: impl Into<String>, value: f64, bound: f64, unit: &str, detail: impl Into<String>) -> Figure {
        Figure { name: name.into(), value, bound, unit: unit.into(), detail: detail.into() }
    }

    /// Met when the value is finite and within the bound.
    pub fn met(&self) -> bool {
        self.value.is_finite() && self.value <= self.bound
    }

    pub fn line(&self) -> String {
        format!(
            "{} {}: {:.6} {} (bound {} {}) {}",
            if self.met() { "MET  " } else { "MISS " },
            self.name,
            self.value,
            self.unit,
            self.bound,
            self.unit,
            self.detail
        )
    }
}

/// Figure names listed in UNMET.md: the `figure` column of its table, `| id | figure | bound |
/// measured |`. A row whose figure is `—` (nothing built yet) names no figure.
pub fn unmet_names(unmet_md: &str) -> Vec<String> {
    unmet_md
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("|---") && !l.starts_with("| id"))
        .filter_map(|l| l.split('|').nth(2))
        .flat_map(|cell| cell.split(", ").map(|s| s.trim().trim_matches('`').to_string()))
        .filter(|s| !s.is_empty() && s != "—" && s != "-")
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unmet_names_reads_the_figure_column() {
        let md = "# Figures not yet met\n\ntext | with a bar\n\n| id | figure | bound | measured |\n|---|---|---|---|\n\
                  | B4 | — | 15 mV | not built |\n\
                  | P4 | `kit_extracted.inv_2.cell_rise` | 10 % | 12.5 % |\n\
                  | P5 | unseen.fa_1.cell_fall | max(5 %, 2 ps) | 1.2 |\n\
                  | P2 | `synth.a.sta`, `synth.b.sta` | 10 % | 72 % |\n\
                  | R1 | - | — | not built |\n";
        assert_eq!(
            unmet_names(md),
            ["kit_extracted.inv_2.cell_rise", "unseen.fa_1.cell_fall", "synth.a.sta", "synth.b.sta"]
        );
        assert!(unmet_names("| id | figure | bound | measured |\n|---|---|---|---|\n").is_empty());
        assert!(unmet_names("").is_empty());
    }

    #[test]
    fn met_needs_a_finite_value_within_the_bound() {
        let f = |v: f64| Figure::new("f", v, 1.0, "", "");
        assert!(f(1.0).met() && f(-2.0).met());
        assert!(!f(1.0 + 1e-12).met() && !f(f64::NAN).met() && !f(f64::INFINITY).met());
    }
}
