// Guard ring check on drawn cases and on the array

mod common;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const FALLBACK_PYTHON: &str = "/opt/eda/bin/python3";

/// Python with klayout.db, from PYTHON_EXE or the fallback when it is unset
fn python() -> &'static str {
    static PYTHON: OnceLock<String> = OnceLock::new();
    PYTHON.get_or_init(|| {
        let python = match std::env::var("PYTHON_EXE") {
            Ok(value) if !value.trim().is_empty() => value,
            _ => FALLBACK_PYTHON.to_string(),
        };
        let probe = Command::new(&python).args(["-c", "import klayout.db"]).output();
        match probe {
            Ok(out) if out.status.success() => {}
            Ok(out) => panic!(
                "{python} cannot import klayout.db: {}; set PYTHON_EXE to a Python with the klayout module",
                String::from_utf8_lossy(&out.stderr).trim()
            ),
            Err(error) => panic!("cannot run {python}: {error}; set PYTHON_EXE to a Python with the klayout module"),
        }
        eprintln!("python: {python}");
        python
    })
}

fn script(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts").join(name)
}

/// Folder of the drawn cases, drawn once per test run
fn cases() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = common::run_folder("ring_check", "cases");
        eprintln!("drawing the ring cases into {}", folder.display());
        let out = Command::new(python())
            .arg(script("ring_cases.py"))
            .arg(&folder)
            .output()
            .expect("cannot run ring_cases.py");
        eprint!("{}", String::from_utf8_lossy(&out.stdout));
        assert!(
            out.status.success(),
            "ring_cases.py failed: {}",
            String::from_utf8_lossy(&out.stderr)
        );
        folder
    })
}

struct Outcome {
    code: i32,
    stdout: String,
}

impl Outcome {
    fn last_line(&self) -> &str {
        self.stdout.lines().last().unwrap_or("")
    }

    /// Fault lines, each 'FAULT kind: text'
    fn faults(&self) -> Vec<(&str, &str)> {
        self.stdout
            .lines()
            .filter_map(|line| line.strip_prefix("FAULT "))
            .map(|rest| rest.split_once(": ").expect("fault line without a kind"))
            .collect()
    }

    fn kinds(&self) -> BTreeSet<&str> {
        self.faults().into_iter().map(|(kind, _)| kind).collect()
    }

    fn fault(&self, kind: &str) -> &str {
        let found: Vec<&str> = self.faults().into_iter().filter(|f| f.0 == kind).map(|f| f.1).collect();
        assert_eq!(found.len(), 1, "expected one {kind} fault:\n{}", self.stdout);
        found[0]
    }

    fn figures(&self, names: &[&str]) -> Vec<f64> {
        common::parse_figures(&self.stdout, names).unwrap_or_else(|e| panic!("{e}:\n{}", self.stdout))
    }
}

fn check(gds: &Path, cell: &str) -> Outcome {
    eprintln!("ring check of {cell} in {}", gds.display());
    let out = Command::new(python())
        .arg(script("ring_check.py"))
        .arg(gds)
        .arg(cell)
        .output()
        .expect("cannot run ring_check.py");
    let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    let code = out.status.code().unwrap_or(-1);
    for line in stdout.lines().filter(|l| l.starts_with("FAULT") || l.contains("PASS") || l.contains("FAIL") || l.contains("ERROR")) {
        eprintln!("  {line}");
    }
    eprintln!("  exit {code}");
    assert!(stderr.trim().is_empty(), "ring_check.py wrote to stderr:\n{stderr}");
    Outcome { code, stdout }
}

fn check_case(name: &str) -> Outcome {
    check(&cases().join(format!("{name}.gds")), name)
}

fn assert_pass(out: &Outcome) {
    assert_eq!(out.code, 0, "expected a pass:\n{}", out.stdout);
    assert!(out.last_line().starts_with("ring check: PASS "), "{}", out.stdout);
    assert!(out.faults().is_empty(), "{}", out.stdout);
}

fn assert_fail(out: &Outcome, kinds: &[&str]) {
    assert_eq!(out.code, 1, "expected a fail:\n{}", out.stdout);
    assert!(out.last_line().starts_with("ring check: FAIL "), "{}", out.stdout);
    let expected: BTreeSet<&str> = kinds.iter().copied().collect();
    assert_eq!(out.kinds(), expected, "{}", out.stdout);
}

fn assert_error(out: &Outcome, words: &str) {
    assert_eq!(out.code, 2, "expected an error:\n{}", out.stdout);
    assert!(out.last_line().starts_with("ring check: ERROR "), "{}", out.stdout);
    assert!(out.last_line().contains(words), "no '{words}' in the error:\n{}", out.stdout);
    assert!(!out.stdout.contains("PASS"), "{}", out.stdout);
}

#[test]
fn closed_ring_passes() {
    let out = check_case("ring_closed");
    assert_pass(&out);

    // Outer box 5.99 x 18.58 um, so the horizontal sides hold (5990 - 240 + 170) / 340 = 17 licon
    // and (5990 - 240 + 190) / 360 = 16 mcon, and the 18.0 um vertical sides hold
    // (18000 - 340 + 170) / 340 = 52 licon and (18000 - 340 + 190) / 360 = 49 mcon.
    let figures = out.figures(&["bodies", "rings", "licons", "mcons"]);
    assert_eq!(figures, vec![1.0, 1.0, 2.0 * (17.0 + 52.0), 2.0 * (16.0 + 49.0)]);
}

