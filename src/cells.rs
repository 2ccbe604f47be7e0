//! Cell table

use crate::arc::logic;
use crate::arc::points::{self, Point};
use crate::kit::{Corner, Flavour, Kit, Polarity};
use crate::liberty::header::read_cell_index;
use crate::liberty::writer;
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
    /// Window of an arc sweep after each input edge, by the depth of the stack that drives the
    /// output edge (one device, then 2 and 3 in series).
    pub window_time_constants_by_depth: [f64; 3],
    /// Time constants added for every stage of an arc past the first.
    pub window_time_constants_per_stage: f64,
    pub step_kohm_per_fin: f64,
    pub steps_per_edge: f64,
    /// The output edge at a slow input lasts about the full input ramp over this ratio.
    pub ramp_to_edge_ratio: f64,
    /// Further sharpening of a slow edge by every stage past the first.
    pub ramp_to_edge_ratio_per_stage: f64,
    pub internal_ff: f64,
    pub settle_fraction: f64,
    pub points_per_job: usize,
    pub window_doublings: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unseen {
    pub seed: u64,
    pub centres: usize,
    pub random_points: usize,
    /// Random points of the full set, the first `random_points` of them being the CI set's
    pub random_points_full_set: usize,
    /// Transitions of the fixed slow light-load points, in the last interval of the kit's index (ps)
    pub slow_transitions: Vec<f64>,
    /// Light load intervals of the kit's index whose centres the slow points take
    pub slow_load_intervals: usize,
}

impl Unseen {
    /// The fixed slow light-load unseen points on a kit index of (transitions, loads).
    pub fn slow_points(&self, index: &(Vec<f64>, Vec<f64>)) -> Result<Vec<Point>> {
        points::slow_light(&index.0, &index.1, &self.slow_transitions, self.slow_load_intervals)
    }
}

/// Selection points, on which the forms of a flavour are chosen, drawn on every cell of the flavour's pool.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Selection {
    pub seed: u64,
    /// Points of every arc and side state of a pooled cell, unless the cell sets its own count.
    pub points_per_state: usize,
    /// Transitions of the fixed slow light-load points of every pooled arc and side state (ps)
    pub slow_transitions: Vec<f64>,
    /// Light load intervals of the kit's index whose centres the slow points take
    pub slow_load_intervals: usize,
}

impl Selection {
    /// The fixed slow light-load selection points on a kit index of (transitions, loads).
    pub fn slow_points(&self, index: &(Vec<f64>, Vec<f64>)) -> Result<Vec<Point>> {
        points::slow_light(&index.0, &index.1, &self.slow_transitions, self.slow_load_intervals)
    }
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
    /// Devices of the first stage of a two-stage arc, which drives an inner node; the arc's own
    /// stacks and the cell's fins are then its output stage.
    #[serde(default)]
    pub first: Option<StageDevices>,
}

/// Fins and stack heights of one stage that is not the output stage.
#[derive(Clone, Copy, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StageDevices {
    pub fins_n: u32,
    pub fins_p: u32,
    pub stack_n: u32,
    pub stack_p: u32,
}

impl Arc {
    /// Stages from the switching pin to the output.
    pub fn stages(&self) -> u32 {
        if self.first.is_some() {
            2
        } else {
            1
        }
    }
}

/// A flavour of a cell kept out of the model library, with its measured worst unseen error.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeftOut {
    pub flavour: String,
    pub worst_share: f64,
    pub reason: String,
}

/// A point that a review draw found beyond the bound, judged like the unseen points.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReviewCase {
    pub flavour: String,
    pub pin: String,
    pub table: String,
    pub s_ps: f64,
    pub c_ff: f64,
    pub found: String,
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
    /// Fins of each switching device; `fins_n` and `fins_p` override it for one polarity.
    pub fins: u32,
    #[serde(default)]
    pub fins_n: Option<u32>,
    #[serde(default)]
    pub fins_p: Option<u32>,
    /// Flavours of the model and of the direct library in each named set (`ci`, `all`).
    #[serde(default)]
    pub model: BTreeMap<String, Vec<String>>,
    #[serde(default)]
    pub direct: BTreeMap<String, Vec<String>>,
    pub arcs: Vec<Arc>,
    #[serde(default)]
    pub flavours: Option<Vec<String>>,
    #[serde(default)]
    pub model_left_out: Vec<LeftOut>,
    /// Series-parallel form of the transistor networks, for a cell where a side state turns on
    /// devices in parallel with the switching path. It must have the cell's function.
    #[serde(default)]
    pub network: Option<String>,
    /// Selection points of this cell's arcs, where it differs from `points_per_state`.
    #[serde(default)]
    pub selection_points: Option<usize>,
    #[serde(default)]
    pub review: Vec<ReviewCase>,
}

