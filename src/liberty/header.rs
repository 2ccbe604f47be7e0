//! Liberty header reader

use std::fs::File;
use std::io::Read;
use std::path::Path;

use anyhow::{anyhow, bail, Result};
use flate2::read::GzDecoder;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, multispace1};
use nom::combinator::value;
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::sequence::tuple;
use nom::IResult;

/// Library-level group kept by the reader, attributes in file order
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub name: String,
    pub attributes: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryHeader {
    pub library_name: String,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, String)>,
    pub groups: Vec<Group>,
}

/// Measurement thresholds in percent of the supply, derate as a factor
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

pub const THRESHOLD_ATTRIBUTES: [&str; 8] = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
];

const KEPT_GROUPS: [&str; 3] = ["operating_conditions", "input_voltage", "output_voltage"];

impl LibraryHeader {
    pub fn read(path: &Path) -> Result<Self> {
        let text = read_text(path)?;
        Self::parse(&text).map_err(|error| anyhow!("{}: {error}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Self> {
        let mut body = LibraryBody::open(text).map_err(|error| describe(text, error))?;
        let mut header = LibraryHeader {
            library_name: unquote(&body.name).to_string(),
            simple: Vec::new(),
            complex: Vec::new(),
            groups: Vec::new(),
        };

        // Read statements up to the first cell
        loop {
            if body.at_cell().map_err(|error| describe(text, error))? {
                break;
            }
            match body.next().map_err(|error| describe(text, error))? {
                None => break,
                Some(Statement::Simple { name, value }) => header.simple.push((name, value)),
                Some(Statement::Complex { name, arguments }) => {
                    header.complex.push((name, arguments))
                }
                Some(Statement::Group { kind, name, body }) => {
                    if KEPT_GROUPS.contains(&kind.as_str()) {
                        header.groups.push(kept_group(kind, name, body)?);
                    }
                }
            }
        }
        Ok(header)
    }

    pub fn simple_value(&self, name: &str) -> Result<&str> {
        self.simple
            .iter()
            .find(|(attribute, _)| attribute == name)
            .map(|(_, value)| value.as_str())
            .ok_or_else(|| anyhow!("library {} has no `{name}` attribute", self.library_name))
    }

    pub fn complex_value(&self, name: &str) -> Result<&str> {
        self.complex
            .iter()
            .find(|(attribute, _)| attribute == name)
            .map(|(_, arguments)| arguments.as_str())
            .ok_or_else(|| anyhow!("library {} has no `{name}` attribute", self.library_name))
    }

    pub fn number(&self, name: &str) -> Result<f64> {
        let text = self.simple_value(name)?;
        match text.parse::<f64>() {
            Ok(number) if number.is_finite() => Ok(number),
            _ => bail!(
                "attribute `{name}` of library {} is `{text}`, not a number",
                self.library_name
            ),
        }
    }

    /// The one group of this kind, an error when there are none or several
    pub fn group(&self, kind: &str) -> Result<&Group> {
        let mut found = self.groups.iter().filter(|group| group.kind == kind);
        match (found.next(), found.next()) {
            (Some(group), None) => Ok(group),
            (None, _) => bail!("library {} has no `{kind}` group", self.library_name),
            (Some(_), Some(_)) => bail!(
                "library {} has more than one `{kind}` group, the writer needs exactly one",
                self.library_name
            ),
        }
    }

    pub fn thresholds(&self) -> Result<Thresholds> {
        let percent = |k: usize| self.number(THRESHOLD_ATTRIBUTES[k]);
        let thresholds = Thresholds {
            input_rise: percent(0)?,
            input_fall: percent(1)?,
            output_rise: percent(2)?,
            output_fall: percent(3)?,
            slew_lower_rise: percent(4)?,
            slew_lower_fall: percent(5)?,
            slew_upper_rise: percent(6)?,
            slew_upper_fall: percent(7)?,
            slew_derate: self.number("slew_derate_from_library")?,
        };

        // Check ranges
        for name in THRESHOLD_ATTRIBUTES {
            let percent = self.number(name)?;
            if !(0.0..=100.0).contains(&percent) {
                bail!(
                    "`{name}` of library {} is {percent}, outside 0 to 100 percent",
                    self.library_name
                );
            }
        }
        for (edge, lower, upper) in [
            (
                "rise",
                thresholds.slew_lower_rise,
                thresholds.slew_upper_rise,
            ),
            (
                "fall",
                thresholds.slew_lower_fall,
                thresholds.slew_upper_fall,
            ),
        ] {
            if lower >= upper {
                bail!(
                    "library {} has slew thresholds for {edge} of {lower} and {upper} percent, the lower one must be below the upper one",
                    self.library_name
                );
            }
        }
        if !(thresholds.slew_derate > 0.0 && thresholds.slew_derate <= 1.0) {
            bail!(
                "`slew_derate_from_library` of library {} is {}, outside (0, 1]",
                self.library_name,
                thresholds.slew_derate
            );
        }
        Ok(thresholds)
    }

    pub fn time_unit_ps(&self) -> Result<f64> {
        let text = self.simple_value("time_unit")?;
        match unquote(text) {
            "1ps" => Ok(1.0),
            "1ns" => Ok(1000.0),
            _ => bail!(
                "time_unit {text} of library {} is not 1ps or 1ns",
                self.library_name
            ),
        }
    }

    pub fn capacitance_unit_ff(&self) -> Result<f64> {
        let text = self.complex_value("capacitive_load_unit")?;
        let parts: Vec<&str> = text.split(',').map(str::trim).collect();
        let unit = match parts.as_slice() {
            [multiplier, unit] => match multiplier.parse::<f64>() {
                Ok(multiplier) if multiplier.is_finite() && multiplier > 0.0 => {
                    match unit.to_ascii_lowercase().as_str() {
                        "ff" => Some(multiplier),
                        "pf" => Some(multiplier * 1000.0),
                        _ => None,
                    }
                }
                _ => None,
            },
            _ => None,
        };
        unit.ok_or_else(|| {
            anyhow!(
                "capacitive_load_unit ({text}) of library {} is not a positive multiple of ff or pf",
                self.library_name
            )
        })
    }

    pub fn nominal(&self) -> Result<(f64, f64)> {
        Ok((self.number("nom_voltage")?, self.number("nom_temperature")?))
    }

    pub fn required(&self) -> Result<()> {
        self.simple_value("delay_model")?;
        self.simple_value("time_unit")?;
        self.complex_value("capacitive_load_unit")?;
        self.simple_value("voltage_unit")?;
        for name in THRESHOLD_ATTRIBUTES {
            self.simple_value(name)?;
        }
        for name in [
            "slew_derate_from_library",
            "nom_voltage",
            "nom_temperature",
            "nom_process",
        ] {
            self.simple_value(name)?;
        }

        // Check supply rails
        for rail in ["VDD", "VSS"] {
            let mapped = self.complex.iter().any(|(name, arguments)| {
                name == "voltage_map" && arguments.split(',').next().map(str::trim) == Some(rail)
            });
            if !mapped {
                bail!(
                    "library {} has no `voltage_map ({rail}, ...)`",
                    self.library_name
                );
            }
        }

        // Check conditions and voltage levels
        let conditions = self.group("operating_conditions")?;
        let default = self.simple_value("default_operating_conditions")?;
        if unquote(default) != unquote(&conditions.name) {
            bail!(
                "default_operating_conditions {default} of library {} names no operating_conditions group (found {})",
                self.library_name,
                conditions.name
            );
        }
        self.group("input_voltage")?;
        self.group("output_voltage")?;
        Ok(())
    }
}

/// Index values of the first `cell_rise` table of `cell`, never its values
pub fn read_cell_index(path: &Path, cell: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let text = read_text(path)?;
    let located = |error| anyhow!("{}: {}", path.display(), describe(&text, error));
    let mut body = LibraryBody::open(&text).map_err(located)?;

    while let Some(statement) = body.next().map_err(located)? {
        let Statement::Group {
            kind,
            name,
            body: statements,
        } = statement
        else {
            continue;
        };
        if kind != "cell" || unquote(&name) != cell {
            continue;
        }
        let Some(table) = first_group(&statements, "cell_rise") else {
            bail!("cell {cell} in {} has no cell_rise table", path.display());
        };
        let axis = |index: &str| {
            table
                .iter()
                .find_map(|statement| match statement {
                    Statement::Complex { name, arguments } if name == index => Some(arguments),
                    _ => None,
                })
                .ok_or_else(|| {
                    anyhow!(
                        "cell_rise of cell {cell} in {} has no {index}",
                        path.display()
                    )
                })
                .and_then(|text| {
                    numbers(text).ok_or_else(|| {
                        anyhow!(
                            "{index} ({text}) of cell {cell} in {} is not a list of numbers",
                            path.display()
                        )
                    })
                })
        };
        return Ok((axis("index_1")?, axis("index_2")?));
    }
    bail!("cell {cell} is not in {}", path.display())
}

fn unquote(text: &str) -> &str {
    text.strip_prefix('"')
        .and_then(|inner| inner.strip_suffix('"'))
        .unwrap_or(text)
}

fn numbers(text: &str) -> Option<Vec<f64>> {
    unquote(text)
        .split(',')
        .map(|item| {
            item.trim()
                .parse::<f64>()
                .ok()
                .filter(|number| number.is_finite())
        })
        .collect()
}

fn read_text(path: &Path) -> Result<String> {
    let mut file = File::open(path)
        .map_err(|error| anyhow!("cannot open Liberty file {}: {error}", path.display()))?;
    let mut text = String::new();
    let read = if path.extension().is_some_and(|extension| extension == "gz") {
        GzDecoder::new(file).read_to_string(&mut text)
    } else {
        file.read_to_string(&mut text)
    };
    read.map_err(|error| anyhow!("cannot read Liberty file {}: {error}", path.display()))?;
    Ok(text)
}

fn kept_group(kind: String, name: String, body: Vec<Statement>) -> Result<Group> {
    let mut attributes = Vec::new();
    for statement in body {
        match statement {
            Statement::Simple { name, value } => attributes.push((name, value)),
            Statement::Complex { name: inner, .. } | Statement::Group { kind: inner, .. } => bail!(
                "{kind} ({name}) contains `{inner}`, but the header reader keeps only simple attributes in this group"
            ),
        }
    }
    Ok(Group {
        kind,
        name,
        attributes,
    })
}

fn first_group<'a>(statements: &'a [Statement], kind: &str) -> Option<&'a [Statement]> {
    statements.iter().find_map(|statement| match statement {
        Statement::Group {
            kind: found, body, ..
        } if found == kind => Some(body.as_slice()),
        Statement::Group { body, .. } => first_group(body, kind),
        _ => None,
    })
}

