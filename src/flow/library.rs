//! Arc model fits and Liberty files

use super::conditions::Conditions;
use super::devices::{read_fit, FlavourFit};
use super::sweep::{read_measurements, same, ArcMeasurements, Measured};
use crate::arc::error::{share, Bound};
use crate::arc::model::{fit, ArcModel, DelayForm, Sample, Table as Form, TransitionForm};
use crate::arc::points::{self, Point};
use crate::cells::{Arc, CellTable, Instance, Sense};
use crate::kit::{lef, Corner, Kit, Polarity};
use crate::liberty::header::read_cell_index;
use crate::liberty::table::Table;
use crate::liberty::writer::{self, InputPin, OutputPin, TimingArc};
use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Forms of the written model, fixed after the comparison on INVx1 that the report prints.
pub const DELAY_FORM: Form = Form::Delay(DelayForm::Saturating);
pub const TRANSITION_FORM: Form = Form::Transition(TransitionForm::PowerLaw);

/// Accuracy bound of an arc against ngspice, from the specification's limits.
pub fn bound(root: &Path) -> Result<Bound> {
    let path = root.join("signoff/prinvo.limits.toml");
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let limits: toml::Value = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    let get = |key: &str| -> Result<f64> {
        let value = limits
            .get("limits")
            .and_then(|l| l.get(key))
            .with_context(|| format!("{} has no limits.{key}", path.display()))?;
        value
            .as_float()
            .or_else(|| value.as_integer().map(|i| i as f64))
            .with_context(|| format!("limits.{key} is not a number"))
    };
    Ok(Bound {
        pct: get("arc_error_pct")?,
        floor_ps: get("arc_error_ps")?,
    })
}

/// Index values of each cell's tables in the shipped library (index values only).
pub fn kit_indices(kit: &Kit, corner: &Corner, instances: &[Instance]) -> Result<BTreeMap<String, (Vec<f64>, Vec<f64>)>> {
    let mut indices = BTreeMap::new();
    for instance in instances {
        let path = kit.shipped_liberty(&instance.cell.family, instance.flavour, corner)?;
        let cell = instance.full_name();
        indices.insert(cell.clone(), read_cell_index(&path, &cell)?);
    }
    Ok(indices)
}

/// The four tables of an arc, in Liberty's names.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Kind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Kind {
    pub const ALL: [Kind; 4] = [Kind::CellRise, Kind::CellFall, Kind::RiseTransition, Kind::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            Kind::CellRise => "cell_rise",
            Kind::CellFall => "cell_fall",
            Kind::RiseTransition => "rise_transition",
            Kind::FallTransition => "fall_transition",
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Kind::CellRise | Kind::CellFall)
    }

    /// The device that drives the output edge of this table.
    pub fn polarity(self) -> Polarity {
        match self {
            Kind::CellRise | Kind::RiseTransition => Polarity::P,
            Kind::CellFall | Kind::FallTransition => Polarity::N,
        }
    }

    pub fn value(self, m: &Measured) -> f64 {
        match self {
            Kind::CellRise => m.cell_rise,
            Kind::CellFall => m.cell_fall,
            Kind::RiseTransition => m.rise_transition,
            Kind::FallTransition => m.fall_transition,
        }
    }
}

/// Output resistance of an arc edge from the device fit: averaged Req per fin over the fins, times the stack factor.
pub fn resistance(fit: &FlavourFit, arc: &Arc, kind: Kind, fins: u32) -> Result<f64> {
    let polarity = kind.polarity();
    let stack = match polarity {
        Polarity::N => arc.stack_n,
        Polarity::P => arc.stack_p,
    };
    let device = fit.device(polarity);
    Ok(device.req_law_kohm / fins as f64 * device.stack_factor(stack)?)
}

/// One fitted table of one arc, with its error at every point that it was checked on.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FittedTable {
    pub kind: Kind,
    pub model: ArcModel,
    pub worst_unseen_share: f64,
    pub worst_training_share: f64,
}

pub struct Candidate {
    pub form: Form,
    pub model: Option<ArcModel>,
    pub worst_unseen_share: f64,
    pub failure: Option<String>,
}

