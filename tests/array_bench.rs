// Array bench deck

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use cumin_ladder::sizer::Sizing;

// Ideal weights, deck order
// The deck lists EL7, EL6, then LEG5 down to LEG0.
const WEIGHTS: [f64; 8] = [64.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0];
const EL7: usize = 0;
const LEG0: usize = 7;
const VDD: f64 = 1.8;
const SIGNOFF_LIMIT_LSB: f64 = 0.05;

// Body of res_xhigh_po_1p41 at tt: 2000 ohm/sq over weff = 1.41 - 0.056 um.
// Lengthening a strip adds body only; the heads stay.
const BODY_OHM_PER_UM: f64 = 2000.0 / (1.41 - 0.056);

const FIGURE_NAMES: [&str; 3] = ["weight_err_lsb", "unit_kohm", "lsb_na"];

#[derive(Debug)]
struct Figures {
    weight_err_lsb: f64,
    unit_kohm: f64,
    lsb_na: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let values = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures { weight_err_lsb: values[0], unit_kohm: values[1], lsb_na: values[2] })
}

fn progress(case: &str, message: &str) {
    // Write to stderr directly; the harness holds print! output until a test fails.
    let _ = writeln!(std::io::stderr().lock(), "array_bench {case}: {message}");
}

// Run folder
fn run_folder(case: &str) -> PathBuf {
    common::run_folder("array_bench", case)
}

// Sized unit resistance
fn sizing() -> Sizing {
    Sizing::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/adc10/sizing.toml"))
        .expect("the sizing must be built first (make sizing)")
}

fn unit_ohm() -> f64 {
    sizing().design.unit_ohm
}

// Generated netlist, from the sizing copied into the run folder
fn generated_netlist(folder: &Path) -> String {
    sizing().write(&folder.join("adc10/sizing.toml")).expect("cannot copy the sizing");
    let status = Command::new(env!("CARGO_BIN_EXE_cumin"))
        .args(["array", "adc10", "--out"])
        .arg(folder)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .status()
        .expect("cumin did not start");
    assert!(status.success(), "cumin array adc10 failed: {status}");
    fs::read_to_string(folder.join("adc10/dac_adc10_array.spice")).expect("no array netlist")
}

// Deck composition
fn compose_deck(netlist: &str) -> String {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set; the deck needs the kit's models");
    let bench_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/array.sp");
    let bench = fs::read_to_string(bench_path).expect("cannot read benches/array.sp");
    // Keep the title line first
    let (title, body) = bench.split_once('\n').expect("benches/array.sp has no body");
    format!(
        "{title}\n.lib \"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n\
         .param vdd={VDD}\n.temp 27\n{netlist}\n{body}"
    )
}

// Batch simulation
fn simulate(folder: &Path, deck: &str) -> (bool, String) {
    fs::write(folder.join("deck.sp"), deck).expect("cannot write the deck");
    let result = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .output()
        .expect("ngspice did not start; it must be on PATH");
    let output = String::from_utf8_lossy(&result.stdout).into_owned();
    // Keep both streams for inspection
    fs::write(folder.join("ngspice.out"), &output).expect("cannot write ngspice.out");
    fs::write(folder.join("ngspice.err"), &result.stderr).expect("cannot write ngspice.err");
    (result.status.success(), output)
}

// Deck run and figures
fn run_deck(case: &str, folder: &Path, netlist: &str) -> Figures {
    let (success, output) = simulate(folder, &compose_deck(netlist));
    assert!(success, "ngspice failed, see {}", folder.display());
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{error}, see {}", folder.display()));
    progress(
        case,
        &format!(
            "weight_err_lsb = {:.5}, unit_kohm = {:.3}, lsb_na = {:.3}",
            figures.weight_err_lsb, figures.unit_kohm, figures.lsb_na
        ),
    );
    figures
}

// Unit perturbation
fn lengthen_unit(netlist: &str, instance: &str, rise: f64) -> String {
    let extra_um = rise * unit_ohm() / BODY_OHM_PER_UM;
    let mut found = 0;
    let mut edited = String::new();
    for line in netlist.lines() {
        if line.split_whitespace().next() == Some(instance) {
            // Replace the trailing l= value
            let (head, length) = line.rsplit_once("l=").expect("unit without l=");
            let length: f64 = length.trim().parse().expect("l= is not a number");
            edited += &format!("{head}l={:.3}\n", length + extra_um);
            found += 1;
        } else {
            edited += &format!("{line}\n");
        }
    }
    assert_eq!(found, 1, "{instance} must appear once in the netlist");
    edited
}

// Hand weight errors
// Swings are in ideal LSB, VDD / 64 R, in the deck's order.
fn expected_errors(swings: [f64; 8]) -> [f64; 8] {
    // Take the LSB as the deck does
    let lsb = swings.iter().sum::<f64>() / 191.0;
    std::array::from_fn(|index| (swings[index] / lsb - WEIGHTS[index]).abs())
}

// Hand ladder swings
// Legs are in units of R, LEG0 first. Series units are R, the termination is
// 2R to ground and n5 is VG, so every leg loads the others' swings.
fn ladder_swings(legs: [f64; 6]) -> [f64; 6] {
    let parallel = |first: f64, second: f64| first * second / (first + second);
    std::array::from_fn(|driven| {
        if driven == 5 {
            return 64.0 / legs[5];
        }
        // Reduce the termination side to n_driven
        let mut left = 2.0;
        for leg in &legs[..driven] {
            left = 1.0 + parallel(left, *leg);
        }
        // Reduce the VG side, node by node
        let mut node = [0.0; 6];
        for index in (driven + 1..5).rev() {
            node[index] = parallel(legs[index], 1.0 + node[index + 1]);
        }
        let load = parallel(left, 1.0 + node[driven + 1]);
        // Divide down to n_driven, then along the series units to n4
        let mut voltage = load / (legs[driven] + load);
        for index in driven + 1..5 {
            voltage *= node[index] / (1.0 + node[index]);
        }
        // Convert the current of series4 into LSB
        64.0 * voltage
    })
}

