use std::collections::{HashMap, HashSet};
use std::fmt;
use std::fs::{self, File};
use std::io::{BufRead, BufReader, ErrorKind};
use std::path::{Component, Path, PathBuf};

use crate::kit::{Constants, Kit, MosKind, KITS};

use super::MeasureError;

/// the deck that signoff ran in the run folder
pub const DECK: &str = "run.sp";
/// the transient that the stress bench writes after its run
pub const RAW: &str = "stress.raw";

/// One flattened MOS. Nodes are drain, gate, source and bulk as ngspice names them in
/// its raw file, none for ground.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub nodes: [Option<String>; 4],
}

const TERMINALS: [&str; 4] = ["drain", "gate", "source", "bulk"];

#[derive(Clone, Debug)]
struct Element {
    name: String,
    nodes: Vec<String>,
    /// subcircuit of an X instance, model of an M element
    target: String,
    at: String,
}

#[derive(Clone, Debug)]
struct Definition {
    ports: Vec<String>,
    elements: Vec<Element>,
    at: String,
}

/// The subcircuits and top-level instances of a run folder's deck and of the files it
/// includes from that folder. Names are lower case, as ngspice keeps them.
#[derive(Clone, Debug)]
pub struct Netlist {
    pub source: String,
    definitions: HashMap<String, Definition>,
    top: Vec<Element>,
    /// `.model` cards of MOS polarity, for M elements
    models: HashMap<String, MosKind>,
    globals: HashSet<String>,
}

struct Reader<'a> {
    folder: &'a Path,
    netlist: Netlist,
    open: Option<(String, Definition)>,
    reading: Vec<String>,
}

impl Netlist {
    /// Reads `run.sp` of a folder. Includes by absolute path, the kit's models and the
    /// project's files among them, are not read; relative ones must lie in the folder.
    pub fn read(folder: &Path) -> Result<Netlist, MeasureError> {
        let mut reader = Reader {
            folder,
            netlist: Netlist {
                source: folder.join(DECK).display().to_string(),
                definitions: HashMap::new(),
                top: Vec::new(),
                models: HashMap::new(),
                globals: HashSet::new(),
            },
            open: None,
            reading: Vec::new(),
        };
        reader.file(Path::new(DECK), true)?;
        if let Some((name, definition)) = reader.open {
            return Err(MeasureError(format!("{}: .subckt {name} has no .ends", definition.at)));
        }
        Ok(reader.netlist)
    }

    /// The kit whose MOS models the netlist instantiates.
    pub fn kit(&self) -> Result<Kit, MeasureError> {
        let mut devices: Vec<&str> = self
            .elements()
            .filter(|element| element.name.starts_with('m') || !self.definitions.contains_key(&element.target))
            .map(|element| element.target.as_str())
            .collect();
        devices.sort_unstable();
        devices.dedup();

        let mut found = Vec::new();
        for name in KITS {
            let kit = Kit::by_name(name).map_err(|e| MeasureError(e.to_string()))?;
            if devices.iter().any(|device| mos_model(&kit, device).is_some()) {
                found.push(kit);
            }
        }
        match found.len() {
            1 => Ok(found.pop().unwrap()),
            0 => Err(MeasureError(format!(
                "{}: the device models {} are of no kit, the kits are {}",
                self.source,
                if devices.is_empty() { "(none)".to_string() } else { devices.join(", ") },
                KITS.join(", ")
            ))),
            _ => {
                let names: Vec<&str> = found.iter().map(|kit| kit.name).collect();
                Err(MeasureError(format!("{}: the MOS are of more than one kit: {}", self.source, names.join(", "))))
            }
        }
    }

    fn elements(&self) -> impl Iterator<Item = &Element> {
        self.top.iter().chain(self.definitions.values().flat_map(|definition| &definition.elements))
    }

