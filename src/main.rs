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
    Err(format!("characterise is not built yet ({} arguments)", args.len()))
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
