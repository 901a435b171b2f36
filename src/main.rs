// gecas command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use gecas::cells::{self, CellSpec};
use gecas::error::{Error, Result};
use gecas::geometry::{self, to_um};
use gecas::liberty::read::Liberty;
use gecas::size::pipeline::{Outcome, Pipeline};
use gecas::size::{Limits, Subject};
use gecas::sizes::Sizes;
use gecas::views::write_all;
use gecas::{gds, layers, liberty, template, verilog, views};

const USAGE: &str = "\
usage: gecas COMMAND [CELL ...] [options]

commands:
  draw        write build/gds, build/mag and build/lef views of each cell
  schematic   write build/spice/CELL.spice from cells/CELL.sp.in and the width vector
  verilog     write build/verilog/CELL.v behavioural models, with specify
              blocks for the clocked and static cells from the --liberty file
  liberty     characterise the clocked and static cells on their extracted
              netlists and write build/lib/gecas16__CORNER.lib for each corner
  site        write build/lef/gecas16.lef
  uniform     print the uniform-start width vector of each cell
  cells       list the library's cells with their size
  shapes      print each cell's drawn rectangles as 'layer/datatype x0 y0 x1 y1' in nm
  array       write build/gds/gecas16__array.gds, every cell placed in every
              orientation, and build/gds/gecas16__array.shapes, its flat rectangles
  candidate   draw one cell from --sizes DIR/CELL.toml and every other cell from
              sizes/, run sign-off's drc, lvs and pex on them in build/size/WORKER,
              and print the cell's extracted netlist; a failed check exits 1
  size        search one C2MOS cell's width vector, logging every candidate
              in --sizes DIR/CELL.log.csv (not yet runnable: the candidate
              benches are not built)

options:
  --all          every cell of the library (the default when no cell is named)
  --build DIR    output folder (default: build)
  --sizes DIR    width vectors (default: sizes)
  --kit NAME     process kit under PDK_ROOT (default: $PDK, else sky130A)
  --corner NAME  a corner of the limits file (repeatable; default:
                 tt_027C_1v80 and ss_125C_1v60)
  --limits FILE  corners' and limits' file (default: signoff/gecas.limits.toml)
  --extracted DIR  netlists from signoff extract (default: build/extracted)
  --jobs N       ngspice sessions at once, or the cores of a candidate's sign-off
                 run (default: the machine's cores)
  --liberty FILE typical-corner Liberty file for the models' delays
  --worker NAME  candidate's folder under build/size (default: w0)
";

struct Options {
    command: String,
    cells: Vec<String>,
    build: PathBuf,
    sizes: PathBuf,
    kit: String,
    corners: Vec<String>,
    limits: PathBuf,
    extracted: PathBuf,
    jobs: usize,
    liberty: Option<PathBuf>,
    worker: String,
}

fn parse_args(args: &[String]) -> Result<Options> {
    let mut iter = args.iter();
    let command = iter.next().ok_or_else(|| Error::new(USAGE))?.clone();
    let mut options = Options {
        command,
        cells: Vec::new(),
        build: PathBuf::from("build"),
        sizes: PathBuf::from("sizes"),
        kit: std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string()),
        corners: Vec::new(),
        limits: PathBuf::from("signoff/gecas.limits.toml"),
        extracted: PathBuf::from("build/extracted"),
        jobs: std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        liberty: None,
        worker: "w0".to_string(),
    };
    while let Some(arg) = iter.next() {
        let mut value = |flag: &str| iter.next().cloned().ok_or_else(|| Error::new(format!("{flag} needs a value")));
        match arg.as_str() {
            "--all" => {}
            "--build" => options.build = PathBuf::from(value("--build")?),
            "--sizes" => options.sizes = PathBuf::from(value("--sizes")?),
            "--kit" => options.kit = value("--kit")?,
            "--corner" => options.corners.push(value("--corner")?),
            "--limits" => options.limits = PathBuf::from(value("--limits")?),
            "--extracted" => options.extracted = PathBuf::from(value("--extracted")?),
            "--jobs" => {
                let text = value("--jobs")?;
                options.jobs = text.parse().ok().filter(|n| *n > 0).ok_or_else(|| Error::new(format!("--jobs takes a count, not '{text}'")))?;
            }
            "--liberty" => options.liberty = Some(PathBuf::from(value("--liberty")?)),
            "--worker" => options.worker = value("--worker")?,
            "-h" | "--help" => return Err(Error::new(USAGE)),
            flag if flag.starts_with('-') => return Err(Error::new(format!("unknown option {flag}\n{USAGE}"))),
            cell => options.cells.push(cell.to_string()),
        }
    }
    Ok(options)
}

