//! The DC transfer outputs of a job: `dc.csv` (one row per cell x variant x arc state: VOL,
//! VOH, VIL, VIH, NML, NMH, largest gain), `dc_curves/<variant cell>.csv` (every curve point),
//! `dc_plots/<cell>__<arc>.svg` (each arc state's curves, fresh against every level) and `dc.md`
//! (the table and the plots). Each file is written to a temporary name and renamed, so a job
//! that fails leaves no file half written.

use crate::characterize::Variant;
use crate::dc::Transfer;
use crate::err;
use crate::error::Result;
use crate::run::write_whole;
use crate::write::plot::{Marker, Plot, Series, svg};
use crate::write::summary::{csv_field, short};
use crate::write::variant::DISCLAIMER;
use std::path::{Path, PathBuf};

/// One variant's transfers: the fresh cell's name, the variant, and the variant's cell name.
#[derive(Debug, Clone)]
pub struct DcRun<'a> {
    pub cell: &'a str,
    pub variant: &'a Variant,
    pub variant_cell: String,
    pub transfers: &'a [Transfer],
}

impl DcRun<'_> {
    /// "fresh", or the level and device ("P1 on X0", "N2 on X1 gate-source").
    pub fn label(&self) -> String {
        self.variant.describe()
    }
}

fn opt(x: Option<f64>, digits: usize) -> String {
    x.map(|v| format!("{v:.digits$}")).unwrap_or_default()
}

/// What a curve without a VIL or VIH says instead: "no unity-gain point (max gain 0.812)".
pub fn unity_note(t: &Transfer) -> String {
    match (t.vil, t.vih) {
        (Some(_), Some(_)) => String::new(),
        (None, None) => format!("no unity-gain point (max gain {:.3})", t.max_gain),
        (None, Some(_)) => "no rising unity-gain point (VIL)".into(),
        (Some(_), None) => "no falling unity-gain point (VIH)".into(),
    }
}

pub const CSV_HEADER: &str = "cell,level,device,terminal,variant_cell,related_pin,pin,when,sense,vol_v,voh_v,vil_v,\
                              vih_v,nml_v,nmh_v,max_gain,hysteresis_v,curve_points,max_step_v,note";

/// `dc.csv`: one row per cell x variant x arc state. Voltages to 0.1 uV, the largest gain to
/// 1e-7 V/V.
pub fn csv(runs: &[DcRun]) -> String {
    let mut r = format!("{CSV_HEADER}\n");
    for run in runs {
        let (level, terminal) = match &run.variant.scenario {
            None => ("fresh".to_string(), String::new()),
            Some(s) => (s.level.clone(), run.variant.terminal.tag().to_string()),
        };
        for t in run.transfers {
            let s = &t.state;
            let head = [run.cell, &level, &run.variant.device, &terminal, &run.variant_cell, &s.related_pin, &s.pin]
                .map(csv_field)
                .join(",");
            r += &format!(
                "{head},{},{},{:.7},{:.7},{},{},{},{},{:.7},{:.7},{},{:.7},{}\n",
                csv_field(&s.when().unwrap_or_default()),
                s.sense.liberty(),
                t.vol,
                t.voh,
                opt(t.vil, 7),
                opt(t.vih, 7),
                opt(t.nml, 7),
                opt(t.nmh, 7),
                t.max_gain,
                t.hysteresis,
                t.curve.len(),
                t.max_step,
                csv_field(&unity_note(t)),
            );
        }
    }
    r
}

/// `dc_curves/<variant cell>.csv`: every point of every state's curve, the output to 0.1 uV, the
/// input to 1 pV (the finer sweeps' steps reach 0.1 uV where the gain is in the hundreds, so a
/// slope read from the file wants more digits of input than of output).
pub fn curves_csv(transfers: &[Transfer]) -> String {
    let mut r = String::from("related_pin,pin,when,vin_v,vout_v\n");
    for t in transfers {
        let head = format!(
            "{},{},{}",
            csv_field(&t.state.related_pin),
            csv_field(&t.state.pin),
            csv_field(&t.state.when().unwrap_or_default())
        );
        for (x, y) in &t.curve {
            r += &format!("{head},{x:.12},{y:.7}\n");
        }
    }
    r
}

/// One plot per fresh cell and arc state: that state's curve in every run of the cell, fresh
/// first as the runs come, VIL and VIH marked. Returns (file name, plot).
pub fn plots(runs: &[DcRun]) -> Vec<(String, Plot)> {
    let mut out: Vec<(String, Plot)> = Vec::new();
    for run in runs {
        for t in run.transfers {
            let name = format!("{}__{}.svg", short(run.cell), t.state.tag());
            let k = match out.iter().position(|(n, _)| *n == name) {
                Some(k) => k,
                None => {
                    out.push((name, empty_plot(run.cell, t)));
                    out.len() - 1
                }
            };
            let p = &mut out[k].1;
            let series = p.series.len();
            let label = run.label();
            for (what, x) in [("VIL", t.vil), ("VIH", t.vih)] {
                if let Some((x, y)) = x.and_then(|x| t.at(x).map(|y| (x, y))) {
                    // the first curve's points are labelled; the others' cluster near them, and their
                    // values are in the table
                    let label = if series == 0 { format!("{what} {x:.3}") } else { String::new() };
                    p.markers.push(Marker { x, y, label, series });
                }
            }
            // past the palette's eight colours, dashes tell the curves apart
            p.series.push(Series { label, points: t.curve.clone(), dashed: series >= 8 });
        }
    }
    out
}

