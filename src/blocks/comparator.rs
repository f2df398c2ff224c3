use std::path::Path;
use std::rc::Rc;

use serde::Deserialize;

use crate::cell::{Cell, Device};
use crate::error::{Error, Result};
use crate::geom::nm_from_um;
use crate::library;
use crate::tech::{DeviceKind, Mosfet};

/// The subcircuit's ports, in the architecture's order.
pub const PORTS: [&str; 9] = ["vinp", "vinn", "vrefp", "vrefn", "clk", "outp", "outn", "vdd", "vss"];

/// Finger size and finger count of one device group.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: usize,
}

impl Size {
    pub fn new(width_um: f64, length_um: f64, fingers: usize) -> Size {
        Size {
            width_um,
            length_um,
            fingers,
        }
    }

    /// The finger as a device of the kit, refused outside its bins or off the grid.
    pub fn mosfet(&self, kind: DeviceKind, group: &str) -> Result<Mosfet> {
        let nm = |um: f64, key: &str| {
            nm_from_um(um).ok_or_else(|| Error::parameter(format!("{group}.{key}"), um, "is off the grid"))
        };
        let width = nm(self.width_um, "width_um")?;
        let length = nm(self.length_um, "length_um")?;
        if self.fingers == 0 {
            return Err(Error::parameter(format!("{group}.fingers"), 0, "must be at least 1"));
        }
        library::finger(kind, width, length, group)
    }

    /// Gate area of all fingers, in square micrometres.
    pub fn area_um2(&self) -> f64 {
        self.width_um * self.length_um * self.fingers as f64
    }

    pub fn text(&self) -> String {
        format!(
            "{{ width_um = {}, length_um = {}, fingers = {} }}",
            self.width_um, self.length_um, self.fingers
        )
    }
}

/// The comparator's device sizes, one entry for each group of the
/// architecture's device table. Both devices of a pair share one entry.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Comparator {
    pub input: Size,
    pub tail_switch: Size,
    pub tail_capacitor: Size,
    pub tail_reset: Size,
    pub precharge: Size,
    pub equalizer: Size,
    #[serde(default)]
    pub node_capacitor: Option<Size>,
    pub second_stage: Size,
    pub cut: Size,
    pub latch_nfet: Size,
    pub latch_pfet: Size,
    pub latch_reset: Size,
    pub charge_share: Size,
    /// Equalizes the latch outputs in reset. Its gate is `release`, a
    /// delayed copy of the enable, when the release inverters are given,
    /// and the enable itself otherwise.
    #[serde(default)]
    pub latch_equalizer: Option<Size>,
    #[serde(default)]
    pub release: Option<Release>,
    pub latch_tail: Size,
    pub enable_pullup: Size,
    pub enable_reset: Size,
    pub clock_pfet: Size,
    pub clock_nfet: Size,
    pub first_pfet: Size,
    pub first_nfet: Size,
    pub output_pfet: Size,
    pub output_nfet: Size,
}

/// Two inverters after the enable that release the latch equalizer. The
/// second takes its pfet's source from clk, so nothing rests across the
/// supply in reset except the first inverter's nfet.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Release {
    pub hold_pfet: Size,
    pub hold_nfet: Size,
    pub release_pfet: Size,
    pub release_nfet: Size,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    comparator: Comparator,
}

impl Comparator {
    pub fn from_toml(text: &str, path: &Path) -> Result<Comparator> {
        library::read::<File>(text, Some(path)).map(|file| file.comparator)
    }

    pub fn load(path: &Path) -> Result<Comparator> {
        library::load::<File>(path).map(|file| file.comparator)
    }

