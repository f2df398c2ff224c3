# Coefficient table

The sizing code takes every device and input-stage coefficient from `coefficients.txt`, which three ngspice decks in this folder write from the kit's models at the five locked corners. The table is generated and is never edited by hand.

| deck | runs | measures |
|---|---|---|
| `device.sp` | one per corner | `.op`, `.ac` and `.noise` of one finger of every grid geometry of nfet_01v8_lvt and pfet_01v8_lvt |
| `mismatch.sp` | one per corner, from the `_mm` sections | threshold and current mismatch of pairs of equal devices, 100 fixed seeds |
| `stage.sp` | one per corner and input device | the comparator's input stage over a ten-cycle transient integration |

## Regenerating

```
make -C scripts/coefficients -j3
```

The default target rebuilds `coefficients.txt`. Each run gets a folder of its own under `build/coefficients/`, holding the deck with its corner written in, the log and the rows it printed. Every ngspice uses one thread. A clean regeneration runs 25 jobs and took 4 minutes 18 seconds at `-j3` on a machine shared with other runs, or 12 CPU-minutes, of which the stage runs took about 7. A run that prints no rows stops the build, and so does a row that is not five fields ending in a number.

## Table

Each line is `corner part conditions quantity value`, with values in SI units and six significant digits. The header lists how each quantity is taken, and the notes below give the reasons.

| quantity | part | conditions |
|---|---|---|
| `vth` | device | vgs = vds = 0.6 V, the model's own threshold at that bias |
| `id`, `gm`, `gds`, `cgg`, `sid`, `gamma` | device | vds = 0.6 V, vgs from 0.2 V to 0.8 V in 50 mV steps, then to 1.2 V in 100 mV steps |
| `cdd` | device | vgs = 0, vds = 0.6 V |
| `cgg` | device | also at vgs = 1.2 V, vds = 0 and at vgs = vds = 0 |
| `ioff` | device | vgs = 0, vds = 1.2 V, single and `stack=2` |
| `ion` | device | vgs = vds = 1.2 V |
| `sigma_dvth`, `sigma_did` | device | vds = 0.6 V at vgs = 0.6 V and 0.5 V, `samples=100` |
| `vtp`, `t_fall`, `fell`, `a_peak`, `i_tail`, `gm_id`, `gamma`, `c_node`, `gain`, `common_edge`, `common_end`, `q_vdd`, `q_clk` | stage | steady state, last two compares |
| `common_idle`, `gmin_idle`, `t_fall_idle`, `fell_idle` | stage | settled reset and the first compare after it |

The nfet grid is w in {0.42, 1, 2, 4, 8} by l in {0.15, 0.25, 0.35, 0.5, 1} µm and the pfet grid is w in {0.42, 1, 2, 4} by l in {0.35, 0.5, 1} µm, both whole at every corner and in mismatch. The stage grid takes each input device as fingers 3 µm wide, eight of 0.5 µm, four of 0.5 µm or eight of 0.25 µm, with `ctail` in {64, 96, 128} µm², `cnode` in {0, 25, 50, 100} fF and `switch` in {8, 12, 16} µm, which is 108 configurations per corner. Every stage row also carries `switch_l`, the tail switch length of 0.25 µm.

## Devices

Each geometry is one finger with 0.285 µm of drain and source diffusion, the outer end that the MOSFET array draws, so that `cdd` and `ioff` carry the junction. The pfet sits with its source and body at 0 V and its gate and drain driven negative, which is the same bias as a source at vdd. Gate and drain capacitance are the imaginary part of the terminal current at 1 MHz. The kit's `@m[cgg]` leaves out the overlap, which is 4 fF of the 45 fF of an 8 × 1 µm nfet at threshold.

`sid` is the lowest drain-current density from 10 MHz to 1 GHz. A single frequency does not serve the whole grid. At 100 MHz the flicker noise of the 0.35 µm pfets still adds 2 % to 6 % at vgs = 0.8 V, and at 1 GHz the thermal noise of the body resistor network couples into the drain of a device in weak inversion and raises its density 1.6 times at tt and more at the cold corners. The minimum lies at 1 GHz in strong inversion and between 10 MHz and 100 MHz in weak inversion.

Mismatch uses the `_mm` sections, where the kit draws a threshold shift for every instance. `setseed` followed by `reset` parses the netlist again and draws anew, so one process runs all 100 seeds. The kit varies only the threshold, so `sigma_did` follows from `sigma_dvth` and gm/ID. The kit's coefficients are 5.456 mV·µm for the nfet and 10.89 mV·µm for the pfet per device, and our pair figures come out at 0.99 of what they predict on average, with a spread of 7 % from geometry to geometry, which is what 100 samples allow.

