//! Every tolerance of the sign-off checks, in one place, each with its reason.
//!
//! A bound allows |measured - reference| <= max(rel * |reference|, abs) over the parts it sets.
//! Every check builds its figure through [`Bound::figure`] (one comparison) or
//! [`Bound::median_figure`] (the median over many), so tests/gates.rs, which walks [`ALL`],
//! tests the very arithmetic each check uses: a value just past each limit fails, one just
//! inside passes. Non-finite values never pass.
//!
//! A limit is the specification's or the project's own. `spec` names the id in
//! ../shared/spec/items.tsv whose figure governs the class (e.g. "P5"); None marks the
//! project's own limit (tighter than the specification's, or one it does not state), and `why`
//! gives its measured reason.
//!
//! Project rule: no bound is widened to pass. A wider bound needs a measured reason, is one
//! figure for a class of arcs, is at most twice the specification's, and is written here:
//! `wider` holds the measured numbers. tests/bounds_pinned.rs holds every value a second time,
//! and the specification's figures in the words of items.tsv: a value changed here alone, or
//! wider than the specification without a measured reason, or more than twice it, fails there.

use super::figure::Figure;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bound {
    /// Lower-case name of the constant (`UNSEEN` -> "unseen"); tests/gates.rs relies on it.
    pub name: &'static str,
    /// Allowed |error| as a fraction of |reference|.
    pub rel: Option<f64>,
    /// Allowed |error| in `unit`.
    pub abs: Option<f64>,
    /// Unit of the compared values (and of `abs`).
    pub unit: &'static str,
    /// The id in ../shared/spec/items.tsv (e.g. "P5") whose figure governs this class of
    /// comparison; None where the specification states no figure for it: the project's own
    /// limit, whose measured reason `why` gives.
    pub spec: Option<&'static str>,
    /// Where the bound is wider than its specification figure: the measured numbers that make
    /// it so. None when it is not wider.
    pub wider: Option<&'static str>,
    /// Where the figure comes from and why it is this wide.
    pub why: &'static str,
}

/// The specification's (P3): fresh cells against the kit's shipped tt tables, median |error| per class.
pub const KIT_MEDIAN: Bound = Bound {
    name: "kit_median",
    rel: Some(0.25),
    abs: None,
    unit: "ns",
    spec: Some("P3"),
    wider: None,
    why: "the specification's (P3) bound on the median |error| against the kit's shipped tt tables, per class, on the \
          kit's grid",
};

/// The specification's (P5): off-grid points, table interpolation against a direct ngspice run.
pub const UNSEEN: Bound = Bound {
    name: "unseen",
    rel: Some(0.05),
    abs: Some(0.002),
    unit: "ns",
    spec: Some("P5"),
    wider: None,
    why: "the specification's (P5) bound for unseen points: max(5 %, 2 ps) between interpolation of the written \
          tables and ngspice",
};

/// Written pin capacitance against a second method (`reference::cap`, small-signal AC).
pub const PIN_CAP: Bound = Bound {
    name: "pin_cap",
    rel: Some(0.05),
    abs: None,
    unit: "pF",
    spec: None,
    wider: None,
    why: "the project's own limit: written pin capacitance (transient charge per edge) against a second method that \
          shares only the kit netlist (AC over the input's bias) must agree within 5 % (measured: within 1.5 %, fa_1 \
          CIN; the method's own integration error is at most 0.021 %)",
};

/// Predicted (fresh I-V and Table I) against measured DC levels of a damaged cell.
pub const DC_LEVEL: Bound = Bound {
    name: "dc_level",
    rel: None,
    abs: Some(0.002),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "predicted vs measured DC levels (VOL/VOH): the sweep steps 1 mV and the I-V is sampled every 2 mV",
};

/// The B-source current against I = K*V^p from the table.
pub const BSOURCE: Bound = Bound {
    name: "bsource",
    rel: Some(1e-5),
    abs: None,
    unit: "A",
    spec: None,
    wider: None,
    why: "the project's own limit: the B-source current against I = K*V^p from Table I (P10 states no figure): \
          ngspice prints 7 digits",
};

