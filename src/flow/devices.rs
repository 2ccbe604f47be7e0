//! Device benches and fits

use super::conditions::Conditions;
use crate::cells::CellTable;
use crate::device::discharge::step_response;
use crate::device::playback::{compare, play, write_card, PlaybackReport, PLAYBACK_LIMIT_PCT};
use crate::device::stack::{stack_factors, BenchConditions, StackFactor};
use crate::device::fit::{on_current, req_average_curve, req_saturated_law, SquareLaw};
use crate::device::procedure::{self, Procedure};
use super::inverters::{self, CandidateResult, DelayPoint, DirectInverter, FlavourFigures, FlavourInverters};
use crate::kit::{Flavour, Polarity};
use crate::spice::deck::{number, read_template, render};
use crate::spice::runner::{Job, Simulator, OPTIONS};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Fin counts of the device benches.
pub const FINS: [u32; 3] = [1, 2, 3];

/// Gate length of every ASAP7 cell device, in metres.
const LENGTH: f64 = 20e-9;

/// Gate voltage step of the transfer curves and drain step of the output curves, in volts.
const GATE_STEP_V: f64 = 0.001;
const DRAIN_STEP_V: f64 = 0.005;

/// Drain voltage of the linear-region transfer curve, in volts.
pub const LINEAR_VDS: f64 = 0.05;

/// Gate voltages of the output curves, in volts; VDD is added where it is not among them.
const OUTPUT_GATES_V: [f64; 11] = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7];

/// Input ramps (full swing, ps) and loads (fF) of the level-1 playback.
pub const PLAYBACK_POINTS: [(f64, f64); 6] =
    [(5.0, 0.72), (5.0, 5.76), (5.0, 46.08), (100.0, 0.72), (100.0, 5.76), (100.0, 46.08)];

/// Largest share by which a fitted on-current may differ from the simulation.
pub const ON_CURRENT_LIMIT_PCT: f64 = 0.5;

/// Training loads of the inverter transients, in fF, taken with a 5 ps input.
pub const TRANSIENT_LOADS: [f64; 3] = [0.72, 5.76, 46.08];
pub const TRANSIENT_INPUT_PS: f64 = 5.0;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FinFit {
    pub nfin: u32,
    pub k_per_fin: f64,
    pub vth: f64,
    pub on_current_sim: f64,
}

impl DeviceFit {
    /// On-current of the written law against each bench's simulation, in percent.
    pub fn on_current_errors_pct(&self, vdd: f64) -> Vec<(u32, f64)> {
        self.fins
            .iter()
            .map(|fin| {
                let fitted = on_current(&self.law, vdd, fin.nfin as f64);
                (fin.nfin, 100.0 * (fitted - fin.on_current_sim) / fin.on_current_sim)
            })
            .collect()
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct DeviceFit {
    pub device: String,
    pub law: SquareLaw,
    pub fins: Vec<FinFit>,
    /// Averaged Req of one fin over Vds from VDD to VDD/2, on the saturated law and on the simulated curve, in kΩ.
    pub req_law_kohm: f64,
    pub req_curve_kohm: f64,
    /// Req of one fin back-computed as tp / (0.69 CL) from INVx1 transients, one per training load, in kΩ.
    pub req_transient_kohm: Vec<f64>,
    /// The same from the slope of delay against load.
    pub req_slope_kohm: f64,
    /// Transition slope over R, from INVx1 transients, and the square-law 10 to 90 % value.
    pub t_factor: f64,
    pub t_square_law: f64,
    /// Transition slope over R of every kit inverter, INVx1 included, by fins a side.
    pub drive_t_factors: Vec<DriveFactor>,
    /// 50 % delay over R·C of the square-law step discharge (ln 2 for an RC).
    pub delay_square_law: f64,
    /// Delay slope of devices in series over that of one, measured and from the square law.
    #[serde(default)]
    pub stack: Vec<StackFactor>,
}

/// Transition factor of one kit inverter.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct DriveFactor {
    pub fins: u32,
    pub factor: f64,
}

impl DeviceFit {
    /// Measured stack factor of `height` devices in series (1 for a single device).
    pub fn stack_factor(&self, height: u32) -> Result<f64> {
        if height == 1 {
            return Ok(1.0);
        }
        self.stack
            .iter()
            .find(|s| s.height == height)
            .map(|s| s.measured)
            .with_context(|| format!("{}: no stack factor for {height} devices in series", self.device))
    }

    /// Transition stack factor over stack factor of `height` devices in series (1 for a single device).
    pub fn transition_stack_ratio(&self, height: u32) -> Result<f64> {
        if height == 1 {
            return Ok(1.0);
        }
        let stack = self
            .stack
            .iter()
            .find(|s| s.height == height)
            .with_context(|| format!("{}: no transition stack factor for {height} devices in series", self.device))?;
        let ratio = stack.transition_measured / stack.measured;
        ensure!(
            ratio.is_finite() && ratio > 0.0,
            "{}: transition stack ratio of {height} devices is {ratio}",
            self.device
        );
        Ok(ratio)
    }

