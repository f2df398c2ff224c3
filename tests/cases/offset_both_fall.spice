* Stand-in comparator whose pins both fall in every compare.

.subckt comparator vinp vinn vrefp vrefn clk outp outn vdd vss
Bpins pins vss v = v(clk) > v(vdd) / 2 ? 0 : v(vdd)
Rp pins outp 1k
Rn pins outn 1k
.ends