    /// Every MOS from the top level down, in netlist order.
    pub fn devices(&self, kit: &Kit) -> Result<Vec<Mos>, MeasureError> {
        let mut devices = Vec::new();
        let mut path = Vec::new();
        self.expand(kit, &self.top, "", &HashMap::new(), &mut path, &mut devices)?;
        if devices.is_empty() {
            return Err(MeasureError(format!("{}: no MOS of kit {} in the netlist", self.source, kit.name)));
        }
        Ok(devices)
    }

    fn expand(
        &self,
        kit: &Kit,
        elements: &[Element],
        prefix: &str,
        ports: &HashMap<&str, Option<String>>,
        path: &mut Vec<String>,
        devices: &mut Vec<Mos>,
    ) -> Result<(), MeasureError> {
        let net = |name: &str| -> Option<String> {
            if name == "0" || name == "gnd" {
                None
            } else if let Some(outer) = ports.get(name) {
                outer.clone()
            } else if self.globals.contains(name) {
                Some(name.to_string())
            } else {
                Some(format!("{prefix}{name}"))
            }
        };

        for element in elements {
            let name = format!("{prefix}{}", element.name);
            let error = |message: String| MeasureError(format!("{}: {name}: {message}", element.at));

            let kind = if element.name.starts_with('m') {
                let kind = mos_model(kit, &element.target).or_else(|| self.models.get(&element.target).copied());
                Some(kind.ok_or_else(|| {
                    error(format!(
                        "model {} is neither a MOS of kit {} nor an nmos or pmos .model",
                        element.target, kit.name
                    ))
                })?)
            } else {
                mos_model(kit, &element.target)
            };
            if let Some(kind) = kind {
                let nodes: [String; 4] = element.nodes.clone().try_into().map_err(|nodes: Vec<String>| {
                    error(format!("{} nodes, a MOS has four (drain, gate, source, bulk)", nodes.len()))
                })?;
                devices.push(Mos { name, kind, nodes: nodes.map(|node| net(&node)) });
                continue;
            }
            if element.target == kit.mim.model {
                continue;
            }

            let Some(definition) = self.definitions.get(&element.target) else {
                return Err(error(format!(
                    "subcircuit {} is not defined in {DECK} or the files it includes, and is no device of kit {}",
                    element.target, kit.name
                )));
            };
            if definition.ports.len() != element.nodes.len() {
                return Err(error(format!(
                    "{} nodes, subcircuit {} ({}) has {} ports",
                    element.nodes.len(),
                    element.target,
                    definition.at,
                    definition.ports.len()
                )));
            }
            if path.contains(&element.target) {
                return Err(error(format!("subcircuit {} contains itself", element.target)));
            }
            let inner: HashMap<&str, Option<String>> =
                definition.ports.iter().map(String::as_str).zip(element.nodes.iter().map(|node| net(node))).collect();
            path.push(element.target.clone());
            self.expand(kit, &definition.elements, &format!("{name}."), &inner, path, devices)?;
            path.pop();
        }
        Ok(())
    }
}

/// The kind of a kit's MOS subcircuit, or of a model whose name continues the
/// subcircuit's with `__`, as the M element inside it names its model.
fn mos_model(kit: &Kit, model: &str) -> Option<MosKind> {
    [&kit.nmos, &kit.pmos]
        .into_iter()
        .find(|device| {
            model == device.model || model.strip_prefix(device.model).is_some_and(|rest| rest.starts_with("__"))
        })
        .map(|device| device.kind)
}

