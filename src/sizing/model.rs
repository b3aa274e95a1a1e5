use std::f64::consts::PI;

use crate::equations::{kelvin, rc_pole, two_pole_bandwidth, BOLTZMANN};
use crate::kit::{CornerConstants, MosConstants};

/// electron charge, C
const CHARGE: f64 = 1.602176634e-19;
/// subthreshold slope factor that bounds gm/I
pub const SLOPE_FACTOR: f64 = 1.3;

/// wiring per um of follower width, from the extracted top cell: on the hold node, and on
/// the output node to the rails (the coupling between the two follows the gate and is left out)
pub const HOLD_WIRING: f64 = 0.063e-15;
pub const OUTPUT_WIRING: f64 = 0.34e-15;
/// input-to-hold coupling of the drawn switch's wiring per um of its width, from the
/// extracted switch of the design signed off at five corners: 1.79 fF on 15.08 um, its hold
/// side drawn quiet
pub const SWITCH_WIRING: f64 = 0.119e-15;

/// One corner's view of a design, in SI units and magnitudes.
#[derive(Clone, Debug)]
pub struct Devices<'a> {
    pub corner: &'a CornerConstants,
    pub switch: &'a MosConstants,
    pub follower: &'a MosConstants,
    pub sink: &'a MosConstants,
    /// sized widths in um, lengths come with the constants
    pub switch_width: f64,
    pub dummy_width: f64,
    /// the held-off device whose gate is the other half's boost plate
    pub cross_width: f64,
    pub follower_width: f64,
    pub sink_width: f64,
    /// each follower's current at this corner, as its sink mirrors it
    pub follower_current: f64,
    /// the reference and any fold branch of the bias mirror
    pub bias_current: f64,
    pub hold_capacitance: f64,
    pub output_capacitance: f64,
    pub boost_capacitance: f64,
    /// the level on the dummy gates at this corner
    pub dummy_gate_high: f64,
    /// the divider's coupling capacitor, shared by both halves
    pub dummy_couple: f64,
    /// F per um of follower width: the well that a body tied to the output puts on it
    pub well: f64,
}

pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * kelvin(celsius) / CHARGE
}

/// Current of a mirror's output over its diode's at equal widths, each drain at its own
/// voltage magnitude, by the output conductance over current `lambda` (1/V).
pub fn mirror_copy(lambda: f64, output: f64, diode: f64) -> f64 {
    (1.0 + lambda * output.max(0.0)) / (1.0 + lambda * diode)
}

/// Both followers, the bias mirror's branches, and the switched charge drawn from the supply.
pub fn supply_current(follower: f64, bias: f64, switched: f64) -> f64 {
    2.0 * follower + bias + switched
}

/// What is left of a step after `time`, the poles taken as time constants in series.
pub fn settling_error(time: f64, poles: &[f64]) -> f64 {
    let tau: f64 = poles.iter().map(|p| 1.0 / (2.0 * PI * p)).sum();
    (-time / tau).exp()
}

/// Amplitude of a sine at `frequency` that a fixed current can follow on a capacitance.
pub fn slew_swing(current: f64, capacitance: f64, frequency: f64) -> f64 {
    current / capacitance / (2.0 * PI * frequency)
}

/// Channel charge of a gate area at an overdrive, none below threshold.
pub fn channel_charge(area: f64, cox: f64, overdrive: f64) -> f64 {
    area * cox * overdrive.max(0.0)
}

/// Overdrive of a device in saturation carrying `current`, square law.
pub fn overdrive(mos: &MosConstants, width: f64, current: f64) -> f64 {
    (2.0 * current / (mos.mu_cox * width / mos.length)).sqrt()
}

/// Transconductance in saturation, the square law bounded by weak inversion.
pub fn transconductance(mos: &MosConstants, width: f64, current: f64, celsius: f64) -> f64 {
    let strong = (2.0 * mos.mu_cox * width / mos.length * current).sqrt();
    let weak = current / (SLOPE_FACTOR * thermal_voltage(celsius));
    // the two limits joined in series, which holds through moderate inversion
    1.0 / (1.0 / strong + 1.0 / weak)
}

/// Transconductance over current at a square-law overdrive, as `transconductance` gives it.
pub fn transconductance_per_current(overdrive: f64, celsius: f64) -> f64 {
    1.0 / (overdrive / 2.0 + SLOPE_FACTOR * thermal_voltage(celsius))
}

/// Width that carries `current` at `overdrive` in saturation.
pub fn width_for(mos: &MosConstants, current: f64, overdrive: f64) -> f64 {
    2.0 * current * mos.length / (mos.mu_cox * overdrive * overdrive)
}

