// Element switches and trim gates: netlists, layouts and ngspice checks

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use cumin_ladder::devices::{self, DeviceRow, DeviceTable};
use cumin_ladder::layout::mos::{self, Kind};
use cumin_ladder::layout::switch::{self, CellPlan};
use cumin_ladder::layout::{lef, Rect};
use cumin_ladder::ngspice::{self, Run};
use cumin_ladder::rules;
use cumin_ladder::sizer::Sizing;
use cumin_ladder::sizer::model::{FingerOhms, Fingers, Network, Position};

const CONFIG: &str = "adc10";

fn sizing() -> Sizing {
    Sizing::read(Path::new("build/adc10/sizing.toml")).expect("run `make sizing` first")
}

fn network() -> Network {
    sizing().design.network
}

fn plans() -> Vec<CellPlan> {
    switch::plans(CONFIG, &network()).expect("plans of the sizing")
}

fn plan(cell: &str) -> CellPlan {
    plans().into_iter().find(|p| p.cell == cell).unwrap_or_else(|| panic!("no cell {cell}"))
}

/// One device line of a netlist
#[derive(Clone, Debug, PartialEq)]
struct Line {
    model: String,
    drain: String,
    gate: String,
    source: String,
    body: String,
}

/// Device lines of a generated netlist; anything but a switch finger is an error
fn parse(netlist: &str) -> Result<(Vec<String>, Vec<Line>), String> {
    let mut ports = None;
    let mut lines = Vec::new();
    for text in netlist.lines() {
        let words: Vec<&str> = text.split_whitespace().collect();
        match words.first() {
            Some(w) if w.starts_with(".subckt") => ports = Some(words[2..].iter().map(|s| s.to_string()).collect()),
            Some(w) if w.starts_with('X') => {
                if words.len() != 8 {
                    return Err(format!("not a device line: {text:?}"));
                }
                if !w.starts_with("XM") {
                    return Err(format!("device {w} is not named XMn"));
                }
                if words[6] != "w=2" || words[7] != "l=0.15" {
                    return Err(format!("not a 2 x 0.15 um switch finger: {text:?}"));
                }
                if !words[5].starts_with("sky130_fd_pr__") {
                    return Err(format!("not a kit device: {text:?}"));
                }
                lines.push(Line {
                    model: words[5].into(),
                    drain: words[1].into(),
                    gate: words[2].into(),
                    source: words[3].into(),
                    body: words[4].into(),
                });
            }
            _ => {}
        }
    }
    Ok((ports.ok_or("no .subckt line")?, lines))
}

/// Count of fingers by model, channel ends (in either order), gate and body
fn census(lines: &[Line]) -> BTreeMap<(String, [String; 2], String, String), u32> {
    let mut out = BTreeMap::new();
    for l in lines {
        let mut ends = [l.drain.clone(), l.source.clone()];
        ends.sort();
        *out.entry((l.model.clone(), ends, l.gate.clone(), l.body.clone())).or_default() += 1;
    }
    out
}

fn key(kind: Kind, a: &str, b: &str, gate: &str) -> (String, [String; 2], String, String) {
    let mut ends = [a.to_string(), b.to_string()];
    ends.sort();
    let body = if kind == Kind::Nmos { "VSS" } else { "VDD" };
    (kind.model().to_string(), ends, gate.to_string(), body.to_string())
}

/// Netlist of a switch against its finger count
fn check_switch_netlist(plan: &CellPlan, fingers: Fingers) {
    let (ports, lines) = parse(&switch::netlist(plan)).unwrap();
    assert_eq!(ports, ["D", "OUT", "VREFP", "VREFN", "VDD", "VSS"], "{}", plan.cell);
    let driven = lines.iter().find(|l| l.source == "VREFP").expect("a PMOS to VREFP").gate.clone();
    assert!(!ports.contains(&driven), "{}: the switch gates are a port", plan.cell);
    let mut expected = BTreeMap::new();
    expected.insert(key(Kind::Pmos, "OUT", "VREFP", &driven), fingers.pmos);
    expected.insert(key(Kind::Nmos, "OUT", "VREFN", &driven), fingers.nmos);
    expected.insert(key(Kind::Pmos, &driven, "VDD", "D"), switch::DRIVER.pmos);
    expected.insert(key(Kind::Nmos, &driven, "VSS", "D"), switch::DRIVER.nmos);
    assert_eq!(census(&lines), expected, "{}", plan.cell);
}

