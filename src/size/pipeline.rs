// Candidate pipeline

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use serde_json::Value;

use crate::cells::{self, CellSpec};
use crate::error::{Error, Result};
use crate::sizes::Sizes;
use crate::views::{self, File};

pub const CONFIG: &str = "signoff/gecas.toml";
pub const CHECKS: [&str; 3] = ["drc", "lvs", "pex"];

/// Runs the command given as arguments and prints bash's `times` to stderr
/// after it, whose last line is the user and system time of its children.
const TIMED: &str = "\"$@\"; status=$?; times >&2; exit $status";

/// Takes a cell and a width vector to the netlist that sign-off extracts,
/// each worker in a folder of its own.
#[derive(Clone, Debug)]
pub struct Pipeline {
    /// Project root, where sign-off runs
    pub root: PathBuf,
    /// Workers' folders, relative to the root
    pub base: PathBuf,
    /// Committed width vectors, relative to the root
    pub sizes: PathBuf,
    /// Sign-off command
    pub signoff: PathBuf,
    /// Cores of each sign-off run
    pub jobs: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    /// The candidate passed drc, lvs and pex, and this is its netlist.
    Extracted(PathBuf),
    /// The candidate failed a check, for this reason.
    Failed(String),
}

#[derive(Clone, Debug)]
pub struct Candidate {
    pub outcome: Outcome,
    /// Seconds from the start of drawing to the reading of the report
    pub wall: f64,
    /// User and system seconds of the sign-off run and its children
    pub cpu: f64,
}

impl Pipeline {
    pub fn new(root: impl Into<PathBuf>) -> Pipeline {
        Pipeline {
            root: root.into(),
            base: PathBuf::from("build/size"),
            sizes: PathBuf::from("sizes"),
            signoff: PathBuf::from("signoff"),
            jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        }
    }

    /// A path under the root. A root of "." is left out, so that paths in
    /// messages read as they do on the command line.
    fn at(&self, path: &Path) -> PathBuf {
        if self.root == Path::new(".") {
            path.to_path_buf()
        } else {
            self.root.join(path)
        }
    }

    /// The folder of one worker, relative to the root.
    pub fn folder(&self, worker: &str) -> PathBuf {
        self.base.join(worker)
    }

    /// Draws, checks and extracts one candidate in the worker's folder.
    pub fn run(&self, worker: &str, spec: &CellSpec, sizes: &Sizes) -> Result<Candidate> {
        let start = Instant::now();
        check_worker(worker)?;
        if self.jobs == 0 {
            return Err(Error::new("a sign-off run needs at least one core (-j)"));
        }

        // Refuse a vector of another cell
        let mut groups: Vec<&str> = spec.groups.iter().map(|g| g.name).collect();
        groups.sort();
        let given: Vec<&str> = sizes.entries.keys().map(String::as_str).collect();
        if given != groups {
            return Err(Error::new(format!(
                "the vector of {} has the groups '{}', not '{}'",
                spec.name,
                given.join(" "),
                groups.join(" ")
            )));
        }

        // Make every view before anything is written
        let folder = self.folder(worker);
        let on_disk = self.at(&folder);
        let files = self.views(spec, sizes, &on_disk)?;

        // Empty the worker's folder
        if on_disk.exists() {
            std::fs::remove_dir_all(&on_disk)
                .map_err(|e| Error::new(format!("{}: cannot empty: {e}", on_disk.display())))?;
        }
        views::write_all(&files)?;

        // Check and extract every cell
        let out = folder.join("signoff");
        let (code, cpu) = self.signoff_run(&folder, &out)?;

        // Judge the candidate's items
        let report = self.at(&out.join("report.json"));
        let text = std::fs::read_to_string(&report)
            .map_err(|e| Error::new(format!("{}: cannot read sign-off's report: {e}", report.display())))?;
        let named = out.join("netlists").join(format!("{}.spice", spec.name));
        let outcome = match judge(&report, &text, spec.name, &named)? {
            Outcome::Extracted(netlist) => {
                let netlist = self.at(&netlist);
                check_netlist(&netlist, spec.name)?;
                Outcome::Extracted(netlist)
            }
            failed => failed,
        };
        if code == 1 && matches!(outcome, Outcome::Extracted(_)) {
            return Err(Error::new(format!(
                "{} exited 1 (SIGNOFF FAIL), but {} passes every item of drc, lvs and pex; see {}",
                self.signoff.display(),
                report.display(),
                self.at(&folder.join("signoff.log")).display()
            )));
        }

        let candidate = Candidate { outcome, wall: start.elapsed().as_secs_f64(), cpu };
        let result = match &candidate.outcome {
            Outcome::Extracted(netlist) => format!("extracted {}", netlist.display()),
            Outcome::Failed(reason) => format!("infeasible, {reason}"),
        };
        println!(
            "candidate {worker} {}: {result}, {:.1} s wall, {:.1} s CPU",
            spec.name, candidate.wall, candidate.cpu
        );
        Ok(candidate)
    }

