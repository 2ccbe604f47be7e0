//! Mapping runs in Yosys on the test cell library

use prinvo::flow::mapping::{self, Design, Kind, Outcome};
use prinvo::kit::Flavour;
use std::path::{Path, PathBuf};

const TEST_CELLS: [&str; 3] = ["INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cases() -> PathBuf {
    root().join("tests/cases/mapping")
}

/// A build folder whose model library holds the test cells of R.
fn build_with_test_library() -> tempfile::TempDir {
    let build = tempfile::tempdir().unwrap();
    let folder = build.path().join("lib/model/tt");
    std::fs::create_dir_all(&folder).unwrap();
    for cell in TEST_CELLS {
        std::fs::copy(cases().join(format!("{cell}.lib")), folder.join(format!("{cell}.lib"))).unwrap();
    }
    build
}

fn model_folder(build: &Path) -> PathBuf {
    build.join("lib/model/tt")
}

fn error_text(result: anyhow::Result<impl std::fmt::Debug>) -> String {
    let error = format!("{:#}", result.expect_err("the run passed"));
    eprintln!("mapping: failed as expected: {error}");
    error
}

/// Map the test library of R into `folder` and return the design, the merged Liberty and the netlist.
fn mapped(folder: &Path) -> (Design, PathBuf, PathBuf) {
    let design = Design::project(&root()).unwrap();
    let files = mapping::written_files(&cases(), Flavour::R).unwrap();
    mapping::map_and_prove(&design, &files, folder, "model-R").unwrap();
    let liberty = std::fs::read_dir(folder)
        .unwrap()
        .map(|e| e.unwrap().path())
        .find(|p| p.extension().map_or(false, |e| e == "lib"))
        .unwrap();
    (design, liberty, folder.join("model-R.v"))
}

#[test]
fn test_library_maps_and_proves() {
    eprintln!("mapping: the design maps onto INVx1, NAND2xp33 and NOR2xp33 of R and is proved equal to the source");
    let build = build_with_test_library();
    let outcomes = mapping::run_targets(&root(), build.path(), "ci", &[(Kind::Model, Flavour::R)], &[]).unwrap();
    let Outcome::Proved(used) = &outcomes[0].2 else {
        panic!("{:?}", outcomes[0])
    };
    eprintln!("mapping: cells used {used:?}");
    assert!(used.keys().all(|cell| TEST_CELLS.contains(&cell.as_str())), "{used:?}");
    assert!(used.values().sum::<usize>() > 0);

    eprintln!("mapping: the netlist, both logs and the summary are written");
    let folder = build.path().join("mapping");
    assert!(folder.join("model-R.v").is_file());
    let proof = std::fs::read_to_string(folder.join("model-R.prove.log")).unwrap();
    assert!(proof.contains("SUCCESS!"));
    let summary = std::fs::read_to_string(folder.join("summary.csv")).unwrap();
    let lines: Vec<&str> = summary.lines().collect();
    assert_eq!(lines[0], mapping::SUMMARY_HEADER);
    assert!(
        lines[1].starts_with("model,R,INVx1_ASAP7_75t_R=") && lines[1].ends_with(",proved"),
        "{summary}"
    );
}

#[test]
fn pending_rule_on_a_run() {
    let build = build_with_test_library();
    let targets = [
        (Kind::Model, Flavour::R),
        (Kind::Model, Flavour::L),
        (Kind::Direct, Flavour::R),
    ];

    eprintln!("mapping: model L and direct R have no cells, so the run fails without their pending rows");
    let error = error_text(mapping::run_targets(&root(), build.path(), "ci", &targets, &[]));
    assert!(
        error.contains("project:mapping:ci:model_L") && error.contains("project:mapping:ci:direct_R"),
        "{error}"
    );
    assert!(error.contains("INVx1_ASAP7_75t_L"), "{error}");
    let summary = std::fs::read_to_string(build.path().join("mapping/summary.csv")).unwrap();
    assert!(
        summary.contains("model,L,,missing INVx1_ASAP7_75t_L;NAND2xp33_ASAP7_75t_L;NOR2xp33_ASAP7_75t_L"),
        "{summary}"
    );

    eprintln!("mapping: with both rows the run passes");
    let rows = vec![
        "project:mapping:ci:model_L".to_string(),
        "project:mapping:ci:direct_R".to_string(),
    ];
    mapping::run_targets(&root(), build.path(), "ci", &targets, &rows).unwrap();

    eprintln!("mapping: a row for model R, which maps, fails the run");
    let mut stale = rows.clone();
    stale.push("project:mapping:ci:model_R".to_string());
    let error = error_text(mapping::run_targets(&root(), build.path(), "ci", &targets, &stale));
    assert!(error.contains("model R") && error.contains("must leave"), "{error}");
}

