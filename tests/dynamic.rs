use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hois::measure::dynamic::{measure, read_folder, sampled, spectrum, Dynamic, Record, FILE, SAMPLES};
use hois::measure::pedestal::{OPENING_EDGES, SETTLE};
use hois::spec::{Limit, Spec};

mod common;
use common::{contains_all, error_of, scratch};

const FS: f64 = 250e6;
const FIN: f64 = 99.609375e6;
const PERIOD: f64 = 1.0 / FS;
const EDGE: f64 = 50e-12;
const HIGH: f64 = 1.8;
const COMMON_MODE: f64 = 0.9;
/// differential peak of the full-scale sine
const PEAK: f64 = 0.4;

// supply current, a pulse in each hold phase on a steady part
const BASE: f64 = 1.2e-3;
const PULSE: f64 = 3e-3;
const PULSE_DELAY: f64 = 100e-12;
const PULSE_EDGE: f64 = 100e-12;
const PULSE_TOP: f64 = 400e-12;
/// drawn in the opening periods and after the last sampled one
const EXTRA: f64 = 5e-3;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/dynamic").join(name)
}

fn limit(row: &str) -> Limit {
    let spec = Spec::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/track_hold_250m.toml")).unwrap();
    spec.row(row).unwrap().limit
}

/// frequency of a bin of the 128-point spectrum
fn bin(k: f64) -> f64 {
    k * FS / SAMPLES as f64
}

#[derive(Clone, Copy)]
struct Tone {
    amplitude: f64,
    frequency: f64,
    phase: f64,
}

impl Tone {
    fn full_scale() -> Tone {
        Tone { amplitude: PEAK, frequency: FIN, phase: 0.3 }
    }

    fn spur(frequency: f64, dbc: f64) -> Tone {
        Tone { amplitude: PEAK * 10f64.powf(dbc / 20.0), frequency, phase: 1.1 }
    }
}

/// The dynamic bench's record: a 250 MHz clock pulse from 0 V, high first, over
/// `periods` periods and a little more. The output tracks the sum of `tones` while the
/// clock is high and holds from each falling crossing to the next rising one, drooping
/// at `droop`. Steps are uneven, with breakpoints at the corners as ngspice places them.
struct Bench {
    periods: usize,
    step: f64,
    tones: Vec<Tone>,
    /// volts a second during each hold phase
    droop: f64,
    /// sign of the supply source's current, negative while it delivers
    sign: f64,
}

impl Bench {
    fn new(tones: Vec<Tone>) -> Bench {
        Bench { periods: OPENING_EDGES + SAMPLES, step: 50e-12, tones, droop: 0.0, sign: -1.0 }
    }

    /// the full-scale tone and spurs, each at a frequency and a level in dBc
    fn spurs(spurs: &[(f64, f64)]) -> Bench {
        let mut tones = vec![Tone::full_scale()];
        tones.extend(spurs.iter().map(|&(frequency, dbc)| Tone::spur(frequency, dbc)));
        Bench::new(tones)
    }

    fn fall(hold: usize) -> f64 {
        hold as f64 * PERIOD + PERIOD / 2.0 + EDGE / 2.0
    }

    fn rise(hold: usize) -> f64 {
        (hold + 1) as f64 * PERIOD + EDGE / 2.0
    }

    /// corners of the current pulse in the period that starts at `start`
    fn pulse(start: f64) -> [f64; 4] {
        let rise = start + PERIOD / 2.0 + PULSE_DELAY;
        let fall = rise + PULSE_EDGE + PULSE_TOP;
        [rise, rise + PULSE_EDGE, fall, fall + PULSE_EDGE]
    }

    fn end(&self) -> f64 {
        self.periods as f64 * PERIOD + 300e-12
    }

    /// sum of the tones, phased from the first sampled fall
    fn signal(&self, time: f64) -> f64 {
        let since = time - Bench::fall(OPENING_EDGES);
        self.tones.iter().map(|tone| tone.amplitude * (2.0 * PI * tone.frequency * since + tone.phase).sin()).sum()
    }

    fn clock(&self, time: f64) -> f64 {
        let phase = time - (time / PERIOD).floor() * PERIOD;
        let level = if phase < EDGE {
            phase / EDGE
        } else if phase < PERIOD / 2.0 {
            1.0
        } else if phase < PERIOD / 2.0 + EDGE {
            1.0 - (phase - PERIOD / 2.0) / EDGE
        } else {
            0.0
        };
        HIGH * level
    }

