// Matched resistor array of the untrimmed elements

use std::collections::BTreeMap;

use super::{Cell, Pin, Rect};
use crate::rules::{self, nm};
use crate::spec::{DacSpec, XhighWidth};

/// One resistor strip of the row
#[derive(Clone, Debug, PartialEq)]
pub struct Strip {
    /// Instance name, empty for a dummy
    pub name: String,
    /// Element the strip belongs to, "dummy" for a dummy
    pub element: String,
    pub top: String,
    pub bottom: String,
}

impl Strip {
    pub fn is_dummy(&self) -> bool {
        self.element == "dummy"
    }
}

/// Placement and connection of every strip, the shared source of netlist and layout
#[derive(Clone, Debug, PartialEq)]
pub struct ArrayPlan {
    pub cell: String,
    pub width: XhighWidth,
    pub length_nm: i32,
    /// Strips left to right, dummies included
    pub strips: Vec<Strip>,
    /// Ports in netlist order
    pub ports: Vec<String>,
}

/// Dummy strips at each end of the row
pub const END_DUMMIES: usize = 2;

pub const VSS: &str = "VSS";
pub const VG: &str = "VG";

/// A unit before placement
#[derive(Clone, Debug)]
struct Unit {
    name: String,
    element: String,
    top: String,
    bottom: String,
}

fn unit(name: String, element: &str, top: &str, bottom: &str) -> Unit {
    Unit {
        name,
        element: element.to_string(),
        top: top.to_string(),
        bottom: bottom.to_string(),
    }
}

/// Name of the port at the switched end of ladder leg k
pub fn leg_port(k: usize) -> String {
    format!("LEG{k}")
}

/// Name of the port at the switched end of an untrimmed binary element
pub fn element_port(code_bit: u8) -> String {
    format!("EL{code_bit}")
}

pub const TERM: &str = "TERM";

