Comparator static current with the clock stopped low and the inputs at vcm

.param edge=50p compares=2 settle=1m step=1u
.param period={1/fclk}

* Supplies, inputs and references at the common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vinp vinp 0 {vcm}
Vinn vinn 0 {vcm}
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* Two compares, then the clock stops low
Vclk clk 0 pwl(0 0 {period/2} 0 {period/2+edge} {vdd} {period-edge} {vdd} {period} 0
+ {1.5*period} 0 {1.5*period+edge} {vdd} {2*period-edge} {vdd} {2*period} 0)

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam compares={compares} period={period} settle={settle} step={step}

.control
set num_threads=1

* Operating point with clk at 0
op
let op_na = -i(vdd) * 1e9
echo op_na = $&op_na
set op_na = "$&op_na"

* Settled transient after the compares
* Gear integration and a set step: trapezoidal integration swings by microamps
* here, and a step left to ngspice runs for many minutes over 1 ms.
option method=gear
let t_stop = compares * period + settle
let t_tail = t_stop - settle / 10
set t_stop = "$&t_stop"
set t_tail = "$&t_tail"
tran 10p $t_stop 0 $&step
let i_vdd = -i(vdd)
meas tran tail_charge integ i_vdd from=$t_tail to=$t_stop
let settled_na = tail_charge / ($t_stop - $t_tail) * 1e9
echo settled_na = $&settled_na

* Both readings must agree within 20 % of the op's.
let apart = abs(settled_na - $op_na) / abs($op_na)
echo apart = $&apart
if apart le 0.2
  echo static_na = $op_na
else
  echo static op and settled transient disagree
end
.endc

.end
