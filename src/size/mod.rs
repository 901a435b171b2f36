// Sizing loop

pub mod log;
pub mod pipeline;
pub mod search;

use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::devices::Kind;
use crate::cells::{CellSpec, Group, LIBRARY};
use crate::error::{Error, Result};
use crate::geometry::{to_um, Coord};
use crate::sizes::{Entry, Flavour, Sizes};

/// Finger widths in nm that the loop may give an nfet group
pub const NFET_LADDER: [Coord; 8] = [420, 500, 600, 720, 860, 1000, 1200, 1325];

/// Finger widths in nm that the loop may give a pfet group
pub const PFET_LADDER: [Coord; 10] = [420, 500, 600, 720, 860, 1000, 1200, 1440, 1720, 1960];

pub fn ladder(kind: Kind) -> &'static [Coord] {
    match kind {
        Kind::N => &NFET_LADDER,
        Kind::P => &PFET_LADDER,
    }
}

/// The figures that a candidate's benches give
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Figure {
    Delay,
    Energy,
    Fmin,
    Contention,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::Delay, Figure::Energy, Figure::Fmin, Figure::Contention];

    pub fn name(self) -> &'static str {
        match self {
            Figure::Delay => "delay_ps",
            Figure::Energy => "energy_fj",
            Figure::Fmin => "fmin_mhz",
            Figure::Contention => "contention_vdd",
        }
    }

    /// Decimals that the log keeps
    pub fn decimals(self) -> usize {
        match self {
            Figure::Delay => 3,
            Figure::Energy => 4,
            Figure::Fmin => 4,
            Figure::Contention => 5,
        }
    }

    /// Rounds a value to the digits that the log keeps. The search decides on
    /// rounded values only, so a run resumed from its log decides as the
    /// uninterrupted run did.
    pub fn quantise(self, value: f64) -> f64 {
        format!("{:.*}", self.decimals(), value).parse().unwrap_or(value)
    }
}

/// The loop's corners, each with the figures simulated there
pub const CORNERS: [(&str, &[Figure]); 5] = [
    ("tt_027C_1v80", &[Figure::Delay, Figure::Energy]),
    ("ss_125C_1v60", &[Figure::Delay, Figure::Energy]),
    ("fs_125C_1v95", &[Figure::Fmin]),
    ("ff_125C_1v95", &[Figure::Fmin]),
    ("fs_125C_1v60", &[Figure::Contention]),
];

/// The corner at which the winner is compared with the uniform start
pub const COMPARISON_CORNER: &str = "ss_125C_1v60";

/// Figures of one candidate, by corner
pub type CornerFigures = BTreeMap<String, BTreeMap<Figure, f64>>;

/// The worst of each figure over the corners: the greatest delay, energy,
/// lowest clock frequency and contention level.
pub fn worst(figures: &CornerFigures) -> BTreeMap<Figure, f64> {
    let mut worst: BTreeMap<Figure, f64> = BTreeMap::new();
    for values in figures.values() {
        for (&figure, &value) in values {
            worst.entry(figure).and_modify(|w| *w = w.max(value)).or_insert(value);
        }
    }
    worst
}

/// A cell as the loop sees it: its groups in fixed order, and whether it is
/// a DCVS cell whose contention level is searched too.
#[derive(Clone, Debug)]
pub struct Subject {
    pub name: String,
    pub groups: Vec<Group>,
    pub dcvs: bool,
}

impl Subject {
    pub fn of(spec: &CellSpec) -> Result<Subject> {
        if !spec.sized() {
            return Err(Error::new(format!("{} has no device groups to size", spec.name)));
        }
        let dcvs = spec.name.starts_with(&format!("{LIBRARY}__c2xor2_"));
        Ok(Subject { name: spec.name.to_string(), groups: spec.groups.to_vec(), dcvs })
    }

    /// The name without the library prefix, as the limits name it
    pub fn short(&self) -> &str {
        self.name.strip_prefix(&format!("{LIBRARY}__")).unwrap_or(&self.name)
    }

    pub fn corners(&self) -> Vec<(&'static str, &'static [Figure])> {
        CORNERS.iter().copied().filter(|(_, figures)| self.dcvs || !figures.contains(&Figure::Contention)).collect()
    }

    pub fn figures(&self) -> Vec<Figure> {
        Figure::ALL.into_iter().filter(|f| self.dcvs || *f != Figure::Contention).collect()
    }
}

/// Upper bounds on the worst figures, from the specification's limits
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub delay_ps: f64,
    pub fmin_mhz: f64,
    pub contention_vdd: Option<f64>,
}

impl Limits {
    pub fn read(path: &Path, subject: &Subject) -> Result<Limits> {
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: cannot read: {e}", path.display())))?;
        Limits::parse(path, &text, subject)
    }

