//! Level-1 playback of the square law

use super::fit::SquareLaw;
use super::inverter::Inverter;
use crate::kit::Flavour;
use crate::spice::deck::{compose, load_farads, number, read_template, render};
use crate::spice::runner::{Job, PointResults, Simulator, OPTIONS};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Largest share by which a played-back V_M or delay may differ from the integration.
pub const PLAYBACK_LIMIT_PCT: f64 = 1.0;

/// Fins of each device of the playback inverter, as in INVx1.
pub const INVERTER_FINS: f64 = 3.0;

/// Input ramps (full swing, ps) and loads (fF) of the level-1 playback.
pub const PLAYBACK_POINTS: [(f64, f64); 6] =
    [(5.0, 0.72), (5.0, 5.76), (5.0, 46.08), (100.0, 0.72), (100.0, 5.76), (100.0, 46.08)];

/// Drawn length of the level-1 devices, whose width is the fin count times this, in metres.
const LENGTH: f64 = 1e-6;

/// Time before the first input edge, in ps.
const START_PS: f64 = 2.0;

/// Hold after each input edge: a base plus a share per fF of load, in ps.
const HOLD_BASE_PS: f64 = 20.0;
const HOLD_PS_PER_FF: f64 = 100.0;

/// Largest simulator step: the shorter of the ramp and the load scale, split this many times.
const STEP_PS_PER_FF: f64 = 1.0;
const STEPS_PER_EDGE: f64 = 200.0;

/// DC sweep step of the static levels, in volts.
const DC_STEP_V: f64 = 1e-4;

/// RK4 steps in each straight piece of the input.
const PIECE_STEPS: usize = 100_000;

/// The output must end each hold this close to its DC level, as a fraction of vdd.
const SETTLE_FRACTION: f64 = 1e-3;

/// One transient point: both 50 % delays from ngspice and from the integration, in ps.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Playback {
    pub ramp_ps: f64,
    pub load_ff: f64,
    pub tphl_spice: f64,
    pub tplh_spice: f64,
    pub tphl_integrated: f64,
    pub tplh_integrated: f64,
}

impl Playback {
    /// Simulated delays against the integration, in percent (tpHL, tpLH).
    pub fn errors_pct(&self) -> (f64, f64) {
        (
            error_pct(self.tphl_spice, self.tphl_integrated),
            error_pct(self.tplh_spice, self.tplh_integrated),
        )
    }
}

/// The playback of one flavour: the static levels in volts and every transient point.
///
/// Only V_M and the delays are held to the limit, while the noise margins are reported beside them.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct PlaybackReport {
    pub vm_spice: f64,
    pub vm_integrated: f64,
    pub vil_spice: f64,
    pub vih_spice: f64,
    pub vol_spice: f64,
    pub voh_spice: f64,
    pub vil_integrated: f64,
    pub vih_integrated: f64,
    pub vol_integrated: f64,
    pub voh_integrated: f64,
    pub points: Vec<Playback>,
}

impl PlaybackReport {
    pub fn vm_error_pct(&self) -> f64 {
        error_pct(self.vm_spice, self.vm_integrated)
    }

    /// NM_L = V_IL - V_OL in ngspice against the integration, in percent.
    pub fn nm_l_error_pct(&self) -> f64 {
        error_pct(
            self.vil_spice - self.vol_spice,
            self.vil_integrated - self.vol_integrated,
        )
    }

    /// NM_H = V_OH - V_IH in ngspice against the integration, in percent.
    pub fn nm_h_error_pct(&self) -> f64 {
        error_pct(
            self.voh_spice - self.vih_spice,
            self.voh_integrated - self.vih_integrated,
        )
    }

    /// The delay error of largest magnitude, in percent, with its ramp (ps) and load (fF).
    /// A NaN error counts as the worst; ties keep the first.
    pub fn worst_delay_error(&self) -> (f64, f64, f64) {
        let mut worst = (0.0_f64, 0.0, 0.0);
        for point in &self.points {
            let (fall, rise) = point.errors_pct();
            for error in [fall, rise] {
                if !(error.abs() <= worst.0.abs()) && !worst.0.is_nan() {
                    worst = (error, point.ramp_ps, point.load_ff);
                }
            }
        }
        worst
    }
}

/// False for a NaN error as well as for one past the limit.
fn within_limit(error_pct: f64) -> bool {
    error_pct.abs() <= PLAYBACK_LIMIT_PCT
}

fn error_pct(spice: f64, integrated: f64) -> f64 {
    100.0 * (spice - integrated) / integrated.abs()
}

