// Element, switch and trim-bank sizing

use super::model::{
    width_from_um, Branch, CaseModel, Fingers, FingerOhms, Nominal, Position, Strip, TrimmedElement, TrimmedOhms,
    UnitElement, WirePart, wiring_at,
};
use crate::kit::XhighCard;
use crate::rules;
use crate::spec::{DacSpec, XhighWidth};

/// Kit widths of res_xhigh_po, narrowest first
pub const WIDTHS: [XhighWidth; 5] =
    [XhighWidth::W0p35, XhighWidth::W0p69, XhighWidth::W1p41, XhighWidth::W2p85, XhighWidth::W5p73];

/// Shortest drawn body the sizer uses, in um
pub const MIN_LENGTH_UM: f64 = 2.0;

/// Largest grid of strips for R_C1 and R_C2
pub const MAX_GRID: u32 = 4;

/// Height kept for each channel between two rows of the trim block, in um
///
/// This is an allowance for about four tracks; the drawn block gives the real figure.
pub const TRIM_CHANNEL_UM: f64 = 3.5;

/// Rows of the trim block that the sizer tries
pub const TRIM_ROWS: std::ops::RangeInclusive<usize> = 1..=4;

/// Longest strip of a trim block of `rows` rows, which stands about as tall as one unit strip
pub fn trim_strip_max_um(unit_length_um: f64, rows: usize) -> f64 {
    let heads = 2.0 * f64::from(crate::rules::nm::POLY_RES_HEAD) / 1000.0;
    let k = rows as f64;
    (unit_length_um + heads - (2.0 * k - 2.0) * TRIM_CHANNEL_UM) / k - heads
}

/// What the design is sized against
pub struct Inputs<'a> {
    pub spec: &'a DacSpec,
    /// The nominal card at 27 C, which sets every drawn length
    pub card: &'a XhighCard,
    /// Every case with its card and devices, the body coefficient applied
    pub cases: &'a [CaseModel],
    /// Index of the typical case in `cases`
    pub typical: usize,
    /// The typical case without the body coefficient, as the drawn values are set
    pub design: &'a CaseModel,
    pub coefficient: f64,
    pub unit_ohm: f64,
    /// Rows of the trim block, which set its longest strip
    pub trim_rows: usize,
    /// Limits of the specification
    pub msb_range_limit_lsb: f64,
    pub step_limit_lsb: f64,
}

/// Strip of a given resistance at the nominal corner and 27 C, on the drawing grid
pub fn strip_for(card: &XhighCard, width: XhighWidth, ohm: f64) -> Result<Strip, String> {
    let l = card.length_for_um(width, ohm).map_err(|e| e.to_string())?;
    let snapped = f64::from(rules::snap_um(l)) / 1000.0;
    Ok(Strip { width_um: width.microns(), length_um: snapped })
}

/// Unit finger counts of the leg switch, which every element switch repeats in proportion
///
/// Each side is sized so that it stays at most `fraction` of a leg at every
/// case, then the PMOS side is made to match the NMOS side at the typical case.
pub fn leg_switch(inputs: &Inputs, leg: &[Strip; 2]) -> Fingers {
    let fraction = inputs.spec.sizing.switch_fraction;
    let mut n_need = 1.0f64;
    let mut p_need = 1.0f64;
    for m in inputs.cases {
        let r_leg: f64 = leg.iter().map(|s| m.strip(s, 0.0)).sum();
        n_need = n_need.max(m.ohms.n_low / (fraction * r_leg));
        p_need = p_need.max(m.ohms.p_high / (fraction * r_leg));
    }
    let tt = &inputs.cases[inputs.typical].ohms;
    let ratio = tt.p_high / tt.n_low;
    let mut n = n_need.ceil() as u32;
    let mut p = (p_need.ceil() as u32).max((f64::from(n) * ratio).round() as u32);
    n = n.max((f64::from(p) / ratio).round() as u32);
    p = p.max((f64::from(n) * ratio).round() as u32);
    Fingers { nmos: n, pmos: p }
}

