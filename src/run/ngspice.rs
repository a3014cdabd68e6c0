//! One ngspice batch run and the reading of its `.meas` results.

use super::Measures;
use crate::deck::Deck;
use crate::err;
use crate::error::Result;
use std::io::Read;
use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

pub const PROGRAM: &str = "ngspice";

/// One thread per run (ngspice 45 starts two OpenMP threads otherwise); the kit's
/// compatibility mode for `nf`/`W` and no model check, as the kit's spinit asks.
pub const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

/// The ngspice of one job: the first executable `ngspice` on PATH when the runner starts, by
/// its absolute path, and the version line its `-v` prints. Every run of the job starts that
/// very file, and that version is part of every cache key the job looks up or stores: a result
/// is served only to the ngspice version that made it, even if a folder on PATH gains or loses
/// an ngspice while the job runs. A version that cannot be read stops the job (`meltcalc-302`, naming the
/// command) before any run or cache look-up; there is no default version.
#[derive(Clone, Debug, PartialEq)]
pub struct Ngspice {
    pub path: PathBuf,
    pub version: String,
}

impl Ngspice {
    pub fn locate() -> Result<Ngspice> {
        let path = on_path(PROGRAM)?;
        let version = version_of(&path)?;
        Ok(Ngspice { path, version })
    }
}

/// The first executable file `name` in the folders of PATH, in the order execvp searches them
/// (an empty entry is the current folder), made absolute: runs start in their run folders.
fn on_path(name: &str) -> Result<PathBuf> {
    let why = "its version, part of every cache key, cannot be read; nothing was run or served";
    let path = std::env::var_os("PATH")
        .filter(|p| !p.is_empty())
        .ok_or_else(|| err!(302, "`{name} -v`: PATH is not set, so no {name} can be found: {why}"))?;
    for dir in std::env::split_paths(&path) {
        let p = if dir.as_os_str().is_empty() { PathBuf::from(name) } else { dir.join(name) };
        if executable(&p) {
            return std::path::absolute(&p).map_err(|e| err!(302, "`{name} -v`: {}: {e}", p.display()));
        }
    }
    Err(err!(302, "`{name} -v`: no executable {name} on PATH ({}): {why}", path.to_string_lossy()))
}

/// A regular file (or a link to one) this process may execute.
fn executable(p: &Path) -> bool {
    use std::os::unix::ffi::OsStrExt;
    let Ok(c) = std::ffi::CString::new(p.as_os_str().as_bytes()) else { return false };
    // SAFETY: access reads the NUL-terminated path and writes nothing.
    p.is_file() && unsafe { libc::access(c.as_ptr(), libc::X_OK) } == 0
}

/// The version line `<path> -v` prints (`version_line`). Error 302, naming the command, when
/// it cannot start, exits with a failure, or prints no version line.
fn version_of(path: &Path) -> Result<String> {
    let cmd = format!("{} -v", path.display());
    let why = "its version is part of every cache key; nothing was run or served";
    let out = Command::new(path)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!(302, "`{cmd}` cannot start: {e}; {why}"))?;
    let text = String::from_utf8_lossy(&out.stdout);
    if !out.status.success() {
        let said = tail(&String::from_utf8_lossy(&out.stderr));
        let said = if said.is_empty() { "nothing on stderr".to_string() } else { said };
        return Err(err!(302, "`{cmd}` failed ({}): {said}; {why}", out.status));
    }
    version_line(&text).ok_or_else(|| {
        err!(302, "`{cmd}` printed no version line (`ngspice-` and a number) on stdout: `{}`; {why}", tail(&text))
    })
}

/// The first line of `ngspice -v`'s output that names a version (`ngspice-` followed by a
/// digit), without the banner's asterisks: "ngspice-45 : Circuit level simulation program".
/// None when no line does: an empty or number-less version never keys a result.
pub fn version_line(text: &str) -> Option<String> {
    text.lines()
        .find(|l| l.match_indices("ngspice-").any(|(i, m)| l[i + m.len()..].starts_with(|c: char| c.is_ascii_digit())))
        .map(|l| l.trim_matches(['*', ' ']).to_string())
}

/// Run the deck in `dir` with the ngspice at `program` (`Ngspice::path`); returns stdout, and
/// the CPU microseconds (user + system) ngspice took, counted for a failed run too. Non-zero
/// exit, a signal, or a convergence failure is an error naming the deck.
pub fn run(program: &Path, dir: &Path, deck: &Deck) -> (Result<String>, u64) {
    let mut cpu_us = 0;
    let out = run_counted(program, dir, deck, &mut cpu_us);
    (out, cpu_us)
}