// Syntax tree

#[derive(Debug)]
enum Statement {
    Simple {
        name: String,
        value: String,
    },
    Complex {
        name: String,
        arguments: String,
    },
    Group {
        kind: String,
        name: String,
        body: Vec<Statement>,
    },
}

#[derive(Debug)]
struct SyntaxError<'a> {
    at: &'a str,
    problem: String,
}

impl<'a> ParseError<&'a str> for SyntaxError<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        SyntaxError {
            at: input,
            problem: format!("unexpected text ({})", kind.description()),
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, SyntaxError<'a>>;

fn failure<'a, T>(at: &'a str, problem: impl Into<String>) -> Parsed<'a, T> {
    Err(nom::Err::Failure(SyntaxError {
        at,
        problem: problem.into(),
    }))
}

fn settle<'a>(text: &'a str, error: nom::Err<SyntaxError<'a>>) -> SyntaxError<'a> {
    match error {
        nom::Err::Error(error) | nom::Err::Failure(error) => error,
        nom::Err::Incomplete(_) => SyntaxError {
            at: &text[text.len()..],
            problem: "unexpected end of file".to_string(),
        },
    }
}

fn describe(text: &str, error: SyntaxError) -> anyhow::Error {
    let offset = text.len() - error.at.len();
    let line = 1 + text[..offset].matches('\n').count();
    let near = error.at.lines().next().unwrap_or("").trim();
    if near.is_empty() {
        anyhow!("line {line}: {}", error.problem)
    } else {
        let near: String = near.chars().take(40).collect();
        anyhow!("line {line}: {}, near `{near}`", error.problem)
    }
}

