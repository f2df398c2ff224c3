use std::collections::BTreeSet;
use std::rc::Rc;

use crate::error::{Error, Result};
use crate::geom::{Rect, Transform, GRID};
use crate::tech::{Layer, Mosfet};

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A drawn shape in a top cell's coordinates, with the cell that draws it
/// and the instance path from the top cell down to that cell.
#[derive(Debug, Clone, PartialEq)]
pub struct FlatShape {
    pub cell: String,
    pub path: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A port's shape: drawn on the layer's pin purpose and labelled with the net.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One transistor of the netlist, with its terminals in kit order.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub mosfet: Mosfet,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

/// A placed subcell: its layout transform and its port-to-net map.
#[derive(Debug, Clone)]
pub struct Instance {
    pub name: String,
    pub cell: Rc<Cell>,
    pub transform: Transform,
    pub connections: Vec<String>,
}

impl Instance {
    /// The pins of the subcell on a port, as placed in the parent.
    pub fn pins(&self, port: &str) -> Vec<Pin> {
        self.cell
            .pins
            .iter()
            .filter(|p| p.net == port)
            .map(|p| Pin {
                net: p.net.clone(),
                layer: p.layer,
                rect: self.transform.apply_rect(&p.rect),
            })
            .collect()
    }

    /// The single pin of a port, as placed in the parent.
    pub fn pin(&self, port: &str) -> Result<Rect> {
        let pins = self.pins(port);
        match pins.as_slice() {
            [one] => Ok(one.rect),
            [] => Err(Error::parameter(
                format!("{}.{port}", self.name),
                &self.cell.name,
                "has no pin for this port",
            )),
            _ => Err(Error::parameter(
                format!("{}.{port}", self.name),
                &self.cell.name,
                "has more than one pin for this port",
            )),
        }
    }

    pub fn bbox(&self) -> Rect {
        self.transform.apply_rect(&self.cell.bbox())
    }
}

/// Layout and netlist of one cell, built together so that they cannot drift.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub devices: Vec<Device>,
    /// Ports reached through the substrate or a well rather than a drawn pin.
    pub bodies: Vec<String>,
}

impl Cell {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Cell {
        Cell {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            shapes: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
            devices: Vec::new(),
            bodies: Vec::new(),
        }
    }

    /// Marks a port that the parent reaches through the substrate or a well.
    pub fn body(&mut self, port: &str) {
        self.bodies.push(port.to_string());
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Draws a shape on a net layer and marks it as the port's pin.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.rect(layer, rect);
        self.label(net, layer, rect);
    }

    /// Marks a port on metal that a subcell draws, with a pin shape and label
    /// only. A second drawn copy would hide a gap in the subcell's metal.
    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    pub fn device(&mut self, device: Device) {
        self.devices.push(device);
    }

    /// Places a subcell. `connections` are the parent's nets in the subcell's port order.
    pub fn place(&mut self, name: &str, cell: Rc<Cell>, transform: Transform, connections: &[&str]) -> Result<Instance> {
        if connections.len() != cell.ports.len() {
            return Err(Error::parameter(
                format!("{}.{name}", self.name),
                connections.join(" "),
                format!("connects {} nets to the {} ports of {}", connections.len(), cell.ports.len(), cell.name),
            ));
        }
        let instance = Instance {
            name: name.to_string(),
            cell,
            transform,
            connections: connections.iter().map(|c| c.to_string()).collect(),
        };
        self.instances.push(instance.clone());
        Ok(instance)
    }

    /// Bounding box of every shape, own and placed.
    pub fn bbox(&self) -> Rect {
        let mut boxes = self
            .shapes
            .iter()
            .map(|s| s.rect)
            .chain(self.instances.iter().map(|i| i.bbox()));
        let first = boxes.next().unwrap_or(Rect::new(0, 0, 0, 0));
        boxes.fold(first, |acc, r| acc.union(&r))
    }

