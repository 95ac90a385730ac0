// Mismatch fit of res_xhigh_po against the kit

use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::matching::{self, Geometry, GeometryFit, MatchingFit};
use cumin_ladder::spec::XhighWidth;

/// Kit value of sw_mm_sky130_fd_pr__res_xhigh_po, typed from models_global.spice
const KIT_A: f64 = 0.0464;

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("matching").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn root() -> PathBuf {
    matching::kit_root(std::env::var_os("PDK_ROOT").as_deref()).expect("PDK_ROOT must hold sky130A")
}

fn card() -> XhighCard {
    XhighCard::read(&root(), ResCorner::Nominal).expect("the kit's res_xhigh_po card")
}

fn geometry(width: XhighWidth, length_um: f64) -> Geometry {
    Geometry { width, length_um }
}

/// Result of `cumin matching`, run once for every test that needs it
fn command_fit() -> &'static (MatchingFit, f64) {
    static FIT: OnceLock<(MatchingFit, f64)> = OnceLock::new();
    FIT.get_or_init(|| {
        let dir = run_folder("command");
        eprintln!("running the matching command in {}", dir.display());
        let start = Instant::now();
        let fit = matching::command(&dir).expect("the matching command");
        let seconds = start.elapsed().as_secs_f64();
        eprintln!("matching command took {seconds:.1} s");
        (fit, seconds)
    })
}

fn find(fit: &MatchingFit, width_um: f64, length_um: f64) -> &GeometryFit {
    fit.geometries
        .iter()
        .find(|g| g.width_um == width_um && g.length_um == length_um)
        .expect("geometry in the fit")
}

