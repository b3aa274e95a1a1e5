use std::fmt;
use std::path::Path;

use toml::value::{Table, Value};

/// Processes Hois targets.
pub const KIT_NAMES: [&str; 2] = ["sky130", "sg13g2"];

/// A track/hold specification, in SI base units (Hz, V, ohm, F) with temperatures in °C.
///
/// In the file, a value with a unit is a string of a number, an optional SI prefix
/// (a, f, p, n, u, µ, m, k, M, G, T) and a unit: `S/s` or `Hz` for the sample rate,
/// `V` for voltages, `ohm` or `Ω` for resistance, `F` for capacitance, and `C` or `°C`
/// for temperature, which takes no prefix. The space before the prefix is optional.
/// The duty is a fraction (`0.5`) or a percentage (`"50 %"`). The input range is the
/// differential peak-to-peak range.
#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub name: String,
    pub sample_rate: f64,
    pub duty: f64,
    pub input_range: f64,
    pub source_resistance: f64,
    pub load_capacitance: f64,
    pub temperature: Range,
    pub kits: Vec<KitConditions>,
    pub rows: Vec<Row>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub min: f64,
    pub typical: f64,
    pub max: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct KitConditions {
    pub kit: String,
    pub supply: Range,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub limit: Limit,
    pub unit: String,
    /// a goal, not binding
    pub stretch: bool,
    /// the project's own row, not the specification's
    pub own: bool,
    /// mismatch samples, where the row is judged over them
    pub samples: Option<u32>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Limit {
    Min(f64),
    Max(f64),
}

impl Limit {
    pub fn value(&self) -> f64 {
        match *self {
            Limit::Min(value) | Limit::Max(value) => value,
        }
    }

    /// Whether `figure` meets the limit, which is inclusive.
    pub fn met(&self, figure: f64) -> bool {
        match *self {
            Limit::Min(min) => figure >= min,
            Limit::Max(max) => figure <= max,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct SpecError(pub String);

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for SpecError {}

impl Spec {
    pub fn parse(text: &str) -> Result<Spec, SpecError> {
        let root: Value = text.parse().map_err(|e| SpecError(format!("not a valid TOML file: {e}")))?;
        let mut fields = Fields::new(String::new(), &root)?;

        let name = fields.string("name")?;
        let sample_rate = fields.quantity("sample_rate", Quantity::Rate)?;
        let duty = fields.duty("duty")?;
        let input_range = fields.quantity("input_range", Quantity::Voltage)?;
        let source_resistance = fields.quantity("source_resistance", Quantity::Resistance)?;
        let load_capacitance = fields.quantity("load_capacitance", Quantity::Capacitance)?;
        let temperature = fields.range("temperature", Quantity::Temperature)?;
        let kits = fields.tables("kit")?.iter().enumerate().map(|(index, value)| kit(index, value)).collect::<Result<Vec<_>, _>>()?;
        let rows = fields.tables("row")?.iter().enumerate().map(|(index, value)| row(index, value)).collect::<Result<Vec<_>, _>>()?;
        fields.finish()?;

        let spec = Spec { name, sample_rate, duty, input_range, source_resistance, load_capacitance, temperature, kits, rows };
        spec.check()?;
        Ok(spec)
    }

    pub fn read(path: &Path) -> Result<Spec, SpecError> {
        let text = std::fs::read_to_string(path).map_err(|e| SpecError(format!("{}: {e}", path.display())))?;
        Spec::parse(&text).map_err(|e| SpecError(format!("{}: {e}", path.display())))
    }

    pub fn supply(&self, kit: &str) -> Result<&Range, SpecError> {
        self.kits
            .iter()
            .find(|conditions| conditions.kit == kit)
            .map(|conditions| &conditions.supply)
            .ok_or_else(|| SpecError(format!("spec {} gives no supply for kit \"{kit}\" (it lists {})", self.name, self.kit_list())))
    }

    pub fn row(&self, name: &str) -> Result<&Row, SpecError> {
        self.rows
            .iter()
            .find(|row| row.name == name)
            .ok_or_else(|| SpecError(format!("spec {} has no row \"{name}\"", self.name)))
    }

    fn kit_list(&self) -> String {
        self.kits.iter().map(|conditions| conditions.kit.as_str()).collect::<Vec<_>>().join(", ")
    }

    fn check(&self) -> Result<(), SpecError> {
        let fail = |message: String| Err(SpecError(message));

        if self.name.trim().is_empty() {
            return fail("name: must not be empty".into());
        }
        if self.sample_rate <= 0.0 {
            return fail(format!("sample_rate: must be positive, found {:e} Hz", self.sample_rate));
        }
        if self.duty <= 0.0 || self.duty >= 1.0 {
            return fail(format!("duty: must lie strictly between 0 and 1, found {}", self.duty));
        }
        if self.source_resistance <= 0.0 {
            return fail(format!("source_resistance: must be positive, found {} ohm", self.source_resistance));
        }
        if self.load_capacitance <= 0.0 {
            return fail(format!("load_capacitance: must be positive, found {:e} F", self.load_capacitance));
        }
        if self.temperature.min < -273.15 {
            return fail(format!("temperature: min {} C is below absolute zero", self.temperature.min));
        }

        // kits
        if self.kits.is_empty() {
            return fail("kit: no kit is listed".into());
        }
        for (index, conditions) in self.kits.iter().enumerate() {
            if self.kits[..index].iter().any(|earlier| earlier.kit == conditions.kit) {
                return fail(format!("kit[{}]: listed twice", conditions.kit));
            }
            if conditions.supply.min <= 0.0 {
                return fail(format!("kit[{}].supply: min must be positive, found {} V", conditions.kit, conditions.supply.min));
            }
        }

        // input range against the lowest supply
        if self.input_range <= 0.0 {
            return fail(format!("input_range: must be positive, found {} V", self.input_range));
        }
        let swing = self.input_range / 2.0;
        let lowest = self.kits.iter().min_by(|a, b| a.supply.min.total_cmp(&b.supply.min)).unwrap();
        // a relative allowance, so that a swing written exactly at the supply with a prefix still passes
        if swing > lowest.supply.min * (1.0 + 1e-12) {
            return fail(format!(
                "input_range: {} V differential swings {} V on each side, wider than the {} V lowest supply of kit {}",
                self.input_range, swing, lowest.supply.min, lowest.kit
            ));
        }

        // rows
        if self.rows.is_empty() {
            return fail("row: no row is listed".into());
        }
        for (index, row) in self.rows.iter().enumerate() {
            if self.rows[..index].iter().any(|earlier| earlier.name == row.name) {
                return fail(format!("row[{}]: listed twice", row.name));
            }
        }
        Ok(())
    }
}

fn kit(index: usize, value: &Value) -> Result<KitConditions, SpecError> {
    let mut fields = Fields::new(format!("kit[{index}]"), value)?;
    let name = fields.string("name")?;
    if !KIT_NAMES.contains(&name.as_str()) {
        return Err(SpecError(format!("kit[{index}].name: unknown kit \"{name}\", Hois targets {}", KIT_NAMES.join(" and "))));
    }

    fields.path = format!("kit[{name}]");
    let supply = fields.range("supply", Quantity::Voltage)?;
    fields.finish()?;
    Ok(KitConditions { kit: name, supply })
}

fn row(index: usize, value: &Value) -> Result<Row, SpecError> {
    let mut fields = Fields::new(format!("row[{index}]"), value)?;
    let name = fields.string("name")?;
    if name.trim().is_empty() {
        return Err(SpecError(format!("row[{index}].name: must not be empty")));
    }

    fields.path = format!("row[{name}]");
    let figure = fields.string("figure")?;
    let min = fields.optional_number("min")?;
    let max = fields.optional_number("max")?;
    let limit = match (min, max) {
        (Some(min), None) => Limit::Min(min),
        (None, Some(max)) => Limit::Max(max),
        (Some(_), Some(_)) => return Err(SpecError(format!("row[{name}]: gives both min and max, a row takes exactly one"))),
        (None, None) => return Err(SpecError(format!("row[{name}]: gives neither min nor max"))),
    };
    let unit = fields.string("unit")?;
    let stretch = fields.optional_boolean("stretch")?.unwrap_or(false);
    let own = fields.optional_boolean("own")?.unwrap_or(false);
    let samples = fields.optional_samples("samples")?;
    fields.finish()?;
    Ok(Row { name, figure, limit, unit, stretch, own, samples })
}

#[derive(Clone, Copy)]
enum Quantity {
    Rate,
    Voltage,
    Resistance,
    Capacitance,
    Temperature,
}

impl Quantity {
    fn units(self) -> &'static [&'static str] {
        match self {
            Quantity::Rate => &["S/s", "Hz"],
            Quantity::Voltage => &["V"],
            Quantity::Resistance => &["ohm", "Ω"],
            Quantity::Capacitance => &["F"],
            Quantity::Temperature => &["C", "°C"],
        }
    }

    fn described(self) -> &'static str {
        match self {
            Quantity::Rate => "a rate",
            Quantity::Voltage => "a voltage",
            Quantity::Resistance => "a resistance",
            Quantity::Capacitance => "a capacitance",
            Quantity::Temperature => "a temperature",
        }
    }

    fn example(self) -> &'static str {
        match self {
            Quantity::Rate => "250 MS/s",
            Quantity::Voltage => "1.8 V",
            Quantity::Resistance => "25 ohm",
            Quantity::Capacitance => "200 fF",
            Quantity::Temperature => "-40 C",
        }
    }

    fn prefixed(self) -> bool {
        !matches!(self, Quantity::Temperature)
    }

    fn expected(self) -> String {
        let units = self.units().join(" or ");
        if self.prefixed() {
            format!("{units} with an optional SI prefix, as in \"{}\"", self.example())
        } else {
            format!("{units} without a prefix, as in \"{}\"", self.example())
        }
    }
}

const PREFIXES: [(&str, i32); 12] =
    [("", 0), ("a", -18), ("f", -15), ("p", -12), ("n", -9), ("u", -6), ("µ", -6), ("m", -3), ("k", 3), ("M", 6), ("G", 9), ("T", 12)];

/// Splits "200 fF" into its value in base units, or says what is wrong with it.
fn quantity(text: &str, kind: Quantity) -> Result<f64, String> {
    let text = text.trim();
    let run = text.find(|c: char| !(c.is_ascii_digit() || "+-.eE".contains(c))).unwrap_or(text.len());
    let number = (1..=run).rev().map(|end| &text[..end]).find(|candidate| candidate.parse::<f64>().is_ok());
    let Some(number) = number else {
        return Err(format!("\"{text}\" does not start with a number, expected {}", kind.expected()));
    };
    let unit = text[number.len()..].trim_start();

    let exponent = kind
        .units()
        .iter()
        .filter_map(|base| unit.strip_suffix(base))
        .find_map(|prefix| PREFIXES.iter().find(|(name, _)| *name == prefix).map(|(_, exponent)| *exponent))
        .filter(|&exponent| exponent == 0 || kind.prefixed());
    let Some(exponent) = exponent else {
        return Err(format!("unit \"{unit}\" is not {}, expected {}", kind.described(), kind.expected()));
    };

    // scale in decimal, so that "200 fF" reads as the nearest double to 2e-13
    let (mantissa, written) = match number.find(['e', 'E']) {
        Some(at) => (&number[..at], number[at + 1..].parse::<i32>().map_err(|e| format!("\"{text}\": {e}"))?),
        None => (number, 0),
    };
    let value: f64 = format!("{mantissa}e{}", written + exponent).parse().map_err(|e| format!("\"{text}\": {e}"))?;
    if !value.is_finite() {
        return Err(format!("\"{text}\" is out of range"));
    }
    Ok(value)
}

fn type_name(value: &Value) -> &'static str {
    match value {
        Value::String(_) => "a string",
        Value::Integer(_) => "an integer",
        Value::Float(_) => "a float",
        Value::Boolean(_) => "a boolean",
        Value::Datetime(_) => "a date",
        Value::Array(_) => "an array",
        Value::Table(_) => "a table",
    }
}

