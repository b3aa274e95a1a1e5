pub mod model;
mod predicted;

use std::f64::consts::PI;
use std::fmt;

use serde::{Deserialize, Serialize};

use crate::equations::{droop, two_pole_partner};
use crate::kit::{Constants, ConstantsError, CornerConstants, Kit, MosConstants, MosKind, Nm};
use crate::layout::{draw_mos, tap_ring, DrawError, Layer, MosNets, MosSpec};
use crate::spec::{Spec, SpecError};
use model::{overdrive, width_for, Devices};
pub use predicted::{misses, CornerFigures, Miss, Predicted};

/// switch and dummy length, the follower lengths tried, and the sink length, um
pub const SWITCH_LENGTH: f64 = 0.15;
pub const FOLLOWER_LENGTHS: [f64; 2] = [0.15, 0.2];
pub const SINK_LENGTH: f64 = 0.3;
/// widest fingers drawn; the dummy's are those the characterisation measured
pub const SWITCH_FINGER: Nm = 2_500;
pub const DUMMY_FINGER: Nm = (crate::characterise::DUMMY_SIZE.width * 1000.0) as Nm;
pub const FOLLOWER_FINGER: Nm = 5_000;

/// bootstrap devices and wiring on the switch gate, as a fraction of the switch gate
pub const BOOT_PARASITIC: f64 = 1.6;
/// boost capacitor over everything it drives
pub const BOOST_RATIO: f64 = 8.0;
/// least switch overdrive at the top of the swing
pub const SWITCH_OVERDRIVE: f64 = 0.3;
/// region margin of every device in the headroom window
pub const HEADROOM_MARGIN: f64 = 0.05;
/// follower overdrives tried at the slow corner, the first one assumed by the headroom window
pub const FOLLOWER_OVERDRIVES: [f64; 3] = [0.15, 0.1, 0.07];
/// sink overdrive at the slow corner
pub const SINK_OVERDRIVE: f64 = 0.3;
/// follower current over the peak current of the full-scale sine into the output
pub const SLEW_FACTOR: f64 = 4.0;
/// follower current over the reference current, where the sink has the fingers for it
pub const MIRROR_RATIO: f64 = 16.0;
/// width of the bias mirror's n input and fold devices over its p diode's
pub const FOLD_RATIO: f64 = 0.25;

/// Follower current over the reference current for a sink of this width: the mirror ratio,
/// or the sink's finger count where that is less, so the p diode is never narrower than one
/// of the sink's fingers. A narrower diode copies short: 0.93 um into a 4.775 um finger gives
/// 0.68 of the width ratio at the typical corner (make study-devices, mirror_fingers).
pub fn mirror_ratio(sink_um: f64) -> f64 {
    MIRROR_RATIO.min(finger_count(sink_um * 1000.0, FOLLOWER_FINGER) as f64)
}

/// Width of the bias mirror's n input and fold devices, each at least the kit's narrowest
/// finger; the two are equal, so the fold keeps the reference whatever their width.
pub fn fold_width(sink_um: f64, least_um: f64) -> f64 {
    (sink_um / mirror_ratio(sink_um) * FOLD_RATIO).max(least_um)
}

/// Fingers of a device drawn at this width, nm, none wider than `widest`; an even count
/// above one, so both ends are sources.
fn finger_count(wanted: f64, widest: Nm) -> usize {
    let fingers = (wanted.max(1.0) / widest as f64).ceil().max(1.0) as usize;
    if fingers > 1 && fingers % 2 == 1 {
        fingers + 1
    } else {
        fingers
    }
}
/// the dummy's charge difference over the swing, as a fraction of the pedestal limit
pub const DUMMY_SPREAD: f64 = 0.1;
/// how far the dummy_removed step must clear the pedestal limit
pub const DUMMY_REMOVED_FACTOR: f64 = 1.5;
/// feedthrough closer than this to its limit gets cancellation devices, dB
pub const FEEDTHROUGH_GUARD: f64 = 6.0;
/// residual coupling of a cancelled pair, as a fraction of one device
pub const CANCEL_RESIDUAL: f64 = 0.1;
/// the divider's capacitor to ground over the dummy gates it lifts
pub const DIVIDER_GROUND: f64 = 1.0;
/// passes of the divider's level, whose load follows the level
const DIVIDER_PASSES: usize = 8;
/// lower edge of the noise integral, Hz
pub const NOISE_LOW: f64 = 10e3;

/// design margins: the figure the sizing aims at is the limit divided by these
pub const BANDWIDTH_MARGIN: f64 = 1.10;
pub const NOISE_MARGIN: f64 = 1.10;
pub const CURRENT_MARGIN: f64 = 1.10;
pub const PEDESTAL_MARGIN: f64 = 1.15;
/// as an amplitude over the limit's, 2 dB
pub const FEEDTHROUGH_MARGIN: f64 = 1.25;

/// A transistor as drawn: total width split into equal fingers.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Transistor {
    pub kind: MosKind,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl Transistor {
    /// Fewest fingers no wider than `widest`, an even count above one, each on the grid.
    pub fn drawn(kind: MosKind, width_um: f64, length_um: f64, widest: Nm, grid: Nm) -> Transistor {
        let wanted = (width_um * 1000.0).max(1.0);
        let fingers = finger_count(wanted, widest);
        let finger = ((wanted / fingers as f64) / grid as f64).ceil() as Nm * grid;
        Transistor {
            kind,
            width: finger * fingers as Nm,
            length: (length_um * 1000.0).round() as Nm,
            fingers,
        }
    }

    pub fn width_um(&self) -> f64 {
        self.width as f64 / 1000.0
    }
}

/// The sized block, one half described; the other half is its mirror image.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub spec: String,
    pub follower_kind: MosKind,
    pub common_mode_v: f64,
    pub hold_pf: f64,
    pub output_pf: f64,
    pub boost_ff: f64,
    pub dummy_gate_high_v: f64,
    pub follower_current_ua: f64,
    pub reference_current_ua: f64,
    pub feedthrough_cancel: bool,
    /// the dummy gate divider: from the late phase to the dummy gates, and from there to ground
    pub dummy_couple_ff: f64,
    pub dummy_ground_ff: f64,
    pub switch: Transistor,
    pub dummy: Transistor,
    /// held off, its gate on the other half's boost plate, its source and drain on the hold node
    pub cross: Transistor,
    pub follower: Transistor,
    pub sink: Transistor,
    pub bootstrap: Bootstrap,
}

/// The bootstrap of one half. Its devices scale with the switch.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bootstrap {
    /// boosted plate to the switch gate
    pub turn_on: Transistor,
    /// supply to the boosted plate, gate on the switch gate
    pub charge_top: Transistor,
    /// supply to the turn-on gate in hold
    pub release: Transistor,
    /// turn-on gate to the lower plate in track
    pub start: Transistor,
    /// input to the lower plate, gate on the switch gate
    pub input_side: Transistor,
    /// lower plate to ground in hold
    pub charge_bottom: Transistor,
    /// switch gate pull-down and its cascode
    pub cascode: Transistor,
    pub pull_down: Transistor,
}

