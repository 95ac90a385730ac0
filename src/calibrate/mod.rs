// Behavioural calibration of the extracted DAC

pub mod fold;
pub mod netlist;
pub mod network;
pub mod proof;
pub mod sim;
pub mod sparse;
pub mod wiring;

use std::cell::RefCell;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::corners::{Case, Corners};
use crate::kit::XhighCard;
use crate::sizer::linearity::{linearity, sign_loop};
use netlist::Netlist;
use network::{Network, Values};

/// Failure to read, build or run the calibration model
#[derive(Clone, Debug, PartialEq)]
pub struct CalibrateError(pub String);

impl fmt::Display for CalibrateError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "calibrate: {}", self.0)
    }
}

impl std::error::Error for CalibrateError {}

/// Mid-code, where the loop starts
pub const START: u32 = 128;
/// Highest trim code
pub const TOP: u32 = 255;
/// Weights of the trimmed elements in LSB: MSB-2, MSB-1, MSB
pub const WEIGHTS: [f64; 3] = [128.0, 256.0, 512.0];
/// Trim codes at which the trim bench weighs each element
pub const BENCH_TRIM_CODES: [u32; 28] =
    [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 191, 192, 223, 224, 239, 240, 247, 248, 251, 252, 253, 254, 255];
/// Major carries, 10-bit code below each carry
pub const CARRIES: [u32; 7] = [127, 255, 383, 511, 639, 767, 895];

/// 11-bit code of a 10-bit code, with the redundant bit D6 clear
pub fn code11(code10: u32) -> u32 {
    128 * (code10 / 64) + code10 % 64
}

/// Converged loop: codes, saturation and steps of MSB-2, MSB-1 and MSB
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Loop {
    pub codes: [u32; 3],
    pub saturated: [bool; 3],
    pub steps: [u32; 3],
}

/// Sign-based loop on the model, MSB-2 first
///
/// Code A is the element alone (D8, D9 or D10) and code B the binary elements
/// below it with the redundant element, both at the trial trim code. The element
/// is weak where A gives less current than B, and the code then steps towards
/// more conductance. A saturated word ends the loop, and the words above it
/// stay at mid-code, as in the linearity bench.
pub fn calibrate(network: &Network, start: u32) -> Result<Loop, CalibrateError> {
    let mut result = Loop { codes: [start; 3], saturated: [false; 3], steps: [0; 3] };
    for word in 0..3 {
        let code_a = 256u32 << word;
        let code_b = code_a - 64;
        let failure: RefCell<Option<CalibrateError>> = RefCell::new(None);
        let mut trims = result.codes;
        let (code, saturated, steps) = sign_loop(start, TOP, |trial| {
            trims[word] = trial;
            let pair = network.output(code_a, trims).and_then(|a| Ok((a, network.output(code_b, trims)?)));
            match pair {
                Ok((a, b)) => a < b,
                Err(e) => {
                    failure.borrow_mut().get_or_insert(e);
                    false
                }
            }
        });
        if let Some(e) = failure.into_inner() {
            return Err(e);
        }
        result.codes[word] = code;
        result.saturated[word] = saturated;
        result.steps[word] = steps;
        if saturated {
            break;
        }
    }
    Ok(result)
}

/// Trim figures of one element, in LSB of the ladder, as the trim bench takes them
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct TrimPrediction {
    pub range_down_lsb: f64,
    pub range_up_lsb: f64,
    /// Largest step over the bench's 17 adjacent pairs
    pub step_max_lsb: f64,
    pub step_max_code: u32,
    /// Largest step over all 255 steps
    pub step_all_lsb: f64,
    pub step_all_code: u32,
    /// Whether the weight rises from each of the bench's 28 codes to the next
    pub monotonic_list: bool,
    /// Largest fall of the weight between adjacent codes, 0 where it always rises
    pub fall_max_lsb: f64,
    pub fall_code: u32,
}

/// Step at one major carry, predicted and from ngspice at the predicted trims
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct CarryStep {
    /// 10-bit code below the carry
    pub code: u32,
    pub predicted_dnl_lsb: f64,
    pub simulated_dnl_lsb: Option<f64>,
}

