use super::{mim_instances, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MimPlates, MosKind, Nm};
use crate::layout::{
    draw_mim_plates, draw_mos, snap_down, snap_up, tap_ring, via_between, via_stack, DrawError, Layer, Layout, MosLayout, MosNets, Rect,
};

/// One inverter, n and p widths in nm, both at the kit's least length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Inverter {
    pub n: Nm,
    pub p: Nm,
}

/// first stage, the track and trackb drivers, the delay stages and the nor
pub const INPUT_STAGE: Inverter = Inverter { n: 1_000, p: 2_000 };
pub const PHASE_STAGE: Inverter = Inverter { n: 2_000, p: 4_000 };
pub const TRACKB_STAGE: Inverter = Inverter { n: 4_000, p: 8_000 };
/// a minimum stage let its neighbours' gate-drain coupling lift its output past the
/// supply at slow_cold_low, and the last one the nor's
pub const DELAY_STAGE: Inverter = INPUT_STAGE;
pub const DELAY_STAGES: usize = 4;
pub const NOR_STAGE: Inverter = Inverter { n: 2_000, p: 4_000 };
pub const RESET_WIDTH: Nm = 420;
/// widest finger of the clock devices
pub const CLOCK_FINGER: Nm = 2_000;

/// The three phases of both halves from the one clock: `track` (high in track), `trackb`,
/// and `late`, which rises after the delay stages once the switches are off and falls as
/// soon as `track` rises. `late` lifts the dummy gates to V_DH through a capacitive divider,
/// which a reset device holds at ground in track.
#[derive(Clone, Debug, PartialEq)]
pub struct ClockDriver {
    pub couple: f64,
    pub ground: f64,
}

impl ClockDriver {
    pub fn from_design(design: &Design) -> ClockDriver {
        ClockDriver {
            couple: design.dummy_couple_ff * 1e-15,
            ground: design.dummy_ground_ff * 1e-15,
        }
    }

    pub fn size(kit: &Kit, kind: MosKind, width: Nm) -> MosSize {
        MosSize::split(kind, width, kit.mos(kind).min_length, CLOCK_FINGER)
    }

    /// The capacitors' plates, coupling then ground.
    pub fn plates(&self, kit: &Kit) -> (MimPlates, MimPlates) {
        let grid = kit.rules.grid;
        (kit.mim.plates(self.couple, grid), kit.mim.plates(self.ground, grid))
    }
}

fn inverter(kit: &Kit, name: &str, stage: Inverter, input: &str, output: &str) -> Result<Vec<super::Instance>, DrawError> {
    let mut instances = mos_instances(kit, &format!("x{name}_n"), &ClockDriver::size(kit, MosKind::N, stage.n), output, input, "vss", "vss")?;
    instances.extend(mos_instances(kit, &format!("x{name}_p"), &ClockDriver::size(kit, MosKind::P, stage.p), output, input, "vdd", "vdd")?);
    Ok(instances)
}

