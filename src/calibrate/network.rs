// Nodal model of the extracted DAC

use std::cell::RefCell;
use std::collections::{BTreeMap, BTreeSet, HashMap};

use super::fold::{Fold, Mesh};
use super::netlist::{Device, Kind, Netlist};
use super::sparse::Pattern;
use super::wiring::schematic_net;
use super::CalibrateError;
use crate::kit::XhighCard;

/// Conductance of an on transistor against the mean voltage of its channel
///
/// Points are taken at equal steps from 0 to the supply, with a small drop
/// across the channel, by an ngspice sweep of one device of each geometry.
#[derive(Clone, Debug, PartialEq)]
pub struct SwitchCurve {
    pub nmos: bool,
    pub w_um: f64,
    pub l_um: f64,
    /// Channel voltages, rising, in V
    pub volts: Vec<f64>,
    /// Conductance at each voltage, in S
    pub siemens: Vec<f64>,
    /// Channel current with the gate off, where it was swept
    pub off: Option<OffTable>,
}

/// Channel current of an off transistor against the channel's mean voltage and its drop
///
/// Subthreshold current grows with the drop only over a few thermal voltages,
/// so a conductance at a small drop would overstate it across a whole rail.
#[derive(Clone, Debug, PartialEq)]
pub struct OffTable {
    pub vm_step: f64,
    pub vds_step: f64,
    pub vm_points: usize,
    /// Drops from -vds_step (vds_points - 1) / 2 to +vds_step (vds_points - 1) / 2
    pub vds_points: usize,
    /// Drain current, mean voltage major, in A
    pub current: Vec<f64>,
}

impl OffTable {
    fn at(&self, vm: f64, vds: f64) -> f64 {
        let half = (self.vds_points - 1) as f64 / 2.0;
        let x = (vm / self.vm_step).clamp(0.0, (self.vm_points - 1) as f64);
        let y = (vds / self.vds_step + half).clamp(0.0, (self.vds_points - 1) as f64);
        let (i, j) = ((x.floor() as usize).min(self.vm_points - 2), (y.floor() as usize).min(self.vds_points - 2));
        let (fx, fy) = (x - i as f64, y - j as f64);
        let value = |a: usize, b: usize| self.current[a * self.vds_points + b];
        value(i, j) * (1.0 - fx) * (1.0 - fy)
            + value(i + 1, j) * fx * (1.0 - fy)
            + value(i, j + 1) * (1.0 - fx) * fy
            + value(i + 1, j + 1) * fx * fy
    }

    /// Secant conductance between two channel ends, and the slope at zero drop
    pub fn siemens(&self, va: f64, vz: f64) -> f64 {
        let (vm, vds) = (0.5 * (va + vz), va - vz);
        let g = if vds.abs() < self.vds_step {
            (self.at(vm, self.vds_step) - self.at(vm, -self.vds_step)) / (2.0 * self.vds_step)
        } else {
            self.at(vm, vds) / vds
        };
        g.max(0.0)
    }

    /// Refuse a table of the wrong size or with a value that is not finite
    pub fn check(&self) -> Result<(), CalibrateError> {
        let sized = self.vm_points >= 2 && self.vds_points >= 3 && self.vds_points % 2 == 1;
        if !sized || self.current.len() != self.vm_points * self.vds_points || !self.current.iter().all(|i| i.is_finite()) {
            return Err(CalibrateError("the off-state table is not a full grid of finite currents".into()));
        }
        Ok(())
    }
}

impl SwitchCurve {
    /// Conductance at a channel voltage, linear between points and held at the ends
    pub fn at(&self, v: f64) -> f64 {
        let n = self.volts.len();
        if v <= self.volts[0] {
            return self.siemens[0];
        }
        if v >= self.volts[n - 1] {
            return self.siemens[n - 1];
        }
        let k = self.volts.partition_point(|&x| x <= v).min(n - 1);
        let (v0, v1) = (self.volts[k - 1], self.volts[k]);
        let t = (v - v0) / (v1 - v0);
        self.siemens[k - 1] * (1.0 - t) + self.siemens[k] * t
    }

    /// Refuse a curve that is short, unordered, not finite or nowhere conducting
    ///
    /// Where the device is off, junction leakage can make the sweep's current
    /// change sign; such points are taken as no conductance.
    pub fn check(&mut self) -> Result<(), CalibrateError> {
        let ordered = self.volts.windows(2).all(|p| p[1] > p[0]);
        let finite = self.siemens.iter().chain(&self.volts).all(|g| g.is_finite());
        let conducts = self.siemens.iter().any(|g| *g > 0.0);
        for g in &mut self.siemens {
            *g = g.max(0.0);
        }
        if self.volts.len() < 2 || self.volts.len() != self.siemens.len() || !ordered || !finite || !conducts {
            return Err(CalibrateError(format!(
                "the switch curve of the {} um {} is not a rising list of conductances",
                self.w_um,
                if self.nmos { "nfet" } else { "pfet" }
            )));
        }
        Ok(())
    }
}

