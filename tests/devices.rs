// Unit finger and gate on-resistance and off current against ngspice

use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

use cumin_ladder::corners::{Case, Corners};
use cumin_ladder::devices::{self, Device, DeviceRow, DeviceTable, Position, FINGER_W_UM, OFF_DROPS_V, SWITCH_FINGER_W_UM};
use cumin_ladder::ngspice::{self, Run};

/// Folder of one test under target/
fn folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("devices").join(name)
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

/// Tables of the command (bit-cell finger, then switch finger), run once and shared by the tests
fn tables() -> &'static [DeviceTable] {
    static TABLES: OnceLock<Vec<DeviceTable>> = OnceLock::new();
    TABLES.get_or_init(|| {
        let kit_dir = folder("kit");
        let _ = std::fs::remove_dir_all(&kit_dir);
        eprintln!("running devices::command into {}", kit_dir.display());
        let start = Instant::now();
        let tables = devices::command(&kit_dir).expect("devices command");
        eprintln!("devices::command took {:.1} s", start.elapsed().as_secs_f64());
        assert_eq!(tables.len(), 2, "one table for each finger");
        tables
    })
}

/// Table of the switch finger, which the DAC's sizer reads
fn table() -> &'static DeviceTable {
    &tables()[1]
}

/// Table of the bit cell's finger, which the register-file sizer reads
fn cell_table() -> &'static DeviceTable {
    &tables()[0]
}

fn print_row(row: &DeviceRow) {
    eprintln!(
        "  {} ({}) {} C {} V: n_low {:.4e} n_mid {:.4e} n_high {:.4e} p_low {:.4e} p_mid {:.4e} p_high {:.4e} ohm",
        row.corner,
        row.process,
        row.temp_c,
        row.vdd,
        row.n_low,
        row.n_mid,
        row.n_high,
        row.p_low,
        row.p_mid,
        row.p_high
    );
}

fn relative(a: f64, b: f64) -> f64 {
    a / b - 1.0
}

#[test]
fn tables_are_for_their_fingers() {
    let tables = tables();
    assert_eq!(tables[0].finger_w_um, FINGER_W_UM);
    assert_eq!(tables[1].finger_w_um, SWITCH_FINGER_W_UM);

    // Read back each file the command wrote, and refuse it for the other finger
    let kit = folder("kit");
    for (path, table, other) in [
        (DeviceTable::path(&kit), &tables[0], SWITCH_FINGER_W_UM),
        (DeviceTable::switch_path(&kit), &tables[1], FINGER_W_UM),
    ] {
        let read = DeviceTable::read(&path, table.finger_w_um).expect("the table reads back");
        assert_eq!(&read, table);
        let e = DeviceTable::read(&path, other).unwrap_err();
        eprintln!("{} read for a {other} um finger: {e}", path.display());
        assert!(e.0.contains("finger"));
    }

    // Where a device is on (NMOS at 0 V, PMOS at vdd), the wider finger conducts
    // about as much more as it is wider, at every case; where it is nearly off,
    // junction leakage sets the figure and no such ratio holds
    let width_ratio = SWITCH_FINGER_W_UM / FINGER_W_UM;
    for (narrow, wide) in tables[0].rows.iter().zip(&tables[1].rows) {
        assert_eq!((narrow.corner.as_str(), narrow.temp_c, narrow.vdd), (wide.corner.as_str(), wide.temp_c, wide.vdd));
        for (device, position) in [(Device::Nmos, Position::Low), (Device::Pmos, Position::High)] {
            let ratio = narrow.ohm(device, position) / wide.ohm(device, position);
            assert!(
                ratio > 0.8 * width_ratio && ratio < 1.3 * width_ratio,
                "{} {} C {} V {device:?} {position:?}: ratio {ratio}",
                narrow.corner,
                narrow.temp_c,
                narrow.vdd
            );
        }
    }
    let tt = case("tt", 27.0, 1.8);
    let (narrow, wide) = (tables[0].row(&tt).unwrap(), tables[1].row(&tt).unwrap());
    eprintln!(
        "tt: NMOS at 0 V {:.4e} ohm ({FINGER_W_UM} um) and {:.4e} ohm ({SWITCH_FINGER_W_UM} um), ratio {:.3}",
        narrow.n_low,
        wide.n_low,
        narrow.n_low / wide.n_low
    );
}

