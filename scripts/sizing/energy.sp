Comparator energy per comparison at 250 MHz, alternating 1 mV

.param vdd=1.2 vcm=0.84 fclk=250e6 dvin=1e-3 cload=10e-15
.param edge=50p counted=8
.param period={1/fclk}

.include corner.spice
.include comparator.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Input sign alternates, switched in the middle of each reset
Vinp vinp 0 pulse({vcm+dvin/2} {vcm-dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})
Vinn vinn 0 pulse({vcm-dvin/2} {vcm+dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} period={period} counted={counted}

.control
set num_threads=1
let tstop = (counted + 2) * period
tran 2p $&tstop 0 5p

* Whole cycles from the middle of the second reset
let t_start = 1.25 * period
let t_stop = t_start + counted * period

* Charge from vdd, and only the charge flowing into clk
let i_vdd = -i(vdd)
let i_clk = -i(vclk)
let i_clk_in = (i_clk + abs(i_clk)) / 2
meas tran q_vdd integ i_vdd from=$&t_start to=$&t_stop
meas tran q_clk integ i_clk_in from=$&t_start to=$&t_stop

let vdd_fj = q_vdd * supply / counted * 1e15
let clk_fj = q_clk * supply / counted * 1e15
let energy_fj = vdd_fj + clk_fj
echo vdd_fj = $&vdd_fj
echo clk_fj = $&clk_fj
echo energy_fj = $&energy_fj
.endc

.end
