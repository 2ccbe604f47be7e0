//! Reports

pub mod devices;
pub mod histogram;

use crate::artefacts::devices::read_fit;
use crate::artefacts::measurements::read_measurements;
use crate::artefacts::tables::{parse_errors, worst_per_table, ErrorRow, Kind};
use crate::artefacts::{charges_path, errors_path, forms_path, lib_folder, pool_misses_path, signoff_report_path, standings_path};
use crate::cells::{when_of, Arc, Cell, CellTable, Instance};
use crate::device::series::law_vm;
use crate::kit::{relative_to, Corner, Kit, Polarity};
use anyhow::{ensure, Context, Result};
use sha2::{Digest, Sha256};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

/// Which run made the figures: the command, the commit and whether the tree outside `reports/` was clean.
pub fn run_name(root: &Path, command: &str) -> String {
    let git = |args: &[&str]| {
        Command::new("git")
            .args(args)
            .current_dir(root)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    let commit = git(&["rev-parse", "--short", "HEAD"]).unwrap_or_else(|| "no commit".into());
    let dirty = git(&["status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"]).map(|s| !s.is_empty()).unwrap_or(true);
    format!(
        "`{command}` on commit {commit}{}",
        if dirty { " with uncommitted changes" } else { "" }
    )
}

/// First paragraph of a report: the models, conditions and files simulated, the model files not
/// run and the run that wrote it. `simulated` names what was simulated, if anything beyond the models.
pub fn provenance(root: &Path, corner: &Corner, simulated: &str) -> String {
    format!(
        "Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`{}`) at {} V and a simulated temperature of {} °C{simulated}. The model files {} were not run. This report was written by {}.\n",
        corner.model_file,
        corner.vdd,
        corner.temp,
        not_run(corner),
        run_name(root, "prinvo report")
    )
}

/// The model files of the corners that were not run, for a report's first paragraph.
fn not_run(corner: &Corner) -> String {
    [Corner::tt(), Corner::ff(), Corner::ss()]
        .iter()
        .filter(|c| c.name != corner.name)
        .map(|c| format!("`{}`", c.model_file))
        .collect::<Vec<_>>()
        .join(" and ")
}

/// Median error against the kit's tables from a sign-off run's report, or why there is none.
fn kit_median(build: &Path, library: &str, corner: &Corner) -> String {
    // take the sign-off run of whichever cell set judged the files of this build
    let runs = ["all", "ci"].map(|set| signoff_report_path(build, library, set));
    let path = runs
        .iter()
        .find(|path| {
            std::fs::read_to_string(path)
                .ok()
                .and_then(|text| serde_json::from_str::<serde_json::Value>(&text).ok())
                .is_some_and(|report| judged_these_libraries(build, library, &report).unwrap_or(false))
        })
        .unwrap_or(&runs[0])
        .clone();
    let figure = format!("kit_median_error_{}_plain_pct", corner.name);
    let Ok(text) = std::fs::read_to_string(&path) else {
        return "not available: signoff has not run on this build".into();
    };
    let Ok(report) = serde_json::from_str::<serde_json::Value>(&text) else {
        return format!("not available: `{}` is not JSON", path.display());
    };
    let Some(value) = report["figures"][&figure].as_f64() else {
        return format!("not available: `{}` holds no {figure}", path.display());
    };
    match judged_these_libraries(build, library, &report) {
        Ok(true) => format!("{value:.2} %, from the sign-off run on the libraries of this build"),
        Ok(false) => "not available: the last sign-off run judged other libraries than this build's".into(),
        Err(error) => format!("not available: {error:#}"),
    }
}

/// Whether a sign-off report's inputs are exactly the written files of one library kind, by SHA-256.
fn judged_these_libraries(build: &Path, library: &str, report: &serde_json::Value) -> Result<bool> {
    let inputs = report["inputs"].as_object().context("the sign-off report lists no inputs")?;
    let folder = lib_folder(build).join(library);
    let mut written = Vec::new();
    for corner in std::fs::read_dir(&folder).with_context(|| format!("reading {}", folder.display()))? {
        for entry in std::fs::read_dir(corner?.path())? {
            let path = entry?.path();
            if path.extension().is_some_and(|e| e == "lib") {
                written.push(path);
            }
        }
    }
    let root = build.parent().unwrap_or(build);
    let judged: Vec<&String> = inputs.keys().filter(|k| k.starts_with(&format!("build/lib/{library}/"))).collect();
    if judged.len() != written.len() {
        return Ok(false);
    }
    for path in &written {
        let key = relative_to(path, root).display().to_string();
        let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
        let hash: String = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect();
        if inputs.get(&key).and_then(|v| v.as_str()) != Some(hash.as_str()) {
            return Ok(false);
        }
    }
    Ok(true)
}

/// The arc entry of a timing group: the pin's only entry, or the one whose side state is the
/// group's `when`.
fn group_arc<'a>(cell: &'a Cell, pin: &str, group: &str) -> Result<&'a Arc> {
    let entries: Vec<&Arc> = cell.arcs.iter().filter(|a| a.pin == pin).collect();
    match entries.as_slice() {
        [one] => Ok(one),
        _ => entries
            .into_iter()
            .find(|a| when_of(cell, &a.side) == group)
            .with_context(|| format!("{} pin {pin}: no arc entry for group {group}", cell.name)),
    }
}

