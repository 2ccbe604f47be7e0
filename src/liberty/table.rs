//! NLDM table lookup

use anyhow::{bail, Result};

/// Two-axis NLDM table, `values[i][j]` at `index_1[i]` (input transition, ps) and `index_2[j]` (load, fF)
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Self> {
        let table = Table {
            index_1,
            index_2,
            values,
        };
        table.check()?;
        Ok(table)
    }

    /// Shape, axes and finiteness rules that `new` enforces, for tables built field by field
    pub fn check(&self) -> Result<()> {
        check_axis("index_1", &self.index_1)?;
        check_axis("index_2", &self.index_2)?;

        if self.values.len() != self.index_1.len() {
            bail!(
                "table has {} rows of values for {} index_1 points",
                self.values.len(),
                self.index_1.len()
            );
        }
        for (i, row) in self.values.iter().enumerate() {
            if row.len() != self.index_2.len() {
                bail!(
                    "table row {i} has {} values for {} index_2 points",
                    row.len(),
                    self.index_2.len()
                );
            }
            if let Some(j) = row.iter().position(|value| !value.is_finite()) {
                bail!("table value [{i}][{j}] is {}, not a finite number", row[j]);
            }
        }
        Ok(())
    }

    /// Bilinear interpolation, extrapolating linearly from the end intervals as OpenSTA does
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i, t) = segment(&self.index_1, x1);
        let (j, u) = segment(&self.index_2, x2);
        let v = &self.values;
        (1.0 - t) * (1.0 - u) * v[i][j]
            + t * (1.0 - u) * v[i + 1][j]
            + (1.0 - t) * u * v[i][j + 1]
            + t * u * v[i + 1][j + 1]
    }
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!(
            "{name} has {} point(s), a table needs at least 2",
            axis.len()
        );
    }
    if let Some(k) = axis.iter().position(|point| !point.is_finite()) {
        bail!("{name} point {k} is {}, not a finite number", axis[k]);
    }
    if let Some(k) = (1..axis.len()).find(|&k| axis[k] <= axis[k - 1]) {
        bail!(
            "{name} is not strictly increasing at point {k} ({} after {})",
            axis[k],
            axis[k - 1]
        );
    }
    Ok(())
}

/// Lower point of the interval used for `x` and the fraction of the way to the next point
fn segment(axis: &[f64], x: f64) -> (usize, f64) {
    let last = axis.len() - 2;
    let i = axis[1..=last]
        .iter()
        .take_while(|&&point| point <= x)
        .count();
    (i, (x - axis[i]) / (axis[i + 1] - axis[i]))
}

#[cfg(test)]
mod tests {
    use super::*;

    const INDEX_1: [f64; 3] = [10.0, 20.0, 40.0];
    const INDEX_2: [f64; 3] = [1.0, 2.0, 4.0];
    const OFFSET: [[f64; 3]; 3] = [[0.0, 0.7, -0.4], [1.3, -0.9, 0.25], [-1.1, 0.6, 2.2]];

    // Product form plus offsets, so no plane or bilinear surface fits every point
    fn value(i: usize, j: usize) -> f64 {
        let x = INDEX_1[i];
        let y = INDEX_2[j];
        1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + OFFSET[i][j]
    }

    fn table() -> Table {
        let values = (0..3)
            .map(|i| (0..3).map(|j| value(i, j)).collect())
            .collect();
        Table::new(INDEX_1.to_vec(), INDEX_2.to_vec(), values).unwrap()
    }

    fn bilinear(i: usize, j: usize, t: f64, u: f64) -> f64 {
        (1.0 - t) * (1.0 - u) * value(i, j)
            + t * (1.0 - u) * value(i + 1, j)
            + (1.0 - t) * u * value(i, j + 1)
            + t * u * value(i + 1, j + 1)
    }

    fn assert_close(found: f64, expected: f64) {
        let scale = expected.abs().max(1.0);
        assert!(
            (found - expected).abs() <= 1e-12 * scale,
            "lookup gave {found}, expected {expected}"
        );
    }

    #[test]
    fn lookup_inside_first_cell() {
        eprintln!("interpolation: off-grid point (13, 1.5) in the first cell");
        let t = (13.0 - 10.0) / (20.0 - 10.0);
        let u = (1.5 - 1.0) / (2.0 - 1.0);
        assert_close(table().lookup(13.0, 1.5), bilinear(0, 0, t, u));
    }