/// bootstrap device widths over the switch width
pub const TURN_ON_RATIO: f64 = 0.6;
pub const CHARGE_TOP_RATIO: f64 = 0.4;
pub const INPUT_SIDE_RATIO: f64 = 0.6;
pub const CHARGE_BOTTOM_RATIO: f64 = 0.4;
pub const PULL_DOWN_RATIO: f64 = 0.3;
pub const TURN_ON_GATE_RATIO: f64 = 0.1;

impl Bootstrap {
    pub fn scaled(switch_um: f64, grid: Nm) -> Bootstrap {
        let device = |kind, ratio: f64| Transistor::drawn(kind, ratio * switch_um, SWITCH_LENGTH, SWITCH_FINGER, grid);
        Bootstrap {
            turn_on: device(MosKind::P, TURN_ON_RATIO),
            charge_top: device(MosKind::P, CHARGE_TOP_RATIO),
            release: device(MosKind::P, TURN_ON_GATE_RATIO),
            start: device(MosKind::N, TURN_ON_GATE_RATIO),
            input_side: device(MosKind::N, INPUT_SIDE_RATIO),
            charge_bottom: device(MosKind::N, CHARGE_BOTTOM_RATIO),
            cascode: device(MosKind::N, PULL_DOWN_RATIO),
            pull_down: device(MosKind::N, PULL_DOWN_RATIO),
        }
    }
}

impl Design {
    pub fn hold_capacitance(&self) -> f64 {
        self.hold_pf * 1e-12
    }

    pub fn output_capacitance(&self) -> f64 {
        self.output_pf * 1e-12
    }

    pub fn boost_capacitance(&self) -> f64 {
        self.boost_ff * 1e-15
    }

    pub fn follower_current(&self) -> f64 {
        self.follower_current_ua * 1e-6
    }

    pub fn reference_current(&self) -> f64 {
        self.reference_current_ua * 1e-6
    }

    pub fn to_toml(&self, command: &str) -> Result<String, SizingError> {
        let body = toml::to_string(self).map_err(|e| SizingError(e.to_string()))?;
        Ok(format!("# generated by {command}; do not edit\n{body}"))
    }

    pub fn parse(text: &str) -> Result<Design, SizingError> {
        toml::from_str(text).map_err(|e| SizingError(e.to_string()))
    }

    pub fn read(path: &std::path::Path) -> Result<Design, SizingError> {
        let text = std::fs::read_to_string(path).map_err(|e| SizingError(format!("{}: {e}", path.display())))?;
        Design::parse(&text).map_err(|e| SizingError(format!("{}: {e}", path.display())))
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SizingError(pub String);

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SizingError {}

impl From<ConstantsError> for SizingError {
    fn from(e: ConstantsError) -> SizingError {
        SizingError(e.to_string())
    }
}

impl From<SpecError> for SizingError {
    fn from(e: SpecError) -> SizingError {
        SizingError(e.to_string())
    }
}

/// Conditions of the specification that every step reads.
#[derive(Clone, Debug)]
pub struct Conditions {
    pub source: f64,
    pub load: f64,
    /// peak swing of one side
    pub swing: f64,
    pub sample_rate: f64,
    pub duty: f64,
    pub signal: f64,
    pub bandwidth: f64,
    pub noise: f64,
    pub pedestal: f64,
    pub pedestal_range: f64,
    pub feedthrough: f64,
    pub current: f64,
}

/// The sfdr tone: 51 cycles in 128 samples.
pub fn signal_frequency(sample_rate: f64) -> f64 {
    sample_rate * 51.0 / 128.0
}

impl Conditions {
    pub fn from_spec(spec: &Spec) -> Result<Conditions, SizingError> {
        let limit = |row: &str| spec.row(row).map(|r| r.limit.value());
        Ok(Conditions {
            source: spec.source_resistance,
            load: spec.load_capacitance,
            swing: spec.input_range / 4.0,
            sample_rate: spec.sample_rate,
            duty: spec.duty,
            signal: signal_frequency(spec.sample_rate),
            bandwidth: limit("bandwidth")? * 1e9,
            noise: limit("noise")? * 1e-6,
            pedestal: limit("pedestal")? * 1e-3,
            pedestal_range: limit("pedestal_range")? * 1e-3,
            feedthrough: limit("feedthrough")?,
            current: limit("supply_current")? * 1e-3,
        })
    }
}

/// One line of the sizing's account, printed by `hois size`.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub title: String,
    pub lines: Vec<String>,
}

/// The design, the account of how it was reached, and what it is predicted to do.
#[derive(Clone, Debug)]
pub struct Sizing {
    pub design: Design,
    pub steps: Vec<Step>,
    pub predicted: Predicted,
}

/// Continuous sizes before drawing.
#[derive(Clone, Copy, Debug)]
struct Trial {
    hold: f64,
    output: f64,
    switch: f64,
    dummy: f64,
    cross: f64,
    gate_high: f64,
    follower: f64,
    sink: f64,
    current: f64,
    boost: f64,
    couple: f64,
    ground: f64,
}

/// Branch currents of one corner.
struct Mirrored {
    reference: f64,
    fold: f64,
    follower: f64,
}

struct Context<'a> {
    conditions: Conditions,
    corners: Vec<&'a CornerConstants>,
    typical: &'a CornerConstants,
    slow: &'a CornerConstants,
    kind: MosKind,
    length: f64,
    common_mode: f64,
    well: f64,
    /// um, the narrowest n finger the bias mirror draws
    fold_least: f64,
}

impl<'a> Context<'a> {
    /// The level the divider puts on the dummy gates at this corner, or the typical level
    /// scaled with the supply before the divider is sized.
    fn dummy_level(&self, corner: &CornerConstants, trial: &Trial) -> f64 {
        let scaled = trial.gate_high * corner.vdd / self.typical.vdd;
        if trial.couple <= 0.0 {
            return scaled;
        }
        let mut level = scaled;
        for _ in 0..DIVIDER_PASSES {
            let Ok((_, gate)) = corner.dummy_between(level, self.common_mode) else {
                return f64::NAN;
            };
            let dummies = 2.0 * trial.dummy * gate / level;
            level = corner.vdd * trial.couple / (trial.couple + trial.ground + dummies);
        }
        level
    }

