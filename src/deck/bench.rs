//! A cell on the bench for one arc: fills each template with the cell, its models, the
//! supply and the stimulus.

use super::stimulus::{self, Stimulus, fmt, ns};
use super::{BSOURCE_IV, DC_TRANSFER, Deck, NLDM_TRAN, OUTPUT_IV, PIN_CAP, bench_node, connect, fill};
use crate::error::Result;
use crate::kit::cell::Subckt;
use crate::liberty::model::Thresholds;
use crate::scenario::Scenario;
use std::path::PathBuf;

/// A breakdown source in the cell: its scenario and its (gate, other terminal) subckt nodes.
pub type Breakdown = (Scenario, String, String);

#[derive(Debug, Clone)]
pub struct Bench {
    pub cell: Subckt,
    pub models: PathBuf,
    pub vdd: f64,
    pub temp: f64,
    pub related_pin: String,
    pub pin: String,
    pub th: Thresholds,
    /// The breakdown source in `cell`, if any: scenario and (gate, drain) subckt nodes.
    pub breakdown: Option<Breakdown>,
}

impl Bench {
    fn common(&self) -> Result<Vec<(&'static str, String)>> {
        Ok(vec![
            ("cell", self.cell.name.clone()),
            ("related_pin", self.related_pin.clone()),
            ("pin", self.pin.clone()),
            ("models", self.models.display().to_string()),
            ("temp", fmt(self.temp)),
            ("subckt", self.cell.to_spice()),
            ("vdd", fmt(self.vdd)),
            ("side", "* no side inputs".into()),
            ("conn", connect(&self.cell, &self.related_pin, &self.pin)?),
        ])
    }

    fn v(&self, pct: f64) -> String {
        fmt(self.vdd * pct / 100.0)
    }

    fn timed(&self, st: &Stimulus) -> Vec<(&'static str, String)> {
        let mut v = vec![("slew", fmt(st.slew_ns)), ("load", fmt(st.load_pf))];
        v.extend(stimulus::vars(st));
        v
    }

    pub fn nldm(&self, st: &Stimulus, tag: &str) -> Result<Deck> {
        let th = &self.th;
        let mut vars = self.common()?;
        vars.extend(self.timed(st));
        // FIND at the very last time point can fail; read the settled level just before it.
        vars.push(("t_end", ns(st.tstop - 0.01)));
        vars.extend([
            ("v_in_rise", self.v(th.input_threshold_pct_rise)),
            ("v_in_fall", self.v(th.input_threshold_pct_fall)),
            ("v_out_rise", self.v(th.output_threshold_pct_rise)),
            ("v_out_fall", self.v(th.output_threshold_pct_fall)),
            ("v_lo_rise", self.v(th.slew_lower_threshold_pct_rise)),
            ("v_hi_rise", self.v(th.slew_upper_threshold_pct_rise)),
            ("v_lo_fall", self.v(th.slew_lower_threshold_pct_fall)),
            ("v_hi_fall", self.v(th.slew_upper_threshold_pct_fall)),
        ]);
        fill(&format!("{}.{}.{}.nldm.{tag}", self.cell.name, self.related_pin, self.pin), NLDM_TRAN, &vars)
    }

    /// Current the breakdown source draws out of the input node, as an expression of bench
    /// nodes ("0" for a fresh cell or a source away from the pin).
    fn pin_leak(&self) -> String {
        let Some((sc, g, d)) = &self.breakdown else { return "0".into() };
        let node = |n: &str| bench_node(&self.cell, &self.related_pin, &self.pin, n);
        let e = sc.expr(&format!("V({},{})", node(g), node(d)));
        match (g == &self.related_pin, d == &self.related_pin) {
            (true, false) => e,
            (false, true) => format!("-{e}"),
            _ => "0".into(),
        }
    }

    pub fn pin_cap(&self, st: &Stimulus) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.extend(self.timed(st));
        vars.retain(|(k, _)| *k != "slew");
        vars.push(("leak", self.pin_leak()));
        fill(&format!("{}.{}.pin_cap", self.cell.name, self.related_pin), PIN_CAP, &vars)
    }

    pub fn dc_transfer(&self, vstep: f64) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.extend([("vstep", fmt(vstep)), ("vend", fmt(self.vdd + vstep))]);
        fill(&format!("{}.{}.{}.dc", self.cell.name, self.related_pin, self.pin), DC_TRANSFER, &vars)
    }

    /// Current into the forced output (`i(Vout)`) at each voltage of `at`, input held at `vin`.
    pub fn output_iv(&self, vin: f64, vstep: f64, at: &[f64]) -> Result<Deck> {
        let mut vars = self.common()?;
        vars.extend([
            ("vin", fmt(vin)),
            ("vstep", fmt(vstep)),
            ("vend", fmt(self.vdd + vstep)),
            ("measures", find_lines("i(Vout)", "i_out", at)),
        ]);
        fill(&format!("{}.{}.{}.iv_{}", self.cell.name, self.related_pin, self.pin, fmt(vin)), OUTPUT_IV, &vars)
    }
}

/// `.meas dc <prefix>_<k> FIND <what> AT=<v>` for each voltage.
fn find_lines(what: &str, prefix: &str, at: &[f64]) -> String {
    at.iter().enumerate().map(|(k, v)| format!(".meas dc {prefix}_{k} FIND {what} AT={}\n", fmt(*v))).collect()
}

/// The breakdown source alone, swept over V(g,d); measures `i_<k>` at each of `at`.
pub fn bsource_iv(sc: &Scenario, at: &[f64]) -> Result<Deck> {
    let vmax = at.iter().fold(0.0f64, |a, v| a.max(v.abs()));
    fill(
        &format!("bsource.{}", sc.level),
        BSOURCE_IV,
        &[
            ("level", sc.level.clone()),
            ("bsource", sc.bsource("Bobd", "g", "d")),
            ("vmin", fmt(-vmax)),
            ("vmax", fmt(vmax)),
            ("vstep", "0.01".into()),
            ("measures", find_lines("i(Vd)", "i", at)),
        ],
    )
}
