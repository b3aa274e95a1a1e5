use std::path::Path;

use hois::kit::{Constants, CornerConstants, MosKind};
use hois::sizing::model::{self, Devices};
use hois::sizing::Design;
use hois::sizing::{
    choose, headroom, least_worst, misses, pedestal_range, window, window_over, CornerFigures, Transistor, Window, BOOST_RATIO, SINK_LENGTH,
    HEADROOM_MARGIN, SWITCH_LENGTH, SWITCH_OVERDRIVE,
};
use hois::spec::Spec;

mod common;
use common::{edited, scratch};

fn root(path: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn spec() -> Spec {
    Spec::read(&root("specs/track_hold_250m.toml")).unwrap()
}

/// Figures that sit well inside every limit.
fn clean() -> CornerFigures {
    CornerFigures {
        corner: "typical".into(),
        bandwidth: 1.5e9,
        noise: 150e-6,
        noise_terms: [1e-9, 1e-9, 1e-10],
        pedestal: 0.0,
        pedestal_range: 0.5e-3,
        dummy_removed: 10e-3,
        dummy_level: 0.2,
        feedthrough: -70.0,
        supply_current: 1.5e-3,
        slew_swing: 1.0,
        settling_error: 1e-6,
        droop: 1e-6,
    }
}

const SWING: f64 = 0.2;

fn missed(figures: CornerFigures) -> Vec<String> {
    misses(&spec(), &[figures], &[("typical".into(), 0.01, "sink in saturation")], SWING)
        .into_iter()
        .map(|m| m.row)
        .collect()
}

#[test]
fn clean_figures_have_no_miss() {
    assert!(missed(clean()).is_empty(), "{:?}", missed(clean()));
}

#[test]
fn each_predicted_figure_just_past_its_limit() {
    type Set = fn(&mut CornerFigures, f64);
    let cases: [(&str, Set, f64, f64); 8] = [
        ("bandwidth", |f, v| f.bandwidth = v, 0.999e9, 1.001e9),
        ("noise", |f, v| f.noise = v, 250.1e-6, 249.9e-6),
        ("pedestal", |f, v| f.pedestal = v, 2.001e-3, 1.999e-3),
        ("pedestal_range", |f, v| f.pedestal_range = v, 2.001e-3, 1.999e-3),
        ("feedthrough", |f, v| f.feedthrough = v, -49.99, -50.01),
        ("supply_current", |f, v| f.supply_current = v, 3.001e-3, 2.999e-3),
        ("dummy_removed", |f, v| f.dummy_removed = v, 2.999e-3, 3.001e-3),
        ("slew", |f, v| f.slew_swing = v, 0.1999, 0.2001),
    ];
    for (row, set, past, within) in cases {
        let mut figures = clean();
        set(&mut figures, past);
        assert_eq!(missed(figures), vec![row.to_string()], "{row} just past its limit");
        let mut figures = clean();
        set(&mut figures, within);
        assert!(missed(figures).is_empty(), "{row} just within its limit");
    }
}

#[test]
fn a_figure_that_is_not_a_number_is_a_miss() {
    let mut figures = clean();
    figures.bandwidth = f64::NAN;
    assert_eq!(missed(figures), vec!["bandwidth".to_string()]);
    let mut figures = clean();
    figures.dummy_removed = f64::NAN;
    assert_eq!(missed(figures), vec!["dummy_removed".to_string()]);
}

#[test]
fn headroom_just_short_is_a_miss() {
    let headroom = |margin: f64| {
        misses(&spec(), &[clean()], &[("slow_hot_low".into(), margin, "sink in saturation")], SWING)
            .into_iter()
            .map(|m| (m.row, m.corner))
            .collect::<Vec<_>>()
    };
    assert_eq!(headroom(-1e-4), vec![("headroom".to_string(), "slow_hot_low".to_string())]);
    assert!(headroom(1e-4).is_empty());
    assert_eq!(headroom(f64::NAN).len(), 1);
}

#[test]
fn misses_name_the_corner() {
    let mut slow = clean();
    slow.corner = "slow_hot_low".into();
    slow.noise = 260e-6;
    let found = misses(&spec(), &[clean(), slow], &[], SWING);
    assert_eq!(found.len(), 1);
    assert_eq!(found[0].corner, "slow_hot_low");
    assert_eq!(found[0].figure, "noise.out_uv");
    assert!((found[0].value - 260.0).abs() < 1e-9);
}

#[test]
fn range_takes_the_worst_input_in_both_orders() {
    // steps of one half against its hold voltage, largest at the top in one case and at the bottom in the other
    let rising = |hold: f64, _: f64| if hold > 0.5 { 3e-3 } else { 1e-3 * hold };
    let falling = |hold: f64, _: f64| if hold < 0.2 { -3e-3 } else { 1e-3 * hold };
    let common_mode = 0.35;
    let top = rising(0.55, 0.15) - rising(0.15, 0.55);
    assert!((pedestal_range(rising, common_mode, 0.2) - top).abs() < 1e-12);
    let bottom = falling(0.55, 0.15) - falling(0.15, 0.55);
    assert!((pedestal_range(falling, common_mode, 0.2) - bottom.abs()).abs() < 1e-12);
    assert!(pedestal_range(|_, _| 1e-3, common_mode, 0.2) == 0.0);
    assert!(pedestal_range(|h, _| if h > 0.5 { f64::NAN } else { 0.0 }, common_mode, 0.2).is_nan());
    assert!(pedestal_range(|h, _| if h < 0.2 { f64::NAN } else { 0.0 }, common_mode, 0.2).is_nan());
}

#[test]
fn range_takes_the_other_half_from_the_other_side() {
    // a step that follows the other half alone: at +0.4 V the positive half sees 0.15 V,
    // the negative half 0.55 V
    let other = |_: f64, other: f64| 2e-3 * other;
    let expected = (2e-3 * 0.15 - 2e-3 * 0.55f64).abs();
    assert!((pedestal_range(other, 0.35, 0.2) - expected).abs() < 1e-12);
    // a step following each half's own voltage is cancelled by as much following the other's
    let cancelled = |hold: f64, other: f64| 1e-3 * hold + 1e-3 * other;
    assert!(pedestal_range(cancelled, 0.35, 0.2) < 1e-15);
}

#[test]
fn least_worst_width_balances_the_extreme_corners() {
    // three corners: the worst |a + b w| is least where the first and last are equal and opposite
    let lines = [(-2.0, 0.5), (-1.0, 0.4), (-0.6, 0.3)];
    let width = least_worst(&lines);
    assert!((width - 2.6 / 0.8).abs() < 1e-12, "{width}");
    let mut reversed = lines;
    reversed.reverse();
    assert_eq!(least_worst(&reversed), width);
    // just past it either way is worse
    let worst = |w: f64| lines.iter().map(|(a, b)| (a + b * w).abs()).fold(0.0, f64::max);
    assert!(worst(width + 0.01) > worst(width) && worst(width - 0.01) > worst(width));
    // one corner alone is cancelled where its line crosses zero
    assert!((least_worst(&[(-1.0, 0.25)]) - 4.0).abs() < 1e-12);
    // a step that a wider device only makes worse takes none
    assert_eq!(least_worst(&[(1.0, 0.5), (0.5, 0.2)]), 0.0);
}

#[test]
fn held_off_charge_is_linear_from_ground_below_the_lowest_level() {
    let constants = constants();
    let corner = typical(&constants);
    let lowest = corner.dummy.iter().map(|d| d.gate_high).fold(f64::INFINITY, f64::min);
    let at_lowest = corner.dummy(lowest).unwrap().charge_at(0.3);
    assert!((corner.held_off_charge(lowest, 0.3).unwrap() - at_lowest).abs() < 1e-30);
    assert!((corner.held_off_charge(lowest / 2.0, 0.3).unwrap() - at_lowest / 2.0).abs() < 1e-30);
    assert_eq!(corner.held_off_charge(0.0, 0.3).unwrap(), 0.0);
    assert!(corner.held_off_charge(-0.01, 0.3).is_err());
    assert!(corner.held_off_charge(f64::NAN, 0.3).is_err());
    // above it the dummy's table, and past the table's top along its top two levels
    let between = corner.held_off_charge(0.25, 0.3).unwrap();
    assert_eq!(between, corner.dummy_between(0.25, 0.3).unwrap().0);
    let highest = corner.dummy.iter().map(|d| d.gate_high).fold(0.0, f64::max);
    let top = corner.dummy(highest).unwrap().charge_at(1.4);
    let next = corner.held_off_charge(highest - 0.1, 1.4).unwrap();
    let beyond = corner.held_off_charge(highest + 0.5, 1.4).unwrap();
    assert!((beyond - (top + 5.0 * (top - next))).abs() < 1e-3 * top.abs(), "{beyond} against {top} and {next}");
}

#[test]
fn drawn_transistors_split_into_even_fingers_on_the_grid() {
    let t = Transistor::drawn(MosKind::N, 11.31, 0.15, 2_500, 5);
    assert_eq!(t.fingers, 6);
    assert!(t.width >= 11_310 && t.width % (6 * 5) == 0, "{t:?}");
    assert_eq!(t.length, 150);
    let one = Transistor::drawn(MosKind::P, 2.5, 0.5, 5_000, 5);
    assert_eq!((one.fingers, one.width), (1, 2_500));
    let exact = Transistor::drawn(MosKind::N, 5.0, 0.15, 2_500, 5);
    assert_eq!((exact.fingers, exact.width), (2, 5_000));
    let past = Transistor::drawn(MosKind::N, 5.001, 0.15, 2_500, 5);
    assert_eq!(past.fingers, 4);
}

fn constants() -> Constants {
    Constants::read(&root("kits/sky130.toml")).unwrap()
}

fn typical(constants: &Constants) -> &CornerConstants {
    constants.corner("typical").unwrap()
}

/// The dummy study's half circuit: 10 um switch, ideal bootstrap, 1 pF, no follower.
fn study<'a>(corner: &'a CornerConstants, dummy_width: f64, gate_high: f64) -> Devices<'a> {
    Devices {
        corner,
        switch: corner.mos(MosKind::N, SWITCH_LENGTH).unwrap(),
        follower: corner.mos(MosKind::P, SINK_LENGTH).unwrap(),
        sink: corner.mos(MosKind::P, SINK_LENGTH).unwrap(),
        switch_width: 10.0,
        dummy_width,
        cross_width: 0.0,
        follower_width: 0.0,
        sink_width: 0.0,
        follower_current: 0.0,
        bias_current: 0.0,
        hold_capacitance: 1e-12,
        output_capacitance: 0.0,
        // an ideal bootstrap puts the whole supply across the gate
        boost_capacitance: 1.0,
        dummy_gate_high: gate_high,
        dummy_couple: 0.0,
        well: 0.0,
    }
}