// Blanks, comments and continuations

fn blank(input: &str) -> Parsed<'_, ()> {
    value(
        (),
        many0_count(alt((value((), multispace1), comment, continuation))),
    )(input)
}

fn comment(input: &str) -> Parsed<'_, ()> {
    let (rest, _) = tag("/*")(input)?;
    match take_until::<_, _, SyntaxError>("*/")(rest) {
        Ok((rest, _)) => Ok((&rest[2..], ())),
        Err(_) => failure(input, "comment is not closed"),
    }
}

fn continuation(input: &str) -> Parsed<'_, ()> {
    value(
        (),
        tuple((
            char('\\'),
            take_while(|c| c == ' ' || c == '\t' || c == '\r'),
            char('\n'),
        )),
    )(input)
}

fn identifier(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

// Statements

fn statement(input: &str) -> Parsed<'_, Statement> {
    let (rest, name) = identifier(input)?;
    let (rest, ()) = blank(rest)?;

    if let Some(after) = rest.strip_prefix(':') {
        let (after, value) = scan(after, name, false)?;
        if value.is_empty() {
            return failure(rest, format!("attribute `{name}` has no value"));
        }
        return Ok((
            after,
            Statement::Simple {
                name: name.to_string(),
                value,
            },
        ));
    }

    if let Some(after) = rest.strip_prefix('(') {
        let (after, arguments) = scan(after, name, true)?;
        let (next, ()) = blank(after)?;
        if let Some(inside) = next.strip_prefix('{') {
            let (after, body) = group_body(inside, name, &arguments, input)?;
            let group = Statement::Group {
                kind: name.to_string(),
                name: arguments,
                body,
            };
            return Ok((after, group));
        }

        // Accept a complex attribute without its semicolon, as OpenSTA does
        let after = next.strip_prefix(';').unwrap_or(after);
        return Ok((
            after,
            Statement::Complex {
                name: name.to_string(),
                arguments,
            },
        ));
    }

    failure(rest, format!("expected `:` or `(` after `{name}`"))
}

