// Element network of the DAC at one case

use serde::{Deserialize, Serialize};

use crate::corners::Case;
use crate::kit::{WireCard, WireLayer, XhighCard};
use crate::spec::XhighWidth;

/// Drawn widths by their value in um, for the sizing file
pub fn width_from_um(um: f64) -> Option<XhighWidth> {
    [XhighWidth::W0p35, XhighWidth::W0p69, XhighWidth::W1p41, XhighWidth::W2p85, XhighWidth::W5p73]
        .into_iter()
        .find(|w| (w.microns() - um).abs() < 1e-9)
}

/// One res_xhigh_po strip
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Strip {
    pub width_um: f64,
    pub length_um: f64,
}

impl Strip {
    pub fn width(&self) -> XhighWidth {
        width_from_um(self.width_um).expect("strip width is one of the kit's widths")
    }

    /// Drawn body area in um2, which sets the kit's mismatch
    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um
    }
}

/// Switch or gate from unit fingers
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Fingers {
    pub nmos: u32,
    pub pmos: u32,
}

/// On-resistance of one unit finger of each device at one case, in ohms, and its channel current when off
///
/// Positions are the channel's potential: the 0 V rail, mid-rail and the vdd rail.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FingerOhms {
    pub n_low: f64,
    pub n_mid: f64,
    pub n_high: f64,
    pub p_low: f64,
    pub p_mid: f64,
    pub p_high: f64,
    /// Off current near each rail at the drops of `off_drops_v`, in A
    pub n_off_low: [f64; 2],
    pub n_off_high: [f64; 2],
    pub p_off_low: [f64; 2],
    pub p_off_high: [f64; 2],
    pub off_drops_v: [f64; 2],
    /// kT/q at the case's temperature, in V
    pub thermal_v: f64,
}

/// Where the channel of a gate sits
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Position {
    Low,
    Mid,
    High,
}

impl FingerOhms {
    /// Gate of unit fingers in parallel at a position; a side with no finger conducts nothing
    pub fn gate(&self, fingers: Fingers, position: Position) -> f64 {
        let (n, p) = match position {
            Position::Low => (self.n_low, self.p_low),
            Position::Mid => (self.n_mid, self.p_mid),
            Position::High => (self.n_high, self.p_high),
        };
        1.0 / (f64::from(fingers.nmos) / n + f64::from(fingers.pmos) / p)
    }

    /// Current of a gate of unit fingers that is off at a position
    ///
    /// A gate at mid-rail is held off by about half the supply on both sides,
    /// so it is taken to conduct nothing.
    pub fn gate_off(&self, fingers: Fingers, position: Position) -> OffCurrent {
        let (n, p) = match position {
            Position::Low => (self.n_off_low, self.p_off_low),
            Position::High => (self.n_off_high, self.p_off_high),
            Position::Mid => return OffCurrent::NONE,
        };
        let amps = |k: usize| f64::from(fingers.nmos) * n[k] + f64::from(fingers.pmos) * p[k];
        OffCurrent::through(self.off_drops_v, [amps(0), amps(1)], self.thermal_v)
    }

    /// Element switch: PMOS to the vdd rail when high, NMOS to the 0 V rail when low
    pub fn switch(&self, fingers: Fingers, high: bool) -> f64 {
        if high {
            self.p_high / f64::from(fingers.pmos)
        } else {
            self.n_low / f64::from(fingers.nmos)
        }
    }
}

/// Boltzmann's constant over the electron charge, in V/K
pub const BOLTZMANN_V_PER_K: f64 = 8.617333262e-5;

/// kT/q at a temperature in C
pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN_V_PER_K * (temp_c + 273.15)
}

/// Subthreshold current of an off gate against the drop v across it
///
/// I(v) = scale exp(slope v) (1 - exp(-v / thermal_v)): the current saturates
/// within a few kT/q and then grows slowly, by drain-induced barrier lowering.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OffCurrent {
    pub scale: f64,
    pub slope: f64,
    pub thermal_v: f64,
}

impl OffCurrent {
    /// A gate that conducts nothing when off
    pub const NONE: OffCurrent = OffCurrent { scale: 0.0, slope: 0.0, thermal_v: 1.0 };

