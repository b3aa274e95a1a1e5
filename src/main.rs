use std::fs;
use std::path::PathBuf;
use std::process::ExitCode;

use hois::kit::{Constants, Kit};
use hois::sizing::Design;
use hois::spec::Spec;

const USAGE: &str = "usage:
    hois size SPEC --kit KIT [--constants FILE] [--out DIR]
    hois views --design FILE --out DIR
    hois sizes DESIGN...
    hois characterise KIT
    hois measure pedestal [DIR]
    hois measure track [DIR]
    hois measure feedthrough [DIR] [--fin HZ]
    hois measure dynamic [DIR] [--fin HZ] [--fs HZ]
    hois measure stress [DIR] [--kit KIT] [--corner NAME] [--vdd V]";

/// `hois size` wrote its design, with one or more figures predicted outside their limits
const PREDICTED_MISS: u8 = 3;

fn views(args: &[String]) -> Result<(), String> {
    let mut design = None;
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--design" => design = Some(PathBuf::from(rest.next().ok_or("--design needs a file")?)),
            "--out" => out = Some(PathBuf::from(rest.next().ok_or("--out needs a folder")?)),
            other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
        }
    }
    let design = design.ok_or(format!("--design is required\n{USAGE}"))?;
    let design = Design::read(&design).map_err(|e| e.to_string())?;
    let kit = Kit::by_name(&design.kit).map_err(|e| e.to_string())?;
    let out = out.ok_or(format!("--out is required\n{USAGE}"))?;
    for name in hois::views::write_all(&kit, &design, &out)? {
        println!("{}: {name}.spice {name}.gds {name}.lef", out.display());
    }
    Ok(())
}

/// The sizes set's table, doc/sizes.md, from the designs given, in the order given.
fn sizes(args: &[String]) -> Result<(), String> {
    if args.is_empty() {
        return Err(format!("no design given\n{USAGE}"));
    }
    let mut drawn = Vec::new();
    let mut kit_name: Option<String> = None;
    for path in args {
        let design = Design::read(&PathBuf::from(path)).map_err(|e| e.to_string())?;
        if kit_name.get_or_insert(design.kit.clone()) != &design.kit {
            return Err(format!("{path}: a design for kit '{}' among designs for '{}'", design.kit, kit_name.unwrap()));
        }
        let kit = Kit::by_name(&design.kit).map_err(|e| e.to_string())?;
        drawn.push(hois::views::table::Drawn::of(&kit, &design).map_err(|e| format!("{path}: {e}"))?);
    }
    let kit = Kit::by_name(&kit_name.unwrap()).map_err(|e| e.to_string())?;
    print!("{}", hois::views::table::markdown(&kit, &drawn));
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

/// A number from its flag or else from the variable in which signoff passes the run's
/// condition to its post script.
fn condition(name: &str, given: Option<String>, flag: &str, variable: &str) -> Result<f64, String> {
    let text = given
        .or_else(|| std::env::var(variable).ok())
        .ok_or(format!("{name} needs {flag} or {variable}\n{USAGE}"))?;
    text.trim().parse().map_err(|_| format!("{flag} '{text}' is not a number"))
}

fn measure(args: &[String]) -> Result<(), String> {
    let (name, rest) = args.split_first().ok_or(format!("measure needs a measurement name\n{USAGE}"))?;
    if !["pedestal", "track", "feedthrough", "dynamic", "stress"].contains(&name.as_str()) {
        return Err(format!("unknown measurement '{name}'\n{USAGE}"));
    }
    let tone = ["feedthrough", "dynamic"].contains(&name.as_str());

    let mut folder = None;
    let mut fin = None;
    let mut fs = None;
    let (mut kit, mut corner, mut vdd) = (None, None, None);
    let mut rest = rest.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--fin" if tone => fin = Some(rest.next().ok_or("--fin needs a frequency in Hz")?.clone()),
            "--fs" if name == "dynamic" => fs = Some(rest.next().ok_or("--fs needs a sample rate in Hz")?.clone()),
            "--kit" if name == "stress" => kit = Some(rest.next().ok_or("--kit needs a kit name")?.clone()),
            "--corner" if name == "stress" => corner = Some(rest.next().ok_or("--corner needs a corner name")?.clone()),
            "--vdd" if name == "stress" => vdd = Some(rest.next().ok_or("--vdd needs a voltage")?.clone()),
            other if folder.is_none() && !other.starts_with('-') => folder = Some(PathBuf::from(other)),
            other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
        }
    }
    let folder = folder
        .or_else(|| std::env::var_os("SIGNOFF_DIR").map(PathBuf::from))
        .unwrap_or_else(|| PathBuf::from("."));

    match name.as_str() {
        "pedestal" => {
            let pedestal = hois::measure::pedestal::read_folder(&folder).map_err(|e| e.to_string())?;
            println!("diff_mv = {:.4}", pedestal.diff_mv);
            println!("range_mv = {:.4}", pedestal.range_mv);
        }
        "track" => {
            let bandwidth = hois::measure::bandwidth::read_folder(&folder).map_err(|e| e.to_string())?;
            println!("bw_ghz = {bandwidth:.4}");
        }
        "stress" => {
            use hois::measure::stress;

            // signoff passes the run's corner and supply to its post script
            let corner = corner
                .or_else(|| std::env::var("SIGNOFF_CORNER").ok())
                .ok_or(format!("stress needs --corner or SIGNOFF_CORNER\n{USAGE}"))?;
            let vdd = condition(name, vdd, "--vdd", "SIGNOFF_VDD")?;
            let kit = match kit {
                Some(name) => Kit::by_name(&name).map_err(|e| e.to_string())?,
                None => stress::folder_kit(&folder).map_err(|e| e.to_string())?,
            };
            let stress = stress::read_folder(&folder, &kit, &corner, vdd).map_err(|e| e.to_string())?;
            println!("vmax_ratio = {:.4}", stress.vmax_ratio);
            println!("largest: {}", stress.worst);
        }
        "feedthrough" => {
            let fin = condition(name, fin, "--fin", "SIGNOFF_FIN")?;
            let feedthrough = hois::measure::tone::read_folder(&folder, fin).map_err(|e| e.to_string())?;
            println!("ft_db = {:.3}", feedthrough.ft_db);
        }
        _ => {
            let fin = condition(name, fin, "--fin", "SIGNOFF_FIN")?;
            let fs = condition(name, fs, "--fs", "SIGNOFF_FS")?;
            let dynamic = hois::measure::dynamic::read_folder(&folder, fin, fs).map_err(|e| e.to_string())?;
            println!("sfdr_dbc = {:.3}", dynamic.sfdr_dbc);
            println!("sndr_db = {:.3}", dynamic.sndr_db);
            println!("idd_ma = {:.3}", dynamic.idd_ma);
        }
    }
    Ok(())
}

