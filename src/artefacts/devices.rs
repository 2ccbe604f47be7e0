//! Device fits and curves

use super::{curve_path, fit_path, study_path};
use crate::device::curves::Curves;
use crate::device::record::{FlavourFit, InverterStudy};
use crate::kit::Flavour;
use anyhow::{Context, Result};
use std::path::Path;

pub fn read_fit(build: &Path, corner: &str, flavour: Flavour) -> Result<FlavourFit> {
    let path = fit_path(build, corner, flavour);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo devices first)", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn write_fit(build: &Path, corner: &str, flavour: Flavour, fit: &FlavourFit) -> Result<()> {
    let path = fit_path(build, corner, flavour);
    std::fs::create_dir_all(path.parent().context("fit path")?)?;
    std::fs::write(&path, toml::to_string(fit)?)?;
    Ok(())
}

pub fn read_study(build: &Path, corner: &str) -> Result<InverterStudy> {
    let path = study_path(build, corner);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo devices first)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn write_study(build: &Path, corner: &str, study: &InverterStudy) -> Result<()> {
    let path = study_path(build, corner);
    std::fs::create_dir_all(path.parent().context("study path")?)?;
    std::fs::write(&path, serde_json::to_string_pretty(study)?)?;
    Ok(())
}

pub fn write_curves(build: &Path, corner: &str, device: &str, nfin: u32, curves: &Curves) -> Result<()> {
    let path = curve_path(build, corner, device, nfin);
    std::fs::create_dir_all(path.parent().context("curve path")?)?;
    std::fs::write(&path, serde_json::to_string(curves)?)?;
    Ok(())
}
