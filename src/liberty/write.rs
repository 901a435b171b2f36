// Liberty writer

use std::fmt::Write as _;

use super::model::{Cell, Library, Pin, Power, Sense, Table, Timing, TimingKind};

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;
const NW: f64 = 1e-9;
/// Internal energy is in the capacitance unit times the voltage unit squared
const PJ: f64 = 1e-12;

fn list(values: &[f64], scale: f64, decimals: usize) -> String {
    values.iter().map(|v| format!("{:.decimals$}", v / scale)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, indent: &str, group: &str, template: &str, found: &Table, scales: [f64; 3], decimals: usize) {
    let _ = writeln!(out, "{indent}{group} (\"{template}\") {{");
    let _ = writeln!(out, "{indent}    index_1 (\"{}\");", list(&found.index_1, scales[0], 7));
    if !found.index_2.is_empty() {
        let _ = writeln!(out, "{indent}    index_2 (\"{}\");", list(&found.index_2, scales[1], 7));
    }
    let rows: Vec<String> = found.values.iter().map(|row| format!("\"{}\"", list(row, scales[2], decimals))).collect();
    let _ = writeln!(out, "{indent}    values ({});", rows.join(&format!(", \\\n{indent}        ")));
    let _ = writeln!(out, "{indent}}}");
}

fn timing(out: &mut String, arc: &Timing) {
    let indent = "            ";
    let _ = writeln!(out, "        timing () {{");
    let _ = writeln!(out, "{indent}related_pin : \"{}\";", arc.related);
    let edge = |rising: bool| if rising { "rising" } else { "falling" };
    match arc.kind {
        TimingKind::Combinational(sense) => {
            let sense = if sense == Sense::Positive { "positive_unate" } else { "negative_unate" };
            let _ = writeln!(out, "{indent}timing_sense : \"{sense}\";\n{indent}timing_type : \"combinational\";");
        }
        TimingKind::Edge { rising } => {
            let _ = writeln!(out, "{indent}timing_type : \"{}_edge\";", edge(rising));
        }
        TimingKind::Setup { rising } => {
            let _ = writeln!(out, "{indent}timing_type : \"setup_{}\";", edge(rising));
        }
        TimingKind::Hold { rising } => {
            let _ = writeln!(out, "{indent}timing_type : \"hold_{}\";", edge(rising));
        }
    }
    if let Some(when) = &arc.when {
        let _ = writeln!(out, "{indent}when : \"{when}\";\n{indent}sdf_cond : \"{}\";", sdf_condition(when));
    }
    let delay = [NS, PF, NS];
    let groups = [
        ("cell_rise", &arc.cell_rise, "delay_template"),
        ("rise_transition", &arc.rise_transition, "delay_template"),
        ("cell_fall", &arc.cell_fall, "delay_template"),
        ("fall_transition", &arc.fall_transition, "delay_template"),
        ("rise_constraint", &arc.rise_constraint, "constraint_template"),
        ("fall_constraint", &arc.fall_constraint, "constraint_template"),
    ];
    for (group, found, template) in groups {
        if let Some(found) = found {
            let scales = if template == "delay_template" { delay } else { [NS, NS, NS] };
            table(out, indent, group, template, found, scales, 7);
        }
    }
    let _ = writeln!(out, "        }}");
}

/// SDF's form of a when: == for each pin, && between them
fn sdf_condition(when: &str) -> String {
    when.split('&')
        .map(|term| match term.strip_prefix('!') {
            Some(pin) => format!("{pin} == 1'b0"),
            None => format!("{term} == 1'b1"),
        })
        .collect::<Vec<_>>()
        .join(" && ")
}

fn power(out: &mut String, found: &Power, output: bool) {
    let indent = "            ";
    let _ = writeln!(out, "        internal_power () {{");
    if let Some(related) = &found.related {
        let _ = writeln!(out, "{indent}related_pin : \"{related}\";");
    }
    let template = if output { "energy_template" } else { "energy_input_template" };
    let scales = [NS, PF, PJ];
    table(out, indent, "rise_power", template, &found.rise, scales, 9);
    table(out, indent, "fall_power", template, &found.fall, scales, 9);
    let _ = writeln!(out, "        }}");
}

fn pin(out: &mut String, found: &Pin) {
    let _ = writeln!(out, "      pin (\"{}\") {{", found.name);
    let indent = "        ";
    let direction = if found.output { "output" } else { "input" };
    let _ = writeln!(out, "{indent}direction : \"{direction}\";");
    if found.clock {
        let _ = writeln!(out, "{indent}clock : \"true\";");
    }
    if let Some(function) = &found.function {
        let _ = writeln!(out, "{indent}function : \"{function}\";");
    }
    if !found.output {
        let mean = (found.rise_capacitance + found.fall_capacitance) / 2.0;
        let _ = writeln!(out, "{indent}capacitance : {:.7};", mean / PF);
        let _ = writeln!(out, "{indent}rise_capacitance : {:.7};", found.rise_capacitance / PF);
        let _ = writeln!(out, "{indent}fall_capacitance : {:.7};", found.fall_capacitance / PF);
    }
    if let Some(most) = found.max_capacitance {
        let _ = writeln!(out, "{indent}max_capacitance : {:.7};", most / PF);
    }
    let _ = writeln!(out, "{indent}related_power_pin : \"VPWR\";\n{indent}related_ground_pin : \"VGND\";");
    for found_power in &found.power {
        power(out, found_power, found.output);
    }
    for arc in &found.timing {
        timing(out, arc);
    }
    let _ = writeln!(out, "      }}");
}

fn cell(out: &mut String, found: &Cell) {
    let _ = writeln!(out, "    cell (\"{}\") {{", found.name);
    let indent = "      ";
    let _ = writeln!(out, "{indent}area : {:.4};", found.area);
    let _ = writeln!(out, "{indent}cell_footprint : \"{}\";", found.footprint);
    let mean = found.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / found.leakage.len().max(1) as f64;
    let _ = writeln!(out, "{indent}cell_leakage_power : {:.7};", mean / NW);
    for (when, watts) in &found.leakage {
        let _ = writeln!(out, "{indent}leakage_power () {{");
        if !when.is_empty() {
            let _ = writeln!(out, "{indent}    when : \"{when}\";");
        }
        let _ = writeln!(out, "{indent}    value : {:.7};\n{indent}}}", watts / NW);
    }
    if let Some(latch) = &found.latch {
        let _ = writeln!(out, "{indent}latch (\"IQ\", \"IQN\") {{\n{indent}    enable : \"{}\";\n{indent}    data_in : \"{}\";\n{indent}}}", latch.enable, latch.data_in);
    }
    for (name, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        let _ = writeln!(out, "{indent}pg_pin (\"{name}\") {{\n{indent}    pg_type : \"{kind}\";\n{indent}    voltage_name : \"{name}\";");
        if kind.ends_with("well") {
            let _ = writeln!(out, "{indent}    physical_connection : \"device_layer\";");
        }
        let _ = writeln!(out, "{indent}}}");
    }
    for found_pin in &found.pins {
        pin(out, found_pin);
    }
    let _ = writeln!(out, "    }}");
}

fn template(out: &mut String, kind: &str, name: &str, axes: &[(&str, &String)]) {
    let _ = writeln!(out, "    {kind} (\"{name}\") {{");
    for (k, (variable, _)) in axes.iter().enumerate() {
        let _ = writeln!(out, "        variable_{} : \"{variable}\";", k + 1);
    }
    for (k, (_, index)) in axes.iter().enumerate() {
        let _ = writeln!(out, "        index_{} (\"{index}\");", k + 1);
    }
    let _ = writeln!(out, "    }}");
}

/// The whole library at one corner
pub fn library(found: &Library, generator: &str) -> String {
    let corner = &found.corner;
    let mut out = format!("/* {}, written by {generator} */\n", found.name);
    let _ = writeln!(out, "library (\"{}\") {{", found.name);
    let head = [
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "pulling_resistance_unit : \"1kohm\";",
        "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1, \"pf\");",
        "input_threshold_pct_rise : 50;",
        "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
        "default_max_transition : 1.5;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_inout_pin_cap : 0;",
        "default_fanout_load : 1;",
        "default_cell_leakage_power : 0;",
        "default_leakage_power_density : 0;",
        "nom_process : 1;",
    ];
    for line in head {
        let _ = writeln!(out, "    {line}");
    }
    let _ = writeln!(out, "    nom_voltage : {};\n    nom_temperature : {};", corner.vdd, corner.temp);
    let _ = writeln!(out, "    default_operating_conditions : \"{}\";", corner.name);
    let _ = writeln!(
        out,
        "    operating_conditions (\"{}\") {{\n        process : 1;\n        voltage : {};\n        temperature : {};\n        tree_type : \"balanced_tree\";\n    }}",
        corner.name, corner.vdd, corner.temp
    );
    for (name, volts) in [("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        let _ = writeln!(out, "    voltage_map (\"{name}\", {volts});");
    }
    let slews = list(&found.delay_slews, NS, 7);
    let loads = list(&found.delay_loads, PF, 7);
    let constraints = list(&found.constraint_slews, NS, 7);
    let delay_axes = [("input_net_transition", &slews), ("total_output_net_capacitance", &loads)];
    template(&mut out, "lu_table_template", "delay_template", &delay_axes);
    let constraint_axes = [("related_pin_transition", &constraints), ("constrained_pin_transition", &constraints)];
    template(&mut out, "lu_table_template", "constraint_template", &constraint_axes);
    let energy_axes = [("input_transition_time", &slews), ("total_output_net_capacitance", &loads)];
    template(&mut out, "power_lut_template", "energy_template", &energy_axes);
    template(&mut out, "power_lut_template", "energy_input_template", &energy_axes[..1]);
    for found_cell in &found.cells {
        cell(&mut out, found_cell);
    }
    out.push_str("}\n");
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::model::Latch;

    #[test]
    fn sdf_conditions_spell_each_pin() {
        assert_eq!(sdf_condition("!B"), "B == 1'b0");
        assert_eq!(sdf_condition("A&!B"), "A == 1'b1 && B == 1'b0");
    }

    #[test]
    fn tables_are_written_in_library_units() {
        let found = Table { index_1: vec![20e-12, 150e-12], index_2: vec![0.5e-15, 5e-15], values: vec![vec![10e-12, 20e-12], vec![30e-12, 40e-12]] };
        let mut out = String::new();
        table(&mut out, "", "cell_rise", "delay_template", &found, [NS, PF, NS], 7);
        assert!(out.contains("index_1 (\"0.0200000, 0.1500000\")"), "{out}");
        assert!(out.contains("index_2 (\"0.0005000, 0.0050000\")"), "{out}");
        assert!(out.contains("\"0.0100000, 0.0200000\""), "{out}");
        assert!(out.contains("\"0.0300000, 0.0400000\""), "{out}");
    }

    fn tie(leakage: Vec<(String, f64)>, latch: Option<Latch>) -> Cell {
        let output = |name: &str, function: &str| Pin {
            name: name.to_string(),
            output: true,
            clock: false,
            rise_capacitance: 0.0,
            fall_capacitance: 0.0,
            function: Some(function.to_string()),
            max_capacitance: None,
            timing: Vec::new(),
            power: Vec::new(),
        };
        Cell {
            name: "gecas16__tie_1".to_string(),
            footprint: "gecas16__tie".to_string(),
            area: 7.5072,
            leakage,
            latch,
            pins: vec![output("HI", "1"), output("LO", "0")],
        }
    }

    #[test]
    fn a_cell_without_inputs_has_no_when_and_no_latch() {
        let mut out = String::new();
        cell(&mut out, &tie(vec![(String::new(), 2e-11)], None));
        println!("{out}");
        assert!(out.contains("      leakage_power () {\n          value : 0.0200000;\n      }\n"), "{out}");
        assert!(out.contains("cell_leakage_power : 0.0200000;"), "{out}");
        assert!(!out.contains("when") && !out.contains("latch") && !out.contains("max_capacitance") && !out.contains("timing"), "{out}");
        assert!(out.contains("pin (\"HI\") {\n        direction : \"output\";\n        function : \"1\";\n"), "{out}");
        assert!(out.contains("pin (\"LO\") {\n        direction : \"output\";\n        function : \"0\";\n"), "{out}");

        // A clocked cell keeps its when and its latch group
        let mut out = String::new();
        cell(&mut out, &tie(vec![("!C&!D".to_string(), 2e-11)], Some(Latch { enable: "!C".to_string(), data_in: "!D".to_string() })));
        assert!(out.contains("when : \"!C&!D\";") && out.contains("enable : \"!C\";\n          data_in : \"!D\";"), "{out}");
    }
}
