// Calibration model: loop, network, netlist reading and picks

use std::collections::HashMap;
use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

use cumin_ladder::calibrate::netlist::{check_counts, schematic_counts, Netlist};
use cumin_ladder::calibrate::network::{Network, OffTable, SwitchCurve, Values};
use cumin_ladder::calibrate::proof::{self, BenchFigures, Comparison, ProofCase};
use cumin_ladder::calibrate::{self, sim, CarryStep, Figures, Loop, Prediction, TrimPrediction};
use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::ngspice;
use cumin_ladder::sizer::linearity::linearity;

fn progress(case: &str, message: &str) {
    let _ = writeln!(std::io::stderr().lock(), "calibrate {case}: {message}");
}

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn read(relative: &str) -> String {
    let path = manifest_path(relative);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

// Three-element network, fixed conductances
// Switches of 2 um conduct 10 mS (100 ohm) and the gates' devices of 1 um 1 mS
// each, so that a branch's gate is 500 ohm.
const VDD: f64 = 1.8;

fn flat_curve(nmos: bool, w_um: f64, siemens: f64) -> SwitchCurve {
    SwitchCurve { nmos, w_um, l_um: 0.15, volts: vec![0.0, VDD], siemens: vec![siemens; 2], off: None }
}

fn hand_values() -> Values {
    let card = XhighCard::from_env(ResCorner::Nominal).expect("the kit's card");
    Values {
        card,
        vdd: VDD,
        strips: HashMap::new(),
        curves: vec![
            flat_curve(true, 2.0, 1e-2),
            flat_curve(false, 2.0, 1e-2),
            flat_curve(true, 1.0, 1e-3),
            flat_curve(false, 1.0, 1e-3),
        ],
        switch_factor: HashMap::new(),
    }
}

fn hand_network(text: &str) -> Network {
    let netlist = Netlist::parse(text, "three_element").expect("the network must parse");
    Network::build(&netlist, &hand_values()).expect("the network must build")
}

fn three_element(rc1_ohm: u32) -> Network {
    let text = read("tests/cases/calibration_network/three_element.spice");
    assert_eq!(text.matches("RC1 j VG 48000").count(), 1, "the network must hold R_C1 once");
    hand_network(&text.replace("RC1 j VG 48000", &format!("RC1 j VG {rc1_ohm}")))
}

// Conductance of MSB-2 by hand: R_C1 + (R_C2 || trim) + 100 ohm of switch
fn hand_msb2_siemens(rc1_ohm: f64, code: u32) -> f64 {
    let trim: f64 = (0..8).filter(|k| code >> k & 1 == 1).map(|k| f64::from(1u32 << k) / 512e3).sum();
    1.0 / (rc1_ohm + 1.0 / (1.0 / 4000.0 + trim) + 100.0)
}

// Target: MSB-3 and the redundant element, 100 kohm and a switch each
fn hand_target_siemens() -> f64 {
    2.0 / 100_100.0
}

#[test]
fn hand_solved_three_element_network() {
    // By hand the first code with MSB-2 at or above its target is 135: G(134) is
    // 8.4e-5 below the target and G(135) 6.5e-5 above it.
    let first_strong = (0..256).find(|&c| hand_msb2_siemens(48e3, c) >= hand_target_siemens()).unwrap();
    assert_eq!(first_strong, 135, "hand solution");

    // Check the network's currents against the hand values at one code
    let network = three_element(48_000);
    let half = VDD / 2.0;
    let a = network.output(256, [150, 128, 128]).unwrap();
    let expected = half * (hand_msb2_siemens(48e3, 150) - hand_target_siemens());
    progress("three_element", &format!("code A at trim 150: {a:.6e} A, by hand {expected:.6e} A"));
    // The solver's 1e-15 S from every node to ground leaves a few parts in 1e8
    assert!((a / expected - 1.0).abs() < 1e-6, "{a} against {expected}");

    let result = calibrate::calibrate(&network, 128).unwrap();
    progress("three_element", &format!("{result:?}"));
    assert_eq!(result.codes[0], 135, "the loop on the three-element network must stop at code 135: {result:?}");
    assert!(!result.saturated[0], "the loop on the three-element network must not saturate: {result:?}");
    assert_eq!(result.steps[0], 7, "seven steps up from 128");
}

// Loop from both ends
#[test]
fn loop_from_both_ends() {
    let network = three_element(48_000);
    let bottom = calibrate::calibrate(&network, 0).unwrap();
    let top = calibrate::calibrate(&network, 255).unwrap();
    progress("both_ends", &format!("from 0 {:?}, from 255 {:?}", bottom.codes, top.codes));

    // From below the loop stops at the first strong code, from above at the last weak one
    assert_eq!((bottom.codes[0], bottom.saturated[0], bottom.steps[0]), (135, false, 135));
    assert_eq!((top.codes[0], top.saturated[0], top.steps[0]), (134, false, 121));
}

// Target out of range in each direction
#[test]
fn out_of_range_targets_saturate() {
    // R_C1 of 60 kohm leaves MSB-2 18.5% weak at code 255, 40 kohm 13.5% strong at code 0
    let weak = calibrate::calibrate(&three_element(60_000), 128).unwrap();
    let strong = calibrate::calibrate(&three_element(40_000), 128).unwrap();
    progress("out_of_range", &format!("weak {weak:?}, strong {strong:?}"));
    assert_eq!((weak.codes[0], weak.saturated[0], weak.steps[0]), (255, true, 127));
    assert_eq!((strong.codes[0], strong.saturated[0], strong.steps[0]), (0, true, 128));

    // A saturated word ends the loop; the words above stay at mid-code
    for result in [weak, strong] {
        assert_eq!(result.codes[1..], [128, 128]);
        assert_eq!(result.saturated[1..], [false, false]);
    }
}

// Worst DNL and INL picks, unequal values in both orders
#[test]
fn worst_dnl_and_inl_picks() {
    let ramp = |errors: &[(usize, f64)]| -> Vec<f64> {
        let mut curve: Vec<f64> = (0..64).map(f64::from).collect();
        for &(code, error) in errors {
            for value in &mut curve[code..] {
                *value += error;
            }
        }
        // Keep the endpoints where they are
        let last = curve[63] - 63.0;
        curve.iter().enumerate().map(|(k, v)| v - last * k as f64 / 63.0).collect()
    };
    let first = linearity(&ramp(&[(10, 0.3), (40, -0.2)]));
    let second = linearity(&ramp(&[(10, 0.2), (40, -0.3)]));
    progress("picks", &format!("{first:?} then {second:?}"));
    assert_eq!(first.dnl_code, 9, "{first:?}");
    assert_eq!(second.dnl_code, 39, "{second:?}");
    assert!(first.dnl_lsb > 0.29 && second.dnl_lsb > 0.29);

    // Hand, endpoint fit: 0.3 - 0.1 k / 63 is largest at k = 10, and 0.2 + 0.1 k / 63 at k = 39
    assert_eq!((first.inl_code, second.inl_code), (10, 39));
    assert!((first.inl_lsb - (0.3 - 1.0 / 63.0)).abs() < 1e-12, "{first:?}");
    assert!((second.inl_lsb - (0.2 + 3.9 / 63.0)).abs() < 1e-12, "{second:?}");
}

// Trim step, fall and range picks, unequal values in both orders
#[test]
fn trim_step_picks() {
    let ramp = |steps: &[(usize, f64)]| -> Vec<f64> {
        let mut weights = vec![500.0];
        for c in 1..256 {
            let step = steps.iter().find(|(at, _)| *at == c - 1).map_or(0.1, |(_, s)| *s);
            weights.push(weights[c - 1] + step);
        }
        weights
    };
    // Steps at 31 to 32 and 127 to 128 (both bench pairs), and at 100 to 101 (not one)
    let first = calibrate::step_figures(&ramp(&[(31, 0.4), (127, 0.3), (100, 0.45)]), 512.0).unwrap();
    let second = calibrate::step_figures(&ramp(&[(31, 0.3), (127, 0.4), (100, 0.2)]), 512.0).unwrap();
    progress("trim_picks", &format!("{first:?} then {second:?}"));
    assert_eq!((first.step_max_code, second.step_max_code), (31, 127));
    assert!((first.step_max_lsb - 0.4).abs() < 1e-9 && (second.step_max_lsb - 0.4).abs() < 1e-9);
    assert_eq!((first.step_all_code, second.step_all_code), (100, 127), "all steps count, not only the bench's");
    assert!(first.monotonic_list && first.fall_max_lsb == 0.0);
    assert!((first.range_down_lsb - 12.0).abs() < 1e-9);

    // Two falls of unequal size, in both orders
    let falls = calibrate::step_figures(&ramp(&[(127, -0.05), (63, -0.02)]), 512.0).unwrap();
    let other = calibrate::step_figures(&ramp(&[(127, -0.02), (63, -0.05)]), 512.0).unwrap();
    assert_eq!((falls.fall_code, other.fall_code), (127, 63));
    assert!((falls.fall_max_lsb - 0.05).abs() < 1e-9);
    assert!(!falls.monotonic_list, "127 to 128 is a pair of the bench's list");

    // Short or garbled weights
    assert!(calibrate::step_figures(&[500.0; 255], 512.0).is_err());
    let mut garbled = ramp(&[]);
    garbled[7] = f64::NAN;
    assert!(calibrate::step_figures(&garbled, 512.0).is_err());
}

// The network without a ladder gives no LSB, and its trim figures are refused
#[test]
fn no_ladder_no_trim_figures() {
    let result = calibrate::trim_figures(&three_element(48_000));
    progress("no_ladder", &format!("{:?}", result.as_ref().err()));
    assert!(result.is_err_and(|e| e.0.contains("LSB")));
}

// Largest disagreement over the cases, unequal values in both orders
#[test]
fn largest_disagreement_pick() {
    let named = |name: &str, dnl: f64| {
        let mut c = comparison();
        c.case.name = name.to_string();
        c.bench.dnl_max_lsb = dnl;
        c
    };
    let pick: fn(&Comparison) -> f64 = |c| (c.prediction.figures.dnl_max_lsb - c.bench.dnl_max_lsb).abs();
    let forward = proof::largest(&[named("a", 0.25), named("b", 0.13)], pick).unwrap();
    let backward = proof::largest(&[named("a", 0.13), named("b", 0.25)], pick).unwrap();
    assert_eq!(forward.1, "b", "0.07 apart beats 0.05: {forward:?}");
    assert_eq!(backward.1, "a", "{backward:?}");
    assert!((forward.0 - 0.07).abs() < 1e-12);
    assert!(proof::largest(&[], pick).is_none());
}

// Comparison bounds, just inside and just past each
fn comparison() -> Comparison {
    let trim = TrimPrediction {
        range_down_lsb: 20.0,
        range_up_lsb: 20.0,
        step_max_lsb: 0.3,
        step_max_code: 0,
        step_all_lsb: 0.3,
        step_all_code: 0,
        monotonic_list: true,
        fall_max_lsb: 0.0,
        fall_code: 0,
    };
    let prediction = Prediction {
        corner: "tt".into(),
        process: "tt".into(),
        temp_c: 27.0,
        vdd: 1.8,
        sample: None,
        netlist: "netlist".into(),
        body_tc: false,
        calibration: Loop { codes: [127, 127, 126], saturated: [false; 3], steps: [1, 1, 2] },
        figures: Figures {
            dnl_max_lsb: 0.2,
            dnl_code: 511,
            inl_max_lsb: 0.1,
            inl_code: 511,
            dnl_untrimmed_lsb: 0.05,
            lsb_na: 148.0,
            iref_max_ua: 85.0,
            trim: [trim; 3],
            carries: vec![CarryStep { code: 511, predicted_dnl_lsb: -0.2, simulated_dnl_lsb: Some(-0.2) }],
        },
    };
    let bench = BenchFigures {
        codes: [127.0, 127.0, 126.0],
        saturated: [false; 3],
        dnl_max_lsb: 0.2,
        inl_max_lsb: 0.1,
        dnl_untrimmed_lsb: 0.05,
        iref_max_ua: 85.0,
        trim: [[20.0, 20.0, 0.3]; 3],
        monotonic: true,
    };
    Comparison { case: ProofCase::corner("tt"), prediction, bench, folder: PathBuf::new() }
}

#[test]
fn comparison_bounds() {
    assert!(comparison().misses().is_empty(), "{:?}", comparison().misses());
    let check = |change: &dyn Fn(&mut Comparison), fails: bool, what: &str| {
        let mut c = comparison();
        change(&mut c);
        let misses = c.misses();
        progress("bounds", &format!("{what}: {misses:?}"));
        assert_eq!(!misses.is_empty(), fails, "{what}: {misses:?}");
    };
    check(&|c| c.bench.codes[2] = 127.0, false, "MSB one code above");
    check(&|c| c.bench.codes[2] = 124.0, true, "MSB two codes below");
    check(&|c| c.prediction.calibration.codes[0] = 129, true, "MSB-2 two codes above in the model");
    check(&|c| c.bench.dnl_max_lsb = 0.299, false, "DNL 0.099 apart");
    check(&|c| c.bench.dnl_max_lsb = 0.301, true, "DNL 0.101 apart");
    check(&|c| c.prediction.figures.dnl_max_lsb = 0.301, true, "DNL 0.101 apart in the model");
    check(&|c| c.bench.inl_max_lsb = 0.201, true, "INL 0.101 apart");
    check(&|c| c.bench.trim[2][2] = 0.3 / 1.099, false, "MSB step 9.9% apart");
    check(&|c| c.bench.trim[1][2] = 0.3 / 1.11, true, "MSB-1 step 11% apart");
    check(&|c| c.bench.saturated[0] = true, true, "saturation in the bench alone");
    check(&|c| c.prediction.figures.carries[0].simulated_dnl_lsb = Some(-0.301), true, "carry 0.101 apart");
    check(&|c| c.prediction.figures.carries[0].simulated_dnl_lsb = None, true, "carry not simulated");
    check(&|c| c.case.saturates = true, true, "a saturating case that does not saturate");
    check(&|c| c.bench.monotonic = false, true, "monotonic in the model alone");
    check(&|c| c.prediction.figures.trim[1].monotonic_list = false, true, "monotonic in the bench alone");
}

// Netlist reading: missing, truncated, garbled, and a device count unlike the schematic's
fn extracted() -> String {
    read("build/extracted/dac_adc10.spice")
}

fn schematic() -> Vec<String> {
    let dir = manifest_path("build/adc10");
    let mut texts = Vec::new();
    for entry in fs::read_dir(&dir).expect("run make views first") {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|x| x == "spice") {
            texts.push(fs::read_to_string(&path).unwrap());
        }
    }
    texts
}