fn selected(options: &Options) -> Result<Vec<CellSpec>> {
    if options.cells.is_empty() {
        return Ok(cells::library());
    }
    options.cells.iter().map(|name| cells::find(name)).collect()
}

/// Draws one cell from its committed width vector.
fn drawn(spec: &CellSpec, options: &Options) -> Result<geometry::Cell> {
    let sizes = views::committed(spec, &options.sizes)?;
    (spec.draw)(spec, &sizes)
}

fn pdk_root() -> Result<PathBuf> {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .ok_or_else(|| Error::new("PDK_ROOT is not set; it must name the folder that holds the kit"))
}

fn draw(options: &Options) -> Result<()> {
    let map = layers::LayerMap::for_kit(&pdk_root()?, &options.kit)?;
    map.check()?;
    let mut files = Vec::new();
    let mut lines = Vec::new();
    for spec in &selected(options)? {
        let sizes = views::committed(spec, &options.sizes)?;
        let layout = views::layout(spec, &sizes, &options.build)?;
        files.extend([layout.gds, layout.mag, layout.lef]);
        lines.push(layout.summary);
    }
    write_all(&files)?;
    for line in lines {
        println!("{line}");
    }
    Ok(())
}

fn schematic(options: &Options) -> Result<()> {
    let mut files = Vec::new();
    for spec in &selected(options)? {
        let sizes = views::committed(spec, &options.sizes)?;
        files.push(views::schematic(spec, &sizes, Path::new(""), &options.build)?);
    }
    write_all(&files)?;
    for (path, _) in &files {
        println!("schematic {}", path.display());
    }
    Ok(())
}

fn verilog(options: &Options) -> Result<()> {
    let liberty = options.liberty.as_deref().map(Liberty::read).transpose()?;
    let mut files = Vec::new();
    for spec in &selected(options)? {
        let text = verilog::write(spec, liberty.as_ref())?;
        files.push((options.build.join("verilog").join(format!("{}.v", spec.name)), text.into_bytes()));
    }
    write_all(&files)?;
    for (path, _) in &files {
        println!("verilog {}", path.display());
    }
    Ok(())
}

/// Characterises the clocked and static cells and writes one library per
/// corner. Unless cells are named, the tap and fill cells are left out.
fn liberty(options: &Options) -> Result<()> {
    let names = if options.corners.is_empty() {
        vec!["tt_027C_1v80".to_string(), "ss_125C_1v60".to_string()]
    } else {
        options.corners.clone()
    };
    let corners = liberty::spice::corners(&options.limits, &names)?;
    let kit_root = pdk_root()?.join(&options.kit);
    if !kit_root.is_dir() {
        return Err(Error::new(format!("kit {} not found under PDK_ROOT", options.kit)));
    }
    let mut subjects = Vec::new();
    for spec in selected(options)?.into_iter().filter(|s| !options.cells.is_empty() || liberty::logic::kind_of(s.name).is_some()) {
        let logic = liberty::logic::Logic::of(&spec)?;
        let cell = drawn(&spec, options)?;
        let netlist = options.extracted.join(format!("{}.spice", spec.name));
        let ports = liberty::netlist_ports(&netlist, spec.name, spec.ports)?;
        let footprint = spec.name.rsplit_once('_').map(|(base, _)| base).unwrap_or(spec.name).to_string();
        let area = to_um(cell.width) * to_um(cell.height);
        subjects.push(liberty::Subject { logic, netlist: std::path::absolute(&netlist).unwrap_or(netlist), ports, area, footprint });
    }
    let work = std::path::absolute(options.build.join("liberty")).unwrap_or_else(|_| options.build.join("liberty"));
    let libraries = liberty::characterise(&subjects, &corners, &kit_root, &work, options.jobs)?;
    let files: Vec<(PathBuf, Vec<u8>)> = libraries
        .into_iter()
        .map(|(corner, text)| (options.build.join("lib").join(format!("{}__{}.lib", cells::LIBRARY, corner.name)), text.into_bytes()))
        .collect();
    write_all(&files)?;
    for (path, _) in &files {
        println!("liberty {}", path.display());
    }
    Ok(())
}

