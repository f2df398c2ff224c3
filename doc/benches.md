# Comparator benches

Every row of the specification, and every row of our own, has a bench in `benches/`. Each bench is a plain ngspice deck that `signoff run signoff/comparator.toml` runs at the five locked corners, with the models, corner, seed and netlist that signoff supplies. Until the comparator is laid out, signoff runs them on its schematic, `build/spice/comparator.spice`. Each bench reads its conditions from the corner parameters `vcm`, `fclk`, `dvin` and `cload` and feeds the comparator from `{vdd}`. A bench that sees a wrong or missing decision prints no figure, and signoff then fails the row.

Every bench drives `clk` from an ideal pulse with 50 ps edges and 50 % duty, and the four inputs from ideal sources, except the kickback bench, which drives them through 10 kΩ. The figures hold for that drive only. `clk` also supplies the enable pull-ups, the first output inverters and the release inverter, so a real clock driver, or resistance in series with the inputs, adds delay. Where a bench stops the clock, it stops it low. Stopped high, the block draws far more than the static-current row allows and can decide the next input wrong. The section Clock and input drive of Comparator sizing gives the cases where the schematic then fails.

## Decisions

A decision is right when the pin that the sign of (vinp − vinn) − (vrefp − vrefn) calls for falls through VDD/2 before `clk` falls, the other pin stays above 80 % of VDD until the next rising edge, and both pins are above 80 % of VDD just before that edge. The 80 % line keeps the unselected pin clear of the output inverter's threshold (0.64 V to 0.72 V in the second review's case 3). Compare k of a run is positive when k is even, and the inputs change sign in the middle of each reset. The offset and noise benches read both pins just before `clk` falls instead, as the next sections say.

## Benches

| bench | figures | method |
|---|---|---|
| delay | `delay_ns`, `reference_delay_ns`, `first_delay_ns` | Ten compares alternating at ±dvin, the worst of the nine after the first. The same run again about vrefp − vrefn = +0.1 V. Then the first decision of either sign after a settled reset. |
| energy | `energy_fj` | Ten compares alternating at ±dvin. The vdd charge and the charge flowing into `clk` over eight whole cycles from the middle of the second reset, times VDD, per cycle. |
| static | `static_na` | The vdd current of an `.op` with `clk` at 0 and the inputs at vcm, printed only if a Gear transient that stops the clock after two compares and settles for 1 ms agrees within 20 % over its last 10 %. |
| offset | `offset_mv`, `hysteresis_mv` | The trip point of one mismatch sample, found by bisection to 0.1 mV in one ngspice process, once after `outp` fell and once after `outn` fell. The offset is the mean of the two. |
| noise | `noise_uv`, `trip_uv` | An S-curve of 498 compares at six small inputs under white-noise sources on the input devices, fitted to a Gaussian by `column scurve` (doc/noise.md). |
| kickback | `kickback_mv` | Ten compares alternating at ±dvin with all four inputs driven through 10 kΩ. The larger peak differential disturbance of the two pairs over the compares after the first. |
| cmr | `vcm_min_v`, `vcm_max_v` | Six alternating compares at each common mode, walking from vcm down and up in 20 mV steps until a decision is wrong or the worst delay passes the specification's delay limit. |

**Delay.** The first decision after idle starts from the highest common source that idle reaches. The bench lowers gmin a decade at a time from 1e-12 until the common source moves by less than 1 mV, and prints that value and gmin as `idle_common_v` and `idle_gmin`. The transient then starts from an operating point at that gmin. The bench probes the inner net `common`, so the extracted layout must keep that name.

**Energy.** Over whole cycles the net charge of a gate-only clock pin is zero, so the bench counts only the current that flows into the pin and drops the current that flows back out. It prints no energy unless every counted compare decided right.

**Static current.** The transient runs with Gear integration and a maximum step of 1 µs. Trapezoidal integration swung by microamps in the third review, and a step left to ngspice ran for many minutes over 1 ms.

