// Calibration model on the netlist with wire resistance

use std::collections::{BTreeSet, HashMap};
use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};
use std::time::Instant;

use cumin_ladder::calibrate::fold::{Fold, Mesh};
use cumin_ladder::calibrate::netlist::{Kind, Netlist};
use cumin_ladder::calibrate::network::{Inputs, Network, SwitchCurve, Values};
use cumin_ladder::calibrate::sparse::Pattern;
use cumin_ladder::calibrate::{self, sim};
use cumin_ladder::kit::{ResCorner, XhighCard};
use cumin_ladder::ngspice;

fn progress(case: &str, message: &str) {
    let _ = writeln!(std::io::stderr().lock(), "calibrate_wires {case}: {message}");
}

fn manifest_path(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn read(relative: &str) -> String {
    let path = manifest_path(relative);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e} (make extracted extracted-rc)", path.display()))
}

fn extracted_rc() -> String {
    read("build/extracted_rc/dac_adc10.spice")
}

const VDD: f64 = 1.8;

// Fixed conductances: 2 um switch fingers 10 mS, 1 um gate devices 1 mS, others 1 mS
fn flat_values(netlist: &Netlist) -> Values {
    let card = XhighCard::from_env(ResCorner::Nominal).expect("the kit's card");
    let curves = sim::geometries(netlist)
        .into_iter()
        .map(|(nmos, w_um, l_um)| SwitchCurve {
            nmos,
            w_um,
            l_um,
            volts: vec![0.0, VDD],
            siemens: vec![if w_um == 2.0 { 1e-2 } else { 1e-3 }; 2],
            off: None,
        })
        .collect();
    let strips = Values::from_card(netlist, &card, 27.0, false);
    Values { card, vdd: VDD, strips, curves, switch_factor: HashMap::new() }
}

fn build(text: &str, cell: &str) -> Result<Network, String> {
    let netlist = Netlist::parse(text, cell).map_err(|e| e.0)?;
    Network::build(&netlist, &flat_values(&netlist)).map_err(|e| e.0)
}

// Star of three wires against its mesh, by hand
// Legs of 10, 20 and 40 ohm from a centre give a mesh of
// R_ab = Ra + Rb + Ra Rb / Rc: 10 + 20 + 200 / 40 = 35 ohm,
// 10 + 40 + 400 / 20 = 70 ohm and 20 + 40 + 800 / 10 = 140 ohm.
#[test]
fn star_folds_to_its_mesh() {
    let mut mesh: Mesh<&str> = Mesh::new();
    mesh.add("a", "x", 1.0 / 10.0);
    mesh.add("b", "x", 1.0 / 20.0);
    mesh.add("c", "x", 1.0 / 40.0);
    mesh.eliminate("x");
    let ohms = [1.0 / mesh.siemens("a", "b"), 1.0 / mesh.siemens("a", "c"), 1.0 / mesh.siemens("b", "c")];
    progress("star", &format!("mesh {:.12} {:.12} {:.12} ohm", ohms[0], ohms[1], ohms[2]));
    for (value, hand) in ohms.iter().zip([35.0, 70.0, 140.0]) {
        assert!((value / hand - 1.0).abs() < 1e-14, "{value} ohm against {hand} by hand");
    }
    assert_eq!(mesh.degree("x"), 0, "the centre is gone");
    assert_eq!(mesh.links().count(), 3);

    // Fold in a chain and a dangling piece: series pieces add, the dangling one drops
    let mut chain: Mesh<u32> = Mesh::new();
    chain.add(0, 1, 1.0 / 5.0);
    chain.add(1, 2, 1.0 / 7.0);
    chain.add(2, 3, 1.0 / 11.0);
    chain.add(2, 9, 1.0 / 13.0);
    let folded = chain.fold(&BTreeSet::from([1, 2, 9]), Fold::Sparse);
    progress("star", &format!("chain folded in the order {folded:?}"));
    assert_eq!(folded, vec![9, 1, 2], "least degree first");
    assert!((1.0 / chain.siemens(0, 3) - 23.0).abs() < 1e-12);
    assert_eq!(chain.links().count(), 1);

    // A star of four legs would add six links for four, so only a full fold takes it
    let mut four: Mesh<u32> = Mesh::new();
    for leg in 1..5 {
        four.add(0, leg, f64::from(leg));
    }
    let mut full = four.clone();
    assert!(four.fold(&BTreeSet::from([0]), Fold::Sparse).is_empty(), "the sparse fold keeps the centre");
    assert_eq!(full.fold(&BTreeSet::from([0]), Fold::All), vec![0]);
    assert_eq!((four.links().count(), full.links().count()), (4, 6));
    assert!((full.siemens(3, 4) - 12.0 / 10.0).abs() < 1e-15, "g3 g4 / (1 + 2 + 3 + 4)");

    // The same star in a network: R6 and R7 reach VG through it, or through the hand mesh
    let text = read("tests/cases/calibration_network/three_element.spice");
    let legs = "R6 s6 VG 100000\nR7 s7 VG 100000\n";
    assert_eq!(text.matches(legs).count(), 1);
    let star = text.replace(legs, "R6 s6 g6 100000\nR7 s7 g7 100000\nRw1 g6 x 10\nRw2 g7 x 20\nRw3 x VG 40\n");
    let hand = text.replace(legs, "R6 s6 g6 100000\nR7 s7 g7 100000\nRm1 g6 g7 35\nRm2 g6 VG 70\nRm3 g7 VG 140\n");
    let (star, hand) = (build(&star, "three_element").unwrap(), build(&hand, "three_element").unwrap());
    progress("star", &format!("star {:?}", star.shape()));
    assert!(star.shape().folded >= 3, "the centre and the two series joints are folded: {:?}", star.shape());
    for (code, trims) in [(64, [128, 128, 128]), (128, [0, 128, 128]), (192, [255, 128, 128]), (448, [37, 128, 128])] {
        let (a, b) = (star.currents(&Inputs { code, trims }).unwrap(), hand.currents(&Inputs { code, trims }).unwrap());
        progress("star", &format!("code {code}: star {:.15e} A, mesh {:.15e} A", a.vg, b.vg));
        assert!((a.vg - b.vg).abs() <= 1e-13 * b.vg.abs(), "code {code}: {} against {}", a.vg, b.vg);
        assert!((a.vrefp - b.vrefp).abs() <= 1e-13 * b.vrefp.abs().max(1e-12), "code {code}: VREFP {} against {}", a.vrefp, b.vrefp);
    }
}

