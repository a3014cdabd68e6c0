//! ngspice children die with the job: whatever kills meltcalc (SIGINT, SIGTERM, even SIGKILL,
//! which no handler sees), no process is left running in its run folders.
mod common;
use common::*;
use std::os::unix::fs::PermissionsExt;
use std::os::unix::process::CommandExt;
use std::path::Path;
use std::process::{Child, Command, Stdio};
use std::time::{Duration, Instant};

/// Live processes (zombies are dead) whose working folder is under `dir`: pid and name.
/// ngspice runs with its run folder as working folder and a relative deck name, so its
/// command line does not name the work folder; /proc/<pid>/cwd does.
fn procs_under(dir: &Path) -> Vec<(i32, String)> {
    let mut out = Vec::new();
    for e in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = e.file_name().to_string_lossy().parse::<i32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(e.path().join("stat")) else { continue };
        let state = stat.rsplit_once(") ").and_then(|(_, r)| r.chars().next());
        let Ok(cwd) = std::fs::read_link(e.path().join("cwd")) else { continue };
        if state != Some('Z') && cwd.starts_with(dir) {
            let comm = std::fs::read_to_string(e.path().join("comm")).unwrap_or_default();
            out.push((pid, comm.trim().to_string()));
        }
    }
    out
}

fn until(secs: u64, mut cond: impl FnMut() -> bool) -> bool {
    let t = Instant::now();
    while t.elapsed() < Duration::from_secs(secs) {
        if cond() {
            return true;
        }
        std::thread::sleep(Duration::from_millis(20));
    }
    cond()
}

fn start(dir: &Path, path_env: Option<String>) -> Child {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_meltcalc"));
    cmd.arg("characterize").arg("--out").arg(dir.join("out")).arg("--work").arg(dir.join("work"));
    cmd.stdin(Stdio::null()).stdout(Stdio::null()).stderr(Stdio::null());
    if let Some(p) = path_env {
        cmd.env("PATH", p);
    }
    // A shell without job control starts background commands with SIGINT ignored, and the
    // child would inherit that (seen when the test suite ran from a backgrounded CI script):
    // give the job the default disposition, as a terminal would.
    unsafe {
        cmd.pre_exec(|| {
            libc::signal(libc::SIGINT, libc::SIG_DFL);
            Ok(())
        });
    }
    cmd.spawn().unwrap()
}

/// Starts the default job on a fresh work folder, waits until a run is under way, sends
/// `sig`, and requires every process in the run folders gone within 5 s.
fn killed_job_leaves_nothing(name: &str, sig: i32, path_env: Option<String>, expect: &str) {
    let dir = scratch(name);
    let work = dir.join("work");
    let mut job = start(&dir, path_env);
    let seen = until(120, || procs_under(&work).iter().any(|(_, c)| c == expect));
    let running = procs_under(&work);
    println!("{name}: before signal {sig}: {running:?}");
    unsafe { libc::kill(job.id() as i32, sig) };
    let status = job.wait().unwrap();
    let gone = until(5, || procs_under(&work).is_empty());
    let left = procs_under(&work);
    for (pid, _) in &left {
        unsafe { libc::kill(*pid, libc::SIGKILL) };
    }
    assert!(seen, "{name}: no {expect} started within 120 s");
    println!("{name}: meltcalc {status}; left running after 5 s: {left:?}");
    assert!(gone, "{name}: processes outlived meltcalc: {left:?}");
}

/// With the real ngspice. Its decks end within a second anyway, so this alone would pass
/// without the fix; `signals_kill_long_runs` is the test that tells.
#[test]
fn sigkill_leaves_no_ngspice() {
    killed_job_leaves_nothing("kill_ngspice", libc::SIGKILL, None, "ngspice");
}

/// The same with an ngspice stand-in whose runs would last two minutes, so a child that
/// merely finished on its own cannot pass for one that died with the job.
#[test]
fn signals_kill_long_runs() {
    let bin = scratch("kill_stub_bin");
    let real = Command::new("sh").args(["-c", "command -v ngspice"]).output().unwrap();
    let real = String::from_utf8(real.stdout).unwrap().trim().to_string();
    assert!(!real.is_empty(), "ngspice not on PATH");
    let stub = bin.join("ngspice");
    std::fs::write(&stub, format!("#!/bin/sh\n[ \"$1\" = -v ] && exec {real} -v\nexec sleep 120\n")).unwrap();
    std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    for (name, sig) in [("kill_int", libc::SIGINT), ("kill_term", libc::SIGTERM), ("kill_kill", libc::SIGKILL)] {
        killed_job_leaves_nothing(name, sig, Some(path.clone()), "sleep");
    }
}
