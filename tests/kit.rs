// Model card of res_xhigh_po

use std::path::Path;

use cumin_ladder::kit::{self, ResCorner, XhighCard};
use cumin_ladder::spec::XhighWidth;

const MODELS: &str = "\
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ weff = {w-0.056+2*sw_polycd}
+ bp2 = -0.1228
+ bq2 = 1.304
+ bp22 = -0.2874
+ bp23 = 0.5252
+ sub1 = 1.2 ;  y-axis offset
+ sub2 = 41.26e-3 ;  top-bottom scale
+ sub3 = 8.697e-3 ;  slope of tanh
+ sub4 = 24 ;  half of the plateau voltage (12V)
+ sub5 = 39.86 ;  offset voltage of tanh function
+ rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))} ;  crowding
+ Efac = {1/leff*(1+bp22/w+bp23*min(0.2,leff-0.5)*log(leff/w))}
rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*
+ (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5)) }
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
";
const PARAMS: &str = "\
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
";

#[test]
fn card_from_the_kit() {
    // Read every resistor corner from PDK_ROOT
    let nominal = XhighCard::from_env(ResCorner::Nominal).expect("PDK_ROOT must hold sky130A");
    let high = XhighCard::from_env(ResCorner::High).unwrap();
    let low = XhighCard::from_env(ResCorner::Low).unwrap();
    println!("sheet low {} nominal {} high {}", low.sheet_ohm, nominal.sheet_ohm, high.sheet_ohm);
    assert_eq!(nominal.sheet_ohm, 2000.0);
    assert_eq!(high.sheet_ohm, 2300.0);
    assert_eq!(low.sheet_ohm, 1700.0);
    assert_eq!(nominal.length_offset_um, 0.0592);
    assert_eq!(nominal.width_offset_um, 0.056);
    assert!((nominal.body_tc1() + 2.47e-3).abs() < 1e-12, "tc1 {}", nominal.body_tc1());

    // Heads: corner factor and their own coefficients
    assert_eq!((low.head_factor, nominal.head_factor, high.head_factor), (0.875, 1.0, 1.125));
    assert_eq!((nominal.head_tc1, nominal.head_tc2, nominal.tc2), (-4.3e-4, -1.3e-5, 2.7e-6));

    // Hand: body at 125 C is 1 - 2.47e-3 x 100 + 2.7e-6 x 100^2 = 0.78 of its 25 C value
    let factor = nominal.body_temperature_factor(125.0);
    println!("body factor at 125 C {factor:.4}, head factor {:.4}", nominal.head_temperature_factor(125.0));
    assert!((factor - 0.78).abs() < 1e-9, "body factor {factor}");
    assert!((nominal.head_temperature_factor(125.0) - 0.827).abs() < 1e-9);
    assert_eq!(nominal, XhighCard::parse(MODELS, PARAMS).unwrap());
}

#[test]
fn unit_length_against_a_hand_calculation() {
    let card = XhighCard::parse(MODELS, PARAMS).unwrap();

    // Hand: head = 188.2 / (1.41 - 0.056 + 1.41) = 68.089 ohm
    let head = 188.2 / (1.41 - 0.056 + 1.41);
    assert!((card.head_ohm(XhighWidth::W1p41) - head).abs() < 1e-9);

    // Hand: l = 0.0592 + (200000 - 2 x 68.089) x 1.354 / 2000 = 135.367 um, 135.365 on the grid
    let l_hand = 0.0592 + (200e3 - 2.0 * head) * 1.354 / 2000.0;
    let l = card.length_for_nm(XhighWidth::W1p41, 200e3).unwrap();
    println!("unit length: hand {l_hand:.4} um, drawn {} nm", l);
    assert!((l_hand - 135.367).abs() < 1e-3);
    assert_eq!(l, 135_365);

    // Grid rounding moves the value by under 0.01%
    let r = card.resistance_ohm(XhighWidth::W1p41, f64::from(l) / 1000.0);
    assert!((r / 200e3 - 1.0).abs() < 1e-4, "drawn unit {r} ohm");

    // Narrow widths see current crowding in body and heads
    let narrow = card.resistance_ohm(XhighWidth::W0p35, 10.0);
    let hand = 2000.0 * (10.0 - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34)
        + 2.0 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41);
    assert!((narrow - hand).abs() < 1e-6, "{narrow} against {hand}");
}