#[test]
fn netlist_refusals() {
    let missing = calibrate::read_netlist(Path::new("/nonexistent/dac_adc10.spice"), "dac_adc10", &manifest_path("build/adc10"));
    assert!(missing.as_ref().is_err_and(|e| e.0.contains("cannot read")), "{missing:?}");

    let text = extracted();
    let counts = schematic_counts(&schematic(), "dac_adc10").unwrap();
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    check_counts(&netlist, &counts).expect("the extracted netlist holds the schematic's devices");
    progress("refusals", &format!("schematic counts {counts:?}"));

    // Truncated: cut in the middle of the device lines
    let cut = &text[..text.len() / 2];
    let truncated = Netlist::parse(cut, "dac_adc10");
    assert!(truncated.as_ref().is_err_and(|e| e.0.contains("truncated")), "{truncated:?}");

    // Garbled: a length that is not a number, an unknown model, a missing net
    let line = text.lines().find(|l| l.contains("res_xhigh_po_1p41")).unwrap();
    let garbled = [
        line.replace(" l=", " l=x"),
        line.replace("res_xhigh_po_1p41", "res_xhigh_po_9p99"),
        line.replacen(" VSS ", " ", 1),
        line.replacen(" l=", " l ", 1),
    ];
    for bad in &garbled {
        let result = Netlist::parse(&text.replace(line, bad), "dac_adc10");
        progress("refusals", &format!("{bad:?}: {result:?}", result = result.as_ref().err()));
        assert!(result.is_err(), "the garbled line {bad:?} must be refused");
    }
    assert!(Netlist::parse(&text, "dac_other").is_err(), "a netlist of another cell must be refused");
    assert!(Netlist::parse("", "dac_adc10").is_err(), "an empty netlist must be refused");

    // One strip fewer than the schematic
    let fewer = Netlist::parse(&text.replace(&format!("{line}\n"), ""), "dac_adc10").unwrap();
    let count = check_counts(&fewer, &counts);
    progress("refusals", &format!("one strip fewer: {count:?}"));
    assert!(count.is_err_and(|e| e.0.contains("differs from the schematic")));

    // A transistor more
    let fet = text.lines().find(|l| l.contains("nfet_01v8")).unwrap();
    let more = Netlist::parse(&text.replace(fet, &format!("{fet}\nXextra{}", &fet[fet.find(' ').unwrap()..])), "dac_adc10").unwrap();
    assert!(check_counts(&more, &counts).is_err());
}

