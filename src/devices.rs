// Switch and gate on-resistance and off-state current from the kit's devices

use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::corners::{Case, Corners};
use crate::ngspice::{self, Run, SimError};

/// Drawn width of one unit finger of the register-file bit cells in um
pub const FINGER_W_UM: f64 = 1.0;
/// Drawn width of one finger of the DAC's switches and trim gates in um
///
/// Twice the bit cell's finger. With 1 um fingers the extracted DAC held 1,040
/// transistors, and ngspice took about 15 s to load it and 15 ms an iteration;
/// with 2 um fingers it holds 486, and the cells draw in less area. A 4 um
/// finger halves the count again, but its cells are taller and the DAC grew to
/// 36,087 um2.
pub const SWITCH_FINGER_W_UM: f64 = 2.0;
/// Drawn length of every finger in um
pub const FINGER_L_UM: f64 = 0.15;
/// Drop across the channel in V
pub const DROP_V: f64 = 0.01;
/// Drops across an off finger in V, about the voltage across R_C2 and its bank
///
/// The off gates of a bank see the voltage across R_C2 || bank less the drop
/// of their own string, from about 0.1 V (MSB-2) to 0.35 V (MSB), and the
/// subthreshold current still grows with the drop there, by drain-induced
/// barrier lowering, so each off figure is taken at two drops.
pub const OFF_DROPS_V: [f64; 2] = [0.1, 0.4];

/// Seed written into every run; the sections used here draw no random numbers
const SEED: u64 = 1;

/// Configuration whose corners and grid the command characterises
const DAC: &str = "adc10";

/// Failure to simulate, read or write device figures
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceError(pub String);

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "devices: {}", self.0)
    }
}

impl std::error::Error for DeviceError {}

impl From<SimError> for DeviceError {
    fn from(e: SimError) -> DeviceError {
        DeviceError(e.to_string())
    }
}

/// The two switch devices of the kit
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nmos,
    Pmos,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::Nmos, Device::Pmos];

    /// Subcircuit name in the kit's library
    pub fn model(self) -> &'static str {
        match self {
            Device::Nmos => "sky130_fd_pr__nfet_01v8",
            Device::Pmos => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// Prefix of the figure names (n, p)
    pub fn tag(self) -> &'static str {
        match self {
            Device::Nmos => "n",
            Device::Pmos => "p",
        }
    }

    /// Gate and body nodes of a switch that is on
    fn gate_body(self) -> (&'static str, &'static str) {
        match self {
            Device::Nmos => ("vdd", "0"),
            Device::Pmos => ("0", "vdd"),
        }
    }
}

/// Where the channel sits between the rails
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Position {
    /// Terminals at 0 V and DROP_V
    Low,
    /// Terminals at vdd/2 + DROP_V/2 and vdd/2 - DROP_V/2
    Mid,
    /// Terminals at vdd and vdd - DROP_V
    High,
}

impl Position {
    pub const ALL: [Position; 3] = [Position::Low, Position::Mid, Position::High];
    /// Positions of the off figures: the bank's gates sit near a rail
    pub const RAILS: [Position; 2] = [Position::Low, Position::High];

    pub fn name(self) -> &'static str {
        match self {
            Position::Low => "low",
            Position::Mid => "mid",
            Position::High => "high",
        }
    }

    /// Upper and lower terminal voltages at a supply
    pub fn terminals(self, vdd: f64) -> (f64, f64) {
        match self {
            Position::Low => (DROP_V, 0.0),
            Position::Mid => (vdd / 2.0 + DROP_V / 2.0, vdd / 2.0 - DROP_V / 2.0),
            Position::High => (vdd, vdd - DROP_V),
        }
    }

    /// Voltage of the string-side terminal of an off finger whose other terminal is on this rail
    fn off_string_v(self, vdd: f64, drop: f64) -> f64 {
        match self {
            Position::Low => drop,
            Position::High => vdd - drop,
            Position::Mid => unreachable!("off figures are taken near a rail"),
        }
    }
}

/// On-resistance of one unit finger of each device at one case, in ohm, and its current when off, in A
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceRow {
    pub corner: String,
    pub process: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub n_low: f64,
    pub n_mid: f64,
    pub n_high: f64,
    pub p_low: f64,
    pub p_mid: f64,
    pub p_high: f64,
    /// Channel current with the gate off, one terminal at the rail, at each drop of OFF_DROPS_V
    pub n_off_low: [f64; 2],
    pub n_off_high: [f64; 2],
    pub p_off_low: [f64; 2],
    pub p_off_high: [f64; 2],
}

