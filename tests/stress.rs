use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use hois::characterise::{check_log, pdk_root};
use hois::kit::{Kit, MosKind};
use hois::measure::stress::{read_folder, Mos, Netlist, Pair, Raw, Stress, DECK, RAW};

mod common;
use common::{contains_all, error_of, scratch};

const VDD: f64 = 1.8;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).to_path_buf()
}

fn kit() -> Kit {
    Kit::by_name("sky130").unwrap()
}

fn nfet(name: &str, nodes: &str) -> String {
    format!("{name} {nodes} sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
}

fn pfet(name: &str, nodes: &str) -> String {
    format!("{name} {nodes} sky130_fd_pr__pfet_01v8 w=2 l=0.15\n")
}

/// The header and data of an ngspice binary raw file: time, the node voltages as
/// `v(node)` and the supply current, which is not a voltage.
fn raw_header(nodes: &[&str], points: usize, flags: &str) -> String {
    let mut text = format!(
        "Title: synthetic\nDate: none\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n\t0\ttime\ttime\n",
        nodes.len() + 2
    );
    for (index, node) in nodes.iter().enumerate() {
        text += &format!("\t{}\tv({node})\tvoltage\n", index + 1);
    }
    text + &format!("\t{}\ti(vsup)\tcurrent\n", nodes.len() + 1)
}

fn raw_bytes(nodes: &[&str], points: &[(f64, Vec<f64>)]) -> Vec<u8> {
    let mut bytes = (raw_header(nodes, points.len(), "real") + "Binary:\n").into_bytes();
    for (time, values) in points {
        assert_eq!(values.len(), nodes.len());
        for value in std::iter::once(time).chain(values).chain([&-1e-3]) {
            bytes.extend(value.to_le_bytes());
        }
    }
    bytes
}

/// A run folder whose deck holds `netlist` at the top level and whose raw file steps
/// every node from 0 V to its level at 1 ns.
fn run_folder(name: &str, netlist: &str, levels: &[(&str, f64)]) -> PathBuf {
    let folder = scratch(&format!("stress_{name}"));
    fs::write(folder.join(DECK), format!("* {name}\n{netlist}.end\n")).unwrap();
    let nodes: Vec<&str> = levels.iter().map(|level| level.0).collect();
    let points = vec![(0.0, vec![0.0; nodes.len()]), (1e-9, levels.iter().map(|level| level.1).collect())];
    fs::write(folder.join(RAW), raw_bytes(&nodes, &points)).unwrap();
    folder
}

fn stress(folder: &Path) -> Stress {
    read_folder(folder, &kit(), "typical", VDD).unwrap()
}

fn hois(args: &[&str], env: &[(&str, &str)]) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_hois"));
    command.args(args).env_remove("SIGNOFF_DIR").env_remove("SIGNOFF_CORNER").env_remove("SIGNOFF_VDD");
    command.envs(env.iter().copied());
    command.output().unwrap()
}

fn within(value: f64, expected: f64, share: f64) {
    assert!((value - expected).abs() <= share * expected.abs(), "{value} against {expected}");
}

// the hand cases through ngspice

/// Runs the hand deck once on the typical models, in its own scratch folder.
fn hand_folder() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = scratch("stress_hand");
        let case = root().join("tests/cases/stress/hand");
        fs::copy(case.join("cells.spice"), folder.join("cells.spice")).unwrap();
        let bench = fs::read_to_string(case.join("bench.sp")).unwrap();
        let models = pdk_root().join(kit().models);
        fs::write(folder.join(DECK), format!("* stress by hand\n.lib {} tt\n{bench}", models.display())).unwrap();

        let output = Command::new("ngspice")
            .arg("-b")
            .arg(DECK)
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice runs");
        let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{log}");
        check_log(&log).unwrap_or_else(|line| panic!("{line}"));
        folder
    })
}