/// Zero-bias values of one strip at the run's case
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StripOhms {
    /// Head at r0 and head at r1
    pub head_ohm: [f64; 2],
    pub body_ohm: f64,
}

/// Element values at one case: strips, switch curves and each transistor's factor on its curve
#[derive(Clone, Debug)]
pub struct Values {
    pub card: XhighCard,
    pub vdd: f64,
    /// Every strip of the netlist by device index
    pub strips: HashMap<usize, StripOhms>,
    pub curves: Vec<SwitchCurve>,
    /// A Monte Carlo sample's conductance over its curve's, by device index; 1 where absent
    pub switch_factor: HashMap<usize, f64>,
}

impl Values {
    /// Strip values from the drawn size and the card
    ///
    /// The heads follow their temperature coefficients. The body follows the
    /// card's coefficient only with body_tc set, because ngspice 45 applies none.
    pub fn from_card(netlist: &Netlist, card: &XhighCard, temp_c: f64, body_tc: bool) -> HashMap<usize, StripOhms> {
        let mut strips = HashMap::new();
        for (k, device) in netlist.devices.iter().enumerate() {
            if let Kind::Strip { width, l_um } = device.kind {
                let head = card.head_ohm(width) * card.head_factor * card.head_temperature_factor(temp_c);
                let mut body = card.body_ohm(width, l_um);
                if body_tc {
                    body *= card.body_temperature_factor(temp_c);
                }
                strips.insert(k, StripOhms { head_ohm: [head, head], body_ohm: body });
            }
        }
        strips
    }

    /// Index of the curve of a geometry
    pub fn curve(&self, nmos: bool, w_um: f64, l_um: f64) -> Option<usize> {
        let same = |a: f64, b: f64| (a - b).abs() < 1e-9;
        self.curves.iter().position(|c| c.nmos == nmos && same(c.w_um, w_um) && same(c.l_um, l_um))
    }
}

/// Code and trim inputs
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Inputs {
    /// D10 to D0, D0 as bit 0
    pub code: u32,
    /// TM0 (MSB-2), TM1 (MSB-1), TM2 (MSB)
    pub trims: [u32; 3],
}

/// Level of a gate: an input port or a constant, possibly inverted
#[derive(Clone, Copy, Debug, PartialEq)]
enum Source {
    Code(u32),
    Trim(usize, u32),
    Constant(bool),
}

impl Source {
    fn level(self, inputs: &Inputs) -> bool {
        match self {
            Source::Code(bit) => inputs.code >> bit & 1 == 1,
            Source::Trim(word, bit) => inputs.trims[word] >> bit & 1 == 1,
            Source::Constant(level) => level,
        }
    }
}

#[derive(Clone, Debug)]
enum Branch {
    Strip { ends: [Node; 2], sub_v: f64, ohms: StripOhms, width: crate::spec::XhighWidth, l_um: f64 },
    Wire { ends: [Node; 2], siemens: f64 },
    Switch { ends: [Node; 2], gate: (Source, bool), nmos: bool, curve: usize, factor: f64 },
}

/// End of a branch: a node of the component or a held net at a voltage
#[derive(Clone, Copy, Debug, PartialEq)]
enum Node {
    Free(usize),
    Held(f64, Port),
}

/// Held nets whose current is reported
#[derive(Clone, Copy, Debug, PartialEq)]
enum Port {
    Vg,
    Vrefp,
    Other,
}

/// Node of the whole network before components are numbered
///
/// A free node is a net of the netlist, or the first net of a group whose
/// wires carry no current. A held node is a group that holds a port.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
enum Key {
    Free(usize),
    Held(usize),
}

#[derive(Clone, Debug)]
struct Component {
    nodes: usize,
    branches: Vec<Branch>,
    /// Switch branches, in order, whose state keys the cache
    switches: Vec<usize>,
    pattern: Pattern,
    /// Slot of each branch between two free nodes
    slots: Vec<Option<usize>>,
    /// Branches whose conductance varies with the state or the bias
    varying: Vec<usize>,
    /// Stamps of the fixed branches and of GMIN: diagonal, off-diagonal and right-hand side
    fixed: (Vec<f64>, Vec<f64>, Vec<f64>),
    /// Branches with an end on VG or VREFP
    outputs: Vec<usize>,
    /// Net of each node, for messages
    names: Vec<String>,
}

/// Currents out of one solve
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Currents {
    /// Current into the held VG net, as the benches read it from their VG source
    pub vg: f64,
    /// Current drawn from VREFP
    pub vrefp: f64,
}

