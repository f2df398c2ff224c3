use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::geom::GRID;

/// A drawn layer of SKY130 with its GDS numbers. Layers that carry nets also
/// have the pin and label purposes.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub drawing: i16,
    pub pin: Option<i16>,
    pub label: Option<i16>,
}

impl Layer {
    const fn drawn(name: &'static str, number: i16, drawing: i16) -> Layer {
        Layer {
            name,
            number,
            drawing,
            pin: None,
            label: None,
        }
    }

    const fn net(name: &'static str, number: i16, drawing: i16, pin: i16, label: i16) -> Layer {
        Layer {
            name,
            number,
            drawing,
            pin: Some(pin),
            label: Some(label),
        }
    }
}

// GDS numbers as the kit's KLayout layer properties (sky130A.lyp) give them.
pub const DIFF: Layer = Layer::drawn("diff", 65, 20);
pub const TAP: Layer = Layer::drawn("tap", 65, 44);
pub const NWELL: Layer = Layer::net("nwell", 64, 20, 16, 5);
pub const POLY: Layer = Layer::drawn("poly", 66, 20);
pub const LICON1: Layer = Layer::drawn("licon1", 66, 44);
pub const LI1: Layer = Layer::net("li1", 67, 20, 16, 5);
pub const MCON: Layer = Layer::drawn("mcon", 67, 44);
pub const MET1: Layer = Layer::net("met1", 68, 20, 16, 5);
pub const VIA: Layer = Layer::drawn("via", 68, 44);
pub const MET2: Layer = Layer::net("met2", 69, 20, 16, 5);
pub const NSDM: Layer = Layer::drawn("nsdm", 93, 44);
pub const PSDM: Layer = Layer::drawn("psdm", 94, 20);
pub const NPC: Layer = Layer::drawn("npc", 95, 20);
pub const LVTN: Layer = Layer::drawn("lvtn", 125, 44);

pub const LAYERS: [Layer; 14] = [
    DIFF, TAP, NWELL, POLY, LICON1, LI1, MCON, MET1, VIA, MET2, NSDM, PSDM, NPC, LVTN,
];

/// Design rules we draw to, in nanometres (areas in square nanometres).
/// Each name follows the rule of the kit's DRC deck that it meets.
pub mod rule {
    /// difftap.8: n-well enclosure of p+ diffusion.
    pub const DIFFTAP_8_NWELL_ENCLOSURE_PDIFF: i64 = 180;
    /// difftap.10: n-well enclosure of n+ tap.
    pub const DIFFTAP_10_NWELL_ENCLOSURE_NTAP: i64 = 180;
    /// difftap.11: p+ tap spacing to n-well.
    pub const DIFFTAP_11_PTAP_SPACE_NWELL: i64 = 130;

    /// nwell.1: n-well width.
    pub const NWELL_1_WIDTH: i64 = 840;

    /// poly.7: diffusion extension beyond a gate.
    pub const POLY_7_DIFF_EXTENSION: i64 = 250;
    /// poly.8: poly extension beyond diffusion (end cap).
    pub const POLY_8_ENDCAP: i64 = 130;

    /// licon.1: contact size.
    pub const LICON_1_SIZE: i64 = 170;
    /// licon.2: contact spacing.
    pub const LICON_2_SPACE: i64 = 170;
    /// licon.5c: diffusion enclosure of a contact in one direction.
    pub const LICON_5C_DIFF_ENCLOSURE: i64 = 60;
    /// licon.8: poly enclosure of a contact.
    pub const LICON_8_POLY_ENCLOSURE: i64 = 50;
    /// licon.9 with psd.5a: poly contact spacing to p+ diffusion. It is wider
    /// than licon.14 (190 to any diffusion), so both device kinds use it.
    pub const LICON_9_POLY_CONTACT_SPACE_PDIFF: i64 = 235;
    /// licon.11: diffusion contact spacing to a gate.
    pub const LICON_11_SPACE_GATE: i64 = 55;
    /// licon.15: npc enclosure of a poly contact.
    pub const LICON_15_NPC_ENCLOSURE: i64 = 100;

    /// li.1: li1 width.
    pub const LI_1_WIDTH: i64 = 170;
    /// li.5: li1 enclosure of a contact on two opposite sides.
    pub const LI_5_ENCLOSURE: i64 = 80;