impl Reader<'_> {
    fn file(&mut self, relative: &Path, deck: bool) -> Result<(), MeasureError> {
        let path = self.folder.join(relative);
        let shown = relative.display().to_string();
        if self.reading.contains(&shown) {
            return Err(MeasureError(format!(
                "{}: includes itself through {}",
                path.display(),
                self.reading.join(", ")
            )));
        }
        let text = fs::read_to_string(&path).map_err(|e| MeasureError(format!("{}: {e}", path.display())))?;
        self.reading.push(shown.clone());

        let mut control = false;
        for (number, line) in logical_lines(&text, deck) {
            let at = format!("{shown} line {number}");
            let tokens = tokens(&line);
            let Some(first) = tokens.first() else { continue };
            let card = first.to_lowercase();

            if control {
                control = card != ".endc";
                continue;
            }
            match card.as_str() {
                ".control" => control = true,
                ".end" => break,
                ".include" | ".inc" | ".incl" => {
                    let target = tokens.get(1).map(|t| t.trim_matches(|c| c == '"' || c == '\''));
                    let target = target.ok_or_else(|| MeasureError(format!("{at}: {card} without a file")))?;
                    let target = Path::new(target);
                    if target.is_absolute() {
                        continue;
                    }
                    if !target.components().all(|c| matches!(c, Component::Normal(_) | Component::CurDir)) {
                        return Err(MeasureError(format!(
                            "{at}: {} lies outside the run folder, only files in it are read",
                            target.display()
                        )));
                    }
                    let within: PathBuf = relative
                        .parent()
                        .unwrap_or(Path::new(""))
                        .join(target)
                        .components()
                        .filter(|c| matches!(c, Component::Normal(_)))
                        .collect();
                    self.file(&within, false).map_err(|e| MeasureError(format!("{at}: {e}")))?;
                }
                _ => self.card(&card, &tokens, at)?,
            }
        }

        self.reading.pop();
        Ok(())
    }

    fn card(&mut self, card: &str, tokens: &[String], at: String) -> Result<(), MeasureError> {
        let lower: Vec<String> = tokens.iter().map(|t| t.to_lowercase()).collect();
        let names_end = lower.iter().position(|t| t.contains('=') || t == "params:").unwrap_or(lower.len());

        match card {
            ".subckt" => {
                if let Some((name, definition)) = &self.open {
                    return Err(MeasureError(format!(
                        "{at}: .subckt inside .subckt {name} ({}) is not read",
                        definition.at
                    )));
                }
                let name = lower
                    .get(1)
                    .filter(|_| names_end > 1)
                    .ok_or_else(|| MeasureError(format!("{at}: .subckt without a name")))?;
                let ports = lower[2..names_end.max(2)].to_vec();
                self.open = Some((name.clone(), Definition { ports, elements: Vec::new(), at }));
            }
            ".ends" => {
                let (name, definition) =
                    self.open.take().ok_or_else(|| MeasureError(format!("{at}: .ends without .subckt")))?;
                if let Some(ended) = lower.get(1).filter(|ended| **ended != name) {
                    return Err(MeasureError(format!("{at}: .ends {ended} closes .subckt {name}")));
                }
                if let Some(earlier) = self.netlist.definitions.get(&name) {
                    return Err(MeasureError(format!(
                        "{}: .subckt {name} is defined again, first at {}",
                        definition.at, earlier.at
                    )));
                }
                self.netlist.definitions.insert(name, definition);
            }
            ".global" => self.netlist.globals.extend(lower[1..].iter().cloned()),
            ".model" => {
                let kind = lower.get(2).map(|t| t.split('(').next().unwrap_or(""));
                let kind = match kind {
                    Some("nmos") => MosKind::N,
                    Some("pmos") => MosKind::P,
                    _ => return Ok(()),
                };
                if let Some(name) = lower.get(1) {
                    self.netlist.models.insert(name.clone(), kind);
                }
            }
            _ if card.starts_with('x') => {
                if names_end < 2 {
                    return Err(MeasureError(format!("{at}: {card} names no subcircuit")));
                }
                let element = Element {
                    name: card.to_string(),
                    nodes: lower[1..names_end - 1].to_vec(),
                    target: lower[names_end - 1].clone(),
                    at,
                };
                self.push(element);
            }
            _ if card.starts_with('m') => {
                if names_end < 6 {
                    return Err(MeasureError(format!("{at}: {card} needs drain, gate, source, bulk and a model")));
                }
                let element =
                    Element { name: card.to_string(), nodes: lower[1..5].to_vec(), target: lower[5].clone(), at };
                self.push(element);
            }
            _ => {}
        }
        Ok(())
    }

    fn push(&mut self, element: Element) {
        match &mut self.open {
            Some((_, definition)) => definition.elements.push(element),
            None => self.netlist.top.push(element),
        }
    }
}

