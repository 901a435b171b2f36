// Bad input to gecas

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn gecas(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_gecas"))
        .args(args)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
        .output()
        .expect("gecas runs")
}

/// A fresh output folder under the build tree, named after the test.
fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-output").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn files_under(dir: &Path) -> usize {
    match std::fs::read_dir(dir) {
        Err(_) => 0,
        Ok(entries) => entries
            .map(|e| {
                let path = e.unwrap().path();
                if path.is_dir() {
                    files_under(&path)
                } else {
                    1
                }
            })
            .sum(),
    }
}

/// Draws the latch with one case's width vector and expects a refusal that
/// names the file and the entry, with nothing written.
fn refused(case: &str, command: &str, expected: &[&str]) {
    refused_cell(case, command, "gecas16__c2lat_1", expected);
}

fn refused_cell(case: &str, command: &str, cell: &str, expected: &[&str]) {
    let out = scratch(&format!("{case}-{command}"));
    let sizes = format!("tests/cases/{case}");
    println!("case {case}, gecas {command} {cell}");
    let result = gecas(&[command, "gecas16__fill_1", cell, "--sizes", &sizes, "--build", out.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{case}: gecas accepted it");
    let file = format!("{sizes}/{cell}.toml");
    assert!(stderr.contains(&file), "{case}: message does not name {file}: {stderr}");
    for text in expected {
        assert!(stderr.contains(text), "{case}: message lacks '{text}': {stderr}");
    }
    assert_eq!(files_under(&out), 0, "{case}: files were written");
}

#[test]
fn width_below_the_least_width() {
    refused("sizes_below_min", "draw", &["[clock_n]", "0.415 um is below the least width 0.42 um"]);
}

#[test]
fn nfet_past_the_footprint() {
    refused("sizes_beyond_nfet", "draw", &["[data_n]", "does not fit the footprint", "at most 1.325 um"]);
}

#[test]
fn pfet_past_the_footprint() {
    refused("sizes_beyond_pfet", "draw", &["[data_p]", "does not fit the footprint", "at most 1.96 um"]);
}

#[test]
fn unknown_device_group() {
    refused("sizes_unknown_group", "draw", &["unknown device group [keeper_p]"]);
}

#[test]
fn missing_device_group() {
    refused("sizes_missing_group", "draw", &["[clock_n] is missing"]);
}

#[test]
fn garbled_file() {
    refused("sizes_garbled", "draw", &["not valid TOML"]);
}

#[test]
fn width_off_the_grid() {
    refused("sizes_off_grid", "draw", &["[clock_p]", "off the 0.005 um grid"]);
}

#[test]
fn hvt_on_an_nfet() {
    refused("sizes_hvt_nfet", "draw", &["[clock_n]", "pfet groups only"]);
}

#[test]
fn mixed_pfet_flavours() {
    refused("sizes_mixed_flavour", "draw", &["diffusion break"]);
}

#[test]
fn width_given_as_text() {
    refused("sizes_text_width", "draw", &["[data_p]", "must be a number"]);
}

#[test]
fn xor_width_below_the_least_width() {
    let expected = ["[data_n]", "0.415 um is below the least width 0.42 um"];
    refused_cell("sizes_xor_below_min", "draw", "gecas16__c2xor2_1", &expected);
}

#[test]
fn xor_load_past_the_footprint() {
    refused_cell(
        "sizes_xor_beyond_pfet",
        "draw",
        "gecas16__c2xor2_1",
        &["[cross_p]", "does not fit the footprint of gecas16__c2xor2_1", "at most 1.96 um"],
    );
}

#[test]
fn xor_garbled_file() {
    refused_cell("sizes_xor_garbled", "schematic", "gecas16__c2xor2_1", &["not valid TOML"]);
}

#[test]
fn schematic_refuses_too() {
    refused("sizes_below_min", "schematic", &["[clock_n]"]);
}

#[test]
fn widest_fingers_are_drawn() {
    let out = scratch("widest");
    let result = gecas(&["draw", "gecas16__c2lat_1", "gecas16__c2lat_2", "--sizes", "tests/cases/sizes_widest", "--build", out.to_str().unwrap()]);
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert_eq!(files_under(&out), 6);
}

#[test]
fn kit_that_is_not_installed() {
    let out = scratch("nokit");
    let result = gecas(&["draw", "--kit", "nokit", "--build", out.to_str().unwrap()]);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    assert!(stderr.contains("kit 'nokit' is not installed"), "{stderr}");
    assert_eq!(files_under(&out), 0);
}

#[test]
fn unknown_cell() {
    let result = gecas(&["draw", "gecas16__nokit_1"]);
    assert!(!result.status.success());
    assert!(String::from_utf8_lossy(&result.stderr).contains("unknown cell 'gecas16__nokit_1'"));
}

/// Writes models with the specify fixture and expects a refusal that holds
/// every piece of text, with nothing written.
fn verilog_refused(name: &str, args: &[&str], expected: &[&str]) {
    let out = scratch(name);
    println!("case {name}, gecas verilog {}", args.join(" "));
    let mut all = vec!["verilog", "--build", out.to_str().unwrap()];
    all.extend(args);
    let result = gecas(&all);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "{name}: gecas accepted it");
    for text in expected {
        assert!(stderr.contains(text), "{name}: message lacks '{text}': {stderr}");
    }
    assert_eq!(files_under(&out), 0, "{name}: files were written");
}

#[test]
fn verilog_cell_missing_from_the_liberty() {
    let args = ["--liberty", "tests/cases/liberty/specify.lib", "gecas16__tap_1", "gecas16__c2lat_1", "gecas16__c2nor2_1"];
    verilog_refused("verilog-missing-cell", &args, &["tests/cases/liberty/specify.lib", "has no cell gecas16__c2nor2_1"]);
}

#[test]
fn verilog_without_a_liberty() {
    verilog_refused("verilog-no-liberty", &["gecas16__fill_1", "gecas16__c2lat_1"], &["gecas16__c2lat_1", "--liberty"]);
}

#[test]
fn verilog_with_an_unreadable_liberty() {
    let args = ["--liberty", "tests/cases/liberty/absent.lib", "gecas16__tap_1"];
    verilog_refused("verilog-absent-liberty", &args, &["tests/cases/liberty/absent.lib: cannot read"]);
}

#[test]
fn verilog_models_take_their_specify_blocks() {
    let out = scratch("verilog-specify");
    let args = ["verilog", "--liberty", "tests/cases/liberty/specify.lib", "--build", out.to_str().unwrap()];
    let result = gecas(&[&args[..], &["gecas16__c2lat_1", "gecas16__c2xor2_1", "gecas16__tap_1"]].concat());
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    assert_eq!(files_under(&out), 3);
    for (cell, blocks) in [("gecas16__c2lat_1", 1), ("gecas16__c2xor2_1", 1), ("gecas16__tap_1", 0)] {
        let text = std::fs::read_to_string(out.join("verilog").join(format!("{cell}.v"))).unwrap();
        println!("{cell}: {blocks} specify block");
        assert_eq!(text.matches("  endspecify\n").count(), blocks, "{text}");
    }
}

fn size_refused(args: &[&str], expected: &[&str]) {
    println!("gecas size {}", args.join(" "));
    let mut all = vec!["size"];
    all.extend_from_slice(args);
    let result = gecas(&all);
    let stderr = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success(), "gecas size accepted {args:?}");
    for text in expected {
        assert!(stderr.contains(text), "message lacks '{text}': {stderr}");
    }
}

#[test]
fn size_names_a_missing_limit_row() {
    let limits = "tests/cases/size/limits_no_xor_contention.toml";
    size_refused(&["gecas16__c2xor2_1", "--limits", limits], &[limits, "dcvs.c2xor2_1_contention_vdd"]);
    size_refused(&["gecas16__c2lat_1", "--limits", limits], &[limits, "sizing.c2lat_1_delay_ps"]);
    size_refused(&["gecas16__inv_1"], &["signoff/gecas.limits.toml", "sizing.inv_1_delay_ps"]);
    size_refused(&["gecas16__tap_1"], &["gecas16__tap_1 has no device groups"]);
    size_refused(&["gecas16__c2lat_1", "gecas16__c2lat_2"], &["size takes exactly one cell, not 2"]);
}

#[test]
fn size_stops_before_its_first_candidate() {
    let log = Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes/gecas16__c2lat_1.log.csv");
    let before = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes/gecas16__c2lat_1.toml")).unwrap();
    size_refused(&["gecas16__c2lat_1"], &["candidate benches", "are not built yet", "nothing was written"]);
    assert!(!log.exists());
    let after = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes/gecas16__c2lat_1.toml")).unwrap();
    assert_eq!(before, after);
}