    /// ct.1: mcon size.
    pub const CT_1_SIZE: i64 = 170;
    /// ct.2: mcon spacing.
    pub const CT_2_SPACE: i64 = 190;

    /// m1.1: met1 width.
    pub const M1_1_WIDTH: i64 = 140;
    /// m1.2: met1 spacing.
    pub const M1_2_SPACE: i64 = 140;
    /// m1.4: met1 enclosure of mcon.
    pub const M1_4_ENCLOSURE_MCON: i64 = 30;
    /// m1.5: met1 enclosure of mcon on two adjacent sides.
    pub const M1_5_ENCLOSURE_MCON: i64 = 60;

    /// via.1a: via size.
    pub const VIA_1A_SIZE: i64 = 150;
    /// via.4a: met1 enclosure of via.
    pub const VIA_4A_ENCLOSURE: i64 = 55;
    /// via.5a: met1 enclosure of via on two adjacent sides.
    pub const VIA_5A_ENCLOSURE: i64 = 85;

    /// m2.1: met2 width.
    pub const M2_1_WIDTH: i64 = 140;
    /// m2.2: met2 spacing.
    pub const M2_2_SPACE: i64 = 140;
    /// m2.4: met2 enclosure of via.
    pub const M2_4_ENCLOSURE_VIA: i64 = 55;
    /// m2.5: met2 enclosure of via on two adjacent sides.
    pub const M2_5_ENCLOSURE_VIA: i64 = 85;

    /// nsd.5a and psd.5a: implant enclosure of diffusion. nsd.5b and psd.5b ask
    /// the same of a tap.
    pub const SDM_5A_ENCLOSURE: i64 = 125;

    /// lvtn.2: lvtn spacing (nsd.1 and psd.1 ask the same of the implants).
    pub const LVTN_2_SPACE: i64 = 380;
    /// lvtn.4b: lvtn enclosure of a gate.
    pub const LVTN_4B_ENCLOSURE: i64 = 180;
}

/// The device kinds a netlist may name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum DeviceKind {
    NfetLvt,
    PfetLvt,
    NfetNative,
}

/// One continuous model bin range: lengths and widths (per finger) in nanometres,
/// minimum included and maximum excluded.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct BinRange {
    pub length_min: i64,
    pub length_max: i64,
    pub width_min: i64,
    pub width_max: i64,
}

impl DeviceKind {
    pub fn name(&self) -> &'static str {
        match self {
            DeviceKind::NfetLvt => "nfet_01v8_lvt",
            DeviceKind::PfetLvt => "pfet_01v8_lvt",
            DeviceKind::NfetNative => "nfet_03v3_nvt",
        }
    }

    pub fn model(&self) -> &'static str {
        match self {
            DeviceKind::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            DeviceKind::PfetLvt => "sky130_fd_pr__pfet_01v8_lvt",
            DeviceKind::NfetNative => "sky130_fd_pr__nfet_03v3_nvt",
        }
    }

    /// Name of the model card family in the kit's continuous model file.
    pub fn model_card(&self) -> &'static str {
        match self {
            DeviceKind::NfetLvt => "nlowvt_model",
            DeviceKind::PfetLvt => "plowvt_model",
            DeviceKind::NfetNative => "ntvnative_model",
        }
    }

    pub fn from_name(name: &str) -> Option<DeviceKind> {
        [DeviceKind::NfetLvt, DeviceKind::PfetLvt, DeviceKind::NfetNative]
            .into_iter()
            .find(|k| k.name() == name)
    }

    pub fn is_pfet(&self) -> bool {
        matches!(self, DeviceKind::PfetLvt)
    }

    /// The union of the kit's continuous bins for this kind, read off
    /// libs.tech/combined/continuous/models_fet.spice. The bins of each kind
    /// tile this range without gaps. A test reads the kit's file and checks both.
    pub fn bins(&self) -> BinRange {
        match self {
            DeviceKind::NfetLvt => BinRange {
                length_min: 150,
                length_max: 20_200,
                width_min: 420,
                width_max: 1_010_000,
            },
            DeviceKind::PfetLvt => BinRange {
                length_min: 350,
                length_max: 20_200,
                width_min: 420,
                width_max: 1_010_000,
            },
            DeviceKind::NfetNative => BinRange {
                length_min: 500,
                length_max: 908,
                width_min: 420,
                width_max: 101_000,
            },
        }
    }
}

