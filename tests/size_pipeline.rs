// Parallel candidate workers

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use gecas::cells;
use gecas::size::pipeline::{Outcome, Pipeline};
use gecas::sizes::Sizes;

const CELL: &str = "gecas16__c2lat_1";

/// Widths of one extracted netlist's transistors, by model, in um.
fn widths(netlist: &Path) -> Vec<(String, String)> {
    let text = std::fs::read_to_string(netlist).unwrap_or_else(|e| panic!("{}: {e}", netlist.display()));
    let mut devices = Vec::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let model = line
            .split_whitespace()
            .find(|w| w.starts_with("sky130_fd_pr__"))
            .unwrap_or_else(|| panic!("{}: no model in '{line}'", netlist.display()));
        let width = line
            .split_whitespace()
            .find_map(|w| w.strip_prefix("w="))
            .unwrap_or_else(|| panic!("{}: no w= in '{line}'", netlist.display()));
        devices.push((model.to_string(), width.to_string()));
    }
    devices
}

fn tools_present() {
    assert!(
        std::env::var_os("PDK_ROOT").is_some(),
        "PDK_ROOT is not set; this test extracts with the kit and cannot run without it"
    );
    let found = Command::new("bash").args(["-c", "command -v signoff"]).output().map(|o| o.status.success());
    assert_eq!(found.ok(), Some(true), "signoff is not on PATH; this test cannot run without it");
}

#[test]
fn two_workers_extract_their_own_candidates() {
    tools_present();
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let spec = cells::find(CELL).unwrap();
    let uniform = Sizes::uniform(&spec);
    let widest = Sizes::load(&spec, &root.join("tests/cases/sizes_widest").join(format!("{CELL}.toml"))).unwrap();

    let mut pipeline = Pipeline::new(&root);
    pipeline.base = PathBuf::from("build/size-test");
    pipeline.jobs = 2;

    // Run both workers at once
    let start = Instant::now();
    let (first, second) = std::thread::scope(|scope| {
        let run = |worker: &'static str, sizes: &Sizes| {
            let (pipeline, spec, sizes) = (&pipeline, &spec, sizes.clone());
            scope.spawn(move || {
                println!("worker {worker} starts {CELL}");
                let begun = start.elapsed().as_secs_f64();
                let candidate = pipeline.run(worker, spec, &sizes).unwrap_or_else(|e| panic!("worker {worker}: {e}"));
                (candidate, begun, start.elapsed().as_secs_f64())
            })
        };
        let first = run("w0", &uniform);
        let second = run("w1", &widest);
        (first.join().unwrap(), second.join().unwrap())
    });
    println!("w0 ran from {:.1} to {:.1} s, w1 from {:.1} to {:.1} s", first.1, first.2, second.1, second.2);
    assert!(first.1 < second.2 && second.1 < first.2, "the workers did not overlap");

    // Read each worker's widths
    let expected = [
        ("w0", &first.0.outcome, [("sky130_fd_pr__pfet_01v8", "0.42"), ("sky130_fd_pr__nfet_01v8", "0.42")]),
        ("w1", &second.0.outcome, [("sky130_fd_pr__pfet_01v8_hvt", "1.96"), ("sky130_fd_pr__nfet_01v8", "1.325")]),
    ];
    for (worker, outcome, kinds) in expected {
        let Outcome::Extracted(netlist) = outcome else {
            panic!("worker {worker}: the candidate failed: {outcome:?}");
        };
        let own = root.join("build/size-test").join(worker).join("signoff/netlists").join(format!("{CELL}.spice"));
        assert_eq!(netlist, &own, "worker {worker} returned another netlist");
        let devices = widths(netlist);
        println!("worker {worker}: {devices:?}");
        for (model, width) in kinds {
            let count = devices.iter().filter(|(m, w)| m == model && w == width).count();
            assert_eq!(count, 2, "worker {worker}: expected two {model} at w={width}, found {devices:?}");
        }
        assert_eq!(devices.len(), 4, "worker {worker}: {devices:?}");
    }
}

// Bad input to gecas candidate

/// Runs `gecas candidate` and expects a refusal that contains every text.
fn refusal(worker: &str, args: &[&str], expected: &[&str]) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    println!("gecas candidate {} --worker {worker}", args.join(" "));
    let output = Command::new(env!("CARGO_BIN_EXE_gecas"))
        .arg("candidate")
        .args(args)
        .args(["--worker", worker])
        .current_dir(root)
        .output()
        .expect("gecas runs");
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("  {}", stderr.trim());
    assert!(!output.status.success(), "gecas accepted it");
    for text in expected {
        assert!(stderr.contains(text), "'{text}' is not in: {stderr}");
    }
}

/// Expects a refusal with nothing written to the worker's folder.
fn refused(worker: &str, args: &[&str], expected: &[&str]) {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/size").join(worker);
    let _ = std::fs::remove_dir_all(&folder);
    refusal(worker, args, expected);
    assert!(!folder.exists(), "{} was written", folder.display());
}

#[test]
fn an_unknown_cell_is_refused() {
    refused("bad-cell", &["gecas16__c2lat_9"], &["unknown cell 'gecas16__c2lat_9'"]);
}

#[test]
fn a_missing_vector_is_refused() {
    refused(
        "bad-missing",
        &[CELL, "--sizes", "tests/cases/size_pipeline"],
        &["tests/cases/size_pipeline/gecas16__c2lat_1.toml: cannot read"],
    );
}

#[test]
fn a_bad_vector_is_refused() {
    refused(
        "bad-vector",
        &[CELL, "--sizes", "tests/cases/sizes_below_min"],
        &["tests/cases/sizes_below_min/gecas16__c2lat_1.toml: [clock_n]", "below the least width"],
    );
}

#[test]
fn a_garbled_vector_is_refused() {
    refused(
        "bad-garbled",
        &[CELL, "--sizes", "tests/cases/sizes_garbled"],
        &["tests/cases/sizes_garbled/gecas16__c2lat_1.toml: not valid TOML"],
    );
}

#[test]
fn two_cells_are_refused() {
    refused("bad-two", &[CELL, "gecas16__c2lat_2"], &["candidate takes exactly one cell, not 2"]);
}

#[test]
fn a_worker_outside_its_folder_is_refused() {
    // Keep a file in build/size, which the worker ".." would empty
    let keep = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/size/bad-parent/keep");
    std::fs::create_dir_all(keep.parent().unwrap()).unwrap();
    std::fs::write(&keep, b"keep").unwrap();
    refusal("..", &[CELL], &["worker '..' must be a name of letters"]);
    assert!(keep.is_file(), "{} was removed", keep.display());
}