/// The written timing_sense against the simulated direction of the output (one-sided form).
pub const SENSE: Bound = Bound {
    name: "sense",
    rel: None,
    abs: Some(0.001),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "written timing_sense against the simulated direction: with the side inputs in the state, sign(sense) * \
          (V(out) with the input at VDD - V(out) with it at 0 V) must lie above 0 V; it may lie past by 1 mV at most, \
          the DC sweep's step. A partial-swing variant is judged like a full-swing one (nand3_1 P1 on X2 swings 1.597 \
          V); a wrong sense lies past by the whole swing",
};

/// The project's own: the delay calculator against OpenSTA reading the same Liberty with the same constants.
pub const DCALC_VS_STA: Bound = Bound {
    name: "dcalc_vs_sta",
    rel: Some(0.001),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (P1 states no figure): every primary-output arrival and slew, rise and fall, max \
          and min, of the delay calculator against OpenSTA reading the same Liberty with the same constants, within \
          0.1 %: the same lookup, where OpenSTA's f32 arithmetic is 1e-7 (measured: 1.55e-7 relative at worst, \
          0.000155 of this bound, alu8's y[3] fall max, over the committed and the synthesized cases)",
};

/// The specification's (P2): OpenSTA and the delay calculator against transistor-level ngspice of the whole path.
pub const PATH_VS_SPICE: Bound = Bound {
    name: "path_vs_spice",
    rel: Some(0.10),
    abs: None,
    unit: "ns",
    spec: Some("P2"),
    wider: None,
    why: "the specification's (P2) bound: path arrival of the delay calculator (and OpenSTA) against ngspice of the \
          whole transistor-level netlist, every committed case and input edge, within 10 % per path",
};

/// Table values read back through OpenSTA against the written ones.
pub const STA_READBACK_TABLE: Bound = Bound {
    name: "sta_readback_table",
    rel: Some(1e-6),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit: OpenSTA holds tables, SDF delays and arrivals in single precision (f32 epsilon \
          1.2e-7): delays and slews read back through OpenSTA equal the written values to 1e-6, and so do its \
          arrivals after read_sdf of the calculator's SDF (measured: 1.2e-7 at worst); so `meltcalc dcalc --sdf` \
          names a pin edge whose arrival a reader of the file gets otherwise (warning 836) only where the two differ \
          by more than this",
};

/// Pin capacitances read back through OpenSTA against the written ones.
pub const STA_READBACK_CAP: Bound = Bound {
    name: "sta_readback_cap",
    rel: Some(1e-6),
    abs: None,
    unit: "pF",
    spec: None,
    wider: None,
    why: "the project's own limit: OpenSTA holds capacitances in single precision (f32 epsilon 1.2e-7): pin caps read \
          back through OpenSTA equal the written values to 1e-6",
};

/// The project's own: the transient max step against a 0.1 ps step.
pub const STEP: Bound = Bound {
    name: "step",
    rel: Some(0.002),
    abs: Some(0.0001),
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (the specification states no figure for the step): every measure with the \
          transient max step agrees with a 0.1 ps-step run within 0.1 ps or 0.2 %, whichever is larger \
          (relative to the 0.1 ps-step value), far inside P5's max(5 %, 2 ps) (measured: 0.06 ps at worst, 0.6 \
          of this bound, nor2_4 cell_fall at 1.5 ns, 0.0005 pF, over the grid's corners and middle on the first \
          state of every output pin of the eight cells and of inv_2 P1)",
};

/// A transient output extreme against an output threshold, on the side the DC classification
/// of partial swing gives.
pub const SWING_SIDE: Bound = Bound {
    name: "swing_side",
    rel: None,
    abs: Some(0.001),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "partial-swing classification against a direct transient at the grid's slowest point: the lowest (highest) \
          output after the edge that drives it low (high) lies on the side of each output threshold that the DC \
          levels give, not crossing a threshold the state misses and crossing every other; it may lie past by 1 mV at \
          most, the DC sweep's step (ngspice's reltol 1e-3 is 0.36 mV at the 20 % threshold). Measured on the CI \
          sample: every extreme equals its DC level within 0.05 mV, and the nearest lies 8.6 mV from its threshold \
          (nand3_1 P1 on X3, VOL 0.3686 V against 0.36 V)",
};

/// A number report_checks printed against OpenSTA's own value of it (sta_ports' parser: each
/// path's printed arrival against the vertex arrival).
pub const STA_REPORT: Bound = Bound {
    name: "sta_report",
    rel: Some(1.2e-7),
    abs: Some(1e-8),
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit: report_checks converts OpenSTA's f32 seconds to f32 ns (half an f32 ulp, 6e-8 \
          relative) and prints 8 decimals (5e-9 ns), so a printed value lies within 6e-8 |v| + 5e-9 ns of OpenSTA's \
          own, which max(1.2e-7 |v|, 1e-8 ns) covers at every v",
};

