//! Square-law device fit

use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

/// Samples closer than this to a window edge or to Vgs = vdd count as on it (V).
pub const EDGE_TOLERANCE: f64 = 1e-9;

/// Fewest samples accepted inside a fit window.
const MIN_WINDOW_SAMPLES: usize = 5;

/// Number of Vds values in the Req average.
const REQ_SAMPLES: usize = 101;

/// Largest |x| at which (x - ln(1 + x)) / x² is summed as a series, to avoid cancellation.
const SERIES_LIMIT: f64 = 1e-2;

/// First Vth search step, as a fraction of vdd.
const SEARCH_STEP_FRACTION: f64 = 0.05;

/// Bracket expansions allowed in the Vth search, each doubling the step.
const MAX_EXPANSIONS: usize = 30;

/// Golden-section steps after bracketing, which shrink the bracket by a factor of about 1e21.
const GOLDEN_ITERATIONS: usize = 100;

/// Square-law MOSFET per fin, in magnitudes (A/V², V, 1/V).
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct SquareLaw {
    pub k_per_fin: f64,
    pub vth: f64,
    pub lambda: f64,
}

impl SquareLaw {
    /// Fail unless K is positive and every parameter finite; `what` names the law in the message.
    pub fn validate(&self, what: &str) -> Result<()> {
        ensure!(
            self.k_per_fin.is_finite() && self.k_per_fin > 0.0,
            "{what} K is {} A/V², expected a positive finite value",
            self.k_per_fin
        );
        ensure!(
            self.vth.is_finite() && self.lambda.is_finite(),
            "{what} law is not finite (Vth {} V, lambda {} 1/V)",
            self.vth,
            self.lambda
        );
        Ok(())
    }

    /// Drain current in amperes for `nfin` fins.
    pub fn current(&self, vgs: f64, vds: f64, nfin: f64) -> f64 {
        let overdrive = vgs - self.vth;
        if overdrive <= 0.0 {
            return 0.0;
        }
        let modulation = 1.0 + self.lambda * vds;
        let per_fin = if vds >= overdrive {
            0.5 * self.k_per_fin * overdrive * overdrive
        } else {
            self.k_per_fin * (overdrive * vds - 0.5 * vds * vds)
        };
        per_fin * modulation * nfin
    }
}

/// K and Vth from a transfer curve taken at |Vds| = vdd.
///
/// sqrt(Id) is fitted as a·(Vgs - Vth) over vdd/2 <= Vgs <= vdd, with the line forced through the
/// sample at Vgs = vdd. When that line puts the law in its linear region at Vgs = Vds = vdd (Vth < 0),
/// Vth is searched again with K pinned to the on-current, so the law always reproduces the simulated
/// on-current and minimises its own sqrt(Id) error over the window.
pub fn fit_square_law(
    vgs: &[f64],
    id: &[f64],
    vdd: f64,
    nfin: f64,
    lambda: f64,
) -> Result<SquareLaw> {
    fit_square_law_over(vgs, id, vdd, nfin, lambda, 0.5 * vdd, vdd)
}

/// The fit of [`fit_square_law`] over low <= Vgs <= high, edges included.
///
/// The line still passes through the sample at Vgs = vdd, in the window or not. That sample has no
/// residual, so it makes no difference whether the window holds it.
pub fn fit_square_law_over(
    vgs: &[f64],
    id: &[f64],
    vdd: f64,
    nfin: f64,
    lambda: f64,
    low: f64,
    high: f64,
) -> Result<SquareLaw> {
    check_curve("transfer curve", vgs, id)?;
    check_positive("vdd", vdd)?;
    check_positive("fin count", nfin)?;
    ensure!(
        lambda.is_finite(),
        "transfer curve: lambda is not finite ({lambda})"
    );

    let window = window_indices(vgs, low, high);
    ensure!(
        window.len() >= MIN_WINDOW_SAMPLES,
        "transfer curve: {} samples in {low:.4}..{high:.4} V, at least {MIN_WINDOW_SAMPLES} needed",
        window.len()
    );
    check_increasing("transfer curve", &window, id)?;

    // Locate the on-current sample
    let end = (0..vgs.len())
        .find(|&i| (vgs[i] - vdd).abs() <= EDGE_TOLERANCE)
        .with_context(|| format!("transfer curve: no sample at Vgs = vdd = {vdd} V"))?;
    ensure!(
        id[end] > 0.0,
        "transfer curve: on-current at Vgs = vdd = {vdd} V is {} A, expected a positive value",
        id[end]
    );

    let line = fit_saturated(vgs, id, &window, end, vdd, nfin, lambda)?;

    // Keep the line while the law is saturated at Vgs = Vds = vdd
    if vdd - line.vth <= vdd {
        return Ok(line);
    }

    // Search Vth with K pinned to the on-current
    // Trials stay below vdd because from there up the law carries no current at Vgs = vdd.
    let error = |vth: f64| -> Result<f64> {
        let law = pinned_law(vth, id[end], vdd, nfin, lambda)?;
        Ok(window
            .iter()
            .map(|&i| (law.current(vgs[i], vdd, nfin).sqrt() - id[i].sqrt()).powi(2))
            .sum())
    };
    let vth = minimise(error, line.vth, SEARCH_STEP_FRACTION * vdd, vdd)
        .context("transfer curve: Vth search with the law in its linear region at Vgs = vdd")?;
    pinned_law(vth, id[end], vdd, nfin, lambda)
}

