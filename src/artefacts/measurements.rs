//! Measured arcs of the sweep

use super::measurement_path;
use crate::arc::points::{self, same, Point};
use crate::device::vtc::{SecondStage, TransferFigures};
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// One measured point of an arc: both output edges of one transient, in ps and fF.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Measured {
    pub s_ps: f64,
    pub c_ff: f64,
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
    /// Charge into the input pin over its whole rising and falling edge, in fC
    pub charge_rise_fc: f64,
    pub charge_fall_fc: f64,
    /// Charge between the input's 10 % and 90 % crossings
    pub window_rise_fc: f64,
    pub window_fall_fc: f64,
    /// Charge from the start of the edge to the input's 50 % crossing
    pub half_rise_fc: f64,
    pub half_fall_fc: f64,
    /// Inner node of a two-stage arc.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub inner: Option<InnerEdges>,
}

/// Both edges of the inner node of a two-stage arc, named by the inner node's own edge: the delay
/// from the input's threshold crossing and the transition, in ps.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct InnerEdges {
    pub delay_rise: f64,
    pub delay_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcMeasurements {
    pub pin: String,
    pub side: BTreeMap<String, bool>,
    pub points: Vec<Measured>,
    /// DC transfer curve of the arc's first stage in its side state (V_M and the gain near it).
    pub transfer: TransferFigures,
    /// Inner net that a two-stage arc's benches probe, and its second stage's V_M and gain.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub probe: Option<String>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub second: Option<SecondStage>,
    /// The middle training point again with a finer step, for the input charge of the pin.
    pub pin_charge: Measured,
}

impl ArcMeasurements {
    pub fn at(&self, s_ps: f64, c_ff: f64) -> Result<&Measured> {
        self.points
            .iter()
            .find(|m| same(m.s_ps, s_ps) && same(m.c_ff, c_ff))
            .with_context(|| format!("no measurement of {} at {s_ps} ps and {c_ff} fF", self.pin))
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellMeasurements {
    pub cell: String,
    pub base: String,
    pub flavour: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub arcs: Vec<ArcMeasurements>,
}

/// The point of the pin charge bench: the middle training point of the kit's index.
pub fn charge_point(index: &(Vec<f64>, Vec<f64>)) -> Point {
    let training = points::training(&index.0, &index.1);
    training[training.len() / 2]
}

pub fn read_measurements(build: &Path, corner: &str, cell: &str) -> Result<CellMeasurements> {
    let path = measurement_path(build, corner, cell);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo sweep first)", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn write_measurements(build: &Path, record: &CellMeasurements) -> Result<()> {
    let path = measurement_path(build, &record.corner, &record.cell);
    std::fs::create_dir_all(path.parent().context("measurement path")?)?;
    std::fs::write(&path, serde_json::to_string_pretty(record)?)?;
    Ok(())
}
