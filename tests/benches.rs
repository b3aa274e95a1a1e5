use std::fs;
use std::path::Path;
use std::process::Command;

use hois::circuit::{Bias, Cell, Sampler, SourceFollower};
use hois::kit::Kit;
use hois::kit::MosKind;
use hois::sizing::{mirror_ratio, Design, Transistor, FOLLOWER_FINGER, MIRROR_RATIO};
use hois::views::spice;

mod common;
use common::scratch;

fn design() -> Design {
    Design::read(Path::new("tests/cases/design_sky130.toml")).unwrap()
}


#[test]
fn operating_point_carries_the_common_mode() {
    let kit = Kit::by_name("sky130").unwrap();
    let text = spice::operating(&kit, &design());
    assert!(text.lines().any(|l| l == ".param vcm=0.35"), "{text}");
}

fn total_width(netlist: &hois::circuit::Subcircuit, prefix: &str) -> f64 {
    netlist
        .instances
        .iter()
        .filter(|i| i.name.starts_with(prefix))
        .map(|i| i.params.iter().find(|p| p.0 == "W").unwrap().1.parse::<f64>().unwrap())
        .sum()
}

#[test]
fn follower_and_bias_mirror_the_reference_at_the_design_ratio() {
    let kit = Kit::by_name("sky130").unwrap();
    let design = design();
    let follower = SourceFollower::from_design(&design).netlist(&kit).unwrap();
    let bias = Bias::from_design(&kit, &design).netlist(&kit).unwrap();
    assert!((total_width(&follower, "xfollower") - design.follower.width_um()).abs() < 1e-9);
    assert!((total_width(&follower, "xsink") - design.sink.width_um()).abs() < 1e-9);
    let ratio = total_width(&follower, "xsink") / total_width(&bias, "xdiode");
    assert!((ratio - mirror_ratio(design.sink.width_um())).abs() < 0.01, "mirror ratio {ratio}");
    assert!((total_width(&bias, "xinput") - total_width(&bias, "xfold")).abs() < 1e-9);
    let sink = follower.instances.iter().find(|i| i.name.starts_with("xsink")).unwrap();
    assert_eq!(sink.nodes, ["out", "bias", "vdd", "vdd"]);
    let body = follower.instances.iter().find(|i| i.name.starts_with("xfollower")).unwrap();
    assert_eq!(body.nodes, ["vss", "hold", "out", "out"]);
}

#[test]
fn a_sink_of_few_fingers_mirrors_one_finger() {
    let kit = Kit::by_name("sky130").unwrap();
    // fourteen fingers, two short of the ratio, and sixteen
    assert_eq!(mirror_ratio(67.5), 14.0);
    assert_eq!(mirror_ratio(80.0), MIRROR_RATIO);
    assert_eq!(mirror_ratio(200.0), MIRROR_RATIO);
    let mut design = design();
    design.sink = Transistor::drawn(MosKind::P, 14.86, 0.3, FOLLOWER_FINGER, kit.rules.grid);
    assert_eq!(design.sink.fingers, 4);
    let follower = SourceFollower::from_design(&design).netlist(&kit).unwrap();
    let bias = Bias::from_design(&kit, &design).netlist(&kit).unwrap();
    let diodes: Vec<_> = bias.instances.iter().filter(|i| i.name.starts_with("xdiode")).collect();
    assert_eq!(diodes.len(), 1);
    let sink = follower.instances.iter().find(|i| i.name.starts_with("xsink")).unwrap();
    assert_eq!(diodes[0].params, sink.params);
    assert!((total_width(&follower, "xsink") / total_width(&bias, "xdiode") - 4.0).abs() < 1e-9);
}