fn samples(arc: &ArcMeasurements, kind: Kind, chosen: &[Point]) -> Result<Vec<Sample>> {
    chosen
        .iter()
        .map(|p| {
            let m = arc.at(p.s_ps, p.c_ff)?;
            Ok(Sample { s_ps: p.s_ps, c_ff: p.c_ff, value_ps: kind.value(m) })
        })
        .collect()
}

fn worst_share(model: &ArcModel, data: &[Sample], bound: &Bound) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for sample in data {
        worst = worst.max(share(model.eval(sample.s_ps, sample.c_ff), sample.value_ps, bound)?);
    }
    Ok(worst)
}

/// Rows of errors.csv and the fitted tables of one cell.
pub struct CellFit {
    pub tables: Vec<(usize, FittedTable)>,
    pub candidates: Vec<(usize, Kind, Candidate)>,
    pub rows: Vec<String>,
}

pub const ERRORS_HEADER: &str = "cell,flavour,corner,pin,table,set,s_ps,c_ff,model_ps,ngspice_ps,share";

#[allow(clippy::too_many_arguments)]
pub fn fit_cell(
    instance: &Instance,
    measurements: &[ArcMeasurements],
    fit_device: &FlavourFit,
    index: &(Vec<f64>, Vec<f64>),
    table: &CellTable,
    bound: &Bound,
    corner: &str,
) -> Result<CellFit> {
    let training = points::training(&index.0, &index.1);
    let unseen = points::unseen(&index.0, &index.1, table.unseen.seed, table.unseen.random_points);
    for point in &unseen {
        ensure!(
            !training.iter().any(|t| same(t.s_ps, point.s_ps) && same(t.c_ff, point.c_ff)),
            "unseen point {point:?} is a training point"
        );
    }
    let mut result = CellFit { tables: Vec::new(), candidates: Vec::new(), rows: Vec::new() };
    for (arc_index, arc) in instance.cell.arcs.iter().enumerate() {
        let measured = &measurements[arc_index];
        for kind in Kind::ALL {
            let r_kohm = resistance(fit_device, arc, kind, instance.cell.fins)?;
            let t_factor = fit_device.device(kind.polarity()).t_factor;
            let train = samples(measured, kind, &training)?;
            let check = samples(measured, kind, &unseen)?;

            // every form of this table kind, for the report
            let forms = if kind.is_delay() { Form::all_delay() } else { Form::all_transition() };
            for form in forms {
                let candidate = match fit(form, r_kohm, t_factor, &train) {
                    Ok(model) => Candidate {
                        form,
                        worst_unseen_share: worst_share(&model, &check, bound)?,
                        model: Some(model),
                        failure: None,
                    },
                    Err(error) => Candidate {
                        form,
                        model: None,
                        worst_unseen_share: f64::INFINITY,
                        failure: Some(format!("{error:#}")),
                    },
                };
                result.candidates.push((arc_index, kind, candidate));
            }

            // the written form
            let form = if kind.is_delay() { DELAY_FORM } else { TRANSITION_FORM };
            let model = fit(form, r_kohm, t_factor, &train)
                .with_context(|| format!("{} {} {}", instance.full_name(), arc.pin, kind.name()))?;
            for (set, data) in [("training", &train), ("unseen", &check)] {
                for sample in data.iter() {
                    let value = model.eval(sample.s_ps, sample.c_ff);
                    let point_share = share(value, sample.value_ps, bound)?;
                    result.rows.push(format!(
                        "{},{},{corner},{},{},{set},{},{},{:.4},{:.4},{:.4}",
                        instance.full_name(),
                        instance.flavour.name(),
                        arc.pin,
                        kind.name(),
                        sample.s_ps,
                        sample.c_ff,
                        value,
                        sample.value_ps,
                        point_share
                    ));
                }
            }
            result.tables.push((
                arc_index,
                FittedTable {
                    kind,
                    worst_unseen_share: worst_share(&model, &check, bound)?,
                    worst_training_share: worst_share(&model, &train, bound)?,
                    model,
                },
            ));
        }
    }
    Ok(result)
}

fn table_from(transitions: &[f64], loads: &[f64], value: impl Fn(f64, f64) -> Result<f64>) -> Result<Table> {
    let mut values = Vec::new();
    for &s in transitions {
        let mut row = Vec::new();
        for &c in loads {
            row.push(value(s, c)?);
        }
        values.push(row);
    }
    Table::new(transitions.to_vec(), loads.to_vec(), values)
}

