//! Inverter figures of the fitted law against ngspice

use super::fit::{req_saturated_law, SquareLaw};
use super::inverter::Inverter;
use super::procedure::Procedure;
use super::vtc::StaticFigures;
use crate::kit::Polarity;
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Largest error of a device figure against ngspice, in percent.
pub const FIGURE_LIMIT_PCT: f64 = 5.0;

/// Fins a side of INVx1; every INVxN of the kit has N times as many.
pub const FINS_PER_SIZE: u32 = 3;

/// Inverter sizes and loads that the fit never sees; loads are per unit of drive, in fF.
pub const UNSEEN_SIZES: [u32; 3] = [2, 4, 8];
pub const UNSEEN_LOADS_PER_DRIVE: [f64; 3] = [1.3, 9.1, 31.0];

/// Training loads of INVx1 (fF) and the two of them that fix Cp.
pub const TRAINING_LOADS: [f64; 3] = [0.72, 5.76, 46.08];
pub const CP_LOADS: [f64; 2] = [0.72, 5.76];

/// Input transition of every delay transient, in ps.
pub const INPUT_PS: f64 = 5.0;

/// Names of the five gated figures, in report order.
pub const FIGURES: [&str; 5] = ["V_M", "NM_L", "NM_H", "tpHL", "tpLH"];

/// One transient of an inverter: both 50 % delays with a 5 ps input, in ps.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayPoint {
    pub c_ff: f64,
    pub tphl_ps: f64,
    pub tplh_ps: f64,
}

/// One kit inverter measured in ngspice.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DirectInverter {
    pub size: u32,
    pub statics: StaticFigures,
    /// Largest move of V_IL or V_IH when the DC step halves, in volts (the bench fails at 0.1 mV).
    pub halving_shift_v: f64,
    pub delays: Vec<DelayPoint>,
    /// 10 to 90 % output transitions at the same points (fall, rise), in ps.
    pub transitions: Vec<(f64, f64)>,
}

/// Delay prediction `0.69 · Req / fins · (CL + Cp)`, with Cp per fin fitted on INVx1.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct DelayModel {
    /// Saturated Req of one fin of the n and p law, in kΩ.
    pub req_n_kohm: f64,
    pub req_p_kohm: f64,
    /// Output capacitance per fin seen by the falling and the rising edge, in fF.
    pub cp_fall_ff_per_fin: f64,
    pub cp_rise_ff_per_fin: f64,
}

/// The usual ln 2 rounded as in the textbook delay.
pub const DELAY_COEFFICIENT: f64 = 0.69;

impl DelayModel {
    fn resistance(&self, polarity: Polarity) -> f64 {
        match polarity {
            Polarity::N => self.req_n_kohm,
            Polarity::P => self.req_p_kohm,
        }
    }

    fn cp_per_fin(&self, polarity: Polarity) -> f64 {
        match polarity {
            Polarity::N => self.cp_fall_ff_per_fin,
            Polarity::P => self.cp_rise_ff_per_fin,
        }
    }

    /// Step delay of an inverter of `size` driving `c_ff`, in ps (tpHL for N, tpLH for P).
    pub fn delay(&self, polarity: Polarity, size: u32, c_ff: f64) -> f64 {
        let fins = (FINS_PER_SIZE * size) as f64;
        DELAY_COEFFICIENT * self.resistance(polarity) / fins * (c_ff + self.cp_per_fin(polarity) * fins)
    }

    /// The same with the textbook ramp correction `sqrt(t_step² + (t_r/2)²)`, t_r the input's full ramp.
    pub fn delay_with_ramp(&self, polarity: Polarity, size: u32, c_ff: f64, ramp_ps: f64) -> f64 {
        self.delay(polarity, size, c_ff).hypot(0.5 * ramp_ps)
    }

    /// Fit Cp per fin of both edges to INVx1 delays at the Cp loads, with R held at the law's value.
    pub fn fit(req_n_kohm: f64, req_p_kohm: f64, invx1: &[DelayPoint]) -> Result<DelayModel> {
        let pick = |load: f64| {
            invx1
                .iter()
                .find(|d| (d.c_ff - load).abs() < 1e-9)
                .with_context(|| format!("no INVx1 delay at {load} fF to fit Cp"))
        };
        let points = CP_LOADS.iter().map(|&load| pick(load)).collect::<Result<Vec<_>>>()?;
        let fins = FINS_PER_SIZE as f64;
        let cp = |req_kohm: f64, delay: &dyn Fn(&DelayPoint) -> f64| -> Result<f64> {
            ensure!(req_kohm.is_finite() && req_kohm > 0.0, "Req is {req_kohm} kΩ, expected a positive finite value");
            let slope = DELAY_COEFFICIENT * req_kohm / fins;

            // least squares of the relative error, which is linear in Cp
            let (mut numerator, mut denominator) = (0.0, 0.0);
            for point in &points {
                let measured = delay(point);
                ensure!(measured.is_finite() && measured > 0.0, "INVx1 delay {measured} ps at {} fF", point.c_ff);
                let weight = slope / measured;
                numerator += weight * (measured - slope * point.c_ff) / measured;
                denominator += weight * weight;
            }
            Ok(numerator / denominator / fins)
        };
        Ok(DelayModel {
            req_n_kohm,
            req_p_kohm,
            cp_fall_ff_per_fin: cp(req_n_kohm, &|d: &DelayPoint| d.tphl_ps)?,
            cp_rise_ff_per_fin: cp(req_p_kohm, &|d: &DelayPoint| d.tplh_ps)?,
        })
    }
}

