// Cell behaviour for characterisation

use crate::cells::{is_supply, CellSpec};
use crate::error::{Error, Result};

/// A cell as the characteriser sees it. A clocked cell follows its data
/// while C is low and holds while C is high, and its inputs move in
/// complementary pairs. A static cell follows its data at once.
#[derive(Clone, Debug)]
pub struct Logic {
    pub cell: String,
    /// Signal inputs in the schematic's port order
    pub inputs: Vec<&'static str>,
    pub outputs: Vec<&'static str>,
    /// The clock pin and its complement; none in a static cell
    pub clock: Option<Pair>,
    /// Data pins, each with its complement where the cell takes one
    pub data: Vec<Pair>,
    pub kind: Kind,
    /// Liberty's function of each output
    pub functions: Vec<&'static str>,
    /// Liberty's data_in of the latch group, naming every data pin and its
    /// complement so that each one's arcs are the latch's; none in a static
    /// cell
    pub data_in: Option<&'static str>,
    /// The number that ends the cell's name
    pub drive: u32,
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
    Buffer,
    Tie,
}

/// The kind of a characterised cell and whether it is clocked, from its
/// name; none for the tap and fill cells
pub fn kind_of(name: &str) -> Option<(Kind, bool)> {
    let base = name.strip_prefix("gecas16__")?;
    let prefixes = [
        ("c2lat_", Kind::Inverter, true),
        ("c2nand2_", Kind::Nand, true),
        ("c2nor2_", Kind::Nor, true),
        ("c2xor2_", Kind::Xor, true),
        ("inv_", Kind::Inverter, false),
        ("clkinv_", Kind::Inverter, false),
        ("buf_", Kind::Buffer, false),
        ("tie_", Kind::Tie, false),
    ];
    prefixes.iter().find(|(prefix, _, _)| base.starts_with(prefix)).map(|&(_, kind, clocked)| (kind, clocked))
}

/// The drive strength that ends a cell's name, as in inv_4
pub fn drive(name: &str) -> Result<u32> {
    let suffix = name.rsplit_once('_').map(|(_, suffix)| suffix).unwrap_or("");
    suffix
        .parse::<u32>()
        .ok()
        .filter(|d| *d > 0 && !suffix.starts_with('0'))
        .ok_or_else(|| Error::new(format!("{name}: the name ends in no drive strength ('_{suffix}')")))
}

impl Logic {
    pub fn of(spec: &CellSpec) -> Result<Logic> {
        let name = spec.name;
        let (kind, clocked) = kind_of(name).ok_or_else(|| Error::new(format!("{name}: neither a clocked nor a static logic cell, so it has no Liberty arcs")))?;
        let drive = drive(name)?;
        let outputs: Vec<&'static str> = match (kind, clocked) {
            (Kind::Xor, _) => vec!["X", "X_N"],
            (Kind::Buffer, _) => vec!["X"],
            (Kind::Tie, _) => vec!["HI", "LO"],
            _ => vec!["Y"],
        };
        let inputs: Vec<&'static str> = spec.ports.iter().copied().filter(|p| !is_supply(p)).filter(|p| !outputs.contains(p)).collect();
        let single = |pin: &'static str| vec![Pair { pin, complement: None }];
        let data = match (kind, clocked) {
            (Kind::Inverter, true) => single("D"),
            (Kind::Nand | Kind::Nor, _) => vec![Pair { pin: "A", complement: None }, Pair { pin: "B", complement: None }],
            (Kind::Xor, _) => vec![Pair { pin: "A", complement: Some("A_N") }, Pair { pin: "B", complement: Some("B_N") }],
            (Kind::Tie, _) => Vec::new(),
            _ => single("A"),
        };
        let (functions, data_in) = match (kind, clocked) {
            (Kind::Xor, _) => (vec!["IQ", "IQN"], Some("(A&B_N)|(A_N&B)")),
            (Kind::Inverter, true) => (vec!["IQ"], Some("!D")),
            (Kind::Nand, _) => (vec!["IQ"], Some("!(A&B)")),
            (Kind::Nor, _) => (vec!["IQ"], Some("!(A|B)")),
            (Kind::Inverter, false) => (vec!["!A"], None),
            (Kind::Buffer, _) => (vec!["A"], None),
            (Kind::Tie, _) => (vec!["1", "0"], None),
        };
        let logic = Logic {
            cell: name.to_string(),
            inputs,
            outputs,
            clock: clocked.then_some(Pair { pin: "C", complement: Some("CB") }),
            data,
            kind,
            functions,
            data_in,
            drive,
        };

