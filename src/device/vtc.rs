//! DC transfer benches of cell stages

use crate::cells::{Arc, Instance};
use crate::kit::conditions::Conditions;
use crate::netlist;
use crate::spice::deck::{number, read_template, render, simulation_values};
use crate::spice::runner::{Job, PointResults, Simulator};
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Input step of the coarse sweep, in volts; the figures come from the sweep at half this step.
pub const STEP_V: f64 = 0.5e-3;

/// V_IL and V_IH may move by less than this between the two sweeps, in volts.
pub const SHIFT_LIMIT_V: f64 = 0.1e-3;

/// Times the step may be halved again on a stage whose slope -1 points have not settled.
pub const STEP_HALVINGS: usize = 2;

/// Three inner samples for the central differences, the fewest that can hold both slope -1 points.
pub const MIN_SAMPLES: usize = 5;

/// Largest distance of the first and last input from 0 and VDD, in volts (echo prints six digits).
pub const SPAN_TOLERANCE_V: f64 = 1e-6;

/// Vout may rise by this much between samples, in volts. ngspice settles a DC point to within its
/// node voltage tolerance (1 µV), and INVx1 R rises by 0.06 nV near the top rail at 0.25 mV steps.
pub const RISE_TOLERANCE_V: f64 = 1e-6;

/// The deck prints the output floored to a whole microvolt plus the rest, in volts.
const WHOLE_V: f64 = 1e-6;
const REST_MARGIN_V: f64 = 1e-9;

/// Sampled static transfer curve of one stage, in volts, with the input rising.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct TransferCurve {
    pub vin: Vec<f64>,
    pub vout: Vec<f64>,
}

/// Static figures of a transfer curve, in volts (gain is |dVout/dVin| at V_M).
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StaticFigures {
    pub vm: f64,
    pub vil: f64,
    pub vih: f64,
    pub vol: f64,
    pub voh: f64,
    pub nm_l: f64,
    pub nm_h: f64,
    pub gain: f64,
}

/// Figures of the sweep at half the step, and how far V_IL and V_IH moved from the sweep at the step.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct TransferFigures {
    pub figures: StaticFigures,
    pub step: f64,
    pub shift_vil: f64,
    pub shift_vih: f64,
}

impl TransferFigures {
    pub fn new(coarse: &StaticFigures, fine: &StaticFigures, step: f64) -> TransferFigures {
        TransferFigures {
            figures: *fine,
            step,
            shift_vil: fine.vil - coarse.vil,
            shift_vih: fine.vih - coarse.vih,
        }
    }

    /// The larger move of V_IL and V_IH under halving, in volts (NaN when either is NaN).
    pub fn shift(&self) -> f64 {
        let (vil, vih) = (self.shift_vil.abs(), self.shift_vih.abs());
        if vil.is_nan() || vih.is_nan() {
            return f64::NAN;
        }
        vil.max(vih)
    }

    pub fn check_step(&self, what: &str) -> Result<()> {
        let shift = self.shift();
        ensure!(
            shift < SHIFT_LIMIT_V,
            "{what}: V_IL moved {:.4} mV and V_IH {:.4} mV when the step was halved from {:.4} mV, \
             the limit being {:.4} mV",
            self.shift_vil * 1e3,
            self.shift_vih * 1e3,
            self.step * 1e3,
            SHIFT_LIMIT_V * 1e3
        );
        Ok(())
    }
}

/// The stage a transfer bench sweeps: a cell, its swept pin and side state, and the node it reads.
pub struct Stage<'a> {
    pub cell: &'a str,
    pub netlist_path: &'a Path,
    pub cell_text: &'a str,
    pub pin: &'a str,
    pub side: &'a BTreeMap<String, bool>,
    pub output: &'a str,
    /// Inner net of the cell's subcircuit that ends the stage; the output pin when absent.
    pub probe: Option<&'a str>,
}

impl<'a> Stage<'a> {
    /// The stage of one arc of a prepared cell, read at `probe` or at the output pin.
    pub fn of_arc(cell: &'a str, netlist_path: &'a Path, cell_text: &'a str, instance: &'a Instance, arc: &'a Arc, probe: Option<&'a str>) -> Stage<'a> {
        Stage { cell, netlist_path, cell_text, pin: &arc.pin, side: &arc.side, output: &instance.cell.output, probe }
    }

    pub fn describe(&self) -> String {
        let mut text = format!("{} pin {}", self.cell, self.pin);
        for (name, level) in self.side {
            text.push_str(&format!(" {name}={}", u8::from(*level)));
        }
        if let Some(net) = self.probe {
            text.push_str(&format!(" at {net}"));
        }
        text
    }
}

