// Mismatch coefficient of res_xhigh_po

use std::ffi::OsStr;
use std::fmt;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::kit::{KitError, ResCorner, XhighCard};
use crate::ngspice::{self, Run, SimError};
use crate::spec::XhighWidth;

/// Kit section with mismatch switched on
pub const SECTION: &str = "tt_mm";

/// Seed and sample count of `cumin matching`
pub const COMMAND_SEED: u64 = 1;
pub const COMMAND_SAMPLES: usize = 1000;

/// Fewest samples of one geometry that a fit accepts
pub const MIN_SAMPLES: usize = 50;

/// Fewest lengths at w = 1.41 um that a fit accepts
pub const MIN_LENGTHS: usize = 3;

/// Largest miss of the kit's value, in standard errors of the fit
pub const AGREEMENT_SIGMAS: f64 = 2.0;

/// Bias across each instance, small so that the body's voltage coefficient vanishes
pub const BIAS_V: f64 = 0.02;

/// Simulation temperature, the tnom of the kit's resistor cards
pub const TEMP_C: f64 = 25.0;

/// Name of the mismatch parameter in the kit
const KIT_PARAMETER: &str = "sw_mm_sky130_fd_pr__res_xhigh_po";

/// Failure to run, read or fit the Monte Carlo
#[derive(Clone, Debug, PartialEq)]
pub struct MatchError(pub String);

impl fmt::Display for MatchError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "matching: {}", self.0)
    }
}

impl std::error::Error for MatchError {}

impl From<SimError> for MatchError {
    fn from(e: SimError) -> MatchError {
        MatchError(e.to_string())
    }
}

impl From<KitError> for MatchError {
    fn from(e: KitError) -> MatchError {
        MatchError(e.to_string())
    }
}

/// Drawn size of one res_xhigh_po
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub width: XhighWidth,
    pub length_um: f64,
}

impl Geometry {
    /// Drawn area w * l in um^2
    pub fn area_um2(&self) -> f64 {
        self.width.microns() * self.length_um
    }

    /// Short label, for example "1.41 x 135"
    pub fn label(&self) -> String {
        format!("{} x {}", self.width.microns(), self.length_um)
    }
}

/// Three lengths at w = 1.41 um and two other widths
pub fn default_geometries() -> Vec<Geometry> {
    vec![
        Geometry { width: XhighWidth::W1p41, length_um: 10.0 },
        Geometry { width: XhighWidth::W1p41, length_um: 40.0 },
        Geometry { width: XhighWidth::W1p41, length_um: 135.0 },
        Geometry { width: XhighWidth::W0p35, length_um: 40.0 },
        Geometry { width: XhighWidth::W2p85, length_um: 40.0 },
    ]
}

/// Name of sample k of geometry g in the deck and its output
pub fn sample_name(geometry: usize, sample: usize) -> String {
    format!("r_{geometry}_{sample}")
}

/// Deck of the Monte Carlo: one source and one instance per sample
///
/// ngspice ignores `set rndseed` for the AGAUSS draws of the netlist, so the
/// seed is also given as `.option seed`, which does seed them.
pub fn deck(models: &str, seed: u64, samples_per_geometry: usize, geometries: &[Geometry]) -> String {
    let mut text = String::new();
    text.push_str("* res_xhigh_po mismatch Monte Carlo\n");
    text.push_str(&format!(".option seed={seed}\n"));
    text.push_str(&format!("{models}\n"));
    text.push_str(&format!(".temp {TEMP_C}\n"));

    // Instances, each read back as a node voltage equal to its resistance
    for (g, geometry) in geometries.iter().enumerate() {
        text.push_str(&format!(
            "\n* geometry {g}: w = {} um, l = {} um\n",
            geometry.width.microns(),
            geometry.length_um
        ));
        for k in 0..samples_per_geometry {
            let name = sample_name(g, k);
            text.push_str(&format!("V{name} n_{g}_{k} 0 {BIAS_V}\n"));
            text.push_str(&format!(
                "X{name} n_{g}_{k} 0 0 {} l={}\n",
                geometry.width.device(),
                geometry.length_um
            ));
            text.push_str(&format!("B{name} {name} 0 V={BIAS_V}/abs(i(V{name}))\n"));
        }
    }

    // Print every vector at once, because a print or let per sample grows with the square of the count
    text.push_str("\n.control\nset numdgt=10\nop\nprint all\n.endc\n.end\n");
    text
}

