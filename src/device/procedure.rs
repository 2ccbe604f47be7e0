//! Fit procedures of the square law

use super::curves::{Curves, LINEAR_VDS};
use super::fit::{
    fit_lambda_over, fit_square_law_over, pinned_law, window_indices, SquareLaw, EDGE_TOLERANCE,
};
use crate::arc::optimize::nelder_mead;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

/// Gate voltage of the output curve that sets λ in the tangent procedure (V).
const TANGENT_GATE: f64 = 0.5;

/// Width of the central difference on sqrt(Id), so ±5 mV about each sample (V).
pub const DIFFERENCE_WIDTH: f64 = 0.010;

/// Lowest |Vgs| and |Vds| of the relative least squares (V).
const LOWEST_GATE: f64 = 0.25;
const LOWEST_DRAIN: f64 = 0.010;

/// Output curve keys carry four decimals, so a key within half a unit of the last one matches (V).
const GATE_KEY_TOLERANCE: f64 = 5e-5;

/// Start (Vth in V, λ in 1/V) and first simplex steps of the least-squares search.
const SEARCH_START: [f64; 2] = [0.2, 0.5];
const SEARCH_STEP: [f64; 2] = [0.05, 0.2];

/// Nelder-Mead iterations a run, and runs restarted from the last result before the search fails.
const SEARCH_ITERATIONS: usize = 400;
const SEARCH_RUNS: usize = 8;

/// A restart that moves Vth and λ less than this has converged (V, 1/V).
const SETTLED_VTH: f64 = 1e-6;
const SETTLED_LAMBDA: f64 = 1e-5;

/// Candidate procedures that fix K, Vth and λ of one device.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Procedure {
    FirstBuild,
    Tangent,
    RelativeLeastSquares,
}

impl Procedure {
    pub const ALL: [Procedure; 3] = [
        Procedure::FirstBuild,
        Procedure::Tangent,
        Procedure::RelativeLeastSquares,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Procedure::FirstBuild => "first-build",
            Procedure::Tangent => "tangent",
            Procedure::RelativeLeastSquares => "relative-least-squares",
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            Procedure::FirstBuild => {
                "Vth from a line through sqrt(Id) over Vgs from VDD/2 to VDD and λ from the output curve at Vgs = VDD."
            }
            Procedure::Tangent => {
                "Vth from the tangent at the steepest point of sqrt(Id) at |Vds| = VDD and λ from the output curve at Vgs = 0.5 V."
            }
            Procedure::RelativeLeastSquares => {
                "Vth and λ >= 0 minimising the relative current error over |Vgs| from 0.25 V to VDD on every simulated curve."
            }
        }
    }
}

/// Square law of one device at `nfin` fins, with K pinned to the simulated on-current.
pub fn fit(procedure: Procedure, curves: &Curves, vdd: f64, nfin: f64) -> Result<SquareLaw> {
    fit_within(procedure, curves, vdd, nfin, &Windows::standard(vdd))
}

/// Voltage ranges of the window-based fits, edges included (V).
#[derive(Clone, Copy, Debug, PartialEq)]
struct Windows {
    /// Vgs of the sqrt(Id) line of the first build
    line_gate: (f64, f64),
    /// Vds of every λ fit on one output curve
    lambda_drain: (f64, f64),
    /// Vgs of the least-squares samples on the transfer curves
    error_gate: (f64, f64),
    /// Gates of the output curves in the least squares, and Vds of their samples
    error_curves: (f64, f64),
    error_drain: (f64, f64),
}

impl Windows {
    fn standard(vdd: f64) -> Windows {
        Windows {
            line_gate: (0.5 * vdd, vdd),
            lambda_drain: (0.5 * vdd, vdd),
            error_gate: (LOWEST_GATE, vdd),
            error_curves: (LOWEST_GATE, vdd),
            error_drain: (LOWEST_DRAIN, vdd),
        }
    }
}

