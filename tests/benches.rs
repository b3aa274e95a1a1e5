use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use hois::circuit::{Cell, Sampler};
use hois::kit::Kit;
use hois::sizing::{Design, MIRROR_RATIO};
use hois::views::{spice, stand_in};

fn design() -> Design {
    Design::read(Path::new("tests/cases/design_sky130.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn width(line: &str) -> f64 {
    let field = line.split_whitespace().find(|f| f.starts_with("W=")).unwrap();
    field[2..].parse().unwrap()
}

fn multiplier(line: &str) -> f64 {
    let field = line.split_whitespace().find(|f| f.starts_with("m=")).unwrap();
    field[2..].parse().unwrap()
}

#[test]
fn operating_point_carries_the_common_mode() {
    let kit = Kit::by_name("sky130").unwrap();
    let text = spice::operating(&kit, &design());
    assert!(text.lines().any(|l| l == ".param vcm=0.35"), "{text}");
}

#[test]
fn follower_stand_in_has_the_design_sizes() {
    let kit = Kit::by_name("sky130").unwrap();
    let design = design();
    let text = spice::subcircuit(&stand_in::follower(&kit, &design).unwrap());
    let line = |name: &str| text.lines().find(|l| l.starts_with(&format!("{name} "))).unwrap().to_string();

    let follower = line("xfollower");
    assert!(follower.starts_with("xfollower vss hold out out sky130_fd_pr__pfet_01v8"), "{follower}");
    assert!((width(&follower) * multiplier(&follower) - design.follower.width_um()).abs() < 1e-9);

    let sink = line("xsink");
    assert!((width(&sink) * multiplier(&sink) - design.sink.width_um()).abs() < 1e-9);
    let diode = line("xdiode");
    let ratio = width(&sink) * multiplier(&sink) / (width(&diode) * multiplier(&diode));
    assert!((ratio - MIRROR_RATIO).abs() < 0.01, "mirror ratio {ratio}");

    let reference = line("iref");
    assert_eq!(reference, format!("iref bias vss dc {}u", design.reference_current_ua));
}

#[test]
fn idle_dummy_study_applies_to_a_copy_of_the_top_cell() {
    let copy = scratch("idle_dummy");
    fs::create_dir_all(copy.join("src/circuit")).unwrap();
    fs::copy("src/circuit/track_hold.rs", copy.join("src/circuit/track_hold.rs")).unwrap();
    let patch = fs::read_to_string("benches/studies/one_dummy_idle.patch").unwrap();
    assert!(patch.starts_with("deliberate test bug"));

    let output = Command::new("patch")
        .args(["-p1", "--batch", "-i"])
        .arg(fs::canonicalize("benches/studies/one_dummy_idle.patch").unwrap())
        .current_dir(&copy)
        .output()
        .expect("patch runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));
    assert!(!String::from_utf8_lossy(&output.stdout).contains("fuzz"));
    let patched = fs::read_to_string(copy.join("src/circuit/track_hold.rs")).unwrap();
    let negative = patched.lines().find(|l| l.contains("\"xsamplern\"")).unwrap();
    assert!(negative.contains(r#"&["inn", "holdn", "gaten", "track", "trackb", "late", "vss", "vdd", "vss"]"#), "{negative}");
    let ports: Vec<String> = Sampler::from_design(&design()).ports().into_iter().map(|p| p.name).collect();
    assert_eq!(ports[6], "dummy_gate", "the seventh node of the negative sampler is its dummy gate");
    let positive = patched.lines().find(|l| l.contains("\"xsamplerp\"")).unwrap();
    assert!(positive.contains(r#"&half("inp", "holdp", "gatep")"#), "{positive}");
}
