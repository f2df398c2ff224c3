# Comparator noise bench

The noise bench `benches/noise.sp` measures the comparator's input-referred noise by the architecture's noise method. It sizes white-noise current sources on the four input devices from a `.noise` run at the bias of the middle of the integration, runs a few hundred compares at six small inputs under those sources, and counts how often each pin falls. `column scurve`, the bench's `post`, fits a Gaussian to the counts and prints `noise_uv`. The bench runs on the schematic, since it reads devices by name (`@m.xdut.xm1_1...`) and the per-device vectors of `.noise`, which signoff renumbers on an extracted netlist.

## The bench

One ngspice process does the whole run.

1. A transient of four cycles at the S-curve's centre gives the clk edge and the moment the latch tail enable crosses VDD/2 in the last compare, and the voltages of A, B, the common source and the tail capacitor halfway between them.
2. Noiseless 1 mΩ resistors force those four nodes to those voltages with clk held high. They stay at 1e15 Ω in every transient.
3. Two `.noise` runs, one with the output at the current of A's forcing source and one at B's, give the white floor of each input finger's drain-current density (the least value from 100 MHz to 10 GHz). With the common source forced, each device's whole drain noise reaches its node's forcing source.
4. The finger count is the node's density over one finger pair's. All four input devices share one finger size and count, so the count must come out a whole number at A and at B within 1 %, or the bench writes no counts.
5. Each device gets one source between its drain node and the common source, `trrandom(2 step 0 rms 0)` with rms = √(S/(2·step)) and S the finger density times the count. `alterparam` and `reset` set the rms, which also reopens the forcing and restores the clock.
6. One transient per level runs 83 compares, and both pins are read at the end of each period, one edge time before clk falls. The first two compares after the op are not counted.

The reset of step 5 keeps the run's mismatch, as signoff states, and trrandom follows the run's seed, so a run repeats exactly.

| parameter | value | meaning |
|---|---|---|
| `step` | 40 ps | hold time of each Gaussian sample |
| `compares` | 83 | compares per level, 498 in all |
| `discard` | 2 | compares after each op that are not counted |
| `spread` | 0.75 | level spacing over the hand formula's σ |
| `vref_diff`, `split` | 0, 0 | defaults that the range-end row overrides |

The levels sit at ±0.5, ±1.5 and ±2.5 spacings about `vref_diff`, and the spacing is 0.75 times the hand formula's σ of the same run. A fixed spacing of 0.4 mV left only one level inside the transition at ss_cold at the range end, where the fit could not converge. The signal pair is vinp, vinn = vcm + split/2 ± (vref_diff + vin)/2 and the reference pair vrefp, vrefn = vcm − split/2 ± vref_diff/2.

The 40 ps step is a compromise with run time. Every sample change is a breakpoint, after which ngspice takes about four steps, so the cost of a compare grows as the step shrinks. At 10 ps a compare took about 1.2 s and 1,000 of them would have taken 20 minutes. At 40 ps the integration from the kicked peak of A to the tail enable holds 5.4 samples at ff_hot and 10.8 at ss_cold. A window of held samples that is not aligned with them loses about step/(3·window) of its variance, which is 6 % at ff_hot.

### Which devices carry sources

Only M1 to M4 carry sources. The input tail switch, the tail capacitor and its reset feed the common source, which A and B share, so their noise is common to both sides. The precharge pfets and the equalizer are off while clk is high, and CA and CB carry no channel current. The second stage, the latch, the latch tail and its enable act only after the integration, while their bias changes within tens of picoseconds. A `.noise` run at the mid-integration bias finds the latch tail off and the second stage barely on, so it cannot size their sources, and a source of constant rms across a device that is off would inject noise that the device does not make. The bench's figure is therefore the input stage's share only. The sizing estimated the latch's share at about 1.3 mV without a simulation, so the comparator's whole noise is likely well above the bench's figure.

## Counts and fit

The bench writes `noise_counts.txt` in its run folder, one line per level, and closes it with `complete N` after the last level. It empties the file before anything else, so a run that fails early leaves no counts from an earlier run.

