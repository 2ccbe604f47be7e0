//! DC transfer bench of a cell stage

use prinvo::cells::{CellTable, Instance};
use prinvo::device::vtc::{figures, measure, read_curves, transfer_job, Stage, TransferFigures, STEP_V};
use prinvo::flow::conditions::Conditions;
use prinvo::kit::{Corner, Flavour, Kit};
use prinvo::netlist;
use prinvo::spice::deck::read_template;
use prinvo::spice::runner::Simulator;
use rayon::prelude::*;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// INVx1's table entry under another name; the kit's inverters and buffers share its pins A and Y.
fn single_input(name: &str, flavour: Flavour) -> Instance {
    let table = CellTable::read(&root().join("cells.toml")).unwrap_or_else(|error| panic!("{error:#}"));
    let mut instance = table.select("INVx1").unwrap_or_else(|error| panic!("{error:#}")).remove(0);
    instance.cell.name = name.into();
    instance.flavour = flavour;
    instance
}

fn print(cell: &str, measured: &TransferFigures) {
    let f = &measured.figures;
    eprintln!(
        "transfer: {cell} V_M {:.4} V_IL {:.4} V_IH {:.4} V_OL {:.3e} V_OH {:.6} NM_L {:.4} NM_H {:.4} gain {:.2} \
         shift V_IL {:+.4} mV V_IH {:+.4} mV at {} mV",
        f.vm,
        f.vil,
        f.vih,
        f.vol,
        f.voh,
        f.nm_l,
        f.nm_h,
        f.gain,
        measured.shift_vil * 1e3,
        measured.shift_vih * 1e3,
        measured.step * 1e3
    );
}

#[test]
fn inverter_transfer_figures() {
    eprintln!("transfer: INVx1 R swept at {} mV and at half of it", STEP_V * 1e3);
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let instance = single_input("INVx1", Flavour::R);
    let arc = &instance.cell.arcs[0];
    let measured = measure(root(), build.path(), &simulator, &conditions, &instance, arc, None)
        .unwrap_or_else(|error| panic!("{error:#}"));
    print(&instance.full_name(), &measured);

    eprintln!("transfer: figures lie in order inside the supply");
    let f = measured.figures;
    let vdd = conditions.vdd;
    let order = [0.0, f.vol, f.vil, f.vm, f.vih, f.voh, vdd];
    assert!(order.windows(2).all(|pair| pair[0] <= pair[1]), "{f:?}");
    assert!(f.nm_l > 0.0 && f.nm_h > 0.0 && f.gain > 1.0, "{f:?}");
}

/// Every inverter size in every flavour at 2 mV, 1 mV and `STEP_V`, two ngspice sessions at a time.
#[test]
#[ignore]
fn step_study() {
    eprintln!("transfer: step study on INVx1, INVx2, INVx4 and INVx8 in R, L and SL");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let template = read_template(root(), "transfer.sp").unwrap();
    let mut cases = Vec::new();
    for step in [2e-3, 1e-3, STEP_V] {
        for flavour in Flavour::ALL {
            for size in ["INVx1", "INVx2", "INVx4", "INVx8"] {
                cases.push((step, single_input(size, flavour)));
            }
        }
    }
    let pool = rayon::ThreadPoolBuilder::new().num_threads(2).build().unwrap();
    let lines: Vec<String> = pool.install(|| {
        cases
            .par_iter()
            .map(|(step, instance)| {
                let cell = instance.full_name();
                let (netlist_path, cell_text) =
                    netlist::prepare(&kit.netlist(instance.flavour), &cell, build.path()).unwrap();
                let arc = &instance.cell.arcs[0];
                let stage = Stage {
                    cell: &cell,
                    netlist_path: &netlist_path,
                    cell_text: &cell_text,
                    pin: &arc.pin,
                    side: &arc.side,
                    output: &instance.cell.output,
                    probe: None,
                };
                let job = transfer_job(&template, &simulator, &conditions, &stage, *step).unwrap();
                let started = std::time::Instant::now();
                let results = simulator.run(&job).unwrap_or_else(|error| panic!("{error:#}"));
                let seconds = started.elapsed().as_secs_f64();
                let (coarse, fine) = read_curves(results).unwrap();
                let coarse = figures(&coarse, conditions.vdd, &cell).unwrap();
                let fine = figures(&fine, conditions.vdd, &cell).unwrap();
                let measured = TransferFigures::new(&coarse, &fine, *step);
                print(&cell, &measured);
                let f = measured.figures;
                format!(
                    "| {} | {cell} | {:.4} | {:.4} | {:.4} | {:.2e} | {:.6} | {:.4} | {:.4} | {:.2} | {:+.4} | {:+.4} | {seconds:.2} |",
                    step * 1e3,
                    f.vm,
                    f.vil,
                    f.vih,
                    f.vol,
                    f.voh,
                    f.nm_l,
                    f.nm_h,
                    f.gain,
                    measured.shift_vil * 1e3,
                    measured.shift_vih * 1e3
                )
            })
            .collect()
    });
    eprintln!("| step (mV) | cell | V_M | V_IL | V_IH | V_OL | V_OH | NM_L | NM_H | gain | shift V_IL (mV) | shift V_IH (mV) | s |");
    for line in lines {
        eprintln!("{line}");
    }
}

#[test]
fn first_stage_of_a_buffer() {
    eprintln!("transfer: BUFx8 R read at the drain net of its first stage, then at its output pin");
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let build = tempfile::tempdir().unwrap();
    let simulator = Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let instance = single_input("BUFx8", Flavour::R);
    let arc = &instance.cell.arcs[0];
    let measured = measure(root(), build.path(), &simulator, &conditions, &instance, arc, Some("N_M0_d"))
        .unwrap_or_else(|error| panic!("{error:#}"));
    print(&format!("{} at N_M0_d", instance.full_name()), &measured);
    let f = measured.figures;
    assert!(f.vil < f.vm && f.vm < f.vih && f.gain > 1.0, "{f:?}");

    eprintln!("transfer: the buffer's own output rises with its input and fails");
    let error = measure(root(), build.path(), &simulator, &conditions, &instance, arc, None).unwrap_err();
    let error = format!("{error:#}");
    eprintln!("transfer: failed with: {error}");
    assert!(error.contains("Vout rises") && error.contains("BUFx8_ASAP7_75t_R pin A"), "{error}");
}