#[test]
fn table_covers_every_case() {
    let table = table();
    let cases = cases();
    eprintln!("table has {} rows for {} cases", table.rows.len(), cases.len());
    assert_eq!(cases.len(), 27);
    assert_eq!(table.rows.len(), 27);
    for c in &cases {
        let row = table.row(c).unwrap_or_else(|| panic!("no row for {}", c.label()));
        for device in Device::ALL {
            for position in Position::ALL {
                let value = row.ohm(device, position);
                assert!(value.is_finite() && value > 0.0, "{}: {value}", c.label());
            }
        }
    }

    // Read back the file the command wrote
    let read = DeviceTable::read(&DeviceTable::switch_path(&folder("kit")), SWITCH_FINGER_W_UM)
        .expect("devices_switch.toml reads back");
    assert_eq!(&read, table);
    eprintln!("devices_switch.toml reads back equal");

    for (label, c) in [
        ("tt 27 C 1.8 V", case("tt", 27.0, 1.8)),
        ("ss 125 C 1.62 V", case("slow", 125.0, 1.62)),
        ("ss -40 C 1.62 V", case("slow", -40.0, 1.62)),
    ] {
        eprintln!("{label}");
        print_row(table.row(&c).unwrap());
    }
}

/// Figures of benches/study/README.md for the same 1 um devices, in ohm
#[test]
fn table_matches_the_study() {
    let table = cell_table();
    let tt = table.row(&case("tt", 27.0, 1.8)).unwrap();
    let ss = table.row(&case("slow", -40.0, 1.62)).unwrap();
    let checks = [
        ("tt n_low", tt.n_low, 821.0),
        ("tt n_mid", tt.n_mid, 13.4e3),
        ("tt p_high", tt.p_high, 3.62e3),
        ("tt p_mid", tt.p_mid, 62.0e3),
        ("ss -40 C 1.62 V n_low", ss.n_low, 839.0),
        ("ss -40 C 1.62 V n_mid", ss.n_mid, 378e3),
        ("ss -40 C 1.62 V p_high", ss.p_high, 4.76e3),
        ("ss -40 C 1.62 V p_mid", ss.p_mid, 8.79e6),
    ];
    for (name, value, study) in checks {
        let diff = relative(value, study);
        eprintln!("{name}: table {value:.4e} ohm, study {study:.4e} ohm, {:+.3}%", 100.0 * diff);
        assert!(diff.abs() < 0.01, "{name} differs from the study by {:.2}%", 100.0 * diff);
    }
}

