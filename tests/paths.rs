//! Path bench and path timing

use prinvo::arc::points::Point;
use prinvo::cells::CellTable;
use prinvo::flow::sweep::measure_state;
use prinvo::kit::conditions::Conditions;
use prinvo::kit::waveform::Waveform;
use prinvo::kit::{Corner, Kit};
use prinvo::liberty::table::Table;
use prinvo::liberty::writer::{self, InputPin, OutputPin, Sense, TimingArc};
use prinvo::paths::bench::{stage_arc, Bench};
use prinvo::paths::circuit::Circuit;
use prinvo::paths::libraries::written_files;
use prinvo::paths::sta::{time_path, Templates};
use prinvo::paths::table::{PathSpec, PathTable};
use prinvo::spice::deck::read_template;
use prinvo::spice::runner::Simulator;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn cells() -> CellTable {
    CellTable::read(&root().join("cells.toml")).unwrap()
}

/// One path of a path table written here, checked against the cell table.
fn path(cells: &CellTable, stages: &[&str], load_ff: f64) -> PathSpec {
    let list: Vec<String> = stages.iter().map(|cell| format!("  {{ cell = \"{cell}\", pin = \"A\" }},")).collect();
    let text = format!("[settings]\ninput_transition_ps = 20.0\n\n[[path]]\nname = \"probe\"\nkind = \"fanout\"\nload_ff = {load_ff}\nstages = [\n{}\n]\n", list.join("\n"));
    PathTable::parse(&text, cells).unwrap_or_else(|error| panic!("{error:#}")).paths.remove(0)
}

