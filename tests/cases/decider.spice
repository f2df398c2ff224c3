* Behavioural stand-in for the bench tests, not a circuit of ours. The pin that
* the sign of (vinp - vinn) - (vrefp - vrefn) calls for falls through VDD/2 a set
* delay after clk rises through VDD/2. The other pin dips by a set fraction of
* VDD while clk is high. The clock pin carries a set capacitance, and vdd a set
* resistance to vss.

.param positive_delay=1n negative_delay=1n glitch=0 clock_capacitance=1a vdd_resistance=1e15

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
Rcommon common vss 1meg
Rsupply vdd vss {vdd_resistance}
Cclock clk vss {clock_capacitance}

* Sign, 1 when outn must fall
Bsign sign vss V = (v(vinp) - v(vinn) - v(vrefp) + v(vrefn)) > 0 ? 1 : 0

* Ramps that cross 0.5 V at the set delays, emptied in reset
Crampn rampn vss 1p
Crampp rampp vss 1p
Brampn vss rampn I = v(clk) > v(vdd)/2 ? (v(sign) > 0.5 ? 0.5p/positive_delay : 0) : -1e-2*v(rampn)
Brampp vss rampp I = v(clk) > v(vdd)/2 ? (v(sign) < 0.5 ? 0.5p/negative_delay : 0) : -1e-2*v(rampp)

* Pins
Boutn outn vss V = v(vdd)/(1 + exp(200*(v(rampn) - 0.5))) - glitch*v(clk)*(1 - v(sign))
Boutp outp vss V = v(vdd)/(1 + exp(200*(v(rampp) - 0.5))) - glitch*v(clk)*v(sign)
.ends
