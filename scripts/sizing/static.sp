Comparator static current with the clock stopped low

.param vdd=1.2 vcm=0.84
.param settle=1m step=1n

.include corner.spice
.include comparator.spice

* Supplies, inputs and references at the common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp vinp 0 {vcm}
Vinn vinn 0 {vcm}
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* Clock held low
Vclk clk 0 0

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator

.control
set num_threads=1
op
let static_na = -i(vdd) * 1e9
echo common_v = $&v(xdut.common)
echo static_na = $&static_na
.endc

.end
