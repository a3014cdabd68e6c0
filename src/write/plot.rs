//! SVG line plots for the reports, e.g. DC transfer curves of a fresh cell against its damaged
//! variants. Pure std. The text is deterministic (fixed decimals, no hashing, no maps), so the
//! same plot is the same bytes.
//!
//! Geometry: every data coordinate is mapped to the unit square of its axes, clipped there
//! (Liang-Barsky, so nothing is drawn outside the frame even without the clipPath, which stays
//! as a second guard for the stroke width), then to pixels, then decimated per pixel column.

use crate::err;
use crate::error::Result;
use std::fmt::Write;

/// One curve. Points with a non-finite coordinate are skipped and break the line there.
#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub dashed: bool,
}

/// A dot on series `series` (an index into `Plot::series`), coloured like it, with a short
/// label (e.g. the VIL/VIH unity-gain points). A marker outside the ranges is not drawn.
#[derive(Debug, Clone, PartialEq)]
pub struct Marker {
    pub x: f64,
    pub y: f64,
    pub label: String,
    pub series: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub title: String,
    pub x_label: String,
    pub y_label: String,
    /// None: from the data (and markers), padded out to nice ticks.
    pub x_range: Option<(f64, f64)>,
    /// None: from the data inside the x range (and markers), padded out to nice ticks.
    pub y_range: Option<(f64, f64)>,
    pub series: Vec<Series>,
    pub markers: Vec<Marker>,
    pub width: u32,
    pub height: u32,
    /// One line of small text under the plot (e.g. a disclaimer).
    pub footnote: Option<String>,
}

/// Okabe-Ito, reordered so that the first colours are the strongest on white (yellow last).
const PALETTE: [&str; 8] = ["#0072B2", "#D55E00", "#009E73", "#CC79A7", "#E69F00", "#56B4E9", "#000000", "#F0E442"];

/// Positions closer than this fraction of the axis are the same: a tick computed as
/// 9 x 0.2 = 1.8000000000000003 is on an axis ending at 1.8. Rounding of a few operations is
/// ~1e-16; a pixel is over 1e-4.
const RESOLUTION: f64 = 1e-9;

/// A point farther than this many axis lengths from the axis start is treated as missing, so
/// that the clipping arithmetic cannot overflow (only values near f64::MAX get here).
const FAR: f64 = 1e300;

const TICK_FONT: f64 = 10.0;
const LABEL_FONT: f64 = 12.0;
const TITLE_FONT: f64 = 14.0;
const LEGEND_FONT: f64 = 11.0;
const NOTE_FONT: f64 = 9.0;
/// How much narrower than the plot the title and the footnote are set, px.
const TEXT_INSET: f64 = 8.0;
const MARK_FONT: f64 = 10.0;
/// Above the frame: the title's line.
const TOP: f64 = 34.0;
/// Below the frame: tick labels and the x label; the footnote adds a line.
const BOTTOM: f64 = 44.0;
const NOTE_LINE: f64 = 14.0;

/// The plot as an SVG document. Errors: 640 no series, 641 a series with no finite point,
/// 642 a range not finite or empty, 643 width or height under 100, 644 a marker on a series
/// that does not exist, 645 a marker not finite.
pub fn svg(p: &Plot) -> Result<String> {
    check(p)?;
    let xa = Axis::new(p.x_range, extent(all_x(p)), "x")?;
    let ya = Axis::new(p.y_range, y_extent(p, &xa), "y")?;
    let f = Frame::new(p, &xa, &ya);
    let mut o = String::new();
    let (w, h) = (p.width, p.height);
    let _ = writeln!(
        o,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" viewBox=\"0 0 {w} {h}\" \
         font-family=\"sans-serif\">"
    );
    if !p.title.is_empty() {
        let _ = writeln!(o, "<title>{}</title>", escape(&p.title));
    }
    let _ = writeln!(o, "<rect x=\"0\" y=\"0\" width=\"{w}\" height=\"{h}\" fill=\"#ffffff\"/>");
    let _ = writeln!(
        o,
        "<defs><clipPath id=\"plot-area\"><rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\"/></clipPath></defs>",
        num(f.left),
        num(f.top),
        num(f.w),
        num(f.h)
    );
    grid(&mut o, &f, &xa, &ya);
    curves(&mut o, p, &f, &xa, &ya);
    let _ = writeln!(
        o,
        "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"none\" stroke=\"#333333\"/>",
        num(f.left),
        num(f.top),
        num(f.w),
        num(f.h)
    );
    tick_labels(&mut o, &f, &xa, &ya);
    markers(&mut o, p, &f, &xa, &ya);
    legend(&mut o, p, &f);
    texts(&mut o, p, &f);
    o.push_str("</svg>\n");
    Ok(o)
}

fn check(p: &Plot) -> Result<()> {
    if p.width < 100 || p.height < 100 {
        return Err(err!(643, "plot '{}': {} x {} pixels, under 100", p.title, p.width, p.height));
    }
    if p.series.is_empty() {
        return Err(err!(640, "plot '{}': no series", p.title));
    }
    for s in &p.series {
        if !s.points.iter().any(|&q| finite(q)) {
            return Err(err!(641, "plot '{}': series '{}' has no finite point", p.title, s.label));
        }
    }
    for m in &p.markers {
        if m.series >= p.series.len() {
            let n = p.series.len();
            return Err(err!(644, "plot '{}': marker '{}' on series {} of {n}", p.title, m.label, m.series));
        }
        if !finite((m.x, m.y)) {
            return Err(err!(645, "plot '{}': marker '{}' at ({}, {})", p.title, m.label, m.x, m.y));
        }
    }
    Ok(())
}

fn finite(q: (f64, f64)) -> bool {
    q.0.is_finite() && q.1.is_finite()
}

/// Every finite point of every series, then the markers.
fn all_points(p: &Plot) -> impl Iterator<Item = (f64, f64)> + '_ {
    let data = p.series.iter().flat_map(|s| s.points.iter().copied());
    data.chain(p.markers.iter().map(|m| (m.x, m.y))).filter(|&q| finite(q))
}