/// Rows of a report_checks path against each other and against the values they repeat: an
/// arrival against the previous arrival plus the printed delay, a printed slew or load.
pub const STA_REPORT_ROWS: Bound = Bound {
    name: "sta_report_rows",
    rel: None,
    abs: Some(3e-7),
    unit: "ns or pF",
    spec: None,
    wider: None,
    why: "the project's own limit: up to three printed numbers of at most ~1 ns or pF, each within 1.2e-7 |v| + 1e-8 \
          of OpenSTA's f32 value (sta_report), sum or compare to within 3e-7",
};

/// OpenSTA's f32 table lookups, delays and arrivals against meltcalc's f64 lookups of the same
/// Liberty at the same (8-decimal) inputs.
pub const STA_LOOKUP: Bound = Bound {
    name: "sta_lookup",
    rel: None,
    abs: Some(1e-7),
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit: OpenSTA interpolates in f32 (epsilon 1.2e-7, values under 1 ns), meltcalc in f64 \
          on the same tables; a different rule (another group, slew or load) moves a value by far more \
          (tests/sta_ports.rs asks each rule's telling difference to exceed 100 times this)",
};

/// OpenSTA reading the test libraries written for the tests (tests/cases/test_*.lib) against
/// values worked out in the test from their tables.
pub const STA_WORKED: Bound = Bound {
    name: "sta_worked",
    rel: None,
    abs: Some(2e-7),
    unit: "ns or pF",
    spec: None,
    wider: None,
    why: "the project's own limit: OpenSTA holds library values in f32 and its reports print 8 decimals; values under \
          ~1 ns or pF worked out in f64 in the test agree to 2e-7",
};

/// A written library read by OpenSTA (get_property of a pin's capacitance and a cell's area)
/// against the written value.
pub const STA_PROPERTY: Bound = Bound {
    name: "sta_property",
    rel: None,
    abs: Some(5e-7),
    unit: "pF or area",
    spec: None,
    wider: None,
    why: "the project's own limit: get_property prints OpenSTA's f32 value with its own few decimals; a small \
          capacitance (~0.002 pF) and an area (~3.75) agree with the written value to 5e-7",
};

/// A plausibility window on inv_2's P1 VOL rise: 0.05..0.25 V, i.e. 0.15 V +- 0.10 V.
pub const VOL_RISE_P1: Bound = Bound {
    name: "vol_rise_p1",
    rel: None,
    abs: Some(0.10),
    unit: "V",
    spec: None,
    wider: None,
    why: "the project's own limit (not a playback of a noise curve; the specification states no figure for it): a \
          window 0.05..0.25 V (centre 0.15 V) around the VOL rise that the P1 level of Table I of \"A Model for Gate \
          Oxide Breakdown in CMOS Inverters\" gives inv_2 (measured rise 0.122 V), so a source that does nearly \
          nothing or far too much is told at once; the figure itself is dc_level's, against the prediction",
};

/// The breakdown current within 1 nV of 0 V: I(V) is continuous through 0.
pub const BSOURCE_ZERO: Bound = Bound {
    name: "bsource_zero",
    rel: None,
    abs: Some(1e-12),
    unit: "A",
    spec: None,
    wider: None,
    why: "the project's own limit: at +-1 nV the largest term of any level is the linear 2.8e-5 A/V of Table I's \
          P3 level, 2.8e-14 A; a current that does not vanish at 0 V (p read as 0, an offset) is at least the \
          smallest K, 1.2e-6 A",
};

/// f64 arithmetic worked out in a test against the code's (table lookups, arrivals, parsed
/// measures, area sums).
pub const ARITH: Bound = Bound {
    name: "arith",
    rel: None,
    abs: Some(1e-12),
    unit: "(the values' unit)",
    spec: None,
    wider: None,
    why: "the project's own limit: the same f64 arithmetic worked out in the test and done by the code on values \
          under ~10 differs by rounding only (f64 epsilon 2.2e-16, a few operations), far below 1e-12",
};

/// The second pin-cap method's integral: where a pair of 5 mV bias steps changes the charge by
/// more than this, it is sampled again every 0.1 mV (`reference::cap::refine`).
pub const CAP_REFINE: Bound = Bound {
    name: "cap_refine",
    rel: Some(1e-4),
    abs: None,
    unit: "pF·V",
    spec: None,
    wider: None,
    why: "the project's own limit: the second pin-cap method's charge integral, C(V) over the input's bias; a pair of \
          bias steps whose trapezoid with and without its middle point differs by more than 1e-4 of the state's \
          charge is sampled again, finer. 1e-4 keeps the integration error (every other point against all, measured \
          at most 0.021 %, o2bb2ai_1 A1_N) far inside the 5 % the method checks (PIN_CAP)",
};

/// The runner's CPU seconds (each ngspice child's rusage from wait4, summed) against the
/// kernel's count of this process's reaped children (getrusage RUSAGE_CHILDREN).
pub const CPU_ROUNDING: Bound = Bound {
    name: "cpu_rounding",
    rel: None,
    abs: Some(2e-6),
    unit: "s per run",
    spec: None,
    wider: None,
    why: "the project's own limit: wait4 gives each child's user and system time truncated to whole microseconds (up \
          to 2 us lost per run), and the kernel's count is truncated once at each of its two readings (one run's \
          worth more); measured 0 to 3 us in all",
};

/// The specification's (P6): DC curves played back in ngspice at points between the sweep's, the
/// levels at the rails.
pub const DC_PLAYBACK: Bound = Bound {
    name: "dc_playback",
    rel: None,
    abs: Some(0.015),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "the specification's (P6) bound for DC margins played back in ngspice: the written curve interpolated at \
          points between the sweep's, VOL and VOH at the rails, and the margins, against a direct .op of the \
          transistor netlist (`verify::reference::dc`), within 15 mV; VIL and VIH within 15 mV of where the slope of \
          two .op runs 5 mV either side of them reaches unity",
};

/// Adjacent points of a written DC curve: where the output moves more, the sweep is refined.
pub const DC_REFINE: Bound = Bound {
    name: "dc_refine",
    rel: None,
    abs: Some(0.005),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "a written DC curve is a polyline: where the output moves more than 5 mV between two points the interval is \
          swept again in finer steps (`dc::procedure::refine`), so linear interpolation of a monotone stretch lies \
          within 5 mV of the circuit, a third of P6's 15 mV (a multi-stage cell's gain reaches 500-600: xor2_1 and \
          fa_1 move 0.5 V within one 1 mV step of the first sweep)",
};

/// The DC transfer swept up against the same swept down.
pub const DC_HYSTERESIS: Bound = Bound {
    name: "dc_hysteresis",
    rel: None,
    abs: Some(0.001),
    unit: "V",
    spec: None,
    wider: None,
    why: "the project's own limit: the DC curve swept up and swept down agrees within 1 mV at every point, else the \
          cell has a second operating point (hysteresis) and no single curve stands for it; measured at most 1.5e-5 V \
          over the full job's 357 curves (a21oi_2 N1 on X1), 5e-6 V on the CI sample",
};

/// The written DC files read back: a voltage column against the value measured, and a figure
/// recomputed from the curve file's printed points against the column that states it.
pub const DC_DIGITS: Bound = Bound {
    name: "dc_digits",
    rel: None,
    abs: Some(2e-7),
    unit: "V",
    spec: None,
    wider: None,
    why: "the project's own limit, the files' printed precision: `dc.csv` prints every voltage to 7 decimals and \
          `dc_curves/` the outputs to 7 and the inputs to 12, so a column read back differs from the value measured \
          by at most 0.05 uV, and a step recomputed from two printed points (or a step's output change against \
          the largest gain times its input change) from the column by at most three roundings, 0.15 uV; a column \
          under another's heading, in mV for V or with its sign flipped lies past it by its own size",
};

/// The largest gain written in `dc.csv` against the value measured.
pub const DC_GAIN_DIGITS: Bound = Bound {
    name: "dc_gain_digits",
    rel: None,
    abs: Some(2e-7),
    unit: "V/V",
    spec: None,
    wider: None,
    why: "the project's own limit, the file's printed precision: `dc.csv` prints the largest gain to 7 decimals, so \
          read back it differs from the value measured by at most 5e-8 V/V",
};

/// A DC level or margin on the side physics requires.
pub const DC_SIDE: Bound = Bound {
    name: "dc_side",
    rel: None,
    abs: Some(1e-6),
    unit: "V",
    spec: Some("P6"),
    wider: None,
    why: "one-sided: a positive stress on an NMOS raises VOL above the fresh cell's, a negative stress on a PMOS \
          lowers VOH below it, a fresh cell's NML and NMH lie above 0 V; the value may lie past its limit by 1 uV at \
          most, the resolution of ngspice's printed voltages (7 digits)",
};

/// Which way the gain crosses unity at a written VIL (rising) or VIH (falling), from the
/// reference's .op runs 15 mV either side.
pub const UNITY_SIDE: Bound = Bound {
    name: "unity_side",
    rel: None,
    abs: Some(0.001),
    unit: "V/V",
    spec: None,
    wider: None,
    why: "the project's own limit (a direction, not a voltage): the reference's slope 15 mV above a written VIL minus \
          the slope 15 mV below must lie above 0 (the gain rises through 1 at VIL), and below 0 at VIH; it may lie \
          past by 0.001 V/V, ten times the resolution of a slope from two .op voltages 10 mV apart printed to 1 uV \
          (1e-4 V/V)",
};

/// The attribution of a synthesized path's stage errors: what the parts leave unexplained.
pub const ATTRIBUTION_REST: Bound = Bound {
    name: "attribution_rest",
    rel: None,
    abs: Some(0.01),
    unit: "of the path delay",
    spec: None,
    wider: None,
    why: "the project's own limit (P2 states no figure for the parts of a path's error): per stage, the calculator's \
          delay minus ngspice's, less the parts (table, input slew, load, multiple input switching) found by \
          re-simulating the stage alone, must be within 1 % of the path's ngspice delay; the figure is that rest over \
          the path delay (measured: every stage of the six synthesized paths in the `sta` mode within 1 % but one, \
          nand3_1 `_092_` on magcmp8's b[7] rise path at 1.30 %, 6.1 ps of 0.4655 ns, listed as not met)",
};

/// A path net's slew from the calculator's accurate mode against ngspice of the whole netlist.
pub const PATH_SLEW: Bound = Bound {
    name: "path_slew",
    rel: Some(0.20),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (the specification states no figure for slews): a net's slew on a synthesized path, \
          the accurate mode against ngspice, at every net of the six paths (and the planted fault's at the net where \
          keeping the dead arcs' slews moves it most); 20 %: a table's slew is made with a linear input ramp, a \
          path's inputs are not ramps (measured: every net within 16.7 % of ngspice's but one, alu8 rise `_069_` at \
          +61.6 %, the output of a stage timed from its causal input, listed in UNMET.md)",
};

