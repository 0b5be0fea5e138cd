use std::collections::HashMap;

use anyhow::{bail, Context, Result};

use super::writer::{pg_type_name, sdf_condition};
use super::{
    Cell, Conditions, Direction, Header, InternalPower, Leakage, Library, PgPin, PgType, Pin, SigmaPair, Table, Timing,
    TimingSense,
};

// SYNTAX TREE

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Symbol(char),
}

struct Statement {
    name: String,
    line: usize,
    kind: StatementKind,
}

enum StatementKind {
    Simple(String),
    Complex(Vec<String>),
    Group(Group),
}

struct Group {
    arguments: Vec<String>,
    statements: Vec<Statement>,
}

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        match character {
            '\n' => {
                line += 1;
                at += 1;
            }
            '\\' if characters.get(at + 1) == Some(&'\n') => at += 1,
            _ if character.is_whitespace() => at += 1,
            '/' if characters.get(at + 1) == Some(&'*') => {
                let start = line;
                at += 2;
                loop {
                    match characters.get(at) {
                        None => bail!("line {start}: comment is not closed"),
                        Some('*') if characters.get(at + 1) == Some(&'/') => break,
                        Some('\n') => line += 1,
                        Some(_) => {}
                    }
                    at += 1;
                }
                at += 2;
            }
            '"' => {
                let start = line;
                let mut content = String::new();
                at += 1;
                loop {
                    match characters.get(at) {
                        None | Some('\n') => bail!("line {start}: string is not closed"),
                        Some('"') => break,
                        Some(other) => content.push(*other),
                    }
                    at += 1;
                }
                at += 1;
                tokens.push((Token::Text(content), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                tokens.push((Token::Symbol(character), line));
                at += 1;
            }
            _ => {
                let mut word = String::new();
                while let Some(&next) = characters.get(at) {
                    if next.is_whitespace() || "(){}:;,\"".contains(next) {
                        break;
                    }
                    word.push(next);
                    at += 1;
                }
                tokens.push((Token::Word(word), line));
            }
        }
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let (token, _) =
            self.tokens.get(self.at).cloned().with_context(|| format!("line {}: the file ends early", self.line()))?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, symbol: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Symbol(found) if found == symbol => Ok(()),
            other => bail!("line {line}: expected `{symbol}`, found {other:?}"),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(value) | Token::Text(value) => Ok(value),
            other => bail!("line {line}: expected a value, found {other:?}"),
        }
    }

    fn statement(&mut self) -> Result<Statement> {
        let line = self.line();
        let name = match self.next()? {
            Token::Word(name) => name,
            other => bail!("line {line}: expected an attribute or group name, found {other:?}"),
        };
        match self.next()? {
            Token::Symbol(':') => {
                let value = self.value()?;
                self.expect(';')?;
                Ok(Statement { name, line, kind: StatementKind::Simple(value) })
            }
            Token::Symbol('(') => {
                let mut arguments = Vec::new();
                if self.tokens.get(self.at).map(|(token, _)| token) == Some(&Token::Symbol(')')) {
                    self.at += 1;
                } else {
                    loop {
                        arguments.push(self.value()?);
                        let line = self.line();
                        match self.next()? {
                            Token::Symbol(',') => {}
                            Token::Symbol(')') => break,
                            other => bail!("line {line}: expected `,` or `)`, found {other:?}"),
                        }
                    }
                }
                let line_after = self.line();
                match self.next()? {
                    Token::Symbol(';') => Ok(Statement { name, line, kind: StatementKind::Complex(arguments) }),
                    Token::Symbol('{') => {
                        let mut statements = Vec::new();
                        while self.tokens.get(self.at).map(|(token, _)| token) != Some(&Token::Symbol('}')) {
                            if self.at >= self.tokens.len() {
                                bail!("line {line}: the file ends early, group {name} is not closed");
                            }
                            statements.push(self.statement()?);
                        }
                        self.at += 1;
                        Ok(Statement { name, line, kind: StatementKind::Group(Group { arguments, statements }) })
                    }
                    other => bail!("line {line_after}: expected `;` or `{{`, found {other:?}"),
                }
            }
            other => bail!("line {line}: expected `:` or `(` after {name}, found {other:?}"),
        }
    }
}

