//! Accuracy gate of the model library

use crate::artefacts::pending::{pending_keys, read_pending};
use crate::artefacts::tables::{
    parse_errors, parse_interpolation, parse_number, ErrorRow, GridRow, Kind, TableKey, CHARGES_HEADER,
};
use crate::artefacts::{charges_path, errors_path, interpolation_path, liberty_path};
use crate::arc::points::same;
use crate::cells::{CellTable, Instance, FULL_SET};
use anyhow::{bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// Pairs of sets that must be taken at the same points: the model's formula and the written table.
const PAIRED_SETS: [(&str, &str); 2] = [("unseen", "table"), ("review", "review_table")];

/// Pending key of a cell left out of the model library of a cell set, `*` standing for every set.
pub fn left_out_key(cell: &str, corner: &str, set: &str) -> String {
    format!("prinvo-model-{set}:liberty:{cell}/{corner}/present")
}

/// Whether a left-out cell stands in the pending list for the set that was built, or for every
/// set; a list of named cells takes a row of any set.
pub fn has_left_out_row(pending: &[String], cell: &str, corner: &str, set: Option<&str>) -> bool {
    let suffix = format!(":liberty:{cell}/{corner}/present");
    pending.iter().any(|key| match set {
        Some(set) => *key == left_out_key(cell, corner, set) || *key == left_out_key(cell, corner, "*"),
        None => key.starts_with("prinvo-model-") && key.ends_with(&suffix),
    })
}

/// What one cell contributes to the gate.
pub struct CellState<'a> {
    pub cell: &'a str,
    pub left_out: bool,
    pub model_written: bool,
    /// Worst judged share that cells.toml records for a left-out flavour, from the full set.
    pub recorded_share: Option<f64>,
    /// The run judged the full set's unseen draw. A smaller draw may miss the recorded point, so
    /// it only holds the measured share to at most the recorded one.
    pub full_draw: bool,
}

/// How far the worst share recorded for a left-out flavour may lie from the measured one.
pub const RECORDED_SHARE_TOLERANCE: f64 = 0.01;

/// Largest share of the rows, NaN if any share is NaN.
fn largest_share<'a>(rows: impl Iterator<Item = &'a ErrorRow>) -> f64 {
    rows.map(|r| r.share)
        .fold(f64::NEG_INFINITY, |largest, share| if share.is_nan() || share > largest { share } else { largest })
}

fn point_order(a: &(f64, f64), b: &(f64, f64)) -> std::cmp::Ordering {
    a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1))
}

/// Every table of a cell's judged rows that lacks a table of its group or the points of a paired set.
fn coverage(cell: &str, own: &[&ErrorRow]) -> Vec<String> {
    let mut misses = Vec::new();
    let mut points: BTreeMap<(&str, &str, &str), BTreeMap<&str, Vec<(f64, f64)>>> = BTreeMap::new();
    for row in own.iter().filter(|r| r.judged()) {
        points
            .entry((row.pin.as_str(), row.group.as_str(), row.table.as_str()))
            .or_default()
            .entry(row.set.as_str())
            .or_default()
            .push((row.s_ps, row.c_ff));
    }

    // four tables in every group
    let groups: BTreeSet<(&str, &str)> = points.keys().map(|(pin, group, _)| (*pin, *group)).collect();
    for (pin, group) in groups {
        for kind in Kind::ALL {
            if !points.contains_key(&(pin, group, kind.name())) {
                misses.push(format!("{cell} {pin} {group} {}: no judged points in errors.csv", kind.name()));
            }
        }
    }

    // the written table at the formula's own points
    for ((pin, group, table), sets) in &points {
        if !sets.contains_key("unseen") {
            misses.push(format!("{cell} {pin} {group} {table}: no unseen points in errors.csv"));
        }
        for (formula, written) in PAIRED_SETS {
            let mut at_formula = sets.get(formula).cloned().unwrap_or_default();
            let mut at_table = sets.get(written).cloned().unwrap_or_default();
            at_formula.sort_by(point_order);
            at_table.sort_by(point_order);
            if at_formula == at_table {
                continue;
            }
            let without_table = at_formula.iter().find(|point| !at_table.contains(point)).map(|point| (formula, written, point));
            let without_formula = at_table.iter().find(|point| !at_formula.contains(point)).map(|point| (written, formula, point));
            misses.push(match without_table.or(without_formula) {
                Some((has, lacks, (s, c))) => {
                    format!("{cell} {pin} {group} {table}: a {has} point at {s} ps and {c} fF has no {lacks} point")
                }
                None => format!(
                    "{cell} {pin} {group} {table}: {} {formula} points but {} {written} points",
                    at_formula.len(),
                    at_table.len()
                ),
            });
        }
    }
    misses
}