/// Netlist of a trim gate against its finger count
fn check_gate_netlist(plan: &CellPlan, fingers: Fingers) {
    let (ports, lines) = parse(&switch::netlist(plan)).unwrap();
    assert_eq!(ports, ["T", "A", "B", "VDD", "VSS"], "{}", plan.cell);
    let inverted = lines
        .iter()
        .find(|l| l.model == Kind::Pmos.model() && l.source != "VDD")
        .expect("a gate PMOS")
        .gate
        .clone();
    assert!(!ports.contains(&inverted), "{}: the PMOS gate is a port", plan.cell);
    let mut expected = BTreeMap::new();
    expected.insert(key(Kind::Pmos, "A", "B", &inverted), fingers.pmos);
    expected.insert(key(Kind::Nmos, "A", "B", "T"), fingers.nmos);
    expected.insert(key(Kind::Pmos, &inverted, "VDD", "T"), switch::DRIVER.pmos);
    expected.insert(key(Kind::Nmos, &inverted, "VSS", "T"), switch::DRIVER.nmos);
    assert_eq!(census(&lines), expected, "{}", plan.cell);
}

#[test]
fn drawn_fingers_are_the_device_table_fingers() {
    assert_eq!(mos::FINGER_W, rules::snap_um(devices::FINGER_W_UM));
    assert_eq!(mos::SWITCH_FINGER_W, rules::snap_um(devices::SWITCH_FINGER_W_UM));
    assert_eq!(mos::FINGER_L, rules::snap_um(devices::FINGER_L_UM));
    // The parser of the generated netlists reads the switch finger as w=2
    assert_eq!(devices::SWITCH_FINGER_W_UM, 2.0);
}

#[test]
fn rows_fold_past_the_maximum() {
    assert_eq!(mos::rows(24, mos::min_rows(24)).unwrap(), vec![24]);
    assert_eq!(mos::rows(25, mos::min_rows(25)).unwrap(), vec![13, 12]);
    assert_eq!(mos::rows(48, 9).unwrap(), vec![6, 6, 6, 5, 5, 5, 5, 5, 5]);
    assert!(mos::rows(25, 1).is_err(), "a 25-finger row");
    assert!(mos::rows(3, 4).is_err(), "a row without fingers");
    assert!(mos::rows(0, 1).is_err(), "no fingers");
    assert!(mos::draw(Kind::Nmos, 0, mos::SWITCH_FINGER_W, 1, "none").is_err());
}

#[test]
fn zero_fingers_are_refused() {
    assert!(switch::element_switch("sw", Fingers { nmos: 0, pmos: 4 }).is_err());
    assert!(switch::element_switch("sw", Fingers { nmos: 1, pmos: 0 }).is_err());
    assert!(switch::trim_gate("tg", Fingers { nmos: 0, pmos: 0 }).is_err());
}

#[test]
fn one_switch_cell_for_each_finger_count() {
    let net = network();
    let plans = switch::switch_plans(CONFIG, &net).unwrap();
    for p in &plans {
        eprintln!("{}: used by {}", p.cell, p.users.join(" "));
    }

    // Every element and leg names exactly one cell with its own count
    let fingers_of = |p: &CellPlan| Fingers { nmos: p.parts[3].fingers, pmos: p.parts[0].fingers };
    let cell_of = |user: &str| plans.iter().find(|p| p.users.iter().any(|u| u == user)).expect(user);
    for t in &net.trimmed {
        assert_eq!(fingers_of(cell_of(&t.name)), t.switch, "{}", t.name);
    }
    for e in net.untrimmed.iter().chain(std::iter::once(&net.redundant)) {
        assert_eq!(fingers_of(cell_of(&e.name)), e.switch, "{}", e.name);
    }
    for user in (0..net.ladder.bits).map(|k| format!("leg{k}")).chain(["term".to_string()]) {
        assert_eq!(fingers_of(cell_of(&user)), net.ladder.switch, "{user}");
    }
    let mut counts: Vec<Fingers> = plans.iter().map(fingers_of).collect();
    counts.dedup();
    assert_eq!(counts.len(), plans.len(), "two cells with one finger count");

    // The names of the sizing's five counts
    let names: Vec<&str> = plans.iter().map(|p| p.cell.as_str()).collect();
    assert_eq!(
        names,
        ["dac_adc10_sw_msb", "dac_adc10_sw_msb1", "dac_adc10_sw_msb2", "dac_adc10_sw_unit", "dac_adc10_sw_leg"]
    );
}

