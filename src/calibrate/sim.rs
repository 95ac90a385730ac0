// ngspice runs of the calibration model

use std::collections::HashMap;
use std::fs;
use std::path::Path;

use super::netlist::{Kind, Netlist};
use super::network::{self, StripOhms, SwitchCurve};
use super::CalibrateError;
use crate::corners::Case;
use crate::kit::XhighCard;
use crate::ngspice::{self, Run};

/// Drop across the channel in the switch sweep, in V, split evenly about the channel voltage
const SWEEP_DROP_V: f64 = 2e-3;
/// Points of the switch sweep from 0 to the supply
const SWEEP_STEPS: usize = 200;
/// Steps of the off-state sweep: mean voltage from 0 to the supply, drop over
/// twice the supply
const OFF_VM_STEPS: usize = 36;
const OFF_VDS_STEPS: usize = 360;

fn error(e: ngspice::SimError) -> CalibrateError {
    CalibrateError(e.to_string())
}

/// Distinct transistor geometries of a netlist: (nmos, w, l)
pub fn geometries(netlist: &Netlist) -> Vec<(bool, f64, f64)> {
    let mut list: Vec<(bool, f64, f64)> = Vec::new();
    for device in &netlist.devices {
        let entry = match device.kind {
            Kind::Nfet { w_um, l_um } => (true, w_um, l_um),
            Kind::Pfet { w_um, l_um } => (false, w_um, l_um),
            _ => continue,
        };
        if !list.iter().any(|g| *g == entry) {
            list.push(entry);
        }
    }
    list
}

/// Conductance curves and off-state tables of every geometry at one case, from one ngspice run
///
/// Each device sits with its gate at the rail that turns it on and its body
/// on its own rail, as every switch and trim gate of the DAC does. A second
/// device of each geometry, its gate at the other rail, is swept over its
/// channel's mean voltage and drop for the off-state table.
pub fn switch_curves(pdk_root: &Path, case: &Case, geometries: &[(bool, f64, f64)], folder: &Path) -> Result<Vec<SwitchCurve>, CalibrateError> {
    if geometries.is_empty() {
        return Err(CalibrateError("the netlist has no transistor".into()));
    }
    let half = SWEEP_DROP_V / 2.0;
    let mut deck = format!("* calibrate switch curves\n{}", ngspice::case_header(pdk_root, case, None).map_err(error)?);
    deck += "Vvdd vdd 0 {vdd}\nVm m 0 0\n";
    for (k, (nmos, w, l)) in geometries.iter().enumerate() {
        deck += &format!("Vd{k} d{k} m {half}\nVs{k} m s{k} {half}\n");
        deck += &if *nmos {
            format!("X{k} d{k} vdd s{k} 0 sky130_fd_pr__nfet_01v8 w={w} l={l}\n")
        } else {
            format!("X{k} d{k} 0 s{k} vdd sky130_fd_pr__pfet_01v8 w={w} l={l}\n")
        };
        // Off device: drain at m + x and source at m - x
        deck += &format!("Eod{k} od{k} om ox 0 1\nEos{k} os{k} om ox 0 -1\n");
        deck += &if *nmos {
            format!("Xo{k} od{k} 0 os{k} 0 sky130_fd_pr__nfet_01v8 w={w} l={l}\n")
        } else {
            format!("Xo{k} od{k} vdd os{k} vdd sky130_fd_pr__pfet_01v8 w={w} l={l}\n")
        };
    }
    deck += "Vom om 0 0\nVox ox 0 0\n";
    let names: Vec<String> = (0..geometries.len()).map(|k| format!("g{k}")).collect();
    deck += ".control\nset num_threads=1\nset numdgt=15\n";
    deck += &format!("dc vm 0 {} {}\n", case.vdd, case.vdd / SWEEP_STEPS as f64);
    for k in 0..geometries.len() {
        deck += &format!("let g{k} = -vd{k}#branch / {SWEEP_DROP_V}\n");
    }
    deck += &format!("wrdata curves.txt {}\n", names.join(" "));
    let vds_step = case.vdd / (OFF_VDS_STEPS as f64 / 2.0);
    let half = case.vdd / 2.0;
    deck += &format!(
        "dc vox {} {half} {} vom 0 {} {}\n",
        -half,
        vds_step / 2.0,
        case.vdd,
        case.vdd / OFF_VM_STEPS as f64
    );
    let off_names: Vec<String> = (0..geometries.len()).map(|k| format!("i{k}")).collect();
    for k in 0..geometries.len() {
        deck += &format!("let i{k} = -eod{k}#branch\n");
    }
    deck += &format!("wrdata off.txt {}\n.endc\n.end\n", off_names.join(" "));

    let run = Run::new(folder, 1).map_err(error)?;
    run.simulate(pdk_root, &deck).map_err(error)?;
    // Columns: sweep value and conductance, once for each geometry
    let rows = read_table(&folder.join("curves.txt"), 2 * geometries.len(), "switch table")?;
    let mut curves: Vec<SwitchCurve> = geometries
        .iter()
        .enumerate()
        .map(|(k, &(nmos, w_um, l_um))| SwitchCurve {
            nmos,
            w_um,
            l_um,
            volts: rows.iter().map(|r| r[2 * k]).collect(),
            siemens: rows.iter().map(|r| r[2 * k + 1]).collect(),
            off: None,
        })
        .collect();

    // Off-state table: rows of drop, fastest, within mean voltage
    let rows = read_table(&folder.join("off.txt"), 2 * geometries.len(), "off-state table")?;
    let currents: Vec<Vec<f64>> = (0..geometries.len()).map(|k| rows.iter().map(|r| r[2 * k + 1]).collect()).collect();
    for (curve, current) in curves.iter_mut().zip(currents) {
        let off = network::OffTable {
            vm_step: case.vdd / OFF_VM_STEPS as f64,
            vds_step,
            vm_points: OFF_VM_STEPS + 1,
            vds_points: OFF_VDS_STEPS + 1,
            current,
        };
        off.check()?;
        curve.off = Some(off);
    }

    for curve in &mut curves {
        if curve.volts.len() != SWEEP_STEPS + 1 {
            return Err(CalibrateError(format!("switch table: {} points, not {}", curve.volts.len(), SWEEP_STEPS + 1)));
        }
        curve.check()?;
    }
    Ok(curves)
}