/// Lines with their `+` continuations joined and comments removed, numbered by their
/// first line. The first line of a deck is its title.
fn logical_lines(text: &str, deck: bool) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate().skip(usize::from(deck)) {
        let line = strip_comment(raw).trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            (Some(rest), None) => lines.push((index + 1, rest.to_string())),
            (None, _) => lines.push((index + 1, line.to_string())),
        }
    }
    lines
}

/// The line up to a `;` or to a `$` at the start or after white space.
fn strip_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (index, character) in line.char_indices() {
        if character == ';' || (character == '$' && previous.is_whitespace()) {
            return &line[..index];
        }
        previous = character;
    }
    line
}

/// White-space separated words, with braced expressions and quoted strings kept whole
/// and `name = value` joined into `name=value`.
fn tokens(line: &str) -> Vec<String> {
    let mut words: Vec<String> = Vec::new();
    let mut word = String::new();
    let mut depth = 0usize;
    let mut quote = None;
    for character in line.chars() {
        match (quote, character) {
            (Some(open), c) if c == open => quote = None,
            (Some(_), _) => {}
            (None, '"' | '\'') => quote = Some(character),
            (None, '{') => depth += 1,
            (None, '}') => depth = depth.saturating_sub(1),
            (None, c) if c.is_whitespace() && depth == 0 => {
                if !word.is_empty() {
                    words.push(std::mem::take(&mut word));
                }
                continue;
            }
            _ => {}
        }
        word.push(character);
    }
    if !word.is_empty() {
        words.push(word);
    }

    let mut joined: Vec<String> = Vec::new();
    let mut pending = false;
    for word in words {
        match joined.last_mut() {
            Some(last) if pending || word.starts_with('=') => last.push_str(&word),
            _ => joined.push(word),
        }
        pending = joined.last().is_some_and(|last| last.ends_with('='));
    }
    joined
}

/// Node voltages of an ngspice transient raw file, binary or ascii, real data only.
#[derive(Clone, Debug, PartialEq)]
pub struct Raw {
    pub source: String,
    pub time: Vec<f64>,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

struct Variable {
    name: String,
    voltage: bool,
}

/// A voltage's name as the netlist gives it: lower case, without `v(...)`.
fn node_name(name: &str) -> String {
    let name = name.to_lowercase();
    match name.strip_prefix("v(").and_then(|inner| inner.strip_suffix(')')) {
        Some(inner) => inner.to_string(),
        None => name,
    }
}

impl Raw {
    /// Reads time and the node voltages that `keep` accepts.
    pub fn read(path: &Path, keep: impl Fn(&str) -> bool) -> Result<Raw, MeasureError> {
        let file = File::open(path).map_err(|e| MeasureError(format!("{}: {e}", path.display())))?;
        Raw::from_reader(BufReader::new(file), &path.display().to_string(), keep)
    }

    pub fn parse(bytes: &[u8], source: &str, keep: impl Fn(&str) -> bool) -> Result<Raw, MeasureError> {
        Raw::from_reader(bytes, source, keep)
    }

