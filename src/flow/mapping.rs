//! Mapping of the adder and parity design

use crate::artefacts::pending::{pending_keys, read_pending};
use crate::artefacts::{liberty_folder, mapping_folder};
use crate::cells::Instance;
use crate::kit::Flavour;
use crate::spice::deck::render;
use anyhow::{bail, ensure, Context, Result};
use sha2::{Digest, Sha256};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// Cells that every mapped flavour must hold: ABC needs an inverter and a two-input gate.
pub const REQUIRED_CELLS: [&str; 3] = ["INVx1", "NAND2xp33", "NOR2xp33"];

pub const SUMMARY_HEADER: &str = "kind,flavour,cells,result";

/// Top module of the design in `tests/cases/mapping`.
pub const TOP: &str = "adder_parity";

/// The line that `sat -prove-asserts` prints when the miter's assertion holds.
const PROOF_PASSED: &str = "SAT proof finished - no model found: SUCCESS!";

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Model,
    Direct,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Model => "model",
            Kind::Direct => "direct",
        }
    }
}

/// Pending key of one library kind and flavour in one cell set. The set is part of the key,
/// because a library that a set leaves short (the CI direct sample) can map in another.
pub fn pending_key(set: &str, kind: Kind, flavour: Flavour) -> String {
    format!("project:mapping:{set}:{}_{}", kind.name(), flavour.name())
}

/// Library kinds and flavours into which the selection writes at least one cell.
pub fn targets(instances: &[Instance]) -> Vec<(Kind, Flavour)> {
    let mut chosen = BTreeSet::new();
    for instance in instances {
        if instance.model {
            chosen.insert((Kind::Model, instance.flavour));
        }
        if instance.direct {
            chosen.insert((Kind::Direct, instance.flavour));
        }
    }
    chosen.into_iter().collect()
}

/// Cells of one flavour among the names of written files (`CELL.lib`), sorted.
pub fn flavour_cells(file_names: &[String], flavour: Flavour) -> Vec<String> {
    let mut cells: Vec<String> = file_names
        .iter()
        .filter_map(|name| name.strip_suffix(".lib"))
        .filter(|cell| cell.ends_with(&flavour.suffix()))
        .map(String::from)
        .collect();
    cells.sort();
    cells.dedup();
    cells
}

/// Required cells of the flavour that none of `cells` is.
pub fn missing_cells(cells: &[String], flavour: Flavour) -> Vec<String> {
    REQUIRED_CELLS
        .iter()
        .map(|base| flavour.cell_name(base))
        .filter(|name| !cells.contains(name))
        .collect()
}

/// Every breach of the pending rule: a flavour that misses a required cell needs its pending row,
/// and a flavour that maps must have none.
pub fn pending_misses(set: &str, missing: &[(Kind, Flavour, Vec<String>)], pending: &[String]) -> Vec<String> {
    let mut misses = Vec::new();
    for (kind, flavour, cells) in missing {
        let key = pending_key(set, *kind, *flavour);
        let listed = pending.contains(&key);
        if !cells.is_empty() && !listed {
            misses.push(format!(
                "{} {}: the written files lack {} and signoff/pending has no row {key}",
                kind.name(),
                flavour.name(),
                cells.join(", ")
            ));
        }
        if cells.is_empty() && listed {
            misses.push(format!(
                "{} {}: the flavour maps now, so its row {key} must leave signoff/pending",
                kind.name(),
                flavour.name()
            ));
        }
    }
    misses
}

/// A group at the top two levels of a Liberty file, with its byte span.
#[derive(Clone, Debug)]
struct Group {
    depth: usize,
    kind: String,
    name: String,
    start: usize,
    end: usize,
}

fn line_of(text: &str, position: usize) -> usize {
    text[..position].matches('\n').count() + 1
}