#[test]
fn operating_point_carries_the_reference_current() {
    let kit = Kit::by_name("sky130").unwrap();
    let text = spice::operating(&kit, &design());
    assert!(text.lines().any(|l| l == ".param iref=100u"), "{text}");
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
    assert!(
        negative.contains(r#"&["inn", "holdn", "gaten", "platen", "platep", "track", "trackb", "late", "vss", "vdd", "vss"]"#),
        "{negative}"
    );
    let ports: Vec<String> = Sampler::from_design(&design()).ports().into_iter().map(|p| p.name).collect();
    assert_eq!(ports[8], "dummy_gate", "the ninth node of the negative sampler is its dummy gate");
    let positive = patched.lines().find(|l| l.contains("\"xsamplerp\"")).unwrap();
    assert!(positive.contains(r#"&half("inp", "holdp", "gatep", "platep", "platen")"#), "{positive}");
}

/// The dynamic bench sets its input noise from a one-sided density of 2 na² nt
/// sinc²(f nt) for each `trrandom` source, which holds a gaussian value for nt. A
/// source into a 1 ns low-pass is held to that, at the opening run's 100 ps steps and at
/// the sampled run's 2 ns steps delayed by 1 ns.
#[test]
fn trrandom_density_is_the_one_the_dynamic_bench_assumes() {
    for (deck, step) in [("rc.sp", 100e-12), ("rc_delayed.sp", 2e-9)] {
        let folder = scratch(&format!("trrandom_density_{}", deck.trim_end_matches(".sp")));
        fs::copy(format!("tests/cases/noise_source/{deck}"), folder.join(deck)).unwrap();
        let measured = figure(&run_deck(&folder, deck), "out_rms");

        // hand value: the density through the low-pass, integrated to twenty nulls of the sinc
        let (amplitude, corner) = (1e-3, 1.0 / (2.0 * std::f64::consts::PI * 1e-9));
        let density = |f: f64| {
            let x = std::f64::consts::PI * f * step;
            let sinc = if x == 0.0 { 1.0 } else { x.sin() / x };
            2.0 * amplitude * amplitude * step * sinc.powi(2) / (1.0 + (f / corner).powi(2))
        };
        let (points, top) = (400_000, 20.0 / step);
        let df = top / points as f64;
        let variance: f64 = (0..points).map(|k| 0.5 * (density(k as f64 * df) + density((k + 1) as f64 * df)) * df).sum();
        let expected = variance.sqrt();
        assert!((measured / expected - 1.0).abs() < 0.02, "{deck}: {measured:e} V rms against {expected:e} V by hand");
    }
}

/// The dynamic bench integrates its weighted gain by trapezoids over whole vectors. Its
/// own lines, run on a differential 1 ns low-pass, give the sum by hand.
#[test]
fn dynamic_bench_integrates_the_weighted_gain_by_trapezoids() {
    let bench = fs::read_to_string("benches/dynamic.sp").unwrap();
    let start = bench.find("let f = real(frequency)").expect("the bench takes the frequencies of its .ac");
    let last = start + bench[start..].find("let spread =").expect("the bench sums the spread");
    let end = last + bench[last..].find('\n').unwrap();
    let deck = format!(
        "* weighted gain of a differential low-pass\n\
         .csparam step=100p\n\
         vinp inp 0 dc 0 ac 0.5\n\
         vinn inn 0 dc 0 ac -0.5\n\
         rp inp outp 1k\n\
         cp outp 0 1p\n\
         rn inn outn 1k\n\
         cn outn 0 1p\n\
         .control\n\
         ac dec 240 1meg 100g\n\
         {}\n\
         set numdgt=15\n\
         print spread\n\
         .endc\n\
         .end\n",
        &bench[start..end]
    );
    let folder = scratch("weighted_gain");
    fs::write(folder.join("gain.sp"), deck).unwrap();
    let measured = figure(&run_deck(&folder, "gain.sp"), "spread");

    // hand value: the same trapezoids over 240 points a decade, from the first point down to zero
    let (step, corner) = (100e-12, 1.0 / (2.0 * std::f64::consts::PI * 1e-9));
    let weighted = |f: f64| {
        let x = std::f64::consts::PI * f * step;
        (x.sin() / x).powi(2) / (1.0 + (f / corner).powi(2))
    };
    let frequencies: Vec<f64> = (0..=1200).map(|k| 1e6 * 10f64.powf(k as f64 / 240.0)).collect();
    let mut expected = weighted(frequencies[0]) * frequencies[0];
    for pair in frequencies.windows(2) {
        expected += 0.5 * (weighted(pair[0]) + weighted(pair[1])) * (pair[1] - pair[0]);
    }
    assert!((measured / expected - 1.0).abs() < 1e-9, "{measured:e} Hz against {expected:e} Hz by hand");
}

#[test]
fn track_bench_flags_a_held_vgs_drift_past_20_mv() {
    held_vgs_check_flags_each_half("track");
}

#[test]
fn noise_bench_flags_a_held_vgs_drift_past_20_mv() {
    held_vgs_check_flags_each_half("noise");
}

/// The bench's own vgs check, run on fixed gates and inputs with the drift of each half
/// set. The transient values differ between halves and from the held ones, so a check
/// that swapped a node or dropped the input would miss the drift.
fn held_vgs_check_flags_each_half(bench: &str) {
    let check = held_vgs_check(bench);
    let folder = scratch(&format!("held_vgs_{bench}"));
    let (gatep_end, inp_end, gaten_end, inn_end) = (0.04, 0.352, 1.76, 0.347);
    let (inp, inn) = (0.36, 0.34);

    for (drift_p, drift_n) in [(20.5f64, 19.5), (19.5, 20.5), (-20.5, -19.5), (-19.5, -20.5)] {
        // op minus transient vgs is the drift, so the gates move with it
        let gatep = inp + gatep_end - inp_end + drift_p * 1e-3;
        let gaten = inn + gaten_end - inn_end + drift_n * 1e-3;
        let deck = format!(
            "* held vgs check of the {bench} bench on fixed gates\n\
             .subckt dut vss\n\
             vgatep gatep vss dc {gatep:.9}\n\
             vgaten gaten vss dc {gaten:.9}\n\
             .ends\n\
             xdut 0 dut\n\
             vinp inp 0 dc {inp}\n\
             vinn inn 0 dc {inn}\n\
             .control\n\
             let gatep_end = {gatep_end}\n\
             let inp_end = {inp_end}\n\
             let gaten_end = {gaten_end}\n\
             let inn_end = {inn_end}\n\
             op\n\
             {check}\n\
             echo vgsp_drift_mv = $&vgsp_drift_mv\n\
             echo vgsn_drift_mv = $&vgsn_drift_mv\n\
             .endc\n\
             .end\n"
        );
        fs::write(folder.join("held_vgs.sp"), deck).unwrap();
        let log = run_deck(&folder, "held_vgs.sp");
        let errors: Vec<&str> = log.lines().filter(|l| l.trim_start().starts_with("Error:")).collect();

        for (half, drift) in [("p", drift_p), ("n", drift_n)] {
            let measured = figure(&log, &format!("vgs{half}_drift_mv"));
            assert!((measured - drift.abs()).abs() < 0.01, "{bench}: vgs{half} drift {measured} mV, set {drift} mV");
            let flagged = errors.iter().any(|l| l.contains(&format!("the {half} switch")));
            assert_eq!(flagged, drift.abs() > 20.0, "{bench}: {half} half at {drift} mV\n{log}");
        }
        assert_eq!(errors.len(), 1, "{bench}: p at {drift_p} mV, n at {drift_n} mV\n{log}");
    }
}

/// The bench's lines from `let vgsp_tran_mv` to the `end` of its second `if`.
fn held_vgs_check(bench: &str) -> String {
    let text = fs::read_to_string(format!("benches/{bench}.sp")).unwrap();
    let start = text.find("\nlet vgsp_tran_mv").unwrap_or_else(|| panic!("{bench}: no vgsp_tran_mv line")) + 1;
    let mut lines = Vec::new();
    let (mut branches, mut closed) = (0, false);
    for line in text[start..].lines().take_while(|l| l.trim() != ".endc") {
        lines.push(line);
        match line.split_whitespace().next() {
            Some("if") => branches += 1,
            Some("end") if branches == 2 => {
                closed = true;
                break;
            }
            _ => {}
        }
    }
    assert!(closed, "{bench}: the vgs check does not close a second if before .endc");
    let check = lines.join("\n");
    for needed in ["let vgsp_drift_mv", "let vgsn_drift_mv", "if vgsp_drift_mv", "if vgsn_drift_mv", "the p switch", "the n switch"] {
        assert!(check.contains(needed), "{bench}: the vgs check lacks '{needed}'\n{check}");
    }
    check
}

/// The standard output of one single-threaded ngspice run of a deck in its folder.
fn run_deck(folder: &std::path::Path, deck: &str) -> String {
    let output = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "{log}");
    log
}

/// The number printed as `name = value`.
fn figure(log: &str, name: &str) -> f64 {
    log.lines()
        .find_map(|line| line.trim().strip_prefix(name))
        .and_then(|rest| rest.trim_start().strip_prefix('=')?.split_whitespace().next()?.parse().ok())
        .unwrap_or_else(|| panic!("no {name} in\n{log}"))
}
