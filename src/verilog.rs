// Verilog models

use crate::cells::{is_supply, CellSpec};
use crate::error::{Error, Result};
use crate::liberty::logic::{self, Kind};
use crate::liberty::read::{Liberty, Table};

/// Input transition of every delay and constraint in a specify block, in ns
const TRANSITION: f64 = 0.15;

/// Largest distance from a grid point that still counts as on it
const ON_GRID: f64 = 1e-9;

/// A behavioural model. C2MOS cells are latches that are open while C is
/// low, and static cells are continuous assignments. Both take a specify
/// block from the typical-corner Liberty file, except the tie.
pub fn write(spec: &CellSpec, liberty: Option<&Liberty>) -> Result<String> {
    let name = spec.name;
    let signals: Vec<&str> = spec.ports.iter().copied().filter(|p| !is_supply(p)).collect();
    let supplies: Vec<&str> = spec.ports.iter().copied().filter(|p| is_supply(p)).collect();
    let mut out = format!("// {name}, written by gecas verilog\n");
    out.push_str("`timescale 1ns / 1ps\n`celldefine\n");
    out.push_str(&format!("module {name} ("));
    if !supplies.is_empty() {
        out.push_str("\n`ifdef USE_POWER_PINS\n    ");
        out.push_str(&supplies.join(", "));
        if !signals.is_empty() {
            out.push(',');
        }
        out.push_str("\n`endif\n    ");
    }
    out.push_str(&signals.join(", "));
    out.push_str("\n);\n");
    for s in &signals {
        let direction = if is_output(s) { "output" } else { "input" };
        out.push_str(&format!("  {direction} {s};\n"));
    }
    if !supplies.is_empty() {
        out.push_str("`ifdef USE_POWER_PINS\n");
        for s in &supplies {
            out.push_str(&format!("  inout {s};\n"));
        }
        out.push_str("`endif\n");
    }
    out.push_str(&body(name));
    if timed(name) {
        let liberty = liberty.ok_or_else(|| {
            Error::new(format!("{name}: a clocked or static logic cell takes its specify block from a Liberty file, given with --liberty"))
        })?;
        out.push_str(&specify(spec, liberty)?);
    }
    out.push_str("endmodule\n`endcelldefine\n");
    Ok(out)
}

fn is_output(port: &str) -> bool {
    matches!(port, "Y" | "X" | "X_N" | "HI" | "LO")
}

fn body(name: &str) -> String {
    let latch = |inputs: &str, function: &str| {
        format!("  reg Y;\n\n  // Open while C is low\n  always @({inputs} or C)\n    if (!C) Y = {function};\n")
    };
    if name.starts_with("gecas16__c2lat") {
        return latch("D", "!D");
    }
    if name.starts_with("gecas16__c2nand2") {
        return latch("A or B", "!(A & B)");
    }
    if name.starts_with("gecas16__c2nor2") {
        return latch("A or B", "!(A | B)");
    }
    if name.starts_with("gecas16__c2xor2") {
        return "  reg X, X_N;\n\n  // Open while C is low\n  always @(A or B or C)\n    if (!C) begin\n      X = A ^ B;\n      X_N = !(A ^ B);\n    end\n"
            .to_string();
    }
    match logic::kind_of(name) {
        Some((Kind::Inverter, false)) => "  assign Y = !A;\n".to_string(),
        Some((Kind::Buffer, false)) => "  assign X = A;\n".to_string(),
        Some((Kind::Tie, false)) => "  assign HI = 1'b1;\n  assign LO = 1'b0;\n".to_string(),
        _ => String::new(),
    }
}

/// Whether the cell's Liberty holds delay arcs: every clocked and static
/// logic cell but the tie
fn timed(name: &str) -> bool {
    logic::kind_of(name).is_some_and(|(kind, _)| kind != Kind::Tie)
}

/// Rated load per unit of drive, in pF
const RATED_LOAD: f64 = 0.005;

