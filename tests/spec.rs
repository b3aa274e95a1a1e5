use std::fs;
use std::path::{Path, PathBuf};

use hois::spec::{Limit, Row, Spec, KIT_NAMES};

mod common;
use common::edited;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn shipped_path() -> PathBuf {
    root().join("specs/track_hold_250m.toml")
}

fn case_path(name: &str) -> PathBuf {
    root().join("tests/cases/spec").join(format!("{name}.toml"))
}

fn shipped() -> Spec {
    Spec::read(&shipped_path()).unwrap()
}

fn case(name: &str) -> Spec {
    Spec::read(&case_path(name)).unwrap_or_else(|e| panic!("{name}: {e}"))
}

fn case_error(name: &str) -> String {
    match Spec::read(&case_path(name)) {
        Ok(_) => panic!("{name}: parsed"),
        Err(error) => error.to_string(),
    }
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-12 * expected.abs()
}

/// Each failing case, with the words its error must contain.
const FAILING: [(&str, &[&str]); 27] = [
    ("missing_sample_rate", &["sample_rate", "missing"]),
    ("missing_row_unit", &["row[noise].unit", "missing"]),
    ("wrong_unit_rate", &["sample_rate", "\"MV\"", "S/s"]),
    ("wrong_unit_capacitance", &["load_capacitance", "\"fH\"", "F with"]),
    ("wrong_unit_temperature", &["temperature.max", "\"V\"", "C"]),
    ("wrong_type_rate", &["sample_rate", "boolean"]),
    ("wrong_type_limit", &["row[noise].max", "a string"]),
    ("zero_rate", &["sample_rate", "positive"]),
    ("negative_rate", &["sample_rate", "positive"]),
    ("input_range_over_supply", &["input_range", "1.08", "sg13g2"]),
    ("duty_zero", &["duty"]),
    ("duty_one", &["duty"]),
    ("zero_capacitance", &["load_capacitance", "positive"]),
    ("negative_capacitance", &["load_capacitance", "positive"]),
    ("zero_resistance", &["source_resistance", "positive"]),
    ("negative_resistance", &["source_resistance", "positive"]),
    ("temperature_min_above_typical", &["temperature", "min 28 C", "typical 27 C"]),
    ("temperature_typical_above_max", &["temperature", "typical 126 C", "max 125 C"]),
    ("supply_min_above_typical", &["kit[sg13g2].supply", "min 1.21 V"]),
    ("row_min_and_max", &["row[noise]", "both min and max"]),
    ("row_without_limit", &["row[noise]", "neither min nor max"]),
    ("row_listed_twice", &["row[pedestal]", "twice"]),
    ("samples_zero", &["row[pedestal_mismatch].samples"]),
    ("unknown_key", &["clock_jitter", "unknown key"]),
    ("unknown_row_key", &["row[noise].margin", "unknown key"]),
    ("unknown_kit", &["kit[1].name", "nokit", "sky130", "sg13g2"]),
    ("garbled", &["TOML"]),
];

const PASSING: [&str; 7] = [
    "tiny_rate",
    "input_range_at_supply",
    "duty_near_zero",
    "duty_near_one",
    "tiny_capacitance",
    "tiny_resistance",
    "temperature_single",
];

#[test]
fn shipped_conditions() {
    let spec = shipped();
    assert_eq!(spec.name, "track_hold_250m");
    assert_eq!(spec.sample_rate, 250e6);
    assert_eq!(spec.duty, 0.5);
    assert_eq!(spec.input_range, 0.8);
    assert_eq!(spec.source_resistance, 25.0);
    assert_eq!(spec.load_capacitance, 200e-15);
    assert_eq!((spec.temperature.min, spec.temperature.typical, spec.temperature.max), (-40.0, 27.0, 125.0));

    let kits: Vec<&str> = spec.kits.iter().map(|conditions| conditions.kit.as_str()).collect();
    assert_eq!(kits, KIT_NAMES);
    let sky130 = spec.supply("sky130").unwrap();
    assert_eq!((sky130.min, sky130.typical, sky130.max), (1.62, 1.8, 1.98));
    let sg13g2 = spec.supply("sg13g2").unwrap();
    assert_eq!((sg13g2.min, sg13g2.typical, sg13g2.max), (1.08, 1.2, 1.32));
}

