//! meltcalc command line: characterise, time a netlist, show the scenario table.

use clap::{Parser, Subcommand};
use meltcalc::characterize::{Setup, Variant, characterize};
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
    /// Characterise a cell fresh and under breakdown scenarios; write Liberty and reports.
    Characterize {
        #[arg(long, default_value = "sky130_fd_sc_hd__inv_2")]
        cell: String,
        /// Breakdown levels from Table I (P1..P3, N1..N3); repeatable.
        #[arg(long = "level", default_values_t = vec!["P1".to_string()])]
        levels: Vec<String>,
        /// Device that breaks down (instance name in the kit netlist).
        #[arg(long, default_value = "X0")]
        device: String,
        /// Output folder for Liberty files and reports.
        #[arg(long, default_value = "out")]
        out: PathBuf,
        /// Work folder: run folders, result cache, pruned model copy.
        #[arg(long, env = "MELTCALC_WORK")]
        work: Option<PathBuf>,
    },
    /// Time a gate-level netlist of characterised cells (NLDM, lumped loads).
    Dcalc {
        #[arg(long = "lib", required = true)]
        libs: Vec<PathBuf>,
        #[arg(long)]
        netlist: PathBuf,
        #[arg(long)]
        top: String,
        /// Input transition at every primary input, ns.
        #[arg(long, default_value_t = 0.05)]
        input_transition: f64,
        /// Load on every primary output, pF.
        #[arg(long, default_value_t = 0.005)]
        load: f64,
    },
    /// Print the breakdown scenario table (Table I of seed 000).
    Scenarios,
}

fn default_work() -> PathBuf {
    let base = std::env::var_os("XDG_CACHE_HOME")
        .map(PathBuf::from)
        .or_else(|| std::env::var_os("HOME").map(|h| PathBuf::from(h).join(".cache")))
        .unwrap_or_else(std::env::temp_dir);
    base.join("meltcalc")
}

fn main() {
    if let Err(e) = run(Cli::parse()) {
        eprintln!("{e}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.cmd {
        Cmd::Characterize { cell, levels, device, out, work } => {
            let t0 = Instant::now();
            let kit = Kit::locate()?;
            let runner = Runner::new(&work.unwrap_or_else(default_work))?;
            let setup = Setup::new(&kit, &runner, &cell)?;
            let mut variants = vec![Variant::fresh()];
            for l in &levels {
                variants.push(Variant::damaged(scenario::by_level(l)?, &device));
            }
            for v in &variants {
                let c = characterize(&runner, &setup, v)?;
                let lib = meltcalc::write::variant::write(&out, &c, v, runner.ngspice_version())?;
                println!("{}", lib.display());
                println!("{}", lib.with_extension("md").display());
            }
            println!(
                "meltcalc: {} variant(s) of {cell} in {}; {} ngspice run(s), {:.1} s",
                variants.len(),
                out.display(),
                runner.invocations(),
                t0.elapsed().as_secs_f64()
            );
            println!("meltcalc: {}", meltcalc::write::variant::DISCLAIMER);
        }
        Cmd::Dcalc { libs, netlist, top, input_transition, load } => {
            let libs: Vec<_> = libs.iter().map(|p| meltcalc::liberty::read_library_file(p)).collect::<Result<_>>()?;
            let text =
                std::fs::read_to_string(&netlist).map_err(|e| meltcalc::err!(901, "{}: {e}", netlist.display()))?;
            let nl = meltcalc::dcalc::parse(&text)?;
            let cons = meltcalc::dcalc::Constraints::uniform(&nl, &top, input_transition, load)?;
            let t = meltcalc::dcalc::calc(&libs, &nl, &top, &cons)?;
            print!("{}", meltcalc::dcalc::report(&t));
        }
        Cmd::Scenarios => {
            print!("{}", scenario::to_tsv(&scenario::table()));
            println!("# {}", meltcalc::write::variant::DISCLAIMER);
        }
    }
    Ok(())
}
