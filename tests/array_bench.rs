// Array bench deck

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::Command;

use cumin_ladder::kit;
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::sizer::Sizing;
use cumin_ladder::sizer::montecarlo::Gaussian;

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

// Relative body sigma of res_xhigh_po times the square root of the drawn area, in um
const KIT_MISMATCH: f64 = 0.0464;

// Seeds of the mismatch runs
const MISMATCH_SEEDS: [u64; 5] = [1, 2, 3, 100, 5000];

const FIGURE_NAMES: [&str; 4] = ["weight_err_lsb", "el7_err_lsb", "unit_kohm", "lsb_na"];

#[derive(Debug, PartialEq)]
struct Figures {
    weight_err_lsb: f64,
    el7_err_lsb: f64,
    unit_kohm: f64,
    lsb_na: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let values = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures { weight_err_lsb: values[0], el7_err_lsb: values[1], unit_kohm: values[2], lsb_na: values[3] })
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

// Bench text
fn bench_text() -> String {
    let bench_path = Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/array.sp");
    fs::read_to_string(bench_path).expect("cannot read benches/array.sp")
}

// Deck header after the title: models, seed, supply and temperature
fn deck_header(section: &str, seed: Option<u64>) -> String {
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let lib = ngspice::kit_section(&pdk_root, section).expect("no model library in the kit");
    let seed = seed.map(|seed| format!(".option seed={seed}\n")).unwrap_or_default();
    format!("{lib}\n{seed}.param vdd={VDD}\n.temp 27\n")
}

// Deck composition
fn compose_deck(netlist: &str) -> String {
    compose_deck_at(netlist, "tt", None)
}

fn compose_deck_at(netlist: &str, section: &str, seed: Option<u64>) -> String {
    let bench = bench_text();
    // Keep the title line first
    let (title, body) = bench.split_once('\n').expect("benches/array.sp has no body");
    format!("{title}\n{}{netlist}\n{body}", deck_header(section, seed))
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
    progress(case, &describe(&figures));
    figures
}

fn describe(figures: &Figures) -> String {
    format!(
        "weight_err_lsb = {:.5}, el7_err_lsb = {:+.5}, unit_kohm = {:.3}, lsb_na = {:.3}",
        figures.weight_err_lsb, figures.el7_err_lsb, figures.unit_kohm, figures.lsb_na
    )
}

