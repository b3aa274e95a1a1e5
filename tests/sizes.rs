use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use hois::circuit::{Bias, Cell, HoldCapacitor, SourceFollower};
use hois::kit::{Constants, Kit, Layer, MimPlates, MosKind};
use hois::layout::{Layout, Rect};
use hois::sizing::{Design, HOLD_STEP, HOLD_STEPS};
use hois::spec::Spec;
use hois::views::table::{markdown, Drawn};

fn root(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn sky130() -> Kit {
    Kit::by_name("sky130").unwrap()
}

fn shipped() -> Design {
    Design::read(&root("tests/cases/design_sky130.toml")).unwrap()
}

/// Every case of the sizes set, sized in name order as make sizes does, once for all tests.
fn set() -> &'static [(String, Design)] {
    static SET: OnceLock<Vec<(String, Design)>> = OnceLock::new();
    SET.get_or_init(size_set)
}

fn size_set() -> Vec<(String, Design)> {
    let kit = sky130();
    let constants = Constants::built_in(&kit).unwrap();
    let mut paths: Vec<PathBuf> = fs::read_dir(root("tests/cases/sizes"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "toml"))
        .collect();
    paths.sort();
    paths
        .iter()
        .map(|path| {
            let name = path.file_stem().unwrap().to_string_lossy().to_string();
            let spec = Spec::read(path).unwrap();
            assert_eq!(spec.name, name, "{}: the name inside differs from the file's", path.display());
            let sizing = hois::sizing::size(&spec, &kit, &constants).unwrap_or_else(|e| panic!("{name}: {e}"));
            (name, sizing.design)
        })
        .collect()
}

#[test]
fn sizes_doc_is_current() {
    let kit = sky130();
    let drawn: Vec<Drawn> = set().iter().map(|(_, d)| Drawn::of(&kit, d).unwrap()).collect();
    let committed = fs::read_to_string(root("doc/sizes.md")).unwrap();
    assert_eq!(markdown(&kit, &drawn), committed, "doc/sizes.md differs from make doc-sizes");
}

#[test]
fn sizes_set_exercises_every_feature() {
    let kit = sky130();
    let set = set();
    assert!(set.len() >= 8, "{} cases", set.len());
    let drawn: Vec<Drawn> = set.iter().map(|(_, d)| Drawn::of(&kit, d).unwrap()).collect();
    let any = |what: &str, test: &dyn Fn(&Drawn) -> bool| {
        assert!(drawn.iter().any(test), "no case has {what}");
    };
    any("the bias diode in one row", &|d| d.diode_rows.0 == 1);
    any("the bias diode in two rows", &|d| d.diode_rows.0 == 2);
    any("the follower in one row", &|d| d.follower_rows.0 == 1);
    any("the follower in six rows or more with a tap row", &|d| d.follower_rows.0 >= 6 && d.follower_rows.1 >= 1);
    any("a boost capacitor above 1.8 pF in several plates", &|d| d.boost_ff > 1800.0 && d.boost.count > 1);
    any("a hold capacitor above its least", &|d| d.hold_pf * 1e-12 > HOLD_STEPS.0 as f64 * HOLD_STEP * 1.001);
    any("an output capacitor", &|d| d.output.is_some());
    for (name, design) in set {
        if name != "wide_input_100m" {
            assert_eq!(design.follower.kind, MosKind::P, "{name}: only the p follower is drawn");
        }
    }
}

// listed miss: hois:miss:wide_input_n_follower
#[test]
fn wide_input_case_takes_an_n_follower_at_seven_corners() {
    let (_, design) = set().iter().find(|(name, _)| name == "wide_input_100m").unwrap();
    assert_eq!(
        design.follower.kind,
        MosKind::N,
        "the wide input case takes a p follower again: take hois:miss:wide_input_n_follower and its sizes_sky130 rows off signoff/pending"
    );
    let pending = fs::read_to_string(root("signoff/pending")).unwrap();
    for row in ["hois:miss:wide_input_n_follower ", "sizes_sky130-wide_input_100m:lvs:track_hold ", "sizes_sky130-wide_input_100m:faults:sink_doubled "] {
        assert!(pending.lines().any(|l| l.starts_with(row)), "{row}");
    }
}

