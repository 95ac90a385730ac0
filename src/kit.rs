// Kit data read from PDK_ROOT

use std::fmt;
use std::path::{Path, PathBuf};

use crate::spec::XhighWidth;

/// Failure to find or read kit data
#[derive(Clone, Debug, PartialEq)]
pub struct KitError(pub String);

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "kit: {}", self.0)
    }
}

impl std::error::Error for KitError {}

/// Resistor corner of the kit's parameter files
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResCorner {
    Low,
    Nominal,
    High,
}

impl ResCorner {
    fn file(self) -> &'static str {
        match self {
            ResCorner::Low => "parameters_res_low.spice",
            ResCorner::Nominal => "parameters_res_nom.spice",
            ResCorner::High => "parameters_res_high.spice",
        }
    }

    /// The kit's older corner file of fixed values whose contacts agree with this corner
    fn rescap_file(self) -> &'static str {
        match self {
            ResCorner::Low => "res_low__cap_high.spice",
            ResCorner::Nominal => "res_typical__cap_typical.spice",
            ResCorner::High => "res_high__cap_high.spice",
        }
    }
}

/// The res_xhigh_po model card, as the kit writes it
#[derive(Clone, Debug, PartialEq)]
pub struct XhighCard {
    /// Body sheet resistance in ohm per square
    pub sheet_ohm: f64,
    /// leff = l - length_offset, in um
    pub length_offset_um: f64,
    /// weff = w - width_offset, in um
    pub width_offset_um: f64,
    /// rhead0 = head_numerator / (weff + head_width_term), for w of at least crowding_width
    pub head_numerator: f64,
    pub head_width_term_um: f64,
    /// Below this width the body and head see current crowding
    pub crowding_width_um: f64,
    pub crowding_slope: f64,
    /// Body temperature coefficient: tc1 = tc1_base - tc1_per_sheet * sheet
    pub tc1_base: f64,
    pub tc1_per_sheet: f64,
    pub tc2: f64,
    pub tnom_c: f64,
    /// Head factor of this corner (sw_poly_head_res)
    pub head_factor: f64,
    /// Head temperature coefficients
    pub head_tc1: f64,
    pub head_tc2: f64,
    pub head_tnom_c: f64,
    /// Voltage dependence of the body
    pub voltco: Voltco,
}

/// Fitting terms of the body's dependence on its own voltage and on the substrate
///
/// The body resistance is rbody0 (1 - bp2 + bp2 sqrt(1 + (bq2 |v| efac)^2)) times
/// a substrate factor in v(sub, r1), as the card writes it.
#[derive(Clone, Debug, PartialEq)]
pub struct Voltco {
    pub bp2: f64,
    pub bq2: f64,
    pub bp22: f64,
    pub bp23: f64,
    /// efac = 1 / leff (1 + bp22 / w + bp23 min(efac_cap, leff - efac_offset) ln(leff / w))
    pub efac_cap_um: f64,
    pub efac_offset_um: f64,
    pub sub1: f64,
    pub sub2: f64,
    pub sub3: f64,
    pub sub4: f64,
    pub sub5: f64,
}

impl XhighCard {
    /// Folder of the kit's continuous model files
    pub fn model_dir(pdk_root: &Path) -> PathBuf {
        pdk_root.join("sky130A/libs.tech/combined/continuous")
    }

