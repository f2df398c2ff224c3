* Stand-in comparator whose pins never fall.

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
Rp vdd outp 1k
Rn vdd outn 1k
.ends