/// Predicted figures of the extracted DAC at one case
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Prediction {
    pub corner: String,
    pub process: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub sample: Option<u64>,
    pub netlist: String,
    pub body_tc: bool,
    #[serde(rename = "loop")]
    pub calibration: Loop,
    pub figures: Figures,
}

/// Every figure of the model at one case, from the loop's start code
pub fn predict(network: &Network, start: u32) -> Result<(Loop, Figures), CalibrateError> {
    let calibration = calibrate(network, start)?;
    let figures = figures(network, calibration.codes)?;
    Ok((calibration, figures))
}

/// Linearity, reference current and trim figures of the model at fixed trims
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Figures {
    pub dnl_max_lsb: f64,
    pub dnl_code: u32,
    pub inl_max_lsb: f64,
    pub inl_code: u32,
    pub dnl_untrimmed_lsb: f64,
    pub lsb_na: f64,
    pub iref_max_ua: f64,
    /// MSB-2, MSB-1 and MSB
    pub trim: [TrimPrediction; 3],
    pub carries: Vec<CarryStep>,
}

/// Figures at the converged trims, taken as the linearity and trim benches take theirs
///
/// DNL and INL are superposed from the 64 ladder codes and each binary element
/// alone; the untrimmed DNL puts the trimmed elements' swings at mid-code.
pub fn figures(network: &Network, trims: [u32; 3]) -> Result<Figures, CalibrateError> {
    let out = |code: u32, trims: [u32; 3]| network.output(code, trims);

    // Ladder codes, binary elements alone, and the trimmed ones at mid-code
    let mut ladder = Vec::with_capacity(64);
    let mut ladder_iref = Vec::with_capacity(64);
    for code in 0..64 {
        let currents = network.currents(&network::Inputs { code, trims })?;
        ladder.push(currents.vg);
        ladder_iref.push(currents.vrefp);
    }
    let mut swing = [0.0; 5];
    let mut element_iref = [0.0; 5];
    for (k, code) in [64u32, 128, 256, 512, 1024].iter().enumerate() {
        let currents = network.currents(&network::Inputs { code: *code, trims })?;
        swing[k] = currents.vg - ladder[0];
        element_iref[k] = currents.vrefp;
    }
    let mid = [START; 3];
    let mid_base = out(0, mid)?;
    let mut mid_swing = [swing[1], 0.0, 0.0, 0.0];
    for (k, code) in [256u32, 512, 1024].iter().enumerate() {
        mid_swing[k + 1] = out(*code, mid)? - mid_base;
    }

    // Transfer curves over the 1024 codes with D6 clear
    let curve = |swings: &[f64; 4]| -> Vec<f64> {
        let mut curve = Vec::with_capacity(1024);
        for segment in 0..16 {
            let binary: f64 = (0..4).filter(|p| segment >> p & 1 == 1).map(|p| swings[p]).sum();
            for l in &ladder {
                curve.push(binary + l);
            }
        }
        curve
    };
    let trimmed = curve(&[swing[1], swing[2], swing[3], swing[4]]);
    let worst = linearity(&trimmed);
    let untrimmed = linearity(&curve(&mid_swing));
    let lsb = (trimmed[1023] - trimmed[0]) / 1023.0;
    if !(lsb.is_finite() && lsb > 0.0) {
        return Err(CalibrateError(format!("the endpoints give an LSB of {lsb} A")));
    }

    // Worst reference current: every element high at the worst ladder code
    let iref = ladder_iref.iter().copied().fold(f64::MIN, f64::max)
        + element_iref.iter().map(|e| e - ladder_iref[0]).sum::<f64>();

    // Major carries, solved directly
    let ends = [out(code11(0), trims)?, out(code11(1023), trims)?];
    let direct_lsb = (ends[1] - ends[0]) / 1023.0;
    let mut carries = Vec::new();
    for code in CARRIES {
        let step = out(code11(code + 1), trims)? - out(code11(code), trims)?;
        carries.push(CarryStep { code, predicted_dnl_lsb: step / direct_lsb - 1.0, simulated_dnl_lsb: None });
    }

    Ok(Figures {
        dnl_max_lsb: worst.dnl_lsb,
        dnl_code: worst.dnl_code,
        inl_max_lsb: worst.inl_lsb,
        inl_code: worst.inl_code,
        dnl_untrimmed_lsb: untrimmed.dnl_lsb,
        lsb_na: lsb * 1e9,
        iref_max_ua: iref * 1e6,
        trim: trim_figures(network)?,
        carries,
    })
}

