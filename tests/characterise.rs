use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hois::characterise::{
    check_fit, check_log, corner_constants, drain_source, exponent_form, fit_mim, fit_release, fit_threshold, flicker_exponent,
    generated_line, off_current, pdk_root, square_law, thermal_density, Figures, DRAIN_SOURCE_FLOOR,
    FIT_RESIDUAL, FLICKER_EXPONENT_RANGE, OFF_RESOLUTION, PHI_RANGE, RELEASE_RESIDUAL, THERMAL_AGREEMENT,
};
use hois::kit::{Constants, Corner, Kit, MosKind};

mod common;
use common::edited;

const BOLTZMANN: f64 = 1.380649e-23;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/characterise").join(name)
}

fn committed() -> Constants {
    Constants::read(&root().join("kits/sky130.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("hois-characterise-{}-{name}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn hois(args: &[&str], folder: &Path, path: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hois"));
    command.args(args).current_dir(folder);
    if let Some(path) = path {
        command.env("PATH", path);
    }
    command.output().unwrap()
}

/// Runs one own deck at the typical corner of sky130 and returns its figures.
fn typical_run(name: &str, params: &str) -> Figures {
    let kit = Kit::by_name("sky130").unwrap();
    let pdk = pdk_root();
    let folder = scratch(name);
    let deck = folder.join("deck.sp");
    let text = format!(
        "{name} at typical\n.lib {} tt\n.temp 27\n.param vdd=1.8 {params}\n.include {}\n.end\n",
        pdk.join(kit.models).display(),
        case(name).display()
    );
    fs::write(&deck, text).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .current_dir(pdk.join(kit.model_root))
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{name}: {log}");
    check_log(&log).unwrap_or_else(|line| panic!("{name}: {line}"));
    Figures::parse(&log)
}

fn typical_log() -> String {
    fs::read_to_string(case("typical.out")).unwrap()
}

fn typical_corner(text: &str) -> Result<hois::kit::CornerConstants, String> {
    let kit = Kit::by_name("sky130").unwrap();
    corner_constants(&kit.corners[0], &Figures::parse(text)).map_err(|e| e.0)
}

// parser of the ngspice output

#[test]
fn stored_log_gives_the_committed_typical_corner() {
    let corner = typical_corner(&typical_log()).unwrap();
    assert_eq!(&corner, committed().corner("typical").unwrap());
}

#[test]
fn garbled_line_fails_naming_the_figure() {
    let text = edited(&typical_log(), "triode_vth_n_short = ", "triode_vth_n_short ");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("triode_vth_n_short") && error.contains("garbled"), "{error}");
}

#[test]
fn missing_figure_fails_naming_it() {
    let text: String = typical_log().lines().filter(|l| !l.starts_with("mim_large")).map(|l| format!("{l}\n")).collect();
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("mim_large") && error.contains("missing"), "{error}");
}

#[test]
fn non_numeric_value_fails_naming_the_figure() {
    let text = edited(&typical_log(), "cap_gate_n_long = 9.54171E-15", "cap_gate_n_long = 9.54171E-1x");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("cap_gate_n_long") && error.contains("not a number"), "{error}");

    let text = edited(&typical_log(), "sat_gm_p_long = 0.000368817", "sat_gm_p_long = nan");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("sat_gm_p_long") && error.contains("not a number"), "{error}");
}

#[test]
fn short_or_repeated_figure_fails() {
    let text = edited(&typical_log(), "mim_small = 2.06045E-13", "mim_small = 2.06045E-13 1");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("mim_small") && error.contains("2 values"), "{error}");

    let text = format!("{}mim_small = 2.06045E-13\n", typical_log());
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("mim_small") && error.contains("2 times"), "{error}");
}

#[test]
fn figure_of_the_wrong_sign_fails() {
    let text = edited(&typical_log(), "cap_junction_p_short = 1.1555E-15", "cap_junction_p_short = -1.1555E-15");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("cap_junction_p_short") && error.contains("positive"), "{error}");
}

