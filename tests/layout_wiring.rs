// Wiring of the trimmed elements computed from the drawn geometry

use std::path::{Path, PathBuf};
use std::time::Instant;

use cumin_ladder::calibrate;
use cumin_ladder::calibrate::netlist::Netlist;
use cumin_ladder::calibrate::wiring::{self, Parts};
use cumin_ladder::configs;
use cumin_ladder::corners::Corners;
use cumin_ladder::devices::{DeviceTable, SWITCH_FINGER_W_UM};
use cumin_ladder::kit::{ResCorner, WireCard, WireLayer, WireValue, XhighCard};
use cumin_ladder::layout::dac::{self, DacPlan, Drawn};
use cumin_ladder::layout::wiring::{self as drawn_wiring, Wiring};
use cumin_ladder::layout::{Cell, Pin, Rect};
use cumin_ladder::rules;
use cumin_ladder::sizer::{Kit, Sizing};

const ELEMENTS: [&str; 3] = ["msb", "msb1", "msb2"];

/// Bound against the extraction: one trim step of the MSB, which the calibrate module reads
const BOUND_OHM: f64 = 8.0;

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn progress(message: &str) {
    eprintln!("layout wiring: {message}");
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must hold sky130A"))
}

fn sizing() -> Sizing {
    Sizing::read(&manifest_path("build/adc10/sizing.toml")).expect("the sizing must be built first (make views)")
}

fn drawn() -> Drawn {
    let plan = DacPlan::new(&configs::adc10::config().dac, &sizing().design).unwrap();
    dac::draw(&plan).unwrap()
}

/// Card, on-resistances and wire card at the tt corner, as tests/wiring.rs takes them
struct Typical {
    card: XhighCard,
    wires: WireCard,
    switch_ohm: f64,
    gate_nmos_ohm: f64,
    temp_c: f64,
}

impl Typical {
    fn new() -> Typical {
        let case = calibrate::corner_case("adc10", "tt").unwrap();
        assert_eq!((case.temp_c, case.vdd), (27.0, 1.8), "the tt corner of adc10");
        let table =
            DeviceTable::read(&manifest_path("build/kit/devices_switch.toml"), SWITCH_FINGER_W_UM).expect("run `make` for build/kit first");
        let row = table.row(&case).expect("a tt row in devices_switch.toml");
        Typical {
            card: XhighCard::read(&pdk_root(), case.res).unwrap(),
            wires: WireCard::read(&pdk_root(), case.res).unwrap(),
            switch_ohm: row.p_high,
            gate_nmos_ohm: row.n_high,
            temp_c: case.temp_c,
        }
    }

    fn parts(&self) -> Parts<'_> {
        Parts {
            card: &self.card,
            temp_c: self.temp_c,
            body_tc: false,
            switch_ohm: self.switch_ohm,
            gate_nmos_ohm: self.gate_nmos_ohm,
            gate_pmos_ohm: self.switch_ohm,
        }
    }
}

// Computed wiring against calibrate::wiring::series on the extraction with
// wire resistance, at tt, 27 C, code 128 and code 0
#[test]
fn against_the_extraction_at_tt() {
    let typical = Typical::new();
    let parts = typical.parts();
    let start = Instant::now();
    let wiring = Wiring::of_design(&configs::adc10::config().dac, &sizing().design).unwrap();
    progress(&format!("networks of the drawn DAC in {:.3} s", start.elapsed().as_secs_f64()));
    let netlist = Netlist::read(&manifest_path("build/extracted_rc/dac_adc10.spice"), "dac_adc10").unwrap();
    for element in ELEMENTS {
        let net = wiring.element(element).unwrap();
        progress(&format!("{element}: {} switch fingers, {} gate fingers, {} strips", net.switch_fingers, net.gate_fingers, net.strips));
        for code in [128, 0] {
            let start = Instant::now();
            let computed = wiring.series(element, code, &parts, &typical.wires, typical.temp_c).unwrap();
            let time = start.elapsed().as_secs_f64();
            let extracted = wiring::series(&netlist, element, code, &parts).unwrap();
            let layers: Vec<String> =
                computed.layers.iter().filter(|(_, ohm)| *ohm > 0.005).map(|(l, ohm)| format!("{l:?} {ohm:.2}")).collect();
            progress(&format!(
                "{element:4} code {code:3}: computed {:6.2} ohm against extracted {:6.2} ohm ({:+.2}), call {:.1} ms; {}",
                computed.wire_ohm,
                extracted.wire_ohm,
                computed.wire_ohm - extracted.wire_ohm,
                time * 1e3,
                layers.join(", ")
            ));

            // Check that both found the same strips, switch and gates
            assert!(
                (computed.tied_ohm - extracted.tied_ohm).abs() < 0.01,
                "{element} code {code}: tied {} against {}",
                computed.tied_ohm,
                extracted.tied_ohm
            );
            assert!(
                (computed.wire_ohm - extracted.wire_ohm).abs() < BOUND_OHM,
                "{element} code {code}: {computed:?} against {extracted:?}"
            );
            let sum: f64 = computed.layers.iter().map(|(_, ohm)| ohm).sum();
            assert!((sum - computed.wire_ohm).abs() < 1e-9, "{element}: layer parts add up to {sum}");
        }
    }
}

