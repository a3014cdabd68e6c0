//! Runner: each deck runs `ngspice -b` in its own run folder with one thread; results are
//! cached by a hash of the ngspice version and the deck text (which names the pruned model
//! copy by its content hash). A failed run, a run that does not converge, or a missing
//! measure is an error naming the deck; it is never cached and never replaced by a default.

pub mod cache;
pub mod ngspice;

use crate::deck::Deck;
use crate::err;
use crate::error::Result;
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

pub type Measures = BTreeMap<String, f64>;

pub struct Runner {
    pub work: PathBuf,
    version: String,
    pool: rayon::ThreadPool,
    invocations: AtomicUsize,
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
        Ok(Runner { work: work.to_path_buf(), version: ngspice::version()?, pool, invocations: AtomicUsize::new(0) })
    }

    /// The ngspice version line, as in every cache key.
    pub fn ngspice_version(&self) -> &str {
        &self.version
    }

    /// How many times ngspice was started by this runner.
    pub fn invocations(&self) -> usize {
        self.invocations.load(Ordering::SeqCst)
    }

    pub fn models_dir(&self) -> PathBuf {
        self.work.join("models")
    }

    pub fn run(&self, deck: &Deck) -> Result<Measures> {
        let key = cache::key(&self.version, &deck.text);
        let cache_dir = self.work.join("cache");
        if let Some(m) = cache::load(&cache_dir, &key) {
            return Ok(m);
        }
        // One folder per invocation: the same deck may run twice at once (two callers, one
        // cache miss each), and ngspice must never read a deck another run is rewriting.
        let n = self.invocations.fetch_add(1, Ordering::SeqCst);
        let dir =
            self.work.join("runs").join(format!("{}-{}-{}-{n}", sanitize(&deck.name), &key[..12], std::process::id()));
        let t0 = std::time::Instant::now();
        let m = ngspice::run(&dir, deck).and_then(|out| ngspice::measures(deck, &out));
        if let Ok(f) = std::env::var("MELTCALC_TIMES") {
            use std::io::Write;
            let mut fh = std::fs::OpenOptions::new().create(true).append(true).open(f).unwrap();
            let tran = deck.text.lines().find(|l| l.starts_with(".tran")).unwrap_or("").to_string(); let _ = writeln!(fh, "{} {:.3} {}", deck.name, t0.elapsed().as_secs_f64(), tran);
        }
        let m = m.map_err(|e| err!(e.code, "{} (run folder {})", e.msg, dir.display()))?;
        cache::store(&cache_dir, &key, &m)?;
        // Kept only when the run failed, for inspection; results live in the cache.
        let _ = std::fs::remove_dir_all(&dir);
        Ok(m)
    }

    /// All decks on the pool; the first error wins (every run still finishes).
    pub fn run_all(&self, decks: &[Deck]) -> Result<Vec<Measures>> {
        self.pool.install(|| decks.par_iter().map(|d| self.run(d)).collect())
    }
}

/// A temporary file name no other thread or process uses: write there, then rename.
pub fn unique_tmp(dir: &Path, stem: &str) -> PathBuf {
    static N: AtomicUsize = AtomicUsize::new(0);
    dir.join(format!(".tmp-{stem}-{}-{}", std::process::id(), N.fetch_add(1, Ordering::SeqCst)))
}

fn sanitize(s: &str) -> String {
    s.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' || c == '-' { c } else { '_' }).collect()
}
