# CI time budget

CI must end within 60 minutes on a machine of two cores. Almost all of its time goes into ngspice, in the benches that `signoff run` simulates and in the Rust tests that run benches on stand-ins and on the schematic. Each ngspice run uses one thread, so the CPU seconds of all runs divided by two is the time on two cores when both are kept busy.

## Benches

The times below are from one `signoff run signoff/comparator.toml` on the comparator's schematic, with the benches of commit 53fb90e. It ran on this machine's eight cores, eight runs at a time. Each time is the wall time of one ngspice run, taken from the file times of its `run.sp` and `run.log`, which for a single-threaded run on a core of its own is close to its CPU time. No extracted netlist exists yet.

| bench | runs | tt | ss_cold | ss_hot | ff_cold | ff_hot | CPU s |
|---|---|---|---|---|---|---|---|
| delay | 1 per corner | 15.2 | 16.5 | 15.5 | 14.6 | 16.0 | 78 |
| energy | 1 per corner | 6.3 | 7.6 | 8.3 | 7.1 | 6.5 | 36 |
| static | 1 per corner | 1.1 | 1.5 | 1.0 | 1.0 | 1.0 | 6 |
| offset, without mismatch | 1 per corner | 6.5 | 8.4 | 7.9 | 5.6 | 6.6 | 35 |
| offset, 40 samples | 40 per corner, mean per run | 5.9 | 8.2 | 7.4 | 5.9 | 5.9 | 1330 |
| offset, range-end trip | 4 at tt, ss_cold, ff_hot, mean per run | 5.4 | 7.8 | not run | not run | 5.2 | 73 |
| offset, range-end samples | 80 at tt, mean per run | 5.9 | not run | not run | not run | not run | 470 |
| noise | 1 per corner | 172.9 | 175.6 | 170.9 | 163.8 | 166.3 | 850 |
| noise, range end | 2 at tt | 155.5 | not run | not run | not run | not run | 311 |
| kickback | 1 per corner | 6.2 | 6.4 | 6.9 | 6.0 | 6.1 | 32 |
| cmr | 1 per corner | 105.3 | 34.1 | 50.0 | 108.9 | 106.9 | 405 |

The benches take 3,625 CPU seconds in all, which is 30.2 minutes on two cores. The offset samples are 50 % of it and the noise runs 32 %.

## The rest of CI

| step | measured | on two cores |
|---|---|---|
| `cargo test --release --locked`, whole | 924 CPU s (10.1 min wall on eight cores, the test binaries one after another) | about 8 min |
| `signoff run`, drc, lvs and pex of the seven library cells | 6 s, 1 s and 1 s | under 1 min |

`.ci/run` on a clean clone of commit 8e003ba, with an empty HOME, took 22.7 minutes of wall time on this machine's eight cores and 88.9 CPU minutes in all, which is about 45 minutes on two cores. That leaves about 15 minutes. The fifth review saw RC parasitics slow a synthetic case 1.3 to 2.2 times, which would take the benches alone to 39 to 66 minutes once they run on the extracted netlist, before the comparator's own DRC, LVS, extraction and faults. The layout issue must therefore measure the benches on the extraction and cut where the table shows the time goes. The offset samples and the noise runs are the places to look, and so are the tests that run a whole bench on the schematic again (the noise bench against the hand formula and the cmr bench at tt), each about as long as one run of its bench in the table above.
