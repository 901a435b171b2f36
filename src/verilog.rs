// Verilog models

use crate::cells::CellSpec;

/// A behavioural model. C2MOS cells are latches that are open while C is low.
pub fn write(spec: &CellSpec) -> String {
    let name = spec.name;
    let signals: Vec<&str> = spec.ports.iter().copied().filter(|p| !is_supply(p)).collect();
    let supplies: Vec<&str> = spec.ports.iter().copied().filter(|p| is_supply(p)).collect();
    let mut out = format!("// {name}, written by gecas verilog\n");
    out.push_str("`timescale 1ns / 1ps\n`celldefine\n");
    out.push_str(&format!("module {name} ("));
    let mut list: Vec<String> = signals.iter().map(|s| s.to_string()).collect();
    if !supplies.is_empty() {
        out.push_str("\n`ifdef USE_POWER_PINS\n    ");
        out.push_str(&supplies.join(", "));
        if !list.is_empty() {
            out.push(',');
        }
        out.push_str("\n`endif\n    ");
    }
    out.push_str(&list.join(", "));
    out.push_str("\n);\n");
    list.clear();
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
    out.push_str("endmodule\n`endcelldefine\n");
    out
}

fn is_supply(port: &str) -> bool {
    matches!(port, "VGND" | "VNB" | "VPB" | "VPWR")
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
    String::new()
}
