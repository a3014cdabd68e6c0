//! Sign-off checks with outside tools: OpenSTA reads the Liberty meltcalc writes and times
//! arcs and paths with it; Yosys maps a cell's `function` back onto the library.
//! Every call runs in a caller-given `work` folder that keeps the generated netlist,
//! filled-in script and tool log for inspection. Errors are 7xx.

pub mod spec;
pub mod sta;
pub mod sta_ports;
mod tool;
pub mod yosys;

pub use sta::{
    ArcValues, CaseArc, CaseArrival, CaseGroup, CaseValues, DcalcArc, Edge, PathEdge, PathPoint, PathTiming, StaCell,
    StaPin, sta_arc, sta_arc_case, sta_path, sta_read_check,
};
pub use sta_ports::{PortTiming, StaCase, StaPath, StaPathPoint, StaPorts, sta_ports, sta_ports_report};
pub use tool::{SHORT_TMP_MAX, ShortTmp, short_enough};
pub use yosys::{
    MapReport, Mapper, liberty_function_to_verilog, liberty_functions_equal, yosys_map, yosys_map_libs,
    yosys_map_outputs, yosys_prove_equivalent,
};
pub mod bound;
pub mod breakdown;
pub mod checks;
pub mod dc;
pub mod figure;
pub mod off_grid;
pub mod path;
pub mod readback;
pub mod reference;
pub mod sample;
pub mod swing;
pub mod unseen;