    /// Read the card from PDK_ROOT
    pub fn from_env(corner: ResCorner) -> Result<XhighCard, KitError> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|v| !v.is_empty())
            .ok_or_else(|| KitError("PDK_ROOT is not set".into()))?;
        XhighCard::read(Path::new(&root), corner)
    }

    /// Read the card from a kit folder
    pub fn read(pdk_root: &Path, corner: ResCorner) -> Result<XhighCard, KitError> {
        let (models, params) = resistor_files(pdk_root, corner)?;
        XhighCard::parse(&models, &params)
    }

    /// Parse the card from the text of the model and parameter files
    pub fn parse(models: &str, params: &str) -> Result<XhighCard, KitError> {
        // Sheet resistance at this corner
        let sheet = find_pattern(
            params,
            ".paramsw_sky130_fd_pr__res_xhigh_po_rs={#+corner_factor*#}",
            "res_xhigh_po sheet resistance",
        )?;
        let head_factor = find_pattern(
            params,
            ".paramsw_poly_head_res={#+corner_factor*#}",
            "poly resistor head factor",
        )?;

        // Body of the subcircuit
        let start = models
            .find(".subckt  sky130_fd_pr__res_xhigh_po r0")
            .or_else(|| models.find(".subckt sky130_fd_pr__res_xhigh_po r0"))
            .ok_or_else(|| KitError("no subcircuit sky130_fd_pr__res_xhigh_po in the model file".into()))?;
        let end = models[start..]
            .find(".ends sky130_fd_pr__res_xhigh_po")
            .ok_or_else(|| KitError("subcircuit sky130_fd_pr__res_xhigh_po has no .ends".into()))?;
        let body = &models[start..start + end];

        let length = find_pattern(body, "leff={l-#}", "res_xhigh_po effective length")?;
        let width = find_pattern(body, "weff={w-#+2*sw_polycd}", "res_xhigh_po effective width")?;
        let head = find_pattern(
            body,
            "rhead0={#/(weff-#*max(#-w,0)+#)}",
            "res_xhigh_po head resistance",
        )?;
        let crowd = find_pattern(
            body,
            "rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-#*max(#-w,0))}",
            "res_xhigh_po body resistance",
        )?;
        let tc = find_pattern(
            body,
            ".modelresbodyrtc1={#-#*sw_sky130_fd_pr__res_xhigh_po_rs}tc2=#tnom=#",
            "res_xhigh_po body temperature coefficient",
        )?;
        let head_tc = find_pattern(body, ".modelresheadrtc1=#tc2=#tnom=#", "res_xhigh_po head temperature coefficient")?;

        // Voltage terms of the body, and the form of the expression that uses them
        let term = |name: &str| -> Result<f64, KitError> {
            Ok(find_pattern(body, &format!("{name}=#"), &format!("res_xhigh_po voltage term {name}"))?[0])
        };
        let efac = find_pattern(
            body,
            "Efac={1/leff*(1+bp22/w+bp23*min(#,leff-#)*log(leff/w))}",
            "res_xhigh_po voltage scale",
        )?;
        find_pattern(
            body,
            "rbodyt1t2resbodyr={rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*",
            "res_xhigh_po body voltage dependence",
        )?;
        find_pattern(
            body,
            "(sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5)))/(sub1+sub2*tanh(sub3*sub5))}",
            "res_xhigh_po substrate dependence",
        )?;
        let voltco = Voltco {
            bp2: term("bp2")?,
            bq2: term("bq2")?,
            bp22: term("bp22")?,
            bp23: term("bp23")?,
            efac_cap_um: efac[0],
            efac_offset_um: efac[1],
            sub1: term("sub1")?,
            sub2: term("sub2")?,
            sub3: term("sub3")?,
            sub4: term("sub4")?,
            sub5: term("sub5")?,
        };

        // Head and body crowding terms must agree
        if head[1] != crowd[0] || head[2] != crowd[1] {
            return Err(KitError(format!(
                "res_xhigh_po head crowding ({}, {}) differs from body crowding ({}, {})",
                head[1], head[2], crowd[0], crowd[1]
            )));
        }

        Ok(XhighCard {
            sheet_ohm: sheet[0] + sheet[1],
            length_offset_um: length[0],
            width_offset_um: width[0],
            head_numerator: head[0],
            head_width_term_um: head[3],
            crowding_width_um: head[2],
            crowding_slope: head[1],
            tc1_base: tc[0],
            tc1_per_sheet: tc[1],
            tc2: tc[2],
            tnom_c: tc[3],
            head_factor: head_factor[0] + head_factor[1],
            head_tc1: head_tc[0],
            head_tc2: head_tc[1],
            head_tnom_c: head_tc[2],
            voltco,
        })
    }

    fn effective_width(&self, width: XhighWidth) -> f64 {
        let w = width.microns();
        w - self.width_offset_um - self.crowding_slope * (self.crowding_width_um - w).max(0.0)
    }

    /// Resistance of one head in ohms
    pub fn head_ohm(&self, width: XhighWidth) -> f64 {
        self.head_numerator / (self.effective_width(width) + self.head_width_term_um)
    }

    /// Zero-bias resistance at the nominal temperature of a body of length l_um
    pub fn resistance_ohm(&self, width: XhighWidth, l_um: f64) -> f64 {
        let body = self.sheet_ohm * (l_um - self.length_offset_um) / self.effective_width(width);
        body + 2.0 * self.head_ohm(width)
    }

    /// Drawn body length for a resistance, on the drawing grid, in nm
    pub fn length_for_nm(&self, width: XhighWidth, resistance_ohm: f64) -> Result<i32, KitError> {
        let body = resistance_ohm - 2.0 * self.head_ohm(width);
        if !(body > 0.0) {
            return Err(KitError(format!(
                "{resistance_ohm} ohm is below the two heads of a {} um res_xhigh_po",
                width.microns()
            )));
        }
        let l_um = self.length_offset_um + body * self.effective_width(width) / self.sheet_ohm;
        Ok(crate::rules::snap_um(l_um))
    }

    /// Body temperature coefficient of the card, per kelvin
    pub fn body_tc1(&self) -> f64 {
        self.tc1_base - self.tc1_per_sheet * self.sheet_ohm
    }

    /// Body resistance at a temperature over its value at tnom, from the card's coefficients
    pub fn body_temperature_factor(&self, temp_c: f64) -> f64 {
        let dt = temp_c - self.tnom_c;
        1.0 + self.body_tc1() * dt + self.tc2 * dt * dt
    }

    /// Head resistance at a temperature over its value at tnom
    pub fn head_temperature_factor(&self, temp_c: f64) -> f64 {
        let dt = temp_c - self.head_tnom_c;
        1.0 + self.head_tc1 * dt + self.head_tc2 * dt * dt
    }

    /// Body resistance at tnom of a strip of drawn length l_um
    pub fn body_ohm(&self, width: XhighWidth, l_um: f64) -> f64 {
        self.sheet_ohm * (l_um - self.length_offset_um) / self.effective_width(width)
    }

    /// Resistance of a strip at a temperature, both heads included
    ///
    /// The heads always follow their coefficients. The body follows the card's
    /// coefficient only with body_tc set, because ngspice 45 applies none to it.
    pub fn resistance_at(&self, width: XhighWidth, l_um: f64, temp_c: f64, body_tc: bool) -> f64 {
        let body = self.body_ohm(width, l_um) * if body_tc { self.body_temperature_factor(temp_c) } else { 1.0 };
        let heads = 2.0 * self.head_ohm(width) * self.head_factor * self.head_temperature_factor(temp_c);
        body + heads
    }

    /// Body resistance over its zero-bias value, at a voltage across the body and
    /// a voltage of the substrate terminal against r1
    pub fn body_voltage_factor(&self, width: XhighWidth, l_um: f64, v_body: f64, v_sub_r1: f64) -> f64 {
        let c = &self.voltco;
        let w = width.microns();
        let leff = l_um - self.length_offset_um;
        let efac = (1.0 + c.bp22 / w + c.bp23 * c.efac_cap_um.min(leff - c.efac_offset_um) * (leff / w).ln()) / leff;
        let own = 1.0 - c.bp2 + c.bp2 * (1.0 + (c.bq2 * v_body.abs() * efac).powi(2)).sqrt();
        let substrate = |v: f64| c.sub1 + c.sub2 * (c.sub3 * ((2.0 * v).min(c.sub4) + c.sub5)).tanh();
        own * substrate(v_sub_r1) / substrate(0.0)
    }

    /// Drawn length in um of a strip of a given zero-bias resistance at tnom, off the grid
    pub fn length_for_um(&self, width: XhighWidth, resistance_ohm: f64) -> Result<f64, KitError> {
        let body = resistance_ohm - 2.0 * self.head_ohm(width) * self.head_factor;
        if !(body > 0.0) {
            return Err(KitError(format!(
                "{resistance_ohm} ohm is below the two heads of a {} um res_xhigh_po",
                width.microns()
            )));
        }
        Ok(self.length_offset_um + body * self.effective_width(width) / self.sheet_ohm)
    }
}

