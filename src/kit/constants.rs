use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

use super::MosKind;

/// Device constants of one kit at its signed-off corners, as `hois characterise` writes them.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constants {
    pub kit: String,
    pub corner: Vec<CornerConstants>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerConstants {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    /// degrees Celsius
    pub temp: f64,
    pub mim: MimConstants,
    pub mos: Vec<MosConstants>,
    /// the held-off dummy, nfet at the switch length
    pub dummy: Vec<DummyCharge>,
    /// the switch's charge at turn-off, nfet at the switch length
    pub release: Release,
}

/// Charge per width that a switch leaves on its hold node as its gate falls from the input
/// plus vdd to ground, and the two terms fitted to it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Release {
    /// part of the channel charge that goes to the hold node
    pub channel_share: f64,
    /// F/um, hold-side overlap over the whole fall of the gate
    pub overlap: f64,
    /// V
    pub input: Vec<f64>,
    /// C/um
    pub charge: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MimConstants {
    /// F/um^2
    pub area: f64,
    /// F/um of drawn perimeter
    pub perimeter: f64,
}

/// Magnitudes throughout, so the same fields serve both polarities.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosConstants {
    pub kind: MosKind,
    /// um
    pub length: f64,
    /// A/V^2, square law in saturation at the characterised bias
    pub mu_cox: f64,
    /// V, at zero source-bulk voltage
    pub vth0: f64,
    /// V^0.5
    pub body: f64,
    /// V, the surface potential 2 phi_F of the body fit
    pub phi: f64,
    /// F/um^2, gate capacitance per area in strong inversion, overlap removed
    pub cox: f64,
    /// F/um, gate to one diffusion with the channel off, fringe included
    pub overlap: f64,
    /// F/um, drain to source with the channel off; the models give it either sign
    pub drain_source: f64,
    /// F/um, one diffusion of the drawn finger to bulk
    pub junction: f64,
    /// thermal noise factor in saturation
    pub gamma: f64,
    /// V^2 um^2, gate-referred flicker density at 1 Hz times gate area
    pub flicker: f64,
    /// the density falls as 1/f to this power
    pub flicker_exponent: f64,
    /// A/um, gate on the source and 0.4 V across the channel
    pub off_current: f64,
    /// 1/V, the rise of the saturation current over itself per volt of drain voltage, from
    /// vdd/2 to 0.25 V past it, at 0.3 V of overdrive
    pub output_conductance: f64,
    /// V, source voltages of the on-resistance points
    pub ron_source: Vec<f64>,
    /// ohm um, at a gate-source voltage of vdd and 1 mV across the channel
    pub ron_width: Vec<f64>,
}

/// Charge drawn from the hold node per um of dummy width as its gate rises from 0 to `gate_high`.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DummyCharge {
    pub gate_high: f64,
    /// V
    pub hold: Vec<f64>,
    /// C/um
    pub charge: Vec<f64>,
    /// C/um drawn from the gate driver, the mean over the hold voltages
    pub gate: f64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ConstantsError(pub String);

impl fmt::Display for ConstantsError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for ConstantsError {}

impl Constants {
    pub fn parse(text: &str) -> Result<Constants, ConstantsError> {
        let constants: Constants = toml::from_str(text).map_err(|e| ConstantsError(e.to_string()))?;
        constants.check()?;
        Ok(constants)
    }

    pub fn read(path: &Path) -> Result<Constants, ConstantsError> {
        let text = std::fs::read_to_string(path).map_err(|e| ConstantsError(format!("{}: {e}", path.display())))?;
        Constants::parse(&text).map_err(|e| ConstantsError(format!("{}: {e}", path.display())))
    }

    /// The constants built into hois from the committed `kits/KIT.toml`.
    pub fn built_in(kit: &super::Kit) -> Result<Constants, ConstantsError> {
        Constants::parse(kit.constants).map_err(|e| ConstantsError(format!("built-in kits/{}.toml: {e}", kit.name)))
    }

    pub fn to_toml(&self) -> Result<String, ConstantsError> {
        toml::to_string(self).map_err(|e| ConstantsError(e.to_string()))
    }

