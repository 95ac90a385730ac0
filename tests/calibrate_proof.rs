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

// One case on the netlist with wire resistance: model, carry run and both
// benches, and its rows of the committed report
fn run(name: &str) -> Comparison {
    let case = case(name);
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate_proof").join(name);
    let netlist = root().join("build/extracted_rc/dac_adc10.spice");
    let comparison = proof::run_case(&root(), "adc10", &case, &netlist, &folder).unwrap_or_else(|e| panic!("{name}: {e} (make extracted-rc)"));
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

// The model against the benches, and the sizer's figures where the case is a drawn corner
fn check(name: &str) {
    let comparison = run(name);
    let mut misses: Vec<String> = comparison.misses().into_iter().map(|m| format!("model: {m}")).collect();
    if let Some(figures) = comparison.sizer(&sizing()) {
        let sizer = Predicted::from_sizer(figures).unwrap_or_else(|e| panic!("{name}: {e}"));
        misses.extend(sizer.misses(&comparison.bench).into_iter().map(|m| format!("sizer: {m}")));
    }
    assert!(misses.is_empty(), "{name}: the benches disagree: {misses:?}");
}

// Listed misses on the design drawn with its wiring: both samples agree in
// every figure but monotonic, which the trim bench misjudges on the netlist
// with wire resistance (adc10:miss:trim-separation-rc).
#[test]
#[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending"]
fn monte_carlo_sample_tt() {
    check("sample_38_tt");
}

#[test]
#[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending"]
fn monte_carlo_sample_slow() {
    check("sample_8_slow");
}

// Listed misses (signoff/pending), run without gating by `make listed-misses`
// adc10:miss:trim-separation-rc: on the netlist with wire resistance the trim
// bench's separation of its three swings is off by about 0.085 LSB, more than
// MSB-2's step, so it prints monotonic = 0 where the model's weights rise, and
// hot its step figures and the linearity bench's codes move with it.
// adc10:miss:sizer-wiring: the sizer holds its computed wiring, about 3 ohm
// below the extraction's, and not the wiring that the elements share, so at
// the drawn corners its codes sit 2 to 7 codes below the benches'.
#[test]
#[ignore = "listed miss: adc10:miss:trim-separation-rc and adc10:miss:sizer-wiring in signoff/pending"]
fn corner_tt() {
    check("tt");
}

#[test]
#[ignore = "listed miss: adc10:miss:trim-separation-rc, adc10:miss:sizer-wiring and adc10:miss:sizer-leakage in signoff/pending"]
fn fast_hot() {
    check("fast_hot");
}

// Cases outside the two-core CI budget, each a listed miss
// `make listed-misses` skips them, and `make calibration-proof` runs every case.
mod outside_ci {
    use super::check;

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc and adc10:miss:sizer-wiring in signoff/pending; outside the CI budget"]
    fn corner_slow() {
        check("slow");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc and adc10:miss:sizer-wiring in signoff/pending; outside the CI budget"]
    fn corner_fast() {
        check("fast");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending; outside the CI budget"]
    fn msb_drawn_long() {
        check("msb_long");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending; outside the CI budget"]
    fn redundant_drawn_short() {
        check("redundant_short");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending; outside the CI budget"]
    fn ladder_leg_drawn_long() {
        check("leg_long");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending; outside the CI budget"]
    fn monte_carlo_sample_fast() {
        check("sample_3_fast");
    }

    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc in signoff/pending; outside the CI budget"]
    fn target_out_of_range() {
        check("out_of_range");
    }

    // Hot, where the off transistors leak most
    #[test]
    #[ignore = "listed miss: adc10:miss:trim-separation-rc, adc10:miss:sizer-wiring and adc10:miss:sizer-leakage in signoff/pending; outside the CI budget"]
    fn typical_hot() {
        check("tt_hot");
    }
}
