//! Yosys wrappers: write a tiny design computing a cell's Liberty `function`, map it onto the
//! library and count the cells used (`yosys_map`); the same for every output of a cell at once,
//! with the result proven equivalent (`yosys_map_outputs`); map a design onto several Liberty
//! files and prove the result equivalent (`yosys_map_libs`). Scripts are .ys files in
//! scripts/yosys/ that name fixed files in the work folder (lib.lib or lib0.lib.., design.v,
//! map.abc, mapped.v); only the list of library files and the top module name are filled in.

use super::tool::{self, check_ident};
use crate::err;
use crate::error::Result;
use crate::liberty::ast::{Ast, Group};
use crate::logic::{Expr, parse_function};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
    /// The mapped netlist (`mapped.v` in the work folder) was proven equivalent to the design.
    pub proven: bool,
}

/// Maps `output = function(inputs)` onto `lib`. Fails (7xx) on any Yosys warning, on
/// `check -assert` problems, and when generic gates remain unmapped. A function that is a
/// plain wire or a constant maps to no cell at all (no buffer or tie cell is inserted).
/// `cell` names the cell under test; it only labels errors, the library decides the mapping.
/// No equivalence proof (`lib` may be a whole kit library, which `read_liberty` cannot model);
/// see [`yosys_map_outputs`].
pub fn yosys_map(
    work: &Path,
    lib: &Path,
    cell: &str,
    function: &str,
    inputs: &[&str],
    output: &str,
) -> Result<MapReport> {
    map_design(work, lib, cell, inputs, &[(output, function)])
}

/// Maps a design computing every `(output, function)` of a cell at once (fa_1: COUT and SUM,
/// so both land on one instance) onto `lib`, as [`yosys_map`] does, then proves the mapped
/// netlist equivalent to the design with each cell's logic from `lib`'s functions
/// ([`yosys_prove_equivalent`], in `work/equiv`). `lib` must be one `read_liberty` can model
/// (the libraries meltcalc writes; 740 when the proof fails).
pub fn yosys_map_outputs(
    work: &Path,
    lib: &Path,
    cell: &str,
    inputs: &[&str],
    outputs: &[(&str, &str)],
) -> Result<MapReport> {
    let mut r = map_design(work, lib, cell, inputs, outputs)?;
    let (design, mapped) = (work.join("design.v"), work.join("mapped.v"));
    yosys_prove_equivalent(&work.join("equiv"), &[lib.to_path_buf()], &design, &mapped, "top")?;
    r.proven = true;
    Ok(r)
}

/// Writes `design.v` (module `top`: the inputs, then each output assigned its function), maps it
/// with ABC, or with `extract` when ABC refuses the library, and writes `mapped.v`.
fn map_design(work: &Path, lib: &Path, cell: &str, inputs: &[&str], outputs: &[(&str, &str)]) -> Result<MapReport> {
    if outputs.is_empty() {
        return Err(err!(705, "{}: no output to map", cell));
    }
    let ports: Vec<&str> = inputs.iter().copied().chain(outputs.iter().map(|(o, _)| *o)).collect();
    for (k, p) in ports.iter().enumerate() {
        check_ident("pin", p)?;
        if ports[..k].contains(p) {
            return Err(err!(705, "{}: pin {} is given twice", cell, p));
        }
    }
    let mut assigns = Vec::new();
    for (output, function) in outputs {
        let expr = liberty_function_to_verilog(function)?;
        if let Some(v) = function_idents(function)?.into_iter().find(|v| !inputs.contains(&v.as_str())) {
            return Err(err!(706, "function \"{}\" of {} names `{}`, which is not an input", function, cell, v));
        }
        assigns.push((format!("{output} = {function}"), format!("  assign {output} = {expr};\n")));
    }
    tool::ensure_dir(work)?;
    std::fs::copy(lib, work.join("lib.lib"))
        .map_err(|e| err!(708, "cannot copy {} to {}: {}", lib.display(), work.display(), e))?;
    let said: Vec<&str> = assigns.iter().map(|(s, _)| s.as_str()).collect();
    let mut v = format!("// {cell}: {}\nmodule top ({});\n", said.join("; "), ports.join(", "));
    for i in inputs {
        v.push_str(&format!("  input {i};\n"));
    }
    for (o, _) in outputs {
        v.push_str(&format!("  output {o};\n"));
    }
    for (_, a) in &assigns {
        v.push_str(a);
    }
    v.push_str("endmodule\n");
    tool::write(&work.join("design.v"), &v)?;
    tool::write(&work.join("map.abc"), MAP_ABC_SCRIPT)?;
    for old in ["stat.json", "mapped.v"] {
        let _ = std::fs::remove_file(work.join(old));
    }
    let label = said.join("; ");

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
        return Err(err!(707, "{} ({}): Yosys left unmapped gates {:?} in {}", cell, label, generic, work.display()));
    }
    Ok(MapReport { mapper, cell_counts, area, proven: false })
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

