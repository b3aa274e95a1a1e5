use std::fmt::Write;

use super::{Design, DUMMY_REMOVED_FACTOR};
use crate::spec::{Limit, Spec};

/// What the sizing predicts at one corner, in SI units.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerFigures {
    pub corner: String,
    pub bandwidth: f64,
    /// differential, rms
    pub noise: f64,
    /// sampled switch, follower thermal and flicker variance of one side
    pub noise_terms: [f64; 3],
    /// differential step at zero input
    pub pedestal: f64,
    pub pedestal_range: f64,
    /// differential step at zero input with one dummy taken away
    pub dummy_removed: f64,
    /// level the divider lifts the dummy gates to
    pub dummy_level: f64,
    pub feedthrough: f64,
    pub supply_current: f64,
    /// largest amplitude of the sfdr tone that the follower current can follow
    pub slew_swing: f64,
    /// fraction left after one track phase
    pub settling_error: f64,
    /// fall of one hold node over a hold phase, through the off switch
    pub droop: f64,
}

impl CornerFigures {
    /// A figure under the name and in the unit that signoff reports it.
    pub fn figure(&self, name: &str) -> Option<f64> {
        Some(match name {
            "track.bw_ghz" => self.bandwidth / 1e9,
            "noise.out_uv" => self.noise * 1e6,
            "pedestal.diff_mv" => self.pedestal * 1e3,
            "pedestal.range_mv" => self.pedestal_range * 1e3,
            "feedthrough.ft_db" => self.feedthrough,
            "dynamic.idd_ma" => self.supply_current * 1e3,
            _ => return None,
        })
    }

    fn lines(&self) -> Vec<(&'static str, f64)> {
        let side = |v: f64| (2.0 * v).sqrt() * 1e6;
        vec![
            ("track.bw_ghz", self.bandwidth / 1e9),
            ("noise.out_uv", self.noise * 1e6),
            ("noise.switch_uv", side(self.noise_terms[0])),
            ("noise.thermal_uv", side(self.noise_terms[1])),
            ("noise.flicker_uv", side(self.noise_terms[2])),
            ("pedestal.diff_mv", self.pedestal * 1e3),
            ("pedestal.range_mv", self.pedestal_range * 1e3),
            ("pedestal.dummy_removed_mv", self.dummy_removed * 1e3),
            ("pedestal.dummy_level_mv", self.dummy_level * 1e3),
            ("feedthrough.ft_db", self.feedthrough),
            ("dynamic.idd_ma", self.supply_current * 1e3),
            ("slew.swing_v", self.slew_swing),
            ("settling.error_ppm", self.settling_error * 1e6),
            ("droop.hold_uv", self.droop * 1e6),
        ]
    }
}

/// A predicted figure outside its limit.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub row: String,
    pub corner: String,
    pub figure: String,
    pub value: f64,
    pub limit: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Predicted {
    pub corners: Vec<CornerFigures>,
    /// least headroom margin of each corner, V, with the device that sets it
    pub headroom: Vec<(String, f64, &'static str)>,
    pub misses: Vec<Miss>,
}

fn limit_text(limit: &Limit, unit: &str) -> String {
    match limit {
        Limit::Min(v) => format!("min {v} {unit}"),
        Limit::Max(v) => format!("max {v} {unit}"),
    }
}

/// Every predicted figure outside the specification's limit, and the method's own bounds:
/// headroom at every corner, the `dummy_removed` step clear of the pedestal limit, and a
/// follower current that can follow the full-scale tone.
pub fn misses(
    spec: &Spec,
    corners: &[CornerFigures],
    headroom: &[(String, f64, &'static str)],
    swing: f64,
) -> Vec<Miss> {
    let mut found = Vec::new();
    for figures in corners {
        for row in &spec.rows {
            // rows over mismatch samples and stretch rows are not predicted
            if row.samples.is_some() || row.stretch {
                continue;
            }
            let Some(value) = figures.figure(&row.figure) else { continue };
            if !row.limit.met(value) || !value.is_finite() {
                found.push(Miss {
                    row: row.name.clone(),
                    corner: figures.corner.clone(),
                    figure: row.figure.clone(),
                    value,
                    limit: limit_text(&row.limit, &row.unit),
                });
            }
        }
        if let Ok(row) = spec.row("pedestal") {
            let floor = DUMMY_REMOVED_FACTOR * row.limit.value();
            let value = figures.dummy_removed * 1e3;
            if !(value >= floor) {
                found.push(Miss {
                    row: "dummy_removed".into(),
                    corner: figures.corner.clone(),
                    figure: "pedestal.dummy_removed_mv".into(),
                    value,
                    limit: format!("min {floor} mV"),
                });
            }
        }
        if !(figures.slew_swing >= swing) {
            found.push(Miss {
                row: "slew".into(),
                corner: figures.corner.clone(),
                figure: "slew.swing_v".into(),
                value: figures.slew_swing,
                limit: format!("min {swing} V"),
            });
        }
    }
    for (corner, margin, device) in headroom {
        if !(*margin >= 0.0) {
            found.push(Miss {
                row: "headroom".into(),
                corner: corner.clone(),
                figure: format!("headroom.margin_mv ({device})"),
                value: margin * 1e3,
                limit: "min 0 mV".into(),
            });
        }
    }
    found
}

impl Predicted {
    pub fn new(
        spec: &Spec,
        corners: Vec<CornerFigures>,
        headroom: Vec<(String, f64, &'static str)>,
        swing: f64,
    ) -> Predicted {
        let misses = misses(spec, &corners, &headroom, swing);
        Predicted { corners, headroom, misses }
    }

    pub fn to_toml(&self, design: &Design, command: &str) -> String {
        let mut text = String::new();
        let _ = writeln!(text, "# generated by {command}; do not edit");
        let _ = writeln!(text, "spec = \"{}\"", design.spec);
        let _ = writeln!(text, "kit = \"{}\"", design.kit);
        for figures in &self.corners {
            let _ = writeln!(text, "\n[[corner]]\nname = \"{}\"", figures.corner);
            for (name, value) in figures.lines() {
                let _ = writeln!(text, "\"{name}\" = {}", number(value));
            }
            if let Some((_, margin, device)) = self.headroom.iter().find(|h| h.0 == figures.corner) {
                let _ = writeln!(text, "\"headroom.margin_mv\" = {}", number(margin * 1e3));
                let _ = writeln!(text, "\"headroom.device\" = \"{device}\"");
            }
        }
        for miss in &self.misses {
            let _ = writeln!(
                text,
                "\n[[miss]]\nrow = \"{}\"\ncorner = \"{}\"\nfigure = \"{}\"\nvalue = {}\nlimit = \"{}\"",
                miss.row,
                miss.corner,
                miss.figure,
                number(miss.value),
                miss.limit
            );
        }
        text
    }
}

/// Four significant digits, and a value TOML can read where the figure is not finite.
fn number(value: f64) -> String {
    if value.is_nan() {
        return "nan".into();
    }
    if value.is_infinite() {
        return if value > 0.0 { "inf".into() } else { "-inf".into() };
    }
    if value == 0.0 {
        return "0.0".into();
    }
    let digits = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    let text = format!("{value:.digits$}");
    if text.contains('.') {
        text
    } else {
        format!("{text}.0")
    }
}
