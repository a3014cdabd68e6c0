//! The calculator's printed stage table (`meltcalc dcalc` without `--paths-only`) read back by
//! its headings, a reader of the tests' own: the line after "Stages:" names the columns
//! (`pin cell net load | rise_max slew rise_min slew | fall_max slew fall_min slew`), each
//! `slew` the slew of the arrival heading before it. Every value is keyed by the OpenSTA
//! property name of what its heading says (`arrival_max_rise`, `slew_min_fall`), so a table
//! that prints one analysis's value under the other's heading reads back as that heading's.
//! Anything it cannot read panics: a check that cannot read its input fails.

/// One stage row: an instance output pin (`u7/Y`), its cell, and per property its value in ns
/// (None: printed `-`, not reached).
#[derive(Debug, Clone, PartialEq)]
pub struct StageRow {
    pub pin: String,
    pub cell: String,
    pub values: Vec<(String, Option<f64>)>,
}

impl StageRow {
    /// The value of one property (`slew_max_rise`); a property the table has no heading for
    /// panics.
    pub fn get(&self, property: &str) -> Option<f64> {
        self.values
            .iter()
            .find(|(p, _)| p == property)
            .unwrap_or_else(|| panic!("stage table: no column for {property} in the row of {}", self.pin))
            .1
    }
}

/// `rise_max` -> ("rise", "max"); anything else None.
fn arrival_heading(h: &str) -> Option<(&str, &str)> {
    let (rf, mm) = h.split_once('_')?;
    (["rise", "fall"].contains(&rf) && ["max", "min"].contains(&mm)).then_some((rf, mm))
}

/// The property name of each value column, from the heading line.
fn columns(head: &str) -> Vec<String> {
    let words: Vec<&str> = head.split_whitespace().filter(|w| *w != "|").collect();
    assert_eq!(words[..4], ["pin", "cell", "net", "load"], "stage table heading: {head}");
    let mut cols = Vec::new();
    let mut last: Option<(&str, &str)> = None;
    for w in &words[4..] {
        if *w == "slew" {
            let (rf, mm) = last.unwrap_or_else(|| panic!("stage table heading: a slew before any arrival: {head}"));
            cols.push(format!("slew_{mm}_{rf}"));
            last = None;
        } else {
            let (rf, mm) = arrival_heading(w).unwrap_or_else(|| panic!("stage table heading: `{w}` in {head}"));
            cols.push(format!("arrival_{mm}_{rf}"));
            last = Some((rf, mm));
        }
    }
    let mut sorted = cols.clone();
    sorted.sort();
    sorted.dedup();
    assert_eq!(sorted.len(), 8, "stage table heading: eight distinct columns: {head}");
    cols
}

/// Every instance output pin's row of the stage table in `text` (input ports and constant
/// nets left out), in the order printed.
pub fn stage_rows(text: &str) -> Vec<StageRow> {
    let mut lines = text.lines().skip_while(|l| !l.starts_with("Stages:"));
    assert!(lines.next().is_some(), "no stage table (no line starting `Stages:`) in:\n{text}");
    let head = lines.next().unwrap_or_else(|| panic!("stage table without its heading line"));
    let cols = columns(head);
    let mut rows = Vec::new();
    for l in lines.take_while(|l| !l.trim().is_empty()) {
        let w: Vec<&str> = l.split_whitespace().filter(|w| *w != "|").collect();
        if (w.len() >= 2 && w[1] == "(input)") || w.get(3) == Some(&"constant") {
            continue;
        }
        assert_eq!(w.len(), 4 + cols.len(), "stage table row: {l}");
        assert!(w[0].contains('/'), "stage table row: `{}` is not an instance pin: {l}", w[0]);
        let values = cols
            .iter()
            .zip(&w[4..])
            .map(|(c, v)| {
                let v = match *v {
                    "-" => None,
                    _ => Some(v.parse::<f64>().unwrap_or_else(|e| panic!("stage table row: `{v}`: {e}: {l}"))),
                };
                (c.clone(), v)
            })
            .collect();
        rows.push(StageRow { pin: w[0].to_string(), cell: w[1].to_string(), values });
    }
    assert!(!rows.is_empty(), "stage table without a stage row:\n{text}");
    rows
}
