use super::{mim_instance, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, Layer, MosKind, Nm};
use crate::layout::{
    draw_mim, draw_mos, snap_down, snap_up, tap_ring, via, via_between, Along, DrawError, Layout, MosNets, MosSpec, Rect,
};

/// The buffer of one half: the follower from `hold` to `out` and its current sink on
/// `bias`, with the output capacitor where the sizing adds one. A p follower sits in its
/// own n-well tied to `out`; an n follower keeps its body on `vss`.
#[derive(Clone, Debug, PartialEq)]
pub struct SourceFollower {
    pub follower: MosSize,
    pub sink: MosSize,
    /// output capacitance to `vss`, none when zero
    pub output: f64,
}

impl SourceFollower {
    pub fn from_design(design: &Design) -> SourceFollower {
        SourceFollower {
            follower: MosSize::from(&design.follower),
            sink: MosSize::from(&design.sink),
            output: design.output_capacitance(),
        }
    }

    /// The output capacitor's side on the kit grid, none without one.
    pub fn output_side(&self, kit: &Kit) -> Option<Nm> {
        (self.output > 0.0).then(|| kit.mim.square_side(self.output, kit.rules.grid))
    }
}

impl Cell for SourceFollower {
    fn name(&self) -> &str {
        "source_follower"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("hold", Direction::Input, PortUse::Analog),
            Port::new("out", Direction::Output, PortUse::Analog),
            Port::new("bias", Direction::Input, PortUse::Analog),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = match self.follower.kind {
            MosKind::P => mos_instances(kit, "xfollower", &self.follower, "vss", "hold", "out", "out")?,
            MosKind::N => mos_instances(kit, "xfollower", &self.follower, "vdd", "hold", "out", "vss")?,
        };
        instances.extend(match self.sink.kind {
            MosKind::P => mos_instances(kit, "xsink", &self.sink, "out", "bias", "vdd", "vdd")?,
            MosKind::N => mos_instances(kit, "xsink", &self.sink, "out", "bias", "vss", "vss")?,
        });
        if let Some(side) = self.output_side(kit) {
            instances.push(mim_instance(kit, "xoutput", "out", "vss", side, side)?);
        }
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        if self.follower.kind != MosKind::P || self.sink.kind != MosKind::P {
            return Err(DrawError(format!("source_follower on {}: only the p follower is drawn", kit.name)));
        }
        draw(self, kit).map_err(|e| DrawError(format!("source_follower: {e}")))
    }
}

/// longest diffusion of one row of fingers
const ROW_LENGTH: Nm = 36_000;

/// A transistor as rows of fingers starting at x = 0, every second row turned over, so
/// that each pair of rows shares its source bus and the next pair meets it at a gate bar.
pub(super) struct Rows {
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
}

impl Rows {
    pub fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        for rect in self.gates.iter_mut().chain(self.drains.iter_mut()).chain(self.sources.iter_mut()) {
            *rect = rect.translate(dx, dy);
        }
        self.first_drain += dx;
        self.last_drain += dx;
    }
}

/// Fewest rows of `size` whose diffusion is no longer than `longest`.
pub(super) fn row_count(kit: &Kit, size: &MosSize, nets: &MosNets, longest: Nm) -> Result<usize, DrawError> {
    let one = draw_mos(kit, &size.spec(kit)?, nets)?;
    let length = one.layout.bbox_of(&[Layer::Diff]).unwrap().width();
    Ok(((length + longest - 1) / longest).max(1) as usize)
}