impl DeviceRow {
    /// On-resistance of one finger of a device at a position
    pub fn ohm(&self, device: Device, position: Position) -> f64 {
        match (device, position) {
            (Device::Nmos, Position::Low) => self.n_low,
            (Device::Nmos, Position::Mid) => self.n_mid,
            (Device::Nmos, Position::High) => self.n_high,
            (Device::Pmos, Position::Low) => self.p_low,
            (Device::Pmos, Position::Mid) => self.p_mid,
            (Device::Pmos, Position::High) => self.p_high,
        }
    }

    fn set(&mut self, device: Device, position: Position, value: f64) {
        let slot = match (device, position) {
            (Device::Nmos, Position::Low) => &mut self.n_low,
            (Device::Nmos, Position::Mid) => &mut self.n_mid,
            (Device::Nmos, Position::High) => &mut self.n_high,
            (Device::Pmos, Position::Low) => &mut self.p_low,
            (Device::Pmos, Position::Mid) => &mut self.p_mid,
            (Device::Pmos, Position::High) => &mut self.p_high,
        };
        *slot = value;
    }

    /// Channel current of one off finger of a device near a rail, at each drop of OFF_DROPS_V
    pub fn off_amps(&self, device: Device, position: Position) -> Option<[f64; 2]> {
        match (device, position) {
            (Device::Nmos, Position::Low) => Some(self.n_off_low),
            (Device::Nmos, Position::High) => Some(self.n_off_high),
            (Device::Pmos, Position::Low) => Some(self.p_off_low),
            (Device::Pmos, Position::High) => Some(self.p_off_high),
            (_, Position::Mid) => None,
        }
    }

    fn set_off(&mut self, device: Device, position: Position, drop: usize, value: f64) {
        let slot = match (device, position) {
            (Device::Nmos, Position::Low) => &mut self.n_off_low,
            (Device::Nmos, Position::High) => &mut self.n_off_high,
            (Device::Pmos, Position::Low) => &mut self.p_off_low,
            (Device::Pmos, Position::High) => &mut self.p_off_high,
            (_, Position::Mid) => unreachable!("off figures are taken near a rail"),
        };
        slot[drop] = value;
    }

    /// Predicted on-resistance of a gate of unit fingers in parallel
    pub fn gate_ohm(&self, n_fingers: u32, p_fingers: u32, position: Position) -> f64 {
        let conductance = f64::from(n_fingers) / self.ohm(Device::Nmos, position)
            + f64::from(p_fingers) / self.ohm(Device::Pmos, position);
        1.0 / conductance
    }

    /// Same corner, process, temperature and supply as a case
    pub fn matches(&self, case: &Case) -> bool {
        self.corner == case.corner
            && self.process == case.process
            && (self.temp_c - case.temp_c).abs() < 1e-9
            && (self.vdd - case.vdd).abs() < 1e-9
    }

    fn label(&self) -> String {
        format!("{} {}C {}V", self.corner, self.temp_c, self.vdd)
    }

    /// Refuse values that are not finite and positive, and off currents that do not grow with the drop
    pub fn check(&self) -> Result<(), DeviceError> {
        if !(self.temp_c.is_finite() && self.vdd.is_finite() && self.vdd > 0.0) {
            return Err(DeviceError(format!("row {}: bad temperature or supply", self.label())));
        }
        for device in Device::ALL {
            for position in Position::ALL {
                let value = self.ohm(device, position);
                if !(value.is_finite() && value > 0.0) {
                    return Err(DeviceError(format!(
                        "row {}: {}_{} = {value} is not a finite positive resistance",
                        self.label(),
                        device.tag(),
                        position.name()
                    )));
                }
            }
            for position in Position::RAILS {
                let [near, far] = self.off_amps(device, position).expect("off figures near a rail");
                if !(near.is_finite() && far.is_finite() && near > 0.0 && far > near) {
                    return Err(DeviceError(format!(
                        "row {}: {}_off_{} = [{near}, {far}] A is not a positive off current growing with the drop",
                        self.label(),
                        device.tag(),
                        position.name()
                    )));
                }
            }
        }
        Ok(())
    }

