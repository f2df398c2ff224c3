use crate::cell::FlatShape;
use crate::tech::rule::{LVTN_4B_ENCLOSURE, SDM_5A_ENCLOSURE};
use crate::tech::{Layer, DIFF, LVTN, NSDM, NWELL, POLY, PSDM, TAP};

use super::region::{bare, intersection};
use super::{micrometres, readable, rects_on, Violation};

/// The implant a diffusion or tap takes, with the rules that judge it.
struct Doping {
    implant: Layer,
    enclosure: &'static str,
    opposite: Layer,
    overlap: &'static str,
}

/// Diffusion takes the implant opposite to its well and a tap the same one.
/// The kit names the tap's enclosure nsd.5b and psd.5b, at the same 0.125 um.
fn doping(layer: Layer, in_well: bool) -> Doping {
    let p_plus = (layer == DIFF) == in_well;
    if p_plus {
        Doping {
            implant: PSDM,
            enclosure: if layer == DIFF { "psd.5a" } else { "psd.5b" },
            opposite: NSDM,
            overlap: "nsd.8",
        }
    } else {
        Doping {
            implant: NSDM,
            enclosure: if layer == DIFF { "nsd.5a" } else { "nsd.5b" },
            opposite: PSDM,
            overlap: "psd.8",
        }
    }
}

/// Checks that implants enclose every diffusion and tap by nsd.5a and psd.5a
/// (nsd.5b and psd.5b for taps), that no diffusion or tap carries the opposite
/// implant, and that lvtn encloses every gate by lvtn.4b. The library draws
/// only lvt devices, so every gate is judged as an lvt gate.
pub fn implants(shapes: &[FlatShape]) -> Result<(), Violation> {
    readable(shapes)?;
    let judged: Vec<&FlatShape> = shapes.iter().filter(|s| s.layer == DIFF || s.layer == TAP).collect();
    if judged.is_empty() {
        return Err(Violation::new(
            "input",
            DIFF,
            "and tap are absent, so the implant and lvtn checks have nothing to judge",
        ));
    }
    let wells = rects_on(shapes, NWELL);

    // implant of each diffusion and tap
    for shape in judged {
        let in_well = bare(&shape.rect, &wells).is_none();
        if !in_well && wells.iter().any(|w| w.overlaps(&shape.rect)) {
            let rules = if shape.layer == DIFF { "nsd.5a or psd.5a" } else { "nsd.5b or psd.5b" };
            return Err(Violation::new(
                rules,
                shape.layer,
                "straddles the n-well edge, so its implant is undecided",
            )
            .at(shape.rect)
            .drawn_by(shape));
        }
        let doping = doping(shape.layer, in_well);
        let area = shape.rect.grow(SDM_5A_ENCLOSURE);
        if let Some(gap) = bare(&area, &rects_on(shapes, doping.implant)) {
            let reason = format!(
                "does not enclose the {} at {} by {} nm",
                shape.layer.name,
                micrometres(&shape.rect),
                SDM_5A_ENCLOSURE
            );
            return Err(Violation::new(doping.enclosure, doping.implant, reason).at(gap).drawn_by(shape));
        }
        let crossing = rects_on(shapes, doping.opposite).iter().find_map(|r| intersection(r, &shape.rect));
        if let Some(overlap) = crossing {
            let reason = format!("overlaps the {} at {}", shape.layer.name, micrometres(&shape.rect));
            return Err(Violation::new(doping.overlap, doping.opposite, reason).at(overlap).drawn_by(shape));
        }
    }

    // lvtn over each gate
    let lvtn = rects_on(shapes, LVTN);
    let diffusions = rects_on(shapes, DIFF);
    for poly in shapes.iter().filter(|s| s.layer == POLY) {
        for gate in diffusions.iter().filter_map(|d| intersection(&poly.rect, d)) {
            if let Some(gap) = bare(&gate.grow(LVTN_4B_ENCLOSURE), &lvtn) {
                let reason = format!(
                    "does not enclose the gate at {} by {} nm",
                    micrometres(&gate),
                    LVTN_4B_ENCLOSURE
                );
                return Err(Violation::new("lvtn.4b", LVTN, reason).at(gap).drawn_by(poly));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::drawn;
    use crate::geom::Rect;

    /// One nfet finger with nsdm and lvtn exactly at their limits.
    fn nfet() -> Vec<FlatShape> {
        let diffusion = Rect::new(0, 0, 1000, 500);
        vec![
            drawn(DIFF, diffusion),
            drawn(NSDM, diffusion.grow(SDM_5A_ENCLOSURE)),
            drawn(POLY, Rect::new(425, -130, 575, 630)),
            drawn(LVTN, diffusion.grow(LVTN_4B_ENCLOSURE)),
        ]
    }

    #[test]
    fn enclosures_at_the_limit_pass() {
        assert_eq!(implants(&nfet()), Ok(()));
    }

    #[test]
    fn nsdm_and_lvtn_5_nm_short_fail() {
        let mut shapes = nfet();
        shapes[1].rect.x1 -= 5;
        let err = implants(&shapes).unwrap_err();
        assert_eq!((err.rule, err.place), ("nsd.5a", Some(Rect::new(1120, -125, 1125, 625))));

        let mut shapes = nfet();
        shapes[3].rect.y1 -= 5;
        let err = implants(&shapes).unwrap_err();
        assert_eq!((err.rule, err.place), ("lvtn.4b", Some(Rect::new(245, 675, 755, 680))));
    }

    #[test]
    fn implant_is_chosen_by_the_well() {
        let diffusion = Rect::new(0, 0, 1000, 500);
        let well = drawn(NWELL, diffusion.grow(180));
        let nsdm = drawn(NSDM, diffusion.grow(SDM_5A_ENCLOSURE));
        let err = implants(&[drawn(DIFF, diffusion), nsdm.clone(), well.clone()]).unwrap_err();
        assert_eq!(err.rule, "psd.5a");
        let err = implants(&[drawn(TAP, diffusion), nsdm.clone()]).unwrap_err();
        assert_eq!(err.rule, "psd.5b");
        assert_eq!(implants(&[drawn(TAP, diffusion), nsdm, well]), Ok(()));
    }

    #[test]
    fn opposite_implant_over_a_diffusion_fails() {
        let mut shapes = nfet();
        shapes.push(drawn(PSDM, Rect::new(-400, 0, 5, 500)));
        let err = implants(&shapes).unwrap_err();
        assert_eq!((err.rule, err.place), ("psd.8", Some(Rect::new(0, 0, 5, 500))));
    }

    #[test]
    fn diffusion_across_the_well_edge_fails() {
        let mut shapes = nfet();
        shapes.push(drawn(NWELL, Rect::new(500, -1000, 2000, 1000)));
        assert_eq!(implants(&shapes).unwrap_err().rule, "nsd.5a or psd.5a");
    }

    #[test]
    fn empty_and_garbled_lists_fail() {
        assert_eq!(implants(&[]).unwrap_err().rule, "input");
        assert_eq!(implants(&[drawn(LVTN, Rect::new(0, 0, 100, 100))]).unwrap_err().rule, "input");
        let mut shapes = nfet();
        shapes[2].rect.x1 = shapes[2].rect.x0;
        assert!(implants(&shapes).unwrap_err().reason.contains("no area"));
        let mut shapes = nfet();
        shapes[0].rect.y1 += 2;
        assert!(implants(&shapes).unwrap_err().reason.contains("off the 5 nm grid"));
    }
}
