//! The DC files a job writes (`dc.csv`, `dc_curves/<variant cell>.csv`), read back by a reader
//! of the tests' own (by header name, every column; a missing, extra, doubled or unparsed
//! column, a row of the wrong width or a non-finite number is an error) and held against
//! sources that share nothing with the writer:
//!
//! - the reference playback (`verify::reference::dc`, the `.op` deck that shares only the kit
//!   netlist): VOL and VOH against `.op` at the rails, VIL and VIH against where the slope of
//!   the fine stencil reaches unity, NML and NMH against VIL - VOL and VOH - VIH recomputed from
//!   the reference's own values (sign and unit included), every curve point the reference
//!   visited, all within `DC_PLAYBACK` (P6's 15 mV);
//! - the cell's function as the kit states it, evaluated here by an evaluator of this file (not
//!   `logic/`): the rows of a variant are exactly its sensitised states, each once, with the
//!   sense the function gives; the identity columns are the variant the test asked for; the
//!   sense also against the reference's output at the two rails (`SENSE`);
//! - the curve file itself: the point count, the largest step between neighbours, the largest
//!   gain no step exceeds (`DC_DIGITS`, the files' printed precision), the note;
//! - bounds: largest step within `DC_REFINE`, hysteresis within `DC_HYSTERESIS` and not below 0;
//! - what was measured (the transfers in memory): every number column within `DC_DIGITS`.

use super::DcFix;
use meltcalc::verify::bound::{DC_DIGITS, DC_GAIN_DIGITS, DC_HYSTERESIS, DC_PLAYBACK, DC_REFINE, SENSE, Side, worst};
use meltcalc::verify::dc::{Played, unity_offset};
use meltcalc::verify::figure::Figure;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Columns of `dc.csv`, each exactly once, in any order.
pub const DC_COLUMNS: [&str; 20] = [
    "cell",
    "level",
    "device",
    "terminal",
    "variant_cell",
    "related_pin",
    "pin",
    "when",
    "sense",
    "vol_v",
    "voh_v",
    "vil_v",
    "vih_v",
    "nml_v",
    "nmh_v",
    "max_gain",
    "hysteresis_v",
    "curve_points",
    "max_step_v",
    "note",
];

/// Columns of `dc_curves/<variant cell>.csv`.
pub const CURVE_COLUMNS: [&str; 5] = ["related_pin", "pin", "when", "vin_v", "vout_v"];

/// The records of a CSV text, one per line: fields split at commas outside double quotes, `""`
/// inside quotes one quote. A quote that does not close on its line, a quote inside an
/// unquoted field or text after a closing quote is an error naming the line.
pub fn records(text: &str) -> Result<Vec<Vec<String>>, String> {
    let mut out = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let bad = |what: &str| Err(format!("line {}: {what}: {line}", n + 1));
        let (mut fields, mut cur) = (Vec::new(), String::new());
        let (mut inside, mut closed) = (false, false);
        let mut chars = line.chars().peekable();
        while let Some(c) = chars.next() {
            match c {
                '"' if inside && chars.peek() == Some(&'"') => {
                    chars.next();
                    cur.push('"');
                }
                '"' if inside => (inside, closed) = (false, true),
                '"' if cur.is_empty() && !closed => inside = true,
                '"' => return bad("a stray quote"),
                ',' if !inside => {
                    fields.push(std::mem::take(&mut cur));
                    closed = false;
                }
                _ if closed => return bad("text after a closing quote"),
                c => cur.push(c),
            }
        }
        if inside {
            return bad("a quote that does not close");
        }
        fields.push(cur);
        out.push(fields);
    }
    Ok(out)
}

