Comparator input common-mode range where decisions and delay hold

* The specification's delay limit
.param delay_limit=1.5n

* A 20 mV step lands on both rows' limits from 0.84 V (12 steps down to 0.6 V
* and 13 up to 1.1 V) with half the runs of a 10 mV step. A figure is then at
* most one step inside the true end of the range.
.param edge=50p cycles=6 step=20m
.param period={1/fclk}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Both pairs at the common mode under test, set by alter in the search
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}
Vinp vinp 0 pulse({vcm+dvin/2} {vcm-dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})
Vinn vinn 0 pulse({vcm-dvin/2} {vcm+dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} vcm={vcm} dvin={dvin} period={period} edge={edge}
.csparam cycles={cycles} step={step} delay_limit={delay_limit}

.control
set num_threads=1
let half = supply / 2
let high = 0.8 * supply
let t_switch = 1.25 * period
let width = period - 10p
let repeat = 2 * period
let t_stop = (cycles + 0.5) * period

* Steps of the walk from vcm to each end of the search, vss and vdd. The last
* step lands on the end itself, so that rounding cannot leave it short.
let steps_down = ceil(vcm / step - 1e-6)
let steps_up = ceil((supply - vcm) / step - 1e-6)
set lowest = "$&vcm"
set highest = "$&vcm"
set centre_broken = 0

* The walk goes down from vcm, then up from one step above it, and stops at the
* first common mode that breaks. Each tran opens a new plot, so the state that
* carries over is kept in variables.
foreach direction -1 1
  if $direction lt 0
    set steps = "$&steps_down"
    set n = 0
  else
    set steps = "$&steps_up"
    set n = 1
  end
  set walking = 1
  if $centre_broken
    set walking = 0
  end
  while $walking
    if $n gt $steps
      break
    end
    let level = vcm + $direction * $n * step
    if $n eq $steps
      if $direction lt 0
        let level = 0
      else
        let level = supply
      end
    end

    * Both pairs at this common mode
    let vinp_high = level + dvin/2
    let vinp_low = level - dvin/2
    alter vrefp dc = $&level
    alter vrefn dc = $&level
    alter @vinp[pulse] = [ $&vinp_high $&vinp_low $&t_switch 10p 10p $&width $&repeat ]
    alter @vinn[pulse] = [ $&vinp_low $&vinp_high $&t_switch 10p 10p $&width $&repeat ]
    set common_mode = "$&level"
    tran 2p $&t_stop 0 5p
    let level = $common_mode

    * A decision is right when the pin that the sign calls for falls through
    * VDD/2 during the compare, the other pin stays above 80 % of VDD until the
    * next rising edge, and both pins are above 80 % of VDD just before that
    * edge. A pin that is low at the edge has no falling crossing to time, so it
    * counts as wrong. Decision k compares a positive difference when k is even.
    let wrong = 0
    let worst = 0
    let k = 0
    while k lt cycles
      let t_edge = period/2 + k*period + edge/2
      let t_fall = t_edge + period/2 - edge/2
      let t_next = t_edge + period - edge
      if (k % 2) eq 0
        meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
        meas tran falling_edge find v(outn) at=$&t_edge
        meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
      else
        meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
        meas tran falling_edge find v(outp) at=$&t_edge
        meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
      end
      meas tran outp_next find v(outp) at=$&t_next
      meas tran outn_next find v(outn) at=$&t_next
      let right = (falling_edge gt half) and (falling_min lt half) and (staying_min gt high) and (outp_next gt high) and (outn_next gt high)
      if right
        if (k % 2) eq 0
          meas tran t_pin when v(outn)=$&half fall=1 from=$&t_edge to=$&t_fall
        else
          meas tran t_pin when v(outp)=$&half fall=1 from=$&t_edge to=$&t_fall
        end
        let delay = t_pin - t_edge
        if (k gt 0) and (delay gt worst)
          let worst = delay
        end
      else
        let wrong = wrong + 1
        echo vcm $&level decision $&k wrong: falling_edge $&falling_edge falling_min $&falling_min staying_min $&staying_min next $&outp_next $&outn_next
      end
      let k = k + 1
    end
    let worst_ns = worst * 1e9
    echo vcm $&level wrong $&wrong worst_delay_ns $&worst_ns

    * Held, or the walk stops here
    if (wrong eq 0) and (worst le delay_limit)
      if $direction lt 0
        set lowest = "$&level"
      else
        set highest = "$&level"
      end
      let n_next = $n + 1
      set n = "$&n_next"
    else
      set walking = 0
      if $n eq 0
        set centre_broken = 1
      end
    end
  end
end

* A break at vcm itself leaves no range.
if $centre_broken
  echo decisions or delay break at vcm itself
else
  echo vcm_min_v = $lowest
  echo vcm_max_v = $highest
  let bottom = $lowest
  let top = $highest
  if bottom le 0
    echo decisions and delay hold down to vss at the bottom of the search
  end
  if top ge supply
    echo decisions and delay hold up to vdd at the top of the search
  end
end
.endc

.end