    fn empty(case: &Case) -> DeviceRow {
        DeviceRow {
            corner: case.corner.clone(),
            process: case.process.clone(),
            temp_c: case.temp_c,
            vdd: case.vdd,
            n_low: f64::NAN,
            n_mid: f64::NAN,
            n_high: f64::NAN,
            p_low: f64::NAN,
            p_mid: f64::NAN,
            p_high: f64::NAN,
            n_off_low: [f64::NAN; 2],
            n_off_high: [f64::NAN; 2],
            p_off_low: [f64::NAN; 2],
            p_off_high: [f64::NAN; 2],
        }
    }
}

/// Finger on-resistance at every case, for one finger width
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceTable {
    /// Drawn width of the finger in um
    pub finger_w_um: f64,
    pub rows: Vec<DeviceRow>,
}

/// Layout of devices.toml
#[derive(Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct TableFile {
    finger_w_um: f64,
    finger_l_um: f64,
    drop_v: f64,
    off_drops_v: [f64; 2],
    row: Vec<DeviceRow>,
}

impl DeviceTable {
    /// Row of a case, matched on corner, process, temperature and supply
    pub fn row(&self, case: &Case) -> Option<&DeviceRow> {
        self.rows.iter().find(|r| r.matches(case))
    }

    /// Path of the bit-cell finger's table (FINGER_W_UM) in a kit folder
    pub fn path(kit_dir: &Path) -> PathBuf {
        kit_dir.join("devices.toml")
    }

    /// Path of the switch finger's table (SWITCH_FINGER_W_UM) in a kit folder
    pub fn switch_path(kit_dir: &Path) -> PathBuf {
        kit_dir.join("devices_switch.toml")
    }

    /// Refuse an empty table, repeated cases and rows that fail their own check
    pub fn check(&self) -> Result<(), DeviceError> {
        check_finger_width(self.finger_w_um)?;
        if self.rows.is_empty() {
            return Err(DeviceError("the table has no rows".into()));
        }
        for (i, row) in self.rows.iter().enumerate() {
            row.check()?;
            let repeated = self.rows[..i].iter().any(|earlier| {
                earlier.corner == row.corner
                    && (earlier.temp_c - row.temp_c).abs() < 1e-9
                    && (earlier.vdd - row.vdd).abs() < 1e-9
            });
            if repeated {
                return Err(DeviceError(format!("row {} appears twice", row.label())));
            }
        }
        Ok(())
    }

    /// Text of devices.toml
    pub fn to_toml(&self) -> Result<String, DeviceError> {
        self.check()?;
        let file = TableFile {
            finger_w_um: self.finger_w_um,
            finger_l_um: FINGER_L_UM,
            drop_v: DROP_V,
            off_drops_v: OFF_DROPS_V,
            row: self.rows.clone(),
        };
        let body = toml::to_string(&file).map_err(|e| DeviceError(format!("cannot write the table: {e}")))?;
        Ok(format!(
            "# Finger on-resistance in ohm and off-state channel current in A from ngspice operating points\n\n{body}"
        ))
    }

    /// Read the text of a table, which must be for a finger of width finger_w_um
    pub fn parse(text: &str, finger_w_um: f64) -> Result<DeviceTable, DeviceError> {
        let file: TableFile = toml::from_str(text).map_err(|e| DeviceError(e.to_string()))?;
        let same = |a: f64, b: f64| (a - b).abs() < 1e-12;
        if !same(file.finger_w_um, finger_w_um) || !same(file.finger_l_um, FINGER_L_UM) {
            return Err(DeviceError(format!(
                "the table is for a {} x {} um finger, not {finger_w_um} x {FINGER_L_UM} um",
                file.finger_w_um, file.finger_l_um
            )));
        }
        if !same(file.drop_v, DROP_V) {
            return Err(DeviceError(format!("the table was taken at a {} V drop, not {DROP_V} V", file.drop_v)));
        }
        if !file.off_drops_v.iter().zip(OFF_DROPS_V).all(|(&a, b)| same(a, b)) {
            return Err(DeviceError(format!(
                "the off currents were taken at drops of {:?} V, not {OFF_DROPS_V:?} V",
                file.off_drops_v
            )));
        }
        let table = DeviceTable { finger_w_um: file.finger_w_um, rows: file.row };
        table.check()?;
        Ok(table)
    }

    pub fn write(&self, path: &Path) -> Result<(), DeviceError> {
        let text = self.to_toml()?;
        if let Some(dir) = path.parent() {
            fs::create_dir_all(dir).map_err(|e| DeviceError(format!("cannot create {}: {e}", dir.display())))?;
        }
        fs::write(path, text).map_err(|e| DeviceError(format!("cannot write {}: {e}", path.display())))
    }

