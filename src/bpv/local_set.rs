use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kit::subset::{section_subcircuits, KitSubcircuit};
use crate::process::Process;

pub const FLATBAND: &str = "Vfb";
pub const MOBILITY: &str = "mu0";

/// The instance parameter that carries each local parameter's draw
const TERMS: [(&str, &str); 2] = [("delvto", FLATBAND), ("mulu0", MOBILITY)];

const DRAW_FUNCTIONS: [&str; 5] = ["agauss", "gauss", "aunif", "unif", "limit"];

// PARAMETER SET

/// A live mismatch draw of one local parameter of one device type, at the kit line that holds the draw
#[derive(Debug, Clone, PartialEq)]
pub struct Draw {
    pub device: String,
    pub parameter: String,
    pub term: String,
    pub file: PathBuf,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ParameterSet {
    pub section: String,
    pub draws: Vec<Draw>,
}

impl ParameterSet {
    /// The local parameters that the kit's `section` draws for each device type of the process file.
    /// A device type with no live draw fails with the section's name.
    pub fn read(process: &Process, section: &str) -> Result<ParameterSet> {
        let names: Vec<String> = process.devices.iter().map(|device| device.subcircuit.clone()).collect();
        let models = section_subcircuits(&process.combined, section, &names)?;
        let switches = section_switches(&models.lines)?;

        let mut draws = Vec::new();
        for (device, subcircuit) in process.devices.iter().zip(&models.subcircuits) {
            let found = subcircuit_draws(subcircuit, &switches)
                .with_context(|| format!("{} in section {section}", device.subcircuit))?;
            if found.is_empty() {
                bail!(
                    "section {section} draws no local parameter of {}, because {} at {} line {} holds no live mismatch term in {}",
                    device.name,
                    device.subcircuit,
                    subcircuit.path.display(),
                    subcircuit.line,
                    TERMS.map(|(term, _)| term).join(" or ")
                );
            }
            for (term, file, line) in found {
                let parameter = TERMS.iter().find(|(name, _)| *name == term).map(|(_, parameter)| *parameter);
                let Some(parameter) = parameter else {
                    bail!(
                        "section {section} draws `{term}` of {} at {} line {line}, which no local parameter takes",
                        device.subcircuit,
                        file.display()
                    );
                };
                if !process.local_parameters.iter().any(|local| local.name == parameter) {
                    bail!(
                        "section {section} draws `{term}` of {} at {} line {line}, and the process file declares no local parameter {parameter}",
                        device.subcircuit,
                        file.display()
                    );
                }
                draws.push(Draw { device: device.name.clone(), parameter: parameter.to_string(), term, file, line });
            }
        }
        Ok(ParameterSet { section: section.to_string(), draws })
    }

    pub fn draws(&self, device: &str, parameter: &str) -> bool {
        self.draws.iter().any(|draw| draw.device == device && draw.parameter == parameter)
    }

    /// Positions in the process file's local parameters of those drawn for the device
    pub fn indices(&self, process: &Process, device: &str) -> Vec<usize> {
        (0..process.local_parameters.len())
            .filter(|&index| self.draws(device, &process.local_parameters[index].name))
            .collect()
    }

    /// Device and parameter pairs, which two sets must share to be the same set
    pub fn pairs(&self) -> BTreeSet<(String, String)> {
        self.draws.iter().map(|draw| (draw.device.clone(), draw.parameter.clone())).collect()
    }