/// The load at which a cell is rated, 5 fF per unit of drive, in pF. It
/// is a point of every table: the third load of a static cell's axis,
/// the third or fourth of the clocked cells' base axis.
fn rated_load(name: &str) -> Result<f64> {
    let drive = logic::drive(name).map_err(|e| Error::new(format!("{e}, so it has no rated load")))?;
    Ok(f64::from(drive) * RATED_LOAD)
}

/// The table's entry at one point of its grid. Values between grid points
/// are refused rather than interpolated, so the model holds a number that
/// stands in the Liberty file.
fn entry(table: &Table, first: f64, second: f64) -> Result<f64> {
    let position = |axis: &[f64], key: &str, point: f64| {
        axis.iter().position(|x| (x - point).abs() <= ON_GRID).ok_or_else(|| {
            let points: Vec<String> = axis.iter().map(|x| x.to_string()).collect();
            Error::new(format!("{}: {point} is not a point of {key} ({})", table.source, points.join(", ")))
        })
    };
    if table.index_2.is_empty() {
        return Err(Error::new(format!("{}: has no index_2", table.source)));
    }
    let row = position(&table.index_1, "index_1", first)?;
    let column = position(&table.index_2, "index_2", second)?;
    Ok(table.values[row][column])
}

/// Nanoseconds as the models write them. A negative value that rounds to
/// zero loses its sign, so no model holds -0.0000.
fn ns(value: f64) -> String {
    let text = format!("{value:.4}");
    if text == "-0.0000" {
        "0.0000".to_string()
    } else {
        text
    }
}

/// A delay path from one related pin to one output, the worst of its arcs
struct Path {
    related: String,
    output: String,
    rise: f64,
    fall: f64,
}

/// The setup and hold of one pin against one clock edge
struct Check {
    pin: String,
    related: String,
    rising: bool,
    setup: Option<f64>,
    hold: Option<f64>,
    /// Line of the first timing group and place of its pin, for messages
    line: usize,
    place: String,
}