#[test]
fn output_conductance_by_hand_and_a_drain_that_takes_less_fails() {
    // the sink's p device: 60.1066 uA at vdd/2, 62.4199 uA 0.25 V further
    let corner = typical_corner(&typical_log()).unwrap();
    let lambda = corner.mos(MosKind::P, 0.3).unwrap().output_conductance;
    let hand = (62.4199 - 60.1066) / (60.1066 * 0.25);
    assert!((lambda - hand).abs() < 1e-5, "{lambda} against {hand} /V by hand");

    let text = edited(&typical_log(), "sat_current_far_p_sink = 6.24199E-05", "sat_current_far_p_sink = 5.90000E-05");
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("p_sink") && error.contains("falls"), "{error}");
    let text: String = typical_log().lines().filter(|l| !l.starts_with("sat_current_far_n_short")).map(|l| format!("{l}\n")).collect();
    let error = typical_corner(&text).unwrap_err();
    assert!(error.contains("sat_current_far_n_short") && error.contains("missing"), "{error}");
}

#[test]
fn error_line_in_the_log_fails() {
    assert!(check_log(&typical_log()).is_ok());
    let text = format!("{}Error: RHS \"mag(i(vx))\" invalid\n", typical_log());
    assert!(check_log(&text).unwrap_err().contains("RHS"));
    let text = format!("{}doAnalyses: ac input not found\n", typical_log());
    assert!(check_log(&text).is_err());
}

// limits of the fits

#[test]
fn thermal_points_must_agree() {
    let within = 1e-23 * (1.0 - 0.99 * THERMAL_AGREEMENT);
    let past = 1e-23 * (1.0 - 1.01 * THERMAL_AGREEMENT);
    assert_eq!(thermal_density(1e-23, within).unwrap(), 1e-23);
    assert!(thermal_density(1e-23, past).is_err());
    assert!(thermal_density(past, 1e-23).is_err());
    assert!(thermal_density(1e-23, -1e-23).is_err());
}

#[test]
fn drain_source_keeps_its_sign_down_to_the_floor() {
    let overlap = 1e-15;
    assert_eq!(drain_source(2e-18, overlap, 2.0).unwrap(), 1e-18);
    let within = -0.99 * DRAIN_SOURCE_FLOOR * overlap;
    assert_eq!(drain_source(within, overlap, 2.0).unwrap(), within / 2.0);
    assert!(drain_source(-1.01 * DRAIN_SOURCE_FLOOR * overlap, overlap, 2.0).is_err());
}

#[test]
fn off_current_reads_zero_only_below_the_resolution() {
    assert_eq!(off_current(3e-15).unwrap(), 3e-15);
    assert_eq!(off_current(-0.0).unwrap(), 0.0);
    assert_eq!(off_current(-0.99 * OFF_RESOLUTION).unwrap(), 0.0);
    assert!(off_current(-1.01 * OFF_RESOLUTION).is_err());
    assert!(off_current(f64::NAN).is_err());
}

#[test]
fn flicker_exponent_within_its_range() {
    // densities a decade apart fall by ten to the exponent
    let density = |exponent: f64| [1e-20, 1e-20 / 10f64.powf(exponent)];
    assert!((flicker_exponent(&density(0.84)).unwrap() - 0.84).abs() < 1e-9);
    assert!((flicker_exponent(&density(1.0)).unwrap() - 1.0).abs() < 1e-9);
    assert!(flicker_exponent(&density(FLICKER_EXPONENT_RANGE.0 - 0.01)).is_err());
    assert!(flicker_exponent(&density(FLICKER_EXPONENT_RANGE.1 + 0.01)).is_err());
    assert!(flicker_exponent(&[1e-20, 0.0]).is_err());
    assert!(flicker_exponent(&[-1e-20, -1e-21]).is_err());
}