    pub fn from_reader(
        mut input: impl BufRead,
        source: &str,
        keep: impl Fn(&str) -> bool,
    ) -> Result<Raw, MeasureError> {
        let error = |message: String| MeasureError(format!("{source}: {message}"));
        let mut line_number = 0;
        let mut next_line = |input: &mut dyn BufRead| -> Result<(usize, Option<String>), MeasureError> {
            let mut bytes = Vec::new();
            input.read_until(b'\n', &mut bytes).map_err(|e| error(e.to_string()))?;
            line_number += 1;
            if bytes.is_empty() {
                return Ok((line_number, None));
            }
            let text = String::from_utf8_lossy(&bytes);
            Ok((line_number, Some(text.trim_end_matches(['\n', '\r']).to_string())))
        };

        // header
        let mut flags = None;
        let mut count = None;
        let mut points = None;
        loop {
            let (number, line) = next_line(&mut input)?;
            let line = line.ok_or_else(|| error("ends before its Variables: list".into()))?;
            let garbled = || error(format!("line {number}: '{line}' is not a raw file's header"));
            let (key, value) = line.split_once(':').ok_or_else(garbled)?;
            let value = value.trim();
            let whole = |value: &str| value.parse::<usize>().map_err(|_| garbled());
            match key.trim().to_lowercase().as_str() {
                "title" | "date" | "command" | "plotname" => {}
                "flags" => flags = Some(value.to_lowercase()),
                "no. variables" => count = Some(whole(value)?),
                "no. points" => points = Some(whole(value)?),
                "variables" if value.is_empty() => break,
                "dimensions" => return Err(error("a multi-dimensional plot is not read".into())),
                _ => return Err(garbled()),
            }
        }
        match flags.as_deref() {
            Some("real") => {}
            Some(flags) if flags.contains("complex") => {
                return Err(error("complex data is not read, only Flags: real".into()))
            }
            Some(flags) => return Err(error(format!("Flags: {flags} is not read, only Flags: real"))),
            None => return Err(error("no Flags: line".into())),
        }
        let count = count.ok_or_else(|| error("no No. Variables: line".into()))?;
        let points = points.ok_or_else(|| error("no No. Points: line".into()))?;
        if count < 2 || points == 0 {
            return Err(error(format!("{count} variables and {points} points, nothing to measure")));
        }

        // variables
        let mut variables = Vec::with_capacity(count);
        let mut seen = HashSet::new();
        for index in 0..count {
            let (number, line) = next_line(&mut input)?;
            let line = line.ok_or_else(|| error(format!("ends inside its Variables: list at {index}")))?;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 3 || fields[0] != index.to_string() {
                return Err(error(format!("line {number}: '{line}' is not variable {index}")));
            }
            let (name, kind) = (fields[1], fields[2].to_lowercase());
            if index == 0 && kind != "time" {
                return Err(error(format!("the first variable is {name} of type {kind}, a transient's is time")));
            }
            let voltage = index > 0 && kind == "voltage";
            let name = if voltage { node_name(name) } else { name.to_lowercase() };
            if voltage && !seen.insert(name.clone()) {
                return Err(error(format!("node {name} is given twice")));
            }
            variables.push(Variable { name, voltage });
        }
        let kept: Vec<usize> =
            (1..count).filter(|&index| variables[index].voltage && keep(&variables[index].name)).collect();

        // data
        let marker = next_line(&mut input)?.1.unwrap_or_default();
        let mut time = Vec::with_capacity(points);
        let mut columns = vec![Vec::with_capacity(points); kept.len()];
        let mut store = |point: usize, values: &[f64]| -> Result<(), MeasureError> {
            for (slot, index) in std::iter::once(0).chain(kept.iter().copied()).enumerate() {
                let value = values[index];
                if !value.is_finite() {
                    return Err(error(format!("point {point}: {} is {value}", variables[index].name)));
                }
                if slot == 0 {
                    time.push(value);
                } else {
                    columns[slot - 1].push(value);
                }
            }
            Ok(())
        };
        match marker.trim() {
            "Binary:" => {
                let mut bytes = vec![0u8; 8 * count];
                let mut values = vec![0.0; count];
                for point in 0..points {
                    input.read_exact(&mut bytes).map_err(|e| match e.kind() {
                        ErrorKind::UnexpectedEof => {
                            error(format!("binary data truncated in point {point} of {points}"))
                        }
                        _ => error(e.to_string()),
                    })?;
                    for (value, chunk) in values.iter_mut().zip(bytes.chunks_exact(8)) {
                        *value = f64::from_le_bytes(chunk.try_into().unwrap());
                    }
                    store(point, &values)?;
                }
                let mut rest = Vec::new();
                input.read_to_end(&mut rest).map_err(|e| error(e.to_string()))?;
                if !rest.is_empty() {
                    return Err(error(format!("{} bytes after the last of {points} points", rest.len())));
                }
            }
            "Values:" => {
                let mut text = String::new();
                input.read_to_string(&mut text).map_err(|e| error(e.to_string()))?;
                let mut words = text.split_whitespace();
                let mut values = vec![0.0; count];
                for point in 0..points {
                    let short = || error(format!("ascii data truncated in point {point} of {points}"));
                    let index = words.next().ok_or_else(short)?;
                    if index != point.to_string() {
                        return Err(error(format!("point {point} is numbered '{index}'")));
                    }
                    for (value, variable) in values.iter_mut().zip(&variables) {
                        let word = words.next().ok_or_else(short)?;
                        *value = word
                            .parse()
                            .map_err(|_| error(format!("point {point}: {} '{word}' is not a number", variable.name)))?;
                    }
                    store(point, &values)?;
                }
                if words.next().is_some() {
                    return Err(error(format!("values after the last of {points} points")));
                }
            }
            other => return Err(error(format!("'{other}' after the variables, Binary: or Values: expected"))),
        }

        let names = kept.iter().map(|&index| variables[index].name.clone()).collect();
        Ok(Raw { source: source.to_string(), time, names, columns })
    }

