// Whole DAC: placement, routing and netlist

use std::collections::BTreeMap;

use super::array::{self, ArrayPlan};
use super::switch::{self, CellPlan};
use super::trim::{self, TrimPlan};
use super::{Cell, Label, Pin, Rect};
use crate::rules::{self, nm, Layer};
use crate::sizer::Design;
use crate::spec::DacSpec;

/// Side of a block that its pins leave from
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// One placed instance of a cell
#[derive(Clone, Debug)]
pub struct Instance {
    pub name: String,
    pub subckt: String,
    /// Ports in the subcircuit's order
    pub ports: Vec<String>,
    /// Top-level net of each port
    pub nets: BTreeMap<String, String>,
    pub cell: Cell,
    pub facing: Side,
    /// Routing channel that the pins enter
    pub channel: usize,
}

/// Placement of the whole DAC
#[derive(Clone, Debug)]
pub struct DacPlan {
    pub cell: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

/// Code input of binary element or ladder bit k
pub fn code_port(k: u8) -> String {
    format!("D{k}")
}

/// Trim input bit i of register word w
pub fn trim_port(word: u8, i: usize) -> String {
    format!("TM{word}_{i}")
}

pub const SUPPLIES: [&str; 4] = ["VREFP", "VREFN", "VDD", "VSS"];

/// Geometry choices of the top level, in nm
pub mod pitch {
    /// Gap between stacked cells, at least the nwell spacing
    pub const STACK_GAP: i32 = 1500;
    /// Met3 lane in a channel
    pub const LANE: i32 = 400;
    pub const LANE_PITCH: i32 = 1000;
    /// Space from a block's edge to the first lane
    pub const CHANNEL_MARGIN: i32 = 1600;
    /// Met4 trunk joining the lanes of one net
    pub const TRUNK: i32 = 600;
    pub const TRUNK_PITCH: i32 = 1300;
    /// Space between the blocks and the first trunk
    pub const BAND_GAP: i32 = 1500;
    /// Gap between the array's ring and the trim block's ring
    pub const RING_GAP: i32 = 1000;
    /// Met3 pad beside a column's pin, where its met2 turns up to met4; long enough for met3's least area
    pub const PAD_OFFSET: i32 = 600;
    pub const PAD_LENGTH: i32 = 800;
    pub const PAD_HEIGHT: i32 = 330;
    /// Met2 wire of a stub, as wide as the array's tracks
    pub const WIRE: i32 = 300;
}

/// Mirror a cell left to right, keeping its origin at the lower-left corner
pub fn mirrored(cell: &Cell) -> Cell {
    let mut out = cell.clone();
    for (_, r) in out.shapes.iter_mut() {
        *r = Rect::new(-r.x1, r.y0, -r.x0, r.y1);
    }
    for p in out.pins.iter_mut() {
        p.rect = Rect::new(-p.rect.x1, p.rect.y0, -p.rect.x0, p.rect.y1);
    }
    let bbox = out.bbox();
    out.translate(-bbox.x0, -bbox.y0);
    out
}

fn plan_for<'a>(plans: &'a [CellPlan], user: &str) -> Result<&'a CellPlan, String> {
    plans
        .iter()
        .find(|p| p.users.iter().any(|u| u == user))
        .ok_or_else(|| format!("no switch or gate cell is planned for {user}"))
}

fn connect(ports: &[String], pairs: &[(&str, String)]) -> Result<BTreeMap<String, String>, String> {
    let mut nets = BTreeMap::new();
    for port in ports {
        let net = pairs
            .iter()
            .find(|(p, _)| p == port)
            .map(|(_, n)| n.clone())
            .ok_or_else(|| format!("port {port} has no net"))?;
        nets.insert(port.clone(), net);
    }
    Ok(nets)
}

