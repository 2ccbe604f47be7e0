//! Measurement cache

use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub type Points = Vec<BTreeMap<String, f64>>;

pub fn digest(parts: &[&str]) -> String {
    let mut hasher = Sha256::new();
    for part in parts {
        hasher.update((part.len() as u64).to_le_bytes());
        hasher.update(part.as_bytes());
    }
    hasher
        .finalize()
        .iter()
        .map(|byte| format!("{byte:02x}"))
        .collect()
}

pub struct Cache {
    folder: PathBuf,
}

impl Cache {
    pub fn new(folder: &Path) -> Result<Cache> {
        std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
        Ok(Cache {
            folder: folder.to_path_buf(),
        })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(format!("{key}.json"))
    }

    pub fn get(&self, key: &str) -> Result<Option<Points>> {
        let path = self.path(key);
        if !path.is_file() {
            return Ok(None);
        }
        let text = std::fs::read_to_string(&path)?;
        let points: Points = serde_json::from_str(&text)
            .with_context(|| format!("cache entry {} is unreadable; delete it", path.display()))?;
        Ok(Some(points))
    }

    /// Write through a temporary file and a rename, so a reader never sees half an entry.
    pub fn put(&self, key: &str, points: &Points) -> Result<()> {
        let path = self.path(key);
        let temporary = self.folder.join(format!(
            "{key}.{}.{:?}.tmp",
            std::process::id(),
            std::thread::current().id()
        ));
        std::fs::write(&temporary, serde_json::to_string(points)?)?;
        std::fs::rename(&temporary, &path)?;
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn round_trip_and_key_sensitivity() {
        eprintln!("cache: write, read back, and keys differ with any part");
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path()).unwrap();
        let key = digest(&["deck", "cell"]);
        assert_ne!(key, digest(&["deckcell", ""]));
        assert_ne!(key, digest(&["deck", "cell2"]));
        assert!(cache.get(&key).unwrap().is_none());
        let mut point = BTreeMap::new();
        point.insert("d1".to_string(), 1.5e-11);
        cache.put(&key, &vec![point.clone()]).unwrap();
        assert_eq!(cache.get(&key).unwrap().unwrap()[0], point);
    }

    #[test]
    fn garbled_entry_fails() {
        eprintln!("cache: a garbled entry is an error, not a miss");
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::new(folder.path()).unwrap();
        std::fs::write(folder.path().join("abc.json"), "{not json").unwrap();
        assert!(cache.get("abc").is_err());
    }
}
