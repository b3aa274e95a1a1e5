use super::{mim_instances, Cell, Design, Direction, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MimPlates};
use crate::layout::{draw_mim_plates, DrawError, Layout};

/// The MIM hold capacitor, top plate on `hold`.
#[derive(Clone, Debug, PartialEq)]
pub struct HoldCapacitor {
    pub capacitance: f64,
}

impl HoldCapacitor {
    pub fn from_design(design: &Design) -> HoldCapacitor {
        HoldCapacitor {
            capacitance: design.hold_capacitance(),
        }
    }

    pub fn plates(&self, kit: &Kit) -> MimPlates {
        kit.mim.plates(self.capacitance, kit.rules.grid)
    }
}

impl Cell for HoldCapacitor {
    fn name(&self) -> &str {
        "hold_capacitor"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("hold", Direction::Inout, PortUse::Analog),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        Ok(Subcircuit::of(self, mim_instances(kit, "xhold", "hold", "vss", self.plates(kit))?))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        // top plate on the upper metal, so the hold node sees the smaller parasitic
        let mim = draw_mim_plates(kit, self.plates(kit), "hold", "vss")?;
        let mut layout = mim.layout;
        layout.pin("hold", kit.mim.upper, mim.top);
        layout.pin("vss", kit.mim.lower, mim.bottom);
        layout.normalize();
        Ok(layout)
    }
}
