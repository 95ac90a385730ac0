// Converter specification

use std::fmt;

/// Drawn widths of res_xhigh_po that the kit characterises
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum XhighWidth {
    W0p35,
    W0p69,
    W1p41,
    W2p85,
    W5p73,
}

impl XhighWidth {
    pub fn microns(self) -> f64 {
        match self {
            XhighWidth::W0p35 => 0.35,
            XhighWidth::W0p69 => 0.69,
            XhighWidth::W1p41 => 1.41,
            XhighWidth::W2p85 => 2.85,
            XhighWidth::W5p73 => 5.73,
        }
    }

    /// Width in database units of 1 nm
    pub fn nanometres(self) -> i32 {
        (self.microns() * 1000.0).round() as i32
    }

    /// Name of the kit's fixed-width subcircuit
    pub fn device(self) -> &'static str {
        match self {
            XhighWidth::W0p35 => "sky130_fd_pr__res_xhigh_po_0p35",
            XhighWidth::W0p69 => "sky130_fd_pr__res_xhigh_po_0p69",
            XhighWidth::W1p41 => "sky130_fd_pr__res_xhigh_po_1p41",
            XhighWidth::W2p85 => "sky130_fd_pr__res_xhigh_po_2p85",
            XhighWidth::W5p73 => "sky130_fd_pr__res_xhigh_po_5p73",
        }
    }
}

/// Hybrid binary/R-2R DAC with one redundant element
#[derive(Clone, Debug, PartialEq)]
pub struct DacSpec {
    pub name: &'static str,
    pub resolution_bits: u8,
    pub binary_bits: u8,
    pub ladder_bits: u8,
    pub redundant_weight_lsb: u32,
    pub trimmed_elements: u8,
    pub trim_bits: u8,
    /// VREFP at the nominal supply. The sizer takes VREFP = VDD at every case.
    pub vref_v: f64,
    pub current_budget_ua: f64,
    pub unit_width: XhighWidth,
    pub sizing: SizingTargets,
}

/// Design targets and search bounds of the sizer
///
/// These are design choices, not limits of the specification, which the sizer
/// reads from the locked limits file.
#[derive(Clone, Debug, PartialEq)]
pub struct SizingTargets {
    /// Unit resistances tried, lowest first: first, last and step, in ohms
    pub unit_first_ohm: f64,
    pub unit_last_ohm: f64,
    pub unit_step_ohm: f64,
    /// Largest on-resistance of an element or leg switch over its element, at the worst case
    pub switch_fraction: f64,
    /// Largest on-resistance of a trim gate over its branch, at the worst case
    pub gate_fraction: f64,
    /// Trim range of the MSB weight about its target at the typical case, in LSB
    pub msb_range_lsb: f64,
    /// Largest trim step at the typical case, in LSB
    pub step_lsb: f64,
    /// Sigmas of untrimmed error that every trim range must hold beyond the systematic offset
    pub range_sigmas: f64,
    /// Sigmas of bank mismatch at which every carry step must stay within the step limit
    pub carry_sigmas: f64,
    /// Largest one-sigma mismatch of a carry step, in that step's own nominal size
    pub carry_sigma_steps: f64,
    /// Chance of the yield row's pass count that the weight Monte Carlo must reach at every case
    pub yield_chance: f64,
    pub samples: usize,
    pub seed: u64,
}

/// Trim-code register file
#[derive(Clone, Debug, PartialEq)]
pub struct RegfileSpec {
    pub words: u8,
    pub bits: u8,
    pub static_words: u8,
}

/// One configuration: a DAC and the register file that holds its trims
#[derive(Clone, Debug, PartialEq)]
pub struct Config {
    pub dac: DacSpec,
    pub regfile: RegfileSpec,
}

/// Reason a configuration cannot be built
#[derive(Clone, Debug, PartialEq)]
pub struct SpecError(pub String);

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "invalid configuration: {}", self.0)
    }
}

impl std::error::Error for SpecError {}

fn refuse(text: String) -> Result<(), SpecError> {
    Err(SpecError(text))
}

impl DacSpec {
    /// Weight of the MSB in LSB
    pub fn msb_weight(&self) -> u32 {
        1 << (self.resolution_bits - 1)
    }

    /// Weights of the binary elements, MSB first
    pub fn binary_weights(&self) -> Vec<u32> {
        (0..self.binary_bits)
            .map(|i| self.msb_weight() >> i)
            .collect()
    }

    /// Weight of the lowest binary element
    pub fn lowest_binary_weight(&self) -> u32 {
        1 << self.ladder_bits
    }

    /// Weights of the ladder legs, top leg first
    pub fn ladder_weights(&self) -> Vec<u32> {
        (0..self.ladder_bits)
            .map(|i| 1 << (self.ladder_bits - 1 - i))
            .collect()
    }

    /// Nominal resistance of binary element i (0 for the MSB) for a unit resistance
    pub fn binary_ohm(&self, unit_ohm: f64, index: u8) -> f64 {
        unit_ohm * f64::from(1u32 << index) / f64::from(1u32 << (self.binary_bits - 1))
    }

