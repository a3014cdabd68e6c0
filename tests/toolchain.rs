//! The compiler builds the numeric patterns the checks rely on as written. rustc 1.85.1 with
//! LLVM 19.1.7 (Debian 13's `rustc`) compiles the max-magnitude reduction below wrongly at -O
//! when it unrolls it over an array of known length: it returns 2 for [-3, 2, -1] (found when
//! reports/pin_caps.md, which picks the largest of three signed errors, came out otherwise
//! under it; over a slice of unknown length it is right).
//! `.ci/run` therefore uses the machine's rustup toolchain (RUSTUP_HOME, set there), and this test fails
//! on a toolchain that has the bug, so its numbers are never trusted silently. The project's own
//! code picks the largest magnitude with `max_by` and `total_cmp`, which that compiler gets right.

/// The value of largest magnitude, first on a tie, 0 for none: the reduction as people write it,
/// over three values (rise, fall, capacitance) as the pin-cap report has them.
#[inline(never)]
fn largest_magnitude(v: [f64; 3]) -> f64 {
    v.iter().copied().fold(0.0f64, |a, d| if d.abs() > a.abs() { d } else { a })
}

/// The same with `max_by` and `total_cmp` (last on a tie), as the project writes it.
#[inline(never)]
fn largest_magnitude_total(v: [f64; 3]) -> f64 {
    v.iter().copied().max_by(|a, b| a.abs().total_cmp(&b.abs())).unwrap_or(0.0)
}

#[test]
fn max_magnitude_reductions_are_compiled_as_written() {
    for (v, want) in [
        ([-3.0, 2.0, -1.0], -3.0),
        ([-0.0000252, 0.0000208, -0.0000022], -0.0000252),
        ([1.0, -2.0, 3.0], 3.0),
        ([0.5, 0.0, -0.25], 0.5),
    ] {
        let v = std::hint::black_box(v);
        assert_eq!(largest_magnitude_total(v), want, "{v:?} with max_by and total_cmp");
        assert_eq!(
            largest_magnitude(v),
            want,
            "{v:?}: this compiler miscompiles a max-magnitude fold (see `rustc -vV`); use the rustup toolchain"
        );
    }
}
