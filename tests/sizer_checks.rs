// Cross-checks of the sizer's figures

use std::path::{Path, PathBuf};

use cumin_ladder::configs;
use cumin_ladder::corners::{Case, Corners};
use cumin_ladder::devices;
use cumin_ladder::layout::array::{self, ArrayPlan};
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::rules;
use cumin_ladder::sizer::model::{CaseModel, Currents, Fingers, Nominal, Position, Replay, Strip, TrimmedElement};
use cumin_ladder::sizer::{self, Kit, Sizing, area, design, montecarlo};

/// Seed of the ngspice runs; the tt and ss sections draw no random numbers
const SEED: u64 = 1;

/// Drop across each resistor network of the operating point, in V
const NETWORK_V: f64 = 0.05;

/// Build folder of `make views`, refused when any input is missing
fn build() -> PathBuf {
    let build = Path::new(env!("CARGO_MANIFEST_DIR")).join("build");
    for file in ["kit/matching.toml", "kit/devices_switch.toml", "adc10/sizing.toml"] {
        let path = build.join(file);
        assert!(path.is_file(), "{} is missing: run make views first", path.display());
    }
    build
}

fn sizing() -> Sizing {
    Sizing::read(&build().join("adc10/sizing.toml")).unwrap_or_else(|e| panic!("{e} (run make views first)"))
}

fn kit() -> Kit {
    Kit::read(&build().join("kit")).unwrap_or_else(|e| panic!("{e} (run make views first)"))
}

fn pdk_root() -> PathBuf {
    ngspice::pdk_root().expect("PDK_ROOT must point at the kit")
}

fn cases() -> Vec<Case> {
    Corners::for_dac("adc10").expect("adc10 corners").cases()
}

fn case(corner: &str, temp_c: f64, vdd: f64) -> Case {
    cases()
        .into_iter()
        .find(|c| c.corner == corner && c.temp_c == temp_c && c.vdd == vdd)
        .unwrap_or_else(|| panic!("no case {corner} {temp_c}C {vdd}V"))
}

fn model(kit: &Kit, case: &Case, body_tc: bool) -> CaseModel {
    kit.models(std::slice::from_ref(case), body_tc).expect("case model").remove(0)
}

/// Run folder of one test under target/
fn folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer_checks").join(name)
}

