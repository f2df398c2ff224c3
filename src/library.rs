use std::collections::BTreeSet;
use std::path::Path;
use std::rc::Rc;

use toml::{Table, Value};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::nm_from_um;
use crate::prim::{ringed_array, CrossCoupledPair, MosfetArray, TailSide};
use crate::tech::{DeviceKind, Mosfet};
use crate::write::{gds, spice, Output};

/// The cells of the library, built from the parameter file.
#[derive(Debug)]
pub struct Library {
    pub cells: Vec<Rc<Cell>>,
}

/// Reads the keys of one entry, naming the entry and key in every error.
struct Entry<'a> {
    context: String,
    table: &'a Table,
}

impl<'a> Entry<'a> {
    fn new(context: String, value: &'a Value, allowed: &[&str]) -> Result<Entry<'a>> {
        let table = value
            .as_table()
            .ok_or_else(|| Error::parameter(&context, value, "is not a table"))?;
        for key in table.keys() {
            if !allowed.contains(&key.as_str()) {
                return Err(Error::parameter(format!("{context}.{key}"), &table[key], "is not a known parameter"));
            }
        }
        Ok(Entry { context, table })
    }

    fn key(&self, key: &str) -> String {
        format!("{}.{key}", self.context)
    }

    fn get(&self, key: &str) -> Result<&'a Value> {
        self.table.get(key).ok_or_else(|| Error::missing(self.key(key)))
    }

    fn text(&self, key: &str) -> Result<&'a str> {
        let value = self.get(key)?;
        value
            .as_str()
            .ok_or_else(|| Error::parameter(self.key(key), value, "is not a string"))
    }

    fn length(&self, key: &str) -> Result<i64> {
        let value = self.get(key)?;
        let um = match value {
            Value::Float(f) => *f,
            Value::Integer(i) => *i as f64,
            _ => return Err(Error::parameter(self.key(key), value, "is not a number of micrometres")),
        };
        if um <= 0.0 {
            return Err(Error::parameter(self.key(key), value, "must be positive"));
        }
        nm_from_um(&self.key(key), um)
    }

    fn count(&self, key: &str) -> Result<usize> {
        let value = self.get(key)?;
        match value.as_integer() {
            Some(n) if n >= 1 => Ok(n as usize),
            _ => Err(Error::parameter(self.key(key), value, "is not a whole number of at least 1")),
        }
    }

    fn entry(&self, key: &str, allowed: &[&str]) -> Result<Entry<'a>> {
        Entry::new(self.key(key), self.get(key)?, allowed)
    }
}

fn mosfet_array(entry: &Entry, kind: DeviceKind) -> Result<MosfetArray> {
    let width = entry.length("width_um")?;
    let length = entry.length("length_um")?;
    let mosfet = Mosfet::new(kind, width, length).map_err(|e| match e {
        Error::Parameter { name, value, reason } => Error::Parameter {
            name: entry.key(if name == "w" { "width_um" } else { "length_um" }),
            value,
            reason,
        },
        other => other,
    })?;
    MosfetArray::new(mosfet, entry.count("fingers")?)
}

fn device_kind(entry: &Entry) -> Result<DeviceKind> {
    let name = entry.text("kind")?;
    DeviceKind::from_name(name).ok_or_else(|| {
        Error::parameter(
            entry.key("kind"),
            name,
            "is not one of nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt",
        )
    })
}

fn cell_name(entry: &Entry) -> Result<String> {
    let name = entry.text("name")?;
    let valid = !name.is_empty()
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !valid {
        return Err(Error::parameter(entry.key("name"), name, "is not a cell name (letters, digits and _)"));
    }
    Ok(name.to_string())
}

fn entries<'a>(table: &'a Table, section: &str) -> Result<Vec<&'a Value>> {
    match table.get(section) {
        None => Ok(Vec::new()),
        Some(Value::Array(items)) => Ok(items.iter().collect()),
        Some(other) => Err(Error::parameter(section, other, "is not a list of [[tables]]")),
    }
}

impl Library {
    pub fn from_toml(text: &str) -> Result<Library> {
        let table: Table = text
            .parse()
            .map_err(|e: toml::de::Error| Error::parameter("parameter file", "", e.message().to_string()))?;
        for key in table.keys() {
            if !["mosfet_array", "cross_coupled_pair"].contains(&key.as_str()) {
                return Err(Error::parameter(key, &table[key], "is not a known primitive"));
            }
        }
        let mut cells = Vec::new();

        for (i, value) in entries(&table, "mosfet_array")?.into_iter().enumerate() {
            let entry = Entry::new(
                format!("mosfet_array[{i}]"),
                value,
                &["name", "kind", "width_um", "length_um", "fingers"],
            )?;
            let name = cell_name(&entry)?;
            let array = mosfet_array(&entry, device_kind(&entry)?)?;
            cells.push(ringed_array(&name, &array)?);
        }

        for (i, value) in entries(&table, "cross_coupled_pair")?.into_iter().enumerate() {
            let entry = Entry::new(format!("cross_coupled_pair[{i}]"), value, &["name", "nfet", "pfet", "tail"])?;
            let name = cell_name(&entry)?;
            let sizes = ["width_um", "length_um", "fingers"];
            let nfet = mosfet_array(&entry.entry("nfet", &sizes)?, DeviceKind::NfetLvt)?;
            let pfet = mosfet_array(&entry.entry("pfet", &sizes)?, DeviceKind::PfetLvt)?;
            let tail = match entry.text("tail")? {
                "nfet" => TailSide::Nfet,
                "pfet" => TailSide::Pfet,
                other => return Err(Error::parameter(entry.key("tail"), other, "is not nfet or pfet")),
            };
            cells.push(CrossCoupledPair { nfet, pfet, tail }.build(&name)?);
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
        let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
            path: path.to_path_buf(),
            source,
        })?;
        Library::from_toml(&text)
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
