// Sizing report

use std::fmt::Write;

use super::model::{Fingers, Strip};
use super::{CaseFigures, Sizing};
use crate::corners::Limits;
use crate::spec::DacSpec;

fn strip(s: &Strip) -> String {
    format!("{} x {:.3} um", s.width_um, s.length_um)
}

fn fingers(f: &Fingers) -> String {
    format!("{} / {}", f.nmos, f.pmos)
}

fn worst<'a>(cases: &'a [CaseFigures], key: impl Fn(&CaseFigures) -> f64, largest: bool) -> (f64, &'a str) {
    let mut best = (if largest { f64::NEG_INFINITY } else { f64::INFINITY }, "");
    for c in cases {
        let v = key(c);
        if (largest && v > best.0) || (!largest && v < best.0) {
            best = (v, c.case.as_str());
        }
    }
    best
}

/// The MSB's trimmed element redrawn for another largest-step target, at the same unit
pub struct StepStudy {
    pub step_lsb: f64,
    /// Strip sites of the MSB's trimmed element and bank
    pub site_um2: f64,
    /// Bounding box of the whole DAC
    pub area_um2: f64,
}

/// The generated sizing report in Markdown
pub fn markdown(spec: &DacSpec, limits: &Limits, sizing: &Sizing, msb_only: &Sizing, step: &StepStudy) -> String {
    let mut out = String::new();
    let d = &sizing.design;
    let net = &d.network;
    let name = spec.name;
    let w = &mut out;

    let _ = writeln!(w, "# {name} sizing\n");
    let _ = writeln!(
        w,
        "This report is written by `cumin size {name}` (`make sizing`) and copied into doc/ by `make commit-views`, \
         so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the \
         element network, with resistor values from the kit's model card, switch and gate on-resistance and the \
         subthreshold current of the off trim gates from ngspice operating points of the kit's devices (`cumin devices`), \
         and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come \
         from its own runs on the extracted netlist.\n"
    );

    // Design
    let _ = writeln!(w, "## Design\n");
    let _ = writeln!(
        w,
        "The unit resistor is {:.0} kΩ, a res_xhigh_po strip of {} with both heads. The sizer sized the whole DAC \
         for every unit value from {:.0} kΩ in steps of {:.0} kΩ up to {:.0} kΩ and kept the design of least area among those that \
         met every figure below. Every switch is \
         built from fingers of W = {} µm, L = {} µm, and each element's switch has the leg switch's fingers times \
         the element's conductance over a leg's, so that on-resistance is the same share of every element.\n",
        d.unit_ohm / 1e3,
        strip(&d.unit),
        spec.sizing.unit_first_ohm / 1e3,
        spec.sizing.unit_step_ohm / 1e3,
        spec.sizing.unit_last_ohm / 1e3,
        crate::devices::SWITCH_FINGER_W_UM,
        crate::devices::FINGER_L_UM
    );
    let _ = writeln!(w, "| Element | Weight (LSB) | Built from | Switch fingers (NMOS / PMOS) |");
    let _ = writeln!(w, "|---|---|---|---|");
    for t in &net.trimmed {
        let _ = writeln!(
            w,
            "| {} | {} | R_C1 + (R_C2 \\|\\| bank), trimmed | {} |",
            t.name,
            t.weight_lsb,
            fingers(&t.switch)
        );
    }
    for e in net.untrimmed.iter().chain(std::iter::once(&net.redundant)) {
        let _ = writeln!(
            w,
            "| {} | {} | {} strings of {} units | {} |",
            e.name,
            e.weight_lsb,
            e.parallel,
            e.series,
            fingers(&e.switch)
        );
    }
    let _ = writeln!(
        w,
        "| ladder legs | 32 to 1 | 2 units each | {} |\n| ladder series | | 1 unit each, no switch | |\n| termination | | 2 units | {} (NMOS on) |\n",
        fingers(&net.ladder.switch),
        fingers(&net.ladder.switch)
    );

    // Trimmed elements
    let _ = writeln!(w, "## Trimmed elements\n");
    let _ = writeln!(
        w,
        "R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or \
         VREFN. R_C1 is set so that mid-code ({}) gives the element's weight at tt, 27 °C, 1.8 V, with the \
         drawn wiring in series (column Wiring: the resistance that the generator computes from its own drawing \
         between the element's switch and VG, at the nominal corner and the interconnect card's reference \
         temperature; R_C1 is drawn shorter by it). Each bank was \
         drawn for a trim range about the weight at the typical case (column Range). The range grows until, at \
         every case, it holds {} sigma of the element's untrimmed error beyond the offset of its mid-code weight, \
         and for the MSB also the {} LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, \
         and the grid with the smallest strip area was kept. Each side of a gate has the fewest fingers that hold \
         it within {}% of its branch at every case, NMOS at the 0 V rail and PMOS at the vdd rail, because an off \
         gate leaks in proportion to its fingers. Each off branch conducts its gate's subthreshold current, in series \
         with its string, which at 125 °C raises the carries of the bank. A branch is widened until every carry step, \
         at the typical case, stays within the step limit at {} sigma of bank mismatch and its one-sigma mismatch is \
         at most {} of its own step.\n",
        1u32 << (spec.trim_bits - 1),
        spec.sizing.range_sigmas,
        limits.trim_down_lsb,
        spec.sizing.gate_fraction * 100.0,
        spec.sizing.carry_sigmas,
        spec.sizing.carry_sigma_steps
    );
    let _ = writeln!(w, "| Element | R_C1 | R_C2 | Wiring (Ω) | Range (LSB) | Untrimmed sigma (LSB) |");
    let _ = writeln!(w, "|---|---|---|---|---|---|");
    for (i, t) in net.trimmed.iter().enumerate() {
        let _ = writeln!(
            w,
            "| {} | {} x {} of {} | {} x {} of {} | {:.0} | ±{:.2} | {:.3} |",
            t.name,
            t.rc1_grid,
            t.rc1_grid,
            strip(&t.rc1),
            t.rc2_grid,
            t.rc2_grid,
            strip(&t.rc2),
            t.wiring.iter().map(|p| p.ohm).sum::<f64>(),
            d.design_range_lsb[i],
            d.untrimmed_sigma_lsb[i]
        );
    }
    let _ = writeln!(w);
    for t in &net.trimmed {
        let _ = writeln!(w, "Bank of {}:\n", t.name);
        let _ = writeln!(w, "| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |");
        let _ = writeln!(w, "|---|---|---|---|");
        for (i, b) in t.branches.iter().enumerate() {
            let _ = writeln!(w, "| {i} | {} | {} of {} | {} |", b.copies, b.segments.len(), strip(&b.segments[0]), fingers(&b.gate));
        }
        let _ = writeln!(w);
    }

    // Figures at every case
    let cases = &sizing.cases;
    let _ = writeln!(w, "## Figures at every case\n");
    let _ = writeln!(
        w,
        "These figures include the card's body temperature coefficient ({:.3e} per kelvin at the nominal sheet), \
         which ngspice 45 does not apply to res_xhigh_po, and the drawn wiring of each trimmed element at the \
         interconnect card's corner values and coefficients, which an extracted netlist does not carry (column \
         Wiring, MSB, MSB-1 and MSB-2 in ohms). The trim loop starts at mid-code and stops where the sign \
         flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit \
         clear, with an endpoint fit and no mismatch.\n",
        sizing.body_tc1
    );
    let _ = writeln!(
        w,
        "| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share | Wiring (Ω) |"
    );
    let _ = writeln!(w, "|---|---|---|---|---|---|---|---|---|---|---|---|");
    for c in cases {
        let codes: Vec<String> = c.trim_codes.iter().map(u32::to_string).collect();
        let _ = writeln!(
            w,
            "| {} | {} | {:.3} | {:.3} | {:.3} | {:.2} | {:.2} | {:.3} | {:.1} | {:.3}% | {:.2}% | {} |",
            c.case,
            codes.join(", "),
            c.dnl_lsb,
            c.inl_lsb,
            c.dnl_untrimmed_lsb,
            c.trim[0].range_down_lsb,
            c.trim[0].range_up_lsb,
            c.trim[0].step_max_lsb,
            c.iref_max_ua,
            c.switch_fraction_max * 100.0,
            c.gate_fraction_max * 100.0,
            c.wire_ohm.iter().map(|r| format!("{r:.1}")).collect::<Vec<_>>().join(", ")
        );
    }
    let _ = writeln!(w);

    // Worst figures against the limits
    let plain = &sizing.cases_without_body_tc;
    let rows: Vec<(&str, String, (f64, &str), (f64, &str))> = vec![
        ("DNL after trim (LSB)", format!("at most {}", limits.dnl_lsb), worst(cases, |c| c.dnl_lsb, true), worst(plain, |c| c.dnl_lsb, true)),
        ("INL after trim (LSB)", format!("at most {}", limits.inl_lsb), worst(cases, |c| c.inl_lsb, true), worst(plain, |c| c.inl_lsb, true)),
        (
            "MSB trim range down (LSB)",
            format!("at least {}", limits.trim_down_lsb),
            worst(cases, |c| c.trim[0].range_down_lsb, false),
            worst(plain, |c| c.trim[0].range_down_lsb, false),
        ),
        (
            "MSB trim range up (LSB)",
            format!("at least {}", limits.trim_up_lsb),
            worst(cases, |c| c.trim[0].range_up_lsb, false),
            worst(plain, |c| c.trim[0].range_up_lsb, false),
        ),
        (
            "MSB largest step (LSB)",
            format!("at most {}", limits.trim_step_lsb),
            worst(cases, |c| c.trim[0].step_max_lsb, true),
            worst(plain, |c| c.trim[0].step_max_lsb, true),
        ),
        ("Reference current (µA)", format!("at most {}", limits.iref_ua), worst(cases, |c| c.iref_max_ua, true), worst(plain, |c| c.iref_max_ua, true)),
        (
            "Switch on-resistance share",
            format!("at most {}% (design)", spec.sizing.switch_fraction * 100.0),
            worst(cases, |c| c.switch_fraction_max * 100.0, true),
            worst(plain, |c| c.switch_fraction_max * 100.0, true),
        ),
    ];
    let _ = writeln!(w, "The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:\n");
    let _ = writeln!(w, "| Figure | Limit | With coefficient | Case | As ngspice shows | Case |");
    let _ = writeln!(w, "|---|---|---|---|---|---|");
    for (figure, limit, with, without) in rows {
        let _ = writeln!(w, "| {figure} | {limit} | {:.3} | {} | {:.3} | {} |", with.0, with.1, without.0, without.1);
    }
    let _ = writeln!(w);
    let _ = writeln!(
        w,
        "The trim figures of MSB-1 and MSB-2 are in build/{name}/sizing.toml under their own names; no row of the \
         specification judges them.\n"
    );

    // Yield
    let _ = writeln!(w, "## Modelled yield\n");
    let need = (limits.yield_mean * limits.yield_samples as f64).ceil();
    let _ = writeln!(
        w,
        "The weight Monte Carlo draws every strip's body error from the fitted coefficient ({:.5} µm) over the \
         square root of its drawn area, {} samples from seed {}, the same samples at every case. Each sample is \
         trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the \
         switches at the case and the mismatch of the bank branches are all in the result. A sample passes when \
         no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least \
         {need:.0} of {} such samples pass, which the sizer holds to at least {} at every case. Head mismatch and MOS \
         mismatch are left out of the model.\n",
        sizing.coefficient,
        sizing.samples,
        sizing.seed,
        limits.yield_samples,
        spec.sizing.yield_chance
    );
    let _ = writeln!(w, "| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of {need:.0} of {} |", limits.yield_samples);
    let _ = writeln!(w, "|---|---|---|---|---|---|---|");
    for y in &sizing.yields {
        let _ = writeln!(
            w,
            "| {} | {} of {} | {} | {:.3} | {:.3} | {:.2}% | {:.4} |",
            y.case,
            y.passed,
            y.samples,
            y.saturated,
            y.worst_dnl_lsb,
            y.worst_inl_lsb,
            y.yield_fraction * 100.0,
            y.chance
        );
    }
    let _ = writeln!(w);

    // Area
    let a = &sizing.area;
    let _ = writeln!(w, "## Area\n");
    let _ = writeln!(
        w,
        "These are the bounding boxes that the generator draws from this sizing (`cumin dac`): the array, the \
         trim block with its strips in rows inside a ring of their own, the switch and gate cells in two columns, \
         and the routing channels and trunks between them, which take the rest of the bounding box.\n"
    );
    let _ = writeln!(w, "| Part | Area (µm²) |\n|---|---|");
    let _ = writeln!(w, "| Resistor array, {:.2} x {:.2} µm | {:.0} |", a.array_width_um, a.array_height_um, a.array_um2);
    let _ = writeln!(
        w,
        "| Trim block, {} strips in {} rows, {:.2} x {:.2} µm | {:.0} |",
        a.trim_strips, d.trim_rows, a.trim_block_width_um, a.trim_block_height_um, a.trim_um2
    );
    let _ = writeln!(w, "| Switch and gate cells, {} NMOS and {} PMOS fingers of switching | {:.0} |", a.nmos_fingers, a.pmos_fingers, a.switch_um2);
    let _ = writeln!(w, "| Channels, trunks and the space the columns leave | {:.0} |", a.channel_um2);
    let _ = writeln!(
        w,
        "| DAC bounding box, {:.2} x {:.2} µm | {:.0} (limit {:.0}) |\n",
        a.total_width_um,
        a.total_height_um,
        a.total_um2,
        limits.area_um2
    );

    // Search
    if !sizing.rejected.is_empty() {
        let _ = writeln!(w, "The other unit values of the search:\n");
        let _ = writeln!(w, "| Unit (kΩ) | Trim rows | Reason |\n|---|---|---|");
        for (u, rows, reason) in &sizing.rejected {
            let _ = writeln!(w, "| {:.0} | {rows} | {reason} |", u / 1e3);
        }
        let _ = writeln!(w);
    }

    // Study
    let m = &msb_only.design;
    let worst_chance = |s: &Sizing| s.yields.iter().map(|y| y.chance).fold(1.0, f64::min);
    let _ = writeln!(w, "## Study: the MSB trimmed alone\n");
    let _ = writeln!(
        w,
        "The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and \
         MSB-2 from units. At the same yield rule it needs a unit of {:.0} kΩ.\n",
        m.unit_ohm / 1e3
    );
    let _ = writeln!(w, "| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |");
    let _ = writeln!(w, "|---|---|---|---|---|---|");
    for (label, s) in [("MSB, MSB-1 and MSB-2 trimmed", sizing), ("MSB trimmed alone", msb_only)] {
        let n = &s.design.network;
        let units: u32 = n.untrimmed.iter().chain(std::iter::once(&n.redundant)).map(|e| e.series * e.parallel).sum::<u32>()
            + 3 * n.ladder.bits
            + 1;
        let _ = writeln!(
            w,
            "| {label} | {:.0} | {units} | {:.1} | {:.4} | {:.0} |",
            s.design.unit_ohm / 1e3,
            s.design.unit.area_um2(),
            worst_chance(s),
            s.area.total_um2
        );
    }

    // Step target
    let _ = writeln!(w, "\n## Study: the largest-step target\n");
    let _ = writeln!(
        w,
        "The banks are drawn for a largest step of {} LSB at the typical case. The step falls from code 0 to the top \
         code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower \
         target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the \
         range less lopsided about mid-code, so the range grows less. Redrawn for {} LSB at the same unit, the MSB's \
         trimmed element and bank take {:.0} µm² of strip sites against {:.0} µm², and the DAC's bounding box is \
         {:.0} µm² against {:.0} µm².",
        spec.sizing.step_lsb,
        step.step_lsb,
        step.site_um2,
        super::design::site_area(&net.trimmed[0], super::design::trim_strip_max_um(d.unit.length_um, d.trim_rows)),
        step.area_um2,
        sizing.area.total_um2
    );
    out
}