    pub fn read(path: &Path, finger_w_um: f64) -> Result<DeviceTable, DeviceError> {
        let text = fs::read_to_string(path).map_err(|e| DeviceError(format!("cannot read {}: {e}", path.display())))?;
        DeviceTable::parse(&text, finger_w_um).map_err(|e| DeviceError(format!("{}: {}", path.display(), e.0)))
    }
}

/// Refuse a finger width that is not a finite positive number of um
fn check_finger_width(finger_w_um: f64) -> Result<(), DeviceError> {
    if finger_w_um.is_finite() && finger_w_um > 0.0 {
        Ok(())
    } else {
        Err(DeviceError(format!("the finger width {finger_w_um} um is not a positive number")))
    }
}

/// Refuse a supply that leaves no room for the drop, or a temperature that is not a number
fn check_case(case: &Case) -> Result<(), DeviceError> {
    if !(case.temp_c.is_finite() && case.vdd.is_finite() && case.vdd > 4.0 * DROP_V) {
        return Err(DeviceError(format!("case {} has no usable temperature or supply", case.label())));
    }
    Ok(())
}

/// Temperatures of the analyses that ngspice reports, in order
pub fn analysis_temps(output: &str) -> Result<Vec<f64>, DeviceError> {
    let mut temps = Vec::new();
    for line in output.lines() {
        let Some(rest) = line.trim().strip_prefix("Doing analysis at TEMP =") else { continue };
        let value = rest.split_whitespace().next().unwrap_or("");
        let temp: f64 = value
            .parse()
            .map_err(|_| DeviceError(format!("no temperature in {line:?}")))?;
        temps.push(temp);
    }
    Ok(temps)
}

/// Refuse a run whose analyses were not at the expected temperatures
fn check_temps(output: &str, expected: &[f64]) -> Result<(), DeviceError> {
    let temps = analysis_temps(output)?;
    if temps.len() != expected.len() {
        return Err(DeviceError(format!(
            "{} analyses reported, {} expected",
            temps.len(),
            expected.len()
        )));
    }
    for (k, (&got, &want)) in temps.iter().zip(expected).enumerate() {
        if (got - want).abs() > 1e-6 {
            return Err(DeviceError(format!("analysis {k} ran at {got} C, not {want} C")));
        }
    }
    Ok(())
}

fn figure_name(device: Device, position: Position, point: usize) -> String {
    format!("{}_{}_{point}", device.tag(), position.name())
}

fn off_figure_name(device: Device, position: Position, drop: usize, point: usize) -> String {
    format!("{}_off_{}_{drop}_{point}", device.tag(), position.name())
}

/// Name of the off finger of a device near a rail at one drop
fn off_name(device: Device, position: Position, drop: usize) -> String {
    format!("{}_off_{}_{drop}", device.tag(), position.name())
}

/// Drain, gate, source and body of an off finger, drain on the side that conducts forward
///
/// The string-side node is `node`. The NMOS has its drain on the higher terminal
/// and the PMOS on the lower one, so that the inner drain current is positive.
fn off_nodes(device: Device, position: Position, node: &str) -> [String; 4] {
    let rail = if position == Position::High { "vdd" } else { "0" };
    let (gate, body) = match device {
        Device::Nmos => ("0", "0"),
        Device::Pmos => ("vdd", "vdd"),
    };
    let string_above = position == Position::Low;
    let drain_is_string = match device {
        Device::Nmos => string_above,
        Device::Pmos => !string_above,
    };
    let (drain, source) = if drain_is_string { (node, rail) } else { (rail, node) };
    [drain.to_string(), gate.to_string(), source.to_string(), body.to_string()]
}

/// Source value rounded to 1 nV, so that the deck reads 0.815 rather than 0.8150000000000001
fn volts(v: f64) -> String {
    format!("{}", (v * 1e9).round() / 1e9)
}

