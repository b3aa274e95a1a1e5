use crate::circuit::{mos_instances, Instance, MosSize, Subcircuit};
use crate::kit::Kit;
use crate::layout::DrawError;
use crate::sizing::{Design, FOLLOWER_FINGER, MIRROR_RATIO};

/// The follower of one half and its sink, at the design's sizes, with a diode of the sink
/// fed by an ideal reference current. The benches load the hold nodes with it until the
/// source_follower and bias cells are drawn; it is never part of a signed-off cell.
pub fn follower(kit: &Kit, design: &Design) -> Result<Subcircuit, DrawError> {
    let follower = MosSize::from(&design.follower);
    let sink = MosSize::from(&design.sink);
    let grid = kit.rules.grid;
    let wanted = sink.width as f64 / MIRROR_RATIO;
    let fingers = MosSize::split(sink.kind, wanted.round() as i64, sink.length, FOLLOWER_FINGER).fingers;
    let finger = (wanted / fingers as f64 / grid as f64).round() as i64 * grid;
    let diode = MosSize { kind: sink.kind, width: finger * fingers as i64, length: sink.length, fingers };

    // one kit device a transistor, its fingers as a multiplier, to keep the benches quick
    let mut instances = Vec::new();
    for (name, size, nodes) in [
        ("xfollower", &follower, ["vss", "hold", "out", "out"]),
        ("xsink", &sink, ["out", "bias", "vdd", "vdd"]),
        ("xdiode", &diode, ["bias", "bias", "vdd", "vdd"]),
    ] {
        let fingers = size.fingers;
        let one = MosSize { width: size.width / fingers as i64, fingers: 1, ..*size };
        let mut instance = mos_instances(kit, name, &one, nodes[0], nodes[1], nodes[2], nodes[3])?.remove(0);
        instance.name = name.to_string();
        instance.params.push(("m".into(), fingers.to_string()));
        instances.push(instance);
    }
    instances.push(Instance {
        name: "iref".into(),
        nodes: vec!["bias".into(), "vss".into()],
        model: format!("dc {}u", design.reference_current_ua),
        params: Vec::new(),
    });
    Ok(Subcircuit {
        name: "follower_stand_in".into(),
        ports: ["hold", "out", "vdd", "vss"].iter().map(|p| p.to_string()).collect(),
        instances,
    })
}
