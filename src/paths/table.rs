//! Path table

use crate::arc::logic;
use crate::cells::CellTable;
use crate::kit::Flavour;
use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub input_transition_ps: f64,
}

/// Copies of a one-input cell whose input hangs on a net and whose output is left open.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Loads {
    pub cell: String,
    pub count: usize,
}

/// One cell of a path: the pin that the path enters by, and the constants on its other inputs.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub cell: String,
    pub pin: String,
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
    #[serde(default)]
    pub extra_loads: Option<Loads>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathSpec {
    pub name: String,
    pub kind: String,
    /// Capacitor on port `out`, in fF.
    pub load_ff: f64,
    /// Cell inputs on port `out` beside the capacitor.
    #[serde(default)]
    pub end_loads: Option<Loads>,
    pub stages: Vec<Stage>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PathTable {
    pub settings: Settings,
    #[serde(rename = "path")]
    pub paths: Vec<PathSpec>,
}

/// Kinds of path, as the report groups them.
pub const KINDS: [&str; 4] = ["fanout", "mixed", "buffer", "sized"];

/// Base cell name and flavour of a full kit cell name (`INVx1_ASAP7_75t_SL`).
pub fn split_cell(name: &str) -> Result<(&str, Flavour)> {
    let (base, suffix) = name.rsplit_once("_ASAP7_75t_").with_context(|| format!("'{name}' is not a kit cell name"))?;
    Ok((base, Flavour::parse(suffix).with_context(|| format!("flavour of {name}"))?))
}

impl PathTable {
    pub fn read(path: &Path, cells: &CellTable) -> Result<PathTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        PathTable::parse(&text, cells).with_context(|| format!("in {}", path.display()))
    }

    /// Parse and check every path against the cell table: known cells and pins, a constant on
    /// every other input of a stage, one-input cells as loads, and names given once.
    pub fn parse(text: &str, cells: &CellTable) -> Result<PathTable> {
        let table: PathTable = toml::from_str(text)?;
        ensure!(
            table.settings.input_transition_ps.is_finite() && table.settings.input_transition_ps > 0.0,
            "input_transition_ps must be a positive number"
        );
        for (index, path) in table.paths.iter().enumerate() {
            let what = format!("path {}", path.name);
            ensure!(!path.name.is_empty() && path.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'), "{what}: a name must be letters, digits and _");
            ensure!(!table.paths[..index].iter().any(|p| p.name == path.name), "{what} is listed twice");
            ensure!(KINDS.contains(&path.kind.as_str()), "{what}: kind '{}' is none of {}", path.kind, KINDS.join(", "));
            ensure!(path.load_ff.is_finite() && path.load_ff >= 0.0, "{what}: load_ff {} is not a load", path.load_ff);
            ensure!(!path.stages.is_empty(), "{what} has no stage");
            for stage in &path.stages {
                let cell = table_cell(cells, &stage.cell).with_context(|| what.clone())?;
                ensure!(cell.inputs.contains(&stage.pin), "{what}: {} has no input {}", stage.cell, stage.pin);
                for input in cell.inputs.iter().filter(|i| **i != stage.pin) {
                    ensure!(stage.side.contains_key(input), "{what}: {} input {input} has no constant", stage.cell);
                }
                ensure!(stage.side.len() == cell.inputs.len() - 1 && !stage.side.contains_key(&stage.pin), "{what}: {} holds constants on pins it lacks or on its switching pin", stage.cell);
                let function = logic::parse(&cell.function)?;
                let states = logic::side_states(&function, &cell.inputs, &stage.pin)?;
                ensure!(
                    states.iter().any(|s| s.levels.iter().all(|(pin, level)| stage.side.get(pin) == Some(level))),
                    "{what}: the constants of {} do not let {} switch its output",
                    stage.cell,
                    stage.pin
                );
                if let Some(loads) = &stage.extra_loads {
                    one_input(cells, loads).with_context(|| what.clone())?;
                }
            }
            if let Some(loads) = &path.end_loads {
                one_input(cells, loads).with_context(|| what.clone())?;
            }
        }
        Ok(table)
    }
}

/// The cell table's entry of a full kit cell name.
pub fn table_cell<'a>(cells: &'a CellTable, name: &str) -> Result<&'a crate::cells::Cell> {
    let (base, flavour) = split_cell(name)?;
    let cell = cells.cells.iter().find(|c| c.name == base).with_context(|| format!("{name} is not in the cell table"))?;
    ensure!(cell.flavours()?.contains(&flavour), "{name}: the cell table has no flavour {}", flavour.name());
    Ok(cell)
}

fn one_input(cells: &CellTable, loads: &Loads) -> Result<()> {
    let cell = table_cell(cells, &loads.cell)?;
    if cell.inputs.len() != 1 {
        bail!("load cell {} has {} inputs, and a load takes a one-input cell", loads.cell, cell.inputs.len());
    }
    ensure!(loads.count >= 1, "a load list of {} holds no cell", loads.cell);
    Ok(())
}

