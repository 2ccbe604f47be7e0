//! Arc delay and transition models

use std::f64::consts::LN_2;

use crate::kit::waveform::Waveform;
use anyhow::{bail, ensure, Result};
use serde::{Deserialize, Serialize};

use super::optimize::nelder_mead;

/// Fitted parameter ranges (fF for Cp, dimensionless for k1 and k2).
const CP_RANGE: (f64, f64) = (0.0, 10.0);
const K1_RANGE: (f64, f64) = (1e-3, 1e2);
const K2_RANGE: (f64, f64) = (1e-3, 1e2);

/// k2 of the gain-limited form stays below 1/2, so its power-law part grows slower than s and the
/// slow-input limit is s/G.
const GAIN_K2_RANGE: (f64, f64) = (1e-3, 0.45);

/// Fixed starting values of the fit.
const CP_STARTS: [f64; 1] = [1.0];
const K1_STARTS: [f64; 2] = [0.3, 1.0];
const K2_STARTS: [f64; 3] = [0.3, 1.0, 3.0];

/// Iteration budget of one Nelder-Mead run, and the number of restarts from its result.
const ITERATIONS: usize = 1500;
const RESTARTS: usize = 4;

/// Simplex size of every run, in the reparametrised coordinates (rad).
const SIMPLEX_STEP: f64 = 0.3;

/// A start has settled when a restart lowers its sum of squared relative errors by no more than
/// this share of the sum plus this floor.
const SETTLE_RELATIVE: f64 = 1e-9;
const SETTLE_FLOOR: f64 = 1e-16;

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum DelayForm {
    /// ln2·τ + k1·s·τ/(τ + k2·s)
    Saturating,
    /// ln2·τ·(1 + (k1·s/τ)^2)^k2
    PowerLaw,
    /// ln2·τ + k1·s·sqrt(τ/(τ + k2·s))
    RootSaturating,
    /// ln2·τ + k1·τ·ln(1 + k2·s/τ)
    Logarithmic,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum TransitionForm {
    /// T·τ·(1 + (k1·s/τ)^2)^k2
    PowerLaw,
    /// T·τ + k1·s·τ/(τ + k2·s)
    Saturating,
    /// hypot(T·τ, k1·s) + k2·s
    Hypot,
    /// T·τ·(1 + (k1·s/τ)^2)^k2 + s/G. A fast input gives T·τ. A slow input makes the output
    /// follow the DC transfer curve, which takes s/G, while the output's own slewing (the power-law
    /// part, k2 below 1/2) grows slower than s and adds to it.
    GainLimited,
    /// T·τ + k1·s·(τ + k2·s/G)/(τ + s/G). A light load, whose τ is short against s/G (the time the
    /// input takes through the stage's high-gain region), adds k1·k2·s, and a heavy load adds k1·s,
    /// so a slow input's share of the edge can fall or rise with the load.
    Crossover,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum Table {
    Delay(DelayForm),
    Transition(TransitionForm),
}

impl Table {
    pub fn all_delay() -> Vec<Table> {
        vec![
            Table::Delay(DelayForm::Saturating),
            Table::Delay(DelayForm::PowerLaw),
            Table::Delay(DelayForm::RootSaturating),
            Table::Delay(DelayForm::Logarithmic),
        ]
    }

    pub fn all_transition() -> Vec<Table> {
        vec![
            Table::Transition(TransitionForm::PowerLaw),
            Table::Transition(TransitionForm::Saturating),
            Table::Transition(TransitionForm::Hypot),
            Table::Transition(TransitionForm::GainLimited),
            Table::Transition(TransitionForm::Crossover),
        ]
    }

    pub fn label(&self) -> &'static str {
        match self {
            Table::Delay(DelayForm::Saturating) => "delay-saturating",
            Table::Delay(DelayForm::PowerLaw) => "delay-power-law",
            Table::Delay(DelayForm::RootSaturating) => "delay-root-saturating",
            Table::Delay(DelayForm::Logarithmic) => "delay-logarithmic",
            Table::Transition(TransitionForm::PowerLaw) => "transition-power-law",
            Table::Transition(TransitionForm::Saturating) => "transition-saturating",
            Table::Transition(TransitionForm::Hypot) => "transition-hypot",
            Table::Transition(TransitionForm::GainLimited) => "transition-gain-limited",
            Table::Transition(TransitionForm::Crossover) => "transition-crossover",
        }
    }

    pub fn is_delay(&self) -> bool {
        matches!(self, Table::Delay(_))
    }

    fn uses_gain(&self) -> bool {
        matches!(self, Table::Transition(TransitionForm::GainLimited | TransitionForm::Crossover))
    }

    fn k_ranges(&self) -> [(f64, f64); 2] {
        if matches!(self, Table::Transition(TransitionForm::GainLimited)) {
            [K1_RANGE, GAIN_K2_RANGE]
        } else {
            [K1_RANGE, K2_RANGE]
        }
    }
}

/// Share of the input's swing at which the input crosses V_M.
fn threshold_share(vm: f64, vdd: f64, input_rising: bool) -> Result<f64> {
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "threshold shift: VDD is {vdd} V, expected a positive finite value"
    );
    ensure!(
        vm.is_finite() && vm > 0.0 && vm < vdd,
        "threshold shift: V_M is {vm} V, expected a value between 0 and VDD ({vdd} V)"
    );
    Ok(if input_rising { vm / vdd } else { 1.0 - vm / vdd })
}