    /// The curve through the currents at two drops; a gate of no fingers conducts nothing
    pub fn through(drops_v: [f64; 2], amps: [f64; 2], thermal_v: f64) -> OffCurrent {
        if amps[0] <= 0.0 {
            return OffCurrent::NONE;
        }
        let saturation = |v: f64| 1.0 - (-v / thermal_v).exp();
        let slope = ((amps[1] / saturation(drops_v[1])) / (amps[0] / saturation(drops_v[0]))).ln() / (drops_v[1] - drops_v[0]);
        let scale = amps[0] / saturation(drops_v[0]) / (slope * drops_v[0]).exp();
        OffCurrent { scale, slope, thermal_v }
    }

    /// Current at a drop
    pub fn amps(&self, v: f64) -> f64 {
        self.scale * (self.slope * v).exp() * (1.0 - (-v / self.thermal_v).exp())
    }

    /// Current and its derivative at a drop
    fn amps_and_slope(&self, v: f64) -> (f64, f64) {
        let grow = self.scale * (self.slope * v).exp();
        let tail = (-v / self.thermal_v).exp();
        (grow * (1.0 - tail), grow * (self.slope * (1.0 - tail) + tail / self.thermal_v))
    }

    /// Current through the gate in series with a string of `ohm`, `volts` across both, and its derivative
    ///
    /// The string takes part of the voltage, so I = I_gate(volts - I ohm). The
    /// root lies between 0 and the smaller of I_gate(volts) and volts / ohm.
    /// Newton's method starts from its step at zero current, and a step that
    /// leaves the bracket is replaced by halving it.
    pub fn in_series(&self, volts: f64, ohm: f64) -> (f64, f64) {
        if self.scale <= 0.0 || volts <= 0.0 {
            return (0.0, 0.0);
        }
        let (open, open_slope) = self.amps_and_slope(volts);
        let mut low = 0.0;
        let mut high = open.min(volts / ohm);
        let mut amps = (open / (1.0 + ohm * open_slope)).min(high);
        let mut slope = open_slope;
        for _ in 0..60 {
            let (gate, gate_slope) = self.amps_and_slope(volts - amps * ohm);
            slope = gate_slope;
            let residual = amps - gate;
            if residual > 0.0 {
                high = amps;
            } else {
                low = amps;
            }
            let mut next = amps - residual / (1.0 + ohm * slope);
            if !(next >= low && next <= high) {
                next = 0.5 * (low + high);
            }
            let settled = (next - amps).abs() <= 1e-10 * next;
            amps = next;
            if settled {
                break;
            }
        }
        (amps, slope / (1.0 + ohm * slope))
    }
}

/// One case's resistor card, device table and temperature rule
#[derive(Clone, Debug)]
pub struct CaseModel {
    pub case: Case,
    pub card: XhighCard,
    pub ohms: FingerOhms,
    /// Apply the card's body temperature coefficient, which ngspice 45 does not
    pub body_tc: bool,
    /// Each wiring layer's value at this case over its value at the nominal corner and the card's reference temperature
    pub wire_scale: [f64; WireLayer::ALL.len()],
}

/// Scale of each wiring layer at a case
///
/// With the card's coefficients the layer takes its corner's value and its own
/// temperature coefficients. Without them every scale is 1, as in an extraction
/// with wire resistance, whose resistors carry one value and no coefficient.
pub fn wire_scale(case: &Case, nominal: &WireCard, corner: &WireCard, with_coefficients: bool) -> [f64; WireLayer::ALL.len()] {
    WireLayer::ALL.map(|layer| {
        if with_coefficients {
            corner.value(layer).ohm_at(case.temp_c) / nominal.value(layer).ohm
        } else {
            1.0
        }
    })
}

/// Part of a trimmed element's wiring on one layer or cut
///
/// The value is at the nominal corner and the card's reference temperature.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct WirePart {
    pub layer: WireLayer,
    pub ohm: f64,
}

/// Wiring in series with a trimmed element at a case: each part at its layer's scale
pub fn wiring_at(parts: &[WirePart], model: &CaseModel) -> f64 {
    parts.iter().map(|part| part.ohm * model.wire_scale[part.layer.index()]).sum()
}