/// Gate fingers of a bank branch, at most `fraction` of the branch at every case
///
/// At the rail each side conducts in one state of the element, NMOS at the 0 V
/// rail and PMOS at the vdd rail, so each side takes the fewest fingers that hold
/// its state within the fraction. Every finger more only leaks while the gate is
/// off, which hot adds to the off branches' conductance and so to the carries.
/// At mid-rail both sides conduct together, in the ratio of their fingers'
/// conduction at their own rails at the typical case.
fn gate_for(cases: &[CaseModel], typical: usize, branch_ohm: f64, fraction: f64, at_rail: bool) -> Fingers {
    let nominal_sheet = cases[typical].card.sheet_ohm;
    // Branch at each case from its sheet and the card's body coefficient
    let branch = |m: &CaseModel| branch_ohm * m.card.sheet_ohm / nominal_sheet * m.card.body_temperature_factor(m.case.temp_c);
    let misses = |g: Fingers, position: Position| cases.iter().any(|m| m.ohms.gate(g, position) > fraction * branch(m));
    if at_rail {
        let mut g = Fingers { nmos: 1, pmos: 1 };
        while g.nmos + g.pmos < 8192 {
            let (low, high) = (misses(g, Position::Low), misses(g, Position::High));
            if !low && !high {
                break;
            }
            g.nmos += u32::from(low);
            g.pmos += u32::from(high);
        }
        return g;
    }
    let tt = &cases[typical].ohms;
    let ratio = tt.p_high / tt.n_low;
    let mut n = 1u32;
    loop {
        let p = ((f64::from(n) * ratio).round() as u32).max(1);
        let g = Fingers { nmos: n, pmos: p };
        if !misses(g, Position::Mid) || n >= 4096 {
            return g;
        }
        n += 1;
    }
}

/// Mean of a gate's two states at one case
fn gate_mean(ohms: &FingerOhms, g: Fingers, at_rail: bool) -> f64 {
    if at_rail {
        (ohms.gate(g, Position::High) + ohms.gate(g, Position::Low)) / 2.0
    } else {
        ohms.gate(g, Position::Mid)
    }
}

/// Segments of one branch string at a width, none longer than `max_um`
fn segments_for(card: &XhighCard, width: XhighWidth, ohm: f64, max_um: f64) -> Result<Vec<Strip>, String> {
    let single = card.length_for_um(width, ohm).map_err(|e| e.to_string())?;
    let count = (single / max_um).ceil().max(1.0) as usize;
    let each = strip_for(card, width, ohm / count as f64)?;
    Ok(vec![each; count])
}

/// One trimmed element before its bank is judged
#[derive(Clone, Debug)]
pub struct TrimPlan {
    pub range_lsb: f64,
    /// Trim conductance at the top code over that of R_C2
    pub ratio: f64,
    pub rc2_ohm: f64,
    pub unit_conductance: f64,
}

/// Ratio of full trim conductance to R_C2 for a range and a largest step
///
/// With R_C2 || R_trim the step falls from code 0 to the top code by (1 + r)^2,
/// and the largest step is (1 + r) times the mean step 2X/255.
pub fn trim_ratio(range_lsb: f64, step_lsb: f64, codes: u32) -> Result<f64, String> {
    let mean = 2.0 * range_lsb / f64::from(codes);
    let ratio = step_lsb / mean - 1.0;
    if ratio < 0.05 {
        return Err(format!(
            "a trim range of +-{range_lsb:.1} LSB in {codes} steps cannot keep every step within {step_lsb} LSB"
        ));
    }
    Ok(ratio.min(1.0))
}