/// Delay added per ps of input transition because the stage switches at its own V_M rather than
/// at VDD/2: the input's time from its 50 % crossing to V_M.
pub fn threshold_shift(vm: f64, vdd: f64, input_rising: bool, input: &Waveform) -> Result<f64> {
    let share = threshold_share(vm, vdd, input_rising)?;
    Ok(input.time_at(share)? - input.time_at(0.5)?)
}

/// Output transition per ps of input transition at a slow input, where the output edge is the
/// input's edge through V_M divided by the stage's gain there: `0.8 · w'(V_M) / G`.
pub fn slow_input_slope(vm: f64, vdd: f64, input_rising: bool, gain: f64, input: &Waveform) -> Result<f64> {
    ensure!(gain.is_finite() && gain > 1.0, "stage gain is {gain}, expected a finite value above 1");
    let share = threshold_share(vm, vdd, input_rising)?;
    Ok(0.8 * input.slope_at(share)? / gain)
}

/// Input edge of a single-stage arc, from its output edge and unateness. A multi-stage arc passes
/// the input edge of its first stage to `threshold_shift` instead.
pub fn input_rises(output_rises: bool, negative_unate: bool) -> bool {
    output_rises != negative_unate
}

/// Parts of an arc model taken from the device level, never fitted.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Fixed {
    /// Output resistance (kΩ)
    pub r_kohm: f64,
    /// Transition factor
    pub t_factor: f64,
    /// Threshold shift of a delay table (ps per ps of input transition), zero without the term
    pub shift: f64,
    /// Gain-limited form only: the stage's small-signal gain at V_M over the input's slope there
    /// (0.8·w', 1 for a straight ramp), so that s / gain is the output transition at a slow input
    pub gain: Option<f64>,
}

/// Arc model with τ = R·(C + Cp). R in kΩ, C and Cp in fF, values in ps.
#[derive(Clone, Copy, Debug, Serialize, Deserialize)]
pub struct ArcModel {
    pub table: Table,
    pub r_kohm: f64,
    pub t_factor: f64,
    /// Added to a delay as shift·s. Zero on every transition table.
    pub shift: f64,
    /// Effective gain of the gain-limited form, as in `Fixed`
    pub gain: Option<f64>,
    pub cp_ff: f64,
    pub k1: f64,
    pub k2: f64,
}

impl ArcModel {
    /// Delay or output transition in ps for input transition `s_ps` and load `c_ff`.
    ///
    /// The gain-limited and crossover forms give NaN when the model holds no gain.
    pub fn eval(&self, s_ps: f64, c_ff: f64) -> f64 {
        let tau = self.r_kohm * (c_ff + self.cp_ff);
        let s = s_ps;
        let (k1, k2) = (self.k1, self.k2);
        let value = match self.table {
            Table::Delay(DelayForm::Saturating) => LN_2 * tau + k1 * s * tau / (tau + k2 * s),
            Table::Delay(DelayForm::PowerLaw) => {
                LN_2 * tau * (1.0 + (k1 * s / tau).powi(2)).powf(k2)
            }
            Table::Delay(DelayForm::RootSaturating) => {
                LN_2 * tau + k1 * s * (tau / (tau + k2 * s)).sqrt()
            }
            Table::Delay(DelayForm::Logarithmic) => LN_2 * tau + k1 * tau * (k2 * s / tau).ln_1p(),
            Table::Transition(TransitionForm::PowerLaw) => {
                self.t_factor * tau * (1.0 + (k1 * s / tau).powi(2)).powf(k2)
            }
            Table::Transition(TransitionForm::Saturating) => {
                self.t_factor * tau + k1 * s * tau / (tau + k2 * s)
            }
            Table::Transition(TransitionForm::Hypot) => {
                (self.t_factor * tau).hypot(k1 * s) + k2 * s
            }
            Table::Transition(TransitionForm::GainLimited) => match self.gain {
                Some(gain) => {
                    self.t_factor * tau * (1.0 + (k1 * s / tau).powi(2)).powf(k2) + s / gain
                }
                None => f64::NAN,
            },
            Table::Transition(TransitionForm::Crossover) => match self.gain {
                Some(gain) => self.t_factor * tau + k1 * s * (tau + k2 * s / gain) / (tau + s / gain),
                None => f64::NAN,
            },
        };
        value + self.shift * s
    }

    pub fn describe(&self) -> String {
        let formula = match self.table {
            Table::Delay(DelayForm::Saturating) => "ln2·τ + k1·s·τ/(τ + k2·s)",
            Table::Delay(DelayForm::PowerLaw) => "ln2·τ·(1 + (k1·s/τ)^2)^k2",
            Table::Delay(DelayForm::RootSaturating) => "ln2·τ + k1·s·sqrt(τ/(τ + k2·s))",
            Table::Delay(DelayForm::Logarithmic) => "ln2·τ + k1·τ·ln(1 + k2·s/τ)",
            Table::Transition(TransitionForm::PowerLaw) => "T·τ·(1 + (k1·s/τ)^2)^k2",
            Table::Transition(TransitionForm::Saturating) => "T·τ + k1·s·τ/(τ + k2·s)",
            Table::Transition(TransitionForm::Hypot) => "hypot(T·τ, k1·s) + k2·s",
            Table::Transition(TransitionForm::GainLimited) => "T·τ·(1 + (k1·s/τ)^2)^k2 + s/G",
            Table::Transition(TransitionForm::Crossover) => "T·τ + k1·s·(τ + k2·s/G)/(τ + s/G)",
        };
        if self.shift != 0.0 {
            format!("{formula} + m·s (m = {:.5})", self.shift)
        } else {
            formula.to_string()
        }
    }
}