// The same with every layer at the value that Magic's extraction holds
// (sky130A.tech, extract style ngspice, default variant), which shows the
// geometry's own error apart from the kit's values and the temperature
#[test]
fn geometry_against_the_extraction_with_its_own_values() {
    let magic = [
        (WireLayer::Li1, 12.8),
        (WireLayer::Met1, 0.125),
        (WireLayer::Met2, 0.125),
        (WireLayer::Met3, 0.047),
        (WireLayer::Met4, 0.047),
        (WireLayer::Mcon, 9.3),
        (WireLayer::Via1, 4.5),
        (WireLayer::Via2, 3.41),
        (WireLayer::Via3, 3.41),
        (WireLayer::Ndiff, 120.0),
        (WireLayer::Pdiff, 197.0),
        (WireLayer::Ndc, 185.0),
        (WireLayer::Pdc, 585.0),
    ];
    let wires =
        WireCard { values: magic.iter().map(|&(layer, ohm)| (layer, WireValue { ohm, tc1: 0.0, tc2: 0.0, tref_c: 30.0 })).collect() };
    let typical = Typical::new();
    let parts = typical.parts();
    let wiring = Wiring::of_design(&configs::adc10::config().dac, &sizing().design).unwrap();
    let netlist = Netlist::read(&manifest_path("build/extracted_rc/dac_adc10.spice"), "dac_adc10").unwrap();
    for element in ELEMENTS {
        for code in [128, 0] {
            let computed = wiring.series(element, code, &parts, &wires, 30.0).unwrap();
            let extracted = wiring::series(&netlist, element, code, &parts).unwrap();
            progress(&format!(
                "extraction's values: {element:4} code {code:3}: {:6.2} ohm against {:6.2} ohm",
                computed.wire_ohm, extracted.wire_ohm
            ));
            assert!((computed.wire_ohm - extracted.wire_ohm).abs() < 1.0, "{element} code {code}");
        }
    }
}

