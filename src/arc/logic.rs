//! Cell functions and side states

use anyhow::{bail, ensure, Result};
use nom::{
    branch::alt,
    bytes::complete::take_while,
    character::complete::{char, multispace0, one_of, satisfy},
    combinator::{cut, map, recognize},
    error::{context, ContextError, ErrorKind, ParseError},
    multi::many0,
    sequence::{pair, preceded, terminated},
    IResult,
};

use crate::liberty::writer::Sense;
use std::collections::BTreeMap;

/// Largest input count that `side_states` enumerates.
pub const MAX_INPUTS: usize = 16;

/// A Liberty `function` expression.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

impl Expr {
    /// Output for one level per entry of `inputs`.
    pub fn evaluate<S: AsRef<str>>(&self, inputs: &[S], levels: &[bool]) -> Result<bool> {
        ensure!(
            inputs.len() == levels.len(),
            "{} levels given for {} inputs",
            levels.len(),
            inputs.len()
        );
        self.level(inputs, levels)
    }

    // Both operands are evaluated before they are combined, so every pin name is looked up even
    // where the other operand already decides the result.
    fn level<S: AsRef<str>>(&self, inputs: &[S], levels: &[bool]) -> Result<bool> {
        match self {
            Expr::Pin(name) => match inputs.iter().position(|input| input.as_ref() == name) {
                Some(index) => Ok(levels[index]),
                None => bail!(
                    "function uses pin {name}, which is not an input ({})",
                    join(inputs)
                ),
            },
            Expr::Not(operand) => Ok(!operand.level(inputs, levels)?),
            Expr::And(left, right) => {
                let (left, right) = (left.level(inputs, levels)?, right.level(inputs, levels)?);
                Ok(left && right)
            }
            Expr::Or(left, right) => {
                let (left, right) = (left.level(inputs, levels)?, right.level(inputs, levels)?);
                Ok(left || right)
            }
            Expr::Xor(left, right) => {
                let (left, right) = (left.level(inputs, levels)?, right.level(inputs, levels)?);
                Ok(left != right)
            }
        }
    }
}

/// Levels of the side pins under which the output follows or inverts the switching pin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SideState {
    /// Side pins in the cell's input order.
    pub levels: Vec<(String, bool)>,
    /// Positive or negative unate, never non-unate.
    pub sense: Sense,
}

impl SideState {
    /// Liberty `when` condition, or None for a cell with no side pins.
    pub fn when(&self) -> Option<String> {
        if self.levels.is_empty() {
            return None;
        }
        let terms: Vec<String> = self
            .levels
            .iter()
            .map(|(name, high)| {
                if *high {
                    name.clone()
                } else {
                    format!("!{name}")
                }
            })
            .collect();
        Some(terms.join(" * "))
    }
}

/// Every side state under which the output depends on `pin`.
///
/// States come in counting order over the side pins, the first side pin being the most
/// significant and low before high.
pub fn side_states<S: AsRef<str>>(
    function: &Expr,
    inputs: &[S],
    pin: &str,
) -> Result<Vec<SideState>> {
    // Check the pin list
    ensure!(!inputs.is_empty(), "cell has no inputs");
    ensure!(
        inputs.len() <= MAX_INPUTS,
        "cell has {} inputs, at most {MAX_INPUTS} are enumerated",
        inputs.len()
    );
    for (index, input) in inputs.iter().enumerate() {
        if inputs[..index]
            .iter()
            .any(|earlier| earlier.as_ref() == input.as_ref())
        {
            bail!(
                "input {} is listed twice ({})",
                input.as_ref(),
                join(inputs)
            );
        }
    }
    let Some(switching) = inputs.iter().position(|input| input.as_ref() == pin) else {
        bail!("pin {pin} is not an input ({})", join(inputs));
    };

    // Walk the side assignments
    let sides: Vec<usize> = (0..inputs.len())
        .filter(|&index| index != switching)
        .collect();
    let mut states = Vec::new();
    let mut levels = vec![false; inputs.len()];
    for code in 0..1u32 << sides.len() {
        for (place, &index) in sides.iter().enumerate() {
            levels[index] = code >> (sides.len() - 1 - place) & 1 == 1;
        }

        levels[switching] = false;
        let low = function.evaluate(inputs, &levels)?;
        levels[switching] = true;
        let high = function.evaluate(inputs, &levels)?;
        if low == high {
            continue;
        }

        states.push(SideState {
            levels: sides
                .iter()
                .map(|&index| (inputs[index].as_ref().to_string(), levels[index]))
                .collect(),
            sense: if high {
                Sense::PositiveUnate
            } else {
                Sense::NegativeUnate
            },
        });
    }

    ensure!(!states.is_empty(), "output does not depend on pin {pin}");
    Ok(states)
}

