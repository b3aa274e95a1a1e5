use std::fs;
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};
use hois::circuit::{Bootstrap, Cell, ClockDriver, HoldCapacitor, Sampler, SamplingSwitch, SlopeCancel};
use hois::kit::Kit;
use hois::layout::{encloses, gds, lef, route_channel, trunk, via, via_between, Along, Channel, Layer, Layout, Rect, Wiring};
use hois::sizing::Design;
use hois::views::{netlists, spice, write_all};

mod common;
use common::{edited, scratch};

const DESIGN: &str = "tests/cases/design_sky130.toml";

fn sky130() -> Kit {
    Kit::by_name("sky130").unwrap()
}

fn design() -> Design {
    Design::read(std::path::Path::new(DESIGN)).unwrap()
}

fn cells(kit: &Kit) -> Vec<Box<dyn Cell>> {
    hois::views::cells(kit, &design())
}


#[test]
fn spice_ports_follow_the_cell() {
    let kit = sky130();
    for cell in cells(&kit) {
        let text = spice::subcircuit(&cell.netlist(&kit).unwrap());
        let header = text.lines().next().unwrap();
        let ports: Vec<String> = cell.ports().into_iter().map(|p| p.name).collect();
        assert_eq!(header, format!(".subckt {} {}", cell.name(), ports.join(" ")));
    }
    let switch = spice::subcircuit(&SamplingSwitch::from_design(&design()).netlist(&kit).unwrap());
    assert!(switch.starts_with(".subckt sampling_switch in hold gate dummy_gate vss\n"));
}

#[test]
fn no_multiplier_on_any_instance() {
    let kit = sky130();
    for cell in cells(&kit) {
        let text = spice::subcircuit(&cell.netlist(&kit).unwrap());
        for line in text.lines().filter(|l| l.starts_with('x')) {
            let lower = line.to_lowercase();
            assert!(!lower.split_whitespace().any(|w| w.starts_with("m=")), "{line}");
        }
    }
}

#[test]
fn switch_and_dummy_widths() {
    let kit = sky130();
    let netlist = SamplingSwitch::from_design(&design()).netlist(&kit).unwrap();
    let width = |prefix: &str| -> f64 {
        netlist
            .instances
            .iter()
            .filter(|i| i.name.starts_with(prefix))
            .map(|i| i.params.iter().find(|p| p.0 == "W").unwrap().1.parse::<f64>().unwrap())
            .sum()
    };
    assert!((width("xswitch") - 10.0).abs() < 1e-9);
    assert!((width("xdummy") - 60.0).abs() < 1e-9);
    for dummy in netlist.instances.iter().filter(|i| i.name.starts_with("xdummy")) {
        assert_eq!(dummy.nodes[0], "hold");
        assert_eq!(dummy.nodes[2], "hold");
        assert_eq!(dummy.nodes[1], "dummy_gate");
    }
}

#[test]
fn cross_device_takes_the_hold_node_and_the_other_plate() {
    let kit = sky130();
    let cell = SlopeCancel::from_design(&design());
    let netlist = cell.netlist(&kit).unwrap();
    assert_eq!(port_names(&cell), ["hold", "cross", "vss"]);
    assert_eq!(netlist.instances.len(), design().cross.fingers);
    let width: f64 = netlist
        .instances
        .iter()
        .map(|i| i.params.iter().find(|p| p.0 == "W").unwrap().1.parse::<f64>().unwrap())
        .sum();
    assert!((width - 5.0).abs() < 1e-9, "{width}");
    for finger in &netlist.instances {
        assert_eq!(finger.nodes, ["hold", "cross", "hold", "vss"]);
        assert_eq!(finger.model, "sky130_fd_pr__nfet_01v8");
    }
    assert_pinned(&cell, &cell.layout(&kit).unwrap());
}

