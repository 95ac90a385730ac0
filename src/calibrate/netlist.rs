// Extracted netlist of the DAC

use std::collections::{BTreeMap, HashMap};
use std::path::Path;

use super::CalibrateError;
use crate::spec::XhighWidth;

/// Device of the netlist, with its nets in the order of its terminals
#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    /// res_xhigh_po strip: r0, r1, sub
    Strip { width: XhighWidth, l_um: f64 },
    /// Plain resistor, such as the wire resistance of an extraction with "rc": a, b
    Wire { ohm: f64 },
    /// 1.8 V transistors: d, g, s, b
    Nfet { w_um: f64, l_um: f64 },
    Pfet { w_um: f64, l_um: f64 },
}

impl Kind {
    /// Name of the device kind, as the schematic count uses it
    pub fn label(&self) -> String {
        match self {
            Kind::Strip { width, .. } => width.device().to_string(),
            Kind::Wire { .. } => "wire".to_string(),
            Kind::Nfet { .. } => NFET.to_string(),
            Kind::Pfet { .. } => PFET.to_string(),
        }
    }
}

const NFET: &str = "sky130_fd_pr__nfet_01v8";
const PFET: &str = "sky130_fd_pr__pfet_01v8";
const WIDTHS: [XhighWidth; 5] =
    [XhighWidth::W0p35, XhighWidth::W0p69, XhighWidth::W1p41, XhighWidth::W2p85, XhighWidth::W5p73];

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    /// Instance name as written (X0, R12)
    pub name: String,
    pub kind: Kind,
    pub nets: Vec<usize>,
}

/// One subcircuit, flat, with net names in lower case
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub cell: String,
    /// Port nets in the order of the .subckt line
    pub ports: Vec<usize>,
    pub nets: Vec<String>,
    pub devices: Vec<Device>,
}