/// The compact transistor-level deck of a synthesized path against the whole netlist's.
pub const COMPACT_VS_WHOLE: Bound = Bound {
    name: "compact_vs_whole",
    rel: Some(0.005),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit: a path's arrival from the deck holding only the instances that drive or load a \
          switching net, against the deck of the whole netlist, within 0.5 %, a twentieth of P2's 10 % per path, so \
          the compact deck stands for the whole netlist there (measured: -0.288 % at worst, magcmp8 b[7] fall, over \
          the eight chosen paths and edges of the three synthesized cases)",
};

/// The calculator's accurate mode against its `sta` mode on a path where an output switches on
/// an input before the latest (margin form: the accurate arrival must lie below the `sta` one
/// by at least this much).
pub const ACCURATE_EARLIER: Bound = Bound {
    name: "accurate_earlier",
    rel: Some(0.10),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (a margin, not an error): on alu8 from b[1], with the other inputs held as \
          the worst path's sensitisation holds them, the accurate mode times the output from the input that \
          switches it, and must come at least 10 % of the sta mode's arrival before OpenSTA's latest-input \
          rule, far more than a table's error (P5's 5 %) could move it (measured: the latest max arrival at \
          zero 1.233 ns against 1.55537 ns, 20.7 % earlier)",
};

/// One stage alone (`verify::path::stage`): the copy driving three times the load against the
/// copy driving the calculator's load (margin form: slower by at least this much).
pub const STAGE_LOAD_SLOWER: Bound = Bound {
    name: "stage_load_slower",
    rel: None,
    abs: Some(0.01),
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (a margin, not an error): nor2_4 alone, Y rising from A, driving 0.03 pF \
          must be at least 10 ps slower than driving 0.01 pF, so a load copy that ignores its load is told \
          (measured: 0.19072 against 0.11382 ns, 76.9 ps slower)",
};

/// One stage alone: a side input that switches after the path pin against the copy where it
/// is held (margin form: later by at least this much).
pub const STAGE_SIDE_LATE: Bound = Bound {
    name: "stage_side_late",
    rel: None,
    abs: Some(0.2),
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit (a margin, not an error): nor2_4 alone, B falling 0.3 ns after A, Y rises \
          only after B falls, so the copy with B moving must be at least 0.2 ns later than the copy with B \
          held, two thirds of the skew (measured: 0.38038 against 0.09422 ns, 0.286 ns later)",
};

/// One stage alone: a side input that switched well before the path pin against the copy where
/// it is held.
pub const STAGE_SIDE_EARLY: Bound = Bound {
    name: "stage_side_early",
    rel: Some(0.05),
    abs: None,
    unit: "ns",
    spec: None,
    wider: None,
    why: "the project's own limit: nor2_4 alone, B falling 0.3 ns before A leaves the delay within 5 % of the \
          copy with B held; not exactly, since the PMOS stack's middle node starts charged (measured: 0.09209 \
          against 0.09422 ns, 2.26 % sooner; 0.09296 ns, 1.34 % sooner, with B 2 ns before A)",
};

/// Every bound; tests/gates.rs tests each edge of each one and fails on a bound left out.
/// The bounds of the project's own diagnostics, whose misses may stand in UNMET.md as listed
/// misses while the check still runs and prints its value. None is an accuracy gate (kit
/// median, unseen points, timed paths, a comparison with a reference run): those fail CI when
/// missed, whatever UNMET.md says. ATTRIBUTION_REST checks how well the stage-alone copies
/// explain a path's error, not the calculator's accuracy.
pub const LISTABLE: &[&Bound] = &[&ATTRIBUTION_REST];

pub const ALL: &[&Bound] = &[
    &KIT_MEDIAN,
    &UNSEEN,
    &PIN_CAP,
    &DC_LEVEL,
    &BSOURCE,
    &SENSE,
    &DCALC_VS_STA,
    &PATH_VS_SPICE,
    &STA_READBACK_TABLE,
    &STA_READBACK_CAP,
    &STEP,
    &SWING_SIDE,
    &STA_REPORT,
    &STA_REPORT_ROWS,
    &STA_LOOKUP,
    &STA_WORKED,
    &STA_PROPERTY,
    &VOL_RISE_P1,
    &BSOURCE_ZERO,
    &ARITH,
    &CAP_REFINE,
    &CPU_ROUNDING,
    &DC_PLAYBACK,
    &DC_REFINE,
    &DC_HYSTERESIS,
    &DC_DIGITS,
    &DC_GAIN_DIGITS,
    &DC_SIDE,
    &UNITY_SIDE,
    &ATTRIBUTION_REST,
    &COMPACT_VS_WHOLE,
    &PATH_SLEW,
    &ACCURATE_EARLIER,
    &STAGE_LOAD_SLOWER,
    &STAGE_SIDE_LATE,
    &STAGE_SIDE_EARLY,
];

/// Which side of a limit a value must lie on (`Bound::side_figure`, `Bound::margin_figure`).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Above,
    Below,
}