fn check_run(samples_per_geometry: usize, geometries: &[Geometry]) -> Result<(), MatchError> {
    if geometries.is_empty() || samples_per_geometry == 0 {
        return Err(MatchError(format!(
            "a run of {samples_per_geometry} samples of {} geometries draws nothing",
            geometries.len()
        )));
    }
    for geometry in geometries {
        if !(geometry.length_um.is_finite() && geometry.length_um > 0.0) {
            return Err(MatchError(format!("length {} um is not positive", geometry.length_um)));
        }
    }
    Ok(())
}

/// Run the Monte Carlo in its own folder and return what ngspice printed
pub fn run_monte_carlo(
    pdk_root: &Path,
    folder: &Path,
    seed: u64,
    samples_per_geometry: usize,
    geometries: &[Geometry],
) -> Result<String, MatchError> {
    check_run(samples_per_geometry, geometries)?;
    let lib = ngspice::kit_section(pdk_root, SECTION)?;
    let run = Run::new(folder, seed)?;
    let text = deck(&lib, run.seed, samples_per_geometry, geometries);
    Ok(run.simulate(pdk_root, &text)?)
}

/// Resistance as ngspice prints it with numdgt set, for example 1.5110705848e+04
///
/// A mantissa with at least six decimals and a signed exponent are required, so
/// that a line cut off short is refused rather than read as a smaller number.
fn strict_number(text: &str) -> Option<f64> {
    let (mantissa, exponent) = text.split_once(['e', 'E'])?;
    let digits = mantissa.strip_prefix('-').unwrap_or(mantissa);
    let (whole, fraction) = digits.split_once('.')?;
    let exponent_digits = exponent.strip_prefix(['+', '-'])?;
    let well_formed = whole.len() == 1
        && whole.bytes().all(|b| b.is_ascii_digit())
        && fraction.len() >= 6
        && fraction.bytes().all(|b| b.is_ascii_digit())
        && (2..=3).contains(&exponent_digits.len())
        && exponent_digits.bytes().all(|b| b.is_ascii_digit());
    if !well_formed {
        return None;
    }
    text.parse().ok()
}

fn sample_index(name: &str) -> Option<(usize, usize)> {
    let (g, k) = name.strip_prefix("r_")?.split_once('_')?;
    let all_digits = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
    if !all_digits(g) || !all_digits(k) {
        return None;
    }
    Some((g.parse().ok()?, k.parse().ok()?))
}

/// Samples printed as 'r_G_K = resistance', one list per geometry
///
/// Every line whose name begins with r_ must be a sample of this run. A
/// missing, repeated, unknown, unreadable, non-finite or non-positive sample
/// is an error.
pub fn parse_samples(output: &str, geometries: usize, samples_per_geometry: usize) -> Result<Vec<Vec<f64>>, MatchError> {
    let mut values: Vec<Vec<Option<f64>>> = vec![vec![None; samples_per_geometry]; geometries];
    for line in output.lines() {
        let trimmed = line.trim();
        if !trimmed.starts_with("r_") {
            continue;
        }

        // Name and value
        let Some((name, value)) = trimmed.split_once('=') else {
            return Err(MatchError(format!("unparsed sample line {line:?}")));
        };
        let name = name.trim();
        let Some((g, k)) = sample_index(name) else {
            return Err(MatchError(format!("unparsed sample name in {line:?}")));
        };
        if g >= geometries || k >= samples_per_geometry {
            return Err(MatchError(format!(
                "sample {name} lies outside the run of {geometries} geometries x {samples_per_geometry} samples"
            )));
        }
        let Some(number) = strict_number(value.trim()) else {
            return Err(MatchError(format!("no whole number in {line:?}")));
        };
        if !(number.is_finite() && number > 0.0) {
            return Err(MatchError(format!("not a positive finite resistance in {line:?}")));
        }

        // Store once
        if values[g][k].replace(number).is_some() {
            return Err(MatchError(format!("{name} printed twice")));
        }
    }

    // Require every sample
    let mut samples = Vec::with_capacity(geometries);
    for (g, row) in values.into_iter().enumerate() {
        let missing = row.iter().filter(|v| v.is_none()).count();
        if missing > 0 {
            let first = row.iter().position(|v| v.is_none()).unwrap();
            return Err(MatchError(format!(
                "no {} line ({missing} of {samples_per_geometry} samples of geometry {g} missing)",
                sample_name(g, first)
            )));
        }
        samples.push(row.into_iter().map(Option::unwrap).collect());
    }
    Ok(samples)
}

