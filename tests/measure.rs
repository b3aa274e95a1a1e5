use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hois::measure::pedestal::{measure, read_folder, step, Input, Pedestal, Record};
use hois::measure::Waveform;

mod common;
use common::{contains_all, error_of};

const PERIOD: i64 = 4000;
const EDGE: i64 = 50;
const HIGH: f64 = 1.8;
const COMMON_MODE: f64 = 0.9;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pedestal").join(name)
}

/// A 250 MHz clock, high first, over `cycles` periods and a nanosecond more. Both sides
/// step over 50 ps from the last falling crossing and return from the next rising one.
struct Bench {
    cycles: i64,
    input: f64,
    step_p: f64,
    step_n: f64,
}

impl Bench {
    fn new(step_p: f64, step_n: f64) -> Bench {
        Bench { cycles: 4, input: 0.0, step_p, step_n }
    }

    fn clock(&self, time: i64) -> f64 {
        let phase = time % PERIOD;
        if phase < EDGE && time >= PERIOD {
            HIGH * phase as f64 / EDGE as f64
        } else if phase < PERIOD / 2 {
            HIGH
        } else if phase < PERIOD / 2 + EDGE {
            HIGH * (1.0 - (phase - PERIOD / 2) as f64 / EDGE as f64)
        } else {
            0.0
        }
    }

    fn last_fall(&self) -> i64 {
        PERIOD * self.cycles - PERIOD / 2
    }

    fn end(&self) -> i64 {
        PERIOD * self.cycles + 1000
    }

    fn stepped(&self, time: i64) -> f64 {
        let fall = self.last_fall() + EDGE / 2;
        let rise = PERIOD * self.cycles + EDGE / 2;
        let part = |from: i64| ((time - from) as f64 / EDGE as f64).clamp(0.0, 1.0);
        part(fall) - part(rise)
    }

    fn times(&self) -> Vec<i64> {
        let mut times: BTreeSet<i64> = (0..=self.end()).step_by(100).collect();
        for cycle in 0..=self.cycles {
            for start in [PERIOD * cycle, PERIOD * cycle + PERIOD / 2] {
                times.extend([start, start + EDGE]);
            }
        }
        let fall = self.last_fall() + EDGE / 2;
        let rise = PERIOD * self.cycles + EDGE / 2;
        times.extend([fall, fall + EDGE, rise, rise + EDGE]);
        times.into_iter().filter(|&time| time <= self.end()).collect()
    }

    fn text(&self) -> String {
        let mut text = " time            v(clk)          v(outp)         v(outn)\n".to_string();
        for time in self.times() {
            let part = self.stepped(time);
            let p = COMMON_MODE + self.input / 2.0 + self.step_p * part;
            let n = COMMON_MODE - self.input / 2.0 + self.step_n * part;
            text += &format!(" {:.8e}  {:.8e}  {:.8e}  {:.8e}\n", time as f64 * 1e-12, self.clock(time), p, n);
        }
        text
    }

    fn record(&self) -> Record {
        Record::parse(&self.text(), "bench").unwrap()
    }
}

fn within_microvolt(value: f64, expected: f64) {
    assert!((value - expected).abs() < 1e-6, "{value} against {expected}");
}



const LEVELS: [f64; 3] = [-0.4, 0.0, 0.4];

fn benches(steps: [f64; 3]) -> impl Iterator<Item = (Input, Bench)> {
    Input::ALL
        .into_iter()
        .zip(LEVELS)
        .zip(steps)
        .map(|((input, level), step)| (input, Bench { input: level, ..Bench::new(step, 0.0) }))
}

fn three(steps: [f64; 3]) -> Vec<(Input, Record)> {
    benches(steps).map(|(input, bench)| (input, bench.record())).collect()
}

fn pedestal(steps: [f64; 3]) -> Pedestal {
    measure(&three(steps)).unwrap()
}

fn folder(name: &str, inputs: &[Input]) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    for (input, bench) in benches([1.8e-3, 0.5e-3, -1.2e-3]).filter(|(input, _)| inputs.contains(input)) {
        fs::write(folder.join(input.file_name()), bench.text()).unwrap();
    }
    folder
}

fn hois(args: &[&str], folder: &Path, signoff: Option<&Path>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hois"));
    command.args(args).current_dir(folder).env_remove("SIGNOFF_DIR");
    if let Some(signoff) = signoff {
        command.env("SIGNOFF_DIR", signoff);
    }
    command.output().unwrap()
}

// known steps

#[test]
fn positive_side_step_is_measured_with_its_sign() {
    within_microvolt(step(&Bench::new(1.5e-3, 0.0).record()).unwrap(), 1.5e-3);
}

