//! Command line without its kit

use std::process::Command;

/// Run `prinvo devices` in the project root with `variable` removed or set to `value`.
fn devices_with(variable: &str, value: Option<&str>) -> String {
    let mut command = Command::new(env!("CARGO_BIN_EXE_prinvo"));
    command.arg("devices").current_dir(env!("CARGO_MANIFEST_DIR"));
    match value {
        Some(value) => command.env(variable, value),
        None => command.env_remove(variable),
    };
    let output = command.output().expect("starting prinvo");
    let stderr = String::from_utf8_lossy(&output.stderr).trim().to_string();
    eprintln!("cli: {}, {stderr}", output.status);
    assert!(!output.status.success(), "prinvo devices passed with ${variable} = {value:?}");
    stderr
}

#[test]
fn missing_pdk_root_fails() {
    eprintln!("cli: prinvo devices with $PDK_ROOT removed");
    let stderr = devices_with("PDK_ROOT", None);
    assert!(stderr.contains("PDK_ROOT"), "{stderr}");
}

#[test]
fn missing_flow_home_fails() {
    eprintln!("cli: prinvo devices with $FLOW_HOME removed");
    let stderr = devices_with("FLOW_HOME", None);
    assert!(stderr.contains("FLOW_HOME"), "{stderr}");
}

#[test]
fn pdk_root_on_a_file_fails() {
    eprintln!("cli: prinvo devices with $PDK_ROOT naming a file");
    let stderr = devices_with("PDK_ROOT", Some("Cargo.toml"));
    assert!(stderr.contains("PDK_ROOT") && stderr.contains("not a folder"), "{stderr}");
}
