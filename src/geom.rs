/// Manufacturing grid of the kit, in nanometres.
pub const GRID: i64 = 5;

pub fn on_grid(value: i64) -> bool {
    value % GRID == 0
}

/// Converts a length in micrometres, as written in parameter files, to
/// nanometres. Gives None unless the length is a whole number of nanometres
/// on the grid.
pub fn nm_from_um(um: f64) -> Option<i64> {
    if !um.is_finite() {
        return None;
    }
    let scaled = um * 1000.0;
    let nm = scaled.round();
    if (scaled - nm).abs() > 1e-6 {
        return None;
    }
    let nm = nm as i64;
    on_grid(nm).then_some(nm)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub const fn new(x: i64, y: i64) -> Point {
        Point { x, y }
    }
}

/// An axis-aligned rectangle with x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(centre: Point, width: i64, height: i64) -> Rect {
        Rect::new(
            centre.x - width / 2,
            centre.y - height / 2,
            centre.x + width - width / 2,
            centre.y + height - height / 2,
        )
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| on_grid(*v))
    }
}

/// Orientation of a placed instance, in the terms GDS uses.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum Orientation {
    #[default]
    R0,
    /// Mirrored about the x axis (y becomes -y).
    MirrorX,
    /// Mirrored about the y axis (x becomes -x).
    MirrorY,
    R180,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Transform {
    pub offset: Point,
    pub orientation: Orientation,
}

impl Transform {
    pub fn translate(x: i64, y: i64) -> Transform {
        Transform {
            offset: Point::new(x, y),
            orientation: Orientation::R0,
        }
    }

    pub fn new(x: i64, y: i64, orientation: Orientation) -> Transform {
        Transform {
            offset: Point::new(x, y),
            orientation,
        }
    }

    pub fn apply(&self, p: Point) -> Point {
        let (x, y) = match self.orientation {
            Orientation::R0 => (p.x, p.y),
            Orientation::MirrorX => (p.x, -p.y),
            Orientation::MirrorY => (-p.x, p.y),
            Orientation::R180 => (-p.x, -p.y),
        };
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }

    /// This transform applied after `inner`, as one transform.
    pub fn compose(&self, inner: &Transform) -> Transform {
        use Orientation::*;
        // Both mirrors and the half turn are their own inverses and commute.
        let orientation = match (self.orientation, inner.orientation) {
            (R0, o) | (o, R0) => o,
            (MirrorX, MirrorX) | (MirrorY, MirrorY) | (R180, R180) => R0,
            (MirrorX, MirrorY) | (MirrorY, MirrorX) => R180,
            (MirrorX, R180) | (R180, MirrorX) => MirrorY,
            (MirrorY, R180) | (R180, MirrorY) => MirrorX,
        };
        Transform {
            offset: self.apply(inner.offset),
            orientation,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometres_convert_exactly_on_the_grid() {
        assert_eq!(nm_from_um(0.15), Some(150));
        assert_eq!(nm_from_um(0.345), Some(345));
        assert_eq!(nm_from_um(0.1502), None);
        assert_eq!(nm_from_um(0.421), None);
        assert_eq!(nm_from_um(f64::NAN), None);
    }

    #[test]
    fn mirrored_rectangle_keeps_its_size() {
        let t = Transform::new(100, 50, Orientation::MirrorX);
        let r = t.apply_rect(&Rect::new(0, 10, 40, 30));
        assert_eq!(r, Rect::new(100, 20, 140, 40));
    }

    #[test]
    fn composed_mirror_and_offset_match_a_hand_result() {
        // A cell mirrored about x at (30, 70) inside a parent mirrored about y at (1000, -500).
        let outer = Transform::new(1000, -500, Orientation::MirrorY);
        let inner = Transform::new(30, 70, Orientation::MirrorX);
        let composed = outer.compose(&inner);
        assert_eq!(composed, Transform::new(970, -430, Orientation::R180));
        assert_eq!(composed.apply_rect(&Rect::new(0, 10, 40, 30)), Rect::new(930, -460, 970, -440));
    }

    #[test]
    fn every_composition_equals_applying_both() {
        use Orientation::*;
        let p = Point::new(5, 11);
        for a in [R0, MirrorX, MirrorY, R180] {
            for b in [R0, MirrorX, MirrorY, R180] {
                let outer = Transform::new(-200, 35, a);
                let inner = Transform::new(60, -15, b);
                assert_eq!(outer.compose(&inner).apply(p), outer.apply(inner.apply(p)), "{a:?} after {b:?}");
            }
        }
    }
}