// ---- Several Liberty files: one ABC mapping, then an equivalence proof ------------------------
// Measured with Yosys 0.69 and its ABC (tests/verify_tools.rs):
// - ABC's read_lib refuses every one-cell file on its own ("Library with only 1 cell classes
//   cannot be used"), also when Yosys passes several with `abc -liberty a -liberty b` (that is
//   `read_lib -m`: each file is checked before merging). So meltcalc merges the files into one Liberty
//   library, abc.lib, and give ABC only that; Yosys itself reads the caller's files.
// - Without a buffer cell, ABC's default script (&nf) crashes ("ABC failed with status B"); the
//   explicit scripts/yosys/map.abc maps (ABC only notes "cannot detect the buffer gate").
// - ABC reads every timing() group of an input pin, `when` or not, takes the element-wise worst
//   over the groups' tables and the timing_sense of the first group. A group whose table indexes
//   differ from the first group's is dropped from that worst case without a word; so the merge
//   refuses (742) an output pin whose timing tables do not all share index_1/index_2.
// - ABC cannot use tables with a two-point axis (its genlib delay is NaN and it aborts on an
//   assertion), and skips multi-output cells (a full adder is never mapped by ABC).
// - Neither `read_liberty -lib` nor `read_liberty` warns on `when`/`sdf_cond`, nor on library
//   `input_voltage`/`output_voltage` groups and the pin attributes naming them; ABC's read_lib
//   passes over them too (tests/liberty_voltage.rs). So the merge keeps them, like any other
//   library-level group, rather than editing them out of every cell's pins: meltcalc names a
//   group after its cell and pin (`voltage_group_name`), and a cell is in one file only, so
//   groups of different files never share a name; one name with different levels in two files
//   is refused (741), as a pin would then name the wrong levels.

