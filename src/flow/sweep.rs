//! Arc sweeps of cells

use crate::arc::points::{self, same, Point};
use crate::artefacts::measurements::{charge_point, write_measurements, ArcMeasurements, CellMeasurements, InnerEdges, Measured};
use crate::cells::{Arc, Cell, CellTable, Instance, Sense};
use crate::device::figures::{
    DelayPoint, DirectInverter, FlavourInverters, FINS_PER_SIZE, INPUT_PS, TRAINING_LOADS, UNSEEN_LOADS_PER_DRIVE, UNSEEN_SIZES,
};
use crate::device::vtc::{self, SecondStage, TransferFigures};
use crate::kit::conditions::Conditions;
use crate::kit::waveform::Waveform;
use crate::kit::{Flavour, Polarity};
use crate::netlist;
use crate::spice::deck::{compose, load_farads, number, read_template, render, simulation_values};
use crate::spice::runner::{Job, Simulator};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Steps per edge of the pin charge bench, as a multiple of the sweep's.
pub const CHARGE_STEP_FACTOR: f64 = 10.0;

/// Chunk number that names the charge bench's jobs apart from the sweep's.
const CHARGE_CHUNK: usize = 999;

/// Levels in % of VDD between which the inner node's edge of a two-stage arc is timed; the time is
/// scaled to the slew span of the output. Its tails carry the kick of the output stage's gate-drain
/// capacitance, which follows the output load: at 5 ps into BUFx8 R, the 10 to 90 % fall of the
/// inner node took 29.4, 19.8 and 18.8 ps at 5.76, 46.08 and 368.64 fF, and 30 to 70 % took 8.8,
/// 8.1 and 8.1 ps.
const INNER_SPAN_PCT: (f64, f64) = (30.0, 70.0);

/// Time before the first input edge, in ps.
pub const START_PS: f64 = 2.0;

/// Every point that an arc needs: its grid where the direct library is written, its training and
/// unseen points, the selection points of a cell in its flavour's pool, and its review cases.
/// Later kinds of point are appended, so adding one leaves the earlier jobs' decks as they were.
pub fn arc_points(table: &CellTable, instance: &Instance, kit_index: &(Vec<f64>, Vec<f64>), full_set: bool) -> Result<Vec<Point>> {
    let grid = table.grid(&instance.cell.grid)?;
    let mut all: Vec<Point> = Vec::new();
    let mut add = |point: Point| {
        if !all.iter().any(|p| same(p.s_ps, point.s_ps) && same(p.c_ff, point.c_ff)) {
            all.push(point);
        }
    };
    // the grid only where the direct library is written; the model library is evaluated on it
    if instance.direct {
        for &s_ps in &grid.transitions {
            for &c_ff in &grid.loads {
                add(Point { s_ps, c_ff });
            }
        }
    }
    for point in points::training(&kit_index.0, &kit_index.1) {
        add(point);
    }
    let unseen = points::unseen(&kit_index.0, &kit_index.1, table.unseen.seed, table.unseen.centres, table.unseen.random_points)?;
    for point in &unseen {
        add(*point);
    }
    let mut selection = Vec::new();
    if instance.cell.in_pool(instance.flavour) {
        let count = instance.cell.selection_count(&table.selection);
        selection = points::selection(&kit_index.0, &kit_index.1, table.selection.seed, count, &unseen);
        for point in &selection {
            add(*point);
        }
    }
    for case in instance.cell.review_cases(instance.flavour) {
        add(Point { s_ps: case.s_ps, c_ff: case.c_ff });
    }
    if full_set {
        let u = &table.unseen;
        for point in points::extra_unseen(&kit_index.0, &kit_index.1, u.seed, u.centres, u.random_points, u.random_points_full_set, &selection)? {
            add(point);
        }
    }
    for point in table.unseen.slow_points(kit_index)? {
        add(point);
    }
    if instance.cell.in_pool(instance.flavour) {
        for point in table.selection.slow_points(kit_index)? {
            add(point);
        }
    }
    Ok(all)
}

struct Task<'a> {
    instance: &'a Instance,
    /// The arc in one side state.
    arc: Arc,
    netlist_path: PathBuf,
    cell_text: String,
    points: Vec<Point>,
    /// Inner net of a two-stage arc, probed at a gate of its second stage.
    probe: Option<String>,
    input: Waveform,
}

/// Deck template of an arc: the two-stage bench also measures the inner node.
fn template_name(arc: &Arc) -> &'static str {
    if arc.stages() > 1 {
        "arc_staged.sp"
    } else {
        "arc.sp"
    }
}

