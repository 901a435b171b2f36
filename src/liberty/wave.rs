// Waveforms written by ngspice

use crate::error::{Error, Result};

/// One transient run: a time column and the saved vectors.
#[derive(Clone, Debug)]
pub struct Waves {
    pub time: Vec<f64>,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

impl Waves {
    /// Reads wrdata's output (one scale, with vector names), which must hold
    /// exactly the names asked for and run to `end`.
    pub fn parse(text: &str, names: &[String], end: f64, source: &str) -> Result<Waves> {
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let header: Vec<&str> = lines.next().ok_or_else(|| Error::new(format!("{source}: empty waveform file")))?.split_whitespace().collect();
        let wanted: Vec<&str> = std::iter::once("time").chain(names.iter().map(String::as_str)).collect();
        if header != wanted {
            return Err(Error::new(format!("{source}: columns are '{}', expected '{}'", header.join(" "), wanted.join(" "))));
        }
        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len()];
        for (row, line) in lines.enumerate() {
            let values: Vec<f64> = line
                .split_whitespace()
                .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| Error::new(format!("{source}: row {} is not numbers: '{}'", row + 1, line.trim())))?;
            if values.len() != names.len() + 1 {
                return Err(Error::new(format!("{source}: row {} has {} values, expected {}", row + 1, values.len(), names.len() + 1)));
            }
            if time.last().is_some_and(|&t| values[0] < t) {
                return Err(Error::new(format!("{source}: time runs backwards at row {}", row + 1)));
            }
            time.push(values[0]);
            for (column, value) in columns.iter_mut().zip(&values[1..]) {
                column.push(*value);
            }
        }
        match time.last() {
            Some(&last) if last >= end * (1.0 - 1e-6) && time.len() >= 2 => Ok(Waves { time, names: names.to_vec(), columns }),
            Some(&last) => Err(Error::new(format!("{source}: the run stops at {last:.4e} s, short of {end:.4e} s"))),
            None => Err(Error::new(format!("{source}: no rows"))),
        }
    }

    pub fn signal(&self, name: &str) -> Result<&[f64]> {
        self.names
            .iter()
            .position(|n| n == name)
            .map(|k| self.columns[k].as_slice())
            .ok_or_else(|| Error::new(format!("no vector {name} was saved")))
    }

    /// Times at which a signal crosses a level in one direction, linearly
    /// interpolated between points, from `from` on
    pub fn crossings(&self, name: &str, level: f64, rising: bool, from: f64) -> Result<Vec<f64>> {
        let values = self.signal(name)?;
        let sign = if rising { 1.0 } else { -1.0 };
        let mut found = Vec::new();
        for k in 1..values.len() {
            let (before, after) = (sign * (values[k - 1] - level), sign * (values[k] - level));
            if before < 0.0 && after >= 0.0 {
                let share = before / (before - after);
                let time = self.time[k - 1] + share * (self.time[k] - self.time[k - 1]);
                if time >= from {
                    found.push(time);
                }
            }
        }
        Ok(found)
    }

    /// The last value of a signal
    pub fn last(&self, name: &str) -> Result<f64> {
        Ok(*self.signal(name)?.last().expect("a parsed run has rows"))
    }

    /// A signal's value at a time inside the run, linearly interpolated
    pub fn at(&self, name: &str, time: f64) -> Result<f64> {
        let values = self.signal(name)?;
        let (first, last) = (self.time[0], *self.time.last().expect("a parsed run has rows"));
        if !(time >= first && time <= last) {
            return Err(Error::new(format!("{name} at {time:.4e} s lies outside the run, {first:.4e} to {last:.4e} s")));
        }
        let k = self.time.partition_point(|t| *t < time).max(1);
        let (t0, t1) = (self.time[k - 1], self.time[k]);
        if t1 <= t0 {
            return Ok(values[k]);
        }
        Ok(values[k - 1] + (time - t0) / (t1 - t0) * (values[k] - values[k - 1]))
    }

    /// Extremes of a signal from a time on
    pub fn range(&self, name: &str, from: f64) -> Result<(f64, f64)> {
        let values = self.signal(name)?;
        let kept = values.iter().zip(&self.time).filter(|(_, t)| **t >= from).map(|(v, _)| *v);
        let (low, high) = kept.fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(v), hi.max(v)));
        if low > high {
            return Err(Error::new(format!("no point of {name} after {from:.4e} s")));
        }
        Ok((low, high))
    }

    /// Charge that a current vector carries between two times, less the
    /// standing current at the end of the run
    pub fn charge(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        let values = self.signal(name)?;
        let standing = *values.last().expect("a parsed run has rows");
        let mut total = 0.0;
        for k in 1..values.len() {
            let (t0, t1) = (self.time[k - 1].max(from), self.time[k].min(to));
            if t1 <= t0 {
                continue;
            }
            let at = |t: f64| {
                let share = (t - self.time[k - 1]) / (self.time[k] - self.time[k - 1]);
                values[k - 1] + share * (values[k] - values[k - 1]) - standing
            };
            total += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
        }
        Ok(total)
    }
}