#[test]
fn shipped_rows_are_the_signoff_limits_and_device_stress() {
    let text = fs::read_to_string(root().join("signoff/track_hold_sky130.limits.toml")).unwrap();
    let limits: toml::Value = text.parse().unwrap();
    let mut expected: Vec<Row> = limits["spec"]
        .as_array()
        .unwrap()
        .iter()
        .map(|entry| {
            let number = |key: &str| entry.get(key).map(|value| value.as_float().or(value.as_integer().map(|i| i as f64)).unwrap());
            let limit = match (number("min"), number("max")) {
                (Some(min), None) => Limit::Min(min),
                (None, Some(max)) => Limit::Max(max),
                other => panic!("{other:?}"),
            };
            Row {
                name: entry["name"].as_str().unwrap().to_string(),
                figure: entry["figure"].as_str().unwrap().to_string(),
                limit,
                unit: entry["unit"].as_str().unwrap().to_string(),
                stretch: entry.get("stretch").and_then(|value| value.as_bool()).unwrap_or(false),
                own: false,
                samples: entry.get("samples").map(|value| value.as_integer().unwrap() as u32),
            }
        })
        .collect();
    assert_eq!(expected.len(), 10);
    expected.push(Row {
        name: "device_stress".into(),
        figure: "stress.vmax_ratio".into(),
        limit: Limit::Max(1.1),
        unit: "V/V".into(),
        stretch: false,
        own: true,
        samples: None,
    });

    let spec = shipped();
    assert_eq!(spec.rows, expected);
    assert!(spec.row("sndr").unwrap().stretch);
    assert_eq!(spec.rows.iter().filter(|row| row.stretch).count(), 1);
    assert_eq!(spec.rows.iter().filter(|row| row.own).count(), 1);
}

#[test]
fn lookups_name_what_is_missing() {
    let spec = shipped();
    let error = spec.supply("nokit").unwrap_err().to_string();
    assert!(error.contains("nokit") && error.contains("sky130"), "{error}");
    let error = spec.row("jitter").unwrap_err().to_string();
    assert!(error.contains("jitter"), "{error}");
    assert_eq!(spec.row("noise").unwrap().limit, Limit::Max(250.0));
}

#[test]
fn limits_are_inclusive() {
    assert!(Limit::Min(1.0).met(1.0) && Limit::Min(1.0).met(1.5) && !Limit::Min(1.0).met(0.99));
    assert!(Limit::Max(-50.0).met(-50.0) && Limit::Max(-50.0).met(-60.0) && !Limit::Max(-50.0).met(-49.0));
    assert!(!Limit::Max(2.0).met(f64::NAN));
    assert_eq!(Limit::Min(55.0).value(), 55.0);
    assert_eq!(Limit::Max(3.0).value(), 3.0);
}

#[test]
fn failing_cases_name_the_field() {
    for (name, words) in FAILING {
        let error = case_error(name);
        assert!(error.contains(&format!("{name}.toml")), "{name}: the path is not named: {error}");
        for word in words {
            assert!(error.contains(word), "{name}: \"{word}\" not in: {error}");
        }
    }
}

#[test]
fn cases_just_inside_the_limits_pass() {
    assert_eq!(case("tiny_rate").sample_rate, 1e-9);
    assert_eq!(case("input_range_at_supply").input_range, 2.16);
    assert_eq!(case("duty_near_zero").duty, 0.001);
    assert_eq!(case("duty_near_one").duty, 0.999);
    assert_eq!(case("tiny_capacitance").load_capacitance, 1e-18);
    assert_eq!(case("tiny_resistance").source_resistance, 1e-3);
    let flat = case("temperature_single").temperature;
    assert_eq!((flat.min, flat.typical, flat.max), (27.0, 27.0, 27.0));
}

#[test]
fn every_case_is_listed() {
    let listed: Vec<&str> = FAILING.iter().map(|(name, _)| *name).chain(PASSING).collect();
    for entry in fs::read_dir(root().join("tests/cases/spec")).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_stem().unwrap().to_str().unwrap().to_string();
        assert!(listed.contains(&name.as_str()), "{} is not exercised", path.display());
    }
}

