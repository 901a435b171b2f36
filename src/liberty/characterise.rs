// Trials and measures of one cell at one corner

use std::collections::BTreeMap;

use super::logic::{Kind, Logic};
use super::model::{Cell, Pin, Power, Sense, Table, Timing, TimingKind};
use super::spice::{ramp, Corner, Step, Trial};
use super::wave::{output_edge, Waves, THRESHOLDS};
use crate::error::{Error, Result};

pub const DELAY_SLEWS: [f64; 5] = [20e-12, 50e-12, 150e-12, 300e-12, 600e-12];
pub const DELAY_LOADS: [f64; 5] = [0.5e-15, 2e-15, 5e-15, 10e-15, 40e-15];
pub const CONSTRAINT_SLEWS: [f64; 3] = [20e-12, 150e-12, 600e-12];

/// Slew of the edges that only lead up to a measurement
const QUICK: f64 = 50e-12;
/// Load of the constraint and quiet trials, the tables' least
const LIGHT: f64 = 0.5e-15;
const START: f64 = 0.1e-9;
/// Time between the edges that set up a state
/// Time between the edges that set up a quiet trial
const SETTLE_STEP: f64 = 1e-9;
/// Least time that a held state stands before the clock opens the cell
const LEAST_HOLD: f64 = 2e-9;
/// Setup is where the data-to-output delay has grown by this share
pub const PUSH_OUT: f64 = 0.10;
/// Hold is where a held output moves by this share of the swing more
/// than it does when the data moves long after the clock
pub const DISTURBANCE: f64 = 0.10;
/// A stored output must end this close to its rail, as a share of the
/// swing; a tiny load lets the closing clock edge lift it a little
const ENDS_WITHIN: f64 = 0.3;
/// Gap of the reference runs of a constraint search
const FAR: f64 = 2e-9;
/// Gaps of a search's first round, from data well before the closing
/// edge to well after it
const FIRST_GAPS: [f64; 7] = [-0.8e-9, -0.4e-9, -0.1e-9, 0.1e-9, 0.3e-9, 0.6e-9, 1.2e-9];
/// Gaps of each later round, spread inside the bracket
const LATER_GAPS: usize = 4;
pub const ROUNDS: usize = 3;

