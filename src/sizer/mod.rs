// DAC sizer

pub mod area;
pub mod design;
pub mod linearity;
pub mod model;
pub mod montecarlo;
pub mod report;

use serde::{Deserialize, Serialize};

use crate::corners::{Case, Corners, Limits};
use crate::devices::DeviceTable;
use crate::kit::{ResCorner, WireCard, XhighCard};
use crate::spec::DacSpec;
use design::{leg_switch, strip_for, trimmed_element, unit_element, Inputs};
use linearity::{calibrate, linearity, top_code, transfer, trim_figures};
use model::{CaseModel, Currents, FingerOhms, Fingers, Ladder, Network, Nominal, Strip, TrimmedElement, WirePart};
use montecarlo::{yield_at, YieldFigures, YieldRun};

/// Everything the sizer reads from the kit
#[derive(Clone, Debug)]
pub struct Kit {
    pub nominal: XhighCard,
    pub low: XhighCard,
    pub high: XhighCard,
    pub devices: DeviceTable,
    /// Fitted relative-sigma coefficient of res_xhigh_po, in um
    pub coefficient: f64,
    /// Interconnect cards at the nominal, low and high resistor corners
    pub wires: [WireCard; 3],
}

impl Kit {
    /// Read the cards from PDK_ROOT and the fit and device table from a kit folder (build/kit)
    pub fn read(kit_dir: &std::path::Path) -> Result<Kit, String> {
        let card = |corner| XhighCard::from_env(corner).map_err(|e| e.to_string());
        let wires = |corner| WireCard::from_env(corner).map_err(|e| e.to_string());
        let fit = crate::matching::MatchingFit::read(&kit_dir.join("matching.toml"))
            .map_err(|e| format!("{e} (run cumin matching first)"))?;
        let devices =
            DeviceTable::read(&DeviceTable::switch_path(kit_dir), crate::devices::SWITCH_FINGER_W_UM)
                .map_err(|e| format!("{e} (run cumin devices first)"))?;
        Ok(Kit {
            nominal: card(ResCorner::Nominal)?,
            low: card(ResCorner::Low)?,
            high: card(ResCorner::High)?,
            devices,
            coefficient: fit.coefficient,
            wires: [wires(ResCorner::Nominal)?, wires(ResCorner::Low)?, wires(ResCorner::High)?],
        })
    }

    pub fn wire_card(&self, corner: ResCorner) -> &WireCard {
        match corner {
            ResCorner::Nominal => &self.wires[0],
            ResCorner::Low => &self.wires[1],
            ResCorner::High => &self.wires[2],
        }
    }

    pub fn card(&self, corner: ResCorner) -> &XhighCard {
        match corner {
            ResCorner::Low => &self.low,
            ResCorner::Nominal => &self.nominal,
            ResCorner::High => &self.high,
        }
    }

    /// Case models with or without the card's body coefficient
    pub fn models(&self, cases: &[Case], body_tc: bool) -> Result<Vec<CaseModel>, String> {
        cases
            .iter()
            .map(|case| {
                let row = self
                    .devices
                    .row(case)
                    .ok_or_else(|| format!("the device table has no row for {}", case.label()))?;
                Ok(CaseModel {
                    case: case.clone(),
                    card: self.card(case.res).clone(),
                    ohms: FingerOhms {
                        n_low: row.n_low,
                        n_mid: row.n_mid,
                        n_high: row.n_high,
                        p_low: row.p_low,
                        p_mid: row.p_mid,
                        p_high: row.p_high,
                        n_off_low: row.n_off_low,
                        n_off_high: row.n_off_high,
                        p_off_low: row.p_off_low,
                        p_off_high: row.p_off_high,
                        off_drops_v: crate::devices::OFF_DROPS_V,
                        thermal_v: model::thermal_voltage(case.temp_c),
                    },
                    body_tc,
                    wire_scale: model::wire_scale(case, self.wire_card(ResCorner::Nominal), self.wire_card(case.res), body_tc),
                })
            })
            .collect()
    }
}

