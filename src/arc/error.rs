//! Arc error measures

use anyhow::{bail, ensure, Result};

/// Error limit of an arc value: a percentage of the simulation with an absolute floor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub pct: f64,
    pub floor_ps: f64,
}

/// |model - spice| / max(pct/100·|spice|, floor_ps). A point passes when the share is at most 1.
pub fn share(model_ps: f64, spice_ps: f64, bound: &Bound) -> Result<f64> {
    ensure!(
        model_ps.is_finite(),
        "model value is not finite ({model_ps} ps)"
    );
    ensure!(
        spice_ps.is_finite(),
        "simulated value is not finite ({spice_ps} ps)"
    );
    ensure!(
        bound.pct.is_finite()
            && bound.floor_ps.is_finite()
            && bound.pct >= 0.0
            && bound.floor_ps >= 0.0,
        "error bound {}% / {} ps is not a pair of non-negative finite values",
        bound.pct,
        bound.floor_ps
    );

    let allowed = (bound.pct / 100.0 * spice_ps.abs()).max(bound.floor_ps);
    ensure!(
        allowed > 0.0,
        "error bound {}% / {} ps allows nothing",
        bound.pct,
        bound.floor_ps
    );
    Ok((model_ps - spice_ps).abs() / allowed)
}

/// Signed relative error (model - spice) / spice.
pub fn relative(model_ps: f64, spice_ps: f64) -> f64 {
    (model_ps - spice_ps) / spice_ps
}

/// Index of the largest share. The first of equal values is kept.
pub fn worst(shares: &[f64]) -> Result<usize> {
    largest("shares", shares)
}

/// Index of the slowest side state. The first of equal values is kept.
pub fn slowest(delays: &[f64]) -> Result<usize> {
    largest("delays", delays)
}

/// Median, taking the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "median of an empty list");
    if let Some(i) = values.iter().position(|value| value.is_nan()) {
        bail!("median: value {i} is NaN");
    }

    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len() % 2 == 1 {
        Ok(sorted[middle])
    } else {
        Ok(0.5 * (sorted[middle - 1] + sorted[middle]))
    }
}

/// Index of the largest value, the first on a tie; an empty list or a NaN fails.
pub fn largest(name: &str, values: &[f64]) -> Result<usize> {
    ensure!(!values.is_empty(), "{name}: empty list");
    let mut best = 0;
    for (i, value) in values.iter().enumerate() {
        ensure!(!value.is_nan(), "{name}: value {i} is NaN");
        if *value > values[best] {
            best = i;
        }
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;

    const BOUND: Bound = Bound {
        pct: 5.0,
        floor_ps: 2.0,
    };

    #[test]
    fn percentage_limit() {
        eprintln!("arc error: 5 % limit at 100 ps");
        assert!(share(105.01, 100.0, &BOUND).unwrap() > 1.0);
        assert!(share(104.99, 100.0, &BOUND).unwrap() <= 1.0);
        assert!(share(94.99, 100.0, &BOUND).unwrap() > 1.0);
        assert!(share(95.01, 100.0, &BOUND).unwrap() <= 1.0);
    }

    #[test]
    fn floor_limit() {
        eprintln!("arc error: 2 ps floor at 10 ps");
        assert!(share(12.01, 10.0, &BOUND).unwrap() > 1.0);
        assert!(share(11.99, 10.0, &BOUND).unwrap() <= 1.0);
        assert!(share(7.99, 10.0, &BOUND).unwrap() > 1.0);
        assert!(share(8.01, 10.0, &BOUND).unwrap() <= 1.0);
    }

    #[test]
    fn share_rejects_bad_values() {
        eprintln!("arc error: NaN and infinite values fail");
        assert!(share(f64::NAN, 10.0, &BOUND).is_err());
        assert!(share(10.0, f64::INFINITY, &BOUND).is_err());

        eprintln!("arc error: a zero or negative delay is held to the floor or to 5 % of its magnitude");
        assert!((share(1.0, 0.0, &BOUND).unwrap() - 0.5).abs() < 1e-12);
        assert!((share(-44.0, -40.0, &BOUND).unwrap() - 2.0).abs() < 1e-12);
        assert!((share(-5.0, -4.0, &BOUND).unwrap() - 0.5).abs() < 1e-12);
        assert!(share(
            10.0,
            10.0,
            &Bound {
                pct: 0.0,
                floor_ps: 0.0
            }
        )
        .is_err());
    }

    #[test]
    fn relative_sign() {
        eprintln!("arc error: relative error sign");
        assert!((relative(105.0, 100.0) - 0.05).abs() < 1e-12);
        assert!((relative(95.0, 100.0) + 0.05).abs() < 1e-12);
    }

    #[test]
    fn worst_and_slowest() {
        eprintln!("arc error: worst and slowest in both orders");
        assert_eq!(worst(&[1.0, 2.0]).unwrap(), 1);
        assert_eq!(worst(&[2.0, 1.0]).unwrap(), 0);
        assert_eq!(slowest(&[1.0, 2.0]).unwrap(), 1);
        assert_eq!(slowest(&[2.0, 1.0]).unwrap(), 0);

        eprintln!("arc error: ties keep the first");
        assert_eq!(worst(&[0.5, 2.0, 2.0]).unwrap(), 1);

        eprintln!("arc error: empty and NaN lists");
        assert!(worst(&[]).is_err());
        assert!(slowest(&[]).is_err());
        assert!(worst(&[1.0, f64::NAN]).is_err());
        assert!(slowest(&[f64::NAN, 1.0]).is_err());
    }

    #[test]
    fn median_counts() {
        eprintln!("arc error: median of odd and even counts");
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }
}