/// Write the level-1 card of one flavour and return its text.
pub fn write_card(
    path: &Path,
    flavour: Flavour,
    corner: &str,
    temp: f64,
    n: &SquareLaw,
    p: &SquareLaw,
) -> Result<String> {
    ensure!(
        !corner.is_empty() && corner.chars().all(|c| c.is_ascii_alphanumeric()),
        "level-1 card: corner name '{corner}' is not a plain word"
    );
    ensure!(temp.is_finite(), "level-1 card: temperature is {temp}");
    n.validate("level-1 card: n")?;
    p.validate("level-1 card: p")?;

    let law_text = |law: &SquareLaw| {
        format!(
            "K {} A/V^2, Vth {} V, lambda {} 1/V",
            number(law.k_per_fin),
            number(law.vth),
            number(law.lambda)
        )
    };
    let mut text = format!(
        "* Generated by prinvo devices from the fitted square law, flavour {}, corner {corner}, {temp} C, n {}, p {}\n",
        flavour.name(),
        law_text(n),
        law_text(p)
    );
    text.push_str("* TNOM is the bench temperature, so level 1 scales neither KP nor VTO.\n");
    text.push_str("* TOX is left out, which leaves the devices without gate capacitance.\n");

    // Write the p VTO negated, because level 1 takes it with the PMOS sign (negative when a negative Vgs turns the device on).
    for (name, kind, law, vto) in [
        ("playback_n", "nmos", n, n.vth),
        ("playback_p", "pmos", p, -p.vth),
    ] {
        text.push_str(&format!(
            ".model {name} {kind} level=1 kp={} vto={} lambda={} tnom={} gamma=0 ld=0 rd=0 rs=0 is=0 js=0 \
             cgso=0 cgdo=0 cgbo=0 cbd=0 cbs=0 cj=0 cjsw=0\n",
            number(law.k_per_fin),
            number(vto),
            number(law.lambda),
            number(temp)
        ));
    }

    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)
            .with_context(|| format!("creating {}", parent.display()))?;
    }
    std::fs::write(path, &text).with_context(|| format!("writing {}", path.display()))?;
    Ok(text)
}

fn hold_ps(load_ff: f64) -> f64 {
    HOLD_BASE_PS + HOLD_PS_PER_FF * load_ff
}

fn check_point(ramp_ps: f64, load_ff: f64) -> Result<()> {
    ensure!(
        ramp_ps.is_finite() && ramp_ps > 0.0 && load_ff.is_finite() && load_ff > 0.0,
        "playback: point with a {ramp_ps} ps ramp and {load_ff} fF, expected positive finite values"
    );
    Ok(())
}

/// Playback bench of one card: the static levels first, then one RES line per (ramp_ps, load_ff) point.
pub fn bench_job(
    root: &Path,
    simulator: &Simulator,
    card_path: &Path,
    card_text: &str,
    vdd: f64,
    temp: f64,
    points: &[(f64, f64)],
) -> Result<Job> {
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "playback: vdd is {vdd} V, expected a positive finite value"
    );
    ensure!(temp.is_finite(), "playback: temperature is {temp}");
    ensure!(!points.is_empty(), "playback: no transient points");
    let written = std::fs::read_to_string(card_path)
        .with_context(|| format!("reading level-1 card {}", card_path.display()))?;
    ensure!(
        written == card_text,
        "level-1 card {} differs from the card text of this job",
        card_path.display()
    );
    let template = read_template(root, "playback.sp")?;

    // Build the per-point vectors in seconds and farads
    let mut ramp = Vec::new();
    let mut hold = Vec::new();
    let mut load = Vec::new();
    let mut step = Vec::new();
    let mut stop = Vec::new();
    for &(ramp_ps, load_ff) in points {
        check_point(ramp_ps, load_ff)?;
        let hold_time = hold_ps(load_ff);
        ramp.push(ramp_ps * 1e-12);
        hold.push(hold_time * 1e-12);
        load.push(load_farads(load_ff));
        step.push(ramp_ps.min(STEP_PS_PER_FF * load_ff) / STEPS_PER_EDGE * 1e-12);
        stop.push((START_PS + 2.0 * (ramp_ps + hold_time)) * 1e-12);
    }
    let mut vectors = String::new();
    for (name, values) in [
        ("ramp_v", &ramp),
        ("hold_v", &hold),
        ("load_v", &load),
        ("step_v", &step),
        ("stop_v", &stop),
    ] {
        vectors.push_str(&compose(name, values));
    }

    let mut values = BTreeMap::new();
    values.insert("CARD", card_path.display().to_string());
    values.insert("OPTIONS", OPTIONS.to_string());
    values.insert("TEMP", number(temp));
    values.insert("VDD", number(vdd));
    values.insert("TSTART", format!("{START_PS}p"));
    values.insert("WIDTH", number(INVERTER_FINS * LENGTH));
    values.insert("LENGTH", number(LENGTH));
    values.insert("VECTORS", vectors);
    values.insert("DC_STEP", number(DC_STEP_V));
    values.insert(
        "INDICES",
        (0..points.len())
            .map(|i| i.to_string())
            .collect::<Vec<_>>()
            .join(" "),
    );
    values.insert("HALF", number(0.5 * vdd));
    let deck = render(&template, &values)?;

    let card_name = card_path
        .file_stem()
        .and_then(|stem| stem.to_str())
        .context("level-1 card path has no file name")?;
    Ok(Job {
        name: format!("playback_{}_{card_name}", simulator.corner.name),
        deck,
        cell_text: card_text.to_string(),
        points: points.len() + 1,
    })
}

