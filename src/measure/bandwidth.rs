use std::path::Path;

use super::{MeasureError, Waveform};

/// the file that the track bench writes into its run folder
pub const FILE: &str = "track_ac.txt";
/// the gain at the lowest frequency from here up is the reference
pub const REFERENCE_HZ: f64 = 1e6;
/// 20 log10(sqrt 2)
pub const DROP_DB: f64 = 3.0103;

/// A frequency response. The file holds the frequency and either the magnitude
/// or the real and imaginary parts of one vector.
#[derive(Clone, Debug, PartialEq)]
pub struct Response {
    pub source: String,
    pub frequency: Vec<f64>,
    pub gain: Vec<f64>,
}

impl Response {
    pub fn read(path: &Path) -> Result<Response, MeasureError> {
        Response::from_waveform(Waveform::read(path)?)
    }

    pub fn parse(text: &str, source: &str) -> Result<Response, MeasureError> {
        Response::from_waveform(Waveform::parse(text, source)?)
    }

    pub fn from_waveform(waveform: Waveform) -> Result<Response, MeasureError> {
        let Waveform { source, mut columns, .. } = waveform;
        let gain = match columns.len() {
            2 => columns.pop().unwrap(),
            3 => {
                let imaginary = columns.pop().unwrap();
                let real = columns.pop().unwrap();
                real.iter().zip(&imaginary).map(|(re, im)| re.hypot(*im)).collect()
            }
            count => return Err(MeasureError(format!(
                "{source}: {count} columns, a response has frequency and magnitude, or frequency, real and imaginary"
            ))),
        };
        let frequency = columns.pop().unwrap();

        if frequency.len() < 2 {
            return Err(MeasureError(format!("{source}: {} point, at least two are required", frequency.len())));
        }
        if let Some(row) = frequency.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(MeasureError(format!(
                "{source}: frequency does not rise from row {} to row {} ({} to {})",
                row + 1,
                row + 2,
                frequency[row],
                frequency[row + 1]
            )));
        }
        if frequency[0] <= 0.0 {
            return Err(MeasureError(format!("{source}: frequency {} is not above zero", frequency[0])));
        }
        if let Some(row) = gain.iter().position(|&value| value <= 0.0) {
            return Err(MeasureError(format!(
                "{source}: gain {} at {} Hz is not above zero",
                gain[row], frequency[row]
            )));
        }

        Ok(Response { source, frequency, gain })
    }
}

/// The first frequency at which the gain has fallen `DROP_DB` below its value at the
/// reference, interpolated linearly in dB against log frequency, in Hz.
pub fn bandwidth(response: &Response) -> Result<f64, MeasureError> {
    let Response { source, frequency, gain } = response;
    let db: Vec<f64> = gain.iter().map(|value| 20.0 * value.log10()).collect();

    let Some(reference) = frequency.iter().position(|&f| f >= REFERENCE_HZ * (1.0 - 1e-9)) else {
        return Err(MeasureError(format!("{source}: no point at or above {REFERENCE_HZ:e} Hz")));
    };
    let target = db[reference] - DROP_DB;

    let Some(below) = (reference + 1..db.len()).find(|&index| db[index] <= target) else {
        return Err(MeasureError(format!(
            "{source}: the gain never falls {DROP_DB} dB below its {:.3} dB at {:e} Hz, up to {:e} Hz",
            db[reference],
            frequency[reference],
            frequency[frequency.len() - 1]
        )));
    };
    let above = below - 1;
    let fraction = (db[above] - target) / (db[above] - db[below]);
    let (low, high) = (frequency[above].ln(), frequency[below].ln());
    Ok((low + fraction * (high - low)).exp())
}

/// The bandwidth from the track bench's file in a run folder, in GHz.
pub fn read_folder(folder: &Path) -> Result<f64, MeasureError> {
    Ok(bandwidth(&Response::read(&folder.join(FILE))?)? * 1e-9)
}
