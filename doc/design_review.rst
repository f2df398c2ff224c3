Design review of the comparator
===============================

Five reviews of the comparator's plan ("Column readout IP on SKY130:
architecture") came before any of it was built, and each fault they found
became a rule for the circuit or its benches. This page lists every finding
of "Design review of the comparator plan", all five reviews, with the rule we
keep and the test or run that now covers it. A rule whose part is not built
yet is still open and stands on the pending list (``signoff/pending``) under
the part it belongs to.

The runs named here are ``signoff run signoff/comparator.toml``, which CI makes
on the comparator's schematic at the five corners until the layout exists, and
the Rust tests, named as ``file::test``. The schematic's figures per corner
are in doc/benches.md.

First review
------------

The first review worked each case on the kit's models before any design work,
and its fixes were taken into the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - The delay bench timed the rising pin, which is the next reset. It read
       2.99 ns for a decision made in 1.03 ns.
     - high
     - ``benches/delay.sp`` times ``clk`` rising to the falling pin, checks
       that the right pin fell and the other stayed high, and prints no
       figure otherwise.
     - ``benches::delay_bench_prints_no_figure_when_the_wrong_pin_falls``,
       ``benches::delay_bench_reports_the_slower_sign_in_either_order`` and
       the delay row. The halved-tail fault is not built yet (the layout
       issue).
   * - 2
     - The static budget did not close at ff 125 °C (11 nA before the
       inverters).
     - high
     - The latch was turned over, so only nfets rest off across the supply.
       The budget is split per device and the leakage table is kept per
       geometry.
     - The static_current row at ff_hot, and
       ``sizing::leakage_agrees_with_an_operating_point_at_the_fast_hot_corner``.
   * - 3
     - A deleted guard ring cannot fail LVS, since the other rings still tie
       the substrate to vss.
     - high
     - A ring check of our own on the GDS, run as a fault with ``command``
       and ``says``.
     - Not built yet (the primitives issue and the layout issue).
   * - 4
     - The energy bench could lose the clock energy, whose net charge over
       whole cycles is near zero.
     - medium
     - ``benches/energy.sp`` counts only the charge that flows into ``clk``.
     - ``benches::energy_bench_reads_c_vdd_squared_from_a_capacitor_on_clk``
       and the energy row.
   * - 5
     - A grounded input tail spends 207 fJ to 240 fJ on the input stage
       alone.
     - high
     - A dynamic-bias input tail, a clocked switch onto a MOS capacitor that
       is emptied in reset.
     - The energy row, which the schematic still misses, and
       ``sizing::energy_agrees_with_the_charge_of_a_transient``.
   * - 6
     - The noise row does not close at 20 fF per node with a grounded tail.
     - high
     - The sizing takes C, ΔV and the tail capacitor from the joint noise
       and energy case at ff 125 °C first.
     - The noise row, which the schematic misses at ff_hot,
       ``noise::static_case_transient_noise_agrees_with_dot_noise``,
       ``noise::static_case_catches_a_doubled_density`` and
       ``sizing::noise_agrees_with_noise_analysis_at_the_integration_bias``.
   * - 7
     - A static bench read the settling current after a compare phase.
     - medium
     - ``benches/static.sp`` reads an ``.op`` with ``clk`` at 0 and requires a
       Gear transient settled for 1 ms after two compares to agree within
       20 %.
     - ``benches::static_bench_fails_a_transient_more_than_20_percent_above_the_op``
       and the three other static cases, and the static_current row.
   * - 8
     - An offset search reading one pin counted an unresolved cycle as a 0.
     - low
     - ``benches/offset.sp`` reads both pins. One low and the other high is a
       decision, both low fails the sample, and anything else is undecided.
       The sample fails after eight undecided steps.
     - ``offset::steps_through_an_undecided_band_of_seven_steps``,
       ``offset::fails_after_eight_undecided_steps`` and
       ``offset::fails_when_the_pins_never_fall``.
   * - 9
     - A pfet charge-sharing switch has no gate drive with both latch outputs
       low.
     - low
     - MC is an nfet_01v8_lvt with gate ``clkb``.
     - ``comparator::charge_sharing_switch_is_an_nfet_on_clkb``. LVS of the
       comparator waits for its layout.

