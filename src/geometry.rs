// Geometry core

use crate::layers::Layer;

/// Database unit: one nanometre. Every coordinate of a drawn cell lies on the
/// kit's 5 nm manufacturing grid.
pub type Coord = i64;

pub const GRID: Coord = 5;

/// Converts micrometres to database units, rounding to the nearest nanometre.
pub fn um(value: f64) -> Coord {
    (value * 1000.0).round() as Coord
}

pub fn to_um(value: Coord) -> f64 {
    value as f64 / 1000.0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

impl Point {
    pub fn new(x: Coord, y: Coord) -> Point {
        Point { x, y }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    /// Builds a rectangle from two opposite corners in any order.
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on (cx, cy).
    pub fn centred(cx: Coord, cy: Coord, width: Coord, height: Coord) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx + width - width / 2, cy + height - height / 2)
    }

    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn grow(&self, by: Coord) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        if r.is_empty() {
            None
        } else {
            Some(r)
        }
    }

    pub fn bounding(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn on_grid(&self, grid: Coord) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v.rem_euclid(grid) == 0)
    }

    pub fn transformed(&self, transform: &Transform) -> Rect {
        let a = transform.apply(Point::new(self.x0, self.y0));
        let b = transform.apply(Point::new(self.x1, self.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

/// Orientation of a placed cell, named as in LEF and DEF.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orient {
    /// As drawn.
    N,
    /// Mirrored about the x axis (y becomes -y).
    FS,
    /// Mirrored about the y axis (x becomes -x).
    FN,
    /// Turned by 180 degrees.
    S,
}

impl Orient {
    pub const ALL: [Orient; 4] = [Orient::N, Orient::FS, Orient::FN, Orient::S];

    pub fn name(&self) -> &'static str {
        match self {
            Orient::N => "N",
            Orient::FS => "FS",
            Orient::FN => "FN",
            Orient::S => "S",
        }
    }

    /// GDS STRANS reflection bit and rotation angle in degrees. GDS reflects
    /// about the x axis before it rotates.
    pub fn gds_strans(&self) -> (bool, f64) {
        match self {
            Orient::N => (false, 0.0),
            Orient::FS => (true, 0.0),
            Orient::FN => (true, 180.0),
            Orient::S => (false, 180.0),
        }
    }
}

/// Orientation followed by a translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub offset: Point,
}