// Mismatch run of the bench through the shared runner, with the kit's spinit
fn run_bench_mismatch(case: &str, netlist: &str, seed: u64) -> Figures {
    let folder = run_folder(case);
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let run = Run::new(&folder, seed).expect("cannot prepare the run folder");
    let output = run
        .simulate(&pdk_root, &compose_deck_at(netlist, "tt_mm", Some(seed)))
        .unwrap_or_else(|error| panic!("{error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{error}, see {}", folder.display()));
    progress(case, &format!("seed {seed}: {}", describe(&figures)));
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

// Hand weight errors, signed
// Swings are in ideal LSB, VDD / 64 R, in the deck's order.
fn signed_errors(swings: [f64; 8]) -> [f64; 8] {
    // Take the LSB as the deck does
    let lsb = swings.iter().sum::<f64>() / 191.0;
    std::array::from_fn(|index| swings[index] / lsb - WEIGHTS[index])
}

fn expected_errors(swings: [f64; 8]) -> [f64; 8] {
    signed_errors(swings).map(f64::abs)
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

    // Check the signed EL7 error
    // The allowance of 0.002 LSB covers the nominal array's own EL7 error.
    let el7_hand = signed_errors(swings)[EL7];
    progress(case, &format!("hand el7_err_lsb = {el7_hand:+.5}"));
    assert!(
        (figures.el7_err_lsb - el7_hand).abs() < 0.10 * el7_hand.abs() + 0.002,
        "el7_err_lsb {} against the hand value {el7_hand}",
        figures.el7_err_lsb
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
    assert!(figures.el7_err_lsb.abs() <= figures.weight_err_lsb, "el7_err_lsb {}", figures.el7_err_lsb);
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
    let good = "weight_err_lsb = 0.00106\nel7_err_lsb = -0.000777\nunit_kohm = 199.854\nlsb_na = 140.696\n";
    let garbled = [
        ("nan", "weight_err_lsb = nan\nel7_err_lsb = -0.000777\nunit_kohm = 199.854\nlsb_na = 140.696\n"),
        ("no number", "weight_err_lsb = \nel7_err_lsb = -0.000777\nunit_kohm = 199.854\nlsb_na = 140.696\n"),
        ("no el7", "weight_err_lsb = 0.00106\nunit_kohm = 199.854\nlsb_na = 140.696\n"),
        (
            "el7 twice",
            "weight_err_lsb = 0.00106\nel7_err_lsb = -0.000777\nel7_err_lsb = 0.1\n\
             unit_kohm = 199.854\nlsb_na = 140.696\n",
        ),
        ("empty", ""),
    ];
    // Parse a well-formed sample
    let parsed = parse_figures(good);
    progress(case, &format!("well-formed: {parsed:?}"));
    assert_eq!(
        parsed,
        Ok(Figures { weight_err_lsb: 0.00106, el7_err_lsb: -0.000777, unit_kohm: 199.854, lsb_na: 140.696 })
    );
    for (label, output) in garbled {
        let parsed = parse_figures(output);
        progress(case, &format!("{label}: {parsed:?}"));
        assert!(parsed.is_err(), "{label} parsed as {parsed:?}");
    }
}

// Bench holds one copy
#[test]
fn bench_has_one_array() {
    let bench = bench_text();
    let copies = bench
        .lines()
        .filter(|line| line.trim_start().to_ascii_lowercase().starts_with('x'))
        .filter(|line| line.split_whitespace().last() == Some("dac_adc10_array"))
        .count();
    progress("one_array", &format!("{copies} instance(s) of dac_adc10_array in benches/array.sp"));
    assert_eq!(copies, 1, "benches/array.sp must hold exactly one copy of the array");
}

// Two copies in one run
fn two_copy_deck(netlist: &str, section: &str, seed: Option<u64>) -> String {
    let header = deck_header(section, seed);
    format!(
        "* two copies of dac_adc10_array, EL7 high on both\n{header}{netlist}\n\
         Vg_first g_first 0 {{vdd/2}}\n\
         Vel7_first el7_first 0 {{vdd}}\n\
         Xfirst g_first 0 0 0 0 0 0 0 0 el7_first 0 dac_adc10_array\n\
         Vg_second g_second 0 {{vdd/2}}\n\
         Vel7_second el7_second 0 {{vdd}}\n\
         Xsecond g_second 0 0 0 0 0 0 0 0 el7_second 0 dac_adc10_array\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let first_na = abs(i(vg_first)) * 1e9\n\
         let second_na = abs(i(vg_second)) * 1e9\n\
         let relative = (second_na - first_na) / first_na\n\
         echo \"first_na = $&first_na\"\n\
         echo \"second_na = $&second_na\"\n\
         echo \"relative = $&relative\"\n\
         .endc\n.end\n"
    )
}

// Output currents of both copies and their relative difference
fn run_two_copies(case: &str, netlist: &str, section: &str, seed: Option<u64>) -> [f64; 3] {
    let folder = run_folder(case);
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let run = Run::new(&folder, seed.unwrap_or(1)).expect("cannot prepare the run folder");
    let output =
        run.simulate(&pdk_root, &two_copy_deck(netlist, section, seed)).unwrap_or_else(|error| panic!("{error}"));
    let values = common::parse_figures(&output, &["first_na", "second_na", "relative"])
        .unwrap_or_else(|error| panic!("{error}, see {}", folder.display()));
    let seed_text = seed.map_or("no seed".to_string(), |seed| format!("seed {seed}"));
    progress(
        case,
        &format!(
            "{section}, {seed_text}: first {:.4} nA, second {:.4} nA, difference {:+.4} %",
            values[0],
            values[1],
            values[2] * 100.0
        ),
    );
    [values[0], values[1], values[2]]
}

#[test]
fn two_copies_differ_under_mismatch() {
    let case = "two_copies";
    let netlist = generated_netlist(&run_folder(case));

    // Check the nominal pair
    // With EL7 high and VG at mid-rail, EL6, LEG5 and the ladder each draw
    // VDD / 2 through R, 2R and 2R, and EL7 returns VDD / 2 through R.
    let hand_na = VDD / (2.0 * unit_ohm()) * 1e9;
    let [first, second, relative] = run_two_copies("two_copies_tt", &netlist, "tt", None);
    progress(case, &format!("hand output current {hand_na:.4} nA, nominal copies apart by {relative:e}"));
    assert!(relative.abs() < 1e-9, "nominal copies differ by {relative}");
    assert!((first / hand_na - 1.0).abs() < 0.005, "first copy draws {first} nA");
    assert!((second / hand_na - 1.0).abs() < 0.005, "second copy draws {second} nA");

    // Draw mismatch at each seed
    let mut differences = Vec::new();
    for seed in MISMATCH_SEEDS {
        let [_, _, relative] = run_two_copies(&format!("two_copies_seed{seed}"), &netlist, "tt_mm", Some(seed));
        differences.push((seed, relative));
    }
    let listed: Vec<String> =
        differences.iter().map(|(seed, relative)| format!("seed {seed} {:+.4} %", relative * 100.0)).collect();
    progress(case, &format!("second against first copy: {}", listed.join(", ")));
    for (seed, relative) in differences {
        assert!(relative.abs() >= 5e-4, "seed {seed}: copies differ by only {:+.4} %", relative * 100.0);
    }
}

// One copy across reset
fn reset_deck(netlist: &str, seed: u64) -> String {
    let header = deck_header("tt_mm", Some(seed));
    format!(
        "* one copy of dac_adc10_array, EL7 high before and after a reset\n{header}{netlist}\n\
         .param d_el7=0\n\
         Vg g 0 {{vdd/2}}\n\
         Vel7 el7 0 {{d_el7*vdd}}\n\
         Xarray g 0 0 0 0 0 0 0 0 el7 0 dac_adc10_array\n\
         .control\n\
         set num_threads=1\n\
         alterparam d_el7=1\n\
         reset\n\
         op\n\
         set plot_first = $curplot\n\
         alterparam d_el7=0\n\
         reset\n\
         op\n\
         set plot_low = $curplot\n\
         alterparam d_el7=1\n\
         reset\n\
         op\n\
         let first_na = abs({{$plot_first}}.vg#branch) * 1e9\n\
         let low_na = abs({{$plot_low}}.vg#branch) * 1e9\n\
         let again_na = abs(vg#branch) * 1e9\n\
         let relative = (again_na - first_na) / first_na\n\
         echo \"first_na = $&first_na\"\n\
         echo \"low_na = $&low_na\"\n\
         echo \"relative = $&relative\"\n\
         .endc\n.end\n"
    )
}

#[test]
fn one_copy_keeps_its_draw_across_reset() {
    let case = "reset";
    let netlist = generated_netlist(&run_folder(case));
    let mut firsts = Vec::new();
    for seed in [1, 2] {
        let folder = run_folder(&format!("reset_seed{seed}"));
        let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
        let run = Run::new(&folder, seed).expect("cannot prepare the run folder");
        let output = run.simulate(&pdk_root, &reset_deck(&netlist, seed)).unwrap_or_else(|error| panic!("{error}"));
        let values = common::parse_figures(&output, &["first_na", "low_na", "relative"])
            .unwrap_or_else(|error| panic!("{error}, see {}", folder.display()));
        progress(
            case,
            &format!(
                "seed {seed}: EL7 high {:.6} nA, all low {:.6} nA, high again after two resets {:+e} relative",
                values[0], values[1], values[2]
            ),
        );
        assert!(values[2].abs() < 1e-12, "seed {seed}: the draw changed across reset by {}", values[2]);
        firsts.push(values[0]);
    }

    // Check that the seeds draw apart
    let apart = firsts[1] / firsts[0] - 1.0;
    progress(case, &format!("seed 2 against seed 1: {:+.4} %", apart * 100.0));
    assert!(apart.abs() > 1e-5, "seeds 1 and 2 give the same current");
}

// Bench under mismatch
#[test]
fn one_copy_under_mismatch_repeats() {
    let case = "repeats";
    let netlist = generated_netlist(&run_folder(case));
    let first = run_bench_mismatch("repeats_seed1_first", &netlist, 1);
    let again = run_bench_mismatch("repeats_seed1_again", &netlist, 1);
    let other = run_bench_mismatch("repeats_seed2", &netlist, 2);
    let change = other.el7_err_lsb - first.el7_err_lsb;
    progress(case, &format!("el7_err_lsb moves by {change:+.5} LSB from seed 1 to seed 2"));

    assert_eq!(first, again, "the same seed gave different figures");
    assert!(change.abs() > 1e-4, "seeds 1 and 2 give the same el7_err_lsb");
    for figures in [&first, &other] {
        assert!(figures.el7_err_lsb.abs() <= figures.weight_err_lsb, "{figures:?}");
    }
}

// Drawn array model
// Units are in R, and swings in ideal LSB in the deck's order. Every node of
// the ladder is solved, so the shared series units load every leg.
struct DrawnArray {
    // Units s0, s1 in parallel, in series with g0, g1 in parallel
    el7: [f64; 4],
    el6: [f64; 4],
    // LEG0 first, two units in series each
    legs: [[f64; 2]; 6],
    // series0 (n0 to n1) up to series4 (n4 to VG)
    series: [f64; 5],
    term: [f64; 2],
}

impl DrawnArray {
    fn ideal() -> DrawnArray {
        DrawnArray { el7: [1.0; 4], el6: [1.0; 4], legs: [[1.0; 2]; 6], series: [1.0; 5], term: [1.0; 2] }
    }

    fn draw(unit_sigma: f64, rng: &mut Gaussian) -> DrawnArray {
        let mut unit = || 1.0 + unit_sigma * rng.next();
        DrawnArray {
            el7: std::array::from_fn(|_| unit()),
            el6: std::array::from_fn(|_| unit()),
            legs: std::array::from_fn(|_| [unit(), unit()]),
            series: std::array::from_fn(|_| unit()),
            term: [unit(), unit()],
        }
    }

    fn swings(&self) -> [f64; 8] {
        let parallel = |first: f64, second: f64| first * second / (first + second);
        let element = |units: &[f64; 4]| 64.0 / (parallel(units[0], units[1]) + parallel(units[2], units[3]));
        let legs: [f64; 6] = std::array::from_fn(|index| self.legs[index][0] + self.legs[index][1]);
        let ladder: [f64; 6] = std::array::from_fn(|driven| {
            if driven == 5 {
                64.0 / legs[5]
            } else {
                64.0 * self.ladder_nodes(&legs, driven)[4] / self.series[4]
            }
        });
        [element(&self.el7), element(&self.el6), ladder[5], ladder[4], ladder[3], ladder[2], ladder[1], ladder[0]]
    }

    // Node voltages n0 to n4 with one leg at 1 and VG and every other port at 0
    fn ladder_nodes(&self, legs: &[f64; 6], driven: usize) -> [f64; 5] {
        let mut matrix = [[0.0; 5]; 5];
        let mut rhs = [0.0; 5];
        for node in 0..5 {
            matrix[node][node] += 1.0 / legs[node];
            matrix[node][node] += 1.0 / self.series[node];
            if node < 4 {
                let conductance = 1.0 / self.series[node];
                matrix[node + 1][node + 1] += conductance;
                matrix[node][node + 1] -= conductance;
                matrix[node + 1][node] -= conductance;
            }
        }
        matrix[0][0] += 1.0 / (self.term[0] + self.term[1]);
        rhs[driven] = 1.0 / legs[driven];

        // Eliminate forward; the matrix is diagonally dominant, so no pivoting
        for pivot in 0..5 {
            for row in pivot + 1..5 {
                let factor = matrix[row][pivot] / matrix[pivot][pivot];
                for column in pivot..5 {
                    matrix[row][column] -= factor * matrix[pivot][column];
                }
                rhs[row] -= factor * rhs[pivot];
            }
        }
        let mut nodes = [0.0; 5];
        for row in (0..5).rev() {
            let known: f64 = (row + 1..5).map(|column| matrix[row][column] * nodes[column]).sum();
            nodes[row] = (rhs[row] - known) / matrix[row][row];
        }
        nodes
    }
}

// Hand sigma of the signed EL7 error
// Linearising err_7 = 64 (s_7 / L - 1) with L = sum / 191 gives a slope of
// 64 (1 - 64 / 191) for EL7's own relative error and -64 w_i / 191 for every
// other element. The 2 x 2 elements average four units, so their sigma is half
// the unit's. Each ladder element is taken as its own leg of two units, which
// leaves out the shared series units.
fn el7_sigma_hand_lsb(unit_sigma: f64) -> f64 {
    let total: f64 = WEIGHTS.iter().sum();
    let variance: f64 = (0..8)
        .map(|index| {
            let own = if index == EL7 { 1.0 } else { 0.0 };
            let slope = 64.0 * (own - WEIGHTS[index] / total);
            let sigma = if index < 2 { unit_sigma / 2.0 } else { unit_sigma / 2f64.sqrt() };
            (slope * sigma).powi(2)
        })
        .sum();
    variance.sqrt()
}

#[test]
fn el7_spread_hand_estimate() {
    let case = "el7_spread";

    // Check the coefficient against the kit's card
    let pdk_root = ngspice::pdk_root().expect("the coefficient is checked against the kit");
    let global = pdk_root.join("sky130A/libs.tech/combined/continuous/models_global.spice");
    let text = fs::read_to_string(&global).unwrap_or_else(|error| panic!("cannot read {}: {error}", global.display()));
    let kit_value = kit::find_pattern(&text, "sw_mm_sky130_fd_pr__res_xhigh_po=#", "xhigh mismatch")
        .unwrap_or_else(|error| panic!("{error}"))[0];
    progress(case, &format!("kit coefficient {kit_value}, taken {KIT_MISMATCH}"));
    assert_eq!(kit_value, KIT_MISMATCH);

    // Take the unit's relative sigma from the sized strip
    let unit = sizing().design.unit;
    let unit_sigma = KIT_MISMATCH / (unit.width_um * unit.length_um).sqrt();
    let hand = el7_sigma_hand_lsb(unit_sigma);
    progress(
        case,
        &format!(
            "unit {} x {} um, unit sigma {:.4} %, hand sigma of el7_err_lsb {hand:.4} LSB ({:.2} unit sigmas)",
            unit.width_um,
            unit.length_um,
            unit_sigma * 100.0,
            hand / unit_sigma
        ),
    );

    // Check the slopes as worked on paper
    // (64 * 127 / 191)^2 / 4 + (64 * 64 / 191)^2 / 4 + (64 / 191)^2 * 1365 / 2
    // = 452.7 + 115.0 + 76.6, whose root is 25.38.
    assert!((hand / unit_sigma / 25.38 - 1.0).abs() < 0.005, "hand estimate {} unit sigmas", hand / unit_sigma);

    // Check the drawn model against the ladder reduction
    let ideal = DrawnArray::ideal().swings();
    let mut long_leg0 = DrawnArray::ideal();
    long_leg0.legs[0][1] += 0.8;
    let reduced = ladder_swings([2.8, 2.0, 2.0, 2.0, 2.0, 2.0]);
    let drawn = long_leg0.swings();
    progress(case, &format!("drawn model, ideal swings {ideal:?}"));
    for index in 0..8 {
        assert!((ideal[index] - WEIGHTS[index]).abs() < 1e-9, "ideal swing {index} is {}", ideal[index]);
    }
    for leg in 0..6 {
        assert!((drawn[7 - leg] - reduced[leg]).abs() < 1e-9, "LEG{leg}: {} against {}", drawn[7 - leg], reduced[leg]);
    }

    // Sample the drawn model without linearising
    let samples = 20000;
    let mut rng = Gaussian::new(1);
    let errors: Vec<f64> =
        (0..samples).map(|_| signed_errors(DrawnArray::draw(unit_sigma, &mut rng).swings())[EL7]).collect();
    let mean = errors.iter().sum::<f64>() / samples as f64;
    let sampled = (errors.iter().map(|error| (error - mean).powi(2)).sum::<f64>() / (samples - 1) as f64).sqrt();
    progress(
        case,
        &format!("{samples} drawn arrays, seed 1: sigma {sampled:.4} LSB, mean {mean:+.5} LSB, hand {hand:.4} LSB"),
    );
    assert!((sampled / hand - 1.0).abs() < 0.03, "sampled sigma {sampled} against the hand {hand}");
}
