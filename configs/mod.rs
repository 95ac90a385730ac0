// Configurations

pub mod adc10;

use crate::spec::Config;

/// Look up a configuration by name
pub fn by_name(name: &str) -> Option<Config> {
    match name {
        "adc10" => Some(adc10::config()),
        _ => None,
    }
}

/// Names of every configuration
pub const NAMES: &[&str] = &["adc10"];