/// Deck of one process corner that visits every point of a group of cases
///
/// Every device sits between two voltage sources of its own, so that each
/// point only alters source values and the temperature. The deck has no
/// .temp line, so every point runs at the temperature of its own option
/// command rather than at a deck default. The channel current
/// is the drain current of the kit's inner BSIM4 instance, because at the off
/// positions the gmin leakage of the junctions is larger than it.
///
/// Each off finger has its gate and body on the rail that holds it off, one
/// terminal on the rail and the other on a source of its own at the drop.
pub fn corner_deck(library_line: &str, points: &[Case], finger_w_um: f64) -> Result<String, DeviceError> {
    let first = points.first().ok_or_else(|| DeviceError("no cases for a corner deck".into()))?;
    let mut deck = format!(
        "* On-resistance of a {finger_w_um} um finger, {} corner ({} models)\n{library_line}\n\n",
        first.corner, first.process
    );

    // Supply and unit fingers
    deck.push_str(&format!("Vdd vdd 0 {}\n", volts(first.vdd)));
    for device in Device::ALL {
        let (gate, body) = device.gate_body();
        deck.push_str(&format!("\n* {}, gate at {gate}, body at {body}\n", device.model()));
        for position in Position::ALL {
            let name = format!("{}_{}", device.tag(), position.name());
            let (upper, lower) = position.terminals(first.vdd);
            deck.push_str(&format!("V{name}_a {name}_a 0 {}\n", volts(upper)));
            deck.push_str(&format!("V{name}_b {name}_b 0 {}\n", volts(lower)));
            deck.push_str(&format!(
                "X{name} {name}_a {gate} {name}_b {body} {} w={finger_w_um} l={FINGER_L_UM} nf=1\n",
                device.model()
            ));
        }
        for position in Position::RAILS {
            for (j, &drop) in OFF_DROPS_V.iter().enumerate() {
                let name = off_name(device, position, j);
                let string = position.off_string_v(first.vdd, drop);
                let [d, g, s, b] = off_nodes(device, position, &format!("{name}_s"));
                deck.push_str(&format!("V{name}_s {name}_s 0 {}\n", volts(string)));
                deck.push_str(&format!(
                    "X{name} {d} {g} {s} {b} {} w={finger_w_um} l={FINGER_L_UM} nf=1\n",
                    device.model()
                ));
            }
        }
    }

    // Points of the grid
    deck.push_str("\n.control\n");
    for (k, case) in points.iter().enumerate() {
        deck.push_str(&format!("\n* point {k}: {}\n", case.label()));
        deck.push_str(&format!("option temp={}\n", case.temp_c));
        deck.push_str(&format!("alter vdd dc={}\n", volts(case.vdd)));
        for device in Device::ALL {
            for position in Position::ALL {
                let name = format!("{}_{}", device.tag(), position.name());
                let (upper, lower) = position.terminals(case.vdd);
                deck.push_str(&format!("alter v{name}_a dc={}\nalter v{name}_b dc={}\n", volts(upper), volts(lower)));
            }
            for position in Position::RAILS {
                for (j, &drop) in OFF_DROPS_V.iter().enumerate() {
                    let string = position.off_string_v(case.vdd, drop);
                    deck.push_str(&format!("alter v{}_s dc={}\n", off_name(device, position, j), volts(string)));
                }
            }
        }
        deck.push_str("op\n");
        for device in Device::ALL {
            for position in Position::ALL {
                let name = format!("{}_{}", device.tag(), position.name());
                let figure = figure_name(device, position, k);
                deck.push_str(&format!(
                    "let {figure} = (v({name}_a) - v({name}_b)) / @m.x{name}.m{}[id]\necho \"{figure} = $&{figure}\"\n",
                    device.model()
                ));
            }
            for position in Position::RAILS {
                for j in 0..OFF_DROPS_V.len() {
                    let name = off_name(device, position, j);
                    let figure = off_figure_name(device, position, j, k);
                    deck.push_str(&format!(
                        "let {figure} = @m.x{name}.m{}[id]\necho \"{figure} = $&{figure}\"\n",
                        device.model()
                    ));
                }
            }
        }
    }
    deck.push_str(".endc\n\n.end\n");
    Ok(deck)
}