/// Size of the network after folding
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Shape {
    /// Wire pieces read, and those that join two nets carrying current
    pub wires: usize,
    pub wires_kept: usize,
    /// Wire-only nodes folded into their neighbours, and those left to the sparse solve
    pub folded: usize,
    pub unfolded: usize,
    /// Components that reach VG or VREFP, their free nodes and the largest
    pub components: usize,
    pub nodes: usize,
    pub largest: usize,
    /// Links of the folded wiring and off-diagonal entries of every factor, fill included
    pub links: usize,
    pub factor_slots: usize,
}

/// The extracted DAC as a network of conductances
#[derive(Debug)]
pub struct Network {
    components: Vec<Component>,
    curves: Vec<SwitchCurve>,
    card: XhighCard,
    shape: Shape,
    cache: RefCell<HashMap<(usize, Vec<bool>), Currents>>,
}

/// Largest number of fixed-point passes for the bias dependence of one solve
///
/// A long bank string behind an off gate that leaks about as much as the
/// string conducts (fast, 125 C) settles by a few percent a pass, which took
/// more than the 60 passes that other parts need.
const PASS_LIMIT: usize = 400;
/// Node voltage change at which the passes stop, in V
const SETTLED_V: f64 = 1e-13;
/// Change of the VG and VREFP currents at which the passes stop, in A (about
/// 1e-6 LSB), once no node moves by more than SETTLED_LOOSE_V
///
/// With wire pieces of a few ohms, roundoff keeps some nodes moving by about
/// 1e-12 V from pass to pass and the currents by about 1e-14 A.
const SETTLED_A: f64 = 1e-13;
const SETTLED_LOOSE_V: f64 = 1e-9;
/// Conductance from every node to ground, so that a net behind off switches stays defined
const GMIN: f64 = 1e-15;

/// Nets that wire pieces join into one net of the schematic
#[derive(Clone, Debug)]
pub struct Joined {
    /// Group of each net of the netlist
    pub group: Vec<usize>,
    /// The netlist with each group as one net, named by its port or its schematic net;
    /// the devices keep their order, and each wire joins its group to itself
    pub tied: Netlist,
}

impl Joined {
    /// Group the nets of a netlist by its wires, and refuse a wire that is garbled or missing
    ///
    /// Every piece of a schematic net (the part of its name before "__") must be
    /// reached from every other through wires, so that a missing wire, which
    /// would leave an element's end open, is refused. Wires may not join two ports.
    pub fn of(netlist: &Netlist) -> Result<Joined, CalibrateError> {
        let count = netlist.nets.len();
        let mut parent: Vec<usize> = (0..count).collect();
        let mut wired = false;
        for device in &netlist.devices {
            if let Kind::Wire { ohm } = device.kind {
                if device.nets.len() != 2 || !(ohm.is_finite() && ohm > 0.0) {
                    return Err(CalibrateError(format!("wire {} is not two nets and a positive resistance", device.name)));
                }
                let (a, b) = (root(&mut parent, device.nets[0]), root(&mut parent, device.nets[1]));
                parent[a] = b;
                wired = true;
            }
        }

        // Number the groups in the order of their first net
        let mut number: HashMap<usize, usize> = HashMap::new();
        let mut group = Vec::with_capacity(count);
        let mut first: Vec<usize> = Vec::new();
        for net in 0..count {
            let r = root(&mut parent, net);
            let next = number.len();
            let g = *number.entry(r).or_insert(next);
            if g == first.len() {
                first.push(net);
            }
            group.push(g);
        }

        // Name each group by its port, or by the schematic net of its first net
        let mut names: Vec<String> = first
            .iter()
            .map(|&net| if wired { schematic_net(&netlist.nets[net]).to_string() } else { netlist.nets[net].clone() })
            .collect();
        let mut port_of: Vec<Option<usize>> = vec![None; first.len()];
        for &port in &netlist.ports {
            let g = group[port];
            match port_of[g] {
                Some(other) if other != port => {
                    return Err(CalibrateError(format!(
                        "wire pieces join ports {} and {}",
                        netlist.nets[other], netlist.nets[port]
                    )));
                }
                _ => {
                    port_of[g] = Some(port);
                    names[g] = netlist.nets[port].clone();
                }
            }
        }

        // Every schematic net in one piece
        if wired {
            let mut seen: HashMap<&str, usize> = HashMap::new();
            for net in 0..count {
                let name = schematic_net(&netlist.nets[net]);
                let g = *seen.entry(name).or_insert(group[net]);
                if g != group[net] {
                    let parts: BTreeSet<usize> =
                        (0..count).filter(|&n| schematic_net(&netlist.nets[n]) == name).map(|n| group[n]).collect();
                    return Err(CalibrateError(format!(
                        "net {name} is in {} parts that no wire joins (a wire piece is missing), one of them at {}",
                        parts.len(),
                        netlist.nets[net]
                    )));
                }
            }
        }

        let devices = netlist
            .devices
            .iter()
            .map(|d| Device { name: d.name.clone(), kind: d.kind.clone(), nets: d.nets.iter().map(|&n| group[n]).collect() })
            .collect();
        let ports = netlist.ports.iter().map(|&p| group[p]).collect();
        let tied = Netlist { cell: netlist.cell.clone(), ports, nets: names, devices };
        Ok(Joined { group, tied })
    }
}