/// Second simulation of one case: .temp and fixed sources, terminal currents where the device is on
///
/// The on and mid-rail devices are measured by the mean of their two terminal
/// currents. The nearly-off devices take the inner drain current, as the
/// table does, because their junction gmin leakage is larger than the channel current.
fn single_point(name: &str, process: &str, temp_c: f64, vdd: f64, w: f64) -> [f64; 6] {
    let root = pdk_root();
    let lib = ngspice::kit_section(&root, process).unwrap();
    let (mid_a, mid_b) = (vdd / 2.0 + 0.005, vdd / 2.0 - 0.005);
    let high_b = vdd - 0.01;
    let deck = format!(
        "* Single point cross-check, {process} {temp_c} C {vdd} V
{lib}
.temp {temp_c}

Vdd vdd 0 {vdd}
Vnla nla 0 0.01
Vnlb nlb 0 0
Xnl nla vdd nlb 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
Vnma nma 0 {mid_a:.6}
Vnmb nmb 0 {mid_b:.6}
Xnm nma vdd nmb 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
Vnha nha 0 {vdd}
Vnhb nhb 0 {high_b:.6}
Xnh nha vdd nhb 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
Vpla pla 0 0.01
Vplb plb 0 0
Xpl pla 0 plb vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1
Vpma pma 0 {mid_a:.6}
Vpmb pmb 0 {mid_b:.6}
Xpm pma 0 pmb vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1
Vpha pha 0 {vdd}
Vphb phb 0 {high_b:.6}
Xph pha 0 phb vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1

.control
op
let x_n_low = 0.01 / ((i(vnlb) - i(vnla)) / 2)
let x_n_mid = 0.01 / ((i(vnmb) - i(vnma)) / 2)
let x_p_mid = 0.01 / ((i(vpmb) - i(vpma)) / 2)
let x_p_high = 0.01 / ((i(vphb) - i(vpha)) / 2)
let x_n_high = 0.01 / @m.xnh.msky130_fd_pr__nfet_01v8[id]
let x_p_low = 0.01 / @m.xpl.msky130_fd_pr__pfet_01v8[id]
echo \"x_n_low = $&x_n_low\"
echo \"x_n_mid = $&x_n_mid\"
echo \"x_n_high = $&x_n_high\"
echo \"x_p_low = $&x_p_low\"
echo \"x_p_mid = $&x_p_mid\"
echo \"x_p_high = $&x_p_high\"
.endc

.end
"
    );
    eprintln!("running the single point deck {name}");
    let run = Run::new(&folder(name), 1).unwrap();
    let output = run.simulate(&root, &deck).expect("single point run");
    assert_eq!(devices::analysis_temps(&output).unwrap(), vec![temp_c]);
    let names = ["x_n_low", "x_n_mid", "x_n_high", "x_p_low", "x_p_mid", "x_p_high"];
    ngspice::figures(&output, &names).unwrap().try_into().unwrap()
}

/// Compare a table row with its single point deck, within 0.1%
fn compare_with_single_point(row: &DeviceRow, single: [f64; 6]) {
    let names = ["n_low", "n_mid", "n_high", "p_low", "p_mid", "p_high"];
    let grid = [row.n_low, row.n_mid, row.n_high, row.p_low, row.p_mid, row.p_high];
    for ((name, one), table_value) in names.iter().zip(single).zip(grid) {
        let diff = relative(table_value, one);
        eprintln!("  {name}: single point {one:.5e} ohm, table {table_value:.5e} ohm, {:+.4}%", 100.0 * diff);
        assert!(diff.abs() < 1e-3, "{name} differs by {:.3}%", 100.0 * diff);
    }
}

#[test]
fn single_point_deck_agrees_cold() {
    // The bit cell's finger first, then the switch finger
    let cell_row = cell_table().row(&case("slow", -40.0, 1.62)).unwrap();
    let single = single_point("single_point_ss_m40_1v62_w1", "ss", -40.0, 1.62, FINGER_W_UM);
    eprintln!("ss -40 C 1.62 V, {FINGER_W_UM} um finger");
    compare_with_single_point(cell_row, single);
    let table = table();
    let row = table.row(&case("slow", -40.0, 1.62)).unwrap();
    let single = single_point("single_point_ss_m40_1v62", "ss", -40.0, 1.62, SWITCH_FINGER_W_UM);
    eprintln!("ss -40 C 1.62 V, {SWITCH_FINGER_W_UM} um finger");
    compare_with_single_point(row, single);

    // The same supply at 27 C must differ, so the agreement is not a deck default
    let warm = table.row(&case("slow", 27.0, 1.62)).unwrap();
    eprintln!("ss 1.62 V n_mid: {:.4e} ohm at -40 C, {:.4e} ohm at 27 C", row.n_mid, warm.n_mid);
    assert!(row.n_mid > 2.0 * warm.n_mid);
}

/// The last point of the slow deck, after the temperature has gone down and up again
#[test]
fn single_point_deck_agrees_hot() {
    let table = table();
    let row = table.row(&case("slow", 125.0, 1.98)).unwrap();
    let single = single_point("single_point_ss_125_1v98", "ss", 125.0, 1.98, SWITCH_FINGER_W_UM);
    eprintln!("ss 125 C 1.98 V, {SWITCH_FINGER_W_UM} um finger");
    compare_with_single_point(row, single);
}

