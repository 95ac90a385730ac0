// Register file: cell sizer, netlists, ngspice checks and layouts

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::sync::OnceLock;

use cumin_ladder::configs;
use cumin_ladder::corners::Case;
use cumin_ladder::devices::{DeviceRow, DeviceTable, DROP_V};
use cumin_ladder::kit::ResCorner;
use cumin_ladder::layout::Cell;
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::regfile::array::{self, ArrayPlan};
use cumin_ladder::regfile::cell::{self, CellPlan};
use cumin_ladder::regfile::{self, CellSizing, ReadPoint, Sizing};
use cumin_ladder::rules;
use cumin_ladder::spec::RegfileSpec;

/// The sizer's run, once for every test of this file
fn sizing() -> &'static Sizing {
    static SIZING: OnceLock<Sizing> = OnceLock::new();
    SIZING.get_or_init(|| {
        eprintln!("sizing the cell from build/kit/devices.toml and a read-stack run at tt");
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("regfile/sizer");
        regfile::size(Path::new("build/kit"), &folder).expect("run `make` first for build/kit/devices.toml")
    })
}

fn table() -> DeviceTable {
    DeviceTable::read(Path::new("build/kit/devices.toml"), cumin_ladder::devices::FINGER_W_UM).expect("run `make` first for build/kit/devices.toml")
}

fn tt() -> Case {
    regfile::typical_case().expect("tt corner of the register file")
}

fn row(corner: &str, temp_c: f64, n_low: f64, p_high: f64) -> DeviceRow {
    DeviceRow {
        corner: corner.into(),
        process: "tt".into(),
        temp_c,
        vdd: 1.8,
        n_low,
        n_mid: 1e4,
        n_high: 1e12,
        p_low: 1e12,
        p_mid: 1e4,
        p_high,
        n_off_low: [1e-12, 2e-12],
        n_off_high: [1e-12, 2e-12],
        p_off_low: [1e-12, 2e-12],
        p_off_high: [1e-12, 2e-12],
    }
}

/// Fingers of each part of a generated cell netlist, with its nets
fn parts(netlist: &str) -> BTreeMap<String, (u32, Vec<String>)> {
    let mut out: BTreeMap<String, (u32, Vec<String>)> = BTreeMap::new();
    for line in netlist.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words.len(), 8, "not a device line: {line}");
        assert_eq!(&words[6..], ["w=1", "l=0.15"], "not a unit finger: {line}");
        let name = words[0][1..].rsplit_once('_').expect("finger index").0.to_string();
        let nets: Vec<String> = words[1..6].iter().map(|s| s.to_string()).collect();
        let entry = out.entry(name).or_insert((0, nets.clone()));
        assert_eq!(entry.1, nets, "fingers of one part on different nets: {line}");
        entry.0 += 1;
    }
    out
}

#[test]
fn sizes_against_hand_calculation() {
    let s = sizing();
    for line in regfile::report(s) {
        eprintln!("  {line}");
    }
    let tt = tt();
    let table = table();
    let row = table.row(&tt).expect("device table row at tt");

    // Stack resistance: two unit fingers' n_low in series, against the sizer's op at DROP_V
    let hand_ohm = 2.0 * row.n_low / f64::from(s.cell.read);
    let error = (s.read.linear_ohm - hand_ohm).abs() / hand_ohm;
    eprintln!(
        "stack at {DROP_V} V: {:.0} ohm in ngspice, {hand_ohm:.0} ohm by hand from n_low = {:.1} ohm ({:.2}%)",
        s.read.linear_ohm,
        row.n_low,
        error * 100.0
    );
    assert!(error < 0.10, "the stack's op and the device table differ by {:.1}%", error * 100.0);

    // Read target: 10 fF by half of 1.8 V in 100 ps is 90 uA
    assert!((s.read_target_a - 90e-6).abs() < 1e-9, "read target {} A", s.read_target_a);
    assert!(s.read.current_a >= s.read_target_a);

    // Write level at tt by hand
    let hand_level = row.n_low / (row.n_low + row.p_high);
    eprintln!("write level at tt: {:.4} of vdd by hand, {:.4} in the sizer", hand_level, s.write_tt);
    assert!((hand_level - s.write_tt).abs() < 1e-12);
    assert!(s.write.level >= s.write_tt && s.write.level <= regfile::WRITE_LEVEL_MAX);

    // Ratios by counting the fingers of the written netlist
    let netlist = cell::netlist(&cell::plan(&s.cell, false));
    let p = parts(&netlist);
    let cell_ratio = f64::from(p["pd_q"].0) / f64::from(p["ax_q"].0);
    let pull_up_ratio = f64::from(p["pu_q"].0) / f64::from(p["ax_q"].0);
    eprintln!("cell ratio {cell_ratio:.2}, pull-up ratio {pull_up_ratio:.2} from the netlist");
    assert_eq!(cell_ratio, s.cell.cell_ratio());
    assert_eq!(pull_up_ratio, s.cell.pull_up_ratio());
    assert_eq!(cell_ratio, f64::from(regfile::CELL_RATIO));
    assert_eq!((p["rd_top"].0, p["rd_bot"].0), (s.cell.read, s.cell.read));
}