fn fit_within(
    procedure: Procedure,
    curves: &Curves,
    vdd: f64,
    nfin: f64,
    windows: &Windows,
) -> Result<SquareLaw> {
    let name = procedure.name();
    let law = (|| {
        ensure!(
            vdd.is_finite() && vdd > 0.0,
            "vdd is {vdd}, expected a positive finite value"
        );
        ensure!(
            nfin.is_finite() && nfin > 0.0,
            "fin count is {nfin}, expected a positive finite value"
        );
        check_curves(curves)?;
        let on = on_current(curves, vdd)?;
        let law = match procedure {
            Procedure::FirstBuild => first_build(curves, vdd, nfin, windows)?,
            Procedure::Tangent => tangent(curves, vdd, nfin, on, windows)?,
            Procedure::RelativeLeastSquares => {
                relative_least_squares(curves, vdd, nfin, on, windows)?
            }
        };
        law.validate(name)?;
        Ok(law)
    })();
    law.with_context(|| format!("{name} fit"))
}

fn first_build(curves: &Curves, vdd: f64, nfin: f64, windows: &Windows) -> Result<SquareLaw> {
    let (vds, id) = output_curve(curves, vdd)?;
    let (low, high) = windows.lambda_drain;
    let lambda = fit_lambda_over(&vds, &id, low, high)
        .with_context(|| format!("output curve at Vgs = {vdd} V"))?;

    let (vgs, id): (Vec<f64>, Vec<f64>) = curves.transfer.iter().copied().unzip();
    let (low, high) = windows.line_gate;
    fit_square_law_over(&vgs, &id, vdd, nfin, lambda, low, high)
}

fn tangent(curves: &Curves, vdd: f64, nfin: f64, on: f64, windows: &Windows) -> Result<SquareLaw> {
    let (vgs, id): (Vec<f64>, Vec<f64>) = curves.transfer.iter().copied().unzip();
    let vth = tangent_threshold(&vgs, &id, DIFFERENCE_WIDTH)?;

    // Take λ near half drive, not at Vgs = vdd, because the static figures of the inverter hang on
    // the gain of the law near its switching threshold, where the gate sits between vdd/2 and 0.5 V.
    let (vds, id) = output_curve(curves, TANGENT_GATE)?;
    let (low, high) = windows.lambda_drain;
    let lambda = fit_lambda_over(&vds, &id, low, high)
        .with_context(|| format!("output curve at Vgs = {TANGENT_GATE} V"))?;

    pinned_law(vth, on, vdd, nfin, lambda)
}

/// Vth where the tangent at the steepest point of sqrt(Id) against Vgs meets zero.
fn tangent_threshold(vgs: &[f64], id: &[f64], width: f64) -> Result<f64> {
    if let Some(i) = (0..id.len()).find(|&i| id[i] < 0.0) {
        bail!(
            "transfer curve: current at Vgs = {} V is negative ({} A)",
            vgs[i],
            id[i]
        );
    }
    let root: Vec<f64> = id.iter().map(|current| current.sqrt()).collect();
    let (i, slope) = steepest_point(vgs, &root, width)?;
    let vth = vgs[i] - root[i] / slope;
    ensure!(
        vth.is_finite(),
        "transfer curve: tangent threshold is not finite ({vth})"
    );
    Ok(vth)
}

