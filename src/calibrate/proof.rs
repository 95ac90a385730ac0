// Calibration model against the benches

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::{netlist::Netlist, Prediction, Setup};
use super::CalibrateError;
use crate::corners::Case;
use crate::ngspice::{self, Run};
use crate::sizer::{CaseFigures, Sizing};

/// Largest distance of a converged code from the bench's, in codes
pub const CODE_APART: f64 = 1.0;
/// Largest difference of DNL and of INL, in LSB
pub const LINEARITY_APART_LSB: f64 = 0.1;
/// Largest relative difference of the trim step
pub const STEP_APART: f64 = 0.1;

/// One case of the comparison: a corner, perhaps a sample, perhaps strips drawn longer
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ProofCase {
    /// The file's name
    #[serde(skip)]
    pub name: String,
    pub about: String,
    pub corner: String,
    /// Temperature and supply in place of the corner's own
    pub temp: Option<f64>,
    pub vdd: Option<f64>,
    pub sample: Option<u64>,
    /// The loop must saturate in the model and in the bench
    #[serde(default)]
    pub saturates: bool,
    #[serde(default)]
    pub scale: Vec<Scale>,
}

/// Strips reached from a net, whose drawn length is scaled
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Scale {
    pub from: String,
    #[serde(default)]
    pub stop: Vec<String>,
    /// Number of strips the walk must find, so that a changed netlist is refused
    pub strips: usize,
    pub length: f64,
}

impl ProofCase {
    /// A corner of the specification as it is drawn
    pub fn corner(name: &str) -> ProofCase {
        ProofCase {
            name: name.to_string(),
            about: format!("{name} corner as drawn"),
            corner: name.to_string(),
            temp: None,
            vdd: None,
            sample: None,
            saturates: false,
            scale: Vec::new(),
        }
    }

    /// Read a case file; the case takes the file's name
    pub fn read(path: &Path) -> Result<ProofCase, CalibrateError> {
        let text = std::fs::read_to_string(path).map_err(|e| CalibrateError(format!("cannot read {}: {e}", path.display())))?;
        let mut case: ProofCase = toml::from_str(&text).map_err(|e| CalibrateError(format!("{}: {e}", path.display())))?;
        case.name = path.file_stem().and_then(|s| s.to_str()).unwrap_or("case").to_string();
        if case.temp.is_some_and(|t| !(t.is_finite() && (-60.0..=175.0).contains(&t)))
            || case.vdd.is_some_and(|v| !(v.is_finite() && v > 0.0 && v < 2.5))
        {
            return Err(CalibrateError(format!("{}: temperature outside -60 to 175 C or supply outside 0 to 2.5 V", path.display())));
        }
        for scale in &case.scale {
            if !(scale.length.is_finite() && scale.length > 0.5 && scale.length < 2.0) {
                return Err(CalibrateError(format!("{}: length factor {} is not between 0.5 and 2", path.display(), scale.length)));
            }
        }
        Ok(case)
    }

    /// Every case file of a folder, by name
    pub fn read_dir(dir: &Path) -> Result<Vec<ProofCase>, CalibrateError> {
        let entries = std::fs::read_dir(dir).map_err(|e| CalibrateError(format!("cannot read {}: {e}", dir.display())))?;
        let mut paths: Vec<PathBuf> =
            entries.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "toml")).collect();
        paths.sort();
        if paths.is_empty() {
            return Err(CalibrateError(format!("no case file in {}", dir.display())));
        }
        paths.iter().map(|p| ProofCase::read(p)).collect()
    }

    /// The netlist text with this case's strips drawn longer or shorter
    pub fn apply(&self, netlist: &Netlist, text: &str) -> Result<String, CalibrateError> {
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        for scale in &self.scale {
            let stop: Vec<&str> = scale.stop.iter().map(String::as_str).collect();
            let strips = netlist.strips_from(&scale.from, &stop)?;
            if strips.len() != scale.strips {
                return Err(CalibrateError(format!(
                    "case {}: {} strips from net {}, not {}",
                    self.name,
                    strips.len(),
                    scale.from,
                    scale.strips
                )));
            }
            for k in strips {
                let name = &netlist.devices[k].name;
                let matching: Vec<usize> = lines
                    .iter()
                    .enumerate()
                    .filter(|(_, l)| l.split_whitespace().next() == Some(name.as_str()))
                    .map(|(i, _)| i)
                    .collect();
                let [line] = matching[..] else {
                    return Err(CalibrateError(format!("case {}: strip {name} is not on one line of its own", self.name)));
                };
                let (head, length) = lines[line]
                    .rsplit_once(" l=")
                    .ok_or_else(|| CalibrateError(format!("case {}: strip {name} has no l= at the end", self.name)))?;
                let length: f64 =
                    length.trim().parse().map_err(|_| CalibrateError(format!("case {}: strip {name} has l={length}", self.name)))?;
                lines[line] = format!("{head} l={:.4}", length * scale.length);
            }
        }
        Ok(lines.join("\n") + "\n")
    }
}

