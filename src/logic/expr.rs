//! nom parser for Liberty `function` strings.
//!
//! Liberty: `!x` and `x'` not, `^` xor, `&` `*` or juxtaposition (`A B`, `!A1 !A2`) and, `|` `+`
//! or, parentheses, constants 0 and 1, pin names `[A-Za-z_][A-Za-z0-9_]*`. Precedence as
//! OpenSTA parses it, tightest first: not, ^, and, or. Operators of one level group to the left.

use crate::err;
use crate::error::Result;
use nom::IResult;
use nom::branch::alt;
use nom::character::complete::{char, multispace0, one_of, satisfy};
use nom::combinator::{all_consuming, cut, map, not, recognize, value};
use nom::multi::{fold_many0, many0_count};
use nom::sequence::{delimited, pair, preceded, terminated};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Longest function text and deepest parentheses accepted. The parser recurses per
/// parenthesis and the tree (built, evaluated and dropped by recursion) is at most about half
/// the text deep; these bounds keep both far from the stack limit, where a hostile string
/// would abort the process instead of failing. Cell functions are a few dozen characters.
const MAX_LEN: usize = 4096;
const MAX_PARENS: usize = 64;

/// Parses a Liberty `function` such as `(!A1&!B1) | (!A2&!B1)`. Errors are 508 and quote the
/// text and the 1-based character position where parsing stopped.
pub fn parse_function(text: &str) -> Result<Expr> {
    if text.len() > MAX_LEN {
        return Err(err!(508, "function of {} bytes: longer than {}", text.len(), MAX_LEN));
    }
    let mut depth = 0usize;
    for (k, c) in text.chars().enumerate() {
        depth = match c {
            '(' => depth + 1,
            ')' => depth.saturating_sub(1),
            _ => depth,
        };
        if depth > MAX_PARENS {
            return Err(err!(
                508,
                "function \"{}\": parentheses nested deeper than {} at position {}",
                text,
                MAX_PARENS,
                k + 1
            ));
        }
    }
    match all_consuming(terminated(or_expr, multispace0))(text) {
        Ok((_, e)) => Ok(e),
        Err(nom::Err::Error(e) | nom::Err::Failure(e)) => {
            let at = text.len() - e.input.len();
            let what = match e.input.chars().next() {
                None => "unexpected end".to_string(),
                Some(c) => format!("unexpected `{c}`"),
            };
            Err(err!(508, "function \"{}\": {} at position {}", text, what, text[..at].chars().count() + 1))
        }
        Err(nom::Err::Incomplete(_)) => Err(err!(508, "function \"{}\": incomplete", text)),
    }
}

type Res<'a> = IResult<&'a str, Expr>;

/// A token after optional whitespace.
fn tok<'a>(c: char) -> impl FnMut(&'a str) -> IResult<&'a str, char> {
    preceded(multispace0, char(c))
}

fn bin(f: fn(Box<Expr>, Box<Expr>) -> Expr) -> impl Fn(Expr, Expr) -> Expr {
    move |a, b| f(Box::new(a), Box::new(b))
}

fn or_expr(i: &str) -> Res<'_> {
    let (i, first) = and_expr(i)?;
    let or = bin(Expr::Or);
    fold_many0(preceded(preceded(multispace0, one_of("|+")), cut(and_expr)), move || first.clone(), or)(i)
}

fn and_expr(i: &str) -> Res<'_> {
    let (i, first) = xor_expr(i)?;
    let and = bin(Expr::And);
    // Juxtaposition is AND: another operand may start right here.
    let operand = alt((preceded(preceded(multispace0, one_of("&*")), cut(xor_expr)), xor_expr));
    fold_many0(operand, move || first.clone(), and)(i)
}

fn xor_expr(i: &str) -> Res<'_> {
    let (i, first) = unary(i)?;
    fold_many0(preceded(tok('^'), cut(unary)), move || first.clone(), bin(Expr::Xor))(i)
}

