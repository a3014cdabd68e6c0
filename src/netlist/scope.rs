//! The nets declared in one module so far: each name with its range and direction, and the
//! bit names it gives (`a[3]` .. `a[0]` for `[3:0] a`, msb first as Verilog orders them).

use super::lex::Lexer;
use crate::error::Result;
use std::collections::HashMap;

/// Widest bus or constant accepted: a bound by count, so a typo such as `[99999999:0]`
/// is an error rather than an allocation of a hundred million names.
pub(super) const MAX_WIDTH: u64 = 1 << 20;

#[derive(Debug, Clone, Copy, PartialEq)]
pub(super) enum Dir {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub(super) struct Net {
    /// `[msb:lsb]`, None for a scalar.
    pub range: Option<(u64, u64)>,
    pub dir: Option<Dir>,
    pub bits: Vec<String>,
}

#[derive(Debug, Default)]
pub(super) struct Scope {
    pub nets: HashMap<String, Net>,
    /// Declared names in order of first declaration (or first use, for implicit nets).
    pub order: Vec<String>,
    /// Bit name -> declared name: `\a[1] ` (a scalar named `a[1]`) and bit 1 of a bus `a`
    /// would be the same net name, so the second of them is refused.
    owner: HashMap<String, String>,
}

pub(super) fn bit_names(name: &str, range: Option<(u64, u64)>) -> Vec<String> {
    match range {
        None => vec![name.to_string()],
        Some((msb, lsb)) if msb >= lsb => (lsb..=msb).rev().map(|i| format!("{}[{}]", name, i)).collect(),
        Some((msb, lsb)) => (msb..=lsb).map(|i| format!("{}[{}]", name, i)).collect(),
    }
}

impl Scope {
    /// Declare `name`, or check a repeated declaration (`input a; wire a;`) has the same range.
    /// Errors: 802 a different range or a bus too wide, 807 a bit name taken by another net.
    pub fn declare(&mut self, lx: &Lexer, at: &str, name: &str, range: Option<(u64, u64)>) -> Result<&mut Net> {
        if let Some((msb, lsb)) = range {
            if msb.abs_diff(lsb) >= MAX_WIDTH {
                return Err(lx.fail(802, at, &format!("bus {} is wider than {} bits", name, MAX_WIDTH)));
            }
        }
        if !self.nets.contains_key(name) {
            let bits = bit_names(name, range);
            if let Some((b, other)) = bits.iter().find_map(|b| self.owner.get(b).map(|o| (b, o))) {
                return Err(lx.fail(807, at, &format!("net {} of {} is already a net of {}", b, name, other)));
            }
            for b in &bits {
                self.owner.insert(b.clone(), name.to_string());
            }
            self.order.push(name.to_string());
            self.nets.insert(name.to_string(), Net { range, dir: None, bits });
        }
        match self.nets.get_mut(name) {
            Some(net) if net.range == range => Ok(net),
            _ => Err(lx.fail(802, at, &format!("{} is declared again with another range", name))),
        }
    }
}
