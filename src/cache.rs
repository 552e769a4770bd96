// Deck-hash cache
use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

use crate::error::{Error, Result};
use crate::fail;
use crate::spice_output::SpiceOutput;

pub struct Cache {
    pub dir: PathBuf,
}

/// Everything a result depends on besides the deck text.
pub struct KeyInputs<'a> {
    pub spiceinit: &'a [u8],
    pub models_hash: &'a str,
    pub ngspice_version: &'a str,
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
    field("ngspice", inputs.ngspice_version.as_bytes());
    hasher.finalize().iter().map(|b| format!("{b:02x}")).collect()
}

impl Cache {
    pub fn new(dir: &Path) -> Result<Cache> {
        fs::create_dir_all(dir)?;
        Ok(Cache { dir: dir.to_path_buf() })
    }

    fn entry(&self, key: &str) -> PathBuf {
        self.dir.join(key)
    }

    pub fn get(&self, key: &str) -> Result<Option<SpiceOutput>> {
        let path = self.entry(key).join("result.txt");
        if !path.exists() {
            return Ok(None);
        }
        let text = fs::read_to_string(&path)?;
        read_entry(&text).map(Some).map_err(|e| Error(format!("{}: {e}", path.display())))
    }

    /// Write the entry into a temporary folder and rename it into place, so that an interrupted
    /// run leaves no partial entry under the key.
    pub fn put(&self, key: &str, output: &SpiceOutput) -> Result<()> {
        let final_dir = self.entry(key);
        if final_dir.exists() {
            return Ok(());
        }
        let temporary = self.dir.join(format!(".tmp-{key}-{}", std::process::id()));
        if temporary.exists() {
            fs::remove_dir_all(&temporary)?;
        }
        fs::create_dir_all(&temporary)?;
        fs::write(temporary.join("result.txt"), write_entry(output))?;
        match fs::rename(&temporary, &final_dir) {
            Ok(()) => Ok(()),
            Err(_) if final_dir.exists() => {
                fs::remove_dir_all(&temporary)?;
                Ok(())
            }
            Err(e) => Err(e.into()),
        }
    }
}

fn write_entry(output: &SpiceOutput) -> String {
    let mut text = String::from("occn-cache 1\n");
    for (name, value) in &output.values {
        text.push_str(&format!("value {name} {value:e}\n"));
    }
    for name in &output.not_reached {
        text.push_str(&format!("not_reached {name}\n"));
    }
    if let Some(seconds) = output.analysis_seconds {
        text.push_str(&format!("analysis_seconds {seconds:e}\n"));
    }
    text.push_str("end\n");
    text
}

fn read_entry(text: &str) -> Result<SpiceOutput> {
    let mut lines = text.lines();
    if lines.next() != Some("occn-cache 1") {
        fail!("not a cache entry");
    }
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
            ["analysis_seconds", value] => {
                analysis_seconds = Some(value.parse().map_err(|_| Error(format!("bad line {line}")))?);
            }
            ["end"] => ended = true,
            _ => fail!("unreadable line {line}"),
        }
    }
    if !ended {
        fail!("entry has no end line");
    }
    Ok(SpiceOutput { values, not_reached, analysis_seconds })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> SpiceOutput {
        let mut values = BTreeMap::new();
        values.insert("d_rise".to_string(), 3.904001e-10);
        values.insert("q_clk".to_string(), -4.48955e-15);
        let mut not_reached = BTreeSet::new();
        not_reached.insert("x_first".to_string());
        SpiceOutput { values, not_reached, analysis_seconds: Some(1.2) }
    }

    #[test]
    fn entry_round_trips() {
        eprintln!("cache: an entry reads back equal");
        let dir = tempfile::tempdir().unwrap();
        let cache = Cache::new(dir.path()).unwrap();
        assert!(cache.get("k").unwrap().is_none());
        cache.put("k", &sample()).unwrap();
        assert_eq!(cache.get("k").unwrap().unwrap(), sample());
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
    }

    #[test]
    fn key_follows_every_input() {
        eprintln!("cache: the key changes with the deck, an included file, .spiceinit, models and ngspice");
        let inputs = KeyInputs { spiceinit: b"a", models_hash: "m", ngspice_version: "ngspice-45" };
        let files = vec![("cell.sp".to_string(), "x".to_string())];
        let base = key("deck", &files, &inputs);
        assert_ne!(base, key("deck2", &files, &inputs));
        assert_ne!(base, key("deck", &[("cell.sp".to_string(), "y".to_string())], &inputs));
        assert_ne!(base, key("deck", &files, &KeyInputs { spiceinit: b"b", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { models_hash: "n", ..inputs }));
        assert_ne!(base, key("deck", &files, &KeyInputs { ngspice_version: "ngspice-44", ..inputs }));
        assert_eq!(base, key("deck", &files, &inputs));
    }
}
