//! Libraries that time the paths

use super::table::{split_cell, table_cell};
use crate::artefacts::tables::CHARGES_HEADER;
use crate::cells::CellTable;
use crate::kit::{Corner, Kit};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Pin capacitances of the charge bench, as columns of `build/lib/charges.csv`.
pub const CAPACITANCES: [(&str, &str); 3] = [
    ("window_ff", "slew window"),
    ("half_ff", "up to 50 %"),
    ("swing_ff", "full swing"),
];

/// The files of a written library that time the cells, or the cells whose file it lacks.
pub fn written_files(folder: &Path, cells: &[String]) -> std::result::Result<Vec<PathBuf>, Vec<String>> {
    let missing: Vec<String> = cells.iter().filter(|cell| !folder.join(format!("{cell}.lib")).is_file()).cloned().collect();
    if missing.is_empty() {
        Ok(cells.iter().map(|cell| folder.join(format!("{cell}.lib"))).collect())
    } else {
        Err(missing)
    }
}

/// The kit's shipped files that hold the cells, one a family and flavour, read in place.
pub fn shipped_files(kit: &Kit, corner: &Corner, table: &CellTable, cells: &[String]) -> Result<Vec<PathBuf>> {
    let mut files: Vec<PathBuf> = Vec::new();
    for name in cells {
        let (_, flavour) = split_cell(name)?;
        let family = &table_cell(table, name)?.family;
        let file = kit.shipped_liberty(family, flavour, corner)?;
        if !files.contains(&file) {
            files.push(file);
        }
    }
    Ok(files)
}

/// Rise and fall capacitance of each input pin of each cell in one column of charges.csv, in fF.
pub type PinCapacitances = BTreeMap<(String, String), (f64, f64)>;

/// Read one column of `build/lib/charges.csv`. A missing column, a garbled number or an edge that
/// is given twice fails.
pub fn read_charges(text: &str, column: &str) -> Result<PinCapacitances> {
    let mut lines = text.lines();
    let header = lines.next().context("charges.csv is empty")?;
    ensure!(header.trim() == CHARGES_HEADER, "charges.csv has the header '{header}', expected '{CHARGES_HEADER}'");
    let names: Vec<&str> = CHARGES_HEADER.split(',').collect();
    let at = |name: &str| names.iter().position(|n| *n == name).with_context(|| format!("charges.csv has no column {name}"));
    let (cell_at, pin_at, edge_at, value_at) = (at("cell")?, at("pin")?, at("edge")?, at(column)?);
    let mut edges: BTreeMap<(String, String, String), f64> = BTreeMap::new();
    for (number, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == names.len(), "charges.csv line {}: {} fields, expected {}", number + 2, fields.len(), names.len());
        let value: f64 = fields[value_at].parse().with_context(|| format!("charges.csv line {}: {column} '{}' is not a number", number + 2, fields[value_at]))?;
        ensure!(value.is_finite() && value > 0.0, "charges.csv line {}: {column} {value} is not a capacitance", number + 2);
        let key = (fields[cell_at].to_string(), fields[pin_at].to_string(), fields[edge_at].to_string());
        ensure!(edges.insert(key.clone(), value).is_none(), "charges.csv gives {} {} {} twice", key.0, key.1, key.2);
    }
    let mut pins = PinCapacitances::new();
    for (cell, pin, edge) in edges.keys() {
        if pins.contains_key(&(cell.clone(), pin.clone())) {
            continue;
        }
        let get = |edge: &str| edges.get(&(cell.clone(), pin.clone(), edge.to_string())).copied();
        match (get("rise"), get("fall")) {
            (Some(rise), Some(fall)) => {
                pins.insert((cell.clone(), pin.clone()), (rise, fall));
            }
            _ => bail!("charges.csv gives {cell} pin {pin} {edge} without the other edge"),
        }
    }
    Ok(pins)
}