fn group_body<'a>(
    input: &'a str,
    kind: &str,
    name: &str,
    opening: &'a str,
) -> Parsed<'a, Vec<Statement>> {
    let mut body = Vec::new();
    let mut rest = input;
    loop {
        let (next, ()) = blank(rest)?;
        if next.is_empty() {
            return failure(opening, format!("group `{kind} ({name})` is not closed"));
        }
        if let Some(after) = next.strip_prefix('}') {
            return Ok((after, body));
        }
        let (after, statement) = match statement(next) {
            Err(nom::Err::Error(_)) => {
                return failure(
                    next,
                    format!("expected an attribute, a group or `}}` in `{kind} ({name})`"),
                )
            }
            parsed => parsed?,
        };
        body.push(statement);
        rest = after;
    }
}

/// Value text up to `;` (or `)` for an argument list), blank runs outside strings collapsed to one space
fn scan<'a>(input: &'a str, name: &str, arguments: bool) -> Parsed<'a, String> {
    let mut text = String::new();
    let mut spaced = false;
    let mut rest = input;
    loop {
        let Some(c) = rest.chars().next() else {
            if arguments {
                return failure(input, format!("argument list of `{name}` is not closed"));
            }
            return Ok((rest, text));
        };

        // Skip comments and continuations
        if c == '/' || c == '\\' {
            match alt((comment, continuation))(rest) {
                Ok((after, ())) => {
                    spaced = true;
                    rest = after;
                    continue;
                }
                Err(nom::Err::Error(_)) => {}
                Err(error) => return Err(error),
            }
        }

        // Stop at the terminator, or at the line end for a simple attribute
        match c {
            ')' if arguments => return Ok((&rest[1..], text)),
            ';' if !arguments => return Ok((&rest[1..], text)),
            '\n' | '}' if !arguments => return Ok((rest, text)),
            ';' | '{' | '}' => {
                return failure(
                    rest,
                    format!("unexpected `{c}` in the arguments or value of `{name}`"),
                )
            }
            _ => {}
        }

        if c.is_whitespace() {
            spaced = true;
            rest = &rest[c.len_utf8()..];
            continue;
        }
        if spaced && !text.is_empty() {
            text.push(' ');
        }
        spaced = false;
        if c == '"' {
            let (after, quoted) = quoted(rest, name)?;
            text.push_str(&quoted);
            rest = after;
        } else {
            text.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
}

/// Quoted string with its quotes, continuations removed
fn quoted<'a>(input: &'a str, name: &str) -> Parsed<'a, String> {
    let mut text = String::from('"');
    let mut rest = &input[1..];
    loop {
        let Some(c) = rest.chars().next() else {
            return failure(input, format!("string in `{name}` is not closed"));
        };
        if c == '\\' {
            if let Ok((after, ())) = continuation(rest) {
                rest = after;
                continue;
            }
        }
        text.push(c);
        rest = &rest[c.len_utf8()..];
        if c == '"' {
            return Ok((rest, text));
        }
        if c == '\\' {
            if let Some(escaped) = rest.chars().next() {
                text.push(escaped);
                rest = &rest[escaped.len_utf8()..];
            }
        }
    }
}