/// Line fit of sqrt(Id) through the on-current sample, exact while the law is saturated in the window.
fn fit_saturated(
    vgs: &[f64],
    id: &[f64],
    window: &[usize],
    end: usize,
    vdd: f64,
    nfin: f64,
    lambda: f64,
) -> Result<SquareLaw> {
    let root_on = id[end].sqrt();

    // Fit the slope through the on-current point
    let offsets: Vec<f64> = window.iter().map(|&i| vgs[i] - vgs[end]).collect();
    let rises: Vec<f64> = window.iter().map(|&i| id[i].sqrt() - root_on).collect();
    let design = DMatrix::from_column_slice(window.len(), 1, &offsets);
    let solution = least_squares(design, DVector::from_vec(rises)).context("transfer curve")?;
    let slope = solution[0];
    ensure!(
        slope.is_finite() && slope > 0.0,
        "transfer curve: sqrt(Id) slope is {slope}, expected a positive finite value"
    );

    let vth = vgs[end] - root_on / slope;
    let k_per_fin = 2.0 * slope * slope / ((1.0 + lambda * vdd) * nfin);
    ensure!(
        vth.is_finite() && k_per_fin.is_finite() && k_per_fin > 0.0,
        "transfer curve: fit gave K = {k_per_fin}, Vth = {vth}"
    );
    Ok(SquareLaw {
        k_per_fin,
        vth,
        lambda,
    })
}

/// Law with the given Vth whose current at Vgs = Vds = vdd equals `on_current` for `nfin` fins.
pub fn pinned_law(
    vth: f64,
    on_current: f64,
    vdd: f64,
    nfin: f64,
    lambda: f64,
) -> Result<SquareLaw> {
    let unit = SquareLaw {
        k_per_fin: 1.0,
        vth,
        lambda,
    }
    .current(vdd, vdd, 1.0);
    ensure!(
        unit.is_finite() && unit > 0.0,
        "transfer curve: a law with Vth = {vth} V gives {unit} A at Vgs = Vds = vdd for K = 1"
    );
    let k_per_fin = on_current / nfin / unit;
    ensure!(
        k_per_fin.is_finite() && k_per_fin > 0.0,
        "transfer curve: on-current {on_current} A gives K = {k_per_fin} at Vth = {vth} V"
    );
    Ok(SquareLaw {
        k_per_fin,
        vth,
        lambda,
    })
}

