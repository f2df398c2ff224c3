use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum Error {
    /// A parameter is missing or outside what the kit allows.
    Parameter {
        name: String,
        value: String,
        reason: String,
    },
    /// The parameter file, or a parameter in it, that the reader could not take.
    Invalid { name: String, reason: String },
    /// A shape or coordinate is off the manufacturing grid of `grid` nanometres.
    OffGrid { what: String, value: i64, grid: i64 },
    /// A file of the kit could not be read or understood.
    Kit { path: PathBuf, reason: String },
    Io { path: PathBuf, source: std::io::Error },
    Gds { path: PathBuf, reason: String },
    /// An extracted netlist could not be read or lacks what was asked of it.
    Extracted { path: PathBuf, reason: String },
    /// The sizing's coefficient table could not be read or lacks a row.
    Coefficients { path: PathBuf, line: Option<usize>, reason: String },
    /// The specification's limits file could not be read.
    Specification { path: PathBuf, reason: String },
    /// A counts file of the noise bench could not be read.
    Counts { path: PathBuf, line: Option<usize>, reason: String },
    /// The S-curve fit refused its counts or did not converge.
    Fit { reason: String },
}

pub type Result<T> = std::result::Result<T, Error>;

/// The whole text of a file, or the file named in an I/O error.
pub fn read_file(path: &std::path::Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|source| Error::Io {
        path: path.to_path_buf(),
        source,
    })
}

impl Error {
    pub fn parameter(name: impl Into<String>, value: impl fmt::Display, reason: impl Into<String>) -> Error {
        Error::Parameter {
            name: name.into(),
            value: value.to_string(),
            reason: reason.into(),
        }
    }

    pub fn missing(name: impl Into<String>) -> Error {
        Error::Parameter {
            name: name.into(),
            value: String::from("(missing)"),
            reason: String::from("is required"),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Parameter { name, value, reason } => write!(f, "parameter {name} = {value}: {reason}"),
            Error::Invalid { name, reason } => write!(f, "parameter {name}: {reason}"),
            Error::OffGrid { what, value, grid } => write!(f, "{what} = {value} nm is off the {grid} nm grid"),
            Error::Kit { path, reason } => write!(f, "kit file {}: {reason}", path.display()),
            Error::Io { path, source } => write!(f, "{}: {source}", path.display()),
            Error::Gds { path, reason } => write!(f, "GDS {}: {reason}", path.display()),
            Error::Extracted { path, reason } => write!(f, "extracted netlist {}: {reason}", path.display()),
            Error::Coefficients { path, line: Some(line), reason } => {
                write!(f, "coefficient table {} line {line}: {reason}", path.display())
            }
            Error::Coefficients { path, line: None, reason } => {
                write!(f, "coefficient table {}: {reason}", path.display())
            }
            Error::Specification { path, reason } => write!(f, "specification {}: {reason}", path.display()),
            Error::Counts { path, line: Some(line), reason } => {
                write!(f, "counts file {} line {line}: {reason}", path.display())
            }
            Error::Counts { path, line: None, reason } => write!(f, "counts file {}: {reason}", path.display()),
            Error::Fit { reason } => write!(f, "S-curve fit: {reason}"),
        }
    }
}

impl std::error::Error for Error {}
