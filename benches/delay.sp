Comparator delay at dvin of alternating sign, after idle, and about a 0.1 V reference

.param edge=50p cycles=10 reference=0.1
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

.csparam supply={vdd} vcm={vcm} dvin={dvin} period={period} edge={edge}
.csparam cycles={cycles} reference={reference}

.control
set num_threads=1
let half = supply / 2
let high = 0.8 * supply
let t_switch = 1.25 * period
let width = period - 10p
let repeat = 2 * period

* A decision is right when the pin that the sign calls for falls through VDD/2
* during the compare, the other pin stays above 80 % of VDD until the next
* rising edge, and both pins are above 80 % of VDD just before that edge.
* Decision k compares a positive difference when k is even.

* Steady state at the centre, then about the 0.1 V reference
foreach shifted 0 1
  let vref = $shifted * reference
  if $shifted eq 0
    set case = steady
  else
    set case = reference
  end
  let vrefp_value = vcm + vref/2
  let vrefn_value = vcm - vref/2
  let vinp_high = vcm + (vref + dvin)/2
  let vinp_low = vcm + (vref - dvin)/2
  let vinn_high = vcm - (vref - dvin)/2
  let vinn_low = vcm - (vref + dvin)/2
  alter vrefp dc = $&vrefp_value
  alter vrefn dc = $&vrefn_value
  alter @vinp[pulse] = [ $&vinp_high $&vinp_low $&t_switch 10p 10p $&width $&repeat ]
  alter @vinn[pulse] = [ $&vinn_low $&vinn_high $&t_switch 10p 10p $&width $&repeat ]
  let t_stop = (cycles + 0.5) * period
  tran 2p $&t_stop 0 5p

  let wrong = 0
  let worst = 0
  let k = 0
  while k lt cycles - 1
    let t_edge = period/2 + k*period + edge/2
    let t_fall = t_edge + period/2 - edge/2
    let t_next = t_edge + period - edge
    let positive = (k % 2) eq 0
    if positive
      meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
      meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
    else
      meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
      meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
    end
    meas tran outp_next find v(outp) at=$&t_next
    meas tran outn_next find v(outn) at=$&t_next
    let right = (falling_min lt half) and (staying_min gt high) and (outp_next gt high) and (outn_next gt high)
    if right
      if positive
        meas tran t_pin when v(outn)=$&half fall=1 from=$&t_edge to=$&t_fall
      else
        meas tran t_pin when v(outp)=$&half fall=1 from=$&t_edge to=$&t_fall
      end
      let delay = t_pin - t_edge
      echo $case decision $&k positive $&positive delay_s $&delay
      if (k gt 0) and (delay gt worst)
        let worst = delay
      end
    else
      let wrong = wrong + 1
      echo $case decision $&k positive $&positive wrong: falling_min $&falling_min staying_min $&staying_min next $&outp_next $&outn_next
    end
    let k = k + 1
  end

  let worst_ns = worst * 1e9
  if wrong eq 0
    if $shifted eq 0
      echo delay_ns = $&worst_ns
    else
      echo reference_delay_ns = $&worst_ns
    end
  else
    echo $case wrong_decisions $&wrong
  end
end

* First decision after a settled reset
* The common source floats in reset and follows gmin at the cold corners, so
* gmin is lowered a decade at a time until that node moves by less than 1 mV.
* Each op opens a new plot, so values that carry over are kept as variables.
alter vrefp dc = $&vcm
alter vrefn dc = $&vcm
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
  echo idle gmin $gmin_value common $common_last
  let unsettled = (moved gt 1e-3) and ($gmin_value gt 1e-24)
end
echo idle_common_v = $common_last
echo idle_gmin = $gmin_value

* Each sign from its own settled reset; the transient starts from an op at the settled gmin.
set first_worst = 0
set first_wrong = 0
foreach sign 1 -1
  let vinp_value = vcm + $sign * dvin/2
  let vinn_value = vcm - $sign * dvin/2
  alter @vinp[pulse] = [ $&vinp_value $&vinp_value $&t_switch 10p 10p $&width $&repeat ]
  alter @vinn[pulse] = [ $&vinn_value $&vinn_value $&t_switch 10p 10p $&width $&repeat ]
  let t_stop = 1.5 * period
  tran 2p $&t_stop 0 5p
  let t_edge = period/2 + edge/2
  let t_fall = t_edge + period/2 - edge/2
  let t_next = t_edge + period - edge
  if $sign gt 0
    meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
  else
    meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
  end
  meas tran outp_next find v(outp) at=$&t_next
  meas tran outn_next find v(outn) at=$&t_next
  meas tran common_edge find v(xdut.common) at=$&t_edge
  let right = (falling_min lt half) and (staying_min gt high) and (outp_next gt high) and (outn_next gt high)
  if right
    if $sign gt 0
      meas tran t_pin when v(outn)=$&half fall=1 from=$&t_edge to=$&t_fall
    else
      meas tran t_pin when v(outp)=$&half fall=1 from=$&t_edge to=$&t_fall
    end
    let delay = t_pin - t_edge
    echo first sign $sign common_edge $&common_edge delay_s $&delay
    if delay gt $first_worst
      set first_worst = "$&delay"
    end
  else
    let wrong_next = $first_wrong + 1
    set first_wrong = "$&wrong_next"
    echo first sign $sign common_edge $&common_edge wrong: falling_min $&falling_min staying_min $&staying_min next $&outp_next $&outn_next
  end
end
if $first_wrong eq 0
  let first_delay_ns = $first_worst * 1e9
  echo first_delay_ns = $&first_delay_ns
else
  echo first wrong_decisions $first_wrong
end
.endc

.end