impl Side {
    fn word(self) -> &'static str {
        match self {
            Side::Above => "above",
            Side::Below => "below",
        }
    }

    /// How far `measured` lies past `limit` on the wrong side (negative on this side).
    fn past(self, measured: f64, limit: f64) -> f64 {
        match self {
            Side::Above => limit - measured,
            Side::Below => measured - limit,
        }
    }
}

/// `x` in units of `allowed`; NaN (never met) unless `measured` and `allowed` are finite and
/// something is allowed.
fn in_allowed(x: f64, measured: f64, allowed: f64) -> f64 {
    if measured.is_finite() && allowed.is_finite() && allowed > 0.0 { x / allowed } else { f64::NAN }
}

impl Bound {
    /// Allowed |measured - reference|: max(rel * |reference|, abs) over the parts that are set.
    /// NaN for a non-finite reference or a bound with neither part.
    pub fn allowed(&self, reference: f64) -> f64 {
        if !reference.is_finite() {
            return f64::NAN;
        }
        let parts = [self.rel.map(|r| r * reference.abs()), self.abs];
        parts.into_iter().flatten().reduce(f64::max).unwrap_or(f64::NAN)
    }

    /// The bound in words, e.g. "max(5 %, 0.002 ns)".
    pub fn describe(&self) -> String {
        let rel = self.rel.map(|r| format!("{} %", num(100.0 * r)));
        let abs = self.abs.map(|a| format!("{} {}", num(a), self.unit));
        match (rel, abs) {
            (Some(r), Some(a)) => format!("max({r}, {a})"),
            (Some(x), None) | (None, Some(x)) => x,
            (None, None) => "nothing".into(),
        }
    }