#[test]
fn hand_cases_hold_through_ngspice() {
    let stress = stress(hand_folder());
    let peaks: HashMap<&str, (f64, Pair)> =
        stress.peaks.iter().map(|peak| (peak.device.as_str(), (peak.volts / VDD, peak.pair))).collect();
    assert_eq!(peaks.len(), 7, "{peaks:?}");

    // the off device of each inverter sees the whole supply across its channel
    for half in ["xfirst", "xsecond"] {
        for device in ["xn", "xp"] {
            within(peaks[format!("xdut.xbuffer.{half}.{device}").as_str()].0, 1.0, 0.005);
        }
    }

    // 3.96 V over a grounded source, 2.16 V over the drain at vdd
    assert_eq!(peaks["xdut.xover"].1, Pair::GateSource);
    within(peaks["xdut.xover"].0, 2.2, 0.005);

    // 2.7 V to bulk is left out over an inverted channel and counted over an off one
    within(peaks["xdut.xon"].0, 0.9 / VDD, 0.005);
    assert_ne!(peaks["xdut.xon"].1, Pair::GateBulk);
    assert_eq!(peaks["xdut.xoff"].1, Pair::GateBulk);
    within(peaks["xdut.xoff"].0, 2.7 / VDD, 0.005);

    within(stress.vmax_ratio, 2.2, 0.005);
    assert_eq!(stress.worst.device, "xdut.xover");
    assert!(stress.worst.time > 1.05e-9 && stress.worst.time < 9.1e-9, "{:?}", stress.worst);
}

#[test]
fn ngspice_names_nodes_by_instance_path_in_v() {
    let raw = Raw::read(&hand_folder().join(RAW), |_| true).unwrap();
    assert!(raw.names().iter().any(|name| name == "xdut.xbuffer.mid"), "{:?}", raw.names());
    let mid = raw.voltage("xdut.xbuffer.mid").unwrap();
    assert_eq!(raw.voltage("V(XDUT.XBUFFER.MID)").unwrap(), mid);
    assert!(raw.voltage("i(vsup)").is_none() && raw.voltage("vsup").is_none());
    assert_eq!(raw.time.len(), mid.len());
}

#[test]
fn ascii_raw_reads_as_the_binary_one() {
    let binary = Raw::read(&hand_folder().join(RAW), |_| true).unwrap();
    let ascii = Raw::read(&hand_folder().join("stress_ascii.raw"), |_| true).unwrap();
    assert_eq!(ascii.names(), binary.names());
    for name in binary.names() {
        let (a, b) = (ascii.voltage(name).unwrap(), binary.voltage(name).unwrap());
        assert!(a.iter().zip(b).all(|(a, b)| (a - b).abs() <= 1e-12 * b.abs().max(1.0)), "{name}");
    }
    assert!(ascii.time.iter().zip(&binary.time).all(|(a, b)| (a - b).abs() <= 1e-12 * b.abs()));
}

#[test]
fn command_prints_the_figure_and_where_it_was() {
    let folder = hand_folder().to_str().unwrap();
    let check = |output: Output| {
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 2, "{text}");
        assert_eq!(lines[0], "vmax_ratio = 2.2000");
        assert!(lines[1].starts_with("largest: xdut.xover vgs 3.9600 V at "), "{text}");
        assert!(!lines[1].contains(" = "), "{text}");
    };
    check(hois(&["measure", "stress", folder, "--corner", "typical", "--vdd", "1.8"], &[]));
    check(hois(
        &["measure", "stress", "--kit", "sky130"],
        &[("SIGNOFF_DIR", folder), ("SIGNOFF_CORNER", "typical"), ("SIGNOFF_VDD", "1.8")],
    ));
}

// unequal devices

/// xa: 1.7 V drain to source, gate at 0.4 V; xb: gate at `gate` over its grounded source
/// and its drain at 1 V
fn two_devices(name: &str, xa_first: bool, gate: f64) -> Stress {
    let (xa, xb) = (nfet("xa", "da ga 0 0"), nfet("xb", "db gb 0 0"));
    let netlist = if xa_first { xa + &xb } else { xb + &xa };
    let folder = run_folder(name, &netlist, &[("da", 1.7), ("ga", 0.4), ("db", 1.0), ("gb", gate)]);
    stress(&folder)
}

