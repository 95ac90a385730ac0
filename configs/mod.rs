// Configurations

pub mod adc10;

use crate::spec::{Config, DacSpec};

/// Look up a configuration by name
pub fn by_name(name: &str) -> Option<Config> {
    match name {
        "adc10" => Some(adc10::config()),
        _ => None,
    }
}

/// Names of every configuration
pub const NAMES: &[&str] = &["adc10"];

/// The reference paper's scheme for a converter: the MSB trimmed alone, and a
/// unit search wide enough for the matching that the untrimmed part then needs
pub fn msb_only(spec: &DacSpec) -> DacSpec {
    let mut study = spec.clone();
    study.trimmed_elements = 1;
    study.sizing.unit_last_ohm = 1.5e6;
    study.sizing.unit_step_ohm = 50e3;
    study
}
