// Multi-finger MOS devices

use super::{Cell, Rect};
use crate::rules::{self, nm};

/// The kit's 1.8 V transistors
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Kind {
    Nmos,
    Pmos,
}

impl Kind {
    /// Subcircuit name in the kit's library
    pub fn model(self) -> &'static str {
        match self {
            Kind::Nmos => "sky130_fd_pr__nfet_01v8",
            Kind::Pmos => "sky130_fd_pr__pfet_01v8",
        }
    }
}

/// Finger width of the register-file bit cells in nm, as devices::FINGER_W_UM
pub const FINGER_W: i32 = 1000;
/// Finger width of the DAC's switches and trim gates in nm, as devices::SWITCH_FINGER_W_UM
pub const SWITCH_FINGER_W: i32 = 2000;
/// Unit finger length in nm, as devices::FINGER_L_UM
pub const FINGER_L: i32 = 150;

/// Longest row of fingers; longer devices are folded into several rows
pub const MAX_ROW_FINGERS: u32 = 24;

/// Wiring widths that no single rule fixes, in nm
pub mod wire {
    /// Source and drain buses and the straps that join the rows
    pub const BUS: i32 = 300;
    /// Body tap column, as the array's ring
    pub const TAP: i32 = 290;
}

/// A drawn device and the met1 straps of its terminals
#[derive(Clone, Debug)]
pub struct Device {
    pub cell: Cell,
    pub kind: Kind,
    /// Fingers in each row, bottom first
    pub rows: Vec<u32>,
    pub source: Rect,
    pub drain: Rect,
    pub gate: Rect,
    pub body: Rect,
    /// Well of a PMOS, None for an NMOS
    pub nwell: Option<Rect>,
}

/// Fewest rows that keep every row within the maximum
pub fn min_rows(fingers: u32) -> u32 {
    fingers.div_ceil(MAX_ROW_FINGERS)
}

/// Fingers of each row for a number of rows, as equal as possible, longest first
pub fn rows(fingers: u32, count: u32) -> Result<Vec<u32>, String> {
    if fingers == 0 {
        return Err("a device needs at least one finger".into());
    }
    if count < min_rows(fingers) || count > fingers {
        return Err(format!("{fingers} fingers cannot be drawn in {count} rows of at most {MAX_ROW_FINGERS}"));
    }
    let base = fingers / count;
    let extra = fingers % count;
    Ok((0..count).map(|r| base + u32::from(r < extra)).collect())
}

/// Span of equal cuts centred in a length: first offset and count
fn fit(length: i32, size: i32, space: i32, margin: i32) -> Result<(i32, i32), String> {
    let count = (length - 2 * margin + space) / (size + space);
    if count < 1 {
        return Err(format!("no {size} nm cut fits in {length} nm with {margin} nm margins"));
    }
    let used = count * (size + space) - space;
    Ok((rules::snap_down((length - used) / 2), count))
}

/// Row geometry derived from the rules, in nm from the lower-left corner of the row's diffusion
#[derive(Clone, Debug)]
struct Geometry {
    /// Gate pitch along the row
    pitch: i32,
    /// Diffusion beyond the outer gates
    end: i32,
    /// Left edge of the first contact column
    contact_x: i32,
    /// Bottoms of the diffusion contacts and of the metal contacts in a column
    licon_y: Vec<i32>,
    mcon_y: Vec<i32>,
    /// Local interconnect and met1 of a column
    li_y: (i32, i32),
    m1_y: (i32, i32),
    drain_bus: (i32, i32),
    source_bus: (i32, i32),
    /// Bottom of the poly contacts, and the poly bar that joins the gates
    poly_contact_y: i32,
    bar_y: (i32, i32),
    npc_y: (i32, i32),
    row_pitch: i32,
}

