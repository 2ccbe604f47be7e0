//! Driver waveform

use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::path::Path;

/// Shares of the swing that the driver waveform bench samples. 0 and 1 are reached by extending
/// the first and last segments, because a gate's output nears its rail only after its edge.
pub const SAMPLED_SHARES: [f64; 12] = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95];

/// Half width of the share interval over which the slope of the waveform is taken.
const SLOPE_HALF_WIDTH: f64 = 0.1;

/// Largest move of a share between two measurements, in units of the 10 to 90 % time.
pub const MOVED_LIMIT: f64 = 0.01;

const TOLERANCE: f64 = 1e-6;

/// An input edge as shares of the swing against time in units of its own 10 to 90 % time,
/// centred on its 50 % crossing. A falling edge is the same curve with the swing reversed.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    shares: Vec<f64>,
    times: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    corner: String,
    shares: Vec<f64>,
    times: Vec<f64>,
}

impl Waveform {
    /// Build a waveform from its samples, or say why it is not one.
    pub fn new(shares: Vec<f64>, times: Vec<f64>) -> Result<Waveform> {
        ensure!(shares.len() == times.len(), "{} shares against {} times", shares.len(), times.len());
        ensure!(shares.len() >= 2, "{} samples, expected at least 0 and 1", shares.len());
        for (name, values) in [("share", &shares), ("time", &times)] {
            if let Some(value) = values.iter().find(|v| !v.is_finite()) {
                bail!("a {name} of {value} is not a number");
            }
        }
        ensure!(shares[0].abs() < TOLERANCE, "the first share is {}, expected 0", shares[0]);
        ensure!((shares[shares.len() - 1] - 1.0).abs() < TOLERANCE, "the last share is {}, expected 1", shares[shares.len() - 1]);
        for pair in shares.windows(2) {
            ensure!(pair[1] > pair[0], "shares out of order ({} after {})", pair[1], pair[0]);
        }
        for (pair, share) in times.windows(2).zip(&shares[1..]) {
            ensure!(pair[1] > pair[0], "time does not increase at share {share} ({} after {})", pair[1], pair[0]);
        }
        let waveform = Waveform { shares, times };
        let middle = waveform.time_at(0.5)?;
        ensure!(middle.abs() < TOLERANCE, "the 50 % crossing is at {middle}, expected 0");
        let slew = waveform.time_at(0.9)? - waveform.time_at(0.1)?;
        ensure!((slew - 1.0).abs() < TOLERANCE, "the 10 to 90 % time is {slew}, expected 1");
        Ok(waveform)
    }

    /// The straight ramp of the same 10 to 90 % time.
    pub fn ramp() -> Waveform {
        Waveform { shares: vec![0.0, 1.0], times: vec![-0.625, 0.625] }
    }

    /// The committed waveform, which every corner takes.
    pub fn committed(root: &Path) -> Result<Waveform> {
        Waveform::read(&committed_path(root))
    }

    /// Read `lib/waveform/CORNER.toml`, naming the file in every error.
    pub fn read(path: &Path) -> Result<Waveform> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading the driver waveform {}", path.display()))?;
        let file: File = toml::from_str(&text).with_context(|| format!("parsing the driver waveform {}", path.display()))?;
        ensure!(!file.corner.is_empty(), "{}: no corner", path.display());
        Waveform::new(file.shares, file.times).with_context(|| format!("the driver waveform {}", path.display()))
    }

    pub fn shares(&self) -> &[f64] {
        &self.shares
    }

    pub fn times(&self) -> &[f64] {
        &self.times
    }

    /// Time at a share of the swing, from the 50 % crossing, interpolated linearly.
    pub fn time_at(&self, share: f64) -> Result<f64> {
        ensure!(
            share.is_finite() && (-TOLERANCE..=1.0 + TOLERANCE).contains(&share),
            "share {share} lies outside the swing"
        );
        let share = share.clamp(0.0, 1.0);
        let upper = self.shares.partition_point(|&x| x < share).clamp(1, self.shares.len() - 1);
        let (x0, x1) = (self.shares[upper - 1], self.shares[upper]);
        let (t0, t1) = (self.times[upper - 1], self.times[upper]);
        Ok(t0 + (t1 - t0) * (share - x0) / (x1 - x0))
    }

    /// Slope in units of the 10 to 90 % time per unit of swing, over a tenth of the swing on
    /// each side of the share (1.25 everywhere for a straight ramp).
    pub fn slope_at(&self, share: f64) -> Result<f64> {
        let low = (share - SLOPE_HALF_WIDTH).max(0.0);
        let high = (share + SLOPE_HALF_WIDTH).min(1.0);
        ensure!(high > low, "share {share} lies outside the swing");
        Ok((self.time_at(high)? - self.time_at(low)?) / (high - low))
    }

    /// Time from 0 to 100 % of the swing.
    pub fn span(&self) -> f64 {
        self.times[self.times.len() - 1] - self.times[0]
    }

    /// Time from the start of the edge to a share of the swing.
    pub fn from_start(&self, share: f64) -> Result<f64> {
        Ok(self.time_at(share)? - self.times[0])
    }

    /// Fail, naming the first share that moved, when another measurement lies more than
    /// `MOVED_LIMIT` of the 10 to 90 % time away at any share of either.
    pub fn moved_from(&self, committed: &Waveform) -> Result<()> {
        let mut shares: Vec<f64> = self.shares.iter().chain(&committed.shares).copied().collect();
        shares.sort_by(f64::total_cmp);
        for share in shares {
            let change = self.time_at(share)? - committed.time_at(share)?;
            ensure!(
                change.abs() <= MOVED_LIMIT,
                "the driver waveform moved at {:.0} % of the swing by {change:+.4} of the slew, more than {MOVED_LIMIT}",
                share * 100.0
            );
        }
        Ok(())
    }

    /// Text of `lib/waveform/CORNER.toml`.
    pub fn file_text(&self, corner: &str, header: &str) -> String {
        let mut text = String::new();
        for line in header.lines() {
            text.push_str(&format!("# {line}\n"));
        }
        text.push_str(&format!("corner = \"{corner}\"\n"));
        text.push_str("# share of the swing\n");
        text.push_str(&format!("shares = [{}]\n", join(&self.shares)));
        text.push_str("# time from the 50 % crossing in units of the 10 to 90 % time\n");
        text.push_str(&format!("times = [{}]\n", join(&self.times)));
        text
    }

    /// Text of `signoff/waveform.toml`: time from the start of the edge in units of its 10 to
    /// 90 % time, and share of the swing.
    pub fn signoff_text(&self, source: &str) -> String {
        let pairs: Vec<String> = self
            .shares
            .iter()
            .zip(&self.times)
            .map(|(share, time)| format!("[{}, {}]", format_number(time - self.times[0]), format_number(*share)))
            .collect();
        format!(
            "# Generated by prinvo from {source}; edit that file, not this one.\n\
             # The input edge of every arc bench: time from its start in units of its 10 to 90 %\n\
             # time, and share of the swing.\n\
             [models]\n\
             waveform = [{}]\n",
            pairs.join(", ")
        )
    }
}

