# Comparator benches

Every row of the specification, and every row of our own, has a bench in `benches/`. Each bench is a plain ngspice deck that `signoff run signoff/comparator.toml` runs at the five locked corners, with the models, corner, seed and netlist that signoff supplies. Until the comparator is laid out, signoff runs them on its schematic, `build/spice/comparator.spice`. Each bench reads its conditions from the corner parameters `vcm`, `fclk`, `dvin` and `cload` and feeds the comparator from `{vdd}`. A bench that sees a wrong or missing decision prints no figure, and signoff then fails the row.

## Decisions

A decision is right when the pin that the sign of (vinp − vinn) − (vrefp − vrefn) calls for falls through VDD/2 before `clk` falls, the other pin stays above 80 % of VDD until the next rising edge, and both pins are above 80 % of VDD just before that edge. The 80 % line keeps the unselected pin clear of the output inverter's threshold (0.64 V to 0.72 V in the second review's case 3). Compare k of a run is positive when k is even, and the inputs change sign in the middle of each reset.

## Benches

| bench | figures | method |
|---|---|---|
| delay | `delay_ns`, `reference_delay_ns`, `first_delay_ns` | Ten compares alternating at ±dvin, the worst of the nine after the first. The same run again about vrefp − vrefn = +0.1 V. Then the first decision of either sign after a settled reset. |
| energy | `energy_fj` | Ten compares alternating at ±dvin. The vdd charge and the charge flowing into `clk` over eight whole cycles from the middle of the second reset, times VDD, per cycle. |
| static | `static_na` | The vdd current of an `.op` with `clk` at 0 and the inputs at vcm, printed only if a Gear transient that stops the clock after two compares and settles for 1 ms agrees within 20 % over its last 10 %. |

**Delay.** The first decision after idle starts from the highest common source that idle reaches. The bench lowers gmin a decade at a time from 1e-12 until the common source moves by less than 1 mV, and prints that value and gmin as `idle_common_v` and `idle_gmin`. The transient then starts from an operating point at that gmin. The bench probes the inner net `common`, so the extracted layout must keep that name.

**Energy.** Over whole cycles the net charge of a gate-only clock pin is zero, so the bench counts only the current that flows into the pin and drops the current that flows back out.

**Static current.** The transient runs with Gear integration and a maximum step of 1 µs. Trapezoidal integration swung by microamps in the third review, and a step left to ngspice ran for many minutes over 1 ms.

## Tests

Each bench is also run outside signoff by the Rust tests in `tests/benches.rs`, through a harness (`tests/bench/mod.rs`) that assembles the deck as signoff does. Most cases use behavioural stand-ins from `tests/cases` whose figures follow by hand.

| test | shows |
|---|---|
| `delay_bench_reports_the_slower_sign_in_either_order` | A stand-in with 1.2 ns on one sign and 0.8 ns on the other reads 1.2 ns in all three delay figures, whichever sign is slow. |
| `delay_bench_prints_no_figure_when_the_wrong_pin_falls` | The stand-in with its pins swapped prints none of the three figures. |
| `delay_bench_needs_the_pin_to_fall_before_clk_falls` | 1.965 ns reads as 1.965 ns, and 1.985 ns, past the 1.975 ns compare phase, prints no figure. |
| `delay_bench_holds_the_other_pin_above_80_percent_of_vdd` | A dip of the other pin to 81 % of VDD passes, and one to 79 % prints no figure. |
| `swapped_reference_pins_fail_the_reference_case` | A copy of the schematic with `vrefp` and `vrefn` swapped (a deliberate test bug in `tests/cases/swapped_references.patch`) still gives `delay_ns` but no `reference_delay_ns`. |
| `energy_bench_reads_c_vdd_squared_from_a_capacitor_on_clk` | 100 fF on `clk` reads within 5 % of C·VDD², 144 fJ. |
| `energy_bench_counts_the_charge_from_vdd` | 100 kΩ from vdd to vss reads within 5 % of 57.6 fJ per period. |
| `energy_bench_prints_no_figure_for_wrong_decisions` | The stand-in with its pins swapped prints no energy. |
| `static_bench_passes_a_transient_up_to_20_percent_above_the_op` and three more | A settled current 19 % above or below the `.op` passes, and 21 % above or below prints no figure. |
| `delay_bench_fails_without_the_comparator`, `static_bench_fails_without_the_comparator` | A netlist without the comparator prints no figure. |