// Sparse solve of a grid of conductances against its own product, fixed seed
#[test]
fn sparse_solve_of_a_grid() {
    let mut seed: u64 = 12345;
    let mut next = || {
        seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        (seed >> 11) as f64 / (1u64 << 53) as f64
    };
    let side = 12;
    let size = side * side;
    let mut links = Vec::new();
    for r in 0..side {
        for c in 0..side {
            let node = r * side + c;
            if c + 1 < side {
                links.push((node, node + 1, 10f64.powf(6.0 * next() - 5.0)));
            }
            if r + 1 < side {
                links.push((node, node + side, 10f64.powf(6.0 * next() - 5.0)));
            }
        }
    }
    let pattern = Pattern::new(size, links.iter().map(|&(a, b, _)| (a, b)));
    let mut diagonal = vec![1e-15; size];
    let mut off = vec![0.0; pattern.slots()];
    for &(a, b, g) in &links {
        diagonal[a] += g;
        diagonal[b] += g;
        off[pattern.slot(a, b).expect("every link has a slot")] -= g;
    }
    // One corner held through 1 S
    diagonal[0] += 1.0;
    let rhs: Vec<f64> = (0..size).map(|k| if k == 0 { 1.8 } else { 1e-6 * (next() - 0.5) }).collect();
    let x = pattern.solve(&diagonal, &off, &rhs).expect("a regular matrix");
    let product = pattern.multiply(&diagonal, &off, &x);
    let worst = product.iter().zip(&rhs).map(|(p, b)| (p - b).abs()).fold(0.0, f64::max);

    // Roundoff of the product itself is a few ulps of its largest term
    let scale = diagonal.iter().fold(0.0, |m: f64, d| m.max(*d)) * x.iter().fold(0.0, |m: f64, v| m.max(v.abs()));
    progress(
        "grid",
        &format!("{size} nodes, {} factor entries, {} updates; largest residual {worst:.2e} A, {:.1e} of the largest term", pattern.slots(), pattern.work(), worst / scale),
    );
    assert!(worst < 1e-14 * scale, "residual {worst} A against terms of {scale} A");

    // A node with no conductance at all is refused, not solved to zero
    let lone = Pattern::new(3, [(0, 1)]);
    let result = lone.solve(&[2.0, 2.0, 0.0], &[-1.0], &[1.0, 0.0, 0.0]);
    progress("grid", &format!("a node with nothing on it: {:?}", result.as_ref().err()));
    assert!(result.is_err_and(|e| e.0.contains("singular")));
}

