//! Kit netlist rewrite

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// The block of a flavour's `.sp` that belongs to one cell: its `PM_*` subcircuits and the cell itself.
pub fn extract(text: &str, cell: &str) -> Result<String> {
    let marker = format!("* Design:\t{cell}");
    let mut lines = text.lines();
    let mut block = Vec::new();
    let mut found = false;
    for line in lines.by_ref() {
        if line.trim_end() == marker {
            found = true;
            block.push(line);
            break;
        }
    }
    if !found {
        bail!("cell {cell} not found in the kit netlist");
    }
    for line in lines {
        if line.starts_with("* Design:\t") {
            break;
        }
        block.push(line);
    }
    let text = block.join("\n") + "\n";
    if !text.contains(&format!(".subckt {cell} ")) {
        bail!("netlist block of {cell} has no .subckt {cell}");
    }
    Ok(text)
}

/// Rewrite a kit block for ngspice: device lines `M...` become `NM...`, because ngspice gives
/// OSDI devices the letter N, and `W=` is dropped, because BSIM-CMG sizes a device by nfin alone.
pub fn rewrite(block: &str) -> String {
    let mut out = String::with_capacity(block.len());
    for line in block.lines() {
        if line.starts_with('M') || line.starts_with('m') {
            let fields: Vec<&str> = line
                .split_whitespace()
                .filter(|field| !field.to_ascii_uppercase().starts_with("W="))
                .collect();
            out.push('N');
            out.push_str(&fields.join(" "));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    out
}

/// Pin order of the cell's `.subckt` line.
pub fn ports(block: &str, cell: &str) -> Result<Vec<String>> {
    let header = format!(".subckt {cell} ");
    let line = block
        .lines()
        .find(|l| l.starts_with(&header))
        .with_context(|| format!("no .subckt line for {cell}"))?;
    Ok(line[header.len()..].split_whitespace().map(String::from).collect())
}

/// Bench nets of a cell's ports in port order: supplies, `in` for the switching pin, `out` for the
/// output and a `side_PIN` net for each side pin, with the sources that hold the side pins at their
/// levels (0 or `vdd`). A port with no role fails.
pub fn bench_nets(
    ports: &[String],
    pin: &str,
    output: &str,
    side: &std::collections::BTreeMap<String, bool>,
    vdd: f64,
) -> Result<(Vec<String>, String)> {
    let mut nets = Vec::new();
    let mut sources = String::new();
    for port in ports {
        let net = if port == "VDD" {
            "vdd".to_string()
        } else if port == "VSS" {
            "vss".to_string()
        } else if port == pin {
            "in".to_string()
        } else if port == output {
            "out".to_string()
        } else if let Some(level) = side.get(port) {
            let net = format!("side_{}", port.to_ascii_lowercase());
            sources.push_str(&format!("V{net} {net} 0 {}\n", if *level { crate::spice::deck::number(vdd) } else { "0".into() }));
            net
        } else {
            anyhow::bail!("port {port} has no level in the side state of pin {pin}");
        };
        nets.push(net);
    }
    Ok((nets, sources))
}

/// Write the rewritten block of `cell` under `build/netlists/` and return its path and text.
pub fn prepare(kit_netlist: &Path, cell: &str, build: &Path) -> Result<(PathBuf, String)> {
    let text = std::fs::read_to_string(kit_netlist)
        .with_context(|| format!("reading kit netlist {}", kit_netlist.display()))?;
    let block = rewrite(&extract(&text, cell).with_context(|| format!("in {}", kit_netlist.display()))?);
    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder)?;
    let path = folder.join(format!("{cell}.sp"));
    if std::fs::read_to_string(&path).ok().as_deref() != Some(block.as_str()) {
        std::fs::write(&path, &block)?;
    }
    Ok((path, block))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = "* Design:\tONE_X\n.subckt PM_ONE_X%A vss 1 2\nr1 1 2 3.0\n.ends\n.subckt ONE_X VSS VDD A Y\nM0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071\n.ends\n*\n* Design:\tTWO_X\n.subckt TWO_X VSS VDD A Y\n.ends\n";

    #[test]
    fn extracts_one_cell() {
        eprintln!("netlist: block of one cell, not the next");
        let block = extract(SAMPLE, "ONE_X").unwrap();
        assert!(block.contains("PM_ONE_X%A"));
        assert!(!block.contains("TWO_X"));
        assert!(extract(SAMPLE, "THREE_X").is_err());
    }

    #[test]
    fn bench_nets_follow_port_order() {
        eprintln!("netlist: ports map to supply, input, output and side nets, and a port without a level fails");
        let ports: Vec<String> = ["VSS", "VDD", "A", "B", "Y"].iter().map(|p| p.to_string()).collect();
        let side = std::collections::BTreeMap::from([("B".to_string(), true)]);
        let (nets, sources) = bench_nets(&ports, "A", "Y", &side, 0.7).unwrap();
        assert_eq!(nets, vec!["vss", "vdd", "in", "side_b", "out"]);
        assert_eq!(sources, "Vside_b side_b 0 7.000000e-1\n");
        assert!(bench_nets(&ports, "A", "Y", &std::collections::BTreeMap::new(), 0.7).is_err());
    }

    #[test]
    fn rewrites_devices() {
        eprintln!("netlist: M to NM, W= dropped");
        let block = rewrite(&extract(SAMPLE, "ONE_X").unwrap());
        assert!(block.contains("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071"), "{block}");
        assert!(!block.contains("W=8.1e-08"));
        assert_eq!(ports(&block, "ONE_X").unwrap(), vec!["VSS", "VDD", "A", "Y"]);
    }
}