/// The pedestal bounds of the predictions: 0.3 mV and 30 %.
fn within_pedestal_bound(predicted: f64, simulated: f64) -> bool {
    (predicted - simulated).abs() <= 0.3e-3 + 0.3 * simulated.abs()
}

#[test]
fn switch_step_against_the_dummy_study() {
    let constants = constants();
    let devices = study(typical(&constants), 0.0, 0.4);
    let step = |hold: f64, other: f64| devices.hold_step(hold, other, false, 0.0);
    // steps of one side without a dummy, from the dummy study's run
    for (hold, simulated) in [(0.15, -11.34e-3), (0.35, -11.71e-3), (0.55, -12.08e-3)] {
        let predicted = step(hold, hold);
        assert!(within_pedestal_bound(predicted, simulated), "{hold} V: predicted {predicted}, simulated {simulated}");
    }
    let range = pedestal_range(step, 0.35, 0.2);
    assert!(within_pedestal_bound(range, 0.74e-3), "range {range}");
}

#[test]
fn dummy_width_against_the_dummy_study() {
    let constants = constants();
    let corner = typical(&constants);
    let bare = study(corner, 0.0, 0.4);
    let per_width = corner.dummy(0.4).unwrap().charge_at(0.35);
    let width = bare.switch_charge(0.35, 0.0) / per_width;
    // the study's solved width for a dummy held off at 0.4 V
    assert!((width - 59.6).abs() <= 0.3 * 59.6, "width {width} um");

    let devices = study(corner, width, 0.4);
    assert!(devices.hold_step(0.35, 0.35, true, 0.0).abs() < 1e-6);
    let range = pedestal_range(|hold, other| devices.hold_step(hold, other, true, 0.0), 0.35, 0.2);
    assert!(within_pedestal_bound(range, 0.89e-3), "range {range}");
}

