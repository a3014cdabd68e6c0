//! The runner's check of the model copies a deck names under the work folder. A copy's name
//! carries the hash of the text it was written with (`kit::models`), and the cache key holds
//! that name; so before a deck runs or its cached result is served, each copy it names must
//! still have that content. Results are then only ever stored, or served, under a key whose
//! model name is the hash of the content that produced them. A copy is read once per runner
//! and again only when its file changes (device, inode, size, mtime or ctime differ).

use crate::deck::Deck;
use crate::err;
use crate::error::Result;
use crate::kit::models;
use std::collections::HashMap;
use std::os::unix::fs::MetadataExt;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

/// What identifies one version of a file without reading it. ctime as well as mtime: an edit
/// that sets mtime back still moves ctime.
#[derive(Clone, Copy, PartialEq, Debug)]
struct Stamp {
    dev: u64,
    ino: u64,
    size: u64,
    mtime: (i64, i64),
    ctime: (i64, i64),
}

impl Stamp {
    fn of(m: &std::fs::Metadata) -> Stamp {
        Stamp {
            dev: m.dev(),
            ino: m.ino(),
            size: m.size(),
            mtime: (m.mtime(), m.mtime_nsec()),
            ctime: (m.ctime(), m.ctime_nsec()),
        }
    }
}

/// Copies found whole, by path, with the stamp they had when read.
#[derive(Default)]
pub struct Copies {
    whole: Mutex<HashMap<PathBuf, Stamp>>,
}

impl Copies {
    /// Every copy `deck` names under `work`/models has the content its name's hash says.
    /// Error 308 when one differs, 309 when one cannot be read or its name carries no hash.
    pub fn check(&self, work: &Path, deck: &Deck) -> Result<()> {
        for path in named(work, &deck.text) {
            let stat = |p: &Path| {
                std::fs::metadata(p).map(|m| Stamp::of(&m)).map_err(|e| {
                    err!(309, "model copy {} named by deck {}: {e}; nothing was run or served", p.display(), deck.name)
                })
            };
            let before = stat(&path)?;
            if self.whole.lock().map(|w| w.get(&path) == Some(&before)).unwrap_or(false) {
                continue;
            }
            let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
            let claimed = models::name_hash(&name).ok_or_else(|| {
                err!(
                    309,
                    "deck {} names {} under the work folder's models, which carries no content hash",
                    deck.name,
                    path.display()
                )
            })?;
            let bytes = std::fs::read(&path).map_err(|e| {
                err!(309, "model copy {} named by deck {}: {e}; nothing was run or served", path.display(), deck.name)
            })?;
            if !models::matches_name(claimed, &bytes) {
                return Err(err!(
                    308,
                    "model copy {} named by deck {} does not have the content its name's hash says (edited or cut \
                     after it was set up); nothing was run or served from the cache",
                    path.display(),
                    deck.name
                ));
            }
            // Remembered only if the file did not change while it was read.
            if stat(&path)? == before {
                if let Ok(mut w) = self.whole.lock() {
                    w.insert(path, before);
                }
            }
        }
        Ok(())
    }
}

/// The paths under `work`/models that `text` names, each once.
fn named(work: &Path, text: &str) -> Vec<PathBuf> {
    let prefix = format!("{}/", work.join("models").display());
    let mut out: Vec<PathBuf> = Vec::new();
    let mut rest = text;
    while let Some(i) = rest.find(&prefix) {
        let tail = &rest[i..];
        let end = tail.find(|c: char| c.is_whitespace() || c == '"' || c == '\'').unwrap_or(tail.len());
        let p = PathBuf::from(&tail[..end]);
        if !out.contains(&p) {
            out.push(p);
        }
        rest = &tail[end..];
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn paths_named_under_the_models_folder() {
        let text = ".lib \"/w/models/a_pruned_0123456789abcdef.lib.spice\" tt\n.include '/w/models/b.sp'\n\
                    .lib \"/w/models/a_pruned_0123456789abcdef.lib.spice\" tt\n.lib \"/x/models/c.sp\" tt\n";
        assert_eq!(
            named(Path::new("/w"), text),
            vec![PathBuf::from("/w/models/a_pruned_0123456789abcdef.lib.spice"), PathBuf::from("/w/models/b.sp")]
        );
    }
}
