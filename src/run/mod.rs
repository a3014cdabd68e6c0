//! Runner: each deck runs `ngspice -b` in its own run folder with one thread; results are
//! cached by a hash of the ngspice version and the deck text. The ngspice is the first on PATH
//! when the runner is made, started by its path for every run, and the version is the line its
//! `-v` prints then (`ngspice::Ngspice`): a result is served only to the version that made it.
//! The deck text names the pruned model copy by its content hash (checked before every run and
//! every cache hit; the work folder's own path is left out of the key). A failed run, a run
//! that does not converge, or a missing measure is an error naming the deck; it is never cached
//! and never replaced by a default. A cache entry that is cut, edited or meant for another deck
//! is discarded with a note, and the deck reruns. Each run's CPU time (ngspice's user + system)
//! and wall time are summed apart.

pub mod cache;
pub mod copies;
pub mod ngspice;

use crate::deck::Deck;
use crate::err;
use crate::error::Result;
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicU64, AtomicUsize, Ordering};

pub type Measures = BTreeMap<String, f64>;

pub struct Runner {
    pub work: PathBuf,
    /// Found on PATH once, when the runner is made; its version keys every result.
    ngspice: ngspice::Ngspice,
    pool: rayon::ThreadPool,
    invocations: AtomicUsize,
    /// CPU microseconds (user + system) of the ngspice children.
    cpu_us: AtomicU64,
    /// Wall microseconds of the runs, summed (each from its folder being made to its measures read).
    wall_us: AtomicU64,
    progress: AtomicBool,
    copies: copies::Copies,
}

/// What a runner has spent so far: `cost()` now, `since` an earlier snapshot. Printed as
/// "175 ngspice run(s), 12.8 core-s CPU, 21.9 s summed run wall".
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Cost {
    pub runs: usize,
    pub cpu_us: u64,
    pub wall_us: u64,
}

impl Cost {
    pub fn since(&self, before: &Cost) -> Cost {
        Cost {
            runs: self.runs.saturating_sub(before.runs),
            cpu_us: self.cpu_us.saturating_sub(before.cpu_us),
            wall_us: self.wall_us.saturating_sub(before.wall_us),
        }
    }

    pub fn cpu_seconds(&self) -> f64 {
        self.cpu_us as f64 * 1e-6
    }

    pub fn wall_seconds(&self) -> f64 {
        self.wall_us as f64 * 1e-6
    }
}

impl std::fmt::Display for Cost {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "{} ngspice run(s), {:.1} core-s CPU, {:.1} s summed run wall",
            self.runs,
            self.cpu_seconds(),
            self.wall_seconds()
        )
    }
}

impl Runner {
    /// `work` holds runs/, cache/ and models/. The pool has one worker per core; each
    /// worker runs one single-threaded ngspice at a time.
    pub fn new(work: &Path) -> Result<Runner> {
        let jobs = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        Runner::with_jobs(work, jobs)
    }

    pub fn with_jobs(work: &Path, jobs: usize) -> Result<Runner> {
        std::fs::create_dir_all(work).map_err(|e| err!(301, "work folder {}: {e}", work.display()))?;
        // Decks name the model copy by path and run in their own folders: make it absolute.
        let work = &std::path::absolute(work).map_err(|e| err!(301, "work folder {}: {e}", work.display()))?;
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(jobs.max(1))
            .build()
            .map_err(|e| err!(301, "thread pool: {e}"))?;
        remove_stale_runs(&work.join("runs"));
        Ok(Runner {
            work: work.to_path_buf(),
            ngspice: ngspice::Ngspice::locate()?,
            pool,
            invocations: AtomicUsize::new(0),
            cpu_us: AtomicU64::new(0),
            wall_us: AtomicU64::new(0),
            progress: AtomicBool::new(false),
            copies: copies::Copies::default(),
        })
    }

    /// The ngspice version line, as in every cache key.
    pub fn ngspice_version(&self) -> &str {
        &self.ngspice.version
    }

    /// The ngspice every run of this runner starts (the first on PATH when it was made).
    pub fn ngspice_path(&self) -> &Path {
        &self.ngspice.path
    }

    /// How many times ngspice was started by this runner.
    pub fn invocations(&self) -> usize {
        self.invocations.load(Ordering::SeqCst)
    }

    pub fn models_dir(&self) -> PathBuf {
        self.work.join("models")
    }

    /// The cache key of a deck run by this runner: the deck text with the work folder's path
    /// replaced by a fixed placeholder, so a moved or copied work folder keeps its results. The
    /// deck names the pruned model copy by its path under the work folder, and the copy's file
    /// name is the hash of the text it was written with; `run` refuses a deck (run or cache hit)
    /// whose copy's content no longer has that hash (`copies`). So every result is stored and
    /// served under a key whose model name is the hash of the content that produced it: the key
    /// holds the copy's content hash, with no read of the copy per key.
    pub fn cache_key(&self, deck: &Deck) -> String {
        let work = format!("{}/", self.work.display());
        cache::key(&self.ngspice.version, &deck.text.replace(&work, "<work>/"))
    }