/// The rows of a CSV text by header name: the header must hold every column of `want` once
/// and no other; every row as many fields. Each row is returned in `want`'s order, with its
/// line number.
pub fn table(text: &str, want: &[&str], file: &str) -> Result<Vec<(usize, Vec<String>)>, String> {
    let recs = records(text).map_err(|e| format!("{file}: {e}"))?;
    let Some((head, rows)) = recs.split_first() else { return Err(format!("{file}: empty, no header")) };
    let mut at = Vec::new();
    for w in want {
        match head.iter().filter(|h| h == w).count() {
            1 => at.push(head.iter().position(|h| h == w).unwrap()),
            0 => return Err(format!("{file}: column {w} missing from the header")),
            n => return Err(format!("{file}: column {w} {n} times in the header")),
        }
    }
    if let Some(extra) = head.iter().find(|h| !want.contains(&h.as_str())) {
        return Err(format!("{file}: column {extra:?} is not one of the file's"));
    }
    rows.iter()
        .enumerate()
        .map(|(k, r)| {
            if r.len() != head.len() {
                return Err(format!("{file} line {}: {} fields under {} columns", k + 2, r.len(), head.len()));
            }
            Ok((k + 2, at.iter().map(|&i| r[i].clone()).collect()))
        })
        .collect()
}

fn number(v: &str, col: &str, at: &str) -> Result<f64, String> {
    v.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| format!("{at}: {col} {v:?} is not a finite number"))
}

fn maybe(v: &str, col: &str, at: &str) -> Result<Option<f64>, String> {
    if v.is_empty() { Ok(None) } else { number(v, col, at).map(Some) }
}

/// One row of `dc.csv`, every column parsed.
#[derive(Debug, Clone, PartialEq)]
pub struct DcRow {
    pub line: usize,
    pub cell: String,
    pub level: String,
    pub device: String,
    pub terminal: String,
    pub variant_cell: String,
    pub related_pin: String,
    pub pin: String,
    pub when: String,
    pub sense: String,
    pub vol: f64,
    pub voh: f64,
    pub vil: Option<f64>,
    pub vih: Option<f64>,
    pub nml: Option<f64>,
    pub nmh: Option<f64>,
    pub max_gain: f64,
    pub hysteresis: f64,
    pub curve_points: usize,
    pub max_step: f64,
    pub note: String,
}

/// `dc.csv` read by its header.
pub fn read_dc_csv(text: &str) -> Result<Vec<DcRow>, String> {
    table(text, &DC_COLUMNS, "dc.csv")?
        .into_iter()
        .map(|(line, f)| {
            let at = format!("dc.csv line {line}");
            let n = |k: usize| number(&f[k], DC_COLUMNS[k], &at);
            let m = |k: usize| maybe(&f[k], DC_COLUMNS[k], &at);
            Ok(DcRow {
                line,
                cell: f[0].clone(),
                level: f[1].clone(),
                device: f[2].clone(),
                terminal: f[3].clone(),
                variant_cell: f[4].clone(),
                related_pin: f[5].clone(),
                pin: f[6].clone(),
                when: f[7].clone(),
                sense: f[8].clone(),
                vol: n(9)?,
                voh: n(10)?,
                vil: m(11)?,
                vih: m(12)?,
                nml: m(13)?,
                nmh: m(14)?,
                max_gain: n(15)?,
                hysteresis: n(16)?,
                curve_points: f[17].parse().map_err(|_| format!("{at}: curve_points {:?} is not a count", f[17]))?,
                max_step: n(18)?,
                note: f[19].clone(),
            })
        })
        .collect()
}

/// A state as the files name it: related pin, pin, side inputs and their levels.
pub type StateKey = (String, String, BTreeMap<String, bool>);

/// The side inputs of a written `when` (`!A&B`; empty for none). A literal that is not a pin
/// name, or a pin named twice, is an error.
pub fn side_of(when: &str) -> Result<BTreeMap<String, bool>, String> {
    let mut side = BTreeMap::new();
    if when.is_empty() {
        return Ok(side);
    }
    for lit in when.split('&') {
        let (name, level) = match lit.strip_prefix('!') {
            Some(n) => (n, false),
            None => (lit, true),
        };
        let ok = name.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !ok || side.insert(name.to_string(), level).is_some() {
            return Err(format!("when {when:?}: {lit:?} is not a pin, or names one twice"));
        }
    }
    Ok(side)
}

