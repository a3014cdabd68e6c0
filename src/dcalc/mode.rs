//! How the calculator times: `accurate` (the default), with remedies for where OpenSTA's rules
//! depart from a transistor-level run of a path whose side inputs are held, or `sta`, as OpenSTA
//! 3.1.0 does (pinned to it within 0.1 %). Only the default is offered for path sign-off against
//! transistor level (P2): `sta` times a cell where several inputs switch from the latest input,
//! which misses a reconvergent path by up to +95 % (reports/synth_paths.md), so it stands in
//! UNMET.md by name with its measured error. tests/signoff_synth.rs measures each remedy on every
//! case; a remedy stays only where it lowers the error on every one.

/// The remedies, each on or off.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Remedies {
    /// Merge a net's slew over the live arcs only: OpenSTA merges every arc's slew into a pin,
    /// also those the constants turn off, so a held side input's transition can set it.
    pub live_slews: bool,
    /// Where several inputs of a cell switch after one input edge (every other input held),
    /// time the output from the input whose change gives it its final level: the first of
    /// those that reach a controlling level, the last of those that release it. OpenSTA
    /// takes the latest input for max (and the earliest for min) whatever the logic.
    pub causal_inputs: bool,
    /// A load pin whose cell's other inputs are all constant takes the capacitance measured in
    /// the state they make (`caps::StateCaps`, where the calculator is handed them) instead of
    /// the Liberty value, the largest over the pin's states.
    pub state_caps: bool,
    /// Where the levels before and after the start edge are known, time a switching cell's
    /// output with the `when` group (delay and transition tables) whose condition the other
    /// inputs' levels at the event satisfy: a held input's level, the final level of one that
    /// switched clearly before, the initial level of one that switches clearly after
    /// (`mis::level_at`, `mis::ORDER_MARGIN`). Where a level is undecided, or no group holds in
    /// the state, the worst group, with a warning (837, 838). OpenSTA picks a group only by
    /// constants: with a free side input every group is live and the worst wins.
    pub side_levels: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, clap::ValueEnum)]
pub enum Mode {
    /// As OpenSTA 3.1.0 does without parasitics; not offered for path sign-off against
    /// transistor level (multiple input switching: see UNMET.md).
    Sta,
    /// With the kept remedies on: the mode offered for path sign-off.
    #[default]
    Accurate,
}

impl Mode {
    pub fn remedies(self) -> Remedies {
        match self {
            Mode::Sta => Remedies::default(),
            Mode::Accurate => Remedies { live_slews: true, causal_inputs: true, state_caps: false, side_levels: true },
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Mode::Sta => "sta",
            Mode::Accurate => "accurate",
        }
    }
}
