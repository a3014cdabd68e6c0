//! Sign-off checks with outside tools: OpenSTA reads the Liberty meltcalc writes and times
//! arcs and paths with it; Yosys maps a cell's `function` back onto the library.
//! Every call runs in a caller-given `work` folder that keeps the generated netlist,
//! filled-in script and tool log for inspection. Errors are 7xx.

pub mod faults;
mod tool;
pub mod sta;
pub mod yosys;

pub use sta::{
    sta_arc, sta_path, sta_read_check, ArcValues, DcalcArc, Edge, PathEdge, PathPoint,
    PathTiming, StaCell, StaPin,
};
pub use yosys::{liberty_function_to_verilog, yosys_map, MapReport, Mapper};
pub mod checks;
pub mod figure;
pub mod sample;
pub mod path;