/// Keys of one table, read once each, so that what is left over can be refused.
struct Fields<'a> {
    path: String,
    table: &'a Table,
    used: Vec<String>,
}

impl<'a> Fields<'a> {
    fn new(path: String, value: &'a Value) -> Result<Fields<'a>, SpecError> {
        match value {
            Value::Table(table) => Ok(Fields { path, table, used: Vec::new() }),
            other => Err(SpecError(format!("{path}: expected a table, found {}", type_name(other)))),
        }
    }

    fn field(&self, key: &str) -> String {
        if self.path.is_empty() {
            key.to_string()
        } else {
            format!("{}.{key}", self.path)
        }
    }

    fn error(&self, key: &str, message: impl fmt::Display) -> SpecError {
        SpecError(format!("{}: {message}", self.field(key)))
    }

    fn optional(&mut self, key: &str) -> Option<&'a Value> {
        self.used.push(key.to_string());
        self.table.get(key)
    }

    fn required(&mut self, key: &str) -> Result<&'a Value, SpecError> {
        self.optional(key).ok_or_else(|| self.error(key, "missing"))
    }

    fn string(&mut self, key: &str) -> Result<String, SpecError> {
        match self.required(key)? {
            Value::String(text) => Ok(text.clone()),
            other => Err(self.error(key, format!("expected a string, found {}", type_name(other)))),
        }
    }

    fn quantity(&mut self, key: &str, kind: Quantity) -> Result<f64, SpecError> {
        match self.required(key)? {
            Value::String(text) => quantity(text, kind).map_err(|message| self.error(key, message)),
            other => Err(self.error(key, format!("expected a string such as \"{}\", found {}", kind.example(), type_name(other)))),
        }
    }

    fn duty(&mut self, key: &str) -> Result<f64, SpecError> {
        let value = match self.required(key)? {
            Value::Float(value) => *value,
            Value::Integer(value) => *value as f64,
            Value::String(text) => {
                let number = text.trim().strip_suffix('%').map(str::trim_end);
                let Some(Ok(percent)) = number.map(str::parse::<f64>) else {
                    return Err(self.error(key, format!("\"{text}\" is not a percentage such as \"50 %\"")));
                };
                percent / 100.0
            }
            other => {
                return Err(self.error(key, format!("expected a fraction such as 0.5 or a percentage such as \"50 %\", found {}", type_name(other))))
            }
        };
        if value.is_nan() {
            return Err(self.error(key, "not a number"));
        }
        Ok(value)
    }

    fn range(&mut self, key: &str, kind: Quantity) -> Result<Range, SpecError> {
        let field = self.field(key);
        let mut fields = Fields::new(field.clone(), self.required(key)?)?;
        let min = fields.quantity("min", kind)?;
        let typical = fields.quantity("typical", kind)?;
        let max = fields.quantity("max", kind)?;
        fields.finish()?;

        let unit = kind.units()[0];
        if min > typical {
            return Err(SpecError(format!("{field}: min {min} {unit} is above typical {typical} {unit}")));
        }
        if typical > max {
            return Err(SpecError(format!("{field}: typical {typical} {unit} is above max {max} {unit}")));
        }
        Ok(Range { min, typical, max })
    }

    fn tables(&mut self, key: &str) -> Result<&'a [Value], SpecError> {
        match self.required(key)? {
            Value::Array(items) => Ok(items),
            other => Err(self.error(key, format!("expected an array of tables ([[{key}]]), found {}", type_name(other)))),
        }
    }

    fn optional_number(&mut self, key: &str) -> Result<Option<f64>, SpecError> {
        match self.optional(key) {
            None => Ok(None),
            Some(Value::Integer(value)) => Ok(Some(*value as f64)),
            Some(Value::Float(value)) if value.is_finite() => Ok(Some(*value)),
            Some(Value::Float(value)) => Err(self.error(key, format!("{value} is not a finite number"))),
            Some(other) => Err(self.error(key, format!("expected a number, found {}", type_name(other)))),
        }
    }

    fn optional_boolean(&mut self, key: &str) -> Result<Option<bool>, SpecError> {
        match self.optional(key) {
            None => Ok(None),
            Some(Value::Boolean(value)) => Ok(Some(*value)),
            Some(other) => Err(self.error(key, format!("expected true or false, found {}", type_name(other)))),
        }
    }

    fn optional_samples(&mut self, key: &str) -> Result<Option<u32>, SpecError> {
        match self.optional(key) {
            None => Ok(None),
            Some(Value::Integer(value)) if *value > 0 && *value <= u32::MAX as i64 => Ok(Some(*value as u32)),
            Some(Value::Integer(value)) => Err(self.error(key, format!("must be a positive count, found {value}"))),
            Some(other) => Err(self.error(key, format!("expected a count, found {}", type_name(other)))),
        }
    }

    fn finish(self) -> Result<(), SpecError> {
        match self.table.keys().find(|key| !self.used.contains(key)) {
            Some(key) => Err(self.error(key, "unknown key")),
            None => Ok(()),
        }
    }
}
