//! Pending list of the sign-off

use anyhow::{Context, Result};
use std::path::Path;

/// Keys of the pending list (first field of each row that is not a comment).
pub fn pending_keys(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter_map(|l| l.split_whitespace().next().map(String::from))
        .collect()
}

/// Text of `signoff/pending`.
pub fn read_pending(root: &Path) -> Result<String> {
    let path = root.join("signoff/pending");
    std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
}