// Strip and switch values by two routes at tt: the card and the curves, and
// operating points of the whole DAC without mismatch
#[test]
fn card_values_against_operating_points() {
    let pdk_root = ngspice::pdk_root().unwrap();
    let case = calibrate::corner_case("adc10", "tt").unwrap();
    let text = extracted();
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    let card = XhighCard::read(&pdk_root, ResCorner::Nominal).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate").join("two_routes");
    let curves = sim::switch_curves(&pdk_root, &case, &sim::geometries(&netlist), &folder.join("switches")).unwrap();
    let (strips, factors) = sim::sample_values(&pdk_root, &case, None, &netlist, &text, &card, &curves, &folder.join("points")).unwrap();
    let from_card = Values::from_card(&netlist, &card, case.temp_c, false);
    let mut worst = 0.0f64;
    for (k, ohms) in &strips {
        let c = from_card[k];
        for (a, b) in [(ohms.body_ohm, c.body_ohm), (ohms.head_ohm[0], c.head_ohm[0]), (ohms.head_ohm[1], c.head_ohm[1])] {
            worst = worst.max((a / b - 1.0).abs());
        }
    }
    let (low, high) = factors.values().fold((f64::MAX, f64::MIN), |(l, h), f| (l.min(*f), h.max(*f)));
    progress("two_routes", &format!("{} strips within {worst:.2e}; {} switch factors from {low:.5} to {high:.5}", strips.len(), factors.len()));
    assert_eq!(strips.len(), 180, "every strip of the network but the ten dummies");
    assert!(worst < 1e-6, "strip values differ by {worst:e}");
    assert!(low > 0.998 && high < 1.002, "switch factors from {low} to {high}");
}