impl Netlist {
    /// Read an extracted netlist from a file
    pub fn read(path: &Path, cell: &str) -> Result<Netlist, CalibrateError> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| CalibrateError(format!("cannot read {}: {e}", path.display())))?;
        Netlist::parse(&text, cell).map_err(|e| CalibrateError(format!("{}: {}", path.display(), e.0)))
    }

    /// Parse the flat subcircuit `cell`
    ///
    /// Capacitors are parasitics and carry no current at DC, so they are left out.
    /// Any other element, model or subcircuit call is refused.
    pub fn parse(text: &str, cell: &str) -> Result<Netlist, CalibrateError> {
        let lines = joined_lines(text);
        let mut netlist = Netlist { cell: cell.to_string(), ports: Vec::new(), nets: Vec::new(), devices: Vec::new() };
        let mut index: HashMap<String, usize> = HashMap::new();
        let mut state = 0; // 0 before the cell, 1 inside, 2 after .ends
        for (number, line) in &lines {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let first = tokens[0].to_ascii_lowercase();
            let at = |message: String| CalibrateError(format!("line {number}: {message}"));
            if first == ".subckt" {
                if tokens.get(1).is_some_and(|name| name.eq_ignore_ascii_case(cell)) {
                    if state != 0 {
                        return Err(at(format!("second subcircuit {cell}")));
                    }
                    state = 1;
                    for port in &tokens[2..] {
                        let net = netlist.net(&mut index, port);
                        netlist.ports.push(net);
                    }
                } else if state == 1 {
                    return Err(at(format!("subcircuit {} inside {cell}", tokens.get(1).unwrap_or(&""))));
                }
                continue;
            }
            if state != 1 {
                continue;
            }
            if first == ".ends" {
                state = 2;
                continue;
            }
            let device = match first.chars().next() {
                Some('c') => continue,
                Some('x') => netlist.instance(&mut index, &tokens).map_err(|e| at(e.0))?,
                Some('r') => netlist.wire(&mut index, &tokens).map_err(|e| at(e.0))?,
                _ => return Err(at(format!("element {} is not a resistor, transistor or capacitor", tokens[0]))),
            };
            netlist.devices.push(device);
        }
        match state {
            0 => Err(CalibrateError(format!("no subcircuit {cell}"))),
            1 => Err(CalibrateError(format!("subcircuit {cell} has no .ends (truncated)"))),
            _ if netlist.devices.is_empty() => Err(CalibrateError(format!("subcircuit {cell} holds no device"))),
            _ => Ok(netlist),
        }
    }

    fn net(&mut self, index: &mut HashMap<String, usize>, name: &str) -> usize {
        let name = name.to_ascii_lowercase();
        if let Some(&net) = index.get(&name) {
            return net;
        }
        self.nets.push(name.clone());
        index.insert(name, self.nets.len() - 1);
        self.nets.len() - 1
    }

    fn instance(&mut self, index: &mut HashMap<String, usize>, tokens: &[&str]) -> Result<Device, CalibrateError> {
        // Nets, then the model, then key=value parameters
        let split = tokens.iter().position(|t| t.contains('=')).unwrap_or(tokens.len());
        if split < 3 {
            return Err(CalibrateError(format!("instance {} has no model", tokens[0])));
        }
        let model = tokens[split - 1].to_ascii_lowercase();
        let net_names = &tokens[1..split - 1];
        let mut params = BTreeMap::new();
        for token in &tokens[split..] {
            let (key, value) = token
                .split_once('=')
                .ok_or_else(|| CalibrateError(format!("instance {}: '{token}' is not key=value", tokens[0])))?;
            let value: f64 = value
                .parse()
                .ok()
                .filter(|v: &f64| v.is_finite())
                .ok_or_else(|| CalibrateError(format!("instance {}: {key} = '{value}' is not a number", tokens[0])))?;
            params.insert(key.to_ascii_lowercase(), value);
        }
        let param = |key: &str| -> Result<f64, CalibrateError> {
            params
                .get(key)
                .copied()
                .filter(|v| *v > 0.0)
                .ok_or_else(|| CalibrateError(format!("instance {} ({model}) has no positive {key}=", tokens[0])))
        };
        if params.contains_key("m") || params.contains_key("mult") || params.contains_key("nf") {
            return Err(CalibrateError(format!("instance {} has a multiplier, which is not read", tokens[0])));
        }
        let (kind, terminals) = if let Some(width) = WIDTHS.iter().find(|w| w.device() == model) {
            (Kind::Strip { width: *width, l_um: param("l")? }, 3)
        } else if model == NFET {
            (Kind::Nfet { w_um: param("w")?, l_um: param("l")? }, 4)
        } else if model == PFET {
            (Kind::Pfet { w_um: param("w")?, l_um: param("l")? }, 4)
        } else {
            return Err(CalibrateError(format!("instance {}: unknown model {model}", tokens[0])));
        };
        if net_names.len() != terminals {
            return Err(CalibrateError(format!(
                "instance {} ({model}) has {} nets, not {terminals}",
                tokens[0],
                net_names.len()
            )));
        }
        let nets = net_names.iter().map(|n| self.net(index, n)).collect();
        Ok(Device { name: tokens[0].to_string(), kind, nets })
    }

    fn wire(&mut self, index: &mut HashMap<String, usize>, tokens: &[&str]) -> Result<Device, CalibrateError> {
        if tokens.len() != 4 {
            return Err(CalibrateError(format!("resistor {} is not 'R a b value'", tokens[0])));
        }
        let ohm: f64 = tokens[3]
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite() && *v > 0.0)
            .ok_or_else(|| CalibrateError(format!("resistor {}: '{}' is not a positive number", tokens[0], tokens[3])))?;
        let nets = vec![self.net(index, tokens[1]), self.net(index, tokens[2])];
        Ok(Device { name: tokens[0].to_string(), kind: Kind::Wire { ohm }, nets })
    }

    /// Net index by name, in any case
    pub fn find(&self, name: &str) -> Option<usize> {
        let name = name.to_ascii_lowercase();
        self.nets.iter().position(|n| *n == name)
    }

    /// Number of devices of each kind, wires left out
    pub fn counts(&self) -> BTreeMap<String, usize> {
        let mut counts = BTreeMap::new();
        for device in self.devices.iter().filter(|d| !matches!(d.kind, Kind::Wire { .. })) {
            *counts.entry(device.kind.label()).or_insert(0) += 1;
        }
        counts
    }

    /// Strips reached from a net through strips and wires alone
    ///
    /// The walk does not pass a port or a net of `stop`, nor any wire piece of
    /// one (a net named PORT__piece).
    pub fn strips_from(&self, start: &str, stop: &[&str]) -> Result<Vec<usize>, CalibrateError> {
        let first = self.find(start).ok_or_else(|| CalibrateError(format!("no net {start}")))?;
        let mut names: Vec<String> = self.ports.iter().map(|&p| self.nets[p].clone()).collect();
        for name in stop {
            self.find(name).ok_or_else(|| CalibrateError(format!("no net {name}")))?;
            names.push(name.to_ascii_lowercase());
        }
        let blocked: Vec<bool> =
            self.nets.iter().map(|net| names.iter().any(|name| super::wiring::schematic_net(net) == name)).collect();
        let mut seen = vec![false; self.nets.len()];
        let mut taken = vec![false; self.devices.len()];
        let mut queue = vec![first];
        seen[first] = true;
        while let Some(net) = queue.pop() {
            for (k, device) in self.devices.iter().enumerate() {
                let ends = match device.kind {
                    Kind::Strip { .. } | Kind::Wire { .. } => &device.nets[..2],
                    _ => continue,
                };
                if taken[k] || !ends.contains(&net) {
                    continue;
                }
                taken[k] = true;
                for &other in ends {
                    if !seen[other] && !blocked[other] {
                        seen[other] = true;
                        queue.push(other);
                    }
                }
            }
        }
        Ok((0..self.devices.len()).filter(|&k| taken[k] && matches!(self.devices[k].kind, Kind::Strip { .. })).collect())
    }
}