const MAP_LIBS_YS: &str = include_str!("../../scripts/yosys/map_libs.ys");
const EQUIV_YS: &str = include_str!("../../scripts/yosys/equiv.ys");
/// Library-level attributes that must agree between merged files (ABC reads the units).
const MUST_AGREE: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "nom_voltage",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
];
const DELAY_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Reads every file of `libs` with `read_liberty -lib`, synthesises `design` (Verilog text whose
/// top module is `top_module`), maps it with ABC onto all the files' cells (merged into one
/// library for ABC, see above) with scripts/yosys/map.abc, runs `check -assert` and counts cells
/// with `stat -json`; then proves the mapped netlist (`mapped.v` in `work`) equivalent to the
/// source with [`yosys_prove_equivalent`]. Any Yosys warning is an error, as is a generic gate
/// left unmapped. Combinational designs only.
pub fn yosys_map_libs(work: &Path, libs: &[PathBuf], design: &str, top_module: &str) -> Result<MapReport> {
    check_ident("top module", top_module)?;
    if libs.is_empty() {
        return Err(err!(705, "yosys_map_libs: no Liberty files given"));
    }
    tool::ensure_dir(work)?;
    let mut texts = Vec::new();
    for (i, lib) in libs.iter().enumerate() {
        let text = std::fs::read_to_string(lib).map_err(|e| err!(708, "cannot read {}: {}", lib.display(), e))?;
        tool::write(&work.join(format!("lib{i}.lib")), &text)?;
        texts.push(text);
    }
    let named: Vec<(String, &str)> =
        libs.iter().map(|p| p.display().to_string()).zip(texts.iter().map(|t| t.as_str())).collect();
    tool::write(&work.join("abc.lib"), &merge_liberty(&named)?)?;
    tool::write(&work.join("design.v"), design)?;
    tool::write(&work.join("map.abc"), MAP_ABC_SCRIPT)?;
    let names: Vec<String> = (0..libs.len()).map(|i| format!("lib{i}.lib")).collect();
    let liberty: Vec<String> = names.iter().map(|n| format!("-liberty {n}")).collect();
    let ys = MAP_LIBS_YS
        .replace("@LIBS@", &names.join(" "))
        .replace("@LIBERTY@", &liberty.join(" "))
        .replace("@TOP@", top_module);
    for old in ["stat.json", "mapped.v"] {
        let _ = std::fs::remove_file(work.join(old));
    }
    run_yosys(work, "map_libs", &ys)?;
    let json = std::fs::read_to_string(work.join("stat.json"))
        .map_err(|e| err!(707, "Yosys wrote no stat.json in {}: {}", work.display(), e))?;
    let (cell_counts, area) = parse_stat(&json)?;
    let generic: Vec<&String> = cell_counts.keys().filter(|k| k.starts_with('$')).collect();
    if !generic.is_empty() {
        return Err(err!(707, "{top_module}: Yosys left unmapped gates {:?} in {}", generic, work.display()));
    }
    yosys_prove_equivalent(&work.join("equiv"), libs, &work.join("design.v"), &work.join("mapped.v"), top_module)?;
    Ok(MapReport { mapper: Mapper::Abc, cell_counts, area, proven: true })
}

/// A synthesized path case (tests/cases/synth/): maps the RTL file `rtl`, whose top module is
/// named as the file (`alu8.v`: `alu8`), onto `libs` with [`yosys_map_libs`] in `work` (so the
/// result is proven equivalent) and gives back the netlist as Yosys wrote it, under one `//`
/// line naming what made it: the text of `tests/cases/synth/<name>_mapped.v`, which
/// `cargo run --release --example synth_cases` writes and tests/synth_cases.rs checks.
pub fn synth_case(work: &Path, rtl: &Path, libs: &[PathBuf]) -> Result<(String, MapReport)> {
    let (file, top) = match (rtl.file_name().and_then(|f| f.to_str()), rtl.file_stem().and_then(|s| s.to_str())) {
        (Some(f), Some(s)) => (f, s),
        _ => return Err(err!(705, "synth_case: {} names no Verilog file", rtl.display())),
    };
    let design = std::fs::read_to_string(rtl).map_err(|e| err!(708, "cannot read {}: {}", rtl.display(), e))?;
    let report = yosys_map_libs(work, libs, &design, top)?;
    let mapped = work.join("mapped.v");
    let netlist = std::fs::read_to_string(&mapped).map_err(|e| err!(708, "cannot read {}: {}", mapped.display(), e))?;
    let header = format!(
        "// Made by `cargo run --release --example synth_cases` from {file} onto samples/*.lib: do not edit.\n"
    );
    Ok((header + &netlist, report))
}

/// Proves `gate` (a netlist of cells from `libs`) equivalent to `gold` (Verilog source), both
/// with top module `top_module`: each cell's logic comes from its Liberty `function`
/// (`read_liberty` without -lib), and SAT proves a miter of the two flattened designs for every
/// input. 740 when they differ (the log shows a counterexample); combinational logic only.
pub fn yosys_prove_equivalent(work: &Path, libs: &[PathBuf], gold: &Path, gate: &Path, top_module: &str) -> Result<()> {
    check_ident("top module", top_module)?;
    tool::ensure_dir(work)?;
    let mut names = Vec::new();
    for (i, lib) in libs.iter().enumerate() {
        let name = format!("lib{i}.lib");
        std::fs::copy(lib, work.join(&name)).map_err(|e| err!(708, "cannot copy {}: {}", lib.display(), e))?;
        names.push(name);
    }
    for (from, to) in [(gold, "gold.v"), (gate, "gate.v")] {
        std::fs::copy(from, work.join(to)).map_err(|e| err!(708, "cannot copy {}: {}", from.display(), e))?;
    }
    let ys = EQUIV_YS.replace("@LIBS@", &names.join(" ")).replace("@TOP@", top_module);
    let _ = std::fs::remove_file(work.join("equiv.log"));
    let result = run_yosys(work, "equiv", &ys);
    let log = std::fs::read_to_string(work.join("equiv.log")).unwrap_or_default();
    match result {
        Ok(()) if log.contains("SAT proof finished - no model found: SUCCESS!") => Ok(()),
        Ok(()) => Err(err!(740, "Yosys did not report a finished proof ({}/equiv.log)", work.display())),
        Err(_) if log.contains("SAT proof finished - model found: FAIL!") => {
            // The counterexample: the `\in_<port>` rows of the table Yosys prints.
            let cex: Vec<&str> = log.lines().filter(|l| l.trim_start().starts_with("\\in_")).map(str::trim).collect();
            Err(err!(
                740,
                "{top_module}: {} is NOT equivalent to {} ({}/equiv.log); inputs of a counterexample: {}",
                gate.display(),
                gold.display(),
                work.display(),
                cex.join("; ")
            ))
        }
        Err(e) => Err(e),
    }
}

/// Normal form of Liberty text for comparison: no comments, blanks or line continuations.
fn normal(text: &str) -> String {
    let mut out = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(r) = rest.strip_prefix("/*") {
            rest = r.find("*/").map_or("", |k| &r[k + 2..]);
        } else if let Some(r) = rest.strip_prefix("//") {
            rest = r.find('\n').map_or("", |k| &r[k..]);
        } else {
            let c = rest.chars().next().unwrap_or(' ');
            if !c.is_whitespace() && c != '\\' {
                out.push(c);
            }
            rest = &rest[c.len_utf8()..];
        }
    }
    out
}

