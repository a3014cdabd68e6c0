//! The variant report of a job: one row per cell x level x device (and the fresh cells),
//! written or not timable, the worst DC levels, and the worst change of each table class
//! against the fresh cell. Markdown for people, CSV for scripts.

use crate::characterize::{Characterized, Outcome, Variant};
use crate::err;
use crate::error::Result;
use crate::liberty::model::Cell;
use crate::measure::dc::DcLevels;
use crate::verify::checks::{CLASSES, class_table};
use crate::write::variant::DISCLAIMER;
use std::path::Path;

/// The largest |change| of one table class over every group and grid point, signed, in ns and
/// as % of the fresh value there, and where it is ("A -> Y when B&!C at 0.01 ns, 0.0005 pF").
/// Ranked by the change in ns: a relative change of a near-zero delay (fast output, slow
/// input) says little.
#[derive(Debug, Clone, PartialEq)]
pub struct Change {
    pub delta: f64,
    pub pct: f64,
    pub at: String,
}

/// Worst change of each class in `CLASSES` order: damaged against fresh, group by group
/// (same pin, related_pin, sense and when), on the written grid.
pub fn changes(fresh: &Cell, damaged: &Cell) -> Result<Vec<Change>> {
    let mut out = Vec::new();
    for class in CLASSES {
        let mut worst = Change { delta: 0.0, pct: 0.0, at: String::new() };
        for dp in &damaged.pins {
            for dt in &dp.timing {
                let ft =
                    fresh.group(&dp.name, &dt.related_pin, dt.timing_sense, dt.when.as_deref()).ok_or_else(|| {
                        err!(
                            603,
                            "{}: fresh cell has no group {} -> {} {:?}",
                            damaged.name,
                            dt.related_pin,
                            dp.name,
                            dt.when
                        )
                    })?;
                let (d, f) = (class_table(dt, class), class_table(ft, class));
                for (i, s) in d.index_1.iter().enumerate() {
                    for (j, c) in d.index_2.iter().enumerate() {
                        let fv = f.lookup(*s, *c);
                        let delta = d.values[(i, j)] - fv;
                        if delta.abs() > worst.delta.abs() {
                            let when = dt.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default();
                            worst = Change {
                                delta,
                                pct: 100.0 * delta / fv,
                                at: format!("{} -> {}{when} at {s} ns, {c} pF", dt.related_pin, dp.name),
                            };
                        }
                    }
                }
            }
        }
        out.push(worst);
    }
    Ok(out)
}

/// The highest VOL and the lowest VOH over a variant's states, each with its state's arc (the
/// first state on a tie).
pub fn worst_levels(levels: impl IntoIterator<Item = (String, DcLevels)>) -> ((f64, String), (f64, String)) {
    let mut vol = (f64::NEG_INFINITY, String::new());
    let mut voh = (f64::INFINITY, String::new());
    for (arc, dc) in levels {
        if dc.vol > vol.0 {
            vol = (dc.vol, arc.clone());
        }
        if dc.voh < voh.0 {
            voh = (dc.voh, arc);
        }
    }
    (vol, voh)
}

/// One row of the report.
#[derive(Debug, Clone)]
pub struct Row {
    pub cell: String,
    /// "fresh", or the Table I level.
    pub level: String,
    pub device: String,
    /// "gd" or "gs"; empty for a fresh cell.
    pub terminal: String,
    pub variant_cell: String,
    pub written: bool,
    /// Highest VOL and lowest VOH over the states, each with its arc.
    pub vol: (f64, String),
    pub voh: (f64, String),
    /// Per class in `CLASSES` order; empty when not written.
    pub changes: Vec<Change>,
    /// Why not timable; empty when written.
    pub reason: String,
    /// False where the variant is timable as a cell but misses the path bound as a stage of a
    /// path (`characterize::in_path`): no Liberty is written, its changes are still reported.
    pub in_path: bool,
}

impl Row {
    pub fn new(cell: &str, v: &Variant, outcome: &Outcome, fresh: Option<&Characterized>) -> Result<Row> {
        let mut levels = Vec::new();
        let (variant_cell, written, reason, changes) = match outcome {
            Outcome::Timable(c) => {
                for a in &c.arcs {
                    levels.push((a.state.clone(), a.dc));
                }
                let ch = match (&v.scenario, fresh) {
                    (Some(_), Some(f)) => changes(f.cell(), c.cell())?,
                    _ => Vec::new(),
                };
                (c.cell().name.clone(), true, String::new(), ch)
            }
            Outcome::NotTimable(n) => {
                for s in &n.swings {
                    levels.push((s.state.clone(), s.dc));
                }
                (n.cell.clone(), false, n.reason(), Vec::new())
            }
        };
        let (vol, voh) = worst_levels(levels.iter().map(|(s, dc)| (s.arc(), *dc)));
        let (level, terminal) = match &v.scenario {
            None => ("fresh".to_string(), String::new()),
            Some(s) => (s.level.clone(), v.terminal.tag().to_string()),
        };
        Ok(Row {
            cell: cell.to_string(),
            level,
            device: v.device.clone(),
            terminal,
            variant_cell,
            written,
            vol,
            voh,
            changes,
            reason,
            in_path: true,
        })
    }