#[test]
fn sampler_draws_the_cross_device_under_the_capacitor_or_beside_it() {
    // the view design's 1 pF capacitor reaches the bottom of the sampler, so the device goes
    // to its right; 0.4 pF beside a larger boost capacitor leaves room under it
    let kit = sky130();
    for (hold_pf, boost_ff, beside) in [(1.0, 200.0, true), (0.4, 460.0, false)] {
        let mut design = design();
        design.hold_pf = hold_pf;
        design.boost_ff = boost_ff;
        let sampler = Sampler::from_design(&design);
        let layout = sampler.layout(&kit).unwrap();
        assert_pinned(&sampler, &layout);
        let plate = layout.bbox_of(&[Layer::Mim]).unwrap();
        let hold_plate = layout
            .on(Layer::Mim)
            .filter(|s| s.net.as_deref() == Some("hold"))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let device = layout
            .on(Layer::Poly)
            .filter(|s| s.net.as_deref() == Some("cross"))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
            .unwrap();
        assert!(plate.x1 >= hold_plate.x1);
        if beside {
            assert!(device.x0 > hold_plate.x1, "{hold_pf} pF: {device:?} against {hold_plate:?}");
        } else {
            assert!(device.y1 < hold_plate.y0 && device.x0 >= hold_plate.x0, "{hold_pf} pF: {device:?} against {hold_plate:?}");
        }
    }
}

#[test]
fn a_design_for_another_kit_is_refused() {
    let kit = sky130();
    let mut other = design();
    other.kit = "nokit".into();
    let error = write_all(&kit, &other, &scratch("another_kit")).unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn gds_reads_back() {
    let kit = sky130();
    let dir = scratch("gds_reads_back");
    let cell = SamplingSwitch::from_design(&design());
    let layout = cell.layout(&kit).unwrap();
    let path = dir.join("sampling_switch.gds");
    gds::write(&kit, &[("sampling_switch", &layout)], &path).unwrap();
    let lib = GdsLibrary::open(&path).unwrap();
    assert_eq!(lib.structs.len(), 1);
    let strukt = &lib.structs[0];
    assert_eq!(strukt.name, "sampling_switch");
    let boundaries = strukt.elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    assert_eq!(boundaries, layout.shapes.len() + layout.pins.len());
    let mut labels: Vec<String> = strukt
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some(t.string.clone()),
            _ => None,
        })
        .collect();
    labels.sort();
    let mut ports: Vec<String> = cell.ports().into_iter().map(|p| p.name).collect();
    ports.sort();
    assert_eq!(labels, ports);
}

#[test]
fn gds_of_garbled_bytes_is_refused() {
    let garbled = fs::read("tests/cases/garbled_gds.bin").unwrap();
    assert!(GdsLibrary::from_bytes(&garbled).is_err());
}

#[test]
fn lef_pins_equal_ports() {
    let kit = sky130();
    let dir = scratch("lef_pins_equal_ports");
    for cell in cells(&kit) {
        let layout = cell.layout(&kit).unwrap();
        let path = dir.join(format!("{}.lef", cell.name()));
        let text = lef::text(&lef::library(vec![lef::abstract_of(&kit, cell.name(), &layout, &cell.ports()).unwrap()]));
        fs::write(&path, text.unwrap()).unwrap();
        let read = lef21::LefLibrary::open(&path).unwrap();
        let pins: Vec<String> = read.macros[0].pins.iter().map(|p| p.name.clone()).collect();
        let ports: Vec<String> = cell.ports().into_iter().map(|p| p.name).collect();
        assert_eq!(pins, ports, "{}", cell.name());
    }
}

#[test]
fn lef_refuses_a_port_without_a_pin() {
    let kit = sky130();
    let cell = HoldCapacitor::from_design(&design());
    let mut layout = cell.layout(&kit).unwrap();
    layout.pins.retain(|p| p.net != "vss");
    let error = lef::abstract_of(&kit, "hold_capacitor", &layout, &cell.ports()).unwrap_err();
    assert!(error.contains("vss"), "{error}");
}

fn hois(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_hois")).args(args).output().unwrap()
}

