use std::collections::BTreeMap;
use std::path::PathBuf;

use column::tech::{kit_root, DeviceKind, LAYERS};

fn kit_file(relative: &str) -> PathBuf {
    let path = kit_root().expect("PDK_ROOT names the kit").join(relative);
    assert!(path.is_file(), "{} is missing", path.display());
    path
}

/// Layer numbers by "name.purpose", as the kit's KLayout layer properties give them.
fn kit_layers() -> BTreeMap<String, (i16, i16)> {
    let text = std::fs::read_to_string(kit_file("libs.tech/klayout/tech/sky130A.lyp")).unwrap();
    let mut layers = BTreeMap::new();
    for line in text.lines() {
        let Some(inner) = line.trim().strip_prefix("<name>").and_then(|l| l.strip_suffix("</name>")) else {
            continue;
        };
        let Some((name, numbers)) = inner.split_once(" - ") else {
            continue;
        };
        let Some((number, datatype)) = numbers.split_once('/') else {
            continue;
        };
        if let (Ok(number), Ok(datatype)) = (number.parse(), datatype.parse()) {
            layers.insert(name.to_string(), (number, datatype));
        }
    }
    assert!(layers.len() > 50, "the layer properties file was not understood");
    layers
}

#[test]
fn layer_numbers_match_the_kit_layer_properties() {
    let kit = kit_layers();
    for layer in LAYERS {
        let purposes = [("drawing", Some(layer.drawing)), ("pin", layer.pin), ("label", layer.label)];
        for (purpose, datatype) in purposes {
            let Some(datatype) = datatype else { continue };
            let key = format!("{}.{purpose}", layer.name);
            assert_eq!(kit.get(&key), Some(&(layer.number, datatype)), "{key}");
        }
    }
}

/// Length and width ranges in nanometres of every bin of one model card family.
fn kit_bins(card: &str) -> Vec<[i64; 4]> {
    let text = std::fs::read_to_string(kit_file("libs.tech/combined/continuous/models_fet.spice")).unwrap();
    let mut bins = Vec::new();
    for block in text.split(".model ").skip(1) {
        if !block.starts_with(&format!("{card}.")) {
            continue;
        }
        let value = |key: &str| -> i64 {
            let words: Vec<&str> = block.split_whitespace().take(40).collect();
            let at = words
                .windows(3)
                .position(|w| w[0] == key && w[1] == "=")
                .unwrap_or_else(|| panic!("{card} has no {key}"));
            let metres: f64 = words[at + 2].parse().unwrap();
            (metres * 1e9).round() as i64
        };
        bins.push([value("lmin"), value("lmax"), value("wmin"), value("wmax")]);
    }
    bins
}

#[test]
fn model_bins_match_the_kit_continuous_models() {
    for kind in [DeviceKind::NfetLvt, DeviceKind::PfetLvt, DeviceKind::NfetNative] {
        let bins = kit_bins(kind.model_card());
        assert!(!bins.is_empty(), "{} has no bins", kind.model_card());
        let ours = kind.bins();
        assert_eq!(bins.iter().map(|b| b[0]).min(), Some(ours.length_min), "{}", kind.name());
        assert_eq!(bins.iter().map(|b| b[1]).max(), Some(ours.length_max), "{}", kind.name());
        assert_eq!(bins.iter().map(|b| b[2]).min(), Some(ours.width_min), "{}", kind.name());
        assert_eq!(bins.iter().map(|b| b[3]).max(), Some(ours.width_max), "{}", kind.name());

        // each bin edge inside the range meets another bin, so the range has no gap
        for bin in &bins {
            if bin[1] < ours.length_max {
                assert!(bins.iter().any(|b| b[0] == bin[1] && b[2] == bin[2]), "{} gap above l = {}", kind.name(), bin[1]);
            }
            if bin[3] < ours.width_max {
                assert!(bins.iter().any(|b| b[2] == bin[3] && b[0] == bin[0]), "{} gap above w = {}", kind.name(), bin[3]);
            }
        }
    }
}