#[test]
fn unequal_counts_get_cells_of_their_own() {
    // Redundant element with a count of its own
    let mut net = network();
    net.redundant.switch = Fingers { nmos: 5, pmos: 21 };
    let plans = switch::switch_plans(CONFIG, &net).unwrap();
    let names: Vec<&str> = plans.iter().map(|p| p.cell.as_str()).collect();
    eprintln!("cells: {names:?}");
    let unit = plans.iter().find(|p| p.cell == "dac_adc10_sw_unit").unwrap();
    assert_eq!(unit.users, ["msb3"]);
    let own = plans.iter().find(|p| p.cell == "dac_adc10_sw_redundant").unwrap();
    assert_eq!(own.users, ["redundant"]);
    assert_eq!(own.parts[3].fingers, 5);
    assert_eq!(own.parts[0].fingers, 21);
}

#[test]
fn equal_counts_share_a_cell() {
    // MSB-2 with the unit count takes msb3 and the redundant element too
    let mut net = network();
    net.trimmed[2].switch = net.untrimmed[0].switch;
    let plans = switch::switch_plans(CONFIG, &net).unwrap();
    let names: Vec<&str> = plans.iter().map(|p| p.cell.as_str()).collect();
    eprintln!("cells: {names:?}");
    assert!(!names.contains(&"dac_adc10_sw_unit"));
    let shared = plans.iter().find(|p| p.cell == "dac_adc10_sw_msb2").unwrap();
    assert_eq!(shared.users, ["msb2", "msb3", "redundant"]);
}

#[test]
fn switch_netlists_follow_the_sizing() {
    let net = network();
    for p in switch::switch_plans(CONFIG, &net).unwrap() {
        let user = &p.users[0];
        let fingers = net
            .trimmed
            .iter()
            .find(|t| &t.name == user)
            .map(|t| t.switch)
            .or_else(|| net.untrimmed.iter().chain(std::iter::once(&net.redundant)).find(|e| &e.name == user).map(|e| e.switch))
            .unwrap_or(net.ladder.switch);
        eprintln!("{}: {}/{} fingers", p.cell, fingers.nmos, fingers.pmos);
        check_switch_netlist(&p, fingers);
    }
}

#[test]
fn gate_netlists_follow_the_sizing() {
    let net = network();
    let plans = switch::gate_plans(CONFIG, &net).unwrap();
    let mut wanted: Vec<Fingers> = net.trimmed.iter().flat_map(|t| t.branches.iter().map(|b| b.gate)).collect();
    wanted.sort_by_key(|f| (f.nmos, f.pmos));
    wanted.dedup();
    assert_eq!(plans.len(), wanted.len());
    for (p, fingers) in plans.iter().zip(&wanted) {
        eprintln!("{}: {}/{} fingers for {}", p.cell, fingers.nmos, fingers.pmos, p.users.join(" "));
        assert_eq!(p.cell, switch::gate_cell(CONFIG, *fingers));
        check_gate_netlist(p, *fingers);
    }
}

#[test]
fn parser_refuses_garbled_lines() {
    let good = ".subckt c A B\nXM0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends c\n";
    assert!(parse(good).is_ok());
    assert!(parse(&good.replace("l=0.15", "l=0.15 m=2")).is_err(), "an m= multiplier");
    assert!(parse(&good.replace("w=2", "w=4")).is_err(), "a wider finger");
    assert!(parse(&good.replace("w=2", "w=1")).is_err(), "the bit cell's finger");
    assert!(parse(&good.replace("XM0", "X0")).is_err(), "a name that is not XMn");
    assert!(parse(&good.replace("sky130_fd_pr__nfet_01v8", "nfet")).is_err(), "a model from elsewhere");
    assert!(parse("XM0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n").is_err(), "no .subckt line");
}