    pub fn run(&self, deck: &Deck) -> Result<Measures> {
        self.copies.check(&self.work, deck)?;
        let key = self.cache_key(deck);
        let cache_dir = self.work.join("cache");
        let want = deck.measures();
        match cache::load(&cache_dir, &key, &want) {
            cache::Entry::Hit(m) => return Ok(m),
            cache::Entry::Missing => {}
            cache::Entry::Bad(why) => {
                eprintln!(
                    "meltcalc: cache entry {} of deck {} discarded ({why}); the deck reruns",
                    cache::path(&cache_dir, &key).display(),
                    deck.name
                );
                cache::discard(&cache_dir, &key);
            }
        }
        // One folder per invocation: the same deck may run twice at once (two callers, one
        // cache miss each), and ngspice must never read a deck another run is rewriting.
        let n = self.invocations.fetch_add(1, Ordering::SeqCst);
        let dir =
            self.work.join("runs").join(format!("{}-{}-{}-{n}", sanitize(&deck.name), &key[..12], std::process::id()));
        let t0 = std::time::Instant::now();
        let (out, cpu_us) = ngspice::run(&self.ngspice.path, &dir, deck);
        let m = out.and_then(|out| ngspice::measures(deck, &out));
        // Wall time is not CPU time: on a loaded machine a run waits for a core.
        self.cpu_us.fetch_add(cpu_us, Ordering::SeqCst);
        self.wall_us.fetch_add(t0.elapsed().as_micros() as u64, Ordering::SeqCst);
        let m = m.map_err(|e| err!(e.code, "{} (run folder {})", e.msg, dir.display()))?;
        cache::store(&cache_dir, &key, &deck.name, &want, &m)?;
        // Kept only when the run failed, for inspection; results live in the cache.
        let _ = std::fs::remove_dir_all(&dir);
        Ok(m)
    }

    /// All decks on the pool; the first error wins (every run still finishes). With progress
    /// on, a line on stderr at every tenth of the batch: runs done / total, and how many came
    /// from the cache.
    pub fn run_all(&self, decks: &[Deck]) -> Result<Vec<Measures>> {
        let (done, started) = (AtomicUsize::new(0), self.invocations());
        let step = decks.len().div_ceil(10).max(1);
        self.pool.install(|| {
            decks
                .par_iter()
                .map(|d| {
                    let m = self.run(d);
                    let n = done.fetch_add(1, Ordering::SeqCst) + 1;
                    if self.progress.load(Ordering::Relaxed) && (n % step == 0 || n == decks.len()) {
                        let ran = self.invocations().saturating_sub(started);
                        eprintln!("meltcalc: {n}/{} runs done ({} cached)", decks.len(), n.saturating_sub(ran));
                    }
                    m
                })
                .collect()
        })
    }

    /// Progress lines on stderr for every later `run_all`.
    pub fn set_progress(&self, on: bool) {
        self.progress.store(on, Ordering::Relaxed);
    }

    /// CPU seconds (user + system) of every ngspice this runner started: its core-seconds.
    pub fn cpu_seconds(&self) -> f64 {
        self.cost().cpu_seconds()
    }

    /// Wall seconds of every run this runner started, summed; more than `cpu_seconds` when
    /// runs wait for a core. Cache hits add to neither.
    pub fn wall_seconds(&self) -> f64 {
        self.cost().wall_seconds()
    }

    /// Runs, CPU and summed wall time so far.
    pub fn cost(&self) -> Cost {
        Cost {
            runs: self.invocations(),
            cpu_us: self.cpu_us.load(Ordering::SeqCst),
            wall_us: self.wall_us.load(Ordering::SeqCst),
        }
    }
}

/// A temporary file name no other thread or process uses: write there, then rename.
pub fn unique_tmp(dir: &Path, stem: &str) -> PathBuf {
    static N: AtomicUsize = AtomicUsize::new(0);
    dir.join(format!(".tmp-{stem}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)))
}

/// Write `bytes` to `path` whole or not at all: a temporary file beside it (`unique_tmp`),
/// renamed into place, removed again when either step fails. A reader never sees half a file.
pub fn write_whole(path: &Path, bytes: impl AsRef<[u8]>) -> std::io::Result<()> {
    let dir = path.parent().filter(|d| !d.as_os_str().is_empty()).unwrap_or(Path::new("."));
    let stem = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let tmp = unique_tmp(dir, &stem);
    let done = std::fs::write(&tmp, bytes).and_then(|_| std::fs::rename(&tmp, path));
    if done.is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
    done
}

/// Run folders are named `<deck>-<key>-<pid>-<n>`. Those of a job that died (killed, or the
/// machine went down) are never cleaned by it: remove them when a runner starts, but only
/// when their pid is not alive, since another job may share this work folder. A failed run's
/// folder (kept for inspection, named in its error) thus lasts until the next job starts.
fn remove_stale_runs(runs: &Path) {
    let Ok(dir) = std::fs::read_dir(runs) else { return };
    for e in dir.flatten() {
        let name = e.file_name().to_string_lossy().into_owned();
        let pid = name.rsplit('-').nth(1).and_then(|p| p.parse::<u32>().ok());
        if let Some(pid) = pid {
            if !pid_alive(pid) {
                let _ = std::fs::remove_dir_all(e.path());
            }
        }
    }
}

/// Whether a process with this pid exists (a reused pid keeps its folder: safe side).
pub fn pid_alive(pid: u32) -> bool {
    Path::new("/proc").join(pid.to_string()).exists()
}

pub(crate) fn sanitize(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}
