//! Device report

use super::provenance;
use crate::artefacts::devices::{read_fit, read_study};
use crate::cells::CellTable;
use crate::device::figures::{self, DirectInverter, FigureError, FINS_PER_SIZE, FIGURE_LIMIT_PCT, UNSEEN_SIZES};
use crate::device::driver::EDGES_PER_FLAVOUR;
use crate::device::inverter::Inverter;
use crate::device::playback::PLAYBACK_POINTS;
use crate::device::procedure::Procedure;
use crate::device::record::{FlavourFit, InverterStudy};
use crate::cells::FULL_SET;
use crate::flow::waveform;
use crate::kit::waveform::{format_number, MOVED_LIMIT};
use crate::kit::{relative_to, Corner, Flavour, Polarity};
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::Path;

fn percent(model: f64, spice: f64) -> f64 {
    100.0 * (model - spice) / spice.abs()
}

fn figure_row(text: &mut String, flavour: &str, error: &FigureError) -> Result<()> {
    let (unit, scale, digits) = if error.figure.starts_with('t') { ("ps", 1.0, 2) } else { ("mV", 1e3, 1) };
    let at = if error.c_ff > 0.0 { format!("{:.2} fF", error.c_ff) } else { "DC".into() };
    writeln!(
        text,
        "| {flavour} | INVx{} | {at} | {} | {:.digits$} {unit} | {:.digits$} {unit} | {:+.2} | {} |",
        error.size,
        error.figure,
        error.model * scale,
        error.spice * scale,
        error.error_pct,
        if error.error_pct.abs() <= FIGURE_LIMIT_PCT { "" } else { "miss" }
    )?;
    Ok(())
}

fn inverter_of(fit: &FlavourFit, size: u32) -> Inverter {
    let fins = (FINS_PER_SIZE * size) as f64;
    Inverter { n: fit.n.law, p: fit.p.law, n_fins: fins, p_fins: fins, vdd: fit.vdd }
}

/// Textbook estimates of one inverter against its ngspice transients.
fn estimates(text: &mut String, fit: &FlavourFit, direct: &DirectInverter) -> Result<()> {
    let inverter = inverter_of(fit, direct.size);
    let fins = (FINS_PER_SIZE * direct.size) as f64;
    for (point, (fall_ps, rise_ps)) in direct.delays.iter().zip(&direct.transitions) {
        for (polarity, edge, delay, transition, cp) in [
            (Polarity::N, "fall", point.tphl_ps, *fall_ps, fit.figures.delays.cp_fall_ff_per_fin),
            (Polarity::P, "rise", point.tplh_ps, *rise_ps, fit.figures.delays.cp_rise_ff_per_fin),
        ] {
            let load = (point.c_ff + cp * fins) * 1e-15;
            let tpd = inverter.tpd_estimate(polarity, load) * 1e12;
            let average = inverter.average_current_delay(polarity, load) * 1e12;
            let closed = inverter.transition_closed_form(polarity, load) * 1e12;
            let predicted = fit.figures.delays.delay(polarity, direct.size, point.c_ff);
            let ramp = fit.figures.delays.delay_with_ramp(polarity, direct.size, point.c_ff, figures::INPUT_PS / 0.8);
            writeln!(
                text,
                "| {} | INVx{} | {:.2} | {edge} | {delay:.2} | {predicted:.2} ({:+.1}) | {ramp:.2} ({:+.1}) | {tpd:.2} ({:+.1}) | {average:.2} ({:+.1}) | {transition:.2} | {closed:.2} ({:+.1}) |",
                fit.flavour,
                direct.size,
                point.c_ff,
                percent(predicted, delay),
                percent(ramp, delay),
                percent(tpd, delay),
                percent(average, delay),
                percent(closed, transition),
            )?;
        }
    }
    Ok(())
}