/// A two-stage arc. The first stage drives the inner node alone (no output load, Cp being the
/// fitted inner load), and the second stage takes the first stage's modelled output edge as its
/// input transition. A delay is the sum of both stage delays; a transition is the second stage's.
#[derive(Clone, Copy, Debug, Serialize, Deserialize)]
pub struct StagedModel {
    pub first_delay: ArcModel,
    pub first_transition: ArcModel,
    pub second: ArcModel,
}

impl StagedModel {
    pub fn new(first_delay: ArcModel, first_transition: ArcModel, second: ArcModel) -> Result<StagedModel> {
        ensure!(first_delay.table.is_delay(), "the first stage's delay model holds a {} form", first_delay.table.label());
        ensure!(!first_transition.table.is_delay(), "the first stage's edge model holds a {} form", first_transition.table.label());
        Ok(StagedModel { first_delay, first_transition, second })
    }

    /// Transition of the inner node, in ps.
    pub fn inner_transition(&self, s_ps: f64) -> f64 {
        self.first_transition.eval(s_ps, 0.0)
    }

    pub fn eval(&self, s_ps: f64, c_ff: f64) -> f64 {
        let second = self.second.eval(self.inner_transition(s_ps), c_ff);
        if self.second.table.is_delay() {
            self.first_delay.eval(s_ps, 0.0) + second
        } else {
            second
        }
    }
}

/// The model of one written table: one stage, two in series, or the largest value over the
/// side states of a default group.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum TableModel {
    Single(ArcModel),
    Staged(StagedModel),
    Worst(Vec<TableModel>),
}

impl TableModel {
    pub fn eval(&self, s_ps: f64, c_ff: f64) -> f64 {
        match self {
            TableModel::Single(model) => model.eval(s_ps, c_ff),
            TableModel::Staged(model) => model.eval(s_ps, c_ff),
            TableModel::Worst(models) => {
                // a NaN of any state, or no state at all, gives NaN, which no check passes
                let values: Vec<f64> = models.iter().map(|model| model.eval(s_ps, c_ff)).collect();
                if values.is_empty() || values.iter().any(|value| value.is_nan()) {
                    f64::NAN
                } else {
                    values.into_iter().fold(f64::NEG_INFINITY, f64::max)
                }
            }
        }
    }
}

/// One simulated arc value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub s_ps: f64,
    pub c_ff: f64,
    pub value_ps: f64,
}

/// Fit Cp, k1 and k2 of `table` to the samples with the device parts held fixed.
///
/// The sum of squared relative errors, each taken against at least `FIT_FLOOR_PS`, is minimised
/// from a fixed set of starts, and equal sums are broken by the smaller maximum relative error.
pub fn fit(table: Table, fixed: Fixed, samples: &[Sample]) -> Result<ArcModel> {
    fit_with_restarts(table, fixed, samples, RESTARTS)
}

fn fit_with_restarts(
    table: Table,
    fixed: Fixed,
    samples: &[Sample],
    restarts: usize,
) -> Result<ArcModel> {
    let label = table.label();
    ensure!(!samples.is_empty(), "{label}: no samples to fit");
    check_fixed(table, &fixed)?;
    for (i, sample) in samples.iter().enumerate() {
        let valid = sample.s_ps.is_finite()
            && sample.s_ps >= 0.0
            && sample.c_ff.is_finite()
            && sample.c_ff >= 0.0
            && sample.value_ps.is_finite()
            && (sample.value_ps > 0.0 || matches!(table, Table::Delay(_)));
        if !valid {
            bail!("{label}: sample {i} is out of range: {sample:?}");
        }
    }

    let [k1_range, k2_range] = table.k_ranges();
    let model_at = |u: &[f64]| ArcModel {
        table,
        r_kohm: fixed.r_kohm,
        t_factor: fixed.t_factor,
        shift: fixed.shift,
        gain: fixed.gain,
        cp_ff: bounded(u[0], CP_RANGE),
        k1: log_bounded(u[1], k1_range),
        k2: log_bounded(u[2], k2_range),
    };
    let squared_error = |u: &[f64]| {
        let model = model_at(u);
        samples
            .iter()
            .map(|sample| relative_error(&model, sample).powi(2))
            .sum::<f64>()
    };

    // Run every start, restarting each from its own result until a restart gains nothing
    let mut best: Option<(f64, f64, bool, ArcModel)> = None;
    for &cp in &CP_STARTS {
        for &k1 in &K1_STARTS {
            for &k2 in &K2_STARTS {
                let mut point = vec![
                    unbounded(cp, CP_RANGE),
                    log_unbounded(k1, k1_range),
                    log_unbounded(k2, k2_range),
                ];
                let mut value = f64::INFINITY;
                let mut settled = false;
                for _ in 0..=restarts {
                    let (next, next_value) =
                        nelder_mead(squared_error, &point, &[SIMPLEX_STEP; 3], ITERATIONS);
                    settled = next_value >= value - (SETTLE_RELATIVE * value + SETTLE_FLOOR);
                    point = next;
                    value = next_value;
                    if settled {
                        break;
                    }
                }

                let model = model_at(&point);
                let largest = samples
                    .iter()
                    .map(|sample| relative_error(&model, sample).abs())
                    .fold(0.0, f64::max);
                let better = match &best {
                    None => true,
                    Some((best_value, best_largest, _, _)) => {
                        value < *best_value || (value == *best_value && largest < *best_largest)
                    }
                };
                if value.is_finite() && better {
                    best = Some((value, largest, settled, model));
                }
            }
        }
    }

    match best {
        None => bail!("{label}: the model is not finite at every sample from any start"),
        Some((value, _, false, _)) => bail!(
            "{label}: the fit did not settle within {restarts} restarts (sum of squared relative errors {value:.3e})"
        ),
        Some((_, _, true, model)) => Ok(model),
    }
}

