mod bias;
mod bootstrap;
mod clock_driver;
mod hold_capacitor;
mod probes;
mod sampler;
mod sampling_switch;
mod slope_cancel;
mod source_follower;
mod track_hold;

pub use bias::Bias;
pub use bootstrap::Bootstrap;
pub use clock_driver::{ClockDriver, Inverter};
pub use hold_capacitor::HoldCapacitor;
pub use probes::{MimProbe, MosProbe};
pub use sampler::Sampler;
pub use sampling_switch::SamplingSwitch;
pub use slope_cancel::SlopeCancel;
pub use source_follower::SourceFollower;
pub use track_hold::{TrackHold, LABELLED};

use crate::kit::{Kit, MimPlates, MosKind, Nm};
use crate::layout::{DrawError, Layout, MosSpec};
use crate::sizing::{Design, Transistor};
pub use crate::port::{Direction, Port, PortUse};

/// One element line of a subcircuit.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Instance {
    /// An instance of another cell, its nodes in that cell's port order.
    pub fn of(name: &str, cell: &dyn Cell, nodes: &[&str]) -> Instance {
        Instance {
            name: name.to_string(),
            nodes: nodes.iter().map(|n| n.to_string()).collect(),
            model: cell.name().to_string(),
            params: Vec::new(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Subcircuit {
    /// The cell's subcircuit, its ports in the cell's order.
    pub fn of(cell: &dyn Cell, instances: Vec<Instance>) -> Subcircuit {
        Subcircuit {
            name: cell.name().to_string(),
            ports: cell.ports().into_iter().map(|p| p.name).collect(),
            instances,
        }
    }
}

/// A cell writes its netlist and its layout from the same values.
pub trait Cell {
    fn name(&self) -> &str;
    fn ports(&self) -> Vec<Port>;
    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError>;
    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError>;

    /// Cells that the netlist instantiates, whose subcircuits go in the same file.
    fn children(&self) -> Vec<Box<dyn Cell>> {
        Vec::new()
    }
}

/// A transistor by its total width, split into equal fingers.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosSize {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl From<&Transistor> for MosSize {
    fn from(t: &Transistor) -> MosSize {
        MosSize { kind: t.kind, width: t.width, length: t.length, fingers: t.fingers }
    }
}

impl MosSize {
    /// Fewest fingers no wider than `widest`, an even count where more than one.
    pub fn split(kind: MosKind, width: Nm, length: Nm, widest: Nm) -> MosSize {
        let mut fingers = ((width + widest - 1) / widest).max(1) as usize;
        if fingers > 1 && fingers % 2 == 1 {
            fingers += 1;
        }
        MosSize { kind, width, length, fingers }
    }

    pub fn spec(&self, kit: &Kit) -> Result<MosSpec, DrawError> {
        let fingers = self.fingers.max(1) as Nm;
        if self.fingers == 0 || self.width % fingers != 0 || (self.width / fingers) % kit.rules.grid != 0 {
            return Err(DrawError(format!(
                "{}: width {} nm does not split into {} fingers on the {} nm grid",
                kit.mos(self.kind).model,
                self.width,
                self.fingers,
                kit.rules.grid
            )));
        }
        let spec = MosSpec {
            kind: self.kind,
            finger_width: self.width / fingers,
            length: self.length,
            fingers: self.fingers,
        };
        crate::layout::check_mos(kit, &spec)?;
        Ok(spec)
    }
}

pub fn um(nm: Nm) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One kit transistor a finger, as the extracted netlist holds them.
pub fn mos_instances(kit: &Kit, prefix: &str, size: &MosSize, d: &str, g: &str, s: &str, b: &str) -> Result<Vec<Instance>, DrawError> {
    let spec = size.spec(kit)?;
    let model = kit.mos(size.kind).model;
    Ok((0..spec.fingers)
        .map(|finger| Instance {
            name: format!("{prefix}_{finger}"),
            nodes: vec![d.into(), g.into(), s.into(), b.into()],
            model: model.to_string(),
            params: vec![
                ("L".into(), um(spec.length)),
                ("W".into(), um(spec.finger_width)),
                ("nf".into(), "1".into()),
            ],
        })
        .collect())
}

/// One kit capacitor a plate: `prefix` alone, or `prefix_0` onwards for several.
pub fn mim_instances(kit: &Kit, prefix: &str, top: &str, bottom: &str, plates: MimPlates) -> Result<Vec<Instance>, DrawError> {
    if plates.count == 1 {
        return Ok(vec![mim_instance(kit, prefix, top, bottom, plates.side, plates.side)?]);
    }
    (0..plates.count)
        .map(|plate| mim_instance(kit, &format!("{prefix}_{plate}"), top, bottom, plates.side, plates.side))
        .collect()
}

pub fn mim_instance(kit: &Kit, name: &str, top: &str, bottom: &str, width: Nm, length: Nm) -> Result<Instance, DrawError> {
    crate::layout::check_mim(kit, width, length)?;
    Ok(Instance {
        name: name.to_string(),
        nodes: vec![top.into(), bottom.into()],
        model: kit.mim.model.to_string(),
        params: vec![("W".into(), um(width)), ("L".into(), um(length))],
    })
}
