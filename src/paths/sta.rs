//! Path timing in Yosys and OpenSTA

use super::circuit::Circuit;
use crate::flow::mapping::yosys;
use crate::spice::deck::render;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

/// What OpenSTA reported for one input edge: the output edge with its arrival and slew, or no path.
#[derive(Clone, Debug, PartialEq)]
pub struct StaEdge {
    pub output_rises: bool,
    pub arrival_ps: f64,
    pub slew_ps: f64,
    /// Delay of each stage output on the path, by instance name.
    pub stages: Vec<(String, f64)>,
}

/// The report of both input edges, rising first. None where OpenSTA found no path.
pub type StaReport = [Option<StaEdge>; 2];

const EDGE_MARK: &str = "PRINVO_EDGE";
const END_MARK: &str = "PRINVO_END";
const NO_PATH: &str = "No paths found.";

/// Templates of `sta/`.
pub struct Templates {
    pub read: String,
    pub timing: String,
}

impl Templates {
    pub fn project(root: &Path) -> Result<Templates> {
        let read = |name: &str| {
            let path = root.join("sta").join(name);
            std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))
        };
        Ok(Templates { read: read("read.ys")?, timing: read("path.tcl")? })
    }
}

/// Read the path's Verilog against the Liberty files in Yosys, which fails on a cell that no file
/// defines, then time it in OpenSTA. Every file goes to `folder`.
pub fn time_path(
    templates: &Templates,
    circuit: &Circuit,
    liberty: &[PathBuf],
    transition_ps: f64,
    folder: &Path,
) -> Result<StaReport> {
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    let absolute = |path: &Path| std::path::absolute(path).with_context(|| format!("resolving {}", path.display()));
    let verilog = folder.join(format!("{}.v", circuit.name));
    std::fs::write(&verilog, circuit.verilog()).with_context(|| format!("writing {}", verilog.display()))?;
    let netlist = folder.join(format!("{}.yosys.v", circuit.name));

    // check the cells in Yosys
    let mut reads = String::new();
    for file in liberty {
        reads.push_str(&format!("read_liberty -lib {}\n", absolute(file)?.display()));
    }
    let mut values = BTreeMap::new();
    values.insert("READ_LIBERTY", reads.trim_end().to_string());
    values.insert("VERILOG", absolute(&verilog)?.display().to_string());
    values.insert("TOP", circuit.name.clone());
    values.insert("NETLIST", absolute(&netlist)?.display().to_string());
    let script = folder.join(format!("{}.ys", circuit.name));
    std::fs::write(&script, render(&templates.read, &values)?)?;
    yosys(&script, &folder.join(format!("{}.yosys.log", circuit.name)))?;

    // time both edges in OpenSTA
    let mut reads = String::new();
    for file in liberty {
        reads.push_str(&format!("read_liberty {}\n", absolute(file)?.display()));
    }
    let cases: Vec<String> = circuit
        .sides
        .iter()
        .map(|(net, level)| format!("set_case_analysis {} [get_ports {net}]", u8::from(*level)))
        .collect();
    let mut values = BTreeMap::new();
    values.insert("READ_LIBERTY", reads.trim_end().to_string());
    values.insert("NETLIST", absolute(&netlist)?.display().to_string());
    values.insert("TOP", circuit.name.clone());
    values.insert("CASES", cases.join("\n"));
    values.insert("TRANSITION", format!("{transition_ps}"));
    values.insert("LOAD", format!("{}", circuit.load_ff));
    let script = folder.join(format!("{}.tcl", circuit.name));
    std::fs::write(&script, render(&templates.timing, &values)?)?;
    let text = opensta(&script, &folder.join(format!("{}.sta.log", circuit.name)))?;
    parse_report(&text).with_context(|| format!("OpenSTA report of {} ({})", circuit.name, script.display()))
}

