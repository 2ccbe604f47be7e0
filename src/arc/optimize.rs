//! Nelder-Mead minimiser

const REFLECTION: f64 = 1.0;
const EXPANSION: f64 = 2.0;
const CONTRACTION: f64 = 0.5;
const SHRINK: f64 = 0.5;

/// Minimise `f` from `start`, with the initial simplex offset by `step` along each axis.
///
/// Runs at most `iterations` iterations and stops earlier only when the simplex has collapsed
/// onto one value. A NaN from `f` ranks as +inf. Returns the best point and its value.
pub fn nelder_mead(
    f: impl Fn(&[f64]) -> f64,
    start: &[f64],
    step: &[f64],
    iterations: usize,
) -> (Vec<f64>, f64) {
    assert_eq!(
        start.len(),
        step.len(),
        "nelder_mead: start has {} values but step has {}",
        start.len(),
        step.len()
    );
    let cost = |x: &[f64]| {
        let value = f(x);
        if value.is_nan() {
            f64::INFINITY
        } else {
            value
        }
    };
    let n = start.len();

    // Build the initial simplex
    let mut simplex: Vec<(Vec<f64>, f64)> = Vec::with_capacity(n + 1);
    simplex.push((start.to_vec(), cost(start)));
    for axis in 0..n {
        let mut vertex = start.to_vec();
        vertex[axis] += step[axis];
        let value = cost(&vertex);
        simplex.push((vertex, value));
    }
    if n == 0 {
        let (point, value) = simplex.swap_remove(0);
        return (point, value);
    }

    for _ in 0..iterations {
        simplex.sort_by(|a, b| a.1.total_cmp(&b.1));
        if collapsed(&simplex) {
            break;
        }

        // Centroid of all but the worst vertex
        let mut centroid = vec![0.0; n];
        for (vertex, _) in &simplex[..n] {
            for (sum, x) in centroid.iter_mut().zip(vertex) {
                *sum += x / n as f64;
            }
        }
        let toward = |coefficient: f64| -> Vec<f64> {
            centroid
                .iter()
                .zip(&simplex[n].0)
                .map(|(c, w)| c + coefficient * (c - w))
                .collect()
        };

        // Try reflection, expansion and contraction in turn
        let reflected = toward(REFLECTION);
        let reflected_value = cost(&reflected);
        if reflected_value < simplex[0].1 {
            let expanded = toward(EXPANSION);
            let expanded_value = cost(&expanded);
            simplex[n] = if expanded_value < reflected_value {
                (expanded, expanded_value)
            } else {
                (reflected, reflected_value)
            };
            continue;
        }
        if reflected_value < simplex[n - 1].1 {
            simplex[n] = (reflected, reflected_value);
            continue;
        }
        let contracted = if reflected_value < simplex[n].1 {
            toward(CONTRACTION * REFLECTION)
        } else {
            toward(-CONTRACTION)
        };
        let contracted_value = cost(&contracted);
        if contracted_value < simplex[n].1.min(reflected_value) {
            simplex[n] = (contracted, contracted_value);
            continue;
        }

        // Shrink toward the best vertex
        let best = simplex[0].0.clone();
        for (vertex, value) in simplex.iter_mut().skip(1) {
            for (x, b) in vertex.iter_mut().zip(&best) {
                *x = b + SHRINK * (*x - b);
            }
            *value = cost(vertex);
        }
    }

    simplex.sort_by(|a, b| a.1.total_cmp(&b.1));
    let (point, value) = simplex.swap_remove(0);
    (point, value)
}

fn collapsed(simplex: &[(Vec<f64>, f64)]) -> bool {
    let (best, best_value) = &simplex[0];
    simplex.iter().skip(1).all(|(vertex, value)| {
        value == best_value
            && vertex
                .iter()
                .zip(best)
                .all(|(x, b)| (x - b).abs() <= f64::EPSILON * b.abs().max(1e-300))
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rosenbrock(x: &[f64]) -> f64 {
        (1.0 - x[0]).powi(2) + 100.0 * (x[1] - x[0] * x[0]).powi(2)
    }

    #[test]
    fn rosenbrock_minimum() {
        eprintln!("nelder-mead: Rosenbrock from (-1.2, 1)");
        let (point, value) = nelder_mead(rosenbrock, &[-1.2, 1.0], &[0.1, 0.1], 5000);
        eprintln!(
            "nelder-mead: reached ({:.8}, {:.8}), f = {value:e}",
            point[0], point[1]
        );
        assert!((point[0] - 1.0).abs() < 1e-6);
        assert!((point[1] - 1.0).abs() < 1e-6);
        assert!(value < 1e-12);
    }

    #[test]
    fn repeatable_and_bounded_by_iterations() {
        eprintln!("nelder-mead: same result twice, no iterations returns the best initial vertex");
        let first = nelder_mead(rosenbrock, &[-1.2, 1.0], &[0.1, 0.1], 20);
        let second = nelder_mead(rosenbrock, &[-1.2, 1.0], &[0.1, 0.1], 20);
        assert_eq!(first, second);
        let full = nelder_mead(rosenbrock, &[-1.2, 1.0], &[0.1, 0.1], 5000);
        assert!(full.1 < first.1);
        let idle = nelder_mead(rosenbrock, &[-1.2, 1.0], &[0.1, 0.1], 0);
        let vertices = [
            vec![-1.2, 1.0],
            vec![-1.2 + 0.1, 1.0],
            vec![-1.2, 1.0 + 0.1],
        ];
        let lowest = vertices
            .iter()
            .map(|x| rosenbrock(x))
            .fold(f64::INFINITY, f64::min);
        assert_eq!(idle.1, lowest);
        assert_eq!(rosenbrock(&idle.0), lowest);
    }

    #[test]
    fn nan_ranks_last() {
        eprintln!("nelder-mead: NaN region is avoided");
        let guarded = |x: &[f64]| {
            if x[0] < 0.0 {
                f64::NAN
            } else {
                (x[0] - 2.0).powi(2)
            }
        };
        let (point, value) = nelder_mead(guarded, &[0.5], &[0.2], 500);
        assert!((point[0] - 2.0).abs() < 1e-6);
        assert!(value.is_finite());
    }

    #[test]
    #[should_panic(expected = "start has 2 values but step has 1")]
    fn mismatched_step_panics() {
        eprintln!("nelder-mead: step length differs from start");
        nelder_mead(rosenbrock, &[0.0, 0.0], &[0.1], 10);
    }
}
