use std::fs;
use std::path::Path;

/// a module may use only those after it, and `port`
const ORDER: [&str; 9] = ["measure", "views", "circuit", "sizing", "spec", "equations", "characterise", "layout", "kit"];

fn sources(path: &Path, found: &mut Vec<(String, String)>) {
    if path.is_dir() {
        for entry in fs::read_dir(path).unwrap() {
            sources(&entry.unwrap().path(), found);
        }
    } else if path.is_file() && path.extension().is_some_and(|e| e == "rs") {
        found.push((path.display().to_string(), fs::read_to_string(path).unwrap()));
    }
}

#[test]
fn imports_run_one_way() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut found = Vec::new();
    for (position, module) in ORDER.iter().enumerate() {
        let mut files = Vec::new();
        sources(&root.join(module), &mut files);
        sources(&root.join(format!("{module}.rs")), &mut files);
        assert!(!files.is_empty(), "no source found for module {module}");

        for (path, text) in files {
            for upper in &ORDER[..position] {
                if text.contains(&format!("crate::{upper}")) {
                    found.push(format!("{path} uses {upper}"));
                }
            }
        }
    }

    let port = fs::read_to_string(root.join("port.rs")).unwrap();
    if port.contains("crate::") {
        found.push("src/port.rs uses another module".to_string());
    }
    assert!(found.is_empty(), "{found:?}");
}
