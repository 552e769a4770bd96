// Job pool
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use rayon::prelude::*;
use sha2::{Digest, Sha256};

use crate::error::{Error, Result, at};
use crate::fail;
use crate::kit;
use crate::spice::cache::{self, Cache, KeyInputs, Lookup};
use crate::spice::deck::{Deck, LoopDeck};
use crate::spice::loop_output;
use crate::spice::output::{self, Expect, Parsed, SpiceOutput};

/// Most ngspice processes at once
pub const MAX_WORKERS: usize = 2;

pub struct Runner {
    /// The ngspice binary as found on PATH, whose bytes are hashed into every key
    pub ngspice: PathBuf,
    pub pdk_root: PathBuf,
    pub spiceinit: Vec<u8>,
    pub models_hash: String,
    pub osdi_hash: String,
    pub ngspice_version: String,
    pub ngspice_hash: String,
    pub runs_dir: PathBuf,
    pub cache: Cache,
    pub workers: usize,
    pub pool: rayon::ThreadPool,
    pub ran: AtomicUsize,
    pub hits: AtomicUsize,
    folders: Mutex<BTreeMap<String, usize>>,
    #[cfg(test)]
    progress_lines: Mutex<Vec<String>>,
}

/// Cell, corner and kind from a deck name `<cell>/<corner>/<kind>/...`, or the whole name when it
/// has another form
fn progress_label(name: &str) -> String {
    let parts: Vec<&str> = name.splitn(4, '/').collect();
    match parts[..] {
        [cell, corner, kind, ..] if !cell.is_empty() && !corner.is_empty() && !kind.is_empty() => format!("{cell} at {corner}, {kind}"),
        _ => name.to_string(),
    }
}

fn progress_line(label: &str, done: usize, planned: usize, cached: usize) -> String {
    format!("occornernoise: {label}: {done} of {planned} points done, {cached} from the cache")
}

/// Points between two progress lines of a batch
const PROGRESS_STEP: usize = 20;

/// Points done in one batch. The counts and the printing share one lock, so that the lines of a
/// batch never show a count lower than an earlier line's.
struct Progress<'a> {
    runner: &'a Runner,
    label: String,
    planned: usize,
    counts: Mutex<(usize, usize)>,
}