/// Sample of the largest slope of `root` and that slope, by a central difference over `width`.
///
/// The ends of the difference are read by linear interpolation. Samples closer than width/2 to an
/// end of the curve are not searched, and the lowest Vgs wins a tie.
fn steepest_point(vgs: &[f64], root: &[f64], width: f64) -> Result<(usize, f64)> {
    let half = 0.5 * width;
    let mut steepest: Option<(usize, f64)> = None;
    for i in 0..vgs.len() {
        let (Some(below), Some(above)) = (
            interpolate(vgs, root, vgs[i] - half),
            interpolate(vgs, root, vgs[i] + half),
        ) else {
            continue;
        };
        let slope = (above - below) / width;
        if steepest.is_none_or(|(_, best)| slope > best) {
            steepest = Some((i, slope));
        }
    }
    let (i, slope) = steepest.with_context(|| {
        format!("transfer curve: no sample lies {half} V inside both ends of the curve")
    })?;
    ensure!(
        slope.is_finite() && slope > 0.0,
        "transfer curve: steepest sqrt(Id) slope is {slope} at Vgs = {} V, expected a positive value",
        vgs[i]
    );
    Ok((i, slope))
}

fn relative_least_squares(
    curves: &Curves,
    vdd: f64,
    nfin: f64,
    on: f64,
    windows: &Windows,
) -> Result<SquareLaw> {
    let samples = error_samples(curves, vdd, windows)?;

    // Score a trial, with λ held at 0 from below
    let law_at = |point: &[f64]| pinned_law(point[0], on, vdd, nfin, point[1].max(0.0));
    let cost = |point: &[f64]| match law_at(point) {
        Ok(law) => samples
            .iter()
            .map(|&(vgs, vds, id)| (law.current(vgs, vds, nfin) / id - 1.0).powi(2))
            .sum(),
        Err(_) => f64::INFINITY,
    };

    // Restart the simplex from each result until a full run leaves the point in place
    let mut point = SEARCH_START.to_vec();
    for _ in 0..SEARCH_RUNS {
        let (next, value) = nelder_mead(cost, &point, &SEARCH_STEP, SEARCH_ITERATIONS);
        ensure!(
            value.is_finite(),
            "relative least squares: no finite error found from Vth {} V, lambda {} 1/V",
            point[0],
            point[1]
        );
        let settled = (next[0] - point[0]).abs() <= SETTLED_VTH
            && (next[1].max(0.0) - point[1].max(0.0)).abs() <= SETTLED_LAMBDA;
        point = next;
        if settled {
            return law_at(&point);
        }
    }
    bail!(
        "relative least squares: not converged after {SEARCH_RUNS} runs of {SEARCH_ITERATIONS} iterations (last Vth {} V, lambda {} 1/V)",
        point[0],
        point[1].max(0.0)
    )
}

/// (|Vgs|, |Vds|, |Id|) of every sample in the least-squares windows.
fn error_samples(curves: &Curves, vdd: f64, windows: &Windows) -> Result<Vec<(f64, f64, f64)>> {
    let (gate_low, gate_high) = windows.error_gate;
    let (curves_low, curves_high) = windows.error_curves;
    let (drain_low, drain_high) = windows.error_drain;
    let in_gates =
        |gate: f64| gate >= curves_low - EDGE_TOLERANCE && gate <= curves_high + EDGE_TOLERANCE;
    let mut samples = Vec::new();

    // Take both transfer curves
    ensure!(
        !curves.transfer_linear.is_empty(),
        "transfer curve at |Vds| = {LINEAR_VDS} V is empty"
    );
    for (vds, curve) in [
        (vdd, &curves.transfer),
        (LINEAR_VDS, &curves.transfer_linear),
    ] {
        let (vgs, id): (Vec<f64>, Vec<f64>) = curve.iter().copied().unzip();
        for i in window_indices(&vgs, gate_low, gate_high) {
            samples.push((vgs[i], vds, id[i]));
        }
    }

    // Take every output curve with its gate in the window
    let mut gates = 0;
    for (key, curve) in &curves.output {
        let gate = parse_gate(key)?;
        if !in_gates(gate) {
            continue;
        }
        gates += 1;
        let (vds, id): (Vec<f64>, Vec<f64>) = curve.iter().copied().unzip();
        for i in window_indices(&vds, drain_low, drain_high) {
            samples.push((gate, vds[i], id[i]));
        }
    }
    ensure!(
        gates > 0,
        "no output curve with its gate in {curves_low:.4}..{curves_high:.4} V"
    );

    if let Some(&(vgs, vds, id)) = samples.iter().find(|sample| sample.2 <= 0.0) {
        bail!(
            "current at Vgs = {vgs} V, Vds = {vds} V is {id} A, so its relative error is undefined"
        );
    }
    Ok(samples)
}