#[test]
fn views_command_writes_every_view() {
    let dir = scratch("views_command");
    let out = hois(&["views", "--design", DESIGN, "--out", dir.to_str().unwrap()]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    for name in ["sampling_switch", "hold_capacitor", "bootstrap", "sampler", "clock_driver", "source_follower", "bias", "track_hold"] {
        for ext in ["spice", "gds", "lef"] {
            assert!(dir.join(format!("{name}.{ext}")).is_file(), "{name}.{ext}");
        }
    }
}

#[test]
fn views_command_refuses_bad_input() {
    let dir = scratch("views_refuses");
    let out_dir = dir.to_str().unwrap();
    let blocked = dir.join("file");
    fs::write(&blocked, "not a folder").unwrap();
    let nokit = dir.join("nokit.toml");
    fs::write(&nokit, edited(&fs::read_to_string(DESIGN).unwrap(), "kit = \"sky130\"", "kit = \"nokit\"")).unwrap();
    let garbled = dir.join("garbled.toml");
    fs::write(&garbled, "kit = [").unwrap();
    let cases: Vec<Vec<&str>> = vec![
        vec!["views", "--out", out_dir],
        vec!["views", "--design", nokit.to_str().unwrap(), "--out", out_dir],
        vec!["views", "--design", garbled.to_str().unwrap(), "--out", out_dir],
        vec!["views", "--design", "tests/cases/no_such_design.toml", "--out", out_dir],
        vec!["views", "--design"],
        vec!["views", "--design", DESIGN],
        vec!["views", "--design", DESIGN, "--out", out_dir, "--extra"],
        vec!["views", "--design", DESIGN, "--out", blocked.to_str().unwrap()],
        vec!["nothing"],
        vec![],
    ];
    for args in cases {
        let out = hois(&args);
        assert!(!out.status.success(), "{args:?} passed");
        assert!(!out.stderr.is_empty(), "{args:?} said nothing");
    }
}

#[test]
fn switch_and_dummy_of_unequal_fingers_share_one_hold_bus() {
    let kit = sky130();
    let mut unequal = design();
    unequal.switch.width = 10_290;
    unequal.switch.fingers = 6;
    unequal.dummy.width = 92_530;
    unequal.dummy.fingers = 38;
    let cell = SamplingSwitch::from_design(&unequal);
    let layout = cell.layout(&kit).unwrap();
    let hold: Vec<_> = layout.pins.iter().filter(|p| p.net == "hold").collect();
    assert_eq!(hold.len(), 1);
    assert!(layout.shapes.iter().filter(|s| s.net.as_deref() == Some("hold")).count() > 1);
}

#[test]
fn clock_driver_ports_in_order() {
    let ports: Vec<String> = ClockDriver::from_design(&design()).ports().into_iter().map(|p| p.name).collect();
    assert_eq!(ports, ["clk", "track", "trackb", "late", "dummy_gate", "vdd", "vss"]);
}

#[test]
fn clock_driver_divider_at_the_design_values() {
    let kit = sky130();
    let design = design();
    let netlist = ClockDriver::from_design(&design).netlist(&kit).unwrap();
    let nm = |text: &str| (text.parse::<f64>().unwrap() * 1000.0).round() as i64;
    for (name, bottom, farads) in [
        ("xcouple", "late", design.dummy_couple_ff * 1e-15),
        ("xground", "vss", design.dummy_ground_ff * 1e-15),
    ] {
        let cap = netlist.instances.iter().find(|i| i.name == name).unwrap();
        assert_eq!(cap.nodes, ["dummy_gate", bottom], "{name}");
        let param = |key: &str| nm(&cap.params.iter().find(|p| p.0 == key).unwrap().1);
        let drawn = kit.mim.capacitance(param("W"), param("L"));
        assert!((drawn / farads - 1.0).abs() < 0.005, "{name}: {drawn} F against {farads} F");
    }
}

#[test]
fn clock_driver_pins_every_port_where_the_floorplan_needs_it() {
    let kit = sky130();
    let cell = ClockDriver::from_design(&design());
    let layout = cell.layout(&kit).unwrap();
    let bbox = layout.bbox().unwrap();
    for port in cell.ports() {
        assert!(layout.pins.iter().any(|p| p.net == port.name), "no pin for {}", port.name);
    }
    let pin = |net: &str| layout.pin_rect(net).unwrap();
    for net in ["track", "trackb", "late", "dummy_gate"] {
        assert_eq!((pin(net).x0, pin(net).x1), (bbox.x0, bbox.x1), "{net} does not span the cell");
    }
    assert_eq!(pin("clk").y1, bbox.y1);
}

#[test]
fn rect_mirrors_about_a_horizontal_line() {
    let rect = Rect::new(10, 20, 30, 70);
    assert_eq!(rect.mirror_y(0), Rect::new(10, -70, 30, -20));
    assert_eq!(rect.mirror_y(100).mirror_y(100), rect);
    let mut layout = Layout::new();
    layout.add(Layer::Met1, rect);
    layout.pin("a", Layer::Met1, rect);
    layout.mirror_y(50);
    assert_eq!(layout.shapes[0].rect, Rect::new(10, 30, 30, 80));
    assert_eq!(layout.pins[0].rect, Rect::new(10, 30, 30, 80));
}

#[test]
fn enclosure_at_the_rule() {
    let cut = Rect::new(0, 0, 150, 150);
    let rule = (55, 85);
    assert!(encloses(&Rect::new(-85, -55, 235, 205), &cut, rule));
    assert!(encloses(&Rect::new(-55, -85, 205, 235), &cut, rule));
    for short in [
        Rect::new(-80, -55, 235, 205),
        Rect::new(-85, -55, 230, 205),
        Rect::new(-85, -50, 235, 205),
        Rect::new(-85, -55, 235, 200),
    ] {
        assert!(!encloses(&short, &cut, rule), "{short:?}");
    }
}

#[test]
fn via_between_wires_that_hold_it() {
    let kit = sky130();
    let rule = kit.via_above(Layer::Met1);
    let width = rule.size + 2 * rule.below.0;
    let landing = Rect::centered(0, 0, rule.size + 2 * rule.below.1, width);
    let riser = Rect::centered(0, 1000, width, 3000);
    let mut layout = Layout::new();
    let cut = via_between(&mut layout, &kit, Layer::Met1, landing, riser, "a").unwrap();
    assert_eq!(cut.center(), (0, 0));
    assert_eq!(layout.on(Layer::Via1).count(), 1);

    let narrow = Rect::centered(0, 1000, width - 10, 3000);
    let error = via_between(&mut layout, &kit, Layer::Met1, landing, narrow, "a").unwrap_err().to_string();
    assert!(error.contains("not enclosed"), "{error}");
    let apart = landing.translate(5000, 0);
    let error = via_between(&mut layout, &kit, Layer::Met1, apart, riser, "a").unwrap_err().to_string();
    assert!(error.contains("do not cross"), "{error}");
    assert!(via_between(&mut layout, &kit, Layer::Met4, riser, riser, "a").is_err());
    assert!(via_between(&mut layout, &kit, Layer::Poly, riser, riser, "a").is_err());
    assert_eq!(layout.on(Layer::Via1).count(), 1);
}

#[test]
fn clock_driver_keeps_other_metal3_off_each_plate() {
    let kit = sky130();
    let clearance = kit.rules.mim_to_unrelated_metal;
    let mut swapped = design();
    std::mem::swap(&mut swapped.dummy_couple_ff, &mut swapped.dummy_ground_ff);
    for design in [design(), swapped] {
        let layout = ClockDriver::from_design(&design).layout(&kit).unwrap();
        let plates: Vec<Rect> = layout.on(Layer::Mim).map(|s| s.rect).collect();
        assert_eq!(plates.len(), 2);
        for plate in plates {
            let bottom = layout.on(Layer::Met3).find(|s| s.rect.contains(&plate)).unwrap().net.clone();
            for shape in layout.on(Layer::Met3).filter(|s| s.net != bottom) {
                let dx = (shape.rect.x0 - plate.x1).max(plate.x0 - shape.rect.x1);
                let dy = (shape.rect.y0 - plate.y1).max(plate.y0 - shape.rect.y1);
                assert!(dx.max(dy) >= clearance, "{:?} {:?} is {} nm from {plate:?}", shape.net, shape.rect, dx.max(dy));
            }
        }
    }
}

fn port_names(cell: &dyn Cell) -> Vec<String> {
    cell.ports().into_iter().map(|p| p.name).collect()
}

#[test]
fn bootstrap_and_sampler_ports_in_order() {
    let design = design();
    assert_eq!(port_names(&Bootstrap::from_design(&design)), ["in", "gate", "bottom", "track", "trackb", "late", "vdd", "vss"]);
    assert_eq!(
        port_names(&Sampler::from_design(&design)),
        ["in", "hold", "gate", "plate", "cross", "track", "trackb", "late", "dummy_gate", "vdd", "vss"]
    );
}

#[test]
fn bootstrap_devices_follow_the_design() {
    let kit = sky130();
    let design = design();
    let netlist = Bootstrap::from_design(&design).netlist(&kit).unwrap();
    let b = &design.bootstrap;
    let devices = [
        ("xturn_on", &b.turn_on, ["gate", "turn", "top", "top"]),
        ("xcharge_top", &b.charge_top, ["top", "gate", "vdd", "top"]),
        ("xrelease", &b.release, ["turn", "track", "vdd", "vdd"]),
        ("xstart", &b.start, ["turn", "track", "bottom", "vss"]),
        ("xinput_side", &b.input_side, ["bottom", "gate", "in", "vss"]),
        ("xcharge_bottom", &b.charge_bottom, ["bottom", "late", "vss", "vss"]),
        ("xcascode", &b.cascode, ["gate", "vdd", "pull", "vss"]),
        ("xpull_down", &b.pull_down, ["pull", "trackb", "vss", "vss"]),
    ];
    for (prefix, size, nodes) in devices {
        let fingers: Vec<_> = netlist.instances.iter().filter(|i| i.name.starts_with(&format!("{prefix}_"))).collect();
        assert_eq!(fingers.len(), size.fingers, "{prefix}");
        let width: f64 = fingers
            .iter()
            .map(|i| i.params.iter().find(|p| p.0 == "W").unwrap().1.parse::<f64>().unwrap())
            .sum();
        assert!((width - size.width as f64 / 1000.0).abs() < 1e-9, "{prefix}: {width}");
        for finger in fingers {
            assert_eq!(finger.nodes, nodes, "{prefix}");
        }
    }
    let boost: Vec<_> = netlist.instances.iter().filter(|i| i.name == "xboost").collect();
    assert_eq!(boost.len(), 1);
    assert_eq!(boost[0].nodes, ["top", "bottom"]);
    assert_eq!(netlist.instances.len(), 1 + devices.iter().map(|d| d.1.fingers).sum::<usize>());
}

#[test]
fn sampler_file_holds_its_children() {
    let kit = sky130();
    let sampler = Sampler::from_design(&design());
    let subs = netlists(&kit, &sampler).unwrap();
    let names: Vec<&str> = subs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, ["bootstrap", "sampling_switch", "hold_capacitor", "slope_cancel", "sampler"]);
    let text = spice::file(&kit, &subs);
    for name in ["bootstrap", "sampling_switch", "hold_capacitor", "slope_cancel"] {
        assert_eq!(text.matches(&format!(".subckt {name} ")).count(), 1, "{name}");
    }
    let top = subs.last().unwrap();
    let nodes = |name: &str| top.instances.iter().find(|i| i.name == name).unwrap().nodes.clone();
    assert_eq!(nodes("xbootstrap"), ["in", "gate", "plate", "track", "trackb", "late", "vdd", "vss"]);
    assert_eq!(nodes("xswitch"), ["in", "hold", "gate", "dummy_gate", "vss"]);
    assert_eq!(nodes("xhold"), ["hold", "vss"]);
    assert_eq!(nodes("xcross"), ["hold", "cross", "vss"]);
}