#[test]
fn worst_write_is_the_highest_level_in_either_order() {
    eprintln!("two rows of unequal write level, in both orders");
    let weak = row("a", 27.0, 1000.0, 2000.0);
    let strong = row("b", -40.0, 1000.0, 4000.0);
    for rows in [vec![weak.clone(), strong.clone()], vec![strong.clone(), weak.clone()]] {
        let worst = regfile::worst_write(&rows, 1, 1).unwrap();
        assert!((worst.level - 1.0 / 3.0).abs() < 1e-12, "{worst:?}");
        assert!(worst.case.starts_with("a "), "{worst:?}");
    }
}

#[test]
fn write_access_widens_just_past_the_limit() {
    eprintln!("write levels just under and just over {}", regfile::WRITE_LEVEL_MAX);

    // p_high of 2.333 times n_low gives 0.30003, over the limit; 2.334 gives 0.29994
    let over = [row("tt", 27.0, 1000.0, 2333.0)];
    let (access, worst) = regfile::choose_access(&over, 1).unwrap();
    assert_eq!(access, 2, "{worst:?}");
    let under = [row("tt", 27.0, 1000.0, 2334.0)];
    assert_eq!(regfile::choose_access(&under, 1).unwrap().0, 1);

    // No width within MAX_FINGERS
    let hopeless = [row("tt", 27.0, 1000.0, 10.0)];
    assert!(regfile::choose_access(&hopeless, 1).is_err());
}

#[test]
fn read_stack_is_the_narrowest_that_meets_the_target() {
    eprintln!("read currents just under and just over the target, in both orders");
    let target = regfile::read_target_a(1.8);
    let point = |fingers: u32, current_a: f64| ReadPoint { fingers, current_a, linear_ohm: 1000.0 };
    let points = vec![point(1, target * 0.999), point(2, target * 1.001), point(3, target * 2.0)];
    let mut reversed = points.clone();
    reversed.reverse();
    for p in [&points, &reversed] {
        assert_eq!(regfile::choose_read(p, target).unwrap().fingers, 2);
    }
    assert_eq!(regfile::choose_read(&[point(1, target)], target).unwrap().fingers, 1);
    assert!(regfile::choose_read(&[point(1, target * 0.999)], target).is_err());
    assert!(regfile::choose_read(&[], target).is_err());
    assert!(regfile::choose_read(&[point(1, f64::NAN)], target).is_err());
}

#[test]
fn missing_or_garbled_inputs_are_refused() {
    eprintln!("read-stack output and device rows that must fail");
    let good = "read_a_1 = 2.9e-04\nlinear_ohm_1 = 1638\n";
    assert_eq!(regfile::parse_read(good, &[1]).unwrap()[0].fingers, 1);
    assert!(regfile::parse_read("read_a_1 = 2.9e-04\n", &[1]).is_err(), "missing line");
    assert!(regfile::parse_read("read_a_1 = 2.9e-0x\nlinear_ohm_1 = 1638\n", &[1]).is_err(), "garbled number");
    assert!(regfile::parse_read("read_a_1 = -2.9e-04\nlinear_ohm_1 = 1638\n", &[1]).is_err(), "negative current");
    assert!(regfile::parse_read(&format!("{good}{good}"), &[1]).is_err(), "repeated figure");
    assert!(regfile::parse_read("", &[1]).is_err(), "empty output");

    // Device rows
    assert!(regfile::worst_write(&[], 1, 1).is_err(), "no rows");
    assert!(regfile::worst_write(&[row("tt", 27.0, f64::NAN, 3000.0)], 1, 1).is_err(), "not a number");
    assert!(regfile::worst_write(&[row("tt", 27.0, 800.0, 3000.0)], 0, 1).is_err(), "no device");
    let mut table = table();
    table.rows.retain(|r| r.corner != "tt");
    let point = ReadPoint { fingers: 1, current_a: 3e-4, linear_ohm: 1600.0 };
    assert!(regfile::size_from(&table, &tt(), &[point]).is_err(), "no tt row");

    // Corners of a limits file
    let text = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nres = \"typ\"\ncap = \"typ\"\ntemp = 27\nvdd = 1.8\n";
    let case = regfile::parse_corner(text, "tt").unwrap();
    assert_eq!((case.process.as_str(), case.res, case.temp_c, case.vdd), ("tt", ResCorner::Nominal, 27.0, 1.8));
    assert!(regfile::parse_corner(text, "slow").is_err(), "missing corner");
    assert!(regfile::parse_corner(&text.replace("typ\"\ncap", "nokit\"\ncap"), "tt").is_err(), "unknown resistor corner");
    assert!(regfile::parse_corner("[[corner]]\nname = ", "tt").is_err(), "garbled file");
}

