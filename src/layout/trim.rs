// Trim resistor block: R_C1, R_C2 and the bank strings of every trimmed element

use std::collections::BTreeMap;

use super::array::{draw_ring, draw_strip, pitch};
use super::{Cell, Pin, Rect};
use crate::rules::{self, nm};
use crate::sizer::model::{Network, Strip as SizedStrip};
use crate::spec::XhighWidth;

/// One strip of the block
#[derive(Clone, Debug, PartialEq)]
pub struct TrimStrip {
    /// Instance name, empty for a dummy
    pub name: String,
    pub width: XhighWidth,
    pub length_nm: i32,
    pub top: String,
    pub bottom: String,
}

impl TrimStrip {
    pub fn is_dummy(&self) -> bool {
        self.name.is_empty()
    }
}

/// Strips of the block in rows, lowest row first, and the block's ports
#[derive(Clone, Debug, PartialEq)]
pub struct TrimPlan {
    pub cell: String,
    pub rows: Vec<Vec<TrimStrip>>,
    pub ports: Vec<String>,
}

pub const VG: &str = "VG";
pub const VSS: &str = "VSS";

/// Dummies at each end of each row, at the narrowest width
///
/// The trimmed elements are calibrated, so their strips need less care at the
/// row ends than the array's matched units: one narrow dummy is drawn there.
pub const END_DUMMIES: usize = 1;

/// Port at the switched end of a trimmed element, R_C2 and the bank gates
pub fn switched_port(element: &str) -> String {
    format!("S_{element}")
}

/// Port at the string end of bank branch i, towards its gate
pub fn branch_port(element: &str, i: usize) -> String {
    format!("B_{element}_{i}")
}

/// Junction of R_C2, R_C1 and the far ends of the bank strings
pub fn junction(element: &str) -> String {
    format!("M_{element}")
}

/// One series string of strips between two nets
struct StringPlan {
    strips: Vec<TrimStrip>,
}

fn string(name: &str, strip: &SizedStrip, count: u32, from: &str, to: &str) -> StringPlan {
    let width = strip.width();
    let length_nm = rules::snap_um(strip.length_um);
    let node = |k: u32| -> String {
        if k == 0 {
            from.to_string()
        } else if k == count {
            to.to_string()
        } else {
            format!("{name}_n{k}")
        }
    };

    // Segments alternate their sides, so the string zigzags between the channels
    let strips = (0..count)
        .map(|k| {
            let (a, b) = (node(k), node(k + 1));
            let (bottom, top) = if k % 2 == 0 { (a, b) } else { (b, a) };
            TrimStrip { name: format!("{name}_s{k}"), width, length_nm, top, bottom }
        })
        .collect();
    StringPlan { strips }
}

impl TrimPlan {
    /// Plan the block of a sized network in `row_count` rows, keeping each string in one row
    pub fn new(config: &str, network: &Network, row_count: usize) -> Result<TrimPlan, String> {
        if row_count == 0 {
            return Err(format!("dac_{config}_trim: a block needs at least one row"));
        }
        let cell = format!("dac_{config}_trim");
        let mut strings = Vec::new();
        let mut ports = vec![VG.to_string()];
        for t in &network.trimmed {
            let (s, m) = (switched_port(&t.name), junction(&t.name));
            ports.push(s.clone());
            for g in 0..t.rc2_grid {
                strings.push(string(&format!("{}_rc2_{g}", t.name), &t.rc2, t.rc2_series(), &s, &m));
            }
            for g in 0..t.rc1_grid {
                strings.push(string(&format!("{}_rc1_{g}", t.name), &t.rc1, t.rc1_series(), &m, VG));
            }
            for (i, b) in t.branches.iter().enumerate() {
                let port = branch_port(&t.name, i);
                ports.push(port.clone());
                let segments = b.segments.len() as u32;
                if b.segments.iter().any(|x| x != &b.segments[0]) {
                    return Err(format!("{cell}: branch {i} of {} has unequal segments", t.name));
                }
                for c in 0..b.copies {
                    strings.push(string(&format!("{}_b{i}_{c}", t.name), &b.segments[0], segments, &port, &m));
                }
            }
        }
        ports.push(VSS.to_string());

        // Balance the rows by width, widest strings first
        let pitch_of = |s: &StringPlan| -> i32 {
            s.strips.iter().map(|x| x.width.nanometres() + nm::POLY_9_RES_SPACE).sum()
        };
        let mut order: Vec<usize> = (0..strings.len()).collect();
        order.sort_by_key(|&i| (std::cmp::Reverse(pitch_of(&strings[i])), i));
        let mut rows: Vec<Vec<TrimStrip>> = vec![Vec::new(); row_count];
        let mut widths = vec![0i32; row_count];
        let mut placed: Vec<Vec<usize>> = vec![Vec::new(); row_count];
        for i in order {
            let r = (0..row_count).min_by_key(|&r| (widths[r], r)).expect("a row");
            widths[r] += pitch_of(&strings[i]);
            placed[r].push(i);
        }

        // Keep the strings of a row in their planned order, with dummies at both ends
        let longest = strings.iter().flat_map(|s| s.strips.iter()).map(|x| x.length_nm).max().unwrap_or(0);
        let dummy = || TrimStrip {
            name: String::new(),
            width: XhighWidth::W0p35,
            length_nm: longest,
            top: VSS.into(),
            bottom: VSS.into(),
        };
        for r in 0..row_count {
            placed[r].sort();
            rows[r].extend((0..END_DUMMIES).map(|_| dummy()));
            for &i in &placed[r] {
                rows[r].extend(strings[i].strips.iter().cloned());
            }
            rows[r].extend((0..END_DUMMIES).map(|_| dummy()));
        }
        Ok(TrimPlan { cell, rows, ports })
    }

