// Element values of the hybrid binary/R-2R DAC

use crate::spec::DacSpec;

/// Resistances of a hybrid DAC, in ohms
#[derive(Clone, Debug, PartialEq)]
pub struct HybridValues {
    /// Binary elements, MSB first (Eqs. 3 and 4)
    pub binary: Vec<f64>,
    /// Redundant element, equal to the lowest binary element (Eq. 5)
    pub redundant: f64,
    /// Ladder leg, twice the redundant element (Eq. 6)
    pub ladder_leg: f64,
    /// Ladder series unit
    pub ladder_series: f64,
    /// Ladder termination, equal to a leg
    pub ladder_termination: f64,
    pub ladder_bits: u8,
}

impl HybridValues {
    /// Sum of every element value
    pub fn total(&self) -> f64 {
        let legs = self.ladder_leg * f64::from(self.ladder_bits);
        let series = self.ladder_series * f64::from(self.ladder_bits.saturating_sub(1));
        self.binary.iter().sum::<f64>() + self.redundant + legs + series + self.ladder_termination
    }
}

/// Hybrid element values from the MSB resistance
pub fn hybrid_from_msb(msb_ohm: f64, binary_bits: u8, ladder_bits: u8) -> HybridValues {
    // Eq. 4: each lower binary element doubles
    let binary: Vec<f64> = (0..binary_bits)
        .map(|i| msb_ohm * f64::from(1u32 << i))
        .collect();

    // Eq. 5: redundant element equals the lowest binary one
    let redundant = *binary.last().expect("at least one binary element");

    // Eq. 6: ladder legs at twice the redundant element
    HybridValues {
        binary,
        redundant,
        ladder_leg: 2.0 * redundant,
        ladder_series: redundant,
        ladder_termination: 2.0 * redundant,
        ladder_bits,
    }
}

/// Element values of a configuration for a unit resistance
pub fn hybrid_for(spec: &DacSpec, unit_ohm: f64) -> HybridValues {
    let msb = unit_ohm / f64::from(1u32 << (spec.binary_bits - 1));
    hybrid_from_msb(msb, spec.binary_bits, spec.ladder_bits)
}

/// Total resistance of the fully binary DAC with the same code, redundant bit included
pub fn binary_total(msb_ohm: f64, resolution_bits: u8, redundant_weight: u32) -> f64 {
    let msb_weight = f64::from(1u32 << (resolution_bits - 1));
    let weights = (0..resolution_bits)
        .map(|i| 1u32 << i)
        .chain(std::iter::once(redundant_weight));
    weights.map(|w| msb_ohm * msb_weight / f64::from(w)).sum()
}

/// R_C2 such that R_C2 || (R_element + switches R_on) equals the target
///
/// This is the worked example of Section III-D, where the element carries the
/// on-resistance of its two programming switches in series.
pub fn rc2_for_target(element_ohm: f64, switch_on_ohm: f64, switches: u32, target_ohm: f64) -> f64 {
    let branch = element_ohm + f64::from(switches) * switch_on_ohm;
    1.0 / (1.0 / target_ohm - 1.0 / branch)
}

/// Ladder with each part's resistance, switches included
#[derive(Clone, Debug, PartialEq)]
pub struct Ladder {
    /// Legs, bottom (LSB) first; the last leg joins the top node
    pub legs: Vec<f64>,
    /// Series units, bottom first; unit k joins node k to node k + 1
    pub series: Vec<f64>,
    pub termination: f64,
}

impl Ladder {
    /// Ideal ladder of a configuration
    pub fn from_values(values: &HybridValues) -> Ladder {
        let bits = usize::from(values.ladder_bits);
        Ladder {
            legs: vec![values.ladder_leg; bits],
            series: vec![values.ladder_series; bits.saturating_sub(1)],
            termination: values.ladder_termination,
        }
    }

