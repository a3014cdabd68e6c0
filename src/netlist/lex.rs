//! Tokens of structural Verilog for the reader in `verilog.rs`: blanks, comments and
//! attributes; simple and escaped identifiers; punctuation and decimal integers. Every
//! function takes the rest of the input and returns what is left after the token and the
//! blanks that follow it, so that callers can `peek` at the next character.

use crate::err;
use crate::error::{Error, Result};
use nom::IResult;
use nom::bytes::complete::{take_until, take_while, take_while1};
use nom::character::complete::{char, digit1, multispace1, satisfy};
use nom::combinator::recognize;
use nom::sequence::{pair, preceded};

pub(super) type PResult<'a, T> = Result<(&'a str, T)>;

/// An identifier. A keyword is a keyword only when written plainly: `\module ` is a name.
#[derive(Debug, Clone, PartialEq)]
pub(super) struct Id<'a> {
    /// The text, without the backslash of an escaped identifier.
    pub name: &'a str,
    pub escaped: bool,
}

impl Id<'_> {
    pub fn is(&self, keyword: &str) -> bool {
        !self.escaped && self.name == keyword
    }
}

pub(super) struct Lexer<'a> {
    pub src: &'a str,
    /// Byte offset of the start of each line, for line numbers by binary search: computing
    /// them by counting newlines per error is fine, per instance it is quadratic.
    line_starts: Vec<usize>,
}

impl<'a> Lexer<'a> {
    pub fn new(src: &'a str) -> Self {
        let line_starts = std::iter::once(0).chain(src.match_indices('\n').map(|(i, _)| i + 1)).collect();
        Lexer { src, line_starts }
    }

    /// 1-based line of `at`, a suffix of the source.
    pub fn line(&self, at: &str) -> usize {
        let off = self.src.len().saturating_sub(at.len());
        self.line_starts.partition_point(|&s| s <= off)
    }

    pub fn fail(&self, code: u32, at: &str, what: &str) -> Error {
        err!(code, "verilog line {}: {}", self.line(at), what)
    }

    /// Skip whitespace, `//` and `/* */` comments and `(* *)` attributes.
    pub fn skip(&self, mut s: &'a str) -> Result<&'a str> {
        loop {
            let before = s.len();
            if let Ok((r, _)) = multispace1::<_, nom::error::Error<&str>>(s) {
                s = r;
            }
            if s.starts_with("//") {
                s = s.find('\n').map_or("", |i| &s[i..]);
            } else if let Some(open) = ["/*", "(*"].into_iter().find(|o| s.starts_with(*o)) {
                let close = if open == "/*" { "*/" } else { "*)" };
                let body: IResult<&str, &str> = take_until(close)(&s[2..]);
                match body {
                    Ok((r, _)) => s = &r[close.len()..],
                    Err(_) => return Err(self.fail(801, s, &format!("unterminated `{}`", open))),
                }
            }
            if s.len() == before {
                return Ok(s);
            }
        }
    }

    /// Identifier (simple, or `\escaped` up to whitespace), then skip.
    pub fn ident(&self, s: &'a str) -> PResult<'a, Id<'a>> {
        let simple: IResult<&str, &str> = recognize(pair(
            satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
            take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$'),
        ))(s);
        if let Ok((r, id)) = simple {
            return Ok((self.skip(r)?, Id { name: id, escaped: false }));
        }
        let escaped: IResult<&str, &str> = preceded(char('\\'), take_while1(|c: char| !c.is_whitespace()))(s);
        match escaped {
            Ok((r, id)) => Ok((self.skip(r)?, Id { name: id, escaped: true })),
            Err(_) => Err(self.fail(801, s, &format!("expected an identifier, found {}", near(s)))),
        }
    }

    pub fn starts_ident(s: &str) -> bool {
        s.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_' || c == '\\')
    }

    /// The character `c`, then skip.
    pub fn punct(&self, s: &'a str, c: char) -> Result<&'a str> {
        let r: IResult<&str, char> = char(c)(s);
        match r {
            Ok((r, _)) => self.skip(r),
            Err(_) => Err(self.fail(801, s, &format!("expected `{}`, found {}", c, near(s)))),
        }
    }

    pub fn peek(&self, s: &str, c: char) -> bool {
        s.starts_with(c)
    }

    /// Unsigned decimal integer (a range bound, a bit index), then skip. None when `s` does not
    /// start with a digit; an error (`code`) when it does not fit.
    pub fn uint(&self, s: &'a str, code: u32) -> Result<Option<(&'a str, u64)>> {
        let digits: IResult<&str, &str> = digit1(s);
        let Ok((r, d)) = digits else { return Ok(None) };
        let v = d.parse::<u64>().map_err(|_| self.fail(code, s, &format!("number {} is too large", d)))?;
        Ok(Some((self.skip(r)?, v)))
    }
}

/// The token at `s`, for messages: up to a blank or a separator, at most 12 characters.
pub(super) fn near(s: &str) -> String {
    let mut chars = s.char_indices();
    match chars.next() {
        None => "end of file".to_string(),
        Some((_, c)) if c.is_whitespace() => "a blank".to_string(),
        Some(_) => {
            let end = chars.find(|&(_, c)| c.is_whitespace() || ",;(){}".contains(c)).map_or(s.len(), |(i, _)| i);
            format!("`{}`", s[..end].chars().take(12).collect::<String>())
        }
    }
}

/// Characters that start or continue an operator: an operand followed by one of these is an
/// expression, which the reader refuses (803) rather than a missing `;` (801).
pub(super) fn is_operator(s: &str) -> bool {
    s.starts_with(|c: char| "~!&|^+-*/%<>?=:()".contains(c))
}