    /// The voltage of a node named as in the netlist, any case, with or without `v(...)`.
    pub fn voltage(&self, node: &str) -> Option<&[f64]> {
        let node = node_name(node);
        self.names.iter().position(|name| *name == node).map(|index| self.columns[index].as_slice())
    }

    pub fn names(&self) -> &[String] {
        &self.names
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pair {
    GateSource,
    GateDrain,
    DrainSource,
    GateBulk,
}

impl Pair {
    pub fn name(self) -> &'static str {
        match self {
            Pair::GateSource => "vgs",
            Pair::GateDrain => "vgd",
            Pair::DrainSource => "vds",
            Pair::GateBulk => "vgb",
        }
    }
}

/// The largest voltage magnitude of one device and where it was.
#[derive(Clone, Debug, PartialEq)]
pub struct Peak {
    pub device: String,
    pub pair: Pair,
    /// s
    pub time: f64,
    /// V
    pub volts: f64,
}

impl fmt::Display for Peak {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} {} {:.4} V at {:.4} ns", self.device, self.pair.name(), self.volts, self.time * 1e9)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Stress {
    pub vmax_ratio: f64,
    pub worst: Peak,
    /// one a device, in netlist order
    pub peaks: Vec<Peak>,
}

/// Threshold magnitudes in V that tell an inverted channel.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub n: f64,
    pub p: f64,
}

impl Thresholds {
    /// `vth0` of each kind at the corner, at the shortest characterised length of that kind.
    pub fn of(constants: &Constants, corner: &str) -> Result<Thresholds, MeasureError> {
        let corners: Vec<&str> = constants.corner.iter().map(|c| c.name.as_str()).collect();
        let corner = constants
            .corner(corner)
            .map_err(|e| MeasureError(format!("kit {}: {e}, the corners are {}", constants.kit, corners.join(", "))))?;
        let shortest = |kind: MosKind| {
            corner
                .mos
                .iter()
                .filter(|mos| mos.kind == kind)
                .min_by(|a, b| a.length.total_cmp(&b.length))
                .map(|mos| mos.vth0.abs())
                .ok_or_else(|| {
                    MeasureError(format!("kit {} corner {}: no {kind:?} constants", constants.kit, corner.name))
                })
        };
        Ok(Thresholds { n: shortest(MosKind::N)?, p: shortest(MosKind::P)? })
    }
}

