//! Conditions from the shipped header

use crate::kit::{Corner, Flavour, Kit};
use crate::liberty::header::{LibraryHeader, Thresholds};
use anyhow::{bail, Context, Result};
use std::path::PathBuf;

/// Supply, temperature and thresholds of one corner, as the shipped Liberty states them.
#[derive(Clone, Debug)]
pub struct Conditions {
    pub corner: Corner,
    pub header: LibraryHeader,
    pub header_path: PathBuf,
    pub thresholds: Thresholds,
    pub vdd: f64,
    pub temp: f64,
}

impl Conditions {
    pub fn read(kit: &Kit, corner: &Corner) -> Result<Conditions> {
        let header_path = kit.shipped_liberty("INVBUF", Flavour::R, corner)?;
        let header = LibraryHeader::read(&header_path)
            .with_context(|| format!("reading the shipped header {}", header_path.display()))?;
        header.required()?;
        let thresholds = header.thresholds()?;

        // The decks ramp both input edges alike, so both edges must share their slew thresholds.
        if (thresholds.slew_lower_rise - thresholds.slew_lower_fall).abs() > 1e-9
            || (thresholds.slew_upper_rise - thresholds.slew_upper_fall).abs() > 1e-9
        {
            bail!("{} gives rise and fall different slew thresholds, which the decks do not support", header_path.display());
        }
        let (vdd, temp) = header.nominal()?;
        if (vdd - corner.vdd).abs() > 1e-9 || (temp - corner.temp).abs() > 1e-9 {
            bail!(
                "corner {} is {} V and {} °C, but {} states {} V and {} °C",
                corner.name,
                corner.vdd,
                corner.temp,
                header_path.display(),
                vdd,
                temp
            );
        }
        if (header.time_unit_ps()? - 1.0).abs() > 1e-12 || (header.capacitance_unit_ff()? - 1.0).abs() > 1e-12 {
            bail!("{} does not use ps and fF", header_path.display());
        }
        Ok(Conditions {
            corner: corner.clone(),
            header,
            header_path,
            thresholds,
            vdd,
            temp,
        })
    }

    /// Full swing time of a straight ramp whose table transition is `s_ps`.
    pub fn ramp_ps(&self, s_ps: f64, rising: bool) -> f64 {
        let t = &self.thresholds;
        let (lower, upper) = if rising {
            (t.slew_lower_rise, t.slew_upper_rise)
        } else {
            (t.slew_lower_fall, t.slew_upper_fall)
        };
        s_ps * t.slew_derate / ((upper - lower) / 100.0)
    }

    /// Table transition from a measured time between the slew thresholds.
    pub fn table_transition(&self, measured_ps: f64) -> f64 {
        measured_ps / self.thresholds.slew_derate
    }
}
