//! Series stack factors

use super::fit::SquareLaw;
use crate::cells::Simulation;
use crate::kit::conditions::Conditions;
use crate::kit::{Flavour, Polarity};
use crate::spice::deck::{compose, load_farads, number, read_template, render, simulation_values};
use crate::spice::runner::{Job, PointResults, Simulator};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::path::Path;

/// Stack heights of the benches, the first being the single-device reference.
pub const HEIGHTS: [u32; 3] = [1, 2, 3];

/// Fins of every bench device, as in the kit's AOI22xp5 and MAJIxp5.
pub const NFIN: u32 = 3;

/// Loads of the delay slope, in fF.
pub const LOADS_FF: [f64; 2] = [0.72, 46.08];

/// Gate length of every bench device, in metres.
const LENGTH: f64 = 20e-9;

/// Time before the input edge, in ps.
const START_PS: f64 = 2.0;

/// Largest time step as a share of the input ramp.
const STEPS_PER_RAMP: f64 = 10.0;

/// Bisection steps allowed before a solve counts as failed (about 50 are needed).
const MAX_BISECTIONS: usize = 200;

/// Current bisection stops once the bracket is narrower than this fraction of its start.
const CURRENT_TOLERANCE: f64 = 1e-13;

/// Drain bisection stops once the bracket is narrower than this fraction of vdd.
const VOLTAGE_TOLERANCE: f64 = 1e-14;

/// Simpson intervals over the half swing.
const QUADRATURE_INTERVALS: usize = 2000;

/// Delay and transition slopes of one stack height against the single device, from the bench and from the law.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct StackFactor {
    pub height: u32,
    pub measured: f64,
    pub square_law: f64,
    /// Delay slope of this height's bench, in ps/fF.
    pub slope_ps_per_ff: f64,
    /// Output transition slope of this height over that of the single device.
    pub transition_measured: f64,
    /// Slope of the time between the slew thresholds of the output edge, in ps/fF.
    pub transition_slope_ps_per_ff: f64,
}

/// Slopes against load of one bench, in ps/fF.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BenchSlopes {
    pub delay: f64,
    pub transition: f64,
}

/// Supply, temperature and input edge of a stack bench.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BenchConditions {
    pub vdd: f64,
    pub temp: f64,
    /// Delay thresholds of the switching input and of the output, as fractions of vdd.
    pub input_threshold: f64,
    pub output_threshold: f64,
    /// Slew thresholds of the output edge, as fractions of vdd.
    pub slew_lower_threshold: f64,
    pub slew_upper_threshold: f64,
    /// Full swing time of the input ramp, in ps.
    pub ramp_ps: f64,
    /// Window, step and settling bounds of the cell table, scaled here by the stack height.
    pub simulation: Simulation,
}

/// Input ramp of the stack benches, in ps of table transition.
pub const BENCH_INPUT_PS: f64 = 5.0;

impl BenchConditions {
    /// The bench that switches one polarity's stack: a rising input for n, a falling one for p,
    /// with the header's thresholds of that input and output edge.
    pub fn for_polarity(conditions: &Conditions, simulation: Simulation, polarity: Polarity) -> BenchConditions {
        let t = &conditions.thresholds;
        let rising_input = polarity == Polarity::N;
        let (input, output, lower, upper) = if rising_input {
            (t.input_rise, t.output_fall, t.slew_lower_fall, t.slew_upper_fall)
        } else {
            (t.input_fall, t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
        };
        BenchConditions {
            vdd: conditions.vdd,
            temp: conditions.temp,
            input_threshold: input / 100.0,
            output_threshold: output / 100.0,
            slew_lower_threshold: lower / 100.0,
            slew_upper_threshold: upper / 100.0,
            ramp_ps: conditions.ramp_ps(BENCH_INPUT_PS, rising_input),
            simulation,
        }
    }
}

/// A rendered stack bench and what its RES points are checked against.
pub struct StackBench {
    pub job: Job,
    pub polarity: Polarity,
    pub height: u32,
    pub vdd: f64,
    pub settle_fraction: f64,
}

/// Stack current of `height` equal devices with the output at `vout` and every gate at vdd (A).
pub fn stack_current(law: &SquareLaw, vdd: f64, nfin: f64, height: u32, vout: f64) -> Result<f64> {
    check_law(law)?;
    ensure!(height >= 1, "stack: height is 0");
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "stack: vdd is {vdd}, expected a positive finite value"
    );
    ensure!(
        nfin.is_finite() && nfin > 0.0,
        "stack: fin count is {nfin}, expected a positive finite value"
    );
    ensure!(
        vout.is_finite() && (0.0..=vdd).contains(&vout),
        "stack: output at {vout} V is outside 0..{vdd} V"
    );