fn group_header(header: &str) -> Option<(String, String)> {
    let open = header.find('(')?;
    let close = header.rfind(')')?;
    let kind = header[..open].trim();
    if close < open || kind.is_empty() || !kind.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    let name = header[open + 1..close].trim().trim_matches('"').to_string();
    Some((kind.to_string(), name))
}

/// Groups of the library level and of the level inside it, skipping comments and strings.
fn liberty_groups(text: &str) -> Result<Vec<Group>> {
    let bytes = text.as_bytes();
    let mut found = Vec::new();
    let mut open: Vec<(usize, usize)> = Vec::new();
    let mut statement: Option<usize> = None;
    let mut index = 0;
    while index < bytes.len() {
        match bytes[index] {
            b'/' if bytes.get(index + 1) == Some(&b'*') => {
                let length = text[index + 2..]
                    .find("*/")
                    .with_context(|| format!("comment opened on line {} is not closed", line_of(text, index)))?;
                index += length + 4;
                continue;
            }
            b'"' => {
                statement.get_or_insert(index);
                let mut cursor = index + 1;
                loop {
                    match bytes.get(cursor) {
                        None => bail!("string opened on line {} is not closed", line_of(text, index)),
                        Some(b'\\') => cursor += 2,
                        Some(b'"') => break,
                        Some(_) => cursor += 1,
                    }
                }
                index = cursor + 1;
                continue;
            }
            b'{' => {
                open.push((statement.unwrap_or(index), index));
                statement = None;
            }
            b'}' => {
                let (start, brace) = open
                    .pop()
                    .with_context(|| format!("line {}: '}}' closes no group", line_of(text, index)))?;
                if open.len() <= 1 {
                    let (kind, name) = group_header(&text[start..brace]).with_context(|| {
                        format!(
                            "line {}: group header '{}' is garbled",
                            line_of(text, start),
                            text[start..brace].trim()
                        )
                    })?;
                    found.push(Group {
                        depth: open.len(),
                        kind,
                        name,
                        start,
                        end: index + 1,
                    });
                }
                statement = None;
            }
            b';' => statement = None,
            byte if byte.is_ascii_whitespace() || byte == b'\\' => {}
            _ => {
                statement.get_or_insert(index);
            }
        }
        index += 1;
    }
    if let Some((start, _)) = open.last() {
        bail!("group opened on line {} is not closed", line_of(text, *start));
    }
    Ok(found)
}

/// One written Liberty file with the spans of its library group and of the groups inside it.
struct LibertyText<'a> {
    label: &'a str,
    text: &'a str,
    library: Group,
    inner: Vec<Group>,
}

impl<'a> LibertyText<'a> {
    fn parse(label: &'a str, text: &'a str) -> Result<LibertyText<'a>> {
        let groups = liberty_groups(text).with_context(|| format!("{label} is not readable Liberty"))?;
        let libraries: Vec<&Group> = groups.iter().filter(|g| g.depth == 0).collect();
        ensure!(
            libraries.len() == 1 && libraries[0].kind == "library",
            "{label} is not readable Liberty: it must hold exactly one library group"
        );
        let library = libraries[0].clone();
        let inner: Vec<Group> = groups.into_iter().filter(|g| g.depth == 1).collect();
        ensure!(inner.iter().any(|g| g.kind == "cell"), "{label} holds no cell group");
        Ok(LibertyText {
            label,
            text,
            library,
            inner,
        })
    }

    fn cells(&self) -> impl Iterator<Item = &Group> {
        self.inner.iter().filter(|g| g.kind == "cell")
    }
}

