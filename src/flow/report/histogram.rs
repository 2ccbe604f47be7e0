//! Error histograms

use crate::arc::model::RELATIVE_FLOOR_PS;
use crate::artefacts::tables::{ErrorRow, Kind};
use crate::cells::{Arc, Instance};
use crate::kit::{Flavour, Polarity};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

/// Lower edge of the first bin and upper edge of the last, in percent.
pub const LOW_PCT: f64 = -10.0;
pub const HIGH_PCT: f64 = 10.0;
pub const BINS: usize = 20;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum ArcClass {
    SingleStage,
    StackOfTwo,
    StackOfThree,
    MultiStage,
    NonUnate,
}

impl ArcClass {
    pub fn name(self) -> &'static str {
        match self {
            ArcClass::SingleStage => "single stage",
            ArcClass::StackOfTwo => "stack of two",
            ArcClass::StackOfThree => "stack of three",
            ArcClass::MultiStage => "multi-stage",
            ArcClass::NonUnate => "non-unate",
        }
    }

    pub fn file_stem(self) -> &'static str {
        match self {
            ArcClass::SingleStage => "single_stage",
            ArcClass::StackOfTwo => "stack_of_two",
            ArcClass::StackOfThree => "stack_of_three",
            ArcClass::MultiStage => "multi_stage",
            ArcClass::NonUnate => "non_unate",
        }
    }
}

/// Class of one edge of an arc, from the stack on the side that switches the output for this table.
pub fn arc_class(arc: &Arc, table: &str) -> Result<ArcClass> {
    let kind = Kind::ALL
        .into_iter()
        .find(|k| k.name() == table)
        .with_context(|| format!("unknown table '{table}'"))?;
    let stack = match kind.polarity() {
        Polarity::N => arc.stack_n,
        Polarity::P => arc.stack_p,
    };
    match stack {
        1 => Ok(ArcClass::SingleStage),
        2 => Ok(ArcClass::StackOfTwo),
        3 => Ok(ArcClass::StackOfThree),
        other => bail!("arc from {} {table}: a stack of {other} has no arc class", arc.pin),
    }
}