/// Number as ngspice prints it with numdgt=10, for example 1.5110705848e+04
fn spice_number(value: f64) -> String {
    let text = format!("{value:.10e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

/// Output of a run whose samples sit at mean * (1 +- spread), alternately
///
/// With an even count the sample mean is exactly the mean and the sample
/// sigma is spread * sqrt(N / (N - 1)).
fn synthetic_output(means: &[f64], spreads: &[f64], samples: usize) -> String {
    let mut text = String::from("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nn_0_0 = 2.0000000000e-02\n");
    for (g, (mean, spread)) in means.iter().zip(spreads).enumerate() {
        for k in 0..samples {
            let sign = if k % 2 == 0 { 1.0 } else { -1.0 };
            text.push_str(&format!("r_{g}_{k} = {}\n", spice_number(mean * (1.0 + sign * spread))));
            text.push_str(&format!("vr_{g}_{k}#branch = -1.323564908e-06\n"));
        }
    }
    text
}

/// Spreads that put the body sigma of every geometry at coefficient / sqrt(w l)
fn spreads_for(card: &XhighCard, geometries: &[Geometry], coefficient: f64, samples: usize) -> Vec<f64> {
    let n = samples as f64;
    geometries
        .iter()
        .map(|g| {
            let fraction = matching::body_fraction(card, g).unwrap();
            coefficient / g.area_um2().sqrt() * fraction * ((n - 1.0) / n).sqrt()
        })
        .collect()
}

fn means_for(card: &XhighCard, geometries: &[Geometry]) -> Vec<f64> {
    geometries.iter().map(|g| card.resistance_ohm(g.width, g.length_um)).collect()
}

fn sample_fit(coefficient: f64, std_error: f64) -> MatchingFit {
    MatchingFit {
        coefficient,
        std_error,
        chi_square: 0.0,
        seed: 1,
        samples_per_geometry: matching::MIN_SAMPLES,
        geometries: Vec::new(),
    }
}

fn expect_error<T: std::fmt::Debug, E: std::fmt::Display>(result: Result<T, E>, phrase: &str, what: &str) {
    match result {
        Ok(value) => panic!("{what}: accepted, giving {value:?}"),
        Err(e) => {
            let text = e.to_string();
            eprintln!("{what}: refused with '{text}'");
            assert!(text.contains(phrase), "{what}: '{text}' does not mention '{phrase}'");
        }
    }
}

#[test]
fn fit_agrees_with_the_kit() {
    let (fit, seconds) = command_fit();
    let kit = matching::kit_coefficient(&root()).unwrap();
    eprintln!(
        "fitted A = {:.5} +- {:.5} from {} x {} samples, seed {}; kit A = {kit:.5}; command took {seconds:.1} s",
        fit.coefficient,
        fit.std_error,
        fit.geometries.len(),
        fit.samples_per_geometry,
        fit.seed
    );
    assert_eq!(kit, KIT_A);
    assert_eq!(fit.seed, matching::COMMAND_SEED);
    assert_eq!(fit.samples_per_geometry, matching::COMMAND_SAMPLES);
    assert_eq!(fit.geometries.len(), matching::default_geometries().len());

    // Standard error of 1 / sqrt(2 (N - 1) G) of A
    let expected = 1.0 / (2.0 * 999.0 * 5.0f64).sqrt();
    assert!((fit.std_error / fit.coefficient - expected).abs() < 1e-12);

    // Agree within two standard errors
    if let Err(text) = matching::agreement(fit, kit) {
        panic!("{text}");
    }
}

#[test]
fn command_records_what_it_fitted() {
    let (fit, _) = command_fit();
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("matching/command/matching.toml");
    eprintln!("reading {}", path.display());
    let read = MatchingFit::read(&path).unwrap();
    assert_eq!(&read, fit);
}

#[test]
fn sigma_at_1p41_by_135_matches_a_hand_calculation() {
    // Hand figure: 0.0464 / sqrt(1.41 * 135) = 0.0464 / sqrt(190.35) = 0.3363 %
    let predicted_percent = 0.3363;
    assert!((100.0 * KIT_A / (1.41f64 * 135.0).sqrt() - predicted_percent).abs() < 1e-4);

    let (fit, _) = command_fit();
    let g = find(fit, 1.41, 135.0);
    let error_percent = g.body_sigma_percent / (2.0 * (g.samples as f64 - 1.0)).sqrt();
    eprintln!(
        "1.41 x 135: body sigma {:.4} % +- {:.4} % from ngspice, {predicted_percent} % by hand",
        g.body_sigma_percent, error_percent
    );
    assert!((g.body_sigma_percent - predicted_percent).abs() <= 2.0 * error_percent);
}

#[test]
fn sample_means_match_the_card() {
    let (fit, _) = command_fit();
    let card = card();
    for g in &fit.geometries {
        let width = matching::default_geometries()
            .into_iter()
            .find(|d| d.width.microns() == g.width_um)
            .unwrap()
            .width;
        let nominal = card.resistance_ohm(width, g.length_um);
        let error = g.sigma_percent / 100.0 / (g.samples as f64).sqrt();
        let miss = g.mean_ohm / nominal - 1.0;
        eprintln!(
            "{} x {}: mean {:.1} ohm, card {nominal:.1} ohm, miss {:+.4} % (mean error {:.4} %)",
            g.width_um,
            g.length_um,
            g.mean_ohm,
            100.0 * miss,
            100.0 * error
        );

        // Within four errors of the mean and 0.02 %, below the 0.9 % head share at 1.41 x 10
        assert!(miss.abs() < 4.0 * error + 2e-4);
    }
}

#[test]
fn body_fraction_matches_a_hand_calculation() {
    // Hand figures from the card: weff = 1.354 um, rhead = 188.2 / 2.764 = 68.090 ohm
    // 1.41 x 10: rbody = 2000 * 9.9408 / 1.354 = 14683.6 ohm, fraction 0.990811
    // 1.41 x 135: rbody = 2000 * 134.9408 / 1.354 = 199321.7 ohm, fraction 0.999317
    let card = card();
    let short = matching::body_fraction(&card, &geometry(XhighWidth::W1p41, 10.0)).unwrap();
    let long = matching::body_fraction(&card, &geometry(XhighWidth::W1p41, 135.0)).unwrap();
    eprintln!("body fraction 1.41 x 10: {short:.6}, 1.41 x 135: {long:.6}");
    assert!((short - 0.990811).abs() < 2e-6);
    assert!((long - 0.999317).abs() < 2e-6);
}

#[test]
fn fit_of_known_samples_matches_a_hand_calculation() {
    let card = card();
    let geometries = matching::default_geometries();
    let samples = 100;
    let means = means_for(&card, &geometries);

    // Every geometry at A = 0.0464: standard error 0.0464 / sqrt(2 * 99 * 5) = 0.00147469
    let spreads = spreads_for(&card, &geometries, KIT_A, samples);
    let output = synthetic_output(&means, &spreads, samples);
    let fit = matching::fit(&output, &geometries, samples, 3, &card).unwrap();
    eprintln!("equal geometries: A = {:.6} +- {:.6}, chi-square {:.2e}", fit.coefficient, fit.std_error, fit.chi_square);
    assert!((fit.coefficient - KIT_A).abs() < 1e-9);
    assert!((fit.std_error - 0.00147469).abs() < 1e-8);
    assert!(fit.chi_square < 1e-12);
    assert_eq!(fit.seed, 3);
    for (g, mean) in fit.geometries.iter().zip(&means) {
        assert!((g.mean_ohm / mean - 1.0).abs() < 1e-10);
        assert!((g.coefficient - KIT_A).abs() < 1e-9);
    }

    // First geometry at twice the spread: A = (0.0928 + 4 * 0.0464) / 5 = 0.05568
    let mut doubled = spreads.clone();
    doubled[0] *= 2.0;
    let output = synthetic_output(&means, &doubled, samples);
    let fit = matching::fit(&output, &geometries, samples, 3, &card).unwrap();
    eprintln!("first geometry doubled: A = {:.6}, chi-square {:.1}", fit.coefficient, fit.chi_square);
    assert!((fit.geometries[0].coefficient - 0.0928).abs() < 1e-9);
    assert!((fit.coefficient - 0.05568).abs() < 1e-9);
    assert!(fit.chi_square > 100.0);

    // Last geometry at twice the spread gives the same pooled A
    let mut doubled = spreads;
    doubled[4] *= 2.0;
    let output = synthetic_output(&means, &doubled, samples);
    let fit = matching::fit(&output, &geometries, samples, 3, &card).unwrap();
    assert!((fit.coefficient - 0.05568).abs() < 1e-9);
}

#[test]
fn agreement_holds_only_within_two_standard_errors() {
    let fit = sample_fit(KIT_A, 0.0005);
    let limit = 2.0 * 0.0005;
    for (kit, passes) in [
        (KIT_A, true),
        (KIT_A + 0.999 * limit, true),
        (KIT_A - 0.999 * limit, true),
        (KIT_A + 1.001 * limit, false),
        (KIT_A - 1.001 * limit, false),
    ] {
        let result = matching::agreement(&fit, kit);
        eprintln!("fit {KIT_A} +- 0.0005 against kit {kit:.6}: {result:?}");
        assert_eq!(result.is_ok(), passes);
    }

    // Say by how much it misses
    let text = matching::agreement(&fit, KIT_A + 0.0015).unwrap_err();
    eprintln!("kit at {:.4}: {text}", KIT_A + 0.0015);
    assert!(text.contains("by -0.001500 (-3.000 standard errors)"), "{text}");
    assert!(text.contains("5.0e-4 beyond the limit"), "{text}");

    // A fit without an error cannot agree
    assert!(matching::agreement(&sample_fit(KIT_A, 0.0), KIT_A).is_err());
    assert!(matching::agreement(&sample_fit(KIT_A, f64::NAN), KIT_A).is_err());
    assert!(matching::agreement(&fit, f64::NAN).is_err());
}

#[test]
fn garbled_output_is_refused() {
    let card = card();
    let geometries = matching::default_geometries();
    let samples = matching::MIN_SAMPLES;
    let means = means_for(&card, &geometries);
    let good = synthetic_output(&means, &spreads_for(&card, &geometries, KIT_A, samples), samples);
    assert!(matching::fit(&good, &geometries, samples, 1, &card).is_ok());

    let line = good.lines().find(|l| l.starts_with("r_2_7 =")).unwrap().to_string();
    let value = line.split_once('=').unwrap().1.trim().to_string();
    let cases = [
        ("missing line", good.replace(&format!("{line}\n"), ""), "no r_2_7 line"),
        ("number missing", good.replace(&line, "r_2_7 ="), "no whole number"),
        ("nan", good.replace(&line, "r_2_7 = nan"), "no whole number"),
        ("infinite", good.replace(&line, "r_2_7 = inf"), "no whole number"),
        ("negative", good.replace(&line, &format!("r_2_7 = -{value}")), "not a positive"),
        ("line cut in the number", good.replace(&line, &line[..line.len() - 1]), "no whole number"),
        ("line cut before the exponent", good.replace(&line, &line[..line.len() - 4]), "no whole number"),
        ("line cut in the name", good.replace(&line, "r_2_"), "unparsed sample"),
        ("repeated line", good.replace(&line, &format!("{line}\n{line}")), "printed twice"),
        ("sample outside the run", format!("{good}r_5_0 = {value}\n"), "outside the run"),
        ("empty output", String::new(), "no r_0_0 line"),
    ];
    for (what, output, phrase) in cases {
        expect_error(matching::fit(&output, &geometries, samples, 1, &card), phrase, what);
    }
}

#[test]
fn too_few_samples_are_refused() {
    let card = card();
    let geometries = matching::default_geometries();
    for samples in [matching::MIN_SAMPLES - 1, matching::MIN_SAMPLES] {
        let output = synthetic_output(
            &means_for(&card, &geometries),
            &spreads_for(&card, &geometries, KIT_A, samples),
            samples,
        );
        let result = matching::fit(&output, &geometries, samples, 1, &card);
        if samples < matching::MIN_SAMPLES {
            expect_error(result, "at least 50 are needed", "49 samples");
        } else {
            eprintln!("{samples} samples: A = {:.5}", result.unwrap().coefficient);
        }
    }
}

#[test]
fn too_few_geometries_are_refused() {
    let card = card();
    let w1 = XhighWidth::W1p41;
    let other = geometry(XhighWidth::W0p35, 40.0);
    let cases = [
        ("two lengths at 1.41", vec![geometry(w1, 10.0), geometry(w1, 40.0), other], "2 distinct lengths"),
        (
            "a length repeated",
            vec![geometry(w1, 10.0), geometry(w1, 40.0), geometry(w1, 40.0), other],
            "2 distinct lengths",
        ),
        (
            "only 1.41",
            vec![geometry(w1, 10.0), geometry(w1, 40.0), geometry(w1, 135.0)],
            "no geometry at a width other",
        ),
        (
            "lengths at another width",
            vec![geometry(w1, 10.0), geometry(w1, 40.0), geometry(XhighWidth::W2p85, 135.0), other],
            "2 distinct lengths",
        ),
        ("none", Vec::new(), "draws nothing"),
    ];
    let samples = matching::MIN_SAMPLES;
    for (what, geometries, phrase) in cases {
        let output = synthetic_output(
            &means_for(&card, &geometries),
            &spreads_for(&card, &geometries, KIT_A, samples),
            samples,
        );
        expect_error(matching::fit(&output, &geometries, samples, 1, &card), phrase, what);
    }

    // Fewest geometries accepted
    let least = vec![geometry(w1, 10.0), geometry(w1, 40.0), geometry(w1, 135.0), other];
    let output = synthetic_output(
        &means_for(&card, &least),
        &spreads_for(&card, &least, KIT_A, samples),
        samples,
    );
    assert!(matching::fit(&output, &least, samples, 1, &card).is_ok());
}

#[test]
fn missing_kit_is_refused() {
    let nokit = Path::new(env!("CARGO_TARGET_TMPDIR")).join("matching/nokit");
    let geometries = matching::default_geometries();
    expect_error(
        matching::run_monte_carlo(&nokit, &run_folder("nokit_run"), 1, 5, &geometries),
        "no model library",
        "Monte Carlo on a missing kit",
    );
    expect_error(matching::kit_coefficient(&nokit), "cannot read", "kit value from a missing kit");
    expect_error(
        matching::record(&nokit, &run_folder("nokit_record"), 1, 50, &geometries),
        "cannot read",
        "command on a missing kit",
    );
    expect_error(matching::kit_root(None), "PDK_ROOT is not set", "unset PDK_ROOT");
    expect_error(matching::kit_root(Some(OsStr::new(""))), "PDK_ROOT is not set", "empty PDK_ROOT");
    assert_eq!(matching::kit_root(Some(OsStr::new("/opt/pdk"))).unwrap(), PathBuf::from("/opt/pdk"));
}

#[test]
fn empty_run_is_refused() {
    let geometries = matching::default_geometries();
    expect_error(
        matching::run_monte_carlo(&root(), &run_folder("empty"), 1, 0, &geometries),
        "draws nothing",
        "zero samples",
    );
    expect_error(
        matching::run_monte_carlo(&root(), &run_folder("empty"), 1, 5, &[]),
        "draws nothing",
        "no geometry",
    );
    expect_error(
        matching::run_monte_carlo(&root(), &run_folder("empty"), 1, 5, &[geometry(XhighWidth::W1p41, 0.0)]),
        "not positive",
        "zero length",
    );
}

#[test]
fn kit_coefficient_is_read_strictly() {
    let kit = matching::kit_coefficient(&root()).unwrap();
    eprintln!("kit sw_mm_sky130_fd_pr__res_xhigh_po = {kit}");
    assert_eq!(kit, KIT_A);

    let line = "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor";
    let head = "+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head";
    assert_eq!(matching::parse_kit_coefficient(&format!("{head}\n{line}\n")).unwrap(), 0.0464);
    assert_eq!(
        matching::parse_kit_coefficient(&format!("* sw_mm_sky130_fd_pr__res_xhigh_po = 1\n{line}\n")).unwrap(),
        0.0464
    );
    assert_eq!(
        matching::parse_kit_coefficient(".param sw_mm_sky130_fd_pr__res_xhigh_po=0.05\n").unwrap(),
        0.05
    );
    expect_error(matching::parse_kit_coefficient(head), "no line sets", "no line");
    expect_error(matching::parse_kit_coefficient(&format!("{line}\n{line}\n")), "2 lines set", "two lines");
    expect_error(
        matching::parse_kit_coefficient("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-0x2\n"),
        "not a positive number",
        "garbled value",
    );
    expect_error(
        matching::parse_kit_coefficient("+ sw_mm_sky130_fd_pr__res_xhigh_po = -4.640e-02\n"),
        "not a positive number",
        "negative value",
    );
}

#[test]
fn same_seed_repeats_the_draws() {
    let root = root();
    let geometries = [geometry(XhighWidth::W1p41, 10.0), geometry(XhighWidth::W0p35, 40.0)];
    let samples = 8;
    let mut runs = Vec::new();
    for (name, seed) in [("seed_1a", 1), ("seed_1b", 1), ("seed_2", 2)] {
        eprintln!("small run {name}: seed {seed}, {samples} samples of {} geometries", geometries.len());
        let output = matching::run_monte_carlo(&root, &run_folder(name), seed, samples, &geometries).unwrap();
        runs.push(matching::parse_samples(&output, geometries.len(), samples).unwrap());
    }
    eprintln!("seed 1: {:?}\nseed 1: {:?}\nseed 2: {:?}", runs[0][0], runs[1][0], runs[2][0]);

    // Same seed, same draws
    assert_eq!(runs[0], runs[1]);

    // Another seed, other draws, and each instance its own draw
    for (g, (first, other)) in runs[0].iter().zip(&runs[2]).enumerate() {
        for (k, (a, b)) in first.iter().zip(other).enumerate() {
            assert_ne!(a, b, "sample {g} {k} repeated under another seed");
            assert!(!first[..k].contains(a), "sample {k} of geometry {g} repeats an earlier one");
        }
    }
}

#[test]
fn deck_holds_the_seed_and_every_instance() {
    let geometries = matching::default_geometries();
    let deck = matching::deck(".lib \"/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" tt_mm", 7, 3, &geometries);
    assert!(deck.starts_with("* "));
    assert!(deck.contains("\n.option seed=7\n"));
    assert!(deck.contains("sky130.lib.spice\" tt_mm\n"));
    assert_eq!(deck.matches("sky130_fd_pr__res_xhigh_po_1p41 l=135").count(), 3);
    assert_eq!(deck.lines().filter(|l| l.starts_with("Xr_")).count(), 15);
    assert!(deck.contains("Vr_4_2 n_4_2 0 0.02\n"));
    assert!(deck.contains("Br_4_2 r_4_2 0 V=0.02/abs(i(Vr_4_2))\n"));
    assert!(!deck.contains(" m="));
}

#[test]
fn missing_or_garbled_fit_file_is_refused() {
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/matching");
    expect_error(MatchingFit::read(&cases.join("absent.toml")), "cannot read", "missing file");
    expect_error(MatchingFit::read(&cases.join("garbled.toml")), "is not a matching fit", "garbled file");

    // Write a good fit, then spoil it
    let card = card();
    let geometries = matching::default_geometries();
    let samples = matching::MIN_SAMPLES;
    let output = synthetic_output(
        &means_for(&card, &geometries),
        &spreads_for(&card, &geometries, KIT_A, samples),
        samples,
    );
    let fit = matching::fit(&output, &geometries, samples, 1, &card).unwrap();
    let dir = run_folder("toml");
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("matching.toml");
    fit.write(&path).unwrap();
    assert_eq!(MatchingFit::read(&path).unwrap(), fit);
    let text = std::fs::read_to_string(&path).unwrap();

    let no_error: String = text.lines().filter(|l| !l.starts_with("std_error")).map(|l| format!("{l}\n")).collect();
    std::fs::write(&path, no_error).unwrap();
    expect_error(MatchingFit::read(&path), "std_error", "file without std_error");

    let negative = text.replacen("std_error = ", "std_error = -", 1);
    std::fs::write(&path, negative).unwrap();
    expect_error(MatchingFit::read(&path), "not a usable fit", "negative std_error");

    let extra = format!("spare = 1\n{text}");
    std::fs::write(&path, extra).unwrap();
    expect_error(MatchingFit::read(&path), "spare", "unknown key");
}