/// One transistor finger size of a given kind. It can only be built inside
/// the kit's model bins and on the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mosfet {
    kind: DeviceKind,
    width: i64,
    length: i64,
}

impl Mosfet {
    pub fn new(kind: DeviceKind, width: i64, length: i64) -> Result<Mosfet> {
        for (name, value) in [("w", width), ("l", length)] {
            if value % GRID != 0 {
                return Err(Error::parameter(
                    name,
                    format!("{value} nm"),
                    format!("is off the {GRID} nm grid"),
                ));
            }
        }
        let bins = kind.bins();
        if kind.is_pfet() && length < 350 {
            return Err(Error::parameter(
                "l",
                format!("{length} nm"),
                format!("{} must be at least 350 nm long", kind.name()),
            ));
        }
        if length < bins.length_min || length >= bins.length_max {
            return Err(Error::parameter(
                "l",
                format!("{length} nm"),
                format!(
                    "{} has no model bin for it (bins cover {} nm to below {} nm)",
                    kind.name(),
                    bins.length_min,
                    bins.length_max
                ),
            ));
        }
        if width < bins.width_min || width >= bins.width_max {
            return Err(Error::parameter(
                "w",
                format!("{width} nm"),
                format!(
                    "{} has no model bin for it (bins cover {} nm to below {} nm)",
                    kind.name(),
                    bins.width_min,
                    bins.width_max
                ),
            ));
        }
        Ok(Mosfet { kind, width, length })
    }

    pub fn kind(&self) -> DeviceKind {
        self.kind
    }

    pub fn width(&self) -> i64 {
        self.width
    }

    pub fn length(&self) -> i64 {
        self.length
    }
}

/// The kit's root, from PDK_ROOT, with the sky130A variant below it.
pub fn kit_root() -> Result<PathBuf> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(Path::new(&root).join("sky130A")),
        _ => Err(Error::Kit {
            path: PathBuf::from("$PDK_ROOT"),
            reason: String::from("PDK_ROOT is not set"),
        }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pfet_shorter_than_0_35_um_is_refused() {
        let err = Mosfet::new(DeviceKind::PfetLvt, 1000, 345).unwrap_err();
        let text = err.to_string();
        assert!(text.contains("parameter l = 345 nm"), "{text}");
        assert!(Mosfet::new(DeviceKind::PfetLvt, 1000, 350).is_ok());
    }

    #[test]
    fn width_below_the_smallest_bin_is_refused() {
        for kind in [DeviceKind::NfetLvt, DeviceKind::PfetLvt, DeviceKind::NfetNative] {
            let length = kind.bins().length_min;
            let err = Mosfet::new(kind, 415, length).unwrap_err();
            assert!(err.to_string().contains("parameter w = 415 nm"), "{err}");
            assert!(Mosfet::new(kind, 420, length).is_ok());
        }
    }

    #[test]
    fn nfet_shorter_than_its_bins_is_refused() {
        let err = Mosfet::new(DeviceKind::NfetLvt, 1000, 145).unwrap_err();
        assert!(err.to_string().contains("parameter l = 145 nm"), "{err}");
        assert!(Mosfet::new(DeviceKind::NfetLvt, 1000, 150).is_ok());
    }

    #[test]
    fn length_past_the_longest_bin_is_refused() {
        assert!(Mosfet::new(DeviceKind::NfetLvt, 1000, 20_195).is_ok());
        assert!(Mosfet::new(DeviceKind::NfetLvt, 1000, 20_200).is_err());
        assert!(Mosfet::new(DeviceKind::NfetNative, 1000, 905).is_ok());
        assert!(Mosfet::new(DeviceKind::NfetNative, 1000, 910).is_err());
    }

    #[test]
    fn size_off_the_grid_is_refused() {
        let err = Mosfet::new(DeviceKind::NfetLvt, 1002, 150).unwrap_err();
        assert!(err.to_string().contains("parameter w = 1002 nm"), "{err}");
        let err = Mosfet::new(DeviceKind::PfetLvt, 1000, 352).unwrap_err();
        assert!(err.to_string().contains("parameter l = 352 nm"), "{err}");
    }
}
