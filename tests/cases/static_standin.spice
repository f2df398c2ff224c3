* Behavioural stand-in for the static bench's tests, not a circuit of ours. vdd
* carries a steady leak. A state node rests at vdd and is emptied while clk is
* high, and then recharges far more slowly than the bench settles. Through it
* the compares either add a fraction `rise` of the leak to the settled current,
* or take away a fraction `fall` of the operating point's current.

.param leak=1n rise=0 fall=0

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
Bleak vdd vss I = leak

* State node
Cstate state vss 1n
Rstate vdd state 1e13
Bstate state vss I = v(clk) > v(vdd)/2 ? 10*v(state) : 0

* Currents that follow the state
Brise vdd vss I = rise*leak*(1 - v(state)/v(vdd))
Bfall vdd vss I = fall*leak/(1 - fall)*v(state)/v(vdd)

* Pins rest high
Rp outp vdd 1meg
Rn outn vdd 1meg
.ends
