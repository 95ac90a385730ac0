// SKY130 layer map and drawing rules

/// GDS layer and datatype
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

// Drawing layers
pub const TAP: Layer = layer(65, 44);
pub const PSDM: Layer = layer(94, 20);
pub const POLY: Layer = layer(66, 20);
pub const POLY_RES: Layer = layer(66, 13);
pub const URPM: Layer = layer(79, 20);
pub const NPC: Layer = layer(95, 20);
pub const LICON: Layer = layer(66, 44);
pub const LI1: Layer = layer(67, 20);
pub const MCON: Layer = layer(67, 44);
pub const MET1: Layer = layer(68, 20);
pub const VIA: Layer = layer(68, 44);
pub const MET2: Layer = layer(69, 20);

// Label and pin layers
pub const LI1_LABEL: Layer = layer(67, 5);
pub const MET1_LABEL: Layer = layer(68, 5);
pub const MET2_LABEL: Layer = layer(69, 5);
pub const MET1_PIN: Layer = layer(68, 16);
pub const MET2_PIN: Layer = layer(69, 16);

// Upper routing
pub const VIA2: Layer = layer(69, 44);
pub const MET3: Layer = layer(70, 20);
pub const MET3_LABEL: Layer = layer(70, 5);
pub const MET3_PIN: Layer = layer(70, 16);
pub const VIA3: Layer = layer(70, 44);
pub const MET4: Layer = layer(71, 20);
pub const MET4_LABEL: Layer = layer(71, 5);
pub const MET4_PIN: Layer = layer(71, 16);

// Device layers
pub const NWELL: Layer = layer(64, 20);
pub const DIFF: Layer = layer(65, 20);
pub const NSDM: Layer = layer(93, 44);

/// Drawing grid in nm
pub const GRID: i32 = 5;

/// Periphery rules in nm, named as in the kit's periphery rule table
pub mod nm {
    // Tap and implant
    pub const TAP_1_WIDTH: i32 = 150; // difftap.1
    pub const PSD_5B_ENCLOSE_TAP: i32 = 125; // psd.5b
    pub const PSD_1_WIDTH: i32 = 380; // psd.1
    pub const PSD_2_SPACE: i32 = 380; // psd.2

    // Local interconnect contact
    pub const LICON_1_SIZE: i32 = 170; // licon.1
    pub const LICON_2_SPACE: i32 = 170; // licon.2
    pub const LICON_7_TAP_ENCLOSE: i32 = 120; // licon.7, one direction
    pub const LICON_1B_RES_WIDTH: i32 = 190; // licon.1b, precision resistor slot
    pub const LICON_1C_RES_LENGTH: i32 = 2000; // licon.1c, precision resistor slot
    pub const LICON_2C_SLOT_SPACE: i32 = 520; // licon.2c is 510; 520 keeps both slots on the 5 nm grid

    // Precision poly resistor
    pub const POLY_9_RES_SPACE: i32 = 480; // poly.9, resistor to poly and diffusion
    pub const LICON_8A_POLY_ENCLOSE: i32 = 80; // licon.8a, poly past the slot end
    pub const POLY_RES_HEAD: i32 = LICON_1C_RES_LENGTH + LICON_8A_POLY_ENCLOSE; // head beyond the body
    pub const URPM_1A_WIDTH: i32 = 1270; // urpm.1a, as rpm.1a
    pub const URPM_2_SPACE: i32 = 840; // urpm.2, as rpm.2
    pub const RPM_3_ENCLOSE_RES: i32 = 200; // rpm.3, urpm around the resistor
    pub const RPM_5_NPC_ENCLOSE: i32 = 95; // rpm.5
    pub const NPC_2_SPACE: i32 = 270; // npc.2
    pub const RPM_4_PSDM_ENCLOSE: i32 = 110; // rpm.4

    // Local interconnect
    pub const LI_1_WIDTH: i32 = 170; // li.1
    pub const LI_3_SPACE: i32 = 170; // li.3
    pub const LI_5_ENCLOSE_LICON: i32 = 80; // li.5, one direction

    // Metal contact and metal 1
    pub const CT_1_SIZE: i32 = 170; // ct.1
    pub const CT_2_SPACE: i32 = 190; // ct.2
    pub const M1_1_WIDTH: i32 = 140; // m1.1
    pub const M1_2_SPACE: i32 = 140; // m1.2
    pub const M1_4_ENCLOSE_CT: i32 = 30; // m1.4
    pub const M1_5_ENCLOSE_CT: i32 = 60; // m1.5, one direction