impl DacPlan {
    /// Every block of the DAC, each at the origin until the layout places it
    pub fn new(spec: &DacSpec, design: &Design) -> Result<DacPlan, String> {
        let net = &design.network;
        let array_plan = ArrayPlan::new(spec, rules::snap_um(design.unit.length_um))?;
        let trim_plan = TrimPlan::new(spec.name, net, design.trim_rows)?;
        let plans = switch::plans(spec.name, net)?;
        let mut instances = Vec::new();

        // Channel 1 lies between the left column and the array, channel 2 between the trim block and the right column
        let switch_instance = |user: &str, d: String, out: String, channel: usize, facing: Side| -> Result<Instance, String> {
            let plan = plan_for(&plans, user)?;
            let cell = switch::layout(plan)?;
            let cell = if facing == Side::Right { mirrored(&cell) } else { cell };
            let pairs = [
                ("D", d),
                ("OUT", out),
                ("VREFP", "VREFP".to_string()),
                ("VREFN", "VREFN".to_string()),
                ("VDD", "VDD".to_string()),
                ("VSS", "VSS".to_string()),
            ];
            Ok(Instance {
                name: format!("Xsw_{user}"),
                subckt: plan.cell.clone(),
                ports: plan.ports.clone(),
                nets: connect(&plan.ports, &pairs)?,
                cell,
                facing,
                channel,
            })
        };

        // Left column: ladder legs, termination, redundant and untrimmed binary elements
        let ladder_bits = spec.ladder_bits;
        for k in 0..ladder_bits {
            instances.push(switch_instance(&format!("leg{k}"), code_port(k), array::leg_port(k.into()), 1, Side::Right)?);
        }
        instances.push(switch_instance("term", "VSS".into(), array::TERM.into(), 1, Side::Right)?);
        instances.push(switch_instance("redundant", code_port(spec.ladder_bits), array::element_port(spec.ladder_bits), 1, Side::Right)?);
        for (i, e) in net.untrimmed.iter().enumerate() {
            let bit = spec.ladder_bits + 1 + i as u8;
            instances.push(switch_instance(&e.name, code_port(bit), array::element_port(bit), 1, Side::Right)?);
        }

        // Array and trim block
        let array_pairs: Vec<(&str, String)> = array_plan.ports.iter().map(|p| (p.as_str(), p.clone())).collect();
        instances.push(Instance {
            name: "Xarray".into(),
            subckt: array_plan.cell.clone(),
            ports: array_plan.ports.clone(),
            nets: connect(&array_plan.ports, &array_pairs)?,
            cell: array::layout(&array_plan)?,
            facing: Side::Left,
            channel: 1,
        });
        let trim_pairs: Vec<(&str, String)> = trim_plan.ports.iter().map(|p| (p.as_str(), p.clone())).collect();
        instances.push(Instance {
            name: "Xtrim".into(),
            subckt: trim_plan.cell.clone(),
            ports: trim_plan.ports.clone(),
            nets: connect(&trim_plan.ports, &trim_pairs)?,
            cell: trim::layout(&trim_plan)?,
            facing: Side::Right,
            channel: 2,
        });

        // Right column: trimmed switches, lowest first, then their banks' gates
        let top_bit = spec.resolution_bits;
        let nt = net.trimmed.len();
        for (i, t) in net.trimmed.iter().enumerate().rev() {
            let bit = top_bit - i as u8;
            instances.push(switch_instance(&t.name, code_port(bit), trim::switched_port(&t.name), 2, Side::Left)?);
        }
        for (i, t) in net.trimmed.iter().enumerate().rev() {
            // TM0 trims the lowest trimmed element
            let word = (nt - 1 - i) as u8;
            for b in 0..t.branches.len() {
                let user = format!("{}.b{b}", t.name);
                let plan = plan_for(&plans, &user)?;
                let pairs = [
                    ("T", trim_port(word, b)),
                    ("A", trim::switched_port(&t.name)),
                    ("B", trim::branch_port(&t.name, b)),
                    ("VDD", "VDD".to_string()),
                    ("VSS", "VSS".to_string()),
                ];
                instances.push(Instance {
                    name: format!("Xtg_{}_{b}", t.name),
                    subckt: plan.cell.clone(),
                    ports: plan.ports.clone(),
                    nets: connect(&plan.ports, &pairs)?,
                    cell: switch::layout(plan)?,
                    facing: Side::Left,
                    channel: 2,
                });
            }
        }

        // Top-level ports
        let mut ports: Vec<String> = (0..=spec.resolution_bits).map(code_port).collect();
        for word in 0..nt as u8 {
            for i in 0..usize::from(spec.trim_bits) {
                ports.push(trim_port(word, i));
            }
        }
        ports.extend(["VREFP", "VREFN", "VG", "VDD", "VSS"].map(String::from));
        Ok(DacPlan { cell: format!("dac_{}", spec.name), ports, instances })
    }
}

