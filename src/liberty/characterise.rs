// Trials and measures of one cell at one corner

use std::collections::BTreeMap;

use super::logic::{Kind, Logic};
use super::model::{Cell, Latch, Pin, Power, Sense, Table, Timing, TimingKind};
use super::spice::{ramp, supply_volts, Corner, Step, Trial};
use crate::cells::is_supply;
use super::wave::{output_edge, Waves, THRESHOLDS};
use crate::error::{Error, Result};

pub const DELAY_SLEWS: [f64; 5] = [20e-12, 50e-12, 150e-12, 300e-12, 600e-12];
/// Loads of the clocked cells' tables, and of a static cell's per unit of drive
pub const DELAY_LOADS: [f64; 5] = [0.5e-15, 2e-15, 5e-15, 10e-15, 40e-15];
pub const CONSTRAINT_SLEWS: [f64; 3] = [20e-12, 150e-12, 600e-12];

/// Slew of the edges that only lead up to a measurement
const QUICK: f64 = 50e-12;
/// Load of the hold and quiet trials, the tables' least
const LIGHT: f64 = 0.5e-15;
/// A clocked cell's outputs are rated to this load per unit of drive, and
/// its setup is taken there, because the output node itself stores the
/// value and settles more slowly the more it carries
const RATED_PER_DRIVE: f64 = 10e-15;
const START: f64 = 0.1e-9;
/// Time between the edges that set up a quiet trial
const SETTLE_STEP: f64 = 1e-9;
/// Least time that a held state stands before the clock opens the cell
const LEAST_HOLD: f64 = 2e-9;
/// Setup is where the data-to-output delay has grown by this share, or
/// where the stored output lies this share of the swing from its rail a
/// while after the clock closes, whichever needs the data earlier. The
/// held output's noise margin is 10 % of the swing, and half a percent of
/// it is kept back, because a second simulation with ngspice's default
/// tolerances put stored levels up to 0.1 % of the swing further out.
pub const PUSH_OUT: f64 = 0.10;
pub const STORED_MARGIN: f64 = 0.095;
pub const STORED_AFTER: f64 = 1e-9;
/// Hold is where a held output moves by this share of the swing more
/// than it does when the data moves long after the clock
pub const DISTURBANCE: f64 = 0.10;
/// A held output must end this close to its rail, as a share of the
/// swing; a tiny load lets the closing clock edge lift it a little
const ENDS_WITHIN: f64 = 0.3;
/// Gap of the reference runs of a hold search
const FAR: f64 = 2e-9;
/// Gaps of a hold search's first round, from data well before the
/// closing edge to well after it
const FIRST_GAPS: [f64; 7] = [-0.8e-9, -0.4e-9, -0.1e-9, 0.1e-9, 0.3e-9, 0.6e-9, 1.2e-9];
/// The same for setup, which reaches several nanoseconds at the rated
/// load of the slow XOR
const FAR_SETUP: f64 = 8e-9;
const FIRST_SETUP_GAPS: [f64; 10] = [-0.4e-9, -0.1e-9, 0.1e-9, 0.3e-9, 0.6e-9, 1.0e-9, 1.6e-9, 2.4e-9, 3.6e-9, 5.4e-9];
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

/// Loads of a cell's delay and energy tables. A static cell takes the
/// base axis times its drive, so that its tables reach eight times its
/// rated load of 5 fF per drive: 640 fF for clkinv_16, which drives a
/// row's clock net of about 150 fF, and 320 fF for buf_8. The clocked
/// cells keep the base axis at both drives.
pub fn loads(logic: &Logic) -> [f64; 5] {
    let scale = if logic.clocked() { 1.0 } else { f64::from(logic.drive) };
    DELAY_LOADS.map(|load| load * scale)
}

/// The most that an output may drive: a static cell's last table load,
/// and a clocked cell's rating per drive, at which its setup is taken
pub fn max_load(logic: &Logic) -> f64 {
    if logic.clocked() {
        RATED_PER_DRIVE * f64::from(logic.drive)
    } else {
        loads(logic)[DELAY_LOADS.len() - 1]
    }
}

fn clock_pins(logic: &Logic) -> Vec<usize> {
    logic.clock.as_ref().map(|clock| logic.pins_of(clock)).unwrap_or_default()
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
        for (j, &load) in loads(logic).iter().enumerate() {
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
                    // Sign-off sets up every state with the quick edge of its own 2 fF load
                    let edge = quick(holds[1]);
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

    // Every input edge of a static cell switches an output
    if !logic.clocked() {
        return found;
    }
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

/// Leakage states: their when, input levels and the outputs' levels. A
/// static cell takes every data vector, which for the tie is one state
/// with an empty when.
pub fn leakage_states(logic: &Logic) -> Vec<(String, Vec<bool>, Vec<bool>)> {
    if !logic.clocked() {
        return logic.data_vectors().into_iter().map(|data| (logic.when(&data, None), logic.levels(&data, false), logic.outputs_for(&data))).collect();
    }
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
    /// Load on every output
    pub load: f64,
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
                    load: match kind {
                        Constraint::Setup => max_load(logic),
                        Constraint::Hold => LIGHT,
                    },
                    reference: Vec::new(),
                    fail: None,
                    pass: None,
                });
            }
        }
    }
    found
}

/// Times of one constraint trial: the data edge's and the closing clock
/// edge's midpoints, and the start of the kept waves
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Instants {
    pub data: f64,
    pub close: f64,
    pub from: f64,
}

/// What a setup run left on one output
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stored {
    /// From the data edge to the output's last crossing of half the swing
    /// toward its new level, if it crossed
    pub delay: Option<f64>,
    /// Distance of the stored level from its new rail, as a share of the
    /// swing, `STORED_AFTER` past the close
    pub distance: f64,
}

impl Search {
    /// A trial with the data edge `gap` before (setup) or after (hold)
    /// the closing clock edge
    pub fn trial(&self, logic: &Logic, gap: f64) -> (Trial, Instants) {
        let (data_slew, clock_slew) = (CONSTRAINT_SLEWS[self.data_slew], CONSTRAINT_SLEWS[self.clock_slew]);
        let half = ramp(data_slew).max(ramp(clock_slew)) / 2.0;
        let first = START + half + 20e-12 + (-gap).max(0.0);
        let (data, clock) = match self.kind {
            Constraint::Setup => (first, first + gap),
            Constraint::Hold => (first + gap, first),
        };
        let end = match self.kind {
            Constraint::Setup => data.max(clock + STORED_AFTER) + half + 50e-12,
            Constraint::Hold => data.max(clock) + half + settle(LIGHT),
        };
        let from = data.min(clock) - half - 10e-12;
        let trial = Trial {
            start: logic.levels(&self.before, false),
            steps: vec![
                Step { pins: logic.pins_of(&logic.data[self.pair]), at: data, slew: data_slew },
                Step { pins: clock_pins(logic), at: clock, slew: clock_slew },
            ],
            load: self.load,
            from,
            end,
        };
        (trial, Instants { data, close: clock, from })
    }

    fn stored(&self, logic: &Logic, vdd: f64, waves: &Waves, at: Instants) -> Result<Vec<Stored>> {
        let target = logic.outputs_for(&self.after);
        let mut found = Vec::new();
        for (o, output) in logic.outputs.iter().enumerate() {
            let name = format!("v({})", output.to_lowercase());
            let read = at.close + STORED_AFTER;
            let level = waves.at(&name, read)?;
            let rail = if target[o] { vdd } else { 0.0 };
            let crossings = waves.crossings(&name, THRESHOLDS.delay * vdd, target[o], at.from)?;
            let delay = crossings.into_iter().filter(|t| *t <= read).next_back().map(|t| t - at.data);
            found.push(Stored { delay, distance: (level - rail).abs() / vdd });
        }
        Ok(found)
    }

    /// Per output: the largest movement of the held level as a share of
    /// the swing, or None where the output ends at the wrong level
    fn held(&self, logic: &Logic, vdd: f64, waves: &Waves, at: Instants) -> Result<Vec<Option<f64>>> {
        let held = logic.outputs_for(&self.before);
        let mut found = Vec::new();
        for (o, output) in logic.outputs.iter().enumerate() {
            let name = format!("v({})", output.to_lowercase());
            let last = waves.last(&name)?;
            let rail = if held[o] { vdd } else { 0.0 };
            if (last - rail).abs() > ENDS_WITHIN * vdd {
                found.push(None);
                continue;
            }
            let (low, high) = waves.range(&name, at.from)?;
            found.push(Some(if held[o] { vdd - low } else { high } / vdd));
        }
        Ok(found)
    }