    // Via and metal 2
    pub const VIA_1A_SIZE: i32 = 150; // via.1a
    pub const VIA_2_SPACE: i32 = 170; // via.2
    pub const VIA_4A_M1_ENCLOSE: i32 = 55; // via.4a
    pub const VIA_5A_M1_ENCLOSE: i32 = 85; // via.5a, one direction
    pub const M2_1_WIDTH: i32 = 140; // m2.1
    pub const M2_2_SPACE: i32 = 140; // m2.2
    pub const M2_4_ENCLOSE_VIA: i32 = 55; // m2.4
    pub const M2_5_ENCLOSE_VIA: i32 = 85; // m2.5, one direction

    // Via 2 and metal 3
    pub const VIA2_SIZE: i32 = 200; // via2.1a
    pub const VIA2_2_SPACE: i32 = 200; // via2.2
    pub const M2_VIA2_ENCLOSE: i32 = 40; // via2.4
    pub const M2_VIA2_ENCLOSE_END: i32 = 85; // via2.4a, one direction
    pub const M3_1_WIDTH: i32 = 300; // met3.1
    pub const M3_2_SPACE: i32 = 300; // met3.2
    pub const M3_VIA2_ENCLOSE: i32 = 65; // met3.4

    // Via 3 and metal 4
    pub const VIA3_SIZE: i32 = 200; // via3.1
    pub const VIA3_2_SPACE: i32 = 200; // via3.2
    pub const M3_VIA3_ENCLOSE: i32 = 60; // via3.4
    pub const M3_VIA3_ENCLOSE_END: i32 = 90; // via3.5, one direction
    pub const M4_1_WIDTH: i32 = 300; // met4.1
    pub const M4_2_SPACE: i32 = 300; // met4.2
    pub const M4_VIA3_ENCLOSE: i32 = 65; // met4.3

    // Diffusion and wells of MOS devices
    pub const DIFFTAP_2_GATE_WIDTH: i32 = 420; // difftap.2, transistor width
    pub const DIFFTAP_3_SPACE: i32 = 270; // difftap.3
    pub const DIFFTAP_8_NWELL_ENCLOSE_PDIFF: i32 = 180; // difftap.8
    pub const DIFFTAP_9_NDIFF_NWELL_SPACE: i32 = 340; // difftap.9
    pub const DIFFTAP_10_NWELL_ENCLOSE_NTAP: i32 = 180; // difftap.10
    pub const DIFFTAP_11_PTAP_NWELL_SPACE: i32 = 130; // difftap.11
    pub const NWELL_1_WIDTH: i32 = 840; // nwell.1
    pub const NWELL_2A_SPACE: i32 = 1270; // nwell.2a
    pub const NSD_1_WIDTH: i32 = 380; // nsd.1
    pub const NSD_2_SPACE: i32 = 380; // nsd.2
    pub const NSD_5A_ENCLOSE_DIFF: i32 = 125; // nsd.5a and psd.5a
    pub const NSD_5B_ENCLOSE_TAP: i32 = 125; // nsd.5b
    pub const LU_TAP_DISTANCE: i32 = 15_000; // LU.2 and LU.3, diffusion to its well or substrate tap

    // Gate poly
    pub const POLY_1A_WIDTH: i32 = 150; // poly.1a
    pub const POLY_2_SPACE: i32 = 210; // poly.2
    pub const POLY_4_DIFF_SPACE: i32 = 75; // poly.4
    pub const POLY_5_TAP_SPACE: i32 = 55; // poly.5
    pub const POLY_7_DIFF_EXTENSION: i32 = 250; // poly.7, diffusion beyond the gate
    pub const POLY_8_EXTENSION: i32 = 130; // poly.8, poly beyond the diffusion

    // Contacts of MOS devices
    pub const LICON_5A_DIFF_ENCLOSE: i32 = 40; // licon.5a
    pub const LICON_5C_DIFF_ENCLOSE: i32 = 60; // licon.5c, one direction
    pub const LICON_8_POLY_ENCLOSE: i32 = 50; // licon.8
    pub const LICON_9_PSDM_SPACE: i32 = 110; // licon.9, poly contact to psdm
    pub const LICON_11_GATE_SPACE: i32 = 55; // licon.11, diffusion contact to gate
    pub const LICON_13_NPC_SPACE: i32 = 90; // licon.13, diffusion contact to npc
    pub const LICON_14_DIFF_SPACE: i32 = 190; // licon.14, poly contact to diffusion
    pub const LICON_15_NPC_ENCLOSE: i32 = 100; // licon.15, npc around a poly contact
    pub const NPC_1_WIDTH: i32 = 270; // npc.1
    pub const NPC_4_GATE_SPACE: i32 = 90; // npc.4, npc to gate
}

/// Round a length up to the drawing grid
pub fn snap_up(value: i32) -> i32 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Round down to the drawing grid
pub fn snap_down(value: i32) -> i32 {
    value.div_euclid(GRID) * GRID
}

/// Round a length in um to the nearest grid point, in nm
pub fn snap_um(value_um: f64) -> i32 {
    let nm = (value_um * 1000.0 / f64::from(GRID)).round() as i32;
    nm * GRID
}
