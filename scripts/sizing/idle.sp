Comparator first decision after a settled reset

.param vdd=1.2 vcm=0.84 dvin=1e-3 cload=10e-15 fclk=250e6
.param edge=50p wait=1n
.param period={1/fclk}

.include corner.spice
.include comparator.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* One compare after the idle state
Vclk clk 0 pulse(0 {vdd} {wait} {edge} {edge} {period/2-edge} {2*period})
Vinp vinp 0 {vcm+dvin/2}
Vinn vinn 0 {vcm-dvin/2}

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} period={period} edge={edge} wait={wait} dvin={dvin} vcm={vcm}

.control
set num_threads=1

* Idle state: lower gmin a decade at a time until the common source settles
* Each op opens a new plot, so values that carry over are kept as variables.
set gmin_value = 1e-12
option gmin=$gmin_value
op
let common_now = v(xdut.common)
set common_last = "$&common_now"
let unsettled = 1
while unsettled
  let gmin_next = $gmin_value / 10
  set gmin_value = "$&gmin_next"
  option gmin=$gmin_value
  op
  let common_now = v(xdut.common)
  let moved = abs(common_now - $common_last)
  set common_last = "$&common_now"
  echo gmin $gmin_value common $common_last
  let unsettled = (moved gt 1e-3) and ($gmin_value gt 1e-24)
end

* The transient starts from the same operating point, so gmin stays at its settled value.
set worst = 0
set wrong = 0
foreach sign 1 -1
  let vinp_value = vcm + $sign * dvin/2
  let vinn_value = vcm - $sign * dvin/2
  alter vinp dc = $&vinp_value
  alter vinn dc = $&vinn_value
  let t_end = wait + edge/2 + period
  tran 2p $&t_end 0 5p
  let t_edge = wait + edge/2
  let t_fall = t_edge + period/2 - edge/2
  let t_end = t_edge + period
  let half = supply / 2
  let high = 0.8 * supply
  if $sign gt 0
    meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outp) from=$&t_edge to=$&t_end
  else
    meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outn) from=$&t_edge to=$&t_end
  end
  meas tran common_edge find v(xdut.common) at=$&t_edge
  echo sign $sign common_edge $&common_edge
  if (falling_min lt half) and (staying_min gt high)
    if $sign gt 0
      meas tran t_pin when v(outn)=$&half fall=1 from=$&t_edge to=$&t_fall
    else
      meas tran t_pin when v(outp)=$&half fall=1 from=$&t_edge to=$&t_fall
    end
    let delay = t_pin - t_edge
    echo sign $sign delay_s $&delay
    if delay gt $worst
      set worst = "$&delay"
    end
  else
    let wrong_next = $wrong + 1
    set wrong = "$&wrong_next"
    echo sign $sign wrong: falling_min $&falling_min staying_min $&staying_min
  end
end

echo common_idle_v = $common_last
echo idle_gmin = $gmin_value
if $wrong eq 0
  let first_delay_ns = $worst * 1e9
  echo first_delay_ns = $&first_delay_ns
else
  echo wrong_decisions = $wrong
end
.endc

.end
