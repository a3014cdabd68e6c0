//! Breakdown scenarios: Table I of "A Model for Gate Oxide Breakdown in CMOS Inverters",
//! I = K*V^p between gate and drain. The table is parsed from the document's text, never
//! retyped; data/obd_table1.tsv is the committed parse, and a test re-parses the document and
//! asserts equality. The document is found by its title in the reference index
//! (../shared/seeds/INDEX.md), so no file name of it is written here.
//!
//! Sign convention: the output-low pair applies where V(g,d) >= 0, the output-high pair where
//! V(g,d) < 0, so I is continuous and zero at V = 0. The hard level adds G_lin*V in parallel.
//! These are named stress scenarios applied to sky130 devices, not a claim about sky130 silicon.

use crate::err;
use crate::error::Result;

/// The document Table I comes from, as the reference index titles it.
pub const TITLE: &str = "A Model for Gate Oxide Breakdown in CMOS Inverters";
/// How every file the project writes cites the table.
pub const CITATION: &str = "Table I of \"A Model for Gate Oxide Breakdown in CMOS Inverters\"";
pub const COMMITTED: &str = include_str!("../data/obd_table1.tsv");

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerLaw {
    pub k: f64,
    pub p: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stress {
    Positive,
    Negative,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Scenario {
    /// P1..P3, N1..N3
    pub level: String,
    pub stress: Stress,
    /// Output high: applies where V(g,d) < 0.
    pub oh: PowerLaw,
    /// Output low: applies where V(g,d) >= 0.
    pub ol: PowerLaw,
    /// Linear term (A/V) in parallel, hard-breakdown level only.
    pub g_lin: Option<f64>,
}

impl Scenario {
    /// Gate-to-drain current (A) at V(g,d) = v, as the B-source computes it.
    pub fn current(&self, v: f64) -> f64 {
        let pl = if v >= 0.0 { v.powf(self.ol.p) * self.ol.k } else { -(-v).powf(self.oh.p) * self.oh.k };
        pl + self.g_lin.unwrap_or(0.0) * v
    }

    /// ngspice expression of the current for the controlling voltage `v` (e.g. "V(a,y)").
    /// pow(x,y) in ngspice is |x|^y, so the expression puts the sign back; the ternary is
    /// parenthesised before the linear term is added.
    pub fn expr(&self, v: &str) -> String {
        let mut e = format!(
            "({v} >= 0 ? {:e}*pow({v},{:e}) : -{:e}*pow({v},{:e}))",
            self.ol.k, self.ol.p, self.oh.k, self.oh.p
        );
        if let Some(g) = self.g_lin {
            e = format!("({e} + {g:e}*{v})");
        }
        e
    }

    /// ngspice B-source element from `g` to `d` (positive current leaves `g`, enters `d`).
    pub fn bsource(&self, name: &str, g: &str, d: &str) -> String {
        self.bsource_from(name, g, g, d)
    }

    /// The same current, still set by V(g,d), leaving node `from` instead of `g`: with `from`
    /// = 0 the gate node carries none of it (the path sign-off's ground-return control).
    pub fn bsource_from(&self, name: &str, from: &str, g: &str, d: &str) -> String {
        format!("{name} {from} {d} I={{{}}}", self.expr(&format!("V({g},{d})")))
    }

    /// The same scenario with no current: a fresh device, for checks that predict both.
    pub fn with_zero(&self) -> Scenario {
        Scenario { oh: PowerLaw { k: 0.0, ..self.oh }, ol: PowerLaw { k: 0.0, ..self.ol }, g_lin: None, ..self.clone() }
    }

    /// Lower-case tag used in cell names: p1, n3.
    pub fn tag(&self) -> String {
        self.level.to_ascii_lowercase()
    }
}

/// Value of one table field: `$1.2 \cdot 10^{-6}$`, `$3 \cdot 10^{-4}$` or a plain number.
fn field_value(f: &str) -> Option<f64> {
    let f = f.trim().trim_matches('$').trim();
    if let Some((m, e)) = f.split_once("\\cdot") {
        let e = e.trim().strip_prefix("10^")?.trim_matches(['{', '}', ' ']);
        return format!("{}e{}", m.trim(), e).parse().ok();
    }
    f.parse().ok()
}

/// Every document of the reference index's text (INDEX.md), in order: its `## <title>` and the
/// name its section's first `- file: <name> (...)` line gives (None without one). The one
/// reader of the index's form: `indexed_file` and the wording check both use it.
pub fn indexed_documents(index: &str) -> Vec<(String, Option<String>)> {
    let mut out: Vec<(String, Option<String>, bool)> = Vec::new();
    for l in index.lines() {
        if let Some(title) = l.strip_prefix("## ") {
            out.push((title.trim_end().to_string(), None, false));
        } else if let (Some(f), Some((_, file, seen))) = (l.trim().strip_prefix("- file:"), out.last_mut()) {
            if !*seen {
                *file = f.split_whitespace().next().map(str::to_string);
                *seen = true;
            }
        }
    }
    out.into_iter().map(|(title, file, _)| (title, file)).collect()
}

/// The file of the document titled `title` in the reference index's text (INDEX.md): its
/// `## <title>` section's `- file: <name> (...)` line.
pub fn indexed_file(index: &str, title: &str) -> Result<String> {
    let docs = indexed_documents(index);
    let (_, file) = docs
        .into_iter()
        .find(|(t, _)| t == title)
        .ok_or_else(|| err!(207, "reference index: no section titled \"{title}\""))?;
    file
        // A plain name in the index's own folder: the index never sends the reader elsewhere.
        .filter(|f| !f.contains('/') && !f.starts_with('.'))
        .ok_or_else(|| err!(208, "reference index: the section \"{title}\" names no file of its folder"))
}

/// Read the text of Table I's document from the reference folder (`seeds`, holding INDEX.md).
pub fn read_document(seeds: &std::path::Path) -> Result<String> {
    let read = |p: std::path::PathBuf| {
        std::fs::read_to_string(&p).map_err(|e| err!(209, "reference document {}: {e}", p.display()))
    };
    let file = indexed_file(&read(seeds.join("INDEX.md"))?, TITLE)?;
    read(seeds.join(file))
}

/// Parse Table I from the document's text.
pub fn parse_table(text: &str) -> Result<Vec<Scenario>> {
    let lines: Vec<&str> = text.lines().collect();
    let head = lines
        .iter()
        .position(|l| l.matches("Output High").count() == 2)
        .ok_or_else(|| err!(201, "Table I: header (two 'Output High' columns) not found"))?;
    let mut rows: Vec<Vec<f64>> = Vec::new();
    let mut linear = None;
    for l in &lines[head + 1..] {
        let nums: Vec<f64> = l.split('\t').filter_map(field_value).collect();
        match nums.len() {
            0 if !rows.is_empty() => break,
            0 => continue,
            8 => rows.push(nums),
            2 if nums[1] == 1.0 => linear = Some(nums[0]),
            n => return Err(err!(202, "Table I: row with {n} numbers: '{l}'")),
        }
    }
    if rows.len() != 3 {
        return Err(err!(203, "Table I has {} levels, expected 3", rows.len()));
    }
    let linear = linear.ok_or_else(|| err!(204, "Table I: linear (hard-breakdown) term not found"))?;
    let mut out = Vec::new();
    for (stress, off, prefix) in [(Stress::Positive, 0, "P"), (Stress::Negative, 4, "N")] {
        for (i, r) in rows.iter().enumerate() {
            out.push(Scenario {
                level: format!("{prefix}{}", i + 1),
                stress,
                oh: PowerLaw { k: r[off], p: r[off + 1] },
                ol: PowerLaw { k: r[off + 2], p: r[off + 3] },
                // The table gives the linear term for the last positive-stress curve only.
                g_lin: (stress == Stress::Positive && i == 2).then_some(linear),
            });
        }
    }
    Ok(out)
}

pub fn to_tsv(s: &[Scenario]) -> String {
    let mut t = format!(
        "# {CITATION} (I = K*V^p, gate to drain), parsed by meltcalc from the document's text; \
         regenerate with `cargo run --example gen_table1`, never edit\n\
         # level\tstress\tK_OH\tp_OH\tK_OL\tp_OL\tG_lin\n",
    );
    for x in s {
        let st = if x.stress == Stress::Positive { "positive" } else { "negative" };
        let g = x.g_lin.map(|g| format!("{g:e}")).unwrap_or_else(|| "-".into());
        t += &format!("{}\t{st}\t{:e}\t{}\t{:e}\t{}\t{g}\n", x.level, x.oh.k, x.oh.p, x.ol.k, x.ol.p);
    }
    t
}

pub fn from_tsv(t: &str) -> Result<Vec<Scenario>> {
    let num = |s: &str| s.parse::<f64>().map_err(|_| err!(205, "scenario table: bad number '{s}'"));
    let mut out = Vec::new();
    for l in t.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
        let f: Vec<&str> = l.split('\t').collect();
        if f.len() != 7 {
            return Err(err!(205, "scenario table: line '{l}' has {} fields", f.len()));
        }
        out.push(Scenario {
            level: f[0].to_string(),
            stress: if f[1] == "positive" { Stress::Positive } else { Stress::Negative },
            oh: PowerLaw { k: num(f[2])?, p: num(f[3])? },
            ol: PowerLaw { k: num(f[4])?, p: num(f[5])? },
            g_lin: if f[6] == "-" { None } else { Some(num(f[6])?) },
        });
    }
    Ok(out)
}

/// The committed table.
pub fn table() -> Vec<Scenario> {
    from_tsv(COMMITTED).expect("data/obd_table1.tsv is written by to_tsv")
}

pub fn by_level(level: &str) -> Result<Scenario> {
    table()
        .into_iter()
        .find(|s| s.level.eq_ignore_ascii_case(level))
        .ok_or_else(|| err!(206, "unknown breakdown level '{level}' (P1..P3, N1..N3)"))
}
