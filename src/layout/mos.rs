use super::draw::{meet_area, DrawError};
use super::geometry::{cut_count, cut_positions, snap_down, snap_up, Layout, Rect};
use crate::kit::{Kit, Layer, MosKind, Nm};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosSpec {
    pub kind: MosKind,
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

#[derive(Clone, Debug)]
pub struct MosNets {
    pub gate: String,
    pub source: String,
    pub drain: String,
}

/// The drawn device core and the metal it is reached on.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub layout: Layout,
    /// first metal joining every gate, below the diffusion
    pub gate: Rect,
    /// first metal joining the sources, above the diffusion; none when source and drain are one net
    pub source: Option<Rect>,
    /// second metal joining the drains (every column when source and drain are one net)
    pub drain: Rect,
}

pub fn check_mos(kit: &Kit, spec: &MosSpec) -> Result<(), DrawError> {
    let device = kit.mos(spec.kind);
    let grid = kit.rules.grid;
    if spec.fingers == 0 {
        return Err(DrawError(format!("{}: at least one finger is needed", device.model)));
    }
    if spec.finger_width < device.min_finger_width {
        return Err(DrawError(format!(
            "{}: finger width {} nm is below the kit minimum of {} nm",
            device.model, spec.finger_width, device.min_finger_width
        )));
    }
    if spec.length < device.min_length {
        return Err(DrawError(format!(
            "{}: length {} nm is below the kit minimum of {} nm",
            device.model, spec.length, device.min_length
        )));
    }
    if spec.finger_width % grid != 0 || spec.length % grid != 0 {
        return Err(DrawError(format!(
            "{}: width {} nm and length {} nm must lie on the {} nm grid",
            device.model, spec.finger_width, spec.length, grid
        )));
    }
    Ok(())
}

/// A multi-finger transistor: diffusion along x, gates along y, sources on the even
/// columns. Gates are joined below the diffusion, sources above it on first metal, and
/// drains through vias on a second-metal bus across the middle of the diffusion.
pub fn draw_mos(kit: &Kit, spec: &MosSpec, nets: &MosNets) -> Result<MosLayout, DrawError> {
    draw(kit, spec, nets, false)
}

/// As `draw_mos`, with each drain's first metal cut down to one contact under its via,
/// so that no first metal of the drain runs beside the sources along the fingers. The
/// drains then gather on the local layer, which suits a switch whose drain must see
/// little of its source.
pub fn draw_mos_quiet_drain(kit: &Kit, spec: &MosSpec, nets: &MosNets) -> Result<MosLayout, DrawError> {
    if nets.source == nets.drain {
        return Err(DrawError("a quiet drain needs a source of another net".into()));
    }
    draw(kit, spec, nets, true)
}

