//! Yosys wrapper: write a tiny design computing a cell's Liberty `function`, map it onto the
//! library and count the cells used. Scripts are fixed .ys files in scripts/yosys/ that name
//! fixed files in the work folder (lib.lib, design.v, map.abc), so nothing is templated.

use super::tool::{self, check_ident};
use crate::err;
use crate::error::Result;
use std::collections::BTreeMap;
use std::path::Path;

const MAP_ABC_YS: &str = include_str!("../../scripts/yosys/map_abc.ys");
const MAP_EXTRACT_YS: &str = include_str!("../../scripts/yosys/map_extract.ys");
const MAP_ABC_SCRIPT: &str = include_str!("../../scripts/yosys/map.abc");
/// ABC's read_lib refuses libraries with fewer than three function classes.
const ABC_REFUSES: &str = "cell classes cannot be used";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mapper {
    /// `abc -liberty` with scripts/yosys/map.abc (area mapping: a lone function should come
    /// back as the cheapest library cell computing it, usually the cell itself).
    Abc,
    /// `extract` against the cells' own functions, when ABC refuses the library.
    Extract,
}

#[derive(Debug, Clone, PartialEq)]
pub struct MapReport {
    pub mapper: Mapper,
    /// Cell type -> instances, from `stat -json -liberty`; only library cells (else an error).
    pub cell_counts: BTreeMap<String, usize>,
    pub area: f64,
}

/// Maps `output = function(inputs)` onto `lib`. Fails (7xx) on any Yosys warning, on
/// `check -assert` problems, and when generic gates remain unmapped. A function that is a
/// plain wire or a constant maps to no cell at all (no buffer or tie cell is inserted).
/// `cell` names the cell under test; it only labels errors, the library decides the mapping.
pub fn yosys_map(
    work: &Path,
    lib: &Path,
    cell: &str,
    function: &str,
    inputs: &[&str],
    output: &str,
) -> Result<MapReport> {
    for p in inputs.iter().chain([&output]) {
        check_ident("pin", p)?;
    }
    let expr = liberty_function_to_verilog(function)?;
    if let Some(v) = function_idents(function)?.into_iter().find(|v| !inputs.contains(&v.as_str())) {
        return Err(err!(706, "function \"{}\" of {} names `{}`, which is not an input", function, cell, v));
    }
    tool::ensure_dir(work)?;
    std::fs::copy(lib, work.join("lib.lib"))
        .map_err(|e| err!(708, "cannot copy {} to {}: {}", lib.display(), work.display(), e))?;
    let ports: Vec<&str> = inputs.iter().copied().chain([output]).collect();
    let mut v = format!("// {cell}: {output} = {function}\nmodule top ({});\n", ports.join(", "));
    for i in inputs {
        v.push_str(&format!("  input {i};\n"));
    }
    v.push_str(&format!("  output {output};\n  assign {output} = {expr};\nendmodule\n"));
    tool::write(&work.join("design.v"), &v)?;
    tool::write(&work.join("map.abc"), MAP_ABC_SCRIPT)?;

    let mapper = match run_yosys(work, "map_abc", MAP_ABC_YS) {
        Ok(()) => Mapper::Abc,
        Err(e) => {
            // ABC prints the refusal on its own stderr, which Yosys passes through.
            let log = std::fs::read_to_string(work.join("map_abc.log")).unwrap_or_default();
            if !e.msg.contains(ABC_REFUSES) && !log.contains(ABC_REFUSES) {
                return Err(e);
            }
            run_yosys(work, "map_extract", MAP_EXTRACT_YS)?;
            Mapper::Extract
        }
    };
    let json = std::fs::read_to_string(work.join("stat.json"))
        .map_err(|e| err!(707, "Yosys wrote no stat.json in {}: {}", work.display(), e))?;
    let (cell_counts, area) = parse_stat(&json)?;
    let generic: Vec<&String> = cell_counts.keys().filter(|k| k.starts_with('$')).collect();
    if !generic.is_empty() {
        return Err(err!(
            707,
            "{} ({}): Yosys left unmapped gates {:?} in {}",
            cell,
            function,
            generic,
            work.display()
        ));
    }
    Ok(MapReport { mapper, cell_counts, area })
}