/// Rows of one corner from what its deck printed
///
/// A missing, repeated, unreadable, non-finite or non-positive figure is an error,
/// and so is an off current that does not grow with the drop.
pub fn parse_corner(output: &str, points: &[Case]) -> Result<Vec<DeviceRow>, DeviceError> {
    let mut names = Vec::new();
    for k in 0..points.len() {
        for device in Device::ALL {
            for position in Position::ALL {
                names.push(figure_name(device, position, k));
            }
            for position in Position::RAILS {
                for j in 0..OFF_DROPS_V.len() {
                    names.push(off_figure_name(device, position, j, k));
                }
            }
        }
    }
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice::figures(output, &refs)?;

    // Fill the rows in the order of the names
    let mut rows = Vec::new();
    let mut next = values.iter().zip(&names);
    for case in points {
        let mut row = DeviceRow::empty(case);
        for device in Device::ALL {
            for position in Position::ALL {
                let (&value, name) = next.next().expect("one value per name");
                if value <= 0.0 {
                    return Err(DeviceError(format!("{name} = {value} is not a positive resistance")));
                }
                row.set(device, position, value);
            }
            for position in Position::RAILS {
                for j in 0..OFF_DROPS_V.len() {
                    let (&value, name) = next.next().expect("one value per name");
                    if value <= 0.0 {
                        return Err(DeviceError(format!("{name} = {value} is not a positive off current")));
                    }
                    row.set_off(device, position, j, value);
                }
            }
        }
        row.check()?;
        rows.push(row);
    }
    Ok(rows)
}

/// Cases grouped by corner, in the order they first appear
fn group_by_corner(cases: &[Case]) -> Result<Vec<Vec<Case>>, DeviceError> {
    let mut groups: Vec<Vec<Case>> = Vec::new();
    for case in cases {
        check_case(case)?;
        match groups.iter_mut().find(|g| g[0].corner == case.corner) {
            Some(group) => {
                if group[0].process != case.process {
                    return Err(DeviceError(format!(
                        "corner {} has both {} and {} models",
                        case.corner, group[0].process, case.process
                    )));
                }
                let repeated = group
                    .iter()
                    .any(|c| (c.temp_c - case.temp_c).abs() < 1e-9 && (c.vdd - case.vdd).abs() < 1e-9);
                if repeated {
                    return Err(DeviceError(format!("case {} appears twice", case.label())));
                }
                group.push(case.clone());
            }
            None => groups.push(vec![case.clone()]),
        }
    }
    Ok(groups)
}

/// Simulate one finger of each device at every case, one deck per corner under run_root
pub fn characterise(
    pdk_root: &Path,
    run_root: &Path,
    cases: &[Case],
    finger_w_um: f64,
) -> Result<DeviceTable, DeviceError> {
    characterise_with(pdk_root, run_root, cases, finger_w_um, &mut |_| {})
}

/// As characterise, handing each row to report as its corner finishes
pub fn characterise_with(
    pdk_root: &Path,
    run_root: &Path,
    cases: &[Case],
    finger_w_um: f64,
    report: &mut dyn FnMut(&DeviceRow),
) -> Result<DeviceTable, DeviceError> {
    if cases.is_empty() {
        return Err(DeviceError("no cases to characterise".into()));
    }
    check_finger_width(finger_w_um)?;
    let groups = group_by_corner(cases)?;

    // Check the kit before the first run
    let mut lines = Vec::new();
    for group in &groups {
        lines.push(ngspice::kit_section(pdk_root, &group[0].process)?);
    }

    let mut rows = Vec::new();
    for (group, line) in groups.iter().zip(&lines) {
        let corner = &group[0].corner;
        let run = Run::new(&run_root.join(corner), SEED)?;
        let deck = corner_deck(line, group, finger_w_um)?;
        let output = run.simulate(pdk_root, &deck)?;
        let temps: Vec<f64> = group.iter().map(|c| c.temp_c).collect();
        let in_folder = |e: DeviceError| DeviceError(format!("{} (in {})", e.0, run.folder.display()));
        check_temps(&output, &temps).map_err(in_folder)?;
        for row in parse_corner(&output, group).map_err(in_folder)? {
            report(&row);
            rows.push(row);
        }
    }

    let table = DeviceTable { finger_w_um, rows };
    table.check()?;
    Ok(table)
}

