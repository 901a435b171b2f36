// ngspice decks and runs

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use super::wave::Waves;
use crate::cells::is_supply;
use crate::error::{Error, Result};

/// A process, supply and temperature, as the specification's limits name it
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// Reads the named corners from a sign-off limits file.
pub fn corners(path: &Path, names: &[String]) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
    let table: toml::Table = text.parse().map_err(|e| Error::new(format!("{}: {e}", path.display())))?;
    let listed = table.get("corner").and_then(|c| c.as_array()).cloned().unwrap_or_default();
    let mut found = Vec::new();
    for name in names {
        let entry = listed
            .iter()
            .find(|c| c.get("name").and_then(|n| n.as_str()) == Some(name))
            .ok_or_else(|| Error::new(format!("{}: no [[corner]] named {name}", path.display())))?;
        let number = |key: &str| {
            entry.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64))).ok_or_else(|| {
                Error::new(format!("{}: corner {name} has no number {key}", path.display()))
            })
        };
        let process = entry
            .get("process")
            .and_then(|p| p.as_str())
            .filter(|p| ["tt", "ss", "ff", "sf", "fs"].contains(p))
            .ok_or_else(|| Error::new(format!("{}: corner {name} has no process tt, ss, ff, sf or fs", path.display())))?;
        found.push(Corner { name: name.clone(), process: process.to_string(), vdd: number("vdd")?, temp: number("temp")? });
    }
    Ok(found)
}

/// The kit's combined device models for a process, with the sections
/// that its library section calls written out as includes
pub fn models(kit_root: &Path, process: &str) -> Result<Vec<String>> {
    let library = kit_root.join("libs.tech/combined/sky130.lib.spice");
    let mut lines = Vec::new();
    section(&library, process, &mut lines, 0)?;
    Ok(lines)
}

fn section(path: &Path, name: &str, lines: &mut Vec<String>, depth: usize) -> Result<()> {
    if depth > 8 {
        return Err(Error::new(format!("{}: .lib sections nest too deep at {name}", path.display())));
    }
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().map(|w| w.trim_matches(|c| c == '"' || c == '\'')).collect();
        match words.as_slice() {
            [".lib", section_name] if *section_name == name => inside = true,
            [".endl", ..] if inside => return Ok(()),
            [".lib", file, section_name] if inside => section(&folder.join(file), section_name, lines, depth + 1)?,
            [".include", file] if inside => lines.push(format!(".include {}", folder.join(file).display())),
            [first, ..] if inside && first.starts_with('.') => lines.push(line.trim().to_string()),
            _ => {}
        }
    }
    Err(Error::new(format!("{}: no section {name}", path.display())))
}

/// The ngspice start-up lines: one thread, and the kit's HSPICE forms
pub const SPICEINIT: &str = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n";

/// Options of every transient; gear with a tight charge tolerance keeps
/// femtofarad nodes from setting a coarse step
const OPTIONS: &str = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10";

/// One input turning over: the given pins cross their threshold at `at`,
/// with a straight ramp whose 20 to 80 % time is `slew`
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub pins: Vec<usize>,
    pub at: f64,
    pub slew: f64,
}

/// A transient from the operating point of `start`. Every output carries
/// `load`, and the waves are kept from `from` to `end`.
#[derive(Clone, Debug, PartialEq)]
pub struct Trial {
    pub start: Vec<bool>,
    pub steps: Vec<Step>,
    pub load: f64,
    pub from: f64,
    pub end: f64,
}

/// A full ramp lasts the slew over the share of the swing between the
/// slew thresholds
pub fn ramp(slew: f64) -> f64 {
    slew / (super::wave::THRESHOLDS.upper - super::wave::THRESHOLDS.lower)
}

/// What a deck simulates: a cell's netlist, its ports and a corner
pub struct Circuit<'a> {
    pub cell: &'a str,
    pub netlist: &'a Path,
    pub ports: &'a [&'a str],
    pub inputs: &'a [&'a str],
    pub outputs: &'a [&'a str],
    pub models: &'a [String],
    pub corner: &'a Corner,
}