// Hot wiring against the sum of each layer's part at its reference
// temperature times the layer's own factor, at every 125 C case
#[test]
fn hot_wiring_against_a_sum_over_the_layers() {
    let kit = Kit::read(&manifest_path("build/kit")).expect("run `make` for build/kit first");
    let cases: Vec<_> = Corners::for_dac("adc10").unwrap().cases().into_iter().filter(|c| c.temp_c == 125.0 && c.vdd == 1.8).collect();
    assert_eq!(cases.len(), 3, "tt, slow and fast at 125 C");
    let models = kit.models(&cases, false).unwrap();
    let wiring = Wiring::of_design(&configs::adc10::config().dac, &sizing().design).unwrap();
    let mut worst = (0.0, String::new());
    for model in &models {
        let wires = WireCard::read(&pdk_root(), model.case.res).unwrap();
        let hot = wiring.at_case(model, &wires, 128).unwrap();
        for (net, hot) in wiring.elements.iter().zip(&hot) {
            // Take each layer's part at its reference temperature, the parts and devices hot
            let parts = Parts {
                card: &model.card,
                temp_c: model.case.temp_c,
                body_tc: false,
                switch_ohm: model.ohms.p_high,
                gate_nmos_ohm: model.ohms.n_high,
                gate_pmos_ohm: model.ohms.p_high,
            };
            let tref = wires.value(WireLayer::Met1).tref_c;
            assert!(WireLayer::ALL.iter().all(|&l| wires.value(l).tref_c == tref), "one reference temperature");
            let at_tref = net.series(128, &parts, &wires, tref).unwrap();
            let sum: f64 = at_tref.layers.iter().map(|&(layer, ohm)| ohm * wires.value(layer).ohm_at(125.0) / wires.value(layer).ohm).sum();
            progress(&format!(
                "{:22} {:4} code 128: {:6.2} ohm at {tref} C, {:6.2} ohm at 125 C against the sum over the layers {:6.2} ohm",
                model.case.label(),
                net.element,
                at_tref.wire_ohm,
                hot.wire_ohm,
                sum
            ));
            assert!((hot.wire_ohm - sum).abs() < 0.05, "{}: {} against {sum}", net.element, hot.wire_ohm);
            assert!(hot.wire_ohm > 1.15 * at_tref.wire_ohm, "{}: the metals grow by about a third", net.element);
            if net.element == "msb" && hot.wire_ohm > worst.0 {
                worst = (hot.wire_ohm, model.case.label());
            }
        }
    }
    progress(&format!("worst MSB wiring at 125 C: {:.2} ohm at {}", worst.0, worst.1));
    assert!(worst.1.starts_with("slow"), "the high resistor corner has the most wiring");
}

fn pin(name: &str, layer: rules::Layer, rect: Rect) -> Pin {
    let (pin, label) = match layer {
        rules::MET3 => (rules::MET3_PIN, rules::MET3_LABEL),
        _ => (rules::MET1_PIN, rules::MET1_LABEL),
    };
    Pin { name: name.into(), drawing: layer, pin, label, rect, supply: false }
}

/// A met1 wire between two stacks at x = 500 and x = 19500: two via1 cuts, a met2 pad, one via2 and a met3 pad holding pin A or B
fn stacks(met1: &[Rect]) -> Cell {
    let mut cell = Cell::new("wiring_hand");
    for r in met1 {
        cell.add(rules::MET1, *r);
    }
    for (name, x) in [("A", 500), ("B", 19500)] {
        cell.add(rules::VIA, Rect::new(x - 230, 175, x - 80, 325));
        cell.add(rules::VIA, Rect::new(x + 80, 175, x + 230, 325));
        cell.add(rules::MET2, Rect::new(x - 500, 0, x + 500, 500));
        cell.add(rules::VIA2, Rect::new(x - 100, 150, x + 100, 350));
        let pad = Rect::new(x - 500, 0, x + 500, 500);
        cell.add(rules::MET3, pad);
        cell.pins.push(pin(name, rules::MET3, pad));
    }
    cell
}

// Hand: the met1 wire is 19000 nm long between the two via1 pairs and 500 nm
// wide, 38 squares of 0.124 ohm = 4.712 ohm; each pair is 4.5 / 2 = 2.25 ohm
// and each via2 3.41 ohm; pads add nothing, as every cut of a pad stands over
// the next. A to B is 4.712 + 4.5 + 6.82 = 16.032 ohm at the reference 30 C.
#[test]
fn hand_calculation_of_a_met1_wire_between_two_via_stacks() {
    let wires = WireCard::read(&pdk_root(), ResCorner::Nominal).unwrap();
    let hand = 38.0 * 0.124 + 2.0 * 4.5 / 2.0 + 2.0 * 3.41;
    let cell = stacks(&[Rect::new(0, 0, 20000, 500)]);
    let got = drawn_wiring::pin_to_pin(&cell, "A", "B", &wires, 30.0).unwrap();
    progress(&format!("hand wire: {:.6} ohm against {hand:.6} ohm; {:?}", got.wire_ohm, got.layers));
    assert!((got.wire_ohm / hand - 1.0).abs() < 1e-9);
    assert!((got.layer(WireLayer::Met1) - 4.712).abs() < 1e-9 && (got.layer(WireLayer::Via2) - 6.82).abs() < 1e-9);

    // At 125 C each layer by its own factor
    let factor = |layer: WireLayer| wires.value(layer).ohm_at(125.0) / wires.value(layer).ohm;
    let hot = drawn_wiring::pin_to_pin(&cell, "A", "B", &wires, 125.0).unwrap();
    let hand_hot = 4.712 * factor(WireLayer::Met1) + 4.5 * factor(WireLayer::Via1) + 6.82 * factor(WireLayer::Via2);
    progress(&format!("hand wire at 125 C: {:.6} ohm against {hand_hot:.6} ohm", hot.wire_ohm));
    assert!((hot.wire_ohm / hand_hot - 1.0).abs() < 1e-9);

    // Two overlapping rectangles are one wire, not two in parallel
    let overlapping = stacks(&[Rect::new(0, 0, 12000, 500), Rect::new(8000, 0, 20000, 500)]);
    let got = drawn_wiring::pin_to_pin(&overlapping, "A", "B", &wires, 30.0).unwrap();
    progress(&format!("hand wire of two overlapping rectangles: {:.6} ohm", got.wire_ohm));
    assert!((got.wire_ohm / hand - 1.0).abs() < 1e-9);
}

