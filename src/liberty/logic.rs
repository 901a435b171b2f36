// Cell behaviour for characterisation

use crate::cells::{is_supply, CellSpec};
use crate::error::{Error, Result};

/// A clocked cell as the characteriser sees it: inputs that move in
/// complementary pairs, and outputs that follow the data while C is low.
#[derive(Clone, Debug)]
pub struct Logic {
    pub cell: String,
    /// Signal inputs in the schematic's port order
    pub inputs: Vec<&'static str>,
    pub outputs: Vec<&'static str>,
    /// The clock pin and its complement
    pub clock: Pair,
    /// Data pins, each with its complement where the cell takes one
    pub data: Vec<Pair>,
    pub kind: Kind,
    /// Liberty's data_in of the latch group
    pub data_in: &'static str,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Pair {
    pub pin: &'static str,
    pub complement: Option<&'static str>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Inverter,
    Nand,
    Nor,
    Xor,
}

impl Logic {
    pub fn of(spec: &CellSpec) -> Result<Logic> {
        let name = spec.name;
        let base = name.trim_start_matches("gecas16__");
        let (kind, data_in) = if base.starts_with("c2lat_") {
            (Kind::Inverter, "!D")
        } else if base.starts_with("c2nand2_") {
            (Kind::Nand, "!(A&B)")
        } else if base.starts_with("c2nor2_") {
            (Kind::Nor, "!(A|B)")
        } else if base.starts_with("c2xor2_") {
            (Kind::Xor, "A^B")
        } else {
            return Err(Error::new(format!("{name}: not a clocked cell, so it has no Liberty arcs")));
        };
        let outputs: Vec<&'static str> = match kind {
            Kind::Xor => vec!["X", "X_N"],
            _ => vec!["Y"],
        };
        let inputs: Vec<&'static str> = spec.ports.iter().copied().filter(|p| !is_supply(p)).filter(|p| !outputs.contains(p)).collect();
        let data = match kind {
            Kind::Inverter => vec![Pair { pin: "D", complement: None }],
            Kind::Nand | Kind::Nor => {
                vec![Pair { pin: "A", complement: None }, Pair { pin: "B", complement: None }]
            }
            Kind::Xor => vec![Pair { pin: "A", complement: Some("A_N") }, Pair { pin: "B", complement: Some("B_N") }],
        };
        let logic = Logic {
            cell: name.to_string(),
            inputs,
            outputs,
            clock: Pair { pin: "C", complement: Some("CB") },
            data,
            kind,
            data_in,
        };
        for pin in logic.data.iter().chain([&logic.clock]).flat_map(|p| [Some(p.pin), p.complement]).flatten() {
            if !logic.inputs.contains(&pin) {
                return Err(Error::new(format!("{name}: the schematic's ports have no {pin}")));
            }
        }
        Ok(logic)
    }

    /// Output levels while the cell is open, for the data values in the
    /// order of `data`
    pub fn outputs_for(&self, data: &[bool]) -> Vec<bool> {
        let value = match self.kind {
            Kind::Inverter => !data[0],
            Kind::Nand => !(data[0] && data[1]),
            Kind::Nor => !(data[0] || data[1]),
            Kind::Xor => data[0] ^ data[1],
        };
        match self.kind {
            Kind::Xor => vec![value, !value],
            _ => vec![value],
        }
    }

    /// Every data vector, in binary order with the first pin most significant
    pub fn data_vectors(&self) -> Vec<Vec<bool>> {
        let count = self.data.len();
        (0..1u32 << count).map(|bits| (0..count).map(|k| bits >> (count - 1 - k) & 1 == 1).collect()).collect()
    }

    /// The input levels for data values and a clock level; complements
    /// take the opposite level
    pub fn levels(&self, data: &[bool], clock: bool) -> Vec<bool> {
        let mut levels = vec![false; self.inputs.len()];
        let pairs = self.data.iter().zip(data.iter().copied()).chain([(&self.clock, clock)]);
        for (pair, level) in pairs {
            levels[self.index(pair.pin)] = level;
            if let Some(other) = pair.complement {
                levels[self.index(other)] = !level;
            }
        }
        levels
    }

    pub fn index(&self, pin: &str) -> usize {
        self.inputs.iter().position(|p| *p == pin).expect("pin is an input of the cell")
    }

    /// The pins that one move of a pair turns over
    pub fn pins_of(&self, pair: &Pair) -> Vec<usize> {
        [Some(pair.pin), pair.complement].into_iter().flatten().map(|p| self.index(p)).collect()
    }

    /// Liberty's when text for a data vector, in terms of the true pins
    pub fn when(&self, data: &[bool], skip: Option<usize>) -> String {
        let terms: Vec<String> = self
            .data
            .iter()
            .zip(data)
            .enumerate()
            .filter(|(k, _)| Some(*k) != skip)
            .map(|(_, (pair, level))| if *level { pair.pin.to_string() } else { format!("!{}", pair.pin) })
            .collect();
        terms.join("&")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;

    #[test]
    fn every_clocked_cell_has_its_pins() {
        for spec in cells::library().iter().filter(|s| s.name.contains("__c2")) {
            let logic = Logic::of(spec).unwrap();
            assert!(logic.inputs.contains(&"C") && logic.inputs.contains(&"CB"), "{}", spec.name);
        }
        assert!(Logic::of(&cells::find("gecas16__tap_1").unwrap()).is_err());
    }

    #[test]
    fn functions_follow_the_data() {
        let nand = Logic::of(&cells::find("gecas16__c2nand2_1").unwrap()).unwrap();
        let nor = Logic::of(&cells::find("gecas16__c2nor2_1").unwrap()).unwrap();
        let xor = Logic::of(&cells::find("gecas16__c2xor2_1").unwrap()).unwrap();
        let lat = Logic::of(&cells::find("gecas16__c2lat_1").unwrap()).unwrap();
        assert_eq!(nand.outputs_for(&[true, true]), vec![false]);
        assert_eq!(nand.outputs_for(&[true, false]), vec![true]);
        assert_eq!(nor.outputs_for(&[false, false]), vec![true]);
        assert_eq!(nor.outputs_for(&[false, true]), vec![false]);
        assert_eq!(xor.outputs_for(&[true, false]), vec![true, false]);
        assert_eq!(xor.outputs_for(&[true, true]), vec![false, true]);
        assert_eq!(lat.outputs_for(&[false]), vec![true]);
    }

    #[test]
    fn complements_take_the_other_level() {
        let xor = Logic::of(&cells::find("gecas16__c2xor2_1").unwrap()).unwrap();
        let levels = xor.levels(&[true, false], false);
        let at = |pin: &str| levels[xor.index(pin)];
        assert!(at("A") && !at("A_N") && !at("B") && at("B_N") && !at("C") && at("CB"));
        assert_eq!(xor.when(&[true, false], None), "A&!B");
        assert_eq!(xor.when(&[true, false], Some(0)), "!B");
    }
}
