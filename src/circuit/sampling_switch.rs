use super::{mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind};
use crate::layout::{draw_mos, draw_mos_quiet_drain, tap_ring, DrawError, Layer, Layout, MosNets, Rect};

/// The sampling transistor from `in` to `hold`, and the dummy with source and drain on
/// `hold`, each gate on its own pin.
#[derive(Clone, Debug, PartialEq)]
pub struct SamplingSwitch {
    pub switch: MosSize,
    pub dummy: MosSize,
}

impl SamplingSwitch {
    pub fn from_design(design: &Design) -> SamplingSwitch {
        SamplingSwitch {
            switch: MosSize::from(&design.switch),
            dummy: MosSize::from(&design.dummy),
        }
    }
}

impl Cell for SamplingSwitch {
    fn name(&self) -> &str {
        "sampling_switch"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("in", Direction::Input, PortUse::Analog),
            Port::new("hold", Direction::Output, PortUse::Analog),
            Port::new("gate", Direction::Input, PortUse::Signal),
            Port::new("dummy_gate", Direction::Input, PortUse::Signal),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = mos_instances(kit, "xswitch", &self.switch, "hold", "gate", "in", "vss")?;
        instances.extend(mos_instances(kit, "xdummy", &self.dummy, "hold", "dummy_gate", "hold", "vss")?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        // the hold side drawn quiet: its input-to-hold wiring sets the feedthrough
        let switch = draw_mos_quiet_drain(
            kit,
            &self.switch.spec(kit)?,
            &MosNets { gate: "gate".into(), source: "in".into(), drain: "hold".into() },
        )?;
        let dummy = draw_mos(
            kit,
            &self.dummy.spec(kit)?,
            &MosNets { gate: "dummy_gate".into(), source: "hold".into(), drain: "hold".into() },
        )?;

        // dummy to the right with its hold bus level with the switch's, the bus carried across
        let mut layout = Layout::new();
        layout.merge(&switch.layout, 0, 0);
        let left = switch.layout.bbox().unwrap();
        let right = dummy.layout.bbox().unwrap();
        let dx = left.x1 + 2 * kit.rules.diff_space - right.x0;
        let grid = kit.rules.grid;
        let offset = (switch.drain.y0 + switch.drain.y1) - (dummy.drain.y0 + dummy.drain.y1);
        let dy = (offset / 2).div_euclid(grid) * grid;
        layout.merge(&dummy.layout, dx, dy);
        let far = dummy.drain.translate(dx, dy);
        let hold = Rect::new(
            switch.drain.x0,
            switch.drain.y0.max(far.y0),
            far.x1,
            switch.drain.y1.min(far.y1),
        );
        if hold.height() < kit.metal(Layer::Met2).width {
            return Err(DrawError("switch and dummy hold buses do not line up".into()));
        }
        layout.add_net(Layer::Met2, hold, "hold");

        let ring = tap_ring(&mut layout, kit, MosKind::N, "vss")?;
        layout.pin("in", Layer::Met1, switch.source.expect("switch source bus"));
        layout.pin("hold", Layer::Met2, hold);
        layout.pin("gate", Layer::Met1, switch.gate);
        layout.pin("dummy_gate", Layer::Met1, dummy.gate.translate(dx, dy));
        layout.pin("vss", Layer::Met1, ring[0]);
        layout.normalize();
        Ok(layout)
    }
}
