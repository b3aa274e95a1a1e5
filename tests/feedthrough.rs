use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hois::measure::tone::{feedthrough, read_folder, Record, FILE};

mod common;
use common::{contains_all, error_of};

const FS: f64 = 250e6;
const FIN: f64 = 100e6;
const HIGH: f64 = 1.8;
const EDGE: f64 = 50e-12;
const COMMON_MODE: f64 = 0.33;
/// differential peak of the full-scale sine
const PEAK: f64 = 0.4;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/feedthrough").join(name)
}

/// The feedthrough bench's record: `pulses` clock pulses at 250 MHz, the clock then low,
/// and the sine from the last fall for eight periods. Steps are uneven, as ngspice's are.
struct Bench {
    pulses: usize,
    step: f64,
    /// differential output from the fall, in volts
    output: Box<dyn Fn(f64) -> f64>,
}

impl Bench {
    fn new(output: impl Fn(f64) -> f64 + 'static) -> Bench {
        Bench { pulses: 4, step: 50e-12, output: Box::new(output) }
    }

    fn leaking(ratio_db: f64) -> Bench {
        let gain = 10f64.powf(ratio_db / 20.0);
        Bench::new(move |since| gain * PEAK * (2.0 * PI * FIN * since).sin())
    }

    fn fall(&self) -> f64 {
        (self.pulses as f64 - 0.5) / FS
    }

    fn clock(&self, time: f64) -> f64 {
        let period = 1.0 / FS;
        if time >= self.pulses as f64 * period {
            return 0.0;
        }
        let phase = time % period;
        let level = if phase < EDGE {
            phase / EDGE
        } else if phase < period / 2.0 {
            1.0
        } else if phase < period / 2.0 + EDGE {
            1.0 - (phase - period / 2.0) / EDGE
        } else {
            0.0
        };
        HIGH * level
    }

    fn times(&self) -> Vec<f64> {
        let end = self.fall() + 8.0 / FIN + 100e-12;
        let mut times = vec![0.0];
        let mut index = 0;
        while *times.last().unwrap() < end {
            index += 1;
            let step = self.step * (1.0 + 0.5 * (index as f64 * 0.7).sin());
            times.push((times.last().unwrap() + step).min(end));
        }
        times
    }

    fn text(&self) -> String {
        let mut text =
            " time            v(clk)          v(inp)          v(inn)          v(outp)         v(outn)\n".to_string();
        let fall = self.fall();
        for time in self.times() {
            let since = (time - fall).max(0.0);
            let input = PEAK * (2.0 * PI * FIN * since).sin();
            let output = if time > fall { (self.output)(since) } else { 0.0 };
            let columns = [
                time,
                self.clock(time),
                COMMON_MODE + input / 2.0,
                COMMON_MODE - input / 2.0,
                1.0 + output / 2.0,
                1.0 - output / 2.0,
            ];
            text += &columns.iter().map(|value| format!(" {value:.10e}")).collect::<String>();
            text += "\n";
        }
        text
    }

    fn ft_db(&self) -> f64 {
        feedthrough(&Record::parse(&self.text(), "bench").unwrap(), FIN).unwrap().ft_db
    }
}

fn within(value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() < tolerance, "{value} against {expected}");
}



fn folder(name: &str, text: Option<&str>) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    if let Some(text) = text {
        fs::write(folder.join(FILE), text).unwrap();
    }
    folder
}

fn hois(args: &[&str], fin: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hois"));
    command.args(["measure", "feedthrough"]).args(args).env_remove("SIGNOFF_DIR").env_remove("SIGNOFF_FIN");
    if let Some(fin) = fin {
        command.env("SIGNOFF_FIN", fin);
    }
    command.output().unwrap()
}

// known tones

#[test]
fn hand_case() {
    // 1 mV over 0.4 V is 20 log10(0.0025) = -52.04 dB
    let bench = Bench::new(|since| 1e-3 * (2.0 * PI * FIN * since + 1.0).sin());
    within(bench.ft_db(), -52.04, 0.1);
}

#[test]
fn tones_either_side_of_minus_fifty_decibels() {
    let under = Bench::leaking(-50.5).ft_db();
    assert!(under < -50.0, "{under}");
    within(under, -50.5, 0.01);
    let over = Bench::leaking(-49.5).ft_db();
    assert!(over > -50.0, "{over}");
    within(over, -49.5, 0.01);
}

#[test]
fn window_skips_the_first_period_and_keeps_whole_ones() {
    let bench = Bench::leaking(-60.0);
    let found = feedthrough(&Record::parse(&bench.text(), "bench").unwrap(), FIN).unwrap();
    assert_eq!(found.periods, 7);
    within(found.start, bench.fall() + EDGE / 2.0 + 1.0 / FIN, 50e-12);
}

#[test]
fn harmonics_and_offset_do_not_move_the_tone() {
    let tone = 10f64.powf(-60.0 / 20.0) * PEAK;
    let bench = Bench::new(move |since| {
        let phase = 2.0 * PI * FIN * since;
        5e-3 + tone * phase.sin() + 10.0 * tone * (2.0 * phase + 0.3).sin() + 10.0 * tone * (3.0 * phase).cos()
    });
    within(bench.ft_db(), -60.0, 0.01);
}

