use super::{Bias, Cell, ClockDriver, Design, Direction, Instance, Kit, Port, PortUse, Sampler, SourceFollower, Subcircuit};
use crate::kit::{Layer, Nm};
use crate::layout::{route_channel, snap_down, snap_up, via, Along, Channel, DrawError, Layout, Rect, Track, Wiring};

/// The differential block: a sampler and a follower each half, the clock driver between
/// them and the bias mirror. Each half's boosted gate and hold node are nets of this cell,
/// labelled in its layout.
#[derive(Clone, Debug, PartialEq)]
pub struct TrackHold {
    pub clock: ClockDriver,
    pub positive: Sampler,
    pub negative: Sampler,
    pub follower: SourceFollower,
    pub bias: Bias,
}

/// nets of the top cell that the benches reach by name
pub const LABELLED: [&str; 4] = ["gatep", "gaten", "holdp", "holdn"];

impl TrackHold {
    pub fn from_design(kit: &Kit, design: &Design) -> TrackHold {
        TrackHold {
            clock: ClockDriver::from_design(design),
            positive: Sampler::from_design(design),
            negative: Sampler::from_design(design),
            follower: SourceFollower::from_design(design),
            bias: Bias::from_design(kit, design),
        }
    }
}

impl Cell for TrackHold {
    fn name(&self) -> &str {
        "track_hold"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("inp", Direction::Input, PortUse::Analog),
            Port::new("inn", Direction::Input, PortUse::Analog),
            Port::new("outp", Direction::Output, PortUse::Analog),
            Port::new("outn", Direction::Output, PortUse::Analog),
            Port::new("clk", Direction::Input, PortUse::Signal),
            Port::new("ibias", Direction::Input, PortUse::Analog),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn children(&self) -> Vec<Box<dyn Cell>> {
        let mut cells: Vec<Box<dyn Cell>> = vec![Box::new(self.clock.clone()), Box::new(self.positive.clone())];
        if self.negative != self.positive {
            cells.push(Box::new(self.negative.clone()));
        }
        cells.push(Box::new(self.follower.clone()));
        cells.push(Box::new(self.bias.clone()));
        cells
    }

    fn netlist(&self, _kit: &Kit) -> Result<Subcircuit, DrawError> {
        let phases = ["track", "trackb", "late", "dummy_gate", "vdd", "vss"];
        // each half's boost plate drives the other half's cross device
        let half = |input: &'static str, hold: &'static str, gate: &'static str, plate: &'static str, cross: &'static str| {
            let mut nodes = vec![input, hold, gate, plate, cross];
            nodes.extend(phases);
            nodes
        };
        let instances = vec![
            Instance::of("xclock", &self.clock, &["clk", "track", "trackb", "late", "dummy_gate", "vdd", "vss"]),
            Instance::of("xsamplerp", &self.positive, &half("inp", "holdp", "gatep", "platep", "platen")),
            Instance::of("xsamplern", &self.negative, &half("inn", "holdn", "gaten", "platen", "platep")),
            Instance::of("xfollowerp", &self.follower, &["holdp", "outp", "bias", "vdd", "vss"]),
            Instance::of("xfollowern", &self.follower, &["holdn", "outn", "bias", "vdd", "vss"]),
            Instance::of("xbias", &self.bias, &["ibias", "bias", "vdd", "vss"]),
        ];
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        draw(self, kit).map_err(|e| DrawError(format!("track_hold: {e}")))
    }
}

/// side risers beside the centre column, from the outer one inward, `trackb` between the
/// supplies: a phase beside it lifts it past the rails at the clock edges
const RISERS: [&str; 6] = ["dummy_gate", "vdd", "trackb", "vss", "track", "late"];
const RISER_PITCH: Nm = 800;
/// how far a pin on a cell's bottom edge drops before its via to second metal
const DROP: Nm = 600;
/// how far the bias supply wire runs into the bias cell's own
const OVERLAP: Nm = 1_000;