    /// Every strip that is not a dummy
    pub fn units(&self) -> impl Iterator<Item = &TrimStrip> {
        self.rows.iter().flat_map(|r| r.iter()).filter(|s| !s.is_dummy())
    }
}

/// SPICE netlist of the block, written from the plan
pub fn netlist(plan: &TrimPlan) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} trim resistor block\n", plan.cell));
    out.push_str("* Generated by cumin from the trim plan; do not edit.\n\n");
    out.push_str(&format!(".subckt {} {}\n", plan.cell, plan.ports.join(" ")));
    let mut dummies = 0;
    for row in &plan.rows {
        for s in row {
            let l = format!("{:.3}", f64::from(s.length_nm) / 1000.0);
            let device = s.width.device();
            if s.is_dummy() {
                out.push_str(&format!("Xdummy{dummies} {VSS} {VSS} {VSS} {device} l={l}\n"));
                dummies += 1;
            } else {
                out.push_str(&format!("X{} {} {} {VSS} {device} l={l}\n", s.name, s.top, s.bottom));
            }
        }
    }
    out.push_str(&format!(".ends {}\n", plan.cell));
    out
}

/// A net's run along one channel: x from, x to
type Span = (i32, i32);

/// Pack spans onto as few tracks as possible, leftmost first; returns each net's track
fn pack(spans: &BTreeMap<String, Span>) -> BTreeMap<String, usize> {
    let mut order: Vec<(&String, &Span)> = spans.iter().collect();
    order.sort_by_key(|(name, span)| (span.0, span.1, (*name).clone()));
    let mut ends: Vec<i32> = Vec::new();
    let mut tracks = BTreeMap::new();
    let gap = nm::M2_2_SPACE + pitch::WIRE;
    for (name, span) in order {
        let slot = ends.iter().position(|&end| end + gap <= span.0);
        let t = match slot {
            Some(t) => t,
            None => {
                ends.push(i32::MIN);
                ends.len() - 1
            }
        };
        ends[t] = span.1;
        tracks.insert(name.clone(), t);
    }
    tracks
}

/// Geometry choices of the block beyond the array's, in nm
pub mod lanes {
    /// Met3 lane width and pitch beside the ring, joining a net's tracks
    pub const WIDTH: i32 = 400;
    pub const PITCH: i32 = 900;
    /// Gap from the ring's outer edge to the first lane
    pub const GAP: i32 = 1000;
    /// Gap between the channels of two neighbouring rows
    pub const MIDDLE_GAP: i32 = 600;
}

