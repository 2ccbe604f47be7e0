//! Accuracy gate of the model library

use super::library::{CHARGES_HEADER, ERRORS_HEADER};
use crate::cells::{CellTable, Instance};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Worst share of the interpolation bound: model tables must follow the model within this, in percent.
pub const INTERPOLATION_LIMIT_PCT: f64 = 1.0;

#[derive(Clone, Debug, PartialEq)]
pub struct ErrorRow {
    pub cell: String,
    pub pin: String,
    pub table: String,
    pub set: String,
    pub s_ps: f64,
    pub c_ff: f64,
    pub model_ps: f64,
    pub ngspice_ps: f64,
    pub share: f64,
}

fn number(field: &str, name: &str, line: usize) -> Result<f64> {
    let value: f64 = field
        .parse()
        .with_context(|| format!("errors.csv line {line}: {name} '{field}' is not a number"))?;
    ensure!(value.is_finite(), "errors.csv line {line}: {name} is not finite");
    Ok(value)
}

pub fn parse_errors(text: &str) -> Result<Vec<ErrorRow>> {
    let mut lines = text.lines();
    let header = lines.next().context("errors.csv is empty")?;
    ensure!(header == ERRORS_HEADER, "errors.csv header is '{header}', expected '{ERRORS_HEADER}'");
    let mut rows = Vec::new();
    for (offset, line) in lines.enumerate() {
        let number_of_line = offset + 2;
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == 11, "errors.csv line {number_of_line}: {} fields, expected 11", fields.len());
        let set = fields[5].to_string();
        ensure!(
            set == "training" || set == "unseen" || set == "selection",
            "errors.csv line {number_of_line}: unknown set '{set}'"
        );
        rows.push(ErrorRow {
            cell: fields[0].into(),
            pin: fields[3].into(),
            table: fields[4].into(),
            set,
            s_ps: number(fields[6], "s_ps", number_of_line)?,
            c_ff: number(fields[7], "c_ff", number_of_line)?,
            model_ps: number(fields[8], "model_ps", number_of_line)?,
            ngspice_ps: number(fields[9], "ngspice_ps", number_of_line)?,
            share: number(fields[10], "share", number_of_line)?,
        });
    }
    Ok(rows)
}

/// Keys of the pending list (first field of each row that is not a comment).
pub fn pending_keys(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .filter_map(|l| l.split_whitespace().next().map(String::from))
        .collect()
}

pub fn left_out_key(cell: &str, corner: &str) -> String {
    format!("prinvo-model:liberty:{cell}/{corner}/present")
}

/// What one cell contributes to the gate.
pub struct CellState<'a> {
    pub cell: &'a str,
    pub left_out: bool,
    pub model_written: bool,
    /// Worst unseen share that cells.toml records for a left-out flavour.
    pub recorded_share: Option<f64>,
}

/// How far the worst share recorded for a left-out flavour may lie from the measured one.
pub const RECORDED_SHARE_TOLERANCE: f64 = 0.01;

/// The worst unseen point of each (cell, pin, table); ties keep the first.
pub fn worst_per_table(rows: &[ErrorRow]) -> BTreeMap<(String, String, String), &ErrorRow> {
    let mut worst: BTreeMap<(String, String, String), &ErrorRow> = BTreeMap::new();
    for row in rows.iter().filter(|r| r.set == "unseen") {
        let key = (row.cell.clone(), row.pin.clone(), row.table.clone());
        let keep = match worst.get(&key) {
            Some(current) => row.share > current.share,
            None => true,
        };
        if keep {
            worst.insert(key, row);
        }
    }
    worst
}

/// Every miss of the gate, each named. An empty list passes.
pub fn evaluate(
    rows: &[ErrorRow],
    interpolation: &[(String, f64)],
    cells: &[CellState],
    pending: &[String],
    corner: &str,
) -> Vec<String> {
    let mut misses = Vec::new();
    for state in cells {
        let own: Vec<&ErrorRow> = rows.iter().filter(|r| r.cell == state.cell).collect();
        if own.iter().filter(|r| r.set == "unseen").count() == 0 {
            misses.push(format!("{}: no unseen points in errors.csv", state.cell));
            continue;
        }
        if state.left_out {
            let measured = own
                .iter()
                .filter(|r| r.set == "unseen")
                .map(|r| r.share)
                .fold(f64::NEG_INFINITY, f64::max);
            match state.recorded_share {
                Some(recorded) if (recorded - measured).abs() <= RECORDED_SHARE_TOLERANCE => {}
                Some(recorded) => misses.push(format!(
                    "{}: cells.toml records a worst share of {recorded:.4}, the run measured {measured:.4}",
                    state.cell
                )),
                None => misses.push(format!("{}: left out with no recorded worst share", state.cell)),
            }
            if measured <= 1.0 {
                misses.push(format!(
                    "{}: left out of the model library but every unseen point passes (worst {measured:.4})",
                    state.cell
                ));
            }
            if state.model_written {
                misses.push(format!("{}: left out in cells.toml but present in the model library", state.cell));
            }
            if !pending.contains(&left_out_key(state.cell, corner)) {
                misses.push(format!(
                    "{}: left out of the model library with no pending row {}",
                    state.cell,
                    left_out_key(state.cell, corner)
                ));
            }
            continue;
        }
        if !state.model_written {
            misses.push(format!("{}: missing from the model library", state.cell));
        }

        // worst unseen point of each table
        let own_rows: Vec<ErrorRow> = own.iter().map(|r| (*r).clone()).collect();
        for ((_, pin, table), row) in worst_per_table(&own_rows) {
            if !(row.share <= 1.0) {
                misses.push(format!(
                    "{} {pin} {table}: {:.3} of the bound at {} ps and {} fF (model {:.3} ps, ngspice {:.3} ps)",
                    state.cell, row.share, row.s_ps, row.c_ff, row.model_ps, row.ngspice_ps
                ));
            }
        }
        for (name, error) in interpolation.iter().filter(|(name, _)| name.starts_with(&format!("{} ", state.cell))) {
            if !(*error <= INTERPOLATION_LIMIT_PCT) {
                misses.push(format!("{name}: interpolation between grid points {error:.3} % from the model"));
            }
        }
    }
    misses
}