impl Cell {
    pub fn flavours(&self) -> Result<Vec<Flavour>> {
        match &self.flavours {
            None => Ok(Flavour::ALL.to_vec()),
            Some(names) => names.iter().map(|n| Flavour::parse(n)).collect(),
        }
    }

    /// Fins of the n or p devices.
    pub fn fins_of(&self, polarity: Polarity) -> u32 {
        match polarity {
            Polarity::N => self.fins_n.unwrap_or(self.fins),
            Polarity::P => self.fins_p.unwrap_or(self.fins),
        }
    }

    /// Every arc in every side state that lets its pin switch the output, with the index of its
    /// entry in the table. An entry with an explicit side state stands alone.
    pub fn arc_states(&self) -> Result<Vec<(usize, Arc)>> {
        let function = logic::parse(&self.function).with_context(|| format!("function of {}", self.name))?;
        let mut states = Vec::new();
        for (index, arc) in self.arcs.iter().enumerate() {
            if !arc.side.is_empty() {
                let found = logic::side_states(&function, &self.inputs, &arc.pin).with_context(|| format!("{} pin {}", self.name, arc.pin))?;
                let state = found
                    .iter()
                    .find(|s| s.levels.iter().all(|(pin, high)| arc.side.get(pin) == Some(high)) && s.levels.len() == arc.side.len())
                    .with_context(|| format!("{} pin {}: side state {:?} does not let the pin switch the output", self.name, arc.pin, arc.side))?;
                if sense_of(state.sense, &self.name, &arc.pin)? != arc.sense {
                    bail!("{} pin {}: cells.toml says {:?} for side state {:?}, the function gives {:?}", self.name, arc.pin, arc.sense, arc.side, state.sense);
                }
                for other in &found {
                    let listed = self.arcs.iter().filter(|a| a.pin == arc.pin && other.levels.iter().all(|(pin, high)| a.side.get(pin) == Some(high)) && a.side.len() == other.levels.len()).count();
                    if listed != 1 {
                        bail!("{} pin {}: side state {:?} of the function is listed {listed} times", self.name, arc.pin, other.levels);
                    }
                }
                states.push((index, arc.clone()));
                continue;
            }
            if self.arcs.iter().filter(|a| a.pin == arc.pin).count() > 1 {
                bail!("{} pin {}: a pin with several entries must give each its side state", self.name, arc.pin);
            }
            for state in logic::side_states(&function, &self.inputs, &arc.pin).with_context(|| format!("{} pin {}", self.name, arc.pin))? {
                let sense = sense_of(state.sense, &self.name, &arc.pin)?;
                if sense != arc.sense {
                    bail!("{} pin {}: cells.toml says {:?}, the function gives {:?} in a side state", self.name, arc.pin, arc.sense, sense);
                }
                states.push((
                    index,
                    Arc { side: state.levels.into_iter().collect(), ..arc.clone() },
                ));
            }
        }
        Ok(states)
    }

    /// The first stage of a two-stage arc as a cell and arc of its own, with the first stage's
    /// fins and stacks, so that the device-level parts of a single stage apply to it.
    pub fn first_stage(&self, arc: &Arc) -> Option<(Cell, Arc)> {
        let devices = arc.first?;
        let cell = Cell { fins: devices.fins_n, fins_n: Some(devices.fins_n), fins_p: Some(devices.fins_p), network: None, ..self.clone() };
        Some((cell, Arc { stack_n: devices.stack_n, stack_p: devices.stack_p, first: None, ..arc.clone() }))
    }

    pub fn left_out(&self, flavour: Flavour) -> Option<&LeftOut> {
        self.model_left_out.iter().find(|l| l.flavour == flavour.name())
    }