#[test]
fn dummy_channel_is_zero_above_its_gate_less_threshold() {
    let constants = constants();
    let corner = typical(&constants);
    for gate_high in [corner.vdd, 0.4] {
        let devices = study(corner, 60.0, gate_high);
        let switch = devices.switch;
        // hold voltage where the dummy's gate-source voltage equals its threshold
        let mut edge = 0.0;
        for _ in 0..50 {
            edge = gate_high - switch.vth(edge);
        }
        assert_eq!(devices.dummy_channel(edge + 0.01), 0.0, "gate at {gate_high} V");
        assert_eq!(devices.dummy_channel(edge + 0.5), 0.0, "gate at {gate_high} V");
        if edge - 0.01 >= 0.0 {
            assert!(devices.dummy_channel(edge - 0.01) > 0.0, "gate at {gate_high} V");
        }
    }
    // a dummy held at 0.4 V is off over the whole swing
    let devices = study(corner, 60.0, 0.4);
    assert_eq!(devices.dummy_channel(0.0), 0.0);
}

#[test]
fn sky130_window_has_the_switch_in_triode() {
    let constants = constants();
    let corners: Vec<&CornerConstants> = constants.corner.iter().collect();
    // at slow_cold_low the p follower's threshold leaves its sink no room at the top of the swing
    let found = window_over(&corners, MosKind::P, 0.15, 0.2, 0.15).unwrap();
    assert!(found.shortfall.is_none(), "{found:?}");
    assert_eq!(found.left_out, ["slow_cold_low"], "{found:?}");
    assert!(found.width() >= 0.05 - 1e-9, "{found:?}");
    let kept: Vec<&CornerConstants> = corners.iter().copied().filter(|c| c.name != "slow_cold_low").collect();
    assert_eq!(window(&kept, MosKind::P, 0.15, 0.2, 0.15).unwrap().low, found.low);

    let middle = found.middle();
    for corner in &kept {
        let switch = corner.mos(MosKind::N, SWITCH_LENGTH).unwrap();
        let boosted = BOOST_RATIO / (BOOST_RATIO + 1.0) * corner.vdd;
        let overdrive = boosted - switch.vth(middle + 0.2);
        assert!(overdrive >= SWITCH_OVERDRIVE + HEADROOM_MARGIN, "{}: {overdrive}", corner.name);
    }

    // one step past either edge, some corner leaves its region
    for common_mode in [found.low - 0.005, found.high + 0.005] {
        let least = kept
            .iter()
            .map(|c| headroom(c, MosKind::P, 0.15, common_mode, 0.2, 0.15, 0.2).unwrap().0)
            .fold(f64::INFINITY, f64::min);
        assert!(least < 0.0, "{common_mode} V still has {least} V");
    }
}