/// Run one OpenSTA script and return its output; an error line fails.
pub fn opensta(script: &Path, log: &Path) -> Result<String> {
    let output = Command::new("sta")
        .arg("-no_init")
        .arg("-no_splash")
        .arg("-exit")
        .arg(script)
        .stdin(Stdio::null())
        .output()
        .context("starting sta (OpenSTA must be on PATH)")?;
    let text = format!("{}\n{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(log, &text).with_context(|| format!("writing {}", log.display()))?;
    let errors: Vec<&str> = text.lines().map(str::trim).filter(|line| line.starts_with("Error")).collect();
    if !output.status.success() || !errors.is_empty() {
        bail!("sta {} ({}): {}", script.display(), output.status, errors.join(" | "));
    }
    Ok(text)
}

/// Read the two edge sections of the timing script's output. A missing section or end mark, a
/// section that is neither a path nor "No paths found.", and a path that does not end at `out`
/// fail.
pub fn parse_report(text: &str) -> Result<StaReport> {
    ensure!(text.lines().any(|l| l.trim() == END_MARK), "the report has no {END_MARK} line, so OpenSTA stopped early");
    let mut sections: BTreeMap<String, Vec<&str>> = BTreeMap::new();
    let mut current: Option<String> = None;
    for line in text.lines() {
        let trimmed = line.trim();
        if let Some(edge) = trimmed.strip_prefix(EDGE_MARK) {
            let edge = edge.trim().to_string();
            ensure!(!sections.contains_key(&edge), "the report holds the {edge} edge twice");
            sections.insert(edge.clone(), Vec::new());
            current = Some(edge);
        } else if trimmed == END_MARK {
            current = None;
        } else if let Some(edge) = &current {
            sections.get_mut(edge).unwrap().push(line);
        }
    }
    let mut report: StaReport = [None, None];
    for (slot, edge) in ["rise", "fall"].iter().enumerate() {
        let lines = sections.get(*edge).with_context(|| format!("the report has no {edge} section"))?;
        report[slot] = parse_section(lines).with_context(|| format!("{edge} input"))?;
    }
    Ok(report)
}

fn parse_section(lines: &[&str]) -> Result<Option<StaEdge>> {
    if lines.iter().any(|l| l.trim() == NO_PATH) {
        return Ok(None);
    }
    let mut arrival = None;
    let mut end = None;
    let mut stages = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if line.contains("data arrival time") {
            let value = fields.first().and_then(|f| f.parse::<f64>().ok()).with_context(|| format!("unparsed arrival line '{}'", line.trim()))?;
            arrival = Some(value);
            continue;
        }

        // a point line: slew, delay, time, edge, pin and (cell or port)
        if fields.len() == 6 && (fields[3] == "^" || fields[3] == "v") {
            let numbers: Vec<f64> = fields[..3].iter().map(|f| f.parse::<f64>()).collect::<std::result::Result<_, _>>().with_context(|| format!("unparsed point line '{}'", line.trim()))?;
            let pin = fields[4];
            if pin == "out" && fields[5] == "(out)" {
                end = Some((fields[3] == "^", numbers[2], numbers[0]));
            } else if let Some(instance) = pin.strip_suffix("/Y") {
                stages.push((instance.to_string(), numbers[1]));
            }
        }
    }
    let (output_rises, time, slew) = end.context("no point line reaches port out and no 'No paths found.'")?;
    let arrival = arrival.context("no data arrival time")?;
    ensure!((arrival - time).abs() < 1e-3, "the arrival {arrival} differs from the time {time} at port out");
    ensure!(arrival.is_finite() && slew.is_finite() && slew > 0.0, "arrival {arrival} ps or slew {slew} ps is not a number");
    Ok(Some(StaEdge { output_rises, arrival_ps: arrival, slew_ps: slew, stages }))
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const RISE: &str = "PRINVO_EDGE rise
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000 ^ input external delay
  20.0000    0.0000    0.0000 ^ in (in)
  20.0000    0.0000    0.0000 ^ u0/A (INVx1_ASAP7_75t_L)
   8.6033    6.5583    6.5583 v u0/Y (INVx1_ASAP7_75t_L)
   8.6033    0.0000    6.5583 v u1/A (INVx1_ASAP7_75t_R)
  26.2325   22.0864   28.6447 ^ u1/Y (INVx1_ASAP7_75t_R)
  26.2325    0.0000   28.6447 ^ out (out)
                      28.6447   data arrival time
----------------------------------------------------------------------
(Path is unconstrained)
";

    fn report(rise: &str, fall: &str) -> String {
        format!("{rise}\nPRINVO_EDGE fall\n{fall}\nPRINVO_END\n")
    }

    #[test]
    fn report_parsed() {
        eprintln!("sta: a rising input to a rising output and a blocked falling input");
        let parsed = parse_report(&report(RISE, "No paths found.")).unwrap();
        let rise = parsed[0].as_ref().unwrap();
        assert!(rise.output_rises);
        assert!((rise.arrival_ps - 28.6447).abs() < 1e-9);
        assert!((rise.slew_ps - 26.2325).abs() < 1e-9);
        assert_eq!(rise.stages, vec![("u0".to_string(), 6.5583), ("u1".to_string(), 22.0864)]);
        assert!(parsed[1].is_none());
    }

    #[test]
    fn bad_reports_fail() {
        eprintln!("sta: a missing end mark, a missing edge, a garbled line and an empty section fail");
        let good = report(RISE, "No paths found.");
        assert!(parse_report(&good.replace("PRINVO_END", "")).is_err());
        assert!(parse_report(&good.replace("PRINVO_EDGE fall\n", "")).is_err());
        let garbled = good.replace("26.2325    0.0000   28.6447 ^ out (out)", "26.2325    0.0x00   28.6447 ^ out (out)");
        assert!(parse_report(&garbled).is_err());
        assert!(parse_report(&report(RISE, "")).is_err());
        let no_arrival = good.replace("28.6447   data arrival time", "");
        assert!(parse_report(&no_arrival).is_err());
        let other_end = good.replace("^ out (out)", "^ n3 (out)");
        assert!(parse_report(&other_end).is_err());
        assert!(parse_report("").is_err());
    }
}