    /// The GDS, schematic and LEF of every cell of the library, the
    /// candidate from its vector and the others from the committed ones.
    fn views(&self, candidate: &CellSpec, sizes: &Sizes, folder: &Path) -> Result<Vec<File>> {
        let mut files = vec![views::site(folder)];
        for spec in cells::library() {
            let sizes = if spec.name == candidate.name {
                sizes.clone()
            } else {
                views::committed(&spec, &self.at(&self.sizes))?
            };
            let layout = views::layout(&spec, &sizes, folder)?;
            files.push(layout.gds);
            files.push(layout.lef);
            files.push(views::schematic(&spec, &sizes, &self.at(Path::new("")), folder)?);
        }
        Ok(files)
    }

    /// Runs sign-off's drc, lvs and pex on the worker's views, and returns
    /// its exit code, 0 or 1, and the CPU seconds of the run.
    fn signoff_run(&self, folder: &Path, out: &Path) -> Result<(i32, f64)> {
        let text = |path: &Path| {
            path.to_str()
                .map(str::to_string)
                .ok_or_else(|| Error::new(format!("{}: the path must be UTF-8", path.display())))
        };
        let log = self.at(&folder.join("signoff.log"));
        let mut command = Command::new("bash");
        command
            .args(["-c", TIMED, "_"])
            .arg(&self.signoff)
            .args(["run", CONFIG, "--only", "drc,lvs,pex", "-D"])
            .arg(format!("views={}", text(folder)?))
            .args(["--out", &text(out)?, "-j", &self.jobs.to_string()]);
        if self.root != Path::new(".") {
            command.current_dir(&self.root);
        }
        let output =
            command.output().map_err(|e| Error::new(format!("cannot run bash for {}: {e}", self.signoff.display())))?;
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        std::fs::write(&log, format!("{stdout}{stderr}"))
            .map_err(|e| Error::new(format!("{}: cannot write: {e}", log.display())))?;

        let command = self.signoff.display();
        let last = stdout.lines().rev().find(|l| !l.trim().is_empty()).unwrap_or("(no output)");
        let code = match output.status.code() {
            Some(code @ (0 | 1)) => code,
            Some(2) => {
                return Err(Error::new(format!(
                    "{command} stopped with SIGNOFF ERROR (exit 2): {last}; see {}",
                    log.display()
                )))
            }
            Some(127) => {
                return Err(Error::new(format!("{command}: command not found (exit 127); see {}", log.display())))
            }
            Some(code) => {
                return Err(Error::new(format!("{command} crashed with exit {code}: {last}; see {}", log.display())))
            }
            None => return Err(Error::new(format!("{command} was stopped by a signal; see {}", log.display()))),
        };
        let cpu = children_cpu(&stderr).map_err(|e| Error::new(format!("{}: {e}", log.display())))?;
        Ok((code, cpu))
    }
}

