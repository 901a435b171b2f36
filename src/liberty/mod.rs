// Characterisation and Liberty

pub mod characterise;
pub mod logic;
pub mod model;
pub mod pool;
pub mod read;
pub mod spice;
pub mod wave;
pub mod write;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use characterise::{Case, Constraint, Family, Gathered, Quiet, Search};
use logic::Logic;
use pool::{Job, Output, Work};
use spice::{Circuit, Corner};

use crate::error::{Error, Result};

/// A cell to characterise, with the netlist that sign-off extracted
pub struct Subject {
    pub logic: Logic,
    pub netlist: PathBuf,
    pub ports: Vec<&'static str>,
    pub area: f64,
    pub footprint: String,
}

/// Reads the port order of a cell's extracted netlist, which must hold
/// exactly the ports of the cell's schematic
pub fn netlist_ports(path: &Path, cell: &str, expected: &[&'static str]) -> Result<Vec<&'static str>> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::new(format!("{}: cannot read: {e}; run signoff extract first", path.display())))?;
    let mut words: Vec<String> = Vec::new();
    let mut inside = false;
    for line in text.lines() {
        let lower = line.trim().to_lowercase();
        if lower.starts_with(".subckt ") {
            inside = lower.split_whitespace().nth(1) == Some(&cell.to_lowercase());
            if inside {
                words.extend(line.split_whitespace().skip(2).map(str::to_string));
            }
        } else if inside && line.starts_with('+') {
            words.extend(line[1..].split_whitespace().map(str::to_string));
        } else if inside {
            break;
        }
    }
    if words.is_empty() {
        return Err(Error::new(format!("{}: no .subckt {cell}", path.display())));
    }
    let ports: Vec<&'static str> = words
        .iter()
        .map(|w| expected.iter().copied().find(|p| p.eq_ignore_ascii_case(w)))
        .collect::<Option<_>>()
        .ok_or_else(|| Error::new(format!("{}: .subckt {cell} has ports {}, not those of its schematic", path.display(), words.join(" "))))?;
    if ports.len() != expected.len() {
        return Err(Error::new(format!("{}: .subckt {cell} has {} ports, its schematic {}", path.display(), ports.len(), expected.len())));
    }
    Ok(ports)
}

enum Task {
    Delay { at: usize, cases: Vec<Case> },
    Quiet { at: usize, quiets: Vec<Quiet> },
    Leakage { at: usize, states: Vec<(String, Vec<bool>, Vec<bool>)> },
    /// A constraint table's searches, with each trial's search, gap and times
    Constraint { at: usize, key: (usize, Constraint, bool), runs: Vec<(usize, f64, characterise::Instants)> },
}

/// One subject at one corner
struct Unit<'a> {
    subject: &'a Subject,
    corner: &'a Corner,
    models: &'a [String],
    folder: PathBuf,
}

impl Unit<'_> {
    fn circuit(&self) -> Circuit<'_> {
        Circuit {
            cell: &self.subject.logic.cell,
            netlist: &self.subject.netlist,
            ports: &self.subject.ports,
            inputs: &self.subject.logic.inputs,
            outputs: &self.subject.logic.outputs,
            models: self.models,
            corner: self.corner,
        }
    }

    fn label(&self, what: &str) -> String {
        format!("{} {} at {}", self.subject.logic.cell, what, self.corner.name)
    }

    fn transient(&self, what: &str, folder: &str, trials: Vec<spice::Trial>) -> Result<Job> {
        let circuit = self.circuit();
        let label = self.label(what);
        let deck = circuit.transient_deck(&format!("gecas liberty: {label}"), &trials)?;
        Ok(Job { label, folder: self.folder.join(folder), deck, work: Work::Transient { names: circuit.vectors(), trials } })
    }
}

fn kind_name(kind: Constraint) -> &'static str {
    match kind {
        Constraint::Setup => "setup",
        Constraint::Hold => "hold",
    }
}