/// Weight of each trimmed element against its trim code, every word at the same code
///
/// The LSB is the ladder's rise over 63 codes, as in the trim bench.
pub fn trim_figures(network: &Network) -> Result<[TrimPrediction; 3], CalibrateError> {
    let zero = [0; 3];
    let lsb = (network.output(63, zero)? - network.output(0, zero)?) / 63.0;
    if !(lsb.is_finite() && lsb > 0.0) {
        return Err(CalibrateError(format!("the ladder's rise over 63 codes gives an LSB of {lsb} A")));
    }
    let mut weights = vec![Vec::with_capacity(256); 3];
    for c in 0..=TOP {
        let trims = [c; 3];
        let base = network.output(0, trims)?;
        for (word, list) in weights.iter_mut().enumerate() {
            list.push((network.output(256 << word, trims)? - base) / lsb);
        }
    }
    let figure = |word: usize| step_figures(&weights[word], WEIGHTS[word]);
    Ok([figure(0)?, figure(1)?, figure(2)?])
}

/// Range, steps and falls of one element's weights at the 256 trim codes, against its target
pub fn step_figures(weights: &[f64], target: f64) -> Result<TrimPrediction, CalibrateError> {
    if weights.len() != TOP as usize + 1 || !weights.iter().all(|w| w.is_finite()) {
        return Err(CalibrateError(format!("{} trim weights, not 256 finite ones", weights.len())));
    }
    let w = |c: u32| weights[c as usize];
    let mut figure = TrimPrediction {
        range_down_lsb: target - w(0),
        range_up_lsb: w(TOP) - target,
        step_max_lsb: 0.0,
        step_max_code: 0,
        step_all_lsb: 0.0,
        step_all_code: 0,
        monotonic_list: BENCH_TRIM_CODES.windows(2).all(|p| w(p[1]) > w(p[0])),
        fall_max_lsb: 0.0,
        fall_code: 0,
    };
    for pair in BENCH_TRIM_CODES.windows(2).filter(|p| p[1] == p[0] + 1) {
        let step = (w(pair[1]) - w(pair[0])).abs();
        if step > figure.step_max_lsb {
            figure.step_max_lsb = step;
            figure.step_max_code = pair[0];
        }
    }
    for c in 0..TOP {
        let step = w(c + 1) - w(c);
        if -step > figure.fall_max_lsb {
            figure.fall_max_lsb = -step;
            figure.fall_code = c;
        }
        if step.abs() > figure.step_all_lsb {
            figure.step_all_lsb = step.abs();
            figure.step_all_code = c;
        }
    }
    Ok(figure)
}

/// What one calibration run reads
#[derive(Clone, Debug)]
pub struct Setup {
    pub case: Case,
    pub sample: Option<u64>,
    pub netlist_path: PathBuf,
    pub netlist_text: String,
    pub netlist: Netlist,
    pub body_tc: bool,
}

/// The model of the netlist at a case: card values, or a sample's operating points
pub fn build(setup: &Setup, pdk_root: &Path, folder: &Path) -> Result<Network, CalibrateError> {
    let card = XhighCard::read(pdk_root, setup.case.res).map_err(|e| CalibrateError(e.to_string()))?;
    let curves = sim::switch_curves(pdk_root, &setup.case, &sim::geometries(&setup.netlist), &folder.join("switches"))?;
    let (strips, switch_factor) = match setup.sample {
        None => (Values::from_card(&setup.netlist, &card, setup.case.temp_c, setup.body_tc), Default::default()),
        Some(sample) => {
            if setup.body_tc {
                return Err(CalibrateError("a sample's values come from ngspice, which applies no body coefficient".into()));
            }
            sim::sample_values(
                pdk_root,
                &setup.case,
                Some(sample),
                &setup.netlist,
                &setup.netlist_text,
                &card,
                &curves,
                &folder.join("sample"),
            )?
        }
    };
    let values = Values { card, vdd: setup.case.vdd, strips, curves, switch_factor };
    Network::build(&setup.netlist, &values)
}