/// Samples of one sweep from 0 to vdd, or a failure when the step does not divide vdd.
pub fn sample_count(vdd: f64, step: f64) -> Result<usize> {
    ensure!(
        vdd.is_finite() && vdd > 0.0 && step.is_finite() && step > 0.0,
        "transfer sweep: VDD {vdd} V and step {step} V must be positive"
    );
    let intervals = vdd / step;
    ensure!(
        (intervals - intervals.round()).abs() < 1e-6,
        "transfer sweep: step {step} V does not divide VDD {vdd} V"
    );
    Ok(intervals.round() as usize + 1)
}

/// The transfer job of one stage: sweeps at `step` and at `step / 2` in one session.
pub fn transfer_job(
    template: &str,
    simulator: &Simulator,
    conditions: &Conditions,
    stage: &Stage,
    step: f64,
) -> Result<Job> {
    let deck = render_deck(template, &simulator.model_path(), conditions.vdd, conditions.temp, stage, step)?;
    let points = sample_count(conditions.vdd, step)? + sample_count(conditions.vdd, step / 2.0)?;
    let mut name = format!("transfer_{}_{}_{}", conditions.corner.name, stage.cell, stage.pin);
    for (pin, level) in stage.side {
        name.push_str(&format!("_{pin}{}", u8::from(*level)));
    }
    if let Some(net) = stage.probe {
        name.push_str(&format!("_at_{net}"));
    }
    Ok(Job {
        name,
        deck,
        cell_text: stage.cell_text.to_string(),
        points,
    })
}

fn render_deck(template: &str, model: &Path, vdd: f64, temp: f64, stage: &Stage, step: f64) -> Result<String> {
    let what = stage.describe();

    // map ports to bench nets
    let ports = netlist::ports(stage.cell_text, stage.cell)?;
    for (name, role) in [(stage.pin, "swept pin"), (stage.output, "output")] {
        ensure!(ports.iter().any(|p| p == name), "{what}: {role} {name} is not a port of {}", stage.cell);
    }
    ensure!(stage.pin != stage.output, "{what}: the swept pin is the output");
    for name in stage.side.keys() {
        let other_input = ![stage.pin, stage.output, "VDD", "VSS"].contains(&name.as_str());
        ensure!(
            other_input && ports.contains(name),
            "{what}: side pin {name} is not another input of {}",
            stage.cell
        );
    }
    let (nets, sides) = netlist::bench_nets(&ports, stage.pin, stage.output, stage.side, vdd)
        .with_context(|| format!("{what}: {}", stage.cell))?;

    // probe on the output pin or on an inner net of X1
    let probe = match stage.probe {
        None => "v(out)".to_string(),
        Some(net) => {
            ensure!(
                !net.is_empty() && net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
                "{what}: probe net '{net}' must be a plain net name of the subcircuit"
            );
            format!("v(x1.{net})")
        }
    };

    let mut values = simulation_values(&model, temp, vdd);
    values.insert("NETLIST", stage.netlist_path.display().to_string());
    values.insert("STEP", number(step));
    values.insert("HALF_STEP", number(step / 2.0));
    values.insert("SIDES", sides);
    values.insert("PORTS", nets.join(" "));
    values.insert("CELL", stage.cell.to_string());
    values.insert("PROBE", probe);
    render(template, &values)
}

/// Split a transfer job's RES records into the sweep at the step and the sweep at half the step.
pub fn read_curves(results: PointResults) -> Result<(TransferCurve, TransferCurve)> {
    let mut curves = [TransferCurve::default(), TransferCurve::default()];
    for (index, result) in results.into_iter().enumerate() {
        let values = result.map_err(|reason| anyhow!("transfer sample {index} failed: {reason}"))?;
        let get = |key: &str| {
            values
                .get(key)
                .copied()
                .with_context(|| format!("transfer sample {index}: RES has no {key}"))
        };
        let sweep = get("sweep")?;
        let curve = if sweep == 0.0 {
            &mut curves[0]
        } else if sweep == 1.0 {
            &mut curves[1]
        } else {
            bail!("transfer sample {index}: sweep {sweep} is neither 0 nor 1");
        };
        let rest = get("rest")?;
        ensure!(
            (-REST_MARGIN_V..=WHOLE_V + REST_MARGIN_V).contains(&rest),
            "transfer sample {index}: rest {rest} V lies outside one microvolt"
        );
        curve.vin.push(get("vin")?);
        curve.vout.push(get("vout")? + rest);
    }
    let [coarse, fine] = curves;
    ensure!(!coarse.vin.is_empty(), "transfer job printed no sample of the sweep at the step");
    ensure!(!fine.vin.is_empty(), "transfer job printed no sample of the sweep at half the step");
    Ok((coarse, fine))
}

