//! Simulated device curves

use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// Drain voltage of the linear-region transfer curve, in volts.
pub const LINEAR_VDS: f64 = 0.05;

/// Simulated curves of one device in magnitudes: transfer curves (|Vgs|, |Id|) at |Vds| = VDD and in
/// the linear region, and output curves (|Vds|, |Id|) keyed by |Vgs|.
#[derive(Clone, Debug, Default, Serialize, Deserialize)]
pub struct Curves {
    pub transfer: Vec<(f64, f64)>,
    pub transfer_linear: Vec<(f64, f64)>,
    pub output: BTreeMap<String, Vec<(f64, f64)>>,
}

/// Split a device bench's RES records into its transfer curve and its output curves.
pub fn split_curves(records: &[BTreeMap<String, f64>]) -> Result<Curves> {
    let mut curves = Curves::default();
    for record in records {
        let get = |key: &str| record.get(key).copied().with_context(|| format!("device RES line has no {key}"));
        let (curve, vgs, vds, id) = (get("curve")?, get("vgs")?, get("vds")?, get("id")?);
        if curve == 0.0 {
            curves.transfer.push((vgs, id));
        } else if curve == 2.0 {
            curves.transfer_linear.push((vgs, id));
        } else {
            curves.output.entry(format!("{vgs:.4}")).or_default().push((vds, id));
        }
    }
    ensure!(!curves.transfer.is_empty(), "device bench printed no transfer curve");
    for samples in curves.output.values_mut() {
        samples.sort_by(|a, b| a.0.total_cmp(&b.0));
    }
    curves.transfer.sort_by(|a, b| a.0.total_cmp(&b.0));
    curves.transfer_linear.sort_by(|a, b| a.0.total_cmp(&b.0));
    Ok(curves)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_bench_fails() {
        eprintln!("curves: a bench record without its current fails");
        let mut record = BTreeMap::new();
        record.insert("curve".to_string(), 0.0);
        record.insert("vgs".to_string(), 0.7);
        record.insert("vds".to_string(), 0.7);
        assert!(split_curves(&[record]).is_err());
        assert!(split_curves(&[]).is_err());
    }
}