    /// Takes each bound from the [[spec]] row of its figure name.
    pub fn parse(path: &Path, text: &str, subject: &Subject) -> Result<Limits> {
        let file = path.display();
        let table: toml::Table =
            text.parse().map_err(|e: toml::de::Error| Error::new(format!("{file}: not valid TOML: {}", e.message())))?;
        let rows = match table.get("spec") {
            Some(toml::Value::Array(rows)) => rows,
            _ => return Err(Error::new(format!("{file}: no [[spec]] rows"))),
        };
        let bound = |figure: String| -> Result<f64> {
            let row = rows
                .iter()
                .filter_map(|r| r.as_table())
                .find(|r| r.get("figure").and_then(|f| f.as_str()) == Some(figure.as_str()))
                .ok_or_else(|| Error::new(format!("{file}: no [[spec]] row with figure = \"{figure}\"; the loop has no limit for it")))?;
            let max = match row.get("max") {
                Some(toml::Value::Float(v)) => *v,
                Some(toml::Value::Integer(v)) => *v as f64,
                _ => return Err(Error::new(format!("{file}: [[spec]] row of \"{figure}\" has no numeric max"))),
            };
            if !(max.is_finite() && max > 0.0) {
                return Err(Error::new(format!("{file}: [[spec]] row of \"{figure}\" has max = {max}, not a positive bound")));
            }
            Ok(max)
        };
        let short = subject.short();
        Ok(Limits {
            delay_ps: bound(format!("sizing.{short}_delay_ps"))?,
            fmin_mhz: bound(format!("retention.{short}_fmin_mhz"))?,
            contention_vdd: if subject.dcvs { Some(bound(format!("dcvs.{short}_contention_vdd"))?) } else { None },
        })
    }

    pub fn bound(&self, figure: Figure) -> Option<f64> {
        match figure {
            Figure::Delay => Some(self.delay_ps),
            Figure::Energy => None,
            Figure::Fmin => Some(self.fmin_mhz),
            Figure::Contention => self.contention_vdd,
        }
    }

    /// True when every bounded worst figure is at or under its bound.
    pub fn feasible(&self, worst: &BTreeMap<Figure, f64>) -> bool {
        worst.iter().all(|(&figure, &value)| self.bound(figure).is_none_or(|limit| value <= limit))
    }

    /// Sum of each bounded figure's excess over its bound, relative to it
    pub fn violation(&self, worst: &BTreeMap<Figure, f64>) -> f64 {
        worst
            .iter()
            .filter_map(|(&figure, &value)| self.bound(figure).map(|limit| ((value - limit) / limit).max(0.0)))
            .sum()
    }
}

/// A point of the search: a ladder rung for each group, in the subject's
/// order, and one pfet flavour for the whole cell.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Vector {
    pub rungs: Vec<usize>,
    pub hvt: bool,
}

impl Vector {
    /// Every device at the least width, standard pfets
    pub fn uniform(subject: &Subject) -> Vector {
        Vector { rungs: vec![0; subject.groups.len()], hvt: false }
    }

    pub fn widths(&self, subject: &Subject) -> Vec<Coord> {
        subject.groups.iter().zip(&self.rungs).map(|(g, &r)| ladder(g.kind)[r]).collect()
    }

    pub fn flavour(&self) -> Flavour {
        if self.hvt {
            Flavour::Hvt
        } else {
            Flavour::Standard
        }
    }

    /// Finds the rungs of a vector given in um; a width off the ladder is an error.
    pub fn from_widths(subject: &Subject, widths: &[Coord], hvt: bool) -> std::result::Result<Vector, String> {
        let mut rungs = Vec::new();
        for (group, &width) in subject.groups.iter().zip(widths) {
            let kind = if group.kind == Kind::N { "nfet" } else { "pfet" };
            let rung = ladder(group.kind)
                .iter()
                .position(|&w| w == width)
                .ok_or_else(|| format!("{} = {:.3} um is not on the {kind} ladder", group.name, to_um(width)))?;
            rungs.push(rung);
        }
        Ok(Vector { rungs, hvt })
    }

    pub fn sizes(&self, subject: &Subject) -> Sizes {
        let mut entries = BTreeMap::new();
        for (group, width) in subject.groups.iter().zip(self.widths(subject)) {
            let flavour = if group.kind == Kind::P { self.flavour() } else { Flavour::Standard };
            entries.insert(group.name.to_string(), Entry { kind: group.kind, width, flavour });
        }
        Sizes { entries }
    }