/// Static figures of a sampled curve; `what` names the cell and pin in every failure.
pub fn figures(curve: &TransferCurve, vdd: f64, what: &str) -> Result<StaticFigures> {
    check_curve(curve, vdd, what)?;
    let (vin, vout) = (&curve.vin, &curve.vout);
    let last = vin.len() - 1;

    // switching threshold
    let difference: Vec<f64> = vin.iter().zip(vout).map(|(x, y)| y - x).collect();
    let vm = match crossings(vin, &difference, 0.0)[..] {
        [vm] => vm,
        [] => bail!(
            "{what}: the transfer curve never crosses Vout = Vin (Vout - Vin runs from {:.6} V to {:.6} V)",
            difference[0],
            difference[last]
        ),
        ref many => bail!("{what}: the transfer curve crosses Vout = Vin {} times", many.len()),
    };

    // slope by central differences at the inner samples
    let inner = &vin[1..last];
    let slope: Vec<f64> = (1..last)
        .map(|i| (vout[i + 1] - vout[i - 1]) / (vin[i + 1] - vin[i - 1]))
        .collect();
    let unity = crossings(inner, &slope, -1.0);
    let (Some(&vil), Some(&vih)) = (unity.first(), unity.last()) else {
        let steepest = slope.iter().copied().fold(f64::INFINITY, f64::min);
        bail!("{what}: the transfer curve never reaches slope -1 (steepest slope {steepest:.4})");
    };
    ensure!(
        vil < vm && vm < vih,
        "{what}: the slope -1 points {vil:.6} V and {vih:.6} V do not lie either side of V_M {vm:.6} V"
    );
    let gain = interpolate(inner, &slope, vm)
        .with_context(|| format!("{what}: no slope at V_M {vm:.6} V"))?
        .abs();

    // output levels at the rails
    let voh = vout[0];
    let vol = vout[last];
    Ok(StaticFigures {
        vm,
        vil,
        vih,
        vol,
        voh,
        nm_l: vil - vol,
        nm_h: voh - vih,
        gain,
    })
}

fn check_curve(curve: &TransferCurve, vdd: f64, what: &str) -> Result<()> {
    let (vin, vout) = (&curve.vin, &curve.vout);
    ensure!(vdd.is_finite() && vdd > 0.0, "{what}: VDD {vdd} V is not positive");
    ensure!(
        vin.len() == vout.len(),
        "{what}: {} inputs against {} outputs",
        vin.len(),
        vout.len()
    );
    ensure!(
        vin.len() >= MIN_SAMPLES,
        "{what}: {} samples on the transfer curve, at least {MIN_SAMPLES} needed",
        vin.len()
    );
    for (i, (x, y)) in vin.iter().zip(vout).enumerate() {
        ensure!(x.is_finite() && y.is_finite(), "{what}: sample {i} is not finite (Vin {x}, Vout {y})");
    }
    for i in 1..vin.len() {
        ensure!(
            vin[i] > vin[i - 1],
            "{what}: Vin does not rise at sample {i} ({} V after {} V)",
            vin[i],
            vin[i - 1]
        );
        ensure!(
            vout[i] <= vout[i - 1] + RISE_TOLERANCE_V,
            "{what}: Vout rises from {} V to {} V at Vin {} V, so the curve is not that of an inverting stage",
            vout[i - 1],
            vout[i],
            vin[i]
        );
    }
    let (first, last) = (vin[0], vin[vin.len() - 1]);
    ensure!(
        first.abs() <= SPAN_TOLERANCE_V && (last - vdd).abs() <= SPAN_TOLERANCE_V,
        "{what}: the sweep runs from {first} V to {last} V, not from 0 to VDD {vdd} V"
    );
    Ok(())
}