#[test]
fn layouts_have_every_port_on_the_grid() {
    for p in plans() {
        let cell = switch::layout(&p).unwrap();
        cell.check_grid().unwrap();
        let bbox = cell.bbox();
        eprintln!(
            "{}: {:.2} x {:.2} um",
            p.cell,
            f64::from(bbox.width()) / 1000.0,
            f64::from(bbox.height()) / 1000.0
        );

        // Box from the origin, holding every finger site
        assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", p.cell);
        let fingers: u32 = p.parts.iter().map(|part| part.fingers).sum();
        let sites = f64::from(fingers) * 0.43 * 1.0;
        let area = f64::from(bbox.width()) * f64::from(bbox.height()) / 1e6;
        assert!(area > sites, "{}: {area:.1} um2 for {sites:.1} um2 of finger sites", p.cell);

        // Every port has exactly one met2 pin, inputs at the right edge and the rest at the left
        let mut names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        names.sort();
        let mut ports: Vec<&str> = p.ports.iter().map(String::as_str).collect();
        ports.sort();
        assert_eq!(names, ports, "{}", p.cell);
        for pin in &cell.pins {
            assert_eq!(pin.drawing, rules::MET2, "{} {}", p.cell, pin.name);
            if switch::INPUTS.contains(&pin.name.as_str()) {
                assert_eq!(pin.rect.x1, bbox.x1, "{} {} does not reach the right edge", p.cell, pin.name);
            } else {
                assert_eq!(pin.rect.x0, 0, "{} {} does not reach the left edge", p.cell, pin.name);
            }
            assert!(cell.on(rules::MET2).any(|r| *r == pin.rect), "{} {} has no drawn track", p.cell, pin.name);
        }

        // Abstract of the same size
        let abstract_text = lef::abstract_of(&cell).unwrap().to_string().unwrap();
        let size = format!("SIZE {} BY {}", f64::from(bbox.width()) / 1000.0, f64::from(bbox.height()) / 1000.0);
        assert!(abstract_text.contains(&size), "{}: no '{size}' in the abstract", p.cell);
    }
}

#[test]
fn devices_fold_to_the_tallest_row_count() {
    let p = plan("dac_adc10_sw_msb");
    let cell = switch::layout(&p).unwrap();
    let mp = mos::draw(Kind::Pmos, p.parts[0].fingers, mos::SWITCH_FINGER_W, mos::min_rows(p.parts[0].fingers), "mp").unwrap();
    let height = mp.cell.bbox().height();
    eprintln!("msb PMOS: {} rows, {} nm; cell {} nm", mp.rows.len(), height, cell.bbox().height());
    assert_eq!(cell.bbox().height(), height, "the cell is as tall as its largest device");

    // Every device takes as many rows as it has fingers for
    let tall = mp.rows.len() as u32;
    let rows: u32 = p.parts.iter().map(|part| tall.min(part.fingers)).sum();
    assert_eq!(cell.on(rules::DIFF).count() as u32, rows, "diffusion rows of the cell");
    let mn = p.parts[3].fingers;
    assert_eq!(mos::rows(mn, tall).unwrap()[0], mn.div_ceil(tall), "longest NMOS row");
}

#[test]
fn device_terminals_are_met1_inside_the_device() {
    for kind in [Kind::Nmos, Kind::Pmos] {
        for fingers in [1, 2, 24, 25, 49] {
            let d = mos::draw(kind, fingers, mos::SWITCH_FINGER_W, mos::min_rows(fingers), "d").unwrap();
            let bbox = d.cell.bbox();
            for (name, t) in [("source", d.source), ("drain", d.drain), ("gate", d.gate), ("body", d.body)] {
                let inside = t.x0 >= bbox.x0 && t.x1 <= bbox.x1 && t.y0 >= bbox.y0 && t.y1 <= bbox.y1;
                assert!(inside, "{kind:?} {fingers}: {name} strap outside the device");
                assert!(d.cell.on(rules::MET1).any(|r| *r == t), "{kind:?} {fingers}: {name} is not drawn on met1");
            }
            assert_eq!(d.cell.on(rules::DIFF).count(), d.rows.len());
            assert_eq!(d.cell.on(rules::NWELL).count(), usize::from(kind == Kind::Pmos));
            d.cell.check_grid().unwrap();
        }
    }
}