// A body reached through a wire piece folds into its rail, and nothing else moves
#[test]
fn body_behind_a_wire_folds_into_its_rail() {
    let text = read("tests/cases/calibration_network/three_element.spice");
    let line = "Xs6n s6 d6b VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15";
    assert_eq!(text.matches(line).count(), 1);
    let wired = text.replace(line, "Xs6n s6 d6b VREFN VSS__p1 sky130_fd_pr__nfet_01v8 w=2 l=0.15\nRw0 VSS VSS__p1 1.5");
    let (plain, wired) = (build(&text, "three_element").unwrap(), build(&wired, "three_element").unwrap());
    for code in [0, 64, 448] {
        let (a, b) = (plain.output(code, [150, 128, 128]).unwrap(), wired.output(code, [150, 128, 128]).unwrap());
        progress("body", &format!("code {code}: {a:.15e} A without the wire, {b:.15e} A with it"));
        assert_eq!(a, b, "a body wire carries no current in the model");
    }
}

// Missing and garbled wire pieces of the netlist with wire resistance
#[test]
fn rc_netlist_refusals() {
    let text = extracted_rc();
    let inputs = Inputs { code: 0b101_0101_0101, trims: [37, 128, 201] };
    let started = Instant::now();
    let base = build(&text, "dac_adc10").expect("the netlist with wire resistance builds");
    let reference = base.currents(&inputs).unwrap();
    progress("refusals", &format!("built in {:.2} s: {:?}", started.elapsed().as_secs_f64(), base.shape()));

    // Pick the first net of two pieces that one wire joins, with a strip ending on each piece
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    let wires: Vec<Vec<&str>> = text
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<&str>>())
        .filter(|t| t.len() == 4 && t[0].starts_with("Rw"))
        .collect();
    let strips_on = |net: &str| {
        netlist
            .devices
            .iter()
            .filter(|d| matches!(d.kind, Kind::Strip { .. }) && d.nets[..2].iter().any(|&n| netlist.nets[n].starts_with(net)))
            .count()
    };
    let chosen = wires
        .iter()
        .map(|t| t[1].split("__").next().unwrap_or(t[1]))
        .find(|net| {
            net.starts_with("net_")
                && wires.iter().filter(|t| t[1].starts_with(*net) && t[2].starts_with(*net)).count() == 1
                && wires.iter().filter(|t| t[1].starts_with(*net) || t[2].starts_with(*net)).count() == 1
                && strips_on(net) == 2
                && text.lines().any(|l| l.starts_with('X') && l.split_whitespace().nth(1).is_some_and(|n| n.starts_with(*net)))
        })
        .expect("a net of two pieces that one wire joins, with a strip on each")
        .to_string();
    let net = chosen.as_str();
    let pieces: Vec<&str> = text
        .lines()
        .filter(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            t.len() == 4 && t[0].starts_with("Rw") && t[1].starts_with(net) && t[2].starts_with(net)
        })
        .collect();
    assert_eq!(pieces.len(), 1, "{net} has one wire piece: {pieces:?}");
    let wire = pieces[0];
    let tokens: Vec<&str> = wire.split_whitespace().collect();
    let strips = netlist
        .devices
        .iter()
        .filter(|d| matches!(d.kind, Kind::Strip { .. }) && d.nets[..2].iter().any(|&n| netlist.nets[n].starts_with(net)))
        .count();
    assert_eq!(strips, 2, "two strips end on {net}");

    // Refuse a wire line that is garbled
    let (name, a, b) = (tokens[0], tokens[1], tokens[2]);
    for (bad, says) in [
        (format!("{name} {a} {b}"), "is not 'R a b value'"),
        (format!("{name} {a} {b} 12x"), "is not a positive number"),
        (format!("{name} {a} {b} 0"), "is not a positive number"),
        (format!("{name} {a} {b} -3.5"), "is not a positive number"),
        (format!("{name} {a} {b} nan"), "is not a positive number"),
        (format!("{name} {a} {b} {} 5", "extra"), "is not 'R a b value'"),
    ] {
        let result = build(&text.replace(wire, &bad), "dac_adc10");
        progress("refusals", &format!("{bad:?}: {:?}", result.as_ref().err()));
        assert!(result.as_ref().is_err_and(|e| e.contains(says)), "{bad:?} must be refused ({says}): {:?}", result.err());
    }

    // Refuse a missing wire that leaves a strip's end open
    let missing = build(&text.replace(&format!("{wire}\n"), ""), "dac_adc10");
    progress("refusals", &format!("without {name}: {:?}", missing.as_ref().err()));
    assert!(missing.as_ref().is_err_and(|e| e.contains(&format!("{net} is in 2 parts"))), "{:?}", missing.err());

    // Refuse a strip end that nothing else reaches, where no piece name shows it
    let strip = text
        .lines()
        .find(|l| l.starts_with('X') && l.split_whitespace().nth(1).is_some_and(|n| n.starts_with(net)))
        .unwrap_or_else(|| panic!("a strip on {net}"));
    let open = build(&text.replace(strip, &strip.replacen(strip.split_whitespace().nth(1).unwrap(), "open_end", 1)), "dac_adc10");
    progress("refusals", &format!("X1 moved to its own net: {:?}", open.as_ref().err()));
    assert!(open.as_ref().is_err_and(|e| e.contains("the element is open")), "{:?}", open.err());

    // Refuse a wire that joins two ports
    let short = build(&text.replace(".ends", "Rwshort VG VREFP 5.0\n.ends"), "dac_adc10");
    assert!(short.as_ref().is_err_and(|e| e.contains("join ports")), "{:?}", short.err());

    // Skip a wire that joins a net to itself
    let itself = build(&text.replace(".ends", &format!("Rwself {a} {a} 12.5\n.ends")), "dac_adc10").expect("a wire from a net to itself is skipped");
    let currents = itself.currents(&inputs).unwrap();
    progress("refusals", &format!("wire from {a} to itself: {:.15e} A against {:.15e} A", currents.vg, reference.vg));
    assert_eq!(currents, reference);
}

