//! Path study

use crate::artefacts::pending::{pending_keys, read_pending};
use crate::artefacts::{charges_path, liberty_folder, models_path};
use crate::cells::CellTable;
use crate::flow::report::run_name;
use crate::kit::conditions::Conditions;
use crate::kit::waveform::Waveform;
use crate::kit::{Corner, Kit};
use crate::paths::bench::{Bench, SpiceResult};
use crate::paths::circuit::Circuit;
use crate::paths::compare::{edge_name, judge, pair_path, pending_misses, worst, Pairing, INPUT_EDGES, PATH_LIMIT_PCT};
use crate::paths::libraries::{read_charges, shipped_files, with_capacitance, written_files, CAPACITANCES};
use crate::paths::sta::{time_path, StaReport, Templates};
use crate::paths::table::{PathSpec, PathTable};
use crate::spice::deck::read_template;
use crate::spice::runner::Simulator;
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Libraries of the main table, in column order.
pub const LIBRARIES: [&str; 3] = ["model", "direct", "shipped"];

/// Cell of the sized chains whose fit gives γ, and the stage ratios that they aim at.
const SIZED_INVERTER: &str = "INVx1_ASAP7_75t_R";

/// How one library came out on one path.
#[derive(Clone, Debug)]
pub enum Timing {
    Timed(StaReport),
    /// The cells whose file the library lacks.
    Missing(Vec<String>),
}

/// Everything measured on one path.
pub struct PathResult {
    pub spec: PathSpec,
    pub cells: Vec<String>,
    pub spice: SpiceResult,
    /// Library label (`model`, `direct`, `shipped`, `model window_ff`, ...) to its timing.
    pub timings: BTreeMap<String, Timing>,
}

/// Where the runs of one invocation come from and go to.
pub struct Setup<'a> {
    pub root: &'a Path,
    pub build: &'a Path,
    pub table: &'a CellTable,
    pub kit: &'a Kit,
    pub corner: &'a Corner,
    pub simulator: &'a Simulator,
    pub conditions: &'a Conditions,
    /// Cell set whose pending rows apply (`ci`, `all`, or `cells` for a list of names).
    pub set: &'a str,
    /// The command line, for the report.
    pub command: String,
}

pub fn paths_folder(build: &Path) -> PathBuf {
    build.join("paths")
}