/// Index of the stage whose worst share is larger; equal shares name the first stage.
pub fn worst_stage(shares: &[f64]) -> Result<usize> {
    ensure!(shares.len() == 2, "{} stage shares given for a two-stage arc", shares.len());
    ensure!(shares.iter().all(|s| s.is_finite()), "a stage share is not finite: {shares:?}");
    Ok(if shares[1] > shares[0] { 1 } else { 0 })
}

/// `reports/cells.md`: every cell's worst unseen error per table, its stack factor and form, and the histograms.
fn cells(root: &Path, build: &Path, corner: &Corner, instances: &[Instance]) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "# Cell models
")?;
    writeln!(text, "{}", provenance(root, corner, ", on the kit's `.sp` netlists with their extracted parasitics"))?;
    writeln!(text, "Each table is the model `R (C + Cp)` scaled by ln 2 or T, plus the slope term and form that its flavour chose on the pooled selection points for the input edge of its first stage. R is the saturated Req of the fitted law over the fins of the switching devices, times the measured stack factor of the stack height, and T is the transition factor of the inverter nearest in fins, times the transition stack factor over the stack factor. Every side state that lets the pin switch the output is simulated and has its own model. A pin with several states has a timing group per state with its `when`, and a default group whose tables each hold the largest value over the states at every grid point. The default group's delay is judged against the slowest state and its transition against the largest transition over the states. A share is the worst error at the judged points of a table as a share of the bound (5 % or 2 ps). The judged points are the unseen and review points, taken both by the model's formula and by the written table, and the set column tells which gave the worst. Above 1 misses, and the cell is left out of the model library.\n")?;
    writeln!(text, "## Median error against the kit's tables\n")?;
    writeln!(text, "| library | median error |")?;
    writeln!(text, "|---|---|")?;
    for library in ["model", "direct"] {
        writeln!(text, "| {library} | {} |", kit_median(build, library, corner))?;
    }

    // worst judged point of every table
    writeln!(text, "\n## Worst judged error\n")?;
    writeln!(text, "| cell | pin | group | table | stack | stack factor | form | V_M | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")?;
    let errors_path = errors_path(build);
    let errors = std::fs::read_to_string(&errors_path).with_context(|| format!("reading {}", errors_path.display()))?;
    let names: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    let rows: Vec<_> = parse_errors(&errors)?.into_iter().filter(|r| names.contains(&r.cell)).collect();
    let forms = csv_rows(&forms_path(build))?;
    let worst = worst_per_table(&rows);
    for instance in instances {
        let cell = instance.full_name();
        let fit = read_fit(build, &corner.name, instance.flavour)?;
        let mut pins: Vec<&str> = instance.cell.arcs.iter().map(|a| a.pin.as_str()).collect();
        pins.dedup();
        for pin in pins {
            for kind in Kind::ALL {
                let groups: Vec<(&str, &ErrorRow)> = worst
                    .iter()
                    .filter(|((c, p, _, t), _)| *c == cell && p == pin && t == kind.name())
                    .map(|((_, _, group, _), row)| (group.as_str(), *row))
                    .collect();
                ensure!(!groups.is_empty(), "{cell} {pin} {}: no judged point in errors.csv", kind.name());
                for (group, row) in groups {
                    let arc = group_arc(&instance.cell, pin, group)?;
                    let written_form = |table: &str| {
                        forms
                            .iter()
                            .find(|f| f.len() >= 12 && f[0] == cell && f[3] == pin && f[5] == table && f[10] == "written" && (group == "default" || f[4] == group))
                            .with_context(|| format!("{cell} {pin} {table} {group}: no written form in forms.csv"))
                    };
                    let (stack, factor, form, source) = if arc.stages() > 1 {
                        // name the stage whose own table misses more at the unseen points
                        let (inner_delay, inner_transition) = if kind.output_rises() { ("cell_fall", "fall_transition") } else { ("cell_rise", "rise_transition") };
                        let first = written_form(&format!("stage1:{}", if kind.is_delay() { inner_delay } else { inner_transition }))?;
                        let second = written_form(&format!("stage2:{}", kind.name()))?;
                        let shares = [first[9].parse::<f64>()?, second[9].parse::<f64>()?];
                        let worse = worst_stage(&shares)?;
                        ("2 stages".to_string(), format!("stage {} worse ({:.3})", worse + 1, shares[worse]), format!("{} + {}", first[6], second[6]), format!("{} + {}", first[7], second[7]))
                    } else {
                        let height = match kind.polarity() {
                            Polarity::N => arc.stack_n,
                            Polarity::P => arc.stack_p,
                        };
                        let written = written_form(kind.name())?;
                        (format!("{height} {}", kind.polarity().name()), format!("{:.3}", fit.device(kind.polarity()).stack_factor(height)?), written[6].clone(), written[7].clone())
                    };
                    writeln!(
                        text,
                        "| {cell} | {pin} | {group} | {} | {stack} | {factor} | {form} | {source} | {:.4} | {} | {:.2} | {:.3} | {:.3} | {:.3} | {} |",
                        kind.name(),
                        row.share,
                        row.set,
                        row.s_ps,
                        row.c_ff,
                        row.model_ps,
                        row.ngspice_ps,
                        if instance.cell.left_out(instance.flavour).is_some() { "left out" } else { "written" }
                    )?;
                }
            }
        }
    }

    // what the other candidates would have given on the left-out cells
    writeln!(text, "\n## Left-out cells against the other candidates\n")?;
    writeln!(text, "Each missed table of a left-out cell, with the written form and the candidate of smallest worst unseen share. The candidates are only reported: the choice stays the flavour's pooled choice, and no form is picked on unseen points.\n")?;
    writeln!(text, "| cell | pin | side state | table | written | share | best candidate | share |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for instance in instances.iter().filter(|i| i.cell.left_out(i.flavour).is_some()) {
        let cell = instance.full_name();
        let own: Vec<&Vec<String>> = forms.iter().filter(|f| f.len() >= 12 && f[0] == cell).collect();
        for written in own.iter().filter(|f| f[10] == "written") {
            let share: f64 = written[9].parse().with_context(|| format!("forms.csv share '{}'", written[9]))?;
            if share <= 1.0 {
                continue;
            }
            let mut best: Option<(f64, String)> = None;
            for other in own.iter().filter(|f| f[3] == written[3] && f[4] == written[4] && f[5] == written[5]) {
                let Ok(value) = other[9].parse::<f64>() else { continue };
                if best.as_ref().map_or(true, |(b, _)| value < *b) {
                    best = Some((value, format!("{}, V_M {}", other[6], other[7])));
                }
            }
            let (best_share, best_name) = best.context("no candidate share")?;
            writeln!(
                text,
                "| {cell} | {} | {} | {} | {}, V_M {} | {share:.3} | {best_name} | {best_share:.3} |",
                written[3], written[4], written[5], written[6], written[7]
            )?;
        }
    }

    text.push_str(&choice_section(build)?);
    text.push_str(&pin_section(build, &names)?);

    // error histograms
    let folder = root.join("reports");
    std::fs::create_dir_all(&folder)?;
    writeln!(text)?;
    text.push_str(&histogram::write_section(&folder, &rows, instances)?);
    std::fs::write(folder.join("cells.md"), text)?;
    eprintln!("report: wrote reports/cells.md");
    Ok(())
}

