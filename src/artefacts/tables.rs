//! Tables of the library step

use super::measurements::Measured;
use crate::kit::Polarity;
use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The four tables of an arc, in Liberty's names.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Kind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Kind {
    pub const ALL: [Kind; 4] = [Kind::CellRise, Kind::CellFall, Kind::RiseTransition, Kind::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            Kind::CellRise => "cell_rise",
            Kind::CellFall => "cell_fall",
            Kind::RiseTransition => "rise_transition",
            Kind::FallTransition => "fall_transition",
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Kind::CellRise | Kind::CellFall)
    }

    pub fn output_rises(self) -> bool {
        matches!(self, Kind::CellRise | Kind::RiseTransition)
    }

    /// The device that drives the output edge of this table.
    pub fn polarity(self) -> Polarity {
        match self {
            Kind::CellRise | Kind::RiseTransition => Polarity::P,
            Kind::CellFall | Kind::FallTransition => Polarity::N,
        }
    }

    pub fn value(self, m: &Measured) -> f64 {
        match self {
            Kind::CellRise => m.cell_rise,
            Kind::CellFall => m.cell_fall,
            Kind::RiseTransition => m.rise_transition,
            Kind::FallTransition => m.fall_transition,
        }
    }
}

// header lines of the CSV files

pub const FORMS_HEADER: &str =
    "cell,flavour,corner,pin,state,table,form,vm_source,worst_selection_share,worst_unseen_share,written,note";

pub const ERRORS_HEADER: &str = "cell,flavour,corner,pin,group,table,set,s_ps,c_ff,model_ps,ngspice_ps,share";

pub const INTERPOLATION_HEADER: &str = "cell,flavour,corner,pin,group,table,worst_grid_share,s_ps,c_ff,model_ps,table_ps";

pub const CHOICES_HEADER: &str =
    "flavour,corner,table,input_edge,form,vm_source,tables_pooled,tables_within,worst_within,chosen";

pub const POOL_MISSES_HEADER: &str = "flavour,corner,cell,pin,state,table,input_edge,best_form,best_vm_source,best_selection_share";

pub const CHARGES_HEADER: &str = "cell,flavour,corner,pin,edge,bench_fc,sweep_fc,window_ff,half_ff,swing_ff";

/// Every set of errors.csv. `table` and `review_table` hold the written table, the others the model's formula.
pub const SETS: [&str; 6] = ["training", "unseen", "selection", "table", "review", "review_table"];

/// Sets that the gate judges against the bound.
pub const JUDGED_SETS: [&str; 4] = ["unseen", "table", "review", "review_table"];

/// Cell, pin, timing group (`default` or its `when`) and table.
pub type TableKey = (String, String, String, String);

#[derive(Clone, Debug, PartialEq)]
pub struct ErrorRow {
    pub cell: String,
    pub pin: String,
    pub group: String,
    pub table: String,
    pub set: String,
    pub s_ps: f64,
    pub c_ff: f64,
    pub model_ps: f64,
    pub ngspice_ps: f64,
    pub share: f64,
}

impl ErrorRow {
    pub fn key(&self) -> TableKey {
        (self.cell.clone(), self.pin.clone(), self.group.clone(), self.table.clone())
    }

    pub fn judged(&self) -> bool {
        JUDGED_SETS.contains(&self.set.as_str())
    }

    /// Name of the value in `model_ps`: the written table's for the table sets, the formula's otherwise.
    pub fn value_name(&self) -> &'static str {
        if self.set.ends_with("table") {
            "table"
        } else {
            "model"
        }
    }
}

/// One written table's worst point under the grid rule, from interpolation.csv.
#[derive(Clone, Debug, PartialEq)]
pub struct GridRow {
    pub cell: String,
    pub pin: String,
    pub group: String,
    pub table: String,
    pub share: f64,
    pub s_ps: f64,
    pub c_ff: f64,
    pub model_ps: f64,
    pub table_ps: f64,
}

impl GridRow {
    pub fn key(&self) -> TableKey {
        (self.cell.clone(), self.pin.clone(), self.group.clone(), self.table.clone())
    }
}

/// A finite number from one field of a CSV line.
pub fn parse_number(file: &str, field: &str, name: &str, line: usize) -> Result<f64> {
    let value: f64 = field
        .parse()
        .with_context(|| format!("{file} line {line}: {name} '{field}' is not a number"))?;
    ensure!(value.is_finite(), "{file} line {line}: {name} is not finite");
    Ok(value)
}