/// Playback points (full ramp, load) that stand for every unseen inverter and load, for each edge.
///
/// The playback inverter has the fins of INVx1, and a square-law inverter of N times the fins
/// driving N times the load has the same delays, so the load is `(CL + Cp) / N` with the Cp of the
/// edge. The falling edge's point comes first.
pub fn playback_points(delays: &DelayModel, ramp_ps: f64) -> Vec<(f64, f64)> {
    let mut points = Vec::new();
    for size in UNSEEN_SIZES {
        let fins = (FINS_PER_SIZE * size) as f64;
        for per_drive in UNSEEN_LOADS_PER_DRIVE {
            let c_ff = per_drive * size as f64;
            for cp in [delays.cp_fall_ff_per_fin, delays.cp_rise_ff_per_fin] {
                points.push((ramp_ps, (c_ff + cp * fins) / size as f64));
            }
        }
    }
    points
}

/// One figure of the model against ngspice.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct FigureError {
    pub figure: String,
    pub size: u32,
    /// Load of a delay figure, in fF; zero for a static figure.
    pub c_ff: f64,
    pub model: f64,
    pub spice: f64,
    pub error_pct: f64,
}

fn error_pct(model: f64, spice: f64) -> f64 {
    100.0 * (model - spice) / spice.abs()
}

/// Static figures of the law inverter, which do not change with size.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct LawStatics {
    pub vm: f64,
    pub vil: f64,
    pub vih: f64,
    pub nm_l: f64,
    pub nm_h: f64,
}

pub fn law_statics(n: &SquareLaw, p: &SquareLaw, vdd: f64) -> Result<LawStatics> {
    let fins = FINS_PER_SIZE as f64;
    let inverter = Inverter { n: *n, p: *p, n_fins: fins, p_fins: fins, vdd };
    let margins = inverter.noise_margins()?;
    Ok(LawStatics { vm: margins.vm, vil: margins.vil, vih: margins.vih, nm_l: margins.nm_l, nm_h: margins.nm_h })
}

/// Every gated figure of the model against one measured inverter.
pub fn compare(statics: &LawStatics, delays: &DelayModel, direct: &DirectInverter) -> Vec<FigureError> {
    let mut errors = Vec::new();
    let s = &direct.statics;
    for (figure, model, spice) in [("V_M", statics.vm, s.vm), ("NM_L", statics.nm_l, s.nm_l), ("NM_H", statics.nm_h, s.nm_h)] {
        errors.push(FigureError {
            figure: figure.into(),
            size: direct.size,
            c_ff: 0.0,
            model,
            spice,
            error_pct: error_pct(model, spice),
        });
    }
    for point in &direct.delays {
        for (figure, polarity, spice) in [("tpHL", Polarity::N, point.tphl_ps), ("tpLH", Polarity::P, point.tplh_ps)] {
            let model = delays.delay(polarity, direct.size, point.c_ff);
            errors.push(FigureError {
                figure: figure.into(),
                size: direct.size,
                c_ff: point.c_ff,
                model,
                spice,
                error_pct: error_pct(model, spice),
            });
        }
    }
    errors
}

/// The error of largest magnitude; a NaN counts as the worst and ties keep the first.
pub fn worst(errors: &[FigureError]) -> Option<&FigureError> {
    let mut worst: Option<&FigureError> = None;
    for error in errors {
        let larger = match worst {
            None => true,
            Some(current) => !(error.error_pct.abs() <= current.error_pct.abs()) && !current.error_pct.is_nan(),
        };
        if larger {
            worst = Some(error);
        }
    }
    worst
}

/// Figures past the limit; a NaN is past it.
pub fn misses(errors: &[FigureError]) -> Vec<&FigureError> {
    errors.iter().filter(|e| !(e.error_pct.abs() <= FIGURE_LIMIT_PCT)).collect()
}