**Offset.** The comparator remembers its last decision. At ss_cold at the range end, the trip point after `outp` fell and the one after `outn` fell lay 1.5 mV apart, so a search that held each input for a few compares read a trip point that depended on its own history. Each trial is therefore two compares, a preset compare at one end of the span and then the compare at the trial's input. The first search presets at −0.2 V, checks both ends of the ±0.2 V span and bisects. The second presets at +0.2 V and steps outwards from the first result, doubling each step, until the decision changes, and then bisects. Both pins are read 50 ps before `clk` falls. A pin is low below 20 % of VDD and high above 80 %. One pin low and the other high is a decision, both low fails the sample, and anything else is undecided. After an undecided trial the search steps 0.1 mV at a time away from the side that decided last, and the sample fails at its eighth undecided trial. The bench also fails a sample whose preset compare decides against its end, whose pins are not both high before every rising edge, or whose trip point lies outside the span. It fails one whose transient has not paused just after a trial, one whose steps through an undecided band meet a decision that points against the step, and one that is not done after 60 trials. Each pause lies on a breakpoint of the clock, so in practice only a transient that ends early trips the pause guard. The range-end rows set `vref_diff`, the reference pair's differential, and `split`, the amount by which the signal pair's common mode sits above the reference pair's. The whole search is one transient that stops after each trial, and the inputs change by `alter` at the start of a reset. The step is held at 20 ps.

**Kickback.** Each compare's window runs from its rising edge to the next switch of the input sign, so the sources hold still inside it. Part of the 1 mV step of the signal sources has not settled through 10 kΩ by the next edge, so the bench prints what is left of it at the edge as `settle_mv` beside the signal pair's figure. The reference pair has no source step.

**Common-mode range.** The 20 mV step lands on both rows' limits from 0.84 V, and a figure is at most one step inside the true end of the range. The walk goes down to vss and up to VDD and stops at the first common mode that breaks. A break at vcm itself prints no figure.

## Results on the schematic

The figures below come from one `signoff run signoff/comparator.toml` on the schematic, with the benches of commit 53fb90e. Every row is still open in sign-off, because the comparator has no layout. Limits are the specification's, and the own rows' limits are the specification's delay limit and our ±1 mV.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| delay (ns) | at most 1.5 | 0.982 | 1.126 | 1.314 | 0.756 | 0.898 |
| first_decision (ns) | at most 1.5 | 1.105 | 1.477 | 1.409 | 0.848 | 0.950 |
| reference_case (ns) | at most 1.5 | 0.980 | 1.107 | 1.319 | 0.753 | 0.898 |
| energy (fJ) | at most 150 | 698 | 584 | 751 | 671 | 861 |
| static_current (nA) | at most 10 | 0.174 | 0.151 | 4.03 | 0.153 | 8.48 |
| offset, sigma of 40 samples (mV) | at most 5 | 10.8 | 6.2 | 13.2 | 10.4 | no figure |
| systematic_offset (mV) | ±1 | 0.011 | 0.004 | 0.001 | 0.036 | 0.011 |
| range_end_trip, worst of four (mV) | ±1 | 0.439 | 0.518 | not run | not run | −0.342 |
| noise (µV) | at most 400 | 378 | 150 | 346 | 315 | 669 |
| kickback, stretch (mV) | at most 5 | 3.65 | no figure | no figure | 3.45 | no figure |
| cm_low, stretch (V) | at most 0.6 | 0.68 | 0.78 | 0.74 | 0.66 | 0.68 |
| cm_high, stretch (V) | at least 1.1 | 1.2 | 0.90 | 0.96 | 1.2 | 1.2 |

The offset sigmas come from the samples' run logs, since signoff prints no sigma for a row with samples that gave no figure. At ff_hot 4 of the 40 samples gave no figure, because both pins fell when a trial's input lay within about 0.1 mV of the trip point. In a rerun of one such sample outside signoff, both latch outputs fell together to 0.6 V to 0.7 V, both first output inverters switched, and the latch resolved too slowly to lift either pin before the read. This is a fault of the circuit, for the design changes that close the rows after extraction, and the bench counts it as a failed sample rather than an undecided one. The offset of the other 36 samples has a sigma of 25.6 mV.

The printed range-end rows of our own ran at tt only. The offset sigma of 40 samples was 15.9 mV at vrefp − vrefn = +0.2 V and 17.0 mV at −0.2 V, and the noise was 425 µV and 448 µV. Kickback gives no figure at ss_cold and ss_hot because the first compare after the operating point does not resolve with 10 kΩ in series with the inputs, and none at ff_hot because the unselected pin dips to about 0.9 V. In a copy of the deck with 1 Ω in place of 10 kΩ, run outside signoff, all three corners decided right. The common-mode range ends at the slow corners where the wrong pin falls on negative decisions, which suggests an offset above 1 mV at high common mode. An exploratory copy with dvin at 4 mV, also outside signoff, held to 1.04 V at ss_cold.

## Tests

Each bench is also run outside signoff by the Rust tests, through a harness (`tests/bench/mod.rs`) that assembles the deck as signoff does. Most cases use behavioural stand-ins from `tests/cases` whose figures follow by hand.

