use super::{mim_instance, mos_instances, Cell, Design, Direction, MosSize, Port, PortUse, Subcircuit};
use crate::kit::{Kit, MosKind, Nm};
use crate::layout::{DrawError, Layout};

/// One inverter, n and p widths in nm, both at the kit's least length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Inverter {
    pub n: Nm,
    pub p: Nm,
}

/// first stage, the two phase drivers, the delay stages and the nor
pub const INPUT_STAGE: Inverter = Inverter { n: 1_000, p: 2_000 };
pub const PHASE_STAGE: Inverter = Inverter { n: 2_000, p: 4_000 };
pub const DELAY_STAGE: Inverter = Inverter { n: 420, p: 840 };
pub const DELAY_STAGES: usize = 4;
pub const NOR_STAGE: Inverter = Inverter { n: 2_000, p: 4_000 };
pub const RESET_WIDTH: Nm = 420;
/// widest finger of the clock devices
pub const CLOCK_FINGER: Nm = 2_000;

/// The three phases of both halves from the one clock: `track` (high in track), `trackb`,
/// and `late`, which rises after the delay stages once the switches are off and falls as
/// soon as `track` rises. `late` lifts the dummy gates to V_DH through a capacitive divider,
/// which a reset device holds at ground in track.
#[derive(Clone, Debug, PartialEq)]
pub struct ClockDriver {
    pub couple: f64,
    pub ground: f64,
}

impl ClockDriver {
    pub fn from_design(design: &Design) -> ClockDriver {
        ClockDriver {
            couple: design.dummy_couple_ff * 1e-15,
            ground: design.dummy_ground_ff * 1e-15,
        }
    }

    pub fn size(kit: &Kit, kind: MosKind, width: Nm) -> MosSize {
        MosSize::split(kind, width, kit.mos(kind).min_length, CLOCK_FINGER)
    }

    /// The capacitor sides, coupling then ground, on the kit grid.
    pub fn sides(&self, kit: &Kit) -> (Nm, Nm) {
        let grid = kit.rules.grid;
        (kit.mim.square_side(self.couple, grid), kit.mim.square_side(self.ground, grid))
    }
}

fn inverter(kit: &Kit, name: &str, stage: Inverter, input: &str, output: &str) -> Result<Vec<super::Instance>, DrawError> {
    let mut instances = mos_instances(kit, &format!("x{name}_n"), &ClockDriver::size(kit, MosKind::N, stage.n), output, input, "vss", "vss")?;
    instances.extend(mos_instances(kit, &format!("x{name}_p"), &ClockDriver::size(kit, MosKind::P, stage.p), output, input, "vdd", "vdd")?);
    Ok(instances)
}

impl Cell for ClockDriver {
    fn name(&self) -> &str {
        "clock_driver"
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::new("clk", Direction::Input, PortUse::Signal),
            Port::new("track", Direction::Output, PortUse::Signal),
            Port::new("trackb", Direction::Output, PortUse::Signal),
            Port::new("late", Direction::Output, PortUse::Signal),
            Port::new("dummy_gate", Direction::Output, PortUse::Signal),
            Port::new("vdd", Direction::Inout, PortUse::Power),
            Port::new("vss", Direction::Inout, PortUse::Ground),
        ]
    }

    fn netlist(&self, kit: &Kit) -> Result<Subcircuit, DrawError> {
        let mut instances = Vec::new();

        // track and hold phases
        instances.extend(inverter(kit, "input", INPUT_STAGE, "clk", "clock_n")?);
        instances.extend(inverter(kit, "track", PHASE_STAGE, "clock_n", "track")?);
        instances.extend(inverter(kit, "trackb", PHASE_STAGE, "track", "trackb")?);

        // delayed track
        let mut from = "track".to_string();
        for stage in 1..=DELAY_STAGES {
            let to = format!("delay{stage}");
            instances.extend(inverter(kit, &format!("delay{stage}"), DELAY_STAGE, &from, &to)?);
            from = to;
        }

        // late = nor(track, delayed track)
        let n = ClockDriver::size(kit, MosKind::N, NOR_STAGE.n);
        let p = ClockDriver::size(kit, MosKind::P, NOR_STAGE.p);
        instances.extend(mos_instances(kit, "xnor_track_n", &n, "late", "track", "vss", "vss")?);
        instances.extend(mos_instances(kit, "xnor_delay_n", &n, "late", &from, "vss", "vss")?);
        instances.extend(mos_instances(kit, "xnor_track_p", &p, "nor_mid", "track", "vdd", "vdd")?);
        instances.extend(mos_instances(kit, "xnor_delay_p", &p, "late", &from, "nor_mid", "vdd")?);

        // dummy gate divider and its reset
        let reset = ClockDriver::size(kit, MosKind::N, RESET_WIDTH);
        instances.extend(mos_instances(kit, "xreset", &reset, "dummy_gate", "track", "vss", "vss")?);
        let (couple, ground) = self.sides(kit);
        instances.push(mim_instance(kit, "xcouple", "dummy_gate", "late", couple, couple)?);
        instances.push(mim_instance(kit, "xground", "dummy_gate", "vss", ground, ground)?);
        Ok(Subcircuit::of(self, instances))
    }

    fn layout(&self, _kit: &Kit) -> Result<Layout, DrawError> {
        Err(DrawError("clock_driver: the layout is not drawn yet".into()))
    }
}