#[test]
fn wrong_netlist_fails_the_proof() {
    let folder = tempfile::tempdir().unwrap();
    let (design, liberty, netlist) = mapped(folder.path());
    let good = std::fs::read_to_string(&netlist).unwrap();

    eprintln!("mapping: one NAND2xp33 turned into NOR2xp33 fails the proof");
    assert!(good.contains("NAND2xp33_ASAP7_75t_R "), "{good}");
    let flipped = good.replacen("NAND2xp33_ASAP7_75t_R ", "NOR2xp33_ASAP7_75t_R ", 1);
    let planted = folder.path().join("flipped.v");
    std::fs::write(&planted, flipped).unwrap();
    let error = error_text(mapping::prove(&design, &liberty, &planted, folder.path(), "flipped"));
    assert!(error.contains("proof did fail"), "{error}");

    eprintln!("mapping: one gate input moved to another design input fails the proof");
    let start = good.find(".A(").unwrap() + 3;
    let end = start + good[start..].find(')').unwrap();
    let other = if &good[start..end] == "data[7]" {
        "data[6]"
    } else {
        "data[7]"
    };
    let swapped = format!("{}{other}{}", &good[..start], &good[end..]);
    let planted = folder.path().join("swapped.v");
    std::fs::write(&planted, swapped).unwrap();
    let error = error_text(mapping::prove(&design, &liberty, &planted, folder.path(), "swapped"));
    assert!(error.contains("proof did fail"), "{error}");

    eprintln!("mapping: a cell with no function in the library fails the proof");
    let foreign = good.replacen("INVx1_ASAP7_75t_R ", "BUFx2_ASAP7_75t_R ", 1);
    let planted = folder.path().join("foreign.v");
    std::fs::write(&planted, foreign).unwrap();
    let error = error_text(mapping::prove(&design, &liberty, &planted, folder.path(), "foreign"));
    assert!(error.contains("BUFx2_ASAP7_75t_R"), "{error}");

    eprintln!("mapping: the unchanged netlist still proves");
    mapping::prove(&design, &liberty, &netlist, folder.path(), "again").unwrap();
}

#[test]
fn undecided_proof_fails() {
    eprintln!("mapping: a proof script that never proves is a failure, not a pass");
    let folder = tempfile::tempdir().unwrap();
    let (mut design, liberty, netlist) = mapped(folder.path());
    design.prove_script = design
        .prove_script
        .replace("sat -verify -prove-asserts -show-ports miter", "stat");
    let error = error_text(mapping::prove(&design, &liberty, &netlist, folder.path(), "undecided"));
    assert!(error.contains("not decided"), "{error}");
}

#[test]
fn garbled_liberty_fails() {
    let cases_of_damage = [
        (
            "an unclosed cell group",
            "NOR2xp33_ASAP7_75t_R",
            "    }\n  }\n}\n",
            "    }\n}\n",
            "not closed",
        ),
        (
            "an attribute without its colon",
            "NAND2xp33_ASAP7_75t_R",
            "    area : 0.058;",
            "    area 0.058;",
            "ERROR",
        ),
        (
            "a file that holds another cell",
            "INVx1_ASAP7_75t_R",
            "cell (INVx1_ASAP7_75t_R)",
            "cell (INVx2_ASAP7_75t_R)",
            "holds no cell INVx1_ASAP7_75t_R",
        ),
    ];
    for (what, cell, from, to, expected) in cases_of_damage {
        eprintln!("mapping: {what} in {cell}.lib fails the run with a clear message");
        let build = build_with_test_library();
        let path = model_folder(build.path()).join(format!("{cell}.lib"));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{cell}.lib lacks '{from}'");
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        let error = error_text(mapping::run_targets(
            &root(),
            build.path(),
            "ci",
            &[(Kind::Model, Flavour::R)],
            &[],
        ));
        assert!(error.contains("model R") && error.contains(expected), "{error}");
        let summary = std::fs::read_to_string(build.path().join("mapping/summary.csv")).unwrap();
        assert!(summary.contains("model,R,,failed"), "{summary}");
    }
}

#[test]
fn yosys_error_fails() {
    eprintln!("mapping: a design that Yosys cannot read fails with Yosys's message");
    let folder = tempfile::tempdir().unwrap();
    let mut design = Design::project(&root()).unwrap();
    design.verilog = folder.path().join("broken.v");
    std::fs::write(
        &design.verilog,
        "module adder_parity (input a, output y);\n  assign y = a &;\nendmodule\n",
    )
    .unwrap();
    let liberty = cases().join("INVx1_ASAP7_75t_R.lib");
    let error = error_text(mapping::map(&design, &liberty, folder.path(), "broken"));
    assert!(error.contains("ERROR") && error.contains("broken.map.ys"), "{error}");
}
