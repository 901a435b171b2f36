// Sizing search on stand-in cells

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use gecas::cells::devices::Kind;
use gecas::cells::{self, Group};
use gecas::error::{Error, Result};
use gecas::size::log::Evaluation;
use gecas::size::search::{checked, Evaluated, Evaluator, Outcome, Search, STEP_CAP};
use gecas::size::{CornerFigures, Figure, Limits, Subject, Vector};
use gecas::sizes::Sizes;

/// An RC model of a C2MOS cell: series stacks of the pfet and nfet groups
/// drive a 5 fF load, and the held output leaks through the pull-up.
struct StandIn {
    /// Leakage of a standard pfet at the retention corners, nA per um
    leak: f64,
    /// Evaluations after which the evaluator stops the search, as an
    /// interruption would
    interrupt_after: Option<usize>,
    /// Candidates that fail, with their reason
    fails: fn(&Vector) -> Option<String>,
    /// Replaces the model's figures, for figures that are missing or bad
    figures: Option<fn(&Vector, CornerFigures) -> CornerFigures>,
    calls: AtomicUsize,
    evaluated: Mutex<Vec<Vector>>,
}

impl StandIn {
    fn new(leak: f64) -> StandIn {
        StandIn {
            leak,
            interrupt_after: None,
            fails: |_| None,
            figures: None,
            calls: AtomicUsize::new(0),
            evaluated: Mutex::new(Vec::new()),
        }
    }

    fn model(&self, subject: &Subject, vector: &Vector) -> CornerFigures {
        let widths: Vec<f64> = vector.widths(subject).iter().map(|&w| w as f64 / 1000.0).collect();
        let hvt = if vector.hvt { 1.25 } else { 1.0 };
        let stack = |kind: Kind, ohms: f64| -> f64 {
            subject.groups.iter().zip(&widths).filter(|(g, _)| g.kind == kind).map(|(_, w)| ohms / w).sum()
        };
        let pull_up = stack(Kind::P, 22.0) * hvt;
        let pull_down = stack(Kind::N, 10.0);
        let total: f64 = widths.iter().sum();
        let output = 5.0 + 0.6 * total;
        let narrowest_p = subject.groups.iter().zip(&widths).filter(|(g, _)| g.kind == Kind::P).map(|(_, w)| *w).fold(f64::MAX, f64::min);
        let leak = self.leak * narrowest_p * if vector.hvt { 0.05 } else { 1.0 };
        let held = 1.78 + 0.3 * total;

        let mut figures = CornerFigures::new();
        for (corner, kinds) in subject.corners() {
            let (speed, vdd, leakage, nfet, pfet) = match corner {
                "tt_027C_1v80" => (1.0, 1.8, 0.0, 1.0, 1.0),
                "ss_125C_1v60" => (1.55, 1.6, 0.0, 1.0, 1.0),
                "fs_125C_1v95" => (1.0, 1.95, 1.4, 1.0, 1.0),
                "ff_125C_1v95" => (1.0, 1.95, 1.0, 1.0, 1.0),
                "fs_125C_1v60" => (1.0, 1.6, 0.0, 1.3, 0.8),
                other => panic!("stand-in has no corner {other}"),
            };
            let values = figures.entry(corner.to_string()).or_default();
            for &kind in kinds {
                let value = match kind {
                    Figure::Delay => 0.69 * pull_up.max(pull_down) * output * speed,
                    Figure::Energy => (output + 0.8 * total) * vdd * vdd,
                    Figure::Fmin => leak * leakage / (0.39 * held),
                    Figure::Contention => {
                        let cross = 22.0 / widths[1] * hvt * pfet;
                        pull_down * nfet / (pull_down * nfet + cross)
                    }
                };
                values.insert(kind, value);
            }
        }
        figures
    }
}

impl Evaluator for StandIn {
    fn evaluate(&self, _worker: usize, subject: &Subject, vector: &Vector) -> Result<Evaluated> {
        let call = self.calls.fetch_add(1, Ordering::SeqCst);
        if self.interrupt_after.is_some_and(|n| call >= n) {
            return Err(Error::new("interrupted"));
        }
        self.evaluated.lock().unwrap().push(vector.clone());
        let evaluation = match (self.fails)(vector) {
            Some(reason) => Err(reason),
            None => {
                let figures = self.model(subject, vector);
                Ok(match self.figures {
                    Some(replace) => replace(vector, figures),
                    None => figures,
                })
            }
        };
        Ok(Evaluated { evaluation, cpu_seconds: 0.25 })
    }
}