#[test]
fn the_window_over_most_corners_is_chosen_then_the_widest() {
    let window = |low: f64, high: f64, left_out: &[&str]| Window {
        kind: MosKind::P,
        length: 0.15,
        low,
        high,
        shortfall: None,
        left_out: left_out.iter().map(|c| c.to_string()).collect(),
    };
    let short = |at: f64, margin: f64| Window { shortfall: Some((margin, at, "typical".into(), "input above ground")), ..window(at, at, &[]) };
    let cases = [
        (window(0.2, 0.25, &[]), window(0.1, 0.4, &["slow_cold_low"])),
        (window(0.2, 0.25, &[]), window(0.2, 0.22, &[])),
        (window(0.2, 0.25, &["typical"]), window(0.1, 0.4, &["typical", "slow_cold_low"])),
        (short(0.3, -0.01), short(0.2, -0.05)),
    ];
    for (better, worse) in cases {
        assert_eq!(choose(&[better.clone(), worse.clone()]), &better);
        assert_eq!(choose(&[worse.clone(), better.clone()]), &better);
    }
    let constants = constants();
    let forward: Vec<&CornerConstants> = constants.corner.iter().collect();
    let backward: Vec<&CornerConstants> = constants.corner.iter().rev().collect();
    assert_eq!(
        window_over(&forward, MosKind::P, 0.15, 0.2, 0.15).unwrap(),
        window_over(&backward, MosKind::P, 0.15, 0.2, 0.15).unwrap()
    );
}

#[test]
fn small_figures_against_hand_calculations() {
    // 0.5 mA on 0.5 pF follows 1.598 V at 99.6 MHz
    assert!((model::slew_swing(0.5e-3, 0.5e-12, 99.609375e6) - 1.5977).abs() < 1e-3);
    // two poles of 1 and 2 GHz: 159.15 + 79.58 ps, so 2 ns leaves exp(-8.3776)
    let error = model::settling_error(2e-9, &[1e9, 2e9]);
    assert!((error / 2.2997e-4 - 1.0).abs() < 1e-3, "{error}");
    // 0.8 mA followers, 0.2 mA of reference and fold, 50 uA switched: 1.85 mA
    assert!((model::supply_current(0.8e-3, 0.2e-3, 50e-6) - 1.85e-3).abs() < 1e-12);
    assert!((model::supply_current(0.8e-3, 0.1e-3, 0.0) - 1.7e-3).abs() < 1e-12);
    // a mirror at 0.3 /V whose output sits 0.5 V above its diode's 0.8 V: 1.24 / 1.54 over 1.24
    assert!((model::mirror_copy(0.3, 1.3, 0.8) - 1.39 / 1.24).abs() < 1e-12);
    assert!((model::mirror_copy(0.3, 0.8, 1.3) - 1.24 / 1.39).abs() < 1e-12);
    assert_eq!(model::mirror_copy(0.3, 0.8, 0.8), 1.0);
    // an output driven past its rail carries no more than at none across it
    assert_eq!(model::mirror_copy(0.3, -0.2, 0.8), model::mirror_copy(0.3, 0.0, 0.8));
}

#[test]
fn noise_terms_against_hand_calculations() {
    let constants = constants();
    let corner = constants.corner("slow_hot_low").unwrap();
    let mut devices = study(corner, 60.0, 0.2);
    devices.follower = corner.mos(MosKind::P, 0.15).unwrap();
    devices.follower_width = 300.0;
    devices.sink_width = 400.0;
    devices.follower_current = 0.8e-3;
    devices.output_capacitance = 0.3e-12;
    let [sampled, thermal, flicker] = devices.noise_terms(0.33, 25.0, 200e-15, 0.0, 10e3);

    // kT/C on the hold node, shared with the noiseless source resistance
    let kt = 1.380649e-23 * (125.0 + 273.15);
    let ron = devices.on_resistance(0.33, 0.0);
    let hand = kt / devices.hold_node(true) * ron / (ron + 25.0);
    assert!((sampled / hand - 1.0).abs() < 1e-9);
    assert!(ron > 50.0 && ron < 500.0, "{ron}");

    // gamma (1 + gm_sink / gm) kT / C_out
    let gm = devices.follower_gm();
    let hand = devices.follower.gamma * (1.0 + devices.sink_gm() / gm) * kt / (200e-15 + devices.output_node());
    assert!((thermal / hand - 1.0).abs() < 1e-9);

    // 1/f of both devices from 10 kHz to the follower pole; the pfet's exponent is one
    assert!((devices.follower.flicker_exponent - 1.0).abs() < 0.01);
    let pole = devices.follower_pole(200e-15);
    let decades = (pole / 10e3).ln();
    let ratio = devices.sink_gm() / gm;
    let hand = devices.follower.flicker / (300.0 * 0.15) * decades + devices.sink.flicker / (400.0 * SINK_LENGTH) * decades * ratio * ratio;
    assert!((flicker / hand - 1.0).abs() < 0.02, "{flicker} against {hand}");
}