fn all_x(p: &Plot) -> impl Iterator<Item = f64> + '_ {
    all_points(p).map(|q| q.0)
}

/// The y extent of what is inside the x range; of everything if nothing is.
fn y_extent(p: &Plot, xa: &Axis) -> (f64, f64) {
    let inside = all_points(p).filter(|q| q.0 >= xa.lo && q.0 <= xa.hi).map(|q| q.1);
    let (lo, hi) = extent(inside);
    if lo <= hi { (lo, hi) } else { extent(all_points(p).map(|q| q.1)) }
}

/// (min, max); (inf, -inf) when empty.
fn extent(v: impl Iterator<Item = f64>) -> (f64, f64) {
    v.fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), x| (lo.min(x), hi.max(x)))
}

/// One axis: its range and its ticks, each at a fraction of the axis (0 at `lo`) with a label.
#[derive(Debug, Clone, PartialEq)]
struct Axis {
    lo: f64,
    hi: f64,
    ticks: Vec<(f64, String)>,
}

impl Axis {
    /// `range` as given, or `data` padded out to nice ticks. A flat data extent is widened (by half its value, or by 1 at zero)
    /// so that it has a span.
    fn new(range: Option<(f64, f64)>, data: (f64, f64), name: &str) -> Result<Axis> {
        let (lo, hi, pad) = match range {
            Some((lo, hi)) => (lo, hi, false),
            None if data.0 == data.1 => {
                let d = if data.0 == 0.0 { 1.0 } else { data.0.abs() / 2.0 };
                (data.0 - d, data.1 + d, true)
            }
            None => (data.0, data.1, true),
        };
        let what = if pad { "data range" } else { "range" };
        if !(lo.is_finite() && hi.is_finite() && (hi - lo).is_finite() && lo < hi) {
            return Err(err!(642, "{name} {what} ({lo}, {hi}) is not a finite, non-empty range"));
        }
        let t = Ticks::choose(lo, hi, pad);
        // the ticks' ends, but never inside the data, which a tick's rounding (65 x 0.0002 =
        // 0.013000000000000001) or the snap could put it
        let (lo, hi) =
            if pad { (lo.min(t.first * t.step), hi.max((t.first + (t.count - 1) as f64) * t.step)) } else { (lo, hi) };
        let ticks = (0..t.count)
            .map(|k| {
                let v = (t.first + k as f64) * t.step;
                (((v - lo) / (hi - lo)).clamp(0.0, 1.0), fixed(v, t.decimals))
            })
            .collect();
        Ok(Axis { lo, hi, ticks })
    }

    /// Where `v` falls as a fraction of the axis; None past `FAR` (treated as missing).
    fn unit(&self, v: f64) -> Option<f64> {
        let u = (v - self.lo) / (self.hi - self.lo);
        if u.is_finite() && u.abs() <= FAR { Some(u) } else { None }
    }
}

/// Ticks at (first + k) x step, k < count; `first` is a whole number.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Ticks {
    step: f64,
    first: f64,
    count: usize,
    decimals: usize,
}

impl Ticks {
    /// The step of 1, 2 or 5 x 10^k that gives 5 to 10 ticks on [lo, hi]. When `pad`, the
    /// range grows out to the ticks: of the steps that fit, the one that pads least, then the
    /// larger step. A fixed range not aligned to the steps may fit none (1.9..22.1 has 11
    /// ticks of 2 and 4 of 5): then the count nearest the band, the larger step on a tie.
    fn choose(lo: f64, hi: f64, pad: bool) -> Ticks {
        let span = hi - lo;
        let e0 = span.log10().floor() as i32;
        let mut best: Option<(Ticks, f64, f64)> = None;
        for e in (e0 - 2..=e0 + 1).rev() {
            for m in [5.0, 2.0, 1.0] {
                let t = Ticks::with_step(lo, hi, m, e, pad);
                let n = t.count as f64;
                let miss = if n < 5.0 { 5.0 - n } else { (n - 10.0).max(0.0) };
                let padded = (n - 1.0) * t.step;
                let better = match best {
                    None => true,
                    Some((_, bm, bp)) => miss < bm || (miss == bm && pad && bp - padded > RESOLUTION * span),
                };
                if better {
                    best = Some((t, miss, padded));
                }
            }
        }
        best.expect("twelve candidate steps").0
    }

    /// Ticks of step m x 10^e inside [lo, hi], or covering it when `pad`.
    fn with_step(lo: f64, hi: f64, m: f64, e: i32, pad: bool) -> Ticks {
        // m / 10^k rather than m x 10^-k: 2 / 10 is the double nearest 0.2
        let step = if e >= 0 { m * 10f64.powi(e) } else { m / 10f64.powi(-e) };
        let scale = step / (hi - lo);
        let (a, b) = (snap(lo / step, scale), snap(hi / step, scale));
        let (first, last) = if pad { (a.floor(), b.ceil()) } else { (a.ceil(), b.floor()) };
        // a candidate far too fine (or a span near f64's limits) counts as none
        let count = if last >= first && last - first < 10_000.0 { (last - first) as usize + 1 } else { 0 };
        Ticks { step, first, count, decimals: (-e).max(0) as usize }
    }
}

/// `q` (a position in steps) rounded to a whole number when within `RESOLUTION` of the axis
/// of one; `scale` is one step as a fraction of the axis.
fn snap(q: f64, scale: f64) -> f64 {
    let r = q.round();
    if (q - r).abs() * scale <= RESOLUTION { r } else { q }
}

/// `v` with `decimals` places, never "-0.0".
fn fixed(v: f64, decimals: usize) -> String {
    let s = format!("{v:.decimals$}");
    if s.starts_with('-') && s.bytes().all(|c| matches!(c, b'-' | b'0' | b'.')) { s[1..].to_string() } else { s }
}