    /// Transition factor of the kit inverter nearest to `fins` in ratio; a tie takes the smaller inverter.
    pub fn t_factor_for_fins(&self, fins: u32) -> Result<f64> {
        self.nearest_drive(fins).map(|entry| entry.factor)
    }

    /// The kit inverter nearest to `fins` in ratio, as [`DeviceFit::t_factor_for_fins`] takes it.
    pub fn nearest_drive(&self, fins: u32) -> Result<&DriveFactor> {
        ensure!(fins > 0, "{}: no transition factor for 0 fins", self.device);

        // Compare the ratios as integer products, so a tie such as 6 fins between 3 and 12 is exact.
        let spread = |size: u32| (u64::from(size.max(fins)), u64::from(size.min(fins)));
        let mut best: Option<&DriveFactor> = None;
        for entry in &self.drive_t_factors {
            ensure!(entry.fins > 0, "{}: transition factor listed for 0 fins", self.device);
            let closer = best.map_or(true, |current| {
                let (high, low) = spread(entry.fins);
                let (best_high, best_low) = spread(current.fins);
                let (this, other) = (high * best_low, best_high * low);
                this < other || (this == other && entry.fins < current.fins)
            });
            if closer {
                best = Some(entry);
            }
        }
        best.with_context(|| format!("{}: no transition factor of any inverter size", self.device))
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FlavourFit {
    pub flavour: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    /// Name of the fit procedure that the rule chose.
    pub procedure: String,
    /// False for a flavour that cells.toml lists as unpublished: its law missed a device figure.
    pub published: bool,
    pub n: DeviceFit,
    pub p: DeviceFit,
    /// The five inverter figures of the law against ngspice, on INVx1 and on the unseen inverters.
    pub figures: FlavourFigures,
    /// The fitted laws played back as a level-1 card, against the integrated square law (published flavours).
    pub playback: Option<PlaybackReport>,
}

impl FlavourFit {
    pub fn device(&self, polarity: Polarity) -> &DeviceFit {
        match polarity {
            Polarity::N => &self.n,
            Polarity::P => &self.p,
        }
    }

    pub fn kn_over_kp(&self) -> f64 {
        self.n.law.k_per_fin / self.p.law.k_per_fin
    }
}

pub fn fit_path(build: &Path, corner: &str, flavour: Flavour) -> PathBuf {
    build.join("devices").join(corner).join(format!("{}.toml", flavour.name()))
}

pub fn read_fit(build: &Path, corner: &str, flavour: Flavour) -> Result<FlavourFit> {
    let path = fit_path(build, corner, flavour);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo devices first)", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

/// Simulated curves of one device in magnitudes: transfer curves (|Vgs|, |Id|) at |Vds| = VDD and in
/// the linear region, and output curves (|Vds|, |Id|) keyed by |Vgs|.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Curves {
    pub transfer: Vec<(f64, f64)>,
    pub transfer_linear: Vec<(f64, f64)>,
    pub output: BTreeMap<String, Vec<(f64, f64)>>,
}

fn bench_job(
    template: &str,
    simulator: &Simulator,
    conditions: &Conditions,
    flavour: Flavour,
    polarity: Polarity,
    nfin: u32,
) -> Result<Job> {
    let vdd = conditions.vdd;
    let mut magnitudes: Vec<f64> = OUTPUT_GATES_V.iter().copied().filter(|g| *g < vdd - 1e-9).collect();
    magnitudes.push(vdd);
    let (source, drain, linear, gate_from, gate_to, gate_step, drain_from, drain_to, drain_step, gates) = match polarity {
        Polarity::N => (
            0.0,
            vdd,
            LINEAR_VDS,
            0.0,
            vdd,
            GATE_STEP_V,
            0.0,
            vdd,
            DRAIN_STEP_V,
            magnitudes.clone(),
        ),
        Polarity::P => (
            vdd,
            0.0,
            vdd - LINEAR_VDS,
            vdd,
            0.0,
            -GATE_STEP_V,
            vdd,
            0.0,
            -DRAIN_STEP_V,
            magnitudes.iter().map(|g| vdd - g).collect::<Vec<f64>>(),
        ),
    };
    let samples = 2 * ((vdd / GATE_STEP_V).round() as usize + 1) + gates.len() * ((vdd / DRAIN_STEP_V).round() as usize + 1);
    let mut values = BTreeMap::new();
    values.insert("MODEL", simulator.model_path().display().to_string());
    values.insert("OPTIONS", OPTIONS.to_string());
    values.insert("TEMP", number(conditions.temp));
    values.insert("SOURCE", number(source));
    values.insert("DRAIN", number(drain));
    values.insert("DRAIN_LINEAR", number(linear));
    values.insert("GATE", number(vdd - source));
    values.insert("DEVICE", flavour.device(polarity).to_string());
    values.insert("LENGTH", number(LENGTH));
    values.insert("NFIN", nfin.to_string());
    values.insert("GATE_FROM", number(gate_from));
    values.insert("GATE_TO", number(gate_to));
    values.insert("GATE_STEP", number(gate_step));
    values.insert("DRAIN_FROM", number(drain_from));
    values.insert("DRAIN_TO", number(drain_to));
    values.insert("DRAIN_STEP", number(drain_step));
    values.insert("VDD", number(vdd));
    values.insert(
        "OUTPUT_GATES",
        gates.iter().map(|g| number(*g)).collect::<Vec<_>>().join(" "),
    );
    let deck = render(template, &values)?;
    Ok(Job {
        name: format!("device_{}_{}_{}_nfin{nfin}", conditions.corner.name, flavour.name(), polarity.name()),
        deck,
        cell_text: String::new(),
        points: samples,
    })
}

/// Split a device bench's RES records into its transfer curve and its output curves.
pub fn split_curves(records: &[BTreeMap<String, f64>]) -> Result<Curves> {
    let mut curves = Curves::default();
    for record in records {
        let get = |key: &str| record.get(key).copied().with_context(|| format!("device RES line has no {key}"));
        let (curve, vgs, vds, id) = (get("curve")?, get("vgs")?, get("vds")?, get("id")?);
        if curve == 0.0 {
            curves.transfer.push((vgs, id));
        } else if curve == 2.0 {
            curves.transfer_linear.push((vgs, id));
        } else {
            curves.output.entry(format!("{vgs:.4}")).or_default().push((vds, id));
        }
    }
    ensure!(!curves.transfer.is_empty(), "device bench printed no transfer curve");
    for samples in curves.output.values_mut() {
        samples.sort_by(|a, b| a.0.total_cmp(&b.0));
    }
    curves.transfer.sort_by(|a, b| a.0.total_cmp(&b.0));
    curves.transfer_linear.sort_by(|a, b| a.0.total_cmp(&b.0));
    Ok(curves)
}

fn output_at_vdd<'a>(curves: &'a Curves, vdd: f64) -> Result<&'a Vec<(f64, f64)>> {
    curves
        .output
        .get(&format!("{vdd:.4}"))
        .with_context(|| format!("no output curve at Vgs = {vdd} V"))
}

