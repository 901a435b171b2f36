// Liberty reader

use std::path::Path;

use crate::error::{Error, Result};

/// One `kind (names) { ... }` group of a Liberty file
#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub line: usize,
    /// The groups from the cell down, as in `cell X, pin Y, timing`
    pub place: String,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Attribute {
    pub key: String,
    pub value: Value,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    /// `key : value ;`, unquoted
    Simple(String),
    /// `key (args) ;`, each argument unquoted
    Complex(Vec<String>),
}

/// A lookup table in the file's own units; a one-axis table has an empty
/// index_2 and one row of values
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Rows along index_1
    pub values: Vec<Vec<f64>>,
    /// File, line and place of the table, for messages
    pub source: String,
}

/// A whole Liberty file
#[derive(Clone, Debug, PartialEq)]
pub struct Liberty {
    pub file: String,
    pub library: Group,
}

impl Group {
    pub fn name(&self) -> &str {
        self.names.first().map(String::as_str).unwrap_or("")
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    pub fn pins(&self) -> impl Iterator<Item = &Group> {
        self.children("pin")
    }

    pub fn timings(&self) -> impl Iterator<Item = &Group> {
        self.children("timing")
    }

    /// The value of a simple attribute, the first where it is repeated
    pub fn value(&self, key: &str) -> Option<&str> {
        self.attributes.iter().find_map(|a| match &a.value {
            Value::Simple(text) if a.key == key => Some(text.as_str()),
            _ => None,
        })
    }

    /// The arguments of a complex attribute
    pub fn arguments(&self, key: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|a| match &a.value {
            Value::Complex(args) if a.key == key => Some(args.as_slice()),
            _ => None,
        })
    }
}

impl Liberty {
    pub fn read(path: &Path) -> Result<Liberty> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
        Liberty::parse(&path.display().to_string(), &text)
    }

    pub fn parse(file: &str, text: &str) -> Result<Liberty> {
        let tokens = tokens(file, text)?;
        let mut parser = Parser { file, tokens, next: 0 };
        let library = parser.top()?;
        Ok(Liberty { file: file.to_string(), library })
    }

    /// The library group's name
    pub fn name(&self) -> &str {
        self.library.name()
    }

    /// A message that points at one line of the file
    pub fn fault(&self, line: usize, message: impl std::fmt::Display) -> Error {
        Error::new(format!("{}:{line}: {message}", self.file))
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        let mut found = self.library.children("cell").filter(|c| c.names.iter().any(|n| n == name));
        match (found.next(), found.next()) {
            (Some(cell), None) => Ok(cell),
            (Some(_), Some(again)) => Err(self.fault(again.line, format!("cell {name} is given twice"))),
            (None, _) => Err(Error::new(format!("{}: has no cell {name}", self.file))),
        }
    }

    /// A simple attribute that the group must hold exactly once
    pub fn required<'a>(&self, group: &'a Group, key: &str) -> Result<&'a str> {
        let mut found = group.attributes.iter().filter(|a| a.key == key);
        match (found.next(), found.next()) {
            (Some(Attribute { value: Value::Simple(text), .. }), None) => Ok(text),
            (Some(first), None) => Err(self.fault(first.line, format!("{}: {key} must be a simple attribute", group.place))),
            (Some(_), Some(again)) => Err(self.fault(again.line, format!("{}: {key} is given twice", group.place))),
            (None, _) => Err(self.fault(group.line, format!("{}: has no {key}", group.place))),
        }
    }

    /// A table group of the given kind, read in full and checked for shape
    pub fn table(&self, group: &Group, kind: &str) -> Result<Table> {
        let mut found = group.children(kind);
        let table = match (found.next(), found.next()) {
            (Some(table), None) => table,
            (Some(_), Some(again)) => return Err(self.fault(again.line, format!("{}: {kind} is given twice", group.place))),
            (None, _) => return Err(self.fault(group.line, format!("{}: has no {kind} table", group.place))),
        };
        let source = format!("{}:{}: {}", self.file, table.line, table.place);
        let numbers = |key: &str| -> Result<Option<Vec<Vec<f64>>>> {
            let Some(attribute) = table.attributes.iter().find(|a| a.key == key) else {
                return Ok(None);
            };
            let Value::Complex(args) = &attribute.value else {
                return Err(self.fault(attribute.line, format!("{}: {key} must be a list in parentheses", table.place)));
            };
            let row = |arg: &String| -> Result<Vec<f64>> {
                arg.split(',')
                    .map(|entry| {
                        let entry = entry.trim();
                        entry.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| {
                            self.fault(attribute.line, format!("{}: {key} entry '{entry}' is not a number", table.place))
                        })
                    })
                    .collect()
            };
            args.iter().map(row).collect::<Result<Vec<_>>>().map(Some)
        };
        let axis = |key: &str| -> Result<Option<Vec<f64>>> {
            match numbers(key)? {
                None => Ok(None),
                Some(rows) if rows.len() == 1 => Ok(rows.into_iter().next()),
                Some(_) => Err(self.fault(table.line, format!("{}: {key} must be one quoted list", table.place))),
            }
        };

        // Read the axes and values
        let index_1 = axis("index_1")?.ok_or_else(|| self.fault(table.line, format!("{}: has no index_1", table.place)))?;
        let index_2 = axis("index_2")?.unwrap_or_default();
        let values = numbers("values")?.ok_or_else(|| self.fault(table.line, format!("{}: has no values", table.place)))?;

        // Check the shape against the axes
        let (rows, columns) = if index_2.is_empty() { (1, index_1.len()) } else { (index_1.len(), index_2.len()) };
        if values.len() != rows || values.iter().any(|row| row.len() != columns) {
            let found: Vec<String> = values.iter().map(|row| row.len().to_string()).collect();
            return Err(self.fault(
                table.line,
                format!("{}: values must be {rows} rows of {columns}, found rows of {}", table.place, found.join(", ")),
            ));
        }
        Ok(Table { index_1, index_2, values, source })
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Kind {
    Word,
    Text,
    Mark(char),
}

