use std::fmt;

use super::geometry::{cut_count, cut_positions, snap_up, Layout, Rect};
use crate::kit::{CutRule, Kit, Layer, MosKind, Nm};

#[derive(Debug, Clone, PartialEq)]
pub struct DrawError(pub String);

impl fmt::Display for DrawError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DrawError {}

/// An array of cuts filling `region`, on the kit grid.
pub fn cut_array(layout: &mut Layout, rule: &CutRule, region: Rect, grid: Nm, net: Option<&str>) -> usize {
    let nx = cut_count(region.width(), rule.size, rule.space);
    let ny = cut_count(region.height(), rule.size, rule.space);
    let xs = cut_positions(region.x0, region.width(), rule.size, rule.space, nx, grid);
    let ys = cut_positions(region.y0, region.height(), rule.size, rule.space, ny, grid);
    for &x in &xs {
        for &y in &ys {
            let cut = Rect::new(x, y, x + rule.size, y + rule.size);
            match net {
                Some(n) => layout.add_net(rule.cut, cut, n),
                None => layout.add(rule.cut, cut),
            }
        }
    }
    nx * ny
}

/// Stretch a rectangle along its longer side until it meets a minimum area.
pub fn meet_area(rect: Rect, min_area: Nm, grid: Nm) -> Rect {
    let area = rect.width() * rect.height();
    if area >= min_area {
        return rect;
    }
    if rect.width() >= rect.height() {
        let need = snap_up((min_area + rect.height() - 1) / rect.height(), 2 * grid);
        let grow = (need - rect.width()) / 2;
        rect.grow_xy(grow, 0)
    } else {
        let need = snap_up((min_area + rect.width() - 1) / rect.width(), 2 * grid);
        let grow = (need - rect.height()) / 2;
        rect.grow_xy(0, grow)
    }
}

/// Vias from metal `from` up to metal `to` over `region`, with a landing on every metal between.
/// Returns the metal rectangles drawn, lowest first.
pub fn via_stack(layout: &mut Layout, kit: &Kit, from: Layer, to: Layer, region: Rect, net: &str) -> Result<Vec<Rect>, DrawError> {
    let grid = kit.rules.grid;
    let (low, high) = match (from.metal_index(), to.metal_index()) {
        (Some(low), Some(high)) if low < high => (low, high),
        _ => return Err(DrawError(format!("no via stack from {from:?} up to {to:?}"))),
    };
    // every level is checked before any cut is drawn
    for index in low..high {
        let rule = kit.rules.vias[index - 1];
        let inner = region.grow(-(rule.below.1.max(rule.above.1)));
        if cut_count(inner.width(), rule.size, rule.space) == 0 || cut_count(inner.height(), rule.size, rule.space) == 0 {
            return Err(DrawError(format!(
                "a {} nm by {} nm region holds no {:?}",
                region.width(),
                region.height(),
                rule.cut
            )));
        }
    }
    for index in low..high {
        let rule = kit.rules.vias[index - 1];
        cut_array(layout, &rule, region.grow(-(rule.below.1.max(rule.above.1))), grid, Some(net));
    }
    let mut metals = Vec::new();
    for index in low..=high {
        let rect = meet_area(region, kit.metal(Layer::metal(index)).min_area, grid);
        layout.add_net(Layer::metal(index), rect, net);
        metals.push(rect);
    }
    Ok(metals)
}

/// Implants over the device diffusion and a substrate or well tap ring around `core`.
/// The ring's first metal is returned as four rectangles (bottom, top, left, right).
pub fn tap_ring(layout: &mut Layout, kit: &Kit, kind: MosKind, net: &str) -> Result<[Rect; 4], DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let diff = layout
        .bbox_of(&[Layer::Diff])
        .ok_or_else(|| DrawError("a tap ring needs diffusion inside it".into()))?;
    let poly = layout.bbox_of(&[Layer::Poly]).unwrap_or(diff);
    let local = layout.bbox_of(&[Layer::Local]).unwrap_or(diff);
    let metal = layout.bbox_of(&[Layer::Met1]).unwrap_or(diff);
    let implant = layout.bbox_of(&[Layer::PolyContactImplant]).unwrap_or(diff);

    let (device_implant, ring_implant) = match kind {
        MosKind::N => (Layer::NImplant, Layer::PImplant),
        MosKind::P => (Layer::PImplant, Layer::NImplant),
    };
    layout.add(device_implant, diff.grow(r.implant_enclosure));

    let cut = r.diff_contact;
    let tap_width = cut.size + 2 * r.tap_enclosure;
    let local_width = cut.size + 2 * r.local_contact_end;
    let metal_width = r.metal_contact.size + 2 * r.metal_contact.above.1;
    let local_inset = (tap_width - local_width) / 2;
    let metal_inset = (tap_width - metal_width) / 2;

    let inner = diff
        .grow(r.tap_ring_clearance)
        .union(&poly.grow(r.poly_to_tap))
        .union(&local.grow(r.local.space - local_inset))
        .union(&metal.grow(kit.metal(Layer::Met1).space - metal_inset))
        .union(&implant.grow(r.poly_contact_to_diff - r.poly_contact_implant_enclosure));
    let inner = Rect::new(
        inner.x0 - inner.x0.rem_euclid(grid),
        inner.y0 - inner.y0.rem_euclid(grid),
        snap_up(inner.x1, grid),
        snap_up(inner.y1, grid),
    );
    let outer = inner.grow(tap_width);

    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let mut metals = [sides[0]; 4];
    for (index, side) in sides.iter().enumerate() {
        layout.add_net(Layer::Tap, *side, net);
        layout.add(ring_implant, side.grow(r.implant_enclosure));
        let horizontal = index < 2;
        let (cut_region, contact_region) = if horizontal {
            (
                side.grow_xy(-r.tap_enclosure, -r.tap_enclosure),
                side.grow_xy(-metal_inset - r.metal_contact.above.1, -metal_inset - r.metal_contact.above.0),
            )
        } else {
            // keep clear of the cuts in the corners
            let clear_cut = cut.space + 50;
            let clear_contact = r.metal_contact.space + 50;
            (
                Rect::new(side.x0 + r.tap_enclosure, side.y0 + clear_cut, side.x1 - r.tap_enclosure, side.y1 - clear_cut),
                Rect::new(
                    side.x0 + metal_inset + r.metal_contact.above.0,
                    side.y0 + clear_contact,
                    side.x1 - metal_inset - r.metal_contact.above.0,
                    side.y1 - clear_contact,
                ),
            )
        };
        cut_array(layout, &cut, cut_region, grid, Some(net));
        cut_array(layout, &r.metal_contact, contact_region, grid, Some(net));
        let local_rect = if horizontal {
            Rect::new(outer.x0 + local_inset, side.y0 + local_inset, outer.x1 - local_inset, side.y1 - local_inset)
        } else {
            Rect::new(side.x0 + local_inset, inner.y0 - local_width, side.x1 - local_inset, inner.y1 + local_width)
        };
        layout.add_net(Layer::Local, local_rect, net);
        let metal_rect = if horizontal {
            Rect::new(outer.x0 + metal_inset, side.y0 + metal_inset, outer.x1 - metal_inset, side.y1 - metal_inset)
        } else {
            Rect::new(side.x0 + metal_inset, inner.y0 - metal_width, side.x1 - metal_inset, inner.y1 + metal_width)
        };
        layout.add_net(Layer::Met1, metal_rect, net);
        metals[index] = metal_rect;
    }
    if kind == MosKind::P {
        layout.add(Layer::NWell, outer.grow(r.well_enclosure));
    }
    Ok(metals)
}
