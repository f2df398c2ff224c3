# Comparator sizing

The comparator is the double-tail dynamic comparator with the latch turned over, as the architecture's Operation section describes it. `column size comparator` sizes it from the kit's coefficients and writes the chosen sizing to `params/comparator.toml`, from which `make` writes the schematic `build/spice/comparator.spice`. On paper and in a schematic simulation with an ideal clock and ideal inputs, the chosen sizing holds the delay row for 1 mV decisions alternating in sign, the first decision after idle, and the static-current row with the clock stopped low, at every corner. It misses the delay row at the slow corners when a 1 mV decision follows a large one of the other sign. With some real drivers on `clk` it misses the delay row at ss_hot and the first decision at both slow corners (see Clock and input drive). It misses offset, noise and energy, and no candidate of the search holds any of those three at every corner. Each is recorded as its first attempt in doc/attempts.md.

Every estimate below comes from `column size comparator` on the committed coefficient table (`scripts/coefficients/coefficients.txt`). Every simulated figure comes from `scripts/sizing/corners.sh build/spice/comparator.spice`, which runs the decks in `scripts/sizing` at the five locked corners, with 20 fixed mismatch seeds (1 to 20) per corner for offset. Both were run on the chosen sizing of this commit.

## The design

Beyond the architecture's device table, the schematic has three additions, each found necessary in a schematic design study that ran the decks of `scripts/sizing` on hand netlists.

| device | function | why |
|---|---|---|
| Mlatch_eq | pfet between `latchp` and `latchn`, gate on `release` | The reset left the outputs up to 9 mV apart at ss_cold, which flipped alternate decisions. Held on until after the tail fires, it also took the trip shift per mV of the latch pair's threshold difference from 5.2 mV to between 1.05 mV and 2.6 mV in the design study. |
| Mhold1, Mhold2, Mrelease1, Mrelease2 | two inverters after `enable` that make `release` | They delay the equalizer's release past the tail's turn-on. The second inverter's pfet is sourced from `clk`, so only Mhold2 rests off across the supply. |
| CA, CB | nfet MOS capacitors on A and B | They raise the node capacitance for the noise row. The search chose one 4 x 0.835 um finger each (25 fF). |

The latch equalizer and the release inverters also make the decision right at +/-100 mV. Without them, the first decision after idle at ss_cold picked the wrong pin, because the fast side's A kicked its feed node down through M5. With them, the chosen sizing decided right at +/-100 mV at every corner, in steady state and after idle, in runs of the design study's large-input copies of the delay and idle decks. Those runs checked the 100 mV decisions alone. A 1 mV decision that follows one of 0.1 V the other way picks the wrong pin at ss_hot, as the next section says.

The chosen sizing is in `params/comparator.toml`. Both devices of a pair share one entry, and every finger is a device line of its own.

| group | devices | W (um) | L (um) | fingers |
|---|---|---|---|---|
| input | M1, M2, M3, M4 | 3 | 0.5 | 8 |
| tail_switch | Mtail1 | 2 | 0.25 | 8 |
| tail_capacitor | Ctail | 4 | 4 | 8 |
| tail_reset | Mreset | 1 | 0.15 | 4 |
| precharge | MA, MB | 1 | 0.35 | 2 |
| equalizer | Meq | 0.84 | 0.35 | 1 |
| node_capacitor | CA, CB | 4 | 0.835 | 1 |
| second_stage | M5, M8 | 2 | 0.5 | 4 |
| cut | Mcut1, Mcut2 | 2 | 0.35 | 3 |
| latch_nfet | M6, M7 | 3 | 0.35 | 2 |
| latch_pfet | M9, M10 | 0.84 | 0.35 | 1 |
| latch_reset | MR1, MR2 | 0.42 | 0.35 | 1 |
| charge_share | MC | 0.42 | 0.15 | 1 |
| latch_equalizer | Mlatch_eq | 1 | 0.35 | 2 |
| latch_tail | Mtail2 | 5 | 0.25 | 2 |
| enable_pullup | Menable1, Menable2 | 0.84 | 0.35 | 10 |
| enable_reset | Menable3 | 0.42 | 0.15 | 1 |
| clock inverter | Mclock1, Mclock2 | 0.84, 0.42 | 0.35, 0.15 | 1 |
| first output inverters | Mfirst1 to Mfirst4 | 0.84, 0.42 | 0.35, 0.15 | 4, 1 |
| output inverters | Mout1 to Mout4 | 1, 1 | 0.35, 0.15 | 1 |
| release inverters | Mhold1, Mhold2, Mrelease1, Mrelease2 | 0.84, 0.84, 0.84, 0.42 | 0.35, 0.15, 0.35, 0.15 | 1, 1, 2, 1 |

