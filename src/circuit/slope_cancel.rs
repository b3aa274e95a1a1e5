use super::{mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind};
use crate::layout::{draw_mos, tap_ring, DrawError, Layer, Layout, MosNets};

/// The cross device of one half: an NMOS held below threshold with source and drain on
/// `hold` and its gate on `cross`, the other half's boost plate. The plate falls by the
/// other half's input as the switch turns off, so the charge it gives back to this hold
/// node follows the other input and takes out the part of the step that follows this one.
#[derive(Clone, Debug, PartialEq)]
pub struct SlopeCancel {
    pub device: MosSize,
}

impl SlopeCancel {
    pub fn from_design(design: &Design) -> SlopeCancel {
        SlopeCancel {
            device: MosSize::from(&design.cross),
        }
    }
}

impl Cell for SlopeCancel {
    fn name(&self) -> &str {
        "slope_cancel"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("hold", Direction::Inout, PortUse::Analog),
            Port::new("cross", Direction::Input, PortUse::Analog),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        Ok(Subcircuit::of(self, mos_instances(kit, "xcross", &self.device, "hold", "cross", "hold", "vss")?))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        let mos = draw_mos(
            kit,
            &self.device.spec(kit)?,
            &MosNets { gate: "cross".into(), source: "hold".into(), drain: "hold".into() },
        )?;
        let mut layout = mos.layout;
        let ring = tap_ring(&mut layout, kit, MosKind::N, "vss")?;
        layout.pin("hold", Layer::Met2, mos.drain);
        layout.pin("cross", Layer::Met1, mos.gate);
        layout.pin("vss", Layer::Met1, ring[0]);
        layout.normalize();
        Ok(layout)
    }
}