        // Check the pins against the schematic's ports
        for output in &logic.outputs {
            if !spec.ports.contains(output) {
                return Err(Error::new(format!("{name}: the schematic's ports have no {output}")));
            }
        }
        for pin in logic.data.iter().chain(&logic.clock).flat_map(|p| [Some(p.pin), p.complement]).flatten() {
            if !logic.inputs.contains(&pin) {
                return Err(Error::new(format!("{name}: the schematic's ports have no {pin}")));
            }
        }
        let paired = logic.data.iter().chain(&logic.clock).map(|p| 1 + p.complement.is_some() as usize).sum::<usize>();
        if paired != logic.inputs.len() {
            return Err(Error::new(format!("{name}: the schematic's inputs {} are not those of its function", logic.inputs.join(" "))));
        }
        Ok(logic)
    }

    pub fn clocked(&self) -> bool {
        self.clock.is_some()
    }

    /// Output levels while the cell is open, for the data values in the
    /// order of `data`
    pub fn outputs_for(&self, data: &[bool]) -> Vec<bool> {
        let value = match self.kind {
            Kind::Inverter => !data[0],
            Kind::Nand => !(data[0] && data[1]),
            Kind::Nor => !(data[0] || data[1]),
            Kind::Xor => data[0] ^ data[1],
            Kind::Buffer => data[0],
            Kind::Tie => true,
        };
        match self.kind {
            Kind::Xor | Kind::Tie => vec![value, !value],
            _ => vec![value],
        }
    }

    /// Every data vector, in binary order with the first pin most significant
    pub fn data_vectors(&self) -> Vec<Vec<bool>> {
        let count = self.data.len();
        (0..1u32 << count).map(|bits| (0..count).map(|k| bits >> (count - 1 - k) & 1 == 1).collect()).collect()
    }

    /// The input levels for data values and a clock level; complements
    /// take the opposite level, and a static cell has no clock to set
    pub fn levels(&self, data: &[bool], clock: bool) -> Vec<bool> {
        let mut levels = vec![false; self.inputs.len()];
        let pairs = self.data.iter().zip(data.iter().copied()).chain(self.clock.iter().map(|c| (c, clock)));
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

    fn logic(name: &str) -> Logic {
        Logic::of(&cells::find(name).unwrap()).unwrap()
    }

    #[test]
    fn every_clocked_cell_has_its_pins() {
        for spec in cells::library().iter().filter(|s| s.name.contains("__c2")) {
            let logic = Logic::of(spec).unwrap();
            assert!(logic.clocked(), "{}", spec.name);
            assert!(logic.inputs.contains(&"C") && logic.inputs.contains(&"CB"), "{}", spec.name);
        }
        for name in ["gecas16__tap_1", "gecas16__fill_4"] {
            assert!(kind_of(name).is_none(), "{name}");
            let message = Logic::of(&cells::find(name).unwrap()).unwrap_err().to_string();
            assert!(message.contains("has no Liberty arcs"), "{message}");
        }
    }

    #[test]
    fn static_cells_have_no_clock() {
        let expected = [
            ("gecas16__inv_1", &["A"][..], &["Y"][..], &["!A"][..], 1),
            ("gecas16__inv_4", &["A"], &["Y"], &["!A"], 4),
            ("gecas16__clkinv_16", &["A"], &["Y"], &["!A"], 16),
            ("gecas16__buf_8", &["A"], &["X"], &["A"], 8),
            ("gecas16__tie_1", &[], &["HI", "LO"], &["1", "0"], 1),
        ];
        for (name, inputs, outputs, functions, drive) in expected {
            let logic = logic(name);
            println!("{name}: inputs {:?}, outputs {:?}, functions {:?}", logic.inputs, logic.outputs, logic.functions);
            assert!(!logic.clocked() && logic.data_in.is_none(), "{name}");
            assert_eq!((logic.inputs.as_slice(), logic.outputs.as_slice(), logic.functions.as_slice()), (inputs, outputs, functions), "{name}");
            assert_eq!(logic.drive, drive, "{name}");
        }

        // The tie has one state, with HI high and LO low
        let tie = logic("gecas16__tie_1");
        assert_eq!(tie.data_vectors(), vec![Vec::<bool>::new()]);
        assert_eq!(tie.outputs_for(&[]), vec![true, false]);
        assert!(tie.levels(&[], false).is_empty());
        assert_eq!(tie.when(&[], None), "");
    }

    #[test]
    fn the_inverter_inverts_and_the_buffer_follows() {
        let inv = logic("gecas16__clkinv_16");
        let buf = logic("gecas16__buf_8");
        assert_eq!((inv.outputs_for(&[false]), inv.outputs_for(&[true])), (vec![true], vec![false]));
        assert_eq!((buf.outputs_for(&[false]), buf.outputs_for(&[true])), (vec![false], vec![true]));

        // The clock level is ignored where there is no clock
        assert_eq!(inv.levels(&[true], false), vec![true]);
        assert_eq!(inv.levels(&[true], true), vec![true]);
        assert_eq!((inv.when(&[false], None), inv.when(&[true], None)), ("!A".to_string(), "A".to_string()));
    }

    #[test]
    fn a_drive_is_the_number_that_ends_the_name() {
        assert_eq!(drive("gecas16__clkinv_16").unwrap(), 16);
        assert_eq!(drive("gecas16__c2lat_2").unwrap(), 2);
        for garbled in ["gecas16__inv_0", "gecas16__inv_x", "gecas16__inv_04", "gecas16__inv_", "gecas16__inv_-1", "inv"] {
            let message = drive(garbled).unwrap_err().to_string();
            println!("refused: {message}");
            assert!(message.contains(garbled) && message.contains("no drive strength"), "{message}");
        }
    }

    #[test]
    fn a_static_cell_with_ports_of_another_function_is_refused() {
        // An inverter whose schematic names its output X, a buffer with two inputs
        let wrong = [
            ("gecas16__inv_1", &["A", "VGND", "VNB", "VPB", "VPWR", "X"][..], "no Y"),
            ("gecas16__buf_8", &["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"], "inputs A B are not those"),
            ("gecas16__tie_1", &["HI", "VGND", "VNB", "VPB", "VPWR"], "no LO"),
        ];
        for (name, ports, expected) in wrong {
            let spec = cells::CellSpec { ports, ..cells::find(name).unwrap() };
            let message = Logic::of(&spec).unwrap_err().to_string();
            println!("refused: {message}");
            assert!(message.contains(name) && message.contains(expected), "{message}");
        }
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
    fn the_latch_takes_every_data_pin() {
        for spec in cells::library().iter().filter(|spec| spec.name.contains("__c2")) {
            let logic = Logic::of(spec).unwrap();
            let data_in = logic.data_in.unwrap();
            let named: Vec<&str> = data_in.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).filter(|w| !w.is_empty()).collect();
            for pair in &logic.data {
                for pin in std::iter::once(pair.pin).chain(pair.complement) {
                    assert!(named.contains(&pin), "{}: {data_in} leaves out {pin}", spec.name);
                }
            }
        }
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
