use super::{Bias, Cell, ClockDriver, Design, Direction, Instance, Kit, Port, PortUse, Sampler, SourceFollower, Subcircuit};
use crate::layout::{DrawError, Layout};

/// The differential block: a sampler and a follower each half, the clock driver between
/// them and the bias mirror. Each half's boosted gate and hold node are nets of this cell,
/// labelled in its layout.
#[derive(Clone, Debug, PartialEq)]
pub struct TrackHold {
    pub clock: ClockDriver,
    pub positive: Sampler,
    pub negative: Sampler,
    pub follower: SourceFollower,
    pub bias: Bias,
}

/// nets of the top cell that the benches reach by name
pub const LABELLED: [&str; 4] = ["gatep", "gaten", "holdp", "holdn"];

impl TrackHold {
    pub fn from_design(kit: &Kit, design: &Design) -> TrackHold {
        TrackHold {
            clock: ClockDriver::from_design(design),
            positive: Sampler::from_design(design),
            negative: Sampler::from_design(design),
            follower: SourceFollower::from_design(design),
            bias: Bias::from_design(kit, design),
        }
    }
}

impl Cell for TrackHold {
    fn name(&self) -> &str {
        "track_hold"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("inp", Direction::Input, PortUse::Analog),
            Port::new("inn", Direction::Input, PortUse::Analog),
            Port::new("outp", Direction::Output, PortUse::Analog),
            Port::new("outn", Direction::Output, PortUse::Analog),
            Port::new("clk", Direction::Input, PortUse::Signal),
            Port::new("ibias", Direction::Input, PortUse::Analog),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn children(&self) -> Vec<Box<dyn Cell>> {
        let mut cells: Vec<Box<dyn Cell>> = vec![Box::new(self.clock.clone()), Box::new(self.positive.clone())];
        if self.negative != self.positive {
            cells.push(Box::new(self.negative.clone()));
        }
        cells.push(Box::new(self.follower.clone()));
        cells.push(Box::new(self.bias.clone()));
        cells
    }

    fn netlist(&self, _kit: &Kit) -> Result<Subcircuit, DrawError> {
        let phases = ["track", "trackb", "late", "dummy_gate", "vdd", "vss"];
        let half = |input: &'static str, hold: &'static str, gate: &'static str| {
            let mut nodes = vec![input, hold, gate];
            nodes.extend(phases);
            nodes
        };
        let instances = vec![
            Instance::of("xclock", &self.clock, &["clk", "track", "trackb", "late", "dummy_gate", "vdd", "vss"]),
            Instance::of("xsamplerp", &self.positive, &half("inp", "holdp", "gatep")),
            Instance::of("xsamplern", &self.negative, &half("inn", "holdn", "gaten")),
            Instance::of("xfollowerp", &self.follower, &["holdp", "outp", "bias", "vdd", "vss"]),
            Instance::of("xfollowern", &self.follower, &["holdn", "outn", "bias", "vdd", "vss"]),
            Instance::of("xbias", &self.bias, &["ibias", "bias", "vdd", "vss"]),
        ];
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, kit: &Kit) -> Result<Layout, DrawError> {
        Err(DrawError(format!("track_hold on {}: the layout is not drawn yet", kit.name)))
    }
}
