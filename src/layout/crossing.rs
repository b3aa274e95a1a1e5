use super::draw::DrawError;
use super::geometry::{snap_down, Layout, Rect};
use crate::kit::{Kit, Layer, Nm};

impl Rect {
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
    }
}

/// Whether `outer` covers `inner` by `all` on every side and by `pair` on two opposite sides.
pub fn encloses(outer: &Rect, inner: &Rect, (all, pair): (Nm, Nm)) -> bool {
    let left = inner.x0 - outer.x0;
    let right = outer.x1 - inner.x1;
    let bottom = inner.y0 - outer.y0;
    let top = outer.y1 - inner.y1;
    let least = left.min(right).min(bottom).min(top);
    least >= all && (left.min(right) >= pair || bottom.min(top) >= pair)
}

/// One cut of the via above `lower`, centred where the wire `below` on `lower` crosses
/// the wire `above` on the next metal. Both wires must already enclose the cut.
pub fn via_between(layout: &mut Layout, kit: &Kit, lower: Layer, below: Rect, above: Rect, net: &str) -> Result<Rect, DrawError> {
    let rule = match lower.metal_index() {
        Some(index) if index < kit.rules.metals.len() => kit.via_above(lower),
        _ => return Err(DrawError(format!("no via above {lower:?}"))),
    };
    let crossing = below
        .intersection(&above)
        .ok_or_else(|| DrawError(format!("{net}: the wires on {lower:?} and above do not cross")))?;
    let grid = kit.rules.grid;
    let (cx, cy) = crossing.center();
    let x0 = snap_down(cx - rule.size / 2, grid);
    let y0 = snap_down(cy - rule.size / 2, grid);
    let cut = Rect::new(x0, y0, x0 + rule.size, y0 + rule.size);
    if !encloses(&below, &cut, rule.below) || !encloses(&above, &cut, rule.above) {
        return Err(DrawError(format!(
            "{net}: a {:?} cut at ({}, {}) is not enclosed by the wires it joins",
            rule.cut, cut.x0, cut.y0
        )));
    }
    layout.add_net(rule.cut, cut, net);
    Ok(cut)
}
