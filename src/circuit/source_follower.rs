use super::{mim_instance, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind, Nm};
use crate::layout::{DrawError, Layout};

/// The buffer of one half: the follower from `hold` to `out` and its current sink on
/// `bias`, with the output capacitor where the sizing adds one. A p follower sits in its
/// own n-well tied to `out`; an n follower keeps its body on `vss`.
#[derive(Clone, Debug, PartialEq)]
pub struct SourceFollower {
    pub follower: MosSize,
    pub sink: MosSize,
    /// output capacitance to `vss`, none when zero
    pub output: f64,
}

impl SourceFollower {
    pub fn from_design(design: &Design) -> SourceFollower {
        SourceFollower {
            follower: MosSize::from(&design.follower),
            sink: MosSize::from(&design.sink),
            output: design.output_capacitance(),
        }
    }

    /// The output capacitor's side on the kit grid, none without one.
    pub fn output_side(&self, kit: &Kit) -> Option<Nm> {
        (self.output > 0.0).then(|| kit.mim.square_side(self.output, kit.rules.grid))
    }
}

impl Cell for SourceFollower {
    fn name(&self) -> &str {
        "source_follower"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("hold", Direction::Input, PortUse::Analog),
            Port::new("out", Direction::Output, PortUse::Analog),
            Port::new("bias", Direction::Input, PortUse::Analog),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = match self.follower.kind {
            MosKind::P => mos_instances(kit, "xfollower", &self.follower, "vss", "hold", "out", "out")?,
            MosKind::N => mos_instances(kit, "xfollower", &self.follower, "vdd", "hold", "out", "vss")?,
        };
        instances.extend(match self.sink.kind {
            MosKind::P => mos_instances(kit, "xsink", &self.sink, "out", "bias", "vdd", "vdd")?,
            MosKind::N => mos_instances(kit, "xsink", &self.sink, "out", "bias", "vss", "vss")?,
        });
        if let Some(side) = self.output_side(kit) {
            instances.push(mim_instance(kit, "xoutput", "out", "vss", side, side)?);
        }
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        Err(DrawError(format!("source_follower on {}: the layout is not drawn yet", kit.name)))
    }
}