/// Model of the typical case (tt, 27 C, 1.8 V) as an extraction shows it, without the cards' coefficients
pub fn typical_model(kit: &Kit, corners: &Corners) -> Result<CaseModel, String> {
    let cases = corners.cases();
    let typical = Sizer::typical_index(&cases)?;
    Ok(kit.models(&cases[typical..=typical], false)?.remove(0))
}

/// Figures of the nominal design at one case
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CaseFigures {
    pub case: String,
    pub body_tc: bool,
    pub lsb_na: f64,
    pub trim_codes: Vec<u32>,
    pub saturated: bool,
    pub dnl_lsb: f64,
    pub inl_lsb: f64,
    pub dnl_untrimmed_lsb: f64,
    /// Trimmed elements, MSB first: range down, range up, largest step, monotonic
    pub trim: Vec<TrimRow>,
    pub iref_max_ua: f64,
    pub iref_code: u32,
    pub switch_fraction_max: f64,
    pub gate_fraction_max: f64,
    /// Wiring in series with each trimmed element, MSB first, in ohms
    #[serde(default)]
    pub wire_ohm: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TrimRow {
    pub element: String,
    pub range_down_lsb: f64,
    pub range_up_lsb: f64,
    pub step_max_lsb: f64,
    pub monotonic: bool,
}

/// One sized design
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Design {
    pub config: String,
    pub unit_ohm: f64,
    pub unit: Strip,
    /// Rows of strips in the trim block
    pub trim_rows: usize,
    pub network: Network,
    /// Trim range each bank was drawn for at the typical case, MSB first
    pub design_range_lsb: Vec<f64>,
    /// Untrimmed error of each trimmed element against its target, one sigma
    pub untrimmed_sigma_lsb: Vec<f64>,
}

/// What `cumin size` writes
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sizing {
    pub design: Design,
    pub area: area::AreaEstimate,
    pub cases: Vec<CaseFigures>,
    pub cases_without_body_tc: Vec<CaseFigures>,
    pub yields: Vec<YieldRow>,
    pub coefficient: f64,
    /// Body temperature coefficient of the nominal card, per kelvin
    pub body_tc1: f64,
    pub samples: usize,
    pub seed: u64,
    /// Unit resistances and trim rows of the search not kept, with the reason for each
    pub rejected: Vec<(f64, usize, String)>,
    /// Weight of each trimmed element at every trim code, MSB first
    pub trim_tables: Vec<TrimTable>,
}

/// Weight of one trimmed element against its trim code at one case, in LSB of that case
///
/// The linearity bench reads it to compute each loop's start code.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TrimTable {
    pub element: String,
    pub case: String,
    pub weight_lsb: Vec<f64>,
}

impl Sizing {
    /// Read what `cumin size` wrote; a missing or garbled file is an error
    pub fn read(path: &std::path::Path) -> Result<Sizing, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e} (run cumin size first)", path.display()))?;
        toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn write(&self, path: &std::path::Path) -> Result<(), String> {
        if let Some(dir) = path.parent() {
            std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
        }
        let text = toml::to_string(self).map_err(|e| e.to_string())?;
        std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
    }
}

/// Modelled yield at one case, as the sizing file holds it
pub type YieldRow = YieldFigures;

/// Drawn wiring of each trimmed element of a design, MSB first, by layer
pub type DrawnWiring<'a> = dyn Fn(&Design) -> Result<Vec<Vec<WirePart>>, String> + Sync + 'a;

/// Passes of drawing and sizing in which the wiring must settle
pub const WIRING_PASSES: usize = 6;

/// Sizer context: the specification, its limits and cases, and the kit
pub struct Sizer<'a> {
    pub spec: &'a DacSpec,
    pub limits: &'a Limits,
    pub corners: &'a Corners,
    pub kit: &'a Kit,
    /// Wiring of the drawn DAC; without it the trimmed elements carry no wiring
    pub wiring: Option<&'a DrawnWiring<'a>>,
}

