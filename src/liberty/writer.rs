//! NLDM Liberty writer

use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::waveform::Waveform;

use super::header::{Group, LibraryHeader, THRESHOLD_ATTRIBUTES};
use super::table::Table;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty_name(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Input pin, capacitances in fF
#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub capacitance: f64,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

/// Combinational arc, tables in ps over ps and fF
#[derive(Debug, Clone, PartialEq)]
pub struct TimingArc {
    pub related_pin: String,
    pub sense: Sense,
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// Output pin, `max_capacitance` in fF
#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub timing: Vec<TimingArc>,
}

/// Cell with its area in µm²
#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub output: OutputPin,
}

impl TimingArc {
    fn tables(&self) -> [(&'static str, &Table); 4] {
        [
            ("cell_rise", &self.cell_rise),
            ("cell_fall", &self.cell_fall),
            ("rise_transition", &self.rise_transition),
            ("fall_transition", &self.fall_transition),
        ]
    }
}

/// One library file holding one cell, with `comment` naming the generator
pub fn write_library(
    header: &LibraryHeader,
    library_name: &str,
    comment: &str,
    cell: &Cell,
    waveform: &Waveform,
) -> Result<String> {
    header.required()?;
    let scale = Scale {
        time: header.time_unit_ps()?,
        capacitance: header.capacitance_unit_ff()?,
    };
    check_name("library", library_name)?;
    check_text("comment", comment)?;
    if comment.contains("*/") {
        bail!("comment `{comment}` contains `*/`");
    }
    check_cell(cell)?;

    let mut out = Lines::default();

    // Write library attributes
    out.line(0, format!("/* {comment} */"));
    out.line(0, "");
    out.line(0, format!("library ({library_name}) {{"));
    out.line(1, format!("comment : \"{comment}\";"));
    out.simple(header, "delay_model")?;
    out.line(
        1,
        format!(
            "capacitive_load_unit ({});",
            header.complex_value("capacitive_load_unit")?
        ),
    );
    for name in [
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
    ] {
        if header.simple_value(name).is_ok() {
            out.simple(header, name)?;
        }
    }
    out.simple(header, "time_unit")?;
    out.simple(header, "voltage_unit")?;
    for (name, arguments) in &header.complex {
        if name == "voltage_map" {
            out.line(1, format!("voltage_map ({arguments});"));
        }
    }
    if header.simple_value("default_max_transition").is_ok() {
        out.simple(header, "default_max_transition")?;
    }
    for name in THRESHOLD_ATTRIBUTES {
        out.simple(header, name)?;
    }
    for name in [
        "slew_derate_from_library",
        "nom_process",
        "nom_temperature",
        "nom_voltage",
    ] {
        out.simple(header, name)?;
    }
    out.group(header.group("operating_conditions")?);
    out.simple(header, "default_operating_conditions")?;

    // Write one table template per shape
    let mut templates: BTreeMap<(usize, usize), &Table> = BTreeMap::new();
    for arc in &cell.output.timing {
        for (_, table) in arc.tables() {
            templates.entry(shape(table)).or_insert(table);
        }
    }
    for table in templates.values() {
        out.line(
            1,
            format!("lu_table_template ({}) {{", template_name(table)),
        );
        out.line(2, "variable_1 : input_net_transition;");
        out.line(2, "variable_2 : total_output_net_capacitance;");
        out.line(
            2,
            format!("index_1 (\"{}\");", axis(&table.index_1, scale.time)?),
        );
        out.line(
            2,
            format!(
                "index_2 (\"{}\");",
                axis(&table.index_2, scale.capacitance)?
            ),
        );
        out.line(1, "}");
    }

    let input_voltage = header.group("input_voltage")?;
    let output_voltage = header.group("output_voltage")?;
    out.group(input_voltage);
    out.group(output_voltage);

    // Write the driver waveform on the cell's input transitions
    let slews = &cell.output.timing.first().context("a cell without a timing arc")?.cell_rise.index_1;
    let slew_axis = axis(slews, scale.time)?;
    let share_axis = waveform.shares().iter().map(|share| number(*share)).collect::<Vec<_>>().join(", ");
    out.line(1, "lu_table_template (driver_waveform_template) {");
    out.line(2, "variable_1 : input_net_transition;");
    out.line(2, "variable_2 : normalized_voltage;");
    out.line(2, format!("index_1 (\"{slew_axis}\");"));
    out.line(2, format!("index_2 (\"{share_axis}\");"));
    out.line(1, "}");
    out.line(1, "normalized_driver_waveform (driver_waveform_template) {");
    out.line(2, format!("index_1 (\"{slew_axis}\");"));
    out.line(2, format!("index_2 (\"{share_axis}\");"));
    out.line(2, "values ( \\");
    for (row, slew) in slews.iter().enumerate() {
        let times = waveform
            .shares()
            .iter()
            .map(|&share| Ok(number(waveform.from_start(share)? * slew / scale.time)))
            .collect::<Result<Vec<_>>>()?;
        let end = if row + 1 == slews.len() { " \\" } else { ", \\" };
        out.line(3, format!("\"{}\"{end}", times.join(", ")));
    }
    out.line(2, ");");
    out.line(1, "}");

    // Write the cell and its supply pins
    out.line(1, format!("cell ({}) {{", cell.name));
    out.line(2, format!("area : {};", number(cell.area)));
    for (rail, pg_type) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        out.line(2, format!("pg_pin ({rail}) {{"));
        out.line(3, "direction : input;");
        out.line(3, format!("pg_type : {pg_type};"));
        out.line(3, format!("voltage_name : \"{rail}\";"));
        out.line(2, "}");
    }