// GROUP ACCESS

/// The statements of one group, taken one by one so that anything left over is refused.
struct Contents {
    place: String,
    line: usize,
    arguments: Vec<String>,
    statements: Vec<Option<Statement>>,
}

impl Contents {
    fn new(place: String, line: usize, group: Group) -> Contents {
        Contents {
            place,
            line,
            arguments: group.arguments,
            statements: group.statements.into_iter().map(Some).collect(),
        }
    }

    fn name(&self) -> Result<String> {
        match &self.arguments[..] {
            [name] => Ok(name.clone()),
            _ => bail!("line {}: {} needs one name, has {:?}", self.line, self.place, self.arguments),
        }
    }

    fn take_all(&mut self, name: &str) -> Vec<Statement> {
        let mut taken = Vec::new();
        for slot in self.statements.iter_mut() {
            if slot.as_ref().is_some_and(|statement| statement.name == name) {
                taken.push(slot.take().unwrap());
            }
        }
        taken
    }

    fn take_optional(&mut self, name: &str) -> Result<Option<Statement>> {
        let mut taken = self.take_all(name);
        match taken.len() {
            0 => Ok(None),
            1 => Ok(taken.pop()),
            _ => bail!("line {}: {} has {name} {} times", taken[1].line, self.place, taken.len()),
        }
    }

    fn simple_optional(&mut self, name: &str) -> Result<Option<(String, usize)>> {
        match self.take_optional(name)? {
            None => Ok(None),
            Some(Statement { kind: StatementKind::Simple(value), line, .. }) => Ok(Some((value, line))),
            Some(statement) => bail!("line {}: {name} of {} is not a simple attribute", statement.line, self.place),
        }
    }

    fn text(&mut self, name: &str) -> Result<String> {
        self.text_optional(name)?.with_context(|| format!("line {}: {} has no {name}", self.line, self.place))
    }

    fn text_optional(&mut self, name: &str) -> Result<Option<String>> {
        Ok(self.simple_optional(name)?.map(|(value, _)| value))
    }

    fn number(&mut self, name: &str) -> Result<f64> {
        self.number_optional(name)?.with_context(|| format!("line {}: {} has no {name}", self.line, self.place))
    }

    fn number_optional(&mut self, name: &str) -> Result<Option<f64>> {
        match self.simple_optional(name)? {
            None => Ok(None),
            Some((value, line)) => {
                Ok(Some(parse_number(&value).with_context(|| format!("line {line}: {name} of {}", self.place))?))
            }
        }
    }

    fn complex_all(&mut self, name: &str) -> Result<Vec<(Vec<String>, usize)>> {
        self.take_all(name)
            .into_iter()
            .map(|statement| match statement.kind {
                StatementKind::Complex(arguments) => Ok((arguments, statement.line)),
                _ => bail!("line {}: {name} of {} is not a complex attribute", statement.line, self.place),
            })
            .collect()
    }

    fn complex(&mut self, name: &str) -> Result<(Vec<String>, usize)> {
        let mut all = self.complex_all(name)?;
        match all.len() {
            1 => Ok(all.pop().unwrap()),
            count => bail!("line {}: {} has {name} {count} times, not once", self.line, self.place),
        }
    }

    fn groups(&mut self, name: &str, place: impl Fn(usize) -> String) -> Result<Vec<Contents>> {
        self.take_all(name)
            .into_iter()
            .enumerate()
            .map(|(count, statement)| match statement.kind {
                StatementKind::Group(group) => Ok(Contents::new(place(count), statement.line, group)),
                _ => bail!("line {}: {name} of {} is not a group", statement.line, self.place),
            })
            .collect()
    }

    fn finish(self) -> Result<()> {
        if let Some(statement) = self.statements.into_iter().flatten().next() {
            bail!("line {}: {} has an unexpected {}", statement.line, self.place, statement.name);
        }
        Ok(())
    }
}

