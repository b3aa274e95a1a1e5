use crate::circuit::Subcircuit;
use crate::kit::Kit;
use crate::sizing::Design;

pub fn subcircuit(sub: &Subcircuit) -> String {
    let mut text = format!(".subckt {} {}\n", sub.name, sub.ports.join(" "));
    for inst in &sub.instances {
        let params: Vec<String> = inst.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        let line = format!("{} {} {} {}", inst.name, inst.nodes.join(" "), inst.model, params.join(" "));
        text.push_str(line.trim_end());
        text.push('\n');
    }
    text.push_str(&format!(".ends {}\n", sub.name));
    text
}

pub fn file(kit: &Kit, subs: &[Subcircuit]) -> String {
    let names: Vec<&str> = subs.iter().map(|s| s.name.as_str()).collect();
    let mut text = format!("* {} on {}, written by hois views\n", names.join(", "), kit.name);
    for sub in subs {
        text.push('\n');
        text.push_str(&subcircuit(sub));
    }
    text
}

/// The design's operating conditions as parameters for the benches: common mode, reference
/// current, and the quiescent supply current that the mirrors set (the reference, its fold
/// and both followers' sinks).
pub fn operating(kit: &Kit, design: &Design) -> String {
    let quiescent = 2.0 * design.reference_current_ua + 2.0 * design.follower_current_ua;
    format!(
        "* operating point of the {} design, written by hois views\n.param vcm={}\n.param iref={}u\n.param iquiescent={:.1}u\n",
        kit.name, design.common_mode_v, design.reference_current_ua, quiescent
    )
}