    pub fn describe(&self) -> String {
        let mut devices: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
        for draw in &self.draws {
            devices.entry(draw.device.as_str()).or_default().push(draw.parameter.as_str());
        }
        let parts: Vec<String> =
            devices.iter().map(|(device, parameters)| format!("{device} {}", parameters.join(" and "))).collect();
        parts.join(", ")
    }
}

/// The kit file of a draw, under the PDK root where it lies there
pub fn kit_file(process: &Process, file: &Path) -> PathBuf {
    file.strip_prefix(&process.pdk_root).unwrap_or(file).to_path_buf()
}

// KIT TEXT

/// One statement with its `+` continuations, and the file line at which each piece starts
struct Statement {
    text: String,
    pieces: Vec<(usize, usize)>,
}

impl Statement {
    fn line_at(&self, offset: usize) -> usize {
        self.pieces.iter().take_while(|(start, _)| *start <= offset).last().map_or(0, |(_, line)| *line)
    }

    fn keyword(&self) -> String {
        self.text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }
}

/// A line that starts with `*` is a comment and does not end the statement that it stands in,
/// as in ngspice. Text after `;` or a `$` that follows a blank is an inline comment.
fn statements(text: &str, first_line: usize) -> Vec<Statement> {
    let mut found: Vec<Statement> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = first_line + index;
        let line = strip_inline_comment(line);
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        match (trimmed.strip_prefix('+'), found.last_mut()) {
            (Some(rest), Some(statement)) => {
                statement.text.push(' ');
                statement.pieces.push((statement.text.len(), number));
                statement.text.push_str(rest);
            }
            _ => found.push(Statement { text: trimmed.to_string(), pieces: vec![(0, number)] }),
        }
    }
    found
}

fn strip_inline_comment(line: &str) -> &str {
    let mut end = line.find(';').unwrap_or(line.len());
    let bytes = line.as_bytes();
    for index in 1..end {
        if bytes[index] == b'$' && bytes[index - 1].is_ascii_whitespace() {
            end = index;
            break;
        }
    }
    &line[..end]
}

/// `name = value` of a statement, with the value's offset. A braced or quoted value is given without
/// its braces or quotes.
struct Assignment {
    name: String,
    value: String,
    offset: usize,
}

#[derive(PartialEq)]
enum Item {
    Word,
    Equals,
    Value,
}

fn assignments(statement: &Statement) -> Result<Vec<Assignment>> {
    let text = statement.text.as_bytes();
    let mut items: Vec<(Item, usize, usize)> = Vec::new();
    let mut index = 0;
    while index < text.len() {
        let byte = text[index];
        if byte.is_ascii_whitespace() {
            index += 1;
        } else if byte == b'=' {
            items.push((Item::Equals, index, index + 1));
            index += 1;
        } else if byte == b'{' || byte == b'\'' {
            let close = if byte == b'{' { b'}' } else { b'\'' };
            let mut depth = 0;
            let mut end = None;
            for (position, &next) in text.iter().enumerate().skip(index + 1) {
                if next == byte && byte == b'{' {
                    depth += 1;
                } else if next == close {
                    if depth == 0 {
                        end = Some(position);
                        break;
                    }
                    depth -= 1;
                }
            }
            let Some(end) = end else {
                bail!("line {}: `{}` is not closed", statement.line_at(index), byte as char);
            };
            items.push((Item::Value, index + 1, end));
            index = end + 1;
        } else {
            let start = index;
            while index < text.len() && !text[index].is_ascii_whitespace() && !b"={'".contains(&text[index]) {
                index += 1;
            }
            items.push((Item::Word, start, index));
        }
    }

    let mut found = Vec::new();
    for window in items.windows(3) {
        let [(Item::Word, name_start, name_end), (Item::Equals, _, _), (value, start, end)] = window else {
            continue;
        };
        if *value == Item::Equals {
            continue;
        }
        found.push(Assignment {
            name: statement.text[*name_start..*name_end].to_ascii_lowercase(),
            value: statement.text[*start..*end].to_string(),
            offset: *start,
        });
    }
    Ok(found)
}

