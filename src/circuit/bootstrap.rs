use super::{mim_instances, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MimPlates, Layer, MosKind, Nm};
use crate::layout::{
    draw_mim_plates, draw_mos, route_channel, snap_down, snap_up, tap_ring, trunk, via, Along, Channel, DrawError, Layout, MosNets,
    Rect, Stub, Track, Wiring,
};

/// nets joined by a vertical trunk left of the rows, the first one nearest
const TRUNKS: [&str; 4] = ["gate", "turn", "track", "vdd"];

/// The switch gate driver of one half: in track the boost capacitor sits between the input
/// and the switch gate, in hold it charges to the supply while the gate is pulled down.
#[derive(Clone, Debug, PartialEq)]
pub struct Bootstrap {
    pub boost: f64,
    pub turn_on: MosSize,
    pub charge_top: MosSize,
    pub release: MosSize,
    pub start: MosSize,
    pub input_side: MosSize,
    pub charge_bottom: MosSize,
    pub cascode: MosSize,
    pub pull_down: MosSize,
}

impl Bootstrap {
    pub fn from_design(design: &Design) -> Bootstrap {
        let b = &design.bootstrap;
        Bootstrap {
            boost: design.boost_capacitance(),
            turn_on: MosSize::from(&b.turn_on),
            charge_top: MosSize::from(&b.charge_top),
            release: MosSize::from(&b.release),
            start: MosSize::from(&b.start),
            input_side: MosSize::from(&b.input_side),
            charge_bottom: MosSize::from(&b.charge_bottom),
            cascode: MosSize::from(&b.cascode),
            pull_down: MosSize::from(&b.pull_down),
        }
    }

    pub fn boost_plates(&self, kit: &Kit) -> MimPlates {
        kit.mim.plates(self.boost, kit.rules.grid)
    }
}

impl Cell for Bootstrap {
    fn name(&self) -> &str {
        "bootstrap"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("in", Direction::Input, PortUse::Analog),
            Port::new("gate", Direction::Output, PortUse::Signal),
            Port::new("bottom", Direction::Output, PortUse::Analog),
            Port::new("track", Direction::Input, PortUse::Signal),
            Port::new("trackb", Direction::Input, PortUse::Signal),
            Port::new("late", Direction::Input, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = Vec::new();
        // boosted plate and its p devices, their well on the plate
        instances.extend(mos_instances(kit, "xturn_on", &self.turn_on, "gate", "turn", "top", "top")?);
        instances.extend(mos_instances(kit, "xcharge_top", &self.charge_top, "top", "gate", "vdd", "top")?);
        instances.extend(mos_instances(kit, "xrelease", &self.release, "turn", "track", "vdd", "vdd")?);

        // lower plate
        instances.extend(mos_instances(kit, "xstart", &self.start, "turn", "track", "bottom", "vss")?);
        instances.extend(mos_instances(kit, "xinput_side", &self.input_side, "bottom", "gate", "in", "vss")?);
        instances.extend(mos_instances(kit, "xcharge_bottom", &self.charge_bottom, "bottom", "late", "vss", "vss")?);

        // gate pull-down, cascoded because the gate rises above the supply
        instances.extend(mos_instances(kit, "xcascode", &self.cascode, "gate", "vdd", "pull", "vss")?);
        instances.extend(mos_instances(kit, "xpull_down", &self.pull_down, "pull", "trackb", "vss", "vss")?);

        instances.extend(mim_instances(kit, "xboost", "top", "bottom", self.boost_plates(kit))?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        draw(self, kit)
    }
}

#[derive(Clone, Copy, PartialEq)]
enum Column {
    First,
    Last,
}

struct Device<'a> {
    size: &'a MosSize,
    gate: &'a str,
    source: &'a str,
    drain: &'a str,
    /// the source column that gets a stub, or none where the ring strap alone carries the source
    source_stub: Option<Column>,
    drain_stub: Column,
    /// source strapped to the ring
    tied: bool,
}

impl<'a> Device<'a> {
    fn new(size: &'a MosSize, drain: &'a str, gate: &'a str, source: &'a str) -> Device<'a> {
        Device { size, gate, source, drain, source_stub: Some(Column::First), drain_stub: Column::First, tied: false }
    }

    fn source_at(mut self, column: Option<Column>) -> Self {
        self.source_stub = column;
        self
    }

    fn drain_at(mut self, column: Column) -> Self {
        self.drain_stub = column;
        self
    }

    fn tied(mut self) -> Self {
        self.tied = true;
        self
    }
}

/// Devices side by side in one tap ring, and where their terminals leave it: sources and
/// drains upward, gates downward.
struct Group {
    layout: Layout,
    ring: [Rect; 4],
    upper: Vec<Stub>,
    lower: Vec<Stub>,
}

