//! ngspice output parser

use anyhow::{bail, Result};
use nom::{
    bytes::complete::{tag, take_till, take_while1},
    character::complete::{char, space0, space1},
    combinator::{all_consuming, map},
    multi::separated_list0,
    sequence::{preceded, separated_pair},
    IResult,
};
use std::collections::BTreeMap;

/// Marker echoed by a deck just before its point loop.
pub const LOOP_START: &str = "RES_START";

/// One `RES` line and the error lines printed while its point ran.
#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub fields: Vec<(String, String)>,
    pub errors: Vec<String>,
}

impl Segment {
    /// Every field as a number; a failed measure leaves an empty or non-numeric field and fails here.
    pub fn numbers(&self) -> Result<BTreeMap<String, f64>> {
        if !self.errors.is_empty() {
            bail!("{}", self.errors.join("; "));
        }
        let mut values = BTreeMap::new();
        for (key, text) in &self.fields {
            let value = parse_number(text)
                .ok_or_else(|| anyhow::anyhow!("RES field {key} has no number ('{text}')"))?;
            if !value.is_finite() {
                bail!("RES field {key} is not finite ('{text}')");
            }
            values.insert(key.clone(), value);
        }
        Ok(values)
    }
}

/// The parsed output of one batch session.
#[derive(Clone, Debug, PartialEq)]
pub struct Output {
    pub segments: Vec<Segment>,
}

fn is_error(line: &str) -> bool {
    let trimmed = line.trim_start();
    trimmed.starts_with("Error") || trimmed.starts_with("error") || trimmed.contains("Error:")
        || trimmed.starts_with("ERROR")
}

fn field(input: &str) -> IResult<&str, (String, String)> {
    map(
        separated_pair(
            take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
            char('='),
            take_till(|c: char| c == ' ' || c == '\t'),
        ),
        |(key, value): (&str, &str)| (key.to_string(), value.to_string()),
    )(input)
}

fn res_line(input: &str) -> IResult<&str, Vec<(String, String)>> {
    let (input, _) = tag("RES")(input)?;
    let (input, fields) = preceded(space1, separated_list0(space1, field))(input)?;
    let (input, _) = space0(input)?;
    Ok((input, fields))
}

/// Split ngspice's output into points. Errors before the loop or after the last point fail the whole job.
pub fn parse_output(text: &str, expected_points: usize) -> Result<Output> {
    let mut segments = Vec::new();
    let mut pending_errors = Vec::new();
    let mut started = false;
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed == LOOP_START {
            if !pending_errors.is_empty() {
                bail!("ngspice failed before the sweep: {}", pending_errors.join("; "));
            }
            started = true;
            continue;
        }
        if trimmed.starts_with("RES ") || trimmed == "RES" {
            if !started {
                bail!("RES line before {LOOP_START}: '{trimmed}'");
            }
            let parsed: IResult<&str, Vec<(String, String)>> = all_consuming(res_line)(trimmed);
            let fields = match parsed {
                Ok((_, fields)) => fields,
                Err(_) => bail!("unparsed RES line: '{trimmed}'"),
            };
            segments.push(Segment {
                fields,
                errors: std::mem::take(&mut pending_errors),
            });
            continue;
        }
        if is_error(trimmed) {
            pending_errors.push(trimmed.to_string());
        }
    }
    if !started {
        bail!("ngspice never reached the sweep ({LOOP_START} missing){}", if pending_errors.is_empty() { String::new() } else { format!(": {}", pending_errors.join("; ")) });
    }
    if !pending_errors.is_empty() {
        bail!("ngspice failed after the last point: {}", pending_errors.join("; "));
    }
    if segments.len() != expected_points {
        bail!("ngspice printed {} RES lines for {expected_points} points", segments.len());
    }
    Ok(Output { segments })
}

/// A SPICE number as ngspice prints it (1.5E-10), with no scale suffix.
pub fn parse_number(text: &str) -> Option<f64> {
    if text.is_empty() {
        return None;
    }
    text.parse::<f64>().ok()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_points_and_errors() {
        eprintln!("parse: two points, the second with a failed measure");
        let text = "header\nRES_START\nRES k=0 d1=1.5E-11 t1=2E-11\nError: measure  d1  trig : out of interval\nError: &d1: no such variable.\nRES k=1 d1= t1=2E-11\n";
        let output = parse_output(text, 2).unwrap();
        let first = output.segments[0].numbers().unwrap();
        assert_eq!(first["d1"], 1.5e-11);
        let second = output.segments[1].numbers().unwrap_err().to_string();
        assert!(second.contains("out of interval"), "{second}");
    }

    #[test]
    fn empty_field_fails() {
        eprintln!("parse: an empty field with no error line still fails");
        let output = parse_output("RES_START\nRES k=0 d1=\n", 1).unwrap();
        assert!(output.segments[0].numbers().is_err());
    }

    #[test]
    fn error_before_loop_fails_job() {
        eprintln!("parse: a netlist error fails the whole job");
        let error = parse_output("Error: unknown subckt: x1\nRES_START\nRES k=0 d=1\n", 1)
            .unwrap_err()
            .to_string();
        assert!(error.contains("unknown subckt"), "{error}");
    }

    #[test]
    fn garbled_and_short_output_fail() {
        eprintln!("parse: garbled RES line, missing points, missing loop marker");
        assert!(parse_output("RES_START\nRES k=0 =3\n", 1).is_err());
        assert!(parse_output("RES_START\nRES k=0 d=1\n", 2).is_err());
        assert!(parse_output("RES k=0 d=1\n", 1).is_err());
        assert!(parse_output("", 0).is_err());
    }
}
