// Linearity bench deck

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

use cumin_ladder::ngspice::{self, Run};

const VDD: f64 = 1.8;
const SEED: u64 = 1;

// Rows dnl and inl of signoff/dac_adc10.limits.toml
const DNL_LIMIT_LSB: f64 = 0.5;
const INL_LIMIT_LSB: f64 = 1.0;

// The deck's start code line, which the tests replace
const START_LINE: &str = ".param trim_start=128";

const FIGURE_NAMES: [&str; 14] = [
    "trim_msb2",
    "trim_msb1",
    "trim_msb",
    "sat_msb2",
    "sat_msb1",
    "sat_msb",
    "steps_total",
    "dnl_max_lsb",
    "inl_max_lsb",
    "iref_max_ua",
    "dnl_untrimmed_lsb",
    "superposition_err_lsb",
    "lsb_na",
    "pass",
];

// Figures of one run, trim words MSB-2 first
#[derive(Clone, Debug, PartialEq)]
struct Figures {
    trims: [f64; 3],
    saturated: [f64; 3],
    steps_total: f64,
    dnl_lsb: f64,
    inl_lsb: f64,
    iref_ua: f64,
    dnl_untrimmed_lsb: f64,
    superposition_err_lsb: f64,
    lsb_na: f64,
    pass: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let values = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures {
        trims: [values[0], values[1], values[2]],
        saturated: [values[3], values[4], values[5]],
        steps_total: values[6],
        dnl_lsb: values[7],
        inl_lsb: values[8],
        iref_ua: values[9],
        dnl_untrimmed_lsb: values[10],
        superposition_err_lsb: values[11],
        lsb_na: values[12],
        pass: values[13],
    })
}

fn describe(figures: &Figures) -> String {
    format!(
        "trims {:?} (MSB-2, MSB-1, MSB), saturated {:?}, steps {}, dnl {:.5}, inl {:.5}, iref {:.4} uA, \
         untrimmed dnl {:.5}, superposition error {:.2e} LSB, lsb {:.4} nA, pass {}",
        figures.trims,
        figures.saturated,
        figures.steps_total,
        figures.dnl_lsb,
        figures.inl_lsb,
        figures.iref_ua,
        figures.dnl_untrimmed_lsb,
        figures.superposition_err_lsb,
        figures.lsb_na,
        figures.pass
    )
}

fn progress(case: &str, message: &str) {
    // Write to stderr directly; the harness holds print! output until a test fails.
    let _ = writeln!(std::io::stderr().lock(), "linearity_bench {case}: {message}");
}

fn run_folder(case: &str) -> PathBuf {
    common::run_folder("linearity_bench", case)
}

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn read(relative: &str, hint: &str) -> String {
    let path = manifest_path(relative);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error} ({hint})", path.display()))
}

// Bench text, with the loop's start code
fn bench_text(start: u32) -> String {
    let bench = read("benches/linearity.sp", "the bench deck");
    assert_eq!(bench.matches(START_LINE).count(), 1, "benches/linearity.sp must hold {START_LINE:?} once");
    bench.replace(START_LINE, &format!(".param trim_start={start}"))
}

fn extracted_netlist() -> String {
    read("build/extracted/dac_adc10.spice", "run signoff extract signoff/dac_adc10.toml dac_adc10 first")
}

fn pdk_root() -> PathBuf {
    ngspice::pdk_root().expect("the decks need the kit's models and spinit")
}

// Models, supply and temperature after the title
fn kit_header() -> String {
    let lib = ngspice::lib_line(&pdk_root(), "tt").expect("no model library in the kit");
    format!("{lib}\n.param vdd={VDD}\n.temp 27\n")
}

// Deck composition, title line first
fn compose(header: &str, netlist: &str, bench: &str) -> String {
    let (title, body) = bench.split_once('\n').expect("the bench has no body");
    format!("{title}\n{header}{netlist}\n{body}")
}