/// Simulated current at |Vgs| = |Vds| = vdd, the sample at Vgs = vdd of the transfer curve.
fn on_current(curves: &Curves, vdd: f64) -> Result<f64> {
    let &(_, current) = curves
        .transfer
        .iter()
        .find(|sample| (sample.0 - vdd).abs() <= EDGE_TOLERANCE)
        .with_context(|| {
            format!(
                "transfer curve has no sample at Vgs = vdd = {vdd} V, so the on-current is missing"
            )
        })?;
    ensure!(
        current > 0.0,
        "on-current at Vgs = Vds = {vdd} V is {current} A, expected a positive value"
    );
    Ok(current)
}

/// Output curve at gate voltage `gate`, split into Vds and Id.
fn output_curve(curves: &Curves, gate: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    for (key, curve) in &curves.output {
        if (parse_gate(key)? - gate).abs() <= GATE_KEY_TOLERANCE {
            return Ok(curve.iter().copied().unzip());
        }
    }
    let keys: Vec<&str> = curves.output.keys().map(String::as_str).collect();
    bail!(
        "no output curve at Vgs = {gate} V (curves at {})",
        if keys.is_empty() {
            "no gate".to_string()
        } else {
            keys.join(", ")
        }
    )
}

fn parse_gate(key: &str) -> Result<f64> {
    let gate: f64 = key
        .trim()
        .parse()
        .with_context(|| format!("output curve key {key:?} is not a gate voltage"))?;
    ensure!(
        gate.is_finite(),
        "output curve key {key:?} is not a finite gate voltage"
    );
    Ok(gate)
}

/// Fail on an empty transfer curve, a sample that is not finite or voltages out of order.
fn check_curves(curves: &Curves) -> Result<()> {
    ensure!(!curves.transfer.is_empty(), "transfer curve is empty");
    let mut named: Vec<(String, &Vec<(f64, f64)>)> = vec![
        ("transfer curve".to_string(), &curves.transfer),
        (
            format!("transfer curve at |Vds| = {LINEAR_VDS} V"),
            &curves.transfer_linear,
        ),
    ];
    for (key, curve) in &curves.output {
        named.push((format!("output curve at Vgs = {key} V"), curve));
    }
    for (name, curve) in named {
        for (i, &(voltage, current)) in curve.iter().enumerate() {
            ensure!(
                voltage.is_finite() && current.is_finite(),
                "{name}: sample {i} is not finite (V = {voltage}, I = {current})"
            );
        }
        if let Some(pair) = curve.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
            bail!(
                "{name}: voltage {} V follows {} V, expected a rising sweep",
                pair[1].0,
                pair[0].0
            );
        }
    }
    Ok(())
}