/// The pooled choice of every flavour, each candidate's standing, and the tables that no candidate passes.
fn choice_section(build: &Path) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "\n## Pooled choice of forms\n")?;
    writeln!(text, "The form and V_M source of each flavour, table kind and input edge are chosen on the selection points of every arc and side state of the flavour's cells in the full set (24 drawn on INVx1 and 8 on each other state table, and 8 fixed ones at slow inputs and light loads). A candidate ranks first by the number of pooled tables whose worst selection share is at most 1, then by the worst share among those tables. A table that misses under every candidate takes no part and is listed below. The unseen points are not read by the choice.\n")?;
    writeln!(text, "| flavour | table | input edge | form | V_M | tables pooled | within the bound | worst share among them | |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    let rows = csv_rows(&standings_path(build))?;
    ensure!(!rows.is_empty(), "build/lib/choices.csv holds no standing (build a whole cell set first)");
    for row in rows {
        ensure!(row.len() == 10, "choices.csv row with {} fields: {}", row.len(), row.join(","));
        writeln!(text, "| {} | {} | {} | {} | {} | {} | {} | {} | {} |", row[0], row[2], row[3], row[4], row[5], row[6], row[7], row[8], row[9])?;
    }
    writeln!(text, "\nTables that miss under every candidate:\n")?;
    let misses = csv_rows(&pool_misses_path(build))?;
    if misses.is_empty() {
        writeln!(text, "None.")?;
    } else {
        writeln!(text, "| flavour | cell | pin | side state | table | input edge | best candidate | best selection share |")?;
        writeln!(text, "|---|---|---|---|---|---|---|---|")?;
        for row in misses {
            ensure!(row.len() == 10, "pool_misses.csv row with {} fields: {}", row.len(), row.join(","));
            writeln!(text, "| {} | {} | {} | {} | {} | {} | {}, V_M {} | {} |", row[0], row[2], row[3], row[4], row[5], row[6], row[7], row[8], row[9])?;
        }
    }
    Ok(text)
}

