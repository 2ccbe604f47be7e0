//! Arc delay and transition models

use std::f64::consts::LN_2;

use anyhow::{bail, ensure, Result};
use serde::{Deserialize, Serialize};

use super::optimize::nelder_mead;

/// Fitted parameter ranges (fF for Cp, dimensionless for k1 and k2).
const CP_RANGE: (f64, f64) = (0.0, 10.0);
const K1_RANGE: (f64, f64) = (1e-3, 1e2);
const K2_RANGE: (f64, f64) = (1e-3, 1e2);

/// Fixed starting values of the fit.
const CP_STARTS: [f64; 1] = [1.0];
const K1_STARTS: [f64; 2] = [0.3, 1.0];
const K2_STARTS: [f64; 3] = [0.3, 1.0, 3.0];

/// Iteration budget of one Nelder-Mead run, and the number of restarts from its result.
const ITERATIONS: usize = 1500;
const RESTARTS: usize = 4;

/// Simplex size of every run, in the reparametrised coordinates (rad).
const SIMPLEX_STEP: f64 = 0.3;

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum DelayForm {
    /// ln2·τ + k1·s·τ/(τ + k2·s)
    Saturating,
    /// ln2·τ·(1 + (k1·s/τ)^2)^k2
    PowerLaw,
    /// ln2·τ + k1·s·sqrt(τ/(τ + k2·s))
    RootSaturating,
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub enum TransitionForm {
    /// T·τ·(1 + (k1·s/τ)^2)^k2
    PowerLaw,
    /// T·τ + k1·s·τ/(τ + k2·s)
    Saturating,
    /// hypot(T·τ, k1·s) + k2·s
    Hypot,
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
        ]
    }

    pub fn all_transition() -> Vec<Table> {
        vec![
            Table::Transition(TransitionForm::PowerLaw),
            Table::Transition(TransitionForm::Saturating),
            Table::Transition(TransitionForm::Hypot),
        ]
    }

    pub fn label(&self) -> &'static str {
        match self {
            Table::Delay(DelayForm::Saturating) => "delay-saturating",
            Table::Delay(DelayForm::PowerLaw) => "delay-power-law",
            Table::Delay(DelayForm::RootSaturating) => "delay-root-saturating",
            Table::Transition(TransitionForm::PowerLaw) => "transition-power-law",
            Table::Transition(TransitionForm::Saturating) => "transition-saturating",
            Table::Transition(TransitionForm::Hypot) => "transition-hypot",
        }
    }

    fn uses_t_factor(&self) -> bool {
        matches!(self, Table::Transition(_))
    }
}

/// Arc model with τ = R·(C + Cp). R in kΩ, C and Cp in fF, values in ps.
#[derive(Clone, Copy, Debug, Serialize, Deserialize)]
pub struct ArcModel {
    pub table: Table,
    pub r_kohm: f64,
    pub t_factor: f64,
    pub cp_ff: f64,
    pub k1: f64,
    pub k2: f64,
}

impl ArcModel {
    /// Delay or output transition in ps for input transition `s_ps` and load `c_ff`.
    pub fn eval(&self, s_ps: f64, c_ff: f64) -> f64 {
        let tau = self.r_kohm * (c_ff + self.cp_ff);
        let s = s_ps;
        let (k1, k2) = (self.k1, self.k2);
        match self.table {
            Table::Delay(DelayForm::Saturating) => LN_2 * tau + k1 * s * tau / (tau + k2 * s),
            Table::Delay(DelayForm::PowerLaw) => {
                LN_2 * tau * (1.0 + (k1 * s / tau).powi(2)).powf(k2)
            }
            Table::Delay(DelayForm::RootSaturating) => {
                LN_2 * tau + k1 * s * (tau / (tau + k2 * s)).sqrt()
            }
            Table::Transition(TransitionForm::PowerLaw) => {
                self.t_factor * tau * (1.0 + (k1 * s / tau).powi(2)).powf(k2)
            }
            Table::Transition(TransitionForm::Saturating) => {
                self.t_factor * tau + k1 * s * tau / (tau + k2 * s)
            }
            Table::Transition(TransitionForm::Hypot) => {
                (self.t_factor * tau).hypot(k1 * s) + k2 * s
            }
        }
    }

