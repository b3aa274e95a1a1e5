use std::path::Path;

use rustfft::num_complex::Complex;
use rustfft::FftPlanner;

use super::pedestal::{OPENING_EDGES, SETTLE};
use super::{clock_crossings, interpolate, MeasureError, Waveform};

/// the file that the dynamic bench writes into its run folder
pub const FILE: &str = "dynamic.txt";
/// held samples in the spectrum, after the opening falls
pub const SAMPLES: usize = 128;
/// how far the tone's bin may lie from a whole bin
pub const COHERENCE: f64 = 1e-6;

/// One transient of the dynamic deck. The clock is high in track and low in hold, and
/// the current is that of the supply source, negative while it delivers.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub source: String,
    pub time: Vec<f64>,
    pub clock: Vec<f64>,
    pub positive: Vec<f64>,
    pub negative: Vec<f64>,
    pub current: Vec<f64>,
}

/// The held samples and the whole clock periods that they span.
#[derive(Clone, Debug, PartialEq)]
pub struct Sampled {
    /// differential output at the end of each sampled hold phase, in volts
    pub samples: Vec<f64>,
    /// rising crossing that starts the track phase of the first sampled period, in seconds
    pub start: f64,
    /// rising crossing that ends the last sampled hold phase, in seconds
    pub end: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spectrum {
    pub sfdr_dbc: f64,
    pub sndr_db: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Dynamic {
    pub sfdr_dbc: f64,
    pub sndr_db: f64,
    pub idd_ma: f64,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::read(path)?)
    }

    pub fn parse(text: &str, source: &str) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::parse(text, source)?)
    }

    /// Columns are taken by position: time, clock, both outputs, supply current.
    pub fn from_waveform(waveform: Waveform) -> Result<Record, MeasureError> {
        let Waveform { source, columns, .. } = waveform;
        let [time, clock, positive, negative, current]: [Vec<f64>; 5] =
            columns.try_into().map_err(|columns: Vec<Vec<f64>>| {
                MeasureError(format!(
                    "{source}: {} columns, a dynamic record has exactly five (time, clock, outp, outn, supply current)",
                    columns.len()
                ))
            })?;
        Ok(Record { source, time, clock, positive, negative, current })
    }

    fn differential(&self, time: f64) -> Result<f64, MeasureError> {
        super::differential(&self.source, &self.time, &self.positive, &self.negative, time)
    }
}

/// Differential output `SETTLE` before the rising crossing that ends each hold phase,
/// over the falls after the first `OPENING_EDGES` that are followed by a rise. There
/// must be exactly `SAMPLES` of them.
pub fn sampled(record: &Record) -> Result<Sampled, MeasureError> {
    let source = &record.source;
    let (falling, rising) = clock_crossings(source, &record.time, &record.clock)?;

    // hold phases after the opening
    let holds: Vec<(f64, f64)> = falling
        .iter()
        .skip(OPENING_EDGES)
        .filter_map(|&fall| rising.iter().find(|&&rise| rise > fall).map(|&rise| (fall, rise)))
        .collect();
    if holds.len() != SAMPLES {
        return Err(MeasureError(format!(
            "{source}: {} sampled hold phases after the {OPENING_EDGES} opening falls, exactly {SAMPLES} are required",
            holds.len()
        )));
    }

    // window of whole periods
    let (first_fall, _) = holds[0];
    let (_, end) = holds[SAMPLES - 1];
    let Some(&start) = rising.iter().rev().find(|&&rise| rise < first_fall) else {
        return Err(MeasureError(format!(
            "{source}: no rising clock edge before the first sampled fall at {first_fall:e} s, the periods start before the record"
        )));
    };

    let samples = holds.iter().map(|&(_, rise)| record.differential(rise - SETTLE)).collect::<Result<Vec<_>, _>>()?;
    Ok(Sampled { samples, start, end })
}

/// The bin of a tone at `fin` in a spectrum of `points` samples at `fs`, which must lie
/// within `COHERENCE` of a whole bin from 1 to points/2 - 1.
pub fn tone_bin(fin: f64, fs: f64, points: usize) -> Result<usize, MeasureError> {
    if !(fin.is_finite() && fin > 0.0 && fs.is_finite() && fs > 0.0) {
        return Err(MeasureError(format!("the tone {fin} Hz and the sample rate {fs} Hz must both be above zero")));
    }
    let bin = fin / fs * points as f64;
    let whole = bin.round();
    let top = (points / 2).saturating_sub(1);
    if (bin - whole).abs() > COHERENCE || whole < 1.0 || whole > top as f64 {
        return Err(MeasureError(format!(
            "the tone at {fin} Hz is not coherent with {points} samples at {fs} Hz: it falls in bin {bin}, a whole bin from 1 to {top} is required"
        )));
    }
    Ok(whole as usize)
}