/// Rows of numbers that wrdata wrote, each of `columns` numbers
fn read_table(path: &Path, columns: usize, what: &str) -> Result<Vec<Vec<f64>>, CalibrateError> {
    let text = fs::read_to_string(path).map_err(|e| CalibrateError(format!("{what}: cannot read {}: {e}", path.display())))?;
    let mut rows = Vec::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let numbers: Vec<f64> = line
            .split_whitespace()
            .map(|t| t.parse::<f64>().map_err(|_| CalibrateError(format!("{what}: '{t}' is not a number"))))
            .collect::<Result<_, _>>()?;
        if numbers.len() != columns {
            return Err(CalibrateError(format!("{what}: a row of {} numbers, not {columns}", numbers.len())));
        }
        rows.push(numbers);
    }
    Ok(rows)
}

/// Sources, the DAC's instance and the netlist of a deck that drives the DAC's inputs
///
/// The port order follows the netlist, so that a deck for a netlist with other
/// ports is refused here and not by ngspice.
pub fn dac_lines(netlist: &Netlist, netlist_text: &str) -> Result<String, CalibrateError> {
    let mut lines = String::from("Vvg vg 0 {vdd/2}\nVvrefp vrefp 0 {vdd}\nVvrefn vrefn 0 0\nVvdd vdd 0 {vdd}\n");
    let mut nodes = Vec::new();
    for &port in &netlist.ports {
        let name = netlist.nets[port].as_str();
        match name {
            "vg" | "vrefp" | "vrefn" | "vdd" => nodes.push(name.to_string()),
            "vss" => nodes.push("0".to_string()),
            _ if super::network::is_input(name) => {
                lines += &format!("V{name} {name} 0 0\n");
                nodes.push(name.to_string());
            }
            _ => return Err(CalibrateError(format!("port {name} is not an input, reference, supply or VG"))),
        }
    }
    lines += &format!("Xdac {} {}\n{netlist_text}\n", nodes.join(" "), netlist.cell);
    Ok(lines)
}

/// Control lines that set every code and trim input
pub fn set_inputs(code: u32, trims: [u32; 3], vdd: f64) -> String {
    let mut lines = String::new();
    for bit in 0..11 {
        lines += &format!("alter vd{bit} dc = {}\n", if code >> bit & 1 == 1 { vdd } else { 0.0 });
    }
    for (word, trim) in trims.iter().enumerate() {
        for bit in 0..8 {
            lines += &format!("alter vtm{word}_{bit} dc = {}\n", if trim >> bit & 1 == 1 { vdd } else { 0.0 });
        }
    }
    lines
}

/// Name of a net of the DAC in the deck, or None for ground
fn deck_node(netlist: &Netlist, net: usize) -> Option<String> {
    let name = &netlist.nets[net];
    if netlist.ports.contains(&net) {
        (name != "vss").then(|| name.clone())
    } else {
        Some(format!("xdac.{name}"))
    }
}

/// Values printed as 'name = number' by print, by name
fn printed(output: &str) -> HashMap<String, f64> {
    let mut values = HashMap::new();
    for line in output.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(number) = value.trim().parse::<f64>() {
                values.insert(name.trim().to_string(), number);
            }
        }
    }
    values
}

