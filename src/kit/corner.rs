use std::fmt;

use serde::Deserialize;

/// A signed-off corner, as the kit's locked limits list it.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    /// degrees Celsius
    pub temp: f64,
    /// resistor and capacitor models: "nom", "high" or "low"
    pub passives: String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct CornerError(pub String);

impl fmt::Display for CornerError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for CornerError {}

// the limits also hold `kind`, `kit` and the `[[spec]]` rows, which are not read here
#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    corner: Vec<Entry>,
}

// every field optional, so that a missing one is named with its corner
#[derive(Deserialize)]
struct Entry {
    name: Option<String>,
    process: Option<String>,
    vdd: Option<f64>,
    temp: Option<f64>,
    res: Option<String>,
    cap: Option<String>,
}

impl Corner {
    /// The `[[corner]]` tables of a kit's locked limits. A corner without `res` and `cap` is
    /// nominal, and the two must be equal, because the kit moves its resistors and capacitors
    /// together.
    pub fn from_limits(kit: &str, limits: &str) -> Result<Vec<Corner>, CornerError> {
        let fail = |message: String| CornerError(format!("{kit} limits: {message}"));
        let limits: Limits = toml::from_str(limits).map_err(|e| fail(e.to_string()))?;
        if limits.corner.is_empty() {
            return Err(fail("no corner".into()));
        }

        let mut corners: Vec<Corner> = Vec::new();
        for (index, entry) in limits.corner.into_iter().enumerate() {
            let label = entry.name.clone().unwrap_or_else(|| (index + 1).to_string());
            let missing = |field: &str| fail(format!("corner {label} has no `{field}`"));
            let name = entry.name.ok_or_else(|| missing("name"))?;
            if corners.iter().any(|c| c.name == name) {
                return Err(fail(format!("corner {name} is listed twice")));
            }
            let passives = match (entry.res, entry.cap) {
                (None, None) => "nom".to_string(),
                (Some(res), Some(cap)) if res == cap => res,
                (res, cap) => {
                    let level = |value: Option<String>| value.map_or("none".to_string(), |v| format!("'{v}'"));
                    return Err(fail(format!("corner {name}: res {} and cap {} must be equal on {kit}", level(res), level(cap))));
                }
            };
            corners.push(Corner {
                process: entry.process.ok_or_else(|| missing("process"))?,
                vdd: entry.vdd.ok_or_else(|| missing("vdd"))?,
                temp: entry.temp.ok_or_else(|| missing("temp"))?,
                name,
                passives,
            });
        }
        Ok(corners)
    }
}