/// Local minimum of `objective` near `start`, by bracketing and golden-section search.
///
/// Trial points stay below `ceiling`: a step that would reach it lands halfway to it instead.
fn minimise(
    objective: impl Fn(f64) -> Result<f64>,
    start: f64,
    step: f64,
    ceiling: f64,
) -> Result<f64> {
    ensure!(
        start.is_finite() && step.is_finite() && step > 0.0 && start < ceiling,
        "search: start {start}, step {step} and ceiling {ceiling} do not form a search"
    );
    let evaluate = |x: f64| -> Result<f64> {
        let value = objective(x)?;
        ensure!(value.is_finite(), "search: objective is {value} at {x}");
        Ok(value)
    };
    let upward = |from: f64, width: f64| {
        let next = from + width;
        if next < ceiling {
            next
        } else {
            0.5 * (from + ceiling)
        }
    };

    // Bracket the minimum
    let (mut left, mut middle, mut right) = (start - step, start, upward(start, step));
    let (mut f_left, mut f_middle, mut f_right) =
        (evaluate(left)?, evaluate(middle)?, evaluate(right)?);
    let mut expansions = 0;
    while f_middle > f_left || f_middle > f_right {
        ensure!(
            expansions < MAX_EXPANSIONS,
            "search: no minimum bracketed within {left}..{right} after {MAX_EXPANSIONS} expansions"
        );
        expansions += 1;
        if f_left < f_right {
            (right, f_right) = (middle, f_middle);
            (middle, f_middle) = (left, f_left);
            left = middle - 2.0 * (right - middle);
            f_left = evaluate(left)?;
        } else {
            (left, f_left) = (middle, f_middle);
            (middle, f_middle) = (right, f_right);
            right = upward(middle, 2.0 * (middle - left));
            f_right = evaluate(right)?;
        }
        ensure!(
            left.is_finite() && right.is_finite(),
            "search: bracket {left}..{right} is not finite"
        );
    }

    // Narrow the bracket by golden sections
    let ratio = 0.5 * (5.0_f64.sqrt() - 1.0);
    let (mut low, mut high) = (left, right);
    let mut inner_low = high - ratio * (high - low);
    let mut inner_high = low + ratio * (high - low);
    let (mut f_low, mut f_high) = (evaluate(inner_low)?, evaluate(inner_high)?);
    for _ in 0..GOLDEN_ITERATIONS {
        if f_low <= f_high {
            high = inner_high;
            (inner_high, f_high) = (inner_low, f_low);
            inner_low = high - ratio * (high - low);
            f_low = evaluate(inner_low)?;
        } else {
            low = inner_low;
            (inner_low, f_low) = (inner_high, f_high);
            inner_high = low + ratio * (high - low);
            f_high = evaluate(inner_high)?;
        }
    }
    let best = if f_low <= f_high {
        inner_low
    } else {
        inner_high
    };
    ensure!(best.is_finite(), "search: result is not finite ({best})");
    Ok(best)
}

/// Channel-length modulation from an output curve taken at Vgs = vdd.
///
/// Id = I0·(1 + λ·Vds) is fitted over vdd/2 <= Vds <= vdd and λ is the slope over the intercept.
pub fn fit_lambda(vds: &[f64], id: &[f64], vdd: f64) -> Result<f64> {
    check_positive("vdd", vdd)?;
    fit_lambda_over(vds, id, 0.5 * vdd, vdd)
}

/// The fit of [`fit_lambda`] over low <= Vds <= high, edges included.
pub fn fit_lambda_over(vds: &[f64], id: &[f64], low: f64, high: f64) -> Result<f64> {
    check_curve("output curve", vds, id)?;

    let window = window_indices(vds, low, high);
    ensure!(
        window.len() >= MIN_WINDOW_SAMPLES,
        "output curve: {} samples in {low:.4}..{high:.4} V, at least {MIN_WINDOW_SAMPLES} needed",
        window.len()
    );

    // Fit intercept and slope
    let mut design = DMatrix::zeros(window.len(), 2);
    for (row, &i) in window.iter().enumerate() {
        design[(row, 0)] = 1.0;
        design[(row, 1)] = vds[i];
    }
    let target = DVector::from_iterator(window.len(), window.iter().map(|&i| id[i]));
    let solution = least_squares(design, target).context("output curve")?;
    let (intercept, slope) = (solution[0], solution[1]);
    ensure!(
        intercept.is_finite() && intercept > 0.0,
        "output curve: intercept I0 is {intercept}, expected a positive finite value"
    );

    let lambda = slope / intercept;
    ensure!(
        lambda.is_finite(),
        "output curve: lambda is not finite ({lambda})"
    );
    Ok(lambda)
}

/// Mean of Vds/Id at Vgs = vdd over 101 Vds values from vdd down to vdd/2, linear region included.
///
/// The tests hold the curve average to it. The result is infinite when the law does not conduct at
/// Vgs = vdd (vth >= vdd).
#[cfg(test)]
pub fn req_average_law(law: &SquareLaw, vdd: f64, nfin: f64) -> f64 {
    let total: f64 = req_points(vdd)
        .map(|vds| vds / law.current(vdd, vds, nfin))
        .sum();
    total / REQ_SAMPLES as f64
}

/// Req of the law held in saturation at Vgs = vdd, averaged over Vds from vdd/2 to vdd.
///
/// Req = (2/vdd) ∫ V / Isat(V) dV with Isat(V) = nfin·K/2·(vdd - Vth)²·(1 + λV), in closed form. The
/// result is infinite when the law carries no current in that range (Vth >= vdd, or 1 + λV <= 0).
pub fn req_saturated_law(law: &SquareLaw, vdd: f64, nfin: f64) -> f64 {
    let overdrive = vdd - law.vth;
    let low = 0.5 * vdd;
    let (near, far) = (1.0 + law.lambda * low, 1.0 + law.lambda * vdd);
    if overdrive <= 0.0 || near <= 0.0 || far <= 0.0 {
        return f64::INFINITY;
    }

    // Integrate V / (1 + λV) over low..vdd
    // V/λ - ln(1 + λV)/λ² cancels as λ goes to 0, so it is rewritten with x = λ·span/near as
    // low·span/near + (span/near)²·(x - ln(1 + x))/x², whose last factor tends to 1/2.
    let span = vdd - low;
    let x = law.lambda * span / near;
    let integral = low * span / near + (span / near).powi(2) * log_remainder(x);

    let current = 0.5 * nfin * law.k_per_fin * overdrive * overdrive;
    2.0 * integral / (vdd * current)
}