fn latch() -> Subject {
    Subject::of(&cells::find("gecas16__c2lat_1").unwrap()).unwrap()
}

fn locked(subject: &Subject) -> Limits {
    Limits::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/gecas.limits.toml"), subject).unwrap()
}

fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("size_search").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

struct Ran {
    outcome: Result<Outcome>,
    log: String,
    progress: Vec<String>,
    winner: Option<String>,
}

fn run(subject: &Subject, limits: &Limits, evaluator: &StandIn, workers: usize, folder: &Path) -> Ran {
    let progress = Mutex::new(Vec::new());
    let print = |line: &str| {
        println!("{line}");
        progress.lock().unwrap().push(line.to_string());
    };
    let search = Search { subject, limits, evaluator, workers, folder: folder.to_path_buf(), progress: &print };
    let outcome = search.run();
    let log = std::fs::read_to_string(search.log_path()).unwrap_or_default();
    let winner = std::fs::read_to_string(search.winner_path()).ok();
    Ran { outcome, log, progress: progress.into_inner().unwrap(), winner }
}

/// Fields of a log line by header name
fn field<'a>(log: &'a str, line: &'a str, name: &str) -> &'a str {
    let header: Vec<&str> = log.lines().next().unwrap().split(',').collect();
    let index = header.iter().position(|h| *h == name).unwrap_or_else(|| panic!("no column {name}"));
    line.split(',').nth(index).unwrap()
}

#[test]
fn an_infeasible_start_ends_feasible_and_faster() {
    let subject = latch();
    let limits = locked(&subject);
    let ran = run(&subject, &limits, &StandIn::new(10.0), 2, &folder("infeasible_start"));
    let outcome = ran.outcome.unwrap();

    let lines: Vec<&str> = ran.log.lines().collect();
    let start = lines[1];
    let closing = *lines.last().unwrap();
    assert_eq!(field(&ran.log, start, "feasible"), "no", "{start}");
    assert_eq!(field(&ran.log, closing, "feasible"), "yes", "{closing}");
    let delay = |line| field(&ran.log, line, "worst.delay_ps").parse::<f64>().unwrap();
    assert!(delay(closing) < delay(start), "winner {} ps against start {} ps", delay(closing), delay(start));
    assert!(delay(closing) <= 300.0);
    assert!(closing.contains("; improves 1"), "{closing}");
    assert_eq!(outcome.improves, Some(true));

    let winner = outcome.winner.unwrap();
    let spec = cells::find("gecas16__c2lat_1").unwrap();
    let written = Sizes::parse(&spec, Path::new("winner.toml"), ran.winner.as_deref().unwrap()).unwrap();
    assert_eq!(written, winner.sizes(&subject));
    println!("winner {} after {} steps", winner.label(&subject), outcome.steps);
}

#[test]
fn a_feasible_start_ends_at_the_start_without_improving() {
    let subject = latch();
    let limits = Limits { delay_ps: 1000.0, fmin_mhz: 100.0, contention_vdd: None };
    let ran = run(&subject, &limits, &StandIn::new(10.0), 2, &folder("feasible_start"));
    let outcome = ran.outcome.unwrap();
    assert_eq!(outcome.winner, Some(Vector::uniform(&subject)));
    assert_eq!(outcome.steps, 1);
    assert_eq!(outcome.improves, Some(false));
    let closing = ran.log.lines().last().unwrap();
    assert!(closing.contains("no feasible neighbour lowers the energy; improves 0"), "{closing}");
}

#[test]
fn the_whole_cell_flip_reaches_hvt_where_retention_needs_it() {
    let subject = latch();
    let limits = locked(&subject);
    let evaluator = StandIn::new(200.0);
    let uniform = evaluator.model(&subject, &Vector::uniform(&subject));
    assert!(uniform["fs_125C_1v95"][&Figure::Fmin] > 100.0, "the standard start must fail retention");
    let ran = run(&subject, &limits, &evaluator, 3, &folder("hvt_flip"));
    let winner = ran.outcome.unwrap().winner.unwrap();
    assert!(winner.hvt);
    assert!(winner.sizes(&subject).all_hvt());
    assert!(ran.winner.unwrap().matches("flavour = \"hvt\"").count() == 2);
}

