use std::collections::BTreeSet;
use std::path::Path;

use column::cell::FlatShape;
use column::geom::Rect;
use column::check::{implants, rings, Violation};
use column::library::Library;
use column::tech::rule::{LVTN_4B_ENCLOSURE, SDM_5A_ENCLOSURE};
use column::tech::{Layer, DIFF, LI1, LICON1, LVTN, MCON, MET1, NSDM, PSDM, TAP};

fn library() -> Library {
    Library::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("params/library.toml")).unwrap()
}

fn flat(name: &str) -> Vec<FlatShape> {
    library().cells.iter().find(|c| c.name == name).unwrap().flatten()
}

/// Instance paths of the guard rings in a flat list. Each ring is its own
/// subcell, built by `GuardRing::build` under a name ending in `_ring`.
fn ring_paths(shapes: &[FlatShape]) -> BTreeSet<String> {
    shapes.iter().filter(|s| s.cell.ends_with("_ring")).map(|s| s.path.clone()).collect()
}

/// The shape drawn at `path` on `layer` that is lowest in `order` among those `along` a side.
fn extreme(shapes: &[FlatShape], path: &str, layer: Layer, along: fn(&Rect) -> bool, order: fn(&Rect) -> i64) -> usize {
    (0..shapes.len())
        .filter(|i| shapes[*i].path == path && shapes[*i].layer == layer && along(&shapes[*i].rect))
        .min_by_key(|i| order(&shapes[*i].rect))
        .unwrap()
}

fn left_side(shapes: &[FlatShape], path: &str, layer: Layer) -> usize {
    extreme(shapes, path, layer, |r| r.height() > r.width(), |r| r.x0)
}

fn bottom_side(shapes: &[FlatShape], path: &str, layer: Layer) -> usize {
    extreme(shapes, path, layer, |r| r.width() > r.height(), |r| r.y0)
}

fn right_side(shapes: &[FlatShape], path: &str, layer: Layer) -> usize {
    extreme(shapes, path, layer, |r| r.height() > r.width(), |r| -r.x1)
}

fn top_side(shapes: &[FlatShape], path: &str, layer: Layer) -> usize {
    extreme(shapes, path, layer, |r| r.width() > r.height(), |r| -r.y1)
}

type SideOf = fn(&[FlatShape], &str, Layer) -> usize;

fn only(shapes: &[FlatShape], path: &str, layer: Layer) -> usize {
    let found: Vec<usize> = (0..shapes.len())
        .filter(|i| shapes[*i].path == path && shapes[*i].layer == layer)
        .collect();
    assert_eq!(found.len(), 1, "{path} has {} shapes on {}", found.len(), layer.name);
    found[0]
}

fn assert_rule(result: Result<(), Violation>, rule: &str, layer: &str, case: &str) {
    let err = result.expect_err(case);
    assert_eq!((err.rule, err.layer), (rule, layer), "{case}: {err}");
}

#[test]
fn every_library_cell_passes_both_checks() {
    let library = library();
    for top in &library.cells {
        for cell in top.hierarchy() {
            let shapes = cell.flatten();
            implants(&shapes).unwrap_or_else(|e| panic!("{}: {e}", cell.name));
            let expected = ring_paths(&shapes).len();
            if expected > 0 {
                rings(&shapes, expected).unwrap_or_else(|e| panic!("{}: {e}", cell.name));
            }
        }
        assert!(!ring_paths(&top.flatten()).is_empty(), "{} has no ring", top.name);
    }
}

#[test]
fn latch_core_holds_two_rings() {
    let shapes = flat("latch_core");
    let paths: Vec<String> = ring_paths(&shapes).into_iter().collect();
    assert_eq!(paths, ["latch_core/nring", "latch_core/pring"]);
    assert_eq!(rings(&shapes, 2), Ok(()));
    assert_rule(rings(&shapes, 1), "ring.count", "tap", "one ring expected of two");
}

#[test]
fn library_enclosures_sit_at_the_exact_limit_and_pass() {
    let shapes = flat("nfet_array");
    let diffusion = shapes[only(&shapes, "nfet_array/array", DIFF)].rect;
    assert_eq!(shapes[only(&shapes, "nfet_array/array", NSDM)].rect, diffusion.grow(SDM_5A_ENCLOSURE));
    assert_eq!(shapes[only(&shapes, "nfet_array/array", LVTN)].rect, diffusion.grow(LVTN_4B_ENCLOSURE));
    let tap = shapes[bottom_side(&shapes, "nfet_array/ring", TAP)].rect;
    let psdm = shapes[bottom_side(&shapes, "nfet_array/ring", PSDM)].rect;
    assert_eq!(psdm.y0, tap.y0 - SDM_5A_ENCLOSURE);
    assert_eq!(implants(&shapes), Ok(()));
}