impl ArrayPlan {
    /// Plan the array of a configuration with units of the given drawn length
    pub fn new(spec: &DacSpec, length_nm: i32) -> Result<ArrayPlan, String> {
        let n = usize::from(spec.ladder_bits);
        let cell = format!("dac_{}_array", spec.name);

        // Ladder nodes alternate sides, with VG at the bottom
        let node = |k: usize| if k + 1 == n { VG.to_string() } else { format!("n{k}") };
        let node_on_top = |k: usize| (n - 1 - k) % 2 == 1;
        let place = |k: usize, here: &str, across: &str| -> (String, String) {
            if node_on_top(k) {
                (here.to_string(), across.to_string())
            } else {
                (across.to_string(), here.to_string())
            }
        };

        // Singles: series units, top first
        let mut singles = Vec::new();
        for k in (0..n.saturating_sub(1)).rev() {
            let (a, b) = (node(k), node(k + 1));
            let (top, bottom) = if node_on_top(k) { (a, b) } else { (b, a) };
            singles.push(unit(format!("series{k}"), &format!("series{k}"), &top, &bottom));
        }

        // Pairs: untrimmed binary elements and the redundant one, interleaved
        let mut pairs: Vec<(Unit, Unit)> = Vec::new();
        let mut binaries: Vec<(String, String, usize)> = Vec::new();
        let untrimmed = spec.binary_bits - spec.trimmed_elements;
        let lowest_bit = spec.ladder_bits + 1;
        for i in 0..untrimmed {
            let bit = lowest_bit + i;
            let ratio = 1usize << i;
            binaries.push((format!("el{bit}"), element_port(bit), 2 * ratio));
        }
        let redundant_bit = spec.ladder_bits;
        binaries.push((format!("el{redundant_bit}"), element_port(redundant_bit), 2));
        binaries.sort_by(|a, b| b.2.cmp(&a.2).then(b.0.cmp(&a.0)));
        let most = binaries.iter().map(|b| b.2).max().unwrap_or(0);
        for p in 0..most {
            for (element, port, parallel) in &binaries {
                if p >= *parallel {
                    continue;
                }
                let mid = format!("{element}_mid");
                let near = unit(format!("{element}_g{p}"), element, &mid, VG);
                let far = unit(format!("{element}_s{p}"), element, &mid, port);
                pairs.push(if p % 2 == 0 { (near, far) } else { (far, near) });
            }
        }

        // Pairs: ladder legs top first, then the termination
        for k in (0..n).rev() {
            let mid = format!("leg{k}_mid");
            let (top, bottom) = place(k, &node(k), &mid);
            let (port_top, port_bottom) = place(k, &leg_port(k), &mid);
            pairs.push((
                unit(format!("leg{k}_a"), &format!("leg{k}"), &top, &bottom),
                unit(format!("leg{k}_b"), &format!("leg{k}"), &port_top, &port_bottom),
            ));
        }
        let (top, bottom) = place(0, &node(0), "term_mid");
        let (port_top, port_bottom) = place(0, TERM, "term_mid");
        pairs.push((
            unit("term_a".into(), "term", &top, &bottom),
            unit("term_b".into(), "term", &port_top, &port_bottom),
        ));

        // Slots from the centre outwards
        let count = singles.len() + 2 * pairs.len();
        if (count - singles.len()) % 2 != 0 {
            return Err(format!("{cell}: {count} units cannot be placed about one centre"));
        }
        let mut order: Vec<usize> = (0..count).collect();
        order.sort_by_key(|&i| ((2 * i as i64 - (count as i64 - 1)).abs(), i));
        let mut slots: Vec<Option<Unit>> = vec![None; count];
        let mut free = order.into_iter();
        for single in singles {
            slots[free.next().expect("slot")] = Some(single);
        }
        let rest: Vec<usize> = free.collect();
        for (pair, ends) in pairs.into_iter().zip(rest.chunks(2)) {
            let (left, right) = (ends[0].min(ends[1]), ends[0].max(ends[1]));
            if left + right + 1 != count {
                return Err(format!("{cell}: slots {left} and {right} are not symmetric"));
            }
            slots[left] = Some(pair.0);
            slots[right] = Some(pair.1);
        }

        // Row with end dummies
        let dummy = || Strip {
            name: String::new(),
            element: "dummy".into(),
            top: VSS.into(),
            bottom: VSS.into(),
        };
        let mut strips: Vec<Strip> = (0..END_DUMMIES).map(|_| dummy()).collect();
        for slot in slots {
            let u = slot.ok_or_else(|| format!("{cell}: an empty slot in the row"))?;
            strips.push(Strip {
                name: u.name,
                element: u.element,
                top: u.top,
                bottom: u.bottom,
            });
        }
        strips.extend((0..END_DUMMIES).map(|_| dummy()));

        // Ports
        let mut ports = vec![VG.to_string()];
        ports.extend((0..n).map(leg_port));
        ports.push(TERM.into());
        ports.extend(binaries.iter().rev().map(|b| b.1.clone()));
        ports.push(VSS.into());

        Ok(ArrayPlan {
            cell,
            width: spec.unit_width,
            length_nm,
            strips,
            ports,
        })
    }

    /// Units that are not dummies
    pub fn units(&self) -> impl Iterator<Item = &Strip> {
        self.strips.iter().filter(|s| !s.is_dummy())
    }

    /// Centroid of an element in strip pitches from the row's centre
    pub fn centroid(&self, element: &str) -> Option<f64> {
        let centre = (self.strips.len() as f64 - 1.0) / 2.0;
        let positions: Vec<f64> = self
            .strips
            .iter()
            .enumerate()
            .filter(|(_, s)| s.element == element)
            .map(|(i, _)| i as f64 - centre)
            .collect();
        if positions.is_empty() {
            None
        } else {
            Some(positions.iter().sum::<f64>() / positions.len() as f64)
        }
    }

    /// Body length in um as the netlist writes it
    pub fn length_um(&self) -> String {
        format!("{:.3}", f64::from(self.length_nm) / 1000.0)
    }
}