/// Figures of the linearity and trim benches that the comparison reads
#[derive(Clone, Debug, PartialEq)]
pub struct BenchFigures {
    /// MSB-2, MSB-1, MSB
    pub codes: [f64; 3],
    pub saturated: [bool; 3],
    pub dnl_max_lsb: f64,
    pub inl_max_lsb: f64,
    pub dnl_untrimmed_lsb: f64,
    pub iref_max_ua: f64,
    /// Range down, range up and largest step of MSB-2, MSB-1 and MSB
    pub trim: [[f64; 3]; 3],
    /// Every element rises from each of the trim bench's codes to the next
    pub monotonic: bool,
}

const LINEARITY_NAMES: [&str; 10] = [
    "trim_msb2",
    "trim_msb1",
    "trim_msb",
    "sat_msb2",
    "sat_msb1",
    "sat_msb",
    "dnl_max_lsb",
    "inl_max_lsb",
    "dnl_untrimmed_lsb",
    "iref_max_ua",
];
const TRIM_NAMES: [&str; 10] = [
    "msb2_range_down_lsb",
    "msb2_range_up_lsb",
    "msb2_step_max_lsb",
    "msb1_range_down_lsb",
    "msb1_range_up_lsb",
    "msb1_step_max_lsb",
    "range_down_lsb",
    "range_up_lsb",
    "step_max_lsb",
    "monotonic",
];

impl BenchFigures {
    /// Figures from what the two benches printed
    pub fn parse(linearity: &str, trim: &str) -> Result<BenchFigures, CalibrateError> {
        let l = ngspice::figures(linearity, &LINEARITY_NAMES).map_err(|e| CalibrateError(format!("linearity bench: {}", e.0)))?;
        let t = ngspice::figures(trim, &TRIM_NAMES).map_err(|e| CalibrateError(format!("trim bench: {}", e.0)))?;
        let flag = |v: f64| -> Result<bool, CalibrateError> {
            match v {
                0.0 => Ok(false),
                1.0 => Ok(true),
                _ => Err(CalibrateError(format!("a bench flag is {v}, neither 0 nor 1"))),
            }
        };
        Ok(BenchFigures {
            codes: [l[0], l[1], l[2]],
            saturated: [flag(l[3])?, flag(l[4])?, flag(l[5])?],
            dnl_max_lsb: l[6],
            inl_max_lsb: l[7],
            dnl_untrimmed_lsb: l[8],
            iref_max_ua: l[9],
            trim: [[t[0], t[1], t[2]], [t[3], t[4], t[5]], [t[6], t[7], t[8]]],
            monotonic: flag(t[9])?,
        })
    }
}

/// Bench deck with the header and the netlist after its title line
pub fn compose(bench: &str, header: &str, netlist: &str) -> Result<String, CalibrateError> {
    let (title, body) = bench.split_once('\n').ok_or_else(|| CalibrateError("the bench has no body".into()))?;
    Ok(format!("{title}\n{header}{netlist}\n{body}"))
}

/// Start line of the linearity bench's loop, which the proof sets to mid-code
const START_LINE: &str = ".param trim_start=-1";

/// Bench text as the proof runs it: $ROOT resolved, and the linearity loop from mid-code
///
/// The calibration model starts each loop at mid-code, so the bench does too
/// here, where it otherwise computes its start codes.
pub fn bench_text(root: &Path, bench: &str, text: &str) -> Result<String, CalibrateError> {
    let mut text = text.replace("$ROOT", &root.display().to_string());
    if bench == "linearity" {
        if text.matches(START_LINE).count() != 1 {
            return Err(CalibrateError(format!("the linearity bench must hold {START_LINE:?} once")));
        }
        text = text.replace(START_LINE, ".param trim_start=128");
    }
    Ok(text)
}

