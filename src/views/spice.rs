use crate::circuit::Subcircuit;
use crate::kit::Kit;

pub fn subcircuit(sub: &Subcircuit) -> String {
    let mut text = format!(".subckt {} {}\n", sub.name, sub.ports.join(" "));
    for inst in &sub.instances {
        let params: Vec<String> = inst.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        text.push_str(&format!("{} {} {} {}\n", inst.name, inst.nodes.join(" "), inst.model, params.join(" ")));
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