#[test]
fn value_below_two_heads_is_refused() {
    let card = XhighCard::parse(MODELS, PARAMS).unwrap();
    let heads = 2.0 * card.head_ohm(XhighWidth::W1p41);
    assert!(card.length_for_nm(XhighWidth::W1p41, heads * 0.99).is_err());
    assert!(card.length_for_nm(XhighWidth::W1p41, heads * 1.5).is_ok());
}

#[test]
fn missing_kit_is_refused() {
    let result = XhighCard::read(Path::new("/nonexistent/nokit"), ResCorner::Nominal);
    println!("missing kit: {result:?}");
    assert!(result.unwrap_err().to_string().contains("cannot read"));
}

#[test]
fn garbled_card_is_refused() {
    // Number replaced by text
    let garbled = MODELS.replace("l-0.0592", "l-abc");
    let result = XhighCard::parse(&garbled, PARAMS);
    println!("garbled length offset: {result:?}");
    assert!(result.is_err());

    // Line given twice
    let twice = MODELS.replace(".ends", "+ weff = {w-0.05+2*sw_polycd}\n.ends");
    assert!(XhighCard::parse(&twice, PARAMS).unwrap_err().to_string().contains("2 lines"));

    // Subcircuit or sheet resistance missing
    assert!(XhighCard::parse("", PARAMS).is_err());
    assert!(XhighCard::parse(MODELS, "").is_err());

    // Head and body crowding out of step
    let uneven = MODELS.replace("(weff-0.0672*max(0.69-w,0))}", "(weff-0.07*max(0.69-w,0))}");
    assert!(XhighCard::parse(&uneven, PARAMS).is_err());

    // Voltage terms missing or in another form
    assert!(XhighCard::parse(&MODELS.replace("+ bq2 = 1.304\n", ""), PARAMS).is_err());
    assert!(XhighCard::parse(&MODELS.replace("abs(v(t1,t2))", "v(t1,t2)"), PARAMS).is_err());
    assert!(XhighCard::parse(&MODELS.replace("min(v(sub,r1)+v(sub,r1),sub4)", "v(sub,r1)"), PARAMS).is_err());
}

#[test]
fn body_voltage_factor_against_a_hand_calculation() {
    let card = XhighCard::parse(MODELS, PARAMS).unwrap();
    assert_eq!(card.voltco.bq2, 1.304);
    assert_eq!((card.voltco.efac_cap_um, card.voltco.efac_offset_um), (0.2, 0.5));

    // Hand, for l = 28.765 um at 1.41 um: leff = 28.7058 um and
    // efac = (1 - 0.2874 / 1.41 + 0.5252 x 0.2 x ln(28.7058 / 1.41)) / 28.7058 = 0.0387625,
    // the value ngspice lists for the same strip
    let (l, v_body, v_sub_r1) = (28.765, 0.889, -0.0081);
    let efac = (1.0 - 0.2874 / 1.41 + 0.5252 * 0.2 * (28.7058f64 / 1.41).ln()) / 28.7058;
    assert!((efac - 0.0387625).abs() < 1e-6, "efac {efac}");
    let own = 1.0 + 0.1228 - 0.1228 * (1.0 + (1.304 * v_body * efac).powi(2)).sqrt();
    let substrate = |v: f64| 1.2 + 41.26e-3 * (8.697e-3 * (2.0 * v + 39.86)).tanh();
    let hand = own * substrate(v_sub_r1) / substrate(0.0);
    let factor = card.body_voltage_factor(XhighWidth::W1p41, l, v_body, v_sub_r1);
    println!("body factor at {v_body} V across and {v_sub_r1} V substrate: {factor:.9}, hand {hand:.9}");
    assert!((factor - hand).abs() < 1e-12);
    assert!(factor < 1.0, "a drop across the body and a substrate below r1 both lower it");
    assert_eq!(card.body_voltage_factor(XhighWidth::W1p41, l, 0.0, 0.0), 1.0);

    // The plateau: the substrate term stops at sub4 = 24 V
    let far = card.body_voltage_factor(XhighWidth::W1p41, l, 0.0, 20.0);
    assert_eq!(far, card.body_voltage_factor(XhighWidth::W1p41, l, 0.0, 12.0));
}

#[test]
fn pattern_reads_signed_and_exponent_numbers() {
    let values = kit::find_pattern("x = {-1.5e-3+y*-300.0} + z", "x={#+y*#}", "test").unwrap();
    assert_eq!(values, vec![-1.5e-3, -300.0]);
    assert!(kit::find_pattern("x = {+y*3}", "x={#+y*#}", "test").is_err());
}