// The folded network against ngspice on the same netlist, at tt
// Within 0.001 LSB at each code and in each element's weight
#[test]
fn folded_network_against_ngspice() {
    let pdk_root = ngspice::pdk_root().unwrap();
    let text = extracted_rc();
    let netlist = Netlist::parse(&text, "dac_adc10").unwrap();
    let case = calibrate::corner_case("adc10", "tt").unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate_wires").join("ngspice");
    let card = XhighCard::read(&pdk_root, case.res).unwrap();
    let curves = sim::switch_curves(&pdk_root, &case, &sim::geometries(&netlist), &folder.join("switches")).unwrap();
    let strips = Values::from_card(&netlist, &card, case.temp_c, false);
    let values = Values { card, vdd: case.vdd, strips, curves, switch_factor: HashMap::new() };

    // Time the build, then operating points that the cache does not hold
    let started = Instant::now();
    let network = Network::build(&netlist, &values).unwrap();
    let build_s = started.elapsed().as_secs_f64();
    let trims = [101, 166, 203];
    let started = Instant::now();
    for code in 0..64 {
        network.output(code, [7, 7, 7]).unwrap();
    }
    let point_ms = started.elapsed().as_secs_f64() * 1e3 / 64.0;
    progress("ngspice", &format!("build {build_s:.3} s, {point_ms:.3} ms an operating point; {:?}", network.shape()));

    // Code 0, the ladder at 63 for the LSB, each trimmed element alone and one mixed code
    let codes = [0u32, 63, 256, 512, 1024, 0b101_1010_0110];
    let simulated = sim::currents_at(&pdk_root, &case, None, &netlist, &text, trims, &codes, &folder.join("codes")).unwrap();
    let modelled: Vec<f64> = codes.iter().map(|&c| network.output(c, trims).unwrap()).collect();
    let lsb = (simulated[1] - simulated[0]) / 63.0;
    let mut worst: f64 = 0.0;
    for (k, code) in codes.iter().enumerate() {
        let output = (modelled[k] - simulated[k]) / lsb;
        let weight = ((modelled[k] - modelled[0]) - (simulated[k] - simulated[0])) / lsb;
        progress(
            "ngspice",
            &format!("code {code:4}: model {:.9e} A, ngspice {:.9e} A, {output:+.5} LSB apart; weight {weight:+.5} LSB apart", modelled[k], simulated[k]),
        );
        worst = worst.max(output.abs()).max(weight.abs());
    }
    assert!(worst < 0.001, "the folded network is {worst:.5} LSB from ngspice");
}