    /// Node voltages with the top node held at vg
    ///
    /// Leg k is driven to leg_volts[k] and the termination to v_low.
    fn solve(&self, leg_volts: &[f64], v_low: f64, vg: f64) -> Vec<f64> {
        let n = self.legs.len();
        assert_eq!(self.series.len() + 1, n, "ladder needs one series unit fewer than legs");
        assert_eq!(leg_volts.len(), n);
        let unknowns = n - 1;
        let mut g = vec![vec![0.0; unknowns]; unknowns];
        let mut rhs = vec![0.0; unknowns];

        // Stamp every free node
        for k in 0..unknowns {
            let gl = 1.0 / self.legs[k];
            g[k][k] += gl;
            rhs[k] += gl * leg_volts[k];
            if k == 0 {
                let gt = 1.0 / self.termination;
                g[0][0] += gt;
                rhs[0] += gt * v_low;
            }
            let gs = 1.0 / self.series[k];
            g[k][k] += gs;
            if k + 1 < unknowns {
                g[k][k + 1] -= gs;
                g[k + 1][k] -= gs;
                g[k + 1][k + 1] += gs;
            } else {
                rhs[k] += gs * vg;
            }
        }
        gaussian_solve(g, rhs)
    }

    /// Current into the top node for each leg alone, bottom leg first
    pub fn leg_currents(&self, v_high: f64, v_low: f64, vg: f64) -> Vec<f64> {
        let n = self.legs.len();
        let base = self.top_current(&vec![v_low; n], v_low, vg);
        (0..n)
            .map(|k| {
                let mut volts = vec![v_low; n];
                volts[k] = v_high;
                self.top_current(&volts, v_low, vg) - base
            })
            .collect()
    }

    fn top_current(&self, leg_volts: &[f64], v_low: f64, vg: f64) -> f64 {
        let n = self.legs.len();
        let nodes = self.solve(leg_volts, v_low, vg);
        let top_leg = (leg_volts[n - 1] - vg) / self.legs[n - 1];
        let below = match nodes.last() {
            Some(v) => (v - vg) / self.series[n - 2],
            None => 0.0,
        };
        top_leg + below
    }

    /// Resistance seen from the top node into the ladder, every source at ground
    pub fn thevenin_at_top(&self) -> f64 {
        let n = self.legs.len();
        let probe = 1.0;
        let current = self.top_current(&vec![0.0; n], 0.0, probe);
        -probe / current
    }
}

/// Solve a small dense system by elimination with partial pivoting
pub fn gaussian_solve(mut a: Vec<Vec<f64>>, mut b: Vec<f64>) -> Vec<f64> {
    let n = b.len();
    for col in 0..n {
        let pivot = (col..n)
            .max_by(|&i, &j| a[i][col].abs().total_cmp(&a[j][col].abs()))
            .expect("non-empty column");
        a.swap(col, pivot);
        b.swap(col, pivot);
        for row in col + 1..n {
            let factor = a[row][col] / a[col][col];
            for k in col..n {
                a[row][k] -= factor * a[col][k];
            }
            b[row] -= factor * b[col];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let tail: f64 = (row + 1..n).map(|k| a[row][k] * x[k]).sum();
        x[row] = (b[row] - tail) / a[row][row];
    }
    x
}

/// Relative or absolute agreement of a computed figure with a stated one
#[derive(Clone, Copy, Debug)]
pub struct Agreement {
    pub expected: f64,
    pub tolerance: f64,
}

impl Agreement {
    /// Check a value, and say by how much it misses
    pub fn check(&self, name: &str, value: f64) -> Result<(), String> {
        let error = (value - self.expected).abs();
        if !value.is_finite() {
            return Err(format!("{name}: {value} is not a number"));
        }
        if error <= self.tolerance {
            Ok(())
        } else {
            Err(format!(
                "{name}: {value:.6e} differs from {:.6e} by {error:.3e}, tolerance {:.3e}",
                self.expected, self.tolerance
            ))
        }
    }
}