fn root(parent: &mut [usize], mut x: usize) -> usize {
    while parent[x] != x {
        parent[x] = parent[parent[x]];
        x = parent[x];
    }
    x
}

impl Network {
    /// Build the network of a DAC netlist with its ports VREFP, VREFN, VG, VDD and VSS
    ///
    /// Wire pieces are folded in exactly. A group of nets joined by wires that
    /// no strip or switch joins to another net carries no current (gates,
    /// bodies, substrates and the logic) and becomes one net. The other wires
    /// are kept, the port's own net is held and its other pieces are free, and
    /// the nodes that only wires reach are eliminated by star-mesh folding
    /// where that adds no links; the sparse solve eliminates the rest.
    pub fn build(netlist: &Netlist, values: &Values) -> Result<Network, CalibrateError> {
        let vdd = values.vdd;
        let held_of = |name: &str| -> Option<(f64, Port)> {
            match name {
                "vrefp" => Some((vdd, Port::Vrefp)),
                "vrefn" | "vss" => Some((0.0, Port::Other)),
                "vg" => Some((vdd / 2.0, Port::Vg)),
                "vdd" => Some((vdd, Port::Other)),
                _ => None,
            }
        };
        for name in ["vrefp", "vrefn", "vg", "vdd", "vss"] {
            let net = netlist.find(name).ok_or_else(|| CalibrateError(format!("the netlist has no net {name}")))?;
            if !netlist.ports.contains(&net) {
                return Err(CalibrateError(format!("net {name} is not a port of {}", netlist.cell)));
            }
        }
        let joined = Joined::of(netlist)?;
        let tied = &joined.tied;
        let groups = tied.nets.len();
        let held: Vec<Option<(f64, Port)>> =
            (0..groups).map(|g| if tied.ports.contains(&g) { held_of(&tied.nets[g]) } else { None }).collect();

        // Gate levels, and the inverters that make them
        let logic = Logic::resolve(tied)?;

        // Branches of the analog part: strips and the switches that are not inverters, on their own nets
        let mut pending: Vec<(usize, [usize; 2], BranchSpec)> = Vec::new();
        let mut substrates: Vec<(usize, usize)> = Vec::new();
        for (k, device) in tied.devices.iter().enumerate() {
            let nets = &netlist.devices[k].nets;
            match &device.kind {
                Kind::Strip { width, l_um } => {
                    let ohms = StripOhms { head_ohm: [0.0; 2], body_ohm: 0.0 };
                    substrates.push((pending.len(), nets[2]));
                    pending.push((k, [nets[0], nets[1]], BranchSpec::Strip { sub_v: 0.0, ohms, width: *width, l_um: *l_um }));
                }
                Kind::Wire { .. } => {}
                Kind::Nfet { w_um, l_um } | Kind::Pfet { w_um, l_um } => {
                    if logic.drivers.contains(&k) {
                        continue;
                    }
                    let nmos = matches!(device.kind, Kind::Nfet { .. });
                    let (g, b) = (device.nets[1], device.nets[3]);
                    let body = if nmos { "vss" } else { "vdd" };
                    if tied.nets[b] != body {
                        return Err(CalibrateError(format!("transistor {} has its body on {}, not {body}", device.name, tied.nets[b])));
                    }
                    let gate = logic.level(tied, g)?;
                    let curve = values
                        .curve(nmos, *w_um, *l_um)
                        .ok_or_else(|| CalibrateError(format!("no switch curve for transistor {} ({w_um} x {l_um} um)", device.name)))?;
                    let factor = values.switch_factor.get(&k).copied().unwrap_or(1.0);
                    pending.push((k, [nets[0], nets[2]], BranchSpec::Switch { gate, nmos, curve, factor }));
                }
            }
        }

        // Refuse an element end that nothing else reaches
        let mut ends: Vec<Vec<usize>> = vec![Vec::new(); groups];
        for (k, nets, _) in &pending {
            for &net in nets {
                ends[joined.group[net]].push(*k);
            }
        }
        for (g, list) in ends.iter().enumerate() {
            if list.len() == 1 && held[g].is_none() {
                return Err(CalibrateError(format!(
                    "net {} holds one end of {} and no other strip or switch: the element is open",
                    tied.nets[g], netlist.devices[list[0]].name
                )));
            }
        }

        // Groups whose wires carry current: joined to another net by a strip or switch
        let mut live = vec![false; groups];
        for (_, nets, _) in &pending {
            let (a, b) = (joined.group[nets[0]], joined.group[nets[1]]);
            if a != b {
                live[a] = true;
                live[b] = true;
            }
        }
        let port_net: HashMap<usize, usize> = netlist.ports.iter().map(|&p| (joined.group[p], p)).collect();
        let mut first = vec![usize::MAX; groups];
        for (net, &g) in joined.group.iter().enumerate() {
            first[g] = first[g].min(net);
        }
        let key = |net: usize| -> Key {
            let g = joined.group[net];
            match (held[g].is_some(), live[g]) {
                (true, false) => Key::Held(g),
                (true, true) if port_net.get(&g) == Some(&net) => Key::Held(g),
                (_, true) => Key::Free(net),
                (false, false) => Key::Free(first[g]),
            }
        };
        let node_of = |k: Key, local: &HashMap<Key, usize>| match k {
            Key::Held(g) => {
                let (v, port) = held[g].unwrap();
                Node::Held(v, port)
            }
            Key::Free(_) => Node::Free(local[&k]),
        };

        // Substrates at the voltage of their held net
        for (index, net) in substrates {
            let name = &netlist.devices[pending[index].0].name;
            let Key::Held(g) = key(net) else {
                return Err(CalibrateError(format!(
                    "strip {name} has its substrate on net {}, which is not held or whose wires carry current",
                    netlist.nets[net]
                )));
            };
            if let BranchSpec::Strip { sub_v, .. } = &mut pending[index].2 {
                *sub_v = held[g].unwrap().0;
            }
        }

        // Wires between nets that carry current, folded where no fill results
        let mut mesh: Mesh<Key> = Mesh::new();
        let mut shape = Shape::default();
        for device in &netlist.devices {
            if let Kind::Wire { ohm } = device.kind {
                shape.wires += 1;
                let (a, b) = (key(device.nets[0]), key(device.nets[1]));
                if a != b {
                    mesh.add(a, b, 1.0 / ohm);
                    shape.wires_kept += 1;
                }
            }
        }
        let mut devices: Vec<([Key; 2], BranchSpec)> = Vec::new();
        for (k, nets, mut spec) in pending {
            let ends = [key(nets[0]), key(nets[1])];
            if ends[0] == ends[1] {
                continue;
            }
            if let BranchSpec::Strip { ohms, .. } = &mut spec {
                *ohms = *values
                    .strips
                    .get(&k)
                    .ok_or_else(|| CalibrateError(format!("no value for strip {}", netlist.devices[k].name)))?;
            }
            devices.push((ends, spec));
        }
        let terminals: BTreeSet<Key> = devices.iter().flat_map(|(ends, _)| ends.iter().copied()).collect();
        let wire_only: BTreeSet<Key> =
            mesh.nodes().filter(|k| matches!(k, Key::Free(_)) && !terminals.contains(k)).collect();
        shape.folded = mesh.fold(&wire_only, Fold::Sparse).len();
        shape.unfolded = wire_only.len() - shape.folded;
        let mut branches: Vec<([Key; 2], BranchSpec)> = mesh.links().map(|(a, b, g)| ([a, b], BranchSpec::Wire { siemens: g })).collect();
        shape.links = branches.len();
        branches.extend(devices);

        // Components: free nodes joined by branches
        let mut index: BTreeMap<Key, usize> = BTreeMap::new();
        for (ends, _) in &branches {
            for k in ends {
                if let Key::Free(_) = k {
                    let next = index.len();
                    index.entry(*k).or_insert(next);
                }
            }
        }
        let mut parent: Vec<usize> = (0..index.len()).collect();
        for (ends, _) in &branches {
            if let [Key::Free(_), Key::Free(_)] = ends {
                let (a, b) = (root(&mut parent, index[&ends[0]]), root(&mut parent, index[&ends[1]]));
                parent[a] = b;
            }
        }
        let mut members: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for (k, (ends, _)) in branches.iter().enumerate() {
            let component = match ends.iter().find(|e| matches!(e, Key::Free(_))) {
                Some(free) => root(&mut parent, index[free]),
                // A branch between two held nets is a component of its own
                None => index.len() + k,
            };
            members.entry(component).or_default().push(k);
        }
        let mut components = Vec::new();
        for list in members.values() {
            let mut local: HashMap<Key, usize> = HashMap::new();
            for &k in list {
                for end in branches[k].0 {
                    if let Key::Free(_) = end {
                        let next = local.len();
                        local.entry(end).or_insert(next);
                    }
                }
            }
            let mut component_branches = Vec::with_capacity(list.len());
            let mut switches = Vec::new();
            let mut touches_output = false;
            for &k in list {
                let (ends, spec) = &branches[k];
                let ends = [node_of(ends[0], &local), node_of(ends[1], &local)];
                touches_output |= ends.iter().any(|e| matches!(e, Node::Held(_, Port::Vg | Port::Vrefp)));
                if let BranchSpec::Switch { .. } = spec {
                    switches.push(component_branches.len());
                }
                component_branches.push(spec.branch(ends));
            }
            if touches_output {
                let mut names = vec![String::new(); local.len()];
                for (k, &i) in &local {
                    if let Key::Free(net) = k {
                        names[i] = netlist.nets[*net].clone();
                    }
                }
                components.push(Component::new(component_branches, switches, names));
            }
        }
        shape.components = components.len();
        shape.nodes = components.iter().map(|c| c.nodes).sum();
        shape.largest = components.iter().map(|c| c.nodes).max().unwrap_or(0);
        shape.factor_slots = components.iter().map(|c| c.pattern.slots()).sum();
        Ok(Network { components, curves: values.curves.clone(), card: values.card.clone(), shape, cache: RefCell::new(HashMap::new()) })
    }