// Switch curves and off-state tables: interpolation and refusals
#[test]
fn switch_curve_and_off_table() {
    let mut curve = SwitchCurve { nmos: true, w_um: 2.0, l_um: 0.15, volts: vec![0.0, 0.9, 1.8], siemens: vec![3e-3, 1e-3, -1e-9], off: None };
    curve.check().expect("a rising curve");
    assert_eq!(curve.siemens[2], 0.0, "a leakage point of the wrong sign is taken as no conductance");
    assert!((curve.at(0.45) - 2e-3).abs() < 1e-15, "half way between the first two points");
    assert_eq!(curve.at(-0.1), 3e-3, "held at the low end");
    assert_eq!(curve.at(2.0), 0.0, "held at the high end");
    let refused = [
        SwitchCurve { volts: vec![0.0, 0.9, 0.9], ..curve.clone() },
        SwitchCurve { siemens: vec![1e-3, f64::NAN, 1e-3], ..curve.clone() },
        SwitchCurve { siemens: vec![0.0, -1e-9, 0.0], ..curve.clone() },
        SwitchCurve { volts: vec![0.0], siemens: vec![1e-3], ..curve.clone() },
    ];
    for mut bad in refused {
        assert!(bad.check().is_err(), "{bad:?} must be refused");
    }

    // A channel of 1 uS up to 2 thermal voltages of drop, then a flat current
    let (vm_points, vds_points, step) = (3usize, 9usize, 0.05);
    let mut current = Vec::new();
    for _ in 0..vm_points {
        for j in 0..vds_points {
            let vds = (j as f64 - 4.0) * step;
            current.push(1e-6 * vds.clamp(-0.1, 0.1));
        }
    }
    let table = OffTable { vm_step: 0.9, vds_step: step, vm_points, vds_points, current };
    table.check().expect("a full grid");
    assert!((table.siemens(0.9, 0.88) - 1e-6).abs() < 1e-12, "small drop: the slope");
    assert!((table.siemens(0.95, 0.85) - 1e-6).abs() < 1e-12, "within the linear part");
    assert!((table.siemens(1.0, 0.8) - 0.5e-6).abs() < 1e-12, "past it the secant falls");
    assert!((table.siemens(0.8, 1.0) - 0.5e-6).abs() < 1e-12, "the same either way round");
    assert!(OffTable { vds_points: 8, ..table.clone() }.check().is_err(), "an even count of drops");
    assert!(OffTable { current: vec![0.0; 5], ..table.clone() }.check().is_err(), "a short grid");
}