#[test]
fn sizes_command_refuses_bad_input() {
    let hois = env!("CARGO_BIN_EXE_hois");
    let none = std::process::Command::new(hois).arg("sizes").output().unwrap();
    assert!(!none.status.success());
    let missing = std::process::Command::new(hois).args(["sizes", "tests/cases/sizes/none/design.toml"]).output().unwrap();
    assert!(!missing.status.success());
    assert!(String::from_utf8_lossy(&missing.stderr).contains("none"));
    let garbled = std::process::Command::new(hois).args(["sizes", "tests/cases/garbled_gds.bin"]).current_dir(root("")).output().unwrap();
    assert!(!garbled.status.success());
}

// mim plates

fn one_plate_max(kit: &Kit) -> f64 {
    kit.mim.capacitance(kit.mim.max_side, kit.mim.max_side)
}

#[test]
fn largest_plate_stays_one_and_just_past_it_splits() {
    let kit = sky130();
    let grid = kit.rules.grid;
    let at = kit.mim.plates(one_plate_max(&kit), grid);
    assert_eq!(at, MimPlates { count: 1, side: kit.mim.max_side });
    let past = one_plate_max(&kit) * 1.01;
    let split = kit.mim.plates(past, grid);
    assert_eq!(split.count, 2);
    assert!(split.side <= kit.mim.max_side);
    let total = split.count as f64 * kit.mim.capacitance(split.side, split.side);
    assert!((total / past - 1.0).abs() < 0.005, "{total} against {past}");
}

#[test]
fn several_plates_fill_columns_then_rows() {
    for (count, columns, rows) in [(1, 1, 1), (2, 2, 1), (3, 2, 2), (4, 2, 2), (5, 3, 2), (9, 3, 3)] {
        let plates = MimPlates { count, side: 10_000 };
        assert_eq!((plates.columns(), plates.rows()), (columns, rows), "{count} plates");
    }
}

#[test]
fn hold_capacitor_past_one_plate_draws_every_plate() {
    let kit = sky130();
    let cell = HoldCapacitor { capacitance: 2.5e-12 };
    let plates = cell.plates(&kit);
    assert_eq!(plates.count, 2);
    let netlist = cell.netlist(&kit).unwrap();
    let names: Vec<&str> = netlist.instances.iter().map(|i| i.name.as_str()).collect();
    assert_eq!(names, ["xhold_0", "xhold_1"]);
    let total: f64 = netlist
        .instances
        .iter()
        .map(|i| {
            let side = |key: &str| (i.params.iter().find(|p| p.0 == key).unwrap().1.parse::<f64>().unwrap() * 1000.0).round() as i64;
            kit.mim.capacitance(side("W"), side("L"))
        })
        .sum();
    assert!((total / 2.5e-12 - 1.0).abs() < 0.01, "{total}");

    let layout = cell.layout(&kit).unwrap();
    let mims: Vec<Rect> = layout.on(Layer::Mim).map(|s| s.rect).collect();
    assert_eq!(mims.len(), 2);
    for mim in &mims {
        assert_eq!((mim.width(), mim.height()), (plates.side, plates.side));
    }
    let gap = (mims[1].x0 - mims[0].x1).max(mims[0].x0 - mims[1].x1).max(mims[1].y0 - mims[0].y1).max(mims[0].y0 - mims[1].y1);
    assert!(gap >= kit.rules.mim_space, "plates {gap} nm apart");
    // every top-plate via on a plate, one sheet and one strap
    for via in layout.on(Layer::Via3) {
        assert!(mims.iter().any(|m| m.grow(-kit.rules.mim_via_enclosure).contains(&via.rect)), "{:?}", via.rect);
    }
    assert_eq!(layout.on(Layer::Met3).count(), 1);
    assert_eq!(layout.on(Layer::Met4).count(), 1);
}

#[test]
fn output_capacitor_past_one_plate_is_drawn() {
    let kit = sky130();
    let mut design = shipped();
    design.output_pf = 2.0;
    let cell = SourceFollower::from_design(&design);
    assert_eq!(cell.output_plates(&kit).unwrap().count, 2);
    let layout = cell.layout(&kit).unwrap();
    assert_eq!(layout.on(Layer::Mim).count(), 2);
    let names: Vec<String> = cell.netlist(&kit).unwrap().instances.iter().map(|i| i.name.clone()).filter(|n| n.starts_with("xoutput")).collect();
    assert_eq!(names, ["xoutput_0", "xoutput_1"]);
}

// latch-up distance

