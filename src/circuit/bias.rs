use super::{mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind};
use crate::layout::{DrawError, Layout};
use crate::sizing::{FOLLOWER_FINGER, MIRROR_RATIO};

/// n input and fold devices over the p diode's width
pub const FOLD_RATIO: f64 = 0.25;

/// The mirror input for `ibias`: an n diode sinks the reference current, an n device of
/// the same size draws it again from a p diode, and the p diode's gate is the `bias` of
/// the followers' p sinks, each the diode's width times the mirror ratio.
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub input: MosSize,
    pub fold: MosSize,
    pub diode: MosSize,
}

impl Bias {
    pub fn from_design(kit: &Kit, design: &Design) -> Bias {
        let sink = MosSize::from(&design.sink);
        let sized = |kind: MosKind, width: f64| {
            let fingers = MosSize::split(kind, width.round() as i64, sink.length, FOLLOWER_FINGER).fingers;
            let grid = kit.rules.grid;
            let finger = (width / fingers as f64 / grid as f64).round() as i64 * grid;
            MosSize { kind, width: finger * fingers as i64, length: sink.length, fingers }
        };
        let diode = sized(sink.kind, sink.width as f64 / MIRROR_RATIO);
        let fold = sized(MosKind::N, diode.width as f64 * FOLD_RATIO);
        Bias { input: fold, fold, diode }
    }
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
        Err(DrawError(format!("bias on {}: the layout is not drawn yet", kit.name)))
    }
}