#[test]
fn gap_in_one_side_leaves_the_body_unenclosed() {
    let out = check_case("ring_gap");
    assert_fail(&out, &["no ring", "not enclosed"]);
    assert_eq!(out.figures(&["tap regions", "rings"]), vec![1.0, 0.0]);
    assert!(out.fault("not enclosed").contains("from (0.000, 0.000) to (1.410, 10.000)"));
}

#[test]
fn side_one_grid_step_too_narrow_fails() {
    let out = check_case("ring_narrow");
    assert_fail(&out, &["narrow tap"]);
    assert!(out.fault("narrow tap").starts_with("ring 1 is 0.145 um wide"), "{}", out.stdout);
}

#[test]
fn side_at_the_minimum_width_passes() {
    assert_pass(&check_case("ring_narrow_limit"));
}

#[test]
fn stretch_without_contacts_fails() {
    let out = check_case("ring_uncontacted");
    assert_fail(&out, &["uncontacted licon", "uncontacted mcon"]);

    // Ten licon missing leave 0.17 + 10 x 0.34 = 3.57 um, nine mcon 0.19 + 9 x 0.36 = 3.43 um
    let licon = out.fault("uncontacted licon");
    assert!(licon.contains("goes 3.570 um without a licon from (-2.290, 2.875) to (-2.000, 6.445)"), "{licon}");
    let mcon = out.fault("uncontacted mcon");
    assert!(mcon.contains("goes 3.430 um without an mcon from (-2.290, 2.925) to (-2.000, 6.355)"), "{mcon}");
}

#[test]
fn stretch_at_the_limit_passes() {
    assert_pass(&check_case("ring_stretch_limit"));
}

#[test]
fn licon_stretch_just_past_the_limit_fails() {
    let out = check_case("ring_stretch_over_licon");
    assert_fail(&out, &["uncontacted licon"]);
    let fault = out.fault("uncontacted licon");
    assert!(fault.contains("goes 1.005 um without a licon from (-2.290, 4.915) to (-2.000, 5.920)"), "{fault}");
}

#[test]
fn mcon_stretch_just_past_the_limit_fails() {
    let out = check_case("ring_stretch_over_mcon");
    assert_fail(&out, &["uncontacted mcon"]);
    let fault = out.fault("uncontacted mcon");
    assert!(fault.contains("goes 1.005 um without an mcon from (-2.290, 4.725) to (-2.000, 5.730)"), "{fault}");
}

#[test]
fn met1_gap_fails() {
    let out = check_case("ring_met1_gap");
    assert_fail(&out, &["met1 gap"]);
    let fault = out.fault("met1 gap");
    assert!(fault.contains("no met1 over 0.500 um from (0.500, -4.290) to (1.000, -4.000)"), "{fault}");
}

#[test]
fn tap_without_psdm_fails() {
    let out = check_case("ring_psdm_gap");
    assert_fail(&out, &["no psdm"]);
    assert!(out.fault("no psdm").contains("from (0.000, 14.000) to (1.000, 14.290)"), "{}", out.stdout);
}

#[test]
fn two_rings_pass_and_the_body_tap_is_ignored() {
    let out = check_case("two_rings");
    assert_pass(&out);
    let figures = out.figures(&["bodies", "tap regions", "rings", "licons", "mcons"]);
    assert_eq!(figures, vec![2.0, 3.0, 2.0, 276.0, 260.0]);
}

#[test]
fn body_outside_every_ring_fails() {
    let out = check_case("body_outside");
    assert_fail(&out, &["not enclosed"]);
    assert!(out.fault("not enclosed").contains("from (6.000, 0.000) to (7.410, 10.000)"), "{}", out.stdout);
}

#[test]
fn poly_without_the_body_marker_is_no_body() {
    let out = check_case("no_body");
    assert_fail(&out, &["no body"]);
    assert_eq!(out.figures(&["bodies", "rings"]), vec![0.0, 1.0]);
}

#[test]
fn body_tap_alone_is_no_ring() {
    let out = check_case("no_ring");
    assert_fail(&out, &["no ring", "not enclosed"]);
    assert_eq!(out.figures(&["tap regions", "rings"]), vec![1.0, 0.0]);
}

#[test]
fn tap_with_two_holes_is_not_a_ring() {
    let out = check_case("two_holes");
    assert_fail(&out, &["not a ring", "no ring", "not enclosed"]);
    assert!(out.fault("not a ring").contains("has 2 holes"), "{}", out.stdout);
}

#[test]
fn missing_file_is_an_error() {
    let out = check(&cases().join("nofile.gds"), "ring_closed");
    assert_error(&out, "no layout file");
}

#[test]
fn missing_cell_is_an_error() {
    let out = check(&cases().join("ring_closed.gds"), "nocell");
    assert_error(&out, "no cell nocell");
}

#[test]
fn garbled_file_is_an_error() {
    let out = check(&cases().join("garbled.gds"), "ring_closed");
    assert_error(&out, "cannot read");
}

#[test]
fn generated_array_passes() {
    let gds = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/adc10/dac_adc10_array.gds");
    assert!(gds.is_file(), "no {}: run make views first", gds.display());
    let out = check(&gds, "dac_adc10_array");
    assert_pass(&out);

    // The plan of adc10 has 31 strips in one ring
    assert_eq!(out.figures(&["bodies", "rings"]), vec![31.0, 1.0]);
}
