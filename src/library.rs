use std::collections::BTreeSet;
use std::path::Path;
use std::rc::Rc;

use serde::de::{self, Unexpected};
use serde::Deserialize;

use crate::cell::Cell;
use crate::error::{read_file, Error, Result};
use crate::geom::{nm_from_um, GRID};
use crate::prim::{ringed_array, CrossCoupledPair, MosfetArray, TailSide};
use crate::tech::{DeviceKind, Mosfet};
use crate::write::{gds, spice, Output};

/// The cells of the library, built from the parameter file.
#[derive(Debug)]
pub struct Library {
    pub cells: Vec<Rc<Cell>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ParameterFile {
    #[serde(default)]
    mosfet_array: Vec<ArrayEntry>,
    #[serde(default)]
    cross_coupled_pair: Vec<PairEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ArrayEntry {
    name: CellName,
    kind: Kind,
    width_um: Length,
    length_um: Length,
    fingers: Fingers,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PairEntry {
    name: CellName,
    nfet: Sizes,
    pfet: Sizes,
    tail: Tail,
}

/// Finger sizes of one side of a pair, whose side fixes the device kind.
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Sizes {
    width_um: Length,
    length_um: Length,
    fingers: Fingers,
}

/// A length written in micrometres, held in nanometres. Serde's f64 also
/// takes a TOML integer, so `width_um = 1` reads as 1 um.
#[derive(Clone, Copy, Deserialize)]
#[serde(try_from = "f64")]
struct Length(i64);

#[derive(Clone, Copy, Deserialize)]
#[serde(try_from = "i64")]
struct Fingers(usize);

#[derive(Deserialize)]
#[serde(try_from = "String")]
struct CellName(String);

#[derive(Deserialize)]
#[serde(try_from = "String")]
struct Kind(DeviceKind);

#[derive(Deserialize)]
#[serde(try_from = "String")]
struct Tail(TailSide);

fn invalid(unexpected: Unexpected, expected: &str) -> de::value::Error {
    de::Error::invalid_value(unexpected, &expected)
}

impl TryFrom<f64> for Length {
    type Error = de::value::Error;

    fn try_from(um: f64) -> std::result::Result<Length, Self::Error> {
        match nm_from_um(um) {
            Some(nm) if nm > 0 => Ok(Length(nm)),
            _ => Err(invalid(
                Unexpected::Float(um),
                &format!("a positive length in micrometres on the {GRID} nm grid"),
            )),
        }
    }
}

impl TryFrom<i64> for Fingers {
    type Error = de::value::Error;

    fn try_from(count: i64) -> std::result::Result<Fingers, Self::Error> {
        match usize::try_from(count) {
            Ok(count) if count >= 1 => Ok(Fingers(count)),
            _ => Err(invalid(Unexpected::Signed(count), "a whole number of at least 1")),
        }
    }
}

impl TryFrom<String> for CellName {
    type Error = de::value::Error;

    fn try_from(name: String) -> std::result::Result<CellName, Self::Error> {
        let mut chars = name.chars();
        let valid = chars.next().is_some_and(|c| c.is_ascii_alphabetic())
            && chars.all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !valid {
            return Err(invalid(
                Unexpected::Str(&name),
                "a cell name of letters, digits and _ that starts with a letter",
            ));
        }
        Ok(CellName(name))
    }
}

impl TryFrom<String> for Kind {
    type Error = de::value::Error;

    fn try_from(name: String) -> std::result::Result<Kind, Self::Error> {
        DeviceKind::from_name(&name).map(Kind).ok_or_else(|| {
            invalid(
                Unexpected::Str(&name),
                "one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt",
            )
        })
    }
}

impl TryFrom<String> for Tail {
    type Error = de::value::Error;

    fn try_from(name: String) -> std::result::Result<Tail, Self::Error> {
        match name.as_str() {
            "nfet" => Ok(Tail(TailSide::Nfet)),
            "pfet" => Ok(Tail(TailSide::Pfet)),
            _ => Err(invalid(Unexpected::Str(&name), "nfet or pfet")),
        }
    }
}

impl ArrayEntry {
    fn sizes(&self) -> Sizes {
        Sizes {
            width_um: self.width_um,
            length_um: self.length_um,
            fingers: self.fingers,
        }
    }
}

impl Sizes {
    /// The array of these sizes. `entry` is the path of the sizes in the file,
    /// so that a size outside the kit's bins is named by its key.
    fn array(&self, kind: DeviceKind, entry: &str) -> Result<MosfetArray> {
        MosfetArray::new(finger(kind, self.width_um.0, self.length_um.0, entry)?, self.fingers.0)
    }
}

/// Reads a parameter file of any shape. A refusal names the key path, and
/// the file too when `file` gives it.
pub fn read<T: de::DeserializeOwned>(text: &str, file: Option<&Path>) -> Result<T> {
    let within = |name: String| match file {
        Some(path) => format!("{} {name}", path.display()),
        None => name,
    };
    let value: toml::Value = text.parse().map_err(|error: toml::de::Error| Error::Invalid {
        name: within(String::from("file")),
        reason: error.message().to_string(),
    })?;
    serde_path_to_error::deserialize(value).map_err(|error| match refusal(error) {
        Error::Parameter { name, value, reason } => Error::Parameter {
            name: within(name),
            value,
            reason,
        },
        Error::Invalid { name, reason } => Error::Invalid {
            name: within(name),
            reason,
        },
        other => other,
    })
}

/// Reads a parameter file from disk.
pub fn load<T: de::DeserializeOwned>(path: &Path) -> Result<T> {
    read(&read_file(path)?, Some(path))
}

/// One finger of the kit's device, refused with the entry's own keys when
/// it lies off the grid or outside the kit's bins.
pub fn finger(kind: DeviceKind, width: i64, length: i64, entry: &str) -> Result<Mosfet> {
    Mosfet::new(kind, width, length).map_err(|error| match error {
        Error::Parameter { name, value, reason } => Error::Parameter {
            name: format!("{entry}.{}", if name == "w" { "width_um" } else { "length_um" }),
            value,
            reason,
        },
        other => other,
    })
}

/// Serde reports a missing key on the table that lacks it and names the key
/// only in its message, in the fixed form "missing field `key`". We move the
/// key onto the path so that the refusal names it like any other.
fn refusal(error: serde_path_to_error::Error<toml::de::Error>) -> Error {
    let path = error.path().to_string();
    let message = error.inner().message();
    match message.strip_prefix("missing field `").and_then(|rest| rest.strip_suffix('`')) {
        Some(key) => Error::missing(format!("{path}.{key}")),
        None => Error::Invalid {
            name: path,
            reason: message.to_string(),
        },
    }
}

impl Library {
    pub fn from_toml(text: &str) -> Result<Library> {
        let file: ParameterFile = read(text, None)?;
        let mut cells = Vec::new();

        for (i, entry) in file.mosfet_array.into_iter().enumerate() {
            let array = entry.sizes().array(entry.kind.0, &format!("mosfet_array[{i}]"))?;
            cells.push(ringed_array(&entry.name.0, &array)?);
        }

        for (i, entry) in file.cross_coupled_pair.into_iter().enumerate() {
            let entry_path = format!("cross_coupled_pair[{i}]");
            let nfet = entry.nfet.array(DeviceKind::NfetLvt, &format!("{entry_path}.nfet"))?;
            let pfet = entry.pfet.array(DeviceKind::PfetLvt, &format!("{entry_path}.pfet"))?;
            let tail = entry.tail.0;
            cells.push(CrossCoupledPair { nfet, pfet, tail }.build(&entry.name.0)?);
        }

        let mut names = BTreeSet::new();
        for cell in &cells {
            if !names.insert(cell.name.clone()) {
                return Err(Error::parameter("name", &cell.name, "names two library cells"));
            }
        }
        Ok(Library { cells })
    }

    pub fn load(path: &Path) -> Result<Library> {
        Library::from_toml(&read_file(path)?)
    }

    /// Every view of every cell, rendered but not yet written.
    pub fn render(&self, out: &Path) -> Result<Output> {
        let mut output = Output::default();
        for cell in &self.cells {
            let gds_path = out.join("gds").join(format!("{}.gds", cell.name));
            let bytes = gds::bytes(cell, &gds_path)?;
            output.add(gds_path, bytes);
            output.add(
                out.join("spice").join(format!("{}.spice", cell.name)),
                spice::netlist(cell).into_bytes(),
            );
        }
        Ok(output)
    }
}