#[test]
fn gate_op_matches_unit_fingers() {
    let table = table();
    let c = case("slow", -40.0, 1.62);
    let row = table.row(&c).unwrap();
    let root = pdk_root();
    for position in [Position::Low, Position::High] {
        let name = format!("gate_8n_24p_{}", position.name());
        eprintln!("running {name} at {}", c.label());
        let simulated = devices::gate_on_resistance_op(&root, &folder(&name), &c, 8, 24, position, SWITCH_FINGER_W_UM).unwrap();
        let predicted = row.gate_ohm(8, 24, position);
        let diff = relative(simulated, predicted);
        eprintln!(
            "{name}: op {simulated:.5e} ohm, 1/(8/R_n + 24/R_p) {predicted:.5e} ohm, {:+.3}%",
            100.0 * diff
        );
        assert!(diff.abs() < 0.05, "{name} differs by {:.2}%", 100.0 * diff);
    }
}

#[test]
fn devices_have_the_expected_sense() {
    let table = table();
    for row in &table.rows {
        assert!(row.n_low < row.n_high, "{} {} {}: NMOS not stronger at the low rail", row.corner, row.temp_c, row.vdd);
        assert!(row.p_high < row.p_low, "{} {} {}: PMOS not stronger at the high rail", row.corner, row.temp_c, row.vdd);
        assert!(row.n_low < row.n_mid && row.p_high < row.p_mid);
    }
    eprintln!("NMOS stronger at the low rail and PMOS at the high rail in all {} rows", table.rows.len());

    // Mid-rail gate of one finger each, cold at low supply
    let row = table.row(&case("slow", -40.0, 1.62)).unwrap();
    let ratio = row.gate_ohm(1, 1, Position::Mid) / row.gate_ohm(1, 1, Position::Low);
    eprintln!("ss -40 C 1.62 V: unit gate mid/low = {ratio:.1}");
    assert!(ratio > 20.0);
}

#[test]
fn gate_prediction_matches_a_hand_calculation() {
    let row = DeviceRow {
        corner: "tt".into(),
        process: "tt".into(),
        temp_c: 27.0,
        vdd: 1.8,
        n_low: 1000.0,
        n_mid: 2000.0,
        n_high: 5000.0,
        p_low: 3000.0,
        p_mid: 4000.0,
        p_high: 6000.0,
        n_off_low: [1e-11, 2e-11],
        n_off_high: [1e-20, 2e-20],
        p_off_low: [1e-20, 2e-20],
        p_off_high: [1e-9, 2e-9],
    };
    // 1/(1/1000 + 1/3000) = 750, 1/(8/1000 + 24/3000) = 62.5
    assert!((row.gate_ohm(1, 1, Position::Low) - 750.0).abs() < 1e-9);
    assert!((row.gate_ohm(8, 24, Position::Low) - 62.5).abs() < 1e-9);
    // 1/(2/5000 + 1/6000) = 1764.7, and with the counts swapped 1/(1/5000 + 2/6000) = 1875
    assert!((row.gate_ohm(2, 1, Position::High) - 1.0 / (2.0 / 5000.0 + 1.0 / 6000.0)).abs() < 1e-9);
    assert!((row.gate_ohm(1, 2, Position::High) - 1875.0).abs() < 1e-9);
    assert_eq!(row.ohm(Device::Pmos, Position::Mid), 4000.0);
    assert_eq!(row.ohm(Device::Nmos, Position::High), 5000.0);
    eprintln!("gate prediction matches the hand values");
}

/// Printed figures of one synthetic point: six on-resistances, then the eight off currents
fn one_point_output(values: [&str; 6], off: [&str; 8]) -> String {
    let names = ["n_low_0", "n_mid_0", "n_high_0", "p_low_0", "p_mid_0", "p_high_0"];
    let off_names = [
        "n_off_low_0_0",
        "n_off_low_1_0",
        "n_off_high_0_0",
        "n_off_high_1_0",
        "p_off_low_0_0",
        "p_off_low_1_0",
        "p_off_high_0_0",
        "p_off_high_1_0",
    ];
    let on: String = names.iter().zip(values).map(|(n, v)| format!("{n} = {v}\n")).collect();
    let leak: String = off_names.iter().zip(off).map(|(n, v)| format!("{n} = {v}\n")).collect();
    on + &leak
}

