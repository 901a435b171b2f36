// Sizing log

use std::collections::BTreeMap;
use std::path::Path;

use super::{worst, CornerFigures, Figure, Limits, Subject, Vector};
use crate::error::{Error, Result};
use crate::geometry::{to_um, Coord};

/// A candidate's figures, or the reason that it failed
pub type Evaluation = std::result::Result<CornerFigures, String>;

/// What a step did with a candidate that did not fail
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Decision {
    Start,
    Taken,
    NotTaken,
}

/// One line of the log
#[derive(Clone, Debug)]
pub struct Record {
    /// The step that decided on the candidate
    pub step: usize,
    /// The step that evaluated it; earlier than `step` when a step takes a
    /// vector that an earlier step evaluated
    pub evaluated: usize,
    pub vector: Vector,
    pub evaluation: Evaluation,
    pub decision: Decision,
}

/// First field of the closing line
pub const CLOSING: &str = "end";

pub fn header(subject: &Subject) -> String {
    let mut fields = vec!["step".to_string(), "evaluated".to_string()];
    fields.extend(subject.groups.iter().map(|g| g.name.to_string()));
    fields.push("flavour".to_string());
    for (corner, figures) in subject.corners() {
        fields.extend(figures.iter().map(|f| format!("{corner}.{}", f.name())));
    }
    fields.extend(subject.figures().iter().map(|f| format!("worst.{}", f.name())));
    fields.extend(["violation", "feasible", "decision"].map(String::from));
    fields.join(",")
}

/// A log line of a candidate, or with `outcome` the closing line that names
/// the winner or the best vector found
pub fn line(subject: &Subject, limits: &Limits, record: &Record, outcome: Option<&str>) -> String {
    let mut fields = vec![
        if outcome.is_some() { CLOSING.to_string() } else { record.step.to_string() },
        record.evaluated.to_string(),
    ];
    fields.extend(record.vector.widths(subject).iter().map(|&w| format!("{:.3}", to_um(w))));
    fields.push(if record.vector.hvt { "hvt" } else { "standard" }.to_string());
    match &record.evaluation {
        Ok(figures) => {
            for (corner, kinds) in subject.corners() {
                fields.extend(kinds.iter().map(|&f| format!("{:.*}", f.decimals(), figures[corner][&f])));
            }
            let worst = worst(figures);
            fields.extend(subject.figures().iter().map(|&f| format!("{:.*}", f.decimals(), worst[&f])));
            fields.push(format!("{:.4}", limits.violation(&worst)));
            fields.push(if limits.feasible(&worst) { "yes" } else { "no" }.to_string());
        }
        Err(_) => {
            let blanks = subject.corners().iter().map(|(_, f)| f.len()).sum::<usize>() + subject.figures().len() + 1;
            fields.extend(std::iter::repeat_n(String::new(), blanks));
            fields.push("no".to_string());
        }
    }
    let decision = match (outcome, &record.evaluation, record.decision) {
        (Some(text), _, _) => text.to_string(),
        (None, Err(reason), _) => format!("failed: {}", reason.replace(['\n', '\r'], " ")),
        (None, Ok(_), Decision::Start) => "start".to_string(),
        (None, Ok(_), Decision::Taken) => "taken".to_string(),
        (None, Ok(_), Decision::NotTaken) => "not taken".to_string(),
    };
    fields.push(decision);
    fields.iter().map(|f| quote(f)).collect::<Vec<_>>().join(",")
}

fn quote(field: &str) -> String {
    if field.contains([',', '"']) {
        format!("\"{}\"", field.replace('"', "\"\""))
    } else {
        field.to_string()
    }
}

fn split(text: &str) -> std::result::Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut chars = text.chars().peekable();
    let mut quoted = false;
    let mut started = true;
    while let Some(c) = chars.next() {
        if quoted {
            match c {
                '"' if chars.peek() == Some(&'"') => {
                    field.push('"');
                    chars.next();
                }
                '"' => {
                    quoted = false;
                    if !matches!(chars.peek(), None | Some(',')) {
                        return Err("text follows a closing quote".to_string());
                    }
                }
                _ => field.push(c),
            }
        } else {
            match c {
                ',' => {
                    fields.push(std::mem::take(&mut field));
                    started = true;
                    continue;
                }
                '"' if started && field.is_empty() => quoted = true,
                '"' => return Err("a quote inside an unquoted field".to_string()),
                _ => field.push(c),
            }
        }
        started = false;
    }
    if quoted {
        return Err("a quoted field is not closed".to_string());
    }
    fields.push(field);
    Ok(fields)
}

/// A log read back: its lines, and each vector's figures as first evaluated
pub struct Logged {
    pub lines: Vec<String>,
    pub evaluations: BTreeMap<Vector, (usize, Evaluation)>,
    pub finished: bool,
}

/// Reads a log for resuming. Any line that the loop would not have written
/// is an error that names the file and line.
pub fn read(path: &Path, subject: &Subject) -> Result<Logged> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
    parse(path, &text, subject)
}