/// Worst error of bilinear interpolation of the model between grid points, in percent of the model,
/// and where it occurs (ps, fF).
pub fn interpolation_error_pct(model: &ArcModel, written: &Table) -> (f64, f64, f64) {
    let mut worst = (0.0, 0.0, 0.0);
    let (t, c) = (&written.index_1, &written.index_2);
    for i in 0..t.len() - 1 {
        for j in 0..c.len() - 1 {
            for (fs, fc) in [(0.5, 0.5), (0.5, 0.0), (0.0, 0.5), (0.25, 0.75), (0.75, 0.25)] {
                let s = t[i] * (t[i + 1] / t[i]).powf(fs);
                let load = c[j] * (c[j + 1] / c[j]).powf(fc);
                let exact = model.eval(s, load);
                let error = 100.0 * (written.lookup(s, load) - exact).abs() / exact;
                if !(error <= worst.0) {
                    worst = (error, s, load);
                }
            }
        }
    }
    worst
}

/// Input capacitance of a pin from the charge at the middle training point, in fF.
fn input_pin(pin: &str, measured: &ArcMeasurements, index: &(Vec<f64>, Vec<f64>), vdd: f64) -> Result<InputPin> {
    let training = points::training(&index.0, &index.1);
    let middle = training[training.len() / 2];
    let m = measured.at(middle.s_ps, middle.c_ff)?;
    let rise = m.charge_rise_fc / vdd;
    let fall = m.charge_fall_fc / vdd;
    ensure!(rise > 0.0 && fall > 0.0, "input charge of {pin} is not positive");
    Ok(InputPin {
        name: pin.into(),
        capacitance: 0.5 * (rise + fall),
        rise_capacitance: rise,
        fall_capacitance: fall,
    })
}

fn timing_sense(sense: Sense) -> writer::Sense {
    match sense {
        Sense::PositiveUnate => writer::Sense::PositiveUnate,
        Sense::NegativeUnate => writer::Sense::NegativeUnate,
    }
}