/// Element values of one Monte Carlo sample, from operating points of one copy of the DAC
///
/// With no sample the same points are taken with mismatch off, which gives the
/// values of the card and the curves by a second route.
/// Two points are taken with every trim branch on: all code bits low, where
/// each element's NMOS switch conducts, and all high, where its PMOS does.
/// Each strip's heads and body come from the voltages about them and its body
/// current; the body is then taken back to zero bias with the card's voltage
/// terms. Each transistor's factor is its conductance at the point where it is
/// on, over its curve's at the same channel voltage.
pub fn sample_values(
    pdk_root: &Path,
    case: &Case,
    sample: Option<u64>,
    netlist: &Netlist,
    netlist_text: &str,
    card: &XhighCard,
    curves: &[SwitchCurve],
    folder: &Path,
) -> Result<(HashMap<usize, StripOhms>, HashMap<usize, f64>), CalibrateError> {
    let label = sample.map_or("without mismatch".to_string(), |s| format!("sample {s}"));
    let mut deck = format!("* calibrate operating points, {label}\n{}", ngspice::case_header(pdk_root, case, sample).map_err(error)?);
    deck += ".option klu\n";
    deck += &dac_lines(netlist, netlist_text)?;
    deck += ".control\nset num_threads=1\nset numdgt=15\n";

    // Vectors to print: strip nodes and body currents, transistor channel ends and currents
    let mut vectors: Vec<String> = Vec::new();
    for device in &netlist.devices {
        let inst = device.name.to_ascii_lowercase();
        match device.kind {
            Kind::Strip { .. } => {
                for &net in &device.nets {
                    if let Some(node) = deck_node(netlist, net) {
                        vectors.push(format!("v({node})"));
                    }
                }
                vectors.push(format!("v(xdac.{inst}.x0.t1)"));
                vectors.push(format!("v(xdac.{inst}.x0.t2)"));
                vectors.push(format!("@b.xdac.{inst}.x0.brbody[i]"));
            }
            Kind::Nfet { .. } | Kind::Pfet { .. } => {
                for &net in [device.nets[0], device.nets[2]].iter() {
                    if let Some(node) = deck_node(netlist, net) {
                        vectors.push(format!("v({node})"));
                    }
                }
                let model = if matches!(device.kind, Kind::Nfet { .. }) { "nfet" } else { "pfet" };
                vectors.push(format!("@m.xdac.{inst}.msky130_fd_pr__{model}_01v8[id]"));
            }
            Kind::Wire { .. } => {}
        }
    }
    vectors.sort();
    vectors.dedup();
    let all_on = [255, 255, 255];
    for (label, code) in [("low", 0u32), ("high", 2047)] {
        deck += &set_inputs(code, all_on, case.vdd);
        deck += &format!("op\necho \"== point {label}\"\n");
        for vector in &vectors {
            deck += &format!("print {vector}\n");
        }
    }
    deck += ".endc\n.end\n";

    let run = Run::new(folder, sample.unwrap_or(1)).map_err(error)?;
    let output = run.simulate(pdk_root, &deck).map_err(error)?;
    let (low, high) = {
        let (_, rest) = output.split_once("== point low").ok_or_else(|| CalibrateError("the sample run printed no first point".into()))?;
        let (low, high) = rest.split_once("== point high").ok_or_else(|| CalibrateError("the sample run printed no second point".into()))?;
        (printed(low), printed(high))
    };
    for (label, values) in [("low", &low), ("high", &high)] {
        if let Some(missing) = vectors.iter().find(|v| !values.contains_key(v.as_str())) {
            return Err(CalibrateError(format!("the sample run printed no {missing} at the {label} point")));
        }
    }
    let voltage = |values: &HashMap<String, f64>, net: usize| -> f64 {
        deck_node(netlist, net).map_or(0.0, |node| values[&format!("v({node})")])
    };

    let joined = network::Joined::of(netlist)?;
    let on_low = network::conducting(netlist, &network::Inputs { code: 0, trims: all_on })?;
    let on_high = network::conducting(netlist, &network::Inputs { code: 2047, trims: all_on })?;
    let mut strips = HashMap::new();
    let mut factors = HashMap::new();
    for (k, device) in netlist.devices.iter().enumerate() {
        let inst = device.name.to_ascii_lowercase();
        match device.kind {
            Kind::Strip { width, l_um } => {
                // Take the point with the larger current
                let current = |values: &HashMap<String, f64>| values[&format!("@b.xdac.{inst}.x0.brbody[i]")];
                let values = if current(&low).abs() >= current(&high).abs() { &low } else { &high };
                let i = current(values);

                // Skip a strip whose ends are pieces of one net, such as a dummy's
                if joined.group[device.nets[0]] == joined.group[device.nets[1]] {
                    continue;
                }
                if !(i.abs() > 1e-12) {
                    return Err(CalibrateError(format!("strip {} carries no current at either point", device.name)));
                }
                let (v0, v1) = (voltage(values, device.nets[0]), voltage(values, device.nets[1]));
                let (t1, t2) = (values[&format!("v(xdac.{inst}.x0.t1)")], values[&format!("v(xdac.{inst}.x0.t2)")]);
                let sub = voltage(values, device.nets[2]);
                let body = (t1 - t2) / i / card.body_voltage_factor(width, l_um, t1 - t2, sub - v1);
                let ohms = StripOhms { head_ohm: [(v0 - t1) / i, (t2 - v1) / i], body_ohm: body };
                if !(ohms.body_ohm > 0.0 && ohms.head_ohm.iter().all(|h| *h > 0.0)) {
                    return Err(CalibrateError(format!("strip {} gave values that are not positive: {ohms:?}", device.name)));
                }
                strips.insert(k, ohms);
            }
            Kind::Nfet { w_um, l_um } | Kind::Pfet { w_um, l_um } => {
                let nmos = matches!(device.kind, Kind::Nfet { .. });
                let model = if nmos { "nfet" } else { "pfet" };
                let current = |values: &HashMap<String, f64>| values[&format!("@m.xdac.{inst}.msky130_fd_pr__{model}_01v8[id]")];
                let (d, s) = (device.nets[0], device.nets[2]);
                if d == s {
                    continue;
                }
                let curve = curves
                    .iter()
                    .find(|c| c.nmos == nmos && (c.w_um - w_um).abs() < 1e-9 && (c.l_um - l_um).abs() < 1e-9)
                    .ok_or_else(|| CalibrateError(format!("no switch curve for transistor {}", device.name)))?;
                // Of the points where its gate is on, take the one where its curve conducts most
                let mut best: Option<(f64, f64)> = None;
                for (values, on) in [(&low, &on_low), (&high, &on_high)] {
                    if on.get(&k) != Some(&true) {
                        continue;
                    }
                    let (vd, vs) = (voltage(values, d), voltage(values, s));
                    let vm = 0.5 * (vd + vs);
                    // ngspice reports id in the device's own orientation, which BSIM4 swaps
                    // when the drain sits below the source, so only its size is taken.
                    if best.is_none_or(|(_, m)| curve.at(vm) > curve.at(m)) && (vd - vs).abs() > 1e-12 {
                        best = Some(((current(values) / (vd - vs)).abs(), vm));
                    }
                }
                if let Some((g, vm)) = best {
                    let factor = g / curve.at(vm);
                    if !(factor.is_finite() && factor > 0.0) {
                        return Err(CalibrateError(format!("transistor {} gave a factor {factor} on its curve", device.name)));
                    }
                    factors.insert(k, factor);
                }
            }
            Kind::Wire { .. } => {}
        }
    }
    Ok((strips, factors))
}

