//! Arc model fits and Liberty files

use crate::arc::error::{largest, share, slowest, Bound};
use crate::arc::grid;
use crate::arc::model::{fit, input_rises, slow_input_slope, threshold_shift, ArcModel, Fixed, Sample, StagedModel, Table as Form, TableModel};
use crate::arc::points::{self, same, Point};
use crate::artefacts::choices::{check_committed, committed_path, read_choices, read_committed, write_choices, Choice, Choices, VmSource};
use crate::artefacts::devices::read_fit;
use crate::artefacts::measurements::{charge_point, read_measurements, ArcMeasurements, CellMeasurements, Measured};
use crate::artefacts::tables::{
    Kind, CHARGES_HEADER, CHOICES_HEADER, ERRORS_HEADER, FORMS_HEADER, INTERPOLATION_HEADER, POOL_MISSES_HEADER,
};
use crate::artefacts::{
    charges_path, choices_path, errors_path, forms_path, interpolation_path, lib_folder, liberty_folder, models_path,
    pool_misses_path, standings_path, write_lines,
};
use crate::cells::{kit_indices, when_of, Arc, Cell, CellTable, Instance, Sense};
use crate::device::record::FlavourFit;
use crate::device::series;
use crate::kit::waveform::Waveform;
use crate::kit::conditions::Conditions;
use crate::kit::{lef, Flavour, Kit, Polarity};
use crate::liberty::table::Table;
use crate::liberty::writer::{self, InputPin, OutputPin, TimingArc};
use anyhow::{bail, ensure, Context, Result};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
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

/// Output resistance of an arc edge in one side state from the device fit: saturated Req per fin
/// over the fins of the switching devices, times the stack factor of the stack height, times the
/// share of that height that the state's network presents.
pub fn resistance(fit: &FlavourFit, arc: &Arc, kind: Kind, cell: &Cell) -> Result<f64> {
    let polarity = kind.polarity();
    let fins = cell.fins_of(polarity);
    let stack = match polarity {
        Polarity::N => arc.stack_n,
        Polarity::P => arc.stack_p,
    };
    let device = fit.device(polarity);
    Ok(device.req_law_kohm / fins as f64 * device.stack_factor(stack)? * network_share(cell, arc, polarity, stack)?)
}

/// Resistance of the state's conducting network over the stack height, by first-order series and
/// parallel sums of equal devices, for a cell whose table gives its network. A side state that
/// turns a parallel device on beside a series one (AOI22xp5 rising with both devices of the other
/// pair on) lowers it below 1; a cell without a network gives exactly 1.
pub fn network_share(cell: &Cell, arc: &Arc, polarity: Polarity, height: u32) -> Result<f64> {
    let Some(network) = &cell.network else { return Ok(1.0) };
    let function = crate::arc::logic::parse(network)?;
    let path = crate::arc::logic::path_resistance(&function, &arc.pin, &arc.side, polarity == Polarity::P)
        .with_context(|| format!("{} from {} when {}", cell.name, arc.pin, when_of(cell, &arc.side)))?;
    ensure!(
        path <= height as f64 + 1e-9,
        "{} from {}: the function's {} network holds {path} devices in series where cells.toml gives a stack of {height}",
        cell.name,
        arc.pin,
        polarity.name()
    );
    Ok(path / height as f64)
}

/// One fitted table of one timing group, as written into the model library.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FittedTable {
    pub kind: Kind,
    pub source: VmSource,
    pub model: TableModel,
    pub worst_unseen_share: f64,
    pub worst_training_share: f64,
}

/// One candidate form and V_M source of one table, with its worst shares.
pub struct Candidate {
    pub form: Form,
    pub source: VmSource,
    pub model: Option<ArcModel>,
    pub worst_unseen_share: f64,
    /// Worst share on the selection points, infinite where the fit failed; None without selection points.
    pub worst_selection_share: Option<f64>,
    pub failure: Option<String>,
}

/// How one candidate stands over the pooled tables that take part in the ranking.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Standing {
    /// Tables whose worst selection share is at most 1 under this candidate.
    pub within: usize,
    /// The worst share among those tables, 0 where there are none; where every pooled table misses
    /// under every candidate, the worst share over all of them.
    pub worst_within: f64,
}

/// The pooled ranking: the index of the chosen candidate, every candidate's standing, and the
/// tables that miss under every candidate.
#[derive(Clone, Debug, PartialEq)]
pub struct Ranking {
    pub chosen: usize,
    pub standings: Vec<Standing>,
    pub excluded: Vec<usize>,
}

/// Rank candidates over pooled tables, `shares[table][candidate]` being a table's worst selection
/// share under a candidate (infinite where it did not fit). Candidates are ranked by the number of
/// tables within the bound, then by the worst share among those tables; equal standings keep the
/// earlier candidate. A table that misses under every candidate takes no part, because its share
/// would let every passing table rise to its level without changing the choice.
pub fn rank_pooled(shares: &[Vec<f64>]) -> Result<Ranking> {
    let candidates = shares.first().map_or(0, Vec::len);
    ensure!(candidates > 0, "no pooled table or no candidate to rank");
    for (index, row) in shares.iter().enumerate() {
        ensure!(row.len() == candidates, "pooled table {index} has {} shares for {candidates} candidates", row.len());
        if let Some(position) = row.iter().position(|share| share.is_nan() || *share < 0.0) {
            bail!("pooled table {index}: the share of candidate {position} is {}", row[position]);
        }
    }

    // set aside the tables that no candidate passes
    let excluded: Vec<usize> = (0..shares.len()).filter(|&t| shares[t].iter().all(|share| *share > 1.0)).collect();

    // Where every table misses under every candidate (a planted device fault can do this), the
    // smallest worst share over all tables chooses, so the library is still written and the gate
    // fails on it rather than the build stopping.
    if excluded.len() == shares.len() {
        let standings: Vec<Standing> = (0..candidates)
            .map(|candidate| Standing { within: 0, worst_within: shares.iter().map(|row| row[candidate]).fold(0.0, f64::max) })
            .collect();
        let mut chosen = 0;
        for (index, standing) in standings.iter().enumerate().skip(1) {
            if standing.worst_within < standings[chosen].worst_within {
                chosen = index;
            }
        }
        return Ok(Ranking { chosen, standings, excluded });
    }

    // count and worst of each candidate
    let standings: Vec<Standing> = (0..candidates)
        .map(|candidate| {
            let passing: Vec<f64> = (0..shares.len())
                .filter(|table| !excluded.contains(table))
                .map(|table| shares[table][candidate])
                .filter(|share| *share <= 1.0)
                .collect();
            Standing { within: passing.len(), worst_within: passing.iter().copied().fold(0.0, f64::max) }
        })
        .collect();

    // rank
    let mut chosen = 0;
    for (index, standing) in standings.iter().enumerate().skip(1) {
        let best = standings[chosen];
        if standing.within > best.within || (standing.within == best.within && standing.worst_within < best.worst_within) {
            chosen = index;
        }
    }
    Ok(Ranking { chosen, standings, excluded })
}

/// One enabling side state of one arc, with its measurement and its Liberty `when` (none for a pin
/// that has only this state).
#[derive(Clone, Debug)]
pub struct StateRef {
    pub arc_index: usize,
    pub measurement: usize,
    pub when: Option<String>,
}

