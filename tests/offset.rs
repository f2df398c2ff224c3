mod bench;

use std::sync::Mutex;

use bench::{Bench, Run};

const DECK: &str = "benches/offset.sp";
const TRIP: &str = "tests/cases/offset_trip.spice";
const NEVER: &str = "tests/cases/offset_never.spice";
const BOTH_FALL: &str = "tests/cases/offset_both_fall.spice";

/// The bench's resolution and span, in volts.
const RESOLUTION: f64 = 0.1e-3;
const SPAN: f64 = 0.2;

/// Undecided bands that the two searches step through seven and eight times.
const SEVEN_STEPS: f64 = 0.22e-3;
const EIGHT_STEPS: f64 = 0.25e-3;

/// One search at a time, so that this file adds one ngspice process to the
/// machine whatever the test threads.
static NGSPICE: Mutex<()> = Mutex::new(());

fn cells(path: &str) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// The stand-in of `tests/cases/offset_trip.spice` with its settings.
struct StandIn {
    trip: f64,
    band: f64,
    hysteresis: f64,
    split_gain: f64,
    low: f64,
    high: f64,
}

impl StandIn {
    fn at(trip: f64) -> StandIn {
        StandIn { trip, band: 0.0, hysteresis: 0.0, split_gain: 0.0, low: 0.0, high: 1.0 }
    }

    fn bench(&self, corner: &str) -> Bench {
        Bench::new(DECK, corner)
            .param("standin_trip", self.trip)
            .param("standin_band", self.band)
            .param("standin_hysteresis", self.hysteresis)
            .param("standin_split_gain", self.split_gain)
            .param("standin_low", self.low)
            .param("standin_high", self.high)
    }
}

fn search(test: &str, bench: Bench, netlist: &str) -> Run {
    let _turn = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    bench.run(&bench::folder(&format!("offset_{test}")), &cells(netlist))
}

/// The number that the search's summary line gives after `word`.
fn summary(run: &Run, search: u32, word: &str) -> f64 {
    let prefix = format!("search {search} trials ");
    let line = run
        .log
        .lines()
        .find(|l| l.starts_with(&prefix))
        .unwrap_or_else(|| panic!("no summary of search {search}:\n{}", run.log));
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|w| *w == word).unwrap();
    words[at + 1].parse().unwrap()
}

/// Trials that ended undecided, from the search's trial lines.
fn undecided_trials(run: &Run) -> usize {
    run.log.lines().filter(|l| l.starts_with("search ") && l.ends_with(" outcome 0")).count()
}

fn assert_found(run: &Run, offset_mv: f64) {
    let found = run.figure("offset_mv");
    assert!(
        (found - offset_mv).abs() <= RESOLUTION * 1e3,
        "offset {found} mV, expected {offset_mv} mV within the resolution\n{}",
        run.log
    );
}

fn assert_failed(run: &Run, reason: &str) {
    assert!(
        !run.figures.contains_key("offset_mv") && !run.figures.contains_key("hysteresis_mv"),
        "a failed search printed a figure:\n{}",
        run.log
    );
    assert!(
        run.log.contains("offset search failed after") && run.log.contains(reason),
        "the search did not fail with {reason}:\n{}",
        run.log
    );
}

// Known trip points

#[test]
fn finds_a_positive_trip_point() {
    let run = search("positive", StandIn::at(7.34e-3).bench("tt"), TRIP);
    assert_found(&run, 7.34);
    assert!(run.figure("hysteresis_mv").abs() <= RESOLUTION * 1e3, "{}", run.log);
}

#[test]
fn finds_a_negative_trip_point() {
    let run = search("negative", StandIn::at(-23.61e-3).bench("tt"), TRIP);
    assert_found(&run, -23.61);
}

#[test]
fn finds_a_trip_point_just_inside_either_end_of_the_span() {
    let run = search("inside_upper", StandIn::at(SPAN - 1e-3).bench("tt"), TRIP);
    assert_found(&run, (SPAN - 1e-3) * 1e3);
    let run = search("inside_lower", StandIn::at(-SPAN + 1e-3).bench("tt"), TRIP);
    assert_found(&run, (-SPAN + 1e-3) * 1e3);
}

#[test]
fn fails_a_trip_point_just_past_either_end_of_the_span() {
    let run = search("past_upper", StandIn::at(SPAN + 1e-3).bench("tt"), TRIP);
    assert_failed(&run, "upper_end_of_span_not_outn");
    let run = search("past_lower", StandIn::at(-SPAN - 1e-3).bench("tt"), TRIP);
    assert_failed(&run, "lower_end_of_span_not_outp");
}

#[test]
fn finds_the_trip_point_at_both_range_ends_with_the_split() {
    // The stand-in's trip moves by twice the split between the pairs' common
    // modes, as the range end of the schematic does, so a split applied to the
    // wrong pair or with the wrong sign moves the figure by 1 mV.
    for (vref_diff, split) in [(0.2, 0.25e-3), (0.2, -0.25e-3), (-0.2, 0.25e-3), (-0.2, -0.25e-3)] {
        let stand_in = StandIn { split_gain: 2.0, ..StandIn::at(1.5e-3) };
        let bench = stand_in.bench("tt").param("vref_diff", vref_diff).param("split", split);
        let run = search(&format!("range_end_{vref_diff}_{split}"), bench, TRIP);
        assert_found(&run, 1.5 + 2.0 * split * 1e3);
    }
}