#[test]
fn narrow_pmos_well_keeps_the_minimum_width() {
    let well_of = |w: i32| {
        let d = mos::draw(Kind::Pmos, 1, w, 1, "d").unwrap();
        let diff = *d.cell.on(rules::DIFF).next().expect("diffusion");
        (d.nwell.expect("a PMOS has a well"), diff)
    };
    // 0.42 um: diffusion and enclosure give 0.78 um, so the well grows to 0.84 um
    let (well, diff) = well_of(rules::nm::DIFFTAP_2_GATE_WIDTH);
    assert_eq!(well.height(), rules::nm::NWELL_1_WIDTH, "well of a 0.42 um finger");
    for enclosure in [diff.y0 - well.y0, well.y1 - diff.y1, diff.x0 - well.x0] {
        assert!(enclosure >= rules::nm::DIFFTAP_8_NWELL_ENCLOSE_PDIFF, "enclosure {enclosure} nm");
    }
    // 2 um: the enclosure alone sets the height
    let (well, diff) = well_of(mos::SWITCH_FINGER_W);
    assert_eq!(well.height(), diff.height() + 2 * rules::nm::DIFFTAP_8_NWELL_ENCLOSE_PDIFF);
}

#[test]
fn narrow_gate_beside_its_driver_joins_the_wells() {
    // A gate whose pass devices are single 0.42 um fingers next to a driver of 2 um fingers
    let mut p = switch::trim_gate("tg_narrow", Fingers { nmos: 1, pmos: 1 }).unwrap();
    for part in p.parts.iter_mut().filter(|part| part.name == "mp" || part.name == "mn") {
        part.width = rules::nm::DIFFTAP_2_GATE_WIDTH;
    }
    let netlist = switch::netlist(&p);
    assert_eq!(netlist.matches(" w=0.42 ").count(), 2, "{netlist}");
    assert_eq!(netlist.matches(" w=2 ").count(), 3, "{netlist}");

    let cell = switch::layout(&p).unwrap();
    let wells: Vec<Rect> = cell.on(rules::NWELL).copied().collect();
    let bridge = *wells.iter().min_by_key(|r| r.width()).unwrap();
    assert!(bridge.height() >= rules::nm::NWELL_1_WIDTH, "bridge {bridge:?}");

    // Well that covers a column x around the bridge's span, merged from every rectangle there
    let column = |x: i32| {
        let mut spans: Vec<(i32, i32)> =
            wells.iter().filter(|r| r.x0 <= x && x < r.x1).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut merged: Vec<(i32, i32)> = Vec::new();
        for (y0, y1) in spans {
            match merged.last_mut() {
                Some(last) if y0 <= last.1 => last.1 = last.1.max(y1),
                _ => merged.push((y0, y1)),
            }
        }
        *merged.iter().find(|(y0, y1)| *y0 <= bridge.y0 && bridge.y1 <= *y1).expect("a well across the bridge")
    };
    // No neck where the short well, the bridge and the tall well meet
    let columns = [column(bridge.x0 - 1), column(bridge.x0), column(bridge.x1)];
    for pair in columns.windows(2) {
        let overlap = pair[0].1.min(pair[1].1) - pair[0].0.max(pair[1].0);
        assert!(overlap >= rules::nm::NWELL_1_WIDTH, "wells {pair:?} overlap by {overlap} nm");
    }
}

// ngspice checks at the typical case

fn tt_row() -> DeviceRow {
    let table = DeviceTable::read(Path::new("build/kit/devices_switch.toml"), cumin_ladder::devices::SWITCH_FINGER_W_UM).expect("run `make` for build/kit first");
    table
        .rows
        .into_iter()
        .find(|r| r.corner == "tt" && r.temp_c == 27.0 && r.vdd == 1.8)
        .expect("a tt 27C 1.8V row")
}

fn ohms(row: &DeviceRow) -> FingerOhms {
    FingerOhms {
        n_low: row.n_low,
        n_mid: row.n_mid,
        n_high: row.n_high,
        p_low: row.p_low,
        p_mid: row.p_mid,
        p_high: row.p_high,
        n_off_low: row.n_off_low,
        n_off_high: row.n_off_high,
        p_off_low: row.p_off_low,
        p_off_high: row.p_off_high,
        off_drops_v: cumin_ladder::devices::OFF_DROPS_V,
        thermal_v: cumin_ladder::sizer::model::thermal_voltage(27.0),
    }
}

fn run_folder(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("switch").join(name)
}

/// Run a deck with the cell's netlist beside it
fn simulate(plan: &CellPlan, deck: &str) -> String {
    let pdk = ngspice::pdk_root().expect("PDK_ROOT");
    let run = Run::new(&run_folder(&plan.cell), 1).unwrap();
    std::fs::write(run.folder.join("cell.spice"), switch::netlist(plan)).unwrap();
    let deck = deck.replace("LIB", &ngspice::kit_section(&pdk, "tt").unwrap());
    run.simulate(&pdk, &deck).unwrap_or_else(|e| panic!("{}: {e}", plan.cell))
}