#[test]
fn negative_step_is_measured_with_its_sign() {
    within_microvolt(step(&Bench::new(-1.5e-3, 0.0).record()).unwrap(), -1.5e-3);
    within_microvolt(step(&Bench::new(0.0, 1.5e-3).record()).unwrap(), -1.5e-3);
}

#[test]
fn step_does_not_depend_on_the_input_level() {
    let record = Bench { input: 0.4, ..Bench::new(1.5e-3, 0.0) }.record();
    within_microvolt(step(&record).unwrap(), 1.5e-3);
}

#[test]
fn committed_record_reads_its_step() {
    let record = Record::read(&case("good.txt")).unwrap();
    within_microvolt(step(&record).unwrap(), 1.5e-3);
}

#[test]
fn clock_threshold_follows_the_record() {
    let mut record = Bench::new(1.5e-3, 0.0).record();
    record.clock.iter_mut().for_each(|value| *value *= 3.3 / HIGH);
    within_microvolt(step(&record).unwrap(), 1.5e-3);
}

#[test]
fn equal_times_at_a_breakpoint_are_accepted() {
    let text = Bench::new(1.5e-3, 0.0).text();
    let mut lines: Vec<&str> = text.lines().collect();
    lines.insert(20, lines[20]);
    let record = Record::parse(&lines.join("\n"), "repeated").unwrap();
    within_microvolt(step(&record).unwrap(), 1.5e-3);
}

#[test]
fn trailing_fall_without_return_is_not_measured() {
    let bench = Bench { cycles: 5, ..Bench::new(1.5e-3, 0.0) };
    let cut = bench.last_fall() + 500;
    let text: String = bench
        .text()
        .lines()
        .filter(|line| line.split_whitespace().next().unwrap().parse::<f64>().map_or(true, |t| t <= cut as f64 * 1e-12))
        .map(|line| format!("{line}\n"))
        .collect();
    let record = Record::parse(&text, "cut").unwrap();
    within_microvolt(step(&record).unwrap(), 0.0);
}

// unequal sides and inputs

#[test]
fn unequal_sides_in_both_orders() {
    within_microvolt(step(&Bench::new(1e-3, -0.5e-3).record()).unwrap(), 1.5e-3);
    within_microvolt(step(&Bench::new(-0.5e-3, 1e-3).record()).unwrap(), -1.5e-3);

    let records = |p: f64, n: f64| -> Vec<(Input, Record)> {
        Input::ALL.into_iter().map(|input| (input, Bench::new(p, n).record())).collect()
    };
    let first = measure(&records(1e-3, -0.5e-3)).unwrap();
    let second = measure(&records(-0.5e-3, 1e-3)).unwrap();
    within_microvolt(first.diff_mv * 1e-3, 1.5e-3);
    within_microvolt(second.diff_mv * 1e-3, 1.5e-3);
}

#[test]
fn range_picks_the_worst_input_in_both_orders() {
    let at_neg = pedestal([-1.8e-3, 0.5e-3, 1.2e-3]);
    within_microvolt(at_neg.range_mv * 1e-3, 1.8e-3);
    within_microvolt(at_neg.diff_mv * 1e-3, 0.5e-3);

    let at_pos = pedestal([1.2e-3, 0.5e-3, -1.8e-3]);
    within_microvolt(at_pos.range_mv * 1e-3, 1.8e-3);
    within_microvolt(at_pos.diff_mv * 1e-3, 0.5e-3);

    let at_zero = pedestal([0.5e-3, -1.8e-3, 1.2e-3]);
    within_microvolt(at_zero.range_mv * 1e-3, 1.8e-3);
    within_microvolt(at_zero.diff_mv * 1e-3, 1.8e-3);
}

#[test]
fn steps_either_side_of_two_millivolts() {
    let over = pedestal([0.0, 2.01e-3, 0.0]);
    assert!(over.diff_mv > 2.0 && over.range_mv > 2.0, "{over:?}");
    let under = pedestal([0.0, 1.99e-3, 0.0]);
    assert!(under.diff_mv < 2.0 && under.range_mv < 2.0, "{under:?}");

    let over = pedestal([-2.01e-3, 0.0, 0.0]);
    assert!(over.range_mv > 2.0 && over.diff_mv < 2.0, "{over:?}");
    let under = pedestal([0.0, 0.0, -1.99e-3]);
    assert!(under.range_mv < 2.0, "{under:?}");
}

// refused inputs

