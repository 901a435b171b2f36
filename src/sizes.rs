// Width vectors

use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::devices::{Kind, WIDTH_MIN};
use crate::cells::{CellSpec, Group};
use crate::error::{Error, Result};
use crate::geometry::{to_um, Coord, GRID};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    Standard,
    Hvt,
}

impl Flavour {
    pub fn pfet_model(&self) -> &'static str {
        match self {
            Flavour::Standard => "sky130_fd_pr__pfet_01v8",
            Flavour::Hvt => "sky130_fd_pr__pfet_01v8_hvt",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Entry {
    pub kind: Kind,
    pub width: Coord,
    pub flavour: Flavour,
}

/// One cell's width vector: a finger width and, for pfets, a flavour for
/// each device group.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Sizes {
    pub entries: BTreeMap<String, Entry>,
}

impl Sizes {
    pub fn width(&self, group: &str) -> Coord {
        self.entries[group].width
    }

    pub fn flavour(&self, group: &str) -> Flavour {
        self.entries[group].flavour
    }

    /// True when every pfet group is hvt.
    pub fn all_hvt(&self) -> bool {
        let pfets: Vec<&Entry> = self.entries.values().filter(|e| e.kind == Kind::P).collect();
        !pfets.is_empty() && pfets.iter().all(|e| e.flavour == Flavour::Hvt)
    }

    /// The uniform start: every device at the least width, standard pfets.
    pub fn uniform(spec: &CellSpec) -> Sizes {
        let mut entries = BTreeMap::new();
        for g in spec.groups {
            entries.insert(g.name.to_string(), Entry { kind: g.kind, width: WIDTH_MIN, flavour: Flavour::Standard });
        }
        Sizes { entries }
    }

    pub fn load(spec: &CellSpec, path: &Path) -> Result<Sizes> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
        Sizes::parse(spec, path, &text)
    }

    /// Reads and checks a width vector. Every error names the file and entry.
    pub fn parse(spec: &CellSpec, path: &Path, text: &str) -> Result<Sizes> {
        let file = path.display();
        let table: toml::Table =
            text.parse().map_err(|e: toml::de::Error| Error::new(format!("{file}: not valid TOML: {}", e.message())))?;
        let names: Vec<&str> = spec.groups.iter().map(|g| g.name).collect();
        for key in table.keys() {
            if !names.contains(&key.as_str()) {
                return Err(Error::new(format!(
                    "{file}: unknown device group [{key}]; {} has {}",
                    spec.name,
                    names.join(", ")
                )));
            }
        }
        let mut entries = BTreeMap::new();
        for group in spec.groups {
            let entry = format!("{file}: [{}]", group.name);
            let Some(value) = table.get(group.name) else {
                return Err(Error::new(format!("{entry} is missing")));
            };
            let Some(fields) = value.as_table() else {
                return Err(Error::new(format!("{entry} must be a table with a width")));
            };
            for key in fields.keys() {
                if key != "width" && key != "flavour" {
                    return Err(Error::new(format!("{entry}: unknown key '{key}'")));
                }
            }
            let width_um = match fields.get("width") {
                Some(toml::Value::Float(v)) => *v,
                Some(toml::Value::Integer(v)) => *v as f64,
                Some(_) => return Err(Error::new(format!("{entry} width must be a number in um"))),
                None => return Err(Error::new(format!("{entry} has no width"))),
            };
            if !width_um.is_finite() {
                return Err(Error::new(format!("{entry} width must be a finite number")));
            }
            let width = (width_um * 1000.0).round() as Coord;
            if ((width as f64) - width_um * 1000.0).abs() > 1e-6 || width % GRID != 0 {
                return Err(Error::new(format!("{entry} width = {width_um} um is off the 0.005 um grid")));
            }
            if width < WIDTH_MIN {
                return Err(Error::new(format!(
                    "{entry} width = {width_um} um is below the least width {} um",
                    to_um(WIDTH_MIN)
                )));
            }
            let max = group.kind.max_width();
            if width > max {
                let kind = if group.kind == Kind::N { "nfet" } else { "pfet" };
                return Err(Error::new(format!(
                    "{entry} width = {width_um} um does not fit the footprint of {}, whose {kind} fingers hold at most {} um",
                    spec.name,
                    to_um(max)
                )));
            }
            let flavour = match fields.get("flavour") {
                None => Flavour::Standard,
                Some(toml::Value::String(s)) if s == "standard" => Flavour::Standard,
                Some(toml::Value::String(s)) if s == "hvt" && group.kind == Kind::P => Flavour::Hvt,
                Some(toml::Value::String(s)) if s == "hvt" => {
                    return Err(Error::new(format!("{entry} flavour = \"hvt\" is for pfet groups only")))
                }
                Some(other) => {
                    return Err(Error::new(format!("{entry} flavour = {other} must be \"standard\" or \"hvt\"")))
                }
            };
            entries.insert(group.name.to_string(), Entry { kind: group.kind, width, flavour });
        }
        let sizes = Sizes { entries };
        let pfets: Vec<Flavour> = sizes.entries.values().filter(|e| e.kind == Kind::P).map(|e| e.flavour).collect();
        if pfets.contains(&Flavour::Hvt) && pfets.contains(&Flavour::Standard) {
            return Err(Error::new(format!(
                "{file}: hvt and standard pfets side by side need a diffusion break, which the footprint of {} has no room for",
                spec.name
            )));
        }
        Ok(sizes)
    }

    /// The file text of this vector, as `gecas` writes the uniform start.
    pub fn to_toml(&self, spec: &CellSpec) -> String {
        self.text(spec.groups)
    }

    /// The file text of this vector, its groups in the given order
    pub fn text(&self, groups: &[Group]) -> String {
        let mut out = String::new();
        for group in groups {
            let e = &self.entries[group.name];
            out.push_str(&format!("[{}]\nwidth = {:.3}\n", group.name, to_um(e.width)));
            if e.kind == Kind::P {
                let flavour = if e.flavour == Flavour::Hvt { "hvt" } else { "standard" };
                out.push_str(&format!("flavour = \"{flavour}\"\n"));
            }
            out.push('\n');
        }
        out
    }
}
