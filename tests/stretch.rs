mod bench;

use bench::{close, folder, printed_none, schematic, Bench, Run};

const STANDIN: &str = "tests/cases/stretch_standin.spice";
const KICKBACK: &str = "benches/kickback.sp";
const CMR: &str = "benches/cmr.sp";

fn standin(params: &[(&str, f64)]) -> String {
    bench::standin(STANDIN, params)
}

fn run(test: &str, deck: &str, cells: &str) -> Run {
    Bench::new(deck, "tt").run(&folder(test), cells)
}

/// Peak of an input node kicked by gain * dV/dt of the clock edge: a current
/// step of gain * VDD / edge into 10 kOhm and the stand-in's 10 fF, for the
/// 50 ps of the edge.
fn kick_mv(gain: f64) -> f64 {
    let (supply, edge, drive, capacitance) = (1.2, 50e-12, 10e3, 10e-15);
    let current = gain * supply / edge;
    current * drive * (1.0 - (-edge / (drive * capacitance)).exp()) * 1e3
}

// Kickback

#[test]
fn kickback_bench_reads_a_known_kick_on_vinp() {
    // 0.72 uA for 50 ps into 10 kOhm and 10 fF peaks at 7.2 mV (1 - e^-0.5), 2.833 mV.
    let expected = kick_mv(3e-17);
    close("hand peak", expected, 2.833, 0.001);
    let run = run("kickback_known", KICKBACK, &standin(&[("signal_kick", 3e-17)]));
    let signal = run.figure("signal_kickback_mv");
    assert!((signal / expected - 1.0).abs() <= 0.03, "signal {signal} mV against {expected} mV");
    assert!(run.figure("reference_kickback_mv") < 0.01, "{}", run.log);
    close("kickback_mv", run.figure("kickback_mv"), signal, 1e-9);
}

#[test]
fn kickback_bench_takes_the_more_disturbed_pair_in_either_order() {
    for (test, signal_gain, reference_gain) in [
        ("kickback_reference_worse", 2e-17, 3e-17),
        ("kickback_signal_worse", 3e-17, 2e-17),
    ] {
        let run = run(
            test,
            KICKBACK,
            &standin(&[("signal_kick", signal_gain), ("reference_kick", reference_gain)]),
        );
        let signal = run.figure("signal_kickback_mv");
        let reference = run.figure("reference_kickback_mv");
        assert!((signal / kick_mv(signal_gain) - 1.0).abs() <= 0.03, "{test}: signal {signal} mV");
        assert!((reference / kick_mv(reference_gain) - 1.0).abs() <= 0.03, "{test}: reference {reference} mV");
        close("kickback_mv", run.figure("kickback_mv"), signal.max(reference), 1e-9);
        assert!((run.figure("kickback_mv") / kick_mv(3e-17) - 1.0).abs() <= 0.03, "{test}");
    }
}

#[test]
fn kickback_bench_prints_what_is_left_of_the_source_step() {
    // With 50 fF the inputs settle with 0.5 ns, and the 2 mV differential step
    // ends 0.995 ns before the next edge starts, so 2 mV e^-1.99 = 0.273 mV is
    // left. Without a kick that tail is the whole figure.
    let expected = 2.0 * (-0.995e-9_f64 / 0.5e-9).exp();
    let run = run("kickback_settling", KICKBACK, &standin(&[("input_capacitance", 50e-15)]));
    let settle = run.figure("settle_mv");
    assert!((settle / expected - 1.0).abs() <= 0.03, "settle {settle} mV against {expected} mV");
    close("signal_kickback_mv", run.figure("signal_kickback_mv"), settle, 0.01 * settle);
}

#[test]
fn kickback_bench_prints_no_figure_for_wrong_decisions() {
    // 0.84 V lies outside the stand-in's right window, so the wrong pin falls.
    let run = run("kickback_wrong", KICKBACK, &standin(&[("signal_kick", 3e-17), ("right_low", 0.9)]));
    printed_none(&run, &["kickback_mv", "signal_kickback_mv", "reference_kickback_mv"]);
    assert!(run.log.contains("wrong_decisions"), "{}", run.log);
}

#[test]
fn kickback_bench_holds_the_other_pin_above_80_percent_of_vdd() {
    let shallow = run("kickback_shallow_dip", KICKBACK, &standin(&[("glitch", 0.19)]));
    assert!(shallow.figures.contains_key("kickback_mv"), "{}", shallow.log);
    let deep = run("kickback_deep_dip", KICKBACK, &standin(&[("glitch", 0.21)]));
    printed_none(&deep, &["kickback_mv", "signal_kickback_mv", "reference_kickback_mv"]);
}

#[test]
fn kickback_bench_needs_the_pin_to_fall_before_clk_falls() {
    // The compare lasts half a period less half an edge, 1.975 ns at 250 MHz.
    let inside = run(
        "kickback_inside",
        KICKBACK,
        &standin(&[("positive_delay", 1.965e-9), ("negative_delay", 1.965e-9)]),
    );
    assert!(inside.figures.contains_key("kickback_mv"), "{}", inside.log);
    let late = run(
        "kickback_late",
        KICKBACK,
        &standin(&[("positive_delay", 1.985e-9), ("negative_delay", 1.985e-9)]),
    );
    printed_none(&late, &["kickback_mv", "signal_kickback_mv", "reference_kickback_mv"]);
}