/// Any number of `!`, counted rather than recursed into, then a postfix term.
fn unary(i: &str) -> Res<'_> {
    let (i, n) = many0_count(tok('!'))(i)?;
    if n == 0 {
        return postfix(i);
    }
    let (i, e) = cut(postfix)(i)?;
    Ok((i, (0..n).fold(e, |e, _| Expr::Not(Box::new(e)))))
}

/// A primary followed by any number of `'`.
fn postfix(i: &str) -> Res<'_> {
    let (i, e) = primary(i)?;
    let (i, n) = many0_count(tok('\''))(i)?;
    Ok((i, (0..n).fold(e, |e, _| Expr::Not(Box::new(e)))))
}

fn primary(i: &str) -> Res<'_> {
    let ident_char = || satisfy(|c: char| c.is_ascii_alphanumeric() || c == '_');
    let name = recognize(pair(satisfy(|c: char| c.is_ascii_alphabetic() || c == '_'), many0_count(ident_char())));
    let constant = terminated(alt((value(false, char('0')), value(true, char('1')))), not(ident_char()));
    preceded(
        multispace0,
        alt((
            delimited(char('('), cut(or_expr), cut(tok(')'))),
            map(constant, Expr::Const),
            map(name, |s: &str| Expr::Var(s.to_string())),
        )),
    )(i)
}

impl Expr {
    /// The value of the function with each pin's level given by `value`.
    pub fn eval(&self, value: &dyn Fn(&str) -> bool) -> bool {
        match self {
            Expr::Var(v) => value(v),
            Expr::Const(b) => *b,
            Expr::Not(a) => !a.eval(value),
            Expr::And(a, b) => a.eval(value) && b.eval(value),
            Expr::Or(a, b) => a.eval(value) || b.eval(value),
            Expr::Xor(a, b) => a.eval(value) != b.eval(value),
        }
    }

    /// Three-valued evaluation, as a logic simulator propagates constants: `None` is a level
    /// that is not known. AND with a known 0 is 0 and OR with a known 1 is 1 whatever the
    /// other operand; XOR and NOT of an unknown are unknown.
    pub fn eval3(&self, value: &dyn Fn(&str) -> Option<bool>) -> Option<bool> {
        match self {
            Expr::Var(v) => value(v),
            Expr::Const(b) => Some(*b),
            Expr::Not(a) => a.eval3(value).map(|x| !x),
            Expr::And(a, b) => match (a.eval3(value), b.eval3(value)) {
                (Some(false), _) | (_, Some(false)) => Some(false),
                (Some(true), Some(true)) => Some(true),
                _ => None,
            },
            Expr::Or(a, b) => match (a.eval3(value), b.eval3(value)) {
                (Some(true), _) | (_, Some(true)) => Some(true),
                (Some(false), Some(false)) => Some(false),
                _ => None,
            },
            Expr::Xor(a, b) => Some(a.eval3(value)? != b.eval3(value)?),
        }
    }