## The joint noise and energy case

We ran this case first. For every input stage of the coefficient table at ff_hot, the sizing takes the input stage's noise, σ² = 16kTγ / ((gm/ID)·C·ΔV), with γ and the current-weighted gm/ID from the stage's own transient rows and with C and ΔV over the integration up to the enable, and the charge that the stage alone draws from vdd and `clk`. The floor is the least energy that any node capacitance reaches 400 µV with, E = 32kTγ·VDD / ((gm/ID)·σ²), at that stage's γ and gm/ID.

| input W x fingers / L (um) | Ctail (um²) | Cnode (fF) | tail switch (um) | γ | gm/ID (1/V) | C_A (fF) | ΔV (V) | noise (µV) | energy (fJ) | floor (fJ) |
|---|---|---|---|---|---|---|---|---|---|---|
| 3 x 8 / 0.25 | 128 | 0 | 8 / 0.25 | 1.67 | 14.3 | 65.1 | 0.991 | 399 | 225.0 | 154.1 |
| 3 x 8 / 0.25 | 96 | 0 | 12 / 0.25 | 1.71 | 13.7 | 69.3 | 1.017 | 395 | 226.1 | 165.1 |
| 3 x 8 / 0.25 | 64 | 25 | 8 / 0.25 | 1.67 | 14.6 | 94.6 | 0.668 | 399 | 227.3 | 150.9 |
| 3 x 4 / 0.5 | 64 | 0 | 8 / 0.25 | 1.87 | 10.5 | 55.5 | 0.961 | 542 | 171.3 | 235.5 |

The least energy with which an input stage of the table reaches 400 µV is 225 fJ, more than the specification's 150 fJ for the whole comparator. The lowest floor of any stage in the table is 148 fJ, at γ = 1.65 and gm/ID = 14.7, which leaves about 2 fJ for the second stage, the latch, the output stage and the clock. Noise and energy therefore cannot both hold at ff_hot with the kit's coefficients, and the energy row stays open with this analysis as its first attempt. The stages that reach 400 µV have input devices of 6 µm², which the offset budget does not allow.

## Estimates against the schematic

Each cell gives the estimate, then the simulated figure. The noise estimate here is the input stage's share only, since `noise.sp` measures the integrating stage. The estimate with the latch's share added is 1030, 971, 1195, 684 and 1395 µV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and no simulation of that share was run in this issue. The offset simulation is the sigma of 20 samples.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| delay (ns) | 1.5 | 0.946 / 0.982 | 1.089 / 1.126 | 1.278 / 1.314 | 0.725 / 0.756 | 0.969 / 0.898 |
| first decision after idle (ns) | 1.5 | 0.997 / 1.105 | 1.199 / 1.478 | 1.343 / 1.409 | 0.761 / 0.848 | 1.002 / 0.950 |
| static current (nA) | 10 | 0.036 / 0.174 | 0.017 / 0.151 | 1.33 / 4.03 | 0.018 / 0.153 | 6.52 / 8.48 |
| energy (fJ) | 150 | 618 / 698 | 516 / 584 | 642 / 751 | 605 / 671 | 670 / 861 |
| noise, input stage (µV) | 400 | 345 / 367 | 279 / 269 | 428 / 477 | 287 / 300 | 405 / 515 |
| offset σ (mV) | 5 | 9.2 / 11.5 | 9.5 / 6.9 | 9.1 / 13.4 | 7.2 / 11.1 | 10.8 / 27.2 |