pub fn parse(path: &Path, text: &str, subject: &Subject) -> Result<Logged> {
    let file = path.display();
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    if lines.is_empty() {
        return Err(Error::new(format!("{file}: empty, with no header line")));
    }
    let expected = header(subject);
    let mut logged = Logged { lines: Vec::new(), evaluations: BTreeMap::new(), finished: false };
    for (index, raw) in lines.iter().enumerate() {
        let number = index + 1;
        let at = |message: String| Error::new(format!("{file}: line {number}: {message}"));
        let Some(line) = raw.strip_suffix('\n') else {
            return Err(at("truncated, with no end of line".to_string()));
        };
        if logged.finished {
            return Err(at("follows the closing line".to_string()));
        }
        if index == 0 {
            if line != expected {
                return Err(at(format!("header is not that of {}: expected '{expected}'", subject.name)));
            }
            logged.lines.push(line.to_string());
            continue;
        }
        let record = parse_line(subject, line).map_err(at)?;
        if let Some(record) = record {
            logged.evaluations.entry(record.vector.clone()).or_insert((record.evaluated, record.evaluation));
        } else {
            logged.finished = true;
        }
        logged.lines.push(line.to_string());
    }
    Ok(logged)
}

/// Parses one line after the header; None for the closing line.
fn parse_line(subject: &Subject, line: &str) -> std::result::Result<Option<Record>, String> {
    let fields = split(line)?;
    let width = header(subject).split(',').count();
    if fields.len() != width {
        return Err(format!("{} fields where the header has {width}", fields.len()));
    }
    let mut field = fields.iter().map(String::as_str);
    let mut next = || field.next().unwrap_or_default();

    let step_text = next();
    let closing = step_text == CLOSING;
    let step = if closing { 0 } else { count(step_text, "step")? };
    let evaluated = count(next(), "evaluated")?;
    if !closing && evaluated > step {
        return Err(format!("evaluated at step {evaluated}, after its own step {step}"));
    }

    let mut widths: Vec<Coord> = Vec::new();
    for group in &subject.groups {
        let text = next();
        let value: f64 = text.parse().map_err(|_| format!("{} = '{text}' is not a width in um", group.name))?;
        if !value.is_finite() || format!("{value:.3}") != text {
            return Err(format!("{} = '{text}' is not a width in um with three decimals", group.name));
        }
        widths.push((value * 1000.0).round() as Coord);
    }
    let hvt = match next() {
        "standard" => false,
        "hvt" => true,
        other => return Err(format!("flavour = '{other}' must be standard or hvt")),
    };
    let vector = Vector::from_widths(subject, &widths, hvt)?;

    let mut figures = CornerFigures::new();
    let mut blanks = 0;
    let mut values = 0;
    for (corner, kinds) in subject.corners() {
        for &kind in kinds {
            let text = next();
            if text.is_empty() {
                blanks += 1;
                continue;
            }
            values += 1;
            let value = number(text, corner, kind)?;
            figures.entry(corner.to_string()).or_default().insert(kind, value);
        }
    }
    if blanks > 0 && values > 0 {
        return Err("some corner figures are given and some are blank".to_string());
    }
    for kind in subject.figures() {
        let text = next();
        if !text.is_empty() {
            number(text, "worst", kind)?;
        }
    }
    let _violation = next();
    let feasible = next();
    if feasible != "yes" && feasible != "no" {
        return Err(format!("feasible = '{feasible}' must be yes or no"));
    }
    let decision_text = next();
    if closing {
        return Ok(None);
    }

    let (evaluation, decision) = match decision_text {
        "start" | "taken" | "not taken" if blanks > 0 => return Err(format!("'{decision_text}' with no figures")),
        "start" => (Ok(figures), Decision::Start),
        "taken" => (Ok(figures), Decision::Taken),
        "not taken" => (Ok(figures), Decision::NotTaken),
        other => match other.strip_prefix("failed: ") {
            Some(reason) if values == 0 => (Err(reason.to_string()), Decision::NotTaken),
            Some(_) => return Err("a failed candidate with figures".to_string()),
            None => return Err(format!("decision = '{other}' is not start, taken, not taken or failed: REASON")),
        },
    };
    Ok(Some(Record { step, evaluated, vector, evaluation, decision }))
}

fn count(text: &str, name: &str) -> std::result::Result<usize, String> {
    text.parse().map_err(|_| format!("{name} = '{text}' is not a step number"))
}

fn number(text: &str, corner: &str, kind: Figure) -> std::result::Result<f64, String> {
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        _ => Err(format!("{corner}.{} = '{text}' is not a number", kind.name())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fields_split_with_quotes() {
        assert_eq!(split("a,\"b, c\",\"d \"\"e\"\"\",").unwrap(), ["a", "b, c", "d \"e\"", ""]);
        assert_eq!(split("").unwrap(), [""]);
        assert!(split("a,\"b").is_err());
        assert!(split("a,\"b\"c").is_err());
        assert!(split("a,b\"c").is_err());
        for text in ["plain", "with, comma", "with \"quote\""] {
            assert_eq!(split(&quote(text)).unwrap(), [text]);
        }
    }
}