impl<'a> Progress<'a> {
    fn new(runner: &'a Runner, first_name: &str, planned: usize) -> Progress<'a> {
        Progress { runner, label: progress_label(first_name), planned, counts: Mutex::new((0, 0)) }
    }

    fn add(&self, points: usize, cached: usize) {
        let mut counts = self.counts.lock().unwrap_or_else(|e| e.into_inner());
        let before = counts.0;
        counts.0 += points;
        counts.1 += cached;
        if counts.0 / PROGRESS_STEP > before / PROGRESS_STEP && counts.0 < self.planned {
            self.runner.show(progress_line(&self.label, counts.0, self.planned, counts.1));
        }
    }

    fn finish(&self) {
        let counts = self.counts.lock().unwrap_or_else(|e| e.into_inner());
        self.runner.show(progress_line(&self.label, counts.0, self.planned, counts.1));
    }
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

/// The file that a command name runs: a path as given, a bare name searched on PATH
pub fn resolve(ngspice: &Path) -> Result<PathBuf> {
    if ngspice.components().count() > 1 {
        return Ok(ngspice.to_path_buf());
    }
    let path = std::env::var_os("PATH").unwrap_or_default();
    for dir in std::env::split_paths(&path) {
        let candidate = dir.join(ngspice);
        if candidate.is_file() {
            return Ok(candidate);
        }
    }
    fail!("{} is not on PATH", ngspice.display())
}

fn file_hash(path: &Path) -> Result<String> {
    let bytes = at(path, fs::read(path))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}

/// Title line of a deck, which ngspice prints in lower case on its `Circuit:` line
fn title(deck: &Deck) -> Result<&str> {
    match deck.text.lines().next() {
        Some(line) if !line.trim().is_empty() => Ok(line),
        _ => fail!("deck {}: no title line", deck.name),
    }
}

fn check_circuit(deck: &Deck, circuit: &str) -> Result<()> {
    let title = title(deck)?;
    if !circuit.eq_ignore_ascii_case(title) {
        fail!("deck {}: the output is of circuit `{circuit}`, not of this deck, whose title is `{title}`", deck.name);
    }
    Ok(())
}

/// Refuse a batch in which two different decks share a title, since their outputs could then be
/// exchanged unnoticed.
pub fn check_titles(decks: &[Deck]) -> Result<()> {
    let mut seen: BTreeMap<String, &Deck> = BTreeMap::new();
    for deck in decks {
        let lower = title(deck)?.to_ascii_lowercase();
        match seen.get(&lower) {
            Some(first) if first.text != deck.text => {
                fail!("decks {} and {} share the title `{}`", first.name, deck.name, title(deck)?);
            }
            Some(_) => {}
            None => {
                seen.insert(lower, deck);
            }
        }
    }
    Ok(())
}

impl Runner {
    pub fn new(ngspice: &Path, pdk_root: &Path, spiceinit: &Path, models_hash: String, build: &Path, workers: usize) -> Result<Runner> {
        if workers == 0 || workers > MAX_WORKERS {
            fail!("workers must be 1 to {MAX_WORKERS}, not {workers}");
        }
        let spiceinit = at(spiceinit, fs::read(spiceinit))?;
        let ngspice = resolve(ngspice)?;
        let ngspice_hash = file_hash(&ngspice)?;
        let version = ngspice_version(&ngspice)?;
        let osdi_hash = kit::content_hash(&kit::osdi_dir(pdk_root))?;
        Ok(Runner {
            ngspice,
            pdk_root: pdk_root.to_path_buf(),
            spiceinit,
            models_hash,
            osdi_hash,
            ngspice_version: version,
            ngspice_hash,
            runs_dir: build.join("runs"),
            cache: Cache::new(&build.join("cache"))?,
            workers,
            pool: rayon::ThreadPoolBuilder::new().num_threads(workers).build().map_err(|e| Error(format!("thread pool: {e}")))?,
            ran: AtomicUsize::new(0),
            hits: AtomicUsize::new(0),
            folders: Mutex::new(BTreeMap::new()),
            #[cfg(test)]
            progress_lines: Mutex::new(Vec::new()),
        })
    }

    fn show(&self, line: String) {
        eprintln!("{line}");
        #[cfg(test)]
        self.progress_lines.lock().unwrap_or_else(|e| e.into_inner()).push(line);
    }

    /// Cache key of a deck. A deck that includes a file that cannot be read gets no key.
    pub fn key(&self, deck: &Deck) -> Result<String> {
        let inputs = KeyInputs {
            spiceinit: &self.spiceinit,
            models_hash: &self.models_hash,
            osdi_hash: &self.osdi_hash,
            ngspice_version: &self.ngspice_version,
            ngspice_hash: &self.ngspice_hash,
            parser_version: output::PARSER_VERSION,
        };
        let mut files = deck.files.clone();
        for path in &deck.includes {
            let text = fs::read_to_string(path).map_err(|e| Error(format!("deck {}: {}: {e}", deck.name, path.display())))?;
            files.push((path.display().to_string(), text));
        }
        Ok(cache::key(&deck.text, &files, &inputs))
    }

    /// Run every deck and return its output, in order.
    pub fn run_all(&self, decks: &[Deck]) -> Vec<Result<SpiceOutput>> {
        self.run_all_read(decks, |_, _, output| Ok(output.clone()))
    }

    /// Run every deck, at most `workers` at once, and read each output with `read`, which gets
    /// the deck's index and its cache key. A result is cached only once `read` has accepted it.
    pub fn run_all_read<T, F>(&self, decks: &[Deck], read: F) -> Vec<Result<T>>
    where
        T: Send,
        F: Fn(usize, &str, &SpiceOutput) -> Result<T> + Sync,
    {
        if let Err(e) = check_titles(decks) {
            return decks.iter().map(|_| Err(e.clone())).collect();
        }
        let Some(first) = decks.first() else { return Vec::new() };
        let progress = Progress::new(self, &first.name, decks.len());
        let results = self.pool.install(|| {
            decks
                .par_iter()
                .enumerate()
                .with_max_len(1)
                .map(|(index, deck)| {
                    let result = self.run_read(deck, |key, output| read(index, key, output));
                    progress.add(1, matches!(result, Ok((_, true))) as usize);
                    result.map(|(value, _)| value)
                })
                .collect()
        });
        progress.finish();
        results
    }

    pub fn run(&self, deck: &Deck) -> Result<SpiceOutput> {
        self.run_read(deck, |_, output| Ok(output.clone())).map(|(output, _)| output)
    }

    /// Run one deck and return its value, and whether it came from the cache
    fn run_read<T>(&self, deck: &Deck, read: impl Fn(&str, &SpiceOutput) -> Result<T>) -> Result<(T, bool)> {
        let key = self.key(deck)?;
        match self.cache.lookup(&key)? {
            Lookup::Hit(hit) => {
                let entry = self.cache.entry(&key);
                check_circuit(deck, &hit.circuit).map_err(|e| Error(format!("{e} (cache entry {})", entry.display())))?;
                let value = read(&key, &hit.output).map_err(|e| Error(format!("{e} (cache entry {})", entry.display())))?;
                self.hits.fetch_add(1, Ordering::Relaxed);
                return Ok((value, true));
            }
            Lookup::Refused(notice) => eprintln!("occornernoise: deck {}: {notice}, simulating it again", deck.name),
            Lookup::Miss => {}
        }

        let folder = self.claim_folder(&key)?;
        let parsed = self.simulate(deck, &folder)?;
        check_circuit(deck, &parsed.circuit).map_err(|e| Error(format!("{e} (run folder {})", folder.display())))?;
        let value = read(&key, &parsed.output).map_err(|e| Error(format!("{e} (run folder {})", folder.display())))?;
        self.cache.put(&key, &parsed)?;
        Ok((value, false))
    }

    /// Run loop decks, at most `workers` at once, and read each run's output with `read`, which
    /// gets the deck's index and the run's. Each run is cached on its own, under the deck's shared
    /// text and the run's own lines, so that only the runs without a cached result go back to
    /// ngspice, together in one deck.
    pub fn run_loops_read<T, F>(&self, decks: &[LoopDeck], read: F) -> Vec<Vec<Result<T>>>
    where
        T: Send,
        F: Fn(usize, usize, &SpiceOutput) -> Result<T> + Sync,
    {
        if let Err(e) = check_loop_titles(decks) {
            return decks.iter().map(|d| d.runs.iter().map(|_| Err(e.clone())).collect()).collect();
        }
        let planned = decks.iter().map(|d| d.runs.len()).sum();
        if planned == 0 {
            return decks.iter().map(|_| Vec::new()).collect();
        }
        let progress = Progress::new(self, &decks[0].name, planned);
        let results = self.pool.install(|| {
            decks
                .par_iter()
                .enumerate()
                .with_max_len(1)
                .map(|(index, deck)| self.run_loop(deck, &progress, |run, output| read(index, run, output)))
                .collect()
        });
        progress.finish();
        results
    }

    /// Cache key of one run of a loop deck
    pub fn run_key(&self, deck: &LoopDeck, run: usize) -> Result<String> {
        self.key(&Deck { text: deck.run_key_text(run), ..deck.deck(&[]) })
    }

    fn run_loop<T>(&self, deck: &LoopDeck, progress: &Progress, read: impl Fn(usize, &SpiceOutput) -> Result<T>) -> Vec<Result<T>> {
        let plain = deck.deck(&[]);
        let mut results: Vec<Option<Result<T>>> = deck.runs.iter().map(|_| None).collect();
        let mut keys = Vec::new();
        let mut missing = Vec::new();
        let mut cached = 0;

        // Take every run that the cache holds
        for (run, loop_run) in deck.runs.iter().enumerate() {
            let key = self.run_key(deck, run);
            let key = match key {
                Ok(key) => key,
                Err(e) => {
                    results[run] = Some(Err(e));
                    keys.push(String::new());
                    continue;
                }
            };
            match self.cache.lookup(&key) {
                Ok(Lookup::Hit(hit)) => {
                    let entry = self.cache.entry(&key);
                    let value = check_circuit(&plain, &hit.circuit)
                        .and_then(|_| read(run, &hit.output))
                        .map_err(|e| Error(format!("{e} ({}, cache entry {})", loop_run.marker, entry.display())));
                    if value.is_ok() {
                        self.hits.fetch_add(1, Ordering::Relaxed);
                        cached += 1;
                    }
                    results[run] = Some(value);
                }
                Ok(Lookup::Refused(notice)) => {
                    eprintln!("occornernoise: deck {}, {}: {notice}, simulating it again", deck.name, loop_run.marker);
                    missing.push(run);
                }
                Ok(Lookup::Miss) => missing.push(run),
                Err(e) => results[run] = Some(Err(e)),
            }
            keys.push(key);
        }

        // Simulate the others in one deck, and cache each run that reads cleanly. A deck that
        // fails as a whole, as when ngspice crashes, is run again one run to a deck, so that the
        // failure stays with the run that caused it.
        if !missing.is_empty() {
            let mut take = |runs: &[usize], simulated: Result<(Vec<Result<SpiceOutput>>, PathBuf)>| match simulated {
                Err(e) => {
                    for &run in runs {
                        results[run] = Some(Err(e.clone()));
                    }
                }
                Ok((outputs, folder)) => {
                    for (&run, output) in runs.iter().zip(outputs) {
                        let in_folder = |e: Error| Error(format!("{e} (run folder {})", folder.display()));
                        let value = output.and_then(|output| {
                            let value = read(run, &output)?;
                            self.cache.put(&keys[run], &Parsed { circuit: title(&plain)?.to_string(), output })?;
                            Ok(value)
                        });
                        results[run] = Some(value.map_err(in_folder));
                    }
                }
            };
            match self.simulate_loop(deck, &missing) {
                Err(e) if missing.len() > 1 => {
                    eprintln!(
                        "occornernoise: deck {} failed as a whole, so its {} runs go again one to a deck: {e}",
                        deck.name,
                        missing.len()
                    );
                    for &run in &missing {
                        take(&[run], self.simulate_loop(deck, &[run]));
                    }
                }
                simulated => take(&missing, simulated),
            }
        }
        progress.add(deck.runs.len(), cached);
        results
            .into_iter()
            .map(|r| r.unwrap_or_else(|| Err(Error(format!("deck {}: a run was neither cached nor simulated", deck.name)))))
            .collect()
    }

    /// Run the given runs of a loop deck in one ngspice process. Each run's output gets an equal
    /// share of the process's CPU time as its analysis time, because ngspice prints none for a
    /// run inside a control section.
    fn simulate_loop(&self, deck: &LoopDeck, runs: &[usize]) -> Result<(Vec<Result<SpiceOutput>>, PathBuf)> {
        let plain = deck.deck(runs);
        let key = self.key(&plain)?;
        let folder = self.claim_folder(&key)?;
        let in_folder = |e: Error| Error(format!("{e} (run folder {})", folder.display()));
        let (text, seconds) = self.run_ngspice(&plain, &folder, true)?;
        if let Some(circuit) = output::circuit_line(&text) {
            check_circuit(&plain, circuit).map_err(in_folder)?;
        }
        let markers: Vec<String> = runs.iter().map(|&r| deck.runs[r].marker.clone()).collect();
        let expect = Expect { deck: &deck.name, required: &deck.required, optional: &deck.optional };
        let outputs = loop_output::parse(&text, &expect, &markers).map_err(in_folder)?;
        let share = seconds / runs.len() as f64;
        let outputs = outputs
            .into_iter()
            .map(|output| {
                output.map(|mut output| {
                    output.analysis_seconds = share;
                    output
                })
            })
            .collect();
        Ok((outputs, folder))
    }

    /// A fresh run folder: the key itself, or the key with a count when the same deck runs again
    /// in this process.
    fn claim_folder(&self, key: &str) -> Result<PathBuf> {
        let count = {
            let mut folders = self.folders.lock().map_err(|_| Error("run folder list poisoned".into()))?;
            let count = folders.entry(key.to_string()).or_insert(0);
            *count += 1;
            *count
        };
        let folder = if count == 1 { self.runs_dir.join(key) } else { self.runs_dir.join(format!("{key}-{count}")) };
        if folder.exists() {
            at(&folder, fs::remove_dir_all(&folder))?;
        }
        at(&folder, fs::create_dir_all(&folder))?;
        Ok(folder)
    }

    /// Lay out the run folder, run ngspice on its deck, and return its output and the CPU time of
    /// the process. A loop deck writes its output through `-o`, which keeps stderr's failure lines
    /// in order with the markers on stdout, which a shared file would buffer apart.
    fn run_ngspice(&self, deck: &Deck, folder: &Path, log_option: bool) -> Result<(String, f64)> {
        let write = |name: &str, bytes: &[u8]| {
            let path = folder.join(name);
            at(&path, fs::write(&path, bytes))
        };
        write("deck.sp", deck.text.as_bytes())?;
        write(".spiceinit", &self.spiceinit)?;
        for (name, contents) in &deck.files {
            write(name, contents.as_bytes())?;
        }

        // Run ngspice with stdout and stderr in one file
        let log_path = folder.join("output.txt");
        let console_path = if log_option { folder.join("console.txt") } else { log_path.clone() };
        let console = at(&console_path, fs::File::create(&console_path))?;
        let console_copy = at(&console_path, console.try_clone())?;
        let mut command = Command::new(&self.ngspice);
        command.arg("-b");
        if log_option {
            command.arg("-o").arg("output.txt");
        }
        command
            .arg("deck.sp")
            .current_dir(folder)
            .env("PDK_ROOT", &self.pdk_root)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::null())
            .stdout(console_copy)
            .stderr(console);
        die_with_parent(&mut command);
        let child = command.spawn().map_err(|e| Error(format!("deck {}: cannot start {}: {e}", deck.name, self.ngspice.display())))?;
        let (status, seconds) = wait_with_cpu(child).map_err(|e| Error(format!("deck {}: waiting for ngspice: {e}", deck.name)))?;
        self.ran.fetch_add(1, Ordering::Relaxed);
        let text = fs::read_to_string(&log_path).map_err(|e| Error(format!("deck {}: {}: {e}", deck.name, log_path.display())));
        if !status.success() {
            let lines = match &text {
                Ok(text) => failure_lines(text),
                Err(e) => e.0.clone(),
            };
            fail!("deck {} ({}): ngspice ended with {status}; {lines}", deck.name, folder.display());
        }
        let text = text?;
        Ok((text, seconds))
    }

    fn simulate(&self, deck: &Deck, folder: &Path) -> Result<Parsed> {
        let (text, _) = self.run_ngspice(deck, folder, false)?;

        // Check the Circuit: line before the measurements, so that another deck's output is named as such
        if let Some(circuit) = output::circuit_line(&text) {
            check_circuit(deck, circuit).map_err(|e| Error(format!("{e} (run folder {})", folder.display())))?;
        }
        let expect = Expect { deck: &deck.name, required: &deck.required, optional: &deck.optional };
        output::parse_run(&text, &expect).map_err(|e| Error(format!("{e} (run folder {})", folder.display())))
    }
}

/// Wait for a child and return its exit status with its user and system CPU time, s
fn wait_with_cpu(child: std::process::Child) -> std::io::Result<(std::process::ExitStatus, f64)> {
    use std::os::unix::process::ExitStatusExt;

    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data that wait4 fills in, and the child is reaped here only, as its
    // handle is dropped without a wait.
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        let reaped = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if reaped == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            return Err(error);
        }
    }
    drop(child);
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    Ok((std::process::ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// Refuse a batch of loop decks in which two decks of different shared text share a title. Decks
/// of one text differ only in their runs, whose markers tie every result to its point.
fn check_loop_titles(decks: &[LoopDeck]) -> Result<()> {
    let mut seen: BTreeMap<String, &LoopDeck> = BTreeMap::new();
    for deck in decks {
        let plain = deck.deck(&[]);
        let lower = title(&plain)?.to_ascii_lowercase();
        match seen.get(&lower) {
            Some(first) if first.head != deck.head || first.tail != deck.tail => {
                fail!("decks {} and {} share the title `{}` but differ in their text", first.name, deck.name, title(&plain)?)
            }
            Some(_) => {}
            None => {
                seen.insert(lower, deck);
            }
        }
    }
    Ok(())
}

/// Have the kernel kill the child when the thread that started it ends, so that no ngspice
/// outlives the tool. The signal follows the thread, not the process: the pool's worker threads
/// start every ngspice and live as long as the pool, which lives as long as the run.
#[cfg(target_os = "linux")]
fn die_with_parent(command: &mut Command) {
    use std::os::unix::process::CommandExt;

    let parent = std::process::id() as libc::pid_t;
    // SAFETY: the hook runs in the child between fork and exec, calls only prctl and getppid, and
    // allocates nothing.
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL as libc::c_ulong, 0, 0, 0) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            // The tool may have ended before prctl took effect, and then no signal will ever come.
            if libc::getppid() != parent {
                return Err(std::io::Error::from_raw_os_error(libc::ESRCH));
            }
            Ok(())
        });
    }
}