/// `dc_curves/<variant cell>.csv`: each state's points in file order, the states in the order
/// they first appear. A state whose points are not one block, or inputs not ascending, is an
/// error.
pub fn read_curves(text: &str, file: &str) -> Result<Vec<(StateKey, Vec<(f64, f64)>)>, String> {
    let mut out: Vec<(StateKey, Vec<(f64, f64)>)> = Vec::new();
    for (line, f) in table(text, &CURVE_COLUMNS, file)? {
        let at = format!("{file} line {line}");
        let key = (f[0].clone(), f[1].clone(), side_of(&f[2]).map_err(|e| format!("{at}: {e}"))?);
        let p = (number(&f[3], "vin_v", &at)?, number(&f[4], "vout_v", &at)?);
        let same = out.last().is_some_and(|(k, _)| *k == key);
        if same {
            let pts = &mut out.last_mut().unwrap().1;
            if pts.last().is_some_and(|q| q.0 >= p.0) {
                return Err(format!("{at}: input {} V not above the previous point's", p.0));
            }
            pts.push(p);
        } else if out.iter().any(|(k, _)| *k == key) {
            return Err(format!("{at}: state {key:?} in two blocks"));
        } else {
            out.push((key, vec![p]));
        }
    }
    Ok(out)
}

/// `read_curves`, each text read once per test binary (the fault tests hold many edits of the
/// same files).
fn read_curves_once(text: &str, file: &str) -> Result<Vec<(StateKey, Vec<(f64, f64)>)>, String> {
    type Read = Result<Vec<(StateKey, Vec<(f64, f64)>)>, String>;
    static SEEN: std::sync::Mutex<BTreeMap<(String, String), Read>> = std::sync::Mutex::new(BTreeMap::new());
    let key = (file.to_string(), text.to_string());
    if let Some(r) = SEEN.lock().unwrap().get(&key) {
        return r.clone();
    }
    let r = read_curves(text, file);
    SEEN.lock().unwrap().insert(key, r.clone());
    r
}

/// A Liberty `function` as the kit writes it, evaluated here: `!x`, `x'`, `^`, `&` `*` or
/// juxtaposition, `|` `+`, parentheses, 0 and 1; tightest first not, xor, and, or.
#[derive(Debug, Clone, PartialEq)]
pub enum Fun {
    Var(String),
    Const(bool),
    Not(Box<Fun>),
    Op(char, Box<Fun>, Box<Fun>),
}

struct Parser {
    toks: Vec<String>,
    at: usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.toks.get(self.at).map(String::as_str)
    }
    fn next(&mut self) -> Option<String> {
        self.at += 1;
        self.toks.get(self.at - 1).cloned()
    }
    fn or(&mut self) -> Result<Fun, String> {
        let mut a = self.and()?;
        while matches!(self.peek(), Some("|" | "+")) {
            self.next();
            a = Fun::Op('|', Box::new(a), Box::new(self.and()?));
        }
        Ok(a)
    }
    fn and(&mut self) -> Result<Fun, String> {
        let mut a = self.xor()?;
        loop {
            match self.peek() {
                Some("&" | "*") => {
                    self.next();
                }
                Some(t) if t == "(" || t == "!" || t.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {}
                _ => return Ok(a),
            }
            a = Fun::Op('&', Box::new(a), Box::new(self.xor()?));
        }
    }
    fn xor(&mut self) -> Result<Fun, String> {
        let mut a = self.not()?;
        while self.peek() == Some("^") {
            self.next();
            a = Fun::Op('^', Box::new(a), Box::new(self.not()?));
        }
        Ok(a)
    }
    fn not(&mut self) -> Result<Fun, String> {
        let mut a = match self.next().as_deref() {
            Some("!") => Fun::Not(Box::new(self.not()?)),
            Some("(") => {
                let a = self.or()?;
                if self.next().as_deref() != Some(")") {
                    return Err("a parenthesis that does not close".into());
                }
                a
            }
            Some("0") => Fun::Const(false),
            Some("1") => Fun::Const(true),
            Some(t) if t.chars().next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') => Fun::Var(t.to_string()),
            t => return Err(format!("{t:?} where a term belongs")),
        };
        while self.peek() == Some("'") {
            self.next();
            a = Fun::Not(Box::new(a));
        }
        Ok(a)
    }
}