/// Class of a pin as a whole: non-unate where its side states differ in sense, multi-stage where
/// an arc from it passes two stages, and none where the stack of each table decides.
pub fn pin_class(arcs: &[&Arc]) -> Option<ArcClass> {
    if arcs.iter().any(|a| a.sense != arcs[0].sense) {
        Some(ArcClass::NonUnate)
    } else if arcs.iter().any(|a| a.stages() > 1) {
        Some(ArcClass::MultiStage)
    } else {
        None
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Histogram {
    /// Bins of 1 % from LOW_PCT, each holding its lower edge and not its upper one.
    pub bins: [usize; BINS],
    pub underflow: usize,
    pub overflow: usize,
    pub points: usize,
    pub misses: usize,
    pub median_abs_pct: f64,
    pub worst_abs_pct: f64,
}

/// Median of the values; an even count takes the mean of the middle two.
pub fn median(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "median of no values");
    ensure!(values.iter().all(|v| v.is_finite()), "median of a value that is not finite");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

/// Histogram of signed errors in percent, each with its share of the bound.
pub fn histogram(points: &[(f64, f64)]) -> Result<Histogram> {
    ensure!(!points.is_empty(), "no points to bin");
    let mut result = Histogram {
        bins: [0; BINS],
        underflow: 0,
        overflow: 0,
        points: points.len(),
        misses: 0,
        median_abs_pct: 0.0,
        worst_abs_pct: 0.0,
    };
    for &(error, share) in points {
        ensure!(error.is_finite(), "error {error} % is not finite");
        ensure!(share.is_finite(), "share {share} is not finite");
        if error < LOW_PCT {
            result.underflow += 1;
        } else if error >= HIGH_PCT {
            result.overflow += 1;
        } else {
            result.bins[(error - LOW_PCT).floor() as usize] += 1;
        }
        if share > 1.0 {
            result.misses += 1;
        }
    }
    let magnitudes: Vec<f64> = points.iter().map(|(error, _)| error.abs()).collect();
    result.median_abs_pct = median(&magnitudes)?;
    result.worst_abs_pct = magnitudes.iter().copied().fold(0.0, f64::max);
    Ok(result)
}

/// Signed error of the model against ngspice at one point, in percent.
pub fn error_pct(row: &ErrorRow) -> Result<f64> {
    ensure!(
        row.ngspice_ps.is_finite() && row.model_ps.is_finite(),
        "{} {} {} {}: value at {} ps and {} fF is not a number (model {} ps, ngspice {} ps)",
        row.cell,
        row.pin,
        row.group,
        row.table,
        row.s_ps,
        row.c_ff,
        row.model_ps,
        row.ngspice_ps
    );
    Ok(100.0 * (row.model_ps - row.ngspice_ps) / row.ngspice_ps.abs().max(RELATIVE_FLOOR_PS))
}

/// Bar chart of one histogram, with the outer bars for underflow and overflow.
pub fn svg(title: &str, histogram: &Histogram) -> String {
    let (left, top, slot, height) = (44.0, 48.0, 19.0, 170.0);
    let counts: Vec<usize> = std::iter::once(histogram.underflow)
        .chain(histogram.bins)
        .chain(std::iter::once(histogram.overflow))
        .collect();
    let tallest = counts.iter().copied().fold(1, usize::max);
    let base = top + height;
    let right = left + slot * counts.len() as f64;
    let edge_x = |pct: f64| left + slot * (1.0 + pct - LOW_PCT);
    let mut text = String::new();

    // frame and title
    let _ = writeln!(text, "<!-- Generated by prinvo report from build/lib/errors.csv -->");
    let _ = writeln!(
        text,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{}" height="276" font-family="sans-serif" font-size="10">"#,
        right + 10.0
    );
    let _ = writeln!(text, r#"<rect width="100%" height="100%" fill="white"/>"#);
    let _ = writeln!(text, r#"<text x="{}" y="16" text-anchor="middle" font-size="12">{title}</text>"#, (left + right) / 2.0);
    let _ = writeln!(
        text,
        r#"<text x="{}" y="32" text-anchor="middle">{} unseen points, {} past the bound</text>"#,
        (left + right) / 2.0,
        histogram.points,
        histogram.misses
    );

    // bars and counts
    for (index, &count) in counts.iter().enumerate() {
        let x = left + slot * index as f64;
        let bar = height * count as f64 / tallest as f64;
        let outer = index == 0 || index == counts.len() - 1;
        let colour = if outer { "#b5503c" } else { "#3c6eb5" };
        if count > 0 {
            let _ = writeln!(
                text,
                r#"<rect x="{:.1}" y="{:.1}" width="{:.1}" height="{bar:.1}" fill="{colour}"/>"#,
                x + 1.0,
                base - bar,
                slot - 2.0
            );
            let _ = writeln!(
                text,
                r#"<text x="{:.1}" y="{:.1}" text-anchor="middle" font-size="8">{count}</text>"#,
                x + slot / 2.0,
                base - bar - 2.0
            );
        }
    }

    // axes and labels
    let _ = writeln!(text, r#"<path d="M{left} {top}V{base}H{right}" fill="none" stroke="black"/>"#);
    let _ = writeln!(text, r#"<path d="M{0:.1} {top}V{base}" stroke="gray" stroke-dasharray="3 3"/>"#, edge_x(0.0));
    for pct in [-10, -5, 0, 5, 10] {
        let x = edge_x(pct as f64);
        let _ = writeln!(text, r#"<path d="M{x:.1} {base}v4" stroke="black"/>"#);
        let _ = writeln!(text, r#"<text x="{x:.1}" y="{}" text-anchor="middle">{pct}</text>"#, base + 14.0);
    }
    let _ = writeln!(text, r#"<text x="{:.1}" y="{}" text-anchor="middle" font-size="8">under</text>"#, left + slot / 2.0, base + 26.0);
    let _ = writeln!(text, r#"<text x="{:.1}" y="{}" text-anchor="middle" font-size="8">over</text>"#, right - slot / 2.0, base + 26.0);
    let _ = writeln!(text, r#"<text x="{left}" y="{}" text-anchor="end" dx="-4">{tallest}</text>"#, top + 4.0);
    let _ = writeln!(text, r#"<text x="{left}" y="{base}" text-anchor="end" dx="-4">0</text>"#);
    let _ = writeln!(
        text,
        r#"<text x="{}" y="{}" text-anchor="middle">error (model − ngspice) / ngspice, %</text>"#,
        (left + right) / 2.0,
        base + 44.0
    );
    let _ = writeln!(text, "</svg>");
    text
}

/// One flavour and arc class over the selection.
pub struct Group {
    pub flavour: Flavour,
    pub class: ArcClass,
    pub cells: Vec<String>,
    pub left_out: Vec<String>,
    pub histogram: Histogram,
}

impl Group {
    pub fn file_name(&self) -> String {
        format!("{}_{}.svg", self.flavour.name(), self.class.file_stem())
    }

    pub fn library_note(&self) -> String {
        match self.left_out.len() {
            0 => "written".into(),
            n if n == self.cells.len() => "left out".into(),
            n => format!("left out for {n} of {} cells", self.cells.len()),
        }
    }
}

#[derive(Default)]
struct Gathered {
    points: Vec<(f64, f64)>,
    cells: Vec<String>,
    left_out: Vec<String>,
}

/// Unseen points of every selected cell, grouped by flavour and arc class.
pub fn groups(rows: &[ErrorRow], instances: &[Instance]) -> Result<Vec<Group>> {
    let mut gathered: BTreeMap<(Flavour, ArcClass), Gathered> = BTreeMap::new();
    for instance in instances {
        let cell = instance.full_name();
        let own: Vec<&ErrorRow> = rows.iter().filter(|r| r.cell == cell && r.set == "unseen").collect();
        ensure!(!own.is_empty(), "{cell}: no unseen points in errors.csv (run prinvo library first)");

        // count each side state once: a pin with when groups has its default group as a copy of one of them
        let with_when: Vec<&str> = own.iter().filter(|r| r.group != "default").map(|r| r.pin.as_str()).collect();
        for row in own.iter().filter(|r| r.group != "default" || !with_when.contains(&r.pin.as_str())) {
            let arcs: Vec<&Arc> = instance.cell.arcs.iter().filter(|a| a.pin == row.pin).collect();
            let mut classes = pin_class(&arcs).map_or_else(Vec::new, |class| vec![class]);
            if classes.is_empty() {
                for arc in &arcs {
                    classes.push(arc_class(arc, &row.table).with_context(|| cell.clone())?);
                }
                classes.dedup();
            }
            let class = match classes.as_slice() {
                [one] => *one,
                [] => bail!("{cell}: errors.csv names pin {}, which has no arc in cells.toml", row.pin),
                _ => bail!("{cell}: the arcs from pin {} differ in class for {}", row.pin, row.table),
            };
            let entry = gathered.entry((instance.flavour, class)).or_default();
            entry.points.push((error_pct(row)?, row.share));
            if !entry.cells.contains(&cell) {
                entry.cells.push(cell.clone());
                if instance.cell.left_out(instance.flavour).is_some() {
                    entry.left_out.push(cell.clone());
                }
            }
        }
    }
    gathered
        .into_iter()
        .map(|((flavour, class), group)| {
            let histogram = histogram(&group.points).with_context(|| format!("{} {}", flavour.name(), class.name()))?;
            Ok(Group { flavour, class, cells: group.cells, left_out: group.left_out, histogram })
        })
        .collect()
}

/// Write one SVG per group into `reports/histograms` and return the report section.
pub fn write_section(reports: &Path, rows: &[ErrorRow], instances: &[Instance]) -> Result<String> {
    let groups = groups(rows, instances)?;
    let folder = reports.join("histograms");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;

    // drop charts of an earlier selection
    for entry in std::fs::read_dir(&folder)? {
        let path = entry?.path();
        if path.extension().is_some_and(|e| e == "svg") {
            std::fs::remove_file(&path).with_context(|| format!("removing {}", path.display()))?;
        }
    }

    let mut text = String::new();
    writeln!(text, "## Error histograms\n")?;
    writeln!(text, "Each histogram holds the signed error (model − ngspice) / ngspice of the fitted model at every unseen point of the selected cells, for one flavour and one arc class. A pin whose side states differ in sense (XOR2xp5) is non-unate and one whose arc passes two stages (BUFx8) is multi-stage. Otherwise the class follows the stack on the switching side, so a falling table takes the n stack and a rising table the p stack. Bins are 1 % wide from −10 % to +10 %, and each bin holds its lower edge. Points below −10 % and from +10 % up are counted in the outer bars. A miss is a point whose share of the bound exceeds 1.\n")?;
    writeln!(text, "| flavour | class | model library | points | misses | median \\|error\\| (%) | worst \\|error\\| (%) | histogram |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for group in &groups {
        let histogram = &group.histogram;
        let note = group.library_note();
        let marked = if group.left_out.is_empty() { String::new() } else { format!(" ({note})") };
        let title = format!("{}{marked}, {}", group.flavour.name(), group.class.name());
        let name = group.file_name();
        std::fs::write(folder.join(&name), svg(&title, histogram)).with_context(|| format!("writing {name}"))?;
        eprintln!("report: wrote reports/histograms/{name}");
        writeln!(
            text,
            "| {} | {} | {note} | {} | {} | {:.3} | {:.3} | [{name}](histograms/{name}) |",
            group.flavour.name(),
            group.class.name(),
            histogram.points,
            histogram.misses,
            histogram.median_abs_pct,
            histogram.worst_abs_pct
        )?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Sense;

    fn arc(stack_n: u32, stack_p: u32) -> Arc {
        Arc { pin: "A".into(), sense: Sense::NegativeUnate, stack_n, stack_p, side: BTreeMap::new(), first: None }
    }

    #[test]
    fn class_follows_switching_side() {
        eprintln!("histogram: falling tables take stack_n, rising tables stack_p, in both orders");
        let two_three = arc(2, 3);
        assert_eq!(arc_class(&two_three, "cell_fall").unwrap(), ArcClass::StackOfTwo);
        assert_eq!(arc_class(&two_three, "fall_transition").unwrap(), ArcClass::StackOfTwo);
        assert_eq!(arc_class(&two_three, "cell_rise").unwrap(), ArcClass::StackOfThree);
        assert_eq!(arc_class(&two_three, "rise_transition").unwrap(), ArcClass::StackOfThree);
        let three_two = arc(3, 2);
        assert_eq!(arc_class(&three_two, "cell_fall").unwrap(), ArcClass::StackOfThree);
        assert_eq!(arc_class(&three_two, "cell_rise").unwrap(), ArcClass::StackOfTwo);
        assert_eq!(arc_class(&arc(1, 1), "cell_rise").unwrap(), ArcClass::SingleStage);

        eprintln!("histogram: a stack of four and an unknown table fail");
        assert!(arc_class(&arc(4, 1), "cell_fall").is_err());
        assert!(arc_class(&arc(1, 1), "cell_slew").is_err());
    }

    #[test]
    fn pin_class_of_xor_and_buffer() {
        eprintln!("histogram: a pin with both senses is non-unate, a two-stage pin is multi-stage, a stack decides otherwise");
        let stage = crate::cells::StageDevices { fins_n: 2, fins_p: 3, stack_n: 1, stack_p: 2 };
        let positive = Arc { sense: Sense::PositiveUnate, first: Some(stage), ..arc(1, 2) };
        let negative = arc(2, 2);
        assert_eq!(pin_class(&[&positive, &negative]), Some(ArcClass::NonUnate));
        assert_eq!(pin_class(&[&negative, &positive]), Some(ArcClass::NonUnate));
        assert_eq!(pin_class(&[&positive]), Some(ArcClass::MultiStage));
        assert_eq!(pin_class(&[&negative]), None);
    }

    #[test]
    fn bins_edges_and_ends() {
        eprintln!("histogram: values on edges, past both ends and inside");
        let points = [(-10.0, 0.1), (0.0, 0.1), (-0.5, 0.1), (9.999, 0.1), (10.0, 0.1), (-10.001, 0.1), (25.0, 3.0)];
        let result = histogram(&points).unwrap();
        assert_eq!(result.underflow, 1);
        assert_eq!(result.overflow, 2);
        assert_eq!(result.bins[0], 1);
        assert_eq!(result.bins[9], 1);
        assert_eq!(result.bins[10], 1);
        assert_eq!(result.bins[19], 1);
        assert_eq!(result.bins.iter().sum::<usize>() + result.underflow + result.overflow, points.len());
        assert_eq!(result.points, 7);
        assert_eq!(result.misses, 1);
        assert_eq!(result.worst_abs_pct, 25.0);
    }

    #[test]
    fn share_just_past_one_misses() {
        eprintln!("histogram: share 1.0001 is a miss, 1.0 is not");
        assert_eq!(histogram(&[(1.0, 1.0001)]).unwrap().misses, 1);
        assert_eq!(histogram(&[(1.0, 1.0)]).unwrap().misses, 0);
    }

    #[test]
    fn median_and_worst_in_both_orders() {
        eprintln!("histogram: median and worst |error| do not depend on order");
        let forward = histogram(&[(3.0, 0.1), (-1.0, 0.1), (-7.0, 0.1), (2.0, 0.1)]).unwrap();
        let backward = histogram(&[(2.0, 0.1), (-7.0, 0.1), (-1.0, 0.1), (3.0, 0.1)]).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward.median_abs_pct, 2.5);
        assert_eq!(forward.worst_abs_pct, 7.0);
        assert_eq!(median(&[5.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[2.0, 1.0, 5.0]).unwrap(), 2.0);
    }

    #[test]
    fn empty_and_nan_fail() {
        eprintln!("histogram: no points, a NaN error and a NaN share are errors");
        assert!(histogram(&[]).is_err());
        assert!(histogram(&[(f64::NAN, 0.1)]).is_err());
        assert!(histogram(&[(1.0, f64::NAN)]).is_err());
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn chart_names_its_generator() {
        eprintln!("histogram: the chart names its generator, group and point count, and stays small");
        let chart = svg("R, single stage", &histogram(&[(1.0, 0.1), (12.0, 2.0)]).unwrap());
        assert!(chart.starts_with("<!-- Generated by prinvo report"));
        assert!(chart.contains("R, single stage"));
        assert!(chart.contains("2 unseen points, 1 past the bound"));
        assert!(chart.len() < 6000, "{} bytes", chart.len());
    }

    #[test]
    fn default_group_beside_when_groups_counts_once() {
        eprintln!("histogram: a default group that copies a when group is left out, a lone default group is counted");
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let table = crate::cells::CellTable::parse(&text).unwrap();
        let instances = table.select("INVx1_ASAP7_75t_R").unwrap();
        let row = |group: &str, s_ps: f64| ErrorRow {
            cell: "INVx1_ASAP7_75t_R".into(),
            pin: "A".into(),
            group: group.into(),
            table: "cell_fall".into(),
            set: "unseen".into(),
            s_ps,
            c_ff: 1.0,
            model_ps: 10.1,
            ngspice_ps: 10.0,
            share: 0.2,
        };
        let lone = vec![row("default", 5.0), row("default", 6.0)];
        assert_eq!(groups(&lone, &instances).unwrap()[0].histogram.points, 2);
        let both = vec![row("default", 5.0), row("default", 6.0), row("B", 5.0), row("B", 6.0), row("!B", 7.0)];
        assert_eq!(groups(&both, &instances).unwrap()[0].histogram.points, 3);
    }

    #[test]
    fn cell_without_unseen_points_fails() {
        eprintln!("histogram: a selected cell with no unseen rows is an error");
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let table = crate::cells::CellTable::parse(&text).unwrap();
        let instances = table.select("INVx1_ASAP7_75t_R").unwrap();
        assert!(groups(&[], &instances).is_err());
    }
}