/// A terminal of a channel or a wire to the bottom edge: net, x and the y it starts at.
type Terminal = (String, Nm, Nm);

/// One half as drawn on the left: the sampler at the input edge, the follower inward of
/// its hold capacitor, and the risers beside the clock driver. Its nets carry the
/// sampler's names (`in`, `hold`, `gate`) and `out` until the half is placed.
struct Half {
    layout: Layout,
    bottom: Vec<Terminal>,
    top: Vec<Terminal>,
    outputs: Vec<Terminal>,
}

impl Half {
    fn mirrored(mut self, axis: Nm) -> Half {
        self.layout.mirror_x(axis);
        for list in [&mut self.bottom, &mut self.top, &mut self.outputs] {
            for terminal in list.iter_mut() {
                terminal.1 = 2 * axis - terminal.1;
            }
        }
        self
    }
}

/// Where the shared parts sit, in the block's coordinates.
struct Frame {
    follower_x: Nm,
    risers: [Nm; 6],
    clock: (Nm, Nm),
}

impl Frame {
    fn riser(&self, net: &str) -> Nm {
        self.risers[RISERS.iter().position(|n| *n == net).unwrap()]
    }
}

fn pin(layout: &Layout, cell: &str, net: &str) -> Result<Rect, DrawError> {
    layout.pin_rect(net).ok_or_else(|| DrawError(format!("{cell} has no {net} pin")))
}

/// A pin on a cell's bottom edge taken down on third metal to a via onto second metal.
fn drop(layout: &mut Layout, kit: &Kit, pin: Rect, net: &str) -> Result<Terminal, DrawError> {
    let grid = kit.rules.grid;
    let x = snap_down(pin.center().0, grid);
    let y = pin.y0 - DROP;
    let [_, landing] = via(layout, kit, Layer::Met2, x, y, [Along::Y, Along::X], net)?;
    let width = landing.width().min(pin.width());
    layout.add_net(Layer::Met3, Rect::new(x - width / 2, landing.y0, x - width / 2 + width, pin.y1), net);
    Ok((net.to_string(), x, y))
}

