use super::{mim_instance, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::Kit;
use crate::layout::{DrawError, Layout};

/// The switch gate driver of one half: in track the boost capacitor sits between the input
/// and the switch gate, in hold it charges to the supply while the gate is pulled down.
#[derive(Clone, Debug, PartialEq)]
pub struct Bootstrap {
    pub boost: f64,
    pub turn_on: MosSize,
    pub charge_top: MosSize,
    pub release: MosSize,
    pub start: MosSize,
    pub input_side: MosSize,
    pub charge_bottom: MosSize,
    pub cascode: MosSize,
    pub pull_down: MosSize,
}

impl Bootstrap {
    pub fn from_design(design: &Design) -> Bootstrap {
        let b = &design.bootstrap;
        Bootstrap {
            boost: design.boost_capacitance(),
            turn_on: MosSize::from(&b.turn_on),
            charge_top: MosSize::from(&b.charge_top),
            release: MosSize::from(&b.release),
            start: MosSize::from(&b.start),
            input_side: MosSize::from(&b.input_side),
            charge_bottom: MosSize::from(&b.charge_bottom),
            cascode: MosSize::from(&b.cascode),
            pull_down: MosSize::from(&b.pull_down),
        }
    }

    pub fn boost_side(&self, kit: &Kit) -> i64 {
        kit.mim.square_side(self.boost, kit.rules.grid)
    }
}

impl Cell for Bootstrap {
    fn name(&self) -> &str {
        "bootstrap"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("in", Direction::Input, PortUse::Analog),
            Port::new("gate", Direction::Output, PortUse::Signal),
            Port::new("track", Direction::Input, PortUse::Signal),
            Port::new("trackb", Direction::Input, PortUse::Signal),
            Port::new("late", Direction::Input, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = Vec::new();
        // boosted plate and its p devices, their well on the plate
        instances.extend(mos_instances(kit, "xturn_on", &self.turn_on, "gate", "turn", "top", "top")?);
        instances.extend(mos_instances(kit, "xcharge_top", &self.charge_top, "top", "gate", "vdd", "top")?);
        instances.extend(mos_instances(kit, "xrelease", &self.release, "turn", "track", "vdd", "vdd")?);

        // lower plate
        instances.extend(mos_instances(kit, "xstart", &self.start, "turn", "track", "bottom", "vss")?);
        instances.extend(mos_instances(kit, "xinput_side", &self.input_side, "bottom", "gate", "in", "vss")?);
        instances.extend(mos_instances(kit, "xcharge_bottom", &self.charge_bottom, "bottom", "late", "vss", "vss")?);

        // gate pull-down, cascoded because the gate rises above the supply
        instances.extend(mos_instances(kit, "xcascode", &self.cascode, "gate", "vdd", "pull", "vss")?);
        instances.extend(mos_instances(kit, "xpull_down", &self.pull_down, "pull", "trackb", "vss", "vss")?);

        let side = self.boost_side(kit);
        instances.push(mim_instance(kit, "xboost", "top", "bottom", side, side)?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, _kit: &Kit) -> Result<Layout, DrawError> {
        Err(DrawError("bootstrap: the layout is not drawn yet".into()))
    }
}