/// The probed inner net of a cell whose arc has two stages, found from its netlist's structure.
fn probe_of(instance: &Instance, arc: &Arc, cell_text: &str) -> Result<Option<String>> {
    if arc.stages() == 1 {
        return Ok(None);
    }
    let cell = instance.full_name();
    netlist::inner_node(cell_text, &cell, &instance.cell.output).map(Some).with_context(|| format!("inner node of {cell}"))
}

/// Sweep every arc of the selected cells and write `build/measure/CORNER/CELL.json`.
pub fn run(
    root: &Path,
    build: &Path,
    table: &CellTable,
    instances: &[Instance],
    simulator: &Simulator,
    conditions: &Conditions,
    kit_index: &BTreeMap<String, (Vec<f64>, Vec<f64>)>,
    input: &Waveform,
    full_set: bool,
) -> Result<()> {
    let templates = [read_template(root, "arc.sp")?, read_template(root, "arc_staged.sp")?];
    let template_of = |arc: &Arc| &templates[usize::from(arc.stages() > 1)];

    // prepare netlists and point lists
    let mut tasks = Vec::new();
    for instance in instances {
        let cell = instance.full_name();
        let (netlist_path, cell_text) = netlist::prepare(&simulator.kit.netlist(instance.flavour), &cell, build)?;
        let index = kit_index
            .get(&cell)
            .with_context(|| format!("no kit index for {cell}"))?;
        let points = arc_points(table, instance, index, full_set)?;
        for (_, arc) in instance.cell.arc_states()? {
            let probe = probe_of(instance, &arc, &cell_text)?;
            tasks.push(Task {
                instance,
                arc,
                netlist_path: netlist_path.clone(),
                cell_text: cell_text.clone(),
                points: points.clone(),
                probe,
                input: input.clone(),
            });
        }
    }

    // run every chunk of every arc on the pool
    let per_job = table.simulation.points_per_job.max(1);
    let mut chunks = Vec::new();
    for (task_index, task) in tasks.iter().enumerate() {
        for (chunk_index, chunk) in task.points.chunks(per_job).enumerate() {
            chunks.push((task_index, chunk_index, chunk.to_vec()));
        }
    }
    let progress = indicatif::ProgressBar::new(chunks.len() as u64);
    progress.set_style(
        indicatif::ProgressStyle::with_template("sweep {pos}/{len} jobs [{elapsed}] {msg}")
            .context("progress style")?,
    );
    let results: Vec<Result<(usize, Swept)>> = chunks
        .par_iter()
        .map(|(task_index, chunk_index, chunk)| {
            let task = &tasks[*task_index];
            let swept = measure_chunk(template_of(&task.arc), table, simulator, conditions, task, *chunk_index, chunk);
            progress.inc(1);
            swept.map(|s| (*task_index, s))
        })
        .collect();
    progress.finish();

    // DC transfer curve of each arc's first stage, and of a second stage
    let transfers: Vec<Result<(TransferFigures, Option<SecondStage>)>> = tasks
        .par_iter()
        .map(|task| {
            let what = || format!("DC transfer curve of {} from {}{}", task.instance.full_name(), task.arc.pin, state_label(&task.arc));
            let first = vtc::measure(root, build, simulator, conditions, task.instance, &task.arc, task.probe.as_deref()).with_context(what)?;
            let second = match &task.probe {
                Some(probe) => Some(
                    vtc::measure_second_stage(root, build, simulator, conditions, task.instance, &task.arc, probe, first.step * 2.0)
                        .with_context(what)?,
                ),
                None => None,
            };
            Ok((first, second))
        })
        .collect();

    // input charge at the middle training point, with a finer step
    let mut fine = table.clone();
    fine.simulation.steps_per_edge *= CHARGE_STEP_FACTOR;
    let charges: Vec<Result<Measured>> = tasks
        .par_iter()
        .map(|task| {
            let index = kit_index
                .get(&task.instance.full_name())
                .with_context(|| format!("no kit index for {}", task.instance.full_name()))?;
            let point = charge_point(index);
            let mut swept = measure_chunk(template_of(&task.arc), &fine, simulator, conditions, task, CHARGE_CHUNK, &[point])?;
            swept.points.pop().context("the charge bench gave no point")
        })
        .collect();

    // gather per cell
    let mut per_task: Vec<Vec<Measured>> = vec![Vec::new(); tasks.len()];
    let (mut total, mut doubled) = (0, 0);
    for result in results {
        let (task_index, swept) = result?;
        total += swept.points.len();
        doubled += swept.doubled;
        per_task[task_index].extend(swept.points);
    }
    eprintln!("sweep: {doubled} of {total} points needed a doubled window");
    let transfers = transfers.into_iter().collect::<Result<Vec<_>>>()?;
    let charges = charges.into_iter().collect::<Result<Vec<_>>>()?;
    for instance in instances {
        let cell = instance.full_name();
        let mut arcs = Vec::new();
        for (((task, measured), transfer), charge) in tasks.iter().zip(&per_task).zip(&transfers).zip(&charges) {
            if task.instance.full_name() != cell {
                continue;
            }
            let arc = &task.arc;
            arcs.push(ArcMeasurements {
                pin: arc.pin.clone(),
                side: arc.side.clone(),
                points: measured.clone(),
                transfer: transfer.0,
                probe: task.probe.clone(),
                second: transfer.1,
                pin_charge: charge.clone(),
            });
        }
        let record = CellMeasurements {
            cell: cell.clone(),
            base: instance.cell.name.clone(),
            flavour: instance.flavour.name().into(),
            corner: conditions.corner.name.clone(),
            vdd: conditions.vdd,
            temp: conditions.temp,
            arcs,
        };
        write_measurements(build, &record)?;
    }
    Ok(())
}