// Library body

struct LibraryBody<'a> {
    text: &'a str,
    name: String,
    opening: &'a str,
    rest: &'a str,
}

impl<'a> LibraryBody<'a> {
    fn open(text: &'a str) -> Result<Self, SyntaxError<'a>> {
        let opened = |input: &'a str| -> Parsed<'a, (&'a str, String)> {
            let (start, ()) = blank(input)?;
            let expected = || {
                failure(
                    start,
                    "expected `library (NAME) {` at the start of the file",
                )
            };
            let Ok((rest, "library")) = identifier(start) else {
                return expected();
            };
            let (rest, ()) = blank(rest)?;
            let Some(rest) = rest.strip_prefix('(') else {
                return expected();
            };
            let (rest, name) = scan(rest, "library", true)?;
            let (rest, ()) = blank(rest)?;
            let Some(rest) = rest.strip_prefix('{') else {
                return expected();
            };
            Ok((rest, (start, name)))
        };
        let (rest, (opening, name)) = opened(text).map_err(|error| settle(text, error))?;
        Ok(LibraryBody {
            text,
            name,
            opening,
            rest,
        })
    }

    /// Whether the next statement opens a `cell` group
    fn at_cell(&mut self) -> Result<bool, SyntaxError<'a>> {
        let (next, ()) = blank(self.rest).map_err(|error| settle(self.text, error))?;
        self.rest = next;
        let Ok((after, "cell")) = identifier(next) else {
            return Ok(false);
        };
        let (after, ()) = blank(after).map_err(|error| settle(self.text, error))?;
        Ok(after.starts_with('('))
    }

    /// Next library-level statement, or `None` at the closing brace
    fn next(&mut self) -> Result<Option<Statement>, SyntaxError<'a>> {
        let (next, ()) = blank(self.rest).map_err(|error| settle(self.text, error))?;
        if next.is_empty() {
            return Err(SyntaxError {
                at: self.opening,
                problem: format!("library ({}) is not closed", self.name),
            });
        }
        if let Some(after) = next.strip_prefix('}') {
            self.rest = after;
            return Ok(None);
        }
        let (after, statement) = match statement(next) {
            Ok(parsed) => parsed,
            Err(nom::Err::Error(_)) => {
                return Err(SyntaxError {
                    at: next,
                    problem: "expected an attribute, a group or `}` in the library".to_string(),
                })
            }
            Err(error) => return Err(settle(self.text, error)),
        };
        self.rest = after;
        Ok(Some(statement))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn fixture_text() -> String {
        std::fs::read_to_string(fixture("nokit_header.lib")).unwrap()
    }