/// The specify block of one clocked cell, read from its Liberty cell at
/// the stated transition and the cell's rated load.
pub fn specify(spec: &CellSpec, liberty: &Liberty) -> Result<String> {
    let name = spec.name;
    let load = rated_load(name)?;
    let cell = liberty.cell(name)?;
    let mut paths: Vec<Path> = Vec::new();
    let mut checks: Vec<Check> = Vec::new();

    // Sort every timing group into a path or a check
    for pin in cell.pins() {
        let pin_name = pin.name();
        if pin.names.len() != 1 || !spec.ports.contains(&pin_name) {
            return Err(liberty.fault(pin.line, format!("{}: {name} has no such port", pin.place)));
        }
        let direction = liberty.required(pin, "direction")?;
        for timing in pin.timings() {
            let related = liberty.required(timing, "related_pin")?;
            if !spec.ports.contains(&related) {
                return Err(liberty.fault(timing.line, format!("{}: related_pin {related} is not a port of {name}", timing.place)));
            }
            let kind = liberty.required(timing, "timing_type")?;
            let wrong_direction =
                || liberty.fault(timing.line, format!("{}: a {kind} arc on a pin of direction {direction}", timing.place));
            match kind {
                // Take the worst edge over the when variants of one arc
                "combinational" | "rising_edge" | "falling_edge" => {
                    if direction != "output" {
                        return Err(wrong_direction());
                    }
                    let rise = entry(&liberty.table(timing, "cell_rise")?, TRANSITION, load)?;
                    let fall = entry(&liberty.table(timing, "cell_fall")?, TRANSITION, load)?;
                    match paths.iter_mut().find(|p| p.related == related && p.output == pin_name) {
                        Some(path) => {
                            path.rise = path.rise.max(rise);
                            path.fall = path.fall.max(fall);
                        }
                        None => paths.push(Path { related: related.to_string(), output: pin_name.to_string(), rise, fall }),
                    }
                }

                // Take the larger of the two data edges
                "setup_rising" | "hold_rising" | "setup_falling" | "hold_falling" => {
                    if direction != "input" {
                        return Err(wrong_direction());
                    }
                    let rise = entry(&liberty.table(timing, "rise_constraint")?, TRANSITION, TRANSITION)?;
                    let fall = entry(&liberty.table(timing, "fall_constraint")?, TRANSITION, TRANSITION)?;
                    let limit = rise.max(fall);
                    let rising = kind.ends_with("_rising");
                    let index = match checks.iter().position(|c| c.pin == pin_name && c.related == related && c.rising == rising) {
                        Some(index) => index,
                        None => {
                            checks.push(Check {
                                pin: pin_name.to_string(),
                                related: related.to_string(),
                                rising,
                                setup: None,
                                hold: None,
                                line: timing.line,
                                place: pin.place.clone(),
                            });
                            checks.len() - 1
                        }
                    };
                    let slot = if kind.starts_with("setup") { &mut checks[index].setup } else { &mut checks[index].hold };
                    *slot = Some(slot.map_or(limit, |found: f64| found.max(limit)));
                }
                other => {
                    return Err(liberty.fault(timing.line, format!("{}: timing_type {other} has no form in a specify block", timing.place)));
                }
            }
        }
    }
    if paths.is_empty() {
        return Err(liberty.fault(cell.line, format!("{}: has no delay arc", cell.place)));
    }

    // Write the paths, then the checks
    let mut out = format!("\n  // Delays from {} at {TRANSITION} ns transition and {load} pF\n  specify\n", liberty.name());
    for path in &paths {
        out.push_str(&format!("    ({} => {}) = ({}, {});\n", path.related, path.output, ns(path.rise), ns(path.fall)));
    }
    for check in &checks {
        let edge = if check.rising { ("posedge", "rising") } else { ("negedge", "falling") };
        let (Some(setup), Some(hold)) = (check.setup, check.hold) else {
            let missing = if check.setup.is_none() { "setup" } else { "hold" };
            return Err(liberty.fault(
                check.line,
                format!("{}: has no {missing}_{} timing related to {}", check.place, edge.1, check.related),
            ));
        };
        out.push_str(&format!("    $setuphold({} {}, {}, {}, {});\n", edge.0, check.related, check.pin, ns(setup), ns(hold)));
    }
    out.push_str("  endspecify\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{self, find};
    use crate::liberty::logic::Logic;
    use crate::liberty::model::{Cell, Latch, Library, Pin, Sense, Table as ModelTable, Timing, TimingKind};
    use crate::liberty::spice::Corner;

    const FIXTURE: &str = "tests/cases/liberty/specify.lib";

    fn fixture() -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(FIXTURE);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn model(text: &str, cell: &str) -> Result<String> {
        let liberty = Liberty::parse(FIXTURE, text)?;
        write(&find(cell).unwrap(), Some(&liberty))
    }

    /// The lines of a model's specify block, without the indent
    fn specify_lines(model: &str) -> Vec<&str> {
        model
            .lines()
            .skip_while(|line| line.trim() != "specify")
            .skip(1)
            .take_while(|line| line.trim() != "endspecify")
            .map(str::trim)
            .collect()
    }

    /// Expects a refusal that holds every piece of text
    fn refused(text: &str, cell: &str, expected: &[&str]) {
        let message = model(text, cell).unwrap_err().to_string();
        println!("refused: {message}");
        for piece in expected {
            assert!(message.contains(piece), "message lacks '{piece}': {message}");
        }
    }

    /// The text with the group that holds `marker` taken out, from its
    /// opening line to its closing brace
    fn without_group(text: &str, marker: &str) -> String {
        let at = text.find(marker).unwrap_or_else(|| panic!("no {marker} in the fixture"));
        let start = text[..at].rfind("timing () {").unwrap();
        let start = text[..start].rfind('\n').unwrap() + 1;
        let mut depth = 0;
        for (offset, c) in text[start..].char_indices() {
            match c {
                '{' => depth += 1,
                '}' if depth == 1 => {
                    let end = start + offset + text[start + offset..].find('\n').unwrap() + 1;
                    return format!("{}{}", &text[..start], &text[end..]);
                }
                '}' => depth -= 1,
                _ => {}
            }
        }
        panic!("the group of {marker} is not closed");
    }

    /// The text with the first `from` after `marker` changed to `to`
    fn edited_after(text: &str, marker: &str, from: &str, to: &str) -> String {
        let at = text.find(marker).unwrap_or_else(|| panic!("no {marker} in the fixture"));
        let found = at + text[at..].find(from).unwrap_or_else(|| panic!("no {from} after {marker}"));
        format!("{}{to}{}", &text[..found], &text[found + from.len()..])
    }

    fn line_of(text: &str, piece: &str) -> usize {
        text[..text.find(piece).unwrap()].matches('\n').count() + 1
    }

    #[test]
    fn paths_take_the_entries_at_the_stated_point() {
        let text = model(&fixture(), "gecas16__c2lat_1").unwrap();
        println!("{text}");
        assert!(text.contains("  // Delays from gecas16__tt_027C_1v80 at 0.15 ns transition and 0.005 pF\n  specify\n"), "{text}");
        assert_eq!(
            specify_lines(&text),
            ["(C => Y) = (0.1062, 0.0875);", "(D => Y) = (0.0734, 0.0690);", "$setuphold(posedge C, D, 0.0538, -0.0187);"]
        );
        assert!(text.ends_with("  endspecify\nendmodule\n`endcelldefine\n"), "{text}");
    }

    #[test]
    fn the_larger_of_two_when_groups_is_taken_for_each_edge() {
        // A to X: the !B group is larger on rise, the B group on fall.
        // B to X: the A group is larger on rise, the !A group on fall.
        let text = model(&fixture(), "gecas16__c2xor2_1").unwrap();
        assert_eq!(
            specify_lines(&text),
            [
                "(A => X) = (0.1310, 0.1220);",
                "(B => X) = (0.1240, 0.1330);",
                "(C => X) = (0.1420, 0.1380);",
                "(C => X_N) = (0.1450, 0.1360);",
                "$setuphold(posedge C, A, 0.0611, -0.0305);",
            ]
        );
    }

    #[test]
    fn a_point_off_the_grid_is_refused() {
        let text = fixture();
        let slew = edited_after(&text, "related_pin : \"D\";", "0.1500000", "0.1500010");
        refused(&slew, "gecas16__c2lat_1", &[FIXTURE, "cell gecas16__c2lat_1, pin Y, timing, cell_rise", "0.15 is not a point of index_1"]);
        let load = edited_after(&text, "related_pin : \"D\";", "0.0050000", "0.0050001");
        refused(&load, "gecas16__c2lat_1", &[FIXTURE, "cell gecas16__c2lat_1, pin Y, timing, cell_rise", "0.005 is not a point of index_2"]);
        let constraint = edited_after(&text, "timing_type : \"hold_rising\";", "index_2 (\"0.0200000, 0.1500000", "index_2 (\"0.0200000, 0.1499990");
        refused(&constraint, "gecas16__c2lat_1", &[FIXTURE, "cell gecas16__c2lat_1, pin D, timing, rise_constraint", "0.15 is not a point of index_2"]);

        // Move the grid by less than the tolerance
        let close = edited_after(&text, "related_pin : \"D\";", "0.1500000", "0.1500000004");
        assert!(model(&close, "gecas16__c2lat_1").is_ok());
    }

    #[test]
    fn a_missing_table_is_refused() {
        let text = fixture();
        let start = text.find("cell_fall (\"delay_template\")").unwrap();
        let end = start + text[start..].find("}\n").unwrap() + 2;
        let missing = format!("{}{}", &text[..start], &text[end..]);
        let line = line_of(&missing, "related_pin : \"C\";\n            timing_type : \"falling_edge\"") - 1;
        refused(&missing, "gecas16__c2lat_1", &[&format!("{FIXTURE}:{line}: cell gecas16__c2lat_1, pin Y, timing: has no cell_fall table")]);
    }

    #[test]
    fn a_garbled_file_is_refused_at_its_line() {
        let text = fixture();
        let line = line_of(&text, "area : 27.5264;");
        let garbled = text.replace("area : 27.5264;", "area : 27.5264");
        refused(&garbled, "gecas16__c2lat_1", &[&format!("{FIXTURE}:{line}: "), "expected ; after area"]);
        let line = line_of(&text, "library (");
        let unbalanced = text.trim_end().strip_suffix('}').unwrap().to_string();
        refused(&unbalanced, "gecas16__c2lat_1", &[&format!("{FIXTURE}:{line}: "), "is not closed by }"]);
    }

    #[test]
    fn a_setup_without_its_hold_is_refused() {
        let text = without_group(&fixture(), "timing_type : \"hold_rising\";");
        let line = line_of(&text, "timing_type : \"setup_rising\";") - 2;
        refused(&text, "gecas16__c2lat_1", &[&format!("{FIXTURE}:{line}: cell gecas16__c2lat_1, pin D: has no hold_rising timing related to C")]);
        let text = without_group(&fixture(), "timing_type : \"setup_rising\";");
        refused(&text, "gecas16__c2lat_1", &[FIXTURE, "pin D: has no setup_rising timing related to C"]);
    }

    #[test]
    fn clocked_cells_need_their_liberty_cell() {
        let message = write(&find("gecas16__c2nor2_1").unwrap(), None).unwrap_err().to_string();
        assert!(message.contains("gecas16__c2nor2_1") && message.contains("--liberty"), "{message}");
        refused(&fixture(), "gecas16__c2nor2_1", &[&format!("{FIXTURE}: has no cell gecas16__c2nor2_1")]);
    }

    /// The model without its specify block and the blank line above it
    fn behaviour(model: &str) -> String {
        match (model.find("\n\n  // Delays from"), model.find("  endspecify\n")) {
            (Some(start), Some(end)) => format!("{}{}", &model[..start + 1], &model[end + "  endspecify\n".len()..]),
            _ => model.to_string(),
        }
    }

    /// Every clocked cell with an arc from C and from each data pin to each
    /// output, and a setup and hold of each data pin, and every static cell
    /// with an arc from A on loads scaled by its drive, as the writer gives
    /// them
    fn whole_library() -> Liberty {
        whole_library_with(|_, loads| loads.to_vec())
    }

    /// The whole library, with each static cell's loads given by `scaled`
    /// from its drive and the base loads
    fn whole_library_with(scaled: impl Fn(u32, &[f64]) -> Vec<f64>) -> Liberty {
        let slews = vec![0.02e-9, 0.15e-9, 0.5e-9];
        let loads = vec![0.001e-12, 0.005e-12, 0.01e-12, 0.02e-12];
        let grid = |first: &[f64], second: &[f64], base: f64| ModelTable {
            index_1: first.to_vec(),
            index_2: second.to_vec(),
            values: (0..first.len()).map(|i| (0..second.len()).map(|j| base + (i * 10 + j) as f64 * 1e-12).collect()).collect(),
        };
        let delay_on = |loads: &[f64], related: &str, kind: TimingKind, base: f64| {
            let mut arc = Timing::new(related, kind, None);
            arc.cell_rise = Some(grid(&slews, loads, base));
            arc.cell_fall = Some(grid(&slews, loads, base + 5e-12));
            arc
        };
        let delay = |related: &str, kind: TimingKind, base: f64| delay_on(&loads, related, kind, base);
        let constraint = |kind: TimingKind, base: f64| {
            let mut arc = Timing::new("C", kind, None);
            arc.rise_constraint = Some(grid(&slews, &slews, base));
            arc.fall_constraint = Some(grid(&slews, &slews, base - 20e-12));
            arc
        };
        let pin = |name: &str, output: bool, timing: Vec<Timing>| Pin {
            name: name.to_string(),
            output,
            clock: name == "C",
            rise_capacitance: 2e-15,
            fall_capacitance: 2e-15,
            function: None,
            max_capacitance: None,
            timing,
            power: Vec::new(),
        };
        let mut cells = Vec::new();
        for spec in cells::library().iter().filter(|s| logic::kind_of(s.name).is_some()) {
            let logic = Logic::of(spec).unwrap();
            if !logic.clocked() {
                let drive = f64::from(logic.drive);
                let own: Vec<f64> = scaled(logic.drive, &loads).iter().map(|load| load * drive).collect();
                let mut pins: Vec<Pin> = logic.inputs.iter().map(|input| pin(input, false, Vec::new())).collect();
                for (output, function) in logic.outputs.iter().zip(&logic.functions) {
                    let sense = if logic.kind == Kind::Buffer { Sense::Positive } else { Sense::Negative };
                    let timing = logic.data.iter().map(|d| delay_on(&own, d.pin, TimingKind::Combinational(sense), 90e-12)).collect();
                    pins.push(Pin { function: Some(function.to_string()), ..pin(output, true, timing) });
                }
                cells.push(Cell {
                    name: spec.name.to_string(),
                    footprint: spec.name.to_string(),
                    area: 7.5,
                    leakage: vec![("A".to_string(), 1e-11)],
                    latch: None,
                    pins,
                });
                continue;
            }
            let data: Vec<&str> = logic.data.iter().map(|pair| pair.pin).collect();
            let mut pins = Vec::new();
            for input in &logic.inputs {
                let timing = if data.contains(input) {
                    vec![constraint(TimingKind::Setup { rising: true }, 60e-12), constraint(TimingKind::Hold { rising: true }, -10e-12)]
                } else {
                    Vec::new()
                };
                pins.push(pin(input, false, timing));
            }
            for output in &logic.outputs {
                let mut timing = vec![delay("C", TimingKind::Edge { rising: false }, 120e-12)];
                timing.extend(data.iter().map(|d| delay(d, TimingKind::Combinational(Sense::Negative), 90e-12)));
                pins.push(pin(output, true, timing));
            }
            cells.push(Cell {
                name: spec.name.to_string(),
                footprint: spec.name.to_string(),
                area: 10.0,
                leakage: vec![("C".to_string(), 1e-11)],
                latch: Some(Latch { enable: "!C".to_string(), data_in: logic.data_in.unwrap().to_string() }),
                pins,
            });
        }
        let library = Library {
            name: "gecas16__tt_027C_1v80".to_string(),
            corner: Corner { name: "tt_027C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 27.0 },
            delay_slews: slews.clone(),
            delay_loads: loads.clone(),
            constraint_slews: slews.clone(),
            cells,
        };
        let text = crate::liberty::write::library(&library, "the verilog tests");
        Liberty::parse("whole.lib", &text).unwrap()
    }

    #[test]
    fn every_clocked_and_static_cell_gets_a_specify_block() {
        let liberty = whole_library();
        for spec in cells::library() {
            let text = write(&spec, Some(&liberty)).unwrap();
            let lines = specify_lines(&text);
            let clocked = logic::kind_of(spec.name).is_some_and(|(_, clocked)| clocked);
            if timed(spec.name) && !clocked {
                // The rated load is the second load of the test's axis
                let logic = Logic::of(&spec).unwrap();
                let load = 0.005 * f64::from(logic.drive);
                println!("{}: {lines:?} at {load} pF", spec.name);
                assert!(text.contains(&format!("at 0.15 ns transition and {load} pF\n")), "{text}");
                assert_eq!(lines, [format!("(A => {}) = (0.1010, 0.1060);", logic.outputs[0])], "{text}");
            } else if clocked {
                let logic = Logic::of(&spec).unwrap();
                let data = logic.data.len();
                let paths = lines.iter().filter(|line| line.contains(" => ")).count();
                let checks = lines.iter().filter(|line| line.starts_with("$setuphold(posedge C, ")).count();
                println!("{}: {paths} paths, {checks} checks", spec.name);
                assert_eq!(paths, logic.outputs.len() * (1 + data), "{text}");
                assert_eq!(checks, data, "{text}");
                assert_eq!(lines.len(), paths + checks, "{text}");
                let load = if spec.name.ends_with("_1") { "0.005 pF" } else { "0.01 pF" };
                assert!(text.contains(&format!("at 0.15 ns transition and {load}\n")), "{text}");

                // Check the clock path against the grid's entry at the rated load
                let column = if spec.name.ends_with("_1") { 1 } else { 2 };
                let clock = format!("(C => {}) = (0.{}, 0.{});", logic.outputs[0], 1300 + 10 * column, 1350 + 10 * column);
                assert!(lines.contains(&clock.as_str()), "{clock} is not in\n{text}");
            } else {
                println!("{}: no specify block", spec.name);
                assert!(!text.contains("specify"), "{text}");
            }
        }
    }

    #[test]
    fn static_models_are_continuous_assignments() {
        let liberty = whole_library();
        let bodies = [
            ("gecas16__inv_1", "  assign Y = !A;\n"),
            ("gecas16__clkinv_16", "  assign Y = !A;\n"),
            ("gecas16__buf_8", "  assign X = A;\n"),
            ("gecas16__tie_1", "  assign HI = 1'b1;\n  assign LO = 1'b0;\n"),
        ];
        for (name, body) in bodies {
            let text = write(&find(name).unwrap(), Some(&liberty)).unwrap();
            println!("{text}");
            assert!(text.contains(&format!("`endif\n{body}")), "{text}");
            assert!(!text.contains("reg ") && !text.contains("always"), "{text}");
        }

        // The tie has no delay, so it needs no Liberty file
        let tie = write(&find("gecas16__tie_1").unwrap(), None).unwrap();
        assert!(tie.contains("  output HI;\n  output LO;\n") && !tie.contains("specify"), "{tie}");
        assert!(tie.starts_with("// gecas16__tie_1, written by gecas verilog\n`timescale 1ns / 1ps\n`celldefine\nmodule gecas16__tie_1 (\n`ifdef USE_POWER_PINS\n    VGND, VNB, VPB, VPWR,\n`endif\n    HI, LO\n);\n"), "{tie}");
        let message = write(&find("gecas16__inv_4").unwrap(), None).unwrap_err().to_string();
        assert!(message.contains("gecas16__inv_4") && message.contains("--liberty"), "{message}");
    }

    #[test]
    fn a_static_cell_is_read_at_five_femtofarads_per_drive() {
        // clkinv_16 at 80 fF, on an axis that holds it
        let text = write(&find("gecas16__clkinv_16").unwrap(), Some(&whole_library())).unwrap();
        assert!(text.contains("at 0.15 ns transition and 0.08 pF\n"), "{text}");

        // Axes written 0.1 fF off 80 fF either way, and one that rounds to it
        for (shift, refused) in [(1.0000013, true), (0.9999987, true), (1.0000004, false)] {
            let liberty = whole_library_with(|drive, loads| loads.iter().map(|load| if drive == 16 { load * shift } else { *load }).collect());
            let written = write(&find("gecas16__clkinv_16").unwrap(), Some(&liberty));
            match written {
                Err(error) => {
                    println!("refused: {error}");
                    assert!(refused && error.to_string().contains("0.08 is not a point of index_2"), "{error}");
                }
                Ok(text) => assert!(!refused, "an axis scaled by {shift} was taken:\n{text}"),
            }
        }

        // A name without a drive has no rated load
        let message = rated_load("gecas16__inv_x").unwrap_err().to_string();
        assert!(message.contains("gecas16__inv_x") && message.contains("no rated load"), "{message}");
        assert_eq!(rated_load("gecas16__c2xor2_2").unwrap(), 0.01);
        assert_eq!(rated_load("gecas16__buf_8").unwrap(), 0.04);
    }

    #[test]
    fn the_behaviour_is_that_of_the_committed_models() {
        let liberty = whole_library();
        let mut misses = Vec::new();
        for spec in cells::library() {
            let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("verilog").join(format!("{}.v", spec.name));
            let written = write(&spec, Some(&liberty)).unwrap();
            let verdict = match std::fs::read_to_string(&path) {
                Ok(committed) if behaviour(&written) == behaviour(&committed) => "same",
                Ok(_) => "differs",
                Err(_) => "not committed",
            };
            println!("{}: behaviour against {}: {verdict}", spec.name, path.display());
            if verdict != "same" {
                misses.push(format!("{} {verdict}", spec.name));
            }
        }
        assert!(misses.is_empty(), "{}", misses.join(", "));
    }
}