/// A pixel coordinate: two decimals, trailing zeros dropped.
fn num(v: f64) -> String {
    let s = fixed(v, 2);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" { "0".to_string() } else { s.to_string() }
}

/// Text for XML: the five special characters escaped, control characters (not allowed in
/// XML 1.0) as spaces.
fn escape(s: &str) -> String {
    let mut o = String::with_capacity(s.len());
    for c in s.chars() {
        match c {
            '&' => o.push_str("&amp;"),
            '<' => o.push_str("&lt;"),
            '>' => o.push_str("&gt;"),
            '"' => o.push_str("&quot;"),
            '\'' => o.push_str("&apos;"),
            c if c.is_control() => o.push(' '),
            c => o.push(c),
        }
    }
    o
}

/// Estimated width of `s` at `size` px: a sans-serif glyph averages about 0.55 em; 0.6 errs wide.
fn text_width(s: &str, size: f64) -> f64 {
    s.chars().count() as f64 * size * 0.6
}

/// A text element, its font made smaller where the text would be wider than `max_w` (not
/// textLength, which librsvg ignores), down to 1 pixel.
fn text(o: &mut String, (x, y): (f64, f64), size: f64, anchor: &str, max_w: f64, s: &str, extra: &str) {
    let w = text_width(s, size);
    // floored to the written 0.01 so that rounding cannot widen it again
    let size = if w > max_w { (size * max_w / w * 100.0).floor().max(100.0) / 100.0 } else { size };
    let _ = writeln!(
        o,
        "<text x=\"{}\" y=\"{}\" font-size=\"{}\" text-anchor=\"{anchor}\"{extra}>{}</text>",
        num(x),
        num(y),
        num(size),
        escape(s)
    );
}

/// Where things go, in pixels. The legend sits right of the frame, below the title's line.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Frame {
    left: f64,
    top: f64,
    w: f64,
    h: f64,
    legend_x: f64,
    legend_w: f64,
}

impl Frame {
    /// Margins from the text they hold, each capped so that the frame keeps a width at
    /// 100 pixels: left 30 %, legend 35 %, the gap before it 10 %.
    fn new(p: &Plot, xa: &Axis, ya: &Axis) -> Frame {
        let (pw, ph) = (p.width as f64, p.height as f64);
        let widest = |a: &Axis| a.ticks.iter().map(|t| text_width(&t.1, TICK_FONT)).fold(0.0, f64::max);
        let left = (28.0 + widest(ya)).min(0.3 * pw);
        let labels = p.series.iter().map(|s| text_width(&s.label, LEGEND_FONT)).fold(0.0, f64::max);
        let legend_w = (40.0 + labels).min(0.35 * pw);
        let last_x = xa.ticks.last().map_or(0.0, |t| text_width(&t.1, TICK_FONT));
        let gap = (last_x / 2.0 + 4.0).max(12.0).min(0.1 * pw);
        let w = pw - left - gap - legend_w - 8.0;
        let bottom = BOTTOM + if p.footnote.is_some() { NOTE_LINE } else { 0.0 };
        let h = ph - TOP - bottom;
        Frame { left, top: TOP, w, h, legend_x: left + w + gap, legend_w }
    }

    fn px(&self, u: f64) -> f64 {
        self.left + u * self.w
    }

    fn py(&self, v: f64) -> f64 {
        self.top + (1.0 - v) * self.h
    }

    fn right(&self) -> f64 {
        self.left + self.w
    }

    fn bottom(&self) -> f64 {
        self.top + self.h
    }
}

fn grid(o: &mut String, f: &Frame, xa: &Axis, ya: &Axis) {
    o.push_str("<g stroke=\"#e3e3e3\" stroke-width=\"1\">\n");
    for (u, _) in &xa.ticks {
        let x = num(f.px(*u));
        let _ = writeln!(o, "<line x1=\"{x}\" y1=\"{}\" x2=\"{x}\" y2=\"{}\"/>", num(f.top), num(f.bottom()));
    }
    for (v, _) in &ya.ticks {
        let y = num(f.py(*v));
        let _ = writeln!(o, "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\"/>", num(f.left), num(f.right()));
    }
    o.push_str("</g>\n");
}

/// How many ticks per label so that labels `each` pixels long fit along `length` pixels.
fn stride(ticks: &[(f64, String)], each: impl Fn(&str) -> f64, length: f64) -> usize {
    let need = ticks.iter().map(|t| each(&t.1) + 4.0).fold(0.0, f64::max);
    (1..=ticks.len().max(1)).find(|k| ticks.len().div_ceil(*k) as f64 * need <= length).unwrap_or(ticks.len().max(1))
}

fn tick_labels(o: &mut String, f: &Frame, xa: &Axis, ya: &Axis) {
    o.push_str("<g stroke=\"#333333\" stroke-width=\"1\">\n");
    for (u, _) in &xa.ticks {
        let x = num(f.px(*u));
        let _ =
            writeln!(o, "<line x1=\"{x}\" y1=\"{}\" x2=\"{x}\" y2=\"{}\"/>", num(f.bottom()), num(f.bottom() + 4.0));
    }
    for (v, _) in &ya.ticks {
        let y = num(f.py(*v));
        let _ = writeln!(o, "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\"/>", num(f.left - 4.0), num(f.left));
    }
    o.push_str("</g>\n<g fill=\"#333333\">\n");
    let kx = stride(&xa.ticks, |s| text_width(s, TICK_FONT), f.w);
    for (u, s) in xa.ticks.iter().step_by(kx) {
        text(o, (f.px(*u), f.bottom() + 15.0), TICK_FONT, "middle", f64::INFINITY, s, "");
    }
    let ky = stride(&ya.ticks, |_| TICK_FONT, f.h);
    for (v, s) in ya.ticks.iter().step_by(ky) {
        text(o, (f.left - 6.0, f.py(*v) + TICK_FONT * 0.35), TICK_FONT, "end", f.left - 8.0, s, "");
    }
    o.push_str("</g>\n");
}

fn colour(series: usize) -> &'static str {
    PALETTE[series % PALETTE.len()]
}

