use std::rc::Rc;

use crate::cell::{Cell, Device};
use crate::error::{Error, Result};
use crate::geom::{Rect, GRID};
use crate::prim::{contact_row, micrometres};
use crate::tech::rule::*;
use crate::tech::{DeviceKind, Mosfet, DIFF, LI1, LICON1, LVTN, MCON, MET1, NPC, NSDM, NWELL, POLY, PSDM};

/// Fingers of one device on a shared diffusion. Gates run vertically, the
/// gate bar and drain strap lie above the diffusion and the source strap below.
#[derive(Debug, Clone, PartialEq)]
pub struct MosfetArray {
    pub mosfet: Mosfet,
    pub fingers: usize,
}

// Heights above and below the diffusion, in nanometres. The gate contacts sit
// licon.9 above it. The drain strap clears the gate pad, and the source strap
// clears the met1 of the lowest drain mcon, each by m1.2.
const GATE_CONTACT_GAP: i64 = LICON_9_POLY_CONTACT_SPACE_PDIFF;
const GATE_BAR_HEIGHT: i64 = LICON_1_SIZE + 2 * LICON_8_POLY_ENCLOSURE;
const GATE_PAD_HEIGHT: i64 = LICON_1_SIZE + 2 * M1_5_ENCLOSURE_MCON;
const STRAP_HEIGHT: i64 = VIA_1A_SIZE + 2 * VIA_5A_ENCLOSURE;
const DRAIN_BAR_GAP: i64 = GATE_CONTACT_GAP - M1_5_ENCLOSURE_MCON + GATE_PAD_HEIGHT + M1_2_SPACE;
const SOURCE_CONTACT_TOP: i64 =
    -(LI_5_ENCLOSURE - LICON_5C_DIFF_ENCLOSURE + M1_5_ENCLOSURE_MCON + M1_2_SPACE + M1_4_ENCLOSURE_MCON);
const SOURCE_BAR_TOP: i64 = SOURCE_CONTACT_TOP + M1_4_ENCLOSURE_MCON;
const GATE_PAD_WIDTH: i64 = VIA_1A_SIZE + 2 * VIA_5A_ENCLOSURE;

/// Where a parent can land a via on each terminal, in the array's coordinates.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArrayPads {
    pub gate: Rect,
    pub drain: Rect,
    pub source: Rect,
}

impl MosfetArray {
    pub fn new(mosfet: Mosfet, fingers: usize) -> Result<MosfetArray> {
        if fingers == 0 {
            return Err(Error::parameter("fingers", fingers, "must be at least 1"));
        }
        Ok(MosfetArray { mosfet, fingers })
    }

    pub fn name(&self) -> String {
        format!(
            "{}_w{}_l{}_f{}",
            self.mosfet.kind().name(),
            micrometres(self.mosfet.width()),
            micrometres(self.mosfet.length()),
            self.fingers
        )
    }

    fn length(&self) -> i64 {
        self.mosfet.length()
    }

    fn width(&self) -> i64 {
        self.mosfet.width()
    }

    /// Source and drain region between two gates.
    fn inner_gap() -> i64 {
        2 * LICON_11_SPACE_GATE + LICON_1_SIZE
    }

    /// Diffusion beyond the outer gates, enough for a contact column.
    fn end_extension() -> i64 {
        (LICON_11_SPACE_GATE + LICON_1_SIZE + LICON_5C_DIFF_ENCLOSURE).max(POLY_7_DIFF_EXTENSION)
    }

    fn diffusion_length(&self) -> i64 {
        let n = self.fingers as i64;
        2 * Self::end_extension() + n * self.length() + (n - 1) * Self::inner_gap()
    }

    fn gate_x(&self, finger: usize) -> i64 {
        Self::end_extension() + finger as i64 * (self.length() + Self::inner_gap())
    }

    /// Left edge of the contact column `column` (0 to fingers).
    fn column_x(&self, column: usize) -> i64 {
        if column == 0 {
            Self::end_extension() - LICON_11_SPACE_GATE - LICON_1_SIZE
        } else {
            self.gate_x(column - 1) + self.length() + LICON_11_SPACE_GATE
        }
    }

    fn is_drain(column: usize) -> bool {
        column % 2 == 1
    }

    pub fn pads(&self) -> ArrayPads {
        let w = self.width();
        let x1 = self.diffusion_length();
        let margin = (GATE_PAD_WIDTH - CT_1_SIZE) / 2;
        let gate = Rect::new(
            self.column_x(0) - margin,
            w + GATE_CONTACT_GAP - M1_5_ENCLOSURE_MCON,
            self.column_x(0) + CT_1_SIZE + margin,
            w + GATE_CONTACT_GAP - M1_5_ENCLOSURE_MCON + GATE_PAD_HEIGHT,
        );
        let last_drain = (0..=self.fingers).rev().find(|c| Self::is_drain(*c)).unwrap_or(1);
        let drain_x1 = x1.max(self.column_x(last_drain) + CT_1_SIZE + M1_4_ENCLOSURE_MCON);
        ArrayPads {
            gate,
            drain: Rect::new(gate.x1 + M1_2_SPACE, w + DRAIN_BAR_GAP, drain_x1, w + DRAIN_BAR_GAP + STRAP_HEIGHT),
            source: Rect::new(0, SOURCE_BAR_TOP - STRAP_HEIGHT, x1, SOURCE_BAR_TOP),
        }
    }

