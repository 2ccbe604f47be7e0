//! Arc model fits and Liberty files

use super::conditions::Conditions;
use super::devices::{read_fit, FlavourFit};
use super::sweep::{charge_point, read_measurements, same, ArcMeasurements, Measured};
use crate::arc::error::{share, slowest, Bound};
use crate::arc::model::{fit, input_rises, threshold_shift, ArcModel, Fixed, Sample, Table as Form};
use crate::arc::points::{self, Point};
use crate::cells::{Arc, Cell, CellTable, Instance, Sense};
use crate::device::series::{self, Series};
#[cfg(test)]
use crate::device::inverter::Inverter;
use crate::kit::{lef, Corner, Flavour, Kit, Polarity};
use crate::liberty::header::read_cell_index;
use crate::liberty::table::Table;
use crate::liberty::writer::{self, InputPin, OutputPin, TimingArc};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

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

    pub fn output_rises(self) -> bool {
        matches!(self, Kind::CellRise | Kind::RiseTransition)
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

/// Output resistance of an arc edge from the device fit: saturated Req per fin over the fins of the
/// switching devices, times the stack factor.
pub fn resistance(fit: &FlavourFit, arc: &Arc, kind: Kind, cell: &Cell) -> Result<f64> {
    let polarity = kind.polarity();
    let fins = cell.fins_of(polarity);
    let stack = match polarity {
        Polarity::N => arc.stack_n,
        Polarity::P => arc.stack_p,
    };
    let device = fit.device(polarity);
    Ok(device.req_law_kohm / fins as f64 * device.stack_factor(stack)?)
}

/// Where the switching threshold of an arc's first stage comes from.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum VmSource {
    /// No switching-threshold term.
    None,
    /// Current balance of the fitted laws.
    Law,
    /// DC transfer sweep of the first stage in its side state.
    Sweep,
}

impl VmSource {
    pub const ALL: [VmSource; 3] = [VmSource::None, VmSource::Law, VmSource::Sweep];

    pub fn name(self) -> &'static str {
        match self {
            VmSource::None => "none",
            VmSource::Law => "law",
            VmSource::Sweep => "sweep",
        }
    }
}

/// One fitted table of one arc, with its error at every point that it was checked on.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FittedTable {
    pub kind: Kind,
    pub source: VmSource,
    pub model: ArcModel,
    pub worst_unseen_share: f64,
    pub worst_training_share: f64,
}

/// One candidate form and V_M source of one table, with its worst shares.
pub struct Candidate {
    pub form: Form,
    pub source: VmSource,
    pub model: Option<ArcModel>,
    pub worst_unseen_share: f64,
    /// Worst share on the selection points; only cells that choose forms have them.
    pub worst_selection_share: Option<f64>,
    pub failure: Option<String>,
}

/// The form and V_M source that a flavour's tables of one kind take for one input edge.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Choice {
    pub delay: bool,
    pub input_rising: bool,
    pub form: Form,
    pub source: VmSource,
    pub worst_selection_share: f64,
}

#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Choices {
    pub choice: Vec<Choice>,
}

impl Choices {
    pub fn find(&self, delay: bool, input_rising: bool) -> Result<&Choice> {
        self.choice
            .iter()
            .find(|c| c.delay == delay && c.input_rising == input_rising)
            .with_context(|| {
                format!(
                    "no choice of {} form for a {} input",
                    if delay { "delay" } else { "transition" },
                    if input_rising { "rising" } else { "falling" }
                )
            })
    }
}

pub fn choices_path(build: &Path, corner: &str, flavour: Flavour) -> PathBuf {
    build.join("lib").join("choices").join(corner).join(format!("{}.toml", flavour.name()))
}