    /// How far a run lies past the criterion: 0 at the limit, positive
    /// beyond it, and infinite where a setup's output never crossed toward
    /// its new level or a hold's output ends wrong
    pub fn measure(&self, logic: &Logic, vdd: f64, waves: &Waves, at: Instants) -> Result<f64> {
        if self.reference.len() != logic.outputs.len() {
            return Err(Error::new("the search has no reference run"));
        }
        let beyond: Vec<f64> = match self.kind {
            Constraint::Setup => self
                .stored(logic, vdd, waves, at)?
                .iter()
                .zip(&self.reference)
                .map(|(stored, reference)| {
                    let push = stored.delay.map_or(f64::INFINITY, |delay| delay / reference - 1.0 - PUSH_OUT);
                    push.max(stored.distance - STORED_MARGIN)
                })
                .collect(),
            Constraint::Hold => self
                .held(logic, vdd, waves, at)?
                .iter()
                .zip(&self.reference)
                .map(|(moved, reference)| moved.map_or(f64::INFINITY, |moved| moved - reference - DISTURBANCE))
                .collect(),
        };
        Ok(beyond.into_iter().fold(f64::NEG_INFINITY, f64::max))
    }

    /// Sets the reference from the run with the data far from the clock
    pub fn set_reference(&mut self, logic: &Logic, vdd: f64, waves: &Waves, at: Instants) -> Result<()> {
        let far = self.far() * 1e9;
        let values: Vec<Option<f64>> = match self.kind {
            Constraint::Setup => self.stored(logic, vdd, waves, at)?.iter().map(|s| s.delay.filter(|d| *d > 0.0)).collect(),
            Constraint::Hold => self.held(logic, vdd, waves, at)?,
        };
        self.reference = values
            .into_iter()
            .zip(&logic.outputs)
            .map(|(value, output)| value.ok_or_else(|| Error::new(format!("{output} ends at the wrong level with the data {far:.1} ns from the clock"))))
            .collect::<Result<_>>()?;
        Ok(())
    }

    fn far(&self) -> f64 {
        match self.kind {
            Constraint::Setup => FAR_SETUP,
            Constraint::Hold => FAR,
        }
    }