/// Fit one polarity of one flavour by one procedure from its benches at every fin count.
pub fn fit_device(procedure: Procedure, device: &str, vdd: f64, benches: &[(u32, Curves)]) -> Result<(SquareLaw, Vec<FinFit>, f64)> {
    let mut laws = Vec::new();
    for (nfin, curves) in benches {
        let law = procedure::fit(procedure, curves, vdd, *nfin as f64)
            .with_context(|| format!("{device} nfin={nfin}, {} procedure", procedure.name()))?;
        let on_current = curves.transfer.last().context("empty transfer curve")?.1;
        laws.push((*nfin, law, on_current));
    }

    // one law a flavour and polarity: K per fin, Vth and λ averaged over the fin counts
    let count = laws.len() as f64;
    let law = SquareLaw {
        k_per_fin: laws.iter().map(|l| l.1.k_per_fin).sum::<f64>() / count,
        vth: laws.iter().map(|l| l.1.vth).sum::<f64>() / count,
        lambda: laws.iter().map(|l| l.1.lambda).sum::<f64>() / count,
    };
    let fins = laws
        .iter()
        .map(|(nfin, fin_law, on_sim)| FinFit {
            nfin: *nfin,
            k_per_fin: fin_law.k_per_fin,
            vth: fin_law.vth,
            on_current_sim: *on_sim,
        })
        .collect();

    // Req of the simulated curve, per fin, from the one-fin bench
    let one = benches
        .iter()
        .find(|(nfin, _)| *nfin == 1)
        .context("no one-fin bench")?;
    let (vds, id): (Vec<f64>, Vec<f64>) = output_at_vdd(&one.1, vdd)?.iter().copied().unzip();
    let req_curve = req_average_curve(&vds, &id, vdd)?;
    Ok((law, fins, req_curve))
}

/// Device step output beside the flavour fits: every candidate procedure, the rule's choice and the measured inverters.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct InverterStudy {
    pub candidates: Vec<CandidateResult>,
    pub chosen: String,
    pub measured: Vec<FlavourInverters>,
}

pub fn study_path(build: &Path, corner: &str) -> PathBuf {
    build.join("devices").join(corner).join("inverters.json")
}

pub fn read_study(build: &Path, corner: &str) -> Result<InverterStudy> {
    let path = study_path(build, corner);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo devices first)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