impl Group {
    fn translate(&mut self, dx: Nm, dy: Nm) {
        self.layout.translate(dx, dy);
        for side in &mut self.ring {
            *side = side.translate(dx, dy);
        }
        for stub in self.upper.iter_mut().chain(self.lower.iter_mut()) {
            stub.x += dx;
            stub.from += dy;
        }
    }

    fn bbox(&self) -> Rect {
        self.layout.bbox().unwrap()
    }
}

fn group(kit: &Kit, kind: MosKind, body: &str, devices: &[Device]) -> Result<Group, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let via1 = kit.via_above(Layer::Met1);
    let mut layout = Layout::new();
    let mut upper = Vec::new();
    let mut lower = Vec::new();
    let mut tied = Vec::new();
    let mut x = 0;
    for device in devices {
        let spec = device.size.spec(kit)?;
        let nets = MosNets { gate: device.gate.into(), source: device.source.into(), drain: device.drain.into() };
        let mos = draw_mos(kit, &spec, &nets)?;
        layout.merge(&mos.layout, x, 0);

        // column centres, counted from the drain vias
        let pitch = spec.length + 2 * r.contact_to_gate + r.diff_contact.size;
        let mut drains: Vec<Nm> = mos.layout.on(Layer::Via1).map(|s| s.rect.center().0 + x).collect();
        drains.sort();
        if drains.is_empty() {
            return Err(DrawError(format!("{}: the drain has no via", device.drain)));
        }
        let first_source = drains[0] - pitch;
        let last_source = first_source + 2 * pitch * (spec.fingers as Nm / 2);

        // gate via on a pad level with the top of the gate bar
        let gate = mos.gate.translate(x, 0);
        let gate_x = snap_down(gate.center().0, grid);
        let gate_y = gate.y1 - via1.size / 2 - via1.below.0;
        via(&mut layout, kit, Layer::Met1, gate_x, gate_y, [Along::X, Along::Y], device.gate)?;
        lower.push(Stub { net: device.gate.into(), x: gate_x, from: gate_y + via1.size / 2 + via1.above.1 });

        let drain_x = match device.drain_stub {
            Column::First => drains[0],
            Column::Last => *drains.last().unwrap(),
        };
        upper.push(Stub { net: device.drain.into(), x: drain_x, from: mos.drain.y0 });

        let source = mos
            .source
            .ok_or_else(|| DrawError(format!("{}: source and drain are one net", device.source)))?
            .translate(x, 0);
        if let Some(column) = device.source_stub {
            let source_x = if column == Column::First { first_source } else { last_source };
            let source_y = snap_down(source.center().1, grid);
            via(&mut layout, kit, Layer::Met1, source_x, source_y, [Along::X, Along::Y], device.source)?;
            upper.push(Stub { net: device.source.into(), x: source_x, from: source_y - via1.size / 2 - via1.above.1 });
        }
        if device.tied {
            tied.push((source, device.source));
        }
        x += mos.layout.bbox_of(&[Layer::Diff]).unwrap().width() + r.diff_space;
    }
    let ring = tap_ring(&mut layout, kit, kind, body)?;
    for (source, net) in tied {
        layout.add_net(Layer::Met1, Rect::new(source.x0, source.y0, source.x1, ring[1].y1), net);
    }
    Ok(Group { layout, ring, upper, lower })
}

fn channel(edge: Nm, upward: bool, stubs: &[Stub]) -> Channel {
    let mut channel = Channel::new(Layer::Met2, edge, upward);
    channel.stubs = stubs.to_vec();
    channel
}

fn track<'a>(tracks: &'a [Track], net: &str) -> Result<&'a Rect, DrawError> {
    tracks
        .iter()
        .find(|t| t.net == net)
        .map(|t| &t.rect)
        .ok_or_else(|| DrawError(format!("bootstrap: no track of {net}")))
}

