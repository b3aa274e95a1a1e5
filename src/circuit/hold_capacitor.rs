use super::{mim_instance, Cell, Design, Direction, Port, PortUse, Subcircuit};
use crate::kit::Kit;
use crate::layout::{draw_mim, DrawError, Layout};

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

    pub fn side(&self, kit: &Kit) -> i64 {
        kit.mim.square_side(self.capacitance, kit.rules.grid)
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
        let side = self.side(kit);
        Ok(Subcircuit::of(self, vec![mim_instance(kit, "xhold", "hold", "vss", side, side)?]))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        // top plate on the upper metal, so the hold node sees the smaller parasitic
        let side = self.side(kit);
        let mim = draw_mim(kit, side, side, "hold", "vss")?;
        let mut layout = mim.layout;
        layout.pin("hold", kit.mim.upper, mim.top);
        layout.pin("vss", kit.mim.lower, mim.bottom);
        layout.normalize();
        Ok(layout)
    }
}
