// Deck-hash cache
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use sha2::{Digest, Sha256};

use crate::error::{Error, Result, at};
use crate::fail;
use crate::spice::output::{Parsed, SpiceOutput};

const ENTRY_HEADER: &str = "occn-cache 3";
const REFUSED: &str = "refused";

pub struct Cache {
    pub dir: PathBuf,
}

/// What a look-up found under a key
#[derive(Debug, PartialEq)]
pub enum Lookup {
    Hit(Parsed),
    Miss,
    /// A damaged entry, moved aside, with the line that tells the user so
    Refused(String),
}

// Outcome of reading one entry. A file system error is returned as an error instead.
enum Read {
    Found(Parsed),
    Missing,
    Damaged(String),
}

/// Everything a result depends on besides the deck text.
pub struct KeyInputs<'a> {
    pub spiceinit: &'a [u8],
    pub models_hash: &'a str,
    pub osdi_hash: &'a str,
    pub ngspice_version: &'a str,
    pub ngspice_hash: &'a str,
    pub parser_version: u32,
}

pub fn key(deck_text: &str, files: &[(String, String)], inputs: &KeyInputs) -> String {
    let mut hasher = Sha256::new();
    let mut field = |label: &str, bytes: &[u8]| {
        hasher.update(label.as_bytes());
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    };
    field("deck", deck_text.as_bytes());
    for (name, contents) in files {
        field(name, contents.as_bytes());
    }
    field("spiceinit", inputs.spiceinit);
    field("models", inputs.models_hash.as_bytes());
    field("osdi", inputs.osdi_hash.as_bytes());
    field("ngspice", inputs.ngspice_version.as_bytes());
    field("ngspice binary", inputs.ngspice_hash.as_bytes());
    field("parser", &inputs.parser_version.to_le_bytes());
    hex(&hasher.finalize())
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

// Temporary folders of one process are told apart by this count, so that two workers writing
// the same key never share one.
static TEMPORARY: AtomicUsize = AtomicUsize::new(0);

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        at(dir, fs::create_dir_all(dir))?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    pub fn entry(&self, key: &str) -> PathBuf {
        self.dir.join(key)
    }

    pub fn get(&self, key: &str) -> Result<Option<Parsed>> {
        match self.read(key)? {
            Read::Found(parsed) => Ok(Some(parsed)),
            Read::Missing => Ok(None),
            Read::Damaged(reason) => fail!("{}: {reason}", self.entry(key).join("result.txt").display()),
        }
    }

    /// Read an entry, and move a damaged one aside into `refused/` so that the deck is simulated
    /// again. File system errors still fail.
    pub fn lookup(&self, key: &str) -> Result<Lookup> {
        let reason = match self.read(key)? {
            Read::Found(parsed) => return Ok(Lookup::Hit(parsed)),
            Read::Missing => return Ok(Lookup::Miss),
            Read::Damaged(reason) => reason,
        };
        let entry = self.entry(key);
        let Some(aside) = self.move_aside(key)? else {
            return Ok(Lookup::Miss);
        };
        Ok(Lookup::Refused(format!("cache entry {} refused ({reason}), moved to {}", entry.display(), aside.display())))
    }

    fn read(&self, key: &str) -> Result<Read> {
        let entry = self.entry(key);
        let path = entry.join("result.txt");
        if !entry.exists() {
            return Ok(Read::Missing);
        }
        if !path.exists() {
            return Ok(Read::Damaged("no result.txt".into()));
        }
        let bytes = at(&path, fs::read(&path))?;
        let Ok(text) = String::from_utf8(bytes) else {
            return Ok(Read::Damaged("not UTF-8 text".into()));
        };
        Ok(match read_entry(&text) {
            Ok(parsed) => Read::Found(parsed),
            Err(e) => Read::Damaged(e.0),
        })
    }

    /// Rename the entry to `refused/<key>`, or `refused/<key>-<n>` when an earlier one is there.
    /// None when another worker moved it first.
    fn move_aside(&self, key: &str) -> Result<Option<PathBuf>> {
        let entry = self.entry(key);
        let refused = self.dir.join(REFUSED);
        at(&refused, fs::create_dir_all(&refused))?;
        let mut count = 0;
        loop {
            count += 1;
            let aside = if count == 1 { refused.join(key) } else { refused.join(format!("{key}-{count}")) };
            if aside.exists() {
                continue;
            }
            match fs::rename(&entry, &aside) {
                Ok(()) => return Ok(Some(aside)),
                Err(_) if !entry.exists() => return Ok(None),
                Err(_) if aside.exists() => continue,
                Err(e) => fail!("{} to {}: {e}", entry.display(), aside.display()),
            }
        }
    }

    /// Write the entry into a temporary folder and rename it into place, so that an interrupted
    /// run leaves no partial entry under the key.
    pub fn put(&self, key: &str, parsed: &Parsed) -> Result<()> {
        check_finite(&parsed.output).map_err(|e| Error(format!("cache entry {key} not written: {e}")))?;
        let final_dir = self.entry(key);
        if final_dir.exists() {
            return Ok(());
        }
        let count = TEMPORARY.fetch_add(1, Ordering::Relaxed);
        let temporary = self.dir.join(format!(".tmp-{key}-{}-{count}", std::process::id()));
        if temporary.exists() {
            at(&temporary, fs::remove_dir_all(&temporary))?;
        }
        at(&temporary, fs::create_dir_all(&temporary))?;
        let result = temporary.join("result.txt");
        at(&result, fs::write(&result, write_entry(parsed)))?;
        match fs::rename(&temporary, &final_dir) {
            Ok(()) => Ok(()),
            Err(_) if final_dir.exists() => at(&temporary, fs::remove_dir_all(&temporary)),
            Err(e) => Err(Error(format!("{} to {}: {e}", temporary.display(), final_dir.display()))),
        }
    }
}