impl Fun {
    pub fn parse(text: &str) -> Result<Fun, String> {
        let mut toks = Vec::new();
        let mut chars = text.chars().peekable();
        while let Some(c) = chars.next() {
            match c {
                c if c.is_whitespace() => {}
                '!' | '\'' | '^' | '&' | '*' | '|' | '+' | '(' | ')' => toks.push(c.to_string()),
                c if c.is_ascii_alphanumeric() || c == '_' => {
                    let mut t = c.to_string();
                    while let Some(&d) = chars.peek().filter(|d| d.is_ascii_alphanumeric() || **d == '_') {
                        t.push(d);
                        chars.next();
                    }
                    toks.push(t);
                }
                c => return Err(format!("function {text:?}: {c:?}")),
            }
        }
        let mut p = Parser { toks, at: 0 };
        let f = p.or().map_err(|e| format!("function {text:?}: {e}"))?;
        if p.at != p.toks.len() {
            return Err(format!("function {text:?}: text after the expression"));
        }
        Ok(f)
    }

    pub fn vars(&self, into: &mut BTreeSet<String>) {
        match self {
            Fun::Var(v) => {
                into.insert(v.clone());
            }
            Fun::Const(_) => {}
            Fun::Not(a) => a.vars(into),
            Fun::Op(_, a, b) => {
                a.vars(into);
                b.vars(into);
            }
        }
    }

    pub fn eval(&self, at: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Fun::Var(v) => *at.get(v).ok_or_else(|| format!("{v} has no level"))?,
            Fun::Const(c) => *c,
            Fun::Not(a) => !a.eval(at)?,
            Fun::Op(op, a, b) => {
                let (a, b) = (a.eval(at)?, b.eval(at)?);
                match op {
                    '&' => a && b,
                    '|' => a || b,
                    _ => a ^ b,
                }
            }
        })
    }
}

/// Every sensitised state of the cell by its kit functions: per output and per input the
/// function names, each level of the function's other inputs under which the output follows
/// the input; the sense the function gives (the output's level with the input high).
pub fn sensitised(setup: &meltcalc::characterize::Setup) -> Result<Vec<(StateKey, &'static str)>, String> {
    use meltcalc::liberty::model::Direction;
    let mut out = Vec::new();
    for p in setup.kit_cell().pins.iter().filter(|p| p.direction == Direction::Output) {
        let text = p.function.as_deref().ok_or_else(|| format!("output {} has no function", p.name))?;
        let f = Fun::parse(text)?;
        let mut vars = BTreeSet::new();
        f.vars(&mut vars);
        for input in &vars {
            let others: Vec<&String> = vars.iter().filter(|v| *v != input).collect();
            for mask in 0..1u32 << others.len() {
                let side: BTreeMap<String, bool> =
                    others.iter().enumerate().map(|(k, o)| ((*o).clone(), mask >> k & 1 == 1)).collect();
                let level = |x: bool| {
                    let mut at = side.clone();
                    at.insert(input.clone(), x);
                    f.eval(&at)
                };
                let (lo, hi) = (level(false)?, level(true)?);
                if lo != hi {
                    let sense = if hi { "positive_unate" } else { "negative_unate" };
                    out.push(((input.clone(), p.name.clone(), side), sense));
                }
            }
        }
    }
    Ok(out)
}

/// The identity columns the test expects of a variant: cell, level, device, terminal and
/// variant cell (`<cell>__obd_<level>_<device>`, `_gs` for a gate-source source), from the
/// variant the test asked for.
pub fn identity(fix: &DcFix) -> [String; 5] {
    let cell = fix.setup.base.name.clone();
    match &fix.variant.scenario {
        None => [cell.clone(), "fresh".into(), String::new(), String::new(), cell],
        Some(sc) => {
            let gs = fix.variant.terminal == meltcalc::deck::Terminal::Source;
            let vc = format!(
                "{cell}__obd_{}_{}{}",
                sc.level.to_lowercase(),
                fix.variant.device.to_lowercase(),
                if gs { "_gs" } else { "" }
            );
            [cell, sc.level.clone(), fix.variant.device.clone(), if gs { "gs" } else { "gd" }.into(), vc]
        }
    }
}

/// The written DC files of one output folder: `dc.csv` and every `dc_curves/*.csv` by its
/// stem (the variant cell).
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub csv: String,
    pub curves: BTreeMap<String, String>,
}

