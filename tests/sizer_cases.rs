// Design-review cases and unit tests of the DAC sizer

use std::path::{Path, PathBuf};

use serde::Deserialize;
use serde::de::DeserializeOwned;

use cumin_ladder::configs;
use cumin_ladder::corners::{Case, Corners, Limits};
use cumin_ladder::devices::{self, DeviceError};
use cumin_ladder::equations::{self, Ladder, gaussian_solve};
use cumin_ladder::ngspice;
use cumin_ladder::sizer::design::{carry_sigmas, code_weights, element_ohms, strip_for, trim_ratio};
use cumin_ladder::sizer::linearity::{STEP_BOUND, TrimFigures, linearity, sign_loop, trim_figures};
use cumin_ladder::sizer::model::{
    Branch, CaseModel, Currents, Fingers, Network, Nominal, OffCurrent, Position, Replay, Resolved, Strip,
    TrimmedElement, TrimmedOhms, WirePart, width_from_um,
};
use cumin_ladder::sizer::montecarlo::{Gaussian, at_least};
use cumin_ladder::kit::{ResCorner, WireLayer};
use cumin_ladder::sizer::{Kit, Sizer, Sizing, worst_reference};
use cumin_ladder::spec::Config;

// Build products and case files

const BUILT: [&str; 3] = ["kit/matching.toml", "kit/devices_switch.toml", "adc10/sizing.toml"];

fn build_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("build")
}

/// Refuse a build folder without the kit data and the sizing
fn check_built(build: &Path) -> Result<(), String> {
    let missing: Vec<&str> = BUILT.iter().copied().filter(|f| !build.join(f).is_file()).collect();
    if missing.is_empty() {
        Ok(())
    } else {
        Err(format!("{} missing from {}: run make views first", missing.join(", "), build.display()))
    }
}

fn case_path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sizer").join(name)
}

fn case_text(name: &str) -> String {
    let path = case_path(name);
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

fn case_file<T: DeserializeOwned>(name: &str) -> T {
    toml::from_str(&case_text(name)).unwrap_or_else(|e| panic!("{}: {e}", case_path(name).display()))
}

/// Folder of one ngspice run under the test target folder
fn run_folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer_cases").join(name)
}

struct Setup {
    config: Config,
    limits: Limits,
    corners: Corners,
    kit: Kit,
    sizing: Sizing,
}

impl Setup {
    fn read() -> Setup {
        let build = build_dir();
        check_built(&build).unwrap_or_else(|e| panic!("{e}"));
        let kit = Kit::read(&build.join("kit")).unwrap_or_else(|e| panic!("{e} (run make views first)"));
        let sizing =
            Sizing::read(&build.join("adc10/sizing.toml")).unwrap_or_else(|e| panic!("{e} (run make views first)"));
        let setup = Setup {
            config: configs::adc10::config(),
            limits: Limits::for_dac("adc10").expect("adc10 limits"),
            corners: Corners::for_dac("adc10").expect("adc10 corners"),
            kit,
            sizing,
        };
        eprintln!(
            "sized design: unit {:.0} kohm, {} trimmed elements, {} cases",
            setup.sizing.design.unit_ohm / 1e3,
            setup.sizing.design.network.trimmed.len(),
            setup.sizing.cases.len()
        );
        setup
    }

    fn sizer(&self) -> Sizer<'_> {
        Sizer { spec: &self.config.dac, limits: &self.limits, corners: &self.corners, kit: &self.kit, wiring: None }
    }

    fn case(&self, corner: &str, temp_c: f64, vdd: f64) -> Case {
        self.corners
            .cases()
            .into_iter()
            .find(|c| c.corner == corner && c.temp_c == temp_c && c.vdd == vdd)
            .unwrap_or_else(|| panic!("no case {corner} {temp_c}C {vdd}V among the adc10 cases"))
    }

    fn model(&self, case: &Case, body_tc: bool) -> CaseModel {
        self.kit.models(std::slice::from_ref(case), body_tc).expect("case model").remove(0)
    }
}

// Second models

/// Ladder output into VG at one code from equations::Ladder, each leg with the switch of its state
fn equation_output(dac: &Resolved, code: u32) -> f64 {
    let n = dac.legs.len();
    let high = |k: usize| code >> k & 1 == 1;
    let ladder = Ladder {
        legs: (0..n).map(|k| dac.legs[k] + if high(k) { dac.leg_switch_high } else { dac.leg_switch_low }).collect(),
        series: dac.series.clone(),
        termination: dac.termination + dac.termination_switch,
    };
    let vg = dac.vdd / 2.0;

    // Superpose the legs that are high on the output with every source at 0 V
    let base = -vg / ladder.thevenin_at_top();
    let legs = ladder.leg_currents(dac.vdd, 0.0, vg);
    base + (0..n).filter(|&k| high(k)).map(|k| legs[k]).sum::<f64>()
}

/// Step error from code `below` to the next in LSB of the ladder's full scale
fn step_error(output: impl Fn(u32) -> f64, top: u32, below: u32) -> f64 {
    let lsb = (output(top) - output(0)) / f64::from(top);
    (output(below + 1) - output(below)) / lsb - 1.0
}

/// Current from VREFP into the ladder at one code, by a dense nodal solve
fn ladder_reference_by_nodes(dac: &Resolved, code: u32) -> f64 {
    let n = dac.legs.len();
    let free = n - 1;
    let vg = dac.vdd / 2.0;
    let leg = |k: usize| {
        if code >> k & 1 == 1 {
            (dac.vdd, dac.legs[k] + dac.leg_switch_high)
        } else {
            (0.0, dac.legs[k] + dac.leg_switch_low)
        }
    };
    let mut g = vec![vec![0.0; free]; free];
    let mut rhs = vec![0.0; free];
    for k in 0..free {
        let (v, r) = leg(k);
        g[k][k] += 1.0 / r;
        rhs[k] += v / r;
        let gs = 1.0 / dac.series[k];
        g[k][k] += gs;
        if k + 1 < free {
            g[k + 1][k + 1] += gs;
            g[k][k + 1] -= gs;
            g[k + 1][k] -= gs;
        } else {
            rhs[k] += gs * vg;
        }
    }
    g[0][0] += 1.0 / (dac.termination + dac.termination_switch);
    let nodes = gaussian_solve(g, rhs);
    (0..n)
        .filter(|&k| code >> k & 1 == 1)
        .map(|k| {
            let (v, r) = leg(k);
            (v - if k < free { nodes[k] } else { vg }) / r
        })
        .sum()
}

fn branch_area(branch: &Branch) -> f64 {
    branch.segments.iter().map(Strip::area_um2).sum::<f64>() * f64::from(branch.copies)
}

/// Weight of an element at a code from its resistances, scaled by a fixed mid-code swing
fn weight_at(ohms: &TrimmedOhms, code: u32, weight_lsb: f64, mid_swing: f64) -> f64 {
    weight_lsb * (1.0 / ohms.total(code, true) + 1.0 / ohms.total(code, false)) / mid_swing
}

