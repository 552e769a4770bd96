// Job pool
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};

use rayon::prelude::*;

use crate::cache::{self, Cache, KeyInputs};
use crate::deck::Deck;
use crate::error::{Error, Result};
use crate::fail;
use crate::spice_output::{self, Expect, SpiceOutput};

/// Most ngspice processes at once
pub const MAX_WORKERS: usize = 2;

pub struct Runner {
    pub ngspice: PathBuf,
    pub pdk_root: PathBuf,
    pub spiceinit: Vec<u8>,
    pub models_hash: String,
    pub ngspice_version: String,
    pub runs_dir: PathBuf,
    pub cache: Cache,
    pub workers: usize,
    pub pool: rayon::ThreadPool,
    pub ran: AtomicUsize,
    pub hits: AtomicUsize,
}

/// The version line that ngspice prints, part of every cache key.
pub fn ngspice_version(ngspice: &Path) -> Result<String> {
    let output = Command::new(ngspice)
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| Error(format!("cannot start {}: {e}", ngspice.display())))?;
    let text = String::from_utf8_lossy(&output.stdout);
    match text.lines().find(|l| l.contains("ngspice-")) {
        Some(line) => Ok(line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string()),
        None => fail!("{} -v printed no version line", ngspice.display()),
    }
}

impl Runner {
    pub fn new(ngspice: &Path, pdk_root: &Path, spiceinit: &Path, models_hash: String, build: &Path, workers: usize) -> Result<Runner> {
        if workers == 0 || workers > MAX_WORKERS {
            fail!("workers must be 1 to {MAX_WORKERS}, not {workers}");
        }
        let spiceinit = fs::read(spiceinit).map_err(|e| Error(format!("{}: {e}", spiceinit.display())))?;
        let version = ngspice_version(ngspice)?;
        Ok(Runner {
            ngspice: ngspice.to_path_buf(),
            pdk_root: pdk_root.to_path_buf(),
            spiceinit,
            models_hash,
            ngspice_version: version,
            runs_dir: build.join("runs"),
            cache: Cache::new(&build.join("cache"))?,
            workers,
            pool: rayon::ThreadPoolBuilder::new().num_threads(workers).build().map_err(|e| Error(format!("thread pool: {e}")))?,
            ran: AtomicUsize::new(0),
            hits: AtomicUsize::new(0),
        })
    }

    /// Cache key of a deck. A deck that includes a file that cannot be read gets no key.
    pub fn key(&self, deck: &Deck) -> Result<String> {
        let inputs = KeyInputs { spiceinit: &self.spiceinit, models_hash: &self.models_hash, ngspice_version: &self.ngspice_version };
        let mut files = deck.files.clone();
        for path in &deck.includes {
            let text = fs::read_to_string(path).map_err(|e| Error(format!("deck {}: {}: {e}", deck.name, path.display())))?;
            files.push((path.display().to_string(), text));
        }
        Ok(cache::key(&deck.text, &files, &inputs))
    }

    /// Run every deck, at most `workers` at once, and return the results in order.
    pub fn run_all(&self, decks: &[Deck]) -> Vec<Result<SpiceOutput>> {
        self.pool.install(|| decks.par_iter().with_max_len(1).map(|d| self.run(d)).collect())
    }

    pub fn run(&self, deck: &Deck) -> Result<SpiceOutput> {
        let key = self.key(deck)?;
        if let Some(hit) = self.cache.get(&key)? {
            self.hits.fetch_add(1, Ordering::Relaxed);
            return Ok(hit);
        }

        // Lay out the run folder
        let folder = self.runs_dir.join(&key);
        if folder.exists() {
            fs::remove_dir_all(&folder)?;
        }
        fs::create_dir_all(&folder)?;
        fs::write(folder.join("deck.sp"), &deck.text)?;
        fs::write(folder.join(".spiceinit"), &self.spiceinit)?;
        for (name, contents) in &deck.files {
            fs::write(folder.join(name), contents)?;
        }

        // Run ngspice with stdout and stderr in one file
        let log = fs::File::create(folder.join("output.txt"))?;
        let status = Command::new(&self.ngspice)
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(log.try_clone()?)
            .stderr(log)
            .status()
            .map_err(|e| Error(format!("deck {}: cannot start {}: {e}", deck.name, self.ngspice.display())))?;
        self.ran.fetch_add(1, Ordering::Relaxed);
        let text =
            fs::read_to_string(folder.join("output.txt")).map_err(|e| Error(format!("deck {}: cannot read its output: {e}", deck.name)))?;
        if !status.success() {
            let tail: Vec<&str> = text.lines().rev().take(8).collect();
            fail!(
                "deck {} ({}): ngspice ended with {status}; last lines:\n{}",
                deck.name,
                folder.display(),
                tail.into_iter().rev().collect::<Vec<_>>().join("\n")
            );
        }
        let expect = Expect { deck: &deck.name, required: &deck.required, optional: &deck.optional };
        let parsed = spice_output::parse(&text, &expect).map_err(|e| Error(format!("{e} (run folder {})", folder.display())))?;
        self.cache.put(&key, &parsed)?;
        Ok(parsed)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::os::unix::fs::PermissionsExt;

    fn fake_ngspice(dir: &Path, body: &str) -> PathBuf {
        let path = dir.join("ngspice");
        fs::write(
            &path,
            format!("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n{body}\n"),
        )
        .unwrap();
        fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
        path
    }

    fn runner(dir: &Path, ngspice: &Path) -> Runner {
        fs::write(dir.join("spiceinit"), "* init\n").unwrap();
        Runner::new(ngspice, dir, &dir.join("spiceinit"), "models".into(), &dir.join("build"), 1).unwrap()
    }

    fn deck() -> Deck {
        Deck { name: "t".into(), text: "* t\n.end\n".into(), files: vec![], includes: vec![], required: vec!["d".into()], optional: vec![] }
    }

    #[test]
    fn interrupted_run_leaves_no_entry() {
        eprintln!("pool: an ngspice killed mid-run leaves no cache entry and fails");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "echo 'Circuit: * t'\nkill -9 $$");
        let r = runner(dir.path(), &ngspice);
        let err = r.run(&deck()).unwrap_err();
        assert!(err.0.contains("ngspice ended with"), "{err}");
        let key = r.key(&deck()).unwrap();
        assert!(r.cache.get(&key).unwrap().is_none());
        let entries: Vec<_> = fs::read_dir(&r.cache.dir).unwrap().collect();
        assert!(entries.is_empty(), "cache holds {entries:?}");
    }

    #[test]
    fn missing_ngspice_fails() {
        eprintln!("pool: a missing ngspice is an error");
        let dir = tempfile::tempdir().unwrap();
        fs::write(dir.path().join("spiceinit"), "* init\n").unwrap();
        let missing = dir.path().join("no-ngspice");
        assert!(Runner::new(&missing, dir.path(), &dir.path().join("spiceinit"), "m".into(), dir.path(), 1).is_err());
    }

    #[test]
    fn worker_count_is_bounded() {
        eprintln!("pool: three workers are refused");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "exit 0");
        fs::write(dir.path().join("spiceinit"), "* init\n").unwrap();
        assert!(Runner::new(&ngspice, dir.path(), &dir.path().join("spiceinit"), "m".into(), dir.path(), 3).is_err());
    }
}