fn parse_number(text: &str) -> Result<f64> {
    let value: f64 = text.trim().parse().with_context(|| format!("`{text}` is not a number"))?;
    if !value.is_finite() {
        bail!("`{text}` is not a finite number");
    }
    Ok(value)
}

fn number_list(text: &str) -> Result<Vec<f64>> {
    text.split(',').map(parse_number).collect()
}

// LIBRARY

/// Reads a library written by `write_library`. Anything the writer does not write is refused.
pub fn read_library(text: &str) -> Result<Library> {
    let tokens = tokenize(text)?;
    let mut parser = Parser { tokens, at: 0 };
    let statement = parser.statement()?;
    if parser.at != parser.tokens.len() {
        bail!("line {}: text after the library group", parser.line());
    }
    let group = match statement.kind {
        StatementKind::Group(group) if statement.name == "library" => group,
        _ => bail!("line {}: the file does not hold a library group", statement.line),
    };
    let mut library = Contents::new("the library".to_string(), statement.line, group);
    let name = library.name()?;

    // HEADER
    if library.text("delay_model")? != "table_lookup" {
        bail!("the library's delay_model is not table_lookup");
    }
    let (capacitive_load_unit, line) = library.complex("capacitive_load_unit")?;
    let capacitive_load_unit = match &capacitive_load_unit[..] {
        [scale, unit] => {
            (parse_number(scale).with_context(|| format!("line {line}: capacitive_load_unit"))?, unit.clone())
        }
        _ => bail!("line {line}: capacitive_load_unit needs a scale and a unit"),
    };
    let header = Header {
        time_unit: library.text("time_unit")?,
        voltage_unit: library.text("voltage_unit")?,
        current_unit: library.text("current_unit")?,
        leakage_power_unit: library.text("leakage_power_unit")?,
        pulling_resistance_unit: library.text("pulling_resistance_unit")?,
        capacitive_load_unit,
        input_threshold_pct_rise: library.number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: library.number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: library.number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: library.number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: library.number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: library.number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: library.number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: library.number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: library.number("slew_derate_from_library")?,
        default_max_transition: library.number("default_max_transition")?,
    };

    // CONDITIONS
    let mut operating = one_group(&mut library, "operating_conditions")?;
    let conditions = Conditions {
        name: operating.name()?,
        process: operating.number("process")?,
        voltage: operating.number("voltage")?,
        temperature: operating.number("temperature")?,
    };
    operating.finish()?;
    if library.text("default_operating_conditions")? != conditions.name {
        bail!("default_operating_conditions does not name operating_conditions {}", conditions.name);
    }
    for (attribute, value) in [
        ("nom_process", conditions.process),
        ("nom_voltage", conditions.voltage),
        ("nom_temperature", conditions.temperature),
    ] {
        if library.number(attribute)? != value {
            bail!("{attribute} differs from operating_conditions {}", conditions.name);
        }
    }
    let voltages = library
        .complex_all("voltage_map")?
        .into_iter()
        .map(|(arguments, line)| match &arguments[..] {
            [name, value] => {
                Ok((name.clone(), parse_number(value).with_context(|| format!("line {line}: voltage_map"))?))
            }
            _ => bail!("line {line}: voltage_map needs a name and a voltage"),
        })
        .collect::<Result<Vec<_>>>()?;

    // TEMPLATES
    let mut templates = HashMap::new();
    for (group, variable_1) in
        [("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")]
    {
        for mut template in library.groups(group, |_| group.to_string())? {
            let name = template.name()?;
            template.place = format!("{group} {name}");
            if template.text("variable_1")? != variable_1
                || template.text("variable_2")? != "total_output_net_capacitance"
            {
                bail!("line {}: {group} {name} has other variables than the writer's", template.line);
            }
            let rows = number_list(&single_text(template.complex("index_1")?)?)?.len();
            let columns = number_list(&single_text(template.complex("index_2")?)?)?.len();
            template.finish()?;
            templates.insert(name, (group, rows, columns));
        }
    }

    // CELLS
    let cells = library
        .groups("cell", |count| format!("cell {count}"))?
        .into_iter()
        .map(|cell| read_cell(cell, &templates, &voltages))
        .collect::<Result<Vec<_>>>()?;
    library.finish()?;

    Ok(Library { name, comments: comments(text), header, conditions, voltages, cells })
}

