//! Switching threshold of series stacks

use super::fit::SquareLaw;
use super::inverter::{bisect, Inverter};
use super::record::FlavourFit;
use crate::cells::{Arc, Cell};
use crate::kit::Polarity;
use anyhow::{ensure, Context, Result};

/// Devices in series between a rail and the output. Every device is fully on but the one at
/// `position`, counted from the rail, whose gate follows the input.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Series {
    pub fins: f64,
    pub height: u32,
    pub position: u32,
}

impl Series {
    fn check(&self, what: &str) -> Result<()> {
        ensure!(self.fins.is_finite() && self.fins > 0.0, "{what} stack has {} fins", self.fins);
        ensure!(self.height >= 1, "{what} stack has no device");
        ensure!(
            self.position < self.height,
            "{what} stack of {} has no device at position {}",
            self.height,
            self.position
        );
        Ok(())
    }
}

/// Current through a stack with `across` volts over it, the driven device's gate `drive` volts and
/// every other gate `full` volts above the rail, all in magnitudes.
pub fn series_current(law: &SquareLaw, series: Series, drive: f64, full: f64, across: f64) -> Result<f64> {
    series.check("series")?;
    ensure!(across.is_finite() && across >= 0.0, "series stack: {across} V across it");
    let ceiling = 2.0 * full.max(drive).max(across);

    // Walk up from the rail at one current and return the voltage the stack needs for it
    let needed = |current: f64| -> Result<f64> {
        let mut source = 0.0;
        for index in 0..series.height {
            let gate = if index == series.position { drive } else { full };
            let vgs = gate - source;
            if law.current(vgs, ceiling, series.fins) <= current {
                return Ok(f64::INFINITY);
            }
            source += bisect(|vds| Ok(law.current(vgs, vds, series.fins) - current), 0.0, ceiling, ceiling)
                .context("series stack: drain voltage of one device")?;
        }
        Ok(source)
    };

    // A stack that cannot carry even a trace of current is off
    let largest = law.current(full.max(drive), across, series.fins);
    if largest <= 0.0 || needed(largest * 1e-12)? > across {
        return Ok(0.0);
    }
    bisect(
        |current| {
            let voltage = needed(current)?;
            Ok(if voltage.is_finite() { voltage - across } else { ceiling })
        },
        largest * 1e-12,
        largest,
        largest,
    )
    .context("series stack: current")
}

/// V_M of a stage whose pull-down and pull-up are series stacks, by current balance.
pub fn switching_threshold(n: &SquareLaw, p: &SquareLaw, pull_down: Series, pull_up: Series, vdd: f64) -> Result<f64> {
    pull_down.check("pull-down")?;
    pull_up.check("pull-up")?;
    ensure!(vdd.is_finite() && vdd > 0.0, "series stage: vdd is {vdd} V");
    if pull_down.height == 1 && pull_up.height == 1 {
        let inverter = Inverter { n: *n, p: *p, n_fins: pull_down.fins, p_fins: pull_up.fins, vdd };
        return inverter.switching_threshold();
    }
    let balance = |vin: f64| -> Result<f64> {
        let down = series_current(n, pull_down, vin, vdd, vin)?;
        let up = series_current(p, pull_up, vdd - vin, vdd, vdd - vin)?;
        Ok(down - up)
    };
    let margin = 1e-6 * vdd;
    bisect(balance, margin, vdd - margin, vdd).context("switching threshold of a series stage")
}