/// Side levels of an arc as a short label for job names and messages (`_B1C0`), empty without side pins.
pub fn state_label(arc: &Arc) -> String {
    if arc.side.is_empty() {
        return String::new();
    }
    let levels: String = arc.side.iter().map(|(pin, high)| format!("{pin}{}", u8::from(*high))).collect();
    format!("_{levels}")
}

/// Devices that drive one output edge: the fins of each and how many stand in series.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drive {
    pub fins: u32,
    pub depth: u32,
}

impl Drive {
    /// The n stack of an arc pulls its output down and the p stack pulls it up.
    pub fn of(cell: &Cell, arc: &Arc) -> (Drive, Drive) {
        (
            Drive { fins: cell.fins_of(Polarity::N), depth: arc.stack_n },
            Drive { fins: cell.fins_of(Polarity::P), depth: arc.stack_p },
        )
    }
}

/// Window and step of one point, from the fixed bounds of the cell table.
pub struct Timing {
    pub ramp_ps: f64,
    /// Window from the end of the input ramp that starts a falling or a rising output edge.
    pub fall_window_ps: f64,
    pub rise_window_ps: f64,
    pub step_ps: f64,
}

/// Each output edge is sized on the devices that drive it. Its window grows with the depth of
/// that stack and with the stages of the arc. Its step follows the edge itself, which lasts at
/// least the fast-drive time constant of the stack and, at a slow input, about the full ramp over
/// `ramp_to_edge_ratio`, and over `ramp_to_edge_ratio_per_stage` again for every further stage,
/// because each stage sharpens a slow edge. One transient gives both edges, so the point takes the
/// shorter step.
pub fn timing(
    table: &CellTable,
    conditions: &Conditions,
    fall: Drive,
    rise: Drive,
    stages: u32,
    point: &Point,
    doublings: usize,
) -> Result<Timing> {
    let simulation = &table.simulation;
    let by_depth = &simulation.window_time_constants_by_depth;
    for (edge, drive) in [("falling", fall), ("rising", rise)] {
        anyhow::ensure!(drive.fins >= 1, "{} fins cannot drive the {edge} output", drive.fins);
        anyhow::ensure!(drive.depth >= 1, "no device drives the {edge} output");
        anyhow::ensure!(
            drive.depth as usize <= by_depth.len(),
            "[simulation] window_time_constants_by_depth holds no window for the {edge} output's stack of {}",
            drive.depth
        );
    }
    anyhow::ensure!(stages >= 1, "an arc without a stage has no output edge");
    for (name, value) in [
        ("window_kohm_per_fin", simulation.window_kohm_per_fin),
        ("step_kohm_per_fin", simulation.step_kohm_per_fin),
        ("steps_per_edge", simulation.steps_per_edge),
        ("ramp_to_edge_ratio", simulation.ramp_to_edge_ratio),
        ("ramp_to_edge_ratio_per_stage", simulation.ramp_to_edge_ratio_per_stage),
    ]
    .into_iter()
    .chain(by_depth.iter().map(|value| ("window_time_constants_by_depth", *value)))
    {
        anyhow::ensure!(value.is_finite() && value > 0.0, "[simulation] {name} = {value} is not a positive number");
    }
    for (name, value) in [
        ("window_time_constants_per_stage", simulation.window_time_constants_per_stage),
        ("internal_ff", simulation.internal_ff),
    ] {
        anyhow::ensure!(value.is_finite() && value >= 0.0, "[simulation] {name} = {value} is not a number of at least 0");
    }

    let load_ff = load_farads(point.c_ff) * 1e15;
    let total_ff = load_ff + simulation.internal_ff;
    let ramp_ps = conditions.ramp_ps(point.s_ps, true);

    // Size the window on the slow bound of the driving stack
    let window = |drive: Drive| {
        let time_constants = by_depth[drive.depth as usize - 1] + simulation.window_time_constants_per_stage * (stages - 1) as f64;
        time_constants * simulation.window_kohm_per_fin / drive.fins as f64 * total_ff * 2f64.powi(doublings as i32)
    };

    // Step the shorter output edge
    let edge = |drive: Drive| {
        let fast_ps = simulation.step_kohm_per_fin * drive.depth as f64 / drive.fins as f64 * total_ff;
        let ratio = simulation.ramp_to_edge_ratio * simulation.ramp_to_edge_ratio_per_stage.powi(stages as i32 - 1);
        fast_ps.max(ramp_ps / ratio)
    };
    Ok(Timing {
        ramp_ps,
        fall_window_ps: window(fall),
        rise_window_ps: window(rise),
        step_ps: edge(fall).min(edge(rise)) / simulation.steps_per_edge,
    })
}

