use super::{Bootstrap, Cell, Design, Direction, HoldCapacitor, Instance, Port, PortUse, SamplingSwitch, SlopeCancel, Subcircuit};
use crate::kit::{Kit, Layer};
use crate::layout::{meet_area, snap_down, snap_up, via, via_stack, Along, DrawError, Layout, Rect, Wiring};

/// One half of the sampling network: the bootstrap, the sampling switch with its dummy,
/// the hold capacitor and the cross device. The boosted gate and the hold node are ports,
/// so the level above can label them. The boost plate leaves on `plate`, and the other
/// half's comes in on `cross`.
#[derive(Clone, Debug, PartialEq)]
pub struct Sampler {
    pub bootstrap: Bootstrap,
    pub switch: SamplingSwitch,
    pub hold: HoldCapacitor,
    pub cross: SlopeCancel,
}

impl Sampler {
    pub fn from_design(design: &Design) -> Sampler {
        Sampler {
            bootstrap: Bootstrap::from_design(design),
            switch: SamplingSwitch::from_design(design),
            hold: HoldCapacitor::from_design(design),
            cross: SlopeCancel::from_design(design),
        }
    }
}

impl Cell for Sampler {
    fn name(&self) -> &str {
        "sampler"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("in", Direction::Input, PortUse::Analog),
            Port::new("hold", Direction::Output, PortUse::Analog),
            Port::new("gate", Direction::Output, PortUse::Signal),
            Port::new("plate", Direction::Output, PortUse::Analog),
            Port::new("cross", Direction::Input, PortUse::Analog),
            Port::new("track", Direction::Input, PortUse::Signal),
            Port::new("trackb", Direction::Input, PortUse::Signal),
            Port::new("late", Direction::Input, PortUse::Signal),
            Port::new("dummy_gate", Direction::Input, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn children(&self) -> Vec<Box<dyn Cell>> {
        vec![
            Box::new(self.bootstrap.clone()),
            Box::new(self.switch.clone()),
            Box::new(self.hold.clone()),
            Box::new(self.cross.clone()),
        ]
    }

    fn netlist(&self, _kit: &Kit) -> Result<Subcircuit, DrawError> {
        let instances = vec![
            Instance::of("xbootstrap", &self.bootstrap, &["in", "gate", "plate", "track", "trackb", "late", "vdd", "vss"]),
            Instance::of("xswitch", &self.switch, &["in", "hold", "gate", "dummy_gate", "vss"]),
            Instance::of("xhold", &self.hold, &["hold", "vss"]),
            Instance::of("xcross", &self.cross, &["hold", "cross", "vss"]),
        ];
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        draw(self, kit)
    }
}

/// how far from a corner of the hold plate the cross device's strap may enter it
const CROSS_ENTRY: crate::kit::Nm = 2_000;

fn pin(layout: &Layout, net: &str) -> Result<Rect, DrawError> {
    layout
        .pin_rect(net)
        .ok_or_else(|| DrawError(format!("sampler: a child has no {net} pin")))
}

/// The switch on top, the bootstrap under it with its gate track below the switch gate,
/// and the hold capacitor to the right of both.
fn draw(cell: &Sampler, kit: &Kit) -> Result<Layout, DrawError> {
    let grid = kit.rules.grid;
    let wiring = Wiring::of(kit, Layer::Met2)?;
    let via1 = kit.via_above(Layer::Met1);
    let switch = cell.switch.layout(kit)?;
    let mut boot = cell.bootstrap.layout(kit)?;
    boot.rename(&[("bottom", "plate")]);
    let hold = cell.hold.layout(kit)?;

    // placement
    let bar = pin(&switch, "gate")?;
    let drop_x = snap_down(bar.center().0, grid);
    let boot_gate = pin(&boot, "gate")?;
    let bx = snap_down(drop_x - boot_gate.center().0, grid);
    let boot_box = boot.bbox().unwrap().translate(bx, 0);
    let at_boot = |r: Rect| r.translate(bx, 0);
    let boost = at_boot(boot.bbox_of(&[Layer::Mim]).ok_or_else(|| DrawError("sampler: the bootstrap has no boost plate".into()))?);
    let sy = (boot_box.y1 + wiring.track_space).max(boost.y1 + kit.rules.mim_to_unrelated_metal);
    let switch_box = switch.bbox().unwrap().translate(0, sy);
    let at_switch = |r: Rect| r.translate(0, sy);
    let ring_right = switch
        .on(Layer::Met1)
        .filter(|s| s.net.as_deref() == Some("vss"))
        .map(|s| s.rect)
        .max_by_key(|r| r.x0)
        .map(at_switch)
        .ok_or_else(|| DrawError("sampler: the switch has no ground ring".into()))?;

    let mut layout = Layout::new();
    layout.merge(&switch, 0, sy);
    layout.merge(&boot, bx, 0);

    // hold: a stack at the right end of the bus, strapped on the top metal to the capacitor
    let bus = at_switch(pin(&switch, "hold")?);
    let via3 = kit.via_above(Layer::Met3);
    let landing = via3.size + 2 * via3.below.1;
    let stack = Rect::centered(snap_down(bus.x1 - landing / 2, grid), snap_down(bus.center().1, grid), landing, landing);
    let metals = via_stack(&mut layout, kit, Layer::Met2, Layer::Met4, stack, "hold")?;
    let tab = pin(&hold, "vss")?;
    let tab_x = (metals[1].x1 + kit.rules.wide_metal_space)
        .max(ring_right.center().0 - tab.width() / 2)
        .max(boot_box.x1 + kit.rules.mim_to_unrelated_metal);
    let hx = snap_up(tab_x - tab.x0, grid);
    let hy = switch_box.y1 - hold.bbox().unwrap().y1;
    layout.merge(&hold, hx, hy);
    let tab = tab.translate(hx, hy);
    let plate = pin(&hold, "hold")?.translate(hx, hy);
    let strap = metals[2];
    layout.add_net(Layer::Met4, Rect::new(strap.x0, strap.y0, plate.x0 + wiring.track_height, strap.y1), "hold");

    // gate: a pad under the switch gate bar, dropped on second metal to the bootstrap's gate track
    let bar = at_switch(bar);
    let gate_track = at_boot(boot_gate);
    if gate_track.x0 > drop_x - wiring.track_end || gate_track.x1 < drop_x + wiring.track_end {
        return Err(DrawError("sampler: the bootstrap's gate track does not reach the switch gate".into()));
    }
    let pad_y = bar.y1 - via1.size / 2 - via1.below.0;
    via(&mut layout, kit, Layer::Met1, drop_x, pad_y, [Along::X, Along::Y], "gate")?;
    let track_y = gate_track.center().1;
    let drop = Rect::new(
        drop_x - wiring.stub / 2,
        track_y - wiring.stub_end,
        drop_x - wiring.stub / 2 + wiring.stub,
        pad_y + via1.size / 2 + via1.above.1,
    );
    layout.add_net(Layer::Met2, drop, "gate");
    via(&mut layout, kit, Layer::Met2, drop_x, track_y, [Along::Y, Along::X], "gate")?;

    // ground: the bootstrap spine up to the switch ring, and the ring across to the hold tab
    let spine = at_boot(pin(&boot, "vss")?);
    let ring_bottom = at_switch(pin(&switch, "vss")?);
    let spine_x = spine.center().0;
    if (spine_x - drop_x).abs() < wiring.stub + wiring.stub_space {
        return Err(DrawError("sampler: the ground spine runs into the gate drop".into()));
    }
    // a bootstrap wider than the switch puts its spine past the switch ring, so the ring's
    // first metal is carried out to the spine's via
    let ground_y = snap_down(ring_bottom.center().1, grid);
    let [pad, _] = via(&mut layout, kit, Layer::Met1, spine_x, ground_y, [Along::X, Along::Y], "vss")?;
    if pad.x1 > ring_bottom.x1 || pad.x0 < ring_bottom.x0 {
        layout.add_net(Layer::Met1, Rect::new(pad.x0.min(ring_bottom.x1), pad.y0, pad.x1.max(ring_bottom.x0), pad.y1), "vss");
    }
    layout.add_net(Layer::Met2, Rect::new(spine.x0, spine.y0, spine.x1, ground_y + via1.size / 2 + via1.above.1), "vss");
    let join_x = snap_down(tab.center().0, grid);
    let join_y = snap_down(ring_right.center().1, grid);
    let half = via1.size / 2 + via1.below.1;
    if tab.y0 > join_y - wiring.track_end || tab.y1 < join_y + wiring.track_end {
        return Err(DrawError("sampler: the hold capacitor's ground tab does not reach the switch ring".into()));
    }
    layout.add_net(Layer::Met1, Rect::new(ring_right.x0, join_y - half, join_x + half, join_y + half), "vss");
    via(&mut layout, kit, Layer::Met1, join_x, join_y, [Along::X, Along::Y], "vss")?;
    via(&mut layout, kit, Layer::Met2, join_x, join_y, [Along::Y, Along::X], "vss")?;

    // input: from the switch source bus out to the left and down to the bootstrap's input track
    let source = at_switch(pin(&switch, "in")?);
    let in_track = at_boot(pin(&boot, "in")?);
    let in_x = snap_down(boot_box.x0.min(switch_box.x0) - wiring.stub_space - wiring.stub / 2, grid);
    let source_x = snap_down(source.x0 + via1.size / 2 + via1.below.1, grid);
    let source_y = snap_down(source.center().1, grid);
    via(&mut layout, kit, Layer::Met1, source_x, source_y, [Along::X, Along::Y], "in")?;
    let run = Rect::new(
        in_x - wiring.stub / 2,
        source_y - wiring.stub / 2,
        source_x + via1.size / 2 + via1.above.1,
        source_y - wiring.stub / 2 + wiring.stub,
    );
    layout.add_net(Layer::Met2, run, "in");
    let down = Rect::new(in_x - wiring.stub / 2, in_track.center().1 - wiring.stub_end, in_x - wiring.stub / 2 + wiring.stub, run.y1);
    layout.add_net(Layer::Met2, down, "in");
    layout.add_net(Layer::Met3, Rect::new(in_x - wiring.track_end, in_track.y0, in_track.x1, in_track.y1), "in");
    via(&mut layout, kit, Layer::Met2, in_x, in_track.center().1, [Along::Y, Along::X], "in")?;

    // dummy gate brought up to third metal at the middle of its bar
    let dummy = at_switch(pin(&switch, "dummy_gate")?);
    let dummy_x = snap_down(dummy.center().0, grid);
    let dummy_y = dummy.y1 - via1.size / 2 - via1.below.0;
    via(&mut layout, kit, Layer::Met1, dummy_x, dummy_y, [Along::X, Along::Y], "dummy_gate")?;
    let [_, dummy_top] = via(&mut layout, kit, Layer::Met2, dummy_x, dummy_y, [Along::Y, Along::X], "dummy_gate")?;
    let dummy_pin = meet_area(dummy_top, kit.metal(Layer::Met3).min_area, grid);
    layout.add_net(Layer::Met3, dummy_pin, "dummy_gate");

    // cross device under the hold capacitor, right of its ground tab, or to its right where
    // it reaches the bottom; its source and drain strapped on the top metal to the plate
    let cross = cell.cross.layout(kit)?;
    let cross_box = cross.bbox().unwrap();
    let clearance = kit.rules.mim_to_unrelated_metal;
    let hold_box = hold.bbox().unwrap().translate(hx, hy);
    let floor = layout.bbox().unwrap().y0;
    let under = snap_down(hold_box.y0 - clearance - cross_box.y1, grid);
    let (cx, cy) = if under + cross_box.y0 >= floor {
        (snap_up(tab.x1 + wiring.stub + 2 * wiring.stub_space - cross_box.x0, grid), under)
    } else {
        (snap_up(hold_box.x1 + clearance - cross_box.x0, grid), snap_up(floor - cross_box.y0, grid))
    };
    layout.merge(&cross, cx, cy);
    let at_cross = |r: Rect| r.translate(cx, cy);
    let cross_bus = at_cross(pin(&cross, "hold")?);
    let column = Rect::centered(snap_down(cross_bus.center().0, grid), snap_down(cross_bus.center().1, grid), landing, landing);
    let riser = via_stack(&mut layout, kit, Layer::Met2, Layer::Met4, column, "hold")?[2];
    // the strap enters the plate's bottom edge over the riser, or at its middle where the
    // riser lies beside the plate, away from the corners where the follower's strap leaves
    let reach = wiring.track_height;
    let (rx, ry) = riser.center();
    let inset = CROSS_ENTRY;
    let x = if rx >= plate.x0 + inset && rx <= plate.x1 - inset { rx } else { snap_down(plate.center().0, grid) };
    let y = ry.clamp(plate.y0 + reach, plate.y1 - reach);
    let half_width = riser.height() / 2;
    layout.add_net(Layer::Met4, Rect::new(rx.min(x) - half_width, ry - half_width, rx.max(x) + half_width, ry + half_width), "hold");
    layout.add_net(Layer::Met4, Rect::new(x - half_width, ry.min(y) - half_width, x + half_width, ry.max(y) + half_width), "hold");
    let bar = at_cross(pin(&cross, "cross")?);
    let bar_x = snap_down(bar.center().0, grid);
    let bar_y = snap_down(bar.center().1, grid);
    via(&mut layout, kit, Layer::Met1, bar_x, bar_y, [Along::X, Along::Y], "cross")?;
    let [_, cross_top] = via(&mut layout, kit, Layer::Met2, bar_x, bar_y, [Along::Y, Along::X], "cross")?;
    let cross_pin = meet_area(cross_top, kit.metal(Layer::Met3).min_area, grid);
    layout.add_net(Layer::Met3, cross_pin, "cross");

    layout.pin("in", Layer::Met2, down);
    layout.pin("hold", kit.mim.upper, plate);
    layout.pin("gate", Layer::Met3, gate_track);
    layout.pin("plate", Layer::Met3, at_boot(pin(&boot, "plate")?));
    layout.pin("cross", Layer::Met3, cross_pin);
    for net in ["track", "trackb", "late", "vdd"] {
        layout.pin(net, Layer::Met3, at_boot(pin(&boot, net)?));
    }
    layout.pin("dummy_gate", Layer::Met3, dummy_pin);
    layout.pin("vss", kit.mim.lower, tab);
    layout.normalize();
    Ok(layout)
}
