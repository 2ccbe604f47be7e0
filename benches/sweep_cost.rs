//! Sweep cost of INVx1 and a stacked cell

use anyhow::{bail, ensure, Context, Result};
use prinvo::arc::points::{self, Point};
use prinvo::cells::{kit_indices, Arc, CellTable, Instance};
use prinvo::kit::waveform::Waveform;
use prinvo::flow::sweep::{arc_points, measure_state, state_label};
use prinvo::kit::conditions::Conditions;
use prinvo::kit::{Corner, Kit};
use prinvo::spice::cache::Points;
use prinvo::spice::runner::Simulator;
use rayon::prelude::*;
use std::path::Path;
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

/// Cells swept when no cell is named on the command line.
const CELLS: [&str; 3] = ["INVx1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"];

/// At most two ngspice sessions run at once, because the machine's cores are shared.
const WORKERS: usize = 2;

/// Clock ticks per second of the times in /proc.
fn ticks_per_second() -> Result<f64> {
    let output = Command::new("getconf")
        .arg("CLK_TCK")
        .output()
        .context("running getconf CLK_TCK")?;
    let text = String::from_utf8_lossy(&output.stdout);
    let ticks: f64 = text
        .trim()
        .parse()
        .with_context(|| format!("getconf CLK_TCK printed '{}'", text.trim()))?;
    ensure!(ticks > 0.0, "getconf CLK_TCK printed {ticks}");
    Ok(ticks)
}

/// User plus system time of every child that has been waited for, in seconds.
fn children_seconds(ticks: f64) -> Result<f64> {
    let text = std::fs::read_to_string("/proc/self/stat").context("reading /proc/self/stat")?;

    // Count fields after the command name, which may hold spaces; cutime and cstime are fields 16 and 17.
    let rest = text
        .rsplit_once(')')
        .context("/proc/self/stat has no command name")?
        .1;
    let fields: Vec<&str> = rest.split_whitespace().collect();
    let field = |number: usize| -> Result<f64> {
        let text = fields
            .get(number - 3)
            .with_context(|| format!("/proc/self/stat has no field {number}"))?;
        text.parse::<f64>()
            .with_context(|| format!("field {number} of /proc/self/stat is '{text}'"))
    };
    Ok((field(16)? + field(17)?) / ticks)
}

/// Sessions, RES records and ngspice time points in a cache folder. A session with a failed
/// measurement is never cached, so its time points are not counted.
fn cached_time_points(cache: &Path) -> Result<(usize, usize, f64)> {
    let (mut sessions, mut records, mut time_points) = (0, 0, 0.0);
    for entry in std::fs::read_dir(cache).with_context(|| format!("reading {}", cache.display()))? {
        let path = entry?.path();
        if path.extension().and_then(|e| e.to_str()) != Some("json") {
            continue;
        }
        let text = std::fs::read_to_string(&path)?;
        let points: Points =
            serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
        for point in &points {
            let count = point.get("time_points").with_context(|| {
                format!("{} has a RES record without time_points", path.display())
            })?;
            time_points += count;
        }
        sessions += 1;
        records += points.len();
    }
    if sessions == 0 {
        bail!("no cache entry in {}", cache.display());
    }
    Ok((sessions, records, time_points))
}

/// The points that CI sweeps on a cell: every point of INVx1, which sets its own selection count,
/// and the training, unseen and selection points of every other arc state. The grid of a direct library in R is left
/// out for a stacked cell, so the figure compares across flavours.
fn state_points(table: &CellTable, instance: &Instance, index: &(Vec<f64>, Vec<f64>)) -> Result<Vec<Point>> {
    if instance.cell.selection_points.is_some() {
        return arc_points(table, instance, index, false);
    }
    let mut all = points::training(&index.0, &index.1);
    let unseen = points::unseen(&index.0, &index.1, table.unseen.seed, table.unseen.centres, table.unseen.random_points)?;
    all.extend(&unseen);
    all.extend(points::selection(&index.0, &index.1, table.selection.seed, instance.cell.selection_count(&table.selection), &unseen));
    all.extend(table.unseen.slow_points(index)?);
    all.extend(table.selection.slow_points(index)?);
    Ok(all)
}

