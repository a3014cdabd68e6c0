//! meltcalc command line: characterise, time a netlist, show the scenario table.

use clap::{Parser, Subcommand};
use meltcalc::characterize::{CELLS, Outcome, Setup, Variant, characterize_variant};
use meltcalc::deck::Terminal;
use meltcalc::kit::Kit;
use meltcalc::run::Runner;
use meltcalc::{Result, scenario};
use std::path::PathBuf;
use std::time::Instant;

#[derive(Parser)]
#[command(name = "meltcalc", version, about = "Cell characteriser for sky130 cells with gate-oxide breakdown")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Characterise a cell fresh and under breakdown scenarios; write Liberty, the DC transfer
    /// data and reports.
    Characterize {
        #[command(flatten)]
        job: Job,
    },
    /// DC transfer curves and noise margins only (every variant, timable or not): dc.csv,
    /// dc.md, dc_curves/ and dc_plots/ in the output folder.
    Dc {
        #[command(flatten)]
        job: Job,
    },
    /// Time a gate-level netlist of characterised cells (NLDM, lumped loads, min and max).
    Dcalc {
        #[arg(long = "lib", required = true)]
        libs: Vec<PathBuf>,
        #[arg(long)]
        netlist: PathBuf,
        #[arg(long)]
        top: String,
        /// Input transition at every primary input, ns (set_input_transition).
        #[arg(long, default_value_t = 0.05)]
        input_transition: f64,
        /// Load on every primary output, pF (set_load).
        #[arg(long, default_value_t = 0.005)]
        load: f64,
        /// Hold an input port at a constant, PORT=0 or PORT=1 (set_case_analysis); repeatable.
        #[arg(long = "case")]
        case: Vec<String>,
        /// Start paths only at these input ports (report_checks -from); repeatable.
        #[arg(long = "from")]
        from: Vec<String>,
        /// Report paths only to these output ports (report_checks -to); repeatable.
        #[arg(long = "to")]
        to: Vec<String>,
        /// Print the worst paths only, not the table of every stage.
        #[arg(long)]
        paths_only: bool,
        /// Print only the paths to the N output ports with the latest and the N with the
        /// earliest arrival, one path each (report_checks -path_delay min_max
        /// -group_path_count N -endpoint_path_count 1).
        #[arg(long, value_name = "N")]
        worst: Option<usize>,
        /// Write SDF 3.0 to this file: each arc edge's delay as this run (its mode) timed it, at
        /// the slew its input's arrival carries. A tool reading the file times every cell from its
        /// latest input (earliest for min); where the default mode times a cell from an earlier
        /// input, warning 836 names each pin edge a reader times otherwise, with that arrival.
        #[arg(long)]
        sdf: Option<PathBuf>,
        /// `accurate` (the default, the mode offered for path sign-off): slews over live arcs
        /// only, and where several inputs of a cell switch after one input edge (one free input,
        /// or --from one port with every other input held by --case), the output timed from the
        /// input that switches it; `sta`: as OpenSTA 3.1.0, not offered for path sign-off.
        #[arg(long, value_enum, default_value_t = meltcalc::dcalc::Mode::default())]
        mode: meltcalc::dcalc::Mode,
    },
    /// Print the breakdown scenario table (Table I of "A Model for Gate Oxide Breakdown in CMOS
    /// Inverters", as committed in data/obd_table1.tsv).
    Scenarios,
}