/// Resistance of the network that conducts once `pin` has switched, in units of one device, for a
/// single-stage cell whose function is the complement of an And/Or tree. The pull-down network
/// follows the tree (And in series, Or in parallel) and conducts where a pin is high; the pull-up
/// network is its dual and conducts where a pin is low. The switching pin counts as on, and a side
/// pin as on or off by its level in `side`.
pub fn path_resistance(function: &Expr, pin: &str, side: &BTreeMap<String, bool>, pull_up: bool) -> Result<f64> {
    let Expr::Not(tree) = function else {
        bail!("the function is not the complement of an And/Or tree, so it has no single-stage network");
    };
    let resistance = network(tree, pin, side, pull_up)?;
    ensure!(resistance.is_finite(), "no path conducts through {pin} in this side state");
    Ok(resistance)
}

fn network(node: &Expr, pin: &str, side: &BTreeMap<String, bool>, pull_up: bool) -> Result<f64> {
    let series = |a: f64, b: f64| a + b;
    let parallel = |a: f64, b: f64| {
        if a.is_infinite() {
            b
        } else if b.is_infinite() {
            a
        } else {
            a * b / (a + b)
        }
    };
    match node {
        Expr::Pin(name) if name == pin => Ok(1.0),
        Expr::Pin(name) => {
            let Some(&high) = side.get(name) else { bail!("side pin {name} has no level") };
            Ok(if high != pull_up { 1.0 } else { f64::INFINITY })
        }
        Expr::And(left, right) | Expr::Or(left, right) => {
            let (left, right) = (network(left, pin, side, pull_up)?, network(right, pin, side, pull_up)?);
            let in_series = matches!(node, Expr::And(..)) != pull_up;
            Ok(if in_series { series(left, right) } else { parallel(left, right) })
        }
        Expr::Not(_) | Expr::Xor(..) => bail!("an inner Not or Xor has no single-stage network"),
    }
}

/// Liberty `timing_sense` of a pin from its side states.
pub fn timing_sense(states: &[SideState]) -> Result<Sense> {
    ensure!(
        !states.is_empty(),
        "timing sense of a pin without side states"
    );
    let mut sense = states[0].sense;
    for state in states {
        ensure!(
            state.sense != Sense::NonUnate,
            "side state {} is marked non-unate",
            state
                .when()
                .unwrap_or_else(|| "without side pins".to_string())
        );
        if state.sense != sense {
            sense = Sense::NonUnate;
        }
    }
    Ok(sense)
}

/// Parse a `function` string.
///
/// Operators bind in the order of the Liberty Reference Manual, `function` attribute of the pin
/// group: `!` first, then `^`, then `*` and `&`, then `+` and `|`. A space between two operands
/// is refused rather than read as AND.
pub fn parse(text: &str) -> Result<Expr> {
    let fault = match expression(text) {
        Ok((rest, expr)) => {
            let rest = rest.trim_start();
            if rest.is_empty() {
                return Ok(expr);
            }
            Fault {
                rest,
                expected: Some("an operator"),
            }
        }
        Err(nom::Err::Error(fault)) | Err(nom::Err::Failure(fault)) => fault,
        Err(nom::Err::Incomplete(_)) => bail!("function \"{text}\": parser asked for more input"),
    };

    let column = text[..text.len() - fault.rest.len()].chars().count() + 1;
    let found = match fault.rest.chars().next() {
        Some(first) => format!("'{first}'"),
        None => "the end".to_string(),
    };
    bail!(
        "function \"{text}\": expected {} at column {column}, found {found}",
        fault.expected.unwrap_or("an operand")
    )
}