/// Refuse a set of geometries that cannot separate A from the scatter of one size
pub fn check_geometries(geometries: &[Geometry]) -> Result<(), MatchError> {
    check_run(1, geometries)?;
    let mut lengths: Vec<f64> = geometries
        .iter()
        .filter(|g| g.width == XhighWidth::W1p41)
        .map(|g| g.length_um)
        .collect();
    lengths.sort_by(f64::total_cmp);
    lengths.dedup();
    if lengths.len() < MIN_LENGTHS {
        return Err(MatchError(format!(
            "{} distinct lengths at w = 1.41 um, at least {MIN_LENGTHS} are needed",
            lengths.len()
        )));
    }
    if geometries.iter().all(|g| g.width == XhighWidth::W1p41) {
        return Err(MatchError("no geometry at a width other than 1.41 um".into()));
    }
    Ok(())
}

/// Share of the body in the resistance of one geometry, from the model card
pub fn body_fraction(card: &XhighCard, geometry: &Geometry) -> Result<f64, MatchError> {
    let total = card.resistance_ohm(geometry.width, geometry.length_um);
    let heads = 2.0 * card.head_ohm(geometry.width);
    let fraction = (total - heads) / total;
    if !(fraction.is_finite() && fraction > 0.0 && fraction <= 1.0) {
        return Err(MatchError(format!(
            "body fraction {fraction} of {} is not between 0 and 1",
            geometry.label()
        )));
    }
    Ok(fraction)
}

/// Fit of one geometry
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GeometryFit {
    pub width_um: f64,
    pub length_um: f64,
    pub samples: usize,
    pub mean_ohm: f64,
    /// Sample sigma of the whole resistance over its mean, in percent
    pub sigma_percent: f64,
    /// Body share of the resistance from the card
    pub body_fraction: f64,
    /// Relative sigma of the body alone, in percent
    pub body_sigma_percent: f64,
    /// A of this geometry alone and its standard error
    pub coefficient: f64,
    pub std_error: f64,
}

/// Fitted relative-sigma coefficient A in sigma(R)/R = A / sqrt(w * l)
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MatchingFit {
    pub coefficient: f64,
    pub std_error: f64,
    /// Chi-square of the geometries about the pooled A, for geometries.len() - 1 degrees of freedom
    pub chi_square: f64,
    pub seed: u64,
    pub samples_per_geometry: usize,
    #[serde(rename = "geometry")]
    pub geometries: Vec<GeometryFit>,
}

/// Fit A to the printed samples
///
/// The heads carry their own mismatch term (sw_mm_sky130_fd_pr__res_generic_po_head
/// / sqrt(w)). It is neglected because the heads hold at most about 1% of the
/// resistance here, which adds under 0.1% to the sigma of any default geometry.
pub fn fit(
    output: &str,
    geometries: &[Geometry],
    samples_per_geometry: usize,
    seed: u64,
    card: &XhighCard,
) -> Result<MatchingFit, MatchError> {
    check_geometries(geometries)?;
    if samples_per_geometry < MIN_SAMPLES {
        return Err(MatchError(format!(
            "{samples_per_geometry} samples per geometry, at least {MIN_SAMPLES} are needed"
        )));
    }
    let samples = parse_samples(output, geometries.len(), samples_per_geometry)?;

    // Relative sigma of each geometry, corrected for the heads
    let mut fits = Vec::with_capacity(geometries.len());
    for (geometry, values) in geometries.iter().zip(&samples) {
        let n = values.len() as f64;
        let mean = values.iter().sum::<f64>() / n;
        let variance = values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1.0);
        let relative = variance.sqrt() / mean;
        let fraction = body_fraction(card, geometry)?;
        let body = relative / fraction;
        let coefficient = body * geometry.area_um2().sqrt();
        fits.push(GeometryFit {
            width_um: geometry.width.microns(),
            length_um: geometry.length_um,
            samples: values.len(),
            mean_ohm: mean,
            sigma_percent: 100.0 * relative,
            body_fraction: fraction,
            body_sigma_percent: 100.0 * body,
            coefficient,
            std_error: coefficient / (2.0 * (n - 1.0)).sqrt(),
        });
    }

    // Pool by weighted least squares on y = A x with x = 1/sqrt(w l)
    //
    // The variance of y is (A x)^2 / (2 (N - 1)), so the estimate reduces to the
    // mean of the geometries' own A weighted by N - 1, with a standard error of
    // A / sqrt(sum of 2 (N - 1)).
    let weight_sum: f64 = fits.iter().map(|f| (f.samples - 1) as f64).sum();
    let coefficient = fits.iter().map(|f| (f.samples - 1) as f64 * f.coefficient).sum::<f64>() / weight_sum;
    let std_error = coefficient / (2.0 * weight_sum).sqrt();
    let chi_square = fits
        .iter()
        .map(|f| {
            let model_error = coefficient / (2.0 * (f.samples - 1) as f64).sqrt();
            ((f.coefficient - coefficient) / model_error).powi(2)
        })
        .sum();
    let fit = MatchingFit {
        coefficient,
        std_error,
        chi_square,
        seed,
        samples_per_geometry,
        geometries: fits,
    };
    fit.validate()?;
    Ok(fit)
}