    /// Each group one rung up, then one rung down, in the subject's order,
    /// then the flip of the whole cell's pfet flavour. No move changes the
    /// footprint, and no single group changes flavour alone.
    pub fn neighbours(&self, subject: &Subject) -> Vec<Vector> {
        let mut out = Vec::new();
        for (i, group) in subject.groups.iter().enumerate() {
            let rung = self.rungs[i];
            if rung + 1 < ladder(group.kind).len() {
                let mut up = self.clone();
                up.rungs[i] += 1;
                out.push(up);
            }
            if rung > 0 {
                let mut down = self.clone();
                down.rungs[i] -= 1;
                out.push(down);
            }
        }
        out.push(Vector { rungs: self.rungs.clone(), hvt: !self.hvt });
        out
    }

    /// Short form for progress lines, such as 0.42/0.50/0.42/0.42 std
    pub fn label(&self, subject: &Subject) -> String {
        let widths: Vec<String> = self.widths(subject).iter().map(|&w| format!("{:.3}", to_um(w))).collect();
        format!("{} {}", widths.join("/"), if self.hvt { "hvt" } else { "std" })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;

    fn latch() -> Subject {
        Subject::of(&cells::find("gecas16__c2lat_1").unwrap()).unwrap()
    }

    fn xor() -> Subject {
        Subject::of(&cells::find("gecas16__c2xor2_1").unwrap()).unwrap()
    }

    #[test]
    fn ladders_end_on_the_widest_finger() {
        assert_eq!(NFET_LADDER, [420, 500, 600, 720, 860, 1000, 1200, 1325]);
        assert_eq!(PFET_LADDER, [420, 500, 600, 720, 860, 1000, 1200, 1440, 1720, 1960]);
        assert_eq!(*NFET_LADDER.last().unwrap(), Kind::N.max_width());
        assert_eq!(*PFET_LADDER.last().unwrap(), Kind::P.max_width());
        assert_eq!(NFET_LADDER[0], crate::cells::devices::WIDTH_MIN);
        assert_eq!(PFET_LADDER[0], crate::cells::devices::WIDTH_MIN);
    }

    #[test]
    fn top_rungs_are_accepted_and_one_grid_step_more_is_refused() {
        let spec = cells::find("gecas16__c2lat_1").unwrap();
        let path = Path::new("top.toml");
        let text = |p: f64, n: f64| {
            format!("[data_p]\nwidth = {p}\n[clock_p]\nwidth = {p}\n[clock_n]\nwidth = {n}\n[data_n]\nwidth = {n}\n")
        };
        Sizes::parse(&spec, path, &text(1.96, 1.325)).unwrap();
        let error = Sizes::parse(&spec, path, &text(1.965, 1.325)).unwrap_err().to_string();
        assert!(error.contains("does not fit the footprint"), "{error}");
        let error = Sizes::parse(&spec, path, &text(1.96, 1.33)).unwrap_err().to_string();
        assert!(error.contains("does not fit the footprint"), "{error}");
    }

    #[test]
    fn corner_set_is_exactly_the_loop_s_five() {
        let names: Vec<&str> = CORNERS.iter().map(|(name, _)| *name).collect();
        assert_eq!(
            names,
            ["tt_027C_1v80", "ss_125C_1v60", "fs_125C_1v95", "ff_125C_1v95", "fs_125C_1v60"],
            "the loop's corner list differs from the five it must hold"
        );
        let at = |name: &str| CORNERS.iter().find(|(n, _)| *n == name).unwrap().1.to_vec();
        assert_eq!(at("tt_027C_1v80"), [Figure::Delay, Figure::Energy], "the loop's corners: tt figures");
        assert_eq!(at("ss_125C_1v60"), [Figure::Delay, Figure::Energy], "the loop's corners: ss figures");
        assert_eq!(at("fs_125C_1v95"), [Figure::Fmin], "the loop's corners: fs retention");
        assert_eq!(at("ff_125C_1v95"), [Figure::Fmin], "the loop's corners: ff retention");
        assert_eq!(at("fs_125C_1v60"), [Figure::Contention], "the loop's corners: fs contention");

        let latch: Vec<&str> = latch().corners().iter().map(|(n, _)| *n).collect();
        assert_eq!(latch, ["tt_027C_1v80", "ss_125C_1v60", "fs_125C_1v95", "ff_125C_1v95"], "the loop's corners of the latch");
        let xor: Vec<&str> = xor().corners().iter().map(|(n, _)| *n).collect();
        assert_eq!(xor.len(), 5, "the loop's corners of the XOR: {xor:?}");
    }

    #[test]
    fn aggregation_takes_the_worst_corner_in_either_order() {
        let corner = |delay: f64, energy: f64, fmin: f64, contention: f64| {
            BTreeMap::from([
                (Figure::Delay, delay),
                (Figure::Energy, energy),
                (Figure::Fmin, fmin),
                (Figure::Contention, contention),
            ])
        };
        let low = corner(120.0, 8.0, 3.5, 0.12);
        let high = corner(310.0, 9.5, 21.0, 0.31);
        for (first, second) in [(&low, &high), (&high, &low)] {
            let figures: CornerFigures = BTreeMap::from([("a".to_string(), first.clone()), ("b".to_string(), second.clone())]);
            let got = worst(&figures);
            for figure in Figure::ALL {
                assert_eq!(got[&figure], high[&figure], "worst {} over two corners", figure.name());
            }
        }

        // A figure given at one corner only is its own worst
        let figures: CornerFigures = BTreeMap::from([
            ("a".to_string(), BTreeMap::from([(Figure::Fmin, 4.0)])),
            ("b".to_string(), BTreeMap::from([(Figure::Delay, 200.0)])),
        ]);
        assert_eq!(worst(&figures), BTreeMap::from([(Figure::Delay, 200.0), (Figure::Fmin, 4.0)]));
    }

    #[test]
    fn feasibility_at_and_just_past_each_limit() {
        let limits = Limits { delay_ps: 300.0, fmin_mhz: 20.0, contention_vdd: Some(0.30) };
        let at = BTreeMap::from([
            (Figure::Delay, 300.0),
            (Figure::Energy, 1e3),
            (Figure::Fmin, 20.0),
            (Figure::Contention, 0.30),
        ]);
        assert!(limits.feasible(&at));
        assert_eq!(limits.violation(&at), 0.0);
        for (figure, past) in [(Figure::Delay, 300.001), (Figure::Fmin, 20.0001), (Figure::Contention, 0.30001)] {
            let mut worst = at.clone();
            worst.insert(figure, past);
            assert!(!limits.feasible(&worst), "{} = {past} passed", figure.name());
            assert!(limits.violation(&worst) > 0.0, "{} = {past} gave no violation", figure.name());
        }

        // Relative violations add up
        let worst = BTreeMap::from([(Figure::Delay, 450.0), (Figure::Fmin, 30.0), (Figure::Contention, 0.15)]);
        assert!((limits.violation(&worst) - 1.0).abs() < 1e-12);
    }

    #[test]
    fn limits_come_from_the_locked_file_by_figure_name() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/gecas.limits.toml");
        let latch = Limits::read(&path, &latch()).unwrap();
        assert_eq!(latch, Limits { delay_ps: 300.0, fmin_mhz: 20.0, contention_vdd: None });
        let xor = Limits::read(&path, &xor()).unwrap();
        assert_eq!(xor, Limits { delay_ps: 450.0, fmin_mhz: 20.0, contention_vdd: Some(0.30) });
    }

