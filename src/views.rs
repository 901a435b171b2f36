// Cell views

use std::path::{Path, PathBuf};

use crate::cells::CellSpec;
use crate::error::{Error, Result};
use crate::geometry::{self, to_um};
use crate::sizes::Sizes;
use crate::{gds, lef, mag, schematic, template};

/// A file to be written and its contents.
pub type File = (PathBuf, Vec<u8>);

/// The layout views of one drawn cell, and the line that `gecas draw` prints.
pub struct Layout {
    pub gds: File,
    pub mag: File,
    pub lef: File,
    pub summary: String,
}

/// The committed width vector of a cell in `folder`, or none for a cell
/// that is not sized.
pub fn committed(spec: &CellSpec, folder: &Path) -> Result<Sizes> {
    if !spec.sized() {
        return Ok(Sizes::default());
    }
    Sizes::load(spec, &folder.join(format!("{}.toml", spec.name)))
}

/// Draws one cell and makes its GDS, Magic layout and LEF under `build`.
pub fn layout(spec: &CellSpec, sizes: &Sizes, build: &Path) -> Result<Layout> {
    let cell = (spec.draw)(spec, sizes)?;
    for shape in &cell.shapes {
        if !shape.rect.on_grid(geometry::GRID) {
            return Err(Error::new(format!(
                "{}: {:?} at {:?} is off the 5 nm grid",
                spec.name, shape.layer, shape.rect
            )));
        }
    }
    let name = spec.name;
    Ok(Layout {
        gds: (build.join("gds").join(format!("{name}.gds")), gds::write_library(name, &[&cell])),
        mag: (build.join("mag").join(format!("{name}.mag")), mag::write(&cell, spec.ports).into_bytes()),
        lef: (build.join("lef").join(format!("{name}.lef")), lef::write_macro(&cell, spec.ports).into_bytes()),
        summary: format!(
            "draw {name}: {:.3} x {:.3} um, {:.4} um2",
            to_um(cell.width),
            to_um(cell.height),
            to_um(cell.width) * to_um(cell.height)
        ),
    })
}

/// Fills `cells/CELL.sp.in` under `root` with the vector, as
/// `build/spice/CELL.spice`.
pub fn schematic(spec: &CellSpec, sizes: &Sizes, root: &Path, build: &Path) -> Result<File> {
    let path = root.join("cells").join(format!("{}.sp.in", spec.name));
    let template =
        std::fs::read_to_string(&path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
    let text = schematic::fill(spec, sizes, &path, &template)?;
    Ok((build.join("spice").join(format!("{}.spice", spec.name)), text.into_bytes()))
}

/// The site's LEF, `build/lef/gecas16.lef`.
pub fn site(build: &Path) -> File {
    (build.join("lef").join(format!("{}.lef", template::SITE_NAME)), lef::write_site().into_bytes())
}

/// Writes every file only after all of them were made, so a bad input
/// leaves nothing behind.
pub fn write_all(files: &[File]) -> Result<()> {
    for (path, bytes) in files {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent)
                .map_err(|e| Error::new(format!("{}: cannot create: {e}", parent.display())))?;
        }
        std::fs::write(path, bytes).map_err(|e| Error::new(format!("{}: cannot write: {e}", path.display())))?;
    }
    Ok(())
}
