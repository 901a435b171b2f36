// Kit layers

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// The SKY130 layers that the cells draw on, by the kit's name and purpose.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    NwellLabel,
    NwellPin,
    PwellLabel,
    PwellPin,
    Diff,
    Tap,
    Psdm,
    Nsdm,
    Hvtp,
    Poly,
    Licon,
    Npc,
    Li1,
    Li1Label,
    Li1Pin,
    Mcon,
    Met1,
    Met1Label,
    Met1Pin,
    AreaidSc,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 22] = [
        Layer::Nwell,
        Layer::NwellLabel,
        Layer::NwellPin,
        Layer::PwellLabel,
        Layer::PwellPin,
        Layer::Diff,
        Layer::Tap,
        Layer::Psdm,
        Layer::Nsdm,
        Layer::Hvtp,
        Layer::Poly,
        Layer::Licon,
        Layer::Npc,
        Layer::Li1,
        Layer::Li1Label,
        Layer::Li1Pin,
        Layer::Mcon,
        Layer::Met1,
        Layer::Met1Label,
        Layer::Met1Pin,
        Layer::AreaidSc,
        Layer::PrBoundary,
    ];

    /// Name and purpose as the kit's layer map spells them.
    pub fn kit_name(&self) -> &'static str {
        match self {
            Layer::Nwell => "nwell.drawing",
            Layer::NwellLabel => "nwell.label",
            Layer::NwellPin => "nwell.pin",
            Layer::PwellLabel => "pwell.label",
            Layer::PwellPin => "pwell.pin",
            Layer::Diff => "diff.drawing",
            Layer::Tap => "tap.drawing",
            Layer::Psdm => "psdm.drawing",
            Layer::Nsdm => "nsdm.drawing",
            Layer::Hvtp => "hvtp.drawing",
            Layer::Poly => "poly.drawing",
            Layer::Licon => "licon1.drawing",
            Layer::Npc => "npc.drawing",
            Layer::Li1 => "li1.drawing",
            Layer::Li1Label => "li1.label",
            Layer::Li1Pin => "li1.pin",
            Layer::Mcon => "mcon.drawing",
            Layer::Met1 => "met1.drawing",
            Layer::Met1Label => "met1.label",
            Layer::Met1Pin => "met1.pin",
            Layer::AreaidSc => "areaid.standardc",
            Layer::PrBoundary => "prBoundary.boundary",
        }
    }

    /// GDS layer and datatype.
    pub fn gds(&self) -> (u16, u16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::NwellLabel => (64, 5),
            Layer::NwellPin => (64, 16),
            Layer::PwellLabel => (64, 59),
            Layer::PwellPin => (122, 16),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Psdm => (94, 20),
            Layer::Nsdm => (93, 44),
            Layer::Hvtp => (78, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Li1 => (67, 20),
            Layer::Li1Label => (67, 5),
            Layer::Li1Pin => (67, 16),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Met1Label => (68, 5),
            Layer::Met1Pin => (68, 16),
            Layer::AreaidSc => (81, 4),
            Layer::PrBoundary => (235, 4),
        }
    }

    /// LEF layer name, for layers that a LEF abstract can hold.
    pub fn lef_name(&self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Nwell => Some("nwell"),
            _ => None,
        }
    }

    /// True for text layers, which hold labels and no geometry.
    pub fn is_label(&self) -> bool {
        matches!(self, Layer::NwellLabel | Layer::PwellLabel | Layer::Li1Label | Layer::Met1Label)
    }
}

/// The kit's layer map, read from its KLayout layer properties, which name
/// every layer as `name.purpose - layer/datatype`.
#[derive(Debug)]
pub struct LayerMap {
    pub path: PathBuf,
    entries: HashMap<String, (u16, u16)>,
}