/// Draw the block
pub fn layout(plan: &TrimPlan) -> Result<Cell, String> {
    let mut cell = Cell::new(&plan.cell);
    let head = nm::POLY_RES_HEAD;
    let half = pitch::WIRE / 2;
    let via_half = nm::VIA_1A_SIZE / 2;

    // Strip x positions of each row
    let xs: Vec<Vec<i32>> = plan
        .rows
        .iter()
        .map(|row| {
            let mut x = 0;
            row.iter()
                .map(|s| {
                    let here = x;
                    x += s.width.nanometres() + nm::POLY_9_RES_SPACE;
                    here
                })
                .collect()
        })
        .collect();
    let row_x1: Vec<i32> = plan
        .rows
        .iter()
        .zip(&xs)
        .map(|(row, x)| x.last().copied().unwrap_or(0) + row.last().map(|s| s.width.nanometres()).unwrap_or(0))
        .collect();
    let longest: Vec<i32> = plan.rows.iter().map(|r| r.iter().map(|s| s.length_nm).max().unwrap_or(0)).collect();

    // Channels: 2r below row r and 2r + 1 above it
    let rows = plan.rows.len();
    let centre = |r: usize, i: usize| xs[r][i] + plan.rows[r][i].width.nanometres() / 2;
    let mut channel_nets: Vec<BTreeMap<String, Span>> = vec![BTreeMap::new(); 2 * rows];
    for (r, row) in plan.rows.iter().enumerate() {
        for (i, s) in row.iter().enumerate() {
            if s.is_dummy() {
                continue;
            }
            for (ch, net) in [(2 * r, &s.bottom), (2 * r + 1, &s.top)] {
                let x = centre(r, i);
                let span = channel_nets[ch].entry(net.clone()).or_insert((x, x));
                span.0 = span.0.min(x);
                span.1 = span.1.max(x);
            }
        }
    }

    // Nets that leave a channel: ports, and nets in more than one channel, which a lane joins
    let mut seen: BTreeMap<String, usize> = BTreeMap::new();
    for ch in &channel_nets {
        for net in ch.keys() {
            *seen.entry(net.clone()).or_default() += 1;
        }
    }
    let joined: Vec<String> = seen.iter().filter(|(_, count)| **count > 1).map(|(net, _)| net.clone()).collect();
    let external: Vec<String> =
        seen.keys().filter(|net| joined.contains(net) || plan.ports.contains(net)).cloned().collect();
    let block_x1 = row_x1.iter().copied().max().unwrap_or(0);
    let reach = via_half + nm::M2_5_ENCLOSE_VIA + 100;
    let edge = block_x1 + nm::RPM_3_ENCLOSE_RES + pitch::RING_CLEARANCE + pitch::RING_TAP + pitch::RING_CLEARANCE;
    for ch in channel_nets.iter_mut() {
        for (net, span) in ch.iter_mut() {
            span.0 -= reach;
            span.1 = if external.contains(net) { edge } else { span.1 + reach };
        }
    }
    let tracks: Vec<BTreeMap<String, usize>> = channel_nets.iter().map(pack).collect();
    let count = |ch: usize| tracks[ch].values().copied().max().map(|t| t + 1).unwrap_or(0) as i32;
    let depth = |ch: usize| pitch::CHANNEL_GAP + count(ch) * pitch::TRACK;

    // Row bases: each row sits above the channels between it and the row below
    let mut base = vec![0; rows];
    for r in 1..rows {
        base[r] = base[r - 1] + longest[r - 1] + head + depth(2 * r - 1) + lanes::MIDDLE_GAP + depth(2 * r) + head;
    }
    let track_y = |ch: usize, t: usize| -> i32 {
        let offset = pitch::CHANNEL_GAP + t as i32 * pitch::TRACK + half;
        let r = ch / 2;
        if ch % 2 == 1 { base[r] + longest[r] + head + offset } else { base[r] - head - offset }
    };

    // Strips and each row's implants
    for (r, row) in plan.rows.iter().enumerate() {
        for (i, s) in row.iter().enumerate() {
            let mut piece = Cell::new("strip");
            draw_strip(&mut piece, xs[r][i], s.width.nanometres(), s.length_nm);
            piece.translate(0, base[r]);
            cell.shapes.extend(piece.shapes);
        }
        let region = Rect::new(0, base[r] - head, row_x1[r], base[r] + longest[r] + head);
        cell.add(rules::PSDM, region.grow(nm::RPM_4_PSDM_ENCLOSE));
        cell.add(rules::URPM, region.grow(nm::RPM_3_ENCLOSE_RES));
    }

    // Ring around every row and channel
    let last = rows - 1;
    let bottom = track_y(0, count(0).max(1) as usize - 1) - half;
    let top = track_y(2 * last + 1, count(2 * last + 1).max(1) as usize - 1) + half;
    let implant_x1 = block_x1 + nm::RPM_3_ENCLOSE_RES;
    let inner = Rect::new(
        -nm::RPM_3_ENCLOSE_RES - pitch::RING_CLEARANCE,
        bottom.min(base[0] - head - nm::RPM_3_ENCLOSE_RES) - pitch::RING_CLEARANCE,
        implant_x1 + pitch::RING_CLEARANCE,
        top.max(base[last] + longest[last] + head + nm::RPM_3_ENCLOSE_RES) + pitch::RING_CLEARANCE,
    );
    let ring = draw_ring(&mut cell, inner);

    // Risers and vias
    let mut track_ends: BTreeMap<String, Vec<i32>> = BTreeMap::new();
    for (r, row) in plan.rows.iter().enumerate() {
        for (i, s) in row.iter().enumerate() {
            if s.is_dummy() {
                continue;
            }
            let xc = centre(r, i);
            for (ch, net) in [(2 * r, &s.bottom), (2 * r + 1, &s.top)] {
                let y = track_y(ch, tracks[ch][net]);
                let up = ch % 2 == 1;
                let pad_inner = if up { base[r] + s.length_nm + head / 2 } else { base[r] - head / 2 };
                let riser_end = if up { y + via_half + nm::VIA_5A_M1_ENCLOSE } else { y - via_half - nm::VIA_5A_M1_ENCLOSE };
                cell.add(rules::MET1, Rect::new(xc - half, pad_inner, xc + half, riser_end));
                cell.add(rules::VIA, Rect::new(xc - via_half, y - via_half, xc + via_half, y + via_half));
            }
        }
    }

    // Tracks, and a met3 lane beside the ring for every net in more than one channel
    let lane_x = |k: usize| ring.outer.x1 + lanes::GAP + k as i32 * lanes::PITCH + lanes::WIDTH / 2;
    let lanes_x1 = if joined.is_empty() { ring.outer.x1 } else { lane_x(joined.len() - 1) + lanes::WIDTH / 2 };
    let pin_x1 = lanes_x1 + lanes::GAP;
    let mut pinned: Vec<String> = Vec::new();
    for (ch, nets) in channel_nets.iter().enumerate() {
        for (net, span) in nets {
            let y = track_y(ch, tracks[ch][net]);
            let lane = joined.iter().position(|n| n == net);
            let x1 = match lane {
                Some(k) => lane_x(k) + nm::VIA2_SIZE / 2 + nm::M2_VIA2_ENCLOSE_END,
                None if plan.ports.contains(net) => pin_x1,
                None => span.1,
            };
            let track = Rect::new(span.0, y - half, x1, y + half);
            cell.add(rules::MET2, track);
            if lane.is_some() {
                track_ends.entry(net.clone()).or_default().push(y);
            } else if plan.ports.contains(net) {
                // Port pin at the block's right edge
                let pin = Rect::new(x1 - 2 * pitch::TRACK, y - half, x1, y + half);
                cell.pins.push(Pin {
                    name: net.clone(),
                    drawing: rules::MET2,
                    pin: rules::MET2_PIN,
                    label: rules::MET2_LABEL,
                    rect: pin,
                    supply: false,
                });
                pinned.push(net.clone());
            }
        }
    }
    for (k, net) in joined.iter().enumerate() {
        let ys = &track_ends[net];
        let (ya, yb) = (*ys.iter().min().expect("track"), *ys.iter().max().expect("track"));
        let x = lane_x(k);
        let v = nm::VIA2_SIZE / 2;
        let lane_half = lanes::WIDTH / 2;
        cell.add(rules::MET3, Rect::new(x - lane_half, ya - v - nm::M3_VIA2_ENCLOSE, x + lane_half, yb + v + nm::M3_VIA2_ENCLOSE));
        for y in ys {
            cell.add(rules::VIA2, Rect::new(x - v, y - v, x + v, y + v));
        }

        // Port pin on met2 from the lane to the block's right edge
        if plan.ports.contains(net) && !pinned.contains(net) {
            let pin = Rect::new(x - v - nm::M2_VIA2_ENCLOSE_END, ya - half, pin_x1, ya + half);
            cell.add(rules::MET2, pin);
            cell.pins.push(Pin {
                name: net.clone(),
                drawing: rules::MET2,
                pin: rules::MET2_PIN,
                label: rules::MET2_LABEL,
                rect: pin,
                supply: false,
            });
        }
    }

    // Dummies tied to the ring at both heads
    for (r, row) in plan.rows.iter().enumerate() {
        let w = row[0].width.nanometres();
        let step = w + nm::POLY_9_RES_SPACE;
        let l = longest[r];
        for side_top in [true, false] {
            let (ya, yb) = if side_top { (l + 300, l + head - 300) } else { (-head + 300, -300) };
            let (ya, yb) = (ya + base[r], yb + base[r]);
            let left_last = (END_DUMMIES as i32 - 1) * step + w - 50;
            cell.add(rules::MET1, Rect::new(ring.inner.x0 - pitch::RING_TAP / 2, ya, left_last, yb));
            let right_first = xs[r][row.len() - END_DUMMIES] + 50;
            cell.add(rules::MET1, Rect::new(right_first, ya, ring.inner.x1 + pitch::RING_TAP / 2, yb));
        }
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
