# alrun-column

Column-readout IP for a CMOS image sensor on SKY130 at a 1.2 V supply. The
first release is a fully differential double-tail dynamic comparator with
charge sharing in the latch, after the thesis "Design and Analysis of Fully
Differential Double-Tail Dynamic Comparator Using Charge Sharing Technique"
(chapter 4). The next release adds a single-slope column converter, a pixel
source follower and a ramp buffer.

Everything is drawn by `column`, a Rust library of typed layout primitives.
Each primitive writes its layout and its SPICE netlist from the same call, so
the netlist that LVS compares is the one the generator meant. GDS is written
through gds21.

## Set-up

```
make         # every view of every cell under build/
make test    # cargo test, then signoff run signoff/comparator.toml
```

The tools the project needs are on the design machine: `signoff` (the
project's sign-off, which runs the kit's DRC in KLayout and Magic, extraction in
Magic, LVS in netgen and the benches in ngspice), ngspice, the SKY130 kit under
`$PDK_ROOT`, and a Rust toolchain. `cargo test` calls `signoff extract` and
ngspice itself, to compare the wiring of the latch core's two halves, to
check the sizing's estimates against simulations of the comparator's
schematic and to run the benches on stand-ins. Only a last line of
`SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything which
failed is on the pending list, `signoff/pending`, which CI prints.

## Library

The cells that CI builds and signs off are listed in `params/library.toml`.
Their ports, sizes and sign-off figures are in `doc/library.md`.

| primitive | draws | netlist |
|---|---|---|
| MOSFET array | fingers on a shared diffusion with contacts, li1 and met1 straps, implants, the lvt marker and the n-well of a pfet | one device line per finger |
| guard ring | a closed p+ ring on the substrate or n+ ring in an n-well, contacted on every side | the tie to vss or vdd |
| cross-coupled pair | the latch core, two inverters wired head to tail, nfets in a p+ ring and pfets in an n-well ring, mirror-symmetric about its vertical axis, with the tail on the nfet or the pfet sources | four devices |

## Comparator sizing

```
column size comparator                      # the search, its choice and every row at every corner
column size comparator --write params/comparator.toml
column size comparator --evaluate FILE      # the estimates of a given sizing
```

The search reads the kit's coefficients from `scripts/coefficients/coefficients.txt`,
its space from `params/sizing.toml` and the limits from
`signoff/comparator.limits.toml`. It writes the chosen sizing to
`params/comparator.toml`, from which `make` writes the comparator's schematic,
`build/spice/comparator.spice`. The decks in `scripts/sizing` simulate that
schematic, and `doc/sizing.md` gives the result.

## Benches

Every row of the specification, and each row of our own in
`signoff/comparator.toml`, has a bench in `benches/`: delay, energy, static,
offset, noise, kickback and cmr. `signoff run` simulates them at the five
locked corners, on the comparator's schematic until it is laid out.
`doc/benches.md` describes them and gives the schematic's figures, and
`doc/noise.md` the noise bench and its S-curve fit, which `column scurve` runs
after each noise run. `doc/ci_budget.md` books their time.

```
signoff sim signoff/comparator.toml delay --schematic --corner ss_hot
signoff sim signoff/comparator.toml offset --schematic --corner tt --samples 40
column scurve --counts FILE                 # the fit of one noise counts file
```

`cargo test` runs each bench outside signoff too, on behavioural stand-ins in
`tests/cases` whose figures follow by hand and on the schematic.

## Repository

| folder | contents |
|---|---|
| `src/` | the library (`tech`, `geom`, `cell`, `prim`, `blocks`, `sizing`, `write`, `library`, the layout checks in `check`, the extraction reader `parasitics` and the S-curve fit in `measure`) and the `column` binary |
| `params/` | the parameters of the library cells, the sizing's search space and the comparator's chosen sizing |
| `signoff/` | `comparator.toml`, the specification copied from the lock, and `pending` |
| `benches/` | the ngspice decks that signoff runs, one per bench |
| `tests/` | Rust tests, with our own inputs in `tests/cases/` and the bench harness in `tests/bench/` |
| `doc/` | design notes and the review table |
| `scripts/` | the sizing coefficient table with the decks that generate it (`scripts/coefficients`), the decks that simulate the comparator's schematic for the sizing (`scripts/sizing`), and ngspice decks for design studies outside the sign-off |
