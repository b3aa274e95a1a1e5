use std::path::PathBuf;
use std::process::ExitCode;

use hois::kit::Kit;

const USAGE: &str = "usage:
    hois views --kit KIT --out DIR
    hois characterise KIT
    hois size SPEC --kit KIT";

fn views(args: &[String]) -> Result<(), String> {
    let mut kit = None;
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--kit" => kit = Some(rest.next().ok_or("--kit needs a kit name")?.clone()),
            "--out" => out = Some(PathBuf::from(rest.next().ok_or("--out needs a folder")?)),
            other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
        }
    }
    let kit = Kit::by_name(&kit.ok_or(format!("--kit is required\n{USAGE}"))?).map_err(|e| e.to_string())?;
    let out = out.ok_or(format!("--out is required\n{USAGE}"))?;
    for name in hois::views::write_all(&kit, &out)? {
        println!("{}: {name}.spice {name}.gds {name}.lef", out.display());
    }
    Ok(())
}

fn characterise(args: &[String]) -> Result<(), String> {
    use hois::characterise;

    let mut kit = None;
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = Some(PathBuf::from(rest.next().ok_or("--out needs a file")?)),
            other if kit.is_none() && !other.starts_with('-') => kit = Some(other.to_string()),
            other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
        }
    }
    let kit = Kit::by_name(&kit.ok_or(format!("a kit is required\n{USAGE}"))?).map_err(|e| e.to_string())?;
    let out = out.unwrap_or_else(|| PathBuf::from(format!("kits/{}.toml", kit.name)));
    let work = PathBuf::from("build/characterise").join(kit.name);

    let constants = characterise::characterise(&kit, &characterise::pdk_root(), &work).map_err(|e| e.to_string())?;
    let text = characterise::file_text(&constants).map_err(|e| e.to_string())?;
    if let Some(folder) = out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::write(&out, text).map_err(|e| format!("{}: {e}", out.display()))?;
    println!("{}: {} corners of {}", out.display(), constants.corner.len(), kit.name);
    Ok(())
}

fn size(args: &[String]) -> Result<(), String> {
    Err(format!("size is not built yet ({} arguments)", args.len()))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("views") => views(&args[1..]),
        Some("characterise") => characterise(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("help") | Some("--help") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("hois: {message}");
            ExitCode::FAILURE
        }
    }
}
