//! Reports

use super::check::{parse_errors, worst_per_table};
use super::devices::read_fit;
use super::histogram;
use crate::cells::{CellTable, Instance};
use crate::kit::{Corner, Flavour, Kit, Polarity};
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
    writeln!(text, "# Inverter fits and models\n")?;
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

    // device figures
    writeln!(text, "## Devices\n")?;
    writeln!(text, "K is per fin and fitted to sqrt(Id) over Vgs from VDD/2 to VDD at |Vds| = VDD, through the simulated on-current. Req is per fin, in kΩ. The averaged Req of the fitted law is the one the arc models use.\n")?;
    writeln!(text, "| device | K (µA/V²) | Vth (V) | λ (1/V) | Req, law | Req, curve | Req, tp/(0.69 CL) at 0.72, 5.76, 46.08 fF | Req, slope | T | T, square law | on-current error, nfin 1/2/3 (%) |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    let fits = Flavour::ALL
        .iter()
        .map(|flavour| Ok((*flavour, read_fit(build, &corner.name, *flavour)?)))
        .collect::<Result<Vec<_>>>()?;
    let mut ratios = Vec::new();
    for (flavour, fit) in &fits {
        ratios.push(format!("{} {:.3}", flavour.name(), fit.kn_over_kp()));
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
    writeln!(text, "\nKn/Kp: {}.\n", ratios.join(", "))?;

    // stack factors
    writeln!(text, "## Stack factors\n")?;
    writeln!(text, "A stack factor is the delay slope against load of devices in series over that of one device, all of 3 fins, from transient benches with a 5 ps input at 0.72 and 46.08 fF. The square-law value integrates the same step discharge on the fitted law, where a stack of N equal devices with λ = 0 gives exactly N.\n")?;
    writeln!(text, "| device | one device (ps/fF) | 2 in series | 2, square law | 3 in series | 3, square law |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (_, fit) in &fits {
        for polarity in [Polarity::N, Polarity::P] {
            let d = fit.device(polarity);
            let find = |height: u32| d.stack.iter().find(|s| s.height == height).with_context(|| format!("{}: no stack of {height}", d.device));
            let (one, two, three) = (find(1)?, find(2)?, find(3)?);
            writeln!(
                text,
                "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |",
                d.device, one.slope_ps_per_ff, two.measured, two.square_law, three.measured, three.square_law
            )?;
        }
    }

    // level-1 playback
    writeln!(text, "\n## Level-1 playback\n")?;
    writeln!(text, "Each flavour's fitted laws are written as an ngspice level-1 card (`build/devices/tt/FLAVOUR.lvl1.sp`) and played back in an inverter of 3 fins a side. V_M and every delay must lie within 1 % of a numerical integration of the same square law under the same ramp and load, which catches a factor of 2 in the K convention. `prinvo devices --check` holds this bound.\n")?;
    writeln!(text, "| flavour | V_M, ngspice (V) | V_M, integrated (V) | worst delay error (%) | at ramp (ps) | at C (fF) |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (flavour, fit) in &fits {
        let worst = fit.playback.worst_delay_error();
        writeln!(
            text,
            "| {} | {:.5} | {:.5} | {:+.4} | {} | {} |",
            flavour.name(),
            fit.playback.vm_spice,
            fit.playback.vm_integrated,
            worst.0,
            worst.1,
            worst.2
        )?;
    }
    writeln!(text)?;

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
