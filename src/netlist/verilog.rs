//! Gate-level structural Verilog, the subset Yosys/OpenROAD write for a mapped netlist:
//! modules with scalar input/output/wire declarations and cell instances with named
//! connections. Anything else is refused with a line number rather than guessed at.

use super::{Conn, Instance, Module, Netlist};
use crate::err;
use crate::error::{Error, Result};
use nom::IResult;
use nom::bytes::complete::{take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1, satisfy};
use nom::combinator::recognize;
use nom::sequence::pair;

/// Parse a netlist. Errors: 801 syntax, 802 bus, 803 assign, 804 other unsupported construct.
pub fn parse(src: &str) -> Result<Netlist> {
    let p = Parser { src };
    let mut rest = p.skip(src)?;
    let mut netlist = Netlist::default();
    while !rest.is_empty() {
        let (r, word) = p.ident(rest)?;
        if word != "module" {
            return Err(p.fail(804, rest, &format!("expected `module`, found `{}`", word)));
        }
        let (r, module) = p.module(r)?;
        netlist.modules.push(module);
        rest = r;
    }
    if netlist.modules.is_empty() {
        return Err(err!(801, "netlist has no module"));
    }
    Ok(netlist)
}

struct Parser<'a> {
    src: &'a str,
}

type PResult<'a, T> = Result<(&'a str, T)>;

const KEYWORDS: &[&str] = &["module", "endmodule", "input", "output", "inout", "wire", "assign"];

impl<'a> Parser<'a> {
    fn line(&self, at: &str) -> usize {
        let off = self.src.len() - at.len();
        self.src[..off].matches('\n').count() + 1
    }

    fn fail(&self, code: u32, at: &str, what: &str) -> Error {
        err!(code, "verilog line {}: {}", self.line(at), what)
    }