/// `.param` values of the section's own lines that are plain numbers, by lower-case name
fn section_switches(lines: &[(usize, String)]) -> Result<BTreeMap<String, f64>> {
    let text: String = lines.iter().map(|(_, line)| format!("{line}\n")).collect();
    let first = lines.first().map_or(1, |(number, _)| *number);
    let mut switches = BTreeMap::new();
    for statement in statements(&text, first) {
        if statement.keyword() != ".param" {
            continue;
        }
        for assignment in assignments(&statement)? {
            if let Ok(value) = assignment.value.trim().parse::<f64>() {
                switches.insert(assignment.name, value);
            }
        }
    }
    Ok(switches)
}

// EXPRESSIONS

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Number,
    Name(String),
    Open,
    Close,
    Comma,
    Operator(char),
}

fn tokens(expression: &str) -> Vec<(Token, usize)> {
    let text = expression.as_bytes();
    let mut found = Vec::new();
    let mut index = 0;
    while index < text.len() {
        let byte = text[index];
        let start = index;
        if byte.is_ascii_whitespace() {
            index += 1;
            continue;
        }
        let token = if byte.is_ascii_digit() || (byte == b'.' && text.get(index + 1).is_some_and(u8::is_ascii_digit)) {
            while index < text.len() && (text[index].is_ascii_digit() || text[index] == b'.') {
                index += 1;
            }
            let exponent = index + 1 < text.len()
                && (text[index] == b'e' || text[index] == b'E')
                && (text[index + 1].is_ascii_digit()
                    || (b"+-".contains(&text[index + 1]) && text.get(index + 2).is_some_and(u8::is_ascii_digit)));
            if exponent {
                index += 2;
                while index < text.len() && text[index].is_ascii_digit() {
                    index += 1;
                }
            }

            // Scale suffix such as u or meg
            while index < text.len() && text[index].is_ascii_alphabetic() {
                index += 1;
            }
            Token::Number
        } else if byte.is_ascii_alphabetic() || byte == b'_' {
            while index < text.len() && (text[index].is_ascii_alphanumeric() || text[index] == b'_') {
                index += 1;
            }
            Token::Name(expression[start..index].to_ascii_lowercase())
        } else {
            index += 1;
            match byte {
                b'(' => Token::Open,
                b')' => Token::Close,
                b',' => Token::Comma,
                other => Token::Operator(other as char),
            }
        };
        found.push((token, start));
    }
    found
}

fn is_call(tokens: &[(Token, usize)], index: usize) -> bool {
    matches!(tokens[index].0, Token::Name(_)) && tokens.get(index + 1).is_some_and(|(token, _)| *token == Token::Open)
}

/// A sum, a comparison or an argument list ends a product. A sign after an operator or an
/// opening bracket is unary and does not.
fn ends_product(tokens: &[(Token, usize)], index: usize) -> bool {
    match &tokens[index].0 {
        Token::Comma => true,
        Token::Operator('*' | '/' | '^') => false,
        Token::Operator('+' | '-') => {
            index > 0 && matches!(tokens[index - 1].0, Token::Number | Token::Name(_) | Token::Close)
        }
        Token::Operator(_) => true,
        _ => false,
    }
}

/// Offsets of the draws whose own product holds no factor that the section sets to zero
fn live_draws(tokens: &[(Token, usize)], switches: &BTreeMap<String, f64>) -> Vec<usize> {
    let mut found = Vec::new();
    for (index, (token, offset)) in tokens.iter().enumerate() {
        let Token::Name(name) = token else {
            continue;
        };
        if !DRAW_FUNCTIONS.contains(&name.as_str()) || !is_call(tokens, index) {
            continue;
        }

        // Product to the left
        let mut start = index;
        let mut depth = 0usize;
        while start > 0 {
            match tokens[start - 1].0 {
                Token::Close => depth += 1,
                Token::Open if depth == 0 => break,
                Token::Open => depth -= 1,
                _ if depth == 0 && ends_product(tokens, start - 1) => break,
                _ => {}
            }
            start -= 1;
        }

        // The call's own brackets, then the product to the right
        let mut end = index + 1;
        let mut inner = 0usize;
        while end < tokens.len() {
            match tokens[end].0 {
                Token::Open => inner += 1,
                Token::Close => inner -= 1,
                _ => {}
            }
            end += 1;
            if inner == 0 {
                break;
            }
        }
        let mut depth = 0usize;
        while end < tokens.len() {
            match tokens[end].0 {
                Token::Open => depth += 1,
                Token::Close if depth == 0 => break,
                Token::Close => depth -= 1,
                _ if depth == 0 && ends_product(tokens, end) => break,
                _ => {}
            }
            end += 1;
        }

        let switched_off = zero_factor(tokens, start, end, switches);
        if !switched_off {
            found.push(*offset);
        }
    }
    found
}