#[test]
fn small_numbers_are_written_with_an_exponent() {
    let text = "kit = \"sky130\"\narea = 0.00000000000000199983\nvdd = 1.8\nron = [773.343, 0.0]\nnegative = -0.000000000000000000274431\n";
    let written = exponent_form(text);
    assert_eq!(
        written,
        "kit = \"sky130\"\narea = 1.99983e-15\nvdd = 1.8\nron = [773.343, 0.0]\nnegative = -2.74431e-19\n"
    );
    assert_eq!(toml::from_str::<toml::Value>(&written).unwrap()["area"].as_float(), Some(1.99983e-15));
}

fn curve(vth0: f64, body: f64, phi: f64) -> (Vec<f64>, Vec<f64>) {
    let source = vec![0.0, 0.2, 0.4, 0.6, 0.8];
    let vth = source.iter().map(|s: &f64| vth0 + body * ((phi + s).sqrt() - phi.sqrt())).collect();
    (source, vth)
}

#[test]
fn threshold_fit_recovers_its_curve() {
    let (source, vth) = curve(0.63, 0.42, 0.78);
    let (vth0, body, phi) = fit_threshold(&source, &vth).unwrap();
    assert_eq!(vth0, 0.63);
    assert!((body - 0.42).abs() < 1e-6 && (phi - 0.78).abs() < 1e-4, "{body} {phi}");
}

#[test]
fn threshold_fit_keeps_phi_in_its_range() {
    let (source, vth) = curve(0.7, 0.25, 0.3);
    assert_eq!(fit_threshold(&source, &vth).unwrap().2, PHI_RANGE.0);
    let (source, vth) = curve(0.7, 0.6, 1.6);
    assert_eq!(fit_threshold(&source, &vth).unwrap().2, PHI_RANGE.1);
}

#[test]
fn threshold_point_off_the_curve_fails() {
    let (source, mut vth) = curve(0.63, 0.42, 0.78);
    vth[3] += 0.99 * FIT_RESIDUAL;
    assert!(check_fit(&source, &vth, (0.63, 0.42, 0.78)).is_ok());
    vth[3] += 0.02 * FIT_RESIDUAL;
    assert!(check_fit(&source, &vth, (0.63, 0.42, 0.78)).is_err());
    let (source, mut vth) = curve(0.63, 0.42, 0.78);
    vth[3] -= 1.01 * FIT_RESIDUAL;
    assert!(check_fit(&source, &vth, (0.63, 0.42, 0.78)).is_err());
}

#[test]
fn square_law_and_mim_fits_recover_their_inputs() {
    // 200 uA/V^2 on a 5 um by 0.5 um device
    let current = |overdrive: f64| 0.5 * 200e-6 * 10.0 * overdrive * overdrive;
    let mu_cox = square_law(current(0.15), current(0.3), 5.0, 0.5);
    assert!((mu_cox - 200e-6).abs() < 1e-12, "{mu_cox}");

    let plate = |side: f64| 2e-15 * side * side + 1.5e-16 * 4.0 * side;
    let mim = fit_mim((10.0, 25.0), (plate(10.0), plate(25.0))).unwrap();
    assert!((mim.area - 2e-15).abs() < 1e-20 && (mim.perimeter - 1.5e-16).abs() < 1e-21, "{mim:?}");
}

// the command

#[test]
fn unknown_kit_fails_naming_it() {
    let folder = scratch("nokit");
    let output = hois(&["characterise", "nokit", "--out", "nokit.toml"], &folder, None);
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(error.contains("nokit"), "{error}");
    assert!(!folder.join("nokit.toml").exists());
}

#[test]
fn missing_ngspice_fails_without_writing() {
    let folder = scratch("no-ngspice");
    let output = hois(&["characterise", "sky130", "--out", "sky130.toml"], &folder, Some(""));
    let error = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(error.contains("ngspice"), "{error}");
    assert!(!folder.join("sky130.toml").exists());
}

