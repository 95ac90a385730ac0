// Unit resistor against ngspice

mod common;

use std::process::Command;

use cumin_ladder::configs;
use cumin_ladder::kit::{ResCorner, XhighCard};

/// Unit resistance printed by the deck
fn figure(output: &str, name: &str) -> Result<f64, String> {
    common::parse_figures(output, &[name]).map(|values| values[0])
}

#[test]
fn unit_matches_an_operating_point() {
    let spec = configs::adc10::config().dac;
    let card = XhighCard::from_env(ResCorner::Nominal).expect("PDK_ROOT must hold sky130A");
    let length = card.length_for_nm(spec.unit_width, spec.unit_resistance_ohm).unwrap();
    let l_um = f64::from(length) / 1000.0;
    let predicted = card.resistance_ohm(spec.unit_width, l_um);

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
