use std::path::Path;

use super::pedestal::OPENING_EDGES;
use super::{clock_crossings, interpolate, MeasureError, Waveform};

/// the file that the feedthrough bench writes into its run folder
pub const FILE: &str = "feedthrough.txt";
/// points a period of the uniform grid that the record is interpolated onto
pub const GRID_POINTS: usize = 256;
/// simulated points a period, at the least, inside the measured window
pub const LEAST_SAMPLES: usize = 20;

/// One transient of the feedthrough deck, the sides already subtracted. The clock
/// falls for the last time before the measured window and stays low.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub source: String,
    pub time: Vec<f64>,
    pub clock: Vec<f64>,
    pub input: Vec<f64>,
    pub output: Vec<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Feedthrough {
    pub ft_db: f64,
    /// start of the window, one period after the clock falls, in seconds
    pub start: f64,
    pub periods: usize,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::read(path)?)
    }

    pub fn parse(text: &str, source: &str) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::parse(text, source)?)
    }

    /// Columns are taken by position: time, clock, both inputs, both outputs.
    pub fn from_waveform(waveform: Waveform) -> Result<Record, MeasureError> {
        let Waveform { source, columns, .. } = waveform;
        let [time, clock, inp, inn, outp, outn]: [Vec<f64>; 6] =
            columns.try_into().map_err(|columns: Vec<Vec<f64>>| {
                MeasureError(format!(
                    "{source}: {} columns, a feedthrough record has exactly six (time, clock, inp, inn, outp, outn)",
                    columns.len()
                ))
            })?;
        let difference = |p: Vec<f64>, n: Vec<f64>| p.iter().zip(&n).map(|(p, n)| p - n).collect();
        Ok(Record { source, time, clock, input: difference(inp, inn), output: difference(outp, outn) })
    }
}

/// Amplitude of the component at `frequency` over `periods` whole periods from `start`,
/// by one bin of a DFT on a uniform grid. The line through the window's two ends is
/// taken off first, so that droop does not leak into the bin; for a signal that
/// repeats over the window that line is flat and changes nothing. None where the window
/// starts before the record.
pub fn amplitude(time: &[f64], values: &[f64], frequency: f64, start: f64, periods: usize) -> Option<f64> {
    let points = periods * GRID_POINTS;
    let span = periods as f64 / frequency;
    // a window that ends within rounding of the record's end takes its last value there
    let end = time[time.len() - 1];
    let sample = |index: usize| interpolate(time, values, (start + span * index as f64 / points as f64).min(end));
    let first = sample(0)?;
    let last = sample(points)?;

    let (mut real, mut imaginary) = (0.0, 0.0);
    for index in 0..points {
        let fraction = index as f64 / points as f64;
        let value = sample(index)? - (first + fraction * (last - first));
        let phase = 2.0 * std::f64::consts::PI * periods as f64 * fraction;
        real += value * phase.cos();
        imaginary -= value * phase.sin();
    }
    Some(2.0 * real.hypot(imaginary) / points as f64)
}

/// Output over input at `frequency`, in dB, over the whole periods that follow the
/// first period after the clock's last fall.
pub fn feedthrough(record: &Record, frequency: f64) -> Result<Feedthrough, MeasureError> {
    let Record { source, time, clock, input, output } = record;
    if !(frequency.is_finite() && frequency > 0.0) {
        return Err(MeasureError(format!("{source}: the tone frequency {frequency} is not above zero")));
    }
    let (falls, _) = clock_crossings(source, time, clock)?;
    let threshold = clock.iter().copied().fold(f64::NEG_INFINITY, f64::max) / 2.0;
    let Some(&fall) = falls.last() else {
        return Err(MeasureError(format!("{source}: the clock never falls")));
    };
    if clock[clock.len() - 1] >= threshold {
        return Err(MeasureError(format!("{source}: the clock is high at the end, the record never holds")));
    }
    let opening = falls.len() - 1;
    if opening < OPENING_EDGES {
        return Err(MeasureError(format!(
            "{source}: {opening} falling clock edges before the held one at {fall:e} s, at least {OPENING_EDGES} are required"
        )));
    }

    // window
    let start = fall + 1.0 / frequency;
    let end = time[time.len() - 1];
    let periods = ((end - start) * frequency * (1.0 + 1e-9)).floor().max(0.0) as usize;
    if periods == 0 {
        return Err(MeasureError(format!(
            "{source}: no whole period of {frequency:e} Hz between {start:e} s, a period after the clock falls, and the end at {end:e} s"
        )));
    }
    let stop = start + periods as f64 / frequency;
    let inside = time.iter().filter(|&&t| t >= start && t <= stop).count();
    if inside < LEAST_SAMPLES * periods {
        return Err(MeasureError(format!(
            "{source}: {inside} samples in {periods} periods, at least {LEAST_SAMPLES} a period are required"
        )));
    }

    let outside = || MeasureError(format!("{source}: the window from {start:e} s lies outside the record"));
    let tone = amplitude(time, input, frequency, start, periods).ok_or_else(outside)?;
    let leak = amplitude(time, output, frequency, start, periods).ok_or_else(outside)?;
    if tone <= 0.0 || leak <= 0.0 {
        let side = if tone <= 0.0 { "input" } else { "output" };
        return Err(MeasureError(format!("{source}: the {side} has no component at {frequency:e} Hz")));
    }
    Ok(Feedthrough { ft_db: 20.0 * (leak / tone).log10(), start, periods })
}

/// The feedthrough from the bench's file in a run folder.
pub fn read_folder(folder: &Path, frequency: f64) -> Result<Feedthrough, MeasureError> {
    feedthrough(&Record::read(&folder.join(FILE))?, frequency)
}