/// Every port has a pin, and every pin lies on drawn metal of its own net.
fn assert_pinned(cell: &dyn Cell, layout: &Layout) {
    for port in port_names(cell) {
        assert!(layout.pins.iter().any(|p| p.net == port), "{}: no pin for {port}", cell.name());
    }
    for pin in &layout.pins {
        let covered = layout
            .on(pin.layer)
            .any(|s| s.net.as_deref() == Some(pin.net.as_str()) && s.rect.contains(&pin.rect));
        assert!(covered, "{}: the {} pin is not on its own metal", cell.name(), pin.net);
    }
}

#[test]
fn bootstrap_and_sampler_pin_every_port() {
    let kit = sky130();
    let design = design();
    let bootstrap = Bootstrap::from_design(&design);
    assert_pinned(&bootstrap, &bootstrap.layout(&kit).unwrap());
    let sampler = Sampler::from_design(&design);
    let layout = sampler.layout(&kit).unwrap();
    assert_pinned(&sampler, &layout);
    for (net, layer) in [("gate", Layer::Met3), ("hold", Layer::Met4)] {
        assert!(layout.pins.iter().any(|p| p.net == net && p.layer == layer), "{net}");
    }
}

#[test]
fn bootstrap_and_sampler_draw_at_other_sizes() {
    let kit = sky130();
    let base = design();
    let mut widths = Vec::new();
    for (switch_um, boost_ff) in [(5.0, 60.0), (25.0, 500.0)] {
        let mut design = base.clone();
        design.bootstrap = hois::sizing::Bootstrap::scaled(switch_um, kit.rules.grid);
        design.boost_ff = boost_ff;
        let bootstrap = Bootstrap::from_design(&design);
        let layout = bootstrap.layout(&kit).unwrap();
        assert_pinned(&bootstrap, &layout);
        widths.push(layout.bbox().unwrap().width());
        let sampler = Sampler::from_design(&design);
        assert_pinned(&sampler, &sampler.layout(&kit).unwrap());
    }
    assert!(widths[1] > widths[0], "{widths:?}");
}

