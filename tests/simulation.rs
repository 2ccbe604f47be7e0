//! ngspice jobs and time step

use prinvo::arc::points::Point;
use prinvo::cells::CellTable;
use prinvo::flow::conditions::Conditions;
use prinvo::flow::sweep::{measure_points, same, Measured};
use prinvo::kit::{Corner, Kit};
use prinvo::spice::deck::render;
use prinvo::spice::runner::{Job, Simulator};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> String {
    let path = root().join("tests/cases/spice").join(name);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {}: {error}", path.display()))
}

fn simulator(build: &Path) -> Simulator {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    Simulator::new(&kit, &Corner::tt(), build).unwrap_or_else(|error| panic!("{error:#}"))
}

/// RC step job with one crossing level a point, in volts.
fn rc_job(name: &str, levels: &[f64]) -> Job {
    let mut values = BTreeMap::new();
    values.insert("LEVELS", levels.iter().map(f64::to_string).collect::<Vec<_>>().join(" "));
    values.insert("INDICES", (0..levels.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));
    Job {
        name: name.into(),
        deck: render(&case("rc_step.sp"), &values).unwrap(),
        cell_text: String::new(),
        points: levels.len(),
    }
}

fn cache_entry(build: &Path, simulator: &Simulator, job: &Job) -> PathBuf {
    build.join("cache").join(format!("{}.json", simulator.key(job)))
}

#[test]
fn netlist_error_fails_job() {
    eprintln!("simulation: deck with an instance of an unknown subcircuit");
    let build = tempfile::tempdir().unwrap();
    let simulator = simulator(build.path());
    let job = Job {
        name: "unknown_subcircuit".into(),
        deck: case("unknown_subcircuit.sp"),
        cell_text: String::new(),
        points: 1,
    };
    let error = format!("{:#}", simulator.run(&job).unwrap_err());
    eprintln!("simulation: run failed with: {error}");

    // The test thread is no rayon worker, so the runner writes the deck under worker-0.
    let deck = build.path().join("runs/worker-0/unknown_subcircuit.sp");
    assert!(deck.is_file(), "deck not written at {}", deck.display());
    assert!(error.contains(&deck.display().to_string()), "{error}");
    assert!(error.contains("unknown subckt"), "{error}");

    eprintln!("simulation: no cache entry for the failed job");
    assert!(!cache_entry(build.path(), &simulator, &job).exists());
}

#[test]
fn failed_measure_is_failed_point() {
    eprintln!("simulation: RC step, the second point asks for a crossing at twice the supply");
    let build = tempfile::tempdir().unwrap();
    let simulator = simulator(build.path());
    let failing = rc_job("rc_never_crosses", &[0.35, 1.4]);
    let results = simulator.run(&failing).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(results.len(), 2);
    let delay = results[0].as_ref().expect("the 0.35 V crossing happens")["d"];
    eprintln!("simulation: first point d = {delay:.4e} s");
    assert!(delay > 0.0, "{delay}");
    let reason = results[1].as_ref().expect_err("the 1.4 V crossing never happens");
    eprintln!("simulation: second point failed with: {reason}");
    assert!(reason.contains("rc_never_crosses.sp"), "{reason}");

    eprintln!("simulation: no cache entry for the failed job, one for a job whose points all pass");
    assert!(!cache_entry(build.path(), &simulator, &failing).exists());
    let passing = rc_job("rc_crosses", &[0.35, 0.5]);
    assert!(simulator.run(&passing).unwrap().iter().all(Result::is_ok));
    assert!(cache_entry(build.path(), &simulator, &passing).is_file());
    assert!(!cache_entry(build.path(), &simulator, &failing).exists());
}

fn measure(kit: &Kit, table: &CellTable, build: &Path, points: &[Point]) -> Vec<Measured> {
    let corner = Corner::tt();
    let conditions = Conditions::read(kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let simulator = Simulator::new(kit, &corner, build).unwrap_or_else(|error| panic!("{error:#}"));
    let instance = table.select("INVx1_ASAP7_75t_R").unwrap().remove(0);
    measure_points(root(), build, table, &instance, 0, points, &simulator, &conditions)
        .unwrap_or_else(|error| panic!("{error:#}"))
}

#[test]
fn step_matches_ten_times_finer_step() {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let table = CellTable::read(&root().join("cells.toml")).unwrap();
    let instance = table.select("INVx1_ASAP7_75t_R").unwrap().remove(0);
    let grid = table.grid(&instance.cell.grid).unwrap();
    let (transitions, loads) = (&grid.transitions, &grid.loads);
    let mut corners = Vec::new();
    for s_ps in [transitions[0], transitions[transitions.len() - 1]] {
        for c_ff in [loads[0], loads[loads.len() - 1]] {
            corners.push(Point { s_ps, c_ff });
        }
    }
    let mut fine_table = table.clone();
    fine_table.simulation.steps_per_edge *= 10.0;
    eprintln!(
        "simulation: INVx1_ASAP7_75t_R grid corners at {} and {} steps per edge",
        table.simulation.steps_per_edge, fine_table.simulation.steps_per_edge
    );

    // run both step sizes at once, each in its own build folder
    let (coarse_build, fine_build) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
    let (coarse, fine) = rayon::join(
        || measure(&kit, &table, coarse_build.path(), &corners),
        || measure(&kit, &fine_table, fine_build.path(), &corners),
    );

    let mut worst = (0.0, String::new());
    for (a, b) in coarse.iter().zip(&fine) {
        assert!(same(a.s_ps, b.s_ps) && same(a.c_ff, b.c_ff));
        for (name, value, finer) in [
            ("cell_rise", a.cell_rise, b.cell_rise),
            ("cell_fall", a.cell_fall, b.cell_fall),
            ("rise_transition", a.rise_transition, b.rise_transition),
            ("fall_transition", a.fall_transition, b.fall_transition),
        ] {
            let difference = 100.0 * (value - finer).abs() / finer;
            let label = format!("{name} at {} ps and {} fF: {value:.4} ps against {finer:.4} ps", a.s_ps, a.c_ff);
            eprintln!("simulation: {label} ({difference:.4} %)");
            assert!(difference.is_finite(), "{label}");
            if difference > worst.0 {
                worst = (difference, label);
            }
        }
    }
    eprintln!("simulation: worst difference {:.4} % ({})", worst.0, worst.1);
    assert!(worst.0 <= 0.5, "step changes {} by {:.4} %", worst.1, worst.0);
}