/// Which inverter's T the cells of the model and direct libraries take.
fn built_fins_sentence(fits: &[FlavourFit], table: &CellTable) -> Result<String> {
    let device = &fits.first().context("no device fits")?.n;
    let mut taken: Vec<(u32, u32)> = Vec::new();
    for cell in &table.cells {
        let built = cell.model.values().chain(cell.direct.values()).any(|flavours| !flavours.is_empty());
        if !built {
            continue;
        }
        for polarity in [Polarity::N, Polarity::P] {
            let fins = cell.fins_of(polarity);
            let nearest = device.nearest_drive(fins)?.fins;
            if !taken.contains(&(fins, nearest)) {
                taken.push((fins, nearest));
            }
        }
    }
    taken.sort_unstable();
    let most = taken.iter().map(|t| t.0).max().context("cells.toml builds no cell")?;
    if taken.iter().all(|t| t.1 == FINS_PER_SIZE) {
        return Ok(format!(
            "Every built cell has at most {most} fins per device and takes the T of INVx1, so no table of a built cell changes with the larger inverters."
        ));
    }
    let list: Vec<String> = taken.iter().map(|(fins, nearest)| format!("{fins} fins take INVx{}", nearest / FINS_PER_SIZE)).collect();
    Ok(format!("The built cells take the T of the nearest inverter: {}.", list.join(", ")))
}

/// Section on the committed driver waveform and its spread over the measured edges.
fn waveform_section(root: &Path) -> Result<String> {
    let mut text = String::new();
    let (waveform, spread) = waveform::read_committed_spread(root)?;
    let path = crate::kit::waveform::committed_path(root);
    let (worst_share, worst_width) = spread.worst();
    writeln!(text, "\n## Driver waveform\n")?;
    writeln!(
        text,
        "The driver waveform in `{}` was measured by `{}` on chains of INVx1 in R, L and SL, and `prinvo run --cells {FULL_SET}` measures it again and fails when a share has moved by more than {} % of the slew. Each of the {} edges at the inputs of the third and fourth stages is normalised to its own 10 to 90 % time and centred on its 50 % crossing, and shares 0 and 100 % extend its 1 to 5 % and 90 to 95 % segments. The table gives the mean, which is the waveform, beside the least and greatest time over the edges, in units of the 10 to 90 % time from the 50 % crossing. The figures are read from the committed file.\n",
        relative_to(&path, root).display(),
        waveform::GENERATOR,
        format_number(MOVED_LIMIT * 100.0),
        Flavour::ALL.len() * EDGES_PER_FLAVOUR
    )?;
    writeln!(text, "| share (%) | mean | least | greatest |")?;
    writeln!(text, "|---|---|---|---|")?;
    for (index, share) in spread.shares.iter().enumerate() {
        writeln!(text, "| {} | {:+.3} | {:+.3} | {:+.3} |", format_number(share * 100.0), spread.mean[index], spread.least[index], spread.greatest[index])?;
    }
    writeln!(
        text,
        "\nThe widest spread is {worst_width:.3} at {} % of the swing. The waveform spans {:.3} slews from 0 to 100 %, against 1.25 for a straight ramp.",
        format_number(worst_share * 100.0),
        waveform.span()
    )?;
    Ok(text)
}

pub fn run(root: &Path, build: &Path, corner: &Corner) -> Result<()> {
    let fits = Flavour::ALL
        .iter()
        .map(|flavour| read_fit(build, &corner.name, *flavour))
        .collect::<Result<Vec<_>>>()?;
    let study = read_study(build, &corner.name)?;
    let table = CellTable::read(&root.join("cells.toml"))?;
    let text = render(root, corner, &fits, &study, &table)?;
    let folder = root.join("reports");
    std::fs::create_dir_all(&folder)?;
    std::fs::write(folder.join("devices.md"), text)?;
    eprintln!("report: wrote reports/devices.md");
    Ok(())
}

