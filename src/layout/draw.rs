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

/// Width of a tap ring's side.
pub fn tap_width(kit: &Kit) -> Nm {
    kit.rules.diff_contact.size + 2 * kit.rules.tap_enclosure
}

/// The region inside a tap ring around everything drawn: the devices' diffusion, poly,
/// local layer, first metal and poly contact implant, each at its spacing from the ring.
pub fn keep_out(layout: &Layout, kit: &Kit) -> Result<Rect, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let diff = layout
        .bbox_of(&[Layer::Diff])
        .ok_or_else(|| DrawError("a tap ring needs diffusion inside it".into()))?;
    let poly = layout.bbox_of(&[Layer::Poly]).unwrap_or(diff);
    let local = layout.bbox_of(&[Layer::Local]).unwrap_or(diff);
    let metal = layout.bbox_of(&[Layer::Met1]).unwrap_or(diff);
    let implant = layout.bbox_of(&[Layer::PolyContactImplant]).unwrap_or(diff);
    let tap_width = tap_width(kit);
    let local_inset = (tap_width - (r.diff_contact.size + 2 * r.local_contact_end)) / 2;
    let metal_inset = (tap_width - (r.metal_contact.size + 2 * r.metal_contact.above.1)) / 2;
    let inner = diff
        .grow(r.tap_ring_clearance)
        .union(&poly.grow(r.poly_to_tap))
        .union(&local.grow(r.local.space - local_inset))
        .union(&metal.grow(kit.metal(Layer::Met1).space - metal_inset))
        .union(&implant.grow(r.poly_contact_to_diff - r.poly_contact_implant_enclosure));
    Ok(Rect::new(
        inner.x0 - inner.x0.rem_euclid(grid),
        inner.y0 - inner.y0.rem_euclid(grid),
        snap_up(inner.x1, grid),
        snap_up(inner.y1, grid),
    ))
}

/// Implants over the device diffusion and a substrate or well tap ring around `core`.
/// The ring's first metal is returned as four rectangles (bottom, top, left, right).
pub fn tap_ring(layout: &mut Layout, kit: &Kit, kind: MosKind, net: &str) -> Result<[Rect; 4], DrawError> {
    tap_ring_across(layout, kit, kind, net, &[])
}

/// A tap ring with tap rows across it at the heights `across` (bottom and top of each), which
/// split the devices into groups; each group gets its own device implant.
pub fn tap_ring_across(layout: &mut Layout, kit: &Kit, kind: MosKind, net: &str, across: &[(Nm, Nm)]) -> Result<[Rect; 4], DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let inner = keep_out(layout, kit)?;
    let (device_implant, ring_implant) = match kind {
        MosKind::N => (Layer::NImplant, Layer::PImplant),
        MosKind::P => (Layer::PImplant, Layer::NImplant),
    };
    // one device implant for each group between tap rows
    let mut bands = vec![inner.y0];
    for &(y0, y1) in across {
        if y0 <= inner.y0 || y1 >= inner.y1 || y0 < *bands.last().unwrap() {
            return Err(DrawError(format!("a tap row at {y0} to {y1} nm lies outside its ring or out of order")));
        }
        bands.push(y0);
        bands.push(y1);
    }
    bands.push(inner.y1);
    for band in bands.chunks(2) {
        let diffs: Vec<Rect> = layout.on(Layer::Diff).map(|s| s.rect).filter(|d| d.y0 >= band[0] && d.y1 <= band[1]).collect();
        let Some(first) = diffs.first() else {
            return Err(DrawError(format!("no diffusion between tap rows at {} and {} nm", band[0], band[1])));
        };
        let diff = diffs.iter().fold(*first, |a, d| a.union(d));
        layout.add(device_implant, diff.grow(r.implant_enclosure));
    }

    let cut = r.diff_contact;
    let tap_width = tap_width(kit);
    let local_width = cut.size + 2 * r.local_contact_end;
    let metal_width = r.metal_contact.size + 2 * r.metal_contact.above.1;
    let local_inset = (tap_width - local_width) / 2;
    let metal_inset = (tap_width - metal_width) / 2;

    let outer = inner.grow(tap_width);

    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    let rows_across = across.iter().map(|&(y0, y1)| Rect::new(outer.x0, y0, outer.x1, y1));
    let mut metals = [sides[0]; 4];
    for (index, side) in sides.iter().copied().chain(rows_across).enumerate() {
        layout.add_net(Layer::Tap, side, net);
        layout.add(ring_implant, side.grow(r.implant_enclosure));
        let horizontal = index != 2 && index != 3;
        if horizontal {
            cut_array(layout, &cut, side.grow_xy(-r.tap_enclosure, -r.tap_enclosure), grid, Some(net));
            let contacts = side.grow_xy(-metal_inset - r.metal_contact.above.1, -metal_inset - r.metal_contact.above.0);
            cut_array(layout, &r.metal_contact, contacts, grid, Some(net));
        } else {
            // between the rows across, clear of the cuts where they meet
            let clear_cut = cut.space + 50;
            let clear_contact = r.metal_contact.space + 50;
            for band in bands.chunks(2) {
                let cuts = Rect::new(side.x0 + r.tap_enclosure, band[0] + clear_cut, side.x1 - r.tap_enclosure, band[1] - clear_cut);
                let contacts = Rect::new(
                    side.x0 + metal_inset + r.metal_contact.above.0,
                    band[0] + clear_contact,
                    side.x1 - metal_inset - r.metal_contact.above.0,
                    band[1] - clear_contact,
                );
                cut_array(layout, &cut, cuts, grid, Some(net));
                cut_array(layout, &r.metal_contact, contacts, grid, Some(net));
            }
        }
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
        if index < 4 {
            metals[index] = metal_rect;
        }
    }
    if kind == MosKind::P {
        layout.add(Layer::NWell, outer.grow(r.well_enclosure));
    }
    Ok(metals)
}
