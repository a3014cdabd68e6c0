//! Fuzz-style robustness of the nom readers: `netlist::parse` + `flatten`,
//! `liberty::read_library` and `logic::parse_function` must return (Ok or a numbered error)
//! and never panic, on
//!   (a) every prefix of real inputs (tests/cases/*.v, the case libraries, cell functions),
//!   (b) those inputs with lines or tokens shuffled, swapped, dropped or repeated,
//!   (c) random bytes and random soups of each language's tokens, and deeply nested text.
//! A fixed seed and an own PRNG (splitmix64) make every run the same; the work is bounded by
//! counts. Each input runs under `catch_unwind`; the first that panics fails the test and is
//! printed. (A stack overflow aborts instead of panicking, hence the nesting cases: they
//! check the readers' depth bounds.)

use meltcalc::liberty::read_library;
use meltcalc::logic::parse_function;
use meltcalc::netlist::{flatten, parse};
use meltcalc::verify::sample::SplitMix;
use std::panic::{AssertUnwindSafe, catch_unwind};

/// Inputs per kind of mutation and per reader.
const N: usize = 3000;

/// Runs `read` (true when it accepts the input) on each input; panics with the first input
/// that made it panic.
struct Harness<'f> {
    name: &'static str,
    read: &'f dyn Fn(&str) -> bool,
    count: usize,
    accepted: usize,
}

impl<'f> Harness<'f> {
    fn new(name: &'static str, read: &'f dyn Fn(&str) -> bool) -> Self {
        Harness { name, read, count: 0, accepted: 0 }
    }

    fn feed(&mut self, input: &str) {
        self.count += 1;
        match catch_unwind(AssertUnwindSafe(|| (self.read)(input))) {
            Ok(ok) => self.accepted += ok as usize,
            Err(_) => panic!("{} panicked on input #{} ({} bytes):\n{:?}", self.name, self.count, input.len(), input),
        }
    }

    /// How many inputs were read: a fuzzer that only ever reached the first error would say
    /// little, so the share accepted is printed too.
    fn report(&self) {
        println!("{}: {} inputs ({} accepted), no panic", self.name, self.count, self.accepted);
        assert!(self.accepted > 0 && self.accepted < self.count, "{}: {} of {}", self.name, self.accepted, self.count);
    }
}

fn case(name: &str) -> String {
    std::fs::read_to_string(format!("{}/tests/cases/{}", env!("CARGO_MANIFEST_DIR"), name)).unwrap()
}

fn verilog_cases() -> Vec<String> {
    let dir = format!("{}/tests/cases", env!("CARGO_MANIFEST_DIR"));
    let mut names: Vec<String> = std::fs::read_dir(dir)
        .unwrap()
        .flatten()
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|n| n.ends_with(".v"))
        .collect();
    names.sort();
    assert!(names.len() >= 3, "{:?}", names);
    names.iter().map(|n| case(n)).collect()
}

/// Tokens: runs of word characters, runs of blanks, or single other characters.
fn tokens(s: &str) -> Vec<&str> {
    let class = |c: char| {
        if c.is_alphanumeric() || "_.$'\\".contains(c) {
            0
        } else if c.is_whitespace() {
            1
        } else {
            2
        }
    };
    let mut out = Vec::new();
    let mut start = 0;
    let mut prev: Option<u8> = None;
    for (i, c) in s.char_indices() {
        let k = class(c);
        if prev.is_some_and(|p| p != k || k == 2) {
            out.push(&s[start..i]);
            start = i;
        }
        prev = Some(k);
    }
    if start < s.len() {
        out.push(&s[start..]);
    }
    out
}

/// (a) every prefix (at every character boundary, up to `max` of them, evenly spread).
fn prefixes(h: &mut Harness, text: &str, max: usize) {
    let cuts: Vec<usize> = (0..=text.len()).filter(|&i| text.is_char_boundary(i)).collect();
    let step = cuts.len().div_ceil(max).max(1);
    for &c in cuts.iter().step_by(step) {
        h.feed(&text[..c]);
    }
    h.feed(text);
}

