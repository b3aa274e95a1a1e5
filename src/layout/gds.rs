use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::geometry::{Layout, Rect};
use crate::kit::Kit;

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// One structure a cell, every shape flat, database unit 1 nm.
pub fn library(kit: &Kit, cells: &[(&str, &Layout)]) -> Result<GdsLibrary, String> {
    // fixed dates keep rebuilt files identical
    let stamp = GdsDateTime::from(&[126, 1, 1, 0, 0, 0]);
    let dates = GdsDateTimes { modified: stamp.clone(), accessed: stamp };
    let mut lib = GdsLibrary::new("hois");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = dates.clone();
    for (name, layout) in cells {
        let mut strukt = GdsStruct::new(*name);
        strukt.dates = dates.clone();
        for shape in &layout.shapes {
            let (layer, datatype) = kit
                .layers
                .gds(shape.layer)
                .ok_or_else(|| format!("kit {} has no GDS layer for {:?}", kit.name, shape.layer))?;
            strukt.elems.push(boundary(layer, datatype, &shape.rect));
        }
        for pin in &layout.pins {
            let (layer, _) = kit
                .layers
                .gds(pin.layer)
                .ok_or_else(|| format!("kit {} has no GDS layer for {:?}", kit.name, pin.layer))?;
            let (label, pin_type, _) = kit
                .layers
                .pin(pin.layer)
                .ok_or_else(|| format!("kit {} has no pin purpose on {:?}", kit.name, pin.layer))?;
            strukt.elems.push(boundary(layer, pin_type, &pin.rect));
            let (cx, cy) = pin.rect.center();
            strukt.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer,
                texttype: label,
                xy: GdsPoint::new(cx as i32, cy as i32),
                ..Default::default()
            }));
        }
        for label in &layout.labels {
            let (layer, _) = kit
                .layers
                .gds(label.layer)
                .ok_or_else(|| format!("kit {} has no GDS layer for {:?}", kit.name, label.layer))?;
            let (texttype, _, _) = kit
                .layers
                .pin(label.layer)
                .ok_or_else(|| format!("kit {} has no label purpose on {:?}", kit.name, label.layer))?;
            let (cx, cy) = label.rect.center();
            strukt.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.net.clone(),
                layer,
                texttype,
                xy: GdsPoint::new(cx as i32, cy as i32),
                ..Default::default()
            }));
        }
        lib.structs.push(strukt);
    }
    Ok(lib)
}

pub fn write(kit: &Kit, cells: &[(&str, &Layout)], path: &Path) -> Result<(), String> {
    let lib = library(kit, cells)?;
    lib.save(path).map_err(|e| format!("{}: {e:?}", path.display()))
}
