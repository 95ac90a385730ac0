// Weight Monte Carlo of the trimmed DAC

use serde::{Deserialize, Serialize};

use super::linearity::{calibrate, linearity, transfer};
use super::model::{CaseModel, Currents, Network, Replay};

/// Normal draws from a fixed seed (splitmix64 and the Box-Muller transform)
pub struct Gaussian {
    state: u64,
    spare: Option<f64>,
}

impl Gaussian {
    pub fn new(seed: u64) -> Gaussian {
        Gaussian { state: seed, spare: None }
    }

    fn uniform(&mut self) -> f64 {
        self.state = self.state.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^= z >> 31;
        // Open interval, so that ln never sees zero
        ((z >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    /// One standard normal value
    pub fn next(&mut self) -> f64 {
        if let Some(v) = self.spare.take() {
            return v;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = 2.0 * std::f64::consts::PI * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

/// Body errors of every strip of one sample, in the network's order
///
/// Each strip's relative sigma is the coefficient over the square root of its
/// drawn area, as in the kit's mismatch model.
pub fn draw_sample(network: &Network, coefficient: f64, rng: &mut Gaussian) -> Vec<f64> {
    let mut sigmas = Vec::with_capacity(network.draw_count());
    let sigma = |area: f64| coefficient / area.sqrt();
    for t in &network.trimmed {
        for _ in 0..t.rc1_series() * t.rc1_grid {
            sigmas.push(sigma(t.rc1.area_um2()));
        }
        for _ in 0..t.rc2_series() * t.rc2_grid {
            sigmas.push(sigma(t.rc2.area_um2()));
        }
        for b in &t.branches {
            for _ in 0..b.copies {
                for s in &b.segments {
                    sigmas.push(sigma(s.area_um2()));
                }
            }
        }
    }
    for e in network.untrimmed.iter().chain(std::iter::once(&network.redundant)) {
        for _ in 0..e.series * e.parallel {
            sigmas.push(sigma(e.unit.area_um2()));
        }
    }
    let unit = sigma(network.ladder.unit.area_um2());
    let bits = network.ladder.bits as usize;
    for _ in 0..(2 * bits + (bits - 1) + 2) {
        sigmas.push(unit);
    }
    sigmas.into_iter().map(|s| s * rng.next()).collect()
}

/// Outcome of one sample at one case
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SampleResult {
    pub dnl_lsb: f64,
    pub inl_lsb: f64,
    pub saturated: bool,
    pub pass: bool,
}

/// Trim one sample at one case and judge it against the DNL and INL limits
pub fn judge(
    network: &Network,
    model: &CaseModel,
    draws: &[f64],
    bank_bits: usize,
    dnl_limit: f64,
    inl_limit: f64,
) -> SampleResult {
    let dac = network.resolve(model, &mut Replay { values: draws, at: 0 });
    let currents = Currents::new(&dac);
    let cal = calibrate(&currents, bank_bits, 1 << (bank_bits - 1));
    let lin = linearity(&transfer(&currents, &cal.codes));
    let saturated = cal.any_saturated();
    SampleResult {
        dnl_lsb: lin.dnl_lsb,
        inl_lsb: lin.inl_lsb,
        saturated,
        pass: !saturated && lin.dnl_lsb <= dnl_limit && lin.inl_lsb <= inl_limit,
    }
}

/// Modelled yield at one case
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct YieldFigures {
    pub case: String,
    pub samples: usize,
    pub passed: usize,
    pub saturated: usize,
    pub worst_dnl_lsb: f64,
    pub worst_inl_lsb: f64,
    /// Share of samples that pass
    pub yield_fraction: f64,
    /// Chance that at least `need` of `of` samples pass
    pub chance: f64,
}

/// Chance that at least `need` of `of` independent samples pass, each with probability p
pub fn at_least(p: f64, need: usize, of: usize) -> f64 {
    let mut total = 0.0;
    for k in need..=of {
        total += binomial(of, k) * p.powi(k as i32) * (1.0 - p).powi((of - k) as i32);
    }
    total.min(1.0)
}

fn binomial(n: usize, k: usize) -> f64 {
    (0..k).fold(1.0, |acc, i| acc * (n - i) as f64 / (i + 1) as f64)
}

/// Settings of one yield run
#[derive(Clone, Copy, Debug)]
pub struct YieldRun {
    pub coefficient: f64,
    pub samples: usize,
    pub seed: u64,
    pub bank_bits: usize,
    pub dnl_limit: f64,
    pub inl_limit: f64,
    /// At least `need` of `of` samples must pass
    pub need: usize,
    pub of: usize,
}

/// Run the weight Monte Carlo at several cases on the same samples
pub fn yield_at(network: &Network, models: &[CaseModel], run: &YieldRun) -> Vec<YieldFigures> {
    let mut rng = Gaussian::new(run.seed);
    let mut figures: Vec<YieldFigures> = models
        .iter()
        .map(|m| YieldFigures {
            case: m.case.label(),
            samples: run.samples,
            passed: 0,
            saturated: 0,
            worst_dnl_lsb: 0.0,
            worst_inl_lsb: 0.0,
            yield_fraction: 0.0,
            chance: 0.0,
        })
        .collect();
    for _ in 0..run.samples {
        let draws = draw_sample(network, run.coefficient, &mut rng);
        for (model, fig) in models.iter().zip(figures.iter_mut()) {
            let r = judge(network, model, &draws, run.bank_bits, run.dnl_limit, run.inl_limit);
            fig.passed += usize::from(r.pass);
            fig.saturated += usize::from(r.saturated);
            fig.worst_dnl_lsb = fig.worst_dnl_lsb.max(r.dnl_lsb);
            fig.worst_inl_lsb = fig.worst_inl_lsb.max(r.inl_lsb);
        }
    }
    for fig in &mut figures {
        fig.yield_fraction = fig.passed as f64 / fig.samples as f64;
        fig.chance = at_least(fig.yield_fraction, run.need, run.of);
    }
    figures
}