/// A worker's name becomes a folder that is emptied, so it must be one
/// plain path component.
fn check_worker(worker: &str) -> Result<()> {
    let plain = worker.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
    if worker.is_empty() || !plain {
        return Err(Error::new(format!("worker '{worker}' must be a name of letters, digits, '_' and '-'")));
    }
    Ok(())
}

/// Reads the children's user and system time from the last line of bash's
/// `times`, such as `0m23.070s 0m2.560s`.
pub fn children_cpu(stderr: &str) -> Result<f64> {
    let line = stderr.lines().rev().find(|l| !l.trim().is_empty()).unwrap_or("");
    let words: Vec<&str> = line.split_whitespace().collect();
    let garbled = || Error::new(format!("the last line '{line}' is not the user and system time of 'times'"));
    if words.len() != 2 {
        return Err(garbled());
    }
    let mut total = 0.0;
    for word in words {
        let (minutes, seconds) = word.strip_suffix('s').and_then(|w| w.split_once('m')).ok_or_else(garbled)?;
        let minutes: u64 = minutes.parse().map_err(|_| garbled())?;
        let seconds: f64 = seconds.parse().map_err(|_| garbled())?;
        if !(0.0..60.0).contains(&seconds) {
            return Err(garbled());
        }
        total += minutes as f64 * 60.0 + seconds;
    }
    Ok(total)
}

/// Judges one cell in sign-off's report. Every item of drc, lvs and pex
/// whose name is the cell or starts with `CELL/` must pass, and the pex
/// item must name the netlist `named`. A failing item of the cell is a
/// candidate failure. Anything else that is not a pass is an error: a
/// failing item of another cell, a missing check or item, or a report that
/// does not parse.
pub fn judge(report: &Path, text: &str, cell: &str, named: &Path) -> Result<Outcome> {
    let file = report.display();
    let value: Value = serde_json::from_str(text).map_err(|e| Error::new(format!("{file}: not valid JSON: {e}")))?;
    let checks = value
        .get("checks")
        .and_then(Value::as_object)
        .ok_or_else(|| Error::new(format!("{file}: no 'checks' object")))?;

    let own = format!("{cell}/");
    let mut failures = Vec::new();
    let mut netlist = None;
    for check in CHECKS {
        let entry = format!("{file}: checks.{check}");
        let section = checks.get(check).ok_or_else(|| Error::new(format!("{entry} is missing")))?;
        let status = section
            .get("status")
            .and_then(Value::as_str)
            .ok_or_else(|| Error::new(format!("{entry} has no status")))?;
        let items = section
            .get("items")
            .and_then(Value::as_array)
            .ok_or_else(|| Error::new(format!("{entry}.items is missing or not a list")))?;

        // Sort the items into the cell's and the others'
        let mut found = 0;
        let mut not_passed = 0;
        for (index, item) in items.iter().enumerate() {
            let at = format!("{entry}.items[{index}]");
            let field = |key: &str| {
                item.get(key).and_then(Value::as_str).ok_or_else(|| Error::new(format!("{at} has no '{key}' string")))
            };
            let name = field("name")?;
            let item_status = field("status")?;
            let item_text = field("text")?;
            let mine = name == cell || name.starts_with(&own);
            if mine {
                found += 1;
            }
            if item_status != "pass" {
                not_passed += 1;
            }
            match (mine, item_status) {
                (true, "pass") if check == "pex" && name == cell => {
                    netlist = Some(named_netlist(&at, item_text, named)?);
                }
                (_, "pass") => {}
                (true, "fail" | "open") => failures.push(format!("{check} {name}: {item_text}")),
                (true, other) => {
                    return Err(Error::new(format!("{at} ({name}) has status '{other}', neither pass nor fail")))
                }
                (false, other) => {
                    return Err(Error::new(format!("{at}: {name}, not the candidate, is '{other}': {item_text}")))
                }
            }
        }
        if found == 0 {
            return Err(Error::new(format!("{entry} has no item for {cell}")));
        }
        if status != "pass" && not_passed == 0 {
            return Err(Error::new(format!("{entry} is '{status}' with every item passed")));
        }
    }

    if !failures.is_empty() {
        return Ok(Outcome::Failed(failures.join("; ")));
    }
    let netlist = netlist.ok_or_else(|| Error::new(format!("{file}: checks.pex has no item named {cell}")))?;
    Ok(Outcome::Extracted(netlist))
}

