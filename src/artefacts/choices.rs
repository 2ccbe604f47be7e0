//! Pooled choice of forms

use super::choices_path;
use crate::arc::model::Table as Form;
use crate::kit::Flavour;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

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

/// The form and V_M source that a flavour's tables of one kind take for one input edge, with the
/// standing that chose it on the pooled selection points.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Choice {
    pub delay: bool,
    pub input_rising: bool,
    pub form: Form,
    pub source: VmSource,
    pub tables_pooled: usize,
    pub tables_within: usize,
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

    /// Whether both hold the same form and V_M source for every table kind and input edge.
    pub fn same_forms(&self, other: &Choices) -> bool {
        self.choice.len() == other.choice.len()
            && self.choice.iter().all(|mine| {
                other
                    .find(mine.delay, mine.input_rising)
                    .map_or(false, |theirs| theirs.form == mine.form && theirs.source == mine.source)
            })
    }
}

pub fn read_choices(build: &Path, corner: &str, flavour: Flavour) -> Result<Choices> {
    let path = choices_path(build, corner, flavour);
    let text = std::fs::read_to_string(&path).with_context(|| {
        format!("reading {} (a build of the whole cell set stores the flavour's choice first)", path.display())
    })?;
    toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))
}

pub fn write_choices(build: &Path, corner: &str, flavour: Flavour, choices: &Choices) -> Result<()> {
    let path = choices_path(build, corner, flavour);
    std::fs::create_dir_all(path.parent().context("choices path")?)?;
    std::fs::write(&path, toml::to_string(choices)?)?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arc::model::DelayForm;

    #[test]
    fn choices_by_kind_and_edge() {
        eprintln!("choices: a flavour's choices are found by table kind and input edge, and a missing one fails");
        let choice = |delay: bool, input_rising: bool, source: VmSource| Choice {
            delay,
            input_rising,
            form: Form::Delay(DelayForm::Logarithmic),
            source,
            tables_pooled: 10,
            tables_within: 9,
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
}