    /// |measured - reference| / allowed(reference); NaN (never met) when either value is not
    /// finite or nothing is allowed (a relative bound against a zero reference cannot judge).
    pub fn ratio(&self, measured: f64, reference: f64) -> f64 {
        in_allowed((measured - reference).abs(), measured, self.allowed(reference))
    }

    /// Figure for one comparison: value |measured - reference| / allowed, bound 1. The detail
    /// is `detail` followed by both numbers, the signed error in % and in the unit, and what
    /// is allowed.
    pub fn figure(&self, name: impl Into<String>, measured: f64, reference: f64, detail: impl Into<String>) -> Figure {
        let (d, u) = (measured - reference, self.unit);
        let pct = if reference != 0.0 && reference.is_finite() {
            format!("{:+.4} %", 100.0 * d / reference.abs())
        } else {
            "- %".into()
        };
        let detail = format!(
            "{}: {} vs {} {u} ({pct}, {}{} {u}; allowed {} {u})",
            detail.into(),
            num(measured),
            num(reference),
            if d >= 0.0 { "+" } else { "" },
            num(d),
            num(self.allowed(reference)),
        );
        Figure::new(name, self.ratio(measured, reference), 1.0, &format!("x {}", self.describe()), detail)
    }

    /// One-sided form: `measured` must lie on `side` of `limit`. Value = how far it lies past
    /// the limit on the other side / allowed(limit), bound 1: negative on the required side,
    /// just over 1 just past the allowance; NaN (never met) when either value is not finite.
    pub fn side_figure(
        &self,
        name: impl Into<String>,
        measured: f64,
        limit: f64,
        side: Side,
        detail: impl Into<String>,
    ) -> Figure {
        let past = side.past(measured, limit);
        let (a, u) = (self.allowed(limit), self.unit);
        let value = in_allowed(past, measured, a);
        let detail = format!(
            "{}: {} {u}, required {} {} {u} (past it by {} {u}; allowed {} {u})",
            detail.into(),
            num(measured),
            side.word(),
            num(limit),
            num(past),
            num(a),
        );
        Figure::new(name, value, 1.0, &format!("x {}", self.describe()), detail)
    }