fn run_counted(program: &Path, dir: &Path, deck: &Deck, cpu_us: &mut u64) -> Result<String> {
    std::fs::create_dir_all(dir).map_err(|e| err!(303, "run folder {}: {e}", dir.display()))?;
    std::fs::write(dir.join(".spiceinit"), SPICEINIT).map_err(|e| err!(303, "{}: {e}", dir.display()))?;
    std::fs::write(dir.join("deck.sp"), &deck.text).map_err(|e| err!(303, "{}: {e}", dir.display()))?;
    let mut cmd = Command::new(program);
    cmd.args(["-b", "deck.sp"]).current_dir(dir).env("OMP_NUM_THREADS", "1");
    die_with_parent(&mut cmd);
    let out = output(&mut cmd).map_err(|e| err!(302, "cannot start {}: {e}", program.display()))?;
    *cpu_us = out.cpu_us;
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
    if let Some(note) = stepping_note(deck, &stdout, &stderr) {
        return Err(err!(
            310,
            "deck {}: a DC point did not converge: ngspice warns \"{note}\" in {}",
            deck.name,
            dir.display()
        ));
    }
    Ok(stdout)
}

/// In a deck marked `deck::STRICT_CONVERGENCE`, the first line where ngspice warns that its
/// fallbacks failed at a DC point (a gmin or source stepping that failed, a further gmin
/// increment). Its notes that a dynamic gmin stepping started and *completed* are not warnings:
/// Newton from the previous sweep point overshot on a steep stretch and the stepping found the
/// point's solution (nand3_1 C -> Y with A and B high: 8 of 1802 points of a sweep); the sweep
/// down must then still agree with the sweep up.
pub fn stepping_note(deck: &Deck, stdout: &str, stderr: &str) -> Option<String> {
    if !deck.text.contains(crate::deck::STRICT_CONVERGENCE) {
        return None;
    }
    stdout
        .lines()
        .chain(stderr.lines())
        .find(|l| {
            let l = l.to_ascii_lowercase();
            let stepping = ["gmin", "source step", "supplies"].iter().any(|s| l.contains(s));
            let failed = ["fail", "warning", "further gmin increment"].iter().any(|s| l.contains(s));
            stepping && failed
        })
        .map(|l| l.trim().to_string())
}

/// What one finished child gave.
struct Output {
    status: ExitStatus,
    stdout: Vec<u8>,
    stderr: Vec<u8>,
    /// User + system time of the child (all its threads), from wait4's rusage.
    cpu_us: u64,
}

/// `Command::output` with the child's CPU time: stdin closed, stdout read here and stderr on a
/// helper thread (so neither pipe can fill and stall ngspice), then the child is reaped with
/// wait4, which is the only call that hands back the rusage of one child.
fn output(cmd: &mut Command) -> std::io::Result<Output> {
    cmd.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped());
    let mut child = cmd.spawn()?;
    let (mut out, mut err) = (child.stdout.take(), child.stderr.take());
    let errs = std::thread::spawn(move || {
        let mut b = Vec::new();
        if let Some(e) = err.as_mut() {
            let _ = e.read_to_end(&mut b);
        }
        b
    });
    let mut stdout = Vec::new();
    let read = out.as_mut().map_or(Ok(0), |o| o.read_to_end(&mut stdout));
    let stderr = errs.join().unwrap_or_default();
    // Reaped whatever the reads gave, so no zombie is left behind.
    let (status, cpu_us) = reap(child.id())?;
    read?;
    Ok(Output { status, stdout, stderr, cpu_us })
}

/// wait4 on the child: its exit status and its user + system microseconds.
fn reap(pid: u32) -> std::io::Result<(ExitStatus, u64)> {
    let pid = pid as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data; wait4 writes it and status for the child it reaps.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        if unsafe { libc::wait4(pid, &mut status, 0, &mut usage) } == pid {
            break;
        }
        let e = std::io::Error::last_os_error();
        if e.kind() != std::io::ErrorKind::Interrupted {
            return Err(e);
        }
    }
    let us = |t: libc::timeval| t.tv_sec.max(0) as u64 * 1_000_000 + t.tv_usec.max(0) as u64;
    Ok((ExitStatus::from_raw(status), us(usage.ru_utime) + us(usage.ru_stime)))
}

/// The child gets SIGKILL when the thread that started it ends, which covers every way
/// meltcalc can die, SIGKILL included (no handler could run then). That thread reads the
/// child's stdout and then waits for it in wait4 until the child ends, so only the death of the
/// whole process ends it first.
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
