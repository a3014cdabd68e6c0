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

/// Names listed in UNMET.md (first column of its table rows).
pub fn unmet_names(unmet_md: &str) -> Vec<String> {
    unmet_md
        .lines()
        .filter(|l| l.starts_with('|') && !l.starts_with("|---") && !l.starts_with("| figure"))
        .filter_map(|l| l.split('|').nth(1).map(|s| s.trim().trim_matches('`').to_string()))
        .filter(|s| !s.is_empty())
        .collect()
}