    // Write input pins
    for pin in &cell.inputs {
        out.line(2, format!("pin ({}) {{", pin.name));
        out.line(3, "direction : input;");
        out.line(3, "related_ground_pin : VSS;");
        out.line(3, "related_power_pin : VDD;");
        out.line(3, format!("input_voltage : {};", input_voltage.name));
        out.line(
            3,
            format!(
                "capacitance : {};",
                number(pin.capacitance / scale.capacitance)
            ),
        );
        out.line(
            3,
            format!(
                "rise_capacitance : {};",
                number(pin.rise_capacitance / scale.capacitance)
            ),
        );
        out.line(
            3,
            format!(
                "fall_capacitance : {};",
                number(pin.fall_capacitance / scale.capacitance)
            ),
        );
        out.line(2, "}");
    }

    // Write the output pin and its arcs
    let output = &cell.output;
    out.line(2, format!("pin ({}) {{", output.name));
    out.line(3, "direction : output;");
    out.line(3, format!("function : \"{}\";", output.function));
    out.line(3, "related_ground_pin : VSS;");
    out.line(3, "related_power_pin : VDD;");
    out.line(3, format!("output_voltage : {};", output_voltage.name));
    out.line(
        3,
        format!(
            "max_capacitance : {};",
            number(output.max_capacitance / scale.capacitance)
        ),
    );
    for arc in &output.timing {
        out.line(3, "timing () {");
        out.line(4, format!("related_pin : \"{}\";", arc.related_pin));
        out.line(4, format!("timing_sense : {};", arc.sense.liberty_name()));
        out.line(4, "timing_type : combinational;");
        if let Some(when) = &arc.when {
            out.line(4, format!("when : \"{when}\";"));
        }
        for (kind, table) in arc.tables() {
            out.table(4, kind, table, scale)?;
        }
        out.line(3, "}");
    }
    out.line(2, "}");
    out.line(1, "}");
    out.line(0, "}");
    Ok(out.text)
}

/// Library units in ps and fF
#[derive(Clone, Copy)]
struct Scale {
    time: f64,
    capacitance: f64,
}

#[derive(Default)]
struct Lines {
    text: String,
}

impl Lines {
    fn line(&mut self, depth: usize, text: impl AsRef<str>) {
        let text = text.as_ref();
        if !text.is_empty() {
            self.text.push_str(&"  ".repeat(depth));
            self.text.push_str(text);
        }
        self.text.push('\n');
    }

    fn simple(&mut self, header: &LibraryHeader, name: &str) -> Result<()> {
        let value = header.simple_value(name)?;
        self.line(1, format!("{name} : {value};"));
        Ok(())
    }