#[cfg(not(target_os = "linux"))]
fn die_with_parent(_command: &mut Command) {}

/// Lines of a failed ngspice log that say why: its error and abort lines, or the last lines
/// where it has none. ngspice ends a failed run with memory statistics, so the last lines alone
/// never hold the cause.
fn failure_lines(text: &str) -> String {
    let causes: Vec<&str> = text
        .lines()
        .filter(|l| {
            let lower = l.to_ascii_lowercase();
            lower.contains("error") || lower.contains("doanalyses") || lower.contains("aborted") || lower.contains("failed")
        })
        .collect();
    if causes.is_empty() {
        let tail: Vec<&str> = text.lines().rev().take(8).collect();
        format!("last lines:\n{}", tail.into_iter().rev().collect::<Vec<_>>().join("\n"))
    } else {
        format!("its errors:\n{}", causes.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::expect_error;
    use std::os::unix::fs::PermissionsExt;

    // Prints an output that the parser accepts, for the circuit named in $title.
    const ANSWER: &str = "answer() {\n  echo \"Circuit: $1\"\n  echo '  Measurements for Transient Analysis'\n  \
                          echo 'd                   =  1.000000e-10'\n  echo 'Total analysis time (seconds) = 0.1'\n}\n\
                          title=$(head -n 1 deck.sp | tr A-Z a-z)";

    fn fake_ngspice(dir: &Path, body: &str) -> PathBuf {
        let path = dir.join("ngspice");
        fs::write(
            &path,
            format!(
                "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\n{ANSWER}\n{body}\n"
            ),
        )
        .unwrap();
        fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();

        // A child that another test thread forks while the script is being written holds its write
        // descriptor until it execs, and running the script then fails with "Text file busy". Wait
        // for that child by running the script until it starts, a bounded number of times.
        for attempt in 0.. {
            match Command::new(&path).arg("-v").stdin(Stdio::null()).output() {
                Err(e) if e.raw_os_error() == Some(libc::ETXTBSY) && attempt < 100 => {
                    std::thread::sleep(std::time::Duration::from_millis(10))
                }
                Err(e) => panic!("{}: {e}", path.display()),
                Ok(_) => break,
            }
        }
        path
    }

    fn fake_kit(dir: &Path) {
        let osdi = kit::osdi_dir(dir);
        fs::create_dir_all(&osdi).unwrap();
        fs::write(osdi.join("psp103.osdi"), "compiled model").unwrap();
        fs::write(dir.join("spiceinit"), "* init\n").unwrap();
    }

    fn runner_with(dir: &Path, ngspice: &Path, workers: usize) -> Result<Runner> {
        fake_kit(dir);
        Runner::new(ngspice, dir, &dir.join("spiceinit"), "models".into(), &dir.join("build"), workers)
    }

    fn runner(dir: &Path, ngspice: &Path) -> Runner {
        runner_with(dir, ngspice, 1).unwrap()
    }

    fn named(name: &str, title: &str) -> Deck {
        Deck {
            name: name.into(),
            text: format!("{title}\n.end\n"),
            files: vec![],
            includes: vec![],
            required: vec!["d".into()],
            optional: vec![],
        }
    }

    fn deck() -> Deck {
        named("t", "* t")
    }

    fn runs(count_file: &Path) -> usize {
        fs::read_to_string(count_file).map(|text| text.lines().count()).unwrap_or(0)
    }

    #[test]
    fn failed_run_names_its_cause_before_the_statistics() {
        eprintln!("pool: a failed run's error line is shown, not the memory statistics that follow it");
        let dir = tempfile::tempdir().unwrap();
        let statistics = "for i in 1 2 3 4 5 6 7 8 9 10; do echo \"Total DRAM available = $i\"; done";
        let body = format!(
            "echo 'Circuit: * t'\necho 'Error: Transient op failed, timestep too small'\n\
             echo 'doAnalyses: TRAN:  Timestep too small; initial timepoint'\n{statistics}\nexit 1"
        );
        let ngspice = fake_ngspice(dir.path(), &body);
        let r = runner(dir.path(), &ngspice);
        expect_error(&r.run(&deck()), &["ngspice ended with", "Transient op failed", "doAnalyses: TRAN"]);

        // A log with no error line still shows its last lines
        let ngspice = fake_ngspice(dir.path(), &format!("echo 'Circuit: * t'\n{statistics}\nexit 1"));
        let r = runner(dir.path(), &ngspice);
        expect_error(&r.run(&deck()), &["last lines", "Total DRAM available = 10"]);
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
        fake_kit(dir.path());
        let missing = dir.path().join("no-ngspice");
        assert!(Runner::new(&missing, dir.path(), &dir.path().join("spiceinit"), "m".into(), dir.path(), 1).is_err());
    }

    #[test]
    fn worker_count_is_bounded() {
        eprintln!("pool: zero and three workers are refused, one and two accepted");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "exit 0");
        for (workers, accepted) in [(0, false), (1, true), (2, true), (3, false)] {
            eprintln!("  {workers} workers");
            let result = runner_with(dir.path(), &ngspice, workers);
            assert_eq!(result.is_ok(), accepted, "{workers} workers");
            if !accepted {
                expect_error(&result.map(|_| ()), &[&format!("not {workers}")]);
            }
        }
    }

    #[test]
    fn clean_run_is_cached_and_read_back() {
        eprintln!("pool: an accepted output is simulated once and then taken from the cache");
        let dir = tempfile::tempdir().unwrap();
        let count = dir.path().join("count");
        let ngspice = fake_ngspice(dir.path(), &format!("echo run >> {}\nanswer \"$title\"", count.display()));
        let r = runner(dir.path(), &ngspice);
        for _ in 0..2 {
            let output = r.run(&deck()).unwrap();
            assert_eq!(output.values["d"], 1e-10);
        }
        assert_eq!(runs(&count), 1);
        assert_eq!(r.hits.load(Ordering::Relaxed), 1);
    }

    #[test]
    fn one_output_for_two_decks_fails() {
        eprintln!("pool: the output of deck a served to deck b is refused, naming b and the title found");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer '* deck a'");
        let r = runner(dir.path(), &ngspice);
        let outputs = r.run_all(&[named("a", "* Deck A"), named("b", "* Deck B")]);
        assert!(outputs[0].is_ok(), "{:?}", outputs[0]);
        expect_error(&outputs[1], &["deck b", "circuit `* deck a`", "`* Deck B`"]);
        assert!(r.cache.get(&r.key(&named("b", "* Deck B")).unwrap()).unwrap().is_none());
    }

    #[test]
    fn shared_output_names_its_deck_first() {
        eprintln!("pool: one output served to a deck that expects other measurements fails on its Circuit: line");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer '* deck a'");
        let r = runner(dir.path(), &ngspice);
        let mut b = named("b", "* deck b");
        b.required = vec!["chg_e0".into()];
        let outputs = r.run_all(&[named("a", "* deck a"), b]);
        assert!(outputs[0].is_ok(), "{:?}", outputs[0]);
        expect_error(&outputs[1], &["deck b", "circuit `* deck a`", "run folder"]);
        let message = &outputs[1].as_ref().unwrap_err().0;
        assert!(!message.contains("chg_e0"), "{message}");
    }

    #[test]
    fn damaged_entry_is_simulated_again() {
        eprintln!("pool: an edited entry, one without its hash and one with a garbled hash are moved aside and simulated again");
        let dir = tempfile::tempdir().unwrap();
        let count = dir.path().join("count");
        let ngspice = fake_ngspice(dir.path(), &format!("echo run >> {}\nanswer \"$title\"", count.display()));
        let r = runner(dir.path(), &ngspice);
        let key = r.key(&deck()).unwrap();
        let result = r.cache.entry(&key).join("result.txt");
        assert_eq!(r.run(&deck()).unwrap().values["d"], 1e-10);
        let good = fs::read_to_string(&result).unwrap();

        let hash_line = good.lines().last().unwrap();
        let damaged = [
            good.replace("value d 1e-10", "value d 2e-10"),
            good.replace(&format!("{hash_line}\n"), ""),
            good.replace(hash_line, "sha256 not-a-hash"),
        ];
        for (index, text) in damaged.iter().enumerate() {
            assert_ne!(*text, good);
            fs::write(&result, text).unwrap();
            assert_eq!(r.run(&deck()).unwrap().values["d"], 1e-10);
            assert_eq!(runs(&count), index + 2);
            let aside = if index == 0 { key.clone() } else { format!("{key}-{}", index + 1) };
            assert_eq!(fs::read_to_string(r.cache.dir.join("refused").join(aside).join("result.txt")).unwrap(), *text);
            assert_eq!(fs::read_to_string(&result).unwrap(), good);
        }

        // The entry written again is a hit
        assert_eq!(r.run(&deck()).unwrap().values["d"], 1e-10);
        assert_eq!(runs(&count), 4);
        assert_eq!(r.hits.load(Ordering::Relaxed), 1);
    }

    #[test]
    fn swapped_outputs_fail() {
        eprintln!("pool: two decks given each other's output both fail");
        let dir = tempfile::tempdir().unwrap();
        let body = "if [ \"$title\" = '* deck a' ]; then answer '* deck b'; else answer '* deck a'; fi";
        let ngspice = fake_ngspice(dir.path(), body);
        let r = runner(dir.path(), &ngspice);
        let outputs = r.run_all(&[named("a", "* deck a"), named("b", "* deck b")]);
        expect_error(&outputs[0], &["deck a", "`* deck b`"]);
        expect_error(&outputs[1], &["deck b", "`* deck a`"]);
    }

    #[test]
    fn output_without_circuit_line_fails() {
        eprintln!("pool: an output with no Circuit: line is refused");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer \"$title\" | grep -v '^Circuit:'");
        let r = runner(dir.path(), &ngspice);
        expect_error(&r.run(&deck()), &["Circuit:"]);
    }

    #[test]
    fn cache_entry_of_another_deck_fails() {
        eprintln!("pool: a cache entry whose circuit is another deck's is refused on a hit");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer \"$title\"");
        let r = runner(dir.path(), &ngspice);
        let (a, b) = (named("a", "* deck a"), named("b", "* deck b"));
        r.run(&a).unwrap();
        let entry = r.cache.entry(&r.key(&a).unwrap()).join("result.txt");
        let target = r.cache.entry(&r.key(&b).unwrap());
        fs::create_dir_all(&target).unwrap();
        fs::copy(entry, target.join("result.txt")).unwrap();
        expect_error(&r.run(&b), &["deck b", "`* deck a`", "cache entry"]);
    }

    #[test]
    fn shared_titles_are_refused() {
        eprintln!("pool: two different decks with one title, also in another case, are refused before any run");
        let dir = tempfile::tempdir().unwrap();
        let count = dir.path().join("count");
        let ngspice = fake_ngspice(dir.path(), &format!("echo run >> {}\nanswer \"$title\"", count.display()));
        let r = runner(dir.path(), &ngspice);
        let mut second = named("b", "* Deck A");
        second.text.push_str("* other\n");
        let outputs = r.run_all(&[named("a", "* deck a"), second]);
        for output in &outputs {
            expect_error(output, &["decks a and b share the title"]);
        }
        assert_eq!(runs(&count), 0);
        assert!(check_titles(&[named("a", "* deck a"), named("b", "* deck b")]).is_ok());
        assert!(check_titles(&[named("a", "\n* deck a")]).is_err());
    }

    #[test]
    fn refused_output_is_not_cached() {
        eprintln!("pool: an output the reader refuses leaves no entry and is simulated again; a hit goes through the reader");
        let dir = tempfile::tempdir().unwrap();
        let count = dir.path().join("count");
        let ngspice = fake_ngspice(dir.path(), &format!("echo run >> {}\nanswer \"$title\"", count.display()));
        let r = runner(dir.path(), &ngspice);
        let decks = [deck()];
        let key = r.key(&decks[0]).unwrap();
        let refuse = |_: usize, _: &str, _: &SpiceOutput| -> Result<f64> { fail!("reader refuses") };
        let accept = |_: usize, _: &str, output: &SpiceOutput| -> Result<f64> { Ok(output.values["d"]) };

        for attempt in 1..=2 {
            let outputs = r.run_all_read(&decks, refuse);
            expect_error(&outputs[0], &["reader refuses", "run folder"]);
            assert!(r.cache.get(&key).unwrap().is_none());
            assert_eq!(runs(&count), attempt);
        }

        assert_eq!(r.run_all_read(&decks, accept)[0], Ok(1e-10));
        assert_eq!(runs(&count), 3);
        assert!(r.cache.get(&key).unwrap().is_some());
        let outputs = r.run_all_read(&decks, refuse);
        expect_error(&outputs[0], &["reader refuses", "cache entry"]);
        assert_eq!(r.run_all_read(&decks, accept)[0], Ok(1e-10));
        assert_eq!(runs(&count), 3);
    }

    #[test]
    fn repeated_deck_runs_in_own_folders() {
        eprintln!("pool: two copies of one deck on two workers both succeed, each in its own run folder");
        let dir = tempfile::tempdir().unwrap();
        let log = dir.path().join("folders");
        // Each copy waits a bounded number of rounds for the other, so that both run at once.
        let body = format!(
            "pwd >> {log}\nfor round in $(seq 50); do [ $(wc -l < {log}) -ge 2 ] && break; sleep 0.1; done\nanswer \"$title\"",
            log = log.display()
        );
        let ngspice = fake_ngspice(dir.path(), &body);
        let r = runner_with(dir.path(), &ngspice, 2).unwrap();
        let outputs = r.run_all(&[deck(), deck()]);
        for output in &outputs {
            assert!(output.is_ok(), "{output:?}");
        }
        let text = fs::read_to_string(&log).unwrap();
        let folders: Vec<&str> = text.lines().collect();
        eprintln!("  folders: {folders:?}");
        assert_eq!(folders.len(), 2);
        assert_ne!(folders[0], folders[1]);
        for folder in folders {
            assert!(Path::new(folder).join("output.txt").is_file(), "{folder}");
        }
    }

    #[test]
    fn key_follows_osdi_and_binary() {
        eprintln!("pool: an emptied psp103.osdi, and another binary with the same version line, change the key");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer \"$title\"");
        let base = runner(dir.path(), &ngspice).key(&deck()).unwrap();
        assert_eq!(base, runner(dir.path(), &ngspice).key(&deck()).unwrap());

        let other = dir.path().join("other");
        fs::create_dir_all(&other).unwrap();
        let copy = fake_ngspice(&other, "answer \"$title\"\n# another build");
        let r = runner(dir.path(), &copy);
        assert_eq!(r.ngspice_version, "ngspice-45 : Circuit level simulation program");
        assert_ne!(base, r.key(&deck()).unwrap());

        let r = runner(dir.path(), &ngspice);
        fs::write(kit::osdi_dir(dir.path()).join("psp103.osdi"), "").unwrap();
        let emptied = Runner::new(&ngspice, dir.path(), &dir.path().join("spiceinit"), "models".into(), &dir.path().join("build"), 1);
        assert_ne!(r.key(&deck()).unwrap(), emptied.unwrap().key(&deck()).unwrap());

        fs::remove_dir_all(kit::osdi_dir(dir.path())).unwrap();
        let missing = Runner::new(&ngspice, dir.path(), &dir.path().join("spiceinit"), "models".into(), &dir.path().join("build"), 1);
        expect_error(&missing.map(|_| ()), &["osdi"]);
    }

    #[test]
    fn ngspice_on_path_is_resolved() {
        eprintln!("pool: a bare name is found on PATH and a missing one is an error");
        let found = resolve(Path::new("sh")).unwrap();
        assert!(found.is_absolute() && found.is_file(), "{}", found.display());
        expect_error(&resolve(Path::new("no-such-ngspice-here")), &["no-such-ngspice-here", "PATH"]);
    }

    #[test]
    fn file_errors_name_their_path() {
        eprintln!("pool: a build, run or cache folder under a regular file fails naming the path");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer \"$title\"");
        fake_kit(dir.path());
        let blocker = dir.path().join("plain-file");
        fs::write(&blocker, "x").unwrap();
        let build = blocker.join("build");
        let result = Runner::new(&ngspice, dir.path(), &dir.path().join("spiceinit"), "m".into(), &build, 1);
        expect_error(&result.map(|_| ()), &[&build.join("cache").display().to_string()]);

        let missing = dir.path().join("no-spiceinit");
        let result = Runner::new(&ngspice, dir.path(), &missing, "m".into(), &dir.path().join("build"), 1);
        expect_error(&result.map(|_| ()), &[&missing.display().to_string()]);

        let r = runner(dir.path(), &ngspice);
        fs::write(&r.runs_dir, "x").unwrap();
        let key = r.key(&deck()).unwrap();
        expect_error(&r.run(&deck()), &[&r.runs_dir.join(&key).display().to_string()]);

        fs::remove_file(&r.runs_dir).unwrap();
        fs::remove_dir_all(&r.cache.dir).unwrap();
        fs::write(&r.cache.dir, "x").unwrap();
        expect_error(&r.run(&deck()), &[&r.cache.dir.display().to_string()]);
    }

    // Serves a loop deck through -o: each run's marker and a measurement, or an abort where a
    // file fail-<point> lies in the test folder. Every call appends its markers to `calls`.
    fn fake_loop_ngspice(dir: &Path, extra: &str) -> PathBuf {
        let body = format!(
            "{extra}\nout=$3\nmarkers=$(sed -n 's/^echo //p' deck.sp | tr '\\n' ' ')\necho \"$markers\" >> {calls}\n\
             {{\n  echo \"Circuit: $title\"\n  for word in $markers; do\n    case $word in\n      occn-point) ;;\n      \
             occn-end) echo occn-end ;;\n      *) echo \"occn-point $word\"\n         \
             if [ -f {dir}/fail-$word ]; then echo 'doAnalyses: TRAN:  Timestep too small'; echo 'tran simulation(s) aborted';\n         \
             else echo '  Measurements for Transient Analysis'; echo 'd                   =  1.000000e-10'; fi ;;\n    \
             esac\n  done\n}} > \"$out\"",
            calls = dir.join("calls").display(),
            dir = dir.display()
        );
        fake_ngspice(dir, &body)
    }

    fn loop_deck(title: &str, points: &[&str]) -> LoopDeck {
        LoopDeck {
            name: "loop".into(),
            head: format!("{title}\n"),
            tail: ".end\n".into(),
            start: vec![],
            runs: points
                .iter()
                .map(|p| crate::spice::deck::LoopRun {
                    marker: format!("occn-point {p}"),
                    state: vec![],
                    lines: vec![format!("* run {p}")],
                })
                .collect(),
            files: vec![],
            required: vec!["d".into()],
            optional: vec![],
        }
    }

    fn calls(dir: &Path) -> Vec<String> {
        fs::read_to_string(dir.join("calls")).unwrap_or_default().lines().map(|l| l.trim().to_string()).collect()
    }

    #[test]
    fn a_deck_that_crashes_runs_again_one_run_to_a_deck() {
        eprintln!("pool: ngspice crashes on a deck that holds run b, so a, b and c go again alone and only b fails");
        let dir = tempfile::tempdir().unwrap();
        let crash = format!(
            "for word in $(sed -n 's/^echo occn-point //p' deck.sp); do [ -f {dir}/crash-$word ] && exit 139; done",
            dir = dir.path().display()
        );
        let ngspice = fake_loop_ngspice(dir.path(), &crash);
        let r = runner(dir.path(), &ngspice);
        fs::write(dir.path().join("crash-b"), "").unwrap();
        let results = r.run_loops_read(&[loop_deck("* loop", &["a", "b", "c"])], |_, _, output| Ok(output.values["d"]));
        assert_eq!(results[0][0], Ok(1e-10));
        expect_error(&results[0][1], &["ngspice ended with"]);
        assert_eq!(results[0][2], Ok(1e-10));
        assert_eq!(
            calls(dir.path()),
            ["occn-point a occn-end", "occn-point c occn-end"],
            "the deck of three and the deck of b crash before they are logged, and a and c run alone"
        );
        assert_eq!(r.ran.load(Ordering::Relaxed), 4);
    }

    #[test]
    fn loop_rerun_simulates_only_the_failed_point() {
        eprintln!("pool: a loop deck with an aborted middle point fails that point alone, and a rerun simulates only it");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_loop_ngspice(dir.path(), "");
        let r = runner(dir.path(), &ngspice);
        let decks = [loop_deck("* loop", &["a", "b", "c"])];
        let read = |_: usize, _: usize, output: &SpiceOutput| Ok(output.values["d"]);

        // First run: b aborts, a and c are read and cached
        fs::write(dir.path().join("fail-b"), "").unwrap();
        let first = r.run_loops_read(&decks, read);
        assert_eq!(first[0][0], Ok(1e-10));
        expect_error(&first[0][1], &["occn-point b", "aborted", "run folder"]);
        assert_eq!(first[0][2], Ok(1e-10));
        assert_eq!(calls(dir.path()), ["occn-point a occn-point b occn-point c occn-end"]);

        // Second run: only b goes to ngspice
        fs::remove_file(dir.path().join("fail-b")).unwrap();
        let second = r.run_loops_read(&decks, read);
        assert!(second[0].iter().all(|v| v == &Ok(1e-10)), "{second:?}");
        assert_eq!(calls(dir.path())[1], "occn-point b occn-end");

        // Third run: everything from the cache
        let third = r.run_loops_read(&decks, read);
        assert!(third[0].iter().all(|v| v == &Ok(1e-10)), "{third:?}");
        assert_eq!(calls(dir.path()).len(), 2);
        assert_eq!(r.ran.load(Ordering::Relaxed), 2);
        assert_eq!(r.hits.load(Ordering::Relaxed), 5);
    }

    fn progress_counts(r: &Runner) -> Vec<(usize, usize, usize)> {
        let lines = r.progress_lines.lock().unwrap();
        lines
            .iter()
            .map(|line| {
                let words: Vec<&str> = line.rsplit(": ").next().unwrap().split_whitespace().collect();
                assert_eq!((words[1], words[3], words[6]), ("of", "points", "from"), "{line}");
                (words[0].parse().unwrap(), words[2].parse().unwrap(), words[5].parse().unwrap())
            })
            .collect()
    }

    #[test]
    fn progress_label_falls_back_to_the_name() {
        eprintln!("pool: a deck name gives cell, corner and kind, any other name is shown whole");
        assert_eq!(progress_label("sg13g2_dfrbp_1/nominal/timing/clk_rise/points 1 to 8 of 85"), "sg13g2_dfrbp_1 at nominal, timing");
        assert_eq!(progress_label("sg13g2_dlhq_1/slow/threshold"), "sg13g2_dlhq_1 at slow, threshold");
        for name in ["loop", "a/b", "a//c/d", ""] {
            assert_eq!(progress_label(name), name);
        }
        assert_eq!(progress_line("loop", 3, 3, 2), "occornernoise: loop: 3 of 3 points done, 2 from the cache");
    }

    #[test]
    fn progress_lines_of_a_batch() {
        eprintln!("pool: a batch of 45 decks on two workers reports rising counts by 20 and 40, then its end");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_ngspice(dir.path(), "answer \"$title\"");
        let r = runner_with(dir.path(), &ngspice, 2).unwrap();
        let decks: Vec<Deck> = (0..45).map(|i| named(&format!("cell/corner/kind/{i}"), &format!("* deck {i}"))).collect();

        for (pass, cached) in [(1, 0), (2, 45)] {
            let outputs = r.run_all(&decks);
            assert!(outputs.iter().all(|o| o.is_ok()));
            let counts = progress_counts(&r);
            eprintln!("  pass {pass}: {counts:?}");
            assert!(r.progress_lines.lock().unwrap().iter().all(|l| l.starts_with("occornernoise: cell at corner, kind: ")));
            assert!(counts.windows(2).all(|w| w[0].0 <= w[1].0), "{counts:?}");
            assert!(counts.iter().any(|c| (1..=20).contains(&c.0)), "{counts:?}");
            assert!(counts.iter().any(|c| (21..=40).contains(&c.0)), "{counts:?}");
            assert!(counts.iter().all(|c| c.1 == 45));
            assert_eq!(counts.last(), Some(&(45, 45, cached)));
            r.progress_lines.lock().unwrap().clear();
        }
    }

    #[test]
    fn short_loop_batch_prints_its_end_only() {
        eprintln!("pool: a loop batch of three runs prints one end line, counting the cached runs on a rerun");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_loop_ngspice(dir.path(), "");
        let r = runner(dir.path(), &ngspice);
        let decks = [loop_deck("* loop", &["a", "b", "c"])];
        let read = |_: usize, _: usize, output: &SpiceOutput| Ok(output.values["d"]);

        fs::write(dir.path().join("fail-b"), "").unwrap();
        r.run_loops_read(&decks, read);
        fs::remove_file(dir.path().join("fail-b")).unwrap();
        r.run_loops_read(&decks, read);
        r.run_loops_read(&decks, read);
        let lines = r.progress_lines.lock().unwrap().clone();
        eprintln!("  {lines:?}");
        assert_eq!(
            lines,
            [
                "occornernoise: loop: 3 of 3 points done, 0 from the cache",
                "occornernoise: loop: 3 of 3 points done, 2 from the cache",
                "occornernoise: loop: 3 of 3 points done, 3 from the cache",
            ]
        );
    }

    #[test]
    fn loop_runs_share_the_process_cpu() {
        eprintln!("pool: each run of a loop deck gets an equal, positive share of the process's CPU time");
        let dir = tempfile::tempdir().unwrap();
        let busy = "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done";
        let ngspice = fake_loop_ngspice(dir.path(), busy);
        let r = runner(dir.path(), &ngspice);
        let started = std::time::Instant::now();
        let seconds = r.run_loops_read(&[loop_deck("* loop", &["a", "b"])], |_, _, output| Ok(output.analysis_seconds));
        let wall = started.elapsed().as_secs_f64();
        let (a, b) = (seconds[0][0].clone().unwrap(), seconds[0][1].clone().unwrap());
        eprintln!("  shares {a} s and {b} s of a run of {wall:.3} s wall time");
        assert_eq!(a, b);
        assert!(a > 0.01 && 2.0 * a <= wall * 1.05 + 0.02, "share {a} s against {wall} s of wall time");
    }

    #[test]
    fn loop_decks_with_one_title_must_share_their_text() {
        eprintln!("pool: two loop decks of one title and different shared text are refused, runs alone may differ");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_loop_ngspice(dir.path(), "");
        let r = runner(dir.path(), &ngspice);
        let read = |_: usize, _: usize, output: &SpiceOutput| Ok(output.values["d"]);
        let mut other = loop_deck("* loop", &["c"]);
        other.tail = "* other\n.end\n".into();
        let refused = r.run_loops_read(&[loop_deck("* loop", &["a", "b"]), other], read);
        expect_error(&refused[1][0], &["share the title", "differ in their text"]);
        let accepted = r.run_loops_read(&[loop_deck("* loop", &["a", "b"]), loop_deck("* loop", &["c"])], read);
        assert!(accepted.iter().flatten().all(|v| v == &Ok(1e-10)), "{accepted:?}");
    }

    #[test]
    fn loop_output_of_another_deck_is_named() {
        eprintln!("pool: a loop output whose Circuit line names another deck fails every run and says so");
        let dir = tempfile::tempdir().unwrap();
        let ngspice = fake_loop_ngspice(dir.path(), "title='* other'");
        let r = runner(dir.path(), &ngspice);
        let results = r.run_loops_read(&[loop_deck("* loop", &["a", "b"])], |_, _, output| Ok(output.values["d"]));
        for result in &results[0] {
            expect_error(result, &["of circuit `* other`", "not of this deck"]);
        }
    }
}