#[test]
fn larger_device_sets_the_figure_in_both_orders() {
    for xa_first in [true, false] {
        let by_gate = two_devices("by_gate", xa_first, 1.9);
        assert_eq!((by_gate.worst.device.as_str(), by_gate.worst.pair), ("xb", Pair::GateSource));
        within(by_gate.vmax_ratio, 1.9 / VDD, 1e-12);
        assert_eq!(by_gate.worst.time, 1e-9);

        let by_channel = two_devices("by_channel", xa_first, 1.5);
        assert_eq!((by_channel.worst.device.as_str(), by_channel.worst.pair), ("xa", Pair::DrainSource));
        within(by_channel.vmax_ratio, 1.7 / VDD, 1e-12);

        let order: Vec<&str> = by_channel.peaks.iter().map(|peak| peak.device.as_str()).collect();
        assert_eq!(order, if xa_first { ["xa", "xb"] } else { ["xb", "xa"] });
    }
}

#[test]
fn either_side_of_the_limit() {
    for (share, over) in [(1.099, false), (1.101, true)] {
        let drain = share * VDD;
        let folder = run_folder("limit", &nfet("x1", "d g 0 0"), &[("d", drain), ("g", drain / 2.0)]);
        let stress = stress(&folder);
        within(stress.vmax_ratio, share, 1e-12);
        assert_eq!(stress.worst.pair, Pair::DrainSource);
        assert_eq!(stress.vmax_ratio > 1.1, over);

        let output = hois(&["measure", "stress", folder.to_str().unwrap(), "--corner", "typical", "--vdd", "1.8"], &[]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        assert_eq!(text.lines().next().unwrap(), format!("vmax_ratio = {share:.4}"));
    }
}

// gate to bulk

/// The largest voltage of a device and the pair that gave it.
fn gate_to_bulk(name: &str, netlist: &str, levels: &[(&str, f64)], corner: &str, vdd: f64) -> (f64, Pair) {
    let folder = run_folder(name, netlist, levels);
    let stress = read_folder(&folder, &kit(), corner, vdd).unwrap();
    (stress.worst.volts, stress.worst.pair)
}

#[test]
fn gate_to_bulk_counts_only_over_an_off_channel() {
    let n = nfet("x1", "c g c 0");
    let (volts, pair) = gate_to_bulk("n_inverted", &n, &[("g", 2.7), ("c", 1.8)], "typical", VDD);
    within(volts, 0.9, 1e-12);
    assert_ne!(pair, Pair::GateBulk);
    let (volts, pair) = gate_to_bulk("n_off", &n, &[("g", 2.7), ("c", 2.3)], "typical", VDD);
    within(volts, 2.7, 1e-12);
    assert_eq!(pair, Pair::GateBulk);

    // p channel on its n-well at vdd, gate driven below ground
    let p = pfet("x1", "c g c w");
    let (volts, pair) = gate_to_bulk("p_inverted", &p, &[("g", -0.9), ("c", 0.0), ("w", 1.8)], "typical", VDD);
    within(volts, 0.9, 1e-12);
    assert_ne!(pair, Pair::GateBulk);
    let (volts, pair) = gate_to_bulk("p_off", &p, &[("g", -0.9), ("c", -0.5), ("w", 1.8)], "typical", VDD);
    within(volts, 2.7, 1e-12);
    assert_eq!(pair, Pair::GateBulk);
}

#[test]
fn inversion_takes_the_corner_threshold_at_the_shortest_length() {
    // 0.7 V over the channel: below the 0.734 V of 0.15 um at typical, above the 0.680 V
    // at slow_hot_low and the 0.630 V of 0.5 um at typical
    let n = nfet("x1", "c g c 0");
    let levels = [("g", 2.5), ("c", 1.8)];
    let (volts, pair) = gate_to_bulk("typical_threshold", &n, &levels, "typical", 1.8);
    within(volts, 2.5, 1e-12);
    assert_eq!(pair, Pair::GateBulk);
    let (volts, pair) = gate_to_bulk("slow_threshold", &n, &levels, "slow_hot_low", 1.62);
    within(volts, 0.7, 1e-12);
    assert_ne!(pair, Pair::GateBulk);
}

// the netlist

fn names_and_nodes(devices: &[Mos]) -> Vec<(String, MosKind, [Option<&str>; 4])> {
    devices.iter().map(|mos| (mos.name.clone(), mos.kind, mos.nodes.each_ref().map(|node| node.as_deref()))).collect()
}

#[test]
fn deck_syntax_and_hierarchy_are_followed() {
    let folder = scratch("stress_syntax");
    fs::create_dir_all(folder.join("cells")).unwrap();
    let deck = "xtitle is the title line, not an instance
.lib /absent/models.lib tt
.include /absent/models.spice
.INCLUDE \"cells/pair.spice\"
.global vbias
.model nch nmos level=54
xdut In OUT 0 vdd PAIR $ the block
+ w = 2
m1 out in 0 0 nch w=1u l=0.15u ; a plain M element
.control
xnot in out nocell
.endc
.end
xafter in out nocell
";
    let cells = "* pair of devices
.subckt pair a b low high
* the continuation below follows a comment
x1 b a low
* drain gate source
+ low sky130_fd_pr__nfet_01v8
+ w={ 1 * 2 } l = 0.15
xinner a b vbias high inner
.ends pair
.subckt inner a b gate high params: w=1
XP1 B GATE mid HIGH sky130_fd_pr__pfet_01v8 w={w}
x2 mid a gnd gnd sky130_fd_pr__nfet_01v8
xcap mid b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
";
    fs::write(folder.join(DECK), deck).unwrap();
    fs::write(folder.join("cells/pair.spice"), cells).unwrap();

    let devices = Netlist::read(&folder).unwrap().devices(&kit()).unwrap();
    let expected = vec![
        ("xdut.x1".to_string(), MosKind::N, [Some("out"), Some("in"), None, None]),
        ("xdut.xinner.xp1".to_string(), MosKind::P, [Some("out"), Some("vbias"), Some("xdut.xinner.mid"), Some("vdd")]),
        ("xdut.xinner.x2".to_string(), MosKind::N, [Some("xdut.xinner.mid"), Some("in"), None, None]),
        ("m1".to_string(), MosKind::N, [Some("out"), Some("in"), None, None]),
    ];
    assert_eq!(names_and_nodes(&devices), expected);
}

#[test]
fn extracted_excerpt_flattens_into_the_block() {
    let folder = root().join("tests/fixtures/stress/extracted");
    let netlist = Netlist::read(&folder).unwrap();
    assert_eq!(netlist.kit().unwrap().name, "sky130");
    let devices = netlist.devices(&kit()).unwrap();
    assert_eq!(devices.len(), 14);
    let found = names_and_nodes(&devices);
    let pull = Some("xdut.xsamplerp_xbootstrap_pull");
    assert_eq!(found[0], ("xdut.x0".to_string(), MosKind::N, [None, Some("xdut.trackb"), pull, None]));
    let top = Some("xdut.xsamplern_xbootstrap_top");
    assert_eq!(found[3], ("xdut.x11".to_string(), MosKind::P, [Some("vdd"), Some("xdut.gaten"), top, top]));
    assert_eq!(found[2].2, [Some("inn"), Some("xdut.gaten"), Some("xdut.holdn"), None]);
}

#[test]
fn schematic_excerpt_flattens_every_level() {
    let folder = scratch("stress_schematic");
    fs::copy(root().join("tests/fixtures/stress/extracted/run.sp"), folder.join(DECK)).unwrap();
    fs::copy(root().join("tests/cases/stress/schematic/cells.spice"), folder.join("cells.spice")).unwrap();
    let devices = Netlist::read(&folder).unwrap().devices(&kit()).unwrap();
    assert_eq!(devices.len(), 19 + 2 * (8 + 2) + 2 * 2 + 3);
    let found = names_and_nodes(&devices);
    let cascode = found.iter().find(|device| device.0 == "xdut.xsamplerp.xbootstrap.xcascode_0").unwrap();
    assert_eq!(cascode.2, [Some("xdut.gatep"), Some("vdd"), Some("xdut.xsamplerp.xbootstrap.pull"), None]);
    let switch = found.iter().find(|device| device.0 == "xdut.xsamplern.xswitch.xswitch_0").unwrap();
    assert_eq!(switch.2, [Some("xdut.holdn"), Some("xdut.gaten"), Some("inn"), None]);
    let follower = found.iter().find(|device| device.0 == "xdut.xfollowerp.xfollower_0").unwrap();
    assert_eq!((follower.1, follower.2), (MosKind::P, [None, Some("xdut.holdp"), Some("outp"), Some("outp")]));
}

// refused inputs

#[test]
fn missing_deck_fails() {
    let folder = scratch("stress_no_deck");
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["run.sp"]);
}

