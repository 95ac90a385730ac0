// Element switches and trim gates

use std::collections::BTreeMap;

use super::mos::{self, Kind};
use super::{Cell, Pin, Rect};
use crate::devices::FINGER_L_UM;
use crate::rules::{self, nm};
use crate::sizer::model::{Fingers, Network};

/// Inputs of the cells, whose pins stand at the right edge so that a column can face its channel with the rest
pub const INPUTS: [&str; 2] = ["D", "T"];

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

/// Fingers of the inverter that drives a switch or a gate
pub const DRIVER: Fingers = Fingers { nmos: 1, pmos: 2 };

/// One device of a cell: equal fingers in parallel between two nets
#[derive(Clone, Debug, PartialEq)]
pub struct Part {
    pub name: String,
    pub kind: Kind,
    pub fingers: u32,
    /// Width of one finger in nm
    pub width: i32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

/// A switch or gate cell, the shared source of its netlist and layout
#[derive(Clone, Debug, PartialEq)]
pub struct CellPlan {
    pub cell: String,
    /// Ports in netlist order
    pub ports: Vec<String>,
    /// Devices left to right
    pub parts: Vec<Part>,
    /// Elements or bank branches that use the cell
    pub users: Vec<String>,
}

fn part(name: &str, kind: Kind, fingers: u32, drain: &str, gate: &str, source: &str) -> Part {
    Part {
        name: name.to_string(),
        kind,
        fingers,
        width: mos::SWITCH_FINGER_W,
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        body: match kind {
            Kind::Nmos => VSS.to_string(),
            Kind::Pmos => VDD.to_string(),
        },
    }
}

fn check_fingers(what: &str, fingers: Fingers) -> Result<(), String> {
    if fingers.nmos == 0 || fingers.pmos == 0 {
        return Err(format!("{what}: {}/{} fingers, both devices need at least one", fingers.nmos, fingers.pmos));
    }
    Ok(())
}

/// Element switch: PMOS from OUT to VREFP and NMOS from OUT to VREFN, both
/// driven by one inverter from D, so that D = 1 drives OUT to VREFP
pub fn element_switch(cell: &str, fingers: Fingers) -> Result<CellPlan, String> {
    check_fingers(cell, fingers)?;
    let ports = ["D", "OUT", "VREFP", "VREFN", VDD, VSS].map(String::from).to_vec();
    let parts = vec![
        part("mp", Kind::Pmos, fingers.pmos, "OUT", "DB", "VREFP"),
        part("dp", Kind::Pmos, DRIVER.pmos, "DB", "D", VDD),
        part("dn", Kind::Nmos, DRIVER.nmos, "DB", "D", VSS),
        part("mn", Kind::Nmos, fingers.nmos, "OUT", "DB", "VREFN"),
    ];
    Ok(CellPlan { cell: cell.to_string(), ports, parts, users: Vec::new() })
}

/// Trim gate: transmission gate between A and B with an inverter making the
/// PMOS gate from T, so that T = 1 turns the gate on
pub fn trim_gate(cell: &str, fingers: Fingers) -> Result<CellPlan, String> {
    check_fingers(cell, fingers)?;
    let ports = ["T", "A", "B", VDD, VSS].map(String::from).to_vec();
    let parts = vec![
        part("mp", Kind::Pmos, fingers.pmos, "B", "TB", "A"),
        part("dp", Kind::Pmos, DRIVER.pmos, "TB", "T", VDD),
        part("dn", Kind::Nmos, DRIVER.nmos, "TB", "T", VSS),
        part("mn", Kind::Nmos, fingers.nmos, "B", "T", "A"),
    ];
    Ok(CellPlan { cell: cell.to_string(), ports, parts, users: Vec::new() })
}

/// Name of the trim gate cell of a finger count
pub fn gate_cell(config: &str, fingers: Fingers) -> String {
    format!("dac_{config}_tg_{}x{}", fingers.nmos, fingers.pmos)
}

/// One element switch cell for each distinct finger count of the network
///
/// The trimmed elements come first under their own names, then the untrimmed
/// elements and the redundant one as "unit", then the ladder legs and the
/// termination as "leg". An element whose count an earlier cell already has
/// uses that cell.
pub fn switch_plans(config: &str, network: &Network) -> Result<Vec<CellPlan>, String> {
    let mut wanted: Vec<(String, Fingers, String)> = Vec::new();
    for element in &network.trimmed {
        wanted.push((element.name.clone(), element.switch, element.name.clone()));
    }
    for element in network.untrimmed.iter().chain(std::iter::once(&network.redundant)) {
        wanted.push(("unit".into(), element.switch, element.name.clone()));
    }
    for k in 0..network.ladder.bits {
        wanted.push(("leg".into(), network.ladder.switch, format!("leg{k}")));
    }
    wanted.push(("leg".into(), network.ladder.switch, "term".into()));

    let mut plans: Vec<CellPlan> = Vec::new();
    let mut counts: Vec<Fingers> = Vec::new();
    for (label, fingers, user) in wanted {
        if let Some(i) = counts.iter().position(|f| *f == fingers) {
            plans[i].users.push(user);
            continue;
        }
        let mut name = format!("dac_{config}_sw_{label}");
        if plans.iter().any(|p| p.cell == name) {
            name = format!("dac_{config}_sw_{user}");
        }
        let mut plan = element_switch(&name, fingers)?;
        plan.users.push(user);
        plans.push(plan);
        counts.push(fingers);
    }
    Ok(plans)
}

/// One trim gate cell for each distinct gate finger count of the banks, smallest first
pub fn gate_plans(config: &str, network: &Network) -> Result<Vec<CellPlan>, String> {
    let mut users: BTreeMap<(u32, u32), Vec<String>> = BTreeMap::new();
    for element in &network.trimmed {
        for (b, branch) in element.branches.iter().enumerate() {
            users
                .entry((branch.gate.nmos, branch.gate.pmos))
                .or_default()
                .push(format!("{}.b{b}", element.name));
        }
    }
    users
        .into_iter()
        .map(|((nmos, pmos), users)| {
            let fingers = Fingers { nmos, pmos };
            let mut plan = trim_gate(&gate_cell(config, fingers), fingers)?;
            plan.users = users;
            Ok(plan)
        })
        .collect()
}

/// Every switch and gate cell of a network
pub fn plans(config: &str, network: &Network) -> Result<Vec<CellPlan>, String> {
    let mut all = switch_plans(config, network)?;
    all.extend(gate_plans(config, network)?);
    Ok(all)
}

/// SPICE netlist of a cell, one line for each finger
pub fn netlist(plan: &CellPlan) -> String {
    let mut out = format!("* {} switch cell\n", plan.cell);
    out.push_str("* Generated by cumin from the sizing; do not edit.\n\n");
    out.push_str(&format!(".subckt {} {}\n", plan.cell, plan.ports.join(" ")));
    let mut index = 0;
    for p in &plan.parts {
        out.push_str(&format!("* {}: {} fingers of {}\n", p.name, p.fingers, p.kind.model()));
        for _ in 0..p.fingers {
            out.push_str(&format!(
                "XM{index} {} {} {} {} {} w={} l={FINGER_L_UM}\n",
                p.drain,
                p.gate,
                p.source,
                p.body,
                p.kind.model(),
                f64::from(p.width) / 1000.0
            ));
            index += 1;
        }
    }
    out.push_str(&format!(".ends {}\n", plan.cell));
    out
}

/// Placement and routing choices of the cells, in nm
pub mod pitch {
    use crate::rules::nm;