#[test]
fn on_resistance_scales_with_the_boosted_overdrive() {
    let constants = constants();
    let corner = constants.corner("slow_hot_low").unwrap();
    let mut devices = study(corner, 0.0, 0.2);
    // a full supply across the gate reads the characterised point
    let full = devices.on_resistance(0.3, 0.0);
    assert!((full - devices.switch.ron_width_at(0.3) / 10.0).abs() < 1e-6 * full);
    // a boost capacitor equal to its load halves the gate voltage
    devices.boost_capacitance = devices.switch_gate();
    let half = devices.on_resistance(0.3, 0.0);
    let vth = devices.switch.vth(0.3);
    let hand = full * (corner.vdd - vth) / (corner.vdd / 2.0 - vth);
    assert!((half / hand - 1.0).abs() < 1e-9, "{half} against {hand}");
}

const INPUT_ERROR: i32 = 1;
const PREDICTED_MISS: i32 = 3;

fn hois(args: &[&str]) -> std::process::Output {
    hois_in(&root(""), args)
}

fn hois_in(folder: &Path, args: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_hois")).args(args).current_dir(folder).output().unwrap()
}


#[test]
fn size_command_prints_every_step_and_writes_its_files() {
    let dir = scratch("size_command");
    let out = hois(&["size", "specs/track_hold_250m.toml", "--kit", "sky130", "--out", dir.to_str().unwrap()]);
    assert_eq!(out.status.code(), Some(PREDICTED_MISS), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8_lossy(&out.stdout);
    for (number, step) in ["headroom", "search", "noise budget", "bandwidth split", "switch", "pedestal", "feedthrough", "follower", "current"]
        .iter()
        .enumerate()
    {
        assert!(text.contains(&format!("{}. {step}\n", number + 1)), "step {step} missing:\n{text}");
    }

    let design = Design::read(&dir.join("design.toml")).unwrap();
    assert_eq!(design.kit, "sky130");
    assert!(design.dummy_gate_high_v > 0.0 && design.dummy_gate_high_v < 0.8);
    assert!(design.dummy.width > design.switch.width, "{design:?}");
    let predicted: toml::Value = toml::from_str(&std::fs::read_to_string(dir.join("predicted.toml")).unwrap()).unwrap();
    let corners = predicted["corner"].as_array().unwrap();
    assert_eq!(corners.len(), hois::kit::Kit::by_name("sky130").unwrap().corners.len());
    for corner in corners {
        for figure in ["track.bw_ghz", "noise.out_uv", "pedestal.range_mv", "pedestal.dummy_removed_mv", "feedthrough.ft_db", "dynamic.idd_ma"] {
            assert!(corner[figure].as_float().is_some_and(f64::is_finite), "{figure}");
        }
    }
    let first = std::fs::read_to_string(dir.join("predicted.toml")).unwrap();
    assert!(first.starts_with("# generated by hois size specs/track_hold_250m.toml --kit sky130"));
}

#[test]
fn sizing_is_the_same_every_run() {
    let spec = spec();
    let kit = hois::kit::Kit::by_name("sky130").unwrap();
    let constants = constants();
    let first = hois::sizing::size(&spec, &kit, &constants).unwrap();
    let second = hois::sizing::size(&spec, &kit, &constants).unwrap();
    assert_eq!(first.design, second.design);
    assert_eq!(first.predicted, second.predicted);
}

#[test]
fn size_command_refuses_what_it_cannot_size() {
    let dir = scratch("size_refuses");
    let out_folder = dir.join("out");
    let out_dir = out_folder.to_str().unwrap();
    let other_kit = dir.join("other_kit.toml");
    std::fs::write(&other_kit, edited(&std::fs::read_to_string("kits/sky130.toml").unwrap(), "kit = \"sky130\"", "kit = \"nokit\"")).unwrap();
    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "kit = [").unwrap();
    let cases: Vec<Vec<&str>> = vec![
        vec!["size", "specs/track_hold_250m.toml", "--kit", "nokit", "--out", out_dir],
        vec!["size", "specs/no_such_spec.toml", "--kit", "sky130", "--out", out_dir],
        vec!["size", "tests/cases/spec/garbled.toml", "--kit", "sky130", "--out", out_dir],
        vec!["size", "tests/cases/spec/missing_sample_rate.toml", "--kit", "sky130", "--out", out_dir],
        vec!["size", "specs/track_hold_250m.toml", "--kit", "sky130", "--constants", other_kit.to_str().unwrap(), "--out", out_dir],
        vec!["size", "specs/track_hold_250m.toml", "--kit", "sky130", "--constants", garbled.to_str().unwrap(), "--out", out_dir],
        vec!["size", "specs/track_hold_250m.toml", "--kit", "sky130", "--constants", "kits/no_such_kit.toml", "--out", out_dir],
        vec!["size", "specs/track_hold_250m.toml", "--out", out_dir],
        vec!["size", "--kit", "sky130"],
        vec!["size", "specs/track_hold_250m.toml", "--kit", "sky130", "--extra"],
    ];
    for args in cases {
        let out = hois(&args);
        assert_eq!(out.status.code(), Some(INPUT_ERROR), "{args:?}");
        assert!(out.stdout.is_empty(), "{args:?}: {}", String::from_utf8_lossy(&out.stdout));
        assert!(!out.stderr.is_empty(), "{args:?} said nothing");
        assert!(!out_folder.exists(), "{args:?} wrote its folder");
    }
}