    /// Margin form: `measured` must lie on `side` of `limit` by at least allowed(limit) (a
    /// change that must show, as a bigger load must slow a stage). Value = 1 + (allowed - how
    /// far it lies beyond the limit on `side`) / allowed(limit), bound 1: exactly 1 at the
    /// margin, below 1 beyond it, just over 1 just short of it, and above 2 on the wrong side
    /// of the limit; NaN (never met) when either value is not finite.
    pub fn margin_figure(
        &self,
        name: impl Into<String>,
        measured: f64,
        limit: f64,
        side: Side,
        detail: impl Into<String>,
    ) -> Figure {
        let beyond = -side.past(measured, limit);
        let (a, u) = (self.allowed(limit), self.unit);
        let value = 1.0 + in_allowed(a - beyond, measured, a);
        let detail = format!(
            "{}: {} {u}, required {} {} {u} by at least {} {u} (beyond it by {} {u})",
            detail.into(),
            num(measured),
            side.word(),
            num(limit),
            num(a),
            num(beyond),
        );
        Figure::new(name, value, 1.0, &format!("x margin {}", self.describe()), detail)
    }

    /// Median form, for relative bounds: value = median over the points of
    /// 100 |measured - reference| / |reference| (%), bound 100 rel (%). Every point must be
    /// finite with a non-zero reference, there must be at least one, and the bound must be
    /// relative only; otherwise the value is NaN (never met).
    pub fn median_figure(&self, name: impl Into<String>, pairs: &[(f64, f64)], detail: impl Into<String>) -> Figure {
        let errs: Vec<f64> = pairs.iter().map(|(m, r)| 100.0 * (m - r).abs() / r.abs()).collect();
        let ok = !errs.is_empty() && errs.iter().all(|e| e.is_finite()) && self.abs.is_none();
        let (value, bound) = match (ok, self.rel) {
            (true, Some(rel)) => (median(errs), 100.0 * rel),
            (_, rel) => (f64::NAN, rel.map_or(f64::NAN, |r| 100.0 * r)),
        };
        Figure::new(name, value, bound, "%", format!("{} (median |error| over {} points)", detail.into(), pairs.len()))
    }
}

