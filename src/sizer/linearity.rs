// Sign-based trim loop and linearity of the model

use super::model::Currents;

/// Trim codes after the loop, MSB first
#[derive(Clone, Debug, PartialEq)]
pub struct Calibration {
    pub codes: Vec<u32>,
    pub saturated: Vec<bool>,
    pub steps: Vec<u32>,
}

impl Calibration {
    pub fn any_saturated(&self) -> bool {
        self.saturated.iter().any(|&s| s)
    }
}

/// Highest trim code of a bank of `bits` branches
pub fn top_code(bits: usize) -> u32 {
    (1u32 << bits) - 1
}

/// Largest number of loop steps for one element
pub const STEP_BOUND: u32 = 256;

/// Sign-based loop for one element, given whether code c leaves the element too weak
///
/// The code starts at `start` and moves by one towards more conductance while
/// the element is weak, or towards less while it is strong. It stops at the
/// first code where the sign flips and keeps that code. It also stops with a
/// saturation flag at code 0 or at the top code, or after STEP_BOUND steps.
pub fn sign_loop(start: u32, top: u32, mut weak: impl FnMut(u32) -> bool) -> (u32, bool, u32) {
    let mut code = start;
    let up = weak(code);
    for step in 1..=STEP_BOUND {
        if (up && code == top) || (!up && code == 0) {
            return (code, true, step - 1);
        }
        code = if up { code + 1 } else { code - 1 };
        if weak(code) != up {
            return (code, false, step);
        }
    }
    (code, true, STEP_BOUND)
}

/// Trim every trimmed element from the lowest upwards, each against the sum of the
/// binary elements below it and the redundant element
///
/// States are MSB first: trimmed, untrimmed, then the redundant element last.
pub fn calibrate(currents: &Currents, bank_bits: usize, start: u32) -> Calibration {
    let nt = currents.dac.trimmed.len();
    let nb = nt + currents.dac.fixed.len();
    let top = top_code(bank_bits);
    let mut codes = vec![start; nt];
    let mut saturated = vec![false; nt];
    let mut steps = vec![0; nt];
    for j in (0..nt).rev() {
        let mut a = vec![false; nb];
        a[j] = true;
        let b: Vec<bool> = (0..nb).map(|i| i > j).collect();
        // Both codes of the pair are taken at the trial trim code
        let mut trial = codes.clone();
        let (code, sat, n) = sign_loop(start, top, |c| {
            trial[j] = c;
            currents.output(&a, 0, &trial) < currents.output(&b, 0, &trial)
        });
        codes[j] = code;
        saturated[j] = sat;
        steps[j] = n;
    }
    Calibration { codes, saturated, steps }
}

/// Largest |DNL| and |INL| over the codes with the redundant bit clear, endpoint fit
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Linearity {
    pub dnl_lsb: f64,
    pub dnl_code: u32,
    pub inl_lsb: f64,
    pub inl_code: u32,
}

/// Output of every code with the redundant bit clear
pub fn transfer(currents: &Currents, trims: &[u32]) -> Vec<f64> {
    let nt = currents.dac.trimmed.len();
    let nb = nt + currents.dac.fixed.len() - 1;
    let ladder_codes = currents.ladder.len();

    // Binary part for each of its codes, redundant element low
    let binary: Vec<f64> = (0..1usize << nb)
        .map(|b| {
            let mut states: Vec<bool> = (0..nb).map(|i| b >> (nb - 1 - i) & 1 == 1).collect();
            states.push(false);
            let mut total = 0.0;
            for (i, &high) in states.iter().enumerate() {
                total += if i < nt { currents.trimmed(i, high, trims[i]) } else { currents.fixed(i - nt, high) };
            }
            total
        })
        .collect();
    let mut out = Vec::with_capacity(binary.len() * ladder_codes);
    for b in &binary {
        for l in &currents.ladder {
            out.push(b + l);
        }
    }
    out
}

/// Worst DNL and INL of a transfer curve
pub fn linearity(curve: &[f64]) -> Linearity {
    let last = curve.len() - 1;
    let lsb = (curve[last] - curve[0]) / last as f64;
    let mut worst = Linearity { dnl_lsb: 0.0, dnl_code: 0, inl_lsb: 0.0, inl_code: 0 };
    for k in 0..last {
        let dnl = ((curve[k + 1] - curve[k]) / lsb - 1.0).abs();
        if dnl > worst.dnl_lsb {
            worst.dnl_lsb = dnl;
            worst.dnl_code = k as u32;
        }
    }
    for (k, value) in curve.iter().enumerate() {
        let inl = ((value - curve[0]) / lsb - k as f64).abs();
        if inl > worst.inl_lsb {
            worst.inl_lsb = inl;
            worst.inl_code = k as u32;
        }
    }
    worst
}

/// Trim figures of one element at one case, in LSB of the same case
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TrimFigures {
    pub range_down_lsb: f64,
    pub range_up_lsb: f64,
    pub step_max_lsb: f64,
    /// Step at the code where the largest step lies
    pub step_max_code: u32,
    pub monotonic: bool,
}

/// Weight against trim code of one trimmed element, against its ideal weight
pub fn trim_figures(currents: &Currents, index: usize, weight_lsb: f64, bank_bits: usize) -> TrimFigures {
    let lsb = currents.lsb();
    let top = top_code(bank_bits);
    let weights: Vec<f64> = (0..=top).map(|c| currents.trimmed_swing(index, c) / lsb).collect();
    let mut step_max = 0.0;
    let mut step_code = 0;
    let mut monotonic = true;
    for c in 0..top as usize {
        let step = weights[c + 1] - weights[c];
        if step <= 0.0 {
            monotonic = false;
        }
        if step.abs() > step_max {
            step_max = step.abs();
            step_code = c as u32;
        }
    }
    TrimFigures {
        range_down_lsb: weight_lsb - weights[0],
        range_up_lsb: weights[top as usize] - weight_lsb,
        step_max_lsb: step_max,
        step_max_code: step_code,
        monotonic,
    }
}
