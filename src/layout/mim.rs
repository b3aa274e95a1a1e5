use super::draw::{cut_array, DrawError};
use super::geometry::{Layout, Rect};
use crate::kit::{Kit, Layer, MimPlates, Nm};

#[derive(Clone, Debug)]
pub struct MimLayout {
    pub layout: Layout,
    /// upper metal over the top plate
    pub top: Rect,
    /// the bottom plate's own metal, brought out beside the capacitor
    pub bottom: Rect,
}

pub fn check_mim(kit: &Kit, width: Nm, length: Nm) -> Result<(), DrawError> {
    let mim = &kit.mim;
    for (name, side) in [("width", width), ("length", length)] {
        if side < mim.min_side || side > mim.max_side {
            return Err(DrawError(format!(
                "{}: {} {} nm is outside the kit range of {} to {} nm",
                mim.model, name, side, mim.min_side, mim.max_side
            )));
        }
        if side % kit.rules.grid != 0 {
            return Err(DrawError(format!(
                "{}: {} {} nm must lie on the {} nm grid",
                mim.model, name, side, kit.rules.grid
            )));
        }
    }
    Ok(())
}

/// A MIM capacitor: the plate on `Mim` over the lower metal, a via array up to the
/// metal above, and the lower metal run out to the left as the bottom-plate terminal.
pub fn draw_mim(kit: &Kit, width: Nm, length: Nm, top: &str, bottom: &str) -> Result<MimLayout, DrawError> {
    check_mim(kit, width, length)?;
    let r = &kit.rules;
    let lower = kit.mim.lower;
    let upper = kit.mim.upper;
    let via = kit.via_above(lower);
    let mut layout = Layout::new();

    let plate = Rect::new(0, 0, width, length);
    layout.add_net(Layer::Mim, plate, top);
    let cut_region = plate.grow(-r.mim_via_enclosure);
    let placed = cut_array(&mut layout, &via, cut_region, r.grid, Some(top));
    if placed == 0 {
        return Err(DrawError(format!("{}: no room for a top-plate via", kit.mim.model)));
    }
    let top_metal = plate.grow(-(r.mim_via_enclosure / 2));
    layout.add_net(upper, top_metal, top);

    let under = plate.grow(r.mim_metal_enclosure);
    let tab_width = 4 * kit.metal(lower).width;
    let tab = Rect::new(under.x0 - tab_width, under.y0, under.x0, under.y1);
    layout.add_net(lower, under.union(&tab), bottom);

    Ok(MimLayout {
        layout,
        top: top_metal,
        bottom: tab,
    })
}

/// Plates in parallel in columns and rows, on one lower-metal sheet whose tab runs out to
/// the left, and under one upper-metal strap across them all.
pub fn draw_mim_plates(kit: &Kit, plates: MimPlates, top: &str, bottom: &str) -> Result<MimLayout, DrawError> {
    if plates.count == 0 {
        return Err(DrawError(format!("{}: at least one plate is needed", kit.mim.model)));
    }
    if plates.count == 1 {
        return draw_mim(kit, plates.side, plates.side, top, bottom);
    }
    check_mim(kit, plates.side, plates.side)?;
    let r = &kit.rules;
    let pitch = plates.side + r.mim_space.max(2 * r.mim_via_enclosure);
    let mut layout = Layout::new();
    let mut top_metal: Option<Rect> = None;
    for index in 0..plates.count {
        let (column, row) = ((index % plates.columns()) as Nm, (index / plates.columns()) as Nm);
        let plate = Rect::new(0, 0, plates.side, plates.side).translate(column * pitch, row * pitch);
        layout.add_net(Layer::Mim, plate, top);
        cut_array(&mut layout, &kit.via_above(kit.mim.lower), plate.grow(-r.mim_via_enclosure), r.grid, Some(top));
        let metal = plate.grow(-(r.mim_via_enclosure / 2));
        top_metal = Some(top_metal.map_or(metal, |m| m.union(&metal)));
    }
    let top_metal = top_metal.unwrap();
    layout.add_net(kit.mim.upper, top_metal, top);
    let under = layout.bbox_of(&[Layer::Mim]).unwrap().grow(r.mim_metal_enclosure);
    let tab_width = 4 * kit.metal(kit.mim.lower).width;
    let tab = Rect::new(under.x0 - tab_width, under.y0, under.x0, under.y1);
    layout.add_net(kit.mim.lower, under.union(&tab), bottom);
    Ok(MimLayout { layout, top: top_metal, bottom: tab })
}
