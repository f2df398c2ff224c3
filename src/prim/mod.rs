mod cross_coupled;
mod guard_ring;
mod mosfet_array;

pub use cross_coupled::{CrossCoupledPair, TailSide};
pub use guard_ring::{GuardRing, TapKind};
pub use mosfet_array::{ArrayPads, MosfetArray};

use std::rc::Rc;

use crate::cell::Cell;
use crate::error::Result;
use crate::geom::{Transform, GRID};
use crate::tech::MET1;

/// Positions of as many squares of `size` at spacing `space` as fit between
/// `low` and `high`, centred and on the grid.
pub fn contact_row(low: i64, high: i64, size: i64, space: i64) -> Vec<i64> {
    let room = high - low;
    if room < size {
        return Vec::new();
    }
    let count = (room + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let start = low + (room - used) / 2 / GRID * GRID;
    (0..count).map(|i| start + i * (size + space)).collect()
}

/// A length in nanometres as it appears in a cell name: 1000 is "1p0", 150 is "0p15".
pub fn micrometres(nm: i64) -> String {
    let whole = nm / 1000;
    let fraction = format!("{:03}", nm % 1000);
    let fraction = fraction.trim_end_matches('0');
    let fraction = if fraction.is_empty() { "0" } else { fraction };
    format!("{whole}p{fraction}")
}

/// Wraps a MOSFET array in the guard ring of its body, as a library cell.
pub fn ringed_array(name: &str, array: &MosfetArray) -> Result<Rc<Cell>> {
    let inner = array.build()?;
    let mut cell = Cell::new(name, &["d", "g", "s", "b"]);
    let placed = cell.place("array", inner.clone(), Transform::default(), &["d", "g", "s", "b"])?;
    let tap = if array.mosfet.kind().is_pfet() {
        TapKind::N
    } else {
        TapKind::P
    };
    let ring = GuardRing::around(tap, inner.bbox())?.build(&format!("{}_ring", inner.name), "b")?;
    let ring = cell.place("ring", ring, Transform::default(), &["b"])?;
    for port in ["d", "g", "s"] {
        cell.label(port, MET1, placed.pin(port)?);
    }
    cell.label("b", MET1, ring.pin("b")?);
    Ok(Rc::new(cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contact_row_fills_and_centres() {
        assert_eq!(contact_row(60, 940, 170, 170), vec![75, 415, 755]);
        assert_eq!(contact_row(60, 360, 170, 170), vec![125]);
        assert!(contact_row(60, 220, 170, 170).is_empty());
    }

    #[test]
    fn lengths_name_cells_in_micrometres() {
        assert_eq!(micrometres(1000), "1p0");
        assert_eq!(micrometres(150), "0p15");
        assert_eq!(micrometres(12_345), "12p345");
    }
}