/// What a characterisation or DC job covers, and where it writes.
#[derive(clap::Args)]
struct Job {
    /// Cells to characterise (repeatable), or `all` for the eight.
    #[arg(long = "cell", default_values_t = vec!["sky130_fd_sc_hd__inv_2".to_string()])]
    cells: Vec<String>,
    /// Breakdown levels from Table I (P1..P3, N1..N3); repeatable; `all` for the six,
    /// `none` for fresh only.
    #[arg(long = "level", default_values_t = vec!["P1".to_string()])]
    levels: Vec<String>,
    /// Device that breaks down (MOS instance name in the kit netlist, e.g. X3); repeatable;
    /// `all` for every MOS device. Default: per level, the cell's documented device of the
    /// level's polarity (P1..P3 an NMOS, N1..N3 a PMOS; see the README).
    #[arg(long = "device")]
    devices: Vec<String>,
    /// Second terminal of the breakdown source: gd = the device's output-side channel
    /// terminal (drain), gs = the other one (source).
    #[arg(long, value_enum, default_value_t = TerminalArg::Gd)]
    terminal: TerminalArg,
    /// Output folder for Liberty files and reports.
    #[arg(long, default_value = "out")]
    out: PathBuf,
    /// Work folder: run folders, result cache, pruned model copy.
    #[arg(long, env = "MELTCALC_WORK")]
    work: Option<PathBuf>,
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum TerminalArg {
    Gd,
    Gs,
}

impl TerminalArg {
    fn terminal(self) -> Terminal {
        match self {
            TerminalArg::Gd => Terminal::Drain,
            TerminalArg::Gs => Terminal::Source,
        }
    }
}

fn default_work() -> PathBuf {
    let base = std::env::var_os("XDG_CACHE_HOME")
        .map(PathBuf::from)
        .or_else(|| std::env::var_os("HOME").map(|h| PathBuf::from(h).join(".cache")))
        .unwrap_or_else(std::env::temp_dir);
    base.join("meltcalc")
}

/// Every argument checked before any ngspice run: cells known to the kit, levels in Table I,
/// each device a MOS of every cell, the output folder writable.
fn plan(
    kit: &Kit,
    runner: &Runner,
    cells: &[String],
    levels: &[String],
    devices: &[String],
    terminal: Terminal,
    out: &std::path::Path,
) -> Result<Vec<Plan>> {
    let names: Vec<String> =
        if cells.iter().any(|c| c == "all") { CELLS.iter().map(|c| c.to_string()).collect() } else { cells.to_vec() };
    // `--level none`: fresh cells only; `--level all`: the six of Table I.
    let scenarios: Vec<_> = if levels.iter().any(|l| l.eq_ignore_ascii_case("all")) {
        scenario::table()
    } else {
        levels.iter().filter(|l| *l != "none").map(|l| scenario::by_level(l)).collect::<Result<_>>()?
    };
    std::fs::create_dir_all(out).map_err(|e| meltcalc::err!(902, "--out {}: {e}", out.display()))?;
    let probe = out.join(format!(".meltcalc-write-test-{}", std::process::id()));
    std::fs::write(&probe, b"").map_err(|e| meltcalc::err!(902, "--out {} is not writable: {e}", out.display()))?;
    let _ = std::fs::remove_file(&probe);
    let mut jobs = Vec::new();
    for name in &names {
        let setup = Setup::new(kit, runner, name)?;
        let mut variants = vec![Variant::fresh()];
        for sc in &scenarios {
            let devs = if devices.iter().any(|d| d == "all") {
                setup.mos_devices()
            } else if devices.is_empty() {
                vec![setup.default_device(sc.stress)?]
            } else {
                devices.to_vec()
            };
            for d in devs {
                let v = Variant::damaged(sc.clone(), &d).at(terminal);
                // Builds the damaged netlist: an unknown or non-MOS device fails here, before any run.
                meltcalc::characterize::variant_subckt(&setup, &v)?;
                variants.push(v);
            }
        }
        jobs.push((setup, variants));
    }
    Ok(jobs)
}

/// `PORT=0` / `PORT=1` pairs of --case. Error 903.
fn parse_case(items: &[String]) -> Result<std::collections::BTreeMap<String, bool>> {
    let mut case = std::collections::BTreeMap::new();
    for it in items {
        let v = meltcalc::dcalc::calc::case_item(it)
            .ok_or_else(|| meltcalc::err!(903, "--case {it}: expected PORT=0 or PORT=1"))?;
        if case.insert(v.0.clone(), v.1).is_some_and(|old| old != v.1) {
            return Err(meltcalc::err!(903, "--case {}: given both 0 and 1", v.0));
        }
    }
    Ok(case)
}

/// The job's notes for its reports: the tool, ngspice, the corner and the command line.
fn job_notes(runner: &Runner, job: &Job) -> Vec<String> {
    vec![
        format!(
            "meltcalc {} with {}, corner {}",
            env!("CARGO_PKG_VERSION"),
            runner.ngspice_version(),
            meltcalc::kit::CORNER
        ),
        format!("job: --cell {} --level {}", job.cells.join(" --cell "), job.levels.join(" --level ")),
    ]
}

/// A cell and the variants a job runs of it.
type Plan = (Setup, Vec<Variant>);

/// The checked plan of a job and its runner, progress on.
fn start(job: &Job) -> Result<(Runner, Vec<Plan>)> {
    let kit = Kit::locate()?;
    let runner = Runner::new(&job.work.clone().unwrap_or_else(default_work))?;
    runner.set_progress(true);
    // Which ngspice keys this job's cache look-ups: results of another version are not served.
    eprintln!("meltcalc: {} ({})", runner.ngspice_version(), runner.ngspice_path().display());
    let jobs = plan(&kit, &runner, &job.cells, &job.levels, &job.devices, job.terminal.terminal(), &job.out)?;
    Ok((runner, jobs))
}

/// A damaged variant timable as a cell, for path use (`characterize::in_path`): refused from the
/// netlist when its breakdown source has a terminal on an input pin (`in_path::pin_drawn`),
/// else timed as the middle stage of a path. True when every point lies within the path bound;
/// else its report is written (no Liberty), its row says so, and false.
fn in_path_met(
    runner: &Runner,
    setup: &meltcalc::characterize::Setup,
    v: &meltcalc::characterize::Variant,
    c: &meltcalc::characterize::Characterized,
    driver: &mut Option<meltcalc::characterize::in_path::Driver>,
    out: &std::path::Path,
    row: Option<&mut meltcalc::write::summary::Row>,
) -> Result<bool> {
    use meltcalc::characterize::in_path;
    // A source with a terminal on an input pin: refused from the netlist, no in-path run.
    if let Some(pd) = in_path::pin_drawn(setup, v)? {
        let md = meltcalc::write::variant::write_pin_drawn(out, c, &pd, v, runner.ngspice_version())?;
        eprintln!("meltcalc: {} {}: not timable in a path: {}", setup.base.name, v.describe(), pd.reason());
        println!("{}", md.display());
        if let Some(r) = row {
            r.refuse_pin_drawn(&pd);
        }
        return Ok(false);
    }
    if driver.is_none() {
        *driver = Some(in_path::Driver::new(runner, &setup.kit)?);
    }
    let drv = driver.as_ref().expect("made above");
    let ip = in_path::check(runner, setup, &meltcalc::characterize::benches(setup, v)?, c, drv)?;
    if ip.met() {
        return Ok(true);
    }
    let md = meltcalc::write::variant::write_not_in_path(out, &c.cell().name, &ip, v, runner.ngspice_version())?;
    eprintln!("meltcalc: {} {}: not timable in a path: {}", setup.base.name, v.describe(), ip.describe());
    println!("{}", md.display());
    if let Some(r) = row {
        r.refuse_in_path(&ip);
    }
    Ok(false)
}

fn characterize(job: &Job) -> Result<()> {
    use meltcalc::write::{dc, summary, variant};
    let t0 = Instant::now();
    let (runner, jobs) = start(job)?;
    let out = &job.out;
    let (mut written, mut not_timable, mut rows) = (0, 0, Vec::new());
    // The fresh driver of the in-path check, characterised once, when a damaged variant needs it.
    let mut driver: Option<meltcalc::characterize::in_path::Driver> = None;
    // Per variant: fresh cell, variant, variant cell and DC transfers, for the DC outputs.
    let mut dc_runs = Vec::new();
    for (setup, variants) in &jobs {
        let mut fresh = None;
        for v in variants {
            let what = v.describe();
            eprintln!("meltcalc: {} {what}: {} arc state(s)", setup.base.name, setup.states.len());
            let (before, t) = (runner.cost(), Instant::now());
            let outcome = characterize_variant(&runner, setup, v)?;
            rows.push(summary::Row::new(&setup.base.name, v, &outcome, fresh.as_ref())?);
            let ver = runner.ngspice_version();
            let (cell, transfers) = match outcome {
                Outcome::Timable(c)
                    if v.scenario.is_some()
                        && !in_path_met(&runner, setup, v, &c, &mut driver, out, rows.last_mut())? =>
                {
                    not_timable += 1;
                    let mut c = *c;
                    (c.cell().name.clone(), std::mem::take(&mut c.transfers))
                }
                Outcome::Timable(c) => {
                    let lib = variant::write(out, &c, v, ver)?;
                    println!("{}", lib.display());
                    println!("{}", lib.with_extension("md").display());
                    written += 1;
                    let mut c = *c;
                    let transfers = std::mem::take(&mut c.transfers);
                    let cell = c.cell().name.clone();
                    if v.scenario.is_none() {
                        fresh = Some(c);
                    }
                    (cell, transfers)
                }
                Outcome::NotTimable(n) => {
                    let md = variant::write_not_timable(out, &n, v, ver)?;
                    eprintln!("meltcalc: {} {what}: not timable: {}", setup.base.name, n.reason());
                    println!("{}", md.display());
                    not_timable += 1;
                    (n.cell, n.transfers)
                }
            };
            eprintln!(
                "meltcalc: {} {what}: {}, {:.1} s elapsed",
                setup.base.name,
                runner.cost().since(&before),
                t.elapsed().as_secs_f64()
            );
            dc_runs.push((setup.base.name.clone(), v.clone(), cell, transfers));
        }
    }
    let notes = job_notes(&runner, job);
    summary::write(out, &rows, &notes)?;
    println!("{}", out.join("variants.md").display());
    println!("{}", out.join("variants.csv").display());
    let runs: Vec<dc::DcRun> = dc_runs
        .iter()
        .map(|(cell, v, vc, t)| dc::DcRun { cell, variant: v, variant_cell: vc.clone(), transfers: t })
        .collect();
    for p in dc::write(out, &runs, &notes)? {
        println!("{}", p.display());
    }
    println!(
        "meltcalc: {written} variant(s) written, {not_timable} not timable, of {} cell(s) in {}; {}, {:.1} s elapsed",
        jobs.len(),
        out.display(),
        runner.cost(),
        t0.elapsed().as_secs_f64()
    );
    println!("meltcalc: {}", meltcalc::write::variant::DISCLAIMER);
    Ok(())
}

/// `meltcalc dc`: the DC rounds of every variant, timable or not, and their outputs.
fn dc(job: &Job) -> Result<()> {
    use meltcalc::write::dc;
    let t0 = Instant::now();
    let (runner, jobs) = start(job)?;
    let mut results = Vec::new();
    for (setup, variants) in &jobs {
        for v in variants {
            let what = v.describe();
            eprintln!("meltcalc: {} {what}: DC transfer of {} arc state(s)", setup.base.name, setup.states.len());
            let (before, t) = (runner.cost(), Instant::now());
            let benches = meltcalc::characterize::benches(setup, v)?;
            let cell = benches.first().map(|b| b.cell.name.clone()).unwrap_or_default();
            let transfers = meltcalc::dc::procedure::transfers(&runner, &benches)?;
            eprintln!(
                "meltcalc: {} {what}: {}, {:.1} s elapsed",
                setup.base.name,
                runner.cost().since(&before),
                t.elapsed().as_secs_f64()
            );
            results.push((setup.base.name.clone(), v.clone(), cell, transfers));
        }
    }
    let runs: Vec<dc::DcRun> = results
        .iter()
        .map(|(cell, v, vc, t)| dc::DcRun { cell, variant: v, variant_cell: vc.clone(), transfers: t })
        .collect();
    for p in dc::write(&job.out, &runs, &job_notes(&runner, job))? {
        println!("{}", p.display());
    }
    println!(
        "meltcalc: DC transfer of {} variant(s) of {} cell(s) in {}; {}, {:.1} s elapsed",
        runs.len(),
        jobs.len(),
        job.out.display(),
        runner.cost(),
        t0.elapsed().as_secs_f64()
    );
    println!("meltcalc: {}", meltcalc::write::variant::DISCLAIMER);
    Ok(())
}

fn main() {
    if let Err(e) = run(Cli::parse()) {
        eprintln!("{e}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.cmd {
        Cmd::Characterize { job } => characterize(&job)?,
        Cmd::Dc { job } => dc(&job)?,
        Cmd::Dcalc { libs, netlist, top, input_transition, load, case, from, to, paths_only, worst, sdf, mode } => {
            use meltcalc::dcalc::{Constraints, Dcalc, Report};
            let libs: Vec<_> = libs.iter().map(|p| meltcalc::liberty::read_library_file(p)).collect::<Result<_>>()?;
            let text =
                std::fs::read_to_string(&netlist).map_err(|e| meltcalc::err!(901, "{}: {e}", netlist.display()))?;
            let flat = meltcalc::netlist::flatten(&meltcalc::netlist::parse(&text)?, &top)?;
            let mut cons = Constraints::uniform(&flat, input_transition, load);
            cons.case = parse_case(&case)?;
            let d = Dcalc::with_remedies(&libs, &flat, &cons, mode.remedies())?;
            let starts = from
                .iter()
                .map(|p| {
                    d.graph
                        .net(p)
                        .filter(|&n| d.is_input(n))
                        .ok_or_else(|| meltcalc::err!(904, "--from {p}: not an input port of {top}"))
                })
                .collect::<Result<Vec<_>>>()?;
            if let Some(p) = to.iter().find(|p| !d.graph.outputs.iter().any(|(o, _)| o == *p)) {
                return Err(meltcalc::err!(904, "--to {p}: not an output port of {top}"));
            }
            let mut arr = d.arrivals(&starts);
            if sdf.is_some() {
                // The SDF holds each arc's delay as these arrivals timed it; name every output edge
                // whose arrival a reader of the file (latest input for max, earliest for min) gets
                // otherwise (the accurate mode's causal inputs).
                let differ = meltcalc::dcalc::sdf::differ(&d, &arr);
                arr.warnings.extend(differ.iter().map(|x| x.warning()));
            }
            if mode == meltcalc::dcalc::Mode::Sta {
                eprintln!(
                    "meltcalc-835: note: --mode sta times as OpenSTA 3.1.0 does and is not offered for path sign-off \
                     against transistor level (a cell where several inputs switch is timed from its latest input); \
                     the default mode is accurate"
                );
            }
            for w in d.warnings.iter().chain(&arr.warnings) {
                eprintln!("{w}");
            }
            let what = Report { stages: !paths_only, paths: true, to, worst };
            print!("{}", meltcalc::dcalc::report(&d, &arr, &what));
            if let Some(path) = sdf {
                meltcalc::dcalc::write_sdf(&d, &arr, &path)?;
                eprintln!("meltcalc: wrote {}", path.display());
            }
        }
        Cmd::Scenarios => {
            print!("{}", scenario::to_tsv(&scenario::table()));
            println!("# {}", meltcalc::write::variant::DISCLAIMER);
        }
    }
    Ok(())
}
