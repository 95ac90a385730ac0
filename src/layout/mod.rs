// Layout data and writers

pub mod array;
pub mod gds;
pub mod lef;
pub mod mos;
pub mod switch;
pub mod trim;
pub mod dac;
pub mod wiring;

use crate::rules::Layer;

/// Axis-aligned rectangle in nm
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    /// Rectangle from two corners in any order
    pub fn new(xa: i32, ya: i32, xb: i32, yb: i32) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn width(&self) -> i32 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i32 {
        self.y1 - self.y0
    }

    /// Grow by d on every side
    pub fn grow(&self, d: i32) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }

    pub fn translate(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Smallest rectangle holding both
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn centre(&self) -> (i32, i32) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
}

/// Text label on a metal layer
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i32,
    pub y: i32,
}

/// Port of a cell: its pin shape and the net it names
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub drawing: Layer,
    pub pin: Layer,
    pub label: Layer,
    pub rect: Rect,
    pub supply: bool,
}

/// One flat cell
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Cell::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    /// Bounding box of every shape
    pub fn bbox(&self) -> Rect {
        let mut shapes = self.shapes.iter().map(|(_, r)| *r);
        let first = shapes.next().expect("cell has shapes");
        shapes.fold(first, |acc, r| acc.union(&r))
    }

    /// Move every shape and pin
    pub fn translate(&mut self, dx: i32, dy: i32) {
        for (_, r) in self.shapes.iter_mut() {
            *r = r.translate(dx, dy);
        }
        for pin in self.pins.iter_mut() {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    /// Refuse any shape or pin off the drawing grid
    pub fn check_grid(&self) -> Result<(), String> {
        let on_grid = |r: &Rect| [r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % crate::rules::GRID == 0);
        for (layer, r) in &self.shapes {
            if !on_grid(r) {
                return Err(format!("{}: shape {r:?} on {layer:?} is off the drawing grid", self.name));
            }
        }
        for pin in &self.pins {
            if !on_grid(&pin.rect) {
                return Err(format!("{}: pin {} is off the drawing grid", self.name, pin.name));
            }
        }
        Ok(())
    }

    /// Shapes on one layer
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |(l, _)| *l == layer).map(|(_, r)| r)
    }
}
