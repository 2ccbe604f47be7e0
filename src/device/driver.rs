//! Driver waveform bench

use crate::kit::conditions::Conditions;
use crate::kit::waveform::{format_number, Waveform, SAMPLED_SHARES};
use crate::kit::Flavour;
use crate::netlist;
use crate::spice::deck::{compose, read_template, render, simulation_values};
use crate::spice::runner::{Job, PointResults, Simulator};
use anyhow::{anyhow, bail, ensure, Context, Result};
use rayon::prelude::*;
use std::collections::BTreeMap;
use std::path::Path;
use std::time::Instant;

pub const TEMPLATE: &str = "driver_waveform.sp";

/// Cell of every stage and load of the chain.
pub const CELL: &str = "INVx1";

/// Stages of the chain. The fifth stage loads the fourth as every stage loads the one before it.
pub const STAGES: usize = 5;

/// Chain stages whose inputs are sampled, in the order the deck prints them.
pub const SAMPLED_STAGES: [usize; 2] = [3, 4];

/// Inputs that every chain stage and every load drives.
pub const FANOUT: usize = 4;

/// Edges of one deck: a rising and a falling edge at each sampled stage.
pub const EDGES_PER_FLAVOUR: usize = 2 * SAMPLED_STAGES.len();

const SHARE_TOLERANCE: f64 = 1e-9;

/// A waveform file holds six decimals.
const FILE_ROUNDING: f64 = 1e-6;

/// One input edge of a sampled stage: the times in seconds at which it crosses `SAMPLED_SHARES`
/// of the swing (the swing traversed, for a falling edge), taken after the start of the input
/// edge that causes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Edge {
    pub stage: usize,
    pub rising: bool,
    pub start: f64,
    pub crossings: Vec<f64>,
}

impl Edge {
    pub fn describe(&self) -> String {
        format!("{} edge at the input of stage {}", if self.rising { "rising" } else { "falling" }, self.stage)
    }
}

/// Least and greatest normalised time of the edges at each share, beside their mean.
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    pub shares: Vec<f64>,
    pub mean: Vec<f64>,
    pub least: Vec<f64>,
    pub greatest: Vec<f64>,
}

/// The waveform of one measurement, its spread and the edges it came from.
#[derive(Clone, Debug)]
pub struct DriverWaveform {
    pub waveform: Waveform,
    pub spread: Spread,
    pub edges: usize,
}

/// Shares of the written waveform: 0, the sampled shares and 1.
pub fn waveform_shares() -> Vec<f64> {
    std::iter::once(0.0).chain(SAMPLED_SHARES).chain(std::iter::once(1.0)).collect()
}

fn share_index(share: f64) -> usize {
    SAMPLED_SHARES
        .iter()
        .position(|s| (s - share).abs() < SHARE_TOLERANCE)
        .unwrap_or_else(|| panic!("{share} is not a sampled share"))
}

/// Times of an edge from its 50 % crossing, in units of its own 10 to 90 % time.
pub fn normalise(crossings: &[f64]) -> Result<Vec<f64>> {
    ensure!(
        crossings.len() == SAMPLED_SHARES.len(),
        "{} crossings for {} sampled shares",
        crossings.len(),
        SAMPLED_SHARES.len()
    );
    if let Some(time) = crossings.iter().find(|t| !t.is_finite()) {
        bail!("a crossing at {time} is not a number");
    }
    let middle = crossings[share_index(0.5)];
    let slew = crossings[share_index(0.9)] - crossings[share_index(0.1)];
    ensure!(slew > 0.0, "the 10 to 90 % time {slew} is not positive");
    Ok(crossings.iter().map(|t| (t - middle) / slew).collect())
}

/// Reach shares 0 and 1 by extending the first and last sampled segments in a straight line.
pub fn extend(normalised: &[f64]) -> Result<Vec<f64>> {
    let count = SAMPLED_SHARES.len();
    ensure!(normalised.len() == count, "{} times for {count} sampled shares", normalised.len());
    let line = |from: usize, to: usize, share: f64| {
        let slope = (normalised[to] - normalised[from]) / (SAMPLED_SHARES[to] - SAMPLED_SHARES[from]);
        normalised[from] + slope * (share - SAMPLED_SHARES[from])
    };
    let mut times = Vec::with_capacity(count + 2);
    times.push(line(0, 1, 0.0));
    times.extend_from_slice(normalised);
    times.push(line(count - 2, count - 1, 1.0));
    Ok(times)
}