/// Cells of several Liberty files in one library, under the header of the first file.
/// Returns the merged text and its cell names.
pub fn merge_liberty(sources: &[(String, String)]) -> Result<(String, Vec<String>)> {
    let parsed: Vec<LibertyText> = sources
        .iter()
        .map(|(label, text)| LibertyText::parse(label, text))
        .collect::<Result<_>>()?;
    let first = parsed.first().context("no Liberty file to merge")?;

    // check cell names
    let mut names: Vec<String> = Vec::new();
    for file in &parsed {
        for cell in file.cells() {
            ensure!(
                !names.contains(&cell.name),
                "cell {} is defined twice, again in {}",
                cell.name,
                file.label
            );
            names.push(cell.name.clone());
        }
    }

    // Keep the first definition of a template that several files share, because every table of a
    // written file carries its own index and the template only names the variables.
    let mut present: BTreeSet<(String, String)> = first
        .inner
        .iter()
        .filter(|g| g.kind != "cell")
        .map(|g| (g.kind.clone(), g.name.clone()))
        .collect();
    let mut added = String::new();
    for file in &parsed[1..] {
        for group in file.inner.iter().filter(|g| g.kind != "cell") {
            if present.insert((group.kind.clone(), group.name.clone())) {
                added.push_str(&file.text[group.start..group.end]);
                added.push_str("\n  ");
            }
        }
    }

    // write the first file's header and cells, then the other cells
    let first_cell = first
        .cells()
        .next()
        .map(|g| g.start)
        .context("first file holds no cell")?;
    let mut merged = String::new();
    merged.push_str(&first.text[..first_cell]);
    merged.push_str(&added);
    merged.push_str(first.text[first_cell..first.library.end - 1].trim_end());
    merged.push('\n');
    for file in &parsed[1..] {
        for cell in file.cells() {
            merged.push_str("  ");
            merged.push_str(&file.text[cell.start..cell.end]);
            merged.push('\n');
        }
    }
    merged.push_str("}\n");
    Ok((merged, names))
}

/// Cell types of a netlist that Yosys wrote with `-noattr -noexpr`, with the number of instances of each.
pub fn netlist_cells(verilog: &str) -> BTreeMap<String, usize> {
    const KEYWORDS: [&str; 8] = [
        "module",
        "endmodule",
        "input",
        "output",
        "inout",
        "wire",
        "reg",
        "assign",
    ];
    let mut counts = BTreeMap::new();
    for line in verilog.lines() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        if tokens.len() == 3 && tokens[2] == "(" && !KEYWORDS.contains(&tokens[0]) {
            *counts
                .entry(tokens[0].trim_start_matches('\\').to_string())
                .or_insert(0) += 1;
        }
    }
    counts
}

/// Cells of a netlist that are not among the written cells.
pub fn foreign_cells(used: &BTreeMap<String, usize>, written: &[String]) -> Vec<String> {
    used.keys().filter(|cell| !written.contains(cell)).cloned().collect()
}

/// The design, its top module and the Yosys script templates.
pub struct Design {
    pub verilog: PathBuf,
    pub top: String,
    pub map_script: String,
    pub prove_script: String,
}

impl Design {
    /// The design and scripts of a folder (`tests/cases/mapping` in the project).
    pub fn read(folder: &Path) -> Result<Design> {
        let read = |name: &str| {
            let path = folder.join(name);
            std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
        };
        let verilog = folder.join("adder_parity.v");
        ensure!(verilog.is_file(), "design {} is missing", verilog.display());
        Ok(Design {
            verilog,
            top: TOP.to_string(),
            map_script: read("map.ys")?,
            prove_script: read("prove.ys")?,
        })
    }

    pub fn project(root: &Path) -> Result<Design> {
        Design::read(&root.join("tests/cases/mapping"))
    }
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).with_context(|| format!("resolving {}", path.display()))
}