/// Every enabling side state that the cell's function gives, matched to its measurement. A state
/// without a measurement, or a measurement of no such state, fails.
pub fn measured_states(cell: &Cell, measurements: &[ArcMeasurements]) -> Result<Vec<StateRef>> {
    let expected = cell.arc_states()?;
    ensure!(
        measurements.len() == expected.len(),
        "{}: the measurements hold {} arcs and side states, the function gives {}",
        cell.name,
        measurements.len(),
        expected.len()
    );
    let mut states = Vec::new();
    for (arc_index, arc) in &expected {
        let measurement = measurements
            .iter()
            .position(|m| m.pin == arc.pin && m.side == arc.side)
            .with_context(|| format!("{}: no measurement of pin {} when {}", cell.name, arc.pin, when_of(cell, &arc.side)))?;
        let alone = expected.iter().filter(|(_, other)| other.pin == arc.pin).count() == 1;
        states.push(StateRef {
            arc_index: *arc_index,
            measurement,
            when: if alone { None } else { Some(when_of(cell, &arc.side)) },
        });
    }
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

/// Transition factor of an arc edge: the factor of the inverter nearest in fins, times the
/// transition stack factor over the stack factor of the switching stack.
pub fn transition_factor(fit: &FlavourFit, arc: &Arc, kind: Kind, cell: &Cell) -> Result<f64> {
    let polarity = kind.polarity();
    let height = match polarity {
        Polarity::N => arc.stack_n,
        Polarity::P => arc.stack_p,
    };
    let device = fit.device(polarity);
    Ok(device.t_factor_for_fins(cell.fins_of(polarity))? * device.transition_stack_ratio(height)?)
}

/// What the arc fit needs beyond the measurements: the device fit, the bound and the supply.
pub struct FitContext<'a> {
    pub device: &'a FlavourFit,
    pub bound: &'a Bound,
    pub vdd: f64,
    /// Input edge of every arc bench
    pub input: &'a Waveform,
    /// The full set judges every arc at its larger unseen draw
    pub full_set: bool,
}

/// The points of one cell: training, unseen, selection (cells of the pool only) and review cases.
#[derive(Clone, Debug)]
pub struct PointSets {
    pub training: Vec<Point>,
    pub unseen: Vec<Point>,
    pub selection: Vec<Point>,
    pub review: Vec<Point>,
}

pub fn point_sets(instance: &Instance, index: &(Vec<f64>, Vec<f64>), table: &CellTable, full_set: bool) -> Result<PointSets> {
    let training = points::training(&index.0, &index.1);
    let u = &table.unseen;
    let mut unseen = points::unseen(&index.0, &index.1, u.seed, u.centres, u.random_points)?;
    let pooled = instance.cell.in_pool(instance.flavour);
    let mut selection = if pooled {
        points::selection(&index.0, &index.1, table.selection.seed, instance.cell.selection_count(&table.selection), &unseen)
    } else {
        Vec::new()
    };
    unseen.extend(u.slow_points(index)?);
    if full_set {
        unseen.extend(points::extra_unseen(&index.0, &index.1, u.seed, u.centres, u.random_points, u.random_points_full_set, &selection)?);
    }
    if pooled {
        selection.extend(table.selection.slow_points(index)?);
    }
    for point in unseen.iter().chain(&selection) {
        ensure!(
            !training.iter().any(|t| same(t.s_ps, point.s_ps) && same(t.c_ff, point.c_ff)),
            "{}: point {point:?} is a training point",
            instance.full_name()
        );
    }
    for point in &selection {
        ensure!(
            !unseen.iter().any(|u| same(u.s_ps, point.s_ps) && same(u.c_ff, point.c_ff)),
            "{}: selection point {point:?} is an unseen point",
            instance.full_name()
        );
    }
    let review = instance
        .cell
        .review_cases(instance.flavour)
        .iter()
        .map(|case| Point { s_ps: case.s_ps, c_ff: case.c_ff })
        .collect();
    Ok(PointSets { training, unseen, selection, review })
}

/// Which part of an arc a fitted table models.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Stage {
    /// A single-stage arc, from the input to the output.
    Whole,
    /// The first stage of a two-stage arc, from the input to the inner node, its kind naming the
    /// inner node's edge.
    First,
    /// The second stage, from the inner node to the output.
    Second,
}

impl Stage {
    /// Table name in forms.csv and pool_misses.csv.
    pub fn table_name(self, kind: Kind) -> String {
        match self {
            Stage::Whole => kind.name().to_string(),
            Stage::First => format!("stage1:{}", kind.name()),
            Stage::Second => format!("stage2:{}", kind.name()),
        }
    }
}

/// Every candidate of one table of one side state.
pub struct TableFit {
    pub state: usize,
    pub stage: Stage,
    pub kind: Kind,
    pub input_rising: bool,
    pub candidates: Vec<Candidate>,
}

/// Every table of every side state of one cell, fitted under every candidate.
pub struct CellFit {
    pub instance: Instance,
    pub measured: CellMeasurements,
    pub points: PointSets,
    pub states: Vec<StateRef>,
    pub tables: Vec<TableFit>,
}

impl CellFit {
    fn state(&self, index: usize) -> &ArcMeasurements {
        &self.measured.arcs[self.states[index].measurement]
    }
}

/// Value of one stage of a table at a measured point, with the input transition that the stage
/// sees: the point's own for a whole arc and a first stage, the measured inner edge for a second.
/// A first stage's kind names the inner node's edge, and it drives no output load.
pub fn stage_sample(m: &Measured, stage: Stage, kind: Kind) -> Result<Sample> {
    let inner = || m.inner.with_context(|| format!("no inner node measured at {} ps and {} fF", m.s_ps, m.c_ff));
    Ok(match stage {
        Stage::Whole => Sample { s_ps: m.s_ps, c_ff: m.c_ff, value_ps: kind.value(m) },
        Stage::First => {
            let edges = inner()?;
            let value_ps = match kind {
                Kind::CellRise => edges.delay_rise,
                Kind::CellFall => edges.delay_fall,
                Kind::RiseTransition => edges.rise_transition,
                Kind::FallTransition => edges.fall_transition,
            };
            Sample { s_ps: m.s_ps, c_ff: 0.0, value_ps }
        }
        Stage::Second => {
            // an inverting second stage: a rising output follows a falling inner node
            let edges = inner()?;
            let (inner_delay, inner_transition) =
                if kind.output_rises() { (edges.delay_fall, edges.fall_transition) } else { (edges.delay_rise, edges.rise_transition) };
            let value_ps = if kind.is_delay() { kind.value(m) - inner_delay } else { kind.value(m) };
            Sample { s_ps: inner_transition, c_ff: m.c_ff, value_ps }
        }
    })
}

fn stage_samples(state: &ArcMeasurements, stage: Stage, kind: Kind, chosen: &[Point]) -> Result<Vec<Sample>> {
    chosen.iter().map(|p| stage_sample(state.at(p.s_ps, p.c_ff)?, stage, kind)).collect()
}

/// The device parts of one stage: the cell and arc whose fins and stacks drive it, its V_M from
/// the law where the flavour publishes one and from its DC sweep, and its gain at V_M.
struct StageDevices {
    cell: Cell,
    arc: Arc,
    law_vm: Option<f64>,
    sweep_vm: f64,
    gain: f64,
}