fn draw(kit: &Kit, spec: &MosSpec, nets: &MosNets, quiet_drain: bool) -> Result<MosLayout, DrawError> {
    check_mos(kit, spec)?;
    let r = &kit.rules;
    let grid = r.grid;
    let w = spec.finger_width;
    let l = spec.length;
    let nf = spec.fingers as Nm;
    let cut = r.diff_contact;
    let mcon = r.metal_contact;
    let via = kit.via_above(Layer::Met1);
    let met1 = kit.metal(Layer::Met1);
    let met2 = kit.metal(Layer::Met2);
    let mut layout = Layout::new();

    // diffusion and gates
    let between = 2 * r.contact_to_gate + cut.size;
    let end = r.diff_extension.max(r.contact_to_gate + cut.size + cut.below.0);
    let pitch = l + between;
    let diff = Rect::new(0, 0, 2 * end + nf * l + (nf - 1) * between, w);
    layout.add(Layer::Diff, diff);
    let gate_x = |i: Nm| end + i * pitch;

    let contact_top = -r.poly_contact_to_diff;
    let contact_bottom = contact_top - cut.size;
    let bar = Rect::new(
        gate_x(0) + l / 2 - cut.size / 2 - cut.below.0.max(50),
        contact_bottom - cut.above.1,
        gate_x(nf - 1) + l / 2 - cut.size / 2 + cut.size + cut.below.0.max(50),
        contact_top + cut.above.1,
    );
    let bar = Rect::new(bar.x0.min(gate_x(0)), bar.y0, bar.x1.max(gate_x(nf - 1) + l), bar.y1);
    layout.add_net(Layer::Poly, bar, &nets.gate);
    let mut gate_contacts = Vec::new();
    for i in 0..nf {
        layout.add_net(Layer::Poly, Rect::new(gate_x(i), bar.y1 - grid, gate_x(i) + l, w + r.gate_extension), &nets.gate);
        let cx = snap_down(gate_x(i) + l / 2 - cut.size / 2, grid);
        let contact = Rect::new(cx, contact_bottom, cx + cut.size, contact_top);
        layout.add_net(Layer::Contact, contact, &nets.gate);
        layout.add_net(Layer::LocalContact, contact, &nets.gate);
        gate_contacts.push(contact);
    }
    let first = gate_contacts[0];
    let last = *gate_contacts.last().unwrap();
    let span = first.union(&last);
    layout.add(Layer::PolyContactImplant, span.grow(r.poly_contact_implant_enclosure));
    let local_bar = meet_area(span.grow_xy(cut.above.1, 0), r.local.min_area, grid);
    layout.add_net(Layer::Local, local_bar, &nets.gate);
    let gate_metal = meet_area(span.grow_xy(mcon.above.1, mcon.above.0), met1.min_area, grid);
    layout.add_net(Layer::Met1, gate_metal, &nets.gate);

    // source and drain columns
    let usable = w - 2 * cut.below.1;
    let count = cut_count(usable, cut.size, cut.space);
    if count == 0 {
        return Err(DrawError(format!("finger width {w} nm leaves no room for a contact")));
    }
    let ys = cut_positions(cut.below.1, usable, cut.size, cut.space, count, grid);
    let cut_span = (ys[0], *ys.last().unwrap() + cut.size);
    let mcons = cut_count(cut_span.1 - cut_span.0, mcon.size, mcon.space);
    let mys = cut_positions(cut_span.0, cut_span.1 - cut_span.0, mcon.size, mcon.space, mcons, grid);
    let stripe_width = (mcon.size + 2 * mcon.above.0).max(via.size + 2 * via.below.0);
    let middle = snap_down(w / 2, grid);
    let via_rect = Rect::centered(0, middle, via.size, via.size);
    let one_net = nets.source == nets.drain;

    let low = snap_down((mys[0] - mcon.above.1).min(middle - via.size / 2 - via.below.1), grid);
    let high = snap_up((*mys.last().unwrap() + mcon.size + mcon.above.1).max(middle + via.size / 2 + via.below.1), grid);
    let mut stripes = Vec::new();
    for j in 0..=nf {
        let x = if j == 0 { end - r.contact_to_gate - cut.size } else { gate_x(j - 1) + l + r.contact_to_gate };
        let net = if j % 2 == 0 { &nets.source } else { &nets.drain };
        for &y in &ys {
            layout.add_net(Layer::Contact, Rect::new(x, y, x + cut.size, y + cut.size), net);
        }
        let local = Rect::new(x, cut_span.0 - r.local_contact_end, x + cut.size, cut_span.1 + r.local_contact_end);
        layout.add_net(Layer::Local, meet_area(local, r.local.min_area, grid), net);
        let cx = x + cut.size / 2;
        if quiet_drain && j % 2 == 1 {
            // one contact stacked under the via, and a pad that holds both
            let contact = Rect::new(x, middle - mcon.size / 2, x + mcon.size, middle - mcon.size / 2 + mcon.size);
            layout.add_net(Layer::LocalContact, contact, net);
            let half = (mcon.size / 2 + mcon.above.1).max(via.size / 2 + via.below.1);
            let pad = Rect::new(cx - stripe_width / 2, snap_down(middle - half, grid), cx - stripe_width / 2 + stripe_width, snap_up(middle + half, grid));
            stripes.push((j, cx, meet_area(pad, met1.min_area, grid), net.clone()));
            continue;
        }
        for &y in &mys {
            layout.add_net(Layer::LocalContact, Rect::new(x, y, x + mcon.size, y + mcon.size), net);
        }
        let stripe = Rect::new(cx - stripe_width / 2, low, cx - stripe_width / 2 + stripe_width, high);
        stripes.push((j, cx, stripe, net.clone()));
    }

    let on_met2 = |j: Nm| one_net || j % 2 == 1;
    // the source bus clears a full drain stripe, quiet or not, so it never crosses the fingers
    let drain_top = stripes.iter().filter(|s| on_met2(s.0)).map(|s| s.2.y1).max().unwrap().max(high);
    let source_bus = if one_net {
        None
    } else {
        let y0 = snap_up(drain_top + met1.space, grid);
        let xs: Vec<_> = stripes.iter().filter(|s| s.0 % 2 == 0).map(|s| s.2).collect();
        let x0 = xs.iter().map(|s| s.x0).min().unwrap();
        let x1 = xs.iter().map(|s| s.x1).max().unwrap();
        Some(Rect::new(x0, y0, x1, y0 + 2 * met1.width + 10))
    };

    let mut bus_x = (Nm::MAX, Nm::MIN);
    for (j, cx, stripe, net) in &stripes {
        if on_met2(*j) {
            layout.add_net(Layer::Met1, stripe.clone(), net);
            let v = via_rect.translate(*cx, 0);
            layout.add_net(Layer::Via1, v, net);
            bus_x = (bus_x.0.min(v.x0 - via.above.1), bus_x.1.max(v.x1 + via.above.1));
        } else {
            let bus = source_bus.unwrap();
            layout.add_net(Layer::Met1, Rect::new(stripe.x0, stripe.y0, stripe.x1, bus.y1), net);
        }
    }
    if let Some(bus) = source_bus {
        layout.add_net(Layer::Met1, bus, &nets.source);
    }
    let bus_height = (via.size + 2 * via.above.0).max(met2.width);
    let drain = Rect::new(bus_x.0, middle - bus_height / 2, bus_x.1, middle - bus_height / 2 + bus_height);
    layout.add_net(Layer::Met2, drain, &nets.drain);

    Ok(MosLayout {
        layout,
        gate: gate_metal,
        source: source_bus,
        drain,
    })
}