pub fn node(port: &str) -> String {
    port.to_lowercase()
}

/// A supply's level: VDD on the power and nwell pins, else ground
pub fn supply_volts(port: &str, vdd: f64) -> f64 {
    if matches!(port, "VPB" | "VPWR") {
        vdd
    } else {
        0.0
    }
}

/// PWL points of one input over a trial
fn source_points(trial: &Trial, input: usize, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let mut level = trial.start[input];
    let volts = |high: bool| if high { vdd } else { 0.0 };
    let mut points = vec![(0.0, volts(level))];
    let mut steps: Vec<&Step> = trial.steps.iter().filter(|s| s.pins.contains(&input)).collect();
    steps.sort_by(|a, b| a.at.total_cmp(&b.at));
    for step in steps {
        let half = ramp(step.slew) / 2.0;
        let (begin, finish) = (step.at - half, step.at + half);
        let last = points.last().expect("points start at zero").0;
        if begin <= last || begin < 1e-12 {
            return Err(Error::new(format!("input edges at {:.4e} s overlap or start before the run", step.at)));
        }
        points.push((begin, volts(level)));
        level = !level;
        points.push((finish, volts(level)));
    }
    Ok(points)
}

fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{t:.6e} {v:.6}")).collect::<Vec<_>>().join(" ")
}

impl Circuit<'_> {
    /// The lines common to every deck of this circuit
    fn head(&self, title: &str) -> String {
        let mut deck = format!("* {title}\n");
        for line in self.models {
            deck.push_str(line);
            deck.push('\n');
        }
        let corner = self.corner;
        let _ = writeln!(deck, ".temp {}\n.param vdd={}", corner.temp, corner.vdd);
        let _ = writeln!(deck, ".include \"{}\"", self.netlist.display());
        deck
    }

    /// The saved vectors, in the order that wrdata writes them
    pub fn vectors(&self) -> Vec<String> {
        let mut names: Vec<String> = self.inputs.iter().chain(self.outputs).map(|p| format!("v({})", node(p))).collect();
        names.extend(self.inputs.iter().map(|p| format!("i(v{})", node(p))));
        names.extend(self.ports.iter().filter(|p| is_supply(p)).map(|p| format!("i(v{})", node(p))));
        names
    }

    /// A deck that runs every trial in one session, writing run.K.txt
    pub fn transient_deck(&self, title: &str, trials: &[Trial]) -> Result<String> {
        let first = trials.first().ok_or_else(|| Error::new(format!("{title}: no trial to run")))?;
        let vdd = self.corner.vdd;
        let mut deck = self.head(title);
        let ports: Vec<String> = self.ports.iter().map(|p| node(p)).collect();
        let _ = writeln!(deck, "xdut {} {}", ports.join(" "), self.cell);
        for port in self.ports.iter().filter(|p| is_supply(p)) {
            let _ = writeln!(deck, "v{0} {0} 0 {1}", node(port), supply_volts(port, vdd));
        }
        for (k, input) in self.inputs.iter().enumerate() {
            let _ = writeln!(deck, "v{0} {0} 0 pwl({1})", node(input), pwl(&source_points(first, k, vdd)?));
        }
        for output in self.outputs {
            let _ = writeln!(deck, "cload_{0} {0} 0 {1:.6e}", node(output), first.load);
        }
        let _ = writeln!(deck, "{OPTIONS}\n.control\nset wr_singlescale\nset wr_vecnames");
        let vectors = self.vectors().join(" ");
        let _ = writeln!(deck, "save {vectors}");
        for (k, trial) in trials.iter().enumerate() {
            if trial.start.len() != self.inputs.len() {
                return Err(Error::new(format!("{title}: trial {k} sets {} inputs of {}", trial.start.len(), self.inputs.len())));
            }
            for (j, input) in self.inputs.iter().enumerate() {
                let _ = writeln!(deck, "alter @v{}[pwl] = [ {} ]", node(input), pwl(&source_points(trial, j, vdd)?));
            }
            for output in self.outputs {
                let _ = writeln!(deck, "alter cload_{} = {:.6e}", node(output), trial.load);
            }
            let shortest = trial.steps.iter().map(|s| ramp(s.slew)).fold(f64::INFINITY, f64::min);
            // The step follows the truncation error; this cap only keeps
            // it near the shortest edge, which moved no table by 0.3 %
            let most = shortest.clamp(1e-12, 200e-12);
            let _ = writeln!(deck, "tran {:.4e} {:.6e} {:.6e} {:.4e}", most / 4.0, trial.end, trial.from, most);
            let _ = writeln!(deck, "wrdata run.{k}.txt {vectors}\ndestroy all");
        }
        deck.push_str("quit\n.endc\n.end\n");
        Ok(deck)
    }

    /// A deck that finds the operating point of each state, one copy of
    /// the cell for each, with the outputs started at the levels given.
    /// It prints each state's supply and input currents, then its
    /// output levels, under the names returned with it.
    pub fn operating_deck(&self, title: &str, states: &[(Vec<bool>, Vec<bool>)]) -> (String, Vec<String>) {
        let vdd = self.corner.vdd;
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut deck = self.head(title);
        let mut prints = Vec::new();
        for (k, (inputs, outputs)) in states.iter().enumerate() {
            let ports: Vec<String> = self.ports.iter().map(|p| format!("{}_{k}", node(p))).collect();
            let _ = writeln!(deck, "xdut{k} {} {}", ports.join(" "), self.cell);
            for port in self.ports.iter().filter(|p| is_supply(p)) {
                let _ = writeln!(deck, "v{0}_{k} {0}_{k} 0 {1}", node(port), supply_volts(port, vdd));
                prints.push(format!("i(v{}_{k})", node(port)));
            }
            for (input, level) in self.inputs.iter().zip(inputs) {
                let _ = writeln!(deck, "v{0}_{k} {0}_{k} 0 {1}", node(input), volts(*level));
                prints.push(format!("i(v{}_{k})", node(input)));
            }
            for (output, level) in self.outputs.iter().zip(outputs) {
                let _ = writeln!(deck, ".nodeset v({}_{k})={}", node(output), volts(*level));
                prints.push(format!("v({}_{k})", node(output)));
            }
        }
        let _ = writeln!(deck, "{OPTIONS}\n.control\nop");
        for name in &prints {
            let _ = writeln!(deck, "print {name}");
        }
        deck.push_str("quit\n.endc\n.end\n");
        (deck, prints)
    }
}

