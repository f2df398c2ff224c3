use crate::cell::FlatShape;
use crate::geom::{Rect, GRID};
use crate::tech::{Layer, LI1, LICON1, MCON, MET1, TAP};

use super::region::{bounding, intersection, Grid};
use super::{micrometres, readable, rects_on, Violation};

/// Checks that the taps form exactly `expected` guard rings, each closed and
/// contacted. Every connected piece of tap must close around a hole, the li1
/// and met1 over it must close around the same hole, and each side of the
/// hole must carry a licon1 on tap under li1 and an mcon on that under met1.
/// A contact counts for a side when it lies wholly beside the hole, clear of
/// the corners.
pub fn rings(shapes: &[FlatShape], expected: usize) -> Result<(), Violation> {
    readable(shapes)?;
    if expected == 0 {
        return Err(Violation::new(
            "ring.count",
            TAP,
            "rings are expected nowhere, so the ring check has nothing to judge",
        ));
    }
    let taps: Vec<&FlatShape> = shapes.iter().filter(|s| s.layer == TAP).collect();
    if taps.is_empty() {
        let reason = format!("is absent where {expected} rings are expected");
        return Err(Violation::new("ring.count", TAP, reason));
    }

    let pieces = pieces(&taps);
    for piece in &pieces {
        judge(piece, shapes)?;
    }
    if pieces.len() != expected {
        let reason = format!("forms {} rings where {expected} are expected", pieces.len());
        let rects: Vec<Rect> = taps.iter().map(|t| t.rect).collect();
        let mut violation = Violation::new("ring.count", TAP, reason);
        violation.place = bounding(&rects);
        return Err(violation);
    }
    Ok(())
}

/// The taps grouped into pieces that share an edge.
fn pieces<'a>(taps: &[&'a FlatShape]) -> Vec<Vec<&'a FlatShape>> {
    let rects: Vec<Rect> = taps.iter().map(|t| t.rect).collect();
    let Some(outline) = bounding(&rects) else {
        return Vec::new();
    };
    let grid = Grid::new(outline.grow(GRID), &rects);
    let parts = grid.parts(&grid.mask(&rects), false);
    let mut pieces = vec![Vec::new(); parts.open.len()];
    for tap in taps {
        let first = grid.within(&tap.rect)[0];
        let part = parts.label[first].expect("every cell of a tap belongs to a piece");
        pieces[part].push(*tap);
    }
    pieces
}