    /// Whether the flavour's model library of the full set builds this cell, which puts it in the
    /// pool on which the flavour's forms are chosen.
    pub fn in_pool(&self, flavour: Flavour) -> bool {
        self.model.get(FULL_SET).map_or(false, |names| names.iter().any(|n| n == flavour.name()))
    }

    pub fn selection_count(&self, selection: &Selection) -> usize {
        self.selection_points.unwrap_or(selection.points_per_state)
    }

    pub fn review_cases(&self, flavour: Flavour) -> Vec<&ReviewCase> {
        self.review.iter().filter(|r| r.flavour == flavour.name()).collect()
    }
}

fn sense_of(sense: writer::Sense, cell: &str, pin: &str) -> Result<Sense> {
    match sense {
        writer::Sense::PositiveUnate => Ok(Sense::PositiveUnate),
        writer::Sense::NegativeUnate => Ok(Sense::NegativeUnate),
        writer::Sense::NonUnate => bail!("{cell} pin {pin}: a side state cannot be non-unate"),
    }
}

/// `when` of a side state, its pins in the cell's input order.
pub fn when_of(cell: &Cell, side: &BTreeMap<String, bool>) -> String {
    cell.inputs
        .iter()
        .filter_map(|pin| side.get(pin).map(|high| if *high { pin.clone() } else { format!("!{pin}") }))
        .collect::<Vec<_>>()
        .join(" * ")
}

/// The cell set that holds every built cell.
pub const FULL_SET: &str = "all";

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