/// On-resistance of one transmission gate from its own operating point
///
/// The NMOS is one device of w = n_fingers x finger_w_um with nf = n_fingers,
/// and the PMOS likewise with p_fingers. The deck sets the temperature with
/// .temp and the supply with fixed sources. The current is the mean of the
/// currents at the two terminals, which cancels most of the junction leakage.
pub fn gate_on_resistance_op(
    pdk_root: &Path,
    folder: &Path,
    case: &Case,
    n_fingers: u32,
    p_fingers: u32,
    position: Position,
    finger_w_um: f64,
) -> Result<f64, DeviceError> {
    if n_fingers == 0 || p_fingers == 0 {
        return Err(DeviceError(format!(
            "a gate needs at least one finger of each device, not {n_fingers} and {p_fingers}"
        )));
    }
    check_finger_width(finger_w_um)?;
    check_case(case)?;
    let line = ngspice::kit_section(pdk_root, &case.process)?;
    let (upper, lower) = position.terminals(case.vdd);
    let w_n = f64::from(n_fingers) * finger_w_um;
    let w_p = f64::from(p_fingers) * finger_w_um;
    let deck = format!(
        "* Transmission gate on-resistance, {label}, {position} position
{line}
.temp {temp}

Vdd vdd 0 {vdd}
Va a 0 {upper}
Vb b 0 {lower}
Xn a vdd b 0 {nmos} w={w_n} l={FINGER_L_UM} nf={n_fingers}
Xp a 0 b vdd {pmos} w={w_p} l={FINGER_L_UM} nf={p_fingers}

.control
op
let gate_ohm = (v(a) - v(b)) / ((i(vb) - i(va)) / 2)
echo \"gate_ohm = $&gate_ohm\"
.endc

.end
",
        label = case.label(),
        position = position.name(),
        temp = case.temp_c,
        vdd = volts(case.vdd),
        upper = volts(upper),
        lower = volts(lower),
        nmos = Device::Nmos.model(),
        pmos = Device::Pmos.model(),
    );

    let run = Run::new(folder, SEED)?;
    let output = run.simulate(pdk_root, &deck)?;
    let in_folder = |e: DeviceError| DeviceError(format!("{} (in {})", e.0, run.folder.display()));
    check_temps(&output, &[case.temp_c]).map_err(in_folder)?;
    let value = ngspice::figures(&output, &["gate_ohm"]).map_err(|e| in_folder(e.into()))?[0];
    if value <= 0.0 {
        return Err(in_folder(DeviceError(format!("gate_ohm = {value} is not a positive resistance"))));
    }
    Ok(value)
}

fn print_header() {
    println!(
        "{:<6} {:<4} {:>6} {:>5} {:>10} {:>10} {:>10} {:>10} {:>10} {:>10}",
        "corner", "proc", "temp", "vdd", "n_low", "n_mid", "n_high", "p_low", "p_mid", "p_high"
    );
}

fn print_row(row: &DeviceRow) {
    println!(
        "{:<6} {:<4} {:>6} {:>5} {:>10.4e} {:>10.4e} {:>10.4e} {:>10.4e} {:>10.4e} {:>10.4e}",
        row.corner, row.process, row.temp_c, row.vdd, row.n_low, row.n_mid, row.n_high, row.p_low, row.p_mid, row.p_high
    );
    println!(
        "{:>24} off A, {} and {} V drops: n_low {:.3e} {:.3e}, p_high {:.3e} {:.3e}",
        "",
        OFF_DROPS_V[0],
        OFF_DROPS_V[1],
        row.n_off_low[0],
        row.n_off_low[1],
        row.p_off_high[0],
        row.p_off_high[1]
    );
}

/// The action of `cumin devices`: simulate every case for the bit cell's finger
/// and the switch finger, and write kit_dir/devices.toml and kit_dir/devices_switch.toml
pub fn command(kit_dir: &Path) -> Result<Vec<DeviceTable>, String> {
    let pdk_root = ngspice::pdk_root().map_err(|e| e.to_string())?;
    let cases = Corners::for_dac(DAC)?.cases();
    let mut tables = Vec::new();
    for (finger_w_um, path, runs) in [
        (FINGER_W_UM, DeviceTable::path(kit_dir), "runs/devices"),
        (SWITCH_FINGER_W_UM, DeviceTable::switch_path(kit_dir), "runs/devices_switch"),
    ] {
        let start = Instant::now();
        let run_root = kit_dir.join(runs);
        println!("fingers w = {finger_w_um} um, l = {FINGER_L_UM} um, {DROP_V} V drop, ohm per finger");
        print_header();
        let table = characterise_with(&pdk_root, &run_root, &cases, finger_w_um, &mut |row| print_row(row))
            .map_err(|e| e.to_string())?;
        table.write(&path).map_err(|e| e.to_string())?;
        println!(
            "wrote {} ({} rows) in {:.1} s, runs in {}",
            path.display(),
            table.rows.len(),
            start.elapsed().as_secs_f64(),
            run_root.display()
        );
        tables.push(table);
    }
    Ok(tables)
}
