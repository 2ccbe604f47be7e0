//! Files of the build folder

pub mod choices;
pub mod devices;
pub mod measurements;
pub mod pending;
pub mod tables;

use crate::kit::Flavour;
use anyhow::{Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

// device step

pub fn fit_path(build: &Path, corner: &str, flavour: Flavour) -> PathBuf {
    build.join("devices").join(corner).join(format!("{}.toml", flavour.name()))
}

/// Level-1 card of a published flavour, beside its fit.
pub fn card_path(build: &Path, corner: &str, flavour: Flavour) -> PathBuf {
    fit_path(build, corner, flavour).with_extension("lvl1.sp")
}

pub fn curve_path(build: &Path, corner: &str, device: &str, nfin: u32) -> PathBuf {
    build.join("devices").join(corner).join("curves").join(format!("{device}_nfin{nfin}.json"))
}

pub fn study_path(build: &Path, corner: &str) -> PathBuf {
    build.join("devices").join(corner).join("inverters.json")
}

// sweep step

pub fn measurement_path(build: &Path, corner: &str, cell: &str) -> PathBuf {
    build.join("measure").join(corner).join(format!("{cell}.json"))
}

// library step

pub fn lib_folder(build: &Path) -> PathBuf {
    build.join("lib")
}

/// Written Liberty files of one library (`model` or `direct`) and corner.
pub fn liberty_folder(build: &Path, library: &str, corner: &str) -> PathBuf {
    lib_folder(build).join(library).join(corner)
}

pub fn liberty_path(build: &Path, library: &str, corner: &str, cell: &str) -> PathBuf {
    liberty_folder(build, library, corner).join(format!("{cell}.lib"))
}

pub fn choices_path(build: &Path, corner: &str, flavour: Flavour) -> PathBuf {
    lib_folder(build).join("choices").join(corner).join(format!("{}.toml", flavour.name()))
}

pub fn errors_path(build: &Path) -> PathBuf {
    lib_folder(build).join("errors.csv")
}

pub fn forms_path(build: &Path) -> PathBuf {
    lib_folder(build).join("forms.csv")
}

pub fn interpolation_path(build: &Path) -> PathBuf {
    lib_folder(build).join("interpolation.csv")
}

pub fn charges_path(build: &Path) -> PathBuf {
    lib_folder(build).join("charges.csv")
}

/// Every candidate's standing in the pooled choice (`choices.csv`, beside the `choices` folder).
pub fn standings_path(build: &Path) -> PathBuf {
    lib_folder(build).join("choices.csv")
}

pub fn pool_misses_path(build: &Path) -> PathBuf {
    lib_folder(build).join("pool_misses.csv")
}

pub fn models_path(build: &Path) -> PathBuf {
    lib_folder(build).join("models.json")
}

// mapping and sign-off

pub fn mapping_folder(build: &Path) -> PathBuf {
    build.join("mapping")
}

/// Report of the last `signoff run` on one library.
pub fn signoff_report_path(build: &Path, library: &str, set: &str) -> PathBuf {
    build.join("signoff").join(format!("prinvo-{library}-{set}")).join("report.json")
}

/// Write lines of text, each closed by a newline.
pub fn write_lines(path: &Path, lines: &[String]) -> Result<()> {
    let mut text = String::new();
    for line in lines {
        writeln!(text, "{line}")?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}