impl Sizer<'_> {
    /// Every case, the corners' own cases first
    pub fn cases(&self) -> Vec<Case> {
        self.corners.cases()
    }

    pub fn typical_index(cases: &[Case]) -> Result<usize, String> {
        cases
            .iter()
            .position(|c| c.corner == "tt" && c.temp_c == 27.0 && c.vdd == 1.8)
            .ok_or_else(|| "no typical case (tt, 27 C, 1.8 V) among the cases".to_string())
    }

    /// Size every element for one unit resistance, with the wiring of its own drawing
    ///
    /// The design is drawn, its wiring taken and the elements sized again with it
    /// until the drawn wiring of every trimmed element lies within one trim step
    /// of the wiring it was sized with. The strips of the trim block are packed
    /// into rows by length, so a small change of R_C1 can move a route and the
    /// wiring need not settle closer. The design keeps the wiring of its own
    /// drawing, so its figures hold what is left over.
    pub fn design(&self, unit_ohm: f64, trim_rows: usize) -> Result<Design, String> {
        let count = usize::from(self.spec.trimmed_elements);
        let mut assumed: Vec<Vec<WirePart>> = vec![Vec::new(); count];
        let mut design = self.design_with(unit_ohm, trim_rows, &assumed)?;
        let Some(wiring_of) = self.wiring else {
            return Ok(design);
        };
        let cases = self.cases();
        let typical = Sizer::typical_index(&cases)?;
        let model = self.kit.models(&cases[typical..=typical], false)?.remove(0);
        let mid = 1u32 << (self.spec.trim_bits - 1);
        let total = |parts: &[WirePart]| parts.iter().map(|p| p.ohm).sum::<f64>();
        let mut worst = (f64::INFINITY, String::new());
        for _ in 0..WIRING_PASSES {
            let drawn = wiring_of(&design)?;
            if drawn.len() != count {
                return Err(format!("the drawing gives the wiring of {} trimmed elements, not {count}", drawn.len()));
            }

            // Compare each element's drawn wiring with what it was sized for, in its own trim steps
            worst = (0.0, String::new());
            for ((element, now), before) in design.network.trimmed.iter().zip(&drawn).zip(&assumed) {
                let step = design::element_ohms(element, &model).total(mid, true) * self.spec.sizing.step_lsb / element.weight_lsb;
                let off = (total(now) - total(before)).abs() / step;
                if off > worst.0 {
                    worst = (off, format!("{} by {:.1} ohm", element.name, (total(now) - total(before)).abs()));
                }
            }
            if worst.0 <= 1.0 {
                for (element, parts) in design.network.trimmed.iter_mut().zip(drawn) {
                    element.wiring = parts;
                }
                return Ok(design);
            }
            design = self.design_with(unit_ohm, trim_rows, &drawn)?;
            assumed = drawn;
        }
        Err(format!(
            "the drawn wiring does not settle within one trim step in {WIRING_PASSES} passes at {:.0} kohm with {trim_rows} rows (last off {}, {:.2} steps)",
            unit_ohm / 1e3,
            worst.1,
            worst.0
        ))
    }

    /// Size every element for one unit resistance with the given wiring of each trimmed element, MSB first
    pub fn design_with(&self, unit_ohm: f64, trim_rows: usize, wiring: &[Vec<WirePart>]) -> Result<Design, String> {
        let spec = self.spec;
        let cases = self.cases();
        let models = self.kit.models(&cases, true)?;
        let typical = Sizer::typical_index(&cases)?;
        let design_model = self.kit.models(&cases[typical..=typical], false)?.remove(0);
        let inputs = Inputs {
            spec,
            card: &self.kit.nominal,
            cases: &models,
            typical,
            design: &design_model,
            coefficient: self.kit.coefficient,
            unit_ohm,
            trim_rows,
            msb_range_limit_lsb: self.limits.trim_down_lsb.max(self.limits.trim_up_lsb),
            step_limit_lsb: self.limits.trim_step_lsb,
        };
        let unit = strip_for(&self.kit.nominal, spec.unit_width, unit_ohm)?;
        let base = leg_switch(&inputs, &[unit, unit]);
        let scaled = |m: u32| Fingers { nmos: base.nmos * m, pmos: base.pmos * m };
        let nb = spec.binary_bits;
        let nt = spec.trimmed_elements;

        // Untrimmed binary elements and the redundant one
        let mut untrimmed = Vec::new();
        for i in nt..nb {
            let parallel = 2 << (nb - 1 - i);
            let weight = f64::from(spec.msb_weight() >> i);
            untrimmed.push(unit_element(&element_name(spec, i), weight, unit, parallel, scaled(1 << (nb - i))));
        }
        let redundant = unit_element("redundant", f64::from(spec.redundant_weight_lsb), unit, 2, scaled(2));
        let ladder = Ladder { unit, bits: u32::from(spec.ladder_bits), switch: base };
        let template = Network { trimmed: vec![], untrimmed: untrimmed.clone(), redundant: redundant.clone(), ladder: ladder.clone() };

        // Trimmed elements, lowest first, each against the elements below it
        let mut trimmed: Vec<TrimmedElement> = Vec::new();
        let mut ranges = Vec::new();
        let mut sigmas = Vec::new();
        for i in (0..nt).rev() {
            let weight = f64::from(spec.msb_weight() >> i);
            let ohm = spec.binary_ohm(unit_ohm, i);
            let switch = scaled(1 << (nb - i));
            // The MSB's range holds the locked trim rows; the others hold their own error
            let floor = if i == 0 { self.limits.trim_down_lsb.max(self.limits.trim_up_lsb) } else { 0.0 };
            let name = element_name(spec, i);
            let target_sigma = self.target_sigma(&untrimmed, &redundant, i);
            let wire = wiring.get(usize::from(i)).ok_or_else(|| format!("{name}: no wiring"))?;

            // Each grid of R_C1 and R_C2 with the range it then needs; the smallest sites win
            let mut best: Option<(f64, TrimmedElement, f64, f64)> = None;
            let mut last_error = String::new();
            for grid in 1..=design::MAX_GRID {
                match self.trimmed_for_grid(&inputs, &template, &name, weight, ohm, switch, wire, floor, grid, target_sigma) {
                    Ok((element, range, sigma)) => {
                        let row = design::trim_strip_max_um(inputs.card.length_for_um(spec.unit_width, unit_ohm).map_err(|e| e.to_string())?, trim_rows);
                        let area = design::site_area(&element, row);
                        if best.as_ref().is_none_or(|b| area < b.0) {
                            best = Some((area, element, range, sigma));
                        }
                    }
                    Err(e) => last_error = e,
                }
            }
            let (_, element, range, sigma) = best.ok_or(last_error)?;
            ranges.push(range);
            sigmas.push(sigma);
            trimmed.insert(0, element);
        }
        ranges.reverse();
        sigmas.reverse();
        Ok(Design {
            config: spec.name.to_string(),
            unit_ohm,
            unit,
            trim_rows,
            network: Network { trimmed, untrimmed, redundant, ladder },
            design_range_lsb: ranges,
            untrimmed_sigma_lsb: sigmas,
        })
    }

    /// A trimmed element on one grid of R_C1 and R_C2 strips, with the range it needs
    ///
    /// The range starts at the floor and grows until it holds the untrimmed error
    /// beyond the offset at every case.
    #[allow(clippy::too_many_arguments)]
    fn trimmed_for_grid(
        &self,
        inputs: &Inputs,
        template: &Network,
        name: &str,
        weight: f64,
        ohm: f64,
        switch: Fingers,
        wire: &[WirePart],
        floor: f64,
        grid: u32,
        target_sigma: f64,
    ) -> Result<(TrimmedElement, f64, f64), String> {
        let spec = self.spec;
        let typical = inputs.typical;
        let mut range = if floor > 0.0 { spec.sizing.msb_range_lsb.max(floor) } else { spec.sizing.step_lsb * 10.0 };
        let mut element = trimmed_element(inputs, name, weight, ohm, switch, range, grid, true, wire)?.0;
        let mut sigma = self.element_sigma(&element, &inputs.cases[typical], target_sigma);
        for _ in 0..12 {
            let need = (spec.sizing.range_sigmas * sigma).max(floor);
            let worst = self.range_shortfall(template, &element, inputs.cases, need);
            if worst <= 1.0 {
                return Ok((element, range, sigma));
            }
            range *= worst * 1.02;
            element = trimmed_element(inputs, name, weight, ohm, switch, range, grid, true, wire)?.0;
            sigma = self.element_sigma(&element, &inputs.cases[typical], target_sigma);
        }
        Err(format!("{name}: the trim range does not settle on a {grid} x {grid} grid"))
    }

    /// One-sigma error in LSB of the sum that trimmed element i is calibrated against
    ///
    /// Every trimmed element below i has been calibrated onto the untrimmed part,
    /// so the sum holds that part's error 2^(k) times for k elements between.
    fn target_sigma(&self, untrimmed: &[model::UnitElement], redundant: &model::UnitElement, i: u8) -> f64 {
        let a = self.kit.coefficient;
        let mut variance = 0.0;
        for e in untrimmed.iter().chain(std::iter::once(redundant)) {
            let units = f64::from(e.series * e.parallel);
            let rel = a / e.unit.area_um2().sqrt() / units.sqrt();
            variance += (e.weight_lsb * rel).powi(2);
        }
        let between = self.spec.trimmed_elements - 1 - i;
        f64::from(1u32 << between) * variance.sqrt()
    }

    /// One-sigma untrimmed error of a trimmed element at mid-code against its target, in LSB
    pub fn element_sigma(&self, element: &TrimmedElement, model: &CaseModel, target_sigma: f64) -> f64 {
        let a = self.kit.coefficient;
        let ohms = design::element_ohms(element, model);
        let bits = self.spec.trim_bits;
        let mid = 1u32 << (bits - 1);
        let total = ohms.total(mid, true);
        let mut g = 1.0 / ohms.rc2;
        let mut branch_var = 0.0;
        for (b, (i, (s, gh, _))) in element.branches.iter().zip(ohms.branches.iter().enumerate()) {
            if mid >> i & 1 == 1 {
                let gb = 1.0 / (s + gh);
                g += gb;
                let area: f64 = b.segments.iter().map(Strip::area_um2).sum::<f64>() * f64::from(b.copies);
                branch_var += (gb * s / (s + gh) * a / area.sqrt()).powi(2);
            }
        }
        let x = 1.0 / g;
        let grid_area = |s: &Strip, series: u32, parallel: u32| s.area_um2() * f64::from(series * parallel);
        let rc1 = ohms.rc1 * a / grid_area(&element.rc1, element.rc1_series(), element.rc1_grid).sqrt();
        let rc2_g = a / ohms.rc2 / grid_area(&element.rc2, element.rc2_series(), element.rc2_grid).sqrt();
        let bank = x * x * (rc2_g * rc2_g + branch_var).sqrt();
        let rel = (rc1 * rc1 + bank * bank).sqrt() / total;
        ((element.weight_lsb * rel).powi(2) + target_sigma.powi(2)).sqrt()
    }

    /// How far short the element's trim range falls at its worst case, as a ratio
    ///
    /// At each case the range towards the target must cover the offset of the
    /// mid-code weight from the target plus `need` LSB, in the LSB of that case.
    fn range_shortfall(&self, base: &Network, element: &TrimmedElement, models: &[CaseModel], need: f64) -> f64 {
        let bits = usize::from(self.spec.trim_bits);
        let mid = 1u32 << (bits - 1);
        let top = top_code(bits);
        let network = Network { trimmed: vec![element.clone()], ..base.clone() };
        let mut worst: f64 = 0.0;
        for m in models {
            let dac = network.resolve(m, &mut Nominal);
            let currents = Currents::new(&dac);
            let w = |c: u32| currents.trimmed_swing(0, c) / currents.lsb();
            let offset = w(mid) - element.weight_lsb;
            let down = w(mid) - w(0);
            let up = w(top) - w(mid);
            worst = worst.max((need + offset.max(0.0)) / down).max((need + (-offset).max(0.0)) / up);
        }
        worst
    }

    /// Figures of the nominal design at every case
    pub fn evaluate(&self, design: &Design, body_tc: bool) -> Result<Vec<CaseFigures>, String> {
        let cases = self.cases();
        let models = self.kit.models(&cases, body_tc)?;
        let bits = usize::from(self.spec.trim_bits);
        let mid = 1u32 << (bits - 1);
        let network = &design.network;
        let mut out = Vec::new();
        for m in &models {
            let dac = network.resolve(m, &mut Nominal);
            let currents = Currents::new(&dac);
            let cal = calibrate(&currents, bits, mid);
            let lin = linearity(&transfer(&currents, &cal.codes));
            let untrimmed = linearity(&transfer(&currents, &vec![mid; network.trimmed.len()]));
            let trim = network
                .trimmed
                .iter()
                .enumerate()
                .map(|(i, t)| {
                    let f = trim_figures(&currents, i, t.weight_lsb, bits);
                    TrimRow {
                        element: t.name.clone(),
                        range_down_lsb: f.range_down_lsb,
                        range_up_lsb: f.range_up_lsb,
                        step_max_lsb: f.step_max_lsb,
                        monotonic: f.monotonic,
                    }
                })
                .collect();
            let (iref, iref_code) = worst_reference(&currents, &cal.codes);
            out.push(CaseFigures {
                case: m.case.label(),
                body_tc,
                lsb_na: currents.lsb() * 1e9,
                trim_codes: cal.codes.clone(),
                saturated: cal.any_saturated(),
                dnl_lsb: lin.dnl_lsb,
                inl_lsb: lin.inl_lsb,
                dnl_untrimmed_lsb: untrimmed.dnl_lsb,
                trim,
                iref_max_ua: iref * 1e6,
                iref_code,
                switch_fraction_max: switch_fraction(network, m),
                gate_fraction_max: gate_fraction(network, m),
                wire_ohm: network.trimmed.iter().map(|t| model::wiring_at(&t.wiring, m)).collect(),
            });
        }
        let _ = top_code;
        Ok(out)
    }

    /// Weight Monte Carlo at the given cases
    pub fn yields(&self, design: &Design, cases: &[Case]) -> Result<Vec<YieldRow>, String> {
        let models = self.kit.models(cases, true)?;
        let need = (self.limits.yield_mean * self.limits.yield_samples as f64).ceil() as usize;
        let run = YieldRun {
            coefficient: self.kit.coefficient,
            samples: self.spec.sizing.samples,
            seed: self.spec.sizing.seed,
            bank_bits: usize::from(self.spec.trim_bits),
            dnl_limit: self.limits.dnl_lsb,
            inl_limit: self.limits.inl_lsb,
            need,
            of: self.limits.yield_samples,
        };
        Ok(yield_at(&design.network, &models, &run))
    }

    /// The unit resistance of least area among those whose design meets current, trim and yield at every case
    ///
    /// Every unit value of the search is sized; the Monte Carlo runs only for a
    /// design smaller than the best one so far.
    pub fn size(&self, progress: &mut dyn FnMut(&str)) -> Result<Sizing, String> {
        let t = &self.spec.sizing;
        let mut rejected = Vec::new();
        let corner_cases: Vec<Case> = self.corners.corners.clone();
        let all = self.cases();
        progress(&format!(
            "{:>10} {:>5} {:>10} {:>9} {:>9} {:>9} {:>9} {:>11}",
            "unit kohm", "rows", "area um2", "iref uA", "range", "step", "dnl", "yield 38/40"
        ));
        let count = ((t.unit_last_ohm - t.unit_first_ohm) / t.unit_step_ohm + 1e-6).floor() as usize + 1;
        let mut best: Option<Sizing> = None;
        for k in 0..count {
            let unit_ohm = t.unit_first_ohm + k as f64 * t.unit_step_ohm;
            for rows in design::TRIM_ROWS {
                let bound = best.as_ref().map(|b| (b.area.total_um2, b.design.unit_ohm));
                match self.attempt(unit_ohm, rows, bound, &corner_cases, &all, progress) {
                    Ok(sizing) => {
                        if let Some(previous) = best.take() {
                            rejected.push((
                                previous.design.unit_ohm,
                                previous.design.trim_rows,
                                format!(
                                    "{:.0} um2, larger than at {:.0} kohm with {rows} rows",
                                    previous.area.total_um2,
                                    unit_ohm / 1e3
                                ),
                            ));
                        }
                        best = Some(sizing);
                    }
                    Err(reason) => rejected.push((unit_ohm, rows, reason)),
                }
            }
        }
        match best {
            Some(mut sizing) => {
                rejected.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
                sizing.rejected = rejected;
                sizing.trim_tables = trim_tables(self, &sizing.design)?;
                Ok(sizing)
            }
            None => {
                let last = rejected
                    .last()
                    .map(|(u, rows, r)| format!("{:.0} kohm with {rows} rows: {r}", u / 1e3))
                    .unwrap_or_default();
                Err(format!(
                    "{}: no unit resistance from {:.0} to {:.0} kohm meets the specification; the last tried failed at {last}",
                    self.spec.name,
                    t.unit_first_ohm / 1e3,
                    t.unit_last_ohm / 1e3
                ))
            }
        }
    }

    fn attempt(
        &self,
        unit_ohm: f64,
        rows: usize,
        bound: Option<(f64, f64)>,
        corner_cases: &[Case],
        all: &[Case],
        progress: &mut dyn FnMut(&str),
    ) -> Result<Sizing, String> {
        let design = self.design(unit_ohm, rows)?;
        let area = area::estimate(self.spec, &design)?;
        let cases = self.evaluate(&design, true)?;
        let iref = cases.iter().map(|c| c.iref_max_ua).fold(0.0, f64::max);
        let range = cases
            .iter()
            .map(|c| c.trim[0].range_down_lsb.min(c.trim[0].range_up_lsb))
            .fold(f64::INFINITY, f64::min);
        let step = cases.iter().map(|c| c.trim[0].step_max_lsb).fold(0.0, f64::max);
        let dnl = cases.iter().map(|c| c.dnl_lsb).fold(0.0, f64::max);
        let line = |y: &str| {
            format!(
                "{:>10.0} {:>5} {:>10.0} {:>9.1} {:>9.2} {:>9.3} {:>9.3} {:>11}",
                unit_ohm / 1e3,
                rows,
                area.total_um2,
                iref,
                range,
                step,
                dnl,
                y
            )
        };
        if let Some((best_area, best_unit)) = bound {
            if area.total_um2 >= best_area {
                progress(&line("-"));
                return Err(format!(
                    "{:.0} um2, not smaller than the {best_area:.0} um2 at {:.0} kohm",
                    area.total_um2,
                    best_unit / 1e3
                ));
            }
        }
        if iref > self.spec.current_budget_ua.min(self.limits.iref_ua) {
            progress(&line("-"));
            return Err(format!("reference current {iref:.1} uA over the budget"));
        }
        if range < self.limits.trim_down_lsb.max(self.limits.trim_up_lsb) {
            progress(&line("-"));
            return Err(format!("MSB trim range {range:.2} LSB under the limit"));
        }
        if step > self.limits.trim_step_lsb {
            progress(&line("-"));
            return Err(format!("MSB trim step {step:.3} LSB over the limit"));
        }
        let quick = self.yields(&design, corner_cases)?;
        let worst_quick = quick.iter().map(|y| y.chance).fold(1.0, f64::min);
        if worst_quick < self.spec.sizing.yield_chance {
            progress(&line(&format!("{worst_quick:.3}")));
            let case = quick.iter().find(|y| y.chance == worst_quick).map(|y| y.case.clone()).unwrap_or_default();
            return Err(format!("modelled chance of 38 of 40 is {worst_quick:.4} at {case}"));
        }
        let yields = self.yields(&design, all)?;
        let worst = yields.iter().map(|y| y.chance).fold(1.0, f64::min);
        progress(&line(&format!("{worst:.3}")));
        if worst < self.spec.sizing.yield_chance {
            let case = yields.iter().find(|y| y.chance == worst).map(|y| y.case.clone()).unwrap_or_default();
            return Err(format!("modelled chance of 38 of 40 is {worst:.4} at {case}"));
        }
        let cases_without_body_tc = self.evaluate(&design, false)?;
        Ok(Sizing {
            design,
            area,
            cases,
            cases_without_body_tc,
            yields,
            coefficient: self.kit.coefficient,
            body_tc1: self.kit.nominal.body_tc1(),
            samples: self.spec.sizing.samples,
            seed: self.spec.sizing.seed,
            rejected: Vec::new(),
            trim_tables: Vec::new(),
        })
    }
}