/// Fit every candidate form and V_M source on every table of every side state of one cell.
pub fn fit_cell(instance: &Instance, measured: CellMeasurements, context: &FitContext, index: &(Vec<f64>, Vec<f64>), table: &CellTable) -> Result<CellFit> {
    let cell = &instance.cell;
    let name = instance.full_name();
    let points = point_sets(instance, index, table, context.full_set)?;
    let states = measured_states(cell, &measured.arcs).with_context(|| name.clone())?;
    let published = context.device.published;
    let mut tables = Vec::new();
    for (state_index, state) in states.iter().enumerate() {
        let data = &measured.arcs[state.measurement];
        let arc = &Arc { side: data.side.clone(), ..cell.arcs[state.arc_index].clone() };
        let law = |stage_arc: &Arc, stage_cell: &Cell| -> Result<Option<f64>> {
            Ok(if published { Some(series::law_vm(context.device, stage_arc, stage_cell)?) } else { None })
        };

        // stages of the arc with their device parts
        let mut stages: Vec<(Stage, StageDevices)> = Vec::new();
        match cell.first_stage(arc) {
            None => stages.push((
                Stage::Whole,
                StageDevices { cell: cell.clone(), arc: arc.clone(), law_vm: law(arc, cell)?, sweep_vm: data.transfer.figures.vm, gain: data.transfer.figures.gain },
            )),
            Some((first_cell, first_arc)) => {
                let second = data.second.with_context(|| format!("{name} {}: no second-stage transfer figures", arc.pin))?;
                stages.push((
                    Stage::First,
                    StageDevices { law_vm: law(&first_arc, &first_cell)?, cell: first_cell, arc: first_arc, sweep_vm: data.transfer.figures.vm, gain: data.transfer.figures.gain },
                ));
                stages.push((Stage::Second, StageDevices { cell: cell.clone(), arc: arc.clone(), law_vm: law(arc, cell)?, sweep_vm: second.vm, gain: second.gain }));
            }
        }

        for (stage, devices) in &stages {
            for kind in Kind::ALL {
                let r_kohm = resistance(context.device, &devices.arc, kind, &devices.cell)?;
                let t_factor = transition_factor(context.device, &devices.arc, kind, &devices.cell).with_context(|| name.clone())?;

                // every stage of a two-stage arc inverts, so its input edge is opposite to its output edge
                let input_rising = match stage {
                    Stage::Whole => input_rises(kind.output_rises(), arc.sense == Sense::NegativeUnate),
                    Stage::First | Stage::Second => !kind.output_rises(),
                };
                let train = stage_samples(data, *stage, kind, &points.training)?;
                let check = stage_samples(data, *stage, kind, &points.unseen)?;
                let select = stage_samples(data, *stage, kind, &points.selection)?;
                let what = format!("{name} {} {}{}", arc.pin, stage.table_name(kind), state.when.as_ref().map_or(String::new(), |w| format!(" when {w}")));

                // every form and V_M source of this table kind
                let forms = if kind.is_delay() { Form::all_delay() } else { Form::all_transition() };
                let sources: Vec<VmSource> = if kind.is_delay() { VmSource::ALL.to_vec() } else { vec![VmSource::None] };
                let mut candidates = Vec::new();
                for form in forms {
                    for &source in &sources {
                        let vm = match source {
                            VmSource::None => None,
                            VmSource::Law => match devices.law_vm {
                                Some(vm) => Some(vm),
                                None => continue,
                            },
                            VmSource::Sweep => Some(devices.sweep_vm),
                        };
                        let shift = match vm {
                            Some(vm) => threshold_shift(vm, context.vdd, input_rising, context.input)
                                .with_context(|| format!("{what}: switching-threshold term"))?,
                            None => 0.0,
                        };
                        let gain = if kind.is_delay() {
                            None
                        } else {
                            let slope = slow_input_slope(devices.sweep_vm, context.vdd, input_rising, devices.gain, context.input)
                                .with_context(|| format!("{what}: slow-input limit"))?;
                            Some(1.0 / slope)
                        };
                        let fixed = Fixed { r_kohm, t_factor, shift, gain };
                        candidates.push(match fit(form, fixed, &train) {
                            Ok(model) => Candidate {
                                form,
                                source,
                                worst_unseen_share: worst_share(&model, &check, context.bound)?,
                                worst_selection_share: if select.is_empty() { None } else { Some(worst_share(&model, &select, context.bound)?) },
                                model: Some(model),
                                failure: None,
                            },
                            Err(error) => Candidate {
                                form,
                                source,
                                model: None,
                                worst_unseen_share: f64::INFINITY,
                                worst_selection_share: if select.is_empty() { None } else { Some(f64::INFINITY) },
                                failure: Some(format!("{error:#}")),
                            },
                        });
                    }
                }
                tables.push(TableFit { state: state_index, stage: *stage, kind, input_rising, candidates });
            }
        }
    }
    Ok(CellFit { instance: instance.clone(), measured, points, states, tables })
}

/// One pooled table as the choice sees it: where it comes from and its share under each candidate.
struct Pooled<'a> {
    fit: &'a CellFit,
    table: &'a TableFit,
}

/// Choose a flavour's forms on the pooled selection points of its cells, and give the rows of
/// choices.csv and pool_misses.csv.
pub fn choose_pooled(fits: &[&CellFit], corner: &str) -> Result<(Choices, Vec<String>, Vec<String>)> {
    let mut made = Choices::default();
    let mut standing_rows = Vec::new();
    let mut miss_rows = Vec::new();
    let flavour = fits.first().context("an empty pool")?.instance.flavour;
    for delay in [true, false] {
        for input_rising in [true, false] {
            let pooled: Vec<Pooled> = fits
                .iter()
                .flat_map(|fit| fit.tables.iter().map(move |table| Pooled { fit, table }))
                .filter(|p| p.table.kind.is_delay() == delay && p.table.input_rising == input_rising)
                .filter(|p| p.table.candidates.iter().any(|c| c.worst_selection_share.is_some()))
                .collect();
            let label = format!(
                "{} {} with a {} input",
                flavour.name(),
                if delay { "delay" } else { "transition" },
                if input_rising { "rising" } else { "falling" }
            );
            if pooled.is_empty() {
                continue;
            }

            // every table holds the same candidates in the same order
            let keys: Vec<(Form, VmSource)> = pooled[0].table.candidates.iter().map(|c| (c.form, c.source)).collect();
            let mut shares = Vec::new();
            for p in &pooled {
                let own: Vec<(Form, VmSource)> = p.table.candidates.iter().map(|c| (c.form, c.source)).collect();
                ensure!(own == keys, "{label}: {} holds other candidates than the pool", p.fit.instance.full_name());
                shares.push(
                    p.table
                        .candidates
                        .iter()
                        .map(|c| c.worst_selection_share.context("a pooled table without selection points"))
                        .collect::<Result<Vec<f64>>>()?,
                );
            }
            let ranking = rank_pooled(&shares).with_context(|| label.clone())?;
            let chosen = ranking.chosen;
            made.choice.push(Choice {
                delay,
                input_rising,
                form: keys[chosen].0,
                source: keys[chosen].1,
                tables_pooled: pooled.len() - ranking.excluded.len(),
                tables_within: ranking.standings[chosen].within,
                worst_selection_share: ranking.standings[chosen].worst_within,
            });
            let edge = if input_rising { "rise" } else { "fall" };
            for (index, ((form, source), standing)) in keys.iter().zip(&ranking.standings).enumerate() {
                standing_rows.push(format!(
                    "{},{corner},{},{edge},{},{},{},{},{:.4},{}",
                    flavour.name(),
                    if delay { "delay" } else { "transition" },
                    form.label(),
                    source.name(),
                    pooled.len() - ranking.excluded.len(),
                    standing.within,
                    standing.worst_within,
                    if index == chosen { "chosen" } else { "" }
                ));
            }
            for &excluded in &ranking.excluded {
                let p = &pooled[excluded];
                let best = best_index(&shares[excluded]);
                let state = &p.fit.states[p.table.state];
                miss_rows.push(format!(
                    "{},{corner},{},{},{},{},{edge},{},{},{:.4}",
                    flavour.name(),
                    p.fit.instance.full_name(),
                    p.fit.instance.cell.arcs[state.arc_index].pin,
                    state.when.clone().unwrap_or_default(),
                    p.table.stage.table_name(p.table.kind),
                    keys[best].0.label(),
                    keys[best].1.name(),
                    shares[excluded][best]
                ));
                eprintln!(
                    "library: {} {} {}{} misses under every candidate (best {:.3}) and takes no part in the choice",
                    p.fit.instance.full_name(),
                    p.fit.instance.cell.arcs[state.arc_index].pin,
                    p.table.stage.table_name(p.table.kind),
                    state.when.as_ref().map_or(String::new(), |w| format!(" when {w}")),
                    shares[excluded][best]
                );
            }
        }
    }
    Ok((made, standing_rows, miss_rows))
}

// Index of the smallest share, the first of equal values
fn best_index(shares: &[f64]) -> usize {
    let mut best = 0;
    for (index, share) in shares.iter().enumerate() {
        if *share < shares[best] {
            best = index;
        }
    }
    best
}