/// Time for an output to settle after its input edge, long enough that
/// the standing current at the end is leakage alone
fn settle(load: f64) -> f64 {
    2e-9 + load * 5e5
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Family {
    Data(usize),
    Clock,
}

/// One trial that makes the outputs switch
#[derive(Clone, Debug)]
pub struct Case {
    pub family: Family,
    pub slew: usize,
    pub load: usize,
    /// Data vectors before and after the measured event
    pub before: Vec<bool>,
    pub after: Vec<bool>,
    pub event: f64,
    pub trial: Trial,
}

/// What one case measured
#[derive(Clone, Debug)]
pub struct Measured {
    /// (output, rising, delay, slew)
    pub edges: Vec<(usize, bool, f64, f64)>,
    /// Internal energy of each switching output's edge
    pub energy: f64,
    /// (input, rising, farads)
    pub capacitance: Vec<(usize, bool, f64)>,
}

fn clock_pins(logic: &Logic) -> Vec<usize> {
    logic.pins_of(&logic.clock)
}

/// Data vectors one pair away from a vector, or, where none gives the
/// other output, the nearest that do
fn nearest_ways(logic: &Logic, after: &[bool]) -> Vec<Vec<bool>> {
    let others: Vec<Vec<bool>> = logic.data_vectors().into_iter().filter(|b| logic.outputs_for(b) != logic.outputs_for(after)).collect();
    let distance = |b: &Vec<bool>| b.iter().zip(after).filter(|(x, y)| x != y).count();
    let least = others.iter().map(distance).min().unwrap_or(0);
    others.into_iter().filter(|b| distance(b) == least).collect()
}

/// How long each vector stands before the next, for each load of the
/// table: four delays and five slews of the slowest arc at the least
/// slew, and no less than 2 ns. A held output drifts while it floats, so
/// the clock arcs depend on this time.
pub fn hold_times(gathered: &Gathered) -> [f64; 5] {
    let mut found = [LEAST_HOLD; 5];
    for grid in gathered.arcs.values() {
        for (j, slot) in found.iter_mut().enumerate() {
            if let Some((delay, slew, _)) = grid[0][j] {
                *slot = slot.max(4.0 * delay + 5.0 * slew);
            }
        }
    }
    found
}

/// The slew of edges that only set up a state
fn quick(hold: f64) -> f64 {
    QUICK.max(hold / 200.0)
}

/// Every trial of a delay family over the table's grid. A clock arc
/// closes the cell, moves the data one pair at a time, and opens it
/// again, each after the hold time of its load.
pub fn delay_cases(logic: &Logic, family: Family, holds: &[f64; 5]) -> Vec<Case> {
    let mut cases = Vec::new();
    let vectors = logic.data_vectors();
    for (i, &slew) in DELAY_SLEWS.iter().enumerate() {
        for (j, &load) in DELAY_LOADS.iter().enumerate() {
            let half = ramp(slew) / 2.0;
            match family {
                Family::Data(p) => {
                    for after in &vectors {
                        let mut before = after.clone();
                        before[p] = !after[p];
                        if logic.outputs_for(&before) == logic.outputs_for(after) {
                            continue;
                        }
                        let event = START + half + 20e-12;
                        let trial = Trial {
                            start: logic.levels(&before, false),
                            steps: vec![Step { pins: logic.pins_of(&logic.data[p]), at: event, slew }],
                            load,
                            from: event - half - 10e-12,
                            end: event + half + settle(load),
                        };
                        cases.push(Case { family, slew: i, load: j, before, after: after.clone(), event, trial });
                    }
                }
                Family::Clock => {
                    let hold = holds[j];
                    let edge = quick(hold);
                    for after in &vectors {
                        for before in nearest_ways(logic, after) {
                            let close = START + ramp(edge) / 2.0 + 20e-12;
                            let mut steps = vec![Step { pins: clock_pins(logic), at: close, slew: edge }];
                            let mut at = close;
                            for (k, pair) in logic.data.iter().enumerate() {
                                if before[k] != after[k] {
                                    at += hold;
                                    steps.push(Step { pins: logic.pins_of(pair), at, slew: edge });
                                }
                            }
                            let event = at + hold + 2.0 * half;
                            steps.push(Step { pins: clock_pins(logic), at: event, slew });
                            let trial = Trial {
                                start: logic.levels(&before, false),
                                steps,
                                load,
                                from: event - half - 10e-12,
                                end: event + half + settle(load),
                            };
                            cases.push(Case { family, slew: i, load: j, before: before.clone(), after: after.clone(), event, trial });
                        }
                    }
                }
            }
        }
    }
    cases
}

/// Supply energy over a window, less the standing current at the end
fn supply_energy(waves: &Waves, vdd: f64, from: f64, to: f64) -> Result<f64> {
    let mut joules = 0.0;
    for supply in ["i(vvpwr)", "i(vvpb)"] {
        joules -= vdd * waves.charge(supply, from, to)?;
    }
    Ok(joules)
}

pub fn measure_case(logic: &Logic, corner: &Corner, case: &Case, waves: &Waves) -> Result<Measured> {
    let vdd = corner.vdd;
    let before = logic.outputs_for(&case.before);
    let after = logic.outputs_for(&case.after);
    let mut edges = Vec::new();
    let mut rising_loads = 0.0;
    for (o, output) in logic.outputs.iter().enumerate() {
        if before[o] == after[o] {
            continue;
        }
        let name = format!("v({})", output.to_lowercase());
        let edge = output_edge(waves, &name, after[o], case.trial.from, case.event, vdd, THRESHOLDS)?;
        let last = waves.last(&name)?;
        if (last - if after[o] { vdd } else { 0.0 }).abs() > 0.01 * vdd {
            return Err(Error::new(format!("{output} has not settled by the end of the run ({last:.3} V)")));
        }
        edges.push((o, after[o], edge.delay, edge.slew));
        if after[o] {
            rising_loads += case.trial.load;
        }
    }
    let total = supply_energy(waves, vdd, case.trial.from, case.trial.end)?;
    let energy = (total - rising_loads * vdd * vdd) / edges.len().max(1) as f64;
    let mut capacitance = Vec::new();
    let moved = &case.trial.steps.last().expect("a case has its event").pins;
    for &pin in moved {
        let charge = waves.charge(&format!("i(v{})", logic.inputs[pin].to_lowercase()), case.trial.from, case.trial.end)?;
        let rising = !case.trial.start[pin] ^ (case.trial.steps.iter().filter(|s| s.pins.contains(&pin)).count() % 2 == 0);
        capacitance.push((pin, rising, charge.abs() / vdd));
    }
    Ok(Measured { edges, energy, capacitance })
}

/// Trials whose outputs do not switch, one set per slew: the clock
/// closing and opening again, and each data pair rising and falling
/// while the cell holds
pub struct Quiet {
    pub slew: usize,
    /// None for the clock
    pub pair: Option<usize>,
    /// Data levels throughout
    pub data: Vec<bool>,
    pub trial: Trial,
    /// Energy windows of the rising and the falling edge of the true pin
    pub windows: [(f64, f64); 2],
}

/// The data vector in which a pair moves the output when the cell is open
fn sensitive(logic: &Logic, pair: usize) -> Vec<bool> {
    let side = matches!(logic.kind, Kind::Nand);
    (0..logic.data.len()).map(|k| if k == pair { false } else { side }).collect()
}

pub fn quiet_trials(logic: &Logic) -> Vec<Quiet> {
    let mut found = Vec::new();
    for (i, &slew) in DELAY_SLEWS.iter().enumerate() {
        let half = ramp(slew) / 2.0;
        let data = vec![false; logic.data.len()];
        let close = START + half + 20e-12;
        let open = close + 1.5e-9;
        let end = open + 1.5e-9;
        found.push(Quiet {
            slew: i,
            pair: None,
            data: data.clone(),
            trial: Trial {
                start: logic.levels(&data, false),
                steps: vec![Step { pins: clock_pins(logic), at: close, slew }, Step { pins: clock_pins(logic), at: open, slew }],
                load: LIGHT,
                from: close - half - 10e-12,
                end,
            },
            windows: [(close - half - 10e-12, open - half - 10e-12), (open - half - 10e-12, end)],
        });
        for (p, pair) in logic.data.iter().enumerate() {
            let data = sensitive(logic, p);
            let close = START + ramp(QUICK) / 2.0 + 20e-12;
            let rise = close + SETTLE_STEP + half;
            let fall = rise + 1.5e-9;
            let end = fall + 1.5e-9;
            found.push(Quiet {
                slew: i,
                pair: Some(p),
                data: data.clone(),
                trial: Trial {
                    start: logic.levels(&data, false),
                    steps: vec![
                        Step { pins: clock_pins(logic), at: close, slew: QUICK },
                        Step { pins: logic.pins_of(pair), at: rise, slew },
                        Step { pins: logic.pins_of(pair), at: fall, slew },
                    ],
                    load: LIGHT,
                    from: rise - half - 10e-12,
                    end,
                },
                windows: [(rise - half - 10e-12, fall - half - 10e-12), (fall - half - 10e-12, end)],
            });
        }
    }
    found
}

/// Energies of a quiet trial's two edges, and the capacitance of each
/// moved pin as (input, rising, farads)
pub fn measure_quiet(logic: &Logic, corner: &Corner, quiet: &Quiet, waves: &Waves) -> Result<([f64; 2], Vec<(usize, bool, f64)>)> {
    let vdd = corner.vdd;
    let held = logic.outputs_for(&quiet.data);
    for (o, output) in logic.outputs.iter().enumerate() {
        let (low, high) = waves.range(&format!("v({})", output.to_lowercase()), quiet.trial.from)?;
        let away = if held[o] { vdd - low } else { high };
        if away > 0.5 * vdd {
            return Err(Error::new(format!("{output} moves by {away:.3} V in a run where it should hold")));
        }
    }
    let mut energies = [0.0; 2];
    let mut capacitance = Vec::new();
    let pins = match quiet.pair {
        None => clock_pins(logic),
        Some(p) => logic.pins_of(&logic.data[p]),
    };
    for (k, (from, to)) in quiet.windows.iter().enumerate() {
        energies[k] = supply_energy(waves, vdd, *from, *to)?;
        for &pin in &pins {
            let charge = waves.charge(&format!("i(v{})", logic.inputs[pin].to_lowercase()), *from, *to)?;
            let rising = (k == 0) != quiet.trial.start[pin];
            capacitance.push((pin, rising, charge.abs() / vdd));
        }
    }
    Ok((energies, capacitance))
}

/// Leakage states: their when, input levels and the outputs' levels
pub fn leakage_states(logic: &Logic) -> Vec<(String, Vec<bool>, Vec<bool>)> {
    let open = |data: &[bool]| {
        let when = format!("!C&{}", logic.when(data, None));
        (when, logic.levels(data, false), logic.outputs_for(data))
    };
    match logic.kind {
        Kind::Inverter => {
            let closed = (format!("C&{}", logic.when(&[false], None)), logic.levels(&[false], true), logic.outputs_for(&[false]));
            vec![open(&[false]), open(&[true]), closed]
        }
        _ => vec![open(&[false, false]), open(&[true, false]), open(&[true, true])],
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Constraint {
    Setup,
    Hold,
}

/// A bracketed search for one constraint point in one side state
#[derive(Clone, Debug)]
pub struct Search {
    pub pair: usize,
    pub kind: Constraint,
    pub rising: bool,
    pub clock_slew: usize,
    pub data_slew: usize,
    pub before: Vec<bool>,
    pub after: Vec<bool>,
    /// Far delay (setup) or far movement (hold) of each output
    pub reference: Vec<f64>,
    /// Largest failing and least passing gap, with their measures
    pub fail: Option<(f64, f64)>,
    pub pass: Option<(f64, f64)>,
}

pub fn searches(logic: &Logic, pair: usize, kind: Constraint, rising: bool) -> Vec<Search> {
    let mut found = Vec::new();
    for clock_slew in 0..CONSTRAINT_SLEWS.len() {
        for data_slew in 0..CONSTRAINT_SLEWS.len() {
            for before in logic.data_vectors().into_iter().filter(|v| v[pair] != rising) {
                let mut after = before.clone();
                after[pair] = rising;
                if logic.outputs_for(&before) == logic.outputs_for(&after) {
                    continue;
                }
                found.push(Search {
                    pair,
                    kind,
                    rising,
                    clock_slew,
                    data_slew,
                    before,
                    after,
                    reference: Vec::new(),
                    fail: None,
                    pass: None,
                });
            }
        }
    }
    found
}

impl Search {
    /// A trial with the data edge `gap` before (setup) or after (hold)
    /// the closing clock edge; returns it with the data and clock times
    pub fn trial(&self, logic: &Logic, gap: f64) -> (Trial, f64, f64) {
        let (data_slew, clock_slew) = (CONSTRAINT_SLEWS[self.data_slew], CONSTRAINT_SLEWS[self.clock_slew]);
        let half = ramp(data_slew).max(ramp(clock_slew)) / 2.0;
        let first = START + half + 20e-12 + (-gap).max(0.0);
        let (data, clock) = match self.kind {
            Constraint::Setup => (first, first + gap),
            Constraint::Hold => (first + gap, first),
        };
        let trial = Trial {
            start: logic.levels(&self.before, false),
            steps: vec![
                Step { pins: logic.pins_of(&logic.data[self.pair]), at: data, slew: data_slew },
                Step { pins: clock_pins(logic), at: clock, slew: clock_slew },
            ],
            load: LIGHT,
            from: data.min(clock) - half - 10e-12,
            end: data.max(clock) + half + settle(LIGHT),
        };
        (trial, data, clock)
    }

    /// Per output: the delay from the data edge (setup), or the largest
    /// movement of the held level as a share of the swing (hold); None
    /// where the output ends at the wrong level
    fn outcome(&self, logic: &Logic, vdd: f64, waves: &Waves, data: f64, from: f64) -> Result<Vec<Option<f64>>> {
        let held = logic.outputs_for(&self.before);
        let target = logic.outputs_for(&self.after);
        let mut found = Vec::new();
        for (o, output) in logic.outputs.iter().enumerate() {
            let name = format!("v({})", output.to_lowercase());
            let last = waves.last(&name)?;
            let rail = |high: bool| if high { vdd } else { 0.0 };
            match self.kind {
                Constraint::Setup => {
                    if (last - rail(target[o])).abs() > ENDS_WITHIN * vdd {
                        found.push(None);
                        continue;
                    }
                    let crossings = waves.crossings(&name, THRESHOLDS.delay * vdd, target[o], from)?;
                    found.push(crossings.last().map(|t| t - data));
                }
                Constraint::Hold => {
                    if (last - rail(held[o])).abs() > ENDS_WITHIN * vdd {
                        found.push(None);
                        continue;
                    }
                    let (low, high) = waves.range(&name, from)?;
                    found.push(Some(if held[o] { vdd - low } else { high } / vdd));
                }
            }
        }
        Ok(found)
    }

    /// How far a run lies past the criterion: 0 at the limit, infinite
    /// where the output ends wrong
    pub fn measure(&self, logic: &Logic, vdd: f64, waves: &Waves, data: f64, from: f64) -> Result<f64> {
        let outcome = self.outcome(logic, vdd, waves, data, from)?;
        let mut worst = f64::NEG_INFINITY;
        for (o, value) in outcome.iter().enumerate() {
            let Some(value) = value else {
                return Ok(f64::INFINITY);
            };
            let beyond = match self.kind {
                Constraint::Setup => value / self.reference[o] - 1.0 - PUSH_OUT,
                Constraint::Hold => value - self.reference[o] - DISTURBANCE,
            };
            worst = worst.max(beyond);
        }
        Ok(worst)
    }

    /// Sets the reference from the run with the data far from the clock
    pub fn set_reference(&mut self, logic: &Logic, vdd: f64, waves: &Waves, data: f64, from: f64) -> Result<()> {
        let outcome = self.outcome(logic, vdd, waves, data, from)?;
        self.reference = outcome
            .into_iter()
            .zip(&logic.outputs)
            .map(|(value, output)| {
                value.filter(|v| *v > 0.0 || self.kind == Constraint::Hold).ok_or_else(|| {
                    Error::new(format!("{output} ends at the wrong level with the data {:.1} ns from the clock", FAR * 1e9))
                })
            })
            .collect::<Result<_>>()?;
        Ok(())
    }

    /// Gaps to run in a round; the first round's begins with the far one
    pub fn gaps(&self, round: usize) -> Vec<f64> {
        if round == 0 {
            return std::iter::once(FAR).chain(FIRST_GAPS).collect();
        }
        let (Some((low, _)), Some((high, _))) = (self.fail, self.pass) else {
            return Vec::new();
        };
        (1..=LATER_GAPS).map(|k| low + (high - low) * k as f64 / (LATER_GAPS + 1) as f64).collect()
    }

    /// Narrows the bracket with a round's (gap, measure) pairs. A gap
    /// passes when its measure is at most zero, and the bracket's pass
    /// is the least gap above which every run passed.
    pub fn update(&mut self, runs: &[(f64, f64)]) -> Result<()> {
        let mut all: Vec<(f64, f64)> = runs.to_vec();
        all.extend(self.fail);
        all.extend(self.pass);
        all.sort_by(|a, b| a.0.total_cmp(&b.0));
        let first_fail_from_top = all.iter().rposition(|(_, m)| *m > 0.0);
        match first_fail_from_top {
            None => {
                return Err(Error::new(format!(
                    "the cell still works with the data {:.2} ns from the clock, so the search range holds no limit",
                    all[0].0 * 1e9
                )))
            }
            Some(k) if k + 1 == all.len() => {
                return Err(Error::new(format!("the cell fails even with the data {:.2} ns from the clock", all[k].0 * 1e9)))
            }
            Some(k) => {
                self.fail = Some(all[k]);
                self.pass = Some(all[k + 1]);
            }
        }
        Ok(())
    }

    /// The limit, interpolated on the measure inside the bracket
    pub fn limit(&self) -> Result<f64> {
        let (Some((low, over)), Some((high, under))) = (self.fail, self.pass) else {
            return Err(Error::new("the search has no bracket"));
        };
        if !over.is_finite() || over <= under {
            return Ok(high);
        }
        Ok(low + (high - low) * over / (over - under))
    }
}

/// Leakage of each state from an operating point: every source's power
pub fn leakage_names(logic: &Logic, ports: &[&str], states: usize) -> Vec<String> {
    let mut names = Vec::new();
    for k in 0..states {
        for port in ports.iter().filter(|p| matches!(**p, "VGND" | "VNB" | "VPB" | "VPWR")) {
            names.push(format!("i(v{}_{k})", port.to_lowercase()));
        }
        for input in &logic.inputs {
            names.push(format!("i(v{}_{k})", input.to_lowercase()));
        }
        for output in &logic.outputs {
            names.push(format!("v({}_{k})", output.to_lowercase()));
        }
    }
    names
}

pub fn leakage_watts(logic: &Logic, ports: &[&str], corner: &Corner, states: &[(String, Vec<bool>, Vec<bool>)], values: &[f64]) -> Result<Vec<(String, f64)>> {
    let supplies: Vec<&str> = ports.iter().copied().filter(|p| matches!(*p, "VGND" | "VNB" | "VPB" | "VPWR")).collect();
    let per_state = supplies.len() + logic.inputs.len() + logic.outputs.len();
    if values.len() != per_state * states.len() {
        return Err(Error::new(format!("{} operating-point values for {} states", values.len(), states.len())));
    }
    let mut found = Vec::new();
    for (k, (when, inputs, outputs)) in states.iter().enumerate() {
        let row = &values[k * per_state..(k + 1) * per_state];
        let mut watts = 0.0;
        for (supply, amperes) in supplies.iter().zip(row) {
            let volts = if matches!(*supply, "VPB" | "VPWR") { corner.vdd } else { 0.0 };
            watts -= volts * amperes;
        }
        for (level, amperes) in inputs.iter().zip(&row[supplies.len()..]) {
            watts -= if *level { corner.vdd } else { 0.0 } * amperes;
        }
        for ((output, level), volts) in logic.outputs.iter().zip(outputs).zip(&row[supplies.len() + logic.inputs.len()..]) {
            let rail = if *level { corner.vdd } else { 0.0 };
            if (volts - rail).abs() > 0.1 * corner.vdd && !when.starts_with("C&") {
                return Err(Error::new(format!("{output} sits at {volts:.3} V in state {when}, not at its level")));
            }
        }
        if !(0.0..1e-3).contains(&watts) {
            return Err(Error::new(format!("leakage of state {when} is {watts:.3e} W")));
        }
        found.push((when.clone(), watts));
    }
    Ok(found)
}

/// Results of a cell at a corner, gathered as its sessions finish
#[derive(Default)]
pub struct Gathered {
    /// (family, output, rising, when) -> grid of (delay, slew, energy)
    pub arcs: BTreeMap<(Family, usize, bool, Option<String>), Vec<Vec<Option<(f64, f64, f64)>>>>,
    /// (family, output, rising) -> grid of (delay, energy) for the power tables
    pub energy: BTreeMap<(Family, usize, bool), Vec<Vec<Option<(f64, f64)>>>>,
    /// (input, rising) -> capacitances seen
    pub capacitance: BTreeMap<(usize, bool), Vec<f64>>,
    /// (pair or clock, slew) -> quiet energies of the true pin's rise and fall
    pub quiet: BTreeMap<(Option<usize>, usize), [f64; 2]>,
    pub leakage: Vec<(String, f64)>,
    /// (pair, kind, data rising) -> grid of limits over side states
    pub constraints: BTreeMap<(usize, Constraint, bool), Vec<Vec<Option<f64>>>>,
}

fn empty<T: Clone>(rows: usize, columns: usize) -> Vec<Vec<Option<T>>> {
    vec![vec![None; columns]; rows]
}

impl Gathered {
    pub fn add_case(&mut self, logic: &Logic, case: &Case, measured: &Measured) {
        for &(o, rising, delay, slew) in &measured.edges {
            let when = match (case.family, logic.kind) {
                (Family::Data(p), Kind::Xor) => Some(logic.when(&case.after, Some(p))),
                _ => None,
            };
            let grid = self.arcs.entry((case.family, o, rising, when)).or_insert_with(|| empty(5, 5));
            let slot = &mut grid[case.slew][case.load];
            if slot.is_none_or(|(old, _, _)| delay > old) {
                *slot = Some((delay, slew, measured.energy));
            }
            let grid = self.energy.entry((case.family, o, rising)).or_insert_with(|| empty(5, 5));
            let slot = &mut grid[case.slew][case.load];
            if slot.is_none_or(|(old, _)| delay > old) {
                *slot = Some((delay, measured.energy));
            }
        }
        if DELAY_SLEWS[case.slew] == QUICK && case.load == 0 {
            for &(pin, rising, farads) in &measured.capacitance {
                self.capacitance.entry((pin, rising)).or_default().push(farads);
            }
        }
    }

    pub fn add_quiet(&mut self, quiet: &Quiet, energies: [f64; 2], capacitance: &[(usize, bool, f64)]) {
        self.quiet.insert((quiet.pair, quiet.slew), energies);
        if DELAY_SLEWS[quiet.slew] == QUICK {
            for &(pin, rising, farads) in capacitance {
                self.capacitance.entry((pin, rising)).or_default().push(farads);
            }
        }
    }

    pub fn add_limit(&mut self, search: &Search, limit: f64) {
        let grid = self.constraints.entry((search.pair, search.kind, search.rising)).or_insert_with(|| empty(3, 3));
        let slot = &mut grid[search.clock_slew][search.data_slew];
        if slot.is_none_or(|old| limit > old) {
            *slot = Some(limit);
        }
    }
}

fn full<T: Copy>(grid: &[Vec<Option<T>>], what: &str) -> Result<Vec<Vec<T>>> {
    grid.iter()
        .map(|row| row.iter().map(|v| v.ok_or_else(|| Error::new(format!("{what} has a point that was not measured")))).collect())
        .collect()
}

fn delay_table(values: Vec<Vec<f64>>) -> Table {
    Table { index_1: DELAY_SLEWS.to_vec(), index_2: DELAY_LOADS.to_vec(), values }
}

fn input_table(values: Vec<f64>) -> Table {
    Table { index_1: DELAY_SLEWS.to_vec(), index_2: Vec::new(), values: vec![values] }
}

fn family_pin(logic: &Logic, family: Family) -> &'static str {
    match family {
        Family::Data(p) => logic.data[p].pin,
        Family::Clock => logic.clock.pin,
    }
}

/// Assembles the Liberty cell from what was gathered
pub fn assemble(logic: &Logic, gathered: &Gathered, area: f64, footprint: &str) -> Result<Cell> {
    let name = &logic.cell;
    let mut pins = Vec::new();

    // Inputs with capacitance, internal energy and constraints
    for (index, input) in logic.inputs.iter().enumerate() {
        let caps = |rising: bool| -> Result<f64> {
            let seen = gathered.capacitance.get(&(index, rising)).filter(|v| !v.is_empty()).ok_or_else(|| {
                Error::new(format!("{name}: no capacitance of {input} was measured"))
            })?;
            Ok(seen.iter().sum::<f64>() / seen.len() as f64)
        };
        let clock = logic.clock.pin == *input || logic.clock.complement == Some(input);
        let pair = logic.data.iter().position(|p| p.pin == *input || p.complement == Some(input));
        let complement = !clock && pair.is_some_and(|p| logic.data[p].complement == Some(input)) || logic.clock.complement == Some(input);
        let key = if clock { None } else { pair };
        let shares = if clock || pair.is_some_and(|p| logic.data[p].complement.is_some()) { 2.0 } else { 1.0 };
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for slew in 0..DELAY_SLEWS.len() {
            let energies = gathered.quiet.get(&(key, slew)).ok_or_else(|| Error::new(format!("{name}: no quiet energy of {input}")))?;
            let (up, down) = if complement { (energies[1], energies[0]) } else { (energies[0], energies[1]) };
            rise.push(up / shares);
            fall.push(down / shares);
        }
        let mut timing = Vec::new();
        if let Some(p) = pair {
            for (kind, constraint) in [(Constraint::Setup, true), (Constraint::Hold, false)] {
                let table = |rising: bool| -> Result<Table> {
                    let grid = gathered
                        .constraints
                        .get(&(p, kind, rising ^ complement))
                        .ok_or_else(|| Error::new(format!("{name}: no {kind:?} of {input} was found")))?;
                    Ok(Table {
                        index_1: CONSTRAINT_SLEWS.to_vec(),
                        index_2: CONSTRAINT_SLEWS.to_vec(),
                        values: full(grid, &format!("{name} {kind:?} of {input}"))?,
                    })
                };
                for (related, rising) in [(logic.clock.pin, true), (logic.clock.complement.expect("the clock has its complement"), false)] {
                    let timing_kind = if constraint { TimingKind::Setup { rising } } else { TimingKind::Hold { rising } };
                    let mut arc = Timing::new(related, timing_kind, None);
                    arc.rise_constraint = Some(table(true)?);
                    arc.fall_constraint = Some(table(false)?);
                    timing.push(arc);
                }
            }
        }
        pins.push(Pin {
            name: input.to_string(),
            output: false,
            clock,
            rise_capacitance: caps(true)?,
            fall_capacitance: caps(false)?,
            function: None,
            max_capacitance: None,
            timing,
            power: vec![Power { related: None, rise: input_table(rise), fall: input_table(fall) }],
        });
    }

    // Outputs with delay, slew and internal energy
    for (o, output) in logic.outputs.iter().enumerate() {
        let mut timing = Vec::new();
        let mut groups: BTreeMap<(Family, Option<String>), [Option<&Vec<Vec<Option<(f64, f64, f64)>>>>; 2]> = BTreeMap::new();
        for ((family, out, rising, when), grid) in &gathered.arcs {
            if *out == o {
                groups.entry((*family, when.clone())).or_default()[*rising as usize] = Some(grid);
            }
        }
        for ((family, when), [fall, rise]) in &groups {
            let what = format!("{name} {} to {output}", family_pin(logic, *family));
            let (Some(rise), Some(fall)) = (rise, fall) else {
                return Err(Error::new(format!("{what}: only one output edge was seen")));
            };
            let rise = full(rise, &what)?;
            let fall = full(fall, &what)?;
            let pick = |grid: &Vec<Vec<(f64, f64, f64)>>, slew: bool| {
                grid.iter().map(|row| row.iter().map(|v| if slew { v.1 } else { v.0 }).collect()).collect()
            };
            let tables = |arc: &mut Timing| {
                arc.cell_rise = Some(delay_table(pick(&rise, false)));
                arc.rise_transition = Some(delay_table(pick(&rise, true)));
                arc.cell_fall = Some(delay_table(pick(&fall, false)));
                arc.fall_transition = Some(delay_table(pick(&fall, true)));
            };
            match family {
                Family::Data(p) => {
                    let sense = data_sense(logic, *p, o, when.as_deref())?;
                    let pair = logic.data[*p];
                    let mut arc = Timing::new(pair.pin, TimingKind::Combinational(sense), when.clone());
                    tables(&mut arc);
                    timing.push(arc);
                    if let Some(other) = pair.complement {
                        let flipped = if sense == Sense::Positive { Sense::Negative } else { Sense::Positive };
                        let mut arc = Timing::new(other, TimingKind::Combinational(flipped), when.clone());
                        tables(&mut arc);
                        timing.push(arc);
                    }
                }
                Family::Clock => {
                    for (related, rising) in [(logic.clock.pin, false), (logic.clock.complement.expect("the clock has its complement"), true)] {
                        let mut arc = Timing::new(related, TimingKind::Edge { rising }, None);
                        tables(&mut arc);
                        timing.push(arc);
                    }
                }
            }
        }
        let mut power = Vec::new();
        let families: Vec<Family> = logic.data.iter().enumerate().map(|(p, _)| Family::Data(p)).chain([Family::Clock]).collect();
        for family in families {
            let what = format!("{name} energy of {output} from {}", family_pin(logic, family));
            let grid = |rising: bool| -> Result<Table> {
                let found = gathered.energy.get(&(family, o, rising)).ok_or_else(|| Error::new(format!("{what}: not measured")))?;
                Ok(delay_table(full(found, &what)?.into_iter().map(|row| row.into_iter().map(|v| v.1).collect()).collect()))
            };
            power.push(Power { related: Some(family_pin(logic, family).to_string()), rise: grid(true)?, fall: grid(false)? });
        }
        let function = if o == 0 { "IQ" } else { "IQN" };
        pins.push(Pin {
            name: output.to_string(),
            output: true,
            clock: false,
            rise_capacitance: 0.0,
            fall_capacitance: 0.0,
            function: Some(function.to_string()),
            max_capacitance: Some(*DELAY_LOADS.last().expect("loads are listed")),
            timing,
            power,
        });
    }
    if gathered.leakage.len() != 3 {
        return Err(Error::new(format!("{name}: {} leakage states, expected 3", gathered.leakage.len())));
    }
    Ok(Cell {
        name: name.clone(),
        footprint: footprint.to_string(),
        area,
        leakage: gathered.leakage.clone(),
        enable: format!("!{}", logic.clock.pin),
        data_in: logic.data_in.to_string(),
        pins,
    })
}

/// The sense of a data arc from the function: does the output rise with
/// the pin in the given side state
fn data_sense(logic: &Logic, pair: usize, output: usize, when: Option<&str>) -> Result<Sense> {
    let mut senses = Vec::new();
    for low in logic.data_vectors().into_iter().filter(|v| !v[pair]) {
        if when.is_some_and(|w| logic.when(&low, Some(pair)) != w) {
            continue;
        }
        let mut high = low.clone();
        high[pair] = true;
        let (a, b) = (logic.outputs_for(&low)[output], logic.outputs_for(&high)[output]);
        if a != b {
            senses.push(if b { Sense::Positive } else { Sense::Negative });
        }
    }
    senses.dedup();
    match senses.as_slice() {
        [sense] => Ok(*sense),
        _ => Err(Error::new(format!("{}: {} has no single sense to {}", logic.cell, logic.data[pair].pin, logic.outputs[output]))),
    }
}