fn parse_interpolation(text: &str) -> Result<Vec<(String, f64)>> {
    let mut lines = text.lines();
    lines.next().context("interpolation.csv is empty")?;
    let mut rows = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == 8, "interpolation.csv: garbled line '{line}'");
        let error: f64 = fields[5].parse().with_context(|| format!("interpolation.csv: '{line}'"))?;
        rows.push((format!("{} {} {}", fields[0], fields[3], fields[4]), error));
    }
    Ok(rows)
}

/// Largest difference between a pin's charge bench and the sweep's charge at the same point, in percent.
pub const CHARGE_CROSS_CHECK_PCT: f64 = 1.0;

/// Every pin edge of charges.csv whose bench and sweep charges differ past the limit, for the given cells.
pub fn charge_misses(text: &str, cells: &[String]) -> Result<Vec<String>> {
    let mut lines = text.lines();
    let header = lines.next().context("charges.csv is empty")?;
    ensure!(header == CHARGES_HEADER, "charges.csv header is '{header}', expected '{CHARGES_HEADER}'");
    let mut misses = Vec::new();
    let mut seen = Vec::new();
    for (offset, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        ensure!(fields.len() == 7, "charges.csv line {}: {} fields, expected 7", offset + 2, fields.len());
        if !cells.iter().any(|c| c == fields[0]) {
            continue;
        }
        seen.push(fields[0].to_string());
        let bench = number(fields[5], "bench_fc", offset + 2)?;
        let sweep = number(fields[6], "sweep_fc", offset + 2)?;
        let difference = 100.0 * (sweep - bench).abs() / bench.abs();
        if !(difference <= CHARGE_CROSS_CHECK_PCT) {
            misses.push(format!(
                "{} pin {} {} charge {bench:.5} fC on the charge bench and {sweep:.5} fC in the sweep differ by {difference:.3} %, more than {CHARGE_CROSS_CHECK_PCT} %",
                fields[0], fields[3], fields[4]
            ));
        }
    }
    for cell in cells {
        if !seen.contains(cell) {
            misses.push(format!("{cell}: no pin charge in charges.csv"));
        }
    }
    Ok(misses)
}

