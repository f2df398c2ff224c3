pub mod model;
pub mod report;
pub mod search;
pub mod spec;
pub mod table;

pub use report::report;
pub use search::{search, Space};
pub use spec::Specification;
pub use table::Table;