    /// Skip whitespace, `//` and `/* */` comments and `(* *)` attributes.
    fn skip(&self, mut s: &'a str) -> Result<&'a str> {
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
                    Ok((r, _)) => s = &r[2..],
                    Err(_) => return Err(self.fail(801, s, &format!("unterminated `{}`", open))),
                }
            }
            if s.len() == before {
                return Ok(s);
            }
        }
    }

    /// Identifier (simple or `\escaped `), then skip.
    fn ident(&self, s: &'a str) -> PResult<'a, String> {
        let simple: IResult<&str, &str> = recognize(pair(
            satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
            take_while(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '$'),
        ))(s);
        let escaped: IResult<&str, &str> =
            nom::sequence::preceded(char('\\'), take_while1(|c: char| !c.is_whitespace()))(s);
        match simple.or(escaped) {
            Ok((r, id)) => Ok((self.skip(r)?, id.to_string())),
            Err(_) => Err(self.fail(801, s, &format!("expected an identifier, found {}", near(s)))),
        }
    }

    fn punct(&self, s: &'a str, c: char) -> Result<&'a str> {
        let r: IResult<&str, char> = char(c)(s);
        match r {
            Ok((r, _)) => self.skip(r),
            Err(_) => Err(self.fail(801, s, &format!("expected `{}`, found {}", c, near(s)))),
        }
    }

    fn peek(&self, s: &str, c: char) -> bool {
        s.starts_with(c)
    }

    fn module(&self, s: &'a str) -> PResult<'a, Module> {
        let (mut s, name) = self.ident(s)?;
        let line = self.line(s);
        let mut m = Module { name, line, ..Module::default() };
        if self.peek(s, '#') {
            return Err(self.fail(804, s, "module parameters are not supported"));
        }
        if self.peek(s, '(') {
            s = self.punct(s, '(')?;
            s = self.port_list(s, &mut m)?;
            s = self.punct(s, ')')?;
        }
        s = self.punct(s, ';')?;
        loop {
            if s.is_empty() {
                return Err(self.fail(801, s, &format!("module {} has no `endmodule`", m.name)));
            }
            let at = s;
            let (r, word) = self.ident(s)?;
            s = match word.as_str() {
                "endmodule" => return Ok((r, m)),
                "input" | "output" | "wire" => self.decl(r, &word, &mut m)?,
                "inout" => return Err(self.fail(804, at, "inout ports are not supported")),
                "assign" => return Err(self.fail(803, at, "`assign` is not supported")),
                _ if KEYWORDS.contains(&word.as_str()) => {
                    return Err(self.fail(801, at, &format!("unexpected `{}`", word)));
                }
                _ => {
                    let (r, inst) = self.instance(at, r, word)?;
                    m.instances.push(inst);
                    r
                }
            };
        }
    }

    /// Non-ANSI `(a, b)` or ANSI `(input a, output b)` port lists.
    fn port_list(&self, mut s: &'a str, m: &mut Module) -> Result<&'a str> {
        let mut dir: Option<String> = None;
        while !self.peek(s, ')') {
            let (r, mut word) = self.ident(s)?;
            let mut r = r;
            if matches!(word.as_str(), "input" | "output") {
                dir = Some(word.clone());
                let (r2, w) = self.ident(r)?;
                (r, word) = (r2, w);
                if word == "wire" {
                    let (r3, w) = self.ident(r)?;
                    (r, word) = (r3, w);
                }
            } else if word == "inout" {
                return Err(self.fail(804, s, "inout ports are not supported"));
            }
            if self.peek(r, '[') {
                return Err(self.fail(802, r, &format!("bus port `{}` is not supported", word)));
            }
            match dir.as_deref() {
                Some("input") => m.inputs.push(word.clone()),
                Some("output") => m.outputs.push(word.clone()),
                _ => {}
            }
            m.ports.push(word);
            s = r;
            if !self.peek(s, ')') {
                s = self.punct(s, ',')?;
            }
        }
        Ok(s)
    }

    /// `input a, b;` after the keyword.
    fn decl(&self, mut s: &'a str, kind: &str, m: &mut Module) -> Result<&'a str> {
        // `input wire a;`
        if let Ok((r, w)) = self.ident(s) {
            if w == "wire" && kind != "wire" {
                s = r;
            }
        }
        if self.peek(s, '[') {
            return Err(self.fail(802, s, &format!("bus `{}` declarations are not supported", kind)));
        }
        loop {
            let (r, name) = self.ident(s)?;
            if self.peek(r, '[') {
                return Err(self.fail(802, r, &format!("bus `{}` is not supported", name)));
            }
            let list = match kind {
                "input" => &mut m.inputs,
                "output" => &mut m.outputs,
                _ => &mut m.wires,
            };
            if !list.contains(&name) {
                list.push(name);
            }
            if self.peek(r, ';') {
                return self.punct(r, ';');
            }
            s = self.punct(r, ',')?;
        }
    }

    /// `CELL inst ( .A(n1), .Y(n2) );` with the cell name already read.
    fn instance(&self, at: &'a str, s: &'a str, cell: String) -> PResult<'a, Instance> {
        if self.peek(s, '#') {
            return Err(self.fail(804, s, "instance parameters are not supported"));
        }
        let (s, name) = self
            .ident(s)
            .map_err(|_| self.fail(804, at, &format!("unsupported construct starting with `{}`", cell)))?;
        if !self.peek(s, '(') {
            return Err(self.fail(804, at, &format!("unsupported construct `{} {}`", cell, name)));
        }
        let mut s = self.punct(s, '(')?;
        let mut conns = Vec::new();
        while !self.peek(s, ')') {
            if !self.peek(s, '.') {
                return Err(self.fail(804, s, &format!("instance {}: only named connections are supported", name)));
            }
            let (r, pin) = self.ident(self.punct(s, '.')?)?;
            let mut r = self.punct(r, '(')?;
            if !self.peek(r, ')') {
                if !r.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_' || c == '\\') {
                    return Err(self.fail(
                        804,
                        r,
                        &format!("instance {} pin {}: only a net name may be connected, found {}", name, pin, near(r)),
                    ));
                }
                let (r2, net) = self.ident(r)?;
                if self.peek(r2, '[') {
                    return Err(self.fail(802, r2, &format!("bus bit `{}[...]` is not supported", net)));
                }
                conns.push((pin, Conn::Net(net)));
                r = r2;
            }
            s = self.punct(r, ')')?;
            if !self.peek(s, ')') {
                s = self.punct(s, ',')?;
            }
        }
        let s = self.punct(s, ')')?;
        let s = self.punct(s, ';')?;
        Ok((s, Instance { cell, name, conns, line: self.line(at) }))
    }
}

fn near(s: &str) -> String {
    match s.chars().next() {
        None => "end of file".to_string(),
        Some(_) => format!("`{}`", s.chars().take(12).collect::<String>().split_whitespace().next().unwrap_or("")),
    }
}
