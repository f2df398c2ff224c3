# Coefficient table

The sizing code takes every device and input-stage coefficient from `coefficients.txt`, which three ngspice decks in this folder write from the kit's models at the five locked corners. The table is generated and is never edited by hand.

| deck | runs | measures |
|---|---|---|
| `device.sp` | one per corner | `.op`, `.ac` and `.noise` of one finger of every grid geometry of nfet_01v8_lvt and pfet_01v8_lvt |
| `mismatch.sp` | one per corner, from the `_mm` sections | threshold and current mismatch of pairs of equal devices, 100 fixed seeds |
| `stage.sp` | one per corner and input length | the comparator's input stage over a ten-cycle transient integration |

## Regenerating

```
make -C scripts/coefficients -j3
```

The default target rebuilds `coefficients.txt`. Each run gets a folder of its own under `build/coefficients/`, holding the deck with its corner written in, the log and the rows it printed. Every ngspice uses one thread. A clean regeneration runs 25 jobs and took 13 minutes 41 seconds at `-j3` on a machine shared with other runs, or 38 CPU-minutes, of which the stage runs took 36. A run that prints no rows stops the build, and so does a row that is not five fields ending in a number.

## Table

Each line is `corner part conditions quantity value`, with values in SI units and six significant digits. The header lists how each quantity is taken, and the notes below give the reasons.

| quantity | part | conditions |
|---|---|---|
| `vth` | device | vgs = vds = 0.6 V, the model's own threshold at that bias |
| `id`, `gm`, `gds`, `cgg`, `sid`, `gamma` | device | vds = 0.6 V, vgs from 0.2 V to 0.8 V in 50 mV steps |
| `cdd` | device | vgs = 0, vds = 0.6 V |
| `cgg` | device | also at vgs = 1.2 V, vds = 0 and at vgs = vds = 0 |
| `ioff` | device | vgs = 0, vds = 1.2 V, single and `stack=2` |
| `ion` | device | vgs = vds = 1.2 V |
| `sigma_dvth`, `sigma_did` | device | vds = 0.6 V at vgs = 0.6 V and 0.5 V, `samples=100` |
| `vtp`, `t_fall`, `fell`, `a_peak`, `i_tail`, `gm_id`, `gamma`, `c_node`, `gain`, `common_edge`, `common_end`, `q_vdd`, `q_clk` | stage | steady state, last two compares |
| `common_idle`, `gmin_idle`, `t_fall_idle`, `fell_idle` | stage | settled reset and the first compare after it |

The nfet grid is w in {0.42, 1, 2, 4, 8} by l in {0.15, 0.25, 0.5, 1} µm and the pfet grid is w in {0.42, 1, 2, 4} by l in {0.35, 0.5, 1} µm, both whole at every corner and in mismatch. The stage grid is the input width and finger count in {2 × 3, 3 × 4, 4 × 4, 4 × 6}, l in {0.15, 0.25, 0.5} µm, `ctail` in {32, 64, 128} µm², `cnode` in {0, 50, 100} fF and `switch` in {2, 8} µm, which is 216 configurations per corner.

## Devices

Each geometry is one finger with 0.285 µm of drain and source diffusion, the outer end that the MOSFET array draws, so that `cdd` and `ioff` carry the junction. The pfet sits with its source and body at 0 V and its gate and drain driven negative, which is the same bias as a source at vdd. Gate and drain capacitance are the imaginary part of the terminal current at 1 MHz. The kit's `@m[cgg]` leaves out the overlap, which is 4 fF of the 45 fF of an 8 × 1 µm nfet at threshold.

`sid` is the lowest drain-current density from 10 MHz to 1 GHz. A single frequency does not serve the whole grid. At 100 MHz the flicker noise of the 0.35 µm pfets still adds 2 % to 6 % at vgs = 0.8 V, and at 1 GHz the thermal noise of the body resistor network couples into the drain of a device in weak inversion and raises its density 1.6 times at tt and more at the cold corners. The minimum lies at 1 GHz in strong inversion and between 10 MHz and 100 MHz in weak inversion.

Mismatch uses the `_mm` sections, where the kit draws a threshold shift for every instance. `setseed` followed by `reset` parses the netlist again and draws anew, so one process runs all 100 seeds. The kit varies only the threshold, so `sigma_did` follows from `sigma_dvth` and gm/ID. The kit's coefficients are 5.456 mV·µm for the nfet and 10.89 mV·µm for the pfet per device, and our pair figures come out at 0.99 of what they predict on average, with a spread of 7 % from geometry to geometry, which is what 100 samples allow.

## Input stage

The stage is the architecture's input stage built from kit devices with ideal clocks and inputs. M1 (vinp) and M3 (vrefn) pull on `a`, and M2 (vrefp) and M4 (vinn) pull on `b`. The tail switch of L = 0.15 µm has one finger per 2 µm. Ctail is eight fingers 4 µm wide and `ctail`/32 µm long. Mreset is 1/0.15 µm on `clkb`. MA and MB (2/0.35 µm) and Meq (1/0.35 µm) are on `clk`. The gates of M5 and M8 (2/0.35 µm) load the nodes, and `cnode` adds an nfet MOS capacitor to each node, sized at 7.5 fF/µm², the inverted gate of a 4 × 4 µm device at 1 V and tt. Fingers inside an array carry half of a 0.28 µm shared diffusion. M5 and M8 take their sources from a second 1.2 V source, so that `q_vdd` counts only the input stage and its precharge.