    /// The variant's tables were measured, but as a stage of a path it misses the path bound
    /// (`ip`): not written; the reason gives its worst path error and pin current.
    pub fn refuse_in_path(&mut self, ip: &crate::characterize::in_path::InPath) {
        self.written = false;
        self.in_path = false;
        self.reason = ip.describe();
    }

    /// The variant's tables were measured, but its breakdown source has a terminal on an input
    /// pin (`characterize::in_path::pin_drawn`): not written for path use; the reason names the pin.
    pub fn refuse_pin_drawn(&mut self, pd: &crate::characterize::in_path::PinDrawn) {
        self.written = false;
        self.in_path = false;
        self.reason = pd.reason();
    }

    fn status(&self) -> &'static str {
        match (self.written, self.in_path) {
            (true, _) => "written",
            (false, true) => "not timable",
            (false, false) => "not timable in a path",
        }
    }
}

/// A cell's name without the library's prefix: "nand3_1".
pub fn short(cell: &str) -> &str {
    cell.trim_start_matches("sky130_fd_sc_hd__")
}

pub fn markdown(rows: &[Row], notes: &[String]) -> String {
    let mut r = String::from("# Damaged variants\n\n");
    r += &format!("{DISCLAIMER}\n\n");
    for n in notes {
        r += &format!("- {n}\n");
    }
    r += "\nVOL is the highest and VOH the lowest DC output level over the cell's arc states (input at a \
          rail, side inputs at their state). The change columns give, per table class, the largest \
          |change| against the fresh cell over every timing group and grid point, in ps, and in % of \
          the fresh value at that point. A variant is not timable \
          when a state's output does not cross one of the library's output thresholds (50 % delay, \
          20/80 % slew), and not timable in a path when, as the middle stage of a three-stage path \
          (a fresh inv_2 before and after it), the delay calculator misses ngspice by more than the \
          path bound at one of the checked points, or when its breakdown source has a terminal on an \
          input pin, whose driver then supplies the source's DC current (its delay depends on the \
          driver, which Liberty does not carry; decided from the netlist, with no in-path run); no \
          Liberty is written for either.\n\n";
    r += "| cell | level | device | status | VOL (V) | VOH (V) |";
    for c in CLASSES {
        r += &format!(" {c} ps (%) |");
    }
    r += "\n|---|---|---|---|---|---|---|---|---|---|\n";
    for w in rows {
        let dev = if w.terminal == "gs" { format!("{} (gs)", w.device) } else { w.device.clone() };
        r += &format!(
            "| {} | {} | {} | {} | {:.3} | {:.3} |",
            short(&w.cell),
            w.level,
            dev,
            w.status(),
            w.vol.0,
            w.voh.0
        );
        for k in 0..CLASSES.len() {
            r += &match w.changes.get(k) {
                Some(c) => format!(" {:+.1} ({:+.0} %) |", 1e3 * c.delta, c.pct),
                None => " - |".into(),
            };
        }
        r.push('\n');
    }
    let nt: Vec<&Row> = rows.iter().filter(|w| !w.written).collect();
    if !nt.is_empty() {
        r += "\n## Not timable: why\n\n";
        for w in nt {
            r += &format!("- {} ({} on {}): {}\n", w.variant_cell, w.level, w.device, w.reason);
        }
    }
    let wr: Vec<&Row> = rows.iter().filter(|w| !w.changes.is_empty()).collect();
    if !wr.is_empty() {
        r += "\n## Largest change against the fresh cell: where it is\n\n";
        for w in wr {
            let at: Vec<String> = CLASSES
                .iter()
                .zip(&w.changes)
                .map(|(c, x)| format!("{c} {:+.1} ps, {:+.1} % ({})", 1e3 * x.delta, x.pct, x.at))
                .collect();
            r += &format!("- {}: {}\n", w.variant_cell, at.join("; "));
        }
    }
    r
}

/// A CSV field, quoted where it holds a comma, a quote or a line break.
pub fn csv_field(s: &str) -> String {
    if s.contains([',', '"', '\n']) { format!("\"{}\"", s.replace('"', "\"\"")) } else { s.to_string() }
}