pub(super) fn rows(kit: &Kit, size: &MosSize, count: usize, nets: &MosNets) -> Result<Rows, DrawError> {
    let spec = size.spec(kit)?;
    let count = count.clamp(1, spec.fingers);
    let r = &kit.rules;
    let grid = r.grid;
    let mut out = Rows {
        layout: Layout::new(),
        gates: Vec::new(),
        drains: Vec::new(),
        sources: Vec::new(),
        first_drain: Nm::MAX,
        last_drain: Nm::MIN,
    };
    for row in 0..count {
        let fingers = spec.fingers / count + usize::from(row < spec.fingers % count);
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
pub(super) fn gate_pads(layout: &mut Layout, kit: &Kit, gates: &[Rect], x: Nm, net: &str) -> Result<Vec<Nm>, DrawError> {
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
pub(super) fn reach_drains(layout: &mut Layout, kit: &Kit, drains: &[Rect], x: Nm, net: &str) {
    let half = spine_width(kit) / 2;
    for bus in drains {
        layout.add_net(Layer::Met2, Rect::new(bus.x0.min(x - half), bus.y0, bus.x1.max(x + half), bus.y1), net);
    }
}

/// Source buses run across to both sides of the ring on their own net.
pub(super) fn tie_sources(layout: &mut Layout, sources: &[Rect], ring: &[Rect; 4], net: &str) {
    for bus in sources {
        layout.add_net(Layer::Met1, Rect::new(ring[2].x0, bus.y0, ring[3].x1, bus.y1), net);
    }
}

pub(super) fn spine_width(kit: &Kit) -> Nm {
    let via1 = kit.via_above(Layer::Met1);
    (via1.size + 2 * via1.above.0).max(kit.metal(Layer::Met2).width)
}

/// How far a spine runs past the centre of a via at its end.
pub(super) fn spine_end(kit: &Kit) -> Nm {
    let via1 = kit.via_above(Layer::Met1);
    let via2 = kit.via_above(Layer::Met2);
    (via1.size / 2 + via1.above.1).max(via2.size / 2 + via2.below.1)
}

/// A vertical second-metal wire at x between two heights.
pub(super) fn spine(layout: &mut Layout, kit: &Kit, x: Nm, from: Nm, to: Nm, net: &str) -> Rect {
    let half = spine_width(kit) / 2;
    let end = spine_end(kit);
    let rect = Rect::new(x - half, from.min(to) - end, x + half, from.max(to) + end);
    layout.add_net(Layer::Met2, rect, net);
    rect
}

#[derive(Clone, Copy, PartialEq)]
pub(super) enum Edge {
    Left,
    Bottom,
    Top,
}

/// Width of a third-metal pin, and the least length that gives it the metal's area.
pub(super) fn pin_size(kit: &Kit) -> (Nm, Nm) {
    let via2 = kit.via_above(Layer::Met2);
    let width = via2.size + 2 * via2.above.0;
    let area = kit.metal(Layer::Met3).min_area;
    (width, snap_up((area + width - 1) / width, 2 * kit.rules.grid))
}

/// Centre distance of two pins side by side on one edge.
pub(super) fn pin_pitch(kit: &Kit) -> Nm {
    pin_size(kit).0 + kit.metal(Layer::Met3).space
}

/// Vias from `from` (first or second metal) up to third metal at (x, y), and a third-metal
/// pin from there out to the cell edge at `edge`, long enough for the metal's area.
#[allow(clippy::too_many_arguments)]
pub(super) fn edge_pin(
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

/// The follower rows in their ring on `out` at the bottom, the sink rows in their ring on
/// `vdd` above them, and the output capacitor to the right of both. Gates and drains leave
/// each block on second-metal spines at its ends: the hold spine on the left of the
/// follower, its ground spine on the right, the sink's bias spine on the right and its out
/// spine on the left, dropped onto the follower ring.
fn draw(cell: &SourceFollower, kit: &Kit) -> Result<Layout, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let met2 = kit.metal(Layer::Met2);
    let met3 = kit.metal(Layer::Met3);
    let width = spine_width(kit);
    let end = spine_end(kit);

    let follower_nets = MosNets { gate: "hold".into(), source: "out".into(), drain: "vss".into() };
    let sink_nets = MosNets { gate: "bias".into(), source: "vdd".into(), drain: "out".into() };
    let follower = rows(kit, &cell.follower, row_count(kit, &cell.follower, &follower_nets, ROW_LENGTH)?, &follower_nets)?;
    let mut sink = rows(kit, &cell.sink, row_count(kit, &cell.sink, &sink_nets, ROW_LENGTH)?, &sink_nets)?;

    // follower block
    let mut lower = Layout::new();
    lower.merge(&follower.layout, 0, 0);
    let drains_left = follower.drains.iter().map(|d| d.x0).min().unwrap();
    let hold_x = snap_down(drains_left - met2.space - width / 2, grid);
    let hold_pads = gate_pads(&mut lower, kit, &follower.gates, hold_x, "hold")?;
    let vss_x = follower.last_drain;
    reach_drains(&mut lower, kit, &follower.drains, vss_x, "vss");
    let ring = tap_ring(&mut lower, kit, MosKind::P, "out")?;
    tie_sources(&mut lower, &follower.sources, &ring, "out");
    let hold_y = hold_pads.iter().copied().max().unwrap().max(snap_down(ring[1].y0 - end - met2.space, grid));
    spine(&mut lower, kit, hold_x, *hold_pads.iter().min().unwrap(), hold_y, "hold");
    let pin_y = ring[0].center().1;
    let vss_top = follower.drains.iter().map(|d| d.center().1).max().unwrap();
    spine(&mut lower, kit, vss_x, pin_y, vss_top, "vss");
    let lower_well = lower.bbox_of(&[Layer::NWell]).unwrap();

    // sink block above, its well at the spacing from the follower's
    let mut upper = Layout::new();
    upper.merge(&sink.layout, 0, 0);
    let drains_right = sink.drains.iter().map(|d| d.x1).max().unwrap();
    let bias_x = snap_up(drains_right + met2.space + width / 2, grid);
    let bias_pads = gate_pads(&mut upper, kit, &sink.gates, bias_x, "bias")?;
    let out_x = sink.first_drain;
    reach_drains(&mut upper, kit, &sink.drains, out_x, "out");
    let mut upper_ring = tap_ring(&mut upper, kit, MosKind::P, "vdd")?;
    tie_sources(&mut upper, &sink.sources, &upper_ring, "vdd");
    let dy = snap_up(lower_well.y1 + r.well_space - upper.bbox_of(&[Layer::NWell]).unwrap().y0, grid);
    upper.translate(0, dy);
    sink.translate(0, dy);
    for side in &mut upper_ring {
        *side = side.translate(0, dy);
    }
    let upper_well = upper.bbox_of(&[Layer::NWell]).unwrap();

    let mut layout = Layout::new();
    layout.merge(&lower, 0, 0);
    layout.merge(&upper, 0, 0);

    // out: the sink's drain spine down onto the follower ring
    if out_x - width / 2 < ring[1].x0 + end || out_x + width / 2 > ring[1].x1 - end {
        return Err(DrawError("the sink's out spine misses the follower ring".into()));
    }
    let out_top = sink.drains.iter().map(|d| d.center().1).max().unwrap();
    let drop = spine(&mut layout, kit, out_x, ring[1].center().1, out_top, "out");
    via_between(&mut layout, kit, Layer::Met1, ring[1], drop, "out")?;

    // bias: down the sink's right end, across the gap and down past the follower's ground spine
    let gap_y = snap_down((lower_well.y1 + upper_well.y0) / 2, grid);
    let bias_column = bias_x.max(snap_up(vss_x + width + met2.space, grid)).max(snap_up(vss_x + pin_pitch(kit), grid));
    if bias_column - width / 2 - met2.space < vss_x + width / 2 || out_x + width / 2 + met2.space > bias_x.min(bias_column) - width / 2 {
        return Err(DrawError("the bias spine runs into the ground or out spine".into()));
    }
    spine(&mut layout, kit, bias_x, gap_y, bias_pads.iter().max().unwrap() + dy, "bias");
    layout.add_net(
        Layer::Met2,
        Rect::new(bias_x - width / 2, gap_y - width / 2, bias_column + width / 2, gap_y + width / 2),
        "bias",
    );
    spine(&mut layout, kit, bias_column, pin_y, gap_y, "bias");

    // output capacitor right of the bias spine, with out brought up beside it
    if let Some(side) = cell.output_side(kit) {
        let via3 = kit.via_above(Layer::Met3);
        // clear of the bias pin, whose top is one pin length above the edge at most
        let (pin_width, pin_length) = pin_size(kit);
        let ground_y = snap_up((pin_y + pin_width / 2).max(lower_well.y0 + pin_length) + met3.space + pin_width / 2, grid);
        let landing = via3.size + 2 * via3.below.1;
        let tall = snap_up((met3.min_area + landing - 1) / landing, 2 * grid);
        let stack_y = snap_up(ground_y + pin_width / 2 + met3.space + tall / 2, grid);
        if stack_y + end > ring[3].y1 || ground_y > vss_top {
            return Err(DrawError("the follower rows are too short for the output capacitor's joins".into()));
        }
        let stack_x = snap_up((bias_column + width / 2 + met2.space + landing / 2).max(ring[3].x1), grid);
        via(&mut layout, kit, Layer::Met1, stack_x, stack_y, [Along::X, Along::X], "out")?;
        via(&mut layout, kit, Layer::Met2, stack_x, stack_y, [Along::X, Along::X], "out")?;
        let [landing3, landing4] = via(&mut layout, kit, Layer::Met3, stack_x, stack_y, [Along::X, Along::X], "out")?;
        let landing3 = Rect::centered(stack_x, stack_y, landing3.width(), tall.max(landing3.height()));
        layout.add_net(Layer::Met3, landing3, "out");
        let half = kit.via_above(Layer::Met1).size / 2 + kit.via_above(Layer::Met1).below.0;
        layout.add_net(Layer::Met1, Rect::new(ring[3].x0, stack_y - half, stack_x, stack_y + half), "out");

        let mim = draw_mim(kit, side, side, "out", "vss")?;
        let tab_x = snap_up(landing3.x1 + r.wide_metal_space, grid);
        let mx = tab_x - mim.bottom.x0;
        let my = lower_well.y0 - mim.layout.bbox().unwrap().y0;
        layout.merge(&mim.layout, mx, my);
        let tab = mim.bottom.translate(mx, my);
        let plate = mim.top.translate(mx, my);
        if landing4.y0 < plate.y0 || landing4.y1 > plate.y1 {
            return Err(DrawError("the output capacitor does not reach its out strap".into()));
        }
        layout.add_net(Layer::Met4, Rect::new(landing4.x0, landing4.y0, plate.x0 + landing4.width(), landing4.y1), "out");

        // ground: third metal from the follower's ground spine over the bias spine to the tab
        let [_, ground] = via(&mut layout, kit, Layer::Met2, vss_x, ground_y, [Along::Y, Along::X], "vss")?;
        if ground.y0 < tab.y0 {
            return Err(DrawError("the ground strap misses the capacitor's tab".into()));
        }
        layout.add_net(Layer::Met3, Rect::new(ground.x0, ground.y0, tab.x0 + tab.width() / 2, ground.y1), "vss");
    }

    // pins on third metal at the edges
    let bbox = layout.bbox().unwrap();
    edge_pin(&mut layout, kit, Layer::Met2, hold_x, hold_y, Edge::Left, bbox.x0, "hold")?;
    edge_pin(&mut layout, kit, Layer::Met1, snap_down(ring[0].center().0, grid), pin_y, Edge::Bottom, bbox.y0, "out")?;
    edge_pin(&mut layout, kit, Layer::Met2, bias_column, pin_y, Edge::Bottom, bbox.y0, "bias")?;
    let top = upper_ring[1];
    edge_pin(&mut layout, kit, Layer::Met1, snap_down(top.center().0, grid), top.center().1, Edge::Top, bbox.y1, "vdd")?;
    edge_pin(&mut layout, kit, Layer::Met2, vss_x, pin_y, Edge::Bottom, bbox.y0, "vss")?;
    layout.normalize();
    Ok(layout)
}
