// Equations against the reference paper

use cumin_ladder::configs;
use cumin_ladder::equations::{self, Agreement, Ladder};

/// Paper's 13-bit DAC: MSB R_CAL of 10.5 kohm, five binary bits, 7-bit ladder
const PAPER_MSB: f64 = 10.5e3;
const PAPER_BINARY_BITS: u8 = 5;
const PAPER_LADDER_BITS: u8 = 7;
const PAPER_RESOLUTION: u8 = 12;
const PAPER_REDUNDANT_WEIGHT: u32 = 128;

/// Tolerance one unit of the last digit the paper prints
fn paper(expected: f64, last_digit: f64) -> Agreement {
    Agreement {
        expected,
        tolerance: last_digit,
    }
}

/// Check a value, and check that the same comparison refuses a value just past it
fn agrees_and_refuses_past(name: &str, value: f64, agreement: Agreement) {
    println!("{name}: computed {value:.6e}, paper {:.6e}", agreement.expected);
    agreement.check(name, value).unwrap();
    let past = agreement.expected + 1.01 * agreement.tolerance;
    assert!(agreement.check(name, past).is_err(), "{name}: {past} should be refused");
    let below = agreement.expected - 1.01 * agreement.tolerance;
    assert!(agreement.check(name, below).is_err(), "{name}: {below} should be refused");
}

#[test]
fn rc2_worked_example() {
    // Run R_C2 || (43 kohm + 2 x 442 ohm) = 5.25 kohm
    let rc2 = equations::rc2_for_target(43e3, 442.0, 2, 5.25e3);
    agrees_and_refuses_past("R_C2", rc2, paper(5.96e3, 10.0));

    // Check that dropping the switches misses the paper's figure
    let without = equations::rc2_for_target(43e3, 0.0, 2, 5.25e3);
    println!("R_C2 without switch on-resistance: {without:.1} ohm");
    assert!(paper(5.96e3, 10.0).check("R_C2 without switches", without).is_err());
}

#[test]
fn hybrid_total_of_the_paper() {
    // Run Eqs. 3 to 6 for the paper's DAC
    let values = equations::hybrid_from_msb(PAPER_MSB, PAPER_BINARY_BITS, PAPER_LADDER_BITS);
    println!("paper binary elements: {:?}", values.binary);
    assert_eq!(values.binary[1], 21e3, "Eq. 3: R_2 = 2 R_CAL");
    assert_eq!(values.redundant, 168e3, "Eq. 5: R_5 = R_6");
    assert_eq!(values.ladder_leg, 336e3, "Eq. 6: R_7 = 2 R_6");
    agrees_and_refuses_past("hybrid total", values.total(), paper(4.1895e6, 100.0));
}

#[test]
fn binary_total_of_the_paper() {
    // Run the fully binary 13-bit DAC with its redundant bit
    let total = equations::binary_total(PAPER_MSB, PAPER_RESOLUTION, PAPER_REDUNDANT_WEIGHT);
    agrees_and_refuses_past("binary total", total, paper(43.165e6, 1e3));

    // Check the LSB resistor of 21.5 Mohm
    let lsb = PAPER_MSB * f64::from(1u32 << (PAPER_RESOLUTION - 1));
    agrees_and_refuses_past("binary LSB resistor", lsb, paper(21.5e6, 0.1e6));
}

#[test]
fn redundant_weight_is_lowest_binary_weight() {
    // Check adc10 and the paper's own code
    let adc10 = configs::adc10::config().dac;
    let weights = adc10.binary_weights();
    println!("adc10 binary weights {weights:?}, redundant {}", adc10.redundant_weight_lsb);
    assert_eq!(adc10.redundant_weight_lsb, *weights.last().unwrap());
    assert_eq!(adc10.redundant_weight_lsb, 2 * adc10.ladder_weights()[0]);

    let values = equations::hybrid_for(&adc10, 190e3);
    assert_eq!(values.redundant, *values.binary.last().unwrap());

    // Check that a redundant weight one position off is refused
    for wrong in [32, 128] {
        let mut spec = adc10.clone();
        spec.redundant_weight_lsb = wrong;
        let refused = spec.validate();
        println!("redundant weight {wrong}: {refused:?}");
        assert!(refused.is_err());
    }
}