    fn group(&mut self, group: &Group) {
        self.line(1, format!("{} ({}) {{", group.kind, group.name));
        for (name, value) in &group.attributes {
            self.line(2, format!("{name} : {value};"));
        }
        self.line(1, "}");
    }

    fn table(&mut self, depth: usize, kind: &str, table: &Table, scale: Scale) -> Result<()> {
        let index_1 =
            axis(&table.index_1, scale.time).map_err(|error| anyhow!("{kind}: {error}"))?;
        let index_2 =
            axis(&table.index_2, scale.capacitance).map_err(|error| anyhow!("{kind}: {error}"))?;
        self.line(depth, format!("{kind} ({}) {{", template_name(table)));
        self.line(depth + 1, format!("index_1 (\"{index_1}\");"));
        self.line(depth + 1, format!("index_2 (\"{index_2}\");"));
        self.line(depth + 1, "values ( \\");
        for (i, row) in table.values.iter().enumerate() {
            let row: Vec<String> = row.iter().map(|value| number(value / scale.time)).collect();
            let separator = if i + 1 < table.values.len() { "," } else { "" };
            self.line(depth + 2, format!("\"{}\"{separator} \\", row.join(", ")));
        }
        self.line(depth + 1, ");");
        self.line(depth, "}");
        Ok(())
    }
}

fn shape(table: &Table) -> (usize, usize) {
    (table.index_1.len(), table.index_2.len())
}

fn template_name(table: &Table) -> String {
    let (rows, columns) = shape(table);
    format!("delay_template_{rows}x{columns}")
}

/// Axis in library units, refused when rounding merges two points
fn axis(points: &[f64], unit: f64) -> Result<String> {
    let written: Vec<String> = points.iter().map(|point| number(point / unit)).collect();
    let mut values = Vec::with_capacity(written.len());
    for text in &written {
        values.push(
            text.parse::<f64>()
                .map_err(|error| anyhow!("written number `{text}` does not parse: {error}"))?,
        );
    }
    if values.windows(2).any(|pair| pair[0] >= pair[1]) {
        bail!(
            "index ({}) is no longer strictly increasing at 6 significant digits",
            written.join(", ")
        );
    }
    Ok(written.join(", "))
}

/// Six significant digits in plain decimal form, because some Liberty readers reject exponents
fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (5 - magnitude).max(0) as usize;
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    };
    if text == "-0" {
        "0".to_string()
    } else {
        text
    }
}

fn check_name(what: &str, name: &str) -> Result<()> {
    let mut chars = name.chars();
    let valid = chars
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !valid {
        bail!("{what} name `{name}` is not a Liberty identifier");
    }
    Ok(())
}

fn check_text(what: &str, text: &str) -> Result<()> {
    if text.contains(['"', '\\', '\n', '\r']) {
        bail!("{what} `{text}` contains a quote, backslash or line break");
    }
    Ok(())
}

fn check_capacitance(cell: &str, what: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("cell {cell}: {what} is {value} fF, it must be positive");
    }
    Ok(())
}

