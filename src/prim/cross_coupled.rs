use std::rc::Rc;

use crate::cell::Cell;
use crate::error::Result;
use crate::geom::{Orientation, Point, Rect, Transform, GRID};
use crate::prim::guard_ring::{GuardRing, TapKind, RING_CLEARANCE, RING_TAP_WIDTH};
use crate::prim::mosfet_array::MosfetArray;
use crate::tech::rule::*;
use crate::tech::{Layer, MET1, MET2, VIA};

/// The side of the latch whose sources meet on the tail node.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TailSide {
    /// nfet sources on `tail`, pulled down by an nfet latch tail; pfet sources on vdd.
    Nfet,
    /// pfet sources on `tail`, fed by a pfet latch tail; nfet sources on vss.
    Pfet,
}

/// The latch core: two inverters wired head to tail. The nfets sit in a p+ ring,
/// the pfets above them in an n-well with its n+ ring, mirrored so that their
/// drains face the nfets' drains.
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

fn via_at(cell: &mut Cell, x: i64, y: i64) -> Rect {
    let via = Rect::centred(Point::new(x, y), VIA_1A_SIZE, VIA_1A_SIZE);
    cell.rect(VIA, via);
    via
}

fn riser(cell: &mut Cell, layer: Layer, x: i64, y0: i64, y1: i64) {
    let reach = VIA_1A_SIZE / 2 + M2_5_ENCLOSURE_VIA;
    cell.rect(layer, Rect::new(x - RISER_WIDTH / 2, y0.min(y1) - reach, x + RISER_WIDTH / 2, y0.max(y1) + reach));
}

impl CrossCoupledPair {
    pub fn build(&self, name: &str) -> Result<Rc<Cell>> {
        let mut cell = Cell::new(name, &PORTS);
        let nfet = self.nfet.build()?;
        let pfet = self.pfet.build()?;
        let n_pads = self.nfet.pads();
        let p_pads = self.pfet.pads();

        // nfets side by side, sharing the left edge of their gate pads with the pfets
        let n_box = nfet.bbox();
        let p_box = pfet.bbox();
        let left = n_box.x0.min(p_box.x0);
        let pitch = n_box.x1.max(p_box.x1) - left + ARRAY_GAP;
        let (n_source, p_source) = match self.tail {
            TailSide::Nfet => ("tail", "vdd"),
            TailSide::Pfet => ("vss", "tail"),
        };
        let n1 = cell.place("n1", nfet.clone(), Transform::translate(0, 0), &["q", "qb", n_source, "vss"])?;
        let n2 = cell.place("n2", nfet.clone(), Transform::translate(pitch, 0), &["qb", "q", n_source, "vss"])?;
        let n_hole = n1.bbox().union(&n2.bbox()).grow(RING_CLEARANCE);
        let p_ring = GuardRing::new(TapKind::P, n_hole)?;
        let p_ring_cell = p_ring.build(&format!("{name}_ptap_ring"), "vss")?;
        cell.place("pring", p_ring_cell, Transform::default(), &["vss"])?;

        // tracks between the rings
        let qb_track_y0 = p_ring.top_metal().y1 + M1_2_SPACE;
        let q_track_y0 = qb_track_y0 + TRACK_HEIGHT + M1_2_SPACE;
        let n_ring_y0 = q_track_y0 + TRACK_HEIGHT + M1_2_SPACE - M1_4_ENCLOSURE_MCON;
        let n_ring_y0 = n_ring_y0.max(p_ring.outer().y1 + DIFFTAP_11_PTAP_SPACE_NWELL + DIFFTAP_10_NWELL_ENCLOSURE_NTAP);

        // pfets mirrored above, drains down
        let p_hole_y0 = n_ring_y0 + RING_TAP_WIDTH;
        let p_offset = p_hole_y0 + RING_CLEARANCE + p_box.y1;
        let p1 = cell.place("p1", pfet.clone(), Transform::new(0, p_offset, Orientation::MirrorX), &["q", "qb", p_source, "vdd"])?;
        let p2 = cell.place("p2", pfet.clone(), Transform::new(pitch, p_offset, Orientation::MirrorX), &["qb", "q", p_source, "vdd"])?;
        let p_hole = p1.bbox().union(&p2.bbox()).grow(RING_CLEARANCE);
        let p_hole = Rect::new(p_hole.x0.min(n_hole.x0), p_hole_y0, p_hole.x1.max(n_hole.x1), p_hole.y1);
        let n_ring = GuardRing::new(TapKind::N, p_hole)?;
        let n_ring_cell = n_ring.build(&format!("{name}_ntap_ring"), "vdd")?;
        cell.place("nring", n_ring_cell, Transform::default(), &["vdd"])?;

        // risers: qb to the left gates, q to the left drains, q to the right gates, qb to the right drains
        let n_gate = |x: i64| n_pads.gate.centre().x + x;
        let drain_x = |x: i64| {
            let low = n_pads.drain.x0.max(p_pads.drain.x0);
            let high = n_pads.drain.x1.min(p_pads.drain.x1);
            x + (low + high) / 2 / GRID * GRID
        };
        let n_gate_y = n_pads.gate.centre().y;
        let n_drain_y = n_pads.drain.centre().y;
        let p_gate_y = p1.transform.apply(Point::new(0, p_pads.gate.centre().y)).y;
        let p_drain_y = p1.transform.apply(Point::new(0, p_pads.drain.centre().y)).y;
        let qb_track_y = qb_track_y0 + TRACK_HEIGHT / 2;
        let q_track_y = q_track_y0 + TRACK_HEIGHT / 2;
        let risers = [
            ("qb", n_gate(0), n_gate_y, p_gate_y, qb_track_y),
            ("q", drain_x(0), n_drain_y, p_drain_y, q_track_y),
            ("q", n_gate(pitch), n_gate_y, p_gate_y, q_track_y),
            ("qb", drain_x(pitch), n_drain_y, p_drain_y, qb_track_y),
        ];
        for (_, x, bottom, top, track) in risers {
            via_at(&mut cell, x, bottom);
            via_at(&mut cell, x, top);
            via_at(&mut cell, x, track);
            riser(&mut cell, MET2, x, bottom, top);
        }
        let reach = VIA_1A_SIZE / 2 + VIA_5A_ENCLOSURE;
        let qb_track = Rect::new(risers[0].1 - reach, qb_track_y0, risers[3].1 + reach, qb_track_y0 + TRACK_HEIGHT);
        let q_track = Rect::new(risers[1].1 - reach, q_track_y0, risers[2].1 + reach, q_track_y0 + TRACK_HEIGHT);
        cell.pin("qb", MET1, qb_track);
        cell.pin("q", MET1, q_track);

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
        cell.pin("vdd", MET1, n_ring.top_metal());
        cell.pin("vss", MET1, p_ring.bottom_metal());
        Ok(Rc::new(cell))
    }
}
