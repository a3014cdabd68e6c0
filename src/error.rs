//! One error type with numbered messages, OpenSTA style: `meltcalc-NNN: text`.
//! Ranges: 1xx kit, 2xx scenario/deck, 3xx run, 4xx measure, 5xx liberty read,
//! 6xx write, 7xx verify (sta/yosys/checks), 8xx netlist/dcalc, 9xx cli.

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub code: u32,
    pub msg: String,
}

impl Error {
    pub fn new(code: u32, msg: impl Into<String>) -> Self {
        Error { code, msg: msg.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "meltcalc-{:03}: {}", self.code, self.msg)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// Shorthand: `err!(301, "deck {} failed", name)`.
#[macro_export]
macro_rules! err {
    ($code:expr, $($arg:tt)*) => { $crate::error::Error::new($code, format!($($arg)*)) };
}