## Input stage

The stage is the architecture's input stage built from kit devices with ideal clocks and inputs. M1 (vinp) and M3 (vrefn) pull on `a`, and M2 (vrefp) and M4 (vinn) pull on `b`.

| device | drawn as | connection |
|---|---|---|
| M1, M2, M3, M4 | `fingers` fingers of `w`/`l` | drain on `a` or `b`, source on `common` |
| Mtail1 | `switch`/2 fingers of 2/0.25 µm | gate on `clk`, from `common` to `tailcap` |
| Ctail | `ctail`/16 fingers of 4/4 µm | gate on vdd, source and drain on `tailcap`, body on vss |
| Mreset | 4 fingers of 1/0.15 µm | gate on `clkb`, from `tailcap` to vss |
| MA, MB | 2 fingers of 1/0.35 µm each | gate on `clk`, precharge `a` and `b` |
| Meq | 0.84/0.35 µm | gate on `clk`, from `a` to `b` |
| M5, M8 | 2 fingers of 1/0.35 µm each | gate on `a` or `b`, drain held at 1.0 V |
| tail-enable pull-ups | 0.84/0.35 µm pfet on each side | gate on `a` or `b`, source on `clk`, drain on `enable` |
| enable reset | 0.42/0.15 µm nfet | gate on `clkb`, holds `enable` at 0 V in reset |
| node capacitors | nfet MOS capacitor, `cnode` on each node | gate on `a` or `b`, source, drain and body on vss |

Ctail has its gate on vdd and its channel on `tailcap`, so that the channel stays inverted while `tailcap` rises from 0 V. The node capacitors are sized at 7.5 fF/µm², the inverted gate of a 4 × 4 µm device at 1 V and tt, and drawn on the 5 nm grid. A `cnode` of 25 fF is one finger of 4 × 0.835 µm, 50 fF is one of 4 × 1.665 µm and 100 fF is two of 4 × 1.665 µm. Fingers inside an array carry half of a 0.28 µm shared diffusion, and single devices the 0.285 µm end extension. `vtp` is the threshold magnitude of one finger of the M5 load at vgs = vds = 0.6 V.

M5 and M8 take their sources and bodies from a second 1.2 V source, so that `q_vdd` counts only the input stage and its precharge. The tail-enable pull-ups take their sources from `clk` outside the stage's ammeter, so that `q_clk` counts only the input stage as well. They are there for the load that their gates put on `a` and `b`. The latch tail that `enable` drives in the comparator is left out.

All inputs sit at 0.84 V, and vinp − vinn alternates between +1 mV and −1 mV from one compare to the next. The clock runs ten cycles at 250 MHz, and the quantities are read on the ninth compare (+1 mV) and the tenth (−1 mV) and averaged. One netlist holds the 12 configurations of one input device, and `alterparam` with `reset` steps `ctail` inside the run. Each array is one kit instance with the multiplier `m`, for which ngspice reports gm and id of the whole array.

| quantity | taken as |
|---|---|
| `t_fall` | from `clk` through 0.6 V until the faster of `a` and `b` crosses VDD − `vtp` |
| `a_peak` | highest value of that node after the edge |
| `i_tail` | mean current of the tail switch over the fall |
| `gm_id` | ∫gm dt / ∫id dt of the two input devices on the falling side over the fall |
| `gamma` | `.noise` of one input finger forced to the falling side's drain and common-source voltages, with the body on vss, at three points of the fall, weighted by the current there |
| `c_node` | channel charge of the two devices from the peak to the crossing, divided by the node's fall over that time |
| `gain` | (dAB(+1 mV) − dAB(−1 mV)) / 2 mV with dAB = a − b at the crossing, negative because `a` falls first |
| `gain_after`, `a_after` | the same gain, and the falling node, 0.1 ns to 0.6 ns after the crossing (`after`), for the moment the latch fires |
| `q_vdd`, `q_clk` | charge from vdd and charge flowing into the `clk` pin, per cycle over the last two cycles |
| `common_idle`, `gmin_idle` | `.op` with `clk` low, gmin lowered a decade at a time from 1e-12 until no common source of the netlist moves by 1 mV, at most to 1e-20 |
| `t_fall_idle`, `fell_idle` | the first compare from that operating point |

When neither node crosses within the 2 ns compare, `fell` is 0, `t_fall` is 2 ns and the window quantities run to the end of the compare. This happens in steady state only at ss_cold with `ctail` = 64 and `cnode` = 100, and after a settled reset in 20 configurations at ss_cold, all with `cnode` of 50 or 100.