impl MatchingFit {
    fn validate(&self) -> Result<(), MatchError> {
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !positive(self.coefficient) || !positive(self.std_error) {
            return Err(MatchError(format!(
                "coefficient {} with standard error {} is not a positive finite fit",
                self.coefficient, self.std_error
            )));
        }
        if !(self.chi_square.is_finite() && self.chi_square >= 0.0) {
            return Err(MatchError(format!("chi-square {} is not a finite figure", self.chi_square)));
        }
        if self.samples_per_geometry < MIN_SAMPLES {
            return Err(MatchError(format!(
                "{} samples per geometry, at least {MIN_SAMPLES} are needed",
                self.samples_per_geometry
            )));
        }
        if self.geometries.is_empty() {
            return Err(MatchError("the fit holds no geometry".into()));
        }
        for g in &self.geometries {
            let figures = [
                g.width_um,
                g.length_um,
                g.mean_ohm,
                g.sigma_percent,
                g.body_fraction,
                g.body_sigma_percent,
                g.coefficient,
                g.std_error,
            ];
            let in_range = figures.iter().all(|v| positive(*v))
                && g.body_fraction <= 1.0
                && g.samples == self.samples_per_geometry;
            if !in_range {
                return Err(MatchError(format!(
                    "geometry {} x {} holds a figure out of range",
                    g.width_um, g.length_um
                )));
            }
        }
        Ok(())
    }

    /// Write the fit as TOML
    pub fn write(&self, path: &Path) -> Result<(), MatchError> {
        let text = toml::to_string(self).map_err(|e| MatchError(format!("cannot format the fit: {e}")))?;
        std::fs::write(path, text).map_err(|e| MatchError(format!("cannot write {}: {e}", path.display())))
    }

    /// Read a fit written by `write`
    pub fn read(path: &Path) -> Result<MatchingFit, MatchError> {
        let text = std::fs::read_to_string(path).map_err(|e| {
            MatchError(format!("cannot read {} (run `cumin matching` first): {e}", path.display()))
        })?;
        let fit: MatchingFit =
            toml::from_str(&text).map_err(|e| MatchError(format!("{} is not a matching fit: {e}", path.display())))?;
        fit.validate()
            .map_err(|e| MatchError(format!("{} is not a usable fit: {}", path.display(), e.0)))?;
        Ok(fit)
    }
}

/// Mismatch parameter of the kit from one line of the model text
pub fn parse_kit_coefficient(text: &str) -> Result<f64, MatchError> {
    let mut hits = Vec::new();
    for line in text.lines() {
        let code = line.split(';').next().unwrap_or("").trim();
        if code.starts_with('*') {
            continue;
        }
        let code = code.trim_start_matches('+').trim();
        let code = code.strip_prefix(".param").map(str::trim).unwrap_or(code);
        let Some(rest) = code.strip_prefix(KIT_PARAMETER) else { continue };
        let Some(value) = rest.trim_start().strip_prefix('=') else { continue };
        hits.push((line, value.trim().parse::<f64>()));
    }
    match hits.as_slice() {
        [(_, Ok(value))] if value.is_finite() && *value > 0.0 => Ok(*value),
        [(line, _)] => Err(MatchError(format!("{KIT_PARAMETER} is not a positive number in {line:?}"))),
        [] => Err(MatchError(format!("no line sets {KIT_PARAMETER}"))),
        _ => Err(MatchError(format!("{} lines set {KIT_PARAMETER}", hits.len()))),
    }
}

