// adc10 configuration

use crate::spec::{Config, DacSpec, RegfileSpec, SizingTargets, XhighWidth};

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
            unit_width: XhighWidth::W1p41,
            sizing: SizingTargets {
                unit_first_ohm: 100e3,
                unit_last_ohm: 400e3,
                unit_step_ohm: 10e3,
                switch_fraction: 0.002,
                gate_fraction: 0.01,
                msb_range_lsb: 20.0,
                step_lsb: 0.3,
                range_sigmas: 5.0,
                carry_sigmas: 4.0,
                carry_sigma_steps: 1.0,
                yield_chance: 0.99,
                samples: 4000,
                seed: 1,
            },
        },
        regfile: RegfileSpec {
            words: 8,
            bits: 8,
            static_words: 3,
        },
    }
}