// Case files: every committed case reads, and a garbled one is refused
#[test]
fn case_files() {
    let cases = ProofCase::read_dir(&manifest_path("tests/cases/calibration")).expect("the committed cases");
    progress("cases", &format!("{} case files", cases.len()));
    assert!(cases.len() >= 5, "the five perturbed cases at least");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate").join("case_files");
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    let bad = [
        ("unknown_key", "about = \"x\"\ncorner = \"tt\"\ncolour = 1\n"),
        ("no_corner", "about = \"x\"\n"),
        ("factor", "about = \"x\"\ncorner = \"tt\"\n[[scale]]\nfrom = \"el6\"\nstrips = 4\nlength = 3.0\n"),
        ("supply", "about = \"x\"\ncorner = \"tt\"\nvdd = 18\n"),
        ("temperature", "about = \"x\"\ncorner = \"tt\"\ntemp = nan\n"),
    ];
    for (name, text) in bad {
        let path = folder.join(format!("{name}.toml"));
        fs::write(&path, text).unwrap();
        let result = ProofCase::read(&path);
        progress("cases", &format!("{name}: {:?}", result.as_ref().err()));
        assert!(result.is_err(), "case file {name} must be refused");
    }

    // A walk that finds another number of strips than the file says
    let text = extracted();
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    let mut case = ProofCase::read(&manifest_path("tests/cases/calibration/redundant_short.toml")).unwrap();
    let scaled = case.apply(&netlist, &text).unwrap();
    assert_eq!(scaled.lines().filter(|l| l.ends_with("l=141.4243")).count(), 4, "four units 0.5% short");
    case.scale[0].strips = 3;
    assert!(case.apply(&netlist, &text).is_err_and(|e| e.0.contains("4 strips")));
    case.scale[0].from = "no_such_net".into();
    assert!(case.apply(&netlist, &text).is_err());
}