#[derive(Clone, Debug)]
struct Token {
    kind: Kind,
    text: String,
    line: usize,
}

impl Token {
    fn shown(&self) -> String {
        match self.kind {
            Kind::Text => format!("\"{}\"", self.text),
            _ => format!("'{}'", self.text),
        }
    }
}

fn fault(file: &str, line: usize, message: impl std::fmt::Display) -> Error {
    Error::new(format!("{file}:{line}: {message}"))
}

/// A backslash that ends its line, with any blanks before the newline;
/// returns the characters it spans
fn continuation(chars: &[char], at: usize) -> Option<usize> {
    let mut end = at + 1;
    while end < chars.len() && matches!(chars[end], ' ' | '\t' | '\r') {
        end += 1;
    }
    (end < chars.len() && chars[end] == '\n').then_some(end + 1 - at)
}

fn tokens(file: &str, text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < chars.len() {
        let c = chars[at];

        // Skip blanks and joined lines
        if c == '\n' {
            line += 1;
            at += 1;
            continue;
        }
        if c.is_whitespace() {
            at += 1;
            continue;
        }
        if c == '\\' {
            let span = continuation(&chars, at).ok_or_else(|| fault(file, line, "a backslash must end its line"))?;
            line += 1;
            at += span;
            continue;
        }

        // Skip a comment
        if c == '/' && chars.get(at + 1) == Some(&'*') {
            let start = line;
            at += 2;
            loop {
                match chars.get(at) {
                    None => return Err(fault(file, start, "comment is not closed")),
                    Some('*') if chars.get(at + 1) == Some(&'/') => break,
                    Some('\n') => line += 1,
                    _ => {}
                }
                at += 1;
            }
            at += 2;
            continue;
        }

        // Read a quoted string, which may go on over a backslash
        if c == '"' {
            let start = line;
            let mut text = String::new();
            at += 1;
            loop {
                match chars.get(at) {
                    None | Some('\n') => return Err(fault(file, start, "string is not closed on its line")),
                    Some('"') => break,
                    Some('\\') => match continuation(&chars, at) {
                        Some(span) => {
                            line += 1;
                            at += span;
                            continue;
                        }
                        None => {
                            text.push('\\');
                            if let Some(next) = chars.get(at + 1).filter(|n| **n != '\n') {
                                text.push(*next);
                                at += 1;
                            }
                        }
                    },
                    Some(other) => text.push(*other),
                }
                at += 1;
            }
            at += 1;
            out.push(Token { kind: Kind::Text, text, line: start });
            continue;
        }

        // Read a mark or a bare word
        if "(){}:;,".contains(c) {
            out.push(Token { kind: Kind::Mark(c), text: c.to_string(), line });
            at += 1;
            continue;
        }
        let mut word = String::new();
        while let Some(&next) = chars.get(at) {
            let comment = next == '/' && chars.get(at + 1) == Some(&'*');
            if next.is_whitespace() || "(){}:;,\"\\".contains(next) || comment {
                break;
            }
            word.push(next);
            at += 1;
        }
        out.push(Token { kind: Kind::Word, text: word, line });
    }
    Ok(out)
}

struct Parser<'a> {
    file: &'a str,
    tokens: Vec<Token>,
    next: usize,
}

