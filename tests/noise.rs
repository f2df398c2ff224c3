mod bench;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use bench::{folder, patched, schematic, Bench, Run};
use column::measure::scurve;

const DECK: &str = "benches/noise.sp";
const STATIC: &str = "tests/cases/noise_static.sp";
const SOURCES: &str = "tests/cases/noise_sources.sp";
const DOUBLED: &str = "tests/cases/noise_static_double.patch";
const COUNTS: &str = "noise_counts.txt";
const BOLTZMANN: f64 = 1.380649e-23;

/// Largest relative difference of two rms values that the static case and the
/// source comparison accept. A factor of two in density is 41 % in rms.
const RMS_SPREAD: f64 = 0.15;

/// Largest ratio between the bench's noise and the hand formula.
const FORMULA_FACTOR: f64 = 1.5;

/// One ngspice process at a time from this file, so that the tests keep to
/// the machine's share of cores.
static NGSPICE: Mutex<()> = Mutex::new(());

fn run(bench: &Bench, test: &str, cells: &str) -> (Run, PathBuf) {
    let _guard = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let folder = folder(test);
    let run = bench.run(&folder, cells);
    assert!(run.succeeded, "ngspice failed:\n{}", run.log);
    (run, folder)
}

fn within(value: f64, reference: f64, spread: f64) -> bool {
    (value / reference - 1.0).abs() <= spread
}

/// The static case of a deck, with the transient's rms over the .noise rms.
fn static_ratio(deck: &str, test: &str) -> f64 {
    let (run, _) = run(&Bench::new(deck, "tt"), test, "");
    assert!(run.figure("drain_offset_v").abs() < 1e-3, "{}", run.log);
    let ratio = run.figure("transient_v") / run.figure("dot_noise_v");
    assert!(ratio.is_finite() && ratio > 0.0, "{}", run.log);
    ratio
}

#[test]
fn static_case_transient_noise_agrees_with_dot_noise() {
    let ratio = static_ratio(STATIC, "noise_static");
    assert!(within(ratio, 1.0, RMS_SPREAD), "transient over .noise rms {ratio}");
}

#[test]
fn static_case_catches_a_doubled_density() {
    let text = std::fs::read_to_string(STATIC).unwrap();
    let wrong = patched(&text, "noise_static.sp", DOUBLED);
    let deck = folder("noise_static_doubled_deck").join("noise_static.sp");
    std::fs::create_dir_all(deck.parent().unwrap()).unwrap();
    std::fs::write(&deck, wrong).unwrap();
    let ratio = static_ratio(deck.to_str().unwrap(), "noise_static_doubled");
    assert!(!within(ratio, 1.0, RMS_SPREAD), "a doubled density passed with a ratio of {ratio}");
}

#[test]
fn trnoise_and_trrandom_of_one_density_give_one_spectrum() {
    // trnoise ignores the seed in this ngspice, so its half of this test draws
    // anew at every run. The spread is over four standard errors of the slow
    // filter's variance (about 1,000 independent samples).
    let (run, _) = run(&Bench::new(SOURCES, "tt"), "noise_sources", "");
    for band in ["fast", "slow"] {
        let expected = run.figure(&format!("expected_{band}"));
        let trnoise = run.figure(&format!("trnoise_{band}"));
        let trrandom = run.figure(&format!("trrandom_{band}"));
        let variance_spread = (1.0 + RMS_SPREAD).powi(2) - 1.0;
        assert!(within(trrandom, expected, variance_spread), "{band}: trrandom {trrandom} against {expected}");
        assert!(within(trnoise, expected, variance_spread), "{band}: trnoise {trnoise} against {expected}");
        assert!(within(trnoise, trrandom, variance_spread), "{band}: trnoise {trnoise} against trrandom {trrandom}");
    }
}

/// A short run of the noise bench at tt and its counts file.
fn short_counts(test: &str, seed: u32) -> String {
    let bench = Bench::new(DECK, "tt").param("compares", 10.0).seed(seed);
    let (run, folder) = run(&bench, test, &schematic());
    let text = std::fs::read_to_string(folder.join(COUNTS)).unwrap_or_else(|e| panic!("{e}:\n{}", run.log));
    let levels = scurve::parse(&text, &folder.join(COUNTS)).unwrap();
    assert!(levels.iter().all(|l| l.ones + l.zeros + l.undecided == 8), "{text}");
    text
}

