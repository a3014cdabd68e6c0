//! Kit access: where sky130A lives and which of its files meltcalc reads.
//! An unknown or missing kit is one error, code 101, that says `nokit`.

pub mod cell;
pub mod models;
pub mod topology;

use crate::err;
use crate::error::Result;
use std::path::{Path, PathBuf};

/// The only process meltcalc knows; anything else is `nokit`.
pub const KNOWN_KIT: &str = "sky130A";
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
    /// From $PDK_ROOT and $PDK (PDK defaults to sky130A when unset).
    pub fn locate() -> Result<Kit> {
        let root = std::env::var("PDK_ROOT")
            .map_err(|_| err!(101, "nokit: PDK_ROOT is not set; meltcalc needs {KNOWN_KIT}"))?;
        let pdk = std::env::var("PDK").unwrap_or_else(|_| KNOWN_KIT.to_string());
        Kit::at(Path::new(&root), &pdk)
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
