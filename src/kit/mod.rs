//! ASAP7 kit files and conditions

pub mod conditions;
pub mod lef;
pub mod waveform;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Flavour {
    R,
    L,
    SL,
}

impl Flavour {
    pub const ALL: [Flavour; 3] = [Flavour::R, Flavour::L, Flavour::SL];

    pub fn name(self) -> &'static str {
        match self {
            Flavour::R => "R",
            Flavour::L => "L",
            Flavour::SL => "SL",
        }
    }

    pub fn parse(text: &str) -> Result<Flavour> {
        match text {
            "R" => Ok(Flavour::R),
            "L" => Ok(Flavour::L),
            "SL" => Ok(Flavour::SL),
            other => bail!("unknown flavour '{other}' (expected R, L or SL)"),
        }
    }

    pub fn suffix(self) -> String {
        format!("_ASAP7_75t_{}", self.name())
    }

    pub fn cell_name(self, base: &str) -> String {
        format!("{base}{}", self.suffix())
    }

    pub fn device(self, polarity: Polarity) -> &'static str {
        match (self, polarity) {
            (Flavour::R, Polarity::N) => "nmos_rvt",
            (Flavour::R, Polarity::P) => "pmos_rvt",
            (Flavour::L, Polarity::N) => "nmos_lvt",
            (Flavour::L, Polarity::P) => "pmos_lvt",
            (Flavour::SL, Polarity::N) => "nmos_slvt",
            (Flavour::SL, Polarity::P) => "pmos_slvt",
        }
    }

    /// Threshold token of the shipped Liberty file names.
    pub fn liberty_token(self) -> &'static str {
        match self {
            Flavour::R => "RVT",
            Flavour::L => "LVT",
            Flavour::SL => "SLVT",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn name(self) -> &'static str {
        match self {
            Polarity::N => "n",
            Polarity::P => "p",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub model_file: String,
    pub vdd: f64,
    pub temp: f64,
    pub liberty_token: String,
}

impl Corner {
    pub fn tt() -> Corner {
        Corner {
            name: "tt".into(),
            model_file: "7nm_TT.pm".into(),
            vdd: 0.7,
            temp: 25.0,
            liberty_token: "TT".into(),
        }
    }

    pub fn ff() -> Corner {
        Corner {
            name: "ff".into(),
            model_file: "7nm_FF.pm".into(),
            vdd: 0.77,
            temp: 0.0,
            liberty_token: "FF".into(),
        }
    }

    pub fn ss() -> Corner {
        Corner {
            name: "ss".into(),
            model_file: "7nm_SS.pm".into(),
            vdd: 0.63,
            temp: 100.0,
            liberty_token: "SS".into(),
        }
    }

    pub fn by_name(name: &str) -> Result<Corner> {
        match name {
            "tt" => Ok(Corner::tt()),
            "ff" => Ok(Corner::ff()),
            "ss" => Ok(Corner::ss()),
            other => bail!("unknown corner '{other}' (expected tt, ff or ss)"),
        }
    }
}

/// Kit files, read in place through `$PDK_ROOT` and `$FLOW_HOME`.
#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        Kit::open("asap7")
    }

    pub fn open(name: &str) -> Result<Kit> {
        if name != "asap7" {
            bail!("kit '{name}' is not supported: Prinvo characterises asap7 only");
        }
        let pdk_root = env_dir("PDK_ROOT")?;
        let flow_home = env_dir("FLOW_HOME")?;
        let kit = Kit {
            name: name.into(),
            pdk_root,
            flow_home,
        };
        let root = kit.root();
        if !root.is_dir() {
            bail!("kit folder {} not found under $PDK_ROOT", root.display());
        }
        Ok(kit)
    }

    pub fn root(&self) -> PathBuf {
        self.pdk_root.join(&self.name)
    }

    pub fn osdi(&self) -> PathBuf {
        self.root().join("models/osdi/bsimcmg.osdi")
    }

    pub fn model_file(&self, corner: &Corner) -> PathBuf {
        self.root().join("models/ngspice").join(&corner.model_file)
    }

    pub fn netlist(&self, flavour: Flavour) -> PathBuf {
        self.root()
            .join("netlist")
            .join(format!("asap7sc7p5t_28_{}.sp", flavour.name()))
    }

    pub fn lef(&self, flavour: Flavour) -> PathBuf {
        self.flow_home
            .join("platforms/asap7/lef")
            .join(format!("asap7sc7p5t_28_{}_1x_220121a.lef", flavour.name()))
    }

    /// Shipped NLDM Liberty of one family, flavour and corner (family INVBUF, SIMPLE, AO, OA).
    pub fn shipped_liberty(&self, family: &str, flavour: Flavour, corner: &Corner) -> Result<PathBuf> {
        let folder = self.flow_home.join("platforms/asap7/lib/NLDM");
        let prefix = format!(
            "asap7sc7p5t_{family}_{}_{}_nldm_",
            flavour.liberty_token(),
            corner.liberty_token
        );
        let mut found: Vec<PathBuf> = std::fs::read_dir(&folder)
            .with_context(|| format!("reading {}", folder.display()))?
            .filter_map(|entry| entry.ok().map(|e| e.path()))
            .filter(|path| {
                path.file_name()
                    .and_then(|n| n.to_str())
                    .map(|n| n.starts_with(&prefix) && (n.ends_with(".lib.gz") || n.ends_with(".lib")))
                    .unwrap_or(false)
            })
            .collect();
        found.sort();

        // Take the oldest release, because a newer one of some families covers one corner only.
        match found.first() {
            Some(path) => Ok(path.clone()),
            None => bail!("no shipped Liberty {prefix}*.lib[.gz] in {}", folder.display()),
        }
    }

    pub fn check_files(&self, corner: &Corner) -> Result<()> {
        let mut needed = vec![self.osdi(), self.model_file(corner)];
        for flavour in Flavour::ALL {
            needed.push(self.netlist(flavour));
            needed.push(self.lef(flavour));
        }
        for path in needed {
            if !path.is_file() {
                bail!("kit file {} not found", path.display());
            }
        }
        Ok(())
    }
}

fn env_dir(variable: &str) -> Result<PathBuf> {
    let value = std::env::var_os(variable)
        .filter(|v| !v.is_empty())
        .with_context(|| format!("${variable} is not set; it must point at the kit installation"))?;
    let path = PathBuf::from(value);
    if !path.is_dir() {
        bail!("${variable} = {} is not a folder", path.display());
    }
    Ok(path)
}

/// Project root: the folder holding cells.toml, found from the current folder upwards.
pub fn project_root() -> Result<PathBuf> {
    let mut folder = std::env::current_dir()?;
    loop {
        if folder.join("cells.toml").is_file() {
            return Ok(folder);
        }
        if !folder.pop() {
            bail!("cells.toml not found in the current folder or above it");
        }
    }
}

pub fn relative_to<'a>(path: &'a Path, base: &Path) -> &'a Path {
    path.strip_prefix(base).unwrap_or(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_kit_name_fails() {
        eprintln!("kit: opening the made-up kit nokit");
        let error = Kit::open("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn device_names_follow_flavour() {
        eprintln!("kit: device names per flavour");
        assert_eq!(Flavour::SL.device(Polarity::P), "pmos_slvt");
        assert_eq!(Flavour::L.cell_name("INVx1"), "INVx1_ASAP7_75t_L");
    }
}