With `cnode` = 100 fF the precharge does not bring `a` and `b` back to VDD within the 2 ns reset at tt, ss_cold and ss_hot, so `a_peak` stays below 1.2 V in 54 rows. At ss_hot with eight 0.5 µm fingers, `ctail` = 96 and `switch` = 12, `a` starts the compare at 1.084 V.

### Time step

The transient runs with a maximum step of 20 ps and Gear integration. We first ran it with trapezoidal integration and compared the tt deck with eight 0.5 µm fingers against Gear at 5 ps over its 36 configurations.

| quantity | 20 ps trapezoidal against 5 ps Gear |
|---|---|
| `t_fall`, `a_peak`, `gm_id`, `gain`, `gamma`, `q_vdd` | within 1.3 % |
| `i_tail` | 0 to +3.6 % |
| `c_node` | −8.6 % to +4.6 % |
| `q_clk` | 0 to +37 % |

`q_clk` counts only the current that flows into the pin, so the trapezoidal rule's ringing at the clock edges adds to it instead of cancelling. Gear at 20 ps held `q_clk` within 1.7 % of Gear at 5 ps at the same run time, which is why the deck uses it. A transient that stops before its end time fails the job, since its measurements would otherwise come out as believable rows with `fell` at 0.

## Checks

We held three rows of the table against separate runs and one gamma against the architecture's budget figure.

| check | table | separate figure |
|---|---|---|
| gm/ID of nfet_01v8_lvt 4 × 0.5 µm at vgs = 0.45 V, vds = 0.6 V, tt | 12.7056 µS / 0.537884 µA = 23.62 | 23.62 from a separate `.op` of that device |
| `t_fall` and `a_peak` of the stage w = 3, l = 0.5, 8 fingers, `ctail` = 96, `cnode` = 0, `switch` = 12 at tt | 121.8 ps and 1.475 V | 121.8 ps and 1.475 V from a separate netlist of the same stage with every input finger drawn, 122.2 ps and 1.490 V at a 5 ps step |

A full-comparator run at tt had `a` peak at 1.35 V and fall to VDD − |Vtp| 0.37 ns after the edge, with a 64 µm² tail capacitor and a 4 µm tail switch of L = 0.5 µm. The separate netlist with that tail gives 1.411 V and 0.316 ns at a 5 ps step, so the stage alone peaks 61 mV higher and falls 15 % sooner. We do not have the comparator's deck and did not trace that difference. At `ctail` = 96 the 12 µm switch of L = 0.25 µm makes the fall 2.4 times faster than the 4 µm switch of L = 0.5 µm (0.122 ns against 0.294 ns), and it also raises the peak. At a 5 ps step the peak is 1.411 V, 1.437 V, 1.456 V and 1.490 V for switches of 4/0.5, 4/0.25, 12/0.5 and 12/0.25 µm. We have not separated the cause of that rise.

The architecture gives γ = 2.03, 1.96, 1.82 and 1.49 for one 12 × 1 µm nfet_01v8_lvt at 45, 24, 11 and 2.2 µA at ff 125 °C. A separate `.noise` of that device at vds = 0.6 V, with the density taken as in `device.sp`, gives 2.01, 1.91, 1.74 and 1.37. The table's 8 × 1 µm rows at ff_hot, interpolated at the same current per µm, give 2.01, 1.91, 1.74 and 1.38. Our figures are 1 % to 8 % lower than the budget, most in weak inversion. Flicker noise does not explain the gap, since at 2.2 µA the density is flat within 0.2 % from 1 MHz to 1 GHz. The architecture does not give the drain voltage of its run, which is the likeliest difference.

## Notes on the kit

- The model reports the pfet's `vth` as a magnitude, positive for a device that is off at vgs = 0. At ff_hot the 0.35 µm pfets read −98 mV to +5 mV, so they conduct with no gate drive. The 1/0.35 µm finger of the M5 load reads −41 mV. Stage `vtp` is the magnitude of that figure, so `t_fall` at ff_hot ends soon after the kick.
- At ss_cold the common source in reset still moved by more than 1 mV per decade at gmin = 1e-20 in four of the nine `ctail` steps, and `common_idle` there is the value at 1e-20. Newton failed at the lowest gmin steps in one ss_cold run, where ngspice fell back to its transient operating point.
- `.noise` writes no spectrum while a `save` list is active, so the stage deck clears the list before its noise runs.
- The pfet pair mismatch at 2 × 0.35 µm is 21.4 mV at tt in our table, against the kit's coefficient of 18.4 mV and the architecture's 10.5 mV from 40 samples.