pub fn read_choices(build: &Path, corner: &str, flavour: Flavour) -> Result<Choices> {
    let path = choices_path(build, corner, flavour);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading {} (run prinvo library on the cell that chooses forms first)", path.display()))?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

/// The rule, fixed before the comparison: the candidate with the smallest worst share on the
/// selection points. Failed candidates never win, and ties keep the earlier candidate.
pub fn choose(candidates: &[&Candidate]) -> Result<usize> {
    let mut best: Option<(usize, f64)> = None;
    for (index, candidate) in candidates.iter().enumerate() {
        let Some(share) = candidate.worst_selection_share else { continue };
        if candidate.model.is_none() || !share.is_finite() {
            continue;
        }
        if best.map_or(true, |(_, b)| share < b) {
            best = Some((index, share));
        }
    }
    best.map(|(index, _)| index).context("no candidate form fitted with a finite share on the selection points")
}

/// Index of the side state whose delay to `output_rises` is the largest at one point. An arc
/// without a `when` must carry the slowest state, and its transition is taken from the same state.
pub fn slowest_state(states: &[&ArcMeasurements], s_ps: f64, c_ff: f64, output_rises: bool) -> Result<usize> {
    let delays = states
        .iter()
        .map(|state| {
            let m = state.at(s_ps, c_ff)?;
            Ok(if output_rises { m.cell_rise } else { m.cell_fall })
        })
        .collect::<Result<Vec<f64>>>()?;
    slowest(&delays)
}

/// The value of one table at one point: the slowest side state's.
pub fn slowest_value(states: &[&ArcMeasurements], kind: Kind, s_ps: f64, c_ff: f64) -> Result<f64> {
    let index = slowest_state(states, s_ps, c_ff, kind.output_rises())?;
    Ok(kind.value(states[index].at(s_ps, c_ff)?))
}

fn samples(states: &[&ArcMeasurements], kind: Kind, chosen: &[Point]) -> Result<Vec<Sample>> {
    chosen
        .iter()
        .map(|p| Ok(Sample { s_ps: p.s_ps, c_ff: p.c_ff, value_ps: slowest_value(states, kind, p.s_ps, p.c_ff)? }))
        .collect()
}

/// Side states of one cell-table arc, as measured.
pub fn states_of<'a>(measurements: &'a [ArcMeasurements], arc: &Arc) -> Result<Vec<&'a ArcMeasurements>> {
    let states: Vec<&ArcMeasurements> = measurements.iter().filter(|m| m.pin == arc.pin).collect();
    ensure!(!states.is_empty(), "no measurement of an arc from {}", arc.pin);
    Ok(states)
}

fn worst_share(model: &ArcModel, data: &[Sample], bound: &Bound) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for sample in data {
        let point = share(model.eval(sample.s_ps, sample.c_ff), sample.value_ps, bound)?;
        if !(point <= worst) {
            worst = point;
        }
    }
    Ok(worst)
}

/// Rows of errors.csv, the fitted tables and every candidate of one cell.
pub struct CellFit {
    pub tables: Vec<(usize, FittedTable)>,
    pub candidates: Vec<(usize, Kind, Candidate)>,
    pub rows: Vec<String>,
    /// The choices this cell made, when it is the cell that chooses forms.
    pub choices: Option<Choices>,
}

pub const FORMS_HEADER: &str = "cell,flavour,corner,pin,table,form,vm_source,worst_selection_share,worst_unseen_share,written,note";

pub const ERRORS_HEADER: &str = "cell,flavour,corner,pin,table,set,s_ps,c_ff,model_ps,ngspice_ps,share";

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
            total += series::switching_threshold(&fit.n.law, &fit.p.law, pull_down, pull_up, fit.vdd)
                .with_context(|| format!("law V_M of {} from {}", cell.name, arc.pin))?;
        }
    }
    Ok(total / (arc.stack_n * arc.stack_p) as f64)
}

/// What the arc fit needs beyond the measurements: the device fit, the bound and the supply.
pub struct FitContext<'a> {
    pub device: &'a FlavourFit,
    pub bound: &'a Bound,
    pub vdd: f64,
    /// Full input ramp per ps of table transition.
    pub ramp_per_transition: f64,
    pub corner: &'a str,
}

