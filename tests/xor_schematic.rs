// XOR schematic devices

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// One transistor of a written schematic: drain, gate, source and model.
#[derive(Debug)]
struct Device {
    drain: String,
    gate: String,
    source: String,
    model: String,
}

/// Reads the X lines of one subcircuit. A line that is not a four-terminal
/// device with a model, or a file with no such line, is refused.
fn devices(text: &str) -> Result<Vec<Device>, String> {
    let mut out = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if !line.starts_with('X') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 || !words[5].starts_with("sky130_fd_pr__") {
            return Err(format!("line {}: not a device: '{line}'", number + 1));
        }
        out.push(Device {
            drain: words[1].to_string(),
            gate: words[2].to_string(),
            source: words[3].to_string(),
            model: words[5].to_string(),
        });
    }
    if out.is_empty() {
        return Err("no device".to_string());
    }
    Ok(out)
}

fn written_schematic() -> String {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let build = root.join("target/test-output/xor-schematic");
    let _ = std::fs::remove_dir_all(&build);
    let result = Command::new(env!("CARGO_BIN_EXE_gecas"))
        .args(["schematic", "gecas16__c2xor2_1", "--build", build.to_str().unwrap()])
        .current_dir(root)
        .output()
        .expect("gecas runs");
    assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
    std::fs::read_to_string(build.join("spice/gecas16__c2xor2_1.spice")).expect("schematic written")
}

#[test]
fn xor_holds_the_planned_devices() {
    let list = devices(&written_schematic()).unwrap();
    println!("c2xor2_1: {} devices", list.len());

    // Count by type and gate net
    let mut counts: BTreeMap<(bool, &str), usize> = BTreeMap::new();
    for d in &list {
        *counts.entry((d.model.contains("pfet"), d.gate.as_str())).or_default() += 1;
    }
    let expected = [
        ((true, "C"), 1),
        ((true, "X"), 1),
        ((true, "X_N"), 1),
        ((false, "CB"), 2),
        ((false, "A"), 2),
        ((false, "A_N"), 2),
        ((false, "B"), 2),
        ((false, "B_N"), 2),
    ];
    assert_eq!(counts, expected.into_iter().collect(), "devices by pfet and gate net");

    // One clocked pfet feeds both cross-coupled loads
    let clock = list.iter().find(|d| d.gate == "C").unwrap();
    let s = if clock.source == "VPWR" { &clock.drain } else { &clock.source };
    for (gate, output) in [("X_N", "X"), ("X", "X_N")] {
        let load = list.iter().find(|d| d.model.contains("pfet") && d.gate == gate).unwrap();
        let ends = [load.drain.as_str(), load.source.as_str()];
        assert!(ends.contains(&output) && ends.contains(&s.as_str()), "load gated by {gate}: {load:?}");
    }

    // Each output has its own clocked nfet, and no tree nfet touches an output
    let mut tree_tops = Vec::new();
    for output in ["X", "X_N"] {
        let clocked: Vec<&Device> =
            list.iter().filter(|d| d.gate == "CB" && (d.drain == output || d.source == output)).collect();
        assert_eq!(clocked.len(), 1, "clocked nfets on {output}");
        let d = clocked[0];
        tree_tops.push(if d.drain == output { d.source.clone() } else { d.drain.clone() });
    }
    assert_ne!(tree_tops[0], tree_tops[1], "the two outputs share a tree node");
    for d in list.iter().filter(|d| !d.model.contains("pfet") && d.gate != "CB") {
        assert!(!["X", "X_N"].contains(&d.drain.as_str()) && !["X", "X_N"].contains(&d.source.as_str()), "{d:?}");
    }
}

#[test]
fn a_garbled_device_line_is_refused() {
    let text = ".subckt t A Y\nXMN Y A VGND\n.ends\n";
    assert!(devices(text).unwrap_err().contains("line 2"));
    assert!(devices(".subckt t A Y\n.ends\n").is_err());
}