impl LayerMap {
    /// Finds the kit under PDK_ROOT and reads its layer map.
    pub fn for_kit(pdk_root: &Path, kit: &str) -> Result<LayerMap> {
        let kit_dir = pdk_root.join(kit);
        if !kit_dir.is_dir() {
            return Err(Error::new(format!(
                "kit '{kit}' is not installed: {} does not exist (PDK_ROOT is {})",
                kit_dir.display(),
                pdk_root.display()
            )));
        }
        let path = kit_dir.join("libs.tech/klayout/tech").join(format!("{kit}.lyp"));
        let text = std::fs::read_to_string(&path)
            .map_err(|e| Error::new(format!("{}: cannot read the kit's layer map: {e}", path.display())))?;
        LayerMap::parse(&path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<LayerMap> {
        let mut entries = HashMap::new();
        for (number, line) in text.lines().enumerate() {
            let Some(start) = line.find("<name>") else { continue };
            let Some(end) = line.find("</name>") else {
                return Err(Error::new(format!("{}:{}: unclosed <name>", path.display(), number + 1)));
            };
            let body = &line[start + 6..end];
            let Some((name, numbers)) = body.split_once(" - ") else { continue };
            let Some((layer, datatype)) = numbers.trim().split_once('/') else { continue };
            let (Ok(layer), Ok(datatype)) = (layer.parse::<u16>(), datatype.parse::<u16>()) else {
                return Err(Error::new(format!(
                    "{}:{}: layer '{}' has no number pair",
                    path.display(),
                    number + 1,
                    name.trim()
                )));
            };
            entries.insert(name.trim().to_string(), (layer, datatype));
        }
        if entries.is_empty() {
            return Err(Error::new(format!("{}: no layers found", path.display())));
        }
        Ok(LayerMap { path: path.to_path_buf(), entries })
    }

    pub fn get(&self, name: &str) -> Option<(u16, u16)> {
        self.entries.get(name).copied()
    }

    /// Checks that every layer the program draws has the kit's number.
    pub fn check(&self) -> Result<()> {
        for layer in Layer::ALL {
            match self.get(layer.kit_name()) {
                Some(numbers) if numbers == layer.gds() => {}
                Some((l, d)) => {
                    let (el, ed) = layer.gds();
                    return Err(Error::new(format!(
                        "{}: layer {} is {l}/{d} in the kit but {el}/{ed} here",
                        self.path.display(),
                        layer.kit_name()
                    )));
                }
                None => {
                    return Err(Error::new(format!(
                        "{}: layer {} is missing from the kit's layer map",
                        self.path.display(),
                        layer.kit_name()
                    )))
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_a_layer_map_line() {
        let text = "<name>diff.drawing - 65/20</name>\n<name>li1.pin - 67/16</name>\n";
        let map = LayerMap::parse(Path::new("x.lyp"), text).unwrap();
        assert_eq!(map.get("diff.drawing"), Some((65, 20)));
        assert_eq!(map.get("li1.pin"), Some((67, 16)));
    }

    #[test]
    fn a_wrong_number_is_named() {
        let mut text = String::new();
        for layer in Layer::ALL {
            let (l, d) = if layer == Layer::Poly { (66, 21) } else { layer.gds() };
            text.push_str(&format!("<name>{} - {l}/{d}</name>\n", layer.kit_name()));
        }
        let map = LayerMap::parse(Path::new("x.lyp"), &text).unwrap();
        let err = map.check().unwrap_err().to_string();
        assert!(err.contains("poly.drawing is 66/21"), "{err}");
    }

    #[test]
    fn an_empty_map_fails() {
        assert!(LayerMap::parse(Path::new("x.lyp"), "<layer></layer>").is_err());
    }

    #[test]
    fn a_garbled_number_fails() {
        let err = LayerMap::parse(Path::new("x.lyp"), "<name>diff.drawing - 65/xx</name>").unwrap_err();
        assert!(err.to_string().contains("x.lyp:1"), "{err}");
    }

    #[test]
    fn an_unknown_kit_is_refused() {
        let err = LayerMap::for_kit(Path::new("/opt/pdk"), "nokit").err().unwrap().to_string();
        assert!(err.contains("kit 'nokit' is not installed"), "{err}");
    }
}