fn stub_channel(xs: &[(&str, i64)]) -> Channel {
    let mut channel = Channel::new(Layer::Met2, 0, true);
    for (net, x) in xs {
        channel.stub(net, *x, -2_000);
    }
    channel
}

fn tracks_used(channel: &Channel) -> usize {
    let kit = sky130();
    let mut layout = Layout::new();
    let tracks = route_channel(&mut layout, &kit, channel).unwrap();
    let mut levels: Vec<i64> = tracks.iter().map(|t| t.rect.y0).collect();
    levels.sort();
    levels.dedup();
    levels.len()
}

#[test]
fn channel_nets_share_a_track_only_at_the_spacing() {
    let kit = sky130();
    let w = Wiring::of(&kit, Layer::Met2).unwrap();
    let long = 2_000;
    let gap = |space: i64| {
        let mut channel = stub_channel(&[("a", 0), ("b", long + space + w.track_end)]);
        channel.reach("a", 0, long);
        channel.reach("b", long + space, 2 * long);
        channel
    };
    let mut apart = gap(w.track_space);
    assert_eq!(tracks_used(&apart), 1);
    assert_eq!(tracks_used(&gap(w.track_space - kit.rules.grid)), 2);
    apart.outer = Some("a".into());
    assert_eq!(tracks_used(&apart), 2);
}

