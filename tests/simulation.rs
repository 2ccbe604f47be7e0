//! ngspice jobs and time step

use prinvo::arc::points::{same, Point};
use prinvo::artefacts::measurements::Measured;
use prinvo::cells::{Arc, CellTable, Sense};
use prinvo::flow::sweep::{measure_points, timing};
use prinvo::kit::conditions::Conditions;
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

fn measure(kit: &Kit, table: &CellTable, cell: &str, arc_index: usize, build: &Path, points: &[Point]) -> Vec<Measured> {
    let corner = Corner::tt();
    let conditions = Conditions::read(kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let simulator = Simulator::new(kit, &corner, build).unwrap_or_else(|error| panic!("{error:#}"));
    let instance = table.select(cell).unwrap().remove(0);
    measure_points(root(), build, table, &instance, arc_index, points, &simulator, &conditions)
        .unwrap_or_else(|error| panic!("{error:#}"))
}

/// The chosen step and window against ten times more steps per edge at the four corners of a cell's
/// grid, for the first side state of one arc. A delay is compared against its magnitude, or 1 ps
/// where it is smaller, because a slow input into a light load can give a delay near zero.
fn finer_step_case(cell: &str, arc_index: usize) {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let table = CellTable::read(&root().join("cells.toml")).unwrap();
    let instance = table.select(cell).unwrap().remove(0);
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
        "simulation: {cell} arc {arc_index} grid corners at {} and {} steps per edge",
        table.simulation.steps_per_edge, fine_table.simulation.steps_per_edge
    );

    // run both step sizes at once, each in its own build folder
    let (coarse_build, fine_build) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
    let (coarse, fine) = rayon::join(
        || measure(&kit, &table, cell, arc_index, coarse_build.path(), &corners),
        || measure(&kit, &fine_table, cell, arc_index, fine_build.path(), &corners),
    );

    // Gate delay and transition, and print the input charge beside them
    let mut worst: BTreeMap<&str, (f64, String)> = BTreeMap::new();
    for (a, b) in coarse.iter().zip(&fine) {
        assert!(same(a.s_ps, b.s_ps) && same(a.c_ff, b.c_ff));
        for (name, value, finer, unit) in [
            ("cell_rise", a.cell_rise, b.cell_rise, "ps"),
            ("cell_fall", a.cell_fall, b.cell_fall, "ps"),
            ("rise_transition", a.rise_transition, b.rise_transition, "ps"),
            ("fall_transition", a.fall_transition, b.fall_transition, "ps"),
            ("charge_rise", a.charge_rise_fc, b.charge_rise_fc, "fC"),
            ("charge_fall", a.charge_fall_fc, b.charge_fall_fc, "fC"),
        ] {
            let difference = 100.0 * (value - finer).abs() / finer.abs().max(1.0);
            let label = format!("{name} at {} ps and {} fF: {value:.4} {unit} against {finer:.4} {unit}", a.s_ps, a.c_ff);
            eprintln!("simulation: {label} ({difference:.4} %)");
            assert!(difference.is_finite(), "{label}");
            let entry = worst.entry(name).or_insert((-1.0, String::new()));
            if difference > entry.0 {
                *entry = (difference, label);
            }
        }
    }
    for (name, (difference, label)) in &worst {
        eprintln!("simulation: worst {name} difference {difference:.4} % ({label})");
    }
    for (name, (difference, label)) in &worst {
        if !name.starts_with("charge") {
            assert!(*difference <= 0.5, "step changes {label} by {difference:.4} %");
        }
    }
}

#[test]
fn step_matches_ten_times_finer_step() {
    finer_step_case("INVx1_ASAP7_75t_R", 0);
}

#[test]
fn stack_of_two_step_matches_ten_times_finer_step() {
    finer_step_case("NAND2xp33_ASAP7_75t_R", 0);
}

#[test]
fn stack_of_three_step_matches_ten_times_finer_step() {
    finer_step_case("NAND3xp33_ASAP7_75t_R", 0);
}

