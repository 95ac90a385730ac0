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