#[test]
fn channel_refuses_crowded_stubs_and_a_missing_outer_net() {
    let kit = sky130();
    let w = Wiring::of(&kit, Layer::Met2).unwrap();
    let pitch = w.stub + w.stub_space;
    assert_eq!(tracks_used(&stub_channel(&[("a", 0), ("b", pitch)])), 2);
    for (first, second) in [(0, pitch - kit.rules.grid), (pitch - kit.rules.grid, 0)] {
        let error = route_channel(&mut Layout::new(), &kit, &stub_channel(&[("a", first), ("b", second)])).unwrap_err();
        assert!(error.0.contains("stubs of"), "{error}");
    }
    let mut outer = stub_channel(&[("a", 0)]);
    outer.outer = Some("nowhere".into());
    let error = route_channel(&mut Layout::new(), &kit, &outer).unwrap_err();
    assert!(error.0.contains("nowhere"), "{error}");
}

#[test]
fn channel_order_sets_the_tracks_from_the_row() {
    let kit = sky130();
    let level = |order: &[&str]| {
        let mut channel = stub_channel(&[("a", 0), ("b", 10_000), ("c", 20_000)]);
        channel.order(order);
        let tracks = route_channel(&mut Layout::new(), &kit, &channel).unwrap();
        let y = |net: &str| tracks.iter().find(|t| t.net == net).unwrap().rect.y0;
        (y("a"), y("b"), y("c"))
    };
    let (a, b, c) = level(&["c", "a", "b"]);
    assert!(c < a && a < b, "{c} {a} {b}");
    let (a, b, c) = level(&["b", "a"]);
    assert!(b < a && a < c, "{b} {a} {c}");
    let mut missing = stub_channel(&[("a", 0)]);
    missing.order(&["a", "nowhere"]);
    let error = route_channel(&mut Layout::new(), &kit, &missing).unwrap_err();
    assert!(error.0.contains("nowhere"), "{error}");
}