impl CaseModel {
    /// Resistance of a strip whose body is off by the relative error delta
    pub fn strip(&self, strip: &Strip, delta: f64) -> f64 {
        let width = strip.width();
        let nominal = self.card.resistance_at(width, strip.length_um, self.case.temp_c, self.body_tc);
        let body = self.card.body_ohm(width, strip.length_um)
            * if self.body_tc { self.card.body_temperature_factor(self.case.temp_c) } else { 1.0 };
        nominal + body * delta
    }
}

/// Random body errors, taken in a fixed order so that every case sees the same sample
pub trait Draws {
    fn next(&mut self) -> f64;
}

/// No mismatch
pub struct Nominal;

impl Draws for Nominal {
    fn next(&mut self) -> f64 {
        0.0
    }
}

/// Recorded draws, replayed from the start for each case
pub struct Replay<'a> {
    pub values: &'a [f64],
    pub at: usize,
}

impl Draws for Replay<'_> {
    fn next(&mut self) -> f64 {
        let v = self.values[self.at];
        self.at += 1;
        v
    }
}

/// Untrimmed element: `parallel` strings of `series` identical strips
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct UnitElement {
    pub name: String,
    pub weight_lsb: f64,
    pub series: u32,
    pub parallel: u32,
    pub unit: Strip,
    pub switch: Fingers,
}

/// A branch of a trim bank: `copies` equal strings behind one gate
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Branch {
    pub segments: Vec<Strip>,
    pub copies: u32,
    pub gate: Fingers,
}

/// Trimmed element: switch, then R_C2 || bank at the switched end, then R_C1 to VG
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TrimmedElement {
    pub name: String,
    pub weight_lsb: f64,
    /// R_C1: `rc1_grid` strings in parallel, each of `rc1_grid` x `rc1_segments` equal strips
    pub rc1: Strip,
    pub rc1_grid: u32,
    pub rc1_segments: u32,
    pub rc2: Strip,
    pub rc2_grid: u32,
    pub rc2_segments: u32,
    pub branches: Vec<Branch>,
    pub switch: Fingers,
    /// Channel position of the bank's gates; the design puts them near a rail
    pub gates_at_rail: bool,
    /// Drawn wiring in series with the element, by layer, which R_C1 is drawn short by
    #[serde(default)]
    pub wiring: Vec<WirePart>,
}

/// 6-bit R-2R ladder, legs bottom first
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Ladder {
    pub unit: Strip,
    pub bits: u32,
    pub switch: Fingers,
}

/// Every element of the DAC
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Network {
    /// Trimmed binary elements, MSB first
    pub trimmed: Vec<TrimmedElement>,
    /// Untrimmed binary elements below them, highest first
    pub untrimmed: Vec<UnitElement>,
    pub redundant: UnitElement,
    pub ladder: Ladder,
}

/// Off branches of a bank in one state of its element
///
/// Each off branch's current is taken on its tangent at `bank_v`, the voltage
/// across the bank at mid-code without leakage: `amps` there and `siemens` its
/// slope against the bank's voltage. The tangents are taken when the element
/// is resolved.
#[derive(Clone, Debug, Default)]
pub struct OffBranches {
    pub bank_v: f64,
    pub amps: Vec<f64>,
    pub siemens: Vec<f64>,
}

/// Resistances of a trimmed element at one case
#[derive(Clone, Debug)]
pub struct TrimmedOhms {
    pub rc1: f64,
    pub rc2: f64,
    /// Each branch's string resistance and gate resistance in the high and low state
    pub branches: Vec<(f64, f64, f64)>,
    pub switch_high: f64,
    pub switch_low: f64,
    /// Wiring in series with the element
    pub wire: f64,
    /// Voltage across the element, from its rail to VG held at mid-rail
    pub half_v: f64,
    /// Off branches in the high and the low state
    pub off_high: OffBranches,
    pub off_low: OffBranches,
}