// Shapes at each limit of joining: an edge joins, a gap of one grid step or a
// corner does not; a cut lands on a shape only with some area
#[test]
fn shapes_join_at_the_limits() {
    let wires = WireCard::read(&pdk_root(), ResCorner::Nominal).unwrap();
    let hand = 38.0 * 0.124 + 2.0 * 4.5 / 2.0 + 2.0 * 3.41;
    let abutting = stacks(&[Rect::new(0, 0, 10000, 500), Rect::new(10000, 0, 20000, 500)]);
    let got = drawn_wiring::pin_to_pin(&abutting, "A", "B", &wires, 30.0).unwrap();
    progress(&format!("two wires that share an edge: {:.6} ohm", got.wire_ohm));
    assert!((got.wire_ohm / hand - 1.0).abs() < 1e-9);
    for (case, met1) in [
        ("a gap of one grid step", [Rect::new(0, 0, 10000, 500), Rect::new(10005, 0, 20000, 500)]),
        ("a corner", [Rect::new(0, 0, 10000, 500), Rect::new(10000, 500, 20000, 1000)]),
    ] {
        let error = drawn_wiring::pin_to_pin(&stacks(&met1), "A", "B", &wires, 30.0).unwrap_err();
        progress(&format!("two wires at {case}: {error}"));
        assert!(error.contains("not joined"), "{case}: {error}");
    }

    // Hand: met1 ending 5 nm into the first via of B's pair, so one via of 4.5 ohm
    // at the wire's end, 18775 nm from A's pair (37.55 squares), then 155 nm of
    // B's 500 nm high met2 pad to its via2 (0.31 squares):
    // (37.55 + 0.31) x 0.124 + 2.25 + 4.5 + 6.82 = 18.26464 ohm
    let short = stacks(&[Rect::new(0, 0, 19275, 500)]);
    let got = drawn_wiring::pin_to_pin(&short, "A", "B", &wires, 30.0).unwrap();
    let hand_short = (37.55 + 0.31) * 0.124 + 2.25 + 4.5 + 6.82;
    progress(&format!("wire 5 nm into a via: {:.6} ohm against {hand_short:.6} ohm", got.wire_ohm));
    assert!((got.wire_ohm / hand_short - 1.0).abs() < 1e-9);
    let touching = stacks(&[Rect::new(0, 0, 19270, 500)]);
    let error = drawn_wiring::pin_to_pin(&touching, "A", "B", &wires, 30.0).unwrap_err();
    progress(&format!("wire touching a via's edge: {error}"));
    assert!(error.contains("not joined"), "{error}");
}

