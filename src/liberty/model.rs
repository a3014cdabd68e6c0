//! In-memory Liberty: only what meltcalc reads from the kit and writes back.
//! Units are the library's own (time ns, capacitance pF, voltage V) as given in `Units`.

use crate::fit::table::Table;

#[derive(Debug, Clone, PartialEq)]
pub struct Units {
    pub time_unit: String,                   // "1ns"
    pub voltage_unit: String,                // "1V"
    pub current_unit: String,                // "1mA"
    pub pulling_resistance_unit: String,     // "1kohm"
    pub leakage_power_unit: String,          // "1nW"
    pub capacitive_load_unit: (f64, String), // (1.0, "pf")
}

#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

impl Thresholds {
    /// The same thresholds for rise and fall, derate 1 (invented libraries in tests).
    pub fn uniform(delay_pct: f64, slew_lower_pct: f64, slew_upper_pct: f64) -> Thresholds {
        Thresholds {
            input_threshold_pct_rise: delay_pct,
            input_threshold_pct_fall: delay_pct,
            output_threshold_pct_rise: delay_pct,
            output_threshold_pct_fall: delay_pct,
            slew_lower_threshold_pct_rise: slew_lower_pct,
            slew_lower_threshold_pct_fall: slew_lower_pct,
            slew_upper_threshold_pct_rise: slew_upper_pct,
            slew_upper_threshold_pct_fall: slew_upper_pct,
            slew_derate_from_library: 1.0,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub units: Units,
    pub thresholds: Thresholds,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    /// operating_conditions name, e.g. "tt_025C_1v80"
    pub operating_conditions: String,
    /// voltage_map entries (name, volts) in kit order
    pub voltage_map: Vec<(String, f64)>,
    pub default_max_transition: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
    pub fn from_liberty(s: &str) -> Option<Self> {
        match s {
            "positive_unate" => Some(TimingSense::PositiveUnate),
            "negative_unate" => Some(TimingSense::NegativeUnate),
            "non_unate" => Some(TimingSense::NonUnate),
            _ => None,
        }
    }
}

/// One `timing ()` group. Tables are indexed (index_1 = input_net_transition, index_2 =
/// total_output_net_capacitance), as in the kit's del_1_7_7 template.
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: TimingSense,
    pub timing_type: String, // "combinational"
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn liberty(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
            Direction::Inout => "inout",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    /// Name of the library's `input_voltage` group this pin uses.
    pub input_voltage: Option<String>,
    /// Name of the library's `output_voltage` group this pin uses.
    pub output_voltage: Option<String>,
    pub timing: Vec<Timing>,
}

/// A library-level `input_voltage` group: the input noise levels of the pins that name it (V).
/// `note` is written as a comment before the group and not read back.
#[derive(Debug, Clone, PartialEq)]
pub struct InputVoltage {
    pub name: String,
    pub vil: f64,
    pub vih: f64,
    pub vimin: f64,
    pub vimax: f64,
    pub note: Option<String>,
}

/// A library-level `output_voltage` group: the output levels of the pins that name it (V).
#[derive(Debug, Clone, PartialEq)]
pub struct OutputVoltage {
    pub name: String,
    pub vol: f64,
    pub voh: f64,
    pub vomin: f64,
    pub vomax: f64,
    pub note: Option<String>,
}

/// Name of the voltage group of one pin of one cell: a group per cell and pin, so files that
/// are read together (OpenSTA, the merged library for ABC) never define one name twice.
pub fn voltage_group_name(cell: &str, pin: &str) -> String {
    format!("{cell}_{pin}")
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String, // primary_power, primary_ground, nwell, pwell
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub cell_footprint: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    /// The timing group of output `pin` from `related_pin` with `sense` and `when` (None: the
    /// unconditioned group).
    pub fn group(&self, pin: &str, related_pin: &str, sense: TimingSense, when: Option<&str>) -> Option<&Timing> {
        self.pin(pin)?
            .timing
            .iter()
            .find(|t| t.related_pin == related_pin && t.timing_sense == sense && t.when.as_deref() == when)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub input_voltages: Vec<InputVoltage>,
    pub output_voltages: Vec<OutputVoltage>,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    pub fn input_voltage(&self, name: &str) -> Option<&InputVoltage> {
        self.input_voltages.iter().find(|v| v.name == name)
    }
    pub fn output_voltage(&self, name: &str) -> Option<&OutputVoltage> {
        self.output_voltages.iter().find(|v| v.name == name)
    }
}