/// Run one Yosys script. A failed run returns Yosys's error lines.
pub fn yosys(script: &Path, log: &Path) -> Result<String> {
    // ABC hangs when TERM is unset or dumb and when TMPDIR is a long path, so both are set here.
    let term = match std::env::var("TERM") {
        Ok(value) if !value.is_empty() && value != "dumb" => value,
        _ => "xterm".to_string(),
    };
    let output = Command::new("yosys")
        .arg("-q")
        .arg("-l")
        .arg(log)
        .arg("-s")
        .arg(script)
        .env("TMPDIR", "/tmp")
        .env("TERM", term)
        .stdin(Stdio::null())
        .output()
        .context("starting yosys (it must be on PATH)")?;
    let read = std::fs::read_to_string(log);
    if !output.status.success() {
        // A run that stopped early may leave no log, so its messages come from stderr alone.
        let text = read.as_deref().unwrap_or("");
        let stderr = String::from_utf8_lossy(&output.stderr);
        // Take ABC's own complaints too, because Yosys only says that the ABC script failed.
        let mut errors: Vec<&str> = Vec::new();
        let log_errors = text
            .lines()
            .filter(|l| l.contains("ERROR") || l.starts_with("ABC: Error"));
        let stderr_lines = stderr.lines().filter(|l| !l.starts_with("Warning"));
        for line in log_errors.chain(stderr_lines).map(str::trim).filter(|l| !l.is_empty()) {
            if !errors.contains(&line) {
                errors.push(line);
            }
        }
        bail!("yosys {} ({}): {}", script.display(), output.status, errors.join(" | "));
    }
    read.with_context(|| format!("reading the yosys log {}", log.display()))
}

/// Map the design onto one Liberty file and write the netlist. Returns its cells with their counts.
pub fn map(design: &Design, liberty: &Path, folder: &Path, stem: &str) -> Result<(PathBuf, BTreeMap<String, usize>)> {
    let netlist = folder.join(format!("{stem}.v"));
    let mut values = BTreeMap::new();
    values.insert("DESIGN", absolute(&design.verilog)?.display().to_string());
    values.insert("TOP", design.top.clone());
    values.insert("LIBERTY", absolute(liberty)?.display().to_string());
    values.insert("NETLIST", absolute(&netlist)?.display().to_string());
    let script = folder.join(format!("{stem}.map.ys"));
    std::fs::write(&script, render(&design.map_script, &values)?)
        .with_context(|| format!("writing {}", script.display()))?;
    yosys(&script, &folder.join(format!("{stem}.map.log")))?;
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("reading {}", netlist.display()))?;
    let cells = netlist_cells(&text);
    ensure!(!cells.is_empty(), "mapped netlist {} holds no cell", netlist.display());
    Ok((netlist, cells))
}

/// Prove a mapped netlist equal to the source design, with the cell functions of one Liberty file.
/// A failed or undecided proof is an error.
pub fn prove(design: &Design, liberty: &Path, netlist: &Path, folder: &Path, stem: &str) -> Result<()> {
    let mut values = BTreeMap::new();
    values.insert("DESIGN", absolute(&design.verilog)?.display().to_string());
    values.insert("TOP", design.top.clone());
    values.insert("LIBERTY", absolute(liberty)?.display().to_string());
    values.insert("NETLIST", absolute(netlist)?.display().to_string());
    let script = folder.join(format!("{stem}.prove.ys"));
    std::fs::write(&script, render(&design.prove_script, &values)?)
        .with_context(|| format!("writing {}", script.display()))?;
    let log = yosys(&script, &folder.join(format!("{stem}.prove.log")))?;
    let passed = log.lines().filter(|l| l.trim() == PROOF_PASSED).count();
    ensure!(
        passed == 1,
        "the equivalence proof of {} was not decided: no '{PROOF_PASSED}' in its log",
        netlist.display()
    );
    Ok(())
}