/// Run one bench on a netlist at a case and return what it printed
pub fn run_bench(root: &Path, bench: &str, case: &Case, sample: Option<u64>, netlist: &str, folder: &Path) -> Result<String, CalibrateError> {
    let pdk_root = ngspice::pdk_root().map_err(|e| CalibrateError(e.to_string()))?;
    let path = root.join("benches").join(format!("{bench}.sp"));
    let text = std::fs::read_to_string(&path).map_err(|e| CalibrateError(format!("cannot read {}: {e}", path.display())))?;
    let absolute = root.canonicalize().map_err(|e| CalibrateError(format!("cannot resolve {}: {e}", root.display())))?;
    let text = bench_text(&absolute, bench, &text)?;
    let header = ngspice::case_header(&pdk_root, case, sample).map_err(|e| CalibrateError(e.to_string()))?;
    let run = Run::new(folder, sample.unwrap_or(1)).map_err(|e| CalibrateError(e.to_string()))?;
    run.simulate(&pdk_root, &compose(&text, &header, netlist)?).map_err(|e| CalibrateError(e.to_string()))
}

/// Model and benches of one case, and how far apart they are
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub case: ProofCase,
    pub prediction: Prediction,
    pub bench: BenchFigures,
    /// Run folder of the case
    pub folder: PathBuf,
}

/// Figures set beside the benches: the calibration model's or the sizer's
#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    /// MSB-2, MSB-1, MSB
    pub codes: [f64; 3],
    pub saturated: [bool; 3],
    pub dnl_max_lsb: f64,
    pub inl_max_lsb: f64,
    /// Largest step of MSB-2, MSB-1 and MSB over the trim bench's codes
    pub steps: [f64; 3],
}

impl Predicted {
    pub fn from_model(p: &Prediction) -> Predicted {
        Predicted {
            codes: p.calibration.codes.map(f64::from),
            saturated: p.calibration.saturated,
            dnl_max_lsb: p.figures.dnl_max_lsb,
            inl_max_lsb: p.figures.inl_max_lsb,
            steps: [p.figures.trim[0].step_max_lsb, p.figures.trim[1].step_max_lsb, p.figures.trim[2].step_max_lsb],
        }
    }

    /// The sizer's figures of a case; its codes and elements are MSB first
    pub fn from_sizer(f: &CaseFigures) -> Result<Predicted, CalibrateError> {
        let step = |name: &str| -> Result<f64, CalibrateError> {
            f.trim
                .iter()
                .find(|t| t.element == name)
                .map(|t| t.step_max_lsb)
                .ok_or_else(|| CalibrateError(format!("the sizing of {} has no trim figures of {name}", f.case)))
        };
        let [msb, msb1, msb2] = f.trim_codes[..] else {
            return Err(CalibrateError(format!("the sizing of {} has {} trim codes, not 3", f.case, f.trim_codes.len())));
        };
        Ok(Predicted {
            codes: [f64::from(msb2), f64::from(msb1), f64::from(msb)],
            saturated: [f.saturated; 3],
            dnl_max_lsb: f.dnl_lsb,
            inl_max_lsb: f.inl_lsb,
            steps: [step("msb2")?, step("msb1")?, step("msb")?],
        })
    }

    /// Each figure that is further from the bench's than the comparison allows
    pub fn misses(&self, b: &BenchFigures) -> Vec<String> {
        let mut misses = Vec::new();
        for (word, name) in ["MSB-2", "MSB-1", "MSB"].iter().enumerate() {
            if (self.codes[word] - b.codes[word]).abs() > CODE_APART {
                misses.push(format!("{name} code {} against {}", self.codes[word], b.codes[word]));
            }
            if self.saturated[word] != b.saturated[word] {
                misses.push(format!("{name} saturation {} against {}", self.saturated[word], b.saturated[word]));
            }
            let (step, bench_step) = (self.steps[word], b.trim[word][2]);
            if (step - bench_step).abs() > STEP_APART * bench_step {
                misses.push(format!("{name} trim step {step:.4} LSB against {bench_step:.4} LSB"));
            }
        }
        if (self.dnl_max_lsb - b.dnl_max_lsb).abs() > LINEARITY_APART_LSB {
            misses.push(format!("DNL {:.4} LSB against {:.4} LSB", self.dnl_max_lsb, b.dnl_max_lsb));
        }
        if (self.inl_max_lsb - b.inl_max_lsb).abs() > LINEARITY_APART_LSB {
            misses.push(format!("INL {:.4} LSB against {:.4} LSB", self.inl_max_lsb, b.inl_max_lsb));
        }
        misses
    }
}