/// Levels of the DC sweep of the playback bench, in volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StaticLevels {
    pub vm: f64,
    pub vil: f64,
    pub vih: f64,
    pub vol: f64,
    pub voh: f64,
}

/// The static levels and (tpHL, tpLH) in ps of every point, from the bench's results.
pub fn read_bench(
    results: PointResults,
    points: &[(f64, f64)],
) -> Result<(StaticLevels, Vec<(f64, f64)>)> {
    ensure!(
        results.len() == points.len() + 1,
        "playback bench gave {} results for the DC sweep and {} points",
        results.len(),
        points.len()
    );
    let records = results
        .into_iter()
        .enumerate()
        .map(|(index, result)| {
            result.map_err(|reason| {
                if index == 0 {
                    anyhow::anyhow!("playback DC sweep failed: {reason}")
                } else {
                    let (ramp_ps, load_ff) = points[index - 1];
                    anyhow::anyhow!("playback at {ramp_ps} ps and {load_ff} fF failed: {reason}")
                }
            })
        })
        .collect::<Result<Vec<_>>>()?;
    let get = |record: &BTreeMap<String, f64>, key: &str| {
        record
            .get(key)
            .copied()
            .with_context(|| format!("playback RES line has no {key}"))
    };

    let levels = StaticLevels {
        vm: get(&records[0], "vm")?,
        vil: get(&records[0], "vil")?,
        vih: get(&records[0], "vih")?,
        vol: get(&records[0], "vol")?,
        voh: get(&records[0], "voh")?,
    };
    ensure!(
        levels.vil < levels.vm && levels.vm < levels.vih,
        "playback DC sweep gave V_IL {} V, V_M {} V and V_IH {} V, out of order",
        levels.vil,
        levels.vm,
        levels.vih
    );

    let mut delays = Vec::new();
    for (index, record) in records[1..].iter().enumerate() {
        let k = get(record, "k")?;
        ensure!(
            k == index as f64,
            "playback RES line {index} carries point {k}"
        );
        delays.push((get(record, "tphl")? * 1e12, get(record, "tplh")? * 1e12));
    }
    Ok((levels, delays))
}

fn inverter(n: &SquareLaw, p: &SquareLaw, vdd: f64) -> Inverter {
    Inverter {
        n: *n,
        p: *p,
        n_fins: INVERTER_FINS,
        p_fins: INVERTER_FINS,
        vdd,
    }
}

/// 50 % delays (tpHL, tpLH) in ps of the law inverter under the bench's stimulus, by RK4.
///
/// The integration starts at the first input edge, since the output holds its DC level before it.
pub fn integrate_delays(
    n: &SquareLaw,
    p: &SquareLaw,
    vdd: f64,
    ramp_ps: f64,
    load_ff: f64,
) -> Result<(f64, f64)> {
    check_point(ramp_ps, load_ff)?;
    let inverter = inverter(n, p, vdd);
    let high = inverter
        .vout(0.0)
        .context("playback: output level at Vin = 0")?;
    let low = inverter
        .vout(vdd)
        .context("playback: output level at Vin = vdd")?;
    let half = 0.5 * vdd;
    ensure!(
        high > half && low < half,
        "playback: the output rests at {low:.4} V and {high:.4} V, which do not straddle {half} V"
    );
    let capacitance = load_farads(load_ff);
    let (ramp, hold) = (ramp_ps * 1e-12, hold_ps(load_ff) * 1e-12);
    let settled = |level: f64, target: f64, edge: &str| {
        ensure!(
            (level - target).abs() <= SETTLE_FRACTION * vdd,
            "playback: output at {level:.6} V after the {edge} edge and a {:.1} ps hold, \
             {target:.6} V expected, so the hold is too short",
            hold_ps(load_ff)
        );
        Ok(())
    };

    // Raise the input and let the output fall
    let (fall, after_fall) =
        edge(&inverter, capacitance, high, true, ramp, hold).context("playback: rising input")?;
    settled(after_fall, low, "rising")?;

    // Lower the input and let the output rise
    let (rise, after_rise) = edge(&inverter, capacitance, after_fall, false, ramp, hold)
        .context("playback: falling input")?;
    settled(after_rise, high, "falling")?;

    Ok(((fall - 0.5 * ramp) * 1e12, (rise - 0.5 * ramp) * 1e12))
}