/// A timing group of one pin: its `when` and the side states that it holds. A default group of a
/// pin with several states holds every state, and each of its tables is the largest value over them.
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub arc_index: usize,
    pub when: Option<String>,
    pub states: Vec<usize>,
}

impl Group {
    pub fn label(&self) -> String {
        self.when.clone().unwrap_or_else(|| "default".to_string())
    }

    /// A default group over several side states.
    pub fn is_worst(&self) -> bool {
        self.states.len() > 1
    }
}

/// The timing groups of a cell: one per side state with its `when` where a pin has several states,
/// followed by the pin's default group. A pin whose states differ in sense (XOR2xp5) gets no
/// default group, as in the kit's own libraries, because one group cannot hold both senses.
pub fn groups(fit: &CellFit) -> Result<Vec<Group>> {
    let cell = &fit.instance.cell;
    let mut groups = Vec::new();
    for pin in &cell.inputs {
        let states: Vec<usize> = (0..fit.states.len()).filter(|&s| &cell.arcs[fit.states[s].arc_index].pin == pin).collect();
        if states.is_empty() {
            ensure!(!cell.arcs.iter().any(|a| &a.pin == pin), "{}: no side state of pin {pin}", fit.instance.full_name());
            continue;
        }
        let arc_index = fit.states[states[0]].arc_index;
        if states.len() == 1 {
            groups.push(Group { arc_index, when: None, states });
            continue;
        }
        for &state in &states {
            let arc_index = fit.states[state].arc_index;
            groups.push(Group { arc_index, when: fit.states[state].when.clone(), states: vec![state] });
        }
        if states.iter().any(|&state| cell.arcs[fit.states[state].arc_index].sense != cell.arcs[arc_index].sense) {
            continue;
        }
        groups.push(Group { arc_index, when: None, states });
    }
    Ok(groups)
}

