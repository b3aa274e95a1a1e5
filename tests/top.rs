use gds21::{GdsElement, GdsLibrary};
use hois::circuit::{Cell, TrackHold, LABELLED};
use hois::kit::{Constants, Kit};
use hois::layout::{gds, lef, Layer, Layout, Rect};
use hois::sizing::Design;
use hois::spec::Spec;
use hois::views::spice;

fn sky130() -> Kit {
    Kit::by_name("sky130").unwrap()
}

/// the view tests' design, with an output capacitor, and the design the shipped
/// specification sizes to
fn designs() -> Vec<Design> {
    let kit = sky130();
    let view = Design::parse(include_str!("cases/design_sky130.toml")).unwrap();
    let spec = Spec::read(std::path::Path::new("specs/track_hold_250m.toml")).unwrap();
    let shipped = hois::sizing::size(&spec, &kit, &Constants::built_in(&kit).unwrap()).unwrap().design;
    vec![view, shipped]
}

fn top(kit: &Kit, design: &Design) -> (TrackHold, Layout) {
    let cell = TrackHold::from_design(kit, design);
    let layout = cell.layout(kit).unwrap();
    (cell, layout)
}

#[test]
fn ports_in_the_order_of_the_plan() {
    let kit = sky130();
    let cell = TrackHold::from_design(&kit, &designs()[0]);
    let ports: Vec<String> = cell.ports().into_iter().map(|p| p.name).collect();
    assert_eq!(ports, ["inp", "inn", "outp", "outn", "clk", "ibias", "vdd", "vss"]);
    let text = spice::subcircuit(&cell.netlist(&kit).unwrap());
    assert!(text.starts_with(".subckt track_hold inp inn outp outn clk ibias vdd vss\n"), "{text}");
}

#[test]
fn labelled_nets_are_nets_of_the_top_and_not_pins() {
    let kit = sky130();
    for design in designs() {
        let (cell, layout) = top(&kit, &design);
        let netlist = cell.netlist(&kit).unwrap();
        for net in LABELLED {
            assert!(netlist.instances.iter().any(|i| i.nodes.iter().any(|n| n == net)), "{net} in the netlist");
            assert!(layout.labels.iter().any(|l| l.net == net), "{net} labelled");
            assert!(!layout.pins.iter().any(|p| p.net == net), "{net} pinned");
        }
        let abstract_ = lef::abstract_of(&kit, "track_hold", &layout, &cell.ports()).unwrap();
        let pins: Vec<&str> = abstract_.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(pins, ["inp", "inn", "outp", "outn", "clk", "ibias", "vdd", "vss"]);
    }
}

#[test]
fn labels_go_to_gds_as_text_alone() {
    let kit = sky130();
    let (_, layout) = top(&kit, &designs()[1]);
    let lib = gds::library(&kit, &[("track_hold", &layout)]).unwrap();
    let elems = &lib.structs[0].elems;
    let texts: Vec<String> = elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some(t.string.clone()),
            _ => None,
        })
        .collect();
    for net in LABELLED {
        assert_eq!(texts.iter().filter(|t| *t == net).count(), 1, "{net}");
    }
    let boundaries = elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    assert_eq!(boundaries, layout.shapes.len() + layout.pins.len());
    let path = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("labels.gds");
    lib.save(&path).unwrap();
    assert_eq!(GdsLibrary::open(&path).unwrap().structs[0].elems.len(), elems.len());
}

#[test]
fn pins_on_the_edges_of_the_floorplan() {
    let kit = sky130();
    for design in designs() {
        let (_, layout) = top(&kit, &design);
        let bbox = layout.bbox().unwrap();
        let pin = |net: &str| layout.pin_rect(net).unwrap();
        let middle = |r: Rect| (r.y0..=r.y1).contains(&((bbox.y0 + bbox.y1) / 2)) || (r.center().1 - (bbox.y0 + bbox.y1) / 2).abs() < bbox.height() / 4;
        assert_eq!(pin("inp").x0, bbox.x0);
        assert_eq!(pin("inn").x1, bbox.x1);
        assert!(middle(pin("inp")) && middle(pin("inn")), "{:?} {:?} in {bbox:?}", pin("inp"), pin("inn"));
        for net in ["outp", "outn", "ibias"] {
            assert_eq!(pin(net).y0, bbox.y0, "{net}");
        }
        assert_eq!(pin("clk").y1, bbox.y1);
        assert!(pin("outp").center().0 < bbox.center().0 && pin("outn").center().0 > bbox.center().0);
    }
}

#[test]
fn halves_mirror_about_the_centre_line() {
    let kit = sky130();
    for design in designs() {
        let (_, layout) = top(&kit, &design);
        let plates = |net: &str| -> Vec<Rect> { layout.on(Layer::Mim).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect() };
        let (p, n) = (plates("holdp"), plates("holdn"));
        assert_eq!(p.len(), 1);
        assert_eq!(n.len(), 1);
        let axis2 = p[0].x0 + n[0].x1;
        assert_eq!(p[0].x1 + n[0].x0, axis2);
        assert_eq!((p[0].y0, p[0].y1), (n[0].y0, n[0].y1));
        let clock = layout.labels.iter().find(|l| l.net == "dummy_gate").unwrap().rect;
        assert!((clock.x0 + clock.x1 - axis2).abs() <= 2 * kit.rules.grid, "clock driver off the centre line");
    }
}

#[test]
fn no_wire_over_or_under_a_plate_of_another_net() {
    let kit = sky130();
    for design in designs() {
        let (_, layout) = top(&kit, &design);
        for plate in layout.on(Layer::Mim) {
            let top = plate.net.as_deref().unwrap();
            let bottom = layout
                .on(Layer::Met3)
                .find(|s| s.rect.contains(&plate.rect))
                .and_then(|s| s.net.clone())
                .expect("a bottom plate under every plate");
            for layer in [Layer::Met2, Layer::Met3, Layer::Met4] {
                for shape in layout.on(layer).filter(|s| s.rect.overlaps(&plate.rect)) {
                    let net = shape.net.as_deref().unwrap_or("");
                    let own = match layer {
                        Layer::Met4 => net == top,
                        Layer::Met3 => net == bottom,
                        _ => false,
                    };
                    assert!(own, "{net} on {layer:?} at {:?} crosses the {top} plate", shape.rect);
                }
            }
        }
    }
}