    /// Bits of the DAC code, the redundant one included
    pub fn code_bits(&self) -> u8 {
        self.resolution_bits + 1
    }

    pub fn validate(&self) -> Result<(), SpecError> {
        // Structure
        if self.binary_bits == 0 {
            return refuse(format!("{}: at least one binary element is needed", self.name));
        }
        if self.ladder_bits == 0 {
            return refuse(format!("{}: the R-2R ladder needs at least one bit", self.name));
        }
        if self.resolution_bits > 16 {
            return refuse(format!(
                "{}: {} bits is beyond what a resistor DAC of this kind can match",
                self.name, self.resolution_bits
            ));
        }
        if self.resolution_bits != self.binary_bits + self.ladder_bits {
            return refuse(format!(
                "{}: resolution {} is not the sum of {} binary and {} ladder bits",
                self.name, self.resolution_bits, self.binary_bits, self.ladder_bits
            ));
        }

        // Redundant element position (Eqs. 5 and 6)
        let redundant = self.redundant_weight_lsb;
        if !redundant.is_power_of_two() {
            return refuse(format!(
                "{}: redundant weight {} LSB is not a power of two",
                self.name, redundant
            ));
        }
        if redundant > self.lowest_binary_weight() {
            return refuse(format!(
                "{}: the {}-bit ladder is too short for a redundant element of {} LSB; its top leg must carry half the redundant weight",
                self.name, self.ladder_bits, redundant
            ));
        }
        if redundant < self.lowest_binary_weight() {
            return refuse(format!(
                "{}: redundant weight {} LSB lies below the lowest binary element ({} LSB), where Eq. 5 places it",
                self.name,
                redundant,
                self.lowest_binary_weight()
            ));
        }

        // Trim
        if self.trimmed_elements == 0 {
            return refuse(format!("{}: at least the MSB must be trimmed", self.name));
        }
        if self.trimmed_elements > self.binary_bits {
            return refuse(format!(
                "{}: {} trimmed elements but only {} binary elements",
                self.name, self.trimmed_elements, self.binary_bits
            ));
        }
        if self.trim_bits == 0 {
            return refuse(format!("{}: the trim code needs at least one bit", self.name));
        }

        // Electrical
        if !(self.vref_v > 0.0 && self.vref_v.is_finite()) {
            return refuse(format!("{}: reference voltage {} V is not positive", self.name, self.vref_v));
        }
        if !(self.current_budget_ua > 0.0 && self.current_budget_ua.is_finite()) {
            return refuse(format!(
                "{}: current budget {} uA is not positive",
                self.name, self.current_budget_ua
            ));
        }
        let t = &self.sizing;
        if !(t.unit_first_ohm > 0.0 && t.unit_step_ohm > 0.0 && t.unit_last_ohm >= t.unit_first_ohm) {
            return refuse(format!(
                "{}: unit search from {} to {} ohm in steps of {} is empty",
                self.name, t.unit_first_ohm, t.unit_last_ohm, t.unit_step_ohm
            ));
        }
        for (name, value) in [
            ("switch fraction", t.switch_fraction),
            ("gate fraction", t.gate_fraction),
            ("MSB trim range", t.msb_range_lsb),
            ("trim step", t.step_lsb),
            ("range sigmas", t.range_sigmas),
            ("carry sigmas", t.carry_sigmas),
            ("carry sigma in steps", t.carry_sigma_steps),
            ("yield chance", t.yield_chance),
        ] {
            if !(value > 0.0 && value.is_finite()) {
                return refuse(format!("{}: sizing target {name} = {value} is not positive", self.name));
            }
        }
        if t.samples < 100 {
            return refuse(format!("{}: {} Monte Carlo samples are too few for a yield near 99%", self.name, t.samples));
        }
        Ok(())
    }
}

impl RegfileSpec {
    pub fn validate(&self) -> Result<(), SpecError> {
        if self.words == 0 || self.bits == 0 {
            return refuse(format!("register file of {} x {} holds nothing", self.words, self.bits));
        }
        if !self.words.is_power_of_two() {
            return refuse(format!("register file word count {} is not a power of two", self.words));
        }
        if self.static_words > self.words {
            return refuse(format!(
                "{} static trim words in a register file of {} words",
                self.static_words, self.words
            ));
        }
        Ok(())
    }
}

impl Config {
    pub fn validate(&self) -> Result<(), SpecError> {
        self.dac.validate()?;
        self.regfile.validate()?;

        // Trim words against the register file
        if self.dac.trim_bits > self.regfile.bits {
            return refuse(format!(
                "{}: trim width {} bits is wider than a register-file word of {} bits",
                self.dac.name, self.dac.trim_bits, self.regfile.bits
            ));
        }
        if self.dac.trimmed_elements > self.regfile.static_words {
            return refuse(format!(
                "{}: {} trimmed elements but the register file drives only {} static trim words",
                self.dac.name, self.dac.trimmed_elements, self.regfile.static_words
            ));
        }
        Ok(())
    }
}