impl Cell for ClockDriver {
    fn name(&self) -> &str {
        "clock_driver"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("clk", Direction::Input, PortUse::Signal),
            Port::new("track", Direction::Output, PortUse::Signal),
            Port::new("trackb", Direction::Output, PortUse::Signal),
            Port::new("late", Direction::Output, PortUse::Signal),
            Port::new("dummy_gate", Direction::Output, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = Vec::new();

        // track and hold phases
        instances.extend(inverter(kit, "input", INPUT_STAGE, "clk", "clock_n")?);
        instances.extend(inverter(kit, "track", PHASE_STAGE, "clock_n", "track")?);
        instances.extend(inverter(kit, "trackb", TRACKB_STAGE, "track", "trackb")?);

        // delayed track
        let mut from = "track".to_string();
        for stage in 1..=DELAY_STAGES {
            let to = format!("delay{stage}");
            instances.extend(inverter(kit, &format!("delay{stage}"), DELAY_STAGE, &from, &to)?);
            from = to;
        }

        // late = nor(track, delayed track)
        let n = ClockDriver::size(kit, MosKind::N, NOR_STAGE.n);
        let p = ClockDriver::size(kit, MosKind::P, NOR_STAGE.p);
        instances.extend(mos_instances(kit, "xnor_track_n", &n, "late", "track", "vss", "vss")?);
        instances.extend(mos_instances(kit, "xnor_delay_n", &n, "late", &from, "vss", "vss")?);
        instances.extend(mos_instances(kit, "xnor_track_p", &p, "nor_mid", "track", "vdd", "vdd")?);
        instances.extend(mos_instances(kit, "xnor_delay_p", &p, "late", &from, "nor_mid", "vdd")?);

        // dummy gate divider and its reset
        let reset = ClockDriver::size(kit, MosKind::N, RESET_WIDTH);
        instances.extend(mos_instances(kit, "xreset", &reset, "dummy_gate", "track", "vss", "vss")?);
        let (couple, ground) = self.plates(kit);
        instances.extend(mim_instances(kit, "xcouple", "dummy_gate", "late", couple)?);
        instances.extend(mim_instances(kit, "xground", "dummy_gate", "vss", ground)?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        draw(self, kit).map_err(|e| DrawError(format!("clock_driver: {e}")))
    }
}

const NOR_MID: &str = "nor_mid";

/// nets on a track that runs the whole width, so that either half can reach them
const SPANNING: [&str; 4] = ["late", "dummy_gate", "track", "trackb"];
const TRACKS: usize = 7;

/// Channel track of a net, counted upward from the n row. The chain nets alternate
/// between two tracks, so that one stage's output never meets the next stage's input
/// on the same track. `clk` leaves the last one for the top edge.
fn track_of(net: &str) -> Option<usize> {
    match net {
        "late" => Some(0),
        "dummy_gate" => Some(1),
        "track" => Some(2),
        "trackb" => Some(3),
        "clock_n" => Some(4),
        "clk" => Some(6),
        _ => net.strip_prefix("delay").and_then(|stage| stage.parse::<usize>().ok()).map(|stage| 4 + stage % 2),
    }
}

struct Device {
    kind: MosKind,
    width: Nm,
    gate: String,
    drain: String,
    source: String,
}

impl Device {
    fn new(kind: MosKind, width: Nm, gate: &str, drain: &str, source: &str) -> Device {
        Device { kind, width, gate: gate.into(), drain: drain.into(), source: source.into() }
    }
}

/// The devices of the netlist as columns of an n device under a p device on one gate line.
fn columns() -> Vec<[Option<Device>; 2]> {
    let inverter = |stage: Inverter, input: &str, output: &str| {
        [
            Some(Device::new(MosKind::N, stage.n, input, output, "vss")),
            Some(Device::new(MosKind::P, stage.p, input, output, "vdd")),
        ]
    };
    let mut columns = vec![
        inverter(INPUT_STAGE, "clk", "clock_n"),
        inverter(PHASE_STAGE, "clock_n", "track"),
        inverter(TRACKB_STAGE, "track", "trackb"),
    ];
    let mut from = "track".to_string();
    for stage in 1..=DELAY_STAGES {
        let to = format!("delay{stage}");
        columns.push(inverter(DELAY_STAGE, &from, &to));
        from = to;
    }
    columns.push([
        Some(Device::new(MosKind::N, NOR_STAGE.n, "track", "late", "vss")),
        Some(Device::new(MosKind::P, NOR_STAGE.p, "track", NOR_MID, "vdd")),
    ]);
    columns.push([
        Some(Device::new(MosKind::N, NOR_STAGE.n, &from, "late", "vss")),
        Some(Device::new(MosKind::P, NOR_STAGE.p, &from, "late", NOR_MID)),
    ]);
    columns.push([Some(Device::new(MosKind::N, RESET_WIDTH, "track", "dummy_gate", "vss")), None]);
    columns
}

/// A device moved to its place in a row, with the via point on its gate and its buses.
struct Placed<'a> {
    column: usize,
    device: &'a Device,
    layout: Layout,
    pad: (Nm, Nm),
    drain: Rect,
    source: Rect,
}

impl Placed<'_> {
    fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        self.pad = (self.pad.0 + dx, self.pad.1 + dy);
        self.drain = self.drain.translate(dx, dy);
        self.source = self.source.translate(dx, dy);
    }
}

