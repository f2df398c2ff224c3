Comparator energy per comparison at fclk with dvin of alternating sign

.param edge=50p counted=8
.param period={1/fclk}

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

.csparam supply={vdd} period={period} edge={edge} counted={counted}

.control
set num_threads=1
let t_stop = (counted + 2) * period
tran 2p $&t_stop 0 5p

* Whole cycles from the middle of the second reset
let t_start = 1.25 * period
let t_end = t_start + counted * period

* Every counted compare must decide right, or the energy is not a comparator's.
let half = supply / 2
let high = 0.8 * supply
let wrong = 0
let k = 1
while k le counted
  let t_edge = period/2 + k*period + edge/2
  let t_fall = t_edge + period/2 - edge/2
  let t_next = t_edge + period - edge
  if (k % 2) eq 0
    meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
  else
    meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
  end
  if (falling_min ge half) or (staying_min le high)
    let wrong = wrong + 1
    echo decision $&k wrong: falling_min $&falling_min staying_min $&staying_min
  end
  let k = k + 1
end

* Charge from vdd, and only the charge that flows into clk
* Over whole cycles the net charge of a gate-only clock pin is zero, so the
* current out of the pin is dropped rather than netted against it.
let i_vdd = -i(vdd)
let i_clk = -i(vclk)
let i_clk_in = (i_clk + abs(i_clk)) / 2
meas tran q_vdd integ i_vdd from=$&t_start to=$&t_end
meas tran q_clk integ i_clk_in from=$&t_start to=$&t_end

let vdd_fj = q_vdd * supply / counted * 1e15
let clk_fj = q_clk * supply / counted * 1e15
echo vdd_fj = $&vdd_fj
echo clk_fj = $&clk_fj
if wrong eq 0
  let energy_fj = vdd_fj + clk_fj
  echo energy_fj = $&energy_fj
else
  echo wrong_decisions $&wrong
end
.endc

.end
