use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::{Mutex, OnceLock};

use hois::kit::Kit;

/// what a patched copy needs to build and size, without build/ or target/
const SOURCES: [&str; 8] = ["Cargo.toml", "Cargo.lock", "src", "kits", "signoff", "benches", "perf", "specs"];
const SPEC: &str = "specs/track_hold_250m.toml";

/// hois's exit status for a design written with a predicted miss
const PREDICTED_MISS: i32 = 3;

/// One target folder for every patched copy, so the dependencies are built once. The
/// builds take turns because each one replaces the binary the other would run.
static BUILD: Mutex<()> = Mutex::new(());

fn cargo(args: &[&str], folder: &Path) -> Output {
    let target = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("faults_target");
    Command::new(env!("CARGO")).args(args).env("CARGO_TARGET_DIR", target).current_dir(folder).output().unwrap()
}

fn root(path: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(path)
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("faults").join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

fn copy_tree(from: &Path, to: &Path) {
    if from.is_dir() {
        fs::create_dir_all(to).unwrap();
        for entry in fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy_tree(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        fs::copy(from, to).unwrap();
    }
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// What one build left: the sizing, the netlists, and whether the views got to the end.
struct Built {
    folder: PathBuf,
    views: Output,
}

impl Built {
    fn file(&self, name: &str) -> String {
        let path = self.folder.join("build/sky130").join(name);
        fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn netlist(&self) -> Netlist {
        Netlist::parse(&self.file("track_hold.spice"))
    }
}

/// `make sky130` without its cargo step: size, accepting a predicted miss, then the views.
fn make_sky130(hois: &Path, folder: &Path) -> Built {
    let size = Command::new(hois)
        .args(["size", SPEC, "--kit", "sky130", "--out", "build/sky130"])
        .current_dir(folder)
        .output()
        .unwrap();
    let status = size.status.code();
    assert!(status == Some(0) || status == Some(PREDICTED_MISS), "hois size in {}:\n{}", folder.display(), text(&size));
    let views = Command::new(hois)
        .args(["views", "--design", "build/sky130/design.toml", "--out", "build/sky130"])
        .current_dir(folder)
        .output()
        .unwrap();
    Built { folder: folder.to_path_buf(), views }
}

fn clean() -> &'static Built {
    static CLEAN: OnceLock<Built> = OnceLock::new();
    CLEAN.get_or_init(|| {
        let folder = scratch("clean");
        copy_tree(&root("specs"), &folder.join("specs"));
        make_sky130(Path::new(env!("CARGO_BIN_EXE_hois")), &folder)
    })
}

fn planted(fault: &str) -> Built {
    let patch = root(&format!("tests/faults/{fault}.patch"));
    let first = fs::read_to_string(&patch).unwrap().lines().next().unwrap_or_default().to_string();
    assert!(first.starts_with("deliberate test bug"), "{fault}: first line is '{first}'");

    let folder = scratch(fault);
    for source in SOURCES {
        copy_tree(&root(source), &folder.join(source));
    }
    let applied = Command::new("patch").args(["-p1", "--batch", "-i"]).arg(&patch).current_dir(&folder).output().unwrap();
    assert!(applied.status.success(), "{fault} does not apply:\n{}", text(&applied));
    assert!(!text(&applied).contains("fuzz"), "{fault} applies only with fuzz:\n{}", text(&applied));

    // every copy builds to the same hois artifacts in the shared folder, and cargo took one
    // copy's build as fresh for the other, so hois is cleaned before each build
    let turn = BUILD.lock().unwrap_or_else(|e| e.into_inner());
    let cleaned = cargo(&["clean", "--release", "--package", "hois"], &folder);
    assert!(cleaned.status.success(), "{}", text(&cleaned));
    let build = cargo(&["build", "--release", "--locked"], &folder);
    assert!(build.status.success(), "{fault} does not build:\n{}", text(&build));
    let hois = folder.join("hois");
    fs::copy(PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("faults_target/release/hois"), &hois).unwrap();
    drop(turn);
    make_sky130(&hois, &folder)
}

/// Subcircuits by name, each a list of element lines split into words.
struct Netlist {
    subcircuits: BTreeMap<String, Vec<Vec<String>>>,
}

impl Netlist {
    fn parse(text: &str) -> Netlist {
        let mut subcircuits = BTreeMap::new();
        let mut open: Option<(String, Vec<Vec<String>>)> = None;
        for line in text.lines() {
            let words: Vec<String> = line.split_whitespace().map(String::from).collect();
            match words.first().map(String::as_str) {
                Some(".subckt") => open = Some((words[1].clone(), Vec::new())),
                Some(".ends") => {
                    let (name, lines) = open.take().expect(".ends without .subckt");
                    subcircuits.insert(name, lines);
                }
                Some(first) if !first.starts_with('*') && !first.starts_with('.') => {
                    open.as_mut().expect("an element outside a subcircuit").1.push(words);
                }
                _ => {}
            }
        }
        Netlist { subcircuits }
    }

    fn lines(&self, subcircuit: &str) -> &[Vec<String>] {
        self.subcircuits.get(subcircuit).unwrap_or_else(|| panic!("no subcircuit {subcircuit}"))
    }

    fn instance(&self, subcircuit: &str, name: &str) -> &[String] {
        self.lines(subcircuit)
            .iter()
            .find(|words| words[0] == name)
            .unwrap_or_else(|| panic!("{subcircuit} has no {name}"))
    }

    /// the cell that an instance of a subcircuit refers to, its last word
    fn model(&self, subcircuit: &str, name: &str) -> String {
        self.instance(subcircuit, name).last().unwrap().clone()
    }

    /// the sampler and sampling switch cells of the half whose sampler is `instance`
    fn half(&self, instance: &str) -> (String, String) {
        let sampler = self.model("track_hold", instance);
        let switch = self.model(&sampler, "xswitch");
        (sampler, switch)
    }

    fn devices(&self, subcircuit: &str, prefix: &str) -> Vec<Vec<String>> {
        self.lines(subcircuit)
            .iter()
            .filter(|words| words[0].starts_with(&format!("{prefix}_")))
            .cloned()
            .collect()
    }
}

fn param(words: &[String], key: &str) -> f64 {
    let field = words.iter().find_map(|w| w.strip_prefix(&format!("{key}="))).unwrap_or_else(|| panic!("no {key} in {words:?}"));
    field.parse().unwrap()
}

fn total_width_um(devices: &[Vec<String>]) -> f64 {
    devices.iter().map(|d| param(d, "W")).sum()
}

fn grid_um() -> f64 {
    Kit::by_name("sky130").unwrap().rules.grid as f64 / 1000.0
}

/// Every other file of the views, and the sizing, are the clean build's.
fn others_unchanged(fault: &Built, clean: &Built) {
    for name in ["design.toml", "predicted.toml"] {
        assert_eq!(fault.file(name), clean.file(name), "{name} differs from the clean build");
    }
    for entry in fs::read_dir(clean.folder.join("build/sky130")).unwrap() {
        let name = entry.unwrap().file_name().into_string().unwrap();
        if name.ends_with(".spice") && name != "track_hold.spice" {
            assert_eq!(fault.file(&name), clean.file(&name), "{name} differs from the clean build");
        }
    }
}

fn views_ran(fault: &str, built: &Built) {
    assert!(built.views.status.success(), "{fault}: hois views failed:\n{}", text(&built.views));
}

#[test]
fn switch_width_quarter_quarters_both_switches_only() {
    let fault = planted("switch_width_quarter");
    let clean = clean();
    let (patched, original) = (fault.netlist(), clean.netlist());
    others_unchanged(&fault, clean);

    let (clean_sampler, clean_switch) = original.half("xsamplerp");
    let sized = original.devices(&clean_switch, "xswitch");
    for half in ["xsamplerp", "xsamplern"] {
        let (sampler, switch) = patched.half(half);
        assert_eq!((&sampler, &switch), (&clean_sampler, &clean_switch), "{half}");
        let quartered = patched.devices(&switch, "xswitch");
        let rounding = (total_width_um(&quartered) - total_width_um(&sized) / 4.0) / grid_um();
        assert!(
            (0.0..quartered.len() as f64 + 1e-6).contains(&rounding),
            "{half}: {} um of switch against {} um sized",
            total_width_um(&quartered),
            total_width_um(&sized)
        );
        for device in &quartered {
            assert_eq!(param(device, "L"), param(&sized[0], "L"), "{half}: {device:?}");
            assert_eq!(device[1..6], sized[0][1..6], "{half}: {device:?}");
        }
        assert_eq!(patched.devices(&switch, "xdummy"), original.devices(&clean_switch, "xdummy"), "{half}: dummy");
        assert_eq!(patched.lines(&sampler), original.lines(&clean_sampler), "{half}: sampler");
    }
    for (name, lines) in &original.subcircuits {
        if *name != clean_switch {
            assert_eq!(patched.lines(name), &lines[..], "{name} differs from the clean build");
        }
    }
    assert_eq!(patched.subcircuits.len(), original.subcircuits.len());

    views_ran("switch_width_quarter", &fault);
}

#[test]
fn dummy_removed_takes_the_dummy_from_the_negative_half_only() {
    let fault = planted("dummy_removed");
    let clean = clean();
    let (patched, original) = (fault.netlist(), clean.netlist());
    others_unchanged(&fault, clean);

    let (clean_sampler, clean_switch) = original.half("xsamplerp");
    let (positive_sampler, positive_switch) = patched.half("xsamplerp");
    let (negative_sampler, negative_switch) = patched.half("xsamplern");
    assert_eq!((&positive_sampler, &positive_switch), (&clean_sampler, &clean_switch));
    assert_ne!(negative_sampler, positive_sampler);
    assert_ne!(negative_switch, positive_switch);

    // the negative switch is the clean one less its dummy
    let dummies = original.devices(&clean_switch, "xdummy");
    assert!(!dummies.is_empty());
    assert_eq!(patched.devices(&positive_switch, "xdummy"), dummies);
    assert!(patched.devices(&negative_switch, "xdummy").is_empty(), "{:?}", patched.lines(&negative_switch));
    let kept: Vec<_> = original.lines(&clean_switch).iter().filter(|d| !d[0].starts_with("xdummy_")).cloned().collect();
    assert_eq!(patched.lines(&negative_switch), &kept[..]);

    // the negative sampler and the top differ only in the cells they name
    let renamed = |lines: &[Vec<String>], from: &str, to: &str| -> Vec<Vec<String>> {
        lines
            .iter()
            .map(|words| words.iter().map(|w| if w == from { to.to_string() } else { w.clone() }).collect())
            .collect()
    };
    assert_eq!(renamed(patched.lines(&negative_sampler), &negative_switch, &clean_switch), original.lines(&clean_sampler));
    assert_eq!(renamed(patched.lines("track_hold"), &negative_sampler, &clean_sampler), original.lines("track_hold"));
    for (name, lines) in &original.subcircuits {
        if name != "track_hold" {
            assert_eq!(patched.lines(name), &lines[..], "{name} differs from the clean build");
        }
    }
    assert_eq!(patched.subcircuits.len(), original.subcircuits.len() + 2);

    views_ran("dummy_removed", &fault);
}

#[test]
fn cascode_removed_puts_the_pull_down_on_the_gate_of_both_halves() {
    let fault = planted("cascode_removed");
    let clean = clean();
    let (patched, original) = (fault.netlist(), clean.netlist());
    for name in ["design.toml", "predicted.toml"] {
        assert_eq!(fault.file(name), clean.file(name), "{name} differs from the clean build");
    }

    // the pull-down drain leaves the cascode's source for the gate, the cascode stays
    let pull_downs = original.devices("bootstrap", "xpull_down");
    assert!(!pull_downs.is_empty());
    let moved: Vec<Vec<String>> = original
        .lines("bootstrap")
        .iter()
        .map(|words| {
            let mut words = words.clone();
            if words[0].starts_with("xpull_down_") {
                assert_eq!(words[1], "pull", "{words:?}");
                words[1] = "gate".into();
            }
            words
        })
        .collect();
    assert_eq!(patched.lines("bootstrap"), &moved[..]);
    assert_eq!(patched.devices("bootstrap", "xcascode"), original.devices("bootstrap", "xcascode"));
    for half in ["xsamplerp", "xsamplern"] {
        let sampler = patched.model("track_hold", half);
        assert_eq!(patched.model(&sampler, "xbootstrap"), "bootstrap", "{half}");
    }
    for (name, lines) in &original.subcircuits {
        if name != "bootstrap" {
            assert_eq!(patched.lines(name), &lines[..], "{name} differs from the clean build");
        }
    }
    assert_eq!(patched.subcircuits.len(), original.subcircuits.len());

    views_ran("cascode_removed", &fault);
}

#[test]
fn sink_doubled_doubles_each_sink_and_leaves_the_mirror() {
    let fault = planted("sink_doubled");
    let clean = clean();
    let (patched, original) = (fault.netlist(), clean.netlist());
    for name in ["design.toml", "predicted.toml"] {
        assert_eq!(fault.file(name), clean.file(name), "{name} differs from the clean build");
    }

    let sinks = original.devices("source_follower", "xsink");
    let doubled = patched.devices("source_follower", "xsink");
    assert!(!sinks.is_empty());
    assert_eq!(doubled.len(), 2 * sinks.len());
    assert!((total_width_um(&doubled) - 2.0 * total_width_um(&sinks)).abs() < 1e-6, "{} um", total_width_um(&doubled));
    for device in &doubled {
        assert_eq!(device[1..6], sinks[0][1..6], "{device:?}");
        assert_eq!(param(device, "W"), param(&sinks[0], "W"));
    }
    assert_eq!(patched.devices("source_follower", "xfollower"), original.devices("source_follower", "xfollower"));
    for (name, lines) in &original.subcircuits {
        if name != "source_follower" {
            assert_eq!(patched.lines(name), &lines[..], "{name} differs from the clean build");
        }
    }
    assert_eq!(patched.subcircuits.len(), original.subcircuits.len());

    views_ran("sink_doubled", &fault);
}