fn curves(o: &mut String, p: &Plot, f: &Frame, xa: &Axis, ya: &Axis) {
    o.push_str("<g clip-path=\"url(#plot-area)\" fill=\"none\" stroke-width=\"1.5\" stroke-linejoin=\"round\">\n");
    for (i, s) in p.series.iter().enumerate() {
        let dash = if s.dashed { " stroke-dasharray=\"6 4\"" } else { "" };
        for run in runs(&s.points, xa, ya) {
            let px: Vec<(f64, f64)> = run.iter().map(|&(u, v)| (f.px(u), f.py(v))).collect();
            let pts = points_text(&decimate(&px));
            if pts.len() == 1 {
                // an isolated point between gaps: a dot, so that it is not lost
                let (x, y) = &pts[0];
                let _ = writeln!(o, "<circle cx=\"{x}\" cy=\"{y}\" r=\"1.5\" fill=\"{}\" stroke=\"none\"/>", colour(i));
                continue;
            }
            let list: Vec<String> = pts.iter().map(|(x, y)| format!("{x},{y}")).collect();
            let _ = writeln!(o, "<polyline stroke=\"{}\"{dash} points=\"{}\"/>", colour(i), list.join(" "));
        }
    }
    o.push_str("</g>\n");
}

/// Pixel points as text. A point written the same as the one before is dropped, and so is
/// the middle of three on one horizontal or vertical line, lying between the other two: a flat
/// stretch keeps its ends only.
fn points_text(px: &[(f64, f64)]) -> Vec<(String, String)> {
    let mut out: Vec<((String, String), (f64, f64))> = Vec::with_capacity(px.len());
    for &(x, y) in px {
        let q = (num(x), num(y));
        if out.last().is_some_and(|l| l.0 == q) {
            continue;
        }
        // the written value, so that the test below sees what is drawn
        let v = (q.0.parse().unwrap_or(x), q.1.parse().unwrap_or(y));
        if out.len() >= 2 && between(out[out.len() - 2].1, out[out.len() - 1].1, v) {
            out.pop();
        }
        out.push((q, v));
    }
    out.into_iter().map(|o| o.0).collect()
}

/// Whether b lies on segment a-c, with all three on one horizontal or vertical line.
fn between(a: (f64, f64), b: (f64, f64), c: (f64, f64)) -> bool {
    let inside = |p: f64, q: f64, r: f64| (p <= q && q <= r) || (r <= q && q <= p);
    (a.1 == b.1 && b.1 == c.1 && inside(a.0, b.0, c.0)) || (a.0 == b.0 && b.0 == c.0 && inside(a.1, b.1, c.1))
}

/// The series as runs of points in the unit square, clipped to it: a missing point (non-finite,
/// or past `FAR`) ends a run, and so does each exit from the square.
fn runs(points: &[(f64, f64)], xa: &Axis, ya: &Axis) -> Vec<Vec<(f64, f64)>> {
    let mut out: Vec<Vec<(f64, f64)>> = Vec::new();
    let mut prev: Option<(f64, f64)> = None;
    // whether the last run ends at `prev`
    let mut open = false;
    for &(x, y) in points {
        let q = match (xa.unit(x), ya.unit(y)) {
            (Some(u), Some(v)) => Some((u, v)),
            _ => None,
        };
        match (prev, q) {
            (_, None) => open = false,
            (None, Some(b)) => {
                open = inside(b);
                if open {
                    out.push(vec![b]);
                }
            }
            (Some(a), Some(b)) => match clip(a, b) {
                None => open = false,
                Some((c, d)) => {
                    match out.last_mut() {
                        Some(run) if open && run.last() == Some(&c) => run.push(d),
                        _ => out.push(vec![c, d]),
                    }
                    open = d == b;
                }
            },
        }
        prev = q;
    }
    out
}

fn inside(q: (f64, f64)) -> bool {
    (0.0..=1.0).contains(&q.0) && (0.0..=1.0).contains(&q.1)
}

/// The part of segment a-b inside the unit square (Liang-Barsky); an end inside stays
/// exactly itself, so that runs join by equality.
fn clip(a: (f64, f64), b: (f64, f64)) -> Option<((f64, f64), (f64, f64))> {
    let (dx, dy) = (b.0 - a.0, b.1 - a.1);
    let (mut t0, mut t1) = (0.0_f64, 1.0_f64);
    for (p, q) in [(-dx, a.0), (dx, 1.0 - a.0), (-dy, a.1), (dy, 1.0 - a.1)] {
        if p == 0.0 {
            if q < 0.0 {
                return None;
            }
        } else if p < 0.0 {
            t0 = t0.max(q / p);
        } else {
            t1 = t1.min(q / p);
        }
    }
    if t0 > t1 {
        return None;
    }
    let at = |t: f64| {
        let q = if t == 0.0 {
            a
        } else if t == 1.0 {
            b
        } else {
            (a.0 + t * dx, a.1 + t * dy)
        };
        // rounding can put a crossing a hair outside
        (q.0.clamp(0.0, 1.0), q.1.clamp(0.0, 1.0))
    };
    Some((at(t0), at(t1)))
}

/// Per run of consecutive points in one pixel column, the first, the lowest, the highest and
/// the last, in their order: the drawn line keeps its vertical extent in every column (a
/// steep transition stays), and a long series keeps at most four points per column.
fn decimate(px: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    let mut i = 0;
    while i < px.len() {
        let col = px[i].0.floor();
        let n = px[i..].iter().take_while(|q| q.0.floor() == col).count();
        let g = &px[i..i + n];
        let (mut lo, mut hi) = (0, 0);
        for (k, q) in g.iter().enumerate() {
            if q.1 < g[lo].1 {
                lo = k;
            }
            if q.1 > g[hi].1 {
                hi = k;
            }
        }
        let mut keep = [0, lo, hi, n - 1];
        keep.sort_unstable();
        let mut last = None;
        for k in keep {
            if last != Some(k) {
                out.push(g[k]);
                last = Some(k);
            }
        }
        i += n;
    }
    out
}

