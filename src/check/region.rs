use std::ops::Range;

use crate::geom::Rect;

/// The overlap of two rectangles, if it has area.
pub fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    a.overlaps(b)
        .then(|| Rect::new(a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1)))
}

pub fn bounding(rects: &[Rect]) -> Option<Rect> {
    rects.iter().copied().reduce(|a, b| a.union(&b))
}

/// The bounding box of the part of `area` that the union of `cover` leaves bare.
pub fn bare(area: &Rect, cover: &[Rect]) -> Option<Rect> {
    let cover: Vec<Rect> = cover.iter().filter_map(|c| intersection(c, area)).collect();
    let grid = Grid::new(*area, &cover);
    let covered = grid.mask(&cover);
    grid.bounds(|index| !covered[index])
}

/// Connected parts of a set of grid cells.
pub struct Parts {
    pub label: Vec<Option<usize>>,
    /// Whether each part reaches the edge of the frame.
    pub open: Vec<bool>,
}

/// A frame cut into cells by the edges of the rectangles inside it. Each cell
/// lies wholly inside or wholly outside each of those rectangles, so unions,
/// their connected parts and their holes come out exact.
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

    fn on_edge(&self, index: usize) -> bool {
        let (column, row) = (index % self.columns(), index / self.columns());
        column == 0 || row == 0 || column + 1 == self.columns() || row + 1 == self.rows()
    }

    fn neighbours(&self, index: usize, diagonal: bool) -> Vec<usize> {
        let (column, row) = ((index % self.columns()) as i64, (index / self.columns()) as i64);
        let mut next = Vec::new();
        for dy in -1..=1i64 {
            for dx in -1..=1i64 {
                let (c, r) = (column + dx, row + dy);
                let inside = c >= 0 && r >= 0 && c < self.columns() as i64 && r < self.rows() as i64;
                if inside && (dx, dy) != (0, 0) && (diagonal || dx == 0 || dy == 0) {
                    next.push(r as usize * self.columns() + c as usize);
                }
            }
        }
        next
    }

    /// Connected parts of the member cells. Cells of a part share an edge,
    /// or with `diagonal` also a corner.
    pub fn parts(&self, member: &[bool], diagonal: bool) -> Parts {
        let mut label = vec![None; member.len()];
        let mut open = Vec::new();
        for start in 0..member.len() {
            if !member[start] || label[start].is_some() {
                continue;
            }
            let part = open.len();
            let mut reaches = false;
            label[start] = Some(part);
            let mut stack = vec![start];
            while let Some(index) = stack.pop() {
                reaches |= self.on_edge(index);
                for next in self.neighbours(index, diagonal) {
                    if member[next] && label[next].is_none() {
                        label[next] = Some(part);
                        stack.push(next);
                    }
                }
            }
            open.push(reaches);
        }
        Parts { label, open }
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

    #[test]
    fn ring_closed_only_at_a_corner_point_has_no_hole() {
        // left side and top side meet only at (10, 20)
        let sides = [
            Rect::new(0, 0, 20, 10),
            Rect::new(20, 0, 30, 20),
            Rect::new(10, 20, 30, 30),
            Rect::new(0, 10, 10, 20),
        ];
        let grid = Grid::new(Rect::new(-5, -5, 35, 35), &sides);
        let tap = grid.mask(&sides);
        assert_eq!(grid.parts(&tap, false).open.len(), 1);
        let space: Vec<bool> = tap.iter().map(|t| !t).collect();
        assert!(grid.parts(&space, true).open.iter().all(|o| *o), "a corner point closed the ring");

        let closed = [sides[0], sides[1], sides[2], Rect::new(0, 10, 10, 30)];
        let space: Vec<bool> = grid.mask(&closed).iter().map(|t| !t).collect();
        assert!(grid.parts(&space, true).open.contains(&false));
    }
}
