// adc10 configuration

use crate::spec::{Config, DacSpec, RegfileSpec, XhighWidth};

pub fn config() -> Config {
    Config {
        dac: DacSpec {
            name: "adc10",
            resolution_bits: 10,
            binary_bits: 4,
            ladder_bits: 6,
            redundant_weight_lsb: 64,
            trimmed_elements: 3,
            trim_bits: 8,
            vref_v: 1.8,
            current_budget_ua: 250.0,
            // Plan value until the sizer chooses it
            unit_resistance_ohm: 200e3,
            unit_width: XhighWidth::W1p41,
        },
        regfile: RegfileSpec {
            words: 8,
            bits: 8,
            static_words: 3,
        },
    }
}