/// The three capacitances of every pin edge from the charge bench.
fn pin_section(build: &Path, cells: &[String]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "\n## Pin capacitance\n")?;
    writeln!(text, "Each input edge is measured at the middle training point under the driver waveform. The written `rise_capacitance` and `fall_capacitance` are the charge between the input's 10 and 90 % crossings over 0.8 VDD. The charge up to the 50 % crossing (over 0.5 VDD) and over the whole edge (over VDD) are given beside it, and the last column is the written value over the whole-swing value, which `signoff` holds to a factor of 1.35 unless the capacitance is declared to differ.\n")?;
    writeln!(text, "| cell | pin | edge | slew window (fF) | up to 50 % (fF) | whole swing (fF) | window over swing |")?;
    writeln!(text, "|---|---|---|---|---|---|---|")?;
    let rows = csv_rows(&charges_path(build))?;
    for row in rows.iter().filter(|row| row.first().is_some_and(|cell| cells.contains(cell))) {
        ensure!(row.len() == 10, "charges.csv row with {} fields: {}", row.len(), row.join(","));
        let [window, half, swing] = [&row[7], &row[8], &row[9]].map(|field| field.parse::<f64>().with_context(|| format!("charges.csv value '{field}'")));
        let (window, half, swing) = (window?, half?, swing?);
        writeln!(text, "| {} | {} | {} | {window:.4} | {half:.4} | {swing:.4} | {:.3} |", row[0], row[3], row[4], window / swing)?;
    }
    Ok(text)
}