#[test]
fn missing_raw_file_fails() {
    let folder = run_folder("no_raw", &nfet("x1", "d g 0 0"), &[("d", 1.0), ("g", 0.0)]);
    fs::remove_file(folder.join(RAW)).unwrap();
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["stress.raw"]);
}

fn raw_error(bytes: &[u8]) -> String {
    error_of(Raw::parse(bytes, "stress.raw", |_| true))
}

#[test]
fn garbled_raw_header_fails() {
    let good = raw_bytes(&["d"], &[(0.0, vec![0.0]), (1e-9, vec![1.0])]);
    let text = String::from_utf8_lossy(&good).to_string();
    let edit = |from: &str, to: &str| {
        let at = good.windows(from.len()).position(|window| window == from.as_bytes()).unwrap();
        [&good[..at], to.as_bytes(), &good[at + from.len()..]].concat()
    };
    assert!(text.contains("No. Points: 2"));
    contains_all(&raw_error(&edit("No. Points: 2", "No. Points: two")), &["stress.raw", "line 6", "No. Points: two"]);
    contains_all(&raw_error(&edit("Plotname:", "Plotname")), &["line 3", "Plotname"]);
    contains_all(&raw_error(&edit("Flags: real\n", "")), &["Flags"]);
    contains_all(&raw_error(&edit("Flags: real", "Flags: complex")), &["complex"]);
    contains_all(&raw_error(&edit("Flags: real", "Flags: real padded")), &["real padded"]);
    contains_all(&raw_error(&edit("\t1\tv(d)", "\t3\tv(d)")), &["not variable 1"]);
    contains_all(&raw_error(&edit("\t0\ttime\ttime", "\t0\tfrequency\tfrequency")), &["frequency", "time"]);
    contains_all(&raw_error(&edit("Binary:", "Binary")), &["'Binary'", "Binary: or Values:"]);
    contains_all(&raw_error(&good[..text.find("Flags").unwrap()]), &["Variables"]);
}