/// Step tables of every trimmed element at the typical case, as ngspice runs it
pub fn trim_tables(sizer: &Sizer, design: &Design) -> Result<Vec<TrimTable>, String> {
    let cases = sizer.cases();
    let typical = Sizer::typical_index(&cases)?;
    let model = sizer.kit.models(&cases[typical..=typical], false)?.remove(0);
    let dac = design.network.resolve(&model, &mut Nominal);
    let currents = Currents::new(&dac);
    let top = top_code(usize::from(sizer.spec.trim_bits));
    Ok(design
        .network
        .trimmed
        .iter()
        .enumerate()
        .map(|(i, t)| TrimTable {
            element: t.name.clone(),
            case: model.case.label(),
            weight_lsb: (0..=top).map(|c| currents.trimmed_swing(i, c) / currents.lsb()).collect(),
        })
        .collect())
}

/// Control-section lines of the step tables for the linearity bench
///
/// Trim word n holds the element n places above the lowest trimmed one, so the
/// vectors are named by word: table_0 is the lowest trimmed element.
pub fn table_include(config: &str, tables: &[TrimTable]) -> Result<String, String> {
    let mut text = format!(
        "* Trim step tables of {config}\n* Written by cumin size with build/{config}/sizing.toml; do not edit.\n\n"
    );
    for (word, table) in tables.iter().rev().enumerate() {
        if table.weight_lsb.iter().any(|w| !w.is_finite() || *w <= 0.0) {
            return Err(format!("the step table of {} holds a weight that is not positive", table.element));
        }
        let values: Vec<String> = table.weight_lsb.iter().map(|w| format!("{w:.9e}")).collect();
        text += &format!("* {} at {}, LSB at codes 0 to {}\n", table.element, table.case, values.len() - 1);
        text += &format!("compose table_{word} values {}\n", values.join(" "));
    }
    Ok(text)
}