struct LibStmt<'a> {
    name: &'a str,
    /// Values of an attribute, unquoted (empty for a group).
    values: Vec<&'a str>,
    /// name plus arguments, e.g. `lu_table_template(del_1_7_7)`
    key: String,
    text: &'a str,
    group: Option<&'a Group<'a>>,
}

/// The library group's own statements in source order, each with its source text.
fn library_statements<'a>(ast: &'a Ast<'a>) -> Vec<LibStmt<'a>> {
    let (src, root) = (ast.src, &ast.root);
    let args = |a: &[crate::liberty::ast::Value]| a.iter().map(|v| v.text).collect::<Vec<_>>().join(",");
    let mut v: Vec<(usize, LibStmt)> = Vec::new();
    for s in &root.simple {
        let st = LibStmt { name: s.name, values: vec![s.value.text], key: s.name.to_string(), text: "", group: None };
        v.push((src.len() - s.tail, st));
    }
    for c in &root.complex {
        let key = format!("{}({})", c.name, args(&c.args));
        let values = c.args.iter().map(|a| a.text).collect();
        v.push((src.len() - c.tail, LibStmt { name: c.name, values, key, text: "", group: None }));
    }
    for g in &root.groups {
        let key = format!("{}({})", g.name, args(&g.args));
        v.push((src.len() - g.tail, LibStmt { name: g.name, values: vec![], key, text: "", group: Some(g) }));
    }
    v.sort_by_key(|(start, _)| *start);
    let end = src.rfind('}').unwrap_or(src.len());
    let starts: Vec<usize> = v.iter().map(|(s, _)| *s).chain([end]).collect();
    v.into_iter()
        .enumerate()
        .map(|(i, (s, mut st))| {
            st.text = src[s..starts[i + 1].max(s)].trim_end();
            st
        })
        .collect()
}

/// Attribute values that agree: equal as numbers where both are numbers, else as text
/// (`capacitive_load_unit (1, pf)` and `(1.0, "pf")` agree).
fn same_values(a: &[&str], b: &[&str]) -> bool {
    a.len() == b.len()
        && a.iter().zip(b).all(|(x, y)| match (x.trim().parse::<f64>(), y.trim().parse::<f64>()) {
            (Ok(p), Ok(q)) => p == q,
            _ => x.trim() == y.trim(),
        })
}

fn numbers(c: &crate::liberty::ast::Complex) -> Vec<f64> {
    c.args.iter().flat_map(|a| a.text.split(',')).filter_map(|x| x.trim().parse::<f64>().ok()).collect()
}