    /// Gaps to run in a round; the first round's begins with the far one
    pub fn gaps(&self, round: usize) -> Vec<f64> {
        if round == 0 {
            let first: &[f64] = match self.kind {
                Constraint::Setup => &FIRST_SETUP_GAPS,
                Constraint::Hold => &FIRST_GAPS,
            };
            return std::iter::once(self.far()).chain(first.iter().copied()).collect();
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
        if let Some((gap, _)) = runs.iter().find(|(gap, measure)| measure.is_nan() || !gap.is_finite()) {
            return Err(Error::new(format!("the run with the data {:.3} ns from the clock gave no measure", gap * 1e9)));
        }
        let mut all: Vec<(f64, f64)> = runs.to_vec();
        all.extend(self.fail);
        all.extend(self.pass);
        all.sort_by(|a, b| a.0.total_cmp(&b.0));
        if all.is_empty() {
            return Err(Error::new("the search has no runs"));
        }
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

/// Leakage below this power, either way, is taken as none. Every device
/// of the tie sits at zero bias, and its operating point gives rounding
/// noise of about 1e-17 W of either sign.
const LEAKAGE_FLOOR: f64 = 1e-15;

/// Leakage of each state from the values that the operating-point deck
/// prints: every source's power
pub fn leakage_watts(logic: &Logic, ports: &[&str], corner: &Corner, states: &[(String, Vec<bool>, Vec<bool>)], values: &[f64]) -> Result<Vec<(String, f64)>> {
    let supplies: Vec<&str> = ports.iter().copied().filter(|p| is_supply(p)).collect();
    let per_state = supplies.len() + logic.inputs.len() + logic.outputs.len();
    if values.len() != per_state * states.len() {
        return Err(Error::new(format!("{} operating-point values for {} states", values.len(), states.len())));
    }
    let mut found = Vec::new();
    for (k, (when, inputs, outputs)) in states.iter().enumerate() {
        let row = &values[k * per_state..(k + 1) * per_state];
        let mut watts = 0.0;
        for (supply, amperes) in supplies.iter().zip(row) {
            watts -= supply_volts(supply, corner.vdd) * amperes;
        }
        for (level, amperes) in inputs.iter().zip(&row[supplies.len()..]) {
            watts -= if *level { corner.vdd } else { 0.0 } * amperes;
        }
        for ((output, level), volts) in logic.outputs.iter().zip(outputs).zip(&row[supplies.len() + logic.inputs.len()..]) {
            let rail = if *level { corner.vdd } else { 0.0 };
            if !volts.is_finite() || (volts - rail).abs() > 0.1 * corner.vdd && !when.starts_with("C&") {
                return Err(Error::new(format!("{output} sits at {volts:.3} V in state {when}, not at its level")));
            }
        }
        if !(watts > -LEAKAGE_FLOOR && watts < 1e-3) {
            return Err(Error::new(format!("leakage of state {when} is {watts:.3e} W")));
        }
        found.push((when.clone(), if watts < LEAKAGE_FLOOR { 0.0 } else { watts }));
    }
    Ok(found)
}

/// Results of a cell at a corner, gathered as its sessions finish
#[derive(Default)]
pub struct Gathered {
    /// (family, output, rising, when) -> grid of (delay, slew, energy)
    pub arcs: BTreeMap<(Family, usize, bool, Option<String>), Vec<Vec<Option<(f64, f64, f64)>>>>,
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

fn delay_table(logic: &Logic, values: Vec<Vec<f64>>) -> Table {
    Table { index_1: DELAY_SLEWS.to_vec(), index_2: loads(logic).to_vec(), values }
}

fn input_table(values: Vec<f64>) -> Table {
    Table { index_1: DELAY_SLEWS.to_vec(), index_2: Vec::new(), values: vec![values] }
}

fn family_pin(logic: &Logic, family: Family) -> &'static str {
    match (family, &logic.clock) {
        (Family::Data(p), _) => logic.data[p].pin,
        (Family::Clock, Some(clock)) => clock.pin,
        (Family::Clock, None) => "no clock",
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
        let clock_complement = logic.clock.is_some_and(|c| c.complement == Some(input));
        let clock = logic.clock.is_some_and(|c| c.pin == *input) || clock_complement;
        let pair = logic.data.iter().position(|p| p.pin == *input || p.complement == Some(input));
        let complement = !clock && pair.is_some_and(|p| logic.data[p].complement == Some(input)) || clock_complement;
        let mut power = Vec::new();
        let mut timing = Vec::new();
        if let Some(clock_pair) = &logic.clock {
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
            power.push(Power { related: None, rise: input_table(rise), fall: input_table(fall) });
            if let Some(p) = pair {
                for kind in [Constraint::Setup, Constraint::Hold] {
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
                    for (related, rising) in [(clock_pair.pin, true), (clock_pair.complement.expect("the clock has its complement"), false)] {
                        let timing_kind = match kind {
                            Constraint::Setup => TimingKind::Setup { rising },
                            Constraint::Hold => TimingKind::Hold { rising },
                        };
                        let mut arc = Timing::new(related, timing_kind, None);
                        arc.rise_constraint = Some(table(true)?);
                        arc.fall_constraint = Some(table(false)?);
                        timing.push(arc);
                    }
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
            power,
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
        for p in 0..logic.data.len() {
            let wanted: Vec<Option<String>> = match logic.kind {
                Kind::Xor => logic.data_vectors().iter().filter(|v| !v[p]).map(|v| Some(logic.when(v, Some(p)))).collect(),
                _ => vec![None],
            };
            for when in wanted {
                if !groups.contains_key(&(Family::Data(p), when.clone())) {
                    let side = when.map(|w| format!(" when {w}")).unwrap_or_default();
                    return Err(Error::new(format!("{name}: no arc from {} to {output}{side} was measured", logic.data[p].pin)));
                }
            }
        }
        if let Some(clock) = &logic.clock {
            if !groups.contains_key(&(Family::Clock, None)) {
                return Err(Error::new(format!("{name}: no arc from {} to {output} was measured", clock.pin)));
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
                arc.cell_rise = Some(delay_table(logic, pick(&rise, false)));
                arc.rise_transition = Some(delay_table(logic, pick(&rise, true)));
                arc.cell_fall = Some(delay_table(logic, pick(&fall, false)));
                arc.fall_transition = Some(delay_table(logic, pick(&fall, true)));
            };
            match (family, &logic.clock) {
                (Family::Data(p), _) => {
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
                (Family::Clock, Some(clock)) => {
                    for (related, rising) in [(clock.pin, false), (clock.complement.expect("the clock has its complement"), true)] {
                        let mut arc = Timing::new(related, TimingKind::Edge { rising }, None);
                        tables(&mut arc);
                        timing.push(arc);
                    }
                }
                (Family::Clock, None) => return Err(Error::new(format!("{name}: a clock arc was measured on a cell without a clock"))),
            }
        }
        let mut power = Vec::new();
        let families: Vec<Family> = (0..logic.data.len()).map(Family::Data).chain(logic.clock.map(|_| Family::Clock)).collect();
        for family in families {
            let what = format!("{name} energy of {output} from {}", family_pin(logic, family));

            // Take the energy of the slowest side state, over every when
            let grid = |rising: bool| -> Result<Table> {
                let mut found: Vec<Vec<Option<(f64, f64, f64)>>> = empty(5, 5);
                for ((_, _, _, _), grid) in gathered.arcs.iter().filter(|((f, out, r, _), _)| (*f, *out, *r) == (family, o, rising)) {
                    for (slots, row) in found.iter_mut().zip(grid) {
                        for (slot, value) in slots.iter_mut().zip(row) {
                            if let Some(value) = value {
                                if slot.is_none_or(|old| value.0 > old.0) {
                                    *slot = Some(*value);
                                }
                            }
                        }
                    }
                }
                Ok(delay_table(logic, full(&found, &what)?.into_iter().map(|row| row.into_iter().map(|v| v.2).collect()).collect()))
            };
            power.push(Power { related: Some(family_pin(logic, family).to_string()), rise: grid(true)?, fall: grid(false)? });
        }

        // Rate the output to the load that its setup was taken at
        let max_capacitance = (!timing.is_empty()).then(|| max_load(logic));
        pins.push(Pin {
            name: output.to_string(),
            output: true,
            clock: false,
            rise_capacitance: 0.0,
            fall_capacitance: 0.0,
            function: Some(logic.functions[o].to_string()),
            max_capacitance,
            timing,
            power,
        });
    }
    let states = leakage_states(logic).len();
    if gathered.leakage.len() != states {
        return Err(Error::new(format!("{name}: {} leakage states, expected {states}", gathered.leakage.len())));
    }
    let latch = match (&logic.clock, logic.data_in) {
        (Some(clock), Some(data_in)) => Some(Latch { enable: format!("!{}", clock.pin), data_in: data_in.to_string() }),
        _ => None,
    };
    Ok(Cell { name: name.clone(), footprint: footprint.to_string(), area, leakage: gathered.leakage.clone(), latch, pins })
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;

    const VDD: f64 = 1.8;

    fn logic(cell: &str) -> Logic {
        Logic::of(&cells::find(cell).unwrap()).unwrap()
    }

    fn corner() -> Corner {
        Corner { name: "tt_027C_1v80".to_string(), process: "tt".to_string(), vdd: VDD, temp: 27.0 }
    }

    /// Waves from rows of a time and one value per name, as wrdata writes them
    fn waves(names: &[&str], rows: &[&[f64]]) -> Waves {
        let mut text = format!("time {}\n", names.join(" "));
        for row in rows {
            let words: Vec<String> = row.iter().map(|v| format!("{v:e}")).collect();
            text.push_str(&words.join(" "));
            text.push('\n');
        }
        let names: Vec<String> = names.iter().map(|n| n.to_string()).collect();
        let end = rows.last().unwrap()[0];
        Waves::parse(&text, &names, end, "test").unwrap()
    }

    /// An output that ramps from 0 V to `top` through half the supply at `middle`
    fn rise_through(middle: f64, top: f64) -> Waves {
        let start = middle - 0.5 * VDD / top * 0.2e-9;
        waves(&["v(y)"], &[&[0.0, 0.0], &[start, 0.0], &[start + 0.2e-9, top], &[3e-9, top]])
    }

    /// An output that leaves `level` by `share` of the swing at 1.2 ns and comes back
    fn bump(level: f64, share: f64, end: f64) -> Waves {
        let peak = if level > 0.0 { level - share * VDD } else { share * VDD };
        waves(&["v(y)"], &[&[0.0, level], &[1.1e-9, level], &[1.2e-9, peak], &[1.3e-9, end], &[3e-9, end]])
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs().max(1e-30)
    }

    // Bracket updates

    fn search(kind: Constraint) -> Search {
        let found = searches(&logic("gecas16__c2lat_1"), 0, kind, false);
        found.into_iter().next().unwrap()
    }

    fn first_round(measures: [f64; 8]) -> Vec<(f64, f64)> {
        search(Constraint::Hold).gaps(0).into_iter().zip(measures).collect()
    }

    #[test]
    fn a_round_where_every_gap_passes_fails() {
        let mut search = search(Constraint::Setup);
        let error = search.update(&first_round([-0.5, -0.1, -0.1, -0.1, -0.1, -0.1, -0.2, -0.3])).unwrap_err();
        assert!(error.to_string().contains("search range holds no limit"), "{error}");
        assert!(search.fail.is_none() && search.pass.is_none());

        // Exactly zero is a pass
        assert!(search.update(&first_round([0.0; 8])).is_err());
    }

    #[test]
    fn a_round_whose_largest_gap_fails_fails() {
        // The far gap comes first in the round but is the largest
        let mut search = search(Constraint::Setup);
        let error = search.update(&first_round([1e-6, 0.5, 0.2, 0.1, -0.1, -0.2, -0.3, -0.4])).unwrap_err();
        assert!(error.to_string().contains("fails even with the data 2.00 ns"), "{error}");
        assert!(search.fail.is_none() && search.pass.is_none());
    }

    #[test]
    fn a_round_brackets_its_last_failure() {
        let mut search = search(Constraint::Setup);
        search.update(&first_round([-0.2, f64::INFINITY, f64::INFINITY, 0.3, -0.05, -0.1, -0.1, -0.2])).unwrap();
        assert_eq!(search.fail, Some((-0.1e-9, 0.3)));
        assert_eq!(search.pass, Some((0.1e-9, -0.05)));
    }

    #[test]
    fn a_pass_below_a_failure_does_not_move_the_bracket() {
        // Pass, fail, pass from the least gap up
        let mut search = search(Constraint::Setup);
        search.update(&[(0.1e-9, -0.01), (0.2e-9, 0.02), (0.3e-9, -0.03), (2e-9, -0.1)]).unwrap();
        assert_eq!(search.fail, Some((0.2e-9, 0.02)));
        assert_eq!(search.pass, Some((0.3e-9, -0.03)));

        // The same runs in another order
        let mut search = self::search(Constraint::Setup);
        search.update(&[(2e-9, -0.1), (0.3e-9, -0.03), (0.2e-9, 0.02), (0.1e-9, -0.01)]).unwrap();
        assert_eq!(search.fail, Some((0.2e-9, 0.02)));
        assert_eq!(search.pass, Some((0.3e-9, -0.03)));
    }

    #[test]
    fn a_later_round_keeps_the_previous_bracket() {
        let bracketed = || {
            let mut search = search(Constraint::Hold);
            search.fail = Some((0.1e-9, 0.2));
            search.pass = Some((0.6e-9, -0.1));
            search
        };
        let gaps = bracketed().gaps(1);
        assert_eq!(gaps.len(), LATER_GAPS);
        assert!(gaps.iter().all(|g| *g > 0.1e-9 && *g < 0.6e-9), "{gaps:?}");

        // Every new gap passes, so the old failure stays below them
        let mut search = bracketed();
        search.update(&gaps.iter().map(|g| (*g, -0.01)).collect::<Vec<_>>()).unwrap();
        assert_eq!(search.fail, Some((0.1e-9, 0.2)));
        assert_eq!(search.pass, Some((gaps[0], -0.01)));

        // Every new gap fails, so the old pass stays above them
        let mut search = bracketed();
        search.update(&gaps.iter().map(|g| (*g, 0.01)).collect::<Vec<_>>()).unwrap();
        assert_eq!(search.fail, Some((gaps[3], 0.01)));
        assert_eq!(search.pass, Some((0.6e-9, -0.1)));

        // A round with nothing in it leaves the bracket as it was
        let mut search = bracketed();
        search.update(&[]).unwrap();
        assert_eq!(search.fail, Some((0.1e-9, 0.2)));
        assert_eq!(search.pass, Some((0.6e-9, -0.1)));
    }

    #[test]
    fn an_empty_first_round_fails() {
        let mut search = search(Constraint::Setup);
        assert!(search.update(&[]).is_err());
    }

    #[test]
    fn a_garbled_measure_fails() {
        let mut search = search(Constraint::Setup);
        let runs = [(-0.4e-9, 0.5), (-0.1e-9, f64::NAN), (0.1e-9, -0.1), (2e-9, -0.2)];
        let updated = search.update(&runs);
        assert!(updated.is_err(), "{search:?} gives {:?}", search.limit());
    }

    // Limits from a bracket

    #[test]
    fn a_limit_lies_between_its_fail_and_pass() {
        let mut search = search(Constraint::Setup);
        search.fail = Some((0.1e-9, 0.3));
        search.pass = Some((0.5e-9, -0.1));
        assert!(close(search.limit().unwrap(), 0.4e-9));

        // A pass just under the criterion puts the limit next to it
        search.pass = Some((0.5e-9, -1e-6));
        let limit = search.limit().unwrap();
        assert!(limit < 0.5e-9 && limit > 0.4999e-9, "{limit:e}");
    }

    #[test]
    fn an_infinite_failure_gives_the_passing_gap() {
        let mut search = search(Constraint::Hold);
        search.fail = Some((0.1e-9, f64::INFINITY));
        search.pass = Some((0.5e-9, -0.1));
        assert_eq!(search.limit().unwrap(), 0.5e-9);
    }

    #[test]
    fn a_search_without_a_bracket_has_no_limit() {
        let mut search = search(Constraint::Setup);
        assert!(search.limit().unwrap_err().to_string().contains("no bracket"));
        search.pass = Some((0.5e-9, -0.1));
        assert!(search.limit().is_err());
        search.pass = None;
        search.fail = Some((0.1e-9, 0.3));
        assert!(search.limit().is_err());
    }

    // Setup and hold measures

    /// Data at 1 ns and the close at 1.5 ns, so the stored level is read at 2.5 ns
    const AT: Instants = Instants { data: 1e-9, close: 1.5e-9, from: 0.5e-9 };

    #[test]
    fn setup_fails_just_past_a_tenth_of_push_out() {
        let logic = logic("gecas16__c2lat_1");
        let mut search = search(Constraint::Setup);

        // The far run's output crosses half the supply 200 ps after the data
        search.set_reference(&logic, VDD, &rise_through(1.2e-9, VDD), AT).unwrap();
        assert_eq!(search.reference.len(), 1);
        assert!(close(search.reference[0], 0.2e-9), "{:?}", search.reference);

        let under = search.measure(&logic, VDD, &rise_through(AT.data + 0.2e-9 * 1.099, VDD), AT).unwrap();
        let over = search.measure(&logic, VDD, &rise_through(AT.data + 0.2e-9 * 1.101, VDD), AT).unwrap();
        assert!(under < 0.0 && (under + 0.001).abs() < 1e-9, "{under}");
        assert!(over > 0.0 && (over - 0.001).abs() < 1e-9, "{over}");
    }

    #[test]
    fn setup_fails_just_past_a_tenth_of_the_swing_from_the_rail() {
        let logic = logic("gecas16__c2lat_1");
        let mut search = search(Constraint::Setup);
        search.set_reference(&logic, VDD, &rise_through(1.2e-9, VDD), AT).unwrap();

        // In time, but stored just short of and just past the margin
        assert!((STORED_MARGIN - 0.095).abs() < 1e-12);
        let short = search.measure(&logic, VDD, &rise_through(1.2e-9, 0.904 * VDD), AT).unwrap();
        let enough = search.measure(&logic, VDD, &rise_through(1.2e-9, 0.906 * VDD), AT).unwrap();
        assert!(short > 0.0 && (short - 0.001).abs() < 1e-9, "{short}");
        assert!(enough < 0.0 && (enough + 0.001).abs() < 1e-9, "{enough}");

        // A falling output judged against ground, just inside and just past
        let mut rising = searches(&logic, 0, Constraint::Setup, true).into_iter().next().unwrap();
        let fall = |bottom: f64| waves(&["v(y)"], &[&[0.0, VDD], &[1.1e-9, VDD], &[1.3e-9, bottom], &[3e-9, bottom]]);
        rising.set_reference(&logic, VDD, &fall(0.0), AT).unwrap();
        assert!(rising.measure(&logic, VDD, &fall(0.094 * VDD), AT).unwrap() < 0.0);
        assert!(rising.measure(&logic, VDD, &fall(0.096 * VDD), AT).unwrap() > 0.0);

        // Past the rail counts as far as short of it
        assert!(rising.measure(&logic, VDD, &fall(-0.096 * VDD), AT).unwrap() > 0.0);
    }

    #[test]
    fn setup_of_an_output_that_never_crossed_is_infinite() {
        let logic = logic("gecas16__c2lat_1");
        let mut search = search(Constraint::Setup);
        search.set_reference(&logic, VDD, &rise_through(1.2e-9, VDD), AT).unwrap();

        // Stays low
        let low = waves(&["v(y)"], &[&[0.0, 0.0], &[3e-9, 0.0]]);
        assert_eq!(search.measure(&logic, VDD, &low, AT).unwrap(), f64::INFINITY);

        // Crosses only after the stored level is read
        let late = rise_through(2.6e-9, VDD);
        assert_eq!(search.measure(&logic, VDD, &late, AT).unwrap(), f64::INFINITY);

        // A far run that ends wrong gives no reference
        let mut fresh = self::search(Constraint::Setup);
        let error = fresh.set_reference(&logic, VDD, &low, AT).unwrap_err();
        assert!(error.to_string().contains("Y ends at the wrong level with the data 8.0 ns"), "{error}");
    }

    #[test]
    fn setup_without_the_output_vector_or_its_read_time_fails() {
        let logic = logic("gecas16__c2lat_1");
        let mut search = search(Constraint::Setup);
        let other = waves(&["v(x)"], &[&[0.0, 0.0], &[3e-9, 1.8]]);
        assert!(search.set_reference(&logic, VDD, &other, AT).is_err());
        search.reference = vec![0.2e-9];
        assert!(search.measure(&logic, VDD, &other, AT).is_err());

        // The run stops before the stored level is read
        let early = Instants { close: 2.1e-9, ..AT };
        assert!(search.measure(&logic, VDD, &rise_through(1.2e-9, VDD), early).is_err());
    }

    #[test]
    fn setup_is_searched_at_the_rated_load_and_hold_at_the_least() {
        for (cell, rated) in [("gecas16__c2lat_1", 10e-15), ("gecas16__c2xor2_2", 20e-15), ("gecas16__c2nor2_2", 20e-15)] {
            let logic = logic(cell);
            assert!(close(max_load(&logic), rated), "{cell}");
            for search in searches(&logic, 0, Constraint::Setup, true) {
                let (trial, at) = search.trial(&logic, 0.3e-9);
                assert!(close(trial.load, rated), "{cell}");
                assert!(trial.end > at.close + STORED_AFTER, "{cell}");
                assert!(close(at.close - at.data, 0.3e-9), "{cell}");
            }
            for search in searches(&logic, 0, Constraint::Hold, true) {
                assert_eq!(search.trial(&logic, 0.3e-9).0.load, LIGHT, "{cell}");
            }
        }

        // Static cells are rated to their tables' last load
        assert!(close(max_load(&logic("gecas16__inv_4")), 160e-15));
    }

    #[test]
    fn setup_begins_at_its_far_gap_and_reaches_past_five_nanoseconds() {
        let gaps = search(Constraint::Setup).gaps(0);
        assert_eq!(gaps[0], FAR_SETUP);
        assert!(gaps[1..].iter().all(|g| *g < FAR_SETUP) && gaps.iter().any(|g| *g >= 5e-9), "{gaps:?}");
        assert_eq!(search(Constraint::Hold).gaps(0)[0], FAR);
    }

    #[test]
    fn hold_fails_just_past_a_tenth_of_the_swing_beyond_the_reference() {
        let logic = logic("gecas16__c2lat_1");

        // D falls, so Y holds low
        let mut search = search(Constraint::Hold);
        assert_eq!(logic.outputs_for(&search.before), vec![false]);
        search.set_reference(&logic, VDD, &bump(0.0, 0.05, 0.0), AT).unwrap();
        assert!(close(search.reference[0], 0.05), "{:?}", search.reference);
        let under = search.measure(&logic, VDD, &bump(0.0, 0.149, 0.0), AT).unwrap();
        let over = search.measure(&logic, VDD, &bump(0.0, 0.151, 0.0), AT).unwrap();
        assert!(under < 0.0 && (under + 0.001).abs() < 1e-9, "{under}");
        assert!(over > 0.0 && (over - 0.001).abs() < 1e-9, "{over}");

        // D rises, so Y holds high and dips
        let mut search = searches(&logic, 0, Constraint::Hold, true).into_iter().next().unwrap();
        assert_eq!(logic.outputs_for(&search.before), vec![true]);
        search.set_reference(&logic, VDD, &bump(VDD, 0.02, VDD), AT).unwrap();
        assert!(search.measure(&logic, VDD, &bump(VDD, 0.119, VDD), AT).unwrap() < 0.0);
        assert!(search.measure(&logic, VDD, &bump(VDD, 0.121, VDD), AT).unwrap() > 0.0);
    }

    #[test]
    fn hold_of_an_output_that_flips_is_infinite() {
        let logic = logic("gecas16__c2lat_1");
        let mut search = search(Constraint::Hold);
        search.set_reference(&logic, VDD, &bump(0.0, 0.0, 0.0), AT).unwrap();
        assert_eq!(search.reference, vec![0.0]);

        // Ends just more and just less than 30 % of the swing from the held level
        assert_eq!(search.measure(&logic, VDD, &bump(0.0, 0.5, 0.31 * VDD), AT).unwrap(), f64::INFINITY);
        assert!(search.measure(&logic, VDD, &bump(0.0, 0.5, 0.29 * VDD), AT).unwrap() > 0.0);

        let mut fresh = self::search(Constraint::Hold);
        assert!(fresh.set_reference(&logic, VDD, &bump(0.0, 1.0, VDD), AT).is_err());
    }

    // Slowest case and largest limit at each point

    fn measured(delay: f64, slew: f64, energy: f64) -> Measured {
        Measured { edges: vec![(0, true, delay, slew)], energy, capacitance: Vec::new() }
    }

    #[test]
    fn the_slower_case_at_a_point_is_kept_in_either_order() {
        let logic = logic("gecas16__c2nor2_1");
        let cases: Vec<Case> = delay_cases(&logic, Family::Clock, &[LEAST_HOLD; 5])
            .into_iter()
            .filter(|c| c.slew == 1 && c.load == 2 && c.after == [false, false])
            .collect();
        assert_eq!(cases.len(), 2);
        let fast = measured(100e-12, 30e-12, 5e-15);
        let slow = measured(120e-12, 20e-12, 7e-15);
        for order in [[(&cases[0], &fast), (&cases[1], &slow)], [(&cases[1], &slow), (&cases[0], &fast)]] {
            let mut gathered = Gathered::default();
            for (case, measured) in order {
                gathered.add_case(&logic, case, measured);
            }
            assert_eq!(gathered.arcs[&(Family::Clock, 0, true, None)][1][2], Some((120e-12, 20e-12, 7e-15)));
            assert_eq!(gathered.arcs[&(Family::Clock, 0, true, None)][2][1], None);
        }
    }

    #[test]
    fn the_larger_limit_over_side_states_is_kept_in_either_order() {
        let search = searches(&logic("gecas16__c2nand2_1"), 0, Constraint::Hold, true).into_iter().next().unwrap();
        for order in [[-30e-12, 10e-12], [10e-12, -30e-12]] {
            let mut gathered = Gathered::default();
            for limit in order {
                gathered.add_limit(&search, limit);
            }
            let grid = &gathered.constraints[&(0, Constraint::Hold, true)];
            assert_eq!(grid[search.clock_slew][search.data_slew], Some(10e-12));
        }

        // A lone negative limit stays negative
        let mut gathered = Gathered::default();
        gathered.add_limit(&search, -30e-12);
        assert_eq!(gathered.constraints[&(0, Constraint::Hold, true)][0][0], Some(-30e-12));
    }

    // Hold times of the clock arcs

    #[test]
    fn hold_times_start_at_two_nanoseconds() {
        assert_eq!(hold_times(&Gathered::default()), [2e-9; 5]);
    }

    #[test]
    fn a_slow_arc_raises_the_hold_time_of_its_load() {
        let arc = |delay: f64, slew: f64, load: usize| {
            let mut grid = empty(5, 5);
            grid[0][load] = Some((delay, slew, 1e-15));
            // Slower edges at larger slews are left out
            grid[4][load] = Some((1e-9, 1e-9, 1e-15));
            grid
        };
        for (first, second) in [((0.4e-9, 0.1e-9), (0.3e-9, 0.1e-9)), ((0.3e-9, 0.1e-9), (0.4e-9, 0.1e-9))] {
            let mut gathered = Gathered::default();
            gathered.arcs.insert((Family::Data(0), 0, true, None), arc(first.0, first.1, 3));
            gathered.arcs.insert((Family::Data(0), 0, false, None), arc(second.0, second.1, 3));

            // Exactly 2 ns at load 1, just past it at load 2
            gathered.arcs.insert((Family::Data(1), 0, true, None), arc(0.25e-9, 0.2e-9, 1));
            gathered.arcs.insert((Family::Data(1), 0, false, None), arc(0.25e-9, 0.2001e-9, 2));
            let holds = hold_times(&gathered);
            assert_eq!(holds[0], 2e-9);
            assert_eq!(holds[1], 2e-9);
            assert!(close(holds[2], 2.0005e-9), "{holds:?}");
            assert!(close(holds[3], 2.1e-9), "{holds:?}");
            assert_eq!(holds[4], 2e-9);
        }
    }

    // Delay cases

    #[test]
    fn a_rising_nor_is_reached_from_one_pair_away() {
        let logic = logic("gecas16__c2nor2_1");
        assert_eq!(nearest_ways(&logic, &[false, false]), vec![vec![false, true], vec![true, false]]);
        assert_eq!(nearest_ways(&logic, &[true, true]), vec![vec![false, false]]);
        assert_eq!(nearest_ways(&logic, &[false, true]), vec![vec![false, false]]);
    }

    #[test]
    fn a_falling_nor_moves_both_pairs_one_hold_apart() {
        let logic = logic("gecas16__c2nor2_1");
        let holds = [2e-9, 2.5e-9, 3e-9, 3.5e-9, 4e-9];
        let cases = delay_cases(&logic, Family::Clock, &holds);
        assert_eq!(cases.len(), 25 * 5);
        let (a, b) = (logic.pins_of(&logic.data[0]), logic.pins_of(&logic.data[1]));
        for case in cases.iter().filter(|c| c.after == [true, true]) {
            let hold = holds[case.load];
            let steps = &case.trial.steps;
            assert_eq!(case.before, [false, false]);
            assert_eq!(case.trial.start, logic.levels(&[false, false], false));
            assert_eq!(steps.len(), 4);
            assert_eq!((&steps[1].pins, &steps[2].pins), (&a, &b));
            assert!(close(steps[1].at - steps[0].at, hold) && close(steps[2].at - steps[1].at, hold), "{steps:?}");
            assert_eq!(steps[3].at, case.event);
            assert!(close(steps[3].at - steps[2].at, hold + ramp(DELAY_SLEWS[case.slew])), "{steps:?}");
            assert_eq!(steps[3].slew, DELAY_SLEWS[case.slew]);
            assert_eq!(steps[0].pins, steps[3].pins);
        }
        assert_eq!(cases.iter().filter(|c| c.after == [true, true]).count(), 25);

        // Each rising case moves one pair
        for case in cases.iter().filter(|c| c.after == [false, false]) {
            assert_eq!(case.trial.steps.len(), 3);
            assert!(case.before == [false, true] || case.before == [true, false], "{:?}", case.before);
        }
        assert_eq!(cases.iter().filter(|c| c.after == [false, false]).count(), 50);
    }

    #[test]
    fn each_point_of_an_xor_data_family_has_four_cases() {
        let logic = logic("gecas16__c2xor2_1");
        for p in 0..2 {
            let cases = delay_cases(&logic, Family::Data(p), &[0.0; 5]);
            for slew in 0..5 {
                for load in 0..5 {
                    let here: Vec<&Case> = cases.iter().filter(|c| c.slew == slew && c.load == load).collect();
                    assert_eq!(here.len(), 4, "pair {p} at {slew}, {load}");
                    for case in here {
                        let moved: Vec<usize> = (0..2).filter(|&k| case.before[k] != case.after[k]).collect();
                        assert_eq!(moved, vec![p]);
                        assert_eq!(case.trial.steps.len(), 1);
                    }
                }
            }
        }

        // The nand's output moves only with the other input high
        let nand = self::logic("gecas16__c2nand2_1");
        assert_eq!(delay_cases(&nand, Family::Data(0), &[0.0; 5]).len(), 25 * 2);
    }

    // Leakage from operating points

    /// Rows of VGND, VNB, VPB, VPWR, D, C, CB and Y for the latch's three
    /// states, with 0.1 pA out of CB whether it is high or low
    fn leakage_rows(states: &[(String, Vec<bool>, Vec<bool>)]) -> Vec<f64> {
        let mut values = Vec::new();
        for (_, _, outputs) in states {
            values.extend([10e-12, 1e-12, -1e-12, -10e-12, 0.0, 0.0, -0.1e-12]);
            values.push(if outputs[0] { VDD } else { 0.0 });
        }
        values
    }

    fn leakage(values: &[f64]) -> Result<Vec<(String, f64)>> {
        let logic = logic("gecas16__c2lat_1");
        let spec = cells::find("gecas16__c2lat_1").unwrap();
        leakage_watts(&logic, spec.ports, &corner(), &leakage_states(&logic), values)
    }

    fn latch_states() -> Vec<(String, Vec<bool>, Vec<bool>)> {
        leakage_states(&logic("gecas16__c2lat_1"))
    }

    #[test]
    fn leakage_is_the_power_of_every_source() {
        let found = leakage(&leakage_rows(&latch_states())).unwrap();
        assert_eq!(found.iter().map(|(w, _)| w.as_str()).collect::<Vec<_>>(), ["!C&!D", "!C&D", "C&!D"]);

        // 1.8 V times 1 pA, 10 pA and, while CB is high, 0.1 pA
        for (when, watts) in &found {
            let expected = if when.starts_with("!C") { 19.98e-12 } else { 19.8e-12 };
            assert!(close(*watts, expected), "{when} {watts:e}");
        }
    }

    #[test]
    fn a_garbled_count_of_leakage_values_fails() {
        let values = leakage_rows(&latch_states());
        for count in [values.len() - 1, values.len() + 1, 0] {
            let mut garbled = values.clone();
            garbled.resize(count, 0.0);
            let error = leakage(&garbled).unwrap_err();
            assert!(error.to_string().contains("operating-point values for 3 states"), "{error}");
        }
    }

    #[test]
    fn an_output_away_from_its_level_fails() {
        // Y is high in the first state and low in the second
        for (state, away) in [(0, -1.0), (1, 1.0)] {
            let at = state * 8 + 7;
            let mut values = leakage_rows(&latch_states());
            values[at] += away * 0.101 * VDD;
            let error = leakage(&values).unwrap_err();
            assert!(error.to_string().contains("Y sits at"), "{error}");
            values[at] -= away * 0.002 * VDD;
            assert!(leakage(&values).is_ok());
        }
    }

    #[test]
    fn a_garbled_output_level_fails() {
        let mut values = leakage_rows(&latch_states());
        values[7] = f64::NAN;
        assert!(leakage(&values).is_err());
    }

    #[test]
    fn negative_or_huge_leakage_fails() {
        // VPWR sinks current just past the floor
        let mut values = leakage_rows(&latch_states());
        values[..4].copy_from_slice(&[0.0, 0.0, 0.0, 1.01e-15 / VDD]);
        values[6] = 0.0;
        let error = leakage(&values).unwrap_err();
        assert!(error.to_string().contains("leakage of state !C&!D is -1.010e-15 W"), "{error}");
        values[3] = -1e-18;
        assert!(leakage(&values).is_ok());

        // Just under and just over a milliwatt
        values[3] = -0.99e-3 / VDD;
        assert!(leakage(&values).is_ok());
        values[3] = -1.01e-3 / VDD;
        assert!(leakage(&values).is_err());

        values[3] = f64::NAN;
        assert!(leakage(&values).is_err());
    }

    // Delay, slew, energy and capacitance of a case

    const NAMES: [&str; 4] = ["v(y)", "i(vvpwr)", "i(vvpb)", "i(vd)"];

    /// A latch case with D moving at 1 ns and Y switching to `rises`
    fn latch_case(logic: &Logic, rises: bool) -> Case {
        let before = vec![rises];
        Case {
            family: Family::Data(0),
            slew: 0,
            load: 1,
            after: vec![!rises],
            event: 1e-9,
            trial: Trial {
                start: logic.levels(&before, false),
                steps: vec![Step { pins: logic.pins_of(&logic.data[0]), at: 1e-9, slew: DELAY_SLEWS[0] }],
                load: DELAY_LOADS[1],
                from: 0.5e-9,
                end: 3e-9,
            },
            before,
        }
    }

    /// Square pulses of 100 uA on VPWR and 1 uA on VPB from 1.0 to 1.2 ns
    /// and of 10 uA into D from 1.0 to 1.1 ns, over 1 pA of standing
    /// leakage, while Y ramps from `from` to `to` between 1.1 and 1.3 ns
    fn pulse_waves(from: f64, to: f64) -> Waves {
        pulse_waves_on(&NAMES, from, to)
    }

    /// The pulses of `pulse_waves` under other names
    fn pulse_waves_on(names: &[&str], from: f64, to: f64) -> Waves {
        let (leak, pwr, pb, d) = (-1e-12, -100e-6, -1e-6, 10e-6);
        let middle = 0.5 * (from + to);
        waves(
            names,
            &[
                &[0.0, from, leak, 0.0, 0.0],
                &[1.0e-9, from, leak, 0.0, 0.0],
                &[1.0e-9, from, leak + pwr, pb, d],
                &[1.1e-9, from, leak + pwr, pb, d],
                &[1.1e-9, from, leak + pwr, pb, 0.0],
                &[1.2e-9, middle, leak + pwr, pb, 0.0],
                &[1.2e-9, middle, leak, 0.0, 0.0],
                &[1.3e-9, to, leak, 0.0, 0.0],
                &[3e-9, to, leak, 0.0, 0.0],
            ],
        )
    }

    #[test]
    fn a_rising_output_leaves_the_load_energy_out() {
        let logic = logic("gecas16__c2lat_1");
        let case = latch_case(&logic, true);
        let measured = measure_case(&logic, &corner(), &case, &pulse_waves(0.0, VDD)).unwrap();
        assert_eq!(measured.edges.len(), 1);
        let (output, rising, delay, slew) = measured.edges[0];
        assert!(output == 0 && rising);
        assert!(close(delay, 0.2e-9) && close(slew, 0.12e-9), "{delay:e} {slew:e}");

        // 1.8 V x (100 uA + 1 uA) x 0.2 ns less 2 fF x 1.8 V x 1.8 V
        let expected = 1.8 * 101e-6 * 0.2e-9 - 2e-15 * 1.8 * 1.8;
        assert!(close(measured.energy, expected), "{:e} against {expected:e}", measured.energy);

        // 10 uA x 0.1 ns into D as it falls
        assert_eq!(measured.capacitance.len(), 1);
        let (pin, rising, farads) = measured.capacitance[0];
        assert!(pin == logic.index("D") && !rising);
        assert!(close(farads, 1e-15 / 1.8), "{farads:e}");
    }

    #[test]
    fn a_falling_output_keeps_all_the_energy() {
        let logic = logic("gecas16__c2lat_1");
        let case = latch_case(&logic, false);
        let measured = measure_case(&logic, &corner(), &case, &pulse_waves(VDD, 0.0)).unwrap();
        assert!(!measured.edges[0].1);
        assert!(close(measured.energy, 1.8 * 101e-6 * 0.2e-9), "{:e}", measured.energy);
        assert!(measured.capacitance[0].1);
    }

    #[test]
    fn an_output_that_has_not_settled_fails() {
        let logic = logic("gecas16__c2lat_1");
        let case = latch_case(&logic, true);
        let error = measure_case(&logic, &corner(), &case, &pulse_waves(0.0, 0.989 * VDD)).unwrap_err();
        assert!(error.to_string().contains("Y has not settled"), "{error}");
        assert!(measure_case(&logic, &corner(), &case, &pulse_waves(0.0, 0.991 * VDD)).is_ok());

        // Never switches
        assert!(measure_case(&logic, &corner(), &case, &pulse_waves(0.0, 0.0)).is_err());
    }

    #[test]
    fn a_case_without_a_supply_vector_fails() {
        let logic = logic("gecas16__c2lat_1");
        let case = latch_case(&logic, true);
        let rows: [&[f64]; 4] = [&[0.0, 0.0, 0.0, 0.0], &[1.1e-9, 0.0, 0.0, 0.0], &[1.3e-9, VDD, 0.0, 0.0], &[3e-9, VDD, 0.0, 0.0]];
        let short = waves(&["v(y)", "i(vvpwr)", "i(vd)"], &rows);
        let error = measure_case(&logic, &corner(), &case, &short).unwrap_err();
        assert!(error.to_string().contains("no vector i(vvpb)"), "{error}");
    }

    // Assembly of the Liberty cell

    /// Every table point that a full run gathers for a cell
    fn gathered_for(logic: &Logic) -> Gathered {
        let mut gathered = Gathered::default();
        let families: Vec<Family> = (0..logic.data.len()).map(Family::Data).chain(logic.clock.map(|_| Family::Clock)).collect();
        for family in families {
            for case in delay_cases(logic, family, &[LEAST_HOLD; 5]) {
                let (before, after) = (logic.outputs_for(&case.before), logic.outputs_for(&case.after));
                let edges = (0..logic.outputs.len())
                    .filter(|&o| before[o] != after[o])
                    .map(|o| (o, after[o], 100e-12 + case.load as f64 * 10e-12, 40e-12))
                    .collect();
                gathered.add_case(logic, &case, &Measured { edges, energy: 5e-15, capacitance: Vec::new() });
            }
        }
        for index in 0..logic.inputs.len() {
            for rising in [true, false] {
                gathered.capacitance.insert((index, rising), vec![1e-15]);
            }
        }
        for slew in (0..DELAY_SLEWS.len()).filter(|_| logic.clocked()) {
            gathered.quiet.insert((None, slew), [2e-15, 1e-15]);
            for p in 0..logic.data.len() {
                gathered.quiet.insert((Some(p), slew), [2e-15, 1e-15]);
            }
        }
        for p in (0..logic.data.len()).filter(|_| logic.clocked()) {
            for kind in [Constraint::Setup, Constraint::Hold] {
                for rising in [true, false] {
                    gathered.constraints.insert((p, kind, rising), vec![vec![Some(50e-12); 3]; 3]);
                }
            }
        }
        gathered.leakage = leakage_states(logic).into_iter().map(|(when, _, _)| (when, 20e-12)).collect();
        gathered
    }

    #[test]
    fn a_full_gathering_assembles() {
        for (cell, rated) in [("gecas16__c2lat_1", 10e-15), ("gecas16__c2nor2_1", 10e-15), ("gecas16__c2xor2_1", 10e-15), ("gecas16__c2nand2_2", 20e-15)] {
            let logic = logic(cell);
            let assembled = assemble(&logic, &gathered_for(&logic), 10.0, "c2").unwrap();
            assert_eq!(assembled.name, cell);
            assert_eq!(assembled.pins.len(), logic.inputs.len() + logic.outputs.len());

            // Outputs are rated to the setup's load, below the tables' last
            for pin in assembled.pins.iter().filter(|p| p.output) {
                assert_eq!(pin.max_capacitance, Some(rated), "{cell} {}", pin.name);
                assert!(rated < loads(&logic)[4]);
            }
        }
    }

    #[test]
    fn output_energy_is_that_of_the_slower_side_state_in_either_order() {
        let logic = logic("gecas16__c2xor2_1");
        let key = |when: &str| (Family::Data(0), 0, true, Some(when.to_string()));
        for (slow, fast) in [("B", "!B"), ("!B", "B")] {
            let mut gathered = gathered_for(&logic);
            gathered.arcs.get_mut(&key(slow)).unwrap()[0][0] = Some((300e-12, 50e-12, 9e-15));
            gathered.arcs.get_mut(&key(fast)).unwrap()[0][0] = Some((200e-12, 50e-12, 4e-15));
            let assembled = assemble(&logic, &gathered, 10.0, "c2xor2").unwrap();
            let power = &assembled.pins.iter().find(|p| p.name == "X").unwrap().power;
            let from_a = power.iter().find(|p| p.related.as_deref() == Some("A")).unwrap();
            assert_eq!(from_a.rise.values[0][0], 9e-15, "{slow} is the slower side state");
        }
    }

    type Removal = (&'static str, fn(&mut Gathered));

    #[test]
    fn a_missing_point_fails_with_the_cell_named() {
        let logic = logic("gecas16__c2lat_1");
        let removals: [Removal; 6] = [
            ("a delay point", |g| g.arcs.values_mut().next().unwrap()[2][3] = None),
            ("a clock delay point", |g| g.arcs.values_mut().last().unwrap()[4][4] = None),
            ("a constraint point", |g| g.constraints.values_mut().next().unwrap()[1][2] = None),
            ("a quiet energy", |g| {
                g.quiet.remove(&(None, 3));
            }),
            ("a capacitance", |g| g.capacitance.values_mut().next().unwrap().clear()),
            ("a leakage state", |g| {
                g.leakage.pop();
            }),
        ];
        for (what, remove) in removals {
            let mut gathered = gathered_for(&logic);
            remove(&mut gathered);
            let error = assemble(&logic, &gathered, 10.0, "c2lat").err().unwrap_or_else(|| panic!("{what} was not missed"));
            assert!(error.to_string().contains("gecas16__c2lat_1"), "{what}: {error}");
        }
    }

    #[test]
    fn a_missing_xor_side_state_fails() {
        let logic = logic("gecas16__c2xor2_1");
        let mut gathered = gathered_for(&logic);
        gathered.arcs.retain(|(family, _, _, when), _| !(*family == Family::Data(0) && when.as_deref() == Some("B")));
        assert!(assemble(&logic, &gathered, 10.0, "c2xor").is_err());
    }

    // Static cells

    #[test]
    fn a_static_cell_takes_the_load_axis_times_its_drive() {
        for cell in ["gecas16__c2lat_1", "gecas16__c2xor2_2", "gecas16__inv_1"] {
            assert_eq!(loads(&logic(cell)), DELAY_LOADS, "{cell}");
        }
        for (cell, drive, used) in [("gecas16__inv_4", 4.0, 20e-15), ("gecas16__buf_8", 8.0, 30e-15), ("gecas16__clkinv_16", 16.0, 150e-15)] {
            let axis = loads(&logic(cell));
            println!("{cell}: {:?} fF", axis.map(|load| load * 1e15));
            for (load, base) in axis.iter().zip(DELAY_LOADS) {
                assert!(close(*load, base * drive), "{cell}: {axis:?}");
            }

            // The load in use lies inside the axis, and the rated load is its third point
            assert!(axis[0] < used && used < axis[4], "{cell}: {used:e} outside {axis:?}");
            assert!(close(axis[2], 5e-15 * drive), "{cell}: {axis:?}");
        }
    }

    #[test]
    fn a_static_data_family_moves_only_its_input() {
        for (cell, sense) in [("gecas16__inv_4", Sense::Negative), ("gecas16__buf_8", Sense::Positive)] {
            let logic = logic(cell);
            let axis = loads(&logic);
            let cases = delay_cases(&logic, Family::Data(0), &[0.0; 5]);
            assert_eq!(cases.len(), 25 * 2, "{cell}");
            for case in &cases {
                assert_eq!(case.trial.steps.len(), 1);
                assert_eq!(case.trial.steps[0].pins, vec![logic.index("A")]);
                assert_eq!(case.trial.start, case.before);
                assert_ne!(case.before, case.after);
                assert_eq!(case.trial.load, axis[case.load]);
                assert_eq!(case.trial.end, case.event + ramp(DELAY_SLEWS[case.slew]) / 2.0 + settle(axis[case.load]));
            }
            assert_eq!(data_sense(&logic, 0, 0, None).unwrap(), sense, "{cell}");
            assert!(quiet_trials(&logic).is_empty(), "{cell}");
        }
    }

    #[test]
    fn static_leakage_takes_every_data_vector() {
        let inv = logic("gecas16__inv_1");
        let states = leakage_states(&inv);
        assert_eq!(states, vec![("!A".to_string(), vec![false], vec![true]), ("A".to_string(), vec![true], vec![false])]);
        let tie = logic("gecas16__tie_1");
        assert_eq!(leakage_states(&tie), vec![(String::new(), Vec::new(), vec![true, false])]);
    }

    /// Rows of VGND, VNB, VPB, VPWR, HI and LO for the tie's one state
    fn tie_rows(high: f64, low: f64) -> Vec<f64> {
        vec![10e-12, 1e-12, -1e-12, -10e-12, high, low]
    }

    fn tie_leakage(values: &[f64]) -> Result<Vec<(String, f64)>> {
        let tie = logic("gecas16__tie_1");
        let spec = cells::find("gecas16__tie_1").unwrap();
        leakage_watts(&tie, spec.ports, &corner(), &leakage_states(&tie), values)
    }

    #[test]
    fn the_tie_leaks_with_its_outputs_on_their_rails() {
        // 1.8 V times 11 pA out of VPWR and VPB
        let found = tie_leakage(&tie_rows(VDD, 0.0)).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].0, "");
        assert!(close(found[0].1, 19.8e-12), "{found:?}");

        // Each output just inside and just past a tenth of the swing from its rail
        for (high, low, passes) in [(0.901 * VDD, 0.0, true), (0.899 * VDD, 0.0, false), (VDD, 0.099 * VDD, true), (VDD, 0.101 * VDD, false)] {
            let result = tie_leakage(&tie_rows(high, low));
            assert_eq!(result.is_ok(), passes, "HI {high} V, LO {low} V: {result:?}");
        }
        let error = tie_leakage(&tie_rows(VDD, 0.2 * VDD)).unwrap_err();
        assert!(error.to_string().contains("LO sits at 0.360 V"), "{error}");

        // Rounding noise of either sign under the floor is no leakage
        for noise in [1.3e-17, -1.3e-17, 0.99e-15 / VDD, -0.99e-15 / VDD] {
            let mut values = tie_rows(VDD, 0.0);
            values[..4].copy_from_slice(&[0.0, 0.0, 0.0, noise]);
            assert_eq!(tie_leakage(&values).unwrap()[0].1, 0.0, "{noise:e}");
        }
        let mut values = tie_rows(VDD, 0.0);
        values[..4].copy_from_slice(&[0.0, 0.0, 0.0, 1.01e-15 / VDD]);
        assert!(tie_leakage(&values).is_err());
        values[3] = -1.01e-15 / VDD;
        assert!(close(tie_leakage(&values).unwrap()[0].1, 1.01e-15));

        // A value short or garbled
        assert!(tie_leakage(&tie_rows(VDD, 0.0)[..5]).is_err());
        assert!(tie_leakage(&tie_rows(f64::NAN, 0.0)).is_err());
    }

    #[test]
    fn a_static_inverter_edge_gives_its_delay_energy_and_input_charge() {
        let logic = logic("gecas16__inv_1");
        let case = Case {
            family: Family::Data(0),
            slew: 1,
            load: 0,
            before: vec![false],
            after: vec![true],
            event: 1e-9,
            trial: Trial {
                start: vec![false],
                steps: vec![Step { pins: vec![0], at: 1e-9, slew: QUICK }],
                load: DELAY_LOADS[0],
                from: 0.5e-9,
                end: 3e-9,
            },
        };

        // A rises and Y falls, so the whole supply energy is internal
        let names = ["v(y)", "i(vvpwr)", "i(vvpb)", "i(va)"];
        let measured = measure_case(&logic, &corner(), &case, &pulse_waves_on(&names, VDD, 0.0)).unwrap();
        assert_eq!(measured.edges.len(), 1);
        let (output, rising, delay, slew) = measured.edges[0];
        assert!(output == 0 && !rising && close(delay, 0.2e-9) && close(slew, 0.12e-9), "{:?}", measured.edges);
        assert!(close(measured.energy, 1.8 * 101e-6 * 0.2e-9), "{:e}", measured.energy);
        assert_eq!(measured.capacitance.len(), 1);
        let (pin, rising, farads) = measured.capacitance[0];
        assert!(pin == 0 && rising && close(farads, 1e-15 / 1.8), "{:?}", measured.capacitance);

        // Y rising would be the wrong edge
        assert!(measure_case(&logic, &corner(), &case, &pulse_waves_on(&names, 0.0, VDD)).is_err());
    }

    #[test]
    fn a_static_inverter_assembles_as_a_combinational_cell() {
        for (cell, sense, function, output) in [
            ("gecas16__clkinv_16", Sense::Negative, "!A", "Y"),
            ("gecas16__buf_8", Sense::Positive, "A", "X"),
            ("gecas16__inv_1", Sense::Negative, "!A", "Y"),
        ] {
            let logic = logic(cell);
            let assembled = assemble(&logic, &gathered_for(&logic), 7.5, "inv").unwrap();
            assert!(assembled.latch.is_none(), "{cell}");
            assert_eq!(assembled.leakage.iter().map(|(when, _)| when.as_str()).collect::<Vec<_>>(), ["!A", "A"]);
            let names: Vec<&str> = assembled.pins.iter().map(|p| p.name.as_str()).collect();
            assert_eq!(names, ["A", output], "{cell}");

            // The input has capacitance and nothing else
            let input = &assembled.pins[0];
            assert!(!input.output && !input.clock && input.timing.is_empty() && input.power.is_empty(), "{cell}: {input:?}");
            assert_eq!((input.rise_capacitance, input.fall_capacitance), (1e-15, 1e-15));

            // One arc from A on the cell's own loads, rated to the last
            let axis = loads(&logic);
            let pin = &assembled.pins[1];
            assert_eq!(pin.function.as_deref(), Some(function), "{cell}");
            assert_eq!(pin.max_capacitance, Some(axis[4]), "{cell}");
            assert_eq!(pin.timing.len(), 1, "{cell}");
            let arc = &pin.timing[0];
            assert_eq!((arc.related.as_str(), arc.kind, arc.when.as_deref()), ("A", TimingKind::Combinational(sense), None), "{cell}");
            for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition] {
                assert_eq!(table.as_ref().unwrap().index_2, axis.to_vec(), "{cell}");
            }
            assert!(arc.rise_constraint.is_none() && arc.fall_constraint.is_none());
            assert_eq!(pin.power.len(), 1, "{cell}");
            assert_eq!(pin.power[0].related.as_deref(), Some("A"));
            assert_eq!(pin.power[0].rise.index_2, axis.to_vec());
        }
    }

    #[test]
    fn the_tie_assembles_with_constant_outputs_and_no_arc() {
        let logic = logic("gecas16__tie_1");
        let mut gathered = gathered_for(&logic);
        assert!(gathered.arcs.is_empty() && gathered.capacitance.is_empty());
        let assembled = assemble(&logic, &gathered, 7.5, "tie").unwrap();
        assert!(assembled.latch.is_none());
        assert_eq!(assembled.leakage.len(), 1);
        let pins: Vec<(&str, bool, Option<&str>)> = assembled.pins.iter().map(|p| (p.name.as_str(), p.output, p.function.as_deref())).collect();
        assert_eq!(pins, [("HI", true, Some("1")), ("LO", true, Some("0"))]);
        for pin in &assembled.pins {
            assert!(pin.timing.is_empty() && pin.power.is_empty() && pin.max_capacitance.is_none(), "{pin:?}");
        }

        // No leakage state, or one too many
        gathered.leakage.clear();
        let error = assemble(&logic, &gathered, 7.5, "tie").unwrap_err();
        assert!(error.to_string().contains("gecas16__tie_1: 0 leakage states, expected 1"), "{error}");
        gathered.leakage = vec![(String::new(), 1e-11), (String::new(), 2e-11)];
        assert!(assemble(&logic, &gathered, 7.5, "tie").is_err());
    }

    #[test]
    fn a_static_cell_missing_a_point_fails_with_the_cell_named() {
        let logic = logic("gecas16__buf_8");
        let removals: [Removal; 5] = [
            ("a delay point", |g| g.arcs.values_mut().next().unwrap()[4][4] = None),
            ("a falling edge", |g| g.arcs.retain(|(_, _, rising, _), _| *rising)),
            ("a capacitance", |g| {
                g.capacitance.remove(&(0, false));
            }),
            ("a leakage state", |g| {
                g.leakage.pop();
            }),
            ("a clock arc where there is no clock", |g| {
                let grid = g.arcs.values().next().unwrap().clone();
                g.arcs.insert((Family::Clock, 0, true, None), grid.clone());
                g.arcs.insert((Family::Clock, 0, false, None), grid);
            }),
        ];
        for (what, remove) in removals {
            let mut gathered = gathered_for(&logic);
            remove(&mut gathered);
            let error = assemble(&logic, &gathered, 20.0, "buf").err().unwrap_or_else(|| panic!("{what} was not missed"));
            println!("{what}: {error}");
            assert!(error.to_string().contains("gecas16__buf_8"), "{what}: {error}");
        }
    }
}