impl Geometry {
    fn new(w: i32) -> Result<Geometry, String> {
        if FINGER_L < nm::POLY_1A_WIDTH || w < nm::DIFFTAP_2_GATE_WIDTH {
            return Err(format!("a {w} x {FINGER_L} nm finger is below the minimum device"));
        }
        let column = nm::LICON_1_SIZE + 2 * nm::LICON_11_GATE_SPACE;
        let pitch = FINGER_L + column;
        let end = nm::POLY_7_DIFF_EXTENSION
            .max(nm::LICON_5A_DIFF_ENCLOSE + nm::LICON_1_SIZE + nm::LICON_11_GATE_SPACE);
        let contact_x = end - nm::LICON_11_GATE_SPACE - nm::LICON_1_SIZE;

        // Contacts down each column
        let (first, count) = fit(w, nm::LICON_1_SIZE, nm::LICON_2_SPACE, nm::LICON_5C_DIFF_ENCLOSE)?;
        let licon_y: Vec<i32> = (0..count).map(|i| first + i * (nm::LICON_1_SIZE + nm::LICON_2_SPACE)).collect();
        let li_y = (
            licon_y[0] - nm::LI_5_ENCLOSE_LICON,
            licon_y[licon_y.len() - 1] + nm::LICON_1_SIZE + nm::LI_5_ENCLOSE_LICON,
        );
        let (first, count) = fit(li_y.1 - li_y.0, nm::CT_1_SIZE, nm::CT_2_SPACE, 0)?;
        let mcon_y: Vec<i32> = (0..count).map(|i| li_y.0 + first + i * (nm::CT_1_SIZE + nm::CT_2_SPACE)).collect();
        let m1_y = (
            mcon_y[0] - nm::M1_5_ENCLOSE_CT,
            mcon_y[mcon_y.len() - 1] + nm::CT_1_SIZE + nm::M1_5_ENCLOSE_CT,
        );

        // Buses below and above the row
        let drain_bus = (m1_y.0 - nm::M1_2_SPACE - wire::BUS, m1_y.0 - nm::M1_2_SPACE);
        let source_bus = (m1_y.1 + nm::M1_2_SPACE, m1_y.1 + nm::M1_2_SPACE + wire::BUS);

        // Poly bar above the row, clear of the diffusion and of a PMOS's implant
        let poly_contact_y = w + nm::LICON_14_DIFF_SPACE.max(nm::NSD_5A_ENCLOSE_DIFF + nm::LICON_9_PSDM_SPACE);
        let bar_y = (
            poly_contact_y - nm::LICON_8_POLY_ENCLOSE,
            poly_contact_y + nm::LICON_1_SIZE + nm::LICON_8_POLY_ENCLOSE,
        );
        let npc_y = (
            poly_contact_y - nm::LICON_15_NPC_ENCLOSE,
            poly_contact_y + nm::LICON_1_SIZE + nm::LICON_15_NPC_ENCLOSE,
        );
        if bar_y.0 - w < nm::POLY_4_DIFF_SPACE {
            return Err("the poly bar is too close to the diffusion".into());
        }
        if npc_y.0 - (licon_y[licon_y.len() - 1] + nm::LICON_1_SIZE) < nm::LICON_13_NPC_SPACE {
            return Err("the nitride cut is too close to the diffusion contacts".into());
        }
        if poly_contact_y - li_y.1 < nm::LI_3_SPACE {
            return Err("the gate strip is too close to the column strips".into());
        }

        // Row pitch: buses, poly and contacts clear of the next row
        let row_pitch = rules::snap_up(
            [
                source_bus.1 + nm::M1_2_SPACE - drain_bus.0,
                bar_y.1 + nm::POLY_2_SPACE + nm::POLY_8_EXTENSION,
                npc_y.1 + nm::LICON_13_NPC_SPACE - licon_y[0],
                npc_y.1 + nm::NPC_2_SPACE - npc_y.0,
                poly_contact_y + nm::LICON_1_SIZE + nm::LI_3_SPACE - li_y.0,
                w + nm::DIFFTAP_3_SPACE,
            ]
            .into_iter()
            .max()
            .expect("constraints"),
        );

        Ok(Geometry {
            pitch,
            end,
            contact_x,
            licon_y,
            mcon_y,
            li_y,
            m1_y,
            drain_bus,
            source_bus,
            poly_contact_y,
            bar_y,
            npc_y,
            row_pitch,
        })
    }

    fn gate_x(&self, i: u32) -> i32 {
        self.end + i as i32 * self.pitch
    }

    fn column_x(&self, j: u32) -> i32 {
        self.contact_x + j as i32 * self.pitch
    }

    fn diff_x1(&self, fingers: u32) -> i32 {
        self.gate_x(fingers - 1) + FINGER_L + self.end
    }

    /// Left edge of the poly contact over gate i
    fn poly_contact_x(&self, i: u32) -> i32 {
        self.gate_x(i) + rules::snap_down((FINGER_L - nm::LICON_1_SIZE) / 2)
    }
}

