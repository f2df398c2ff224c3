* Stand-in comparator for the offset bench's tests. In a compare, outn falls
* when the input difference against the reference lies above trip + band/2
* and outp falls when it lies below trip - band/2. Inside the band, an island
* from island_low to island_high, referred to the trip point, decides as
* island_sign gives, +1 for outn and -1 for outp. The trip point moves by
* split_gain times the split between the pairs' common modes, and by
* hysteresis/2 towards the side that decided last. Pins rest at high * VDD
* and fall to low * VDD. After the time stall the circuit has no solution,
* so ngspice ends the transient there as it would on a netlist that stops
* converging.

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
* Input referred to the trip point
Bdiff diff vss v = v(vinp) - v(vinn) - v(vrefp) + v(vrefn) - {standin_trip}
+ - {standin_split_gain} * ((v(vinp) + v(vinn)) / 2 - (v(vrefp) + v(vrefn)) / 2)
+ + {standin_hysteresis} / 2 * v(memory)

* Island, island_sign inside it and 0 elsewhere
Bisland island vss v = (v(diff) > {standin_island_low} && v(diff) < {standin_island_high}) ? {standin_island_sign} : 0

* Pins
Boutp pin_p vss v = (v(clk) > v(vdd) / 2 && (v(diff) < -{standin_band} / 2 || v(island) < -0.5)) ? {standin_low} * v(vdd) : {standin_high} * v(vdd)
Boutn pin_n vss v = (v(clk) > v(vdd) / 2 && (v(diff) > {standin_band} / 2 || v(island) > 0.5)) ? {standin_low} * v(vdd) : {standin_high} * v(vdd)
Rp pin_p outp 1k
Rn pin_n outn 1k

* Last decision, +1 after outn fell and -1 after outp fell, taken into the
* memory in reset so that it holds through the next compare
Bdecision vss decision i = 10m * ((v(outn) < v(vdd) / 2 ? 1 : 0) - (v(outp) < v(vdd) / 2 ? 1 : 0) - v(decision))
+ * ((v(outn) < v(vdd) / 2 || v(outp) < v(vdd) / 2) ? 1 : 0)
Cdecision decision vss 1p
Rdecision decision vss 1T
Bmemory vss memory i = 10m * (v(decision) - v(memory)) * (v(clk) < v(vdd) / 2 ? 1 : 0)
Cmemory memory vss 1p
Rmemory memory vss 1T

* Stall, a node that equals its own inverse after the time stall
Bstall stall vss v = (time > {standin_stall} && v(stall) < 0.5) ? 1 : 0
.ends
