# Library cells

The library holds the first central cells of the comparator. Each MOSFET array
is a row of fingers on one diffusion, drawn inside the guard ring of its body,
and the latch core is the cross-coupled inverter pair that the comparator's
latch is built on. Every cell is drawn and netlisted by `column build` from
`params/library.toml`, and `signoff run signoff/comparator.toml` holds each to
the kit's DRC (KLayout and Magic), LVS against our netlist, and extraction.

## MOSFET array

Gates run vertically across the diffusion. Sources and drains alternate
between the gates, with a contact column in each. The poly gate bar above the
diffusion joins the gates and carries the gate pad at its left end. Drains rise
on met1 to the drain strap above the gate pad, and sources fall on li1 to the
source strap below. The netlist has one device line per finger.

| port | function |
|---|---|
| d | drain strap, met1 |
| g | gate pad, met1 |
| s | source strap, met1 |
| b | body, the met1 of the guard ring (vss for an nfet, vdd for a pfet) |

The array refuses nfet_03v3_nvt for now, because drawing it needs thick oxide
and the native marker, which no cell of the comparator uses yet.

## Guard ring

A p+ ring on the substrate or an n+ ring whose n-well fills the hole. The tap is
contacted on all four sides through li1 to a closed met1 ring, which carries the
ring's one port. signoff's LVS needs at least one device in a schematic, so a
ring is signed off inside the cells that use it rather than alone.

A cell that takes a ring's net as its own port marks the ring's metal with a
pin shape and a label only. It draws no second copy of that metal, which would
keep a cut side of the ring reading closed. The arrays' d, g and s ports are
marked on their straps the same way.

## Latch core

Two inverters wired head to tail. The nfets sit in a p+ ring tied to vss. The
pfets sit above them in an n-well ring tied to vdd, flipped so that each pfet's
drain faces its nfet's drain. Between the rings, two met1 tracks carry q and
qb, and met2 risers join them to the drains and the cross-coupled gates.

The cell is drawn mirror-symmetric about its vertical axis, so that q and qb
carry the same wiring. The generator places the right inverter with its gates
towards the axis, places the left one as its mirror image, draws the wiring of
q once and draws qb as its mirror image. Two nets that connect the two halves
must cross on the axis, where a mirror image would put both on one layer. q and
qb therefore change tracks at the axis through the same three rectangles, q's
on met2 with a via at each end and qb's on met1. Those two vias are the only
shapes of q that qb lacks.

The side that carries the tail is a parameter. With `tail = "nfet"`, the
comparator's polarity, the nfet sources meet on `tail`, which the nfet latch
tail pulls down, and the pfet sources sit on vdd. With `tail = "pfet"`, the
thesis's polarity, the pfet sources meet on `tail` and the nfet sources sit on
vss.

| port | function |
|---|---|
| q | drains of the left inverter, gates of the right |
| qb | drains of the right inverter, gates of the left |
| tail | the sources of the tail side, joined on met1 |
| vdd | n-well ring, and the pfet sources when the tail is on the nfets |
| vss | p+ ring, and the nfet sources when the tail is on the pfets |

## Parameters

Each cell is one table in `params/library.toml`, listed under the name of its
primitive, `[[mosfet_array]]` or `[[cross_coupled_pair]]`. A pair gives the
sizes of each side in an inline table, `nfet = { ... }` and `pfet = { ... }`,
and its side fixes the device kind. Lengths are written in micrometres, as
decimals or whole numbers, and must fall on the manufacturing grid.

| key | where | value |
|---|---|---|
| name | every cell | letters, digits and _, starting with a letter |
| kind | mosfet_array | nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt |
| width_um | mosfet_array, each side of a pair | width of one finger |
| length_um | mosfet_array, each side of a pair | gate length |
| fingers | mosfet_array, each side of a pair | a whole number of at least 1 |
| tail | cross_coupled_pair | nfet or pfet, the side whose sources meet on the tail node |

