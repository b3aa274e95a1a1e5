use std::fmt;
use std::fs;
use std::path::Path;

pub mod bandwidth;
pub mod dynamic;
pub mod pedestal;
pub mod stress;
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

/// Linear interpolation of `values` over a rising `time` at `at`, none outside the record.
pub fn interpolate(time: &[f64], values: &[f64], at: f64) -> Option<f64> {
    let last = time.len().checked_sub(1)?;
    if !(at >= time[0] && at <= time[last]) {
        return None;
    }
    let after = time.partition_point(|&t| t <= at);
    if after > last {
        return Some(values[last]);
    }
    let before = after - 1;
    let fraction = (at - time[before]) / (time[after] - time[before]);
    Some(values[before] + fraction * (values[after] - values[before]))
}

/// Positive less negative side at `at`, each interpolated linearly, an error outside the record.
pub fn differential(source: &str, time: &[f64], positive: &[f64], negative: &[f64], at: f64) -> Result<f64, MeasureError> {
    let outside = || MeasureError(format!("{source}: {at:e} s lies outside the record"));
    let positive = interpolate(time, positive, at).ok_or_else(outside)?;
    let negative = interpolate(time, negative, at).ok_or_else(outside)?;
    Ok(positive - negative)
}

/// Times at which a clock crosses half its highest level, falling and then rising,
/// each interpolated between its two samples.
pub fn clock_crossings(source: &str, time: &[f64], clock: &[f64]) -> Result<(Vec<f64>, Vec<f64>), MeasureError> {
    let high = clock.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if high <= 0.0 {
        return Err(MeasureError(format!("{source}: the clock never rises above 0 V")));
    }
    let threshold = high / 2.0;
    let mut falling = Vec::new();
    let mut rising = Vec::new();
    for index in 1..time.len() {
        let (early, late) = (clock[index - 1], clock[index]);
        let (start, end) = (time[index - 1], time[index]);
        let crossing = || start + (threshold - early) / (late - early) * (end - start);
        if early >= threshold && late < threshold {
            falling.push(crossing());
        } else if early < threshold && late >= threshold {
            rising.push(crossing());
        }
    }
    Ok((falling, rising))
}