/// Farthest distance from any point of diffusion to the nearest tap, sampled every 100 nm.
fn farthest_from_tap(layout: &Layout) -> i64 {
    let taps: Vec<Rect> = layout.on(Layer::Tap).map(|s| s.rect).collect();
    assert!(!taps.is_empty(), "no tap");
    let distance = |x: i64, y: i64| {
        taps.iter()
            .map(|t| {
                let dx = (t.x0 - x).max(x - t.x1).max(0) as f64;
                let dy = (t.y0 - y).max(y - t.y1).max(0) as f64;
                (dx * dx + dy * dy).sqrt() as i64
            })
            .min()
            .unwrap()
    };
    let mut worst = 0;
    for diff in layout.on(Layer::Diff) {
        let r = diff.rect;
        let mut x = r.x0;
        while x <= r.x1 {
            let mut y = r.y0;
            while y <= r.y1 {
                worst = worst.max(distance(x, y));
                y += 100;
            }
            x += 100;
        }
    }
    worst
}

fn follower_of(width_um: f64, fingers: usize) -> SourceFollower {
    let mut design = shipped();
    let finger = (width_um * 1000.0 / fingers as f64 / 5.0).round() as i64 * 5;
    design.follower.width = finger * fingers as i64;
    design.follower.fingers = fingers;
    SourceFollower::from_design(&design)
}

#[test]
fn no_diffusion_beyond_the_latchup_distance_at_any_row_count() {
    let kit = sky130();
    let mut seen = Vec::new();
    for fingers in [40, 160, 240, 320, 400, 480, 560, 720] {
        let cell = follower_of(fingers as f64 * 5.0, fingers);
        let [(rows, taps), _] = cell.row_plan(&kit).unwrap();
        let layout = cell.layout(&kit).unwrap();
        let worst = farthest_from_tap(&layout);
        assert!(worst < kit.rules.latchup_distance, "{rows} rows, {taps} tap rows: {worst} nm from a tap");
        seen.push((rows, taps));
    }
    assert!(seen.iter().any(|&(rows, taps)| rows == 4 && taps == 0), "{seen:?}");
    assert!(seen.iter().any(|&(rows, taps)| rows >= 6 && taps >= 1), "{seen:?}");
}

#[test]
fn six_rows_without_a_tap_row_lie_past_the_latchup_distance() {
    // the kit's distance stretched so that no tap row is drawn: the check above must see it
    let mut kit = sky130();
    kit.rules.latchup_distance = 1_000_000;
    let cell = follower_of(2400.0, 480);
    let [(rows, taps), _] = cell.row_plan(&kit).unwrap();
    assert_eq!((rows >= 6, taps), (true, 0));
    let worst = farthest_from_tap(&cell.layout(&kit).unwrap());
    assert!(worst > 15_000, "{worst} nm");
}

// bias wire

/// Whether the second-metal shapes of a net touch into one piece.
fn joined(layout: &Layout, layer: Layer, net: &str) -> bool {
    let rects: Vec<Rect> = layout.on(layer).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
    let mut reached = vec![false; rects.len()];
    let mut stack = vec![0];
    reached[0] = true;
    while let Some(i) = stack.pop() {
        for j in 0..rects.len() {
            let (a, b) = (rects[i], rects[j]);
            if !reached[j] && a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                reached[j] = true;
                stack.push(j);
            }
        }
    }
    reached.iter().all(|&r| r)
}

#[test]
fn bias_wire_reaches_the_diode_drain_in_one_row_and_in_more() {
    let kit = sky130();
    let mut counts = Vec::new();
    for sink_um in [7.0f64, 22.0, 115.0, 350.0] {
        let mut design = shipped();
        let fingers = ((sink_um / 5.0).ceil() as usize).max(2) & !1;
        let finger = (sink_um * 1000.0 / fingers as f64 / 5.0).round() as i64 * 5;
        design.sink.width = finger * fingers as i64;
        design.sink.fingers = fingers;
        let bias = Bias::from_design(&kit, &design);
        let (rows, _) = bias.diode_rows(&kit).unwrap();
        let layout = bias.layout(&kit).unwrap();
        assert!(joined(&layout, Layer::Met2, "bias"), "sink {sink_um} um, diode in {rows} rows: the bias wire is in pieces");
        counts.push(rows);
    }
    assert!(counts.contains(&1) && counts.iter().any(|&c| c >= 2), "{counts:?}");
}

#[test]
fn pieces_of_a_net_are_seen() {
    let mut layout = Layout::new();
    layout.add_net(Layer::Met2, Rect::new(0, 0, 100, 100), "bias");
    layout.add_net(Layer::Met2, Rect::new(0, 200, 100, 300), "bias");
    assert!(!joined(&layout, Layer::Met2, "bias"));
    layout.add_net(Layer::Met2, Rect::new(40, 50, 60, 250), "bias");
    assert!(joined(&layout, Layer::Met2, "bias"));
}
