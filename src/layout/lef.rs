use std::collections::BTreeMap;

use lef21::{
    LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};
use rust_decimal::Decimal;

use super::geometry::{Layout, Rect};
use crate::kit::{Kit, Layer};
use crate::port::{Direction, Port, PortUse};

fn um(value: i64) -> Decimal {
    Decimal::new(value, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_name(kit: &Kit, layer: Layer) -> Result<&'static str, String> {
    kit.layers
        .pin(layer)
        .map(|p| p.2)
        .ok_or_else(|| format!("kit {} has no LEF name for {:?}", kit.name, layer))
}

/// A block abstract: the size from the origin, every pin's shapes, and every other
/// conductor as an obstruction.
pub fn abstract_of(kit: &Kit, name: &str, layout: &Layout, ports: &[Port]) -> Result<LefMacro, String> {
    let bbox = layout.bbox().ok_or_else(|| format!("{name}: empty layout"))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("{name}: the layout must start at the origin"));
    }
    let mut pins = Vec::new();
    for port in ports {
        let shapes: Vec<_> = layout.pins.iter().filter(|p| p.net == port.name).collect();
        if shapes.is_empty() {
            return Err(format!("{name}: port {} has no pin shape", port.name));
        }
        let mut layers: BTreeMap<Layer, Vec<LefGeometry>> = BTreeMap::new();
        for pin in shapes {
            layers.entry(pin.layer).or_default().push(rect(&pin.rect));
        }
        let mut geometries = Vec::new();
        for (layer, shapes) in layers {
            geometries.push(LefLayerGeometries {
                layer_name: layer_name(kit, layer)?.to_string(),
                geometries: shapes,
                ..Default::default()
            });
        }
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers: geometries }],
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.use_ {
                PortUse::Analog => LefPinUse::Analog,
                PortUse::Signal => LefPinUse::Signal,
                PortUse::Power => LefPinUse::Power,
                PortUse::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }
    let mut obstructions: BTreeMap<Layer, Vec<LefGeometry>> = BTreeMap::new();
    for shape in layout.shapes.iter().filter(|s| s.layer.is_routing()) {
        let pinned = layout.pins.iter().any(|p| p.layer == shape.layer && p.rect.contains(&shape.rect));
        if !pinned {
            obstructions.entry(shape.layer).or_default().push(rect(&shape.rect));
        }
    }
    let mut obs = Vec::new();
    for (layer, shapes) in obstructions {
        obs.push(LefLayerGeometries {
            layer_name: layer_name(kit, layer)?.to_string(),
            geometries: shapes,
            ..Default::default()
        });
    }
    let mut lef_macro = LefMacro::new(name);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.origin = Some(LefPoint::new(um(0), um(0)));
    lef_macro.size = Some((um(bbox.x1), um(bbox.y1)));
    lef_macro.pins = pins;
    lef_macro.obs = obs;
    Ok(lef_macro)
}

pub fn library(macros: Vec<LefMacro>) -> LefLibrary {
    let mut lib = LefLibrary::new();
    lib.version = Some(Decimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros = macros;
    lib
}

/// LEF text of a library. lef21 3.0.0-pre.2 ends the MACRO line with a semicolon,
/// which LEF readers (its own too) refuse, so that line is rewritten.
pub fn text(lib: &LefLibrary) -> Result<String, String> {
    let raw = lib.to_string().map_err(|e| format!("{e:?}"))?;
    let mut out = String::with_capacity(raw.len());
    for line in raw.lines() {
        let trimmed = line.trim_end();
        match trimmed.strip_prefix("MACRO ") {
            Some(rest) => {
                out.push_str("MACRO ");
                out.push_str(rest.trim_end_matches(';').trim_end());
            }
            None => out.push_str(trimmed),
        }
        out.push('\n');
    }
    Ok(out)
}
