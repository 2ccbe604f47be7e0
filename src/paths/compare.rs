//! Path comparison

use super::bench::SpiceEdge;
use super::sta::{StaEdge, StaReport};

/// Largest error of a path timed with the model library against ngspice, in %.
pub const PATH_LIMIT_PCT: f64 = 10.0;

/// Input edges in the order that the bench and the timing script run them.
pub const INPUT_EDGES: [&str; 2] = ["rising", "falling"];

/// One input edge of one path in one library, against ngspice.
#[derive(Clone, Debug, PartialEq)]
pub enum Pairing {
    /// The output edges agree; STA's arrival and its error in %.
    Agree { arrival_ps: f64, error_pct: f64 },
    /// ngspice switches the output and STA finds no path.
    NoPath,
    /// STA's output edge is the other one.
    Disagree { sta_rises: bool },
}

pub fn edge_name(rises: bool) -> &'static str {
    if rises {
        "rises"
    } else {
        "falls"
    }
}

/// Pair an input edge's output edge in ngspice with the one that STA reports.
pub fn pair(spice: &SpiceEdge, sta: Option<&StaEdge>) -> Pairing {
    match sta {
        None => Pairing::NoPath,
        Some(sta) if sta.output_rises != spice.output_rises => Pairing::Disagree { sta_rises: sta.output_rises },
        Some(sta) => Pairing::Agree { arrival_ps: sta.arrival_ps, error_pct: (sta.arrival_ps - spice.delay_ps) / spice.delay_ps * 100.0 },
    }
}

/// Both input edges of a path.
pub fn pair_path(spice: &[SpiceEdge; 2], sta: &StaReport) -> [Pairing; 2] {
    [pair(&spice[0], sta[0].as_ref()), pair(&spice[1], sta[1].as_ref())]
}

/// The gate's misses of one path timed with the model library: an edge without a path, an edge
/// that disagrees, or an error beyond the limit, each named by path and input edge.
pub fn judge(path: &str, spice: &[SpiceEdge; 2], pairings: &[Pairing; 2]) -> Vec<String> {
    let mut misses = Vec::new();
    for ((input, spice), pairing) in INPUT_EDGES.iter().zip(spice).zip(pairings) {
        match pairing {
            Pairing::NoPath => misses.push(format!(
                "path {path}, {input} input: ngspice switches out (it {}) and OpenSTA reports no path with the model library",
                edge_name(spice.output_rises)
            )),
            Pairing::Disagree { sta_rises } => misses.push(format!(
                "path {path}, {input} input: the output edge disagrees, out {} in ngspice and {} in OpenSTA with the model library",
                edge_name(spice.output_rises),
                edge_name(*sta_rises)
            )),
            Pairing::Agree { arrival_ps, error_pct } => {
                if !(error_pct.abs() <= PATH_LIMIT_PCT) {
                    misses.push(format!(
                        "path {path}, {input} input: the model library gives {arrival_ps:.2} ps against ngspice {:.2} ps ({error_pct:+.2} %, limit {PATH_LIMIT_PCT} %)",
                        spice.delay_ps
                    ));
                }
            }
        }
    }
    misses
}

/// The path and edge of the largest error in size among those that agree; the first of equals.
pub fn worst<'a>(errors: &[(&'a str, &'a str, f64)]) -> Option<(&'a str, &'a str, f64)> {
    let mut worst: Option<(&str, &str, f64)> = None;
    for &(path, edge, error) in errors {
        if worst.map_or(true, |(_, _, largest)| error.abs() > largest.abs()) {
            worst = Some((path, edge, error));
        }
    }
    worst
}

/// Pending key of a path that a cell set's model library cannot time.
pub fn pending_key(set: &str, path: &str) -> String {
    format!("project:paths:{set}:{path}")
}

