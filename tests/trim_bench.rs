// Trim bench deck

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};
use std::thread;

use cumin_ladder::calibrate::proof;
use cumin_ladder::corners::{Case, Corners};
use cumin_ladder::kit::ResCorner;
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::sizer::linearity::trim_figures;
use cumin_ladder::sizer::model::{Currents, Nominal};
use cumin_ladder::sizer::{Kit, Sizing};

const VDD: f64 = 1.8;
const SEED: u64 = 1;

// Body of res_xhigh_po_1p41 at tt: 2000 ohm/sq over weff = 1.41 - 0.056 um.
// Lengthening a strip adds body only; the heads stay.
const BODY_OHM_PER_UM: f64 = 2000.0 / (1.41 - 0.056);

// Strips of the MSB in the hierarchical netlist: R_C1 is a 2 x 2 grid and
// bank branch 7 holds one string of 5 segments.
const MSB_RC1: &str = "Xmsb_rc1_";
const MSB_RC1_STRIPS: usize = 4;
const MSB_BRANCH7: &str = "Xmsb_b7_";
const MSB_BRANCH7_STRIPS: usize = 5;

// Figures of the bench, the old form's first
// The old form of the bench (tests/cases/benches/trim_full.sp) prints the first
// OLD_FIGURES of these.
const OLD_FIGURES: usize = 20;
const FIGURE_NAMES: [&str; 22] = [
    "range_down_lsb",
    "range_up_lsb",
    "step_max_lsb",
    "msb1_range_down_lsb",
    "msb1_range_up_lsb",
    "msb1_step_max_lsb",
    "msb2_range_down_lsb",
    "msb2_range_up_lsb",
    "msb2_step_max_lsb",
    "monotonic",
    "lsb_na",
    "w_msb_127",
    "w_msb_128",
    "step_msb_127",
    "w_msb1_128",
    "w_msb2_128",
    "step_max_code",
    "msb1_step_max_code",
    "msb2_step_max_code",
    "solver_retries",
    "separation_err_lsb",
    "op_points",
];

#[derive(Clone, Debug, PartialEq)]
struct Figures {
    range_down_lsb: f64,
    range_up_lsb: f64,
    step_max_lsb: f64,
    msb1_range_down_lsb: f64,
    msb1_range_up_lsb: f64,
    msb1_step_max_lsb: f64,
    msb2_range_down_lsb: f64,
    msb2_range_up_lsb: f64,
    msb2_step_max_lsb: f64,
    monotonic: f64,
    lsb_na: f64,
    w_msb_127: f64,
    w_msb_128: f64,
    step_msb_127: f64,
    w_msb1_128: f64,
    w_msb2_128: f64,
    step_max_code: f64,
    msb1_step_max_code: f64,
    msb2_step_max_code: f64,
    solver_retries: f64,
    separation_err_lsb: f64,
    op_points: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let v = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures {
        range_down_lsb: v[0],
        range_up_lsb: v[1],
        step_max_lsb: v[2],
        msb1_range_down_lsb: v[3],
        msb1_range_up_lsb: v[4],
        msb1_step_max_lsb: v[5],
        msb2_range_down_lsb: v[6],
        msb2_range_up_lsb: v[7],
        msb2_step_max_lsb: v[8],
        monotonic: v[9],
        lsb_na: v[10],
        w_msb_127: v[11],
        w_msb_128: v[12],
        step_msb_127: v[13],
        w_msb1_128: v[14],
        w_msb2_128: v[15],
        step_max_code: v[16],
        msb1_step_max_code: v[17],
        msb2_step_max_code: v[18],
        solver_retries: v[19],
        separation_err_lsb: v[20],
        op_points: v[21],
    })
}

fn describe(f: &Figures) -> String {
    format!(
        "msb down {:.4} up {:.4} step {:.5} at {}, msb1 down {:.4} up {:.4} step {:.5} at {}, \
         msb2 down {:.4} up {:.4} step {:.5} at {}, monotonic {}, lsb_na {:.3}, \
         w_msb_127 {:.3}, w_msb_128 {:.3}, step_msb_127 {:+.5}, w_msb1_128 {:.3}, w_msb2_128 {:.3}, \
         solver retries {}, separation error {:.5} LSB, {} operating points",
        f.range_down_lsb,
        f.range_up_lsb,
        f.step_max_lsb,
        f.step_max_code,
        f.msb1_range_down_lsb,
        f.msb1_range_up_lsb,
        f.msb1_step_max_lsb,
        f.msb1_step_max_code,
        f.msb2_range_down_lsb,
        f.msb2_range_up_lsb,
        f.msb2_step_max_lsb,
        f.msb2_step_max_code,
        f.monotonic,
        f.lsb_na,
        f.w_msb_127,
        f.w_msb_128,
        f.step_msb_127,
        f.w_msb1_128,
        f.w_msb2_128,
        f.solver_retries,
        f.separation_err_lsb,
        f.op_points
    )
}

fn progress(case: &str, message: &str) {
    // Write to stderr directly; the harness holds print! output until a test fails.
    let _ = writeln!(std::io::stderr().lock(), "trim_bench {case}: {message}");
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run_folder(case: &str) -> PathBuf {
    common::run_folder("trim_bench", case)
}

fn sizing() -> Sizing {
    Sizing::read(&root().join("build/adc10/sizing.toml")).expect("the sizing must be built first (make sizing)")
}

// Hierarchical netlist of the DAC and every cell below it
fn hierarchical_netlist() -> String {
    let folder = root().join("build/adc10");
    let mut paths: Vec<PathBuf> = fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("cannot list {}: {error} (make views)", folder.display()))
        .map(|entry| entry.expect("unreadable entry").path())
        .filter(|path| {
            let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
            name.starts_with("dac_adc10") && name.ends_with(".spice")
        })
        .collect();
    paths.sort();
    let text: String = paths
        .iter()
        .map(|path| fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display())))
        .collect::<Vec<_>>()
        .join("\n");
    assert!(text.contains(".subckt dac_adc10 "), "no dac_adc10 subcircuit under {}", folder.display());
    text
}

// Bench text
fn bench_text() -> String {
    fs::read_to_string(root().join("benches/trim.sp")).expect("cannot read benches/trim.sp")
}

// Deck header after the title: models, supply and temperature
fn deck_header() -> String {
    header_at("tt", VDD)
}

fn header_at(section: &str, vdd: f64) -> String {
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let lib = ngspice::kit_section(&pdk_root, section).expect("no model library in the kit");
    format!("{lib}\n.param vdd={vdd}\n.temp 27\n")
}

fn compose_deck(netlist: &str) -> String {
    compose_with(&bench_text(), &deck_header(), netlist)
}

fn compose_with(bench: &str, header: &str, netlist: &str) -> String {
    // Keep the title line first
    let (title, body) = bench.split_once('\n').expect("benches/trim.sp has no body");
    format!("{title}\n{header}{netlist}\n{body}")
}

// Deck run through the shared runner
fn simulate(case: &str, deck: &str) -> Result<String, String> {
    let folder = run_folder(case);
    let pdk_root = ngspice::pdk_root().map_err(|error| error.to_string())?;
    let run = Run::new(&folder, SEED).map_err(|error| error.to_string())?;
    run.simulate(&pdk_root, deck).map_err(|error| error.to_string())
}

