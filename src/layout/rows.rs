use super::draw::{keep_out, tap_width, DrawError};
use super::geometry::{snap_up, Layout, Rect};
use super::mos::{draw_mos, MosNets, MosSpec};
use super::route::{via, Along};
use crate::kit::{Kit, Layer, Nm};

/// A transistor as rows of fingers starting at x = 0, every second row turned over, so
/// that each pair of rows shares its source bus and the next pair meets it at a gate bar.
pub struct Rows {
    pub layout: Layout,
    /// first-metal gate bar of each row
    pub gates: Vec<Rect>,
    /// second-metal drain bus of each row
    pub drains: Vec<Rect>,
    /// first-metal source bus of each pair of rows
    pub sources: Vec<Rect>,
    /// centres of the first and the last drain via
    pub first_drain: Nm,
    pub last_drain: Nm,
    /// heights of the tap rows between groups of rows, bottom and top of each
    pub taps: Vec<(Nm, Nm)>,
}

impl Rows {
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        for rect in self.gates.iter_mut().chain(self.drains.iter_mut()).chain(self.sources.iter_mut()) {
            *rect = rect.translate(dx, dy);
        }
        self.first_drain += dx;
        self.last_drain += dx;
        for tap in &mut self.taps {
            *tap = (tap.0 + dy, tap.1 + dy);
        }
    }
}

/// Fewest rows of `size` whose diffusion is no longer than `longest`.
pub fn row_count(kit: &Kit, spec: &MosSpec, nets: &MosNets, longest: Nm) -> Result<usize, DrawError> {
    let one = draw_mos(kit, spec, nets)?;
    let length = one.layout.bbox_of(&[Layer::Diff]).unwrap().width();
    Ok(((length + longest - 1) / longest).max(1) as usize)
}

/// The rows in groups, each group short enough that no diffusion in it lies beyond the kit's
/// latch-up distance from a tap, with a tap row across the ring between groups (`taps`).
pub fn rows(kit: &Kit, spec: &MosSpec, count: usize, nets: &MosNets) -> Result<Rows, DrawError> {
    let count = count.clamp(1, spec.fingers);
    let fingers: Vec<usize> = (0..count).map(|row| spec.fingers / count + usize::from(row < spec.fingers % count)).collect();
    let per_group = group_size(kit, spec, &fingers, nets)?;
    let tap_width = tap_width(kit);
    let grid = kit.rules.grid;
    let mut out: Option<Rows> = None;
    for chunk in fingers.chunks(per_group) {
        let mut group = stack(kit, spec, chunk, nets)?;
        let Some(below) = out.as_mut() else {
            out = Some(group);
            continue;
        };
        // room for the gate pads, which stand out of the gate bars by their via's enclosure
        let pad = kit.via_above(Layer::Met1).below.1;
        let tap_y0 = snap_up(keep_out(&below.layout, kit)?.y1 + pad, grid);
        let tap_y1 = tap_y0 + tap_width;
        let dy = snap_up(tap_y1 + pad - keep_out(&group.layout, kit)?.y0, grid);
        group.translate(0, dy);
        below.layout.merge(&group.layout, 0, 0);
        below.gates.extend(group.gates);
        below.drains.extend(group.drains);
        below.sources.extend(group.sources);
        below.first_drain = below.first_drain.min(group.first_drain);
        below.last_drain = below.last_drain.max(group.last_drain);
        below.taps.push((tap_y0, tap_y1));
    }
    Ok(out.unwrap())
}

/// Most rows in one group, an even count where it splits, whose clear span between the taps
/// above and below it is no more than twice the latch-up distance less a margin.
fn group_size(kit: &Kit, spec: &MosSpec, fingers: &[usize], nets: &MosNets) -> Result<usize, DrawError> {
    let reach = 2 * (kit.rules.latchup_distance - LATCHUP_MARGIN);
    let mut best = 1;
    for size in 1..=fingers.len() {
        let group = stack(kit, spec, &fingers[..size], nets)?;
        if keep_out(&group.layout, kit)?.height() > reach {
            break;
        }
        best = size;
    }
    if best < fingers.len() && best > 1 {
        best -= best % 2;
    }
    Ok(best)
}

/// clearance kept below the latch-up distance
const LATCHUP_MARGIN: Nm = 1_000;

/// Rows of the given finger counts, every second row turned over.
fn stack(kit: &Kit, spec: &MosSpec, fingers: &[usize], nets: &MosNets) -> Result<Rows, DrawError> {
    let spec = *spec;
    let r = &kit.rules;
    let grid = r.grid;
    let mut out = Rows {
        layout: Layout::new(),
        gates: Vec::new(),
        drains: Vec::new(),
        sources: Vec::new(),
        first_drain: Nm::MAX,
        last_drain: Nm::MIN,
        taps: Vec::new(),
    };
    for (row, &fingers) in fingers.iter().enumerate() {
        let mos = draw_mos(kit, &MosSpec { fingers, ..spec }, nets)?;
        let mut layout = mos.layout;
        let mut gate = mos.gate;
        let mut drain = mos.drain;
        let mut source = mos.source.ok_or_else(|| DrawError(format!("{}: source and drain are one net", nets.source)))?;

        // turned rows mirror about a line at or above the source bus, clear of the poly and li ends
        let poly_top = layout.bbox_of(&[Layer::Poly]).unwrap().y1;
        let local_top = layout.bbox_of(&[Layer::Local]).unwrap().y1;
        let axis = snap_up(
            source.center().1.max(poly_top + (r.poly_space + 1) / 2).max(local_top + (r.local.space + 1) / 2),
            grid,
        );
        let period = 2 * (axis - gate.center().1);
        let dy = (row / 2) as Nm * period;
        if row % 2 == 1 {
            layout.mirror_y(axis);
            gate = gate.mirror_y(axis);
            drain = drain.mirror_y(axis);
            let turned = source.mirror_y(axis);
            let below = out.sources.pop().unwrap_or(source).translate(0, -dy);
            source = Rect::new(below.x0.min(turned.x0), below.y0, below.x1.max(turned.x1), turned.y1);
        }
        layout.translate(0, dy);
        for via in layout.on(Layer::Via1) {
            out.first_drain = out.first_drain.min(via.rect.center().0);
            out.last_drain = out.last_drain.max(via.rect.center().0);
        }
        out.layout.merge(&layout, 0, 0);
        out.gates.push(gate.translate(0, dy));
        out.drains.push(drain.translate(0, dy));
        out.sources.push(source.translate(0, dy));
    }
    for source in out.sources.clone() {
        out.layout.add_net(Layer::Met1, source, &nets.source);
    }
    if out.first_drain > out.last_drain {
        return Err(DrawError(format!("{}: the drain has no via", nets.drain)));
    }
    Ok(out)
}