    /// The pin names, distinct, in order of first appearance.
    pub fn vars(&self) -> Vec<String> {
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Var(v) if !out.contains(v) => out.push(v.clone()),
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out);
                }
                _ => {}
            }
        }
        let mut out = Vec::new();
        walk(self, &mut out);
        out
    }

    /// Fully parenthesised Verilog (its precedence differs from Liberty's), e.g.
    /// `!(A&B) + C'` -> `(~(A & B) | ~C)`; constants are `1'b0` and `1'b1`.
    pub fn to_verilog(&self) -> String {
        match self {
            Expr::Var(v) => v.clone(),
            Expr::Const(b) => if *b { "1'b1" } else { "1'b0" }.to_string(),
            Expr::Not(a) => format!("~{}", a.to_verilog()),
            Expr::And(a, b) => format!("({} & {})", a.to_verilog(), b.to_verilog()),
            Expr::Or(a, b) => format!("({} | {})", a.to_verilog(), b.to_verilog()),
            Expr::Xor(a, b) => format!("({} ^ {})", a.to_verilog(), b.to_verilog()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn v(f: &str) -> String {
        parse_function(f).unwrap().to_verilog()
    }

    /// The cases of verify::yosys's `translates_liberty_operators`, same expected outputs.
    #[test]
    fn translates_liberty_operators() {
        assert_eq!(v("!A"), "~A");
        assert_eq!(v("A'"), "~A");
        assert_eq!(v("(A&B)'"), "~(A & B)");
        assert_eq!(v("!(A*B) + C"), "(~(A & B) | C)");
        assert_eq!(v("A B | C"), "((A & B) | C)");
        // ^ binds tighter than & in Liberty (OpenSTA), unlike Verilog.
        assert_eq!(v("A & B ^ C"), "(A & (B ^ C))");
        assert_eq!(v("!A1 !A2"), "(~A1 & ~A2)");
        assert_eq!(v("0"), "1'b0");
        assert_eq!(v("!(A&B) + C'"), "(~(A & B) | ~C)");
    }

    #[test]
    fn precedence_and_grouping() {
        assert_eq!(v("A | B & C"), "(A | (B & C))");
        assert_eq!(v("A ^ B ^ C"), "((A ^ B) ^ C)");
        assert_eq!(v("A+B+C"), "((A | B) | C)");
        assert_eq!(v("A ^ B C"), "((A ^ B) & C)");
        assert_eq!(v("!A'"), "~~A");
        assert_eq!(v("A(B+C)"), "(A & (B | C))");
        assert_eq!(v("A !B"), "(A & ~B)");
        assert_eq!(v("  ( A_N1 * 1 )  "), "(A_N1 & 1'b1)");
        assert_eq!(v("_x"), "_x");
    }

    #[test]
    fn malformed_functions_are_508() {
        for (f, pos) in
            [("(A&B", 5), ("A &", 4), ("A $ B", 3), ("", 1), ("   ", 4), ("A +", 4), ("!", 2), ("1A", 1), ("A)", 2)]
        {
            let e = parse_function(f).unwrap_err();
            assert_eq!(e.code, 508, "{f}: {e}");
            assert!(e.msg.contains(&format!("\"{f}\"")), "{e}");
            assert!(e.msg.ends_with(&format!("at position {pos}")), "{f}: {e}");
        }
    }

    #[test]
    fn vars_in_order_of_first_appearance() {
        assert_eq!(parse_function("(B&!A) | (A&C) | B' | 1").unwrap().vars(), ["B", "A", "C"]);
        assert!(parse_function("0 + !1").unwrap().vars().is_empty());
    }

    #[test]
    fn eval_matches_truth_tables() {
        // (function, truth table over its vars() with the first var most significant)
        let cases: &[(&str, &[bool])] = &[
            ("!A", &[true, false]),
            ("A'", &[true, false]),
            ("A B", &[false, false, false, true]),
            ("A*B", &[false, false, false, true]),
            ("A+B", &[false, true, true, true]),
            ("A^B", &[false, true, true, false]),
            ("!(A|B)", &[true, false, false, false]),
            // A & (B ^ C), not (A & B) ^ C
            ("A & B ^ C", &[false, false, false, false, false, true, true, false]),
            ("A | B & C", &[false, false, false, true, true, true, true, true]),
            ("(A&!B) | (!A&B)", &[false, true, true, false]),
            // vars() order is A0, S, A1
            ("(!A0&!S) | (!A1&S)", &[true, true, true, false, false, false, true, false]),
            ("1", &[true]),
            ("0 + 0'", &[true]),
        ];
        for (f, table) in cases {
            let e = parse_function(f).unwrap();
            let vars = e.vars();
            assert_eq!(1 << vars.len(), table.len(), "{f}");
            for (row, want) in table.iter().enumerate() {
                let level = |p: &str| {
                    let k = vars.iter().position(|v| v == p).unwrap();
                    row >> (vars.len() - 1 - k) & 1 == 1
                };
                assert_eq!(e.eval(&level), *want, "{f} row {row:b}");
            }
        }
    }
}
