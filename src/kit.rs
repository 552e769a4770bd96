// Kit reader

use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};

use nom::branch::alt;
use nom::bytes::complete::{tag, tag_no_case, take_till, take_till1, take_until, take_while1};
use nom::character::complete::{alpha0, char, line_ending, multispace1, not_line_ending, one_of, space0, space1};
use nom::combinator::{all_consuming, eof, map, opt, recognize, value};
use nom::multi::{many0, many0_count, many1, separated_list0};
use nom::number::complete::double;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};
use sha2::{Digest, Sha256};

use crate::error::{Error, Result, at};

pub const KIT_NAME: &str = "ihp-sg13g2";
pub const LV_MOS_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];

#[derive(Debug, Clone, PartialEq)]
pub struct KitPaths {
    pub root: PathBuf,
    pub typical_liberty: PathBuf,
    pub corner_lib: PathBuf,
    pub spice: PathBuf,
    pub cdl: PathBuf,
    pub lef: PathBuf,
    pub spiceinit: PathBuf,
    pub models_dir: PathBuf,
    pub osdi_dir: PathBuf,
}

/// Folder of the compiled device models that the kit's .spiceinit loads
pub fn osdi_dir(pdk_root: &Path) -> PathBuf {
    pdk_root.join(KIT_NAME).join("libs.tech/ngspice/osdi")
}

impl KitPaths {
    pub fn locate(pdk_root: &Path, kit: &str) -> Result<KitPaths> {
        if kit != KIT_NAME {
            crate::fail!("kit `{kit}` is not supported (only {KIT_NAME} is)");
        }
        let root = pdk_root.join(kit);
        if !root.is_dir() {
            crate::fail!("{}: kit directory not found", root.display());
        }

        let stdcell = root.join("libs.ref/sg13g2_stdcell");
        let ngspice = root.join("libs.tech/ngspice");
        let paths = KitPaths {
            typical_liberty: stdcell.join("lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
            corner_lib: ngspice.join("models/cornerMOSlv.lib"),
            spice: stdcell.join("spice/sg13g2_stdcell.spice"),
            cdl: stdcell.join("cdl/sg13g2_stdcell.cdl"),
            lef: stdcell.join("lef/sg13g2_stdcell.lef"),
            spiceinit: ngspice.join(".spiceinit"),
            models_dir: ngspice.join("models"),
            osdi_dir: osdi_dir(pdk_root),
            root,
        };

        // check every piece is present
        for file in [&paths.typical_liberty, &paths.corner_lib, &paths.spice, &paths.cdl, &paths.lef, &paths.spiceinit] {
            if !file.is_file() {
                crate::fail!("{}: file missing from the kit", file.display());
            }
        }
        for folder in [&paths.models_dir, &paths.osdi_dir] {
            if !folder.is_dir() {
                crate::fail!("{}: model directory missing from the kit", folder.display());
            }
        }
        Ok(paths)
    }
}

fn read_text(path: &Path) -> Result<String> {
    at(path, fs::read_to_string(path))
}

fn line_at(text: &str, rest: &str) -> usize {
    let offset = text.len() - rest.len();
    text[..offset].bytes().filter(|&b| b == b'\n').count() + 1
}

fn parse_number(text: &str) -> Option<f64> {
    let parsed: IResult<&str, f64> = all_consuming(double).parse(text);
    parsed.ok().map(|(_, number)| number).filter(|number| number.is_finite())
}

// Liberty header

#[derive(Debug, Clone, PartialEq)]
pub struct LibertyHeader {
    pub library_name: String,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

enum Statement {
    Simple(String),
    Complex(Vec<String>),
    Group,
}

fn liberty_gap(input: &str) -> IResult<&str, ()> {
    let comment = recognize((tag("/*"), take_until("*/"), tag("*/")));
    let continuation = recognize((char('\\'), space0, line_ending));
    value((), many0_count(alt((multispace1, comment, continuation)))).parse(input)
}

fn skip_gap(input: &str) -> &str {
    liberty_gap(input).map(|(rest, _)| rest).unwrap_or(input)
}

fn liberty_ident(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.').parse(input)
}

fn liberty_value(input: &str) -> IResult<&str, String> {
    let quoted = map(delimited(char('"'), take_till(|c| c == '"'), char('"')), |text: &str| text.replace("\\\r\n", "").replace("\\\n", ""));
    let bare = map(take_while1(|c: char| !c.is_whitespace() && !"\";,(){}\\".contains(c)), String::from);
    alt((quoted, bare)).parse(input)
}

fn liberty_statement(input: &str) -> IResult<&str, (&str, Statement)> {
    let simple = map(delimited((char(':'), liberty_gap), liberty_value, (liberty_gap, char(';'))), Statement::Simple);
    let arguments = delimited(
        (char('('), liberty_gap),
        separated_list0((liberty_gap, char(','), liberty_gap), liberty_value),
        (liberty_gap, char(')')),
    );
    let complex = map((arguments, liberty_gap, one_of(";{")), |(values, _, end)| match end {
        ';' => Statement::Complex(values),
        _ => Statement::Group,
    });
    map((liberty_ident, liberty_gap, alt((simple, complex))), |(name, _, statement)| (name, statement)).parse(input)
}

fn library_open(input: &str) -> IResult<&str, String> {
    let name = delimited((char('('), liberty_gap), liberty_value, (liberty_gap, char(')')));
    delimited((tag("library"), liberty_gap), name, (liberty_gap, char('{'))).parse(input)
}

struct HeaderAttributes<'a> {
    file: String,
    found: HashMap<&'a str, (usize, Statement)>,
}

impl HeaderAttributes<'_> {
    fn simple(&self, name: &str) -> Result<(&str, usize)> {
        match self.found.get(name) {
            Some((line, Statement::Simple(text))) => Ok((text, *line)),
            Some((line, _)) => crate::fail!("{}:{line}: `{name}` must be a simple attribute (name : value ;)", self.file),
            None => crate::fail!("{}: library header has no `{name}` attribute", self.file),
        }
    }

    fn text(&self, name: &str) -> Result<String> {
        let (text, line) = self.simple(name)?;
        if text.is_empty() {
            crate::fail!("{}:{line}: `{name}` is empty", self.file);
        }
        Ok(text.to_string())
    }

    fn number(&self, name: &str) -> Result<f64> {
        let (text, line) = self.simple(name)?;
        match parse_number(text) {
            Some(number) => Ok(number),
            None => crate::fail!("{}:{line}: `{name}` is not a number (`{text}`)", self.file),
        }
    }