// Memory

#[test]
fn takes_the_mean_of_the_trip_points_after_each_decision() {
    let stand_in = StandIn { hysteresis: 1.2e-3, ..StandIn::at(3.0e-3) };
    let run = search("hysteresis", stand_in.bench("tt"), TRIP);
    assert_found(&run, 3.0);
    let hysteresis = run.figure("hysteresis_mv");
    assert!((hysteresis - 1.2).abs() <= 2.0 * RESOLUTION * 1e3, "hysteresis {hysteresis} mV\n{}", run.log);
    let after_outp = (summary(&run, 1, "lower") + summary(&run, 1, "upper")) / 2.0;
    assert!((after_outp - 3.6e-3).abs() <= RESOLUTION, "{}", run.log);
}

#[test]
fn takes_the_mean_when_the_trip_point_after_outn_lies_higher() {
    // The second search then doubles its steps upwards.
    let stand_in = StandIn { hysteresis: -1.2e-3, ..StandIn::at(3.0e-3) };
    let run = search("hysteresis_negative", stand_in.bench("tt"), TRIP);
    assert_found(&run, 3.0);
    let hysteresis = run.figure("hysteresis_mv");
    assert!((hysteresis + 1.2).abs() <= 2.0 * RESOLUTION * 1e3, "hysteresis {hysteresis} mV\n{}", run.log);
    let after_outp = (summary(&run, 1, "lower") + summary(&run, 1, "upper")) / 2.0;
    assert!((after_outp - 2.4e-3).abs() <= RESOLUTION, "{}", run.log);
}

#[test]
fn fails_when_a_preset_compare_decides_against_its_end() {
    // After outn fell, this stand-in's trip point lies at -0.25 V, below the
    // preset at -span.
    let stand_in = StandIn { hysteresis: 0.2, ..StandIn::at(-0.15) };
    let run = search("preset_against", stand_in.bench("tt"), TRIP);
    assert_failed(&run, "preset_compare_did_not_decide_for_its_end");
}

// Undecided trials

#[test]
fn steps_through_an_undecided_band_of_seven_steps() {
    let stand_in = StandIn { band: SEVEN_STEPS, ..StandIn::at(4.2e-3) };
    let run = search("band_seven", stand_in.bench("tt"), TRIP);
    assert_eq!(summary(&run, 2, "undecided"), 7.0, "{}", run.log);
    assert_eq!(undecided_trials(&run), 7, "{}", run.log);
    assert_found(&run, 4.2);
}

#[test]
fn fails_after_eight_undecided_steps() {
    let stand_in = StandIn { band: EIGHT_STEPS, ..StandIn::at(4.2e-3) };
    let run = search("band_eight", stand_in.bench("tt"), TRIP);
    assert_eq!(undecided_trials(&run), 8, "{}", run.log);
    assert_failed(&run, "undecided_limit");
}

#[test]
fn fails_when_the_pins_never_fall() {
    let run = search("never", Bench::new(DECK, "tt"), NEVER);
    assert_failed(&run, "lower_end_of_span_not_outp");
}

#[test]
fn fails_when_both_pins_fall() {
    let run = search("both_fall", Bench::new(DECK, "tt"), BOTH_FALL);
    assert_failed(&run, "both_pins_fell");
}

// Pin levels

#[test]
fn takes_a_pin_just_below_a_fifth_of_vdd_as_low() {
    let stand_in = StandIn { low: 0.19, ..StandIn::at(-2.0e-3) };
    let run = search("low_019", stand_in.bench("tt"), TRIP);
    assert_found(&run, -2.0);
}

#[test]
fn fails_a_pin_that_falls_only_to_a_fifth_of_vdd_and_more() {
    let stand_in = StandIn { low: 0.21, ..StandIn::at(-2.0e-3) };
    let run = search("low_021", stand_in.bench("tt"), TRIP);
    assert_failed(&run, "lower_end_of_span_not_outp");
}

#[test]
fn takes_pins_just_above_four_fifths_of_vdd_as_high() {
    let stand_in = StandIn { high: 0.81, ..StandIn::at(-2.0e-3) };
    let run = search("high_081", stand_in.bench("tt"), TRIP);
    assert_found(&run, -2.0);
}

#[test]
fn fails_pins_that_reset_below_four_fifths_of_vdd() {
    let stand_in = StandIn { high: 0.79, ..StandIn::at(-2.0e-3) };
    let run = search("high_079", stand_in.bench("tt"), TRIP);
    assert_failed(&run, "pins_not_high_before_an_edge");
}

// Schematic

#[test]
fn schematic_has_no_systematic_offset_at_tt() {
    let run = search("schematic_tt", Bench::new(DECK, "tt"), bench::SCHEMATIC);
    let offset = run.figure("offset_mv");
    assert!(offset.abs() <= RESOLUTION * 1e3, "offset {offset} mV\n{}", run.log);
    assert!(run.figure("hysteresis_mv").abs() <= 1.0, "{}", run.log);
}