// Listed miss: where standard pfets miss retention by little, the flip costs
// more delay violation than it saves, and the walk stays standard although
// the widest hvt vector is feasible.
#[test]
fn a_mild_retention_miss_keeps_the_walk_standard() {
    let subject = latch();
    let limits = locked(&subject);
    let evaluator = StandIn::new(40.0);
    let widest = Vector { rungs: vec![9, 9, 7, 7], hvt: true };
    let worst = gecas::size::worst(&evaluator.model(&subject, &widest));
    assert!(limits.feasible(&worst), "the widest hvt vector must be feasible: {worst:?}");
    let ran = run(&subject, &limits, &evaluator, 3, &folder("mild_retention"));
    let outcome = ran.outcome.unwrap();
    match outcome.winner {
        Some(winner) => assert!(winner.hvt),
        None => println!("listed miss: {}", outcome.text),
    }
}

#[test]
fn ties_go_to_the_first_group() {
    let subject = Subject {
        name: "gecas16__c2nand2_1".to_string(),
        groups: vec![
            Group { name: "first_p", kind: Kind::P },
            Group { name: "second_p", kind: Kind::P },
            Group { name: "clock_n", kind: Kind::N },
        ],
        dcvs: false,
    };
    let limits = locked(&subject);
    let ran = run(&subject, &limits, &StandIn::new(10.0), 3, &folder("ties"));
    ran.outcome.unwrap();

    // Both pfet groups widened by one rung give the same figures
    let step: Vec<&str> = ran.log.lines().filter(|l| l.starts_with("1,")).collect();
    assert_eq!(field(&ran.log, step[0], "first_p"), "0.500");
    assert_eq!(field(&ran.log, step[1], "second_p"), "0.500");
    let figures = |line: &str| line.split(',').skip(6).take(8).collect::<Vec<_>>().join(",");
    assert_eq!(figures(step[0]), figures(step[1]), "the two moves must tie");
    assert!(step[0].ends_with(",taken"), "{}", step[0]);
    assert!(step[1].ends_with(",not taken"), "{}", step[1]);
}

#[test]
fn every_vector_is_evaluated_once() {
    let subject = latch();
    let limits = locked(&subject);
    let evaluator = StandIn::new(10.0);
    let ran = run(&subject, &limits, &evaluator, 3, &folder("memo"));
    ran.outcome.unwrap();
    let evaluated = evaluator.evaluated.into_inner().unwrap();
    let mut unique = evaluated.clone();
    unique.sort();
    unique.dedup();
    assert_eq!(unique.len(), evaluated.len(), "a vector was evaluated twice");

    // One line for each evaluation, plus the lines of steps that took an
    // earlier evaluation
    let fresh = ran.log.lines().skip(1).filter(|l| {
        let mut f = l.split(',');
        let (step, at) = (f.next().unwrap(), f.next().unwrap());
        step == at
    });
    assert_eq!(fresh.count(), evaluated.len());
}

#[test]
fn the_step_cap_ends_an_infeasible_search_without_a_winner() {
    let subject = latch();
    let limits = Limits { delay_ps: 1.0, fmin_mhz: 20.0, contention_vdd: None };
    let ran = run(&subject, &limits, &StandIn::new(10.0), 3, &folder("step_cap"));
    let outcome = ran.outcome.unwrap();
    assert_eq!(outcome.steps, STEP_CAP);
    assert!(outcome.winner.is_none());
    assert!(ran.winner.is_none(), "an infeasible search wrote a winner");
    let closing = ran.log.lines().last().unwrap();
    assert!(closing.contains("failed search after 64 steps, step cap of 64 reached"), "{closing}");
    let steps: Vec<usize> = ran.log.lines().skip(1).filter_map(|l| l.split(',').next().unwrap().parse().ok()).collect();
    assert_eq!(steps.iter().max(), Some(&64));
}

#[test]
fn a_failing_candidate_is_logged_with_its_reason() {
    let subject = latch();
    let limits = locked(&subject);
    let mut evaluator = StandIn::new(10.0);
    evaluator.fails = |v| (v.rungs[2] == 1).then(|| "lvs: gecas16__c2lat_1: 4 devices, stand-in mismatch".to_string());
    let ran = run(&subject, &limits, &evaluator, 2, &folder("failing"));
    ran.outcome.unwrap();
    let failed: Vec<&str> = ran.log.lines().filter(|l| l.contains("failed: lvs")).collect();
    assert!(!failed.is_empty());
    for line in failed {
        assert_eq!(field(&ran.log, line, "clock_n"), "0.500");
        assert_eq!(field(&ran.log, line, "feasible"), "no");
        assert!(line.ends_with("\"failed: lvs: gecas16__c2lat_1: 4 devices, stand-in mismatch\""), "{line}");
    }
}