/// Simulate and time the paths, write the results and, for the whole table, the report. With
/// `check`, fail on every miss of the path gate.
pub fn run(setup: &Setup, only: Option<&str>, check: bool) -> Result<()> {
    let table = PathTable::read(&setup.root.join("paths/paths.toml"), setup.table)?;
    let selected: Vec<&PathSpec> = match only {
        Some(name) => vec![table.paths.iter().find(|p| p.name == name).with_context(|| format!("paths/paths.toml has no path {name}"))?],
        None => table.paths.iter().collect(),
    };
    let transition = table.settings.input_transition_ps;
    let input = Waveform::committed(setup.root)?;
    let folder = paths_folder(setup.build);
    std::fs::create_dir_all(&folder)?;

    // simulate each path in one ngspice session on the pool
    eprintln!("paths: {} paths in ngspice, one session each", selected.len());
    let template = read_template(setup.root, "path.sp")?;
    let spice: Vec<Result<SpiceResult>> = selected
        .par_iter()
        .map(|path| {
            let bench = Bench::new(&template, path, setup.table, setup.simulator, setup.build)?;
            let result = bench.run(setup.simulator, setup.table, setup.conditions, &input, transition)?;
            eprintln!(
                "paths: {} in ngspice, out {} {:.2} ps after a rising input and {} {:.2} ps after a falling one",
                path.name,
                edge_name(result.edges[0].output_rises),
                result.edges[0].delay_ps,
                edge_name(result.edges[1].output_rises),
                result.edges[1].delay_ps
            );
            Ok(result)
        })
        .collect();
    let mut results = Vec::new();
    for (path, spice) in selected.iter().zip(spice) {
        let spice = spice.with_context(|| format!("path {} in ngspice", path.name))?;
        let cells = Circuit::of(path, setup.table)?.cells();
        results.push(PathResult { spec: (*path).clone(), cells, spice, timings: BTreeMap::new() });
    }

    // gather the library files of every path
    let mut jobs: Vec<(usize, String, Vec<PathBuf>)> = Vec::new();
    for (index, result) in results.iter_mut().enumerate() {
        for kind in ["model", "direct"] {
            match written_files(&liberty_folder(setup.build, kind, &setup.corner.name), &result.cells) {
                Ok(files) => jobs.push((index, kind.to_string(), files)),
                Err(missing) => {
                    result.timings.insert(kind.to_string(), Timing::Missing(missing));
                }
            }
        }
        jobs.push((index, "shipped".into(), shipped_files(setup.kit, setup.corner, setup.table, &result.cells)?));
    }

    // with every path, the written libraries again with each pin capacitance of the charge bench
    if only.is_none() {
        jobs.extend(capacitance_jobs(setup, &results)?);
    }

    // time every path with every library in Yosys and OpenSTA on the pool
    eprintln!("paths: {} timing runs in Yosys and OpenSTA", jobs.len());
    let templates = Templates::project(setup.root)?;
    let timed: Vec<Result<StaReport>> = jobs
        .par_iter()
        .map(|(index, label, files)| {
            let path = &results[*index];
            let place = folder.join(label.replace(' ', "-")).join(&path.spec.name);
            time_path(&templates, &Circuit::of(&path.spec, setup.table)?, files, transition, &place)
                .with_context(|| format!("path {} with the {label} library", path.spec.name))
        })
        .collect();
    for ((index, label, _), report) in jobs.iter().zip(timed) {
        results[*index].timings.insert(label.clone(), Timing::Timed(report?));
    }

    // write the results, and the report where every path ran
    write_results(&folder.join("results.csv"), &results)?;
    eprintln!("paths: wrote build/paths/results.csv");
    if only.is_none() {
        let report = report(setup, &results, transition)?;
        let path = setup.root.join("reports/paths.md");
        std::fs::write(&path, report).with_context(|| format!("writing {}", path.display()))?;
        eprintln!("paths: wrote reports/paths.md");
    }

    // gate: every complete path against ngspice, and the pending rows of the rest
    let misses = gate(setup, &results)?;
    if misses.is_empty() {
        eprintln!(
            "paths: the path gate passed, every path that the model library holds is within {PATH_LIMIT_PCT} % of ngspice on both input edges and every other path stands in signoff/pending"
        );
        return Ok(());
    }
    if check {
        bail!("path gate failed:\n  {}", misses.join("\n  "));
    }
    for miss in &misses {
        eprintln!("paths: miss: {miss}");
    }
    Ok(())
}

/// The gate's misses over the paths that ran.
fn gate(setup: &Setup, results: &[PathResult]) -> Result<Vec<String>> {
    let pending = pending_keys(&read_pending(setup.root)?);
    let mut misses = Vec::new();
    let mut missing = Vec::new();
    for result in results {
        match result.timings.get("model") {
            Some(Timing::Timed(report)) => {
                missing.push((result.spec.name.clone(), Vec::new()));
                misses.extend(judge(&result.spec.name, &result.spice.edges, &pair_path(&result.spice.edges, report)));
            }
            Some(Timing::Missing(cells)) => {
                eprintln!("paths: {} is not timed with the model library, which lacks {}", result.spec.name, cells.join(", "));
                missing.push((result.spec.name.clone(), cells.clone()));
            }
            None => bail!("path {} has no model library result", result.spec.name),
        }
    }
    misses.extend(pending_misses(setup.set, &missing, &pending));
    Ok(misses)
}