#[test]
fn kickback_bench_fails_without_the_comparator() {
    let run = run("kickback_no_cell", KICKBACK, "* no comparator here\n");
    printed_none(&run, &["kickback_mv", "signal_kickback_mv", "reference_kickback_mv"]);
}

#[test]
fn kickback_bench_on_the_schematic_at_tt() {
    let run = run("kickback_schematic", KICKBACK, &schematic());
    assert!(run.succeeded, "{}", run.log);
    let signal = run.figure("signal_kickback_mv");
    let reference = run.figure("reference_kickback_mv");
    let kickback = run.figure("kickback_mv");
    for (name, value) in [("signal", signal), ("reference", reference)] {
        assert!(value > 0.1 && value < 50.0, "{name} kickback {value} mV is not plausible");
    }
    close("kickback_mv", kickback, signal.max(reference), 1e-9);
}

// Common-mode range

#[test]
fn cmr_bench_finds_a_window_of_right_decisions() {
    // The grid from 0.84 V in 20 mV steps has 0.50 V and 1.00 V just inside the
    // window and 0.48 V and 1.02 V just outside it.
    let run = run("cmr_decision_window", CMR, &standin(&[("right_low", 0.49), ("right_high", 1.01)]));
    close("vcm_min_v", run.figure("vcm_min_v"), 0.50, 1e-6);
    close("vcm_max_v", run.figure("vcm_max_v"), 1.00, 1e-6);
    assert!(!run.log.contains("hold down to vss") && !run.log.contains("hold up to vdd"), "{}", run.log);
}

#[test]
fn cmr_bench_stops_where_the_delay_passes_the_limit() {
    // 1.48 ns inside the window and 1.52 ns outside it, against 1.5 ns.
    let run = run(
        "cmr_delay_window",
        CMR,
        &standin(&[
            ("fast_low", 0.59),
            ("fast_high", 1.11),
            ("positive_delay", 1.48e-9),
            ("negative_delay", 1.48e-9),
            ("slow_delay", 1.52e-9),
        ]),
    );
    close("vcm_min_v", run.figure("vcm_min_v"), 0.60, 1e-6);
    close("vcm_max_v", run.figure("vcm_max_v"), 1.10, 1e-6);
}

#[test]
fn cmr_bench_takes_the_slower_sign_in_either_order() {
    for (test, positive, negative) in [("cmr_slow_positive", 1.52e-9, 1.48e-9), ("cmr_slow_negative", 1.48e-9, 1.52e-9)] {
        let run = run(
            test,
            CMR,
            &standin(&[("positive_delay", positive), ("negative_delay", negative), ("slow_delay", 1.48e-9)]),
        );
        printed_none(&run, &["vcm_min_v", "vcm_max_v"]);
        assert!(run.log.contains("break at vcm itself"), "{test}:\n{}", run.log);
    }
}

#[test]
fn cmr_bench_prints_no_figure_when_vcm_itself_fails() {
    let run = run("cmr_centre_wrong", CMR, &standin(&[("right_low", 0.9)]));
    printed_none(&run, &["vcm_min_v", "vcm_max_v"]);
    assert!(run.log.contains("break at vcm itself"), "{}", run.log);
}

#[test]
fn cmr_bench_says_when_decisions_hold_to_both_ends() {
    let run = run("cmr_whole_supply", CMR, &standin(&[]));
    close("vcm_min_v", run.figure("vcm_min_v"), 0.0, 1e-9);
    close("vcm_max_v", run.figure("vcm_max_v"), 1.2, 1e-9);
    assert!(run.log.contains("hold down to vss"), "{}", run.log);
    assert!(run.log.contains("hold up to vdd"), "{}", run.log);
}

#[test]
fn cmr_bench_holds_the_other_pin_above_80_percent_of_vdd() {
    let shallow = run("cmr_shallow_dip", CMR, &standin(&[("glitch", 0.19)]));
    close("vcm_min_v", shallow.figure("vcm_min_v"), 0.0, 1e-9);
    close("vcm_max_v", shallow.figure("vcm_max_v"), 1.2, 1e-9);
    let deep = run("cmr_deep_dip", CMR, &standin(&[("glitch", 0.21)]));
    printed_none(&deep, &["vcm_min_v", "vcm_max_v"]);
}

#[test]
fn cmr_bench_fails_without_the_comparator() {
    let run = run("cmr_no_cell", CMR, "* no comparator here\n");
    printed_none(&run, &["vcm_min_v", "vcm_max_v"]);
}

#[test]
fn cmr_bench_on_the_schematic_at_tt() {
    let run = run("cmr_schematic", CMR, &schematic());
    assert!(run.succeeded, "{}", run.log);
    let lowest = run.figure("vcm_min_v");
    let highest = run.figure("vcm_max_v");
    assert!(lowest > 0.3 && lowest <= 0.84, "vcm_min_v {lowest} V is not plausible");
    assert!((0.84..=1.2).contains(&highest), "vcm_max_v {highest} V is not plausible");
}
