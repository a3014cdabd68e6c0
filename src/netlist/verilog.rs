//! Gate-level structural Verilog, the subset Yosys (`write_verilog -noattr`) and OpenROAD
//! write for a mapped netlist: modules with ANSI or non-ANSI port lists; `input`, `output`
//! and `wire` declarations, scalar or with a range; instances of cells or of other modules
//! with named connections; `assign`s of nets, bits and constants. Anything else is refused
//! with a numbered error naming its line rather than guessed at.
//!
//! Errors: 801 syntax; 802 buses (ranges, selects, widths that do not match); 803 expressions;
//! 804 other unsupported constructs (parameters, `inout`, `reg`, `always`, gate primitives,
//! positional connections, ...); 805 constants (unsized, x/z, too wide); 807 a name declared
//! twice or a port without a direction.

use super::lex::{Id, Lexer, PResult, is_operator, near};
use super::scope::{Dir, Scope};
use super::{Assign, Conn, Instance, Module, Netlist};
use crate::err;
use crate::error::Result;
use std::collections::{HashMap, HashSet};

/// Port name -> its bits, msb first, in header order.
type Ports = Vec<(String, Vec<String>)>;
/// Per instance, per pin as written: (pin, the connection's bits).
type RawConns = Vec<Vec<(String, Vec<Conn>)>>;

/// Words that start a construct the reader does not support (a cell cannot have these names
/// unless escaped).
const UNSUPPORTED: &[&str] = &[
    "reg",
    "always",
    "initial",
    "parameter",
    "localparam",
    "defparam",
    "function",
    "task",
    "generate",
    "genvar",
    "integer",
    "real",
    "realtime",
    "time",
    "event",
    "specify",
    "specparam",
    "supply0",
    "supply1",
    "tri",
    "tri0",
    "tri1",
    "triand",
    "trior",
    "trireg",
    "wand",
    "wor",
    "uwire",
    "begin",
    "end",
    "fork",
    "primitive",
    "config",
    "macromodule",
    "interface",
    "logic",
];

const PRIMITIVES: &[&str] = &[
    "and", "nand", "or", "nor", "xor", "xnor", "not", "buf", "bufif0", "bufif1", "notif0", "notif1", "pullup",
    "pulldown", "nmos", "pmos", "rnmos", "rpmos", "cmos", "rcmos", "tran", "rtran", "tranif0", "tranif1", "rtranif0",
    "rtranif1",
];

/// Parse a netlist. Instance connections come out bit by bit: a cell pin gets one bit; a port
/// of another module of the netlist gets one entry per port bit (`a[3]` .. `a[0]`).
pub fn parse(src: &str) -> Result<Netlist> {
    let lx = Lexer::new(src);
    let mut rest = lx.skip(src)?;
    let mut netlist = Netlist::default();
    let mut ports: HashMap<String, Ports> = HashMap::new();
    let mut raw: Vec<RawConns> = Vec::new();
    while !rest.is_empty() {
        if rest.starts_with("`timescale") {
            // Harmless for timing a netlist; skipped to the end of its line.
            rest = lx.skip(rest.find('\n').map_or("", |i| &rest[i..]))?;
            continue;
        }
        if rest.starts_with('`') {
            return Err(lx.fail(804, rest, &format!("compiler directive {} is not supported", near(rest))));
        }
        let (r, word) = lx.ident(rest)?;
        if !word.is("module") {
            return Err(lx.fail(804, rest, &format!("expected `module`, found `{}`", word.name)));
        }
        let p = ModuleParser::new(&lx);
        let (r, module, module_ports, conns) = p.module(rest, r)?;
        if netlist.module(&module.name).is_some() {
            return Err(lx.fail(807, rest, &format!("module {} is defined twice", module.name)));
        }
        ports.insert(module.name.clone(), module_ports);
        netlist.modules.push(module);
        raw.push(conns);
        rest = r;
    }
    if netlist.modules.is_empty() {
        return Err(lx.fail(801, rest, "the netlist has no module"));
    }
    bind(&mut netlist, &ports, raw)?;
    Ok(netlist)
}