/// Pads on every gate bar at x, each with a via up to second metal. Returns the pad centres' y.
pub fn gate_pads(layout: &mut Layout, kit: &Kit, gates: &[Rect], x: Nm, net: &str) -> Result<Vec<Nm>, DrawError> {
    let mut ys = Vec::new();
    for bar in gates {
        let y = bar.center().1;
        let [pad, _] = via(layout, kit, Layer::Met1, x, y, [Along::X, Along::Y], net)?;
        layout.add_net(Layer::Met1, Rect::new(bar.x0.min(pad.x0), bar.y0, bar.x1.max(pad.x1), bar.y1), net);
        ys.push(y);
    }
    Ok(ys)
}

/// Drain buses carried on second metal to a spine at x.
pub fn reach_drains(layout: &mut Layout, kit: &Kit, drains: &[Rect], x: Nm, net: &str) {
    let half = spine_width(kit) / 2;
    for bus in drains {
        layout.add_net(Layer::Met2, Rect::new(bus.x0.min(x - half), bus.y0, bus.x1.max(x + half), bus.y1), net);
    }
}

/// Source buses run across to both sides of the ring on their own net.
pub fn tie_sources(layout: &mut Layout, sources: &[Rect], ring: &[Rect; 4], net: &str) {
    for bus in sources {
        layout.add_net(Layer::Met1, Rect::new(ring[2].x0, bus.y0, ring[3].x1, bus.y1), net);
    }
}

pub fn spine_width(kit: &Kit) -> Nm {
    let via1 = kit.via_above(Layer::Met1);
    (via1.size + 2 * via1.above.0).max(kit.metal(Layer::Met2).width)
}

/// How far a spine runs past the centre of a via at its end.
pub fn spine_end(kit: &Kit) -> Nm {
    let via1 = kit.via_above(Layer::Met1);
    let via2 = kit.via_above(Layer::Met2);
    (via1.size / 2 + via1.above.1).max(via2.size / 2 + via2.below.1)
}

/// A vertical second-metal wire at x between two heights.
pub fn spine(layout: &mut Layout, kit: &Kit, x: Nm, from: Nm, to: Nm, net: &str) -> Rect {
    let half = spine_width(kit) / 2;
    let end = spine_end(kit);
    let rect = Rect::new(x - half, from.min(to) - end, x + half, from.max(to) + end);
    layout.add_net(Layer::Met2, rect, net);
    rect
}

#[derive(Clone, Copy, PartialEq)]
pub enum Edge {
    Left,
    Bottom,
    Top,
}

/// Width of a third-metal pin, and the least length that gives it the metal's area.
pub fn pin_size(kit: &Kit) -> (Nm, Nm) {
    let via2 = kit.via_above(Layer::Met2);
    let width = via2.size + 2 * via2.above.0;
    let area = kit.metal(Layer::Met3).min_area;
    (width, snap_up((area + width - 1) / width, 2 * kit.rules.grid))
}

/// Centre distance of two pins side by side on one edge.
pub fn pin_pitch(kit: &Kit) -> Nm {
    pin_size(kit).0 + kit.metal(Layer::Met3).space
}

/// Vias from `from` (first or second metal) up to third metal at (x, y), and a third-metal
/// pin from there out to the cell edge at `edge`, long enough for the metal's area.
#[allow(clippy::too_many_arguments)]
pub fn edge_pin(
    layout: &mut Layout,
    kit: &Kit,
    from: Layer,
    x: Nm,
    y: Nm,
    side: Edge,
    edge: Nm,
    net: &str,
) -> Result<Rect, DrawError> {
    let along = if from == Layer::Met1 { Along::X } else { Along::Y };
    if from == Layer::Met1 {
        via(layout, kit, Layer::Met1, x, y, [Along::X, Along::X], net)?;
    }
    let [_, landing] = via(layout, kit, Layer::Met2, x, y, [along, Along::X], net)?;
    let (width, length) = pin_size(kit);
    let pin = match side {
        Edge::Bottom => Rect::new(x - width / 2, edge, x + width / 2, landing.y1.max(edge + length)),
        Edge::Top => Rect::new(x - width / 2, landing.y0.min(edge - length), x + width / 2, edge),
        Edge::Left => Rect::new(edge, y - width / 2, landing.x1.max(edge + length), y + width / 2),
    };
    layout.add_net(Layer::Met3, pin, net);
    layout.pin(net, Layer::Met3, pin);
    Ok(pin)
}