// Perturbed array check
fn check_perturbed(case: &str, instance: &str, element: usize, rise: f64, swings: [f64; 8]) -> Figures {
    let folder = run_folder(case);
    let netlist = lengthen_unit(&generated_netlist(&folder), instance, rise);
    let errors = expected_errors(swings);
    let expected = errors[element];
    let runner_up = (0..8).filter(|index| *index != element).map(|index| errors[index]).fold(0.0, f64::max);
    progress(
        case,
        &format!("{instance} +{:.0} %, hand weight_err_lsb = {expected:.5}, next element {runner_up:.5}", rise * 100.0),
    );
    // Check the hand case itself
    assert!(expected > SIGNOFF_LIMIT_LSB, "hand error {expected} is not past the limit");
    assert!(runner_up < 0.8 * expected, "hand error {expected} is not clearly the worst");

    let figures = run_deck(case, &folder, &netlist);
    let deviation = figures.weight_err_lsb / expected - 1.0;
    assert!(
        deviation.abs() < 0.10,
        "weight_err_lsb {} is {:+.1} % off the hand value {expected}",
        figures.weight_err_lsb,
        deviation * 100.0
    );
    figures
}

// Ladder reduction sanity
#[test]
fn ideal_ladder_is_binary() {
    let swings = ladder_swings([2.0; 6]);
    progress("ideal_ladder", &format!("LEG0 to LEG5 swings {swings:?}"));
    for (index, swing) in swings.iter().enumerate() {
        assert!((swing - WEIGHTS[7 - index]).abs() < 1e-9, "LEG{index} swings {swing}");
    }
}

// Case 1: generated netlist
#[test]
fn generated_array() {
    let case = "generated";
    let folder = run_folder(case);
    let figures = run_deck(case, &folder, &generated_netlist(&folder));
    let unit_kohm = unit_ohm() / 1e3;
    let lsb_hand_na = VDD / (64.0 * unit_ohm()) * 1e9;
    progress(case, &format!("hand unit_kohm = {unit_kohm:.1}, lsb_na = {lsb_hand_na:.3}"));

    assert!(figures.weight_err_lsb < 0.01, "weight_err_lsb {}", figures.weight_err_lsb);
    assert!((figures.unit_kohm / unit_kohm - 1.0).abs() < 0.005, "unit_kohm {}", figures.unit_kohm);
    assert!((figures.lsb_na / lsb_hand_na - 1.0).abs() < 0.01, "lsb_na {}", figures.lsb_na);
}

// Cases 2 and 3: longer EL7 unit
#[test]
fn el7_unit_longer() {
    // Solve the middle node of the 2 x 2 element with one unit at R(1 + rise):
    // its conductance falls from 1/R to (4 + 3 rise) / ((4 + 2 rise) R).
    let rise = 0.02;
    let swing_ratio = (4.0 + 2.0 * rise) / (4.0 + 3.0 * rise);
    let mut swings = WEIGHTS;
    swings[EL7] *= swing_ratio;
    let figures = check_perturbed("el7_longer", "Xel7_s0", EL7, rise, swings);

    // Check the unit figure too
    let unit_hand_kohm = unit_ohm() / 1e3 / swing_ratio;
    progress("el7_longer", &format!("hand unit_kohm = {unit_hand_kohm:.3}"));
    assert!((figures.unit_kohm / unit_hand_kohm - 1.0).abs() < 0.005, "unit_kohm {}", figures.unit_kohm);
}

// Case 3: longer LEG0 unit
#[test]
fn leg0_unit_longer() {
    // Rebuild the ladder with leg0 at 2R + rise R
    let rise = 0.80;
    let ladder = ladder_swings([2.0 + rise, 2.0, 2.0, 2.0, 2.0, 2.0]);
    let swings: [f64; 8] = std::array::from_fn(|index| if index < 2 { WEIGHTS[index] } else { ladder[7 - index] });
    check_perturbed("leg0_longer", "Xleg0_b", LEG0, rise, swings);
}

// Case 4: missing array netlist
#[test]
fn missing_array() {
    let case = "missing_array";
    let folder = run_folder(case);
    let (success, output) = simulate(&folder, &compose_deck(""));
    let parsed = parse_figures(&output);
    progress(case, &format!("ngspice success = {success}, parser: {parsed:?}"));
    assert!(parsed.is_err(), "parser returned figures without an array: {parsed:?}");
}

// Case 5: garbled output
#[test]
fn garbled_output() {
    let case = "garbled";
    let good = "weight_err_lsb = 0.00106\nunit_kohm = 199.854\nlsb_na = 140.696\n";
    let garbled = [
        ("nan", "weight_err_lsb = nan\nunit_kohm = 199.854\nlsb_na = 140.696\n"),
        ("no number", "weight_err_lsb = \nunit_kohm = 199.854\nlsb_na = 140.696\n"),
        ("empty", ""),
    ];
    // Parse a well-formed sample
    let parsed = parse_figures(good);
    progress(case, &format!("well-formed: {parsed:?}"));
    assert!(parsed.is_ok());
    for (label, output) in garbled {
        let parsed = parse_figures(output);
        progress(case, &format!("{label}: {parsed:?}"));
        assert!(parsed.is_err(), "{label} parsed as {parsed:?}");
    }
}