#[test]
fn two_runs_with_one_seed_give_the_same_counts() {
    let first = short_counts("noise_seed_1_first", 1);
    let second = short_counts("noise_seed_1_second", 1);
    assert_eq!(first, second);

    // Another seed draws other noise, so the counts are the sources' doing.
    let other = short_counts("noise_seed_2", 2);
    assert_ne!(first, other, "seed 2 gave the counts of seed 1");
}

#[test]
fn bench_noise_at_tt_is_near_the_hand_formula() {
    let (run, folder) = run(&Bench::new(DECK, "tt"), "noise_tt", &schematic());
    let fit = scurve::fit(&scurve::load(&folder.join(COUNTS)).unwrap()).unwrap();

    // sigma^2 = 16 k T gamma / ((gm/ID) C dV), with the kit's gamma and gm/ID at the run's bias
    let kelvin = 27.0 + 273.15;
    let gamma = run.figure("gamma_input");
    let gm_id = run.figure("gm_id_input");
    let node_c = run.figure("node_c_ff") * 1e-15;
    let swing = run.figure("swing_v");
    let formula = (16.0 * BOLTZMANN * kelvin * gamma / (gm_id * node_c * swing)).sqrt();
    let ratio = fit.sigma / formula;
    eprintln!(
        "noise {:.1} uV (standard error {:.1} uV) against {:.1} uV from the formula: gamma {gamma}, gm/ID {gm_id}, C {:.1} fF, dV {swing} V",
        fit.sigma * 1e6,
        fit.sigma_error * 1e6,
        formula * 1e6,
        node_c * 1e15
    );
    assert!(
        ratio < FORMULA_FACTOR && ratio > 1.0 / FORMULA_FACTOR,
        "bench over formula {ratio}"
    );
}

fn scurve_command(folder: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_column"))
        .arg("scurve")
        .env("SIGNOFF_DIR", folder)
        .output()
        .unwrap()
}

fn counts_folder(name: &str, text: Option<&str>) -> PathBuf {
    let folder = folder(&format!("scurve_{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    if let Some(text) = text {
        std::fs::write(folder.join(COUNTS), text).unwrap();
    }
    folder
}

const GOOD: &str = "# vin_v outn_fell outp_fell undecided
-0.001 1 80 0
-0.0006 7 74 0
-0.0002 35 46 0
0.0002 56 25 0
0.0006 69 12 0
0.001 80 1 0
complete 6
";

#[test]
fn scurve_command_prints_noise_and_trip_point_from_the_run_folder() {
    let output = scurve_command(&counts_folder("good", Some(GOOD)));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{text}{}", String::from_utf8_lossy(&output.stderr));
    let figures = bench::figures(&text);
    let noise = figures["noise_uv"];
    assert!(noise > 300.0 && noise < 600.0, "{text}");
    assert!(figures["trip_uv"].abs() < 200.0, "{text}");
}

#[test]
fn scurve_command_fails_on_a_missing_garbled_undecided_or_unbracketed_file() {
    let cases = [
        ("missing", None, "No such file"),
        ("garbled", Some(GOOD.replace("35 46", "35 x46")), "x46"),
        ("unfinished", Some(GOOD.replace("complete 6\n", "")), "did not finish"),
        ("undecided", Some(GOOD.replace("35 46 0", "35 46 6")), "undecided"),
        ("unbracketed", Some(GOOD.replace("80 1 0", "40 41 0")), "bracket"),
    ];
    for (name, text, says) in cases {
        let output = scurve_command(&counts_folder(name, text.as_deref()));
        let stdout = String::from_utf8_lossy(&output.stdout);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name} passed: {stdout}");
        assert!(!stdout.contains("noise_uv"), "{name} printed a figure: {stdout}");
        assert!(stderr.contains(says), "{name} should say {says}: {stderr}");
    }
}