fn render(root: &Path, corner: &Corner, fits: &[FlavourFit], study: &InverterStudy, table: &CellTable) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Device fits and inverter figures\n")?;
    writeln!(text, "{}", provenance(root, corner, ""))?;

    // candidate procedures and the rule
    writeln!(text, "## Fit procedure\n")?;
    writeln!(text, "Each device has one square law, with K per fin pinned so that the law gives the simulated on-current at |Vgs| = |Vds| = VDD. The procedure that sets Vth and λ is chosen by one rule, fixed before the comparison: the candidate with the smallest worst error over V_M, NM_L, NM_H, tpHL and tpLH of INVx1, over all three flavours. INVx1 is measured at 0.72, 5.76 and 46.08 fF with a 5 ps input, and its DC transfer curve is taken with the output unloaded.\n")?;
    writeln!(text, "| procedure | method | worst INVx1 error (%) | where |")?;
    writeln!(text, "|---|---|---|---|")?;
    for candidate in &study.candidates {
        let method = Procedure::ALL
            .iter()
            .find(|p| p.name() == candidate.procedure)
            .map(|p| p.describe().replace('|', "\\|"))
            .with_context(|| format!("inverters.json names an unknown procedure {}", candidate.procedure))?;
        let errors: Vec<(String, FigureError)> = candidate
            .flavours
            .iter()
            .flat_map(|f| f.errors.iter().map(move |e| (f.flavour.clone(), e.clone())))
            .collect();
        let plain: Vec<FigureError> = errors.iter().map(|(_, e)| e.clone()).collect();
        let place = match figures::worst(&plain) {
            Some(worst) => {
                let flavour = &errors.iter().find(|(_, e)| e == worst).context("worst figure")?.0;
                let at = if worst.c_ff > 0.0 { format!(" at {:.2} fF", worst.c_ff) } else { String::new() };
                format!("{} of {flavour}{at}", worst.figure)
            }
            None => candidate
                .flavours
                .iter()
                .filter_map(|f| f.failure.as_ref().map(|r| format!("{}: {r}", f.flavour)))
                .collect::<Vec<_>>()
                .join("; "),
        };
        writeln!(text, "| {} | {method} | {:.2} | {place} |", candidate.procedure, candidate.worst_pct)?;
    }
    writeln!(text, "\nThe rule chose the {} procedure.\n", study.chosen)?;
    writeln!(text, "| procedure | flavour | V_M | NM_L | NM_H | tpHL, worst | tpLH, worst |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for candidate in &study.candidates {
        for flavour in &candidate.flavours {
            let cell = |name: &str| {
                let matching: Vec<FigureError> = flavour.errors.iter().filter(|e| e.figure == name).cloned().collect();
                figures::worst(&matching).map_or("failed".to_string(), |e| format!("{:+.2} %", e.error_pct))
            };
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                candidate.procedure,
                flavour.flavour,
                cell("V_M"),
                cell("NM_L"),
                cell("NM_H"),
                cell("tpHL"),
                cell("tpLH")
            )?;
        }
    }

    // device parameters
    writeln!(text, "\n## Devices\n")?;
    writeln!(text, "K is per fin. Req is per fin, in kΩ: the saturated average `(2/VDD) ∫ V / Isat(V) dV` over VDD/2 to VDD on the law, which the model library uses, the same average on the simulated output curve at Vgs = VDD, the transient value `tp / (0.69 CL)` of INVx1 at 0.72, 5.76 and 46.08 fF, and the slope of delay against load. T is the transition slope over R, beside the square-law 10 to 90 % value.\n")?;
    writeln!(text, "| device | K (µA/V²) | Vth (V) | λ (1/V) | Req, law | Req, curve | Req, tp/(0.69 CL) | Req, slope | T | T, square law | on-current error, nfin 1/2/3 (%) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    let mut ratios = Vec::new();
    for fit in fits {
        ratios.push(format!("{} {:.3}", fit.flavour, fit.kn_over_kp()));
        for polarity in [Polarity::N, Polarity::P] {
            let d = fit.device(polarity);
            writeln!(
                text,
                "| {} | {:.1} | {:.4} | {:.4} | {:.3} | {:.3} | {} | {:.3} | {:.3} | {:.3} | {} |",
                d.device,
                d.law.k_per_fin * 1e6,
                d.law.vth,
                d.law.lambda,
                d.req_law_kohm,
                d.req_curve_kohm,
                d.req_transient_kohm.iter().map(|r| format!("{r:.3}")).collect::<Vec<_>>().join(", "),
                d.req_slope_kohm,
                d.t_factor,
                d.t_square_law,
                d.on_current_errors_pct(fit.vdd).iter().map(|(_, e)| format!("{e:+.3}")).collect::<Vec<_>>().join(" / ")
            )?;
        }
    }
    writeln!(text, "\nKn/Kp: {}. The p devices of this kit are nearly as strong as the n devices, unlike the planar devices of the reference documents.\n", ratios.join(", "))?;

    // stack factors
    writeln!(text, "## Stack factors\n")?;
    writeln!(text, "A stack factor is the delay slope against load of devices in series over that of one device, all of 3 fins, from transient benches with a 5 ps input at 0.72 and 46.08 fF. The transition stack factor is the slope of the 10 to 90 % output transition over that of one device, from the same runs. The square-law value integrates the same step discharge on the fitted law, where a stack of N equal devices with λ = 0 gives exactly N.\n")?;
    writeln!(text, "The transition and the delay of a stack do not grow alike with height, because the lower devices of a stack spend part of the edge in their linear region. A stacked arc therefore takes T times the ratio of the transition stack factor to the stack factor.\n")?;
    writeln!(text, "| device | in series | delay slope (ps/fF) | stack factor | square law | transition slope (ps/fF) | transition stack factor | ratio |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for fit in fits {
        for polarity in [Polarity::N, Polarity::P] {
            let d = fit.device(polarity);
            for height in [1, 2, 3] {
                let stack = d.stack.iter().find(|s| s.height == height).with_context(|| format!("{}: no stack of {height}", d.device))?;
                writeln!(
                    text,
                    "| {} | {height} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |",
                    d.device,
                    stack.slope_ps_per_ff,
                    stack.measured,
                    stack.square_law,
                    stack.transition_slope_ps_per_ff,
                    stack.transition_measured,
                    d.transition_stack_ratio(height)?
                )?;
            }
        }
    }

    // transition factor per drive size
    writeln!(text, "\n## Transition factors\n")?;
    writeln!(text, "T is the slope of the 10 to 90 % output transition against load over R, where R is the saturated Req per fin divided by the fins of the inverter. Each kit inverter gives its own T from its transients with a 5 ps input at its smallest and largest load (0.72 and 46.08 fF for INVx1, 1.3 and 31 fF per unit of drive for the others). An arc takes the T of the inverter nearest to its fin count in ratio, and a tie takes the smaller inverter.\n")?;
    let sizes: Vec<u32> = std::iter::once(1).chain(UNSEEN_SIZES).collect();
    let heads: Vec<String> = sizes.iter().map(|size| format!("INVx{size} ({} fins)", FINS_PER_SIZE * size)).collect();
    writeln!(text, "| device | {} | square law |", heads.join(" | "))?;
    writeln!(text, "|---|{}---|", "---|".repeat(sizes.len()))?;
    for fit in fits {
        for polarity in [Polarity::N, Polarity::P] {
            let d = fit.device(polarity);
            let mut row = format!("| {} |", d.device);
            for size in &sizes {
                let fins = FINS_PER_SIZE * size;
                let entry = d
                    .drive_t_factors
                    .iter()
                    .find(|e| e.fins == fins)
                    .with_context(|| format!("{}: no transition factor of INVx{size}", d.device))?;
                write!(row, " {:.3} |", entry.factor)?;
            }
            writeln!(text, "{row} {:.3} |", d.t_square_law)?;
        }
    }
    writeln!(text, "\n{}\n", built_fins_sentence(fits, table)?)?;

    // inverter figures at unseen sizes
    writeln!(text, "## Inverter figures\n")?;
    writeln!(text, "The law's V_M, V_IL and V_IH come from current balance of the fitted devices, with V_OL and V_OH read at the rails. ngspice's come from the DC transfer curve of the kit's inverter with its extracted parasitics and the output unloaded, read the same way. The delay is `0.69 · Req / fins · (CL + Cp)`, with Cp per fin fitted on INVx1 at 0.72 and 5.76 fF. `prinvo devices --check` holds every published flavour to {FIGURE_LIMIT_PCT} % on INVx2, INVx4 and INVx8 at 1.3, 9.1 and 31 fF per unit of drive, which the fit never saw.\n")?;
    writeln!(text, "| flavour | status | V_M, law (mV) | V_M, ngspice INVx1 (mV) | Cp fall / rise (fF per fin) | worst unseen figure |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (fit, measured) in fits.iter().zip(&study.measured) {
        let worst = figures::worst(&fit.figures.unseen)
            .map(|e| format!("{} of INVx{} {:+.2} %", e.figure, e.size, e.error_pct))
            .unwrap_or_else(|| "none".into());
        writeln!(
            text,
            "| {} | {} | {:.1} | {:.1} | {:.4} / {:.4} | {worst} |",
            fit.flavour,
            if fit.published { "published" } else { "unpublished" },
            fit.figures.statics.vm * 1e3,
            measured.training.statics.vm * 1e3,
            fit.figures.delays.cp_fall_ff_per_fin,
            fit.figures.delays.cp_rise_ff_per_fin
        )?;
    }
    writeln!(text, "\n| flavour | inverter | load | figure | model | ngspice | error (%) | |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for fit in fits {
        for error in fit.figures.training.iter().chain(&fit.figures.unseen) {
            figure_row(&mut text, &fit.flavour, error)?;
        }
    }

    // measured static levels
    writeln!(text, "\n## Measured transfer curves\n")?;
    writeln!(text, "Each DC sweep is run at two steps, and the figures are those of the finer one. The shift is the larger move of V_IL or V_IH between them, which must stay under 0.1 mV.\n")?;
    writeln!(text, "| flavour | inverter | V_M (mV) | V_IL (mV) | V_IH (mV) | V_OL (mV) | V_OH (mV) | NM_L (mV) | NM_H (mV) | gain at V_M | shift (mV) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for measured in &study.measured {
        for inverter in std::iter::once(&measured.training).chain(&measured.unseen) {
            let s = &inverter.statics;
            writeln!(
                text,
                "| {} | INVx{} | {:.2} | {:.2} | {:.2} | {:.3} | {:.3} | {:.2} | {:.2} | {:.2} | {:.4} |",
                measured.flavour,
                inverter.size,
                s.vm * 1e3,
                s.vil * 1e3,
                s.vih * 1e3,
                s.vol * 1e3,
                s.voh * 1e3,
                s.nm_l * 1e3,
                s.nm_h * 1e3,
                s.gain,
                inverter.halving_shift_v * 1e3
            )?;
        }
    }

    // level-1 playback
    writeln!(text, "\n## Level-1 playback\n")?;
    writeln!(text, "Each published flavour's laws are written as an ngspice level-1 card (`build/devices/tt/FLAVOUR.lvl1.sp`) and played back in an inverter of 3 fins a side. V_M and every delay must lie within 1 % of a numerical integration of the same square law under the same ramp and load, which catches a factor of 2 in the K convention. An unpublished flavour has no card.\n")?;
    writeln!(text, "| flavour | V_M, ngspice (V) | V_M, integrated (V) | worst delay error (%) | at ramp (ps) | at C (fF) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for fit in fits {
        match &fit.playback {
            Some(playback) => {
                let worst = playback.worst_delay_error();
                writeln!(
                    text,
                    "| {} | {:.5} | {:.5} | {:+.4} | {} | {} |",
                    fit.flavour, playback.vm_spice, playback.vm_integrated, worst.0, worst.1, worst.2
                )?;
            }
            None => writeln!(text, "| {} | not written | | | | |", fit.flavour)?,
        }
    }

    // five figures of the playback at the unseen points
    writeln!(text, "\n### Playback at the unseen inverters\n")?;
    writeln!(text, "The level-1 inverter has the fins of INVx1. A square-law inverter of N times the fins driving N times the load has the same delays, so each unseen inverter and load is played back at `(CL + Cp) / N` with the Cp of the edge and the 6.25 ps ramp of a 5 ps input. The playback's static figures do not change with size. Each error is against the kit inverter in ngspice.\n")?;
    writeln!(text, "| flavour | V_M (mV) | NM_L (mV) | NM_H (mV) | V_M error (%) against INVx2, 4, 8 | NM_L error (%) | NM_H error (%) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    for (fit, measured) in fits.iter().zip(&study.measured) {
        let Some(playback) = &fit.playback else { continue };
        let nm_l = playback.vil_spice - playback.vol_spice;
        let nm_h = playback.voh_spice - playback.vih_spice;
        let list = |value: f64, pick: &dyn Fn(&DirectInverter) -> f64| {
            measured.unseen.iter().map(|i| format!("{:+.2}", percent(value, pick(i)))).collect::<Vec<_>>().join(", ")
        };
        writeln!(
            text,
            "| {} | {:.2} | {:.2} | {:.2} | {} | {} | {} |",
            fit.flavour,
            playback.vm_spice * 1e3,
            nm_l * 1e3,
            nm_h * 1e3,
            list(playback.vm_spice, &|i| i.statics.vm),
            list(nm_l, &|i| i.statics.nm_l),
            list(nm_h, &|i| i.statics.nm_h)
        )?;
    }
    writeln!(text, "\n| flavour | inverter | CL (fF) | tpHL, playback (ps) | tpHL, ngspice (ps) | error (%) | tpLH, playback (ps) | tpLH, ngspice (ps) | error (%) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    for (fit, measured) in fits.iter().zip(&study.measured) {
        let Some(playback) = &fit.playback else { continue };
        let unseen_points = &playback.points[PLAYBACK_POINTS.len()..];
        let mut pairs = unseen_points.chunks(2);
        for inverter in &measured.unseen {
            for point in &inverter.delays {
                let pair = pairs.next().context("playback holds fewer unseen points than the inverters")?;
                let (fall, rise) = (pair[0].tphl_spice, pair[1].tplh_spice);
                writeln!(
                    text,
                    "| {} | INVx{} | {:.2} | {fall:.2} | {:.2} | {:+.2} | {rise:.2} | {:.2} | {:+.2} |",
                    fit.flavour,
                    inverter.size,
                    point.c_ff,
                    point.tphl_ps,
                    percent(fall, point.tphl_ps),
                    point.tplh_ps,
                    percent(rise, point.tplh_ps)
                )?;
            }
        }
    }

    // textbook estimates
    writeln!(text, "\n## Textbook estimates\n")?;
    writeln!(text, "These closed forms are reported and not gated. Each uses the fitted law and the load `CL + Cp`. The error against ngspice is in parentheses, in percent. The model column is the gated prediction, and the next one adds the textbook correction `sqrt(t_step² + (t_r/2)²)` for the input ramp (t_r is the full 6.25 ps ramp of the 5 ps input). The rise and fall time is the saturation and linear split of the square-law discharge for a step input, derived in `doc/derivations.md`.\n")?;
    writeln!(text, "| flavour | inverter | CL (fF) | output | ngspice delay (ps) | 0.69 Req (CL + Cp) | with ramp correction | CL VDD / (2 Ion) | average current | ngspice 10-90 % (ps) | rise or fall time |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for (fit, measured) in fits.iter().zip(&study.measured) {
        for inverter in std::iter::once(&measured.training).chain(&measured.unseen) {
            estimates(&mut text, fit, inverter)?;
        }
    }

    text.push_str(&waveform_section(root)?);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn waveform_section_from_the_committed_file() {
        eprintln!("devices report: the driver waveform table holds every share of lib/waveform/tt.toml");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = waveform_section(root).unwrap_or_else(|error| panic!("{error:#}"));
        let rows = text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| share")).count();
        assert_eq!(rows, 14, "{text}");
        assert!(text.contains("| 50 | +0.000 | +0.000 | +0.000 |"), "{text}");
        assert!(text.contains("The widest spread is"), "{text}");
    }
}
