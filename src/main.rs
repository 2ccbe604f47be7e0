//! Prinvo command line

use anyhow::{bail, Context, Result};
use clap::{Parser, Subcommand};
use prinvo::artefacts::pending::read_pending;
use prinvo::cells::{kit_indices, CellTable, FULL_SET};
use prinvo::flow;
use prinvo::kit::conditions::Conditions;
use prinvo::kit::waveform::Waveform;
use prinvo::kit::{project_root, Corner, Kit};
use prinvo::spice::runner::Simulator;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "prinvo", about = "First-order CMOS models of ASAP7 cells, fitted to ngspice and written as NLDM Liberty")]
struct Cli {
    /// Corner to characterise (tt; ff and ss are not built yet)
    #[arg(long, default_value = "tt", global = true)]
    corner: String,
    /// Worker threads, each with its own run folder and one ngspice at a time
    #[arg(long, global = true)]
    jobs: Option<usize>,
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Fit the device parameters of every flavour
    Devices {
        /// Fail when a fitted figure misses its limit
        #[arg(long)]
        check: bool,
    },
    /// Measure every arc of the selected cells
    Sweep {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
    /// Fit the arc models and write the model and direct libraries
    Library {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
    /// The accuracy gate on what the library step wrote
    Check {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
    /// Write the reports
    Report {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
    /// Map the adder and parity design with each written library and prove it equal to the source
    Map {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
    /// Measure the driver waveform and write lib/waveform/tt.toml
    Waveform {
        /// Compare with the committed file instead of writing it
        #[arg(long)]
        check: bool,
    },
    /// Simulate the paths of paths/paths.toml and time them with each library
    Paths {
        /// Cell set whose pending rows apply (ci or all)
        #[arg(long, default_value = "ci")]
        cells: String,
        /// Run one path alone, without the report
        #[arg(long)]
        path: Option<String>,
        /// Fail when a path misses the path gate
        #[arg(long)]
        check: bool,
    },
    /// Devices, sweep, library, check, report, map and paths for a cell set
    Run {
        #[arg(long, default_value = "ci")]
        cells: String,
    },
}

struct Context_ {
    root: PathBuf,
    build: PathBuf,
    table: CellTable,
    kit: Kit,
    corner: Corner,
}

fn setup(cli: &Cli) -> Result<Context_> {
    let root = project_root()?;
    let table = CellTable::read(&root.join("cells.toml"))?;
    let kit = Kit::from_env()?;
    let corner = Corner::by_name(&cli.corner)?;
    if corner.name != "tt" {
        bail!("corner {} is not built yet; only tt is characterised", corner.name);
    }
    kit.check_files(&corner)?;
    Ok(Context_ {
        build: root.join("build"),
        root,
        table,
        kit,
        corner,
    })
}

fn main() {
    if let Err(error) = run() {
        eprintln!("prinvo: error: {error:#}");
        std::process::exit(1);
    }
}

fn run() -> Result<()> {
    let cli = Cli::parse();
    if let Some(jobs) = cli.jobs {
        rayon::ThreadPoolBuilder::new()
            .num_threads(jobs)
            .build_global()
            .context("starting the worker pool")?;
    }
    let context = setup(&cli)?;
    let simulator = || Simulator::new(&context.kit, &context.corner, &context.build);
    let conditions = || Conditions::read(&context.kit, &context.corner);
    match &cli.command {
        Command::Devices { check } => devices(&context, &simulator()?, &conditions()?, *check),
        Command::Sweep { cells } => sweep(&context, &simulator()?, &conditions()?, cells),
        Command::Library { cells } => library(&context, &conditions()?, cells),
        Command::Check { cells } => check(&context, cells),
        Command::Report { cells } => report(&context, cells),
        Command::Map { cells } => map(&context, cells),
        Command::Waveform { check } => waveform(&context, &simulator()?, &conditions()?, *check),
        Command::Paths { cells, path, check } => paths(&context, &simulator()?, &conditions()?, cells, path.as_deref(), *check),
        Command::Run { cells } => {
            let simulator = simulator()?;
            let conditions = conditions()?;
            devices(&context, &simulator, &conditions, true)?;
            driver_waveform(&context, &simulator, &conditions, cells)?;
            sweep(&context, &simulator, &conditions, cells)?;
            library(&context, &conditions, cells)?;
            check(&context, cells)?;
            report(&context, cells)?;
            map(&context, cells)?;
            paths(&context, &simulator, &conditions, cells, None, true)
        }
    }
}

fn devices(context: &Context_, simulator: &Simulator, conditions: &Conditions, gate: bool) -> Result<()> {
    eprintln!("devices: fitting n and p devices of R, L and SL at {}", context.corner.name);

    // kit inverters in ngspice: INVx1 for the fit, INVx2, INVx4 and INVx8 unseen
    eprintln!("devices: DC transfer curves and delays of INVx1, INVx2, INVx4 and INVx8");
    let inverters = flow::sweep::measure_inverters(&context.root, &context.build, &context.table, simulator, conditions)?;
    let fits = flow::devices::run(&context.root, &context.build, &context.table, simulator, conditions, &inverters)?;
    let pending = read_pending(&context.root)?;
    let misses = flow::devices::check(&fits, &context.table, &pending)?;
    if gate && !misses.is_empty() {
        bail!("device gate failed:\n  {}", misses.join("\n  "));
    }
    eprintln!("devices: wrote build/devices/{}/", context.corner.name);
    Ok(())
}

fn waveform(context: &Context_, simulator: &Simulator, conditions: &Conditions, check: bool) -> Result<()> {
    if check {
        flow::waveform::check(&context.root, &context.build, simulator, conditions)?;
    } else {
        flow::waveform::run(&context.root, &context.build, simulator, conditions)?;
    }
    Ok(())
}

/// Measure the driver waveform again on the full set only, because the bench costs about a
/// minute of one core a flavour. Every other set reads the committed file.
fn driver_waveform(context: &Context_, simulator: &Simulator, conditions: &Conditions, cells: &str) -> Result<()> {
    if cells == FULL_SET {
        flow::waveform::check(&context.root, &context.build, simulator, conditions)?;
    } else {
        Waveform::committed(&context.root)?;
        let path = prinvo::kit::waveform::committed_path(&context.root);
        eprintln!("waveform: {} read as committed", prinvo::kit::relative_to(&path, &context.root).display());
    }
    Ok(())
}

fn sweep(context: &Context_, simulator: &Simulator, conditions: &Conditions, cells: &str) -> Result<()> {
    let instances = context.table.select(cells)?;
    eprintln!("sweep: {} cells at {}", instances.len(), context.corner.name);
    let index = kit_indices(&context.kit, &context.corner, &instances)?;
    let input = Waveform::committed(&context.root)?;
    flow::sweep::run(&context.root, &context.build, &context.table, &instances, simulator, conditions, &index, &input, cells == FULL_SET)
}

fn library(context: &Context_, conditions: &Conditions, cells: &str) -> Result<()> {
    let instances = context.table.select(cells)?;
    flow::library::run(&context.root, &context.build, &context.table, &context.kit, &instances, conditions, context.table.is_set(cells), cells == FULL_SET)
}

fn check(context: &Context_, cells: &str) -> Result<()> {
    let instances = context.table.select(cells)?;
    flow::check::run(&context.root, &context.build, &context.table, &instances, context.table.is_set(cells).then_some(cells))
}

fn report(context: &Context_, cells: &str) -> Result<()> {
    let instances = context.table.select(cells)?;
    flow::report::devices::run(&context.root, &context.build, &context.corner)?;
    flow::report::run(&context.root, &context.build, &context.table, &context.kit, &context.corner, &instances)
}

fn map(context: &Context_, cells: &str) -> Result<()> {
    let instances = context.table.select(cells)?;
    let set = if context.table.is_set(cells) { cells } else { "cells" };
    flow::mapping::run(&context.root, &context.build, set, &instances)
}

fn paths(context: &Context_, simulator: &Simulator, conditions: &Conditions, cells: &str, only: Option<&str>, check: bool) -> Result<()> {
    let set = if context.table.is_set(cells) { cells } else { "cells" };
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let setup = flow::paths::Setup {
        root: &context.root,
        build: &context.build,
        table: &context.table,
        kit: &context.kit,
        corner: &context.corner,
        simulator,
        conditions,
        set,
        command: format!("prinvo {}", arguments.join(" ")),
    };
    flow::paths::run(&setup, only, check)
}
