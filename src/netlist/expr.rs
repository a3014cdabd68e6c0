//! Operands of instance connections and `assign`s: a net `a`, a bit-select `a[2]`, a
//! part-select `a[3:1]`, a sized constant `4'b1010`, or a concatenation `{a, b[1], 1'b0}` of
//! those. Each becomes its bits, most significant first. Names resolve against the nets
//! declared so far (Verilog declares before use); an undeclared plain name is an implicit
//! one-bit wire, as Verilog's default net type makes it. Operators are refused (803).

use super::Conn;
use super::lex::{Lexer, PResult, is_operator, near};
use super::scope::{MAX_WIDTH, Scope};
use nom::IResult;
use nom::bytes::complete::take_while1;
use nom::character::complete::digit1;

/// Concatenations nest by recursion; this bound keeps a hostile input off the stack limit.
const MAX_NESTING: usize = 16;

impl<'a> Lexer<'a> {
    pub(super) fn operand(&self, s: &'a str, scope: &mut Scope) -> PResult<'a, Vec<Conn>> {
        self.operand_at(s, scope, 0)
    }

    fn operand_at(&self, s: &'a str, scope: &mut Scope, depth: usize) -> PResult<'a, Vec<Conn>> {
        if self.peek(s, '{') {
            return self.concat(s, scope, depth);
        }
        if s.starts_with(|c: char| c.is_ascii_digit() || c == '\'') {
            return self.constant(s);
        }
        if Lexer::starts_ident(s) {
            return self.select(s, scope);
        }
        if is_operator(s) {
            return Err(self.fail(803, s, &format!("expressions are not supported, found {}", near(s))));
        }
        Err(self.fail(801, s, &format!("expected a net, a bit or a constant, found {}", near(s))))
    }

    fn concat(&self, s: &'a str, scope: &mut Scope, depth: usize) -> PResult<'a, Vec<Conn>> {
        if depth >= MAX_NESTING {
            return Err(self.fail(804, s, &format!("concatenations nested deeper than {}", MAX_NESTING)));
        }
        let mut s = self.punct(s, '{')?;
        let mut bits = Vec::new();
        loop {
            let (r, b) = self.operand_at(s, scope, depth + 1)?;
            bits.extend(b);
            if self.peek(r, '}') {
                return Ok((self.punct(r, '}')?, bits));
            }
            if is_operator(r) {
                return Err(self.fail(803, r, &format!("expressions are not supported, found {}", near(r))));
            }
            s = self.punct(r, ',')?;
        }
    }

    /// `a`, `a[2]` or `a[3:1]`.
    fn select(&self, at: &'a str, scope: &mut Scope) -> PResult<'a, Vec<Conn>> {
        let (s, id) = self.ident(at)?;
        let name = id.name;
        if !self.peek(s, '[') {
            if let Some(net) = scope.nets.get(name) {
                return Ok((s, net.bits.iter().map(|b| Conn::Net(b.clone())).collect()));
            }
            let net = scope.declare(self, at, name, None)?;
            return Ok((s, net.bits.iter().map(|b| Conn::Net(b.clone())).collect()));
        }
        let r = self.punct(s, '[')?;
        let bad =
            |r: &str| self.fail(802, r, &format!("{}[...]: only constant bit and part selects are supported", name));
        let (r, hi) = self.uint(r, 802)?.ok_or_else(|| bad(r))?;
        let (r, lo) = if self.peek(r, ':') {
            let r = self.punct(r, ':')?;
            self.uint(r, 802)?.ok_or_else(|| bad(r))?
        } else {
            (r, hi)
        };
        if !self.peek(r, ']') {
            return Err(bad(r));
        }
        let r = self.punct(r, ']')?;
        let range = match scope.nets.get(name) {
            None => return Err(self.fail(802, at, &format!("{}[{}] selects from an undeclared net", name, hi))),
            Some(net) => net.range,
        };
        let Some((msb, lsb)) = range else {
            return Err(self.fail(802, at, &format!("{}[{}] selects from a scalar net", name, hi)));
        };
        let inside = |i: u64| i >= msb.min(lsb) && i <= msb.max(lsb);
        if !inside(hi) || !inside(lo) {
            return Err(self.fail(802, at, &format!("{}[{}:{}] is outside [{}:{}]", name, hi, lo, msb, lsb)));
        }
        if hi != lo && (hi > lo) != (msb > lsb) {
            return Err(self.fail(802, at, &format!("{}[{}:{}] runs against [{}:{}]", name, hi, lo, msb, lsb)));
        }
        let bits = super::scope::bit_names(name, Some((hi, lo)));
        Ok((r, bits.into_iter().map(Conn::Net).collect()))
    }

    /// A sized constant such as `1'b0`, `4'hA` or `8'd255`, as bits msb first. Errors 805:
    /// unsized, x or z bits, digits that are not of the base, a value that does not fit.
    fn constant(&self, at: &'a str) -> PResult<'a, Vec<Conn>> {
        let fail = |what: &str| self.fail(805, at, &format!("constant {}: {}", near(at), what));
        let sized: IResult<&str, &str> = digit1(at);
        let (s, size) = match sized {
            Ok((r, d)) => (self.skip(r)?, Some(d)),
            Err(_) => (at, None),
        };
        if !self.peek(s, '\'') {
            if self.peek(s, '{') {
                return Err(self.fail(802, at, "replications `{n{...}}` are not supported"));
            }
            return Err(fail("unsized constants are not supported; write the width, e.g. 1'b0"));
        }
        let size = match size.map(str::parse::<u64>) {
            None => return Err(fail("unsized constants are not supported; write the width, e.g. 1'b0")),
            Some(Ok(n)) if n > 0 && n <= MAX_WIDTH => n as usize,
            Some(_) => return Err(fail(&format!("the width must be 1 to {}", MAX_WIDTH))),
        };
        let s = s.strip_prefix('\'').unwrap_or(s);
        let s = s.strip_prefix(['s', 'S']).unwrap_or(s);
        let Some(base) = s.chars().next().filter(|c| "bBoOdDhH".contains(*c)) else {
            return Err(fail("expected a base b, o, d or h"));
        };
        let s = self.skip(&s[1..])?;
        let digits: IResult<&str, &str> = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '?')(s);
        let Ok((rest, digits)) = digits else { return Err(fail("no digits")) };
        let digits: String = digits.chars().filter(|&c| c != '_').collect();
        if digits.is_empty() {
            return Err(fail("no digits"));
        }
        if digits.contains(|c: char| "xXzZ?".contains(c)) {
            return Err(fail("x and z bits are not supported"));
        }
        // Value bits, msb first, possibly with leading zeros.
        let value: Vec<bool> = match base.to_ascii_lowercase() {
            'd' => {
                let v = digits.parse::<u128>().map_err(|_| fail("not a decimal number below 2^128"))?;
                (0..128).rev().map(|k| v >> k & 1 == 1).collect()
            }
            b => {
                let per = match b {
                    'b' => 1,
                    'o' => 3,
                    _ => 4,
                };
                let mut bits = Vec::with_capacity(digits.len() * per);
                for c in digits.chars() {
                    let d = c
                        .to_digit(1 << per)
                        .ok_or_else(|| fail(&format!("`{}` is not a base-{} digit", c, 1 << per)))?;
                    bits.extend((0..per).rev().map(|k| d >> k & 1 == 1));
                }
                bits
            }
        };
        let extra = value.len().saturating_sub(size);
        if value[..extra].iter().any(|&b| b) {
            return Err(fail(&format!("the value does not fit in {} bits", size)));
        }
        let mut bits = vec![Conn::Const(false); size.saturating_sub(value.len())];
        bits.extend(value[extra..].iter().map(|&b| Conn::Const(b)));
        Ok((self.skip(rest)?, bits))
    }
}