    pub fn describe(&self) -> String {
        let formula = match self.table {
            Table::Delay(DelayForm::Saturating) => "ln2·τ + k1·s·τ/(τ + k2·s)",
            Table::Delay(DelayForm::PowerLaw) => "ln2·τ·(1 + (k1·s/τ)^2)^k2",
            Table::Delay(DelayForm::RootSaturating) => "ln2·τ + k1·s·sqrt(τ/(τ + k2·s))",
            Table::Transition(TransitionForm::PowerLaw) => "T·τ·(1 + (k1·s/τ)^2)^k2",
            Table::Transition(TransitionForm::Saturating) => "T·τ + k1·s·τ/(τ + k2·s)",
            Table::Transition(TransitionForm::Hypot) => "hypot(T·τ, k1·s) + k2·s",
        };
        formula.to_string()
    }
}

/// One simulated arc value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub s_ps: f64,
    pub c_ff: f64,
    pub value_ps: f64,
}

/// Fit Cp, k1 and k2 of `table` to the samples with R and T held fixed.
///
/// The sum of squared relative errors is minimised from a fixed set of starts, and equal sums are
/// broken by the smaller maximum relative error.
pub fn fit(table: Table, r_kohm: f64, t_factor: f64, samples: &[Sample]) -> Result<ArcModel> {
    ensure!(!samples.is_empty(), "{}: no samples to fit", table.label());
    ensure!(
        r_kohm.is_finite() && r_kohm > 0.0,
        "{}: R is {r_kohm} kΩ, expected a positive finite value",
        table.label()
    );
    if table.uses_t_factor() {
        ensure!(
            t_factor.is_finite() && t_factor > 0.0,
            "{}: T is {t_factor}, expected a positive finite value",
            table.label()
        );
    } else {
        ensure!(
            t_factor.is_finite(),
            "{}: T is not finite ({t_factor})",
            table.label()
        );
    }
    for (i, sample) in samples.iter().enumerate() {
        let valid = sample.s_ps.is_finite()
            && sample.s_ps >= 0.0
            && sample.c_ff.is_finite()
            && sample.c_ff >= 0.0
            && sample.value_ps.is_finite()
            && sample.value_ps > 0.0;
        if !valid {
            bail!("{}: sample {i} is out of range: {sample:?}", table.label());
        }
    }

    let model_at = |u: &[f64]| ArcModel {
        table,
        r_kohm,
        t_factor,
        cp_ff: bounded(u[0], CP_RANGE),
        k1: log_bounded(u[1], K1_RANGE),
        k2: log_bounded(u[2], K2_RANGE),
    };
    let squared_error = |u: &[f64]| {
        let model = model_at(u);
        samples
            .iter()
            .map(|sample| relative_error(&model, sample).powi(2))
            .sum::<f64>()
    };

    // Run every start, restarting each from its own result
    let mut best: Option<(f64, f64, ArcModel)> = None;
    for &cp in &CP_STARTS {
        for &k1 in &K1_STARTS {
            for &k2 in &K2_STARTS {
                let mut point = vec![
                    unbounded(cp, CP_RANGE),
                    log_unbounded(k1, K1_RANGE),
                    log_unbounded(k2, K2_RANGE),
                ];
                let mut value = f64::INFINITY;
                for _ in 0..=RESTARTS {
                    let (next, next_value) =
                        nelder_mead(squared_error, &point, &[SIMPLEX_STEP; 3], ITERATIONS);
                    let settled = next_value >= value;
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
                    Some((best_value, best_largest, _)) => {
                        value < *best_value || (value == *best_value && largest < *best_largest)
                    }
                };
                if value.is_finite() && better {
                    best = Some((value, largest, model));
                }
            }
        }
    }

    match best {
        Some((_, _, model)) => Ok(model),
        None => bail!("{}: no start gave a finite fit error", table.label()),
    }
}