/// Draw one trimmed element for a range about its weight
#[allow(clippy::too_many_arguments)]
pub fn trimmed_element(
    inputs: &Inputs,
    name: &str,
    weight_lsb: f64,
    element_ohm: f64,
    switch: Fingers,
    range_lsb: f64,
    grid: u32,
    at_rail: bool,
    wiring: &[WirePart],
) -> Result<(TrimmedElement, TrimPlan), String> {
    let spec = inputs.spec;
    let card = inputs.card;
    let codes = (1u32 << spec.trim_bits) - 1;
    let tt = inputs.design;
    let unit_width = spec.unit_width;
    let max_um = trim_strip_max_um(strip_for(card, unit_width, inputs.unit_ohm)?.length_um, inputs.trim_rows);

    // Split of R_C2 and the bank
    let ratio = trim_ratio(range_lsb, spec.sizing.step_lsb, codes)?;
    let low = element_ohm * weight_lsb / (weight_lsb - range_lsb);
    let high = element_ohm * weight_lsb / (weight_lsb + range_lsb);
    let delta = low - high;
    let rc2 = delta * (1.0 + ratio) / ratio;
    let g0 = ratio / rc2 / f64::from(codes);

    // Branches, narrowest strips first
    let mut branches = Vec::new();
    let mut strings = Vec::new();
    for i in 0..spec.trim_bits {
        let target = 1.0 / (g0 * f64::from(1u32 << i));
        let gate = gate_for(inputs.cases, inputs.typical, target, spec.sizing.gate_fraction, at_rail);
        let string = target - gate_mean(&tt.ohms, gate, at_rail);
        let mut chosen = None;
        for width in WIDTHS {
            let segments = segments_for(card, width, string, max_um)?;
            if segments[0].length_um >= MIN_LENGTH_UM {
                chosen = Some(segments);
                break;
            }
        }
        let segments = chosen.ok_or_else(|| format!("{name}: branch {i} of {string:.0} ohm is too short at every width"))?;
        branches.push(Branch { segments, copies: 1, gate });
        strings.push(string);
    }

    // R_C1 sets the mid-code value at the typical case, with the wiring in series
    let rc2_segments = segments_for(card, unit_width, rc2, max_um)?;
    let mut element = TrimmedElement {
        name: name.to_string(),
        weight_lsb,
        rc1: rc2_segments[0],
        rc1_grid: grid,
        rc1_segments: rc2_segments.len() as u32,
        rc2: rc2_segments[0],
        rc2_grid: grid,
        rc2_segments: rc2_segments.len() as u32,
        branches,
        switch,
        gates_at_rail: at_rail,
        wiring: wiring.to_vec(),
    };
    let mid = 1u32 << (spec.trim_bits - 1);
    let bank_mid = {
        let trial = element_ohms(&element, tt);
        trial.total(mid, true) - trial.switch_high - trial.rc1 - trial.wire
    };
    let switch_tt = (tt.ohms.switch(switch, true) + tt.ohms.switch(switch, false)) / 2.0;
    let wire_tt = wiring_at(wiring, tt);
    let rc1 = element_ohm + element_ohm * inputs_switch_fraction_tt(inputs) - switch_tt - bank_mid - wire_tt;
    if !(rc1 > 0.0) {
        return Err(format!("{name}: no room for R_C1 ({rc1:.0} ohm)"));
    }
    let rc1_segments = segments_for(card, unit_width, rc1, max_um)?;
    element.rc1 = rc1_segments[0];
    element.rc1_segments = rc1_segments.len() as u32;

    // Widen branches until every carry holds at the carry sigma
    widen_for_carries(inputs, &mut element, &strings)?;
    Ok((element, TrimPlan { range_lsb, ratio, rc2_ohm: rc2, unit_conductance: g0 }))
}