/// Inputs where `y` passes `level`, interpolated linearly; a sample that sits on it counts once.
fn crossings(x: &[f64], y: &[f64], level: f64) -> Vec<f64> {
    let mut found = Vec::new();
    for i in 0..x.len() {
        let here = y[i] - level;
        if here == 0.0 {
            found.push(x[i]);
            continue;
        }
        if let Some(next) = y.get(i + 1).map(|v| v - level) {
            if here * next < 0.0 {
                found.push(x[i] + here / (here - next) * (x[i + 1] - x[i]));
            }
        }
    }
    found
}

fn interpolate(x: &[f64], y: &[f64], at: f64) -> Option<f64> {
    let i = x.windows(2).position(|w| w[0] <= at && at <= w[1])?;
    let share = (at - x[i]) / (x[i + 1] - x[i]);
    Some(y[i] + share * (y[i + 1] - y[i]))
}

/// Sweep the first stage of an arc at `STEP_V` and at half of it, and return the figures of the
/// finer sweep. Where V_IL or V_IH moves by `SHIFT_LIMIT_V` or more under the halving, the pair of
/// sweeps is run again at half the step, at most `STEP_HALVINGS` times, and then the bench fails.
pub fn measure(
    root: &Path,
    build: &Path,
    simulator: &Simulator,
    conditions: &Conditions,
    instance: &Instance,
    arc: &Arc,
    probe: Option<&str>,
) -> Result<TransferFigures> {
    let template = read_template(root, "transfer.sp")?;
    let cell = instance.full_name();
    let (netlist_path, cell_text) = netlist::prepare(&simulator.kit.netlist(instance.flavour), &cell, build)?;
    let stage = Stage::of_arc(&cell, &netlist_path, &cell_text, instance, arc, probe);
    let what = stage.describe();
    let mut step = STEP_V;
    let mut halvings = 0;
    loop {
        let job = transfer_job(&template, simulator, conditions, &stage, step)?;
        let results = simulator.run(&job).with_context(|| format!("transfer bench of {what}"))?;
        let (coarse, fine) = read_curves(results).with_context(|| format!("transfer bench of {what}"))?;
        let coarse = figures(&coarse, conditions.vdd, &format!("{what}, step {} mV", step * 1e3))?;
        let fine = figures(&fine, conditions.vdd, &format!("{what}, step {} mV", step * 0.5e3))?;
        let measured = TransferFigures::new(&coarse, &fine, step);
        match measured.check_step(&what) {
            Ok(()) => return Ok(measured),
            Err(error) if halvings >= STEP_HALVINGS => return Err(error),
            Err(_) => {
                halvings += 1;
                step *= 0.5;
            }
        }
    }
}

/// Switching threshold and gain of the second stage of a two-stage arc, in volts and V/V.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct SecondStage {
    pub vm: f64,
    pub gain: f64,
}

/// V_M of the second stage from two curves over the same input sweep: the inner node and the
/// output. The second stage inverts, so its V_M is the inner level where the output equals it, and
/// its gain is the output's slope over the inner node's slope there.
pub fn second_stage(inner: &TransferCurve, output: &TransferCurve, what: &str) -> Result<SecondStage> {
    ensure!(
        inner.vin.len() == output.vin.len() && inner.vin.len() >= MIN_SAMPLES,
        "{what}: the inner and output curves hold {} and {} samples",
        inner.vin.len(),
        output.vin.len()
    );
    ensure!(
        inner.vin.iter().zip(&output.vin).all(|(a, b)| (a - b).abs() <= SPAN_TOLERANCE_V),
        "{what}: the inner and output curves were swept over different inputs"
    );

    // find the one crossing of output and inner node
    let difference: Vec<f64> = output.vout.iter().zip(&inner.vout).map(|(out, inner)| out - inner).collect();
    let found = crossings(&inner.vin, &difference, 0.0);
    ensure!(found.len() == 1, "{what}: the output meets the inner node {} times, expected once", found.len());
    let at = found[0];
    let vm = interpolate(&inner.vin, &inner.vout, at).with_context(|| format!("{what}: no inner level at {at} V"))?;

    // slopes by central differences around the crossing
    let index = inner.vin.iter().position(|v| *v >= at).unwrap_or(inner.vin.len() - 1).clamp(1, inner.vin.len() - 2);
    let slope = |curve: &TransferCurve| (curve.vout[index + 1] - curve.vout[index - 1]) / (curve.vin[index + 1] - curve.vin[index - 1]);
    let (inner_slope, output_slope) = (slope(inner), slope(output));
    ensure!(
        inner_slope.is_finite() && inner_slope != 0.0 && output_slope * inner_slope < 0.0,
        "{what}: the second stage does not invert at its crossing (slopes {inner_slope:.4} and {output_slope:.4} V/V)"
    );
    Ok(SecondStage { vm, gain: (output_slope / inner_slope).abs() })
}