/// (x - ln(1 + x)) / x², taken from its series near 0.
fn log_remainder(x: f64) -> f64 {
    if x.abs() < SERIES_LIMIT {
        // Sum 1/2 - x/3 + x²/4 - ... to x⁹
        (0..10)
            .rev()
            .fold(0.0, |sum, power| sum * -x + 1.0 / (power as f64 + 2.0))
    } else {
        (x - x.ln_1p()) / (x * x)
    }
}

/// Mean of Vds/Id over 101 Vds values from vdd down to vdd/2, on a simulated output curve at Vgs = vdd.
pub fn req_average_curve(vds: &[f64], id: &[f64], vdd: f64) -> Result<f64> {
    check_curve("output curve", vds, id)?;
    check_positive("vdd", vdd)?;

    // Order the samples by Vds
    let mut pairs: Vec<(f64, f64)> = vds.iter().copied().zip(id.iter().copied()).collect();
    pairs.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = pairs.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
        bail!("output curve: Vds sample {} V appears twice", pair[0].0);
    }

    // Check the curve spans the average
    let (first, last) = (pairs[0].0, pairs[pairs.len() - 1].0);
    ensure!(
        first <= 0.5 * vdd + EDGE_TOLERANCE && last >= vdd - EDGE_TOLERANCE,
        "output curve: covers {first}..{last} V, the Req average needs {}..{vdd} V",
        0.5 * vdd
    );

    let mut total = 0.0;
    for point in req_points(vdd) {
        let current = interpolate(&pairs, point);
        ensure!(
            current > 0.0,
            "output curve: current at Vds = {point} V is {current} A, expected a positive value"
        );
        total += point / current;
    }
    Ok(total / REQ_SAMPLES as f64)
}

/// On-current of the law at Vgs = Vds = vdd.
pub fn on_current(law: &SquareLaw, vdd: f64, nfin: f64) -> f64 {
    law.current(vdd, vdd, nfin)
}

/// Relative error (law - simulated) / simulated of the on-current.
pub fn on_current_error(law: &SquareLaw, vdd: f64, nfin: f64, simulated: f64) -> Result<f64> {
    ensure!(
        simulated.is_finite() && simulated > 0.0,
        "simulated on-current is {simulated} A, expected a positive finite value"
    );
    let modeled = on_current(law, vdd, nfin);
    ensure!(
        modeled.is_finite(),
        "law on-current is not finite ({modeled})"
    );
    Ok((modeled - simulated) / simulated)
}

fn req_points(vdd: f64) -> impl Iterator<Item = f64> {
    let step = 0.5 * vdd / (REQ_SAMPLES - 1) as f64;
    (0..REQ_SAMPLES).map(move |i| vdd - step * i as f64)
}

fn interpolate(pairs: &[(f64, f64)], x: f64) -> f64 {
    let upper = pairs
        .partition_point(|pair| pair.0 < x)
        .clamp(1, pairs.len() - 1);
    let (x0, y0) = pairs[upper - 1];
    let (x1, y1) = pairs[upper];
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

/// Least squares through the SVD, refusing a rank-deficient design.
fn least_squares(design: DMatrix<f64>, target: DVector<f64>) -> Result<DVector<f64>> {
    let svd = design.svd(true, true);
    let largest = svd.singular_values.max();
    let smallest = svd.singular_values.min();
    ensure!(
        largest > 0.0 && smallest > 1e-12 * largest,
        "least squares: design matrix is rank deficient (singular values {smallest:e}..{largest:e})"
    );
    svd.solve(&target, 0.0)
        .map_err(|message| anyhow::anyhow!("least squares: {message}"))
}

/// Indices of the samples in low..high, edges included within [`EDGE_TOLERANCE`].
pub fn window_indices(x: &[f64], low: f64, high: f64) -> Vec<usize> {
    (0..x.len())
        .filter(|&i| x[i] >= low - EDGE_TOLERANCE && x[i] <= high + EDGE_TOLERANCE)
        .collect()
}

fn check_curve(name: &str, x: &[f64], y: &[f64]) -> Result<()> {
    ensure!(
        x.len() == y.len(),
        "{name}: {} voltage samples but {} current samples",
        x.len(),
        y.len()
    );
    ensure!(
        x.len() >= 2,
        "{name}: {} samples, at least 2 needed",
        x.len()
    );
    if let Some(i) = (0..x.len()).find(|&i| !x[i].is_finite() || !y[i].is_finite()) {
        bail!(
            "{name}: sample {i} is not finite (V = {}, I = {})",
            x[i],
            y[i]
        );
    }
    Ok(())
}

fn check_increasing(name: &str, window: &[usize], id: &[f64]) -> Result<()> {
    for pair in window.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        ensure!(
            id[b] > id[a] && id[a] >= 0.0,
            "{name}: current does not increase between samples {a} and {b} ({} A, {} A)",
            id[a],
            id[b]
        );
    }
    Ok(())
}

