//! Grid rule of the model tables

use super::error::Bound;
use crate::liberty::table::Table;
use anyhow::{ensure, Context, Result};

/// The grid rule allows this fraction of the accuracy bound, in the bound's own form.
pub const BOUND_DIVISOR: f64 = 5.0;

/// |table - model| / max(pct/5/100 · |model|, floor_ps/5). A table passes where the share is at most 1.
pub fn grid_share(model_ps: f64, table_ps: f64, bound: &Bound) -> Result<f64> {
    ensure!(model_ps.is_finite(), "model value is not finite ({model_ps} ps)");
    ensure!(table_ps.is_finite(), "table value is not finite ({table_ps} ps)");
    ensure!(
        bound.pct.is_finite() && bound.floor_ps.is_finite() && bound.pct >= 0.0 && bound.floor_ps >= 0.0,
        "error bound {}% / {} ps is not a pair of non-negative finite values",
        bound.pct,
        bound.floor_ps
    );

    let allowed = (bound.pct / BOUND_DIVISOR / 100.0 * model_ps.abs()).max(bound.floor_ps / BOUND_DIVISOR);
    ensure!(allowed > 0.0, "error bound {}% / {} ps allows nothing", bound.pct, bound.floor_ps);
    Ok((table_ps - model_ps).abs() / allowed)
}

/// The point of a table that uses the largest share of the grid rule.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GridWorst {
    pub share: f64,
    pub s_ps: f64,
    pub c_ff: f64,
    pub model_ps: f64,
    pub table_ps: f64,
}

/// Fractions of a grid cell at which the rule is judged: the centre and the four edge midpoints.
const PLACES: [(f64, f64); 5] = [(0.5, 0.5), (0.5, 0.0), (0.0, 0.5), (0.5, 1.0), (1.0, 0.5)];

/// Worst share of the grid rule over the geometric midpoints of every cell of the written table and of its edges.
pub fn grid_rule(model: impl Fn(f64, f64) -> f64, written: &Table, bound: &Bound) -> Result<GridWorst> {
    written.check().context("written table")?;
    let (transitions, loads) = (&written.index_1, &written.index_2);
    ensure!(
        transitions[0] > 0.0 && loads[0] > 0.0,
        "grid starts at {} ps and {} fF, and a geometric midpoint needs positive axes",
        transitions[0],
        loads[0]
    );

    let mut worst: Option<GridWorst> = None;
    for i in 0..transitions.len() - 1 {
        for j in 0..loads.len() - 1 {
            for (along_s, along_c) in PLACES {
                // step geometrically, as the axes do
                let s_ps = transitions[i] * (transitions[i + 1] / transitions[i]).powf(along_s);
                let c_ff = loads[j] * (loads[j + 1] / loads[j]).powf(along_c);
                let model_ps = model(s_ps, c_ff);
                let table_ps = written.lookup(s_ps, c_ff);
                let share = grid_share(model_ps, table_ps, bound)
                    .with_context(|| format!("grid rule at {s_ps} ps and {c_ff} fF"))?;
                if worst.map_or(true, |w| share > w.share) {
                    worst = Some(GridWorst { share, s_ps, c_ff, model_ps, table_ps });
                }
            }
        }
    }
    worst.context("table has no grid cell")
}

#[cfg(test)]
mod tests {
    use super::*;

    const BOUND: Bound = Bound { pct: 5.0, floor_ps: 2.0 };
    const TRANSITIONS: [f64; 3] = [5.0, 20.0, 80.0];
    const LOADS: [f64; 3] = [1.0, 2.0, 8.0];

    // Rises along both axes, so every node of the table differs
    fn bilinear(s: f64, c: f64) -> f64 {
        3.0 + 0.2 * s + 1.5 * c + 0.05 * s * c
    }

    // Zero on every grid line and outside the last cell, 0.64 ps at its centre (40 ps, 4 fF)
    fn bump(s: f64, c: f64) -> f64 {
        1e-4 * ((s - 20.0) * (80.0 - s)).max(0.0) * ((c - 2.0) * (8.0 - c)).max(0.0)
    }

