//! Device fit records

use super::figures::{CandidateResult, FlavourFigures, FlavourInverters};
use super::fit::{on_current, SquareLaw};
use super::playback::PlaybackReport;
use super::stack::StackFactor;
use crate::kit::Polarity;
use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};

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

/// Device step output beside the flavour fits: every candidate procedure, the rule's choice and the measured inverters.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct InverterStudy {
    pub candidates: Vec<CandidateResult>,
    pub chosen: String,
    pub measured: Vec<FlavourInverters>,
}

/// A device record with one fin and unit figures around a given law, for unit tests.
#[cfg(test)]
pub fn sample_device(name: &str, law: SquareLaw, on_sim: f64) -> DeviceFit {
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn device(name: &str, law: SquareLaw, on_sim: f64) -> DeviceFit {
        sample_device(name, law, on_sim)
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
}