Second review
-------------

The second review raised four cases by reading the plan. We ran the shortest
simulation for each, on the input stage or the output inverter alone, with
``scripts/review/run.sh``. The sizes in those decks are the architecture's
where it gave them (four 12 × 1 µm input devices, a 24 µm² MOS tail
capacitor, 20 fF on A and B, a minimum output inverter) and our own choice
where it did not. Cases 1 and 2 ran at tt only.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - case
     - finding and what the run showed
     - severity
     - fix
     - test or run that covers it
   * - 1
     - With one tail for both pairs, a pixel on ``vinp`` and the ramp on
       ``vrefp`` crossing at 0.54 V while ``vinn`` and ``vrefn`` sit at
       0.84 V starve M1 and M2. The gain from ``vinn`` came out 97 times the
       gain from ``vinp``, with the opposite sign (``case1_shared_tail.sp``).
       A tail per pair only brought the ratio to 6.3.
     - high
     - The architecture states an input range with both pairs at one common
       mode, and the benches run at its ends.
     - The range_end_trip row at tt, ss_cold and ff_hot, and the printed
       range_end_offset and range_end_noise rows at tt.
   * - 2
     - At the static point M1 carries 1.4 pA with gm of 46 pS, against
       2.1 µA and 48 µS halfway through an integration
       (``case2_noise_bias.sp``), so noise sized at the static point would
       pass any comparator.
     - high
     - ``benches/noise.sp`` sizes its sources from ``.noise`` with the tail,
       the common source, A and B forced to their mid-integration voltages.
     - ``noise::bench_noise_at_tt_is_near_the_hand_formula`` and the noise
       row. The bench's sources sit on M1 to M4 only (doc/noise.md).
   * - 3
     - The minimum output inverter trips at 0.64 V to 0.72 V
       (``case3_output_inverter.sp``), close to the latch level after charge
       sharing.
     - medium
     - The delay bench holds the unselected pin above 80 % of VDD through the
       compare and the following reset, and requires both pins high before
       the next edge.
     - ``benches::delay_bench_holds_the_other_pin_above_80_percent_of_vdd``
       and the delay row.
   * - 4
     - If the latch or the common source keeps charge through a long reset,
       the first decision after idle can run past the compare phase. The
       arithmetic held. No simulation was run.
     - high
     - The delay bench times the first decision after a settled reset, of
       either sign, as a figure of its own.
     - The first_decision row at every corner.

Third review
------------