/// Each case is the shipped file with one line changed, added or removed.
#[test]
fn cases_are_one_change_from_the_shipped_file() {
    let shipped = fs::read_to_string(shipped_path()).unwrap();
    let shipped: Vec<&str> = shipped.lines().collect();
    for entry in fs::read_dir(root().join("tests/cases/spec")).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_stem().unwrap().to_string_lossy().to_string();
        if name == "garbled" {
            continue;
        }
        let text = fs::read_to_string(&path).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let shortest = shipped.len().min(lines.len());
        let head = (0..shortest).take_while(|&i| shipped[i] == lines[i]).count();
        let tail = (0..shortest - head).take_while(|&i| shipped[shipped.len() - 1 - i] == lines[lines.len() - 1 - i]).count();
        let removed = shipped.len() - head - tail;
        let added = lines.len() - head - tail;
        assert!(removed <= 1 && added <= 1 && removed + added >= 1, "{name}: {removed} lines removed, {added} added");
    }
}

#[test]
fn missing_file_names_the_path() {
    let path = case_path("absent");
    let error = Spec::read(&path).unwrap_err().to_string();
    assert!(error.contains(&path.display().to_string()), "{error}");
}

#[test]
fn every_unit_spelling_reads() {
    let text = fs::read_to_string(shipped_path()).unwrap();
    let spelt = |from: &str, to: &str| Spec::parse(&edited(&text, from, to)).unwrap_or_else(|e| panic!("{to}: {e}"));

    assert_eq!(spelt("\"250 MS/s\"", "\"250 MHz\"").sample_rate, 250e6);
    assert_eq!(spelt("\"250 MS/s\"", "\"0.25GS/s\"").sample_rate, 250e6);
    assert_eq!(spelt("\"250 MS/s\"", "\"250e6 Hz\"").sample_rate, 250e6);
    assert_eq!(spelt("\"250 MS/s\"", "\"2.5e2 MHz\"").sample_rate, 250e6);
    assert_eq!(spelt("\"25 ohm\"", "\"25 Ω\"").source_resistance, 25.0);
    assert_eq!(spelt("\"25 ohm\"", "\"0.025 kohm\"").source_resistance, 25.0);
    assert_eq!(spelt("\"200 fF\"", "\"0.2 pF\"").load_capacitance, 200e-15);
    assert_eq!(spelt("\"200 fF\"", "\"200e-15 F\"").load_capacitance, 200e-15);
    assert_eq!(spelt("\"0.8 V\"", "\"800 mV\"").input_range, 0.8);
    assert_eq!(spelt("\"-40 C\"", "\"-40 °C\"").temperature.min, -40.0);
    assert_eq!(spelt("duty = 0.5", "duty = \"50 %\"").duty, 0.5);
    assert!(close(spelt("\"200 fF\"", "\"0.2 µF\"").load_capacitance, 0.2e-6));
}

#[test]
fn misspelt_units_are_refused() {
    let text = fs::read_to_string(shipped_path()).unwrap();
    let refused = |from: &str, to: &str, words: &[&str]| {
        let error = Spec::parse(&edited(&text, from, to)).unwrap_err().to_string();
        for word in words {
            assert!(error.contains(word), "{to}: \"{word}\" not in: {error}");
        }
    };

    refused("\"250 MS/s\"", "\"250 Ms/s\"", &["sample_rate", "\"Ms/s\""]);
    refused("\"250 MS/s\"", "\"250\"", &["sample_rate", "\"\""]);
    refused("\"250 MS/s\"", "\"MS/s\"", &["sample_rate", "number"]);
    refused("\"250 MS/s\"", "\"250 M S/s\"", &["sample_rate"]);
    refused("\"250 MS/s\"", "\"inf Hz\"", &["sample_rate", "number"]);
    refused("\"250 MS/s\"", "\"1e999 Hz\"", &["sample_rate", "out of range"]);
    refused("\"25 ohm\"", "\"25 R\"", &["source_resistance", "ohm"]);
    refused("\"-40 C\"", "\"-40 mC\"", &["temperature.min", "without a prefix"]);
    refused("\"-40 C\"", "\"233 K\"", &["temperature.min", "\"K\""]);
    refused("duty = 0.5", "duty = \"half\"", &["duty", "percentage"]);
    refused("duty = 0.5", "duty = true", &["duty", "boolean"]);
    refused("\"-40 C\"", "\"-300 C\"", &["temperature", "absolute zero"]);
}