/// Linear interpolation of y at x on a rising x, or None outside the samples.
fn interpolate(xs: &[f64], ys: &[f64], x: f64) -> Option<f64> {
    let upper = xs.partition_point(|&sample| sample < x);
    if upper < xs.len() && (xs[upper] - x).abs() <= EDGE_TOLERANCE {
        return Some(ys[upper]);
    }
    if upper > 0 && (xs[upper - 1] - x).abs() <= EDGE_TOLERANCE {
        return Some(ys[upper - 1]);
    }
    if upper == 0 || upper == xs.len() {
        return None;
    }
    let (x0, x1) = (xs[upper - 1], xs[upper]);
    Some(ys[upper - 1] + (ys[upper] - ys[upper - 1]) * (x - x0) / (x1 - x0))
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;
    const NFIN: f64 = 2.0;
    const GATE_STEP: f64 = 0.001;
    const DRAIN_STEP: f64 = 0.005;
    const GATES: [f64; 11] = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7];

    /// Curves sampled as the device bench does, with `beyond` extra samples past vdd.
    fn curves_of(current: impl Fn(f64, f64) -> f64, beyond: usize) -> Curves {
        let sweep = |step: f64| -> Vec<f64> {
            let count = (VDD / step).round() as usize + beyond;
            (0..=count).map(|i| i as f64 * step).collect()
        };
        let transfer = sweep(GATE_STEP)
            .iter()
            .map(|&v| (v, current(v, VDD)))
            .collect();
        let transfer_linear = sweep(GATE_STEP)
            .iter()
            .map(|&v| (v, current(v, LINEAR_VDS)))
            .collect();
        let output = GATES
            .iter()
            .map(|&gate| {
                let curve = sweep(DRAIN_STEP)
                    .iter()
                    .map(|&v| (v, current(gate, v)))
                    .collect();
                (format!("{gate:.4}"), curve)
            })
            .collect();
        Curves {
            transfer,
            transfer_linear,
            output,
        }
    }

    fn law_curves(law: &SquareLaw) -> Curves {
        curves_of(|vgs, vds| law.current(vgs, vds, NFIN), 0)
    }

    // Smooth device that no square law matches: soft threshold, velocity saturation, modulation
    fn device_current(vgs: f64, vds: f64) -> f64 {
        let thermal = 0.035;
        let overdrive = thermal * ((vgs - 0.22) / thermal).exp().ln_1p();
        let saturation = 0.3 * overdrive + 0.03;
        NFIN * 4e-4 * overdrive.powf(1.5) * (vds / saturation).tanh() * (1.0 + 0.2 * vds)
    }

    fn relative(a: f64, b: f64) -> f64 {
        ((a - b) / b).abs()
    }

    fn failure(procedure: Procedure, curves: &Curves) -> String {
        let message = format!("{:#}", fit(procedure, curves, VDD, NFIN).unwrap_err());
        eprintln!("procedure: {message}");
        assert!(message.contains(procedure.name()), "{message}");
        message
    }

    #[test]
    fn known_law_recovered() {
        // The first build reads λ at Vgs = vdd, where the law is in its linear region below
        // Vds = vdd - Vth, so it recovers Vth but never λ. The tangent reads λ at 0.5 V, exact
        // from Vth = 0.15 V up. The least squares has the law itself as its minimum.
        let positive = SquareLaw {
            k_per_fin: 300e-6,
            vth: 0.2,
            lambda: 0.3,
        };
        let negative = SquareLaw {
            k_per_fin: 120e-6,
            vth: -0.05,
            lambda: 0.5,
        };
        let cases = [
            (positive, Procedure::FirstBuild, false),
            (positive, Procedure::Tangent, true),
            (positive, Procedure::RelativeLeastSquares, true),
            (negative, Procedure::FirstBuild, false),
            (negative, Procedure::Tangent, false),
            (negative, Procedure::RelativeLeastSquares, true),
        ];
        for (truth, procedure, exact) in cases {
            eprintln!(
                "procedure: {} on a law with Vth = {} V, lambda = {} 1/V, exact: {exact}",
                procedure.name(),
                truth.vth,
                truth.lambda
            );
            let curves = law_curves(&truth);
            let law = fit(procedure, &curves, VDD, NFIN).unwrap();
            eprintln!(
                "procedure: K = {:e}, Vth = {}, lambda = {}",
                law.k_per_fin, law.vth, law.lambda
            );
            let on = truth.current(VDD, VDD, NFIN);
            assert!(relative(law.current(VDD, VDD, NFIN), on) < 1e-12);
            if exact {
                assert!(relative(law.k_per_fin, truth.k_per_fin) < 1e-5);
                assert!((law.vth - truth.vth).abs() < 1e-5);
                assert!((law.lambda - truth.lambda).abs() < 1e-5);
            } else {
                assert!((law.lambda - truth.lambda).abs() > 0.01);
            }
            if procedure == Procedure::FirstBuild {
                assert!((law.vth - truth.vth).abs() < 1e-4);
            }
        }
    }

    #[test]
    fn least_squares_keeps_lambda_positive() {
        for lambda in [0.05, -0.05] {
            eprintln!("procedure: least squares on a law with lambda = {lambda} 1/V");
            let truth = SquareLaw {
                k_per_fin: 300e-6,
                vth: 0.2,
                lambda,
            };
            let law = fit(
                Procedure::RelativeLeastSquares,
                &law_curves(&truth),
                VDD,
                NFIN,
            )
            .unwrap();
            eprintln!("procedure: Vth = {}, lambda = {}", law.vth, law.lambda);
            assert!((law.lambda - lambda.max(0.0)).abs() < 1e-5);
            if lambda > 0.0 {
                assert!((law.vth - truth.vth).abs() < 1e-5);
            }
        }
    }

    #[test]
    fn window_edges() {
        let curves = curves_of(device_current, 2);
        let nominal = Windows::standard(VDD);
        let fits = |windows: &Windows| -> Vec<SquareLaw> {
            Procedure::ALL
                .iter()
                .map(|&procedure| fit_within(procedure, &curves, VDD, NFIN, windows).unwrap())
                .collect()
        };
        let base = fits(&nominal);
        for (procedure, law) in Procedure::ALL.iter().zip(&base) {
            eprintln!(
                "procedure: {} gives K = {:e}, Vth = {}, lambda = {}",
                procedure.name(),
                law.k_per_fin,
                law.vth,
                law.lambda
            );
        }

        eprintln!("procedure: window edges at vdd/2, 0.25 V, 10 mV and vdd hold their samples");
        let (vgs, _): (Vec<f64>, Vec<f64>) = curves.transfer.iter().copied().unzip();
        let (vds, _): (Vec<f64>, Vec<f64>) = curves.output["0.5000"].iter().copied().unzip();
        assert_eq!(
            window_indices(&vgs, nominal.line_gate.0, nominal.line_gate.1).len(),
            351
        );
        assert_eq!(
            window_indices(&vds, nominal.lambda_drain.0, nominal.lambda_drain.1).len(),
            71
        );
        assert_eq!(
            error_samples(&curves, VDD, &nominal).unwrap().len(),
            2 * 451 + 10 * 139
        );

        // Check the output curve at 0.25 V by count alone
        // One step on that axis is a whole curve of 139 samples, which is no small change.
        for (shift, count) in [(-GATE_STEP, 10), (GATE_STEP, 9)] {
            let mut windows = nominal;
            windows.error_curves.0 += shift;
            let samples = error_samples(&curves, VDD, &windows).unwrap().len();
            assert_eq!(samples, 2 * 451 + count * 139);
        }

        // Move one end by one sample, out and in
        // The on-current sample anchors the first build's line and has no residual there, so only
        // the line's top edge may move inward without a change.
        type Edge = fn(&mut Windows) -> &mut f64;
        let edges: [(&str, Edge, f64, &[Procedure]); 8] = [
            (
                "line Vgs low",
                |w| &mut w.line_gate.0,
                GATE_STEP,
                &[Procedure::FirstBuild],
            ),
            (
                "line Vgs high",
                |w| &mut w.line_gate.1,
                GATE_STEP,
                &[Procedure::FirstBuild],
            ),
            (
                "lambda Vds low",
                |w| &mut w.lambda_drain.0,
                DRAIN_STEP,
                &[Procedure::FirstBuild, Procedure::Tangent],
            ),
            (
                "lambda Vds high",
                |w| &mut w.lambda_drain.1,
                DRAIN_STEP,
                &[Procedure::FirstBuild, Procedure::Tangent],
            ),
            (
                "error Vgs low",
                |w| &mut w.error_gate.0,
                GATE_STEP,
                &[Procedure::RelativeLeastSquares],
            ),
            (
                "error Vgs high",
                |w| &mut w.error_gate.1,
                GATE_STEP,
                &[Procedure::RelativeLeastSquares],
            ),
            (
                "error Vds low",
                |w| &mut w.error_drain.0,
                DRAIN_STEP,
                &[Procedure::RelativeLeastSquares],
            ),
            (
                "error Vds high",
                |w| &mut w.error_drain.1,
                DRAIN_STEP,
                &[Procedure::RelativeLeastSquares],
            ),
        ];
        for (name, edge, step, users) in edges {
            for shift in [-step, step] {
                eprintln!("procedure: {name} moved by {:+.0} mV", 1e3 * shift);
                let mut windows = nominal;
                *edge(&mut windows) += shift;
                for (law, (procedure, reference)) in
                    fits(&windows).iter().zip(Procedure::ALL.iter().zip(&base))
                {
                    let (k, vth, lambda) = (
                        relative(law.k_per_fin, reference.k_per_fin),
                        (law.vth - reference.vth).abs(),
                        (law.lambda - reference.lambda).abs(),
                    );
                    if !users.contains(procedure) {
                        assert_eq!(law, reference);
                        continue;
                    }
                    eprintln!(
                        "procedure: {} moves K {:.2e} (relative), Vth {:.2e} V, lambda {:.2e} 1/V",
                        procedure.name(),
                        k,
                        vth,
                        lambda
                    );
                    let anchored = name == "line Vgs high" && shift < 0.0;
                    if anchored {
                        assert_eq!(law, reference);
                    } else {
                        assert!(
                            k + vth + lambda > 1e-9,
                            "{name} moved no sample of {}",
                            procedure.name()
                        );
                        assert!(k < 0.01 && vth < 1e-3 && lambda < 0.01);
                    }
                }
            }
        }
    }

    #[test]
    fn missing_or_garbled_curves_fail() {
        let good = curves_of(device_current, 0);

        eprintln!("procedure: transfer curve stopping 1 mV short of vdd");
        let mut curves = good.clone();
        curves.transfer.pop();
        for procedure in Procedure::ALL {
            assert!(failure(procedure, &curves).contains("on-current is missing"));
        }

        eprintln!("procedure: NaN current in the transfer curve");
        let mut curves = good.clone();
        curves.transfer[400].1 = f64::NAN;
        for procedure in Procedure::ALL {
            assert!(failure(procedure, &curves).contains("sample 400 is not finite"));
        }

        eprintln!("procedure: empty transfer curve");
        let curves = Curves {
            transfer: Vec::new(),
            ..good.clone()
        };
        for procedure in Procedure::ALL {
            assert!(failure(procedure, &curves).contains("transfer curve is empty"));
        }

        eprintln!("procedure: output curve at 0.5 V missing");
        let mut curves = good.clone();
        curves.output.remove("0.5000");
        assert!(failure(Procedure::Tangent, &curves).contains("no output curve at Vgs = 0.5 V"));
        assert!(fit(Procedure::FirstBuild, &curves, VDD, NFIN).is_ok());

        eprintln!("procedure: output curve at vdd missing");
        let mut curves = good.clone();
        curves.output.remove("0.7000");
        assert!(failure(Procedure::FirstBuild, &curves).contains("no output curve at Vgs = 0.7 V"));
        assert!(fit(Procedure::Tangent, &curves, VDD, NFIN).is_ok());

        eprintln!("procedure: least squares without a linear transfer curve or output curves");
        let curves = Curves {
            transfer_linear: Vec::new(),
            ..good.clone()
        };
        assert!(failure(Procedure::RelativeLeastSquares, &curves).contains("is empty"));
        let mut curves = good.clone();
        curves.output.retain(|key, _| key == "0.2000");
        assert!(failure(Procedure::RelativeLeastSquares, &curves)
            .contains("no output curve with its gate"));

        eprintln!("procedure: zero current in the least-squares window, garbled gate key, repeated sample");
        let mut curves = good.clone();
        curves.output.get_mut("0.2500").unwrap()[2].1 = 0.0;
        assert!(failure(Procedure::RelativeLeastSquares, &curves)
            .contains("relative error is undefined"));
        let mut curves = good.clone();
        let moved = curves.output.remove("0.5000").unwrap();
        curves.output.insert("half".into(), moved);
        assert!(failure(Procedure::Tangent, &curves).contains("not a gate voltage"));
        let mut curves = good.clone();
        curves.transfer[301].0 = curves.transfer[300].0;
        assert!(failure(Procedure::FirstBuild, &curves).contains("expected a rising sweep"));
    }

    #[test]
    fn steepest_of_two_slope_peaks() {
        for (first, second) in [(1.0, 2.0), (2.0, 1.0)] {
            eprintln!("procedure: slope peaks {first} at 0.2 V and {second} at 0.5 V");
            let vgs: Vec<f64> = (0..=700).map(|i| i as f64 * GATE_STEP).collect();
            let slope = |v: f64| {
                0.1 + first * (-((v - 0.2) / 0.03).powi(2)).exp()
                    + second * (-((v - 0.5) / 0.03).powi(2)).exp()
            };
            let mut root = vec![0.0];
            for pair in vgs.windows(2) {
                let last = root[root.len() - 1];
                root.push(last + 0.5 * (slope(pair[0]) + slope(pair[1])) * (pair[1] - pair[0]));
            }
            let (i, found) = steepest_point(&vgs, &root, DIFFERENCE_WIDTH).unwrap();
            let expected = if first > second { 0.2 } else { 0.5 };
            eprintln!("procedure: steepest at {} V, slope {found}", vgs[i]);
            assert!((vgs[i] - expected).abs() < 1.5e-3);
        }
    }

    #[test]
    fn difference_width() {
        eprintln!(
            "procedure: slope of a cubic over a {} mV central difference",
            1e3 * DIFFERENCE_WIDTH
        );
        let cubic = 0.3;
        let vgs: Vec<f64> = (0..=700).map(|i| i as f64 * GATE_STEP).collect();
        let root: Vec<f64> = vgs.iter().map(|v| cubic * v.powi(3)).collect();
        let (i, slope) = steepest_point(&vgs, &root, DIFFERENCE_WIDTH).unwrap();

        // Search stops half a width short of the end, where the difference still fits on the curve
        assert!((vgs[i] - (VDD - 0.5 * DIFFERENCE_WIDTH)).abs() < 1e-9);
        let expected = 3.0 * cubic * vgs[i].powi(2) + cubic * DIFFERENCE_WIDTH.powi(2) / 4.0;
        eprintln!(
            "procedure: slope {slope} at {} V, expected {expected}",
            vgs[i]
        );
        assert!(relative(slope, expected) < 1e-9);

        eprintln!("procedure: a curve shorter than the width has no steepest point");
        assert!(steepest_point(&vgs[..10], &root[..10], DIFFERENCE_WIDTH).is_err());
        assert!(steepest_point(&vgs[..11], &root[..11], DIFFERENCE_WIDTH).is_ok());
    }

    #[test]
    fn names_are_distinct() {
        eprintln!("procedure: every candidate has its own name and sentence");
        for (i, a) in Procedure::ALL.iter().enumerate() {
            for b in &Procedure::ALL[i + 1..] {
                assert_ne!(a.name(), b.name());
                assert_ne!(a.describe(), b.describe());
            }
        }
        assert_eq!(
            Procedure::RelativeLeastSquares.name(),
            "relative-least-squares"
        );
    }
}