impl Comparison {
    /// Each figure of the model that is further from the bench's or from ngspice than the comparison allows
    pub fn misses(&self) -> Vec<String> {
        let p = &self.prediction;
        let b = &self.bench;
        let mut misses = Predicted::from_model(p).misses(b);
        for carry in &p.figures.carries {
            if let Some(simulated) = carry.simulated_dnl_lsb {
                if (simulated - carry.predicted_dnl_lsb).abs() > LINEARITY_APART_LSB {
                    misses.push(format!(
                        "carry {} DNL {:.4} LSB against {simulated:.4} LSB in ngspice",
                        carry.code, carry.predicted_dnl_lsb
                    ));
                }
            } else {
                misses.push(format!("carry {} was not simulated", carry.code));
            }
        }
        let monotonic = p.figures.trim.iter().all(|t| t.monotonic_list);
        if monotonic != b.monotonic {
            misses.push(format!("monotonic over the trim bench's codes {monotonic} against {}", b.monotonic));
        }
        if self.case.saturates && !(p.calibration.saturated.contains(&true) && b.saturated.contains(&true)) {
            misses.push("the loop must saturate in the model and in the bench".to_string());
        }
        misses
    }

    /// The sizer's figures of this case, where the case is a drawn corner with no sample
    pub fn sizer<'a>(&self, sizing: &'a Sizing) -> Option<&'a CaseFigures> {
        if self.case.sample.is_some() || !self.case.scale.is_empty() {
            return None;
        }
        let label = format!("{} {}C {}V", self.case.corner, self.prediction.temp_c, self.prediction.vdd);
        sizing.cases_without_body_tc.iter().find(|f| f.case == label)
    }
}

/// Run the model, its carry run and both benches for one case
pub fn run_case(root: &Path, dac: &str, case: &ProofCase, netlist_path: &Path, folder: &Path) -> Result<Comparison, CalibrateError> {
    let pdk_root = ngspice::pdk_root().map_err(|e| CalibrateError(e.to_string()))?;
    let cell = format!("dac_{dac}");
    let (text, netlist) = super::read_netlist(netlist_path, &cell, &root.join("build").join(dac))?;
    let perturbed = case.apply(&netlist, &text)?;
    let netlist = Netlist::parse(&perturbed, &cell)?;
    std::fs::create_dir_all(folder).map_err(|e| CalibrateError(format!("cannot create {}: {e}", folder.display())))?;
    let path = folder.join(format!("{cell}.spice"));
    std::fs::write(&path, &perturbed).map_err(|e| CalibrateError(format!("cannot write {}: {e}", path.display())))?;

    let mut at = super::corner_case(dac, &case.corner)?;
    at.temp_c = case.temp.unwrap_or(at.temp_c);
    at.vdd = case.vdd.unwrap_or(at.vdd);
    let setup = Setup {
        case: at,
        sample: case.sample,
        netlist_path: if case.scale.is_empty() { netlist_path.to_path_buf() } else { path },
        netlist_text: perturbed.clone(),
        netlist,
        body_tc: false,
    };
    let prediction = super::run(&setup, &pdk_root, folder)?;
    let linearity = run_bench(root, "linearity", &setup.case, case.sample, &perturbed, &folder.join("linearity"))?;
    let trim = run_bench(root, "trim", &setup.case, case.sample, &perturbed, &folder.join("trim"))?;
    let bench = BenchFigures::parse(&linearity, &trim)?;
    Ok(Comparison { case: case.clone(), prediction, bench, folder: folder.to_path_buf() })
}