With the ideal clock and inputs of these decks and 1 mV decisions alternating in sign, the delay row holds with 0.19 ns to spare at ss_hot, and the first decision after idle with 22 ps at ss_cold. Static current holds with 1.5 nA at ff_hot. Energy misses at every corner, by a factor of 3.9 to 5.7. Noise misses at ss_hot and ff_hot on the input stage alone. Offset misses at every corner, and at ff_hot the sigma of 27 mV comes mostly from the kit's 0.35 µm pfets, whose threshold is near 0 V there.

The estimates of static current leave out the junctions and the common source's recharge, which is why they read low at the cold corners. They hold the ratio within the sizing tests' factor of 1.5 at ff_hot, where the row binds.

## Clock and input drive

The delay figures above hold only for the drive of the decks, an ideal clock pulse of 50 % duty and an ideal source on each input. We ran decks built like the delay deck outside signoff, with other drive and input sequences, and the schematic fails in each case below. Each delay is timed from the `clk` pin.

- **A large decision before a small one.** With the sequence +0.1 V, −1 mV, −0.1 V, +1 mV repeated, every 1 mV decision at ss_hot picks the wrong pin, and so does every one after ±0.2 V. At ss_cold the 1 mV decisions are right after ±0.1 V, and after ±0.2 V they are wrong from the second cycle of the sequence on. tt, ff_cold and ff_hot decide right. The 2 ns reset does not finish at the slow corners. At the rising edge A and B and the latch outputs still lean towards the previous decision by more than the 1 mV input can turn.
- **A real clock driver.** `clk` is also a supply. It sources the enable pull-ups Menable1 and Menable2, the first output inverters Mfirst1 and Mfirst3 and the release inverter Mrelease1, so the resistance and edge of the driver enter the delay. We drove `clk` from inverters of lvt devices, each with a pfet of L 0.35 µm and an nfet of L 0.15 µm and 0.65 times the pfet's width, and name them below by the pfet's width. The delay at ss_hot exceeds the limit from the 8 µm inverter. The first decision after idle exceeds the limit at ss_cold with 200 Ω behind the ideal pulse, with 500 Ω in series with each input, and from the 32 µm, 16 µm and 8 µm inverters. At ss_hot it exceeds the limit from the 16 µm and 8 µm inverters.
- **A clock stopped high.** The block then draws far more than the static-current row allows at tt, ss_hot and ff_hot, the three corners we ran. After a long stop with `clk` high and the other sign held through it, the next 1 mV decision from the 8 µm inverter, with 1 kΩ in series with each input, picks the wrong pin at ss_cold, and at ss_hot no pin falls within the compare phase.
- **Duty cycle.** With `clk` high for 60 % of the period, which leaves 1.6 ns of reset, 1 mV decisions alternating in sign fail at ss_cold and ss_hot even from the ideal clock. With 40 % high, from the 8 µm inverter with 1 kΩ on each input, no decision at ss_hot finishes within the compare phase.

The comparator's figures are therefore given for a 50 % duty and a clock stopped low. No bench of signoff runs these cases yet, and the delay and first-decision rows stay open on them.

## Delay phases

The delay runs in five phases, each timed from `clk` rising through VDD/2: A falls from its kicked peak to VDD − |Vtp|, the enable rises to VDD/2, both latch outputs fall by |Vtp| with the net current I_TAIL2 − I_M5 − I_M8 (t0 of equation 4.10 of the thesis), they regenerate after equation 4.9 with the second stage as a load and the equalizer's release, and the output stage drives the pin. The estimate also gives equation 4.10 in the thesis's own form, t0 = 2·C_L·(VDD − |Vthp|) / I_TAIL2 plus the thesis's t_latch, which covers only the latch and comes out at 0.26 ns to 0.47 ns.