/// On-resistance over element resistance of the untrimmed switches at the typical case
fn inputs_switch_fraction_tt(inputs: &Inputs) -> f64 {
    let tt = inputs.design;
    let unit = strip_for(inputs.card, inputs.spec.unit_width, inputs.unit_ohm).expect("unit strip");
    let leg = [unit, unit];
    let base = leg_switch(inputs, &leg);
    let r_leg: f64 = leg.iter().map(|s| tt.strip(s, 0.0)).sum();
    (tt.ohms.switch(base, true) + tt.ohms.switch(base, false)) / 2.0 / r_leg
}

/// Resistances of one trimmed element alone at one case, without mismatch
pub fn element_ohms(element: &TrimmedElement, model: &CaseModel) -> TrimmedOhms {
    element.resolve(model, &mut Nominal)
}

/// Weight of a trimmed element at each code, scaled to its nominal weight at mid-code
pub fn code_weights(element: &TrimmedElement, model: &CaseModel, bits: u8) -> Vec<f64> {
    let ohms = element_ohms(element, model);
    let swing = |c: u32| 1.0 / ohms.total(c, true) + 1.0 / ohms.total(c, false);
    let mid = swing(1 << (bits - 1));
    (0..1u32 << bits).map(|c| element.weight_lsb * swing(c) / mid).collect()
}

/// Standard deviation of each carry step of a bank, in LSB of the element's weight
///
/// The carry into code 2^j turns branch j on and every branch below it off, so
/// its error is the sum of their errors.
pub fn carry_sigmas(element: &TrimmedElement, model: &CaseModel, coefficient: f64, bits: u8) -> Vec<f64> {
    let ohms = element_ohms(element, model);
    let mid = 1u32 << (bits - 1);
    let total = ohms.total(mid, true);
    let mut g_bank = 1.0 / ohms.rc2;
    for (i, (s, gh, _)) in ohms.branches.iter().enumerate() {
        if mid >> i & 1 == 1 {
            g_bank += 1.0 / (s + gh);
        }
    }
    // Weight per conductance: dW/W = dR/R and dR = dG / G^2
    let per_g = element.weight_lsb / total / (g_bank * g_bank);
    let contributions: Vec<f64> = element
        .branches
        .iter()
        .zip(&ohms.branches)
        .map(|(b, (s, gh, _))| {
            let area: f64 = b.segments.iter().map(Strip::area_um2).sum::<f64>() * f64::from(b.copies);
            let string_share = s / (s + gh);
            let g = 1.0 / (s + gh);
            (g * string_share * coefficient / area.sqrt()).powi(2)
        })
        .collect();
    (1..usize::from(bits))
        .map(|j| per_g * contributions[..=j].iter().sum::<f64>().sqrt())
        .collect()
}

/// Shapes a branch string can take, in order of body area for one resistance
///
/// A branch of c equal strings, each of c times its resistance at width w, has
/// c^2 w^2 times the body area of one string at 1 um, so its sigma falls as 1/(c w).
pub fn shapes() -> Vec<(u32, XhighWidth)> {
    let mut all: Vec<(u32, XhighWidth)> = (1..=8).flat_map(|c| WIDTHS.map(|w| (c, w))).collect();
    all.sort_by(|a, b| {
        let key = |s: &(u32, XhighWidth)| f64::from(s.0 * s.0) * s.1.microns().powi(2);
        key(a).total_cmp(&key(b)).then(a.0.cmp(&b.0))
    });
    all
}

