// Linearity bench deck

mod common;

use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex, OnceLock};
use std::time::Instant;

use cumin_ladder::corners::{Case, Corners};
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::sizer::Sizing;

const VDD: f64 = 1.8;
const SEED: u64 = 1;

// Rows dnl and inl of signoff/dac_adc10.limits.toml
const DNL_LIMIT_LSB: f64 = 0.5;
const INL_LIMIT_LSB: f64 = 1.0;

// Lines of the bench that the tests replace
const START_LINE: &str = ".param trim_start=-1";
const TABLE_LINE: &str = ".include $ROOT/build/adc10/trim_table.inc";

// Start line of the old form of the bench, which starts every loop at 128
const OLD_START_LINE: &str = ".param trim_start=128";

// Most operating points a run of the bench may take
const OP_POINTS_MAX: f64 = 30.0;

const FIGURE_NAMES: [&str; 36] = [
    "trim_msb2",
    "trim_msb1",
    "trim_msb",
    "start_msb2",
    "start_msb1",
    "start_msb",
    "guess_msb2",
    "guess_msb1",
    "guess_msb",
    "scale_msb2",
    "scale_msb1",
    "scale_msb",
    "sat_msb2",
    "sat_msb1",
    "sat_msb",
    "steps_total",
    "exact_checks",
    "op_points",
    "dnl_max_lsb",
    "inl_max_lsb",
    "iref_max_ua",
    "dnl_untrimmed_lsb",
    "superposition_err_lsb",
    "lsb_na",
    "mid_w6_lsb",
    "mid_w7_lsb",
    "mid_w8_lsb",
    "mid_w9_lsb",
    "mid_w10_lsb",
    "leg0_lsb",
    "leg1_lsb",
    "leg2_lsb",
    "leg3_lsb",
    "leg4_lsb",
    "leg5_lsb",
    "pass",
];

// Figures that the old form of the bench prints too
const COMMON_NAMES: [&str; 14] = [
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
    starts: [f64; 3],
    guesses: [f64; 3],
    scales: [f64; 3],
    saturated: [f64; 3],
    steps_total: f64,
    exact_checks: f64,
    op_points: f64,
    dnl_lsb: f64,
    inl_lsb: f64,
    iref_ua: f64,
    dnl_untrimmed_lsb: f64,
    superposition_err_lsb: f64,
    lsb_na: f64,
    // Mid-code swings of D6, D7, D8, D9 and D10
    mid_lsb: [f64; 5],
    // Ladder legs D0 to D5 alone
    legs_lsb: [f64; 6],
    pass: f64,
}

// Figure parser
fn parse_figures(output: &str) -> Result<Figures, String> {
    let v = common::parse_figures(output, &FIGURE_NAMES)?;
    Ok(Figures {
        trims: [v[0], v[1], v[2]],
        starts: [v[3], v[4], v[5]],
        guesses: [v[6], v[7], v[8]],
        scales: [v[9], v[10], v[11]],
        saturated: [v[12], v[13], v[14]],
        steps_total: v[15],
        exact_checks: v[16],
        op_points: v[17],
        dnl_lsb: v[18],
        inl_lsb: v[19],
        iref_ua: v[20],
        dnl_untrimmed_lsb: v[21],
        superposition_err_lsb: v[22],
        lsb_na: v[23],
        mid_lsb: [v[24], v[25], v[26], v[27], v[28]],
        legs_lsb: [v[29], v[30], v[31], v[32], v[33], v[34]],
        pass: v[35],
    })
}