    fn load_unit(&self, name: &str) -> Result<(f64, String)> {
        let (values, line) = match self.found.get(name) {
            Some((line, Statement::Complex(values))) => (values, *line),
            Some((line, _)) => crate::fail!("{}:{line}: `{name}` must be a complex attribute ({name} (1,pf) ;)", self.file),
            None => crate::fail!("{}: library header has no `{name}` attribute", self.file),
        };
        let [scale, unit] = values.as_slice() else {
            crate::fail!("{}:{line}: `{name}` needs a scale and a unit", self.file);
        };
        let Some(scale) = parse_number(scale).filter(|scale| *scale > 0.0) else {
            crate::fail!("{}:{line}: `{name}` scale `{scale}` is not a positive number", self.file);
        };
        // Refuse other load units because the decks write every load in pF
        if scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
            crate::fail!("{}:{line}: `{name}` is ({},{unit}); only (1,pf) is supported", self.file, values[0]);
        }
        Ok((scale, "pf".to_string()))
    }

    fn percentage(&self, name: &str) -> Result<f64> {
        let number = self.number(name)?;
        let (text, line) = self.simple(name)?;
        // Refuse 0 and 100 % as well, because a rail-to-rail ramp never crosses them in finite time.
        if !(number > 0.0 && number < 100.0) {
            crate::fail!("{}:{line}: `{name}` is {text}; a threshold must lie strictly between 0 and 100 %", self.file);
        }
        Ok(number)
    }

    fn slew_thresholds(&self, lower: &str, upper: &str) -> Result<(f64, f64)> {
        let (low, high) = (self.percentage(lower)?, self.percentage(upper)?);
        if low >= high {
            let (low_text, line) = self.simple(lower)?;
            let (high_text, upper_line) = self.simple(upper)?;
            crate::fail!("{}:{line}: `{lower}` is {low_text}, not below `{upper}` ({high_text}, line {upper_line})", self.file);
        }
        Ok((low, high))
    }

    fn supply(&self, name: &str, card: &CardLimits) -> Result<f64> {
        let volts = self.number(name)?;
        let (text, line) = self.simple(name)?;
        if volts <= 0.0 {
            crate::fail!("{}:{line}: `{name}` is {text}; the nominal supply must be positive", self.file);
        }
        if volts > card.max_vds {
            crate::fail!(
                "{}:{line}: `{name}` is {text} V, above the {} V maximum drain-source voltage of the lv MOS model card",
                self.file,
                card.max_vds
            );
        }
        Ok(volts)
    }

    /// A unit the decks and tables assume (1ns, 1V); any other value is refused.
    fn fixed_unit(&self, name: &str, expected: &str) -> Result<String> {
        let (text, line) = self.simple(name)?;
        if text != expected {
            crate::fail!("{}:{line}: `{name}` is \"{text}\"; only \"{expected}\" is supported", self.file);
        }
        Ok(text.to_string())
    }
}

/// The card must be read first, because `nom_voltage` is checked against its max_vds.
pub fn read_liberty_header(path: &Path, card: &CardLimits) -> Result<LibertyHeader> {
    let text = read_text(path)?;
    let file = path.display().to_string();

    // open the library group
    let mut rest = skip_gap(&text);
    let library_name = match library_open(rest) {
        Ok((after, name)) => {
            rest = after;
            name
        }
        Err(_) => crate::fail!("{file}:{}: expected `library (name) {{`", line_at(&text, rest)),
    };

    // collect attributes up to the first group
    let mut found: HashMap<&str, (usize, Statement)> = HashMap::new();
    loop {
        rest = skip_gap(rest);
        let line = line_at(&text, rest);
        if rest.starts_with("/*") {
            crate::fail!("{file}:{line}: comment is never closed");
        }
        if rest.is_empty() {
            crate::fail!("{file}:{line}: file ends inside the library header");
        }
        if rest.starts_with('}') {
            break;
        }
        let (after, (name, statement)) = match liberty_statement(rest) {
            Ok(parsed) => parsed,
            Err(_) if !rest.contains([';', '{', '}']) => {
                crate::fail!("{file}:{line}: file ends inside the library header (statement cut short)")
            }
            Err(_) => crate::fail!("{file}:{line}: garbled attribute `{}`", rest.lines().next().unwrap_or("").trim()),
        };
        if let Statement::Group = statement {
            break;
        }
        if let Some((first, _)) = found.get(name) {
            crate::fail!("{file}:{line}: `{name}` repeats the attribute from line {first}");
        }
        found.insert(name, (line, statement));
        rest = after;
    }

    let attributes = HeaderAttributes { file, found };
    let nom_voltage = attributes.supply("nom_voltage", card)?;
    let (slew_lower_threshold_pct_rise, slew_upper_threshold_pct_rise) =
        attributes.slew_thresholds("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")?;
    let (slew_lower_threshold_pct_fall, slew_upper_threshold_pct_fall) =
        attributes.slew_thresholds("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")?;
    Ok(LibertyHeader {
        library_name,
        nom_voltage,
        nom_temperature: attributes.number("nom_temperature")?,
        nom_process: attributes.number("nom_process")?,
        time_unit: attributes.fixed_unit("time_unit", "1ns")?,
        voltage_unit: attributes.fixed_unit("voltage_unit", "1V")?,
        current_unit: attributes.text("current_unit")?,
        leakage_power_unit: attributes.text("leakage_power_unit")?,
        pulling_resistance_unit: attributes.text("pulling_resistance_unit")?,
        capacitive_load_unit: attributes.load_unit("capacitive_load_unit")?,
        input_threshold_pct_rise: attributes.percentage("input_threshold_pct_rise")?,
        input_threshold_pct_fall: attributes.percentage("input_threshold_pct_fall")?,
        output_threshold_pct_rise: attributes.percentage("output_threshold_pct_rise")?,
        output_threshold_pct_fall: attributes.percentage("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise,
        slew_upper_threshold_pct_rise,
        slew_lower_threshold_pct_fall,
        slew_upper_threshold_pct_fall,
        slew_derate_from_library: attributes.number("slew_derate_from_library")?,
    })
}

/// Simple attributes of one named group of a Liberty file, such as `input_voltage (NAME) { vil : 0.5; }`,
/// as (value text, line). The group must appear once and hold simple attributes only, each once.
pub fn read_simple_group(text: &str, source: &str, group: &str, name: &str) -> Result<HashMap<String, (String, usize)>> {
    let head = format!("{group} ({name})");
    let starts: Vec<usize> = text.match_indices(&head).map(|(i, _)| i).collect();
    let start = match starts.as_slice() {
        [one] => *one,
        [] => crate::fail!("{source}: no {head} group"),
        [_, second, ..] => crate::fail!("{source}:{}: {head} appears again", line_at(text, &text[*second..])),
    };
    let mut rest = skip_gap(&text[start + head.len()..]);
    let Some(after) = rest.strip_prefix('{') else {
        crate::fail!("{source}:{}: {head} does not open a group", line_at(text, rest));
    };
    rest = after;
    let mut found = HashMap::new();
    loop {
        rest = skip_gap(rest);
        let line = line_at(text, rest);
        if rest.is_empty() {
            crate::fail!("{source}:{line}: file ends inside {head}");
        }
        if let Some(after) = rest.strip_prefix('}') {
            let _ = after;
            break;
        }
        let (after, (attribute, statement)) = liberty_statement(rest)
            .map_err(|_| Error(format!("{source}:{line}: garbled attribute `{}` in {head}", rest.lines().next().unwrap_or("").trim())))?;
        let Statement::Simple(value) = statement else {
            crate::fail!("{source}:{line}: `{attribute}` in {head} is not a simple attribute");
        };
        if let Some((_, first)) = found.get(attribute) {
            crate::fail!("{source}:{line}: `{attribute}` repeats the attribute from line {first} in {head}");
        }
        found.insert(attribute.to_string(), (value, line));
        rest = after;
    }
    Ok(found)
}

/// A simple attribute of a group read by read_simple_group, as a number
pub fn group_number(found: &HashMap<String, (String, usize)>, source: &str, head: &str, attribute: &str) -> Result<f64> {
    match found.get(attribute) {
        Some((text, line)) => {
            parse_number(text).ok_or_else(|| Error(format!("{source}:{line}: `{attribute}` of {head} is not a number (`{text}`)")))
        }
        None => crate::fail!("{source}: {head} has no `{attribute}`"),
    }
}

// Corner library

fn spice_word(input: &str) -> IResult<&str, &str> {
    take_till1(|c: char| c.is_whitespace() || c == '=').parse(input)
}

fn dot_command(line: &str) -> Option<(String, Vec<&str>)> {
    let parsed: IResult<&str, _> = (
        space0,
        char('.'),
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        many0(preceded(space1, take_till1(char::is_whitespace))),
        space0,
        eof,
    )
        .parse(line);
    parsed.ok().map(|(_, (_, _, keyword, arguments, _, _))| (keyword.to_ascii_lowercase(), arguments))
}

pub fn read_process_sections(path: &Path) -> Result<Vec<String>> {
    let text = read_text(path)?;
    let file = path.display();
    let mut sections: Vec<String> = Vec::new();
    let mut open: Option<(String, usize)> = None;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let Some((keyword, arguments)) = dot_command(line) else {
            continue;
        };
        match (keyword.as_str(), arguments.as_slice()) {
            // a two-argument .lib loads a section from another file
            ("lib", [_, _]) => {}
            ("lib", [name]) => {
                if let Some((outer, start)) = &open {
                    crate::fail!("{file}:{number}: .LIB {name} starts inside .LIB {outer} (line {start})");
                }
                if sections.iter().any(|known| known.eq_ignore_ascii_case(name)) {
                    crate::fail!("{file}:{number}: .LIB {name} is defined twice");
                }
                sections.push(name.to_string());
                open = Some((name.to_string(), number));
            }
            ("lib", _) => crate::fail!("{file}:{number}: garbled .LIB line `{}`", line.trim()),
            ("endl", names) if names.len() <= 1 => {
                let Some((name, _)) = open.take() else {
                    crate::fail!("{file}:{number}: .ENDL without an open .LIB");
                };
                if let [closing] = names
                    && !closing.eq_ignore_ascii_case(&name)
                {
                    crate::fail!("{file}:{number}: .ENDL {closing} closes .LIB {name}");
                }
            }
            ("endl", _) => crate::fail!("{file}:{number}: garbled .ENDL line `{}`", line.trim()),
            _ => {}
        }
    }

    if let Some((name, start)) = open {
        crate::fail!("{file}:{start}: .LIB {name} has no .ENDL");
    }
    if sections.is_empty() {
        crate::fail!("{file}: no .LIB sections");
    }
    Ok(sections)
}