const GOOD_OFF: [&str; 8] = ["5.8E-11", "1.1E-10", "1.3E-26", "2.1E-25", "1.1E-25", "2.7E-24", "8.2E-09", "1.7E-08"];

#[test]
fn parser_refuses_bad_output() {
    let point = [case("tt", 27.0, 1.8)];
    let good = ["8.2E+02", "1.3E+04", "1.0E+17", "2.0E+16", "6.2E+04", "3.6E+03"];
    let rows = devices::parse_corner(&one_point_output(good, GOOD_OFF), &point).unwrap();
    assert_eq!(rows[0].n_low, 820.0);
    assert_eq!(rows[0].p_high, 3600.0);
    assert_eq!(rows[0].p_low, 2.0e16);
    assert_eq!(rows[0].p_off_high, [8.2e-9, 1.7e-8]);
    assert_eq!(rows[0].n_off_low, [5.8e-11, 1.1e-10]);

    let bad = [
        ("garbled", ["8.2E+0x", "1.3E+04", "1.0E+17", "2.0E+16", "6.2E+04", "3.6E+03"]),
        ("empty", ["", "1.3E+04", "1.0E+17", "2.0E+16", "6.2E+04", "3.6E+03"]),
        ("nan", ["8.2E+02", "nan", "1.0E+17", "2.0E+16", "6.2E+04", "3.6E+03"]),
        ("infinite", ["8.2E+02", "1.3E+04", "inf", "2.0E+16", "6.2E+04", "3.6E+03"]),
        ("negative", ["8.2E+02", "1.3E+04", "1.0E+17", "-2.0E+16", "6.2E+04", "3.6E+03"]),
        ("zero", ["8.2E+02", "1.3E+04", "1.0E+17", "2.0E+16", "0", "3.6E+03"]),
    ];
    for (what, values) in bad {
        let e = devices::parse_corner(&one_point_output(values, GOOD_OFF), &point).unwrap_err();
        eprintln!("{what}: {e}");
    }

    // Off currents that are garbled, not positive, or falling with the drop
    let off_bad = [
        ("garbled off current", ["5.8E-11", "1.1E-10", "1.3E-26", "2.1E-25", "1.1E-25", "2.7E-24", "8.2E-0g", "1.7E-08"]),
        ("empty off current", ["5.8E-11", "", "1.3E-26", "2.1E-25", "1.1E-25", "2.7E-24", "8.2E-09", "1.7E-08"]),
        ("nan off current", ["5.8E-11", "1.1E-10", "nan", "2.1E-25", "1.1E-25", "2.7E-24", "8.2E-09", "1.7E-08"]),
        ("negative off current", ["-5.8E-11", "1.1E-10", "1.3E-26", "2.1E-25", "1.1E-25", "2.7E-24", "8.2E-09", "1.7E-08"]),
        ("zero off current", ["5.8E-11", "1.1E-10", "1.3E-26", "2.1E-25", "0", "2.7E-24", "8.2E-09", "1.7E-08"]),
        ("off current falling with the drop", ["5.8E-11", "1.1E-10", "1.3E-26", "2.1E-25", "1.1E-25", "2.7E-24", "1.7E-08", "8.2E-09"]),
    ];
    for (what, off) in off_bad {
        let e = devices::parse_corner(&one_point_output(good, off), &point).unwrap_err();
        eprintln!("{what}: {e}");
    }

    // Repeated and missing figures
    let mut twice = one_point_output(good, GOOD_OFF);
    twice.push_str("p_high_0 = 3.6E+03\n");
    eprintln!("repeated: {}", devices::parse_corner(&twice, &point).unwrap_err());
    let mut twice_off = one_point_output(good, GOOD_OFF);
    twice_off.push_str("p_off_high_1_0 = 1.7E-08\n");
    eprintln!("repeated off current: {}", devices::parse_corner(&twice_off, &point).unwrap_err());
    let lines: Vec<String> = one_point_output(good, GOOD_OFF).lines().map(|l| format!("{l}\n")).collect();
    let missing: String = lines[..5].concat() + &lines[6..].concat();
    eprintln!("missing: {}", devices::parse_corner(&missing, &point).unwrap_err());
    let missing_off: String = lines[..lines.len() - 1].concat();
    eprintln!("missing off current: {}", devices::parse_corner(&missing_off, &point).unwrap_err());
}

