// Register file cell sizer

pub mod array;
pub mod cell;

use std::path::Path;

use serde::Deserialize;

use crate::corners::Case;
use crate::devices::{self, DeviceRow, DeviceTable, DROP_V, FINGER_L_UM, FINGER_W_UM};
use crate::kit::ResCorner;
use crate::ngspice::{self, Run};

/// Widest device, in unit fingers, that the sizer tries
pub const MAX_FINGERS: u32 = 4;

/// Highest level, as a share of the supply, to which the write-access device
/// must pull a node that holds 1 against its pull-up at every case of the
/// device table. The opposite inverter of unit fingers switches near half the
/// supply, well above it.
pub const WRITE_LEVEL_MAX: f64 = 0.3;

/// Pull-down over write-access width. Q and QB only drive gates during a read,
/// so read stability asks for no ratio, and a weaker pull-down only helps the
/// write-access device lift the node that holds 0.
pub const CELL_RATIO: u32 = 1;

/// Read bit-line load of the design review's case RF1, in F
pub const READ_BIT_LINE_F: f64 = 10e-15;

/// Time in which the read stack must pull that load down by half the supply
/// at tt, in s, a twentieth of the 2 ns read-access target
pub const READ_SWING_S: f64 = 100e-12;

/// Fingers of the tap buffer's devices
pub const BUFFER: (u32, u32) = (1, 1);

/// Seed written into the read-stack run; the tt section draws no random numbers
const SEED: u64 = 1;

/// Unit fingers of each device of the cell
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CellSizing {
    pub access: u32,
    pub pull_down: u32,
    pub pull_up: u32,
    /// Each of the two devices of the read stack
    pub read: u32,
    pub buffer_n: u32,
    pub buffer_p: u32,
}

impl CellSizing {
    /// Pull-down over write access, in W/L
    pub fn cell_ratio(&self) -> f64 {
        f64::from(self.pull_down) / f64::from(self.access)
    }

    /// Pull-up over write access, in W/L
    pub fn pull_up_ratio(&self) -> f64 {
        f64::from(self.pull_up) / f64::from(self.access)
    }
}

/// Level of a node being written to 0 at one case
#[derive(Clone, Debug, PartialEq)]
pub struct WritePoint {
    /// Share of the supply
    pub level: f64,
    pub case: String,
}

/// The read stack of one width at one case
#[derive(Clone, Debug, PartialEq)]
pub struct ReadPoint {
    pub fingers: u32,
    /// Current into RBL held at vdd, in A
    pub current_a: f64,
    /// Resistance with RBL at DROP_V, in ohm
    pub linear_ohm: f64,
}

/// The sizer's choice and the figures that set it
#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub cell: CellSizing,
    /// Highest write level over the device table
    pub write: WritePoint,
    pub write_tt: f64,
    pub read: ReadPoint,
    pub read_target_a: f64,
    pub read_case: Case,
    /// Stack resistance from the device table's unit fingers at the read case
    pub stack_table_ohm: f64,
}

/// Level of a node at 1 pulled towards 0 V by the write-access device against
/// the pull-up, from the linear on-resistance of both at their rails
pub fn write_level(row: &DeviceRow, access: u32, pull_up: u32) -> f64 {
    let access_ohm = row.n_low / f64::from(access);
    let pull_up_ohm = row.p_high / f64::from(pull_up);
    access_ohm / (access_ohm + pull_up_ohm)
}

/// Highest write level over the rows, the first of equal ones
pub fn worst_write(rows: &[DeviceRow], access: u32, pull_up: u32) -> Result<WritePoint, String> {
    if access == 0 || pull_up == 0 {
        return Err(format!("a write of {access} access and {pull_up} pull-up fingers has no device"));
    }
    let mut worst: Option<WritePoint> = None;
    for row in rows {
        if !(row.n_low.is_finite() && row.n_low > 0.0 && row.p_high.is_finite() && row.p_high > 0.0) {
            return Err(format!("{} {}C {}V: no usable n_low or p_high", row.corner, row.temp_c, row.vdd));
        }
        let level = write_level(row, access, pull_up);
        if worst.as_ref().is_none_or(|w| level > w.level) {
            worst = Some(WritePoint { level, case: format!("{} {}C {}V", row.corner, row.temp_c, row.vdd) });
        }
    }
    worst.ok_or_else(|| "no device rows to size the write against".to_string())
}

/// Fewest access fingers whose write level meets WRITE_LEVEL_MAX at every row
pub fn choose_access(rows: &[DeviceRow], pull_up: u32) -> Result<(u32, WritePoint), String> {
    let mut last = None;
    for access in 1..=MAX_FINGERS {
        let worst = worst_write(rows, access, pull_up)?;
        if worst.level <= WRITE_LEVEL_MAX {
            return Ok((access, worst));
        }
        last = Some(worst);
    }
    let last = last.expect("at least one width tried");
    Err(format!(
        "no write access up to {MAX_FINGERS} fingers pulls a node below {WRITE_LEVEL_MAX} of vdd: {:.3} at {}",
        last.level, last.case
    ))
}

