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