/// SPICE netlist of the array, written from the plan
pub fn netlist(plan: &ArrayPlan) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} resistor array\n", plan.cell));
    out.push_str("* Generated by cumin from the array plan; do not edit.\n\n");
    out.push_str(&format!(".subckt {} {}\n", plan.cell, plan.ports.join(" ")));
    let device = plan.width.device();
    let l = plan.length_um();
    let mut dummies = 0;
    for strip in &plan.strips {
        if strip.is_dummy() {
            out.push_str(&format!("Xdummy{dummies} {VSS} {VSS} {VSS} {device} l={l}\n"));
            dummies += 1;
        } else {
            out.push_str(&format!(
                "X{} {} {} {VSS} {device} l={l}\n",
                strip.name, strip.top, strip.bottom
            ));
        }
    }
    out.push_str(&format!(".ends {}\n", plan.cell));
    out
}

/// Geometry choices of the array that no single rule fixes, in nm
pub mod pitch {
    /// Riser and track width, enclosing a via on every side
    pub const WIRE: i32 = 300;
    /// Track pitch in a routing channel
    pub const TRACK: i32 = 600;
    /// Gap between a head's end and the first track
    pub const CHANNEL_GAP: i32 = 500;
    /// Tap ring width
    pub const RING_TAP: i32 = 290;
    /// Clearance from the implant around the row to the ring's tap
    pub const RING_CLEARANCE: i32 = 1000;
}

/// Draw the array
pub fn layout(plan: &ArrayPlan) -> Result<Cell, String> {
    let mut cell = Cell::new(&plan.cell);
    let w = plan.width.nanometres();
    let l = plan.length_nm;
    let head = nm::POLY_RES_HEAD;
    let step = w + nm::POLY_9_RES_SPACE;

    // Strips
    for i in 0..plan.strips.len() {
        draw_strip(&mut cell, i as i32 * step, w, l);
    }
    let row_x1 = (plan.strips.len() as i32 - 1) * step + w;

    // Implants shared by the row
    let row = Rect::new(0, -head, row_x1, l + head);
    cell.add(rules::PSDM, row.grow(nm::RPM_4_PSDM_ENCLOSE));
    cell.add(rules::URPM, row.grow(nm::RPM_3_ENCLOSE_RES));

    // Nets on each side, ports outermost
    let mut top_nets: Vec<String> = Vec::new();
    let mut bottom_nets: Vec<String> = Vec::new();
    for s in plan.units() {
        if !top_nets.contains(&s.top) {
            top_nets.push(s.top.clone());
        }
        if !bottom_nets.contains(&s.bottom) {
            bottom_nets.push(s.bottom.clone());
        }
    }
    for net in &top_nets {
        if bottom_nets.contains(net) {
            return Err(format!("{}: net {net} reaches both ends of the row", plan.cell));
        }
    }
    let is_port = |n: &String| plan.ports.contains(n);
    top_nets.sort_by_key(|n| (is_port(n), n.clone()));
    bottom_nets.sort_by_key(|n| (is_port(n), n.clone()));

    // Track centre lines
    let track_y = |side_top: bool, j: usize| -> i32 {
        let offset = pitch::CHANNEL_GAP + j as i32 * pitch::TRACK + pitch::WIRE / 2;
        if side_top { l + head + offset } else { -head - offset }
    };

    // Ring position
    let implant = row.grow(nm::RPM_3_ENCLOSE_RES);
    let channel_top = track_y(true, top_nets.len().saturating_sub(1)) + pitch::WIRE / 2;
    let channel_bottom = track_y(false, bottom_nets.len().saturating_sub(1)) - pitch::WIRE / 2;
    let inner = Rect::new(
        implant.x0 - pitch::RING_CLEARANCE,
        channel_bottom - pitch::RING_CLEARANCE,
        implant.x1 + pitch::RING_CLEARANCE,
        channel_top + pitch::RING_CLEARANCE,
    );
    let ring = draw_ring(&mut cell, inner);
    let outer_x0 = ring.outer.x0;

    // Risers, vias and tracks
    let mut spans: BTreeMap<String, (i32, i32, i32)> = BTreeMap::new();
    for (i, s) in plan.strips.iter().enumerate() {
        if s.is_dummy() {
            continue;
        }
        let xc = i as i32 * step + w / 2;
        for (side_top, net, nets) in [(true, &s.top, &top_nets), (false, &s.bottom, &bottom_nets)] {
            let j = nets.iter().position(|n| n == net).expect("net listed");
            let y = track_y(side_top, j);
            let half = pitch::WIRE / 2;
            let via_half = nm::VIA_1A_SIZE / 2;
            let pad_inner = if side_top { l + head / 2 } else { -head / 2 };
            let riser_end = if side_top { y + via_half + nm::VIA_5A_M1_ENCLOSE } else { y - via_half - nm::VIA_5A_M1_ENCLOSE };
            cell.add(rules::MET1, Rect::new(xc - half, pad_inner, xc + half, riser_end));
            cell.add(rules::VIA, Rect::new(xc - via_half, y - via_half, xc + via_half, y + via_half));
            let span = spans.entry(net.clone()).or_insert((xc, xc, y));
            span.0 = span.0.min(xc);
            span.1 = span.1.max(xc);
        }
    }
    for (net, (xa, xb, y)) in &spans {
        let half = pitch::WIRE / 2;
        let reach = nm::VIA_1A_SIZE / 2 + nm::M2_5_ENCLOSE_VIA + 100;
        let x0 = if is_port(net) { outer_x0 } else { xa - reach };
        let track = Rect::new(x0, y - half, xb + reach, y + half);
        cell.add(rules::MET2, track);
        if is_port(net) {
            cell.pins.push(Pin {
                name: net.clone(),
                drawing: rules::MET2,
                pin: rules::MET2_PIN,
                label: rules::MET2_LABEL,
                rect: track,
                supply: false,
            });
        }
    }

    // Dummies tied to the ring at both heads
    let pad_band = |side_top: bool| if side_top { (l + 300, l + head - 300) } else { (-head + 300, -300) };
    for side_top in [true, false] {
        let (ya, yb) = pad_band(side_top);
        let left_last = (END_DUMMIES as i32 - 1) * step + w - 50;
        cell.add(rules::MET1, Rect::new(ring.inner.x0 - pitch::RING_TAP / 2, ya, left_last, yb));
        let right_first = (plan.strips.len() - END_DUMMIES) as i32 * step + 50;
        cell.add(rules::MET1, Rect::new(right_first, ya, ring.inner.x1 + pitch::RING_TAP / 2, yb));
    }

    // VSS pin on the ring's bottom side
    cell.pins.push(Pin {
        name: VSS.into(),
        drawing: rules::MET1,
        pin: rules::MET1_PIN,
        label: rules::MET1_LABEL,
        rect: ring.bottom_metal,
        supply: true,
    });

    // Origin at the lower-left corner
    let bbox = cell.bbox();
    cell.translate(-bbox.x0, -bbox.y0);
    cell.check_grid()?;
    Ok(cell)
}