/// Every review case of cells.toml that errors.csv does not judge, by formula and by written table.
pub fn review_misses(rows: &[ErrorRow], cell: &str, points: &[(f64, f64)]) -> Vec<String> {
    let mut misses = Vec::new();
    for &(s_ps, c_ff) in points {
        for set in ["review", "review_table"] {
            let judged = rows.iter().any(|r| r.cell == cell && r.set == set && same(r.s_ps, s_ps) && same(r.c_ff, c_ff));
            if !judged {
                misses.push(format!("{cell}: the review case at {s_ps} ps and {c_ff} fF has no {set} row in errors.csv"));
            }
        }
    }
    misses
}

/// Every miss of the gate, each named. An empty list passes.
pub fn evaluate(rows: &[ErrorRow], grid: &[GridRow], cells: &[CellState], pending: &[String], corner: &str, set: Option<&str>) -> Vec<String> {
    let mut misses = Vec::new();
    for state in cells {
        let own: Vec<&ErrorRow> = rows.iter().filter(|r| r.cell == state.cell).collect();
        if !own.iter().any(|r| r.set == "unseen") {
            misses.push(format!("{}: no unseen points in errors.csv", state.cell));
            continue;
        }
        misses.extend(coverage(state.cell, &own));
        let judged: Vec<&ErrorRow> = own.iter().copied().filter(|r| r.judged()).collect();

        if state.left_out {
            let measured = largest_share(judged.iter().copied());
            match state.recorded_share {
                Some(recorded) if (recorded - measured).abs() <= RECORDED_SHARE_TOLERANCE => {}
                Some(recorded) if !state.full_draw && measured < recorded => {}
                Some(recorded) => misses.push(format!(
                    "{}: cells.toml records a worst share of {recorded:.4}, the run measured {measured:.4}",
                    state.cell
                )),
                None => misses.push(format!("{}: left out with no recorded worst share", state.cell)),
            }
            if state.full_draw && measured <= 1.0 {
                misses.push(format!(
                    "{}: left out of the model library but every judged point passes (worst {measured:.4})",
                    state.cell
                ));
            }
            if state.model_written {
                misses.push(format!("{}: left out in cells.toml but present in the model library", state.cell));
            }
            if !has_left_out_row(pending, state.cell, corner, set) {
                misses.push(format!(
                    "{}: left out of the model library with no pending row {}",
                    state.cell,
                    left_out_key(state.cell, corner, set.unwrap_or("*"))
                ));
            }
            continue;
        }
        if !state.model_written {
            misses.push(format!("{}: missing from the model library", state.cell));
        }

        // every judged point, named by its table and set at the worst one
        let mut missed: BTreeMap<(TableKey, String), (usize, &ErrorRow)> = BTreeMap::new();
        for row in judged.iter().copied().filter(|row| !(row.share <= 1.0)) {
            let entry = missed.entry((row.key(), row.set.clone())).or_insert((0, row));
            entry.0 += 1;
            if !(entry.1.share >= row.share) {
                entry.1 = row;
            }
        }
        for ((_, set), (count, row)) in missed {
            misses.push(format!(
                "{} {} {} {} {set}: {count} points miss, the worst {:.3} of the bound at {} ps and {} fF ({} {:.3} ps, ngspice {:.3} ps)",
                row.cell,
                row.pin,
                row.group,
                row.table,
                row.share,
                row.s_ps,
                row.c_ff,
                row.value_name(),
                row.model_ps,
                row.ngspice_ps
            ));
        }

        // grid rule of every written table
        let tables: BTreeSet<TableKey> = judged.iter().filter(|r| r.set == "unseen").map(|r| r.key()).collect();
        let own_grid: Vec<&GridRow> = grid.iter().filter(|g| g.cell == state.cell).collect();
        for key in &tables {
            let count = own_grid.iter().filter(|g| &g.key() == key).count();
            if count != 1 {
                let (cell, pin, group, table) = key;
                misses.push(format!("{cell} {pin} {group} {table}: {count} rows in interpolation.csv, expected 1"));
            }
        }
        for row in own_grid {
            if !tables.contains(&row.key()) {
                misses.push(format!(
                    "{} {} {} {}: interpolation.csv holds a table without unseen points",
                    row.cell, row.pin, row.group, row.table
                ));
            }
            if !(row.share <= 1.0) {
                misses.push(format!(
                    "{} {} {} {}: the written table is {:.3} of the grid rule from the model at {} ps and {} fF (model {:.3} ps, table {:.3} ps)",
                    row.cell, row.pin, row.group, row.table, row.share, row.s_ps, row.c_ff, row.model_ps, row.table_ps
                ));
            }
        }
    }
    misses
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
        ensure!(fields.len() == 10, "charges.csv line {}: {} fields, expected 10", offset + 2, fields.len());
        if !cells.iter().any(|c| c == fields[0]) {
            continue;
        }
        seen.push(fields[0].to_string());
        let bench = parse_number("charges.csv", fields[5], "bench_fc", offset + 2)?;
        let sweep = parse_number("charges.csv", fields[6], "sweep_fc", offset + 2)?;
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

pub fn run(root: &Path, build: &Path, table: &CellTable, instances: &[Instance], set: Option<&str>) -> Result<()> {
    let corner = "tt";
    let read = |path: PathBuf| {
        std::fs::read_to_string(&path).with_context(|| format!("reading {} (run prinvo library first)", path.display()))
    };
    let rows = parse_errors(&read(errors_path(build))?)?;
    let grid = parse_interpolation(&read(interpolation_path(build))?)?;
    let pending = pending_keys(&read_pending(root)?);
    // only cells that the selection puts in the model library are gated
    let modelled: Vec<&Instance> = instances.iter().filter(|i| i.model).collect();
    let names: Vec<String> = modelled.iter().map(|i| i.full_name()).collect();
    let states: Vec<CellState> = modelled
        .iter()
        .zip(&names)
        .map(|(instance, name)| CellState {
            cell: name,
            left_out: instance.cell.left_out(instance.flavour).is_some(),
            model_written: liberty_path(build, "model", corner, name).is_file(),
            recorded_share: instance.cell.left_out(instance.flavour).map(|l| l.worst_share),
            full_draw: set == Some(FULL_SET),
        })
        .collect();
    let _ = table;
    let mut misses = evaluate(&rows, &grid, &states, &pending, corner, set);
    for instance in &modelled {
        let points: Vec<(f64, f64)> = instance.cell.review_cases(instance.flavour).iter().map(|case| (case.s_ps, case.c_ff)).collect();
        misses.extend(review_misses(&rows, &instance.full_name(), &points));
    }
    let every: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    misses.extend(charge_misses(&read(charges_path(build))?, &every)?);
    for state in &states {
        eprintln!("check: {} {}", state.cell, if state.left_out { "left out, pending row checked" } else { "model checked" });
    }
    if !misses.is_empty() {
        bail!("accuracy gate failed:\n  {}", misses.join("\n  "));
    }
    eprintln!("check: {} cells pass", states.len());
    let written: Vec<String> = states.iter().filter(|state| !state.left_out).map(|state| state.cell.to_string()).collect();
    eprintln!("check: {}", unseen_summary(&rows, &written)?);
    Ok(())
}

/// How many unseen points the gate judged by the model's formula on the given cells, and the worst.
pub fn unseen_summary(rows: &[ErrorRow], cells: &[String]) -> Result<String> {
    let judged: Vec<&ErrorRow> = rows.iter().filter(|row| row.set == "unseen" && cells.contains(&row.cell)).collect();
    let worst = judged.iter().copied().max_by(|a, b| a.share.total_cmp(&b.share)).context("no unseen point was judged")?;
    Ok(format!(
        "{} unseen values (point, timing group and table) of the written cells judged by formula, the worst {:.3} of the bound ({} {} {} {} at {} ps and {} fF)",
        judged.len(),
        worst.share,
        worst.cell,
        worst.pin,
        worst.group,
        worst.table,
        worst.s_ps,
        worst.c_ff
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::artefacts::tables::{worst_per_table, ERRORS_HEADER};

    fn row(cell: &str, group: &str, table: &str, set: &str, share: f64) -> ErrorRow {
        ErrorRow {
            cell: cell.into(),
            pin: "A".into(),
            group: group.into(),
            table: table.into(),
            set: set.into(),
            s_ps: 10.0,
            c_ff: 1.0,
            model_ps: 10.0,
            ngspice_ps: 10.0,
            share,
        }
    }

    // Pin A in one group: every table at one unseen point, by formula and by written table
    fn arc(cell: &str, group: &str) -> Vec<ErrorRow> {
        Kind::ALL
            .iter()
            .flat_map(|kind| ["unseen", "table"].map(|set| row(cell, group, kind.name(), set, 0.5)))
            .collect()
    }

    fn grid_row(cell: &str, group: &str, table: &str, share: f64) -> GridRow {
        GridRow {
            cell: cell.into(),
            pin: "A".into(),
            group: group.into(),
            table: table.into(),
            share,
            s_ps: 20.0,
            c_ff: 2.0,
            model_ps: 10.0,
            table_ps: 10.01,
        }
    }

    // One passing grid row for every table with unseen points
    fn grid_of(rows: &[ErrorRow]) -> Vec<GridRow> {
        let keys: BTreeSet<TableKey> = rows.iter().filter(|r| r.set == "unseen").map(|r| r.key()).collect();
        keys.iter().map(|(cell, _, group, table)| grid_row(cell, group, table, 0.5)).collect()
    }

    fn with_share(mut rows: Vec<ErrorRow>, table: &str, set: &str, share: f64) -> Vec<ErrorRow> {
        rows.iter_mut().find(|r| r.table == table && r.set == set).expect("no such row").share = share;
        rows
    }

    fn state(cell: &str) -> CellState<'_> {
        CellState { cell, left_out: false, model_written: true, recorded_share: None, full_draw: true }
    }

    fn gate(rows: &[ErrorRow]) -> Vec<String> {
        evaluate(rows, &grid_of(rows), &[state("X")], &[], "tt", Some("ci"))
    }

    #[test]
    fn review_cases_must_be_judged() {
        eprintln!("check: a review case of cells.toml with its rows passes, without them fails");
        let mut rows = arc("X", "default");
        for set in ["review", "review_table"] {
            rows.push(ErrorRow { s_ps: 298.07, c_ff: 3.145, ..row("X", "default", "cell_rise", set, 0.9) });
        }
        assert!(review_misses(&rows, "X", &[(298.07, 3.145)]).is_empty());
        assert_eq!(review_misses(&rows, "X", &[(228.03, 0.8866)]).len(), 2);
        rows.pop();
        let misses = review_misses(&rows, "X", &[(298.07, 3.145)]);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("no review_table row"), "{}", misses[0]);
    }

    #[test]
    fn unseen_summary_in_both_orders() {
        eprintln!("check: the unseen summary counts the cells' unseen rows and names the worst, in either order");
        let cells = vec!["X".to_string()];
        let low = row("X", "default", "cell_fall", "unseen", 0.4);
        let high = row("X", "default", "cell_rise", "unseen", 0.9);
        let other = row("Y", "default", "cell_rise", "unseen", 1.5);
        let table = row("X", "default", "cell_rise", "table", 1.2);
        for rows in [vec![low.clone(), high.clone(), other.clone(), table.clone()], vec![table.clone(), other.clone(), high.clone(), low.clone()]] {
            let summary = unseen_summary(&rows, &cells).unwrap();
            assert!(summary.starts_with("2 unseen values (point, timing group and table) of the written cells judged by formula, the worst 0.900 of the bound (X A default cell_rise"), "{summary}");
        }
        eprintln!("check: no unseen row fails");
        assert!(unseen_summary(&[table], &cells).is_err());
    }

    #[test]
    fn charge_cross_check_edges() {
        eprintln!("check: a sweep charge 0.99 % off the charge bench passes, 1.01 % off fails, in either direction");
        let cells = vec!["X".to_string()];
        for (sweep, passes) in [(0.5 * 1.0099, true), (0.5 * 0.9901, true), (0.5 * 1.0101, false), (0.5 * 0.9899, false)] {
            let text = format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.500000,{sweep:.6},0.9,0.8,1.1\n");
            assert_eq!(charge_misses(&text, &cells).unwrap().is_empty(), passes, "sweep charge {sweep}");
        }

        eprintln!("check: a cell without charges, a garbled line or a wrong header fails");
        let other = format!("{CHARGES_HEADER}\nY,R,tt,A,rise,0.5,0.5,0.9,0.8,1.1\n");
        assert_eq!(charge_misses(&other, &cells).unwrap().len(), 1);
        assert!(charge_misses(&format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.5,0.5,0.9,0.8\n"), &cells).is_err());
        assert!(charge_misses(&format!("{CHARGES_HEADER}\nX,R,tt,A,rise,0.5,abc,0.9,0.8,1.1\n"), &cells).is_err());
        assert!(charge_misses("cell,pin\n", &cells).is_err());
        assert!(charge_misses("", &cells).is_err());
    }

    #[test]
    fn share_just_past_bound_fails() {
        eprintln!("check: an unseen share of 1.0001 fails, 0.9999 and 1.0 pass");
        assert!(gate(&arc("X", "default")).is_empty());
        assert_eq!(gate(&with_share(arc("X", "default"), "cell_fall", "unseen", 1.0001)).len(), 1);
        assert!(gate(&with_share(arc("X", "default"), "cell_fall", "unseen", 0.9999)).is_empty());
        assert!(gate(&with_share(arc("X", "default"), "cell_fall", "unseen", 1.0)).is_empty());
    }

    #[test]
    fn written_table_judged_at_unseen_points() {
        eprintln!("check: the written table at an unseen point fails at 1.0001 of the bound and passes at 0.9999");
        let misses = gate(&with_share(arc("X", "default"), "cell_rise", "table", 1.0001));
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("X A default cell_rise table: 1 points miss, the worst 1.000 of the bound"), "{}", misses[0]);
        assert!(misses[0].contains("table 10.000 ps, ngspice 10.000 ps"), "{}", misses[0]);
        assert!(gate(&with_share(arc("X", "default"), "cell_rise", "table", 0.9999)).is_empty());

        eprintln!("check: an unseen point without the written table there, or a table point moved, fails");
        let mut rows = arc("X", "default");
        rows.retain(|r| !(r.table == "cell_fall" && r.set == "table"));
        let misses = gate(&rows);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("unseen point at 10 ps and 1 fF has no table point"), "{}", misses[0]);
        let mut rows = arc("X", "default");
        rows.iter_mut().find(|r| r.table == "cell_fall" && r.set == "table").unwrap().c_ff = 1.5;
        assert_eq!(gate(&rows).len(), 1);

        eprintln!("check: a group without one of its four tables fails");
        let mut rows = arc("X", "default");
        rows.retain(|r| r.table != "fall_transition");
        assert!(gate(&rows).iter().any(|m| m.contains("fall_transition: no judged points")));
    }

    #[test]
    fn review_points_judged() {
        let reviewed = |formula: f64, table: f64| {
            let mut rows = arc("X", "default");
            for (set, share) in [("review", formula), ("review_table", table)] {
                rows.push(ErrorRow { s_ps: 100.0, c_ff: 3.0, ..row("X", "default", "cell_fall", set, share) });
            }
            rows
        };

        eprintln!("check: a review point past the bound fails, by formula or by written table");
        let misses = gate(&reviewed(1.2, 0.9));
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("cell_fall review: 1 points miss, the worst 1.200 of the bound at 100 ps and 3 fF (model"), "{}", misses[0]);
        assert_eq!(gate(&reviewed(0.9, 1.2)).len(), 1);
        assert!(gate(&reviewed(0.9, 0.9)).is_empty());

        eprintln!("check: a review point without the written table there fails");
        let mut rows = reviewed(0.9, 0.9);
        rows.pop();
        assert_eq!(gate(&rows).len(), 1);
    }

    #[test]
    fn missed_points_named_once_by_the_worst() {
        eprintln!("check: two missed points of one table and set give one line with the worse, in either order");
        for shares in [[1.2, 1.7], [1.7, 1.2]] {
            let mut rows = arc("X", "default");
            for (index, share) in shares.iter().enumerate() {
                rows.push(ErrorRow { s_ps: 20.0 + index as f64, ..row("X", "default", "cell_fall", "unseen", *share) });
                rows.push(ErrorRow { s_ps: 20.0 + index as f64, ..row("X", "default", "cell_fall", "table", 0.5) });
            }
            let misses = gate(&rows);
            assert_eq!(misses.len(), 1, "{misses:?}");
            assert!(misses[0].contains("cell_fall unseen: 2 points miss, the worst 1.700 of the bound"), "{}", misses[0]);
        }
    }

    #[test]
    fn groups_judged_apart() {
        eprintln!("check: two groups of pin A keep their own worst and their own misses");
        let when = "B&!C";
        let rows = [arc("X", "default"), with_share(arc("X", when), "cell_fall", "unseen", 1.5)].concat();
        let worst = worst_per_table(&rows);
        assert_eq!(worst.len(), 8);
        let key = |group: &str| ("X".to_string(), "A".to_string(), group.to_string(), "cell_fall".to_string());
        assert_eq!(worst[&key("default")].share, 0.5);
        assert_eq!(worst[&key(when)].share, 1.5);
        let misses = gate(&rows);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].starts_with("X A B&!C cell_fall unseen: 1 points miss, the worst 1.500"), "{}", misses[0]);
    }

    #[test]
    fn left_out_needs_pending_row() {
        eprintln!("check: a left-out cell needs its pending row");
        let rows = with_share(arc("X", "default"), "cell_fall", "unseen", 3.0);
        let cells = [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(3.0), full_draw: true }];
        assert_eq!(evaluate(&rows, &[], &cells, &[], "tt", Some("ci")).len(), 1);
        let pending = vec![left_out_key("X", "tt", "ci")];
        assert!(evaluate(&rows, &[], &cells, &pending, "tt", Some("ci")).is_empty());

        eprintln!("check: a row of every set serves each set, a row of another set does not, and named cells take any set's row");
        let every = vec![left_out_key("X", "tt", "*")];
        assert!(evaluate(&rows, &[], &cells, &every, "tt", Some("all")).is_empty());
        let other = vec![left_out_key("X", "tt", "all")];
        assert_eq!(evaluate(&rows, &[], &cells, &other, "tt", Some("ci")).len(), 1);
        assert!(evaluate(&rows, &[], &cells, &other, "tt", None).is_empty());
        assert_eq!(evaluate(&rows, &[], &cells, &[left_out_key("Y", "tt", "all")], "tt", None).len(), 1);
    }

    #[test]
    fn left_out_record_must_match_the_run() {
        eprintln!("check: a left-out flavour's recorded worst share must match the run, and it must still miss");
        let pending = vec![left_out_key("X", "tt", "ci")];
        let left_out = |recorded: f64| [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(recorded), full_draw: true }];
        let rows = with_share(arc("X", "default"), "cell_fall", "unseen", 3.0);
        assert_eq!(evaluate(&rows, &[], &left_out(2.0), &pending, "tt", Some("ci")).len(), 1);
        assert!(evaluate(&rows, &[], &left_out(3.009), &pending, "tt", Some("ci")).is_empty());
        let passing = with_share(arc("X", "default"), "cell_fall", "unseen", 0.9);
        assert_eq!(evaluate(&passing, &[], &left_out(0.9), &pending, "tt", Some("ci")).len(), 1);

        eprintln!("check: the record is compared with the worst over every judged set");
        let worse_table = with_share(rows.clone(), "cell_rise", "table", 3.5);
        assert_eq!(evaluate(&worse_table, &[], &left_out(3.0), &pending, "tt", Some("ci")).len(), 1);
        assert!(evaluate(&worse_table, &[], &left_out(3.5), &pending, "tt", Some("ci")).is_empty());

        eprintln!("check: a run of the smaller draw may measure less than the full set records, never more");
        let smaller = |recorded: f64| [CellState { cell: "X", left_out: true, model_written: false, recorded_share: Some(recorded), full_draw: false }];
        assert!(evaluate(&passing, &[], &smaller(1.3), &pending, "tt", Some("ci")).is_empty());
        assert!(evaluate(&rows, &[], &smaller(3.2), &pending, "tt", Some("ci")).is_empty());
        assert!(evaluate(&rows, &[], &smaller(2.995), &pending, "tt", Some("ci")).is_empty());
        assert_eq!(evaluate(&rows, &[], &smaller(2.9), &pending, "tt", Some("ci")).len(), 1);
    }

    #[test]
    fn missing_rows_and_grid_rule_fail() {
        let cells = [state("X")];
        let rows = arc("X", "default");

        eprintln!("check: a cell with no rows fails");
        assert_eq!(evaluate(&[], &[], &cells, &[], "tt", Some("ci")).len(), 1);

        eprintln!("check: a grid share of 1.01 fails and names the point, 1.0 passes");
        let mut grid = grid_of(&rows);
        grid[1].share = 1.01;
        let misses = evaluate(&rows, &grid, &cells, &[], "tt", Some("ci"));
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("1.010 of the grid rule from the model at 20 ps and 2 fF"), "{}", misses[0]);
        assert!(misses[0].contains("(model 10.000 ps, table 10.010 ps)"), "{}", misses[0]);
        grid[1].share = 1.0;
        assert!(evaluate(&rows, &grid, &cells, &[], "tt", Some("ci")).is_empty());

        eprintln!("check: a written table with no grid row, or with two, fails");
        let short = &grid[1..];
        assert_eq!(evaluate(&rows, short, &cells, &[], "tt", Some("ci")).len(), 1);
        let doubled = [grid.clone(), grid[..1].to_vec()].concat();
        assert_eq!(evaluate(&rows, &doubled, &cells, &[], "tt", Some("ci")).len(), 1);
    }

    #[test]
    fn missing_files_fail() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let table = CellTable::parse(&text).unwrap();
        let instances = table.select("INVx1_ASAP7_75t_R").unwrap();
        let root = tempfile::tempdir().unwrap();
        let build = root.path().join("build");

        eprintln!("check: the gate fails without errors.csv");
        let message = format!("{:#}", run(root.path(), &build, &table, &instances, Some("ci")).unwrap_err());
        assert!(message.contains("errors.csv"), "{message}");

        eprintln!("check: the gate fails without interpolation.csv");
        std::fs::create_dir_all(build.join("lib")).unwrap();
        std::fs::write(build.join("lib/errors.csv"), format!("{ERRORS_HEADER}\n")).unwrap();
        let message = format!("{:#}", run(root.path(), &build, &table, &instances, Some("ci")).unwrap_err());
        assert!(message.contains("interpolation.csv"), "{message}");
    }
}
