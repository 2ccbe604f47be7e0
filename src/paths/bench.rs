//! Path bench in ngspice

use super::circuit::Circuit;
use super::table::{table_cell, PathSpec};
use crate::arc::points::Point;
use crate::cells::{Arc, CellTable};
use crate::flow::sweep::{timing, Drive, InputEdges, START_PS};
use crate::kit::conditions::Conditions;
use crate::kit::waveform::Waveform;
use crate::kit::Polarity;
use crate::netlist;
use crate::spice::deck::{number, render, simulation_values};
use crate::spice::runner::{Job, Simulator};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Input capacitance per fin of a receiving pin that sizes a stage's window, in fF. It lies
/// above the charge of every kit pin (INVx1 R draws about 0.1 fF a fin over its swing), and a
/// window that is still short is doubled anyway.
const PIN_FF_PER_FIN: f64 = 0.2;

/// What ngspice gave for one input edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SpiceEdge {
    pub output_rises: bool,
    pub delay_ps: f64,
    pub transition_ps: f64,
}

/// Both input edges of a path, rising first, with the run's cost.
#[derive(Clone, Debug, PartialEq)]
pub struct SpiceResult {
    pub edges: [SpiceEdge; 2],
    pub time_points: f64,
    pub doublings: usize,
}

/// The rendered bench of one path with its netlist texts, ready for the runner.
pub struct Bench {
    template: String,
    circuit: Circuit,
    netlists: Vec<(PathBuf, String)>,
    ports: BTreeMap<String, Vec<String>>,
    /// Drive of each stage, its stages and the load that the stage sees, in fF.
    stages: Vec<(Drive, Drive, u32, f64)>,
}

/// The arc of a stage in the side state that its constants select.
pub fn stage_arc(cells: &CellTable, cell_name: &str, pin: &str, side: &BTreeMap<String, bool>) -> Result<Arc> {
    let cell = table_cell(cells, cell_name)?;
    cell.arc_states()?
        .into_iter()
        .map(|(_, arc)| arc)
        .find(|arc| arc.pin == pin && arc.side == *side)
        .with_context(|| format!("{cell_name} has no arc from {pin} in the side state of the path"))
}

impl Bench {
    pub fn new(template: &str, path: &PathSpec, cells: &CellTable, simulator: &Simulator, build: &Path) -> Result<Bench> {
        let circuit = Circuit::of(path, cells)?;

        // netlists and ports of every cell
        let mut netlists = Vec::new();
        let mut ports = BTreeMap::new();
        for name in circuit.cells() {
            let (_, flavour) = super::table::split_cell(&name)?;
            let (file, text) = netlist::prepare(&simulator.kit.netlist(flavour), &name, build)?;
            ports.insert(name.clone(), netlist::ports(&text, &name)?);
            netlists.push((file, text));
        }

        // each stage's drive and a bound on its load
        let fins = |name: &str| -> Result<f64> {
            let cell = table_cell(cells, name)?;
            Ok(f64::from(cell.fins_of(Polarity::N) + cell.fins_of(Polarity::P)))
        };
        let mut stages = Vec::new();
        for (index, stage) in path.stages.iter().enumerate() {
            let cell = table_cell(cells, &stage.cell)?;
            let arc = stage_arc(cells, &stage.cell, &stage.pin, &stage.side)?;
            let (fall, rise) = Drive::of(cell, &arc);
            let mut load_ff = 0.0;
            if let Some(next) = path.stages.get(index + 1) {
                load_ff += PIN_FF_PER_FIN * fins(&next.cell)?;
            } else {
                load_ff += path.load_ff;
                if let Some(loads) = &path.end_loads {
                    load_ff += PIN_FF_PER_FIN * fins(&loads.cell)? * loads.count as f64;
                }
            }
            if let Some(loads) = &stage.extra_loads {
                load_ff += PIN_FF_PER_FIN * fins(&loads.cell)? * loads.count as f64;
            }
            stages.push((fall, rise, arc.stages(), load_ff));
        }
        Ok(Bench { template: template.to_string(), circuit, netlists, ports, stages })
    }