    fn shipped_library() -> PathBuf {
        let flow_home = std::env::var_os("FLOW_HOME")
            .expect("FLOW_HOME is not set, so the shipped ASAP7 Liberty cannot be found");
        Path::new(&flow_home)
            .join("platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
    }

    fn parse_error(text: &str) -> String {
        let message = LibraryHeader::parse(text).unwrap_err().to_string();
        eprintln!("header: rejected with `{message}`");
        message
    }

    fn edited(from: &str, to: &str) -> LibraryHeader {
        let text = fixture_text();
        assert!(text.contains(from), "fixture lacks `{from}`");
        LibraryHeader::parse(&text.replacen(from, to, 1)).unwrap()
    }

    #[test]
    fn fixture_header() {
        eprintln!("header: reading the nokit_header fixture");
        let header = LibraryHeader::read(&fixture("nokit_header.lib")).unwrap();
        assert_eq!(header.library_name, "nokit_header");

        eprintln!("header: simple attributes in file order, quotes kept");
        assert_eq!(
            header.simple[0],
            ("comment".to_string(), "\"\"".to_string())
        );
        assert_eq!(
            header.simple[1],
            ("delay_model".to_string(), "table_lookup".to_string())
        );
        assert_eq!(header.simple_value("time_unit").unwrap(), "\"1ps\"");
        assert_eq!(
            header.simple_value("revision").unwrap(),
            "\"2.0 with a continued line\""
        );
        assert_eq!(
            header.simple_value("default_operating_conditions").unwrap(),
            "typical_0p75"
        );

        eprintln!("header: complex attributes");
        assert_eq!(
            header.complex_value("capacitive_load_unit").unwrap(),
            "1,ff"
        );
        let maps: Vec<&str> = header
            .complex
            .iter()
            .filter(|(name, _)| name == "voltage_map")
            .map(|(_, arguments)| arguments.as_str())
            .collect();
        assert_eq!(maps, ["VDD, 0.75", "VSS, 0"]);

        eprintln!("header: kept groups only");
        let kinds: Vec<&str> = header
            .groups
            .iter()
            .map(|group| group.kind.as_str())
            .collect();
        assert_eq!(
            kinds,
            ["operating_conditions", "input_voltage", "output_voltage"]
        );
        let conditions = header.group("operating_conditions").unwrap();
        assert_eq!(conditions.name, "typical_0p75");
        assert_eq!(
            conditions.attributes[2],
            ("voltage".to_string(), "0.75".to_string())
        );

        eprintln!("header: reading stops at the first cell");
        assert!(header.simple_value("area").is_err());

        eprintln!("header: units, nominal point and thresholds");
        assert_eq!(header.time_unit_ps().unwrap(), 1.0);
        assert_eq!(header.capacitance_unit_ff().unwrap(), 1.0);
        assert_eq!(header.nominal().unwrap(), (0.75, 27.0));
        let thresholds = header.thresholds().unwrap();
        assert_eq!(thresholds.input_rise, 50.0);
        assert_eq!(thresholds.output_fall, 50.0);
        assert_eq!(thresholds.slew_lower_rise, 20.0);
        assert_eq!(thresholds.slew_upper_fall, 80.0);
        assert_eq!(thresholds.slew_derate, 1.0);
        header.required().unwrap();
    }

    #[test]
    fn garbled_header_fails() {
        eprintln!("header: reading the garbled fixture");
        let path = fixture("nokit_garbled.lib");
        let message = LibraryHeader::read(&path).unwrap_err().to_string();
        eprintln!("header: rejected with `{message}`");
        assert!(message.contains("nokit_garbled.lib"), "{message}");
        assert!(
            message.contains("line 7: expected `:` or `(` after `nom_voltage`"),
            "{message}"
        );

        eprintln!("header: other syntax faults");
        assert!(parse_error("").contains("line 1: expected `library (NAME) {`"));
        assert!(parse_error("library (x) {\n  time_unit : \"1ps\";\n")
            .contains("line 1: library (x) is not closed"));
        assert!(
            parse_error("library (x) {\n  /* open\n  time_unit : \"1ps\";\n}\n")
                .contains("line 2: comment is not closed")
        );
        assert!(parse_error("library (x) {\n  revision : \"1.0;\n}\n")
            .contains("line 2: string in `revision` is not closed"));
        assert!(parse_error("library (x) {\n  nom_voltage : ;\n}\n")
            .contains("line 2: attribute `nom_voltage` has no value"));
        assert!(parse_error("library (x) {\n  voltage_map (VDD, 0.7;\n}\n")
            .contains("line 2: unexpected `;`"));
        assert!(
            parse_error("library (x) {\n  lu_table_template (t) {\n    variable_1 : x;\n")
                .contains("line 2: group `lu_table_template (t)` is not closed")
        );
        assert!(parse_error("library (x) {\n  ; \n}\n")
            .contains("line 2: expected an attribute, a group or `}` in the library"));
        assert!(parse_error(
            "library (x) {\n  input_voltage (v) {\n    power_rail (VDD, 0.7);\n  }\n}\n"
        )
        .contains("input_voltage (v) contains `power_rail`"));
    }

    #[test]
    fn missing_attributes_are_named() {
        let text = fixture_text();
        let attributes = [
            "delay_model",
            "time_unit",
            "capacitive_load_unit",
            "voltage_unit",
        ]
        .into_iter()
        .chain(THRESHOLD_ATTRIBUTES)
        .chain([
            "slew_derate_from_library",
            "nom_voltage",
            "nom_temperature",
            "nom_process",
            "default_operating_conditions",
        ]);
        for name in attributes {
            eprintln!("required: header without `{name}`");
            let pruned: String = text
                .lines()
                .filter(|line| !line.trim_start().starts_with(name))
                .map(|line| format!("{line}\n"))
                .collect();
            let message = LibraryHeader::parse(&pruned)
                .unwrap()
                .required()
                .unwrap_err()
                .to_string();
            assert!(message.contains(&format!("`{name}`")), "{message}");
        }

        eprintln!("required: header without the VSS voltage map");
        let message = edited("voltage_map (VSS, 0);", "")
            .required()
            .unwrap_err()
            .to_string();
        assert!(message.contains("voltage_map (VSS"), "{message}");

        eprintln!("required: default conditions naming no group");
        let message = edited(
            "default_operating_conditions : typical_0p75;",
            "default_operating_conditions : slow;",
        )
        .required()
        .unwrap_err()
        .to_string();
        assert!(
            message.contains("default_operating_conditions slow"),
            "{message}"
        );

        eprintln!("required: missing and doubled groups");
        let message = edited(
            "input_voltage (nokit_input)",
            "skipped_voltage (nokit_input)",
        )
        .required()
        .unwrap_err()
        .to_string();
        assert!(message.contains("no `input_voltage` group"), "{message}");
        let message = edited(
            "input_voltage (nokit_input)",
            "output_voltage (nokit_extra) {\n  }\n  input_voltage (nokit_input)",
        )
        .required()
        .unwrap_err()
        .to_string();
        assert!(
            message.contains("more than one `output_voltage` group"),
            "{message}"
        );
    }

    #[test]
    fn units() {
        eprintln!("units: 1ns and 1pf");
        assert_eq!(edited("\"1ps\"", "\"1ns\"").time_unit_ps().unwrap(), 1000.0);
        assert_eq!(
            edited("(1,ff)", "(1,pf)").capacitance_unit_ff().unwrap(),
            1000.0
        );

        eprintln!("units: 10ps, 1us and 1nf rejected");
        for unit in ["\"10ps\"", "\"1us\""] {
            let message = edited("\"1ps\"", unit)
                .time_unit_ps()
                .unwrap_err()
                .to_string();
            assert!(message.contains("is not 1ps or 1ns"), "{message}");
        }
        let message = edited("(1,ff)", "(1,nf)")
            .capacitance_unit_ff()
            .unwrap_err()
            .to_string();
        assert!(message.contains("capacitive_load_unit (1,nf)"), "{message}");
        let message = edited("(1,ff)", "(0,ff)")
            .capacitance_unit_ff()
            .unwrap_err()
            .to_string();
        assert!(message.contains("not a positive multiple"), "{message}");

        eprintln!("units: nominal voltage that is not a number");
        let message = edited("nom_voltage : 0.75;", "nom_voltage : high;")
            .nominal()
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("`nom_voltage` of library nokit_header is `high`"),
            "{message}"
        );
    }