/// Draw a device of fingers of width w (nm) with shared source and drain diffusion
///
/// Even contact columns are the source, odd ones the drain. Each row has its
/// drain bus below and its source bus above on met1. The straps that join the
/// rows are vertical met1: gate and source on the left, drain and then the
/// body tap on the right.
pub fn draw(kind: Kind, fingers: u32, w: i32, row_count: u32, name: &str) -> Result<Device, String> {
    let rows = rows(fingers, row_count)?;
    let g = Geometry::new(w)?;
    let mut cell = Cell::new(name);
    let widest = rows[0];
    let last_row = (rows.len() - 1) as i32 * g.row_pitch;

    // Straps beside the rows
    let column_m1 = |j: u32| (g.column_x(j) - nm::M1_4_ENCLOSE_CT, g.column_x(j) + nm::CT_1_SIZE + nm::M1_4_ENCLOSE_CT);
    let source_x1 = column_m1(0).0 - nm::M1_2_SPACE;
    let source_x0 = source_x1 - wire::BUS;
    let gate_x1 = source_x0 - nm::M1_2_SPACE;
    let gate_x0 = gate_x1 - wire::BUS;
    let drain_x0 = column_m1(widest).1 + nm::M1_2_SPACE;
    let drain_x1 = drain_x0 + wire::BUS;
    let tap_x0 = (drain_x1 + nm::M1_2_SPACE).max(g.diff_x1(widest) + nm::DIFFTAP_3_SPACE);
    let tap_x1 = tap_x0 + wire::TAP;
    let gate_mcon_x = gate_x0 + rules::snap_down((wire::BUS - nm::CT_1_SIZE) / 2);
    if tap_x0 > nm::LU_TAP_DISTANCE {
        return Err(format!("{name}: the body tap is {tap_x0} nm from the far end of the row"));
    }

    for (r, &k) in rows.iter().enumerate() {
        let y = r as i32 * g.row_pitch;

        // Diffusion and gates
        cell.add(rules::DIFF, Rect::new(0, y, g.diff_x1(k), y + w));
        for i in 0..k {
            let x = g.gate_x(i);
            cell.add(rules::POLY, Rect::new(x, y - nm::POLY_8_EXTENSION, x + FINGER_L, y + g.bar_y.1));
        }

        // Poly bar, its contacts and the gate strip on li1
        let pc_x0 = g.poly_contact_x(0);
        let pc_x1 = g.poly_contact_x(k - 1) + nm::LICON_1_SIZE;
        let pc_y = y + g.poly_contact_y;
        cell.add(
            rules::POLY,
            Rect::new(pc_x0 - nm::LICON_8A_POLY_ENCLOSE, y + g.bar_y.0, pc_x1 + nm::LICON_8A_POLY_ENCLOSE, y + g.bar_y.1),
        );
        for i in 0..k {
            let x = g.poly_contact_x(i);
            cell.add(rules::LICON, Rect::new(x, pc_y, x + nm::LICON_1_SIZE, pc_y + nm::LICON_1_SIZE));
        }
        cell.add(
            rules::NPC,
            Rect::new(pc_x0 - nm::LICON_15_NPC_ENCLOSE, y + g.npc_y.0, pc_x1 + nm::LICON_15_NPC_ENCLOSE, y + g.npc_y.1),
        );
        let strip_height = nm::LICON_1_SIZE.max(nm::CT_1_SIZE).max(nm::LI_1_WIDTH);
        cell.add(rules::LI1, Rect::new(gate_mcon_x, pc_y, pc_x1 + nm::LI_5_ENCLOSE_LICON, pc_y + strip_height));
        cell.add(rules::MCON, Rect::new(gate_mcon_x, pc_y, gate_mcon_x + nm::CT_1_SIZE, pc_y + nm::CT_1_SIZE));

        // Source and drain columns
        for j in 0..=k {
            let x = g.column_x(j);
            for &ly in &g.licon_y {
                cell.add(rules::LICON, Rect::new(x, y + ly, x + nm::LICON_1_SIZE, y + ly + nm::LICON_1_SIZE));
            }
            cell.add(rules::LI1, Rect::new(x, y + g.li_y.0, x + nm::LICON_1_SIZE, y + g.li_y.1));
            for &my in &g.mcon_y {
                cell.add(rules::MCON, Rect::new(x, y + my, x + nm::CT_1_SIZE, y + my + nm::CT_1_SIZE));
            }
            let (mx0, mx1) = column_m1(j);
            let (my0, my1) = if j % 2 == 0 { (g.m1_y.0, g.source_bus.1) } else { (g.drain_bus.0, g.m1_y.1) };
            cell.add(rules::MET1, Rect::new(mx0, y + my0, mx1, y + my1));
        }

        // Buses to the straps
        let last_source = if k % 2 == 0 { k } else { k - 1 };
        cell.add(rules::MET1, Rect::new(source_x0, y + g.source_bus.0, column_m1(last_source).1, y + g.source_bus.1));
        cell.add(rules::MET1, Rect::new(column_m1(1).0, y + g.drain_bus.0, drain_x1, y + g.drain_bus.1));
    }

    // Straps
    let source = Rect::new(source_x0, g.source_bus.0, source_x1, last_row + g.source_bus.1);
    let drain = Rect::new(drain_x0, g.drain_bus.0, drain_x1, last_row + g.drain_bus.1);
    let gate = Rect::new(
        gate_x0,
        g.poly_contact_y - nm::M1_5_ENCLOSE_CT,
        gate_x1,
        last_row + g.poly_contact_y + nm::CT_1_SIZE + nm::M1_5_ENCLOSE_CT,
    );
    for strap in [source, drain, gate] {
        cell.add(rules::MET1, strap);
    }

    // Body tap column with its contacts
    let tap = Rect::new(tap_x0, 0, tap_x1, last_row + w);
    cell.add(rules::TAP, tap);
    cell.add(rules::LI1, tap);
    cell.add(rules::MET1, tap);
    let offset = |size: i32| rules::snap_down((wire::TAP - size) / 2);
    let (first, count) = fit(tap.height(), nm::LICON_1_SIZE, nm::LICON_2_SPACE, nm::LICON_7_TAP_ENCLOSE)?;
    for i in 0..count {
        let y = first + i * (nm::LICON_1_SIZE + nm::LICON_2_SPACE);
        let x = tap_x0 + offset(nm::LICON_1_SIZE);
        cell.add(rules::LICON, Rect::new(x, y, x + nm::LICON_1_SIZE, y + nm::LICON_1_SIZE));
    }
    let (first, count) = fit(tap.height(), nm::CT_1_SIZE, nm::CT_2_SPACE, nm::M1_5_ENCLOSE_CT)?;
    for i in 0..count {
        let y = first + i * (nm::CT_1_SIZE + nm::CT_2_SPACE);
        let x = tap_x0 + offset(nm::CT_1_SIZE);
        cell.add(rules::MCON, Rect::new(x, y, x + nm::CT_1_SIZE, y + nm::CT_1_SIZE));
    }

    // Implants and well
    let diffusion = Rect::new(0, 0, g.diff_x1(widest), last_row + w);
    let (diff_implant, tap_implant) = match kind {
        Kind::Nmos => (rules::NSDM, rules::PSDM),
        Kind::Pmos => (rules::PSDM, rules::NSDM),
    };
    let diff_cover = diffusion.grow(nm::NSD_5A_ENCLOSE_DIFF);
    let tap_cover = tap.grow(nm::NSD_5B_ENCLOSE_TAP.max(nm::PSD_5B_ENCLOSE_TAP));
    if tap_cover.x0 < diff_cover.x1 {
        return Err(format!("{name}: the tap implant overlaps the diffusion implant"));
    }
    cell.add(diff_implant, diff_cover);
    cell.add(tap_implant, tap_cover);
    let nwell = match kind {
        Kind::Nmos => None,
        Kind::Pmos => {
            let mut well = diffusion
                .grow(nm::DIFFTAP_8_NWELL_ENCLOSE_PDIFF)
                .union(&tap.grow(nm::DIFFTAP_10_NWELL_ENCLOSE_NTAP));
            // A row of narrow fingers gives a well below the minimum width: widen it evenly
            let short = nm::NWELL_1_WIDTH - well.height();
            if short > 0 {
                let below = rules::snap_up(short / 2);
                well = Rect::new(well.x0, well.y0 - below, well.x1, well.y0 - below + nm::NWELL_1_WIDTH);
            }
            cell.add(rules::NWELL, well);
            Some(well)
        }
    };

    // Origin at the lower-left corner
    let bbox = cell.bbox();
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    cell.translate(dx, dy);
    cell.check_grid()?;
    Ok(Device {
        cell,
        kind,
        rows,
        source: source.translate(dx, dy),
        drain: drain.translate(dx, dy),
        gate: gate.translate(dx, dy),
        body: tap.translate(dx, dy),
        nwell: nwell.map(|r| r.translate(dx, dy)),
    })
}
