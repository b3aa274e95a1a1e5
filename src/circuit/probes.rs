use super::{mim_instance, mos_instances, Cell, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind, Nm};
use crate::layout::{draw_mim, draw_mos, tap_ring, via_stack, DrawError, Layer, Layout, MosNets};

/// A lone transistor in its tap ring, for checking the generator.
#[derive(Clone, Debug, PartialEq)]
pub struct MosProbe {
    pub name: String,
    pub size: MosSize,
}

impl Cell for MosProbe {
    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<Port> {
        ["d", "g", "s", "b"]
            .iter()
            .map(|n| Port::new(n, Direction::Inout, PortUse::Analog))
            .collect()
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        Ok(Subcircuit::of(self, mos_instances(kit, "xm", &self.size, "d", "g", "s", "b")?))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        let mos = draw_mos(
            kit,
            &self.size.spec(kit)?,
            &MosNets { gate: "g".into(), source: "s".into(), drain: "d".into() },
        )?;
        let mut layout = mos.layout;
        let ring = tap_ring(&mut layout, kit, self.size.kind, "b")?;
        layout.pin("d", Layer::Met2, mos.drain);
        layout.pin("g", Layer::Met1, mos.gate);
        layout.pin("s", Layer::Met1, mos.source.expect("source bus"));
        layout.pin("b", Layer::Met1, ring[0]);
        layout.normalize();
        Ok(layout)
    }
}

/// A lone MIM capacitor with its bottom plate stacked down to first metal, for
/// checking the MIM generator and the via stack.
#[derive(Clone, Debug, PartialEq)]
pub struct MimProbe {
    pub name: String,
    pub width: Nm,
    pub length: Nm,
}

impl Cell for MimProbe {
    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("top", Direction::Inout, PortUse::Analog),
            Port::new("bottom", Direction::Inout, PortUse::Analog),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        Ok(Subcircuit::of(self, vec![mim_instance(kit, "xc", "top", "bottom", self.width, self.length)?]))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        let mim = draw_mim(kit, self.width, self.length, "top", "bottom")?;
        let mut layout = mim.layout;
        let metals = via_stack(&mut layout, kit, Layer::Met1, kit.mim.lower, mim.bottom, "bottom")?;
        layout.pin("top", kit.mim.upper, mim.top);
        layout.pin("bottom", Layer::Met1, metals[0]);
        layout.normalize();
        Ok(layout)
    }
}

impl MosProbe {
    pub fn new(name: &str, kind: MosKind, width: Nm, length: Nm, fingers: usize) -> MosProbe {
        MosProbe {
            name: name.to_string(),
            size: MosSize { kind, width, length, fingers },
        }
    }
}
