//! Planted load fault

use prinvo::arc::points::Point;
use prinvo::cells::CellTable;
use prinvo::flow::conditions::Conditions;
use prinvo::flow::sweep::measure_points;
use prinvo::kit::{Corner, Kit};
use prinvo::spice::runner::Simulator;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

const SOURCES: [&str; 7] = ["Cargo.toml", "Cargo.lock", "src", "decks", "cells.toml", "signoff", "tests/faults"];
const PATCH: &str = "tests/faults/cl_in_pf.patch";
const CELL: &str = "INVx1_ASAP7_75t_R";

fn copy_tree(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy_tree(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(from, to).unwrap_or_else(|error| panic!("copying {} to {}: {error}", from.display(), to.display()));
    }
}

/// Run a shell command in the copy, with cargo building into the copy's `target`. A crash fails the test like any other failure.
fn shell(copy: &Path, command: &str) {
    eprintln!("fault: {command}");
    let start = Instant::now();
    let output = Command::new("sh")
        .arg("-c")
        .arg(command)
        .current_dir(copy)
        .env("CARGO_TARGET_DIR", copy.join("target"))
        .output()
        .expect("starting sh");
    let stderr = String::from_utf8_lossy(&output.stderr);
    let tail: Vec<&str> = stderr.lines().rev().take(20).collect::<Vec<_>>().into_iter().rev().collect();
    assert!(output.status.success(), "'{command}' ended with {}:\n{}", output.status, tail.join("\n"));
    eprintln!("fault: done in {:.0} s", start.elapsed().as_secs_f64());
}

/// Numbers of a quoted list that follows `key` in `text`.
fn quoted_numbers(text: &str, key: &str) -> Vec<f64> {
    let start = text.find(key).unwrap_or_else(|| panic!("no {key}"));
    let list = text[start..].split('"').nth(1).unwrap_or_else(|| panic!("{key} has no quoted list"));
    list.split(',')
        .map(|field| field.trim().parse().unwrap_or_else(|_| panic!("{key}: '{field}' is not a number")))
        .collect()
}

/// Copy the sources, fit the devices with the clean program (signoff's copy carries the clean
/// build), plant `patch`, build, then run the fault's own build string from `listing`. Every step
/// must exit 0, since a crash is not a catch.
fn planted_copy(root: &Path, temp: &Path, patch: &str, listing: &str) -> (std::path::PathBuf, toml::Value) {
    let copy = temp.join("copy");
    eprintln!("fault: copying the sources to {}", copy.display());
    for item in SOURCES {
        copy_tree(&root.join(item), &copy.join(item));
    }
    shell(&copy, &format!("{} devices", env!("CARGO_BIN_EXE_prinvo")));

    eprintln!("fault: patch -p1 -i {patch}");
    let patched = Command::new("patch").args(["-p1", "-i", patch]).current_dir(&copy).output().expect("starting patch");
    assert!(
        patched.status.success(),
        "patch failed: {}{}",
        String::from_utf8_lossy(&patched.stdout),
        String::from_utf8_lossy(&patched.stderr)
    );

    shell(&copy, "cargo build --release");

    // run the build string that signoff lists for the fault
    let text = std::fs::read_to_string(copy.join(listing)).unwrap();
    let parsed: toml::Value = toml::from_str(&text).unwrap();
    let fault = parsed
        .get("fault")
        .and_then(toml::Value::as_array)
        .unwrap_or_else(|| panic!("{listing} has no [[fault]] list"))
        .iter()
        .find(|fault| fault.get("patch").and_then(toml::Value::as_str) == Some(patch))
        .unwrap_or_else(|| panic!("{listing} lists no fault with patch {patch}"))
        .clone();
    shell(&copy, fault.get("build").and_then(toml::Value::as_str).expect("the fault has no build string"));
    (copy, fault)
}

#[test]
fn cl_fault_builds_and_runs() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let temp = tempfile::tempdir().unwrap();
    let (copy, _) = planted_copy(root, temp.path(), PATCH, "signoff/faults-direct.toml");

    // read the faulty direct cell_fall at the smallest transition and largest load
    let lib = copy.join("build/lib/direct/tt").join(format!("{CELL}.lib"));
    let text = std::fs::read_to_string(&lib).unwrap_or_else(|error| panic!("reading {}: {error}", lib.display()));
    let table = &text[text.find("cell_fall (").expect("no cell_fall table")..];
    let (transitions, loads) = (quoted_numbers(table, "index_1"), quoted_numbers(table, "index_2"));
    let faulty = *quoted_numbers(table, "values").last().unwrap();
    let point = Point { s_ps: transitions[0], c_ff: *loads.last().unwrap() };

    eprintln!("fault: clean {CELL} at {} ps and {} fF", point.s_ps, point.c_ff);
    let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
    let corner = Corner::tt();
    let conditions = Conditions::read(&kit, &corner).unwrap_or_else(|error| panic!("{error:#}"));
    let build = temp.path().join("clean");
    let simulator = Simulator::new(&kit, &corner, &build).unwrap_or_else(|error| panic!("{error:#}"));
    let cells = CellTable::read(&root.join("cells.toml")).unwrap();
    let instance = cells.select(CELL).unwrap().remove(0);
    let clean = measure_points(root, &build, &cells, &instance, 0, &[point], &simulator, &conditions)
        .unwrap_or_else(|error| panic!("{error:#}"))[0]
        .cell_fall;
    eprintln!("fault: cell_fall {faulty:.4} ps with the fault, {clean:.4} ps clean");

    // The fault makes the load 1000 times larger, so a delay under 100 times the clean one means it did not take.
    assert!(faulty > 100.0 * clean, "faulty cell_fall {faulty} ps is not over 100 times the clean {clean} ps");
}

#[test]
fn kp_kn_fault_builds_and_is_caught() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let temp = tempfile::tempdir().unwrap();
    let (copy, fault) = planted_copy(root, temp.path(), "tests/faults/kp_kn_swap.patch", "signoff/faults-model.toml");

    // the fault's own check must fail and say why
    let command = fault.get("command").and_then(toml::Value::as_str).expect("the fault has no command");
    let says = fault.get("says").and_then(toml::Value::as_str).expect("the fault has no says");
    eprintln!("fault: {command} must fail and print '{says}'");
    let output = Command::new("sh").arg("-c").arg(command).current_dir(&copy).output().expect("starting sh");
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(!output.status.success(), "'{command}' passed with Kp and Kn swapped:\n{printed}");
    assert!(printed.contains(says), "'{command}' did not print '{says}':\n{printed}");
}
