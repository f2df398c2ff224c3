use std::path::Path;
use std::rc::Rc;

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{Orientation, Rect};

// A fixed date keeps rebuilt GDS files identical.
fn dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn coordinate(value: i64) -> i32 {
    i32::try_from(value).expect("layout coordinates fit in 32 bits")
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (coordinate(r.x0), coordinate(r.y0), coordinate(r.x1), coordinate(r.y1));
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn strans(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = match orientation {
        Orientation::R0 => return None,
        Orientation::MirrorX => (true, None),
        Orientation::MirrorY => (true, Some(180.0)),
        Orientation::R180 => (false, Some(180.0)),
    };
    Some(GdsStrans {
        reflected,
        abs_mag: false,
        abs_angle: false,
        mag: None,
        angle,
    })
}

fn structure(cell: &Cell) -> GdsStruct {
    let mut elems = Vec::new();
    for shape in &cell.shapes {
        elems.push(boundary(shape.layer.number, shape.layer.drawing, &shape.rect));
    }
    for pin in &cell.pins {
        let (Some(pin_type), Some(label_type)) = (pin.layer.pin, pin.layer.label) else {
            unreachable!("Cell::validate refuses a pin on a layer without pin purposes");
        };
        elems.push(boundary(pin.layer.number, pin_type, &pin.rect));
        let centre = pin.rect.centre();
        elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: pin.layer.number,
            texttype: label_type,
            xy: GdsPoint::new(coordinate(centre.x), coordinate(centre.y)),
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        let offset = instance.transform.offset;
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.name.clone(),
            xy: GdsPoint::new(coordinate(offset.x), coordinate(offset.y)),
            strans: strans(instance.transform.orientation),
            ..Default::default()
        }));
    }
    GdsStruct {
        name: cell.name.clone(),
        dates: dates(),
        elems,
    }
}

/// A library holding the top cell and everything below it, in nanometre units.
pub fn library(top: &Rc<Cell>) -> Result<GdsLibrary> {
    top.validate()?;
    let mut lib = GdsLibrary::new(top.name.clone());
    lib.dates = dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs = top.hierarchy().iter().map(|c| structure(c)).collect();
    Ok(lib)
}

pub fn bytes(top: &Rc<Cell>, path: &Path) -> Result<Vec<u8>> {
    let lib = library(top)?;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| Error::Gds {
        path: path.to_path_buf(),
        reason: format!("{e:?}"),
    })?;
    Ok(bytes)
}
