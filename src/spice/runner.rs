//! ngspice batch jobs

use super::cache::{digest, Cache, Points};
use super::parse::parse_output;
use crate::kit::{Corner, Kit};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Simulator options that every deck carries; they enter the cache key.
pub const OPTIONS: &str = ".options reltol=1e-4 method=gear";

/// One batch session: a rendered deck with `points` RES lines.
pub struct Job {
    pub name: String,
    pub deck: String,
    pub cell_text: String,
    pub points: usize,
}

/// What a job gave for each point: its numbers, or the reason it failed.
pub type PointResults = Vec<Result<BTreeMap<String, f64>, String>>;

pub struct Simulator {
    pub kit: Kit,
    pub corner: Corner,
    pub version: String,
    model_digest: String,
    /// The build folder as it appears in rendered decks, left out of the cache key.
    build_text: String,
    runs: PathBuf,
    cache: Cache,
}

/// What the build folder's path becomes in the text that the cache key hashes.
const BUILD_TOKEN: &str = "<build>";

impl Simulator {
    pub fn new(kit: &Kit, corner: &Corner, build: &Path) -> Result<Simulator> {
        let version = ngspice_version()?;
        let model_path = kit.model_file(corner);
        let model_text = std::fs::read_to_string(&model_path)
            .with_context(|| format!("reading model file {}", model_path.display()))?;
        if !kit.osdi().is_file() {
            bail!("OSDI library {} not found", kit.osdi().display());
        }
        Ok(Simulator {
            kit: kit.clone(),
            corner: corner.clone(),
            version,
            model_digest: digest(&[&model_text]),
            build_text: build.display().to_string(),
            runs: build.join("runs"),
            cache: Cache::new(&build.join("cache"))?,
        })
    }

    pub fn model_path(&self) -> PathBuf {
        self.kit.model_file(&self.corner)
    }

    /// SHA-256 of the deck, the cell's own subcircuits, the model file, the options and the ngspice
    /// version. The checkout's build folder is taken out of the deck first, because a deck names
    /// its netlist copy by absolute path and the netlist text is hashed anyway; a cache copied to
    /// another checkout is then reused.
    pub fn key(&self, job: &Job) -> String {
        let deck = if self.build_text.is_empty() { job.deck.clone() } else { job.deck.replace(&self.build_text, BUILD_TOKEN) };
        digest(&[&deck, &job.cell_text, &self.model_digest, OPTIONS, &self.version])
    }

    /// Run one job in this rayon worker's own folder, or take it from the cache.
    pub fn run(&self, job: &Job) -> Result<PointResults> {
        let key = self.key(job);
        if let Some(points) = self.cache.get(&key)? {
            if points.len() == job.points {
                return Ok(points.into_iter().map(Ok).collect());
            }
        }

        let worker = rayon::current_thread_index().unwrap_or(0);
        let folder = self.runs.join(format!("worker-{worker}"));
        self.prepare(&folder)?;
        let file_name: String = job
            .name
            .chars()
            .map(|c| if c.is_ascii_alphanumeric() || c == '-' || c == '_' { c } else { '_' })
            .collect();
        let deck_path = folder.join(format!("{file_name}.sp"));
        std::fs::write(&deck_path, &job.deck)?;

        let output = Command::new("ngspice")
            .arg("-b")
            .arg(&deck_path)
            .current_dir(&folder)
            .output()
            .with_context(|| format!("starting ngspice on {}", deck_path.display()))?;
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        std::fs::write(deck_path.with_extension("log"), format!("{stdout}\n{stderr}"))?;
        if !output.status.success() {
            bail!(
                "ngspice exited with {} on {}: {}",
                output.status,
                deck_path.display(),
                last_errors(&format!("{stdout}\n{stderr}"))
            );
        }

        // The two streams are not interleaved in order, so a point's failure is read from its
        // own RES line (an empty field), and only errors that follow from such a failure may
        // stand in the error stream.
        let unexpected: Vec<&str> = stderr
            .lines()
            .chain(stdout.lines())
            .map(str::trim)
            .filter(|line| is_error_line(line) && !is_point_failure(line))
            .collect();
        if !unexpected.is_empty() {
            bail!("ngspice error on {}: {}", deck_path.display(), unexpected.join("; "));
        }
        let parsed = parse_output(&stdout, job.points)
            .with_context(|| format!("deck {}", deck_path.display()))?;

        // name ngspice's own messages beside a failed point, since they can't be tied to it
        let said: Vec<&str> = stderr.lines().map(str::trim).filter(|l| is_point_failure(l)).take(3).collect();
        let results: PointResults = parsed
            .segments
            .iter()
            .map(|segment| {
                segment.numbers().map_err(|e| {
                    format!("{e} (deck {}; ngspice printed: {})", deck_path.display(), said.join("; "))
                })
            })
            .collect();
        if results.iter().all(|r| r.is_ok()) {
            let points: Points = results.iter().map(|r| r.clone().unwrap()).collect();
            self.cache.put(&key, &points)?;
        }
        Ok(results)
    }