/// Spread of extended edges at `waveform_shares()`.
pub fn spread(edges: &[Vec<f64>]) -> Result<Spread> {
    let shares = waveform_shares();
    ensure!(!edges.is_empty(), "no edge to take the spread of");
    for (index, edge) in edges.iter().enumerate() {
        ensure!(edge.len() == shares.len(), "edge {index} has {} times for {} shares", edge.len(), shares.len());
    }
    let column = |share: usize| edges.iter().map(move |edge| edge[share]);
    let count = edges.len() as f64;
    Ok(Spread {
        mean: (0..shares.len()).map(|i| column(i).sum::<f64>() / count).collect(),
        least: (0..shares.len()).map(|i| column(i).fold(f64::INFINITY, f64::min)).collect(),
        greatest: (0..shares.len()).map(|i| column(i).fold(f64::NEG_INFINITY, f64::max)).collect(),
        shares,
    })
}

/// Mean of the extended edges at each share, as a checked waveform.
pub fn mean(edges: &[Vec<f64>]) -> Result<Waveform> {
    let spread = spread(edges)?;
    Waveform::new(spread.shares, spread.mean)
}

impl Spread {
    /// Share with the widest spread and that width, the first of equal widths.
    pub fn worst(&self) -> (f64, f64) {
        let mut worst = (f64::NAN, f64::NEG_INFINITY);
        for ((share, least), greatest) in self.shares.iter().zip(&self.least).zip(&self.greatest) {
            let width = greatest - least;
            if width > worst.1 {
                worst = (*share, width);
            }
        }
        worst
    }

    /// Comment lines of `lib/waveform/CORNER.toml`, read back by `from_comments`.
    pub fn comment_lines(&self, edges: usize) -> String {
        let mut text = format!("Spread over the {edges} edges in units of the 10 to 90 % time (share, least, greatest):\n");
        for ((share, least), greatest) in self.shares.iter().zip(&self.least).zip(&self.greatest) {
            text.push_str(&format!("spread {} {} {}\n", format_number(*share), format_number(*least), format_number(*greatest)));
        }
        let (share, width) = self.worst();
        text.push_str(&format!("The widest spread is {} at {} % of the swing.\n", format_number(width), format_number(share * 100.0)));
        text
    }

    /// The spread held in the comment lines of a waveform file, with the file's times as its mean.
    pub fn from_comments(text: &str, waveform: &Waveform) -> Result<Spread> {
        let mut rows = Vec::new();
        for line in text.lines() {
            let Some(rest) = line.strip_prefix("# spread ") else { continue };
            let numbers: Vec<f64> = rest
                .split_whitespace()
                .map(|field| field.parse::<f64>().map_err(|_| anyhow!("spread line '{line}': '{field}' is not a number")))
                .collect::<Result<_>>()?;
            ensure!(numbers.len() == 3, "spread line '{line}' holds {} numbers, expected 3", numbers.len());
            rows.push((numbers[0], numbers[1], numbers[2]));
        }
        ensure!(
            rows.len() == waveform.shares().len(),
            "{} spread lines for {} shares",
            rows.len(),
            waveform.shares().len()
        );
        for ((share, least, greatest), (expected, time)) in rows.iter().zip(waveform.shares().iter().zip(waveform.times())) {
            ensure!((share - expected).abs() < SHARE_TOLERANCE, "a spread line of share {share} stands where share {expected} is expected");
            ensure!(
                least - FILE_ROUNDING <= *time && *time <= greatest + FILE_ROUNDING,
                "at share {share} the mean {time} lies outside the spread {least} to {greatest}"
            );
        }
        Ok(Spread {
            shares: rows.iter().map(|row| row.0).collect(),
            mean: waveform.times().to_vec(),
            least: rows.iter().map(|row| row.1).collect(),
            greatest: rows.iter().map(|row| row.2).collect(),
        })
    }
}