/// One input edge and its hold: the output's 50 % crossing from the start of the edge and the final output, in s and V.
fn edge(
    inverter: &Inverter,
    capacitance: f64,
    start: f64,
    rising_input: bool,
    ramp: f64,
    hold: f64,
) -> Result<(f64, f64)> {
    let vdd = inverter.vdd;
    let (from, to) = if rising_input { (0.0, vdd) } else { (vdd, 0.0) };
    let rate = |vin: f64, vout: f64| {
        (inverter.p.current(vdd - vin, vdd - vout, inverter.p_fins)
            - inverter.n.current(vin, vout, inverter.n_fins))
            / capacitance
    };
    let level = 0.5 * vdd;

    let (after_ramp, ramp_crossing) = rk4(
        |t, vout| rate(from + (to - from) * t / ramp, vout),
        start,
        ramp,
        level,
        rising_input,
    );
    let (end, hold_crossing) = rk4(
        |_, vout| rate(to, vout),
        after_ramp,
        hold,
        level,
        rising_input,
    );
    ensure!(end.is_finite(), "output is {end} V at the end of the hold");
    let crossing = match (ramp_crossing, hold_crossing) {
        (Some(time), _) => time,
        (None, Some(time)) => ramp + time,
        (None, None) => bail!(
            "output never crossed {level} V, it ends at {end:.6} V after {:.3} ps",
            (ramp + hold) * 1e12
        ),
    };
    Ok((crossing, end))
}

/// Fixed-step RK4 over `duration`, returning the final value and the first crossing of `level`.
fn rk4(
    rate: impl Fn(f64, f64) -> f64,
    start: f64,
    duration: f64,
    level: f64,
    falling: bool,
) -> (f64, Option<f64>) {
    let dt = duration / PIECE_STEPS as f64;
    let mut value = start;
    let mut crossing = None;
    for step in 0..PIECE_STEPS {
        let t = dt * step as f64;
        let k1 = rate(t, value);
        let k2 = rate(t + 0.5 * dt, value + 0.5 * dt * k1);
        let k3 = rate(t + 0.5 * dt, value + 0.5 * dt * k2);
        let k4 = rate(t + dt, value + dt * k3);
        let next = value + dt / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        let crossed = if falling {
            value > level && next <= level
        } else {
            value < level && next >= level
        };
        if crossing.is_none() && crossed {
            crossing = Some(t + dt * (value - level) / (value - next));
        }
        value = next;
    }
    (value, crossing)
}

/// Run the bench of one card and pair the static levels and every delay with the integration.
#[allow(clippy::too_many_arguments)]
pub fn play(
    root: &Path,
    simulator: &Simulator,
    card_path: &Path,
    card_text: &str,
    n: &SquareLaw,
    p: &SquareLaw,
    vdd: f64,
    temp: f64,
    points: &[(f64, f64)],
) -> Result<PlaybackReport> {
    let job = bench_job(root, simulator, card_path, card_text, vdd, temp, points)?;
    let results = simulator.run(&job)?;
    let (levels, delays) = read_bench(results, points).with_context(|| job.name.clone())?;
    let law = inverter(n, p, vdd)
        .noise_margins()
        .context("playback: static levels of the law inverter")?;

    let mut played = Vec::new();
    for (&(ramp_ps, load_ff), (tphl_spice, tplh_spice)) in points.iter().zip(delays) {
        let (tphl_integrated, tplh_integrated) = integrate_delays(n, p, vdd, ramp_ps, load_ff)?;
        played.push(Playback {
            ramp_ps,
            load_ff,
            tphl_spice,
            tplh_spice,
            tphl_integrated,
            tplh_integrated,
        });
    }
    Ok(PlaybackReport {
        vm_spice: levels.vm,
        vm_integrated: law.vm,
        vil_spice: levels.vil,
        vih_spice: levels.vih,
        vol_spice: levels.vol,
        voh_spice: levels.voh,
        vil_integrated: law.vil,
        vih_integrated: law.vih,
        vol_integrated: law.vol,
        voh_integrated: law.voh,
        points: played,
    })
}

/// The playback gate: one line for V_M or any delay further than the limit from the integration.
pub fn compare(report: &PlaybackReport) -> Vec<String> {
    let mut misses = Vec::new();
    let vm_error = report.vm_error_pct();
    if !within_limit(vm_error) {
        misses.push(format!(
            "V_M {:.5} V in ngspice, {:.5} V integrated ({vm_error:+.3} %)",
            report.vm_spice, report.vm_integrated
        ));
    }
    for point in &report.points {
        let (tphl_error, tplh_error) = point.errors_pct();
        for (name, spice, integrated, error) in [
            ("tpHL", point.tphl_spice, point.tphl_integrated, tphl_error),
            ("tpLH", point.tplh_spice, point.tplh_integrated, tplh_error),
        ] {
            if !within_limit(error) {
                misses.push(format!(
                    "{name} at {} ps and {} fF: {spice:.4} ps in ngspice, {integrated:.4} ps integrated ({error:+.3} %)",
                    point.ramp_ps, point.load_ff
                ));
            }
        }
    }
    misses
}