#[test]
fn truncated_or_overlong_data_fails() {
    let good = raw_bytes(&["d"], &[(0.0, vec![0.0]), (1e-9, vec![1.0])]);
    assert!(Raw::parse(&good, "stress.raw", |_| true).is_ok());
    contains_all(&raw_error(&good[..good.len() - 4]), &["stress.raw", "truncated", "point 1 of 2"]);
    contains_all(&raw_error(&[&good[..], &[0u8; 8]].concat()), &["8 bytes after the last of 2 points"]);

    let mut not_a_number = good.clone();
    let end = not_a_number.len();
    not_a_number[end - 16..end - 8].copy_from_slice(&f64::NAN.to_le_bytes());
    contains_all(&raw_error(&not_a_number), &["point 1", "NaN"]);
}

#[test]
fn node_missing_from_the_raw_file_fails() {
    let folder = run_folder("lost_node", &nfet("xlost", "d g lost 0"), &[("d", 1.0), ("g", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["stress.raw", "xlost", "source", "lost"]);
}

#[test]
fn unknown_subcircuit_fails_naming_it() {
    let netlist = ".subckt block a b\nxmystery a b mystery_cell\n.ends block\nxdut in out block\n";
    let folder = run_folder("unknown", &(nfet("x1", "d g 0 0") + netlist), &[("d", 1.0), ("g", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["xdut.xmystery", "mystery_cell", "sky130"]);
}

#[test]
fn netlist_without_mos_fails() {
    let netlist = "c1 a 0 1p\nxcap a 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\nr1 a b 1k\n";
    let folder = run_folder("no_mos", netlist, &[("a", 1.0), ("b", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["no MOS"]);
}

#[test]
fn mismatched_or_missing_definitions_fail() {
    let short = ".subckt block a b c\n.ends block\nxdut in out block\n";
    let folder = run_folder("ports", short, &[("in", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["xdut", "2 nodes", "3 ports"]);

    let folder = run_folder("absent_include", ".include cells.spice\n", &[("in", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["run.sp line 2", "cells.spice"]);

    let folder = run_folder("outside", ".include ../cells.spice\n", &[("in", 0.0)]);
    contains_all(
        &error_of(read_folder(&folder, &kit(), "typical", VDD)),
        &["../cells.spice", "outside the run folder"],
    );

    let folder = run_folder("three_terminals", "x1 d g 0 sky130_fd_pr__nfet_01v8\n", &[("d", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["x1", "3 nodes", "four"]);

    let folder = run_folder("plain_model", "m1 d g 0 0 nch w=1u l=1u\n", &[("d", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["m1", "nch", "nmos or pmos .model"]);

    let folder = run_folder("cycle", ".include cells.spice\n", &[("d", 0.0)]);
    fs::write(folder.join("cells.spice"), "* loops\n.include ./cells.spice\n").unwrap();
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", VDD)), &["cells.spice", "includes itself"]);
}

#[test]
fn corner_outside_the_constants_fails() {
    let folder = run_folder("corner", &nfet("x1", "d g 0 0"), &[("d", 1.0), ("g", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "nocorner", VDD)), &["nocorner", "typical", "slow_hot_low"]);

    // a corner the lock gained
    let dir = folder.to_str().unwrap();
    let output = hois(&["measure", "stress", dir, "--vdd", "1.62"], &[("SIGNOFF_CORNER", "slow_cold_low")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout).lines().next().unwrap(), "vmax_ratio = 0.6173");

    let output = hois(&["measure", "stress", dir, "--corner", "nocorner", "--vdd", "1.8"], &[]);
    assert!(!output.status.success() && output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["nocorner"]);
}

#[test]
fn every_corner_of_the_kit_has_thresholds() {
    let folder = run_folder("every_corner", &nfet("x1", "d g 0 0"), &[("d", 1.0), ("g", 0.0)]);
    for corner in &kit().corners {
        let stress = read_folder(&folder, &kit(), &corner.name, corner.vdd).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
        within(stress.vmax_ratio, 1.0 / corner.vdd, 1e-12);
    }
}

#[test]
fn supply_must_be_given_and_positive() {
    let folder = run_folder("supply", &nfet("x1", "d g 0 0"), &[("d", 1.0), ("g", 0.0)]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", 0.0)), &["positive"]);
    contains_all(&error_of(read_folder(&folder, &kit(), "typical", f64::NAN)), &["positive"]);

    let dir = folder.to_str().unwrap();
    let output = hois(&["measure", "stress", dir, "--corner", "typical"], &[]);
    assert!(!output.status.success() && output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["--vdd", "SIGNOFF_VDD"]);

    let output = hois(&["measure", "stress", dir, "--vdd", "1.8"], &[]);
    assert!(!output.status.success() && output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["--corner", "SIGNOFF_CORNER"]);

    let output = hois(&["measure", "stress", dir, "--corner", "typical"], &[("SIGNOFF_VDD", "1.8 V")]);
    contains_all(&String::from_utf8_lossy(&output.stderr), &["'1.8 V'", "not a number"]);
}

#[test]
fn kit_is_taken_from_the_models_or_refused() {
    let folder = run_folder("foreign", "x1 d g 0 0 nokit_nfet\n", &[("d", 1.0), ("g", 0.0)]);
    let dir = folder.to_str().unwrap();
    let output = hois(&["measure", "stress", dir, "--corner", "typical", "--vdd", "1.8"], &[]);
    assert!(!output.status.success() && output.stdout.is_empty());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["nokit_nfet", "no kit", "sky130"]);

    let output = hois(&["measure", "stress", dir, "--kit", "nokit", "--corner", "typical", "--vdd", "1.8"], &[]);
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["nokit"]);

    let output = hois(&["measure", "stress", dir, "--kit", "sky130", "--corner", "typical", "--vdd", "1.8"], &[]);
    assert!(!output.status.success());
    contains_all(&String::from_utf8_lossy(&output.stderr), &["x1", "nokit_nfet"]);
}