fn relative_error(model: &ArcModel, sample: &Sample) -> f64 {
    (model.eval(sample.s_ps, sample.c_ff) - sample.value_ps) / sample.value_ps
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
            Table::Transition(TransitionForm::PowerLaw) => (1.1, 0.6, 0.4),
            Table::Transition(TransitionForm::Saturating) => (0.7, 0.5, 0.7),
            Table::Transition(TransitionForm::Hypot) => (1.4, 0.45, 0.05),
        };
        ArcModel {
            table,
            r_kohm: 1.8,
            t_factor: 2.1,
            cp_ff,
            k1,
            k2,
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

    #[test]
    fn forms_recovered() {
        for table in Table::all_delay()
            .into_iter()
            .chain(Table::all_transition())
        {
            let truth = known(table);
            let samples = samples_of(&truth);
            let fitted = fit(table, truth.r_kohm, truth.t_factor, &samples).unwrap();
            let largest = samples
                .iter()
                .map(|sample| relative_error(&fitted, sample).abs())
                .fold(0.0, f64::max);
            eprintln!(
                "arc fit: {} Cp {:.4} k1 {:.4} k2 {:.4}, max error {:.2e}",
                table.label(),
                fitted.cp_ff,
                fitted.k1,
                fitted.k2,
                largest
            );
            assert!(
                largest < 1e-3,
                "{} refit misses by {largest}",
                table.label()
            );
            assert_eq!(fitted.r_kohm, truth.r_kohm);
            assert_eq!(fitted.t_factor, truth.t_factor);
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
        let fitted = fit(truth.table, truth.r_kohm, truth.t_factor, &samples).unwrap();
        for s_ps in TRANSITIONS {
            for c_ff in LOADS {
                let error = (fitted.eval(s_ps, c_ff) / truth.eval(s_ps, c_ff) - 1.0).abs();
                assert!(error < 1e-3, "({s_ps}, {c_ff}) misses by {error}");
            }
        }
    }

    #[test]
    fn cp_stays_in_range() {
        eprintln!("arc fit: data needing Cp above 10 fF stops at the bound");
        let mut truth = known(Table::Delay(DelayForm::Saturating));
        truth.cp_ff = 25.0;
        let fitted = fit(
            truth.table,
            truth.r_kohm,
            truth.t_factor,
            &samples_of(&truth),
        )
        .unwrap();
        eprintln!("arc fit: Cp {:.4}", fitted.cp_ff);
        assert!(fitted.cp_ff <= 10.0 && fitted.cp_ff >= 0.0);
        assert!(fitted.k1 > 0.0 && fitted.k2 > 0.0);
    }

    #[test]
    fn bad_input_fails() {
        eprintln!("arc fit: empty list, NaN sample, zero R");
        let table = Table::Delay(DelayForm::Saturating);
        let error = fit(table, 1.8, 2.1, &[]).unwrap_err();
        eprintln!("arc fit: {error:#}");
        assert!(format!("{error:#}").contains("no samples"));
        let garbled = [Sample {
            s_ps: 5.0,
            c_ff: 0.72,
            value_ps: f64::NAN,
        }];
        assert!(fit(table, 1.8, 2.1, &garbled).is_err());
        let sample = [Sample {
            s_ps: 5.0,
            c_ff: 0.72,
            value_ps: 3.0,
        }];
        assert!(fit(table, 0.0, 2.1, &sample).is_err());
        assert!(fit(Table::Transition(TransitionForm::Hypot), 1.8, 0.0, &sample).is_err());
    }

    #[test]
    fn formulas_and_labels() {
        eprintln!("arc model: values at s = 0 follow the RC term");
        let model = known(Table::Delay(DelayForm::PowerLaw));
        let tau = 1.8 * (10.0 + 0.9);
        assert!((model.eval(0.0, 10.0) - LN_2 * tau).abs() < 1e-12);
        let model = known(Table::Transition(TransitionForm::Hypot));
        let tau = 1.8 * (10.0 + 1.4);
        assert!((model.eval(0.0, 10.0) - 2.1 * tau).abs() < 1e-12);
        assert_eq!(model.describe(), "hypot(T·τ, k1·s) + k2·s");

        let labels: Vec<&str> = Table::all_delay()
            .iter()
            .chain(Table::all_transition().iter())
            .map(Table::label)
            .collect();
        let mut unique = labels.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), 6);
    }
}