/// SFDR and SNDR of `samples`, whose tone lies in `bin`, by an FFT without a window.
///
/// Powers are one-sided: bins 1 to N/2 - 1 carry twice their two-sided power and the
/// Nyquist bin N/2 is counted once. DC (bin 0) is left out. The signal is the power in the tone's
/// bin and its two neighbours, which hold its leakage, nearly nil when sampling is
/// coherent. SFDR is the signal over the largest single other bin from 1 to N/2, and
/// SNDR the signal over the sum of every other bin from 1 to N/2, both in dB. The tone's
/// bin must hold the largest power.
pub fn spectrum(source: &str, samples: &[f64], bin: usize) -> Result<Spectrum, MeasureError> {
    let points = samples.len();
    if points < 4 || bin == 0 || bin + 1 > points / 2 {
        return Err(MeasureError(format!("{source}: no room for the tone's bin {bin} among {points} samples")));
    }

    let mut buffer: Vec<Complex<f64>> = samples.iter().map(|&value| Complex::new(value, 0.0)).collect();
    FftPlanner::new().plan_fft_forward(points).process(&mut buffer);
    let half = points / 2;
    let scale = (points * points) as f64;
    let power: Vec<f64> = (0..=half)
        .map(|k| {
            let sides = if k == 0 || 2 * k == points { 1.0 } else { 2.0 };
            sides * buffer[k].norm_sqr() / scale
        })
        .collect();

    // signal and the rest
    let is_signal = |k: usize| k + 1 >= bin && k <= bin + 1;
    let signal: f64 = (1..=half).filter(|&k| is_signal(k)).map(|k| power[k]).sum();
    let largest = (1..=half).map(|k| power[k]).fold(0.0, f64::max);
    if signal <= 0.0 || power[bin] < largest {
        return Err(MeasureError(format!("{source}: the held samples show no tone in bin {bin}")));
    }
    let others = (1..=half).filter(|&k| !is_signal(k)).map(|k| power[k]);
    let spur = others.clone().fold(0.0, f64::max);
    let rest: f64 = others.sum();
    if spur <= 0.0 || rest <= 0.0 {
        return Err(MeasureError(format!("{source}: every bin but the tone's is empty, so no spur or noise can be measured")));
    }

    Ok(Spectrum { sfdr_dbc: 10.0 * (signal / spur).log10(), sndr_db: 10.0 * (signal / rest).log10() })
}

/// Mean of `values` from `start` to `end` by trapezoids over the record's own steps,
/// none where the window leaves the record.
pub fn mean(time: &[f64], values: &[f64], start: f64, end: f64) -> Option<f64> {
    if end <= start {
        return None;
    }
    let first = interpolate(time, values, start)?;
    let last = interpolate(time, values, end)?;
    let inside = time.partition_point(|&t| t <= start)..time.partition_point(|&t| t < end);

    let mut area = 0.0;
    let (mut before, mut value) = (start, first);
    for index in inside {
        area += (time[index] - before) * (value + values[index]) / 2.0;
        (before, value) = (time[index], values[index]);
    }
    area += (end - before) * (value + last) / 2.0;
    Some(area / (end - start))
}

/// SFDR and SNDR of the held samples and the mean supply current over their periods.
pub fn measure(record: &Record, fin: f64, fs: f64) -> Result<Dynamic, MeasureError> {
    let source = &record.source;
    let Sampled { samples, start, end } = sampled(record)?;
    let bin = tone_bin(fin, fs, samples.len()).map_err(|e| MeasureError(format!("{source}: {e}")))?;
    let Spectrum { sfdr_dbc, sndr_db } = spectrum(source, &samples, bin)?;

    let current = mean(&record.time, &record.current, start, end).ok_or_else(|| {
        MeasureError(format!("{source}: the sampled periods from {start:e} s to {end:e} s leave the record"))
    })?;
    let idd_ma = -current * 1e3;
    if idd_ma <= 0.0 {
        return Err(MeasureError(format!(
            "{source}: the mean supply current is {idd_ma:.4} mA, the supply source must deliver current (a negative i(vsup))"
        )));
    }
    Ok(Dynamic { sfdr_dbc, sndr_db, idd_ma })
}

/// The dynamic figures from the bench's file in a run folder.
pub fn read_folder(folder: &Path, fin: f64, fs: f64) -> Result<Dynamic, MeasureError> {
    measure(&Record::read(&folder.join(FILE))?, fin, fs)
}
