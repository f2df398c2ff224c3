use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{Error, Result};

/// One corner of the specification with the bench conditions it carries.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub params: Conditions,
    #[serde(default)]
    pub res: Option<String>,
    #[serde(default)]
    pub cap: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Conditions {
    pub vcm: f64,
    pub fclk: f64,
    pub dvin: f64,
    pub cload: f64,
}

/// One row of the specification: a figure with its bound.
#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Row {
    pub name: String,
    pub figure: String,
    #[serde(default)]
    pub max: Option<f64>,
    #[serde(default)]
    pub min: Option<f64>,
    #[serde(default)]
    pub stretch: bool,
    #[serde(default)]
    pub unit: Option<String>,
    #[serde(default)]
    pub samples: Option<u32>,
    #[serde(default)]
    pub statistic: Option<String>,
    #[serde(default)]
    pub corners: Option<Vec<String>>,
    #[serde(default)]
    pub about: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    #[allow(dead_code)]
    kind: String,
    #[allow(dead_code)]
    kit: String,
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
        let text = std::fs::read_to_string(path).map_err(|source| Error::Io {
            path: path.to_path_buf(),
            source,
        })?;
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