// The trim bench's separation formula on the model's currents, at tt
// The bench separates the swings of D10, D9 and D8 taken alone with the
// current from VREFP, which holds where the elements share no wiring. With
// wire resistance its weights move by about 0.085 LSB, more than MSB-2's step,
// so its list falls from code 254 to the exact weight at 255 while the direct
// weights rise (listed miss adc10:miss:trim-separation-rc).
#[test]
fn trim_bench_separation_on_both_netlists() {
    let pdk_root = ngspice::pdk_root().unwrap();
    let case = calibrate::corner_case("adc10", "tt").unwrap();
    let card = XhighCard::read(&pdk_root, case.res).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("calibrate_wires").join("separation");
    let c_text = read("build/extracted/dac_adc10.spice");
    let rc_text = extracted_rc();
    let c_netlist = Netlist::parse(&c_text, "dac_adc10").unwrap();
    let curves = sim::switch_curves(&pdk_root, &case, &sim::geometries(&c_netlist), &folder.join("switches")).unwrap();
    let mut separations = Vec::new();
    for (label, text) in [("c", &c_text), ("rc", &rc_text)] {
        let netlist = Netlist::parse(text, "dac_adc10").unwrap();
        let strips = Values::from_card(&netlist, &card, case.temp_c, false);
        let values = Values { card: card.clone(), vdd: case.vdd, strips, curves: curves.clone(), switch_factor: HashMap::new() };
        let network = Network::build(&netlist, &values).unwrap();
        let at = |code: u32, trim: u32| network.currents(&Inputs { code, trims: [trim; 3] }).unwrap();
        let lsb = (at(63, 0).vg - at(0, 0).vg) / 63.0;

        // Weights as the bench separates them, and directly; codes 0 and 255 exact in both
        let codes = calibrate::BENCH_TRIM_CODES;
        let mut constant = 0.0;
        let mut separated = vec![[0.0; 3]; codes.len()];
        let mut direct = vec![[0.0; 3]; codes.len()];
        let mut error = 0.0;
        for (k, &trim) in codes.iter().enumerate() {
            let base = at(0, trim).vg;
            let alone: Vec<_> = [1024u32, 512, 256].iter().map(|&d| at(d, trim)).collect();
            let sum: f64 = alone.iter().map(|p| p.vg - p.vrefp).sum();
            let swing: Vec<f64> = alone.iter().map(|p| p.vg - sum / 2.0).collect();
            if k == 0 {
                constant = alone[0].vg - base - swing[0];
            }
            if k == codes.len() - 1 {
                error = (alone[0].vg - base - swing[0] - constant).abs() / lsb;
            }
            for w in 0..3 {
                direct[k][w] = (alone[w].vg - base) / lsb;
                separated[k][w] = if k == 0 || k == codes.len() - 1 { direct[k][w] } else { (swing[w] + constant) / lsb };
            }
        }
        let apart = (0..codes.len()).flat_map(|k| (0..3).map(move |w| (k, w))).map(|(k, w)| (separated[k][w] - direct[k][w]).abs()).fold(0.0, f64::max);
        let falls = |list: &[[f64; 3]], w: usize| (1..codes.len()).filter(|&k| list[k][w] <= list[k - 1][w]).map(|k| codes[k - 1]).collect::<Vec<u32>>();
        progress(
            "separation",
            &format!(
                "{label}: separation error {error:.4} LSB, separated weights up to {apart:.4} LSB from the direct ones; falls of MSB, MSB-1, MSB-2 separated {:?} {:?} {:?}, direct {:?} {:?} {:?}",
                falls(&separated, 0),
                falls(&separated, 1),
                falls(&separated, 2),
                falls(&direct, 0),
                falls(&direct, 1),
                falls(&direct, 2)
            ),
        );
        for w in 0..3 {
            assert!(falls(&direct, w).is_empty(), "{label}: the direct weights of word {w} fall");
        }
        if label == "c" {
            assert!(apart < 0.001, "c: the separation is {apart} LSB off");
            assert!((0..3).all(|w| falls(&separated, w).is_empty()));
        } else {
            assert!(falls(&separated, 2) == vec![254], "rc: the separated MSB-2 weights fall from 254 to 255 alone");
        }
        separations.push(error);
    }
    assert!(separations[1] > 0.05 && separations[1] > 100.0 * separations[0], "{separations:?}");
}