    /// Every group with its name and kind, in the order of the parameter file.
    pub fn groups(&self) -> Vec<(&'static str, DeviceKind, Size)> {
        use DeviceKind::{NfetLvt as N, PfetLvt as P};
        let mut groups = vec![
            ("input", N, self.input),
            ("tail_switch", N, self.tail_switch),
            ("tail_capacitor", N, self.tail_capacitor),
            ("tail_reset", N, self.tail_reset),
            ("precharge", P, self.precharge),
            ("equalizer", P, self.equalizer),
        ];
        if let Some(size) = self.node_capacitor {
            groups.push(("node_capacitor", N, size));
        }
        groups.extend([
            ("second_stage", P, self.second_stage),
            ("cut", P, self.cut),
            ("latch_nfet", N, self.latch_nfet),
            ("latch_pfet", P, self.latch_pfet),
            ("latch_reset", P, self.latch_reset),
            ("charge_share", N, self.charge_share),
        ]);
        if let Some(size) = self.latch_equalizer {
            groups.push(("latch_equalizer", P, size));
        }
        if let Some(release) = self.release {
            groups.extend([
                ("release.hold_pfet", P, release.hold_pfet),
                ("release.hold_nfet", N, release.hold_nfet),
                ("release.release_pfet", P, release.release_pfet),
                ("release.release_nfet", N, release.release_nfet),
            ]);
        }
        groups.extend([
            ("latch_tail", N, self.latch_tail),
            ("enable_pullup", P, self.enable_pullup),
            ("enable_reset", N, self.enable_reset),
            ("clock_pfet", P, self.clock_pfet),
            ("clock_nfet", N, self.clock_nfet),
            ("first_pfet", P, self.first_pfet),
            ("first_nfet", N, self.first_nfet),
            ("output_pfet", P, self.output_pfet),
            ("output_nfet", N, self.output_nfet),
        ]);
        groups
    }

    /// The parameter file of these sizes, under a header that names its generator.
    pub fn to_toml(&self, header: &str) -> String {
        let mut text = String::new();
        for line in header.lines() {
            text.push_str(&format!("# {line}\n"));
        }
        text.push_str("\n[comparator]\n");
        for (name, _, size) in self.groups() {
            if !name.contains('.') {
                text.push_str(&format!("{name} = {}\n", size.text()));
            }
        }
        if self.release.is_some() {
            text.push_str("\n[comparator.release]\n");
            for (name, _, size) in self.groups() {
                if let Some(key) = name.strip_prefix("release.") {
                    text.push_str(&format!("{key} = {}\n", size.text()));
                }
            }
        }
        text
    }