/// Every case: the three corners as drawn, then the case files, in their order
pub fn cases(dac: &str, case_dir: &Path) -> Result<Vec<ProofCase>, CalibrateError> {
    let corners = crate::corners::Corners::for_dac(dac).map_err(CalibrateError)?;
    let mut cases: Vec<ProofCase> = corners.corners.iter().map(|c| ProofCase::corner(&c.corner)).collect();
    cases.extend(ProofCase::read_dir(case_dir)?);
    Ok(cases)
}

/// One table row of a comparison
pub fn row(c: &Comparison) -> String {
    let p = &c.prediction;
    let b = &c.bench;
    let codes = |codes: [String; 3]| codes.join(", ");
    let model_codes = codes(p.calibration.codes.map(|k| k.to_string()));
    let bench_codes = codes(b.codes.map(|k| format!("{k}")));
    let sat = |flags: [bool; 3]| if flags.contains(&true) { " (saturated)" } else { "" };
    let misses = c.misses();
    format!(
        "| {} | {model_codes}{} | {bench_codes}{} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {} |",
        c.case.name,
        sat(p.calibration.saturated),
        sat(b.saturated),
        p.figures.dnl_max_lsb,
        b.dnl_max_lsb,
        p.figures.inl_max_lsb,
        b.inl_max_lsb,
        p.figures.trim[2].step_max_lsb,
        b.trim[2][2],
        p.figures.dnl_untrimmed_lsb,
        b.dnl_untrimmed_lsb,
        if misses.is_empty() { "yes".to_string() } else { format!("no: {}", misses.join("; ")) }
    )
}

/// Largest fall of each element that falls, or none
fn falls(p: &Prediction) -> String {
    let list: Vec<String> = ["MSB-2", "MSB-1", "MSB"]
        .iter()
        .zip(&p.figures.trim)
        .filter(|(_, t)| t.fall_max_lsb > 0.0)
        .map(|(name, t)| format!("{name} {:.4} at code {}", t.fall_max_lsb, t.fall_code))
        .collect();
    if list.is_empty() { "none".to_string() } else { list.join(", ") }
}

/// One table row of the sizer's figures against the benches
pub fn sizer_row(c: &Comparison, f: &CaseFigures) -> String {
    let b = &c.bench;
    let msb_range_up = f.trim.iter().find(|t| t.element == "msb").map_or(f64::NAN, |t| t.range_up_lsb);
    let verdict = match Predicted::from_sizer(f) {
        Ok(sizer) => {
            let misses = sizer.misses(b);
            if misses.is_empty() { "yes".to_string() } else { format!("no: {}", misses.join("; ")) }
        }
        Err(e) => format!("no: {}", e.0),
    };
    let codes: Vec<String> = f.trim_codes.iter().rev().map(u32::to_string).collect();
    let sizer_step = f.trim.iter().find(|t| t.element == "msb").map_or(f64::NAN, |t| t.step_max_lsb);
    format!(
        "| {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2} | {:.2} | {verdict} |",
        c.case.name,
        codes.join(", "),
        b.codes.map(|k| format!("{k}")).join(", "),
        f.dnl_lsb,
        b.dnl_max_lsb,
        f.inl_lsb,
        b.inl_max_lsb,
        sizer_step,
        b.trim[2][2],
        msb_range_up,
        b.trim[2][1],
    )
}