| phase (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| fall | 0.173 / 0.178 | 0.252 / 0.314 | 0.190 / 0.189 | 0.144 / 0.151 | 0.110 / 0.101 |
| enable | 0.180 / 0.161 | 0.160 / 0.171 | 0.260 / 0.224 | 0.140 / 0.121 | 0.230 / 0.163 |
| t0 | 0.063 / 0.091 | 0.090 / 0.361 | 0.071 / 0.088 | 0.048 / 0.076 | 0.035 / 0.010 |
| regeneration | 0.301 / 0.349 | 0.251 / 0.022 | 0.467 / 0.570 | 0.216 / 0.250 | 0.434 / 0.508 |
| output stage | 0.228 / 0.203 | 0.336 / 0.258 | 0.290 / 0.243 | 0.177 / 0.158 | 0.160 / 0.116 |

At ss_cold |Vtp| of the latch pfets is 0.54 V, so VDD − |Vtp| lies next to VDD/2 and the simulation's boundary between t0 and regeneration moves into the regeneration. Their sum agrees within 13 %.

## Halved latch tail

The halved-tail fault removes one of Mtail2's two fingers. `corners.sh` runs the delay deck on such a copy of the schematic.

| corner | delay (ns) | halved (ns) | cost (ps) | margin to 1.5 ns (ps) |
|---|---|---|---|---|
| tt | 0.982 | 1.015 | 33 | 518 |
| ss_cold | 1.126 | 1.120 | −6 | 374 |
| ss_hot | 1.314 | 1.376 | 62 | 186 |
| ff_cold | 0.756 | 0.774 | 19 | 744 |
| ff_hot | 0.898 | 0.986 | 88 | 602 |

The cost is below the margin at every corner, so the fault cannot fail the delay row with this sizing. The architecture's Faults section foresees this, and the design is not made weaker to catch it.

## The thesis's polarity

For the thesis's latch polarity the sizing takes a pfet latch tail on `clkb`, which rests off with the supply across it. With the chosen sizing's other leakage at ff_hot, the static row leaves room for one 0.42 x 1 µm pfet in a stack of two, which leaks 3.00 nA at ff_hot and carries 2.32 µA at ss_cold. There t0 alone is 12.1 ns, so that polarity misses the delay row.

## How the estimates are made

The sizing reads every coefficient from the table: thresholds, the gate and drain capacitance, drain current, gm and gds along the gate bias, off and on currents per geometry, mismatch, and the input stage's transient rows (fall time, kicked peak, mean tail current, current-weighted gm/ID and γ, node capacitance, gain and the falling node up to 0.6 ns after the fall, charge from vdd and `clk`). Finger widths between the table's grid are interpolated per micrometre of width. Energy is booked part by part from charge. Leakage sums the devices that rest off across the supply in reset. Offset takes the input pairs at √2 times a pair's mismatch and every later pair as the current it adds against M5 and M8's difference current, over the first stage's gain when the latch starts to regenerate.

The sizing tests (`tests/sizing.rs`) compare each estimate with a simulation of the chosen sizing at tt (leakage at ff_hot, offset over seeds 1 to 20) and require the two within a factor of 1.5. In the run of this commit the ratios of estimate to simulation were 0.97 for the fall, 1.12 for the enable, 0.69 for t0, 0.86 for regeneration, 1.13 for the output stage, 0.96 for the whole delay, 0.89 for energy, 0.94 for noise, 0.77 for leakage and 0.80 for offset. A ratio between 0.75 and 1.33 lets that factor catch both a halving and a doubling of an estimate. Every comparison but t0 lies there. The t0 estimate reads 0.69 of the simulation, so a doubling of it would still pass.