fn run_bench(case: &str, netlist: &str) -> Figures {
    progress(case, "running benches/trim.sp");
    let output = simulate(case, &compose_deck(netlist)).unwrap_or_else(|error| panic!("{case}: {error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &describe(&figures));
    figures
}

// Nominal run, shared by the tests
fn nominal() -> &'static Figures {
    static NOMINAL: OnceLock<Figures> = OnceLock::new();
    NOMINAL.get_or_init(|| run_bench("nominal", &hierarchical_netlist()))
}

// Strip lengthening
// Scales the trailing l= of every instance whose name starts with the prefix,
// and returns the edited netlist with the original lengths.
fn scale_strips(netlist: &str, prefix: &str, scale: f64) -> (String, Vec<f64>) {
    let mut lengths = Vec::new();
    let mut edited = String::new();
    for line in netlist.lines() {
        let name = line.split_whitespace().next().unwrap_or("");
        if name.starts_with(prefix) {
            let (head, length) = line.rsplit_once("l=").expect("strip without l=");
            let length: f64 = length.trim().parse().expect("l= is not a number");
            edited += &format!("{head}l={:.4}\n", length * scale);
            lengths.push(length);
        } else {
            edited += &format!("{line}\n");
        }
    }
    (edited, lengths)
}

// Hand deck of one state
// Every input is written as a fixed level, with no control section beyond one
// operating point, and the default solver.
fn state_deck(netlist: &str, label: &str, code_high: &[usize], tm2_code: u32) -> String {
    let mut sources = String::new();
    for bit in 0..11 {
        let level = if code_high.contains(&bit) { "{vdd}" } else { "0" };
        sources += &format!("Vd{bit} in_d{bit} 0 {level}\n");
    }
    for word in 0..3 {
        for bit in 0..8 {
            let high = word == 2 && tm2_code >> bit & 1 == 1;
            let level = if high { "{vdd}" } else { "0" };
            sources += &format!("Vtm{word}_{bit} in_tm{word}_{bit} 0 {level}\n");
        }
    }
    let codes: Vec<String> = (0..11).map(|bit| format!("in_d{bit}")).collect();
    let trims: Vec<String> =
        (0..3).flat_map(|word| (0..8).map(move |bit| format!("in_tm{word}_{bit}"))).collect();
    format!(
        "* trim hand check, {label}\n{}{netlist}\n{sources}\
         Vrefp refp 0 {{vdd}}\nVrefn refn 0 0\nVg vg 0 {{vdd/2}}\nVsupply supply 0 {{vdd}}\n\
         Xdac {} {} refp refn vg supply 0 dac_adc10\n\
         .control\nset num_threads=1\nop\nset numdgt=12\nprint vg#branch\n.endc\n.end\n",
        deck_header(),
        codes.join(" "),
        trims.join(" ")
    )
}

// Output current of each hand state, each in its own run
fn hand_currents(netlist: &str, states: &[(&str, Vec<usize>, u32)]) -> Vec<f64> {
    thread::scope(|scope| {
        let handles: Vec<_> = states
            .iter()
            .map(|(label, high, tm2_code)| {
                let deck = state_deck(netlist, label, high, *tm2_code);
                scope.spawn(move || {
                    let case = format!("hand_{label}");
                    let output = simulate(&case, &deck).unwrap_or_else(|error| panic!("{case}: {error}"));
                    let value = common::parse_figures(&output, &["vg#branch"])
                        .unwrap_or_else(|error| panic!("{case}: {error}"))[0];
                    progress(&case, &format!("current into Vg {value:.9e} A"));
                    value
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("hand run panicked")).collect()
    })
}

// Codes listed in the deck
fn deck_codes(bench: &str) -> Vec<u32> {
    let lines: Vec<&str> = bench.lines().filter(|line| line.trim_start().starts_with("compose codes values")).collect();
    assert_eq!(lines.len(), 1, "benches/trim.sp must list its codes once");
    lines[0]
        .split_whitespace()
        .skip(3)
        .map(|code| code.parse().unwrap_or_else(|_| panic!("code {code:?} is not a number")))
        .collect()
}

// Test 1: hand check of one MSB step and of the LSB
#[test]
fn hand_step_and_lsb() {
    let case = "hand";
    let netlist = hierarchical_netlist();

    // Take each state from a run of its own
    // TM0 and TM1 stay at 0 here, while the bench sets every word to the code,
    // so the check also covers the independence of the elements.
    let ladder: Vec<usize> = (0..6).collect();
    let states = [
        ("low_127", vec![], 127),
        ("msb_127", vec![10], 127),
        ("low_128", vec![], 128),
        ("msb_128", vec![10], 128),
        ("ladder_0", vec![], 0),
        ("ladder_63", ladder, 0),
    ];
    let bench = thread::spawn(nominal);
    let currents = hand_currents(&netlist, &states);
    let figures = bench.join().expect("nominal bench run panicked");

    // Work out the weights by hand
    let lsb = (currents[5] - currents[4]) / 63.0;
    let w127 = (currents[1] - currents[0]) / lsb;
    let w128 = (currents[3] - currents[2]) / lsb;
    let step = w128 - w127;
    progress(
        case,
        &format!(
            "hand lsb {:.4} nA, W(127) {w127:.4}, W(128) {w128:.4}, step {step:+.5} LSB; \
             bench W(127) {:.3}, W(128) {:.3}, step {:+.5} LSB ({:+.3} % off the hand step)",
            lsb * 1e9,
            figures.w_msb_127,
            figures.w_msb_128,
            figures.step_msb_127,
            (figures.step_msb_127 / step - 1.0) * 100.0
        ),
    );
    assert!(step > 0.05, "hand step {step} is too small to check against");
    assert!((figures.step_msb_127 / step - 1.0).abs() < 0.01, "step_msb_127 {} against {step}", figures.step_msb_127);
    assert!((figures.w_msb_127 - w127).abs() < 0.01, "w_msb_127 {} against {w127}", figures.w_msb_127);
    assert!((figures.w_msb_128 - w128).abs() < 0.01, "w_msb_128 {} against {w128}", figures.w_msb_128);

    // Check that the printed step is the difference of the printed weights
    // Both weights carry six digits, so they agree to about 0.001 LSB.
    let printed = figures.w_msb_128 - figures.w_msb_127;
    assert!((printed - figures.step_msb_127).abs() < 0.002, "w_msb_128 - w_msb_127 = {printed}");

    // Check the LSB against vdd / (64 R_u)
    let unit_ohm = sizing().design.unit_ohm;
    let lsb_hand_na = VDD / (64.0 * unit_ohm) * 1e9;
    let apart = figures.lsb_na / lsb_hand_na - 1.0;
    progress(
        case,
        &format!(
            "lsb_na {:.3} against vdd / (64 R_u) = {lsb_hand_na:.3} nA with R_u = {:.0} ohm: {:+.4} % \
             (switch on-resistance and heads); hand ladder {:.4} nA",
            figures.lsb_na,
            unit_ohm,
            apart * 100.0,
            lsb * 1e9
        ),
    );
    assert!(apart.abs() < 0.01, "lsb_na {} against {lsb_hand_na}", figures.lsb_na);
    assert!((figures.lsb_na / (lsb * 1e9) - 1.0).abs() < 1e-4, "lsb_na {} against the hand ladder", figures.lsb_na);
}

// Hand weight after adding series resistance to the element
// The element's swing is vdd / R with VG at mid-rail, so R = vdd / (W lsb).
fn weight_with_series(weight: f64, lsb_na: f64, extra_ohm: f64) -> f64 {
    weight / (1.0 + weight * extra_ohm * lsb_na * 1e-9 / VDD)
}

// Test 2: the range follows R_C1 of the MSB, both ways
#[test]
fn range_follows_rc1() {
    let netlist = hierarchical_netlist();
    let runs: Vec<(&str, f64)> = vec![("rc1_longer", 1.02), ("rc1_shorter", 0.98)];
    let edited: Vec<(String, Vec<f64>)> = runs.iter().map(|(_, scale)| scale_strips(&netlist, MSB_RC1, *scale)).collect();
    for (lengths, (case, _)) in edited.iter().map(|(_, lengths)| lengths).zip(&runs) {
        progress(case, &format!("R_C1 strips of the MSB at l = {lengths:?}"));
        assert_eq!(lengths.len(), MSB_RC1_STRIPS, "R_C1 of the MSB must have {MSB_RC1_STRIPS} strips");
    }

    // Run the nominal and both edits side by side
    let results: Vec<Figures> = thread::scope(|scope| {
        let nominal = scope.spawn(nominal);
        let handles: Vec<_> = edited
            .iter()
            .zip(&runs)
            .map(|((text, _), (case, _))| scope.spawn(move || run_bench(case, text)))
            .collect();
        let mut all = vec![nominal.join().expect("nominal run panicked").clone()];
        all.extend(handles.into_iter().map(|handle| handle.join().expect("bench run panicked")));
        all
    });
    let nominal = &results[0];

    for (index, (case, scale)) in runs.iter().enumerate() {
        let figures = &results[index + 1];

        // Predict the new range by hand
        // The grid is two strings of two strips in parallel, so it changes as one strip.
        let extra_ohm = BODY_OHM_PER_UM * (scale - 1.0) * edited[index].1[0];
        let w0 = 512.0 - nominal.range_down_lsb;
        let w255 = 512.0 + nominal.range_up_lsb;
        let down_hand = 512.0 - weight_with_series(w0, nominal.lsb_na, extra_ohm);
        let up_hand = weight_with_series(w255, nominal.lsb_na, extra_ohm) - 512.0;
        progress(
            case,
            &format!(
                "R_C1 {extra_ohm:+.1} ohm: range_down {:.4} -> {:.4} (hand {down_hand:.4}), \
                 range_up {:.4} -> {:.4} (hand {up_hand:.4})",
                nominal.range_down_lsb, figures.range_down_lsb, nominal.range_up_lsb, figures.range_up_lsb
            ),
        );

        // Check the sense
        if *scale > 1.0 {
            assert!(figures.range_down_lsb > nominal.range_down_lsb + 1.0, "{case}: range_down did not rise");
            assert!(figures.range_up_lsb < nominal.range_up_lsb - 1.0, "{case}: range_up did not fall");
        } else {
            assert!(figures.range_down_lsb < nominal.range_down_lsb - 1.0, "{case}: range_down did not fall");
            assert!(figures.range_up_lsb > nominal.range_up_lsb + 1.0, "{case}: range_up did not rise");
        }

        // Check the size of the change against the hand figure
        let moved_down = figures.range_down_lsb - nominal.range_down_lsb;
        let moved_up = figures.range_up_lsb - nominal.range_up_lsb;
        let hand_down = down_hand - nominal.range_down_lsb;
        let hand_up = up_hand - nominal.range_up_lsb;
        assert!((moved_down / hand_down - 1.0).abs() < 0.03, "{case}: range_down moved {moved_down}, hand {hand_down}");
        assert!((moved_up / hand_up - 1.0).abs() < 0.03, "{case}: range_up moved {moved_up}, hand {hand_up}");

        // Check that the other elements did not move
        for (name, value, reference) in [
            ("msb1_range_down_lsb", figures.msb1_range_down_lsb, nominal.msb1_range_down_lsb),
            ("msb2_range_up_lsb", figures.msb2_range_up_lsb, nominal.msb2_range_up_lsb),
        ] {
            assert!((value - reference).abs() < 1e-3, "{case}: {name} moved from {reference} to {value}");
        }
    }
}

// Test 3: a weak top branch makes the mid-code carry the largest step
// Branch 7 of the MSB carries about 128 times the conductance of branch 0, so
// 3% more length turns the step at 127 to 128 negative by several times its
// nominal size. The nominal bank has its largest step at code 0, the first
// pair of the list, so the two runs pick the largest step in both orders.
#[test]
fn weak_top_branch_breaks_monotonic() {
    let case = "branch7_longer";
    let (netlist, lengths) = scale_strips(&hierarchical_netlist(), MSB_BRANCH7, 1.03);
    progress(case, &format!("branch 7 strips of the MSB at l = {lengths:?}"));
    assert_eq!(lengths.len(), MSB_BRANCH7_STRIPS, "branch 7 of the MSB must have {MSB_BRANCH7_STRIPS} strips");

    let nominal_run = thread::spawn(nominal);
    let figures = run_bench(case, &netlist);
    let nominal = nominal_run.join().expect("nominal run panicked");

    // Check the nominal order: largest step at code 0, above the mid-code step
    assert_eq!(nominal.step_max_code, 0.0, "nominal largest step at {}", nominal.step_max_code);
    assert!(nominal.step_max_lsb > nominal.step_msb_127, "nominal {} against {}", nominal.step_max_lsb, nominal.step_msb_127);
    assert_eq!(nominal.monotonic, 1.0, "the nominal bank is not monotonic");

    // Check the weak branch: negative mid-code step, picked as the largest
    progress(
        case,
        &format!(
            "step at 127 {:+.5} LSB (nominal {:+.5}), step_max_lsb {:.5} at {}, monotonic {}",
            figures.step_msb_127, nominal.step_msb_127, figures.step_max_lsb, figures.step_max_code, figures.monotonic
        ),
    );
    assert!(figures.step_msb_127 < -nominal.step_max_lsb, "step at 127 is {}", figures.step_msb_127);
    assert_eq!(figures.step_max_code, 127.0, "largest step at {}", figures.step_max_code);
    assert!(
        (figures.step_max_lsb - figures.step_msb_127.abs()).abs() < 1e-4,
        "step_max_lsb {} against |step at 127| {}",
        figures.step_max_lsb,
        figures.step_msb_127.abs()
    );
    assert_eq!(figures.monotonic, 0.0, "a negative step must clear monotonic");

    // Check that only the mid-code weights moved
    assert!((figures.range_down_lsb - nominal.range_down_lsb).abs() < 0.05, "range_down {}", figures.range_down_lsb);
    assert!((figures.msb1_step_max_lsb - nominal.msb1_step_max_lsb).abs() < 1e-4, "msb1 step {}", figures.msb1_step_max_lsb);
}

// Test 4: the codes cover the sizer's largest step at every case
#[test]
fn codes_cover_carries_and_predicted_step() {
    let case = "codes";
    let codes = deck_codes(&bench_text());
    progress(case, &format!("{} codes: {codes:?}", codes.len()));

    // Check the list: 0, 255, every carry and its complement, ascending
    assert!(codes.windows(2).all(|pair| pair[0] < pair[1]), "codes are not ascending");
    let pairs: Vec<u32> = codes.windows(2).filter(|pair| pair[1] == pair[0] + 1).map(|pair| pair[0]).collect();
    progress(case, &format!("{} adjacent pairs, from codes {pairs:?}", pairs.len()));
    assert_eq!((codes[0], codes[codes.len() - 1]), (0, 255));
    for j in 0..8 {
        let carry = (1u32 << j) - 1;
        assert!(pairs.contains(&carry), "no step from {carry}");
        assert!(pairs.contains(&(254 - carry)), "no step from {}", 254 - carry);
    }

    // Check the deck's fixed positions of codes 127 and 128
    assert_eq!((codes[13], codes[14]), (127, 128), "w_msb_127 and w_msb_128 read positions 13 and 14");

    // Take the sizer's largest step at each case
    let sizing = sizing();
    let kit = Kit::read(&root().join("build/kit")).expect("the kit data must be built first (make sizing)");
    let cases = Corners::for_dac("adc10").expect("no corners").cases();
    for body_tc in [false, true] {
        let models = kit.models(&cases, body_tc).expect("no case models");
        for model in &models {
            let dac = sizing.design.network.resolve(model, &mut Nominal);
            let currents = Currents::new(&dac);
            for (index, element) in sizing.design.network.trimmed.iter().enumerate() {
                let predicted = trim_figures(&currents, index, element.weight_lsb, 8);
                assert!(
                    pairs.contains(&predicted.step_max_code),
                    "{} {} (body coefficient {body_tc}): predicted largest step {:.4} LSB at {} is not measured",
                    model.case.label(),
                    element.name,
                    predicted.step_max_lsb,
                    predicted.step_max_code
                );
            }
        }
        progress(case, &format!("sizer's largest steps measured at all {} cases, body coefficient {body_tc}", models.len()));
    }
}

// Test 5: garbled or missing figures
// Each sample must be refused for the reason its name gives, not for a figure
// added to the parser after the sample was written.
const GARBLED: [(&str, &str); 13] = [
    ("garbled_empty.txt", "no range_down_lsb line"),
    ("garbled_letter.txt", "no number in \"msb2_step_max_lsb"),
    ("garbled_missing_lsb.txt", "no lsb_na line"),
    ("garbled_missing_mid_weight.txt", "no w_msb2_128 line"),
    ("garbled_missing_op_points.txt", "no op_points line"),
    ("garbled_missing_range_down.txt", "no range_down_lsb line"),
    ("garbled_missing_separation.txt", "no separation_err_lsb line"),
    ("garbled_nan.txt", "not a finite number in \"step_max_lsb"),
    ("garbled_no_figures.txt", "no range_down_lsb line"),
    ("garbled_no_number.txt", "no number in \"range_up_lsb"),
    ("garbled_op_points_no_number.txt", "no number in \"op_points"),
    ("garbled_separation_letter.txt", "no number in \"separation_err_lsb"),
    ("garbled_twice.txt", "monotonic printed twice"),
];

#[test]
fn garbled_figures_refused() {
    let case = "garbled";
    let folder = root().join("tests/cases/trim");
    let good = fs::read_to_string(folder.join("good.txt")).expect("no tests/cases/trim/good.txt");
    let parsed = parse_figures(&good);
    progress(case, &format!("good.txt: {parsed:?}"));
    let figures = parsed.expect("good.txt must parse");
    assert_eq!(figures.range_down_lsb, 27.9764);
    assert_eq!(figures.msb2_step_max_code, 0.0);
    assert_eq!(figures.separation_err_lsb, 5.24e-5);
    assert_eq!(figures.op_points, 87.0);

    // Take every sample in the folder
    let mut garbled: Vec<String> = fs::read_dir(&folder)
        .expect("no tests/cases/trim")
        .map(|entry| entry.expect("unreadable entry").file_name().to_string_lossy().into_owned())
        .filter(|name| name.starts_with("garbled_"))
        .collect();
    garbled.sort();
    let listed: Vec<&str> = GARBLED.iter().map(|(name, _)| *name).collect();
    assert_eq!(garbled, listed, "the samples in tests/cases/trim are not the listed ones");

    // Check each refusal and its reason
    for (name, reason) in GARBLED {
        let text = fs::read_to_string(folder.join(name)).expect("unreadable sample");
        let parsed = parse_figures(&text);
        progress(case, &format!("{name}: {parsed:?}"));
        match parsed {
            Ok(figures) => panic!("{name} parsed as {figures:?}"),
            Err(error) => assert!(error.starts_with(reason), "{name} refused with {error:?}, expected {reason:?}"),
        }
    }
}

// Test 6: missing netlist
#[test]
fn missing_netlist_fails() {
    let case = "missing_netlist";
    let result = simulate(case, &compose_deck(""));
    progress(case, &format!("ngspice: {}", result.as_ref().err().map_or("ran", String::as_str)));
    assert!(result.is_err(), "the deck ran without a DAC netlist");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("trim_bench").join(case);
    let output = fs::read_to_string(folder.join("run.out")).expect("no run.out from the failed run");
    assert!(parse_figures(&output).is_err(), "figures came out without a DAC netlist");
}

// Test 7: one copy of the DAC
#[test]
fn bench_has_one_dac() {
    // Join continuation lines first
    let mut logical: Vec<String> = Vec::new();
    for line in bench_text().lines() {
        match line.strip_prefix('+') {
            Some(rest) if !logical.is_empty() => {
                let last = logical.last_mut().unwrap();
                last.push(' ');
                last.push_str(rest);
            }
            _ => logical.push(line.to_string()),
        }
    }
    let copies = logical
        .iter()
        .filter(|line| line.trim_start().to_ascii_lowercase().starts_with('x'))
        .filter(|line| line.split_whitespace().last() == Some("dac_adc10"))
        .count();
    let ports =
        logical.iter().find(|line| line.starts_with("Xdac ")).map(|line| line.split_whitespace().count() - 2).unwrap_or(0);
    progress("one_dac", &format!("{copies} instance(s) of dac_adc10 in benches/trim.sp, {ports} ports"));
    assert_eq!(copies, 1, "benches/trim.sp must hold exactly one copy of the DAC");
    assert_eq!(ports, 11 + 24 + 5, "the DAC has 40 ports");
}

// Test 8: solver fallback at ss and high supply
// With 1 um switch fingers, at ss, 1.98 V the direct operating point of MSB-1
// high landed on a state with R_C1 and R_C2 at tens of volts. The resistors are
// typical here as at tt, so the recovered figures must stay close to the
// nominal run.
// Listed miss (signoff/pending, adc10:miss:trim-fallback-case): with the 2 um
// switch fingers the point at ss, 27 C, 1.98 V converges without a fallback, so
// this case no longer exercises the recovery, and the trim there is not
// monotonic at the mid-code carry. `make listed-misses` runs it without gating.
#[test]
#[ignore = "listed miss: adc10:miss:trim-fallback-case in signoff/pending"]
fn fallback_recovers_at_high_supply() {
    let case = "ss_1v98";
    let deck = compose_with(&bench_text(), &header_at("ss", 1.98), &hierarchical_netlist());
    let nominal_run = thread::spawn(nominal);
    progress(case, "running benches/trim.sp at ss, 27 C, 1.98 V");
    let output = simulate(case, &deck).unwrap_or_else(|error| panic!("{case}: {error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &describe(&figures));
    let nominal = nominal_run.join().expect("nominal run panicked");

    assert!(figures.solver_retries >= 1.0, "no fallback was needed, so this case no longer exercises it");
    for (name, value, reference) in [
        ("range_down_lsb", figures.range_down_lsb, nominal.range_down_lsb),
        ("range_up_lsb", figures.range_up_lsb, nominal.range_up_lsb),
        ("msb1_range_down_lsb", figures.msb1_range_down_lsb, nominal.msb1_range_down_lsb),
        ("msb1_range_up_lsb", figures.msb1_range_up_lsb, nominal.msb1_range_up_lsb),
        ("msb2_range_down_lsb", figures.msb2_range_down_lsb, nominal.msb2_range_down_lsb),
        ("msb2_range_up_lsb", figures.msb2_range_up_lsb, nominal.msb2_range_up_lsb),
    ] {
        progress(case, &format!("{name} {value:.4} against {reference:.4} at tt"));
        assert!((value - reference).abs() < 0.2, "{name} {value} against {reference} at tt");
    }
    assert_eq!(figures.monotonic, 1.0, "monotonic after the fallback");
}

// Test 9: implausible weights print no figures
// A window below zero refuses every operating point, so the deck must run
// through every fallback at code 0 and then print nothing that parses.
#[test]
fn implausible_weights_give_no_figures() {
    let case = "no_window";
    let bench = bench_text();
    assert_eq!(bench.matches("let window = 0.2\n").count(), 1, "benches/trim.sp must set its window once");
    let refusing = bench.replace("let window = 0.2\n", "let window = -1\n");
    let output = simulate(case, &compose_with(&refusing, &deck_header(), &hierarchical_netlist()))
        .unwrap_or_else(|error| panic!("{case}: {error}"));
    let message = output.lines().find(|line| line.starts_with("trim bench:")).unwrap_or("");
    let parsed = parse_figures(&output);
    progress(case, &format!("{message:?}; parser: {parsed:?}"));
    assert!(message.contains("no figures, trim code 0"), "the deck did not report the refused code");
    assert!(parsed.is_err(), "figures came out of a refused sweep: {parsed:?}");
}

// Test 10: the sizer's wire allowance against the DAC extracted with wire resistance
// Listed miss (signoff/pending, adc10:case:wire-resistance): the configuration
// has no wire allowance yet, while the wiring is about 146, 210 and 290 ohm.
// `make listed-misses` runs it without gating.
// Each trimmed element's mid-code weight is taken on the netlist extracted with
// capacitance only (the sign-off's) and on the one with wire resistance (make
// extracted-rc). The wiring is the series resistance that turns the first into
// the second, R_el (w_c / w_rc - 1), with R_el the element's value. It must be
// the allowance the sizer drew R_C1 short by, within 25% or 30 ohm, and on the
// netlist with wiring each mid-code weight must then lie within the weight of
// 50 ohm of its target.
#[test]
#[ignore = "listed miss: adc10:case:wire-resistance in signoff/pending"]
fn wire_allowance_against_the_rc_extraction() {
    let case = "wire_allowance";
    let read = |path: &str| {
        fs::read_to_string(root().join(path)).unwrap_or_else(|error| panic!("cannot read {path}: {error} (make extracted extracted-rc)"))
    };
    let c_only = read("build/extracted/dac_adc10.spice");
    let with_wires = read("build/extracted_rc/dac_adc10.spice");
    assert!(!c_only.lines().any(|l| l.starts_with("Rw")), "the sign-off's netlist holds wire resistors");
    let wires = with_wires.lines().filter(|l| l.starts_with("Rw")).count();
    assert!(wires > 100, "the netlist with wire resistance holds only {wires} wire resistors");

    let (c, rc) = thread::scope(|scope| {
        let c = scope.spawn(|| run_bench("wire_allowance_c", &c_only));
        let rc = scope.spawn(|| run_bench("wire_allowance_rc", &with_wires));
        (c.join().expect("the c run panicked"), rc.join().expect("the rc run panicked"))
    });

    let sizing = sizing();
    let spec = cumin_ladder::configs::adc10::config().dac;
    let unit = sizing.design.unit_ohm;
    let mids = [(c.w_msb_128, rc.w_msb_128), (c.w_msb1_128, rc.w_msb1_128), (c.w_msb2_128, rc.w_msb2_128)];
    let mut failures = Vec::new();
    for (i, (element, (w_c, w_rc))) in sizing.design.network.trimmed.iter().zip(mids).enumerate() {
        let r_el = spec.binary_ohm(unit, i as u8);
        let measured = r_el * (w_c / w_rc - 1.0);
        let allowed: f64 = element.wiring.iter().map(|p| p.ohm).sum();
        let tolerance = (0.25 * allowed).max(30.0);
        let weight_tolerance = element.weight_lsb * 50.0 / r_el;
        progress(
            case,
            &format!(
                "{}: mid-code {w_c:.3} LSB without wiring, {w_rc:.3} LSB with {wires} wire resistors; wiring {measured:.0} ohm \
                 against the allowance of {allowed:.0} ohm (within {tolerance:.0}); {:+.3} LSB from {} (within {weight_tolerance:.3})",
                element.name,
                w_rc - element.weight_lsb,
                element.weight_lsb
            ),
        );
        if (measured - allowed).abs() > tolerance {
            failures.push(format!("{}: wiring {measured:.0} ohm against the allowance {allowed:.0} ohm", element.name));
        }
        if (w_rc - element.weight_lsb).abs() > weight_tolerance {
            failures.push(format!("{}: mid-code weight {w_rc:.3} LSB with wiring, target {}", element.name, element.weight_lsb));
        }
    }
    progress(case, &format!("MSB range with wiring: down {:.3}, up {:.3} LSB", rc.range_down_lsb, rc.range_up_lsb));
    assert!(failures.is_empty(), "{failures:?}");
}

// Corners of the specification, each at its own temperature and supply
// The expected cases are written out so that a changed limits file shows here.
fn spec_corners() -> Vec<Case> {
    let corners = Corners::for_dac("adc10").expect("no corners in signoff/dac_adc10.limits.toml");
    let expected = [
        ("tt", "tt", ResCorner::Nominal, 27.0, 1.8),
        ("slow", "ss", ResCorner::High, 125.0, 1.62),
        ("fast", "ff", ResCorner::Low, -40.0, 1.98),
    ];
    expected
        .iter()
        .map(|&(name, process, res, temp_c, vdd)| {
            let case = corners.corner(name).unwrap_or_else(|| panic!("no corner {name}")).clone();
            assert_eq!((case.process.as_str(), case.res, case.temp_c, case.vdd), (process, res, temp_c, vdd), "corner {name}");
            case
        })
        .collect()
}

fn extracted_netlist() -> String {
    let path = root().join("build/extracted/dac_adc10.spice");
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error} (make extracted)", path.display()))
}

// Bench deck at a corner, composed as the calibration proof composes it
fn corner_deck(bench_path: &str, case: &Case, netlist: &str) -> String {
    let text = fs::read_to_string(root().join(bench_path)).unwrap_or_else(|error| panic!("cannot read {bench_path}: {error}"));
    let text = proof::bench_text(root(), "trim", &text).unwrap_or_else(|error| panic!("{bench_path}: {error}"));
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let header = ngspice::case_header(&pdk_root, case, None).unwrap_or_else(|error| panic!("{}: {error}", case.label()));
    proof::compose(&text, &header, netlist).unwrap_or_else(|error| panic!("{bench_path}: {error}"))
}

// Trimmed elements as the bench orders them
const ELEMENTS: [(&str, usize); 3] = [("msb", 10), ("msb1", 9), ("msb2", 8)];

// Trim code of the separation hand check
const SEPARATION_CODE: u32 = 100;

// Hand deck of the separation points
// The inputs start low at trim code 0 and are moved with alter, as in the
// bench, but on the default solver. Each point prints the current into VG and
// the current drawn from VREFP under its own name.
fn separation_deck(header: &str, netlist: &str, vdd: f64) -> (String, Vec<String>) {
    let mut sources = String::new();
    for bit in 0..11 {
        sources += &format!("Vd{bit} in_d{bit} 0 0\n");
    }
    for word in 0..3 {
        for bit in 0..8 {
            sources += &format!("Vtm{word}_{bit} in_tm{word}_{bit} 0 0\n");
        }
    }
    let codes: Vec<String> = (0..11).map(|bit| format!("in_d{bit}")).collect();
    let trims: Vec<String> = (0..3).flat_map(|word| (0..8).map(move |bit| format!("in_tm{word}_{bit}"))).collect();

    let mut names = Vec::new();
    let mut point = |label: String, high: &[usize]| {
        let mut text = String::new();
        for bit in high {
            text += &format!("alter vd{bit} dc = {vdd}\n");
        }
        text += &format!("op\nlet {label}_out = vg#branch\nlet {label}_ref = -vrefp#branch\nprint {label}_out {label}_ref\n");
        for bit in high {
            text += &format!("alter vd{bit} dc = 0\n");
        }
        names.push(format!("{label}_out"));
        names.push(format!("{label}_ref"));
        text
    };
    let mut control = String::new();
    for code in [0, SEPARATION_CODE] {
        if code != 0 {
            for bit in (0..8).filter(|bit| code >> bit & 1 == 1) {
                for word in 0..3 {
                    control += &format!("alter vtm{word}_{bit} dc = {vdd}\n");
                }
            }
        }
        control += &point(format!("low_{code}"), &[]);
        for (element, bit) in ELEMENTS {
            control += &point(format!("{element}_{code}"), &[bit]);
        }
        if code == 0 {
            let ladder: Vec<usize> = (0..6).collect();
            control += &point("ladder_0".to_string(), &ladder);
        }
    }
    let deck = format!(
        "* trim separation hand check\n{header}{netlist}\n{sources}\
         Vrefp refp 0 {{vdd}}\nVrefn refn 0 0\nVg vg 0 {{vdd/2}}\nVsupply supply 0 {{vdd}}\n\
         Xdac {} {} refp refn vg supply 0 dac_adc10\n\
         .control\nset num_threads=1\nset numdgt=12\n{control}.endc\n.end\n",
        codes.join(" "),
        trims.join(" ")
    );
    (deck, names)
}

// The bench's swings to within its constant
// With element w alone high, swing_w = VG_w - (sum over v of VG_v - VREFP_v) / 2.
fn bench_swings(out: [f64; 3], reference: [f64; 3]) -> [f64; 3] {
    let sum: f64 = (0..3).map(|w| out[w] - reference[w]).sum();
    out.map(|value| value - sum / 2.0)
}

// Test 11: hand check of the separation formula at a trim code inside the range
// One deck at tt on the extracted DAC takes, at trim code 0, every bit low,
// each trimmed element alone and the ladder at 63, then at code 100 on all
// three words every bit low and each element alone. The bench's swing at code
// 100, with the constant from code 0, must match out(element) - out(all low).
#[test]
fn separation_formula_by_hand() {
    let case = "separation_hand";
    let tt = spec_corners().remove(0);
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");
    let header = ngspice::case_header(&pdk_root, &tt, None).expect("no tt header");
    let (deck, names) = separation_deck(&header, &extracted_netlist(), tt.vdd);
    progress(case, &format!("{} points at trim codes 0 and {SEPARATION_CODE}, {}", names.len() / 2, tt.label()));
    let output = simulate(case, &deck).unwrap_or_else(|error| panic!("{case}: {error}"));
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = common::parse_figures(&output, &refs).unwrap_or_else(|error| panic!("{case}: {error}"));
    let value = |name: &str| values[names.iter().position(|known| known == name).unwrap()];
    let elements_at = |code: u32| {
        let out = ELEMENTS.map(|(element, _)| value(&format!("{element}_{code}_out")));
        let reference = ELEMENTS.map(|(element, _)| value(&format!("{element}_{code}_ref")));
        (out, reference, value(&format!("low_{code}_out")))
    };
    let lsb = (value("ladder_0_out") - value("low_0_out")) / 63.0;
    assert!(lsb > 0.0, "ladder current {lsb} A");

    // Work out the constant at code 0, as the bench does
    let (out_0, reference_0, low_0) = elements_at(0);
    let swings_0 = bench_swings(out_0, reference_0);
    let offsets: Vec<f64> = (0..3).map(|w| out_0[w] - low_0 - swings_0[w]).collect();
    let constant = offsets.iter().sum::<f64>() / 3.0;
    let spread_0 = offsets.iter().map(|offset| (offset - constant).abs()).fold(0.0, f64::max) / lsb;

    // Compare the formula with the exact swings at the trim code
    let (out, reference, low) = elements_at(SEPARATION_CODE);
    let swings = bench_swings(out, reference);
    let mut worst: f64 = 0.0;
    for (w, (element, _)) in ELEMENTS.iter().enumerate() {
        let exact = (out[w] - low) / lsb;
        let formula = (swings[w] + constant) / lsb;
        let at_0 = (out_0[w] - low_0) / lsb;
        progress(
            case,
            &format!(
                "{element}: weight {at_0:.4} LSB at code 0, {exact:.4} LSB at code {SEPARATION_CODE} exact, \
                 {formula:.4} LSB by the bench formula, {:+.6} LSB apart",
                formula - exact
            ),
        );
        worst = worst.max((formula - exact).abs());
    }
    progress(
        case,
        &format!(
            "lsb {:.4} nA, constant {:.3} LSB, spread at code 0 {spread_0:.6} LSB, largest difference at code {SEPARATION_CODE} \
             {worst:.6} LSB (bound {SEPARATION_HAND_LSB} LSB)",
            lsb * 1e9,
            constant / lsb
        ),
    );

    // Check that the bound would catch half or twice the constant, or its sign
    assert!((constant / lsb).abs() / 2.0 > 100.0 * SEPARATION_HAND_LSB, "constant {} LSB", constant / lsb);
    assert!(worst < SEPARATION_HAND_LSB, "the bench formula is {worst} LSB off the exact swing at code {SEPARATION_CODE}");
}

// Largest accepted difference of the formula from the exact swings
// Each element's exact swing less the formula's is sum / 2 - out(all low) at
// the code, less the constant, the same for the three elements. So the three
// offsets at code 0 agree to rounding, and the check measures how far the
// constant drifts from code 0 to code 100. It was 2e-5 LSB at tt, while half
// the constant is about 24 LSB.
const SEPARATION_HAND_LSB: f64 = 1e-3;

// Bench forms compared at the corners
const FULL_BENCH: &str = "tests/cases/benches/trim_full.sp";
const NEW_BENCH: &str = "benches/trim.sp";

// Op form of the bench, the form before its fixed points became a dc sweep
const OP_BENCH: &str = "tests/cases/benches/trim_op.sp";

// Common figures of both forms and how each is bounded
// The bench prints six digits, so the weights at 127 and 128 resolve 0.001 LSB.
#[derive(Clone, Copy, Debug)]
enum Bound {
    // Absolute, in LSB
    Lsb(f64),
    // Relative to the old form's figure
    Relative(f64),
    // Printed only
    Shown,
}

const COMMON_FIGURES: [(&str, Bound); 15] = [
    ("range_down_lsb", Bound::Lsb(0.01)),
    ("range_up_lsb", Bound::Lsb(0.01)),
    ("msb1_range_down_lsb", Bound::Lsb(0.01)),
    ("msb1_range_up_lsb", Bound::Lsb(0.01)),
    ("msb2_range_down_lsb", Bound::Lsb(0.01)),
    ("msb2_range_up_lsb", Bound::Lsb(0.01)),
    ("w_msb_127", Bound::Lsb(0.01)),
    ("w_msb_128", Bound::Lsb(0.01)),
    ("w_msb1_128", Bound::Lsb(0.01)),
    ("w_msb2_128", Bound::Lsb(0.01)),
    ("step_max_lsb", Bound::Relative(0.02)),
    ("msb1_step_max_lsb", Bound::Relative(0.02)),
    ("msb2_step_max_lsb", Bound::Relative(0.02)),
    ("step_msb_127", Bound::Relative(0.02)),
    ("lsb_na", Bound::Shown),
];

// Figures read off each form without a bound of their own
const SHOWN_FIGURES: [&str; 5] = ["monotonic", "step_max_code", "msb1_step_max_code", "msb2_step_max_code", "solver_retries"];

// Largest accepted separation error of the new form
// The error is the drift of the constant from code 0 to code 255, which is the
// error of every weight at code 255: each corner's range-up differences from
// the full form came out at its separation error (0.00005, 0.00067 and
// 0.00008 LSB at tt, slow and fast). The bound is half the weights' bound
// against the full form, about 7 times the largest found, at slow.
const SEPARATION_LIMIT_LSB: f64 = 0.005;
const OP_POINTS_LIMIT: f64 = 90.0;

// Runs of the three forms at the three corners, on the extracted DAC
// Three runs at a time, the slowest first. The bench and its op form print
// twelve digits. One set of runs serves the comparisons with the full form
// and with the op form.
struct CornerRun {
    new: String,
    full: String,
    op: String,
}

fn corner_runs() -> &'static [CornerRun] {
    static RUNS: OnceLock<Vec<CornerRun>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let corners = spec_corners();
        let netlist = extracted_netlist();
        let mut jobs: Vec<(usize, &str)> = Vec::new();
        for index in (0..corners.len()).rev() {
            jobs.push((index, OP_BENCH));
            jobs.push((index, FULL_BENCH));
            jobs.push((index, NEW_BENCH));
        }
        let outputs: Vec<Mutex<Option<String>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
        let next = AtomicUsize::new(0);
        thread::scope(|scope| {
            for _ in 0..3 {
                scope.spawn(|| loop {
                    let job = next.fetch_add(1, Ordering::SeqCst);
                    let Some(&(index, bench)) = jobs.get(job) else { break };
                    let case = &corners[index];
                    let form = match bench {
                        NEW_BENCH => "new",
                        OP_BENCH => "op",
                        _ => "full",
                    };
                    let label = format!("corners_{}_{form}", case.corner);
                    progress(&label, &format!("running {bench} at {} on the extracted DAC", case.label()));
                    let started = std::time::Instant::now();
                    let mut deck = corner_deck(bench, case, &netlist);
                    if bench != FULL_BENCH {
                        deck = common::precise(&deck, FIGURE_NAMES.len());
                    }
                    let output = simulate(&label, &deck).unwrap_or_else(|error| panic!("{label}: {error}"));
                    progress(&label, &format!("done in {:.1} s", started.elapsed().as_secs_f64()));
                    *outputs[job].lock().unwrap() = Some(output);
                });
            }
        });
        let outputs: Vec<String> =
            outputs.into_iter().map(|slot| slot.into_inner().unwrap().expect("a corner run left no output")).collect();
        let output = |index: usize, bench: &str| outputs[jobs.iter().position(|&job| job == (index, bench)).unwrap()].clone();
        (0..corners.len())
            .map(|index| CornerRun { new: output(index, NEW_BENCH), full: output(index, FULL_BENCH), op: output(index, OP_BENCH) })
            .collect()
    })
}

// Test 12: each figure of the bench against its full form at the three corners
#[test]
fn figures_match_the_full_bench_at_the_corners() {
    let case = "corners";
    let corners = spec_corners();
    let runs = corner_runs();

    let mut failures = Vec::new();
    let mut largest: Vec<(f64, String)> = vec![(0.0, String::new()); COMMON_FIGURES.len()];
    for (corner, CornerRun { new: new_output, full: full_output, .. }) in corners.iter().zip(runs) {
        let name = &corner.corner;
        let figures = parse_figures(new_output).unwrap_or_else(|error| panic!("{name}, {NEW_BENCH}: {error}"));
        let new = common::parse_figures(new_output, &FIGURE_NAMES).unwrap();
        let full = common::parse_figures(full_output, &FIGURE_NAMES[..OLD_FIGURES])
            .unwrap_or_else(|error| panic!("{name}, {FULL_BENCH}: {error}"));
        let value = |values: &[f64], figure: &str| values[FIGURE_NAMES.iter().position(|known| *known == figure).unwrap()];
        progress(case, &format!("{name} new: {}", describe(&figures)));

        // Compare every common figure
        let mut line = Vec::new();
        for (slot, (figure, bound)) in COMMON_FIGURES.iter().enumerate() {
            let (a, b) = (value(&new, figure), value(&full, figure));
            let (apart, shown) = match bound {
                Bound::Lsb(_) => ((a - b).abs(), format!("{:+.5} LSB", a - b)),
                Bound::Relative(_) | Bound::Shown => ((a / b - 1.0).abs(), format!("{:+.3} %", (a / b - 1.0) * 100.0)),
            };
            line.push(format!("{figure} {b:.5} -> {a:.5} ({shown})"));
            if apart > largest[slot].0 || largest[slot].1.is_empty() {
                largest[slot] = (apart, format!("{shown} at {name}"));
            }
            let limit = match bound {
                Bound::Lsb(limit) | Bound::Relative(limit) => *limit,
                Bound::Shown => f64::INFINITY,
            };
            if !(apart <= limit) {
                failures.push(format!("{name}: {figure} {a} against {b} in the full bench"));
            }
        }
        progress(case, &format!("{name} full -> new: {}", line.join(", ")));
        let shown: Vec<String> = SHOWN_FIGURES
            .iter()
            .map(|figure| format!("{figure} {} -> {}", value(&full, figure), value(&new, figure)))
            .collect();
        progress(case, &format!("{name} full -> new: {}", shown.join(", ")));

        // Check the new figures of their own
        let range_up = ["range_up_lsb", "msb1_range_up_lsb", "msb2_range_up_lsb"]
            .map(|figure| (value(&new, figure) - value(&full, figure)).abs())
            .into_iter()
            .fold(0.0, f64::max);
        progress(
            case,
            &format!(
                "{name}: separation error {:.5} LSB (bound {SEPARATION_LIMIT_LSB}), largest range-up difference {range_up:.5} LSB, \
                 {} operating points (bound {OP_POINTS_LIMIT})",
                figures.separation_err_lsb, figures.op_points
            ),
        );
        if figures.monotonic != value(&full, "monotonic") {
            failures.push(format!("{name}: monotonic {} against {} in the full bench", figures.monotonic, value(&full, "monotonic")));
        }
        if figures.op_points > OP_POINTS_LIMIT {
            failures.push(format!("{name}: {} operating points", figures.op_points));
        }
        if !(figures.separation_err_lsb < SEPARATION_LIMIT_LSB) {
            failures.push(format!("{name}: separation error {} LSB", figures.separation_err_lsb));
        }
    }

    // Print the largest difference of each figure
    for ((figure, bound), (_, at)) in COMMON_FIGURES.iter().zip(&largest) {
        progress(case, &format!("largest difference of {figure}: {at} (bound {bound:?})"));
    }
    assert!(failures.is_empty(), "{failures:?}");
}

// Test 13: every figure of the bench against its op form
// The op form (tests/cases/benches/trim_op.sp) takes every point by an op of
// its own, with the inputs on plain voltage sources. The bench takes its 87
// points in one dc sweep of an index source when warm and by ops when cold,
// so the corners cover both. Codes, flags and counts must be equal, each
// weight, range, step and the separation error within OP_FORM_LSB, and the LSB
// itself within OP_FORM_LSB of the full scale.
const OP_FORM_LSB: f64 = 1e-4;

// Figures that are counts, codes or flags, equal in both forms
const EXACT_FIGURES: [&str; 6] = ["monotonic", "step_max_code", "msb1_step_max_code", "msb2_step_max_code", "solver_retries", "op_points"];

// Largest departure of each figure from the op form, against its bound
fn against_op_form(label: &str, new_output: &str, op_output: &str, largest: &mut [(f64, String)]) -> Vec<String> {
    let new = common::parse_figures(new_output, &FIGURE_NAMES).unwrap_or_else(|error| panic!("{label}: {error}"));
    let op = common::parse_figures(op_output, &FIGURE_NAMES).unwrap_or_else(|error| panic!("{label}: op form: {error}"));
    let lsb_na = op[FIGURE_NAMES.iter().position(|name| *name == "lsb_na").unwrap()];
    let mut misses = Vec::new();
    for (slot, name) in FIGURE_NAMES.iter().enumerate() {
        let apart = (new[slot] - op[slot]).abs();
        let (apart, bound) = if EXACT_FIGURES.contains(name) {
            (apart, 0.0)
        } else if *name == "lsb_na" {
            (apart * 1023.0 / lsb_na, OP_FORM_LSB)
        } else {
            (apart, OP_FORM_LSB)
        };
        if apart >= largest[slot].0 {
            largest[slot] = (apart, label.to_string());
        }
        if !(apart <= bound) {
            misses.push(format!("{label}: {name} {} against {} in the op form", new[slot], op[slot]));
        }
    }
    progress(
        "op_form",
        &format!("{label}: range up {:.8} against {:.8} LSB, {} points against {}", new[1], op[1], new[21], op[21]),
    );
    misses
}

fn report_largest(largest: &[(f64, String)]) {
    for (name, (apart, at)) in FIGURE_NAMES.iter().zip(largest) {
        progress("op_form", &format!("largest difference of {name}: {apart:.3e} at {at}"));
    }
}

#[test]
fn figures_match_the_op_form_at_the_corners() {
    let corners = spec_corners();
    let mut largest = vec![(0.0, String::new()); FIGURE_NAMES.len()];
    let mut misses = Vec::new();
    for (corner, run) in corners.iter().zip(corner_runs()) {
        misses.extend(against_op_form(&corner.label(), &run.new, &run.op, &mut largest));
    }
    report_largest(&largest);
    assert!(misses.is_empty(), "{misses:?}");
}

// The same on the netlist with wire resistance at tt
#[test]
fn figures_match_the_op_form_with_wire_resistance() {
    let path = root().join("build/extracted_rc/dac_adc10.spice");
    let netlist = fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error} (make extracted-rc)", path.display()));
    let tt = spec_corners().remove(0);
    let [new, op] = [NEW_BENCH, OP_BENCH].map(|bench| common::precise(&corner_deck(bench, &tt, &netlist), FIGURE_NAMES.len()));
    let (new, op) = thread::scope(|scope| {
        let op = scope.spawn(|| simulate("op_form_rc_tt", &op).unwrap_or_else(|error| panic!("op form: {error}")));
        let new = simulate("new_rc_tt", &new).unwrap_or_else(|error| panic!("bench: {error}"));
        (new, op.join().expect("the op form panicked"))
    });
    let mut largest = vec![(0.0, String::new()); FIGURE_NAMES.len()];
    let misses = against_op_form("tt with wire resistance", &new, &op, &mut largest);
    report_largest(&largest);
    assert!(misses.is_empty(), "{misses:?}");
}

// Trim codes of the index table, from the pwl of the deck's trim_code function
fn table_codes(bench: &str) -> Result<Vec<u32>, String> {
    let mut lines = bench.lines().skip_while(|line| !line.starts_with(".func trim_code(k)"));
    let mut body = lines.next().ok_or("no trim_code function")?.to_string();
    for line in lines {
        let Some(rest) = line.strip_prefix('+') else { break };
        body.push(' ');
        body.push_str(rest);
    }
    let pairs = body.split_once("pwl(position(k),").ok_or("no pwl over the position")?.1;
    let pairs = pairs.split(')').next().ok_or("no end to the pwl")?;
    let values: Vec<&str> = pairs.split(',').map(str::trim).collect();
    if values.len() % 2 != 0 {
        return Err(format!("{} values, not pairs", values.len()));
    }
    let mut codes = Vec::new();
    for (position, pair) in values.chunks(2).enumerate() {
        let at: usize = pair[0].parse().map_err(|_| format!("position {:?} is no number", pair[0]))?;
        if at != position {
            return Err(format!("position {at} where {position} is due"));
        }
        codes.push(pair[1].parse().map_err(|_| format!("code {:?} is no number", pair[1]))?);
    }
    Ok(codes)
}

// Test 14: the index table lists the control section's codes
#[test]
fn index_table_lists_the_codes() {
    let bench = bench_text();
    let table = table_codes(&bench).unwrap_or_else(|error| panic!("benches/trim.sp: {error}"));
    progress("index_table", &format!("{} codes in the index table", table.len()));
    assert_eq!(table, deck_codes(&bench), "the index table and the control section list different codes");
    let garbled = bench.replacen("15,191,", "15,x191,", 1);
    assert!(table_codes(&garbled).is_err(), "a garbled table parsed");
    let skipped = bench.replacen(" 15,191,", "", 1);
    assert!(table_codes(&skipped).is_err(), "a table without position 15 parsed");
}

// Test 15: a point off its listed inputs, or a probe off the deck's temperature, gives no figures
// A sound deck of the same kind gives figures, so each refusal is for the
// reason its case names.
#[test]
fn garbled_inputs_give_no_figures() {
    let netlist = hierarchical_netlist();
    let netlist = &netlist;
    let cases = [
        ("sound", "", "", "27", ""),
        ("table", "15,191,", "15,190,", "27", "point 47 does not hold its listed inputs"),
        ("probe", "Rprobe probe 0 1k tc1=0.01", "Rprobe probe 0 1k tc1=0.011", "60", "the probe reads"),
    ];
    thread::scope(|scope| {
        for (label, from, to, temp, message) in cases {
            scope.spawn(move || {
                let case = format!("garbled_{label}");
                let bench = bench_text();
                assert!(from.is_empty() || bench.matches(from).count() == 1, "{case}: the bench must hold {from:?} once");
                let header = deck_header().replace(".temp 27\n", &format!(".temp {temp}\n"));
                let text = if from.is_empty() { bench } else { bench.replace(from, to) };
                let output = simulate(&case, &compose_with(&text, &header, netlist)).unwrap_or_else(|error| panic!("{case}: {error}"));
                let said: Vec<&str> = output.lines().filter(|line| line.starts_with("trim bench:")).collect();
                let parsed = parse_figures(&output);
                progress(&case, &format!("{said:?}; parser: {}", parsed.as_ref().map_or_else(|e| e.clone(), |_| "figures".into())));
                if message.is_empty() {
                    assert!(parsed.is_ok() && said.is_empty(), "{case}: the sound deck gave no figures");
                } else {
                    assert!(said.iter().any(|line| line.contains(message)), "{case}: the deck did not say {message:?}");
                    assert!(parsed.is_err(), "{case}: figures came out of a garbled deck");
                }
            });
        }
    });
}

// Largest accepted difference of the sizer's MSB steps from the bench's, relative
// The sizer holds each off trim gate's subthreshold current. Without it the
// sizer's largest step was 0.264 LSB at fast, 125 C, 1.62 V where the bench
// measured 0.850 LSB on the 220 kohm design, so the bound catches a model that
// is a factor of 2 off, or that leaves the leakage out.
const SIZER_STEP_APART: f64 = 0.1;

// Carries of the MSB measured by hand
const HAND_CARRIES: [u32; 2] = [63, 127];

// Hand deck of the MSB alone at each code of a carry and the code after it
// All three words take the code, as in the bench. Each point prints the
// current into VG; the ladder at code 63 gives the LSB of the same run.
fn carry_deck(header: &str, netlist: &str, vdd: f64) -> (String, Vec<String>) {
    let mut sources = String::new();
    for bit in 0..11 {
        sources += &format!("Vd{bit} in_d{bit} 0 0\n");
    }
    for word in 0..3 {
        for bit in 0..8 {
            sources += &format!("Vtm{word}_{bit} in_tm{word}_{bit} 0 0\n");
        }
    }
    let codes: Vec<String> = (0..11).map(|bit| format!("in_d{bit}")).collect();
    let trims: Vec<String> = (0..3).flat_map(|word| (0..8).map(move |bit| format!("in_tm{word}_{bit}"))).collect();
    let mut names = Vec::new();
    let mut control = String::new();
    let mut point = |label: String, high: &[usize], control: &mut String| {
        for bit in high {
            *control += &format!("alter vd{bit} dc = {vdd}\n");
        }
        *control += &format!("op\nlet {label} = vg#branch\nprint {label}\n");
        for bit in high {
            *control += &format!("alter vd{bit} dc = 0\n");
        }
        names.push(label);
    };
    point("low_ladder".into(), &[], &mut control);
    point("ladder_63".into(), &[0, 1, 2, 3, 4, 5], &mut control);
    for code in HAND_CARRIES.iter().flat_map(|&c| [c, c + 1]) {
        for bit in 0..8 {
            let level = if code >> bit & 1 == 1 { vdd } else { 0.0 };
            for word in 0..3 {
                control += &format!("alter vtm{word}_{bit} dc = {level}\n");
            }
        }
        point(format!("low_{code}"), &[], &mut control);
        point(format!("msb_{code}"), &[10], &mut control);
    }
    let deck = format!(
        "* MSB carries by hand\n{header}{netlist}\n{sources}\
         Vrefp refp 0 {{vdd}}\nVrefn refn 0 0\nVg vg 0 {{vdd/2}}\nVsupply supply 0 {{vdd}}\n\
         Xdac {} {} refp refn vg supply 0 dac_adc10\n\
         .control\nset num_threads=1\nset numdgt=12\n{control}.endc\n.end\n",
        codes.join(" "),
        trims.join(" ")
    );
    (deck, names)
}

// Test 16: the sizer's MSB steps against the bench and the hand carries, hot and typical
#[test]
fn sizer_steps_against_the_bench() {
    let case = "sizer_steps";
    let corners = Corners::for_dac("adc10").expect("no corners in signoff/dac_adc10.limits.toml");
    let pick = |name: &str, temp_c: f64, vdd: f64| Case { temp_c, vdd, ..corners.corner(name).unwrap_or_else(|| panic!("no corner {name}")).clone() };
    let cases = [pick("fast", 125.0, 1.62), pick("tt", 27.0, 1.8)];
    let netlist = extracted_netlist();
    let pdk_root = ngspice::pdk_root().expect("the deck needs the kit's models");

    // Run the bench and the hand carries at each case, two runs at a time
    let jobs: Vec<(usize, bool)> = (0..cases.len()).flat_map(|k| [(k, true), (k, false)]).collect();
    let outputs: Vec<Mutex<Option<(String, Vec<String>)>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
    let next = AtomicUsize::new(0);
    thread::scope(|scope| {
        for _ in 0..2 {
            scope.spawn(|| loop {
                let job = next.fetch_add(1, Ordering::SeqCst);
                let Some(&(k, bench)) = jobs.get(job) else { break };
                let at = &cases[k];
                let label = format!("{case}_{}_{}C_{}V_{}", at.corner, at.temp_c, at.vdd, if bench { "bench" } else { "hand" });
                let (deck, names) = if bench {
                    (corner_deck(NEW_BENCH, at, &netlist), Vec::new())
                } else {
                    let header = ngspice::case_header(&pdk_root, at, None).unwrap_or_else(|error| panic!("{label}: {error}"));
                    carry_deck(&header, &netlist, at.vdd)
                };
                progress(&label, &format!("running at {} on the extracted DAC", at.label()));
                let output = simulate(&label, &deck).unwrap_or_else(|error| panic!("{label}: {error}"));
                *outputs[job].lock().unwrap() = Some((output, names));
            });
        }
    });
    let outputs: Vec<(String, Vec<String>)> =
        outputs.into_iter().map(|slot| slot.into_inner().unwrap().expect("a run left no output")).collect();

    // Compare the sizer's steps with each case's runs
    let sizing = sizing();
    let kit = Kit::read(&root().join("build/kit")).expect("the kit data must be built first (make sizing)");
    let mut failures = Vec::new();
    for (k, at) in cases.iter().enumerate() {
        let bench = parse_figures(&outputs[2 * k].0).unwrap_or_else(|error| panic!("{}: {error}", at.label()));
        let (hand_output, names) = &outputs[2 * k + 1];
        let refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let values = common::parse_figures(hand_output, &refs).unwrap_or_else(|error| panic!("{}: {error}", at.label()));
        let value = |name: &str| values[names.iter().position(|known| known == name).unwrap()];
        let lsb = (value("ladder_63") - value("low_ladder")) / 63.0;
        let hand_weight = |code: u32| (value(&format!("msb_{code}")) - value(&format!("low_{code}"))) / lsb;

        // Sizer's model of the case as ngspice runs it
        let model = kit.models(std::slice::from_ref(at), false).expect("case model").remove(0);
        let dac = sizing.design.network.resolve(&model, &mut Nominal);
        let currents = Currents::new(&dac);
        let sizer_weight = |code: u32| currents.trimmed_swing(0, code) / currents.lsb();
        let predicted = trim_figures(&currents, 0, sizing.design.network.trimmed[0].weight_lsb, 8);

        let mut rows = vec![(
            format!("largest step (sizer at code {}, bench at code {})", predicted.step_max_code, bench.step_max_code),
            predicted.step_max_lsb,
            bench.step_max_lsb,
        )];
        rows.push(("step 127 to 128, bench".into(), sizer_weight(128) - sizer_weight(127), bench.step_msb_127));
        for carry in HAND_CARRIES {
            rows.push((
                format!("step {carry} to {}, by hand", carry + 1),
                sizer_weight(carry + 1) - sizer_weight(carry),
                hand_weight(carry + 1) - hand_weight(carry),
            ));
        }
        for (what, sizer, measured) in rows {
            let apart = sizer / measured - 1.0;
            progress(case, &format!("{}: {what}: sizer {sizer:.4} LSB, ngspice {measured:.4} LSB, {:+.2} %", at.label(), apart * 100.0));
            if !(apart.abs() <= SIZER_STEP_APART) {
                failures.push(format!("{}: {what}: sizer {sizer} against {measured} LSB", at.label()));
            }
        }
    }
    assert!(failures.is_empty(), "{failures:?}");
}
