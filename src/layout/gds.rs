// GDS writer

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::{Cell, Rect};
use crate::rules::Layer;

fn boundary(layer: Layer, r: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
        ..Default::default()
    })
}

fn text(layer: Layer, string: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.layer,
        texttype: layer.datatype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// Library holding one flat cell, in units of 1 nm
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut top = GdsStruct::new(cell.name.clone());

    // Drawn shapes
    for (layer, r) in &cell.shapes {
        top.elems.push(boundary(*layer, r));
    }

    // Pins and their labels
    for pin in &cell.pins {
        top.elems.push(boundary(pin.pin, &pin.rect));
        let (x, y) = pin.rect.centre();
        top.elems.push(text(pin.label, &pin.name, x, y));
    }

    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(top);
    lib
}

/// Write one cell to a GDS file
pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)
        .save(path)
        .map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