fn empty_plot(cell: &str, t: &Transfer) -> Plot {
    let s = &t.state;
    Plot {
        title: format!("{}: DC transfer {} ({})", short(cell), s.arc(), s.sense.liberty()),
        x_label: format!("V({}) (V)", s.related_pin),
        y_label: format!("V({}) (V)", s.pin),
        x_range: Some((0.0, t.vdd)),
        y_range: Some((0.0, t.vdd)),
        series: Vec::new(),
        markers: Vec::new(),
        width: 720,
        height: 540,
        footnote: Some(DISCLAIMER.into()),
    }
}

/// One row of the summary: a cell and variant over its arc states (the highest VOL, the lowest
/// VOH, the lowest margins, each with its arc; how many curves have no unity-gain point).
pub fn summary_row(run: &DcRun) -> String {
    let ts = run.transfers;
    let pick = |key: &dyn Fn(&Transfer) -> Option<f64>, high: bool| {
        ts.iter()
            .filter_map(|t| key(t).map(|v| (v, t)))
            .reduce(|a, b| if (b.0 > a.0) == high && b.0 != a.0 { b } else { a })
            .map_or("-".to_string(), |(v, t)| format!("{v:.4} ({})", t.state.arc()))
    };
    format!(
        "| {} | {} | {} | {} | {} | {} | {} | {} |",
        short(run.cell),
        run.label(),
        ts.len(),
        pick(&|t| Some(t.vol), true),
        pick(&|t| Some(t.voh), false),
        pick(&|t| t.nml, false),
        pick(&|t| t.nmh, false),
        ts.iter().filter(|t| t.vil.is_none() || t.vih.is_none()).count(),
    )
}

/// The summary table: one row per cell and variant.
pub fn summary(runs: &[DcRun]) -> String {
    let mut r = String::from(
        "| cell | variant | arc states | highest VOL (V) | lowest VOH (V) | lowest NML (V) | lowest NMH (V) | \
         curves without unity gain |\n|---|---|---|---|---|---|---|---|\n",
    );
    for run in runs {
        r += &summary_row(run);
        r.push('\n');
    }
    r
}

/// `dc.md`: the notes, the table, and a link to each plot (relative to the report).
pub fn markdown(runs: &[DcRun], plot_files: &[String], notes: &[String]) -> String {
    let mut r = String::from("# DC transfer and noise margins\n\n");
    r += &format!("{DISCLAIMER}\n\n");
    for n in notes {
        r += &format!("- {n}\n");
    }
    r += "\nPer arc state (side inputs at the state's levels): VOL and VOH are the output with the input at \
          the rail that drives it low and high; VIL and VIH the inputs where the gain \
          sign(sense) x dVout/dVin crosses 1 (VIL the lowest rising crossing, VIH the highest falling one), \
          found by multisection on the small-signal gain to 1 uV; NML = VIL - VOL, NMH = VOH - VIH. The curve \
          is swept up and down (they agree within 1 mV at every point) in 1 mV steps, finer where the output \
          moves more than 5 mV between points.\n\n";
    r += "## Per cell and variant\n\n";
    r += &summary(runs);
    r += "\n## Per arc state\n\n";
    r += "| cell | variant | arc | sense | VOL (V) | VOH (V) | VIL (V) | VIH (V) | NML (V) | NMH (V) | max gain |\n";
    r += "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for run in runs {
        for t in run.transfers {
            let note = unity_note(t);
            r += &format!(
                "| {} | {} | {} | {} | {:.4} | {:.4} | {} | {} | {} | {} | {:.2}{} |\n",
                short(run.cell),
                run.label(),
                t.state.arc(),
                t.state.sense.liberty(),
                t.vol,
                t.voh,
                opt(t.vil, 4),
                opt(t.vih, 4),
                opt(t.nml, 4),
                opt(t.nmh, 4),
                t.max_gain,
                if note.is_empty() { String::new() } else { format!(" ({note})") },
            );
        }
    }
    if !plot_files.is_empty() {
        r += "\n## Plots\n\n";
        for f in plot_files {
            r += &format!("![{f}]({f})\n\n");
        }
    }
    r
}

/// Write `text` to `path` whole (`run::write_whole`), its folder made first.
fn put(path: &Path, text: &str) -> Result<()> {
    let dir = path.parent().unwrap_or(Path::new("."));
    std::fs::create_dir_all(dir).map_err(|e| err!(604, "{}: {e}", dir.display()))?;
    write_whole(path, text).map_err(|e| err!(604, "{}: {e}", path.display()))
}

/// Every DC output of a job under `out`; returns the paths written, report first. Everything is
/// built before the first file is written.
pub fn write(out: &Path, runs: &[DcRun], notes: &[String]) -> Result<Vec<PathBuf>> {
    let mut files: Vec<(PathBuf, String)> = Vec::new();
    let mut plot_names = Vec::new();
    for (name, p) in plots(runs) {
        let rel = format!("dc_plots/{name}");
        files.push((out.join(&rel), svg(&p)?));
        plot_names.push(rel);
    }
    for run in runs {
        files.push((out.join(format!("dc_curves/{}.csv", run.variant_cell)), curves_csv(run.transfers)));
    }
    files.push((out.join("dc.csv"), csv(runs)));
    files.insert(0, (out.join("dc.md"), markdown(runs, &plot_names, notes)));
    for (p, text) in &files {
        put(p, text)?;
    }
    Ok(files.into_iter().map(|(p, _)| p).collect())
}