#[test]
fn droop_does_not_move_the_tone() {
    let tone = 10f64.powf(-60.0 / 20.0) * PEAK;
    let bench = Bench::new(move |since| tone * (2.0 * PI * FIN * since).sin() - 2e-3 * since / 80e-9);
    within(bench.ft_db(), -60.0, 0.01);

    let faint = 10f64.powf(-140.0 / 20.0) * PEAK;
    let bench = Bench::new(move |since| faint * (2.0 * PI * FIN * since).sin() - 2e-3 * since / 80e-9);
    within(bench.ft_db(), -140.0, 0.1);
}

#[test]
fn hold_step_in_the_first_period_is_left_out() {
    let tone = 10f64.powf(-60.0 / 20.0) * PEAK;
    let bench = Bench::new(move |since| 20e-3 * (-since / 0.5e-9).exp() + tone * (2.0 * PI * FIN * since).sin());
    within(bench.ft_db(), -60.0, 0.01);
}

#[test]
fn committed_record_reads_its_tone() {
    let found = feedthrough(&Record::read(&case("good.txt")).unwrap(), FIN).unwrap();
    within(found.ft_db, -50.5, 0.05);
}

// refused inputs

#[test]
fn coarse_steps_fail() {
    let bench = Bench { step: 0.8e-9, ..Bench::leaking(-60.0) };
    let message = error_of(feedthrough(&Record::parse(&bench.text(), "coarse").unwrap(), FIN));
    contains_all(&message, &["coarse", "samples in 7 periods", "at least 20"]);
}

#[test]
fn two_opening_cycles_fail() {
    let bench = Bench { pulses: 3, ..Bench::leaking(-60.0) };
    let message = error_of(feedthrough(&Record::parse(&bench.text(), "short").unwrap(), FIN));
    contains_all(&message, &["short", "2 falling clock edges", "at least 3"]);
}

#[test]
fn clock_that_never_falls_fails() {
    let text = Bench::leaking(-60.0).text();
    let mut record = Record::parse(&text, "high").unwrap();
    record.clock.iter_mut().for_each(|value| *value = HIGH);
    contains_all(&error_of(feedthrough(&record, FIN)), &["high", "never falls"]);
}

#[test]
fn clock_high_at_the_end_fails() {
    let text = Bench::leaking(-60.0).text();
    let mut record = Record::parse(&text, "tracking").unwrap();
    *record.clock.last_mut().unwrap() = HIGH;
    contains_all(&error_of(feedthrough(&record, FIN)), &["tracking", "high at the end"]);
}

#[test]
fn record_without_a_whole_period_fails() {
    let text = Bench::leaking(-60.0).text();
    let mut record = Record::parse(&text, "brief").unwrap();
    let keep = record.time.partition_point(|&t| t < 3.5 / FS + 1.8 / FIN);
    for column in [&mut record.time, &mut record.clock, &mut record.input, &mut record.output] {
        column.truncate(keep);
    }
    contains_all(&error_of(feedthrough(&record, FIN)), &["brief", "no whole period"]);
}

#[test]
fn silent_input_fails() {
    let text = Bench::leaking(-60.0).text();
    let mut record = Record::parse(&text, "silent").unwrap();
    record.input.iter_mut().for_each(|value| *value = 0.0);
    contains_all(&error_of(feedthrough(&record, FIN)), &["silent", "the input has no component"]);
}

#[test]
fn wrong_column_count_fails() {
    let message = error_of(Record::parse(" time v(clk) v(outp) v(outn)\n 0 0 0 0\n", "narrow"));
    contains_all(&message, &["narrow", "4 columns", "six"]);
}

#[test]
fn missing_file_fails() {
    contains_all(&error_of(read_folder(&case("absent"), FIN)), &["absent", FILE]);
}

#[test]
fn garbled_file_fails() {
    contains_all(&error_of(Record::read(&case("garbled.txt"))), &["garbled.txt", "line 4", "'3.3o000000e-01'"]);
}

// command

#[test]
fn command_prints_the_feedthrough() {
    let folder = folder("feedthrough_good", Some(&Bench::leaking(-50.5).text()));
    let path = folder.to_str().unwrap();

    let output = hois(&[path, "--fin", "100e6"], None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "ft_db = -50.500\n");

    let output = hois(&[path], Some("100000000.0"));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "ft_db = -50.500\n");
}

#[test]
fn command_needs_the_tone_frequency() {
    let folder = folder("feedthrough_no_fin", Some(&Bench::leaking(-50.5).text()));
    let output = hois(&[folder.to_str().unwrap()], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["--fin", "SIGNOFF_FIN"]);

    let output = hois(&[folder.to_str().unwrap(), "--fin", "fast"], None);
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["'fast' is not a number"]);
}

#[test]
fn command_fails_on_a_missing_file() {
    let folder = folder("feedthrough_missing", None);
    let output = hois(&[folder.to_str().unwrap(), "--fin", "100e6"], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &[FILE, "No such file"]);
}

#[test]
fn command_fails_on_a_garbled_file() {
    let garbled = fs::read_to_string(case("garbled.txt")).unwrap();
    let folder = folder("feedthrough_garbled", Some(&garbled));
    let output = hois(&[folder.to_str().unwrap(), "--fin", "100e6"], None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &[FILE, "line 4", "is not a number"]);
}

#[test]
fn command_refuses_fin_for_other_measurements() {
    let output = Command::new(env!("CARGO_BIN_EXE_hois"))
        .args(["measure", "track", ".", "--fin", "100e6"])
        .env_remove("SIGNOFF_DIR")
        .output()
        .unwrap();
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["unknown argument '--fin'"]);
}
