use std::rc::Rc;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::contact_row;
use crate::tech::rule::*;
use crate::tech::{Layer, LI1, LICON1, MCON, MET1, NSDM, NWELL, PSDM, TAP};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap on the substrate, tied to ground.
    P,
    /// n+ tap in an n-well that also fills the ring's hole, tied to the supply.
    N,
}

/// A closed tap ring around a hole, contacted on every side through li1 and met1.
#[derive(Debug, Clone, PartialEq)]
pub struct GuardRing {
    pub tap: TapKind,
    /// Inner edge of the tap.
    pub hole: Rect,
}

/// Tap width of the ring: a contact with the one-direction enclosure on both sides.
pub const RING_TAP_WIDTH: i64 = LICON_1_SIZE + 2 * LICON_5C_DIFF_ENCLOSURE;

/// Clearance from an enclosed cell's bounding box to the ring's tap. It keeps the
/// ring's implant off the enclosed implant and its li1 and met1 at their spacing.
pub const RING_CLEARANCE: i64 = SDM_5A_ENCLOSURE + 25;

// Contacts keep clear of the corners so that li1 encloses each by li.5 along
// the ring and two sides' contacts stay licon.2 apart.
const CORNER_KEEPOUT: i64 = 120;

impl GuardRing {
    pub fn new(tap: TapKind, hole: Rect) -> Result<GuardRing> {
        let least = 2 * CORNER_KEEPOUT + LICON_1_SIZE;
        if hole.width() < least || hole.height() < least {
            return Err(Error::parameter(
                "hole",
                format!("{} x {} nm", hole.width(), hole.height()),
                format!("must be at least {least} nm on each side"),
            ));
        }
        Ok(GuardRing { tap, hole })
    }

    /// A ring whose hole holds `enclosed` with the ring's clearance.
    pub fn around(tap: TapKind, enclosed: Rect) -> Result<GuardRing> {
        GuardRing::new(tap, enclosed.grow(RING_CLEARANCE))
    }

    pub fn outer(&self) -> Rect {
        self.hole.grow(RING_TAP_WIDTH)
    }

    /// The met1 side along the bottom, where a parent labels or joins the ring.
    pub fn bottom_metal(&self) -> Rect {
        self.sides(M1_4_ENCLOSURE_MCON)[0]
    }

    pub fn top_metal(&self) -> Rect {
        self.sides(M1_4_ENCLOSURE_MCON)[1]
    }

    /// Bottom, top, left and right sides of a band `inset` in from the outer edge
    /// of the tap, as wide as the tap less twice the inset.
    fn sides(&self, inset: i64) -> [Rect; 4] {
        let o = self.outer();
        let h = self.hole;
        let band = RING_TAP_WIDTH - 2 * inset;
        [
            Rect::new(o.x0 + inset, o.y0 + inset, o.x1 - inset, o.y0 + inset + band),
            Rect::new(o.x0 + inset, o.y1 - inset - band, o.x1 - inset, o.y1 - inset),
            Rect::new(o.x0 + inset, h.y0 - inset, o.x0 + inset + band, h.y1 + inset),
            Rect::new(o.x1 - inset - band, h.y0 - inset, o.x1 - inset, h.y1 + inset),
        ]
    }

    fn draw_sides(cell: &mut Cell, layer: Layer, sides: [Rect; 4]) {
        for side in sides {
            cell.rect(layer, side);
        }
    }

    /// Squares of `size` at `space` along each side, clear of the corners.
    fn cuts(&self, size: i64, space: i64) -> Vec<Rect> {
        let h = self.hole;
        let o = self.outer();
        let across = (RING_TAP_WIDTH - size) / 2;
        let mut cuts = Vec::new();
        for x in contact_row(h.x0 + CORNER_KEEPOUT, h.x1 - CORNER_KEEPOUT, size, space) {
            cuts.push(Rect::new(x, o.y0 + across, x + size, o.y0 + across + size));
            cuts.push(Rect::new(x, o.y1 - across - size, x + size, o.y1 - across));
        }
        for y in contact_row(h.y0 + CORNER_KEEPOUT, h.y1 - CORNER_KEEPOUT, size, space) {
            cuts.push(Rect::new(o.x0 + across, y, o.x0 + across + size, y + size));
            cuts.push(Rect::new(o.x1 - across - size, y, o.x1 - across, y + size));
        }
        cuts
    }

