use std::path::Path;

use column::blocks::comparator::{Comparator, PORTS};
use column::write::spice;

const CASE: &str = "tests/cases/comparator.toml";

fn case() -> String {
    std::fs::read_to_string(CASE).unwrap()
}

fn refusal(text: &str) -> String {
    let sizing = match Comparator::from_toml(text, Path::new(CASE)) {
        Ok(sizing) => sizing,
        Err(error) => return error.to_string(),
    };
    sizing.schematic("comparator").unwrap_err().to_string()
}

fn netlist() -> String {
    let sizing = Comparator::from_toml(&case(), Path::new(CASE)).unwrap();
    spice::schematic(&sizing.schematic("comparator").unwrap())
}

#[test]
fn subcircuit_has_the_architecture_port_order() {
    let text = netlist();
    let header = text.lines().find(|l| l.starts_with(".subckt")).unwrap();
    assert_eq!(header, format!(".subckt comparator {}", PORTS.join(" ")));
    assert_eq!(PORTS, ["vinp", "vinn", "vrefp", "vrefn", "clk", "outp", "outn", "vdd", "vss"]);
}

#[test]
fn every_device_is_an_lvt_fet_of_the_kit_with_its_junctions() {
    let text = netlist();
    let devices: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    assert!(!devices.is_empty());
    for line in &devices {
        let words: Vec<&str> = line.split_whitespace().collect();
        let model = words[5];
        assert!(
            model == "sky130_fd_pr__nfet_01v8_lvt" || model == "sky130_fd_pr__pfet_01v8_lvt",
            "{line}"
        );
        let body = words[4];
        assert_eq!(body, if model.contains("pfet") { "vdd" } else { "vss" }, "{line}");
        assert!(line.contains(" ad=") && line.contains(" ps="), "{line}");
        assert!(!line.contains(" m="), "{line}");
    }
}

#[test]
fn each_finger_is_a_device_line_of_its_own() {
    let text = netlist();
    let count = |prefix: &str| text.lines().filter(|l| l.starts_with(prefix)).count();
    assert_eq!(count("XM1_"), 8);
    assert_eq!(count("XM4_"), 8);
    assert_eq!(count("XMtail2_"), 2);
    assert_eq!(count("XCtail_"), 4);
    let first = text.lines().find(|l| l.starts_with("XM1_1 ")).unwrap();
    assert!(first.starts_with("XM1_1 a vinp common vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 "), "{first}");
}

#[test]
fn input_devices_discharge_the_node_their_sign_calls_for() {
    // outn falls when (vinp - vinn) > (vrefp - vrefn): A holds vinp and vrefn.
    let text = netlist();
    let node = |prefix: &str| {
        let line = text.lines().find(|l| l.starts_with(prefix)).unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        (words[1].to_string(), words[2].to_string())
    };
    assert_eq!(node("XM1_1 "), ("a".to_string(), "vinp".to_string()));
    assert_eq!(node("XM3_1 "), ("a".to_string(), "vrefn".to_string()));
    assert_eq!(node("XM2_1 "), ("b".to_string(), "vrefp".to_string()));
    assert_eq!(node("XM4_1 "), ("b".to_string(), "vinn".to_string()));
    assert_eq!(node("XM5_1 ").1, "a");
    assert_eq!(node("XMout3_1 ").0, "outn");
}

#[test]
fn charge_sharing_switch_is_an_nfet_on_clkb() {
    // At the start of reset one latch output is still low, where an nfet with clkb high conducts.
    let text = netlist();
    let switches: Vec<&str> = text.lines().filter(|l| l.starts_with("XMC_")).collect();
    assert!(!switches.is_empty());
    for line in switches {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words[2], "clkb", "{line}");
        assert_eq!(words[5], "sky130_fd_pr__nfet_01v8_lvt", "{line}");
        let mut ends = [words[1], words[3]];
        ends.sort();
        assert_eq!(ends, ["latchn", "latchp"], "{line}");
    }
}

#[test]
fn a_latch_tail_that_cannot_be_halved_is_refused() {
    let base = "latch_tail = { width_um = 1.0, length_um = 0.15, fingers = 2 }";
    for fingers in [1, 3] {
        let text = case().replace(base, &base.replace("fingers = 2", &format!("fingers = {fingers}")));
        let message = refusal(&text);
        assert!(message.contains("latch_tail.fingers"), "{message}");
        assert!(message.contains("even"), "{message}");
    }
}

#[test]
fn a_size_outside_the_kit_is_named_by_its_group() {
    let text = case().replace(
        "second_stage = { width_um = 1.0, length_um = 0.35",
        "second_stage = { width_um = 1.0, length_um = 0.15",
    );
    let message = refusal(&text);
    assert!(message.contains("second_stage.length_um = 150 nm"), "{message}");
    let text = case().replace("equalizer = { width_um = 0.84", "equalizer = { width_um = 0.84001");
    let message = refusal(&text);
    assert!(message.contains("equalizer.width_um"), "{message}");
}

#[test]
fn a_missing_or_unknown_group_is_named() {
    let text = case().replace("cut = { width_um = 1.0, length_um = 0.35, fingers = 2 }\n", "");
    let message = refusal(&text);
    assert!(message.contains("cut"), "{message}");
    let text = case().replace("[comparator]\n", "[comparator]\nbias = { width_um = 1.0, length_um = 0.15, fingers = 1 }\n");
    let message = refusal(&text);
    assert!(message.contains("bias"), "{message}");
    let message = refusal(&case().replace("fingers = 8", "fingers = \"eight\""));
    assert!(message.contains("comparator.input.fingers"), "{message}");
}

#[test]
fn the_parameter_file_reads_back_as_written() {
    let sizing = Comparator::from_toml(&case(), Path::new(CASE)).unwrap();
    let text = sizing.to_toml("Written by a test.");
    assert!(text.starts_with("# Written by a test.\n"));
    assert_eq!(Comparator::from_toml(&text, Path::new("again.toml")).unwrap(), sizing);
}