/// Run the benches, fit every flavour and write `build/devices/CORNER/FLAVOUR.toml`.
pub fn run(root: &Path, build: &Path, table: &CellTable, simulator: &Simulator, conditions: &Conditions) -> Result<Vec<FlavourFit>> {
    let template = read_template(root, "device_dc.sp")?;
    let mut jobs = Vec::new();
    for flavour in Flavour::ALL {
        for polarity in [Polarity::N, Polarity::P] {
            for nfin in FINS {
                jobs.push((flavour, polarity, nfin, bench_job(&template, simulator, conditions, flavour, polarity, nfin)?));
            }
        }
    }
    let outputs: Vec<Result<Curves>> = jobs
        .par_iter()
        .map(|(_, _, _, job)| {
            let results = simulator.run(job)?;
            let mut records = Vec::new();
            for result in results {
                records.push(result.map_err(|e| anyhow::anyhow!("{} failed: {e}", job.name))?);
            }
            split_curves(&records).with_context(|| job.name.clone())
        })
        .collect();
    let mut curves: BTreeMap<(Flavour, Polarity), Vec<(u32, Curves)>> = BTreeMap::new();
    let curve_folder = build.join("devices").join(&conditions.corner.name).join("curves");
    std::fs::create_dir_all(&curve_folder)?;
    for ((flavour, polarity, nfin, _), output) in jobs.iter().zip(outputs) {
        let output = output?;
        let path = curve_folder.join(format!("{}_nfin{nfin}.json", flavour.device(*polarity)));
        std::fs::write(&path, serde_json::to_string(&output)?)?;
        curves.entry((*flavour, *polarity)).or_default().push((*nfin, output));
    }

    // kit inverters in ngspice: INVx1 for the fit, INVx2, INVx4 and INVx8 unseen
    eprintln!("devices: DC transfer curves and delays of INVx1, INVx2, INVx4 and INVx8");
    let measured = inverters::measure_all(root, build, table, simulator, conditions)?;

    // every candidate procedure on INVx1, then the rule
    let mut candidates = Vec::new();
    for procedure in Procedure::ALL {
        let mut laws = BTreeMap::new();
        for flavour in Flavour::ALL {
            let fit_polarity = |polarity: Polarity| {
                fit_device(procedure, flavour.device(polarity), conditions.vdd, &curves[&(flavour, polarity)]).map(|f| f.0)
            };
            let pair = fit_polarity(Polarity::N)
                .and_then(|n| Ok((n, fit_polarity(Polarity::P)?)))
                .map_err(|e| format!("{e:#}"));
            laws.insert(flavour.name().to_string(), pair);
        }
        let candidate = inverters::evaluate_candidate(procedure, &laws, &measured, conditions.vdd);
        eprintln!("devices: procedure {} gives a worst INVx1 figure of {:.2} %", procedure.name(), candidate.worst_pct);
        candidates.push(candidate);
    }
    let chosen = Procedure::ALL[inverters::choose(&candidates)?];
    eprintln!("devices: the rule chooses the {} procedure", chosen.name());
    let study = InverterStudy { candidates, chosen: chosen.name().into(), measured: measured.clone() };
    let study_file = study_path(build, &conditions.corner.name);
    std::fs::create_dir_all(study_file.parent().unwrap())?;
    std::fs::write(&study_file, serde_json::to_string_pretty(&study)?)?;

    let mut fits = Vec::new();
    for (flavour, inverters_measured) in Flavour::ALL.iter().zip(&measured) {
        let fit_polarity = |polarity: Polarity| {
            fit_device(chosen, flavour.device(polarity), conditions.vdd, &curves[&(*flavour, polarity)])
        };
        let (n_law, n_fins, n_curve) = fit_polarity(Polarity::N)?;
        let (p_law, p_fins, p_curve) = fit_polarity(Polarity::P)?;

        // figures of each polarity from its law
        let figures = |polarity: Polarity, law: SquareLaw, fins: Vec<FinFit>, req_curve: f64| {
            let req_law = req_saturated_law(&law, conditions.vdd, 1.0);
            let device = flavour.device(polarity);
            inverter_figures(device, law, fins, req_law, req_curve, polarity, inverters_measured, conditions.vdd)
        };
        let mut n = figures(Polarity::N, n_law, n_fins, n_curve)?;
        let mut p = figures(Polarity::P, p_law, p_fins, p_curve)?;
        let flavour_figures = inverters::figures(&n.law, &p.law, inverters_measured, conditions.vdd)?;

        // stack benches of each polarity
        let t = &conditions.thresholds;
        for (device, polarity, input, output, lower, upper, rising) in [
            (&mut n, Polarity::N, t.input_rise, t.output_fall, t.slew_lower_fall, t.slew_upper_fall, true),
            (&mut p, Polarity::P, t.input_fall, t.output_rise, t.slew_lower_rise, t.slew_upper_rise, false),
        ] {
            let bench = BenchConditions {
                vdd: conditions.vdd,
                temp: conditions.temp,
                input_threshold: input / 100.0,
                output_threshold: output / 100.0,
                slew_lower_threshold: lower / 100.0,
                slew_upper_threshold: upper / 100.0,
                ramp_ps: conditions.ramp_ps(TRANSIENT_INPUT_PS, rising),
                simulation: table.simulation,
            };
            let law = device.law;
            device.stack = stack_factors(root, simulator, *flavour, polarity, &bench, &law)?;
        }

        // level-1 card of a published flavour's laws, played back
        let path = fit_path(build, &conditions.corner.name, *flavour);
        std::fs::create_dir_all(path.parent().unwrap())?;
        let card_path = path.with_extension("lvl1.sp");
        let published = table.unpublished_device(*flavour).is_none();
        let playback = if published {
            let card = write_card(&card_path, *flavour, &conditions.corner.name, conditions.temp, &n.law, &p.law)?;
            let mut points = PLAYBACK_POINTS.to_vec();
            points.extend(inverters::playback_points(&flavour_figures.delays, conditions.ramp_ps(inverters::INPUT_PS, true)));
            Some(play(root, simulator, &card_path, &card, &n.law, &p.law, conditions.vdd, conditions.temp, &points)?)
        } else {
            if card_path.exists() {
                std::fs::remove_file(&card_path)?;
            }
            None
        };

        let fit = FlavourFit {
            flavour: flavour.name().into(),
            corner: conditions.corner.name.clone(),
            vdd: conditions.vdd,
            temp: conditions.temp,
            procedure: chosen.name().into(),
            published,
            n,
            p,
            figures: flavour_figures,
            playback,
        };
        std::fs::write(&path, toml::to_string(&fit)?)?;
        fits.push(fit);
    }
    Ok(fits)
}

