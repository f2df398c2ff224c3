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

/// An undecided band with an island of decisions below the trip point, the
/// island's edges referred to the trip point. The island is wider than a
/// resolution, so that a step cannot pass over it.
const ISLAND_BAND: f64 = 0.36e-3;
const ISLAND_LOW: f64 = -0.15e-3;
const ISLAND_HIGH: f64 = -0.04e-3;

/// Trials that the search for +7.34 mV takes over both searches.
const POSITIVE_TRIALS: f64 = 17.0;

/// The clock period at tt and the bench's clock edge, in seconds.
const PERIOD: f64 = 4e-9;
const EDGE: f64 = 50e-12;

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
    island_low: f64,
    island_high: f64,
    island_sign: f64,
    stall: f64,
}

impl StandIn {
    fn at(trip: f64) -> StandIn {
        // No island, and a stall a second out, past the end of any search
        StandIn {
            trip,
            band: 0.0,
            hysteresis: 0.0,
            split_gain: 0.0,
            low: 0.0,
            high: 1.0,
            island_low: 0.0,
            island_high: 0.0,
            island_sign: 0.0,
            stall: 1.0,
        }
    }

    fn with_island(trip: f64, sign: f64) -> StandIn {
        StandIn {
            band: ISLAND_BAND,
            island_low: ISLAND_LOW,
            island_high: ISLAND_HIGH,
            island_sign: sign,
            ..StandIn::at(trip)
        }
    }

    fn bench(&self, corner: &str) -> Bench {
        Bench::new(DECK, corner)
            .param("standin_trip", self.trip)
            .param("standin_band", self.band)
            .param("standin_hysteresis", self.hysteresis)
            .param("standin_split_gain", self.split_gain)
            .param("standin_low", self.low)
            .param("standin_high", self.high)
            .param("standin_island_low", self.island_low)
            .param("standin_island_high", self.island_high)
            .param("standin_island_sign", self.island_sign)
            .param("standin_stall", self.stall)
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
    after(line, word)
}

/// The number that follows `word` in a line of the log.
fn after(line: &str, word: &str) -> f64 {
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|w| *w == word).unwrap_or_else(|| panic!("no {word} in: {line}"));
    words[at + 1].parse().unwrap_or_else(|e| panic!("{word} in {line}: {e}"))
}

/// Trials that ended undecided, from the search's trial lines.
fn undecided_trials(run: &Run) -> usize {
    run.log.lines().filter(|l| l.starts_with("search ") && l.ends_with(" outcome 0")).count()
}

/// The input and outcome of the last trial, from its trial line.
fn last_trial(run: &Run) -> (f64, f64) {
    let line = run
        .log
        .lines()
        .rev()
        .find(|l| l.starts_with("search ") && l.contains(" outcome "))
        .unwrap_or_else(|| panic!("no trial:\n{}", run.log));
    (after(line, "x"), after(line, "outcome"))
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
fn fails_when_a_step_down_through_the_band_meets_outn() {
    // The first search turns down from its undecided trial at 4.297 mV, and
    // its second step down lands in the island.
    let run = search("island_outn", StandIn::with_island(4.2e-3, 1.0).bench("tt"), TRIP);
    assert_failed(&run, "decision_out_of_order");
    let (x, outcome) = last_trial(&run);
    assert!(
        x > 4.2e-3 + ISLAND_LOW && x < 4.2e-3 + ISLAND_HIGH && outcome == 1.0,
        "the last trial was not outn in the island:\n{}",
        run.log
    );
}

#[test]
fn takes_an_island_of_outp_as_the_lower_edge_of_the_band() {
    // Both searches then see a band from the top of the island to the top of
    // the band, and the five undecided trials stay below the limit of eight.
    let run = search("island_outp", StandIn::with_island(4.2e-3, -1.0).bench("tt"), TRIP);
    assert_eq!(summary(&run, 2, "undecided"), 5.0, "{}", run.log);
    assert_found(&run, (4.2e-3 + (ISLAND_HIGH + ISLAND_BAND / 2.0) / 2.0) * 1e3);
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

// Pauses

// Each pause lies on a corner of the clock pulse, which ngspice takes as a
// breakpoint, and its first step after a breakpoint is at most a tenth of the
// gap to the next one. A pause therefore lands at most 0.2 ns late at 250 MHz,
// inside the quarter period that the guards allow, whatever the step. With the
// step at five values from 0.9 ns to 20 ns the pauses still landed 1.1 ps late
// after the trials and 5 ps late after the last compare, so these cases end
// the transient early instead.

#[test]
fn fails_when_the_transient_ends_before_a_pause() {
    // Each stall lies 0.2 ns before its pause, before the pins are read. Trial
    // 5 pauses at 48.05 ns, and the last compare at 138 ns.
    let trial_pause = 12.0 * PERIOD + EDGE;
    let stand_in = StandIn { stall: trial_pause - 0.2e-9, ..StandIn::at(7.34e-3) };
    let run = search("stall_trial", stand_in.bench("tt"), TRIP);
    assert_failed(&run, "after 5 trials: transient_not_paused_after_the_trial");

    let last_pause = (2.0 * POSITIVE_TRIALS + 0.5) * PERIOD;
    let stand_in = StandIn { stall: last_pause - 0.2e-9, ..StandIn::at(7.34e-3) };
    let run = search("stall_last", stand_in.bench("tt"), TRIP);
    assert_failed(&run, "transient_not_paused_after_the_last_compare");
}

#[test]
fn finds_the_trip_point_when_the_transient_ends_just_after_the_last_pause() {
    // The last pause itself lands 2 ps after 138 ns.
    let last_pause = (2.0 * POSITIVE_TRIALS + 0.5) * PERIOD;
    let stand_in = StandIn { stall: last_pause + 10e-12, ..StandIn::at(7.34e-3) };
    let run = search("stall_after_last", stand_in.bench("tt"), TRIP);
    assert_found(&run, 7.34);
}

// Trial limit

#[test]
fn finds_the_trip_point_with_the_trial_limit_at_the_trials_it_takes() {
    // The transient's end follows the limit, so this also shows that the
    // last compare's pause fits.
    let bench = StandIn::at(7.34e-3).bench("tt").param("trial_limit", POSITIVE_TRIALS);
    let run = search("trial_limit_met", bench, TRIP);
    assert_eq!(summary(&run, 2, "trials"), POSITIVE_TRIALS, "{}", run.log);
    assert_found(&run, 7.34);
}

#[test]
fn fails_with_the_trial_limit_one_trial_short() {
    let bench = StandIn::at(7.34e-3).bench("tt").param("trial_limit", POSITIVE_TRIALS - 1.0);
    let run = search("trial_limit_short", bench, TRIP);
    assert_failed(&run, "trial_limit");
}

// Schematic

#[test]
fn schematic_has_no_systematic_offset_at_tt() {
    let run = search("schematic_tt", Bench::new(DECK, "tt"), bench::SCHEMATIC);
    let offset = run.figure("offset_mv");
    assert!(offset.abs() <= RESOLUTION * 1e3, "offset {offset} mV\n{}", run.log);
    assert!(run.figure("hysteresis_mv").abs() <= 1.0, "{}", run.log);
}
