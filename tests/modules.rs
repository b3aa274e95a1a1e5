use std::fs;
use std::path::Path;

const ORDER: [&str; 5] = ["views", "circuit", "layout", "kit", "port"];

fn sources(path: &Path, found: &mut Vec<(String, String)>) {
    if path.is_dir() {
        for entry in fs::read_dir(path).unwrap() {
            sources(&entry.unwrap().path(), found);
        }
    } else if path.extension().is_some_and(|e| e == "rs") {
        found.push((path.display().to_string(), fs::read_to_string(path).unwrap()));
    }
}

/// Modules below `module` in the order, which it may use.
fn allowed(module: &str) -> &'static [&'static str] {
    match module {
        "views" => &["circuit", "layout", "kit", "port"],
        "circuit" => &["layout", "kit", "port"],
        "layout" => &["kit", "port"],
        _ => &[],
    }
}

fn upward_uses(module: &str) -> Vec<String> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut files = Vec::new();
    let folder = root.join(module);
    if folder.is_dir() {
        sources(&folder, &mut files);
    } else {
        sources(&root.join(format!("{module}.rs")), &mut files);
    }
    assert!(!files.is_empty(), "no source found for module {module}");

    let mut found = Vec::new();
    for (path, text) in files {
        for other in ORDER.iter().filter(|o| **o != module && !allowed(module).contains(o)) {
            if text.contains(&format!("crate::{other}")) {
                found.push(format!("{path} uses {other}"));
            }
        }
    }
    found
}

#[test]
fn imports_run_one_way() {
    for module in ORDER {
        let found = upward_uses(module);
        assert!(found.is_empty(), "{found:?}");
    }
}