pub fn require_section(sections: &[String], name: &str, path: &Path) -> Result<()> {
    if sections.iter().any(|section| section == name) {
        Ok(())
    } else {
        crate::fail!("{}: no .LIB section `{name}` (found {})", path.display(), sections.join(" "))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CardLimits {
    pub max_vds: f64,
    pub l_min_um: f64,
    pub l_max_um: f64,
    pub w_min_um: f64,
    pub w_max_um: f64,
    pub tnom_c: f64,
}

#[derive(Clone, Copy, PartialEq)]
enum CardItem {
    MaxVds,
    Tnom,
    Range,
}

fn spaced<'a, O>(
    parser: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>,
) -> impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>> {
    delimited(space0, parser, space0)
}

fn range_um(input: &str) -> IResult<&str, (char, f64, f64)> {
    let bounds = (char('('), spaced(double), char('-'), spaced(double), char(')'));
    map((one_of("LW"), spaced(char('=')), bounds, spaced(tag("um")), eof), |(dimension, _, (_, low, _, high, _), _, _)| {
        (dimension, low, high)
    })
    .parse(input)
}

fn card_item(body: &str) -> Option<CardItem> {
    let range_start: IResult<&str, _> = (one_of("LW"), space0, char('=')).parse(body);
    if body.starts_with("Maximum drain-source voltage") {
        Some(CardItem::MaxVds)
    } else if body.starts_with("Nom. Temperature") {
        Some(CardItem::Tnom)
    } else if body.starts_with("Valid range for model") || range_start.is_ok() {
        Some(CardItem::Range)
    } else {
        None
    }
}

pub fn read_card_limits(path: &Path) -> Result<CardLimits> {
    let text = read_text(path)?;
    let file = path.display();
    let lines: Vec<&str> = text.lines().collect();

    // find the lv header comment
    let Some(start) = lines.iter().position(|line| line.starts_with('*') && line.contains("Low Voltage (lv) MOS")) else {
        crate::fail!("{file}: no `Low Voltage (lv) MOS` header comment");
    };

    let mut max_vds: Option<f64> = None;
    let mut tnom: Option<f64> = None;
    let mut l_range: Option<(f64, f64)> = None;
    let mut w_range: Option<(f64, f64)> = None;

    for (index, line) in lines.iter().enumerate().skip(start + 1) {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let Some(comment) = line.strip_prefix('*') else {
            break;
        };
        let body = comment.trim_matches(|c: char| c == '*' || c.is_whitespace());
        let Some(item) = card_item(body) else {
            continue;
        };

        let garbled = || Error(format!("{file}:{number}: garbled card limit `{}`", line.trim()));
        match item {
            CardItem::MaxVds => {
                let parsed: IResult<&str, f64> =
                    delimited((tag("Maximum drain-source voltage:"), space0), double, (space0, eof)).parse(body);
                let (_, volts) = parsed.map_err(|_| garbled())?;
                if max_vds.replace(volts).is_some() {
                    crate::fail!("{file}:{number}: maximum drain-source voltage given twice");
                }
            }
            CardItem::Tnom => {
                let parsed: IResult<&str, f64> =
                    delimited((tag("Nom. Temperature"), spaced(tag("(TNOM):"))), double, (spaced(opt(tag("grd"))), char('C'), space0, eof))
                        .parse(body);
                let (_, celsius) = parsed.map_err(|_| garbled())?;
                if tnom.replace(celsius).is_some() {
                    crate::fail!("{file}:{number}: TNOM given twice");
                }
            }
            CardItem::Range => {
                let spec = body.strip_prefix("Valid range for model:").unwrap_or(body).trim();
                let (_, (dimension, low, high)) = range_um(spec).map_err(|_| garbled())?;
                if !(low > 0.0 && low < high) {
                    crate::fail!("{file}:{number}: {dimension} range {low} - {high} um is empty");
                }
                let slot = if dimension == 'L' { &mut l_range } else { &mut w_range };
                if slot.replace((low, high)).is_some() {
                    crate::fail!("{file}:{number}: {dimension} range given twice");
                }
            }
        }
    }

    let missing = |item: &str| Error(format!("{file}: lv MOS header comment has no {item} line"));
    let (l_min_um, l_max_um) = l_range.ok_or_else(|| missing("`L = (min - max)um`"))?;
    let (w_min_um, w_max_um) = w_range.ok_or_else(|| missing("`W = (min - max)um`"))?;
    Ok(CardLimits {
        max_vds: max_vds.ok_or_else(|| missing("`Maximum drain-source voltage`"))?,
        tnom_c: tnom.ok_or_else(|| missing("`Nom. Temperature (TNOM)`"))?,
        l_min_um,
        l_max_um,
        w_min_um,
        w_max_um,
    })
}

// Netlists

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub w_um: f64,
    pub l_um: f64,
    pub multiplier: Option<f64>,
    pub fingers: Option<f64>,
    pub line: usize,
}