impl Transform {
    pub fn new(orient: Orient, offset: Point) -> Transform {
        Transform { orient, offset }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (x, y) = match self.orient {
            Orient::N => (p.x, p.y),
            Orient::FS => (p.x, -p.y),
            Orient::FN => (-p.x, p.y),
            Orient::S => (-p.x, -p.y),
        };
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    /// The transform that places a cell of the given size with its lower-left
    /// corner at `origin` in the given orientation, as DEF does.
    pub fn placing(orient: Orient, origin: Point, width: Coord, height: Coord) -> Transform {
        let offset = match orient {
            Orient::N => origin,
            Orient::FS => Point::new(origin.x, origin.y + height),
            Orient::FN => Point::new(origin.x + width, origin.y),
            Orient::S => Point::new(origin.x + width, origin.y + height),
        };
        Transform::new(orient, offset)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn lef(&self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

impl PinUse {
    pub fn lef(&self) -> &'static str {
        match self {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        }
    }
}

/// A port of the cell. Its geometry is every shape that carries its net on a
/// layer that LEF can name.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub pin_use: PinUse,
}

/// Text placed on a label layer. A label that names a pin is a port in Magic.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub transform: Transform,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    Spacer,
    WellTap,
}

impl CellClass {
    pub fn lef(&self) -> &'static str {
        match self {
            CellClass::Core => "CORE",
            CellClass::Spacer => "CORE SPACER",
            CellClass::WellTap => "CORE WELLTAP",
        }
    }
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: Coord,
    pub height: Coord,
    pub class: CellClass,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, width: Coord, height: Coord, class: CellClass) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            class,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
        }
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn add_label(&mut self, layer: Layer, rect: Rect, text: &str) {
        self.labels.push(Label { layer, text: text.to_string(), rect });
    }

    pub fn add_pin(&mut self, name: &str, direction: Direction, pin_use: PinUse) {
        self.pins.push(Pin { name: name.to_string(), direction, pin_use });
    }

    pub fn place(&mut self, cell: &Cell, name: &str, orient: Orient, origin: Point) {
        self.instances.push(Instance {
            cell: cell.name.clone(),
            name: name.to_string(),
            transform: Transform::placing(orient, origin, cell.width, cell.height),
        });
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    /// Every rectangle on one layer, this cell's own shapes only.
    pub fn rects(&self, layer: Layer) -> Vec<Rect> {
        self.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    /// Every rectangle of a layer with the placed cells flattened in.
    pub fn flat_rects(&self, layer: Layer, library: &[Cell]) -> Vec<Rect> {
        let mut out = self.rects(layer);
        for inst in &self.instances {
            if let Some(child) = library.iter().find(|c| c.name == inst.cell) {
                for r in child.flat_rects(layer, library) {
                    out.push(r.transformed(&inst.transform));
                }
            }
        }
        out
    }

    /// Every layer used by the cell's own shapes, in first-use order.
    pub fn layers(&self) -> Vec<Layer> {
        let mut out: Vec<Layer> = Vec::new();
        for s in &self.shapes {
            if !out.contains(&s.layer) {
                out.push(s.layer);
            }
        }
        out
    }
}

/// A set of rectangles on one layer, kept as disjoint rectangles.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

#[derive(Clone, Copy)]
enum BoolOp {
    Or,
    And,
    Not,
}

impl Region {
    pub fn new(rects: &[Rect]) -> Region {
        boolean(rects, &[], BoolOp::Or)
    }

    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    pub fn area(&self) -> i128 {
        self.rects.iter().map(|r| r.area()).sum()
    }

    pub fn or(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, BoolOp::Or)
    }

    pub fn and(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, BoolOp::And)
    }

    pub fn not(&self, other: &Region) -> Region {
        boolean(&self.rects, &other.rects, BoolOp::Not)
    }

    /// True where the region covers the point's open neighbourhood.
    pub fn covers(&self, rect: &Rect) -> bool {
        Region::new(&[*rect]).not(self).is_empty()
    }
}