#[test]
fn missing_file_fails() {
    let message = error_of(Record::read(&case("absent.txt")));
    contains_all(&message, &["absent.txt"]);
}

#[test]
fn missing_column_fails() {
    let message = error_of(Record::read(&case("missing_column.txt")));
    contains_all(&message, &["missing_column.txt", "3 columns", "four"]);
}

#[test]
fn short_row_fails() {
    let message = error_of(Waveform::read(&case("short_row.txt")));
    contains_all(&message, &["short_row.txt", "line 41", "3 numbers"]);
}

#[test]
fn garbled_number_fails() {
    let message = error_of(Waveform::read(&case("garbled.txt")));
    contains_all(&message, &["garbled.txt", "line 31", "1.15000000x-08"]);
}

#[test]
fn missing_header_fails() {
    let text = Bench::new(1.5e-3, 0.0).text();
    let rows = text.split_once('\n').unwrap().1;
    contains_all(&error_of(Waveform::parse(rows, "bare")), &["bare", "line 1", "header"]);
    contains_all(&error_of(Waveform::parse("", "empty")), &["empty", "line 1", "header"]);
}

#[test]
fn header_without_data_fails() {
    let message = error_of(Waveform::parse(" time v(clk) v(outp) v(outn)\n\n", "header_only"));
    contains_all(&message, &["header_only", "no data"]);
}

#[test]
fn not_a_number_fails() {
    let text = Bench::new(1.5e-3, 0.0).text().replacen("9.00000000e-1", "nan", 1);
    contains_all(&error_of(Waveform::parse(&text, "nan")), &["line 2", "'nan'"]);
}

#[test]
fn two_opening_cycles_fail() {
    let record = Bench { cycles: 3, ..Bench::new(1.5e-3, 0.0) }.record();
    contains_all(&error_of(step(&record)), &["bench", "2 falling clock edges", "at least 3"]);
}

#[test]
fn three_opening_cycles_pass() {
    let record = Bench { cycles: 4, ..Bench::new(1.5e-3, 0.0) }.record();
    within_microvolt(step(&record).unwrap(), 1.5e-3);
}

#[test]
fn record_without_falling_edge_fails() {
    let mut record = Bench::new(1.5e-3, 0.0).record();
    record.clock.iter_mut().for_each(|value| *value = HIGH);
    contains_all(&error_of(step(&record)), &["bench", "no falling clock edge"]);
}

#[test]
fn clock_that_never_rises_fails() {
    let mut record = Bench::new(1.5e-3, 0.0).record();
    record.clock.iter_mut().for_each(|value| *value = 0.0);
    contains_all(&error_of(step(&record)), &["bench", "never rises"]);
}

#[test]
fn falling_time_fails() {
    let text = Bench::new(1.5e-3, 0.0).text();
    let mut lines: Vec<&str> = text.lines().collect();
    lines.swap(10, 11);
    contains_all(&error_of(Waveform::parse(&lines.join("\n"), "falling")), &["falling", "line 12", "time falls"]);
}

#[test]
fn each_input_is_required_exactly_once() {
    let mut records = three([0.0; 3]);
    let repeated = records[0].1.clone();
    records.push((Input::Neg, repeated));
    contains_all(&error_of(measure(&records)), &["input neg", "2 times"]);

    let records: Vec<_> = three([0.0; 3]).into_iter().filter(|(input, _)| *input != Input::Pos).collect();
    contains_all(&error_of(measure(&records)), &["input pos", "0 times"]);
}

// command

#[test]
fn command_prints_the_two_figures() {
    let folder = folder("pedestal_good", &Input::ALL);
    let expected = "diff_mv = 0.5000\nrange_mv = 1.8000\n";

    let output = hois(&["measure", "pedestal", folder.to_str().unwrap()], Path::new("/"), None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);

    let output = hois(&["measure", "pedestal"], Path::new("/"), Some(&folder));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);

    let output = hois(&["measure", "pedestal"], &folder, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), expected);

    let pedestal = read_folder(&folder).unwrap();
    within_microvolt(pedestal.range_mv * 1e-3, 1.8e-3);
}

#[test]
fn command_fails_on_a_missing_file() {
    let folder = folder("pedestal_missing_pos", &[Input::Neg, Input::Zero]);
    let output = hois(&["measure", "pedestal", folder.to_str().unwrap()], Path::new("/"), None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &["pedestal_pos.txt"]);
}

#[test]
fn command_refuses_an_unknown_measurement() {
    let output = hois(&["measure", "droop"], Path::new("/"), None);
    assert!(!output.status.success());
    assert!(output.stdout.is_empty());
}