impl TrimmedOhms {
    /// Element of these resistances, with the off branches of each state on their tangents
    ///
    /// `off_gates` holds each branch's gate current when off, in the high and the low state.
    pub fn new(
        rc1: f64,
        rc2: f64,
        branches: Vec<(f64, f64, f64)>,
        switches: (f64, f64),
        wire: f64,
        half_v: f64,
        off_gates: &[(OffCurrent, OffCurrent)],
    ) -> TrimmedOhms {
        let mut ohms = TrimmedOhms {
            rc1,
            rc2,
            branches,
            switch_high: switches.0,
            switch_low: switches.1,
            wire,
            half_v,
            off_high: OffBranches::default(),
            off_low: OffBranches::default(),
        };
        let mid = 1u32 << (ohms.branches.len().max(1) - 1);
        for high in [true, false] {
            // Put each off branch on its tangent at the bank's mid-code voltage
            let bank_v = half_v - ohms.series(high) * half_v / ohms.open_total(mid, high);
            let mut off = OffBranches { bank_v, amps: Vec::new(), siemens: Vec::new() };
            for ((string, _, _), gates) in ohms.branches.iter().zip(off_gates) {
                let (amps, siemens) = (if high { gates.0 } else { gates.1 }).in_series(bank_v, *string);
                off.amps.push(amps);
                off.siemens.push(siemens);
            }
            if high {
                ohms.off_high = off;
            } else {
                ohms.off_low = off;
            }
        }
        ohms
    }

    /// Switch, R_C1 and wiring in series with the bank in one state
    fn series(&self, high: bool) -> f64 {
        (if high { self.switch_high } else { self.switch_low }) + self.rc1 + self.wire
    }

    /// Resistance from the rail to VG at a trim code with every off branch open
    pub fn open_total(&self, code: u32, high: bool) -> f64 {
        let mut g = 1.0 / self.rc2;
        for (i, (string, gate_high, gate_low)) in self.branches.iter().enumerate() {
            if code >> i & 1 == 1 {
                g += 1.0 / (string + if high { gate_high } else { gate_low });
            }
        }
        self.series(high) + 1.0 / g
    }

    /// Resistance from the rail to VG at a trim code, the voltage across it over its current
    ///
    /// The bank is linear once each off branch is on its tangent: a conductance g
    /// and a current j in parallel, so the voltage across the bank comes in closed form.
    pub fn total(&self, code: u32, high: bool) -> f64 {
        let off = if high { &self.off_high } else { &self.off_low };
        let mut g = 1.0 / self.rc2;
        let mut j = 0.0;
        for (i, (string, gate_high, gate_low)) in self.branches.iter().enumerate() {
            if code >> i & 1 == 1 {
                g += 1.0 / (string + if high { gate_high } else { gate_low });
            } else {
                g += off.siemens[i];
                j += off.amps[i] - off.siemens[i] * off.bank_v;
            }
        }
        let series = self.series(high);
        if j == 0.0 {
            return series + 1.0 / g;
        }
        let bank_v = (self.half_v - series * j) / (1.0 + series * g);
        self.half_v / (g * bank_v + j)
    }
}

/// Resistances of the whole DAC at one case and one mismatch sample
#[derive(Clone, Debug)]
pub struct Resolved {
    pub vdd: f64,
    pub trimmed: Vec<TrimmedOhms>,
    /// Untrimmed elements, then the redundant one: resistor, switch high, switch low
    pub fixed: Vec<(f64, f64, f64)>,
    pub legs: Vec<f64>,
    pub series: Vec<f64>,
    pub termination: f64,
    pub leg_switch_high: f64,
    pub leg_switch_low: f64,
    /// The termination's own copy of the leg switch, NMOS always on
    pub termination_switch: f64,
}

/// Series-parallel grid of strips, each with its own error
fn grid(model: &CaseModel, strip: &Strip, series: u32, parallel: u32, draws: &mut dyn Draws) -> f64 {
    let mut g = 0.0;
    for _ in 0..parallel {
        let string: f64 = (0..series).map(|_| model.strip(strip, draws.next())).sum();
        g += 1.0 / string;
    }
    1.0 / g
}

impl TrimmedElement {
    /// Strips in series in each of the rc1_grid strings of R_C1
    pub fn rc1_series(&self) -> u32 {
        self.rc1_grid * self.rc1_segments
    }

    pub fn rc2_series(&self) -> u32 {
        self.rc2_grid * self.rc2_segments
    }

