use super::{mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, Layer, MosKind, Nm};
use crate::layout::{
    edge_pin, gate_pads, pin_pitch, reach_drains, row_count, rows, snap_down, snap_up, spine, tap_ring, tap_ring_across, tie_sources, DrawError, Edge, Layout, MosNets,
    Rect, Rows,
};
use crate::sizing::{fold_width, mirror_ratio, Transistor, FOLLOWER_FINGER};

/// The mirror input for `ibias`: an n diode sinks the reference current, an n device of
/// the same size draws it again from a p diode, and the p diode's gate is the `bias` of
/// the followers' p sinks, each the diode's width times the mirror ratio (`mirror_ratio`).
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub input: MosSize,
    pub fold: MosSize,
    pub diode: MosSize,
}

impl Bias {
    pub fn from_design(kit: &Kit, design: &Design) -> Bias {
        let sink = &design.sink;
        let sized = |kind: MosKind, width: f64| {
            MosSize::from(&Transistor::drawn(kind, width, sink.length as f64 / 1000.0, FOLLOWER_FINGER, kit.rules.grid))
        };
        let diode = sized(sink.kind, sink.width_um() / mirror_ratio(sink.width_um()));
        let fold = sized(MosKind::N, fold_width(sink.width_um(), kit.nmos.min_finger_width as f64 / 1000.0));
        Bias { input: fold, fold, diode }
    }

    /// Rows of the p diode and the tap rows across them.
    pub fn diode_rows(&self, kit: &Kit) -> Result<(usize, usize), DrawError> {
        let (_, _, n_length) = n_pair(self, kit)?;
        let diode = diode_stack(self, kit, n_length)?;
        Ok((diode.gates.len(), diode.taps.len()))
    }
}

/// The p diode in as many rows as keep it no longer than the n pair below.
fn diode_stack(cell: &Bias, kit: &Kit, n_length: Nm) -> Result<Rows, DrawError> {
    let nets = MosNets { gate: "bias".into(), source: "vdd".into(), drain: "bias".into() };
    let spec = cell.diode.spec(kit)?;
    rows(kit, &spec, row_count(kit, &spec, &nets, n_length)?, &nets)
}

/// The input and fold rows side by side, and the length of their diffusion.
fn n_pair(cell: &Bias, kit: &Kit) -> Result<(Rows, Rows, Nm), DrawError> {
    let r = &kit.rules;
    let input_nets = MosNets { gate: "ibias".into(), source: "vss".into(), drain: "ibias".into() };
    let fold_nets = MosNets { gate: "ibias".into(), source: "vss".into(), drain: "bias".into() };
    let input = rows(kit, &cell.input.spec(kit)?, 1, &input_nets)?;
    let mut fold = rows(kit, &cell.fold.spec(kit)?, 1, &fold_nets)?;
    let input_diff = input.layout.bbox_of(&[Layer::Diff]).unwrap();
    fold.translate(input_diff.x1 + 2 * r.diff_space, 0);
    let n_length = fold.layout.bbox_of(&[Layer::Diff]).unwrap().x1 - input_diff.x0;
    Ok((input, fold, n_length))
}