/// One candidate procedure with its INVx1 figures in every flavour.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CandidateResult {
    pub procedure: String,
    /// Per flavour: the laws, or why the procedure failed there.
    pub flavours: Vec<CandidateFlavour>,
    /// Largest error magnitude over every flavour and figure; infinite when a flavour failed.
    pub worst_pct: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CandidateFlavour {
    pub flavour: String,
    pub n: Option<SquareLaw>,
    pub p: Option<SquareLaw>,
    pub errors: Vec<FigureError>,
    pub failure: Option<String>,
}

/// The rule, fixed before the comparison: the candidate with the smallest worst error over V_M,
/// NM_L, NM_H, tpHL and tpLH of INVx1 in every flavour. Ties keep the earlier candidate.
pub fn choose(candidates: &[CandidateResult]) -> Result<usize> {
    let mut best: Option<usize> = None;
    for (index, candidate) in candidates.iter().enumerate() {
        if !candidate.worst_pct.is_finite() {
            continue;
        }
        if best.map_or(true, |b| candidate.worst_pct < candidates[b].worst_pct) {
            best = Some(index);
        }
    }
    best.context("no fit procedure gave every flavour's INVx1 figures")
}

/// Every measured inverter of one flavour: INVx1 at the training loads, then the unseen sizes.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FlavourInverters {
    pub flavour: String,
    pub training: DirectInverter,
    pub unseen: Vec<DirectInverter>,
}

/// Evaluate one procedure on INVx1 of every flavour.
pub fn evaluate_candidate(
    procedure: Procedure,
    laws: &BTreeMap<String, Result<(SquareLaw, SquareLaw), String>>,
    inverters: &[FlavourInverters],
    vdd: f64,
) -> CandidateResult {
    let mut flavours = Vec::new();
    let mut worst_pct: f64 = 0.0;
    for measured in inverters {
        let entry = laws.get(&measured.flavour);
        let outcome: Result<(SquareLaw, SquareLaw, Vec<FigureError>)> = (|| {
            let (n, p) = match entry {
                Some(Ok(pair)) => *pair,
                Some(Err(reason)) => bail!("{reason}"),
                None => bail!("no laws for flavour {}", measured.flavour),
            };
            let statics = law_statics(&n, &p, vdd)?;
            let delays = DelayModel::fit(req_saturated_law(&n, vdd, 1.0) / 1e3, req_saturated_law(&p, vdd, 1.0) / 1e3, &measured.training.delays)?;
            Ok((n, p, compare(&statics, &delays, &measured.training)))
        })();
        match outcome {
            Ok((n, p, errors)) => {
                if let Some(w) = worst(&errors) {
                    worst_pct = if w.error_pct.is_nan() { f64::INFINITY } else { worst_pct.max(w.error_pct.abs()) };
                }
                flavours.push(CandidateFlavour { flavour: measured.flavour.clone(), n: Some(n), p: Some(p), errors, failure: None });
            }
            Err(error) => {
                worst_pct = f64::INFINITY;
                flavours.push(CandidateFlavour {
                    flavour: measured.flavour.clone(),
                    n: None,
                    p: None,
                    errors: Vec::new(),
                    failure: Some(format!("{error:#}")),
                });
            }
        }
    }
    CandidateResult { procedure: procedure.name().into(), flavours, worst_pct }
}

/// The device figures of one flavour under the chosen law: INVx1 and every unseen inverter.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FlavourFigures {
    pub flavour: String,
    pub statics: LawStatics,
    pub delays: DelayModel,
    pub training: Vec<FigureError>,
    pub unseen: Vec<FigureError>,
}

pub fn flavour_figures(n: &SquareLaw, p: &SquareLaw, measured: &FlavourInverters, vdd: f64) -> Result<FlavourFigures> {
    let statics = law_statics(n, p, vdd).with_context(|| format!("{} law inverter", measured.flavour))?;
    let delays = DelayModel::fit(req_saturated_law(n, vdd, 1.0) / 1e3, req_saturated_law(p, vdd, 1.0) / 1e3, &measured.training.delays)?;
    let training = compare(&statics, &delays, &measured.training);
    let unseen = measured.unseen.iter().flat_map(|inverter| compare(&statics, &delays, inverter)).collect();
    Ok(FlavourFigures { flavour: measured.flavour.clone(), statics, delays, training, unseen })
}

