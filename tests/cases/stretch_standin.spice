* Behavioural stand-in for the kickback and cmr bench tests, not a circuit of
* ours. It holds the sign of (vinp - vinn) - (vrefp - vrefn) while clk is low,
* and the pin that the sign calls for falls through VDD/2 a set delay after clk
* rises through VDD/2, positive_delay for outn and negative_delay for outp.
* Outside a window of input common mode the wrong pin falls, and outside a
* second window both delays are slow_delay. The other pin dips by a set
* fraction of VDD while clk is high. Each clock edge drives a current of a set
* gain times the clock's slope into vinp and vrefn.

.param right_low=-1 right_high=2 fast_low=-1 fast_high=2 positive_delay=1n negative_delay=1n slow_delay=1n
.param glitch=0 signal_kick=0 reference_kick=0 input_capacitance=10f

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
Cinp vinp vss {input_capacitance}
Cinn vinn vss {input_capacitance}
Crefp vrefp vss {input_capacitance}
Crefn vrefn vss {input_capacitance}

* Kick on the clock edges
Bkick_signal vss vinp I = signal_kick * ddt(v(clk))
Bkick_reference vss vrefn I = reference_kick * ddt(v(clk))

* Common mode of the four inputs, and the two windows
Bcommon common vss V = (v(vinp) + v(vinn) + v(vrefp) + v(vrefn)) / 4
Bright right vss V = (v(common) > right_low && v(common) < right_high) ? 1 : 0
Bfast fast vss V = (v(common) > fast_low && v(common) < fast_high) ? 1 : 0

* Sign, 1 when outn must fall, inverted outside the right window
Bsign sign vss V = (v(vinp) - v(vinn) - v(vrefp) + v(vrefn) > 0) == (v(right) > 0.5) ? 1 : 0

* Sign held from the start of the rising edge until clk falls again
Chold held vss 1p
Rhold held vss 1g
Bhold vss held I = v(clk) < 0.05 * v(vdd) ? 0.1 * (v(sign) - v(held)) : 0

* Ramps that cross 0.5 V at the set delay, emptied in reset
Crampn rampn vss 1p
Crampp rampp vss 1p
Brampn vss rampn I = v(clk) > v(vdd)/2 ? (v(held) > 0.5 ? 0.5p / (v(fast) > 0.5 ? positive_delay : slow_delay) : 0) : -1e-2 * v(rampn)
Brampp vss rampp I = v(clk) > v(vdd)/2 ? (v(held) < 0.5 ? 0.5p / (v(fast) > 0.5 ? negative_delay : slow_delay) : 0) : -1e-2 * v(rampp)

* Pins
Boutn outn vss V = v(vdd) / (1 + exp(200 * (v(rampn) - 0.5))) - glitch * v(clk) * (1 - v(held))
Boutp outp vss V = v(vdd) / (1 + exp(200 * (v(rampp) - 0.5))) - glitch * v(clk) * v(held)
.ends