The third review hunted failures at the limits and mode changes of the
revised plan, on rough decks of the plan's sizes.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 10
     - Noise and energy cannot both hold at ff 125 °C with the measured γ
       (1.49 to 2.03) and the current-weighted gm/ID (13.5 to 16.8).
     - high
     - The sizing ran the joint noise and energy case first and found no
       sizing that holds both.
     - doc/sizing.md (joint case) and doc/attempts.md, the energy and noise
       rows, and ``noise::bench_noise_at_tt_is_near_the_hand_formula``.
   * - 11
     - At the range end a split between the pairs' common modes counts about
       twice, so a 25 mV window moves the trip point by about 50 mV.
     - high
     - The common modes must match within 0.25 mV (finding 21), and a row of
       our own holds the trip point within 1 mV of ``vrefp`` − ``vrefn``.
     - The range_end_trip row at ±0.2 V with the split of either sign.
   * - 12
     - The range-end offset does not close with 12 µm² input devices
       (4.97 mV with the latch's share).
     - medium
     - The range-end offset is a printed row of our own at tt, since the
       input devices are sized for the centre.
     - The range_end_offset row (printed, 40 samples at tt).
   * - 13
     - The static bench's 20 % check failed at ss −40 °C after 100 µs,
       because the common source was still rising.
     - medium
     - The static bench settles for 1 ms with Gear integration and a set
       step, and compares the mean of the last 10 % with the ``.op``.
     - The static_current row at ss_cold and the four static cases of
       ``benches``.
   * - 14
     - No off-nfet series arrangement works in the plan's latch polarity.
     - low
     - None needed. The suggestion was dropped and the latch turned over.
     - The static_current row at ff_hot.

Fourth review
-------------

The fourth review hunted failures in ordinary operation and at mode changes
of the turned-over latch, on a rough schematic of the reviewer's own sizing.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 15
     - The losing side's second stage kept fighting the latch tail after the
       decision, 89 fJ at ff 125 °C.
     - high
     - Cut pfets Mcut1 and Mcut2 in series with M5 and M8, gated by that
       side's first output inverter.
     - ``sizing::energy_agrees_with_the_charge_of_a_transient`` and the
       energy row.
   * - 16
     - t0 + t_latch covered only 0.40 ns to 0.56 ns of a 0.96 ns to 1.56 ns
       delay.
     - medium
     - The sizing models five phases, each against a simulation.
     - ``sizing::each_delay_phase_agrees_with_a_transient``. Its t0 ratio of
       0.69 would not catch a doubling, which doc/sizing.md lists as a miss.
   * - 17
     - Halving the latch tail cost only 6 ps to 72 ps of delay.
     - medium
     - The sizing records the halved tail's cost beside the margin at every
       corner, and a fault that is not caught stays a listed miss.
     - doc/sizing.md (halved tail). The fault itself is not built yet.
   * - 18
     - The first compare after idle made no decision at three corners with a
       96 µm² tail capacitor.
     - medium
     - The common-source arrangement is sized against the first decision at
       ss −40 °C and ss 125 °C.
     - The first_decision row at every corner.
   * - 19
     - The shorted-outputs patch bridged the latch outputs rather than the
       pins.
     - low
     - The patch bridges ``outp`` and ``outn`` on their pin metal.
     - Not built yet (the layout issue).

Fifth review
------------

The fifth review hunted budgets that do not close, on a stand-in deck with
synthetic parasitics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 20
     - The CI budget counted only part of the work.
     - high
     - The range-end offset and noise rows run at tt only, the offset search
       bisects, and each bench's time is booked.
     - doc/ci_budget.md and CI's own time on a clean clone.
   * - 21
     - A 0.5 mV split moves the range-end trip point by up to 1.01 mV.
     - medium
     - The range-end rows run at a 0.25 mV split.
     - The range_end_trip row, whose ``at`` sets the split to ±0.25 mV.
   * - 22
     - The energy split did not close at ff 125 °C with the measured
       coefficients.
     - high
     - The sizing's analysis is the energy row's first recorded attempt. No
       limit changes.
     - doc/sizing.md (joint case), doc/attempts.md and the energy row.
   * - 23
     - The first decision after idle did not start from the highest common
       source.
     - medium
     - The delay bench lowers gmin a decade at a time until the common source
       moves by less than 1 mV, and prints the value and gmin per corner.
     - The first_decision row at every corner, with ``idle_common_v`` and
       ``idle_gmin`` in its log.
   * - 24
     - A missed halved-tail fault could not build below the model bin.
     - medium
     - The latch tail has an even number of fingers, at least two, and the
       patch removes half of them.
     - ``comparator::a_latch_tail_that_cannot_be_halved_is_refused``.

After the reviews
-----------------

One finding came from schematic runs after the five reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 34

   * - #
     - finding and failing case
     - severity
     - fix
     - test or run that covers it
   * - 25
     - Delay figures held only for an ideal clock, ideal inputs and 1 mV
       alternating in sign.
     - high
     - The documents name the drive, the duty and a clock stopped low.
     - None yet (Comparator sizing, Clock and input drive).