/// (b) shuffles and local edits of lines and tokens.
fn shuffles(h: &mut Harness, rng: &mut SplitMix, texts: &[String], n: usize) {
    for k in 0..n {
        let text = rng.pick(texts);
        let by_lines = k % 2 == 0;
        let mut parts: Vec<&str> = if by_lines { text.split_inclusive('\n').collect() } else { tokens(text) };
        if parts.is_empty() {
            continue;
        }
        match k / 2 % 5 {
            0 => rng.shuffle(&mut parts),
            1 => {
                // A few swaps keep most of the text valid, so readers get further in.
                for _ in 0..1 + rng.below(3) {
                    let (i, j) = (rng.below(parts.len()), rng.below(parts.len()));
                    parts.swap(i, j);
                }
            }
            2 => {
                for _ in 0..1 + rng.below(3) {
                    if !parts.is_empty() {
                        parts.remove(rng.below(parts.len()));
                    }
                }
            }
            3 => {
                for _ in 0..1 + rng.below(3) {
                    let p = *rng.pick(&parts);
                    parts.insert(rng.below(parts.len() + 1), p);
                }
            }
            _ => {
                // Shuffle one window only.
                let a = rng.below(parts.len());
                let b = (a + 2 + rng.below(8)).min(parts.len());
                rng.shuffle(&mut parts[a..b]);
            }
        }
        h.feed(&parts.concat());
    }
}

/// (c) random bytes (made valid UTF-8 by replacement) and soups of tokens.
fn random(h: &mut Harness, rng: &mut SplitMix, vocab: &[&str], n: usize) {
    for k in 0..n {
        let len = 1 + rng.below(200);
        if k % 3 == 0 {
            let bytes: Vec<u8> = (0..len).map(|_| rng.next_u64() as u8).collect();
            h.feed(&String::from_utf8_lossy(&bytes));
        } else if k % 3 == 1 {
            // ASCII only, where the readers' punctuation lives.
            let text: String = (0..len).map(|_| (32 + rng.below(95)) as u8 as char).collect();
            h.feed(&text);
        } else {
            let text: String = (0..len).map(|_| *rng.pick(vocab)).collect();
            h.feed(&text);
        }
    }
}

const VERILOG_VOCAB: &[&str] = &[
    "module",
    "endmodule",
    "input",
    "output",
    "wire",
    "assign",
    "inout",
    "reg",
    "always",
    "and",
    "nand",
    "signed",
    "(",
    ")",
    ";",
    ",",
    ".",
    "[",
    "]",
    ":",
    "{",
    "}",
    "=",
    "#",
    "~",
    "&",
    "?",
    "'",
    "`timescale 1ns/1ps\n",
    "`x",
    "1'b0",
    "1'b1",
    "4'hF",
    "1'bx",
    "'b1",
    "0",
    "3",
    "99999999999999999999",
    "2'd3",
    "8'sb1",
    "1'",
    "a",
    "b",
    "y",
    "u1",
    "x",
    "top",
    "sub",
    "\\esc[1] ",
    "\\a ",
    "\\",
    "$x",
    "a[2]",
    "[3:0]",
    "[0:1]",
    "[2000000:0]",
    "a[3:1]",
    "{a, b}",
    ".A(",
    ".Y(y)",
    "//c\n",
    "/*",
    "*/",
    "(*",
    "*)",
    " ",
    "\n",
    "\t",
    "inv",
    "test_inv",
];