/// One Liberty library holding every cell of `libs` ((name, text) pairs): the first file's header,
/// the other files' templates and groups that the first lacks, then all cells. Refuses (741) files
/// whose units or thresholds differ, a group (template, operating conditions) defined twice with
/// different contents, a cell defined twice; and (742) an output pin whose delay and transition
/// tables do not all share the same index_1/index_2 (ABC would silently drop the odd ones).
fn merge_liberty(libs: &[(String, &str)]) -> Result<String> {
    let mut asts = Vec::new();
    for (name, text) in libs {
        asts.push(crate::liberty::parse::parse(text).map_err(|e| err!(741, "{}: {}", name, e))?);
    }
    let stmts: Vec<Vec<LibStmt>> = asts.iter().map(library_statements).collect();
    let mut header: Vec<&LibStmt> = stmts[0].iter().filter(|s| s.name != "cell").collect();
    let mut cells: Vec<(&LibStmt, &str)> = Vec::new();
    for (k, file) in stmts.iter().enumerate() {
        let lib = &libs[k].0;
        for s in file {
            if s.name == "cell" {
                if let Some((_, other)) = cells.iter().find(|(c, _)| c.key == s.key) {
                    return Err(err!(741, "{} is in both {} and {}", s.key, other, lib));
                }
                cells.push((s, lib));
            } else if k > 0 {
                let same =
                    |h: &&&LibStmt| h.key == s.key || (s.group.is_none() && h.group.is_none() && h.name == s.name);
                match header.iter().find(same) {
                    Some(h)
                        if s.group.is_none() && MUST_AGREE.contains(&s.name) && !same_values(&h.values, &s.values) =>
                    {
                        return Err(err!(
                            741,
                            "{} differs between {} and {}: `{}` / `{}`",
                            s.name,
                            libs[0].0,
                            lib,
                            h.text,
                            s.text
                        ));
                    }
                    Some(h) if s.group.is_some() && normal(h.text) != normal(s.text) => {
                        return Err(err!(741, "{} differs between {} and {}", s.key, libs[0].0, lib));
                    }
                    Some(_) => {}
                    None => header.push(s),
                }
            }
        }
    }
    // Every output pin: one index_1/index_2 pair for all its delay and transition tables.
    let templates: Vec<&Group> = asts.iter().flat_map(|a| a.root.groups_named("lu_table_template")).collect();
    for (c, lib) in &cells {
        let cell = c.group.map(|g| g.arg0().unwrap_or("")).unwrap_or("");
        for pin in c.group.into_iter().flat_map(|g| g.groups_named("pin")) {
            let mut first: Option<(Vec<f64>, Vec<f64>)> = None;
            for t in pin.groups_named("timing") {
                for table in DELAY_TABLES.iter().filter_map(|n| t.group(n)) {
                    let tmpl = templates.iter().find(|g| g.arg0() == table.arg0());
                    let index = |n: &str| {
                        table.complex(n).or_else(|| tmpl.and_then(|g| g.complex(n))).map(numbers).unwrap_or_default()
                    };
                    let idx = (index("index_1"), index("index_2"));
                    match &first {
                        None => first = Some(idx),
                        Some(f) if *f != idx => {
                            return Err(err!(
                                742,
                                "{lib}: cell {cell} pin {}: {} of the group related to {} has indexes {:?}, the pin's first table {:?}",
                                pin.arg0().unwrap_or(""),
                                table.name,
                                t.simple("related_pin").map(|r| r.value.text).unwrap_or("?"),
                                idx,
                                f
                            ));
                        }
                        Some(_) => {}
                    }
                }
            }
        }
    }
    let files: Vec<&str> = libs.iter().map(|(n, _)| n.as_str()).collect();
    let mut out =
        format!("/* Merged by meltcalc for ABC from:\n   {}\n*/\nlibrary (meltcalc_abc) {{\n", files.join("\n   "));
    for s in header.iter().chain(cells.iter().map(|(c, _)| c)) {
        out.push_str("  ");
        out.push_str(s.text);
        out.push('\n');
    }
    out.push_str("}\n");
    Ok(out)
}