/// Boolean of two rectangle sets on a compressed grid, merged back into
/// maximal horizontal strips and then stacked where the strips agree.
fn boolean(a: &[Rect], b: &[Rect], op: BoolOp) -> Region {
    let live: Vec<&Rect> = a.iter().chain(b.iter()).filter(|r| !r.is_empty()).collect();
    if live.is_empty() {
        return Region::default();
    }
    let mut xs: Vec<Coord> = live.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<Coord> = live.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let nx = xs.len() - 1;
    let ny = ys.len() - 1;
    let fill = |rects: &[Rect]| {
        let mut grid = vec![false; nx * ny];
        for r in rects.iter().filter(|r| !r.is_empty()) {
            let i0 = xs.binary_search(&r.x0).unwrap();
            let i1 = xs.binary_search(&r.x1).unwrap();
            let j0 = ys.binary_search(&r.y0).unwrap();
            let j1 = ys.binary_search(&r.y1).unwrap();
            for j in j0..j1 {
                for i in i0..i1 {
                    grid[j * nx + i] = true;
                }
            }
        }
        grid
    };
    let ga = fill(a);
    let gb = fill(b);
    let inside = |k: usize| match op {
        BoolOp::Or => ga[k] || gb[k],
        BoolOp::And => ga[k] && gb[k],
        BoolOp::Not => ga[k] && !gb[k],
    };

    // Collect strips row by row
    let mut rows: Vec<Vec<(usize, usize)>> = Vec::with_capacity(ny);
    for j in 0..ny {
        let mut strips = Vec::new();
        let mut i = 0;
        while i < nx {
            if inside(j * nx + i) {
                let start = i;
                while i < nx && inside(j * nx + i) {
                    i += 1;
                }
                strips.push((start, i));
            } else {
                i += 1;
            }
        }
        rows.push(strips);
    }

    // Stack equal strips of neighbouring rows
    let mut out = Vec::new();
    let mut open: Vec<(usize, usize, usize)> = Vec::new();
    for (j, strips) in rows.iter().enumerate() {
        let mut next = Vec::new();
        for &(i0, i1, j0) in &open {
            if strips.contains(&(i0, i1)) {
                next.push((i0, i1, j0));
            } else {
                out.push(Rect::new(xs[i0], ys[j0], xs[i1], ys[j]));
            }
        }
        for &(i0, i1) in strips {
            if !next.iter().any(|&(a0, a1, _)| a0 == i0 && a1 == i1) {
                next.push((i0, i1, j));
            }
        }
        open = next;
    }
    for (i0, i1, j0) in open {
        out.push(Rect::new(xs[i0], ys[j0], xs[i1], ys[ny]));
    }
    out.sort();
    Region { rects: out }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(10, 20, 0, 5);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 5, 10, 20));
        assert_eq!(r.area(), 150);
    }

    #[test]
    fn centred_rect_keeps_size_for_odd_widths() {
        let r = Rect::centred(0, 0, 170, 335);
        assert_eq!(r.width(), 170);
        assert_eq!(r.height(), 335);
    }

    #[test]
    fn placing_keeps_the_footprint_in_every_orientation() {
        let body = Rect::new(0, 0, 460, 5440);
        for orient in Orient::ALL {
            let t = Transform::placing(orient, Point::new(920, 0), 460, 5440);
            assert_eq!(body.transformed(&t), Rect::new(920, 0, 1380, 5440), "{}", orient.name());
        }
    }

    #[test]
    fn flips_move_an_off_centre_shape_to_the_mirrored_side() {
        let shape = Rect::new(100, 200, 150, 300);
        let fs = shape.transformed(&Transform::placing(Orient::FS, Point::new(0, 0), 460, 5440));
        assert_eq!(fs, Rect::new(100, 5140, 150, 5240));
        let fn_ = shape.transformed(&Transform::placing(Orient::FN, Point::new(0, 0), 460, 5440));
        assert_eq!(fn_, Rect::new(310, 200, 360, 300));
        let s = shape.transformed(&Transform::placing(Orient::S, Point::new(0, 0), 460, 5440));
        assert_eq!(s, Rect::new(310, 5140, 360, 5240));
    }

    #[test]
    fn region_union_merges_overlaps() {
        let r = Region::new(&[Rect::new(0, 0, 10, 10), Rect::new(5, 0, 20, 10)]);
        assert_eq!(r.rects(), &[Rect::new(0, 0, 20, 10)]);
    }

    #[test]
    fn region_difference_and_intersection() {
        let a = Region::new(&[Rect::new(0, 0, 30, 10)]);
        let b = Region::new(&[Rect::new(10, 0, 20, 10)]);
        assert_eq!(a.not(&b).rects(), &[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)]);
        assert_eq!(a.and(&b).rects(), &[Rect::new(10, 0, 20, 10)]);
        assert_eq!(a.not(&b).area() + a.and(&b).area(), a.area());
    }

    #[test]
    fn region_of_a_cross_has_the_right_area() {
        let r = Region::new(&[Rect::new(0, 10, 30, 20), Rect::new(10, 0, 20, 30)]);
        assert_eq!(r.area(), 500);
        assert!(r.covers(&Rect::new(10, 0, 20, 30)));
        assert!(!r.covers(&Rect::new(0, 0, 10, 10)));
    }

    #[test]
    fn um_rounds_to_nanometres() {
        assert_eq!(um(0.42), 420);
        assert_eq!(um(5.44), 5440);
        assert_eq!(to_um(2450), 2.45);
    }
}
