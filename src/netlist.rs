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

/// One transistor of a rewritten cell body.
struct Device {
    name: String,
    drain: String,
    gate: String,
    source: String,
}

/// Electrical nodes of a cell body, as a union of nets keyed in lower case, because ngspice
/// folds the case of net names.
#[derive(Default)]
struct Nodes {
    parent: std::collections::HashMap<String, String>,
}

impl Nodes {
    fn find(&self, net: &str) -> String {
        let mut node = net.to_ascii_lowercase();
        while let Some(parent) = self.parent.get(&node) {
            node = parent.clone();
        }
        node
    }

    fn join(&mut self, first: &str, second: &str) {
        let (first, second) = (self.find(first), self.find(second));
        if first != second {
            self.parent.insert(second, first);
        }
    }
}

/// Statements of the cell's own `.subckt` section, with `+` continuation lines joined and
/// comments dropped.
fn statements(block: &str, cell: &str) -> Result<Vec<String>> {
    let header = format!(".subckt {cell} ");
    let mut lines = block.lines().skip_while(|line| !line.starts_with(&header));
    if lines.next().is_none() {
        bail!("netlist block of {cell} has no .subckt {cell}");
    }
    let mut statements: Vec<String> = Vec::new();
    for line in lines {
        if line.trim_start().to_ascii_lowercase().starts_with(".ends") {
            return Ok(statements);
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last = statements
                .last_mut()
                .with_context(|| format!("continuation line before any statement in {cell}"))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.starts_with('*') && !line.trim().is_empty() {
            statements.push(line.trim().to_string());
        }
    }
    bail!("the .subckt {cell} section has no .ends")
}

/// Devices and nodes of a rewritten cell body.
fn cell_body(block: &str, cell: &str) -> Result<(Vec<Device>, Nodes)> {
    let mut devices = Vec::new();
    let mut nodes = Nodes::default();
    for statement in statements(block, cell)? {
        let fields: Vec<&str> = statement.split_whitespace().collect();
        let name = fields[0];

        // Read a device
        if name.len() > 2 && name[..2].eq_ignore_ascii_case("NM") {
            if fields.len() < 6 {
                bail!(
                    "device {name} of {cell} has {} fields, expected drain, gate, source, bulk and model",
                    fields.len() - 1
                );
            }
            devices.push(Device {
                name: name.to_string(),
                drain: fields[1].to_string(),
                gate: fields[2].to_string(),
                source: fields[3].to_string(),
            });
            continue;
        }

        // Join the nets of an RC group
        let last = fields[fields.len() - 1];
        if name.starts_with(['x', 'X']) && last.starts_with("PM_") {
            // Skip the first pin, because it is the ground of the coupling capacitors and would
            // otherwise merge every group into one node.
            if fields.len() < 4 {
                bail!("RC group {name} of {cell} names no net beside its ground pin");
            }
            let nets = &fields[2..fields.len() - 1];
            for net in nets.iter().skip(1) {
                nodes.join(nets[0], net);
            }
        }
    }
    if devices.is_empty() {
        bail!("the .subckt {cell} section has no NM device lines (is the block rewritten?)");
    }
    Ok((devices, nodes))
}

/// Gate net of the output stage of a two-stage cell, taken at the one inner node that feeds it.
/// The net is a plain net of the cell (such as `N_M4_g`), so a testbench reads it as `v(x1.n_m4_g)`.
/// A single-stage cell, or a cell whose output stage is fed by more than one inner node, fails.
pub fn inner_node(block: &str, cell: &str, output: &str) -> Result<String> {
    let ports = ports(block, cell)?;
    if !ports.iter().any(|port| port == output) {
        bail!("{cell} has no output port {output} (ports {})", ports.join(" "));
    }
    let (devices, nodes) = cell_body(block, cell)?;

    // Find the output stage
    let output_node = nodes.find(output);
    let stage: Vec<&Device> = devices
        .iter()
        .filter(|device| {
            nodes.find(&device.drain) == output_node || nodes.find(&device.source) == output_node
        })
        .collect();
    if stage.is_empty() {
        bail!("no device of {cell} has its drain or source on output {output}");
    }

    // Collect driven gate nodes of the output stage
    let port_nodes: Vec<String> = ports.iter().map(|port| nodes.find(port)).collect();
    let driven: std::collections::HashSet<String> = devices
        .iter()
        .flat_map(|device| [nodes.find(&device.drain), nodes.find(&device.source)])
        .collect();
    let mut inner: Vec<(String, &Device)> = Vec::new();
    for device in &stage {
        let node = nodes.find(&device.gate);
        let known = inner.iter().any(|(seen, _)| *seen == node);
        if !port_nodes.contains(&node) && driven.contains(&node) && !known {
            inner.push((node, device));
        }
    }

    // Require exactly one
    match inner.as_slice() {
        [(_, device)] => Ok(device.gate.clone()),
        [] => bail!("{cell} has no inner node at the gates of its output stage, so it is a single-stage cell"),
        _ => {
            let gates: Vec<String> =
                inner.iter().map(|(_, device)| format!("{} of {}", device.gate, device.name)).collect();
            bail!(
                "{cell} has {} inner nodes at the gates of its output stage ({}), expected one",
                inner.len(),
                gates.join(", ")
            )
        }
    }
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

    const TWO_STAGE: &str = "* Design:\tBUF_X\n.subckt PM_BUF_X%Y vss 1 2 3\n.ends\n.subckt BUF_X VSS VDD A Y\n\
        M0 noxref_4 A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071\n\
        M1 noxref_4 A VDD VDD pmos_rvt L=2e-08 W=5.4e-08\n+ nfin=2 $X=0.071\n\
        M2 N_M2_d noxref_4 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125\n\
        M3 N_M3_d noxref_4 VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125\n\
        x_PM_BUF_X%Y vss Y N_M2_d\n+ N_M3_d PM_BUF_X%Y\n.ends\n";

    const TWIN: &str = "* Design:\tAO_X\n.subckt AO_X VSS VDD A B Y\n\
        NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2\n\
        NM1 N_M1_d B VSS VSS nmos_rvt L=2e-08 nfin=2\n\
        NM2 Y N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=2\n\
        NM3 Y N_M3_g VSS VSS nmos_rvt L=2e-08 nfin=2\n\
        x_PM_AO_X%5 vss N_M0_d N_M2_g PM_AO_X%5\n\
        x_PM_AO_X%6 vss N_M1_d N_M3_g PM_AO_X%6\n.ends\n";

    #[test]
    fn inner_node_of_hand_written_blocks() {
        eprintln!("netlist: inner node on an ungrouped net, with continued device and group lines");
        let block = rewrite(&extract(TWO_STAGE, "BUF_X").unwrap());
        assert_eq!(inner_node(&block, "BUF_X", "Y").unwrap(), "noxref_4");
        assert!(inner_node(&block, "BUF_X", "Z").is_err());

        eprintln!("netlist: two candidate inner nodes fail");
        let error = inner_node(TWIN, "AO_X", "Y").unwrap_err().to_string();
        assert!(error.contains("AO_X") && error.contains("N_M2_g") && error.contains("N_M3_g"), "{error}");

        eprintln!("netlist: garbled blocks fail");
        let headless = block.replace(".subckt BUF_X VSS VDD A Y\n", "");
        let error = inner_node(&headless, "BUF_X", "Y").unwrap_err().to_string();
        assert!(error.contains("BUF_X"), "{error}");
        let full = "NM2 N_M2_d noxref_4 VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.125";
        assert!(block.contains(full), "{block}");
        let short = block.replace(full, "NM2 N_M2_d noxref_4 VSS");
        let error = inner_node(&short, "BUF_X", "Y").unwrap_err().to_string();
        assert!(error.contains("NM2") && error.contains("BUF_X"), "{error}");
        let error = inner_node(TWO_STAGE, "BUF_X", "Y").unwrap_err().to_string();
        assert!(error.contains("rewritten"), "{error}");
        let netless = block.replace("x_PM_BUF_X%Y vss Y N_M2_d\n+ N_M3_d PM_BUF_X%Y", "x_PM_BUF_X%Y vss PM_BUF_X%Y");
        assert_ne!(netless, block);
        let error = inner_node(&netless, "BUF_X", "Y").unwrap_err().to_string();
        assert!(error.contains("x_PM_BUF_X%Y") && error.contains("no net"), "{error}");
    }

    fn kit_block(flavour: &str, cell: &str) -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder that holds asap7/netlist");
        let path = Path::new(&root).join(format!("asap7/netlist/asap7sc7p5t_28_{flavour}.sp"));
        let text = std::fs::read_to_string(&path)
            .unwrap_or_else(|error| panic!("reading {}: {error}", path.display()));
        rewrite(&extract(&text, cell).unwrap())
    }

    /// Nets listed by the RC group `group` of `cell`.
    fn group_nets(block: &str, cell: &str, group: &str) -> Vec<String> {
        let name = format!("PM_{cell}%{group}");
        let statement = statements(block, cell)
            .unwrap()
            .into_iter()
            .find(|statement| statement.split_whitespace().last() == Some(name.as_str()))
            .unwrap_or_else(|| panic!("no instance of {name}"));
        statement.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn inner_node_of_kit_cells() {
        for flavour in ["R", "L", "SL"] {
            for (base, group, expected) in [("XOR2xp5", "5", "N_M4_g"), ("BUFx8", "4", "N_M2_g")] {
                let cell = format!("{base}_ASAP7_75t_{flavour}");
                let block = kit_block(flavour, &cell);
                let net = inner_node(&block, &cell, "Y").unwrap();
                eprintln!("netlist: {cell} inner node at {net}");
                assert!(group_nets(&block, &cell, group).contains(&net), "{net} not in group %{group} of {cell}");
                assert_eq!(net, expected);
            }

            let cell = format!("INVx1_ASAP7_75t_{flavour}");
            eprintln!("netlist: {cell} has no inner node");
            let error = inner_node(&kit_block(flavour, &cell), &cell, "Y").unwrap_err().to_string();
            assert!(error.contains(&cell) && error.contains("single-stage"), "{error}");
        }
    }
}