// Parse failure with the innermost expectation
#[derive(Debug)]
struct Fault<'a> {
    rest: &'a str,
    expected: Option<&'static str>,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Fault {
            rest: input,
            expected: None,
        }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

impl<'a> ContextError<&'a str> for Fault<'a> {
    fn add_context(_input: &'a str, label: &'static str, mut other: Self) -> Self {
        other.expected.get_or_insert(label);
        other
    }
}

type Parsed<'a> = IResult<&'a str, Expr, Fault<'a>>;

fn expression(input: &str) -> Parsed<'_> {
    chain(input, "+|", conjunction, Expr::Or)
}

fn conjunction(input: &str) -> Parsed<'_> {
    chain(input, "*&", exclusion, Expr::And)
}

fn exclusion(input: &str) -> Parsed<'_> {
    chain(input, "^", operand, Expr::Xor)
}

// Left-associative run of one operator level
fn chain<'a>(
    input: &'a str,
    operators: &'static str,
    next: fn(&'a str) -> Parsed<'a>,
    join: fn(Box<Expr>, Box<Expr>) -> Expr,
) -> Parsed<'a> {
    let (input, first) = next(input)?;
    let (input, rest) = many0(preceded(
        preceded(multispace0, one_of(operators)),
        cut(next),
    ))(input)?;
    let joined = rest
        .into_iter()
        .fold(first, |left, right| join(Box::new(left), Box::new(right)));
    Ok((input, joined))
}

fn operand(input: &str) -> Parsed<'_> {
    preceded(
        multispace0,
        context("a pin name, '!' or '('", alt((negation, group, pin_name))),
    )(input)
}

fn negation(input: &str) -> Parsed<'_> {
    map(preceded(char('!'), cut(operand)), |inner| {
        Expr::Not(Box::new(inner))
    })(input)
}

fn group(input: &str) -> Parsed<'_> {
    preceded(
        char('('),
        cut(terminated(
            expression,
            preceded(multispace0, context("')'", char(')'))),
        )),
    )(input)
}

fn pin_name(input: &str) -> Parsed<'_> {
    map(
        recognize(pair(
            satisfy(|c: char| c.is_ascii_alphabetic() || c == '_'),
            take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        )),
        |name: &str| Expr::Pin(name.to_string()),
    )(input)
}

fn join<S: AsRef<str>>(inputs: &[S]) -> String {
    inputs
        .iter()
        .map(|input| input.as_ref())
        .collect::<Vec<_>>()
        .join(", ")
}