fn check_finite(output: &SpiceOutput) -> Result<()> {
    for (name, value) in &output.values {
        if !value.is_finite() {
            fail!("{name} is {value}");
        }
    }
    if !output.analysis_seconds.is_finite() {
        fail!("analysis time is {}", output.analysis_seconds);
    }
    Ok(())
}

fn write_entry(parsed: &Parsed) -> String {
    seal(&body(parsed))
}

fn body(parsed: &Parsed) -> String {
    let output = &parsed.output;
    let mut text = format!("{ENTRY_HEADER}\ncircuit {}\n", parsed.circuit);
    for (name, value) in &output.values {
        text.push_str(&format!("value {name} {value:e}\n"));
    }
    for name in &output.not_reached {
        text.push_str(&format!("not_reached {name}\n"));
    }
    text.push_str(&format!("analysis_seconds {:e}\n", output.analysis_seconds));
    text.push_str("end\n");
    text
}

fn seal(body: &str) -> String {
    format!("{body}sha256 {}\n", hex(&Sha256::digest(body.as_bytes())))
}

fn read_entry(text: &str) -> Result<Parsed> {
    // Check the format and the content hash before any value is read
    let first = text.lines().next().unwrap_or_default();
    if first != ENTRY_HEADER {
        fail!("not a cache entry of format `{ENTRY_HEADER}` (first line `{first}`)");
    }
    let Some((above, last)) = text.strip_suffix('\n').and_then(|text| text.rsplit_once('\n')) else {
        fail!("entry has no content hash");
    };
    let Some(stored) = last.strip_prefix("sha256 ") else {
        fail!("entry has no content hash");
    };
    if stored.len() != 64 || !stored.bytes().all(|b| b.is_ascii_hexdigit()) {
        fail!("content hash `{stored}` is not a SHA-256");
    }
    let body = &text[..above.len() + 1];
    let actual = hex(&Sha256::digest(body.as_bytes()));
    if stored != actual {
        fail!("content does not match its hash (stored {stored}, content {actual})");
    }

    // Read the body
    let mut lines = body.lines().skip(1);
    let Some(circuit) = lines.next().and_then(|line| line.strip_prefix("circuit ")) else {
        fail!("entry has no circuit line");
    };
    let mut values = BTreeMap::new();
    let mut not_reached = BTreeSet::new();
    let mut analysis_seconds = None;
    let mut ended = false;
    for line in lines {
        let words: Vec<&str> = line.split(' ').collect();
        match words.as_slice() {
            ["value", name, value] => {
                let v: f64 = value.parse().map_err(|_| Error(format!("bad value line {line}")))?;
                values.insert(name.to_string(), v);
            }
            ["not_reached", name] => {
                not_reached.insert(name.to_string());
            }
            ["analysis_seconds", value] if analysis_seconds.is_none() => {
                analysis_seconds = Some(value.parse().map_err(|_| Error(format!("bad line {line}")))?);
            }
            ["end"] => ended = true,
            _ => fail!("unreadable line {line}"),
        }
    }
    if !ended {
        fail!("entry has no end line");
    }
    let Some(analysis_seconds) = analysis_seconds else {
        fail!("entry has no analysis time");
    };
    let output = SpiceOutput { values, not_reached, analysis_seconds };
    check_finite(&output)?;
    Ok(Parsed { circuit: circuit.to_string(), output })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::expect_error;

    fn sample() -> Parsed {
        let mut values = BTreeMap::new();
        values.insert("d_rise".to_string(), 3.904001e-10);
        values.insert("q_clk".to_string(), -4.48955e-15);
        let mut not_reached = BTreeSet::new();
        not_reached.insert("x_first".to_string());
        let output = SpiceOutput { values, not_reached, analysis_seconds: 1.2 };
        Parsed { circuit: "* sg13g2_dfrbp_1 timing at nominal: slew 0.0183 ns, load 0.0005 pf".into(), output }
    }

    #[test]
    fn entry_round_trips() {
        eprintln!("cache: an entry reads back equal, circuit line included");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        assert!(cache.get("k").unwrap().is_none());
        cache.put("k", &sample()).unwrap();
        assert_eq!(cache.get("k").unwrap().unwrap(), sample());
    }

    #[test]
    fn edited_entry_is_moved_aside() {
        eprintln!("cache: an entry edited by one digit is refused, named and moved into refused/");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        cache.put("k", &sample()).unwrap();
        assert_eq!(cache.lookup("k").unwrap(), Lookup::Hit(sample()));

        // Edit one digit of a value
        let result = cache.entry("k").join("result.txt");
        let text = fs::read_to_string(&result).unwrap();
        let edited = text.replace("value d_rise 3.904001e-10", "value d_rise 3.904002e-10");
        assert_ne!(edited, text);
        fs::write(&result, &edited).unwrap();
        expect_error(&cache.get("k"), &["k/result.txt", "does not match its hash"]);

        // Look it up, which moves it aside
        let Lookup::Refused(notice) = cache.lookup("k").unwrap() else { panic!("edited entry accepted") };
        eprintln!("  {notice}");
        let aside = dir.path().join("refused/k");
        for piece in [&cache.entry("k").display().to_string(), "does not match its hash", &aside.display().to_string()] {
            assert!(notice.contains(piece), "{piece:?} missing from: {notice}");
        }
        assert_eq!(fs::read_to_string(aside.join("result.txt")).unwrap(), edited);
        assert!(!cache.entry("k").exists());
        assert_eq!(cache.lookup("k").unwrap(), Lookup::Miss);

        // Write it again, and a second refusal goes beside the first
        cache.put("k", &sample()).unwrap();
        assert_eq!(cache.lookup("k").unwrap(), Lookup::Hit(sample()));
        fs::write(&result, &edited).unwrap();
        assert!(matches!(cache.lookup("k").unwrap(), Lookup::Refused(notice) if notice.contains("refused/k-2")));
        assert!(aside.join("result.txt").is_file());
    }

    #[test]
    fn entry_without_good_hash_is_moved_aside() {
        eprintln!("cache: entries with no hash, a garbled hash, an earlier format, bytes that are not text or no result are refused");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        let text = body(&sample());
        let sealed = seal(&text);
        let hash_line = sealed.lines().last().unwrap();
        let cases: Vec<(&str, Vec<u8>, &str)> = vec![
            ("no hash", text.clone().into_bytes(), "no content hash"),
            ("earlier format", text.replace(ENTRY_HEADER, "occn-cache 2").into_bytes(), "not a cache entry of format"),
            ("garbled hash", sealed.replace(hash_line, "sha256 3f9a").into_bytes(), "`3f9a` is not a SHA-256"),
            ("hash of other text", sealed.replace(hash_line, &format!("sha256 {}", "0".repeat(64))).into_bytes(), "does not match"),
            ("hash cut short", sealed[..sealed.len() - 3].as_bytes().to_vec(), "no content hash"),
            ("not text", [sealed.as_bytes(), &[0xff, 0xfe]].concat(), "not UTF-8"),
        ];
        for (count, (label, bytes, reason)) in cases.into_iter().enumerate() {
            eprintln!("  {label}");
            fs::create_dir_all(cache.entry("k")).unwrap();
            fs::write(cache.entry("k").join("result.txt"), &bytes).unwrap();
            let Lookup::Refused(notice) = cache.lookup("k").unwrap() else { panic!("{label}: accepted") };
            eprintln!("    {notice}");
            assert!(notice.contains(reason), "{reason:?} missing from: {notice}");
            let aside = if count == 0 { "refused/k".to_string() } else { format!("refused/k-{}", count + 1) };
            assert_eq!(fs::read(dir.path().join(aside).join("result.txt")).unwrap(), bytes, "{label}");
            assert_eq!(cache.lookup("k").unwrap(), Lookup::Miss);
        }

        eprintln!("  no result.txt");
        fs::create_dir_all(cache.entry("k")).unwrap();
        assert!(matches!(cache.lookup("k").unwrap(), Lookup::Refused(notice) if notice.contains("no result.txt")));
        cache.put("k", &sample()).unwrap();
        assert_eq!(cache.lookup("k").unwrap(), Lookup::Hit(sample()));
    }

    #[test]
    fn partial_entry_is_not_a_hit() {
        eprintln!("cache: a temporary folder left by an interrupted write is never read as an entry");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        let temporary = dir.path().join(".tmp-k-1");
        fs::create_dir_all(&temporary).unwrap();
        fs::write(temporary.join("result.txt"), write_entry(&sample())).unwrap();
        assert!(cache.get("k").unwrap().is_none());
    }

    #[test]
    fn truncated_entry_fails() {
        eprintln!("cache: a truncated entry is an error, not a result");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        fs::create_dir_all(dir.path().join("k")).unwrap();
        let text = write_entry(&sample());
        fs::write(dir.path().join("k/result.txt"), &text[..text.len() - 4]).unwrap();
        assert!(cache.get("k").is_err());

        // An entry without its analysis time, or with two, is refused too
        let text = body(&sample());
        let without: String = text.lines().filter(|line| !line.starts_with("analysis_seconds ")).map(|line| format!("{line}\n")).collect();
        fs::write(dir.path().join("k/result.txt"), seal(&without)).unwrap();
        expect_error(&cache.get("k"), &["no analysis time"]);
        let twice = text.replace("analysis_seconds 1.2e0\n", "analysis_seconds 1.2e0\nanalysis_seconds 1.3e0\n");
        assert_ne!(twice, text);
        fs::write(dir.path().join("k/result.txt"), seal(&twice)).unwrap();
        expect_error(&cache.get("k"), &["unreadable line analysis_seconds 1.3e0"]);
    }

    #[test]
    fn entry_without_circuit_fails() {
        eprintln!("cache: an entry of the earlier format, with no circuit line, is an error");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        fs::create_dir_all(dir.path().join("k")).unwrap();
        let text = body(&sample());
        let without: String = text.lines().filter(|line| !line.starts_with("circuit ")).map(|line| format!("{line}\n")).collect();
        fs::write(dir.path().join("k/result.txt"), seal(&without)).unwrap();
        expect_error(&cache.get("k"), &["k/result.txt", "no circuit line"]);
        fs::write(dir.path().join("k/result.txt"), seal(&text.replace(ENTRY_HEADER, "occn-cache 1"))).unwrap();
        expect_error(&cache.get("k"), &["not a cache entry"]);
    }

    #[test]
    fn non_finite_values_are_not_written() {
        eprintln!("cache: NaN and infinite values or analysis times are refused when an entry is written");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        for bad in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            let mut parsed = sample();
            parsed.output.values.insert("q_clk".into(), bad);
            expect_error(&cache.put("k", &parsed), &["q_clk", "not written"]);
            let mut parsed = sample();
            parsed.output.analysis_seconds = bad;
            expect_error(&cache.put("k", &parsed), &["analysis time"]);
        }
        assert!(cache.get("k").unwrap().is_none());
        assert_eq!(fs::read_dir(dir.path()).unwrap().count(), 0);
    }

    #[test]
    fn non_finite_values_are_not_read() {
        eprintln!("cache: an entry holding NaN or inf fails when it is read");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        fs::create_dir_all(dir.path().join("k")).unwrap();
        let text = body(&sample());
        for bad in ["NaN", "inf", "-inf", "infinity"] {
            let edited = text.replace("value q_clk -4.48955e-15", &format!("value q_clk {bad}"));
            assert_ne!(edited, text);
            fs::write(dir.path().join("k/result.txt"), seal(&edited)).unwrap();
            expect_error(&cache.get("k"), &["q_clk"]);
            let edited = text.replace("analysis_seconds 1.2e0", &format!("analysis_seconds {bad}"));
            assert_ne!(edited, text);
            fs::write(dir.path().join("k/result.txt"), seal(&edited)).unwrap();
            expect_error(&cache.get("k"), &["analysis time"]);
        }
    }

    #[test]
    fn file_errors_name_their_path() {
        eprintln!("cache: folders under a regular file, and an unreadable entry, fail naming the path");
        let dir = tempfile::tempdir().unwrap();
        let blocker = dir.path().join("plain-file");
        fs::write(&blocker, "x").unwrap();
        let under = blocker.join("cache");
        expect_error(&Cache::new(&under).map(|_| ()), &[&under.display().to_string()]);

        let cache = Cache { dir: blocker.clone() };
        expect_error(&cache.put("k", &sample()), &[&blocker.join(".tmp-k-").display().to_string()]);

        let cache = Cache::new(&dir.path().join("cache")).unwrap();
        let entry = cache.entry("k").join("result.txt");
        fs::create_dir_all(&entry).unwrap();
        expect_error(&cache.get("k"), &[&entry.display().to_string()]);
    }

    #[test]
    fn key_follows_every_input() {
        eprintln!("cache: the key changes with the deck, an included file, .spiceinit, models, osdi, ngspice and the parser");
        let inputs = KeyInputs {
            spiceinit: b"a",
            models_hash: "m",
            osdi_hash: "o",
            ngspice_version: "ngspice-45",
            ngspice_hash: "b",
            parser_version: 2,
        };
        let files = vec![("cell.sp".to_string(), "x".to_string())];
        let base = key("deck", &files, &inputs);
        assert_ne!(base, key("deck2", &files, &inputs));
        assert_ne!(base, key("deck", &[("cell.sp".to_string(), "y".to_string())], &inputs));
        assert_ne!(base, key("deck", &files, &KeyInputs { spiceinit: b"b", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { models_hash: "n", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { osdi_hash: "p", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { ngspice_version: "ngspice-44", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { ngspice_hash: "c", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { parser_version: 3, ..inputs }));
        assert_eq!(base, key("deck", &files, &inputs));
    }
}