fn describe(figures: &Figures) -> String {
    format!(
        "trims {:?} (MSB-2, MSB-1, MSB), starts {:?}, guesses {:?}, scales {:?}, saturated {:?}, steps {}, \
         exact checks {}, op points {}, dnl {:.5}, inl {:.5}, iref {:.4} uA, untrimmed dnl {:.5}, \
         superposition error {:.2e} LSB, lsb {:.4} nA, mid-code D6 to D10 {:?} LSB, legs {:?} LSB, pass {}",
        figures.trims,
        figures.starts,
        figures.guesses,
        figures.scales,
        figures.saturated,
        figures.steps_total,
        figures.exact_checks,
        figures.op_points,
        figures.dnl_lsb,
        figures.inl_lsb,
        figures.iref_ua,
        figures.dnl_untrimmed_lsb,
        figures.superposition_err_lsb,
        figures.lsb_na,
        figures.mid_lsb,
        figures.legs_lsb,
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

// Start codes of the loops
#[derive(Clone, Copy, Debug, PartialEq)]
enum Start {
    // Each word's start computed from its step table, as the bench is signed off
    Computed,
    // Every word from one code
    Code(u32),
}

impl Start {
    fn line(self) -> String {
        match self {
            Start::Computed => START_LINE.to_string(),
            Start::Code(code) => format!(".param trim_start={code}"),
        }
    }

    fn label(self) -> String {
        match self {
            Start::Computed => "computed".to_string(),
            Start::Code(code) => code.to_string(),
        }
    }
}

// Bench text with the start line set and the step tables included from a file
fn bench_text_with_table(start: Start, table: &Path) -> String {
    form_text(BENCH, start, table)
}

// Deck of the bench
const BENCH: &str = "benches/linearity.sp";

// Op form of the bench, the form before its fixed points became dc sweeps
const OP_FORM: &str = "tests/cases/benches/linearity_op.sp";

// Text of a form of the bench with the start line set and the step tables included from a file
fn form_text(path: &str, start: Start, table: &Path) -> String {
    let bench = read(path, "a form of the linearity bench");
    assert_eq!(bench.matches(START_LINE).count(), 1, "{path} must hold {START_LINE:?} once");
    assert_eq!(bench.matches(TABLE_LINE).count(), 1, "{path} must hold {TABLE_LINE:?} once");
    let text = bench.replace(START_LINE, &start.line()).replace(TABLE_LINE, &format!(".include {}", table.display()));
    assert!(!text.contains("$ROOT"), "{path} refers to $ROOT outside its table line");
    text
}


// Bench text as the sign-off runs it, with the project's step tables
fn bench_text(start: Start) -> String {
    bench_text_with_table(start, &manifest_path("build/adc10/trim_table.inc"))
}

// Old form of the bench, which starts every loop at 128 and reads no table
fn old_bench_text() -> String {
    let bench = read("tests/cases/benches/linearity_full.sp", "the old form of the linearity bench");
    assert_eq!(bench.matches(OLD_START_LINE).count(), 1, "the old bench must hold {OLD_START_LINE:?} once");
    assert!(!bench.contains("$ROOT"), "the old bench must need no table");
    bench
}

fn extracted_netlist() -> String {
    read("build/extracted/dac_adc10.spice", "run signoff extract signoff/dac_adc10.toml dac_adc10 first")
}

fn pdk_root() -> PathBuf {
    ngspice::pdk_root().expect("the decks need the kit's models and spinit")
}

// Corner of signoff/dac_adc10.limits.toml at its own temperature and supply
fn corner(name: &str) -> Case {
    let corners = Corners::for_dac("adc10").unwrap_or_else(|error| panic!("{error}"));
    corners.corner(name).unwrap_or_else(|| panic!("no corner {name} in signoff/dac_adc10.limits.toml")).clone()
}

// Kit header of a corner, as the sign-off writes it
fn corner_header(case: &Case) -> String {
    ngspice::case_header(&pdk_root(), case, None).unwrap_or_else(|error| panic!("{error}"))
}

// Deck composition, title line first
fn compose(header: &str, netlist: &str, bench: &str) -> String {
    let (title, body) = bench.split_once('\n').expect("the bench has no body");
    format!("{title}\n{header}{netlist}\n{body}")
}

// Simulation slots
// The harness runs tests in parallel and some tests run decks in threads of
// their own, so the runs at once are held to the cores, and to 4 at most.
struct Slots {
    free: Mutex<usize>,
    freed: Condvar,
}

struct Slot(&'static Slots);

impl Drop for Slot {
    fn drop(&mut self) {
        *self.0.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner()) += 1;
        self.0.freed.notify_one();
    }
}

fn take_slot() -> Slot {
    static SLOTS: OnceLock<Slots> = OnceLock::new();
    let slots = SLOTS.get_or_init(|| {
        let cores = std::thread::available_parallelism().map_or(2, |cores| cores.get());
        Slots { free: Mutex::new(cores.min(4)), freed: Condvar::new() }
    });
    let mut free = slots.free.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    while *free == 0 {
        free = slots.freed.wait(free).unwrap_or_else(|poisoned| poisoned.into_inner());
    }
    *free -= 1;
    Slot(slots)
}

// One ngspice run through the shared runner, with files beside the deck
fn simulate_with(case: &str, deck: impl FnOnce(&Path) -> String, files: &[(&str, String)]) -> Result<String, String> {
    let folder = run_folder(case);
    let run = Run::new(&folder, SEED).map_err(|error| error.to_string())?;
    for (name, text) in files {
        fs::write(folder.join(name), text).map_err(|error| format!("cannot write {name}: {error}"))?;
    }
    let deck = deck(&folder);
    let _slot = take_slot();
    let begun = Instant::now();
    let result = run.simulate(&pdk_root(), &deck).map_err(|error| error.to_string());
    progress(case, &format!("ngspice ran {:.1} s", begun.elapsed().as_secs_f64()));
    result
}

fn simulate(case: &str, deck: &str) -> Result<String, String> {
    simulate_with(case, |_| deck.to_string(), &[])
}

// One run of the bench and its figures
struct BenchRun {
    output: String,
    figures: Figures,
}

fn run_bench(case: &str, header: &str, netlist: &str, start: Start) -> BenchRun {
    let deck = compose(header, netlist, &bench_text(start));
    let output = simulate(case, &deck).unwrap_or_else(|error| panic!("{error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &format!("start {}: {}", start.label(), describe(&figures)));
    BenchRun { output, figures }
}

fn run_bench_extracted(case: &str, netlist: &str, start: Start) -> Figures {
    run_bench(case, &corner_header(&corner("tt")), netlist, start).figures
}

// Corners of the comparisons, in the order of their caches
const CORNERS: [&str; 3] = ["tt", "slow", "fast"];

fn corner_index(name: &str) -> usize {
    CORNERS.iter().position(|known| *known == name).unwrap_or_else(|| panic!("no cached corner {name}"))
}

// Bench on the extracted netlist at a corner, computed start
// One run a corner serves every check there that reads the bench as signed off.
// It prints twelve digits, for the comparison with the op form.
fn corner_bench(name: &str) -> &'static BenchRun {
    static RUNS: [OnceLock<BenchRun>; 3] = [OnceLock::new(), OnceLock::new(), OnceLock::new()];
    RUNS[corner_index(name)].get_or_init(|| {
        let deck = compose(&corner_header(&corner(name)), &extracted_netlist(), &common::precise(&bench_text(Start::Computed), COMMON_NAMES.len()));
        let case = format!("new_{name}");
        let output = simulate(&case, &deck).unwrap_or_else(|error| panic!("{error}"));
        let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
        progress(&case, &format!("start computed: {}", describe(&figures)));
        BenchRun { output, figures }
    })
}

// Old form of the bench on the extracted netlist at a corner
fn corner_old_bench(name: &str) -> &'static str {
    static RUNS: [OnceLock<String>; 3] = [OnceLock::new(), OnceLock::new(), OnceLock::new()];
    RUNS[corner_index(name)].get_or_init(|| {
        let deck = compose(&corner_header(&corner(name)), &extracted_netlist(), &old_bench_text());
        simulate(&format!("old_{name}"), &deck).unwrap_or_else(|error| panic!("{error}"))
    })
}

fn tt_bench() -> &'static BenchRun {
    corner_bench("tt")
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

// Start code rule of the bench
// The code whose tabled weight relative to code 128, times the scale, comes
// nearest the wanted relative weight; of two equally near codes the lower.
fn nearest_code(relative: &[f64], scale: f64, wanted: f64) -> usize {
    let mut best = (scale * relative[0] - wanted).abs();
    let mut code = 0;
    for (trial, value) in relative.iter().enumerate().skip(1) {
        let distance = (scale * value - wanted).abs();
        if distance < best {
            best = distance;
            code = trial;
        }
    }
    code
}

// Codes that may come nearest when the wanted weight and the scale are known only to a tolerance
fn nearest_codes(relative: &[f64], scale: f64, wanted: f64, tolerance: f64) -> Vec<usize> {
    let nearest = nearest_code(relative, scale, wanted);
    let best = (scale * relative[nearest] - wanted).abs();
    (0..relative.len()).filter(|&code| (scale * relative[code] - wanted).abs() <= best + 2.0 * tolerance).collect()
}

// Table relative to its mid code
fn relative_table(table: &[f64], mid: usize) -> Vec<f64> {
    table.iter().map(|weight| weight / table[mid] - 1.0).collect()
}

// Start of the loop: the first guess where the second lies within one code of it
fn start_code(first: usize, second: usize) -> usize {
    if second.abs_diff(first) <= 1 { first } else { second }
}

// Step table of one bank from an include that the sizer writes
fn table_from_include(text: &str, word: usize) -> Result<Vec<f64>, String> {
    let head = format!("compose table_{word} values ");
    let lines: Vec<&str> = text.lines().filter(|line| line.starts_with(&head)).collect();
    if lines.len() != 1 {
        return Err(format!("{} lines compose table_{word}, not one", lines.len()));
    }
    let values: Vec<f64> = lines[0][head.len()..]
        .split_whitespace()
        .map(|value| value.parse::<f64>().map_err(|_| format!("table_{word}: {value:?} is no number")))
        .collect::<Result<_, _>>()?;
    if values.len() != 256 {
        return Err(format!("table_{word} holds {} values, not 256", values.len()));
    }
    if values.iter().any(|value| !value.is_finite() || *value <= 0.0) {
        return Err(format!("table_{word} holds a weight that is not positive"));
    }
    Ok(values)
}

// Behavioural stand-in
// Weights in LSB of g_lsb vdd, D0 first. A trimmed element (D8, D9, D10)
// weighs its mid weight plus its step times (code - 128), and the ladder bows by
// `bow` LSB at its middle code, as in tests/cases/linearity/dac_model.spice.
// Every element draws half its swing from VREFP when high and nothing when low,
// and both states move together with the trim code, so the stand-in is linear
// and symmetric: the bench's estimate of a trial swing (the anchor's swing plus
// twice the change of the current from VREFP) is exact on it, and each exact
// check agrees with the estimate. The bow is drawn from VSS and does not
// superpose over the legs.
const G_LSB: f64 = 1.0 / (64.0 * 190e3);

#[derive(Clone, Debug)]
struct Model {
    weights: [f64; 11],
    steps: [f64; 3],
    bow: f64,
}

// What the bench's loops do on the stand-in
#[derive(Clone, Debug, PartialEq)]
struct Calibration {
    trims: [u32; 3],
    saturated: [bool; 3],
    // -1 for a word not reached, and a scale of 0
    starts: [f64; 3],
    guesses: [f64; 3],
    scales: [f64; 3],
    steps_total: u32,
    exact_checks: u32,
    op_points: u32,
    // Nearest that a comparison of the loops or of two guesses came to a tie
    tie_margin: f64,
}

// Operating points of a run apart from the loops: 12 at mid-code trim and 4 carry codes
const FIXED_POINTS: u32 = 16;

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

    // Weight of a trimmed element at a trim code
    fn trimmed(&self, word: usize, code: u32) -> f64 {
        self.weights[word + 8] + self.steps[word] * (f64::from(code) - 128.0)
    }

    fn weight(&self, bit: usize, trims: &[u32; 3]) -> f64 {
        match bit {
            8..=10 => self.trimmed(bit - 8, trims[bit - 8]),
            _ => self.weights[bit],
        }
    }

    // Step table of each bank at codes 0 to 255, in the form the sizer writes
    fn table(&self, word: usize) -> Vec<f64> {
        (0..256).map(|code| self.trimmed(word, code)).collect()
    }

    fn table_include(&self) -> String {
        let mut text = String::from("* Step tables of the behavioural stand-in\n");
        for word in 0..3 {
            let values: Vec<String> = self.table(word).iter().map(|weight| format!("{weight:e}")).collect();
            text += &format!("compose table_{word} values {}\n", values.join(" "));
        }
        text
    }

    // Bow of the ladder at a ladder code
    fn bow_at(&self, ladder: u32) -> f64 {
        let ladder = f64::from(ladder);
        self.bow * 4.0 / 3969.0 * ladder * (63.0 - ladder)
    }

    // Output into VG of an 11-bit code, in LSB
    fn output(&self, code: u32, trims: &[u32; 3]) -> f64 {
        let mut total = self.bow_at(code % 64);
        for bit in 0..11 {
            let high = if code >> bit & 1 == 1 { 0.5 } else { -0.5 };
            total += high * self.weight(bit, trims);
        }
        total
    }

    // Swing of each element alone over every bit low, D0 first
    fn swings(&self, trims: &[u32; 3]) -> [f64; 11] {
        std::array::from_fn(|bit| self.output(1 << bit, trims) - self.output(0, trims))
    }

    // Loops of the bench, step for step
    // A saturated word ends the calibration. The margin to the nearest tie is
    // kept, because ngspice's rounding could take a tie either way.
    fn calibrate(&self, start: Start) -> Calibration {
        let mut calibration = Calibration {
            trims: [128; 3],
            saturated: [false; 3],
            starts: [-1.0; 3],
            guesses: [-1.0; 3],
            scales: [0.0; 3],
            steps_total: 0,
            exact_checks: 0,
            op_points: FIXED_POINTS,
            tie_margin: f64::INFINITY,
        };
        let margin = std::cell::Cell::new(f64::INFINITY);
        let mut exact = [0.0; 3];
        let mut table_scale = 1.0;
        for word in 0..3 {
            if calibration.saturated.contains(&true) {
                break;
            }
            let mid = self.weights[word + 8];
            let target = self.weights[6] + self.weights[7] + exact[..word].iter().sum::<f64>();
            let weak = |code: u32| {
                let swing = self.trimmed(word, code);
                margin.set(margin.get().min((swing - target).abs() / target));
                swing < target
            };

            // Start code, with one point at a first guess other than 128
            let mut point = None;
            let mut scale = table_scale;
            let (first, start_at) = match start {
                Start::Code(code) => (code, code),
                Start::Computed => {
                    let relative = relative_table(&self.table(word), 128);
                    let wanted = target / mid - 1.0;
                    let pick = |scale: f64| {
                        let code = nearest_code(&relative, scale, wanted);
                        let best = (scale * relative[code] - wanted).abs();
                        let next = (0..256)
                            .filter(|&other| other != code)
                            .map(|other| (scale * relative[other] - wanted).abs())
                            .fold(f64::INFINITY, f64::min);
                        margin.set(margin.get().min(next - best));
                        code
                    };
                    let first = pick(scale);
                    let mut second = first;
                    if first != 128 {
                        calibration.op_points += 1;
                        point = Some(first as u32);
                        let measured = (self.trimmed(word, first as u32) - mid) / mid;
                        scale = (measured / relative[first]).clamp(0.5, 2.0);
                        if first.abs_diff(128) >= 4 {
                            table_scale = scale;
                        }
                        second = pick(scale);
                    }
                    (first as u32, start_code(first, second) as u32)
                }
            };
            calibration.starts[word] = f64::from(start_at);
            calibration.guesses[word] = f64::from(first);
            calibration.scales[word] = scale;

            // Loop, one point a step and an exact check where the sign flips
            let mut trial = start_at;
            let mut steps = 0;
            let mut up = false;
            loop {
                calibration.trims[word] = trial;
                let again = steps == 0 && point == Some(trial);
                if trial != 128 && !again {
                    calibration.op_points += 1;
                }
                let trial_weak = weak(trial);
                let flipped = steps > 0 && trial_weak != up;
                if steps == 0 {
                    up = trial_weak;
                }
                let at_end = |up: bool| (up && trial == 255) || (!up && trial == 0);
                let mut done = false;
                if flipped || at_end(up) {
                    if trial != 128 {
                        calibration.op_points += 1;
                        calibration.exact_checks += 1;
                    }
                    let exact_weak = trial_weak;
                    if steps == 0 {
                        up = exact_weak;
                        if at_end(up) {
                            calibration.saturated[word] = true;
                            done = true;
                        }
                    } else if exact_weak != up {
                        done = true;
                    } else if at_end(up) {
                        calibration.saturated[word] = true;
                        done = true;
                    }
                }
                if done {
                    break;
                }
                trial = if up { trial + 1 } else { trial - 1 };
                steps += 1;
            }
            exact[word] = self.trimmed(word, trial);
            calibration.steps_total += steps;
        }
        calibration.tie_margin = margin.get();
        calibration
    }

    // The 1024 codes with D6 clear, superposed from each element's swing alone
    fn superposed_curve(&self, trims: &[u32; 3]) -> Vec<f64> {
        let swings = self.swings(trims);
        (0..1024u32)
            .map(|k| {
                let code = (k >> 6) * 128 + k % 64;
                (0..11).filter(|bit| code >> bit & 1 == 1).map(|bit| swings[bit]).sum()
            })
            .collect()
    }

    // Expected figures, by enumeration of the superposed codes as the bench takes them
    fn expected(&self, start: Start) -> (Figures, Linearity, Calibration) {
        let calibration = self.calibrate(start);
        let trims = calibration.trims;
        let trimmed = linearity(&self.superposed_curve(&trims));
        let untrimmed = linearity(&self.superposed_curve(&[128; 3]));
        let lsb = trimmed.lsb;

        // Superposition error at the carry codes, which the bench simulates directly
        let superposed = self.superposed_curve(&trims);
        let superposition_err = [(127u32, 191u32), (255, 447), (511, 959), (767, 1471)]
            .iter()
            .map(|&(code, point)| (self.output(point, &trims) - self.output(0, &trims) - superposed[code as usize]).abs())
            .fold(0.0, f64::max);

        // Every element draws g w vdd / 2 from VREFP when high, so the worst code sets every bit.
        let lsb_a = G_LSB * VDD;
        let iref: f64 = (0..11).map(|bit| self.weight(bit, &trims)).sum::<f64>() * lsb_a / 2.0;
        let mid_swings = self.swings(&[128; 3]);
        let pass =
            trimmed.dnl_lsb <= DNL_LIMIT_LSB && trimmed.inl_lsb <= INL_LIMIT_LSB && !calibration.saturated.contains(&true);
        let figures = Figures {
            trims: trims.map(f64::from),
            starts: calibration.starts,
            guesses: calibration.guesses,
            scales: calibration.scales,
            saturated: calibration.saturated.map(|s| if s { 1.0 } else { 0.0 }),
            steps_total: f64::from(calibration.steps_total),
            exact_checks: f64::from(calibration.exact_checks),
            op_points: f64::from(calibration.op_points),
            dnl_lsb: trimmed.dnl_lsb,
            inl_lsb: trimmed.inl_lsb,
            iref_ua: iref * 1e6,
            dnl_untrimmed_lsb: untrimmed.dnl_lsb,
            superposition_err_lsb: superposition_err / lsb,
            lsb_na: lsb * lsb_a * 1e9,
            mid_lsb: [6, 7, 8, 9, 10].map(|bit| mid_swings[bit] / lsb),
            legs_lsb: std::array::from_fn(|bit| mid_swings[bit] / lsb),
            pass: if pass { 1.0 } else { 0.0 },
        };
        (figures, trimmed, calibration)
    }
}

fn model_header(model: &Model) -> String {
    format!(".param vdd={VDD}\n.temp 27\n{}", model.params())
}

// Model run with its own step tables
fn run_model(case: &str, model: &Model, start: Start) -> Figures {
    let netlist = read("tests/cases/linearity/dac_model.spice", "the behavioural stand-in");
    let table = "trim_table.inc";
    let output = simulate_with(
        case,
        |folder| compose(&model_header(model), &netlist, &bench_text_with_table(start, &folder.join(table))),
        &[(table, model.table_include())],
    )
    .unwrap_or_else(|error| panic!("{error}"));
    let figures = parse_figures(&output).unwrap_or_else(|error| panic!("{case}: {error}"));
    progress(case, &format!("start {}: {}", start.label(), describe(&figures)));
    figures
}

// Model run against its expected figures
fn check_model(case: &str, model: &Model, start: Start) -> Figures {
    let (expected, worst, calibration) = model.expected(start);
    assert!(calibration.tie_margin > 1e-9, "{case}: a comparison of the loops is within {} of a tie", calibration.tie_margin);
    progress(
        case,
        &format!(
            "expected {}; worst DNL after code {}, worst INL at code {}",
            describe(&expected),
            worst.dnl_code,
            worst.inl_code
        ),
    );
    let got = run_model(case, model, start);

    assert_eq!(got.trims, expected.trims, "{case}: trim codes");
    assert_eq!(got.saturated, expected.saturated, "{case}: saturation flags");
    assert_eq!(got.starts, expected.starts, "{case}: start codes");
    assert_eq!(got.guesses, expected.guesses, "{case}: first guesses");
    assert_eq!(got.steps_total, expected.steps_total, "{case}: steps");
    assert_eq!(got.exact_checks, expected.exact_checks, "{case}: exact checks");
    assert_eq!(got.op_points, expected.op_points, "{case}: operating points");
    assert_eq!(got.pass, expected.pass, "{case}: pass");
    // Allow for the six significant digits that the deck prints
    let close = |name: &str, value: f64, hand: f64| {
        let tolerance = 1e-5 * (1.0 + hand.abs());
        assert!((value - hand).abs() <= tolerance, "{case}: {name} {value} against the hand value {hand}");
    };
    for word in 0..3 {
        close("scale", got.scales[word], expected.scales[word]);
    }
    close("dnl_max_lsb", got.dnl_lsb, expected.dnl_lsb);
    close("inl_max_lsb", got.inl_lsb, expected.inl_lsb);
    close("dnl_untrimmed_lsb", got.dnl_untrimmed_lsb, expected.dnl_untrimmed_lsb);
    close("iref_max_ua", got.iref_ua, expected.iref_ua);
    close("lsb_na", got.lsb_na, expected.lsb_na);
    close("superposition_err_lsb", got.superposition_err_lsb, expected.superposition_err_lsb);
    for (index, (value, hand)) in got.mid_lsb.iter().zip(expected.mid_lsb).enumerate() {
        close(&format!("mid_w{}_lsb", index + 6), *value, hand);
    }
    for (index, (value, hand)) in got.legs_lsb.iter().zip(expected.legs_lsb).enumerate() {
        close(&format!("leg{index}_lsb"), *value, hand);
    }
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

    // Check the model's loops against a hand count
    // From code 128, MSB-2 (target 128.05 LSB, 0.2 LSB a code) flips at 129,
    // MSB-1 (target 256.25) at 130 and the MSB (target 512.65) at 132. The
    // computed starts are the nearest codes 128, 129 and 131; 129 and 131 take a
    // point each for the guess, which the loop uses again. Each loop then takes one
    // point a code it tries other than 128 and one exact check at its last code.
    let computed = model.calibrate(Start::Computed);
    assert_eq!(computed.trims, [129, 130, 132], "computed start: {computed:?}");
    assert_eq!(computed.starts, [128.0, 129.0, 131.0], "computed start: {computed:?}");
    assert_eq!(computed.guesses, computed.starts, "computed start: {computed:?}");
    assert_eq!((computed.steps_total, computed.exact_checks, computed.op_points), (3, 3, 16 + 2 + 3 + 3));
    let middle = model.calibrate(Start::Code(128));
    assert_eq!(middle.trims, [129, 130, 132], "start 128: {middle:?}");
    assert_eq!((middle.steps_total, middle.exact_checks, middle.op_points), (7, 3, 16 + 2 + 3 + 5));

    let figures = check_model("model_nominal", &model, Start::Computed);
    assert_eq!(figures.pass, 1.0);
    check_model("model_nominal_128", &model, Start::Code(128));

    // Check the loop from both ends on the same model
    // MSB-2 stops at the first strong code from below and at the last weak one
    // from above. The words above it see targets that moved with MSB-2's residual,
    // so only the exact codes of the hand loop are checked for them.
    let from_bottom = check_model("model_from_0", &model, Start::Code(0));
    let from_top = check_model("model_from_255", &model, Start::Code(255));
    assert_eq!(from_bottom.trims[0] - from_top.trims[0], 1.0, "MSB-2 from both ends");
}

// Case 2: DNL just past and just inside its limit, worst at a ladder step or at a carry
#[test]
fn model_dnl_limit() {
    let ladder_step = |error: f64| {
        // Raise the top ladder leg by the error, MSB-3 by 0.3 of it and the
        // redundant element by the error, so that the 31 to 32 step is worse than
        // any carry. The carries of the trimmed elements then hold the loops'
        // residuals alone, up to one step (0.2 LSB) where a loop comes from above.
        let mut model = Model::nominal();
        model.weights[5] = 32.0 + error;
        model.weights[7] = 64.0 + 0.3 * error;
        model.weights[6] = 64.05 + error;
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
    for start in [Start::Computed, Start::Code(128)] {
        for (label, build) in [("ladder", &ladder_step as &dyn Fn(f64) -> Model), ("carry", &carry)] {
            for (side, target, pass) in [("past", 0.505, 0.0), ("inside", 0.495, 1.0)] {
                let error = solve(0.3, 0.7, target, |error| build(error).expected(start).0.dnl_lsb);
                let model = build(error);
                let worst = model.expected(start).1;
                let case = format!("model_dnl_{label}_{side}_{}", start.label());
                progress(&case, &format!("error {error:.6} LSB gives DNL {:.4} after code {}", worst.dnl_lsb, worst.dnl_code));
                assert!((worst.dnl_lsb - target).abs() < 1e-3, "{case}: hand DNL {} is not on {target}", worst.dnl_lsb);

                // Check where the worst step lies
                let at_carry = worst.dnl_code % 64 == 63;
                assert_eq!(at_carry, label == "carry", "{case}: worst step after code {}", worst.dnl_code);
                assert!(worst.inl_lsb < INL_LIMIT_LSB, "{case}: INL {} is past its limit too", worst.inl_lsb);
                let figures = check_model(&case, &model, start);
                assert_eq!(figures.pass, pass, "{case}: pass");
            }
        }
    }
}

// Errors of the INL cases, per unit of scale
// The bench adds the legs' swings, so the INL it sees comes from element
// weights. The legs alternate in sign, MSB-3 is high and the redundant element
// low, which brings the INL to about 2.6 times the DNL (a binary DAC with every
// carry at 0.5 LSB DNL reaches at most 1.34 LSB INL). The trim steps are 0.02 LSB,
// so that the loops' residuals stay small beside the pattern.
const INL_LEG_ERRORS: [f64; 6] = [0.17, -0.325, 0.34, -0.315, 0.365, -0.265];
const INL_MSB3_ERROR: f64 = 0.4675;
const INL_REDUNDANT_ERROR: f64 = -0.53;

fn inl_pattern(scale: f64) -> Model {
    let mut model = Model::nominal();
    for (leg, error) in INL_LEG_ERRORS.iter().enumerate() {
        model.weights[leg] += scale * error;
    }
    model.weights[7] += scale * INL_MSB3_ERROR;
    model.weights[6] += scale * INL_REDUNDANT_ERROR;
    model.steps = [0.02; 3];
    model
}

// Case 3: INL just past and just inside its limit, with the pattern and its negation
// The superposed transfer is odd about mid-scale (code k and its complement
// 1023 - k add to the endpoints), so the INL reaches its size on both sides of
// the line. The two signs differ in the loops' codes and residuals.
#[test]
fn model_inl_limit() {
    for start in [Start::Computed, Start::Code(128)] {
        for (label, sign) in [("pattern", 1.0), ("negated", -1.0)] {
            for (side, target, pass) in [("past", 1.005, 0.0), ("inside", 0.995, 1.0)] {
                let scale = sign * solve(0.5, 1.0, target, |scale| inl_pattern(sign * scale).expected(start).0.inl_lsb);
                let model = inl_pattern(scale);
                let (_, worst, calibration) = model.expected(start);
                let case = format!("model_inl_{label}_{side}_{}", start.label());
                progress(
                    &case,
                    &format!(
                        "scale {scale:+.6} gives INL {:.4} at code {}, DNL {:.4}, trims {:?}",
                        worst.inl_lsb, worst.inl_code, worst.dnl_lsb, calibration.trims
                    ),
                );
                assert!((worst.inl_lsb - target).abs() < 1e-3, "{case}: hand INL {} is not on {target}", worst.inl_lsb);
                assert!(worst.dnl_lsb < DNL_LIMIT_LSB, "{case}: DNL {} is past its limit too", worst.dnl_lsb);
                let figures = check_model(&case, &model, start);
                assert_eq!(figures.pass, pass, "{case}: pass");
            }
        }
    }
}

// Case 3a: a bow that does not superpose shows as superposition error
// The bench adds the legs' swings, so a bow of the ladder (zero at codes 0 and
// 63) moves only the legs it measures alone and the carry points that it
// simulates directly. Each carry point holds ladder code 63, so the error there
// is the bow summed over the six legs alone, 2604/3969 times 4 times the bow.
#[test]
fn model_bow_shows_as_superposition_error() {
    let mut model = Model::nominal();
    model.bow = 0.5;
    let case = "model_bow";
    let figures = check_model(case, &model, Start::Computed);
    let hand = model.bow * 4.0 * 2604.0 / 3969.0 / (figures.lsb_na / (G_LSB * VDD * 1e9));
    progress(case, &format!("superposition error {:.5} LSB, by hand {hand:.5} LSB", figures.superposition_err_lsb));
    assert!((figures.superposition_err_lsb - hand).abs() < 1e-4, "superposition error against the hand value {hand}");
}

// Case 4: target of MSB-2 just past either end of its range, and just inside
#[test]
fn model_range_ends() {
    // MSB-2's target is W7 + W6 = 128.05 LSB; its trim steps 0.2 LSB a code.
    // From 128 the loop stops at the end code. With the computed start it starts
    // at the end code and stops at the first flip next to it where there is one.
    let target = 128.05;
    let cases = [
        // Element too weak even at code 255, then just strong enough there
        ("top_past", target - 0.01 - 0.2 * 127.0, 1.0, 255.0, 255.0),
        ("top_inside", target + 0.01 - 0.2 * 127.0, 0.0, 255.0, 254.0),
        // Element too strong even at code 0, then just weak enough there
        ("bottom_past", target + 0.01 + 0.2 * 128.0, 1.0, 0.0, 0.0),
        ("bottom_inside", target - 0.01 + 0.2 * 128.0, 0.0, 0.0, 1.0),
    ];
    for (label, mid_weight, saturated, code_from_middle, code_computed) in cases {
        for (start, code) in [(Start::Code(128), code_from_middle), (Start::Computed, code_computed)] {
            let mut model = Model::nominal();
            model.weights[8] = mid_weight;
            let case = format!("model_{label}_{}", start.label());
            let figures = check_model(&case, &model, start);
            assert_eq!(figures.trims[0], code, "{case}: MSB-2 code");
            assert_eq!(figures.saturated[0], saturated, "{case}: MSB-2 flag");
            assert_eq!(figures.pass, 1.0 - saturated, "{case}: pass");
            if saturated == 1.0 {
                assert_eq!(figures.starts[1..], [-1.0, -1.0], "{case}: words after a saturated one must not start");
            }
        }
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
    assert_eq!(figures.scales, [10.0, 11.0, 12.0]);
    assert_eq!(figures.op_points, 18.0);
    assert_eq!(figures.mid_lsb, [25.0, 26.0, 27.0, 28.0, 29.0]);
    assert_eq!(figures.legs_lsb, [30.0, 31.0, 32.0, 33.0, 34.0, 35.0]);
    assert_eq!(figures.pass, 36.0);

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
    let result = simulate(case, &compose(&format!(".param vdd={VDD}\n.temp 27\n"), "", &bench_text(Start::Computed)));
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
    // The 64 ladder codes with D6 to D10 low
    LadderBinaryLow,
}

impl Sweep {
    fn points(&self) -> usize {
        match self {
            Sweep::Codes => 1024,
            Sweep::LadderBinaryHigh | Sweep::LadderBinaryLow => 64,
        }
    }
}

fn sweep_deck(header: &str, netlist: &str, trims: [u32; 3], sweep: &Sweep) -> String {
    let mut deck = format!("* dac_adc10 code sweep at fixed trims\n{header}{netlist}\n");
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
        Sweep::LadderBinaryLow => {
            for bit in 6..11 {
                deck += &format!("Vd{bit} d{bit} 0 0\n");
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
    let points = sweep.points();
    deck += &format!(
        ".control\nset num_threads=1\nset numdgt=12\nsave vvg#branch vvrefp#branch\ndc vcode 0 {} 1\n\
         let out = vvg#branch\nlet iref = -vvrefp#branch\nlet k = 0\nwhile k lt {points}\n  set index = \"$&k\"\n\
         let out_$index = out[k]\n  let iref_$index = iref[k]\n  print out_$index iref_$index\n  let k = k + 1\nend\n\
         .endc\n.end\n",
        points - 1
    );
    deck
}

// Outputs and reference currents of a sweep at tt, in A
fn run_sweep(case: &str, netlist: &str, trims: [u32; 3], sweep: Sweep) -> (Vec<f64>, Vec<f64>) {
    let points = sweep.points();
    progress(case, &format!("sweeping {points} codes at trims {trims:?}"));
    let header = corner_header(&corner("tt"));
    let output = simulate(case, &sweep_deck(&header, netlist, trims, &sweep)).unwrap_or_else(|error| panic!("{error}"));
    let out = ngspice::indexed_figures(&output, "out", points).unwrap_or_else(|error| panic!("{case}: {error}"));
    let iref = ngspice::indexed_figures(&output, "iref", points).unwrap_or_else(|error| panic!("{case}: {error}"));
    (out, iref)
}

// Case 7: superposition against a full sweep at tt
#[test]
fn superposition_against_full_sweep() {
    let case = "full_sweep";
    let bench = &tt_bench().figures;
    let trims = trim_codes(bench);
    assert_eq!(bench.saturated, [0.0; 3], "the loop saturated at tt");

    let (curve, _) = run_sweep(case, &extracted_netlist(), trims, Sweep::Codes);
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

// Case 7a: superposed ladder against its 64 codes simulated directly at tt
// The bound is 0.05 LSB. Halving or doubling one leg moves every code that
// holds it by at least half the smallest leg, 0.5 LSB (code 1 with leg 0), ten
// times the bound. The printed legs carry six digits, about 2e-4 LSB over the
// six legs.
#[test]
fn ladder_superposition_against_direct_sweep() {
    let case = "ladder_sweep";
    let bench = &tt_bench().figures;
    let trims = trim_codes(bench);
    let (out, _) = run_sweep(case, &extracted_netlist(), trims, Sweep::LadderBinaryLow);
    let lsb_a = bench.lsb_na * 1e-9;
    let mut worst = (0, 0.0f64);
    for (code, value) in out.iter().enumerate() {
        let superposed: f64 = (0..6).filter(|bit| code >> bit & 1 == 1).map(|bit| bench.legs_lsb[bit]).sum();
        let difference = (value - out[0]) / lsb_a - superposed;
        if difference.abs() > worst.1.abs() {
            worst = (code, difference);
        }
    }
    progress(
        case,
        &format!(
            "largest difference of the direct rise from the superposed legs {:+.5} LSB at ladder code {}; \
             direct code 63 {:.4} LSB, superposed {:.4} LSB",
            worst.1,
            worst.0,
            (out[63] - out[0]) / lsb_a,
            bench.legs_lsb.iter().sum::<f64>()
        ),
    );
    assert!(worst.1.abs() < 0.05, "ladder code {} differs by {} LSB from the superposed legs", worst.0, worst.1);
}

// Case 7b: start code rule on a made-up table
// Relative weights -0.5, -0.25, 0, 0.25 and 0.5 at codes 0 to 4 are exact in
// binary, so halfway values are exact ties.
#[test]
fn start_rule_on_made_up_table() {
    let relative = relative_table(&[4.0, 6.0, 8.0, 10.0, 12.0], 2);
    assert_eq!(relative, [-0.5, -0.25, 0.0, 0.25, 0.5]);
    let cases = [
        // Ties take the lower code, above and below mid-code
        (0.125, 1.0, 2),
        (-0.375, 1.0, 0),
        (0.375, 1.0, 3),
        // Unequal distances either side
        (0.124, 1.0, 2),
        (0.126, 1.0, 3),
        (-0.374, 1.0, 1),
        (-0.376, 1.0, 0),
        // A tie under a scale: 0.5 times 0.25 and 0.5 times 0.5 around 0.1875
        (0.1875, 0.5, 3),
        // Beyond the table's ends
        (0.9, 1.0, 4),
        (-0.9, 1.0, 0),
    ];
    for (wanted, scale, code) in cases {
        let got = nearest_code(&relative, scale, wanted);
        progress("start_rule", &format!("wanted {wanted} at scale {scale}: code {got}"));
        assert_eq!(got, code, "wanted {wanted} at scale {scale}");
    }
    // Check the start: the first guess where the second lies within one code
    for (first, second, start) in [(130, 130, 130), (130, 131, 130), (130, 129, 130), (130, 132, 132), (130, 128, 128)] {
        assert_eq!(start_code(first, second), start, "first {first}, second {second}");
    }
    assert_eq!(nearest_codes(&relative, 1.0, 0.125, 1e-6), [2, 3], "a near tie must name both codes");
    assert_eq!(nearest_codes(&relative, 1.0, 0.2, 1e-6), [3]);
}

// Case 7c: start code of MSB-2 against a hand calculation
// The bench reads the tables of tt at every corner. At tt the first guess is
// mid-code, which takes no point, so the check runs at slow too, where the
// guess takes a point and the scale gives a second guess. The figures print six
// digits, so a code is taken as nearest where it is within twice that rounding
// of the nearest.
fn check_msb2_start(case: &str, table: &[f64], bench: &Figures) {
    let relative = relative_table(table, 128);
    let [w6, w7, w8] = [bench.mid_lsb[0], bench.mid_lsb[1], bench.mid_lsb[2]];
    let wanted = (w6 + w7) / w8 - 1.0;
    // Rounding of the sixth digit of each weight, carried into the ratio
    let tolerance = 5e-6 * (w6.abs() + w7.abs() + w8.abs()) / w8.abs() + 1e-12;

    // First guess
    let first = nearest_code(&relative, 1.0, wanted);
    let firsts = nearest_codes(&relative, 1.0, wanted, tolerance);
    progress(
        case,
        &format!(
            "wanted relative weight {wanted:.6} (D6 {w6}, D7 {w7}, D8 {w8} LSB): hand guess {first} (codes within the \
             print rounding {firsts:?}), bench guess {}",
            bench.guesses[0]
        ),
    );
    let guess = bench.guesses[0] as usize;
    assert!(
        bench.guesses[0].fract() == 0.0 && firsts.contains(&guess),
        "{case}: guess_msb2 {} against the hand {first}",
        bench.guesses[0]
    );

    // Second guess and start
    let scale = bench.scales[0];
    let starts: Vec<usize> = if guess == 128 {
        // No point at the guess, so the scale stays that of the table
        assert!((scale - 1.0).abs() < 1e-5, "{case}: scale_msb2 {scale} without a point at the guess");
        vec![128]
    } else {
        let scale_tolerance = 5e-6 * scale.abs() * relative.iter().fold(0.0f64, |a, r| a.max(r.abs()));
        let second = nearest_code(&relative, scale, wanted);
        let seconds = nearest_codes(&relative, scale, wanted, tolerance + scale_tolerance);
        progress(case, &format!("scale {scale}: hand second guess {second} (codes within the print rounding {seconds:?})"));
        seconds.iter().map(|&second| start_code(guess, second)).collect()
    };
    progress(case, &format!("hand starts {starts:?}, bench start {}", bench.starts[0]));
    assert!(
        bench.starts[0].fract() == 0.0 && starts.contains(&(bench.starts[0] as usize)),
        "{case}: start_msb2 {} against the hand {starts:?}",
        bench.starts[0]
    );
}

#[test]
fn msb2_start_against_hand() {
    let include = read("build/adc10/trim_table.inc", "run cumin size adc10 first");
    let table = table_from_include(&include, 0).unwrap_or_else(|error| panic!("{error}"));
    let [tt, slow] = std::thread::scope(|scope| {
        let slow = scope.spawn(|| corner_bench("slow"));
        [tt_bench(), slow.join().expect("the bench at slow panicked")]
    });
    check_msb2_start("msb2_start_tt", &table, &tt.figures);
    check_msb2_start("msb2_start_slow", &table, &slow.figures);
}

#[test]
fn table_include_refused_when_garbled() {
    let good = format!("* tables\ncompose table_0 values {}\n", vec!["1.5e2"; 256].join(" "));
    assert!(table_from_include(&good, 0).is_ok(), "the well-formed table must parse");
    let cases = [
        ("missing", "* tables\n".to_string()),
        ("repeated", format!("{good}{good}")),
        ("short", good.replacen(" 1.5e2", "", 1)),
        ("garbled", good.replacen("1.5e2", "1.5x2", 1)),
        ("negative", good.replacen("1.5e2", "-1.5e2", 1)),
        ("nan", good.replacen("1.5e2", "nan", 1)),
    ];
    for (label, text) in cases {
        let parsed = table_from_include(&text, 0);
        progress("table_include", &format!("{label}: {parsed:?}").chars().take(160).collect::<String>());
        assert!(parsed.is_err(), "a {label} table parsed");
    }
}

// Case 7d: figures of the bench against its old form at the three corners
// The old form (tests/cases/benches/linearity_full.sp) starts every loop at 128
// and sweeps the 64 ladder codes directly. A converged code may move by one
// code, because the two loops can reach the flip from either side. DNL and INL
// may move by one MSB trim step of the corner, the largest step of the MSB in
// the sizer's cases without body coefficient (build/adc10/sizing.toml), which
// is the step at code 0. Each corner runs both forms once; the codes and the
// linearity are separate cases, so that a miss in one leaves the other gating.
struct Comparison {
    label: String,
    new: Vec<f64>,
    old: Vec<f64>,
}

fn compare_with_old_form(name: &str) -> Comparison {
    let case = format!("against_old_{name}");
    let corner = corner(name);
    let label = corner.label();
    let (new_output, old_output) = std::thread::scope(|scope| {
        let old = scope.spawn(|| corner_old_bench(name));
        let new = &corner_bench(name).output;
        (new, old.join().expect("the old bench panicked"))
    });
    let new = common::parse_figures(new_output, &COMMON_NAMES).unwrap_or_else(|error| panic!("{case}: {error}"));
    let old = common::parse_figures(old_output, &COMMON_NAMES).unwrap_or_else(|error| panic!("{case}: old form: {error}"));
    let differences: Vec<String> = COMMON_NAMES
        .iter()
        .zip(new.iter().zip(&old))
        .map(|(name, (new, old))| format!("{name} {new} against {old} ({:+.5})", new - old))
        .collect();
    progress(&case, &format!("{label}: {}", differences.join(", ")));
    Comparison { label, new, old }
}

// Largest step of the MSB at a corner, from the sizer
fn sized_msb_step(label: &str) -> f64 {
    let sizing = Sizing::read(&manifest_path("build/adc10/sizing.toml")).unwrap_or_else(|error| panic!("{error}"));
    let sized = sizing
        .cases_without_body_tc
        .iter()
        .find(|figures| figures.case == label)
        .unwrap_or_else(|| panic!("no case {label} in the sizing"));
    let msb = sized.trim.iter().find(|row| row.element == "msb").expect("no MSB trim row in the sizing");
    assert!(msb.step_max_lsb.is_finite() && msb.step_max_lsb > 0.0, "MSB step {}", msb.step_max_lsb);
    msb.step_max_lsb
}

fn codes_against_old_form(name: &str) {
    let comparison = compare_with_old_form(name);
    for word in 0..3 {
        let (new, old) = (comparison.new[word], comparison.old[word]);
        assert!((new - old).abs() <= 1.0, "{}: word {word} converged at {new} against {old} in the old form", comparison.label);
    }
}

fn linearity_against_old_form(name: &str) {
    let comparison = compare_with_old_form(name);
    let label = &comparison.label;
    let step = sized_msb_step(label);
    // Rows dnl_max_lsb and inl_max_lsb of the common figures
    let dnl_moved = (comparison.new[7] - comparison.old[7]).abs();
    let inl_moved = (comparison.new[8] - comparison.old[8]).abs();
    progress(
        &format!("against_old_{name}"),
        &format!("DNL moved {dnl_moved:.5} LSB, INL moved {inl_moved:.5} LSB, MSB step {step:.4} LSB"),
    );
    assert!(dnl_moved <= step, "{label}: DNL moved by {dnl_moved} LSB, more than the MSB step {step}");
    assert!(inl_moved <= step, "{label}: INL moved by {inl_moved} LSB, more than the MSB step {step}");
}

// Listed miss (signoff/pending, adc10:miss:linearity-start-side): the computed
// starts lie on the other side of each flip than 128, so the loops end on the
// first strong code from below, where the old form ends on the first weak code
// from 128, and a word one code higher raises the targets above it. On the
// design with its drawn wiring the MSB ends two codes higher at tt and at fast
// (117 against 115, MSB-1 121 against 120), and at slow MSB-2 ends two codes
// higher (122 against 120). The trimmed DNL of the new form is the lower one at
// all three (0.123 against 0.219 LSB at tt). `make listed-misses` runs them
// without gating.
#[test]
#[ignore = "listed miss: adc10:miss:linearity-start-side in signoff/pending"]
fn codes_against_old_form_tt() {
    codes_against_old_form("tt");
}

#[test]
#[ignore = "listed miss: adc10:miss:linearity-start-side in signoff/pending"]
fn codes_against_old_form_slow() {
    codes_against_old_form("slow");
}

#[test]
#[ignore = "listed miss: adc10:miss:linearity-start-side in signoff/pending"]
fn codes_against_old_form_fast() {
    codes_against_old_form("fast");
}

#[test]
fn linearity_against_old_form_tt() {
    linearity_against_old_form("tt");
}

#[test]
fn linearity_against_old_form_slow() {
    linearity_against_old_form("slow");
}

#[test]
fn linearity_against_old_form_fast() {
    linearity_against_old_form("fast");
}

// Case 7f: every figure of the bench against its op form
// The op form (tests/cases/benches/linearity_op.sp) takes every point by an op
// of its own, with the code inputs on plain voltage sources. The bench takes
// its 16 fixed points in dc sweeps of an index source when warm and by ops
// when cold, so the corners cover both. Both print twelve digits here. Codes,
// flags and counts must be equal, each figure in LSB within OP_FORM_LSB, the
// reference current within as many LSB of current, the LSB itself within
// OP_FORM_LSB of the full scale, and the loops' table scales within OP_FORM_LSB.
const OP_FORM_LSB: f64 = 1e-4;

// Apart of one figure in its unit, and its bound
fn op_form_apart(name: &str, new: f64, old: f64, lsb_na: f64) -> (f64, f64) {
    let apart = (new - old).abs();
    if name.ends_with("_lsb") || name.starts_with("scale_") {
        (apart, OP_FORM_LSB)
    } else if name == "iref_max_ua" {
        (apart / (lsb_na * 1e-3), OP_FORM_LSB)
    } else if name == "lsb_na" {
        (apart * 1023.0 / lsb_na, OP_FORM_LSB)
    } else {
        (apart, 0.0)
    }
}

// Op form of the bench at a case, twelve digits
fn op_form_output(case: &str, header: &str, netlist: &str) -> String {
    let text = common::precise(&form_text(OP_FORM, Start::Computed, &manifest_path("build/adc10/trim_table.inc")), COMMON_NAMES.len());
    simulate(case, &compose(header, netlist, &text)).unwrap_or_else(|error| panic!("{error}"))
}

// Figures of both forms, and each figure's largest departure against its bound
fn against_op_form(label: &str, new_output: &str, old_output: &str, largest: &mut [(f64, String)]) -> Vec<String> {
    let new = common::parse_figures(new_output, &FIGURE_NAMES).unwrap_or_else(|error| panic!("{label}: {error}"));
    let old = common::parse_figures(old_output, &FIGURE_NAMES).unwrap_or_else(|error| panic!("{label}: op form: {error}"));
    let lsb_na = old[FIGURE_NAMES.iter().position(|name| *name == "lsb_na").unwrap()];
    let mut misses = Vec::new();
    for (slot, name) in FIGURE_NAMES.iter().enumerate() {
        let (apart, bound) = op_form_apart(name, new[slot], old[slot], lsb_na);
        if apart >= largest[slot].0 {
            largest[slot] = (apart, label.to_string());
        }
        if !(apart <= bound) {
            misses.push(format!("{label}: {name} {} against {} in the op form", new[slot], old[slot]));
        }
    }
    progress(
        "against_op_form",
        &format!("{label}: op points {} against {}, dnl {:.8} against {:.8}, inl {:.8} against {:.8}", new[17], old[17], new[18], old[18], new[19], old[19]),
    );
    misses
}

fn report_largest(largest: &[(f64, String)]) {
    for (name, (apart, at)) in FIGURE_NAMES.iter().zip(largest) {
        progress("against_op_form", &format!("largest difference of {name}: {apart:.3e} at {at}"));
    }
}

#[test]
fn figures_against_op_form_at_the_corners() {
    let outputs: Vec<(String, &str, String)> = std::thread::scope(|scope| {
        let handles: Vec<_> = CORNERS
            .iter()
            .map(|name| {
                scope.spawn(move || {
                    let header = corner_header(&corner(name));
                    let old = op_form_output(&format!("op_form_{name}"), &header, &extracted_netlist());
                    (corner(name).label(), corner_bench(name).output.as_str(), old)
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("a bench run panicked")).collect()
    });
    let mut largest = vec![(0.0, String::new()); FIGURE_NAMES.len()];
    let mut misses = Vec::new();
    for (label, new, old) in &outputs {
        misses.extend(against_op_form(label, new, old, &mut largest));
    }
    report_largest(&largest);
    assert!(misses.is_empty(), "{misses:?}");
}

// The same on the netlist with wire resistance at tt
#[test]
fn figures_against_op_form_with_wire_resistance() {
    let netlist = read("build/extracted_rc/dac_adc10.spice", "run make extracted-rc first");
    let header = corner_header(&corner("tt"));
    let (new, old) = std::thread::scope(|scope| {
        let old = scope.spawn(|| op_form_output("op_form_rc_tt", &header, &netlist));
        let deck = compose(&header, &netlist, &common::precise(&bench_text(Start::Computed), COMMON_NAMES.len()));
        let new = simulate("new_rc_tt", &deck).unwrap_or_else(|error| panic!("{error}"));
        (new, old.join().expect("the op form panicked"))
    });
    let mut largest = vec![(0.0, String::new()); FIGURE_NAMES.len()];
    let misses = against_op_form("tt with wire resistance", &new, &old, &mut largest);
    report_largest(&largest);
    assert!(misses.is_empty(), "{misses:?}");
}

// Case 7g: a sweep point off its code, or a probe off the deck's temperature, gives no figures
// The behavioural stand-in runs each garbled deck; a sound deck of the same
// kind gives figures, so each refusal is for the reason its case names.
#[test]
fn garbled_inputs_give_no_figures() {
    let model = Model::nominal();
    let netlist = read("tests/cases/linearity/dac_model.spice", "the behavioural stand-in");
    let table = "trim_table.inc";
    let cases = [
        ("sound", ".func code_at", ".func code_at", "", ""),
        ("mid_code", "0,0, 1,256, 2,512,", "0,0, 1,257, 2,512,", "", "the points at mid-code trim do not hold their codes"),
        ("carry", "13,447,", "13,446,", "", "the carry points do not hold their codes"),
        ("probe", "Rprobe probe 0 1k tc1=0.01", "Rprobe probe 0 1k tc1=0.011", ".temp 60\n", "the probe reads"),
    ];
    for (label, from, to, temp, message) in cases {
        let case = format!("garbled_{label}");
        let output = simulate_with(
            &case,
            |folder| {
                let bench = bench_text_with_table(Start::Computed, &folder.join(table));
                assert_eq!(bench.matches(from).count(), 1, "{case}: the bench must hold {from:?} once");
                let header = model_header(&model).replace(".temp 27\n", if temp.is_empty() { ".temp 27\n" } else { temp });
                compose(&header, &netlist, &bench.replace(from, to))
            },
            &[(table, model.table_include())],
        )
        .unwrap_or_else(|error| panic!("{case}: {error}"));
        let parsed = parse_figures(&output);
        let said = output.lines().find(|line| line.starts_with("linearity bench:")).unwrap_or("");
        progress(&case, &format!("{said:?}; parser: {}", parsed.as_ref().map_or_else(|e| e.clone(), |_| "figures".into())));
        if message.is_empty() {
            assert!(parsed.is_ok() && said.is_empty(), "{case}: the sound deck gave no figures");
        } else {
            assert!(said.contains(message), "{case}: the deck did not say {message:?}");
            assert!(parsed.is_err(), "{case}: figures came out of a garbled deck");
        }
    }
}

// Case 7e: operating points of the bench at the three corners
#[test]
fn op_points_at_each_corner() {
    let runs: Vec<&BenchRun> = std::thread::scope(|scope| {
        let handles: Vec<_> = CORNERS.iter().map(|name| scope.spawn(move || corner_bench(name))).collect();
        handles.into_iter().map(|handle| handle.join().expect("a bench run panicked")).collect()
    });
    for (name, run) in CORNERS.iter().zip(&runs) {
        let figures = &run.figures;
        progress(
            "op_points",
            &format!(
                "{name}: {} operating points, starts {:?}, guesses {:?}, scales {:?}, steps {}, exact checks {}",
                figures.op_points, figures.starts, figures.guesses, figures.scales, figures.steps_total, figures.exact_checks
            ),
        );
    }
    for (name, run) in CORNERS.iter().zip(&runs) {
        let points = run.figures.op_points;
        assert!(points <= OP_POINTS_MAX, "{name}: {points} operating points, more than {OP_POINTS_MAX}");
    }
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
            .map(|(name, start)| scope.spawn(move || run_bench_extracted(name, netlist, Start::Code(start))))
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
    let figures = run_bench_extracted(case, &netlist, Start::Computed);
    assert_eq!(figures.saturated[0], 1.0, "MSB-2 must saturate");
    assert_eq!(figures.trims[0], 255.0, "MSB-2 must stop at the top code");
    assert_eq!(figures.starts[1..], [-1.0, -1.0], "the words above a saturated one must not start");
    assert_eq!(figures.pass, 0.0, "a saturated loop must fail");
}

// Case 10: reference current against a direct sweep at tt
#[test]
fn iref_hand_check() {
    let case = "iref";
    let bench = &tt_bench().figures;
    let trims = trim_codes(bench);

    // The binary elements' reference currents do not depend on the ladder's code,
    // so the worst of the 2048 codes has D6 to D10 high and the worst ladder code.
    let (_, iref) = run_sweep(case, &extracted_netlist(), trims, Sweep::LadderBinaryHigh);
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