/// Lines of a SPICE text with continuations joined, comments dropped, and
/// the number of each line's first physical line
fn joined_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (k, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((k + 1, line.to_string()));
    }
    lines
}

/// Device count of each kind in a hierarchical schematic, flattened from `top`
///
/// The texts are the cell netlists the generator writes; a call of a subcircuit
/// that none of them defines is refused.
pub fn schematic_counts(texts: &[String], top: &str) -> Result<BTreeMap<String, usize>, CalibrateError> {
    // Subcircuits and their calls or devices
    let mut cells: HashMap<String, Vec<String>> = HashMap::new();
    for text in texts {
        let mut current: Option<String> = None;
        for (_, line) in joined_lines(text) {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let first = tokens[0].to_ascii_lowercase();
            if first == ".subckt" {
                let name = tokens.get(1).ok_or_else(|| CalibrateError("a .subckt line without a name".into()))?;
                current = Some(name.to_ascii_lowercase());
                cells.entry(name.to_ascii_lowercase()).or_default();
            } else if first == ".ends" {
                current = None;
            } else if let (Some(cell), Some('x')) = (&current, first.chars().next()) {
                let split = tokens.iter().position(|t| t.contains('=')).unwrap_or(tokens.len());
                let model = tokens[split - 1].to_ascii_lowercase();
                cells.get_mut(cell).unwrap().push(model);
            } else if let (Some(_), Some(c)) = (&current, first.chars().next()) {
                if c != 'c' {
                    return Err(CalibrateError(format!("schematic element {} is not read", tokens[0])));
                }
            }
        }
    }
    let primitive = |model: &str| model == NFET || model == PFET || WIDTHS.iter().any(|w| w.device() == model);
    fn walk(
        cell: &str,
        cells: &HashMap<String, Vec<String>>,
        primitive: &dyn Fn(&str) -> bool,
        counts: &mut BTreeMap<String, usize>,
        depth: usize,
    ) -> Result<(), CalibrateError> {
        if depth > 16 {
            return Err(CalibrateError(format!("subcircuit {cell} calls itself")));
        }
        let calls = cells.get(cell).ok_or_else(|| CalibrateError(format!("no schematic of subcircuit {cell}")))?;
        for model in calls {
            if primitive(model) {
                *counts.entry(model.clone()).or_insert(0) += 1;
            } else {
                walk(model, cells, primitive, counts, depth + 1)?;
            }
        }
        Ok(())
    }
    let mut counts = BTreeMap::new();
    walk(&top.to_ascii_lowercase(), &cells, &primitive, &mut counts, 0)?;
    Ok(counts)
}

/// Refuse a netlist whose device count differs from the schematic's
pub fn check_counts(netlist: &Netlist, schematic: &BTreeMap<String, usize>) -> Result<(), CalibrateError> {
    let extracted = netlist.counts();
    if &extracted == schematic {
        return Ok(());
    }
    let mut kinds: Vec<&String> = extracted.keys().chain(schematic.keys()).collect();
    kinds.sort();
    kinds.dedup();
    let differences: Vec<String> = kinds
        .iter()
        .filter(|k| extracted.get(**k) != schematic.get(**k))
        .map(|k| format!("{k}: {} extracted, {} in the schematic", extracted.get(*k).unwrap_or(&0), schematic.get(*k).unwrap_or(&0)))
        .collect();
    Err(CalibrateError(format!("the device count differs from the schematic's ({})", differences.join("; "))))
}