    fn prepare(&self, folder: &Path) -> Result<()> {
        std::fs::create_dir_all(folder)?;
        let init = folder.join(".spiceinit");
        let text = format!("set num_threads=1\nosdi {}\n", self.kit.osdi().display());
        if std::fs::read_to_string(&init).ok().as_deref() != Some(text.as_str()) {
            std::fs::write(&init, text)?;
        }
        Ok(())
    }
}

fn is_error_line(line: &str) -> bool {
    line.starts_with("Error") || line.starts_with("error") || line.contains("Error:") || line.starts_with("ERROR")
}

/// Errors that a failed measurement of one point prints; its RES line then has an empty field.
fn is_point_failure(line: &str) -> bool {
    (line.starts_with("Error: measure") && line.contains("out of interval"))
        || (line.starts_with("Error: &") && line.ends_with("no such variable."))
}

fn last_errors(text: &str) -> String {
    let errors: Vec<&str> = text.lines().filter(|l| l.contains("rror")).take(5).collect();
    if errors.is_empty() {
        "no error line printed".into()
    } else {
        errors.join("; ")
    }
}

/// First line of `ngspice -v`, which enters every cache key.
pub fn ngspice_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .output()
        .context("ngspice is not on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    let line = text
        .lines()
        .find(|l| l.contains("ngspice-"))
        .context("ngspice -v printed no version line")?;
    Ok(line.trim_matches(|c: char| c == '*' || c.is_whitespace()).to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Flavour;
    use crate::spice::deck::{read_template, render};

    /// The arc deck of INVx1 R rendered against a netlist copy in `build`, every other field a number.
    fn arc_job(root: &Path, kit: &Kit, build: &Path, edit: Option<(&str, &str)>) -> Job {
        let (netlist, mut cell_text) = crate::netlist::prepare(&kit.netlist(Flavour::R), "INVx1_ASAP7_75t_R", build).unwrap();
        if let Some((from, to)) = edit {
            cell_text = cell_text.replacen(from, to, 1);
        }
        let template = read_template(root, "arc.sp").unwrap();
        let names: Vec<String> = template.split("{{").skip(1).filter_map(|part| part.split("}}").next()).map(String::from).collect();
        let mut values = BTreeMap::new();
        for name in &names {
            values.insert(name.as_str(), "1".to_string());
        }
        values.insert("NETLIST", netlist.display().to_string());
        Job { name: "key".into(), deck: render(&template, &values).unwrap(), cell_text, points: 1 }
    }

    #[test]
    fn key_leaves_out_the_checkout() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
        let (first, second) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        let build_first = first.path().join("checkout-one/build");
        let build_second = second.path().join("another/checkout/build");
        let simulator = |build: &Path| Simulator::new(&kit, &Corner::tt(), build).unwrap_or_else(|error| panic!("{error:#}"));

        eprintln!("runner: one deck rendered in two checkouts names two netlist paths and gets one key");
        let (job_first, job_second) = (arc_job(root, &kit, &build_first, None), arc_job(root, &kit, &build_second, None));
        assert_ne!(job_first.deck, job_second.deck);
        assert!(job_first.deck.contains(&build_first.display().to_string()));
        assert_eq!(simulator(&build_first).key(&job_first), simulator(&build_second).key(&job_second));

        eprintln!("runner: one character changed in the cell's netlist text gives another key");
        let edited = arc_job(root, &kit, &build_second, Some(("nfin=3", "nfin=4")));
        assert_ne!(edited.cell_text, job_second.cell_text);
        assert_ne!(simulator(&build_second).key(&edited), simulator(&build_second).key(&job_second));

        eprintln!("runner: a change of the deck outside the path gives another key");
        let mut other = job_second;
        other.deck = other.deck.replacen(".temp", ".temp ", 1);
        assert_ne!(simulator(&build_second).key(&other), simulator(&build_first).key(&job_first));
    }
}