fn inverter_arc(stack_n: u32, stack_p: u32) -> Arc {
    Arc {
        pin: "A".into(),
        sense: Sense::NegativeUnate,
        stack_n,
        stack_p,
        side: BTreeMap::new(),
    }
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// Project table with round numbers in place of the step and window bounds.
fn round_table() -> CellTable {
    let mut table = CellTable::read(&root().join("cells.toml")).unwrap();
    let simulation = &mut table.simulation;
    simulation.step_kohm_per_fin = 6.0;
    simulation.window_kohm_per_fin = 40.0;
    simulation.internal_ff = 0.5;
    simulation.steps_per_edge = 40.0;
    simulation.ramp_to_edge_ratio = 10.0;
    simulation.window_time_constants_single = 1.5;
    simulation.window_time_constants_stack = 3.0;
    simulation.window_time_constants_per_stage = 2.0;
    table
}

#[test]
fn step_follows_longer_edge_bound() {
    eprintln!("simulation: step from the fast time constant or the ramp, whichever is longer, on both sides of the crossing");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = round_table();
    let arc = inverter_arc(1, 1);

    // Place loads on both sides of the crossing, where 2 kohm times the total load meets the ramp bound
    let ramp_bound = conditions.ramp_ps(320.0, true) / 10.0;
    let crossing_ff = ramp_bound / 2.0 - 0.5;
    for (c_ff, expected) in [
        (0.72, ramp_bound / 40.0),
        (46.08, 2.0 * 46.58 / 40.0),
        (crossing_ff * 0.999, ramp_bound / 40.0),
        (crossing_ff * 1.001, 2.0 * (crossing_ff * 1.001 + 0.5) / 40.0),
    ] {
        let point = Point { s_ps: 320.0, c_ff };
        let step = timing(&table, &conditions, (3, 3), &arc, 1, &point, 0).unwrap().step_ps;
        eprintln!("simulation: 320 ps and {c_ff:.4} fF step {step:.5} ps, expected {expected:.5} ps");
        assert!(close(step, expected), "{step} against {expected}");
    }

    // Check that the time constant decides at a fast input, even at the smallest load
    let fast = timing(&table, &conditions, (3, 3), &arc, 1, &Point { s_ps: 5.0, c_ff: 0.72 }, 0).unwrap();
    assert!(close(fast.step_ps, 2.0 * 1.22 / 40.0), "{}", fast.step_ps);
    assert!(close(fast.ramp_ps, conditions.ramp_ps(5.0, true)));
}

#[test]
fn window_grows_with_stack_and_stages() {
    eprintln!("simulation: window from the deeper stack in both orders, one addition per extra stage, doublings");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = round_table();
    let point = Point { s_ps: 20.0, c_ff: 5.76 };

    // Compare with 40 kohm a fin over 3 fins times 6.26 fF
    let constant_ps = 40.0 / 3.0 * 6.26;
    for (stack_n, stack_p, stages, doublings, constants) in [
        (1, 1, 1, 0, 1.5),
        (2, 1, 1, 0, 3.0),
        (1, 2, 1, 0, 3.0),
        (3, 1, 1, 0, 3.0),
        (1, 1, 2, 0, 3.5),
        (2, 1, 3, 0, 7.0),
        (1, 1, 1, 1, 3.0),
        (1, 2, 1, 2, 12.0),
    ] {
        let arc = inverter_arc(stack_n, stack_p);
        let window = timing(&table, &conditions, (3, 3), &arc, stages, &point, doublings).unwrap().window_ps;
        eprintln!(
            "simulation: stacks {stack_n}/{stack_p}, {stages} stages, {doublings} doublings: window {window:.3} ps"
        );
        assert!(close(window, constants * constant_ps), "{window} against {}", constants * constant_ps);
    }
}

#[test]
fn garbled_bounds_fail() {
    eprintln!("simulation: zero, negative and missing step and window bounds fail with their name");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let point = Point { s_ps: 20.0, c_ff: 5.76 };
    let fails = |table: &CellTable, fins: (u32, u32), arc: &Arc, stages: u32, expected: &str| {
        let error = match timing(table, &conditions, fins, arc, stages, &point, 0) {
            Ok(_) => panic!("{expected}: timing passed"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("simulation: {error}");
        assert!(error.contains(expected), "{error}");
    };

    let table = round_table();
    fails(&table, (3, 3), &inverter_arc(0, 0), 1, "no device on its switching path");
    fails(&table, (3, 3), &inverter_arc(1, 1), 0, "no stage");
    fails(&table, (0, 3), &inverter_arc(1, 1), 1, "0 to 3 fins");
    fails(&table, (3, 2), &inverter_arc(1, 1), 1, "3 to 2 fins");
    let mut zero_steps = round_table();
    zero_steps.simulation.steps_per_edge = 0.0;
    fails(&zero_steps, (3, 3), &inverter_arc(1, 1), 1, "steps_per_edge");
    let mut no_ratio = round_table();
    no_ratio.simulation.ramp_to_edge_ratio = f64::NAN;
    fails(&no_ratio, (3, 3), &inverter_arc(1, 1), 1, "ramp_to_edge_ratio");
    let mut negative_stage = round_table();
    negative_stage.simulation.window_time_constants_per_stage = -0.5;
    fails(&negative_stage, (3, 3), &inverter_arc(1, 1), 2, "window_time_constants_per_stage");
    let mut negative_internal = round_table();
    negative_internal.simulation.internal_ff = -0.1;
    fails(&negative_internal, (3, 3), &inverter_arc(1, 1), 1, "internal_ff");

    // Drop the stack window from the table, which must then fail to parse
    let text = std::fs::read_to_string(root().join("cells.toml")).unwrap();
    let missing: String = text.lines().filter(|l| !l.starts_with("window_time_constants_stack")).collect::<Vec<_>>().join("\n");
    let error = format!("{:#}", CellTable::parse(&missing).unwrap_err());
    eprintln!("simulation: {error}");
    assert!(error.contains("window_time_constants_stack"), "{error}");
}
