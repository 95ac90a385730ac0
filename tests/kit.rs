// Model cards of res_xhigh_po and of the interconnect

use std::path::Path;

use cumin_ladder::kit::{self, ResCorner, WireCard, WireLayer, XhighCard};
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

// Interconnect card, as the kit writes it
const WIRE_MODELS: &str = "\
.param   tc1rl1=   6.045e-4
.param   tc2rl1=  -3.693e-7
.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3
.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7
.param   tc1sky130_fd_pr__res_generic_m2=   3.161e-3
.param   tc2sky130_fd_pr__res_generic_m2=  -7.272e-7
.param   tc1sky130_fd_pr__res_generic_m3=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m3=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7
.param   tc1rcl1=  1.067e-3
.param   tc2rcl1= -5.324e-6
.param   tc1rvia=  1.081e-3
.param   tc2rvia= -1.903e-7
.param   tc1rvia2= 2.366e-3
.param   tc2rvia2=-1.025e-5
.param   tc1rvia3= 2.366e-3
.param   tc2rvia3=-1.025e-5
.param   tc1rsn=  1.422E-03
.param   tc2rsn=  6.569e-7
.param   tc1rsp=   1.259e-3
.param   tc2rsp=   2.204e-6 
.param   tc1rsn_h=  1.405E-03
.param   tc2rsn_h=  4.233e-7
.param   tc1rcn=   2.254e-4
.param   tc2rcn=  -1.038e-6
.param   tc1rcp=   5.250e-4
.param   tc2rcp=   3.544e-6
.model rndiff r tc1 = {tc1rsn} tc2 = {tc2rsn} rsh = {sw_rdn} dw = {\"-sw_activecd-nfom_dw/2\"} tref = 30
.model rpdiff r tc1 = {tc1rsp} tc2 = {tc2rsp} rsh = {sw_rdp} dw = {\"-sw_activecd-pfom_dw/2\"} tref = 30
.model rndiff_v5 r tc1 = {tc1rsn_h} tc2 = {tc2rsn_h} rsh = {sw_rdn*0.95} dw = {\"-sw_activecd-nfom_dw/2\"} tref = 30
.model mrcn r tc1 = {tc1rcn} tc2 = {tc2rcn} res = {rcn} tref = 30
.model mrcp r tc1 = {tc1rcp} tc2 = {tc2rcp} res = {rcp} tref = 30
.model sky130_fd_pr__res_generic_l1 r tc1 = {tc1rl1} tc2 = {tc2rl1} rsh = {sw_rl1} dw = {\"-sw_rl1_dw/2-li_dw/2\"} tref = 30
.model sky130_fd_pr__res_generic_m1 r tc1 = {tc1sky130_fd_pr__res_generic_m1} tc2 = {tc2sky130_fd_pr__res_generic_m1} rsh = {sw_sky130_fd_pr__res_generic_m1_rs} dw = {\"-sw_m1_dw/2-m1_dw/2\"} tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = {tc1sky130_fd_pr__res_generic_m2} tc2 = {tc2sky130_fd_pr__res_generic_m2} rsh = {sw_sky130_fd_pr__res_generic_m2_rs} dw = {\"-sw_m2_dw/2-m2_dw/2\"} tref = 30
.model sky130_fd_pr__res_generic_m3 r tc1 = {tc1sky130_fd_pr__res_generic_m3} tc2 = {tc2sky130_fd_pr__res_generic_m3} rsh = {sw_sky130_fd_pr__res_generic_m3_rs} dw = {\"-sw_m3_dw/2-m3_dw/2\"} tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = {tc1sky130_fd_pr__res_generic_m4} tc2 = {tc2sky130_fd_pr__res_generic_m4} rsh = {sw_sky130_fd_pr__res_generic_m4_rs} dw = {\"-sw_m4_dw/2-m4_dw/2\"} tref = 30
.model mrcl1 r tc1 = {tc1rcl1} tc2 = {tc2rcl1} res = {rcl1} tref = 30
.model mrcvia r tc1 = {tc1rvia} tc2 = {tc2rvia} res = {rcvia} tref = 30
.model mrcvia2 r tc1 = {tc1rvia2} tc2 = {tc2rvia2} res = {rcvia2} tref = 30
.model mrcvia3 r tc1 = {tc1rvia3} tc2 = {tc2rvia3} res = {rcvia3} tref = 30
";
const WIRE_PARAMS: &str = "\
.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m2_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_rcvia = {4.5+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.26,1))
.param sw_rcvia2 = {3.41+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcvia3 = {3.41+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcl1 = {9.3+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.39,1))
.param sw_rl1 = {12.3+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_rcn = {182.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.9,1))
.param sw_rcp1 = {145.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.86,1))
.param sw_rdn = {120.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_rdp = {197.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.0375,1)
";
// The older corner file, which holds the P-diffusion contact
const WIRE_RESCAP: &str = "\
.param
+ rcn=182
+ rcp=600
+ rdn=120
+ rdp=197
+ rcp1=145.28
";

#[test]
fn wire_card_from_the_kit() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
    let nominal = WireCard::read(Path::new(&root), ResCorner::Nominal).unwrap();
    let high = WireCard::read(Path::new(&root), ResCorner::High).unwrap();
    let low = WireCard::read(Path::new(&root), ResCorner::Low).unwrap();
    for layer in WireLayer::ALL {
        let (n, h, l) = (nominal.value(layer), high.value(layer), low.value(layer));
        println!("wire card {layer:?}: {} (low {}, high {}) ohm {}, tc1 {:e}, tc2 {:e}, tref {} C",
            n.ohm, l.ohm, h.ohm, if layer.is_cut() { "a cut" } else { "a square" }, n.tc1, n.tc2, n.tref_c);
        assert!(l.ohm < n.ohm && n.ohm < h.ohm, "{layer:?}");
        assert_eq!((n.tc1, n.tc2, n.tref_c), (h.tc1, h.tc2, h.tref_c));
    }

    // Values written in the kit's files
    let text = WireCard::parse(WIRE_MODELS, WIRE_PARAMS, WIRE_RESCAP).unwrap();
    assert_eq!(nominal, text);
    assert_eq!(nominal.value(WireLayer::Met1).ohm, 0.124);
    assert_eq!(nominal.value(WireLayer::Via2).ohm, 3.41);
    assert_eq!(nominal.value(WireLayer::Mcon).tc1, 1.067e-3);
    assert!((high.value(WireLayer::Via1).ohm - (4.5 + 7.35)).abs() < 1e-12);

    // Diffusions and their contacts, the P contact from the older corner files
    assert_eq!(nominal.value(WireLayer::Pdiff).ohm, 197.0);
    assert_eq!(nominal.value(WireLayer::Ndiff).tc1, 1.422e-3);
    assert_eq!(nominal.value(WireLayer::Ndc).ohm, 182.0);
    assert_eq!((low.value(WireLayer::Pdc).ohm, nominal.value(WireLayer::Pdc).ohm, high.value(WireLayer::Pdc).ohm), (330.0, 600.0, 789.0));
    assert_eq!((nominal.value(WireLayer::Pdc).tc1, nominal.value(WireLayer::Pdc).tref_c), (5.25e-4, 30.0));
}

// Hand figures: met1 at 125 C is 0.124 (1 + 3.179e-3 x 95 + 3.094e-7 x 95^2) =
// 0.124 (1 + 0.302005 + 0.00279234) = 0.124 x 1.30479734 = 0.16179487 ohm a square,
// and at -40 C 0.124 (1 - 0.22253 + 0.00151606) = 0.124 x 0.77898606 = 0.09659427;
// a via2 cut at 125 C is 3.41 (1 + 0.22477 - 0.09250625) = 3.41 x 1.13226375
// = 3.86101939 ohm
#[test]
fn wire_temperature_against_a_hand_calculation() {
    let card = WireCard::parse(WIRE_MODELS, WIRE_PARAMS, WIRE_RESCAP).unwrap();
    for (layer, temp, hand) in [(WireLayer::Met1, 125.0, 0.16179487), (WireLayer::Met1, -40.0, 0.09659427), (WireLayer::Via2, 125.0, 3.86101939)] {
        let got = card.value(layer).ohm_at(temp);
        println!("wire {layer:?} at {temp} C: {got:.8} ohm against {hand}");
        assert!((got / hand - 1.0).abs() < 1e-7, "{layer:?} at {temp}: {got}");
    }
    assert_eq!(card.value(WireLayer::Met3).ohm_at(30.0), 0.046);
}

#[test]
fn garbled_wire_card_is_refused() {
    let cases = [
        ("value missing", WIRE_MODELS.to_string(), WIRE_PARAMS.replace(".param sw_rcvia = ", ".param sw_rcvx = "), "mrcvia value"),
        ("value not a number", WIRE_MODELS.to_string(), WIRE_PARAMS.replace("{0.046+corner", "{abc+corner"), "res_generic_m3 value"),
        ("value below zero", WIRE_MODELS.to_string(), WIRE_PARAMS.replace("{12.3+corner", "{-12.3+corner"), "not a resistance"),
        ("other coefficient", WIRE_MODELS.replace("tc1 = {tc1sky130_fd_pr__res_generic_m2}", "tc1 = {tc1sky130_fd_pr__res_generic_m1}"), WIRE_PARAMS.to_string(), "res_generic_m2 model"),
        ("coefficient missing", WIRE_MODELS.replace(".param   tc2rvia2=-1.025e-5\n", ""), WIRE_PARAMS.to_string(), "mrcvia2 tc2"),
        ("tref garbled", WIRE_MODELS.replace("res = {rcl1} tref = 30", "res = {rcl1} tref = warm"), WIRE_PARAMS.to_string(), "tref \"warm\""),
        ("model twice", format!("{WIRE_MODELS}.model mrcvia3 r tc1 = {{tc1rvia3}} tc2 = {{tc2rvia3}} res = {{rcvia3}} tref = 25\n"), WIRE_PARAMS.to_string(), "2 lines"),
    ];
    for (case, models, params, says) in cases {
        let error = WireCard::parse(&models, &params, WIRE_RESCAP).unwrap_err().to_string();
        println!("wire card {case}: {error}");
        assert!(error.contains(says), "{case}: {error}");
    }

    // P-diffusion contact missing, or from a file of another corner (rcn one step past the 0.5 ohm limit)
    let rescaps = [
        ("P contact missing", WIRE_RESCAP.replace("+ rcp=600\n", ""), "mrcp value in the rescap file"),
        ("other corner", WIRE_RESCAP.replace("rcn=182", "rcn=182.6"), "of another corner"),
    ];
    for (case, rescap, says) in rescaps {
        let error = WireCard::parse(WIRE_MODELS, WIRE_PARAMS, &rescap).unwrap_err().to_string();
        println!("wire card {case}: {error}");
        assert!(error.contains(says), "{case}: {error}");
    }
    let within = WireCard::parse(WIRE_MODELS, WIRE_PARAMS, &WIRE_RESCAP.replace("rcn=182", "rcn=182.4")).unwrap();
    assert_eq!(within.value(WireLayer::Pdc).ohm, 600.0);
    assert!(WireCard::read(Path::new("/nonexistent/nokit"), ResCorner::Nominal).unwrap_err().to_string().contains("cannot read"));
}