/// OUT loaded by 100 kohm to vdd/2, at D = 1 and D = 0
fn switch_deck(cell: &str) -> String {
    format!(
        "* {cell} drive at tt
LIB
.include cell.spice
.temp 27
.option reltol=1e-7 vntol=1e-10 abstol=1e-16
Vdd vdd 0 1.8
Vrefp refp 0 1.8
Vrefn refn 0 0
Vmid mid 0 0.9
Vd d 0 1.8
Rload out mid 100k
X1 d out refp refn vdd 0 {cell}
.control
op
let high = v(out)
print high
alter vd dc=0
op
let low = v(out)
print low
.endc
.end
"
    )
}

#[test]
fn d_high_connects_out_to_vrefp() {
    let row = tt_row();
    let finger = ohms(&row);
    for p in switch::switch_plans(CONFIG, &network()).unwrap() {
        let out = simulate(&p, &switch_deck(&p.cell));
        let v = ngspice::figures(&out, &["high", "low"]).unwrap();
        let (high, low) = (v[0], v[1]);
        let fingers = Fingers { nmos: p.parts[3].fingers, pmos: p.parts[0].fingers };

        // On-resistance from the load current
        let r_high = (1.8 - high) / ((high - 0.9) / 100e3);
        let r_low = low / ((0.9 - low) / 100e3);
        let want_high = finger.switch(fingers, true);
        let want_low = finger.switch(fingers, false);
        eprintln!(
            "{}: D=1 OUT {high:.6} V, {r_high:.1} ohm (table {want_high:.1}); D=0 OUT {low:.6} V, {r_low:.1} ohm (table {want_low:.1})",
            p.cell
        );
        assert!(high > 1.7 && low < 0.1, "{}: D does not steer OUT", p.cell);
        assert!((r_high / want_high - 1.0).abs() < 0.05, "{}: PMOS side {r_high} ohm", p.cell);
        assert!((r_low / want_low - 1.0).abs() < 0.05, "{}: NMOS side {r_low} ohm", p.cell);
    }
}

/// A at 10 mV, B at 0 V, T high and then low
fn gate_deck(cell: &str) -> String {
    format!(
        "* {cell} on-resistance at tt
LIB
.include cell.spice
.temp 27
Vdd vdd 0 1.8
Va a 0 0.01
Vb b 0 0
Vt t 0 1.8
X1 t a b vdd 0 {cell}
.control
op
let r_on = 0.01 / (-i(va))
print r_on
alter vt dc=0
op
let r_off = 0.01 / abs(i(va))
print r_off
.endc
.end
"
    )
}

#[test]
fn t_high_turns_the_gate_on() {
    let row = tt_row();
    let finger = ohms(&row);
    for p in switch::gate_plans(CONFIG, &network()).unwrap() {
        let out = simulate(&p, &gate_deck(&p.cell));
        let v = ngspice::figures(&out, &["r_on", "r_off"]).unwrap();
        let fingers = Fingers { nmos: p.parts[3].fingers, pmos: p.parts[0].fingers };
        let want = finger.gate(fingers, Position::Low);
        eprintln!(
            "{}: on {:.1} ohm (table {want:.1}, n_low / n = {:.1}), off {:.3e} ohm",
            p.cell,
            v[0],
            row.n_low / f64::from(fingers.nmos),
            v[1]
        );
        assert!((v[0] / want - 1.0).abs() < 0.05, "{}: on-resistance {} ohm", p.cell, v[0]);
        assert!(v[1] > 1000.0 * v[0], "{}: T = 0 leaves the gate on", p.cell);
    }
}

#[test]
fn strap_rectangles_are_distinct() {
    let d = mos::draw(Kind::Pmos, 13, mos::SWITCH_FINGER_W, 1, "d").unwrap();
    let straps: [Rect; 4] = [d.source, d.drain, d.gate, d.body];
    for (i, a) in straps.iter().enumerate() {
        for b in &straps[i + 1..] {
            let apart = a.x1 + rules::nm::M1_2_SPACE <= b.x0 || b.x1 + rules::nm::M1_2_SPACE <= a.x0;
            assert!(apart, "straps {a:?} and {b:?} are closer than met1 spacing");
        }
    }
}