    pub fn build(&self) -> Result<Rc<Cell>> {
        let kind = self.mosfet.kind();
        if kind == DeviceKind::NfetNative {
            return Err(Error::parameter(
                "kind",
                kind.name(),
                "is not drawn by the MOSFET array yet (it needs thick oxide and the native marker)",
            ));
        }
        let mut cell = Cell::new(self.name(), &["d", "g", "s", "b"]);
        cell.body("b");
        let w = self.width();
        let l = self.length();
        let x1 = self.diffusion_length();
        let diffusion = Rect::new(0, 0, x1, w);
        cell.rect(DIFF, diffusion);

        // implant, threshold marker and well
        let implant = if kind.is_pfet() { PSDM } else { NSDM };
        cell.rect(implant, diffusion.grow(SDM_5A_ENCLOSURE));
        cell.rect(LVTN, diffusion.grow(LVTN_4B_ENCLOSURE));
        if kind.is_pfet() {
            let well = diffusion.grow(DIFFTAP_8_NWELL_ENCLOSURE_PDIFF);
            let grow_x = ((NWELL_1_WIDTH - well.width()).max(0) + GRID) / (2 * GRID) * GRID;
            let grow_y = ((NWELL_1_WIDTH - well.height()).max(0) + GRID) / (2 * GRID) * GRID;
            cell.rect(NWELL, well.grow_xy(grow_x, grow_y));
        }

        // gates and gate bar
        let bar_y0 = w + GATE_CONTACT_GAP - LICON_8_POLY_ENCLOSURE;
        let bar_y1 = bar_y0 + GATE_BAR_HEIGHT;
        for finger in 0..self.fingers {
            let x = self.gate_x(finger);
            cell.rect(POLY, Rect::new(x, -POLY_8_ENDCAP, x + l, bar_y0));
        }
        cell.rect(POLY, Rect::new(0, bar_y0, x1, bar_y1));
        let contact_y0 = w + GATE_CONTACT_GAP;
        let contact_y1 = contact_y0 + LICON_1_SIZE;
        let gate_li_x0 = self.column_x(0);
        let gate_li_x1 = x1 - gate_li_x0;
        let gate_contacts = contact_row(
            gate_li_x0 + LI_5_ENCLOSURE,
            gate_li_x1 - LI_5_ENCLOSURE,
            LICON_1_SIZE,
            LICON_2_SPACE,
        );
        if gate_contacts.is_empty() {
            return Err(Error::parameter("fingers", self.fingers, "leave no room for a gate contact"));
        }
        for x in &gate_contacts {
            cell.rect(LICON1, Rect::new(*x, contact_y0, x + LICON_1_SIZE, contact_y1));
        }
        let first = gate_contacts[0];
        let last = gate_contacts[gate_contacts.len() - 1] + LICON_1_SIZE;
        cell.rect(
            NPC,
            Rect::new(first, contact_y0, last, contact_y1).grow(LICON_15_NPC_ENCLOSURE),
        );
        cell.rect(LI1, Rect::new(gate_li_x0, contact_y0, gate_li_x1, contact_y1));

        // gate pad
        let pads = self.pads();
        cell.rect(MCON, Rect::new(gate_li_x0, contact_y0, gate_li_x0 + CT_1_SIZE, contact_y1));
        cell.pin("g", MET1, pads.gate);

        // source and drain columns
        let rows = contact_row(
            LICON_5C_DIFF_ENCLOSURE,
            w - LICON_5C_DIFF_ENCLOSURE,
            LICON_1_SIZE,
            LICON_2_SPACE,
        );
        if rows.is_empty() {
            return Err(Error::parameter("w", format!("{w} nm"), "leaves no room for a contact"));
        }
        let row_y0 = rows[0];
        let row_y1 = rows[rows.len() - 1] + LICON_1_SIZE;
        let li_y0 = row_y0 - LI_5_ENCLOSURE;
        let li_y1 = row_y1 + LI_5_ENCLOSURE;
        let source_contact_y0 = SOURCE_CONTACT_TOP - CT_1_SIZE;
        for column in 0..=self.fingers {
            let x = self.column_x(column);
            for y in &rows {
                cell.rect(LICON1, Rect::new(x, *y, x + LICON_1_SIZE, y + LICON_1_SIZE));
            }
            if Self::is_drain(column) {
                cell.rect(LI1, Rect::new(x, li_y0, x + LICON_1_SIZE, li_y1));
                let vias = contact_row(li_y0, li_y1, CT_1_SIZE, CT_2_SPACE);
                for y in &vias {
                    cell.rect(MCON, Rect::new(x, *y, x + CT_1_SIZE, y + CT_1_SIZE));
                }
                let strap_y0 = vias[0] - M1_5_ENCLOSURE_MCON;
                cell.rect(
                    MET1,
                    Rect::new(
                        x - M1_4_ENCLOSURE_MCON,
                        strap_y0,
                        x + CT_1_SIZE + M1_4_ENCLOSURE_MCON,
                        pads.drain.y1,
                    ),
                );
            } else {
                cell.rect(LI1, Rect::new(x, source_contact_y0, x + LICON_1_SIZE, li_y1));
                cell.rect(
                    MCON,
                    Rect::new(x, source_contact_y0, x + CT_1_SIZE, SOURCE_CONTACT_TOP),
                );
            }
        }
        cell.pin("d", MET1, pads.drain);
        cell.pin("s", MET1, pads.source);

        // netlist
        for finger in 0..self.fingers {
            cell.device(Device {
                name: format!("M{finger}"),
                mosfet: self.mosfet,
                drain: String::from("d"),
                gate: String::from("g"),
                source: String::from("s"),
                body: String::from("b"),
            });
        }
        Ok(Rc::new(cell))
    }
}