    /// The deck with windows doubled `doublings` times, and the times that reading it needs.
    pub fn render(&self, model: &Path, table: &CellTable, conditions: &Conditions, input: &Waveform, transition_ps: f64, doublings: usize) -> Result<String> {
        let vdd = conditions.vdd;
        let t = &conditions.thresholds;
        ensure!(
            [t.input_rise, t.input_fall, t.output_rise, t.output_fall].iter().all(|v| (*v - 50.0).abs() < 1e-9),
            "the path bench times 50 % crossings, which the library header does not use"
        );

        // window of each edge: every stage's slower output edge in turn; step of the fastest stage
        let mut window_ps = 0.0;
        let mut step_ps = f64::INFINITY;
        for (fall, rise, stages, load_ff) in &self.stages {
            let point = Point { s_ps: transition_ps, c_ff: *load_ff };
            let timing = timing(table, conditions, *fall, *rise, *stages, &point, doublings)?;
            window_ps += timing.fall_window_ps.max(timing.rise_window_ps);
            step_ps = step_ps.min(timing.step_ps);
        }
        let edges = InputEdges::of(input, conditions)?;
        let times = edges.times(transition_ps, window_ps, window_ps, step_ps);

        // input edges, rising then falling
        let mut pwl = Vec::new();
        for (share, offset) in input.shares().iter().zip(&edges.offsets) {
            pwl.push(format!("{}p {}", number(START_PS + offset * transition_ps), number(vdd * share)));
        }
        for (share, offset) in input.shares().iter().zip(&edges.offsets) {
            pwl.push(format!("{}p {}", number(times.second_edge + offset * transition_ps), number(vdd * (1.0 - share))));
        }

        let mut sides = String::new();
        for (net, level) in &self.circuit.sides {
            sides.push_str(&format!("V{net} {net} 0 {}\n", if *level { number(vdd) } else { "0".into() }));
        }
        let load = if self.circuit.load_ff > 0.0 { format!("Cload out 0 {}f", number(self.circuit.load_ff)) } else { "* no capacitor on out".to_string() };
        let includes: Vec<String> = self.netlists.iter().map(|(file, _)| format!(".include \"{}\"", file.display())).collect();
        let ps = |value: f64| number(value * 1e-12);
        let level = |pct: f64| number(vdd * pct / 100.0);

        let mut values = simulation_values(&model, conditions.temp, vdd);
        values.insert("NETLISTS", includes.join("\n"));
        values.insert("INPUT", pwl.join(" "));
        values.insert("SIDES", sides.trim_end().to_string());
        values.insert("INSTANCES", self.circuit.spice_instances(&self.ports)?.trim_end().to_string());
        values.insert("LOAD", load);
        values.insert("STEP", ps(step_ps));
        values.insert("STOP", ps(times.last + 0.5 * step_ps));
        values.insert("HALF", level(50.0));
        values.insert("LOW", level(t.slew_lower_rise));
        values.insert("HIGH", level(t.slew_upper_rise));
        values.insert("EDGE1", ps(START_PS));
        values.insert("EDGE2", ps(times.second_edge));
        values.insert("END1", ps(times.second_edge - 2.0 * step_ps));
        values.insert("END2", ps(times.last - 2.0 * step_ps));
        render(&self.template, &values)
    }

    /// Run the path in one ngspice session, doubling its windows while the output has not settled.
    pub fn run(&self, simulator: &Simulator, table: &CellTable, conditions: &Conditions, input: &Waveform, transition_ps: f64) -> Result<SpiceResult> {
        let cell_text: String = self.netlists.iter().map(|(_, text)| text.as_str()).collect::<Vec<_>>().join("\n");
        let mut reasons = Vec::new();
        for doublings in 0..=table.simulation.window_doublings {
            let deck = self.render(&simulator.model_path(), table, conditions, input, transition_ps, doublings)?;
            let name = format!("path_{}_{}_w{doublings}", conditions.corner.name, self.circuit.name);
            let job = Job { name: name.clone(), deck, cell_text: cell_text.clone(), points: 1 };
            let outputs = simulator.run(&job)?;
            let output = outputs.into_iter().next().context("the path bench gave no result")?;
            match output.map_err(|e| e.to_string()).and_then(|values| read_result(&values, conditions, table.simulation.settle_fraction)) {
                Ok(mut result) => {
                    result.doublings = doublings;
                    return Ok(result);
                }
                Err(reason) => reasons.push(format!("{reason} ({name})")),
            }
        }
        bail!("path {} failed after {} window doublings: {}", self.circuit.name, table.simulation.window_doublings, reasons.join("; "))
    }
}

/// Turn the RES record of a path into its two edges, or say why the run must be repeated.
pub fn read_result(values: &BTreeMap<String, f64>, conditions: &Conditions, settle_fraction: f64) -> std::result::Result<SpiceResult, String> {
    let get = |key: &str| values.get(key).copied().ok_or_else(|| format!("RES has no {key}"));
    let vdd = conditions.vdd;
    let settle = settle_fraction * vdd;
    let (v0, v1, v2) = (get("v0")?, get("v1")?, get("v2")?);
    let rail = |v: f64| -> Option<bool> {
        if v.abs() <= settle {
            Some(false)
        } else if (v - vdd).abs() <= settle {
            Some(true)
        } else {
            None
        }
    };
    let (Some(start), Some(first), Some(second)) = (rail(v0), rail(v1), rail(v2)) else {
        return Err(format!("output not settled (at {v0:.4} V, {v1:.4} V and {v2:.4} V)"));
    };
    if start == first || first == second {
        return Err(format!("the output does not switch (at {v0:.4} V, {v1:.4} V and {v2:.4} V)"));
    }
    let mut edges = Vec::new();
    for (index, output_rises) in [(1, first), (2, second)] {
        let input = get(&format!("in{index}"))?;
        let output = get(&format!("o{index}"))?;
        let (low, high) = (get(&format!("low{index}"))?, get(&format!("high{index}"))?);
        let delay_ps = (output - input) * 1e12;
        let transition_ps = conditions.table_transition((high - low).abs() * 1e12);
        if !delay_ps.is_finite() || !(transition_ps > 0.0) {
            return Err(format!("edge {index}: delay {delay_ps} ps or transition {transition_ps} ps is not a number"));
        }
        if output_rises != (high > low) {
            return Err(format!("edge {index}: the output's 10 and 90 % crossings run against its levels"));
        }
        edges.push(SpiceEdge { output_rises, delay_ps, transition_ps });
    }
    Ok(SpiceResult { edges: [edges[0], edges[1]], time_points: get("time_points")?, doublings: 0 })
}