| field | meaning |
|---|---|
| `vin_v` | input about `vref_diff`, in volts |
| `outn_fell` | compares where outn fell and outp stayed high |
| `outp_fell` | compares where outp fell and outn stayed high |
| `undecided` | compares where both pins stayed high or both fell |

`column scurve` reads `$SIGNOFF_DIR/noise_counts.txt`, or the file given with `--counts`, and fits P(outn falls) = Φ((vin − μ)/σ) by maximum likelihood (`src/measure/scurve.rs`). It prints `noise_uv` (σ) and `trip_uv` (μ) with their standard errors. It exits non-zero and prints no figure when the file is missing, garbled or unfinished, when more than 1 % of the compares are undecided, when the lowest level does not give outn less than half the time or the highest more than half the time, when the fit does not converge, or when the standard error of σ exceeds half of σ.

## Results on the schematic

Each figure below comes from `signoff sim -j 1 --out build/noise_runs/CORNER signoff/comparator.toml noise --schematic --corner CORNER` on the schematic of commit 6a59d8b of the deck, with the fit of commit 67341c1. The formula column is the deck's own `formula_uv`, and the last column is the input pair's gm at the forced bias over its mean from the edge to the enable.

| corner | noise_uv | standard error (µV) | trip_uv | formula (µV) | gm at the bias over its mean |
|---|---|---|---|---|---|
| tt | 378.3 | 27.8 | −9.1 | 366.1 | 1.19 |
| ss_cold | 149.9 | 13.0 | −90.0 | 268.9 | 1.11 |
| ss_hot | 345.9 | 26.8 | −103.2 | 477.3 | 1.22 |
| ff_cold | 314.8 | 23.2 | −11.3 | 299.8 | 1.19 |
| ff_hot | 669.0 | 52.3 | −13.5 | 513.8 | 1.27 |

The row holds at four corners and misses at ff_hot, on the input stage's noise alone. The range-end row at tt read 424.7 µV at `vref_diff` = +0.2 V (trip −448.2 µV) and 447.8 µV at −0.2 V (trip +341.9 µV). The bench and the formula agree within 5 % at tt and ff_cold. At ss_cold and ss_hot the bench reads 0.56 and 0.72 times the formula, and at ff_hot 1.30 times, which the gm ratio of the last column does not explain. We have not found the cause.

Each ngspice run took 157 s to 206 s on this machine while other work shared it, and `signoff sim` runs three of them at each corner given with `--corner`, the row's and the range-end row's two. At ss_cold, where the range-end row does not run in sign-off, the fit at `vref_diff` = +0.2 V failed. The trip point lay 1.7 spacings below zero there, σ was about half the formula's, and only one level fell inside the transition.

## Checks

`tests/noise.rs` holds the checks that the issue asks for. The unit tests of the fit are in `src/measure/scurve.rs`.

| test | what it shows |
|---|---|
| `static_case_transient_noise_agrees_with_dot_noise` | one input finger at tt's mid-integration bias drives 10 kΩ and 30 fF, and the transient rms with the trrandom source matches `.noise` integrated from 1/span to 1/(2·step) within 15 % |
| `static_case_catches_a_doubled_density` | the same with a patch that doubles the density falls outside those 15 % |
| `trnoise_and_trrandom_of_one_density_give_one_spectrum` | both sources of one density give the expected power through filters of 0.2 ns and 2 ns, and each other's, within 32 % in power |
| `two_runs_with_one_seed_give_the_same_counts` | two short runs with seed 1 write the same counts, and seed 2 writes others |
| `bench_noise_at_tt_is_near_the_hand_formula` | the bench at tt lies within a factor of 1.5 of √(16kTγ/((gm/ID)·C·ΔV)) |
| `scurve_command_...` | `column scurve` prints both figures from a good file and fails on a missing, garbled, unfinished, undecided-heavy or unbracketed one |

trnoise ignores the seed in this ngspice, so the trnoise half of the source test draws anew at each run. Its band is over four standard errors of the slow filter's power.