/// Sigma of the carry step into `code` by finite differences, each branch string off by its own sigma
fn carry_sigma_of_strings(element: &TrimmedElement, model: &CaseModel, coefficient: f64, code: u32, mid: u32) -> f64 {
    let nominal = element_ohms(element, model);
    let swing = |o: &TrimmedOhms, c: u32| 1.0 / o.total(c, true) + 1.0 / o.total(c, false);
    let mid_swing = swing(&nominal, mid);
    let step = |o: &TrimmedOhms| {
        weight_at(o, code, element.weight_lsb, mid_swing) - weight_at(o, code - 1, element.weight_lsb, mid_swing)
    };
    let h = 1e-4;
    let mut variance = 0.0;
    for (i, branch) in element.branches.iter().enumerate() {
        let sigma = coefficient / branch_area(branch).sqrt();
        let mut off = nominal.clone();
        off.branches[i].0 *= 1.0 + h * sigma;
        variance += ((step(&off) - step(&nominal)) / h).powi(2);
    }
    variance.sqrt()
}

/// Sigma of the same carry step with the Monte Carlo's draws, which move each strip's body alone
fn carry_sigma_of_bodies(element: &TrimmedElement, model: &CaseModel, coefficient: f64, code: u32, mid: u32) -> f64 {
    let mut sigmas = Vec::new();

    // Hold R_C1 and R_C2 at their nominal values
    let grids = element.rc1_series() * element.rc1_grid + element.rc2_series() * element.rc2_grid;
    sigmas.resize(grids as usize, 0.0);
    for branch in &element.branches {
        for _ in 0..branch.copies {
            for s in &branch.segments {
                sigmas.push(coefficient / s.area_um2().sqrt());
            }
        }
    }
    let nominal = element_ohms(element, model);
    let swing = |o: &TrimmedOhms, c: u32| 1.0 / o.total(c, true) + 1.0 / o.total(c, false);
    let mid_swing = swing(&nominal, mid);
    let step = |o: &TrimmedOhms| {
        weight_at(o, code, element.weight_lsb, mid_swing) - weight_at(o, code - 1, element.weight_lsb, mid_swing)
    };
    let h = 1e-4;
    let mut variance = 0.0;
    for (d, sigma) in sigmas.iter().enumerate() {
        if *sigma == 0.0 {
            continue;
        }
        let mut draws = vec![0.0; sigmas.len()];
        draws[d] = h * sigma;
        let off = element.resolve(model, &mut Replay { values: &draws, at: 0 });
        variance += ((step(&off) - step(&nominal)) / h).powi(2);
    }
    variance.sqrt()
}

// DR1: on-resistance in the ladder

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Dr1 {
    corner: String,
    temp_c: f64,
    vdd: f64,
    body_tc: bool,
    below: u32,
    fraction: f64,
    shrunk: Fingers,
    uniform_step_lsb: f64,
    tolerance: f64,
    sized_step_limit_lsb: f64,
}

#[test]
fn dr1_ladder_on_resistance() {
    let input: Dr1 = case_file("dr1_ladder_on_resistance.toml");
    let setup = Setup::read();
    let case = setup.case(&input.corner, input.temp_c, input.vdd);
    let model = setup.model(&case, input.body_tc);
    let design = &setup.sizing.design;
    let top = (1u32 << design.network.ladder.bits) - 1;
    let below = input.below;
    let agrees = |a: f64, b: f64| (a - b).abs() <= input.tolerance * b.abs();

    // Choose the shrunk fingers from the device table
    let sized_dac = design.network.resolve(&model, &mut Nominal);
    let leg = sized_dac.legs[0];
    let fingers = |finger_ohm: f64| ((finger_ohm / (input.fraction * leg)).round() as u32).max(1);
    let chosen = Fingers { nmos: fingers(model.ohms.n_low), pmos: fingers(model.ohms.p_high) };
    eprintln!(
        "DR1 {case}: leg {leg:.0} ohm, {:.2}% of it is {:.0} ohm; unit finger n_low {:.1} ohm, p_high {:.1} ohm",
        100.0 * input.fraction,
        input.fraction * leg,
        model.ohms.n_low,
        model.ohms.p_high
    );
    assert_eq!(chosen, input.shrunk, "finger counts from the device table differ from the case file");

    // Shrunk leg switch in the sizer's ladder and in equations::Ladder
    let mut network = design.network.clone();
    network.ladder.switch = input.shrunk;
    let dac = network.resolve(&model, &mut Nominal);
    let currents = Currents::new(&dac);
    let shrunk_step = step_error(|c| currents.ladder[c as usize], top, below);
    let shrunk_equation = step_error(|c| equation_output(&dac, c), top, below);
    eprintln!(
        "DR1 shrunk switch {}n/{}p: on-resistance {:.3}% of a leg high (PMOS), {:.3}% low (NMOS)",
        input.shrunk.nmos,
        input.shrunk.pmos,
        100.0 * dac.leg_switch_high / leg,
        100.0 * dac.leg_switch_low / leg
    );
    eprintln!(
        "DR1 shrunk switch: step {below} to {} {shrunk_step:+.4} LSB, equations::Ladder {shrunk_equation:+.4} LSB",
        below + 1
    );
    assert!(
        agrees(shrunk_step, shrunk_equation),
        "shrunk switch: sizer {shrunk_step} against equations {shrunk_equation}"
    );

    // Uniform on-resistance in every leg and the termination, both states alike
    let mut uniform = sized_dac.clone();
    uniform.leg_switch_high = input.fraction * leg;
    uniform.leg_switch_low = input.fraction * leg;
    uniform.termination_switch = input.fraction * uniform.termination;
    let uniform_currents = Currents::new(&uniform);
    let uniform_step = step_error(|c| uniform_currents.ladder[c as usize], top, below);
    let uniform_equation = step_error(|c| equation_output(&uniform, c), top, below);

    // Same on-resistance on the ideal ladder of the configuration, as tests/equations.rs builds it
    let values = equations::hybrid_for(&setup.config.dac, design.unit_ohm);
    let mut ideal = Ladder::from_values(&values);
    for r in ideal.legs.iter_mut() {
        *r *= 1.0 + input.fraction;
    }
    ideal.termination *= 1.0 + input.fraction;
    let weights = ideal.leg_currents(input.vdd, 0.0, input.vdd / 2.0);
    let ideal_output = |c: u32| (0..weights.len()).filter(|k| c >> k & 1 == 1).map(|k| weights[k]).sum::<f64>();
    let ideal_step = step_error(ideal_output, top, below);
    eprintln!(
        "DR1 uniform {:.2}%: sizer ladder {uniform_step:+.4} LSB, equations::Ladder {uniform_equation:+.4} LSB, ideal values {ideal_step:+.4} LSB, stated {:.3}",
        100.0 * input.fraction,
        input.uniform_step_lsb
    );
    assert!(
        agrees(uniform_step, uniform_equation),
        "uniform: sizer {uniform_step} against equations {uniform_equation}"
    );
    assert!(
        agrees(uniform_step.abs(), input.uniform_step_lsb),
        "uniform: sizer {uniform_step} against {}",
        input.uniform_step_lsb
    );
    assert!(agrees(ideal_step.abs(), input.uniform_step_lsb), "ideal: {ideal_step} against {}", input.uniform_step_lsb);

    // Sized leg switch at the same case, against equations::Ladder
    let sized_currents = Currents::new(&sized_dac);
    let sized_step = step_error(|c| sized_currents.ladder[c as usize], top, below);
    let sized_equation = step_error(|c| equation_output(&sized_dac, c), top, below);
    eprintln!(
        "DR1 sized switch {}n/{}p at {case}: step {sized_step:+.5} LSB, equations::Ladder {sized_equation:+.5} LSB",
        design.network.ladder.switch.nmos, design.network.ladder.switch.pmos
    );
    assert!(agrees(sized_step, sized_equation), "sized switch: sizer {sized_step} against equations {sized_equation}");

    // Sized leg switch at every case
    let cases = setup.corners.cases();
    let models = setup.kit.models(&cases, input.body_tc).expect("case models");
    let mut worst: (f64, String) = (0.0, String::new());
    for m in &models {
        let dac = design.network.resolve(m, &mut Nominal);
        let currents = Currents::new(&dac);
        let step = step_error(|c| currents.ladder[c as usize], top, below);
        eprintln!(
            "DR1 sized switch {:<16} step {step:+.5} LSB (switch {:.3}% high, {:.3}% low)",
            m.case.label(),
            100.0 * dac.leg_switch_high / dac.legs[0],
            100.0 * dac.leg_switch_low / dac.legs[0]
        );
        if step.abs() > worst.0 {
            worst = (step.abs(), m.case.label());
        }
    }
    eprintln!("DR1 sized switch: worst |step| {:.5} LSB at {} over {} cases", worst.0, worst.1, models.len());
    assert_eq!(models.len(), 27, "the adc10 specification has 27 cases");
    assert!(worst.0 < input.sized_step_limit_lsb, "sized switch: step {} LSB at {}", worst.0, worst.1);
}