/// Measure chosen points of one arc in its first side state under a straight input ramp, outside
/// the grid sweep. The device benches use this, because the device gate and the textbook figures
/// assume a ramp.
pub fn measure_points(
    root: &Path,
    build: &Path,
    table: &CellTable,
    instance: &Instance,
    arc_index: usize,
    points: &[Point],
    simulator: &Simulator,
    conditions: &Conditions,
) -> Result<Vec<Measured>> {
    let arc = first_state(instance, arc_index)?;
    Ok(measure_state(root, build, table, instance, &arc, points, simulator, conditions, &Waveform::ramp())?.points)
}

/// Measure chosen points of one arc in one side state, outside the grid sweep.
pub fn measure_state(
    root: &Path,
    build: &Path,
    table: &CellTable,
    instance: &Instance,
    arc: &Arc,
    points: &[Point],
    simulator: &Simulator,
    conditions: &Conditions,
    input: &Waveform,
) -> Result<Swept> {
    let template = read_template(root, template_name(arc))?;
    let task = state_task(build, instance, arc, points, simulator, input)?;
    measure_chunk(&template, table, simulator, conditions, &task, 0, points)
}

/// Measure chosen points of one arc of a cell whose netlist is given, such as a test fixture.
pub fn measure_netlist(
    root: &Path,
    table: &CellTable,
    instance: &Instance,
    arc: &Arc,
    netlist_path: &Path,
    points: &[Point],
    simulator: &Simulator,
    conditions: &Conditions,
    input: &Waveform,
) -> Result<Swept> {
    let template = read_template(root, template_name(arc))?;
    let cell_text = std::fs::read_to_string(netlist_path).with_context(|| format!("reading {}", netlist_path.display()))?;
    let task = Task {
        instance,
        arc: arc.clone(),
        netlist_path: netlist_path.to_path_buf(),
        probe: probe_of(instance, arc, &cell_text)?,
        cell_text,
        points: points.to_vec(),
        input: input.clone(),
    };
    measure_chunk(&template, table, simulator, conditions, &task, 0, points)
}

/// The deck of one arc state as the sweep renders it, for tests that hold decks to a fixed text.
pub fn arc_deck(
    root: &Path,
    build: &Path,
    table: &CellTable,
    instance: &Instance,
    arc: &Arc,
    points: &[Point],
    simulator: &Simulator,
    conditions: &Conditions,
    doublings: usize,
    input: &Waveform,
) -> Result<String> {
    let template = read_template(root, template_name(arc))?;
    let task = state_task(build, instance, arc, points, simulator, input)?;
    render_arc(&template, table, simulator, conditions, &task, arc, points, doublings)
}

fn first_state(instance: &Instance, arc_index: usize) -> Result<Arc> {
    instance
        .cell
        .arc_states()?
        .into_iter()
        .find(|(index, _)| *index == arc_index)
        .map(|(_, arc)| arc)
        .with_context(|| format!("{} has no arc {arc_index}", instance.full_name()))
}

