use std::rc::Rc;

use crate::cell::Cell;
use crate::error::Result;
use crate::geom::{Orientation, Point, Rect, Transform, GRID};
use crate::prim::guard_ring::{GuardRing, TapKind, RING_CLEARANCE, RING_TAP_WIDTH};
use crate::prim::mosfet_array::MosfetArray;
use crate::tech::rule::*;
use crate::tech::{MET1, MET2, VIA};

/// The side of the latch whose sources meet on the tail node.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TailSide {
    /// nfet sources on `tail`, pulled down by an nfet latch tail; pfet sources on vdd.
    Nfet,
    /// pfet sources on `tail`, fed by a pfet latch tail; nfet sources on vss.
    Pfet,
}

/// The latch core: two inverters wired head to tail, drawn mirror-symmetric
/// about x = 0 so that q and qb carry the same wiring. The nfets sit in a p+
/// ring, the pfets above them in an n-well with its n+ ring, flipped so that
/// their drains face the nfets' drains.
#[derive(Debug, Clone, PartialEq)]
pub struct CrossCoupledPair {
    pub nfet: MosfetArray,
    pub pfet: MosfetArray,
    pub tail: TailSide,
}

pub const PORTS: [&str; 5] = ["q", "qb", "tail", "vdd", "vss"];

// Room between two arrays in one ring, whose outer shapes are lvtn and implant.
const ARRAY_GAP: i64 = LVTN_2_SPACE;
const RISER_WIDTH: i64 = VIA_1A_SIZE + 2 * M2_4_ENCLOSURE_VIA;
const TRACK_HEIGHT: i64 = VIA_1A_SIZE + 2 * VIA_4A_ENCLOSURE;
const TRACK_END: i64 = VIA_1A_SIZE / 2 + VIA_5A_ENCLOSURE;

// q and qb change tracks at the axis, one over the other. Each leg of the
// crossing carries a via enclosed by m2.5 across it, so that the leg can stop
// at the A track's lower edge. The legs sit as close to the axis as q's track
// end and qb's leg on the same track allow.
const LEG_WIDTH: i64 = VIA_1A_SIZE + 2 * M2_5_ENCLOSURE_VIA;
const LEG_X: i64 = (TRACK_END + LEG_WIDTH / 2 + M1_2_SPACE + 2 * GRID - 1) / (2 * GRID) * GRID;
const CROSSING_HALF_WIDTH: i64 = LEG_X + LEG_WIDTH / 2;
const BRIDGE_HEIGHT: i64 = if M1_1_WIDTH > M2_1_WIDTH { M1_1_WIDTH } else { M2_1_WIDTH };

fn via_at(cell: &mut Cell, x: i64, y: i64) {
    cell.rect(VIA, Rect::centred(Point::new(x, y), VIA_1A_SIZE, VIA_1A_SIZE));
}

fn riser(x: i64, y0: i64, y1: i64) -> Rect {
    let reach = VIA_1A_SIZE / 2 + M2_5_ENCLOSURE_VIA;
    Rect::new(x - RISER_WIDTH / 2, y0.min(y1) - reach, x + RISER_WIDTH / 2, y0.max(y1) + reach)
}