#[cfg(test)]
mod tests {
    #[test]
    fn path_resistance_of_series_and_parallel() {
        eprintln!("logic: AOI22 pull-up from A1 with both B devices on is one device and a parallel pair, 1.5");
        let aoi22 = super::parse("!((A1 * A2) + (B1 * B2))").unwrap();
        let side = |levels: &[(&str, bool)]| levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect::<super::BTreeMap<String, bool>>();
        let both_on = side(&[("A2", true), ("B1", false), ("B2", false)]);
        assert_eq!(super::path_resistance(&aoi22, "A1", &both_on, true).unwrap(), 1.5);
        let one_on = side(&[("A2", true), ("B1", false), ("B2", true)]);
        assert_eq!(super::path_resistance(&aoi22, "A1", &one_on, true).unwrap(), 2.0);

        eprintln!("logic: the AOI22 pull-down from A1 is the series pair whatever the B side does");
        assert_eq!(super::path_resistance(&aoi22, "A1", &both_on, false).unwrap(), 2.0);

        eprintln!("logic: NAND3 pull-down is three in series and its pull-up one device");
        let nand3 = super::parse("!(A * B * C)").unwrap();
        let high = side(&[("B", true), ("C", true)]);
        assert_eq!(super::path_resistance(&nand3, "A", &high, false).unwrap(), 3.0);
        assert_eq!(super::path_resistance(&nand3, "A", &high, true).unwrap(), 1.0);

        eprintln!("logic: a state that blocks the path, a missing side level, an Xor or a non-inverting function fail");
        let low = side(&[("B", false), ("C", true)]);
        assert!(super::path_resistance(&nand3, "A", &low, false).is_err());
        assert!(super::path_resistance(&nand3, "A", &side(&[("B", true)]), false).is_err());
        let xor = super::parse("!(A ^ B)").unwrap();
        assert!(super::path_resistance(&xor, "A", &side(&[("B", true)]), false).is_err());
        let and = super::parse("A * B").unwrap();
        assert!(super::path_resistance(&and, "A", &side(&[("B", true)]), false).is_err());
    }

    use super::*;

    // Output pin functions of the study cells in the kit's TT libraries
    const NAND3: &str = "(!A) + (!B) + (!C)";
    const NAND2: &str = "(!A) + (!B)";
    const NOR2: &str = "(!A * !B)";
    const AOI22: &str = "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)";
    const MAJI: &str = "(!A * !B) + (!A * !C) + (!B * !C)";
    const XOR2: &str = "(A * !B) + (!A * B)";
    const BUF: &str = "A";
    const INV: &str = "!A";

    const NEGATIVE: Sense = Sense::NegativeUnate;
    const POSITIVE: Sense = Sense::PositiveUnate;

    fn state(levels: &[(&str, bool)], sense: Sense) -> SideState {
        SideState {
            levels: levels
                .iter()
                .map(|(name, high)| (name.to_string(), *high))
                .collect(),
            sense,
        }
    }

    fn check(
        function: &str,
        inputs: &[&str],
        pin: &str,
        expected: &[SideState],
        expected_sense: Sense,
    ) {
        eprintln!("logic: {function} pin {pin}");
        let parsed = parse(function).unwrap();
        let states = side_states(&parsed, inputs, pin).unwrap();
        assert_eq!(states, expected);
        assert_eq!(timing_sense(&states).unwrap(), expected_sense);
    }

    #[test]
    fn nand3_states() {
        let inputs = ["A", "B", "C"];
        check(
            NAND3,
            &inputs,
            "A",
            &[state(&[("B", true), ("C", true)], NEGATIVE)],
            NEGATIVE,
        );
        check(
            NAND3,
            &inputs,
            "B",
            &[state(&[("A", true), ("C", true)], NEGATIVE)],
            NEGATIVE,
        );
        check(
            NAND3,
            &inputs,
            "C",
            &[state(&[("A", true), ("B", true)], NEGATIVE)],
            NEGATIVE,
        );
    }

    #[test]
    fn nand2_and_nor2_states() {
        let inputs = ["A", "B"];
        check(
            NAND2,
            &inputs,
            "A",
            &[state(&[("B", true)], NEGATIVE)],
            NEGATIVE,
        );
        check(
            NAND2,
            &inputs,
            "B",
            &[state(&[("A", true)], NEGATIVE)],
            NEGATIVE,
        );
        check(
            NOR2,
            &inputs,
            "A",
            &[state(&[("B", false)], NEGATIVE)],
            NEGATIVE,
        );
        check(
            NOR2,
            &inputs,
            "B",
            &[state(&[("A", false)], NEGATIVE)],
            NEGATIVE,
        );
    }