    /// Size of the network after folding
    pub fn shape(&self) -> Shape {
        self.shape
    }

    /// Currents at one code and trim setting
    pub fn currents(&self, inputs: &Inputs) -> Result<Currents, CalibrateError> {
        let mut total = Currents::default();
        for (index, component) in self.components.iter().enumerate() {
            let states: Vec<bool> = component
                .switches
                .iter()
                .map(|&b| match &component.branches[b] {
                    Branch::Switch { gate, nmos, .. } => (gate.0.level(inputs) != gate.1) == *nmos,
                    _ => unreachable!(),
                })
                .collect();
            let key = (index, states);
            let cached = self.cache.borrow().get(&key).copied();
            let part = match cached {
                Some(part) => part,
                None => {
                    let part = self.solve(component, &key.1)?;
                    self.cache.borrow_mut().insert(key, part);
                    part
                }
            };
            total.vg += part.vg;
            total.vrefp += part.vrefp;
        }
        Ok(total)
    }

    /// Output current into VG
    pub fn output(&self, code: u32, trims: [u32; 3]) -> Result<f64, CalibrateError> {
        Ok(self.currents(&Inputs { code, trims })?.vg)
    }

    fn solve(&self, component: &Component, on: &[bool]) -> Result<Currents, CalibrateError> {
        let n = component.nodes;
        let mut v = vec![0.0; n];
        let mut state: Vec<bool> = vec![true; component.branches.len()];
        for (i, &b) in component.switches.iter().enumerate() {
            state[b] = on[i];
        }
        let voltage = |v: &[f64], node: Node| match node {
            Node::Free(i) => v[i],
            Node::Held(x, _) => x,
        };
        let mut settled = false;
        let mut moved_most = 0;
        let mut last = self.port_currents(component, &state, &v);
        for _ in 0..PASS_LIMIT {
            let (mut diagonal, mut off, mut rhs) = component.fixed.clone();
            for &b in &component.varying {
                let branch = &component.branches[b];
                let g = self.conductance(branch, state[b], voltage(&v, branch.ends()[0]), voltage(&v, branch.ends()[1]));
                stamp(&mut diagonal, &mut off, &mut rhs, branch.ends(), component.slots[b], g);
            }
            let next = component.pattern.solve(&diagonal, &off, &rhs)?;
            let (worst, change) = next.iter().zip(&v).map(|(a, b)| (a - b).abs()).enumerate().fold((0, 0.0), |m, (i, d)| if d > m.1 { (i, d) } else { m });
            moved_most = worst;
            let currents = self.port_currents(component, &state, &next);
            let moved = (currents.vg - last.vg).abs().max((currents.vrefp - last.vrefp).abs());
            v = next;
            last = currents;
            if change < SETTLED_V || (change < SETTLED_LOOSE_V && moved < SETTLED_A) {
                settled = true;
                break;
            }
        }
        if !settled {
            return Err(CalibrateError(format!(
                "the bias of a part of the network did not settle in {PASS_LIMIT} passes (net {} moved most)",
                component.names.get(moved_most).map_or("none", String::as_str)
            )));
        }
        Ok(last)
    }

