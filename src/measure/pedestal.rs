use std::path::Path;

use super::{clock_crossings, MeasureError, Waveform};

/// how far before each clock crossing the differential voltage is read
pub const SETTLE: f64 = 10e-12;
/// falling clock edges required ahead of the measured one
pub const OPENING_EDGES: usize = 3;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Input {
    Neg,
    Zero,
    Pos,
}

impl Input {
    pub const ALL: [Input; 3] = [Input::Neg, Input::Zero, Input::Pos];

    pub fn name(self) -> &'static str {
        match self {
            Input::Neg => "neg",
            Input::Zero => "zero",
            Input::Pos => "pos",
        }
    }

    pub fn file_name(self) -> String {
        format!("pedestal_{}.txt", self.name())
    }
}

/// One transient of the pedestal deck. The clock is high in track and low in hold.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub source: String,
    pub time: Vec<f64>,
    pub clock: Vec<f64>,
    pub positive: Vec<f64>,
    pub negative: Vec<f64>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pedestal {
    pub diff_mv: f64,
    pub range_mv: f64,
}

impl Record {
    pub fn read(path: &Path) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::read(path)?)
    }

    pub fn parse(text: &str, source: &str) -> Result<Record, MeasureError> {
        Record::from_waveform(Waveform::parse(text, source)?)
    }

    /// Columns are taken by position because the probed node names change with the bench.
    pub fn from_waveform(waveform: Waveform) -> Result<Record, MeasureError> {
        let Waveform { source, columns, .. } = waveform;
        let [time, clock, positive, negative]: [Vec<f64>; 4] = columns.try_into().map_err(|columns: Vec<Vec<f64>>| {
            MeasureError(format!(
                "{source}: {} columns, a pedestal record has exactly four (time, clock, positive, negative)",
                columns.len()
            ))
        })?;
        Ok(Record { source, time, clock, positive, negative })
    }

    fn differential(&self, time: f64) -> Result<f64, MeasureError> {
        super::differential(&self.source, &self.time, &self.positive, &self.negative, time)
    }
}

/// Held minus tracked differential voltage at the last track-to-hold edge that is
/// followed by a return to track, in volts.
pub fn step(record: &Record) -> Result<f64, MeasureError> {
    let source = &record.source;
    let (falling, rising) = clock_crossings(source, &record.time, &record.clock)?;

    // measured edge
    let measured = falling
        .iter()
        .enumerate()
        .rev()
        .find_map(|(index, &fall)| rising.iter().find(|&&rise| rise > fall).map(|&rise| (index, fall, rise)));
    let Some((index, fall, rise)) = measured else {
        return Err(MeasureError(format!("{source}: no falling clock edge followed by a rising one")));
    };
    if index < OPENING_EDGES {
        return Err(MeasureError(format!(
            "{source}: {index} falling clock edges before the measured one at {fall:e} s, at least {OPENING_EDGES} are required"
        )));
    }

    let tracked = record.differential(fall - SETTLE)?;
    let held = record.differential(rise - SETTLE)?;
    Ok(held - tracked)
}

/// Reads the three records of a folder, named by `Input::file_name`.
pub fn read_folder(folder: &Path) -> Result<Pedestal, MeasureError> {
    let mut records = Vec::new();
    for input in Input::ALL {
        records.push((input, Record::read(&folder.join(input.file_name()))?));
    }
    measure(&records)
}

pub fn measure(records: &[(Input, Record)]) -> Result<Pedestal, MeasureError> {
    let mut steps = [0.0; 3];
    for (slot, input) in steps.iter_mut().zip(Input::ALL) {
        let given: Vec<&Record> = records.iter().filter(|(each, _)| *each == input).map(|(_, record)| record).collect();
        if given.len() != 1 {
            return Err(MeasureError(format!(
                "input {} given {} times, exactly once is required",
                input.name(),
                given.len()
            )));
        }
        *slot = step(given[0])?.abs();
    }

    let [neg, zero, pos] = steps;
    Ok(Pedestal { diff_mv: zero * 1e3, range_mv: neg.max(zero).max(pos) * 1e3 })
}