// DR2: the cold low-supply gate

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Dr2 {
    element: usize,
    corner: String,
    temp_c: f64,
    vdd: f64,
    body_tc: bool,
    range_min_lsb: f64,
    step_max_lsb: f64,
    branch: usize,
    gate_tolerance: f64,
}

/// Trim figures and weights about mid-code of one element at one resolved case
fn dr2_figures(
    network: &Network,
    dac: &Resolved,
    model: &CaseModel,
    input: &Dr2,
    bits: u8,
    label: &str,
) -> (TrimFigures, Vec<f64>) {
    let element = &network.trimmed[input.element];
    let ohms = &dac.trimmed[input.element];
    let top = (1u32 << bits) - 1;
    let mid = 1u32 << (bits - 1);
    let currents = Currents::new(dac);
    let trim = trim_figures(&currents, input.element, element.weight_lsb, usize::from(bits));
    let mid_swing = 1.0 / ohms.total(mid, true) + 1.0 / ohms.total(mid, false);
    let weights: Vec<f64> = (0..=top).map(|c| weight_at(ohms, c, element.weight_lsb, mid_swing)).collect();
    let gate = &ohms.branches[input.branch];
    let trim_mid = currents.trimmed_swing(input.element, mid) / currents.lsb();
    eprintln!(
        "DR2 {} gates {label} at {}: range down {:.3} LSB, up {:.3} LSB, largest step {:.4} LSB at code {}, monotonic {}",
        element.name,
        model.case,
        trim.range_down_lsb,
        trim.range_up_lsb,
        trim.step_max_lsb,
        trim.step_max_code,
        trim.monotonic
    );
    eprintln!(
        "DR2 {} gates {label}: mid-code weight {trim_mid:.3} LSB of {}; weights about mid-code down {:.3}, up {:.3}; branch {} gate {:.0} ohm high, {:.0} ohm low, string {:.0} ohm",
        element.name,
        element.weight_lsb,
        weights[mid as usize] - weights[0],
        weights[top as usize] - weights[mid as usize],
        input.branch,
        gate.1,
        gate.2,
        gate.0
    );
    (trim, weights)
}

fn misses_a_limit(trim: &TrimFigures, input: &Dr2) -> bool {
    trim.range_up_lsb < input.range_min_lsb || trim.step_max_lsb > input.step_max_lsb || !trim.monotonic
}