/// Mismatch parameter of res_xhigh_po as the kit sets it
pub fn kit_coefficient(pdk_root: &Path) -> Result<f64, MatchError> {
    let path = XhighCard::model_dir(pdk_root).join("models_global.spice");
    let text = std::fs::read_to_string(&path)
        .map_err(|e| MatchError(format!("cannot read {}: {e}", path.display())))?;
    parse_kit_coefficient(&text)
}

/// Kit root from the value of PDK_ROOT
pub fn kit_root(value: Option<&OsStr>) -> Result<PathBuf, MatchError> {
    match value {
        Some(v) if !v.is_empty() => Ok(PathBuf::from(v)),
        _ => Err(MatchError("PDK_ROOT is not set".into())),
    }
}

/// Pass when the kit's value lies within AGREEMENT_SIGMAS standard errors of the fit
pub fn agreement(fit: &MatchingFit, kit: f64) -> Result<(), String> {
    if !(fit.std_error.is_finite() && fit.std_error > 0.0 && fit.coefficient.is_finite() && kit.is_finite()) {
        return Err(format!(
            "cannot compare a fit of {} +- {} with a kit value of {kit}",
            fit.coefficient, fit.std_error
        ));
    }
    let miss = fit.coefficient - kit;
    let limit = AGREEMENT_SIGMAS * fit.std_error;
    if miss.abs() <= limit {
        Ok(())
    } else {
        Err(format!(
            "fitted A = {:.5} +- {:.5} misses the kit's {kit:.5} by {miss:+.6} ({:+.3} standard errors), {:.1e} beyond the limit of {AGREEMENT_SIGMAS} standard errors",
            fit.coefficient,
            fit.std_error,
            miss / fit.std_error,
            miss.abs() - limit
        ))
    }
}

/// Run, fit, print and record the Monte Carlo in kit_dir
pub fn record(
    pdk_root: &Path,
    kit_dir: &Path,
    seed: u64,
    samples_per_geometry: usize,
    geometries: &[Geometry],
) -> Result<MatchingFit, MatchError> {
    check_geometries(geometries)?;
    let card = XhighCard::read(pdk_root, ResCorner::Nominal)?;
    let kit = kit_coefficient(pdk_root)?;

    // Run the deck
    let start = Instant::now();
    println!(
        "res_xhigh_po mismatch: {} geometries x {samples_per_geometry} samples, {SECTION}, seed {seed}",
        geometries.len()
    );
    let output = run_monte_carlo(pdk_root, &kit_dir.join("matching_run"), seed, samples_per_geometry, geometries)?;
    println!("ngspice finished in {:.1} s", start.elapsed().as_secs_f64());

    // Fit and print the table
    let fit = fit(&output, geometries, samples_per_geometry, seed, &card)?;
    println!("{:>12} {:>8} {:>12} {:>9} {:>10} {:>10}", "w x l (um)", "samples", "mean R", "sigma %", "body %", "A");
    for g in &fit.geometries {
        println!(
            "{:>12} {:>8} {:>12.1} {:>9.4} {:>10.4} {:>10.5}",
            format!("{} x {}", g.width_um, g.length_um),
            g.samples,
            g.mean_ohm,
            g.sigma_percent,
            g.body_sigma_percent,
            g.coefficient
        );
    }
    println!(
        "fitted A = {:.5} +- {:.5} (chi-square {:.2} for {} degrees of freedom)",
        fit.coefficient,
        fit.std_error,
        fit.chi_square,
        fit.geometries.len() - 1
    );

    // Compare with the kit without failing
    match agreement(&fit, kit) {
        Ok(()) => println!("kit {KIT_PARAMETER} = {kit:.5}, within {AGREEMENT_SIGMAS} standard errors of the fit"),
        Err(text) => println!("kit {KIT_PARAMETER} = {kit:.5}: {text}"),
    }

    // Record the fit
    let path = kit_dir.join("matching.toml");
    fit.write(&path)?;
    println!("wrote {} in {:.1} s", path.display(), start.elapsed().as_secs_f64());
    Ok(fit)
}

/// The action of `cumin matching`
pub fn command(kit_dir: &Path) -> Result<MatchingFit, String> {
    let root = kit_root(std::env::var_os("PDK_ROOT").as_deref()).map_err(|e| e.to_string())?;
    record(&root, kit_dir, COMMAND_SEED, COMMAND_SAMPLES, &default_geometries()).map_err(|e| e.to_string())
}