impl PathSpec {
    /// Whether port `out` rises after a rising edge on port `in`, from each stage's function
    /// under its constants.
    pub fn output_follows_input(&self, cells: &CellTable) -> Result<bool> {
        let mut follows = true;
        for stage in &self.stages {
            let cell = table_cell(cells, &stage.cell)?;
            let function = logic::parse(&cell.function)?;
            let levels = |high: bool| -> Vec<bool> { cell.inputs.iter().map(|i| if *i == stage.pin { high } else { stage.side[i] }).collect() };
            let (low, high) = (function.evaluate(&cell.inputs, &levels(false))?, function.evaluate(&cell.inputs, &levels(true))?);
            ensure!(low != high, "path {}: {} does not switch from {}", self.name, stage.cell, stage.pin);
            follows = follows == high;
        }
        Ok(follows)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tables() -> (CellTable, String) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = CellTable::read(&root.join("cells.toml")).unwrap();
        let text = std::fs::read_to_string(root.join("paths/paths.toml")).unwrap();
        (cells, text)
    }

    #[test]
    fn project_paths_read() {
        eprintln!("paths: paths/paths.toml holds thirteen paths that the cell table knows");
        let (cells, text) = tables();
        let table = PathTable::parse(&text, &cells).unwrap_or_else(|e| panic!("{e:#}"));
        assert_eq!(table.paths.len(), 13);
        // three inverters and XOR2xp5 in its negative sense, against three inverters alone
        let xor = table.paths.iter().find(|p| p.name == "mixed_xor2").unwrap();
        assert!(xor.output_follows_input(&cells).unwrap());
        let odd = table.paths.iter().find(|p| p.name == "sized_ratio_e").unwrap();
        assert!(!odd.output_follows_input(&cells).unwrap());
        let sized = table.paths.iter().find(|p| p.name == "sized_ratio_2").unwrap();
        assert!(sized.output_follows_input(&cells).unwrap());
    }

    #[test]
    fn sense_fault_flips_the_group_that_mixed_aoi22_selects() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let (cells, text) = tables();
        let table = PathTable::parse(&text, &cells).unwrap();
        let patch = std::fs::read_to_string(root.join("tests/faults/aoi22_sense.patch")).unwrap();

        eprintln!("paths: the sense patch says first that it is a deliberate test bug");
        assert!(patch.lines().next().unwrap().contains("deliberate test bug"));

        eprintln!("paths: the cell and when group of the patch are those of mixed_aoi22's AOI22xp5 R stage");
        let added: Vec<&str> = patch.lines().filter(|l| l.starts_with('+') && !l.starts_with("+++")).collect();
        let quoted = |line: &str, after: &str| -> String {
            let start = line.find(after).unwrap_or_else(|| panic!("no {after} in {line}")) + after.len();
            line[start..].split('"').next().unwrap().to_string()
        };
        let condition = added.iter().find(|l| l.contains("let flipped")).expect("the patch sets no flipped condition");
        let cell_name = quoted(condition, "cell == \"");
        let when = quoted(condition, "Some(\"");
        let path = table.paths.iter().find(|p| p.name == "mixed_aoi22").unwrap();
        let stages: Vec<&Stage> = path.stages.iter().filter(|s| s.cell == cell_name).collect();
        assert_eq!(stages.len(), 1, "mixed_aoi22 passes {cell_name} once");
        let cell = table_cell(&cells, &cell_name).unwrap();
        assert_eq!(crate::cells::when_of(cell, &stages[0].side), when);

        eprintln!("paths: the when group belongs to the path's switching pin and flips the model library alone");
        assert!(!when.contains(stages[0].pin.as_str()), "{when} names the switching pin {}", stages[0].pin);
        assert!(condition.contains("library == 0"), "{condition}");

        eprintln!("paths: the patch applies to this checkout");
        let status = std::process::Command::new("patch")
            .args(["-p1", "--dry-run", "--silent", "-i", "tests/faults/aoi22_sense.patch"])
            .current_dir(root)
            .status()
            .expect("patch must be on PATH");
        assert!(status.success(), "tests/faults/aoi22_sense.patch does not apply");

        eprintln!("paths: faults-model.toml runs the path gate on mixed_aoi22 for the patch, or signoff/pending says why it cannot");
        let faults = std::fs::read_to_string(root.join("signoff/faults-model.toml")).unwrap();
        let pending = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
        let entry = faults.split("[[fault]]").find(|e| e.contains("tests/faults/aoi22_sense.patch"));
        let row = pending.lines().any(|line| line.starts_with("project:faults:aoi22_sense "));
        match entry {
            Some(entry) => {
                assert!(!row, "the sense fault has a [[fault]] entry and a pending row");
                assert!(entry.contains("command = \"./target/release/prinvo paths --check --path mixed_aoi22\""), "{entry}");
            }
            None => assert!(row, "the sense fault has neither a [[fault]] entry nor a pending row"),
        }
    }

    #[test]
    fn bad_paths_fail() {
        let (cells, text) = tables();
        eprintln!("paths: a cell of no kit, a missing constant and constants that block the pin fail");
        let nokit = text.replacen("INVx1_ASAP7_75t_R", "INVx1_nokit_R", 1);
        assert!(PathTable::parse(&nokit, &cells).is_err());
        let missing = text.replacen("side = { B = true, C = true }", "side = { B = true }", 1);
        assert!(PathTable::parse(&missing, &cells).is_err());
        let blocked = text.replacen("side = { B = true, C = true }", "side = { B = false, C = true }", 1);
        assert!(PathTable::parse(&blocked, &cells).is_err());
        let twice = text.replacen("name = \"inv_fo2\"", "name = \"inv_fo1\"", 1);
        assert!(PathTable::parse(&twice, &cells).is_err());
    }
}
