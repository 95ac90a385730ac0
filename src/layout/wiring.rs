// Wiring of the trimmed elements from the drawn geometry

use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap, HashMap};

use super::dac::{self, DacPlan};
use super::trim;
use super::{Cell, Label, Rect};
use crate::calibrate::wiring::Parts;
use crate::kit::{WireCard, WireLayer};
use crate::rules::{self, Layer};
use crate::sizer::Design;
use crate::sizer::model::{CaseModel, WirePart};
use crate::spec::{DacSpec, XhighWidth};

/// Side of a bucket of the shape index, in nm
const BUCKET: i32 = 4000;

/// Cuts of one layer closer than this many cut widths join one cluster
const CLUSTER_GAP: i32 = 2;

/// Conducting plane of a shape
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
enum Plane {
    Diff,
    Li1,
    Met1,
    Met2,
    Met3,
    Met4,
}

impl Plane {
    fn of(layer: Layer) -> Option<Plane> {
        match layer {
            rules::LI1 => Some(Plane::Li1),
            rules::MET1 => Some(Plane::Met1),
            rules::MET2 => Some(Plane::Met2),
            rules::MET3 => Some(Plane::Met3),
            rules::MET4 => Some(Plane::Met4),
            _ => None,
        }
    }

    fn wire_layer(self) -> WireLayer {
        match self {
            Plane::Li1 => WireLayer::Li1,
            Plane::Met1 => WireLayer::Met1,
            Plane::Met2 => WireLayer::Met2,
            Plane::Met3 => WireLayer::Met3,
            Plane::Met4 => WireLayer::Met4,
            Plane::Diff => unreachable!("a diffusion piece carries its own layer"),
        }
    }
}

/// Cut layers between metal planes: layer, lower plane, upper plane, kit layer
const CUTS: [(Layer, Plane, Plane, WireLayer); 4] = [
    (rules::MCON, Plane::Li1, Plane::Met1, WireLayer::Mcon),
    (rules::VIA, Plane::Met1, Plane::Met2, WireLayer::Via1),
    (rules::VIA2, Plane::Met2, Plane::Met3, WireLayer::Via2),
    (rules::VIA3, Plane::Met3, Plane::Met4, WireLayer::Via3),
];

/// One drawn conductor: a metal or li1 rectangle, or a piece of diffusion between gates
#[derive(Clone, Copy, Debug)]
struct Conductor {
    plane: Plane,
    layer: WireLayer,
    rect: Rect,
}

/// One cut and the conductors it joins
#[derive(Clone, Debug)]
struct Cut {
    layer: WireLayer,
    rect: Rect,
    lower: Vec<usize>,
    upper: Vec<usize>,
}

/// Contact end of a poly resistor: the middle of its slots and the li1 over them
#[derive(Clone, Debug)]
struct Head {
    point: (i32, i32),
    conductors: Vec<usize>,
}

/// A res_xhigh_po strip
#[derive(Clone, Debug)]
struct Strip {
    width: XhighWidth,
    l_um: f64,
    heads: [Head; 2],
}

/// One MOS finger and the diffusion pieces on either side of its gate
#[derive(Clone, Copy, Debug)]
struct Finger {
    pmos: bool,
    /// Diffusion piece and the middle of the gate's edge on it
    sides: [(usize, (i32, i32)); 2],
}

/// Bucket index of rectangles
#[derive(Clone, Debug, Default)]
struct Grid {
    buckets: HashMap<(i32, i32), Vec<usize>>,
}

impl Grid {
    fn span(r: &Rect) -> (i32, i32, i32, i32) {
        (r.x0.div_euclid(BUCKET), r.y0.div_euclid(BUCKET), r.x1.div_euclid(BUCKET), r.y1.div_euclid(BUCKET))
    }

    fn insert(&mut self, r: &Rect, id: usize) {
        let (bx0, by0, bx1, by1) = Grid::span(r);
        for bx in bx0..=bx1 {
            for by in by0..=by1 {
                self.buckets.entry((bx, by)).or_default().push(id);
            }
        }
    }

    /// Ids of rectangles in the buckets that r touches, each once
    fn near(&self, r: &Rect) -> Vec<usize> {
        let (bx0, by0, bx1, by1) = Grid::span(r);
        let mut out = Vec::new();
        for bx in bx0..=bx1 {
            for by in by0..=by1 {
                if let Some(ids) = self.buckets.get(&(bx, by)) {
                    out.extend_from_slice(ids);
                }
            }
        }
        out.sort_unstable();
        out.dedup();
        out
    }
}

/// Overlap of two rectangles in x and in y; negative where they are apart
fn overlap(a: &Rect, b: &Rect) -> (i32, i32) {
    (a.x1.min(b.x1) - a.x0.max(b.x0), a.y1.min(b.y1) - a.y0.max(b.y0))
}