/// One res_xhigh_po strip with its two heads, body from y = 0 to y = l
pub(crate) fn draw_strip(cell: &mut Cell, x0: i32, w: i32, l: i32) {
    let head = nm::POLY_RES_HEAD;
    let x1 = x0 + w;

    // Poly, body marker and nitride cut
    cell.add(rules::POLY, Rect::new(x0, -head, x1, l + head));
    cell.add(rules::POLY_RES, Rect::new(x0, 0, x1, l));
    cell.add(rules::NPC, Rect::new(x0, -head, x1, l + head).grow(nm::RPM_5_NPC_ENCLOSE));

    for side_top in [true, false] {
        // Slot contacts at the body's edge
        let (ya, yb) = if side_top { (l, l + nm::LICON_1C_RES_LENGTH) } else { (-nm::LICON_1C_RES_LENGTH, 0) };
        // Two slots where they fit side by side, else one in the middle
        let inset = (w - 2 * nm::LICON_1B_RES_WIDTH - nm::LICON_2C_SLOT_SPACE) / 2;
        let slots = if inset >= 0 {
            vec![x0 + inset, x1 - inset - nm::LICON_1B_RES_WIDTH]
        } else {
            vec![x0 + rules::snap_down((w - nm::LICON_1B_RES_WIDTH) / 2)]
        };
        for xs in slots {
            cell.add(rules::LICON, Rect::new(xs, ya, xs + nm::LICON_1B_RES_WIDTH, yb));
        }

        // Local interconnect over the head
        let (la, lb) = if side_top {
            (l - nm::LI_5_ENCLOSE_LICON, l + head)
        } else {
            (-head, nm::LI_5_ENCLOSE_LICON)
        };
        cell.add(rules::LI1, Rect::new(x0, la, x1, lb));

        // Metal contacts in a grid
        let ct_pitch = nm::CT_1_SIZE + nm::CT_2_SPACE;
        let columns = (w - 2 * nm::LI_5_ENCLOSE_LICON + nm::CT_2_SPACE) / ct_pitch;
        let rows = (head - 2 * nm::M1_5_ENCLOSE_CT + nm::CT_2_SPACE) / ct_pitch;
        let cx0 = x0 + rules::snap_down((w - (columns * ct_pitch - nm::CT_2_SPACE)) / 2);
        let span_y = rows * ct_pitch - nm::CT_2_SPACE;
        let cy0 = if side_top { l } else { -head } + rules::snap_down((head - span_y) / 2);
        for c in 0..columns {
            for r in 0..rows {
                let x = cx0 + c * ct_pitch;
                let y = cy0 + r * ct_pitch;
                cell.add(rules::MCON, Rect::new(x, y, x + nm::CT_1_SIZE, y + nm::CT_1_SIZE));
            }
        }

        // Metal 1 pad
        let pad = Rect::new(
            cx0 - nm::M1_5_ENCLOSE_CT,
            cy0 - nm::M1_5_ENCLOSE_CT,
            cx0 + columns * ct_pitch - nm::CT_2_SPACE + nm::M1_5_ENCLOSE_CT,
            cy0 + span_y + nm::M1_5_ENCLOSE_CT,
        );
        cell.add(rules::MET1, pad);
    }
}

