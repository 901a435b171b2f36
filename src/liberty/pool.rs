// Parallel ngspice sessions

use std::path::PathBuf;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use super::spice::{self, Trial};
use super::wave::Waves;
use crate::error::{Error, Result};

/// One ngspice session in a folder of its own
pub struct Job {
    /// Cell, corner and what is measured, for progress and errors
    pub label: String,
    pub folder: PathBuf,
    pub deck: String,
    pub work: Work,
}

pub enum Work {
    /// Transient trials whose waves are read back with these vector names
    Transient { names: Vec<String>, trials: Vec<Trial> },
    /// An operating point whose printed values are read back
    Operating { names: Vec<String> },
}

pub enum Output {
    Waves(Vec<Waves>),
    Values(Vec<f64>),
}

fn run_one(job: &Job) -> Result<Output> {
    let log = spice::run(&job.folder, &job.deck)?;
    match &job.work {
        Work::Transient { names, trials } => Ok(Output::Waves(spice::read_runs(&job.folder, names, trials)?)),
        Work::Operating { names } => Ok(Output::Values(spice::printed(&log, names)?)),
    }
}

/// Runs the jobs on `workers` threads, longest first, and returns their
/// outputs in the order given. The first failure stops the pool and is
/// returned with the job's label.
pub fn run(jobs: &[Job], workers: usize, stage: &str) -> Result<Vec<Output>> {
    let mut order: Vec<usize> = (0..jobs.len()).collect();
    let weight = |job: &Job| match &job.work {
        Work::Transient { trials, .. } => trials.iter().map(|t| t.end - t.from).sum::<f64>(),
        Work::Operating { .. } => 0.0,
    };
    order.sort_by(|&a, &b| weight(&jobs[b]).total_cmp(&weight(&jobs[a])));
    let next = AtomicUsize::new(0);
    let done = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Output>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                if k >= order.len() || failed.load(Ordering::SeqCst) {
                    break;
                }
                let job = &jobs[order[k]];
                let clock = Instant::now();
                let result = run_one(job).map_err(|e| Error::new(format!("{}: {e}", job.label)));
                if result.is_err() {
                    failed.store(true, Ordering::SeqCst);
                }
                let count = done.fetch_add(1, Ordering::SeqCst) + 1;
                let runs = match &job.work {
                    Work::Transient { trials, .. } => trials.len(),
                    Work::Operating { .. } => 1,
                };
                println!(
                    "liberty {stage} [{count}/{}] {} ({runs} runs, {:.1} s)",
                    jobs.len(),
                    job.label,
                    clock.elapsed().as_secs_f64()
                );
                results.lock().expect("no worker panicked")[order[k]] = Some(result);
            });
        }
    });
    println!("liberty {stage}: {} sessions in {:.1} s", jobs.len(), started.elapsed().as_secs_f64());
    let results = results.into_inner().expect("no worker panicked");
    if let Some(Some(Err(error))) = results.iter().find(|r| matches!(r, Some(Err(_)))) {
        return Err(error.clone());
    }
    let mut outputs = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        match result {
            Some(Ok(output)) => outputs.push(output),
            _ => return Err(Error::new(format!("{}: not run", job.label))),
        }
    }
    Ok(outputs)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(name: &str, deck: &str) -> Job {
        let folder = std::env::temp_dir().join(format!("gecas-pool-{}-{name}", std::process::id()));
        let trial = Trial { start: vec![false], steps: Vec::new(), load: 1e-15, from: 0.0, end: 1e-9 };
        Job {
            label: format!("gecas16__c2lat_1 {name} at tt_027C_1v80"),
            folder,
            deck: deck.to_string(),
            work: Work::Transient { names: vec!["v(a)".to_string()], trials: vec![trial] },
        }
    }

    #[test]
    fn a_failed_run_is_named_and_gives_nothing() {
        let broken = job("D arcs", "* broken deck\nxdut a b nosuchcell\n.end\n");
        let folder = broken.folder.clone();
        let error = run(&[broken], 1, "test").err().expect("a broken deck fails");
        assert!(error.to_string().contains("gecas16__c2lat_1 D arcs at tt_027C_1v80"), "{error}");
        std::fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_run_that_writes_no_waves_fails() {
        let silent = job("C arcs", "* no waves\nva a 0 1\nra a 0 1k\n.control\ntran 1p 1n\nquit\n.endc\n.end\n");
        let folder = silent.folder.clone();
        let error = run(&[silent], 1, "test").err().expect("missing waves fail");
        assert!(error.to_string().contains("C arcs") && error.to_string().contains("run.0.txt"), "{error}");
        std::fs::remove_dir_all(folder).unwrap();
    }
}
