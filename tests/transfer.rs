//! DC transfer bench of a cell stage

use prinvo::cells::{CellTable, Instance};
use prinvo::device::vtc::{measure, TransferFigures, STEP_V};
use prinvo::kit::conditions::Conditions;
use prinvo::kit::{Corner, Flavour, Kit};
use prinvo::spice::runner::Simulator;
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
