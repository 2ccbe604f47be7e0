//! Input capacitance against a second simulation

use prinvo::arc::points::Point;
use prinvo::cells::CellTable;
use prinvo::flow::library::PinCapacitances;
use prinvo::flow::sweep::{measure_netlist, measure_points};
use prinvo::kit::waveform::Waveform;
use prinvo::kit::conditions::Conditions;
use prinvo::kit::{Corner, Kit};
use prinvo::netlist;
use prinvo::spice::deck::{load_farads, number, read_template, render, simulation_values};
use prinvo::spice::runner::{Job, Simulator};
use std::path::Path;

/// The charge taken over a full input swing includes the Miller charge of the output swing, which
/// the small-signal capacitance at a static rail does not, so the ratio lies above 1. A factor of 2
/// in either value, or a charge read over the wrong edge window, falls outside this band.
const RATIO_BAND: (f64, f64) = (1.0, 1.6);

/// A linear capacitor must come back within 0.5 % under each definition. A swapped edge, a window
/// of the wrong length or a missing 0.8 moves it by 20 % or more.
const LINEAR_TOLERANCE: f64 = 0.005;

/// Kit, simulator and cell table around INVx1 R, with a build folder of its own.
struct Bench {
    kit: Kit,
    build: tempfile::TempDir,
    simulator: Simulator,
    conditions: Conditions,
    table: CellTable,
    instance: prinvo::cells::Instance,
}

fn bench() -> Bench {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = Kit::from_env().expect("kit");
    let corner = Corner::tt();
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap();
    let conditions = Conditions::read(&kit, &corner).unwrap();
    let table = CellTable::read(&root.join("cells.toml")).unwrap();
    let instance = table.select("INVx1_ASAP7_75t_R").unwrap().remove(0);
    Bench { kit, build, simulator, conditions, table, instance }
}

#[test]
fn input_capacitance_against_small_signal() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let Bench { kit, build, simulator, conditions, table, instance, .. } = bench();
    let cell = instance.full_name();

    // large-signal charge at the middle training point
    eprintln!("capacitance: charge over the input swing of {cell} at 40 ps and 5.76 fF");
    let point = Point { s_ps: 40.0, c_ff: 5.76 };
    let measured = measure_points(root, build.path(), &table, &instance, 0, &[point], &simulator, &conditions).unwrap();
    let rise = measured[0].charge_rise_fc / conditions.vdd;
    let fall = measured[0].charge_fall_fc / conditions.vdd;

    // small-signal capacitance with the input held at each rail
    eprintln!("capacitance: small-signal input current at 1 GHz with the input at 0 V and VDD");
    let (netlist_path, cell_text) = netlist::prepare(&kit.netlist(instance.flavour), &cell, build.path()).unwrap();
    let mut values = simulation_values(&simulator.model_path(), conditions.temp, conditions.vdd);
    values.insert("NETLIST", netlist_path.display().to_string());
    values.insert("PORTS", "vss vdd in out".to_string());
    values.insert("CELL", cell.clone());
    values.insert("LOAD", number(load_farads(5.76)));
    values.insert("LEVELS", format!("0 {}", number(conditions.vdd)));
    values.insert("FREQUENCY", "1e9".to_string());
    let deck = render(&read_template(root, "input_ac.sp").unwrap(), &values).unwrap();
    let job = Job { name: "input_ac".into(), deck, cell_text, points: 2 };
    let small_signal: Vec<f64> = simulator
        .run(&job)
        .unwrap()
        .into_iter()
        .map(|point| point.unwrap()["c"] * 1e15)
        .collect();

    for (edge, large) in [("rise", rise), ("fall", fall)] {
        for (level, small) in ["0 V", "VDD"].iter().zip(&small_signal) {
            let ratio = large / small;
            eprintln!("capacitance: {edge} {large:.4} fF against small-signal {small:.4} fF at {level}, ratio {ratio:.3}");
            assert!(
                ratio >= RATIO_BAND.0 && ratio <= RATIO_BAND.1,
                "{edge} capacitance {large} fF is {ratio:.3} times the small-signal value at {level}"
            );
        }
    }
}

#[test]
fn three_charges_of_a_linear_capacitor() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let Bench { build: _build, simulator, conditions, table, instance, .. } = bench();
    let arc = instance.cell.arc_states().unwrap().remove(0).1;
    let input = Waveform::committed(root).unwrap();

    // charge bench on 0.5 fF under the driver waveform at the middle training point
    eprintln!("capacitance: the arc bench on a linear 0.5 fF capacitor with an ideal inverting output");
    let point = Point { s_ps: 40.0, c_ff: 5.76 };
    let fixture = root.join("tests/cases/spice/linear_pin.sp");
    let swept = measure_netlist(root, &table, &instance, &arc, &fixture, &[point], &simulator, &conditions, &input).unwrap();
    let capacitances = PinCapacitances::of(&swept.points[0], conditions.vdd).unwrap();

    // every definition on either edge gives the capacitor back
    for (edge, values) in [("rise", capacitances.rise), ("fall", capacitances.fall)] {
        for (name, value) in ["slew window", "up to 50 %", "whole swing"].iter().zip(values) {
            eprintln!("capacitance: {edge} {name} {value:.5} fF");
            assert!((value - 0.5).abs() < 0.5 * LINEAR_TOLERANCE, "{edge} {name}: {value} fF against 0.5 fF");
        }
    }
}
