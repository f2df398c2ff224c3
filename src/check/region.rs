use std::ops::Range;

use crate::geom::Rect;

/// The overlap of two rectangles, if it has area.
pub fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    a.overlaps(b)
        .then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

/// The bounding box of the part of `area` that the union of `cover` leaves bare.
pub fn bare(area: &Rect, cover: &[Rect]) -> Option<Rect> {
    let cover: Vec<Rect> = cover.iter().filter_map(|c| intersection(c, area)).collect();
    let grid = Grid::new(*area, &cover);
    let covered = grid.mask(&cover);
    grid.bounds(|index| !covered[index])
}

/// A frame cut into cells by the edges of the rectangles inside it. Each cell
/// lies wholly inside or wholly outside each of those rectangles, so unions
/// come out exact.
pub struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    pub fn new(frame: Rect, rects: &[Rect]) -> Grid {
        let mut xs = vec![frame.x0, frame.x1];
        let mut ys = vec![frame.y0, frame.y1];
        for r in rects {
            xs.extend([r.x0, r.x1].map(|x| x.clamp(frame.x0, frame.x1)));
            ys.extend([r.y0, r.y1].map(|y| y.clamp(frame.y0, frame.y1)));
        }
        for edges in [&mut xs, &mut ys] {
            edges.sort_unstable();
            edges.dedup();
        }
        Grid { xs, ys }
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    pub fn cells(&self) -> usize {
        self.columns() * self.rows()
    }

    pub fn cell(&self, index: usize) -> Rect {
        let (column, row) = (index % self.columns(), index / self.columns());
        Rect::new(self.xs[column], self.ys[row], self.xs[column + 1], self.ys[row + 1])
    }

    /// Indices of the cells that overlap `rect`.
    pub fn within(&self, rect: &Rect) -> Vec<usize> {
        let columns = span(&self.xs, rect.x0, rect.x1);
        span(&self.ys, rect.y0, rect.y1)
            .flat_map(|row| columns.clone().map(move |column| row * self.columns() + column))
            .collect()
    }

    /// Which cells the union of `rects` covers.
    pub fn mask(&self, rects: &[Rect]) -> Vec<bool> {
        let mut mask = vec![false; self.cells()];
        for rect in rects {
            for index in self.within(rect) {
                mask[index] = true;
            }
        }
        mask
    }

    /// The bounding box of the chosen cells.
    pub fn bounds(&self, chosen: impl Fn(usize) -> bool) -> Option<Rect> {
        (0..self.cells())
            .filter(|i| chosen(*i))
            .map(|i| self.cell(i))
            .reduce(|a, b| a.union(&b))
    }
}

/// Cells between `edges` that overlap the interval from `low` to `high`.
fn span(edges: &[i64], low: i64, high: i64) -> Range<usize> {
    let start = edges[1..].partition_point(|e| *e <= low);
    let end = edges[..edges.len() - 1].partition_point(|e| *e < high);
    start..end.max(start)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_covers_what_no_single_rectangle_does() {
        let area = Rect::new(0, 0, 100, 100);
        let halves = [Rect::new(-5, -5, 50, 105), Rect::new(50, -5, 105, 105)];
        assert_eq!(bare(&area, &halves), None);
        assert_eq!(bare(&area, &halves[..1]), Some(Rect::new(50, 0, 100, 100)));
    }

    #[test]
    fn gap_between_two_rectangles_is_bare() {
        let area = Rect::new(0, 0, 100, 100);
        let cover = [Rect::new(0, 0, 50, 100), Rect::new(55, 0, 100, 100)];
        assert_eq!(bare(&area, &cover), Some(Rect::new(50, 0, 55, 100)));
    }
}