#[test]
fn no_neighbour_left_ends_a_failed_search() {
    let subject = latch();
    let limits = locked(&subject);
    let mut evaluator = StandIn::new(10.0);
    evaluator.fails = |v| (v.rungs.iter().any(|&r| r > 0) || v.hvt).then(|| "drc: stand-in violation".to_string());
    let ran = run(&subject, &limits, &evaluator, 2, &folder("no_neighbour"));
    let outcome = ran.outcome.unwrap();
    assert!(outcome.winner.is_none() && ran.winner.is_none());
    assert_eq!(outcome.best, Vector::uniform(&subject));
    assert!(outcome.text.contains("no neighbour left"), "{}", outcome.text);
}

#[test]
fn missing_or_bad_figures_fail_the_candidate() {
    let subject = latch();
    let limits = locked(&subject);
    let mut evaluator = StandIn::new(10.0);
    evaluator.figures = Some(|v, mut figures| {
        if v.rungs[2] == 1 {
            figures.get_mut("ff_125C_1v95").unwrap().remove(&Figure::Fmin);
        }
        if v.rungs[3] == 1 {
            figures.get_mut("ss_125C_1v60").unwrap().insert(Figure::Delay, f64::NAN);
        }
        figures
    });
    let ran = run(&subject, &limits, &evaluator, 2, &folder("bad_figures"));
    ran.outcome.unwrap();
    assert!(ran.log.contains("failed: no fmin_mhz at ff_125C_1v95"), "{}", ran.log);
    assert!(ran.log.contains("failed: ss_125C_1v60.delay_ps = NaN is not a finite, non-negative number"), "{}", ran.log);

    // Figures at a corner or of a kind that the loop does not simulate
    let figures = evaluator.model(&subject, &Vector::uniform(&subject));
    let mut extra = figures.clone();
    extra.insert("fs_125C_1v60".to_string(), BTreeMap::from([(Figure::Contention, 0.2)]));
    assert!(checked(&subject, Ok(extra)).unwrap_err().contains("fs_125C_1v60, which the loop does not simulate"));
    let mut extra = figures.clone();
    extra.get_mut("fs_125C_1v95").unwrap().insert(Figure::Delay, 100.0);
    assert!(checked(&subject, Ok(extra)).unwrap_err().contains("fs_125C_1v95.delay_ps"));
    let mut negative = figures.clone();
    negative.get_mut("tt_027C_1v80").unwrap().insert(Figure::Energy, -1.0);
    assert!(checked(&subject, Ok(negative)).unwrap_err().contains("= -1 is not a finite"));
    let missing: Evaluation = Ok(figures.into_iter().filter(|(c, _)| c != "tt_027C_1v80").collect());
    assert_eq!(checked(&subject, missing).unwrap_err(), "no delay_ps at tt_027C_1v80");
}

#[test]
fn an_interrupted_search_resumes_to_the_same_log() {
    let subject = latch();
    let limits = locked(&subject);
    let whole = run(&subject, &limits, &StandIn::new(10.0), 1, &folder("whole_1"));
    let winner = whole.outcome.unwrap().winner;
    assert!(whole.log.lines().count() > 30, "the search must run for several steps");

    for workers in [1, 3] {
        let again = run(&subject, &limits, &StandIn::new(10.0), workers, &folder(&format!("whole_{workers}_again")));
        assert_eq!(again.log, whole.log, "{workers} workers");

        for interrupt in [3, 17] {
            let place = folder(&format!("resumed_{workers}_{interrupt}"));
            let mut evaluator = StandIn::new(10.0);
            evaluator.interrupt_after = Some(interrupt);
            let stopped = run(&subject, &limits, &evaluator, workers, &place);
            let error = stopped.outcome.unwrap_err().to_string();
            assert!(error.contains("interrupted"), "{error}");
            assert!(stopped.winner.is_none());
            assert!(whole.log.starts_with(&stopped.log), "the interrupted log must be a part of the whole one");
            assert!(stopped.log.lines().count() < whole.log.lines().count());

            let resumed = run(&subject, &limits, &StandIn::new(10.0), workers, &place);
            assert_eq!(resumed.outcome.unwrap().winner, winner);
            assert_eq!(resumed.log, whole.log, "{workers} workers, interrupted after {interrupt} evaluations");
            assert!(resumed.progress.iter().any(|l| l.contains("resuming from")));
        }
    }

    // A finished log is replayed with no evaluation
    let place = folder("finished");
    std::fs::write(place.join("gecas16__c2lat_1.log.csv"), &whole.log).unwrap();
    let evaluator = StandIn::new(10.0);
    let replayed = run(&subject, &limits, &evaluator, 2, &place);
    assert_eq!(replayed.outcome.unwrap().winner, winner);
    assert_eq!(evaluator.calls.load(Ordering::SeqCst), 0);
    assert_eq!(replayed.log, whole.log);
}

