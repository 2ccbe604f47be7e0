//! Cell table

use crate::kit::Flavour;
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Simulation {
    pub window_kohm_per_fin: f64,
    /// Settle window of the stack bench, in time constants of the window bound.
    pub window_time_constants: f64,
    /// Settle window of an arc sweep whose switching path holds one device, or a stack.
    pub window_time_constants_single: f64,
    pub window_time_constants_stack: f64,
    /// Time constants added for every stage of an arc past the first.
    pub window_time_constants_per_stage: f64,
    pub step_kohm_per_fin: f64,
    pub steps_per_edge: f64,
    /// The output edge at a slow input lasts about the full input ramp over this ratio.
    pub ramp_to_edge_ratio: f64,
    pub internal_ff: f64,
    pub settle_fraction: f64,
    pub points_per_job: usize,
    pub window_doublings: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unseen {
    pub seed: u64,
    pub random_points: usize,
}

/// Selection points, on which the forms of a flavour are chosen, drawn on the cells that choose them.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Selection {
    pub seed: u64,
    pub points: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub transitions: Vec<f64>,
    pub loads: Vec<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Arc {
    pub pin: String,
    pub sense: Sense,
    /// Devices in series on the switching path of the falling and rising output.
    pub stack_n: u32,
    pub stack_p: u32,
    #[serde(default)]
    pub side: BTreeMap<String, bool>,
}

/// A flavour of a cell kept out of the model library, with its measured worst unseen error.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub flavour: String,
    pub worst_share: f64,
    pub reason: String,
}

/// A flavour whose fitted law misses a device figure, so its level-1 card is not published.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnpublishedDevice {
    pub flavour: String,
    pub reason: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub family: String,
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub grid: String,
    pub fins: u32,
    pub sets: Vec<String>,
    pub arcs: Vec<Arc>,
    #[serde(default)]
    pub flavours: Option<Vec<String>>,
    #[serde(default)]
    pub model_left_out: Vec<LeftOut>,
    /// The cell on which each flavour's slope forms and V_M source are chosen.
    #[serde(default)]
    pub chooses_forms: bool,
}

impl Cell {
    pub fn flavours(&self) -> Result<Vec<Flavour>> {
        match &self.flavours {
            None => Ok(Flavour::ALL.to_vec()),
            Some(names) => names.iter().map(|n| Flavour::parse(n)).collect(),
        }
    }

    pub fn left_out(&self, flavour: Flavour) -> Option<&LeftOut> {
        self.model_left_out.iter().find(|l| l.flavour == flavour.name())
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellTable {
    pub simulation: Simulation,
    pub unseen: Unseen,
    pub selection: Selection,
    pub grids: BTreeMap<String, Grid>,
    #[serde(default, rename = "unpublished_device")]
    pub unpublished_devices: Vec<UnpublishedDevice>,
    #[serde(rename = "cell")]
    pub cells: Vec<Cell>,
}

/// One cell in one flavour.
#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: Cell,
    pub flavour: Flavour,
}

impl Instance {
    pub fn full_name(&self) -> String {
        self.flavour.cell_name(&self.cell.name)
    }
}

impl CellTable {
    pub fn read(path: &Path) -> Result<CellTable> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        CellTable::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<CellTable> {
        let table: CellTable = toml::from_str(text)?;
        for cell in &table.cells {
            let grid = table.grid(&cell.grid)?;
            for axis in [&grid.transitions, &grid.loads] {
                if axis.len() < 2 || axis.len() > 15 || axis.windows(2).any(|w| w[1] <= w[0]) {
                    bail!("grid {} of {} must rise strictly and hold 2 to 15 points", cell.grid, cell.name);
                }
            }
            for arc in &cell.arcs {
                if !cell.inputs.contains(&arc.pin) {
                    bail!("arc pin {} of {} is not an input", arc.pin, cell.name);
                }
            }
            cell.flavours()?;
        }
        for device in &table.unpublished_devices {
            Flavour::parse(&device.flavour)?;
        }
        Ok(table)
    }

    pub fn unpublished_device(&self, flavour: Flavour) -> Option<&UnpublishedDevice> {
        self.unpublished_devices.iter().find(|u| u.flavour == flavour.name())
    }

    pub fn grid(&self, name: &str) -> Result<&Grid> {
        self.grids.get(name).with_context(|| format!("grid '{name}' is not defined"))
    }

    /// Cells of a named set (`ci`, `all`) or a comma list of cell names, with or without the flavour suffix.
    pub fn select(&self, selection: &str) -> Result<Vec<Instance>> {
        let mut chosen = Vec::new();
        let by_set: Vec<&Cell> = self.cells.iter().filter(|c| c.sets.iter().any(|s| s == selection)).collect();
        if !by_set.is_empty() {
            for cell in by_set {
                for flavour in cell.flavours()? {
                    chosen.push(Instance { cell: cell.clone(), flavour });
                }
            }
            return Ok(chosen);
        }
        for name in selection.split(',').map(str::trim).filter(|n| !n.is_empty()) {
            let mut matched = false;
            for cell in &self.cells {
                for flavour in cell.flavours()? {
                    if name == cell.name || name == flavour.cell_name(&cell.name) {
                        chosen.push(Instance { cell: cell.clone(), flavour });
                        matched = true;
                    }
                }
            }
            if !matched {
                bail!("'{name}' is neither a cell set nor a cell of the table");
            }
        }
        if chosen.is_empty() {
            bail!("selection '{selection}' holds no cell");
        }
        Ok(chosen)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_table_reads() {
        eprintln!("cells: the project's cells.toml parses and selects");
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        let table = CellTable::read(&path).unwrap();
        let ci = table.select("ci").unwrap();
        assert!(ci.iter().any(|i| i.full_name() == "INVx1_ASAP7_75t_SL"));
        assert_eq!(table.select("INVx1_ASAP7_75t_L").unwrap().len(), 1);
        assert!(table.select("NOCELL").is_err());
    }

    #[test]
    fn bad_grid_fails() {
        eprintln!("cells: a falling grid is rejected");
        let text = "[simulation]\nwindow_kohm_per_fin=1.0\nwindow_time_constants=1.0\nwindow_time_constants_single=1.0\nwindow_time_constants_stack=1.0\nwindow_time_constants_per_stage=1.0\nstep_kohm_per_fin=1.0\nsteps_per_edge=1.0\nramp_to_edge_ratio=1.0\ninternal_ff=1.0\nsettle_fraction=0.01\npoints_per_job=1\nwindow_doublings=2\n[unseen]\nseed=1\nrandom_points=1\n[selection]\nseed=2\npoints=1\n[grids.g]\ntransitions=[2.0,1.0]\nloads=[1.0,2.0]\n[[cell]]\nname=\"X\"\nfamily=\"F\"\ninputs=[\"A\"]\noutput=\"Y\"\nfunction=\"!A\"\ngrid=\"g\"\nfins=1\nsets=[]\narcs=[]\n";
        assert!(CellTable::parse(text).is_err());
    }
}