/// Instance lines of the chain, its loads and their loads, ports mapped by the cell's `.subckt` line.
pub fn chain(cell_text: &str, cell: &str) -> Result<String> {
    let ports = netlist::ports(cell_text, cell)?;
    let line = |name: &str, input: &str, output: &str| -> Result<String> {
        let nets = ports
            .iter()
            .map(|port| match port.as_str() {
                "VSS" => Ok("vss".to_string()),
                "VDD" => Ok("vdd".to_string()),
                "A" => Ok(input.to_string()),
                "Y" => Ok(output.to_string()),
                other => Err(anyhow!("{cell} has a port {other}, expected VSS, VDD, A and Y")),
            })
            .collect::<Result<Vec<_>>>()?;
        Ok(format!("X{name} {} {cell}\n", nets.join(" ")))
    };
    let mut text = String::new();
    for stage in 1..=STAGES {
        let output = format!("in{}", stage + 1);
        text.push_str(&line(&format!("stage{stage}"), &format!("in{stage}"), &output)?);
        let loads = if stage < STAGES { FANOUT - 1 } else { FANOUT };
        for load in 1..=loads {
            let load_net = format!("load{stage}_{load}");
            text.push_str(&line(&load_net, &output, &load_net)?);
            for end in 1..=FANOUT {
                let end_net = format!("end{stage}_{load}_{end}");
                text.push_str(&line(&end_net, &load_net, &end_net)?);
            }
        }
    }
    Ok(text)
}

/// The bench of one flavour: its deck and the number of RES lines it prints.
pub fn job(template: &str, simulator: &Simulator, conditions: &Conditions, flavour: Flavour, build: &Path) -> Result<Job> {
    let cell = flavour.cell_name(CELL);
    let (netlist_path, cell_text) = netlist::prepare(&simulator.kit.netlist(flavour), &cell, build)?;
    let mut values = simulation_values(&simulator.model_path(), conditions.temp, conditions.vdd);
    values.insert("NETLIST", netlist_path.display().to_string());
    values.insert("CHAIN", chain(&cell_text, &cell)?);
    values.insert("SHARES", compose("share_v", &SAMPLED_SHARES));
    values.insert("INDICES", (0..SAMPLED_SHARES.len()).map(|i| i.to_string()).collect::<Vec<_>>().join(" "));
    Ok(Job {
        name: format!("driver_waveform_{}_{cell}", conditions.corner.name),
        deck: render(template, &values)?,
        cell_text,
        points: SAMPLED_SHARES.len() * EDGES_PER_FLAVOUR,
    })
}

/// Gather the RES records of one deck into its edges. Every edge must cross every sampled share
/// after its own start, in order, starting on the far side of its first share.
pub fn read_edges(results: PointResults, vdd: f64) -> Result<Vec<Edge>> {
    struct Gathered {
        start: f64,
        from: f64,
        shares: Vec<f64>,
        crossings: Vec<f64>,
    }
    let mut gathered: BTreeMap<(usize, bool), Gathered> = BTreeMap::new();
    for (index, result) in results.into_iter().enumerate() {
        let values = result.map_err(|reason| anyhow!("crossing record {index} failed: {reason}"))?;
        let get = |key: &str| values.get(key).copied().with_context(|| format!("crossing record {index}: RES has no {key}"));
        let stage = get("stage")?;
        ensure!(
            SAMPLED_STAGES.iter().any(|&s| s as f64 == stage),
            "crossing record {index}: stage {stage} is not sampled"
        );
        let rising = match get("rising")? {
            value if value == 1.0 => true,
            value if value == 0.0 => false,
            value => bail!("crossing record {index}: rising = {value} is neither 0 nor 1"),
        };
        let (start, from, share, time) = (get("start")?, get("from")?, get("share")?, get("time")?);
        let edge = gathered.entry((stage as usize, rising)).or_insert(Gathered { start, from, shares: Vec::new(), crossings: Vec::new() });
        ensure!(
            edge.start == start && edge.from == from,
            "crossing record {index}: stage {stage} gives its edge two starts"
        );
        edge.shares.push(share);
        edge.crossings.push(time);
    }

    let mut edges = Vec::new();
    for ((stage, rising), found) in gathered {
        let edge = Edge { stage, rising, start: found.start, crossings: found.crossings };
        let what = edge.describe();
        ensure!(
            found.shares.len() == SAMPLED_SHARES.len()
                && found.shares.iter().zip(SAMPLED_SHARES).all(|(share, sampled)| (share - sampled).abs() < SHARE_TOLERANCE),
            "{what}: crossings at shares {:?}, expected {:?}",
            found.shares,
            SAMPLED_SHARES
        );

        // first share after the level the edge starts from
        let first_level = if rising { SAMPLED_SHARES[0] * vdd } else { (1.0 - SAMPLED_SHARES[0]) * vdd };
        ensure!(
            if rising { found.from < first_level } else { found.from > first_level },
            "{what} starts at {:.6} V, beyond its first crossing at {first_level:.6} V",
            found.from
        );

        // crossings after the start and in order
        for (share, time) in SAMPLED_SHARES.iter().zip(&edge.crossings) {
            ensure!(
                *time > edge.start,
                "{what}: the crossing of {} % at {:.4} ps lies before the edge's start at {:.4} ps",
                share * 100.0,
                time * 1e12,
                edge.start * 1e12
            );
        }
        for (pair, share) in edge.crossings.windows(2).zip(&SAMPLED_SHARES[1..]) {
            ensure!(pair[1] > pair[0], "{what}: the crossing of {} % does not follow the one before it", share * 100.0);
        }
        edges.push(edge);
    }
    ensure!(edges.len() == EDGES_PER_FLAVOUR, "{} edges in the records, expected {EDGES_PER_FLAVOUR}", edges.len());
    Ok(edges)
}

