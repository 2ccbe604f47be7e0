//! Reports

use super::check::{parse_errors, worst_per_table};
use super::devices::read_fit;
use super::histogram;
use super::library::law_vm;
use super::sweep::read_measurements;
use crate::cells::{CellTable, Instance};
use crate::kit::{Corner, Kit};
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

/// Which run made the figures: the command, the commit and whether the tree was clean.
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
    let dirty = git(&["status", "--porcelain", "--untracked-files=no"]).map(|s| !s.is_empty()).unwrap_or(true);
    format!(
        "`{command}` on commit {commit}{}",
        if dirty { " with uncommitted changes" } else { "" }
    )
}

fn csv_rows(path: &Path) -> Result<Vec<Vec<String>>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    Ok(text.lines().skip(1).map(|l| l.split(',').map(String::from).collect()).collect())
}

pub fn run(root: &Path, build: &Path, table: &CellTable, kit: &Kit, corner: &Corner, instances: &[Instance]) -> Result<()> {
    let _ = table;
    let mut text = String::new();
    let not_run: Vec<String> = [Corner::ff(), Corner::ss()]
        .iter()
        .filter(|c| c.name != corner.name)
        .map(|c| format!("`{}`", c.model_file))
        .collect();
    writeln!(text, "# Inverter arc models\n")?;
    writeln!(
        text,
        "Every figure below comes from ngspice runs of the kit's BSIM-CMG models (`{}`) at {} V and a simulated temperature of {} °C. The model files {} were not run. This report was written by {}.\n",
        corner.model_file,
        corner.vdd,
        corner.temp,
        not_run.join(" and "),
        run_name(root, "prinvo report")
    )?;
    let _ = kit;

    // switching thresholds
    writeln!(text, "## Switching threshold\n")?;
    writeln!(text, "At a slow input the output switches while the input passes the switching threshold V_M of the stage it drives, so a delay table may add `(V_M/VDD - 1/2) · s / 0.8` for a rising input and `(1/2 - V_M/VDD) · s / 0.8` for a falling input, with no fitted coefficient. V_M comes from the fitted law's current balance or from a DC transfer sweep of the first stage in its side state. A flavour whose law is not published has only the sweep. The gain is the slope of the sweep at V_M, which the gain-limited transition form uses.\n")?;
    writeln!(text, "| cell | pin | V_M, law (mV) | V_M, sweep (mV) | gain at V_M |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    for instance in instances {
        let fit = read_fit(build, &corner.name, instance.flavour)?;
        let measured = read_measurements(build, &corner.name, &instance.full_name())?;
        for (arc, arc_measured) in instance.cell.arcs.iter().zip(&measured.arcs) {
            let law = if fit.published {
                law_vm(&fit, arc).map_or_else(|e| format!("{e:#}"), |v| format!("{:.2}", v * 1e3))
            } else {
                "not published".to_string()
            };
            let transfer = &arc_measured.transfer.figures;
            writeln!(text, "| {} | {} | {law} | {:.2} | {:.2} |", instance.full_name(), arc.pin, transfer.vm * 1e3, transfer.gain)?;
        }
    }

    // candidates and the rule
    writeln!(text, "\n## Forms\n")?;
    writeln!(text, "Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with at most two coefficients, fitted on nine training points with R and T fixed by the device fit. Every delay form is tried without the switching-threshold term and with it from each V_M source. The form and the V_M source are chosen per flavour and input edge on INVx1 by one rule, fixed before the comparison: the smallest worst share on the selection points, which are neither training nor unseen points. Every later cell of the flavour takes the choice of its first stage's input edge, and no choice is made on the unseen points. A share is the worst error as a share of the bound (5 % or 2 ps); above 1 misses.\n")?;
    writeln!(text, "| cell | pin | table | form | V_M | worst selection share | worst unseen share | |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    let names: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    for row in csv_rows(&build.join("lib/forms.csv"))? {
        anyhow::ensure!(row.len() >= 11, "forms.csv row with {} fields: {}", row.len(), row.join(","));
        if names.contains(&row[0]) {
            let note = if row[10].is_empty() { row[9].clone() } else { format!("failed: {}", row[10]) };
            writeln!(text, "| {} | {} | {} | {} | {} | {} | {} | {note} |", row[0], row[3], row[4], row[5], row[6], row[7], row[8])?;
        }
    }

    // written model
    writeln!(text, "\n## Written model\n")?;
    writeln!(text, "The worst unseen point of each written table, with the form and V_M source that its flavour chose.\n")?;
    writeln!(text, "| cell | pin | table | worst unseen share | at s (ps) | at C (fF) | model (ps) | ngspice (ps) | model library |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|")?;
    let left_out: Vec<String> = instances
        .iter()
        .filter(|i| i.cell.left_out(i.flavour).is_some())
        .map(|i| i.full_name())
        .collect();
    let errors_path = build.join("lib/errors.csv");
    let text_errors = std::fs::read_to_string(&errors_path).with_context(|| format!("reading {}", errors_path.display()))?;
    let rows: Vec<_> = parse_errors(&text_errors)?.into_iter().filter(|r| names.contains(&r.cell)).collect();
    for ((cell, pin, table_name), row) in worst_per_table(&rows) {
        writeln!(
            text,
            "| {cell} | {pin} | {table_name} | {:.4} | {:.2} | {:.3} | {:.3} | {:.3} | {} |",
            row.share,
            row.s_ps,
            row.c_ff,
            row.model_ps,
            row.ngspice_ps,
            if left_out.contains(&cell) { "left out" } else { "written" }
        )?;
    }

    let folder = root.join("reports");
    std::fs::create_dir_all(&folder)?;

    // error histograms
    writeln!(text)?;
    text.push_str(&histogram::write_section(&folder, &rows, instances)?);
    std::fs::write(folder.join("inverter.md"), text)?;
    eprintln!("report: wrote reports/inverter.md");
    Ok(())
}