/// The gate on one flavour: the unseen figures past the limit, as lines.
pub fn miss_lines(figures: &FlavourFigures) -> Vec<String> {
    misses(&figures.unseen)
        .into_iter()
        .map(|e| {
            let at = if e.c_ff > 0.0 { format!(" at {:.2} fF", e.c_ff) } else { String::new() };
            format!(
                "{} {} of INVx{}{at}: model {:.5}, ngspice {:.5} ({:+.2} %)",
                figures.flavour, e.figure, e.size, e.model, e.spice, e.error_pct
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(name: &str, error_pct: f64) -> FigureError {
        FigureError { figure: name.into(), size: 2, c_ff: 0.0, model: 1.0, spice: 1.0, error_pct }
    }

    fn candidate(name: &str, worst_pct: f64) -> CandidateResult {
        CandidateResult { procedure: name.into(), flavours: Vec::new(), worst_pct }
    }

    #[test]
    fn limit_edges() {
        eprintln!("inverters: a figure 4.99 % off passes the gate and one 5.01 % off fails, in either sign");
        let errors = vec![figure("V_M", 4.99), figure("NM_L", -4.99), figure("NM_H", 5.01), figure("tpHL", -5.01), figure("tpLH", f64::NAN)];
        let missed: Vec<&str> = misses(&errors).iter().map(|e| e.figure.as_str()).collect();
        assert_eq!(missed, vec!["NM_H", "tpHL", "tpLH"]);
    }

    #[test]
    fn worst_in_both_orders() {
        eprintln!("inverters: the worst figure is the larger magnitude whichever comes first");
        let a = vec![figure("V_M", 1.0), figure("NM_H", -3.0)];
        let b = vec![figure("NM_H", -3.0), figure("V_M", 1.0)];
        assert_eq!(worst(&a).unwrap().figure, "NM_H");
        assert_eq!(worst(&b).unwrap().figure, "NM_H");
        let c = vec![figure("V_M", 1.0), figure("tpHL", f64::NAN), figure("NM_L", 9.0)];
        assert_eq!(worst(&c).unwrap().figure, "tpHL");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn rule_in_both_orders() {
        eprintln!("inverters: the rule takes the candidate of smaller worst error in either order, never a failed one");
        assert_eq!(choose(&[candidate("a", 6.0), candidate("b", 4.3)]).unwrap(), 1);
        assert_eq!(choose(&[candidate("b", 4.3), candidate("a", 6.0)]).unwrap(), 0);
        assert_eq!(choose(&[candidate("a", f64::INFINITY), candidate("b", 28.0)]).unwrap(), 1);
        assert_eq!(choose(&[candidate("a", f64::NAN), candidate("b", 28.0)]).unwrap(), 1);
        assert!(choose(&[candidate("a", f64::INFINITY)]).is_err());
        assert!(choose(&[]).is_err());
    }

    #[test]
    fn cp_fit_recovers_a_known_load() {
        eprintln!("inverters: Cp per fin fitted on two exact delays is the one that made them");
        let req_n = 15.0;
        let req_p = 18.0;
        let made = DelayModel { req_n_kohm: req_n, req_p_kohm: req_p, cp_fall_ff_per_fin: 0.2, cp_rise_ff_per_fin: 0.3 };
        let points: Vec<DelayPoint> = TRAINING_LOADS
            .iter()
            .map(|&c| DelayPoint { c_ff: c, tphl_ps: made.delay(Polarity::N, 1, c), tplh_ps: made.delay(Polarity::P, 1, c) })
            .collect();
        let fitted = DelayModel::fit(req_n, req_p, &points).unwrap();
        assert!((fitted.cp_fall_ff_per_fin - 0.2).abs() < 1e-9, "{fitted:?}");
        assert!((fitted.cp_rise_ff_per_fin - 0.3).abs() < 1e-9, "{fitted:?}");

        // hand value: INVx1 at 5.76 fF with 15 kΩ per fin and 0.6 fF of Cp is 0.69 · 5 kΩ · 6.36 fF = 21.942 ps
        assert!((made.delay(Polarity::N, 1, 5.76) - 21.942).abs() < 1e-9);
        assert!((made.delay(Polarity::N, 2, 11.52) - 21.942).abs() < 1e-9, "size 2 at twice the load");
        assert!(DelayModel::fit(req_n, req_p, &points[2..]).is_err(), "the Cp loads are missing");
    }

    #[test]
    fn ramp_correction_hand_value() {
        eprintln!("inverters: the ramp correction of a 20 ps step delay with a 30 ps ramp is 25 ps");
        let made = DelayModel { req_n_kohm: 20.0 / DELAY_COEFFICIENT * 3.0, req_p_kohm: 1.0, cp_fall_ff_per_fin: 0.0, cp_rise_ff_per_fin: 0.0 };
        assert!((made.delay(Polarity::N, 1, 1.0) - 20.0).abs() < 1e-9);
        assert!((made.delay_with_ramp(Polarity::N, 1, 1.0, 30.0) - 25.0).abs() < 1e-9);
    }
}
