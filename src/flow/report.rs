//! Reports

use super::check::{parse_errors, worst_per_table};
use super::histogram;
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

    // slope forms
    writeln!(text, "## Arc models\n")?;
    writeln!(text, "Each table is `R (C + Cp)` scaled by ln 2 (delay) or T (transition), plus a slope term with two coefficients, fitted on nine training points. R and T come from the device fit and are never scaled by the arc fit. The share is the worst error at the unseen points as a share of the bound (5 % or 2 ps); a share above 1 misses.\n")?;
    writeln!(text, "| cell | pin | table | form | worst unseen share |")?;
    writeln!(text, "|---|---|---|---|---|")?;
    let names: Vec<String> = instances.iter().map(|i| i.full_name()).collect();
    for row in csv_rows(&build.join("lib/forms.csv"))? {
        if row.len() >= 7 && names.contains(&row[0]) {
            writeln!(text, "| {} | {} | {} | {} | {} |", row[0], row[3], row[4], row[5], row[6])?;
        }
    }

    // written model
    writeln!(text, "\n## Written model\n")?;
    writeln!(text, "Delay uses `ln2·τ + k1·s·τ/(τ + k2·s)` and transition `T·τ·(1 + (k1·s/τ)^2)^k2`, with three coefficients per table (Cp, k1, k2).\n")?;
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
