// Resistor array plan, netlist and layout

use std::collections::BTreeMap;

use cumin_ladder::configs;
use cumin_ladder::equations::gaussian_solve;
use cumin_ladder::layout::array::{self, ArrayPlan};
use cumin_ladder::layout::{gds, lef};
use cumin_ladder::rules;

const LENGTH_NM: i32 = 135_365;

fn plan() -> ArrayPlan {
    ArrayPlan::new(&configs::adc10::config().dac, LENGTH_NM).unwrap()
}

#[test]
fn row_holds_every_unit_once() {
    let plan = plan();
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for s in &plan.strips {
        *counts.entry(s.element.clone()).or_default() += 1;
    }
    println!("units per element: {counts:?}");
    assert_eq!(plan.strips.len(), 31);
    assert_eq!(counts["dummy"], 4);
    assert_eq!(plan.units().count(), 27);
    for k in 0..6 {
        assert_eq!(counts[&format!("leg{k}")], 2);
    }
    for k in 0..5 {
        assert_eq!(counts[&format!("series{k}")], 1);
    }
    assert_eq!(counts["term"], 2);
    assert_eq!(counts["el7"], 4);
    assert_eq!(counts["el6"], 4);

    // Dummies only at the ends
    for (i, s) in plan.strips.iter().enumerate() {
        assert_eq!(s.is_dummy(), i < 2 || i >= 29, "strip {i}");
    }
}

#[test]
fn elements_share_the_centre() {
    let plan = plan();
    let mut elements: Vec<String> = plan.units().map(|s| s.element.clone()).collect();
    elements.dedup();
    for element in elements {
        let c = plan.centroid(&element).unwrap();
        println!("{element}: centroid {c:+.1} pitches");
        if element.starts_with("series") {
            assert!(c.abs() <= 2.0, "{element} sits {c} pitches out");
        } else {
            assert_eq!(c, 0.0, "{element} is off the centre");
        }
    }
    assert_eq!(plan.centroid("series4"), Some(0.0), "top series unit at the centre");
}

/// Resistor terminals parsed from the generated netlist
fn resistors(netlist: &str) -> Vec<(String, String)> {
    netlist
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            assert_eq!(words[4], "sky130_fd_pr__res_xhigh_po_1p41");
            assert_eq!(words[5], "l=135.365");
            (words[1].to_string(), words[2].to_string())
        })
        .collect()
}

/// Current into VG with one port high, every unit one ohm
fn swing(parts: &[(String, String)], ports: &[String], high: &str) -> f64 {
    let driven = |net: &str| -> Option<f64> {
        if net == "VG" {
            Some(0.5)
        } else if net == high {
            Some(1.0)
        } else if ports.iter().any(|p| p == net) {
            Some(0.0)
        } else {
            None
        }
    };

    // Number the free nodes
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    for (a, b) in parts {
        for n in [a, b] {
            if driven(n).is_none() && !index.contains_key(n) {
                let next = index.len();
                index.insert(n.clone(), next);
            }
        }
    }

    // Stamp and solve
    let size = index.len();
    let mut g = vec![vec![0.0; size]; size];
    let mut rhs = vec![0.0; size];
    for (a, b) in parts {
        for (x, y) in [(a, b), (b, a)] {
            if let Some(&i) = index.get(x) {
                g[i][i] += 1.0;
                match (index.get(y), driven(y)) {
                    (Some(&j), _) => g[i][j] -= 1.0,
                    (None, Some(v)) => rhs[i] += v,
                    (None, None) => unreachable!(),
                }
            }
        }
    }
    let v = gaussian_solve(g, rhs);
    let volt = |n: &str| driven(n).unwrap_or_else(|| v[index[n]]);

    // Sum the currents into VG
    parts
        .iter()
        .map(|(a, b)| {
            if b == "VG" {
                volt(a) - 0.5
            } else if a == "VG" {
                volt(b) - 0.5
            } else {
                0.0
            }
        })
        .sum()
}

#[test]
fn netlist_gives_binary_weights() {
    let plan = plan();
    let netlist = array::netlist(&plan);
    let parts: Vec<(String, String)> = resistors(&netlist)
        .into_iter()
        .filter(|(a, b)| !(a == "VSS" && b == "VSS"))
        .collect();
    let ports: Vec<String> = plan.ports.iter().filter(|p| *p != "VG" && *p != "VSS").cloned().collect();

    // Solve each port alone against all ports low
    let base = swing(&parts, &ports, "");
    let lsb = swing(&parts, &ports, "LEG0") - base;
    for (port, weight) in [
        ("EL7", 64.0),
        ("EL6", 64.0),
        ("LEG5", 32.0),
        ("LEG4", 16.0),
        ("LEG3", 8.0),
        ("LEG2", 4.0),
        ("LEG1", 2.0),
        ("LEG0", 1.0),
    ] {
        let w = (swing(&parts, &ports, port) - base) / lsb;
        println!("{port}: {w:.9} LSB");
        assert!((w - weight).abs() < 1e-9, "{port} weighs {w}");
    }
}

#[test]
fn layout_matches_the_plan() {
    let plan = plan();
    let cell = array::layout(&plan).unwrap();
    let bbox = cell.bbox();
    let area = f64::from(bbox.width()) * f64::from(bbox.height()) / 1e6;
    println!("bounding box {} x {} nm, {area:.0} um2", bbox.width(), bbox.height());
    assert_eq!((bbox.x0, bbox.y0), (0, 0));
    cell.check_grid().unwrap();

    // One body marker per strip, at the unit's size
    let bodies: Vec<_> = cell.on(rules::POLY_RES).collect();
    assert_eq!(bodies.len(), plan.strips.len());
    for b in bodies {
        assert_eq!((b.width(), b.height()), (1410, LENGTH_NM));
    }

    // Every port labelled once, on metal
    let mut names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    names.sort();
    let mut ports: Vec<&str> = plan.ports.iter().map(String::as_str).collect();
    ports.sort();
    assert_eq!(names, ports);
    for pin in &cell.pins {
        assert!(pin.drawing == rules::MET1 || pin.drawing == rules::MET2, "{}", pin.name);
        assert!(cell.shapes.contains(&(pin.drawing, pin.rect)), "{} has no drawn metal", pin.name);
    }

    // GDS and LEF round trip
    let lib = gds::library(&cell);
    let texts = lib.structs[0]
        .elems
        .iter()
        .filter(|e| matches!(e, gds21::GdsElement::GdsTextElem(_)))
        .count();
    assert_eq!(texts, plan.ports.len());
    let abstract_ = lef::abstract_of(&cell).unwrap();
    assert_eq!(abstract_.macros[0].pins.len(), plan.ports.len());
}

#[test]
fn moved_cell_is_refused_by_the_abstract() {
    let mut cell = array::layout(&plan()).unwrap();
    cell.translate(5, 0);
    assert!(lef::abstract_of(&cell).is_err());
    cell.translate(-2, 0);
    assert!(cell.check_grid().is_err());
}