fn size(args: &[String]) -> Result<ExitCode, String> {
    let mut spec_path = None;
    let mut kit = None;
    let mut constants_path = None;
    let mut out = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--kit" => kit = Some(rest.next().ok_or("--kit needs a kit name")?.clone()),
            "--constants" => constants_path = Some(PathBuf::from(rest.next().ok_or("--constants needs a file")?)),
            "--out" => out = Some(PathBuf::from(rest.next().ok_or("--out needs a folder")?)),
            other if !other.starts_with("--") && spec_path.is_none() => spec_path = Some(PathBuf::from(other)),
            other => return Err(format!("unknown argument '{other}'\n{USAGE}")),
        }
    }
    let spec_path = spec_path.ok_or(format!("a specification file is required\n{USAGE}"))?;
    let kit_name = kit.ok_or(format!("--kit is required\n{USAGE}"))?;
    let spec = Spec::read(&spec_path).map_err(|e| e.to_string())?;
    let kit = Kit::by_name(&kit_name).map_err(|e| e.to_string())?;
    let constants = match &constants_path {
        Some(path) => Constants::read(path),
        None => Constants::built_in(&kit),
    }
    .map_err(|e| e.to_string())?;
    let out = out.unwrap_or_else(|| PathBuf::from(format!("build/{}", kit.name)));

    let sizing = hois::sizing::size(&spec, &kit, &constants).map_err(|e| e.to_string())?;
    for (number, step) in sizing.steps.iter().enumerate() {
        println!("{}. {}", number + 1, step.title);
        for line in &step.lines {
            println!("   {line}");
        }
    }

    let mut command = format!("hois size {} --kit {}", spec_path.display(), kit.name);
    if let Some(path) = &constants_path {
        command.push_str(&format!(" --constants {}", path.display()));
    }
    fs::create_dir_all(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    let design_path = out.join("design.toml");
    let design_text = sizing.design.to_toml(&command).map_err(|e| e.to_string())?;
    fs::write(&design_path, design_text).map_err(|e| format!("{}: {e}", design_path.display()))?;
    let predicted_path = out.join("predicted.toml");
    fs::write(&predicted_path, sizing.predicted.to_toml(&sizing.design, &command))
        .map_err(|e| format!("{}: {e}", predicted_path.display()))?;

    let status = if sizing.predicted.misses.is_empty() {
        println!("predicted: every figure within its limit");
        ExitCode::SUCCESS
    } else {
        for miss in &sizing.predicted.misses {
            println!(
                "predicted miss: {} at {}: {} = {} against {}",
                miss.row, miss.corner, miss.figure, miss.value, miss.limit
            );
        }
        ExitCode::from(PREDICTED_MISS)
    };
    println!("{} {}", design_path.display(), predicted_path.display());
    Ok(status)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let done = |result: Result<(), String>| result.map(|()| ExitCode::SUCCESS);
    let result = match args.first().map(String::as_str) {
        Some("views") => done(views(&args[1..])),
        Some("sizes") => done(sizes(&args[1..])),
        Some("characterise") => done(characterise(&args[1..])),
        Some("size") => size(&args[1..]),
        Some("measure") => done(measure(&args[1..])),
        Some("help") | Some("--help") => {
            println!("{USAGE}");
            Ok(ExitCode::SUCCESS)
        }
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(code) => code,
        Err(message) => {
            eprintln!("hois: {message}");
            ExitCode::FAILURE
        }
    }
}