    fn table_of(model: impl Fn(f64, f64) -> f64) -> Table {
        let values = TRANSITIONS.iter().map(|&s| LOADS.iter().map(|&c| model(s, c)).collect()).collect();
        Table::new(TRANSITIONS.to_vec(), LOADS.to_vec(), values).unwrap()
    }

    #[test]
    fn percentage_limit() {
        eprintln!("grid rule: 1 % of a 100 ps model, 101.01 fails and 100.99 passes");
        assert!(grid_share(100.0, 101.01, &BOUND).unwrap() > 1.0);
        assert!(grid_share(100.0, 100.99, &BOUND).unwrap() <= 1.0);
        assert!(grid_share(100.0, 98.99, &BOUND).unwrap() > 1.0);
        assert!(grid_share(100.0, 99.01, &BOUND).unwrap() <= 1.0);
    }

    #[test]
    fn floor_limit() {
        eprintln!("grid rule: 0.4 ps floor at a 10 ps model, 10.41 fails and 10.39 passes");
        assert!(grid_share(10.0, 10.41, &BOUND).unwrap() > 1.0);
        assert!(grid_share(10.0, 10.39, &BOUND).unwrap() <= 1.0);

        eprintln!("grid rule: a -3 ps model takes the floor, -3.41 fails and -2.61 passes");
        assert!(grid_share(-3.0, -3.41, &BOUND).unwrap() > 1.0);
        assert!(grid_share(-3.0, -2.61, &BOUND).unwrap() <= 1.0);
    }

    #[test]
    fn bad_values_fail() {
        eprintln!("grid rule: a NaN or infinite model or table value fails");
        assert!(grid_share(f64::NAN, 10.0, &BOUND).is_err());
        assert!(grid_share(10.0, f64::NAN, &BOUND).is_err());
        assert!(grid_share(10.0, f64::INFINITY, &BOUND).is_err());
        assert!(grid_share(10.0, 10.0, &Bound { pct: 0.0, floor_ps: 0.0 }).is_err());

        eprintln!("grid rule: a model that gives NaN at one midpoint, or a NaN in the table, fails");
        let table = table_of(bilinear);
        let nan_in_last_cell = |s: f64, c: f64| if s > 20.0 && c > 2.0 { f64::NAN } else { bilinear(s, c) };
        assert!(grid_rule(nan_in_last_cell, &table, &BOUND).is_err());
        let mut broken = table.clone();
        broken.values[2][1] = f64::NAN;
        assert!(grid_rule(bilinear, &broken, &BOUND).is_err());
    }

    #[test]
    fn bilinear_model_has_no_share() {
        eprintln!("grid rule: a bilinear model on a 3 x 3 table with distinct nodes has share 0");
        let table = table_of(bilinear);
        let worst = grid_rule(bilinear, &table, &BOUND).unwrap();
        assert!(worst.share < 1e-9, "share {}", worst.share);

        eprintln!("grid rule: the table follows the model at (40 ps, 4 fF), off both axes in the last cell");
        assert!((table.lookup(40.0, 4.0) - bilinear(40.0, 4.0)).abs() < 1e-9);
    }

    #[test]
    fn curved_model_worst_at_last_cell_centre() {
        eprintln!("grid rule: a bump inside the last cell is found at its centre, 40 ps and 4 fF");
        let curved = |s: f64, c: f64| bilinear(s, c) + bump(s, c);
        let worst = grid_rule(curved, &table_of(curved), &BOUND).unwrap();
        assert!((worst.s_ps - 40.0).abs() < 1e-9, "at {} ps", worst.s_ps);
        assert!((worst.c_ff - 4.0).abs() < 1e-9, "at {} fF", worst.c_ff);
        assert!((worst.model_ps - 25.64).abs() < 1e-9, "model {} ps", worst.model_ps);
        assert!((worst.table_ps - 25.0).abs() < 1e-9, "table {} ps", worst.table_ps);

        eprintln!("grid rule: 0.64 ps against the 0.4 ps floor is 1.6 of the rule");
        assert!((worst.share - 1.6).abs() < 1e-9, "share {}", worst.share);
    }
}