// Bench figures: complete, missing and garbled output
#[test]
fn bench_figures_parse() {
    let linearity = "trim_msb2 = 127\ntrim_msb1 = 127\ntrim_msb = 126\nsat_msb2 = 0\nsat_msb1 = 0\nsat_msb = 1\n\
                     dnl_max_lsb = 0.18\ninl_max_lsb = 0.09\ndnl_untrimmed_lsb = 0.05\niref_max_ua = 84.9\n";
    let trim = "msb2_range_down_lsb = 6.4\nmsb2_range_up_lsb = 3.4\nmsb2_step_max_lsb = 0.07\n\
                msb1_range_down_lsb = 17.5\nmsb1_range_up_lsb = 9.6\nmsb1_step_max_lsb = 0.19\n\
                range_down_lsb = 28.2\nrange_up_lsb = 19.2\nstep_max_lsb = 0.27\nmonotonic = 1\n";
    let figures = BenchFigures::parse(linearity, trim).expect("complete output");
    assert_eq!(figures.codes, [127.0, 127.0, 126.0]);
    assert_eq!(figures.saturated, [false, false, true]);
    assert_eq!(figures.trim[2], [28.2, 19.2, 0.27], "the MSB's figures last");
    assert_eq!(figures.trim[0][2], 0.07);
    assert!(figures.monotonic);

    let refused = [
        (linearity.replace("inl_max_lsb = 0.09\n", ""), trim.to_string()),
        (linearity.replace("sat_msb = 1", "sat_msb = 0.5"), trim.to_string()),
        (linearity.replace("dnl_max_lsb = 0.18", "dnl_max_lsb = nan"), trim.to_string()),
        (linearity.to_string(), trim.replace("monotonic = 1", "monotonic = 2")),
        (linearity.to_string(), trim.replace("step_max_lsb = 0.27\n", "")),
        (linearity.to_string(), format!("{trim}range_up_lsb = 19.2\n")),
    ];
    for (l, t) in refused {
        let result = BenchFigures::parse(&l, &t);
        progress("bench_figures", &format!("{:?}", result.as_ref().err()));
        assert!(result.is_err());
    }
}

