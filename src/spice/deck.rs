//! Deck templates and units

use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// Index load in fF to the farads that a deck and its window use.
pub fn load_farads(index_ff: f64) -> f64 {
    index_ff * 1e-15
}

/// Values that every transient bench fills the same way: the model file, the simulator options,
/// the temperature and the supply.
pub fn simulation_values(model: &Path, temp: f64, vdd: f64) -> BTreeMap<&'static str, String> {
    BTreeMap::from([
        ("MODEL", model.display().to_string()),
        ("OPTIONS", super::runner::OPTIONS.to_string()),
        ("TEMP", number(temp)),
        ("VDD", number(vdd)),
    ])
}

pub fn read_template(root: &Path, name: &str) -> Result<String> {
    let path = root.join("decks").join(name);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading deck template {}", path.display()))?;
    if !text.starts_with('*') {
        bail!("deck template {} must begin with a SPICE title line", path.display());
    }
    Ok(text)
}

/// Fill `{{NAME}}` placeholders. Every placeholder must have a value and every value must be used.
pub fn render(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after
            .find("}}")
            .with_context(|| format!("unclosed placeholder near '{}'", &rest[start..rest.len().min(start + 30)]))?;
        let name = &after[..end];
        let value = values
            .get(name)
            .with_context(|| format!("deck placeholder {{{{{name}}}}} has no value"))?;
        out.push_str(value);
        used.insert(name.to_string());
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    for name in values.keys() {
        if !used.contains(*name) {
            bail!("value for {name} is not used by the deck template");
        }
    }
    Ok(out)
}

/// Engineering number for a deck, in plain exponent form.
pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// A `compose NAME values ...` line holding one value a point.
pub fn compose(name: &str, values: &[f64]) -> String {
    let mut list: Vec<String> = values.iter().map(|v| number(*v)).collect();

    // Repeat a lone value, because ngspice makes a one-value vector a scalar that can't be indexed.
    if list.len() == 1 {
        list.push(list[0].clone());
    }
    format!("compose {name} values {}\n", list.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn load_unit_is_femtofarad() {
        eprintln!("deck: 5.76 fF index load to farads");
        let farads = load_farads(5.76);
        assert!((farads - 5.76e-15).abs() < 1e-24, "{farads}");
    }

    #[test]
    fn render_fills_and_checks() {
        eprintln!("deck: placeholders filled, missing and unused ones rejected");
        let mut values = BTreeMap::new();
        values.insert("A", "1".to_string());
        assert_eq!(render("* t\nx {{A}} y", &values).unwrap(), "* t\nx 1 y");
        assert!(render("* t\n{{B}}", &values).is_err());
        assert!(render("* t\nnothing", &values).is_err());
    }
}