/// Current that swings the read bit line by half the supply in READ_SWING_S
pub fn read_target_a(vdd: f64) -> f64 {
    READ_BIT_LINE_F * vdd / 2.0 / READ_SWING_S
}

/// Narrowest read stack that meets the target
pub fn choose_read(points: &[ReadPoint], target_a: f64) -> Result<ReadPoint, String> {
    if points.is_empty() {
        return Err("no read-stack figures".into());
    }
    for p in points {
        let usable = |v: f64| v.is_finite() && v > 0.0;
        if p.fingers == 0 || !usable(p.current_a) || !usable(p.linear_ohm) {
            return Err(format!("read stack of {} fingers: unusable figures {p:?}", p.fingers));
        }
    }
    points
        .iter()
        .filter(|p| p.current_a >= target_a)
        .min_by_key(|p| p.fingers)
        .cloned()
        .ok_or_else(|| {
            let best = points.iter().map(|p| p.current_a).fold(0.0, f64::max);
            format!("no read stack reaches {:.1} uA: {:.1} uA at best", target_a * 1e6, best * 1e6)
        })
}

/// Stack resistance from the table: both devices at the 0 V rail, in series
pub fn stack_table_ohm(row: &DeviceRow, fingers: u32) -> f64 {
    2.0 * row.n_low / f64::from(fingers)
}

/// Source value rounded to 1 nV
fn volts(v: f64) -> String {
    format!("{}", (v * 1e9).round() / 1e9)
}

/// Deck of the read stack at each width, from unit fingers in parallel as the cell's netlist has them
///
/// Each width is drawn twice: with RBL held at vdd, for the read current, and
/// at DROP_V, for the linear resistance that the device table predicts.
pub fn read_deck(library_line: &str, case: &Case, widths: &[u32]) -> Result<String, String> {
    if widths.is_empty() || widths.contains(&0) {
        return Err(format!("read-stack widths {widths:?} are not usable"));
    }
    let nmos = devices::Device::Nmos.model();
    let mut deck = format!("* Read stack of the 8T cell, {}\n{library_line}\n.temp {}\n\n", case.label(), case.temp_c);
    deck.push_str(&format!("Vdd vdd 0 {}\nVlow low 0 {}\n", volts(case.vdd), volts(DROP_V)));
    for &f in widths {
        deck.push_str(&format!("\n* {f} fingers\nVrbl{f} rbl{f} 0 {}\nVlin{f} lin{f} 0 {}\n", volts(case.vdd), volts(DROP_V)));
        for (top, bottom) in [(format!("rbl{f}"), format!("rx{f}")), (format!("lin{f}"), format!("lx{f}"))] {
            for k in 0..f {
                deck.push_str(&format!("Xt_{top}_{k} {top} vdd {bottom} 0 {nmos} w={FINGER_W_UM} l={FINGER_L_UM}\n"));
                deck.push_str(&format!("Xb_{top}_{k} {bottom} vdd 0 0 {nmos} w={FINGER_W_UM} l={FINGER_L_UM}\n"));
            }
        }
    }
    deck.push_str("\n.control\nop\n");
    for &f in widths {
        deck.push_str(&format!(
            "let read_a_{f} = -i(vrbl{f})\necho \"read_a_{f} = $&read_a_{f}\"\n\
             let linear_ohm_{f} = v(lin{f}) / (-i(vlin{f}))\necho \"linear_ohm_{f} = $&linear_ohm_{f}\"\n"
        ));
    }
    deck.push_str(".endc\n\n.end\n");
    Ok(deck)
}

/// Figures of the read-stack deck; a missing, garbled or non-positive figure is an error
pub fn parse_read(output: &str, widths: &[u32]) -> Result<Vec<ReadPoint>, String> {
    let names: Vec<String> = widths
        .iter()
        .flat_map(|f| [format!("read_a_{f}"), format!("linear_ohm_{f}")])
        .collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice::figures(output, &refs).map_err(|e| e.to_string())?;
    let mut points = Vec::new();
    for (k, &f) in widths.iter().enumerate() {
        let (current_a, linear_ohm) = (values[2 * k], values[2 * k + 1]);
        if current_a <= 0.0 || linear_ohm <= 0.0 {
            return Err(format!("read stack of {f} fingers: {current_a} A and {linear_ohm} ohm are not positive"));
        }
        points.push(ReadPoint { fingers: f, current_a, linear_ohm });
    }
    Ok(points)
}