impl Devices<'_> {
    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    /// Gate capacitance of the conducting switch, per the whole width.
    pub fn switch_gate(&self) -> f64 {
        let s = self.switch;
        self.switch_width * (s.length * s.cox + 2.0 * s.overlap)
    }

    /// Fraction of the supply that the boost capacitor puts across the switch gate.
    pub fn boost_fraction(&self, parasitic: f64) -> f64 {
        let load = self.switch_gate() * (1.0 + parasitic);
        self.boost_capacitance / (self.boost_capacitance + load)
    }

    pub fn switch_overdrive(&self, hold: f64, parasitic: f64) -> f64 {
        self.boost_fraction(parasitic) * self.vdd() - self.switch.vth(hold)
    }

    /// On-resistance at the bootstrapped gate, scaled from the characterised full-supply point.
    pub fn on_resistance(&self, hold: f64, parasitic: f64) -> f64 {
        let full = self.vdd() - self.switch.vth(hold);
        let actual = self.switch_overdrive(hold, parasitic);
        if actual <= 0.0 {
            return f64::INFINITY;
        }
        self.switch.ron_width_at(hold) / self.switch_width * full / actual
    }

    /// Follower gate load on the hold node: gate-drain overlap, and gate-source with the gain removed.
    pub fn follower_input(&self) -> f64 {
        let f = self.follower;
        let gain = 0.9;
        self.follower_width * (f.overlap + 2.0 / 3.0 * f.length * f.cox * (1.0 - gain))
    }

    /// Everything on one hold node in hold.
    pub fn hold_node(&self, with_dummy: bool) -> f64 {
        let s = self.switch;
        let mut total = self.hold_capacitance
            + self.switch_width * (s.junction + s.overlap)
            + self.follower_input()
            + self.follower_width * HOLD_WIRING
            + 2.0 * self.cross_width * (s.junction + s.overlap);
        if with_dummy {
            total += 2.0 * self.dummy_width * (s.junction + s.overlap);
        }
        total
    }

    /// Everything on one output node.
    pub fn output_node(&self) -> f64 {
        // a tied body puts the drain junction and the well on the output, a grounded one the source junction
        let follower = self.follower_width * (self.follower.junction + self.well);
        let sink = self.sink_width * (self.sink.junction + self.sink.overlap);
        self.output_capacitance + follower + sink + self.follower_width * OUTPUT_WIRING
    }

    /// Gain from the hold node to the output: the follower's transconductance against its own
    /// and its sink's output conductance.
    pub fn follower_gain(&self) -> f64 {
        let gm = self.follower_gm();
        let conductance = (self.follower.output_conductance + self.sink.output_conductance) * self.follower_current;
        gm / (gm + conductance)
    }

    pub fn follower_gm(&self) -> f64 {
        transconductance(self.follower, self.follower_width, self.follower_current, self.corner.temp)
    }

    pub fn sink_gm(&self) -> f64 {
        transconductance(self.sink, self.sink_width, self.follower_current, self.corner.temp)
    }

    pub fn switch_pole(&self, hold: f64, source: f64, parasitic: f64) -> f64 {
        rc_pole(self.on_resistance(hold, parasitic) + source, self.hold_node(true))
    }

    pub fn follower_pole(&self, load: f64) -> f64 {
        rc_pole(1.0 / self.follower_gm(), load + self.output_node())
    }

    pub fn bandwidth(&self, hold: f64, source: f64, load: f64, parasitic: f64) -> f64 {
        two_pole_bandwidth(self.switch_pole(hold, source, parasitic), self.follower_pole(load))
    }

    /// Charge the switch leaves on the hold node at turn-off: its share of the channel, and
    /// its hold-side overlap over the whole fall of the gate, both fitted to the release
    /// of the characterised switch.
    pub fn switch_charge(&self, hold: f64, parasitic: f64) -> f64 {
        let s = self.switch;
        let release = &self.corner.release;
        let area = self.switch_width * s.length;
        let gate_high = hold + self.boost_fraction(parasitic) * self.vdd();
        release.channel_share * channel_charge(area, s.cox, self.switch_overdrive(hold, parasitic))
            + self.switch_width * release.overlap * gate_high
    }

    /// Charge the dummy takes back as its gate rises to the high level.
    pub fn dummy_charge(&self, hold: f64) -> Option<f64> {
        let (charge, _) = self.corner.dummy_between(self.dummy_gate_high, hold).ok()?;
        Some(self.dummy_width * charge)
    }

    /// Charge the cross device gives back to this hold node as its gate, the other half's
    /// boost plate, falls from the other half's input to ground.
    pub fn cross_charge(&self, hold: f64, other: f64) -> Option<f64> {
        if self.cross_width == 0.0 {
            return Some(0.0);
        }
        Some(self.cross_width * self.corner.held_off_charge(other, hold).ok()?)
    }

    /// Step of one hold node at `hold` with the other half at `other`, negative when charge
    /// is lost.
    pub fn hold_step(&self, hold: f64, other: f64, with_dummy: bool, parasitic: f64) -> f64 {
        let taken = if with_dummy { self.dummy_charge(hold).unwrap_or(f64::NAN) } else { 0.0 };
        let given = self.switch_charge(hold, parasitic) + self.cross_charge(hold, other).unwrap_or(f64::NAN);
        (taken - given) / self.hold_node(with_dummy)
    }

    /// Channel charge of the dummy at the high level, none while it stays below threshold.
    pub fn dummy_channel(&self, hold: f64) -> f64 {
        let s = self.switch;
        channel_charge(self.dummy_width * s.length, s.cox, self.dummy_gate_high - hold - s.vth(hold))
    }

    /// Sampled, thermal and flicker variances of one side, V^2.
    pub fn noise_terms(&self, hold: f64, source: f64, load: f64, parasitic: f64, low: f64) -> [f64; 3] {
        let kt = BOLTZMANN * kelvin(self.corner.temp);
        let ron = self.on_resistance(hold, parasitic);
        let sampled = kt / self.hold_node(true) * ron / (ron + source);

        let f = self.follower;
        let gm = self.follower_gm();
        let ratio = self.sink_gm() / gm;
        let thermal = f.gamma * (1.0 + ratio) * kt / (load + self.output_node());

        // 1/f from `low` to the follower pole
        let pole = self.follower_pole(load);
        let follower = f.flicker_between(self.follower_width * f.length, low, pole);
        let sink = self.sink.flicker_between(self.sink_width * self.sink.length, low, pole) * ratio * ratio;
        let flicker = follower + sink;
        [sampled, thermal, flicker]
    }
}