/// Connections bit by bit, now that every module's ports are known. Errors: 802 a width that
/// does not match the port's or a cell pin's (one bit). A pin that is no port of the module
/// instanced is left for `flatten` to report (812), if that instance is ever reached.
fn bind(netlist: &mut Netlist, ports: &HashMap<String, Ports>, raw: Vec<RawConns>) -> Result<()> {
    for (module, conns) in netlist.modules.iter_mut().zip(raw) {
        for (inst, conns) in module.instances.iter_mut().zip(conns) {
            let child = ports.get(&inst.cell);
            for (pin, bits) in conns {
                let port = child.and_then(|p| p.iter().find(|(name, _)| *name == pin));
                match (child, port) {
                    (_, Some((_, pbits))) if pbits.len() == bits.len() => {
                        inst.conns.extend(pbits.iter().cloned().zip(bits));
                    }
                    (_, Some((_, pbits))) => {
                        return Err(err!(
                            802,
                            "verilog line {}: instance {} pin {}: port of {} bits, connection of {} bits",
                            inst.line,
                            inst.name,
                            pin,
                            pbits.len(),
                            bits.len()
                        ));
                    }
                    (Some(_), None) => inst.conns.extend(bits.into_iter().map(|b| (pin.clone(), b))),
                    (None, None) if bits.len() == 1 => inst.conns.extend(bits.into_iter().map(|b| (pin.clone(), b))),
                    (None, None) => {
                        return Err(err!(
                            802,
                            "verilog line {}: instance {} pin {}: a cell pin is one bit, the connection is {} bits",
                            inst.line,
                            inst.name,
                            pin,
                            bits.len()
                        ));
                    }
                }
            }
        }
    }
    Ok(())
}

/// One module, from `module` to `endmodule`.
struct ModuleParser<'l, 'a> {
    lx: &'l Lexer<'a>,
    m: Module,
    scope: Scope,
    /// Non-ANSI header: port names in order, bits resolved at `endmodule`.
    header: Vec<String>,
    /// The same names, for lookups (netlists out of place and route have thousands of ports).
    header_set: HashSet<String>,
    ansi: bool,
    ports: Ports,
    raw: RawConns,
    instance_names: HashSet<String>,
}

impl<'l, 'a> ModuleParser<'l, 'a> {
    fn new(lx: &'l Lexer<'a>) -> Self {
        ModuleParser {
            lx,
            m: Module::default(),
            scope: Scope::default(),
            header: Vec::new(),
            header_set: HashSet::new(),
            ansi: false,
            ports: Vec::new(),
            raw: Vec::new(),
            instance_names: HashSet::new(),
        }
    }

    /// `at` is at the `module` keyword, `s` after it.
    fn module(mut self, at: &'a str, s: &'a str) -> Result<(&'a str, Module, Ports, RawConns)> {
        let lx = self.lx;
        self.m.line = lx.line(at);
        let (mut s, name) = lx.ident(s)?;
        self.m.name = name.name.to_string();
        if lx.peek(s, '#') {
            return Err(lx.fail(804, s, "module parameters are not supported"));
        }
        if lx.peek(s, '(') {
            s = self.port_list(lx.punct(s, '(')?)?;
            s = lx.punct(s, ')')?;
        }
        s = lx.punct(s, ';')?;
        loop {
            if s.is_empty() {
                return Err(lx.fail(801, s, &format!("module {} has no `endmodule`", self.m.name)));
            }
            let at = s;
            let (r, word) = lx.ident(s)?;
            let keyword = if word.escaped { "" } else { word.name };
            s = match keyword {
                "endmodule" => return self.finish(at, r),
                "input" => self.decl(r, Some(Dir::Input))?,
                "output" => self.decl(r, Some(Dir::Output))?,
                "wire" => self.decl(r, None)?,
                "assign" => self.assign(r)?,
                "inout" => return Err(lx.fail(804, at, "inout ports are not supported")),
                "module" => {
                    return Err(lx.fail(801, at, &format!("module {} has no `endmodule`", self.m.name)));
                }
                k if UNSUPPORTED.contains(&k) => return Err(lx.fail(804, at, &format!("`{}` is not supported", k))),
                // A primitive has positional terminals; `nand u1 (.A(a), ...)` is read as a
                // cell named nand, as cells of that name exist in tests and in netlists written for them.
                k if PRIMITIVES.contains(&k) && !self.named_instance(r) => {
                    return Err(lx.fail(804, at, &format!("gate primitive `{}` is not supported", k)));
                }
                _ => self.instance(at, r, word)?,
            };
        }
    }