/// Header check and the fields of each further line, numbered from 2.
fn records<'a>(file: &str, text: &'a str, header: &str, count: usize) -> Result<Vec<(usize, Vec<&'a str>)>> {
    let mut lines = text.lines();
    let first = lines.next().with_context(|| format!("{file} is empty"))?;
    ensure!(first == header, "{file} line 1: header is '{first}', expected '{header}'");
    let mut records = Vec::new();
    for (offset, line) in lines.enumerate() {
        let number_of_line = offset + 2;
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(
            fields.len() == count,
            "{file} line {number_of_line}: {} fields, expected {count}",
            fields.len()
        );
        records.push((number_of_line, fields));
    }
    Ok(records)
}

/// Cell, pin, group and table of a line, each present and the table one of the four.
fn names(file: &str, line: usize, cell: &str, pin: &str, group: &str, table: &str) -> Result<[String; 4]> {
    for (name, value) in [("cell", cell), ("pin", pin), ("group", group), ("table", table)] {
        ensure!(!value.is_empty(), "{file} line {line}: empty {name}");
    }
    ensure!(
        Kind::ALL.iter().any(|kind| kind.name() == table),
        "{file} line {line}: unknown table '{table}'"
    );
    Ok([cell.into(), pin.into(), group.into(), table.into()])
}

pub fn parse_errors(text: &str) -> Result<Vec<ErrorRow>> {
    let file = "errors.csv";
    let mut rows = Vec::new();
    for (line, fields) in records(file, text, ERRORS_HEADER, 12)? {
        let [cell, pin, group, table] = names(file, line, fields[0], fields[3], fields[4], fields[5])?;
        let set = fields[6];
        ensure!(SETS.contains(&set), "{file} line {line}: unknown set '{set}'");
        rows.push(ErrorRow {
            cell,
            pin,
            group,
            table,
            set: set.into(),
            s_ps: parse_number(file, fields[7], "s_ps", line)?,
            c_ff: parse_number(file, fields[8], "c_ff", line)?,
            model_ps: parse_number(file, fields[9], "model_ps", line)?,
            ngspice_ps: parse_number(file, fields[10], "ngspice_ps", line)?,
            share: parse_number(file, fields[11], "share", line)?,
        });
    }
    Ok(rows)
}

pub fn parse_interpolation(text: &str) -> Result<Vec<GridRow>> {
    let file = "interpolation.csv";
    let mut rows = Vec::new();
    for (line, fields) in records(file, text, INTERPOLATION_HEADER, 11)? {
        let [cell, pin, group, table] = names(file, line, fields[0], fields[3], fields[4], fields[5])?;
        rows.push(GridRow {
            cell,
            pin,
            group,
            table,
            share: parse_number(file, fields[6], "worst_grid_share", line)?,
            s_ps: parse_number(file, fields[7], "s_ps", line)?,
            c_ff: parse_number(file, fields[8], "c_ff", line)?,
            model_ps: parse_number(file, fields[9], "model_ps", line)?,
            table_ps: parse_number(file, fields[10], "table_ps", line)?,
        });
    }
    Ok(rows)
}