#[test]
fn dr2_cold_low_supply_gate() {
    let input: Dr2 = case_file("dr2_cold_gate.toml");
    let setup = Setup::read();
    assert_eq!(input.range_min_lsb, setup.limits.trim_down_lsb.max(setup.limits.trim_up_lsb), "range limit");
    assert_eq!(input.step_max_lsb, setup.limits.trim_step_lsb, "step limit");
    let case = setup.case(&input.corner, input.temp_c, input.vdd);
    let model = setup.model(&case, input.body_tc);
    let bits = setup.config.dac.trim_bits;
    let top = (1u32 << bits) - 1;
    let mid = 1u32 << (bits - 1);
    let sized = &setup.sizing.design.network.trimmed[input.element];
    assert!(sized.gates_at_rail, "the sized {} bank has its gates at the rail", sized.name);

    // Gates at mid-rail and at the rail
    let with_gates = |at_rail: bool| {
        let mut network = setup.sizing.design.network.clone();
        network.trimmed[input.element].gates_at_rail = at_rail;
        let dac = network.resolve(&model, &mut Nominal);
        (network, dac)
    };
    let (mid_network, mid_dac) = with_gates(false);
    let (rail_network, rail_dac) = with_gates(true);
    let (mid_rail, mid_weights) = dr2_figures(&mid_network, &mid_dac, &model, &input, bits, "at mid-rail");
    let (at_rail, rail_weights) = dr2_figures(&rail_network, &rail_dac, &model, &input, bits, "at the rail");

    // Compare design::code_weights with the weights of the network and with the trim figures at the top code
    for (network, dac, trim, weights) in
        [(&mid_network, &mid_dac, &mid_rail, &mid_weights), (&rail_network, &rail_dac, &at_rail, &rail_weights)]
    {
        let element = &network.trimmed[input.element];
        let by_design = code_weights(element, &model, bits);
        let apart = by_design.iter().zip(weights).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        assert!(apart < 1e-9 * element.weight_lsb, "code_weights differ from the network's weights by {apart} LSB");
        let currents = Currents::new(dac);
        let trim_mid = currents.trimmed_swing(input.element, mid) / currents.lsb();
        let from_weights = by_design[top as usize] * trim_mid / element.weight_lsb;
        let trim_top = trim.range_up_lsb + element.weight_lsb;
        assert!(
            (from_weights - trim_top).abs() < 1e-9 * trim_top,
            "code_weights {from_weights} against trim figures {trim_top}"
        );
    }

    // Check the gate resistances against the device table by hand
    let row = setup.kit.devices.row(&case).expect("device row");
    let g = sized.branches[input.branch].gate;
    let by_hand = |n: f64, p: f64| 1.0 / (f64::from(g.nmos) / n + f64::from(g.pmos) / p);
    let hand_mid = by_hand(row.n_mid, row.p_mid);
    let hand_high = by_hand(row.n_high, row.p_high);
    let hand_low = by_hand(row.n_low, row.p_low);
    let gates =
        (mid_dac.trimmed[input.element].branches[input.branch], rail_dac.trimmed[input.element].branches[input.branch]);
    assert!((gates.0.1 - hand_mid).abs() < 1e-9 * hand_mid, "mid-rail gate {} against {hand_mid}", gates.0.1);
    assert!((gates.1.1 - hand_high).abs() < 1e-9 * hand_high, "vdd rail gate {} against {hand_high}", gates.1.1);
    assert!((gates.1.2 - hand_low).abs() < 1e-9 * hand_low, "0 V rail gate {} against {hand_low}", gates.1.2);

    // Check the gate at both rails against its own ngspice runs
    let pdk_root = ngspice::pdk_root().expect("PDK_ROOT");
    let simulate = |name: &str, fingers: Fingers, position| -> Result<f64, DeviceError> {
        devices::gate_on_resistance_op(&pdk_root, &run_folder(name), &case, fingers.nmos, fingers.pmos, position, devices::SWITCH_FINGER_W_UM)
    };
    let spice_high = simulate("dr2_gate_high", g, devices::Position::High).expect("ngspice gate at the vdd rail");
    let spice_low = simulate("dr2_gate_low", g, devices::Position::Low).expect("ngspice gate at the 0 V rail");
    eprintln!(
        "DR2 branch {} gate {}n/{}p at {case}: vdd rail table {hand_high:.1} ohm, ngspice {spice_high:.1} ohm; 0 V rail table {hand_low:.1} ohm, ngspice {spice_low:.1} ohm",
        input.branch, g.nmos, g.pmos
    );
    let near = |a: f64, b: f64| (a - b).abs() <= input.gate_tolerance * b;
    assert!(near(hand_high, spice_high), "vdd rail gate: table {hand_high} against ngspice {spice_high}");
    assert!(near(hand_low, spice_low), "0 V rail gate: table {hand_low} against ngspice {spice_low}");

    // Repeat the mid-rail figures with every gate of the bank from its own ngspice run
    let mut spice_dac = mid_dac.clone();
    let mut simulated: Vec<(Fingers, f64)> = Vec::new();
    for (i, branch) in mid_network.trimmed[input.element].branches.iter().enumerate() {
        let gate = branch.gate;
        let ohm = match simulated.iter().find(|(f, _)| *f == gate) {
            Some((_, ohm)) => *ohm,
            None => {
                let name = format!("dr2_bank_mid_{}n_{}p", gate.nmos, gate.pmos);
                let ohm = simulate(&name, gate, devices::Position::Mid).expect("ngspice gate at mid-rail");
                simulated.push((gate, ohm));
                ohm
            }
        };
        let table = spice_dac.trimmed[input.element].branches[i].1;
        eprintln!(
            "DR2 branch {i} gate {}n/{}p at mid-rail: table {table:.0} ohm, ngspice {ohm:.0} ohm",
            branch.gate.nmos, branch.gate.pmos
        );
        spice_dac.trimmed[input.element].branches[i].1 = ohm;
        spice_dac.trimmed[input.element].branches[i].2 = ohm;
    }
    let (mid_spice, _) = dr2_figures(&mid_network, &spice_dac, &model, &input, bits, "at mid-rail, ngspice gates");

    // Mid-rail gates miss a limit; gates at the rail meet every one
    assert!(misses_a_limit(&mid_rail, &input), "gates at mid-rail meet the trim limits at {case}: {mid_rail:?}");
    assert!(
        misses_a_limit(&mid_spice, &input),
        "ngspice gates at mid-rail meet the trim limits at {case}: {mid_spice:?}"
    );
    assert!(at_rail.range_down_lsb >= input.range_min_lsb, "range down {} at the rail", at_rail.range_down_lsb);
    assert!(at_rail.range_up_lsb >= input.range_min_lsb, "range up {} at the rail", at_rail.range_up_lsb);
    assert!(at_rail.step_max_lsb <= input.step_max_lsb, "step {} at the rail", at_rail.step_max_lsb);
    assert!(at_rail.monotonic, "gates at the rail are not monotonic at {case}");
}

// Listed miss: unit fingers in parallel overstate a multi-finger gate at mid-rail in the
// ss and ff corners, because the kit scales its threshold shift with the whole width.
// The design's gates sit at the rail, where both agree; `make listed-misses` runs it.
#[test]
#[ignore = "listed miss adc10:miss:mid-rail-gate-model"]
fn dr2_mid_rail_gate_against_ngspice() {
    // Unit fingers of the device table against one multi-finger device of each type
    let input: Dr2 = case_file("dr2_cold_gate.toml");
    let setup = Setup::read();
    let case = setup.case(&input.corner, input.temp_c, input.vdd);
    let row = setup.kit.devices.row(&case).expect("device row");
    let g = setup.sizing.design.network.trimmed[input.element].branches[input.branch].gate;
    let table = row.gate_ohm(g.nmos, g.pmos, devices::Position::Mid);
    let pdk_root = ngspice::pdk_root().expect("PDK_ROOT");
    let spice = devices::gate_on_resistance_op(
        &pdk_root,
        &run_folder("dr2_gate_mid"),
        &case,
        g.nmos,
        g.pmos,
        devices::Position::Mid,
        devices::SWITCH_FINGER_W_UM,
    )
    .expect("ngspice gate at mid-rail");
    eprintln!(
        "DR2 branch {} gate {}n/{}p at mid-rail, {case}: table {table:.0} ohm, ngspice {spice:.0} ohm, ratio {:.3}",
        input.branch,
        g.nmos,
        g.pmos,
        table / spice
    );
    assert!(
        (table - spice).abs() <= input.gate_tolerance * spice,
        "mid-rail gate: table {table} ohm against ngspice {spice} ohm"
    );
}

// DR9: a trim bank whose top branch is too narrow

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Dr9 {
    element: usize,
    branch: usize,
    width_um: f64,
    copies: u32,
    carry_code: u32,
    carry_sigmas: f64,
    step_limit_lsb: f64,
    corner: String,
    temp_c: f64,
    vdd: f64,
    yield_corner: String,
    sigma_tolerance: f64,
}

