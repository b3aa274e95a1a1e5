use hois::circuit::{Cell, MimProbe, MosProbe, MosSize};
use hois::kit::{Kit, MosKind};
use hois::layout::{draw_mim, draw_mos, draw_mos_quiet_drain, Layer, MosNets, MosSpec};

fn sky130() -> Kit {
    Kit::by_name("sky130").unwrap()
}

fn nets() -> MosNets {
    MosNets { gate: "g".into(), source: "s".into(), drain: "d".into() }
}

fn mos(kind: MosKind, finger_width: i64, length: i64, fingers: usize) -> MosSpec {
    MosSpec { kind, finger_width, length, fingers }
}

#[test]
fn unknown_kit_is_named_in_the_error() {
    let error = Kit::by_name("nokit").unwrap_err().to_string();
    assert!(error.contains("nokit") && error.contains("sky130"), "{error}");
}

#[test]
fn finger_width_at_the_kit_minimum() {
    let kit = sky130();
    for kind in [MosKind::N, MosKind::P] {
        let min = kit.mos(kind).min_finger_width;
        let error = draw_mos(&kit, &mos(kind, min - 5, 150, 2), &nets()).unwrap_err().to_string();
        assert!(error.contains("finger width") && error.contains("minimum"), "{error}");
        assert!(draw_mos(&kit, &mos(kind, min, 150, 2), &nets()).is_ok());
        assert!(draw_mos(&kit, &mos(kind, min + 5, 150, 2), &nets()).is_ok());
    }
}

#[test]
fn length_at_the_kit_minimum() {
    let kit = sky130();
    let error = draw_mos(&kit, &mos(MosKind::N, 1000, 145, 1), &nets()).unwrap_err().to_string();
    assert!(error.contains("length") && error.contains("minimum"), "{error}");
    assert!(draw_mos(&kit, &mos(MosKind::N, 1000, 150, 1), &nets()).is_ok());
    assert!(draw_mos(&kit, &mos(MosKind::N, 1000, 155, 1), &nets()).is_ok());
}

#[test]
fn finger_count_at_the_minimum() {
    let kit = sky130();
    let error = draw_mos(&kit, &mos(MosKind::N, 1000, 150, 0), &nets()).unwrap_err().to_string();
    assert!(error.contains("finger"), "{error}");
    let one = draw_mos(&kit, &mos(MosKind::N, 1000, 150, 1), &nets()).unwrap();
    let two = draw_mos(&kit, &mos(MosKind::N, 1000, 150, 2), &nets()).unwrap();
    assert!(two.layout.bbox().unwrap().width() > one.layout.bbox().unwrap().width());
}

#[test]
fn off_grid_sizes_are_refused() {
    let kit = sky130();
    assert!(draw_mos(&kit, &mos(MosKind::N, 1002, 150, 1), &nets()).is_err());
    assert!(draw_mim(&kit, 2002, 2000, "t", "b").is_err());
}

#[test]
fn capacitor_side_at_the_kit_limits() {
    let kit = sky130();
    let min = kit.mim.min_side;
    let max = kit.mim.max_side;
    for (width, length) in [(min - 5, min), (min, min - 5), (max + 5, min)] {
        let error = draw_mim(&kit, width, length, "t", "b").unwrap_err().to_string();
        assert!(error.contains("outside the kit range"), "{error}");
    }
    assert!(draw_mim(&kit, min, min, "t", "b").is_ok());
    assert!(draw_mim(&kit, min + 5, min + 5, "t", "b").is_ok());
    assert!(draw_mim(&kit, max, min, "t", "b").is_ok());
}

#[test]
fn probe_netlist_refuses_what_the_layout_refuses() {
    let kit = sky130();
    let probe = MosProbe::new("p", MosKind::N, 3 * 415, 150, 3);
    assert!(probe.netlist(&kit).is_err());
    assert!(probe.layout(&kit).is_err());
    let mim = MimProbe { name: "c".into(), width: 1995, length: 2000 };
    assert!(mim.netlist(&kit).is_err());
    assert!(mim.layout(&kit).is_err());
}