/// Two rows with the routing channels between and beside them, and the boost capacitor
/// to the right. The n row sits at the bottom with its gates facing down. The p row is
/// mirrored above it, so every source and drain meets in the middle.
fn draw(cell: &Bootstrap, kit: &Kit) -> Result<Layout, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;
    let wiring = Wiring::of(kit, Layer::Met2)?;
    let via3 = kit.via_above(Layer::Met3);

    // rows
    let mut n = group(
        kit,
        MosKind::N,
        "vss",
        &[
            Device::new(&cell.input_side, "bottom", "gate", "in"),
            Device::new(&cell.cascode, "gate", "vdd", "pull").source_at(Some(Column::Last)),
            Device::new(&cell.pull_down, "pull", "trackb", "vss").source_at(None).tied(),
            Device::new(&cell.start, "turn", "track", "bottom"),
            Device::new(&cell.charge_bottom, "bottom", "late", "vss").source_at(None).drain_at(Column::Last).tied(),
        ],
    )?;
    let mut boosted = group(
        kit,
        MosKind::P,
        "top",
        &[
            Device::new(&cell.turn_on, "gate", "turn", "top").source_at(Some(Column::Last)).tied(),
            Device::new(&cell.charge_top, "top", "gate", "vdd").drain_at(Column::Last),
        ],
    )?;
    let mut release = group(kit, MosKind::P, "vdd", &[Device::new(&cell.release, "turn", "track", "vdd").tied()])?;
    let n_box = n.bbox();
    n.translate(-n_box.x0, 0);
    let boosted_box = boosted.bbox();
    boosted.translate(-boosted_box.x0, 0);
    let well = |g: &Group| g.layout.bbox_of(&[Layer::NWell]).unwrap();
    let dx = well(&boosted).x1 + kit.rules.well_space - well(&release).x0;
    release.translate(dx, 0);

    // trunks left of every second-metal shape of the rows
    let groups = [&n, &boosted, &release];
    let stubs: Vec<&Stub> = groups.iter().flat_map(|g| g.upper.iter().chain(g.lower.iter())).collect();
    let stub_left = stubs.iter().map(|s| s.x - wiring.stub / 2).min().unwrap();
    let stub_right = stubs.iter().map(|s| s.x - wiring.stub / 2 + wiring.stub).max().unwrap();
    let metal_left = groups.iter().filter_map(|g| g.layout.bbox_of(&[Layer::Met2])).map(|b| b.x0).min().unwrap();
    let metal_right = groups.iter().filter_map(|g| g.layout.bbox_of(&[Layer::Met2])).map(|b| b.x1).max().unwrap();
    let left = snap_down(stub_left.min(metal_left) - wiring.stub_space - wiring.stub / 2, grid);
    let trunk_x = |k: usize| left - k as Nm * (wiring.stub + wiring.stub_space);
    let cell_left = trunk_x(TRUNKS.len() - 1) - wiring.track_end;
    let far_right = stub_right + wiring.track_end;

    let mut channels = [
        channel(n.ring[1].y1, true, &n.upper),
        channel(n.ring[0].y0, false, &n.lower),
        channel(boosted.ring[1].y1.max(release.ring[1].y1), true, &[boosted.upper.clone(), release.upper.clone()].concat()),
        channel(boosted.ring[0].y0.min(release.ring[0].y0), false, &[boosted.lower.clone(), release.lower.clone()].concat()),
    ];
    for channel in &mut channels {
        for (k, net) in TRUNKS.iter().enumerate() {
            if channel.has(net) {
                channel.reach(net, trunk_x(k) - wiring.track_end, trunk_x(k) + wiring.track_end);
            }
        }
    }
    // the plate nets reach past every other track, so that nothing shares their track to the right
    channels[0].reach("in", cell_left, cell_left);
    channels[0].reach("bottom", far_right, far_right);
    channels[2].reach("top", far_right, far_right);
    channels[3].outer = Some("gate".into());

    let mut layout = Layout::new();
    layout.merge(&n.layout, 0, 0);
    let n_upper = route_channel(&mut layout, kit, &channels[0])?;
    let n_lower = route_channel(&mut layout, kit, &channels[1])?;

    // the p rows, routed upright and then turned over onto the n row
    let mut p = Layout::new();
    p.merge(&boosted.layout, 0, 0);
    p.merge(&release.layout, 0, 0);
    let p_upper = route_channel(&mut p, kit, &channels[2])?;
    let p_lower = route_channel(&mut p, kit, &channels[3])?;
    p.mirror_y(0);
    let n_top = n_upper.iter().map(|t| t.rect.y1).max().unwrap_or(channels[0].edge);
    let p_bottom = p_upper.iter().map(|t| t.rect.mirror_y(0).y0).min().unwrap_or(-channels[2].edge);
    let diff_top = n.layout.bbox_of(&[Layer::Diff]).unwrap().y1;
    let well_bottom = p.bbox_of(&[Layer::NWell]).unwrap().y0;
    let dy = snap_up((n_top + wiring.track_space - p_bottom).max(diff_top + r.ndiff_to_well - well_bottom), grid);
    layout.merge(&p, 0, dy);
    let turn = |tracks: Vec<Track>| -> Vec<Track> {
        tracks
            .into_iter()
            .map(|t| Track { net: t.net, rect: t.rect.mirror_y(0).translate(0, dy) })
            .collect()
    };
    let p_upper = turn(p_upper);
    let p_lower = turn(p_lower);
    let all: Vec<&Track> = n_upper.iter().chain(&n_lower).chain(&p_upper).chain(&p_lower).collect();

    for (k, net) in TRUNKS.iter().enumerate() {
        let rects: Vec<Rect> = all.iter().filter(|t| t.net == *net).map(|t| t.rect).collect();
        trunk(&mut layout, kit, Layer::Met2, trunk_x(k), &rects, net)?;
    }

    // ground spine on the right of the rows, from the n ring up past the top channel
    let ring = n.ring[3];
    let spine_x = snap_up((metal_right.max(stub_right) + wiring.stub_space + wiring.stub / 2).max(ring.center().0), grid);
    let bridge_y = snap_down(ring.center().1, grid);
    via(&mut layout, kit, Layer::Met1, spine_x, bridge_y, [Along::Y, Along::Y], "vss")?;
    let via1 = kit.via_above(Layer::Met1);
    if spine_x > ring.center().0 {
        let half = via1.size / 2 + via1.below.1;
        layout.add_net(Layer::Met1, Rect::new(ring.x0, bridge_y - half, spine_x, bridge_y + half), "vss");
    }
    let top_edge = all.iter().map(|t| t.rect.y1).max().unwrap();
    let spine = Rect::new(
        spine_x - wiring.stub / 2,
        bridge_y - via1.size / 2 - via1.above.1,
        spine_x - wiring.stub / 2 + wiring.stub,
        top_edge,
    );
    layout.add_net(Layer::Met2, spine, "vss");

    // boost capacitor right of every track but its own two
    let top = *track(&p_upper, "top")?;
    let bottom = *track(&n_upper, "bottom")?;
    let others = all
        .iter()
        .filter(|t| t.net != "top" && t.net != "bottom")
        .map(|t| t.rect.x1)
        .max()
        .unwrap();
    let rows_right = layout.bbox().unwrap().x1;
    let landing = via3.size + 2 * via3.below.1;
    let tab_x = snap_up(
        (others + kit.rules.wide_metal_space)
            .max(top.x1 + landing + kit.rules.wide_metal_space)
            .max(bottom.x1 + kit.rules.wide_metal_space)
            .max(spine.x1 + wiring.stub_space)
            .max(rows_right),
        grid,
    );
    let mim = draw_mim_plates(kit, cell.boost_plates(kit), "top", "bottom")?;
    let tab = mim.bottom;

    // centred between its two tracks, kept below the top channel, and always with the tab
    // across the bottom track
    let centre = (top.center().1 + bottom.center().1) / 2;
    let mut mim_y = centre - (tab.y0 + tab.y1) / 2;
    mim_y = mim_y.min(top_edge - tab.y1);
    mim_y = mim_y.min(bottom.y0 - tab.y0).max(bottom.y1 - tab.y1);
    let mim_y = snap_down(mim_y, grid);
    let mim_x = tab_x - tab.x0;
    layout.merge(&mim.layout, mim_x, mim_y);
    let tab = tab.translate(mim_x, mim_y);
    let plate = mim.top.translate(mim_x, mim_y);
    layout.add_net(Layer::Met3, Rect::new(bottom.x1 - wiring.track_height, bottom.y0, tab.x0 + wiring.track_height, bottom.y1), "bottom");

    // boosted plate: the track runs to a via under the top-plate metal strap
    let via_x = tab.x0 - kit.rules.wide_metal_space - landing / 2;
    let via_y = top.center().1;
    layout.add_net(Layer::Met3, Rect::new(top.x1 - wiring.track_height, top.y0, via_x + landing / 2, top.y1), "top");
    let [_, landing4] = via(&mut layout, kit, Layer::Met3, via_x, via_y, [Along::X, Along::X], "top")?;
    let strap = Rect::new(landing4.x0, landing4.y0, plate.x0 + wiring.track_height, landing4.y1);
    layout.add_net(Layer::Met4, strap, "top");
    if strap.y1 <= plate.y0 || strap.y0 >= plate.y1 {
        let column = Rect::new(plate.x0, strap.y0.min(plate.y0), plate.x0 + wiring.track_height, strap.y1.max(plate.y1));
        layout.add_net(Layer::Met4, column, "top");
    }

    layout.pin("in", Layer::Met3, *track(&n_upper, "in")?);
    layout.pin("gate", Layer::Met3, *track(&p_lower, "gate")?);
    layout.pin("bottom", Layer::Met3, tab);
    layout.pin("track", Layer::Met3, *track(&n_lower, "track")?);
    layout.pin("trackb", Layer::Met3, *track(&n_lower, "trackb")?);
    layout.pin("late", Layer::Met3, *track(&n_lower, "late")?);
    layout.pin("vdd", Layer::Met3, *track(&n_lower, "vdd")?);
    layout.pin("vss", Layer::Met2, spine);
    layout.normalize();
    Ok(layout)
}
