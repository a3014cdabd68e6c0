//! Kit access: where sky130A lives and which of its files meltcalc reads.
//! An unknown or missing kit is one error, code 101, that says `nokit`.

pub mod cell;
pub mod models;
pub mod topology;

use crate::err;
use crate::error::Result;
use std::ffi::OsString;
use std::path::{Path, PathBuf};

/// The only process meltcalc knows; anything else is `nokit`.
pub const KNOWN_KIT: &str = "sky130A";
/// Where the kit lies when PDK_ROOT is unset: the kit's place on the machines the project runs on.
pub const DEFAULT_PDK_ROOT: &str = "/opt/pdk";
pub const LIBRARY: &str = "sky130_fd_sc_hd";
/// The corner this first form characterises (kit Liberty name and model section).
pub const CORNER: &str = "tt_025C_1v80";
pub const MODEL_SECTION: &str = "tt";

#[derive(Debug, Clone)]
pub struct Kit {
    /// $PDK_ROOT/$PDK
    pub root: PathBuf,
}

impl Kit {
    /// From $PDK_ROOT and $PDK, each taking its default when unset or empty: the README's
    /// table gives the same two defaults, and `tests/cli.rs` runs the main job without either.
    pub fn locate() -> Result<Kit> {
        Kit::from_vars(std::env::var_os("PDK_ROOT"), std::env::var_os("PDK"), Path::new(DEFAULT_PDK_ROOT))
    }

    /// The kit named by the two variables' values (None: unset), `default_root` standing in for
    /// an unset PDK_ROOT. Where the default is taken and holds no kit, the error says so.
    pub fn from_vars(pdk_root: Option<OsString>, pdk: Option<OsString>, default_root: &Path) -> Result<Kit> {
        let set = |v: Option<OsString>| v.filter(|v| !v.is_empty());
        let pdk = match set(pdk) {
            None => KNOWN_KIT.to_string(),
            Some(v) => v.into_string().map_err(|v| err!(101, "nokit: PDK {v:?} is not a kit name"))?,
        };
        match set(pdk_root) {
            Some(root) => Kit::at(Path::new(&root), &pdk),
            None => Kit::at(default_root, &pdk).map_err(|e| {
                let why = e.msg.trim_start_matches("nokit: ");
                err!(101, "nokit: PDK_ROOT is not set and its default {} holds no kit: {why}", default_root.display())
            }),
        }
    }

    pub fn at(pdk_root: &Path, pdk: &str) -> Result<Kit> {
        if pdk != KNOWN_KIT {
            return Err(err!(101, "nokit: kit '{pdk}' is not supported (only {KNOWN_KIT})"));
        }
        let kit = Kit { root: pdk_root.join(pdk) };
        for f in [kit.cells_spice(), kit.models_lib(), kit.liberty()] {
            if !f.is_file() {
                return Err(err!(101, "nokit: {} is missing", f.display()));
            }
        }
        Ok(kit)
    }

    pub fn cells_spice(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"))
    }
    pub fn models_lib(&self) -> PathBuf {
        self.root.join("libs.tech/combined/sky130.lib.spice")
    }
    /// The kit's shipped Liberty at the project's corner: header, grid and comparison only.
    pub fn liberty(&self) -> PathBuf {
        self.root.join(format!("libs.ref/{LIBRARY}/lib/{LIBRARY}__{CORNER}.lib"))
    }
}