/// Name of binary element i, 0 being the MSB
pub fn element_name(_spec: &DacSpec, i: u8) -> String {
    if i == 0 { "msb".into() } else { format!("msb{i}") }
}

/// Largest current from VREFP over every code, the redundant bit included
pub fn worst_reference(currents: &Currents, trims: &[u32]) -> (f64, u32) {
    let nb = currents.dac.trimmed.len() + currents.dac.fixed.len();
    let ladder_bits = currents.dac.legs.len();
    let mut worst = (f64::NEG_INFINITY, 0);
    for b in 0..1u32 << nb {
        let states: Vec<bool> = (0..nb).map(|i| b >> (nb - 1 - i) & 1 == 1).collect();
        for l in 0..1u32 << ladder_bits {
            let i = currents.reference(&states, l, trims);
            if i > worst.0 {
                worst = (i, b << ladder_bits | l);
            }
        }
    }
    worst
}

/// Largest switch on-resistance over its element, every element and leg, at one case
pub fn switch_fraction(network: &Network, model: &CaseModel) -> f64 {
    let dac = network.resolve(model, &mut Nominal);
    let mut worst: f64 = 0.0;
    for (r, high, low) in &dac.fixed {
        worst = worst.max(high.max(*low) / r);
    }
    // Take each trimmed element as its resistors alone, without the off gates' current
    for t in &dac.trimmed {
        let r = t.open_total(1 << (t.branches.len() - 1), true) - t.switch_high;
        worst = worst.max(t.switch_high.max(t.switch_low) / r);
    }
    for leg in &dac.legs {
        worst = worst.max(dac.leg_switch_high.max(dac.leg_switch_low) / leg);
    }
    worst.max(dac.termination_switch / dac.termination)
}

/// Largest trim-gate on-resistance over its branch string, at one case
pub fn gate_fraction(network: &Network, model: &CaseModel) -> f64 {
    let dac = network.resolve(model, &mut Nominal);
    let mut worst: f64 = 0.0;
    for t in &dac.trimmed {
        for (s, gh, gl) in &t.branches {
            worst = worst.max(gh.max(*gl) / s);
        }
    }
    worst
}