/// Write 1, read, write 0, read: Q, TQ and the RBL current in each hold
struct WriteRead {
    q_one: f64,
    tq_one: f64,
    read_one_a: f64,
    q_zero: f64,
    tq_zero: f64,
    read_zero_a: f64,
}

/// Transient of one cell at tt: WWL pulses write 1 and then 0 from WBL and
/// WBLB, and RWL rises in each hold after WWL has fallen; RBL is held at vdd by
/// a source, which measures the current that the read stack draws
fn write_read(plan: &CellPlan, case: &str) -> WriteRead {
    let pdk_root = ngspice::pdk_root().expect("PDK_ROOT");
    let tt = tt();
    let vdd = tt.vdd;
    let tq_node = if plan.tapped { "tq" } else { "" };
    let deck = format!(
        "* {cell}: write 1, read, write 0, read
{lib}
.temp {temp}

{netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwwl wwl 0 pwl(0 0 0.2n 0 0.25n {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0)
Vwbl wbl 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
Vwblb wblb 0 pwl(0 0 2.5n 0 2.55n {vdd})
Vrwl rwl 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.2n {vdd} 2.25n 0 4.5n 0 4.55n {vdd} 5.2n {vdd} 5.25n 0)
Vrbl rbl 0 {vdd}
Xc wwl rwl wbl wblb rbl {tq_node} vdd vss {cell}

.control
tran 5p 5.5n
meas tran m_q_one find v(xc.q) at=2n
meas tran m_read_one find i(vrbl) at=2n
meas tran m_q_zero find v(xc.q) at=5n
meas tran m_read_zero find i(vrbl) at=5n
{tq_meas}
echo \"q_one = $&m_q_one\"
echo \"read_one = $&m_read_one\"
echo \"q_zero = $&m_q_zero\"
echo \"read_zero = $&m_read_zero\"
.endc

.end
",
        cell = plan.cell,
        lib = ngspice::kit_section(&pdk_root, &tt.process).unwrap(),
        temp = tt.temp_c,
        netlist = cell::netlist(plan),
        tq_meas = if plan.tapped {
            "meas tran m_tq_one find v(tq) at=2n\nmeas tran m_tq_zero find v(tq) at=5n\n\
             echo \"tq_one = $&m_tq_one\"\necho \"tq_zero = $&m_tq_zero\""
        } else {
            ""
        },
    );
    let run = Run::new(&common::run_folder("regfile", case), 1).unwrap();
    let output = run.simulate(&pdk_root, &deck).unwrap();
    let mut names = vec!["q_one", "read_one", "q_zero", "read_zero"];
    if plan.tapped {
        names.extend(["tq_one", "tq_zero"]);
    }
    let v = common::parse_figures(&output, &names).unwrap();
    let tq = |k: usize| if plan.tapped { v[k] } else { f64::NAN };
    WriteRead { q_one: v[0], read_one_a: -v[1], q_zero: v[2], read_zero_a: -v[3], tq_one: tq(4), tq_zero: tq(5) }
}

#[test]
fn tq_equals_the_written_bit() {
    let s = sizing();
    let vdd = tt().vdd;
    eprintln!("tapped cell at tt: write 1, then 0, with TQ read in each hold");
    let r = write_read(&cell::plan(&s.cell, true), "tq_sense");
    eprintln!("  written 1: Q = {:.3} V, TQ = {:.3} V", r.q_one, r.tq_one);
    eprintln!("  written 0: Q = {:.3} V, TQ = {:.3} V", r.q_zero, r.tq_zero);
    assert!(r.q_one > 0.9 * vdd && r.q_zero < 0.1 * vdd, "the write did not set Q");
    assert!(r.tq_one > 0.9 * vdd, "a written 1 gives TQ = {} V", r.tq_one);
    assert!(r.tq_zero < 0.1 * vdd, "a written 0 gives TQ = {} V", r.tq_zero);
}

#[test]
fn read_discharges_rbl_only_for_a_stored_one() {
    let s = sizing();
    for tapped in [false, true] {
        let plan = cell::plan(&s.cell, tapped);
        eprintln!("{} at tt: RBL held at vdd, RWL on after each write", plan.cell);
        let r = write_read(&plan, &format!("read_{}", plan.cell));
        eprintln!(
            "  Q = 1: {:.1} uA; Q = 0: {:.3e} A; the sizer's stack: {:.1} uA",
            r.read_one_a * 1e6,
            r.read_zero_a,
            s.read.current_a * 1e6
        );
        let error = (r.read_one_a - s.read.current_a).abs() / s.read.current_a;
        assert!(error < 0.10, "the cell reads {:.1}% from the sizer's stack", error * 100.0);
        assert!(r.read_zero_a.abs() < 0.01 * r.read_one_a, "a stored 0 draws {} A", r.read_zero_a);
    }
}

/// Instances of the array netlist: name, nets and master
fn instances(netlist: &str) -> (Vec<String>, Vec<(String, Vec<String>, String)>) {
    let mut ports = None;
    let mut out = Vec::new();
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&".subckt") => ports = Some(words[2..].iter().map(|s| s.to_string()).collect()),
            Some(w) if w.starts_with('X') => {
                let nets = words[1..words.len() - 1].iter().map(|s| s.to_string()).collect();
                out.push((w.to_string(), nets, words[words.len() - 1].to_string()));
            }
            _ => {}
        }
    }
    (ports.expect("a .subckt line"), out)
}

