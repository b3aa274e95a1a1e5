use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hois::measure::bandwidth::{bandwidth, read_folder, Response, FILE};

mod common;
use common::{contains_all, error_of};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/track").join(name)
}

/// 240 points a decade from `from` to 100 GHz, as the track bench writes them
fn frequencies(from: f64) -> Vec<f64> {
    let decades = (1e11 / from).log10();
    let points = (decades * 240.0).round() as usize;
    (0..=points).map(|index| from * 10f64.powf(index as f64 / 240.0)).collect()
}

fn text(frequency: &[f64], gain: impl Fn(f64) -> f64) -> String {
    let mut text = " frequency       gain\n".to_string();
    for &f in frequency {
        text += &format!(" {f:.8e}  {:.8e}\n", gain(f));
    }
    text
}

fn first_order(pole: f64) -> impl Fn(f64) -> f64 {
    move |f: f64| 0.9 / (1.0 + (f / pole).powi(2)).sqrt()
}

fn measured(text: &str) -> f64 {
    bandwidth(&Response::parse(text, "bench").unwrap()).unwrap()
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

fn hois(folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_hois"))
        .args(["measure", "track"])
        .arg(folder)
        .env_remove("SIGNOFF_DIR")
        .output()
        .unwrap()
}

// known poles

#[test]
fn first_order_pole_is_found_within_half_a_percent() {
    let found = measured(&text(&frequencies(1e6), first_order(1.2e9)));
    assert!((found / 1.2e9 - 1.0).abs() < 0.005, "{found:e}");
}

#[test]
fn poles_either_side_of_one_gigahertz() {
    let under = measured(&text(&frequencies(1e6), first_order(0.99e9)));
    assert!(under < 1e9, "{under:e}");
    let over = measured(&text(&frequencies(1e6), first_order(1.01e9)));
    assert!(over > 1e9, "{over:e}");
}

#[test]
fn real_and_imaginary_columns_give_the_magnitude() {
    let pole = 1.2e9;
    let mut text = " frequency       gain            gain\n".to_string();
    for f in frequencies(1e6) {
        let denominator = 1.0 + (f / pole).powi(2);
        text += &format!(" {f:.8e}  {:.8e}  {:.8e}\n", 1.0 / denominator, -(f / pole) / denominator);
    }
    let found = measured(&text);
    assert!((found / pole - 1.0).abs() < 0.005, "{found:e}");
}

#[test]
fn gain_below_one_megahertz_is_not_the_reference() {
    // twice the gain below 1 MHz would put the -3 dB point at 1 MHz
    let pole = first_order(1.2e9);
    let found = measured(&text(&frequencies(1e4), |f| if f < 0.999e6 { 2.0 * pole(f) } else { pole(f) }));
    assert!((found / 1.2e9 - 1.0).abs() < 0.005, "{found:e}");
}

#[test]
fn first_crossing_is_taken() {
    // a notch at 0.5 GHz, then a peak well above the reference
    let pole = first_order(1.2e9);
    let gain = |f: f64| {
        if (0.5e9..0.6e9).contains(&f) {
            0.5 * pole(f)
        } else if f > 2e9 {
            2.0
        } else {
            pole(f)
        }
    };
    let found = measured(&text(&frequencies(1e6), gain));
    assert!((0.49e9..0.51e9).contains(&found), "{found:e}");
}

#[test]
fn committed_response_reads_its_pole() {
    let found = bandwidth(&Response::read(&case("good.txt")).unwrap()).unwrap();
    assert!((found / 1.2e9 - 1.0).abs() < 0.005, "{found:e}");
}

// refused inputs

#[test]
fn response_that_never_falls_fails() {
    let message =
        error_of(Response::parse(&text(&frequencies(1e6), first_order(1e12)), "flat").and_then(|r| bandwidth(&r)));
    contains_all(&message, &["flat", "never falls", "3.0103 dB"]);
}

#[test]
fn single_point_fails() {
    let message = error_of(Response::parse(" frequency gain\n 1e6 0.9\n", "single"));
    contains_all(&message, &["single", "1 point", "at least two"]);
}

#[test]
fn repeated_frequency_fails() {
    let text = " frequency gain\n 1e6 0.9\n 2e6 0.9\n 2e6 0.8\n 1e10 0.1\n";
    contains_all(&error_of(Response::parse(text, "repeated")), &["repeated", "does not rise", "row 2 to row 3"]);
}

#[test]
fn falling_frequency_fails() {
    let text = " frequency gain\n 1e6 0.9\n 3e6 0.9\n 2e6 0.8\n 1e10 0.1\n";
    contains_all(&error_of(Response::parse(text, "falling")), &["falling", "line 4", "frequency falls"]);
}

#[test]
fn nothing_above_one_megahertz_fails() {
    let frequency: Vec<f64> = frequencies(1e3).into_iter().filter(|&f| f < 0.9e6).collect();
    let message = error_of(Response::parse(&text(&frequency, first_order(1e4)), "low").and_then(|r| bandwidth(&r)));
    contains_all(&message, &["low", "no point at or above"]);
}

#[test]
fn zero_gain_fails() {
    let text = " frequency gain\n 1e6 0.9\n 2e6 0.0\n";
    contains_all(&error_of(Response::parse(text, "zero")), &["zero", "gain 0", "not above zero"]);
}

#[test]
fn wrong_column_count_fails() {
    let text = " frequency a b c\n 1e6 1 2 3\n 2e6 1 2 3\n";
    contains_all(&error_of(Response::parse(text, "wide")), &["wide", "4 columns"]);
}

#[test]
fn missing_file_fails() {
    contains_all(&error_of(read_folder(&case("absent"))), &["absent", FILE]);
}

#[test]
fn garbled_file_fails() {
    contains_all(&error_of(Response::read(&case("garbled.txt"))), &["garbled.txt", "line 5", "'8.9x223e-01'"]);
}

// command

#[test]
fn command_prints_the_bandwidth() {
    let folder = folder("track_good", Some(&text(&frequencies(1e6), first_order(1.2e9))));
    let output = hois(&folder);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "bw_ghz = 1.2000\n");
}

#[test]
fn command_fails_on_a_missing_file() {
    let output = hois(&folder("track_missing", None));
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &[FILE, "No such file"]);
}

#[test]
fn command_fails_on_a_garbled_file() {
    let garbled = fs::read_to_string(case("garbled.txt")).unwrap();
    let output = hois(&folder("track_garbled", Some(&garbled)));
    assert!(!output.status.success());
    assert!(output.stdout.is_empty(), "{}", String::from_utf8_lossy(&output.stdout));
    contains_all(&String::from_utf8_lossy(&output.stderr), &[FILE, "line 5", "is not a number"]);
}