    fn output(&self, time: f64) -> f64 {
        let hold = ((time - Bench::fall(0)) / PERIOD).floor();
        if hold >= 0.0 && (hold as usize) < self.periods {
            let fall = Bench::fall(hold as usize);
            if time >= fall && time <= Bench::rise(hold as usize) {
                return self.signal(fall) - self.droop * (time - fall);
            }
        }
        self.signal(time)
    }

    fn current(&self, time: f64) -> f64 {
        let ramp = |from: f64, to: f64| ((time - from) / (to - from)).clamp(0.0, 1.0);
        let [up, top, down, low] = Bench::pulse((time / PERIOD).floor() * PERIOD);
        let pulse = ramp(up, top) - ramp(down, low);
        let opening = OPENING_EDGES as f64 * PERIOD;
        let last = self.periods as f64 * PERIOD;
        let extra = 1.0 - ramp(opening - 1e-9, opening - 0.5e-9) + ramp(last + 100e-12, last + 200e-12);
        self.sign * (BASE + PULSE * pulse + EXTRA * extra)
    }

    fn times(&self) -> Vec<f64> {
        let end = self.end();
        let mut times = vec![0.0];
        let mut index = 0;
        while *times.last().unwrap() < end {
            index += 1;
            let step = self.step * (1.0 + 0.5 * (index as f64 * 0.7).sin());
            times.push((times.last().unwrap() + step).min(end));
        }

        // breakpoints
        for period in 0..=self.periods {
            let start = period as f64 * PERIOD;
            times.extend([start, start + EDGE / 2.0, start + EDGE, start + PERIOD / 2.0, start + PERIOD / 2.0 + EDGE]);
            times.extend([Bench::fall(period), Bench::rise(period)]);
            times.extend(Bench::pulse(start));
        }
        let (opening, last) = (OPENING_EDGES as f64 * PERIOD, self.periods as f64 * PERIOD);
        times.extend([opening - 1e-9, opening - 0.5e-9, last + 100e-12, last + 200e-12]);

        times.retain(|&time| time <= end);
        times.sort_by(f64::total_cmp);
        times.dedup();
        times
    }

    fn text(&self) -> String {
        let mut text =
            " time            v(clk)          v(outp)         v(outn)         i(vsup)\n".to_string();
        for time in self.times() {
            let output = self.output(time);
            let columns =
                [time, self.clock(time), COMMON_MODE + output / 2.0, COMMON_MODE - output / 2.0, self.current(time)];
            text += &columns.iter().map(|value| format!(" {value:.10e}")).collect::<String>();
            text += "\n";
        }
        text
    }

    fn record(&self) -> Record {
        Record::parse(&self.text(), "bench").unwrap()
    }

    fn dynamic(&self) -> Dynamic {
        measure(&self.record(), FIN, FS).unwrap()
    }
}

fn within(value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() < tolerance, "{value} against {expected}");
}

fn decibels(ratio: f64) -> f64 {
    10.0 * ratio.log10()
}

fn hois(args: &[&str], environment: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hois"));
    command.args(["measure", "dynamic"]).args(args).current_dir("/");
    for variable in ["SIGNOFF_DIR", "SIGNOFF_FIN", "SIGNOFF_FS"] {
        command.env_remove(variable);
    }
    command.envs(environment.iter().copied());
    command.output().unwrap()
}

// sfdr

#[test]
fn spur_above_the_tone_sets_sfdr() {
    within(Bench::spurs(&[(bin(60.0), -60.0)]).dynamic().sfdr_dbc, 60.0, 0.5);
}

#[test]
fn second_harmonic_below_the_tone_sets_sfdr() {
    // 2 fin lies in bin 102, which aliases to bin 26
    within(Bench::spurs(&[(2.0 * FIN, -60.0)]).dynamic().sfdr_dbc, 60.0, 0.5);
}

#[test]
fn larger_of_two_spurs_sets_sfdr_in_both_orders() {
    within(Bench::spurs(&[(bin(60.0), -62.0), (2.0 * FIN, -68.0)]).dynamic().sfdr_dbc, 62.0, 0.5);
    within(Bench::spurs(&[(bin(60.0), -68.0), (2.0 * FIN, -62.0)]).dynamic().sfdr_dbc, 62.0, 0.5);
}

#[test]
fn offset_is_left_out() {
    let offset = Tone { amplitude: 20e-3, frequency: 0.0, phase: PI / 2.0 };
    let mut bench = Bench::spurs(&[(bin(60.0), -60.0)]);
    bench.tones.push(offset);
    let found = bench.dynamic();
    within(found.sfdr_dbc, 60.0, 0.01);
    within(found.sndr_db, 60.0, 0.01);
}