    /// The reference, the fold and each follower's current at a corner. A mirror copies its
    /// diode by their width ratio, and an output whose drain sits away from its diode's
    /// voltage carries more or less by the characterised output conductance. The follower's
    /// source sets the p sink's drain, and the p diode's gate the fold's.
    fn mirrored(&self, corner: &CornerConstants, trial: &Trial) -> Result<Mirrored, SizingError> {
        let ratio = mirror_ratio(trial.sink);
        let reference = trial.current / ratio;
        let n = corner.mos(MosKind::N, SINK_LENGTH)?;
        let sink = corner.mos(self.kind, SINK_LENGTH)?;
        let follower = corner.mos(self.kind, self.length)?;
        let copy = |mos: &MosConstants, output: f64, diode: f64| model::mirror_copy(mos.output_conductance, output, diode);
        let sink_diode = sink.vth0 + overdrive(sink, trial.sink, trial.current);
        let source_follower = follower.vth0 + overdrive(follower, trial.follower, trial.current);
        let input = n.vth0 + overdrive(n, fold_width(trial.sink, self.fold_least), reference);
        Ok(match self.kind {
            MosKind::P => {
                let fold = reference * copy(n, corner.vdd - sink_diode, input);
                let output = corner.vdd - (self.common_mode + source_follower);
                Mirrored { reference, fold, follower: ratio * fold * copy(sink, output, sink_diode) }
            }
            MosKind::N => {
                let output = self.common_mode - source_follower;
                Mirrored { reference, fold: 0.0, follower: ratio * reference * copy(sink, output, sink_diode) }
            }
        })
    }

    fn devices(&self, corner: &'a CornerConstants, trial: &Trial) -> Result<Devices<'a>, SizingError> {
        let mirrored = self.mirrored(corner, trial)?;
        Ok(Devices {
            corner,
            switch: corner.mos(MosKind::N, SWITCH_LENGTH)?,
            follower: corner.mos(self.kind, self.length)?,
            sink: corner.mos(self.kind, SINK_LENGTH)?,
            switch_width: trial.switch,
            dummy_width: trial.dummy,
            cross_width: trial.cross,
            follower_width: trial.follower,
            sink_width: trial.sink,
            follower_current: mirrored.follower,
            bias_current: mirrored.reference + mirrored.fold,
            hold_capacitance: trial.hold,
            output_capacitance: trial.output,
            boost_capacitance: trial.boost,
            dummy_gate_high: self.dummy_level(corner, trial),
            dummy_couple: trial.couple,
            well: self.well,
        })
    }
}

/// Well capacitance per um of a P follower's width, from a drawn device of twenty fingers
/// in its tap ring. An N follower sits in the substrate and has none.
pub fn well_per_width(kit: &Kit, kind: MosKind, length: f64) -> Result<f64, SizingError> {
    if kind == MosKind::N {
        return Ok(0.0);
    }
    let fingers = 20;
    let spec = MosSpec {
        kind,
        finger_width: FOLLOWER_FINGER,
        length: (length * 1000.0).round() as Nm,
        fingers,
    };
    let error = |e: DrawError| SizingError(format!("follower well: {e}"));
    let mut layout = draw_mos(kit, &spec, &MosNets { gate: "g".into(), source: "s".into(), drain: "d".into() })
        .map_err(error)?
        .layout;
    tap_ring(&mut layout, kit, kind, "s").map_err(error)?;
    let area: f64 = layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::NWell)
        .map(|s| s.rect.width() as f64 * s.rect.height() as f64 * 1e-6)
        .sum();
    if !(area > 0.0) {
        return Err(SizingError("follower well: the drawn P device has no n-well".into()));
    }
    let width = fingers as f64 * FOLLOWER_FINGER as f64 / 1000.0;
    Ok(area / width * kit.well_capacitance)
}

/// Level of the rising dummy gate, each characterised one tried from the top.
fn gate_levels(corner: &CornerConstants) -> Vec<f64> {
    let mut levels: Vec<f64> = corner.dummy.iter().map(|d| d.gate_high).collect();
    levels.sort_by(|a, b| b.partial_cmp(a).unwrap());
    levels
}

/// Headroom of one follower type at one common mode and corner: the least margin over
/// every device condition, negative where a device leaves its region, with its name.
pub fn headroom(
    corner: &CornerConstants,
    kind: MosKind,
    length: f64,
    common_mode: f64,
    swing: f64,
    follower_overdrive: f64,
    gate_high: f64,
) -> Result<(f64, &'static str), SizingError> {
    let switch = corner.mos(MosKind::N, SWITCH_LENGTH)?;
    let follower = corner.mos(kind, length)?;
    let vdd = corner.vdd;
    let low = common_mode - swing;
    let high = common_mode + swing;
    let boosted = BOOST_RATIO / (BOOST_RATIO + 1.0) * vdd;

    let mut checks: Vec<(f64, &'static str)> = vec![
        (low, "input above ground"),
        (vdd - high, "input below the supply"),
        (boosted - switch.vth(high) - SWITCH_OVERDRIVE, "switch in triode with its overdrive"),
        (dummy_headroom(switch, gate_high, low), "dummy below threshold"),
    ];
    match kind {
        MosKind::P => {
            // body tied: no body effect, drain on ground
            let source = high + follower.vth0 + follower_overdrive;
            checks.push((vdd - source - SINK_OVERDRIVE, "sink in saturation"));
            checks.push((low + follower.vth0, "follower in saturation"));
        }
        MosKind::N => {
            // body on ground: the threshold follows the output
            let mut out = low - follower.vth0 - follower_overdrive;
            for _ in 0..20 {
                out = low - follower.vth(out.max(0.0)) - follower_overdrive;
            }
            checks.push((out - SINK_OVERDRIVE, "sink in saturation"));
            checks.push((vdd - (high - follower.vth0) - follower_overdrive, "follower in saturation"));
        }
    }
    let worst = checks
        .into_iter()
        .min_by(|a, b| a.0.partial_cmp(&b.0).unwrap())
        .unwrap();
    Ok((worst.0 - HEADROOM_MARGIN, worst.1))
}

/// How far the dummy's gate-source voltage at `gate_high` stays below its threshold at `low`.
fn dummy_headroom(switch: &MosConstants, gate_high: f64, low: f64) -> f64 {
    switch.vth(low) - (gate_high - low)
}

/// The window of common mode where every corner has headroom, as (low, high).
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub kind: MosKind,
    pub length: f64,
    pub low: f64,
    pub high: f64,
    /// where there is none: the least shortfall, its common mode, corner and device
    pub shortfall: Option<(f64, f64, String, &'static str)>,
    /// corners left out so that the others have a window, each a headroom miss
    pub left_out: Vec<String>,
}

impl Window {
    pub fn width(&self) -> f64 {
        if self.shortfall.is_some() {
            0.0
        } else {
            self.high - self.low
        }
    }

    pub fn middle(&self) -> f64 {
        match &self.shortfall {
            Some((_, at, _, _)) => *at,
            None => 0.5 * (self.low + self.high),
        }
    }
}

const WINDOW_STEP: f64 = 0.005;