    #[test]
    fn aoi22_states() {
        let inputs = ["A1", "A2", "B1", "B2"];
        let pairs = [
            ("A1", "A2", "B1", "B2"),
            ("A2", "A1", "B1", "B2"),
            ("B1", "B2", "A1", "A2"),
            ("B2", "B1", "A1", "A2"),
        ];
        for (pin, partner, first, second) in pairs {
            let expected: Vec<SideState> = [(false, false), (false, true), (true, false)]
                .iter()
                .map(|&(first_high, second_high)| {
                    let mut levels =
                        vec![(partner, true), (first, first_high), (second, second_high)];
                    levels.sort_by_key(|(name, _)| inputs.iter().position(|input| input == name));
                    state(&levels, NEGATIVE)
                })
                .collect();
            check(AOI22, &inputs, pin, &expected, NEGATIVE);
        }
    }

    #[test]
    fn aoi22_when() {
        eprintln!("logic: when strings of AOI22 pin A1");
        let states = side_states(&parse(AOI22).unwrap(), &["A1", "A2", "B1", "B2"], "A1").unwrap();
        let when: Vec<Option<String>> = states.iter().map(SideState::when).collect();
        assert_eq!(
            when,
            [
                Some("A2 * !B1 * !B2".to_string()),
                Some("A2 * !B1 * B2".to_string()),
                Some("A2 * B1 * !B2".to_string()),
            ]
        );
    }

    #[test]
    fn maji_states() {
        let inputs = ["A", "B", "C"];
        check(
            MAJI,
            &inputs,
            "A",
            &[
                state(&[("B", false), ("C", true)], NEGATIVE),
                state(&[("B", true), ("C", false)], NEGATIVE),
            ],
            NEGATIVE,
        );
        check(
            MAJI,
            &inputs,
            "C",
            &[
                state(&[("A", false), ("B", true)], NEGATIVE),
                state(&[("A", true), ("B", false)], NEGATIVE),
            ],
            NEGATIVE,
        );
    }

    #[test]
    fn xor2_states() {
        let inputs = ["A", "B"];
        check(
            XOR2,
            &inputs,
            "A",
            &[
                state(&[("B", false)], POSITIVE),
                state(&[("B", true)], NEGATIVE),
            ],
            Sense::NonUnate,
        );
        check(
            XOR2,
            &inputs,
            "B",
            &[
                state(&[("A", false)], POSITIVE),
                state(&[("A", true)], NEGATIVE),
            ],
            Sense::NonUnate,
        );
    }

    #[test]
    fn buf_and_inv_states() {
        check(BUF, &["A"], "A", &[state(&[], POSITIVE)], POSITIVE);
        check(INV, &["A"], "A", &[state(&[], NEGATIVE)], NEGATIVE);

        eprintln!("logic: INV state has no when");
        let states = side_states(&parse(INV).unwrap(), &["A"], "A").unwrap();
        assert_eq!(states[0].when(), None);
    }

    #[test]
    fn sense_in_both_orders() {
        eprintln!("logic: mixed senses in both orders");
        let positive = state(&[("B", false)], POSITIVE);
        let negative = state(&[("B", true)], NEGATIVE);
        assert_eq!(
            timing_sense(&[positive.clone(), negative.clone()]).unwrap(),
            Sense::NonUnate
        );
        assert_eq!(
            timing_sense(&[negative.clone(), positive.clone()]).unwrap(),
            Sense::NonUnate
        );
        assert_eq!(
            timing_sense(&[positive.clone(), positive]).unwrap(),
            POSITIVE
        );
        assert_eq!(
            timing_sense(&[negative.clone(), negative]).unwrap(),
            NEGATIVE
        );

        eprintln!("logic: empty and non-unate state lists fail");
        assert!(timing_sense(&[]).is_err());
        assert!(timing_sense(&[state(&[], Sense::NonUnate)]).is_err());
    }