/// Run the bench of every flavour on the pool and take the mean of their normalised edges.
pub fn measure(root: &Path, build: &Path, simulator: &Simulator, conditions: &Conditions) -> Result<DriverWaveform> {
    let template = read_template(root, TEMPLATE)?;
    let started = Instant::now();
    let per_flavour: Vec<Vec<Edge>> = Flavour::ALL
        .par_iter()
        .map(|&flavour| {
            let job = job(&template, simulator, conditions, flavour, build)?;
            let what = || format!("driver waveform bench of {}", flavour.cell_name(CELL));
            let results = simulator.run(&job).with_context(what)?;
            let edges = read_edges(results, conditions.vdd).with_context(what)?;
            eprintln!("waveform: {} done after {:.1} s", flavour.cell_name(CELL), started.elapsed().as_secs_f64());
            Ok(edges)
        })
        .collect::<Result<_>>()?;

    let mut extended = Vec::new();
    for (flavour, edges) in Flavour::ALL.iter().zip(&per_flavour) {
        for edge in edges {
            let what = || format!("{} of {}", edge.describe(), flavour.cell_name(CELL));
            extended.push(extend(&normalise(&edge.crossings).with_context(what)?).with_context(what)?);
        }
    }
    let spread = spread(&extended)?;
    let waveform = Waveform::new(spread.shares.clone(), spread.mean.clone()).context("mean of the driver waveform's edges")?;
    Ok(DriverWaveform { waveform, spread, edges: extended.len() })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Crossing times of a straight ramp whose 10 to 90 % time is `slew`, with 50 % at `middle`.
    fn ramp(middle: f64, slew: f64) -> Vec<f64> {
        SAMPLED_SHARES.iter().map(|share| middle + (share - 0.5) * slew / 0.8).collect()
    }

    fn record(stage: usize, rising: bool, start: f64, from: f64, share: f64, time: Option<f64>) -> Result<BTreeMap<String, f64>, String> {
        let mut values = BTreeMap::from([
            ("stage".to_string(), stage as f64),
            ("rising".to_string(), f64::from(u8::from(rising))),
            ("start".to_string(), start),
            ("from".to_string(), from),
            ("share".to_string(), share),
        ]);
        match time {
            Some(time) => {
                values.insert("time".into(), time);
                Ok(values)
            }
            None => Err("RES field time has no number ('')".into()),
        }
    }

    /// Records of four edges as the deck prints them, each a ramp of 20 ps that starts 30 ps after its input edge.
    fn records() -> PointResults {
        let edges = [(3, true, 10e-12, 0.0), (4, false, 10e-12, 0.7), (3, false, 200e-12, 0.7), (4, true, 200e-12, 0.0)];
        let mut results = Vec::new();
        for (index, share) in SAMPLED_SHARES.iter().enumerate() {
            for (stage, rising, start, from) in edges {
                let time = ramp(start + 42e-12 + 12e-12 * (stage - 3) as f64, 20e-12)[index];
                results.push(record(stage, rising, start, from, *share, Some(time)));
            }
        }
        results
    }

    fn close(first: &[f64], second: &[f64]) -> bool {
        first.len() == second.len() && first.iter().zip(second).all(|(a, b)| (a - b).abs() < 1e-12)
    }

    #[test]
    fn unit_edge_normalises_to_itself() {
        eprintln!("driver: an edge with a 10 to 90 % time of 1 and 50 % at 0 normalises to itself");
        let edge: Vec<f64> = vec![-0.7, -0.5, -0.35, -0.2, -0.12, -0.05, 0.0, 0.06, 0.14, 0.3, 0.65, 0.9];
        assert!(close(&normalise(&edge).unwrap(), &edge));

        eprintln!("driver: the same edge shifted and stretched in time normalises to it too");
        let stretched: Vec<f64> = edge.iter().map(|t| 3e-11 + 2.5e-11 * t).collect();
        assert!(close(&normalise(&stretched).unwrap(), &edge));
    }

    #[test]
    fn ends_extend_the_outer_segments() {
        eprintln!("driver: share 0 and 1 extend the 1 to 5 % and 90 to 95 % segments");
        let normalised = normalise(&ramp(0.0, 1.0)).unwrap();
        let extended = extend(&normalised).unwrap();
        assert_eq!(extended.len(), waveform_shares().len());
        assert!((extended[0] + 0.625).abs() < 1e-12 && (extended[13] - 0.625).abs() < 1e-12, "{extended:?}");

        let mut bent = normalised.clone();
        bent[0] = -0.7;
        bent[11] = 0.8;
        let extended = extend(&bent).unwrap();
        let first = -0.7 - 0.01 * (normalised[1] + 0.7) / 0.04;
        let last = 0.8 + 0.05 * (0.8 - normalised[10]) / 0.05;
        assert!((extended[0] - first).abs() < 1e-12 && (extended[13] - last).abs() < 1e-12, "{extended:?}");
        assert!(mean(&[extended]).unwrap().span() > 1.25);
    }

    #[test]
    fn missing_crossing_fails() {
        eprintln!("driver: an edge that never reaches 95 % fails in the normalisation and in the records");
        let short = &ramp(0.0, 1.0)[..SAMPLED_SHARES.len() - 1];
        let error = normalise(short).unwrap_err().to_string();
        assert!(error.contains("11 crossings"), "{error}");

        let mut results = records();
        let last = results.len() - 1;
        results[last] = record(4, true, 200e-12, 0.0, 0.95, None);
        let error = format!("{:#}", read_edges(results, 0.7).unwrap_err());
        eprintln!("driver: {error}");
        assert!(error.contains("no number"), "{error}");

        let mut results = records();
        results.pop();
        let error = read_edges(results, 0.7).unwrap_err().to_string();
        eprintln!("driver: {error}");
        assert!(error.contains("rising edge at the input of stage 4") && error.contains("expected"), "{error}");
    }

    #[test]
    fn crossing_before_the_start_is_not_taken() {
        eprintln!("driver: records of four edges read back, in stage order");
        let edges = read_edges(records(), 0.7).unwrap();
        assert_eq!(edges.len(), 4);
        assert!(edges.iter().all(|edge| edge.crossings.len() == SAMPLED_SHARES.len()));

        eprintln!("driver: a 1 % crossing of the falling edge at 150 ps, before its input falls at 200 ps, fails");
        let mut results = records();
        results[2] = record(3, false, 200e-12, 0.7, 0.01, Some(150e-12));
        let error = read_edges(results, 0.7).unwrap_err().to_string();
        eprintln!("driver: {error}");
        assert!(error.contains("before the edge's start"), "{error}");

        eprintln!("driver: an edge that starts beyond its first crossing fails");
        let mut results = records();
        for (index, share) in SAMPLED_SHARES.iter().enumerate() {
            let time = ramp(242e-12, 20e-12)[index];
            results[4 * index + 2] = record(3, false, 200e-12, 0.69, *share, Some(time));
        }
        let error = read_edges(results, 0.7).unwrap_err().to_string();
        eprintln!("driver: {error}");
        assert!(error.contains("beyond its first crossing"), "{error}");
    }

    #[test]
    fn garbled_records_fail() {
        eprintln!("driver: a record without its time, of another stage, or with a third edge direction fails");
        let mut results = records();
        results[5].as_mut().unwrap().remove("time");
        assert!(read_edges(results, 0.7).unwrap_err().to_string().contains("RES has no time"));
        let mut results = records();
        results[5].as_mut().unwrap().insert("stage".into(), 2.0);
        assert!(read_edges(results, 0.7).unwrap_err().to_string().contains("not sampled"));
        let mut results = records();
        results[5].as_mut().unwrap().insert("rising".into(), 0.5);
        assert!(read_edges(results, 0.7).unwrap_err().to_string().contains("neither 0 nor 1"));

        eprintln!("driver: crossings out of order fail");
        let mut results = records();
        let later = results[4].as_ref().unwrap()["time"] + 1e-11;
        results[0].as_mut().unwrap().insert("time".into(), later);
        assert!(read_edges(results, 0.7).unwrap_err().to_string().contains("does not follow"));
    }

    #[test]
    fn worst_spread_in_both_orders() {
        eprintln!("driver: the widest spread lies at 1 % on two unequal edges, given in both orders");
        let first = extend(&normalise(&ramp(0.0, 1.0)).unwrap()).unwrap();
        let mut bent = first.clone();
        bent[1] -= 0.05;
        bent[12] += 0.02;
        let second = extend(&normalise(&bent[1..13]).unwrap()).unwrap();
        for edges in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let spread = spread(&edges).unwrap();
            let (share, width) = spread.worst();
            assert_eq!(share, 0.0, "{spread:?}");
            assert!((width - 0.0625).abs() < 1e-12, "{width}");
            assert!(spread.least.iter().zip(&spread.greatest).all(|(least, greatest)| least <= greatest));
            assert!((spread.greatest[7] - spread.least[7]).abs() < 1e-12);
        }

        eprintln!("driver: the mean of the two is a checked waveform");
        let waveform = mean(&[first, second]).unwrap();
        assert!((waveform.time_at(0.01).unwrap() - (-0.6125 - 0.025)).abs() < 1e-12);
    }

    #[test]
    fn spread_comments_read_back() {
        eprintln!("driver: the spread written as comments reads back against the file's times");
        let first = extend(&normalise(&ramp(0.0, 1.0)).unwrap()).unwrap();
        let mut bent = first.clone();
        bent[2] -= 0.04;
        let edges = [first, bent];
        let spread = spread(&edges).unwrap();
        let waveform = mean(&edges).unwrap();
        let text = waveform.file_text("tt", &spread.comment_lines(2));
        assert!(text.contains("# The widest spread is 0.04 at 5 % of the swing.\n"), "{text}");
        let back = Spread::from_comments(&text, &waveform).unwrap();
        assert!(close(&back.least, &spread.least) && close(&back.greatest, &spread.greatest));

        eprintln!("driver: a missing or garbled spread line fails");
        let error = Spread::from_comments(&text.replace("# spread 0.5 ", "# spread 0.5x "), &waveform).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
        let error = Spread::from_comments(&text.replace("# spread 0.5 ", "# spread at 0.5 "), &waveform).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
        let dropped: String = text.lines().filter(|line| !line.starts_with("# spread 1 ")).map(|line| format!("{line}\n")).collect();
        let error = Spread::from_comments(&dropped, &waveform).unwrap_err().to_string();
        assert!(error.contains("13 spread lines"), "{error}");
    }

    #[test]
    fn chain_of_inverters() {
        eprintln!("driver: five stages, three loads each and four on the last, four ends on every load");
        let text = ".subckt INVx1_X VSS VDD A Y\n.ends\n";
        let lines = chain(text, "INVx1_X").unwrap();
        assert_eq!(lines.lines().count(), STAGES + 16 + 16 * FANOUT);
        assert!(lines.starts_with("Xstage1 vss vdd in1 in2 INVx1_X\n"), "{lines}");
        assert!(lines.contains("Xload2_3 vss vdd in3 load2_3 INVx1_X\n"), "{lines}");
        assert!(lines.contains("Xend2_3_4 vss vdd load2_3 end2_3_4 INVx1_X\n"), "{lines}");
        assert!(lines.contains("Xload5_4 vss vdd in6 load5_4 INVx1_X\n"), "{lines}");
        assert!(!lines.contains("Xstage6"));
        assert!(chain(".subckt INVx1_X VSS VDD A B Y\n.ends\n", "INVx1_X").is_err());
    }
}
