use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use column::blocks::Comparator;
use column::sizing::model::Estimate;
use column::sizing::search::{evaluate, Space};
use column::sizing::{self, Specification, Table};
use column::write::spice;

const TABLE: &str = "scripts/coefficients/coefficients.txt";
const SPACE: &str = "params/sizing.toml";
const SPEC: &str = "signoff/comparator.limits.toml";
const CHOSEN: &str = "params/comparator.toml";

/// An estimate and a simulation agree when neither is more than this
/// factor above the other, which a factor of two always breaks.
const AGREE: f64 = 1.5;

fn inputs() -> (Table, Specification, Space, Comparator) {
    (
        Table::load(Path::new(TABLE)).unwrap(),
        Specification::load(Path::new(SPEC)).unwrap(),
        Space::load(Path::new(SPACE)).unwrap(),
        Comparator::load(Path::new(CHOSEN)).unwrap(),
    )
}

fn estimate_at(corner: &str) -> Estimate {
    let (table, spec, space, chosen) = inputs();
    let stage = space.stage_of(&table, &spec, &chosen).unwrap();
    let estimates = evaluate(&table, &spec, &stage, &chosen).unwrap();
    estimates.into_iter().find(|e| e.corner == corner).unwrap()
}

/// Runs sizing decks on the chosen comparator's schematic in a folder of
/// this test's own, and returns every figure they print.
fn simulate(test: &str, corner: &str, decks: &[&str], seed: Option<u32>) -> BTreeMap<String, f64> {
    let folder = PathBuf::from("build/tests/sizing").join(test);
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("comparator.spice");
    let chosen = Comparator::load(Path::new(CHOSEN)).unwrap();
    std::fs::write(&netlist, spice::schematic(&chosen.schematic("comparator").unwrap())).unwrap();
    let mut command = Command::new("scripts/sizing/run.sh");
    command.arg(&netlist).arg(corner);
    for deck in decks {
        command.arg(format!("scripts/sizing/{deck}.sp"));
    }
    command.env("SIZING_OUT", folder.join("runs"));
    if let Some(seed) = seed {
        command.env("SEED", seed.to_string());
    }
    let output = command.output().expect("scripts/sizing/run.sh runs");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "run.sh failed:\n{stdout}\n{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let mut figures = BTreeMap::new();
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [_, _, name, "=", value] = words.as_slice() {
            figures.insert(name.to_string(), value.parse::<f64>().unwrap());
        }
    }
    figures
}

fn agree(what: &str, estimate: f64, simulated: f64) {
    let ratio = estimate / simulated;
    println!("{what}: estimate {estimate:.4e}, simulation {simulated:.4e}, ratio {ratio:.3}");
    assert!(
        ratio.is_finite() && (1.0 / AGREE..=AGREE).contains(&ratio),
        "{what}: estimate {estimate:.4e} against simulation {simulated:.4e} (ratio {ratio:.2})"
    );
}

#[test]
fn the_chosen_sizing_comes_out_of_the_committed_table() {
    let (table, spec, space, chosen) = inputs();
    let outcome = sizing::search(&table, &spec, &space).unwrap();
    let found = outcome.chosen.expect("the search chooses a sizing");
    assert_eq!(found.sizing, chosen);
}

/// The typical corner, where every estimate is compared once.
const TYPICAL: &str = "tt";

#[test]
fn each_delay_phase_agrees_with_a_transient() {
    let estimate = estimate_at(TYPICAL);
    let figures = simulate("delay", TYPICAL, &["delay"], None);
    let at = |name: &str| figures[name] * 1e-9;
    let p = estimate.phases;
    agree("fall", p.fall, at("fall_ns"));
    agree("enable", p.enable, at("enable_ns") - at("fall_ns"));
    agree("t0", p.t0, at("t0_ns") - at("enable_ns"));
    agree("latch", p.latch, at("latch_ns") - at("t0_ns"));
    agree("output", p.output, at("delay_ns") - at("latch_ns"));
    agree("delay", estimate.delay, at("delay_ns"));
}

#[test]
fn energy_agrees_with_the_charge_of_a_transient() {
    let estimate = estimate_at(TYPICAL);
    let figures = simulate("energy", TYPICAL, &["energy"], None);
    agree("energy", estimate.energy, figures["energy_fj"] * 1e-15);
}

#[test]
fn noise_agrees_with_noise_analysis_at_the_integration_bias() {
    let estimate = estimate_at(TYPICAL);
    let figures = simulate("noise", TYPICAL, &["noise"], None);
    agree("noise", estimate.noise_stage, figures["noise_uv"] * 1e-6);
}

#[test]
fn leakage_agrees_with_an_operating_point_at_the_fast_hot_corner() {
    let estimate = estimate_at("ff_hot");
    let figures = simulate("static", "ff_hot", &["static"], None);
    agree("static current", estimate.static_current, figures["static_na"] * 1e-9);
}

/// Fixed seeds of the offset comparison. The samples have heavy tails, and
/// twelve of them gave half the sigma of twenty.
const SEEDS: u32 = 20;

#[test]
fn offset_agrees_with_fixed_seed_samples() {
    let estimate = estimate_at(TYPICAL);
    // Two searches at a time, one ngspice thread each
    let mut trips = Vec::new();
    for pair in (1..=SEEDS).collect::<Vec<_>>().chunks(2) {
        let runs: Vec<_> = pair
            .iter()
            .map(|&seed| {
                std::thread::spawn(move || {
                    simulate(&format!("offset_{seed}"), TYPICAL, &["offset"], Some(seed))["offset_mv"]
                })
            })
            .collect();
        trips.extend(runs.into_iter().map(|run| run.join().unwrap()));
    }
    let mean = trips.iter().sum::<f64>() / trips.len() as f64;
    let variance = trips.iter().map(|t| (t - mean).powi(2)).sum::<f64>() / (trips.len() - 1) as f64;
    agree("offset", estimate.offset, variance.sqrt() * 1e-3);
}