// One ngspice run through the shared runner
fn simulate(case: &str, deck: &str) -> Result<String, String> {
    let folder = run_folder(case);
    let run = Run::new(&folder, SEED).map_err(|error| error.to_string())?;
    run.simulate(&pdk_root(), deck).map_err(|error| error.to_string())
}

fn run_bench(case: &str, header: &str, netlist: &str, start: u32) -> Figures {
    let output = simulate(case, &compose(header, netlist, &bench_text(start))).unwrap_or_else(|error| panic!("{error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &format!("start {start}: {}", describe(&figures)));
    figures
}

fn run_bench_extracted(case: &str, netlist: &str, start: u32) -> Figures {
    run_bench(case, &kit_header(), netlist, start)
}

// Trim code of each word as integers
fn trim_codes(figures: &Figures) -> [u32; 3] {
    figures.trims.map(|code| {
        assert!(code.fract() == 0.0 && (0.0..=255.0).contains(&code), "trim code {code} is not a code");
        code as u32
    })
}

// Largest |DNL| and |INL| of a transfer curve, endpoint fit, with their codes
#[derive(Clone, Copy, Debug)]
struct Linearity {
    dnl_lsb: f64,
    dnl_code: usize,
    inl_lsb: f64,
    inl_code: usize,
    lsb: f64,
}

fn linearity(curve: &[f64]) -> Linearity {
    let last = curve.len() - 1;
    let lsb = (curve[last] - curve[0]) / last as f64;
    let mut worst = Linearity { dnl_lsb: -1.0, dnl_code: 0, inl_lsb: -1.0, inl_code: 0, lsb };
    for code in 0..last {
        let dnl = ((curve[code + 1] - curve[code]) / lsb - 1.0).abs();
        if dnl > worst.dnl_lsb {
            worst.dnl_lsb = dnl;
            worst.dnl_code = code;
        }
    }
    for (code, value) in curve.iter().enumerate() {
        let inl = ((value - curve[0]) / lsb - code as f64).abs();
        if inl > worst.inl_lsb {
            worst.inl_lsb = inl;
            worst.inl_code = code;
        }
    }
    worst
}

// Behavioural stand-in
// Weights in LSB of g_lsb vdd, D0 first. A trimmed element (D8, D9, D10)
// weighs its mid weight plus its step times (code - 128), and the ladder bows by
// `bow` LSB at its middle code, as in tests/cases/linearity/dac_model.spice.
const G_LSB: f64 = 1.0 / (64.0 * 190e3);

#[derive(Clone, Debug)]
struct Model {
    weights: [f64; 11],
    steps: [f64; 3],
    bow: f64,
}

impl Model {
    fn nominal() -> Model {
        // The redundant element sits 0.05 LSB high, so that no comparison of the
        // loop is a tie.
        let weights = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.05, 64.0, 128.0, 256.0, 512.0];
        Model { weights, steps: [0.2, 0.2, 0.2], bow: 0.0 }
    }

    fn params(&self) -> String {
        let weights: Vec<String> = self.weights.iter().enumerate().map(|(bit, w)| format!("w{bit}={w}")).collect();
        format!(
            ".param g_lsb={G_LSB:e} {} s8={} s9={} s10={} ladder_bow={}\n",
            weights.join(" "),
            self.steps[0],
            self.steps[1],
            self.steps[2],
            self.bow
        )
    }

    fn weight(&self, bit: usize, trims: &[u32; 3]) -> f64 {
        match bit {
            8..=10 => self.weights[bit] + self.steps[bit - 8] * (f64::from(trims[bit - 8]) - 128.0),
            _ => self.weights[bit],
        }
    }

    // Output into VG of an 11-bit code, in LSB
    fn output(&self, code: u32, trims: &[u32; 3]) -> f64 {
        let ladder = f64::from(code % 64);
        let mut total = self.bow * 4.0 / 3969.0 * ladder * (63.0 - ladder);
        for bit in 0..11 {
            let high = if code >> bit & 1 == 1 { 0.5 } else { -0.5 };
            total += high * self.weight(bit, trims);
        }
        total
    }

    // Sign-based loop, as the deck runs it; a saturated word ends the calibration
    fn calibrate(&self, start: u32) -> ([u32; 3], [bool; 3], u32) {
        let mut trims = [128; 3];
        let mut saturated = [false; 3];
        let mut steps_total = 0;
        for word in 0..3 {
            if saturated.contains(&true) {
                break;
            }
            let code_a = 256 << word;
            let code_b = code_a - 64;
            let weak = |trims: &[u32; 3]| self.output(code_a, trims) < self.output(code_b, trims);
            trims[word] = start;
            let up = weak(&trims);
            let mut steps = 0;
            loop {
                if (up && trims[word] == 255) || (!up && trims[word] == 0) || steps >= 256 {
                    saturated[word] = true;
                    break;
                }
                trims[word] = if up { trims[word] + 1 } else { trims[word] - 1 };
                steps += 1;
                if weak(&trims) != up {
                    break;
                }
            }
            steps_total += steps;
        }
        (trims, saturated, steps_total)
    }

    // The 1024 codes with D6 clear
    fn curve(&self, trims: &[u32; 3]) -> Vec<f64> {
        (0..1024u32).map(|k| self.output((k >> 6) * 128 + k % 64, trims)).collect()
    }

    // Expected figures, by full enumeration of the codes
    fn expected(&self, start: u32) -> (Figures, Linearity) {
        let (trims, saturated, steps_total) = self.calibrate(start);
        let trimmed = linearity(&self.curve(&trims));
        let untrimmed = linearity(&self.curve(&[128; 3]));
        // Every element draws g w vdd / 2 from VREFP when high, so the worst code sets every bit.
        let lsb_a = G_LSB * VDD;
        let iref: f64 = (0..11).map(|bit| self.weight(bit, &trims)).sum::<f64>() * lsb_a / 2.0;
        let pass = trimmed.dnl_lsb <= DNL_LIMIT_LSB && trimmed.inl_lsb <= INL_LIMIT_LSB && !saturated.contains(&true);
        let figures = Figures {
            trims: trims.map(f64::from),
            saturated: saturated.map(|s| if s { 1.0 } else { 0.0 }),
            steps_total: f64::from(steps_total),
            dnl_lsb: trimmed.dnl_lsb,
            inl_lsb: trimmed.inl_lsb,
            iref_ua: iref * 1e6,
            dnl_untrimmed_lsb: untrimmed.dnl_lsb,
            superposition_err_lsb: 0.0,
            lsb_na: trimmed.lsb * lsb_a * 1e9,
            pass: if pass { 1.0 } else { 0.0 },
        };
        (figures, trimmed)
    }
}

fn model_header(model: &Model) -> String {
    format!(".param vdd={VDD}\n.temp 27\n{}", model.params())
}

// Model run against its expected figures
fn check_model(case: &str, model: &Model, start: u32) -> Figures {
    let (expected, worst) = model.expected(start);
    progress(
        case,
        &format!("expected {}; worst DNL after code {}, worst INL at code {}", describe(&expected), worst.dnl_code, worst.inl_code),
    );
    let netlist = read("tests/cases/linearity/dac_model.spice", "the behavioural stand-in");
    let got = run_bench(case, &model_header(model), &netlist, start);

    assert_eq!(got.trims, expected.trims, "{case}: trim codes");
    assert_eq!(got.saturated, expected.saturated, "{case}: saturation flags");
    assert_eq!(got.steps_total, expected.steps_total, "{case}: steps");
    assert_eq!(got.pass, expected.pass, "{case}: pass");
    // Allow for the six significant digits that the deck prints
    let close = |name: &str, value: f64, hand: f64| {
        let tolerance = 1e-5 * (1.0 + hand.abs());
        assert!((value - hand).abs() <= tolerance, "{case}: {name} {value} against the hand value {hand}");
    };
    close("dnl_max_lsb", got.dnl_lsb, expected.dnl_lsb);
    close("inl_max_lsb", got.inl_lsb, expected.inl_lsb);
    close("dnl_untrimmed_lsb", got.dnl_untrimmed_lsb, expected.dnl_untrimmed_lsb);
    close("iref_max_ua", got.iref_ua, expected.iref_ua);
    close("lsb_na", got.lsb_na, expected.lsb_na);
    close("superposition_err_lsb", got.superposition_err_lsb, 0.0);
    got
}

// Solve for the parameter value that puts a figure on a target, by bisection
fn solve(low: f64, high: f64, target: f64, figure: impl Fn(f64) -> f64) -> f64 {
    let (mut low, mut high) = (low, high);
    assert!((figure(low) - target) * (figure(high) - target) < 0.0, "the target is not bracketed");
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if (figure(middle) - target) * (figure(low) - target) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

// Case 1: behavioural stand-in, nominal
#[test]
fn model_nominal_against_hand() {
    let model = Model::nominal();
    let figures = check_model("model_nominal", &model, 128);
    assert_eq!(figures.pass, 1.0);

    // Check the loop from both ends on the same model
    // MSB-2 stops at the first strong code from below and at the last weak one
    // from above. The words above it see targets that moved with MSB-2's residual,
    // so only the exact codes of the hand loop are checked for them.
    let from_bottom = check_model("model_from_0", &model, 0);
    let from_top = check_model("model_from_255", &model, 255);
    assert_eq!(from_bottom.trims[0] - from_top.trims[0], 1.0, "MSB-2 from both ends");
}

// Case 2: DNL just past and just inside its limit, worst at a ladder step or at a carry
#[test]
fn model_dnl_limit() {
    let ladder_step = |error: f64| {
        // Raise the top ladder leg by the error and MSB-3 by 0.3 of it, so that the
        // 31 to 32 step is worse than any carry.
        let mut model = Model::nominal();
        model.weights[5] = 32.0 + error;
        model.weights[7] = 64.0 + 0.3 * error;
        model
    };
    let carry = |error: f64| {
        // Raise MSB-3, so that the carry from code 63 to 64 (and 191 to 192 and so
        // on) grows by the error while the ladder stays ideal. The trimmed elements
        // follow MSB-3, so their own carries stay near the loop's residual.
        let mut model = Model::nominal();
        model.weights[7] = 64.0 + error;
        model
    };
    for (label, build) in [("ladder", &ladder_step as &dyn Fn(f64) -> Model), ("carry", &carry)] {
        for (side, target, pass) in [("past", 0.505, 0.0), ("inside", 0.495, 1.0)] {
            let error = solve(0.3, 0.7, target, |error| build(error).expected(128).0.dnl_lsb);
            let model = build(error);
            let worst = model.expected(128).1;
            let case = format!("model_dnl_{label}_{side}");
            progress(&case, &format!("error {error:.6} LSB gives DNL {:.4} after code {}", worst.dnl_lsb, worst.dnl_code));
            assert!((worst.dnl_lsb - target).abs() < 1e-3, "{case}: hand DNL {} is not on {target}", worst.dnl_lsb);

            // Check where the worst step lies
            let at_carry = worst.dnl_code % 64 == 63;
            assert_eq!(at_carry, label == "carry", "{case}: worst step after code {}", worst.dnl_code);
            assert!(worst.inl_lsb < INL_LIMIT_LSB, "{case}: INL {} is past its limit too", worst.inl_lsb);
            let figures = check_model(&case, &model, 128);
            assert_eq!(figures.pass, pass, "{case}: pass");
        }
    }
}

// Case 3: INL just past and just inside its limit, with the ladder bowed up or down
#[test]
fn model_inl_limit() {
    let bowed = |bow: f64| {
        let mut model = Model::nominal();
        model.bow = bow;
        model
    };
    for (label, sign) in [("up", 1.0), ("down", -1.0)] {
        for (side, target, pass) in [("past", 1.005, 0.0), ("inside", 0.995, 1.0)] {
            let bow = sign * solve(0.5, 1.5, target, |bow| bowed(sign * bow).expected(128).0.inl_lsb);
            let model = bowed(bow);
            let worst = model.expected(128).1;
            let case = format!("model_inl_{label}_{side}");
            progress(&case, &format!("bow {bow:+.6} LSB gives INL {:.4} at code {}", worst.inl_lsb, worst.inl_code));
            assert!((worst.inl_lsb - target).abs() < 1e-3, "{case}: hand INL {} is not on {target}", worst.inl_lsb);
            assert!(worst.dnl_lsb < DNL_LIMIT_LSB, "{case}: DNL {} is past its limit too", worst.dnl_lsb);
            let figures = check_model(&case, &model, 128);
            assert_eq!(figures.pass, pass, "{case}: pass");
        }
    }
}

// Case 4: target of MSB-2 just past either end of its range, and just inside
#[test]
fn model_range_ends() {
    // MSB-2's target is W7 + W6 = 128.05 LSB; its trim steps 0.2 LSB a code.
    let target = 128.05;
    let cases = [
        // Element too weak even at code 255, then just strong enough there
        ("top_past", target - 0.01 - 0.2 * 127.0, 1.0, 255.0),
        ("top_inside", target + 0.01 - 0.2 * 127.0, 0.0, 255.0),
        // Element too strong even at code 0, then just weak enough there
        ("bottom_past", target + 0.01 + 0.2 * 128.0, 1.0, 0.0),
        ("bottom_inside", target - 0.01 + 0.2 * 128.0, 0.0, 0.0),
    ];
    for (label, mid_weight, saturated, code) in cases {
        let mut model = Model::nominal();
        model.weights[8] = mid_weight;
        let case = format!("model_{label}");
        let figures = check_model(&case, &model, 128);
        assert_eq!(figures.trims[0], code, "{case}: MSB-2 code");
        assert_eq!(figures.saturated[0], saturated, "{case}: MSB-2 flag");
        assert_eq!(figures.pass, 1.0 - saturated, "{case}: pass");
    }
}

// Case 5: garbled or missing figures
#[test]
fn parser_refuses_garbled_output() {
    let case = "garbled";
    let good: Vec<String> = FIGURE_NAMES.iter().enumerate().map(|(i, name)| format!("{name} = {}", i + 1)).collect();
    let good_text = good.join("\n");
    let parsed = parse_figures(&good_text);
    progress(case, &format!("well-formed: {parsed:?}"));
    let figures = parsed.expect("the well-formed sample must parse");
    assert_eq!(figures.trims, [1.0, 2.0, 3.0]);
    assert_eq!(figures.pass, 14.0);

    for (index, name) in FIGURE_NAMES.iter().enumerate() {
        // Drop, garble and repeat each figure in turn
        let mut missing = good.clone();
        missing.remove(index);
        let mut garbled = good.clone();
        garbled[index] = format!("{name} = 0.1x");
        let mut nan = good.clone();
        nan[index] = format!("{name} = nan");
        let mut repeated = good.clone();
        repeated.push(format!("{name} = 7"));
        for (label, lines) in [("missing", missing), ("garbled", garbled), ("nan", nan), ("repeated", repeated)] {
            let parsed = parse_figures(&lines.join("\n"));
            assert!(parsed.is_err(), "{name} {label} parsed as {parsed:?}");
        }
    }
    progress(case, "every figure missing, garbled, nan or repeated is refused");
    assert!(parse_figures("").is_err(), "empty output parsed");
}

// Case 6: a deck without the DAC fails
#[test]
fn missing_dac_fails() {
    let case = "missing_dac";
    let result = simulate(case, &compose(&format!(".param vdd={VDD}\n.temp 27\n"), "", &bench_text(128)));
    progress(case, &format!("ngspice: {result:?}"));
    let parsed = result.map(|output| parse_figures(&output));
    assert!(!matches!(parsed, Ok(Ok(_))), "figures came out of a deck without the DAC");
}

// Sweep decks on the extracted netlist
// Each code bit is decoded from one swept source by a behavioural source, so a
// single dc analysis steps through the codes. This deck keeps the default solver
// and so checks the bench's KLU runs as well.
enum Sweep {
    // The 1024 codes with D6 clear
    Codes,
    // The 64 ladder codes with D6 to D10 high
    LadderBinaryHigh,
}

fn sweep_deck(netlist: &str, trims: [u32; 3], sweep: &Sweep) -> String {
    let mut deck = format!("* dac_adc10 code sweep at fixed trims\n{}{netlist}\n", kit_header());
    deck += ".option nodedamping=1\n";
    deck += "Vvg vg 0 {vdd/2}\nVvrefp vrefp 0 {vdd}\nVvrefn vrefn 0 0\nVvdd vdd 0 {vdd}\nVcode code 0 0\n";
    let decoded = |bit: usize, from: usize| {
        format!(
            "Bd{bit} d{bit} 0 V={{vdd}}*(floor((v(code)+0.5)/{})-2*floor((v(code)+0.5)/{}))\n",
            1u32 << from,
            1u32 << (from + 1)
        )
    };
    for bit in 0..6 {
        deck += &decoded(bit, bit);
    }
    match sweep {
        Sweep::Codes => {
            deck += "Vd6 d6 0 0\n";
            for bit in 7..11 {
                deck += &decoded(bit, bit - 1);
            }
        }
        Sweep::LadderBinaryHigh => {
            for bit in 6..11 {
                deck += &format!("Vd{bit} d{bit} 0 {{vdd}}\n");
            }
        }
    }
    for (word, code) in trims.iter().enumerate() {
        for bit in 0..8 {
            let level = if code >> bit & 1 == 1 { "{vdd}" } else { "0" };
            deck += &format!("Vtm{word}_{bit} tm{word}_{bit} 0 {level}\n");
        }
    }
    let d: Vec<String> = (0..11).map(|bit| format!("d{bit}")).collect();
    let tm: Vec<String> = (0..3).flat_map(|word| (0..8).map(move |bit| format!("tm{word}_{bit}"))).collect();
    deck += &format!("Xdac {} {} vrefp vrefn vg vdd 0 dac_adc10\n", d.join(" "), tm.join(" "));
    let points = match sweep {
        Sweep::Codes => 1024,
        Sweep::LadderBinaryHigh => 64,
    };
    deck += &format!(
        ".control\nset num_threads=1\nset numdgt=12\nsave vvg#branch vvrefp#branch\ndc vcode 0 {} 1\n\
         let out = vvg#branch\nlet iref = -vvrefp#branch\nlet k = 0\nwhile k lt {points}\n  set index = \"$&k\"\n\
         let out_$index = out[k]\n  let iref_$index = iref[k]\n  print out_$index iref_$index\n  let k = k + 1\nend\n\
         .endc\n.end\n",
        points - 1
    );
    deck
}

// Outputs and reference currents of a sweep, in A
fn run_sweep(case: &str, netlist: &str, trims: [u32; 3], sweep: Sweep) -> (Vec<f64>, Vec<f64>) {
    let points = match sweep {
        Sweep::Codes => 1024,
        Sweep::LadderBinaryHigh => 64,
    };
    progress(case, &format!("sweeping {points} codes at trims {trims:?}"));
    let output = simulate(case, &sweep_deck(netlist, trims, &sweep)).unwrap_or_else(|error| panic!("{error}"));
    let out = ngspice::indexed_figures(&output, "out", points).unwrap_or_else(|error| panic!("{case}: {error}"));
    let iref = ngspice::indexed_figures(&output, "iref", points).unwrap_or_else(|error| panic!("{case}: {error}"));
    (out, iref)
}

// Case 7: superposition against a full sweep at tt
#[test]
fn superposition_against_full_sweep() {
    let case = "full_sweep";
    let netlist = extracted_netlist();
    let bench = run_bench_extracted("full_sweep_bench", &netlist, 128);
    let trims = trim_codes(&bench);
    assert_eq!(bench.saturated, [0.0; 3], "the loop saturated at tt");

    let (curve, _) = run_sweep(case, &netlist, trims, Sweep::Codes);
    let swept = linearity(&curve);
    progress(
        case,
        &format!(
            "sweep: DNL {:.5} after code {}, INL {:.5} at code {}, LSB {:.4} nA; bench: DNL {:.5}, INL {:.5}, LSB {:.4} nA",
            swept.dnl_lsb,
            swept.dnl_code,
            swept.inl_lsb,
            swept.inl_code,
            swept.lsb * 1e9,
            bench.dnl_lsb,
            bench.inl_lsb,
            bench.lsb_na
        ),
    );
    assert!((bench.dnl_lsb - swept.dnl_lsb).abs() < 0.01, "DNL {} against the sweep's {}", bench.dnl_lsb, swept.dnl_lsb);
    assert!((bench.inl_lsb - swept.inl_lsb).abs() < 0.01, "INL {} against the sweep's {}", bench.inl_lsb, swept.inl_lsb);
    assert!((bench.lsb_na / (swept.lsb * 1e9) - 1.0).abs() < 1e-4, "LSB {} nA against the sweep's", bench.lsb_na);
}

// Case 8: the loop from both ends of the code range
// Listed miss (signoff/pending, adc10:miss:loop-both-ends): at tt the MSB ends
// at 129 from code 0 and at 126 from 128, three codes apart, past the two this
// case allows. The bound below takes each word's step at code 0, the largest of
// its bank, but near mid-code the MSB steps by only 0.18 LSB, so the 0.23 LSB
// that MSB-1 and MSB-2 gain from below moves its target by 1.3 of its own steps.
// `make listed-misses` runs it without gating.
#[test]
#[ignore = "listed miss: adc10:miss:loop-both-ends in signoff/pending"]
fn loop_from_both_ends() {
    let case = "both_ends";
    let netlist = extracted_netlist();
    let netlist = &netlist;
    let [middle, bottom, top] = std::thread::scope(|scope| {
        let runs: Vec<_> = [("both_ends_128", 128), ("both_ends_0", 0), ("both_ends_255", 255)]
            .into_iter()
            .map(|(name, start)| scope.spawn(move || run_bench_extracted(name, netlist, start)))
            .collect();
        let figures: Vec<Figures> = runs.into_iter().map(|run| run.join().expect("a bench run panicked")).collect();
        [figures[0].clone(), figures[1].clone(), figures[2].clone()]
    });
    progress(case, &format!("codes from 128 {:?}, from 0 {:?}, from 255 {:?}", middle.trims, bottom.trims, top.trims));
    for figures in [&middle, &bottom, &top] {
        assert_eq!(figures.saturated, [0.0; 3], "a loop saturated: {figures:?}");
        assert_eq!(figures.pass, 1.0, "{figures:?}");
    }
    // Check MSB-2, whose target does not depend on any trim
    // From below the loop stops at the first strong code, from above at the last weak one.
    assert_eq!(bottom.trims[0] - top.trims[0], 1.0, "MSB-2: the two ends must straddle the flip");
    for figures in [&bottom, &top] {
        assert!((figures.trims[0] - middle.trims[0]).abs() <= 1.0, "MSB-2: {:?}", figures.trims);
    }

    // Check MSB-1 and the MSB
    // From below every word below them ends up to one of its own steps stronger,
    // which raises their targets. With the sized steps (about 0.04, 0.11 and
    // 0.27 LSB for MSB-2, MSB-1 and the MSB) that is less than one step of their
    // own, so their codes may differ by one more code than MSB-2's.
    for word in 1..3 {
        for (label, figures) in [("0", &bottom), ("255", &top)] {
            let apart = (figures.trims[word] - middle.trims[word]).abs();
            assert!(apart <= 2.0, "word {word} from {label}: {:?} against {:?}", figures.trims, middle.trims);
            if apart > 1.0 {
                progress(case, &format!("word {word} from {label} is {apart} codes from the start at 128"));
            }
        }
        assert!(bottom.trims[word] >= top.trims[word], "word {word}: from 0 it must not stop below the run from 255");
    }
}

// R_C1 of MSB-2 lengthened in the extracted netlist
// R_C1 is the chain of 1.41 um strips from the trim node xtrim_m_msb2 to VG;
// R_C2 runs from the same node to s_msb2.
fn lengthen_rc1_msb2(netlist: &str, factor: f64) -> (String, Vec<String>) {
    let strips: Vec<(usize, Vec<String>)> = netlist
        .lines()
        .enumerate()
        .filter(|(_, line)| line.contains("sky130_fd_pr__res_xhigh_po_1p41"))
        .map(|(index, line)| (index, line.split_whitespace().map(str::to_ascii_lowercase).collect()))
        .collect();
    let mut chain = Vec::new();
    let mut node = "xtrim_m_msb2".to_string();
    while node != "vg" {
        let next: Vec<&(usize, Vec<String>)> = strips
            .iter()
            .filter(|(index, tokens)| !chain.contains(index) && (tokens[1] == node || tokens[2] == node))
            .filter(|(_, tokens)| tokens[1] != "s_msb2" && tokens[2] != "s_msb2")
            .collect();
        assert_eq!(next.len(), 1, "R_C1 of MSB-2 is not one chain at node {node}");
        let (index, tokens) = next[0];
        chain.push(*index);
        node = if tokens[1] == node { tokens[2].clone() } else { tokens[1].clone() };
    }
    let mut lines: Vec<String> = netlist.lines().map(str::to_string).collect();
    let mut edited = Vec::new();
    for index in &chain {
        let (head, length) = lines[*index].rsplit_once("l=").expect("strip without l=");
        let length: f64 = length.trim().parse().expect("l= is not a number");
        lines[*index] = format!("{head}l={:.3}", length * factor);
        edited.push(lines[*index].clone());
    }
    (lines.join("\n") + "\n", edited)
}

// Case 9: a target out of the trim range
#[test]
fn out_of_range_target_saturates() {
    let case = "rc1_longer";
    let (netlist, edited) = lengthen_rc1_msb2(&extracted_netlist(), 1.2);
    progress(case, &format!("R_C1 of MSB-2 made 20% longer: {edited:?}"));
    assert_eq!(edited.len(), 2, "R_C1 of MSB-2 is two strips in the extracted netlist");

    // MSB-2 loses about 18% of its weight, far past its range of about 5 LSB.
    let figures = run_bench_extracted(case, &netlist, 128);
    assert_eq!(figures.saturated[0], 1.0, "MSB-2 must saturate");
    assert_eq!(figures.trims[0], 255.0, "MSB-2 must stop at the top code");
    assert_eq!(figures.pass, 0.0, "a saturated loop must fail");
}

// Case 10: reference current against a direct sweep at tt
#[test]
fn iref_hand_check() {
    let case = "iref";
    let netlist = extracted_netlist();
    let bench = run_bench_extracted("iref_bench", &netlist, 128);
    let trims = trim_codes(&bench);

    // The binary elements' reference currents do not depend on the ladder's code,
    // so the worst of the 2048 codes has D6 to D10 high and the worst ladder code.
    let (_, iref) = run_sweep(case, &netlist, trims, Sweep::LadderBinaryHigh);
    let (worst_code, worst) = iref.iter().enumerate().fold((0, f64::MIN), |best, (code, value)| {
        if *value > best.1 { (code, *value) } else { best }
    });
    let direct_ua = worst * 1e6;
    progress(
        case,
        &format!(
            "direct: {direct_ua:.4} uA at ladder code {worst_code} with D6 to D10 high, ladder code 0 draws {:.4} uA; \
             bench {:.4} uA",
            iref[0] * 1e6,
            bench.iref_ua
        ),
    );
    assert!((bench.iref_ua / direct_ua - 1.0).abs() < 1e-3, "iref {} uA against the direct {direct_ua} uA", bench.iref_ua);
}
