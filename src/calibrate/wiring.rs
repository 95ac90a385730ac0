// Wiring in series with a trimmed element

use std::collections::HashMap;

use super::netlist::{Kind, Netlist};
use super::network::lu_solve;
use super::CalibrateError;
use crate::kit::XhighCard;

/// Values of the parts that carry the element's current
#[derive(Clone, Debug)]
pub struct Parts<'a> {
    pub card: &'a XhighCard,
    pub temp_c: f64,
    /// Body follows the card's temperature coefficient, as in `Values::from_card`
    pub body_tc: bool,
    /// On-resistance of one PMOS finger of the element switch
    pub switch_ohm: f64,
    /// On-resistance of one NMOS and of one PMOS finger of a trim gate
    pub gate_nmos_ohm: f64,
    pub gate_pmos_ohm: f64,
}

/// Element resistance from the rail to VG with its wiring and with its nets tied
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Series {
    pub wired_ohm: f64,
    pub tied_ohm: f64,
    /// Wiring in series: wired_ohm - tied_ohm
    pub wire_ohm: f64,
}

/// Schematic net of an extracted node, the part before "__"
pub fn schematic_net(node: &str) -> &str {
    node.split_once("__").map_or(node, |(net, _)| net)
}

/// Wiring in series with element `element` (msb, msb1 or msb2) at a trim code, with D = 1
///
/// The current enters at the VREFP side of the switch's PMOS fingers, which are
/// taken as one node, and leaves at port VG. Every other element, the array and
/// the supplies are left open.
pub fn series(netlist: &Netlist, element: &str, code: u32, parts: &Parts) -> Result<Series, CalibrateError> {
    let element = element.to_ascii_lowercase();
    let s_net = format!("s_{element}");
    let m_net = format!("xtrim_m_{element}");
    let switch_gate = format!("xsw_{element}_db");
    let branch_prefix = format!("b_{element}_");
    let schematic: Vec<&str> = netlist.nets.iter().map(|n| schematic_net(n)).collect();
    let cell = &netlist.cell;

    // Check the wires
    for device in &netlist.devices {
        if let Kind::Wire { ohm } = device.kind {
            if device.nets.len() != 2 || device.nets[0] == device.nets[1] {
                return Err(CalibrateError(format!("{cell}: wire {} does not join two nets", device.name)));
            }
            if !(ohm.is_finite() && ohm > 0.0) {
                return Err(CalibrateError(format!("{cell}: wire {} has {ohm} ohm, not a positive number", device.name)));
            }
        }
    }

    // Find S, M and VG
    for (net, what) in [(&s_net, "S net"), (&m_net, "trim node")] {
        if !schematic.contains(&net.as_str()) {
            return Err(CalibrateError(format!("{cell}: no {what} {net} of element {element}")));
        }
    }
    let vg = netlist.find("vg").ok_or_else(|| CalibrateError(format!("{cell}: no port VG")))?;

    // Gather the element's own nets through its strips, stopping at the ports
    let ports: Vec<&str> = netlist.ports.iter().map(|&p| schematic[p]).collect();
    let mut own: Vec<&str> = vec![s_net.as_str(), m_net.as_str()];
    let mut grown = true;
    while grown {
        grown = false;
        for device in &netlist.devices {
            if let Kind::Strip { .. } = device.kind {
                let ends = [schematic[device.nets[0]], schematic[device.nets[1]]];
                for (a, b) in [(ends[0], ends[1]), (ends[1], ends[0])] {
                    if own.contains(&a) && !own.contains(&b) && !ports.contains(&b) {
                        own.push(b);
                        grown = true;
                    }
                }
            }
        }
    }
    own.push("vg");

    // Collect the branches, with the rail as one node past the nets
    let rail = netlist.nets.len();
    let mut wires = Vec::new();
    let mut others = Vec::new();
    let mut fingers = 0;
    for device in &netlist.devices {
        let nets = &device.nets;
        match device.kind {
            Kind::Wire { ohm } if own.contains(&schematic[nets[0]]) => wires.push((nets[0], nets[1], ohm)),
            Kind::Strip { width, l_um } if own.contains(&schematic[nets[0]]) && own.contains(&schematic[nets[1]]) => {
                let ohm = parts.card.resistance_at(width, l_um, parts.temp_c, parts.body_tc);
                others.push((nets[0], nets[1], ohm));
            }
            Kind::Nfet { .. } | Kind::Pfet { .. } => {
                let pmos = matches!(device.kind, Kind::Pfet { .. });
                let (drain, source) = (nets[0], nets[2]);
                let (on_s, other) = if schematic[drain] == s_net {
                    (drain, source)
                } else if schematic[source] == s_net {
                    (source, drain)
                } else {
                    continue;
                };
                if schematic[nets[1]] == switch_gate {
                    if pmos {
                        others.push((rail, on_s, parts.switch_ohm));
                        fingers += 1;
                    }
                    continue;
                }
                let bit = schematic[other].strip_prefix(&branch_prefix).and_then(|b| b.parse::<u32>().ok());
                if bit.is_some_and(|b| code.checked_shr(b).is_some_and(|c| c & 1 == 1)) {
                    let ohm = if pmos { parts.gate_pmos_ohm } else { parts.gate_nmos_ohm };
                    others.push((on_s, other, ohm));
                }
            }
            _ => {}
        }
    }
    if fingers == 0 {
        return Err(CalibrateError(format!("{cell}: no PMOS finger of {switch_gate} on {s_net}")));
    }

    // Solve with the wires, then with each net tied
    let wired_ohm = rail_to_vg(wires.iter().chain(&others).copied(), rail, vg)
        .map_err(|e| CalibrateError(format!("{cell}, element {element}: {e}")))?;
    let mut first: HashMap<&str, usize> = HashMap::new();
    let tied: Vec<usize> = (0..netlist.nets.len()).map(|k| *first.entry(schematic[k]).or_insert(k)).collect();
    let node = |k: usize| if k == rail { rail } else { tied[k] };
    let tied_ohm = rail_to_vg(wires.iter().chain(&others).map(|&(a, b, ohm)| (node(a), node(b), ohm)), rail, tied[vg])
        .map_err(|e| CalibrateError(format!("{cell}, element {element}: {e}")))?;
    Ok(Series { wired_ohm, tied_ohm, wire_ohm: wired_ohm - tied_ohm })
}