fn state_task<'a>(
    build: &Path,
    instance: &'a Instance,
    arc: &Arc,
    points: &[Point],
    simulator: &Simulator,
    input: &Waveform,
) -> Result<Task<'a>> {
    let cell = instance.full_name();
    let (netlist_path, cell_text) = netlist::prepare(&simulator.kit.netlist(instance.flavour), &cell, build)?;
    let probe = probe_of(instance, arc, &cell_text)?;
    Ok(Task {
        instance,
        arc: arc.clone(),
        netlist_path,
        cell_text,
        points: points.to_vec(),
        probe,
        input: input.clone(),
    })
}

/// Measured points of one job, with the number of them that settled only in a doubled window.
pub struct Swept {
    pub points: Vec<Measured>,
    pub doubled: usize,
}

fn measure_chunk(
    template: &str,
    table: &CellTable,
    simulator: &Simulator,
    conditions: &Conditions,
    task: &Task,
    chunk_index: usize,
    chunk: &[Point],
) -> Result<Swept> {
    let mut results: Vec<Option<Measured>> = vec![None; chunk.len()];
    let mut reasons: Vec<String> = vec![String::new(); chunk.len()];
    let mut doubled = 0;
    for doublings in 0..=table.simulation.window_doublings {
        let open: Vec<usize> = (0..chunk.len()).filter(|i| results[*i].is_none()).collect();
        if open.is_empty() {
            break;
        }
        let points: Vec<Point> = open.iter().map(|i| chunk[*i].clone()).collect();
        let arc = &task.arc;
        let name = format!(
            "arc_{}_{}_{}{}_c{chunk_index}_w{doublings}",
            conditions.corner.name,
            task.instance.full_name(),
            arc.pin,
            state_label(arc)
        );
        let deck = render_arc(template, table, simulator, conditions, task, arc, &points, doublings)?;
        let job = Job {
            name: name.clone(),
            deck,
            cell_text: task.cell_text.clone(),
            points: points.len(),
        };
        let outputs = simulator.run(&job)?;
        for (slot, output) in open.iter().zip(outputs) {
            let settle = table.simulation.settle_fraction * conditions.vdd;
            match output.and_then(|values| interpret(&values, &chunk[*slot], arc, conditions, settle)) {
                Ok(measured) => {
                    results[*slot] = Some(measured);
                    doubled += usize::from(doublings > 0);
                }
                Err(reason) => reasons[*slot] = format!("{reason} ({name})"),
            }
        }
    }
    let mut measured = Vec::new();
    for (slot, result) in results.into_iter().enumerate() {
        match result {
            Some(m) => measured.push(m),
            None => bail!(
                "{} pin {}{} at {} ps and {} fF failed after {} window doublings: {}",
                task.instance.full_name(),
                task.arc.pin,
                state_label(&task.arc),
                chunk[slot].s_ps,
                chunk[slot].c_ff,
                table.simulation.window_doublings,
                reasons[slot]
            ),
        }
    }
    Ok(Swept { points: measured, doubled })
}

/// The input's two edges under a driver waveform: each sample's time from the start of its edge
/// per ps of input transition, and the shares that bound the charge windows.
pub struct InputEdges {
    pub offsets: Vec<f64>,
    low: f64,
    half: f64,
    high: f64,
    span: f64,
}

/// Times of one point's input edges in ps: where the second edge starts, each edge's 10 %, 50 %
/// and 90 % crossings, and the end of the bench.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeTimes {
    pub second_edge: f64,
    pub low: [f64; 2],
    pub half: [f64; 2],
    pub high: [f64; 2],
    pub last: f64,
}

impl InputEdges {
    pub fn of(input: &Waveform, conditions: &Conditions) -> Result<InputEdges> {
        let t = &conditions.thresholds;
        ensure!(
            [t.slew_lower_rise, t.slew_lower_fall] == [10.0, 10.0]
                && [t.slew_upper_rise, t.slew_upper_fall] == [90.0, 90.0]
                && [t.input_rise, t.input_fall] == [50.0, 50.0]
                && t.slew_derate == 1.0,
            "the driver waveform is scaled on 10 to 90 % slews and a 50 % input threshold, which the library header does not use"
        );
        Ok(InputEdges {
            offsets: input.shares().iter().map(|&share| input.from_start(share)).collect::<Result<_>>()?,
            low: input.from_start(0.1)?,
            half: input.from_start(0.5)?,
            high: input.from_start(0.9)?,
            span: input.span(),
        })
    }