/// V_M of an arc's first stage from the fitted laws, by current balance of its two networks.
///
/// Each network is taken as the arc's stack in series, the driven device at one position and the
/// others fully on; parallel devices of a side state are left out. The cell table does not give
/// the driven device's place in the stack, so the result is the mean over every position.
pub fn law_vm(fit: &FlavourFit, arc: &Arc, cell: &Cell) -> Result<f64> {
    ensure!(arc.stack_n >= 1 && arc.stack_p >= 1, "arc from {} has an empty stack", arc.pin);
    let mut total = 0.0;
    for position_n in 0..arc.stack_n {
        for position_p in 0..arc.stack_p {
            let pull_down = Series { fins: cell.fins_of(Polarity::N) as f64, height: arc.stack_n, position: position_n };
            let pull_up = Series { fins: cell.fins_of(Polarity::P) as f64, height: arc.stack_p, position: position_p };
            total += switching_threshold(&fit.n.law, &fit.p.law, pull_down, pull_up, fit.vdd)
                .with_context(|| format!("law V_M of {} from {}", cell.name, arc.pin))?;
        }
    }
    Ok(total / (arc.stack_n * arc.stack_p) as f64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::CellTable;
    use std::path::Path;

    const N: SquareLaw = SquareLaw { k_per_fin: 3.1e-4, vth: 0.26, lambda: 0.27 };
    const P: SquareLaw = SquareLaw { k_per_fin: 2.2e-4, vth: 0.25, lambda: 0.58 };
    const VDD: f64 = 0.7;

    fn series(fins: f64, height: u32, position: u32) -> Series {
        Series { fins, height, position }
    }

    #[test]
    fn one_device_stack_is_the_inverter() {
        eprintln!("series: a stack of one passes the current of one device and the inverter's V_M");
        let one = series(3.0, 1, 0);
        let current = series_current(&N, one, 0.5, VDD, 0.3).unwrap();
        assert!((current - N.current(0.5, 0.3, 3.0)).abs() <= 1e-9 * current);
        let inverter = Inverter { n: N, p: P, n_fins: 3.0, p_fins: 3.0, vdd: VDD }.switching_threshold().unwrap();
        assert_eq!(switching_threshold(&N, &P, one, one, VDD).unwrap(), inverter);
    }

    #[test]
    fn two_equal_devices_hand_value() {
        eprintln!("series: two equal devices without channel-length modulation, both fully on, at a small voltage");
        // In the linear region with a small Vds each device is a conductance K (Vgs - Vth); the
        // lower device sees the full gate drive and the upper one a drive less its source voltage.
        let flat = SquareLaw { lambda: 0.0, ..N };
        let stack = series(1.0, 2, 0);
        let across = 1e-4;
        let current = series_current(&flat, stack, VDD, VDD, across).unwrap();
        let conductance = flat.k_per_fin * (VDD - flat.vth);
        let expected = conductance / 2.0 * across;
        eprintln!("series: {current:e} A against about {expected:e} A");
        assert!((current - expected).abs() < 1e-3 * expected);
    }

    #[test]
    fn taller_pull_down_raises_vm() {
        eprintln!("series: with equal fins, a pull-down of two or three devices raises V_M, and a pull-up of two lowers it");
        let single = switching_threshold(&N, &P, series(3.0, 1, 0), series(3.0, 1, 0), VDD).unwrap();
        let two = switching_threshold(&N, &P, series(3.0, 2, 0), series(3.0, 1, 0), VDD).unwrap();
        let three = switching_threshold(&N, &P, series(3.0, 3, 2), series(3.0, 1, 0), VDD).unwrap();
        let pull_up = switching_threshold(&N, &P, series(3.0, 1, 0), series(3.0, 2, 1), VDD).unwrap();
        eprintln!("series: V_M {single:.4}, {two:.4}, {three:.4} V, pull-up of two {pull_up:.4} V");
        assert!(single < two && two < three);
        assert!(pull_up < single);

        eprintln!("series: the driven device nearer the output sees less gate drive, so V_M rises with its position");
        let bottom = switching_threshold(&N, &P, series(3.0, 2, 0), series(3.0, 1, 0), VDD).unwrap();
        let top = switching_threshold(&N, &P, series(3.0, 2, 1), series(3.0, 1, 0), VDD).unwrap();
        assert!(top > bottom, "{top} against {bottom}");
    }

    #[test]
    fn garbled_stacks_fail() {
        eprintln!("series: no device, a position past the top, no fins or a NaN voltage fails");
        assert!(series_current(&N, series(3.0, 0, 0), VDD, VDD, 0.3).is_err());
        assert!(series_current(&N, series(3.0, 2, 2), VDD, VDD, 0.3).is_err());
        assert!(series_current(&N, series(0.0, 2, 0), VDD, VDD, 0.3).is_err());
        assert!(series_current(&N, series(3.0, 2, 0), VDD, VDD, f64::NAN).is_err());
        assert!(switching_threshold(&N, &P, series(3.0, 2, 3), series(3.0, 1, 0), VDD).is_err());
        eprintln!("series: an off device passes no current");
        assert_eq!(series_current(&N, series(3.0, 2, 0), 0.1, VDD, 0.3).unwrap(), 0.0);
    }

    #[test]
    fn stack_vm_of_an_inverter_is_the_law_vm() {
        eprintln!("series: the law V_M of a one-device arc is the inverter's, and a NAND3's is the mean over the driven device's place");
        let (n, p) = (N, P);
        let table = CellTable::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let cell = |name: &str| table.cells.iter().find(|c| c.name == name).unwrap().clone();
        let mut fit: FlavourFit = toml::from_str(&std::fs::read_to_string(
            Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/devices/R.toml"),
        ).unwrap())
        .unwrap();
        fit.n.law = n;
        fit.p.law = p;
        let inverter = cell("INVx1");
        let expected = Inverter { n, p, n_fins: 3.0, p_fins: 3.0, vdd: fit.vdd }.switching_threshold().unwrap();
        assert_eq!(law_vm(&fit, &inverter.arcs[0], &inverter).unwrap(), expected);

        let nand3 = cell("NAND3xp33");
        let positions: Vec<f64> = (0..3)
            .map(|position| {
                switching_threshold(&n, &p, Series { fins: 3.0, height: 3, position }, Series { fins: 2.0, height: 1, position: 0 }, fit.vdd).unwrap()
            })
            .collect();
        let mean = positions.iter().sum::<f64>() / 3.0;
        assert!((law_vm(&fit, &nand3.arcs[0], &nand3).unwrap() - mean).abs() < 1e-12);
        assert!(positions[0] < positions[2], "{positions:?}");
    }
}
