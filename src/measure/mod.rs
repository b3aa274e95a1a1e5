use std::fmt;
use std::fs;
use std::path::Path;

pub mod bandwidth;
pub mod pedestal;
pub mod tone;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MeasureError(pub String);

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for MeasureError {}

/// An ngspice `wrdata` file written with `wr_singlescale` and `wr_vecnames`.
/// The first column is the scale, time or frequency, and never falls.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub source: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn read(path: &Path) -> Result<Waveform, MeasureError> {
        let text = fs::read_to_string(path).map_err(|e| MeasureError(format!("{}: {e}", path.display())))?;
        Waveform::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Waveform, MeasureError> {
        let error = |line: usize, message: String| MeasureError(format!("{source}: line {line}: {message}"));
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));

        // header
        let header = lines.next().map(|(_, line)| line).unwrap_or("");
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.is_empty() {
            return Err(error(1, "no header of vector names".into()));
        }
        if names.iter().any(|name| name.parse::<f64>().is_ok()) {
            return Err(error(1, format!("header expected, found numbers '{}'", header.trim())));
        }

        // rows
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines {
            if line.trim().is_empty() {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(error(number, format!("{} numbers, the header names {}", fields.len(), names.len())));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                let value = field
                    .parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| error(number, format!("'{field}' is not a number")))?;
                column.push(value);
            }
            let scale = &columns[0];
            if scale.len() > 1 && scale[scale.len() - 1] < scale[scale.len() - 2] {
                let (before, after) = (scale[scale.len() - 2], scale[scale.len() - 1]);
                return Err(error(number, format!("{} falls from {before} to {after}", names[0])));
            }
        }
        if columns[0].is_empty() {
            return Err(MeasureError(format!("{source}: no data after the header")));
        }

        Ok(Waveform { source: source.to_string(), names, columns })
    }
}