/// Whether a name among the factors of `tokens[start..end]`, or of a bracketed product among them,
/// is set to zero by the section. A function's arguments are not factors.
fn zero_factor(tokens: &[(Token, usize)], start: usize, end: usize, switches: &BTreeMap<String, f64>) -> bool {
    let mut position = start;
    while position < end {
        match &tokens[position].0 {
            Token::Name(factor) if !is_call(tokens, position) && switches.get(factor) == Some(&0.0) => return true,
            Token::Open => {
                let close = closing(tokens, position).min(end);
                let called = position > 0 && is_call(tokens, position - 1);
                let product = !(position + 1..close)
                    .any(|inner| depth_zero(tokens, position + 1, inner) && ends_product(tokens, inner));
                if !called && product && zero_factor(tokens, position + 1, close, switches) {
                    return true;
                }
                position = close;
            }
            _ => {}
        }
        position += 1;
    }
    false
}

/// The position of the bracket that closes the one at `open`, or the end of the tokens
fn closing(tokens: &[(Token, usize)], open: usize) -> usize {
    let mut depth = 0usize;
    for (position, (token, _)) in tokens.iter().enumerate().skip(open) {
        match token {
            Token::Open => depth += 1,
            Token::Close => {
                depth -= 1;
                if depth == 0 {
                    return position;
                }
            }
            _ => {}
        }
    }
    tokens.len()
}

/// Whether `tokens[at]` lies at the bracket depth of `tokens[from]`
fn depth_zero(tokens: &[(Token, usize)], from: usize, at: usize) -> bool {
    let mut depth = 0i64;
    for (token, _) in &tokens[from..at] {
        match token {
            Token::Open => depth += 1,
            Token::Close => depth -= 1,
            _ => {}
        }
    }
    depth == 0
}

fn names(tokens: &[(Token, usize)]) -> Vec<String> {
    (0..tokens.len())
        .filter(|&index| !is_call(tokens, index))
        .filter_map(|index| match &tokens[index].0 {
            Token::Name(name) => Some(name.clone()),
            _ => None,
        })
        .collect()
}

// SUBCIRCUIT

struct Defined {
    tokens: Vec<(Token, usize)>,
    statement: usize,
    offset: usize,
}

/// Each instance or model term of the subcircuit that reaches a live draw, directly or through the
/// subcircuit's own parameters, with the file and line of the first such draw. A term of an instance
/// line is named as written, and a model card's term is named `model.<name>`.
fn subcircuit_draws(
    subcircuit: &KitSubcircuit,
    switches: &BTreeMap<String, f64>,
) -> Result<Vec<(String, PathBuf, usize)>> {
    let statements = statements(&subcircuit.text, subcircuit.line);

    // Subcircuit parameters
    let mut defined: BTreeMap<String, Defined> = BTreeMap::new();
    for (index, statement) in statements.iter().enumerate() {
        if matches!(statement.keyword().as_str(), ".param" | ".subckt") {
            for assignment in assignments(statement)? {
                let tokens = tokens(&assignment.value);
                defined.insert(assignment.name, Defined { tokens, statement: index, offset: assignment.offset });
            }
        }
    }

    // Terms that draw
    let mut found: Vec<(String, PathBuf, usize)> = Vec::new();
    for statement in &statements {
        let keyword = statement.keyword();
        let model = keyword == ".model";
        if !(model || keyword.starts_with('m')) {
            continue;
        }
        for assignment in assignments(statement)? {
            let tokens = tokens(&assignment.value);
            let own = live_draws(&tokens, switches).first().map(|offset| statement.line_at(assignment.offset + offset));
            let line = own.or_else(|| {
                let mut seen = BTreeSet::new();
                reached_draw(&names(&tokens), &defined, &statements, switches, &mut seen)
            });
            let Some(line) = line else {
                continue;
            };
            let term = if model { format!("model.{}", assignment.name) } else { assignment.name };
            if !found.iter().any(|(known, _, _)| *known == term) {
                found.push((term, subcircuit.path.clone(), line));
            }
        }
    }
    Ok(found)
}

