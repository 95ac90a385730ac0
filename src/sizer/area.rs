// Area estimate before layout

use serde::{Deserialize, Serialize};

use super::model::Fingers;
use super::Design;
use crate::layout::array::{pitch, ArrayPlan};
use crate::layout::dac::{self, DacPlan};
use crate::layout::trim::TrimPlan;
use crate::layout::Rect;
use crate::rules::nm;
use crate::spec::DacSpec;

/// Estimated bounding box of the DAC and of its parts, in um and um2
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct AreaEstimate {
    pub array_width_um: f64,
    pub array_height_um: f64,
    pub array_um2: f64,
    /// Strips of the trimmed elements and banks, in the trim block beside the array
    pub trim_strips: usize,
    pub trim_block_width_um: f64,
    pub trim_block_height_um: f64,
    pub trim_um2: f64,
    pub nmos_fingers: u32,
    pub pmos_fingers: u32,
    pub switch_um2: f64,
    pub channel_um2: f64,
    pub total_width_um: f64,
    pub total_height_um: f64,
    pub total_um2: f64,
}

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

fn finger_count(f: &Fingers, nmos: &mut u32, pmos: &mut u32) {
    *nmos += f.nmos;
    *pmos += f.pmos;
}

/// Bounding box of the DAC and its parts, as the generator draws them from the sized design
pub fn estimate(spec: &DacSpec, design: &Design) -> Result<AreaEstimate, String> {
    let plan = DacPlan::new(spec, design)?;
    let top = dac::layout(&plan)?.bbox();
    let um2 = |r: &Rect| f64::from(r.width()) * f64::from(r.height()) / 1e6;
    let size = |r: &Rect| (f64::from(r.width()) / 1000.0, f64::from(r.height()) / 1000.0);

    // Blocks, and every switch and gate cell
    let find = |name: &str| plan.instances.iter().find(|i| i.name == name).map(|i| i.cell.bbox());
    let array = find("Xarray").ok_or("no array in the DAC plan")?;
    let trim_box = find("Xtrim").ok_or("no trim block in the DAC plan")?;
    let trim_plan = TrimPlan::new(spec.name, &design.network, design.trim_rows)?;
    let (mut nmos, mut pmos) = (0, 0);
    let mut switch_area = 0.0;
    for inst in plan.instances.iter().filter(|i| i.name != "Xarray" && i.name != "Xtrim") {
        switch_area += um2(&inst.cell.bbox());
    }
    let net = &design.network;
    for t in &net.trimmed {
        finger_count(&t.switch, &mut nmos, &mut pmos);
        for b in &t.branches {
            finger_count(&b.gate, &mut nmos, &mut pmos);
        }
    }
    for e in net.untrimmed.iter().chain(std::iter::once(&net.redundant)) {
        finger_count(&e.switch, &mut nmos, &mut pmos);
    }
    for _ in 0..=net.ladder.bits {
        finger_count(&net.ladder.switch, &mut nmos, &mut pmos);
    }

    let (array_width, array_height) = size(&array);
    let (trim_width, trim_height) = size(&trim_box);
    let (width, height) = size(&top);
    let rest = um2(&array) + um2(&trim_box) + switch_area;
    Ok(AreaEstimate {
        array_width_um: array_width,
        array_height_um: array_height,
        array_um2: um2(&array),
        trim_strips: trim_plan.units().count(),
        trim_block_width_um: trim_width,
        trim_block_height_um: trim_height,
        trim_um2: um2(&trim_box),
        nmos_fingers: nmos,
        pmos_fingers: pmos,
        switch_um2: switch_area,
        channel_um2: um2(&top) - rest,
        total_width_um: width,
        total_height_um: height,
        total_um2: um2(&top),
    })
}