/// Interconnect layer or cut in series with a drawn wire
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize, serde::Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum WireLayer {
    Li1,
    Met1,
    Met2,
    Met3,
    Met4,
    /// li1 to met1
    Mcon,
    /// met1 to met2
    Via1,
    /// met2 to met3
    Via2,
    /// met3 to met4
    Via3,
    Ndiff,
    Pdiff,
    /// licon on N and on P diffusion
    Ndc,
    Pdc,
}

impl WireLayer {
    pub const ALL: [WireLayer; 13] = [
        WireLayer::Li1,
        WireLayer::Met1,
        WireLayer::Met2,
        WireLayer::Met3,
        WireLayer::Met4,
        WireLayer::Mcon,
        WireLayer::Via1,
        WireLayer::Via2,
        WireLayer::Via3,
        WireLayer::Ndiff,
        WireLayer::Pdiff,
        WireLayer::Ndc,
        WireLayer::Pdc,
    ];

    /// Model, coefficient parameters and value parameter of the kit's card
    fn card_names(self) -> (&'static str, &'static str, &'static str, &'static str) {
        match self {
            WireLayer::Li1 => ("sky130_fd_pr__res_generic_l1", "tc1rl1", "tc2rl1", "sw_rl1"),
            WireLayer::Met1 => (
                "sky130_fd_pr__res_generic_m1",
                "tc1sky130_fd_pr__res_generic_m1",
                "tc2sky130_fd_pr__res_generic_m1",
                "sw_sky130_fd_pr__res_generic_m1_rs",
            ),
            WireLayer::Met2 => (
                "sky130_fd_pr__res_generic_m2",
                "tc1sky130_fd_pr__res_generic_m2",
                "tc2sky130_fd_pr__res_generic_m2",
                "sw_sky130_fd_pr__res_generic_m2_rs",
            ),
            WireLayer::Met3 => (
                "sky130_fd_pr__res_generic_m3",
                "tc1sky130_fd_pr__res_generic_m3",
                "tc2sky130_fd_pr__res_generic_m3",
                "sw_sky130_fd_pr__res_generic_m3_rs",
            ),
            WireLayer::Met4 => (
                "sky130_fd_pr__res_generic_m4",
                "tc1sky130_fd_pr__res_generic_m4",
                "tc2sky130_fd_pr__res_generic_m4",
                "sw_sky130_fd_pr__res_generic_m4_rs",
            ),
            WireLayer::Mcon => ("mrcl1", "tc1rcl1", "tc2rcl1", "sw_rcl1"),
            WireLayer::Via1 => ("mrcvia", "tc1rvia", "tc2rvia", "sw_rcvia"),
            WireLayer::Via2 => ("mrcvia2", "tc1rvia2", "tc2rvia2", "sw_rcvia2"),
            WireLayer::Via3 => ("mrcvia3", "tc1rvia3", "tc2rvia3", "sw_rcvia3"),
            WireLayer::Ndiff => ("rndiff", "tc1rsn", "tc2rsn", "sw_rdn"),
            WireLayer::Pdiff => ("rpdiff", "tc1rsp", "tc2rsp", "sw_rdp"),
            WireLayer::Ndc => ("mrcn", "tc1rcn", "tc2rcn", "sw_rcn"),
            WireLayer::Pdc => ("mrcp", "tc1rcp", "tc2rcp", "sw_rcp"),
        }
    }