#[test]
fn array_netlist_follows_the_plan() {
    let spec = configs::adc10::config().regfile;
    let plan = ArrayPlan::new(&spec).unwrap();
    let netlist = array::netlist(&plan);
    let (ports, insts) = instances(&netlist);
    eprintln!("{} ports, {} instances", ports.len(), insts.len());

    // Every port, once
    let mut expected: BTreeSet<String> = BTreeSet::new();
    for k in 0..8 {
        for name in ["WWL", "RWL", "WBL", "WBLB", "RBL"] {
            expected.insert(format!("{name}{k}"));
        }
        for w in 0..3 {
            expected.insert(format!("TQ{w}_{k}"));
        }
    }
    for name in ["RBL_R", "VDD", "VSS"] {
        expected.insert(name.to_string());
    }
    assert_eq!(ports.len(), expected.len(), "a port is repeated");
    assert_eq!(ports.iter().cloned().collect::<BTreeSet<_>>(), expected);

    // Data cells: one per word and bit, on that word's and that bit's lines
    let mut data: BTreeMap<(usize, usize), (Vec<String>, String)> = BTreeMap::new();
    let mut replicas = Vec::new();
    for (name, nets, master) in &insts {
        if nets[4] == "RBL_R" {
            replicas.push((nets.clone(), master.clone()));
            continue;
        }
        let word: usize = nets[0].strip_prefix("WWL").and_then(|n| n.parse().ok()).unwrap_or_else(|| panic!("{name}: {nets:?}"));
        let bit: usize = nets[2].strip_prefix("WBL").and_then(|n| n.parse().ok()).unwrap_or_else(|| panic!("{name}: {nets:?}"));
        assert!(data.insert((word, bit), (nets.clone(), master.clone())).is_none(), "two cells at word {word} bit {bit}");
    }
    assert_eq!(data.len(), 64);
    let mut tq_ports = 0;
    for ((w, i), (nets, master)) in &data {
        let mut want = vec![format!("WWL{w}"), format!("RWL{w}"), format!("WBL{i}"), format!("WBLB{i}"), format!("RBL{i}")];
        if *w < 3 {
            assert_eq!(master, cell::TAPPED, "word {w} bit {i}");
            want.push(format!("TQ{w}_{i}"));
            tq_ports += 1;
        } else {
            assert_eq!(master, cell::PLAIN, "word {w} bit {i}");
        }
        want.extend(["VDD".to_string(), "VSS".to_string()]);
        assert_eq!(nets, &want, "word {w} bit {i}");
    }
    assert_eq!(tq_ports, 24);

    // Replica column: one plain cell per word, written to 1 through its own access devices
    assert_eq!(replicas.len(), 8);
    let mut words = BTreeSet::new();
    for (nets, master) in &replicas {
        assert_eq!(master, cell::PLAIN);
        assert_eq!([&nets[0], &nets[2], &nets[3], &nets[5], &nets[6]], ["VDD", "VDD", "VSS", "VDD", "VSS"], "{nets:?}");
        words.insert(nets[1].clone());
    }
    assert_eq!(words, (0..8).map(|w| format!("RWL{w}")).collect::<BTreeSet<_>>());

    // The plan refuses more tapped words than words
    assert!(ArrayPlan::new(&RegfileSpec { words: 8, bits: 8, static_words: 9 }).is_err());
}