    fn finish(mut self, at: &'a str, s: &'a str) -> Result<(&'a str, Module, Ports, RawConns)> {
        for name in std::mem::take(&mut self.header) {
            match self.scope.nets.get(&name) {
                Some(net) if net.dir.is_some() => {
                    self.m.ports.extend(net.bits.iter().cloned());
                    self.ports.push((name, net.bits.clone()));
                }
                _ => {
                    return Err(self.lx.fail(
                        807,
                        at,
                        &format!("port {} of module {} has no input or output declaration", name, self.m.name),
                    ));
                }
            }
        }
        for name in &self.scope.order {
            let net = &self.scope.nets[name];
            if net.dir.is_none() {
                self.m.wires.extend(net.bits.iter().cloned());
            }
        }
        Ok((s, self.m, self.ports, self.raw))
    }

    /// `[msb:lsb]` if present.
    fn range(&self, s: &'a str) -> PResult<'a, Option<(u64, u64)>> {
        let lx = self.lx;
        if !lx.peek(s, '[') {
            return Ok((s, None));
        }
        let bad = |r: &str| lx.fail(802, r, &format!("a range must be [integer:integer], found {}", near(r)));
        let r = lx.punct(s, '[')?;
        let (r, msb) = lx.uint(r, 802)?.ok_or_else(|| bad(r))?;
        if !lx.peek(r, ':') {
            return Err(bad(r));
        }
        let r = lx.punct(r, ':')?;
        let (r, lsb) = lx.uint(r, 802)?.ok_or_else(|| bad(r))?;
        if !lx.peek(r, ']') {
            return Err(bad(r));
        }
        Ok((lx.punct(r, ']')?, Some((msb, lsb))))
    }

    /// After `input`/`output`: optional `wire`, no `reg`, optional `signed`, optional range.
    fn decl_head(&self, s: &'a str, dir: Option<Dir>) -> PResult<'a, Option<(u64, u64)>> {
        let lx = self.lx;
        let mut s = s;
        for kw in ["wire", "reg", "signed"] {
            if kw == "wire" && dir.is_none() {
                continue;
            }
            if let Ok((r, w)) = lx.ident(s) {
                if w.is("reg") {
                    return Err(lx.fail(804, s, "`reg` is not supported"));
                }
                if w.is(kw) {
                    s = r;
                }
            }
        }
        self.range(s)
    }

    /// Declare one name with its direction (None for a wire).
    fn declare(&mut self, at: &'a str, name: &str, range: Option<(u64, u64)>, dir: Option<Dir>) -> Result<()> {
        let lx = self.lx;
        if dir.is_some() && !self.ansi && !self.header_set.contains(name) {
            return Err(lx.fail(807, at, &format!("{} is declared as a port but is not in the port list", name)));
        }
        let net = self.scope.declare(lx, at, name, range)?;
        let Some(dir) = dir else { return Ok(()) };
        match net.dir {
            Some(d) if d == dir => Ok(()),
            Some(_) => Err(lx.fail(807, at, &format!("port {} is declared both input and output", name))),
            None => {
                net.dir = Some(dir);
                let list = if dir == Dir::Input { &mut self.m.inputs } else { &mut self.m.outputs };
                list.extend(net.bits.iter().cloned());
                Ok(())
            }
        }
    }

    /// Non-ANSI `(a, b)` or ANSI `(input [3:0] a, b, output y)` port lists.
    fn port_list(&mut self, mut s: &'a str) -> Result<&'a str> {
        let lx = self.lx;
        let mut head: Option<(Dir, Option<(u64, u64)>)> = None;
        let mut first = true;
        while !lx.peek(s, ')') {
            let at = s;
            let (mut r, mut id) = lx.ident(s)?;
            if id.is("inout") {
                return Err(lx.fail(804, at, "inout ports are not supported"));
            }
            let dir = if id.is("input") {
                Some(Dir::Input)
            } else if id.is("output") {
                Some(Dir::Output)
            } else {
                None
            };
            if first {
                self.ansi = dir.is_some();
                first = false;
            }
            if let Some(dir) = dir {
                if !self.ansi {
                    return Err(lx.fail(801, at, "a port list mixes ANSI and non-ANSI ports"));
                }
                let (r2, range) = self.decl_head(r, Some(dir))?;
                head = Some((dir, range));
                (r, id) = lx.ident(r2)?;
            }
            if lx.peek(r, '[') || lx.peek(r, '.') || lx.peek(r, '{') {
                return Err(lx.fail(804, r, &format!("port expression at {} is not supported", id.name)));
            }
            match head {
                Some((dir, range)) => {
                    self.declare(at, id.name, range, Some(dir))?;
                    let bits = self.scope.nets[id.name].bits.clone();
                    if self.ports.iter().any(|(n, _)| *n == id.name) {
                        return Err(lx.fail(807, at, &format!("port {} is listed twice", id.name)));
                    }
                    self.m.ports.extend(bits.iter().cloned());
                    self.ports.push((id.name.to_string(), bits));
                }
                None if !self.header_set.insert(id.name.to_string()) => {
                    return Err(lx.fail(807, at, &format!("port {} is listed twice", id.name)));
                }
                None => self.header.push(id.name.to_string()),
            }
            s = r;
            if !lx.peek(s, ')') {
                s = lx.punct(s, ',')?;
            }
        }
        Ok(s)
    }

    /// `input [3:0] a, b;`, `wire w;` or `wire w = x;` after the keyword.
    fn decl(&mut self, s: &'a str, dir: Option<Dir>) -> Result<&'a str> {
        let lx = self.lx;
        if dir.is_some() && self.ansi {
            return Err(lx.fail(807, s, "ports are already declared in the ANSI module header"));
        }
        let (mut s, range) = self.decl_head(s, dir)?;
        loop {
            let at = s;
            let (r, id) = lx.ident(s)?;
            if lx.peek(r, '[') {
                return Err(lx.fail(804, r, &format!("array {} is not supported", id.name)));
            }
            self.declare(at, id.name, range, dir)?;
            let mut r = r;
            if lx.peek(r, '=') {
                // `wire w = x;` is `wire w; assign w = x;`
                let bits = self.scope.nets[id.name].bits.iter().map(|b| Conn::Net(b.clone())).collect();
                r = self.assign_rhs(at, lx.punct(r, '=')?, bits)?;
            }
            if lx.peek(r, ';') {
                return lx.punct(r, ';');
            }
            s = lx.punct(r, ',')?;
        }
    }

    /// `assign a = b, c[1:0] = {d, 1'b0};` after `assign`.
    fn assign(&mut self, mut s: &'a str) -> Result<&'a str> {
        let lx = self.lx;
        if lx.peek(s, '#') || lx.peek(s, '(') {
            return Err(lx.fail(804, s, "assign delays and strengths are not supported"));
        }
        loop {
            let at = s;
            let (r, lhs) = lx.operand(s, &mut self.scope)?;
            if lhs.iter().any(|c| matches!(c, Conn::Const(_))) {
                return Err(lx.fail(803, at, "the left side of an assign must be nets"));
            }
            if !lx.peek(r, '=') || r.starts_with("==") {
                let code = if is_operator(r) { 803 } else { 801 };
                return Err(lx.fail(code, r, &format!("expected `=`, found {}", near(r))));
            }
            let r = self.assign_rhs(at, lx.punct(r, '=')?, lhs)?;
            if lx.peek(r, ';') {
                return lx.punct(r, ';');
            }
            s = lx.punct(r, ',')?;
        }
    }

    /// The right side of `lhs = ...`, bit by bit into `assigns`.
    fn assign_rhs(&mut self, at: &'a str, s: &'a str, lhs: Vec<Conn>) -> Result<&'a str> {
        let lx = self.lx;
        let (r, rhs) = lx.operand(s, &mut self.scope)?;
        if !lx.peek(r, ';') && !lx.peek(r, ',') && is_operator(r) {
            return Err(lx.fail(803, r, &format!("expressions are not supported, found {}", near(r))));
        }
        if lhs.len() != rhs.len() {
            return Err(lx.fail(802, at, &format!("assign of {} bits from {} bits", lhs.len(), rhs.len())));
        }
        let line = lx.line(at);
        for (l, r) in lhs.into_iter().zip(rhs) {
            if let Conn::Net(lhs) = l {
                self.m.assigns.push(Assign { lhs, rhs: r, line });
            }
        }
        Ok(r)
    }

    /// Whether `s` goes on as `name ( .`, an instance with named connections.
    fn named_instance(&self, s: &'a str) -> bool {
        let lx = self.lx;
        match lx.ident(s) {
            Ok((r, _)) if lx.peek(r, '(') => lx.punct(r, '(').is_ok_and(|r| lx.peek(r, '.')),
            _ => false,
        }
    }

    /// `CELL inst ( .A(n1), .Y(n2) );` with the cell name already read.
    fn instance(&mut self, at: &'a str, s: &'a str, cell: Id<'a>) -> Result<&'a str> {
        let lx = self.lx;
        if lx.peek(s, '#') {
            return Err(lx.fail(804, s, "instance parameters are not supported"));
        }
        let (s, name) = lx
            .ident(s)
            .map_err(|_| lx.fail(804, at, &format!("unsupported construct starting with `{}`", cell.name)))?;
        if lx.peek(s, '[') {
            return Err(lx.fail(804, s, &format!("instance array {} is not supported", name.name)));
        }
        if !lx.peek(s, '(') {
            return Err(lx.fail(804, at, &format!("unsupported construct `{} {}`", cell.name, name.name)));
        }
        let mut s = lx.punct(s, '(')?;
        let mut conns: Vec<(String, Vec<Conn>)> = Vec::new();
        while !lx.peek(s, ')') {
            if !lx.peek(s, '.') || s.starts_with(".*") {
                return Err(lx.fail(804, s, &format!("instance {}: only named connections are supported", name.name)));
            }
            let (r, pin) = lx.ident(lx.punct(s, '.')?)?;
            if conns.iter().any(|(p, _)| *p == pin.name) {
                return Err(lx.fail(807, s, &format!("instance {}: pin {} is connected twice", name.name, pin.name)));
            }
            let mut r = lx.punct(r, '(')?;
            if !lx.peek(r, ')') {
                let (r2, bits) = lx.operand(r, &mut self.scope)?;
                if !lx.peek(r2, ')') && is_operator(r2) {
                    return Err(lx.fail(803, r2, &format!("expressions are not supported, found {}", near(r2))));
                }
                conns.push((pin.name.to_string(), bits));
                r = r2;
            }
            s = lx.punct(r, ')')?;
            if !lx.peek(s, ')') {
                s = lx.punct(s, ',')?;
            }
        }
        let s = lx.punct(s, ')')?;
        if lx.peek(s, ',') {
            return Err(lx.fail(804, s, "several instances in one statement are not supported"));
        }
        let s = lx.punct(s, ';')?;
        if !self.instance_names.insert(name.name.to_string()) {
            return Err(lx.fail(807, at, &format!("instance {} is defined twice", name.name)));
        }
        let line = lx.line(at);
        self.m.instances.push(Instance {
            cell: cell.name.to_string(),
            name: name.name.to_string(),
            conns: Vec::new(),
            line,
        });
        self.raw.push(conns);
        Ok(s)
    }
}