    /// Position in `ALL`
    pub fn index(self) -> usize {
        WireLayer::ALL.iter().position(|&l| l == self).expect("every layer is in ALL")
    }

    /// Whether the value is per cut rather than per square
    pub fn is_cut(self) -> bool {
        matches!(self, WireLayer::Mcon | WireLayer::Via1 | WireLayer::Via2 | WireLayer::Via3 | WireLayer::Ndc | WireLayer::Pdc)
    }
}

/// One layer's value from the kit's interconnect card
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct WireValue {
    /// Ohms per square, or per cut, at tref_c and this card's corner
    pub ohm: f64,
    pub tc1: f64,
    pub tc2: f64,
    pub tref_c: f64,
}

impl WireValue {
    /// Ohms per square or per cut at a temperature
    pub fn ohm_at(&self, temp_c: f64) -> f64 {
        let dt = temp_c - self.tref_c;
        self.ohm * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)
    }
}

/// The kit's interconnect card at one resistor corner: li1, met1 to met4, the
/// diffusions and their cuts
#[derive(Clone, Debug, PartialEq)]
pub struct WireCard {
    pub values: Vec<(WireLayer, WireValue)>,
}

impl WireCard {
    pub fn from_env(corner: ResCorner) -> Result<WireCard, KitError> {
        let root = std::env::var_os("PDK_ROOT")
            .filter(|v| !v.is_empty())
            .ok_or_else(|| KitError("PDK_ROOT is not set".into()))?;
        WireCard::read(Path::new(&root), corner)
    }