/// One statement before it is sorted into its group
enum Statement {
    Attribute(Attribute),
    Group(Group),
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn take(&mut self) -> Option<Token> {
        let token = self.tokens.get(self.next).cloned();
        self.next += 1;
        token
    }

    /// The line of the next token, or of the last one at the end of the file
    fn line(&self) -> usize {
        self.peek().or(self.tokens.last()).map(|t| t.line).unwrap_or(1)
    }

    fn found(&self) -> String {
        self.peek().map(Token::shown).unwrap_or_else(|| "the end of the file".to_string())
    }

    fn fail(&self, line: usize, message: impl std::fmt::Display) -> Error {
        fault(self.file, line, message)
    }

    fn is_mark(&self, mark: char) -> bool {
        self.peek().is_some_and(|t| t.kind == Kind::Mark(mark))
    }

    fn top(&mut self) -> Result<Group> {
        let library = match self.statement("", 0)? {
            Statement::Group(group) if group.kind == "library" => group,
            Statement::Group(group) => return Err(self.fail(group.line, format!("the file must hold a library group, not {}", group.kind))),
            Statement::Attribute(attribute) => {
                return Err(self.fail(attribute.line, format!("the file must hold a library group, not the attribute {}", attribute.key)))
            }
        };
        if let Some(token) = self.peek() {
            return Err(self.fail(token.line, format!("{} follows the library group", token.shown())));
        }
        Ok(library)
    }

