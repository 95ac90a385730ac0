// LEF abstract writer

use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::{Cell, Rect};
use crate::rules::{self, Layer};

/// Routing layers that an abstract shows, with their LEF names
const METALS: &[(Layer, &str)] = &[(rules::LI1, "li1"), (rules::MET1, "met1"), (rules::MET2, "met2")];

fn microns(nm: i32) -> LefDecimal {
    LefDecimal::new(i64::from(nm), 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(r.x0), microns(r.y0)),
        LefPoint::new(microns(r.x1), microns(r.y1)),
    ))
}

fn geometries(layer_name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name.to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn metal_name(layer: Layer) -> Option<&'static str> {
    METALS.iter().find(|(l, _)| *l == layer).map(|(_, name)| *name)
}

/// Abstract of a block cell whose origin is its lower-left corner
pub fn abstract_of(cell: &Cell) -> Result<LefLibrary, String> {
    let bbox = cell.bbox();
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("{}: origin is not the lower-left corner", cell.name));
    }

    // Pins, one port each
    let mut pins = Vec::new();
    for pin in &cell.pins {
        let name = metal_name(pin.drawing)
            .ok_or_else(|| format!("{}: pin {} is not on a routing layer", cell.name, pin.name))?;
        pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: vec![geometries(name, &[pin.rect])],
            }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(if pin.supply {
                if pin.name.starts_with("VSS") { LefPinUse::Ground } else { LefPinUse::Power }
            } else {
                LefPinUse::Signal
            }),
            ..Default::default()
        });
    }

    // Every other metal shape as an obstruction
    let mut obs = Vec::new();
    for (layer, name) in METALS {
        let rects: Vec<Rect> = cell
            .on(*layer)
            .filter(|r| !cell.pins.iter().any(|p| p.drawing == *layer && p.rect == **r))
            .copied()
            .collect();
        if !rects.is_empty() {
            obs.push(geometries(name, &rects));
        }
    }

    let mac = LefMacro {
        name: cell.name.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Block { tp: None }),
        origin: Some(LefPoint::new(microns(0), microns(0))),
        size: Some((microns(bbox.width()), microns(bbox.height()))),
        ..Default::default()
    };
    Ok(LefLibrary {
        macros: vec![mac],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    })
}

/// Write the abstract of one cell
pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    let lib = abstract_of(cell)?;
    lib.save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
