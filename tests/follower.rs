use hois::circuit::{Bias, Cell, SourceFollower};
use hois::kit::{Kit, MosKind};
use hois::layout::{Layer, Layout, Rect};
use hois::sizing::{Design, Transistor};

const DESIGN: &str = "tests/cases/design_sky130.toml";

fn sky130() -> Kit {
    Kit::by_name("sky130").unwrap()
}

fn design() -> Design {
    Design::read(std::path::Path::new(DESIGN)).unwrap()
}

/// the follower and sink of the first SKY130 design (747 um and 418.32 um), without an output capacitor
fn wide() -> Design {
    let mut design = design();
    design.follower = Transistor { kind: MosKind::P, width: 747_000, length: 150, fingers: 150 };
    design.sink = Transistor { kind: MosKind::P, width: 418_320, length: 500, fingers: 84 };
    design.output_pf = 0.0;
    design
}

#[derive(Clone, Copy, Debug)]
enum Edge {
    Left,
    Bottom,
    Top,
}

/// Every port has one pin, on third metal, on drawn metal of its net and touching `edge`.
fn assert_edges(cell: &dyn Cell, layout: &Layout, edges: &[(&str, Edge)]) {
    let bbox = layout.bbox().unwrap();
    assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}: not normalized", cell.name());
    for port in cell.ports() {
        let pins: Vec<_> = layout.pins.iter().filter(|p| p.net == port.name).collect();
        assert_eq!(pins.len(), 1, "{}: {} pins of {}", cell.name(), pins.len(), port.name);
        let pin = pins[0];
        assert_eq!(pin.layer, Layer::Met3, "{}: {}", cell.name(), port.name);
        let drawn = layout.on(Layer::Met3).any(|s| s.net.as_deref() == Some(port.name.as_str()) && s.rect.contains(&pin.rect));
        assert!(drawn, "{}: the {} pin is not on its own metal", cell.name(), port.name);
        let edge = edges.iter().find(|e| e.0 == port.name).unwrap_or_else(|| panic!("no edge for {}", port.name)).1;
        let touches = match edge {
            Edge::Left => pin.rect.x0 == bbox.x0,
            Edge::Bottom => pin.rect.y0 == bbox.y0,
            Edge::Top => pin.rect.y1 == bbox.y1,
        };
        assert!(touches, "{}: the {} pin {:?} is off the {edge:?} edge of {bbox:?}", cell.name(), port.name, pin.rect);
    }
}

const FOLLOWER_EDGES: [(&str, Edge); 5] =
    [("hold", Edge::Left), ("out", Edge::Bottom), ("bias", Edge::Bottom), ("vss", Edge::Bottom), ("vdd", Edge::Top)];

#[test]
fn follower_pins_every_port_at_its_edge() {
    let kit = sky130();
    for design in [wide(), design()] {
        let cell = SourceFollower::from_design(&design);
        let layout = cell.layout(&kit).unwrap();
        assert_edges(&cell, &layout, &FOLLOWER_EDGES);
        let bbox = layout.bbox().unwrap();
        let hold = layout.pin_rect("hold").unwrap().center().1;
        assert!((hold - bbox.height() / 2).abs() < bbox.height() / 4, "hold at {hold} in {} nm", bbox.height());
    }
}

#[test]
fn bias_pins_every_port_at_its_edge() {
    let kit = sky130();
    for design in [wide(), design()] {
        let cell = Bias::from_design(&kit, &design);
        let layout = cell.layout(&kit).unwrap();
        assert_edges(&cell, &layout, &[("ibias", Edge::Bottom), ("bias", Edge::Bottom), ("vss", Edge::Bottom), ("vdd", Edge::Top)]);
    }
}

#[test]
fn wide_follower_fits_beside_the_sampler() {
    let kit = sky130();
    let bbox = SourceFollower::from_design(&wide()).layout(&kit).unwrap().bbox().unwrap();
    assert!(bbox.width() <= 75_000 && bbox.height() <= 35_000, "{bbox:?}");
}

fn wells_over(layout: &Layout, net: &str) -> Vec<Rect> {
    let gates: Vec<Rect> = layout.on(Layer::Poly).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
    assert!(!gates.is_empty(), "no {net} poly");
    layout
        .on(Layer::NWell)
        .map(|s| s.rect)
        .filter(|well| gates.iter().any(|gate| well.overlaps(gate)))
        .collect()
}

#[test]
fn follower_and_sink_wells_are_apart() {
    let kit = sky130();
    for design in [wide(), design()] {
        let layout = SourceFollower::from_design(&design).layout(&kit).unwrap();
        let follower = wells_over(&layout, "hold");
        let sink = wells_over(&layout, "bias");
        assert_eq!((follower.len(), sink.len()), (1, 1), "{follower:?} {sink:?}");
        assert_ne!(follower[0], sink[0]);
        assert!(!follower[0].grow(kit.rules.well_space - 1).overlaps(&sink[0]), "{follower:?} {sink:?}");
        assert_eq!(layout.on(Layer::NWell).count(), 2);
    }
}

#[test]
fn output_capacitor_only_when_sized() {
    let kit = sky130();
    let with = SourceFollower::from_design(&design());
    assert!(with.output > 0.0);
    let layout = with.layout(&kit).unwrap();
    assert_eq!(layout.on(Layer::Mim).count(), 1);
    assert!(layout.on(Layer::Met4).all(|s| s.net.as_deref() == Some("out")));
    let mim = with.netlist(&kit).unwrap().instances.iter().filter(|i| i.model == kit.mim.model).count();
    assert_eq!(mim, 1);

    let without = SourceFollower::from_design(&wide());
    let layout = without.layout(&kit).unwrap();
    assert_eq!(layout.on(Layer::Mim).count(), 0);
    assert_eq!(layout.on(Layer::Met4).count(), 0);
    assert!(without.netlist(&kit).unwrap().instances.iter().all(|i| i.model != kit.mim.model));
}

#[test]
fn third_metal_only_under_pins() {
    let kit = sky130();
    let follower = SourceFollower::from_design(&wide()).layout(&kit).unwrap();
    let bias = Bias::from_design(&kit, &wide()).layout(&kit).unwrap();
    for layout in [follower, bias] {
        for shape in layout.on(Layer::Met3) {
            assert!(layout.pins.iter().any(|p| p.rect.contains(&shape.rect)), "{shape:?}");
        }
    }
}
