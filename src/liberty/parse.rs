//! nom parser: Liberty text -> `Ast`. Whitespace includes /* */ and // comments and the
//! backslash-newline continuations of multi-line `values (...)`.

use nom::{
    IResult,
    branch::alt,
    bytes::complete::{take_till, take_till1, take_while1},
    character::complete::char,
    combinator::opt,
    sequence::delimited,
};

use super::ast::{Ast, Complex, Group, Simple, Value, line_at};
use crate::err;
use crate::error::Result;

type Res<'a, T> = IResult<&'a str, T>;

/// Groups nest by recursion; real libraries nest about six deep. The bound keeps a hostile
/// or broken file from overflowing the stack, which would abort rather than return an error.
const MAX_NESTING: usize = 64;

/// Parse a whole file: one top-level group (normally `library (...) { ... }`).
pub fn parse(src: &str) -> Result<Ast<'_>> {
    let fail = |rest: &str, what: &str| {
        let near: String = rest.chars().take(40).take_while(|&c| c != '\n').collect();
        err!(501, "liberty line {}: {} near `{}`", line_at(src, rest.len()), what, near)
    };
    let (i, _) = ws(src).map_err(|_| fail(src, "syntax error"))?;
    let (i, stmt) = match statement(i, 0) {
        Ok(r) => r,
        Err(nom::Err::Failure(e)) if e.code == nom::error::ErrorKind::TooLarge => {
            return Err(fail(e.input, &format!("groups nested deeper than {}", MAX_NESTING)));
        }
        Err(nom::Err::Error(e) | nom::Err::Failure(e)) => return Err(fail(e.input, "syntax error")),
        Err(nom::Err::Incomplete(_)) => return Err(fail("", "unexpected end of file")),
    };
    let root = match stmt {
        Stmt::Group(g) => g,
        _ => return Err(fail(src, "expected a top-level group such as library (...) {")),
    };
    let (i, _) = ws(i).map_err(|_| fail(i, "syntax error"))?;
    if !i.is_empty() {
        return Err(fail(i, "text after the top-level group"));
    }
    Ok(Ast { src, root })
}

enum Stmt<'a> {
    Simple(Simple<'a>),
    Complex(Complex<'a>),
    Group(Group<'a>),
}

/// Skip blanks, comments and `\` line continuations; never fails except on an open comment.
fn ws(mut i: &str) -> Res<'_, ()> {
    loop {
        let t = i.trim_start();
        if let Some(r) = t.strip_prefix("/*") {
            match r.find("*/") {
                Some(k) => i = &r[k + 2..],
                None => return Err(nom::Err::Failure(nom::error::Error::new(t, nom::error::ErrorKind::TakeUntil))),
            }
        } else if let Some(r) = t.strip_prefix("//") {
            i = r.find('\n').map_or("", |k| &r[k..]);
        } else if let Some(r) = t.strip_prefix('\\').filter(|r| r.starts_with(['\n', '\r'])) {
            i = r;
        } else {
            return Ok((t, ()));
        }
    }
}

fn ident(i: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '-')(i)
}

fn quoted(i: &str) -> Res<'_, Value<'_>> {
    let (i, text) = delimited(char('"'), take_till(|c| c == '"'), char('"'))(i)?;
    Ok((i, Value { text, quoted: true }))
}

/// Bare argument inside `( ... )`: up to a separator or blank.
fn bare_arg(i: &str) -> Res<'_, Value<'_>> {
    let (i, text) = take_till1(|c: char| ",;(){}\"".contains(c) || c.is_whitespace())(i)?;
    Ok((i, Value { text, quoted: false }))
}

/// Bare simple-attribute value: up to `;`, end of line or `}` (so a missing `;` is tolerated).
fn bare_value(i: &str) -> Res<'_, Value<'_>> {
    let (i, text) = take_till1(|c: char| c == ';' || c == '\n' || c == '}' || c == '"')(i)?;
    let text = text.trim_end();
    Ok((i, Value { text, quoted: false }))
}

fn args(mut i: &str) -> Res<'_, Vec<Value<'_>>> {
    let mut out = Vec::new();
    (i, _) = char('(')(i)?;
    (i, _) = ws(i)?;
    if let Ok((r, _)) = char::<_, nom::error::Error<&str>>(')')(i) {
        return Ok((r, out));
    }
    loop {
        let (r, v) = alt((quoted, bare_arg))(i)?;
        out.push(v);
        let (r, _) = ws(r)?;
        let (r, sep) = alt((char(','), char(')')))(r)?;
        let (r, _) = ws(r)?;
        i = r;
        if sep == ')' {
            return Ok((i, out));
        }
    }
}

/// Optional `;` that ends an attribute.
fn end(i: &str) -> Res<'_, ()> {
    let (i, _) = ws(i)?;
    let (i, _) = opt(char(';'))(i)?;
    Ok((i, ()))
}

fn statement(start: &str, depth: usize) -> Res<'_, Stmt<'_>> {
    let tail = start.len();
    let (i, name) = ident(start)?;
    let (i, _) = ws(i)?;
    if let Ok((i, _)) = char::<_, nom::error::Error<&str>>(':')(i) {
        let (i, _) = ws(i)?;
        let (i, value) = alt((quoted, bare_value))(i)?;
        let (i, _) = end(i)?;
        return Ok((i, Stmt::Simple(Simple { name, value, tail })));
    }
    let (i, args) = args(i)?;
    let (i, _) = ws(i)?;
    if let Ok((i, _)) = char::<_, nom::error::Error<&str>>('{')(i) {
        if depth >= MAX_NESTING {
            return Err(nom::Err::Failure(nom::error::Error::new(start, nom::error::ErrorKind::TooLarge)));
        }
        let (i, mut g) = body(i, depth + 1)?;
        g.name = name;
        g.args = args;
        g.tail = tail;
        return Ok((i, Stmt::Group(g)));
    }
    let (i, _) = end(i)?;
    Ok((i, Stmt::Complex(Complex { name, args, tail })))
}

/// Statements up to the closing `}`; a statement that fails to parse is a hard failure
/// so the error points at it rather than at the enclosing group.
fn body(mut i: &str, depth: usize) -> Res<'_, Group<'_>> {
    let mut g =
        Group { name: "", args: Vec::new(), tail: 0, simple: Vec::new(), complex: Vec::new(), groups: Vec::new() };
    loop {
        (i, _) = ws(i)?;
        if let Ok((r, _)) = char::<_, nom::error::Error<&str>>('}')(i) {
            let (r, _) = end(r)?; // some writers put `;` after `}`
            return Ok((r, g));
        }
        let (r, stmt) = statement(i, depth).map_err(|e| match e {
            nom::Err::Error(e) => nom::Err::Failure(e),
            e => e,
        })?;
        match stmt {
            Stmt::Simple(s) => g.simple.push(s),
            Stmt::Complex(c) => g.complex.push(c),
            Stmt::Group(sub) => g.groups.push(sub),
        }
        i = r;
    }
}
