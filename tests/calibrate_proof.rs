// Calibration model against the linearity and trim benches on the extracted DAC

use std::io::Write;
use std::path::{Path, PathBuf};

use cumin_ladder::calibrate::proof::{self, Comparison, Predicted, ProofCase};
use cumin_ladder::sizer::Sizing;

fn progress(case: &str, message: &str) {
    let _ = writeln!(std::io::stderr().lock(), "calibrate_proof {case}: {message}");
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> ProofCase {
    if ["tt", "slow", "fast"].contains(&name) {
        ProofCase::corner(name)
    } else {
        ProofCase::read(&root().join(format!("tests/cases/calibration/{name}.toml"))).expect("case file")
    }
}

// One case: model, carry run and both benches, and its rows of the committed report
fn run(name: &str) -> Comparison {
    let case = case(name);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate_proof").join(name);
    let netlist = root().join("build/extracted/dac_adc10.spice");
    let comparison = proof::run_case(&root(), "adc10", &case, &netlist, &folder).unwrap_or_else(|e| panic!("{name}: {e}"));
    progress(name, &proof::row(&comparison));

    let report = std::fs::read_to_string(root().join("doc/calibration_adc10.md")).expect("the committed report");
    let rows: Vec<&str> = report.lines().filter(|l| l.starts_with(&format!("| {name} | "))).collect();
    assert!(rows.contains(&proof::row(&comparison).as_str()), "{name}: the committed report is not this run's (make calibration-report)");
    if let Some(figures) = comparison.sizer(&sizing()) {
        let row = proof::sizer_row(&comparison, figures);
        progress(name, &format!("sizer {row}"));
        assert!(rows.contains(&row.as_str()), "{name}: the committed report's sizer row is not this run's (make calibration-report)");
    }
    comparison
}

fn sizing() -> Sizing {
    Sizing::read(&root().join("build/adc10/sizing.toml")).expect("run make sizing first")
}

// The model against the benches
fn check(name: &str) -> Comparison {
    let comparison = run(name);
    let misses = comparison.misses();
    assert!(misses.is_empty(), "{name}: the model and the benches disagree: {misses:?}");
    comparison
}

// The sizer's figures of a drawn corner against the benches
fn check_sizer(name: &str, comparison: &Comparison) {
    let sizing = sizing();
    let figures = comparison.sizer(&sizing).unwrap_or_else(|| panic!("{name}: the sizing has no such case"));
    let misses = Predicted::from_sizer(figures).unwrap().misses(&comparison.bench);
    assert!(misses.is_empty(), "{name}: the sizer and the benches disagree: {misses:?}");
}

#[test]
fn corner_tt() {
    let comparison = check("tt");
    check_sizer("tt", &comparison);
}

#[test]
fn corner_slow() {
    let comparison = check("slow");
    check_sizer("slow", &comparison);
}

#[test]
fn corner_fast() {
    let comparison = check("fast");
    check_sizer("fast", &comparison);
}

#[test]
fn msb_drawn_long() {
    check("msb_long");
}

#[test]
fn redundant_drawn_short() {
    check("redundant_short");
}

#[test]
fn ladder_leg_drawn_long() {
    check("leg_long");
}

#[test]
fn monte_carlo_sample_tt() {
    check("sample_38_tt");
}

#[test]
fn monte_carlo_sample_slow() {
    check("sample_8_slow");
}

#[test]
fn monte_carlo_sample_fast() {
    check("sample_3_fast");
}

#[test]
fn target_out_of_range() {
    check("out_of_range");
}

// Hot cases, where the off transistors leak most
#[test]
fn typical_hot() {
    check("tt_hot");
}

#[test]
fn fast_hot() {
    check("fast_hot");
}

// Listed miss (signoff/pending, adc10:miss:sizer-leakage): the sizer leaves out
// the off trim gates' leakage, so at 125 C its trim steps fall short of the
// trim bench's, by 11% to 22% at tt and by 36% to 50% at fast, 1.98 V, where
// its codes also sit two and three codes from the bench's.
// `make listed-misses` runs them without gating.
#[test]
#[ignore = "listed miss: adc10:miss:sizer-leakage in signoff/pending"]
fn sizer_typical_hot() {
    let comparison = run("tt_hot");
    check_sizer("tt_hot", &comparison);
}

#[test]
#[ignore = "listed miss: adc10:miss:sizer-leakage in signoff/pending"]
fn sizer_fast_hot() {
    let comparison = run("fast_hot");
    check_sizer("fast_hot", &comparison);
}