/// Generated report of every comparison
///
/// `netlist` is the extracted netlist every case was run on, and `wires` the
/// number of wire resistors it holds.
pub fn report(dac: &str, comparisons: &[Comparison], sizing: &Sizing, simulator: &str, netlist: &Path, wires: usize) -> String {
    let mut doc = String::new();
    let _ = writeln!(doc, "# {dac} calibration model against the benches\n");
    let _ = writeln!(
        doc,
        "This file is generated by `cumin calibrate {dac} --report tests/cases/calibration` (`make calibration-report`), \
         which also runs every simulation it quotes. Do not edit it.\n"
    );
    let _ = writeln!(
        doc,
        "The calibration model reads the extracted netlist of dac_{dac}. Wire pieces, where the extraction holds \
         them, are folded into the network exactly: nets that only wires join to gates, bodies and substrates become \
         one net, and the wires that carry current stay as conductances to the held ports. Each strip takes its value from its drawn \
         length and the kit's res_xhigh_po card at the case's resistor corner, with the body's voltage terms at its own \
         bias. The heads follow their temperature coefficient and the body does not, as in ngspice 45. Each switch and \
         trim gate that is on takes its conductance from an ngspice sweep of one device of its geometry at the case, and \
         each transistor that is off takes its subthreshold current from a second sweep over the channel's voltage and \
         drop. A Monte Carlo sample takes every strip and every on transistor from two operating points of that sample \
         instead, while its off transistors keep the sweep's values. The network is solved nodally, and the sign-based \
         loop and the figures are taken as the linearity and trim benches take theirs.\n"
    );
    let _ = writeln!(
        doc,
        "A case agrees when each converged code is within {CODE_APART} code of the bench's, DNL and INL are within \
         {LINEARITY_APART_LSB} LSB, each element's trim step is within {}%, the model and the trim bench agree on \
         whether every element rises over the bench's codes, and each major carry is within {LINEARITY_APART_LSB} LSB \
         of ngspice at the model's converged trims.\n",
        STEP_APART * 100.0
    );

    let _ = writeln!(doc, "## Cases\n");
    let _ = writeln!(doc, "| Case | Corner | Temperature | Supply | Sample | What is changed |");
    let _ = writeln!(doc, "|---|---|---|---|---|---|");
    for c in comparisons {
        let sample = c.case.sample.map_or("none".to_string(), |s| s.to_string());
        let p = &c.prediction;
        let _ = writeln!(
            doc,
            "| {} | {} | {} C | {} V | {sample} | {} |",
            c.case.name, c.case.corner, p.temp_c, p.vdd, c.case.about
        );
    }

    let _ = writeln!(doc, "\n## Predicted against simulated\n");
    let _ = writeln!(doc, "Codes are MSB-2, MSB-1 and MSB. Figures are in LSB, and the step is the MSB's largest over the trim bench's 28 codes.\n");
    let _ = writeln!(
        doc,
        "| Case | Codes, model | Codes, bench | DNL, model | DNL, bench | INL, model | INL, bench | Step, model | Step, bench | Untrimmed DNL, model | Untrimmed DNL, bench | Agrees |"
    );
    let _ = writeln!(doc, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for c in comparisons {
        let _ = writeln!(doc, "{}", row(c));
    }

    let _ = writeln!(doc, "\n## Trim figures\n");
    let _ = writeln!(
        doc,
        "Ranges are the MSB's, steps each element's largest over the trim bench's 28 codes, in LSB (model / bench). \
         The last two columns are the model's alone, over all 256 codes of each bank.\n"
    );
    let _ = writeln!(
        doc,
        "| Case | MSB range down | MSB range up | MSB-1 step | MSB-2 step | MSB step over all 255 | Largest fall over all 255 |"
    );
    let _ = writeln!(doc, "|---|---|---|---|---|---|---|");
    for c in comparisons {
        let p = &c.prediction;
        let b = &c.bench;
        let _ = writeln!(
            doc,
            "| {} | {:.3} / {:.3} | {:.3} / {:.3} | {:.4} / {:.4} | {:.4} / {:.4} | {:.4} at code {} | {} |",
            c.case.name,
            p.figures.trim[2].range_down_lsb,
            b.trim[2][0],
            p.figures.trim[2].range_up_lsb,
            b.trim[2][1],
            p.figures.trim[1].step_max_lsb,
            b.trim[1][2],
            p.figures.trim[0].step_max_lsb,
            b.trim[0][2],
            p.figures.trim[2].step_all_lsb,
            p.figures.trim[2].step_all_code,
            falls(p)
        );
    }

    let _ = writeln!(doc, "\n## The sizer's predictions on the drawn block\n");
    let _ = writeln!(
        doc,
        "The sizer predicts every case from its own element values before layout (build/{dac}/sizing.toml, the cases \
         without the body coefficient, as ngspice runs them). Each drawn corner with no sample is set here beside the \
         same benches, with the same bounds. The sizer's step is its largest over all 255 steps.\n"
    );
    let _ = writeln!(
        doc,
        "| Case | Codes, sizer | Codes, bench | DNL, sizer | DNL, bench | INL, sizer | INL, bench | Step, sizer | Step, bench | MSB range up, sizer | MSB range up, bench | Agrees |"
    );
    let _ = writeln!(doc, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for c in comparisons {
        if let Some(f) = c.sizer(sizing) {
            let _ = writeln!(doc, "{}", sizer_row(c, f));
        }
    }

    let _ = writeln!(doc, "\n## Major carries at the converged trims\n");
    let _ = writeln!(
        doc,
        "DNL at each carry of the 10-bit code, predicted by the model and simulated in ngspice on the same netlist at the \
         model's converged trims (model / ngspice).\n"
    );
    let mut header = "| Case |".to_string();
    let mut rule = "|---|".to_string();
    for code in super::CARRIES {
        header += &format!(" {code} to {} |", code + 1);
        rule += "---|";
    }
    let _ = writeln!(doc, "{header}\n{rule}");
    for c in comparisons {
        let mut line = format!("| {} |", c.case.name);
        for carry in &c.prediction.figures.carries {
            let simulated = carry.simulated_dnl_lsb.map_or("none".to_string(), |s| format!("{s:.3}"));
            line += &format!(" {:.3} / {simulated} |", carry.predicted_dnl_lsb);
        }
        let _ = writeln!(doc, "{line}");
    }

    let _ = writeln!(doc, "\n## Largest disagreement\n");
    let _ = writeln!(doc, "| Figure | Largest difference | Case |");
    let _ = writeln!(doc, "|---|---|---|");
    for (label, unit, pick) in disagreements() {
        if let Some((value, case)) = largest(comparisons, pick) {
            let _ = writeln!(doc, "| {label} | {value:.4} {unit} | {case} |");
        }
    }

    let _ = writeln!(doc, "\n## Runs\n");
    let _ = writeln!(
        doc,
        "Each case runs in build/{dac}/calibration/CASE: switches (the switch sweep), sample (a sample's operating \
         points), carries (the carry codes at the converged trims), linearity (benches/linearity.sp, with every loop \
         started at mid-code as the model starts it) and trim (benches/trim.sp), each on {} ({}), with the \
         case's strips rescaled where it names any. A sample's runs use its number as the seed, with the kit's mismatch on. \
         Every run was made with {simulator} and the kit's combined models.",
        netlist.display(),
        if wires == 0 { "capacitance only".to_string() } else { format!("with wire resistance, {wires} wire resistors") }
    );
    doc
}

type Pick = fn(&Comparison) -> f64;

/// Largest value of a figure over the comparisons, and the case that gives it
///
/// Of equal values the first case is named.
pub fn largest(comparisons: &[Comparison], pick: Pick) -> Option<(f64, String)> {
    let mut best: Option<(f64, String)> = None;
    for c in comparisons {
        let value = pick(c);
        if best.as_ref().is_none_or(|(b, _)| value > *b) {
            best = Some((value, c.case.name.clone()));
        }
    }
    best
}

/// Figures whose largest disagreement the report gives
pub fn disagreements() -> Vec<(&'static str, &'static str, Pick)> {
    vec![
        ("Converged code", "codes", |c| {
            (0..3).map(|w| (f64::from(c.prediction.calibration.codes[w]) - c.bench.codes[w]).abs()).fold(0.0, f64::max)
        }),
        ("DNL", "LSB", |c| (c.prediction.figures.dnl_max_lsb - c.bench.dnl_max_lsb).abs()),
        ("INL", "LSB", |c| (c.prediction.figures.inl_max_lsb - c.bench.inl_max_lsb).abs()),
        ("Trim step", "%", |c| {
            (0..3).map(|w| 100.0 * (c.prediction.figures.trim[w].step_max_lsb / c.bench.trim[w][2] - 1.0).abs()).fold(0.0, f64::max)
        }),
        ("Untrimmed DNL", "LSB", |c| (c.prediction.figures.dnl_untrimmed_lsb - c.bench.dnl_untrimmed_lsb).abs()),
        ("Carry DNL against ngspice", "LSB", |c| {
            c.prediction
                .figures
                .carries
                .iter()
                .filter_map(|k| k.simulated_dnl_lsb.map(|s| (s - k.predicted_dnl_lsb).abs()))
                .fold(0.0, f64::max)
        }),
        ("Reference current", "uA", |c| (c.prediction.figures.iref_max_ua - c.bench.iref_max_ua).abs()),
    ]
}