/// SPICE netlist of the DAC, one instance a block
pub fn netlist(plan: &DacPlan) -> String {
    let mut out = format!("* {} converter DAC\n", plan.cell);
    out.push_str("* Generated by cumin from the sizing; do not edit.\n\n");
    out.push_str(&format!(".subckt {} {}\n", plan.cell, plan.ports.join(" ")));
    for inst in &plan.instances {
        let nets: Vec<&str> = inst.ports.iter().map(|p| inst.nets[p].as_str()).collect();
        out.push_str(&format!("{} {} {}\n", inst.name, nets.join(" "), inst.subckt));
    }
    out.push_str(&format!(".ends {}\n", plan.cell));
    out
}

/// A pin of a placed instance, on the net it joins
struct PlacedPin {
    net: String,
    layer: Layer,
    rect: Rect,
    facing: Side,
    channel: usize,
    /// Stub on met4 rather than on the pin's own layer
    high: bool,
}

/// Pad width around a lane's via, which sets the gap between two nets sharing a lane
const PAD: i32 = 400;

/// Pack y spans onto as few lanes as possible, lowest first; returns each net's lane
fn pack_lanes(spans: &BTreeMap<String, (i32, i32)>) -> BTreeMap<String, usize> {
    let mut order: Vec<(&String, &(i32, i32))> = spans.iter().collect();
    order.sort_by_key(|(name, span)| (span.0, span.1, (*name).clone()));
    let mut tops: Vec<i32> = Vec::new();
    let mut lanes = BTreeMap::new();
    let gap = PAD + nm::M3_2_SPACE;
    for (name, span) in order {
        let slot = tops.iter().position(|&top| top + gap <= span.0);
        let k = match slot {
            Some(k) => k,
            None => {
                tops.push(i32::MIN);
                tops.len() - 1
            }
        };
        tops[k] = span.1;
        lanes.insert(name.clone(), k);
    }
    lanes
}

/// Draw the whole DAC from its plan
pub fn layout(plan: &DacPlan) -> Result<Cell, String> {
    Ok(draw(plan)?.cell)
}

/// The drawn DAC and the net of every placed instance's pin
#[derive(Clone, Debug)]
pub struct Drawn {
    pub cell: Cell,
    /// One label for each pin of each instance, at the pin's centre on its drawing layer
    pub labels: Vec<Label>,
}