/// Write `signoff/waveform.toml` from the committed waveform.
pub fn write_signoff(root: &Path) -> Result<()> {
    let source = committed_path(root);
    let waveform = Waveform::read(&source)?;
    let path = root.join("signoff").join("waveform.toml");
    let text = waveform.signoff_text(&signoff_source());
    if std::fs::read_to_string(&path).ok().as_deref() != Some(text.as_str()) {
        std::fs::write(&path, text).with_context(|| format!("writing {}", path.display()))?;
    }
    Ok(())
}

fn signoff_source() -> String {
    "lib/waveform/tt.toml".to_string()
}

/// The waveform is a convention of the library, measured at tt and taken by every corner.
pub const CORNER: &str = "tt";

pub fn committed_path(root: &Path) -> std::path::PathBuf {
    root.join("lib").join("waveform").join(format!("{CORNER}.toml"))
}

fn join(values: &[f64]) -> String {
    values.iter().map(|v| format_number(*v)).collect::<Vec<_>>().join(", ")
}

/// Six decimals, without trailing zeros.
pub fn format_number(value: f64) -> String {
    let text = format!("{value:.6}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" {
        "0".into()
    } else {
        text.into()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn measured() -> Waveform {
        Waveform::new(
            vec![0.0, 0.1, 0.4, 0.5, 0.6, 0.9, 1.0],
            vec![-0.5, -0.35, -0.1, 0.0, 0.08, 0.65, 1.0],
        )
        .unwrap()
    }

    #[test]
    fn ramp_figures() {
        eprintln!("waveform: the straight ramp spans 1.25 slews with slope 1.25");
        let ramp = Waveform::ramp();
        assert!((ramp.span() - 1.25).abs() < 1e-12);
        assert!((ramp.time_at(0.9).unwrap() - ramp.time_at(0.1).unwrap() - 1.0).abs() < 1e-12);
        for share in [0.0, 0.3, 0.5, 0.97, 1.0] {
            assert!((ramp.slope_at(share).unwrap() - 1.25).abs() < 1e-12, "{share}");
        }
        Waveform::new(ramp.shares.clone(), ramp.times.clone()).unwrap();
    }

    #[test]
    fn interpolation_off_the_samples_and_in_the_last_interval() {
        eprintln!("waveform: interpolation between samples, in the last interval and at the ends");
        let waveform = measured();
        assert!((waveform.time_at(0.45).unwrap() - -0.05).abs() < 1e-12);
        assert!((waveform.time_at(0.55).unwrap() - 0.04).abs() < 1e-12);
        assert!((waveform.time_at(0.95).unwrap() - 0.825).abs() < 1e-12);
        assert!((waveform.time_at(1.0).unwrap() - 1.0).abs() < 1e-12);
        assert!((waveform.time_at(0.0).unwrap() - -0.5).abs() < 1e-12);
        assert!((waveform.from_start(0.5).unwrap() - 0.5).abs() < 1e-12);
        assert!(waveform.time_at(1.2).is_err());
        assert!(waveform.time_at(f64::NAN).is_err());
        eprintln!("waveform: slope near 50 % from the 40 and 60 % samples");
        assert!((waveform.slope_at(0.5).unwrap() - 0.9).abs() < 1e-12);
        eprintln!("waveform: slope next to the end uses the swing that is left");
        assert!((waveform.slope_at(0.95).unwrap() - (1.0 - 0.555) / 0.15).abs() < 1e-12);
    }

    #[test]
    fn malformed_samples_fail() {
        eprintln!("waveform: out of order, time running back, wrong slew, off-centre, short, NaN");
        let cases: [(Vec<f64>, Vec<f64>, &str); 7] = [
            (vec![0.0, 0.5, 0.4, 1.0], vec![-0.6, 0.0, 0.1, 0.6], "out of order"),
            (vec![0.0, 0.1, 0.5, 0.9, 1.0], vec![-0.6, -0.5, 0.0, 0.5, 0.4], "does not increase"),
            (vec![0.0, 0.1, 0.5, 0.9, 1.0], vec![-0.7, -0.6, 0.0, 0.6, 0.7], "10 to 90 % time is 1.2"),
            (vec![0.0, 0.1, 0.5, 0.9, 1.0], vec![-0.5, -0.4, 0.1, 0.6, 0.7], "50 % crossing"),
            (vec![0.0], vec![0.0], "at least"),
            (vec![0.1, 0.5, 0.9, 1.0], vec![-0.5, 0.0, 0.5, 0.6], "first share"),
            (vec![0.0, 0.1, 0.5, 0.9, 1.0], vec![-0.6, -0.5, f64::NAN, 0.5, 0.6], "not a number"),
        ];
        for (shares, times, says) in cases {
            let error = format!("{:#}", Waveform::new(shares, times).unwrap_err());
            eprintln!("waveform: {error}");
            assert!(error.contains(says), "{error}");
        }
    }

    #[test]
    fn files_that_fail_name_themselves() {
        eprintln!("waveform: a missing, garbled or unordered file, one whose time runs back, and one whose 10 to 90 % time is 1.2 fail and name the file");
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("tt.toml");
        let error = format!("{:#}", Waveform::read(&path).unwrap_err());
        assert!(error.contains("tt.toml"), "{error}");
        for text in [
            "corner = \"tt\"\nshares = [0, 0.5\n",
            "corner = \"tt\"\nshares = [0, 0.1, 0.5, 0.9, 1]\n",
            "corner = \"tt\"\nshares = [0, 0.5, 0.1, 0.9, 1]\ntimes = [-0.6, 0, -0.5, 0.5, 0.6]\n",
            "corner = \"tt\"\nshares = [0, 0.1, 0.5, 0.9, 1]\ntimes = [-0.6, -0.5, 0, 0.5, 0.6]\nextra = 1\n",
            "corner = \"tt\"\nshares = [0, 0.1, 0.5, 0.9, 1]\ntimes = [-0.6, -0.5, 0, 0.5, 0.45]\n",
            "corner = \"tt\"\nshares = [0, 0.1, 0.5, 0.9, 1]\ntimes = [-0.7, -0.6, 0, 0.6, 0.7]\n",
        ] {
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", Waveform::read(&path).unwrap_err());
            eprintln!("waveform: {error}");
            assert!(error.contains("tt.toml"), "{error}");
        }
        eprintln!("waveform: a written file reads back equal");
        let waveform = measured();
        std::fs::write(&path, waveform.file_text("tt", "test waveform")).unwrap();
        assert_eq!(Waveform::read(&path).unwrap(), waveform);
    }

    #[test]
    fn moved_share_limit() {
        eprintln!("waveform: a share moved just inside 1 % of the slew passes, just past it fails");
        let committed = measured();
        let shifted = |delta: f64| {
            let mut times = committed.times.clone();
            times[1] += delta;
            Waveform { shares: committed.shares.clone(), times }
        };
        shifted(0.0099).moved_from(&committed).unwrap();
        committed.moved_from(&shifted(0.0099)).unwrap();
        let error = shifted(0.0101).moved_from(&committed).unwrap_err().to_string();
        eprintln!("waveform: {error}");
        assert!(error.contains("10 %"), "{error}");
        assert!(shifted(-0.0101).moved_from(&committed).is_err());
    }

    #[test]
    fn committed_signoff_file_is_generated() {
        eprintln!("waveform: signoff/waveform.toml equals what prinvo writes from lib/waveform/tt.toml");
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let waveform = Waveform::committed(root).unwrap();
        let committed = std::fs::read_to_string(root.join("signoff/waveform.toml")).unwrap();
        assert_eq!(committed, waveform.signoff_text(&signoff_source()));
    }

    #[test]
    fn signoff_text_starts_at_zero() {
        eprintln!("waveform: the sign-off edge runs from time 0 at share 0");
        let text = measured().signoff_text("lib/waveform/tt.toml");
        assert!(text.contains("waveform = [[0, 0], [0.15, 0.1],"), "{text}");
        assert!(text.ends_with("[1.5, 1]]\n"), "{text}");
    }
}