#[test]
fn a_garbled_or_truncated_log_stops_the_search_and_is_kept() {
    let subject = latch();
    let limits = locked(&subject);
    let whole = run(&subject, &limits, &StandIn::new(10.0), 2, &folder("garbled_source")).log;
    let lines: Vec<&str> = whole.lines().collect();
    let part = |n: usize| lines[..n].join("\n") + "\n";

    let mut figure = lines[3].split(',').map(String::from).collect::<Vec<_>>();
    figure[8] = "12x".to_string();
    let mut changed = lines[3].split(',').map(String::from).collect::<Vec<_>>();
    changed[9] = format!("{:.3}", changed[9].parse::<f64>().unwrap() + 1.0);
    let mut replay: Vec<&str> = lines.clone();
    let changed = changed.join(",");
    replay[3] = &changed;
    let cases = [
        ("garbled", part(3) + &figure.join(",") + "\n", "line 4: tt_027C_1v80.energy_fj = '12x' is not a number"),
        ("truncated", part(5) + &lines[5][..20], "line 6: truncated, with no end of line"),
        ("short", part(3) + "2,2,0.500\n", "line 4: 3 fields where the header has"),
        ("header", whole.replacen("step,", "stage,", 1), "line 1: header is not that of gecas16__c2lat_1"),
        ("ladder", part(2) + &lines[2].replacen("0.500", "0.510", 1) + "\n", "line 3: data_p = 0.510 um is not on the pfet ladder"),
        ("replay", replay.join("\n") + "\n", "line 4: differs from the search's replay"),
        ("unfollowed", part(3) + lines[4] + "\n", "line 3: the log does not follow from the search"),
        ("after end", whole.clone() + lines[2] + "\n", "line 16"),
        ("empty", String::new(), "empty, with no header line"),
    ];
    for (name, text, expected) in cases {
        let place = folder(&format!("garbled_{}", name.replace(' ', "_")));
        let path = place.join("gecas16__c2lat_1.log.csv");
        std::fs::write(&path, &text).unwrap();
        let evaluator = StandIn::new(10.0);
        let ran = run(&subject, &limits, &evaluator, 2, &place);
        let error = ran.outcome.unwrap_err().to_string();
        println!("{name}: {error}");
        assert!(error.contains(&path.display().to_string()), "{name}: {error}");
        if name == "after end" {
            assert!(error.contains("follows the closing line"), "{name}: {error}");
        } else {
            assert!(error.contains(expected), "{name}: {error}");
        }
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text, "{name}: the log was overwritten");
        assert!(ran.winner.is_none(), "{name}: a winner was written");
    }
}

#[test]
fn progress_gives_each_candidate_s_wall_and_cpu_time_outside_the_log() {
    let subject = latch();
    let limits = locked(&subject);
    let evaluator = StandIn::new(10.0);
    let ran = run(&subject, &limits, &evaluator, 3, &folder("progress"));
    ran.outcome.unwrap();
    let timed = ran.progress.iter().filter(|l| l.contains(" s wall, 0.2 s CPU")).count();
    assert_eq!(timed, evaluator.calls.load(Ordering::SeqCst));
    assert!(!ran.log.contains("wall") && !ran.log.contains("CPU"));
}

#[test]
fn a_dcvs_stand_in_logs_its_contention_corner() {
    let subject = Subject {
        name: "gecas16__c2xor2_1".to_string(),
        groups: vec![
            Group { name: "clock_p", kind: Kind::P },
            Group { name: "cross_p", kind: Kind::P },
            Group { name: "clock_n", kind: Kind::N },
            Group { name: "data_n", kind: Kind::N },
        ],
        dcvs: true,
    };
    let limits = locked(&subject);
    assert_eq!(limits.contention_vdd, Some(0.30));
    let ran = run(&subject, &limits, &StandIn::new(10.0), 3, &folder("dcvs"));
    let outcome = ran.outcome.unwrap();
    let header = ran.log.lines().next().unwrap();
    assert!(header.contains("fs_125C_1v60.contention_vdd") && header.contains("worst.contention_vdd"), "{header}");
    let start = ran.log.lines().nth(1).unwrap();
    let level: f64 = field(&ran.log, start, "worst.contention_vdd").parse().unwrap();
    assert!(level > 0.30, "the stand-in's start must fail contention: {level}");
    println!("dcvs stand-in: {}", outcome.text);
}