/// `vmax_ratio`: the largest |vgs|, |vgd| or |vds| of any MOS at any time point over `vdd`.
/// Gate to bulk |vgb| counts too, but only at points where the channel is not inverted.
/// An n device is inverted where its gate is above its source or its drain by more than
/// its threshold, max(vgs, vgd) > vth0, and a p device where its gate is below its
/// source or drain by more than its threshold, min(vgs, vgd) < -|vth0|. A bootstrapped
/// switch's gate sits at the input plus the supply in track, far above its bulk by
/// design, while the oxide sees only gate to channel.
pub fn measure(devices: &[Mos], raw: &Raw, thresholds: Thresholds, vdd: f64) -> Result<Stress, MeasureError> {
    if !(vdd > 0.0 && vdd.is_finite()) {
        return Err(MeasureError(format!("supply {vdd} V, a positive voltage is required")));
    }
    if devices.is_empty() {
        return Err(MeasureError("no MOS to measure".into()));
    }

    let mut peaks = Vec::with_capacity(devices.len());
    for device in devices {
        let mut columns: [Option<&[f64]>; 4] = [None; 4];
        for ((column, node), terminal) in columns.iter_mut().zip(&device.nodes).zip(TERMINALS) {
            if let Some(node) = node {
                let found = raw.voltage(node).ok_or_else(|| {
                    MeasureError(format!(
                        "{}: {}: its {terminal} node {node} is not in the file",
                        raw.source, device.name
                    ))
                })?;
                *column = Some(found);
            }
        }

        let mut peak = Peak { device: device.name.clone(), pair: Pair::GateSource, time: raw.time[0], volts: -1.0 };
        for (index, &time) in raw.time.iter().enumerate() {
            let [drain, gate, source, bulk] = columns.map(|column| column.map_or(0.0, |values| values[index]));
            let (vgs, vgd) = (gate - source, gate - drain);
            let inverted = match device.kind {
                MosKind::N => vgs.max(vgd) > thresholds.n,
                MosKind::P => vgs.min(vgd) < -thresholds.p,
            };
            let candidates = [
                (Pair::GateSource, Some(vgs)),
                (Pair::GateDrain, Some(vgd)),
                (Pair::DrainSource, Some(drain - source)),
                (Pair::GateBulk, (!inverted).then_some(gate - bulk)),
            ];
            for (pair, volts) in candidates {
                let Some(volts) = volts else { continue };
                if volts.abs() > peak.volts {
                    peak = Peak { device: device.name.clone(), pair, time, volts: volts.abs() };
                }
            }
        }
        peaks.push(peak);
    }

    let worst = peaks.iter().fold(&peaks[0], |worst, peak| if peak.volts > worst.volts { peak } else { worst }).clone();
    Ok(Stress { vmax_ratio: worst.volts / vdd, worst, peaks })
}

/// The kit that a run folder's netlist is drawn in, from its MOS models.
pub fn folder_kit(folder: &Path) -> Result<Kit, MeasureError> {
    Netlist::read(folder)?.kit()
}

/// Measures `stress.raw` of a run folder on the MOS of its `run.sp`.
pub fn read_folder(folder: &Path, kit: &Kit, corner: &str, vdd: f64) -> Result<Stress, MeasureError> {
    let constants = Constants::built_in(kit).map_err(|e| MeasureError(e.to_string()))?;
    let thresholds = Thresholds::of(&constants, corner)?;
    let devices = Netlist::read(folder)?.devices(kit)?;
    let wanted: HashSet<&str> =
        devices.iter().flat_map(|device| device.nodes.iter().flatten()).map(String::as_str).collect();
    let raw = Raw::read(&folder.join(RAW), |name| wanted.contains(name))?;
    measure(&devices, &raw, thresholds, vdd)
}