#[test]
fn dr9_narrow_top_branch() {
    let input: Dr9 = case_file("dr9_narrow_branch.toml");
    let setup = Setup::read();
    assert_eq!(input.step_limit_lsb, setup.limits.trim_step_lsb, "step limit");
    assert_eq!(input.carry_sigmas, setup.config.dac.sizing.carry_sigmas, "carry sigmas of the sizer");
    let case = setup.case(&input.corner, input.temp_c, input.vdd);
    let model = setup.model(&case, true);
    let bits = setup.config.dac.trim_bits;
    let mid = 1u32 << (bits - 1);
    let coefficient = setup.kit.coefficient;
    let sized = setup.sizing.design.network.trimmed[input.element].clone();
    let card = &setup.kit.nominal;

    // Redraw the top branch at the narrow width with the same string resistance
    let old = &sized.branches[input.branch];
    let string = |b: &Branch| -> f64 {
        let one: f64 = b.segments.iter().map(|s| card.resistance_at(s.width(), s.length_um, card.tnom_c, false)).sum();
        one / f64::from(b.copies)
    };
    let target = string(old);
    let width = width_from_um(input.width_um).expect("a kit width");
    let strip = strip_for(card, width, target * f64::from(input.copies)).expect("narrow strip");
    let mut narrow = sized.clone();
    narrow.branches[input.branch] = Branch { segments: vec![strip], copies: input.copies, gate: old.gate };
    let redrawn = string(&narrow.branches[input.branch]);
    eprintln!(
        "DR9 {} branch {}: sized {} x {} segments of {:?}, {target:.0} ohm, {:.0} um2; narrow {strip:?}, {redrawn:.0} ohm, {:.2} um2",
        sized.name,
        input.branch,
        old.copies,
        old.segments.len(),
        old.segments[0],
        branch_area(old),
        branch_area(&narrow.branches[input.branch])
    );
    assert!((redrawn - target).abs() < 0.005 * target, "narrow string {redrawn} ohm against {target} ohm");

    // Carry step at the carry code plus its sigmas, sized and narrow
    let j = input.carry_code.trailing_zeros() as usize;
    assert_eq!(1u32 << j, input.carry_code, "a carry code is a power of two");
    let mut results = Vec::new();
    for (label, element) in [("sized", &sized), ("narrow", &narrow)] {
        let sigmas = carry_sigmas(element, &model, coefficient, bits);
        let weights = code_weights(element, &model, bits);
        let step = weights[input.carry_code as usize] - weights[input.carry_code as usize - 1];
        let sigma = sigmas[j - 1];
        let strings = carry_sigma_of_strings(element, &model, coefficient, input.carry_code, mid);
        let bodies = carry_sigma_of_bodies(element, &model, coefficient, input.carry_code, mid);
        let worst = step + input.carry_sigmas * sigma;
        eprintln!(
            "DR9 {label} bank at {case}: carry step at {} {step:.4} LSB, sigma {sigma:.4} LSB, step + {} sigma {worst:.4} LSB (limit {})",
            input.carry_code, input.carry_sigmas, input.step_limit_lsb
        );
        eprintln!(
            "DR9 {label} bank: finite-difference sigma {strings:.4} LSB with whole strings off, {bodies:.4} LSB with bodies alone (step + {} sigma {:.4} LSB)",
            input.carry_sigmas,
            step + input.carry_sigmas * bodies
        );
        assert!(
            (strings - sigma).abs() <= input.sigma_tolerance * sigma,
            "{label}: carry_sigmas {sigma} against finite differences {strings}"
        );
        results.push((worst, step + input.carry_sigmas * bodies));
    }
    assert!(results[0].0 <= input.step_limit_lsb, "sized bank: 4-sigma carry step {} LSB", results[0].0);
    assert!(results[1].0 > input.step_limit_lsb, "narrow bank: 4-sigma carry step {} LSB", results[1].0);
    assert!(results[1].1 > input.step_limit_lsb, "narrow bank, bodies alone: 4-sigma carry step {} LSB", results[1].1);

    // Weight Monte Carlo at the corner's own case, sized and narrow
    let corner = setup.corners.corner(&input.yield_corner).expect("yield corner").clone();
    let sizer = setup.sizer();
    let mut narrow_design = setup.sizing.design.clone();
    narrow_design.network.trimmed[input.element] = narrow;
    for (label, design) in [("sized", &setup.sizing.design), ("narrow", &narrow_design)] {
        let row = sizer.yields(design, std::slice::from_ref(&corner)).expect("yield").remove(0);
        eprintln!(
            "DR9 {label} design at {}: {} of {} samples pass ({:.4}), {} saturated, worst DNL {:.3} LSB, INL {:.3} LSB, chance of {} of {} {:.4}",
            row.case,
            row.passed,
            row.samples,
            row.yield_fraction,
            row.saturated,
            row.worst_dnl_lsb,
            row.worst_inl_lsb,
            (setup.limits.yield_mean * setup.limits.yield_samples as f64).ceil(),
            setup.limits.yield_samples,
            row.chance
        );
        assert_eq!(row.samples, setup.config.dac.sizing.samples, "configured samples");
    }
}

// A current budget that cannot be met

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Budget {
    current_budget_ua: f64,
    unit_first_ohm: f64,
    unit_last_ohm: f64,
    names: String,
    margin: f64,
    hand_tolerance: f64,
}

#[test]
fn budget_refused_and_just_inside() {
    let input: Budget = case_file("budget_refused.toml");
    let setup = Setup::read();
    let design = &setup.sizing.design;
    let sized_at = |spec: &cumin_ladder::spec::DacSpec| {
        Sizer { spec, limits: &setup.limits, corners: &setup.corners, kit: &setup.kit, wiring: None }
            .size(&mut |line| eprintln!("  {line}"))
    };

    // Refuse the small budget over the whole search
    let mut spec = setup.config.dac.clone();
    spec.current_budget_ua = input.current_budget_ua;
    spec.sizing.unit_first_ohm = input.unit_first_ohm;
    spec.sizing.unit_last_ohm = input.unit_last_ohm;
    eprintln!(
        "budget {} uA, units {:.0} to {:.0} kohm",
        input.current_budget_ua,
        input.unit_first_ohm / 1e3,
        input.unit_last_ohm / 1e3
    );
    let error = sized_at(&spec).expect_err("a 30 uA budget must be refused");
    eprintln!("refused: {error}");
    assert!(error.contains(&input.names), "the refusal does not name the {}: {error}", input.names);

    // Check the sized worst iref at tt by hand: every element high and the ladder's own worst code
    let worst = setup.sizing.cases.iter().map(|c| c.iref_max_ua).fold(0.0, f64::max);
    let tt = setup.corners.corner("tt").expect("tt corner").clone();
    let model = setup.model(&tt, true);
    let dac = design.network.resolve(&model, &mut Nominal);
    let net = &design.network;
    let weights: f64 =
        net.trimmed.iter().map(|t| t.weight_lsb).chain(net.untrimmed.iter().map(|e| e.weight_lsb)).sum::<f64>()
            + net.redundant.weight_lsb;
    let unit_weight = f64::from(setup.config.dac.redundant_weight_lsb);
    let elements = tt.vdd / 2.0 * weights / unit_weight / design.unit_ohm;
    let ladder = (0..1u32 << dac.legs.len()).map(|c| ladder_reference_by_nodes(&dac, c)).fold(0.0, f64::max);
    let hand = (elements + ladder) * 1e6;
    let currents = Currents::new(&dac);
    let tt_figures = setup.sizing.cases.iter().find(|c| c.case == tt.label()).expect("tt figures");
    let (model_iref, _) = worst_reference(&currents, &tt_figures.trim_codes);
    eprintln!(
        "iref at {tt}: sizing {:.3} uA, model {:.3} uA, by hand {hand:.3} uA (elements {:.3}, ladder {:.3}); worst over the cases {worst:.3} uA",
        tt_figures.iref_max_ua,
        model_iref * 1e6,
        elements * 1e6,
        ladder * 1e6
    );
    assert!(
        (hand - tt_figures.iref_max_ua).abs() <= input.hand_tolerance * hand,
        "iref {} uA against {hand} uA by hand",
        tt_figures.iref_max_ua
    );

    // Size the sized unit alone with budgets just either side of its worst iref
    let mut edge = setup.config.dac.clone();
    edge.sizing.unit_first_ohm = design.unit_ohm;
    edge.sizing.unit_last_ohm = design.unit_ohm;
    edge.current_budget_ua = worst * (1.0 + input.margin);
    eprintln!("budget {:.3} uA at {:.0} kohm alone", edge.current_budget_ua, design.unit_ohm / 1e3);
    let inside = sized_at(&edge).unwrap_or_else(|e| panic!("a budget just above the worst iref must size: {e}"));
    let inside_worst = inside.cases.iter().map(|c| c.iref_max_ua).fold(0.0, f64::max);
    eprintln!("sized at {:.0} kohm, worst iref {inside_worst:.3} uA", inside.design.unit_ohm / 1e3);
    assert_eq!(inside.design.unit_ohm, design.unit_ohm);
    assert!(inside_worst <= edge.current_budget_ua);

    edge.current_budget_ua = worst * (1.0 - input.margin);
    eprintln!("budget {:.3} uA at {:.0} kohm alone", edge.current_budget_ua, design.unit_ohm / 1e3);
    let error = sized_at(&edge).expect_err("a budget just below the worst iref must be refused");
    eprintln!("refused: {error}");
    assert!(error.contains(&input.names), "the refusal does not name the {}: {error}", input.names);
}