fn csv_rows(path: &Path) -> Result<Vec<Vec<String>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(text.lines().skip(1).map(|l| l.split(',').map(String::from).collect()).collect())
}

pub fn run(root: &Path, build: &Path, table: &CellTable, kit: &Kit, corner: &Corner, instances: &[Instance]) -> Result<()> {
    cells(root, build, corner, instances)?;
    let _ = table;
    // the inverters of the pool: one arc through single devices
    let instances: Vec<Instance> = instances
        .iter()
        .filter(|i| i.cell.in_pool(i.flavour) && i.cell.arcs.iter().all(|a| a.stack_n == 1 && a.stack_p == 1))
        .cloned()
        .collect();
    let instances = &instances[..];
    let mut text = String::new();
    writeln!(text, "# Inverter arc models\n")?;
    writeln!(text, "{}", provenance(root, corner, ""))?;
    let _ = kit;

    // switching thresholds
    writeln!(text, "## Switching threshold\n")?;
    writeln!(text, "At a slow input the output switches while the input passes the switching threshold V_M of the stage it drives, so a delay table may add `(V_M/VDD - 1/2) · s / 0.8` for a rising input and `(1/2 - V_M/VDD) · s / 0.8` for a falling input, with no fitted coefficient. V_M comes from the fitted law's current balance or from a DC transfer sweep of the first stage in its side state. A flavour whose law is not published has only the sweep. The gain is the slope of the sweep at V_M, which the gain-limited transition form uses.\n")?;
    writeln!(text, "| cell | pin and side state | V_M, law (mV) | V_M, sweep (mV) | gain at V_M |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for instance in instances {
        let fit = read_fit(build, &corner.name, instance.flavour)?;
        let measured = read_measurements(build, &corner.name, &instance.full_name())?;
        for arc_measured in &measured.arcs {
            let arc = instance
                .cell
                .arcs
                .iter()
                .find(|a| a.pin == arc_measured.pin)
                .with_context(|| format!("{}: no arc from {}", instance.full_name(), arc_measured.pin))?;
            let law = if fit.published {
                format!("{:.2}", law_vm(&fit, arc, &instance.cell)? * 1e3)
            } else {
                "not published".to_string()
            };
            let side: Vec<String> = arc_measured.side.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
            let transfer = &arc_measured.transfer.figures;
            writeln!(
                text,
                "| {} | {} {} | {law} | {:.2} | {:.2} |",
                instance.full_name(),
                arc.pin,
                side.join(" "),
                transfer.vm * 1e3,
                transfer.gain
            )?;
        }
    }

    // candidates and the rule
    writeln!(text, "\n## Forms\n")?;
    writeln!(text, "Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with at most two coefficients, fitted on nine training points with R and T fixed by the device fit. Every delay form is tried without the switching-threshold term and with it from each V_M source. The form and the V_M source are chosen per flavour, table kind and input edge on the selection points pooled over the flavour's cells (see the pooled choice below), which are neither training nor unseen points. Every cell of the flavour takes the choice of its first stage's input edge, and no choice is made on the unseen points. A share is the worst error as a share of the bound (5 % or 2 ps), and above 1 misses. The table gives every candidate on INVx1.\n")?;
    writeln!(text, "| cell | pin | table | form | V_M | worst selection share | worst unseen share | |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let names: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    for row in csv_rows(&forms_path(build))? {
        anyhow::ensure!(row.len() >= 12, "forms.csv row with {} fields: {}", row.len(), row.join(","));
        if names.contains(&row[0]) {
            let note = if row[11].is_empty() { row[10].clone() } else { format!("failed: {}", row[11]) };
            writeln!(text, "| {} | {} | {} | {} | {} | {} | {} | {note} |", row[0], row[3], row[5], row[6], row[7], row[8], row[9])?;
        }
    }

    // written model
    writeln!(text, "\n## Written model\n")?;
    writeln!(text, "The worst judged point of each written table in each timing group, with the form and V_M source that its flavour chose. The set names the points and whether the model's formula or the written table gave the value.\n")?;
    writeln!(text, "| cell | pin | group | table | worst share | set | at s (ps) | at C (fF) | model or table (ps) | ngspice (ps) | model library |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    let left_out: Vec<String> = instances
        .iter()
        .filter(|i| i.cell.left_out(i.flavour).is_some())
        .map(|i| i.full_name())
        .collect();
    let errors_path = errors_path(build);
    let text_errors = std::fs::read_to_string(&errors_path).with_context(|| format!("reading {}", errors_path.display()))?;
    let rows: Vec<_> = parse_errors(&text_errors)?.into_iter().filter(|r| names.contains(&r.cell)).collect();
    for ((cell, pin, group, table_name), row) in worst_per_table(&rows) {
        writeln!(
            text,
            "| {cell} | {pin} | {group} | {table_name} | {:.4} | {} | {:.2} | {:.3} | {:.3} | {:.3} | {} |",
            row.share,
            row.set,
            row.s_ps,
            row.c_ff,
            row.model_ps,
            row.ngspice_ps,
            if left_out.contains(&cell) { "left out" } else { "written" }
        )?;
    }

    let folder = root.join("reports");
    std::fs::create_dir_all(&folder)?;

    text.push_str(&choice_section(build)?);
    text.push_str(&pin_section(build, &names)?);
    writeln!(text, "\n`reports/cells.md` gives the errors of every other cell and the histograms.")?;
    std::fs::write(folder.join("inverter.md"), text)?;
    eprintln!("report: wrote reports/inverter.md");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sign_off_report_must_match_the_build() {
        eprintln!("report: a sign-off report counts only for the very libraries it judged");
        let root = tempfile::tempdir().unwrap();
        let build = root.path().join("build");
        let folder = build.join("lib/model/tt");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("X.lib"), "library (x) { }\n").unwrap();
        let hash: String = Sha256::digest(b"library (x) { }\n").iter().map(|b| format!("{b:02x}")).collect();
        let report = |hash: &str| serde_json::json!({ "inputs": { "build/lib/model/tt/X.lib": hash } });
        assert!(judged_these_libraries(&build, "model", &report(&hash)).unwrap());
        assert!(!judged_these_libraries(&build, "model", &report("0000")).unwrap());

        eprintln!("report: a written file the report did not judge, or a report without inputs, does not count");
        std::fs::write(folder.join("Y.lib"), "library (y) { }\n").unwrap();
        assert!(!judged_these_libraries(&build, "model", &report(&hash)).unwrap());
        assert!(judged_these_libraries(&build, "model", &serde_json::json!({})).is_err());
    }

    #[test]
    fn worst_stage_in_both_orders() {
        eprintln!("report: the stage with the larger share is named, in both orders, and a tie names the first");
        assert_eq!(worst_stage(&[0.4, 0.9]).unwrap(), 1);
        assert_eq!(worst_stage(&[0.9, 0.4]).unwrap(), 0);
        assert_eq!(worst_stage(&[0.5, 0.5]).unwrap(), 0);

        eprintln!("report: a missing or garbled stage share fails");
        assert!(worst_stage(&[0.5]).is_err());
        assert!(worst_stage(&[0.5, f64::NAN]).is_err());
    }

    #[test]
    fn group_arc_of_a_non_unate_pin() {
        eprintln!("report: each XOR2xp5 group finds the arc entry of its own side state");
        let table = CellTable::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let xor = table.cells.iter().find(|c| c.name == "XOR2xp5").unwrap();
        assert_eq!(group_arc(xor, "A", "!B").unwrap().stages(), 2);
        assert_eq!(group_arc(xor, "A", "B").unwrap().stages(), 1);
        assert!(group_arc(xor, "A", "default").is_err());
    }
}
