// Unit resistor against ngspice

mod common;

use std::process::Command;

use std::path::Path;

use cumin_ladder::configs;
use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::sizer::Sizing;

/// Unit resistance printed by the deck
fn figure(output: &str, name: &str) -> Result<f64, String> {
    common::parse_figures(output, &[name]).map(|values| values[0])
}

#[test]
fn unit_matches_an_operating_point() {
    let spec = configs::adc10::config().dac;
    let card = XhighCard::from_env(ResCorner::Nominal).expect("PDK_ROOT must hold sky130A");
    let sizing = Sizing::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/adc10/sizing.toml"))
        .expect("the sizing must be built first (make sizing)");
    let length = card.length_for_nm(spec.unit_width, sizing.design.unit_ohm).unwrap();
    let l_um = f64::from(length) / 1000.0;
    assert_eq!(l_um, sizing.design.unit.length_um, "sizing and card disagree on the unit length");
    let predicted = card.resistance_ohm(spec.unit_width, l_um);
    assert!((predicted / sizing.design.unit_ohm - 1.0).abs() < 1e-4, "drawn unit {predicted} ohm");

    // Write the deck: 50 mV across one unit, body at 0 V, so the voltage terms vanish
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let dir = common::run_folder("unit_resistance", "tt");
    let deck = format!(
        "* unit resistor operating point
.lib \"{root}/sky130A/libs.tech/combined/sky130.lib.spice\" tt
.temp 27
Vtop top 0 0.05
Xunit top 0 0 {device} l={l_um}
.control
set num_threads=1
op
let unit_ohm = 0.05 / abs(i(vtop))
echo \"unit_ohm = $&unit_ohm\"
.endc
.end
",
        device = spec.unit_width.device()
    );
    std::fs::write(dir.join("unit.sp"), deck).unwrap();

    // Run ngspice in the folder
    let out = Command::new("ngspice")
        .args(["-b", "unit.sp"])
        .current_dir(&dir)
        .output()
        .expect("ngspice must be installed");
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "ngspice failed: {}", String::from_utf8_lossy(&out.stderr));
    let simulated = figure(&text, "unit_ohm").unwrap();
    println!("unit l = {l_um} um: card {predicted:.1} ohm, ngspice {simulated:.1} ohm at tt, 27 C");

    // Agree within 0.05%
    assert!((simulated / predicted - 1.0).abs() < 5e-4);
}

#[test]
fn figure_parser_refuses_bad_output() {
    assert_eq!(figure("unit_ohm = 2.0e5\n", "unit_ohm").unwrap(), 2.0e5);
    assert!(figure("", "unit_ohm").is_err());
    assert!(figure("unit_ohm = nan\n", "unit_ohm").is_err());
    assert!(figure("unit_ohm = \n", "unit_ohm").is_err());
    assert!(figure("unit_ohm = 3 ohm\n", "unit_ohm").is_err());
}

#[test]
fn array_unit_row_follows_the_sizing() {
    // The stretch row's bounds are the sized unit within 5%, written by hand
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let sizing = Sizing::read(&root.join("build/adc10/sizing.toml")).expect("the sizing must be built first");
    let text = std::fs::read_to_string(root.join("signoff/dac_adc10.toml")).unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let row = config["spec"]
        .as_array()
        .unwrap()
        .iter()
        .find(|r| r["name"].as_str() == Some("array_unit"))
        .expect("no array_unit row");
    let bound = |key: &str| row[key].as_float().or_else(|| row[key].as_integer().map(|v| v as f64)).unwrap();
    let unit_kohm = sizing.design.unit_ohm / 1e3;
    eprintln!("array_unit row {} to {} kohm, sized unit {unit_kohm} kohm", bound("min"), bound("max"));
    assert!((bound("min") - 0.95 * unit_kohm).abs() < 1e-6, "min {} is not 95% of {unit_kohm}", bound("min"));
    assert!((bound("max") - 1.05 * unit_kohm).abs() < 1e-6, "max {} is not 105% of {unit_kohm}", bound("max"));
}