    /// Currents into VG and out of VREFP at a bias
    fn port_currents(&self, component: &Component, state: &[bool], v: &[f64]) -> Currents {
        let voltage = |node: Node| match node {
            Node::Free(i) => v[i],
            Node::Held(x, _) => x,
        };
        let mut out = Currents::default();
        for &b in &component.outputs {
            let branch = &component.branches[b];
            let [a, z] = branch.ends();
            let (va, vz) = (voltage(a), voltage(z));
            let g = self.conductance(branch, state[b], va, vz);
            for (end, here, there) in [(a, va, vz), (z, vz, va)] {
                match end {
                    Node::Held(_, Port::Vg) => out.vg += g * (there - here),
                    Node::Held(_, Port::Vrefp) => out.vrefp += g * (here - there),
                    _ => {}
                }
            }
        }
        out
    }

    fn conductance(&self, branch: &Branch, on: bool, va: f64, vz: f64) -> f64 {
        match branch {
            Branch::Wire { siemens, .. } => *siemens,
            Branch::Switch { curve, factor, .. } => {
                if on {
                    factor * self.curves[*curve].at(0.5 * (va + vz))
                } else {
                    self.curves[*curve].off.as_ref().map_or(0.0, |off| off.siemens(va, vz))
                }
            }
            Branch::Strip { sub_v, ohms, width, l_um, .. } => {
                // The body's share of the drop, found in a few passes
                let heads = ohms.head_ohm[0] + ohms.head_ohm[1];
                let mut body = ohms.body_ohm;
                for _ in 0..4 {
                    let v_body = (va - vz) * body / (body + heads);
                    body = ohms.body_ohm * self.card.body_voltage_factor(*width, *l_um, v_body, sub_v - vz);
                }
                1.0 / (body + heads)
            }
        }
    }
}