pub fn read_out(out: &Path) -> Result<Written, String> {
    let csv = std::fs::read_to_string(out.join("dc.csv")).map_err(|e| format!("{}/dc.csv: {e}", out.display()))?;
    let dir = out.join("dc_curves");
    let mut curves = BTreeMap::new();
    for e in std::fs::read_dir(&dir).map_err(|e| format!("{}: {e}", dir.display()))? {
        let p = e.map_err(|e| format!("{}: {e}", dir.display()))?.path();
        let stem = p.file_stem().and_then(|s| s.to_str()).unwrap_or_default().to_string();
        if p.extension().is_none_or(|x| x != "csv") || stem.is_empty() {
            return Err(format!("{}: not a curve file", p.display()));
        }
        curves.insert(stem, std::fs::read_to_string(&p).map_err(|e| format!("{}: {e}", p.display()))?);
    }
    Ok(Written { csv, curves })
}

/// The largest |output change| between neighbouring points.
pub fn largest_step(curve: &[(f64, f64)]) -> f64 {
    curve.windows(2).map(|w| (w[1].1 - w[0].1).abs()).fold(0.0, f64::max)
}

/// The curve at `x`, linear between its points (None outside).
pub fn at(curve: &[(f64, f64)], x: f64) -> Option<f64> {
    curve.windows(2).find(|w| w[0].0 <= x && x <= w[1].0).map(|w| {
        let (a, b) = (w[0], w[1]);
        a.1 + (b.1 - a.1) * (x - a.0) / (b.0 - a.0)
    })
}

/// What `hold` found: every figure, and the faults that are not values (a curve's point count
/// not its row's, a note that does not fit the row, a curve not from 0 V to VDD), each of which
/// fails the check as a missed figure does.
#[derive(Debug, Clone)]
pub struct Held {
    pub figs: Vec<Figure>,
    pub errors: Vec<String>,
}

impl Held {
    /// The figures, or the faults that are not values.
    pub fn figures(self) -> Result<Vec<Figure>, String> {
        if self.errors.is_empty() { Ok(self.figs) } else { Err(self.errors.join("\n")) }
    }
    /// Passes: no fault that is not a value, and every figure met.
    pub fn passes(&self) -> bool {
        self.errors.is_empty() && self.figs.iter().all(Figure::met)
    }
}

/// Every figure of the written files of `fixes` (each variant with its reference playback),
/// named `dc_files.<variant>.<state>.<what>`. An error: a file, column, row or state missing or
/// extra, an identity column not the variant's, a state not the function's, a sense not the
/// function's, an empty margin where the reference has one.
pub fn hold(w: &Written, fixes: &[(&DcFix, &[Played])]) -> Result<Held, String> {
    let rows = read_dc_csv(&w.csv)?;
    let ids: Vec<[String; 5]> = fixes.iter().map(|(f, _)| identity(f)).collect();
    if let Some(r) = rows.iter().find(|r| !ids.iter().any(|id| id[4] == r.variant_cell)) {
        return Err(format!("dc.csv line {}: variant cell {:?} was not asked for", r.line, r.variant_cell));
    }
    if let Some(vc) = w.curves.keys().find(|vc| !ids.iter().any(|id| id[4] == **vc)) {
        return Err(format!("dc_curves/{vc}.csv: a variant not asked for"));
    }
    let (mut figs, mut errors) = (Vec::new(), Vec::new());
    for ((fix, played), id) in fixes.iter().zip(&ids) {
        let vc = &id[4];
        let mine: Vec<&DcRow> = rows.iter().filter(|r| r.variant_cell == *vc).collect();
        let want = sensitised(fix.setup)?;
        let file = format!("dc_curves/{vc}.csv");
        let curves = read_curves_once(w.curves.get(vc).ok_or_else(|| format!("{file}: missing"))?, &file)?;
        let mut seen = Vec::new();
        for r in &mine {
            let got = [&r.cell, &r.level, &r.device, &r.terminal, &r.variant_cell];
            for ((col, g), e) in DC_COLUMNS.iter().zip(got).zip(id) {
                if g != e {
                    return Err(format!("dc.csv line {}: {col} {g:?}, the variant's is {e:?}", r.line));
                }
            }
            let key: StateKey = (r.related_pin.clone(), r.pin.clone(), side_of(&r.when)?);
            let Some((_, sense)) = want.iter().find(|(k, _)| *k == key) else {
                return Err(format!("dc.csv line {}: {key:?} is not a sensitised state of {vc}", r.line));
            };
            if r.sense != *sense {
                return Err(format!("dc.csv line {}: sense {:?}, the function's is {sense}", r.line, r.sense));
            }
            if seen.contains(&key) {
                return Err(format!("dc.csv line {}: state {key:?} twice", r.line));
            }
            seen.push(key.clone());
            let s = if *sense == "positive_unate" { 1.0 } else { -1.0 };
            let Some(k) = fix.transfers.iter().position(|t| {
                (&t.state.related_pin, &t.state.pin) == (&key.0, &key.1)
                    && t.state.side.iter().cloned().collect::<BTreeMap<_, _>>() == key.2
            }) else {
                return Err(format!("dc.csv line {}: no reference for {key:?}", r.line));
            };
            let Some((_, curve)) = curves.iter().find(|(k, _)| *k == key) else {
                return Err(format!("{file}: no curve for {key:?}"));
            };
            let tag = format!("{}.{}", fix.tag, fix.transfers[k].state.tag());
            figs.extend(row_figures(r, s, curve, &fix.transfers[k], &played[k], &tag, &mut errors)?);
        }
        if let Some((k, _)) = want.iter().find(|(k, _)| !seen.contains(k)) {
            return Err(format!("dc.csv: no row for {vc} {k:?}"));
        }
        if let Some((k, _)) = curves.iter().find(|(k, _)| !seen.contains(k)) {
            return Err(format!("{file}: a curve for {k:?}, which has no row"));
        }
    }
    Ok(Held { figs, errors })
}