/// Delay from an input's crossing to the last crossing of the output's
/// threshold, and the output's slew between its lower and upper thresholds
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
}

/// Thresholds as shares of the swing
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
}

pub const THRESHOLDS: Thresholds = Thresholds { delay: 0.5, lower: 0.2, upper: 0.8 };

/// The output edge that follows an input edge which starts at `from` and
/// crosses its threshold at `at`. A slow input edge can let the output
/// cross first, so the delay may be negative.
pub fn output_edge(waves: &Waves, output: &str, rising: bool, from: f64, at: f64, vdd: f64, marks: Thresholds) -> Result<Edge> {
    let level = |share: f64| share * vdd;
    let (first_mark, last_mark) = if rising { (marks.lower, marks.upper) } else { (marks.upper, marks.lower) };
    let middle = waves.crossings(output, level(marks.delay), rising, from)?;
    let first = waves.crossings(output, level(first_mark), rising, from)?;
    let last = waves.crossings(output, level(last_mark), rising, from)?;
    let sense = if rising { "rise" } else { "fall" };
    match (first.last(), middle.last(), last.last()) {
        (Some(&start), Some(&mid), Some(&stop)) if stop >= start => Ok(Edge { delay: mid - at, slew: stop - start }),
        _ => Err(Error::new(format!(
            "{output} does not {sense} through {:.0} %, {:.0} % and {:.0} % of {vdd} V after {from:.4e} s",
            100.0 * marks.lower,
            100.0 * marks.delay,
            100.0 * marks.upper
        ))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp_waves(points: &[(f64, f64)], end: f64) -> Waves {
        let mut text = String::from("time v(y) i(vvpwr)\n");
        for (t, v) in points {
            text.push_str(&format!("{t:e} {v:e} {:e}\n", -1e-6 * v));
        }
        Waves::parse(&text, &["v(y)".to_string(), "i(vvpwr)".to_string()], end, "test").unwrap()
    }

    #[test]
    fn a_value_between_points_is_interpolated_and_one_outside_the_run_fails() {
        let waves = ramp_waves(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (3e-9, 1.8)], 3e-9);
        assert!((waves.at("v(y)", 1.25e-9).unwrap() - 0.45).abs() < 1e-12);
        assert_eq!(waves.at("v(y)", 0.0).unwrap(), 0.0);
        assert_eq!(waves.at("v(y)", 3e-9).unwrap(), 1.8);
        assert!(waves.at("v(y)", 3.0001e-9).is_err());
        assert!(waves.at("v(y)", -1e-15).is_err());
        assert!(waves.at("v(y)", f64::NAN).is_err());
        assert!(waves.at("v(x)", 1e-9).is_err());
    }

    #[test]
    fn a_rise_just_past_the_upper_threshold_is_measured() {
        // 0 to 1.8 V over 1 ns from 1 ns: 20 % at 1.2 ns, 50 % at 1.5 ns
        let waves = ramp_waves(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (3e-9, 1.8)], 3e-9);
        let edge = output_edge(&waves, "v(y)", true, 1e-9, 1e-9, 1.8, THRESHOLDS).unwrap();
        assert!((edge.delay - 0.5e-9).abs() < 1e-15, "{edge:?}");
        assert!((edge.slew - 0.6e-9).abs() < 1e-15, "{edge:?}");
    }

    #[test]
    fn an_edge_that_stops_short_of_a_threshold_fails() {
        // Reaches 79.9 % of the swing, just short of the upper threshold
        let top = 0.799 * 1.8;
        let waves = ramp_waves(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, top), (3e-9, top)], 3e-9);
        let error = output_edge(&waves, "v(y)", true, 1e-9, 1e-9, 1.8, THRESHOLDS).unwrap_err();
        assert!(error.to_string().contains("does not rise"), "{error}");

        // Just past it, the edge is measured
        let top = 0.801 * 1.8;
        let waves = ramp_waves(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, top), (3e-9, top)], 3e-9);
        assert!(output_edge(&waves, "v(y)", true, 1e-9, 1e-9, 1.8, THRESHOLDS).is_ok());
    }

    #[test]
    fn a_fall_is_measured_from_its_upper_threshold() {
        let waves = ramp_waves(&[(0.0, 1.8), (1e-9, 1.8), (3e-9, 0.0), (4e-9, 0.0)], 4e-9);
        let edge = output_edge(&waves, "v(y)", false, 0.5e-9, 0.5e-9, 1.8, THRESHOLDS).unwrap();
        assert!((edge.delay - 1.5e-9).abs() < 1e-15, "{edge:?}");
        assert!((edge.slew - 1.2e-9).abs() < 1e-15, "{edge:?}");
        assert!(output_edge(&waves, "v(y)", true, 0.5e-9, 0.5e-9, 1.8, THRESHOLDS).is_err());
    }

    #[test]
    fn a_glitch_counts_by_its_last_crossing() {
        // Up through 50 %, back down, then up for good
        let points = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, 1.0), (1.4e-9, 0.2), (2e-9, 0.2), (3e-9, 1.8), (4e-9, 1.8)];
        let waves = ramp_waves(&points, 4e-9);
        let edge = output_edge(&waves, "v(y)", true, 1e-9, 1e-9, 1.8, THRESHOLDS).unwrap();
        // 0.9 V is crossed for good at 2 ns + 0.7 / 1.6 ns
        assert!((edge.delay - 1.4375e-9).abs() < 1e-15, "{edge:?}");
    }

    #[test]
    fn an_output_ahead_of_a_slow_input_gives_a_negative_delay() {
        // The input crosses 50 % at 2 ns, the output at 1.5 ns
        let waves = ramp_waves(&[(0.0, 0.0), (1e-9, 0.0), (2e-9, 1.8), (3e-9, 1.8)], 3e-9);
        let edge = output_edge(&waves, "v(y)", true, 0.5e-9, 2e-9, 1.8, THRESHOLDS).unwrap();
        assert!((edge.delay + 0.5e-9).abs() < 1e-15, "{edge:?}");
        assert!(output_edge(&waves, "v(y)", true, 1.6e-9, 2e-9, 1.8, THRESHOLDS).is_err());
    }

    #[test]
    fn charge_leaves_out_the_standing_current() {
        let text = "time i(v)\n0 1e-9\n1e-9 1e-3\n2e-9 1e-9\n3e-9 1e-9\n";
        let waves = Waves::parse(text, &["i(v)".to_string()], 3e-9, "test").unwrap();
        let charge = waves.charge("i(v)", 0.0, 3e-9).unwrap();
        assert!((charge - 1e-12).abs() < 1e-17, "{charge:e}");
    }

    #[test]
    fn garbled_or_short_output_fails() {
        let names = ["v(y)".to_string()];
        assert!(Waves::parse("", &names, 1e-9, "t").is_err());
        assert!(Waves::parse("time v(x)\n0 0\n1e-9 0\n", &names, 1e-9, "t").is_err());
        assert!(Waves::parse("time v(y)\n0 0\n1e-9 nan\n", &names, 1e-9, "t").is_err());
        assert!(Waves::parse("time v(y)\n0 0\n1e-9\n", &names, 1e-9, "t").is_err());
        assert!(Waves::parse("time v(y)\n0 0\n0.5e-9 0\n", &names, 1e-9, "t").is_err());
        assert!(Waves::parse("time v(y)\n0 0\n1e-9 1.0\n", &names, 1e-9, "t").is_ok());
    }
}