    /// Each window runs from the edge's 90 % crossing, but the next edge waits until the last
    /// breakpoint of this one and a step more, so that the waveform's times always increase.
    pub fn times(&self, s_ps: f64, first_window: f64, second_window: f64, step_ps: f64) -> EdgeTimes {
        let first = START_PS;
        let second = (first + self.high * s_ps + first_window).max(first + self.span * s_ps + step_ps);
        let last = (second + self.high * s_ps + second_window).max(second + self.span * s_ps + step_ps);
        EdgeTimes {
            second_edge: second,
            low: [first + self.low * s_ps, second + self.low * s_ps],
            half: [first + self.half * s_ps, second + self.half * s_ps],
            high: [first + self.high * s_ps, second + self.high * s_ps],
            last,
        }
    }
}

fn render_arc(
    template: &str,
    table: &CellTable,
    simulator: &Simulator,
    conditions: &Conditions,
    task: &Task,
    arc: &Arc,
    points: &[Point],
    doublings: usize,
) -> Result<String> {
    let t = &conditions.thresholds;
    let vdd = conditions.vdd;
    let rising_output_first = arc.sense == Sense::PositiveUnate;

    // input edges from the driver waveform, scaled so that 10 to 90 % takes the input transition
    let edges = InputEdges::of(&task.input, conditions)?;
    let mut input = Vec::new();
    for (share, offset) in task.input.shares().iter().zip(&edges.offsets) {
        input.push(format!("'tstart+{}*slew' {}", number(*offset), number(vdd * share)));
    }
    for (share, offset) in task.input.shares().iter().zip(&edges.offsets) {
        input.push(format!("'tedge+{}*slew' {}", number(*offset), number(vdd * (1.0 - share))));
    }

    // per-point vectors, in seconds and farads
    let mut columns: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    let (fall, rise) = Drive::of(&task.instance.cell, arc);
    for point in points {
        let timing = timing(table, conditions, fall, rise, arc.stages(), point, doublings)?;
        let (first_window, second_window) = if rising_output_first {
            (timing.rise_window_ps, timing.fall_window_ps)
        } else {
            (timing.fall_window_ps, timing.rise_window_ps)
        };
        let times = edges.times(point.s_ps, first_window, second_window, timing.step_ps);
        let mut push = |name, value: f64| columns.entry(name).or_default().push(value);
        push("slew_v", point.s_ps * 1e-12);
        push("load_v", load_farads(point.c_ff));
        push("step_v", timing.step_ps * 1e-12);
        push("edge_v", times.second_edge * 1e-12);
        push("low1_v", times.low[0] * 1e-12);
        push("half1_v", times.half[0] * 1e-12);
        push("high1_v", times.high[0] * 1e-12);
        push("low2_v", times.low[1] * 1e-12);
        push("half2_v", times.half[1] * 1e-12);
        push("high2_v", times.high[1] * 1e-12);

        // Stop half a step late. A stop time on the step grid after the input's last breakpoint
        // left ngspice a last step of 4e-26 s (BUFx8 R charge bench, "timestep too small").
        push("stop_v", (times.last + 0.5 * timing.step_ps) * 1e-12);

        // read the final level two steps before the end, so rounding of the last time point can't miss it
        push("end_v", (times.last - 2.0 * timing.step_ps) * 1e-12);
    }
    let mut vectors = String::new();
    for (name, values) in &columns {
        vectors.push_str(&compose(name, values));
    }

    // ports: supplies, the switching pin, static side pins, the output
    let cell = task.instance.full_name();
    let ports = netlist::ports(&task.cell_text, &cell)?;
    let (mapped, sides) = netlist::bench_nets(&ports, &arc.pin, &task.instance.cell.output, &arc.side, vdd)
        .with_context(|| format!("arc bench of {cell}"))?;

    let level = |pct: f64| number(vdd * pct / 100.0);
    let (out_edge1, out_edge2) = if rising_output_first { ("rise", "fall") } else { ("fall", "rise") };
    let (out1_from, out1_to, vout1) = if rising_output_first {
        (level(t.slew_lower_rise), level(t.slew_upper_rise), level(t.output_rise))
    } else {
        (level(t.slew_upper_fall), level(t.slew_lower_fall), level(t.output_fall))
    };
    let (out2_from, out2_to, vout2) = if rising_output_first {
        (level(t.slew_upper_fall), level(t.slew_lower_fall), level(t.output_fall))
    } else {
        (level(t.slew_lower_rise), level(t.slew_upper_rise), level(t.output_rise))
    };

    let mut values = simulation_values(&simulator.model_path(), conditions.temp, vdd);
    values.insert("NETLIST", task.netlist_path.display().to_string());
    values.insert("TSTART", format!("{}p", START_PS));
    values.insert("SIDES", sides);
    values.insert("PORTS", mapped.join(" "));
    values.insert("CELL", cell.clone());
    values.insert("VECTORS", vectors);
    values.insert("INPUT", input.join(" "));
    values.insert("INDICES", (0..points.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    values.insert("VIN1", level(t.input_rise));
    values.insert("VIN2", level(t.input_fall));
    values.insert("IN_EDGE1", "rise".to_string());
    values.insert("IN_EDGE2", "fall".to_string());
    values.insert("VOUT1", vout1);
    values.insert("VOUT2", vout2);
    values.insert("OUT_EDGE1", out_edge1.to_string());
    values.insert("OUT_EDGE2", out_edge2.to_string());
    values.insert("OUT1_FROM", out1_from);
    values.insert("OUT1_TO", out1_to);
    values.insert("OUT2_FROM", out2_from);
    values.insert("OUT2_TO", out2_to);

    // inner node of a two-stage arc: it falls at the first input edge and rises at the second
    if let Some(probe) = &task.probe {
        ensure!(arc.stages() == 2, "{cell} pin {}: only a two-stage arc probes an inner node", arc.pin);
        values.insert("PROBE", probe.to_ascii_lowercase());
        values.insert("VINNER1", level(t.output_fall));
        values.insert("VINNER2", level(t.output_rise));
        values.insert("INNER_EDGE1", "fall".to_string());
        values.insert("INNER_EDGE2", "rise".to_string());
        values.insert("INNER1_FROM", level(INNER_SPAN_PCT.1));
        values.insert("INNER1_TO", level(INNER_SPAN_PCT.0));
        values.insert("INNER2_FROM", level(INNER_SPAN_PCT.0));
        values.insert("INNER2_TO", level(INNER_SPAN_PCT.1));
    }
    render(template, &values)
}

/// Turn one RES record into a measured point, or say why the point must run again.
fn interpret(
    values: &BTreeMap<String, f64>,
    point: &Point,
    arc: &Arc,
    conditions: &Conditions,
    settle: f64,
) -> std::result::Result<Measured, String> {
    let get = |key: &str| values.get(key).copied().ok_or_else(|| format!("RES has no {key}"));
    let vdd = conditions.vdd;
    let rising_output_first = arc.sense == Sense::PositiveUnate;
    let (target1, target2) = if rising_output_first { (vdd, 0.0) } else { (0.0, vdd) };
    let v1 = get("v1")?;
    let v2 = get("v2")?;
    if (v1 - target1).abs() > settle || (v2 - target2).abs() > settle {
        return Err(format!("output not settled (ends at {v1:.4} V and {v2:.4} V)"));
    }
    let d1 = get("d1")? * 1e12;
    let t1 = conditions.table_transition(get("t1")? * 1e12);
    let d2 = get("d2")? * 1e12;
    let t2 = conditions.table_transition(get("t2")? * 1e12);
    let q1 = get("q1")?.abs() * 1e15;
    let q2 = get("q2")?.abs() * 1e15;
    let [w1, w2, h1, h2] = [get("w1")?, get("w2")?, get("h1")?, get("h2")?].map(|q| q.abs() * 1e15);
    // A slow input into a light load can switch the output before the input crosses its own
    // threshold, so a delay may be negative; a transition may not.
    for (name, value) in [("d1", d1), ("d2", d2)] {
        if !value.is_finite() {
            return Err(format!("{name} = {value} ps is not a number"));
        }
    }
    for (name, value) in [("t1", t1), ("t2", t2)] {
        if !(value > 0.0) {
            return Err(format!("{name} = {value} ps is not positive"));
        }
    }
    let (cell_rise, rise_transition, cell_fall, fall_transition) =
        if rising_output_first { (d1, t1, d2, t2) } else { (d2, t2, d1, t1) };
    let inner = if arc.stages() > 1 {
        let (e1, e2) = (get("e1")? * 1e12, get("e2")? * 1e12);
        let t = &conditions.thresholds;
        let (fall_span, rise_span) = (t.slew_upper_fall - t.slew_lower_fall, t.slew_upper_rise - t.slew_lower_rise);
        let inner_span = INNER_SPAN_PCT.1 - INNER_SPAN_PCT.0;
        let f1 = conditions.table_transition(get("f1")? * 1e12 * fall_span / inner_span);
        let f2 = conditions.table_transition(get("f2")? * 1e12 * rise_span / inner_span);
        if !(e1.is_finite() && e2.is_finite()) {
            return Err(format!("inner delays {e1} and {e2} ps are not numbers"));
        }
        if !(f1 > 0.0 && f2 > 0.0) {
            return Err(format!("inner transitions {f1} and {f2} ps are not positive"));
        }
        Some(InnerEdges { delay_fall: e1, fall_transition: f1, delay_rise: e2, rise_transition: f2 })
    } else {
        None
    };
    Ok(Measured {
        s_ps: point.s_ps,
        c_ff: point.c_ff,
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        charge_rise_fc: q1,
        charge_fall_fc: q2,
        window_rise_fc: w1,
        window_fall_fc: w2,
        half_rise_fc: h1,
        half_fall_fc: h2,
        inner,
    })
}

/// Measure one kit inverter: its DC transfer curve and its delays at the given loads.
pub fn measure_inverter(
    root: &Path,
    build: &Path,
    table: &CellTable,
    simulator: &Simulator,
    conditions: &Conditions,
    flavour: Flavour,
    size: u32,
    loads: &[f64],
) -> Result<DirectInverter> {
    let name = format!("INVx{size}");
    let cell = table
        .cells
        .iter()
        .find(|c| c.name == name)
        .with_context(|| format!("cells.toml has no {name}, which the device figures need"))?;
    ensure!(
        cell.fins == FINS_PER_SIZE * size,
        "{name} has {} fins in cells.toml, expected {}",
        cell.fins,
        FINS_PER_SIZE * size
    );
    let instance = Instance { cell: cell.clone(), flavour, model: false, direct: false };
    let arc = cell.arcs.first().with_context(|| format!("{name} has no arc in cells.toml"))?;
    let transfer = vtc::measure(root, build, simulator, conditions, &instance, arc, None)
        .with_context(|| format!("DC transfer curve of {}", instance.full_name()))?;
    let points: Vec<Point> = loads.iter().map(|&c_ff| Point { s_ps: INPUT_PS, c_ff }).collect();
    let measured = measure_points(root, build, table, &instance, 0, &points, simulator, conditions)
        .with_context(|| format!("delays of {}", instance.full_name()))?;
    Ok(DirectInverter {
        size,
        statics: transfer.figures,
        halving_shift_v: transfer.shift().abs(),
        delays: measured
            .iter()
            .map(|m| DelayPoint { c_ff: m.c_ff, tphl_ps: m.cell_fall, tplh_ps: m.cell_rise })
            .collect(),
        transitions: measured.iter().map(|m| (m.fall_transition, m.rise_transition)).collect(),
    })
}

/// Measure the kit inverters of every flavour: INVx1 at the training loads for the fit, then
/// INVx2, INVx4 and INVx8 at loads that the fit never sees.
pub fn measure_inverters(
    root: &Path,
    build: &Path,
    table: &CellTable,
    simulator: &Simulator,
    conditions: &Conditions,
) -> Result<Vec<FlavourInverters>> {
    let mut jobs: Vec<(Flavour, u32, Vec<f64>)> = Vec::new();
    for flavour in Flavour::ALL {
        jobs.push((flavour, 1, TRAINING_LOADS.to_vec()));
        for size in UNSEEN_SIZES {
            jobs.push((flavour, size, UNSEEN_LOADS_PER_DRIVE.iter().map(|c| c * size as f64).collect()));
        }
    }
    let measured = jobs
        .par_iter()
        .map(|(flavour, size, loads)| measure_inverter(root, build, table, simulator, conditions, *flavour, *size, loads))
        .collect::<Result<Vec<_>>>()?;
    let mut by_flavour = Vec::new();
    let mut iter = measured.into_iter();
    for flavour in Flavour::ALL {
        let training = iter.next().context("inverter measurements incomplete")?;
        let unseen: Vec<DirectInverter> = (0..UNSEEN_SIZES.len()).filter_map(|_| iter.next()).collect();
        ensure!(unseen.len() == UNSEEN_SIZES.len(), "inverter measurements incomplete");
        by_flavour.push(FlavourInverters { flavour: flavour.name().into(), training, unseen });
    }
    Ok(by_flavour)
}