impl CrossCoupledPair {
    pub fn build(&self, name: &str) -> Result<Rc<Cell>> {
        let mut cell = Cell::new(name, &PORTS);
        let nfet = self.nfet.build()?;
        let pfet = self.pfet.build()?;
        let n_pads = self.nfet.pads();
        let p_pads = self.pfet.pads();
        let (n_source, p_source) = match self.tail {
            TailSide::Nfet => ("tail", "vdd"),
            TailSide::Pfet => ("vss", "tail"),
        };

        // drain risers land where the two drain pads overlap
        let low = n_pads.drain.x0.max(p_pads.drain.x0);
        let high = n_pads.drain.x1.min(p_pads.drain.x1);
        let drain_x = (low + high) / 2 / GRID * GRID;
        let gate_x = n_pads.gate.centre().x;

        // right half at R0 with the gates inside, left half its mirror image
        let n_box = nfet.bbox();
        let p_box = pfet.bbox();
        let offset = (ARRAY_GAP / 2 - n_box.x0.min(p_box.x0))
            .max(CROSSING_HALF_WIDTH + M2_2_SPACE + RISER_WIDTH / 2 - gate_x);
        let n1 = cell.place("n1", nfet.clone(), Transform::new(-offset, 0, Orientation::MirrorY), &["q", "qb", n_source, "vss"])?;
        let n2 = cell.place("n2", nfet.clone(), Transform::new(offset, 0, Orientation::R0), &["qb", "q", n_source, "vss"])?;
        let n_hole = n1.bbox().union(&n2.bbox()).grow(RING_CLEARANCE);
        let p_ring = GuardRing::new(TapKind::P, n_hole)?;
        let p_ring_cell = p_ring.build(&format!("{name}_ptap_ring"), "vss")?;
        cell.place("pring", p_ring_cell, Transform::default(), &["vss"])?;

        // tracks A and B between the rings, with the crossing's bridge between them
        let a_y0 = p_ring.top_metal().y1 + M1_2_SPACE;
        let bridge_y0 = a_y0 + TRACK_HEIGHT + M1_2_SPACE;
        let b_y0 = bridge_y0 + BRIDGE_HEIGHT + M1_2_SPACE;
        let n_ring_y0 = (b_y0 + TRACK_HEIGHT + M1_2_SPACE - M1_4_ENCLOSURE_MCON)
            .max(p_ring.outer().y1 + DIFFTAP_11_PTAP_SPACE_NWELL + DIFFTAP_10_NWELL_ENCLOSURE_NTAP);

        // pfets flipped above, drains down
        let p_hole_y0 = n_ring_y0 + RING_TAP_WIDTH;
        let p_offset = p_hole_y0 + RING_CLEARANCE + p_box.y1;
        let p1 = cell.place("p1", pfet.clone(), Transform::new(-offset, p_offset, Orientation::R180), &["q", "qb", p_source, "vdd"])?;
        let p2 = cell.place("p2", pfet.clone(), Transform::new(offset, p_offset, Orientation::MirrorX), &["qb", "q", p_source, "vdd"])?;
        let p_hole = p1.bbox().union(&p2.bbox()).grow(RING_CLEARANCE);
        let p_hole = Rect::new(p_hole.x0.min(n_hole.x0), p_hole_y0, p_hole.x1.max(n_hole.x1), p_hole.y1);
        let n_ring = GuardRing::new(TapKind::N, p_hole)?;
        let n_ring_cell = n_ring.build(&format!("{name}_ntap_ring"), "vdd")?;
        cell.place("nring", n_ring_cell, Transform::default(), &["vdd"])?;

        // q's risers: the left drains and the right gates
        let n_gate_y = n_pads.gate.centre().y;
        let n_drain_y = n_pads.drain.centre().y;
        let p_gate_y = p2.transform.apply(Point::new(0, p_pads.gate.centre().y)).y;
        let p_drain_y = p2.transform.apply(Point::new(0, p_pads.drain.centre().y)).y;
        let a_y = a_y0 + TRACK_HEIGHT / 2;
        let b_y = b_y0 + TRACK_HEIGHT / 2;
        let drain = offset + drain_x;
        let gate = offset + gate_x;
        let mut q_metal = Vec::new();
        let mut q_vias = Vec::new();
        for (x, bottom, top, track) in [(-drain, n_drain_y, p_drain_y, a_y), (gate, n_gate_y, p_gate_y, b_y)] {
            q_vias.extend([Point::new(x, bottom), Point::new(x, top), Point::new(x, track)]);
            q_metal.push((MET2, riser(x, bottom, top)));
        }

        // q on track A at the left and on track B at the right
        let q_track = Rect::new(-drain - TRACK_END, a_y0, -LEG_X + TRACK_END, a_y0 + TRACK_HEIGHT);
        q_metal.push((MET1, Rect::new(LEG_X - TRACK_END, b_y0, gate + TRACK_END, b_y0 + TRACK_HEIGHT)));

        // qb is q mirrored
        let mirror = Transform::new(0, 0, Orientation::MirrorY);
        for (layer, rect) in &q_metal {
            cell.rect(*layer, *rect);
            cell.rect(*layer, mirror.apply_rect(rect));
        }
        for via in &q_vias {
            via_at(&mut cell, via.x, via.y);
            let image = mirror.apply(*via);
            via_at(&mut cell, image.x, image.y);
        }
        cell.pin("q", MET1, q_track);
        cell.pin("qb", MET1, mirror.apply_rect(&q_track));

        // the crossing: q's legs and bridge on met2, qb's the same shapes mirrored on met1
        let bridge_y1 = bridge_y0 + BRIDGE_HEIGHT;
        let crossing = [
            Rect::new(-LEG_X - LEG_WIDTH / 2, a_y0, -LEG_X + LEG_WIDTH / 2, bridge_y1),
            Rect::new(-CROSSING_HALF_WIDTH, bridge_y0, CROSSING_HALF_WIDTH, bridge_y1),
            Rect::new(LEG_X - LEG_WIDTH / 2, bridge_y0, LEG_X + LEG_WIDTH / 2, b_y0 + TRACK_HEIGHT),
        ];
        for rect in crossing {
            cell.rect(MET2, rect);
            cell.rect(MET1, mirror.apply_rect(&rect));
        }
        via_at(&mut cell, -LEG_X, a_y);
        via_at(&mut cell, LEG_X, b_y);

        // sources: the tail side joined on tail, the other side to its ring
        let (tail_arrays, rail_arrays, rail) = match self.tail {
            TailSide::Nfet => ([&n1, &n2], [&p1, &p2], n_ring.top_metal()),
            TailSide::Pfet => ([&p1, &p2], [&n1, &n2], p_ring.bottom_metal()),
        };
        for array in rail_arrays {
            let source = array.pin("s")?;
            cell.rect(MET1, source.union(&Rect::new(source.x0, rail.y0, source.x1, rail.y1)));
        }
        let joined = tail_arrays[0].pin("s")?.union(&tail_arrays[1].pin("s")?);
        cell.pin("tail", MET1, joined);

        // supply pins on the rings
        cell.label("vdd", MET1, n_ring.top_metal());
        cell.label("vss", MET1, p_ring.bottom_metal());
        Ok(Rc::new(cell))
    }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::cell::FlatShape;
    use crate::tech::{DeviceKind, Layer, Mosfet};