/// Log lines that void a run
fn log_errors(log: &str) -> Vec<&str> {
    log.lines()
        .filter(|line| {
            let lower = line.trim_start().to_lowercase();
            lower.starts_with("error")
                || lower.starts_with("fatal")
                || lower.contains("timestep too small")
                || lower.contains("simulation(s) aborted")
                || lower.contains("could not find a valid modelname")
                || lower.contains("unable to open")
                || lower.contains("no such command")
        })
        .collect()
}

/// Runs a deck in its own folder; the log is kept there as run.log
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    std::fs::create_dir_all(folder).map_err(|e| Error::new(format!("{}: cannot create: {e}", folder.display())))?;
    for entry in std::fs::read_dir(folder).map_err(|e| Error::new(format!("{}: {e}", folder.display())))?.flatten() {
        if entry.file_name().to_string_lossy().starts_with("run.") {
            let _ = std::fs::remove_file(entry.path());
        }
    }
    let write = |name: &str, text: &str| {
        std::fs::write(folder.join(name), text).map_err(|e| Error::new(format!("{}: cannot write {name}: {e}", folder.display())))
    };
    write(".spiceinit", SPICEINIT)?;
    write("run.sp", deck)?;
    let output = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::new(format!("cannot start ngspice: {e}")))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write("run.log", &log)?;
    let log_path = folder.join("run.log");
    if !output.status.success() {
        return Err(Error::new(format!("ngspice exited with {} (see {})", output.status, log_path.display())));
    }
    if let Some(line) = log_errors(&log).first() {
        return Err(Error::new(format!("ngspice: '{}' (see {})", line.trim(), log_path.display())));
    }
    Ok(log)
}

