* Stand-in comparator for the offset bench's tests. In a compare, outn falls
* when the input difference against the reference lies above trip + band/2
* and outp falls when it lies below trip - band/2. The trip point moves by
* split_gain times the split between the pairs' common modes, and by
* hysteresis/2 towards the side that decided last. Pins rest at high * VDD
* and fall to low * VDD.

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
* Input referred to the trip point
Bdiff diff vss v = v(vinp) - v(vinn) - v(vrefp) + v(vrefn) - {standin_trip}
+ - {standin_split_gain} * ((v(vinp) + v(vinn)) / 2 - (v(vrefp) + v(vrefn)) / 2)
+ + {standin_hysteresis} / 2 * v(memory)

* Pins
Boutp pin_p vss v = (v(clk) > v(vdd) / 2 && v(diff) < -{standin_band} / 2) ? {standin_low} * v(vdd) : {standin_high} * v(vdd)
Boutn pin_n vss v = (v(clk) > v(vdd) / 2 && v(diff) > {standin_band} / 2) ? {standin_low} * v(vdd) : {standin_high} * v(vdd)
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
.ends