/// Fit, write both libraries and `build/lib/errors.csv` for the selected cells.
pub fn run(root: &Path, build: &Path, table: &CellTable, kit: &Kit, instances: &[Instance], conditions: &Conditions) -> Result<()> {
    let bound = bound(root)?;
    let corner = &conditions.corner;
    let indices = kit_indices(kit, corner, instances)?;
    let lib_root = build.join("lib");
    let mut rows = vec![ERRORS_HEADER.to_string()];
    let mut forms = vec!["cell,flavour,corner,pin,table,form,worst_unseen_share,note".to_string()];
    let mut interpolation = vec!["cell,flavour,corner,pin,table,worst_interpolation_pct,s_ps,c_ff".to_string()];
    let mut fitted = BTreeMap::new();

    for instance in instances {
        let cell = instance.full_name();
        eprintln!("library: {cell}");
        let measured = read_measurements(build, &corner.name, &cell)?;
        ensure!(measured.arcs.len() == instance.cell.arcs.len(), "{cell}: measurements hold {} arcs, cells.toml {}", measured.arcs.len(), instance.cell.arcs.len());
        let device = read_fit(build, &corner.name, instance.flavour)?;
        let index = &indices[&cell];
        let cell_fit = fit_cell(instance, &measured.arcs, &device, index, table, &bound, &corner.name)?;
        rows.extend(cell_fit.rows.iter().cloned());
        for (arc_index, kind, candidate) in &cell_fit.candidates {
            forms.push(format!(
                "{cell},{},{},{},{},{},{:.4},{}",
                instance.flavour.name(),
                corner.name,
                instance.cell.arcs[*arc_index].pin,
                kind.name(),
                candidate.form.label(),
                candidate.worst_unseen_share,
                candidate.failure.clone().unwrap_or_default().replace(',', ";")
            ));
        }

        // tables on the cell's fixed grid
        let grid = table.grid(&instance.cell.grid)?;
        let mut model_arcs = Vec::new();
        let mut direct_arcs = Vec::new();
        for (arc_index, arc) in instance.cell.arcs.iter().enumerate() {
            let arc_measured = &measured.arcs[arc_index];
            let mut model_tables = BTreeMap::new();
            let mut direct_tables = BTreeMap::new();
            for (fit_arc, fitted_table) in cell_fit.tables.iter().filter(|(a, _)| *a == arc_index) {
                let model = fitted_table.model;
                let written = table_from(&grid.transitions, &grid.loads, |s, c| Ok(model.eval(s, c)))?;
                let (error, at_s, at_c) = interpolation_error_pct(&model, &written);
                interpolation.push(format!(
                    "{cell},{},{},{},{},{error:.4},{at_s:.3},{at_c:.4}",
                    instance.flavour.name(),
                    corner.name,
                    instance.cell.arcs[*fit_arc].pin,
                    fitted_table.kind.name(),
                ));
                model_tables.insert(fitted_table.kind.name(), written);
                let kind = fitted_table.kind;
                direct_tables.insert(
                    kind.name(),
                    table_from(&grid.transitions, &grid.loads, |s, c| Ok(kind.value(arc_measured.at(s, c)?)))?,
                );
            }
            let take = |tables: &mut BTreeMap<&str, Table>, name: &str| {
                tables.remove(name).with_context(|| format!("{cell}: no {name} table"))
            };
            for (tables, out) in [(&mut model_tables, &mut model_arcs), (&mut direct_tables, &mut direct_arcs)] {
                out.push(TimingArc {
                    related_pin: arc.pin.clone(),
                    sense: timing_sense(arc.sense),
                    when: None,
                    cell_rise: take(tables, "cell_rise")?,
                    cell_fall: take(tables, "cell_fall")?,
                    rise_transition: take(tables, "rise_transition")?,
                    fall_transition: take(tables, "fall_transition")?,
                });
            }
        }
        fitted.insert(cell.clone(), cell_fit.tables.iter().map(|(a, t)| (instance.cell.arcs[*a].pin.clone(), t.clone())).collect::<Vec<_>>());

        // pins, area
        let mut inputs = Vec::new();
        for pin in &instance.cell.inputs {
            let arc_index = instance
                .cell
                .arcs
                .iter()
                .position(|a| &a.pin == pin)
                .with_context(|| format!("{cell}: no arc from {pin}"))?;
            inputs.push(input_pin(pin, &measured.arcs[arc_index], index, conditions.vdd)?);
        }
        let (width, height) = lef::cell_size(&kit.lef(instance.flavour), &cell)?;
        let max_capacitance = *grid.loads.last().context("empty load grid")?;

        for (kind, arcs, skip) in [
            ("model", model_arcs, instance.cell.left_out(instance.flavour).is_some()),
            ("direct", direct_arcs, false),
        ] {
            let folder = lib_root.join(kind).join(&corner.name);
            std::fs::create_dir_all(&folder)?;
            let path = folder.join(format!("{cell}.lib"));
            if skip {
                if path.exists() {
                    std::fs::remove_file(&path)?;
                }
                eprintln!("library: {cell} left out of the model library by cells.toml");
                continue;
            }
            let library_name = format!("prinvo_{kind}_{}_{cell}", corner.name);
            let comment = format!(
                "Generated by prinvo library from its own ngspice runs ({} tables) at {} V and {} C",
                if kind == "model" { "fitted first-order model" } else { "measured" },
                conditions.vdd,
                conditions.temp
            );
            let liberty_cell = writer::Cell {
                name: cell.clone(),
                area: width * height,
                inputs: inputs.clone(),
                output: OutputPin {
                    name: instance.cell.output.clone(),
                    function: instance.cell.function.clone(),
                    max_capacitance,
                    timing: arcs,
                },
            };
            let text = writer::write_library(&conditions.header, &library_name, &comment, &liberty_cell)?;
            std::fs::write(&path, text)?;
        }
    }

    std::fs::create_dir_all(&lib_root)?;
    write_lines(&lib_root.join("errors.csv"), &rows)?;
    write_lines(&lib_root.join("forms.csv"), &forms)?;
    write_lines(&lib_root.join("interpolation.csv"), &interpolation)?;
    std::fs::write(lib_root.join("models.json"), serde_json::to_string_pretty(&fitted)?)?;
    eprintln!("library: wrote {} and errors.csv", lib_root.display());
    Ok(())
}

fn write_lines(path: &Path, lines: &[String]) -> Result<()> {
    let mut text = String::new();
    for line in lines {
        writeln!(text, "{line}")?;
    }
    std::fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}