Every key is required. `column build` refuses an unknown key, a missing one, a
value of the wrong kind and a size outside the kit's model bins, and names the
key by its path in the file, such as `mosfet_array[0].fingers` or
`cross_coupled_pair[0].pfet.length_um`. It writes no view while any cell is
refused.

## Sign-off figures

The figures come from `signoff run signoff/comparator.toml -v` on the library
as committed with this note (extraction with parasitics = "c"). Width and
height are the bounding box of the GDS top cell, n-well included.

| cell | device | fingers | W per finger (µm) | L (µm) | width × height (µm) | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| nfet_array | nfet_01v8_lvt | 4 | 1.0 | 0.15 | 3.50 × 3.60 | 12.58 | 2.29 |
| nfet_array_min | nfet_01v8_lvt | 3 | 0.42 | 0.15 | 3.07 × 3.02 | 9.26 | 1.56 |
| nfet_array_input | nfet_01v8_lvt | 4 | 3.0 | 1.0 | 6.90 × 5.60 | 38.61 | 5.58 |
| pfet_array | pfet_01v8_lvt | 2 | 2.0 | 0.35 | 3.15 × 4.71 | 14.82 | 4.85 |
| pfet_array_long | pfet_01v8_lvt | 1 | 2.0 | 1.0 | 3.17 × 4.71 | 14.91 | 4.70 |
| latch_core | both | 1 each | 0.42 | 0.15 and 0.35 | 4.47 × 7.00 | 31.27 | 8.21 |
| latch_core_pfet_tail | both | 1 each | 0.42 | 0.15 and 0.35 | 4.47 × 7.00 | 31.27 | 8.30 |

Drawing the latch core symmetric made it 0.29 µm wider than the first
version, because the inner risers keep clear of the crossing, and 0.28 µm
taller, for the crossing's bridge between the two tracks.

## Wiring of the latch halves

The test `latch_core_halves_carry_equal_wiring` in tests/extraction.rs has
`signoff extract` extract both latch cores and sums the wiring capacitance of
q and of qb to every net but each other. Their mutual capacitance is common to
both, so leaving it out shows the difference undiluted. The test fails when
one exceeds the other by more than 5 %. The figures below are what it printed
on the library as committed with this note.

| cell | q (fF) | qb (fF) | qb against q | mutual (fF) |
|---|---|---|---|---|
| latch_core | 1.894 | 1.872 | −1.2 % | 1.501 |
| latch_core_pfet_tail | 1.894 | 1.871 | −1.2 % | 1.501 |

The first, asymmetric latch core gave q 1.506 fF and qb 2.023 fF in the same
reading, 34 % apart. The test `wiring_totals_agree_with_an_ac_simulation`
checks the reading itself. It strips the devices from each extracted netlist,
drives one net with an AC source in ngspice while every other port sits at
ground, and requires the capacitance from the source current to agree with the
summed capacitors within 1 % for q, qb and tail.

## Checks of our own

The kit's KLayout deck has no rule for implant or lvtn enclosure, and Magic
rebuilds implants from its device types, so signoff passes a layout whose
implant was cut or deleted. The module `check` judges the generator's shapes
of every library cell, flattened into the top cell's coordinates, and
tests/checks.rs runs it on every cell and on copies with one fault each.

| check | what must hold | faults that fail it in the tests |
|---|---|---|
| implants | nsdm or psdm encloses each diffusion by nsd.5a or psd.5a and each tap by nsd.5b or psd.5b (0.125 µm), with the type set by the n-well. No diffusion or tap carries the opposite implant. lvtn encloses each gate by lvtn.4b (0.18 µm). | an implant or lvtn cut by 5 nm, a ring side without its implant, an empty or garbled shape list |
| rings | each piece of tap closes around a hole, li1 and met1 over it close around the same hole, and every side carries a licon1 and an mcon. The cell holds the number of rings its subcells draw. | one side's tap, li1 or met1 removed, one side's contacts removed, no tap at all |