#[cfg(test)]
mod tests {
    #[test]
    fn worst_delay_error_in_both_orders() {
        eprintln!("playback: the worst delay error is found whichever point comes first");
        let point = |load_ff: f64, spice: f64| super::Playback {
            ramp_ps: 5.0,
            load_ff,
            tphl_spice: spice,
            tplh_spice: 10.0,
            tphl_integrated: 10.0,
            tplh_integrated: 10.0,
        };
        let report = |points| super::PlaybackReport { points, ..levels_report() };
        let forward = report(vec![point(1.0, 10.05), point(2.0, 9.8)]).worst_delay_error();
        let backward = report(vec![point(2.0, 9.8), point(1.0, 10.05)]).worst_delay_error();
        assert_eq!(forward, backward);
        assert_eq!(forward.2, 2.0);
        assert!((forward.0 + 2.0).abs() < 1e-9, "{forward:?}");
        assert!(report(vec![point(1.0, f64::NAN), point(2.0, 9.8)]).worst_delay_error().0.is_nan());
    }

    use super::*;
    use crate::kit::{Corner, Kit};

    /// A report with made-up static levels and no transient points.
    fn levels_report() -> PlaybackReport {
        PlaybackReport {
            vm_spice: 0.33,
            vm_integrated: 0.33,
            vil_spice: 0.29,
            vih_spice: 0.38,
            vol_spice: 0.001,
            voh_spice: 0.699,
            vil_integrated: 0.28,
            vih_integrated: 0.39,
            vol_integrated: 0.0,
            voh_integrated: 0.7,
            points: Vec::new(),
        }
    }

    const VDD: f64 = 0.7;
    const LOADS: [f64; 3] = [0.72, 5.76, 46.08];
    const RAMPS: [f64; 2] = [5.0, 100.0];

    fn law(k_per_fin: f64, vth: f64, lambda: f64) -> SquareLaw {
        SquareLaw {
            k_per_fin,
            vth,
            lambda,
        }
    }

    /// Parameters of one `.model` line of a card.
    fn model(text: &str, name: &str) -> BTreeMap<String, String> {
        let line = text
            .lines()
            .find(|line| line.starts_with(&format!(".model {name} ")))
            .unwrap_or_else(|| panic!("no model {name} in\n{text}"));
        line.split_whitespace()
            .skip(3)
            .map(|field| {
                let (key, value) = field.split_once('=').expect("key=value");
                (key.to_string(), value.to_string())
            })
            .collect()
    }

    fn value(parameters: &BTreeMap<String, String>, key: &str) -> f64 {
        parameters[key].parse().unwrap()
    }

    #[test]
    fn step_like_ramp_matches_closed_form() {
        let (k_per_fin, vth, load_ff) = (200e-6, 0.25, 20.0);
        eprintln!("playback: symmetric inverter, K {k_per_fin} A/V², Vth {vth} V, 0.1 ps ramp, {load_ff} fF");
        let device = law(k_per_fin, vth, 0.0);
        let (tphl, tplh) = integrate_delays(&device, &device, VDD, 0.1, load_ff).unwrap();

        // Reference is the closed-form step discharge, saturated down to Vov and then linear down to vdd/2.
        let k_total = k_per_fin * INVERTER_FINS;
        let overdrive = VDD - vth;
        let capacitance = load_ff * 1e-15;
        let saturated = capacitance * (VDD - overdrive) / (0.5 * k_total * overdrive * overdrive);
        let linear = capacitance / (k_total * overdrive)
            * ((2.0 * overdrive - 0.5 * VDD) / (0.5 * VDD)).ln();
        let closed = (saturated + linear) * 1e12;
        eprintln!("playback: tpHL {tphl:.4} ps, tpLH {tplh:.4} ps, closed form {closed:.4} ps");
        assert!(((tphl - closed) / closed).abs() < 0.005);
        assert!(((tplh - closed) / closed).abs() < 0.005);
    }

    #[test]
    fn unequal_devices_in_both_orders() {
        eprintln!("playback: strong n and weak p, then swapped");
        let strong = law(300e-6, 0.2, 0.4);
        let weak = law(120e-6, 0.25, 0.9);
        let (tphl, tplh) = integrate_delays(&strong, &weak, VDD, 5.0, 5.76).unwrap();
        let (swapped_tphl, swapped_tplh) =
            integrate_delays(&weak, &strong, VDD, 5.0, 5.76).unwrap();
        eprintln!(
            "playback: {tphl:.6}/{tplh:.6} ps and swapped {swapped_tphl:.6}/{swapped_tplh:.6} ps"
        );
        assert!(tphl < tplh);
        assert!(((tphl - swapped_tplh) / tphl).abs() < 1e-6);
        assert!(((tplh - swapped_tphl) / tplh).abs() < 1e-6);
    }

