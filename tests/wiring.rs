// Wiring in series with the trimmed elements

use std::fs;
use std::path::{Path, PathBuf};

use cumin_ladder::calibrate::netlist::{Kind, Netlist};
use cumin_ladder::calibrate::wiring::{self, Parts};
use cumin_ladder::calibrate;
use cumin_ladder::devices::{DeviceTable, SWITCH_FINGER_W_UM};
use cumin_ladder::kit::{Voltco, XhighCard};

const ELEMENTS: [&str; 3] = ["msb", "msb1", "msb2"];

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn read(relative: &str) -> String {
    let path = manifest_path(relative);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

/// Made-up card with no heads and no temperature or voltage terms, so that a
/// 1.41 um strip is 1000 ohm per um of length
fn plain_card() -> XhighCard {
    XhighCard {
        sheet_ohm: 1410.0,
        length_offset_um: 0.0,
        width_offset_um: 0.0,
        head_numerator: 0.0,
        head_width_term_um: 1.0,
        crowding_width_um: 0.0,
        crowding_slope: 0.0,
        tc1_base: 0.0,
        tc1_per_sheet: 0.0,
        tc2: 0.0,
        tnom_c: 27.0,
        head_factor: 1.0,
        head_tc1: 0.0,
        head_tc2: 0.0,
        head_tnom_c: 27.0,
        voltco: Voltco {
            bp2: 0.0,
            bq2: 0.0,
            bp22: 0.0,
            bp23: 0.0,
            efac_cap_um: 0.0,
            efac_offset_um: 0.0,
            sub1: 1.0,
            sub2: 0.0,
            sub3: 0.0,
            sub4: 0.0,
            sub5: 0.0,
        },
    }
}

fn hand_parts(card: &XhighCard) -> Parts<'_> {
    Parts { card, temp_c: 27.0, body_tc: false, switch_ohm: 1000.0, gate_nmos_ohm: 1000.0, gate_pmos_ohm: 1000.0 }
}

