use super::draw::DrawError;
use super::geometry::{snap_up, Layout, Rect};
use crate::kit::{Kit, Layer, Nm};

/// The axis along which a metal takes the wider of its two via enclosures.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Along {
    X,
    Y,
}

fn enclosed(size: Nm, enclosure: (Nm, Nm), along: Along, x: Nm, y: Nm) -> Rect {
    let long = size + 2 * enclosure.1;
    let short = size + 2 * enclosure.0;
    match along {
        Along::X => Rect::centered(x, y, long, short),
        Along::Y => Rect::centered(x, y, short, long),
    }
}

/// One cut of the via above `lower`, centred on (x, y), and the least metal around it
/// below and above. Returns the two metal rectangles, lower first.
pub fn via(layout: &mut Layout, kit: &Kit, lower: Layer, x: Nm, y: Nm, along: [Along; 2], net: &str) -> Result<[Rect; 2], DrawError> {
    let index = lower
        .metal_index()
        .filter(|&i| i < kit.rules.metals.len())
        .ok_or_else(|| DrawError(format!("no via above {lower:?}")))?;
    let rule = kit.via_above(lower);
    let cut = Rect::centered(x, y, rule.size, rule.size);
    let grid = kit.rules.grid;
    if cut.x0.rem_euclid(grid) != 0 || cut.y0.rem_euclid(grid) != 0 {
        return Err(DrawError(format!("a {:?} at ({x}, {y}) is off the {grid} nm grid", rule.cut)));
    }
    layout.add_net(rule.cut, cut, net);
    let below = enclosed(rule.size, rule.below, along[0], x, y);
    let above = enclosed(rule.size, rule.above, along[1], x, y);
    layout.add_net(lower, below, net);
    layout.add_net(Layer::metal(index + 1), above, net);
    Ok([below, above])
}

/// Where a terminal's vertical wire starts: its centre x and the y it leaves the device at.
#[derive(Clone, Debug, PartialEq)]
pub struct Stub {
    pub net: String,
    pub x: Nm,
    pub from: Nm,
}

/// A band of horizontal tracks beside a row of devices. Stubs run across it on `wire` and
/// the tracks lie on the metal above, stacked away from the row starting at `edge`.
#[derive(Clone, Debug)]
pub struct Channel {
    pub wire: Layer,
    pub edge: Nm,
    pub upward: bool,
    pub stubs: Vec<Stub>,
    /// x spans that a net's track must also cover, such as a trunk or a cell side
    pub reach: Vec<(String, Nm, Nm)>,
    /// a net that takes the track farthest from the row, alone
    pub outer: Option<String>,
    /// nets that take the tracks nearest the row, one each and in this order
    pub order: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    pub rect: Rect,
}

impl Channel {
    pub fn new(wire: Layer, edge: Nm, upward: bool) -> Channel {
        Channel {
            wire,
            edge,
            upward,
            stubs: Vec::new(),
            reach: Vec::new(),
            outer: None,
            order: Vec::new(),
        }
    }

    /// Gives these nets the tracks nearest the row in this order, so that a quiet net can
    /// be placed between two that switch.
    pub fn order(&mut self, nets: &[&str]) {
        self.order = nets.iter().map(|n| n.to_string()).collect();
    }

    pub fn stub(&mut self, net: &str, x: Nm, from: Nm) {
        self.stubs.push(Stub { net: net.to_string(), x, from });
    }

    pub fn reach(&mut self, net: &str, x0: Nm, x1: Nm) {
        self.reach.push((net.to_string(), x0.min(x1), x0.max(x1)));
    }

    pub fn has(&self, net: &str) -> bool {
        self.stubs.iter().any(|s| s.net == net)
    }
}

/// Widths of the wires a channel draws on `wire` and the metal above it.
#[derive(Clone, Copy, Debug)]
pub struct Wiring {
    pub track: Layer,
    /// stub and trunk width, which holds a via to the track
    pub stub: Nm,
    pub track_height: Nm,
    /// how far a track runs past a via centre, and a stub past a track centre
    pub track_end: Nm,
    pub stub_end: Nm,
    pub stub_space: Nm,
    pub track_space: Nm,
}

impl Wiring {
    pub fn of(kit: &Kit, wire: Layer) -> Result<Wiring, DrawError> {
        let index = wire
            .metal_index()
            .filter(|&i| i < kit.rules.metals.len())
            .ok_or_else(|| DrawError(format!("no track layer above {wire:?}")))?;
        let track = Layer::metal(index + 1);
        let via = kit.via_above(wire);
        Ok(Wiring {
            track,
            stub: (via.size + 2 * via.below.0).max(kit.metal(wire).width),
            track_height: (via.size + 2 * via.above.0).max(kit.metal(track).width),
            track_end: via.size / 2 + via.above.1,
            stub_end: via.size / 2 + via.below.1,
            stub_space: kit.metal(wire).space,
            track_space: kit.metal(track).space,
        })
    }

    pub fn track_pitch(&self) -> Nm {
        self.track_height + self.track_space
    }
}