    let single = law.current(vdd, vout, nfin);
    if height == 1 || single == 0.0 {
        return Ok(single);
    }

    // Bisect on the current until the top drain reaches vout
    // The bottom device alone, with Vgs = vdd and Vds <= vout, bounds the stack current.
    let (mut low, mut high) = (0.0, single);
    for _ in 0..MAX_BISECTIONS {
        if high - low <= CURRENT_TOLERANCE * single {
            return Ok(0.5 * (low + high));
        }
        let trial = 0.5 * (low + high);
        if top_drain(law, vdd, nfin, height, vout, trial)?.is_some() {
            low = trial;
        } else {
            high = trial;
        }
    }
    bail!("stack of {height}: current at {vout} V not found in {MAX_BISECTIONS} bisections")
}

/// Top drain voltage of the stack carrying `current`, or None when it would have to rise above `vout`.
fn top_drain(law: &SquareLaw, vdd: f64, nfin: f64, height: u32, vout: f64, current: f64) -> Result<Option<f64>> {
    let mut source = 0.0;
    for device in 1..=height {
        let vgs = vdd - source;
        let room = vout - source;
        if law.current(vgs, room, nfin) < current {
            return Ok(None);
        }

        // Bisect on this device's Vds
        let (mut low, mut high) = (0.0, room);
        let mut steps = 0;
        while high - low > VOLTAGE_TOLERANCE * vdd {
            ensure!(
                steps < MAX_BISECTIONS,
                "stack of {height}: drain of device {device} not found in {MAX_BISECTIONS} bisections"
            );
            steps += 1;
            let middle = 0.5 * (low + high);
            if law.current(vgs, middle, nfin) < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        source += high;
    }
    Ok(Some(source))
}

/// t50(height) / t50(1) of the square-law step discharge.
///
/// C dV/dt = -I(V) is integrated in voltage, t50 = C ∫ dV / I(V) over vdd/2..vdd, so C cancels in the
/// ratio and no time step is needed.
pub fn square_law_factor(law: &SquareLaw, vdd: f64, nfin: f64, height: u32) -> Result<f64> {
    let reference = half_swing_time(law, vdd, nfin, 1)?;
    let stacked = half_swing_time(law, vdd, nfin, height)?;
    let factor = stacked / reference;
    ensure!(
        factor.is_finite() && factor > 0.0,
        "stack of {height}: square-law factor is {factor}"
    );
    Ok(factor)
}

/// Seconds for a step discharge of 1 F from vdd to vdd/2, by Simpson's rule.
fn half_swing_time(law: &SquareLaw, vdd: f64, nfin: f64, height: u32) -> Result<f64> {
    let width = 0.5 * vdd / QUADRATURE_INTERVALS as f64;
    let mut total = 0.0;
    for i in 0..=QUADRATURE_INTERVALS {
        let vout = 0.5 * vdd + width * i as f64;
        let current = stack_current(law, vdd, nfin, height, vout)?;
        ensure!(
            current.is_finite() && current > 0.0,
            "stack of {height}: current is {current} A with the output at {vout} V, so it never discharges to vdd/2"
        );
        let weight = if i == 0 || i == QUADRATURE_INTERVALS {
            1.0
        } else if i % 2 == 1 {
            4.0
        } else {
            2.0
        };
        total += weight / current;
    }
    Ok(total * width / 3.0)
}

/// Render the stack bench of one flavour, polarity and height at both loads.
pub fn bench_job(
    root: &Path,
    simulator: &Simulator,
    flavour: Flavour,
    polarity: Polarity,
    height: u32,
    conditions: &BenchConditions,
) -> Result<StackBench> {
    let BenchConditions {
        vdd,
        temp,
        input_threshold,
        output_threshold,
        slew_lower_threshold,
        slew_upper_threshold,
        ramp_ps,
        simulation,
    } = *conditions;
    ensure!(
        HEIGHTS.contains(&height),
        "stack height {height} is not one of {HEIGHTS:?}"
    );
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "stack bench: vdd is {vdd}, expected a positive finite value"
    );
    ensure!(temp.is_finite(), "stack bench: temperature is {temp}");
    for (name, fraction) in [
        ("input", input_threshold),
        ("output", output_threshold),
        ("lower slew", slew_lower_threshold),
        ("upper slew", slew_upper_threshold),
    ] {
        ensure!(
            fraction > 0.0 && fraction < 1.0,
            "stack bench: {name} threshold {fraction} is not a fraction of vdd inside (0, 1)"
        );
    }
    ensure!(
        slew_lower_threshold < slew_upper_threshold,
        "stack bench: lower slew threshold {slew_lower_threshold} is not below the upper one {slew_upper_threshold}"
    );
    ensure!(
        ramp_ps.is_finite() && ramp_ps > 0.0,
        "stack bench: input ramp of {ramp_ps} ps is not a positive time"
    );
    let template = read_template(root, "stack.sp")?;
    let devices = stack_netlist(flavour, polarity, height);

    // Build the per-load vectors in seconds and farads
    let scale = height as f64 / NFIN as f64;
    let (mut load, mut step, mut stop, mut end) = (Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for &load_ff in &LOADS_FF {
        let total = load_farads(load_ff) + load_farads(simulation.internal_ff);
        let window = simulation.window_time_constants * simulation.window_kohm_per_fin * 1e3 * scale * total;
        // Bound the step by the input ramp too, because the internal nodes of a bare stack carry no
        // parasitic capacitance and ngspice loses the time step on a fast edge into a large load.
        let time_step = (simulation.step_kohm_per_fin * 1e3 * scale * total / simulation.steps_per_edge).min(ramp_ps * 1e-12 / STEPS_PER_RAMP);
        let last = (START_PS + ramp_ps) * 1e-12 + window;
        load.push(load_farads(load_ff));
        step.push(time_step);
        stop.push(last);

        // Read the final level two steps before the end, so rounding of the last time point can't miss it.
        end.push(last - 2.0 * time_step);
    }
    let mut vectors = String::new();
    for (name, values) in [("load_v", &load), ("step_v", &step), ("stop_v", &stop), ("end_v", &end)] {
        vectors.push_str(&compose(name, values));
    }

    // Choose the edges
    // An n stack pulls the output down on a rising input, a p stack pulls it up on a falling one.
    let (in_from, in_to, in_edge, out_edge) = match polarity {
        Polarity::N => ("0", "'vdd'", "rise", "fall"),
        Polarity::P => ("'vdd'", "0", "fall", "rise"),
    };
    let (slew_from, slew_to) = match polarity {
        Polarity::N => (slew_upper_threshold, slew_lower_threshold),
        Polarity::P => (slew_lower_threshold, slew_upper_threshold),
    };

    let mut values = simulation_values(&simulator.model_path(), temp, vdd);
    values.insert("TSTART", format!("{START_PS}p"));
    values.insert("RAMP", number(ramp_ps * 1e-12));
    values.insert("IN_FROM", in_from.to_string());
    values.insert("IN_TO", in_to.to_string());
    values.insert("DEVICES", devices.clone());
    values.insert("VECTORS", vectors);
    values.insert(
        "INDICES",
        (0..LOADS_FF.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "),
    );
    values.insert("VIN", number(input_threshold * vdd));
    values.insert("VOUT", number(output_threshold * vdd));
    values.insert("IN_EDGE", in_edge.to_string());
    values.insert("OUT_EDGE", out_edge.to_string());
    values.insert("SLEW_FROM", number(slew_from * vdd));
    values.insert("SLEW_TO", number(slew_to * vdd));
    let deck = render(&template, &values)?;

    Ok(StackBench {
        job: Job {
            name: format!(
                "stack_{}_{}_{}_h{height}",
                simulator.corner.name,
                flavour.name(),
                polarity.name()
            ),
            deck,
            cell_text: devices,
            points: LOADS_FF.len(),
        },
        polarity,
        height,
        vdd,
        settle_fraction: simulation.settle_fraction,
    })
}

/// Instance lines of the stack from its rail to `out`, and of the opposing device.
fn stack_netlist(flavour: Flavour, polarity: Polarity, height: u32) -> String {
    let (rail, opposite_rail, opposite) = match polarity {
        Polarity::N => ("vss", "vdd", Polarity::P),
        Polarity::P => ("vdd", "vss", Polarity::N),
    };
    let size = format!("L={} nfin={NFIN}", number(LENGTH));
    let mut nodes = vec![rail.to_string()];
    nodes.extend((1..height).map(|i| format!("mid{i}")));
    nodes.push("out".to_string());

    let mut text = String::new();
    for i in 0..height as usize {
        text.push_str(&format!(
            "Nstack{} {} in {} {rail} {} {size}\n",
            i + 1,
            nodes[i + 1],
            nodes[i],
            flavour.device(polarity)
        ));
    }
    text.push_str(&format!(
        "Nopposite out in {opposite_rail} {opposite_rail} {} {size}\n",
        flavour.device(opposite)
    ));
    text
}

/// Delay and transition slopes of a bench from its RES points at [`LOADS_FF`].
pub fn slopes(bench: &StackBench, results: &PointResults) -> Result<BenchSlopes> {
    let name = &bench.job.name;
    ensure!(
        results.len() == LOADS_FF.len(),
        "{name}: {} points came back for {} loads",
        results.len(),
        LOADS_FF.len()
    );
    let rail = match bench.polarity {
        Polarity::N => 0.0,
        Polarity::P => bench.vdd,
    };

    let (mut delays, mut transitions) = (Vec::new(), Vec::new());
    for (result, load_ff) in results.iter().zip(LOADS_FF) {
        let values = result
            .as_ref()
            .map_err(|reason| anyhow::anyhow!("{name} at {load_ff} fF failed: {reason}"))?;
        let get = |key: &str| {
            values
                .get(key)
                .copied()
                .with_context(|| format!("{name} at {load_ff} fF: RES line has no {key}"))
        };
        let (delay, transition, end) = (get("tp")?, get("tslew")?, get("vend")?);
        ensure!(
            end.is_finite() && (end - rail).abs() <= bench.settle_fraction * bench.vdd,
            "{name} at {load_ff} fF: output ends at {end} V, more than {} % of vdd from its {rail} V rail",
            100.0 * bench.settle_fraction
        );
        ensure!(
            delay.is_finite() && delay > 0.0,
            "{name} at {load_ff} fF: delay is {delay} s, expected a positive finite value"
        );
        ensure!(
            transition.is_finite() && transition > 0.0,
            "{name} at {load_ff} fF: output transition is {transition} s, expected a positive finite value"
        );
        delays.push(delay * 1e12);
        transitions.push(transition * 1e12);
    }

    let span = LOADS_FF[1] - LOADS_FF[0];
    let delay = (delays[1] - delays[0]) / span;
    let transition = (transitions[1] - transitions[0]) / span;
    for (kind, slope) in [("delay", delay), ("transition", transition)] {
        ensure!(
            slope.is_finite() && slope > 0.0,
            "{name}: {kind} slope is {slope} ps/fF, expected a positive value"
        );
    }
    Ok(BenchSlopes { delay, transition })
}

/// Bench every height of one flavour and polarity, and set each factor beside the law's.
pub fn stack_factors(
    root: &Path,
    simulator: &Simulator,
    flavour: Flavour,
    polarity: Polarity,
    conditions: &BenchConditions,
    law: &SquareLaw,
) -> Result<Vec<StackFactor>> {
    let benches = HEIGHTS
        .iter()
        .map(|&height| bench_job(root, simulator, flavour, polarity, height, conditions))
        .collect::<Result<Vec<_>>>()?;
    let measured = benches
        .par_iter()
        .map(|bench| slopes(bench, &simulator.run(&bench.job)?))
        .collect::<Result<Vec<BenchSlopes>>>()?;

    let reference = measured[0];
    let mut factors = Vec::new();
    for (bench, slope) in benches.iter().zip(measured) {
        factors.push(StackFactor {
            height: bench.height,
            measured: slope.delay / reference.delay,
            square_law: square_law_factor(law, conditions.vdd, NFIN as f64, bench.height)
                .with_context(|| format!("{} {} stack", flavour.name(), polarity.name()))?,
            slope_ps_per_ff: slope.delay,
            transition_measured: slope.transition / reference.transition,
            transition_slope_ps_per_ff: slope.transition,
        });
    }
    Ok(factors)
}

fn check_law(law: &SquareLaw) -> Result<()> {
    law.validate("stack")?;
    ensure!(law.lambda >= 0.0, "stack: lambda is {} 1/V, expected no less than 0", law.lambda);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    const VDD: f64 = 0.7;
    const FINS: f64 = 3.0;

    fn law(lambda: f64) -> SquareLaw {
        SquareLaw {
            k_per_fin: 2.3e-4,
            vth: 0.2,
            lambda,
        }
    }

    fn relative(a: f64, b: f64) -> f64 {
        ((a - b) / b).abs()
    }

    #[test]
    fn factor_without_modulation_is_height() {
        for height in [2, 3] {
            let factor = square_law_factor(&law(0.0), VDD, FINS, height).unwrap();
            eprintln!("stack: lambda = 0, height {height}, square-law factor {factor:.5}");
            assert!(relative(factor, height as f64) < 2e-3, "{factor}");
        }
    }

    #[test]
    fn factor_with_modulation_exceeds_height() {
        for height in [2, 3] {
            let factor = square_law_factor(&law(0.4), VDD, FINS, height).unwrap();
            eprintln!("stack: lambda = 0.4, height {height}, square-law factor {factor:.5}");
            assert!(factor > height as f64, "{factor}");
        }
        let reference = square_law_factor(&law(0.4), VDD, FINS, 1).unwrap();
        assert_eq!(reference, 1.0);
    }

    #[test]
    fn single_device_is_the_law() {
        eprintln!("stack: height 1 against the law itself");
        let modulated = law(0.4);
        for vout in [0.0, 0.1, 0.35, 0.6, VDD] {
            let stacked = stack_current(&modulated, VDD, FINS, 1, vout).unwrap();
            assert_eq!(stacked, modulated.current(VDD, vout, FINS));
        }
    }

    #[test]
    fn two_devices_are_half_k() {
        let full = law(0.0);
        let half = SquareLaw {
            k_per_fin: 0.5 * full.k_per_fin,
            ..full
        };
        let overdrive = VDD - full.vth;

        // The pair saturates once the output passes the overdrive, as one device with K/2 does.
        for (region, vout) in [
            ("linear", 0.3 * overdrive),
            ("linear", 0.9 * overdrive),
            ("saturated", 1.1 * overdrive),
            ("saturated", VDD),
        ] {
            let stacked = stack_current(&full, VDD, FINS, 2, vout).unwrap();
            let single = half.current(VDD, vout, FINS);
            eprintln!("stack: two devices at {vout:.3} V ({region}): {stacked:.6e} A, K/2 device {single:.6e} A");
            assert!(relative(stacked, single) < 1e-6);
        }
    }

    #[test]
    fn stack_current_rejects_bad_input() {
        eprintln!("stack: output above vdd and below 0, height 0, NaN and zero K");
        let modulated = law(0.4);
        assert!(stack_current(&modulated, VDD, FINS, 2, VDD + 1e-9).is_err());
        assert!(stack_current(&modulated, VDD, FINS, 2, -1e-9).is_err());
        assert!(stack_current(&modulated, VDD, FINS, 0, 0.3).is_err());
        assert!(stack_current(&modulated, VDD, FINS, 2, f64::NAN).is_err());
        assert!(stack_current(
            &SquareLaw {
                k_per_fin: 0.0,
                ..modulated
            },
            VDD,
            FINS,
            2,
            0.3
        )
        .is_err());
    }

    #[test]
    fn device_that_never_conducts_fails() {
        eprintln!("stack: Vth above vdd gives no current and no factor");
        let off = SquareLaw {
            vth: VDD + 0.01,
            ..law(0.4)
        };
        assert_eq!(stack_current(&off, VDD, FINS, 3, 0.5).unwrap(), 0.0);
        let error = square_law_factor(&off, VDD, FINS, 2).unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("never discharges"));
    }

    fn bench(polarity: Polarity) -> StackBench {
        StackBench {
            job: Job {
                name: "stack_test".into(),
                deck: "* stack test".into(),
                cell_text: String::new(),
                points: 2,
            },
            polarity,
            height: 2,
            vdd: VDD,
            settle_fraction: 0.01,
        }
    }

    fn timed(tp: f64, tslew: f64, vend: f64) -> std::result::Result<BTreeMap<String, f64>, String> {
        Ok(BTreeMap::from([
            ("tp".to_string(), tp),
            ("tslew".to_string(), tslew),
            ("vend".to_string(), vend),
        ]))
    }

    fn point(tp: f64, vend: f64) -> std::result::Result<BTreeMap<String, f64>, String> {
        timed(tp, 2.0 * tp, vend)
    }

    #[test]
    fn slope_from_two_points() {
        eprintln!("stack: slope of two settled points, falling and rising output");
        let falling = slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), point(50.36e-12, 0.001)]).unwrap();
        assert!(relative(falling.delay, 1.0) < 1e-12, "{falling:?}");
        assert!(relative(falling.transition, 2.0) < 1e-12, "{falling:?}");
        let rising = slopes(
            &bench(Polarity::P),
            &vec![point(5e-12, VDD), point(95.72e-12, VDD - 0.001)],
        )
        .unwrap();
        assert!(relative(rising.delay, 2.0) < 1e-12, "{rising:?}");
    }

    #[test]
    fn settle_limit_edges() {
        eprintln!("stack: output 0.99 % of vdd from its rail passes, 1.01 % fails, on either rail");
        let inside = 0.0099 * VDD;
        let outside = 0.0101 * VDD;
        assert!(slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), point(50e-12, inside)]).is_ok());
        assert!(slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), point(50e-12, outside)]).is_err());
        assert!(slopes(
            &bench(Polarity::P),
            &vec![point(5e-12, VDD - inside), point(50e-12, VDD)]
        )
        .is_ok());
        let error = slopes(
            &bench(Polarity::P),
            &vec![point(5e-12, VDD - outside), point(50e-12, VDD)],
        )
        .unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("stack_test at 0.72 fF"));
    }

    #[test]
    fn failed_or_garbled_point_fails() {
        eprintln!("stack: a failed point, a missing field, a NaN delay, a falling slope, one point only");
        let failed = Err("RES field tp has no number ('')".to_string());
        let error = slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), failed]).unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("46.08 fF failed"));

        let missing = Ok(BTreeMap::from([("tp".to_string(), 50e-12), ("tslew".to_string(), 90e-12)]));
        let error = slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), missing]).unwrap_err();
        assert!(format!("{error:#}").contains("no vend"));
        assert!(slopes(&bench(Polarity::N), &vec![point(f64::NAN, 0.0), point(50e-12, 0.0)]).is_err());
        assert!(slopes(&bench(Polarity::N), &vec![point(-5e-12, 0.0), point(50e-12, 0.0)]).is_err());
        assert!(slopes(&bench(Polarity::N), &vec![point(50e-12, 0.0), point(5e-12, 0.0)]).is_err());
        assert!(slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0)]).is_err());
    }

    #[test]
    fn garbled_transition_fails() {
        eprintln!("stack: a missing, failed, NaN, zero or shrinking output transition fails with the bench name");
        let no_transition = Ok(BTreeMap::from([("tp".to_string(), 50e-12), ("vend".to_string(), 0.0)]));
        let error = slopes(&bench(Polarity::N), &vec![point(5e-12, 0.0), no_transition]).unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("stack_test at 46.08 fF: RES line has no tslew"));

        let failed = Err("RES field tslew has no number ('')".to_string());
        let error = slopes(&bench(Polarity::P), &vec![failed, point(50e-12, VDD)]).unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("stack_test at 0.72 fF failed"));

        for bad in [f64::NAN, 0.0, -1e-12] {
            let error = slopes(&bench(Polarity::N), &vec![timed(5e-12, bad, 0.0), point(50e-12, 0.0)]).unwrap_err();
            eprintln!("stack: transition {bad} s: {error:#}");
            assert!(format!("{error:#}").contains("output transition"));
        }
        let error = slopes(&bench(Polarity::N), &vec![timed(5e-12, 90e-12, 0.0), timed(50e-12, 80e-12, 0.0)]).unwrap_err();
        eprintln!("stack: {error:#}");
        assert!(format!("{error:#}").contains("transition slope"));
    }

    #[test]
    fn netlist_runs_from_rail_to_output() {
        eprintln!("stack: three n devices from vss to out, with a p device pulling up");
        let text = stack_netlist(Flavour::R, Polarity::N, 3);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].starts_with("Nstack1 mid1 in vss vss nmos_rvt"), "{text}");
        assert!(lines[2].starts_with("Nstack3 out in mid2 vss nmos_rvt"), "{text}");
        assert!(lines[3].starts_with("Nopposite out in vdd vdd pmos_rvt"), "{text}");
        let single = stack_netlist(Flavour::SL, Polarity::P, 1);
        assert!(single.starts_with("Nstack1 out in vdd vdd pmos_slvt"), "{single}");
        assert!(single.contains("Nopposite out in vss vss nmos_slvt"), "{single}");
    }
}