fn parallel(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

// Hand-solved element
// Fingers 1000 ohm, gate 500 ohm (two fingers), strips R_C2 2000, bank 0 1460,
// R_C1 1500 + 1500. Rail to S node c: (1000 + 20) || (1000 + 20) = 510, tied 500.
// Code 1, bank 0 on: c to m2 is (2000 + 50) || (30 + 500 + 40 + 1460), tied
// 2000 || 1960; m2 to VG is 1500 + 7 + 1500 + 5 = 3012, tied 3000.
// Wired 510 + 1019.9755 + 3012 = 4541.9755, tied 500 + 989.8990 + 3000 = 4489.8990,
// wiring 52.0765 ohm. Code 0: 510 + 2050 + 3012 = 5572 against 5500, wiring 72 ohm.
// Bank 1 stays off, and the array, msb1 and VREFP wires are open.
#[test]
fn hand_solved_element() {
    let netlist = Netlist::parse(&read("tests/cases/wiring/hand.spice"), "wiring_hand").unwrap();
    let card = plain_card();
    let parts = hand_parts(&card);
    let cases = [
        (1, 510.0 + parallel(2050.0, 2030.0) + 3012.0, 500.0 + parallel(2000.0, 1960.0) + 3000.0),
        (0, 5572.0, 5500.0),
    ];
    for (code, wired, tied) in cases {
        let series = wiring::series(&netlist, "msb", code, &parts).unwrap();
        eprintln!(
            "wiring hand: code {code}: wired {:.6} ohm, tied {:.6} ohm, wiring {:.6} ohm",
            series.wired_ohm, series.tied_ohm, series.wire_ohm
        );
        for (got, want) in [(series.wired_ohm, wired), (series.tied_ohm, tied), (series.wire_ohm, wired - tied)] {
            assert!((got / want - 1.0).abs() < 1e-9, "code {code}: {got} against {want}");
        }
    }
}

// Wiring at D = 1, tt, 27 C, code 128 and code 0
// A study of Magic's raw network of the present drawing found 110.6, 144.2 and
// 159.3 ohm at code 128 and 121.0, 164.1 and 177.7 ohm at code 0; the bounds
// below hold for any drawing, and a bank branch that conducts at code 128 takes
// part of the current past some of the wiring.
#[test]
fn rc_extraction_at_tt() {
    let case = calibrate::corner_case("adc10", "tt").unwrap();
    assert_eq!((case.temp_c, case.vdd), (27.0, 1.8), "the tt corner of adc10");
    let card = XhighCard::from_env(case.res).expect("PDK_ROOT must hold sky130A");
    let table = DeviceTable::read(&manifest_path("build/kit/devices_switch.toml"), SWITCH_FINGER_W_UM)
        .expect("run `make` for build/kit first");
    let row = table.row(&case).expect("a tt row in devices_switch.toml");

    // Take the gates' fingers at the VREFP rail, where the NMOS barely conducts
    let parts = Parts {
        card: &card,
        temp_c: case.temp_c,
        body_tc: false,
        switch_ohm: row.p_high,
        gate_nmos_ohm: row.n_high,
        gate_pmos_ohm: row.p_high,
    };
    eprintln!("wiring rc: {case}, fingers p_high {} ohm, n_high {:e} ohm", row.p_high, row.n_high);
    let netlist = Netlist::read(&manifest_path("build/extracted_rc/dac_adc10.spice"), "dac_adc10").unwrap();
    for element in ELEMENTS {
        let [mid, zero] = [128, 0].map(|code| {
            let series = wiring::series(&netlist, element, code, &parts).unwrap();
            eprintln!(
                "wiring rc: {element:4} code {code:3}: wired {:9.2} ohm, tied {:9.2} ohm, wiring {:6.2} ohm",
                series.wired_ohm, series.tied_ohm, series.wire_ohm
            );
            assert!(series.wire_ohm > 10.0 && series.wire_ohm < 0.02 * series.tied_ohm, "{element} code {code}: {series:?}");
            series.wire_ohm
        });
        assert!(mid < zero, "{element}: {mid} ohm at code 128 against {zero} ohm at code 0");
    }
}

// Capacitance-only extraction has no wiring
#[test]
fn capacitance_only_extraction() {
    let card = XhighCard::from_env(cumin_ladder::kit::ResCorner::Nominal).expect("PDK_ROOT must hold sky130A");
    let parts = Parts { card: &card, temp_c: 27.0, body_tc: false, switch_ohm: 1734.38, gate_nmos_ohm: 1e15, gate_pmos_ohm: 1734.38 };
    let netlist = Netlist::read(&manifest_path("build/extracted/dac_adc10.spice"), "dac_adc10").unwrap();
    for element in ELEMENTS {
        let series = wiring::series(&netlist, element, 128, &parts).unwrap();
        eprintln!("wiring c: {element:4} code 128: {:.2} ohm, wiring {} ohm", series.tied_ohm, series.wire_ohm);
        assert!(series.tied_ohm > 1000.0, "{element}: {} ohm", series.tied_ohm);
        assert_eq!(series.wire_ohm, 0.0, "{element}");
    }
}

// Garbled wires and missing nets refused
#[test]
fn garbled_inputs_refused() {
    let card = plain_card();
    let parts = hand_parts(&card);
    for name in ["missing_value", "value_abc", "value_negative", "one_net"] {
        let text = read(&format!("tests/cases/wiring/{name}.spice"));
        let error = Netlist::parse(&text, "wiring_garbled").expect_err(name);
        eprintln!("wiring garbled: {name}: {}", error.0);
        assert!(error.0.contains("line 6") && error.0.contains("Rw1"), "{name}: {}", error.0);

        // Check that the same lines with a good wire are measured
        let line = text.lines().find(|l| l.starts_with("Rw1")).unwrap();
        let good = Netlist::parse(&text.replace(line, "Rw1 s_msb__a s_msb__c 20"), "wiring_garbled").unwrap();
        let series = wiring::series(&good, "msb", 0, &parts).unwrap();
        assert!((series.wire_ohm - 25.0).abs() < 1e-9, "{name}: {}", series.wire_ohm);
    }

    // Refuse wires of a netlist built without the parser
    let good = Netlist::parse(&read("tests/cases/wiring/hand.spice"), "wiring_hand").unwrap();
    let wire = good.devices.iter().position(|d| d.name == "Rw3").unwrap();
    let mut bad = good.clone();
    bad.devices[wire].kind = Kind::Wire { ohm: f64::NAN };
    let mut looped = good.clone();
    looped.devices[wire].nets[1] = looped.devices[wire].nets[0];
    for netlist in [bad, looped] {
        let error = wiring::series(&netlist, "msb", 1, &parts).unwrap_err();
        eprintln!("wiring garbled: {}", error.0);
        assert!(error.0.contains("Rw3"), "{}", error.0);
    }

    // Refuse an element without its S net, trim node or VG
    let text = read("tests/cases/wiring/hand.spice");
    for (from, to, word) in [("s_msb__", "s_other__", "s_msb"), ("xtrim_m_msb", "xtrim_m_other", "xtrim_m_msb"), ("VG", "VX", "VG")] {
        let netlist = Netlist::parse(&text.replace(from, to), "wiring_hand").unwrap();
        let error = wiring::series(&netlist, "msb", 1, &parts).unwrap_err();
        eprintln!("wiring missing: {}", error.0);
        assert!(error.0.contains(word), "{}", error.0);
    }
}