fn check_positive(name: &str, value: f64) -> Result<()> {
    ensure!(
        value.is_finite() && value > 0.0,
        "{name} is {value}, expected a positive finite value"
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LAW: SquareLaw = SquareLaw {
        k_per_fin: 300e-6,
        vth: 0.25,
        lambda: 0.1,
    };
    const NFIN: f64 = 2.0;
    const VDD: f64 = 0.7;
    const STEP: f64 = 0.005;

    fn transfer(first: usize, last: usize) -> (Vec<f64>, Vec<f64>) {
        let vgs: Vec<f64> = (first..=last).map(|i| i as f64 * STEP).collect();
        let id = vgs.iter().map(|&v| LAW.current(v, VDD, NFIN)).collect();
        (vgs, id)
    }

    fn relative(a: f64, b: f64) -> f64 {
        ((a - b) / b).abs()
    }

    // Closed-form constrained fit, written out apart from the nalgebra path
    fn reference_fit(vgs: &[f64], id: &[f64]) -> (f64, f64) {
        let end = vgs.len() - 1;
        let root_on = id[end].sqrt();
        let mut cross = 0.0;
        let mut square = 0.0;
        for i in 0..vgs.len() {
            if vgs[i] < 0.5 * VDD - 1e-9 {
                continue;
            }
            let x = vgs[i] - vgs[end];
            cross += x * (id[i].sqrt() - root_on);
            square += x * x;
        }
        let slope = cross / square;
        let k = 2.0 * slope * slope / ((1.0 + LAW.lambda * VDD) * NFIN);
        (k, vgs[end] - root_on / slope)
    }

    fn ripple(id: &mut [f64]) {
        for (i, value) in id.iter_mut().enumerate() {
            *value *= 1.0 + 0.004 * (37.0 * i as f64).sin();
        }
    }

    #[test]
    fn square_law_recovered() {
        eprintln!("device fit: full transfer sweep 0..0.7 V in 5 mV steps");
        let (vgs, id) = transfer(0, 140);
        let law = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap();
        eprintln!("device fit: K = {:e}, Vth = {}", law.k_per_fin, law.vth);
        assert!(relative(law.k_per_fin, LAW.k_per_fin) < 1e-6);
        assert!(relative(law.vth, LAW.vth) < 1e-6);
        assert!(relative(on_current(&law, VDD, NFIN), id[140]) < 1e-9);
    }

    #[test]
    fn window_edges() {
        eprintln!("device fit: window starting 5 mV inside vdd/2");
        let (vgs, mut id) = transfer(71, 140);
        ripple(&mut id);
        assert_eq!(window_indices(&vgs, 0.5 * VDD, VDD).len(), 70);
        let law = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap();
        let (k, vth) = reference_fit(&vgs, &id);
        assert!(relative(law.k_per_fin, k) < 1e-9);
        assert!(relative(law.vth, vth) < 1e-9);

        eprintln!("device fit: extra sample at vdd/2 - 5 mV is ignored");
        let (vgs, mut id) = transfer(69, 140);
        ripple(&mut id);
        id[0] *= 0.5;
        assert_eq!(window_indices(&vgs, 0.5 * VDD, VDD).len(), 71);
        let law = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap();
        let (k, vth) = reference_fit(&vgs, &id);
        assert!(relative(law.k_per_fin, k) < 1e-9);
        assert!(relative(law.vth, vth) < 1e-9);
        let (inside_vgs, inside_id) = (&vgs[1..], &id[1..]);
        let inside = fit_square_law(inside_vgs, inside_id, VDD, NFIN, LAW.lambda).unwrap();
        assert_eq!(law, inside);
    }

    #[test]
    fn window_sample_count() {
        eprintln!("device fit: 5 samples in the window pass, 4 fail");
        let vgs: Vec<f64> = (0..5)
            .map(|i| 0.5 * VDD + 0.25 * 0.5 * VDD * i as f64)
            .collect();
        let id: Vec<f64> = vgs.iter().map(|&v| LAW.current(v, VDD, NFIN)).collect();
        let law = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap();
        assert!(relative(law.vth, LAW.vth) < 1e-6);
        let error = fit_square_law(&vgs[1..], &id[1..], VDD, NFIN, LAW.lambda).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(format!("{error:#}").contains("at least 5"));
    }

    #[test]
    fn missing_end_sample_fails() {
        eprintln!("device fit: sweep stops at 0.695 V");
        let (vgs, id) = transfer(0, 139);
        let error = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(format!("{error:#}").contains("Vgs = vdd"));
    }

    #[test]
    fn garbled_transfer_fails() {
        eprintln!("device fit: NaN, length mismatch, falling current");
        let (vgs, mut id) = transfer(0, 140);
        assert!(fit_square_law(&vgs, &id[1..], VDD, NFIN, LAW.lambda).is_err());
        id[100] = f64::NAN;
        assert!(fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).is_err());
        let (vgs, mut id) = transfer(0, 140);
        id[120] = id[119] * 0.99;
        let error = fit_square_law(&vgs, &id, VDD, NFIN, LAW.lambda).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(format!("{error:#}").contains("does not increase"));
    }

    const LINEAR_TOP: SquareLaw = SquareLaw {
        k_per_fin: 120e-6,
        vth: -0.08,
        lambda: 0.5,
    };

    fn transfer_of(law: &SquareLaw, nfin: f64) -> (Vec<f64>, Vec<f64>) {
        let vgs: Vec<f64> = (0..=140).map(|i| i as f64 * STEP).collect();
        let id = vgs.iter().map(|&v| law.current(v, VDD, nfin)).collect();
        (vgs, id)
    }

    #[test]
    fn negative_threshold_recovered() {
        eprintln!("device fit: Vth = -0.08 V, law in its linear region at Vgs = Vds = vdd");
        let (vgs, id) = transfer_of(&LINEAR_TOP, 1.0);
        let window = window_indices(&vgs, 0.5 * VDD, VDD);
        let line = fit_saturated(&vgs, &id, &window, 140, VDD, 1.0, LINEAR_TOP.lambda).unwrap();
        let line_miss = relative(on_current(&line, VDD, 1.0), id[140]);
        eprintln!(
            "device fit: line alone gives K = {:e}, Vth = {}, on-current off by {:.3} %",
            line.k_per_fin,
            line.vth,
            100.0 * line_miss
        );
        assert!(line.vth < 0.0);
        assert!(line_miss > 0.005);

        let law = fit_square_law(&vgs, &id, VDD, 1.0, LINEAR_TOP.lambda).unwrap();
        eprintln!(
            "device fit: refined K = {:e}, Vth = {}",
            law.k_per_fin, law.vth
        );
        assert!(relative(law.k_per_fin, LINEAR_TOP.k_per_fin) < 1e-4);
        assert!((law.vth - LINEAR_TOP.vth).abs() < 1e-4);
        assert!(relative(law.current(VDD, VDD, 1.0), id[140]) < 1e-9);
    }

    #[test]
    fn threshold_either_side_of_zero() {
        for vth in [0.002, -0.002] {
            eprintln!("device fit: Vth = {vth} V, just on one side of the saturation limit at vdd");
            let truth = SquareLaw { vth, ..LINEAR_TOP };
            let (vgs, id) = transfer_of(&truth, NFIN);
            let law = fit_square_law(&vgs, &id, VDD, NFIN, truth.lambda).unwrap();
            eprintln!("device fit: K = {:e}, Vth = {}", law.k_per_fin, law.vth);
            assert!(relative(law.k_per_fin, truth.k_per_fin) < 1e-4);
            assert!((law.vth - vth).abs() < 1e-4);
            assert!(relative(on_current(&law, VDD, NFIN), id[140]) < 1e-9);
        }
    }

    #[test]
    fn search_finds_minimum_on_either_side() {
        for target in [-1.3, 2.7] {
            eprintln!("device fit: search for a parabola minimum at {target} from 0");
            let found = minimise(|x| Ok((x - target).powi(2) + 1.0), 0.0, 0.1, 10.0).unwrap();
            assert!((found - target).abs() < 1e-6);
        }
    }

    #[test]
    fn search_stays_below_ceiling() {
        eprintln!("device fit: search for a minimum at 0.95 with trials refused from 1.0 up");
        let objective = |x: f64| {
            ensure!(x < 1.0, "trial {x} reached the ceiling");
            Ok((x - 0.95).powi(2))
        };
        let found = minimise(objective, 0.0, 0.5, 1.0).unwrap();
        assert!((found - 0.95).abs() < 1e-6);
    }

    #[test]
    fn search_failures() {
        eprintln!("device fit: search on a falling objective leaves every finite bracket");
        let error = minimise(Ok, 0.0, 0.1, 10.0).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(format!("{error:#}").contains("no minimum bracketed"));

        eprintln!("device fit: search on a NaN objective, a start at the ceiling");
        let error = minimise(|_| Ok(f64::NAN), 0.0, 0.1, 10.0).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(format!("{error:#}").contains("objective is NaN"));
        assert!(minimise(|x| Ok(x * x), 1.0, 0.1, 1.0).is_err());
    }

    #[test]
    fn lambda_recovered() {
        eprintln!("device fit: lambda from a linear output curve");
        let vds: Vec<f64> = (0..=140).map(|i| i as f64 * STEP).collect();
        let mut id: Vec<f64> = vds.iter().map(|&v| 1e-4 * (1.0 + 0.1 * v)).collect();
        id[69] *= 0.5;
        let lambda = fit_lambda(&vds, &id, VDD).unwrap();
        eprintln!("device fit: lambda = {lambda}");
        assert!(relative(lambda, 0.1) < 1e-9);

        eprintln!("device fit: lambda with 4 samples in the window, NaN and length mismatch");
        assert!(fit_lambda(&vds[137..], &id[137..], VDD).is_err());
        assert!(fit_lambda(&vds, &id[1..], VDD).is_err());
        id[100] = f64::NAN;
        assert!(fit_lambda(&vds, &id, VDD).is_err());
    }

    #[test]
    fn req_average_matches_trapezoid() {
        eprintln!("device fit: Req average against a fine trapezoid integral");
        let law_req = req_average_law(&LAW, VDD, NFIN);

        // Integrate Vds/Id over vdd/2..vdd with the square law written out
        let intervals = 20_000;
        let width = 0.5 * VDD / intervals as f64;
        let resistance = |vds: f64| {
            let overdrive = VDD - LAW.vth;
            let per_fin = if vds >= overdrive {
                0.5 * LAW.k_per_fin * overdrive * overdrive
            } else {
                LAW.k_per_fin * (overdrive * vds - 0.5 * vds * vds)
            };
            vds / (per_fin * (1.0 + LAW.lambda * vds) * NFIN)
        };
        let values: Vec<f64> = (0..=intervals)
            .map(|i| resistance(0.5 * VDD + width * i as f64))
            .collect();
        let inner: f64 = values[1..intervals].iter().sum();
        let integral = width * (0.5 * (values[0] + values[intervals]) + inner);
        let trapezoid_req = integral / (0.5 * VDD);

        // Allow (max - min)/100. The 101-point mean of a monotonic integrand sits within (max - min)/200
        // of its integral mean, and the other half covers the trapezoid error.
        let spread = values.iter().cloned().fold(f64::MIN, f64::max)
            - values.iter().cloned().fold(f64::MAX, f64::min);
        eprintln!("device fit: Req law {law_req:.2} ohm, trapezoid {trapezoid_req:.2} ohm, spread {spread:.2} ohm");
        assert!((law_req - trapezoid_req).abs() <= spread / 100.0);
    }

    #[test]
    fn req_saturated_matches_integral() {
        eprintln!("device fit: saturated Req against a Simpson integral of V / Isat(V)");
        let saturated = 0.5 * NFIN * LAW.k_per_fin * (VDD - LAW.vth).powi(2);
        let intervals = 1000;
        let width = 0.5 * VDD / intervals as f64;
        let mut sum = 0.0;
        for i in 0..=intervals {
            let v = 0.5 * VDD + width * i as f64;
            let weight = match i {
                0 => 1.0,
                _ if i == intervals => 1.0,
                _ if i % 2 == 1 => 4.0,
                _ => 2.0,
            };
            sum += weight * v / (saturated * (1.0 + LAW.lambda * v));
        }
        let simpson = 2.0 / VDD * sum * width / 3.0;
        let closed = req_saturated_law(&LAW, VDD, NFIN);
        eprintln!("device fit: closed form {closed:.6} ohm, Simpson {simpson:.6} ohm");
        assert!(relative(closed, simpson) < 1e-9);

        eprintln!("device fit: the linear region of the law is left out, so Req is below the whole-law mean");
        assert!(closed < req_average_law(&LAW, VDD, NFIN));
    }

    #[test]
    fn req_saturated_without_modulation() {
        eprintln!("device fit: saturated Req at lambda = 0 is 3/4 vdd / I0");
        let flat = SquareLaw { lambda: 0.0, ..LAW };
        let current = 0.5 * NFIN * flat.k_per_fin * (VDD - flat.vth).powi(2);
        let expected = 0.75 * VDD / current;
        assert!(relative(req_saturated_law(&flat, VDD, NFIN), expected) < 1e-12);

        for lambda in [1e-12, -1e-12, 1e-7] {
            eprintln!("device fit: lambda = {lambda:e} stays on the lambda = 0 value");
            let near_zero = req_saturated_law(&SquareLaw { lambda, ..flat }, VDD, NFIN);
            assert!(relative(near_zero, expected) < 10.0 * lambda.abs());
        }

        // x = λ·span/(1 + λ·low) meets the series limit at λ = x / (span - x·low)
        let (low, span) = (0.5 * VDD, 0.5 * VDD);
        for x in [SERIES_LIMIT, -SERIES_LIMIT] {
            eprintln!("device fit: closed form and series agree either side of x = {x}");
            let lambda = x / (span - x * low);
            let below = req_saturated_law(
                &SquareLaw {
                    lambda: lambda * (1.0 - 1e-12),
                    ..flat
                },
                VDD,
                NFIN,
            );
            let above = req_saturated_law(
                &SquareLaw {
                    lambda: lambda * (1.0 + 1e-12),
                    ..flat
                },
                VDD,
                NFIN,
            );
            eprintln!("device fit: {below:.9} ohm against {above:.9} ohm");
            assert!(relative(below, above) < 1e-12);
        }
    }

    #[test]
    fn req_saturated_without_current() {
        eprintln!("device fit: saturated Req is infinite from Vth = vdd up and finite just below");
        for vth in [VDD, VDD + 0.1] {
            let req = req_saturated_law(&SquareLaw { vth, ..LAW }, VDD, NFIN);
            assert!(req.is_infinite() && req > 0.0, "Vth = {vth} V gave {req}");
        }
        assert!(req_saturated_law(
            &SquareLaw {
                vth: VDD - 1e-3,
                ..LAW
            },
            VDD,
            NFIN
        )
        .is_finite());

        eprintln!("device fit: saturated Req is infinite where 1 + lambda V reaches 0");
        let reversed = SquareLaw {
            lambda: -2.0 / VDD,
            ..LAW
        };
        assert!(req_saturated_law(&reversed, VDD, NFIN).is_infinite());
    }

    #[test]
    fn req_average_on_curve() {
        eprintln!("device fit: Req average on a curve sampled from the law");
        let vds: Vec<f64> = (0..=200).map(|i| i as f64 * VDD / 200.0).collect();
        let id: Vec<f64> = vds.iter().map(|&v| LAW.current(VDD, v, NFIN)).collect();
        let curve = req_average_curve(&vds, &id, VDD).unwrap();
        let law = req_average_law(&LAW, VDD, NFIN);
        eprintln!("device fit: curve {curve:.3} ohm, law {law:.3} ohm");
        assert!(relative(curve, law) < 1e-9);

        eprintln!("device fit: descending sweep gives the same Req");
        let reversed_vds: Vec<f64> = vds.iter().rev().copied().collect();
        let reversed_id: Vec<f64> = id.iter().rev().copied().collect();
        assert_eq!(
            req_average_curve(&reversed_vds, &reversed_id, VDD).unwrap(),
            curve
        );

        eprintln!("device fit: curve starting above vdd/2, NaN, length mismatch");
        let error = req_average_curve(&vds[102..], &id[102..], VDD).unwrap_err();
        eprintln!("device fit: {error:#}");
        assert!(req_average_curve(&vds[100..], &id[100..], VDD).is_ok());
        assert!(req_average_curve(&vds[..200], &id[..200], VDD).is_err());
        assert!(req_average_curve(&vds, &id[1..], VDD).is_err());
        let mut garbled = id.clone();
        garbled[150] = f64::NAN;
        assert!(req_average_curve(&vds, &garbled, VDD).is_err());
    }

    #[test]
    fn on_current_error_sign() {
        eprintln!("device fit: on-current error above and below the simulation");
        let modeled = on_current(&LAW, VDD, NFIN);
        let high = on_current_error(&LAW, VDD, NFIN, modeled / 1.02).unwrap();
        let low = on_current_error(&LAW, VDD, NFIN, modeled / 0.98).unwrap();
        assert!((high - 0.02).abs() < 1e-12);
        assert!((low + 0.02).abs() < 1e-12);
        assert!(on_current_error(&LAW, VDD, NFIN, 0.0).is_err());
        assert!(on_current_error(&LAW, VDD, NFIN, f64::NAN).is_err());
    }
}
