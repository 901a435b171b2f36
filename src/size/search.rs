// Sizing search

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use super::log::{self, Decision, Evaluation, Record};
use super::{worst, CornerFigures, Figure, Limits, Subject, Vector, COMPARISON_CORNER};
use crate::error::{Error, Result};

/// Steps after the start at which the search stops
pub const STEP_CAP: usize = 64;

/// A candidate's figures or the reason that it failed, with the CPU time
/// that its tools took
pub struct Evaluated {
    pub evaluation: Evaluation,
    pub cpu_seconds: f64,
}

/// Evaluates one width vector on one worker. A candidate that fails DRC,
/// LVS or a bench is an `Ok` holding the reason; an `Err` stops the search.
pub trait Evaluator: Sync {
    fn evaluate(&self, worker: usize, subject: &Subject, vector: &Vector) -> Result<Evaluated>;
}

pub struct Search<'a> {
    pub subject: &'a Subject,
    pub limits: &'a Limits,
    pub evaluator: &'a dyn Evaluator,
    pub workers: usize,
    /// Folder of the log and of the winner's vector
    pub folder: PathBuf,
    pub progress: &'a (dyn Fn(&str) + Sync),
}

/// How a search ended
#[derive(Clone, Debug)]
pub struct Outcome {
    /// The feasible vector written as the cell's sizes, if any
    pub winner: Option<Vector>,
    /// The winner, or the least-violating vector of a failed search
    pub best: Vector,
    /// Steps whose neighbours were evaluated
    pub steps: usize,
    /// Whether the winner beats the uniform start on delay or energy
    pub improves: Option<bool>,
    pub text: String,
}

impl Search<'_> {
    pub fn log_path(&self) -> PathBuf {
        self.folder.join(format!("{}.log.csv", self.subject.name))
    }

    pub fn winner_path(&self) -> PathBuf {
        self.folder.join(format!("{}.toml", self.subject.name))
    }

    /// Runs the search from the uniform start, resuming from the log where
    /// one exists, and writes the winner only when a feasible search ends.
    pub fn run(&self) -> Result<Outcome> {
        let path = self.log_path();
        let (existing, logged) = if path.exists() {
            let logged = log::read(&path, self.subject)?;
            (self.progress)(&format!("{}: resuming from {} ({} lines)", self.subject.name, path.display(), logged.lines.len()));
            (logged.lines, logged.evaluations)
        } else {
            (Vec::new(), BTreeMap::new())
        };
        let mut run = Run {
            search: self,
            path,
            existing,
            logged,
            lines: vec![log::header(self.subject)],
            memo: BTreeMap::new(),
            order: Vec::new(),
        };
        let outcome = run.search()?;
        if run.lines.len() < run.existing.len() {
            return Err(Error::new(format!(
                "{}: line {}: the log goes on after the search's end; it is left as it is",
                run.path.display(),
                run.lines.len() + 1
            )));
        }
        if let Some(winner) = &outcome.winner {
            self.write_winner(winner, &outcome)?;
        }
        (self.progress)(&format!("{}: {}", self.subject.name, outcome.text));
        Ok(outcome)
    }

    fn write_winner(&self, winner: &Vector, outcome: &Outcome) -> Result<()> {
        let text = format!(
            "# {}: winner of the sizing loop after {} steps, written by gecas size with {}\n{}",
            self.subject.name,
            outcome.steps,
            self.log_path().file_name().unwrap_or_default().to_string_lossy(),
            winner.sizes(self.subject).text(&self.subject.groups)
        );
        replace(&self.winner_path(), &text)
    }
}

/// Writes a file whole, so an interruption leaves the old one or the new one.
fn replace(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|e| Error::new(format!("{}: cannot create: {e}", parent.display())))?;
    }
    let mut temporary = path.as_os_str().to_owned();
    temporary.push(".part");
    std::fs::write(&temporary, text).map_err(|e| Error::new(format!("{}: cannot write: {e}", path.display())))?;
    std::fs::rename(&temporary, path).map_err(|e| Error::new(format!("{}: cannot write: {e}", path.display())))
}

/// Checks an evaluator's figures against the subject's corners and rounds
/// them to the log's digits.
pub fn checked(subject: &Subject, evaluation: Evaluation) -> Evaluation {
    let figures = evaluation?;
    let corners = subject.corners();
    for (corner, values) in &figures {
        let Some((_, kinds)) = corners.iter().find(|(name, _)| name == corner) else {
            return Err(format!("figures at {corner}, which the loop does not simulate for this cell"));
        };
        if let Some(kind) = values.keys().find(|k| !kinds.contains(k)) {
            return Err(format!("{corner}.{}, which the loop does not simulate there", kind.name()));
        }
    }
    let mut out = CornerFigures::new();
    for (corner, kinds) in corners {
        for &kind in kinds {
            let value = match figures.get(corner).and_then(|values| values.get(&kind)) {
                Some(v) if v.is_finite() && *v >= 0.0 => *v,
                Some(v) => return Err(format!("{corner}.{} = {v} is not a finite, non-negative number", kind.name())),
                None => return Err(format!("no {} at {corner}", kind.name())),
            };
            out.entry(corner.to_string()).or_default().insert(kind, kind.quantise(value));
        }
    }
    Ok(out)
}

