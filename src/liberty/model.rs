// Liberty contents in SI units

/// A lookup table; a one-axis table has an empty index_2
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Rows along index_1
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TimingKind {
    Combinational(Sense),
    /// rising_edge or falling_edge of the related pin
    Edge { rising: bool },
    Setup { rising: bool },
    Hold { rising: bool },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related: String,
    pub kind: TimingKind,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

impl Timing {
    pub fn new(related: &str, kind: TimingKind, when: Option<String>) -> Timing {
        Timing {
            related: related.to_string(),
            kind,
            when,
            cell_rise: None,
            rise_transition: None,
            cell_fall: None,
            fall_transition: None,
            rise_constraint: None,
            fall_constraint: None,
        }
    }
}

/// Internal energy of one pin's edges, in joules
#[derive(Clone, Debug, PartialEq)]
pub struct Power {
    pub related: Option<String>,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub output: bool,
    pub clock: bool,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub function: Option<String>,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub power: Vec<Power>,
}

/// The latch group of a clocked cell
#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub enable: String,
    pub data_in: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub footprint: String,
    pub area: f64,
    /// Leakage in watts, by Liberty's when; a cell without inputs has
    /// one state with an empty when
    pub leakage: Vec<(String, f64)>,
    pub latch: Option<Latch>,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub corner: super::spice::Corner,
    pub delay_slews: Vec<f64>,
    pub delay_loads: Vec<f64>,
    pub constraint_slews: Vec<f64>,
    pub cells: Vec<Cell>,
}
