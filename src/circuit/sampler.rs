use super::{Bootstrap, Cell, Design, Direction, HoldCapacitor, Instance, Port, PortUse, SamplingSwitch, Subcircuit};
use crate::kit::Kit;
use crate::layout::{DrawError, Layout};

/// One half of the sampling network: the bootstrap, the sampling switch with its dummy,
/// and the hold capacitor. The boosted gate and the hold node are ports, so the level
/// above can label them.
#[derive(Clone, Debug, PartialEq)]
pub struct Sampler {
    pub bootstrap: Bootstrap,
    pub switch: SamplingSwitch,
    pub hold: HoldCapacitor,
}

impl Sampler {
    pub fn from_design(design: &Design) -> Sampler {
        Sampler {
            bootstrap: Bootstrap::from_design(design),
            switch: SamplingSwitch::from_design(design),
            hold: HoldCapacitor::from_design(design),
        }
    }
}

fn instance(name: &str, cell: &dyn Cell, nodes: &[&str]) -> Instance {
    Instance {
        name: name.to_string(),
        nodes: nodes.iter().map(|n| n.to_string()).collect(),
        model: cell.name().to_string(),
        params: Vec::new(),
    }
}

impl Cell for Sampler {
    fn name(&self) -> &str {
        "sampler"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("in", Direction::Input, PortUse::Analog),
            Port::new("hold", Direction::Output, PortUse::Analog),
            Port::new("gate", Direction::Output, PortUse::Signal),
            Port::new("track", Direction::Input, PortUse::Signal),
            Port::new("trackb", Direction::Input, PortUse::Signal),
            Port::new("late", Direction::Input, PortUse::Signal),
            Port::new("dummy_gate", Direction::Input, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn children(&self) -> Vec<Box<dyn Cell>> {
        vec![Box::new(self.bootstrap.clone()), Box::new(self.switch.clone()), Box::new(self.hold.clone())]
    }

    fn netlist(&self, _kit: &Kit) -> Result<Subcircuit, DrawError> {
        let instances = vec![
            instance("xbootstrap", &self.bootstrap, &["in", "gate", "track", "trackb", "late", "vdd", "vss"]),
            instance("xswitch", &self.switch, &["in", "hold", "gate", "dummy_gate", "vss"]),
            instance("xhold", &self.hold, &["hold", "vss"]),
        ];
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, _kit: &Kit) -> Result<Layout, DrawError> {
        Err(DrawError("sampler: the layout is not drawn yet".into()))
    }
}