// Check the device parts against the needs of the form
fn check_fixed(table: Table, fixed: &Fixed) -> Result<()> {
    let label = table.label();
    ensure!(
        fixed.r_kohm.is_finite() && fixed.r_kohm > 0.0,
        "{label}: R is {} kΩ, expected a positive finite value",
        fixed.r_kohm
    );
    if table.is_delay() {
        ensure!(
            fixed.t_factor.is_finite(),
            "{label}: T is not finite ({})",
            fixed.t_factor
        );
        ensure!(
            fixed.shift.is_finite(),
            "{label}: threshold shift is not finite ({})",
            fixed.shift
        );
    } else {
        ensure!(
            fixed.t_factor.is_finite() && fixed.t_factor > 0.0,
            "{label}: T is {}, expected a positive finite value",
            fixed.t_factor
        );
        ensure!(
            fixed.shift == 0.0,
            "{label}: a transition table takes no threshold shift, got {}",
            fixed.shift
        );
    }
    match fixed.gain {
        Some(gain) => ensure!(
            gain.is_finite() && gain > 1.0,
            "{label}: stage gain is {gain}, expected a finite value above 1"
        ),
        None => ensure!(
            !table.uses_gain(),
            "{label}: the form needs the stage gain at V_M"
        ),
    }
    Ok(())
}

/// Smallest magnitude that a reported relative error is taken against, in ps. A slow input into a
/// light load can give a delay near zero or below it, where a plain relative error has no scale.
pub const RELATIVE_FLOOR_PS: f64 = 1.0;

/// Smallest magnitude that the fit takes an error relative to, in ps. Below 40 ps the bound allows
/// 2 ps, and a fit that held a 10 ps value to 5 % would give away values near 40 ps, such as slow
/// inputs into light loads. Below 20 ps a value still weighs twice what the bound gives it, because
/// small delays add up along a path.
pub const FIT_FLOOR_PS: f64 = 20.0;

fn relative_error(model: &ArcModel, sample: &Sample) -> f64 {
    (model.eval(sample.s_ps, sample.c_ff) - sample.value_ps) / sample.value_ps.abs().max(FIT_FLOOR_PS)
}

// Map an unconstrained coordinate onto a closed range through a sine, so the simplex never
// leaves the range and needs no penalty.
fn bounded(u: f64, (low, high): (f64, f64)) -> f64 {
    low + (high - low) * 0.5 * (1.0 + u.sin())
}

fn unbounded(x: f64, (low, high): (f64, f64)) -> f64 {
    (2.0 * (x - low) / (high - low) - 1.0)
        .clamp(-1.0, 1.0)
        .asin()
}

fn log_bounded(u: f64, (low, high): (f64, f64)) -> f64 {
    bounded(u, (low.ln(), high.ln())).exp()
}