impl Device {
    /// Instance name without its element letter (XN0 and MN0 are both N0).
    pub fn base_name(&self) -> &str {
        &self.name[1..]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub text: String,
    pub file: PathBuf,
    pub line: usize,
    /// Pin directions from the CDL `*.PININFO` comment, in its order.
    pub pininfo: Option<Vec<(String, char)>>,
}

#[derive(Clone, Copy, PartialEq)]
enum View {
    Spice,
    Cdl,
}

pub(crate) struct LogicalLine {
    first: usize,
    last: usize,
    pub(crate) text: String,
}

pub(crate) fn logical_lines(text: &str) -> Vec<LogicalLine> {
    let mut joined: Vec<LogicalLine> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if let (Some(continued), Some(previous)) = (line.trim_start().strip_prefix('+'), joined.last_mut()) {
            previous.text.push(' ');
            previous.text.push_str(continued);
            previous.last = number;
        } else {
            joined.push(LogicalLine { first: number, last: number, text: line.to_string() });
        }
    }
    joined
}

fn subckt_header(line: &str) -> Option<Vec<&str>> {
    let parsed: IResult<&str, _> =
        (space0, tag_no_case(".subckt"), many1(preceded(space1, take_till1(char::is_whitespace))), space0, eof).parse(line);
    parsed.ok().map(|(_, (_, _, words, _, _))| words)
}

fn subckt_end(line: &str) -> Option<Option<&str>> {
    let parsed: IResult<&str, _> =
        (space0, tag_no_case(".ends"), opt(preceded(space1, take_till1(char::is_whitespace))), space0, eof).parse(line);
    parsed.ok().map(|(_, (_, _, name, _, _))| name)
}

fn pininfo_line(line: &str) -> Option<Vec<(String, char)>> {
    let pin = map(
        (take_till1(|c: char| c == ':' || c.is_whitespace()), char(':'), one_of("IOBiob")),
        |(name, _, direction): (&str, char, char)| (name.to_string(), direction.to_ascii_uppercase()),
    );
    let parsed: IResult<&str, _> = (space0, tag_no_case("*.PININFO"), many1(preceded(space1, pin)), space0, eof).parse(line);
    parsed.ok().map(|(_, (_, _, pins, _, _))| pins)
}

enum Item<'a> {
    Word(&'a str),
    Parameter(&'a str, &'a str),
}

fn instance_line(line: &str) -> IResult<&str, (&str, Vec<Item<'_>>)> {
    let parameter = map((spice_word, space0, char('='), space0, spice_word), |(key, _, _, _, text)| Item::Parameter(key, text));
    let item = alt((parameter, map(spice_word, Item::Word)));
    map((space0, spice_word, many0(preceded(space1, item)), space0, eof), |(_, name, items, _, _)| (name, items)).parse(line)
}

fn spice_scale<'a>() -> impl Parser<&'a str, Output = f64, Error = nom::error::Error<&'a str>> {
    alt((
        value(1e6, tag_no_case("meg")),
        value(25.4e-6, tag_no_case("mil")),
        map(one_of("tTgGkKmMuUnNpPfFaA"), |suffix: char| match suffix.to_ascii_lowercase() {
            't' => 1e12,
            'g' => 1e9,
            'k' => 1e3,
            'm' => 1e-3,
            'u' => 1e-6,
            'n' => 1e-9,
            'p' => 1e-12,
            'f' => 1e-15,
            _ => 1e-18,
        }),
    ))
}

/// Value of a SPICE number with an optional scale suffix (420.00n, 1.12u, 2meg).
pub fn spice_value(text: &str) -> Option<f64> {
    let parsed: IResult<&str, _> = all_consuming((double, opt(spice_scale()), alpha0)).parse(text);
    let (_, (number, factor, _)) = parsed.ok()?;
    let result = number * factor.unwrap_or(1.0);
    result.is_finite().then_some(result)
}

/// Value of a SPICE number with an optional scale suffix and no unit after it, as the project's
/// own decks write them (2.000000e-10, 20p)
pub fn spice_number(text: &str) -> Option<f64> {
    let parsed: IResult<&str, _> = all_consuming((double, opt(spice_scale()))).parse(text);
    let (_, (number, factor)) = parsed.ok()?;
    let result = number * factor.unwrap_or(1.0);
    result.is_finite().then_some(result)
}

fn parse_device(line: &LogicalLine, view: View, file: &Path) -> Result<Device> {
    let file = file.display();
    let number = line.first;
    let Ok((_, (name, items))) = instance_line(&line.text) else {
        crate::fail!("{file}:{number}: garbled instance line `{}`", line.text.trim());
    };

    // check the element letter
    let letter = if view == View::Spice { 'X' } else { 'M' };
    if !name.starts_with([letter, letter.to_ascii_lowercase()]) || name.len() < 2 {
        crate::fail!("{file}:{number}: `{name}` is not a MOS instance ({letter} element expected)");
    }

    // split positional words from parameters
    let mut words: Vec<&str> = Vec::new();
    let mut parameters: HashMap<String, &str> = HashMap::new();
    for item in &items {
        match item {
            Item::Word(word) if parameters.is_empty() => words.push(word),
            Item::Word(word) => {
                crate::fail!("{file}:{number}: `{word}` follows the parameters of {name}")
            }
            Item::Parameter(key, text) => {
                if parameters.insert(key.to_ascii_lowercase(), text).is_some() {
                    crate::fail!("{file}:{number}: {name} gives `{key}` twice");
                }
            }
        }
    }
    let [drain, gate, source, bulk, model] = words.as_slice() else {
        crate::fail!(
            "{file}:{number}: {name} has {} terminals, expected drain gate source bulk and a model",
            words.len().saturating_sub(1)
        );
    };

    // read sizes in um
    let size_um = |key: &str| -> Result<f64> {
        let Some(text) = parameters.get(key) else {
            crate::fail!("{file}:{number}: {name} has no {key}=");
        };
        match spice_value(text) {
            Some(metres) if metres > 0.0 => Ok(metres * 1e6),
            _ => crate::fail!("{file}:{number}: {name} has a bad {key}= value `{text}`"),
        }
    };
    let count = |key: &str| -> Result<Option<f64>> {
        let Some(text) = parameters.get(key) else {
            return Ok(None);
        };
        match spice_value(text) {
            Some(value) if value >= 1.0 && value.fract() == 0.0 => Ok(Some(value)),
            _ => crate::fail!("{file}:{number}: {name} has a bad {key}= value `{text}`"),
        }
    };

    Ok(Device {
        name: name.to_string(),
        drain: drain.to_string(),
        gate: gate.to_string(),
        source: source.to_string(),
        bulk: bulk.to_string(),
        model: model.to_string(),
        w_um: size_um("w")?,
        l_um: size_um("l")?,
        multiplier: count("m")?,
        fingers: count("ng")?,
        line: number,
    })
}