#[test]
fn unknown_argument_fails() {
    let folder = scratch("argument");
    let output = hois(&["characterise", "sky130", "--corner", "typical"], &folder, None);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("--corner"));
}

// the committed file

#[test]
fn committed_file_names_its_command_and_the_kit_corners() {
    let text = fs::read_to_string(root().join("kits/sky130.toml")).unwrap();
    assert_eq!(text.lines().next().unwrap(), generated_line("sky130"));
    assert_eq!(generated_line("sky130"), "# generated by hois characterise sky130; do not edit");

    let constants = committed();
    let kit = Kit::by_name("sky130").unwrap();
    assert_eq!(constants.kit, "sky130");
    assert_eq!(constants.corner.len(), kit.corners.len());
    for (measured, corner) in constants.corner.iter().zip(&kit.corners) {
        assert_eq!(measured.name, corner.name);
        assert_eq!(measured.process, corner.process);
        assert_eq!(measured.vdd, corner.vdd);
        assert_eq!(measured.temp, corner.temp);
        assert_eq!(measured.mos.len(), 6);
        for (kind, length) in [(MosKind::N, 0.15), (MosKind::N, 0.2), (MosKind::N, 0.3), (MosKind::P, 0.15), (MosKind::P, 0.2), (MosKind::P, 0.3)] {
            measured.mos(kind, length).unwrap();
        }
        assert_eq!(measured.dummy.len(), 7);
    }
}

#[test]
fn kit_and_constants_follow_the_locked_corners() {
    let text = fs::read_to_string(root().join("signoff/track_hold_sky130.limits.toml")).unwrap();
    let limits: toml::Value = text.parse().unwrap();
    let locked: Vec<(String, String, f64, f64, String)> = limits["corner"]
        .as_array()
        .unwrap()
        .iter()
        .map(|corner| {
            let text = |key: &str| corner[key].as_str().unwrap().to_string();
            let number = |key: &str| corner[key].as_float().or(corner[key].as_integer().map(|v| v as f64)).unwrap();
            let level = |key: &str| corner.get(key).map_or("nom".to_string(), |v| v.as_str().unwrap().to_string());
            assert_eq!(level("res"), level("cap"), "{}", text("name"));
            (text("name"), text("process"), number("vdd"), number("temp"), level("res"))
        })
        .collect();

    let kit = Kit::by_name("sky130").unwrap();
    let built: Vec<_> =
        kit.corners.iter().map(|c| (c.name.clone(), c.process.clone(), c.vdd, c.temp, c.passives.clone())).collect();
    assert_eq!(built, locked);

    // the constants carry no passives, so a lock that changes only those passes here
    let expected: Vec<_> = locked.iter().map(|l| (l.0.clone(), l.1.clone(), l.2, l.3)).collect();
    for (source, constants) in [("kits/sky130.toml", committed()), ("built-in constants", Constants::built_in(&kit).unwrap())] {
        let measured: Vec<_> = constants.corner.iter().map(|c| (c.name.clone(), c.process.clone(), c.vdd, c.temp)).collect();
        assert_eq!(measured, expected, "{source} is not at the locked corners: run make characterise");
    }
}

#[test]
fn passives_move_the_mim_capacitance() {
    let constants = committed();
    let area = |name: &str| constants.corner(name).unwrap().mim.area;
    assert!(area("slow_hot_low") > area("typical") * 1.05, "cap high");
    assert!(area("fast_cold_high") < area("typical") * 0.95, "cap low");
}