pub fn window(
    corners: &[&CornerConstants],
    kind: MosKind,
    length: f64,
    swing: f64,
    follower_overdrive: f64,
) -> Result<Window, SizingError> {
    let top = corners.iter().map(|c| c.vdd).fold(f64::INFINITY, f64::min);
    if corners.is_empty() || !top.is_finite() {
        return Err(SizingError("no corner to find a window at".into()));
    }
    let steps = (top / WINDOW_STEP).round() as usize;
    let mut best: Option<(f64, f64)> = None;
    let mut run: Option<f64> = None;
    let mut least: Option<(f64, f64, String, &'static str)> = None;
    for step in 0..=steps {
        let common_mode = step as f64 * WINDOW_STEP;
        let mut worst: Option<(f64, String, &'static str)> = None;
        for corner in corners {
            let gate_high = gate_levels(corner).last().copied().unwrap_or(0.0);
            let (margin, device) = headroom(corner, kind, length, common_mode, swing, follower_overdrive, gate_high)?;
            // a tie goes to the corner first by name, so the corners' order does not matter
            let worse = worst.as_ref().map_or(true, |w| margin < w.0 || (margin == w.0 && corner.name < w.1));
            if worse {
                worst = Some((margin, corner.name.clone(), device));
            }
        }
        let (margin, corner, device) = worst.expect("at least one corner");
        if margin >= 0.0 {
            let start = *run.get_or_insert(common_mode);
            if best.map_or(true, |(low, high)| common_mode - start > high - low) {
                best = Some((start, common_mode));
            }
        } else {
            run = None;
        }
        if least.as_ref().map_or(true, |l| margin > l.0) {
            least = Some((margin, common_mode, corner, device));
        }
    }
    Ok(match best {
        Some((low, high)) => Window { kind, length, low, high, shortfall: None, left_out: Vec::new() },
        None => {
            let at = least.as_ref().map_or(0.0, |l| l.1);
            Window { kind, length, low: at, high: at, shortfall: least, left_out: Vec::new() }
        }
    })
}

/// The window at every corner or, where there is none, at as many corners as allow one:
/// the corner that limits the common mode of least shortfall is left out, one at a time.
pub fn window_over(
    corners: &[&CornerConstants],
    kind: MosKind,
    length: f64,
    swing: f64,
    follower_overdrive: f64,
) -> Result<Window, SizingError> {
    let mut kept = corners.to_vec();
    let mut left_out = Vec::new();
    loop {
        let mut found = window(&kept, kind, length, swing, follower_overdrive)?;
        match found.shortfall.clone() {
            Some((_, _, corner, _)) if kept.len() > 1 => {
                kept.retain(|c| c.name != corner);
                left_out.push(corner);
            }
            _ => {
                found.left_out = left_out;
                return Ok(found);
            }
        }
    }
}

/// The window over the most corners, then the widest, then the one of least shortfall.
pub fn choose(windows: &[Window]) -> &Window {
    windows
        .iter()
        .max_by(|a, b| {
            b.left_out
                .len()
                .cmp(&a.left_out.len())
                .then_with(|| a.width().partial_cmp(&b.width()).unwrap())
                .then_with(|| {
                    let sa = a.shortfall.as_ref().map_or(0.0, |s| s.0);
                    let sb = b.shortfall.as_ref().map_or(0.0, |s| s.0);
                    sa.partial_cmp(&sb).unwrap()
                })
        })
        .expect("a window of at least one follower")
}

fn corners_of<'a>(kit: &Kit, constants: &'a Constants) -> Result<Vec<&'a CornerConstants>, SizingError> {
    kit.corners
        .iter()
        .map(|c| Ok(constants.corner(&c.name)?))
        .collect()
}

fn find<'a>(corners: &[&'a CornerConstants], name: &str) -> Result<&'a CornerConstants, SizingError> {
    corners
        .iter()
        .copied()
        .find(|c| c.name == name)
        .ok_or_else(|| SizingError(format!("no constants for corner '{name}'")))
}