fn read_subckt(path: &Path, cell: &str, view: View) -> Result<Subckt> {
    let text = read_text(path)?;
    let file = path.display();
    let raw: Vec<&str> = text.lines().collect();
    let lines = logical_lines(&text);

    // find the one definition of the cell
    let starts: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| subckt_header(&line.text).is_some_and(|words| words[0] == cell))
        .map(|(index, _)| index)
        .collect();
    let start = match starts.as_slice() {
        [] => crate::fail!("{file}: no subckt `{cell}`"),
        [index] => *index,
        [first, second, ..] => {
            crate::fail!("{file}:{}: subckt `{cell}` is defined again (first at line {})", lines[*second].first, lines[*first].first)
        }
    };
    let header = &lines[start];
    let words = subckt_header(&header.text).unwrap_or_default();
    let ports: Vec<String> = words[1..].iter().map(|port| port.to_string()).collect();
    if let Some(port) = ports.iter().find(|port| port.contains('=') || port.contains(':')) {
        crate::fail!("{file}:{}: subckt `{cell}` has a parameter `{port}` in its port list", header.first);
    }

    // read the body up to .ends
    let mut devices: Vec<Device> = Vec::new();
    let mut pininfo: Option<Vec<(String, char)>> = None;
    let mut end: Option<usize> = None;
    for line in &lines[start + 1..] {
        let trimmed = line.text.trim();
        if trimmed.is_empty() {
            continue;
        }
        if trimmed.starts_with('*') {
            if let Some(pins) = pininfo_line(trimmed) {
                pininfo.get_or_insert_with(Vec::new).extend(pins);
            } else if trimmed.to_ascii_uppercase().starts_with("*.PININFO") {
                crate::fail!("{file}:{}: garbled *.PININFO line", line.first);
            }
            continue;
        }
        if trimmed.starts_with('.') {
            match subckt_end(trimmed) {
                Some(Some(name)) if name != cell => {
                    crate::fail!("{file}:{}: `.ends {name}` closes subckt `{cell}`", line.first)
                }
                Some(_) => {
                    end = Some(line.last);
                    break;
                }
                None => crate::fail!("{file}:{}: unexpected `{trimmed}` inside subckt `{cell}`", line.first),
            }
        }
        devices.push(parse_device(line, view, path)?);
    }
    let Some(end) = end else {
        crate::fail!("{file}:{}: subckt `{cell}` has no .ends", header.first);
    };
    if devices.is_empty() {
        crate::fail!("{file}:{}: subckt `{cell}` has no devices", header.first);
    }

    // check the CDL pin list covers every port once
    if view == View::Cdl {
        let Some(pins) = &pininfo else {
            crate::fail!("{file}:{}: subckt `{cell}` has no *.PININFO comment", header.first);
        };
        let mut listed: Vec<&str> = pins.iter().map(|(name, _)| name.as_str()).collect();
        let mut expected: Vec<&str> = ports.iter().map(String::as_str).collect();
        listed.sort_unstable();
        expected.sort_unstable();
        if listed != expected {
            crate::fail!(
                "{file}:{}: *.PININFO of `{cell}` lists {} but the ports are {}",
                header.first,
                listed.join(" "),
                expected.join(" ")
            );
        }
    }

    let mut verbatim = raw[header.first - 1..end].join("\n");
    verbatim.push('\n');
    Ok(Subckt { name: cell.to_string(), ports, devices, text: verbatim, file: path.to_path_buf(), line: header.first, pininfo })
}

pub fn read_spice_subckt(path: &Path, cell: &str) -> Result<Subckt> {
    read_subckt(path, cell, View::Spice)
}

pub fn read_cdl_subckt(path: &Path, cell: &str) -> Result<Subckt> {
    read_subckt(path, cell, View::Cdl)
}

fn same_size(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

pub fn check_views_agree(spice: &Subckt, cdl: &Subckt) -> Result<()> {
    let views = format!("{}:{} and {}:{}", spice.file.display(), spice.line, cdl.file.display(), cdl.line);
    if spice.name != cdl.name {
        crate::fail!("{views}: comparing different cells ({} and {})", spice.name, cdl.name);
    }
    let cell = &spice.name;
    if spice.ports != cdl.ports {
        crate::fail!("{views}: ports of `{cell}` differ (spice {}, cdl {})", spice.ports.join(" "), cdl.ports.join(" "));
    }

    // check every device is lv MOS
    for (subckt, device) in spice.devices.iter().map(|device| (spice, device)).chain(cdl.devices.iter().map(|device| (cdl, device))) {
        if !LV_MOS_MODELS.contains(&device.model.as_str()) {
            crate::fail!(
                "{views}: {} at {}:{} uses `{}`, not an lv MOS model ({})",
                device.name,
                subckt.file.display(),
                device.line,
                device.model,
                LV_MOS_MODELS.join(" or ")
            );
        }
    }

    // index the CDL devices by base name
    let mut cdl_devices: HashMap<&str, &Device> = HashMap::new();
    for device in &cdl.devices {
        if let Some(earlier) = cdl_devices.insert(device.base_name(), device) {
            crate::fail!("{views}: {} appears twice in the cdl (lines {} and {})", device.name, earlier.line, device.line);
        }
    }

    // compare device by device
    let mut seen: Vec<&str> = Vec::new();
    for device in &spice.devices {
        let key = device.base_name();
        if seen.contains(&key) {
            crate::fail!("{views}: {} appears twice in the spice (line {})", device.name, device.line);
        }
        seen.push(key);
        let Some(other) = cdl_devices.get(key) else {
            crate::fail!("{views}: {} (spice line {}) has no cdl counterpart", device.name, device.line);
        };
        let place = format!("{} (spice line {}) and {} (cdl line {})", device.name, device.line, other.name, other.line);
        let terminals = [&device.drain, &device.gate, &device.source, &device.bulk];
        let other_terminals = [&other.drain, &other.gate, &other.source, &other.bulk];
        if terminals != other_terminals {
            crate::fail!(
                "{views}: {place} connect differently ({} vs {})",
                terminals.map(String::as_str).join(" "),
                other_terminals.map(String::as_str).join(" ")
            );
        }
        if device.model != other.model {
            crate::fail!("{views}: {place} use different models ({} vs {})", device.model, other.model);
        }
        if !same_size(device.w_um, other.w_um) {
            crate::fail!("{views}: {place} differ in width ({} um vs {} um)", device.w_um, other.w_um);
        }
        if !same_size(device.l_um, other.l_um) {
            crate::fail!("{views}: {place} differ in length ({} um vs {} um)", device.l_um, other.l_um);
        }
        if device.multiplier != other.multiplier || device.fingers != other.fingers {
            crate::fail!("{views}: {place} differ in m= or ng=");
        }
    }
    if let Some(extra) = cdl.devices.iter().find(|device| !seen.contains(&device.base_name())) {
        crate::fail!("{views}: {} (cdl line {}) has no spice counterpart", extra.name, extra.line);
    }
    Ok(())
}

// Layout

fn lef_gap(input: &str) -> IResult<&str, ()> {
    let comment = recognize((char('#'), not_line_ending));
    value((), many0_count(alt((multispace1, comment)))).parse(input)
}

fn lef_token(input: &str) -> IResult<&str, &str> {
    let quoted = recognize(delimited(char('"'), take_till(|c| c == '"'), char('"')));
    alt((quoted, take_till1(char::is_whitespace))).parse(input)
}

fn lef_tokens(text: &str) -> Vec<(&str, usize)> {
    let mut tokens = Vec::new();
    let mut rest = text;
    let mut line = 1;
    loop {
        let after_gap = lef_gap(rest).map(|(after, _)| after).unwrap_or(rest);
        line += rest[..rest.len() - after_gap.len()].matches('\n').count();
        rest = after_gap;
        let Ok((after, token)) = lef_token(rest) else {
            break;
        };
        tokens.push((token, line));
        line += token.matches('\n').count();
        rest = after;
    }
    tokens
}

pub fn read_lef_area(path: &Path, cell: &str) -> Result<(f64, f64)> {
    let text = read_text(path)?;
    let file = path.display();
    let tokens = lef_tokens(&text);

    // find the macro
    let starts: Vec<usize> =
        tokens.windows(2).enumerate().filter(|(_, pair)| pair[0].0 == "MACRO" && pair[1].0 == cell).map(|(index, _)| index).collect();
    let start = match starts.as_slice() {
        [] => crate::fail!("{file}: no MACRO {cell}"),
        [index] => *index,
        [first, second, ..] => {
            crate::fail!("{file}:{}: MACRO {cell} is defined again (first at line {})", tokens[*second].1, tokens[*first].1)
        }
    };
    let macro_line = tokens[start].1;
    let Some(length) = tokens[start + 2..].windows(2).position(|pair| pair[0].0 == "END" && pair[1].0 == cell) else {
        crate::fail!("{file}:{macro_line}: MACRO {cell} has no `END {cell}`");
    };
    let body = &tokens[start + 2..start + 2 + length];

    // read SIZE w BY h ;
    let Some(at) = body.iter().position(|(token, _)| *token == "SIZE") else {
        crate::fail!("{file}:{macro_line}: MACRO {cell} has no SIZE");
    };
    let size_line = body[at].1;
    let words: Vec<&str> = body[at + 1..].iter().take(4).map(|(token, _)| *token).collect();
    let [width, "BY", height, ";"] = words.as_slice() else {
        crate::fail!("{file}:{size_line}: garbled SIZE of MACRO {cell} (expected `SIZE w BY h ;`)");
    };
    match (parse_number(width), parse_number(height)) {
        (Some(width), Some(height)) if width > 0.0 && height > 0.0 => Ok((width, height)),
        _ => crate::fail!("{file}:{size_line}: SIZE of MACRO {cell} is not two positive numbers"),
    }
}

// Kit

#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    pub paths: KitPaths,
    pub header: LibertyHeader,
    pub sections: Vec<String>,
    pub card: CardLimits,
}