const LIBERTY_VOCAB: &[&str] = &[
    "library",
    "cell",
    "pin",
    "timing",
    "pg_pin",
    "cell_rise",
    "(",
    ")",
    "{",
    "}",
    ":",
    ";",
    ",",
    "\"",
    "x",
    "index_1",
    "index_2",
    "values",
    "\"0.1, 0.2\"",
    "\"1, nan\"",
    "direction",
    "input",
    "output",
    "internal",
    "capacitance",
    "area",
    "timing_sense",
    "negative_unate",
    "timing_type",
    "combinational",
    "related_pin",
    "nan",
    "-1",
    "1e400",
    "0.5",
    "/*",
    "*/",
    "//",
    "\\\n",
    "\n",
    " ",
    "A",
    "Y",
    "time_unit",
    "\"1ns\"",
];

const FUNCTION_VOCAB: &[&str] =
    &["A", "B", "C1", "CIN", "!", "'", "&", "*", "|", "+", "^", "(", ")", "0", "1", " ", "\t", "$", "_x", "A0"];

const FUNCTIONS: &[&str] = &[
    "!A",
    "(A&B)|C",
    "!(A1&A2)|B1'",
    "(A^B)^CIN",
    "(A&B) | (A&CIN) | (B&CIN)",
    "(!A0&!S) | (!A1&S)",
    "A B | !C",
    "!((A1_N | A2_N)' & (B1 | B2))",
];

/// Inputs nested far deeper than any real file: each reader must refuse them (or read them)
/// without running out of stack.
fn deep(h: &mut Harness, open: &str, close: &str, middle: &str) {
    for n in [100, 1_000, 100_000] {
        h.feed(&format!("{}{}{}", open.repeat(n), middle, close.repeat(n)));
        h.feed(&open.repeat(n));
    }
}

#[test]
fn verilog_reader_never_panics() {
    // Accepted: read, and every module flattens.
    let read = |s: &str| match parse(s) {
        Ok(n) => {
            // Every module, not only up to the first that fails.
            let flattened: Vec<bool> = n.modules.iter().map(|m| flatten(&n, &m.name).is_ok()).collect();
            flattened.iter().all(|&ok| ok)
        }
        Err(_) => false,
    };
    let mut h = Harness::new("netlist::parse + flatten", &read);
    let mut rng = SplitMix::new(0x5eed_0001);
    let cases = verilog_cases();
    for c in &cases {
        prefixes(&mut h, c, 4000);
    }
    shuffles(&mut h, &mut rng, &cases, N);
    random(&mut h, &mut rng, VERILOG_VOCAB, N);
    deep(&mut h, "module t (y); output y; c u (.A({", "}), .Y(y)); endmodule", "y");
    deep(&mut h, "module t", "", ";");
    h.report();
}

#[test]
fn liberty_reader_never_panics() {
    let read = |s: &str| read_library(s).is_ok();
    let mut h = Harness::new("liberty::read_library", &read);
    let mut rng = SplitMix::new(0x5eed_0002);
    let cases = vec![case("test_inv.lib"), case("test_nand3.lib"), case("hier_cells.lib")];
    for c in &cases {
        prefixes(&mut h, c, 3000);
    }
    shuffles(&mut h, &mut rng, &cases, N);
    random(&mut h, &mut rng, LIBERTY_VOCAB, N);
    deep(&mut h, "library (x) { g () { ", "} ", "a : 1;");
    deep(&mut h, "a(){", "}", "");
    h.report();
}

#[test]
fn function_parser_never_panics() {
    let read = |s: &str| parse_function(s).is_ok();
    let mut h = Harness::new("logic::parse_function", &read);
    let mut rng = SplitMix::new(0x5eed_0003);
    let cases: Vec<String> = FUNCTIONS.iter().map(|f| f.to_string()).collect();
    for c in &cases {
        prefixes(&mut h, c, 1000);
    }
    shuffles(&mut h, &mut rng, &cases, N);
    random(&mut h, &mut rng, FUNCTION_VOCAB, N);
    deep(&mut h, "(", ")", "A");
    deep(&mut h, "!", "", "A");
    deep(&mut h, "", "'", "A");
    deep(&mut h, "A&", "", "B");
    deep(&mut h, "A|", "", "B");
    deep(&mut h, "A ", "", "B");
    h.report();
}