/// Second-stage V_M and gain of a two-stage arc from the transfer benches of the inner node and
/// of the output. The caller passes twice the coarse step of the inner node's figures, so the
/// finer sweep of each bench, which is the one read, runs at that coarse step.
pub fn measure_second_stage(
    root: &Path,
    build: &Path,
    simulator: &Simulator,
    conditions: &Conditions,
    instance: &Instance,
    arc: &Arc,
    probe: &str,
    step: f64,
) -> Result<SecondStage> {
    let template = read_template(root, "transfer.sp")?;
    let cell = instance.full_name();
    let (netlist_path, cell_text) = netlist::prepare(&simulator.kit.netlist(instance.flavour), &cell, build)?;
    let mut curves = Vec::new();
    for node in [Some(probe), None] {
        let stage = Stage::of_arc(&cell, &netlist_path, &cell_text, instance, arc, node);
        let job = transfer_job(&template, simulator, conditions, &stage, step)?;
        let results = simulator.run(&job).with_context(|| format!("transfer bench of {}", stage.describe()))?;
        curves.push(read_curves(results)?.1);
    }
    let what = format!("{cell} pin {} second stage", arc.pin);
    for curve in &curves {
        check_curve_span(curve, conditions.vdd, &what)?;
    }
    second_stage(&curves[0], &curves[1], &what)
}

