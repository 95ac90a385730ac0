// Area estimate before layout

use serde::{Deserialize, Serialize};

use super::model::{Fingers, Strip};
use super::Design;
use crate::layout::array::{pitch, ArrayPlan};
use crate::rules::nm;
use crate::spec::DacSpec;

/// Estimated bounding box of the DAC and of its parts, in um and um2
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct AreaEstimate {
    pub array_width_um: f64,
    pub array_height_um: f64,
    pub array_um2: f64,
    /// Strips of the trimmed elements and banks, in columns beside the array
    pub trim_columns: usize,
    pub trim_block_width_um: f64,
    pub trim_um2: f64,
    pub nmos_fingers: u32,
    pub pmos_fingers: u32,
    pub switch_um2: f64,
    pub channel_um2: f64,
    pub total_width_um: f64,
    pub total_height_um: f64,
    pub total_um2: f64,
}

/// Site pitch of one MOS finger along the row: gate, contact and their two spacings, in um
pub const FINGER_PITCH_UM: f64 = 0.15 + 0.17 + 2.0 * 0.055;

/// Height of a 1 um finger with its poly end caps, in um
pub const FINGER_HEIGHT_UM: f64 = 1.0 + 2.0 * 0.13;

/// Wells, taps, drivers and local wiring of the switch row, over the bare finger sites
///
/// This factor is an estimate, to be replaced by the drawn switch cells.
pub const SWITCH_OVERHEAD: f64 = 2.5;

/// Routing channel between the resistor rows and the switch row: one track a switched
/// element, and the four reference and supply lines
pub const CHANNEL_EXTRA_TRACKS: usize = 4;

fn um(value_nm: i32) -> f64 {
    f64::from(value_nm) / 1000.0
}

/// Array bounding box from the drawing's pitches, without drawing it
pub fn array_box(plan: &ArrayPlan) -> (f64, f64) {
    let w = plan.width.microns();
    let step = w + um(nm::POLY_9_RES_SPACE);
    let row_width = (plan.strips.len() as f64 - 1.0) * step + w;
    let ring = um(pitch::RING_CLEARANCE) + um(pitch::RING_TAP) + um(nm::PSD_5B_ENCLOSE_TAP);
    let width = row_width + 2.0 * (um(nm::RPM_3_ENCLOSE_RES) + ring);

    // Tracks above and below the row, one a net
    let mut top = Vec::new();
    let mut bottom = Vec::new();
    for s in plan.units() {
        if !top.contains(&s.top) {
            top.push(s.top.clone());
        }
        if !bottom.contains(&s.bottom) {
            bottom.push(s.bottom.clone());
        }
    }
    let channel = |tracks: usize| um(pitch::CHANNEL_GAP) + (tracks as f64 - 1.0) * um(pitch::TRACK) + um(pitch::WIRE);
    let height = f64::from(plan.length_nm) / 1000.0
        + 2.0 * um(nm::POLY_RES_HEAD)
        + channel(top.len())
        + channel(bottom.len())
        + 2.0 * ring;
    (width, height)
}

/// Pack strips into columns no taller than the unit strip, tallest first
fn columns(strips: &[Strip], height_um: f64) -> Vec<(f64, f64)> {
    let head = 2.0 * um(nm::POLY_RES_HEAD) + um(nm::POLY_9_RES_SPACE);
    let mut sorted: Vec<Strip> = strips.to_vec();
    sorted.sort_by(|a, b| b.length_um.total_cmp(&a.length_um).then(b.width_um.total_cmp(&a.width_um)));
    // Each column: used height and width
    let mut cols: Vec<(f64, f64)> = Vec::new();
    for s in sorted {
        let h = s.length_um + head;
        match cols.iter_mut().find(|(used, _)| used + h <= height_um + 1e-9) {
            Some(col) => {
                col.0 += h;
                col.1 = col.1.max(s.width_um);
            }
            None => cols.push((h, s.width_um)),
        }
    }
    cols
}

fn finger_count(f: &Fingers, nmos: &mut u32, pmos: &mut u32) {
    *nmos += f.nmos;
    *pmos += f.pmos;
}

/// Estimate the DAC's bounding box from the sized design
pub fn estimate(spec: &DacSpec, design: &Design) -> Result<AreaEstimate, String> {
    let length_nm = crate::rules::snap_um(design.unit.length_um);
    let plan = ArrayPlan::new(spec, length_nm)?;
    let (array_width, array_height) = array_box(&plan);

    // Trimmed elements and banks beside the array, inside a ring of their own
    let mut strips = Vec::new();
    for t in &design.network.trimmed {
        strips.extend(std::iter::repeat_n(t.rc1, (t.rc1_grid * t.rc1_grid) as usize));
        strips.extend(std::iter::repeat_n(t.rc2, (t.rc2_grid * t.rc2_grid) as usize));
        for b in &t.branches {
            for _ in 0..b.copies {
                strips.extend(b.segments.iter().copied());
            }
        }
    }
    let column_height = design.unit.length_um + 2.0 * um(nm::POLY_RES_HEAD);
    let cols = columns(&strips, column_height + um(nm::POLY_9_RES_SPACE));
    let ring = um(pitch::RING_CLEARANCE) + um(pitch::RING_TAP) + um(nm::PSD_5B_ENCLOSE_TAP);
    let trim_width: f64 = cols.iter().map(|(_, w)| w + um(nm::POLY_9_RES_SPACE)).sum::<f64>()
        + 2.0 * (um(nm::RPM_3_ENCLOSE_RES) + ring);
    let trim_area = trim_width * array_height;

    // Switches, termination copy, trim gates and one inverter a gate
    let (mut nmos, mut pmos) = (0, 0);
    let net = &design.network;
    for t in &net.trimmed {
        finger_count(&t.switch, &mut nmos, &mut pmos);
        for b in &t.branches {
            finger_count(&b.gate, &mut nmos, &mut pmos);
            nmos += 1;
            pmos += 1;
        }
    }
    for e in net.untrimmed.iter().chain(std::iter::once(&net.redundant)) {
        finger_count(&e.switch, &mut nmos, &mut pmos);
    }
    for _ in 0..=net.ladder.bits {
        finger_count(&net.ladder.switch, &mut nmos, &mut pmos);
    }
    let finger_site = FINGER_PITCH_UM * FINGER_HEIGHT_UM;
    let switch_area = f64::from(nmos + pmos) * finger_site * SWITCH_OVERHEAD;

    // Channel and switch row across the whole width
    let width = array_width + trim_width;
    let switched = net.trimmed.len() + net.untrimmed.len() + 1 + net.ladder.bits as usize + 1;
    let channel_height = um(pitch::CHANNEL_GAP) * 2.0 + (switched + CHANNEL_EXTRA_TRACKS) as f64 * um(pitch::TRACK);
    let channel_area = channel_height * width;
    let height = array_height + channel_height + switch_area / width;
    Ok(AreaEstimate {
        array_width_um: array_width,
        array_height_um: array_height,
        array_um2: array_width * array_height,
        trim_columns: cols.len(),
        trim_block_width_um: trim_width,
        trim_um2: trim_area,
        nmos_fingers: nmos,
        pmos_fingers: pmos,
        switch_um2: switch_area,
        channel_um2: channel_area,
        total_width_um: width,
        total_height_um: height,
        total_um2: width * height,
    })
}