    /// Draws the ring as a cell whose one port is the tied net.
    pub fn build(&self, name: &str, net: &str) -> Result<Rc<Cell>> {
        let mut cell = Cell::new(name, &[net]);

        // tap and implant
        Self::draw_sides(&mut cell, TAP, self.sides(0));
        let implant = match self.tap {
            TapKind::P => PSDM,
            TapKind::N => NSDM,
        };
        Self::draw_sides(&mut cell, implant, self.sides(-SDM_5A_ENCLOSURE));
        if self.tap == TapKind::N {
            cell.rect(NWELL, self.outer().grow(DIFFTAP_10_NWELL_ENCLOSURE_NTAP));
        }

        // contacts, li1 and met1
        for cut in self.cuts(LICON_1_SIZE, LICON_2_SPACE) {
            cell.rect(LICON1, cut);
        }
        Self::draw_sides(&mut cell, LI1, self.sides((RING_TAP_WIDTH - LI_1_WIDTH) / 2));
        for cut in self.cuts(CT_1_SIZE, CT_2_SPACE) {
            cell.rect(MCON, cut);
        }
        Self::draw_sides(&mut cell, MET1, self.sides(M1_4_ENCLOSURE_MCON));
        cell.label(net, MET1, self.bottom_metal());
        Ok(Rc::new(cell))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring() -> Rc<Cell> {
        GuardRing::new(TapKind::P, Rect::new(0, 0, 2000, 3000)).unwrap().build("ring", "vss").unwrap()
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn tap_sides_close_around_the_hole() {
        let cell = ring();
        let taps = on(&cell, TAP);
        assert_eq!(taps.len(), 4);
        let hole = Rect::new(0, 0, 2000, 3000);
        let outer = hole.grow(RING_TAP_WIDTH);
        // every corner square of the ring is covered, and no side enters the hole
        for (x, y) in [(outer.x0, outer.y0), (outer.x1 - 1, outer.y0), (outer.x0, outer.y1 - 1), (outer.x1 - 1, outer.y1 - 1)] {
            assert!(taps.iter().any(|t| t.overlaps(&Rect::new(x, y, x + 1, y + 1))), "corner {x},{y} open");
        }
        for (side, next) in [(0, 2), (0, 3), (1, 2), (1, 3)] {
            assert!(taps[side].overlaps(&taps[next]) || taps[side].grow(1).overlaps(&taps[next]));
        }
        assert!(taps.iter().all(|t| !t.overlaps(&hole)));
    }

    #[test]
    fn every_side_is_contacted_through_to_met1() {
        let cell = ring();
        let taps = on(&cell, TAP);
        for layer in [LICON1, MCON] {
            let cuts = on(&cell, layer);
            for side in &taps[..4] {
                assert!(cuts.iter().any(|c| side.contains(c)), "a side has no {}", layer.name);
            }
        }
        let metal = on(&cell, MET1);
        assert_eq!(metal.len(), 4);
        assert_eq!(cell.pins.len(), 1);
        assert_eq!(cell.pins[0].net, "vss");
    }

    #[test]
    fn hole_too_small_for_a_contact_is_refused() {
        let least = 2 * CORNER_KEEPOUT + LICON_1_SIZE;
        assert!(GuardRing::new(TapKind::N, Rect::new(0, 0, least, least)).is_ok());
        let err = GuardRing::new(TapKind::N, Rect::new(0, 0, least - 5, least)).unwrap_err();
        assert!(err.to_string().contains("parameter hole"), "{err}");
    }

    #[test]
    fn n_ring_fills_its_hole_with_n_well() {
        let hole = Rect::new(0, 0, 2000, 2000);
        let cell = GuardRing::new(TapKind::N, hole).unwrap().build("ring", "vdd").unwrap();
        let wells = on(&cell, NWELL);
        assert_eq!(wells, vec![hole.grow(RING_TAP_WIDTH + DIFFTAP_10_NWELL_ENCLOSURE_NTAP)]);
        assert!(on(&cell, NSDM).len() == 4 && on(&cell, PSDM).is_empty());
    }
}