// sndr

#[test]
fn sndr_sums_every_spur() {
    // 3 fin lies in bin 153, which aliases to bin 25
    let found = Bench::spurs(&[(bin(60.0), -60.0), (2.0 * FIN, -66.0), (3.0 * FIN, -70.0)]).dynamic();
    let spurs = 1e-6 + 10f64.powf(-6.6) + 1e-7;
    within(found.sndr_db, decibels(1.0 / spurs), 0.1);
    within(found.sfdr_dbc, 60.0, 0.1);
}

#[test]
fn nyquist_bin_is_counted_once() {
    // a cosine at fs/2 samples as ±c, a power of c², against A²/2 for the tone
    let mut bench = Bench::spurs(&[]);
    bench.tones.push(Tone { amplitude: PEAK * 1e-3, frequency: FS / 2.0, phase: PI / 2.0 });
    let found = bench.dynamic();
    within(found.sfdr_dbc, decibels(0.5 / 1e-6), 0.1);
    within(found.sndr_db, decibels(0.5 / 1e-6), 0.1);
}

// specification limits

#[test]
fn sfdr_either_side_of_its_limit() {
    let sfdr = limit("sfdr");
    let under = Bench::spurs(&[(bin(60.0), -(sfdr.value() - 0.1))]).dynamic().sfdr_dbc;
    within(under, sfdr.value() - 0.1, 0.01);
    assert!(!sfdr.met(under), "{under}");
    let over = Bench::spurs(&[(2.0 * FIN, -(sfdr.value() + 0.1))]).dynamic().sfdr_dbc;
    within(over, sfdr.value() + 0.1, 0.01);
    assert!(sfdr.met(over), "{over}");
}

#[test]
fn sndr_either_side_of_its_limit() {
    // two equal spurs, each 3 dB under the sum, so sfdr stays clear of its own limit
    let sndr = limit("sndr");
    let bench = |figure: f64| {
        let each = -figure - decibels(2.0);
        Bench::spurs(&[(bin(60.0), each), (2.0 * FIN, each)])
    };

    let under = bench(sndr.value() - 0.1).dynamic();
    within(under.sndr_db, sndr.value() - 0.1, 0.01);
    assert!(!sndr.met(under.sndr_db), "{under:?}");
    assert!(limit("sfdr").met(under.sfdr_dbc), "{under:?}");

    let over = bench(sndr.value() + 0.1).dynamic();
    within(over.sndr_db, sndr.value() + 0.1, 0.01);
    assert!(sndr.met(over.sndr_db), "{over:?}");
}

// sample timing

#[test]
fn samples_are_read_at_the_end_of_each_hold() {
    let bench = Bench { droop: 1e6, ..Bench::spurs(&[]) };
    let found = sampled(&bench.record()).unwrap();
    assert_eq!(found.samples.len(), SAMPLES);
    for (index, &sample) in found.samples.iter().enumerate() {
        let hold = OPENING_EDGES + index;
        let fall = Bench::fall(hold);
        let expected = bench.signal(fall) - bench.droop * (Bench::rise(hold) - SETTLE - fall);
        within(sample, expected, 1e-9);
    }
    within(found.start, Bench::rise(OPENING_EDGES - 1), 1e-15);
    within(found.end, Bench::rise(OPENING_EDGES + SAMPLES - 1), 1e-15);
    within(found.end - found.start, SAMPLES as f64 * PERIOD, 1e-15);
}

// supply current

#[test]
fn mean_supply_current_over_the_sampled_periods() {
    let expected = (BASE + PULSE * (PULSE_EDGE + PULSE_TOP) / PERIOD) * 1e3;
    let found = Bench::spurs(&[(bin(60.0), -60.0)]).dynamic().idd_ma;
    assert!((found / expected - 1.0).abs() < 1e-6, "{found} against {expected}");
}

#[test]
fn current_into_the_supply_fails() {
    let bench = Bench { sign: 1.0, ..Bench::spurs(&[(bin(60.0), -60.0)]) };
    let message = error_of(measure(&bench.record(), FIN, FS));
    contains_all(&message, &["bench", "mean supply current is -1.575", "must deliver"]);
}

// refused records

#[test]
fn one_hold_too_few_fails() {
    let bench = Bench { periods: OPENING_EDGES + SAMPLES - 1, ..Bench::spurs(&[]) };
    let message = error_of(measure(&bench.record(), FIN, FS));
    contains_all(&message, &["bench", "127 sampled hold phases", "exactly 128"]);
}