/// Widen the branch that adds most to a failing carry until every carry holds
///
/// A carry holds when its step stays within the step limit at `carry_sigmas`
/// of mismatch, and when its mismatch is at most `carry_sigma_steps` of its own
/// step. The second keeps the weight of a bank that is off by a sigma rising
/// at the carry, and keeps the linearity bench's loop, which scales the bank's
/// step table by one operating point, within a few codes of its flip.
/// Each branch keeps its string resistance at the nominal corner and 27 C, `strings`.
fn widen_for_carries(inputs: &Inputs, element: &mut TrimmedElement, strings: &[f64]) -> Result<(), String> {
    let bits = inputs.spec.trim_bits;
    let tt = &inputs.cases[inputs.typical];
    let max_um = trim_strip_max_um(strip_for(inputs.card, inputs.spec.unit_width, inputs.unit_ohm)?.length_um, inputs.trim_rows);
    for _ in 0..64 {
        let sigmas = carry_sigmas(element, tt, inputs.coefficient, bits);
        let weights = code_weights(element, tt, bits);
        let steps: Vec<f64> = (1..u32::from(bits)).map(|j| weights[1 << j] - weights[(1 << j) - 1]).collect();
        let t = &inputs.spec.sizing;
        let failing = (0..sigmas.len()).find(|&j| {
            steps[j] + t.carry_sigmas * sigmas[j] > inputs.step_limit_lsb || sigmas[j] > t.carry_sigma_steps * steps[j]
        });
        let Some(j) = failing else { return Ok(()) };

        // Widest contributor among the branches that switch at this carry
        let ohms = element_ohms(element, tt);
        let carry = j + 1;
        let pick = (0..=carry)
            .max_by(|&a, &b| {
                let c = |i: usize| {
                    let b = &element.branches[i];
                    let area: f64 = b.segments.iter().map(Strip::area_um2).sum::<f64>() * f64::from(b.copies);
                    (1.0 / ohms.branches[i].0).powi(2) / area
                };
                c(a).total_cmp(&c(b))
            })
            .expect("carry has branches");
        // Cheapest string shape of more body area: c equal strings of c times the resistance at a width
        let branch = &mut element.branches[pick];
        let body = |segments: &[Strip], copies: u32| -> f64 {
            segments.iter().map(Strip::area_um2).sum::<f64>() * f64::from(copies)
        };
        let now = body(&branch.segments, branch.copies);
        let mut best: Option<(f64, u32, Vec<Strip>)> = None;
        for (copies, width) in shapes() {
            let segments = segments_for(inputs.card, width, strings[pick] * f64::from(copies), max_um)?;
            if segments[0].length_um < MIN_LENGTH_UM || body(&segments, copies) <= now * (1.0 + 1e-9) {
                continue;
            }
            let cost = (width.microns() + 0.48) * (segments.len() as f64) * f64::from(copies);
            if best.as_ref().is_none_or(|b| cost < b.0) {
                best = Some((cost, copies, segments));
            }
        }
        let (_, copies, segments) = best.ok_or_else(|| format!("{}: branch {pick} has no wider shape left", element.name))?;
        branch.copies = copies;
        branch.segments = segments;
    }
    Err(format!("{}: the bank's carries stay past the step limit", element.name))
}

/// Site area of every strip of a trimmed element, each with its heads and spacing, in um2
///
/// Every strip takes a whole column of its row in the trim block, however short,
/// so a strip costs its pitch times the row's height.
pub fn site_area(element: &TrimmedElement, row_um: f64) -> f64 {
    let site = |s: &Strip| (s.width_um + 0.48) * (row_um + 4.7);
    let bank: f64 = element
        .branches
        .iter()
        .map(|b| b.segments.iter().map(site).sum::<f64>() * f64::from(b.copies))
        .sum();
    let grid = |s: &Strip, series: u32, parallel: u32| site(s) * f64::from(series * parallel);
    grid(&element.rc1, element.rc1_series(), element.rc1_grid) + grid(&element.rc2, element.rc2_series(), element.rc2_grid) + bank
}

/// Unit element of `parallel` strings of two units
pub fn unit_element(name: &str, weight_lsb: f64, unit: Strip, parallel: u32, switch: Fingers) -> UnitElement {
    UnitElement { name: name.to_string(), weight_lsb, series: 2, parallel, unit, switch }
}

/// Width of a strip by its value, for reading back a sizing file
pub fn width_of(strip: &Strip) -> Option<XhighWidth> {
    width_from_um(strip.width_um)
}