    /// Resistances at one case, taking body errors in a fixed order
    pub fn resolve(&self, model: &CaseModel, draws: &mut dyn Draws) -> TrimmedOhms {
        let ohms = &model.ohms;
        let rc1 = grid(model, &self.rc1, self.rc1_series(), self.rc1_grid, draws);
        let rc2 = grid(model, &self.rc2, self.rc2_series(), self.rc2_grid, draws);
        let (pos_high, pos_low) =
            if self.gates_at_rail { (Position::High, Position::Low) } else { (Position::Mid, Position::Mid) };
        let branches: Vec<(f64, f64, f64)> = self
            .branches
            .iter()
            .map(|b| {
                let mut g = 0.0;
                for _ in 0..b.copies {
                    let string: f64 = b.segments.iter().map(|s| model.strip(s, draws.next())).sum();
                    g += 1.0 / string;
                }
                (1.0 / g, ohms.gate(b.gate, pos_high), ohms.gate(b.gate, pos_low))
            })
            .collect();
        let off_gates: Vec<(OffCurrent, OffCurrent)> =
            self.branches.iter().map(|b| (ohms.gate_off(b.gate, pos_high), ohms.gate_off(b.gate, pos_low))).collect();
        TrimmedOhms::new(
            rc1,
            rc2,
            branches,
            (ohms.switch(self.switch, true), ohms.switch(self.switch, false)),
            wiring_at(&self.wiring, model),
            model.case.vdd / 2.0,
            &off_gates,
        )
    }
}

impl Network {
    /// Number of draws one sample takes
    pub fn draw_count(&self) -> usize {
        let mut count = 0;
        for t in &self.trimmed {
            count += (t.rc1_series() * t.rc1_grid + t.rc2_series() * t.rc2_grid) as usize;
            for b in &t.branches {
                count += b.segments.len() * b.copies as usize;
            }
        }
        for e in self.untrimmed.iter().chain(std::iter::once(&self.redundant)) {
            count += (e.series * e.parallel) as usize;
        }
        let bits = self.ladder.bits as usize;
        count + 2 * bits + (bits - 1) + 2
    }

    /// Resistances at one case, taking body errors in a fixed order
    pub fn resolve(&self, model: &CaseModel, draws: &mut dyn Draws) -> Resolved {
        let ohms = &model.ohms;
        let trimmed = self.trimmed.iter().map(|t| t.resolve(model, draws)).collect();
        let fixed = self
            .untrimmed
            .iter()
            .chain(std::iter::once(&self.redundant))
            .map(|e| {
                (
                    grid(model, &e.unit, e.series, e.parallel, draws),
                    ohms.switch(e.switch, true),
                    ohms.switch(e.switch, false),
                )
            })
            .collect();
        let bits = self.ladder.bits as usize;
        let u = &self.ladder.unit;
        let legs = (0..bits).map(|_| model.strip(u, draws.next()) + model.strip(u, draws.next())).collect();
        let series = (0..bits - 1).map(|_| model.strip(u, draws.next())).collect();
        let termination = model.strip(u, draws.next()) + model.strip(u, draws.next());
        Resolved {
            vdd: model.case.vdd,
            trimmed,
            fixed,
            legs,
            series,
            termination,
            leg_switch_high: ohms.switch(self.ladder.switch, true),
            leg_switch_low: ohms.switch(self.ladder.switch, false),
            termination_switch: ohms.switch(self.ladder.switch, false),
        }
    }
}

/// Currents of one resolved DAC, VG held at vdd/2 and the references at vdd and 0
pub struct Currents<'a> {
    pub dac: &'a Resolved,
    /// Ladder output for each of its codes
    pub ladder: Vec<f64>,
    /// Current from VREFP into the ladder for each of its codes
    pub ladder_ref: Vec<f64>,
}

