//! LEF cell size reader

use std::path::Path;

use anyhow::{anyhow, Result};

/// `SIZE W BY H` of one macro, in µm
pub fn cell_size(lef_path: &Path, macro_name: &str) -> Result<(f64, f64)> {
    let text = std::fs::read_to_string(lef_path)
        .map_err(|error| anyhow!("cannot read LEF {}: {error}", lef_path.display()))?;
    macro_size(&text, macro_name)
        .map_err(|problem| anyhow!("macro {macro_name} in {}: {problem}", lef_path.display()))
}

fn macro_size(text: &str, macro_name: &str) -> Result<(f64, f64), String> {
    // Split into tokens with their line numbers, dropping comments
    let tokens: Vec<(usize, &str)> = text
        .lines()
        .enumerate()
        .flat_map(|(k, line)| {
            let code = line.split('#').next().unwrap_or("");
            code.split_whitespace().map(move |token| (k + 1, token))
        })
        .collect();

    // Find the macro
    let start = tokens
        .windows(2)
        .position(|pair| pair[0].1 == "MACRO" && pair[1].1 == macro_name)
        .ok_or("no such MACRO")?;

    // Read statements up to its END
    let mut k = start + 2;
    let mut size = None;
    while let Some(&(line, token)) = tokens.get(k) {
        match token {
            "END" if tokens.get(k + 1).map(|next| next.1) == Some(macro_name) => {
                return size.ok_or_else(|| format!("no SIZE before END at line {line}"));
            }
            "MACRO" => {
                return Err(format!(
                    "MACRO at line {line} opens before END {macro_name}"
                ))
            }
            "SIZE" if size.is_some() => return Err(format!("second SIZE at line {line}")),
            "SIZE" => {
                size = Some(size_statement(&tokens[k..], line)?);
                k += 5;
            }
            _ => k += 1,
        }
    }
    Err(format!("no END {macro_name} before the end of the file"))
}

fn size_statement(tokens: &[(usize, &str)], line: usize) -> Result<(f64, f64), String> {
    let words: Vec<&str> = tokens.iter().take(5).map(|token| token.1).collect();
    let garbled = || {
        format!(
            "SIZE at line {line} is not `SIZE W BY H ;` (found `{}`)",
            words.join(" ")
        )
    };
    let [_, width, "BY", height, ";"] = words.as_slice() else {
        return Err(garbled());
    };
    let dimension = |text: &str| {
        text.parse::<f64>()
            .ok()
            .filter(|value| value.is_finite() && *value > 0.0)
    };
    match (dimension(width), dimension(height)) {
        (Some(width), Some(height)) => Ok((width, height)),
        _ => Err(garbled()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn fixture() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/nokit_cells.lef")
    }

    fn size_error(text: &str) -> String {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("nokit_garbled.lef");
        std::fs::write(&path, text).unwrap();
        let message = cell_size(&path, "INVx1_nokit").unwrap_err().to_string();
        eprintln!("lef: rejected with `{message}`");
        assert!(
            message.contains("macro INVx1_nokit in") && message.contains("nokit_garbled.lef"),
            "{message}"
        );
        message
    }

    #[test]
    fn fixture_sizes() {
        eprintln!("lef: INVx11_nokit from the fixture");
        assert_eq!(
            cell_size(&fixture(), "INVx11_nokit").unwrap(),
            (0.648, 0.27)
        );

        eprintln!("lef: INVx1_nokit has no SIZE");
        let message = cell_size(&fixture(), "INVx1_nokit")
            .unwrap_err()
            .to_string();
        eprintln!("lef: rejected with `{message}`");
        assert!(
            message.contains("macro INVx1_nokit in") && message.contains("nokit_cells.lef"),
            "{message}"
        );
        assert!(
            message.contains("no SIZE before END at line 34"),
            "{message}"
        );

        eprintln!("lef: absent macro and absent file");
        let message = cell_size(&fixture(), "INVx2_nokit")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("macro INVx2_nokit in") && message.contains("no such MACRO"),
            "{message}"
        );
        let message = cell_size(&fixture().with_file_name("nokit_absent.lef"), "INVx1_nokit")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("cannot read LEF") && message.contains("nokit_absent.lef"),
            "{message}"
        );
    }

    #[test]
    fn garbled_sizes() {
        eprintln!("lef: garbled SIZE statements");
        let macro_with =
            |size: &str| format!("MACRO INVx1_nokit\n  CLASS CORE ;\n  {size}\nEND INVx1_nokit\n");
        assert!(size_error(&macro_with("SIZE 0.162 0.27 ;"))
            .contains("SIZE at line 3 is not `SIZE W BY H ;`"));
        assert!(size_error(&macro_with("SIZE 0.162 BY wide ;"))
            .contains("found `SIZE 0.162 BY wide ;`"));
        assert!(size_error(&macro_with("SIZE 0 BY 0.27 ;")).contains("is not `SIZE W BY H ;`"));
        assert!(
            size_error(&macro_with("SIZE 0.162 BY 0.27 ;\n  SIZE 0.216 BY 0.27 ;"))
                .contains("second SIZE at line 4")
        );
        assert!(size_error("MACRO INVx1_nokit\n  SIZE 0.162 BY 0.27 ;\n")
            .contains("no END INVx1_nokit"));
        assert!(
            size_error("MACRO INVx1_nokit\n  SIZE 0.162 BY 0.27 ;\nMACRO INVx2_nokit\n")
                .contains("MACRO at line 3 opens before END INVx1_nokit")
        );
    }

    #[test]
    fn shipped_inverter_size() {
        let flow_home = std::env::var_os("FLOW_HOME")
            .expect("FLOW_HOME is not set, so the shipped ASAP7 LEF cannot be found");
        let path =
            Path::new(&flow_home).join("platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef");
        eprintln!("lef: INVx1_ASAP7_75t_R from {}", path.display());
        let (width, height) = cell_size(&path, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!((width, height), (0.162, 0.27));
        assert!(
            (width * height - 0.04374).abs() < 1e-12,
            "area {}",
            width * height
        );
    }
}