/// Characterises every subject at every corner and returns each corner's
/// Liberty text. Nothing is written here.
pub fn characterise(subjects: &[Subject], corners: &[Corner], kit_root: &Path, work: &Path, workers: usize) -> Result<Vec<(Corner, String)>> {
    let models: Vec<Vec<String>> = corners.iter().map(|c| spice::models(kit_root, &c.process)).collect::<Result<_>>()?;
    let mut units = Vec::new();
    for (c, corner) in corners.iter().enumerate() {
        for subject in subjects {
            units.push(Unit { subject, corner, models: &models[c], folder: work.join(&corner.name).join(&subject.logic.cell) });
        }
    }
    let mut gathered: Vec<Gathered> = units.iter().map(|_| Gathered::default()).collect();
    let mut searches: BTreeMap<(usize, (usize, Constraint, bool)), Vec<Search>> = BTreeMap::new();

    // First round: delays, quiet edges, leakage and the constraints' first gaps
    let mut jobs = Vec::new();
    let mut tasks = Vec::new();
    for (at, unit) in units.iter().enumerate() {
        let logic = &unit.subject.logic;
        for p in 0..logic.data.len() {
            let cases = characterise::delay_cases(logic, Family::Data(p), &[0.0; 5]);
            let pin = logic.data[p].pin;
            jobs.push(unit.transient(&format!("{pin} arcs"), &format!("arcs_{pin}"), cases.iter().map(|c| c.trial.clone()).collect())?);
            tasks.push(Task::Delay { at, cases });
        }
        if logic.clocked() {
            let quiets = characterise::quiet_trials(logic);
            jobs.push(unit.transient("quiet edges", "quiet", quiets.iter().map(|q| q.trial.clone()).collect())?);
            tasks.push(Task::Quiet { at, quiets });
        }
        let states = characterise::leakage_states(logic);
        let circuit = unit.circuit();
        let levels: Vec<(Vec<bool>, Vec<bool>)> = states.iter().map(|(_, i, o)| (i.clone(), o.clone())).collect();
        let label = unit.label("leakage");
        let (deck, names) = circuit.operating_deck(&format!("gecas liberty: {label}"), &levels);
        jobs.push(Job { deck, label, folder: unit.folder.join("leakage"), work: Work::Operating { names } });
        tasks.push(Task::Leakage { at, states });
        for p in (0..logic.data.len()).filter(|_| logic.clocked()) {
            for kind in [Constraint::Setup, Constraint::Hold] {
                for rising in [true, false] {
                    searches.insert((at, (p, kind, rising)), characterise::searches(logic, p, kind, rising));
                }
            }
        }
    }
    let constraint_jobs = |round: usize, searches: &BTreeMap<(usize, (usize, Constraint, bool)), Vec<Search>>| -> Result<(Vec<Job>, Vec<Task>)> {
        let mut jobs = Vec::new();
        let mut tasks = Vec::new();
        for ((at, key), found) in searches {
            let unit = &units[*at];
            let logic = &unit.subject.logic;
            let mut trials = Vec::new();
            let mut runs = Vec::new();
            for (k, search) in found.iter().enumerate() {
                for gap in search.gaps(round) {
                    let (trial, instants) = search.trial(logic, gap);
                    runs.push((k, gap, instants));
                    trials.push(trial);
                }
            }
            if trials.is_empty() {
                continue;
            }
            let (p, kind, rising) = *key;
            let edge = if rising { "rise" } else { "fall" };
            let pin = logic.data[p].pin;
            let what = format!("{} of {pin} {edge}, round {}", kind_name(kind), round + 1);
            jobs.push(unit.transient(&what, &format!("{}_{pin}_{edge}", kind_name(kind)), trials)?);
            tasks.push(Task::Constraint { at: *at, key: *key, runs });
        }
        Ok((jobs, tasks))
    };
    let (more_jobs, more_tasks) = constraint_jobs(0, &searches)?;
    jobs.extend(more_jobs);
    tasks.extend(more_tasks);

    for round in 0..characterise::ROUNDS {
        if round > 0 {
            (jobs, tasks) = constraint_jobs(round, &searches)?;
        }

        // Clock arcs once the data arcs give each load's hold time
        if round == 1 {
            for (at, unit) in units.iter().enumerate() {
                let Some(clock) = &unit.subject.logic.clock else {
                    continue;
                };
                let holds = characterise::hold_times(&gathered[at]);
                let cases = characterise::delay_cases(&unit.subject.logic, Family::Clock, &holds);
                let pin = clock.pin;
                jobs.push(unit.transient(&format!("{pin} arcs"), &format!("arcs_{pin}"), cases.iter().map(|c| c.trial.clone()).collect())?);
                tasks.push(Task::Delay { at, cases });
            }
        }
        if jobs.is_empty() {
            continue;
        }
        let outputs = pool::run(&jobs, workers, &format!("round {}", round + 1))?;
        for ((job, task), output) in jobs.iter().zip(&tasks).zip(outputs) {
            let named = |e: Error| Error::new(format!("{}: {e}", job.label));
            match (task, output) {
                (Task::Delay { at, cases }, Output::Waves(waves)) => {
                    let unit = &units[*at];
                    for (case, wave) in cases.iter().zip(&waves) {
                        let measured = characterise::measure_case(&unit.subject.logic, unit.corner, case, wave).map_err(|e| {
                            named(Error::new(format!(
                                "at {:.0} ps and {} fF: {e}",
                                characterise::DELAY_SLEWS[case.slew] * 1e12,
                                characterise::loads(&unit.subject.logic)[case.load] * 1e15
                            )))
                        })?;
                        gathered[*at].add_case(&unit.subject.logic, case, &measured);
                    }
                }
                (Task::Quiet { at, quiets }, Output::Waves(waves)) => {
                    let unit = &units[*at];
                    for (quiet, wave) in quiets.iter().zip(&waves) {
                        let (energies, caps) = characterise::measure_quiet(&unit.subject.logic, unit.corner, quiet, wave).map_err(named)?;
                        gathered[*at].add_quiet(quiet, energies, &caps);
                    }
                }
                (Task::Leakage { at, states }, Output::Values(values)) => {
                    let unit = &units[*at];
                    gathered[*at].leakage =
                        characterise::leakage_watts(&unit.subject.logic, &unit.subject.ports, unit.corner, states, &values).map_err(named)?;
                }
                (Task::Constraint { at, key, runs }, Output::Waves(waves)) => {
                    let unit = &units[*at];
                    let logic = &unit.subject.logic;
                    let vdd = unit.corner.vdd;
                    let found = searches.get_mut(&(*at, *key)).expect("each constraint task has its searches");
                    let mut measured: Vec<Vec<(f64, f64)>> = vec![Vec::new(); found.len()];
                    for (&(k, gap, instants), wave) in runs.iter().zip(&waves) {
                        if round == 0 && measured[k].is_empty() {
                            found[k].set_reference(logic, vdd, wave, instants).map_err(named)?;
                        }
                        measured[k].push((gap, found[k].measure(logic, vdd, wave, instants).map_err(named)?));
                    }
                    for (search, runs) in found.iter_mut().zip(&measured) {
                        search.update(runs).map_err(|e| {
                            named(Error::new(format!(
                                "clock {:.0} ps, data {:.0} ps, from {:?}: {e}",
                                characterise::CONSTRAINT_SLEWS[search.clock_slew] * 1e12,
                                characterise::CONSTRAINT_SLEWS[search.data_slew] * 1e12,
                                search.before
                            )))
                        })?;
                    }
                }
                _ => return Err(Error::new(format!("{}: the session gave output of another kind", job.label))),
            }
        }
    }
    for ((at, _), found) in &searches {
        for search in found {
            gathered[*at].add_limit(search, search.limit()?);
        }
    }

    // Assemble each corner's library
    let mut libraries = Vec::new();
    for corner in corners {
        let mut cells = Vec::new();
        for (unit, found) in units.iter().zip(&gathered).filter(|(u, _)| u.corner.name == corner.name) {
            cells.push(characterise::assemble(&unit.subject.logic, found, unit.subject.area, &unit.subject.footprint)?);
        }
        let library = model::Library {
            name: format!("{}__{}", crate::cells::LIBRARY, corner.name),
            corner: corner.clone(),
            delay_slews: characterise::DELAY_SLEWS.to_vec(),
            delay_loads: characterise::DELAY_LOADS.to_vec(),
            constraint_slews: characterise::CONSTRAINT_SLEWS.to_vec(),
            cells,
        };
        libraries.push((corner.clone(), write::library(&library, "gecas liberty")));
    }
    Ok(libraries)
}
