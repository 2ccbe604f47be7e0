//! Device benches and fits

use crate::artefacts::card_path;
use crate::artefacts::devices::{write_curves, write_fit, write_study};
use crate::artefacts::pending::pending_keys;
use crate::cells::CellTable;
use crate::device::curves::{split_curves, Curves, LINEAR_VDS};
use crate::device::discharge::step_response;
use crate::device::figures::{self, DelayPoint, DirectInverter, FlavourInverters};
use crate::device::fit::{req_average_curve, req_saturated_law, SquareLaw};
use crate::device::playback::{compare, play, write_card, PLAYBACK_LIMIT_PCT, PLAYBACK_POINTS};
use crate::device::procedure::{self, Procedure};
use crate::device::record::{DeviceFit, DriveFactor, FinFit, FlavourFit, InverterStudy};
use crate::device::stack::{stack_factors, BenchConditions};
use crate::kit::conditions::Conditions;
use crate::kit::{Flavour, Polarity};
use crate::spice::deck::{number, read_template, render};
use crate::spice::runner::{Job, Simulator, OPTIONS};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;

/// Fin counts of the device benches.
pub const FINS: [u32; 3] = [1, 2, 3];

/// Gate length of every ASAP7 cell device, in metres.
const LENGTH: f64 = 20e-9;

/// Gate voltage step of the transfer curves and drain step of the output curves, in volts.
const GATE_STEP_V: f64 = 0.001;
const DRAIN_STEP_V: f64 = 0.005;

/// Gate voltages of the output curves, in volts; VDD is added where it is not among them.
const OUTPUT_GATES_V: [f64; 11] = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7];

/// Largest share by which a fitted on-current may differ from the simulation.
pub const ON_CURRENT_LIMIT_PCT: f64 = 0.5;

/// Training loads of the inverter transients, in fF, taken with a 5 ps input.
pub const TRANSIENT_LOADS: [f64; 3] = [0.72, 5.76, 46.08];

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

/// Run the benches, fit every flavour against the measured kit inverters and write
/// `build/devices/CORNER/FLAVOUR.toml`.
pub fn run(
    root: &Path,
    build: &Path,
    table: &CellTable,
    simulator: &Simulator,
    conditions: &Conditions,
    measured: &[FlavourInverters],
) -> Result<Vec<FlavourFit>> {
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
    for ((flavour, polarity, nfin, _), output) in jobs.iter().zip(outputs) {
        let output = output?;
        write_curves(build, &conditions.corner.name, flavour.device(*polarity), *nfin, &output)?;
        curves.entry((*flavour, *polarity)).or_default().push((*nfin, output));
    }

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
        let candidate = figures::evaluate_candidate(procedure, &laws, measured, conditions.vdd);
        eprintln!("devices: procedure {} gives a worst INVx1 figure of {:.2} %", procedure.name(), candidate.worst_pct);
        candidates.push(candidate);
    }
    let chosen = Procedure::ALL[figures::choose(&candidates)?];
    eprintln!("devices: the rule chooses the {} procedure", chosen.name());
    let study = InverterStudy { candidates, chosen: chosen.name().into(), measured: measured.to_vec() };
    write_study(build, &conditions.corner.name, &study)?;

    let mut fits = Vec::new();
    for (flavour, inverters_measured) in Flavour::ALL.iter().zip(measured) {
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
        let flavour_figures = figures::flavour_figures(&n.law, &p.law, inverters_measured, conditions.vdd)?;

        // stack benches of each polarity
        for (device, polarity) in [(&mut n, Polarity::N), (&mut p, Polarity::P)] {
            let bench = BenchConditions::for_polarity(conditions, table.simulation, polarity);
            let law = device.law;
            device.stack = stack_factors(root, simulator, *flavour, polarity, &bench, &law)?;
        }

        // level-1 card of a published flavour's laws, played back
        let card_path = card_path(build, &conditions.corner.name, *flavour);
        let published = table.unpublished_device(*flavour).is_none();
        let playback = if published {
            let card = write_card(&card_path, *flavour, &conditions.corner.name, conditions.temp, &n.law, &p.law)?;
            let mut points = PLAYBACK_POINTS.to_vec();
            points.extend(figures::playback_points(&flavour_figures.delays, conditions.ramp_ps(figures::INPUT_PS, true)));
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
        write_fit(build, &conditions.corner.name, *flavour, &fit)?;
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
    let fins_f = figures::FINS_PER_SIZE as f64;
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
                fins: figures::FINS_PER_SIZE * inverter.size,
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
    let r_cell = req_law_kohm / (figures::FINS_PER_SIZE * inverter.size) as f64;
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
    let keys = pending_keys(pending);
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
        let figure_misses = figures::miss_lines(&fit.figures);
        if let Some(worst) = figures::worst(&fit.figures.unseen) {
            eprintln!(
                "devices: {} worst unseen figure {} of INVx{} {:+.2} % (limit {} %)",
                fit.flavour,
                worst.figure,
                worst.size,
                worst.error_pct,
                figures::FIGURE_LIMIT_PCT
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
    use crate::device::figures::FlavourFigures;
    use crate::device::fit::on_current;
    use crate::device::playback::PlaybackReport;

    fn device(name: &str, law: SquareLaw, on_sim: f64) -> DeviceFit {
        crate::device::record::sample_device(name, law, on_sim)
    }

    fn figures(error_pct: f64) -> FlavourFigures {
        FlavourFigures {
            flavour: "R".into(),
            statics: figures::LawStatics { vm: 0.34, vil: 0.3, vih: 0.38, nm_l: 0.3, nm_h: 0.32 },
            delays: figures::DelayModel { req_n_kohm: 15.0, req_p_kohm: 18.0, cp_fall_ff_per_fin: 0.2, cp_rise_ff_per_fin: 0.2 },
            training: Vec::new(),
            unseen: vec![figures::FigureError {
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
}