/// A written library with other pin capacitances: `rise_capacitance` and `fall_capacitance` of
/// each input pin from the column, and `capacitance` their mean. Every input pin must be given.
pub fn with_capacitance(text: &str, cell: &str, pins: &PinCapacitances, note: &str) -> Result<String> {
    let mut out = format!("/* {note} */\n");
    let mut current: Option<(String, usize)> = None;
    let mut replaced: BTreeMap<String, usize> = BTreeMap::new();
    for line in text.lines() {
        let trimmed = line.trim();
        let indent = line.len() - line.trim_start().len();
        if let Some(rest) = trimmed.strip_prefix("pin (") {
            let name = rest.split(')').next().unwrap_or("").trim().to_string();
            current = Some((name, indent));
        } else if trimmed == "}" && current.as_ref().map_or(false, |(_, at)| *at == indent) {
            current = None;
        }
        let values = current.as_ref().and_then(|(pin, _)| pins.get(&(cell.to_string(), pin.clone())).map(|v| (pin.clone(), *v)));
        if let (Some((pin, (rise, fall))), Some((attribute, _))) = (values, trimmed.split_once(" : ")) {
            let value = match attribute {
                "capacitance" => Some((rise + fall) / 2.0),
                "rise_capacitance" => Some(rise),
                "fall_capacitance" => Some(fall),
                _ => None,
            };
            if let Some(value) = value {
                out.push_str(&format!("{}{attribute} : {value:.6};\n", &line[..indent]));
                *replaced.entry(pin).or_default() += 1;
                continue;
            }
        }
        out.push_str(line);
        out.push('\n');
    }
    for ((owner, pin), _) in pins.range((cell.to_string(), String::new())..) {
        if owner != cell {
            break;
        }
        ensure!(replaced.get(pin) == Some(&3), "{cell} pin {pin}: the written file does not hold its three capacitances");
    }
    ensure!(!replaced.is_empty(), "charges.csv holds no pin of {cell}");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: &str = "library (x) {\n  cell (INVx1_ASAP7_75t_R) {\n    pin (A) {\n      direction : input;\n      capacitance : 0.6;\n      rise_capacitance : 0.61;\n      fall_capacitance : 0.59;\n    }\n    pin (Y) {\n      direction : output;\n      max_capacitance : 46.08;\n    }\n  }\n}\n";

    fn charges() -> String {
        format!(
            "{CHARGES_HEADER}\nINVx1_ASAP7_75t_R,R,tt,A,rise,0.4,0.4,0.5,0.45,0.62\nINVx1_ASAP7_75t_R,R,tt,A,fall,0.4,0.4,0.52,0.47,0.6\n"
        )
    }

    #[test]
    fn capacitance_replaced() {
        eprintln!("libraries: the swing column replaces all three capacitances of the input pin only");
        let pins = read_charges(&charges(), "swing_ff").unwrap();
        assert_eq!(pins[&("INVx1_ASAP7_75t_R".to_string(), "A".to_string())], (0.62, 0.6));
        let text = with_capacitance(LIBERTY, "INVx1_ASAP7_75t_R", &pins, "copy").unwrap();
        assert!(text.starts_with("/* copy */\n"));
        assert!(text.contains("      capacitance : 0.610000;\n      rise_capacitance : 0.620000;\n      fall_capacitance : 0.600000;"), "{text}");
        assert!(text.contains("max_capacitance : 46.08;"));

        eprintln!("libraries: a file without a pin's capacitance and a cell without charges fail");
        let short = LIBERTY.replace("      rise_capacitance : 0.61;\n", "");
        assert!(with_capacitance(&short, "INVx1_ASAP7_75t_R", &pins, "copy").is_err());
        assert!(with_capacitance(LIBERTY, "INVx2_ASAP7_75t_R", &pins, "copy").is_err());
    }

    #[test]
    fn garbled_charges_fail() {
        eprintln!("libraries: a wrong header, a garbled number, a lone edge and an unknown column fail");
        let good = charges();
        assert!(read_charges(&good.replacen("cell,", "name,", 1), "window_ff").is_err());
        assert!(read_charges(&good.replace("0.52", "0.5x2"), "window_ff").is_err());
        let lone: String = good.lines().take(2).map(|l| format!("{l}\n")).collect();
        assert!(read_charges(&lone, "window_ff").is_err());
        assert!(read_charges(&good, "total_ff").is_err());
        assert!(read_charges("", "window_ff").is_err());
    }
}