/// Every port has one pin on a metal, inside a drawn shape of that metal
fn check_pins(cell: &Cell, ports: &[String]) {
    let metals = [(rules::MET1, rules::MET1_PIN), (rules::MET2, rules::MET2_PIN)];
    for port in ports {
        let pins: Vec<_> = cell.pins.iter().filter(|p| &p.name == port).collect();
        assert_eq!(pins.len(), 1, "{}: port {port} has {} pins", cell.name, pins.len());
        let pin = pins[0];
        assert!(metals.contains(&(pin.drawing, pin.pin)), "{}: {port} is not on metal", cell.name);
        let covered = cell
            .on(pin.drawing)
            .any(|r| r.x0 <= pin.rect.x0 && r.y0 <= pin.rect.y0 && r.x1 >= pin.rect.x1 && r.y1 >= pin.rect.y1);
        assert!(covered, "{}: the pin of {port} lies on no drawn shape", cell.name);
    }
    assert_eq!(cell.pins.len(), ports.len(), "{}: pins that are not ports", cell.name);
}

#[test]
fn layouts_have_pins_on_metal_and_stay_on_the_grid() {
    let s = sizing();
    let mut drawn = Vec::new();
    for tapped in [false, true] {
        let plan = cell::plan(&s.cell, tapped);
        let d = cell::layout(&plan).unwrap();
        d.cell.check_grid().unwrap();
        check_pins(&d.cell, &plan.ports);
        let (bbox, f) = (d.cell.bbox(), d.frame);
        eprintln!(
            "{}: pitch {} x {} nm, bounding box {} x {} nm",
            plan.cell,
            f.width(),
            f.height(),
            bbox.width(),
            bbox.height()
        );
        assert_eq!((f.width() % rules::GRID, f.height() % rules::GRID), (0, 0));
        assert_eq!(d.tq.is_some(), tapped);
        drawn.push(d);
    }
    assert_eq!(drawn[0].frame.width(), drawn[1].frame.width(), "tapped and plain cells share a column pitch");
    assert_eq!(drawn[0].frame.height(), drawn[1].frame.height());
    assert_eq!(drawn[0].wbl, drawn[1].wbl, "bit lines line up");

    let plan = ArrayPlan::new(&configs::adc10::config().regfile).unwrap();
    let a = array::layout(&plan, &drawn[0], &drawn[1]).unwrap();
    a.check_grid().unwrap();
    check_pins(&a, &plan.ports);
    let bbox = a.bbox();
    eprintln!(
        "{}: bounding box {:.3} x {:.3} um, {:.0} um2, {} pins",
        a.name,
        f64::from(bbox.width()) / 1000.0,
        f64::from(bbox.height()) / 1000.0,
        f64::from(bbox.width()) * f64::from(bbox.height()) / 1e6,
        a.pins.len()
    );
    let rows = 8 * drawn[0].frame.height();
    assert!(bbox.height() >= rows && bbox.height() < rows + 1000, "8 rows at the cell's pitch");
}

#[test]
fn layout_refuses_devices_it_does_not_draw() {
    eprintln!("a sizing of two access fingers must be refused by the drawn cell");
    let wide = CellSizing { access: 2, pull_down: 2, pull_up: 1, read: 1, buffer_n: 1, buffer_p: 1 };
    let err = cell::layout(&cell::plan(&wide, false)).unwrap_err();
    assert!(err.contains("one unit finger"), "{err}");
}