/// Sizes the block for one kit. Refuses only what cannot be sized at all; every
/// figure that misses is in the predictions.
pub fn size(spec: &Spec, kit: &Kit, constants: &Constants) -> Result<Sizing, SizingError> {
    if constants.kit != kit.name {
        return Err(SizingError(format!("constants are for kit '{}', not '{}'", constants.kit, kit.name)));
    }
    spec.supply(kit.name)?;
    let conditions = Conditions::from_spec(spec)?;
    let corners = corners_of(kit, constants)?;
    let typical = find(&corners, "typical")?;
    let slow = find(&corners, "slow_hot_low")?;
    let mut steps = Vec::new();

    // headroom and follower type
    let follower_overdrive = FOLLOWER_OVERDRIVES[0];
    let mut windows = Vec::new();
    for kind in [MosKind::P, MosKind::N] {
        for length in FOLLOWER_LENGTHS {
            windows.push(window_over(&corners, kind, length, conditions.swing, follower_overdrive)?);
        }
    }
    let chosen = choose(&windows).clone();
    let mut lines = Vec::new();
    for w in &windows {
        lines.push(match &w.shortfall {
            None if w.left_out.is_empty() => format!("{:?} follower of {} um: common mode {:.3} to {:.3} V", w.kind, w.length, w.low, w.high),
            None => format!(
                "{:?} follower of {} um: common mode {:.3} to {:.3} V, none at {}",
                w.kind,
                w.length,
                w.low,
                w.high,
                w.left_out.join(", ")
            ),
            Some((m, at, corner, device)) => format!(
                "{:?} follower of {} um: no window, {:.0} mV short at {at:.3} V ({corner}, {device})",
                w.kind,
                w.length,
                -m * 1e3
            ),
        });
    }
    let common_mode = chosen.middle();
    lines.push(format!(
        "chosen: {:?} follower of {} um at a common mode of {common_mode:.3} V",
        chosen.kind, chosen.length
    ));
    steps.push(Step { title: "headroom".into(), lines });

    let context = Context {
        conditions,
        corners: corners.clone(),
        typical,
        slow,
        kind: chosen.kind,
        length: chosen.length,
        common_mode,
        well: well_per_width(kit, chosen.kind, chosen.length)?,
        fold_least: kit.nmos.min_finger_width as f64 / 1000.0,
    };

    // search, and where its best misses the bandwidth limit or it builds no trial, the
    // search again from a smaller hold capacitor with the fastest switch; the better is taken
    let mut found = search(&context, kit, spec, HOLD_STEPS, Reach::Converged)?;
    let mut search_lines = Vec::new();
    let short = match &found.best {
        Some(best) => bandwidth_short(&context, &best.1)?,
        None => true,
    };
    if short {
        search_lines.push(format!(
            "{} of {} trials reach their switch pole{}, so the search runs again from {:.1} pF with the fastest switch where the pole is out of reach",
            found.built,
            found.tried,
            if found.built > 0 { " and the best misses the bandwidth limit" } else { "" },
            FALLBACK_HOLD_STEPS.0 as f64 * HOLD_STEP * 1e12
        ));
        let again = search(&context, kit, spec, FALLBACK_HOLD_STEPS, Reach::Fastest)?;
        let better = match (&found.best, &again.best) {
            (Some(first), Some(second)) => second.0 < first.0,
            (None, _) => true,
            (Some(_), None) => false,
        };
        found = Search {
            best: if better { again.best } else { found.best },
            feasible: found.feasible + again.feasible,
            tried: found.tried + again.tried,
            built: found.built + again.built,
        };
    }
    let Search { best, feasible, tried, .. } = found;
    let (_, trial, split, shortfall, figure) = best.ok_or_else(|| SizingError("no trial could be built from the constants".into()))?;
    let mut design = draw(&context, kit, spec, &trial);
    let drawn = undraw(&design);

    let c = &context.conditions;
    steps.push(Step {
        title: "search".into(),
        lines: search_lines.into_iter().chain([
            format!("{tried} trials, {feasible} meet every figure with margin"),
            if shortfall > 0.0 {
                format!("none does, so the closest is taken: its {figure} falls {:.1} % short of its target", shortfall * 100.0)
            } else {
                format!("the one of least supply current is taken, {:.1} % inside its closest target ({figure})", -shortfall * 100.0)
            },
            format!(
                "targets: bandwidth {:.2} GHz, noise {:.0} uV, range {:.2} mV, current {:.2} mA",
                c.bandwidth * BANDWIDTH_MARGIN / 1e9,
                c.noise / NOISE_MARGIN * 1e6,
                c.pedestal_range / PEDESTAL_MARGIN * 1e3,
                c.current / CURRENT_MARGIN * 1e3
            ),
        ])
        .collect(),
    });

    let slow_devices = context.devices(slow, &drawn)?;
    let typical_devices = context.devices(typical, &drawn)?;
    let hold_node = typical_devices.hold_node(true);
    steps.push(Step {
        title: "noise budget".into(),
        lines: noise_lines(&context, &drawn)?,
    });
    let switch_pole = slow_devices.switch_pole(common_mode, c.source, BOOT_PARASITIC);
    let follower_pole = slow_devices.follower_pole(c.load);
    steps.push(Step {
        title: "bandwidth split".into(),
        lines: vec![
            format!(
                "slow_hot_low: switch pole {:.2} GHz (sized at {split:.2} times the target), follower pole {:.2} GHz, together {:.3} GHz",
                switch_pole / 1e9,
                follower_pole / 1e9,
                crate::equations::two_pole_bandwidth(switch_pole, follower_pole) / 1e9
            ),
        ],
    });
    steps.push(Step {
        title: "switch".into(),
        lines: vec![
            format!(
                "hold capacitor {:.2} pF, hold node {:.3} pF at typical",
                design.hold_pf,
                hold_node * 1e12
            ),
            format!(
                "switch {:.2} um by {:.2} um in {} fingers, on-resistance {:.1} ohm at {common_mode:.3} V (slow_hot_low)",
                design.switch.width_um(),
                SWITCH_LENGTH,
                design.switch.fingers,
                slow_devices.on_resistance(common_mode, BOOT_PARASITIC)
            ),
            format!(
                "boost capacitor {:.1} fF, gate-source {:.3} V of {:.2} V at slow_hot_low",
                design.boost_ff,
                slow_devices.boost_fraction(BOOT_PARASITIC) * slow.vdd,
                slow.vdd
            ),
        ],
    });
    steps.push(Step { title: "pedestal".into(), lines: pedestal_lines(&context, &drawn)? });

    // the cancellation cell is not drawn yet, so the search held the coupling to its aim
    // without it and the design takes none
    let coupling = feedthrough_db(&typical_devices, false);
    let wanted = coupling > c.feedthrough - FEEDTHROUGH_GUARD;
    design.feedthrough_cancel = false;
    steps.push(Step {
        title: "feedthrough".into(),
        lines: vec![format!(
            "off switch and its wiring {:.1} dB at typical; cancellation devices {}",
            coupling,
            if wanted { "wanted within 6 dB of the limit, not drawn yet" } else { "not needed" }
        )],
    });
    steps.push(Step {
        title: "follower".into(),
        lines: vec![
            format!(
                "{:?} follower {:.1} um by {:.2} um, sink {:.1} um by {:.2} um, {:.0} uA each side",
                design.follower_kind,
                design.follower.width_um(),
                context.length,
                design.sink.width_um(),
                SINK_LENGTH,
                design.follower_current_ua
            ),
            format!(
                "own output capacitor {:.2} pF, output node {:.3} pF, gm {:.2} mS at slow_hot_low",
                design.output_pf,
                (c.load + slow_devices.output_node()) * 1e12,
                slow_devices.follower_gm() * 1e3
            ),
            format!(
                "reference current {:.1} uA, mirror ratio {}",
                design.reference_current_ua,
                mirror_ratio(design.sink.width_um())
            ),
        ],
    });

    let predicted = predict(&context, spec, &design, &drawn)?;
    let mut current_lines = Vec::new();
    for figures in &predicted.corners {
        current_lines.push(format!("{}: {:.3} mA", figures.corner, figures.supply_current * 1e3));
    }
    steps.push(Step { title: "current".into(), lines: current_lines });
    Ok(Sizing { design, steps, predicted })
}

/// the hold capacitor's steps in the search, least and greatest
pub const HOLD_STEP: f64 = 0.1e-12;
pub const HOLD_STEPS: (usize, usize) = (4, 18);
/// the hold capacitor's steps in the second search, where the first misses the bandwidth limit
/// or builds no trial
pub const FALLBACK_HOLD_STEPS: (usize, usize) = (1, 18);

/// bandwidths aimed at, over its target, so that rounding to the grid can be absorbed
const BANDWIDTH_AIMS: [f64; 3] = [1.0, 1.02, 1.05];

/// narrowest and widest switch, and widest follower, of the search, um
pub const SWITCH_LEAST: f64 = 1.0;
pub const SWITCH_MOST: f64 = 2000.0;
pub const FOLLOWER_MOST: f64 = 5000.0;

/// passes over the coupled sizes of one trial; the hold and output nodes settle within them
const TRIAL_PASSES: usize = 12;

/// How a trial meets a switch pole that the hold node puts out of reach.
#[derive(Clone, Copy, PartialEq)]
enum Reach {
    /// it is not built, nor past the widest switch or follower
    Converged,
    /// it takes the fastest switch, and the switch and follower stop at their widest
    Fastest,
}