    pub fn read(pdk_root: &Path, corner: ResCorner) -> Result<WireCard, KitError> {
        let (models, params) = resistor_files(pdk_root, corner)?;
        let rescap = read_text(&pdk_root.join("sky130A/libs.tech/combined/rescap").join(corner.rescap_file()))?;
        WireCard::parse(&models, &params, &rescap)
    }

    /// Parse the card from the text of the model and parameter files
    ///
    /// The continuous parameter files leave out the P-diffusion contact (rcp),
    /// which the model mrcp reads, so its value comes from the older corner file
    /// `rescap`. That file must give the N-diffusion contact the continuous
    /// card's value, which shows that it is of the same corner.
    pub fn parse(models: &str, params: &str, rescap: &str) -> Result<WireCard, KitError> {
        let mut values = Vec::new();
        for layer in WireLayer::ALL {
            let (model, tc1, tc2, value) = layer.card_names();

            // Check that the model reads these parameters, and take its reference temperature
            let form = if layer.is_cut() {
                format!(".model{model}rtc1={{{tc1}}}tc2={{{tc2}}}res={{{}}}", value.trim_start_matches("sw_"))
            } else {
                format!(".model{model}rtc1={{{tc1}}}tc2={{{tc2}}}rsh={{{value}}}")
            };
            let tref = read_tref(models, &form, model)?;
            let tc1 = find_pattern(models, &format!(".param{tc1}=#"), &format!("{model} tc1"))?[0];
            let tc2 = find_pattern(models, &format!(".param{tc2}=#"), &format!("{model} tc2"))?[0];
            let ohm = if layer == WireLayer::Pdc {
                find_pattern(rescap, "rcp=#", &format!("{model} value in the rescap file"))?[0]
            } else {
                let ohm = find_pattern(params, &format!(".param{value}={{#+corner_factor*#}}"), &format!("{model} value"))?;
                ohm[0] + ohm[1]
            };
            let value = WireValue { ohm, tc1, tc2, tref_c: tref };
            if !(value.ohm > 0.0) {
                return Err(KitError(format!("{model}: {} ohm is not a resistance", value.ohm)));
            }
            values.push((layer, value));
        }

        // Check that the rescap file is of this corner
        let rcn = find_pattern(rescap, "rcn=#", "mrcn value in the rescap file")?[0];
        let card_rcn = values.iter().find(|(l, _)| *l == WireLayer::Ndc).map(|(_, v)| v.ohm).expect("Ndc is read");
        if (rcn - card_rcn).abs() > 0.5 {
            return Err(KitError(format!(
                "the rescap file's N-diffusion contact is {rcn} ohm against the card's {card_rcn} ohm, so it is of another corner"
            )));
        }
        Ok(WireCard { values })
    }