fn first_gate(mos: &MosLayout, net: &str) -> Result<Rect, DrawError> {
    mos.layout
        .on(Layer::Contact)
        .filter(|s| s.net.as_deref() == Some(net))
        .map(|s| s.rect)
        .min_by_key(|r| r.x0)
        .ok_or_else(|| DrawError(format!("no gate contact on {net}")))
}

/// The n row sits over the divider capacitors with its gates up, the p row above it with
/// its gates down, and a channel of third-metal tracks between them. Every column's gate
/// line and drains rise on second metal and drop a via onto their net's track.
fn draw(cell: &ClockDriver, kit: &Kit) -> Result<Layout, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let met1 = kit.metal(Layer::Met1);
    let met2 = kit.metal(Layer::Met2);
    let met3 = kit.metal(Layer::Met3);
    let met4 = kit.metal(Layer::Met4);
    let via1 = kit.via_above(Layer::Met1);
    let via2 = kit.via_above(Layer::Met2);
    let via3 = kit.via_above(Layer::Met3);

    // wires wide enough for one cut of every via they meet
    let even = |value: Nm| snap_up(value, 2 * grid);
    let riser = even((via1.size + 2 * via1.above.0).max(via2.size + 2 * via2.below.0).max(met2.width));
    let riser_end = (via1.size / 2 + via1.above.1).max(via2.size / 2 + via2.below.1);
    let track = even((via2.size + 2 * via2.above.0).max(via3.size + 2 * via3.below.0).max(met3.width));
    let track_end = (via2.size / 2 + via2.above.1).max(via3.size / 2 + via3.below.1);
    let pitch = track + met3.space;
    let strap = even((via3.size + 2 * via3.above.0).max(met4.width));
    let strap_end = via3.size / 2 + via3.above.1;
    let pad = (even(via1.size + 2 * via1.below.1), even(via1.size + 2 * via1.below.0));

    // columns left to right, each gate line clear of the drain riser before it
    let columns = columns();
    let mut rows: [Vec<Placed>; 2] = [Vec::new(), Vec::new()];
    let mut lines = Vec::new();
    let mut right: [Option<Nm>; 2] = [None, None];
    let mut last_riser: Option<Nm> = None;
    let mut nor_mid_x = None;
    for (index, column) in columns.iter().enumerate() {
        let mut drawn = Vec::new();
        for (row, device) in column.iter().enumerate() {
            if let Some(device) = device {
                let size = ClockDriver::size(kit, device.kind, device.width);
                let nets = MosNets { gate: device.gate.clone(), source: device.source.clone(), drain: device.drain.clone() };
                let mos = draw_mos(kit, &size.spec(kit)?, &nets)?;
                let gate = first_gate(&mos, &device.gate)?;
                drawn.push((row, device, mos, gate));
            }
        }
        let mut x = Nm::MIN;
        for (row, _, mos, gate) in &drawn {
            let reach = gate.center().0 - mos.layout.bbox().unwrap().x0;
            x = x.max(right[*row].map_or(reach, |edge| edge + r.diff_space + reach));
        }
        if let Some(edge) = last_riser {
            x = x.max(edge + met2.space + riser / 2);
        }
        let x = snap_up(x, grid);

        for (row, device, mos, gate) in drawn {
            let mut layout = mos.layout;
            let (mut gate, mut drain, mut source) = (gate, mos.drain, mos.source.expect("source bus"));
            if row == 0 {
                // n devices face their gates up, towards the channel
                layout.mirror_y(0);
                gate = gate.mirror_y(0);
                drain = drain.mirror_y(0);
                source = source.mirror_y(0);
            }
            let bbox = layout.bbox().unwrap();
            let mut placed = Placed { column: index, device, layout, pad: (gate.center().0, gate.center().1), drain, source };
            placed.translate(x - gate.center().0, 0);
            right[row] = Some(bbox.translate(x - gate.center().0, 0).x1);
            if device.drain == NOR_MID {
                // room for the via that takes nor_mid up to the next source bus
                let via_x = snap_up(placed.source.x1 + met1.space + pad.0 / 2, grid);
                right[row] = Some(via_x + pad.0 / 2);
                nor_mid_x = Some(via_x);
            }
            rows[row].push(placed);
        }
        last_riser = Some(x + riser / 2 + met2.space + riser);
        lines.push(x);
    }

    // n row with its p-tap ring
    let mut n_row = Layout::new();
    for placed in &rows[0] {
        n_row.merge(&placed.layout, 0, 0);
        n_row.add_net(Layer::Met1, Rect::centered(placed.pad.0, placed.pad.1, pad.0, pad.1), &placed.device.gate);
    }
    let n_ring = tap_ring(&mut n_row, kit, MosKind::N, "vss")?;
    for placed in &rows[0] {
        let bus = placed.source;
        n_row.add_net(Layer::Met1, bus.union(&Rect::new(bus.x0, n_ring[0].y0, bus.x1, n_ring[0].y1)), "vss");
    }

    // p row, nor_mid joined inside it
    let mut p_row = Layout::new();
    for placed in &rows[1] {
        p_row.merge(&placed.layout, 0, 0);
        p_row.add_net(Layer::Met1, Rect::centered(placed.pad.0, placed.pad.1, pad.0, pad.1), &placed.device.gate);
    }
    if let Some(via_x) = nor_mid_x {
        let from = rows[1].iter().find(|p| p.device.drain == NOR_MID).unwrap().drain;
        let to = rows[1]
            .iter()
            .find(|p| p.device.source == NOR_MID)
            .ok_or_else(|| DrawError("no p device takes its source from nor_mid".into()))?
            .source;
        let bus = Rect::new(via_x - pad.0 / 2, to.y0, to.x1, to.y1);
        let rise = Rect::new(via_x - riser / 2, from.y0, via_x + riser / 2, to.center().1 + riser_end);
        p_row.add_net(Layer::Met1, bus, NOR_MID);
        p_row.add_net(Layer::Met2, rise, NOR_MID);
        p_row.add_net(Layer::Met2, Rect::new(from.x0, from.y0, rise.x1, from.y1), NOR_MID);
        via_between(&mut p_row, kit, Layer::Met1, bus, rise, NOR_MID)?;
    }
    let mut p_ring = tap_ring(&mut p_row, kit, MosKind::P, "vdd")?;
    for placed in rows[1].iter().filter(|p| p.device.source == "vdd") {
        let bus = placed.source;
        p_row.add_net(Layer::Met1, bus.union(&Rect::new(bus.x0, p_ring[1].y0, bus.x1, p_ring[1].y1)), "vdd");
    }

    // p row above the channel
    let n_gate_y = rows[0].first().map(|p| p.pad.1).ok_or_else(|| DrawError("no n device".into()))?;
    let p_gate_y = rows[1].first().map(|p| p.pad.1).ok_or_else(|| DrawError("no p device".into()))?;
    let track_y = |index: usize| n_gate_y + (index as Nm + 1) * pitch;
    let n_top = n_row.bbox().unwrap().y1;
    let p_bottom = p_row.bbox().unwrap().y0;
    let dy = (track_y(TRACKS) - p_gate_y).max(n_top + r.ndiff_to_well - p_bottom);
    p_row.translate(0, dy);
    for placed in &mut rows[1] {
        placed.translate(0, dy);
    }
    for side in &mut p_ring {
        *side = side.translate(0, dy);
    }

    let mut layout = Layout::new();
    layout.merge(&n_row, 0, 0);
    layout.merge(&p_row, 0, 0);

    // risers across the channel: the gate line, then the drains beside it
    let mut risers: Vec<(String, Rect)> = Vec::new();
    for (index, &x) in lines.iter().enumerate() {
        let devices: Vec<&Placed> = rows
            .iter()
            .flat_map(|row| row.iter())
            .filter(|p| p.column == index)
            .collect();
        let gate = &devices[0].device.gate;
        if let Some(other) = devices.iter().find(|p| &p.device.gate != gate) {
            return Err(DrawError(format!("one gate line holds {gate} and {}", other.device.gate)));
        }
        let mut ys: Vec<Nm> = devices.iter().map(|p| p.pad.1).collect();
        ys.extend(track_of(gate).map(track_y));
        let gate_riser = span(x - riser / 2, riser, &ys, riser_end);
        layout.add_net(Layer::Met2, gate_riser, gate);
        for placed in &devices {
            let landing = Rect::centered(placed.pad.0, placed.pad.1, pad.0, pad.1);
            via_between(&mut layout, kit, Layer::Met1, landing, gate_riser, gate)?;
        }
        risers.push((gate.clone(), gate_riser));

        // nor_mid stays in the p row
        let drains: Vec<&&Placed> = devices.iter().filter(|p| p.device.drain != NOR_MID).collect();
        let Some(first) = drains.first() else { continue };
        let drain = &first.device.drain;
        if let Some(other) = drains.iter().find(|p| &p.device.drain != drain) {
            return Err(DrawError(format!("one drain riser holds {drain} and {}", other.device.drain)));
        }
        let mut ys: Vec<Nm> = drains.iter().map(|p| p.drain.center().1).collect();
        ys.extend(track_of(drain).map(track_y));
        let drain_riser = span(x + riser / 2 + met2.space, riser, &ys, riser_end);
        layout.add_net(Layer::Met2, drain_riser, drain);
        for placed in &drains {
            let bus = placed.drain;
            let joint = Rect::new(bus.x0.min(drain_riser.x0), bus.y0, bus.x1.max(drain_riser.x1), bus.y1);
            layout.add_net(Layer::Met2, joint, drain);
        }
        risers.push((drain.clone(), drain_riser));
    }

    // divider capacitors below the n row, coupling capacitor on the left
    let (couple_plates, ground_plates) = cell.plates(kit);
    let couple = draw_mim_plates(kit, couple_plates, "dummy_gate", "late")?;
    let ground = draw_mim_plates(kit, ground_plates, "dummy_gate", "vss")?;
    let n_box = n_row.bbox().unwrap();
    let left = n_box.union(&p_row.bbox().unwrap()).x0;
    let couple_under = couple.layout.bbox_of(&[Layer::Met3]).unwrap();
    let couple_plate = couple.layout.bbox_of(&[Layer::Mim]).unwrap();
    let couple_dx = left + track - couple.bottom.x0;
    let couple_dy = n_box.y0 - met3.space - couple_under.y1;
    let ground_under = ground.layout.bbox_of(&[Layer::Met3]).unwrap();
    let ground_x = (couple_plate.x1 + r.mim_to_unrelated_metal).max(couple_under.x1 + met3.space) + couple_dx;
    let ground_dx = ground_x - ground.bottom.x0;
    let ground_dy = couple_under.y1 + couple_dy - ground_under.y1;
    layout.merge(&couple.layout, couple_dx, couple_dy);
    layout.merge(&ground.layout, ground_dx, ground_dy);

    // late leaves the coupling capacitor's tab on its far side, clear of the plate
    let tab = couple.bottom.translate(couple_dx, couple_dy);
    layout.add_net(Layer::Met3, Rect::new(tab.x0 - track, tab.y0, tab.x0, track_y(0) + track / 2), "late");

    // ground capacitor's bottom plate down to the p-tap ring
    let tab = ground.bottom.translate(ground_dx, ground_dy);
    let region = Rect::new(tab.x0, snap_up(tab.y1 - tab.width() / 2, grid), tab.x1, tab.y1);
    via_stack(&mut layout, kit, Layer::Met1, Layer::Met3, region, "vss")?;
    let ring = n_ring[0];
    layout.add_net(Layer::Met1, Rect::new(region.x0, region.y0, region.x1, ring.y1), "vss");
    layout.add_net(Layer::Met1, Rect::new(region.x0.min(ring.x0), ring.y0, region.x1.max(ring.x1), ring.y1), "vss");

    // channel tracks
    let bbox = layout.bbox().unwrap();
    let mut wires: Vec<(String, Rect)> = Vec::new();
    let mut nets: Vec<&String> = risers.iter().map(|(net, _)| net).collect();
    nets.sort();
    nets.dedup();
    for net in nets {
        let Some(index) = track_of(net) else { continue };
        let y = track_y(index);
        let taps: Vec<Rect> = risers.iter().filter(|(n, _)| n == net).map(|(_, rect)| *rect).collect();
        let wire = if net == "clk" {
            let x = taps[0].center().0;
            Rect::new(x - track / 2, y - track_end, x + track / 2, bbox.y1)
        } else if SPANNING.contains(&net.as_str()) {
            Rect::new(bbox.x0, y - track / 2, bbox.x1, y + track / 2)
        } else {
            let x0 = taps.iter().map(|t| t.center().0).min().unwrap() - track_end;
            let x1 = taps.iter().map(|t| t.center().0).max().unwrap() + track_end;
            let least = snap_up((met3.min_area + track - 1) / track, 2 * grid);
            let grow = ((least - (x1 - x0)).max(0) + 1) / 2;
            Rect::new(snap_down(x0 - grow, grid), y - track / 2, snap_up(x1 + grow, grid), y + track / 2)
        };
        layout.add_net(Layer::Met3, wire, net);
        for tap in taps {
            via_between(&mut layout, kit, Layer::Met2, tap, wire, net)?;
        }
        wires.push((net.clone(), wire));
    }
    let wire = |net: &str| wires.iter().find(|(n, _)| n == net).map(|(_, w)| *w).ok_or_else(|| DrawError(format!("no track for {net}")));

    // top plates up to the dummy_gate track
    let dummy_gate = wire("dummy_gate")?;
    for (mim, dx, dy) in [(&couple, couple_dx, couple_dy), (&ground, ground_dx, ground_dy)] {
        let top = mim.top.translate(dx, dy);
        let x = snap_down(top.center().0, grid);
        let rise = Rect::new(x - strap / 2, top.y1 - strap, x + strap / 2, dummy_gate.center().1 + strap_end);
        layout.add_net(Layer::Met4, rise, "dummy_gate");
        via_between(&mut layout, kit, Layer::Met3, dummy_gate, rise, "dummy_gate")?;
    }

    for net in ["clk", "track", "trackb", "late", "dummy_gate"] {
        layout.pin(net, Layer::Met3, wire(net)?);
    }
    layout.pin("vdd", Layer::Met1, p_ring[1]);
    layout.pin("vss", Layer::Met1, n_ring[0]);
    layout.normalize();
    Ok(layout)
}

/// A vertical wire of `width` from `x0` over every height in `ys`, `end` past the last ones.
fn span(x0: Nm, width: Nm, ys: &[Nm], end: Nm) -> Rect {
    let low = ys.iter().copied().min().unwrap();
    let high = ys.iter().copied().max().unwrap();
    Rect::new(x0, low - end, x0 + width, high + end)
}
