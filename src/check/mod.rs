mod implant;
mod region;
mod ring;

use std::fmt;

use crate::cell::FlatShape;
use crate::geom::{Rect, GRID};
use crate::tech::Layer;

pub use implant::implants;
pub use ring::rings;

/// A fault one of our checks found in a flat shape list.
#[derive(Debug, Clone, PartialEq)]
pub struct Violation {
    /// The kit's rule as its periphery rule table names it (`psd.5a`), or one of ours
    /// (`ring.closed`, `ring.contacted`, `ring.count`, `input`).
    pub rule: &'static str,
    pub layer: &'static str,
    pub reason: String,
    /// Where the fault lies, in nanometres.
    pub place: Option<Rect>,
    /// The cell that draws the faulty shape, with its instance path.
    pub cell: Option<String>,
}

impl Violation {
    fn new(rule: &'static str, layer: Layer, reason: impl Into<String>) -> Violation {
        Violation {
            rule,
            layer: layer.name,
            reason: reason.into(),
            place: None,
            cell: None,
        }
    }

    fn at(mut self, place: Rect) -> Violation {
        self.place = Some(place);
        self
    }

    fn drawn_by(mut self, shape: &FlatShape) -> Violation {
        self.cell = Some(format!("{} at {}", shape.cell, shape.path));
        self
    }
}

/// A rectangle in micrometres, as error messages give places.
fn micrometres(rect: &Rect) -> String {
    let um = |nm: i64| nm as f64 / 1000.0;
    format!(
        "({:.3}, {:.3}) to ({:.3}, {:.3}) um",
        um(rect.x0),
        um(rect.y0),
        um(rect.x1),
        um(rect.y1)
    )
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {} {}", self.rule, self.layer, self.reason)?;
        if let Some(place) = &self.place {
            write!(f, "; place {}", micrometres(place))?;
        }
        if let Some(cell) = &self.cell {
            write!(f, "; cell {cell}")?;
        }
        Ok(())
    }
}

impl std::error::Error for Violation {}

/// Refuses a list with a shape that has no area or leaves the grid, since no
/// result on such a list could be trusted.
fn readable(shapes: &[FlatShape]) -> Result<(), Violation> {
    for shape in shapes {
        let r = shape.rect;
        let fault = if r.x1 <= r.x0 || r.y1 <= r.y0 {
            String::from("shape has no area")
        } else if !r.on_grid() {
            format!("shape is off the {GRID} nm grid")
        } else {
            continue;
        };
        return Err(Violation::new("input", shape.layer, fault).at(r).drawn_by(shape));
    }
    Ok(())
}

fn rects_on(shapes: &[FlatShape], layer: Layer) -> Vec<Rect> {
    shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
}

#[cfg(test)]
fn drawn(layer: Layer, rect: Rect) -> FlatShape {
    FlatShape {
        cell: String::from("test"),
        path: String::from("test"),
        layer,
        rect,
    }
}