/// The largest value of one table over side states at one point: the slowest state's delay, or
/// the largest transition, whichever state it comes from.
pub fn worst_over(states: &[&ArcMeasurements], kind: Kind, s_ps: f64, c_ff: f64) -> Result<f64> {
    let values = states.iter().map(|state| Ok(kind.value(state.at(s_ps, c_ff)?))).collect::<Result<Vec<f64>>>()?;
    Ok(values[largest(kind.name(), &values)?])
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

/// What one cell adds to the files of `build/lib`, and its timing groups for both libraries.
struct Written {
    rows: Vec<String>,
    forms: Vec<String>,
    interpolation: Vec<String>,
    model_arcs: Vec<TimingArc>,
    direct_arcs: Vec<TimingArc>,
    fitted: Vec<(String, String, FittedTable)>,
}

/// Take the chosen candidate of every table, and judge and tabulate every timing group.
fn write_cell(fit: &CellFit, choices: &Choices, grid: &crate::cells::Grid, bound: &Bound, corner: &str) -> Result<Written> {
    let instance = &fit.instance;
    let cell = instance.full_name();
    let flavour = instance.flavour.name();
    let mut written = Written { rows: Vec::new(), forms: Vec::new(), interpolation: Vec::new(), model_arcs: Vec::new(), direct_arcs: Vec::new(), fitted: Vec::new() };

    // chosen model of every state and stage table
    let mut models: BTreeMap<(usize, Stage, &str), (ArcModel, VmSource)> = BTreeMap::new();
    for table in &fit.tables {
        let state = &fit.states[table.state];
        let pin = &instance.cell.arcs[state.arc_index].pin;
        let table_name = table.stage.table_name(table.kind);
        let what = format!("{cell} {pin} {table_name}{}", state.when.as_ref().map_or(String::new(), |w| format!(" when {w}")));
        let choice = choices.find(table.kind.is_delay(), table.input_rising).with_context(|| what.clone())?;
        let chosen = table
            .candidates
            .iter()
            .position(|c| c.form == choice.form && c.source == choice.source)
            .with_context(|| format!("{what}: the chosen {} with V_M from {} is no candidate here", choice.form.label(), choice.source.name()))?;
        for (index, candidate) in table.candidates.iter().enumerate() {
            written.forms.push(format!(
                "{cell},{flavour},{corner},{pin},{},{},{},{},{},{:.4},{},{}",
                state.when.clone().unwrap_or_default(),
                table_name,
                candidate.form.label(),
                candidate.source.name(),
                candidate.worst_selection_share.map_or(String::new(), |s| format!("{s:.4}")),
                candidate.worst_unseen_share,
                if index == chosen { "written" } else { "" },
                candidate.failure.clone().unwrap_or_default().replace(',', ";")
            ));
        }
        let candidate = &table.candidates[chosen];
        let model = match (&candidate.model, &candidate.failure) {
            (Some(model), _) => *model,
            (None, Some(failure)) => bail!("{what}: the chosen form {} with V_M from {} did not fit: {failure}", candidate.form.label(), candidate.source.name()),
            (None, None) => bail!("{what}: the chosen form {} has neither a model nor a reason", candidate.form.label()),
        };
        models.insert((table.state, table.stage, table.kind.name()), (model, candidate.source));
    }

    // one stage, or the first stage's inner edge into the second stage
    let model_of = |state: usize, kind: Kind| -> Result<(TableModel, VmSource)> {
        if let Some((model, source)) = models.get(&(state, Stage::Whole, kind.name())) {
            return Ok((TableModel::Single(*model), *source));
        }
        let (inner_delay, inner_transition) =
            if kind.output_rises() { (Kind::CellFall, Kind::FallTransition) } else { (Kind::CellRise, Kind::RiseTransition) };
        let part = |stage: Stage, part_kind: Kind| {
            models.get(&(state, stage, part_kind.name())).copied().with_context(|| format!("{cell}: no {} model", stage.table_name(part_kind)))
        };
        let (second, source) = part(Stage::Second, kind)?;
        let staged = StagedModel::new(part(Stage::First, inner_delay)?.0, part(Stage::First, inner_transition)?.0, second)?;
        Ok((TableModel::Staged(staged), source))
    };

    // every group, judged and tabulated
    for group in groups(fit)? {
        let arc = &instance.cell.arcs[group.arc_index];
        let held: Vec<&ArcMeasurements> = group.states.iter().map(|&state| fit.state(state)).collect();
        let mut model_tables = BTreeMap::new();
        let mut direct_tables = BTreeMap::new();
        for kind in Kind::ALL {
            // one state's model, or the largest over the states of a default group
            let mut parts = Vec::new();
            for &state in &group.states {
                parts.push(model_of(state, kind)?);
            }
            let source = parts[0].1;
            let model = if group.is_worst() { TableModel::Worst(parts.into_iter().map(|(model, _)| model).collect()) } else { parts.remove(0).0 };
            let reference = |s_ps: f64, c_ff: f64| worst_over(&held, kind, s_ps, c_ff);
            let table_written = table_from(&grid.transitions, &grid.loads, |s, c| Ok(model.eval(s, c)))?;

            // model formula and written table at each set of points
            let mut sets: Vec<(&str, &[Point], bool)> = vec![("unseen", &fit.points.unseen, false), ("table", &fit.points.unseen, true)];
            if !group.is_worst() {
                sets.insert(0, ("training", &fit.points.training, false));
                sets.push(("selection", &fit.points.selection, false));
            }
            sets.push(("review", &fit.points.review, false));
            sets.push(("review_table", &fit.points.review, true));
            let (mut worst_unseen, mut worst_training) = (0.0f64, 0.0f64);
            for (set, chosen_points, from_table) in sets {
                for point in chosen_points {
                    let value = if from_table { table_written.lookup(point.s_ps, point.c_ff) } else { model.eval(point.s_ps, point.c_ff) };
                    let simulated = reference(point.s_ps, point.c_ff)?;
                    let point_share = share(value, simulated, bound)
                        .with_context(|| format!("{cell} {} {} {} at {} ps and {} fF", arc.pin, group.label(), kind.name(), point.s_ps, point.c_ff))?;
                    match set {
                        "unseen" => worst_unseen = worst_unseen.max(point_share),
                        "training" => worst_training = worst_training.max(point_share),
                        _ => {}
                    }
                    written.rows.push(format!(
                        "{cell},{flavour},{corner},{},{},{},{set},{},{},{value:.4},{simulated:.4},{point_share:.4}",
                        arc.pin,
                        group.label(),
                        kind.name(),
                        point.s_ps,
                        point.c_ff
                    ));
                }
            }

            // grid rule between grid points
            let rule = grid::grid_rule(|s, c| model.eval(s, c), &table_written, bound)
                .with_context(|| format!("{cell} {} {} {}: grid rule", arc.pin, group.label(), kind.name()))?;
            written.interpolation.push(format!(
                "{cell},{flavour},{corner},{},{},{},{:.4},{:.3},{:.4},{:.4},{:.4}",
                arc.pin,
                group.label(),
                kind.name(),
                rule.share,
                rule.s_ps,
                rule.c_ff,
                rule.model_ps,
                rule.table_ps
            ));
            written.fitted.push((
                arc.pin.clone(),
                group.label(),
                FittedTable { kind, source, model, worst_unseen_share: worst_unseen, worst_training_share: worst_training },
            ));
            model_tables.insert(kind.name(), table_written);
            if instance.direct {
                direct_tables.insert(kind.name(), table_from(&grid.transitions, &grid.loads, |s, c| worst_over(&held, kind, s, c))?);
            }
        }

        let take = |tables: &mut BTreeMap<&str, Table>, name: &str| tables.remove(name).with_context(|| format!("{cell}: no {name} table"));
        let mut kinds = vec![(&mut model_tables, &mut written.model_arcs)];
        if instance.direct {
            kinds.push((&mut direct_tables, &mut written.direct_arcs));
        }
        for (tables, out) in kinds {
            out.push(TimingArc {
                related_pin: arc.pin.clone(),
                sense: timing_sense(arc.sense),
                when: group.when.clone(),
                cell_rise: take(tables, "cell_rise")?,
                cell_fall: take(tables, "cell_fall")?,
                rise_transition: take(tables, "rise_transition")?,
                fall_transition: take(tables, "fall_transition")?,
            });
        }
    }
    Ok(written)
}

/// The choice of each flavour: made on the pool where the whole set is built, else the stored one.
pub fn flavour_choices(build: &Path, corner: &str, flavour: Flavour, pool: Option<&[&CellFit]>) -> Result<(Choices, Vec<String>, Vec<String>)> {
    match pool {
        Some(fits) => choose_pooled(fits, corner),
        None => Ok((read_choices(build, corner, flavour)?, Vec::new(), Vec::new())),
    }
}

/// Remove the written Liberty files of both libraries of one corner whose cell is not in `kept`,
/// and return their paths. Only a build of a whole cell set removes anything, so that the folders
/// hold exactly the set that was built last. A build of named cells (a fault's rebuild) replaces
/// its own cells among the others and keeps every other file.
pub fn remove_other_cells(build: &Path, corner: &str, kept: &BTreeSet<String>, whole_set: bool) -> Result<Vec<PathBuf>> {
    let mut removed = Vec::new();
    if !whole_set {
        return Ok(removed);
    }
    for library in ["model", "direct"] {
        let folder = liberty_folder(build, library, corner);
        if !folder.is_dir() {
            continue;
        }
        let mut paths = Vec::new();
        for entry in std::fs::read_dir(&folder).with_context(|| format!("listing {}", folder.display()))? {
            paths.push(entry?.path());
        }
        paths.sort();
        for path in paths {
            let Some(cell) = path.file_name().and_then(|name| name.to_str()).and_then(|name| name.strip_suffix(".lib")) else {
                continue;
            };
            if !kept.contains(cell) {
                std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
                removed.push(path);
            }
        }
    }
    Ok(removed)
}

/// Fit, write both libraries and the files of `build/lib` for the selected cells. A build of a
/// whole cell set chooses each flavour's forms on the flavour's pool of the full set and stores the
/// choice; a build of named cells (a fault's rebuild) takes the stored choice.
pub fn run(
    root: &Path,
    build: &Path,
    table: &CellTable,
    kit: &Kit,
    instances: &[Instance],
    conditions: &Conditions,
    whole_set: bool,
    full_set: bool,
) -> Result<()> {
    let bound = bound(root)?;
    let corner = &conditions.corner;
    let input = &Waveform::committed(root)?;
    crate::kit::waveform::write_signoff(root)?;

    // cells to fit: the selection, and the pool of each of its flavours for a whole set
    let flavours: Vec<Flavour> = Flavour::ALL.iter().copied().filter(|f| instances.iter().any(|i| i.flavour == *f)).collect();
    let mut to_fit: Vec<Instance> = instances.to_vec();

    // A set that holds a flavour's whole pool chooses afresh, and a sample takes the committed choice
    let fresh: Vec<Flavour> = flavours
        .iter()
        .copied()
        .filter(|&flavour| {
            whole_set && table.cells.iter().filter(|c| c.in_pool(flavour)).all(|c| instances.iter().any(|i| i.model && i.flavour == flavour && i.cell.name == c.name))
        })
        .collect();
    if whole_set {
        for flavour in fresh.iter().copied() {
            for cell in table.cells.iter().filter(|c| c.in_pool(flavour)) {
                if !to_fit.iter().any(|i| i.cell.name == cell.name && i.flavour == flavour) {
                    to_fit.push(Instance { cell: cell.clone(), flavour, model: false, direct: false });
                }
            }
        }
    }
    let indices = kit_indices(kit, corner, &to_fit)?;
    let mut devices = BTreeMap::new();
    for &flavour in &flavours {
        devices.insert(flavour, read_fit(build, &corner.name, flavour)?);
    }

    // fit every candidate of every table
    eprintln!("library: fitting {} cells", to_fit.len());
    let fits: Vec<CellFit> = to_fit
        .par_iter()
        .map(|instance| {
            let name = instance.full_name();
            let measured = read_measurements(build, &corner.name, &name).with_context(|| {
                if instance.model || instance.direct {
                    String::new()
                } else {
                    format!("{name} is in the pool on which {} chooses its forms", instance.flavour.name())
                }
            })?;
            let context = FitContext {
                device: &devices[&instance.flavour],
                bound: &bound,
                vdd: conditions.vdd,
                input,
                full_set,
            };
            fit_cell(instance, measured, &context, &indices[&name], table).with_context(|| name.clone())
        })
        .collect::<Result<Vec<_>>>()?;

    // choose or reuse each flavour's forms
    let mut choices: BTreeMap<Flavour, Choices> = BTreeMap::new();
    let mut choice_rows = vec![CHOICES_HEADER.to_string()];
    let mut miss_rows = vec![POOL_MISSES_HEADER.to_string()];
    for &flavour in &flavours {
        let pool: Vec<&CellFit> = fits.iter().filter(|f| f.instance.flavour == flavour && f.instance.cell.in_pool(flavour)).collect();
        if whole_set && !fresh.contains(&flavour) {
            let committed = read_committed(root, &corner.name, flavour)?;
            eprintln!("library: {} takes the committed choice, because this set holds a sample of its pool", flavour.name());
            write_choices(build, &corner.name, flavour, &committed)?;
            choices.insert(flavour, committed);
            continue;
        }
        let (made, standings, misses) = flavour_choices(build, &corner.name, flavour, whole_set.then_some(pool.as_slice()))?;
        if whole_set {
            let path = choices_path(build, &corner.name, flavour);
            let changed = match read_choices(build, &corner.name, flavour) {
                Ok(stored) => !stored.same_forms(&made),
                Err(_) => true,
            };
            if changed {
                // a changed choice moves every cell of the flavour, so all of them must be checked again
                let unchecked: Vec<String> =
                    pool.iter().filter(|f| !instances.iter().any(|i| i.model && i.full_name() == f.instance.full_name())).map(|f| f.instance.full_name()).collect();
                ensure!(
                    unchecked.is_empty(),
                    "the forms chosen for {} differ from {}, and this set does not check {}; build the full set",
                    flavour.name(),
                    path.display(),
                    unchecked.join(", ")
                );
                eprintln!("library: {} chose its forms afresh on {} pooled cells", flavour.name(), pool.len());
            }
            write_choices(build, &corner.name, flavour, &made)?;
        }
        choice_rows.extend(standings);
        miss_rows.extend(misses);
        choices.insert(flavour, made);
    }

    // write each selected cell
    let mut rows = vec![ERRORS_HEADER.to_string()];
    let mut forms = vec![FORMS_HEADER.to_string()];
    let mut charges = vec![CHARGES_HEADER.to_string()];
    let mut interpolation = vec![INTERPOLATION_HEADER.to_string()];
    let mut fitted = BTreeMap::new();
    for instance in instances {
        let cell = instance.full_name();
        eprintln!("library: {cell}");
        let fit = fits.iter().find(|f| f.instance.full_name() == cell).context("a selected cell was not fitted")?;
        let index = &indices[&cell];
        let grid = table.grid(&instance.cell.grid)?;
        let out = write_cell(fit, &choices[&instance.flavour], grid, &bound, &corner.name)?;
        rows.extend(out.rows);
        forms.extend(out.forms);
        interpolation.extend(out.interpolation);
        fitted.insert(cell.clone(), out.fitted);

        // pins, area
        let mut inputs = Vec::new();
        for pin in &instance.cell.inputs {
            let states: Vec<&ArcMeasurements> = (0..fit.states.len())
                .filter(|&s| &instance.cell.arcs[fit.states[s].arc_index].pin == pin)
                .map(|s| fit.state(s))
                .collect();
            ensure!(!states.is_empty(), "{cell}: no arc from {pin}");
            let largest = states.iter().map(|state| state.pin_charge.window_rise_fc + state.pin_charge.window_fall_fc).collect::<Vec<f64>>();
            let (input, pin_rows) = input_pin(pin, states[slowest(&largest)?], index, conditions.vdd)?;
            inputs.push(input);
            charges.extend(pin_rows.iter().map(|row| format!("{cell},{},{},{row}", instance.flavour.name(), corner.name)));
        }
        let (width, height) = lef::cell_size(&kit.lef(instance.flavour), &cell)?;
        let max_capacitance = *grid.loads.last().context("empty load grid")?;

        let left_out = instance.cell.left_out(instance.flavour).is_some();
        for (kind, arcs, written) in [("model", out.model_arcs, instance.model && !left_out), ("direct", out.direct_arcs, instance.direct)] {
            let folder = liberty_folder(build, kind, &corner.name);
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
            let text = writer::write_library(&conditions.header, &library_name, &comment, &liberty_cell, input)?;
            std::fs::write(&path, text)?;
        }
    }

    // drop files of cells outside a whole set
    let kept: BTreeSet<String> = instances.iter().map(|i| i.full_name()).collect();
    for path in remove_other_cells(build, &corner.name, &kept, whole_set)? {
        eprintln!("library: removed {}, whose cell is outside the set", path.display());
    }

    let lib_root = lib_folder(build);
    std::fs::create_dir_all(&lib_root)?;
    write_lines(&errors_path(build), &rows)?;
    write_lines(&forms_path(build), &forms)?;
    write_lines(&interpolation_path(build), &interpolation)?;
    write_lines(&charges_path(build), &charges)?;
    if whole_set {
        write_lines(&standings_path(build), &choice_rows)?;
        write_lines(&pool_misses_path(build), &miss_rows)?;
    }
    std::fs::write(models_path(build), serde_json::to_string_pretty(&fitted)?)?;
    eprintln!("library: wrote {} and errors.csv", lib_root.display());

    // record the run that wrote the files, for the path report
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let run = crate::flow::report::run_name(root, &format!("prinvo {}", arguments.join(" ")));
    std::fs::write(library_run_path(build), format!("{run}\n"))?;

    // hold each fresh choice to the committed one
    for &flavour in &fresh {
        let path = committed_path(root, &corner.name, flavour);
        check_committed(&choices[&flavour], read_committed(root, &corner.name, flavour), flavour, &path)?;
    }
    Ok(())
}

/// The run that wrote the libraries last, as `prinvo library` records it.
pub fn library_run_path(build: &Path) -> std::path::PathBuf {
    lib_folder(build).join("run.txt")
}

/// Input capacitance of a pin from its fine-step charge bench, in fF: the charge between the
/// input's 10 % and 90 % crossings over 0.8 VDD for each edge, and their mean. The rows of
/// charges.csv pair each edge's window charge with the sweep's own at the same point, for `prinvo
/// check`, and give the charge up to the 50 % crossing and over the whole swing as capacitances.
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
    let capacitances = PinCapacitances::of(fine, vdd)?;
    let rows = [
        ("rise", fine.window_rise_fc, sweep.window_rise_fc, capacitances.rise),
        ("fall", fine.window_fall_fc, sweep.window_fall_fc, capacitances.fall),
    ]
    .iter()
    .map(|(edge, bench, swept, [window, half, swing])| format!("{pin},{edge},{bench:.6},{swept:.6},{window:.6},{half:.6},{swing:.6}"))
    .collect();
    let (rise, fall) = (capacitances.rise[0], capacitances.fall[0]);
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

/// The three capacitances of each input edge in fF: the slew window, the charge up to 50 % and
/// the whole swing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCapacitances {
    pub rise: [f64; 3],
    pub fall: [f64; 3],
}