/// Median of finite values (NaN for none).
pub fn median(mut v: Vec<f64>) -> f64 {
    if v.is_empty() {
        return f64::NAN;
    }
    v.sort_by(f64::total_cmp);
    let n = v.len();
    if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) }
}

/// The worst of several figures: one with a non-finite value first, else the largest value.
/// Ties keep the first. None for no figures.
pub fn worst(figs: impl IntoIterator<Item = Figure>) -> Option<Figure> {
    let worse = |a: &Figure, b: &Figure| match (a.value.is_finite(), b.value.is_finite()) {
        (false, true) => true,
        (true, true) => a.value > b.value,
        _ => false,
    };
    figs.into_iter().fold(None, |w: Option<Figure>, f| match w {
        Some(w) if !worse(&f, &w) => Some(w),
        _ => Some(f),
    })
}

/// Six significant digits, plain decimal from 1e-4 to 1e6, else with an exponent.
fn num(x: f64) -> String {
    if !x.is_finite() {
        return format!("{x}");
    }
    if x == 0.0 {
        return "0".into();
    }
    let mag = x.abs().log10().floor() as i32;
    if (-4..6).contains(&mag) {
        let s = format!("{:.*}", (5 - mag).max(0) as usize, x);
        if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s }
    } else {
        let s = format!("{x:.5e}");
        let (m, e) = s.split_once('e').unwrap();
        let m = if m.contains('.') { m.trim_end_matches('0').trim_end_matches('.') } else { m };
        format!("{m}e{e}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn allowed_takes_the_larger_part() {
        assert_eq!(UNSEEN.allowed(1.0), 0.05);
        assert_eq!(UNSEEN.allowed(-1.0), 0.05);
        assert_eq!(UNSEEN.allowed(0.01), 0.002);
        assert_eq!(DC_LEVEL.allowed(123.0), 0.002);
        assert!(UNSEEN.allowed(f64::NAN).is_nan());
    }

    #[test]
    fn describe_and_numbers() {
        assert_eq!(UNSEEN.describe(), "max(5 %, 0.002 ns)");
        assert_eq!(STEP.describe(), "max(0.2 %, 0.0001 ns)");
        assert_eq!(BSOURCE.describe(), "0.001 %");
        assert_eq!(SENSE.describe(), "0.001 V");
        assert_eq!(num(0.0531329), "0.0531329");
        assert_eq!(num(2.5e-7), "2.5e-7");
        assert_eq!(num(-1.5), "-1.5");
    }

    #[test]
    fn figure_detail_shows_numbers_and_signed_errors() {
        let f = UNSEEN.figure("unseen.x.cell_rise", 0.105, 0.1, "table vs ngspice");
        println!("{}", f.line());
        assert_eq!(f.bound, 1.0);
        assert!((f.value - 1.0).abs() < 1e-9);
        assert!(f.detail.contains("0.105 vs 0.1 ns (+5.0000 %, +0.005 ns; allowed 0.005 ns)"), "{}", f.detail);
        let g = DC_LEVEL.figure("dc", 0.0, 0.001, "x");
        assert!(g.detail.contains("-0.001 V"), "{}", g.detail);
    }

    #[test]
    fn relative_bound_cannot_judge_a_zero_reference() {
        assert!(!PIN_CAP.figure("z", 0.0, 0.0, "").met());
        assert!(!PIN_CAP.median_figure("z", &[(0.0, 0.0)], "").met());
    }

    #[test]
    fn worst_prefers_non_finite_then_largest() {
        let f = |v: f64| Figure::new("f", v, 1.0, "", format!("{v}"));
        assert!(worst(Vec::new()).is_none());
        assert_eq!(worst([f(0.2), f(0.7), f(0.5)]).unwrap().value, 0.7);
        assert!(worst([f(0.2), f(f64::NAN), f(5.0)]).unwrap().value.is_nan());
        assert!(!worst([f(0.2), f(f64::INFINITY)]).unwrap().met());
    }
}