#[allow(clippy::too_many_arguments)]
fn inverter_figures(
    device: &str,
    law: SquareLaw,
    fins: Vec<FinFit>,
    req_law_ohm: f64,
    req_curve_ohm: f64,
    polarity: Polarity,
    measured: &FlavourInverters,
    vdd: f64,
) -> Result<DeviceFit> {
    let invx1 = &measured.training;

    // n pulls the output down, p pulls it up
    let delay = |d: &DelayPoint| if polarity == Polarity::N { d.tphl_ps } else { d.tplh_ps };
    ensure!(
        invx1.delays.len() == TRANSIENT_LOADS.len() && invx1.transitions.len() == TRANSIENT_LOADS.len(),
        "inverter transients incomplete"
    );
    let fins_f = inverters::FINS_PER_SIZE as f64;
    let req_transient: Vec<f64> = invx1
        .delays
        .iter()
        .map(|d| delay(d) / (0.69 * d.c_ff) * fins_f)
        .collect();
    let last = invx1.delays.len() - 1;
    let span = invx1.delays[last].c_ff - invx1.delays[0].c_ff;
    let req_slope = (delay(&invx1.delays[last]) - delay(&invx1.delays[0])) / (0.69 * span) * fins_f;
    let req_law_kohm = req_law_ohm / 1e3;
    let t_factor = transition_factor(device, polarity, invx1, req_law_kohm)?;
    let drive_t_factors = std::iter::once(invx1)
        .chain(&measured.unseen)
        .map(|inverter| {
            Ok(DriveFactor {
                fins: inverters::FINS_PER_SIZE * inverter.size,
                factor: transition_factor(device, polarity, inverter, req_law_kohm)?,
            })
        })
        .collect::<Result<Vec<_>>>()?;
    let step = step_response(&law, vdd, 1.0, req_law_ohm, 200_000)?;
    Ok(DeviceFit {
        device: device.into(),
        law,
        fins,
        req_law_kohm,
        req_curve_kohm: req_curve_ohm / 1e3,
        req_transient_kohm: req_transient,
        req_slope_kohm: req_slope,
        t_factor,
        t_square_law: step.transition,
        drive_t_factors,
        delay_square_law: step.delay,
        stack: Vec::new(),
    })
}

/// Transition slope against load of one kit inverter over its R, the saturated Req per fin over its fins.
fn transition_factor(device: &str, polarity: Polarity, inverter: &DirectInverter, req_law_kohm: f64) -> Result<f64> {
    let name = format!("{device} in INVx{}", inverter.size);
    ensure!(
        inverter.delays.len() >= 2 && inverter.transitions.len() == inverter.delays.len(),
        "{name}: {} delays and {} transitions, expected two or more of each",
        inverter.delays.len(),
        inverter.transitions.len()
    );
    let transition = |t: &(f64, f64)| if polarity == Polarity::N { t.0 } else { t.1 };
    let last = inverter.delays.len() - 1;
    let span = inverter.delays[last].c_ff - inverter.delays[0].c_ff;
    let r_cell = req_law_kohm / (inverters::FINS_PER_SIZE * inverter.size) as f64;
    let factor = (transition(&inverter.transitions[last]) - transition(&inverter.transitions[0])) / span / r_cell;
    if !(factor > 0.0 && factor.is_finite()) {
        bail!("{name}: transition factor {factor} is not positive");
    }
    Ok(factor)
}

/// Key of the pending row that an unpublished flavour needs.
pub fn unpublished_key(flavour: &str) -> String {
    format!("project:devices:unpublished_{flavour}")
}