fn comments(text: &str) -> Vec<String> {
    text.lines()
        .take_while(|line| line.starts_with("/* "))
        .filter_map(|line| line.strip_prefix("/* ")?.strip_suffix(" */").map(str::to_string))
        .collect()
}

fn single_text((arguments, line): (Vec<String>, usize)) -> Result<String> {
    match <[String; 1]>::try_from(arguments) {
        Ok([text]) => Ok(text),
        Err(_) => bail!("line {line}: expected one quoted list"),
    }
}

type Templates = HashMap<String, (&'static str, usize, usize)>;

fn read_cell(mut cell: Contents, templates: &Templates, voltages: &[(String, f64)]) -> Result<Cell> {
    let name = cell.name()?;
    cell.place = format!("cell {name}");
    let area = cell.number("area")?;

    let mut pg_pins = Vec::new();
    for mut pg_pin in cell.groups("pg_pin", |_| format!("a pg_pin of cell {name}"))? {
        let pin_name = pg_pin.name()?;
        let pg_type_text = pg_pin.text("pg_type")?;
        let pg_type = [PgType::PrimaryPower, PgType::PrimaryGround, PgType::Nwell, PgType::Pwell]
            .into_iter()
            .find(|pg_type| pg_type_name(*pg_type) == pg_type_text)
            .with_context(|| format!("line {}: pg_pin {pin_name} has pg_type {pg_type_text}", pg_pin.line))?;
        let voltage_name = pg_pin.text("voltage_name")?;
        if !voltages.iter().any(|(voltage, _)| *voltage == voltage_name) {
            bail!("line {}: pg_pin {pin_name} names voltage {voltage_name}, which has no voltage_map", pg_pin.line);
        }
        pg_pin.finish()?;
        pg_pins.push(PgPin { name: pin_name, pg_type, voltage_name });
    }
    let primary = |pg_type: PgType| {
        let names: Vec<&str> =
            pg_pins.iter().filter(|pin| pin.pg_type == pg_type).map(|pin| pin.name.as_str()).collect();
        match names[..] {
            [name] => Ok(name.to_string()),
            _ => bail!("cell {name} has {} pg_pins of type {}, not one", names.len(), pg_type_name(pg_type)),
        }
    };
    let power_pin = primary(PgType::PrimaryPower)?;
    let ground_pin = primary(PgType::PrimaryGround)?;

    let mut leakage = Vec::new();
    for mut state in cell.groups("leakage_power", |_| format!("a leakage_power group of cell {name}"))? {
        leakage.push(Leakage { when: state.text("when")?, value: state.number("value")? });
        state.finish()?;
    }
    let cell_leakage_power = cell.number_optional("cell_leakage_power")?;
    match cell_leakage_power {
        None if leakage.is_empty() => {}
        Some(mean) if !leakage.is_empty() => {
            let expected = leakage.iter().map(|state| state.value).sum::<f64>() / leakage.len() as f64;
            if (mean - expected).abs() > 1e-8 * expected.abs().max(mean.abs()) {
                bail!("cell {name} has cell_leakage_power {mean}, not the mean {expected} of its states");
            }
        }
        _ => bail!("cell {name} has cell_leakage_power without leakage_power states, or states without it"),
    }

    let pins = cell
        .groups("pin", |_| format!("a pin of cell {name}"))?
        .into_iter()
        .map(|pin| read_pin(pin, &name, templates, &power_pin, &ground_pin))
        .collect::<Result<Vec<_>>>()?;
    cell.finish()?;
    Ok(Cell { name, area, pg_pins, pins, leakage })
}

fn read_pin(mut pin: Contents, cell: &str, templates: &Templates, power_pin: &str, ground_pin: &str) -> Result<Pin> {
    let name = pin.name()?;
    pin.place = format!("pin {name} of cell {cell}");
    let direction = match pin.text("direction")?.as_str() {
        "input" => Direction::Input,
        "output" => Direction::Output,
        other => bail!("line {}: {} has direction {other}", pin.line, pin.place),
    };
    for (attribute, expected) in [("related_power_pin", power_pin), ("related_ground_pin", ground_pin)] {
        let found = pin.text(attribute)?;
        if found != expected {
            bail!("line {}: {} has {attribute} {found}, not {expected}", pin.line, pin.place);
        }
    }

    let place = pin.place.clone();
    let timings = pin
        .groups("timing", |count| format!("timing group {count} of {place}"))?
        .into_iter()
        .map(|timing| read_timing(timing, templates))
        .collect::<Result<Vec<_>>>()?;
    let internal_power = pin
        .groups("internal_power", |count| format!("internal_power group {count} of {place}"))?
        .into_iter()
        .map(|power| read_internal_power(power, templates))
        .collect::<Result<Vec<_>>>()?;

    let read = Pin {
        name,
        direction,
        capacitance: pin.number_optional("capacitance")?,
        rise_capacitance: pin.number_optional("rise_capacitance")?,
        fall_capacitance: pin.number_optional("fall_capacitance")?,
        max_transition: pin.number_optional("max_transition")?,
        max_capacitance: pin.number_optional("max_capacitance")?,
        function: pin.text_optional("function")?,
        timings,
        internal_power,
    };
    pin.finish()?;
    Ok(read)
}

fn read_timing(mut timing: Contents, templates: &Templates) -> Result<Timing> {
    let related_pin = timing.text("related_pin")?;
    timing.place = format!("{} from {related_pin}", timing.place);
    let timing_sense = match timing.text("timing_sense")?.as_str() {
        "positive_unate" => TimingSense::PositiveUnate,
        "negative_unate" => TimingSense::NegativeUnate,
        "non_unate" => TimingSense::NonUnate,
        other => bail!("line {}: {} has timing_sense {other}", timing.line, timing.place),
    };
    if timing.text("timing_type")? != "combinational" {
        bail!("line {}: {} is not combinational", timing.line, timing.place);
    }
    let when = timing.text_optional("when")?;
    let sdf_cond = timing.text_optional("sdf_cond")?;
    let expected = when.as_deref().map(sdf_condition).transpose()?;
    if sdf_cond != expected {
        bail!("line {}: {} has sdf_cond {sdf_cond:?} for when {when:?}", timing.line, timing.place);
    }

    let cell_rise = nominal_table(&mut timing, "cell_rise", templates)?;
    let cell_fall = nominal_table(&mut timing, "cell_fall", templates)?;
    let rise_transition = nominal_table(&mut timing, "rise_transition", templates)?;
    let fall_transition = nominal_table(&mut timing, "fall_transition", templates)?;
    let sigma_cell_rise = sigma_tables(&mut timing, "ocv_sigma_cell_rise", &cell_rise, templates)?;
    let sigma_cell_fall = sigma_tables(&mut timing, "ocv_sigma_cell_fall", &cell_fall, templates)?;
    let sigma_rise_transition = sigma_tables(&mut timing, "ocv_sigma_rise_transition", &rise_transition, templates)?;
    let sigma_fall_transition = sigma_tables(&mut timing, "ocv_sigma_fall_transition", &fall_transition, templates)?;
    timing.finish()?;
    Ok(Timing {
        related_pin,
        timing_sense,
        when,
        cell_rise,
        cell_fall,
        rise_transition,
        fall_transition,
        sigma_cell_rise,
        sigma_cell_fall,
        sigma_rise_transition,
        sigma_fall_transition,
    })
}

fn read_internal_power(mut power: Contents, templates: &Templates) -> Result<InternalPower> {
    let related_pin = power.text("related_pin")?;
    power.place = format!("{} from {related_pin}", power.place);
    let when = power.text_optional("when")?;
    let rise_power = power_table(&mut power, "rise_power", templates)?;
    let fall_power = power_table(&mut power, "fall_power", templates)?;
    power.finish()?;
    Ok(InternalPower { related_pin, when, rise_power, fall_power })
}

// TABLES

fn one_group(parent: &mut Contents, name: &str) -> Result<Contents> {
    let place = format!("{name} of {}", parent.place);
    let mut groups = parent.groups(name, |_| place.clone())?;
    match groups.len() {
        1 => Ok(groups.pop().unwrap()),
        count => bail!("line {}: {} has {name} {count} times, not once", parent.line, parent.place),
    }
}

fn nominal_table(parent: &mut Contents, name: &str, templates: &Templates) -> Result<Table> {
    let group = one_group(parent, name)?;
    read_table(group, "lu_table_template", templates)
}

fn power_table(parent: &mut Contents, name: &str, templates: &Templates) -> Result<Table> {
    let group = one_group(parent, name)?;
    read_table(group, "power_lut_template", templates)
}

fn sigma_tables(parent: &mut Contents, name: &str, nominal: &Table, templates: &Templates) -> Result<SigmaPair> {
    let place = format!("{name} of {}", parent.place);
    let mut early = None;
    let mut late = None;
    for mut group in parent.groups(name, |_| place.clone())? {
        let slot = match group.text("sigma_type")?.as_str() {
            "early" => &mut early,
            "late" => &mut late,
            other => bail!("line {}: {place} has sigma_type {other}", group.line),
        };
        if slot.is_some() {
            bail!("line {}: {place} repeats a sigma_type", group.line);
        }
        let table = read_table(group, "lu_table_template", templates)?;
        if table.index_1 != nominal.index_1 || table.index_2 != nominal.index_2 {
            bail!("{place} has other indices than its nominal table");
        }
        *slot = Some(table);
    }
    match (early, late) {
        (Some(early), Some(late)) => Ok(SigmaPair { early, late }),
        _ => bail!("line {}: {place} needs one early and one late table", parent.line),
    }
}

fn read_table(mut group: Contents, template_group: &str, templates: &Templates) -> Result<Table> {
    let template = group.name()?;
    let index_1 =
        number_list(&single_text(group.complex("index_1")?)?).with_context(|| format!("index_1 of {}", group.place))?;
    let index_2 =
        number_list(&single_text(group.complex("index_2")?)?).with_context(|| format!("index_2 of {}", group.place))?;
    let (values, line) = group.complex("values")?;
    let values = values
        .iter()
        .map(|row| number_list(row).with_context(|| format!("line {line}: values of {}", group.place)))
        .collect::<Result<Vec<_>>>()?;

    match templates.get(&template) {
        Some((kind, rows, columns)) if *kind == template_group => {
            if (*rows, *columns) != (index_1.len(), index_2.len()) {
                bail!(
                    "line {}: {} has {} by {} indices on template {template}",
                    group.line,
                    group.place,
                    index_1.len(),
                    index_2.len()
                );
            }
        }
        _ => bail!("line {}: {} names {template}, which is no {template_group}", group.line, group.place),
    }
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!(
            "line {line}: {} has values in rows of {:?} for {} by {} indices",
            group.place,
            values.iter().map(Vec::len).collect::<Vec<_>>(),
            index_1.len(),
            index_2.len()
        );
    }
    group.finish()?;
    Ok(Table { index_1, index_2, values })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sample::{sample_library, sample_path};
    use crate::liberty::writer::write_library;

    /// Walks the Debug text of two libraries side by side, so every number of every field
    /// is compared without listing the fields here.
    fn assert_close(expected: &Library, found: &Library) {
        let split = |library: &Library| {
            let text = format!("{library:?}");
            let mut pieces = Vec::new();
            let mut current = String::new();
            let mut numeric = false;
            for character in text.chars() {
                let is_numeric = character.is_ascii_digit() || ".-e+".contains(character) && numeric;
                if is_numeric != numeric && !current.is_empty() {
                    pieces.push((numeric, std::mem::take(&mut current)));
                }
                numeric = is_numeric || character.is_ascii_digit();
                current.push(character);
            }
            pieces.push((numeric, current));
            pieces
        };
        let (expected, found) = (split(expected), split(found));
        assert_eq!(expected.len(), found.len(), "the libraries differ in shape");
        for ((numeric, left), (_, right)) in expected.iter().zip(&found) {
            match (numeric, left.parse::<f64>(), right.parse::<f64>()) {
                (true, Ok(left), Ok(right)) => {
                    assert!((left - right).abs() <= 1e-9 * left.abs(), "{left} read back as {right}")
                }
                _ => assert_eq!(left, right),
            }
        }
    }

    #[test]
    fn sample_file_is_what_the_writer_writes() {
        let written = write_library(&sample_library()).unwrap();
        let committed = std::fs::read_to_string(sample_path()).unwrap();
        assert!(written == committed, "tests/cases/liberty/sample.lib differs from write_library(sample_library())");
    }

    #[test]
    fn round_trip_of_the_sample() {
        let library = sample_library();
        let read = read_library(&write_library(&library).unwrap()).unwrap();
        assert_close(&library, &read);
        assert_eq!(read.cells[1].pins[2].timings[1].when.as_deref(), Some("!B"));
        assert_eq!(read.cells[0].pins[1].timings[0].sigma_cell_rise.early.values[2][3], 0.0199260);
    }

    #[test]
    fn round_trip_of_awkward_numbers() {
        let mut library = sample_library();
        let table = &mut library.cells[0].pins[1].timings[0].sigma_cell_fall.late;
        table.values[0] = vec![1.0 / 3.0, -2.0 / 7.0, 1e-17, 0.0];
        table.values[2][3] = 123456.789012345;
        library.cells[0].leakage[1].value = 4.43982e-5;
        library.cells[0].area = std::f64::consts::PI;
        let read = read_library(&write_library(&library).unwrap()).unwrap();
        assert_close(&library, &read);
    }

    #[test]
    fn values_count_not_matching_indices_fails() {
        let text = std::fs::read_to_string(sample_path()).unwrap();
        let short_row = text.replacen(
            "\"0.01755400000, 0.03193200000, 0.09766000000, 0.3852200000\"",
            "\"0.01755400000, 0.03193200000, 0.09766000000\"",
            1,
        );
        assert_ne!(short_row, text);
        let error = format!("{:#}", read_library(&short_row).unwrap_err());
        assert!(error.contains("cell_rise") && error.contains("rows of [3, 4, 4]"), "{error}");

        let missing_row = text.replacen(
            ", \\\n                        \"0.1191700000, 0.1343600000, 0.2038000000, 0.5076000000\"",
            "",
            1,
        );
        assert_ne!(missing_row, text);
        let error = format!("{:#}", read_library(&missing_row).unwrap_err());
        assert!(error.contains("rows of [4, 4] for 3 by 4"), "{error}");
    }

    #[test]
    fn garbled_liberty_fails() {
        let text = std::fs::read_to_string(sample_path()).unwrap();
        let cases = [
            (text[..text.len() / 2].to_string(), "ends early"),
            (text.replacen("area : 16.26560000;", "area : 16.2656O;", 1), "is not a number"),
            (text.replacen("timing_sense : negative_unate;", "timing_sense : negative_unate", 1), "expected `;`"),
            (text.replacen("sigma_type : \"late\";", "sigma_type : \"early\";", 1), "repeats a sigma_type"),
            (text.replacen("sdf_cond : \"!B\";", "sdf_cond : \"B\";", 1), "sdf_cond"),
            (
                text.replacen("direction : input;", "direction : input;\n            clock : true;", 1),
                "unexpected clock",
            ),
            (text.replacen("nom_voltage : 1.800000000;", "nom_voltage : 1.600000000;", 1), "nom_voltage differs"),
            (
                text.replacen("cell_leakage_power : 0.006850000000;", "cell_leakage_power : 0.006900000000;", 1),
                "not the mean",
            ),
            ("library (\"x\") {\n    delay_model : \"table_lookup\";\n".to_string(), "group library is not closed"),
            ("cell (\"x\") { }".to_string(), "does not hold a library group"),
            (String::new(), "ends early"),
        ];
        for (garbled, expected) in cases {
            let error = format!("{:#}", read_library(&garbled).unwrap_err());
            assert!(error.contains(expected), "expected `{expected}` in: {error}");
        }
    }
}