/// Edges of the drawn ring
pub struct Ring {
    pub inner: Rect,
    pub outer: Rect,
    pub bottom_metal: Rect,
}

/// Closed P+ tap ring on li1 and met1 just outside a rectangle
pub(crate) fn draw_ring(cell: &mut Cell, inner: Rect) -> Ring {
    let t = pitch::RING_TAP;
    let tap_outer = inner.grow(t);
    let sides = [
        Rect::new(tap_outer.x0, tap_outer.y0, tap_outer.x1, inner.y0),
        Rect::new(tap_outer.x0, inner.y1, tap_outer.x1, tap_outer.y1),
        Rect::new(tap_outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, tap_outer.x1, inner.y1),
    ];
    for side in &sides {
        cell.add(rules::TAP, *side);
        cell.add(rules::PSDM, side.grow(nm::PSD_5B_ENCLOSE_TAP));
        cell.add(rules::LI1, *side);
        cell.add(rules::MET1, *side);
    }

    // Contacts along each side, corners to the horizontal sides
    for (i, side) in sides.iter().enumerate() {
        let horizontal = i < 2;
        let length = if horizontal { side.width() } else { side.height() };
        let start = if horizontal { side.x0 } else { side.y0 };
        let across = if horizontal { side.y0 } else { side.x0 };
        let margin = if horizontal { nm::LICON_7_TAP_ENCLOSE } else { nm::LICON_2_SPACE };
        for (layer, size, space) in [
            (rules::LICON, nm::LICON_1_SIZE, nm::LICON_2_SPACE.max(nm::CT_2_SPACE)),
            (rules::MCON, nm::CT_1_SIZE, nm::CT_2_SPACE),
        ] {
            let step = size + space;
            let count = (length - 2 * margin + space) / step;
            let used = count * step - space;
            let first = start + rules::snap_down((length - used) / 2);
            let offset = rules::snap_down((t - size) / 2);
            for k in 0..count {
                let a = first + k * step;
                let r = if horizontal {
                    Rect::new(a, across + offset, a + size, across + offset + size)
                } else {
                    Rect::new(across + offset, a, across + offset + size, a + size)
                };
                cell.add(layer, r);
            }
        }
    }

    Ring {
        inner,
        outer: tap_outer.grow(nm::PSD_5B_ENCLOSE_TAP),
        bottom_metal: sides[0],
    }
}