#[test]
fn command_reproduces_the_committed_file() {
    let folder = scratch("reproduce");
    let output = hois(&["characterise", "sky130", "--out", "sky130.toml"], &folder, None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let made = fs::read_to_string(folder.join("sky130.toml")).unwrap();
    let kept = fs::read_to_string(root().join("kits/sky130.toml")).unwrap();
    assert!(made == kept, "the committed kits/sky130.toml differs from a new run");
    assert!(made == Kit::by_name("sky130").unwrap().constants, "the constants built into hois differ from a new run");
    for corner in &Kit::by_name("sky130").unwrap().corners {
        assert!(folder.join("build/characterise/sky130").join(&corner.name).join("characterise.log").is_file(), "{}", corner.name);
    }
}

// corners of the locked limits

const LIMITS: &str = r#"kind = "analog"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold_low"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "bandwidth"
figure = "track.bw_ghz"
min = 1.0
unit = "GHz"
"#;

fn corners_error(text: &str) -> String {
    Corner::from_limits("sky130", text).unwrap_err().to_string()
}

#[test]
fn limits_give_their_corners_and_nominal_passives() {
    let corners = Corner::from_limits("sky130", LIMITS).unwrap();
    let nominal = Corner { name: "typical".into(), process: "tt".into(), vdd: 1.8, temp: 27.0, passives: "nom".into() };
    let cold = Corner { name: "slow_cold_low".into(), process: "ss".into(), vdd: 1.62, temp: -40.0, passives: "high".into() };
    assert_eq!(corners, [nominal, cold]);
}

#[test]
fn limits_without_a_corner_fail() {
    let (head, _) = LIMITS.split_once("[[corner]]").unwrap();
    let (_, spec) = LIMITS.split_once("[[spec]]").unwrap();
    let error = corners_error(&format!("{head}[[spec]]{spec}"));
    assert!(error.contains("sky130") && error.contains("no corner"), "{error}");
    assert!(corners_error("kind = \"analog\"\n").contains("no corner"));
}

#[test]
fn corner_lacking_a_field_fails_naming_it() {
    for field in ["name", "process", "vdd", "temp"] {
        let text: String = LIMITS.lines().filter(|l| !l.starts_with(&format!("{field} = "))).map(|l| format!("{l}\n")).collect();
        let error = corners_error(&text);
        assert!(error.contains(&format!("`{field}`")), "{field}: {error}");
        let corner = if field == "name" { "corner 1" } else { "corner typical" };
        assert!(error.contains(corner), "{field}: {error}");
    }
}

#[test]
fn unequal_passives_fail_on_sky130() {
    let error = corners_error(&edited(LIMITS, "cap = \"high\"", "cap = \"low\""));
    for part in ["slow_cold_low", "'high'", "'low'", "sky130"] {
        assert!(error.contains(part), "{part}: {error}");
    }
    let error = corners_error(&edited(LIMITS, "cap = \"high\"\n", ""));
    assert!(error.contains("slow_cold_low") && error.contains("none"), "{error}");
}

#[test]
fn corner_listed_twice_fails() {
    let error = corners_error(&edited(LIMITS, "slow_cold_low", "typical"));
    assert!(error.contains("typical") && error.contains("twice"), "{error}");
}

// constants against single-device runs

#[test]
fn on_resistance_holds_against_a_wider_switch() {
    let figures = typical_run("on_resistance.sp", "");
    let current = figures.value("channel_current").unwrap();
    let hand = 1e-3 / current * 7.5;
    let constants = committed();
    let fitted = constants.corner("typical").unwrap().mos(MosKind::N, 0.15).unwrap().ron_width_at(0.35);
    let error = (fitted - hand).abs() / hand;
    assert!(error < 0.03, "R W by hand {hand:.1} ohm um, fitted {fitted:.1}, {:.2} % apart", error * 100.0);
}

#[test]
fn mim_holds_against_a_third_plate() {
    let figures = typical_run("mim.sp", "");
    let current = figures.value("plate_current").unwrap();
    let hand = current / (2.0 * std::f64::consts::PI * 1e6 * 1.0);
    let side = 22.21;
    let constants = committed();
    let mim = &constants.corner("typical").unwrap().mim;
    let fitted = mim.area * side * side + mim.perimeter * 4.0 * side;
    let error = (fitted - hand).abs() / hand;
    assert!(error < 0.02, "C by hand {hand:e} F, fitted {fitted:e} F, {:.2} % apart", error * 100.0);
}

/// Gate noise from 10 kHz to 1 MHz of one device by `.noise`, against the fitted 1/f term
/// and the thermal term.
fn flicker_against_noise(deck: &str, kind: MosKind, length: f64, width: f64) {
    let constants = committed();
    let device = constants.corner("typical").unwrap().mos(kind, length).unwrap();
    let gate = device.vth0 + 0.15;
    let figures = typical_run(deck, &format!("gate={gate} width={width} length={length}"));
    let gm = figures.value("follower_gm").unwrap();
    let simulated = figures.value("gate_noise_rms").unwrap().powi(2);

    let (low, high) = (1e4, 1e6);
    let flicker = device.flicker_between(width * length, low, high);
    let thermal = 4.0 * BOLTZMANN * 300.15 * device.gamma / gm * (high - low);
    let model = flicker + thermal;
    let error = (model - simulated).abs() / simulated;
    assert!(
        error < 0.25,
        "{deck} {width}/{length}: simulated {simulated:e} V^2, model {model:e} V^2 (flicker {flicker:e}, thermal {thermal:e}), {:.1} % apart",
        error * 100.0
    );
}

#[test]
fn flicker_term_holds_against_a_wider_follower() {
    flicker_against_noise("pfet_noise.sp", MosKind::P, 0.2, 20.0);
    flicker_against_noise("pfet_noise.sp", MosKind::P, 0.3, 20.0);
    flicker_against_noise("pfet_noise.sp", MosKind::P, 0.15, 40.0);
}

#[test]
fn flicker_term_holds_with_its_exponent_on_a_wider_nfet() {
    flicker_against_noise("nfet_noise.sp", MosKind::N, 0.2, 20.0);
    flicker_against_noise("nfet_noise.sp", MosKind::N, 0.15, 10.0);
}

#[test]
fn release_fit_recovers_its_terms_and_fails_past_its_residual() {
    let constants = committed();
    let corner = constants.corner("typical").unwrap();
    let switch = corner.mos(MosKind::N, 0.15).unwrap();
    let input: Vec<f64> = (0..11).map(|i| i as f64 / 10.0).collect();
    let charge = |share: f64, overlap: f64| -> Vec<f64> {
        input
            .iter()
            .map(|&v| share * switch.length * switch.cox * (corner.vdd - switch.vth(v)) + overlap * (v + corner.vdd))
            .collect()
    };
    let fitted = fit_release(corner.vdd, switch, &input, &charge(0.55, 2.6e-16)).unwrap();
    assert!((fitted.channel_share - 0.55).abs() < 1e-5, "{fitted:?}");
    assert!((fitted.overlap / 2.6e-16 - 1.0).abs() < 1e-5, "{fitted:?}");

    // one point moved just inside and just past the residual
    for (factor, passes) in [(1.0 + 0.9 * RELEASE_RESIDUAL, true), (1.0 + 1.6 * RELEASE_RESIDUAL, false)] {
        let mut moved = charge(0.55, 2.6e-16);
        moved[10] *= factor;
        assert_eq!(fit_release(corner.vdd, switch, &input, &moved).is_ok(), passes, "factor {factor}");
    }

    let mut negative = charge(0.55, 2.6e-16);
    negative[3] = -negative[3];
    assert!(fit_release(corner.vdd, switch, &input, &negative).is_err());
    assert!(fit_release(corner.vdd, switch, &input, &charge(1.2, 2.6e-16)).is_err());
    assert!(fit_release(corner.vdd, switch, &input[..5], &charge(0.55, 2.6e-16)).is_err());
}