    #[test]
    fn a_missing_limit_row_stops_with_its_name() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/size/limits_no_xor_contention.toml");
        let error = Limits::read(&path, &xor()).unwrap_err().to_string();
        assert!(error.contains("limits_no_xor_contention.toml"), "{error}");
        assert!(error.contains("dcvs.c2xor2_1_contention_vdd"), "{error}");
        let error = Limits::parse(Path::new("x.toml"), "[[spec]\n", &latch()).unwrap_err().to_string();
        assert!(error.contains("x.toml: not valid TOML"), "{error}");
        let error = Limits::parse(Path::new("x.toml"), "[[spec]]\nfigure = \"sizing.c2lat_1_delay_ps\"\nmax = \"300\"\n", &latch())
            .unwrap_err()
            .to_string();
        assert!(error.contains("no numeric max"), "{error}");
    }

    #[test]
    fn neighbours_move_one_group_one_rung_or_flip_the_cell() {
        let subject = latch();
        let start = Vector::uniform(&subject);
        let next = start.neighbours(&subject);
        assert_eq!(next.len(), 5);
        assert_eq!(next[0].rungs, [1, 0, 0, 0]);
        assert_eq!(next[4], Vector { rungs: vec![0; 4], hvt: true });

        let top = Vector { rungs: vec![9, 9, 7, 7], hvt: true };
        let next = top.neighbours(&subject);
        assert_eq!(next.len(), 5);
        assert!(next.iter().all(|v| v.rungs.iter().zip(&top.rungs).filter(|(a, b)| a != b).count() <= 1));

        let sizes = top.sizes(&subject);
        assert!(sizes.all_hvt());
        assert_eq!(sizes.width("data_p"), 1960);
        assert_eq!(sizes.width("data_n"), 1325);
        assert_eq!(Vector::from_widths(&subject, &top.widths(&subject), true).unwrap(), top);
        assert!(Vector::from_widths(&subject, &[430, 420, 420, 420], false).unwrap_err().contains("pfet ladder"));
    }
}
