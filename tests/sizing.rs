use std::path::Path;

use hois::sizing::{misses, pedestal_range, CornerFigures, Transistor};
use hois::kit::MosKind;
use hois::spec::Spec;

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
        feedthrough: -70.0,
        supply_current: 1.5e-3,
        slew_swing: 1.0,
        settling_error: 1e-6,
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
    let rising = |hold: f64| if hold > 0.5 { 3e-3 } else { 1e-3 * hold };
    let falling = |hold: f64| if hold < 0.2 { -3e-3 } else { 1e-3 * hold };
    let common_mode = 0.35;
    let top = rising(0.55) - rising(0.15);
    assert!((pedestal_range(rising, common_mode, 0.2) - top).abs() < 1e-12);
    let bottom = falling(0.55) - falling(0.15);
    assert!((pedestal_range(falling, common_mode, 0.2) - bottom.abs()).abs() < 1e-12);
    assert!(pedestal_range(|_| 1e-3, common_mode, 0.2) == 0.0);
    assert!(pedestal_range(|h| if h > 0.5 { f64::NAN } else { 0.0 }, common_mode, 0.2).is_nan());
    assert!(pedestal_range(|h| if h < 0.2 { f64::NAN } else { 0.0 }, common_mode, 0.2).is_nan());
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