    /// Value of a layer, or None for a card that lacks it
    pub fn get(&self, layer: WireLayer) -> Option<WireValue> {
        self.values.iter().find(|(l, _)| *l == layer).map(|(_, v)| *v)
    }

    pub fn value(&self, layer: WireLayer) -> WireValue {
        self.get(layer).expect("every layer is read")
    }
}

/// Reference temperature at the end of a model line of the given form
fn read_tref(models: &str, form: &str, model: &str) -> Result<f64, KitError> {
    let lines: Vec<String> = models
        .lines()
        .map(|line| line.chars().filter(|c| !c.is_whitespace()).collect::<String>())
        .filter(|line| line.starts_with(form))
        .collect();
    let [line] = &lines[..] else {
        return Err(KitError(format!("{model} model: {} lines of the form '{form}'", lines.len())));
    };
    let tref = line.rsplit_once("tref=").map(|(_, t)| t).ok_or_else(|| KitError(format!("{model} model: no tref")))?;
    tref.parse().map_err(|_| KitError(format!("{model} model: tref {tref:?} is not a number")))
}

/// Text of the kit's resistor models and of its parameters at a resistor corner
fn resistor_files(pdk_root: &Path, corner: ResCorner) -> Result<(String, String), KitError> {
    let dir = XhighCard::model_dir(pdk_root);
    Ok((read_text(&dir.join("models_resistors.spice"))?, read_text(&dir.join(corner.file()))?))
}

fn read_text(path: &Path) -> Result<String, KitError> {
    std::fs::read_to_string(path).map_err(|e| KitError(format!("cannot read {}: {e}", path.display())))
}

/// Find a line matching a pattern in which '#' stands for a number
///
/// White space is ignored on both sides. Every '#' must hold a number, and
/// the pattern must match exactly one line, so a changed card is refused
/// rather than read wrongly.
pub fn find_pattern(text: &str, pattern: &str, what: &str) -> Result<Vec<f64>, KitError> {
    let mut hits = Vec::new();
    for line in text.lines() {
        let squeezed: String = line
            .trim_start_matches('+')
            .split(';')
            .next()
            .unwrap_or("")
            .chars()
            .filter(|c| !c.is_whitespace())
            .collect();
        if let Some(values) = match_numbers(&squeezed, pattern) {
            hits.push(values);
        }
    }
    match hits.len() {
        1 => Ok(hits.pop().unwrap()),
        0 => Err(KitError(format!("{what}: no line of the form '{pattern}'"))),
        n => Err(KitError(format!("{what}: {n} lines of the form '{pattern}'"))),
    }
}

fn match_numbers(line: &str, pattern: &str) -> Option<Vec<f64>> {
    let pieces: Vec<&str> = pattern.split('#').collect();
    let at = line.find(pieces[0])?;
    let mut rest = &line[at + pieces[0].len()..];
    let mut values = Vec::new();
    for piece in &pieces[1..] {
        let (value, used) = leading_number(rest)?;
        values.push(value);
        rest = rest[used..].strip_prefix(piece)?;
    }
    Some(values)
}

/// Longest number at the start of the text
fn leading_number(text: &str) -> Option<(f64, usize)> {
    let bytes = text.as_bytes();
    let mut end = 0;
    if end < bytes.len() && (bytes[end] == b'-' || bytes[end] == b'+') {
        end += 1;
    }
    let digits_start = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if end == digits_start {
        return None;
    }
    if end < bytes.len() && (bytes[end] == b'e' || bytes[end] == b'E') {
        let mut exp = end + 1;
        if exp < bytes.len() && (bytes[exp] == b'-' || bytes[exp] == b'+') {
            exp += 1;
        }
        let exp_digits = exp;
        while exp < bytes.len() && bytes[exp].is_ascii_digit() {
            exp += 1;
        }
        if exp > exp_digits {
            end = exp;
        }
    }
    text[..end].parse::<f64>().ok().map(|v| (v, end))
}