fn reached_draw(
    names: &[String],
    defined: &BTreeMap<String, Defined>,
    statements: &[Statement],
    switches: &BTreeMap<String, f64>,
    seen: &mut BTreeSet<String>,
) -> Option<usize> {
    for name in names {
        let Some(parameter) = defined.get(name) else {
            continue;
        };
        if !seen.insert(name.clone()) {
            continue;
        }
        if let Some(offset) = live_draws(&parameter.tokens, switches).first() {
            return Some(statements[parameter.statement].line_at(parameter.offset + offset));
        }
        if let Some(line) = reached_draw(&self::names(&parameter.tokens), defined, statements, switches, seen) {
            return Some(line);
        }
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::process::default_path;

    fn process() -> Process {
        Process::load(&default_path()).unwrap()
    }

    fn made_up_kit() -> Process {
        let mut process = process();
        process.combined = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/local_set/combined.lib.spice");
        process
    }

    fn switches(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs.iter().map(|(name, value)| (name.to_ascii_lowercase(), *value)).collect()
    }

    fn draws_of(text: &str, switches: &BTreeMap<String, f64>) -> Vec<(String, usize)> {
        let subcircuit = KitSubcircuit { path: PathBuf::from("kit.spice"), line: 10, text: text.to_string() };
        subcircuit_draws(&subcircuit, switches).unwrap().into_iter().map(|(term, _, line)| (term, line)).collect()
    }

    fn pairs(set: &ParameterSet) -> Vec<(&str, &str)> {
        set.draws.iter().map(|draw| (draw.device.as_str(), draw.parameter.as_str())).collect()
    }

    // EXPRESSIONS

    const ON: [(&str, f64); 2] = [("MC_MM_SWITCH", 1.0), ("mismatch_factor", 1.0)];
    const OFF: [(&str, f64); 2] = [("MC_MM_SWITCH", 0.0), ("mismatch_factor", 1.0)];

    fn live(expression: &str, switches: &BTreeMap<String, f64>) -> usize {
        live_draws(&tokens(expression), switches).len()
    }

    #[test]
    fn draw_is_dead_only_when_its_own_product_holds_a_zero_switch() {
        let term = "sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_mc";
        assert_eq!(live(term, &switches(&ON)), 1);
        assert_eq!(live(term, &switches(&OFF)), 0);
        assert_eq!(live(term, &switches(&[("MC_MM_SWITCH", 1e-9)])), 1);
        assert_eq!(live(term, &BTreeMap::new()), 1);

        // A switch in a neighbouring term, a sum or a function's argument is not a factor of the draw
        assert_eq!(live("MC_MM_SWITCH*a + agauss(0,1,1)", &switches(&OFF)), 1);
        assert_eq!(live("agauss(0,1,1)*x - MC_MM_SWITCH", &switches(&OFF)), 1);
        assert_eq!(live("(a+MC_MM_SWITCH)*gauss(0,1,1)", &switches(&OFF)), 1);
        assert_eq!(live("sqrt(MC_MM_SWITCH)*gauss(0,1,1)", &switches(&OFF)), 1);
        assert_eq!(live("(a*(MC_MM_SWITCH))*gauss(0,1,1)", &switches(&OFF)), 0);
        assert_eq!(live("a*1e-3*-MC_MM_SWITCH*gauss(0,1,1)", &switches(&OFF)), 0);
        assert_eq!(live("sw*(MC_MM_SWITCH*agauss(0,1,1)+b)", &switches(&OFF)), 0);
        assert_eq!(live("agauss + 1", &switches(&ON)), 0);
    }

    #[test]
    fn exponent_signs_do_not_split_a_product() {
        assert_eq!(live("4e-4*MC_MM_SWITCH*agauss(0,1,1)", &switches(&OFF)), 0);
        assert_eq!(live("MC_MM_SWITCH*1.5E+2*agauss(0,1,1)", &switches(&OFF)), 0);
        assert_eq!(live("MC_MM_SWITCH*1.5u-agauss(0,1,1)", &switches(&OFF)), 1);
    }

    // SUBCIRCUITS

    const SUBCIRCUIT: &str = "\
.subckt dev d g s b mult=1
+
.param l = 1 w = 1
+ swx_vth = {sw_vth0+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Mdev d g s b model l = {l} w = {w}
* + mulu0 = {1+sw_mm_u0*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model model.1 nmos
+ level = 54 vth0 = 0.5
.ends dev
";

    #[test]
    fn draw_through_a_subcircuit_parameter_gives_the_line_of_the_draw() {
        assert_eq!(draws_of(SUBCIRCUIT, &switches(&ON)), [("delvto".to_string(), 13)]);
    }

    #[test]
    fn live_mobility_term_is_found_and_a_commented_one_is_not() {
        let live = SUBCIRCUIT.replace("* + mulu0", "+ mulu0");
        assert_eq!(draws_of(&live, &switches(&ON)), [("mulu0".to_string(), 16), ("delvto".to_string(), 13)]);
        let inline = SUBCIRCUIT.replace("* + mulu0 = {", "+ mulu0 = 1 ; {");
        assert_eq!(draws_of(&inline, &switches(&ON)), [("delvto".to_string(), 13)]);
        let dollar = SUBCIRCUIT.replace("* + mulu0 = {", "+ mulu0 = 1 $ {");
        assert_eq!(draws_of(&dollar, &switches(&ON)), [("delvto".to_string(), 13)]);
    }

    #[test]
    fn switched_off_section_draws_nothing() {
        assert!(draws_of(SUBCIRCUIT, &switches(&OFF)).is_empty());
        let live = SUBCIRCUIT.replace("* + mulu0", "+ mulu0");
        assert!(draws_of(&live, &switches(&OFF)).is_empty());
    }

    #[test]
    fn draws_in_other_terms_are_named() {
        let oxide = SUBCIRCUIT.replace("* + mulu0 = {1+sw_mm_u0", "+ deltox = {sw_mm_tox");
        assert_eq!(draws_of(&oxide, &switches(&ON)), [("deltox".to_string(), 16), ("delvto".to_string(), 13)]);
        let model = SUBCIRCUIT.replace("vth0 = 0.5", "vth0 = {0.5+swx_vth}");
        assert_eq!(draws_of(&model, &switches(&ON)), [("delvto".to_string(), 13), ("model.vth0".to_string(), 13)]);
    }

    #[test]
    fn parameters_that_refer_to_each_other_end() {
        let circular = SUBCIRCUIT.replace("+ swx_vth = {sw_vth0+", "+ a = {b} b = {a}\n+ swx_vth = {a+");
        assert_eq!(draws_of(&circular, &switches(&ON)), [("delvto".to_string(), 14)]);
        let looped = circular.replace("+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)", "");
        assert!(draws_of(&looped, &switches(&ON)).is_empty());
    }

    #[test]
    fn unclosed_brace_fails_with_its_line() {
        let text = SUBCIRCUIT.replace("delvto = {swx_vth*(0.008*8/l+0.992)}", "delvto = {swx_vth");
        let subcircuit = KitSubcircuit { path: PathBuf::from("kit.spice"), line: 10, text };
        let error = subcircuit_draws(&subcircuit, &switches(&ON)).unwrap_err().to_string();
        assert!(error.contains("line 17") && error.contains("`{` is not closed"), "{error}");
    }

    // MADE-UP KIT

    #[test]
    fn live_mobility_term_adds_mu0_for_its_device_only() {
        let process = made_up_kit();
        let set = ParameterSet::read(&process, "mm_mobility").unwrap();
        assert_eq!(
            pairs(&set),
            [("nfet_01v8", "Vfb"), ("nfet_01v8", "mu0"), ("pfet_01v8", "Vfb"), ("pfet_01v8_hvt", "Vfb")]
        );
        let mobility = &set.draws[1];
        assert_eq!((mobility.term.as_str(), mobility.line), ("mulu0", 6));
        assert!(mobility.file.ends_with("tests/cases/local_set/models_mobility.spice"), "{}", mobility.file.display());
        assert_eq!(set.indices(&process, "nfet_01v8"), [0, 1]);
        assert_eq!(set.indices(&process, "pfet_01v8_hvt"), [0]);
        assert_eq!(set.describe(), "nfet_01v8 Vfb and mu0, pfet_01v8 Vfb, pfet_01v8_hvt Vfb");
    }

    #[test]
    fn commented_mobility_term_leaves_vfb_alone() {
        let process = made_up_kit();
        let set = ParameterSet::read(&process, "mm_mobility_commented").unwrap();
        assert_eq!(pairs(&set), [("nfet_01v8", "Vfb"), ("pfet_01v8", "Vfb"), ("pfet_01v8_hvt", "Vfb")]);
        assert_eq!(set.indices(&process, "nfet_01v8"), [0]);
    }

    #[test]
    fn section_with_no_live_term_fails_with_its_name() {
        let process = made_up_kit();
        let error = format!("{:#}", ParameterSet::read(&process, "mm_switched_off").unwrap_err());
        assert!(error.contains("section mm_switched_off draws no local parameter of nfet_01v8"), "{error}");
        let error = format!("{:#}", ParameterSet::read(&process, "mm_nokit").unwrap_err());
        assert!(error.contains("no section mm_nokit"), "{error}");
    }

    #[test]
    fn draw_that_no_local_parameter_takes_fails() {
        let process = made_up_kit();
        let error = format!("{:#}", ParameterSet::read(&process, "mm_oxide").unwrap_err());
        assert!(error.contains("section mm_oxide draws `deltox`") && error.contains("models_oxide.spice"), "{error}");

        let mut process = made_up_kit();
        process.local_parameters.retain(|parameter| parameter.name != MOBILITY);
        let error = format!("{:#}", ParameterSet::read(&process, "mm_mobility").unwrap_err());
        assert!(error.contains("declares no local parameter mu0"), "{error}");
    }

    // KIT AS INSTALLED

    #[test]
    fn installed_mismatch_section_draws_the_threshold_alone() {
        let process = process();
        let set = ParameterSet::read(&process, "tt_mm").unwrap();
        assert_eq!(pairs(&set), [("nfet_01v8", "Vfb"), ("pfet_01v8", "Vfb"), ("pfet_01v8_hvt", "Vfb")]);
        for draw in &set.draws {
            assert!(draw.file.ends_with("continuous/models_fet.spice"), "{}", draw.file.display());
            assert_eq!(draw.term, "delvto");
        }
        let error = format!("{:#}", ParameterSet::read(&process, "tt").unwrap_err());
        assert!(error.contains("section tt draws no local parameter"), "{error}");
    }
}