#[test]
fn parser_refuses_a_truncated_run() {
    let _ = table();
    let output = std::fs::read_to_string(folder("kit").join("runs/devices/tt/run.out")).expect("tt run output");
    let tt: Vec<Case> = cases().into_iter().filter(|c| c.corner == "tt").collect();
    assert_eq!(devices::parse_corner(&output, &tt).unwrap().len(), 9);
    let cut = &output[..output.len() / 2];
    let e = devices::parse_corner(cut, &tt).unwrap_err();
    eprintln!("truncated run output: {e}");

    // One point more than the run printed
    let mut more = tt.clone();
    more.push(Case { vdd: 1.7, ..tt[0].clone() });
    eprintln!("point not in the run: {}", devices::parse_corner(&output, &more).unwrap_err());
}

#[test]
fn analysis_temperatures_are_read() {
    let text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n";
    assert_eq!(devices::analysis_temps(text).unwrap(), vec![-40.0, 125.0]);
    assert!(devices::analysis_temps("Doing analysis at TEMP = hot and TNOM = 27\n").is_err());
    assert!(devices::analysis_temps("no analysis\n").unwrap().is_empty());
    eprintln!("analysis temperatures read");
}

#[test]
fn table_file_refuses_bad_input() {
    let table = table();
    let dir = folder("files");
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();

    // Missing file
    let e = DeviceTable::read(&dir.join("devices.toml"), SWITCH_FINGER_W_UM).unwrap_err();
    eprintln!("missing: {e}");
    assert!(e.0.contains("cannot read"));

    // Round trip, then damaged copies
    let text = table.to_toml().unwrap();
    assert_eq!(&DeviceTable::parse(&text, SWITCH_FINGER_W_UM).unwrap(), table);
    let damaged = [
        ("truncated", text[..text.len() / 2].to_string()),
        ("not toml", "this is not a table\n".to_string()),
        ("no rows", "finger_w_um = 2.0\nfinger_l_um = 0.15\ndrop_v = 0.01\noff_drops_v = [0.1, 0.4]\nrow = []\n".to_string()),
        ("other finger", text.replacen("finger_l_um = 0.15", "finger_l_um = 0.18", 1)),
        ("other width", text.replacen("finger_w_um = 2.0", "finger_w_um = 2.005", 1)),
        ("other drop", text.replacen("drop_v = 0.01", "drop_v = 0.02", 1)),
        ("unknown field", text.replacen("n_low =", "n_extra = 1.0\nn_low =", 1)),
        ("negative value", text.replacen("n_low = ", "n_low = -", 1)),
        ("missing value", remove_first_line(&text, "p_mid = ")),
        ("other off drops", text.replacen("off_drops_v = [0.1, 0.4]", "off_drops_v = [0.1, 0.3]", 1)),
        ("no off drops", remove_first_line(&text, "off_drops_v = ")),
        ("negative off current", text.replacen("p_off_high = [", "p_off_high = [-", 1)),
        ("garbled off current", text.replacen("p_off_high = [", "p_off_high = [x", 1)),
        ("one off current", replace_first_line(&text, "n_off_low = ", "n_off_low = [1e-11]")),
        ("off current falling with the drop", replace_first_line(&text, "n_off_low = ", "n_off_low = [2e-11, 1e-11]")),
        ("missing off current", remove_first_line(&text, "p_off_low = ")),
        ("repeated row", repeat_first_row(&text)),
    ];
    for (what, bad) in damaged {
        let path = dir.join(format!("{}.toml", what.replace(' ', "_")));
        std::fs::write(&path, &bad).unwrap();
        let e = DeviceTable::read(&path, SWITCH_FINGER_W_UM).unwrap_err();
        eprintln!("{what}: {e}");
    }
}