    /// Space between the outlines of two devices, which already hold their own clearances
    pub const DEVICE_GAP: i32 = nm::M1_2_SPACE;
    /// Track width on met2, enclosing a via on every side
    pub const TRACK: i32 = nm::VIA_1A_SIZE + 2 * nm::M2_4_ENCLOSE_VIA;
    /// Track pitch, wide enough that a met4 stub enclosing a via3, or the met3 pad under it, can
    /// leave every track side by side with room to spare over the spacing rule
    pub const TRACK_PITCH: i32 = nm::VIA3_SIZE + 2 * nm::M4_VIA3_ENCLOSE + nm::M4_2_SPACE + 30;
}

/// Draw a cell: devices side by side, met2 tracks across them, vias onto the straps
///
/// Every device is folded into as many rows as the tallest one has, which
/// narrows it at no cost in height. Each strap of a device runs in a column of
/// its own, so it can be lengthened up or down to any track.
pub fn layout(plan: &CellPlan) -> Result<Cell, String> {
    let mut cell = Cell::new(&plan.cell);
    let mut straps: Vec<(String, Rect)> = Vec::new();
    let mut wells: Vec<Rect> = Vec::new();
    let tallest = plan.parts.iter().map(|p| mos::min_rows(p.fingers)).max().unwrap_or(1);

    // Devices left to right, leaving room for a track's end before the first strap
    let mut x = nm::M2_5_ENCLOSE_VIA;
    let mut previous_well: Option<Rect> = None;
    for p in &plan.parts {
        let count = tallest.min(p.fingers);
        let device = mos::draw(p.kind, p.fingers, p.width, count, &format!("{}_{}", plan.cell, p.name))?;
        for (layer, r) in &device.cell.shapes {
            cell.add(*layer, r.translate(x, 0));
        }
        for (net, r) in [(&p.source, device.source), (&p.drain, device.drain), (&p.gate, device.gate), (&p.body, device.body)] {
            straps.push((net.clone(), r.translate(x, 0)));
        }

        // Join the wells of neighbouring PMOS devices
        let well = device.nwell.map(|r| r.translate(x, 0));
        if let (Some(a), Some(b)) = (previous_well, well) {
            let mut bridge = Rect::new(a.x1, a.y0.max(b.y0), b.x0, a.y1.min(b.y1));
            if bridge.height() < nm::NWELL_1_WIDTH && bridge.height() > 0 {
                // A short well beside a tall one: the short well grows up until the two
                // overlap by the minimum width, so that no neck forms where they join
                let (short, tall) = if a.height() < b.height() { (a, b) } else { (b, a) };
                let top = a.y0.max(b.y0) + nm::NWELL_1_WIDTH;
                if top <= tall.y1 && top > short.y1 {
                    cell.add(rules::NWELL, Rect::new(short.x0, short.y0, short.x1, top));
                }
                bridge = Rect::new(a.x1, a.y0.max(b.y0), b.x0, top.min(tall.y1));
            }
            if bridge.height() < nm::NWELL_1_WIDTH {
                return Err(format!("{}: the wells of two neighbours overlap too little to join", plan.cell));
            }
            cell.add(rules::NWELL, bridge);
            if let Some(last) = wells.last_mut() {
                *last = last.union(&b);
            }
        } else {
            wells.extend(well);
        }
        previous_well = well;
        x += device.cell.bbox().width() + pitch::DEVICE_GAP;
    }
    let right_edge = x - pitch::DEVICE_GAP;

    // Refuse wells that neither merge nor keep their spacing
    for (i, a) in wells.iter().enumerate() {
        for b in &wells[i + 1..] {
            let gap_x = (b.x0 - a.x1).max(a.x0 - b.x1);
            let gap_y = (b.y0 - a.y1).max(a.y0 - b.y1);
            let gap = gap_x.max(gap_y);
            if gap > 0 && gap < nm::NWELL_2A_SPACE {
                return Err(format!("{}: two wells {gap} nm apart", plan.cell));
            }
        }
    }

    // Nets in port order, then the inner ones
    let mut nets: Vec<String> = plan.ports.clone();
    for (net, _) in &straps {
        if !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    for port in &plan.ports {
        if !straps.iter().any(|(net, _)| net == port) {
            return Err(format!("{}: port {port} reaches no device", plan.cell));
        }
    }

    // Tracks from the bottom of the cell up, each strap lengthened to its own
    let via_half = nm::VIA_1A_SIZE / 2;
    let first = rules::snap_up(via_half + nm::VIA_5A_M1_ENCLOSE);
    let track_y = |j: usize| first + j as i32 * pitch::TRACK_PITCH;

    for (j, net) in nets.iter().enumerate() {
        let y = track_y(j);
        let (mut xa, mut xb) = (i32::MAX, i32::MIN);
        for (_, strap) in straps.iter().filter(|(n, _)| n == net) {
            // Strap over the via, and the via
            let reach = via_half + nm::VIA_5A_M1_ENCLOSE;
            if strap.y0 > y - reach || strap.y1 < y + reach {
                cell.add(rules::MET1, strap.union(&Rect::new(strap.x0, y - reach, strap.x1, y + reach)));
            }
            let vx = strap.x0 + rules::snap_down((strap.width() - nm::VIA_1A_SIZE) / 2);
            cell.add(rules::VIA, Rect::new(vx, y - via_half, vx + nm::VIA_1A_SIZE, y + via_half));
            xa = xa.min(vx);
            xb = xb.max(vx + nm::VIA_1A_SIZE);
        }

        // Track, from the left edge for a port
        let is_port = plan.ports.contains(net);
        // Inputs leave at the right edge, every other port at the left
        let is_input = INPUTS.contains(&net.as_str());
        let x0 = if is_port && !is_input { 0 } else { xa - nm::M2_5_ENCLOSE_VIA };
        let x1 = if is_input { right_edge.max(xb + nm::M2_5_ENCLOSE_VIA) } else { xb + nm::M2_5_ENCLOSE_VIA };
        let half = pitch::TRACK / 2;
        let track = Rect::new(x0, y - half, x1, y + half);
        cell.add(rules::MET2, track);
        if is_port {
            cell.pins.push(Pin {
                name: net.clone(),
                drawing: rules::MET2,
                pin: rules::MET2_PIN,
                label: rules::MET2_LABEL,
                rect: track,
                supply: net == VDD || net == VSS,
            });
        }
    }

    let bbox = cell.bbox();
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("{}: origin is not the lower-left corner", plan.cell));
    }
    cell.check_grid()?;
    Ok(cell)
}