pub fn run(root: &Path, build: &Path, table: &CellTable, instances: &[Instance]) -> Result<()> {
    let corner = "tt";
    let lib = build.join("lib");
    let read = |name: &str| {
        let path = lib.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("reading {} (run prinvo library first)", path.display()))
    };
    let rows = parse_errors(&read("errors.csv")?)?;
    let interpolation = parse_interpolation(&read("interpolation.csv")?)?;
    let pending_path = root.join("signoff/pending");
    let pending = pending_keys(
        &std::fs::read_to_string(&pending_path).with_context(|| format!("reading {}", pending_path.display()))?,
    );
    // only cells that the selection puts in the model library are gated
    let modelled: Vec<&Instance> = instances.iter().filter(|i| i.model).collect();
    let names: Vec<String> = modelled.iter().map(|i| i.full_name()).collect();
    let states: Vec<CellState> = modelled
        .iter()
        .zip(&names)
        .map(|(instance, name)| CellState {
            cell: name,
            left_out: instance.cell.left_out(instance.flavour).is_some(),
            model_written: lib.join("model").join(corner).join(format!("{name}.lib")).is_file(),
            recorded_share: instance.cell.left_out(instance.flavour).map(|l| l.worst_share),
        })
        .collect();
    let _ = table;
    let mut misses = evaluate(&rows, &interpolation, &states, &pending, corner);
    let every: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    misses.extend(charge_misses(&read("charges.csv")?, &every)?);
    for state in &states {
        eprintln!("check: {} {}", state.cell, if state.left_out { "left out, pending row checked" } else { "model checked" });
    }
    if !misses.is_empty() {
        bail!("accuracy gate failed:\n  {}", misses.join("\n  "));
    }
    eprintln!("check: {} cells pass", states.len());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(cell: &str, share: f64) -> ErrorRow {
        ErrorRow {
            cell: cell.into(),
            pin: "A".into(),
            table: "cell_fall".into(),
            set: "unseen".into(),
            s_ps: 10.0,
            c_ff: 1.0,
            model_ps: 10.0,
            ngspice_ps: 10.0,
            share,
        }
    }

    fn state(cell: &str) -> CellState<'_> {
        CellState { cell, left_out: false, model_written: true, recorded_share: None }
    }

    #[test]
    fn charge_cross_check_edges() {
        eprintln!("check: a sweep charge 0.99 % off the charge bench passes, 1.01 % off fails, in either direction");
        let cells = vec!["X".to_string()];
        for (sweep, passes) in [(0.5 * 1.0099, true), (0.5 * 0.9901, true), (0.5 * 1.0101, false), (0.5 * 0.9899, false)] {
            let text = format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.500000,{sweep:.6}\n");
            assert_eq!(charge_misses(&text, &cells).unwrap().is_empty(), passes, "sweep charge {sweep}");
        }

        eprintln!("check: a cell without charges, a garbled line or a wrong header fails");
        let other = format!("{CHARGES_HEADER}\nY,R,tt,A,rise,0.5,0.5\n");
        assert_eq!(charge_misses(&other, &cells).unwrap().len(), 1);
        assert!(charge_misses(&format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.5\n"), &cells).is_err());
        assert!(charge_misses(&format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.5,abc\n"), &cells).is_err());
        assert!(charge_misses("cell,pin\n", &cells).is_err());
        assert!(charge_misses("", &cells).is_err());
    }

    #[test]
    fn share_just_past_bound_fails() {
        eprintln!("check: share 1.0001 fails, 0.9999 and 1.0 pass");
        let cells = [state("X")];
        assert_eq!(evaluate(&[row("X", 1.0001)], &[], &cells, &[], "tt").len(), 1);
        assert!(evaluate(&[row("X", 0.9999)], &[], &cells, &[], "tt").is_empty());
        assert!(evaluate(&[row("X", 1.0)], &[], &cells, &[], "tt").is_empty());
    }

    #[test]
    fn worst_found_in_both_orders() {
        eprintln!("check: the worst unseen point is found whichever comes first");
        let cells = [state("X")];
        let forward = evaluate(&[row("X", 0.5), row("X", 1.5)], &[], &cells, &[], "tt");
        let backward = evaluate(&[row("X", 1.5), row("X", 0.5)], &[], &cells, &[], "tt");
        assert_eq!(forward.len(), 1);
        assert_eq!(forward, backward);
        assert!(forward[0].contains("1.500"), "{}", forward[0]);
    }

    #[test]
    fn left_out_needs_pending_row() {
        eprintln!("check: a left-out cell needs its pending row");
        let cells = [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(3.0) }];
        assert_eq!(evaluate(&[row("X", 3.0)], &[], &cells, &[], "tt").len(), 1);
        let pending = vec![left_out_key("X", "tt")];
        assert!(evaluate(&[row("X", 3.0)], &[], &cells, &pending, "tt").is_empty());
    }

    #[test]
    fn left_out_record_must_match_the_run() {
        eprintln!("check: a left-out flavour's recorded worst share must match the run, and it must still miss");
        let pending = vec![left_out_key("X", "tt")];
        let stale = [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(2.0) }];
        assert_eq!(evaluate(&[row("X", 3.0)], &[], &stale, &pending, "tt").len(), 1);
        let near = [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(3.009) }];
        assert!(evaluate(&[row("X", 3.0)], &[], &near, &pending, "tt").is_empty());
        let passing = [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(0.9) }];
        assert_eq!(evaluate(&[row("X", 0.9)], &[], &passing, &pending, "tt").len(), 1);
    }

    #[test]
    fn missing_rows_and_interpolation_fail() {
        eprintln!("check: a cell with no rows, and interpolation past 1 %, fail");
        let cells = [state("X")];
        assert_eq!(evaluate(&[], &[], &cells, &[], "tt").len(), 1);
        let interpolation = vec![("X A cell_fall".to_string(), 1.01)];
        assert_eq!(evaluate(&[row("X", 0.1)], &interpolation, &cells, &[], "tt").len(), 1);
    }

    #[test]
    fn garbled_errors_file_fails() {
        eprintln!("check: garbled errors.csv is an error");
        assert!(parse_errors("").is_err());
        assert!(parse_errors("wrong,header\n").is_err());
        let bad = format!("{ERRORS_HEADER}\nX,R,tt,A,cell_fall,unseen,5,0.72,1.0,abc,0.1\n");
        assert!(parse_errors(&bad).is_err());
        let short = format!("{ERRORS_HEADER}\nX,R,tt,A\n");
        assert!(parse_errors(&short).is_err());
    }
}