struct Run<'a, 'b> {
    search: &'a Search<'b>,
    path: PathBuf,
    /// Lines of the log found at the start, header first
    existing: Vec<String>,
    /// Evaluations read from that log
    logged: BTreeMap<Vector, (usize, Evaluation)>,
    /// Lines of this run, header first
    lines: Vec<String>,
    /// Every evaluation of this run, with the step that made it
    memo: BTreeMap<Vector, (usize, Evaluation)>,
    /// Vectors in the order of evaluation
    order: Vec<Vector>,
}

impl Run<'_, '_> {
    fn worst(&self, vector: &Vector) -> Option<BTreeMap<Figure, f64>> {
        self.memo.get(vector).and_then(|(_, e)| e.as_ref().ok()).map(worst)
    }

    fn record(&self, step: usize, vector: &Vector, decision: Decision) -> Record {
        let (evaluated, evaluation) = self.memo[vector].clone();
        Record { step, evaluated, vector: vector.clone(), evaluation, decision }
    }

    fn search(&mut self) -> Result<Outcome> {
        let subject = self.search.subject;
        let limits = self.search.limits;

        // Start
        let start = Vector::uniform(subject);
        self.evaluate(0, std::slice::from_ref(&start))?;
        self.emit(&[self.record(0, &start, Decision::Start)], None)?;
        let mut current = start.clone();
        let mut taken = BTreeSet::from([start.clone()]);
        let mut steps = 0;
        let mut ended = None;

        // Steps
        for step in 1..=STEP_CAP {
            let neighbours = current.neighbours(subject);
            let fresh: Vec<Vector> = neighbours.iter().filter(|v| !self.memo.contains_key(v)).cloned().collect();
            self.evaluate(step, &fresh)?;
            steps = step;

            let here = self.worst(&current);
            let feasible = here.as_ref().is_some_and(|w| limits.feasible(w));
            let mut choice: Option<(&Vector, f64)> = None;
            for vector in &neighbours {
                let Some(there) = self.worst(vector) else { continue };
                let key = if feasible {
                    if !limits.feasible(&there) || there[&Figure::Energy] >= here.as_ref().unwrap()[&Figure::Energy] {
                        continue;
                    }
                    there[&Figure::Energy]
                } else {
                    if taken.contains(vector) {
                        continue;
                    }
                    limits.violation(&there)
                };
                // Strictly less, so ties go to the first group in order
                if choice.is_none_or(|(_, best)| key < best) {
                    choice = Some((vector, key));
                }
            }
            let choice = choice.map(|(v, _)| v.clone());

            let mut records: Vec<Record> = fresh
                .iter()
                .map(|v| self.record(step, v, if Some(v) == choice.as_ref() { Decision::Taken } else { Decision::NotTaken }))
                .collect();
            if let Some(vector) = choice.as_ref().filter(|v| !fresh.contains(v)) {
                records.push(self.record(step, vector, Decision::Taken));
            }
            self.emit(&records, None)?;

            match choice {
                Some(vector) => {
                    (self.search.progress)(&format!("{} step {step}: took {}", subject.name, vector.label(subject)));
                    taken.insert(vector.clone());
                    current = vector;
                }
                None => {
                    ended = Some(if feasible { "no feasible neighbour lowers the energy" } else { "no neighbour left" });
                    break;
                }
            }
        }

        // Outcome
        let reason = ended.unwrap_or("step cap of 64 reached");
        let feasible = self.worst(&current).is_some_and(|w| limits.feasible(&w));
        let outcome = if feasible {
            let improves = self.improves(&start, &current);
            let compared = match improves {
                Some(true) => "improves 1",
                Some(false) => "improves 0",
                None => "improves unknown, the start failed",
            };
            Outcome {
                winner: Some(current.clone()),
                best: current.clone(),
                steps,
                improves,
                text: format!("winner after {steps} steps, {reason}; {compared}"),
            }
        } else {
            let best = self.best().unwrap_or(start.clone());
            Outcome {
                winner: None,
                best,
                steps,
                improves: None,
                text: format!("failed search after {steps} steps, {reason}; best vector found, no winner written"),
            }
        };
        self.emit(&[self.record(steps, &outcome.best, Decision::Taken)], Some(&outcome.text))?;
        Ok(outcome)
    }

    /// The least-violating vector evaluated, the first on ties
    fn best(&self) -> Option<Vector> {
        let limits = self.search.limits;
        let mut best: Option<(&Vector, f64)> = None;
        for vector in &self.order {
            if let Some(w) = self.worst(vector) {
                let violation = limits.violation(&w);
                if best.is_none_or(|(_, b)| violation < b) {
                    best = Some((vector, violation));
                }
            }
        }
        best.map(|(v, _)| v.clone())
    }