#[test]
fn channel_refuses_a_terminal_beyond_its_track() {
    let kit = sky130();
    let w = Wiring::of(&kit, Layer::Met2).unwrap();
    let centre = w.track_height / 2;
    let mut reaching = Channel::new(Layer::Met2, 0, true);
    reaching.stub("a", 0, centre - w.stub_end);
    assert!(route_channel(&mut Layout::new(), &kit, &reaching).is_ok());
    let mut beyond = Channel::new(Layer::Met2, 0, true);
    beyond.stub("a", 0, centre - w.stub_end + kit.rules.grid);
    assert!(route_channel(&mut Layout::new(), &kit, &beyond).is_err());
}

#[test]
fn trunk_joins_tracks_in_either_order() {
    let kit = sky130();
    let w = Wiring::of(&kit, Layer::Met2).unwrap();
    let low = Rect::new(-1_000, 0, 1_000, w.track_height);
    let high = low.translate(0, 5_000);
    let one = trunk(&mut Layout::new(), &kit, Layer::Met2, 0, &[low, high], "a").unwrap();
    let other = trunk(&mut Layout::new(), &kit, Layer::Met2, 0, &[high, low], "a").unwrap();
    assert_eq!(one, other);
    assert!(one.y0 < low.y0 && one.y1 > high.y1);

    let short = Rect::new(-1_000, 0, w.track_end - kit.rules.grid, w.track_height);
    assert!(trunk(&mut Layout::new(), &kit, Layer::Met2, 0, &[short], "a").is_err());
    assert!(trunk(&mut Layout::new(), &kit, Layer::Met2, 0, &[], "a").is_err());
}

#[test]
fn via_refuses_the_grid_and_the_top_metal() {
    let kit = sky130();
    assert!(via(&mut Layout::new(), &kit, Layer::Met1, 0, 0, [Along::X, Along::Y], "a").is_ok());
    assert!(via(&mut Layout::new(), &kit, Layer::Met1, 2, 0, [Along::X, Along::Y], "a").is_err());
    assert!(via(&mut Layout::new(), &kit, Layer::Met4, 0, 0, [Along::X, Along::Y], "a").is_err());
}

#[test]
fn mirror_y_turns_a_layout_over() {
    let mut layout = Layout::new();
    layout.add(Layer::Met1, Rect::new(0, 100, 50, 300));
    layout.pin("a", Layer::Met1, Rect::new(0, 100, 50, 200));
    layout.mirror_y(0);
    assert_eq!(layout.shapes[0].rect, Rect::new(0, -300, 50, -100));
    assert_eq!(layout.pins[0].rect, Rect::new(0, -200, 50, -100));
    layout.mirror_y(0);
    assert_eq!(layout.shapes[0].rect, Rect::new(0, 100, 50, 300));
}