/// Resistance between two nodes of a resistor network, by nodal analysis
///
/// Nodes that the rail does not reach are dropped, so that open branches
/// leave the matrix regular.
fn rail_to_vg(branches: impl Iterator<Item = (usize, usize, f64)>, rail: usize, vg: usize) -> Result<f64, String> {
    let branches: Vec<(usize, usize, f64)> = branches.filter(|(a, b, _)| a != b).collect();

    // Walk from the rail
    let mut index: HashMap<usize, usize> = HashMap::from([(rail, 0)]);
    let mut queue = vec![rail];
    while let Some(node) = queue.pop() {
        for &(a, b, _) in &branches {
            let next = if a == node { b } else if b == node { a } else { continue };
            if !index.contains_key(&next) {
                index.insert(next, index.len());
                queue.push(next);
            }
        }
    }
    let ground = *index.get(&vg).ok_or("VG is not reached from the switch")?;

    // Stamp conductances, VG grounded
    let size = index.len();
    let mut matrix = vec![0.0; size * size];
    for &(a, b, ohm) in &branches {
        let (Some(&i), Some(&j)) = (index.get(&a), index.get(&b)) else { continue };
        let g = 1.0 / ohm;
        matrix[i * size + i] += g;
        matrix[j * size + j] += g;
        matrix[i * size + j] -= g;
        matrix[j * size + i] -= g;
    }
    matrix[ground * size + ground] = 1.0;
    for k in 0..size {
        if k != ground {
            matrix[ground * size + k] = 0.0;
            matrix[k * size + ground] = 0.0;
        }
    }
    let mut current = vec![0.0; size];
    current[0] = 1.0;
    let volts = lu_solve(matrix, current, size).map_err(|e| e.0)?;
    Ok(volts[0])
}