/// The netlist that a passed pex item names, such as "3.24 fF and 0
/// resistors of wiring in build/size/w0/signoff/netlists/CELL.spice".
fn named_netlist(at: &str, text: &str, named: &Path) -> Result<PathBuf> {
    let Some((_, path)) = text.rsplit_once(" in ").filter(|(_, p)| p.trim().ends_with(".spice")) else {
        return Err(Error::new(format!("{at} names no netlist: '{text}'")));
    };
    let path = PathBuf::from(path.trim());
    if path != named {
        return Err(Error::new(format!("{at} names {}, not this worker's {}", path.display(), named.display())));
    }
    Ok(path)
}

/// The netlist must hold the cell's subcircuit.
fn check_netlist(path: &Path, cell: &str) -> Result<()> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| Error::new(format!("{}: cannot read the extracted netlist: {e}", path.display())))?;
    let holds = text.lines().any(|line| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell)
    });
    if !holds {
        return Err(Error::new(format!("{}: no '.subckt {cell}' line", path.display())));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "gecas16__c2lat_1";

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(name: &str) -> (PathBuf, String) {
        let path = root().join("tests/cases/size_pipeline").join(name);
        let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        (path, text)
    }

    fn judged(name: &str) -> Result<Outcome> {
        println!("report case {name}");
        let (path, text) = case(name);
        judge(&path, &text, CELL, Path::new("build/size/w0/signoff/netlists/gecas16__c2lat_1.spice"))
    }

    fn error_of(name: &str, expected: &[&str]) {
        let err = judged(name).expect_err(&format!("{name} was accepted")).to_string();
        println!("  {err}");
        assert!(err.contains(&format!("size_pipeline/{name}")), "{name}: the file is not named: {err}");
        for text in expected {
            assert!(err.contains(text), "{name}: '{text}' is not in: {err}");
        }
    }

    fn failure_of(name: &str) -> String {
        match judged(name) {
            Ok(Outcome::Failed(reason)) => reason,
            other => panic!("{name}: expected a candidate failure, got {other:?}"),
        }
    }

    #[test]
    fn a_passing_cell_names_its_netlist() {
        let outcome = judged("pass.json").unwrap();
        assert_eq!(outcome, Outcome::Extracted(PathBuf::from("build/size/w0/signoff/netlists/gecas16__c2lat_1.spice")));
    }

    #[test]
    fn the_other_cell_of_a_passing_report_passes_too() {
        let (path, text) = case("pass.json");
        let named = Path::new("build/size/w0/signoff/netlists/gecas16__c2lat_2.spice");
        let outcome = judge(&path, &text, "gecas16__c2lat_2", named).unwrap();
        assert_eq!(outcome, Outcome::Extracted(named.to_path_buf()));
    }

    #[test]
    fn a_failing_lvs_item_of_the_cell_is_a_candidate_failure() {
        let reason = failure_of("lvs_fail.json");
        assert_eq!(
            reason,
            "lvs gecas16__c2lat_1: 4 devices in the layout, 3 in the schematic; unmatched nets of the layout: net@(0.395,2.655)"
        );
    }

    #[test]
    fn an_open_item_of_the_cell_is_a_candidate_failure() {
        assert_eq!(failure_of("drc_open.json"), "drc gecas16__c2lat_1: 2 violations of poly.7");
    }

    #[test]
    fn a_failing_item_of_another_cell_is_an_error() {
        error_of(
            "other_cell_fail.json",
            &["checks.drc.items[1]", "gecas16__c2lat_2, not the candidate, is 'fail'", "licon.11a"],
        );
    }

    #[test]
    fn a_cell_whose_name_starts_with_the_candidate_is_another_cell() {
        error_of("prefix_cell_fail.json", &["checks.drc.items[2]", "gecas16__c2lat_10, not the candidate"]);
    }

    #[test]
    fn garbled_json_is_an_error() {
        error_of("garbled.json", &["not valid JSON"]);
    }

    #[test]
    fn a_missing_pex_section_is_an_error() {
        error_of("no_pex.json", &["checks.pex is missing"]);
    }

    #[test]
    fn no_item_for_the_cell_is_an_error() {
        error_of("no_item.json", &["checks.lvs has no item for gecas16__c2lat_1"]);
    }

    #[test]
    fn another_workers_netlist_is_an_error() {
        error_of(
            "other_worker_netlist.json",
            &["checks.pex.items[0]", "names build/size/w1/signoff", "not this worker's"],
        );
    }

    #[test]
    fn a_pex_item_that_names_no_netlist_is_an_error() {
        error_of("no_netlist_named.json", &["checks.pex.items[0] names no netlist"]);
    }

    #[test]
    fn a_not_applicable_item_of_the_cell_is_an_error() {
        error_of("item_not_applicable.json", &["checks.lvs.items[1]", "status 'n/a'"]);
    }

    #[test]
    fn a_failed_check_with_every_item_passed_is_an_error() {
        error_of("check_fail_items_pass.json", &["checks.drc is 'fail' with every item passed"]);
    }

    #[test]
    fn an_item_without_a_status_is_an_error() {
        error_of("item_without_status.json", &["checks.lvs.items[0] has no 'status' string"]);
    }

    #[test]
    fn an_empty_report_is_an_error() {
        let err = judge(Path::new("report.json"), "", CELL, Path::new("x.spice")).unwrap_err();
        assert!(err.to_string().contains("report.json: not valid JSON"), "{err}");
    }

    // Reports of real sign-off runs

    fn fixture(name: &str, cell: &str, named: &str) -> Result<Outcome> {
        println!("sign-off report {name}, cell {cell}");
        let path = root().join("tests/fixtures/size_pipeline").join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        judge(&path, &text, cell, Path::new(named))
    }

    #[test]
    fn a_real_passing_report_names_each_cells_netlist() {
        for cell in ["gecas16__c2lat_1", "gecas16__c2xor2_2", "gecas16__tap_1"] {
            let named = format!("build/size-test/w0/signoff/netlists/{cell}.spice");
            assert_eq!(fixture("signoff_pass.json", cell, &named).unwrap(), Outcome::Extracted(PathBuf::from(named)));
        }
    }

    #[test]
    fn a_real_lvs_failure_is_a_candidate_failure() {
        let named = "build/size/probe/signoff/netlists/gecas16__c2lat_1.spice";
        let reason =
            "lvs gecas16__c2lat_1: XMP_DATA is pfet_01v8 W=0.5 L=0.15 in the schematic and W=0.42 L=0.15 in the layout";
        assert_eq!(fixture("signoff_lvs_fail.json", CELL, named).unwrap(), Outcome::Failed(reason.to_string()));
    }

    #[test]
    fn a_real_lvs_failure_of_another_cell_is_an_error() {
        let named = "build/size/probe/signoff/netlists/gecas16__c2lat_2.spice";
        let err = fixture("signoff_lvs_fail.json", "gecas16__c2lat_2", named).unwrap_err().to_string();
        assert!(
            err.contains("signoff_lvs_fail.json: checks.lvs.items[2]: gecas16__c2lat_1, not the candidate, is 'fail'"),
            "{err}"
        );
    }

    // Times of the sign-off run

    #[test]
    fn times_reads_the_childrens_line() {
        let stderr = "some warning\n0m0.004s 0m0.002s\n1m23.070s 0m2.560s\n";
        let cpu = children_cpu(stderr).unwrap();
        assert!((cpu - 85.63).abs() < 1e-9, "{cpu}");
    }

    #[test]
    fn times_seconds_just_below_a_minute_are_read() {
        assert!((children_cpu("0m59.999s 0m0.000s").unwrap() - 59.999).abs() < 1e-9);
    }

    #[test]
    fn times_seconds_of_a_minute_are_garbled() {
        assert!(children_cpu("0m60.000s 0m0.000s").is_err());
    }

    #[test]
    fn garbled_times_are_refused() {
        for stderr in [
            "",
            "\n\n",
            "0m1.000s",
            "0m1.000s 0m2.000s 0m3.000s",
            "1.000s 2.000s",
            "0m1,000s 0m2,000s",
            "xm1.0s 0m1.0s",
            "0m-1.0s 0m1.0s",
            "0m1.0 0m1.0s",
        ] {
            let err = children_cpu(stderr).expect_err(stderr).to_string();
            println!("times {stderr:?}: {err}");
            assert!(err.contains("is not the user and system time"), "{err}");
        }
    }

    // Stand-in sign-off runs

    fn standin(script: &str) -> Pipeline {
        let mut pipeline = Pipeline::new(root());
        pipeline.base = PathBuf::from("target/test-output/size-pipeline");
        pipeline.signoff = root().join("tests/cases/size_pipeline").join(script);
        pipeline.jobs = 1;
        pipeline
    }

    fn uniform_latch() -> (CellSpec, Sizes) {
        let spec = cells::find(CELL).unwrap();
        let sizes = Sizes::uniform(&spec);
        (spec, sizes)
    }

    fn standin_error(script: &str, worker: &str, expected: &[&str]) {
        println!("stand-in {script} as worker {worker}");
        let (spec, sizes) = uniform_latch();
        let err = standin(script).run(worker, &spec, &sizes).expect_err("the stand-in run was accepted").to_string();
        println!("  {err}");
        for text in expected {
            assert!(err.contains(text), "{script}: '{text}' is not in: {err}");
        }
    }

    #[test]
    fn a_passing_standin_gives_the_netlist_and_its_time() {
        let (spec, sizes) = uniform_latch();
        let candidate = standin("signoff_pass.sh").run("pass", &spec, &sizes).unwrap();
        let netlist = root().join("target/test-output/size-pipeline/pass/signoff/netlists/gecas16__c2lat_1.spice");
        assert_eq!(candidate.outcome, Outcome::Extracted(netlist));
        assert!(candidate.cpu > 0.01, "the stand-in's child took {} s", candidate.cpu);
        assert!(candidate.wall >= candidate.cpu, "{} s wall, {} s CPU", candidate.wall, candidate.cpu);

        // Every cell of the library is in the worker's folder
        let folder = root().join("target/test-output/size-pipeline/pass");
        for spec in cells::library() {
            for view in [
                format!("gds/{}.gds", spec.name),
                format!("lef/{}.lef", spec.name),
                format!("spice/{}.spice", spec.name),
            ] {
                assert!(folder.join(&view).is_file(), "{view} is missing");
            }
        }
        assert!(folder.join("lef/gecas16.lef").is_file());
        assert!(!folder.join("mag").exists(), "the worker's folder holds Magic layouts");
    }

    #[test]
    fn a_failing_standin_gives_the_reason() {
        let (spec, sizes) = uniform_latch();
        let candidate = standin("signoff_lvs_fail.sh").run("lvs-fail", &spec, &sizes).unwrap();
        let reason = "lvs gecas16__c2lat_1: 4 devices in the layout, 3 in the schematic".to_string();
        assert_eq!(candidate.outcome, Outcome::Failed(reason));
    }

    #[test]
    fn the_workers_folder_is_emptied_first() {
        let folder = root().join("target/test-output/size-pipeline/emptied");
        std::fs::create_dir_all(folder.join("gds")).unwrap();
        std::fs::write(folder.join("gds/stale.gds"), b"stale").unwrap();
        let (spec, sizes) = uniform_latch();
        standin("signoff_pass.sh").run("emptied", &spec, &sizes).unwrap();
        assert!(!folder.join("gds/stale.gds").exists());
    }

    #[test]
    fn signoff_error_stops_the_loop() {
        standin_error(
            "signoff_error.sh",
            "error",
            &["SIGNOFF ERROR (exit 2)", "the stand-in reads no configuration", "error/signoff.log"],
        );
    }

    #[test]
    fn a_crashing_signoff_stops_the_loop() {
        standin_error("signoff_crash.sh", "crash", &["crashed with exit 139", "crash/signoff.log"]);
    }

    #[test]
    fn a_missing_signoff_command_stops_the_loop() {
        standin_error("no_such_signoff", "missing", &["no_such_signoff: command not found (exit 127)"]);
    }

    #[test]
    fn a_run_without_a_report_stops_the_loop() {
        standin_error(
            "signoff_no_report.sh",
            "no-report",
            &["no-report/signoff/report.json: cannot read sign-off's report"],
        );
    }

    #[test]
    fn a_fail_exit_with_every_item_passed_stops_the_loop() {
        standin_error(
            "signoff_fail_exit.sh",
            "fail-exit",
            &["exited 1 (SIGNOFF FAIL)", "fail-exit/signoff/report.json passes every item"],
        );
    }

    #[test]
    fn a_missing_netlist_stops_the_loop() {
        standin_error(
            "signoff_no_netlist.sh",
            "no-netlist",
            &["no-netlist/signoff/netlists/gecas16__c2lat_1.spice: cannot read the extracted netlist"],
        );
    }

    #[test]
    fn a_bad_worker_name_writes_nothing() {
        for worker in ["", "..", "a/b", "w 0"] {
            println!("worker {worker:?}");
            let (spec, sizes) = uniform_latch();
            let err = standin("signoff_pass.sh").run(worker, &spec, &sizes).unwrap_err().to_string();
            assert!(err.contains("must be a name of letters"), "{err}");
        }
        assert!(!root().join("target/test-output/size-pipeline/a").exists());
    }

    #[test]
    fn a_vector_of_another_cell_writes_nothing() {
        let spec = cells::find(CELL).unwrap();
        let xor = cells::find("gecas16__c2xor2_1").unwrap();
        let err = standin("signoff_pass.sh").run("other-vector", &spec, &Sizes::uniform(&xor)).unwrap_err().to_string();
        assert!(
            err.contains("the vector of gecas16__c2lat_1 has the groups 'clock_n clock_p cross_p data_n'"),
            "{err}"
        );
        assert!(!root().join("target/test-output/size-pipeline/other-vector").exists());
    }

    #[test]
    fn no_cores_are_refused() {
        let (spec, sizes) = uniform_latch();
        let mut pipeline = standin("signoff_pass.sh");
        pipeline.jobs = 0;
        let err = pipeline.run("no-cores", &spec, &sizes).unwrap_err().to_string();
        assert!(err.contains("at least one core"), "{err}");
        assert!(!root().join("target/test-output/size-pipeline/no-cores").exists());
    }

    #[test]
    fn a_bad_committed_vector_writes_nothing() {
        let (spec, sizes) = uniform_latch();
        let mut pipeline = standin("signoff_pass.sh");
        pipeline.sizes = PathBuf::from("tests/cases/sizes_garbled");
        let err = pipeline.run("bad-committed", &spec, &sizes).unwrap_err().to_string();
        println!("{err}");
        assert!(err.contains("tests/cases/sizes_garbled/gecas16__c2lat_2.toml: cannot read"), "{err}");
        assert!(!root().join("target/test-output/size-pipeline/bad-committed").exists());
    }
}