/// Draw the whole DAC from its plan, keeping the instances' pins as net labels
///
/// Blocks stand left to right: the left column of switches (mirrored, pins to
/// the right), channel 1, the array, the trim block, channel 2, and the right
/// column of switches and gates. In each channel the blocks on one side reach
/// their lanes on met2 and those on the other side on met4, so that stubs of
/// both sides never meet. Lanes are met3, and met4 trunks below the blocks join
/// the supplies and VG across the channels.
pub fn draw(plan: &DacPlan) -> Result<Drawn, String> {
    let mut cell = Cell::new(&plan.cell);
    let inputs: Vec<String> =
        plan.ports.iter().filter(|p| !SUPPLIES.contains(&p.as_str()) && p.as_str() != "VG").cloned().collect();

    // Columns stacked upwards, each cell as near as it can get to the block pins it joins
    // Columns stacked upwards from y = 0, aligned on the side that faces their channel
    let stack_column = |insts: &mut Vec<&mut Instance>, x: i32, align_right: bool| -> i32 {
        let width = insts.iter().map(|i| i.cell.bbox().width()).max().unwrap_or(0);
        let mut y = 0;
        for inst in insts.iter_mut() {
            let b = inst.cell.bbox();
            let dx = if align_right { x + width - b.width() } else { x };
            inst.cell.translate(dx - b.x0, y - b.y0);
            y += b.height() + pitch::STACK_GAP;
        }
        width
    };
    let is_block = |i: &Instance| i.subckt.ends_with("_array") || i.subckt.ends_with("_trim");

    // Pins of each instance, with the side of the cell they touch
    let pins_of = |inst: &Instance| -> Result<Vec<PlacedPin>, String> {
        let b = inst.cell.bbox();
        let mut out = Vec::new();
        for p in &inst.cell.pins {
            let net = inst.nets.get(&p.name).ok_or_else(|| format!("pin {} is not a port of {}", p.name, inst.subckt))?;
            let facing = if p.rect.x0 <= b.x0 { Side::Left } else if p.rect.x1 >= b.x1 { Side::Right } else { inst.facing };
            out.push(PlacedPin {
                net: net.clone(),
                layer: p.drawing,
                rect: p.rect,
                facing,
                channel: inst.channel,
                high: !is_block(inst),
            });
        }
        Ok(out)
    };

    // First pass places the columns and blocks with room for lanes, found from the spans
    let lane_room = |count: usize| 2 * pitch::CHANNEL_MARGIN + count as i32 * pitch::LANE_PITCH;
    let mut room = [0i32; 3];
    let mut placed;
    let mut lane_of: Vec<BTreeMap<String, usize>>;
    loop {
        let mut work = plan.instances.clone();
        let left_width = work.iter().filter(|i| i.channel == 1 && !is_block(i)).map(|i| i.cell.bbox().width()).max().unwrap_or(0);
        let mut x = left_width + room[1];
        for inst in work.iter_mut().filter(|i| is_block(i)) {
            inst.cell.translate(x, 0);
            x += inst.cell.bbox().width() + pitch::RING_GAP;
        }
        let x_right = x - pitch::RING_GAP + room[2];

        let mut left: Vec<&mut Instance> = work.iter_mut().filter(|i| i.channel == 1 && !is_block(i)).collect();
        stack_column(&mut left, 0, true);
        let mut right: Vec<&mut Instance> = work.iter_mut().filter(|i| i.channel == 2 && !is_block(i)).collect();
        stack_column(&mut right, x_right, false);

        // Spans of every routed net in its channel
        let mut spans: Vec<BTreeMap<String, (i32, i32)>> = vec![BTreeMap::new(); 3];
        for inst in &work {
            for p in pins_of(inst)? {
                if inputs.contains(&p.net) {
                    continue;
                }
                let y = (p.rect.y0 + p.rect.y1) / 2;
                let span = spans[p.channel].entry(p.net.clone()).or_insert((y, y));
                span.0 = span.0.min(y);
                span.1 = span.1.max(y);
            }
        }
        let floor = work.iter().map(|i| i.cell.bbox().y0).min().unwrap_or(0);
        for ch in spans.iter_mut() {
            for (net, span) in ch.iter_mut() {
                if SUPPLIES.contains(&net.as_str()) || net == "VG" {
                    span.0 = floor - pitch::BAND_GAP;
                }
            }
        }
        lane_of = spans.iter().map(pack_lanes).collect();
        let need = [0, lane_room(lane_of[1].values().max().map_or(0, |k| k + 1)), lane_room(lane_of[2].values().max().map_or(0, |k| k + 1))];
        placed = work;
        if need == room {
            break;
        }
        room = need;
    }
    let instances = placed;

    // Channel extents
    let left_x1 = instances.iter().filter(|i| i.channel == 1 && !is_block(i)).map(|i| i.cell.bbox().x1).max().unwrap_or(0);
    let blocks_x1 = instances.iter().filter(|i| is_block(i)).map(|i| i.cell.bbox().x1).max().unwrap_or(0);
    let channel_x0 = [0, left_x1, blocks_x1];
    let lane_x = |c: usize, net: &str| -> Option<i32> {
        lane_of[c].get(net).map(|k| channel_x0[c] + pitch::CHANNEL_MARGIN + *k as i32 * pitch::LANE_PITCH + pitch::LANE / 2)
    };
    let x_end = instances.iter().map(|i| i.cell.bbox().x1).max().unwrap_or(0) + pitch::CHANNEL_MARGIN;
    let x_start = instances.iter().map(|i| i.cell.bbox().x0).min().unwrap_or(0) - pitch::CHANNEL_MARGIN;

    // Shapes of every instance, and their pins
    let mut pins = Vec::new();
    for inst in &instances {
        cell.shapes.extend(inst.cell.shapes.iter().cloned());
        pins.extend(pins_of(inst)?);
    }

    // Rings carry VSS on met1: take it from the middle of the side that faces the channel
    for inst in instances.iter().filter(|i| is_block(i)) {
        let b = inst.cell.bbox();
        let ring_x = nm::PSD_5B_ENCLOSE_TAP;
        let y = rules::snap_down((b.y0 + b.y1) / 2);
        let half = super::array::pitch::WIRE / 2;
        let tap = super::array::pitch::RING_TAP;
        let rect = match inst.facing {
            Side::Left => Rect::new(b.x0 + ring_x, y - half, b.x0 + ring_x + tap, y + half),
            Side::Right => Rect::new(b.x1 - ring_x - tap, y - half, b.x1 - ring_x, y + half),
        };
        pins.retain(|p| !(p.net == "VSS" && p.layer == rules::MET1 && b.x0 <= p.rect.x0 && p.rect.x1 <= b.x1));
        pins.push(PlacedPin { net: "VSS".into(), layer: rules::MET1, rect, facing: inst.facing, channel: inst.channel, high: false });
    }

    // Stubs: inputs straight to the DAC's edge, every other pin to its lane
    let v1 = nm::VIA_1A_SIZE / 2;
    let v2 = nm::VIA2_SIZE / 2;
    let v3 = nm::VIA3_SIZE / 2;
    let square = |c: &mut Cell, layer: Layer, x: i32, y: i32, h: i32| c.add(layer, Rect::new(x - h, y - h, x + h, y + h));
    let mut lane_ends: BTreeMap<(usize, String), (i32, i32)> = BTreeMap::new();
    for p in &pins {
        let y = rules::snap_down((p.rect.y0 + p.rect.y1) / 2);
        if inputs.contains(&p.net) {
            let (xa, xb) = match p.facing {
                Side::Left => (x_start, p.rect.x0 + 5),
                Side::Right => (p.rect.x1 - 5, x_end),
            };
            cell.add(p.layer, Rect::new(xa, p.rect.y0, xb, p.rect.y1));
            let edge = match p.facing {
                Side::Left => Rect::new(x_start, p.rect.y0, x_start + 2 * pitch::LANE, p.rect.y1),
                Side::Right => Rect::new(x_end - 2 * pitch::LANE, p.rect.y0, x_end, p.rect.y1),
            };
            let pin_layer = if p.layer == rules::MET1 { rules::MET1_PIN } else { rules::MET2_PIN };
            let label = if p.layer == rules::MET1 { rules::MET1_LABEL } else { rules::MET2_LABEL };
            cell.pins.push(Pin { name: p.net.clone(), drawing: p.layer, pin: pin_layer, label, rect: edge, supply: false });
            continue;
        }
        let x = lane_x(p.channel, &p.net).ok_or_else(|| format!("{} has no lane in channel {}", p.net, p.channel))?;
        let (end, toward) = match p.facing {
            Side::Left => (p.rect.x0, -1),
            Side::Right => (p.rect.x1, 1),
        };
        let span = |a: i32, b: i32| (a.min(b), a.max(b));
        let wire = pitch::WIRE / 2;
        if p.high {
            // Up from the pin's met2 beside the cell, then across on met4
            let px = end + toward * pitch::PAD_OFFSET;
            let (xa, xb) = span(end, px + toward * (v2 + nm::M2_VIA2_ENCLOSE_END));
            cell.add(rules::MET2, Rect::new(xa, y - wire, xb, y + wire));
            square(&mut cell, rules::VIA2, px, y, v2);
            cell.add(rules::MET3, Rect::new(px - pitch::PAD_LENGTH / 2, y - pitch::PAD_HEIGHT / 2, px + pitch::PAD_LENGTH / 2, y + pitch::PAD_HEIGHT / 2));
            square(&mut cell, rules::VIA3, px, y, v3);
            let m4 = v3 + nm::M4_VIA3_ENCLOSE;
            let (xa, xb) = span(px, x);
            cell.add(rules::MET4, Rect::new(xa - m4, y - m4, xb + m4, y + m4));
            square(&mut cell, rules::VIA3, x, y, v3);
        } else if p.layer == rules::MET1 {
            // A ring's met1, up through met2 onto the lane
            let (xa, xb) = span(end, x);
            cell.add(rules::MET1, Rect::new(xa - v1 - nm::VIA_5A_M1_ENCLOSE, y - wire, xb + v1 + nm::VIA_5A_M1_ENCLOSE, y + wire));
            square(&mut cell, rules::VIA, x, y, v1);
            let m2 = v2 + nm::M2_VIA2_ENCLOSE_END;
            cell.add(rules::MET2, Rect::new(x - m2, y - wire, x + m2, y + wire));
            square(&mut cell, rules::VIA2, x, y, v2);
        } else {
            let (xa, xb) = span(end, x);
            let m2 = v2 + nm::M2_VIA2_ENCLOSE_END;
            cell.add(rules::MET2, Rect::new(xa - m2, y - wire, xb + m2, y + wire));
            square(&mut cell, rules::VIA2, x, y, v2);
        }
        let span = lane_ends.entry((p.channel, p.net.clone())).or_insert((y, y));
        span.0 = span.0.min(y);
        span.1 = span.1.max(y);
    }

    // Trunks below the blocks join the supplies and VG across the channels
    let trunk_nets: Vec<String> = SUPPLIES.iter().map(|s| s.to_string()).chain(std::iter::once("VG".to_string())).collect();
    let floor = instances.iter().map(|i| i.cell.bbox().y0).min().unwrap_or(0);
    let trunk_y = |k: usize| floor - pitch::BAND_GAP - k as i32 * pitch::TRUNK_PITCH - pitch::TRUNK / 2;
    for ((c, net), (ya, yb)) in &lane_ends {
        let x = lane_x(*c, net).expect("lane");
        let (mut lo, hi) = (*ya, *yb);
        if let Some(k) = trunk_nets.iter().position(|n| n == net) {
            lo = trunk_y(k);
            square(&mut cell, rules::VIA3, x, lo, v3);
        }
        let ext = v2 + nm::M3_VIA2_ENCLOSE + 100;
        cell.add(rules::MET3, Rect::new(x - pitch::LANE / 2, lo - ext, x + pitch::LANE / 2, hi + ext));
    }
    for (k, net) in trunk_nets.iter().enumerate() {
        let y = trunk_y(k);
        let half = pitch::TRUNK / 2;
        let trunk = Rect::new(x_start, y - half, x_end, y + half);
        cell.add(rules::MET4, trunk);
        cell.pins.push(Pin {
            name: net.clone(),
            drawing: rules::MET4,
            pin: rules::MET4_PIN,
            label: rules::MET4_LABEL,
            rect: trunk,
            supply: SUPPLIES.contains(&net.as_str()),
        });
    }

    // Every top-level port must have its pin
    for port in &plan.ports {
        if !cell.pins.iter().any(|p| &p.name == port) {
            return Err(format!("{}: port {port} has no pin", plan.cell));
        }
    }
    let bbox = cell.bbox();
    cell.translate(-bbox.x0, -bbox.y0);
    cell.check_grid()?;

    // Label each instance pin with its top-level net
    let mut labels = Vec::new();
    for inst in &instances {
        for pin in &inst.cell.pins {
            let net = inst.nets.get(&pin.name).ok_or_else(|| format!("pin {} is not a port of {}", pin.name, inst.subckt))?;
            let (x, y) = pin.rect.translate(-bbox.x0, -bbox.y0).centre();
            labels.push(Label { text: net.clone(), layer: pin.drawing, x, y });
        }
    }
    Ok(Drawn { cell, labels })
}