    type Key = (&'static str, [i64; 4]);
    type Shapes = BTreeMap<Key, usize>;

    fn latch(tail: TailSide) -> Rc<Cell> {
        let nfet = MosfetArray::new(Mosfet::new(DeviceKind::NfetLvt, 420, 150).unwrap(), 1).unwrap();
        let pfet = MosfetArray::new(Mosfet::new(DeviceKind::PfetLvt, 420, 350).unwrap(), 1).unwrap();
        CrossCoupledPair { nfet, pfet, tail }.build("latch").unwrap()
    }

    fn key(layer: Layer, r: &Rect) -> Key {
        (layer.name, [r.x0, r.y0, r.x1, r.y1])
    }

    fn mirrored((layer, [x0, y0, x1, y1]): Key) -> Key {
        (layer, [-x1, y0, -x0, y1])
    }

    fn count(keys: impl Iterator<Item = Key>) -> Shapes {
        let mut counted = Shapes::new();
        for key in keys {
            *counted.entry(key).or_insert(0) += 1;
        }
        counted
    }

    /// What `a` holds beyond `b`, shape by shape.
    fn beyond(a: &Shapes, b: &Shapes) -> Vec<Key> {
        let mut extra = Vec::new();
        for (key, n) in a {
            for _ in *b.get(key).unwrap_or(&0)..*n {
                extra.push(*key);
            }
        }
        extra
    }

    fn joined(a: &FlatShape, b: &FlatShape) -> bool {
        let (r, s) = (&a.rect, &b.rect);
        let x = r.x1.min(s.x1) - r.x0.max(s.x0);
        let y = r.y1.min(s.y1) - r.y0.max(s.y0);
        if a.layer == b.layer {
            x >= 0 && y >= 0 && (x > 0 || y > 0)
        } else {
            (a.layer == VIA || b.layer == VIA) && x > 0 && y > 0
        }
    }

    /// The met1, met2 and via shapes that reach a met1 pin.
    fn net(cell: &Cell, pin: &str) -> Shapes {
        let shapes: Vec<FlatShape> =
            cell.flatten().into_iter().filter(|s| [MET1, MET2, VIA].contains(&s.layer)).collect();
        let start = cell.pins.iter().find(|p| p.net == pin).unwrap().rect;
        let mut reached = vec![false; shapes.len()];
        let mut queue: Vec<usize> = (0..shapes.len()).filter(|i| shapes[*i].rect == start).collect();
        while let Some(i) = queue.pop() {
            if std::mem::replace(&mut reached[i], true) {
                continue;
            }
            queue.extend((0..shapes.len()).filter(|j| !reached[*j] && joined(&shapes[i], &shapes[*j])));
        }
        count((0..shapes.len()).filter(|i| reached[*i]).map(|i| key(shapes[i].layer, &shapes[i].rect)))
    }

    fn in_crossing((_, [x0, _, x1, _]): &Key) -> bool {
        -CROSSING_HALF_WIDTH <= *x0 && *x1 <= CROSSING_HALF_WIDTH
    }

    fn rects(keys: &[Key], layer: Layer) -> Vec<[i64; 4]> {
        let mut found: Vec<[i64; 4]> = keys.iter().filter(|k| k.0 == layer.name).map(|k| k.1).collect();
        found.sort();
        found
    }

    #[test]
    fn q_and_qb_are_mirror_images_but_for_the_crossing() {
        for tail in [TailSide::Nfet, TailSide::Pfet] {
            let cell = latch(tail);
            let q = net(&cell, "q");
            let qb = net(&cell, "qb");
            assert!(q.len() > 20 && beyond(&q, &qb).len() == q.values().sum::<usize>(), "{tail:?}: q and qb touch");

            // outside the crossing each shape of q has its image in qb
            let image = count(q.keys().flat_map(|k| std::iter::repeat_n(mirrored(*k), q[k])));
            let q_only = beyond(&image, &qb);
            let qb_only = beyond(&qb, &image);
            assert!(q_only.iter().chain(&qb_only).all(in_crossing), "{tail:?}: {q_only:?} {qb_only:?}");

            // inside it q's met2 lies where qb's met1 lies, and q alone has the two vias
            assert_eq!(rects(&q_only, MET2), rects(&qb_only, MET1), "{tail:?}");
            assert_eq!(rects(&q_only, MET2).len(), 3, "{tail:?}");
            assert_eq!(rects(&q_only, VIA).len(), 2, "{tail:?}");
            assert_eq!(q_only.len() + qb_only.len(), 8, "{tail:?}: {q_only:?} {qb_only:?}");
        }
    }

    #[test]
    fn whole_cell_is_mirror_symmetric_but_for_the_crossing() {
        for tail in [TailSide::Nfet, TailSide::Pfet] {
            let shapes = latch(tail).flatten();
            let all = count(shapes.iter().map(|s| key(s.layer, &s.rect)));
            let image = count(shapes.iter().map(|s| mirrored(key(s.layer, &s.rect))));
            let unmatched: Vec<Key> = beyond(&all, &image).into_iter().chain(beyond(&image, &all)).collect();
            assert!(unmatched.iter().all(in_crossing), "{tail:?}: {unmatched:?}");
            assert!(unmatched.iter().all(|k| [MET1.name, MET2.name, VIA.name].contains(&k.0)), "{tail:?}");
            assert_eq!(rects(&unmatched, VIA).len(), 4, "{tail:?}: two vias and their missing images");
        }
    }

    #[test]
    fn tail_side_sets_which_sources_meet() {
        for (tail, n_source, p_source) in [(TailSide::Nfet, "tail", "vdd"), (TailSide::Pfet, "vss", "tail")] {
            let cell = latch(tail);
            let sources: Vec<(&str, &str)> = cell
                .instances
                .iter()
                .filter(|i| ["n1", "n2", "p1", "p2"].contains(&i.name.as_str()))
                .map(|i| (&i.name[..1], i.connections[2].as_str()))
                .collect();
            assert_eq!(sources, [("n", n_source), ("n", n_source), ("p", p_source), ("p", p_source)], "{tail:?}");
        }
    }
}