/// One cell in one flavour, with the libraries that it is written into.
#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: Cell,
    pub flavour: Flavour,
    pub model: bool,
    pub direct: bool,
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
                if let Some(first) = arc.first {
                    // two inverting stages
                    if arc.sense != Sense::PositiveUnate {
                        bail!("{} pin {}: a two-stage arc of inverting stages is positive unate", cell.name, arc.pin);
                    }
                    if [first.fins_n, first.fins_p, first.stack_n, first.stack_p].contains(&0) {
                        bail!("{} pin {}: the first stage needs fins and stacks of at least 1", cell.name, arc.pin);
                    }
                }
            }
            cell.arc_states()?;
            if let Some(network) = &cell.network {
                let (function, form) = (logic::parse(&cell.function)?, logic::parse(network).with_context(|| format!("network of {}", cell.name))?);
                for code in 0..1u32 << cell.inputs.len() {
                    let levels: Vec<bool> = (0..cell.inputs.len()).map(|bit| code >> bit & 1 == 1).collect();
                    if function.evaluate(&cell.inputs, &levels)? != form.evaluate(&cell.inputs, &levels)? {
                        bail!("network of {} differs from its function at inputs {levels:?}", cell.name);
                    }
                }
            }
            let flavours = cell.flavours()?;
            for case in &cell.review {
                let flavour = Flavour::parse(&case.flavour).with_context(|| format!("review case of {}", cell.name))?;
                if !flavours.contains(&flavour) || !cell.arcs.iter().any(|a| a.pin == case.pin) {
                    bail!("review case of {} names {} pin {}, which the cell does not have", cell.name, case.flavour, case.pin);
                }
                if !["cell_rise", "cell_fall", "rise_transition", "fall_transition"].contains(&case.table.as_str()) {
                    bail!("review case of {} names table {}, which is no timing table", cell.name, case.table);
                }
                if !(case.s_ps > 0.0 && case.c_ff > 0.0) {
                    bail!("review case of {} at {} ps and {} fF is not a positive point", cell.name, case.s_ps, case.c_ff);
                }
            }
            for (kind, sets) in [("model", &cell.model), ("direct", &cell.direct)] {
                for (set, names) in sets {
                    for name in names {
                        let flavour = Flavour::parse(name).with_context(|| format!("{kind} set {set} of {}", cell.name))?;
                        if !flavours.contains(&flavour) {
                            bail!("{kind} set {set} of {} names flavour {name}, which the cell does not have", cell.name);
                        }
                    }
                }
            }
        }
        for (index, cell) in table.cells.iter().enumerate() {
            if table.cells[..index].iter().any(|earlier| earlier.name == cell.name) {
                bail!("cell {} is listed twice", cell.name);
            }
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

    /// Whether `name` is a cell set of either library.
    pub fn is_set(&self, name: &str) -> bool {
        self.cells.iter().any(|c| c.model.contains_key(name) || c.direct.contains_key(name))
    }

    /// Cells of a named set (`ci`, `all`), each in the libraries that the set gives it, or a comma
    /// list of cell names, with or without the flavour suffix, in both libraries.
    pub fn select(&self, selection: &str) -> Result<Vec<Instance>> {
        let mut chosen = Vec::new();
        if self.is_set(selection) {
            for cell in &self.cells {
                let listed = |sets: &BTreeMap<String, Vec<String>>, flavour: Flavour| {
                    sets.get(selection).map_or(false, |names| names.iter().any(|n| n == flavour.name()))
                };
                for flavour in cell.flavours()? {
                    let (model, direct) = (listed(&cell.model, flavour), listed(&cell.direct, flavour));
                    if model || direct {
                        chosen.push(Instance { cell: cell.clone(), flavour, model, direct });
                    }
                }
            }
            return Ok(chosen);
        }
        for name in selection.split(',').map(str::trim).filter(|n| !n.is_empty()) {
            let mut matched = false;
            for cell in &self.cells {
                for flavour in cell.flavours()? {
                    if name == cell.name || name == flavour.cell_name(&cell.name) {
                        chosen.push(Instance { cell: cell.clone(), flavour, model: true, direct: true });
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

/// Index values of each cell's tables in the shipped library (index values only).
pub fn kit_indices(kit: &Kit, corner: &Corner, instances: &[Instance]) -> Result<BTreeMap<String, (Vec<f64>, Vec<f64>)>> {
    let mut indices = BTreeMap::new();
    for instance in instances {
        let path = kit.shipped_liberty(&instance.cell.family, instance.flavour, corner)?;
        let cell = instance.full_name();
        indices.insert(cell.clone(), read_cell_index(&path, &cell)?);
    }
    Ok(indices)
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

    /// Cell names of a sign-off cell list.
    fn signoff_cells(library: &str, set: &str) -> Vec<String> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("signoff/cells-{library}-{set}.toml"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("reading {}: {e}", path.display()));
        let value: toml::Value = toml::from_str(&text).unwrap();
        let mut cells: Vec<String> = value["library"]["cells"]
            .as_array()
            .unwrap()
            .iter()
            .map(|v| v.as_str().unwrap().to_string())
            .collect();
        cells.sort();
        cells
    }

    #[test]
    fn signoff_lists_follow_the_table() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        let table = CellTable::read(&path).unwrap();
        for set in ["ci", "all"] {
            for library in ["model", "direct"] {
                eprintln!("cells: signoff/cells-{library}-{set}.toml holds exactly the {library} library of set {set}");
                let mut expected: Vec<String> = table
                    .select(set)
                    .unwrap()
                    .into_iter()
                    .filter(|i| if library == "model" { i.model } else { i.direct })
                    .map(|i| i.full_name())
                    .collect();
                expected.sort();
                assert_eq!(signoff_cells(library, set), expected);
            }
        }
    }

    #[test]
    fn sets_pick_libraries() {
        eprintln!("cells: a set gives each flavour its libraries, and a name gives both");
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let extra = "\n[[cell]]\nname = \"NOR3xp33\"\nfamily = \"SIMPLE\"\ninputs = [\"A\", \"B\", \"C\"]\noutput = \"Y\"\nfunction = \"!(A + B + C)\"\ngrid = \"x1\"\nfins = 3\nmodel = { ci = [\"R\", \"L\"] }\ndirect = { ci = [\"R\"] }\narcs = []\n";
        let table = CellTable::parse(&format!("{text}{extra}")).unwrap();
        let chosen: Vec<(String, bool, bool)> = table
            .select("ci")
            .unwrap()
            .into_iter()
            .filter(|i| i.cell.name == "NOR3xp33")
            .map(|i| (i.flavour.name().to_string(), i.model, i.direct))
            .collect();
        assert_eq!(chosen, vec![("R".to_string(), true, true), ("L".to_string(), true, false)]);
        assert!(table.select("NOR3xp33_ASAP7_75t_SL").unwrap().iter().all(|i| i.model && i.direct));

        eprintln!("cells: a set that names a flavour that does not exist fails");
        let bad = extra.replace("direct = { ci = [\"R\"] }", "direct = { ci = [\"nokit\"] }");
        assert!(CellTable::parse(&format!("{text}{bad}")).is_err());

        eprintln!("cells: a cell listed twice fails");
        assert!(CellTable::parse(&format!("{text}{extra}{extra}")).is_err());
    }

    #[test]
    fn xor_states_and_senses_follow_the_function() {
        eprintln!("cells: XOR2xp5 has a positive-unate and a negative-unate state on each pin, with its when");
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml");
        let table = CellTable::read(&path).unwrap();
        let xor = table.cells.iter().find(|c| c.name == "XOR2xp5").unwrap();
        let found: Vec<(String, Sense, String, u32)> = xor
            .arc_states()
            .unwrap()
            .into_iter()
            .map(|(_, arc)| (arc.pin.clone(), arc.sense, when_of(xor, &arc.side), arc.stages()))
            .collect();
        let expected = vec![
            ("A".to_string(), Sense::PositiveUnate, "!B".to_string(), 2),
            ("A".to_string(), Sense::NegativeUnate, "B".to_string(), 1),
            ("B".to_string(), Sense::PositiveUnate, "!A".to_string(), 2),
            ("B".to_string(), Sense::NegativeUnate, "A".to_string(), 1),
        ];
        assert_eq!(found, expected);

        eprintln!("cells: a sense that the function does not give, a state listed twice and a state left out fail");
        let text = std::fs::read_to_string(&path).unwrap();
        let swapped = text.replacen("{ pin = \"A\", sense = \"negative_unate\", side = { B = true }", "{ pin = \"A\", sense = \"positive_unate\", side = { B = true }", 1);
        assert_ne!(swapped, text);
        assert!(CellTable::parse(&swapped).is_err());
        let twice = text.replacen("side = { B = true }", "side = { B = false }", 1);
        assert!(CellTable::parse(&twice).is_err());
        let left = text.replacen("  { pin = \"A\", sense = \"negative_unate\", side = { B = true }, stack_n = 2, stack_p = 2 },\n", "", 1);
        assert_ne!(left, text);
        assert!(CellTable::parse(&left).is_err());

        eprintln!("cells: a two-stage arc that is not positive unate fails");
        let inverting = text.replacen("{ pin = \"A\", sense = \"positive_unate\", side = { B = false }", "{ pin = \"A\", sense = \"negative_unate\", side = { B = false }", 1);
        assert!(CellTable::parse(&inverting).is_err());
    }

    #[test]
    fn bad_grid_fails() {
        eprintln!("cells: a falling grid is rejected");
        let text = "[simulation]\nwindow_kohm_per_fin=1.0\nwindow_time_constants=1.0\nwindow_time_constants_by_depth=[1.0,1.0,1.0]\nwindow_time_constants_per_stage=1.0\nstep_kohm_per_fin=1.0\nsteps_per_edge=1.0\nramp_to_edge_ratio=1.0\nramp_to_edge_ratio_per_stage=1.0\ninternal_ff=1.0\nsettle_fraction=0.01\npoints_per_job=1\nwindow_doublings=2\n[unseen]\nseed=1\ncentres=1\nrandom_points=1\nrandom_points_full_set=1\nslow_transitions=[2.0]\nslow_load_intervals=1\n[selection]\nseed=2\npoints_per_state=1\nslow_transitions=[1.5]\nslow_load_intervals=1\n[grids.g]\ntransitions=[2.0,1.0]\nloads=[1.0,2.0]\n[[cell]]\nname=\"X\"\nfamily=\"F\"\ninputs=[\"A\"]\noutput=\"Y\"\nfunction=\"!A\"\ngrid=\"g\"\nfins=1\narcs=[]\n";
        let error = format!("{:#}", CellTable::parse(text).unwrap_err());
        assert!(error.contains("must rise strictly"), "{error}");
        let rising = text.replace("transitions=[2.0,1.0]", "transitions=[1.0,2.0]");
        assert!(CellTable::parse(&rising).is_ok());
    }
}