fn markers(o: &mut String, p: &Plot, f: &Frame, xa: &Axis, ya: &Axis) {
    for m in &p.markers {
        let (u, v) = match (xa.unit(m.x), ya.unit(m.y)) {
            (Some(u), Some(v)) if inside((u, v)) => (u, v),
            _ => continue,
        };
        let (cx, cy) = (f.px(u), f.py(v));
        let c = colour(m.series);
        let _ = writeln!(
            o,
            "<circle cx=\"{}\" cy=\"{}\" r=\"3.5\" fill=\"{c}\" stroke=\"#ffffff\" stroke-width=\"1\"/>",
            num(cx),
            num(cy)
        );
        if m.label.is_empty() {
            continue;
        }
        // up and right of the dot; left where it would pass the frame, below at its top
        let (x, anchor) = if cx + 6.0 + text_width(&m.label, MARK_FONT) <= f.right() {
            (cx + 6.0, "start")
        } else {
            (cx - 6.0, "end")
        };
        let y = if cy - 6.0 - MARK_FONT >= f.top { cy - 6.0 } else { (cy + 6.0 + MARK_FONT).min(f.bottom()) };
        let room = if anchor == "start" { f.right() - x } else { x - f.left };
        text(o, (x, y), MARK_FONT, anchor, room.max(1.0), &m.label, " fill=\"#333333\"");
    }
}

/// Right of the frame: a line sample and the label per series; rows shrink to fit the frame.
fn legend(o: &mut String, p: &Plot, f: &Frame) {
    let n = p.series.len() as f64;
    let row = ((f.h - 8.0) / n).clamp(0.0, 16.0);
    let font = (row - 2.0).clamp(1.0, LEGEND_FONT);
    let (x, y) = (f.legend_x, f.top);
    let _ = writeln!(
        o,
        "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"#ffffff\" stroke=\"#bbbbbb\"/>",
        num(x),
        num(y),
        num(f.legend_w),
        num(n * row + 8.0)
    );
    for (i, s) in p.series.iter().enumerate() {
        let cy = y + 4.0 + row * (i as f64 + 0.5);
        let dash = if s.dashed { " stroke-dasharray=\"6 4\"" } else { "" };
        let _ = writeln!(
            o,
            "<line x1=\"{}\" y1=\"{}\" x2=\"{}\" y2=\"{}\" stroke=\"{}\" stroke-width=\"1.5\"{dash}/>",
            num(x + 6.0),
            num(cy),
            num(x + 28.0),
            num(cy),
            colour(i)
        );
        let room = (f.legend_w - 40.0).max(1.0);
        text(o, (x + 34.0, cy + font * 0.35), font, "start", room, &s.label, " fill=\"#222222\"");
    }
}

