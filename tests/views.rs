use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use column::library::Library;
use column::tech::{LAYERS, MET1};
use gds21::{GdsElement, GdsLibrary};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn gds_reads_back_with_its_cells_layers_and_pin_labels() {
    let library = Library::load(&case("latch_core.toml")).unwrap();
    let out = scratch("gds_reads_back");
    library.render(&out).unwrap().commit().unwrap();
    let gds = GdsLibrary::load(out.join("gds/latch_core.gds")).unwrap();

    let names: BTreeSet<&str> = gds.structs.iter().map(|s| s.name.as_str()).collect();
    let expected = [
        "latch_core",
        "latch_core_ptap_ring",
        "latch_core_ntap_ring",
        "nfet_01v8_lvt_w0p42_l0p15_f1",
        "pfet_01v8_lvt_w0p42_l0p35_f1",
    ];
    assert_eq!(names, expected.into_iter().collect());

    let mut layers = BTreeSet::new();
    for structure in &gds.structs {
        for element in &structure.elems {
            if let GdsElement::GdsBoundary(b) = element {
                layers.insert((b.layer, b.datatype));
            }
        }
    }
    for layer in LAYERS {
        assert!(layers.contains(&(layer.number, layer.drawing)), "no shape on {}", layer.name);
    }

    let top = gds.structs.iter().find(|s| s.name == "latch_core").unwrap();
    let labels: BTreeSet<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) if t.layer == MET1.number && Some(t.texttype) == MET1.label => {
                Some(t.string.as_str())
            }
            _ => None,
        })
        .collect();
    assert_eq!(labels, ["q", "qb", "tail", "vdd", "vss"].into_iter().collect());
    assert_eq!(gds.units.db_unit(), 1e-9);
}

#[test]
fn latch_core_netlist_matches_the_committed_case() {
    let library = Library::load(&case("latch_core.toml")).unwrap();
    let out = scratch("latch_core_netlist");
    library.render(&out).unwrap().commit().unwrap();
    let built = std::fs::read_to_string(out.join("spice/latch_core.spice")).unwrap();
    let expected = std::fs::read_to_string(case("latch_core.spice")).unwrap();
    assert_eq!(built, expected);
    assert!(!built.to_lowercase().contains(" m="), "no multiplier on our own subcircuits");
}