fn sweep_cell(root: &Path, kit: &Kit, corner: &Corner, table: &CellTable, cell: &str, ticks: f64) -> Result<()> {
    // Start from an empty cache in a folder of its own
    let build = tempfile::tempdir()?;
    let simulator = Simulator::new(kit, corner, build.path())?;
    let conditions = Conditions::read(kit, corner)?;
    let instance = table.select(cell)?.remove(0);
    let indices = kit_indices(kit, corner, std::slice::from_ref(&instance))?;
    let index = indices
        .get(cell)
        .with_context(|| format!("no kit index for {cell}"))?;
    let points = state_points(table, &instance, index)?;
    let per_job = table.simulation.points_per_job.max(1);
    let mut jobs: Vec<(Arc, Vec<Point>)> = Vec::new();
    for (_, arc) in instance.cell.arc_states()? {
        for chunk in points.chunks(per_job) {
            jobs.push((arc.clone(), chunk.to_vec()));
        }
    }
    let swept = jobs.iter().map(|(_, chunk)| chunk.len()).sum::<usize>();
    eprintln!(
        "sweep_cost: {cell}, {swept} points of {} arc states in {} jobs on {WORKERS} workers",
        instance.cell.arc_states()?.len(),
        jobs.len()
    );

    // Sweep and time the ngspice children
    let input = Waveform::committed(root)?;
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(WORKERS)
        .build()?;
    let done = AtomicUsize::new(0);
    let doubled = AtomicUsize::new(0);
    let started = Instant::now();
    let before = children_seconds(ticks)?;
    pool.install(|| {
        jobs.par_iter()
            .try_for_each(|(arc, chunk)| -> Result<()> {
                let result = measure_state(
                    root,
                    build.path(),
                    table,
                    &instance,
                    arc,
                    chunk,
                    &simulator,
                    &conditions,
                    &input,
                )?;
                doubled.fetch_add(result.doubled, Ordering::SeqCst);
                let finished = done.fetch_add(1, Ordering::SeqCst) + 1;
                eprintln!(
                    "sweep_cost: {cell} {}{} job {finished}/{} done after {:.1} s",
                    arc.pin,
                    state_label(arc),
                    jobs.len(),
                    started.elapsed().as_secs_f64()
                );
                Ok(())
            })
    })?;
    let core_seconds = children_seconds(ticks)? - before;
    let wall_seconds = started.elapsed().as_secs_f64();

    // Report per point
    let (sessions, records, time_points) = cached_time_points(&build.path().join("cache"))?;
    println!("cell                      {cell}");
    println!("points                    {swept}");
    println!("ngspice sessions          {sessions}");
    ensure!(records >= swept, "the cache holds {records} records for {swept} points");
    println!("points run again          {}", doubled.load(Ordering::SeqCst));
    println!("core-seconds              {core_seconds:.2}");
    println!(
        "core-seconds per point    {:.4}",
        core_seconds / swept as f64
    );
    println!(
        "time points per point     {:.0}",
        time_points / swept as f64
    );
    println!("wall seconds              {wall_seconds:.1}");
    println!();
    Ok(())
}

fn main() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env()?;
    let corner = Corner::tt();
    let table = CellTable::read(&root.join("cells.toml"))?;

    // Take the cells from the command line, past the options that cargo bench passes
    let named: Vec<String> = std::env::args().skip(1).filter(|a| !a.starts_with("--")).collect();
    let selections: Vec<String> = if named.is_empty() {
        CELLS.iter().map(|c| c.to_string()).collect()
    } else {
        named
    };
    let mut cells = Vec::new();
    for selection in &selections {
        cells.extend(table.select(selection)?.iter().map(Instance::full_name));
    }
    let simulation = &table.simulation;
    eprintln!(
        "sweep_cost: {} at {}, steps_per_edge {}, ramp_to_edge_ratio {}, windows {:?} time constants by stack depth",
        cells.join(", "),
        corner.name,
        simulation.steps_per_edge,
        simulation.ramp_to_edge_ratio,
        simulation.window_time_constants_by_depth
    );
    let ticks = ticks_per_second()?;
    for cell in &cells {
        sweep_cell(root, &kit, &corner, &table, cell, ticks)?;
    }
    Ok(())
}