impl Kit {
    pub fn open(pdk_root: &Path, kit: &str) -> Result<Kit> {
        let paths = KitPaths::locate(pdk_root, kit)?;
        let card = read_card_limits(&paths.corner_lib)?;
        let header = read_liberty_header(&paths.typical_liberty, &card)?;
        let sections = read_process_sections(&paths.corner_lib)?;
        Ok(Kit { paths, header, sections, card })
    }

    /// Netlist (SPICE view, checked against the CDL), area in um2 and LEF size in um.
    pub fn cell(&self, cell: &str) -> Result<(Subckt, f64, (f64, f64))> {
        let spice = read_spice_subckt(&self.paths.spice, cell)?;
        let cdl = read_cdl_subckt(&self.paths.cdl, cell)?;
        check_views_agree(&spice, &cdl)?;
        let (width, height) = read_lef_area(&self.paths.lef, cell)?;
        Ok((spice, width * height, (width, height)))
    }
}

// Model hash

fn collect_files(root: &Path, folder: &Path, found: &mut Vec<String>) -> Result<()> {
    let entries = at(folder, fs::read_dir(folder))?;
    for entry in entries {
        let path = at(folder, entry)?.path();
        if path.is_dir() {
            collect_files(root, &path, found)?;
            continue;
        }
        let relative = path.strip_prefix(root).unwrap_or(&path);
        let parts: Option<Vec<&str>> = relative.components().map(|part| part.as_os_str().to_str()).collect();
        let Some(parts) = parts else {
            crate::fail!("{}: file name is not UTF-8", path.display());
        };
        found.push(parts.join("/"));
    }
    Ok(())
}

pub fn content_hash(models_dir: &Path) -> Result<String> {
    let mut files = Vec::new();
    collect_files(models_dir, models_dir, &mut files)?;
    files.sort();
    if files.is_empty() {
        crate::fail!("{}: no model files to hash", models_dir.display());
    }

    // frame each file as name, NUL, length, bytes so no two layouts hash alike
    let mut hasher = Sha256::new();
    for name in &files {
        let path = models_dir.join(name);
        let bytes = at(&path, fs::read(&path))?;
        hasher.update(name.as_bytes());
        hasher.update([0u8]);
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(&bytes);
    }
    Ok(hasher.finalize().iter().map(|byte| format!("{byte:02x}")).collect())
}