/// Leg currents relative to the redundant element's swing
fn weights_of(ladder: &Ladder, redundant_ohm: f64) -> Vec<f64> {
    let (high, low, vg) = (1.8, 0.0, 0.9);
    let redundant = (high - low) / redundant_ohm;
    ladder
        .leg_currents(high, low, vg)
        .iter()
        .map(|i| i / redundant)
        .collect()
}

fn ladder_restores_binary_ratio(name: &str, ladder_bits: u8, unit_ohm: f64) {
    // Solve the ladder's nodes for each leg alone
    let values = equations::hybrid_from_msb(unit_ohm / 8.0, 4, ladder_bits);
    let ladder = Ladder::from_values(&values);
    let weights = weights_of(&ladder, values.redundant);
    println!("{name}: leg weights against the redundant element {weights:?}");

    // Top leg carries half the redundant weight, and each leg below half the one above
    let tight = |expected: f64| Agreement {
        expected,
        tolerance: 1e-9 * expected,
    };
    for (k, w) in weights.iter().enumerate() {
        let expected = 0.5f64.powi(i32::from(ladder_bits) - k as i32);
        tight(expected).check(&format!("{name} leg {k}"), *w).unwrap();
    }

    // Thevenin resistance at the top node equals one unit
    let thevenin = ladder.thevenin_at_top();
    println!("{name}: Thevenin resistance at the top node {thevenin:.1} ohm");
    tight(values.ladder_series).check(&format!("{name} Thevenin"), thevenin).unwrap();
}

#[test]
fn ladder_of_adc10() {
    // The ratio holds for any unit value; the sizer's choice is not needed here
    let adc10 = configs::adc10::config().dac;
    ladder_restores_binary_ratio("adc10", adc10.ladder_bits, 190e3);
}

#[test]
fn ladder_of_the_paper() {
    ladder_restores_binary_ratio("paper", PAPER_LADDER_BITS, 168e3);
}

#[test]
fn ladder_with_leg_on_resistance_drifts() {
    // Add 0.8% on-resistance to every leg and none to the series units
    let values = equations::hybrid_from_msb(25e3, 4, 6);
    let mut ladder = Ladder::from_values(&values);
    for leg in ladder.legs.iter_mut() {
        *leg *= 1.008;
    }
    ladder.termination *= 1.008;
    let weights: Vec<f64> = weights_of(&ladder, values.redundant)
        .iter()
        .map(|w| w * 64.0)
        .collect();

    // Step from code 31 to 32 in LSB of the ladder's own full scale
    let lsb = weights.iter().sum::<f64>() / 63.0;
    let below: f64 = weights[..5].iter().sum();
    let dnl = (weights[5] - below) / lsb - 1.0;
    println!("DR1 case: ladder DNL at 31 to 32 with 0.8% leg on-resistance {dnl:.3} LSB");
    assert!(dnl.abs() > 0.1, "on-resistance in the legs alone must show in the ladder");
}

#[test]
fn elimination_pivots_either_order() {
    // Solve a system whose first pivot is tiny, with its rows in both orders
    let tiny = 1e-14;
    let first = equations::gaussian_solve(vec![vec![tiny, 1.0], vec![1.0, 1.0]], vec![1.0, 2.0]);
    let second = equations::gaussian_solve(vec![vec![1.0, 1.0], vec![tiny, 1.0]], vec![2.0, 1.0]);
    println!("pivot tiny first {first:?}, tiny second {second:?}");
    for x in [&first, &second] {
        assert!((x[0] - 1.0).abs() < 1e-9 && (x[1] - 1.0).abs() < 1e-9);
    }
}

#[test]
fn agreement_refuses_not_a_number() {
    let agreement = paper(1.0, 0.1);
    assert!(agreement.check("nan", f64::NAN).is_err());
    assert!(agreement.check("infinite", f64::INFINITY).is_err());
}