/// Loop, figures and the major carries at transistor level, at one case
pub fn run(setup: &Setup, pdk_root: &Path, folder: &Path) -> Result<Prediction, CalibrateError> {
    let network = build(setup, pdk_root, folder)?;
    let (calibration, mut figures) = predict(&network, START)?;

    // Major carries in ngspice at the converged trims
    let mut codes = vec![code11(0), code11(1023)];
    for code in CARRIES {
        codes.push(code11(code));
        codes.push(code11(code + 1));
    }
    let currents = sim::currents_at(
        pdk_root,
        &setup.case,
        setup.sample,
        &setup.netlist,
        &setup.netlist_text,
        calibration.codes,
        &codes,
        &folder.join("carries"),
    )?;
    let lsb = (currents[1] - currents[0]) / 1023.0;
    for (k, carry) in figures.carries.iter_mut().enumerate() {
        carry.simulated_dnl_lsb = Some((currents[3 + 2 * k] - currents[2 + 2 * k]) / lsb - 1.0);
    }

    Ok(Prediction {
        corner: setup.case.corner.clone(),
        process: setup.case.process.clone(),
        temp_c: setup.case.temp_c,
        vdd: setup.case.vdd,
        sample: setup.sample,
        netlist: setup.netlist_path.display().to_string(),
        body_tc: setup.body_tc,
        calibration,
        figures,
    })
}

impl Prediction {
    pub fn to_toml(&self) -> Result<String, CalibrateError> {
        let body = toml::to_string(self).map_err(|e| CalibrateError(e.to_string()))?;
        Ok(format!("# Calibration prediction, written by cumin calibrate\n\n{body}"))
    }

    pub fn read(path: &Path) -> Result<Prediction, CalibrateError> {
        let text = std::fs::read_to_string(path).map_err(|e| CalibrateError(format!("cannot read {}: {e}", path.display())))?;
        toml::from_str(&text).map_err(|e| CalibrateError(format!("{}: {e}", path.display())))
    }
}

/// Read the extracted netlist and refuse it unless its devices are the schematic's
pub fn read_netlist(path: &Path, cell: &str, schematic_dir: &Path) -> Result<(String, Netlist), CalibrateError> {
    let text = std::fs::read_to_string(path).map_err(|e| CalibrateError(format!("cannot read {}: {e}", path.display())))?;
    let netlist = Netlist::parse(&text, cell).map_err(|e| CalibrateError(format!("{}: {}", path.display(), e.0)))?;
    let mut texts = Vec::new();
    let entries = std::fs::read_dir(schematic_dir)
        .map_err(|e| CalibrateError(format!("cannot read the schematic folder {}: {e}", schematic_dir.display())))?;
    let mut paths: Vec<PathBuf> = entries.filter_map(|e| e.ok().map(|e| e.path())).filter(|p| p.extension().is_some_and(|x| x == "spice")).collect();
    paths.sort();
    for schematic in &paths {
        texts.push(std::fs::read_to_string(schematic).map_err(|e| CalibrateError(format!("cannot read {}: {e}", schematic.display())))?);
    }
    let counts = netlist::schematic_counts(&texts, cell)?;
    netlist::check_counts(&netlist, &counts).map_err(|e| CalibrateError(format!("{}: {}", path.display(), e.0)))?;
    Ok((text, netlist))
}

/// A case of the specification by corner name, at the corner's own temperature and supply
pub fn corner_case(dac: &str, corner: &str) -> Result<Case, CalibrateError> {
    let corners = Corners::for_dac(dac).map_err(CalibrateError)?;
    corners.corner(corner).cloned().ok_or_else(|| {
        let names: Vec<&str> = corners.corners.iter().map(|c| c.corner.as_str()).collect();
        CalibrateError(format!("no corner '{corner}' (the specification has {})", names.join(", ")))
    })
}

/// File name of a prediction
pub fn prediction_name(corner: &str, sample: Option<u64>) -> String {
    match sample {
        None => format!("calibration_{corner}.toml"),
        Some(n) => format!("calibration_{corner}_sample{n}.toml"),
    }
}
