# Attempts at the comparator's open rows

Each entry records one attempt at a row of the specification that the design does not yet hold: what was changed, why, the figures per corner before and after, and the run. The rows stay printed as unmet in `signoff/pending` with their best figures, and no limit changes.

## Energy

### Attempt 1: the sizing's joint noise and energy case

The sizing ran the joint noise and energy case at ff_hot before any other row (doc/sizing.md, the joint noise and energy case). With the kit's coefficients from `scripts/coefficients/coefficients.txt`, no input stage of the table reaches the noise row's 400 µV for less than 225 fJ, and the lowest floor E = 32kTγ·VDD / ((gm/ID)·σ²) of any stage is 148 fJ, at γ = 1.65 and gm/ID = 14.7. The specification allows 150 fJ for the whole comparator, so about 2 fJ would remain for the second stage, the latch, the output stage and the clock, which take 300 fJ to 390 fJ in the estimate of the chosen sizing. The energy row cannot hold at ff_hot together with the noise row in this architecture.

We therefore sized for the other rows and did not trade noise or delay for energy. The best figures are those of the chosen sizing, from `scripts/sizing/corners.sh build/spice/comparator.spice`.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| energy (fJ) | 698 | 584 | 751 | 671 | 861 |

The schematic design study's first sketch, with a 2 µm input tail switch and no latch equalizer, drew 297 fJ at tt and 363 fJ at ff_hot, but it decided wrongly at the slow corners and its offset had no trip point for five of eight seeds. The energy grew with the tail switch and capacitor that the first decision after idle at ss_cold needs, with the ten enable pull-ups and the larger second stage that the offset needs, and with the node capacitors that the noise needs.

## Offset

### Attempt 1: the held latch equalizer and a sensitivity analysis

The design study measured, with a source in series with each device's gate, the trip shift per mV of each pair's threshold difference at tt. In the first sketch the latch nfets M6 and M7 moved the trip point 5.16 mV per mV, so with their σ(ΔVth) of 19.9 mV they alone gave about 103 mV of offset against 3.16 mV from the input pairs. When the latch tail fires, M6 and M7 have both gates at VDD and split the tail current at once, while M5 and M8 carry no input information until the outputs have fallen.

A pfet equalizer across the latch outputs, held on by two inverters after the enable, brought the shift to 1.05 mV per mV, with M6 and M7 enlarged to 2 x 3 / 0.5 µm. That sizing reached σ = 6.17 mV over 20 seeds at tt, but its delay was 1.50 ns at tt and it missed the delay row at the slow corners. Even with an ideal switch shorting the outputs, the shift did not go below about 0.9 mV per mV, because A − B falls from about 6 mV per mV of input to 2 to 3 as A and B run down to the common source before the latch fires. Holding the latch pair's share to 1.5 mV at that shift needs about 26 µm² per device, which breaks the delay row.

The chosen sizing keeps the delay row for an ideal clock and ideal inputs with 1 mV alternating in sign, and gives, from `scripts/sizing/corners.sh build/spice/comparator.spice` with seeds 1 to 20 at each corner:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| offset σ (mV) | 11.5 | 6.9 | 13.4 | 11.1 | 27.2 |

## Noise

### Attempt 1: node capacitors on A and B

The noise row is estimated from `noise.sp`, which measures the integrating stage's factors on the schematic (γ by `.noise` at the mid-integration bias, gm/ID, C and ΔV from the transient). The first sketch gave 576 µV at ff_hot. Node capacitors of 50 fF on A and B, in the design study, took ff_hot only to 496 µV, because A's kicked peak fell while the enable still fired at the same level of A, so ΔV shrank as C grew. They also pushed the first decision after idle to 1.92 ns at ss_cold. The search chose 25 fF, which keeps the first decision after idle within the delay row.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| noise of the input stage (µV) | 367 | 269 | 477 | 300 | 515 |

The latch's share is estimated at 970 µV at tt and 1335 µV at ff_hot, for the same reason as its offset share. It has not been simulated, since the S-curve bench belongs to the benches issue.
