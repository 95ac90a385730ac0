// Trim block and whole DAC against the sizing

use std::collections::BTreeMap;
use std::path::Path;

use cumin_ladder::configs;
use cumin_ladder::layout::dac::{self, DacPlan};
use cumin_ladder::layout::trim::{self, TrimPlan};
use cumin_ladder::sizer::Sizing;

fn sizing() -> Sizing {
    Sizing::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/adc10/sizing.toml"))
        .expect("the sizing must be built first (make views)")
}

fn progress(message: &str) {
    eprintln!("dac: {message}");
}

#[test]
fn trim_block_holds_every_strip_of_the_sizing() {
    let sizing = sizing();
    let net = &sizing.design.network;
    let plan = TrimPlan::new("adc10", net, sizing.design.trim_rows).unwrap();

    // Hand count: grids of R_C1 and R_C2, and every branch segment of every copy
    let mut expected = 0;
    for t in &net.trimmed {
        expected += t.rc1_series() * t.rc1_grid + t.rc2_series() * t.rc2_grid;
        for b in &t.branches {
            expected += b.segments.len() as u32 * b.copies;
        }
    }
    let units = plan.units().count() as u32;
    progress(&format!("trim block: {units} strips in {} rows, hand count {expected}", plan.rows.len()));
    assert_eq!(units, expected);
    assert_eq!(plan.rows.len(), sizing.design.trim_rows);

    // Ports: VG, each switched end, each branch end, VSS
    assert_eq!(plan.ports.len(), 1 + 3 + 3 * 8 + 1);
    assert!(plan.ports.contains(&trim::switched_port("msb")));
    assert!(plan.ports.contains(&trim::branch_port("msb2", 7)));
    assert!(!plan.ports.contains(&trim::junction("msb")), "the junction is inner");

    // Every port has a pin on metal
    let cell = trim::layout(&plan).unwrap();
    for port in &plan.ports {
        assert!(cell.pins.iter().any(|p| &p.name == port), "no pin {port}");
    }
}

#[test]
fn trim_block_netlist_joins_each_branch_between_its_port_and_the_junction() {
    let sizing = sizing();
    let net = &sizing.design.network;
    let plan = TrimPlan::new("adc10", net, sizing.design.trim_rows).unwrap();
    let text = trim::netlist(&plan);

    // Count the strips that touch each net
    let mut touches: BTreeMap<String, usize> = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X') && !l.starts_with("Xdummy")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        for node in &fields[1..3] {
            *touches.entry(node.to_string()).or_default() += 1;
        }
    }
    for t in &net.trimmed {
        let m = trim::junction(&t.name);
        let branch_ends: usize = t.branches.iter().map(|b| b.copies as usize).sum();
        let expected = branch_ends + (t.rc1_grid + t.rc2_grid) as usize;
        progress(&format!("{}: junction joins {} strip ends, hand {expected}", t.name, touches[&m]));
        assert_eq!(touches[&m], expected);
        for (i, b) in t.branches.iter().enumerate() {
            assert_eq!(touches[&trim::branch_port(&t.name, i)], b.copies as usize);
        }
        assert_eq!(touches[&trim::switched_port(&t.name)], t.rc2_grid as usize);
    }
}

#[test]
fn dac_connects_each_switch_and_gate_to_its_element() {
    let config = configs::adc10::config();
    let sizing = sizing();
    let plan = DacPlan::new(&config.dac, &sizing.design).unwrap();
    let text = dac::netlist(&plan);
    progress(&format!("{} instances", plan.instances.len()));

    // Nine switches left, the array, the trim block, three switches and 24 gates right
    assert_eq!(plan.instances.len(), 9 + 2 + 3 + 24);
    let line = |name: &str| -> Vec<String> {
        let l = text.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {name}"));
        l.split_whitespace().map(String::from).collect()
    };

    // Ladder leg 0 on D0, to LEG0 of the array
    let leg0 = line("Xsw_leg0");
    assert_eq!(&leg0[1..3], ["D0", "LEG0"]);

    // Termination with its code input on VSS, so its NMOS stays on
    assert_eq!(&line("Xsw_term")[1..3], ["VSS", "TERM"]);

    // MSB on D10 to its switched end; its top branch gate on TM2 bit 7
    assert_eq!(&line("Xsw_msb")[1..3], ["D10", "S_msb"]);
    assert_eq!(&line("Xtg_msb_7")[1..4], ["TM2_7", "S_msb", "B_msb_7"]);

    // MSB-2 is trimmed by word 0
    assert_eq!(&line("Xtg_msb2_0")[1..4], ["TM0_0", "S_msb2", "B_msb2_0"]);
    assert_eq!(&line("Xsw_msb3")[1..3], ["D7", "EL7"]);
    assert_eq!(&line("Xsw_redundant")[1..3], ["D6", "EL6"]);
}

#[test]
fn dac_layout_has_every_port_and_the_sizing_area() {
    let config = configs::adc10::config();
    let sizing = sizing();
    let plan = DacPlan::new(&config.dac, &sizing.design).unwrap();
    let cell = dac::layout(&plan).unwrap();
    for port in &plan.ports {
        assert!(cell.pins.iter().any(|p| &p.name == port), "no pin {port}");
    }
    assert_eq!(plan.ports.len(), 11 + 24 + 5);

    // The sizing's area is this bounding box
    let b = cell.bbox();
    let um2 = f64::from(b.width()) * f64::from(b.height()) / 1e6;
    progress(&format!("bounding box {um2:.1} um2, sizing {:.1} um2", sizing.area.total_um2));
    assert!((um2 - sizing.area.total_um2).abs() < 1e-6);
}