    /// Winner against start at the comparison corner: lower delay or lower
    /// energy. The area is the same, since no rung changes the footprint.
    fn improves(&self, start: &Vector, winner: &Vector) -> Option<bool> {
        let at = |v: &Vector| -> Option<(f64, f64)> {
            let figures = self.memo.get(v)?.1.as_ref().ok()?.get(COMPARISON_CORNER)?;
            Some((*figures.get(&Figure::Delay)?, *figures.get(&Figure::Energy)?))
        };
        let (start_delay, start_energy) = at(start)?;
        let (delay, energy) = at(winner)?;
        Some(delay < start_delay || energy < start_energy)
    }

    /// Evaluates the vectors that neither this run nor the log has, on the
    /// workers, and keeps every result in the order given.
    fn evaluate(&mut self, step: usize, vectors: &[Vector]) -> Result<()> {
        let subject = self.search.subject;
        let mut pending = Vec::new();
        let mut from_log = 0;
        for vector in vectors {
            if let Some((_, evaluation)) = self.logged.get(vector) {
                self.memo.insert(vector.clone(), (step, evaluation.clone()));
                from_log += 1;
            } else {
                pending.push(vector.clone());
            }
        }
        if from_log > 0 {
            (self.search.progress)(&format!("{} step {step}: {from_log} candidates from the log", subject.name));
        }
        if !pending.is_empty() && self.lines.len() < self.existing.len() {
            return Err(Error::new(format!(
                "{}: line {}: the log does not follow from the search, which needs {} that the log never evaluated; it is left as it is",
                self.path.display(),
                self.lines.len() + 1,
                pending[0].label(subject)
            )));
        }

        let results = self.run_workers(step, &pending);
        for (vector, result) in pending.iter().zip(results) {
            let evaluation = result?;
            self.memo.insert(vector.clone(), (step, evaluation));
        }
        self.order.extend(vectors.iter().cloned());
        Ok(())
    }

    fn run_workers(&self, step: usize, vectors: &[Vector]) -> Vec<Result<Evaluation>> {
        let search = self.search;
        let subject = search.subject;
        let count = vectors.len();
        let next = AtomicUsize::new(0);
        let stop = AtomicBool::new(false);
        let results: Mutex<Vec<Option<Result<Evaluation>>>> = Mutex::new((0..count).map(|_| None).collect());
        std::thread::scope(|scope| {
            for worker in 0..search.workers.max(1).min(count) {
                let (next, stop, results) = (&next, &stop, &results);
                scope.spawn(move || loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    if index >= count || stop.load(Ordering::SeqCst) {
                        break;
                    }
                    let vector = &vectors[index];
                    let started = Instant::now();
                    let result = search.evaluator.evaluate(worker, subject, vector);
                    let wall = started.elapsed().as_secs_f64();
                    let (result, summary) = match result {
                        Ok(evaluated) => {
                            let evaluation = checked(subject, evaluated.evaluation);
                            let summary = format!(
                                "{}; {wall:.1} s wall, {:.1} s CPU",
                                summary(search.limits, &evaluation),
                                evaluated.cpu_seconds
                            );
                            (Ok(evaluation), summary)
                        }
                        Err(error) => {
                            stop.store(true, Ordering::SeqCst);
                            let summary = format!("stopped the search: {error}");
                            (Err(error), summary)
                        }
                    };
                    (search.progress)(&format!(
                        "{} step {step} candidate {}/{count} on worker {worker}: {}: {summary}",
                        subject.name,
                        index + 1,
                        vector.label(subject)
                    ));
                    results.lock().unwrap()[index] = Some(result);
                });
            }
        });
        let stopped = || Err(Error::new("stopped before it ran, after another candidate's error"));
        results.into_inner().unwrap().into_iter().map(|r| r.unwrap_or_else(stopped)).collect()
    }

    /// Appends lines, checking them against the log that is being resumed,
    /// and writes the log once it grows past that log.
    fn emit(&mut self, records: &[Record], outcome: Option<&str>) -> Result<()> {
        for record in records {
            let line = log::line(self.search.subject, self.search.limits, record, outcome);
            let index = self.lines.len();
            if let Some(old) = self.existing.get(index) {
                if *old != line {
                    return Err(Error::new(format!(
                        "{}: line {}: differs from the search's replay, which gives '{line}'; the log is left as it is",
                        self.path.display(),
                        index + 1
                    )));
                }
            }
            self.lines.push(line);
        }
        if self.lines.len() > self.existing.len() {
            let mut text = self.lines.join("\n");
            text.push('\n');
            replace(&self.path, &text)?;
        }
        Ok(())
    }
}

/// One-line figures of a candidate for the progress lines
fn summary(limits: &Limits, evaluation: &Evaluation) -> String {
    match evaluation {
        Err(reason) => format!("failed: {reason}"),
        Ok(figures) => {
            let worst = worst(figures);
            let values: Vec<String> =
                worst.iter().map(|(f, v)| format!("{} {:.*}", f.name(), f.decimals().min(2), v)).collect();
            let verdict = if limits.feasible(&worst) { "feasible" } else { "infeasible" };
            format!("{}, {verdict}", values.join(", "))
        }
    }
}