/// The worst judged point of each (cell, pin, group, table) over every judged set; ties keep the first.
pub fn worst_per_table(rows: &[ErrorRow]) -> BTreeMap<TableKey, &ErrorRow> {
    let mut worst: BTreeMap<TableKey, &ErrorRow> = BTreeMap::new();
    for row in rows.iter().filter(|r| r.judged()) {
        // a NaN share replaces the current worst, so it shows as a miss
        let keep = match worst.get(&row.key()) {
            Some(current) => !(row.share <= current.share),
            None => true,
        };
        if keep {
            worst.insert(row.key(), row);
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(set: &str, share: f64) -> ErrorRow {
        ErrorRow {
            cell: "X".into(),
            pin: "A".into(),
            group: "default".into(),
            table: "cell_fall".into(),
            set: set.into(),
            s_ps: 10.0,
            c_ff: 1.0,
            model_ps: 10.0,
            ngspice_ps: 10.0,
            share,
        }
    }

    #[test]
    fn worst_found_in_both_orders() {
        eprintln!("tables: the worst judged point is found whichever comes first, and training or selection rows do not count");
        let lower = row("unseen", 0.5);
        let higher = row("table", 0.7);
        let ignored = [row("training", 5.0), row("selection", 4.0)];
        for rows in [
            [ignored.to_vec(), vec![lower.clone(), higher.clone()]].concat(),
            [vec![higher.clone(), lower.clone()], ignored.to_vec()].concat(),
        ] {
            let worst = worst_per_table(&rows);
            assert_eq!(worst.len(), 1);
            let found = worst.values().next().unwrap();
            assert_eq!((found.share, found.set.as_str()), (0.7, "table"));
        }
    }

    #[test]
    fn errors_file_parsed() {
        eprintln!("tables: a row of errors.csv with a when group is read field by field");
        let text = format!("{ERRORS_HEADER}\nX,R,tt,A1,A2&!B1&!B2,cell_fall,review_table,5,0.72,7.5,7.4,0.05\n");
        let rows = parse_errors(&text).unwrap();
        assert_eq!(
            rows,
            vec![ErrorRow {
                cell: "X".into(),
                pin: "A1".into(),
                group: "A2&!B1&!B2".into(),
                table: "cell_fall".into(),
                set: "review_table".into(),
                s_ps: 5.0,
                c_ff: 0.72,
                model_ps: 7.5,
                ngspice_ps: 7.4,
                share: 0.05,
            }]
        );
    }

    #[test]
    fn garbled_errors_file_fails() {
        let fails = |body: &str, expected: &str| {
            let message = parse_errors(&format!("{ERRORS_HEADER}\n{body}\n")).unwrap_err().to_string();
            eprintln!("tables: {message}");
            assert!(message.contains(expected), "'{message}' lacks '{expected}'");
        };
        eprintln!("tables: an empty file or a wrong header fails");
        assert!(parse_errors("").unwrap_err().to_string().contains("errors.csv is empty"));
        let old = "cell,flavour,corner,pin,table,set,s_ps,c_ff,model_ps,ngspice_ps,share\n";
        assert!(parse_errors(old).unwrap_err().to_string().contains("line 1: header"));

        eprintln!("tables: a wrong field count, a non-number, an unknown set or table and an empty group fail with the line");
        fails("X,R,tt,A,default,cell_fall,unseen,5,0.72,1.0,0.1", "line 2: 11 fields, expected 12");
        fails("X,R,tt,A,default,cell_fall,unseen,5,0.72,1.0,abc,0.1", "line 2: ngspice_ps 'abc' is not a number");
        fails("X,R,tt,A,default,cell_fall,unseen,5,0.72,1.0,NaN,0.1", "line 2: ngspice_ps is not finite");
        fails("X,R,tt,A,default,cell_fall,hidden,5,0.72,1.0,1.0,0.1", "line 2: unknown set 'hidden'");
        fails("X,R,tt,A,default,cell_slew,unseen,5,0.72,1.0,1.0,0.1", "line 2: unknown table 'cell_slew'");
        fails("X,R,tt,A,,cell_fall,unseen,5,0.72,1.0,1.0,0.1", "line 2: empty group");
        let third = format!("{ERRORS_HEADER}\nX,R,tt,A,default,cell_fall,unseen,5,0.72,1.0,1.0,0.1\n\n");
        assert!(parse_errors(&third).unwrap_err().to_string().contains("line 3"));
    }

    #[test]
    fn interpolation_file_parsed() {
        eprintln!("tables: a row of interpolation.csv is read field by field");
        let text = format!("{INTERPOLATION_HEADER}\nX,R,tt,B,!A,cell_rise,0.42,56.6,2.04,12.5,12.52\n");
        let rows = parse_interpolation(&text).unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(rows[0].key(), ("X".into(), "B".into(), "!A".into(), "cell_rise".into()));
        assert_eq!((rows[0].share, rows[0].s_ps, rows[0].c_ff, rows[0].model_ps, rows[0].table_ps), (0.42, 56.6, 2.04, 12.5, 12.52));

        eprintln!("tables: an empty interpolation.csv, the old header, a garbled line or a NaN fails");
        assert!(parse_interpolation("").is_err());
        let old = "cell,flavour,corner,pin,table,worst_interpolation_pct,s_ps,c_ff\n";
        assert!(parse_interpolation(old).is_err());
        for body in ["X,R,tt,B,!A,cell_rise,0.42,56.6,2.04,12.5", "X,R,tt,B,!A,cell_rise,NaN,56.6,2.04,12.5,12.52"] {
            let message = parse_interpolation(&format!("{INTERPOLATION_HEADER}\n{body}\n")).unwrap_err().to_string();
            eprintln!("tables: {message}");
            assert!(message.contains("interpolation.csv line 2"), "{message}");
        }
    }

    #[test]
    fn output_edge_to_table() {
        eprintln!("tables: rise tables have a rising output, fall tables a falling one");
        assert!(Kind::CellRise.output_rises() && Kind::RiseTransition.output_rises());
        assert!(!Kind::CellFall.output_rises() && !Kind::FallTransition.output_rises());
    }
}