    #[test]
    fn threshold_limits() {
        eprintln!("thresholds: 100 percent accepted, 100.5 rejected");
        edited(
            "output_threshold_pct_rise : 50;",
            "output_threshold_pct_rise : 100;",
        )
        .thresholds()
        .unwrap();
        let message = edited(
            "output_threshold_pct_rise : 50;",
            "output_threshold_pct_rise : 100.5;",
        )
        .thresholds()
        .unwrap_err()
        .to_string();
        assert!(message.contains("outside 0 to 100"), "{message}");

        eprintln!("thresholds: lower slew threshold equal to the upper one");
        let message = edited(
            "slew_lower_threshold_pct_fall : 20;",
            "slew_lower_threshold_pct_fall : 80;",
        )
        .thresholds()
        .unwrap_err()
        .to_string();
        assert!(message.contains("for fall of 80 and 80"), "{message}");

        eprintln!("thresholds: derate of 1 accepted, 1.01 and 0 rejected");
        for derate in ["1.01", "0"] {
            let message = edited(
                "slew_derate_from_library : 1;",
                &format!("slew_derate_from_library : {derate};"),
            )
            .thresholds()
            .unwrap_err()
            .to_string();
            assert!(message.contains("outside (0, 1]"), "{message}");
        }
    }

    #[test]
    fn fixture_cell_index() {
        let path = fixture("nokit_header.lib");

        eprintln!("cell index: first cell_rise of INVx1_nokit");
        let (index_1, index_2) = read_cell_index(&path, "INVx1_nokit").unwrap();
        assert_eq!(index_1, [4.0, 16.0, 64.0]);
        assert_eq!(index_2, [0.5, 2.0, 8.0]);

        eprintln!("cell index: absent cell and a cell without cell_rise");
        let message = read_cell_index(&path, "INVx2_nokit")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("cell INVx2_nokit is not in") && message.contains("nokit_header.lib"),
            "{message}"
        );
        let message = read_cell_index(&path, "TIEHIx1_nokit")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("cell TIEHIx1_nokit in") && message.contains("has no cell_rise"),
            "{message}"
        );
    }

    #[test]
    fn shipped_invbuf_header() {
        let path = shipped_library();
        eprintln!("shipped: reading {}", path.display());
        let header = LibraryHeader::read(&path).unwrap();
        header.required().unwrap();

        eprintln!("shipped: units, thresholds and nominal point");
        assert_eq!(header.time_unit_ps().unwrap(), 1.0);
        assert_eq!(header.capacitance_unit_ff().unwrap(), 1.0);
        let thresholds = header.thresholds().unwrap();
        for percent in [
            thresholds.input_rise,
            thresholds.input_fall,
            thresholds.output_rise,
            thresholds.output_fall,
        ] {
            assert_eq!(percent, 50.0);
        }
        assert_eq!(
            (thresholds.slew_lower_rise, thresholds.slew_lower_fall),
            (10.0, 10.0)
        );
        assert_eq!(
            (thresholds.slew_upper_rise, thresholds.slew_upper_fall),
            (90.0, 90.0)
        );
        assert_eq!(header.nominal().unwrap(), (0.7, 25.0));

        eprintln!("shipped: cell_rise index of INVx1_ASAP7_75t_R");
        let (index_1, index_2) = read_cell_index(&path, "INVx1_ASAP7_75t_R").unwrap();
        assert_eq!(index_1.len(), 7);
        assert_eq!((index_1[0], index_1[6]), (5.0, 320.0));
        assert_eq!(index_2.len(), 7);
        assert_eq!((index_2[0], index_2[6]), (0.72, 46.08));
    }
}