#[test]
fn one_hold_too_many_fails() {
    let bench = Bench { periods: OPENING_EDGES + SAMPLES + 1, ..Bench::spurs(&[]) };
    let message = error_of(measure(&bench.record(), FIN, FS));
    contains_all(&message, &["bench", "129 sampled hold phases", "exactly 128"]);
}

#[test]
fn missing_column_fails() {
    let message = error_of(Record::read(&case("missing_column.txt")));
    contains_all(&message, &["missing_column.txt", "4 columns", "five"]);
}

#[test]
fn garbled_number_fails() {
    let message = error_of(Record::read(&case("garbled.txt")));
    contains_all(&message, &["garbled.txt", "line 7", "'1.O763838099e+00'"]);
}

#[test]
fn missing_file_fails() {
    contains_all(&error_of(read_folder(&case("absent"), FIN, FS)), &["absent", FILE]);
}

#[test]
fn incoherent_tone_fails() {
    let record = Bench::spurs(&[]).record();
    contains_all(&error_of(measure(&record, 100e6, FS)), &["bench", "not coherent", "bin 51.2"]);
    contains_all(&error_of(measure(&record, FS / 2.0, FS)), &["not coherent", "bin 64", "from 1 to 63"]);
    contains_all(&error_of(measure(&record, FIN, 0.0)), &["above zero"]);
}

#[test]
fn record_without_the_tone_fails() {
    let flat = Bench::new(Vec::new()).record();
    contains_all(&error_of(measure(&flat, FIN, FS)), &["bench", "no tone in bin 51"]);

    let elsewhere = Bench::new(vec![Tone { frequency: bin(60.0), ..Tone::full_scale() }]).record();
    contains_all(&error_of(measure(&elsewhere, FIN, FS)), &["no tone in bin 51"]);
}

// command

#[test]
fn command_prints_the_three_figures() {
    let folder = scratch("dynamic_good");
    fs::write(folder.join(FILE), Bench::spurs(&[(bin(60.0), -60.0)]).text()).unwrap();
    let path = folder.to_str().unwrap();
    let expected = "sfdr_dbc = 60.000\nsndr_db = 60.000\nidd_ma = 1.575\n";

    let output = hois(&[path, "--fin", "99.609375e6", "--fs", "250e6"], &[]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);

    let output = hois(&[], &[("SIGNOFF_DIR", path), ("SIGNOFF_FIN", "99609375.0"), ("SIGNOFF_FS", "250000000.0")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);
}

#[test]
fn command_needs_the_tone_and_the_sample_rate() {
    let folder = scratch("dynamic_no_fin");
    fs::write(folder.join(FILE), Bench::spurs(&[(bin(60.0), -60.0)]).text()).unwrap();
    let path = folder.to_str().unwrap();

    let output = hois(&[path, "--fs", "250e6"], &[]);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["--fin", "SIGNOFF_FIN"]);

    let output = hois(&[path, "--fin", "99.609375e6"], &[]);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["--fs", "SIGNOFF_FS"]);

    let output = hois(&[path, "--fin", "99.609375e6", "--fs", "fast"], &[]);
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["'fast' is not a number"]);
}

#[test]
fn command_fails_on_a_missing_file() {
    let folder = scratch("dynamic_missing");
    let output = hois(&[folder.to_str().unwrap(), "--fin", "99.609375e6", "--fs", "250e6"], &[]);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &[FILE, "No such file"]);
}

#[test]
fn command_refuses_fs_for_other_measurements() {
    let output = Command::new(env!("CARGO_BIN_EXE_hois"))
        .args(["measure", "feedthrough", ".", "--fs", "250e6"])
        .env_remove("SIGNOFF_DIR")
        .output()
        .unwrap();
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["unknown argument '--fs'"]);
}

#[test]
fn tone_alone_with_every_other_bin_empty_is_refused() {
    // a cosine at fs/4 transforms exactly, every other bin zero
    let mut samples: Vec<f64> = (0..SAMPLES).map(|k| [1.0, 0.0, -1.0, 0.0][k % 4]).collect();
    let error = error_of(spectrum("exact", &samples, SAMPLES / 4));
    contains_all(&error, &["exact", "every bin but the tone's is empty"]);
    // one sample moved by a nanovolt gives a spur, and figures again
    samples[5] += 1e-9;
    let found = spectrum("moved", &samples, SAMPLES / 4).unwrap();
    assert!(found.sfdr_dbc.is_finite() && found.sfdr_dbc > 150.0, "{}", found.sfdr_dbc);
    assert!(found.sndr_db.is_finite() && found.sndr_db <= found.sfdr_dbc, "{}", found.sndr_db);
}