/// Temporary copies of both written libraries with each pin capacitance of `build/lib/charges.csv`
/// under `build/paths/capacitance/`, and a timing job for every path that a copy holds.
fn capacitance_jobs(setup: &Setup, results: &[PathResult]) -> Result<Vec<(usize, String, Vec<PathBuf>)>> {
    let charges_file = charges_path(setup.build);
    let charges = std::fs::read_to_string(&charges_file).with_context(|| format!("reading {}", charges_file.display()))?;
    let mut jobs = Vec::new();
    for kind in ["model", "direct"] {
        for (column, what) in CAPACITANCES {
            let pins = read_charges(&charges, column).with_context(|| format!("in {}", charges_file.display()))?;
            let label = format!("{kind} {column}");
            let copies = paths_folder(setup.build).join("capacitance").join(format!("{kind}-{column}"));
            std::fs::create_dir_all(&copies)?;
            for (index, result) in results.iter().enumerate() {
                if matches!(result.timings.get(kind), Some(Timing::Missing(_))) {
                    continue;
                }
                let mut files = Vec::new();
                for cell in &result.cells {
                    let source = liberty_folder(setup.build, kind, &setup.corner.name).join(format!("{cell}.lib"));
                    let text = std::fs::read_to_string(&source).with_context(|| format!("reading {}", source.display()))?;
                    let note = format!("Temporary copy of {} by prinvo paths, with the pin capacitance of charges.csv column {column} ({what})", source.display());
                    let copy = copies.join(format!("{cell}.lib"));
                    std::fs::write(&copy, with_capacitance(&text, cell, &pins, &note)?)?;
                    files.push(copy);
                }
                jobs.push((index, label.clone(), files));
            }
        }
    }
    Ok(jobs)
}

/// One row per path, library and input edge.
fn write_results(file: &Path, results: &[PathResult]) -> Result<()> {
    let mut text = String::from("path,library,input,spice_output,spice_ps,sta_output,sta_ps,error_pct,state\n");
    for result in results {
        for (label, timing) in &result.timings {
            for (slot, input) in ["rise", "fall"].iter().enumerate() {
                let spice = &result.spice.edges[slot];
                let (sta_output, sta_ps, error, state) = match timing {
                    Timing::Missing(cells) => (String::new(), String::new(), String::new(), format!("missing {}", cells.join(";"))),
                    Timing::Timed(report) => match &pair_path(&result.spice.edges, report)[slot] {
                        Pairing::Agree { arrival_ps, error_pct } => {
                            (edge_word(spice.output_rises).into(), format!("{arrival_ps:.4}"), format!("{error_pct:.3}"), "agree".into())
                        }
                        Pairing::NoPath => (String::new(), String::new(), String::new(), "no path".into()),
                        Pairing::Disagree { sta_rises } => (edge_word(*sta_rises).into(), String::new(), String::new(), "edge disagrees".into()),
                    },
                };
                writeln!(
                    text,
                    "{},{label},{input},{},{:.4},{sta_output},{sta_ps},{error},{state}",
                    result.spec.name,
                    edge_word(spice.output_rises),
                    spice.delay_ps
                )?;
            }
        }
    }
    std::fs::write(file, text).with_context(|| format!("writing {}", file.display()))
}

fn edge_word(rises: bool) -> &'static str {
    if rises {
        "rise"
    } else {
        "fall"
    }
}

/// A table cell: STA's arrival with its error, or why there is none.
fn cell_text(result: &PathResult, label: &str, slot: usize) -> String {
    match result.timings.get(label) {
        None => "not run".into(),
        Some(Timing::Missing(_)) => "not in library".into(),
        Some(Timing::Timed(report)) => match &pair_path(&result.spice.edges, report)[slot] {
            Pairing::Agree { arrival_ps, error_pct } => format!("{arrival_ps:.2} ({error_pct:+.1} %)"),
            Pairing::NoPath => "no path".into(),
            Pairing::Disagree { sta_rises } => format!("out {} (edge disagrees)", edge_name(*sta_rises)),
        },
    }
}

