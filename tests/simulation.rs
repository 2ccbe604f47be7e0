//! ngspice jobs and time step

use prinvo::arc::points::{same, Point};
use prinvo::artefacts::measurements::Measured;
use prinvo::cells::{Arc, CellTable};
use prinvo::kit::waveform::Waveform;
use prinvo::flow::sweep::{arc_deck, measure_state, state_label, timing, Drive, InputEdges};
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

fn measure(kit: &Kit, table: &CellTable, cell: &str, arc: &Arc, build: &Path, points: &[Point]) -> Vec<Measured> {
    let corner = Corner::tt();
    let conditions = Conditions::read(kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let simulator = Simulator::new(kit, &corner, build).unwrap_or_else(|error| panic!("{error:#}"));
    let instance = table.select(cell).unwrap().remove(0);
    let input = Waveform::committed(root()).unwrap_or_else(|error| panic!("{error:#}"));
    measure_state(root(), build, table, &instance, arc, points, &simulator, &conditions, &input)
        .unwrap_or_else(|error| panic!("{error:#}"))
        .points
}

/// The chosen step and window against ten times more steps per edge at the four corners of a cell's
/// grid, in every side state of one arc. A delay is compared against its magnitude, or 1 ps where
/// it is smaller, because a slow input into a light load can give a delay near zero.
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
    let states: Vec<Arc> = instance
        .cell
        .arc_states()
        .unwrap()
        .into_iter()
        .filter(|(index, _)| *index == arc_index)
        .map(|(_, arc)| arc)
        .collect();
    assert!(!states.is_empty(), "{cell} has no arc {arc_index}");

    let mut worst: BTreeMap<&str, (f64, String)> = BTreeMap::new();
    for arc in &states {
        let state = format!("{}{}", arc.pin, state_label(arc));
        eprintln!(
            "simulation: {cell} {state} grid corners at {} and {} steps per edge",
            table.simulation.steps_per_edge, fine_table.simulation.steps_per_edge
        );

        // Run both step sizes at once, each in its own build folder
        let (coarse_build, fine_build) = (tempfile::tempdir().unwrap(), tempfile::tempdir().unwrap());
        let (coarse, fine) = rayon::join(
            || measure(&kit, &table, cell, arc, coarse_build.path(), &corners),
            || measure(&kit, &fine_table, cell, arc, fine_build.path(), &corners),
        );

        // Compare delay, transition and input charge
        for (a, b) in coarse.iter().zip(&fine) {
            assert!(same(a.s_ps, b.s_ps) && same(a.c_ff, b.c_ff));
            let mut compared = vec![
                ("cell_rise", a.cell_rise, b.cell_rise, "ps"),
                ("cell_fall", a.cell_fall, b.cell_fall, "ps"),
                ("rise_transition", a.rise_transition, b.rise_transition, "ps"),
                ("fall_transition", a.fall_transition, b.fall_transition, "ps"),
                ("charge_rise", a.charge_rise_fc, b.charge_rise_fc, "fC"),
                ("charge_fall", a.charge_fall_fc, b.charge_fall_fc, "fC"),
            ];

            // the inner node of a two-stage arc is fitted too
            assert_eq!(a.inner.is_some(), arc.stages() > 1, "{state}: inner node measured on a {}-stage arc", arc.stages());
            if let (Some(x), Some(y)) = (a.inner, b.inner) {
                compared.extend([
                    ("inner delay_rise", x.delay_rise, y.delay_rise, "ps"),
                    ("inner delay_fall", x.delay_fall, y.delay_fall, "ps"),
                    ("inner rise_transition", x.rise_transition, y.rise_transition, "ps"),
                    ("inner fall_transition", x.fall_transition, y.fall_transition, "ps"),
                ]);
            }
            for (name, value, finer, unit) in compared {
                let difference = 100.0 * (value - finer).abs() / finer.abs().max(1.0);
                let label = format!("{name} of {state} at {} ps and {} fF: {value:.4} {unit} against {finer:.4} {unit}", a.s_ps, a.c_ff);
                eprintln!("simulation: {label} ({difference:.4} %)");
                assert!(difference.is_finite(), "{label}");
                let entry = worst.entry(name).or_insert((-1.0, String::new()));
                if difference > entry.0 {
                    *entry = (difference, label);
                }
            }
        }
    }

    // Gate the arc's delay and transition, and print the input charge and the inner node beside
    // them. An inner delay error moves between the two stage fits and leaves their sum.
    for (name, (difference, label)) in &worst {
        eprintln!("simulation: worst {name} difference {difference:.4} % ({label})");
    }
    for (name, (difference, label)) in &worst {
        if !name.starts_with("charge") && !name.starts_with("inner") {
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
    for arc_index in 0..3 {
        finer_step_case("NAND3xp33_ASAP7_75t_R", arc_index);
    }
}

#[test]
fn stacks_of_two_both_ways_step_matches_ten_times_finer_step() {
    finer_step_case("AOI22xp5_ASAP7_75t_R", 0);
}

#[test]
fn two_stages_step_matches_ten_times_finer_step() {
    finer_step_case("XOR2xp5_ASAP7_75t_R", 0);
    finer_step_case("BUFx8_ASAP7_75t_R", 0);
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

fn drive(fins: u32, depth: u32) -> Drive {
    Drive { fins, depth }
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
    simulation.ramp_to_edge_ratio_per_stage = 3.0;
    simulation.window_time_constants_by_depth = [1.5, 3.0, 4.5];
    simulation.window_time_constants_per_stage = 2.0;
    table
}

#[test]
fn step_follows_longer_edge_bound() {
    eprintln!("simulation: step from the fast time constant or the ramp, whichever is longer, on both sides of the crossing");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = round_table();
    let single = drive(3, 1);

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
        let step = timing(&table, &conditions, single, single, 1, &point, 0).unwrap().step_ps;
        eprintln!("simulation: 320 ps and {c_ff:.4} fF step {step:.5} ps, expected {expected:.5} ps");
        assert!(close(step, expected), "{step} against {expected}");
    }

    // Check that the time constant decides at a fast input, even at the smallest load
    let fast = timing(&table, &conditions, single, single, 1, &Point { s_ps: 5.0, c_ff: 0.72 }, 0).unwrap();
    assert!(close(fast.step_ps, 2.0 * 1.22 / 40.0), "{}", fast.step_ps);
    assert!(close(fast.ramp_ps, conditions.ramp_ps(5.0, true)));
}

#[test]
fn each_edge_is_sized_on_its_own_stack() {
    eprintln!("simulation: window of each edge from its own fins and depth, step from the shorter edge");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = round_table();
    let point = Point { s_ps: 5.0, c_ff: 5.76 };

    // Compare with the window bound of 40 kohm a fin and the step bound of 6 kohm a fin over 6.26 fF
    let total_ff = 6.26;
    for (fall, rise, fall_window, rise_window, step) in [
        (drive(3, 3), drive(2, 1), 4.5 * 40.0 / 3.0, 1.5 * 40.0 / 2.0, 6.0 / 2.0),
        (drive(2, 2), drive(1, 1), 3.0 * 40.0 / 2.0, 1.5 * 40.0, 6.0 * 2.0 / 2.0),
        (drive(1, 1), drive(2, 2), 1.5 * 40.0, 3.0 * 40.0 / 2.0, 6.0 * 2.0 / 2.0),
        (drive(3, 2), drive(3, 2), 3.0 * 40.0 / 3.0, 3.0 * 40.0 / 3.0, 6.0 * 2.0 / 3.0),
    ] {
        let timing = timing(&table, &conditions, fall, rise, 1, &point, 0).unwrap();
        eprintln!(
            "simulation: fall {fall:?}, rise {rise:?}: windows {:.3} and {:.3} ps, step {:.5} ps",
            timing.fall_window_ps, timing.rise_window_ps, timing.step_ps
        );
        assert!(close(timing.fall_window_ps, fall_window * total_ff), "{} against {}", timing.fall_window_ps, fall_window * total_ff);
        assert!(close(timing.rise_window_ps, rise_window * total_ff), "{} against {}", timing.rise_window_ps, rise_window * total_ff);
        assert!(close(timing.step_ps, step * total_ff / 40.0), "{} against {}", timing.step_ps, step * total_ff / 40.0);
    }
}

#[test]
fn window_grows_with_stack_and_stages() {
    eprintln!("simulation: window from the depth of each driving stack, one addition per extra stage, doublings");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = round_table();
    let point = Point { s_ps: 20.0, c_ff: 5.76 };

    // Compare with 40 kohm a fin over 3 fins times 6.26 fF
    let constant_ps = 40.0 / 3.0 * 6.26;
    for (depth_n, depth_p, stages, doublings, fall_constants, rise_constants) in [
        (1, 1, 1, 0, 1.5, 1.5),
        (2, 1, 1, 0, 3.0, 1.5),
        (1, 2, 1, 0, 1.5, 3.0),
        (3, 1, 1, 0, 4.5, 1.5),
        (1, 1, 2, 0, 3.5, 3.5),
        (2, 1, 3, 0, 7.0, 5.5),
        (1, 1, 1, 1, 3.0, 3.0),
        (1, 2, 1, 2, 6.0, 12.0),
    ] {
        let timing = timing(&table, &conditions, drive(3, depth_n), drive(3, depth_p), stages, &point, doublings).unwrap();
        eprintln!(
            "simulation: stacks {depth_n}/{depth_p}, {stages} stages, {doublings} doublings: windows {:.3} and {:.3} ps",
            timing.fall_window_ps, timing.rise_window_ps
        );
        assert!(close(timing.fall_window_ps, fall_constants * constant_ps), "{} against {}", timing.fall_window_ps, fall_constants * constant_ps);
        assert!(close(timing.rise_window_ps, rise_constants * constant_ps), "{} against {}", timing.rise_window_ps, rise_constants * constant_ps);
    }
}

#[test]
fn inverter_deck_is_unchanged() {
    eprintln!("simulation: INVx1 R arc decks render as stored");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = CellTable::read(&root().join("cells.toml")).unwrap();
    let instance = table.select("INVx1_ASAP7_75t_R").unwrap().remove(0);
    let arc = instance.cell.arc_states().unwrap().remove(0).1;
    let input = Waveform::committed(root()).unwrap_or_else(|error| panic!("{error:#}"));
    let points = [
        Point { s_ps: 5.0, c_ff: 0.72 },
        Point { s_ps: 5.0, c_ff: 46.08 },
        Point { s_ps: 40.0, c_ff: 5.76 },
        Point { s_ps: 320.0, c_ff: 0.72 },
        Point { s_ps: 320.0, c_ff: 46.08 },
    ];

    // Put the model and build paths back to the names that the stored decks hold
    for (doublings, stored) in [(0, "arc_INVx1_R.sp"), (1, "arc_INVx1_R_doubled.sp")] {
        let deck = arc_deck(root(), build.path(), &table, &instance, &arc, &points, &simulator, &conditions, doublings, &input)
            .unwrap_or_else(|error| panic!("{error:#}"))
            .replace(&simulator.model_path().display().to_string(), "MODEL")
            .replace(&build.path().display().to_string(), "BUILD");
        eprintln!("simulation: {doublings} doublings against tests/cases/spice/{stored}");
        assert_eq!(deck, case(stored), "INVx1 deck with {doublings} doublings");
    }
}

#[test]
fn garbled_bounds_fail() {
    eprintln!("simulation: zero, negative and missing step and window bounds fail with their name");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let point = Point { s_ps: 20.0, c_ff: 5.76 };
    let fails = |table: &CellTable, fall: Drive, rise: Drive, stages: u32, expected: &str| {
        let error = match timing(table, &conditions, fall, rise, stages, &point, 0) {
            Ok(_) => panic!("{expected}: timing passed"),
            Err(error) => format!("{error:#}"),
        };
        eprintln!("simulation: {error}");
        assert!(error.contains(expected), "{error}");
    };

    let table = round_table();
    let single = drive(3, 1);
    fails(&table, drive(3, 0), single, 1, "no device drives the falling output");
    fails(&table, single, drive(3, 0), 1, "no device drives the rising output");
    fails(&table, single, single, 0, "without a stage");
    fails(&table, drive(0, 1), single, 1, "0 fins cannot drive the falling output");
    fails(&table, single, drive(3, 4), 1, "no window for the rising output's stack of 4");
    let mut zero_steps = round_table();
    zero_steps.simulation.steps_per_edge = 0.0;
    fails(&zero_steps, single, single, 1, "steps_per_edge");
    let mut no_ratio = round_table();
    no_ratio.simulation.ramp_to_edge_ratio = f64::NAN;
    fails(&no_ratio, single, single, 1, "ramp_to_edge_ratio");
    let mut zero_depth_window = round_table();
    zero_depth_window.simulation.window_time_constants_by_depth[2] = 0.0;
    fails(&zero_depth_window, single, single, 1, "window_time_constants_by_depth");
    let mut negative_stage = round_table();
    negative_stage.simulation.window_time_constants_per_stage = -0.5;
    fails(&negative_stage, single, single, 2, "window_time_constants_per_stage");
    let mut negative_internal = round_table();
    negative_internal.simulation.internal_ff = -0.1;
    fails(&negative_internal, single, single, 1, "internal_ff");

    // Drop the depth windows from the table, which must then fail to parse
    let text = std::fs::read_to_string(root().join("cells.toml")).unwrap();
    let missing: String = text.lines().filter(|l| !l.starts_with("window_time_constants_by_depth")).collect::<Vec<_>>().join("\n");
    let error = format!("{:#}", CellTable::parse(&missing).unwrap_err());
    eprintln!("simulation: {error}");
    assert!(error.contains("window_time_constants_by_depth"), "{error}");
}

#[test]
fn scaled_input_crossings_against_hand_values() {
    eprintln!("simulation: input edges of a hand-made waveform scaled to 40 ps");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let waveform = Waveform::new(vec![0.0, 0.1, 0.5, 0.9, 1.0], vec![-0.6, -0.4, 0.0, 0.6, 0.9]).unwrap();
    let edges = InputEdges::of(&waveform, &conditions).unwrap();
    for (offset, hand) in edges.offsets.iter().zip([0.0, 0.2, 0.6, 1.2, 1.5]) {
        assert!(near(*offset, hand), "{offset} against {hand}");
    }

    // the first edge starts at 2 ps: 10 % at 2 + 0.2·40, 50 % at 2 + 0.6·40, 90 % at 2 + 1.2·40
    let times = edges.times(40.0, 30.0, 30.0, 0.5);
    eprintln!("simulation: {times:?}");
    assert!(near(times.low[0], 10.0) && near(times.half[0], 26.0) && near(times.high[0], 50.0), "{times:?}");
    assert!(near(times.high[0] - times.low[0], 40.0));

    // the second edge waits 30 ps after the 90 % crossing, its own crossings follow alike
    assert!(near(times.second_edge, 80.0));
    assert!(near(times.low[1], 88.0) && near(times.half[1], 104.0) && near(times.high[1], 128.0), "{times:?}");
    assert!(near(times.last, 158.0));

    eprintln!("simulation: a window shorter than the tail after 90 % waits for the edge's end and a step");
    let short = edges.times(40.0, 5.0, 5.0, 0.5);
    assert!(near(short.second_edge, 2.0 + 60.0 + 0.5));
    assert!(near(short.last, short.second_edge + 60.0 + 0.5));
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}