/// Same-plane shapes join when they overlap or share an edge of some length, not at a corner alone
fn joined(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = overlap(a, b);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// A cut lands on a shape only where they overlap with some area
fn lands(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = overlap(a, b);
    dx > 0 && dy > 0
}

fn contains(r: &Rect, (x, y): (i32, i32)) -> bool {
    r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

fn union(parent: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (find(parent, a), find(parent, b));
    if ra != rb {
        parent[ra.max(rb)] = ra.min(rb);
    }
}

/// Width of a drawn strip among the kit's fixed widths
fn strip_width(nm: i32) -> Option<XhighWidth> {
    [XhighWidth::W0p35, XhighWidth::W0p69, XhighWidth::W1p41, XhighWidth::W2p85, XhighWidth::W5p73]
        .into_iter()
        .find(|w| w.nanometres() == nm)
}

/// Conductors, cuts and devices of a flat cell, with the net pieces they form
#[derive(Clone, Debug)]
struct Extraction {
    cell: String,
    conductors: Vec<Conductor>,
    cuts: Vec<Cut>,
    strips: Vec<Strip>,
    fingers: Vec<Finger>,
    /// Net piece of each conductor, by union of joined shapes and cuts
    piece: Vec<usize>,
    /// Names that labels give each net piece
    names: BTreeMap<usize, BTreeSet<String>>,
    /// Top-level ports: name, conductor under the pin's centre and that centre
    ports: Vec<(String, usize, (i32, i32))>,
}

impl Extraction {
    fn new(cell: &Cell, labels: &[Label]) -> Result<Extraction, String> {
        let name = &cell.name;
        let mut conductors: Vec<Conductor> = Vec::new();
        for (layer, rect) in &cell.shapes {
            if let Some(plane) = Plane::of(*layer) {
                conductors.push(Conductor { plane, layer: plane.wire_layer(), rect: *rect });
            }
        }

        // Split each diffusion at its gates
        let polys: Vec<Rect> = cell.on(rules::POLY).copied().collect();
        let mut poly_grid = Grid::default();
        for (i, r) in polys.iter().enumerate() {
            poly_grid.insert(r, i);
        }
        let psdm: Vec<Rect> = cell.on(rules::PSDM).copied().collect();
        let nsdm: Vec<Rect> = cell.on(rules::NSDM).copied().collect();
        let mut fingers = Vec::new();
        let diffs: Vec<Rect> = cell.on(rules::DIFF).copied().collect();
        for (i, d) in diffs.iter().enumerate() {
            if diffs[i + 1..].iter().any(|e| lands(d, e)) {
                return Err(format!("{name}: two diffusion shapes overlap at {d:?}"));
            }
            let centre = d.centre();
            let pmos = psdm.iter().any(|r| contains(r, centre));
            let nmos = nsdm.iter().any(|r| contains(r, centre));
            let layer = match (pmos, nmos) {
                (true, false) => WireLayer::Pdiff,
                (false, true) => WireLayer::Ndiff,
                _ => return Err(format!("{name}: diffusion {d:?} is not under exactly one of the P and N implants")),
            };

            // Gates across the diffusion, in x for vertical poly or in y for horizontal poly
            let mut vertical = Vec::new();
            let mut horizontal = Vec::new();
            for p in poly_grid.near(d).into_iter().map(|k| polys[k]) {
                if !lands(&p, d) {
                    continue;
                }
                if p.y0 <= d.y0 && p.y1 >= d.y1 && p.x0 > d.x0 && p.x1 < d.x1 {
                    vertical.push((p.x0, p.x1));
                } else if p.x0 <= d.x0 && p.x1 >= d.x1 && p.y0 > d.y0 && p.y1 < d.y1 {
                    horizontal.push((p.y0, p.y1));
                } else {
                    return Err(format!("{name}: poly {p:?} lies partly over diffusion {d:?}"));
                }
            }
            if !vertical.is_empty() && !horizontal.is_empty() {
                return Err(format!("{name}: diffusion {d:?} has gates in both directions"));
            }
            let along_x = horizontal.is_empty();
            let mut gates = if along_x { vertical } else { horizontal };
            gates.sort_unstable();
            let (start, end) = if along_x { (d.x0, d.x1) } else { (d.y0, d.y1) };
            let piece_rect = |a: i32, b: i32| if along_x { Rect::new(a, d.y0, b, d.y1) } else { Rect::new(d.x0, a, d.x1, b) };
            let middle = if along_x { (d.y0 + d.y1) / 2 } else { (d.x0 + d.x1) / 2 };
            let at = |v: i32| if along_x { (v, middle) } else { (middle, v) };

            // Pieces between the gates, and a finger across each gate
            let mut edge = start;
            for &(g0, g1) in &gates {
                if g0 < edge {
                    return Err(format!("{name}: two gates overlap on diffusion {d:?}"));
                }
                let left = conductors.len();
                conductors.push(Conductor { plane: Plane::Diff, layer, rect: piece_rect(edge, g0) });
                fingers.push(Finger { pmos: layer == WireLayer::Pdiff, sides: [(left, at(g0)), (left + 1, at(g1))] });
                edge = g1;
            }
            conductors.push(Conductor { plane: Plane::Diff, layer, rect: piece_rect(edge, end) });
        }

        // Index the conductors by plane
        let mut grids: BTreeMap<Plane, Grid> = BTreeMap::new();
        for (i, c) in conductors.iter().enumerate() {
            grids.entry(c.plane).or_default().insert(&c.rect, i);
        }
        let landing = |grids: &BTreeMap<Plane, Grid>, plane: Plane, rect: &Rect| -> Vec<usize> {
            grids.get(&plane).map_or(Vec::new(), |g| {
                g.near(rect).into_iter().filter(|&k| conductors[k].plane == plane && lands(&conductors[k].rect, rect)).collect()
            })
        };

        // Cuts between metal planes
        let mut cuts = Vec::new();
        for (layer, lower, upper, kind) in CUTS {
            for rect in cell.on(layer) {
                cuts.push(Cut { layer: kind, rect: *rect, lower: landing(&grids, lower, rect), upper: landing(&grids, upper, rect) });
            }
        }

        // Licon: on diffusion a cut to li1, in a resistor's head a strip's contact
        let bodies: Vec<Rect> = cell.on(rules::POLY_RES).copied().collect();
        let mut body_of_poly: HashMap<usize, usize> = HashMap::new();
        for (b, body) in bodies.iter().enumerate() {
            let holder: Vec<usize> = poly_grid
                .near(body)
                .into_iter()
                .filter(|&k| {
                    let p = polys[k];
                    p.x0 <= body.x0 && p.x1 >= body.x1 && p.y0 <= body.y0 && p.y1 >= body.y1
                })
                .collect();
            let [k] = holder[..] else {
                return Err(format!("{name}: resistor body {body:?} lies in {} poly shapes, not one", holder.len()));
            };
            body_of_poly.insert(k, b);
        }
        let mut slots: Vec<[Vec<Rect>; 2]> = vec![[Vec::new(), Vec::new()]; bodies.len()];
        for rect in cell.on(rules::LICON) {
            let on_diff = landing(&grids, Plane::Diff, rect);
            if !on_diff.is_empty() {
                let layer = if conductors[on_diff[0]].layer == WireLayer::Pdiff { WireLayer::Pdc } else { WireLayer::Ndc };
                cuts.push(Cut { layer, rect: *rect, lower: on_diff, upper: landing(&grids, Plane::Li1, rect) });
                continue;
            }
            for k in poly_grid.near(rect) {
                let Some(&b) = body_of_poly.get(&k) else { continue };
                if !lands(&polys[k], rect) {
                    continue;
                }
                let body = bodies[b];
                if lands(&body, rect) {
                    return Err(format!("{name}: contact {rect:?} lies on the body of resistor {body:?}"));
                }
                let vertical = body.height() >= body.width();
                let high = if vertical { rect.y0 >= body.y1 } else { rect.x0 >= body.x1 };
                slots[b][usize::from(high)].push(*rect);
            }
        }

        // Strips: width and length from the body, heads from their slots
        let mut strips = Vec::new();
        for (b, body) in bodies.iter().enumerate() {
            let vertical = body.height() >= body.width();
            let (across, along) = if vertical { (body.width(), body.height()) } else { (body.height(), body.width()) };
            let width = strip_width(across).ok_or_else(|| format!("{name}: resistor {body:?} is {across} nm wide, not a kit width"))?;
            let mut heads = Vec::new();
            for side in &slots[b] {
                if side.is_empty() {
                    return Err(format!("{name}: resistor {body:?} has no contact at one end"));
                }
                let n = side.len() as i64;
                let sum_x: i64 = side.iter().map(|r| i64::from(r.x0 + r.x1)).sum();
                let sum_y: i64 = side.iter().map(|r| i64::from(r.y0 + r.y1)).sum();
                let point = ((sum_x / (2 * n)) as i32, (sum_y / (2 * n)) as i32);
                let mut over: Vec<usize> = side.iter().flat_map(|r| landing(&grids, Plane::Li1, r)).collect();
                over.sort_unstable();
                over.dedup();
                heads.push(Head { point, conductors: over });
            }
            let [low, high] = <[Head; 2]>::try_from(heads).expect("two heads");
            strips.push(Strip { width, l_um: f64::from(along) / 1000.0, heads: [low, high] });
        }

        // Net pieces: joined shapes on a plane, and cuts that land on both planes
        let mut parent: Vec<usize> = (0..conductors.len()).collect();
        for (plane, grid) in &grids {
            for bucket in grid.buckets.values() {
                for (a, &i) in bucket.iter().enumerate() {
                    for &j in &bucket[a + 1..] {
                        if conductors[i].plane == *plane
                            && conductors[j].plane == *plane
                            && joined(&conductors[i].rect, &conductors[j].rect)
                        {
                            union(&mut parent, i, j);
                        }
                    }
                }
            }
        }
        for cut in cuts.iter().filter(|c| !c.lower.is_empty() && !c.upper.is_empty()) {
            for &a in cut.lower.iter().chain(&cut.upper) {
                union(&mut parent, cut.lower[0], a);
            }
        }
        let piece: Vec<usize> = (0..conductors.len()).map(|i| find(&mut parent, i)).collect();

        // Name the pieces from the labels and the top-level pins
        let under = |layer: Layer, point: (i32, i32)| -> Option<usize> {
            let plane = Plane::of(layer)?;
            let probe = Rect::new(point.0, point.1, point.0, point.1);
            grids.get(&plane)?.near(&probe).into_iter().find(|&k| conductors[k].plane == plane && contains(&conductors[k].rect, point))
        };
        let mut names: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for label in labels {
            let k = under(label.layer, (label.x, label.y))
                .ok_or_else(|| format!("{name}: label {} at ({}, {}) lies on no shape of its layer", label.text, label.x, label.y))?;
            names.entry(piece[k]).or_default().insert(label.text.clone());
        }
        let mut ports = Vec::new();
        for pin in &cell.pins {
            let centre = pin.rect.centre();
            let k = under(pin.drawing, centre).ok_or_else(|| format!("{name}: pin {} lies on no shape of its layer", pin.name))?;
            names.entry(piece[k]).or_default().insert(pin.name.clone());
            ports.push((pin.name.clone(), k, centre));
        }

        Ok(Extraction { cell: name.clone(), conductors, cuts, strips, fingers, piece, names, ports })
    }

    /// Net pieces that carry a name
    fn pieces_named(&self, net: &str) -> Vec<usize> {
        self.names.iter().filter(|(_, n)| n.contains(net)).map(|(&p, _)| p).collect()
    }

    /// The one net piece of a name
    fn one_piece(&self, net: &str) -> Result<usize, String> {
        match self.pieces_named(net)[..] {
            [p] => Ok(p),
            [] => Err(format!("{}: no shape carries net {net}", self.cell)),
            ref many => Err(format!("{}: net {net} is drawn in {} pieces that do not join", self.cell, many.len())),
        }
    }

    /// Net piece of a strip's head, refusing a head whose li1 is in two pieces or missing
    fn head_piece(&self, head: &Head) -> Result<Option<usize>, String> {
        let mut pieces: Vec<usize> = head.conductors.iter().map(|&k| self.piece[k]).collect();
        pieces.sort_unstable();
        pieces.dedup();
        match pieces[..] {
            [] => Ok(None),
            [p] => Ok(Some(p)),
            _ => Err(format!("{}: a resistor head at {:?} touches {} nets", self.cell, head.point, pieces.len())),
        }
    }
}

/// What a branch of a network is
#[derive(Clone, Copy, Debug, PartialEq)]
enum Part {
    /// Squares of a sheet, or one over the number of cuts in parallel
    Wire {
        layer: WireLayer,
        squares: f64,
    },
    /// One PMOS finger of the element switch, from the rail
    Switch,
    /// One finger of the trim gate of a bank branch
    Gate {
        pmos: bool,
        bit: u32,
    },
    Strip {
        width: XhighWidth,
        l_um: f64,
    },
}

#[derive(Clone, Copy, Debug)]
struct Branch {
    a: usize,
    b: usize,
    part: Part,
}

/// A branch at one case: its nodes, its resistance and its wire layer, if a wire
type Valued = (usize, usize, f64, Option<WireLayer>);

/// One tile of a net piece on one plane, with the points where current enters or leaves
#[derive(Clone, Debug)]
struct Tile {
    rect: Rect,
    plane: Plane,
    layer: WireLayer,
    piece: usize,
    points: Vec<((i32, i32), usize)>,
}

/// A point as a rectangle of no size
fn dot((x, y): (i32, i32)) -> Rect {
    Rect::new(x, y, x, y)
}

/// Maximal horizontal strips of a set of rectangles, joined upwards where their x spans agree
///
/// This is the tiling that Magic keeps of each plane, so the wires are cut
/// into pieces where its extraction cuts them.
fn tiles_of(rects: &[Rect]) -> Vec<Rect> {
    let mut ys: Vec<i32> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut by_bottom: Vec<&Rect> = rects.iter().collect();
    by_bottom.sort_unstable_by_key(|r| r.y0);
    let mut active: Vec<&Rect> = Vec::new();
    let mut next = 0;
    let mut done: Vec<Rect> = Vec::new();
    let mut open: Vec<Rect> = Vec::new();
    for w in ys.windows(2) {
        let (y0, y1) = (w[0], w[1]);
        while next < by_bottom.len() && by_bottom[next].y0 <= y0 {
            active.push(by_bottom[next]);
            next += 1;
        }
        active.retain(|r| r.y1 > y0);

        // Spans of this band, touching spans merged
        let mut spans: Vec<(i32, i32)> = active.iter().map(|r| (r.x0, r.x1)).collect();
        spans.sort_unstable();
        let mut merged: Vec<(i32, i32)> = Vec::new();
        for (a, b) in spans {
            match merged.last_mut() {
                Some(last) if a <= last.1 => last.1 = last.1.max(b),
                _ => merged.push((a, b)),
            }
        }

        // Grow the open tiles of the same span, close the rest
        let mut still = Vec::new();
        for (a, b) in merged {
            match open.iter().position(|t| t.x0 == a && t.x1 == b && t.y1 == y0) {
                Some(k) => {
                    let mut t = open.swap_remove(k);
                    t.y1 = y1;
                    still.push(t);
                }
                None => still.push(Rect::new(a, y0, b, y1)),
            }
        }
        done.append(&mut open);
        open = still;
    }
    done.append(&mut open);
    done
}

/// Resistor network of some net pieces, built up from their tiles
struct Builder<'a> {
    extraction: &'a Extraction,
    tiles: Vec<Tile>,
    grid: Grid,
    /// Net piece of each node, usize::MAX for the rail
    net: Vec<usize>,
    branches: Vec<Branch>,
}

impl<'a> Builder<'a> {
    /// Tiles of every conductor of the pieces, joined where they touch and through their cuts
    fn new(extraction: &'a Extraction, own: &BTreeSet<usize>) -> Result<Builder<'a>, String> {
        let mut builder = Builder { extraction, tiles: Vec::new(), grid: Grid::default(), net: Vec::new(), branches: Vec::new() };

        // Tile each piece on each plane
        let mut groups: BTreeMap<(usize, Plane, WireLayer), Vec<Rect>> = BTreeMap::new();
        for (k, c) in extraction.conductors.iter().enumerate() {
            if own.contains(&extraction.piece[k]) {
                groups.entry((extraction.piece[k], c.plane, c.layer)).or_default().push(c.rect);
            }
        }
        for ((piece, plane, layer), rects) in &groups {
            for rect in tiles_of(rects) {
                builder.grid.insert(&rect, builder.tiles.len());
                builder.tiles.push(Tile { rect, plane: *plane, layer: *layer, piece: *piece, points: Vec::new() });
            }
        }

        // Join tiles that share an edge at the middle of that edge
        for i in 0..builder.tiles.len() {
            let ri = builder.tiles[i].rect;
            for j in builder.grid.near(&ri) {
                let (a, b) = (&builder.tiles[i], &builder.tiles[j]);
                if j <= i || a.plane != b.plane || a.piece != b.piece || !joined(&ri, &b.rect) {
                    continue;
                }
                let rj = b.rect;
                let point = ((ri.x0.max(rj.x0) + ri.x1.min(rj.x1)) / 2, (ri.y0.max(rj.y0) + ri.y1.min(rj.y1)) / 2);
                let node = builder.node(a.piece);
                builder.tiles[i].points.push((point, node));
                builder.tiles[j].points.push((point, node));
            }
        }

        // Cluster the cuts of each piece
        let cuts: Vec<usize> = (0..extraction.cuts.len())
            .filter(|&c| {
                let cut = &extraction.cuts[c];
                !cut.upper.is_empty() && cut.lower.first().is_some_and(|&k| own.contains(&extraction.piece[k]))
            })
            .collect();
        let mut parent: Vec<usize> = (0..cuts.len()).collect();
        let mut grid = Grid::default();
        for (i, &c) in cuts.iter().enumerate() {
            grid.insert(&extraction.cuts[c].rect, i);
        }
        for (i, &c) in cuts.iter().enumerate() {
            let cut = &extraction.cuts[c];
            let reach = cut.rect.grow(CLUSTER_GAP * cut.rect.width().max(cut.rect.height()));
            for j in grid.near(&reach) {
                let other = &extraction.cuts[cuts[j]];
                if other.layer == cut.layer
                    && extraction.piece[other.lower[0]] == extraction.piece[cut.lower[0]]
                    && lands(&other.rect, &reach)
                {
                    union(&mut parent, i, j);
                }
            }
        }
        let mut clusters: BTreeMap<usize, Vec<&Cut>> = BTreeMap::new();
        for (i, &c) in cuts.iter().enumerate() {
            clusters.entry(find(&mut parent, i)).or_default().push(&extraction.cuts[c]);
        }

        // Join each cluster's two planes at its middle, one cut's value over the count
        for members in clusters.values() {
            let first = members[0];
            let piece = extraction.piece[first.lower[0]];
            let n = members.len() as i64;
            let middle = (
                (members.iter().map(|c| i64::from(c.rect.x0 + c.rect.x1)).sum::<i64>() / (2 * n)) as i32,
                (members.iter().map(|c| i64::from(c.rect.y0 + c.rect.y1)).sum::<i64>() / (2 * n)) as i32,
            );
            let around = members.iter().fold(first.rect, |acc, c| acc.union(&c.rect));
            let lower = builder.node_on(extraction.conductors[first.lower[0]].plane, piece, middle, &around)?;
            let upper = builder.node_on(extraction.conductors[first.upper[0]].plane, piece, middle, &around)?;
            builder.branches.push(Branch { a: lower, b: upper, part: Part::Wire { layer: first.layer, squares: 1.0 / n as f64 } });
        }
        Ok(builder)
    }

    fn node(&mut self, piece: usize) -> usize {
        self.net.push(piece);
        self.net.len() - 1
    }

    /// New node on the piece's tile on a plane under a point, else on the tile
    /// that a rectangle around the point lands on most, at its nearest place
    fn node_on(&mut self, plane: Plane, piece: usize, point: (i32, i32), around: &Rect) -> Result<usize, String> {
        let mine = |t: &usize| self.tiles[*t].plane == plane && self.tiles[*t].piece == piece;
        let under = self.grid.near(&dot(point)).into_iter().filter(mine).find(|&t| contains(&self.tiles[t].rect, point));
        let tile = under
            .or_else(|| {
                self.grid.near(around).into_iter().filter(mine).filter(|&t| lands(&self.tiles[t].rect, around)).max_by_key(|&t| {
                    let (dx, dy) = overlap(&self.tiles[t].rect, around);
                    i64::from(dx) * i64::from(dy)
                })
            })
            .ok_or_else(|| format!("{}: nothing of its net on {plane:?} at {point:?}", self.extraction.cell))?;
        let r = self.tiles[tile].rect;
        let node = self.node(piece);
        self.tiles[tile].points.push(((point.0.clamp(r.x0, r.x1), point.1.clamp(r.y0, r.y1)), node));
        Ok(node)
    }

    /// Chain the points of each tile along its length, and join the points that coincide
    ///
    /// Returns the branches and the node that each node became.
    fn finish(mut self) -> (Vec<Branch>, Vec<usize>, Vec<usize>) {
        let mut same: Vec<usize> = (0..self.net.len()).collect();
        for tile in &mut self.tiles {
            let r = tile.rect;
            let wide = r.width() >= r.height();
            tile.points.sort_unstable_by_key(|&((x, y), _)| if wide { (x, y) } else { (y, x) });
            for pair in tile.points.windows(2) {
                let (((xa, ya), a), ((xb, yb), b)) = (pair[0], pair[1]);
                if (xa, ya) == (xb, yb) {
                    union(&mut same, a, b);
                    continue;
                }
                let squares = f64::from((xb - xa).abs()) / f64::from(r.height()) + f64::from((yb - ya).abs()) / f64::from(r.width());
                self.branches.push(Branch { a, b, part: Part::Wire { layer: tile.layer, squares } });
            }
        }
        let map: Vec<usize> = (0..self.net.len()).map(|n| find(&mut same, n)).collect();
        for branch in &mut self.branches {
            branch.a = map[branch.a];
            branch.b = map[branch.b];
        }
        (self.branches, map, self.net)
    }
}

/// Values of the branches at one case, with the wire layer of each wire
///
/// A network of wires alone needs no parts.
fn values(branches: &[Branch], code: u32, parts: Option<&Parts>, wires: &WireCard, wire_temp_c: f64) -> Result<Vec<Valued>, String> {
    let mut layer_ohm: BTreeMap<WireLayer, f64> = BTreeMap::new();
    for layer in branches.iter().filter_map(|branch| if let Part::Wire { layer, .. } = branch.part { Some(layer) } else { None }) {
        if layer_ohm.contains_key(&layer) {
            continue;
        }
        let ohm = wires.get(layer).ok_or_else(|| format!("the wire card has no value for {layer:?}"))?.ohm_at(wire_temp_c);
        if !(ohm.is_finite() && ohm > 0.0) {
            return Err(format!("{layer:?} is {ohm} ohm at {wire_temp_c} C"));
        }
        layer_ohm.insert(layer, ohm);
    }
    let mut out = Vec::new();
    for branch in branches {
        let parts = match (branch.part, parts) {
            (Part::Wire { layer, squares }, _) => {
                out.push((branch.a, branch.b, layer_ohm[&layer] * squares, Some(layer)));
                continue;
            }
            (_, Some(parts)) => parts,
            (part, None) => return Err(format!("a {part:?} without the values of the parts")),
        };
        let ohm = match branch.part {
            Part::Wire { .. } => unreachable!("wires are valued above"),
            Part::Switch => parts.switch_ohm,
            Part::Gate { pmos, bit } => {
                // Leave out the gates that the code turns off
                if !code.checked_shr(bit).is_some_and(|c| c & 1 == 1) {
                    continue;
                }
                if pmos { parts.gate_pmos_ohm } else { parts.gate_nmos_ohm }
            }
            Part::Strip { width, l_um } => parts.card.resistance_at(width, l_um, parts.temp_c, parts.body_tc),
        };
        out.push((branch.a, branch.b, ohm, None));
    }
    Ok(out)
}

/// Each wire layer's power at the node voltages of a unit current
fn layer_power(branches: &[Valued], volts: &[f64]) -> BTreeMap<WireLayer, f64> {
    let mut power: BTreeMap<WireLayer, f64> = BTreeMap::new();
    for &(a, b, ohm, layer) in branches {
        if let Some(layer) = layer {
            let v = volts[a] - volts[b];
            *power.entry(layer).or_default() += v * v / ohm;
        }
    }
    power
}

/// The resistance network of one trimmed element, from its switch to VG
#[derive(Clone, Debug)]
pub struct ElementNetwork {
    pub element: String,
    /// Node count, the rail included
    nodes: usize,
    /// Node that stands for each node's net when the nets are tied
    tie: Vec<usize>,
    rail: usize,
    vg: usize,
    branches: Vec<Branch>,
    pub switch_fingers: usize,
    pub gate_fingers: usize,
    pub strips: usize,
}

/// Wiring in series with an element at one case
#[derive(Clone, Debug, PartialEq)]
pub struct WireSeries {
    pub wired_ohm: f64,
    pub tied_ohm: f64,
    /// wired_ohm - tied_ohm
    pub wire_ohm: f64,
    /// Each layer's part of wire_ohm at this case
    ///
    /// A layer's part is the power its pieces take at a unit current, which is
    /// also how much wired_ohm grows for a unit growth of that layer alone. The
    /// parts are scaled by one common factor, close to 1, so that they add up
    /// to wire_ohm.
    pub layers: Vec<(WireLayer, f64)>,
}

impl WireSeries {
    /// A layer's part, zero for a layer the current does not cross
    pub fn layer(&self, layer: WireLayer) -> f64 {
        self.layers.iter().find(|(l, _)| *l == layer).map_or(0.0, |(_, ohm)| *ohm)
    }
}

impl ElementNetwork {
    /// Network of element `element` (msb, msb1 or msb2) on an extraction
    ///
    /// The element's nets are found as calibrate::wiring::series finds them:
    /// its S net, then every net reached from it through strips without
    /// passing a top-level port, then VG.
    fn new(extraction: &Extraction, element: &str) -> Result<ElementNetwork, String> {
        let cell = &extraction.cell;
        let s_net = trim::switched_port(element);
        let branch_prefix = format!("B_{element}_");
        let s = extraction.one_piece(&s_net)?;
        let vg = extraction.one_piece("VG")?;
        let vrefp = extraction.one_piece("VREFP")?;
        let ports: BTreeSet<usize> = extraction.ports.iter().map(|(_, k, _)| extraction.piece[*k]).collect();

        // Grow the element's nets through strips
        let heads: Vec<[Option<usize>; 2]> = extraction
            .strips
            .iter()
            .map(|strip| Ok([extraction.head_piece(&strip.heads[0])?, extraction.head_piece(&strip.heads[1])?]))
            .collect::<Result<_, String>>()?;
        let mut own: BTreeSet<usize> = BTreeSet::from([s]);
        let mut grown = true;
        while grown {
            grown = false;
            for ends in &heads {
                if let [Some(a), Some(b)] = *ends {
                    for (from, to) in [(a, b), (b, a)] {
                        if own.contains(&from) && !own.contains(&to) && !ports.contains(&to) {
                            own.insert(to);
                            grown = true;
                        }
                    }
                }
            }
        }
        own.insert(vg);

        // Switch fingers from S to VREFP, and gate fingers from S to a bank branch
        let mut switch_ends = Vec::new();
        let mut gate_ends = Vec::new();
        for (f, finger) in extraction.fingers.iter().enumerate() {
            let [p0, p1] = finger.sides.map(|(k, _)| extraction.piece[k]);
            let (near, far) = if p0 == s {
                (0, p1)
            } else if p1 == s {
                (1, p0)
            } else {
                continue;
            };
            if far == vrefp {
                if finger.pmos {
                    switch_ends.push((f, near));
                }
                continue;
            }
            let bits: Vec<u32> = extraction
                .names
                .get(&far)
                .into_iter()
                .flatten()
                .filter_map(|n| n.strip_prefix(&branch_prefix).and_then(|b| b.parse().ok()))
                .collect();
            match bits[..] {
                [] => {}
                [bit] if own.contains(&far) => gate_ends.push((f, near, bit)),
                [bit] => return Err(format!("{cell}: the strips of {element} do not reach its bank branch {bit}")),
                _ => return Err(format!("{cell}: a trim gate of {element} reaches a net named as branches {bits:?}")),
            }
        }
        if switch_ends.is_empty() {
            return Err(format!("{cell}: no PMOS finger joins {s_net} to VREFP"));
        }

        // Wires of the element's nets
        let mut builder = Builder::new(extraction, &own)?;

        // Strip heads on their li1, and strips between them
        let mut strips = 0;
        for (strip, ends) in extraction.strips.iter().zip(&heads) {
            let [Some(a), Some(b)] = *ends else { continue };
            if !(own.contains(&a) && own.contains(&b)) {
                continue;
            }
            let low = builder.node_on(Plane::Li1, a, strip.heads[0].point, &dot(strip.heads[0].point))?;
            let high = builder.node_on(Plane::Li1, b, strip.heads[1].point, &dot(strip.heads[1].point))?;
            builder.branches.push(Branch { a: low, b: high, part: Part::Strip { width: strip.width, l_um: strip.l_um } });
            strips += 1;
        }

        // Fingers at the middle of their gates' edges
        let finger_end = |builder: &mut Builder, f: usize, end: usize| -> Result<usize, String> {
            let (k, point) = extraction.fingers[f].sides[end];
            builder.node_on(Plane::Diff, extraction.piece[k], point, &extraction.conductors[k].rect)
        };
        let rail = builder.node(usize::MAX);
        for &(f, near) in &switch_ends {
            let node = finger_end(&mut builder, f, near)?;
            builder.branches.push(Branch { a: rail, b: node, part: Part::Switch });
        }
        for &(f, near, bit) in &gate_ends {
            let a = finger_end(&mut builder, f, near)?;
            let b = finger_end(&mut builder, f, 1 - near)?;
            builder.branches.push(Branch { a, b, part: Part::Gate { pmos: extraction.fingers[f].pmos, bit } });
        }

        // Port VG at its pin's centre, where the extraction puts it
        let (_, k, centre) = extraction.ports.iter().find(|(n, _, _)| n == "VG").ok_or_else(|| format!("{cell}: no pin VG"))?;
        let vg_node = builder.node_on(extraction.conductors[*k].plane, vg, *centre, &dot(*centre))?;

        // Check for a path from the switch to VG with every gate on
        let (branches, map, net) = builder.finish();
        let (rail, vg_node) = (map[rail], map[vg_node]);
        let mut adjacent: Vec<Vec<usize>> = vec![Vec::new(); net.len()];
        for branch in &branches {
            adjacent[branch.a].push(branch.b);
            adjacent[branch.b].push(branch.a);
        }
        let mut reached = vec![false; net.len()];
        reached[rail] = true;
        let mut stack = vec![rail];
        while let Some(n) = stack.pop() {
            for &m in &adjacent[n] {
                if !reached[m] {
                    reached[m] = true;
                    stack.push(m);
                }
            }
        }
        if !reached[vg_node] {
            return Err(format!("{cell}: no path from the switch of {element} to VG"));
        }

        // Tie each net to its first node
        let mut first: HashMap<usize, usize> = HashMap::new();
        let tie: Vec<usize> =
            (0..net.len()).map(|n| if net[n] == usize::MAX { map[n] } else { *first.entry(net[n]).or_insert(map[n]) }).collect();
        Ok(ElementNetwork {
            element: element.to_string(),
            nodes: net.len(),
            tie,
            rail,
            vg: vg_node,
            branches,
            switch_fingers: switch_ends.len(),
            gate_fingers: gate_ends.len(),
            strips,
        })
    }

    /// Wiring in series at a trim code, with D = 1 and the wires at temperature wire_temp_c
    ///
    /// The strips, switch and gates take their values from `parts` as
    /// calibrate::wiring::series does, and each wire layer takes its value at
    /// the card's corner times its own temperature factor.
    pub fn series(&self, code: u32, parts: &Parts, wires: &WireCard, wire_temp_c: f64) -> Result<WireSeries, String> {
        let element = &self.element;
        let wired = values(&self.branches, code, Some(parts), wires, wire_temp_c).map_err(|e| format!("{element}: {e}"))?;

        // Solve with the wires, then with each net tied
        let volts = solve(self.nodes, &wired, self.rail, self.vg).map_err(|e| format!("{element}: {e}"))?;
        let wired_ohm = volts[self.rail];
        let tied: Vec<Valued> =
            wired.iter().filter(|b| b.3.is_none()).map(|&(a, b, ohm, _)| (self.tie[a], self.tie[b], ohm, None)).collect();
        let tied_ohm = solve(self.nodes, &tied, self.rail, self.tie[self.vg]).map_err(|e| format!("{element}, nets tied: {e}"))?[self.rail];
        let wire_ohm = wired_ohm - tied_ohm;

        // Share the wiring by each layer's power
        let power = layer_power(&wired, &volts);
        let total: f64 = power.values().sum();
        let scale = if total > 0.0 { wire_ohm / total } else { 0.0 };
        let layers = power.into_iter().map(|(l, p)| (l, p * scale)).collect();
        Ok(WireSeries { wired_ohm, tied_ohm, wire_ohm, layers })
    }
}

/// Node voltages of a resistor network with 1 A into `source` and `ground` at 0 V
///
/// Nodes are eliminated fewest neighbours first and found again in reverse.
/// Nodes that the source does not reach are left at 0 V and their branches
/// carry no current.
fn solve(nodes: usize, branches: &[Valued], source: usize, ground: usize) -> Result<Vec<f64>, String> {
    // Walk from the source
    let mut adjacent: Vec<Vec<(usize, f64)>> = vec![Vec::new(); nodes];
    for &(a, b, ohm, _) in branches {
        if a == b {
            continue;
        }
        if !(ohm.is_finite() && ohm > 0.0) {
            return Err(format!("a branch of {ohm} ohm"));
        }
        adjacent[a].push((b, 1.0 / ohm));
        adjacent[b].push((a, 1.0 / ohm));
    }
    let mut reached = vec![false; nodes];
    reached[source] = true;
    let mut stack = vec![source];
    while let Some(n) = stack.pop() {
        for &(m, _) in &adjacent[n] {
            if !reached[m] {
                reached[m] = true;
                stack.push(m);
            }
        }
    }
    if !reached[ground] {
        return Err("VG is not reached from the switch".into());
    }

    // Conductance matrix of the reached nodes, ground left out
    let mut links: Vec<HashMap<usize, f64>> = vec![HashMap::new(); nodes];
    let mut diagonal = vec![0.0; nodes];
    for n in 0..nodes {
        if !reached[n] || n == ground {
            continue;
        }
        for &(m, g) in &adjacent[n] {
            diagonal[n] += g;
            if m != ground {
                *links[n].entry(m).or_default() += g;
            }
        }
    }
    let mut current = vec![0.0; nodes];
    current[source] = 1.0;

    // Eliminate fewest neighbours first
    let mut heap: BinaryHeap<Reverse<(usize, usize)>> =
        (0..nodes).filter(|&n| reached[n] && n != ground).map(|n| Reverse((links[n].len(), n))).collect();
    let mut gone = vec![false; nodes];
    let mut order: Vec<(usize, f64, f64, Vec<(usize, f64)>)> = Vec::new();
    while let Some(Reverse((degree, k))) = heap.pop() {
        if gone[k] || degree != links[k].len() {
            continue;
        }
        gone[k] = true;
        let d = diagonal[k];
        if !(d > 0.0) {
            return Err(format!("node {k} has no conductance"));
        }
        let near: Vec<(usize, f64)> = links[k].drain().collect();
        for &(i, gi) in &near {
            links[i].remove(&k);
            diagonal[i] -= gi * gi / d;
            current[i] += gi * current[k] / d;
            for &(j, gj) in &near {
                if i != j {
                    *links[i].entry(j).or_default() += gi * gj / d;
                }
            }
        }
        for &(i, _) in &near {
            heap.push(Reverse((links[i].len(), i)));
        }
        order.push((k, d, current[k], near));
    }

    // Find the voltages in reverse
    let mut volts = vec![0.0; nodes];
    for (k, d, i, near) in order.into_iter().rev() {
        volts[k] = (i + near.iter().map(|&(m, g)| g * volts[m]).sum::<f64>()) / d;
    }
    Ok(volts)
}

/// Wiring networks of the trimmed elements of a drawn DAC
#[derive(Clone, Debug)]
pub struct Wiring {
    pub elements: Vec<ElementNetwork>,
}

impl Wiring {
    /// Networks of the named elements from a flat cell and the nets of its instances' pins
    pub fn of_drawing(cell: &Cell, labels: &[Label], elements: &[&str]) -> Result<Wiring, String> {
        let extraction = Extraction::new(cell, labels)?;
        let elements = elements.iter().map(|e| ElementNetwork::new(&extraction, e)).collect::<Result<_, _>>()?;
        Ok(Wiring { elements })
    }

    /// Networks of every trimmed element of a sized design, drawn as `cumin dac` draws it
    pub fn of_design(spec: &DacSpec, design: &Design) -> Result<Wiring, String> {
        let plan = DacPlan::new(spec, design)?;
        let drawn = dac::draw(&plan)?;
        let names: Vec<&str> = design.network.trimmed.iter().map(|t| t.name.as_str()).collect();
        Wiring::of_drawing(&drawn.cell, &drawn.labels, &names)
    }

    pub fn element(&self, element: &str) -> Result<&ElementNetwork, String> {
        self.elements.iter().find(|e| e.element == element).ok_or_else(|| format!("no trimmed element {element}"))
    }

    /// Wiring in series with an element at a trim code, resistor corner (the cards) and temperature
    pub fn series(&self, element: &str, code: u32, parts: &Parts, wires: &WireCard, wire_temp_c: f64) -> Result<WireSeries, String> {
        self.element(element)?.series(code, parts, wires, wire_temp_c)
    }

    /// Wiring of every element at a case of the sizer, MSB first
    ///
    /// `wires` must be the card of the case's resistor corner. The gates take
    /// the on-resistance of a finger at the rail, where the bank's gates sit.
    pub fn at_case(&self, model: &CaseModel, wires: &WireCard, code: u32) -> Result<Vec<WireSeries>, String> {
        let parts = Parts {
            card: &model.card,
            temp_c: model.case.temp_c,
            body_tc: model.body_tc,
            switch_ohm: model.ohms.p_high,
            gate_nmos_ohm: model.ohms.n_high,
            gate_pmos_ohm: model.ohms.p_high,
        };
        self.elements.iter().map(|e| e.series(code, &parts, wires, model.case.temp_c)).collect()
    }
}

/// Wire resistance between the centres of two pins of a flat cell, on the net that joins them
pub fn pin_to_pin(cell: &Cell, from: &str, to: &str, wires: &WireCard, wire_temp_c: f64) -> Result<WireSeries, String> {
    let extraction = Extraction::new(cell, &[])?;
    let [a, b] = [from, to]
        .map(|name| extraction.ports.iter().find(|(n, _, _)| n == name).cloned().ok_or_else(|| format!("{}: no pin {name}", cell.name)));
    let ((_, ka, pa), (_, kb, pb)) = (a?, b?);
    let piece = extraction.piece[ka];
    if extraction.piece[kb] != piece {
        return Err(format!("{}: pins {from} and {to} are not joined", cell.name));
    }
    let mut builder = Builder::new(&extraction, &BTreeSet::from([piece]))?;
    let source = builder.node_on(extraction.conductors[ka].plane, piece, pa, &dot(pa))?;
    let ground = builder.node_on(extraction.conductors[kb].plane, piece, pb, &dot(pb))?;
    let nodes = builder.net.len();
    let (branches, map, _) = builder.finish();
    let wired = values(&branches, 0, None, wires, wire_temp_c)?;
    let volts = solve(nodes, &wired, map[source], map[ground])?;
    let wire_ohm = volts[map[source]];
    let layers = layer_power(&wired, &volts).into_iter().collect();
    Ok(WireSeries { wired_ohm: wire_ohm, tied_ohm: 0.0, wire_ohm, layers })
}

/// Drawn wiring of every trimmed element of a design at mid-code, MSB first, as the sizer takes it
///
/// Each layer's part is taken at the typical case `model` on the nominal card
/// and brought back to the card's reference temperature of that layer, so that
/// the sizer can scale it to any corner and temperature.
pub fn parts_of_design(spec: &DacSpec, design: &Design, model: &CaseModel, nominal: &WireCard) -> Result<Vec<Vec<WirePart>>, String> {
    let wiring = Wiring::of_design(spec, design)?;
    let mid = 1u32 << (spec.trim_bits - 1);
    let temp_c = model.case.temp_c;
    let mut out = Vec::new();
    for series in wiring.at_case(model, nominal, mid)? {
        let mut parts = Vec::new();
        for &(layer, ohm) in &series.layers {
            let value = nominal.value(layer);
            parts.push(WirePart { layer, ohm: ohm * value.ohm / value.ohm_at(temp_c) });
        }
        out.push(parts);
    }
    Ok(out)
}