fn remove_first_line(text: &str, start: &str) -> String {
    let mut done = false;
    let mut out = String::new();
    for line in text.lines() {
        if !done && line.starts_with(start) {
            done = true;
            continue;
        }
        out.push_str(line);
        out.push('\n');
    }
    assert!(done, "no line starting {start:?}");
    out
}

fn replace_first_line(text: &str, start: &str, with: &str) -> String {
    let mut done = false;
    let mut out = String::new();
    for line in text.lines() {
        if !done && line.starts_with(start) {
            done = true;
            out.push_str(with);
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    assert!(done, "no line starting {start:?}");
    out
}

fn repeat_first_row(text: &str) -> String {
    let start = text.find("[[row]]").expect("a row");
    let end = text[start + 1..].find("[[row]]").map_or(text.len(), |i| start + 1 + i);
    format!("{}{}", text, &text[start..end])
}

#[test]
fn table_refuses_cases_it_does_not_hold() {
    let table = table();
    let tt = case("tt", 27.0, 1.8);
    assert!(table.row(&tt).is_some());
    let absent = [
        ("other supply", Case { vdd: 1.7, ..tt.clone() }),
        ("just past the temperature", Case { temp_c: 27.000001, ..tt.clone() }),
        ("just past the supply", Case { vdd: 1.800001, ..tt.clone() }),
        ("other process", Case { process: "ss".into(), ..tt.clone() }),
        ("other corner", Case { corner: "nokit".into(), ..tt.clone() }),
    ];
    for (what, c) in absent {
        assert!(table.row(&c).is_none(), "{what}: {} found", c.label());
        eprintln!("{what}: {} not in the table", c.label());
    }
}

#[test]
fn runs_refuse_a_missing_kit() {
    let nokit = Path::new("/nonexistent/nokit");
    let c = case("tt", 27.0, 1.8);
    let e = devices::characterise(nokit, &folder("nokit"), std::slice::from_ref(&c), SWITCH_FINGER_W_UM).unwrap_err();
    eprintln!("characterise: {e}");
    assert!(e.0.contains("no model library"));
    let e = devices::gate_on_resistance_op(nokit, &folder("nokit_gate"), &c, 1, 1, Position::Low, SWITCH_FINGER_W_UM)
        .unwrap_err();
    eprintln!("gate op: {e}");
    assert!(e.0.contains("no model library"));
}

#[test]
fn runs_refuse_bad_requests() {
    let root = pdk_root();
    let c = case("tt", 27.0, 1.8);
    let checks = [
        ("no cases", devices::characterise(&root, &folder("bad"), &[], SWITCH_FINGER_W_UM).unwrap_err()),
        (
            "repeated case",
            devices::characterise(&root, &folder("bad"), &[c.clone(), c.clone()], SWITCH_FINGER_W_UM).unwrap_err(),
        ),
        (
            "process not in the kit",
            devices::characterise(&root, &folder("bad"), &[Case { process: "nokit".into(), ..c.clone() }], SWITCH_FINGER_W_UM)
                .unwrap_err(),
        ),
        (
            "corner with two processes",
            devices::characterise(
                &root,
                &folder("bad"),
                &[c.clone(), Case { process: "ss".into(), vdd: 1.62, ..c.clone() }],
                SWITCH_FINGER_W_UM,
            )
            .unwrap_err(),
        ),
        (
            "supply too low",
            devices::characterise(&root, &folder("bad"), &[Case { vdd: 0.04, ..c.clone() }], SWITCH_FINGER_W_UM).unwrap_err(),
        ),
        (
            "gate without PMOS",
            devices::gate_on_resistance_op(&root, &folder("bad_gate"), &c, 1, 0, Position::Low, SWITCH_FINGER_W_UM).unwrap_err(),
        ),
        (
            "finger of no width",
            devices::characterise(&root, &folder("bad"), std::slice::from_ref(&c), 0.0).unwrap_err(),
        ),
        (
            "gate of fingers of no width",
            devices::gate_on_resistance_op(&root, &folder("bad_gate"), &c, 1, 1, Position::Low, 0.0).unwrap_err(),
        ),
        (
            "gate of fingers of width NaN",
            devices::gate_on_resistance_op(&root, &folder("bad_gate"), &c, 1, 1, Position::Low, f64::NAN).unwrap_err(),
        ),
    ];
    for (what, e) in checks {
        eprintln!("{what}: {e}");
    }
}

/// Off current of one finger from a deck of its own: .temp, fixed sources and the terminal current
///
/// The string-side source carries the channel current and the junctions' gmin
/// leakage at that terminal, about 1 pA, so a hot figure of nA must agree within 1%.
fn off_single_point(name: &str, case: &Case, device: Device, position: Position, drop: f64) -> f64 {
    let root = pdk_root();
    let lib = ngspice::kit_section(&root, &case.process).unwrap();
    let vdd = case.vdd;
    let (string_v, nodes) = match (device, position) {
        (Device::Nmos, Position::Low) => (drop, "s 0 0 0 sky130_fd_pr__nfet_01v8"),
        (Device::Pmos, Position::High) => (vdd - drop, "s vdd vdd vdd sky130_fd_pr__pfet_01v8"),
        other => panic!("no single point deck for {other:?}"),
    };
    let deck = format!(
        "* Off current cross-check, {} {device:?} {position:?} at {drop} V
{lib}
.temp {}

Vdd vdd 0 {vdd}
Vs s 0 {string_v:.6}
X1 {nodes} w={SWITCH_FINGER_W_UM} l=0.15 nf=1

.control
op
let off_amps = abs(i(vs))
echo \"off_amps = $&off_amps\"
.endc

.end
",
        case.label(),
        case.temp_c
    );
    eprintln!("running the off-current deck {name}");
    let run = Run::new(&folder(name), 1).unwrap();
    let output = run.simulate(&root, &deck).expect("off-current run");
    assert_eq!(devices::analysis_temps(&output).unwrap(), vec![case.temp_c]);
    ngspice::figures(&output, &["off_amps"]).unwrap()[0]
}

#[test]
fn off_current_matches_a_single_point() {
    let table = table();
    let hot = case("fast", 125.0, 1.62);
    let row = table.row(&hot).unwrap();
    let checks = [
        ("p_off_high_0.4V", Device::Pmos, Position::High, 1, "PMOS at the vdd rail"),
        ("n_off_low_0.1V", Device::Nmos, Position::Low, 0, "NMOS at the 0 V rail"),
    ];
    for (name, device, position, drop, what) in checks {
        let single = off_single_point(name, &hot, device, position, OFF_DROPS_V[drop]);
        let table_value = row.off_amps(device, position).unwrap()[drop];
        let diff = relative(table_value, single);
        eprintln!(
            "{} {what}, {} V drop: table {table_value:.5e} A, terminal current {single:.5e} A, {:+.3}%",
            hot.label(),
            OFF_DROPS_V[drop],
            100.0 * diff
        );
        assert!(diff.abs() < 0.01, "{name} differs by {:.2}%", 100.0 * diff);
    }

    // Check the figures that the sizer takes near each rail: the device that leaks there
    // leaks far more than the other, more hot than cold, and more at the fast corner
    for row in &table.rows {
        assert!(row.p_off_high[1] > 1e6 * row.n_off_high[1], "{} {} {}: PMOS near vdd", row.corner, row.temp_c, row.vdd);
        assert!(row.n_off_low[1] > 1e6 * row.p_off_low[1], "{} {} {}: NMOS near 0 V", row.corner, row.temp_c, row.vdd);
    }
    let at = |corner: &str, temp: f64| table.row(&case(corner, temp, 1.8)).unwrap().p_off_high[0];
    eprintln!(
        "PMOS near vdd at {} V: {:.3e} A at fast 125 C, {:.3e} A at tt 125 C, {:.3e} A at tt 27 C, {:.3e} A at tt -40 C",
        OFF_DROPS_V[0],
        at("fast", 125.0),
        at("tt", 125.0),
        at("tt", 27.0),
        at("tt", -40.0)
    );
    assert!(at("fast", 125.0) > at("tt", 125.0) && at("tt", 125.0) > 100.0 * at("tt", 27.0) && at("tt", 27.0) > at("tt", -40.0));
}