fn half(kit: &Kit, sampler: &Layout, follower: &Layout, clock: &Layout, frame: &Frame) -> Result<Half, DrawError> {
    let grid = kit.rules.grid;
    let met4 = kit.metal(Layer::Met4);
    let mut layout = Layout::new();
    let (mut bottom, mut top, mut outputs) = (Vec::new(), Vec::new(), Vec::new());
    layout.merge(sampler, 0, 0);
    layout.merge(follower, frame.follower_x, 0);
    let at_follower = |r: Rect| r.translate(frame.follower_x, 0);
    let at_clock = |r: Rect| r.translate(frame.clock.0, frame.clock.1);

    // hold: fourth metal from the capacitor's top plate to the follower's gate
    let plate = pin(sampler, "sampler", "hold")?;
    let gate = at_follower(pin(follower, "source_follower", "hold")?);
    let via3 = kit.via_above(Layer::Met3);
    let strap = snap_up((via3.size + 2 * via3.above.0).max(met4.width), 2 * grid);
    let x = snap_down(gate.center().0, grid);
    let y = snap_down(gate.center().1, grid);
    let run_y = y.clamp(plate.y0 + strap / 2, plate.y1 - strap / 2);
    via(&mut layout, kit, Layer::Met3, x, y, [Along::X, Along::X], "hold")?;
    layout.add_net(Layer::Met4, Rect::new(plate.x1 - strap, run_y - strap / 2, x + strap / 2, run_y + strap / 2), "hold");
    layout.add_net(Layer::Met4, Rect::new(x - strap / 2, run_y.min(y) - strap / 2, x + strap / 2, run_y.max(y) + strap / 2), "hold");

    // sampler phases and supply from the vias already under its pins
    for net in ["vdd", "track", "trackb", "late"] {
        let area = pin(sampler, "sampler", net)?;
        let cut = sampler
            .on(Layer::Via2)
            .filter(|s| s.net.as_deref() == Some(net) && area.contains(&s.rect))
            .map(|s| s.rect)
            .min_by_key(|r| (r.y0, r.x0))
            .ok_or_else(|| DrawError(format!("the sampler's {net} pin has no via below it")))?;
        let (cx, cy) = cut.center();
        bottom.push((net.to_string(), cx, cy));
    }

    // sampler ground from the hold capacitor's bottom-plate tab
    let tab = pin(sampler, "sampler", "vss")?;
    let via2 = kit.via_above(Layer::Met2);
    let x = snap_down(tab.center().0, grid);
    let y = snap_up(tab.y0 + via2.size / 2 + via2.above.1 + grid, grid);
    via(&mut layout, kit, Layer::Met2, x, y, [Along::Y, Along::X], "vss")?;
    bottom.push(("vss".into(), x, y));

    // the boost plate and the cross device's gate, joined across the block in the channel
    for net in ["plate", "cross"] {
        bottom.push(drop(&mut layout, kit, pin(sampler, "sampler", net)?, net)?);
    }

    // follower pins
    for net in ["bias", "vss"] {
        bottom.push(drop(&mut layout, kit, at_follower(pin(follower, "source_follower", net)?), net)?);
    }
    outputs.push(drop(&mut layout, kit, at_follower(pin(follower, "source_follower", "out")?), "out")?);
    let supply = at_follower(pin(follower, "source_follower", "vdd")?);
    top.push(("vdd".into(), snap_down(supply.center().0, grid), snap_down(supply.center().1, grid)));
    let dummy = pin(sampler, "sampler", "dummy_gate")?;
    top.push(("dummy_gate".into(), snap_down(dummy.center().0, grid), snap_down(dummy.center().1, grid)));

    // the clock driver's phase wires out to their risers, each run to the middle of the
    // clock driver's own wire, so that the mirrored half reaches it too where the clock
    // driver's wires are not symmetric about the centre line
    for net in ["late", "track", "trackb", "dummy_gate"] {
        let wire = at_clock(pin(clock, "clock_driver", net)?);
        let x = frame.riser(net);
        let y = snap_down(wire.center().1, grid);
        let [_, landing] = via(&mut layout, kit, Layer::Met2, x, y, [Along::Y, Along::X], net)?;
        layout.add_net(Layer::Met3, Rect::new(landing.x0, wire.y0, wire.center().0, wire.y1), net);
        if net == "dummy_gate" {
            top.push((net.into(), x, y));
        } else {
            bottom.push((net.into(), x, y));
        }
    }

    // the clock driver's rings out to the supply risers
    for net in ["vss", "vdd"] {
        let ring = at_clock(pin(clock, "clock_driver", net)?);
        let x = frame.riser(net);
        let y = snap_down(ring.center().1, grid);
        let [landing, _] = via(&mut layout, kit, Layer::Met1, x, y, [Along::X, Along::Y], net)?;
        layout.add_net(Layer::Met1, Rect::new(landing.x0, ring.y0, ring.center().0, ring.y1), net);
        bottom.push((net.into(), x, y));
        if net == "vdd" {
            via(&mut layout, kit, Layer::Met2, x, y, [Along::Y, Along::X], net)?;
            top.push((net.into(), x, y));
        }
    }

    layout.label("gate", Layer::Met3, pin(sampler, "sampler", "gate")?);
    layout.label("hold", kit.mim.upper, plate);
    Ok(Half { layout, bottom, top, outputs })
}

fn clear_of(layout: &Layout, layer: Layer, rect: Rect, net: &str, space: Nm) -> Result<(), DrawError> {
    let near = rect.grow(space);
    match layout.on(layer).find(|s| s.net.as_deref() != Some(net) && s.rect.overlaps(&near)) {
        Some(other) => Err(DrawError(format!(
            "the {net} wire at x = {} comes within {space} nm of {}",
            rect.center().0,
            other.net.as_deref().unwrap_or("an unnamed shape")
        ))),
        None => Ok(()),
    }
}

