//! Subprocess helper shared by the OpenSTA and Yosys wrappers: run in `work`, capture both
//! streams (threads, so a chatty tool cannot fill a pipe and block), keep a log file.

use crate::err;
use crate::error::Result;
use std::io::Read;
use std::path::Path;
use std::process::{Command, Stdio};
use std::thread;
use std::time::{Duration, Instant};

/// A hung tool is a failure, not a reason to hang the test run.
const TIMEOUT: Duration = Duration::from_secs(900);

pub struct Run {
    pub stdout: String,
    pub stderr: String,
}

impl Run {
    /// Both streams, stdout first, for scanning and quoting.
    pub fn text(&self) -> String {
        format!("{}{}", self.stdout, self.stderr)
    }
}

pub fn ensure_dir(work: &Path) -> Result<()> {
    std::fs::create_dir_all(work).map_err(|e| err!(708, "cannot create work folder {}: {}", work.display(), e))
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).map_err(|e| err!(708, "cannot write {}: {}", path.display(), e))
}

/// Runs `prog args` in `work` with extra env vars; writes `<log>` (both streams) there.
/// A non-zero exit or a signal is error 702 quoting the tail of the output.
pub fn run(work: &Path, prog: &str, args: &[&str], env: &[(&str, &str)], log: &str) -> Result<Run> {
    let mut cmd = Command::new(prog);
    cmd.args(args).current_dir(work).stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped());
    for (k, v) in env {
        cmd.env(k, v);
    }
    let mut child = cmd.spawn().map_err(|e| err!(701, "cannot start {}: {}", prog, e))?;
    let out = drain(child.stdout.take());
    let errs = drain(child.stderr.take());
    let start = Instant::now();
    let status = loop {
        match child.try_wait() {
            Ok(Some(s)) => break s,
            Ok(None) if start.elapsed() > TIMEOUT => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(err!(709, "{} {} did not finish within {} s", prog, args.join(" "), TIMEOUT.as_secs()));
            }
            Ok(None) => thread::sleep(Duration::from_millis(20)),
            Err(e) => return Err(err!(701, "waiting for {}: {}", prog, e)),
        }
    };
    let run = Run { stdout: out.join().unwrap_or_default(), stderr: errs.join().unwrap_or_default() };
    write(&work.join(log), &run.text())?;
    if !status.success() {
        use std::os::unix::process::ExitStatusExt;
        let how = match (status.code(), status.signal()) {
            (_, Some(sig)) => format!("was killed by signal {sig} (crash)"),
            (Some(c), _) => format!("exited with status {c}"),
            _ => "failed".to_string(),
        };
        return Err(err!(702, "{} {} in {}:\n{}", prog, how, work.display(), tail(&run.text(), 30)));
    }
    Ok(run)
}

fn drain<R: Read + Send + 'static>(r: Option<R>) -> thread::JoinHandle<String> {
    thread::spawn(move || {
        let mut s = String::new();
        if let Some(mut r) = r {
            let mut buf = Vec::new();
            let _ = r.read_to_end(&mut buf);
            s = String::from_utf8_lossy(&buf).into_owned();
        }
        s
    })
}

/// Last `n` lines, for error messages.
pub fn tail(text: &str, n: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(n)..].join("\n")
}

/// Lines that mention a warning or an error: OpenSTA prints "Warning NNN:" / "Error NNN:".
pub fn complaints(text: &str) -> Vec<&str> {
    text.lines().filter(|l| l.contains("Warning") || l.contains("Error")).collect()
}

/// Names that go into generated Verilog/Tcl unquoted: plain identifiers only.
pub fn check_ident(what: &str, s: &str) -> Result<()> {
    let mut ch = s.chars();
    let ok = matches!(ch.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && ch.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if ok { Ok(()) } else { Err(err!(705, "{} `{}` is not a plain identifier", what, s)) }
}

/// A short TMPDIR of its own for one tool run, removed with its contents when dropped.
/// Yosys's `abc` pass leaves its `yosys-abc-XXXXXX` folder in TMPDIR whenever ABC fails, as it
/// does by design on a one-cell library, so a shared temporary folder fills up. It lies under
/// the process's temporary folder (TMPDIR, else the system's): `<TMPDIR>/mc-<pid>-<n>`. The
/// test's own scratch folder cannot serve: ABC hangs when TMPDIR is longer than about 45
/// characters, so a path longer than [`SHORT_TMP_MAX`] is refused (meltcalc-743) instead.
pub struct ShortTmp(std::path::PathBuf);

/// The longest TMPDIR handed to Yosys, in characters: ABC hung at 45 (Yosys 0.69), and the
/// system's default temporary folder gives about 20.
pub const SHORT_TMP_MAX: usize = 40;

/// A TMPDIR for Yosys is UTF-8 and at most [`SHORT_TMP_MAX`] characters long; else meltcalc-743.
pub fn short_enough(p: &Path) -> Result<()> {
    let len = p.to_str().map_or(usize::MAX, |s| s.chars().count());
    if len > SHORT_TMP_MAX {
        return Err(err!(
            743,
            "temporary folder {} is {} characters, over {SHORT_TMP_MAX} (or not UTF-8): Yosys's ABC hangs under a \
             long TMPDIR; set TMPDIR to a shorter folder",
            p.display(),
            if len == usize::MAX { "?".to_string() } else { len.to_string() }
        ));
    }
    Ok(())
}

impl ShortTmp {
    /// Under the process's temporary folder (TMPDIR).
    pub fn new() -> Result<ShortTmp> {
        ShortTmp::under(&std::env::temp_dir())
    }

    /// Under `base`: `<base>/mc-<pid>-<n>`.
    pub fn under(base: &Path) -> Result<ShortTmp> {
        static N: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let n = N.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let p = base.join(format!("mc-{}-{n}", std::process::id()));
        short_enough(&p)?;
        // Left by a dead process that had this pid: its name is this process's now.
        let _ = std::fs::remove_dir_all(&p);
        std::fs::create_dir_all(&p).map_err(|e| err!(708, "cannot create {}: {}", p.display(), e))?;
        Ok(ShortTmp(p))
    }

    pub fn path(&self) -> &Path {
        &self.0
    }

    /// For a `TMPDIR` value (`under` made sure the path is UTF-8).
    pub fn as_str(&self) -> &str {
        self.0.to_str().unwrap_or_default()
    }
}

impl Drop for ShortTmp {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}