/// A folder under the system's temporary folder, outside the repository.
fn outside(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("hois-size-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    assert!(!dir.starts_with(env!("CARGO_MANIFEST_DIR")));
    dir
}

fn after_first_line(path: &Path) -> String {
    let text = std::fs::read_to_string(path).unwrap();
    text.split_once('\n').unwrap().1.to_string()
}

#[test]
fn size_runs_from_a_folder_outside_the_repository() {
    let dir = outside("anywhere");
    std::fs::copy(root("specs/track_hold_250m.toml"), dir.join("spec.toml")).unwrap();
    std::fs::copy(root("kits/sky130.toml"), dir.join("copy.toml")).unwrap();
    let mut raised = constants();
    for corner in &mut raised.corner {
        for mos in &mut corner.mos {
            mos.ron_width.iter_mut().for_each(|r| *r *= 1.1);
        }
    }
    std::fs::write(dir.join("raised.toml"), raised.to_toml().unwrap()).unwrap();

    let run = |extra: &[&str], out: &str| {
        let mut args = vec!["size", "spec.toml", "--kit", "sky130", "--out", out];
        args.extend_from_slice(extra);
        let output = hois_in(&dir, &args);
        assert_eq!(output.status.code(), Some(PREDICTED_MISS), "{args:?}: {}", String::from_utf8_lossy(&output.stderr));
        Design::read(&dir.join(out).join("design.toml")).unwrap()
    };
    let built_in = run(&[], "built_in");
    let copy = run(&["--constants", "copy.toml"], "copy");
    let raised = run(&["--constants", "raised.toml"], "raised");

    // the constants the binary carries are the committed ones
    assert_eq!(built_in, copy);
    assert_eq!(after_first_line(&dir.join("built_in/predicted.toml")), after_first_line(&dir.join("copy/predicted.toml")));
    assert_ne!(raised, built_in, "--constants was not read");
    let header = std::fs::read_to_string(dir.join("raised/design.toml")).unwrap();
    assert!(header.starts_with("# generated by hois size spec.toml --kit sky130 --constants raised.toml;"), "{header}");

    // the default output folder is under the working folder
    let output = hois_in(&dir, &["size", "spec.toml", "--kit", "sky130"]);
    assert_eq!(output.status.code(), Some(PREDICTED_MISS), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(Design::read(&dir.join("build/sky130/design.toml")).unwrap(), built_in);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// One predicted figure at every corner.
fn at_corners(predicted: &Path, figure: &str) -> Vec<f64> {
    let predicted: toml::Value = toml::from_str(&std::fs::read_to_string(predicted).unwrap()).unwrap();
    predicted["corner"].as_array().unwrap().iter().map(|corner| corner[figure].as_float().unwrap()).collect()
}

fn worst_range(predicted: &Path) -> f64 {
    at_corners(predicted, "pedestal.range_mv").into_iter().fold(f64::NEG_INFINITY, f64::max)
}

#[test]
fn size_status_on_a_range_one_step_either_side_of_reach() {
    // the full swing has no window at slow_cold_low, so both carry that headroom miss
    let dir = scratch("size_status");
    let misses = |case: &str, out: &Path| {
        let output = hois(&["size", case, "--kit", "sky130", "--out", out.to_str().unwrap()]);
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        assert_eq!(output.status.code(), Some(PREDICTED_MISS), "{text}");
        let missed: Vec<String> = text.lines().filter(|line| line.starts_with("predicted miss: ")).map(String::from).collect();
        assert!(missed.iter().any(|m| m.starts_with("predicted miss: headroom at slow_cold_low: ")), "{text}");
        missed
    };
    let inside = dir.join("inside");
    assert_eq!(misses("tests/cases/sizing/range_just_inside.toml", &inside).len(), 1);

    let past = dir.join("past");
    let missed = misses("tests/cases/sizing/range_just_past.toml", &past);
    assert_eq!(missed.len(), 2, "{missed:?}");
    assert!(missed[0].starts_with("predicted miss: pedestal_range at slow_hot_high: pedestal.range_mv = "), "{missed:?}");
    assert!(missed[0].ends_with(" against max 0.7 mV"), "{missed:?}");
    let design = Design::read(&past.join("design.toml")).unwrap();
    let predicted = std::fs::read_to_string(past.join("predicted.toml")).unwrap();
    assert!(predicted.contains("[[miss]]\nrow = \"pedestal_range\"\ncorner = \"slow_hot_high\""), "{predicted}");

    // both sit on one design, whose worst range lies between the two limits
    assert_eq!(design, Design::read(&inside.join("design.toml")).unwrap());
    let range = worst_range(&past.join("predicted.toml"));
    assert!(range > 0.7 && range <= 0.71, "worst range {range} mV: the two cases must move with the sizing's reach");
}

/// The status and the predicted misses that hois size prints on a case.
fn size_misses(case: &str, out: &Path) -> (Option<i32>, String, Vec<String>) {
    let output = hois(&["size", case, "--kit", "sky130", "--out", out.to_str().unwrap()]);
    let text = String::from_utf8_lossy(&output.stdout).to_string();
    let missed = text.lines().filter(|line| line.starts_with("predicted miss: ")).map(String::from).collect();
    (output.status.code(), text, missed)
}

fn worst_bandwidth(predicted: &Path) -> f64 {
    at_corners(predicted, "track.bw_ghz").into_iter().fold(f64::INFINITY, f64::min)
}

#[test]
fn size_status_on_a_bandwidth_one_step_either_side_of_reach() {
    let dir = scratch("size_bandwidth");
    let inside = dir.join("inside");
    let (status, text, missed) = size_misses("tests/cases/sizing/bandwidth_just_inside.toml", &inside);
    assert_eq!(status, Some(PREDICTED_MISS), "{text}");
    assert!(!missed.iter().any(|m| m.starts_with("predicted miss: bandwidth ")), "{missed:?}");
    assert!(worst_bandwidth(&inside.join("predicted.toml")) >= 1.17);
    assert!(!text.contains("runs again"), "{text}");

    let past = dir.join("past");
    let (status, text, missed) = size_misses("tests/cases/sizing/bandwidth_just_past.toml", &past);
    assert_eq!(status, Some(PREDICTED_MISS), "{text}");
    let bandwidth: Vec<&String> = missed.iter().filter(|m| m.starts_with("predicted miss: bandwidth at ")).collect();
    assert!(!bandwidth.is_empty(), "{missed:?}");
    assert!(bandwidth.iter().all(|m| m.contains(": track.bw_ghz = ") && m.ends_with(" against min 1.18 GHz")), "{bandwidth:?}");
    assert!(worst_bandwidth(&past.join("predicted.toml")) < 1.18);
    // the first grid's best misses there, so the second search runs
    assert!(text.contains("the best misses the bandwidth limit, so the search runs again"), "{text}");
    Design::read(&past.join("design.toml")).unwrap();
}

#[test]
fn bandwidth_far_past_reach_writes_its_best_design() {
    let out = scratch("size_bandwidth_far");
    let (status, text, missed) = size_misses("tests/cases/sizing/bandwidth_far_past.toml", &out);
    assert_eq!(status, Some(PREDICTED_MISS), "{text}");
    assert!(text.contains("so the search runs again from 0.1 pF with the fastest switch"), "{text}");
    for corner in ["typical", "slow_hot_low", "fast_cold_high", "fast_hot_low", "slow_cold_low", "fast_hot_high", "slow_hot_high"] {
        let line = format!("predicted miss: bandwidth at {corner}: track.bw_ghz = ");
        assert!(missed.iter().any(|m| m.starts_with(&line) && m.ends_with(" against min 5 GHz")), "{corner}: {missed:?}");
    }
    let predicted = std::fs::read_to_string(out.join("predicted.toml")).unwrap();
    assert!(predicted.contains("[[miss]]\nrow = \"bandwidth\""), "{predicted}");
    let design = Design::read(&out.join("design.toml")).unwrap();
    assert!(design.switch.width > 0 && design.follower.width > 0);
    let views = hois(&["views", "--design", out.join("design.toml").to_str().unwrap(), "--out", out.to_str().unwrap()]);
    assert!(views.status.success(), "{}", String::from_utf8_lossy(&views.stderr));
}

#[test]
fn a_miss_other_than_bandwidth_stands_alone() {
    let out = scratch("size_noise_only");
    let (status, text, missed) = size_misses("tests/cases/sizing/noise_only_miss.toml", &out);
    assert_eq!(status, Some(PREDICTED_MISS), "{text}");
    assert!(!missed.is_empty());
    assert!(missed.iter().all(|m| m.starts_with("predicted miss: noise at ") && m.ends_with(" against max 95 uV")), "{missed:?}");
    assert!(text.contains("meet every figure with margin"), "{text}");
    assert!(!text.contains("runs again"), "{text}");
}

#[test]
fn size_status_zero_where_every_figure_holds() {
    let out = scratch("size_status_zero");
    let output = hois(&["size", "tests/cases/sizing/narrow_input.toml", "--kit", "sky130", "--out", out.to_str().unwrap()]);
    let text = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{text}");
    assert!(text.contains("predicted: every figure within its limit\n"), "{text}");
    assert!(!std::fs::read_to_string(out.join("predicted.toml")).unwrap().contains("[[miss]]"));
}

// listed miss: hois:miss:n_follower_views
#[test]
fn n_follower_design_is_not_drawn_yet() {
    let out = scratch("n_follower_views");
    let design = out.join("design.toml");
    assert_eq!(hois(&["size", "tests/cases/sizing/narrow_input.toml", "--kit", "sky130", "--out", out.to_str().unwrap()]).status.code(), Some(0));
    assert!(std::fs::read_to_string(&design).unwrap().contains("follower_kind = \"n\""));
    let views = hois(&["views", "--design", design.to_str().unwrap(), "--out", out.to_str().unwrap()]);
    let error = String::from_utf8_lossy(&views.stderr);
    assert!(!views.status.success(), "the n follower is drawn: take hois:miss:n_follower_views off signoff/pending");
    assert!(error.contains("only the fold to p sinks is drawn"), "{error}");
    let pending = std::fs::read_to_string(root("signoff/pending")).unwrap();
    assert!(pending.lines().any(|l| l.starts_with("hois:miss:n_follower_views ")));
}

#[test]
fn window_and_misses_do_not_follow_the_corner_order() {
    let constants = constants();
    let forward: Vec<&CornerConstants> = constants.corner.iter().collect();
    let backward: Vec<&CornerConstants> = constants.corner.iter().rev().collect();
    for (kind, length) in [(MosKind::P, 0.15), (MosKind::P, 0.3), (MosKind::N, 0.3)] {
        assert_eq!(window(&forward, kind, length, 0.2, 0.15).unwrap(), window(&backward, kind, length, 0.2, 0.15).unwrap());
    }

    let mut slow = clean();
    slow.corner = "slow_hot_low".into();
    slow.pedestal_range = 2.5e-3;
    let mut fast = clean();
    fast.corner = "fast_cold_high".into();
    fast.bandwidth = 0.9e9;
    let rows = |figures: &[CornerFigures]| {
        let mut found: Vec<(String, String)> = misses(&spec(), figures, &[], SWING).into_iter().map(|m| (m.row, m.corner)).collect();
        found.sort();
        found
    };
    let both = rows(&[slow.clone(), fast.clone()]);
    assert_eq!(both, rows(&[fast, slow]));
    assert_eq!(both.len(), 2);
}

#[test]
fn a_tied_p_follower_carries_its_well_and_an_n_follower_none() {
    let kit = hois::kit::Kit::by_name("sky130").unwrap();
    assert_eq!(hois::sizing::well_per_width(&kit, MosKind::N, 0.15).unwrap(), 0.0);
    let short = hois::sizing::well_per_width(&kit, MosKind::P, 0.15).unwrap();
    let long = hois::sizing::well_per_width(&kit, MosKind::P, 0.5).unwrap();
    // the well covers at least the channel and its two diffusions, 0.15 + 2 x 0.265 um a finger
    assert!(short > 0.68 * kit.well_capacitance && short < 5.0 * kit.well_capacitance, "{short:e}");
    assert!(long > short);
}

#[test]
fn transconductance_joins_strong_and_weak_inversion() {
    let constants = constants();
    let slow = constants.corner.iter().find(|c| c.name == "slow_hot_low").unwrap();
    let pfet = slow.mos(MosKind::P, 0.15).unwrap();

    // hand case: 747 um at 0.719 mA, 125 C
    let strong = (2.0 * pfet.mu_cox * 747.0 / 0.15 * 0.719e-3).sqrt();
    let weak = 0.719e-3 / (model::SLOPE_FACTOR * 1.380649e-23 * 398.15 / 1.602176634e-19);
    let gm = model::transconductance(pfet, 747.0, 0.719e-3, 125.0);
    assert!((gm - strong * weak / (strong + weak)).abs() / gm < 1e-9);
    assert!(gm < strong.min(weak) / 1.5, "{gm} against {strong} and {weak}");

    // the width sized for an overdrive gives the per-current figure the trial uses
    for overdrive in [0.07, 0.15, 0.3] {
        let width = model::width_for(pfet, 0.5e-3, overdrive);
        let per_current = model::transconductance(pfet, width, 0.5e-3, 125.0) / 0.5e-3;
        assert!((per_current / model::transconductance_per_current(overdrive, 125.0) - 1.0).abs() < 1e-9);
    }
}