/// Output currents at a list of codes and one trim setting, from operating points
/// of one copy of the DAC
pub fn currents_at(
    pdk_root: &Path,
    case: &Case,
    sample: Option<u64>,
    netlist: &Netlist,
    netlist_text: &str,
    trims: [u32; 3],
    codes: &[u32],
    folder: &Path,
) -> Result<Vec<f64>, CalibrateError> {
    let mut deck = format!("* calibrate codes at fixed trims\n{}", ngspice::case_header(pdk_root, case, sample).map_err(error)?);
    // Node damping as in the linearity bench, against the body model's false root
    deck += ".option klu nodedamping=1\n";
    deck += &dac_lines(netlist, netlist_text)?;
    deck += ".control\nset num_threads=1\nset numdgt=15\n";
    if case.temp_c < 0.0 {
        // Source stepping from the start when cold, as the benches do
        deck += "optran 0 0 1 1n 1n 0\noption srcsteps=2\n";
    }
    for (k, code) in codes.iter().enumerate() {
        deck += &set_inputs(*code, trims, case.vdd);
        deck += &format!("op\nlet out_{k} = vvg#branch\nprint out_{k}\ndestroy all\n");
    }
    deck += ".endc\n.end\n";
    let run = Run::new(folder, sample.unwrap_or(1)).map_err(error)?;
    let output = run.simulate(pdk_root, &deck).map_err(error)?;
    let values = printed(&output);
    (0..codes.len())
        .map(|k| {
            values
                .get(&format!("out_{k}"))
                .copied()
                .filter(|v| v.is_finite())
                .ok_or_else(|| CalibrateError(format!("the code run printed no out_{k} (in {})", folder.display())))
        })
        .collect()
}