impl Component {
    /// Order and fill of the component's matrix, and the stamps of its fixed branches
    fn new(branches: Vec<Branch>, switches: Vec<usize>, names: Vec<String>) -> Component {
        let nodes = names.len();
        let links = branches.iter().filter_map(|b| match b.ends() {
            [Node::Free(a), Node::Free(z)] => Some((a, z)),
            _ => None,
        });
        let pattern = Pattern::new(nodes, links);
        let slots: Vec<Option<usize>> = branches
            .iter()
            .map(|b| match b.ends() {
                [Node::Free(a), Node::Free(z)] => pattern.slot(a, z),
                _ => None,
            })
            .collect();
        let mut fixed = (vec![GMIN; nodes], vec![0.0; pattern.slots()], vec![0.0; nodes]);
        let mut varying = Vec::new();
        for (b, branch) in branches.iter().enumerate() {
            match branch {
                Branch::Wire { siemens, ends } => stamp(&mut fixed.0, &mut fixed.1, &mut fixed.2, *ends, slots[b], *siemens),
                _ => varying.push(b),
            }
        }
        let outputs = (0..branches.len())
            .filter(|&b| branches[b].ends().iter().any(|e| matches!(e, Node::Held(_, Port::Vg | Port::Vrefp))))
            .collect();
        Component { nodes, branches, switches, pattern, slots, varying, fixed, outputs, names }
    }
}

/// Branch before its ends are numbered
enum BranchSpec {
    Strip { sub_v: f64, ohms: StripOhms, width: crate::spec::XhighWidth, l_um: f64 },
    Wire { siemens: f64 },
    Switch { gate: (Source, bool), nmos: bool, curve: usize, factor: f64 },
}

impl BranchSpec {
    fn branch(&self, ends: [Node; 2]) -> Branch {
        match *self {
            BranchSpec::Strip { sub_v, ohms, width, l_um } => Branch::Strip { ends, sub_v, ohms, width, l_um },
            BranchSpec::Wire { siemens } => Branch::Wire { ends, siemens },
            BranchSpec::Switch { gate, nmos, curve, factor } => Branch::Switch { ends, gate, nmos, curve, factor },
        }
    }
}

impl Branch {
    fn ends(&self) -> [Node; 2] {
        match self {
            Branch::Strip { ends, .. } | Branch::Wire { ends, .. } | Branch::Switch { ends, .. } => *ends,
        }
    }
}

fn stamp(diagonal: &mut [f64], off: &mut [f64], rhs: &mut [f64], ends: [Node; 2], slot: Option<usize>, g: f64) {
    match ends {
        [Node::Free(a), Node::Free(b)] => {
            diagonal[a] += g;
            diagonal[b] += g;
            off[slot.expect("a link between free nodes has a slot")] -= g;
        }
        [Node::Free(a), Node::Held(v, _)] | [Node::Held(v, _), Node::Free(a)] => {
            diagonal[a] += g;
            rhs[a] += g * v;
        }
        [Node::Held(..), Node::Held(..)] => {}
    }
}

/// Dense solve with partial pivoting
pub(super) fn lu_solve(mut a: Vec<f64>, mut b: Vec<f64>, n: usize) -> Result<Vec<f64>, CalibrateError> {
    for col in 0..n {
        let pivot = (col..n).max_by(|&i, &j| a[i * n + col].abs().total_cmp(&a[j * n + col].abs())).unwrap();
        if !(a[pivot * n + col].abs() > 0.0) {
            return Err(CalibrateError("the network's conductance matrix is singular".into()));
        }
        if pivot != col {
            for k in 0..n {
                a.swap(pivot * n + k, col * n + k);
            }
            b.swap(pivot, col);
        }
        let diagonal = a[col * n + col];
        for row in col + 1..n {
            let f = a[row * n + col] / diagonal;
            if f == 0.0 {
                continue;
            }
            for k in col..n {
                a[row * n + k] -= f * a[col * n + k];
            }
            b[row] -= f * b[col];
        }
    }
    let mut x = vec![0.0; n];
    for row in (0..n).rev() {
        let mut sum = b[row];
        for k in row + 1..n {
            sum -= a[row * n + k] * x[k];
        }
        x[row] = sum / a[row * n + row];
    }
    if x.iter().all(|v| v.is_finite()) {
        Ok(x)
    } else {
        Err(CalibrateError("the network's solve gave a value that is not finite".into()))
    }
}