fn check_cell(cell: &Cell) -> Result<()> {
    check_name("cell", &cell.name)?;
    let name = &cell.name;
    if !(cell.area.is_finite() && cell.area > 0.0) {
        bail!(
            "cell {name}: area is {} µm², it must be positive",
            cell.area
        );
    }

    // Check inputs
    if cell.inputs.is_empty() {
        bail!("cell {name} has no input pins");
    }
    for (k, pin) in cell.inputs.iter().enumerate() {
        check_name("pin", &pin.name)?;
        if cell.inputs[..k].iter().any(|other| other.name == pin.name) {
            bail!("cell {name}: input {} is listed twice", pin.name);
        }
        check_capacitance(
            name,
            &format!("input {} capacitance", pin.name),
            pin.capacitance,
        )?;
        check_capacitance(
            name,
            &format!("input {} rise_capacitance", pin.name),
            pin.rise_capacitance,
        )?;
        check_capacitance(
            name,
            &format!("input {} fall_capacitance", pin.name),
            pin.fall_capacitance,
        )?;
    }

    // Check the output
    let output = &cell.output;
    check_name("pin", &output.name)?;
    if cell.inputs.iter().any(|pin| pin.name == output.name) {
        bail!("cell {name}: output {} is also an input", output.name);
    }
    if output.function.trim().is_empty() {
        bail!("cell {name}: output {} has no function", output.name);
    }
    check_text("function", &output.function)?;
    check_capacitance(
        name,
        &format!("output {} max_capacitance", output.name),
        output.max_capacitance,
    )?;

    // Check arcs
    if output.timing.is_empty() {
        bail!("cell {name}: output {} has no timing arcs", output.name);
    }
    for arc in &output.timing {
        let label = format!("arc {} -> {}", arc.related_pin, output.name);
        if !cell.inputs.iter().any(|pin| pin.name == arc.related_pin) {
            bail!("cell {name}: {label} names no input pin");
        }
        if let Some(when) = &arc.when {
            check_text("when", when)?;
        }
        for (kind, table) in arc.tables() {
            table
                .check()
                .map_err(|error| anyhow!("cell {name}: {kind} of {label}: {error}"))?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};
    use std::process::Command;

    use crate::liberty::header::read_cell_index;

    fn fixture_header() -> LibraryHeader {
        let path =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/nokit_header.lib");
        LibraryHeader::read(&path).unwrap()
    }

    fn shipped_library() -> PathBuf {
        let flow_home = std::env::var_os("FLOW_HOME")
            .expect("FLOW_HOME is not set, so the shipped ASAP7 Liberty cannot be found");
        Path::new(&flow_home)
            .join("platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
    }

    // Planar delay and slew surfaces of a made-up inverter, in ps
    fn table(base: f64, per_slew: f64, per_load: f64) -> Table {
        let index_1 = vec![5.0, 20.0, 80.0];
        let index_2 = vec![0.5, 2.0, 8.0, 32.0];
        let values = index_1
            .iter()
            .map(|slew| {
                index_2
                    .iter()
                    .map(|load| base + per_slew * slew + per_load * load)
                    .collect()
            })
            .collect();
        Table::new(index_1, index_2, values).unwrap()
    }

    fn arc(related_pin: &str, when: Option<&str>) -> TimingArc {
        TimingArc {
            related_pin: related_pin.to_string(),
            sense: Sense::NegativeUnate,
            when: when.map(str::to_string),
            cell_rise: table(3.0, 0.3, 4.1),
            cell_fall: table(2.5, 0.25, 3.3),
            rise_transition: table(4.0, 0.1, 8.2),
            fall_transition: table(3.5, 0.1, 6.6),
        }
    }

    fn input(name: &str) -> InputPin {
        InputPin {
            name: name.to_string(),
            capacitance: 0.6,
            rise_capacitance: 0.62,
            fall_capacitance: 0.58,
        }
    }

    fn inverter() -> Cell {
        Cell {
            name: "INVx1_nokit".to_string(),
            area: 0.04374,
            inputs: vec![input("A")],
            output: OutputPin {
                name: "Y".to_string(),
                function: "!A".to_string(),
                max_capacitance: 32.0,
                timing: vec![arc("A", None)],
            },
        }
    }

    fn nand() -> Cell {
        Cell {
            name: "NAND2x1_nokit".to_string(),
            area: 0.08748,
            inputs: vec![input("A"), input("B")],
            output: OutputPin {
                name: "Y".to_string(),
                function: "!(A & B)".to_string(),
                max_capacitance: 32.0,
                timing: vec![arc("A", Some("B")), arc("B", Some("A"))],
            },
        }
    }

    /// Reads a library with OpenSTA and returns its report of `cell`
    fn read_with_sta(text: &str, library: &str, cell: &str) -> String {
        let folder = tempfile::tempdir().unwrap();
        std::fs::write(folder.path().join("written.lib"), text).unwrap();
        std::fs::write(
            folder.path().join("read.tcl"),
            format!("read_liberty written.lib\nreport_lib_cell {library}/{cell}\nexit\n"),
        )
        .unwrap();

        eprintln!("sta: reading {cell} of {library}");
        let run = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "read.tcl"])
            .current_dir(folder.path())
            .output()
            .unwrap_or_else(|error| panic!("cannot run sta, which must be on PATH: {error}"));
        let report = format!(
            "{}{}",
            String::from_utf8_lossy(&run.stdout),
            String::from_utf8_lossy(&run.stderr)
        );
        eprintln!("{report}");
        assert!(run.status.success(), "sta exited with {}", run.status);
        assert!(
            !report
                .lines()
                .any(|line| line.contains("Warning") || line.contains("Error")),
            "sta reported a problem"
        );
        report
    }

    #[test]
    fn inverter_read_by_sta() {
        eprintln!("writer: inverter on the nokit_header fixture");
        let text = write_library(
            &fixture_header(),
            "nokit_writer",
            "prinvo writer test",
            &inverter(),
            &Waveform::ramp(),
        )
        .unwrap();
        assert!(text.starts_with("/* prinvo writer test */\n"));
        assert!(text.contains("comment : \"prinvo writer test\";"));
        assert!(text.contains("lu_table_template (delay_template_3x4) {"));
        eprintln!("writer: the ramp's driver waveform at 20 ps runs from 0 to 25 ps");
        assert!(text.contains("normalized_driver_waveform (driver_waveform_template) {"));
        assert!(text.contains("variable_2 : normalized_voltage;"));
        assert!(text.contains("\"0, 25\", \\\n"), "{text}");
        for absent in [
            "power_lut_template",
            "internal_power",
            "leakage_power (",
        ] {
            assert!(!text.contains(absent), "written library contains {absent}");
        }

        let report = read_with_sta(&text, "nokit_writer", "INVx1_nokit");
        assert!(
            report.contains("Y output function=!A"),
            "sta lost the function"
        );
        assert!(
            report.contains("A input 0.58-0.62"),
            "sta lost the input capacitance"
        );
        assert!(report.contains("A -> Y"), "sta lost the timing arc");
    }

    #[test]
    fn nand_read_by_sta() {
        eprintln!("writer: two-input cell with conditional arcs");
        let text = write_library(
            &fixture_header(),
            "nokit_writer",
            "prinvo writer test",
            &nand(),
            &Waveform::ramp(),
        )
        .unwrap();
        assert!(text.contains("when : \"B\";"));

        let report = read_with_sta(&text, "nokit_writer", "NAND2x1_nokit");
        assert!(
            report.contains("A -> Y") && report.contains("B -> Y"),
            "sta lost an arc"
        );
    }

    #[test]
    fn shipped_header_read_by_sta() {
        let path = shipped_library();
        eprintln!("writer: inverter on the header of {}", path.display());
        let header = LibraryHeader::read(&path).unwrap();
        let text = write_library(
            &header,
            "nokit_shipped_header",
            "prinvo writer test",
            &inverter(),
            &Waveform::ramp(),
        )
        .unwrap();
        assert!(text.contains("input_voltage : default_VDD_VSS_input;"));
        read_with_sta(&text, "nokit_shipped_header", "INVx1_nokit");
    }

    #[test]
    fn written_header_reads_back() {
        eprintln!("writer: written header passes the reader's own check");
        let header = fixture_header();
        let text =
            write_library(&header, "nokit_writer", "prinvo writer test", &inverter(), &Waveform::ramp()).unwrap();
        let back = LibraryHeader::parse(&text).unwrap();
        back.required().unwrap();
        assert_eq!(back.library_name, "nokit_writer");
        assert_eq!(back.thresholds().unwrap(), header.thresholds().unwrap());
        assert_eq!(back.nominal().unwrap(), header.nominal().unwrap());
        assert_eq!(back.groups, header.groups);
        assert_eq!(back.simple_value("default_max_transition").unwrap(), "256");
    }

    #[test]
    fn library_units_are_applied() {
        eprintln!("writer: 1ns and 1pf library units");
        let text = std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/nokit_header.lib"),
        )
        .unwrap()
        .replacen("\"1ps\"", "\"1ns\"", 1)
        .replacen("(1,ff)", "(1,pf)", 1);
        let header = LibraryHeader::parse(&text).unwrap();
        let written =
            write_library(&header, "nokit_writer", "prinvo writer test", &inverter(), &Waveform::ramp()).unwrap();

        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("units.lib");
        std::fs::write(&path, &written).unwrap();
        let (index_1, index_2) = read_cell_index(&path, "INVx1_nokit").unwrap();
        assert_eq!(index_1, [0.005, 0.02, 0.08]);
        assert_eq!(index_2, [0.0005, 0.002, 0.008, 0.032]);
        assert!(written.contains("rise_capacitance : 0.00062;"));

        // First cell_rise value is 3 + 0.3 * 5 + 4.1 * 0.5 = 6.55 ps
        assert!(written.contains("\"0.00655, "), "cell_rise not in ns");
    }

    #[test]
    fn numbers_are_plain_decimals() {
        eprintln!("writer: number format");
        for (value, text) in [
            (0.0, "0"),
            (-0.0, "0"),
            (5.0, "5"),
            (46.08, "46.08"),
            (0.72, "0.72"),
            (1.0 / 3.0, "0.333333"),
            (-2.0 / 3.0, "-0.666667"),
            (123456.7, "123457"),
            (2e-7, "0.0000002"),
            (1.234567e-6, "0.00000123457"),
        ] {
            assert_eq!(number(value), text, "number({value})");
        }
    }

    fn rejected(cell: &Cell, expected: &str) {
        let message = write_library(
            &fixture_header(),
            "nokit_writer",
            "prinvo writer test",
            cell,
            &Waveform::ramp(),
        )
        .unwrap_err()
        .to_string();
        eprintln!("writer: rejected with `{message}`");
        assert!(
            message.contains(expected),
            "message `{message}` lacks `{expected}`"
        );
    }

    #[test]
    fn bad_cells_are_rejected() {
        eprintln!("writer: capacitances of zero and below");
        let mut cell = inverter();
        cell.inputs[0].fall_capacitance = 0.0;
        rejected(&cell, "input A fall_capacitance is 0 fF");
        let mut cell = inverter();
        cell.output.max_capacitance = -1.0;
        rejected(&cell, "output Y max_capacitance is -1 fF");

        eprintln!("writer: table that is not finite");
        let mut cell = inverter();
        cell.output.timing[0].rise_transition.values[2][3] = f64::INFINITY;
        rejected(
            &cell,
            "rise_transition of arc A -> Y: table value [2][3] is inf",
        );

        eprintln!("writer: arc from an unknown pin and a missing arc");
        let mut cell = inverter();
        cell.output.timing[0].related_pin = "B".to_string();
        rejected(&cell, "arc B -> Y names no input pin");
        let mut cell = inverter();
        cell.output.timing.clear();
        rejected(&cell, "output Y has no timing arcs");

        eprintln!("writer: names and text that Liberty cannot hold");
        let mut cell = inverter();
        cell.name = "INV x1".to_string();
        rejected(&cell, "cell name `INV x1` is not a Liberty identifier");
        let mut cell = inverter();
        cell.output.function = "\"A".to_string();
        rejected(&cell, "function `\"A` contains a quote");

        eprintln!("writer: index points that merge at 6 significant digits");
        let mut cell = inverter();
        let table = &mut cell.output.timing[0].cell_fall;
        table.index_2 = vec![1.0, 1.0000001, 8.0, 32.0];
        rejected(&cell, "no longer strictly increasing");
    }

    #[test]
    fn header_without_required_attribute_is_rejected() {
        eprintln!("writer: header without output_voltage");
        let mut header = fixture_header();
        header.groups.retain(|group| group.kind != "output_voltage");
        let message = write_library(&header, "nokit_writer", "prinvo writer test", &inverter(), &Waveform::ramp())
            .unwrap_err()
            .to_string();
        assert!(message.contains("no `output_voltage` group"), "{message}");
    }

    #[test]
    fn sense_names() {
        eprintln!("writer: timing_sense names");
        assert_eq!(Sense::PositiveUnate.liberty_name(), "positive_unate");
        assert_eq!(Sense::NegativeUnate.liberty_name(), "negative_unate");
        assert_eq!(Sense::NonUnate.liberty_name(), "non_unate");
    }
}
