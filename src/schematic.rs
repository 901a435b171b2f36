// Schematic writer

use std::path::Path;

use crate::cells::devices::Kind;
use crate::cells::CellSpec;
use crate::error::{Error, Result};
use crate::geometry::to_um;
use crate::sizes::Sizes;

/// Fills the width symbols of a cell's hand-written subcircuit: `{w_GROUP}`
/// becomes the finger width in um and `{pfet_GROUP}` the pfet model that the
/// group's flavour selects. Nothing else of the text changes.
pub fn fill(spec: &CellSpec, sizes: &Sizes, path: &Path, template: &str) -> Result<String> {
    let file = path.display();
    check_header(spec, path, template)?;
    let mut out = String::with_capacity(template.len());
    for (number, line) in template.lines().enumerate() {
        let mut rest = line;
        while let Some(start) = rest.find('{') {
            out.push_str(&rest[..start]);
            let Some(end) = rest[start..].find('}') else {
                return Err(Error::new(format!("{file}:{}: unclosed '{{'", number + 1)));
            };
            let symbol = &rest[start + 1..start + end];
            out.push_str(&substitute(spec, sizes, symbol).ok_or_else(|| {
                Error::new(format!("{file}:{}: unknown symbol {{{symbol}}} for {}", number + 1, spec.name))
            })?);
            rest = &rest[start + end + 1..];
        }
        out.push_str(rest);
        out.push('\n');
    }
    for group in spec.groups {
        if !template.contains(&format!("{{w_{}}}", group.name)) {
            return Err(Error::new(format!("{file}: device group {} has no {{w_{}}} symbol", group.name, group.name)));
        }
    }
    Ok(out)
}

fn substitute(spec: &CellSpec, sizes: &Sizes, symbol: &str) -> Option<String> {
    if let Some(group) = symbol.strip_prefix("w_") {
        spec.groups.iter().find(|g| g.name == group)?;
        return Some(format!("{}", to_um(sizes.width(group))));
    }
    if let Some(group) = symbol.strip_prefix("pfet_") {
        let g = spec.groups.iter().find(|g| g.name == group)?;
        if g.kind != Kind::P {
            return None;
        }
        return Some(sizes.flavour(group).pfet_model().to_string());
    }
    None
}

/// The subcircuit must carry the cell's name and its ports in the library's order.
fn check_header(spec: &CellSpec, path: &Path, template: &str) -> Result<()> {
    let file = path.display();
    let Some(line) = template.lines().find(|l| l.trim_start().to_ascii_lowercase().starts_with(".subckt")) else {
        return Err(Error::new(format!("{file}: no .subckt line")));
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.get(1) != Some(&spec.name) {
        return Err(Error::new(format!("{file}: .subckt names {:?}, not {}", words.get(1), spec.name)));
    }
    if words[2..] != *spec.ports {
        return Err(Error::new(format!(
            "{file}: ports are '{}', the library's order is '{}'",
            words[2..].join(" "),
            spec.ports.join(" ")
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;
    use crate::sizes::{Flavour, Sizes};

    const LATCH: &str = ".subckt gecas16__c2lat_1 D C CB VGND VNB VPB VPWR Y\n\
        XP1 p D VPWR VPB {pfet_data_p} w={w_data_p} l=0.15\n\
        XP2 Y C p VPB {pfet_clock_p} w={w_clock_p} l=0.15\n\
        XN2 Y CB n VNB sky130_fd_pr__nfet_01v8 w={w_clock_n} l=0.15\n\
        XN1 n D VGND VNB sky130_fd_pr__nfet_01v8 w={w_data_n} l=0.15\n.ends\n";

    fn latch() -> CellSpec {
        cells::find("gecas16__c2lat_1").unwrap()
    }

    #[test]
    fn widths_and_models_are_filled_in() {
        let spec = latch();
        let mut sizes = Sizes::uniform(&spec);
        sizes.entries.get_mut("clock_n").unwrap().width = 1325;
        for group in ["data_p", "clock_p"] {
            sizes.entries.get_mut(group).unwrap().flavour = Flavour::Hvt;
        }
        let text = fill(&spec, &sizes, Path::new("t.sp.in"), LATCH).unwrap();
        assert!(text.contains("XN2 Y CB n VNB sky130_fd_pr__nfet_01v8 w=1.325 l=0.15"), "{text}");
        assert!(text.contains("XP2 Y C p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"), "{text}");
        assert!(!text.contains('{'));
    }

    #[test]
    fn an_unknown_symbol_names_the_line() {
        let text = LATCH.replace("{w_clock_n}", "{w_clock_x}");
        let err = fill(&latch(), &Sizes::uniform(&latch()), Path::new("t.sp.in"), &text).unwrap_err();
        assert!(err.to_string().contains("t.sp.in:4: unknown symbol {w_clock_x}"), "{err}");
    }

    #[test]
    fn an_nfet_group_has_no_pfet_model() {
        let text = LATCH.replace("sky130_fd_pr__nfet_01v8 w={w_clock_n}", "{pfet_clock_n} w={w_clock_n}");
        assert!(fill(&latch(), &Sizes::uniform(&latch()), Path::new("t.sp.in"), &text).is_err());
    }

    #[test]
    fn ports_out_of_order_are_refused() {
        let text = LATCH.replace("D C CB VGND", "C D CB VGND");
        let err = fill(&latch(), &Sizes::uniform(&latch()), Path::new("t.sp.in"), &text).unwrap_err();
        assert!(err.to_string().contains("the library's order"), "{err}");
    }

    #[test]
    fn a_group_without_a_symbol_is_refused() {
        let text = LATCH.replace("w={w_data_n}", "w=0.42");
        let err = fill(&latch(), &Sizes::uniform(&latch()), Path::new("t.sp.in"), &text).unwrap_err();
        assert!(err.to_string().contains("data_n has no {w_data_n}"), "{err}");
    }

    #[test]
    fn an_unclosed_brace_is_refused() {
        let text = LATCH.replace("w={w_data_n}", "w={w_data_n");
        assert!(fill(&latch(), &Sizes::uniform(&latch()), Path::new("t.sp.in"), &text).is_err());
    }
}