    /// The comparator's schematic: devices only, no layout yet.
    pub fn schematic(&self, name: &str) -> Result<Rc<Cell>> {
        if self.latch_tail.fingers < 2 || self.latch_tail.fingers % 2 != 0 {
            return Err(Error::parameter(
                "latch_tail.fingers",
                self.latch_tail.fingers,
                "must be even and at least 2, so that the halved-tail fault removes whole fingers",
            ));
        }
        let mut cell = Cell::new(name, &PORTS);
        let mut add = |group: &str, label: &str, kind: DeviceKind, size: Size, nets: [&str; 3]| -> Result<()> {
            let mosfet = size.mosfet(kind, group)?;
            let body = if kind.is_pfet() { "vdd" } else { "vss" };
            for finger in 0..size.fingers {
                cell.device(Device {
                    name: format!("{label}_{}", finger + 1),
                    mosfet,
                    drain: nets[0].to_string(),
                    gate: nets[1].to_string(),
                    source: nets[2].to_string(),
                    body: body.to_string(),
                });
            }
            Ok(())
        };
        use DeviceKind::{NfetLvt as N, PfetLvt as P};

        // Input pairs
        add("input", "M1", N, self.input, ["a", "vinp", "common"])?;
        add("input", "M3", N, self.input, ["a", "vrefn", "common"])?;
        add("input", "M2", N, self.input, ["b", "vrefp", "common"])?;
        add("input", "M4", N, self.input, ["b", "vinn", "common"])?;

        // Input tail and its capacitor
        add("tail_switch", "Mtail1", N, self.tail_switch, ["common", "clk", "tailcap"])?;
        // The capacitor's gate is on vdd, so its channel stays inverted while the
        // tail node rises from ground.
        add("tail_capacitor", "Ctail", N, self.tail_capacitor, ["tailcap", "vdd", "tailcap"])?;
        add("tail_reset", "Mreset", N, self.tail_reset, ["tailcap", "clkb", "vss"])?;

        // Precharge and equalizer
        add("precharge", "MA", P, self.precharge, ["a", "clk", "vdd"])?;
        add("precharge", "MB", P, self.precharge, ["b", "clk", "vdd"])?;
        add("equalizer", "Meq", P, self.equalizer, ["a", "clk", "b"])?;
        if let Some(size) = self.node_capacitor {
            add("node_capacitor", "CA", N, size, ["vss", "a", "vss"])?;
            add("node_capacitor", "CB", N, size, ["vss", "b", "vss"])?;
        }

        // Second stage and its cut
        add("second_stage", "M5", P, self.second_stage, ["feedp", "a", "vdd"])?;
        add("second_stage", "M8", P, self.second_stage, ["feedn", "b", "vdd"])?;
        add("cut", "Mcut1", P, self.cut, ["latchp", "firstp", "feedp"])?;
        add("cut", "Mcut2", P, self.cut, ["latchn", "firstn", "feedn"])?;

        // Latch, its reset and charge sharing
        add("latch_nfet", "M6", N, self.latch_nfet, ["latchp", "latchn", "latch_tail"])?;
        add("latch_nfet", "M7", N, self.latch_nfet, ["latchn", "latchp", "latch_tail"])?;
        add("latch_pfet", "M9", P, self.latch_pfet, ["latchn", "latchp", "vdd"])?;
        add("latch_pfet", "M10", P, self.latch_pfet, ["latchp", "latchn", "vdd"])?;
        add("latch_reset", "MR1", P, self.latch_reset, ["latchp", "enable", "vdd"])?;
        add("latch_reset", "MR2", P, self.latch_reset, ["latchn", "enable", "vdd"])?;
        add("charge_share", "MC", N, self.charge_share, ["latchp", "clkb", "latchn"])?;
        if let Some(size) = self.latch_equalizer {
            let gate = if self.release.is_some() { "release" } else { "enable" };
            add("latch_equalizer", "Mlatch_eq", P, size, ["latchp", gate, "latchn"])?;
        }
        if let Some(release) = self.release {
            add("release.hold_pfet", "Mhold1", P, release.hold_pfet, ["hold", "enable", "vdd"])?;
            add("release.hold_nfet", "Mhold2", N, release.hold_nfet, ["hold", "enable", "vss"])?;
            add("release.release_pfet", "Mrelease1", P, release.release_pfet, ["release", "hold", "clk"])?;
            add("release.release_nfet", "Mrelease2", N, release.release_nfet, ["release", "hold", "vss"])?;
        }

        // Latch tail and its enable
        add("latch_tail", "Mtail2", N, self.latch_tail, ["latch_tail", "enable", "vss"])?;
        add("enable_pullup", "Menable1", P, self.enable_pullup, ["enable", "a", "clk"])?;
        add("enable_pullup", "Menable2", P, self.enable_pullup, ["enable", "b", "clk"])?;
        add("enable_reset", "Menable3", N, self.enable_reset, ["enable", "clkb", "vss"])?;

        // Clock inverter
        add("clock_pfet", "Mclock1", P, self.clock_pfet, ["clkb", "clk", "vdd"])?;
        add("clock_nfet", "Mclock2", N, self.clock_nfet, ["clkb", "clk", "vss"])?;

        // Output stage
        add("first_pfet", "Mfirst1", P, self.first_pfet, ["firstp", "latchp", "clk"])?;
        add("first_nfet", "Mfirst2", N, self.first_nfet, ["firstp", "latchp", "vss"])?;
        add("first_pfet", "Mfirst3", P, self.first_pfet, ["firstn", "latchn", "clk"])?;
        add("first_nfet", "Mfirst4", N, self.first_nfet, ["firstn", "latchn", "vss"])?;
        add("output_pfet", "Mout1", P, self.output_pfet, ["outp", "firstp", "vdd"])?;
        add("output_nfet", "Mout2", N, self.output_nfet, ["outp", "firstp", "vss"])?;
        add("output_pfet", "Mout3", P, self.output_pfet, ["outn", "firstn", "vdd"])?;
        add("output_nfet", "Mout4", N, self.output_nfet, ["outn", "firstn", "vss"])?;

        Ok(Rc::new(cell))
    }
}