    #[test]
    fn precedence() {
        eprintln!("logic: operator precedence and alternate spellings");
        let inputs = ["A", "B", "C"];
        let truth = |text: &str| -> Vec<bool> {
            let parsed = parse(text).unwrap();
            (0..8u32)
                .map(|code| {
                    let levels = [code & 4 != 0, code & 2 != 0, code & 1 != 0];
                    parsed.evaluate(&inputs, &levels).unwrap()
                })
                .collect()
        };
        assert_eq!(truth("A + B * C"), truth("A + (B * C)"));
        assert_ne!(truth("A + B * C"), truth("(A + B) * C"));
        assert_eq!(truth("A ^ B * C"), truth("(A ^ B) * C"));
        assert_ne!(truth("A ^ B * C"), truth("A ^ (B * C)"));
        assert_eq!(truth("!A * B"), truth("(!A) * B"));
        assert_ne!(truth("!A * B"), truth("!(A * B)"));
        assert_eq!(truth("A | B & C"), truth("A + B * C"));
        assert_eq!(truth("!!A"), truth("A"));
        assert_eq!(
            truth("A^B"),
            [false, false, true, true, true, true, false, false]
        );
    }

    #[test]
    fn garbled_functions() {
        let cases = [
            ("!(A * B", "expected ')' at column 8, found the end"),
            (
                "A * * B",
                "expected a pin name, '!' or '(' at column 5, found '*'",
            ),
            ("A B", "expected an operator at column 3, found 'B'"),
            (
                "",
                "expected a pin name, '!' or '(' at column 1, found the end",
            ),
            ("A +", "at column 4, found the end"),
            ("()", "at column 2, found ')'"),
            ("A)", "expected an operator at column 2, found ')'"),
            ("1", "at column 1, found '1'"),
        ];
        for (text, message) in cases {
            eprintln!("logic: garbled function \"{text}\"");
            let error = parse(text).unwrap_err().to_string();
            assert!(error.contains(message), "{error}");
        }
    }

    #[test]
    fn unknown_pin() {
        eprintln!("logic: pin outside the input list");
        let parsed = parse("A * Z").unwrap();
        let error = parsed.evaluate(&["A", "B"], &[false, false]).unwrap_err();
        assert!(error.to_string().contains("pin Z"), "{error}");
        assert!(side_states(&parsed, &["A", "B"], "A").is_err());

        eprintln!("logic: unknown pin behind a deciding operand");
        let parsed = parse("A + Z").unwrap();
        assert!(parsed.evaluate(&["A"], &[true]).is_err());

        eprintln!("logic: level count differs from input count");
        assert!(parse("A")
            .unwrap()
            .evaluate(&["A"], &[true, false])
            .is_err());
    }

    #[test]
    fn bad_pin_lists() {
        let nand2 = parse(NAND2).unwrap();

        eprintln!("logic: switching pin outside the inputs");
        assert!(side_states(&nand2, &["A", "B"], "C").is_err());

        eprintln!("logic: repeated and empty input lists");
        assert!(side_states(&nand2, &["A", "B", "A"], "B").is_err());
        assert!(side_states(&parse("A").unwrap(), &[] as &[&str], "A").is_err());

        eprintln!("logic: output independent of the pin");
        let error = side_states(&parse("A").unwrap(), &["A", "B"], "B").unwrap_err();
        assert!(
            error.to_string().contains("does not depend on pin B"),
            "{error}"
        );
    }

    #[test]
    fn input_count_limit() {
        let names: Vec<String> = (0..=MAX_INPUTS).map(|index| format!("I{index}")).collect();

        eprintln!("logic: {MAX_INPUTS} inputs");
        let inputs = &names[..MAX_INPUTS];
        let parsed = parse(&inputs.join(" * ")).unwrap();
        let states = side_states(&parsed, inputs, "I0").unwrap();
        assert_eq!(states.len(), 1);
        assert!(states[0].levels.iter().all(|(_, high)| *high));

        eprintln!("logic: {} inputs", MAX_INPUTS + 1);
        let parsed = parse(&names.join(" * ")).unwrap();
        assert!(side_states(&parsed, &names, "I0").is_err());
    }
}