/// Relative difference of a figure from its reference
fn off(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

/// Append a source and `parallel` strings of `series` equal strips from NAME_top to 0 V, body at 0 V
fn strip_network(deck: &mut String, name: &str, strip: &Strip, series: u32, parallel: u32) {
    deck.push_str(&format!(
        "\n* {name}: {parallel} strings of {series} strips of {} x {} um\n",
        strip.width_um, strip.length_um
    ));
    deck.push_str(&format!("V{name} {name}_top 0 {NETWORK_V}\n"));
    for p in 0..parallel {
        let mut upper = format!("{name}_top");
        for s in 0..series {
            let lower = if s + 1 == series { "0".to_string() } else { format!("{name}_{p}_{s}") };
            deck.push_str(&format!(
                "X{name}_{p}_{s} {upper} {lower} 0 {} l={}\n",
                strip.width().device(),
                strip.length_um
            ));
            upper = lower;
        }
    }
}

/// Series-parallel network of equal strips, by hand
fn grid_by_hand(model: &CaseModel, strip: &Strip, series: u32, parallel: u32) -> f64 {
    model.strip(strip, 0.0) * f64::from(series) / f64::from(parallel)
}

/// String of a bank branch, by hand: its segments in series, its copies in parallel
fn branch_string_by_hand(model: &CaseModel, segments: &[Strip], copies: u32) -> f64 {
    segments.iter().map(|s| model.strip(s, 0.0)).sum::<f64>() / f64::from(copies)
}

/// Gate in the high state of its element, by hand
fn gate_high_by_hand(model: &CaseModel, element: &TrimmedElement, gate: Fingers) -> f64 {
    let o = &model.ohms;
    let (n, p) = if element.gates_at_rail { (o.n_high, o.p_high) } else { (o.n_mid, o.p_mid) };
    1.0 / (f64::from(gate.nmos) / n + f64::from(gate.pmos) / p)
}

/// Trimmed element from the vdd rail to VG at a trim code, by hand
fn trimmed_high_by_hand(model: &CaseModel, element: &TrimmedElement, code: u32) -> f64 {
    let rc1 = grid_by_hand(model, &element.rc1, element.rc1_series(), element.rc1_grid);
    let rc2 = grid_by_hand(model, &element.rc2, element.rc2_series(), element.rc2_grid);
    let mut g = 1.0 / rc2;
    for (i, b) in element.branches.iter().enumerate() {
        if code >> i & 1 == 1 {
            g +=
                1.0 / (branch_string_by_hand(model, &b.segments, b.copies) + gate_high_by_hand(model, element, b.gate));
        }
    }
    model.ohms.p_high / f64::from(element.switch.pmos) + 1.0 / g + rc1
}

/// Current that the off gates of a trimmed element add into VG in the high state, by hand
///
/// The off branches carry their current across the bank, a source in parallel
/// with it, so a share R_bank / (R_bank + R_series) of it reaches VG. Each
/// branch's current is taken at the bank's voltage without it, which leaves
/// out a part of the order of the square of its share of the element's current.
fn leak_into_vg_by_hand(model: &CaseModel, element: &TrimmedElement, code: u32, wiring: f64) -> f64 {
    let half = model.case.vdd / 2.0;
    let total = trimmed_high_by_hand(model, element, code) + wiring;
    let rc1 = grid_by_hand(model, &element.rc1, element.rc1_series(), element.rc1_grid);
    let series = model.ohms.p_high / f64::from(element.switch.pmos) + rc1 + wiring;
    let bank = total - series;
    let bank_v = half * bank / total;
    let position = if element.gates_at_rail { Position::High } else { Position::Mid };
    let leak: f64 = element
        .branches
        .iter()
        .enumerate()
        .filter(|(i, _)| code >> i & 1 == 0)
        .map(|(_, b)| model.ohms.gate_off(b.gate, position).in_series(bank_v, branch_string_by_hand(model, &b.segments, b.copies)).0)
        .sum();
    leak * bank / total
}

#[test]
fn element_resistance_matches_an_operating_point() {
    let sizing = sizing();
    let kit = kit();
    let net = &sizing.design.network;
    let tt = case("tt", 27.0, 1.8);
    let m = model(&kit, &tt, false);

    // Pick the networks
    let msb = &net.trimmed[0];
    let narrowest =
        msb.branches.iter().flat_map(|b| b.segments.iter()).map(|s| s.width_um).fold(f64::INFINITY, f64::min);
    let (branch_index, branch) = msb
        .branches
        .iter()
        .enumerate()
        .find(|(_, b)| b.segments[0].width_um == narrowest)
        .expect("a branch of the narrowest width");
    let segment = branch.segments[0];
    let unit = &net.untrimmed[0];
    eprintln!(
        "R_C1 {} x {} of {} x {} um, segment of branch {branch_index} {} x {} um, {} {} x {} of {} x {} um",
        msb.rc1_series(),
        msb.rc1_grid,
        msb.rc1.width_um,
        msb.rc1.length_um,
        segment.width_um,
        segment.length_um,
        unit.name,
        unit.series,
        unit.parallel,
        unit.unit.width_um,
        unit.unit.length_um
    );
    assert_eq!(unit.name, "msb3");
    assert_eq!((unit.series, unit.parallel), (2, 2));

    // Sizer's model at tt, 27 C, without the body coefficient
    let sizer_rc1 = design::element_ohms(msb, &m).rc1;
    let sizer_segment = m.strip(&segment, 0.0);
    let sizer_unit = net.resolve(&m, &mut Nominal).fixed[0].0;

    // Operating point of the same networks
    let pdk = pdk_root();
    let mut deck = format!(
        "* Sized MSB R_C1, bank segment and MSB-3 element at tt, 27 C\n{}\n.temp 27\n",
        ngspice::kit_section(&pdk, "tt").unwrap()
    );
    strip_network(&mut deck, "rc1", &msb.rc1, msb.rc1_series(), msb.rc1_grid);
    strip_network(&mut deck, "seg", &segment, 1, 1);
    strip_network(&mut deck, "unit", &unit.unit, unit.series, unit.parallel);
    deck.push_str("\n.control\nop\n");
    for name in ["rc1", "seg", "unit"] {
        deck.push_str(&format!("let r_{name} = -v({name}_top) / i(v{name})\necho \"r_{name} = $&r_{name}\"\n"));
    }
    deck.push_str(".endc\n\n.end\n");
    let run = Run::new(&folder("element_op"), SEED).unwrap();
    eprintln!("running the operating point in {}", run.folder.display());
    let output = run.simulate(&pdk, &deck).unwrap();
    let sim = ngspice::figures(&output, &["r_rc1", "r_seg", "r_unit"]).unwrap();

    // Compare within 0.1%
    for ((name, sizer_ohm), sim_ohm) in
        [("R_C1", sizer_rc1), ("segment", sizer_segment), ("msb3", sizer_unit)].iter().zip(&sim)
    {
        let d = off(*sizer_ohm, *sim_ohm);
        eprintln!("{name:>8}: sizer {sizer_ohm:.2} ohm, ngspice {sim_ohm:.2} ohm, off by {:.4}%", d * 100.0);
        assert!(d < 1e-3, "{name}: sizer {sizer_ohm} ohm against ngspice {sim_ohm} ohm");
    }

    // Unit element against the unit resistance
    let d = off(sizer_unit, sizing.design.unit_ohm);
    eprintln!("msb3 {sizer_unit:.1} ohm against unit_ohm {:.1} ohm, off by {:.4}%", sizing.design.unit_ohm, d * 100.0);
    assert!(d < 1e-3);

    // Bank against the split of R_C2 and the bank for the drawn range
    let config = configs::adc10::config();
    let spec = &config.dac;
    let codes = (1u32 << spec.trim_bits) - 1;
    let range = sizing.design.design_range_lsb[0];
    let ratio = design::trim_ratio(range, spec.sizing.step_lsb, codes).unwrap();
    let element_ohm = spec.binary_ohm(sizing.design.unit_ohm, 0);
    let low = element_ohm * msb.weight_lsb / (msb.weight_lsb - range);
    let high = element_ohm * msb.weight_lsb / (msb.weight_lsb + range);
    let rc2_target = (low - high) * (1.0 + ratio) / ratio;
    let g0 = ratio / rc2_target / f64::from(codes);
    let o = &m.ohms;
    let gate_mean = |g: Fingers| (o.gate(g, Position::High) + o.gate(g, Position::Low)) / 2.0;
    let string_target = 1.0 / (g0 * f64::from(1u32 << branch_index)) - gate_mean(branch.gate);
    let segment_target = string_target * f64::from(branch.copies) / branch.segments.len() as f64;
    let rc2 = grid_by_hand(&m, &msb.rc2, msb.rc2_series(), msb.rc2_grid);
    let d_rc2 = off(rc2, rc2_target);
    let d_segment = off(sizer_segment, segment_target);
    eprintln!("R_C2 {rc2:.1} ohm against {rc2_target:.1} ohm for +-{range:.2} LSB, off by {:.4}%", d_rc2 * 100.0);
    eprintln!("segment {sizer_segment:.1} ohm against {segment_target:.1} ohm, off by {:.4}%", d_segment * 100.0);
    assert!(d_rc2 < 1e-3);
    assert!(d_segment < 1e-3);

    // R_C1 sets the mid-code element, with its wiring, to its weight plus the share of an untrimmed switch
    let leg = 2.0 * m.strip(&net.ladder.unit, 0.0);
    let fraction = (o.switch(net.ladder.switch, true) + o.switch(net.ladder.switch, false)) / 2.0 / leg;
    let switch_mean = (o.switch(msb.switch, true) + o.switch(msb.switch, false)) / 2.0;
    let mid = 1u32 << (spec.trim_bits - 1);
    let bank_mid = trimmed_high_by_hand(&m, msb, mid) - o.switch(msb.switch, true) - sizer_rc1;
    let wiring: f64 = msb.wiring.iter().map(|p| p.ohm).sum();
    let rc1_target = element_ohm * (1.0 + fraction) - switch_mean - bank_mid - wiring;
    let d = off(sizer_rc1, rc1_target);
    eprintln!(
        "R_C1 {sizer_rc1:.1} ohm against {rc1_target:.1} ohm (element {element_ohm:.1}, switch share {fraction:.5}, bank at mid-code {bank_mid:.1}, wiring {:.1}), off by {:.4}%",
        wiring,
        d * 100.0
    );
    assert!(d < 1e-3);
}

/// Current from VREFP into the ladder, by a Thevenin reduction from the termination up
///
/// Leg k joins node k (the top leg joins VG), series k joins node k to k + 1 and
/// node bits - 1 is VG, held at vdd/2.
struct LadderByHand {
    vdd: f64,
    bits: usize,
    leg: f64,
    series: f64,
    termination: f64,
    switch_high: f64,
    switch_low: f64,
    termination_switch: f64,
}

impl LadderByHand {
    fn reference(&self, code: u32) -> f64 {
        let vg = self.vdd / 2.0;
        let leg = |k: usize| {
            if code >> k & 1 == 1 { (self.vdd, self.leg + self.switch_high) } else { (0.0, self.leg + self.switch_low) }
        };

        // Reduce each node with everything below it
        let mut e = 0.0;
        let mut r = self.termination + self.termination_switch;
        let mut below = Vec::new();
        for k in 0..self.bits - 1 {
            let (v, r_leg) = leg(k);
            let g = 1.0 / r + 1.0 / r_leg;
            e = (e / r + v / r_leg) / g;
            r = 1.0 / g;
            below.push((e, r));
            r += self.series;
        }

        // Back-substitute the node voltages from VG down
        let mut node = vec![0.0; self.bits];
        node[self.bits - 1] = vg;
        for k in (0..self.bits - 1).rev() {
            let (e, r) = below[k];
            let up = (e - node[k + 1]) / (r + self.series);
            node[k] = e - r * up;
        }

        // Legs that are high draw from VREFP
        (0..self.bits)
            .filter(|&k| code >> k & 1 == 1)
            .map(|k| (self.vdd - node[k]) / (self.leg + self.switch_high))
            .sum()
    }
}

#[test]
fn worst_reference_current_by_hand() {
    let sizing = sizing();
    let kit = kit();
    let net = &sizing.design.network;
    let tt = case("tt", 27.0, 1.8);
    let m = model(&kit, &tt, true);
    let figures = sizing.cases.iter().find(|c| c.case == tt.label()).expect("sizing has the typical case");
    assert!(figures.body_tc);
    let trims = &figures.trim_codes;
    eprintln!("{}: trim codes {trims:?}", tt.label());

    // Binary part: every element high
    let half = tt.vdd / 2.0;
    let o = &m.ohms;
    let mut binary = 0.0;
    for (t, &code) in net.trimmed.iter().zip(trims) {
        let wiring: f64 = t.wiring.iter().map(|p| p.ohm * m.wire_scale[p.layer.index()]).sum();
        let r = trimmed_high_by_hand(&m, t, code) + wiring;
        let leak = leak_into_vg_by_hand(&m, t, code, wiring);
        eprintln!(
            "  {:>9}: {r:.1} ohm at code {code} with {wiring:.0} ohm of wiring, {:.3} uA and {:.3} pA from the off gates",
            t.name,
            half / r * 1e6,
            leak * 1e12
        );
        binary += half / r + leak;
    }
    for e in net.untrimmed.iter().chain(std::iter::once(&net.redundant)) {
        let r = grid_by_hand(&m, &e.unit, e.series, e.parallel) + o.p_high / f64::from(e.switch.pmos);
        eprintln!("  {:>9}: {r:.1} ohm, {:.3} uA", e.name, half / r * 1e6);
        binary += half / r;
    }

    // Ladder at every code
    let unit = m.strip(&net.ladder.unit, 0.0);
    let ladder = LadderByHand {
        vdd: tt.vdd,
        bits: net.ladder.bits as usize,
        leg: 2.0 * unit,
        series: unit,
        termination: 2.0 * unit,
        switch_high: o.p_high / f64::from(net.ladder.switch.pmos),
        switch_low: o.n_low / f64::from(net.ladder.switch.nmos),
        termination_switch: o.n_low / f64::from(net.ladder.switch.nmos),
    };
    let ladder_top = (1u32 << ladder.bits) - 1;
    let binary_bits = net.trimmed.len() + net.untrimmed.len() + 1;
    let all_ones = (1u32 << (binary_bits + ladder.bits)) - 1;
    // Search every ladder code, because the all-ones code is not the largest: a low
    // leg pulls the ladder nodes down, so the high legs beside it draw more from VREFP
    let by_hand = |l: u32| binary + ladder.reference(l);
    let (hand_code, hand_worst) = (0..=ladder_top)
        .map(|l| (all_ones & !ladder_top | l, by_hand(l)))
        .fold((0, f64::NEG_INFINITY), |best, x| if x.1 > best.1 { x } else { best });
    let hand_all_ones = by_hand(ladder_top);
    eprintln!(
        "by hand: binary {:.3} uA; all ones ({all_ones}) {:.3} uA; largest at code {hand_code} (ladder {:06b}) {:.3} uA",
        binary * 1e6,
        hand_all_ones * 1e6,
        hand_code & ladder_top,
        hand_worst * 1e6
    );

    // Sizer at every code
    let dac = net.resolve(&m, &mut Nominal);
    let currents = Currents::new(&dac);
    let (worst, code) = sizer::worst_reference(&currents, trims);
    let states = vec![true; binary_bits];
    let sizer_all_ones = currents.reference(&states, ladder_top, trims);
    eprintln!(
        "sizer: all ones {:.3} uA; worst_reference at code {code} {:.3} uA; sizing iref_max_ua {:.3} uA at code {}",
        sizer_all_ones * 1e6,
        worst * 1e6,
        figures.iref_max_ua,
        figures.iref_code
    );
    eprintln!(
        "all ones is {:.2}% under the largest; sizer against hand: all ones {:.1e}, largest {:.1e}",
        (1.0 - hand_all_ones / hand_worst) * 100.0,
        off(sizer_all_ones, hand_all_ones),
        off(worst, hand_worst)
    );

    // Both sides take the same strips and fingers, so they agree far inside 0.1%
    assert!(off(sizer_all_ones, hand_all_ones) < 1e-9, "all ones: sizer {sizer_all_ones} A, hand {hand_all_ones} A");
    assert_eq!(code, hand_code, "worst_reference picks a code other than the largest by hand");
    assert!(off(worst, hand_worst) < 1e-9, "worst: sizer {worst} A, hand {hand_worst} A");

    // Sizing file within 0.1%
    assert!(off(figures.iref_max_ua, hand_worst * 1e6) < 1e-3);
    assert_eq!(figures.iref_code, hand_code);
}

#[test]
fn gate_on_resistance_against_ngspice() {
    let sizing = sizing();
    let kit = kit();
    let slow = case("slow", -40.0, 1.62);
    assert_eq!(slow.process, "ss");
    assert_eq!(slow.res, cumin_ladder::kit::ResCorner::High);
    let m = model(&kit, &slow, true);
    let pdk = pdk_root();
    let msb = &sizing.design.network.trimmed[0];
    let gate = msb.branches.last().expect("the MSB has a bank").gate;
    eprintln!("{} ({}): MSB top branch gate {} n + {} p fingers", slow.label(), slow.process, gate.nmos, gate.pmos);

    // Bank gate at each rail
    for (position, run_position, name) in
        [(Position::Low, devices::Position::Low, "low"), (Position::High, devices::Position::High, "high")]
    {
        let predicted = m.ohms.gate(gate, position);
        let simulated = devices::gate_on_resistance_op(
            &pdk,
            &folder(&format!("gate_{name}")),
            &slow,
            gate.nmos,
            gate.pmos,
            run_position,
            devices::SWITCH_FINGER_W_UM,
        )
        .unwrap();
        let d = off(predicted, simulated);
        eprintln!(
            "  gate at the {name} rail: sizer {predicted:.2} ohm, ngspice {simulated:.2} ohm, off by {:.2}%",
            d * 100.0
        );
        assert!(d < 0.05);
    }

    // Element switch: NMOS at the low rail and PMOS at the high rail, each one device
    let switch = msb.switch;
    let (n_upper, n_lower) = devices::Position::Low.terminals(slow.vdd);
    let (p_upper, p_lower) = devices::Position::High.terminals(slow.vdd);
    let deck = format!(
        "* MSB element switch devices, {label}
{lib}
.temp {temp}

Vdd vdd 0 {vdd}
Vna na 0 {n_upper}
Vnb nb 0 {n_lower}
Xn na vdd nb 0 sky130_fd_pr__nfet_01v8 w={wn} l={l} nf={nf_n}
Vpa pa 0 {p_upper}
Vpb pb 0 {p_lower}
Xp pa 0 pb vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf={nf_p}

.control
op
let n_ohm = (v(na) - v(nb)) / ((i(vnb) - i(vna)) / 2)
let p_ohm = (v(pa) - v(pb)) / ((i(vpb) - i(vpa)) / 2)
echo \"n_ohm = $&n_ohm\"
echo \"p_ohm = $&p_ohm\"
.endc

.end
",
        label = slow.label(),
        lib = ngspice::kit_section(&pdk, &slow.process).unwrap(),
        temp = slow.temp_c,
        vdd = slow.vdd,
        wn = f64::from(switch.nmos) * devices::SWITCH_FINGER_W_UM,
        wp = f64::from(switch.pmos) * devices::SWITCH_FINGER_W_UM,
        l = devices::FINGER_L_UM,
        nf_n = switch.nmos,
        nf_p = switch.pmos,
    );
    let run = Run::new(&folder("switch_op"), SEED).unwrap();
    eprintln!("  running the MSB switch in {}", run.folder.display());
    let output = run.simulate(&pdk, &deck).unwrap();
    let sim = ngspice::figures(&output, &["n_ohm", "p_ohm"]).unwrap();
    let predicted = [m.ohms.n_low / f64::from(switch.nmos), m.ohms.p_high / f64::from(switch.pmos)];
    assert_eq!(predicted[0], m.ohms.switch(switch, false));
    assert_eq!(predicted[1], m.ohms.switch(switch, true));
    for ((name, fingers), (p, s)) in
        [("NMOS low", switch.nmos), ("PMOS high", switch.pmos)].iter().zip(predicted.iter().zip(&sim))
    {
        let d = off(*p, *s);
        eprintln!(
            "  switch {name} ({fingers} fingers): sizer {p:.2} ohm, ngspice {s:.2} ohm, off by {:.2}%",
            d * 100.0
        );
        assert!(d < 0.05);
    }
}

#[test]
fn area_of_the_array_against_its_layout() -> Result<(), String> {
    let sizing = sizing();
    let config = configs::adc10::config();
    let length_nm = rules::snap_um(sizing.design.unit.length_um);
    let plan = ArrayPlan::new(&config.dac, length_nm)?;
    let (width, height) = area::array_box(&plan);
    let bbox = array::layout(&plan)?.bbox();
    let (drawn_width, drawn_height) = (f64::from(bbox.width()) / 1000.0, f64::from(bbox.height()) / 1000.0);
    eprintln!(
        "array of {} strips, {length_nm} nm: estimate {width:.3} x {height:.3} um, layout {drawn_width:.3} x {drawn_height:.3} um",
        plan.strips.len()
    );
    eprintln!("sizing area.array_um2 {:.3} um2, estimate {:.3} um2", sizing.area.array_um2, width * height);
    assert!(off(width, drawn_width) < 0.01, "width {width} um against the layout's {drawn_width} um");
    assert!(off(height, drawn_height) < 0.01, "height {height} um against the layout's {drawn_height} um");
    assert!(off(sizing.area.array_um2, width * height) < 1e-9);
    assert!(off(sizing.area.array_width_um, width) < 1e-9);
    assert!(off(sizing.area.array_height_um, height) < 1e-9);
    Ok(())
}

/// Ladder leg switch over its leg of two unit strips, from the card, by hand
fn leg_switch_fraction_by_hand(kit: &Kit, m: &CaseModel, unit: &Strip, switch: Fingers) -> f64 {
    let card = kit.card(m.case.res);
    let leg = 2.0 * card.resistance_at(unit.width(), unit.length_um, m.case.temp_c, true);
    let high = m.ohms.p_high / f64::from(switch.pmos);
    let low = m.ohms.n_low / f64::from(switch.nmos);
    high.max(low) / leg
}

#[test]
fn switch_fraction_by_hand() {
    let sizing = sizing();
    let kit = kit();
    let net = &sizing.design.network;
    let target = configs::adc10::config().dac.sizing.switch_fraction;

    // Worst case by hand over the 27 cases, and the sizer's figure there
    let models = kit.models(&cases(), true).unwrap();
    let by_hand: Vec<f64> =
        models.iter().map(|cm| leg_switch_fraction_by_hand(&kit, cm, &net.ladder.unit, net.ladder.switch)).collect();
    let worst = (0..models.len()).fold(0, |w, i| if by_hand[i] > by_hand[w] { i } else { w });
    let (m, hand) = (&models[worst], by_hand[worst]);
    let computed = sizer::switch_fraction(net, m);
    let d = off(computed, hand);
    eprintln!(
        "{}: leg switch {} n + {} p fingers, by hand {hand:.6}, sizer {computed:.6}, off by {:.4}%",
        m.case.label(),
        net.ladder.switch.nmos,
        net.ladder.switch.pmos,
        d * 100.0
    );
    assert!(d < 1e-9, "the sizer's worst switch is not the ladder leg's");

    // Every case within the target
    for (cm, &f) in models.iter().zip(&by_hand) {
        let printed = sizing.cases.iter().find(|c| c.case == cm.case.label()).expect("sizing has every case");
        eprintln!(
            "  {:>16}: leg by hand {f:.6}, sizing switch_fraction_max {:.6}",
            cm.case.label(),
            printed.switch_fraction_max
        );
        assert!(f <= target, "{}: leg switch fraction {f} over {target}", cm.case.label());
        assert!(printed.switch_fraction_max <= target);
    }

    // Worst over the printed cases
    let largest = sizing.cases.iter().map(|c| c.switch_fraction_max).fold(0.0, f64::max);
    let at = sizing.cases.iter().find(|c| c.switch_fraction_max == largest).unwrap();
    eprintln!("largest printed switch_fraction_max {largest:.6} at {}", at.case);
    assert!(
        off(computed, largest) < 1e-9,
        "sizer {computed} at {} against the largest printed {largest}",
        m.case.label()
    );
}

#[test]
fn yield_model_spread_against_its_analytic_sigma() {
    const SAMPLES: usize = 2000;
    const MC_SEED: u64 = 7;
    let sizing = sizing();
    let kit = kit();
    let net = &sizing.design.network;
    assert_eq!(kit.coefficient, sizing.coefficient);
    let tt = case("tt", 27.0, 1.8);
    let m = model(&kit, &tt, true);
    let index = 2;
    let mid = 1u32 << (configs::adc10::config().dac.trim_bits - 1);
    eprintln!(
        "{}: {} at code {mid} against {} + {}, {SAMPLES} samples, seed {MC_SEED}, coefficient {:.5} um",
        tt.label(),
        net.trimmed[index].name,
        net.untrimmed[0].name,
        net.redundant.name,
        kit.coefficient
    );
    assert_eq!(net.untrimmed.len(), 1);

    // Draw and resolve each sample
    let mut rng = montecarlo::Gaussian::new(MC_SEED);
    let mut errors = Vec::with_capacity(SAMPLES);
    for k in 0..SAMPLES {
        let draws = montecarlo::draw_sample(net, kit.coefficient, &mut rng);
        let dac = net.resolve(&m, &mut Replay { values: &draws, at: 0 });
        let c = Currents::new(&dac);
        errors.push((c.trimmed_swing(index, mid) - c.fixed_swing(0) - c.fixed_swing(1)) / c.lsb());
        if (k + 1) % 500 == 0 {
            eprintln!("  {} samples", k + 1);
        }
    }

    // Spread against the analytic sigma
    let n = errors.len() as f64;
    let mean = errors.iter().sum::<f64>() / n;
    let sigma = (errors.iter().map(|e| (e - mean).powi(2)).sum::<f64>() / (n - 1.0)).sqrt();
    let analytic = sizing.design.untrimmed_sigma_lsb[index];
    let d = off(sigma, analytic);
    eprintln!("mean {mean:+.4} LSB, sigma {sigma:.4} LSB, analytic {analytic:.4} LSB, off by {:.2}%", d * 100.0);
    assert!(d < 0.10);
}

#[test]
fn missing_inputs_are_refused() {
    let root = folder("inputs");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();

    // Missing sizing file
    let missing = Sizing::read(&root.join("missing/sizing.toml"));
    eprintln!("missing sizing: {:?}", missing.as_ref().err());
    assert!(missing.is_err());

    // Copy with a number replaced by text
    let text = std::fs::read_to_string(build().join("adc10/sizing.toml")).unwrap();
    let copy = root.join("copy.toml");
    std::fs::write(&copy, &text).unwrap();
    assert!(Sizing::read(&copy).is_ok(), "an unchanged copy must read");
    let line = text.lines().find(|l| l.starts_with("unit_ohm = ")).expect("a unit_ohm line");
    let garbled = root.join("garbled.toml");
    std::fs::write(&garbled, text.replacen(line, "unit_ohm = many", 1)).unwrap();
    let result = Sizing::read(&garbled);
    eprintln!("garbled sizing ({line:?} made text): {:?}", result.as_ref().err());
    assert!(result.is_err());

    // Missing kit folder
    let result = Kit::read(&root.join("nokit"));
    eprintln!("missing kit folder: {:?}", result.as_ref().err());
    assert!(result.is_err());
}

/// Off current of one PMOS finger near the vdd rail at each drop, and of the
/// same finger in series with a resistor of `series_ohm` with `series_v` across both
fn off_currents_by_ngspice(name: &str, case: &Case, drops: &[f64], series_ohm: f64, series_v: f64) -> (Vec<f64>, f64) {
    let pdk = pdk_root();
    let vdd = case.vdd;
    let mut deck = format!(
        "* Off PMOS finger near the vdd rail, {}\n{}\n.temp {}\n\nVdd vdd 0 {vdd}\n",
        case.label(),
        ngspice::kit_section(&pdk, &case.process).unwrap(),
        case.temp_c
    );
    for (k, drop) in drops.iter().enumerate() {
        deck.push_str(&format!(
            "V{k} s{k} 0 {:.6}\nX{k} s{k} vdd vdd vdd sky130_fd_pr__pfet_01v8 w={} l={} nf=1\n",
            vdd - drop,
            devices::SWITCH_FINGER_W_UM,
            devices::FINGER_L_UM
        ));
    }
    deck.push_str(&format!(
        "Vstring m 0 {:.6}\nRstring b m {series_ohm}\nXstring b vdd vdd vdd sky130_fd_pr__pfet_01v8 w={} l={} nf=1\n",
        vdd - series_v,
        devices::SWITCH_FINGER_W_UM,
        devices::FINGER_L_UM
    ));
    deck.push_str("\n.control\nop\n");
    let mut names: Vec<String> = (0..drops.len()).map(|k| format!("off_{k}")).collect();
    for (k, name) in names.iter().enumerate() {
        deck.push_str(&format!("let {name} = abs(i(v{k}))\necho \"{name} = $&{name}\"\n"));
    }
    deck.push_str("let off_series = abs(i(vstring))\necho \"off_series = $&off_series\"\n.endc\n\n.end\n");
    names.push("off_series".into());
    let run = Run::new(&folder(name), SEED).unwrap();
    eprintln!("running the off-current deck in {}", run.folder.display());
    let output = run.simulate(&pdk, &deck).unwrap();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut values = ngspice::figures(&output, &refs).unwrap();
    let series = values.pop().unwrap();
    (values, series)
}

#[test]
fn off_gate_current_against_ngspice() {
    let kit = kit();
    let hot = case("fast", 125.0, 1.62);
    let m = model(&kit, &hot, false);
    let one = Fingers { nmos: 0, pmos: 1 };
    let curve = m.ohms.gate_off(one, Position::High);
    eprintln!(
        "{}: one PMOS finger off near vdd, I(v) = {:.4e} A exp({:.4} v / V) (1 - exp(-v / {:.5} V))",
        hot.label(),
        curve.scale,
        curve.slope,
        curve.thermal_v
    );

    // Both table figures lie on the curve
    for (k, drop) in devices::OFF_DROPS_V.iter().enumerate() {
        let table = m.ohms.p_off_high[k];
        assert!(off(curve.amps(*drop), table) < 1e-9, "curve {} A against the table's {table} A at {drop} V", curve.amps(*drop));
    }

    // A gate of fingers adds their currents
    let gate = Fingers { nmos: 2, pmos: 5 };
    for (k, drop) in devices::OFF_DROPS_V.iter().enumerate() {
        let by_hand = 2.0 * m.ohms.n_off_high[k] + 5.0 * m.ohms.p_off_high[k];
        let modelled = m.ohms.gate_off(gate, Position::High).amps(*drop);
        assert!(off(modelled, by_hand) < 1e-9, "2 / 5 gate {modelled} A against {by_hand} A at {drop} V");
    }

    // Between the drops and below them, against ngspice
    // The string of branch 0 of the MSB sets the series case, with the MSB's bank voltage across it.
    let sizing = sizing();
    let msb = &sizing.design.network.trimmed[0];
    let ohms = design::element_ohms(msb, &m);
    let (string, _, _) = ohms.branches[0];
    let bank_v = ohms.off_high.bank_v;
    let drops = [0.01, 0.03, 0.07, 0.15, 0.25, 0.35];
    let (simulated, series) = off_currents_by_ngspice("off_gate", &hot, &drops, string, bank_v);
    for (drop, sim) in drops.iter().zip(&simulated) {
        let d = off(curve.amps(*drop), *sim);
        eprintln!("  {drop:.2} V: curve {:.4e} A, ngspice {sim:.4e} A, off by {:.2}%", curve.amps(*drop), d * 100.0);
        assert!(d < 0.05, "the curve is {:.1}% off ngspice at {drop} V", d * 100.0);
    }
    let (amps, slope) = curve.in_series(bank_v, string);
    let d = off(amps, series);
    eprintln!(
        "  in series with {:.3} Mohm, {bank_v:.4} V across: model {amps:.4e} A ({:.1}% of the gate alone, slope {:.4e} S), ngspice {series:.4e} A, off by {:.2}%",
        string / 1e6,
        100.0 * amps / curve.amps(bank_v),
        slope,
        d * 100.0
    );
    assert!(d < 0.05, "the string and gate are {:.1}% off ngspice", d * 100.0);

    // The current solves I = I_gate(v - I R), and its slope is the derivative
    assert!(off(amps, curve.amps(bank_v - amps * string)) < 1e-9);
    let dv = 1e-5;
    let numeric = (curve.in_series(bank_v + dv, string).0 - curve.in_series(bank_v - dv, string).0) / (2.0 * dv);
    assert!(off(slope, numeric) < 1e-4, "slope {slope} S against {numeric} S by difference");
}

/// Element current at a trim code with every off branch solved at the bank's own voltage, by bisection
fn element_amps_exact(ohms: &sizer::model::TrimmedOhms, gates: &[sizer::model::OffCurrent], code: u32, high: bool) -> f64 {
    let series = (if high { ohms.switch_high } else { ohms.switch_low }) + ohms.rc1 + ohms.wire;
    let bank = |v: f64| {
        let mut amps = v / ohms.rc2;
        for (i, (string, gate_high, gate_low)) in ohms.branches.iter().enumerate() {
            amps += if code >> i & 1 == 1 {
                v / (string + if high { gate_high } else { gate_low })
            } else {
                gates[i].in_series(v, *string).0
            };
        }
        amps
    };
    let (mut low, mut top) = (0.0, ohms.half_v);
    for _ in 0..100 {
        let v = 0.5 * (low + top);
        if v + series * bank(v) > ohms.half_v {
            top = v;
        } else {
            low = v;
        }
    }
    bank(0.5 * (low + top))
}

#[test]
fn leakage_tangent_against_the_exact_bank() {
    let kit = kit();
    let sizing = sizing();
    let net = &sizing.design.network;
    for (corner, temp, vdd) in [("fast", 125.0, 1.62), ("fast", 125.0, 1.98), ("tt", 125.0, 1.8)] {
        let m = model(&kit, &case(corner, temp, vdd), false);
        let dac = net.resolve(&m, &mut Nominal);
        let currents = Currents::new(&dac);
        let lsb = currents.lsb();
        for (index, element) in net.trimmed.iter().enumerate() {
            let ohms = &dac.trimmed[index];
            let gates = |position| element.branches.iter().map(|b| m.ohms.gate_off(b.gate, position)).collect::<Vec<_>>();
            let (high_gates, low_gates) = (gates(Position::High), gates(Position::Low));
            let exact = |code: u32| {
                (element_amps_exact(ohms, &high_gates, code, true) + element_amps_exact(ohms, &low_gates, code, false)) / lsb
            };
            let tangent = |code: u32| currents.trimmed_swing(index, code) / lsb;

            // Compare the weight at every code and the two largest carries
            let mut worst = (0.0f64, 0u32);
            for code in 0..256 {
                let apart = (tangent(code) - exact(code)).abs();
                if apart > worst.0 {
                    worst = (apart, code);
                }
            }
            let step = |w: &dyn Fn(u32) -> f64, code: u32| w(code + 1) - w(code);
            let carries: Vec<String> = [63, 127]
                .iter()
                .map(|&c| format!("{c} to {}: {:.5} against {:.5} LSB", c + 1, step(&tangent, c), step(&exact, c)))
                .collect();
            eprintln!(
                "{} {}: weight off the exact bank by {:.5} LSB at most (code {}), carries {}",
                m.case.label(),
                element.name,
                worst.0,
                worst.1,
                carries.join(", ")
            );
            assert!(worst.0 < 0.01, "{} at {}: tangent {} LSB off the exact bank", element.name, m.case.label(), worst.0);
            for c in [63, 127] {
                let (a, b) = (step(&tangent, c), step(&exact, c));
                assert!((a - b).abs() < 0.01 * b, "{} at {}: carry at {c} {a} against {b} LSB", element.name, m.case.label());
            }
        }
    }
}

#[test]
fn every_carry_holds_its_mismatch_within_its_step() {
    let sizing = sizing();
    let kit = kit();
    let targets = configs::adc10::config().dac.sizing;
    let bits = configs::adc10::config().dac.trim_bits;
    let limit = configs::adc10::config().dac.sizing.carry_sigmas;

    // The bank is widened at the typical case with the card's body coefficient, as the sizer sizes it
    let m = model(&kit, &case("tt", 27.0, 1.8), true);
    let step_limit = cumin_ladder::corners::Limits::for_dac("adc10").unwrap().trim_step_lsb;
    for element in &sizing.design.network.trimmed {
        let sigmas = design::carry_sigmas(element, &m, kit.coefficient, bits);
        let weights = design::code_weights(element, &m, bits);
        for (k, sigma) in sigmas.iter().enumerate() {
            let code = 1usize << (k + 1);
            let step = weights[code] - weights[code - 1];
            eprintln!(
                "{} carry {} to {code}: step {step:.4} LSB, sigma {sigma:.4} LSB ({:.2} steps), step + {limit} sigma {:.4} LSB",
                element.name,
                code - 1,
                sigma / step,
                step + limit * sigma
            );
            assert!(*sigma <= targets.carry_sigma_steps * step, "{} carry at {code}: sigma {sigma} over its step {step}", element.name);
            assert!(step + limit * sigma <= step_limit, "{} carry at {code}: {} LSB at {limit} sigma", element.name, step + limit * sigma);
        }
    }
}