// ---- Liberty functions ----------------------------------------------------------------------
// Parsed by `logic::parse_function` (nom, OpenSTA's precedence); Verilog's precedence differs
// (& binds tighter than ^), so the output is fully parenthesised.

/// A function parse error as a verify-stage error.
fn parse(f: &str) -> Result<Expr> {
    parse_function(f).map_err(|e| err!(706, "{}", e.msg))
}

fn function_idents(f: &str) -> Result<Vec<String>> {
    Ok(parse(f)?.vars())
}

/// True when two Liberty expressions (`function`, `when`) are the same Boolean function of their
/// pins, e.g. `A1&!A2` (as written) and `A1*!A2` (as OpenSTA prints it). At most 16 pins.
pub fn liberty_functions_equal(a: &str, b: &str) -> Result<bool> {
    let (ea, eb) = (parse(a)?, parse(b)?);
    let mut vars = ea.vars();
    vars.extend(eb.vars().into_iter().filter(|v| !vars.contains(v)).collect::<Vec<_>>());
    if vars.len() > 16 {
        return Err(err!(706, "\"{}\" and \"{}\" name {} pins; at most 16 are compared", a, b, vars.len()));
    }
    Ok((0..1u64 << vars.len()).all(|bits| {
        let val = |v: &str| vars.iter().position(|x| x == v).is_some_and(|i| bits >> i & 1 == 1);
        ea.eval(&val) == eb.eval(&val)
    }))
}

/// Liberty `function` text to a fully parenthesised Verilog expression, e.g.
/// `!(A&B) + C'` -> `(~(A & B) | ~C)`.
pub fn liberty_function_to_verilog(f: &str) -> Result<String> {
    Ok(parse(f)?.to_verilog())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn compares_liberty_functions_as_boolean_functions() {
        let eq = |a, b| liberty_functions_equal(a, b).unwrap();
        assert!(eq("A1&!A2", "A1*!A2"));
        assert!(eq("!A1&!A2", "!(A1+A2)"));
        assert!(eq("(!A0&!S) | (!A1&S)", "!((A0&!S)|(A1&S))"));
        assert!(eq("A^B", "(A&!B)|(!A&B)"));
        assert!(!eq("A1&!A2", "!A1&A2"));
        assert!(!eq("B", "!B"));
        assert!(!eq("A", "A&B"));
        assert!(liberty_functions_equal("A&", "A").is_err());
    }

    /// A one-cell library whose pin A names input_voltage `group` (defined with `vil`).
    fn voltage_lib(cell: &str, group: &str, vil: &str) -> String {
        format!(
            "library (l_{cell}) {{\n  time_unit : \"1ns\";\n  /* note */\n  input_voltage (\"{group}\") {{\n    \
             vil : {vil};\n    vih : 1.0;\n  }}\n  cell (\"{cell}\") {{\n    pin (\"A\") {{\n      \
             direction : \"input\";\n      input_voltage : \"{group}\";\n    }}\n  }}\n}}\n"
        )
    }

    #[test]
    fn merge_keeps_voltage_groups_once_and_refuses_a_clash() {
        let merge = |a: &str, b: &str| merge_liberty(&[("a".into(), a), ("b".into(), b)]);
        let (x, y) = (voltage_lib("x", "x_A", "0.7"), voltage_lib("y", "y_A", "0.6"));
        let m = merge(&x, &y).unwrap();
        assert_eq!(m.matches("input_voltage (\"x_A\") {").count(), 1, "{m}");
        assert_eq!(m.matches("input_voltage (\"y_A\") {").count(), 1, "{m}");
        assert!(m.find("input_voltage (\"y_A\")") < m.find("cell (\"x\")"), "groups before the cells:\n{m}");
        // the same group in both files is kept once; different levels under one name are refused
        let same = merge(&x, &voltage_lib("y", "x_A", "0.7")).unwrap();
        assert_eq!(same.matches("input_voltage (\"x_A\") {").count(), 1, "{same}");
        let e = merge(&x, &voltage_lib("y", "x_A", "0.6")).unwrap_err();
        assert!(e.code == 741 && e.msg.contains("input_voltage(x_A) differs"), "{e}");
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