/// One row's figures; `s` the function's sign of the gain. Faults that are not values go to
/// `errors`, after the values are read.
fn row_figures(
    r: &DcRow,
    s: f64,
    curve: &[(f64, f64)],
    t: &meltcalc::dc::Transfer,
    p: &Played,
    tag: &str,
    errors: &mut Vec<String>,
) -> Result<Vec<Figure>, String> {
    let at_line = format!("dc.csv line {}", r.line);
    let name = |what: &str| format!("dc_files.{tag}.{what}");
    let mut f = Vec::new();
    // the reference's own values: levels at the rails, unity points by the fine stencil
    let (at0, atv) = p.rails();
    let (vol, voh) = p.levels(s);
    let unity = |vil: bool, x: Option<f64>| x.and_then(|x| p.slopes(vil, s, 1).map(|sl| x + unity_offset(sl)));
    let (vil, vih) = (unity(true, t.vil), unity(false, t.vih));
    f.push(DC_PLAYBACK.figure(name("vol"), r.vol, vol, "dc.csv vol_v vs .op at the rail"));
    f.push(DC_PLAYBACK.figure(name("voh"), r.voh, voh, "dc.csv voh_v vs .op at the rail"));
    let margins = [
        ("vil", r.vil, vil, "where the fine stencil's .op slope reaches unity".to_string()),
        ("vih", r.vih, vih, "where the fine stencil's .op slope reaches unity".to_string()),
        ("nml", r.nml, vil.map(|l| l - vol), format!("VIL - VOL of the reference ({vil:?} - {vol})")),
        ("nmh", r.nmh, vih.map(|h| voh - h), format!("VOH - VIH of the reference ({voh} - {vih:?})")),
    ];
    for (what, written, reference, how) in margins {
        match (written, reference) {
            (Some(w), Some(x)) => f.push(DC_PLAYBACK.figure(name(what), w, x, format!("dc.csv {what}_v vs {how}"))),
            (None, None) => {}
            (w, x) => return Err(format!("{at_line}: {what}_v {w:?}, the reference's {x:?}")),
        }
    }
    let both = r.vil.is_some() && r.vih.is_some();
    let gain_note = format!("max gain {:.3}", r.max_gain);
    if both != r.note.is_empty() || (r.vil.is_none() && r.vih.is_none() && !r.note.contains(&gain_note)) {
        errors.push(format!("{at_line}: note {:?} with vil {:?} and vih {:?}", r.note, r.vil, r.vih));
    }
    let ws = match r.sense.as_str() {
        "positive_unate" => 1.0,
        "negative_unate" => -1.0,
        other => return Err(format!("{at_line}: sense {other:?}")),
    };
    f.push(SENSE.side_figure(name("sense"), ws * (atv - at0), 0.0, Side::Above, "sign(sense) x (.op at VDD - at 0 V)"));
    // the curve file
    if curve.len() != r.curve_points {
        errors.push(format!("{at_line}: curve_points {}, the curve file holds {}", r.curve_points, curve.len()));
    }
    let (first, last) = (curve[0], curve[curve.len() - 1]);
    f.push(DC_DIGITS.figure(name("curve_start"), first.0, p.points.rails[0], "first curve input vs 0 V"));
    f.push(DC_DIGITS.figure(name("curve_end"), last.0, p.points.rails[1], "last curve input vs VDD"));
    let mut pts = vec![DC_PLAYBACK.figure(name("curve"), first.1, at0, "curve at 0 V vs .op")];
    pts.push(DC_PLAYBACK.figure(name("curve"), last.1, atv, "curve at VDD vs .op"));
    for (x, y) in p.playback() {
        let c = at(curve, x).ok_or_else(|| format!("{at_line}: playback input {x} V outside the curve"))?;
        pts.push(DC_PLAYBACK.figure(name("curve"), c, y, format!("curve file at {x} V vs .op")));
    }
    f.extend(worst(pts));
    let step = largest_step(curve);
    f.push(DC_DIGITS.figure(name("max_step"), r.max_step, step, "dc.csv max_step_v vs the curve file's largest step"));
    f.push(DC_REFINE.figure(name("refine"), r.max_step, 0.0, "dc.csv max_step_v"));
    let over =
        curve.windows(2).map(|w| s * (w[1].1 - w[0].1) - r.max_gain * (w[1].0 - w[0].0)).fold(f64::MIN, f64::max);
    f.push(DC_DIGITS.side_figure(
        name("max_gain"),
        over,
        0.0,
        Side::Below,
        format!("largest step output change past max_gain {} x its input step", r.max_gain),
    ));
    f.push(DC_HYSTERESIS.figure(name("hysteresis"), r.hysteresis, 0.0, "dc.csv hysteresis_v"));
    f.push(DC_DIGITS.side_figure(name("hysteresis_sign"), r.hysteresis, 0.0, Side::Above, "dc.csv hysteresis_v"));
    // what was measured, to the printed digits
    let measured = [
        ("vol", Some(r.vol), Some(t.vol)),
        ("voh", Some(r.voh), Some(t.voh)),
        ("vil", r.vil, t.vil),
        ("vih", r.vih, t.vih),
        ("nml", r.nml, t.nml),
        ("nmh", r.nmh, t.nmh),
        ("max_gain", Some(r.max_gain), Some(t.max_gain)),
        ("hysteresis", Some(r.hysteresis), Some(t.hysteresis)),
        ("max_step", Some(r.max_step), Some(t.max_step)),
    ];
    for (what, w, m) in measured {
        match (w, m) {
            (Some(w), Some(m)) => {
                let b = if what == "max_gain" { DC_GAIN_DIGITS } else { DC_DIGITS };
                f.push(b.figure(name(&format!("{what}_measured")), w, m, format!("dc.csv {what} vs measured")))
            }
            (None, None) => {}
            (w, m) => return Err(format!("{at_line}: {what} {w:?}, measured {m:?}")),
        }
    }
    Ok(f)
}

/// The worst figure per kind (the name's last part), in the order the kinds first appear.
pub fn worst_per_kind(figs: &[Figure]) -> Vec<(String, Figure, usize)> {
    let mut out: Vec<(String, Figure, usize)> = Vec::new();
    for f in figs {
        let kind = f.name.rsplit('.').next().unwrap_or_default().to_string();
        match out.iter_mut().find(|(k, _, _)| *k == kind) {
            Some((_, w, n)) => {
                *n += 1;
                if let Some(x) = worst([w.clone(), f.clone()]) {
                    *w = x;
                }
            }
            None => out.push((kind, f.clone(), 1)),
        }
    }
    out
}