/// Title, axis labels and the footnote.
fn texts(o: &mut String, p: &Plot, f: &Frame) {
    let (pw, ph) = (p.width as f64, p.height as f64);
    if !p.title.is_empty() {
        text(o, (pw / 2.0, 20.0), TITLE_FONT, "middle", pw - TEXT_INSET, &p.title, " font-weight=\"bold\"");
    }
    if !p.x_label.is_empty() {
        text(o, (f.left + f.w / 2.0, f.bottom() + 34.0), LABEL_FONT, "middle", f.w, &p.x_label, "");
    }
    if !p.y_label.is_empty() {
        let cy = num(f.top + f.h / 2.0);
        let turn = format!(" transform=\"rotate(-90 16 {cy})\"");
        text(o, (16.0, f.top + f.h / 2.0), LABEL_FONT, "middle", f.h, &p.y_label, &turn);
    }
    if let Some(note) = &p.footnote {
        text(o, (4.0, ph - 5.0), NOTE_FONT, "start", pw - TEXT_INSET, note, " fill=\"#555555\"");
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn curve(a: f64, k: f64, x0: f64, off: f64) -> impl Fn(f64) -> f64 {
        move |x| off + a / (1.0 + ((x - x0) * k).exp())
    }

    /// The two x where a / (1 + e^((x - x0) k)) has slope -1: e / (1 + e)^2 = 1 / (a k), with
    /// e = e^((x - x0) k), a quadratic in e. Lower x first (VIL, then VIH).
    fn unity(a: f64, k: f64, x0: f64) -> [f64; 2] {
        let b = a * k - 2.0;
        let root = (b * b - 4.0).sqrt();
        [x0 + ((b - root) / 2.0).ln() / k, x0 + ((b + root) / 2.0).ln() / k]
    }

    /// An inverter-like transfer curve and a shifted, squashed copy, with their unity-gain
    /// points marked.
    fn inverter() -> Plot {
        let shapes = [("fresh", 1.8, 40.0, 0.9, 0.0, false), ("P1 X0 (damaged)", 1.5, 25.0, 0.8, 0.12, true)];
        let xs: Vec<f64> = (0..=1800).map(|i| i as f64 / 1000.0).collect();
        let mut series = Vec::new();
        let mut markers = Vec::new();
        for (i, &(label, a, k, x0, off, dashed)) in shapes.iter().enumerate() {
            let f = curve(a, k, x0, off);
            series.push(Series { label: label.to_string(), points: xs.iter().map(|&x| (x, f(x))).collect(), dashed });
            for (x, name) in unity(a, k, x0).into_iter().zip(["VIL", "VIH"]) {
                markers.push(Marker { x, y: f(x), label: name.to_string(), series: i });
            }
        }
        Plot {
            title: "sky130_fd_sc_hd__inv_2: DC transfer, tt 25 C 1.80 V".to_string(),
            x_label: "V(A) [V]".to_string(),
            y_label: "V(Y) [V]".to_string(),
            x_range: None,
            y_range: None,
            series,
            markers,
            width: 640,
            height: 420,
            footnote: Some(crate::write::variant::DISCLAIMER.to_string()),
        }
    }

    fn labels(a: &Axis) -> Vec<&str> {
        a.ticks.iter().map(|t| t.1.as_str()).collect()
    }

    #[test]
    fn zero_to_1_8_has_a_tick_every_0_2() {
        let want = ["0.0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2", "1.4", "1.6", "1.8"];
        let fixed = Axis::new(Some((0.0, 1.8)), (0.3, 0.4), "x").unwrap();
        assert_eq!(labels(&fixed), want);
        assert_eq!((fixed.lo, fixed.hi), (0.0, 1.8));
        assert_eq!((fixed.ticks[0].0, fixed.ticks[9].0), (0.0, 1.0));
        // from data: exactly 0..1.8, and a little inside it, both pad to 0..1.8, not 0..2
        for data in [(0.0, 1.8), (0.013, 1.79)] {
            assert_eq!(labels(&Axis::new(None, data, "x").unwrap()), want, "{data:?}");
        }
    }

    #[test]
    fn a_1e_3_span_gets_ticks_of_2e_4_with_four_decimals() {
        let a = Axis::new(None, (0.9, 0.901), "y").unwrap();
        assert_eq!(labels(&a), ["0.9000", "0.9002", "0.9004", "0.9006", "0.9008", "0.9010"]);
        let a = Axis::new(Some((0.0, 1e-3)), (0.0, 1.0), "y").unwrap();
        assert_eq!(labels(&a), ["0.0000", "0.0002", "0.0004", "0.0006", "0.0008", "0.0010"]);
        let a = Axis::new(None, (-0.0042, -0.0031), "y").unwrap();
        assert_eq!(labels(&a), ["-0.0042", "-0.0040", "-0.0038", "-0.0036", "-0.0034", "-0.0032", "-0.0030"]);
    }

    #[test]
    fn padded_ranges_have_5_to_10_ticks_and_a_flat_one_gets_a_span() {
        for lo in [-3.7, -0.25, 0.0, 0.013, 12345.0, 7e9] {
            for span in [1e-3, 0.37, 1.8, 7.0, 99.0, 1e6] {
                let a = Axis::new(None, (lo, lo + span), "x").unwrap();
                let n = a.ticks.len();
                println!("{lo} + {span}: {n} ticks {:?}", labels(&a));
                assert!((5..=10).contains(&n), "{lo} + {span}: {n} ticks");
                assert!(a.lo <= lo && a.hi >= lo + span, "{lo} + {span}: axis {} .. {}", a.lo, a.hi);
            }
        }
        assert_eq!(
            labels(&Axis::new(None, (1.2, 1.2), "y").unwrap()),
            ["0.6", "0.8", "1.0", "1.2", "1.4", "1.6", "1.8"]
        );
        assert_eq!(labels(&Axis::new(None, (0.0, 0.0), "y").unwrap()), ["-1.0", "-0.5", "0.0", "0.5", "1.0"]);
        // a fixed range off the steps that no step fits: the nearest count, as documented
        assert_eq!(Axis::new(Some((1.9, 22.1)), (0.0, 1.0), "x").unwrap().ticks.len(), 4);
    }

    #[test]
    fn labels_are_escaped_and_formatting_is_fixed() {
        assert_eq!(escape("a<b & \"c\" 'd' >\n\u{7}"), "a&lt;b &amp; &quot;c&quot; &apos;d&apos; &gt;  ");
        let mut p = inverter();
        p.title = "<script>&".to_string();
        p.series[0].label = "V(A) > 0.9 & \"fresh\"".to_string();
        p.markers[0].label = "'VIL'<".to_string();
        let s = svg(&p).unwrap();
        assert!(s.contains("&lt;script&gt;&amp;"), "{s}");
        assert!(s.contains("V(A) &gt; 0.9 &amp; &quot;fresh&quot;"));
        assert!(s.contains("&apos;VIL&apos;&lt;"));
        assert!(!s.contains("<script") && !s.contains("'VIL'"));
        assert_eq!(
            [fixed(-0.001, 2), fixed(-0.0, 1), fixed(-0.25, 1), fixed(1.8000000000000003, 1)],
            ["0.00", "0.0", "-0.2", "1.8"]
        );
        assert_eq!([num(12.5), num(-0.001), num(100.0), num(1.23456)], ["12.5", "0", "100", "1.23"]);
    }

    #[test]
    fn the_same_plot_gives_the_same_bytes() {
        let p = inverter();
        let a = svg(&p).unwrap();
        assert_eq!(a, svg(&p.clone()).unwrap());
        assert_eq!(a, svg(&inverter()).unwrap());
        // pinned: the frame and the first tick of each axis
        assert!(
            a.contains("<clipPath id=\"plot-area\"><rect x=\"46\" y=\"34\" width=\"434\" height=\"328\"/>"),
            "{}",
            &a[..600]
        );
    }

    /// One element: its name and attributes.
    fn elements(s: &str) -> Vec<(String, Vec<(String, String)>)> {
        let mut out = Vec::new();
        for tag in s.split('<').skip(1).filter(|t| !t.starts_with('/')) {
            let tag = tag.split('>').next().unwrap();
            let name = tag.split_whitespace().next().unwrap_or("").to_string();
            let mut attrs = Vec::new();
            let mut rest = tag;
            while let Some(eq) = rest.find("=\"") {
                let key = rest[..eq].rsplit(' ').next().unwrap().to_string();
                let end = rest[eq + 2..].find('"').unwrap();
                attrs.push((key, rest[eq + 2..eq + 2 + end].to_string()));
                rest = &rest[eq + 3 + end..];
            }
            out.push((name, attrs));
        }
        out
    }

    fn get(attrs: &[(String, String)], key: &str) -> Option<f64> {
        attrs.iter().find(|a| a.0 == key).map(|a| a.1.parse::<f64>().unwrap_or_else(|_| panic!("{key}={}", a.1)))
    }

    /// Every coordinate of every element inside the viewBox; the curves' points and the
    /// centres of dots inside the frame (the clipPath's rectangle). Returns how many
    /// coordinates were seen.
    fn assert_inside(s: &str, w: f64, h: f64) -> usize {
        let els = elements(s);
        let clip = els.iter().find(|e| e.0 == "rect" && get(&e.1, "x").is_some_and(|x| x > 0.0)).unwrap();
        let (fx, fy) = (get(&clip.1, "x").unwrap(), get(&clip.1, "y").unwrap());
        let frame = (fx, fy, fx + get(&clip.1, "width").unwrap(), fy + get(&clip.1, "height").unwrap());
        let mut seen = 0;
        let mut at = |what: &str, x: f64, y: f64, in_frame: bool| {
            let (x0, y0, x1, y1) = if in_frame { frame } else { (0.0, 0.0, w, h) };
            assert!(x >= x0 && x <= x1 && y >= y0 && y <= y1, "{what} ({x}, {y}) outside {:?}", (x0, y0, x1, y1));
            seen += 1;
        };
        for (name, a) in &els {
            for (kx, ky) in [("x", "y"), ("x1", "y1"), ("x2", "y2"), ("cx", "cy")] {
                if let (Some(x), Some(y)) = (get(a, kx), get(a, ky)) {
                    let r = get(a, "r").unwrap_or(0.0);
                    at(name, x, y, name == "circle");
                    at(name, x - r, y - r, false);
                    at(name, x + r, y + r, false);
                    if name == "rect" {
                        at(name, x + get(a, "width").unwrap(), y + get(a, "height").unwrap(), false);
                    }
                }
            }
            if let Some(pts) = a.iter().find(|a| a.0 == "points") {
                for pair in pts.1.split(' ') {
                    let (x, y) = pair.split_once(',').unwrap();
                    at(name, x.parse().unwrap(), y.parse().unwrap(), true);
                }
            }
            if let Some(t) = a.iter().find(|a| a.0 == "transform") {
                let inner = t.1.strip_prefix("rotate(-90 ").unwrap().strip_suffix(')').unwrap();
                let (x, y) = inner.split_once(' ').unwrap();
                at("rotation centre", x.parse().unwrap(), y.parse().unwrap(), false);
            }
        }
        seen
    }

    /// Points far outside both ranges, NaN and infinities, markers outside, long labels, many
    /// series, a small canvas.
    fn hostile() -> Plot {
        let mut p = inverter();
        p.x_range = Some((0.2, 1.4));
        p.y_range = Some((0.3, 1.5));
        p.series[0].points.extend([(0.5, f64::NAN), (0.6, 1e300), (f64::INFINITY, 1.0), (0.7, -1e12), (1e308, 1e308)]);
        p.series[0].points.extend([(-5.0, -5.0), (0.9, 0.9), (f64::NAN, f64::NAN), (1.0, 1.0), (3.0, 0.2)]);
        for i in 0..30 {
            let pts = (0..500).map(|k| (k as f64 / 250.0 - 0.3, (k as f64 * (i + 1) as f64 / 40.0).sin() + 0.9));
            p.series.push(Series {
                label: format!("a rather long label for series {i}"),
                points: pts.collect(),
                dashed: i % 2 == 0,
            });
        }
        p.markers.push(Marker { x: -1.0, y: 0.5, label: "outside".into(), series: 3 });
        p.markers.push(Marker { x: 1.39, y: 1.49, label: "corner marker".into(), series: 4 });
        p.title = "a title far too long for its canvas, so that it must be squeezed to fit, ".repeat(3);
        p
    }

    #[test]
    fn every_coordinate_is_inside_the_view_box() {
        for (p, w, h) in [(inverter(), 640.0, 420.0), (hostile(), 640.0, 420.0)] {
            let n = assert_inside(&svg(&p).unwrap(), w, h);
            println!("{}: {n} coordinates inside", p.title);
        }
        for (w, h) in [(100, 100), (100, 900), (1500, 100)] {
            let p = Plot { width: w, height: h, ..hostile() };
            let n = assert_inside(&svg(&p).unwrap(), w as f64, h as f64);
            println!("{w} x {h}: {n} coordinates inside");
        }
    }

    #[test]
    fn a_long_title_gets_a_smaller_font_that_fits() {
        let p = hostile();
        let s = svg(&p).unwrap();
        let line = s.lines().find(|l| l.contains("font-weight=\"bold\"")).unwrap();
        let size: f64 = line.split("font-size=\"").nth(1).unwrap().split('"').next().unwrap().parse().unwrap();
        println!("title at {size} px: {line}");
        assert!(size < TITLE_FONT && text_width(&p.title, size) <= p.width as f64 - TEXT_INSET, "{line}");
    }

    #[test]
    fn nan_breaks_the_line_and_an_isolated_point_is_a_dot() {
        let pts = vec![(0.0, 0.0), (0.5, 0.5), (0.6, f64::NAN), (0.7, 0.7), (0.8, 0.8), (f64::NAN, 0.0), (1.0, 1.0)];
        let p = Plot {
            series: vec![Series { label: "s".into(), points: pts, dashed: false }],
            markers: vec![],
            ..inverter()
        };
        let s = svg(&p).unwrap();
        assert_eq!(s.matches("<polyline").count(), 2, "{s}");
        assert_eq!(s.matches("r=\"1.5\"").count(), 1, "{s}");
        assert!(!s.contains("NaN") && !s.contains("inf"));
    }

    #[test]
    fn decimation_keeps_first_lowest_highest_last_per_column() {
        let g = [(10.1, 5.0), (10.2, 7.0), (10.3, 3.0), (10.4, 6.0), (10.5, 4.0), (11.0, 4.0), (12.5, 9.0)];
        assert_eq!(decimate(&g), [(10.1, 5.0), (10.2, 7.0), (10.3, 3.0), (10.5, 4.0), (11.0, 4.0), (12.5, 9.0)]);
    }

    /// The polyline's points of a one-series plot, in pixels, and the frame.
    fn drawn(p: &Plot) -> (Vec<(f64, f64)>, Frame) {
        let s = svg(p).unwrap();
        let line = s.lines().find(|l| l.starts_with("<polyline")).unwrap();
        let pts = line.split("points=\"").nth(1).unwrap().trim_end_matches("\"/>");
        let pts =
            pts.split(' ').map(|q| q.split_once(',').unwrap()).map(|(x, y)| (x.parse().unwrap(), y.parse().unwrap()));
        let xa = Axis::new(p.x_range, (0.0, 1.0), "x").unwrap();
        let ya = Axis::new(p.y_range, (0.0, 1.0), "y").unwrap();
        (pts.collect(), Frame::new(p, &xa, &ya))
    }

    #[test]
    fn decimation_keeps_a_step_inside_one_pixel_column() {
        // 50 000 points, the step between two neighbours 1/50 000 of the axis apart
        let pts = (0..50_000).map(|i| i as f64 / 49_999.0 * 1.8).map(|x| (x, if x < 0.9 { 1.8 } else { 0.0 }));
        let s = Series { label: "step".into(), points: pts.collect(), dashed: false };
        let p = Plot {
            series: vec![s],
            markers: vec![],
            x_range: Some((0.0, 1.8)),
            y_range: Some((0.0, 1.8)),
            ..inverter()
        };
        let (d, f) = drawn(&p);
        println!("{} of 50000 points drawn over {} columns", d.len(), f.w);
        // at most four points per pixel column, and the frame spans at most w + 2 columns
        assert!(d.len() <= 4 * (f.w as usize + 2), "{} points", d.len());
        let (top, bottom) = (num(f.top).parse::<f64>().unwrap(), num(f.bottom()).parse::<f64>().unwrap());
        let step = d.windows(2).any(|w| w[0].0.floor() == w[1].0.floor() && w[0].1 == top && w[1].1 == bottom);
        assert!(step, "the step is gone: {d:?}");
        assert_eq!((d[0].1, d[d.len() - 1].1), (top, bottom));
    }

    #[test]
    fn decimation_keeps_a_one_pixel_rise() {
        // y rises by exactly one pixel's worth halfway; 20 000 points
        let p0 = Plot { x_range: Some((0.0, 1.0)), y_range: Some((0.0, 1.0)), markers: vec![], ..inverter() };
        let (_, f) = drawn(&Plot {
            series: vec![Series { label: "s".into(), points: vec![(0.0, 0.5), (1.0, 0.5)], dashed: false }],
            ..p0.clone()
        });
        let px = 1.0 / f.h;
        let pts = (0..20_000).map(|i| i as f64 / 19_999.0).map(|x| (x, if x < 0.5 { 0.5 } else { 0.5 + px }));
        let s = Series { label: "s".into(), points: pts.collect(), dashed: false };
        let (d, f) = drawn(&Plot { series: vec![s], markers: vec![], ..p0 });
        let levels: Vec<f64> = d.iter().map(|q| q.1).collect();
        let y0 = num(f.py(0.5)).parse::<f64>().unwrap();
        let y1 = num(f.py(0.5 + px)).parse::<f64>().unwrap();
        assert_eq!(y0 - y1, 1.0, "one pixel apart");
        assert!(levels.contains(&y0) && levels.contains(&y1), "{d:?}");
        assert!(d.len() <= 8, "a flat line and a flat line: {d:?}");
    }

    fn code(p: &Plot) -> u32 {
        svg(p).expect_err("must fail").code
    }

    #[test]
    fn each_error_has_its_code() {
        let p = inverter();
        assert_eq!(code(&Plot { series: vec![], markers: vec![], ..p.clone() }), 640);
        let nan = Series { label: "nan".into(), points: vec![(f64::NAN, 1.0), (1.0, f64::INFINITY)], dashed: false };
        let empty = Series { label: "empty".into(), points: vec![], dashed: false };
        for s in [nan, empty] {
            let mut q = p.clone();
            q.series.push(s);
            assert_eq!(code(&q), 641);
        }
        for r in [(1.0, 1.0), (2.0, 1.0), (f64::NAN, 1.0), (0.0, f64::INFINITY), (-1e308, 1e308)] {
            assert_eq!(code(&Plot { x_range: Some(r), ..p.clone() }), 642, "{r:?}");
            assert_eq!(code(&Plot { y_range: Some(r), ..p.clone() }), 642, "{r:?}");
        }
        let huge = Series { label: "huge".into(), points: vec![(0.0, -1e308), (1.0, 1e308)], dashed: false };
        assert_eq!(code(&Plot { series: vec![huge], markers: vec![], ..p.clone() }), 642);
        assert_eq!(code(&Plot { width: 99, ..p.clone() }), 643);
        assert_eq!(code(&Plot { height: 0, ..p.clone() }), 643);
        let mut q = p.clone();
        q.markers[0].series = 2;
        assert_eq!(code(&q), 644);
        let mut q = p.clone();
        q.markers[0].y = f64::NAN;
        assert_eq!(code(&q), 645);
        assert!(svg(&Plot { width: 100, height: 100, ..p }).is_ok());
    }

    /// Unit tests get no CARGO_TARGET_TMPDIR (cargo sets it for integration tests and benches
    /// only); it is `<target>/tmp`, and this binary is `<target>/<profile>/deps/<name>`.
    fn scratch() -> PathBuf {
        let target = match option_env!("CARGO_TARGET_TMPDIR") {
            Some(d) => PathBuf::from(d),
            None => std::env::current_exe().unwrap().ancestors().nth(3).unwrap().join("tmp"),
        };
        target.join("plot")
    }

    #[test]
    fn example_inverter_plot_is_written() {
        let dir = scratch();
        std::fs::create_dir_all(&dir).unwrap();
        let small = Plot { width: 200, height: 140, ..inverter() };
        for (name, p) in [("inverter.svg", inverter()), ("hostile.svg", hostile()), ("small.svg", small)] {
            let path = dir.join(name);
            std::fs::write(&path, svg(&p).unwrap()).unwrap();
            println!("wrote {}", path.display());
        }
    }
}