/// Every breach of the pending rule: a path whose model library lacks a cell needs its row, and a
/// complete path must have none.
pub fn pending_misses(set: &str, missing: &[(String, Vec<String>)], pending: &[String]) -> Vec<String> {
    let mut misses = Vec::new();
    for (path, cells) in missing {
        let key = pending_key(set, path);
        let listed = pending.contains(&key);
        if !cells.is_empty() && !listed {
            misses.push(format!("path {path}: the model library lacks {} and signoff/pending has no row {key}", cells.join(", ")));
        }
        if cells.is_empty() && listed {
            misses.push(format!("path {path}: the model library holds every cell of the path, so its row {key} must leave signoff/pending"));
        }
    }
    misses
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spice(output_rises: bool, delay_ps: f64) -> SpiceEdge {
        SpiceEdge { output_rises, delay_ps, transition_ps: 10.0 }
    }

    fn sta(output_rises: bool, arrival_ps: f64) -> StaEdge {
        StaEdge { output_rises, arrival_ps, slew_ps: 10.0, stages: Vec::new() }
    }

    #[test]
    fn edges_pair_in_both_orders() {
        eprintln!("compare: a falling then rising output in both tools agrees");
        let bench = [spice(false, 40.0), spice(true, 50.0)];
        let report: StaReport = [Some(sta(false, 42.0)), Some(sta(true, 48.0))];
        let pairings = pair_path(&bench, &report);
        assert_eq!(pairings[0], Pairing::Agree { arrival_ps: 42.0, error_pct: 5.0 });
        assert!(judge("p", &bench, &pairings).is_empty());

        eprintln!("compare: the same results in the other order agree too");
        let bench = [spice(true, 50.0), spice(false, 40.0)];
        let report: StaReport = [Some(sta(true, 48.0)), Some(sta(false, 42.0))];
        assert!(judge("p", &bench, &pair_path(&bench, &report)).is_empty());

        eprintln!("compare: STA's edges swapped against ngspice fail on both input edges");
        let swapped: StaReport = [Some(sta(false, 42.0)), Some(sta(true, 48.0))];
        let misses = judge("p", &bench, &pair_path(&bench, &swapped));
        assert_eq!(misses.len(), 2, "{misses:?}");
        assert!(misses[0].contains("path p, rising input") && misses[0].contains("disagrees"), "{}", misses[0]);

        eprintln!("compare: no path in STA where ngspice switches fails, naming path and edge");
        let blocked: StaReport = [Some(sta(true, 48.0)), None];
        let misses = judge("mixed", &bench, &pair_path(&bench, &blocked));
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("path mixed, falling input") && misses[0].contains("no path"), "{}", misses[0]);
    }

    #[test]
    fn limit_of_ten_percent() {
        eprintln!("compare: 10.01 % and -10.01 % fail, 9.99 % and -9.99 % pass");
        let bench = [spice(false, 100.0), spice(true, 100.0)];
        for (arrival, fails) in [(110.01, true), (89.99, true), (109.99, false), (90.01, false)] {
            let report: StaReport = [Some(sta(false, arrival)), Some(sta(true, 100.0))];
            let misses = judge("p", &bench, &pair_path(&bench, &report));
            assert_eq!(!misses.is_empty(), fails, "{arrival}: {misses:?}");
        }
        eprintln!("compare: an arrival that is not a number fails");
        let report: StaReport = [Some(sta(false, f64::NAN)), Some(sta(true, 100.0))];
        assert_eq!(judge("p", &bench, &pair_path(&bench, &report)).len(), 1);
    }

    #[test]
    fn worst_path_in_both_orders() {
        eprintln!("compare: the worst path is the largest error in size, in either order");
        let rows = [("a", "rising", 3.0), ("b", "falling", -7.5), ("c", "rising", 6.0)];
        assert_eq!(worst(&rows), Some(("b", "falling", -7.5)));
        let reversed = [("c", "rising", 6.0), ("b", "falling", -7.5), ("a", "rising", 3.0)];
        assert_eq!(worst(&reversed), Some(("b", "falling", -7.5)));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn pending_rule_both_ways() {
        eprintln!("compare: a left-out path needs its row, and a complete path must have none");
        let missing = vec![("mixed_maji".to_string(), vec!["MAJIxp5_ASAP7_75t_R".to_string()])];
        let misses = pending_misses("ci", &missing, &[]);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("MAJIxp5_ASAP7_75t_R") && misses[0].contains("project:paths:ci:mixed_maji"), "{}", misses[0]);
        assert!(pending_misses("ci", &missing, &["project:paths:ci:mixed_maji".to_string()]).is_empty());
        assert_eq!(pending_misses("all", &missing, &["project:paths:ci:mixed_maji".to_string()]).len(), 1);
        let complete = vec![("inv_fo1".to_string(), Vec::new())];
        assert!(pending_misses("ci", &complete, &[]).is_empty());
        let stale = pending_misses("ci", &complete, &["project:paths:ci:inv_fo1".to_string()]);
        assert!(stale.len() == 1 && stale[0].contains("must leave"), "{stale:?}");
    }
}