/// Input capacitance of a pin in a written Liberty file, in fF.
pub fn pin_capacitance(text: &str, pin: &str) -> Result<f64> {
    let start = text.find(&format!("pin ({pin}) {{")).with_context(|| format!("no pin {pin}"))?;
    let body = &text[start..];
    let end = body.find('}').context("pin group not closed")?;
    for line in body[..end].lines() {
        if let Some(value) = line.trim().strip_prefix("capacitance : ") {
            return value.trim_end_matches(';').trim().parse::<f64>().with_context(|| format!("pin {pin} capacitance '{value}'"));
        }
    }
    bail!("pin {pin} has no capacitance")
}

/// The stage ratio with self-loading: ρ = exp(1 + γ/ρ), found by bisection (the difference
/// ρ - exp(1 + γ/ρ) rises with ρ).
pub fn optimum_ratio(gamma: f64) -> Result<f64> {
    ensure!(gamma.is_finite() && gamma >= 0.0, "γ = {gamma} is not a ratio of capacitances");
    let difference = |rho: f64| rho - (1.0 + gamma / rho).exp();
    let (mut low, mut high) = (1.0, 100.0);
    ensure!(difference(low) < 0.0 && difference(high) > 0.0, "no stage ratio between 1 and 100 solves ρ = exp(1 + γ/ρ) for γ = {gamma}");
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if difference(middle) > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// Mean Cp of the delay tables of one cell in `build/lib/models.json`, in fF.
fn delay_cp(models: &serde_json::Value, cell: &str) -> Result<(f64, usize)> {
    let entries = models.get(cell).and_then(|v| v.as_array()).with_context(|| format!("models.json holds no {cell}"))?;
    let mut values = Vec::new();
    for entry in entries {
        let table = entry.get(2).context("a models.json entry has no table")?;
        let kind = table.get("kind").and_then(|k| k.as_str()).with_context(|| format!("a models.json entry of {cell} has no kind"))?;
        if kind == "CellRise" || kind == "CellFall" {
            let cp = table
                .pointer("/model/Single/cp_ff")
                .and_then(|v| v.as_f64())
                .with_context(|| format!("the {kind} model of {cell} is not a single stage with cp_ff"))?;
            values.push(cp);
        }
    }
    ensure!(!values.is_empty(), "models.json holds no delay table of {cell}");
    Ok((values.iter().sum::<f64>() / values.len() as f64, values.len()))
}

/// The report: the path table, the pin capacitance table and the sized chains.
fn report(setup: &Setup, results: &[PathResult], transition: f64) -> Result<String> {
    let run = run_name(setup.root, &setup.command);
    let mut text = String::new();
    writeln!(text, "# Path study\n")?;
    writeln!(
        text,
        "This report is generated by `prinvo paths` from `paths/paths.toml`, the libraries under `build/lib` and the project's own ngspice runs, and it is written again by every run of the whole table. Every figure comes from {run}. ngspice ran the kit's BSIM-CMG models (`{}`) at {} V and a simulated temperature of {} °C on the kit's `.sp` netlists with their extracted parasitics, one session a path. The FF and SS model files were not run.\n",
        setup.corner.model_file, setup.corner.vdd, setup.corner.temp
    )?;
    writeln!(
        text,
        "Each path is structural Verilog of kit cells, read by Yosys against each library and timed in OpenSTA with a {transition} ps input transition and the path's own load, for a rising and a falling input. The side inputs are constants (`set_case_analysis` in OpenSTA, DC sources in ngspice), and OpenSTA times each stage with the `when` group that they select (`sta_cond_default_arcs_enabled 0`). In ngspice the input follows the committed driver waveform (`lib/waveform/{}.toml`) with the same 10 to 90 % time, rising and then falling. A delay is from the input's 50 % crossing to the output's. Each input edge is paired with the output edge that follows it in each tool, so a flipped sense shows as an edge that disagrees or as no path. An error is STA's arrival over the ngspice delay, less one, and the gate holds the model library within {PATH_LIMIT_PCT} % on both input edges of every path that it holds.\n",
        setup.corner.name
    )?;

    // runs
    writeln!(text, "## Runs\n")?;
    writeln!(text, "| column | source |")?;
    writeln!(text, "|---|---|")?;
    writeln!(text, "| SPICE | ngspice, one session a path, in {run} |")?;
    let run_file = crate::flow::library::library_run_path(setup.build);
    let library_run = std::fs::read_to_string(&run_file).with_context(|| format!("reading {}, which names the run that wrote the libraries", run_file.display()))?;
    let library_run = library_run.trim();
    writeln!(text, "| model | `build/lib/model/{}/*.lib`, written by {library_run} and timed in OpenSTA by {run} |", setup.corner.name)?;
    writeln!(text, "| direct | `build/lib/direct/{}/*.lib`, written by {library_run} and timed in OpenSTA by {run} |", setup.corner.name)?;
    writeln!(
        text,
        "| shipped | the kit's NLDM files under `$FLOW_HOME/platforms/asap7/lib/NLDM`, read in place for timing only, timed in OpenSTA by {run}. The kit's files declare a near-ramp driver waveform (PreDriver20.5), while the first stage in ngspice sees the project's driver waveform, so that stage carries the difference as well |"
    )?;
    writeln!(text)?;

    // main table
    writeln!(text, "## Paths\n")?;
    writeln!(text, "Delays are in ps, with the error in %. \"not in library\" marks a library that lacks a cell of the path.\n")?;
    writeln!(text, "| path | kind | input | output | SPICE (ps) | model | direct | shipped |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for result in results {
        for (slot, input) in ["rise", "fall"].iter().enumerate() {
            let spice = &result.spice.edges[slot];
            let cells: Vec<String> = LIBRARIES.iter().map(|label| cell_text(result, label, slot)).collect();
            writeln!(
                text,
                "| {} | {} | {input} | {} | {:.2} | {} |",
                result.spec.name,
                result.spec.kind,
                edge_word(spice.output_rises),
                spice.delay_ps,
                cells.join(" | ")
            )?;
        }
    }
    writeln!(text)?;

    // cells left out and the worst path
    let left_out: Vec<String> = results
        .iter()
        .filter_map(|r| match r.timings.get("model") {
            Some(Timing::Missing(cells)) => Some(format!("{} (lacks {})", r.spec.name, cells.join(", "))),
            _ => None,
        })
        .collect();
    let mut errors = Vec::new();
    for result in results {
        if let Some(Timing::Timed(report)) = result.timings.get("model") {
            for (slot, pairing) in pair_path(&result.spice.edges, report).iter().enumerate() {
                if let Pairing::Agree { error_pct, .. } = pairing {
                    errors.push((result.spec.name.as_str(), INPUT_EDGES[slot], *error_pct));
                }
            }
        }
    }
    match worst(&errors) {
        Some((path, edge, error)) => writeln!(text, "The largest error of the model library is {error:+.2} % on {path} with a {edge} input.")?,
        None => writeln!(text, "The model library times none of the paths.")?,
    }
    if left_out.is_empty() {
        writeln!(text, "The model library holds every cell of every path.\n")?;
    } else {
        writeln!(text, "The model library of this run lacks cells of {} paths, which the gate does not judge and `signoff/pending` lists: {}.\n", left_out.len(), left_out.join("; "))?;
    }

    // pin capacitance table
    writeln!(text, "## Pin capacitance\n")?;
    writeln!(
        text,
        "The written libraries are timed again with each pin capacitance of the charge bench in place of `capacitance`, `rise_capacitance` and `fall_capacitance` (columns of `build/lib/charges.csv`: the charge between the input's 10 and 90 % crossings, up to its 50 % crossing, and over the full swing, each over its share of VDD). No measurement changes. The slew-window column is the libraries' own definition and repeats the path table.\n"
    )?;
    let mut header = vec!["path".to_string(), "input".to_string(), "SPICE (ps)".to_string()];
    let mut labels = Vec::new();
    for kind in ["model", "direct"] {
        for (column, what) in CAPACITANCES {
            header.push(format!("{kind}, {what}"));
            labels.push((kind, format!("{kind} {column}")));
        }
    }
    writeln!(text, "| {} |", header.join(" | "))?;
    writeln!(text, "|{}", "---|".repeat(header.len()))?;
    for result in results {
        for (slot, input) in ["rise", "fall"].iter().enumerate() {
            let cells: Vec<String> = labels
                .iter()
                .map(|(kind, label)| {
                    match result.timings.get(*kind) {
                        Some(Timing::Missing(_)) => "not in library".to_string(),
                        _ => cell_text(result, label, slot),
                    }
                })
                .collect();
            writeln!(text, "| {} | {input} | {:.2} | {} |", result.spec.name, result.spice.edges[slot].delay_ps, cells.join(" | "))?;
        }
    }
    writeln!(text)?;

    // sized chains
    text.push_str(&sized_section(setup, results)?);
    Ok(text)
}

/// Stage ratios achieved, least-delay chains and the optimum ratio of the sized chains.
fn sized_section(setup: &Setup, results: &[PathResult]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "## Sized chains\n")?;
    // input capacitances from the charge bench, which both libraries write, so a cell left out of
    // the model library still has its value
    let charges_file = charges_path(setup.build);
    let charges = std::fs::read_to_string(&charges_file).with_context(|| format!("reading {}", charges_file.display()))?;
    let windows = read_charges(&charges, CAPACITANCES[0].0).with_context(|| format!("in {}", charges_file.display()))?;
    let capacitance = |cell: &str| -> Result<f64> {
        let (rise, fall) = windows.get(&(cell.to_string(), "A".to_string())).with_context(|| format!("{} has no pin A of {cell}", charges_file.display()))?;
        Ok(0.5 * (rise + fall))
    };
    let sized: Vec<&PathResult> = results.iter().filter(|r| r.spec.kind == "sized").collect();
    ensure!(!sized.is_empty(), "the path table holds no sized chain");

    writeln!(
        text,
        "Each chain starts at INVx1 and ends at 16 INVx1 inputs. A ratio is the input capacitance of the next stage (or of the load) over that of the stage, with the slew-window capacitance of pin A from the charge bench, which both libraries write. A delay is the mean of the two input edges.\n"
    )?;
    writeln!(text, "| path | stages | input capacitances (fF) | ratios achieved | mean ratio | SPICE (ps) | model (ps) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let mut spice_means = Vec::new();
    let mut sta_means = Vec::new();
    for result in &sized {
        let mut capacitances = Vec::new();
        for stage in &result.spec.stages {
            capacitances.push(capacitance(&stage.cell)?);
        }
        let loads = result.spec.end_loads.as_ref().context("a sized chain has no end loads")?;
        capacitances.push(capacitance(&loads.cell)? * loads.count as f64 + result.spec.load_ff);
        let ratios: Vec<f64> = capacitances.windows(2).map(|pair| pair[1] / pair[0]).collect();
        let mean_ratio = (capacitances[capacitances.len() - 1] / capacitances[0]).powf(1.0 / ratios.len() as f64);
        let spice_mean = (result.spice.edges[0].delay_ps + result.spice.edges[1].delay_ps) / 2.0;
        let sta_mean = match result.timings.get("model") {
            Some(Timing::Timed(report)) => match (&report[0], &report[1]) {
                (Some(rise), Some(fall)) => Some((rise.arrival_ps + fall.arrival_ps) / 2.0),
                _ => None,
            },
            _ => None,
        };
        spice_means.push((result.spec.name.as_str(), mean_ratio, spice_mean));
        if let Some(value) = sta_mean {
            sta_means.push((result.spec.name.as_str(), mean_ratio, value));
        }
        let stages: Vec<&str> = result.spec.stages.iter().map(|s| s.cell.split_once('_').map_or(s.cell.as_str(), |(base, _)| base)).collect();
        writeln!(
            text,
            "| {} | {} | {} | {} | {mean_ratio:.2} | {spice_mean:.2} | {} |",
            result.spec.name,
            stages.join(", "),
            capacitances.iter().map(|c| format!("{c:.3}")).collect::<Vec<_>>().join(", "),
            ratios.iter().map(|r| format!("{r:.2}")).collect::<Vec<_>>().join(", "),
            sta_mean.map_or("not timed".to_string(), |v| format!("{v:.2}"))
        )?;
    }
    writeln!(text)?;

    let least = |means: &[(&str, f64, f64)]| -> Option<(String, f64, f64)> {
        means.iter().min_by(|a, b| a.2.total_cmp(&b.2)).map(|(name, ratio, value)| (name.to_string(), *ratio, *value))
    };
    let name = |least: &Option<(String, f64, f64)>| {
        least.as_ref().map_or("none".to_string(), |(name, ratio, value)| format!("{name} (mean ratio {ratio:.2}, {value:.2} ps)"))
    };
    writeln!(
        text,
        "The least mean delay in SPICE is on {}, and in STA with the model library on {}. The kit's sizes fix the ratios of these four chains, so the least-delay chain brackets the optimum rather than finding it.\n",
        name(&least(&spice_means)),
        name(&least(&sta_means))
    )?;
    let nearest = |target: f64| {
        spice_means
            .iter()
            .min_by(|a, b| (a.1 / target).ln().abs().total_cmp(&(b.1 / target).ln().abs()))
            .map_or("none".to_string(), |(name, ratio, _)| format!("{name} ({ratio:.2})"))
    };
    match gamma(setup) {
        Ok((cp, cin, count)) => {
            let gamma = cp / cin;
            let rho = optimum_ratio(gamma)?;
            writeln!(
                text,
                "γ is the parasitic of INVx1 R over its input capacitance: the mean Cp of its {count} fitted delay tables in `build/lib/models.json` ({cp:.3} fF) over the `capacitance` of pin A in its model library file ({cin:.3} fF), so γ = {gamma:.3}. The optimum with self-loading, ρ = exp(1 + γ/ρ), is then ρ = {rho:.2}, against e = {:.2} without it. The chain nearest e in mean ratio is {}, and the chain nearest ρ is {}.\n",
                std::f64::consts::E,
                nearest(std::f64::consts::E),
                nearest(rho)
            )?;
        }
        Err(error) => bail!("γ of the sized chains: {error:#}"),
    }
    Ok(text)
}

/// Mean delay Cp of INVx1 R, its input capacitance and the number of tables, from the model fit.
fn gamma(setup: &Setup) -> Result<(f64, f64, usize)> {
    let file = models_path(setup.build);
    let models: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&file).with_context(|| format!("reading {}", file.display()))?)
        .with_context(|| format!("parsing {}", file.display()))?;
    let (cp, count) = delay_cp(&models, SIZED_INVERTER)?;
    let liberty = liberty_folder(setup.build, "model", &setup.corner.name).join(format!("{SIZED_INVERTER}.lib"));
    let cin = pin_capacitance(&std::fs::read_to_string(&liberty).with_context(|| format!("reading {}", liberty.display()))?, "A")?;
    Ok((cp, cin, count))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn optimum_with_self_loading() {
        eprintln!("paths: ρ = exp(1 + γ/ρ) gives e at γ = 0 and 3.59 at γ = 1");
        assert!((optimum_ratio(0.0).unwrap() - std::f64::consts::E).abs() < 1e-9);
        let rho = optimum_ratio(1.0).unwrap();
        assert!((rho - (1.0 + 1.0 / rho).exp()).abs() < 1e-9);
        assert!((rho - 3.59).abs() < 0.01, "{rho}");
        assert!(optimum_ratio(-1.0).is_err());
        assert!(optimum_ratio(f64::NAN).is_err());
    }

    #[test]
    fn pin_capacitance_read() {
        eprintln!("paths: pin capacitance of pin A, and a missing pin fails");
        let text = "pin (A) {\n  direction : input;\n  capacitance : 0.52;\n  rise_capacitance : 0.5;\n}\npin (Y) {\n}\n";
        assert_eq!(pin_capacitance(text, "A").unwrap(), 0.52);
        assert!(pin_capacitance(text, "B").is_err());
        assert!(pin_capacitance(text, "Y").is_err());
    }
}