    pub fn corner(&self, name: &str) -> Result<&CornerConstants, ConstantsError> {
        self.corner
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| ConstantsError(format!("no constants for corner '{name}'")))
    }

    fn check(&self) -> Result<(), ConstantsError> {
        if self.corner.is_empty() {
            return Err(ConstantsError("no corner".into()));
        }
        for corner in &self.corner {
            let at = |field: &str| format!("corner {}: {field}", corner.name);
            if !(corner.vdd > 0.0) {
                return Err(ConstantsError(at("vdd must be positive")));
            }
            if !(corner.mim.area > 0.0) || !(corner.mim.perimeter >= 0.0) {
                return Err(ConstantsError(at("mim capacitance must be positive")));
            }
            for mos in &corner.mos {
                let positive = [
                    ("length", mos.length),
                    ("mu_cox", mos.mu_cox),
                    ("vth0", mos.vth0),
                    ("phi", mos.phi),
                    ("cox", mos.cox),
                    ("overlap", mos.overlap),
                    ("junction", mos.junction),
                    ("gamma", mos.gamma),
                    ("flicker", mos.flicker),
                    ("flicker_exponent", mos.flicker_exponent),
                ];
                for (field, value) in positive {
                    if !(value > 0.0) || !value.is_finite() {
                        return Err(ConstantsError(at(&format!("{:?} {} um: {field} must be positive", mos.kind, mos.length))));
                    }
                }
                if !(mos.body >= 0.0) || !(mos.off_current >= 0.0) || !(mos.output_conductance >= 0.0) || !mos.drain_source.is_finite() {
                    return Err(ConstantsError(at(
                        "body, off_current and output_conductance must not be negative, drain_source must be a number",
                    )));
                }
                table(&mos.ron_source, &mos.ron_width).map_err(|e| ConstantsError(at(&format!("on-resistance: {e}"))))?;
            }
            let release = &corner.release;
            if !(release.channel_share > 0.0 && release.channel_share < 1.0) || !(release.overlap > 0.0) {
                return Err(ConstantsError(at("release share must lie in (0, 1) and its overlap be positive")));
            }
            table(&release.input, &release.charge).map_err(|e| ConstantsError(at(&format!("release: {e}"))))?;
            for dummy in &corner.dummy {
                table(&dummy.hold, &dummy.charge).map_err(|e| ConstantsError(at(&format!("dummy at {} V: {e}", dummy.gate_high))))?;
            }
        }
        Ok(())
    }
}

fn table(x: &[f64], y: &[f64]) -> Result<(), String> {
    if x.len() < 2 || x.len() != y.len() {
        return Err(format!("{} points against {} values, at least two needed", x.len(), y.len()));
    }
    if x.windows(2).any(|w| !(w[1] > w[0])) {
        return Err("points must rise".into());
    }
    if y.iter().any(|v| !v.is_finite()) {
        return Err("a value is not a number".into());
    }
    Ok(())
}

/// Linear interpolation in a rising table; outside it the end segment is extended.
pub fn interpolate(x: &[f64], y: &[f64], at: f64) -> f64 {
    let last = x.len() - 1;
    let i = x.iter().position(|&v| v > at).unwrap_or(last).clamp(1, last);
    let t = (at - x[i - 1]) / (x[i] - x[i - 1]);
    y[i - 1] + t * (y[i] - y[i - 1])
}

impl CornerConstants {
    pub fn mos(&self, kind: MosKind, length: f64) -> Result<&MosConstants, ConstantsError> {
        self.mos
            .iter()
            .find(|m| m.kind == kind && (m.length - length).abs() < 1e-6)
            .ok_or_else(|| ConstantsError(format!("corner {}: no {kind:?} constants at {length} um", self.name)))
    }

    pub fn dummy(&self, gate_high: f64) -> Result<&DummyCharge, ConstantsError> {
        self.dummy
            .iter()
            .find(|d| (d.gate_high - gate_high).abs() < 1e-6)
            .ok_or_else(|| ConstantsError(format!("corner {}: no dummy charge at {gate_high} V", self.name)))
    }

