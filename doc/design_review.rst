Design review of the comparator
===============================

Both reviews of the comparator came before any of it was built, so that each
fault found on paper turns into a rule for the circuit or its benches and a
test or run that shows the rule holds. This table collects both reviews of the
comparator's architecture ("Column readout IP on SKY130: architecture") and
what we have done about each finding. The comparator, its sizing and its benches are not
built yet, so most rules wait on the pending list (``signoff/pending``) under
the specification row they belong to.

First review
------------

The first review ("Design review of the comparator plan") worked each case on
the kit's models before any design work. Its fixes were taken into the
architecture. The runs that cover them come with the sizing and the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - finding
     - severity
     - rule we keep
     - test or run that covers it
   * - 1
     - The delay bench timed the rising pin, which is the next reset.
     - high
     - Time ``clk`` rising to the falling pin, check that the right pin fell
       and the other stayed high, and print no figure otherwise.
     - Not built yet: the delay bench and its wrong-pin case, and the
       halved-tail fault.
   * - 2
     - The static budget did not close at ff 125 °C.
     - high
     - Split 5, 1, 1 and 2 nA with 1 nA spare, size the latch tail from
       leakage first and keep input-tail devices at L of 0.5 µm or more.
     - Not built yet: the static row at ff_hot and the sizing code's leakage
       estimate against a simulation.
   * - 3
     - A deleted guard ring cannot fail LVS, since the other rings still tie
       the substrate to vss.
     - high
     - A ring check of our own on the GDS, run as a fault with ``command``
       and ``says``.
     - Not built yet: the ring check and the deleted-ring fault.
   * - 4
     - The energy bench could lose the clock energy, whose net charge over
       whole cycles is near zero.
     - medium
     - Count only the charge that flows into ``clk``.
     - Not built yet: the energy bench with a known capacitor on ``clk``.
   * - 5
     - A grounded input tail spends 207 fJ to 240 fJ on the input stage alone.
     - high
     - A dynamic-bias input tail on a MOS capacitor, reset in reset.
     - Not built yet: the energy row at all corners and the sizing code's
       energy estimate against a simulation.
   * - 6
     - The noise row does not close at 20 fF per node with a grounded tail.
     - high
     - Size C, ΔV and the tail capacitor from the noise row at ff 125 °C
       first.
     - Not built yet: the noise row, the trnoise check and the sizing code's
       noise estimate.
   * - 7
     - A static bench read settling current after a compare phase.
     - medium
     - Read an ``.op`` with ``clk`` at 0 and check it against a transient
       settled for 100 µs, within 20 %.
     - Not built yet: the static bench.
   * - 8
     - An offset search reading one pin counted an unresolved cycle as a 0.
     - low
     - Read both pins, treat both high as undecided and fail the sample after
       eight undecided steps.
     - ``benches/offset.sp`` reads both pins of every compare, and
       ``tests/offset.rs`` runs it on stand-in comparators: an undecided band
       of seven steps passes, one of eight fails, and pins that never fall or
       both fall print no figure.
   * - 9
     - A pfet charge-sharing switch has no gate drive with both latch outputs
       low.
     - low
     - MC is an nfet_01v8_lvt with gate ``clkb``.
     - Not built yet: LVS of the comparator.

Second review
-------------

The second review raised four cases by reading the architecture and the
specification. We ran the shortest simulation that shows each one, on the
input stage or the output inverter alone, with ``scripts/review/run.sh``
(ngspice with the kit's models). The sizes in those decks are the
architecture's where it gives them (four 12 × 1 µm input devices, a 24 µm²
MOS tail capacitor, 20 fF on A and B, the output inverter at minimum size) and
our own choice where it does not (a 4/0.5 tail switch, a 1/0.5 reset device
and 1/0.35 precharge pfets). Cases 1 and 2 ran at tt 27 °C only.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - #
     - case and what the run showed
     - severity
     - rule we keep
     - status
   * - 1
     - With one tail for both pairs, a pixel on ``vinp`` and the ramp on
       ``vrefp`` crossing at 0.54 V while ``vinn`` and ``vrefn`` sit at
       0.84 V starve M1 and M2. In ``case1_shared_tail.sp`` the tail stays
       between 0.30 V and 0.39 V, M1 and M2 carry 0.004 fC against 15.7 fC in
       M3 and M4, and the gain from ``vinn`` is 97 times the gain from
       ``vinp`` (with the opposite sign). The mismatch of M3 and M4 then reads
       about a hundred times larger at ``vinp``. A tail and capacitor per pair
       brings the ratio down to 6.3, which still multiplies a 2.2 mV mismatch
       to about 14 mV, so the suggested fix alone is not enough.
     - high
     - The input range is stated, and polarity, offset and noise are checked
       at its ends with ``vrefp`` apart from ``vrefn``. The input stage must
       keep both pairs integrating over that range.
     - Open. Listed under the offset and noise rows. The sizing issue must
       choose the input-stage structure with this case as a condition.
   * - 2
     - At the static point with ``clk`` high the tail capacitor is charged and
       M1 carries 1.4 pA, with gm of 46 pS. At the midpoint of a real
       integration it carries 2.1 µA with gm of 48 µS, a million times more
       (``case2_noise_bias.sp``). trnoise sized at the static point would be
       far too small and the S-curve would pass any noise.
     - high
     - Size trnoise from gm at tail, A and B voltages taken from the
       integration, and compare the bench once with the integrating-stage
       noise equation.
     - Not built yet. Listed under the noise row.
   * - 3
     - At the start of reset the charge-sharing switch leaves both latch
       nodes near VDD/2, which the review feared would trip an output
       inverter. The minimum output inverter switches at 0.64 V to 0.72 V over
       the five corners (``case3_output_inverter.sp``), so 0.6 V does not trip
       it. The margin is small, though: at ff 125 °C with a 0.42 µm pfet the
       threshold is 43 mV above 0.6 V and the pin already sags to 0.97 V.
     - medium
     - The delay bench holds the unselected pin high through the whole
       following reset and requires both pins high before the next ``clk``
       edge, at every corner.
     - Wrong at 0.6 V for the minimum inverter, but the latch level after
       charge sharing is not known until the latch exists. The bench rule is
       listed under the delay row.
   * - 4
     - If the latch nodes keep 0.3 V through reset, the first decision after
       an idle period starts from ground and takes 2 × 6 fF × 0.3 V / 6.5 µA
       = 0.55 ns longer, which can push a 1.5 ns decision past the 2 ns
       compare phase. The arithmetic holds. No simulation was run.
     - high
     - The delay bench also times the first decision after a fully settled
       reset, following an opposite decision, and reports the worse delay.
     - Not built yet. Listed under the delay row.

A further weakness showed up while running case 1. The architecture resets the
tail capacitor in reset but not the input common source, which floats up
through the input devices while ``clk`` is low: to 0.39 V in steady state at
250 MHz and to 0.73 V after a long idle. In the first compare after the idle
point, A rose to 1.33 V from clock and channel-charge injection and the gain
from ``vinp`` fell to 0.18 against 2.81 in steady state. The deck has no latch,
so whether that first decision is lost is not shown. The first-decision rule of
case 4 covers it once the comparator exists, and the sizing issue must decide
how the common source is held in reset.
