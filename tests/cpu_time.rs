//! ngspice CPU time: the runner's `cpu_seconds` is its ngspice children's user + system time
//! (wait4's rusage), kept apart from the summed wall time of the runs. Checked against the
//! kernel's own count of this process's reaped children (getrusage RUSAGE_CHILDREN), so this
//! file holds this one test: any other test's ngspice would add to that count.
mod common;
use common::*;
use meltcalc::deck::Deck;
use meltcalc::run::Runner;
use meltcalc::verify::bound::CPU_ROUNDING;

/// User + system microseconds of every child this process has reaped.
fn children_cpu_us() -> u64 {
    // SAFETY: rusage is plain data that getrusage fills.
    let mut u: libc::rusage = unsafe { std::mem::zeroed() };
    assert_eq!(unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut u) }, 0);
    let us = |t: libc::timeval| t.tv_sec as u64 * 1_000_000 + t.tv_usec as u64;
    us(u.ru_utime) + us(u.ru_stime)
}

/// A deck that only burns CPU: an RC low-pass driven by a sine, a fixed 1 ps step for `ns`.
fn burn(ns: u32) -> Deck {
    Deck {
        name: format!("cpu_burn_{ns}ns"),
        text: format!(
            "* cpu burn\nV1 in 0 SIN(0 1 1G)\nR1 in out 1k\nC1 out 0 1p\n.tran 1p {ns}n 0 1p\n\
             .meas tran vmax MAX v(out)\n.end\n"
        ),
    }
}

/// The runner's sum against the kernel's count for `runs` runs, through `bound::CPU_ROUNDING`
/// (per run, with one run's worth more for the kernel's two readings): rounding alone.
fn rounding(runs: usize, runner_us: u64, kernel_us: u64) -> meltcalc::verify::figure::Figure {
    let per = |us: u64| us as f64 * 1e-6 / (runs + 1) as f64;
    CPU_ROUNDING.figure("cpu_time.rounding", per(runner_us), per(kernel_us), format!("{runs} run(s)"))
}

#[test]
fn cpu_seconds_are_the_childrens_counted_once_and_cache_hits_add_nothing() {
    let r = Runner::new(&scratch("cpu_time")).unwrap();
    let (c0, k0) = (r.cost(), children_cpu_us());
    r.run(&burn(200)).unwrap();
    let (one, kernel) = (r.cost().since(&c0), children_cpu_us() - k0);
    println!("one run: {one}; runner {} us CPU, kernel's count of reaped children {kernel} us", one.cpu_us);
    assert_eq!(one.runs, 1);
    assert!(one.cpu_us > 0, "a 200k-step transient took no CPU: {one}");
    // One thread per run, and a run's wall time spans its child's whole life.
    assert!(one.cpu_us <= one.wall_us, "{one}");
    // Counted once: the runner's figure is the kernel's, but for rounding.
    check(&rounding(1, one.cpu_us, kernel));

    // A cache hit starts nothing and adds nothing, CPU or wall.
    let c1 = r.cost();
    r.run(&burn(200)).unwrap();
    assert_eq!(r.cost(), c1, "a cache hit was counted");

    // Two decks at once on the pool: each counted once.
    let k2 = children_cpu_us();
    r.run_all(&[burn(100), burn(300), burn(200)]).unwrap();
    let (two, kernel) = (r.cost().since(&c1), children_cpu_us() - k2);
    println!("two runs and a hit: {two}; runner {} us CPU, kernel {kernel} us", two.cpu_us);
    assert_eq!(two.runs, 2);
    assert!(two.cpu_seconds() > one.cpu_seconds(), "{two} against {one}");
    assert!(two.cpu_us <= two.wall_us, "{two}");
    check(&rounding(2, two.cpu_us, kernel));
    assert_eq!(r.cpu_seconds(), r.cost().cpu_seconds());
    assert_eq!(r.wall_seconds(), r.cost().wall_seconds());
}