// Bench text as the proof runs it: root resolved, loop from mid-code
#[test]
fn proof_bench_text() {
    let root = Path::new("/project");
    let bench = "* bench\n.param trim_start=-1\n.control\n.include $ROOT/build/adc10/trim_table.inc\n.endc\n";
    let linearity = proof::bench_text(root, "linearity", bench).expect("one start line");
    progress("proof_bench_text", &linearity.replace('\n', " | "));
    assert!(linearity.contains(".param trim_start=128\n"));
    assert!(!linearity.contains("trim_start=-1"));
    assert!(linearity.contains(".include /project/build/adc10/trim_table.inc"));
    let trim = proof::bench_text(root, "trim", bench).expect("the trim bench has no start line to set");
    assert!(trim.contains("trim_start=-1"), "only the linearity bench's start is set");

    // Refuse a bench without the start line, or with two
    for garbled in [bench.replace(".param trim_start=-1\n", ""), format!("{bench}.param trim_start=-1\n")] {
        let result = proof::bench_text(root, "linearity", &garbled);
        progress("proof_bench_text", &format!("{:?}", result.as_ref().err()));
        assert!(result.is_err());
    }
}

// Every case of the specification, model alone: the largest of all 255 trim
// steps lies on one of the trim bench's 17 pairs, so the bench's step figure is
// the largest step of each bank at every case, and no bank falls anywhere
#[test]
fn trim_steps_and_falls_at_every_case() {
    let pdk_root = ngspice::pdk_root().unwrap();
    let corners = cumin_ladder::corners::Corners::for_dac("adc10").unwrap();
    let text = extracted();
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    let cases = corners.cases();
    let results: Vec<(String, [TrimPrediction; 3])> = std::thread::scope(|scope| {
        let runs: Vec<_> = cases
            .chunks(4)
            .map(|chunk| {
                let (text, netlist, pdk_root) = (&text, &netlist, &pdk_root);
                scope.spawn(move || {
                    chunk
                        .iter()
                        .map(|case| {
                            let setup = calibrate::Setup {
                                case: case.clone(),
                                sample: None,
                                netlist_path: PathBuf::from("build/extracted/dac_adc10.spice"),
                                netlist_text: text.clone(),
                                netlist: netlist.clone(),
                                body_tc: false,
                            };
                            let label = case.label().replace(' ', "_");
                            let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate").join("cases").join(&label);
                            let network = calibrate::build(&setup, pdk_root, &folder).unwrap_or_else(|e| panic!("{label}: {e}"));
                            (case.label(), calibrate::trim_figures(&network).unwrap_or_else(|e| panic!("{label}: {e}")))
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        runs.into_iter().flat_map(|run| run.join().expect("a case panicked")).collect()
    });
    assert_eq!(results.len(), 27);
    let mut worst = (0.0, String::new());
    for (label, figures) in &results {
        for (name, figure) in ["MSB-2", "MSB-1", "MSB"].iter().zip(figures) {
            assert!(
                figure.step_all_lsb <= figure.step_max_lsb * (1.0 + 1e-12),
                "{label} {name}: {:.4} LSB at code {} off the bench's pairs, {:.4} LSB on them",
                figure.step_all_lsb,
                figure.step_all_code,
                figure.step_max_lsb
            );
        }
        if figures[2].step_all_lsb > worst.0 {
            worst = (figures[2].step_all_lsb, format!("{label} at code {}", figures[2].step_all_code));
        }

        // Without mismatch every bank rises over all 256 codes
        for (name, figure) in ["MSB-2", "MSB-1", "MSB"].iter().zip(figures) {
            assert_eq!(figure.fall_max_lsb, 0.0, "{label} {name} falls by {} LSB at code {}", figure.fall_max_lsb, figure.fall_code);
        }
    }
    progress("every_case", &format!("27 cases; the MSB's largest step is {:.4} LSB at {}", worst.0, worst.1));
}

// The command's case options: a case given by temperature and supply equals the
// corner's own case, and a garbled or misplaced value is refused
#[test]
fn case_options_of_the_command() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate/case_options");
    let _ = fs::remove_dir_all(&out);
    fs::create_dir_all(out.join("adc10")).unwrap();
    for file in fs::read_dir(root.join("build/adc10")).expect("run make views first") {
        let path = file.unwrap().path();
        if path.extension().is_some_and(|e| e == "spice") {
            fs::copy(&path, out.join("adc10").join(path.file_name().unwrap())).unwrap();
        }
    }
    let run = |args: &[&str]| {
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_cumin"))
            .arg("calibrate")
            .arg("adc10")
            .arg("--out")
            .arg(&out)
            .args(args)
            .current_dir(root)
            .output()
            .expect("cumin runs");
        (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
    };

    // Refuse garbled and misplaced values
    for (args, says) in [
        (vec!["--temp", "hot"], "--temp hot is not a number"),
        (vec!["--vdd", "inf"], "--vdd inf is not a finite number"),
        (vec!["--vdd", "-1.8"], "--vdd must be a supply above 0 V"),
        (vec!["--temp"], "--temp needs a value"),
        (vec!["--netlist", "/nonexistent/dac_adc10.spice"], "cannot read /nonexistent/dac_adc10.spice"),
        (vec!["--netlist"], "--netlist needs a value"),
        (vec!["--report", "tests/cases/calibration", "--temp", "125"], "takes no --corner, --sample, --temp, --vdd or --body-tc"),
    ] {
        let (ok, error) = run(&args);
        eprintln!("calibrate {args:?}: {}", error.trim());
        assert!(!ok && error.contains(says), "{args:?}: {error}");
    }

    // Run the slow corner by name, then by its own temperature and supply
    let (ok, error) = run(&["--corner", "slow"]);
    assert!(ok, "{error}");
    let (ok, error) = run(&["--corner", "slow", "--temp", "125", "--vdd", "1.62"]);
    assert!(ok, "{error}");
    let figures = |name: &str| {
        let text = fs::read_to_string(out.join("adc10").join(name)).unwrap_or_else(|e| panic!("{name}: {e}"));
        text[text.find("[loop]").expect("a loop section")..].to_string()
    };
    let by_name = figures("calibration_slow.toml");
    let by_case = figures("calibration_slow_125C_1.62V.toml");
    eprintln!("slow by name and by case: {} lines each", by_name.lines().count());
    assert_eq!(by_name, by_case);
}