/// Simulate the read stack at every width up to MAX_FINGERS in one run folder
pub fn simulate_read(pdk_root: &Path, folder: &Path, case: &Case) -> Result<Vec<ReadPoint>, String> {
    let widths: Vec<u32> = (1..=MAX_FINGERS).collect();
    let deck = read_deck(&ngspice::kit_section(pdk_root, &case.process).map_err(|e| e.to_string())?, case, &widths)?;
    let run = Run::new(folder, SEED).map_err(|e| e.to_string())?;
    let output = run.simulate(pdk_root, &deck).map_err(|e| e.to_string())?;
    let in_folder = |e: String| format!("{e} (in {})", run.folder.display());
    let temps = devices::analysis_temps(&output).map_err(|e| in_folder(e.to_string()))?;
    if temps.len() != 1 || (temps[0] - case.temp_c).abs() > 1e-6 {
        return Err(in_folder(format!("the read stack ran at {temps:?} C, not {} C", case.temp_c)));
    }
    parse_read(&output, &widths).map_err(in_folder)
}

#[derive(Deserialize)]
struct LimitsFile {
    corner: Vec<CornerEntry>,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    res: String,
    temp: f64,
    vdd: f64,
}

/// A corner of a limits file's text
pub fn parse_corner(text: &str, name: &str) -> Result<Case, String> {
    let file: LimitsFile = toml::from_str(text).map_err(|e| e.to_string())?;
    let entry = file
        .corner
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| format!("no [[corner]] named {name}"))?;
    let res = match entry.res.as_str() {
        "typ" => ResCorner::Nominal,
        "high" => ResCorner::High,
        "low" => ResCorner::Low,
        other => return Err(format!("corner {name}: unknown resistor corner '{other}'")),
    };
    Ok(Case {
        corner: entry.name.clone(),
        process: entry.process.clone(),
        res,
        temp_c: entry.temp,
        vdd: entry.vdd,
    })
}

/// The typical corner of signoff/regfile_8x8.limits.toml
pub fn typical_case() -> Result<Case, String> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/regfile_8x8.limits.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse_corner(&text, "tt").map_err(|e| format!("{}: {e}", path.display()))
}

/// Size the cell from the device table and the read-stack figures at the typical case
pub fn size_from(table: &DeviceTable, tt: &Case, read_points: &[ReadPoint]) -> Result<Sizing, String> {
    table.check().map_err(|e| e.to_string())?;
    let row = table
        .row(tt)
        .ok_or_else(|| format!("the device table has no row at {}", tt.label()))?;

    // Size the write access against the smallest pull-up
    let pull_up = 1;
    let (access, write) = choose_access(&table.rows, pull_up)?;
    let pull_down = access * CELL_RATIO;

    // Size the read stack at the typical case
    let read_target_a = read_target_a(tt.vdd);
    let read = choose_read(read_points, read_target_a)?;

    let cell = CellSizing {
        access,
        pull_down,
        pull_up,
        read: read.fingers,
        buffer_n: BUFFER.0,
        buffer_p: BUFFER.1,
    };
    Ok(Sizing {
        cell,
        write,
        write_tt: write_level(row, access, pull_up),
        stack_table_ohm: stack_table_ohm(row, read.fingers),
        read,
        read_target_a,
        read_case: tt.clone(),
    })
}

/// Size the cell: device table from kit_dir, read stack simulated in folder
pub fn size(kit_dir: &Path, folder: &Path) -> Result<Sizing, String> {
    let table = DeviceTable::read(&DeviceTable::path(kit_dir), FINGER_W_UM).map_err(|e| e.to_string())?;
    let tt = typical_case()?;
    let pdk_root = ngspice::pdk_root().map_err(|e| e.to_string())?;
    let points = simulate_read(&pdk_root, folder, &tt)?;
    size_from(&table, &tt, &points)
}

/// Lines of the sizer's figures, as `cumin regfile` prints them
pub fn report(sizing: &Sizing) -> Vec<String> {
    let c = &sizing.cell;
    vec![
        format!(
            "fingers (w = {FINGER_W_UM} um, l = {FINGER_L_UM} um): access {}, pull-down {}, pull-up {}, read stack {} + {}, tap buffer {}n/{}p",
            c.access, c.pull_down, c.pull_up, c.read, c.read, c.buffer_n, c.buffer_p
        ),
        format!("cell ratio      {:.2} (pull-down over access, set for the write)", c.cell_ratio()),
        format!("pull-up ratio   {:.2} (pull-up over access)", c.pull_up_ratio()),
        format!(
            "write level     {:.3} of vdd at worst ({}), {:.3} at tt, at most {WRITE_LEVEL_MAX}",
            sizing.write.level, sizing.write.case, sizing.write_tt
        ),
        format!(
            "read current    {:.1} uA at {} (ngspice op, RBL at vdd), at least {:.1} uA",
            sizing.read.current_a * 1e6,
            sizing.read_case.label(),
            sizing.read_target_a * 1e6
        ),
        format!(
            "read stack      {:.0} ohm at {} V (ngspice op), {:.0} ohm from the device table",
            sizing.read.linear_ohm, DROP_V, sizing.stack_table_ohm
        ),
        "read stability  the read port is decoupled: Q drives only the gate of the lower read device".to_string(),
    ]
}