fn run_yosys(work: &Path, name: &str, ys: &str) -> Result<()> {
    let file = format!("{name}.ys");
    tool::write(&work.join(&file), ys)?;
    let log = format!("{name}.log");
    let tmp = tool::ShortTmp::new()?; // ABC leaves its folder there when it fails
    tool::run(
        work,
        "yosys",
        &["-q", "-e", ".*", "-l", &log, "-s", &file],
        &[("TMPDIR", tmp.as_str())],
        &format!("{name}.out"),
    )
    .map(|_| ())
    .map_err(|e| err!(707, "Yosys {} failed (log {}/{}):\n{}", name, work.display(), log, e))
}

/// The `design` block of `stat -json`: cells by type and area.
fn parse_stat(json: &str) -> Result<(BTreeMap<String, usize>, f64)> {
    let design = &json[json.rfind("\"design\"").ok_or_else(|| err!(707, "stat.json has no design block"))?..];
    let area = design
        .find("\"area\":")
        .and_then(|i| design[i + 7..].split([',', '\n']).next())
        .and_then(|s| s.trim().parse::<f64>().ok())
        .unwrap_or(0.0);
    let start = design.find("\"num_cells_by_type\"").ok_or_else(|| err!(707, "stat.json has no num_cells_by_type"))?;
    let body = &design[start..];
    let body = &body[body.find('{').unwrap_or(0) + 1..body.find('}').unwrap_or(body.len())];
    let mut counts = BTreeMap::new();
    for entry in body.split(',').filter(|e| !e.trim().is_empty()) {
        let (k, n) = entry.rsplit_once(':').ok_or_else(|| err!(707, "stat.json entry `{}`", entry.trim()))?;
        let k = k.trim().trim_matches('"').replace("\\\\", "\\");
        let n = n.trim().parse::<usize>().map_err(|_| err!(707, "stat.json count `{}`", n.trim()))?;
        counts.insert(k, n);
    }
    Ok((counts, area))
}

// ---- Liberty function -> Verilog ------------------------------------------------------------
// Liberty: `!x` and `x'` not, `^` xor, `&` `*` or juxtaposition and, `|` `+` or, 0/1 constants.
// Precedence as OpenSTA parses it (tightest first): not, ^, and, or. Verilog's differs
// (& binds tighter than ^), so the output is fully parenthesised.

