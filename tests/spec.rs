// Configuration checks

use cumin_ladder::configs;
use cumin_ladder::spec::Config;

fn adc10() -> Config {
    configs::adc10::config()
}

/// Expect a refusal that names the problem
fn refused(name: &str, config: Config, words: &str) {
    let result = config.validate();
    println!("{name}: {result:?}");
    let error = result.expect_err(name).to_string();
    assert!(error.contains(words), "{name}: '{error}' does not say '{words}'");
}

#[test]
fn adc10_is_valid() {
    let config = adc10();
    config.validate().unwrap();
    assert_eq!(config.dac.code_bits(), 11);
    assert_eq!(config.dac.binary_weights(), vec![512, 256, 128, 64]);
    assert_eq!(config.dac.ladder_weights(), vec![32, 16, 8, 4, 2, 1]);
    for name in configs::NAMES {
        configs::by_name(name).unwrap().validate().unwrap();
    }
    assert!(configs::by_name("nokit").is_none());
}

#[test]
fn ladder_too_short_for_the_redundant_position() {
    let mut config = adc10();
    config.dac.binary_bits = 5;
    config.dac.ladder_bits = 5;
    refused("ladder of 5 bits", config, "too short");
}

#[test]
fn trim_wider_than_a_word() {
    let mut config = adc10();
    config.dac.trim_bits = 9;
    refused("trim of 9 bits", config, "wider than a register-file word");

    // Check the limit itself passes
    let mut config = adc10();
    config.dac.trim_bits = 8;
    config.validate().unwrap();
}

#[test]
fn more_trimmed_elements_than_static_words() {
    let mut config = adc10();
    config.dac.trimmed_elements = 4;
    refused("four trimmed elements", config, "static trim words");

    let mut config = adc10();
    config.dac.trimmed_elements = 5;
    refused("five trimmed elements", config, "binary elements");
}


#[test]
fn resolution_must_split_exactly() {
    let mut config = adc10();
    config.dac.resolution_bits = 11;
    refused("11 bits from 4 + 6", config, "not the sum");
}

#[test]
fn electrical_values_must_be_positive() {
    for (name, change) in [
        ("zero reference", (|c: &mut Config| c.dac.vref_v = 0.0) as fn(&mut Config)),
        ("negative budget", |c: &mut Config| c.dac.current_budget_ua = -1.0),
        ("nan switch share", |c: &mut Config| c.dac.sizing.switch_fraction = f64::NAN),
    ] {
        let mut config = adc10();
        change(&mut config);
        refused(name, config, "not positive");
    }
}

#[test]
fn sizer_search_and_samples() {
    let mut config = adc10();
    config.dac.sizing.unit_last_ohm = config.dac.sizing.unit_first_ohm - 1.0;
    refused("empty unit search", config, "is empty");

    // 100 samples is the least that is taken
    let mut config = adc10();
    config.dac.sizing.samples = 99;
    refused("99 samples", config, "too few");
    let mut config = adc10();
    config.dac.sizing.samples = 100;
    config.validate().unwrap();
}

#[test]
fn register_file_shape() {
    let mut config = adc10();
    config.regfile.words = 6;
    refused("six words", config, "power of two");

    let mut config = adc10();
    config.regfile.static_words = 9;
    refused("nine static words", config, "static trim words");
}

#[test]
fn carry_sigma_in_steps_must_be_positive() {
    for value in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        let mut config = adc10();
        config.dac.sizing.carry_sigma_steps = value;
        refused(&format!("carry sigma of {value} steps"), config, "carry sigma in steps");
    }
}