#[test]
fn nfet_nsdm_5_nm_short_on_one_side_fails() {
    let mut shapes = flat("nfet_array");
    let nsdm = only(&shapes, "nfet_array/array", NSDM);
    shapes[nsdm].rect.x0 += 5;
    let err = implants(&shapes).unwrap_err();
    assert_eq!((err.rule, err.layer), ("nsd.5a", "nsdm"), "{err}");
    assert!(err.cell.unwrap().starts_with("nfet_01v8_lvt_w1p0_l0p15_f4 at nfet_array/array"));
}

#[test]
fn ring_side_psdm_5_nm_short_fails() {
    let mut shapes = flat("nfet_array");
    let psdm = bottom_side(&shapes, "nfet_array/ring", PSDM);
    shapes[psdm].rect.y0 += 5;
    assert_rule(implants(&shapes), "psd.5b", "psdm", "bottom psdm 5 nm short");
}

#[test]
fn ring_side_without_psdm_fails() {
    let mut shapes = flat("nfet_array");
    shapes.remove(left_side(&shapes, "nfet_array/ring", PSDM));
    assert_rule(implants(&shapes), "psd.5b", "psdm", "left psdm deleted");
}

#[test]
fn lvtn_5_nm_short_of_a_gate_fails() {
    for (cell, path) in [("nfet_array", "nfet_array/array"), ("latch_core", "latch_core/p1")] {
        let mut shapes = flat(cell);
        let lvtn = only(&shapes, path, LVTN);
        shapes[lvtn].rect.y1 -= 5;
        assert_rule(implants(&shapes), "lvtn.4b", "lvtn", path);
    }
}

#[test]
fn empty_and_garbled_lists_fail() {
    assert_rule(implants(&[]), "input", "diff", "empty list");
    assert_rule(rings(&[], 1), "ring.count", "tap", "empty list");

    let mut shapes = flat("nfet_array");
    let tap = bottom_side(&shapes, "nfet_array/ring", TAP);
    shapes[tap].rect.y1 = shapes[tap].rect.y0;
    assert_rule(implants(&shapes), "input", "tap", "zero-area tap");
    assert_rule(rings(&shapes, 1), "input", "tap", "zero-area tap");

    let mut shapes = flat("nfet_array");
    let met1 = left_side(&shapes, "nfet_array/ring", MET1);
    shapes[met1].rect.x1 += 2;
    assert_rule(implants(&shapes), "input", "met1", "met1 off the grid");
    assert_rule(rings(&shapes, 1), "input", "met1", "met1 off the grid");
}

#[test]
fn every_ring_with_one_side_cut_fails() {
    // Every side is cut in turn, since a parent's pin drawn as a second copy of
    // one side's metal once kept the bottom reading closed.
    let sides: [(&str, SideOf); 4] = [
        ("left", left_side),
        ("bottom", bottom_side),
        ("right", right_side),
        ("top", top_side),
    ];
    for top in &library().cells {
        let shapes = top.flatten();
        let paths = ring_paths(&shapes);
        let expected = paths.len();
        for path in paths {
            for (name, side) in sides {
                let case = |what: &str| format!("{path}: {name} {what}");
                let removed = |layer: Layer| {
                    let mut cut = shapes.clone();
                    cut.remove(side(&shapes, &path, layer));
                    rings(&cut, expected)
                };
                assert_rule(removed(TAP), "ring.closed", "tap", &case("tap removed"));
                assert_rule(removed(MET1), "ring.closed", "met1", &case("met1 removed"));
                assert_rule(removed(LI1), "ring.closed", "li1", &case("li1 removed"));

                let tap = shapes[side(&shapes, &path, TAP)].rect;
                let without = |layers: &[Layer]| -> Vec<FlatShape> {
                    let keep = |s: &FlatShape| !(layers.contains(&s.layer) && tap.contains(&s.rect));
                    shapes.iter().filter(|s| keep(s)).cloned().collect()
                };
                let result = rings(&without(&[LICON1, MCON]), expected);
                assert_rule(result, "ring.contacted", "licon1", &case("contacts removed"));
                let result = rings(&without(&[MCON]), expected);
                assert_rule(result, "ring.contacted", "mcon", &case("mcons removed"));
            }
        }
    }
}