/// Cell names and texts of the written files of one kind and flavour, each file checked to hold its own cell.
pub fn written_files(folder: &Path, flavour: Flavour) -> Result<Vec<(String, String)>> {
    let mut names = Vec::new();
    if folder.is_dir() {
        for entry in std::fs::read_dir(folder).with_context(|| format!("listing {}", folder.display()))? {
            names.push(entry?.file_name().to_string_lossy().into_owned());
        }
    }
    let mut files = Vec::new();
    for cell in flavour_cells(&names, flavour) {
        let path = folder.join(format!("{cell}.lib"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        files.push((cell, text));
    }
    Ok(files)
}

/// Remove the files of an earlier run of one kind and flavour.
fn clear_outputs(folder: &Path, stem: &str) -> Result<()> {
    let outputs = [".v", ".map.ys", ".map.log", ".prove.ys", ".prove.log"].map(|suffix| format!("{stem}{suffix}"));
    for entry in std::fs::read_dir(folder).with_context(|| format!("listing {}", folder.display()))? {
        let name = entry?.file_name().to_string_lossy().into_owned();
        let merged = name.starts_with(&format!("{stem}-")) && name.ends_with(".lib");
        if merged || outputs.contains(&name) {
            std::fs::remove_file(folder.join(&name)).with_context(|| format!("removing {name}"))?;
        }
    }
    Ok(())
}

/// Merge the written files, map, check the cells and prove. Returns the cells used with their counts.
pub fn map_and_prove(
    design: &Design,
    files: &[(String, String)],
    folder: &Path,
    stem: &str,
) -> Result<BTreeMap<String, usize>> {
    let labelled: Vec<(String, String)> = files
        .iter()
        .map(|(cell, text)| (format!("{cell}.lib"), text.clone()))
        .collect();
    let (merged, cells) = merge_liberty(&labelled)?;
    for (cell, _) in files {
        ensure!(cells.contains(cell), "{cell}.lib holds no cell {cell}");
    }

    // Name the merged file by its content, because Yosys caches the converted library by path and time.
    clear_outputs(folder, stem)?;
    let digest = Sha256::digest(merged.as_bytes());
    let hash: String = digest.iter().take(8).map(|b| format!("{b:02x}")).collect();
    let liberty = folder.join(format!("{stem}-{hash}.lib"));
    std::fs::write(&liberty, &merged).with_context(|| format!("writing {}", liberty.display()))?;

    let (netlist, used) = map(design, &liberty, folder, stem)?;
    let foreign = foreign_cells(&used, &cells);
    ensure!(
        foreign.is_empty(),
        "mapped netlist {} uses cells of no written file: {}",
        netlist.display(),
        foreign.join(", ")
    );
    prove(design, &liberty, &netlist, folder, stem)?;
    Ok(used)
}

/// What one kind and flavour came to.
#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Proved(BTreeMap<String, usize>),
    Missing(Vec<String>),
    Failed(String),
}

pub fn summary_line(kind: Kind, flavour: Flavour, outcome: &Outcome) -> String {
    let (cells, result) = match outcome {
        Outcome::Proved(used) => {
            let list: Vec<String> = used.iter().map(|(cell, count)| format!("{cell}={count}")).collect();
            (list.join(";"), "proved".to_string())
        }
        Outcome::Missing(cells) => (String::new(), format!("missing {}", cells.join(";"))),
        Outcome::Failed(_) => (String::new(), "failed".to_string()),
    };
    format!("{},{},{cells},{result}", kind.name(), flavour.name())
}

/// Map and prove every target whose written files hold the required cells, write the summary,
/// and fail on a failed run or a breach of the pending rule.
pub fn run_targets(
    root: &Path,
    build: &Path,
    set: &str,
    targets: &[(Kind, Flavour)],
    pending: &[String],
) -> Result<Vec<(Kind, Flavour, Outcome)>> {
    let design = Design::project(root)?;
    let folder = mapping_folder(build);
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let mut outcomes = Vec::new();
    for &(kind, flavour) in targets {
        let stem = format!("{}-{}", kind.name(), flavour.name());
        clear_outputs(&folder, &stem)?;
        let files = written_files(&liberty_folder(build, kind.name(), "tt"), flavour)?;
        let names: Vec<String> = files.iter().map(|(cell, _)| cell.clone()).collect();
        let missing = missing_cells(&names, flavour);
        let outcome = if !missing.is_empty() {
            eprintln!(
                "map: {} {} not mapped, the written files lack {}",
                kind.name(),
                flavour.name(),
                missing.join(", ")
            );
            Outcome::Missing(missing)
        } else {
            eprintln!(
                "map: {} {} on {} written cells",
                kind.name(),
                flavour.name(),
                files.len()
            );
            match map_and_prove(&design, &files, &folder, &stem) {
                Ok(used) => {
                    let list: Vec<String> = used.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
                    eprintln!(
                        "map: {} {} proved equal to the source with {}",
                        kind.name(),
                        flavour.name(),
                        list.join(", ")
                    );
                    Outcome::Proved(used)
                }
                Err(error) => {
                    eprintln!("map: {} {} failed", kind.name(), flavour.name());
                    Outcome::Failed(format!("{error:#}"))
                }
            }
        };
        outcomes.push((kind, flavour, outcome));
    }

    // write the summary
    let mut summary = format!("{SUMMARY_HEADER}\n");
    for (kind, flavour, outcome) in &outcomes {
        summary.push_str(&summary_line(*kind, *flavour, outcome));
        summary.push('\n');
    }
    let summary_path = folder.join("summary.csv");
    std::fs::write(&summary_path, summary).with_context(|| format!("writing {}", summary_path.display()))?;

    // gather the failures
    let mut failures: Vec<String> = outcomes
        .iter()
        .filter_map(|(kind, flavour, outcome)| match outcome {
            Outcome::Failed(message) => Some(format!("{} {}: {message}", kind.name(), flavour.name())),
            _ => None,
        })
        .collect();
    let missing: Vec<(Kind, Flavour, Vec<String>)> = outcomes
        .iter()
        .map(|(kind, flavour, outcome)| {
            let cells = match outcome {
                Outcome::Missing(cells) => cells.clone(),
                _ => Vec::new(),
            };
            (*kind, *flavour, cells)
        })
        .collect();
    failures.extend(pending_misses(set, &missing, pending));
    if !failures.is_empty() {
        bail!("mapping failed:\n  {}", failures.join("\n  "));
    }
    Ok(outcomes)
}

/// Map every library that the selection writes. `set` names the cell set of the selection, or
/// `cells` for a list of cell names, and scopes the pending rows.
pub fn run(root: &Path, build: &Path, set: &str, instances: &[Instance]) -> Result<()> {
    let pending = pending_keys(&read_pending(root)?);
    let chosen = targets(instances);
    ensure!(!chosen.is_empty(), "the selection writes no library to map");
    let outcomes = run_targets(root, build, set, &chosen, &pending)?;
    let proved = outcomes
        .iter()
        .filter(|(_, _, o)| matches!(o, Outcome::Proved(_)))
        .count();
    eprintln!(
        "map: {proved} of {} libraries mapped and proved, the rest listed in signoff/pending; wrote build/mapping/summary.csv",
        outcomes.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn three_cell_rule() {
        eprintln!("mapping: a flavour with INVx1, NAND2xp33 and NOR2xp33 is complete");
        let all = names(&[
            "INVx1_ASAP7_75t_R.lib",
            "NAND2xp33_ASAP7_75t_R.lib",
            "NOR2xp33_ASAP7_75t_R.lib",
            "NAND3xp33_ASAP7_75t_R.lib",
        ]);
        assert!(missing_cells(&flavour_cells(&all, Flavour::R), Flavour::R).is_empty());

        eprintln!("mapping: each required cell left out in turn is named as missing");
        for base in REQUIRED_CELLS {
            let cell = Flavour::R.cell_name(base);
            let without: Vec<String> = all.iter().filter(|n| **n != format!("{cell}.lib")).cloned().collect();
            assert_eq!(
                missing_cells(&flavour_cells(&without, Flavour::R), Flavour::R),
                vec![cell]
            );
        }

        eprintln!("mapping: the L suffix does not take SL files, and other flavours or files do not count");
        let others = names(&[
            "INVx1_ASAP7_75t_SL.lib",
            "NAND2xp33_ASAP7_75t_SL.lib",
            "NOR2xp33_ASAP7_75t_SL.lib",
            "INVx1_ASAP7_75t_R.lib",
            "NAND2xp33_ASAP7_75t_L.lib.bak",
            "NOR2xp33_ASAP7_75t_L.json",
        ]);
        assert_eq!(flavour_cells(&others, Flavour::L), Vec::<String>::new());
        assert_eq!(missing_cells(&flavour_cells(&others, Flavour::L), Flavour::L).len(), 3);
        assert!(missing_cells(&flavour_cells(&others, Flavour::SL), Flavour::SL).is_empty());
    }

    #[test]
    fn pending_rule_both_ways() {
        eprintln!("mapping: a miss without its pending row fails, with it passes");
        let miss = vec![(Kind::Model, Flavour::L, vec!["NOR2xp33_ASAP7_75t_L".to_string()])];
        let failures = pending_misses("ci", &miss, &[]);
        assert_eq!(failures.len(), 1);
        assert!(
            failures[0].contains("project:mapping:ci:model_L") && failures[0].contains("NOR2xp33"),
            "{}",
            failures[0]
        );
        assert!(pending_misses("ci", &miss, &["project:mapping:ci:model_L".to_string()]).is_empty());

        eprintln!("mapping: the row of another kind or flavour does not stand for it");
        assert_eq!(
            pending_misses("ci", &miss, &["project:mapping:ci:direct_L".to_string()]).len(),
            1
        );
        assert_eq!(
            pending_misses("ci", &miss, &["project:mapping:ci:model_SL".to_string()]).len(),
            1
        );

        eprintln!("mapping: the row of another set does not stand for it");
        assert_eq!(pending_misses("all", &miss, &["project:mapping:ci:model_L".to_string()]).len(), 1);

        eprintln!("mapping: a pending row for a flavour that maps fails");
        let maps = vec![(Kind::Direct, Flavour::R, Vec::new())];
        assert!(pending_misses("ci", &maps, &[]).is_empty());
        let stale = pending_misses("ci", &maps, &["project:mapping:ci:direct_R".to_string()]);
        assert_eq!(stale.len(), 1);
        assert!(stale[0].contains("must leave"), "{}", stale[0]);
    }

    fn library(name: &str, templates: &str, cells: &[&str]) -> String {
        let mut text = format!("/* {name} */\nlibrary ({name}) {{\n  time_unit : \"1ps\";\n{templates}");
        for cell in cells {
            text.push_str(&format!(
                "  cell ({cell}) {{\n    area : 1;\n    pin (Y) {{\n      function : \"!A\";\n      timing () {{ related_pin : \"A\"; }}\n    }}\n  }}\n"
            ));
        }
        text.push_str("}\n");
        text
    }

    #[test]
    fn merge_keeps_first_header() {
        eprintln!("mapping: merged Liberty keeps the first header and every cell, and adds new templates");
        let first = library("one", "  lu_table_template (t1) { index_1 (\"1, 2\"); }\n", &["A1"]);
        let second = library(
            "two",
            "  lu_table_template (t1) { index_1 (\"5, 6\"); }\n  lu_table_template (t2) { }\n",
            &["B1", "C1"],
        );
        let (merged, cells) = merge_liberty(&[("one.lib".into(), first), ("two.lib".into(), second)]).unwrap();
        assert_eq!(cells, names(&["A1", "B1", "C1"]));
        assert!(merged.starts_with("/* one */\nlibrary (one)"), "{merged}");
        assert!(
            !merged.contains("library (two)") && !merged.contains("\"5, 6\""),
            "{merged}"
        );
        assert_eq!(merged.matches("lu_table_template (t2)").count(), 1);
        let groups = liberty_groups(&merged).unwrap();
        assert_eq!(groups.iter().filter(|g| g.depth == 0).count(), 1);
        assert_eq!(groups.iter().filter(|g| g.depth == 1 && g.kind == "cell").count(), 3);
        let template = merged.find("(t2)").unwrap();
        assert!(
            template < merged.find("cell (A1)").unwrap(),
            "templates must come before the cells"
        );
    }

    #[test]
    fn garbled_liberty_fails() {
        eprintln!("mapping: unbalanced braces, an open comment or string, no library and a twice-defined cell fail");
        let good = library("one", "", &["A1"]);
        let cases = [
            (good.trim_end().trim_end_matches('}').to_string(), "not closed"),
            (format!("{good}}}\n"), "closes no group"),
            (good.replace("/* one */", "/* one"), "comment"),
            (good.replace("\"!A\"", "\"!A"), "string"),
            ("cell (A1) { area : 1; }\n".to_string(), "library group"),
            (library("one", "", &[]), "no cell"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", merge_liberty(&[("bad.lib".into(), text)]).unwrap_err());
            assert!(error.contains("bad.lib") && error.contains(expected), "{error}");
        }
        let twice = merge_liberty(&[("a.lib".into(), good.clone()), ("b.lib".into(), good)]).unwrap_err();
        assert!(format!("{twice:#}").contains("defined twice"), "{twice:#}");
        assert!(merge_liberty(&[]).is_err());
    }

    #[test]
    fn netlist_cells_counted() {
        eprintln!("mapping: instances of a written netlist are counted by type, declarations are not");
        let text = "module top(a, y);\n  input a;\n  wire a;\n  output y;\n  wire _1_;\n  INVx1_ASAP7_75t_R _2_ (\n    .A(a),\n    .Y(_1_)\n  );\n  INVx1_ASAP7_75t_R _3_ (\n    .A(_1_),\n    .Y(y)\n  );\n  \\$_AND_  _4_ (\n    .A(a),\n    .B(a),\n    .Y(_1_)\n  );\n  assign y = _1_;\nendmodule\n";
        let counts = netlist_cells(text);
        assert_eq!(counts.get("INVx1_ASAP7_75t_R"), Some(&2));
        assert_eq!(counts.get("$_AND_"), Some(&1));
        assert_eq!(counts.len(), 2);
    }

    #[test]
    fn foreign_cells_named() {
        eprintln!("mapping: a cell of no written file and a generic Yosys cell are named, written cells are not");
        let written = names(&["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"]);
        let mut used = BTreeMap::new();
        used.insert("INVx1_ASAP7_75t_R".to_string(), 3);
        assert!(foreign_cells(&used, &written).is_empty());
        used.insert("BUFx2_ASAP7_75t_R".to_string(), 1);
        used.insert("$_AND_".to_string(), 1);
        assert_eq!(foreign_cells(&used, &written), names(&["$_AND_", "BUFx2_ASAP7_75t_R"]));
    }

    #[test]
    fn summary_lines() {
        eprintln!("mapping: summary lines list the cells with counts, or the missing cells");
        let mut used = BTreeMap::new();
        used.insert("INVx1_ASAP7_75t_R".to_string(), 22);
        used.insert("NOR2xp33_ASAP7_75t_R".to_string(), 39);
        assert_eq!(
            summary_line(Kind::Model, Flavour::R, &Outcome::Proved(used)),
            "model,R,INVx1_ASAP7_75t_R=22;NOR2xp33_ASAP7_75t_R=39,proved"
        );
        assert_eq!(
            summary_line(
                Kind::Direct,
                Flavour::SL,
                &Outcome::Missing(names(&["NAND2xp33_ASAP7_75t_SL"]))
            ),
            "direct,SL,,missing NAND2xp33_ASAP7_75t_SL"
        );
        assert_eq!(
            summary_line(Kind::Model, Flavour::L, &Outcome::Failed("x".into())),
            "model,L,,failed"
        );
    }
}