#[test]
fn one_stage_path_matches_the_arc_bench() {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let table = cells();
    let input = Waveform::committed(root()).unwrap();
    let (transition, load) = (20.0, 2.88);

    eprintln!("paths: INVx1 R alone into {load} fF in the path bench at {transition} ps");
    let spec = path(&table, &["INVx1_ASAP7_75t_R"], load);
    let template = read_template(root(), "path.sp").unwrap();
    let bench = Bench::new(&template, &spec, &table, &simulator, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let result = bench.run(&simulator, &table, &conditions, &input, transition).unwrap_or_else(|error| panic!("{error:#}"));

    eprintln!("paths: the same cell, slew and load in the arc bench");
    let instance = table.select("INVx1_ASAP7_75t_R").unwrap().remove(0);
    let arc = stage_arc(&table, "INVx1_ASAP7_75t_R", "A", &Default::default()).unwrap();
    let point = Point { s_ps: transition, c_ff: load };
    let swept = measure_state(root(), build.path(), &table, &instance, &arc, &[point], &simulator, &conditions, &input)
        .unwrap_or_else(|error| panic!("{error:#}"));
    let arc_point = &swept.points[0];

    eprintln!(
        "paths: rising input, path {:.3} ps against arc cell_fall {:.3} ps; falling input, path {:.3} ps against arc cell_rise {:.3} ps",
        result.edges[0].delay_ps, arc_point.cell_fall, result.edges[1].delay_ps, arc_point.cell_rise
    );
    assert!(!result.edges[0].output_rises && result.edges[1].output_rises, "an inverter's output follows its input against it");
    let close = |path: f64, arc: f64| (path - arc).abs() <= 0.02 * arc;
    assert!(close(result.edges[0].delay_ps, arc_point.cell_fall));
    assert!(close(result.edges[1].delay_ps, arc_point.cell_rise));
    assert!(close(result.edges[0].transition_ps, arc_point.fall_transition), "{} against {}", result.edges[0].transition_ps, arc_point.fall_transition);
    assert!(close(result.edges[1].transition_ps, arc_point.rise_transition), "{} against {}", result.edges[1].transition_ps, arc_point.rise_transition);
}

/// A library of INVx1 R with 2 by 2 tables whose corners all differ, and one capacitance on pin A.
fn hand_library(conditions: &Conditions, capacitance: f64) -> String {
    let table = |values: [[f64; 2]; 2]| Table::new(vec![10.0, 40.0], vec![1.0, 5.0], values.iter().map(|row| row.to_vec()).collect()).unwrap();
    let cell = writer::Cell {
        name: "INVx1_ASAP7_75t_R".into(),
        area: 0.04374,
        inputs: vec![InputPin { name: "A".into(), capacitance, rise_capacitance: capacitance, fall_capacitance: capacitance }],
        output: OutputPin {
            name: "Y".into(),
            function: "!A".into(),
            max_capacitance: 5.0,
            timing: vec![TimingArc {
                related_pin: "A".into(),
                sense: Sense::NegativeUnate,
                when: None,
                cell_rise: table([[6.0, 14.0], [11.0, 23.0]]),
                cell_fall: table([[5.0, 12.0], [9.0, 20.0]]),
                rise_transition: table([[7.0, 25.0], [12.0, 31.0]]),
                fall_transition: table([[6.0, 21.0], [10.0, 27.0]]),
            }],
        },
    };
    writer::write_library(&conditions.header, "hand", "Written by the path timing test", &cell, &Waveform::ramp()).unwrap()
}

/// Bilinear interpolation on the hand tables' axes, with linear extrapolation.
fn bilinear(values: [[f64; 2]; 2], s: f64, c: f64) -> f64 {
    let (u, v) = ((s - 10.0) / 30.0, (c - 1.0) / 4.0);
    values[0][0] * (1.0 - u) * (1.0 - v) + values[0][1] * (1.0 - u) * v + values[1][0] * u * (1.0 - v) + values[1][1] * u * v
}

#[test]
fn sta_arrival_matches_hand_interpolation() {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let folder = tempfile::tempdir().unwrap();
    let table = cells();
    let capacitance = 2.2;
    let liberty = folder.path().join("INVx1_ASAP7_75t_R.lib");
    std::fs::write(&liberty, hand_library(&conditions, capacitance)).unwrap();

    eprintln!("paths: two INVx1 R stages into 3 fF, timed in OpenSTA with hand tables");
    let spec = path(&table, &["INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"], 3.0);
    let circuit = Circuit::of(&spec, &table).unwrap();
    let templates = Templates::project(root()).unwrap();
    let report = time_path(&templates, &circuit, &[liberty], 20.0, &folder.path().join("sta")).unwrap_or_else(|error| panic!("{error:#}"));

    eprintln!("paths: the same arrivals by hand, the first stage loaded by the second's pin");
    let (cell_rise, cell_fall) = ([[6.0, 14.0], [11.0, 23.0]], [[5.0, 12.0], [9.0, 20.0]]);
    let (rise_transition, fall_transition) = ([[7.0, 25.0], [12.0, 31.0]], [[6.0, 21.0], [10.0, 27.0]]);
    let rising = bilinear(cell_fall, 20.0, capacitance) + bilinear(cell_rise, bilinear(fall_transition, 20.0, capacitance), 3.0);
    let falling = bilinear(cell_rise, 20.0, capacitance) + bilinear(cell_fall, bilinear(rise_transition, 20.0, capacitance), 3.0);
    let rise = report[0].as_ref().expect("a path for the rising input");
    let fall = report[1].as_ref().expect("a path for the falling input");
    eprintln!("paths: rising input {:.4} ps against {rising:.4} ps, falling input {:.4} ps against {falling:.4} ps", rise.arrival_ps, fall.arrival_ps);
    assert!(rise.output_rises && fall.output_rises == false);
    assert!((rise.arrival_ps - rising).abs() < 0.01);
    assert!((fall.arrival_ps - falling).abs() < 0.01);
}

#[test]
fn cell_of_no_library_fails() {
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &Corner::tt()).unwrap_or_else(|error| panic!("{error:#}"));
    let folder = tempfile::tempdir().unwrap();
    let table = cells();
    std::fs::write(folder.path().join("INVx1_ASAP7_75t_R.lib"), hand_library(&conditions, 1.0)).unwrap();

    eprintln!("paths: a library folder without INVx2 R names it as missing");
    let spec = path(&table, &["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"], 3.0);
    let circuit = Circuit::of(&spec, &table).unwrap();
    let missing = written_files(folder.path(), &circuit.cells()).unwrap_err();
    assert_eq!(missing, vec!["INVx2_ASAP7_75t_R".to_string()]);

    eprintln!("paths: Yosys reading the path against a library without INVx2 R fails, naming the cell");
    let templates = Templates::project(root()).unwrap();
    let files = vec![folder.path().join("INVx1_ASAP7_75t_R.lib")];
    let error = format!("{:#}", time_path(&templates, &circuit, &files, 20.0, &folder.path().join("sta")).unwrap_err());
    eprintln!("paths: {error}");
    assert!(error.contains("INVx2_ASAP7_75t_R"), "{error}");
}
