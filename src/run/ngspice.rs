//! One ngspice batch run and the reading of its `.meas` results.

use super::Measures;
use crate::deck::Deck;
use crate::err;
use crate::error::Result;
use std::path::Path;
use std::process::Command;

pub const PROGRAM: &str = "ngspice";

/// One thread per run (ngspice 45 starts two OpenMP threads otherwise); the kit's
/// compatibility mode for `nf`/`W` and no model check, as the kit's spinit asks.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// `ngspice -v` first line, part of every cache key.
pub fn version() -> Result<String> {
    let out = Command::new(PROGRAM).arg("-v").output().map_err(|e| err!(302, "cannot start {PROGRAM}: {e}"))?;
    let text = String::from_utf8_lossy(&out.stdout);
    text.lines()
        .find(|l| l.contains("ngspice-"))
        .map(|l| l.trim_matches(['*', ' ']).to_string())
        .ok_or_else(|| err!(302, "{PROGRAM} -v printed no version"))
}

/// Run the deck in `dir`; returns stdout. Non-zero exit, a signal, or a convergence
/// failure is an error naming the deck.
pub fn run(dir: &Path, deck: &Deck) -> Result<String> {
    std::fs::create_dir_all(dir).map_err(|e| err!(303, "run folder {}: {e}", dir.display()))?;
    std::fs::write(dir.join(".spiceinit"), SPICEINIT).map_err(|e| err!(303, "{}: {e}", dir.display()))?;
    std::fs::write(dir.join("deck.sp"), &deck.text).map_err(|e| err!(303, "{}: {e}", dir.display()))?;
    let mut cmd = Command::new(PROGRAM);
    cmd.args(["-b", "deck.sp"]).current_dir(dir).env("OMP_NUM_THREADS", "1");
    die_with_parent(&mut cmd);
    let out = cmd.output().map_err(|e| err!(302, "cannot start {PROGRAM}: {e}"))?;
    let stdout = String::from_utf8_lossy(&out.stdout).to_string();
    let stderr = String::from_utf8_lossy(&out.stderr).to_string();
    let _ = std::fs::write(dir.join("ngspice.log"), format!("{stdout}\n--- stderr ---\n{stderr}"));
    if !out.status.success() {
        return Err(err!(304, "deck {} failed ({}) in {}: {}", deck.name, out.status, dir.display(), tail(&stderr)));
    }
    for bad in ["Timestep too small", "no convergence", "singular matrix"] {
        if stdout.contains(bad) || stderr.contains(bad) {
            return Err(err!(306, "deck {} did not converge ({bad}) in {}", deck.name, dir.display()));
        }
    }
    Ok(stdout)
}

/// The child gets SIGKILL when the thread that started it ends, which covers every way
/// meltcalc can die, SIGKILL included (no handler could run then). That thread is blocked in
/// `output()` until the child ends, so only the death of the whole process ends it first.
fn die_with_parent(cmd: &mut Command) {
    use std::os::unix::process::CommandExt;
    let parent = std::process::id() as libc::pid_t;
    // SAFETY: only async-signal-safe calls (prctl, getppid, _exit) between fork and exec.
    unsafe {
        cmd.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL as libc::c_ulong, 0, 0, 0) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // The parent may have died between fork and prctl: then no signal will come.
            if libc::getppid() != parent {
                libc::_exit(1);
            }
            Ok(())
        });
    }
}

/// Every measure of the deck (`Deck::measures`: its `.meas` lines and the `meas` commands of its
/// control block) must be present as `name = value`.
pub fn measures(deck: &Deck, stdout: &str) -> Result<Measures> {
    let mut m = Measures::new();
    for l in stdout.lines() {
        let mut it = l.splitn(2, '=');
        let (Some(k), Some(rest)) = (it.next(), it.next()) else { continue };
        let k = k.trim().to_ascii_lowercase();
        if let Some(v) = rest.split_whitespace().next().and_then(|v| v.parse::<f64>().ok()) {
            m.entry(k).or_insert(v);
        }
    }
    let want = deck.measures();
    let missing: Vec<&String> = want.iter().filter(|k| !m.contains_key(*k)).collect();
    if !missing.is_empty() {
        return Err(err!(
            307,
            "deck {}: measure(s) failed: {}",
            deck.name,
            missing.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
        ));
    }
    m.retain(|k, _| want.contains(k));
    Ok(m)
}

fn tail(s: &str) -> String {
    let lines: Vec<&str> = s.lines().filter(|l| !l.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(3)..].join(" | ")
}