    fn statement(&mut self, parent: &str, depth: usize) -> Result<Statement> {
        let key = match self.take() {
            Some(token) if token.kind == Kind::Word => token,
            Some(token) => return Err(self.fail(token.line, format!("expected an attribute or group name, found {}", token.shown()))),
            None => return Err(self.fail(self.line(), "the file is empty")),
        };
        let line = key.line;
        let key = key.text;

        // Read a simple attribute
        if self.is_mark(':') {
            self.next += 1;
            let value = match self.peek() {
                Some(token) if matches!(token.kind, Kind::Word | Kind::Text) => token.text.clone(),
                _ => return Err(self.fail(self.line(), format!("expected the value of {key}, found {}", self.found()))),
            };
            self.next += 1;
            if !self.is_mark(';') {
                return Err(self.fail(self.tokens[self.next - 1].line, format!("expected ; after {key} : {value}, found {}", self.found())));
            }
            self.next += 1;
            return Ok(Statement::Attribute(Attribute { key, value: Value::Simple(value), line }));
        }
        if !self.is_mark('(') {
            return Err(self.fail(self.line(), format!("expected : or ( after {key}, found {}", self.found())));
        }
        self.next += 1;

        // Read the arguments
        let mut args = Vec::new();
        if self.is_mark(')') {
            self.next += 1;
        } else {
            loop {
                match self.peek() {
                    Some(token) if matches!(token.kind, Kind::Word | Kind::Text) => args.push(token.text.clone()),
                    _ => return Err(self.fail(self.line(), format!("expected an argument of {key}, found {}", self.found()))),
                }
                self.next += 1;
                if self.is_mark(',') {
                    self.next += 1;
                } else if self.is_mark(')') {
                    self.next += 1;
                    break;
                } else {
                    return Err(self.fail(self.line(), format!("expected , or ) in {key} (...), found {}", self.found())));
                }
            }
        }

        // Close a complex attribute
        if self.is_mark(';') {
            self.next += 1;
            return Ok(Statement::Attribute(Attribute { key, value: Value::Complex(args), line }));
        }
        if !self.is_mark('{') {
            let after = self.tokens[self.next - 1].line;
            return Err(self.fail(after, format!("expected ; or {{ after {key} (...), found {}", self.found())));
        }
        self.next += 1;

        // Read the group's body. Names are shown in the place down to the
        // pins only, because below them they name templates.
        let label = if args.is_empty() || depth > 2 { key.clone() } else { format!("{key} {}", args.join(" ")) };
        let place = if parent.is_empty() { label } else { format!("{parent}, {label}") };
        let inner = if key == "library" { "" } else { place.as_str() };
        let mut group = Group { kind: key, names: args, line, place: place.clone(), attributes: Vec::new(), groups: Vec::new() };
        loop {
            if self.is_mark('}') {
                self.next += 1;
                break;
            }
            if self.peek().is_none() {
                return Err(self.fail(line, format!("{} is not closed by }}", group.place)));
            }
            match self.statement(inner, depth + 1)? {
                Statement::Attribute(attribute) => group.attributes.push(attribute),
                Statement::Group(child) => group.groups.push(child),
            }
        }
        Ok(Statement::Group(group))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = r#"/* a small library */
library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("inv") {
        area : 2.5;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, \
                              0.02");
                    values ("1, 2", \
                            "3, 4");
                }
            }
        }
    }
}
"#;

    fn parsed(text: &str) -> Result<Liberty> {
        Liberty::parse("small.lib", text)
    }

    /// Expects a refusal that names the file and line, and some text
    fn refused(text: &str, line: usize, expected: &str) {
        let message = parsed(text).unwrap_err().to_string();
        println!("refused: {message}");
        assert!(message.starts_with(&format!("small.lib:{line}: ")), "{message}");
        assert!(message.contains(expected), "{message}");
    }

    #[test]
    fn groups_attributes_and_tables_are_read() {
        let liberty = parsed(SMALL).unwrap();
        assert_eq!(liberty.name(), "small");
        assert_eq!(liberty.library.value("time_unit"), Some("1ns"));
        assert_eq!(liberty.library.arguments("capacitive_load_unit"), Some(&["1".to_string(), "pf".to_string()][..]));
        let cell = liberty.cell("inv").unwrap();
        assert_eq!(cell.value("area"), Some("2.5"));
        let pin = cell.pins().next().unwrap();
        assert_eq!(pin.name(), "Y");
        let timing = pin.timings().next().unwrap();
        assert_eq!(timing.place, "cell inv, pin Y, timing");
        assert_eq!(liberty.required(timing, "related_pin").unwrap(), "A");
        let table = liberty.table(timing, "cell_rise").unwrap();
        assert_eq!(table.index_1, vec![0.1, 0.2]);
        assert_eq!(table.index_2, vec![0.01, 0.02]);
        assert_eq!(table.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        assert_eq!(table.source, "small.lib:11: cell inv, pin Y, timing, cell_rise");
    }

    #[test]
    fn absent_entries_are_named() {
        let liberty = parsed(SMALL).unwrap();
        let message = liberty.cell("nand").unwrap_err().to_string();
        assert_eq!(message, "small.lib: has no cell nand");
        let timing = liberty.cell("inv").unwrap().pins().next().unwrap().timings().next().unwrap();
        let message = liberty.table(timing, "cell_fall").unwrap_err().to_string();
        assert_eq!(message, "small.lib:9: cell inv, pin Y, timing: has no cell_fall table");
        let message = liberty.required(timing, "timing_type").unwrap_err().to_string();
        assert_eq!(message, "small.lib:9: cell inv, pin Y, timing: has no timing_type");
    }

    #[test]
    fn tables_of_the_wrong_shape_are_refused() {
        let text = SMALL.replace("\"1, 2\"", "\"1, 2, 5\"");
        let liberty = parsed(&text).unwrap();
        let timing = liberty.cell("inv").unwrap().pins().next().unwrap().timings().next().unwrap();
        let message = liberty.table(timing, "cell_rise").unwrap_err().to_string();
        assert!(message.contains("small.lib:11: ") && message.contains("2 rows of 2"), "{message}");
        let text = SMALL.replace("\"3, 4\"", "\"3, x4\"");
        let liberty = parsed(&text).unwrap();
        let timing = liberty.cell("inv").unwrap().pins().next().unwrap().timings().next().unwrap();
        let message = liberty.table(timing, "cell_rise").unwrap_err().to_string();
        assert!(message.contains("small.lib:15: ") && message.contains("'x4' is not a number"), "{message}");
    }

    #[test]
    fn garbled_text_is_refused_at_its_line() {
        refused(&SMALL.replace("area : 2.5;", "area : 2.5"), 6, "expected ; after area");
        refused(&SMALL.replace("direction : \"output\";", "direction : \"output;"), 8, "string is not closed");
        refused(&SMALL.replace("/* a small library */", "/* a small library"), 1, "comment is not closed");
        refused(&SMALL.replace("cell (\"inv\") {", "cell (\"inv\") {{"), 5, "expected an attribute or group name");
        refused(&SMALL.replace("        }\n    }\n}\n", "        }\n    }\n"), 2, "library small is not closed");
        refused(&format!("{SMALL}junk;\n"), 22, "'junk' follows the library group");
        refused(&SMALL.replace("area : 2.5;", "area : 2.5; }"), 21, "'}' follows the library group");
        refused(&SMALL.replace("index_1 (\"0.1, 0.2\");", "index_1 (\"0.1, 0.2\" \"0.3\");"), 12, "expected , or )");
        refused(&SMALL.replace("area : 2.5;", "area 2.5;"), 6, "expected : or ( after area");
        refused(&SMALL.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"; \\ x"), 3, "backslash must end its line");
        refused("", 1, "the file is empty");
    }
}