/// The halves mirror about the centre line, with the clock driver on it over the bias
/// mirror. Phases, supplies and the bias run in a channel under the row; the dummy gate
/// level and the supply in a channel over it. Inputs leave on the side edges, outputs
/// and `ibias` on the bottom edge and `clk` on the top edge.
fn draw(cell: &TrackHold, kit: &Kit) -> Result<Layout, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let gap = snap_up(2 * r.mim_to_unrelated_metal, grid);
    let positive = cell.positive.layout(kit)?;
    let negative = cell.negative.layout(kit)?;
    let follower = cell.follower.layout(kit)?;
    let bias = cell.bias.layout(kit)?;
    let clock = cell.clock.layout(kit)?;
    let bbox = |layout: &Layout| layout.bbox().ok_or_else(|| DrawError("a child cell is empty".into()));
    let (sampler_box, follower_box, bias_box, clock_box) = (bbox(&positive)?.union(&bbox(&negative)?), bbox(&follower)?, bbox(&bias)?, bbox(&clock)?);

    // floorplan of the left half and the centre column
    let follower_x = snap_up(sampler_box.x1 + gap, grid);
    let first = follower_x + follower_box.x1 + gap;
    let risers: [Nm; 6] = std::array::from_fn(|i| first + i as Nm * RISER_PITCH);
    let column = risers[5] + gap;
    let width = clock_box.x1.max(bias_box.x1);
    let axis = snap_down(column + width / 2, grid);
    let clock_at = (snap_down(axis - clock_box.x1 / 2, grid), snap_up(bias_box.y1 + gap, grid));
    let bias_at = (snap_down(axis - bias_box.x1 / 2, grid), 0);
    let frame = Frame { follower_x, risers, clock: clock_at };

    let left = half(kit, &positive, &follower, &clock, &frame)?;
    let right = half(kit, &negative, &follower, &clock, &frame)?.mirrored(axis);
    let mut layout = Layout::new();
    let mut bottom = Channel::new(Layer::Met2, -(DROP + gap / 2), false);
    let mut top_stubs = Vec::new();
    let mut outputs = Vec::new();
    for (mut side, names) in [
        (left, [("in", "inp"), ("hold", "holdp"), ("gate", "gatep"), ("out", "outp"), ("plate", "platep"), ("cross", "platen")]),
        (right, [("in", "inn"), ("hold", "holdn"), ("gate", "gaten"), ("out", "outn"), ("plate", "platen"), ("cross", "platep")]),
    ] {
        side.layout.rename(&names);
        let rename = |net: &str| names.iter().find(|(from, _)| *from == net).map_or(net.to_string(), |(_, to)| to.to_string());
        layout.merge(&side.layout, 0, 0);
        layout.labels.extend(side.layout.labels.iter().cloned());
        for (net, x, from) in side.bottom {
            bottom.stub(&rename(&net), x, from);
        }
        top_stubs.extend(side.top.into_iter().map(|(net, x, from)| (rename(&net), x, from)));
        outputs.extend(side.outputs.into_iter().map(|(net, x, from)| (rename(&net), x, from)));
    }
    // inputs widened out to the side edges
    let edge = |sampler: &Layout| -> Result<Rect, DrawError> {
        let input = pin(sampler, "sampler", "in")?;
        Ok(Rect::new(sampler_box.x0, input.y0, input.x1, input.y1))
    };
    let inputs = [("inp", edge(&positive)?), ("inn", edge(&negative)?.mirror_x(axis))];
    for (net, rect) in inputs {
        layout.add_net(Layer::Met2, rect, net);
    }

    // centre column
    layout.merge(&clock, clock_at.0, clock_at.1);
    layout.merge(&bias, bias_at.0, bias_at.1);
    let at_bias = |r: Rect| r.translate(bias_at.0, bias_at.1);
    for net in ["bias", "vss"] {
        let (net, x, from) = drop(&mut layout, kit, at_bias(pin(&bias, "bias", net)?), net)?;
        bottom.stub(&net, x, from);
    }
    outputs.push(drop(&mut layout, kit, at_bias(pin(&bias, "bias", "ibias")?), "ibias")?);

    // the bias mirror's supply across to the left vdd riser
    let supply = at_bias(pin(&bias, "bias", "vdd")?);
    let x = frame.riser("vdd");
    let y = snap_down(supply.center().1, grid);
    let [_, landing] = via(&mut layout, kit, Layer::Met2, x, y, [Along::Y, Along::X], "vdd")?;
    layout.add_net(Layer::Met3, Rect::new(landing.x0, supply.y0, supply.x0 + supply.width().min(OVERLAP), supply.y1), "vdd");

    // channels, with trackb between the supplies and the bias beside ground; the boost
    // plates outermost, each the whole width of the block
    bottom.order(&["track", "late", "vdd", "trackb", "vss", "bias", "platep", "platen"]);
    let low = route_channel(&mut layout, kit, &bottom)?;
    let roof = [sampler_box.y1 + r.mim_to_unrelated_metal, follower_box.y1, clock_at.1 + clock_box.y1]
        .into_iter()
        .max()
        .unwrap();
    let mut over = Channel::new(Layer::Met3, snap_up(roof + gap, grid), true);
    for (net, x, from) in &top_stubs {
        over.stub(net, *x, *from);
    }
    let high = route_channel(&mut layout, kit, &over)?;
    let track_of = |tracks: &[Track], net: &str| {
        tracks
            .iter()
            .find(|t| t.net == net)
            .map(|t| t.rect)
            .ok_or_else(|| DrawError(format!("no channel track for {net}")))
    };

    // outputs and ibias straight down to the bottom edge
    let wiring = Wiring::of(kit, Layer::Met2)?;
    let floor = snap_down(low.iter().map(|t| t.rect.y0).min().unwrap() - gap, grid);
    let mut pins = Vec::new();
    for (net, x, from) in &outputs {
        let wire = Rect::new(x - wiring.stub / 2, floor, x - wiring.stub / 2 + wiring.stub, from + wiring.stub_end);
        clear_of(&layout, Layer::Met2, wire, net, wiring.stub_space)?;
        layout.add_net(Layer::Met2, wire, net);
        pins.push((net.clone(), Layer::Met2, Rect::new(wire.x0, floor, wire.x1, floor + gap)));
    }

    // clock straight up to the top edge
    let clk = pin(&clock, "clock_driver", "clk")?.translate(clock_at.0, clock_at.1);
    let ceiling = snap_up(high.iter().map(|t| t.rect.y1).max().unwrap() + gap, grid);
    let wire = Rect::new(clk.x0, clk.y0, clk.x1, ceiling);
    clear_of(&layout, Layer::Met3, wire, "clk", kit.metal(Layer::Met3).space)?;
    layout.add_net(Layer::Met3, wire, "clk");
    pins.push(("clk".into(), Layer::Met3, Rect::new(wire.x0, ceiling - gap, wire.x1, ceiling)));

    // pins in port order, and the labelled nets
    for (net, rect) in inputs {
        layout.pin(net, Layer::Met2, rect);
    }
    for net in ["outp", "outn", "clk", "ibias"] {
        let (_, layer, rect) = pins.iter().find(|p| p.0 == net).unwrap();
        layout.pin(net, *layer, *rect);
    }
    layout.pin("vdd", Layer::Met3, track_of(&low, "vdd")?);
    layout.pin("vss", Layer::Met3, track_of(&low, "vss")?);
    layout.label("dummy_gate", Layer::Met3, pin(&clock, "clock_driver", "dummy_gate")?.translate(clock_at.0, clock_at.1));
    layout.normalize();
    Ok(layout)
}