    /// Charge per um that a held-off device takes from its source and drain as its gate rises
    /// from ground to `level`, at any level from ground up. Outside the characterised levels
    /// the charge is taken linear in the level: from none at ground below the lowest, and
    /// along the top two above the highest, where the overlap carries it.
    pub fn held_off_charge(&self, level: f64, hold: f64) -> Result<f64, ConstantsError> {
        let mut levels: Vec<&DummyCharge> = self.dummy.iter().collect();
        levels.sort_by(|a, b| a.gate_high.total_cmp(&b.gate_high));
        let (Some(lowest), [.., below_top, top]) = (levels.first(), levels.as_slice()) else {
            return Err(ConstantsError(format!("corner {}: fewer than two dummy levels", self.name)));
        };
        if level < 0.0 || !level.is_finite() {
            return Err(ConstantsError(format!("corner {}: gate level {level} V is below ground", self.name)));
        }
        if level < lowest.gate_high {
            return Ok(level / lowest.gate_high * lowest.charge_at(hold));
        }
        if level > top.gate_high {
            let per_volt = (top.charge_at(hold) - below_top.charge_at(hold)) / (top.gate_high - below_top.gate_high);
            return Ok(top.charge_at(hold) + (level - top.gate_high) * per_volt);
        }
        Ok(self.dummy_between(level, hold)?.0)
    }

    /// Charge per um taken from the hold node and charge per um drawn from the gate driver,
    /// at a gate level between characterised ones, linear in the level. A level outside the
    /// table is taken at most half a step beyond it.
    pub fn dummy_between(&self, gate_high: f64, hold: f64) -> Result<(f64, f64), ConstantsError> {
        let mut levels: Vec<&DummyCharge> = self.dummy.iter().collect();
        levels.sort_by(|a, b| a.gate_high.partial_cmp(&b.gate_high).unwrap());
        if levels.len() < 2 {
            return Err(ConstantsError(format!("corner {}: fewer than two dummy levels", self.name)));
        }
        let upper = levels
            .iter()
            .position(|d| d.gate_high >= gate_high)
            .unwrap_or(levels.len() - 1)
            .max(1);
        let (a, b) = (levels[upper - 1], levels[upper]);
        let step = b.gate_high - a.gate_high;
        if gate_high < a.gate_high - step / 2.0 || gate_high > b.gate_high + step / 2.0 || !gate_high.is_finite() {
            return Err(ConstantsError(format!(
                "corner {}: dummy level {gate_high} V is beyond the characterised {} to {} V",
                self.name,
                levels[0].gate_high,
                levels[levels.len() - 1].gate_high
            )));
        }
        let share = (gate_high - a.gate_high) / step;
        let charge = a.charge_at(hold) + share * (b.charge_at(hold) - a.charge_at(hold));
        let gate = a.gate + share * (b.gate - a.gate);
        Ok((charge, gate))
    }
}

impl MosConstants {
    /// Threshold magnitude with the source `vsb` above the bulk.
    pub fn vth(&self, vsb: f64) -> f64 {
        self.vth0 + self.body * ((self.phi + vsb.max(-self.phi / 2.0)).sqrt() - self.phi.sqrt())
    }

    /// On-resistance times width at a gate-source voltage of vdd, at this source voltage.
    pub fn ron_width_at(&self, source: f64) -> f64 {
        interpolate(&self.ron_source, &self.ron_width, source)
    }
}

impl MosConstants {
    /// Gate-referred flicker variance of a gate area from `low` to `high`.
    pub fn flicker_between(&self, area: f64, low: f64, high: f64) -> f64 {
        let rise = 1.0 - self.flicker_exponent;
        let spread = if rise.abs() < 1e-6 {
            (high / low).ln()
        } else {
            (high.powf(rise) - low.powf(rise)) / rise
        };
        self.flicker / area * spread
    }
}

impl DummyCharge {
    pub fn charge_at(&self, hold: f64) -> f64 {
        interpolate(&self.hold, &self.charge, hold)
    }
}