fn check_curve_span(curve: &TransferCurve, vdd: f64, what: &str) -> Result<()> {
    let (first, last) = (curve.vin.first().copied().unwrap_or(f64::NAN), curve.vin.last().copied().unwrap_or(f64::NAN));
    ensure!(
        first.abs() <= SPAN_TOLERANCE_V && (last - vdd).abs() <= SPAN_TOLERANCE_V,
        "{what}: the sweep runs from {first} to {last} V, not from 0 to {vdd} V"
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::parse::parse_output;

    const WHAT: &str = "INVx1_ASAP7_75t_R pin A";

    /// Quadratic from VOH down to a straight part of slope -gain, quadratic again to VOL with zero
    /// slope at both rails. Central differences are exact on it, so the slope -1 points, V_M and the
    /// gain follow from the pieces: with gain 1.6 they are 0.25, 0.703125, 1.27 / 2.6 and 1.6 V/V.
    fn piecewise(gain: f64, step: f64) -> TransferCurve {
        let (vdd, voh, near, far) = (1.0, 0.95, 0.4, 0.525);
        let first = gain / (2.0 * near);
        let third = gain / (2.0 * (vdd - far));
        let at_near = voh - first * near * near;
        let at_far = at_near - gain * (far - near);
        let count = (vdd / step).round() as usize;
        let vin: Vec<f64> = (0..=count).map(|k| k as f64 * step).collect();
        let vout = vin
            .iter()
            .map(|&x| {
                if x <= near {
                    voh - first * x * x
                } else if x <= far {
                    at_near - gain * (x - near)
                } else {
                    at_far - gain * (x - far) + third * (x - far) * (x - far)
                }
            })
            .collect();
        TransferCurve { vin, vout }
    }

    #[test]
    fn second_stage_from_two_curves() {
        eprintln!("transfer: the second stage's V_M where the output meets the inner node, and its gain");
        let vin: Vec<f64> = (0..=70).map(|k| k as f64 * 0.01).collect();
        let inner = TransferCurve { vin: vin.clone(), vout: vin.iter().map(|x| 0.7 - x).collect() };
        let output = TransferCurve { vin: vin.clone(), vout: vin.iter().map(|x| (2.0 * x - 0.2).clamp(0.0, 0.7)).collect() };
        let found = second_stage(&inner, &output, WHAT).unwrap();
        assert!((found.vm - 0.4).abs() < 1e-9 && (found.gain - 2.0).abs() < 1e-9, "{found:?}");

        eprintln!("transfer: curves that never meet, or of unequal length, fail");
        let apart = TransferCurve { vin: vin.clone(), vout: vec![0.0; vin.len()] };
        let high = TransferCurve { vin: vin.clone(), vout: vec![0.7; vin.len()] };
        assert!(second_stage(&high, &apart, WHAT).is_err());
        let short = TransferCurve { vin: vin[..10].to_vec(), vout: output.vout[..10].to_vec() };
        assert!(second_stage(&inner, &short, WHAT).is_err());
    }

    /// Curve 0.5 - 0.45 tanh(k (Vin - 0.5)) on 0..1 V, whose steepest slope is -gain at 0.5 V.
    fn smooth(gain: f64, count: usize) -> TransferCurve {
        let vin: Vec<f64> = (0..count).map(|k| k as f64 / (count - 1) as f64).collect();
        let vout = vin.iter().map(|x| 0.5 - 0.45 * (gain / 0.45 * (x - 0.5)).tanh()).collect();
        TransferCurve { vin, vout }
    }

    fn near(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9
    }

    fn job_output(text: &str, points: usize) -> PointResults {
        parse_output(text, points)
            .unwrap()
            .segments
            .iter()
            .map(|segment| segment.numbers().map_err(|e| e.to_string()))
            .collect()
    }

    #[test]
    fn slope_points_of_piecewise_curve() {
        eprintln!("vtc: V_IL, V_IH, V_M and gain of a piecewise curve against its worked values");
        let figures = figures(&piecewise(1.6, 0.01), 1.0, WHAT).unwrap();
        assert!(near(figures.vil, 0.25), "{figures:?}");
        assert!(near(figures.vih, 0.703125), "{figures:?}");
        assert!(near(figures.vm, 1.27 / 2.6), "{figures:?}");
        assert!(near(figures.gain, 1.6), "{figures:?}");
        assert!(near(figures.nm_l, 0.25 - 0.05), "{figures:?}");
        assert!(near(figures.nm_h, 0.95 - 0.703125), "{figures:?}");
    }

    #[test]
    fn output_levels_at_the_rails() {
        eprintln!("vtc: V_OL and V_OH read at Vin = VDD and Vin = 0 on a curve that misses both rails");
        let curve = piecewise(1.6, 0.01);
        let figures = figures(&curve, 1.0, WHAT).unwrap();
        assert!(near(figures.voh, 0.95) && near(figures.vol, 0.05), "{figures:?}");

        // the output at the slope -1 points is a different reading, and must not be taken
        let at_vih = interpolate(&curve.vin, &curve.vout, figures.vih).unwrap();
        assert!((at_vih - figures.vol).abs() > 0.05, "{at_vih} against {figures:?}");
    }

    #[test]
    fn switching_threshold_is_the_one_crossing() {
        eprintln!("vtc: V_M of a curve whose slope -1 points lie unequally about it");
        let found = figures(&piecewise(1.6, 0.01), 1.0, WHAT).unwrap();
        let midpoint = (found.vil + found.vih) / 2.0;
        assert!(((found.vm - found.vil) - (found.vih - found.vm)).abs() > 0.02, "{found:?}");
        assert!(near(found.vm, 1.27 / 2.6), "{found:?}");
        assert!(!near(found.vm, midpoint) && !near(found.vm, 0.5), "{found:?}");

        // steps finer than the rise tolerance let a curve wander across the diagonal
        let vin = vec![0.0, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6];
        let vout = vec![0.2e-6, 0.3e-6, 1.2e-6, 1.3e-6, 2.2e-6];
        let error = figures(&TransferCurve { vin, vout }, 2.0e-6, WHAT).unwrap_err().to_string();
        assert!(error.contains("crosses Vout = Vin 4 times"), "{error}");
    }

    #[test]
    fn slope_points_on_one_side_fail() {
        eprintln!("vtc: a curve whose slope -1 points both lie below V_M fails");
        let error = figures(&piecewise(1.01, 0.01), 1.0, WHAT).unwrap_err().to_string();
        assert!(error.contains("do not lie either side of V_M") && error.contains(WHAT), "{error}");
    }

    #[test]
    fn shallow_curve_fails() {
        eprintln!("vtc: a stage whose steepest slope is -0.99 fails, -1.01 passes");
        let error = figures(&smooth(0.99, 1001), 1.0, WHAT).unwrap_err().to_string();
        assert!(error.contains("never reaches slope -1") && error.contains(WHAT), "{error}");
        let figures = figures(&smooth(1.01, 1001), 1.0, WHAT).unwrap();
        assert!(figures.vil < 0.5 && figures.vih > 0.5 && (figures.gain - 1.01).abs() < 1e-4, "{figures:?}");
    }

    #[test]
    fn curve_off_the_diagonal_fails() {
        eprintln!("vtc: a curve that stays below Vout = Vin fails with the cell and pin named");
        let vin: Vec<f64> = (0..=100).map(|k| k as f64 * 0.01).collect();
        let vout = vin.iter().map(|x| -0.1 - 2.0 * x).collect();
        let error = figures(&TransferCurve { vin, vout }, 1.0, WHAT).unwrap_err().to_string();
        assert!(error.contains("never crosses Vout = Vin") && error.contains(WHAT), "{error}");
    }

    #[test]
    fn bad_samples_fail() {
        eprintln!("vtc: NaN, too few samples, Vin out of order, Vout rising past its tolerance, short span");
        let good = piecewise(1.6, 0.01);
        let fails = |curve: &TransferCurve, words: &str| {
            let error = figures(curve, 1.0, WHAT).unwrap_err().to_string();
            assert!(error.contains(words) && error.contains(WHAT), "{error}");
        };

        let mut curve = good.clone();
        curve.vout[40] = f64::NAN;
        fails(&curve, "not finite");

        fails(&smooth(1.6, MIN_SAMPLES - 1), "samples");
        figures(&smooth(1.6, MIN_SAMPLES), 1.0, WHAT).unwrap();

        let mut curve = good.clone();
        curve.vin.swap(10, 11);
        fails(&curve, "Vin does not rise");

        let mut curve = good.clone();
        curve.vout[3] = curve.vout[2] + 1.01 * RISE_TOLERANCE_V;
        fails(&curve, "Vout rises");
        curve.vout[3] = curve.vout[2] + 0.99 * RISE_TOLERANCE_V;
        figures(&curve, 1.0, WHAT).unwrap();

        let mut curve = good.clone();
        curve.vin[0] = 2.0 * SPAN_TOLERANCE_V;
        fails(&curve, "not from 0 to VDD");
        let mut curve = good.clone();
        *curve.vin.last_mut().unwrap() -= 2.0 * SPAN_TOLERANCE_V;
        fails(&curve, "not from 0 to VDD");
        let mut curve = good;
        curve.vin[0] = 0.5 * SPAN_TOLERANCE_V;
        figures(&curve, 1.0, WHAT).unwrap();
    }

    #[test]
    fn job_output_reads_two_sweeps() {
        eprintln!("vtc: RES lines of both sweeps, the output rebuilt from whole microvolts and rest");
        let text = "RES_START\n\
            RES sweep=0 vin=0 vout=0.699999 rest=8.64006E-07\n\
            RES sweep=0 vin=0.7 vout=0 rest=1.08E-07\n\
            RES sweep=1 vin=0 vout=0.699999 rest=8.64006E-07\n\
            RES sweep=1 vin=0.35 vout=0.253122 rest=2.15704E-07\n\
            RES sweep=1 vin=0.7 vout=0 rest=1.08016E-07\n";
        let (coarse, fine) = read_curves(job_output(text, 5)).unwrap();
        assert_eq!(coarse.vin, vec![0.0, 0.7]);
        assert_eq!(fine.vin.len(), 3);
        assert!((fine.vout[1] - 0.253_122_215_704).abs() < 1e-15, "{fine:?}");
    }

    #[test]
    fn missing_or_garbled_output_fails() {
        eprintln!("vtc: a RES line without rest, a garbled vout, a third sweep, a failed point, one sweep only");
        let reads = |text: &str, points: usize| read_curves(job_output(text, points)).unwrap_err().to_string();

        let error = reads("RES_START\nRES sweep=0 vin=0 vout=0.7\nRES sweep=1 vin=0 vout=0.7 rest=0\n", 2);
        assert!(error.contains("RES has no rest"), "{error}");

        let error = reads("RES_START\nRES sweep=0 vin=0 vout=0.7x rest=0\nRES sweep=1 vin=0 vout=0.7 rest=0\n", 2);
        assert!(error.contains("vout") && error.contains("0.7x"), "{error}");

        let error = reads("RES_START\nRES sweep=2 vin=0 vout=0.7 rest=0\n", 1);
        assert!(error.contains("neither 0 nor 1"), "{error}");

        let error = reads("RES_START\nRES sweep=0 vin=0 vout=0.7 rest=3E-06\nRES sweep=1 vin=0 vout=0 rest=0\n", 2);
        assert!(error.contains("outside one microvolt"), "{error}");

        let error = reads("RES_START\nRES sweep=0 vin=0 vout=0.7 rest=0\n", 1);
        assert!(error.contains("half the step"), "{error}");

        let failed: PointResults = vec![Err("no convergence in dc".into())];
        let error = read_curves(failed).unwrap_err().to_string();
        assert!(error.contains("no convergence"), "{error}");
    }

    #[test]
    fn larger_shift_is_checked() {
        eprintln!("vtc: unequal V_IL and V_IH shifts in both orders, and the 0.1 mV limit");
        let figures = figures(&piecewise(1.6, 0.01), 1.0, WHAT).unwrap();
        let moved = |vil: f64, vih: f64| StaticFigures {
            vil: figures.vil + vil,
            vih: figures.vih + vih,
            ..figures
        };
        let first = TransferFigures::new(&figures, &moved(-0.03e-3, 0.08e-3), STEP_V);
        let second = TransferFigures::new(&figures, &moved(0.08e-3, -0.03e-3), STEP_V);
        assert!(near(first.shift(), 0.08e-3) && near(second.shift(), 0.08e-3), "{first:?} {second:?}");
        first.check_step(WHAT).unwrap();

        let inside = TransferFigures::new(&figures, &moved(0.0, -0.099e-3), STEP_V);
        inside.check_step(WHAT).unwrap();
        let at_limit = TransferFigures { shift_vil: 0.0, shift_vih: SHIFT_LIMIT_V, ..inside };
        let past = [(-0.101e-3, 0.02e-3), (0.02e-3, 0.101e-3)]
            .map(|(vil, vih)| TransferFigures::new(&figures, &moved(vil, vih), STEP_V));
        for shifted in [at_limit, past[0], past[1]] {
            let error = shifted
                .check_step(WHAT)
                .unwrap_err()
                .to_string();
            assert!(error.contains(WHAT) && error.contains("limit"), "{error}");
        }
        let broken = TransferFigures::new(&figures, &moved(f64::NAN, 0.0), STEP_V);
        assert!(broken.shift().is_nan() && broken.check_step(WHAT).is_err());
    }

    #[test]
    fn deck_maps_ports() {
        eprintln!("vtc: deck ports, side levels, probe and the sample count of both sweeps");
        let text = ".subckt TWO_X VSS VDD A B Y\n.ends\n";
        let template = "* t\n{{MODEL}} {{NETLIST}} {{OPTIONS}} {{TEMP}} {{VDD}} {{STEP}} {{HALF_STEP}}\n\
            {{SIDES}}X1 {{PORTS}} {{CELL}}\n{{PROBE}}\n";
        let high = BTreeMap::from([("B".to_string(), true)]);
        let none = BTreeMap::new();
        let deck = |side: &BTreeMap<String, bool>, probe: Option<&str>| {
            let stage = Stage {
                cell: "TWO_X",
                netlist_path: Path::new("TWO_X.sp"),
                cell_text: text,
                pin: "A",
                side,
                output: "Y",
                probe,
            };
            render_deck(template, Path::new("m.pm"), 0.7, 25.0, &stage, STEP_V)
        };

        let rendered = deck(&high, None).unwrap();
        assert!(rendered.contains("Vside_b side_b 0 7.000000e-1\n"), "{rendered}");
        assert!(rendered.contains("X1 vss vdd in side_b out TWO_X"), "{rendered}");
        assert!(rendered.contains("v(out)") && rendered.contains("2.500000e-4"), "{rendered}");
        let rendered = deck(&high, Some("N_M0_d")).unwrap();
        assert!(rendered.contains("v(x1.N_M0_d)"), "{rendered}");
        let error = deck(&high, Some("a b")).unwrap_err().to_string();
        assert!(error.contains("probe net"), "{error}");
        let error = format!("{:#}", deck(&none, None).unwrap_err());
        assert!(error.contains("port B has no level"), "{error}");

        assert_eq!(sample_count(0.7, STEP_V).unwrap() + sample_count(0.7, STEP_V / 2.0).unwrap(), 1401 + 2801);
        assert!(sample_count(0.7, 0.3e-3).is_err());
    }
}
