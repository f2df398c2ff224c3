use std::path::{Path, PathBuf};
use std::process::Command;

use column::library::Library;

fn refusal(text: &str) -> String {
    Library::from_toml(text).unwrap_err().to_string()
}

const NFET: &str = r#"
[[mosfet_array]]
name = "nfet_array"
kind = "nfet_01v8_lvt"
width_um = 1.0
length_um = 0.15
fingers = 2
"#;

const LATCH: &str = r#"
[[cross_coupled_pair]]
name = "latch_core"
nfet = { width_um = 0.42, length_um = 0.15, fingers = 1 }
pfet = { width_um = 0.42, length_um = 0.35, fingers = 1 }
tail = "nfet"
"#;

#[test]
fn missing_parameter_is_named() {
    let text = NFET.replace("fingers = 2\n", "");
    let message = refusal(&text);
    assert!(message.contains("mosfet_array[0].fingers"), "{message}");
    assert!(message.contains("required"), "{message}");
}

#[test]
fn garbled_parameter_is_named() {
    let message = refusal(&NFET.replace("length_um = 0.15", "length_um = \"short\""));
    assert!(message.contains("mosfet_array[0].length_um"), "{message}");
    let message = refusal(&NFET.replace("fingers = 2", "fingers = 0"));
    assert!(message.contains("mosfet_array[0].fingers"), "{message}");
    let message = refusal(&NFET.replace("kind = \"nfet_01v8_lvt\"", "kind = \"nfet_nokit\""));
    assert!(message.contains("mosfet_array[0].kind"), "{message}");
    let message = refusal(&NFET.replace("fingers = 2", "fingers = 2\nfinger = 3"));
    assert!(message.contains("mosfet_array[0].finger"), "{message}");
    let message = refusal("[[mosfet_array]\nname = 1");
    assert!(message.contains("parameter file"), "{message}");
}

#[test]
fn size_outside_the_kit_is_named_with_its_parameter() {
    let text = NFET
        .replace("nfet_01v8_lvt", "pfet_01v8_lvt")
        .replace("length_um = 0.15", "length_um = 0.345");
    let message = refusal(&text);
    assert!(message.contains("mosfet_array[0].length_um = 345 nm"), "{message}");
    let message = refusal(&NFET.replace("width_um = 1.0", "width_um = 1.0025"));
    assert!(message.contains("mosfet_array[0].width_um"), "{message}");
}

#[test]
fn cross_coupled_pair_refuses_a_short_pfet() {
    let message = refusal(&LATCH.replace("length_um = 0.35", "length_um = 0.3"));
    assert!(message.contains("cross_coupled_pair[0].pfet.length_um = 300 nm"), "{message}");
}

#[test]
fn unknown_key_in_a_side_of_the_pair_is_named() {
    let message = refusal(&LATCH.replacen("fingers = 1 }", "fingers = 1, finger = 2 }", 1));
    assert!(message.contains("cross_coupled_pair[0].nfet.finger"), "{message}");
}

#[test]
fn tail_must_name_a_side() {
    let message = refusal(&LATCH.replace("tail = \"nfet\"", "tail = \"ptail\""));
    assert!(message.contains("cross_coupled_pair[0].tail"), "{message}");
    assert!(message.contains("ptail"), "{message}");
    let message = refusal(&LATCH.replace("tail = \"nfet\"\n", ""));
    assert!(message.contains("cross_coupled_pair[0].tail"), "{message}");
    assert!(message.contains("required"), "{message}");
}

#[test]
fn whole_micrometres_are_read_as_lengths() {
    let text = NFET.replace("width_um = 1.0", "width_um = 1").replace("length_um = 0.15", "length_um = 1");
    let library = Library::from_toml(&text).unwrap();
    let sizes: Vec<(i64, i64)> = library.cells[0]
        .hierarchy()
        .iter()
        .flat_map(|cell| cell.devices.iter().map(|d| (d.mosfet.width(), d.mosfet.length())))
        .collect();
    assert_eq!(sizes, [(1000, 1000), (1000, 1000)]);
}

#[test]
fn two_cells_of_one_name_are_refused() {
    let message = refusal(&format!("{NFET}{NFET}"));
    assert!(message.contains("nfet_array"), "{message}");
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn build(params: &Path, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_column"))
        .args(["build", "--params"])
        .arg(params)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

fn files_below(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(dir) = stack.pop() {
        let Ok(entries) = std::fs::read_dir(&dir) else { continue };
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                stack.push(path);
            } else {
                found.push(path);
            }
        }
    }
    found
}

#[test]
fn garbled_file_writes_nothing() {
    let folder = scratch("garbled_file_writes_nothing");
    let params = folder.join("library.toml");
    let garbled = NFET.replace("nfet_array", "second").replace("fingers = 2", "fingers = \"two\"");
    std::fs::write(&params, format!("{NFET}{garbled}")).unwrap();
    let out = folder.join("build");
    let run = build(&params, &out);
    assert!(!run.status.success());
    let message = String::from_utf8_lossy(&run.stderr);
    assert!(message.contains("mosfet_array[1].fingers"), "{message}");
    assert_eq!(files_below(&out), Vec::<PathBuf>::new());
}

#[test]
fn missing_file_is_named() {
    let run = build(Path::new("no/such/library.toml"), &scratch("missing_file_is_named"));
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("no/such/library.toml"));
}

#[test]
fn every_view_of_the_library_is_written() {
    let folder = scratch("every_view_is_written");
    let params = Path::new(env!("CARGO_MANIFEST_DIR")).join("params/library.toml");
    let run = build(&params, &folder);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let library = Library::load(&params).unwrap();
    for cell in &library.cells {
        for view in [format!("gds/{}.gds", cell.name), format!("spice/{}.spice", cell.name)] {
            assert!(folder.join(&view).is_file(), "{view} was not written");
        }
    }
    assert!(files_below(&folder).iter().all(|p| p.extension().is_some_and(|e| e != "partial")));
}

#[test]
fn native_device_is_refused_by_the_array() {
    let text = NFET.replace("nfet_01v8_lvt", "nfet_03v3_nvt").replace("length_um = 0.15", "length_um = 0.5");
    let message = refusal(&text);
    assert!(message.contains("kind = nfet_03v3_nvt"), "{message}");
}