#[derive(Debug, Clone, PartialEq)]
enum Expr {
    Var(String),
    Const(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Id(String),
    Op(char),
}

fn lex(f: &str) -> Result<Vec<Tok>> {
    let mut out = Vec::new();
    let cs: Vec<char> = f.chars().collect();
    let mut i = 0;
    while i < cs.len() {
        let c = cs[i];
        if c.is_whitespace() {
            i += 1;
        } else if "!'&*|+^()".contains(c) {
            out.push(Tok::Op(c));
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let s = i;
            while i < cs.len() && (cs[i].is_ascii_alphanumeric() || cs[i] == '_') {
                i += 1;
            }
            out.push(Tok::Id(cs[s..i].iter().collect()));
        } else {
            return Err(err!(706, "function \"{}\": unexpected `{}`", f, c));
        }
    }
    Ok(out)
}

struct Parser<'a> {
    toks: Vec<Tok>,
    pos: usize,
    src: &'a str,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.pos)
    }
    fn eat(&mut self, c: char) -> bool {
        if self.peek() == Some(&Tok::Op(c)) {
            self.pos += 1;
            true
        } else {
            false
        }
    }
    fn fail(&self, what: &str) -> crate::error::Error {
        err!(706, "function \"{}\": {} at token {}", self.src, what, self.pos + 1)
    }
    fn or(&mut self) -> Result<Expr> {
        let mut e = self.and()?;
        while self.eat('|') || self.eat('+') {
            e = Expr::Or(Box::new(e), Box::new(self.and()?));
        }
        Ok(e)
    }
    fn and(&mut self) -> Result<Expr> {
        let mut e = self.xor()?;
        loop {
            let explicit = self.eat('&') || self.eat('*');
            // Juxtaposition is AND: another operand starts right here.
            let implicit = matches!(self.peek(), Some(Tok::Id(_)) | Some(Tok::Op('(')) | Some(Tok::Op('!')));
            if !explicit && !implicit {
                return Ok(e);
            }
            e = Expr::And(Box::new(e), Box::new(self.xor()?));
        }
    }
    fn xor(&mut self) -> Result<Expr> {
        let mut e = self.unary()?;
        while self.eat('^') {
            e = Expr::Xor(Box::new(e), Box::new(self.unary()?));
        }
        Ok(e)
    }
    fn unary(&mut self) -> Result<Expr> {
        if self.eat('!') {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut e = match self.peek().cloned() {
            Some(Tok::Op('(')) => {
                self.pos += 1;
                let e = self.or()?;
                if !self.eat(')') {
                    return Err(self.fail("missing `)`"));
                }
                e
            }
            Some(Tok::Id(s)) => {
                self.pos += 1;
                match s.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ if s.starts_with(|c: char| c.is_ascii_digit()) => return Err(self.fail("bad name")),
                    _ => Expr::Var(s),
                }
            }
            _ => return Err(self.fail("expected a pin, constant or `(`")),
        };
        while self.eat('\'') {
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

fn parse(f: &str) -> Result<Expr> {
    let mut p = Parser { toks: lex(f)?, pos: 0, src: f };
    let e = p.or()?;
    if p.pos != p.toks.len() {
        return Err(p.fail("unexpected text"));
    }
    Ok(e)
}

fn verilog(e: &Expr) -> String {
    match e {
        Expr::Var(v) => v.clone(),
        Expr::Const(b) => if *b { "1'b1" } else { "1'b0" }.to_string(),
        Expr::Not(a) => format!("~{}", verilog(a)),
        Expr::And(a, b) => format!("({} & {})", verilog(a), verilog(b)),
        Expr::Or(a, b) => format!("({} | {})", verilog(a), verilog(b)),
        Expr::Xor(a, b) => format!("({} ^ {})", verilog(a), verilog(b)),
    }
}

fn idents(e: &Expr, out: &mut Vec<String>) {
    match e {
        Expr::Var(v) if !out.contains(v) => out.push(v.clone()),
        Expr::Not(a) => idents(a, out),
        Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
            idents(a, out);
            idents(b, out);
        }
        _ => {}
    }
}

fn function_idents(f: &str) -> Result<Vec<String>> {
    let mut v = Vec::new();
    idents(&parse(f)?, &mut v);
    Ok(v)
}

/// Liberty `function` text to a fully parenthesised Verilog expression, e.g.
/// `!(A&B) + C'` -> `(~(A & B) | ~C)`.
pub fn liberty_function_to_verilog(f: &str) -> Result<String> {
    Ok(verilog(&parse(f)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn translates_liberty_operators() {
        let t = |f| liberty_function_to_verilog(f).unwrap();
        assert_eq!(t("!A"), "~A");
        assert_eq!(t("A'"), "~A");
        assert_eq!(t("(A&B)'"), "~(A & B)");
        assert_eq!(t("!(A*B) + C"), "(~(A & B) | C)");
        assert_eq!(t("A B | C"), "((A & B) | C)");
        // ^ binds tighter than & in Liberty (OpenSTA), unlike Verilog.
        assert_eq!(t("A & B ^ C"), "(A & (B ^ C))");
        assert_eq!(t("!A1 !A2"), "(~A1 & ~A2)");
        assert_eq!(t("0"), "1'b0");
        assert!(liberty_function_to_verilog("(A&B").is_err());
        assert!(liberty_function_to_verilog("A &").is_err());
        assert!(liberty_function_to_verilog("A $ B").is_err());
    }

    #[test]
    fn reads_stat_json() {
        let j = r#"{ "modules": { "\\top": { "num_cells_by_type": { "x": 9 } } },
          "design": { "area": 4.000000, "num_cells_by_type": { "test_inv": 1, "$_AND_": 2 } } }"#;
        let (c, a) = parse_stat(j).unwrap();
        assert_eq!(c.get("test_inv"), Some(&1));
        assert_eq!(c.get("$_AND_"), Some(&2));
        assert_eq!(c.len(), 2);
        assert_eq!(a, 4.0);
    }
}