| test | shows |
|---|---|
| `benches::delay_bench_reports_the_slower_sign_in_either_order` | A stand-in with 1.2 ns on one sign and 0.8 ns on the other reads 1.2 ns in all three delay figures, whichever sign is slow. |
| `benches::delay_bench_prints_no_figure_when_the_wrong_pin_falls` | The stand-in with its pins swapped prints none of the three figures. |
| `benches::delay_bench_needs_the_pin_to_fall_before_clk_falls` | 1.965 ns reads as 1.965 ns, and 1.985 ns, past the 1.975 ns compare phase, prints no figure. |
| `benches::delay_bench_holds_the_other_pin_above_80_percent_of_vdd` | A dip of the other pin to 81 % of VDD passes, and one to 79 % prints no figure. |
| `benches::swapped_reference_pins_fail_the_reference_case` | A copy of the schematic with `vrefp` and `vrefn` swapped (a deliberate test bug in `tests/cases/swapped_references.patch`) still gives `delay_ns` but no `reference_delay_ns`. |
| `benches::energy_bench_reads_c_vdd_squared_from_a_capacitor_on_clk` | 100 fF on `clk` reads within 5 % of C·VDD², 144 fJ. |
| `benches::energy_bench_counts_the_charge_from_vdd` | 100 kΩ from vdd to vss reads within 5 % of 57.6 fJ per period. |
| `benches::static_bench_passes_a_transient_up_to_20_percent_above_the_op` and three more | A settled current 19 % above or below the `.op` passes, and 21 % above or below prints no figure. |
| `offset::finds_a_positive_trip_point`, `finds_a_negative_trip_point` | Known trip points of +7.34 mV and −23.61 mV are found within 0.1 mV. |
| `offset::finds_the_trip_point_at_both_range_ends_with_the_split` | All four combinations of `vref_diff` and `split` on a stand-in whose split counts twice. |
| `offset::fails_a_trip_point_just_past_either_end_of_the_span` | A trip point 1 mV inside either end is found, and 1 mV past it fails. |
| `offset::takes_the_mean_of_the_trip_points_after_each_decision` and its mirror | Hysteresis of ±1.2 mV gives the mean and the hysteresis. |
| `offset::steps_through_an_undecided_band_of_seven_steps`, `fails_after_eight_undecided_steps` | An undecided band of seven steps passes, and one of eight fails. |
| `offset::fails_when_a_step_down_through_the_band_meets_outn`, `takes_an_island_of_outp_as_the_lower_edge_of_the_band` | An island 0.04 mV to 0.15 mV below the trip point inside an undecided band fails the sample as a decision out of order when `outn` falls there on a step down. When `outp` falls there, the search takes the island as the band's lower edge and passes with five undecided trials. |
| `offset::fails_when_the_pins_never_fall`, `fails_when_both_pins_fall` | Neither prints a figure. |
| `offset::fails_when_the_transient_ends_before_a_pause`, `finds_the_trip_point_when_the_transient_ends_just_after_the_last_pause` | A stand-in whose transient stops converging 0.2 ns before the pause after a trial, or after the last compare, fails. One that stops 10 ps after the last pause finds the trip point. A late pause cannot be made, because every pause lies on a breakpoint of the clock. |
| `offset::finds_the_trip_point_with_the_trial_limit_at_the_trials_it_takes`, `fails_with_the_trial_limit_one_trial_short` | A search of 17 trials finds the trip point with the trial limit at 17 and fails at 16. |
| `offset::schematic_has_no_systematic_offset_at_tt` | The schematic without mismatch trips within 0.1 mV of zero. |
| `stretch::kickback_bench_reads_a_known_kick_on_vinp` | A kick computed by hand, 2.833 mV, reads within a few percent. |
| `stretch::kickback_bench_takes_the_more_disturbed_pair_in_either_order` | The worse pair is taken, whichever it is. |
| `stretch::cmr_bench_finds_a_window_of_right_decisions`, `cmr_bench_stops_where_the_delay_passes_the_limit` | A window of 0.50 V to 1.00 V is found, and a delay of 1.52 ns outside 0.60 V to 1.10 V ends the range where 1.48 ns does not. |
| `noise::...` | The static-case check, the trnoise and trrandom spectra, the repeat with one seed and the hand formula (doc/noise.md). |

Each bench also has a case without the comparator, which must print no figure, and the stretch benches have cases for the 80 % line and a late fall as the delay bench has.