/// The waves of each trial of a transient deck that has run
pub fn read_runs(folder: &Path, names: &[String], trials: &[Trial]) -> Result<Vec<Waves>> {
    trials
        .iter()
        .enumerate()
        .map(|(k, trial)| {
            let path: PathBuf = folder.join(format!("run.{k}.txt"));
            let text = std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
            Waves::parse(&text, names, trial.end, &path.display().to_string())
        })
        .collect()
}

/// Values that print wrote as 'name = number', each exactly once
pub fn printed(log: &str, names: &[String]) -> Result<Vec<f64>> {
    names
        .iter()
        .map(|name| {
            let found: Vec<f64> = log
                .lines()
                .filter_map(|line| line.split_once('='))
                .filter(|(left, _)| left.trim() == name.as_str())
                .map(|(_, right)| right.trim().parse::<f64>().ok().filter(|v| v.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| Error::new(format!("ngspice printed {name} as no number")))?;
            match found.as_slice() {
                [value] => Ok(*value),
                [] => Err(Error::new(format!("ngspice printed no {name}"))),
                _ => Err(Error::new(format!("ngspice printed {name} {} times", found.len()))),
            }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edges_become_ramps_about_their_crossing() {
        let trial = Trial {
            start: vec![false],
            steps: vec![Step { pins: vec![0], at: 1e-9, slew: 60e-12 }, Step { pins: vec![0], at: 2e-9, slew: 60e-12 }],
            load: 1e-15,
            from: 0.0,
            end: 3e-9,
        };
        let points = source_points(&trial, 0, 1.8).unwrap();
        assert_eq!(points.len(), 5);
        assert!((points[1].0 - 0.95e-9).abs() < 1e-18 && points[1].1 == 0.0);
        assert!((points[2].0 - 1.05e-9).abs() < 1e-18 && points[2].1 == 1.8);
        assert_eq!(points[4].1, 0.0);
    }

    #[test]
    fn overlapping_edges_fail() {
        let trial = Trial {
            start: vec![false],
            steps: vec![Step { pins: vec![0], at: 1e-9, slew: 600e-12 }, Step { pins: vec![0], at: 1.2e-9, slew: 60e-12 }],
            load: 1e-15,
            from: 0.0,
            end: 3e-9,
        };
        assert!(source_points(&trial, 0, 1.8).is_err());
    }

    #[test]
    fn printed_values_must_be_there_once() {
        let log = "i(vvpwr_0) = -1.5e-12\nv(y_0) = 1.799\nv(y_0) = 1.8\nbad = x\n";
        assert_eq!(printed(log, &["i(vvpwr_0)".to_string()]).unwrap(), vec![-1.5e-12]);
        assert!(printed(log, &["v(y_0)".to_string()]).is_err());
        assert!(printed(log, &["i(vvpb_0)".to_string()]).is_err());
        assert!(printed(log, &["bad".to_string()]).is_err());
    }

    #[test]
    fn error_lines_void_a_log() {
        assert!(log_errors("Circuit: x\nError: unknown subckt\n").len() == 1);
        assert!(log_errors("doAnalyses: TRAN:  Timestep too small\n").len() == 1);
        assert!(log_errors("No. of Data Rows : 5030\n").is_empty());
    }

    #[test]
    fn a_corner_must_be_in_the_limits() {
        let folder = std::env::temp_dir().join(format!("gecas-corners-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("limits.toml");
        std::fs::write(&path, "[[corner]]\nname = \"tt_027C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 27\n").unwrap();
        let found = corners(&path, &["tt_027C_1v80".to_string()]).unwrap();
        assert_eq!(found[0].vdd, 1.8);
        assert_eq!(found[0].temp, 27.0);
        let missing = corners(&path, &["nokit_corner".to_string()]).unwrap_err();
        assert!(missing.to_string().contains("no [[corner]] named nokit_corner"), "{missing}");
        std::fs::write(&path, "[[corner]]\nname = \"tt_027C_1v80\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n").unwrap();
        assert!(corners(&path, &["tt_027C_1v80".to_string()]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