    #[test]
    fn lookup_inside_last_cell() {
        eprintln!("interpolation: off-grid point (35, 2.5) in the last cell");
        let t = (35.0 - 20.0) / (40.0 - 20.0);
        let u = (2.5 - 2.0) / (4.0 - 2.0);
        assert_close(table().lookup(35.0, 2.5), bilinear(1, 1, t, u));
    }

    #[test]
    fn lookup_extrapolates_past_both_ends() {
        let table = table();

        eprintln!("extrapolation: (50, 5) past the last index of both axes");
        let t = (50.0 - 20.0) / (40.0 - 20.0);
        let u = (5.0 - 2.0) / (4.0 - 2.0);
        assert_close(table.lookup(50.0, 5.0), bilinear(1, 1, t, u));

        eprintln!("extrapolation: (5, 0.5) below the first index of both axes");
        let t = (5.0 - 10.0) / (20.0 - 10.0);
        let u = (0.5 - 1.0) / (2.0 - 1.0);
        assert_close(table.lookup(5.0, 0.5), bilinear(0, 0, t, u));

        eprintln!("extrapolation: (60, 1.5) past index_1 only");
        let t = (60.0 - 20.0) / (40.0 - 20.0);
        let u = (1.5 - 1.0) / (2.0 - 1.0);
        assert_close(table.lookup(60.0, 1.5), bilinear(1, 0, t, u));
    }

    #[test]
    fn lookup_on_grid_points() {
        let table = table();
        for (i, &x) in INDEX_1.iter().enumerate() {
            for (j, &y) in INDEX_2.iter().enumerate() {
                eprintln!("interpolation: grid point ({x}, {y})");
                assert_close(table.lookup(x, y), value(i, j));
            }
        }
    }

    #[test]
    fn lookup_two_by_two() {
        eprintln!("interpolation: smallest table, 2 x 2");
        let table = Table::new(
            vec![1.0, 3.0],
            vec![2.0, 6.0],
            vec![vec![4.0, 9.0], vec![7.0, 1.0]],
        )
        .unwrap();
        let t: f64 = (2.5 - 1.0) / (3.0 - 1.0);
        let u: f64 = (5.0 - 2.0) / (6.0 - 2.0);
        let expected =
            (1.0 - t) * (1.0 - u) * 4.0 + t * (1.0 - u) * 7.0 + (1.0 - t) * u * 9.0 + t * u * 1.0;
        assert_close(table.lookup(2.5, 5.0), expected);
    }

    fn rejected(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>, expected: &str) {
        let message = Table::new(index_1, index_2, values)
            .unwrap_err()
            .to_string();
        eprintln!("table check: {message}");
        assert!(
            message.contains(expected),
            "message `{message}` lacks `{expected}`"
        );
    }

    #[test]
    fn new_rejects_bad_tables() {
        let square = || vec![vec![1.0, 2.0], vec![3.0, 4.0]];

        eprintln!("table check: unsorted index_1 in both orders and a repeated point");
        rejected(
            vec![2.0, 1.0],
            vec![1.0, 2.0],
            square(),
            "index_1 is not strictly increasing",
        );
        rejected(
            vec![1.0, 2.0],
            vec![2.0, 1.0],
            square(),
            "index_2 is not strictly increasing",
        );
        rejected(
            vec![1.0, 1.0],
            vec![1.0, 2.0],
            square(),
            "index_1 is not strictly increasing",
        );

        eprintln!("table check: one point on an axis");
        rejected(
            vec![1.0],
            vec![1.0, 2.0],
            vec![vec![1.0, 2.0]],
            "index_1 has 1 point(s)",
        );

        eprintln!("table check: mismatched sizes");
        rejected(
            vec![1.0, 2.0, 3.0],
            vec![1.0, 2.0],
            square(),
            "2 rows of values for 3 index_1 points",
        );
        rejected(
            vec![1.0, 2.0],
            vec![1.0, 2.0],
            vec![vec![1.0, 2.0], vec![3.0]],
            "row 1 has 1 values",
        );

        eprintln!("table check: values and points that are not finite");
        rejected(
            vec![1.0, 2.0],
            vec![1.0, 2.0],
            vec![vec![1.0, 2.0], vec![3.0, f64::NAN]],
            "[1][1] is NaN",
        );
        rejected(
            vec![1.0, f64::INFINITY],
            vec![1.0, 2.0],
            square(),
            "index_1 point 1 is inf",
        );
    }
}