/// Bottom, top, left and right of a hole, out to the frame.
fn sides(hole: &Rect, frame: &Rect) -> [(&'static str, Rect); 4] {
    [
        ("bottom", Rect::new(hole.x0, frame.y0, hole.x1, hole.y0)),
        ("top", Rect::new(hole.x0, hole.y1, hole.x1, frame.y1)),
        ("left", Rect::new(frame.x0, hole.y0, hole.x0, hole.y1)),
        ("right", Rect::new(hole.x1, hole.y0, frame.x1, hole.y1)),
    ]
}

fn both(a: &[bool], b: &[bool]) -> Vec<bool> {
    a.iter().zip(b).map(|(a, b)| *a && *b).collect()
}

/// Checks one piece of tap as a guard ring.
fn judge(piece: &[&FlatShape], shapes: &[FlatShape]) -> Result<(), Violation> {
    let owner = piece[0];
    let taps: Vec<Rect> = piece.iter().map(|t| t.rect).collect();
    let outline = bounding(&taps).expect("a piece holds at least one tap");
    let frame = outline.grow(GRID);
    let clipped = |layer: Layer| -> Vec<Rect> {
        rects_on(shapes, layer).iter().filter_map(|r| intersection(r, &frame)).collect()
    };
    let contained = |layer: Layer| -> Vec<Rect> {
        rects_on(shapes, layer).into_iter().filter(|r| frame.contains(r)).collect()
    };
    let (li1, met1) = (clipped(LI1), clipped(MET1));
    let (licons, mcons) = (contained(LICON1), contained(MCON));
    let edges: Vec<Rect> = [&taps, &li1, &met1, &licons, &mcons].into_iter().flatten().copied().collect();
    let grid = Grid::new(frame, &edges);

    // holes of the tap
    let tap = grid.mask(&taps);
    let space = grid.parts(&tap.iter().map(|t| !t).collect::<Vec<_>>(), true);
    let holes: Vec<usize> = (0..space.open.len()).filter(|part| !space.open[*part]).collect();
    if holes.is_empty() {
        return Err(Violation::new("ring.closed", TAP, "closes around no hole")
            .at(outline)
            .drawn_by(owner));
    }

    let li1_over_tap = both(&tap, &grid.mask(&li1));
    let met1_over_tap = both(&tap, &grid.mask(&met1));
    let stacked = both(&li1_over_tap, &met1_over_tap);
    for hole in holes {
        let inside = |index: usize| space.label[index] == Some(hole);
        let hole_box = grid.bounds(inside).expect("a hole holds at least one cell");
        let sample = (0..grid.cells()).find(|i| inside(*i)).expect("a hole holds at least one cell");

        // li1 and met1 closed over the tap
        for (layer, conductor) in [(LI1, &li1_over_tap), (MET1, &met1_over_tap)] {
            let gaps = grid.parts(&conductor.iter().map(|c| !c).collect::<Vec<_>>(), true);
            let leak = gaps.label[sample].expect("a hole lies off the tap");
            if gaps.open[leak] {
                let reason = format!("over the tap does not close around the hole at {}", micrometres(&hole_box));
                return Err(Violation::new("ring.closed", layer, reason).at(outline).drawn_by(owner));
            }
        }

        // contacts on each side
        for (side, band) in sides(&hole_box, &frame) {
            for (layer, cuts, under) in [(LICON1, &licons, &li1_over_tap), (MCON, &mcons, &stacked)] {
                let lands = |cut: &Rect| band.contains(cut) && grid.within(cut).iter().all(|i| under[*i]);
                if !cuts.iter().any(lands) {
                    let reason = format!(
                        "is missing on the {side} side of the hole at {}",
                        micrometres(&hole_box)
                    );
                    let place = intersection(&band, &outline).unwrap_or(outline);
                    return Err(Violation::new("ring.contacted", layer, reason).at(place).drawn_by(owner));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::drawn;

    /// A ring of 300 nm sides around a 1000 nm square hole, with one contact
    /// and one mcon in the middle of each side.
    fn ring() -> Vec<FlatShape> {
        let hole = Rect::new(0, 0, 1000, 1000);
        let outer = hole.grow(300);
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, hole.y0),
            Rect::new(outer.x0, hole.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, outer.x1, hole.y1),
        ];
        let mut shapes = Vec::new();
        for side in sides {
            for layer in [TAP, LI1, MET1] {
                shapes.push(drawn(layer, side));
            }
            let cut = Rect::centred(side.centre(), 170, 170);
            shapes.push(drawn(LICON1, cut));
            shapes.push(drawn(MCON, cut));
        }
        shapes
    }

    #[test]
    fn closed_contacted_ring_passes() {
        assert_eq!(rings(&ring(), 1), Ok(()));
    }

    #[test]
    fn lone_tap_closes_around_nothing() {
        let err = rings(&[drawn(TAP, Rect::new(0, 0, 300, 300))], 1).unwrap_err();
        assert_eq!((err.rule, err.layer), ("ring.closed", "tap"));
    }

    #[test]
    fn tap_closed_only_at_a_corner_point_is_open() {
        let mut shapes = ring();
        let top = shapes.iter().position(|s| s.layer == TAP && s.rect.y0 == 1000).unwrap();
        shapes[top].rect.x0 = 0;
        let err = rings(&shapes, 1).unwrap_err();
        assert_eq!((err.rule, err.layer), ("ring.closed", "tap"));
    }

    #[test]
    fn ring_count_must_match() {
        let err = rings(&ring(), 2).unwrap_err();
        assert_eq!(err.rule, "ring.count");
        assert_eq!(rings(&ring(), 0).unwrap_err().rule, "ring.count");
        assert_eq!(rings(&[], 1).unwrap_err().rule, "ring.count");
    }

    #[test]
    fn cut_in_the_met1_opens_the_ring() {
        let mut shapes = ring();
        let left = shapes.iter().position(|s| s.layer == MET1 && s.rect.x0 == -300 && s.rect.y0 == 0).unwrap();
        shapes[left].rect.y1 = 400;
        shapes.push(drawn(MET1, Rect::new(-300, 405, 0, 1000)));
        let err = rings(&shapes, 1).unwrap_err();
        assert_eq!((err.rule, err.layer), ("ring.closed", "met1"));
        assert_eq!(err.place, Some(Rect::new(-300, -300, 1300, 1300)));
    }

    #[test]
    fn mcon_off_the_met1_does_not_count() {
        let mut shapes = ring();
        let top = shapes.iter().position(|s| s.layer == MET1 && s.rect.y0 == 1000).unwrap();
        shapes[top].rect.y0 = 1200;
        shapes.push(drawn(MET1, Rect::new(-300, 1000, 300, 1200)));
        shapes.push(drawn(MET1, Rect::new(700, 1000, 1300, 1200)));
        let err = rings(&shapes, 1).unwrap_err();
        assert_eq!((err.rule, err.layer), ("ring.contacted", "mcon"));
    }

    #[test]
    fn garbled_list_fails() {
        let mut shapes = ring();
        shapes[4].rect.x0 += 1;
        assert_eq!(rings(&shapes, 1).unwrap_err().rule, "input");
    }
}
