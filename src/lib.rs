pub mod blocks;
pub mod cell;
pub mod check;
pub mod error;
pub mod geom;
pub mod library;
pub mod measure;
pub mod parasitics;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod write;

pub use error::{Error, Result};