impl<'a> Currents<'a> {
    pub fn new(dac: &'a Resolved) -> Currents<'a> {
        let codes = 1usize << dac.legs.len();
        let mut ladder = Vec::with_capacity(codes);
        let mut ladder_ref = Vec::with_capacity(codes);
        for code in 0..codes {
            let (out, from_ref) = ladder_solve(dac, code as u32);
            ladder.push(out);
            ladder_ref.push(from_ref);
        }
        Currents { dac, ladder, ladder_ref }
    }

    /// Current into VG of a trimmed element
    pub fn trimmed(&self, index: usize, high: bool, code: u32) -> f64 {
        let half = self.dac.vdd / 2.0;
        let r = self.dac.trimmed[index].total(code, high);
        if high { half / r } else { -half / r }
    }

    /// Current into VG of an untrimmed or the redundant element
    pub fn fixed(&self, index: usize, high: bool) -> f64 {
        let (r, sw_high, sw_low) = self.dac.fixed[index];
        let half = self.dac.vdd / 2.0;
        if high { half / (r + sw_high) } else { -half / (r + sw_low) }
    }

    /// Swing of a trimmed element between its two states, in amperes
    pub fn trimmed_swing(&self, index: usize, code: u32) -> f64 {
        self.trimmed(index, true, code) - self.trimmed(index, false, code)
    }

    pub fn fixed_swing(&self, index: usize) -> f64 {
        self.fixed(index, true) - self.fixed(index, false)
    }

    /// LSB from the ladder of the same case: its full-scale swing over 63
    pub fn lsb(&self) -> f64 {
        let top = self.ladder.len() - 1;
        (self.ladder[top] - self.ladder[0]) / top as f64
    }

    /// Output current for the binary states, MSB first (trimmed, untrimmed, redundant), and a ladder code
    pub fn output(&self, states: &[bool], ladder_code: u32, trims: &[u32]) -> f64 {
        let nt = self.dac.trimmed.len();
        let mut total = self.ladder[ladder_code as usize];
        for (i, &high) in states.iter().enumerate() {
            total += if i < nt { self.trimmed(i, high, trims[i]) } else { self.fixed(i - nt, high) };
        }
        total
    }

    /// Current drawn from VREFP
    pub fn reference(&self, states: &[bool], ladder_code: u32, trims: &[u32]) -> f64 {
        let nt = self.dac.trimmed.len();
        let mut total = self.ladder_ref[ladder_code as usize];
        for (i, &high) in states.iter().enumerate() {
            if high {
                total += if i < nt { self.trimmed(i, true, trims[i]) } else { self.fixed(i - nt, true) };
            }
        }
        total
    }
}

/// Ladder output into VG and current from VREFP for one code
///
/// The chain of nodes n0 (termination end) to n(bits-2) is tridiagonal, and the
/// top node is VG itself, so the system is solved in one sweep.
fn ladder_solve(dac: &Resolved, code: u32) -> (f64, f64) {
    let n = dac.legs.len();
    let vg = dac.vdd / 2.0;
    let leg = |k: usize| -> (f64, f64) {
        if code >> k & 1 == 1 {
            (dac.vdd, dac.legs[k] + dac.leg_switch_high)
        } else {
            (0.0, dac.legs[k] + dac.leg_switch_low)
        }
    };
    let free = n - 1;

    // Stamp the tridiagonal system
    let mut diag = vec![0.0; free];
    let mut off = vec![0.0; free];
    let mut rhs = vec![0.0; free];
    for k in 0..free {
        let (v, r) = leg(k);
        diag[k] += 1.0 / r;
        rhs[k] += v / r;
        let gs = 1.0 / dac.series[k];
        diag[k] += gs;
        if k + 1 < free {
            diag[k + 1] += gs;
            off[k] = -gs;
        } else {
            rhs[k] += gs * vg;
        }
    }
    let gt = 1.0 / (dac.termination + dac.termination_switch);
    diag[0] += gt;

    // Thomas sweep
    let mut c = vec![0.0; free];
    let mut d = vec![0.0; free];
    for k in 0..free {
        let prev_c = if k > 0 { c[k - 1] } else { 0.0 };
        let prev_d = if k > 0 { d[k - 1] } else { 0.0 };
        let lower = if k > 0 { off[k - 1] } else { 0.0 };
        let m = diag[k] - lower * prev_c;
        c[k] = off[k] / m;
        d[k] = (rhs[k] - lower * prev_d) / m;
    }
    let mut v = vec![0.0; free];
    for k in (0..free).rev() {
        v[k] = d[k] - if k + 1 < free { c[k] * v[k + 1] } else { 0.0 };
    }

    // Currents into VG and from VREFP
    let (v_top, r_top) = leg(n - 1);
    let out = (v_top - vg) / r_top + (v[free - 1] - vg) / dac.series[free - 1];
    let mut from_ref = 0.0;
    for k in 0..n {
        let (vk, rk) = leg(k);
        if code >> k & 1 == 1 {
            let node = if k + 1 == n { vg } else { v[k] };
            from_ref += (vk - node) / rk;
        }
    }
    (out, from_ref)
}