#[allow(clippy::too_many_arguments)]
pub fn fit_cell(
    instance: &Instance,
    measurements: &[ArcMeasurements],
    context: &FitContext,
    index: &(Vec<f64>, Vec<f64>),
    table: &CellTable,
    given: Option<&Choices>,
) -> Result<CellFit> {
    let corner = context.corner;
    let bound = context.bound;
    let training = points::training(&index.0, &index.1);
    let unseen = points::unseen(&index.0, &index.1, table.unseen.seed, table.unseen.centres, table.unseen.random_points)?;
    for point in &unseen {
        ensure!(
            !training.iter().any(|t| same(t.s_ps, point.s_ps) && same(t.c_ff, point.c_ff)),
            "unseen point {point:?} is a training point"
        );
    }
    let chooses = instance.cell.chooses_forms;
    let selection = if chooses {
        points::selection(&index.0, &index.1, table.selection.seed, table.selection.points, &unseen)
    } else {
        Vec::new()
    };
    let published = context.device.published;
    let mut result = CellFit { tables: Vec::new(), candidates: Vec::new(), rows: Vec::new(), choices: None };
    let mut made = Choices::default();
    let middle = charge_point(index);
    for (arc_index, arc) in instance.cell.arcs.iter().enumerate() {
        let states = states_of(measurements, arc).with_context(|| instance.full_name())?;
        let law = if published { Some(law_vm(context.device, arc, &instance.cell)?) } else { None };
        for kind in Kind::ALL {
            // V_M and gain of the state that is slowest at the middle training point
            let transfer = &states[slowest_state(&states, middle.s_ps, middle.c_ff, kind.output_rises())?].transfer.figures;
            let r_kohm = resistance(context.device, arc, kind, &instance.cell)?;
            let t_factor = context.device.device(kind.polarity()).t_factor;
            let input_rising = input_rises(kind.output_rises(), arc.sense == Sense::NegativeUnate);
            let train = samples(&states, kind, &training)?;
            let check = samples(&states, kind, &unseen)?;
            let select = samples(&states, kind, &selection)?;
            let what = format!("{} {} {}", instance.full_name(), arc.pin, kind.name());

            // every form and V_M source of this table kind
            let forms = if kind.is_delay() { Form::all_delay() } else { Form::all_transition() };
            let sources: Vec<VmSource> = if kind.is_delay() { VmSource::ALL.to_vec() } else { vec![VmSource::None] };
            let mut candidates = Vec::new();
            for form in forms {
                for &source in &sources {
                    let vm = match source {
                        VmSource::None => None,
                        VmSource::Law => match law {
                            Some(vm) => Some(vm),
                            None => continue,
                        },
                        VmSource::Sweep => Some(transfer.vm),
                    };
                    let shift = match vm {
                        Some(vm) => threshold_shift(vm, context.vdd, input_rising, context.ramp_per_transition)
                            .with_context(|| format!("{what}: switching-threshold term"))?,
                        None => 0.0,
                    };
                    let gain = if kind.is_delay() { None } else { Some(transfer.gain) };
                    let fixed = Fixed { r_kohm, t_factor, shift, gain };
                    let candidate = match fit(form, fixed, &train) {
                        Ok(model) => Candidate {
                            form,
                            source,
                            worst_unseen_share: worst_share(&model, &check, bound)?,
                            worst_selection_share: if chooses { Some(worst_share(&model, &select, bound)?) } else { None },
                            model: Some(model),
                            failure: None,
                        },
                        Err(error) => Candidate {
                            form,
                            source,
                            model: None,
                            worst_unseen_share: f64::INFINITY,
                            worst_selection_share: None,
                            failure: Some(format!("{error:#}")),
                        },
                    };
                    candidates.push(candidate);
                }
            }

            // the written form: chosen here on the selection points, or taken from the flavour's choices
            let written = if chooses {
                let index = choose(&candidates.iter().collect::<Vec<_>>()).with_context(|| what.clone())?;
                let chosen = &candidates[index];
                let choice = Choice {
                    delay: kind.is_delay(),
                    input_rising,
                    form: chosen.form,
                    source: chosen.source,
                    worst_selection_share: chosen.worst_selection_share.context("chosen without a selection share")?,
                };
                ensure!(
                    made.find(choice.delay, input_rising).is_err(),
                    "{what}: a second table of the same kind and input edge on the cell that chooses forms"
                );
                made.choice.push(choice);
                index
            } else {
                let choices = given.with_context(|| format!("{what}: the flavour's forms are not chosen yet"))?;
                let choice = choices.find(kind.is_delay(), input_rising).with_context(|| what.clone())?;
                candidates
                    .iter()
                    .position(|c| c.form == choice.form && c.source == choice.source)
                    .with_context(|| format!("{what}: the chosen {} with V_M from {} is no candidate here", choice.form.label(), choice.source.name()))?
            };
            let chosen = &candidates[written];
            let model = match (&chosen.model, &chosen.failure) {
                (Some(model), _) => *model,
                (None, Some(failure)) => bail!(
                    "{what}: the chosen form {} with V_M from {} did not fit: {failure}",
                    chosen.form.label(),
                    chosen.source.name()
                ),
                (None, None) => bail!("{what}: the chosen form {} has neither a model nor a reason", chosen.form.label()),
            };
            for (set, data) in [("training", &train), ("unseen", &check), ("selection", &select)] {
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
                    source: chosen.source,
                    worst_unseen_share: worst_share(&model, &check, bound)?,
                    worst_training_share: worst_share(&model, &train, bound)?,
                    model,
                },
            ));
            for candidate in candidates {
                result.candidates.push((arc_index, kind, candidate));
            }
        }
    }
    if chooses {
        result.choices = Some(made);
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

pub const CHARGES_HEADER: &str = "cell,flavour,corner,pin,edge,bench_fc,sweep_fc";

/// Input capacitance of a pin from its fine-step charge bench, in fF, and the rows of charges.csv
/// that pair each edge's charge with the sweep's own at the same point, for `prinvo check`.
fn input_pin(pin: &str, measured: &ArcMeasurements, index: &(Vec<f64>, Vec<f64>), vdd: f64) -> Result<(InputPin, Vec<String>)> {
    let point = charge_point(index);
    let fine = &measured.pin_charge;
    ensure!(
        same(fine.s_ps, point.s_ps) && same(fine.c_ff, point.c_ff),
        "{pin}: the charge bench ran at {} ps and {} fF, not at the middle training point",
        fine.s_ps,
        fine.c_ff
    );
    let sweep = measured.at(point.s_ps, point.c_ff)?;
    let rows = [("rise", fine.charge_rise_fc, sweep.charge_rise_fc), ("fall", fine.charge_fall_fc, sweep.charge_fall_fc)]
        .iter()
        .map(|(edge, bench, swept)| format!("{pin},{edge},{bench:.6},{swept:.6}"))
        .collect();
    let rise = fine.charge_rise_fc / vdd;
    let fall = fine.charge_fall_fc / vdd;
    ensure!(rise > 0.0 && fall > 0.0, "input charge of {pin} is not positive");
    Ok((
        InputPin {
            name: pin.into(),
            capacitance: 0.5 * (rise + fall),
            rise_capacitance: rise,
            fall_capacitance: fall,
        },
        rows,
    ))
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
    let mut forms = vec![FORMS_HEADER.to_string()];
    let mut charges = vec![CHARGES_HEADER.to_string()];
    let mut interpolation = vec!["cell,flavour,corner,pin,table,worst_interpolation_pct,s_ps,c_ff".to_string()];
    let mut fitted = BTreeMap::new();

    // the cells that choose forms go first, so every later cell of the flavour finds its choices
    let mut ordered: Vec<&Instance> = instances.iter().collect();
    ordered.sort_by_key(|instance| !instance.cell.chooses_forms);
    let mut choices: BTreeMap<Flavour, Choices> = BTreeMap::new();

    for instance in ordered {
        let cell = instance.full_name();
        eprintln!("library: {cell}");
        let measured = read_measurements(build, &corner.name, &cell)?;
        let expected = instance.cell.arc_states()?.len();
        ensure!(measured.arcs.len() == expected, "{cell}: measurements hold {} arcs and side states, cells.toml gives {expected}", measured.arcs.len());
        let device = read_fit(build, &corner.name, instance.flavour)?;
        let index = &indices[&cell];
        if !instance.cell.chooses_forms && !choices.contains_key(&instance.flavour) {
            choices.insert(instance.flavour, read_choices(build, &corner.name, instance.flavour)?);
        }
        let context = FitContext {
            device: &device,
            bound: &bound,
            vdd: conditions.vdd,
            ramp_per_transition: conditions.ramp_ps(1.0, true),
            corner: &corner.name,
        };
        let cell_fit = fit_cell(instance, &measured.arcs, &context, index, table, choices.get(&instance.flavour))?;
        if let Some(made) = &cell_fit.choices {
            let path = choices_path(build, &corner.name, instance.flavour);
            std::fs::create_dir_all(path.parent().unwrap())?;
            std::fs::write(&path, toml::to_string(made)?)?;
            choices.insert(instance.flavour, made.clone());
        }
        rows.extend(cell_fit.rows.iter().cloned());
        for (arc_index, kind, candidate) in &cell_fit.candidates {
            let written = cell_fit.tables.iter().any(|(a, t)| {
                a == arc_index && t.kind == *kind && candidate.model.map_or(false, |m| m.table == t.model.table) && t.source == candidate.source
            });
            forms.push(format!(
                "{cell},{},{},{},{},{},{},{},{:.4},{},{}",
                instance.flavour.name(),
                corner.name,
                instance.cell.arcs[*arc_index].pin,
                kind.name(),
                candidate.form.label(),
                candidate.source.name(),
                candidate.worst_selection_share.map_or("".to_string(), |s| format!("{s:.4}")),
                candidate.worst_unseen_share,
                if written { "written" } else { "" },
                candidate.failure.clone().unwrap_or_default().replace(',', ";")
            ));
        }

        // tables on the cell's fixed grid
        let grid = table.grid(&instance.cell.grid)?;
        let mut model_arcs = Vec::new();
        let mut direct_arcs = Vec::new();
        for (arc_index, arc) in instance.cell.arcs.iter().enumerate() {
            let states = states_of(&measured.arcs, arc)?;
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
                if instance.direct {
                    direct_tables.insert(
                        kind.name(),
                        table_from(&grid.transitions, &grid.loads, |s, c| slowest_value(&states, kind, s, c))?,
                    );
                }
            }
            let take = |tables: &mut BTreeMap<&str, Table>, name: &str| {
                tables.remove(name).with_context(|| format!("{cell}: no {name} table"))
            };
            let mut kinds = vec![(&mut model_tables, &mut model_arcs)];
            if instance.direct {
                kinds.push((&mut direct_tables, &mut direct_arcs));
            }
            for (tables, out) in kinds {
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
            let states = states_of(&measured.arcs, &instance.cell.arcs[arc_index])?;
            let largest = states
                .iter()
                .map(|state| state.pin_charge.charge_rise_fc + state.pin_charge.charge_fall_fc)
                .collect::<Vec<f64>>();
            let (input, pin_rows) = input_pin(pin, states[slowest(&largest)?], index, conditions.vdd)?;
            inputs.push(input);
            charges.extend(pin_rows.iter().map(|row| format!("{cell},{},{},{row}", instance.flavour.name(), corner.name)));
        }
        let (width, height) = lef::cell_size(&kit.lef(instance.flavour), &cell)?;
        let max_capacitance = *grid.loads.last().context("empty load grid")?;

        let left_out = instance.cell.left_out(instance.flavour).is_some();
        for (kind, arcs, written) in [("model", model_arcs, instance.model && !left_out), ("direct", direct_arcs, instance.direct)] {
            let folder = lib_root.join(kind).join(&corner.name);
            std::fs::create_dir_all(&folder)?;
            let path = folder.join(format!("{cell}.lib"));
            if !written {
                if path.exists() {
                    std::fs::remove_file(&path)?;
                }
                if kind == "model" && left_out {
                    eprintln!("library: {cell} left out of the model library by cells.toml");
                }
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
    write_lines(&lib_root.join("charges.csv"), &charges)?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arc::model::DelayForm;

    fn candidate(selection: Option<f64>, fitted: bool) -> Candidate {
        let form = Form::Delay(DelayForm::Saturating);
        let model = ArcModel { table: form, r_kohm: 5.0, t_factor: 1.4, cp_ff: 0.5, k1: 0.3, k2: 1.0, shift: 0.0, gain: None };
        Candidate {
            form,
            source: VmSource::Sweep,
            model: fitted.then_some(model),
            worst_unseen_share: 0.5,
            worst_selection_share: selection,
            failure: None,
        }
    }

    #[test]
    fn rule_in_both_orders() {
        eprintln!("library: the rule takes the smaller selection share in either order");
        let (a, b) = (candidate(Some(0.96), true), candidate(Some(0.80), true));
        assert_eq!(choose(&[&a, &b]).unwrap(), 1);
        assert_eq!(choose(&[&b, &a]).unwrap(), 0);

        eprintln!("library: a failed fit, a NaN share or a missing share never wins");
        let failed = candidate(Some(0.1), false);
        let nan = candidate(Some(f64::NAN), true);
        let unscored = candidate(None, true);
        assert_eq!(choose(&[&failed, &nan, &unscored, &a]).unwrap(), 3);
        assert!(choose(&[&failed, &nan, &unscored]).is_err());
        assert!(choose(&[]).is_err());

        eprintln!("library: equal shares keep the earlier candidate");
        let same = candidate(Some(0.96), true);
        assert_eq!(choose(&[&a, &same]).unwrap(), 0);
    }

    #[test]
    fn choices_by_kind_and_edge() {
        eprintln!("library: a flavour's choices are found by table kind and input edge, and a missing one fails");
        let choice = |delay: bool, input_rising: bool, source: VmSource| Choice {
            delay,
            input_rising,
            form: Form::Delay(DelayForm::Logarithmic),
            source,
            worst_selection_share: 0.8,
        };
        let choices = Choices { choice: vec![choice(true, true, VmSource::Sweep), choice(true, false, VmSource::Law)] };
        assert_eq!(choices.find(true, true).unwrap().source, VmSource::Sweep);
        assert_eq!(choices.find(true, false).unwrap().source, VmSource::Law);
        assert!(choices.find(false, true).is_err());
        let text = toml::to_string(&choices).unwrap();
        let back: Choices = toml::from_str(&text).unwrap();
        assert_eq!(back.choice, choices.choice);
        assert!(toml::from_str::<Choices>("[[choice]]\ndelay = true\n").is_err());
    }

    fn pin_measurements(bench_rise: f64, sweep_rise: f64) -> (ArcMeasurements, (Vec<f64>, Vec<f64>)) {
        let index = (vec![5.0, 40.0, 320.0], vec![0.72, 5.76, 46.08]);
        let point = charge_point(&index);
        let measured = |rise: f64| Measured {
            s_ps: point.s_ps,
            c_ff: point.c_ff,
            cell_rise: 10.0,
            cell_fall: 9.0,
            rise_transition: 12.0,
            fall_transition: 11.0,
            charge_rise_fc: rise,
            charge_fall_fc: 0.40,
        };
        let figures = crate::device::vtc::StaticFigures { vm: 0.34, vil: 0.3, vih: 0.38, vol: 0.0, voh: 0.7, nm_l: 0.3, nm_h: 0.32, gain: 30.0 };
        let arc = ArcMeasurements {
            pin: "A".into(),
            side: BTreeMap::new(),
            points: vec![measured(sweep_rise)],
            transfer: crate::device::vtc::TransferFigures { figures, step: 5e-4, shift_vil: 0.0, shift_vih: 0.0 },
            pin_charge: measured(bench_rise),
        };
        (arc, index)
    }

    #[test]
    fn pin_takes_the_charge_bench() {
        eprintln!("library: the pin takes the charge bench's value, 0.5 fC over 0.7 V, and lists the sweep's beside it");
        let (arc, index) = pin_measurements(0.5, 0.5 * 1.005);
        let (pin, rows) = input_pin("A", &arc, &index, 0.7).unwrap();
        assert!((pin.rise_capacitance - 0.5 / 0.7).abs() < 1e-12);
        assert_eq!(rows[0], "A,rise,0.500000,0.502500");

        eprintln!("library: a charge bench at another point or without the sweep's point fails");
        let (mut arc, index) = pin_measurements(0.5, 0.5);
        arc.pin_charge.c_ff *= 2.0;
        assert!(input_pin("A", &arc, &index, 0.7).is_err());
        let (mut arc, index) = pin_measurements(0.5, 0.5);
        arc.points.clear();
        assert!(input_pin("A", &arc, &index, 0.7).is_err());
    }

    #[test]
    fn slowest_state_in_both_orders() {
        eprintln!("library: each table takes the side state with the larger delay, in either order, and its transition with it");
        let (mut slow, index) = pin_measurements(0.5, 0.5);
        let (mut fast, _) = pin_measurements(0.5, 0.5);
        let point = charge_point(&index);
        slow.points[0].cell_fall = 12.0;
        slow.points[0].fall_transition = 20.0;
        fast.points[0].cell_fall = 9.0;
        fast.points[0].fall_transition = 25.0;
        for states in [vec![&slow, &fast], vec![&fast, &slow]] {
            assert_eq!(slowest_value(&states, Kind::CellFall, point.s_ps, point.c_ff).unwrap(), 12.0);
            assert_eq!(slowest_value(&states, Kind::FallTransition, point.s_ps, point.c_ff).unwrap(), 20.0);
        }

        eprintln!("library: a state without the point, or with a NaN delay, fails");
        let (mut missing, _) = pin_measurements(0.5, 0.5);
        missing.points.clear();
        assert!(slowest_value(&[&slow, &missing], Kind::CellFall, point.s_ps, point.c_ff).is_err());
        let (mut broken, _) = pin_measurements(0.5, 0.5);
        broken.points[0].cell_fall = f64::NAN;
        assert!(slowest_value(&[&slow, &broken], Kind::CellFall, point.s_ps, point.c_ff).is_err());
    }

    #[test]
    fn stack_vm_of_an_inverter_is_the_law_vm() {
        eprintln!("library: the law V_M of a one-device arc is the inverter's, and a NAND3's is the mean over the driven device's place");
        let n = crate::device::fit::SquareLaw { k_per_fin: 3.1e-4, vth: 0.26, lambda: 0.27 };
        let p = crate::device::fit::SquareLaw { k_per_fin: 2.2e-4, vth: 0.25, lambda: 0.58 };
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
                series::switching_threshold(&n, &p, Series { fins: 3.0, height: 3, position }, Series { fins: 2.0, height: 1, position: 0 }, fit.vdd).unwrap()
            })
            .collect();
        let mean = positions.iter().sum::<f64>() / 3.0;
        assert!((law_vm(&fit, &nand3.arcs[0], &nand3).unwrap() - mean).abs() < 1e-12);
        assert!(positions[0] < positions[2], "{positions:?}");
    }

    #[test]
    fn output_edge_to_table() {
        eprintln!("library: rise tables have a rising output, fall tables a falling one");
        assert!(Kind::CellRise.output_rises() && Kind::RiseTransition.output_rises());
        assert!(!Kind::CellFall.output_rises() && !Kind::FallTransition.output_rises());
    }
}