All inputs sit at 0.84 V, and vinp − vinn alternates between +1 mV and −1 mV from one compare to the next. The clock runs ten cycles at 250 MHz, and the quantities are read on the ninth compare (+1 mV) and the tenth (−1 mV) and averaged. One netlist holds the 24 configurations of one input length, and `alterparam` with `reset` steps `ctail` inside the run. For one configuration at tt, a maximum step of 20 ps moved `t_fall`, `a_peak`, `gm_id` and `gain` by less than 0.5 % and `i_tail` by 3 % against a 5 ps run.

| quantity | taken as |
|---|---|
| `t_fall` | from `clk` through 0.6 V until the faster of `a` and `b` crosses VDD − `vtp` |
| `a_peak` | highest value of that node after the edge |
| `i_tail` | mean current of the tail switch over the fall |
| `gm_id` | ∫gm dt / ∫id dt of the two input devices on the falling side over the fall |
| `gamma` | `.noise` of one input finger forced to the falling side's drain and common-source voltages, with the body on vss, at three points of the fall, weighted by the current there |
| `c_node` | channel charge of the two devices from the peak to the crossing, divided by the node's fall over that time |
| `gain` | (dAB(+1 mV) − dAB(−1 mV)) / 2 mV with dAB = a − b at the crossing, negative because `a` falls first |
| `q_vdd`, `q_clk` | charge from vdd and charge flowing into the `clk` pin, per cycle over the last two cycles |
| `common_idle`, `gmin_idle` | `.op` with `clk` low, gmin lowered a decade at a time from 1e-12 until no common source of the netlist moves by 1 mV, at most to 1e-20 |
| `t_fall_idle`, `fell_idle` | the first compare from that operating point |

When neither node crosses within the 2 ns compare, `fell` is 0, `t_fall` is 2 ns and the window quantities run to the end of the compare. The whole grid with `cnode` = 200 fF took 54 CPU-minutes, over the 45 that we allow the script. With 200 fF no configuration fell by `vtp` within the compare at tt, ss_cold or ff_cold, so we dropped that column.

## Checks

We held two rows of the table against a separate calculation and one gamma against the architecture's budget figure.

| check | table | separate figure |
|---|---|---|
| gm/ID of nfet_01v8_lvt 4 × 0.5 µm at vgs = 0.45 V, vds = 0.6 V, tt | 12.7056 µS / 0.537884 µA = 23.62 | 23.62 from a separate `.op` of that device |
| `q_vdd` of the stage w = 4, l = 0.5, 4 fingers, `ctail` = 64, `cnode` = 50, `switch` = 2 at tt | 66.2 fC | 48.5 fC from `c_node` (65.9 fF) times the falls of `a` and `b` at the end of the compare (0.370 V and 0.366 V), and about 13.5 fC more for the 71 mV rise of the common source during reset on roughly 190 fF |

The `q_vdd` check ran the stage deck at tt with `ctail` = 64 and read the node voltages at 36 ns and 40 ns. C·ΔV of the two nodes accounts for 73 % of the charge. Adding the common source's recharge through the input devices, which the architecture describes under Energy, brings the hand figure to 62 fC, 6 % under the table. We did not estimate the remaining 4 fC by hand.

The architecture gives γ = 2.03, 1.96, 1.82 and 1.49 for one 12 × 1 µm nfet_01v8_lvt at 45, 24, 11 and 2.2 µA at ff 125 °C. A separate `.noise` of that device at vds = 0.6 V, with the density taken as in `device.sp`, gives 2.01, 1.91, 1.74 and 1.37. The table's 8 × 1 µm rows at ff_hot, interpolated at the same current per µm, give 2.01, 1.91, 1.74 and 1.38. Our figures are 1 % to 8 % lower than the budget, most in weak inversion. Flicker noise does not explain the gap, since at 2.2 µA the density is flat within 0.2 % from 1 MHz to 1 GHz. The architecture does not give the drain voltage of its run, which is the likeliest difference.

## Notes on the kit

- The model reports the pfet's `vth` as a magnitude, positive for a device that is off at vgs = 0. At ff_hot the 0.35 µm pfets read −98 mV to +5 mV, so they conduct with no gate drive. The 2/0.35 µm load reads −34 mV and carries 1 µA at |vgs| = 24 mV. Stage `vtp` is the magnitude of that figure, so `t_fall` at ff_hot ends with the kick, and `c_node` falls back to the whole compare there.
- At ss_cold the common source in reset still moved by more than 1 mV per decade at gmin = 1e-20 in every run, and Newton failed at the lowest gmin steps, where ngspice fell back to its transient operating point. `common_idle` at ss_cold is the value at 1e-20.
- `.noise` writes no spectrum while a `save` list is active, so the stage deck clears the list before its noise runs.
- The pfet pair mismatch at 2 × 0.35 µm is 21.4 mV at tt in our table, against the kit's coefficient of 18.4 mV and the architecture's 10.5 mV from 40 samples.