// Garbled or missing inputs are refused
#[test]
fn garbled_inputs_refused() {
    let typical = Typical::new();
    let parts = typical.parts();
    let base = drawn();
    let names = ["msb", "msb1", "msb2"];
    let wiring = Wiring::of_drawing(&base.cell, &base.labels, &names).unwrap();

    // A wire card without a layer, or with a value of zero
    let mut missing = typical.wires.clone();
    missing.values.retain(|(layer, _)| *layer != WireLayer::Via2);
    let mut zero = typical.wires.clone();
    zero.values.iter_mut().filter(|(layer, _)| *layer == WireLayer::Met1).for_each(|(_, v)| v.ohm = 0.0);
    for (case, wires, says) in [("no via2", &missing, "no value for Via2"), ("met1 at zero", &zero, "Met1 is 0 ohm")] {
        let error = wiring.series("msb", 128, &parts, wires, 27.0).unwrap_err();
        progress(&format!("{case}: {error}"));
        assert!(error.contains(says), "{case}: {error}");
    }
    let error = wiring.series("msb9", 128, &parts, &typical.wires, 27.0).unwrap_err();
    progress(&format!("unknown element: {error}"));
    assert!(error.contains("msb9"));

    // No path to VG: the MSB's R_C1 strips taken out, which leaves MSB-1 whole
    let sizing = sizing();
    let rc1_nm = |i: usize| rules::snap_um(sizing.design.network.trimmed[i].rc1.length_um);
    assert!(rc1_nm(0) != rc1_nm(1) && rc1_nm(0) != rc1_nm(2), "R_C1 of the MSB has a length of its own");
    let mut cut_off = base.clone();
    let before = cut_off.cell.shapes.len();
    cut_off.cell.shapes.retain(|(layer, r)| !(*layer == rules::POLY_RES && r.height() == rc1_nm(0) && r.width() == 1410));
    assert_eq!(before - cut_off.cell.shapes.len(), 4, "two strings of two strips");
    let error = Wiring::of_drawing(&cut_off.cell, &cut_off.labels, &["msb"]).unwrap_err();
    progress(&format!("no R_C1: {error}"));
    assert!(error.contains("no path from the switch of msb to VG"), "{error}");
    Wiring::of_drawing(&cut_off.cell, &cut_off.labels, &["msb1"]).unwrap();

    // A broken path: the vias from the MSB switch's straps to its S_msb track taken out
    let label = base.labels.iter().filter(|l| l.text == "S_msb").max_by_key(|l| l.x).unwrap();
    let track = *base
        .cell
        .on(rules::MET2)
        .filter(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
        .min_by_key(|r| r.width())
        .unwrap();
    let mut broken = base.clone();
    broken.cell.shapes.retain(|(layer, r)| {
        let (x, y) = r.centre();
        !(*layer == rules::VIA && track.x0 <= x && x <= track.x1 && track.y0 <= y && y <= track.y1)
    });
    assert_eq!(base.cell.shapes.len() - broken.cell.shapes.len(), 2, "the straps of mp and mn");
    let error = Wiring::of_drawing(&broken.cell, &broken.labels, &["msb"]).unwrap_err();
    progress(&format!("switch cut from its track: {error}"));
    assert!(error.contains("no PMOS finger joins S_msb to VREFP"), "{error}");

    // Labels: none for S_msb, a second piece named S_msb, a label off every shape
    let mut unnamed = base.clone();
    unnamed.labels.retain(|l| l.text != "S_msb");
    let mut doubled = base.clone();
    let mut stray = doubled.labels.iter().find(|l| l.text == "VREFN").unwrap().clone();
    stray.text = "S_msb".into();
    doubled.labels.push(stray);
    let mut floating = base.clone();
    floating.labels[0].x = -10_000;
    for (case, drawing, says) in [
        ("no S_msb", &unnamed, "no shape carries net S_msb"),
        ("S_msb twice", &doubled, "S_msb is drawn in 2 pieces"),
        ("label off the drawing", &floating, "lies on no shape"),
    ] {
        let error = Wiring::of_drawing(&drawing.cell, &drawing.labels, &["msb"]).unwrap_err();
        progress(&format!("{case}: {error}"));
        assert!(error.contains(says), "{case}: {error}");
    }

    // A strip one grid step wider than the kit's width
    let mut wide = base.clone();
    let body = wide.cell.on(rules::POLY_RES).next().copied().unwrap();
    for (layer, r) in wide.cell.shapes.iter_mut() {
        let holds = r.x0 <= body.x0 && r.x1 >= body.x1 && r.y0 <= body.y0 && r.y1 >= body.y1;
        if (*layer == rules::POLY_RES || *layer == rules::POLY) && holds && r.x1 == body.x1 {
            r.x1 += 5;
        }
    }
    let error = Wiring::of_drawing(&wide.cell, &wide.labels, &["msb"]).unwrap_err();
    progress(&format!("strip too wide: {error}"));
    assert!(error.contains("not a kit width"), "{error}");
}
