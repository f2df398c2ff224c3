use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{read_file, Error, Result};

/// One corner of the specification with the bench conditions it carries.
/// Keys that the sizing does not use, such as the corner's res and cap, are
/// left to signoff, which validates the whole file.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub params: Conditions,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Conditions {
    pub vcm: f64,
    pub fclk: f64,
    pub dvin: f64,
    pub cload: f64,
}

/// One row of the specification: a figure with its upper bound, if any.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    #[serde(default)]
    pub max: Option<f64>,
}

#[derive(Deserialize)]
struct File {
    #[serde(rename = "corner")]
    corners: Vec<Corner>,
    #[serde(rename = "spec")]
    rows: Vec<Row>,
}

/// The specification's corners and rows, read from the locked limits file.
#[derive(Debug, Clone)]
pub struct Specification {
    pub path: PathBuf,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
}

impl Specification {
    pub fn parse(text: &str, path: &Path) -> Result<Specification> {
        let fail = |reason: String| Error::Specification {
            path: path.to_path_buf(),
            reason,
        };
        let file: File = toml::from_str(text).map_err(|e| fail(e.message().to_string()))?;
        if file.corners.is_empty() {
            return Err(fail(String::from("names no corner")));
        }
        Ok(Specification {
            path: path.to_path_buf(),
            corners: file.corners,
            rows: file.rows,
        })
    }

    pub fn load(path: &Path) -> Result<Specification> {
        let text = read_file(path)?;
        Specification::parse(&text, path)
    }

    /// The row that bounds a figure, such as `delay.delay_ns`.
    pub fn row(&self, figure: &str) -> Result<&Row> {
        self.rows.iter().find(|r| r.figure == figure).ok_or_else(|| Error::Specification {
            path: self.path.clone(),
            reason: format!("has no row for {figure}"),
        })
    }

    /// The upper bound of a figure.
    pub fn max(&self, figure: &str) -> Result<f64> {
        self.row(figure)?.max.ok_or_else(|| Error::Specification {
            path: self.path.clone(),
            reason: format!("the row for {figure} has no max"),
        })
    }
}
