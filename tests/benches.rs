mod bench;

use bench::{close, folder, patched, schematic, standin, Bench, Run};

const DECIDER: &str = "tests/cases/decider.spice";
const STATIC_STANDIN: &str = "tests/cases/static_standin.spice";
const SWAPPED_REFERENCES: &str = "tests/cases/swapped_references.patch";

fn decider(params: &[(&str, f64)]) -> String {
    standin(DECIDER, params)
}

fn run(test: &str, deck: &str, cells: &str) -> Run {
    Bench::new(deck, "tt").run(&folder(test), cells)
}

// Delay

#[test]
fn delay_bench_reports_the_slower_sign_in_either_order() {
    for (test, positive, negative) in [("delay_slow_positive", 1.2e-9, 0.8e-9), ("delay_slow_negative", 0.8e-9, 1.2e-9)] {
        let run = run(test, "benches/delay.sp", &decider(&[("positive_delay", positive), ("negative_delay", negative)]));
        close("delay_ns", run.figure("delay_ns"), 1.2, 0.01);
        close("reference_delay_ns", run.figure("reference_delay_ns"), 1.2, 0.01);
        close("first_delay_ns", run.figure("first_delay_ns"), 1.2, 0.01);
    }
}

#[test]
fn delay_bench_prints_no_figure_when_the_wrong_pin_falls() {
    let swapped = decider(&[]).replace(
        ".subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss",
        ".subckt comparator vinp vinn vrefp vrefn clk outn outp vdd vss",
    );
    let run = run("delay_wrong_pin", "benches/delay.sp", &swapped);
    for figure in ["delay_ns", "reference_delay_ns", "first_delay_ns"] {
        assert!(!run.figures.contains_key(figure), "{figure} printed for a wrong pin:\n{}", run.log);
    }
}

#[test]
fn delay_bench_needs_the_pin_to_fall_before_clk_falls() {
    // The compare lasts half a period less half an edge, 1.975 ns at 250 MHz.
    let inside = run("delay_inside", "benches/delay.sp", &decider(&[("positive_delay", 1.965e-9), ("negative_delay", 1.965e-9)]));
    close("delay_ns", inside.figure("delay_ns"), 1.965, 0.01);
    let late = run("delay_late", "benches/delay.sp", &decider(&[("positive_delay", 1.985e-9), ("negative_delay", 1.985e-9)]));
    assert!(!late.figures.contains_key("delay_ns"), "a late fall gave a delay:\n{}", late.log);
    assert!(!late.figures.contains_key("first_delay_ns"));
}

#[test]
fn delay_bench_holds_the_other_pin_above_80_percent_of_vdd() {
    let shallow = run("delay_shallow_dip", "benches/delay.sp", &decider(&[("glitch", 0.19)]));
    close("delay_ns", shallow.figure("delay_ns"), 1.0, 0.01);
    let deep = run("delay_deep_dip", "benches/delay.sp", &decider(&[("glitch", 0.21)]));
    for figure in ["delay_ns", "reference_delay_ns", "first_delay_ns"] {
        assert!(!deep.figures.contains_key(figure), "{figure} printed with the other pin at 0.79 VDD:\n{}", deep.log);
    }
}

#[test]
fn swapped_reference_pins_fail_the_reference_case() {
    let cells = patched(&schematic(), "comparator.spice", SWAPPED_REFERENCES);
    let run = run("delay_swapped_references", "benches/delay.sp", &cells);
    assert!(run.figures.contains_key("delay_ns"), "the centre case needs no reference:\n{}", run.log);
    assert!(
        !run.figures.contains_key("reference_delay_ns"),
        "swapped references gave a reference delay:\n{}",
        run.log
    );
}

#[test]
fn delay_bench_fails_without_the_comparator() {
    let run = run("delay_no_cell", "benches/delay.sp", "* no comparator here\n");
    assert!(!run.figures.contains_key("delay_ns"));
}

// Energy

#[test]
fn energy_bench_reads_c_vdd_squared_from_a_capacitor_on_clk() {
    let capacitance = 100e-15;
    let run = run("energy_clock_capacitor", "benches/energy.sp", &decider(&[("clock_capacitance", capacitance)]));
    let expected = capacitance * 1.2 * 1.2 * 1e15;
    let energy = run.figure("energy_fj");
    assert!(
        (energy / expected - 1.0).abs() <= 0.05,
        "energy {energy} fJ against C VDD^2 = {expected} fJ"
    );
}

#[test]
fn energy_bench_counts_the_charge_from_vdd() {
    // 1.2 V across 100 kOhm for one 4 ns period is 57.6 fJ.
    let run = run("energy_vdd_resistor", "benches/energy.sp", &decider(&[("vdd_resistance", 100e3)]));
    let energy = run.figure("energy_fj");
    assert!((energy / 57.6 - 1.0).abs() <= 0.05, "energy {energy} fJ against 57.6 fJ");
}

#[test]
fn energy_bench_prints_no_figure_for_wrong_decisions() {
    let swapped = decider(&[("clock_capacitance", 100e-15)]).replace(
        ".subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss",
        ".subckt comparator vinp vinn vrefp vrefn clk outn outp vdd vss",
    );
    let run = run("energy_wrong_pin", "benches/energy.sp", &swapped);
    assert!(!run.figures.contains_key("energy_fj"), "energy printed for wrong decisions:\n{}", run.log);
}

// Static current

#[test]
fn static_bench_passes_a_transient_up_to_20_percent_above_the_op() {
    let run = run("static_rise_inside", "benches/static.sp", &standin(STATIC_STANDIN, &[("rise", 0.19)]));
    close("static_na", run.figure("static_na"), 1.0, 0.01);
    close("settled_na", run.figure("settled_na"), 1.19, 0.01);
}

#[test]
fn static_bench_fails_a_transient_more_than_20_percent_above_the_op() {
    let run = run("static_rise_outside", "benches/static.sp", &standin(STATIC_STANDIN, &[("rise", 0.21)]));
    close("settled_na", run.figure("settled_na"), 1.21, 0.01);
    assert!(!run.figures.contains_key("static_na"), "static printed 21 % apart:\n{}", run.log);
}

#[test]
fn static_bench_passes_a_transient_up_to_20_percent_below_the_op() {
    let run = run("static_fall_inside", "benches/static.sp", &standin(STATIC_STANDIN, &[("fall", 0.19)]));
    close("static_na", run.figure("static_na"), 1.0 / 0.81, 0.01);
    close("settled_na", run.figure("settled_na"), 1.0, 0.01);
}

#[test]
fn static_bench_fails_a_transient_more_than_20_percent_below_the_op() {
    let run = run("static_fall_outside", "benches/static.sp", &standin(STATIC_STANDIN, &[("fall", 0.21)]));
    close("op_na", run.figure("op_na"), 1.0 / 0.79, 0.01);
    assert!(!run.figures.contains_key("static_na"), "static printed 21 % apart:\n{}", run.log);
}

#[test]
fn static_bench_fails_without_the_comparator() {
    let run = run("static_no_cell", "benches/static.sp", "* no comparator here\n");
    assert!(!run.figures.contains_key("static_na"));
}