pub fn csv(rows: &[Row]) -> String {
    let mut r = String::from("cell,level,device,terminal,variant_cell,status,vol_v,vol_arc,voh_v,voh_arc");
    for c in CLASSES {
        r += &format!(",{c}_change_ns,{c}_change_pct");
    }
    r += ",reason\n";
    for w in rows {
        let f = [&w.cell, &w.level, &w.device, &w.terminal, &w.variant_cell].map(|s| csv_field(s));
        r += &format!(
            "{},{},{:.4},{},{:.4},{}",
            f.join(","),
            w.status(),
            w.vol.0,
            csv_field(&w.vol.1),
            w.voh.0,
            csv_field(&w.voh.1)
        );
        for k in 0..CLASSES.len() {
            r += &w.changes.get(k).map(|c| format!(",{:.5},{:.2}", c.delta, c.pct)).unwrap_or_else(|| ",,".into());
        }
        r += &format!(",{}\n", csv_field(&w.reason));
    }
    r
}

/// Write `<out>/variants.md` and `<out>/variants.csv`.
pub fn write(out: &Path, rows: &[Row], notes: &[String]) -> Result<()> {
    for (name, text) in [("variants.md", markdown(rows, notes)), ("variants.csv", csv(rows))] {
        let p = out.join(name);
        std::fs::write(&p, text).map_err(|e| err!(602, "{}: {e}", p.display()))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::table::Table;
    use crate::liberty::model::{Direction, Pin, Timing, TimingSense};
    use crate::verify::bound::ARITH;
    use nalgebra::DMatrix;

    /// Fresh values of each group (on every class): all different, so a change taken against
    /// the wrong point or the damaged value as its base shows.
    const FRESH_A: [f64; 4] = [1.0, 2.0, 3.0, 4.0];
    const FRESH_B: [f64; 4] = [1.5, 2.5, 3.5, 4.5];

    /// Per class (`CLASSES` order) the changes of group A and of group B, row-major on the 2x2
    /// grid (0.1, 1 ns) x (0.01, 0.1 pF), and the largest |change| worked out here: (delta,
    /// % of the fresh value there, where). Each largest lies in a different group and corner,
    /// with its own sign; the smallest |change| of each class is another point.
    const CHANGES: [([f64; 4], [f64; 4], (f64, f64, &str)); 4] = [
        ([0.001, -0.002, 0.003, -0.4], [0.01, 0.02, -0.03, 0.05], (-0.4, -0.4 / 4.0 * 100.0, "A -> Y at 1 ns, 0.1 pF")),
        (
            [0.002, -0.01, 0.02, -0.03],
            [0.5, 0.001, -0.004, 0.003],
            (0.5, 0.5 / 1.5 * 100.0, "B -> Y when !A at 0.1 ns, 0.01 pF"),
        ),
        ([0.01, 0.3, -0.02, 0.001], [-0.05, 0.04, 0.002, -0.1], (0.3, 0.3 / 2.0 * 100.0, "A -> Y at 0.1 ns, 0.1 pF")),
        (
            [0.001, 0.05, -0.002, 0.06],
            [0.004, -0.003, -0.7, 0.1],
            (-0.7, -0.7 / 3.5 * 100.0, "B -> Y when !A at 1 ns, 0.01 pF"),
        ),
    ];

    fn table(v: [f64; 4]) -> Table {
        Table::new(vec![0.1, 1.0], vec![0.01, 0.1], DMatrix::from_row_slice(2, 2, &v)).unwrap()
    }

    fn group(related: &str, when: Option<&str>, fresh: [f64; 4], delta: impl Fn(usize) -> [f64; 4]) -> Timing {
        let t = |k: usize| table(std::array::from_fn(|i| fresh[i] + delta(k)[i]));
        Timing {
            related_pin: related.into(),
            timing_sense: TimingSense::NegativeUnate,
            timing_type: "combinational".into(),
            when: when.map(String::from),
            sdf_cond: None,
            cell_rise: t(0),
            cell_fall: t(1),
            rise_transition: t(2),
            fall_transition: t(3),
        }
    }

    /// The cell with its groups A -> Y and B -> Y when !A, in that order or the other.
    fn cell(name: &str, damaged: bool, a_first: bool) -> Cell {
        let d = |k: usize, which: usize| {
            let c = CHANGES[k];
            if !damaged {
                [0.0; 4]
            } else if which == 0 {
                c.0
            } else {
                c.1
            }
        };
        let mut timing = vec![group("A", None, FRESH_A, |k| d(k, 0)), group("B", Some("!A"), FRESH_B, |k| d(k, 1))];
        if !a_first {
            timing.reverse();
        }
        let y = Pin {
            name: "Y".into(),
            direction: Direction::Output,
            capacitance: None,
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            function: None,
            related_power_pin: None,
            related_ground_pin: None,
            input_voltage: None,
            output_voltage: None,
            timing,
        };
        Cell { name: name.into(), area: 1.0, cell_footprint: None, pg_pins: vec![], pins: vec![y] }
    }

    fn same(got: f64, want: f64) -> bool {
        ARITH.figure("summary.changes", got, want, "code vs worked out in the test").met()
    }

    /// The largest |change| of each class, with its sign, its % of the fresh value (not of the
    /// damaged one) and where it is, whichever order the groups come in (both orders, in both
    /// cells); the smallest |change| or the first or last one seen is another value.
    #[test]
    fn largest_change_of_each_class_with_sign_and_fresh_base_in_both_orders() {
        for (fresh_first, damaged_first) in [(true, true), (false, false), (true, false), (false, true)] {
            let fresh = cell("nokit__ab", false, fresh_first);
            let damaged = cell("nokit__ab__obd_p1_x0", true, damaged_first);
            let got = changes(&fresh, &damaged).unwrap();
            assert_eq!(got.len(), CLASSES.len());
            for ((class, g), (a, b, (delta, pct, at))) in CLASSES.iter().zip(&got).zip(CHANGES) {
                println!("{class}: {g:?}");
                let smallest = a.iter().chain(&b).map(|x| x.abs()).fold(f64::INFINITY, f64::min);
                assert!(smallest < delta.abs(), "{class}: the test's smallest change differs from its largest");
                assert!(same(g.delta, delta), "{class}: change {} where the largest is {delta}", g.delta);
                assert!(same(g.pct, pct), "{class}: {} % where the fresh value's base gives {pct} %", g.pct);
                assert_eq!(g.at, at, "{class}");
            }
        }
    }

    /// The report's highest VOL and lowest VOH over the states, each with its arc, on states
    /// whose levels all differ (the highest VOL and the lowest VOH on different states, neither
    /// the first nor the last), in both orders; the lowest VOL or highest VOH is another value.
    #[test]
    fn highest_vol_and_lowest_voh_in_both_orders() {
        let states = [
            ("A -> Y when B", 0.05, 1.70),
            ("B -> Y when A", 0.31, 1.62),
            ("C -> Y", 0.12, 1.41),
            ("D -> Y", 0.02, 1.79),
        ];
        for reversed in [false, true] {
            let mut v: Vec<(String, DcLevels)> =
                states.iter().map(|(a, vol, voh)| (a.to_string(), DcLevels { vol: *vol, voh: *voh })).collect();
            if reversed {
                v.reverse();
            }
            let (vol, voh) = worst_levels(v);
            assert_eq!(vol, (0.31, "B -> Y when A".to_string()), "reversed {reversed}");
            assert_eq!(voh, (1.41, "C -> Y".to_string()), "reversed {reversed}");
        }
    }

    /// The CSV and the Markdown put each class's change under its own heading, in ns and ps.
    #[test]
    fn written_changes_sit_under_their_class() {
        let fresh = cell("nokit__ab", false, true);
        let damaged = cell("nokit__ab__obd_p1_x0", true, true);
        let row = Row {
            cell: "nokit__ab".into(),
            level: "P1".into(),
            device: "X0".into(),
            terminal: "gd".into(),
            variant_cell: damaged.name.clone(),
            written: true,
            vol: (0.1, "A -> Y".into()),
            voh: (1.7, "A -> Y".into()),
            changes: changes(&fresh, &damaged).unwrap(),
            reason: String::new(),
            in_path: true,
        };
        let text = csv(std::slice::from_ref(&row));
        let mut lines = text.lines();
        let head: Vec<&str> = lines.next().unwrap().split(',').collect();
        let vals: Vec<&str> = lines.next().unwrap().split(',').collect();
        assert_eq!(head.len(), vals.len(), "{text}");
        for (class, (_, _, (delta, pct, _))) in CLASSES.iter().zip(CHANGES) {
            let col = |h: String| vals[head.iter().position(|x| *x == h).unwrap()].parse::<f64>().unwrap();
            assert_eq!(col(format!("{class}_change_ns")), format!("{delta:.5}").parse::<f64>().unwrap(), "{class}");
            assert_eq!(col(format!("{class}_change_pct")), format!("{pct:.2}").parse::<f64>().unwrap(), "{class}");
        }
        let md = markdown(std::slice::from_ref(&row), &[]);
        let line = md.lines().find(|l| l.starts_with("- nokit__ab__obd_p1_x0: ")).unwrap();
        for (class, (_, _, (delta, pct, at))) in CLASSES.iter().zip(CHANGES) {
            let want = format!("{class} {:+.1} ps, {pct:+.1} % ({at})", 1e3 * delta);
            assert!(line.contains(&want), "{want} in {line}");
        }
    }
}