    /// Every drawn shape of this cell and the cells below it, in this cell's
    /// coordinates. Pin shapes are left out because they sit on pin purposes.
    pub fn flatten(&self) -> Vec<FlatShape> {
        fn walk(cell: &Cell, path: &str, transform: &Transform, flat: &mut Vec<FlatShape>) {
            for shape in &cell.shapes {
                flat.push(FlatShape {
                    cell: cell.name.clone(),
                    path: path.to_string(),
                    layer: shape.layer,
                    rect: transform.apply_rect(&shape.rect),
                });
            }
            for instance in &cell.instances {
                let path = format!("{path}/{}", instance.name);
                walk(&instance.cell, &path, &transform.compose(&instance.transform), flat);
            }
        }
        let mut flat = Vec::new();
        walk(self, &self.name, &Transform::default(), &mut flat);
        flat
    }

    /// This cell and every cell below it, each once, subcells first.
    pub fn hierarchy(self: &Rc<Cell>) -> Vec<Rc<Cell>> {
        let mut seen = BTreeSet::new();
        let mut order = Vec::new();
        fn walk(cell: &Rc<Cell>, seen: &mut BTreeSet<String>, order: &mut Vec<Rc<Cell>>) {
            for instance in &cell.instances {
                walk(&instance.cell, seen, order);
            }
            if seen.insert(cell.name.clone()) {
                order.push(cell.clone());
            }
        }
        walk(self, &mut seen, &mut order);
        order
    }

    /// Checks what the writers rely on: shapes on the grid, pins on ports,
    /// and one definition for each cell name.
    pub fn validate(self: &Rc<Cell>) -> Result<()> {
        let cells = self.hierarchy();
        let mut names = BTreeSet::new();
        for cell in &cells {
            if !names.insert(cell.name.clone()) {
                return Err(Error::parameter("cell", &cell.name, "is defined twice"));
            }
        }
        for cell in &cells {
            for shape in &cell.shapes {
                if !shape.rect.on_grid() {
                    return Err(Error::OffGrid {
                        what: format!("{} shape on {} at {:?}", cell.name, shape.layer.name, shape.rect),
                        value: shape.rect.x0,
                        grid: GRID,
                    });
                }
            }
            for pin in &cell.pins {
                if !cell.ports.contains(&pin.net) {
                    return Err(Error::parameter(
                        format!("{}.pin", cell.name),
                        &pin.net,
                        "is not a port of the cell",
                    ));
                }
                if pin.layer.pin.is_none() {
                    return Err(Error::parameter(
                        format!("{}.pin {}", cell.name, pin.net),
                        pin.layer.name,
                        "has no pin purpose",
                    ));
                }
            }
            for port in &cell.ports {
                if !cell.pins.iter().any(|p| &p.net == port) && !cell.bodies.contains(port) {
                    return Err(Error::parameter(
                        format!("{}.port", cell.name),
                        port,
                        "has no pin",
                    ));
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Orientation;
    use crate::tech::{DIFF, POLY};

    #[test]
    fn flattened_shapes_carry_both_placements() {
        let mut leaf = Cell::new("leaf", &[]);
        leaf.rect(DIFF, Rect::new(0, 10, 40, 30));
        let mut middle = Cell::new("middle", &[]);
        middle.rect(POLY, Rect::new(0, 0, 5, 5));
        middle.place("a", Rc::new(leaf), Transform::new(30, 70, Orientation::MirrorX), &[]).unwrap();
        let mut top = Cell::new("top", &[]);
        top.place("b", Rc::new(middle), Transform::new(1000, -500, Orientation::MirrorY), &[]).unwrap();

        let flat = top.flatten();
        assert_eq!(flat.len(), 2);
        assert_eq!((flat[0].cell.as_str(), flat[0].path.as_str()), ("middle", "top/b"));
        assert_eq!(flat[0].rect, Rect::new(995, -500, 1000, -495));
        assert_eq!((flat[1].cell.as_str(), flat[1].path.as_str()), ("leaf", "top/b/a"));
        assert_eq!(flat[1].rect, Rect::new(930, -460, 970, -440));
    }
}
