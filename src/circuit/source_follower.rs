use super::{mim_instances, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MimPlates, Layer, MosKind, Nm};
use crate::layout::{
    draw_mim_plates, edge_pin, gate_pads, pin_pitch, pin_size, reach_drains, row_count, rows, snap_down, snap_up, spine, spine_end, spine_width,
    tap_ring_across, tie_sources, via, via_between, Along, DrawError, Edge, Layout, MosNets, Rect, Rows,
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

    /// The output capacitor's plates, none without one.
    pub fn output_plates(&self, kit: &Kit) -> Option<MimPlates> {
        (self.output > 0.0).then(|| kit.mim.plates(self.output, kit.rules.grid))
    }

    /// Rows and the tap rows across them, of the follower then of the sink.
    pub fn row_plan(&self, kit: &Kit) -> Result<[(usize, usize); 2], DrawError> {
        let (follower, sink) = stacks(self, kit)?;
        Ok([(follower.gates.len(), follower.taps.len()), (sink.gates.len(), sink.taps.len())])
    }
}

/// The follower's and the sink's rows, each no longer than a row's longest diffusion.
fn stacks(cell: &SourceFollower, kit: &Kit) -> Result<(Rows, Rows), DrawError> {
    let mut out = Vec::new();
    for (size, nets) in [(&cell.follower, follower_nets()), (&cell.sink, sink_nets())] {
        let spec = size.spec(kit)?;
        out.push(rows(kit, &spec, row_count(kit, &spec, &nets, ROW_LENGTH)?, &nets)?);
    }
    let sink = out.pop().unwrap();
    Ok((out.pop().unwrap(), sink))
}

fn follower_nets() -> MosNets {
    MosNets { gate: "hold".into(), source: "out".into(), drain: "vss".into() }
}

fn sink_nets() -> MosNets {
    MosNets { gate: "bias".into(), source: "vdd".into(), drain: "out".into() }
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
        if let Some(plates) = self.output_plates(kit) {
            instances.extend(mim_instances(kit, "xoutput", "out", "vss", plates)?);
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

    let (follower, mut sink) = stacks(cell, kit)?;

    // follower block
    let mut lower = Layout::new();
    lower.merge(&follower.layout, 0, 0);
    let drains_left = follower.drains.iter().map(|d| d.x0).min().unwrap();
    let hold_x = snap_down(drains_left - met2.space - width / 2, grid);
    let hold_pads = gate_pads(&mut lower, kit, &follower.gates, hold_x, "hold")?;
    let vss_x = follower.last_drain;
    reach_drains(&mut lower, kit, &follower.drains, vss_x, "vss");
    let ring = tap_ring_across(&mut lower, kit, MosKind::P, "out", &follower.taps)?;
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
    let mut upper_ring = tap_ring_across(&mut upper, kit, MosKind::P, "vdd", &sink.taps)?;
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
    if let Some(plates) = cell.output_plates(kit) {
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

        let mim = draw_mim_plates(kit, plates, "out", "vss")?;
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