    #[test]
    fn short_hold_and_dead_inverter_fail() {
        eprintln!("playback: a device far too weak to settle within the hold");
        let normal = law(200e-6, 0.25, 0.3);
        let feeble = law(1e-9, 0.25, 0.3);
        let error = integrate_delays(&normal, &feeble, VDD, 5.0, 5.76).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("never crossed"));
        let slow = law(20e-6, 0.25, 0.3);
        let error = integrate_delays(&slow, &normal, VDD, 5.0, 5.76).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("hold is too short"));

        eprintln!("playback: thresholds above vdd, a zero load, a NaN ramp");
        let dead = law(200e-6, 0.9, 0.3);
        let error = integrate_delays(&dead, &dead, VDD, 5.0, 5.76).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("neither device conducts"));
        assert!(integrate_delays(&normal, &normal, VDD, 5.0, 0.0).is_err());
        assert!(integrate_delays(&normal, &normal, VDD, f64::NAN, 5.76).is_err());
    }

    #[test]
    fn card_round_trip() {
        eprintln!("playback: card for made-up laws with a negative n threshold");
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("devices/tt/SL.lvl1.sp");
        let n = law(119.2e-6, -0.0791, 0.5313);
        let p = law(91.9e-6, 0.2135, 1.1891);
        let text = write_card(&path, Flavour::SL, "tt", 25.0, &n, &p).unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
        let first = text.lines().next().unwrap();
        eprintln!("playback: {first}");
        assert!(first.starts_with("* Generated by prinvo devices from the fitted square law"));
        assert!(first.contains("flavour SL") && first.contains("corner tt"));

        let n_card = model(&text, "playback_n");
        let p_card = model(&text, "playback_p");
        assert!(text.contains(".model playback_n nmos level=1 "));
        assert!(text.contains(".model playback_p pmos level=1 "));
        assert_eq!(value(&n_card, "kp"), 119.2e-6);
        assert_eq!(value(&n_card, "vto"), -0.0791);
        assert_eq!(value(&n_card, "lambda"), 0.5313);
        assert_eq!(value(&p_card, "kp"), 91.9e-6);
        assert_eq!(value(&p_card, "vto"), -0.2135);
        assert_eq!(value(&p_card, "lambda"), 1.1891);
        assert_eq!(value(&p_card, "tnom"), 25.0);
        for key in [
            "gamma", "cgso", "cgdo", "cgbo", "cbd", "cbs", "cj", "cjsw", "is",
        ] {
            assert_eq!(value(&n_card, key), 0.0, "{key}");
            assert_eq!(value(&p_card, key), 0.0, "{key}");
        }
        assert!(!text.to_ascii_lowercase().contains("tox="));

        eprintln!("playback: negative p threshold magnitude gives a positive VTO");
        let depleted = law(91.9e-6, -0.0297, 1.1891);
        let text = write_card(&path, Flavour::SL, "tt", 25.0, &n, &depleted).unwrap();
        assert_eq!(value(&model(&text, "playback_p"), "vto"), 0.0297);
    }

    #[test]
    fn garbled_card_inputs_fail() {
        eprintln!("playback: NaN K, zero K, a corner with a newline, a path under a file");
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("R.lvl1.sp");
        let good = law(228.2e-6, 0.2011, 0.3753);
        let error = write_card(
            &path,
            Flavour::R,
            "tt",
            25.0,
            &law(f64::NAN, 0.2, 0.3),
            &good,
        )
        .unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("n K"));
        assert!(write_card(&path, Flavour::R, "tt", 25.0, &good, &law(0.0, 0.2, 0.3)).is_err());
        assert!(write_card(&path, Flavour::R, "tt\n.end", 25.0, &good, &good).is_err());
        std::fs::write(folder.path().join("file"), "").unwrap();
        let error = write_card(
            &folder.path().join("file/R.lvl1.sp"),
            Flavour::R,
            "tt",
            25.0,
            &good,
            &good,
        )
        .unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(!path.exists());
    }

    fn record(pairs: &[(&str, f64)]) -> std::result::Result<BTreeMap<String, f64>, String> {
        Ok(pairs
            .iter()
            .map(|(key, value)| (key.to_string(), *value))
            .collect())
    }

    #[test]
    fn bench_results_read_and_checked() {
        eprintln!("playback: V_M and two points read from their records");
        let points = [(5.0, 0.72), (100.0, 5.76)];
        let sweep = [
            ("vm", 0.33),
            ("vil", 0.28),
            ("vih", 0.39),
            ("vol", 2e-9),
            ("voh", 0.7),
        ];
        let results = || {
            vec![
                record(&sweep),
                record(&[("k", 0.0), ("tphl", 2e-12), ("tplh", 3e-12)]),
                record(&[("k", 1.0), ("tphl", 4e-12), ("tplh", 5e-12)]),
            ]
        };
        let (levels, delays) = read_bench(results(), &points).unwrap();
        assert_eq!(
            (levels.vm, levels.vil, levels.vih, levels.vol, levels.voh),
            (0.33, 0.28, 0.39, 2e-9, 0.7)
        );
        assert!((delays[1].0 - 4.0).abs() < 1e-12 && (delays[1].1 - 5.0).abs() < 1e-12);

        eprintln!("playback: a failed point, a missing field, a short and a misordered list");
        let mut failed = results();
        failed[2] = Err("measure tplh out of interval".into());
        let error = read_bench(failed, &points).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("100 ps and 5.76 fF"));
        let mut missing = results();
        missing[0] = record(&[("v", 0.33)]);
        let error = read_bench(missing, &points).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("no vm"));

        eprintln!("playback: a DC sweep line without vil, and one with V_IL and V_IH swapped");
        let mut no_vil = results();
        no_vil[0] = record(&[sweep[0], sweep[2], sweep[3], sweep[4]]);
        let error = read_bench(no_vil, &points).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("has no vil"));
        let mut swapped = results();
        swapped[0] = record(&[sweep[0], ("vil", 0.39), ("vih", 0.28), sweep[3], sweep[4]]);
        let error = read_bench(swapped, &points).unwrap_err();
        eprintln!("playback: {error:#}");
        assert!(format!("{error:#}").contains("out of order"));
        assert!(read_bench(results()[..2].to_vec(), &points).is_err());
        let mut misordered = results();
        misordered.swap(1, 2);
        assert!(read_bench(misordered, &points).is_err());
    }

    #[test]
    fn noise_margin_errors() {
        eprintln!("playback: NM_L and NM_H errors at one made-up point");
        let report = levels_report();
        let (nm_l, nm_h) = (report.nm_l_error_pct(), report.nm_h_error_pct());
        eprintln!("playback: NM_L {nm_l:+.6} %, NM_H {nm_h:+.6} %");
        // NM_L is 0.289 V against 0.28 V and NM_H 0.319 V against 0.31 V
        assert!((nm_l - 100.0 * 0.009 / 0.28).abs() < 1e-9);
        assert!((nm_h - 100.0 * 0.009 / 0.31).abs() < 1e-9);

        eprintln!("playback: V_IL and V_IH swapped on the ngspice side");
        let swapped = PlaybackReport {
            vil_spice: report.vih_spice,
            vih_spice: report.vil_spice,
            ..levels_report()
        };
        let (nm_l, nm_h) = (swapped.nm_l_error_pct(), swapped.nm_h_error_pct());
        eprintln!("playback: NM_L {nm_l:+.3} %, NM_H {nm_h:+.3} %");
        assert!((nm_l - 100.0 * (0.379 - 0.28) / 0.28).abs() < 1e-9);
        assert!((nm_h - 100.0 * (0.409 - 0.31) / 0.31).abs() < 1e-9);

        eprintln!("playback: the noise margins are reported and leave the gate alone");
        let far = PlaybackReport {
            vil_spice: 0.2,
            vih_spice: 0.5,
            ..levels_report()
        };
        assert!(far.nm_l_error_pct() < -25.0 && far.nm_h_error_pct() < -35.0);
        assert!(compare(&far).is_empty());
    }

    #[test]
    fn report_round_trips_through_toml() {
        eprintln!("playback: a report with static levels and one point written to TOML and read back");
        let written = report(1.0, 1.0, 1.0);
        let text = toml::to_string(&written).unwrap();
        assert!(text.contains("vil_spice") && text.contains("voh_integrated"));
        let read: PlaybackReport = toml::from_str(&text).unwrap();
        assert_eq!(read, written);
    }

    fn report(vm_scale: f64, tphl_scale: f64, tplh_scale: f64) -> PlaybackReport {
        PlaybackReport {
            vm_spice: 0.33 * vm_scale,
            points: vec![Playback {
                ramp_ps: 5.0,
                load_ff: 5.76,
                tphl_spice: 10.0 * tphl_scale,
                tplh_spice: -2.0 * tplh_scale,
                tphl_integrated: 10.0,
                tplh_integrated: -2.0,
            }],
            ..levels_report()
        }
    }

    #[test]
    fn limit_edges() {
        eprintln!("playback: 0.99 % off passes and 1.01 % off fails, above and below, for V_M and both delays");
        for scale in [1.0099, 0.9901] {
            assert!(compare(&report(scale, 1.0, 1.0)).is_empty());
            assert!(compare(&report(1.0, scale, 1.0)).is_empty());
            assert!(compare(&report(1.0, 1.0, scale)).is_empty());
        }
        for scale in [1.0101, 0.9899] {
            let misses = compare(&report(scale, 1.0, 1.0));
            assert!(
                misses.len() == 1 && misses[0].starts_with("V_M"),
                "{misses:?}"
            );
            let misses = compare(&report(1.0, scale, 1.0));
            assert!(
                misses.len() == 1 && misses[0].starts_with("tpHL"),
                "{misses:?}"
            );
            let misses = compare(&report(1.0, 1.0, scale));
            assert!(
                misses.len() == 1 && misses[0].starts_with("tpLH"),
                "{misses:?}"
            );
        }

        eprintln!("playback: a NaN delay and a zero integration are misses");
        let mut broken = report(1.0, 1.0, 1.0);
        broken.points[0].tphl_spice = f64::NAN;
        broken.points[0].tplh_integrated = 0.0;
        assert_eq!(compare(&broken).len(), 2);
    }

    #[test]
    fn fitted_laws_play_back() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
        let corner = Corner::tt();
        let build = tempfile::tempdir().unwrap();
        let simulator =
            Simulator::new(&kit, &corner, build.path()).unwrap_or_else(|error| panic!("{error:#}"));
        let points: Vec<(f64, f64)> = RAMPS
            .iter()
            .flat_map(|&ramp| LOADS.iter().map(move |&load| (ramp, load)))
            .collect();
        let flavours = [
            (
                Flavour::R,
                law(228.2e-6, 0.2011, 0.3753),
                law(161.2e-6, 0.2135, 0.9582),
            ),
            (
                Flavour::SL,
                law(119.2e-6, -0.0791, 0.5313),
                law(91.9e-6, -0.0297, 1.1891),
            ),
        ];

        let mut misses = Vec::new();
        for (flavour, n, p) in flavours {
            eprintln!(
                "playback: {} card and bench, vdd {VDD} V, 25 C",
                flavour.name()
            );
            let card_path = build
                .path()
                .join(format!("devices/tt/{}.lvl1.sp", flavour.name()));
            let card = write_card(&card_path, flavour, "tt", 25.0, &n, &p).unwrap();
            let played = play(
                root, &simulator, &card_path, &card, &n, &p, VDD, 25.0, &points,
            )
            .unwrap_or_else(|error| panic!("{error:#}"));
            eprintln!(
                "playback: {} V_M {:.5} V ngspice, {:.5} V integrated ({:+.4} %)",
                flavour.name(),
                played.vm_spice,
                played.vm_integrated,
                played.vm_error_pct()
            );
            eprintln!(
                "playback: {} V_IL {:.5}/{:.5} V, V_IH {:.5}/{:.5} V, V_OL {:.3e}/{:.3e} V, V_OH {:.5}/{:.5} V, \
                 NM_L {:+.4} %, NM_H {:+.4} %",
                flavour.name(),
                played.vil_spice,
                played.vil_integrated,
                played.vih_spice,
                played.vih_integrated,
                played.vol_spice,
                played.vol_integrated,
                played.voh_spice,
                played.voh_integrated,
                played.nm_l_error_pct(),
                played.nm_h_error_pct()
            );
            for point in &played.points {
                let (tphl_error, tplh_error) = point.errors_pct();
                eprintln!(
                    "playback: {} {} ps {} fF tpHL {:.4}/{:.4} ps ({tphl_error:+.4} %), tpLH {:.4}/{:.4} ps ({tplh_error:+.4} %)",
                    flavour.name(),
                    point.ramp_ps,
                    point.load_ff,
                    point.tphl_spice,
                    point.tphl_integrated,
                    point.tplh_spice,
                    point.tplh_integrated
                );
            }
            misses.extend(
                compare(&played)
                    .into_iter()
                    .map(|line| format!("{} {line}", flavour.name())),
            );
        }
        assert!(misses.is_empty(), "playback misses:\n{}", misses.join("\n"));
    }

    #[test]
    fn flipped_pmos_sign_misses() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().unwrap_or_else(|error| panic!("{error:#}"));
        let build = tempfile::tempdir().unwrap();
        let simulator = Simulator::new(&kit, &Corner::tt(), build.path())
            .unwrap_or_else(|error| panic!("{error:#}"));
        let n = law(228.2e-6, 0.2011, 0.3753);
        let p = law(161.2e-6, 0.2135, 0.9582);

        eprintln!("playback: R card written with a positive p VTO, played against the true law");
        let flipped = law(p.k_per_fin, -p.vth, p.lambda);
        let card_path = build.path().join("devices/tt/R.lvl1.sp");
        let card = write_card(&card_path, Flavour::R, "tt", 25.0, &n, &flipped).unwrap();
        let played = play(
            root,
            &simulator,
            &card_path,
            &card,
            &n,
            &p,
            VDD,
            25.0,
            &[(5.0, 5.76)],
        )
        .unwrap_or_else(|error| panic!("{error:#}"));
        let misses = compare(&played);
        for line in &misses {
            eprintln!("playback: {line}");
        }
        assert!(
            misses.iter().any(|line| line.starts_with("V_M")),
            "{misses:?}"
        );
        assert!(
            misses.iter().any(|line| line.starts_with("tpLH")),
            "{misses:?}"
        );
    }
}