/// Places every cell in all four orientations, two rows sharing a rail, as
/// a check of the placement transforms against a GDS reader.
fn array(options: &Options) -> Result<()> {
    let specs = selected(options)?;
    let placed: Vec<geometry::Cell> = specs.iter().map(|spec| drawn(spec, options)).collect::<Result<_>>()?;
    let name = format!("{}__array", cells::LIBRARY);
    let mut top = geometry::Cell::new(&name, 0, 2 * template::CELL_HEIGHT, geometry::CellClass::Core);
    let mut x = 0;
    for cell in &placed {
        for (row, orients) in [(0, [geometry::Orient::N, geometry::Orient::FN]), (1, [geometry::Orient::FS, geometry::Orient::S])] {
            let mut xr = x;
            for orient in orients {
                let label = format!("{}_{}_{}", cell.name, row, orient.name());
                top.place(cell, &label, orient, geometry::Point::new(xr, row * template::CELL_HEIGHT));
                xr += cell.width;
            }
        }
        x += 2 * cell.width;
    }
    top.width = x;
    let mut text = format!("cell {} {} {}\n", top.name, top.width, top.height);
    for layer in layers::Layer::ALL {
        let (l, d) = layer.gds();
        for r in top.flat_rects(layer, &placed) {
            text.push_str(&format!("{l}/{d} {} {} {} {}\n", r.x0, r.y0, r.x1, r.y1));
        }
    }
    let mut library: Vec<&geometry::Cell> = placed.iter().collect();
    library.insert(0, &top);
    let gds_path = options.build.join("gds").join(format!("{name}.gds"));
    let shapes_path = options.build.join("gds").join(format!("{name}.shapes"));
    write_all(&[(gds_path.clone(), gds::write_library(&name, &library)), (shapes_path.clone(), text.into_bytes())])?;
    println!("array {} {}", gds_path.display(), shapes_path.display());
    Ok(())
}

/// Runs the sizing loop's pipeline once, on one cell's vector.
fn candidate(options: &Options) -> Result<()> {
    let [name] = options.cells.as_slice() else {
        return Err(Error::new(format!("candidate takes exactly one cell, not {}\n{USAGE}", options.cells.len())));
    };
    let spec = cells::find(name)?;
    let sizes = views::committed(&spec, &options.sizes)?;
    let map = layers::LayerMap::for_kit(&pdk_root()?, &options.kit)?;
    map.check()?;
    let mut pipeline = Pipeline::new(".");
    pipeline.jobs = options.jobs;
    match pipeline.run(&options.worker, &spec, &sizes)?.outcome {
        Outcome::Extracted(netlist) => {
            println!("netlist {}", netlist.display());
            Ok(())
        }
        Outcome::Failed(reason) => Err(Error::new(format!("{name} fails: {reason}"))),
    }
}

/// Checks the cell and its limits. The search itself needs the candidate
/// benches, which give delay, energy, retention and contention.
fn size(options: &Options) -> Result<()> {
    let [name] = options.cells.as_slice() else {
        return Err(Error::new(format!("size takes exactly one cell, not {}\n{USAGE}", options.cells.len())));
    };
    let spec = cells::find(name)?;
    let subject = Subject::of(&spec)?;
    let limits = Limits::read(&options.limits, &subject)?;
    let contention = limits.contention_vdd.map(|c| format!(", contention {c} VDD")).unwrap_or_default();
    println!("size {name}: limits delay {} ps, retention {} MHz{contention}", limits.delay_ps, limits.fmin_mhz);
    Err(Error::new(format!(
        "size {name}: the candidate benches that give delay, energy, retention and contention are not built yet, \
         so no candidate can be evaluated and nothing was written; gecas candidate {name} runs a vector up to its extracted netlist"
    )))
}

fn run(args: &[String]) -> Result<()> {
    let options = parse_args(args)?;
    match options.command.as_str() {
        "draw" => draw(&options),
        "schematic" => schematic(&options),
        "verilog" => verilog(&options),
        "liberty" => liberty(&options),
        "site" => {
            let file = views::site(&options.build);
            write_all(std::slice::from_ref(&file))?;
            println!("site {}", file.0.display());
            Ok(())
        }
        "uniform" => {
            for spec in selected(&options)?.iter().filter(|s| s.sized()) {
                print!("# {}: uniform start\n{}", spec.name, Sizes::uniform(spec).to_toml(spec));
            }
            Ok(())
        }
        "shapes" => {
            for spec in selected(&options)? {
                let cell = drawn(&spec, &options)?;
                println!("cell {} {} {}", spec.name, cell.width, cell.height);
                for shape in &cell.shapes {
                    let (layer, datatype) = shape.layer.gds();
                    let r = shape.rect;
                    println!("{layer}/{datatype} {} {} {} {}", r.x0, r.y0, r.x1, r.y1);
                }
            }
            Ok(())
        }
        "array" => array(&options),
        "candidate" => candidate(&options),
        "size" => size(&options),
        "cells" => {
            for spec in selected(&options)? {
                let sizes = if spec.sized() { Sizes::uniform(&spec) } else { Sizes::default() };
                let cell = (spec.draw)(&spec, &sizes)?;
                println!("{} {:.3} {:.3}", spec.name, to_um(cell.width), to_um(cell.height));
            }
            Ok(())
        }
        other => Err(Error::new(format!("unknown command '{other}'\n{USAGE}"))),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("gecas: {e}");
            ExitCode::FAILURE
        }
    }
}