impl PinCapacitances {
    pub fn of(measured: &Measured, vdd: f64) -> Result<PinCapacitances> {
        let edge = |window: f64, half: f64, swing: f64| [window / (0.8 * vdd), half / (0.5 * vdd), swing / vdd];
        let capacitances = PinCapacitances {
            rise: edge(measured.window_rise_fc, measured.half_rise_fc, measured.charge_rise_fc),
            fall: edge(measured.window_fall_fc, measured.half_fall_fc, measured.charge_fall_fc),
        };
        for value in capacitances.rise.iter().chain(&capacitances.fall) {
            ensure!(value.is_finite() && *value > 0.0, "an input charge of {value} fF is not positive");
        }
        Ok(capacitances)
    }
}

fn timing_sense(sense: Sense) -> writer::Sense {
    match sense {
        Sense::PositiveUnate => writer::Sense::PositiveUnate,
        Sense::NegativeUnate => writer::Sense::NegativeUnate,
    }
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::arc::model::DelayForm;
    use crate::artefacts::measurements::Measured;

    #[test]
    fn pooled_ranking_in_both_orders() {
        eprintln!("library: more tables within the bound wins, in either order of the candidates");
        let shares = vec![vec![0.5, 0.9], vec![1.2, 0.95], vec![0.4, 0.3]];
        assert_eq!(rank_pooled(&shares).unwrap().chosen, 1);
        let swapped: Vec<Vec<f64>> = shares.iter().map(|row| vec![row[1], row[0]]).collect();
        assert_eq!(rank_pooled(&swapped).unwrap().chosen, 0);

        eprintln!("library: on equal counts the smaller worst share among the passing tables wins, in either order");
        let shares = vec![vec![0.8, 0.6], vec![0.7, 0.65]];
        let ranking = rank_pooled(&shares).unwrap();
        assert_eq!(ranking.chosen, 1);
        assert_eq!(ranking.standings[0], Standing { within: 2, worst_within: 0.8 });
        let swapped: Vec<Vec<f64>> = shares.iter().map(|row| vec![row[1], row[0]]).collect();
        assert_eq!(rank_pooled(&swapped).unwrap().chosen, 0);

        eprintln!("library: equal standings keep the earlier candidate");
        assert_eq!(rank_pooled(&[vec![0.7, 0.7]]).unwrap().chosen, 0);
    }

    #[test]
    fn a_table_that_misses_everywhere_takes_no_part() {
        eprintln!("library: a table over the bound under every candidate is excluded and cannot move the choice");
        // The last table misses everywhere; counted, its 1.583 against 1.565 would not change the
        // counts, and a worst share over all tables would have chosen the second candidate.
        let shares = vec![vec![0.67, 1.50], vec![0.90, 0.95], vec![1.583, 1.565]];
        let ranking = rank_pooled(&shares).unwrap();
        assert_eq!(ranking.excluded, vec![2]);
        assert_eq!(ranking.chosen, 0);
        assert_eq!(ranking.standings[0], Standing { within: 2, worst_within: 0.90 });
        assert_eq!(ranking.standings[1], Standing { within: 1, worst_within: 0.95 });

        eprintln!("library: a failed fit counts as a miss, a NaN share or an empty pool fails");
        assert_eq!(rank_pooled(&[vec![f64::INFINITY, 0.9]]).unwrap().chosen, 1);
        assert!(rank_pooled(&[vec![f64::NAN, 0.9]]).is_err());
        assert!(rank_pooled(&[]).is_err());
        assert!(rank_pooled(&[vec![0.5, 0.6], vec![0.5]]).is_err());

        eprintln!("library: where every table misses everywhere, the smaller worst share over all tables chooses, in either order");
        let ranking = rank_pooled(&[vec![1.5, 1.6], vec![2.5, 1.9]]).unwrap();
        assert_eq!((ranking.chosen, ranking.excluded.clone()), (1, vec![0, 1]));
        assert_eq!(ranking.standings[0], Standing { within: 0, worst_within: 2.5 });
        assert_eq!(rank_pooled(&[vec![1.6, 1.5], vec![1.9, 2.5]]).unwrap().chosen, 0);
        assert_eq!(rank_pooled(&[vec![1.5, 1.5]]).unwrap().chosen, 0);
    }

    #[test]
    fn default_table_follows_the_larger_state_in_both_orders() {
        eprintln!("library: a default table over two states whose delays cross inside the grid follows the larger, in either order");
        let state = |table, cp_ff, k1, k2| ArcModel { table, r_kohm: 2.0, t_factor: 2.1, shift: 0.0, gain: None, cp_ff, k1, k2 };
        let early = state(Form::Delay(DelayForm::Saturating), 1.5, 0.2, 0.5);
        let late = state(Form::Delay(DelayForm::Saturating), 0.5, 0.6, 0.5);
        let wide = state(Form::Transition(crate::arc::model::TransitionForm::Saturating), 0.5, 0.9, 0.4);
        let narrow = state(Form::Transition(crate::arc::model::TransitionForm::Saturating), 1.2, 0.3, 0.4);
        for (first, second) in [(early, late), (late, early), (wide, narrow), (narrow, wide)] {
            let worst = TableModel::Worst(vec![TableModel::Single(first), TableModel::Single(second)]);
            let (mut first_larger, mut second_larger) = (false, false);
            for s_ps in [5.0, 20.0, 80.0, 320.0] {
                for c_ff in [0.72, 5.76, 46.08] {
                    let (a, b) = (first.eval(s_ps, c_ff), second.eval(s_ps, c_ff));
                    assert_eq!(worst.eval(s_ps, c_ff), a.max(b));
                    first_larger |= a > b;
                    second_larger |= b > a;
                }
            }
            assert!(first_larger && second_larger, "the two states do not cross inside the grid");
        }

        eprintln!("library: a default table without states, or with a state that gives NaN, gives NaN");
        assert!(TableModel::Worst(Vec::new()).eval(20.0, 1.0).is_nan());
        let broken = ArcModel { gain: None, ..state(Form::Transition(crate::arc::model::TransitionForm::GainLimited), 1.0, 0.3, 0.3) };
        assert!(TableModel::Worst(vec![TableModel::Single(early), TableModel::Single(broken)]).eval(20.0, 1.0).is_nan());
    }

    #[test]
    fn named_cells_reuse_the_stored_choice() {
        eprintln!("library: a build of named cells takes the stored choice, and fails where none is stored");
        let build = tempfile::tempdir().unwrap();
        assert!(flavour_choices(build.path(), "tt", Flavour::R, None).is_err());
        let stored = Choices {
            choice: vec![Choice {
                delay: true,
                input_rising: false,
                form: Form::Delay(DelayForm::Logarithmic),
                source: VmSource::Law,
                tables_pooled: 30,
                tables_within: 29,
                worst_selection_share: 0.91,
            }],
        };
        let path = choices_path(build.path(), "tt", Flavour::R);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, toml::to_string(&stored).unwrap()).unwrap();
        let (reused, standings, misses) = flavour_choices(build.path(), "tt", Flavour::R, None).unwrap();
        assert!(reused.same_forms(&stored));
        assert_eq!(reused.choice, stored.choice);
        assert!(standings.is_empty() && misses.is_empty());
        assert!(flavour_choices(build.path(), "tt", Flavour::L, None).is_err());
    }

    #[test]
    fn set_build_removes_other_cells() {
        let build = tempfile::tempdir().unwrap();
        let write = |relative: &str| {
            let path = build.path().join(relative);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, "library (x) { }\n").unwrap();
        };
        let files = [
            "lib/model/tt/A_R.lib",
            "lib/model/tt/B_R.lib",
            "lib/direct/tt/A_R.lib",
            "lib/direct/tt/C_R.lib",
            "lib/model/tt/notes.txt",
            "lib/model/ff/B_R.lib",
        ];
        for file in files {
            write(file);
        }
        let kept: BTreeSet<String> = ["A_R".to_string()].into();
        let present = |file: &str| build.path().join(file).is_file();

        eprintln!("library: a build of named cells keeps the files of every other cell");
        assert!(remove_other_cells(build.path(), "tt", &kept, false).unwrap().is_empty());
        assert!(files.iter().all(|file| present(file)));

        eprintln!("library: a set build removes the other cells' files of its corner from both libraries");
        let removed = remove_other_cells(build.path(), "tt", &kept, true).unwrap();
        let names: Vec<String> = removed.iter().map(|path| path.strip_prefix(build.path()).unwrap().display().to_string()).collect();
        eprintln!("library: removed {names:?}");
        assert_eq!(names, ["lib/model/tt/B_R.lib", "lib/direct/tt/C_R.lib"]);
        assert!(present("lib/model/tt/A_R.lib") && present("lib/direct/tt/A_R.lib"));
        assert!(present("lib/model/tt/notes.txt") && present("lib/model/ff/B_R.lib"), "other files and corners stay");

        eprintln!("library: a set build without written folders removes nothing");
        let empty = tempfile::tempdir().unwrap();
        assert!(remove_other_cells(empty.path(), "tt", &kept, true).unwrap().is_empty());
    }

    #[test]
    fn missing_when_state_fails() {
        eprintln!("library: every state that the function enables needs its measurement");
        let table = CellTable::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let cell = table.cells.iter().find(|c| c.name == "MAJIxp5").unwrap().clone();
        let (template, _) = pin_measurements(0.5, 0.5);
        let mut measured: Vec<ArcMeasurements> = cell
            .arc_states()
            .unwrap()
            .into_iter()
            .map(|(_, arc)| ArcMeasurements { pin: arc.pin.clone(), side: arc.side.clone(), ..template.clone() })
            .collect();
        let states = measured_states(&cell, &measured).unwrap();
        assert_eq!(states.len(), 6);
        assert_eq!(states[0].when.as_deref(), Some("!B * C"));
        assert_eq!(states[1].when.as_deref(), Some("B * !C"));

        eprintln!("library: a state measured under another side level, or one state fewer, fails");
        measured[1].side.insert("C".into(), true);
        let error = measured_states(&cell, &measured).unwrap_err();
        assert!(format!("{error:#}").contains("when B * !C"), "{error:#}");
        measured.pop();
        assert!(measured_states(&cell, &measured).is_err());

        eprintln!("library: a pin with one enabling state has one group and no when");
        let nand = table.cells.iter().find(|c| c.name == "NAND2xp33").unwrap().clone();
        let measured: Vec<ArcMeasurements> = nand
            .arc_states()
            .unwrap()
            .into_iter()
            .map(|(_, arc)| ArcMeasurements { pin: arc.pin.clone(), side: arc.side.clone(), ..template.clone() })
            .collect();
        assert!(measured_states(&nand, &measured).unwrap().iter().all(|s| s.when.is_none()));

        eprintln!("library: each XOR2xp5 pin has two states, each with its when, from two arc entries");
        let xor = table.cells.iter().find(|c| c.name == "XOR2xp5").unwrap().clone();
        let measured: Vec<ArcMeasurements> = xor
            .arc_states()
            .unwrap()
            .into_iter()
            .map(|(_, arc)| ArcMeasurements { pin: arc.pin.clone(), side: arc.side.clone(), ..template.clone() })
            .collect();
        let whens: Vec<Option<String>> = measured_states(&xor, &measured).unwrap().into_iter().map(|s| s.when).collect();
        assert_eq!(whens, ["!B", "B", "!A", "A"].map(|w| Some(w.to_string())).to_vec());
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
            charge_rise_fc: rise * 1.25,
            charge_fall_fc: 0.50,
            window_rise_fc: rise,
            window_fall_fc: 0.40,
            half_rise_fc: rise * 0.5,
            half_fall_fc: 0.20,
            inner: None,
        };
        let figures = crate::device::vtc::StaticFigures { vm: 0.34, vil: 0.3, vih: 0.38, vol: 0.0, voh: 0.7, nm_l: 0.3, nm_h: 0.32, gain: 30.0 };
        let arc = ArcMeasurements {
            pin: "A".into(),
            side: BTreeMap::new(),
            points: vec![measured(sweep_rise)],
            transfer: crate::device::vtc::TransferFigures { figures, step: 5e-4, shift_vil: 0.0, shift_vih: 0.0 },
            probe: None,
            second: None,
            pin_charge: measured(bench_rise),
        };
        (arc, index)
    }

    #[test]
    fn pin_takes_the_charge_bench() {
        eprintln!("library: the pin takes the charge bench's window charge, 0.5 fC over 0.8 of 0.7 V, and lists the sweep's beside it");
        let (arc, index) = pin_measurements(0.5, 0.5 * 1.005);
        let (pin, rows) = input_pin("A", &arc, &index, 0.7).unwrap();
        assert!((pin.rise_capacitance - 0.5 / 0.56).abs() < 1e-12);
        assert!((pin.fall_capacitance - 0.4 / 0.56).abs() < 1e-12);
        assert!((pin.capacitance - 0.45 / 0.56).abs() < 1e-12);
        assert_eq!(rows[0], "A,rise,0.500000,0.502500,0.892857,0.714286,0.892857");

        eprintln!("library: a charge bench at another point or without the sweep's point fails");
        let (mut arc, index) = pin_measurements(0.5, 0.5);
        arc.pin_charge.c_ff *= 2.0;
        assert!(input_pin("A", &arc, &index, 0.7).is_err());
        let (mut arc, index) = pin_measurements(0.5, 0.5);
        arc.points.clear();
        assert!(input_pin("A", &arc, &index, 0.7).is_err());
    }

    #[test]
    fn ci_and_full_set_unseen_counts() {
        eprintln!("library: a CI build judges 32 unseen points an arc, the full set 104, none of them a training or selection point");
        let table = CellTable::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let index = (vec![5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0], vec![0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]);
        let instance = table.select("NAND2xp33_ASAP7_75t_R").unwrap().remove(0);
        let ci = point_sets(&instance, &index, &table, false).unwrap();
        let full = point_sets(&instance, &index, &table, true).unwrap();
        assert_eq!(ci.unseen.len(), 32);
        assert_eq!(full.unseen.len(), 104);
        assert_eq!(&full.unseen[..32], &ci.unseen[..]);
        assert_eq!(ci.unseen[24..].iter().filter(|p| p.s_ps > 269.0 && p.c_ff < 11.52).count(), 8);
        assert_eq!(full.selection, ci.selection);
        assert_eq!(ci.selection.iter().filter(|p| p.s_ps > 269.0 && p.c_ff < 11.52).count(), 8);
        for point in &full.unseen {
            assert!(!full.training.iter().chain(&full.selection).any(|p| same(p.s_ps, point.s_ps) && same(p.c_ff, point.c_ff)));
        }
    }

    #[test]
    fn worst_over_states_in_both_orders() {
        eprintln!("library: the default delay is judged against the slower state, its transition against the larger transition, in either order");
        let (mut slow, index) = pin_measurements(0.5, 0.5);
        let (mut fast, _) = pin_measurements(0.5, 0.5);
        let point = charge_point(&index);
        (slow.points[0].cell_fall, slow.points[0].fall_transition) = (12.0, 56.0);
        (fast.points[0].cell_fall, fast.points[0].fall_transition) = (9.0, 60.0);
        for states in [vec![&slow, &fast], vec![&fast, &slow]] {
            assert_eq!(worst_over(&states, Kind::CellFall, point.s_ps, point.c_ff).unwrap(), 12.0);
            assert_eq!(worst_over(&states, Kind::FallTransition, point.s_ps, point.c_ff).unwrap(), 60.0);

            // 56.9 ps lies within the bound of the slower state's 56 ps, but 3.1 ps off the largest 60 ps
            let reference = worst_over(&states, Kind::FallTransition, point.s_ps, point.c_ff).unwrap();
            let bound = Bound { pct: 5.0, floor_ps: 2.0 };
            let judged = share(56.9, reference, &bound).unwrap();
            eprintln!("library: default fall_transition 56.9 ps against {reference} ps, {judged:.3} of the bound");
            assert!(judged > 1.0 && judged < 1.04);
            assert!(share(56.9, 56.0, &bound).unwrap() < 1.0);
        }

        eprintln!("library: a state without the point, or with a NaN value, fails");
        let (mut missing, _) = pin_measurements(0.5, 0.5);
        missing.points.clear();
        assert!(worst_over(&[&slow, &missing], Kind::CellFall, point.s_ps, point.c_ff).is_err());
        let (mut broken, _) = pin_measurements(0.5, 0.5);
        broken.points[0].fall_transition = f64::NAN;
        assert!(worst_over(&[&slow, &broken], Kind::FallTransition, point.s_ps, point.c_ff).is_err());
    }

    #[test]
    fn network_share_of_a_parallel_state() {
        eprintln!("library: AOI22xp5 rising from B2 with both A devices on presents 1.5 of its stack of 2");
        let table = CellTable::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let cell = table.cells.iter().find(|c| c.name == "AOI22xp5").unwrap().clone();
        let states = cell.arc_states().unwrap();
        let shares: Vec<(String, f64)> = states
            .iter()
            .filter(|(_, arc)| arc.pin == "B2")
            .map(|(_, arc)| (when_of(&cell, &arc.side), network_share(&cell, arc, Polarity::P, arc.stack_p).unwrap()))
            .collect();
        assert_eq!(shares, vec![("!A1 * !A2 * B1".to_string(), 0.75), ("!A1 * A2 * B1".to_string(), 1.0), ("A1 * !A2 * B1".to_string(), 1.0)]);

        eprintln!("library: the falling edge of every state is the series pair, and a stack shorter than the path fails");
        assert!(states.iter().all(|(_, arc)| network_share(&cell, arc, Polarity::N, arc.stack_n).unwrap() == 1.0));
        let (_, arc) = &states[0];
        assert!(network_share(&cell, arc, Polarity::N, 1).is_err());
    }

}