// Unit tests: sign loop

/// Element whose weight grows by `per_code` a code, weak below the target
fn weak_below(per_code: f64, target: f64) -> impl FnMut(u32) -> bool {
    move |c| per_code * f64::from(c) < target
}

#[test]
fn sign_loop_from_mid_code_to_a_target_inside() {
    // Move up to the first code at or above the target, then down to the first below it
    let (code, saturated, steps) = sign_loop(128, 255, weak_below(0.3, 42.1));
    eprintln!("mid-code up: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (141, false, 13));
    let (code, saturated, steps) = sign_loop(128, 255, weak_below(0.3, 30.05));
    eprintln!("mid-code down: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (100, false, 28));
}

#[test]
fn sign_loop_from_either_end_with_the_target_inside() {
    let (code, saturated, steps) = sign_loop(0, 255, weak_below(0.3, 10.0));
    eprintln!("from code 0: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (34, false, 34));
    let (code, saturated, steps) = sign_loop(255, 255, weak_below(0.3, 70.0));
    eprintln!("from the top code: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (233, false, 22));
}

#[test]
fn sign_loop_saturates_out_of_range() {
    // Target below code 0 and above the top code
    let (code, saturated, steps) = sign_loop(128, 255, weak_below(0.3, -1.0));
    eprintln!("target below: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (0, true, 128));
    let (code, saturated, steps) = sign_loop(128, 255, weak_below(0.3, 0.3 * 255.0 + 1.0));
    eprintln!("target above: code {code}, saturated {saturated}, {steps} steps");
    assert_eq!((code, saturated, steps), (255, true, 127));
}

#[test]
fn sign_loop_stops_within_the_step_bound() {
    // A weak() that never flips on a range longer than the bound
    let mut calls = 0u32;
    let (code, saturated, steps) = sign_loop(0, 10 * STEP_BOUND, |_| {
        calls += 1;
        true
    });
    eprintln!("never flips: code {code}, saturated {saturated}, {steps} steps, {calls} calls");
    assert!(saturated);
    assert_eq!(steps, STEP_BOUND);
    assert_eq!(code, STEP_BOUND);
    assert!(calls <= STEP_BOUND + 1);

    // Downwards as well
    let (code, saturated, steps) = sign_loop(10 * STEP_BOUND, 10 * STEP_BOUND, |_| false);
    eprintln!("never flips downwards: code {code}, saturated {saturated}, {steps} steps");
    assert!(saturated && steps == STEP_BOUND && code == 9 * STEP_BOUND);
}

// Unit tests: linearity

fn curve_from_steps(steps: &[f64]) -> Vec<f64> {
    let mut curve = vec![0.0];
    for s in steps {
        curve.push(curve.last().unwrap() + s);
    }
    curve
}

#[test]
fn linearity_picks_the_worst_dnl_in_both_orders() {
    // Steps sum to 8, so the endpoint LSB is 1: +0.5 early, -0.3 late, and the reverse
    let early = [1.0, 1.5, 1.0, 1.0, 1.0, 1.0, 0.8, 0.7];
    let late: Vec<f64> = early.iter().rev().copied().collect();
    let first = linearity(&curve_from_steps(&early));
    let second = linearity(&curve_from_steps(&late));
    eprintln!("big step early: {first:?}; big step late: {second:?}");
    assert!((first.dnl_lsb - 0.5).abs() < 1e-12 && first.dnl_code == 1);
    assert!((second.dnl_lsb - 0.5).abs() < 1e-12 && second.dnl_code == 6);

    // A falling step larger in size than the rising one, in both orders
    let falling = [1.0, 1.2, 1.0, 1.0, 1.0, 1.0, 1.1, 0.7];
    let rising: Vec<f64> = falling.iter().rev().copied().collect();
    let third = linearity(&curve_from_steps(&falling));
    let fourth = linearity(&curve_from_steps(&rising));
    eprintln!("falling step late: {third:?}; falling step early: {fourth:?}");
    assert!((third.dnl_lsb - 0.3).abs() < 1e-12 && third.dnl_code == 7);
    assert!((fourth.dnl_lsb - 0.3).abs() < 1e-12 && fourth.dnl_code == 0);
}

#[test]
fn linearity_picks_the_worst_inl_in_both_orders() {
    // INL of +0.4 at code 2 and -0.25 at code 6, then mirrored
    let first = linearity(&[0.0, 1.0, 2.4, 3.0, 4.0, 5.0, 5.75, 7.0, 8.0]);
    let second = linearity(&[0.0, 1.0, 1.75, 3.0, 4.0, 5.0, 6.4, 7.0, 8.0]);
    eprintln!("big INL early: {first:?}; big INL late: {second:?}");
    assert!((first.inl_lsb - 0.4).abs() < 1e-12 && first.inl_code == 2);
    assert!((second.inl_lsb - 0.4).abs() < 1e-12 && second.inl_code == 6);
}

#[test]
fn linearity_of_an_ideal_curve_is_zero() {
    let curve: Vec<f64> = (0..1024).map(|k| 5e-6 + 1.5e-7 * f64::from(k)).collect();
    let ideal = linearity(&curve);
    eprintln!("ideal curve: {ideal:?}");
    assert!(ideal.dnl_lsb < 1e-9 && ideal.inl_lsb < 1e-9);
}

// Unit tests: yield chance

#[test]
fn at_least_hand_values() {
    let cases = [(1.0, 1.0), (0.95, 0.6767), (0.99, 0.9925)];
    for (p, expected) in cases {
        let chance = at_least(p, 38, 40);
        eprintln!("at least 38 of 40 at p = {p}: {chance:.6}");
        assert!((chance - expected).abs() < 5e-5, "p = {p}: {chance} against {expected}");
    }

    // Hand sum at p = 0.95: 40 passes, 39 and 38
    let p: f64 = 0.95;
    let q = 1.0 - p;
    let hand = p.powi(40) + 40.0 * p.powi(39) * q + 780.0 * p.powi(38) * q * q;
    assert!((at_least(p, 38, 40) - hand).abs() < 1e-12);
}

#[test]
fn at_least_is_monotonic_in_p() {
    let mut last = 0.0;
    for i in 0..=1000 {
        let p = f64::from(i) / 1000.0;
        let chance = at_least(p, 38, 40);
        assert!(chance >= last, "chance falls from {last} to {chance} at p = {p}");
        assert!((0.0..=1.0).contains(&chance));
        last = chance;
    }
    eprintln!("at least 38 of 40 rises from 0 to {last} over p = 0 to 1");
}

// Unit tests: trim ratio

#[test]
fn trim_ratio_edges() {
    let (range, codes) = (20.0, 255);
    let edge = 2.0 * range / f64::from(codes) * 1.05;
    let below = trim_ratio(range, edge * (1.0 - 1e-6), codes);
    let above = trim_ratio(range, edge * (1.0 + 1e-6), codes);
    eprintln!("step at {edge:.6} LSB edge: just below {below:?}, just above {above:?}");
    assert!(below.is_err(), "a step just below 2X/255 x 1.05 must be refused");
    let ratio = above.expect("a step just above 2X/255 x 1.05 must be accepted");
    assert!((ratio - 0.05).abs() < 1e-4);

    // Cap at 1
    let capped = trim_ratio(range, 2.0 * range / f64::from(codes) * 3.0, codes).unwrap();
    let uncapped = trim_ratio(range, 2.0 * range / f64::from(codes) * 1.5, codes).unwrap();
    eprintln!("ratio at three times the mean step {capped}, at 1.5 times {uncapped}");
    assert_eq!(capped, 1.0);
    assert!((uncapped - 0.5).abs() < 1e-12);
}

// Unit tests: Gaussian draws

#[test]
fn gaussian_repeats_and_differs_by_seed() {
    let draws = |seed: u64| -> Vec<f64> {
        let mut g = Gaussian::new(seed);
        (0..1000).map(|_| g.next()).collect()
    };
    let first = draws(1);
    assert_eq!(first, draws(1), "the same seed must repeat");
    let other = draws(2);
    let same = first.iter().zip(&other).filter(|(a, b)| a == b).count();
    eprintln!("seeds 1 and 2: {same} of 1000 draws equal");
    assert_eq!(same, 0, "another seed must differ");
}

#[test]
fn gaussian_mean_and_sigma() {
    let n = 100_000;
    let mut g = Gaussian::new(7);
    let values: Vec<f64> = (0..n).map(|_| g.next()).collect();
    let mean = values.iter().sum::<f64>() / n as f64;
    let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (n - 1) as f64).sqrt();
    eprintln!("{n} draws: mean {mean:+.5}, sigma {sigma:.5}");
    assert!(mean.abs() < 0.01, "mean {mean}");
    assert!((sigma - 1.0).abs() < 0.01, "sigma {sigma}");
}

// Unit tests: limits and corners files

#[test]
fn limits_complete_file_parses() {
    let text = case_text("limits_complete.toml");
    let limits = Limits::parse(&text).expect("complete limits");
    let corners = Corners::parse(&text, "dnl").expect("complete corners");
    eprintln!("complete file: {limits:?}, {} cases", corners.cases().len());
    assert_eq!(limits, Limits::for_dac("adc10").expect("adc10 limits"));
    assert_eq!(corners.cases().len(), 27);
}

#[test]
fn limits_missing_row_is_refused() {
    let text = case_text("limits_missing_row.toml");
    let error = Limits::parse(&text).expect_err("a missing trim_step row");
    eprintln!("missing trim_step row: {error}");
    assert!(error.contains("trim_step"));

    // The dnl row also carries the grid that Corners reads
    let text = case_text("limits_missing_dnl_row.toml");
    let limits = Limits::parse(&text).expect_err("a missing dnl row");
    let corners = Corners::parse(&text, "dnl").expect_err("a missing dnl row");
    eprintln!("missing dnl row: limits {limits}; corners {corners}");
    assert!(limits.contains("dnl") && corners.contains("dnl"));
}

#[test]
fn limits_missing_bound_is_refused() {
    let text = case_text("limits_missing_bound.toml");
    let error = Limits::parse(&text).expect_err("a row without its bound");
    eprintln!("trim_step without max: {error}");
    assert!(error.contains("trim_step") && error.contains("max"));

    let text = case_text("limits_missing_grid.toml");
    let error = Corners::parse(&text, "dnl").expect_err("a dnl row without its grid");
    eprintln!("dnl without grid: {error}");
    assert!(error.contains("grid"));
}

#[test]
fn limits_unknown_resistor_corner_is_refused() {
    let text = case_text("limits_unknown_res.toml");
    let error = Corners::parse(&text, "dnl").expect_err("an unknown resistor corner");
    eprintln!("unknown resistor corner: {error}");
    assert!(error.contains("unknown resistor corner") && error.contains("slow"));
}

// Unit tests: missing build products

#[test]
fn missing_build_is_refused() {
    let empty = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer_cases/empty_build");
    let _ = std::fs::remove_dir_all(&empty);
    std::fs::create_dir_all(&empty).expect("empty build folder");
    let error = check_built(&empty).expect_err("an empty build folder");
    eprintln!("empty build: {error}");
    assert!(error.contains("run make views first") && error.contains("sizing.toml"));

    let garbled = Sizing::read(&case_path("sizing_garbled.toml")).expect_err("a cut-off sizing file");
    eprintln!("cut-off sizing: {garbled}");
    let missing = Sizing::read(&empty.join("adc10/sizing.toml")).expect_err("no sizing file");
    assert!(missing.contains("cannot read"));
}

#[test]
fn model_gates_match_the_device_table() {
    // The sizer's gate positions name the device table's columns
    let setup = Setup::read();
    let case = setup.case("tt", 27.0, 1.8);
    let model = setup.model(&case, true);
    let g = Fingers { nmos: 2, pmos: 3 };
    let row = setup.kit.devices.row(&case).expect("device row");
    for (position, table) in [
        (Position::Low, devices::Position::Low),
        (Position::Mid, devices::Position::Mid),
        (Position::High, devices::Position::High),
    ] {
        let sizer = model.ohms.gate(g, position);
        let from_table = row.gate_ohm(g.nmos, g.pmos, table);
        assert!((sizer - from_table).abs() < 1e-9 * from_table, "{position:?}: {sizer} against {from_table}");
    }
}

// The drawn wiring sits in series with the whole element, each layer at its own scale
#[test]
fn wiring_is_in_series_at_every_code() {
    let setup = Setup::read();
    let sized = setup.sizing.design.network.trimmed[0].clone();
    let mut wired = sized.clone();
    wired.wiring.push(WirePart { layer: WireLayer::Met1, ohm: 150.0 });
    wired.wiring.push(WirePart { layer: WireLayer::Via1, ohm: 10.0 });

    // Check each case: as extracted (no coefficients) and with the card's corner values and coefficients
    let cases = [(setup.case("tt", 27.0, 1.8), false), (setup.case("fast", 125.0, 1.62), true), (setup.case("slow", -40.0, 1.98), true)];
    for (case, with_coefficients) in cases {
        let model = setup.model(&case, with_coefficients);
        let expected = if with_coefficients {
            let scale = |layer: WireLayer| {
                let at = setup.kit.wire_card(case.res).value(layer);
                let dt = case.temp_c - at.tref_c;
                at.ohm * (1.0 + at.tc1 * dt + at.tc2 * dt * dt) / setup.kit.wire_card(ResCorner::Nominal).value(layer).ohm
            };
            150.0 * scale(WireLayer::Met1) + 10.0 * scale(WireLayer::Via1)
        } else {
            160.0
        };
        let (a, b) = (element_ohms(&sized, &model), element_ohms(&wired, &model));

        // The same element with R_C1 longer by the wiring, its off branches on their tangents at its own bank voltage
        let positions = if sized.gates_at_rail { (Position::High, Position::Low) } else { (Position::Mid, Position::Mid) };
        let gates: Vec<_> =
            sized.branches.iter().map(|br| (model.ohms.gate_off(br.gate, positions.0), model.ohms.gate_off(br.gate, positions.1))).collect();
        let longer = TrimmedOhms::new(a.rc1 + expected, a.rc2, a.branches.clone(), (a.switch_high, a.switch_low), a.wire, a.half_v, &gates);
        let mut leak_share: f64 = 0.0;
        for code in 0..256u32 {
            for high in [true, false] {
                let (with, by_rc1) = (b.total(code, high), longer.total(code, high));
                assert!(
                    (with - by_rc1).abs() < 1e-9 * by_rc1,
                    "{}: code {code}, high {high}: {with} ohm with the wiring, {by_rc1} ohm with R_C1 longer by {expected} ohm",
                    case.label()
                );
                leak_share = leak_share.max((b.total(code, high) - a.total(code, high) - expected).abs());
            }
        }

        // Check the plain sum where no gate leaks: the wiring adds its own resistance
        let tight = vec![(OffCurrent::NONE, OffCurrent::NONE); gates.len()];
        let plain = |o: &TrimmedOhms| TrimmedOhms::new(o.rc1, o.rc2, o.branches.clone(), (o.switch_high, o.switch_low), o.wire, o.half_v, &tight);
        let (c, d) = (plain(&a), plain(&b));
        for code in 0..256u32 {
            for high in [true, false] {
                let added = d.total(code, high) - c.total(code, high);
                assert!((added - expected).abs() < 1e-6, "{}: code {code}, high {high}: the wiring adds {added} ohm, not {expected}", case.label());
            }
        }
        eprintln!(
            "{}: 150 ohm of met1 and 10 ohm of via1 add {expected:.2} ohm at all 256 codes in series with R_C1; \
             the off gates' leakage moves the element's resistance by up to {leak_share:.4} ohm more",
            case.label()
        );
    }

    // A weaker element at mid-code: less swing than the same element without wiring
    let model = setup.model(&setup.case("tt", 27.0, 1.8), false);
    let (a, b) = (element_ohms(&sized, &model), element_ohms(&wired, &model));
    let swing = |o: &TrimmedOhms| 1.0 / o.total(128, true) + 1.0 / o.total(128, false);
    let ratio = swing(&b) / swing(&a);
    eprintln!("MSB with 160 ohm more wiring: mid-code swing {ratio:.5} of the sized one");
    assert!(ratio < 1.0 && ratio > 0.99, "swing ratio {ratio}");
}

// The sizer draws R_C1 shorter by the drawn wiring and sizes again until it settles
#[test]
fn drawn_wiring_settles_and_shortens_rc1() {
    let setup = Setup::read();
    let design = &setup.sizing.design;
    let (unit, rows) = (design.unit_ohm, design.trim_rows);
    let plain = setup.sizer().design(unit, rows).expect("design without wiring");

    // A drawing whose wiring grows with R_C1's length, as a longer strip needs a longer riser
    let passes = std::sync::atomic::AtomicUsize::new(0);
    let drawn = |d: &cumin_ladder::sizer::Design| -> Result<Vec<Vec<WirePart>>, String> {
        passes.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        Ok(d.network
            .trimmed
            .iter()
            .map(|t| vec![WirePart { layer: WireLayer::Met1, ohm: 100.0 + 0.5 * t.rc1.length_um }, WirePart { layer: WireLayer::Via1, ohm: 5.0 }])
            .collect())
    };
    let sizer = Sizer { wiring: Some(&drawn), ..setup.sizer() };
    let wired = sizer.design(unit, rows).expect("design with the drawn wiring");
    let count = passes.load(std::sync::atomic::Ordering::Relaxed);
    let model = setup.model(&setup.case("tt", 27.0, 1.8), false);
    for (a, b) in plain.network.trimmed.iter().zip(&wired.network.trimmed) {
        let wiring: f64 = b.wiring.iter().map(|p| p.ohm).sum();
        let expected = 105.0 + 0.5 * b.rc1.length_um;
        let (oa, ob) = (element_ohms(a, &model), element_ohms(b, &model));
        eprintln!(
            "{}: wiring {wiring:.2} ohm, R_C1 {:.1} against {:.1} ohm, mid-code element {:.1} against {:.1} ohm, {count} drawings",
            b.name, ob.rc1, oa.rc1, ob.total(128, true), oa.total(128, true)
        );
        // The design keeps the wiring of its own drawing
        assert!((wiring - expected).abs() < 1e-9, "{}: wiring {wiring} against {expected}", b.name);
        // The element without its wiring is shorter by the wiring at mid-code, within one trim step of the element
        let shorter = oa.total(128, true) - (ob.total(128, true) - ob.wire);
        let step = oa.total(128, true) * setup.config.dac.sizing.step_lsb / b.weight_lsb;
        assert!((shorter - wiring).abs() < step, "{}: element shorter by {shorter:.1} ohm for {wiring:.1} ohm of wiring (step {step:.1} ohm)", b.name);
    }
    assert!((2..=cumin_ladder::sizer::WIRING_PASSES).contains(&count), "{count} drawings");

    // A drawing whose wiring swings by more than a trim step of every element, and one that leaves an element out, are refused
    let swings = std::sync::atomic::AtomicUsize::new(0);
    let unsettled = |d: &cumin_ladder::sizer::Design| -> Result<Vec<Vec<WirePart>>, String> {
        let k = swings.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let ohm = if k % 2 == 0 { 300.0 } else { 0.0 };
        Ok(d.network.trimmed.iter().map(|_| vec![WirePart { layer: WireLayer::Met2, ohm }]).collect())
    };
    let error = Sizer { wiring: Some(&unsettled), ..setup.sizer() }.design(unit, rows).expect_err("unsettled wiring");
    eprintln!("refused: {error}");
    assert!(error.contains("does not settle"), "{error}");
    let short = |d: &cumin_ladder::sizer::Design| -> Result<Vec<Vec<WirePart>>, String> {
        Ok(d.network.trimmed.iter().skip(1).map(|_| Vec::new()).collect())
    };
    let error = Sizer { wiring: Some(&short), ..setup.sizer() }.design(unit, rows).expect_err("two elements of three");
    eprintln!("refused: {error}");
    assert!(error.contains("not 3"), "{error}");
}