/// Ports of sg13g2_dfrbp_1 around an empty body, for unit tests that only write decks
#[cfg(test)]
pub(crate) fn dfrbp_ports_for_tests() -> Subckt {
    Subckt {
        name: "sg13g2_dfrbp_1".into(),
        ports: ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|s| s.to_string()).collect(),
        devices: vec![],
        text: ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n".into(),
        file: "t.sp".into(),
        line: 1,
        pininfo: None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::expect_error;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
    }

    fn pdk_root() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the PDK install");
        PathBuf::from(root)
    }

    fn made_up_card() -> CardLimits {
        CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 }
    }

    struct EditedHeader {
        _folder: tempfile::TempDir,
        path: PathBuf,
        text: String,
        card: CardLimits,
    }

    impl EditedHeader {
        fn read(&self) -> Result<LibertyHeader> {
            read_liberty_header(&self.path, &self.card)
        }

        fn accepted(&self) -> LibertyHeader {
            self.read().unwrap_or_else(|error| panic!("refused: {error}"))
        }

        /// Refused with the file, the line and the name of `attribute` in the message
        fn refused(&self, attribute: &str, pieces: &[&str]) {
            let line = self.text.lines().position(|line| line.trim_start().starts_with(&format!("{attribute} :"))).unwrap() + 1;
            let place = format!("{}:{line}:", self.path.display());
            let named = format!("`{attribute}`");
            let mut expected = vec![place.as_str(), named.as_str()];
            expected.extend_from_slice(pieces);
            expect_error(&self.read(), &expected);
        }
    }

    /// The real typical Liberty header up to its first group, with some attributes rewritten in place
    fn edited_real_header(edits: &[(&str, &str)]) -> EditedHeader {
        let paths = KitPaths::locate(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));
        let card = read_card_limits(&paths.corner_lib).unwrap_or_else(|error| panic!("{error}"));
        let original = fs::read_to_string(&paths.typical_liberty).unwrap();

        // cut after the line that opens the first group
        let mut lines: Vec<String> = Vec::new();
        for line in original.lines() {
            lines.push(line.to_string());
            if line.trim_start().starts_with("operating_conditions") {
                break;
            }
        }
        lines.push("  }".into());
        lines.push("}".into());

        // rewrite each attribute on its own line
        for (attribute, value) in edits {
            let prefix = format!("{attribute} :");
            let found: Vec<usize> = (0..lines.len()).filter(|&index| lines[index].trim_start().starts_with(&prefix)).collect();
            assert_eq!(found.len(), 1, "`{attribute}` appears {} times in the real header", found.len());
            lines[found[0]] = format!("  {attribute} : {value};");
        }

        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join(paths.typical_liberty.file_name().unwrap());
        let text = lines.join("\n") + "\n";
        fs::write(&path, &text).unwrap();
        EditedHeader { _folder: folder, path, text, card }
    }

    const DELAY_THRESHOLDS: [&str; 4] =
        ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall"];
    const SLEW_PAIRS: [(&str, &str); 2] = [
        ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
        ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"),
    ];

    #[test]
    fn threshold_at_zero_percent() {
        for attribute in DELAY_THRESHOLDS.iter().chain(SLEW_PAIRS.iter().map(|(lower, _)| lower)) {
            eprintln!("{attribute} at 0, -5 and 0.001 %");
            edited_real_header(&[(attribute, "0")]).refused(attribute, &["is 0;", "strictly between 0 and 100 %"]);
            edited_real_header(&[(attribute, "-5")]).refused(attribute, &["is -5;"]);
            edited_real_header(&[(attribute, "0.001")]).accepted();
        }
        for (_, upper) in SLEW_PAIRS {
            eprintln!("{upper} at 0 %");
            edited_real_header(&[(upper, "0")]).refused(upper, &["is 0;", "strictly between 0 and 100 %"]);
        }
    }

    #[test]
    fn threshold_at_hundred_percent() {
        for attribute in DELAY_THRESHOLDS.iter().chain(SLEW_PAIRS.iter().map(|(_, upper)| upper)) {
            eprintln!("{attribute} at 100, 150 and 99.999 %");
            edited_real_header(&[(attribute, "100")]).refused(attribute, &["is 100;", "strictly between 0 and 100 %"]);
            edited_real_header(&[(attribute, "150")]).refused(attribute, &["is 150;"]);
            edited_real_header(&[(attribute, "99.999")]).accepted();
        }
        for (lower, _) in SLEW_PAIRS {
            eprintln!("{lower} at 100 %");
            edited_real_header(&[(lower, "100")]).refused(lower, &["is 100;", "strictly between 0 and 100 %"]);
        }
    }

    #[test]
    fn slew_lower_threshold_not_below_upper() {
        for (lower, upper) in SLEW_PAIRS {
            eprintln!("{lower} against {upper}: 80/20, 50/50 and 49.999/50");
            edited_real_header(&[(lower, "80"), (upper, "20")]).refused(lower, &["is 80", &format!("`{upper}` (20, line")]);
            edited_real_header(&[(lower, "50"), (upper, "50")]).refused(lower, &["is 50", "not below"]);
            let header = edited_real_header(&[(lower, "49.999"), (upper, "50")]).accepted();
            let pair = if lower.ends_with("rise") {
                (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
            } else {
                (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
            };
            assert_eq!(pair, (49.999, 50.0));
        }
    }

    #[test]
    fn nominal_supply_not_positive() {
        for volts in ["0", "-0.001", "-1.2"] {
            eprintln!("nom_voltage at {volts} V");
            edited_real_header(&[("nom_voltage", volts)]).refused("nom_voltage", &[&format!("is {volts};"), "must be positive"]);
        }
        eprintln!("nom_voltage at 0.001 V");
        assert_eq!(edited_real_header(&[("nom_voltage", "0.001")]).accepted().nom_voltage, 0.001);
    }

    #[test]
    fn nominal_supply_above_card_max_vds() {
        let header = edited_real_header(&[]);
        eprintln!("card max_vds is {} V, header as found", header.card.max_vds);
        assert_eq!(header.card.max_vds, 1.5);
        assert_eq!(header.accepted().nom_voltage, 1.2);
        for volts in ["1.5001", "12"] {
            eprintln!("nom_voltage at {volts} V");
            edited_real_header(&[("nom_voltage", volts)]).refused("nom_voltage", &[&format!("is {volts} V"), "1.5 V maximum drain-source"]);
        }
        for (volts, expected) in [("1.4999", 1.4999), ("1.5", 1.5)] {
            eprintln!("nom_voltage at {volts} V");
            assert_eq!(edited_real_header(&[("nom_voltage", volts)]).accepted().nom_voltage, expected);
        }
    }

    #[test]
    fn real_kit_header_sections_and_card() {
        eprintln!("opening {KIT_NAME} under {}", pdk_root().display());
        let kit = Kit::open(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));

        eprintln!("checking the typical Liberty header");
        let header = &kit.header;
        assert_eq!(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.input_threshold_pct_fall, 50.0);
        assert_eq!(header.output_threshold_pct_rise, 50.0);
        assert_eq!(header.output_threshold_pct_fall, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);

        eprintln!("checking the corner sections {:?}", kit.sections);
        for section in ["mos_tt", "mos_ss", "mos_ff"] {
            require_section(&kit.sections, section, &kit.paths.corner_lib).unwrap();
        }

        eprintln!("checking the card limits {:?}", kit.card);
        assert_eq!(kit.card.max_vds, 1.5);
        assert_eq!((kit.card.l_min_um, kit.card.l_max_um), (0.13, 10.0));
        assert_eq!((kit.card.w_min_um, kit.card.w_max_um), (0.15, 10.0));
    }

    #[test]
    fn real_kit_dfrbp_1() {
        let kit = Kit::open(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));
        eprintln!("reading sg13g2_dfrbp_1 from spice, cdl and lef");
        let (subckt, area, size) = kit.cell("sg13g2_dfrbp_1").unwrap_or_else(|error| panic!("{error}"));

        assert_eq!(subckt.ports, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]);
        assert_eq!(subckt.devices.len(), 34);
        assert!(subckt.text.starts_with(".subckt sg13g2_dfrbp_1 "));
        assert!(subckt.text.ends_with(".ends\n"));

        eprintln!("checking the LEF size {size:?} and area {area}");
        assert_eq!(size, (13.92, 3.78));
        assert_eq!(area, 13.92 * 3.78);
        assert!((area - 52.6176).abs() < 1e-9);
    }

    #[test]
    fn real_kit_model_hash() {
        let paths = KitPaths::locate(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));
        eprintln!("hashing {}", paths.models_dir.display());
        let first = content_hash(&paths.models_dir).unwrap();
        assert_eq!(first.len(), 64);
        assert!(first.bytes().all(|byte| byte.is_ascii_hexdigit()));
        assert_eq!(first, content_hash(&paths.models_dir).unwrap());
    }

    #[test]
    fn real_kit_osdi_folder_is_hashed() {
        let paths = KitPaths::locate(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));
        eprintln!("hashing {}", paths.osdi_dir.display());
        assert_eq!(paths.osdi_dir, osdi_dir(&pdk_root()));
        assert!(paths.osdi_dir.join("psp103.osdi").is_file());
        let osdi = content_hash(&paths.osdi_dir).unwrap();
        assert_eq!(osdi.len(), 64);
        assert_ne!(osdi, content_hash(&paths.models_dir).unwrap());
    }

    #[test]
    fn emptied_model_file_changes_the_hash() {
        eprintln!("hashing a scratch osdi folder before and after psp103.osdi is emptied, and an empty folder");
        let folder = tempfile::tempdir().unwrap();
        fs::write(folder.path().join("psp103.osdi"), "compiled").unwrap();
        let original = content_hash(folder.path()).unwrap();
        fs::write(folder.path().join("psp103.osdi"), "").unwrap();
        assert_ne!(original, content_hash(folder.path()).unwrap());
        fs::remove_file(folder.path().join("psp103.osdi")).unwrap();
        expect_error(&content_hash(folder.path()), &["no model files"]);
        expect_error(&content_hash(&folder.path().join("missing")), &["missing"]);
    }

    #[test]
    fn model_hash_follows_names_and_bytes() {
        eprintln!("hashing a scratch model folder");
        let folder = tempfile::tempdir().unwrap();
        fs::write(folder.path().join("a.lib"), "* a\n").unwrap();
        fs::write(folder.path().join("b.lib"), "* b\n").unwrap();
        let original = content_hash(folder.path()).unwrap();

        fs::write(folder.path().join("b.lib"), "* b changed\n").unwrap();
        let edited = content_hash(folder.path()).unwrap();
        assert_ne!(original, edited);

        fs::rename(folder.path().join("b.lib"), folder.path().join("c.lib")).unwrap();
        assert_ne!(edited, content_hash(folder.path()).unwrap());
    }

    #[test]
    fn unknown_kit_name() {
        eprintln!("locating kit nokit");
        expect_error(&KitPaths::locate(&pdk_root(), "nokit"), &["nokit"]);
    }

    #[test]
    fn liberty_header_with_comments_and_continuation() {
        eprintln!("reading header_good.lib");
        let header = read_liberty_header(&case("header_good.lib"), &made_up_card()).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(header.library_name, "occn_header_good");
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.pulling_resistance_unit, "1kohm");
    }

    #[test]
    fn liberty_header_truncated() {
        eprintln!("reading header_truncated.lib");
        expect_error(&read_liberty_header(&case("header_truncated.lib"), &made_up_card()), &["header_truncated.lib:11:", "ends"]);
    }

    #[test]
    fn liberty_header_without_nom_voltage() {
        eprintln!("reading header_no_nom_voltage.lib");
        expect_error(
            &read_liberty_header(&case("header_no_nom_voltage.lib"), &made_up_card()),
            &["header_no_nom_voltage.lib", "nom_voltage"],
        );
    }

    #[test]
    fn liberty_header_garbled_line() {
        eprintln!("reading header_garbled.lib");
        expect_error(&read_liberty_header(&case("header_garbled.lib"), &made_up_card()), &["header_garbled.lib:8:", "garbled"]);
    }

    #[test]
    fn liberty_header_load_unit_in_ff() {
        eprintln!("reading header_load_unit_ff.lib");
        expect_error(
            &read_liberty_header(&case("header_load_unit_ff.lib"), &made_up_card()),
            &["header_load_unit_ff.lib:2:", "capacitive_load_unit", "(1,ff)"],
        );
    }

    #[test]
    fn liberty_header_load_unit_in_1000_ff() {
        eprintln!("reading header_load_unit_1000ff.lib");
        expect_error(
            &read_liberty_header(&case("header_load_unit_1000ff.lib"), &made_up_card()),
            &["header_load_unit_1000ff.lib:2:", "capacitive_load_unit", "(1000,ff)"],
        );
    }

    #[test]
    fn liberty_header_load_unit_in_10_pf() {
        eprintln!("reading header_load_unit_10pf.lib");
        expect_error(
            &read_liberty_header(&case("header_load_unit_10pf.lib"), &made_up_card()),
            &["header_load_unit_10pf.lib:2:", "capacitive_load_unit", "(10,pf)"],
        );
    }

    #[test]
    fn liberty_header_time_unit_in_ps() {
        eprintln!("reading header_time_unit_ps.lib");
        expect_error(
            &read_liberty_header(&case("header_time_unit_ps.lib"), &made_up_card()),
            &["header_time_unit_ps.lib:6:", "time_unit", "1ps"],
        );
    }

    #[test]
    fn liberty_header_voltage_unit_in_mv() {
        eprintln!("reading header_voltage_unit_mv.lib");
        expect_error(
            &read_liberty_header(&case("header_voltage_unit_mv.lib"), &made_up_card()),
            &["header_voltage_unit_mv.lib:7:", "voltage_unit", "1mV"],
        );
    }

    #[test]
    fn real_kit_header_units() {
        let paths = KitPaths::locate(&pdk_root(), KIT_NAME).unwrap_or_else(|error| panic!("{error}"));
        eprintln!("reading the units of {}", paths.typical_liberty.display());
        let card = read_card_limits(&paths.corner_lib).unwrap_or_else(|error| panic!("{error}"));
        let header = read_liberty_header(&paths.typical_liberty, &card).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
    }

    #[test]
    fn corner_library_without_section() {
        let path = case("corner_sections.lib");
        eprintln!("reading sections of corner_sections.lib");
        let sections = read_process_sections(&path).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(sections, ["mos_tt", "mos_ss"]);
        require_section(&sections, "mos_tt", &path).unwrap();
        expect_error(&require_section(&sections, "mos_xx", &path), &["corner_sections.lib", "mos_xx"]);
    }

    #[test]
    fn corner_library_without_endl() {
        eprintln!("reading sections of corner_no_endl.lib");
        expect_error(&read_process_sections(&case("corner_no_endl.lib")), &["corner_no_endl.lib:6:", "mos_ss", ".ENDL"]);
    }

    #[test]
    fn card_limits_from_made_up_header() {
        eprintln!("reading card limits of corner_sections.lib");
        let card = read_card_limits(&case("corner_sections.lib")).unwrap_or_else(|error| panic!("{error}"));
        assert_eq!(card, CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 });
    }

    #[test]
    fn card_limits_without_max_vds() {
        eprintln!("reading card limits of card_no_max_vds.lib");
        expect_error(&read_card_limits(&case("card_no_max_vds.lib")), &["card_no_max_vds.lib", "Maximum drain-source voltage"]);
    }

    #[test]
    fn card_limits_garbled_range() {
        eprintln!("reading card limits of card_garbled_range.lib");
        expect_error(&read_card_limits(&case("card_garbled_range.lib")), &["card_garbled_range.lib:5:"]);
    }

    fn views(cell: &str) -> Result<()> {
        let spice = read_spice_subckt(&case("views.spice"), cell)?;
        let cdl = read_cdl_subckt(&case("views.cdl"), cell)?;
        check_views_agree(&spice, &cdl)
    }

    #[test]
    fn views_agree_across_unit_spellings() {
        eprintln!("comparing occn_inv_ok");
        views("occn_inv_ok").unwrap_or_else(|error| panic!("{error}"));
        let cdl = read_cdl_subckt(&case("views.cdl"), "occn_inv_ok").unwrap();
        assert_eq!(cdl.pininfo.unwrap()[1], ("Y".to_string(), 'O'));
    }

    #[test]
    fn views_differ_in_port_order() {
        eprintln!("comparing occn_inv_order");
        expect_error(&views("occn_inv_order"), &["views.spice:8", "views.cdl:9", "ports"]);
    }

    #[test]
    fn views_differ_in_port_name() {
        eprintln!("comparing occn_inv_rename");
        expect_error(&views("occn_inv_rename"), &["views.spice:13", "views.cdl:15", "ports"]);
    }

    #[test]
    fn views_differ_in_width() {
        eprintln!("comparing occn_inv_width");
        expect_error(&views("occn_inv_width"), &["views.spice", "views.cdl", "XP0 (spice line 20)", "MP0 (cdl line 24)", "width"]);
    }

    #[test]
    fn device_is_not_lv_mos() {
        eprintln!("comparing occn_inv_hv");
        expect_error(&views("occn_inv_hv"), &["views.spice", "views.cdl", "views.spice:24", "sg13_hv_nmos"]);
    }

    #[test]
    fn cell_missing_from_netlist() {
        eprintln!("looking for occn_absent in views.spice and views.cdl");
        expect_error(&read_spice_subckt(&case("views.spice"), "occn_absent"), &["views.spice", "occn_absent"]);
        expect_error(&read_cdl_subckt(&case("views.cdl"), "occn_absent"), &["views.cdl", "occn_absent"]);
    }

    #[test]
    fn lef_sizes() {
        let path = case("macros.lef");
        eprintln!("reading SIZE of occn_inv_ok");
        assert_eq!(read_lef_area(&path, "occn_inv_ok").unwrap(), (1.44, 3.78));

        eprintln!("reading a macro that is absent and one without SIZE");
        expect_error(&read_lef_area(&path, "occn_absent"), &["macros.lef", "occn_absent"]);
        expect_error(&read_lef_area(&path, "occn_inv_nosize"), &["macros.lef:10:", "SIZE"]);
    }
}