impl Cell for Bias {
    fn name(&self) -> &str {
        "bias"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("ibias", Direction::Input, PortUse::Analog),
            Port::new("bias", Direction::Output, PortUse::Analog),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        if self.diode.kind != MosKind::P {
            return Err(DrawError("bias: only the fold to p sinks is drawn".into()));
        }
        let mut instances = mos_instances(kit, "xinput", &self.input, "ibias", "ibias", "vss", "vss")?;
        instances.extend(mos_instances(kit, "xfold", &self.fold, "bias", "ibias", "vss", "vss")?);
        instances.extend(mos_instances(kit, "xdiode", &self.diode, "bias", "bias", "vdd", "vdd")?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        if self.diode.kind != MosKind::P || self.input.kind != MosKind::N || self.fold.kind != MosKind::N {
            return Err(DrawError("bias: only the fold to p sinks is drawn".into()));
        }
        draw(self, kit).map_err(|e| DrawError(format!("bias: {e}")))
    }
}

/// The input and fold devices side by side in one ring on `vss`, the p diode above them in
/// its ring on `vdd`, in as many rows as keep it no longer than the n pair. `ibias` rises on
/// the input's first drain column, `bias` on one spine at the right end of both blocks.
fn draw(cell: &Bias, kit: &Kit) -> Result<Layout, DrawError> {
    let r = &kit.rules;
    let grid = r.grid;

    // n pair
    let (input, fold, n_length) = n_pair(cell, kit)?;
    let (input_gate, fold_gate) = (input.gates[0], fold.gates[0]);
    if (input_gate.y0, input_gate.y1) != (fold_gate.y0, fold_gate.y1) {
        return Err(DrawError("the input and fold gate bars do not line up".into()));
    }

    // p diode rows
    let diode = diode_stack(cell, kit, n_length)?;
    let ibias_x = input.first_drain;
    let bias_x = fold.last_drain.max(diode.last_drain).max(snap_up(ibias_x + 2 * pin_pitch(kit), grid));

    let mut lower = Layout::new();
    lower.merge(&input.layout, 0, 0);
    lower.merge(&fold.layout, 0, 0);
    lower.add_net(Layer::Met1, Rect::new(input_gate.x0, input_gate.y0, fold_gate.x1, input_gate.y1), "ibias");
    gate_pads(&mut lower, kit, &input.gates, ibias_x, "ibias")?;
    reach_drains(&mut lower, kit, &fold.drains, bias_x, "bias");
    let ring = tap_ring(&mut lower, kit, MosKind::N, "vss")?;
    tie_sources(&mut lower, &[input.sources.clone(), fold.sources.clone()].concat(), &ring, "vss");
    let pin_y = ring[0].center().1;
    spine(&mut lower, kit, ibias_x, pin_y, input.drains[0].center().1, "ibias");
    let n_top = lower.bbox().unwrap().y1;

    let mut upper = Layout::new();
    upper.merge(&diode.layout, 0, 0);
    let pads = gate_pads(&mut upper, kit, &diode.gates, bias_x, "bias")?;
    reach_drains(&mut upper, kit, &diode.drains, bias_x, "bias");
    let mut upper_ring = tap_ring_across(&mut upper, kit, MosKind::P, "vdd", &diode.taps)?;
    tie_sources(&mut upper, &diode.sources, &upper_ring, "vdd");
    let dy = snap_up(n_top + r.ndiff_to_well - upper.bbox_of(&[Layer::NWell]).unwrap().y0, grid);
    upper.translate(0, dy);
    for side in &mut upper_ring {
        *side = side.translate(0, dy);
    }

    let mut layout = Layout::new();
    layout.merge(&lower, 0, 0);
    layout.merge(&upper, 0, 0);
    // up past the last gate pad and the last drain bus, whichever is higher
    let diode_top = pads.iter().copied().chain(diode.drains.iter().map(|d| d.center().1)).max().unwrap();
    spine(&mut layout, kit, bias_x, pin_y, diode_top + dy, "bias");

    let bbox = layout.bbox().unwrap();
    edge_pin(&mut layout, kit, Layer::Met2, ibias_x, pin_y, Edge::Bottom, bbox.y0, "ibias")?;
    edge_pin(&mut layout, kit, Layer::Met2, bias_x, pin_y, Edge::Bottom, bbox.y0, "bias")?;
    let top = upper_ring[1];
    edge_pin(&mut layout, kit, Layer::Met1, snap_down(top.center().0, grid), top.center().1, Edge::Top, bbox.y1, "vdd")?;
    edge_pin(&mut layout, kit, Layer::Met1, snap_down((ibias_x + bias_x) / 2, grid), pin_y, Edge::Bottom, bbox.y0, "vss")?;
    layout.normalize();
    Ok(layout)
}
