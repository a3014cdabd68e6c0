//! What the examples that time paths of the eight cells share: the fresh cells' committed
//! sample libraries, their setups and the pruned model copy, from one kit and runner.

use meltcalc::characterize::{CELLS, Setup};
use meltcalc::error::Result;
use meltcalc::kit::Kit;
use meltcalc::kit::cell::Subckt;
use meltcalc::liberty::model::Library;
use meltcalc::run::Runner;
use meltcalc::verify::path::pruned_models;
use std::path::{Path, PathBuf};

/// The eight cells fresh, in `CELLS` order.
pub struct Fresh {
    /// `samples/meltcalc_<cell>__tt_025C_1v80.lib` of each cell.
    pub libs: Vec<Library>,
    pub setups: Vec<Setup>,
    /// Each setup's kit subckt.
    pub subckts: Vec<Subckt>,
    /// The pruned model copy the eight cells need.
    pub models: PathBuf,
}

pub fn fresh(root: &Path, kit: &Kit, runner: &Runner) -> Result<Fresh> {
    let libs = CELLS
        .iter()
        .map(|c| meltcalc::liberty::read_library_file(&root.join(format!("samples/meltcalc_{c}__tt_025C_1v80.lib"))))
        .collect::<Result<Vec<_>>>()?;
    let setups = CELLS.iter().map(|c| Setup::new(kit, runner, c)).collect::<Result<Vec<_>>>()?;
    let subckts: Vec<Subckt> = setups.iter().map(|s| s.base.clone()).collect();
    let models = pruned_models(kit, &subckts.iter().collect::<Vec<_>>(), &runner.models_dir())?;
    Ok(Fresh { libs, setups, subckts, models })
}
