Comparator kickback on inputs driven through 10 kOhm at dvin of alternating sign

.param edge=50p cycles=10 drive=10k
.param period={1/fclk}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* References at the common mode
Vrefp vrefp_drive 0 {vcm}
Vrefn vrefn_drive 0 {vcm}
Rrefp vrefp_drive vrefp {drive}
Rrefn vrefn_drive vrefn {drive}

* Input sign alternates, switched in the middle of each reset
Vinp vinp_drive 0 pulse({vcm+dvin/2} {vcm-dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})
Vinn vinn_drive 0 pulse({vcm-dvin/2} {vcm+dvin/2} {1.25*period} 10p 10p {period-10p} {2*period})
Rinp vinp_drive vinp {drive}
Rinn vinn_drive vinn {drive}

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} period={period} edge={edge} cycles={cycles}

.control
set num_threads=1
let t_stop = (cycles + 0.5) * period
tran 2p $&t_stop 0 5p

let half = supply / 2
let high = 0.8 * supply

* Disturbance of each pair against what its sources drive
let signal_error = v(vinp) - v(vinn) - v(vinp_drive) + v(vinn_drive)
let reference_error = v(vrefp) - v(vrefn) - v(vrefp_drive) + v(vrefn_drive)

* The window of compare k runs from its rising edge to the next sign switch,
* while the sources hold still, and no clock edge falls between the switch and
* the next compare. The tail of each 1 mV source step through 10 kOhm is still
* in the window, so the deck prints what is left of it at the edge as settle_mv.
* A decision is right when the pin that the sign calls for falls through VDD/2
* during the compare, the other pin stays above 80 % of VDD until the next
* rising edge, and both pins are above 80 % of VDD just before that edge.
* Decision k compares a positive difference when k is even.
let wrong = 0
let signal_peak = 0
let reference_peak = 0
let settle_peak = 0
let k = 0
while k lt cycles
  let t_start = period/2 + k*period
  let t_edge = t_start + edge/2
  let t_fall = t_edge + period/2 - edge/2
  let t_next = t_edge + period - edge
  let t_switch = t_start + 0.75*period

  * Decision
  if (k % 2) eq 0
    meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
  else
    meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
  end
  meas tran outp_next find v(outp) at=$&t_next
  meas tran outn_next find v(outn) at=$&t_next
  let right = (falling_min lt half) and (staying_min gt high) and (outp_next gt high) and (outn_next gt high)
  if right eq 0
    let wrong = wrong + 1
    echo decision $&k wrong: falling_min $&falling_min staying_min $&staying_min next $&outp_next $&outn_next
  end

  * Peak disturbance of each pair, and what the source steps leave at the edge
  meas tran signal_max max signal_error from=$&t_start to=$&t_switch
  meas tran signal_min min signal_error from=$&t_start to=$&t_switch
  meas tran reference_max max reference_error from=$&t_start to=$&t_switch
  meas tran reference_min min reference_error from=$&t_start to=$&t_switch
  meas tran settle find signal_error at=$&t_start
  let signal = abs(signal_max)
  if abs(signal_min) gt signal
    let signal = abs(signal_min)
  end
  let reference = abs(reference_max)
  if abs(reference_min) gt reference
    let reference = abs(reference_min)
  end
  echo decision $&k signal_v $&signal reference_v $&reference settle_v $&settle
  if k gt 0
    if signal gt signal_peak
      let signal_peak = signal
    end
    if reference gt reference_peak
      let reference_peak = reference
    end
    if abs(settle) gt settle_peak
      let settle_peak = abs(settle)
    end
  end
  let k = k + 1
end

if wrong eq 0
  let signal_kickback_mv = signal_peak * 1e3
  let reference_kickback_mv = reference_peak * 1e3
  let settle_mv = settle_peak * 1e3
  let kickback_mv = signal_kickback_mv
  if reference_kickback_mv gt kickback_mv
    let kickback_mv = reference_kickback_mv
  end
  echo signal_kickback_mv = $&signal_kickback_mv
  echo reference_kickback_mv = $&reference_kickback_mv
  echo settle_mv = $&settle_mv
  echo kickback_mv = $&kickback_mv
else
  echo wrong_decisions $&wrong
end
.endc

.end