/// Draw a channel: one track a net where their spans overlap, first fit from the left,
/// a stub from every terminal to its net's track and a via where they meet.
pub fn route_channel(layout: &mut Layout, kit: &Kit, channel: &Channel) -> Result<Vec<Track>, DrawError> {
    let w = Wiring::of(kit, channel.wire)?;
    let grid = kit.rules.grid;
    let min_area = kit.metal(w.track).min_area;

    // each net's span, in order of first mention
    let mut spans: Vec<(String, Nm, Nm)> = Vec::new();
    let mut widen = |net: &str, x0: Nm, x1: Nm| match spans.iter_mut().find(|s| s.0 == net) {
        Some(span) => {
            span.1 = span.1.min(x0);
            span.2 = span.2.max(x1);
        }
        None => spans.push((net.to_string(), x0, x1)),
    };
    for stub in &channel.stubs {
        widen(&stub.net, stub.x - w.track_end, stub.x + w.track_end);
    }
    for (net, x0, x1) in &channel.reach {
        widen(net, *x0, *x1);
    }
    for span in &mut spans {
        let need = snap_up((min_area + w.track_height - 1) / w.track_height, 2 * grid);
        if span.2 - span.1 < need {
            let grow = snap_up((need - (span.2 - span.1)) / 2, grid);
            span.1 -= grow;
            span.2 += grow;
        }
    }

    // ordered nets first, then pack by the left edge, the outer net last and alone
    let mut slot = vec![0usize; spans.len()];
    let mut ends: Vec<Nm> = Vec::new();
    for (k, net) in channel.order.iter().enumerate() {
        let i = spans
            .iter()
            .position(|s| &s.0 == net)
            .ok_or_else(|| DrawError(format!("the ordered net {net} has no terminal in the channel")))?;
        slot[i] = k;
    }
    let reserved = channel.order.len();
    let mut order: Vec<usize> = (0..spans.len())
        .filter(|&i| Some(&spans[i].0) != channel.outer.as_ref() && !channel.order.contains(&spans[i].0))
        .collect();
    order.sort_by_key(|&i| spans[i].1);
    for &i in &order {
        let free = ends.iter().position(|&end| end + w.track_space <= spans[i].1);
        let k = match free {
            Some(k) => k,
            None => {
                ends.push(Nm::MIN / 2);
                ends.len() - 1
            }
        };
        ends[k] = spans[i].2;
        slot[i] = reserved + k;
    }
    if let Some(outer) = &channel.outer {
        match spans.iter().position(|s| &s.0 == outer) {
            Some(i) => slot[i] = reserved + ends.len(),
            None => return Err(DrawError(format!("the outer net {outer} has no terminal in the channel"))),
        }
    }

    let centre = |k: usize| {
        let offset = k as Nm * w.track_pitch() + w.track_height / 2;
        if channel.upward {
            channel.edge + offset
        } else {
            channel.edge - offset
        }
    };
    let mut tracks = Vec::new();
    for (i, (net, x0, x1)) in spans.iter().enumerate() {
        let y = centre(slot[i]);
        let rect = Rect::new(*x0, y - w.track_height / 2, *x1, y - w.track_height / 2 + w.track_height);
        layout.add_net(w.track, rect, net);
        tracks.push(Track { net: net.clone(), rect });
    }

    let mut wires: Vec<(String, Rect)> = Vec::new();
    for stub in &channel.stubs {
        let i = spans.iter().position(|s| s.0 == stub.net).unwrap();
        let y = centre(slot[i]);
        let (y0, y1) = if channel.upward { (stub.from, y + w.stub_end) } else { (y - w.stub_end, stub.from) };
        let beyond = if channel.upward { stub.from > y - w.stub_end } else { stub.from < y + w.stub_end };
        if beyond {
            return Err(DrawError(format!("the {} terminal at x = {} starts beyond its track", stub.net, stub.x)));
        }
        let rect = Rect::new(stub.x - w.stub / 2, y0, stub.x - w.stub / 2 + w.stub, y1);
        layout.add_net(channel.wire, rect, &stub.net);
        via(layout, kit, channel.wire, stub.x, y, [Along::Y, Along::X], &stub.net)?;
        wires.push((stub.net.clone(), rect));
    }
    for (a, (net_a, rect_a)) in wires.iter().enumerate() {
        for (net_b, rect_b) in &wires[a + 1..] {
            if net_a != net_b && rect_a.grow(w.stub_space).overlaps(rect_b) {
                return Err(DrawError(format!("stubs of {net_a} and {net_b} come within {} nm", w.stub_space)));
            }
        }
    }
    Ok(tracks)
}

/// A vertical wire on `wire` at x through tracks of one net on the metal above, with a
/// via on each.
pub fn trunk(layout: &mut Layout, kit: &Kit, wire: Layer, x: Nm, tracks: &[Rect], net: &str) -> Result<Rect, DrawError> {
    let w = Wiring::of(kit, wire)?;
    if tracks.is_empty() {
        return Err(DrawError(format!("a trunk of {net} needs a track")));
    }
    for track in tracks {
        if track.x0 > x - w.track_end || track.x1 < x + w.track_end {
            return Err(DrawError(format!("a track of {net} does not reach its trunk at x = {x}")));
        }
    }
    let low = tracks.iter().map(|t| t.center().1).min().unwrap();
    let high = tracks.iter().map(|t| t.center().1).max().unwrap();
    let rect = Rect::new(x - w.stub / 2, low - w.stub_end, x - w.stub / 2 + w.stub, high + w.stub_end);
    layout.add_net(wire, rect, net);
    for track in tracks {
        via(layout, kit, wire, x, track.center().1, [Along::Y, Along::X], net)?;
    }
    Ok(rect)
}