/// The device gate: fitted on-currents, the playback of published flavours, and the five inverter
/// figures at every unseen size and load. A flavour listed as unpublished must miss and must stand
/// in the pending list; a published one must not miss.
pub fn check(fits: &[FlavourFit], table: &CellTable, pending: &str) -> Result<Vec<String>> {
    let keys = super::check::pending_keys(pending);
    let mut misses = Vec::new();
    for fit in fits {
        for polarity in [Polarity::N, Polarity::P] {
            let device = fit.device(polarity);
            for (fin, (_, error_pct)) in device.fins.iter().zip(device.on_current_errors_pct(fit.vdd)) {
                let line = format!(
                    "{} nfin={} on-current {:.4} uA, fitted law {:+.3} %",
                    device.device,
                    fin.nfin,
                    fin.on_current_sim * 1e6,
                    error_pct
                );
                if !(error_pct.abs() <= ON_CURRENT_LIMIT_PCT) {
                    misses.push(line.clone());
                }
                eprintln!("devices: {line}");
            }
        }

        // playback of the card against the integrated law
        match &fit.playback {
            Some(playback) => {
                let playback_misses = compare(playback);
                eprintln!(
                    "devices: {} level-1 playback V_M {:+.4} %, worst delay {:+.4} % (limit {PLAYBACK_LIMIT_PCT} %)",
                    fit.flavour,
                    playback.vm_error_pct(),
                    playback.worst_delay_error().0
                );
                misses.extend(playback_misses.into_iter().map(|m| format!("{} playback: {m}", fit.flavour)));
            }
            None if fit.published => misses.push(format!("{}: published flavour without a level-1 playback", fit.flavour)),
            None => eprintln!("devices: {} is unpublished, so its level-1 card is not written or played back", fit.flavour),
        }

        // five inverter figures at the unseen sizes and loads
        let figure_misses = inverters::miss_lines(&fit.figures);
        if let Some(worst) = inverters::worst(&fit.figures.unseen) {
            eprintln!(
                "devices: {} worst unseen figure {} of INVx{} {:+.2} % (limit {} %)",
                fit.flavour,
                worst.figure,
                worst.size,
                worst.error_pct,
                inverters::FIGURE_LIMIT_PCT
            );
        } else {
            misses.push(format!("{}: no unseen inverter figures", fit.flavour));
        }
        let flavour = Flavour::parse(&fit.flavour)?;
        let listed = table.unpublished_device(flavour).is_some();
        ensure!(listed != fit.published, "{}: published flag disagrees with cells.toml", fit.flavour);
        match (listed, figure_misses.is_empty()) {
            (false, false) => misses.extend(figure_misses),
            (true, true) => misses.push(format!(
                "{}: cells.toml lists the flavour as unpublished, but its law meets every figure; remove the entry and its pending row",
                fit.flavour
            )),
            (true, false) => {
                for line in &figure_misses {
                    eprintln!("devices: unpublished {line}");
                }
                if !keys.contains(&unpublished_key(&fit.flavour)) {
                    misses.push(format!("{}: unpublished flavour without the pending row {}", fit.flavour, unpublished_key(&fit.flavour)));
                }
            }
            (false, true) => {}
        }
    }
    Ok(misses)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn device(name: &str, law: SquareLaw, on_sim: f64) -> DeviceFit {
        DeviceFit {
            device: name.into(),
            law,
            fins: vec![FinFit { nfin: 1, k_per_fin: law.k_per_fin, vth: law.vth, on_current_sim: on_sim }],
            req_law_kohm: 1.0,
            req_curve_kohm: 1.0,
            req_transient_kohm: vec![1.0],
            req_slope_kohm: 1.0,
            t_factor: 1.0,
            t_square_law: 1.0,
            drive_t_factors: vec![DriveFactor { fins: 3, factor: 1.0 }],
            delay_square_law: 1.0,
            stack: Vec::new(),
        }
    }

    fn stack_entry(height: u32, measured: f64, transition_measured: f64) -> StackFactor {
        StackFactor {
            height,
            measured,
            square_law: height as f64,
            slope_ps_per_ff: 3.4 * measured,
            transition_measured,
            transition_slope_ps_per_ff: 7.0 * transition_measured,
        }
    }

    fn sized(entries: &[(u32, f64)]) -> DeviceFit {
        let mut fit = device("nmos_rvt", SquareLaw { k_per_fin: 2e-4, vth: 0.2, lambda: 0.3 }, 1e-5);
        fit.drive_t_factors = entries.iter().map(|&(fins, factor)| DriveFactor { fins, factor }).collect();
        fit
    }

    fn figures(error_pct: f64) -> FlavourFigures {
        FlavourFigures {
            flavour: "R".into(),
            statics: inverters::LawStatics { vm: 0.34, vil: 0.3, vih: 0.38, nm_l: 0.3, nm_h: 0.32 },
            delays: inverters::DelayModel { req_n_kohm: 15.0, req_p_kohm: 18.0, cp_fall_ff_per_fin: 0.2, cp_rise_ff_per_fin: 0.2 },
            training: Vec::new(),
            unseen: vec![inverters::FigureError {
                figure: "NM_H".into(),
                size: 2,
                c_ff: 0.0,
                model: 0.32,
                spice: 0.32 / (1.0 + error_pct / 100.0),
                error_pct,
            }],
        }
    }

    fn flavour(n_scale: f64, p_scale: f64) -> FlavourFit {
        let vdd = 0.7;
        let n = SquareLaw { k_per_fin: 2e-4, vth: 0.2, lambda: 0.3 };
        let p = SquareLaw { k_per_fin: 1.5e-4, vth: 0.22, lambda: 0.9 };
        FlavourFit {
            flavour: "R".into(),
            corner: "tt".into(),
            vdd,
            temp: 25.0,
            procedure: "tangent".into(),
            published: true,
            n: device("nmos_rvt", n, on_current(&n, vdd, 1.0) * n_scale),
            p: device("pmos_rvt", p, on_current(&p, vdd, 1.0) * p_scale),
            figures: figures(1.0),
            playback: Some(PlaybackReport {
                vm_spice: 0.34,
                vm_integrated: 0.34,
                vil_spice: 0.29,
                vih_spice: 0.39,
                vol_spice: 0.0,
                voh_spice: 0.7,
                vil_integrated: 0.29,
                vih_integrated: 0.39,
                vol_integrated: 0.0,
                voh_integrated: 0.7,
                points: Vec::new(),
            }),
        }
    }

    fn table(unpublished_r: bool) -> CellTable {
        let mut text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let start = text.find("[[unpublished_device]]");
        if let Some(start) = start {
            let end = text[start..].find("\n\n").map_or(text.len(), |e| start + e);
            text.replace_range(start..end, "");
        }
        if unpublished_r {
            text.push_str("\n[[unpublished_device]]\nflavour = \"R\"\nreason = \"test\"\n");
        }
        CellTable::parse(&text).unwrap()
    }

    fn gate(fits: &[FlavourFit]) -> Vec<String> {
        check(fits, &table(false), "").unwrap()
    }

    #[test]
    fn on_current_limit_edges() {
        eprintln!("devices: fitted on-current 0.49 % off passes, 0.51 % off fails, in either polarity");
        assert!(gate(&[flavour(1.0 / 1.0049, 1.0)]).is_empty());
        assert_eq!(gate(&[flavour(1.0 / 1.0051, 1.0)]).len(), 1);
        assert_eq!(gate(&[flavour(1.0, 1.0 / 0.9949)]).len(), 1);
        assert!(gate(&[flavour(1.0, 1.0 / 0.9951)]).is_empty());
    }

    #[test]
    fn swapped_k_is_caught() {
        eprintln!("devices: a law with Kn and Kp swapped misses both on-currents");
        let mut fit = flavour(1.0, 1.0);
        std::mem::swap(&mut fit.n.law.k_per_fin, &mut fit.p.law.k_per_fin);
        assert_eq!(gate(&[fit]).len(), 2);
    }

    #[test]
    fn playback_miss_fails_the_gate() {
        eprintln!("devices: a playback V_M 1.1 % off the integration fails the device gate");
        let mut fit = flavour(1.0, 1.0);
        fit.playback.as_mut().unwrap().vm_spice = 0.34 * 1.011;
        assert_eq!(gate(&[fit]).len(), 1);
        let mut fit = flavour(1.0, 1.0);
        fit.playback = None;
        assert_eq!(gate(&[fit]).len(), 1, "a published flavour needs its playback");
    }

    #[test]
    fn figure_gate_edges() {
        eprintln!("devices: an unseen figure 5.01 % off fails a published flavour, 4.99 % passes");
        let mut fit = flavour(1.0, 1.0);
        fit.figures = figures(4.99);
        assert!(gate(&[fit.clone()]).is_empty());
        fit.figures = figures(-5.01);
        assert_eq!(gate(&[fit]).len(), 1);
    }

    #[test]
    fn unpublished_flavour_rules() {
        eprintln!("devices: an unpublished flavour must miss and must stand in the pending list");
        let mut fit = flavour(1.0, 1.0);
        fit.published = false;
        fit.playback = None;
        fit.figures = figures(6.0);
        let listed = table(true);
        let row = format!("{}  law misses NM_H\n", unpublished_key("R"));
        assert!(check(&[fit.clone()], &listed, &row).unwrap().is_empty());
        assert_eq!(check(&[fit.clone()], &listed, "").unwrap().len(), 1, "no pending row");
        fit.figures = figures(1.0);
        assert_eq!(check(&[fit.clone()], &listed, &row).unwrap().len(), 1, "it passes, so the entry must go");
        assert!(check(&[fit], &table(false), &row).is_err(), "the flag disagrees with cells.toml");
    }

    #[test]
    fn transition_stack_ratio_by_height() {
        eprintln!("devices: transition stack ratio is 1 for one device, T2/S2 and T3/S3 for stacks, and fails on a missing height");
        let mut fit = device("nmos_rvt", SquareLaw { k_per_fin: 2e-4, vth: 0.2, lambda: 0.3 }, 1e-5);
        fit.stack = vec![stack_entry(1, 1.0, 1.0), stack_entry(2, 1.76, 1.90), stack_entry(3, 2.54, 2.79)];
        assert_eq!(fit.transition_stack_ratio(1).unwrap(), 1.0);
        let two = fit.transition_stack_ratio(2).unwrap();
        let three = fit.transition_stack_ratio(3).unwrap();
        eprintln!("devices: ratio of 2 is {two:.6}, of 3 is {three:.6}");
        assert!((two - 1.90 / 1.76).abs() < 1e-15, "{two}");
        assert!((three - 2.79 / 2.54).abs() < 1e-15, "{three}");
        let error = fit.transition_stack_ratio(4).unwrap_err();
        eprintln!("devices: {error:#}");
        assert!(format!("{error:#}").contains("nmos_rvt: no transition stack factor for 4 devices"));
        fit.stack.clear();
        assert!(fit.transition_stack_ratio(2).is_err());
        assert_eq!(fit.transition_stack_ratio(1).unwrap(), 1.0);
    }

    #[test]
    fn t_factor_of_nearest_inverter() {
        eprintln!("devices: transition factor of the inverter nearest in ratio, in both list orders");
        let sizes = [(3, 1.36), (6, 1.40), (12, 1.45), (24, 1.50)];
        let mut reversed = sizes;
        reversed.reverse();
        for entries in [sizes, reversed] {
            let fit = sized(&entries);

            // 17 fins lies nearer 12 on a linear scale but nearer 24 in ratio (24/17 < 17/12)
            for (fins, expected) in [(1, 1.36), (2, 1.36), (3, 1.36), (4, 1.36), (5, 1.40), (8, 1.40), (17, 1.50), (24, 1.50), (100, 1.50)] {
                let factor = fit.t_factor_for_fins(fins).unwrap();
                eprintln!("devices: {fins} fins take {factor}");
                assert_eq!(factor, expected, "{fins} fins, list {entries:?}");
            }
        }
    }

    #[test]
    fn t_factor_tie_takes_smaller_inverter() {
        eprintln!("devices: 6 fins between 3 and 12, and between 4 and 9, take the smaller inverter in either order");
        for entries in [[(3, 1.36), (12, 1.45)], [(12, 1.45), (3, 1.36)]] {
            assert_eq!(sized(&entries).t_factor_for_fins(6).unwrap(), 1.36, "{entries:?}");
        }
        for entries in [[(4, 1.38), (9, 1.42)], [(9, 1.42), (4, 1.38)]] {
            assert_eq!(sized(&entries).t_factor_for_fins(6).unwrap(), 1.38, "{entries:?}");
        }
    }

    #[test]
    fn t_factor_without_inverters_fails() {
        eprintln!("devices: an empty list of inverter sizes, or 0 fins, gives no transition factor");
        let error = sized(&[]).t_factor_for_fins(3).unwrap_err();
        eprintln!("devices: {error:#}");
        assert!(format!("{error:#}").contains("no transition factor of any inverter size"));
        assert!(sized(&[(3, 1.36)]).t_factor_for_fins(0).is_err());
    }

    #[test]
    fn fixture_without_new_fields_fails() {
        eprintln!("devices: the R fixture parses, and fails without a transition stack factor or the drive factors");
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/devices/R.toml")).unwrap();
        let fit: FlavourFit = toml::from_str(&text).unwrap();
        assert_eq!(fit.n.drive_t_factors[0], DriveFactor { fins: 3, factor: fit.n.t_factor });
        assert_eq!(fit.p.drive_t_factors[0], DriveFactor { fins: 3, factor: fit.p.t_factor });
        for field in ["transition_measured = ", "transition_slope_ps_per_ff = "] {
            let line = text.lines().find(|line| line.starts_with(field)).unwrap();
            let broken = text.replacen(&format!("{line}\n"), "", 1);
            let error = toml::from_str::<FlavourFit>(&broken).unwrap_err();
            eprintln!("devices: without '{line}': {}", error.message());
            assert!(error.message().contains(field.trim_end_matches(" = ")), "{error}");
        }
        let broken = text.replace("drive_t_factors", "drive_factors_renamed");
        assert!(toml::from_str::<FlavourFit>(&broken).is_err());
    }

    #[test]
    fn garbled_bench_fails() {
        eprintln!("devices: a bench record without its current fails");
        let mut record = BTreeMap::new();
        record.insert("curve".to_string(), 0.0);
        record.insert("vgs".to_string(), 0.7);
        record.insert("vds".to_string(), 0.7);
        assert!(split_curves(&[record]).is_err());
        assert!(split_curves(&[]).is_err());
    }
}