struct Search {
    best: Option<(f64, Trial, f64, f64, &'static str)>,
    feasible: usize,
    tried: usize,
    built: usize,
}

/// Whether a trial's bandwidth falls short of the specification's limit at any corner.
fn bandwidth_short(context: &Context, trial: &Trial) -> Result<bool, SizingError> {
    let aim = context.conditions.bandwidth;
    for corner in &context.corners {
        let figures = corner_figures(context, &context.devices(corner, trial)?, false);
        if !(figures.bandwidth >= aim) {
            return Ok(true);
        }
    }
    Ok(false)
}

/// The trial of least cost over the grid: hold capacitor, output capacitor, pole split,
/// follower overdrive and bandwidth aim.
fn search(context: &Context, kit: &Kit, spec: &Spec, holds: (usize, usize), reach: Reach) -> Result<Search, SizingError> {
    let mut found = Search { best: None, feasible: 0, tried: 0, built: 0 };
    for hold_step in holds.0..=holds.1 {
        let hold = hold_step as f64 * HOLD_STEP;
        for output_step in 0..=20 {
            let output = output_step as f64 * 0.1e-12;
            for split_step in 0..16 {
                let split = 1.1 * (4.0f64 / 1.1).powf(split_step as f64 / 15.0);
                for (overdrive_target, aim) in FOLLOWER_OVERDRIVES.iter().flat_map(|&o| BANDWIDTH_AIMS.map(|a| (o, a))) {
                    found.tried += 1;
                    let Some(trial) = trial(context, hold, output, split, overdrive_target, aim, reach)? else {
                        continue;
                    };
                    found.built += 1;
                    // judged as drawn, since rounding up a finger moves the output pole
                    let trial = undraw(&draw(context, kit, spec, &trial));
                    let (cost, ok, shortfall, figure) = score(context, &trial)?;
                    if ok {
                        found.feasible += 1;
                    }
                    if found.best.as_ref().map_or(true, |b| cost < b.0) {
                        found.best = Some((cost, trial, split, shortfall, figure));
                    }
                }
            }
        }
    }
    Ok(found)
}

/// Continuous sizes for one point of the search, or None where it cannot be built.
fn trial(
    context: &Context,
    hold: f64,
    output: f64,
    split: f64,
    follower_overdrive: f64,
    aim: f64,
    reach: Reach,
) -> Result<Option<Trial>, SizingError> {
    let c = &context.conditions;
    let target = c.bandwidth * BANDWIDTH_MARGIN * aim;
    let switch_pole = target * split;
    let Some(follower_pole) = two_pole_partner(target, switch_pole) else {
        return Ok(None);
    };
    let mut t = Trial {
        hold,
        output,
        switch: 10.0,
        dummy: 60.0,
        cross: 0.0,
        gate_high: gate_levels(context.typical).last().copied().unwrap_or(0.4),
        follower: 20.0,
        sink: 20.0,
        current: 100e-6,
        boost: 0.0,
        couple: 0.0,
        ground: 0.0,
    };
    let slow = context.slow;
    for _ in 0..TRIAL_PASSES {
        // switch from the slow corner's pole
        t.boost = BOOST_RATIO * (1.0 + BOOT_PARASITIC) * context.devices(slow, &t)?.switch_gate();
        let devices = context.devices(slow, &t)?;
        // where the hold node leaves no resistance for the pole, the fastest switch, whose
        // pole falls short
        let resistance = 1.0 / (2.0 * PI * switch_pole * devices.hold_node(true)) - c.source;
        t.switch = if resistance > 0.0 {
            let ron = devices.on_resistance(context.common_mode, BOOT_PARASITIC) * t.switch;
            ron / resistance
        } else if reach == Reach::Fastest {
            fastest_switch(context, &t)?
        } else {
            return Ok(None);
        };
        if reach == Reach::Fastest {
            t.switch = t.switch.min(SWITCH_MOST);
        }

        // follower from its pole and the slew of the full-scale sine
        let devices = context.devices(slow, &t)?;
        let load = c.load + devices.output_node();
        let gm = 2.0 * PI * follower_pole * load;
        let slew = SLEW_FACTOR * load * 2.0 * PI * c.signal * c.swing;
        let per_current = model::transconductance_per_current(follower_overdrive, slow.temp);
        t.current = (gm / per_current).max(slew);
        let follower = devices.follower;
        t.follower = width_for(follower, t.current, follower_overdrive);
        if reach == Reach::Fastest {
            t.follower = t.follower.min(FOLLOWER_MOST);
        }
        t.sink = width_for(devices.sink, t.current, SINK_OVERDRIVE);

        // dummy cancels the step of its half at the common mode, the cross device the part
        // that follows the held voltage
        t.couple = 0.0;
        let (gate_high, dummy) = dummy_for(context, &t)?;
        t.gate_high = gate_high;
        t.dummy = dummy;
        (t.couple, t.ground) = divider(context.typical, &t, context.common_mode)?;
        t.cross = cross_for(context, &t)?;
    }
    if !(t.switch.is_finite() && t.follower.is_finite() && t.dummy.is_finite()) || t.switch > SWITCH_MOST || t.follower > FOLLOWER_MOST {
        return Ok(None);
    }
    Ok(Some(t))
}

/// The switch width of the highest pole at the slow corner, its dummy scaled with it, over
/// the search's range of widths: a golden-section search on the width's logarithm, since
/// the pole rises with the width until the switch's own capacitance dominates, then falls.
fn fastest_switch(context: &Context, trial: &Trial) -> Result<f64, SizingError> {
    let c = &context.conditions;
    let ratio = trial.dummy / trial.switch;
    let pole = |log_width: f64| -> Result<f64, SizingError> {
        let mut t = *trial;
        t.switch = log_width.exp();
        t.dummy = ratio * t.switch;
        Ok(context.devices(context.slow, &t)?.switch_pole(context.common_mode, c.source, BOOT_PARASITIC))
    };
    let golden = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = (SWITCH_LEAST.ln(), SWITCH_MOST.ln());
    let mut left = high - golden * (high - low);
    let mut right = low + golden * (high - low);
    let (mut at_left, mut at_right) = (pole(left)?, pole(right)?);
    for _ in 0..FASTEST_STEPS {
        if at_left < at_right {
            low = left;
            (left, at_left) = (right, at_right);
            right = low + golden * (high - low);
            at_right = pole(right)?;
        } else {
            high = right;
            (right, at_right) = (left, at_left);
            left = high - golden * (high - low);
            at_left = pole(left)?;
        }
    }
    Ok(((low + high) / 2.0).exp())
}

/// golden-section steps for the fastest switch, each narrowing the range by 0.618: 20
/// steps leave under a part in a thousand of the width
const FASTEST_STEPS: usize = 20;

/// The highest characterised gate level, and the dummy width that cancels at the common
/// mode, whose charge spread over the swing stays within its share at every corner and
/// which stays below threshold at the lowest hold voltage.
fn dummy_for(context: &Context, trial: &Trial) -> Result<(f64, f64), SizingError> {
    let c = &context.conditions;
    let low = context.common_mode - c.swing;
    let high = context.common_mode + c.swing;
    let levels = gate_levels(context.typical);
    let mut fallback = None;
    for &gate_high in &levels {
        let mut t = *trial;
        t.gate_high = gate_high;
        let typical = context.devices(context.typical, &t)?;
        let Ok((per_width, _)) = context.typical.dummy_between(gate_high, context.common_mode) else {
            continue;
        };
        if per_width <= 0.0 {
            continue;
        }
        let cm = context.common_mode;
        let cross = t.cross * context.typical.held_off_charge(cm, cm)?;
        t.dummy = (typical.switch_charge(cm, BOOT_PARASITIC) + cross) / per_width;
        fallback = Some((gate_high, t.dummy));
        let mut ok = true;
        for corner in &context.corners {
            let devices = context.devices(corner, &t)?;
            let (Some(at_low), Some(at_high)) = (devices.dummy_charge(low), devices.dummy_charge(high)) else {
                ok = false;
                break;
            };
            let below = dummy_headroom(devices.switch, devices.dummy_gate_high, low) >= HEADROOM_MARGIN;
            if (at_low - at_high).abs() > DUMMY_SPREAD * c.pedestal * trial.hold || !below {
                ok = false;
                break;
            }
        }
        if ok {
            return Ok((gate_high, t.dummy));
        }
    }
    fallback.ok_or_else(|| SizingError("the constants hold no dummy charge".into()))
}

/// Width of the cross device that leaves the least worst differential step at the full
/// differential input over the corners. Each corner's step is near linear in the width, so
/// the least worst lies where two corners' steps are equal and opposite, or where one is zero.
fn cross_for(context: &Context, trial: &Trial) -> Result<f64, SizingError> {
    let c = &context.conditions;
    let (high, low) = (context.common_mode + c.swing, context.common_mode - c.swing);
    let differential = |width: f64, corner: &CornerConstants| -> Result<f64, SizingError> {
        let mut t = *trial;
        t.cross = width;
        let d = context.devices(corner, &t)?;
        Ok(d.hold_step(high, low, true, BOOT_PARASITIC) - d.hold_step(low, high, true, BOOT_PARASITIC))
    };
    let mut lines = Vec::new();
    for corner in &context.corners {
        let at_zero = differential(0.0, corner)?;
        let slope = differential(1.0, corner)? - at_zero;
        if !(at_zero.is_finite() && slope.is_finite()) {
            return Ok(f64::NAN);
        }
        lines.push((at_zero, slope));
    }
    Ok(least_worst(&lines))
}

/// The width >= 0 at which the largest |a + b w| over the lines (a, b) is least.
pub fn least_worst(lines: &[(f64, f64)]) -> f64 {
    let worst = |width: f64| lines.iter().map(|(a, b)| (a + b * width).abs()).fold(0.0, f64::max);
    let mut candidates = vec![0.0];
    for (i, (a, b)) in lines.iter().enumerate() {
        if *b != 0.0 {
            candidates.push(-a / b);
        }
        for (other_a, other_b) in &lines[i + 1..] {
            if b + other_b != 0.0 {
                candidates.push(-(a + other_a) / (b + other_b));
            }
        }
    }
    candidates
        .into_iter()
        .filter(|w| *w >= 0.0)
        .min_by(|x, y| worst(*x).total_cmp(&worst(*y)))
        .unwrap_or(0.0)
}

/// The divider from the late phase that lifts both halves' dummy gates to the typical level:
/// a capacitor to ground as large as the dummy gates, and the coupling capacitor above them.
fn divider(typical: &CornerConstants, trial: &Trial, common_mode: f64) -> Result<(f64, f64), SizingError> {
    let (_, gate) = typical.dummy_between(trial.gate_high, common_mode)?;
    let dummies = 2.0 * trial.dummy * gate / trial.gate_high;
    let ground = DIVIDER_GROUND * dummies;
    let couple = trial.gate_high / (typical.vdd - trial.gate_high) * (ground + dummies);
    Ok((couple, ground))
}

/// Cost of a trial: its current where every figure holds with margin, else a penalty
/// that grows with the worst relative shortfall, which is returned with its figure.
fn score(context: &Context, trial: &Trial) -> Result<(f64, bool, f64, &'static str), SizingError> {
    let c = &context.conditions;
    let mut worst: (f64, &'static str) = (f64::NEG_INFINITY, "");
    let mut current: f64 = 0.0;
    for corner in &context.corners {
        let d = context.devices(corner, trial)?;
        let figures = corner_figures(context, &d, false);
        let shortfalls = [
            (c.bandwidth * BANDWIDTH_MARGIN / figures.bandwidth - 1.0, "bandwidth"),
            (figures.noise / (c.noise / NOISE_MARGIN) - 1.0, "noise"),
            (figures.pedestal_range / (c.pedestal_range / PEDESTAL_MARGIN) - 1.0, "pedestal_range"),
            (DUMMY_REMOVED_FACTOR * c.pedestal / figures.dummy_removed - 1.0, "dummy_removed"),
            (figures.supply_current / (c.current / CURRENT_MARGIN) - 1.0, "supply_current"),
            (10f64.powf((figures.feedthrough - c.feedthrough) / 20.0) * FEEDTHROUGH_MARGIN - 1.0, "feedthrough"),
        ];
        for (shortfall, name) in shortfalls {
            let shortfall = if shortfall.is_nan() { f64::INFINITY } else { shortfall };
            if shortfall > worst.0 {
                worst = (shortfall, name);
            }
        }
        current = current.max(figures.supply_current);
    }
    let ok = worst.0 <= 0.0;
    let cost = if ok { current } else { 1.0 + worst.0 };
    Ok((cost, ok, worst.0, worst.1))
}

/// Worst absolute differential step over the differential inputs of -2, 0 and +2 swings,
/// from the step of one half at its hold voltage with the other half at its own.
pub fn pedestal_range(step: impl Fn(f64, f64) -> f64, common_mode: f64, swing: f64) -> f64 {
    let mut worst: f64 = 0.0;
    for differential in [-2.0 * swing, 0.0, 2.0 * swing] {
        let high = common_mode + differential / 2.0;
        let low = common_mode - differential / 2.0;
        let plus = step(high, low);
        let minus = step(low, high);
        let difference = (plus - minus).abs();
        if difference.is_nan() {
            return f64::NAN;
        }
        if difference > worst {
            worst = difference;
        }
    }
    worst
}

fn feedthrough_db(devices: &Devices, cancelled: bool) -> f64 {
    let mut coupling = (devices.switch_width * devices.switch.drain_source).abs() + devices.switch_width * model::SWITCH_WIRING;
    if cancelled {
        coupling *= CANCEL_RESIDUAL;
    }
    20.0 * (coupling / (devices.hold_node(true) + coupling)).log10()
}

fn corner_figures(context: &Context, d: &Devices, cancelled: bool) -> CornerFigures {
    let c = &context.conditions;
    let cm = context.common_mode;
    let bandwidth = d.bandwidth(cm, c.source, c.load, BOOT_PARASITIC);
    let terms = d.noise_terms(cm, c.source, c.load, BOOT_PARASITIC, NOISE_LOW);
    let noise = (2.0 * terms.iter().sum::<f64>()).sqrt();

    // the pedestal bench and the feedthrough bench read the outputs
    let gain = d.follower_gain();
    let step = |hold: f64, other: f64| d.hold_step(hold, other, true, BOOT_PARASITIC);
    let range = gain * pedestal_range(step, cm, c.swing);
    let removed = gain * (d.hold_step(cm, cm, false, BOOT_PARASITIC) - step(cm, cm)).abs();

    let vdd = d.vdd();
    let gate = d.switch_gate() * (1.0 + BOOT_PARASITIC);
    // the clock driver and bootstrap device gates taken as much again as the switch gate,
    // and the divider's coupling capacitor once for both halves
    let switched = 2.0 * 2.0 * 2.0 * gate + d.dummy_couple;
    let supply_current = model::supply_current(d.follower_current, d.bias_current, c.sample_rate * vdd * switched);

    let poles = [d.switch_pole(cm, c.source, BOOT_PARASITIC), d.follower_pole(c.load)];
    let settling = model::settling_error(c.duty / c.sample_rate, &poles);
    let slew = model::slew_swing(d.follower_current, c.load + d.output_node(), c.signal);
    let hold_time = (1.0 - c.duty) / c.sample_rate;
    let droop = -droop(d.switch_width * d.switch.off_current, hold_time, d.hold_node(true));

    CornerFigures {
        corner: d.corner.name.clone(),
        bandwidth,
        noise,
        noise_terms: terms,
        pedestal: 0.0,
        pedestal_range: range,
        dummy_removed: removed,
        dummy_level: d.dummy_gate_high,
        feedthrough: feedthrough_db(d, cancelled) + 20.0 * gain.log10(),
        supply_current,
        slew_swing: slew,
        settling_error: settling,
        droop,
    }
}

fn noise_lines(context: &Context, trial: &Trial) -> Result<Vec<String>, SizingError> {
    let c = &context.conditions;
    let mut lines = Vec::new();
    for corner in &context.corners {
        let d = context.devices(corner, trial)?;
        let [sampled, thermal, flicker] = d.noise_terms(context.common_mode, c.source, c.load, BOOT_PARASITIC, NOISE_LOW);
        let total = (2.0 * (sampled + thermal + flicker)).sqrt();
        lines.push(format!(
            "{}: differential {:.0} uV = switch {:.0}, follower thermal {:.0}, flicker {:.0} (uV, each term differential)",
            corner.name,
            total * 1e6,
            (2.0 * sampled).sqrt() * 1e6,
            (2.0 * thermal).sqrt() * 1e6,
            (2.0 * flicker).sqrt() * 1e6
        ));
    }
    Ok(lines)
}

fn pedestal_lines(context: &Context, trial: &Trial) -> Result<Vec<String>, SizingError> {
    let c = &context.conditions;
    let cm = context.common_mode;
    let mut lines = vec![
        format!("dummy {:.2} um by {:.2} um, gate rising to {:.2} V", trial.dummy, SWITCH_LENGTH, trial.gate_high),
        format!("cross device {:.2} um by {:.2} um, gate on the other half's boost plate", trial.cross, SWITCH_LENGTH),
    ];
    for corner in &context.corners {
        let d = context.devices(corner, trial)?;
        let (low, high) = (cm - c.swing, cm + c.swing);
        lines.push(format!(
            "{}: step per side {:+.3} mV at {low:.2} V, {:+.3} mV at {high:.2} V; switch charge {:.2} fC, dummy {:.2} fC, cross {:.2} fC; removed dummy {:.2} mV",
            corner.name,
            d.hold_step(low, high, true, BOOT_PARASITIC) * 1e3,
            d.hold_step(high, low, true, BOOT_PARASITIC) * 1e3,
            d.switch_charge(cm, BOOT_PARASITIC) * 1e15,
            d.dummy_charge(cm).unwrap_or(f64::NAN) * 1e15,
            d.cross_charge(cm, cm).unwrap_or(f64::NAN) * 1e15,
            (d.hold_step(cm, cm, false, BOOT_PARASITIC) - d.hold_step(cm, cm, true, BOOT_PARASITIC)).abs() * 1e3
        ));
    }
    Ok(lines)
}

/// Drawn sizes on the kit's grid.
fn draw(context: &Context, kit: &Kit, spec: &Spec, t: &Trial) -> Design {
    let grid = kit.rules.grid;
    let kind = context.kind;
    let round = |value: f64, digits: i32| (value * 10f64.powi(digits)).round() / 10f64.powi(digits);
    Design {
        kit: kit.name.to_string(),
        spec: spec.name.clone(),
        follower_kind: kind,
        common_mode_v: round(context.common_mode, 3),
        hold_pf: round(t.hold * 1e12, 3),
        output_pf: round(t.output * 1e12, 3),
        boost_ff: round(t.boost * 1e15, 1),
        dummy_couple_ff: round(t.couple * 1e15, 1),
        dummy_ground_ff: round(t.ground * 1e15, 1),
        dummy_gate_high_v: t.gate_high,
        follower_current_ua: round(t.current * 1e6, 1),
        reference_current_ua: round(t.current / mirror_ratio(t.sink) * 1e6, 1),
        feedthrough_cancel: false,
        switch: Transistor::drawn(MosKind::N, t.switch, SWITCH_LENGTH, SWITCH_FINGER, grid),
        dummy: Transistor::drawn(MosKind::N, t.dummy, SWITCH_LENGTH, DUMMY_FINGER, grid),
        cross: Transistor::drawn(MosKind::N, t.cross.max(kit.nmos.min_finger_width as f64 / 1000.0), SWITCH_LENGTH, DUMMY_FINGER, grid),
        follower: Transistor::drawn(kind, t.follower, context.length, FOLLOWER_FINGER, grid),
        sink: Transistor::drawn(kind, t.sink, SINK_LENGTH, FOLLOWER_FINGER, grid),
        bootstrap: Bootstrap::scaled(Transistor::drawn(MosKind::N, t.switch, SWITCH_LENGTH, SWITCH_FINGER, grid).width_um(), grid),
    }
}

fn undraw(design: &Design) -> Trial {
    Trial {
        hold: design.hold_capacitance(),
        output: design.output_capacitance(),
        switch: design.switch.width_um(),
        dummy: design.dummy.width_um(),
        cross: design.cross.width_um(),
        gate_high: design.dummy_gate_high_v,
        follower: design.follower.width_um(),
        sink: design.sink.width_um(),
        current: design.follower_current(),
        boost: design.boost_capacitance(),
        couple: design.dummy_couple_ff * 1e-15,
        ground: design.dummy_ground_ff * 1e-15,
    }
}

fn predict(context: &Context, spec: &Spec, design: &Design, drawn: &Trial) -> Result<Predicted, SizingError> {
    let mut corners = Vec::new();
    let mut headroom_lines = Vec::new();
    for corner in &context.corners {
        let d = context.devices(corner, drawn)?;
        corners.push(corner_figures(context, &d, design.feedthrough_cancel));
        let follower_overdrive = overdrive(d.follower, d.follower_width, d.follower_current);
        let (margin, device) = headroom(
            corner,
            context.kind,
            context.length,
            context.common_mode,
            context.conditions.swing,
            follower_overdrive,
            design.dummy_gate_high_v,
        )?;
        headroom_lines.push((corner.name.clone(), margin, device));
    }
    Ok(Predicted::new(spec, corners, headroom_lines, context.conditions.swing))
}