fn log_unbounded(x: f64, (low, high): (f64, f64)) -> f64 {
    unbounded(x.ln(), (low.ln(), high.ln()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const TRANSITIONS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const LOADS: [f64; 7] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];


    fn known(table: Table) -> ArcModel {
        let (cp_ff, k1, k2) = match table {
            Table::Delay(DelayForm::Saturating) => (1.2, 0.35, 0.8),
            Table::Delay(DelayForm::PowerLaw) => (0.9, 0.9, 0.45),
            Table::Delay(DelayForm::RootSaturating) => (1.6, 0.3, 1.5),
            Table::Delay(DelayForm::Logarithmic) => (0.5, 0.9, 0.35),
            Table::Transition(TransitionForm::PowerLaw) => (1.1, 0.6, 0.4),
            Table::Transition(TransitionForm::Saturating) => (0.7, 0.5, 0.7),
            Table::Transition(TransitionForm::Hypot) => (1.4, 0.45, 0.05),
            Table::Transition(TransitionForm::GainLimited) => (0.3, 0.3, 0.3),
            Table::Transition(TransitionForm::Crossover) => (0.6, 0.15, 0.4),
        };
        ArcModel {
            table,
            r_kohm: 1.8,
            t_factor: 2.1,
            shift: 0.0,
            gain: Some(16.9),
            cp_ff,
            k1,
            k2,
        }
    }

    fn fixed_of(model: &ArcModel) -> Fixed {
        Fixed {
            r_kohm: model.r_kohm,
            t_factor: model.t_factor,
            shift: model.shift,
            gain: model.gain,
        }
    }

    fn samples_of(model: &ArcModel) -> Vec<Sample> {
        TRANSITIONS
            .iter()
            .flat_map(|&s_ps| LOADS.iter().map(move |&c_ff| (s_ps, c_ff)))
            .map(|(s_ps, c_ff)| Sample {
                s_ps,
                c_ff,
                value_ps: model.eval(s_ps, c_ff),
            })
            .collect()
    }

    fn refit(truth: &ArcModel) -> ArcModel {
        let samples = samples_of(truth);
        let fitted = fit(truth.table, fixed_of(truth), &samples).unwrap();
        let largest = samples
            .iter()
            .map(|sample| relative_error(&fitted, sample).abs())
            .fold(0.0, f64::max);
        eprintln!(
            "arc fit: {} shift {} Cp {:.4} k1 {:.4} k2 {:.4}, max error {:.2e}",
            truth.table.label(),
            truth.shift,
            fitted.cp_ff,
            fitted.k1,
            fitted.k2,
            largest
        );
        assert!(
            largest < 1e-3,
            "{} refit misses by {largest}",
            truth.table.label()
        );
        assert_eq!(fitted.r_kohm, truth.r_kohm);
        assert_eq!(fitted.t_factor, truth.t_factor);
        assert_eq!(fitted.shift, truth.shift);
        assert_eq!(fitted.gain, truth.gain);
        fitted
    }

    #[test]
    fn two_stages_against_hand_values() {
        eprintln!("arc model: a two-stage delay and transition at 20 ps and 2 fF against a hand calculation");
        let stage = |table, r_kohm, t_factor, shift, cp_ff, k1, k2| ArcModel { table, r_kohm, t_factor, shift, gain: None, cp_ff, k1, k2 };
        let first_delay = stage(Table::Delay(DelayForm::Saturating), 2.0, 0.0, 0.0, 1.0, 0.5, 1.0);
        let first_transition = stage(Table::Transition(TransitionForm::PowerLaw), 2.0, 2.0, 0.0, 1.0, 0.5, 0.5);
        let second_delay = stage(Table::Delay(DelayForm::Saturating), 1.0, 0.0, 0.01, 0.5, 0.2, 2.0);
        let second_transition = stage(Table::Transition(TransitionForm::PowerLaw), 1.0, 1.5, 0.0, 0.5, 0.3, 0.4);

        // hand calculation. First stage: τ = 2 ps, delay ln2·2 + 0.5·20·2/22 = 2.29539, edge 4·sqrt(26) = 20.39608
        // second stage at 20.39608 ps: τ = 2.5 ps, delay 1.73287 + 0.23556 + 0.20396 = 2.17239,
        // edge 3.75·(1 + 2.44753^2)^0.4 = 8.16267
        let delay = StagedModel::new(first_delay, first_transition, second_delay).unwrap();
        let transition = StagedModel::new(first_delay, first_transition, second_transition).unwrap();
        assert!((delay.inner_transition(20.0) - 20.39608).abs() < 1e-4);
        assert!((delay.eval(20.0, 2.0) - (2.29539 + 2.17239)).abs() < 1e-4, "{}", delay.eval(20.0, 2.0));
        assert!((transition.eval(20.0, 2.0) - 8.16267).abs() < 1e-4, "{}", transition.eval(20.0, 2.0));

        eprintln!("arc model: stage models in the wrong slots fail");
        assert!(StagedModel::new(first_transition, first_transition, second_delay).is_err());
        assert!(StagedModel::new(first_delay, first_delay, second_delay).is_err());
    }

    #[test]
    fn forms_recovered() {
        eprintln!("arc fit: every form refitted from samples of known coefficients");
        for table in Table::all_delay()
            .into_iter()
            .chain(Table::all_transition())
        {
            refit(&known(table));
        }
    }

    #[test]
    fn delay_forms_recovered_with_shift() {
        eprintln!("arc fit: every delay form refitted with the threshold shift of V_M 0.3324 V, rising input");
        let shift = threshold_shift(0.3324, 0.7, true, &Waveform::ramp()).unwrap();

        // Use coefficients near an SL fall, which keep every delay positive under the shift
        for (table, cp_ff, k1, k2) in [
            (DelayForm::Saturating, 0.55, 0.23, 0.07),
            (DelayForm::PowerLaw, 0.46, 2.7, 0.16),
            (DelayForm::RootSaturating, 0.42, 0.47, 1.6),
            (DelayForm::Logarithmic, 0.47, 0.93, 0.32),
        ] {
            let truth = ArcModel {
                table: Table::Delay(table),
                r_kohm: 3.7,
                t_factor: 1.45,
                shift,
                gain: None,
                cp_ff,
                k1,
                k2,
            };
            refit(&truth);
        }
    }

    #[test]
    fn nine_point_fit() {
        eprintln!("arc fit: delay-saturating from nine training points");
        let truth = known(Table::Delay(DelayForm::Saturating));
        let samples: Vec<Sample> = samples_of(&truth)
            .into_iter()
            .filter(|sample| [5.0, 40.0, 320.0].contains(&sample.s_ps))
            .filter(|sample| [0.72, 5.76, 46.08].contains(&sample.c_ff))
            .collect();
        assert_eq!(samples.len(), 9);
        let fitted = fit(truth.table, fixed_of(&truth), &samples).unwrap();
        for s_ps in TRANSITIONS {
            for c_ff in LOADS {
                let error = (fitted.eval(s_ps, c_ff) / truth.eval(s_ps, c_ff) - 1.0).abs();
                assert!(error < 1e-3, "({s_ps}, {c_ff}) misses by {error}");
            }
        }
    }

    #[test]
    fn fit_error_floor() {
        eprintln!("arc fit: a 1 ps error weighs 1/20 at 9 ps and at 19.99 ps, 1/20.01 at 20.01 ps and 1/40 at 40 ps");
        let model = known(Table::Delay(DelayForm::Saturating));
        let value = model.eval(40.0, 5.76);
        let error = |measured_ps: f64| {
            let above = ArcModel { shift: (measured_ps + 1.0 - value) / 40.0, ..model };
            relative_error(&above, &Sample { s_ps: 40.0, c_ff: 5.76, value_ps: measured_ps })
        };
        for (measured_ps, expected) in [(9.0, 1.0 / 20.0), (19.99, 1.0 / 20.0), (20.01, 1.0 / 20.01), (40.0, 1.0 / 40.0)] {
            assert!((error(measured_ps) - expected).abs() < 1e-9, "{measured_ps} ps: {}", error(measured_ps));
        }
    }

    #[test]
    fn cp_stays_in_range() {
        eprintln!("arc fit: data needing Cp above 10 fF stops at the bound");
        let mut truth = known(Table::Delay(DelayForm::Saturating));
        truth.cp_ff = 25.0;
        let fitted = fit(truth.table, fixed_of(&truth), &samples_of(&truth)).unwrap();
        eprintln!("arc fit: Cp {:.4}", fitted.cp_ff);
        assert!(fitted.cp_ff <= 10.0 && fitted.cp_ff >= 0.0);
        assert!(fitted.k1 > 0.0 && fitted.k2 > 0.0);
    }

    #[test]
    fn threshold_shift_hand_value() {
        eprintln!("threshold shift: V_M 0.3324 V at VDD 0.7 V and s = 320 ps gives -10.06 ps rising, +10.06 ps falling");
        let rising = 320.0 * threshold_shift(0.3324, 0.7, true, &Waveform::ramp()).unwrap();
        let falling = 320.0 * threshold_shift(0.3324, 0.7, false, &Waveform::ramp()).unwrap();
        eprintln!("threshold shift: {rising:.4} ps rising, {falling:.4} ps falling");
        assert!((rising + 10.06).abs() < 0.005, "{rising}");
        assert!((falling - 10.06).abs() < 0.005, "{falling}");

        eprintln!("threshold shift: eval adds shift·s to a delay");
        let plain = known(Table::Delay(DelayForm::Logarithmic));
        let shifted = ArcModel {
            shift: rising / 320.0,
            ..plain
        };
        let added = shifted.eval(320.0, 0.72) - plain.eval(320.0, 0.72);
        assert!((added - rising).abs() < 1e-9, "{added}");
        assert_eq!(shifted.eval(0.0, 0.72), plain.eval(0.0, 0.72));
    }

    #[test]
    fn threshold_sign_follows_input_edge() {
        eprintln!("threshold shift: buffer cell_rise and inverter cell_fall share the sign, inverter cell_rise takes the other");
        let buffer_rise = input_rises(true, false);
        let inverter_fall = input_rises(false, true);
        let inverter_rise = input_rises(true, true);
        assert!(buffer_rise && inverter_fall && !inverter_rise);
        assert!(!input_rises(false, false));

        let shift = |input_rising| threshold_shift(0.3324, 0.7, input_rising, &Waveform::ramp()).unwrap();
        assert!(shift(buffer_rise) < 0.0);
        assert_eq!(shift(buffer_rise), shift(inverter_fall));
        assert_eq!(shift(buffer_rise), -shift(inverter_rise));

        eprintln!("threshold shift: V_M above VDD/2 turns every sign over");
        let high = threshold_shift(0.4, 0.7, buffer_rise, &Waveform::ramp()).unwrap();
        assert!(high > 0.0);
    }

    #[test]
    fn threshold_shift_limits() {
        eprintln!("threshold shift: V_M just inside and just outside 0 and VDD, bad VDD and ramp");
        assert!(threshold_shift(1e-6, 0.7, true, &Waveform::ramp()).is_ok());
        assert!(threshold_shift(0.7 - 1e-6, 0.7, true, &Waveform::ramp()).is_ok());
        for vm in [0.0, -1e-6, 0.7, 0.7 + 1e-6, f64::NAN, f64::INFINITY] {
            let error = threshold_shift(vm, 0.7, true, &Waveform::ramp()).unwrap_err();
            eprintln!("{error:#}");
            assert!(format!("{error:#}").contains("V_M"), "{error:#}");
        }
        assert!(threshold_shift(0.3, 0.0, true, &Waveform::ramp()).is_err());
        assert!(threshold_shift(0.3, f64::NAN, true, &Waveform::ramp()).is_err());
    }

    #[test]
    fn ramp_reproduces_the_straight_ramp_terms() {
        eprintln!("threshold shift: a straight-ramp waveform gives (V_M/VDD - 1/2)·s/0.8 rising and its negative falling");
        let ramp = Waveform::ramp();
        for vm in [0.3, 0.35, 0.41] {
            let expected = (vm / 0.7 - 0.5) / 0.8;
            assert!((threshold_shift(vm, 0.7, true, &ramp).unwrap() - expected).abs() < 1e-12);
            assert!((threshold_shift(vm, 0.7, false, &ramp).unwrap() + expected).abs() < 1e-12);

            eprintln!("slow-input limit: the straight ramp gives s/G on both edges at V_M {vm} V");
            for rising in [true, false] {
                assert!((slow_input_slope(vm, 0.7, rising, 16.9, &ramp).unwrap() - 1.0 / 16.9).abs() < 1e-12);
            }
        }
        eprintln!("slow-input limit: a gain of 1 or NaN fails");
        assert!(slow_input_slope(0.35, 0.7, true, 1.0, &ramp).is_err());
        assert!(slow_input_slope(0.35, 0.7, true, f64::NAN, &ramp).is_err());
    }

    #[test]
    fn committed_waveform_terms_against_hand_values() {
        eprintln!("threshold shift: the committed waveform at V_M 0.3324 V of 0.7 V against a hand interpolation");
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let waveform = Waveform::committed(root).unwrap();

        // 0.474857 of the swing lies between the 40 % sample (-0.087388) and the 50 % one (0)
        let shift = threshold_shift(0.3324, 0.7, true, &waveform).unwrap();
        eprintln!("threshold shift: {shift:.6} of the input transition, the ramp gives {:.6}", (0.3324 / 0.7 - 0.5) / 0.8);
        assert!((shift + 0.021972).abs() < 2e-6, "{shift}");

        // slope over 0.374857 to 0.574857: (0.070173 + 0.108724) / 0.2 = 0.894485, limit 0.8·0.894485/16.887
        let slope = slow_input_slope(0.3324, 0.7, true, 16.887, &waveform).unwrap();
        eprintln!("slow-input limit: {slope:.6} ps per ps, the ramp gives {:.6}", 1.0 / 16.887);
        assert!((slope - 0.042375).abs() < 2e-6, "{slope}");
    }

    #[test]
    fn measured_waveform_terms_against_hand_values() {
        eprintln!("threshold shift: a waveform steeper near 50 % gives a smaller shift and limit than the ramp");
        let waveform = Waveform::new(
            vec![0.0, 0.1, 0.4, 0.5, 0.6, 0.9, 1.0],
            vec![-0.5, -0.35, -0.1, 0.0, 0.08, 0.65, 1.0],
        )
        .unwrap();

        // V_M 0.3 V of 0.7 V is 0.428571 of the swing: -0.1 + 0.1·(0.028571/0.1) = -0.071429
        let rising = threshold_shift(0.3, 0.7, true, &waveform).unwrap();
        assert!((rising + 0.071429).abs() < 1e-6, "{rising}");

        // falling, the input crosses V_M at 0.571429 of its swing: 0.08·0.71429 = 0.057143
        let falling = threshold_shift(0.3, 0.7, false, &waveform).unwrap();
        assert!((falling - 0.057143).abs() < 1e-6, "{falling}");

        // slope over 0.328571 to 0.528571: (0.022857 + 0.159524)/0.2 = 0.911905, limit 0.8·0.911905/10
        let slope = slow_input_slope(0.3, 0.7, true, 10.0, &waveform).unwrap();
        assert!((slope - 0.0729524).abs() < 1e-6, "{slope}");
    }

    #[test]
    fn gain_limited_limits() {
        eprintln!("gain-limited form: T·τ at s = 0, s/G at a slow input");
        let model = known(Table::Transition(TransitionForm::GainLimited));
        let tau = 1.8 * (10.0 + 0.3);
        assert!((model.eval(0.0, 10.0) - 2.1 * tau).abs() < 1e-12);
        let ratios: Vec<f64> = [1e6, 1e10, 1e14]
            .iter()
            .map(|&s| model.eval(s, 10.0) / (s / 16.9))
            .collect();
        eprintln!("gain-limited form: value over s/G {ratios:?} at 1e6, 1e10 and 1e14 ps");
        assert!(ratios.windows(2).all(|pair| pair[1] < pair[0]));
        assert!(ratios[2] > 1.0 && ratios[2] < 1.0 + 1e-3, "{ratios:?}");

        eprintln!("gain-limited form: data made with k2 = 0.6 stops at the 0.45 bound");
        let truth = ArcModel { k2: 0.6, ..model };
        let fitted = fit(truth.table, fixed_of(&truth), &samples_of(&truth)).unwrap();
        eprintln!("gain-limited form: k2 {:.4}", fitted.k2);
        assert!(fitted.k2 <= 0.45 * (1.0 + 1e-12));
    }

    #[test]
    fn bad_input_fails() {
        eprintln!("arc fit: empty list, NaN sample, zero R fail for every form, naming it");
        let sample = [Sample {
            s_ps: 5.0,
            c_ff: 0.72,
            value_ps: 3.0,
        }];
        let garbled = [Sample {
            value_ps: f64::NAN,
            ..sample[0]
        }];
        for table in Table::all_delay()
            .into_iter()
            .chain(Table::all_transition())
        {
            let fixed = fixed_of(&known(table));
            let zero_r = Fixed {
                r_kohm: 0.0,
                ..fixed
            };
            for (case, result) in [
                ("empty", fit(table, fixed, &[])),
                ("NaN sample", fit(table, fixed, &garbled)),
                ("zero R", fit(table, zero_r, &sample)),
            ] {
                let error = format!("{:#}", result.unwrap_err());
                eprintln!("arc fit: {case}: {error}");
                assert!(error.starts_with(table.label()), "{error}");
            }
        }
        let error = fit(
            Table::Delay(DelayForm::Saturating),
            fixed_of(&known(Table::Delay(DelayForm::Saturating))),
            &[],
        )
        .unwrap_err();
        assert!(format!("{error:#}").contains("no samples"));

        eprintln!("arc fit: zero T, a shift on a transition, NaN shift on a delay");
        let hypot = Table::Transition(TransitionForm::Hypot);
        let zero_t = Fixed {
            t_factor: 0.0,
            ..fixed_of(&known(hypot))
        };
        assert!(fit(hypot, zero_t, &sample).is_err());
        let shifted = Fixed {
            shift: -0.03,
            ..fixed_of(&known(hypot))
        };
        assert!(
            format!("{:#}", fit(hypot, shifted, &sample).unwrap_err()).contains("threshold shift")
        );
        let delay = Table::Delay(DelayForm::Logarithmic);
        let nan_shift = Fixed {
            shift: f64::NAN,
            ..fixed_of(&known(delay))
        };
        assert!(fit(delay, nan_shift, &sample).is_err());
    }

    #[test]
    fn gain_form_needs_gain() {
        for form in [TransitionForm::GainLimited, TransitionForm::Crossover] {
            let table = Table::Transition(form);
            eprintln!("arc fit: {} without G, with zero, NaN or unit G, and with G just above 1", table.label());
            let truth = known(table);
            let samples = samples_of(&truth);
            for gain in [None, Some(0.0), Some(f64::NAN), Some(1.0)] {
                let fixed = Fixed {
                    gain,
                    ..fixed_of(&truth)
                };
                let error = format!("{:#}", fit(table, fixed, &samples).unwrap_err());
                eprintln!("arc fit: G {gain:?}: {error}");
                assert!(error.starts_with(table.label()), "{error}");
            }
            let barely = Fixed {
                gain: Some(1.001),
                ..fixed_of(&truth)
            };
            assert!(fit(table, barely, &samples).is_ok());

            eprintln!("arc model: {} without G evaluates to NaN", table.label());
            let missing = ArcModel {
                gain: None,
                ..truth
            };
            assert!(missing.eval(40.0, 5.76).is_nan());
        }
    }

    #[test]
    fn crossover_against_hand_values() {
        eprintln!("crossover form: T·τ at s = 0, and a light and a heavy load at 320 ps against a hand calculation");
        let model = known(Table::Transition(TransitionForm::Crossover));
        let tau = |c_ff: f64| 1.8 * (c_ff + 0.6);
        assert!((model.eval(0.0, 10.0) - 2.1 * tau(10.0)).abs() < 1e-12);

        // s/G = 320/16.9 = 18.93491 ps. At 0.72 fF, τ = 2.376 ps: 4.9896 + 0.15·320·(2.376 + 7.57396)/(2.376 + 18.93491)
        // = 4.9896 + 22.41097. At 46.08 fF, τ = 84.024 ps: 176.4504 + 48·(84.024 + 7.57396)/(84.024 + 18.93491) = 176.4504 + 42.70347
        assert!((model.eval(320.0, 0.72) - 27.40057).abs() < 1e-4, "{}", model.eval(320.0, 0.72));
        assert!((model.eval(320.0, 46.08) - 219.15387).abs() < 1e-4, "{}", model.eval(320.0, 46.08));

        eprintln!("crossover form: the slow input's share goes from k1·k2·s at no load to k1·s at a large one");
        let light = (model.eval(1e4, 0.0) - model.eval(0.0, 0.0)) / 1e4;
        let heavy = (model.eval(1e4, 1e9) - model.eval(0.0, 1e9)) / 1e4;
        assert!((light - 0.15 * 0.4).abs() < 2e-3, "{light}");
        assert!((heavy - 0.15).abs() < 1e-6, "{heavy}");
    }

    #[test]
    fn unsettled_and_non_finite_fits_fail() {
        eprintln!("arc fit: a fit without restarts never settles, and fails naming the form");
        let truth = known(Table::Delay(DelayForm::Logarithmic));
        let error =
            fit_with_restarts(truth.table, fixed_of(&truth), &samples_of(&truth), 0).unwrap_err();
        eprintln!("arc fit: {error:#}");
        let text = format!("{error:#}");
        assert!(
            text.starts_with("delay-logarithmic") && text.contains("did not settle"),
            "{text}"
        );

        eprintln!("arc fit: a sample at 1e300 ps and 1e300 fF overflows every start");
        let huge = [Sample {
            s_ps: 1e300,
            c_ff: 1e300,
            value_ps: 1.0,
        }];
        let table = Table::Delay(DelayForm::Saturating);
        let error = fit(table, fixed_of(&known(table)), &huge).unwrap_err();
        eprintln!("arc fit: {error:#}");
        let text = format!("{error:#}");
        assert!(
            text.starts_with("delay-saturating") && text.contains("not finite"),
            "{text}"
        );
    }

    #[test]
    fn formulas_and_labels() {
        eprintln!("arc model: values at s = 0 follow the RC term");
        let model = known(Table::Delay(DelayForm::PowerLaw));
        let tau = 1.8 * (10.0 + 0.9);
        assert!((model.eval(0.0, 10.0) - LN_2 * tau).abs() < 1e-12);
        let model = known(Table::Delay(DelayForm::Logarithmic));
        let tau = 1.8 * (10.0 + 0.5);
        assert!((model.eval(0.0, 10.0) - LN_2 * tau).abs() < 1e-12);
        let model = known(Table::Transition(TransitionForm::Hypot));
        let tau = 1.8 * (10.0 + 1.4);
        assert!((model.eval(0.0, 10.0) - 2.1 * tau).abs() < 1e-12);
        assert_eq!(model.describe(), "hypot(T·τ, k1·s) + k2·s");
        let shifted = ArcModel {
            shift: -0.03143,
            ..known(Table::Delay(DelayForm::Logarithmic))
        };
        assert_eq!(
            shifted.describe(),
            "ln2·τ + k1·τ·ln(1 + k2·s/τ) + m·s (m = -0.03143)"
        );

        let labels: Vec<&str> = Table::all_delay()
            .iter()
            .chain(Table::all_transition().iter())
            .map(Table::label)
            .collect();
        let mut unique = labels.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), 9);
    }
}