#[test]
fn width_that_does_not_split_is_refused() {
    let kit = sky130();
    let size = MosSize { kind: MosKind::N, width: 1005, length: 150, fingers: 2 };
    assert!(size.spec(&kit).is_err());
}

#[test]
fn fingers_split_evenly() {
    assert_eq!(MosSize::split(MosKind::N, 10_000, 150, 2_500).fingers, 4);
    assert_eq!(MosSize::split(MosKind::N, 7_500, 150, 2_500).fingers, 4);
    assert_eq!(MosSize::split(MosKind::N, 2_000, 150, 2_500).fingers, 1);
}

#[test]
fn gate_count_equals_fingers() {
    let kit = sky130();
    for fingers in [1usize, 2, 3, 4] {
        let drawn = draw_mos(&kit, &mos(MosKind::N, 1000, 150, fingers), &nets()).unwrap();
        let diff = drawn.layout.on(Layer::Diff).next().unwrap().rect;
        let gates = drawn
            .layout
            .on(Layer::Poly)
            .filter(|s| s.rect.y0 < diff.y0 && s.rect.y1 > diff.y1)
            .count();
        assert_eq!(gates, fingers);
    }
}

#[test]
fn mim_capacitance_matches_the_request() {
    let kit = sky130();
    let side = kit.mim.square_side(1.0e-12, kit.rules.grid);
    let value = kit.mim.capacitance(side, side);
    assert!((value - 1.0e-12).abs() < 0.002e-12, "{value}");
}

#[test]
fn via_stack_refuses_a_region_too_small() {
    let kit = sky130();
    let mut layout = hois::layout::Layout::new();
    let tiny = hois::layout::Rect::new(0, 0, 250, 250);
    let error = hois::layout::via_stack(&mut layout, &kit, Layer::Met1, Layer::Met3, tiny, "n").unwrap_err();
    assert!(error.to_string().contains("holds no"), "{error}");
    assert!(layout.shapes.is_empty(), "a refused stack left shapes behind");
    let down = hois::layout::via_stack(&mut layout, &kit, Layer::Met3, Layer::Met1, tiny, "n");
    assert!(down.is_err());
    let fits = hois::layout::Rect::new(0, 0, 600, 600);
    let metals = hois::layout::via_stack(&mut layout, &kit, Layer::Met1, Layer::Met3, fits, "n").unwrap();
    assert_eq!(metals.len(), 3);
}

#[test]
fn quiet_drain_keeps_its_first_metal_to_the_via_pad() {
    let kit = sky130();
    let spec = mos(MosKind::N, 2_500, 150, 6);
    let plain = draw_mos(&kit, &spec, &nets()).unwrap();
    let quiet = draw_mos_quiet_drain(&kit, &spec, &nets()).unwrap();
    let drain_metal = |layout: &hois::layout::Layout| -> Vec<hois::layout::Rect> {
        layout.on(Layer::Met1).filter(|s| s.net.as_deref() == Some("d")).map(|s| s.rect).collect()
    };
    let via = kit.via_above(Layer::Met1);
    for pad in drain_metal(&quiet.layout) {
        assert!(pad.height() <= via.size + 2 * via.below.1 + 2 * kit.rules.grid, "{pad:?}");
        assert!(pad.overlaps(&quiet.drain), "{pad:?} misses the drain bus");
    }
    assert_eq!(drain_metal(&quiet.layout).len(), drain_metal(&plain.layout).len());
    assert!(drain_metal(&plain.layout).iter().all(|s| s.height() > 2 * via.size), "a plain drain runs along its finger");
    // the source bus stays where the plain device has it
    assert_eq!(quiet.source, plain.source);
    let same = MosNets { gate: "g".into(), source: "d".into(), drain: "d".into() };
    assert!(draw_mos_quiet_drain(&kit, &spec, &same).is_err());
}