/// Gate levels of the netlist and the inverters that drive them
struct Logic {
    /// Transistors that form inverters, left out of the analog network
    drivers: Vec<usize>,
    /// Each inverter's output net and the input net it inverts
    inverters: HashMap<usize, usize>,
}

impl Logic {
    fn resolve(netlist: &Netlist) -> Result<Logic, CalibrateError> {
        let find = |name: &str| netlist.find(name);
        let (vdd, vss) = (find("vdd"), find("vss"));
        let mut drivers = Vec::new();
        let mut inverters: HashMap<usize, usize> = HashMap::new();

        // A pfet from VDD or an nfet to VSS with its other channel end on a gate net
        let gates: Vec<usize> = netlist
            .devices
            .iter()
            .filter(|d| matches!(d.kind, Kind::Nfet { .. } | Kind::Pfet { .. }))
            .map(|d| d.nets[1])
            .collect();
        for (k, device) in netlist.devices.iter().enumerate() {
            let rail = match device.kind {
                Kind::Nfet { .. } => vss,
                Kind::Pfet { .. } => vdd,
                _ => continue,
            };
            let (d, g, s) = (device.nets[0], device.nets[1], device.nets[2]);
            let out = if Some(s) == rail && d != s {
                d
            } else if Some(d) == rail && d != s {
                s
            } else {
                continue;
            };
            if !gates.contains(&out) || netlist.ports.contains(&out) {
                continue;
            }
            if let Some(&input) = inverters.get(&out) {
                if input != g {
                    return Err(CalibrateError(format!(
                        "net {} is driven from both {} and {}",
                        netlist.nets[out], netlist.nets[input], netlist.nets[g]
                    )));
                }
            }
            inverters.insert(out, g);
            drivers.push(k);
        }
        Ok(Logic { drivers, inverters })
    }

    /// Source of a gate net and whether it is inverted on the way
    fn level(&self, netlist: &Netlist, gate: usize) -> Result<(Source, bool), CalibrateError> {
        let mut net = gate;
        let mut inverted = false;
        for _ in 0..16 {
            let name = netlist.nets[net].as_str();
            if netlist.ports.contains(&net) {
                let source = match name {
                    "vdd" => Source::Constant(true),
                    "vss" => Source::Constant(false),
                    _ => port_source(name).ok_or_else(|| CalibrateError(format!("gate on port {name}, which is not a code or trim input")))?,
                };
                return Ok((source, inverted));
            }
            net = *self
                .inverters
                .get(&net)
                .ok_or_else(|| CalibrateError(format!("gate net {name} is neither a port nor an inverter's output")))?;
            inverted = !inverted;
        }
        Err(CalibrateError(format!("gate net {} sits behind more than 16 inverters", netlist.nets[gate])))
    }
}

/// Code input Dk or trim input TMw_b
fn port_source(name: &str) -> Option<Source> {
    if let Some(bit) = name.strip_prefix('d') {
        let bit: u32 = bit.parse().ok()?;
        return (bit <= 10).then_some(Source::Code(bit));
    }
    let (word, bit) = name.strip_prefix("tm")?.split_once('_')?;
    let (word, bit): (usize, u32) = (word.parse().ok()?, bit.parse().ok()?);
    (word < 3 && bit < 8).then_some(Source::Trim(word, bit))
}

/// Whether a port is a code or trim input
pub fn is_input(name: &str) -> bool {
    port_source(name).is_some()
}

/// Whether each transistor of the analog network conducts at one setting, by device index
///
/// The transistors of the inverters are left out.
pub fn conducting(netlist: &Netlist, inputs: &Inputs) -> Result<HashMap<usize, bool>, CalibrateError> {
    let netlist = &Joined::of(netlist)?.tied;
    let logic = Logic::resolve(netlist)?;
    let mut states = HashMap::new();
    for (k, device) in netlist.devices.iter().enumerate() {
        let nmos = match device.kind {
            Kind::Nfet { .. } => true,
            Kind::Pfet { .. } => false,
            _ => continue,
        };
        if logic.drivers.contains(&k) {
            continue;
        }
        let (source, inverted) = logic.level(netlist, device.nets[1])?;
        states.insert(k, (source.level(inputs) != inverted) == nmos);
    }
    Ok(states)
}
