Comparator trip point after each decision by bisection, one mismatch sample per run

.param vref_diff=0 split=0
.param edge=50p step=20p
.param span=0.2 resolution=0.1m undecided_limit=8 trial_limit=60

* The step is held at 20 ps, since a longer one moves the trip point. Against
* 10 ps it moved the trip point by 0.04 mV or less on four mismatch samples and
* one range end at four corners, below the resolution, and took a third less time.
* At 50 ps one ff_hot sample moved by 0.4 mV. The span of 0.2 V is about seven
* times the largest sigma of the sizing's runs (27.2 mV at ff_hot).
.param period={1/fclk}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference pair, its common mode split/2 below vcm
Vrefp vrefp 0 {vcm-split/2+vref_diff/2}
Vrefn vrefn 0 {vcm-split/2-vref_diff/2}

* Signal pair, its common mode split/2 above vcm, set by alter in each trial
Vinp vinp 0 pulse({vcm+split/2} {vcm+split/2} 1 1p 1p 1 2)
Vinn vinn 0 pulse({vcm+split/2} {vcm+split/2} 1 1p 1p 1 2)

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} vcm={vcm} split={split} vref_diff={vref_diff}
.csparam period={period} edge={edge} step={step}
.csparam span={span} resolution={resolution}
.csparam undecided_limit={undecided_limit} trial_limit={trial_limit}

.control
set num_threads=1
save outp outn
let low = 0.2 * supply
let high = 0.8 * supply
let t_end = (2 * trial_limit + 1) * period

* The comparator remembers its last decision, so each trial is two compares:
* a preset compare at one end of the span, then the compare at the trial's
* input. The search runs twice, after outp fell (preset at -span) and after
* outn fell (preset at +span). The offset is the mean of the two trip points,
* and their difference is printed as the hysteresis.
*
* The whole run is one transient, paused after each trial by a stop, so the
* inputs change by alter at the start of a reset. Both pins are read just
* before clk falls. A pin is low below 20 % of VDD and high above 80 %. One
* pin low and the other high is a decision, both low fails the sample, and
* anything else is undecided, since the losing pin sags for a while after a
* decision close to the trip point. Both pins must be high before every
* rising edge, and the preset compare must decide for its end of the span.
*
* The search runs on x = (vinp - vinn) - vref_diff. Bisection keeps the last
* x where outp fell (lower) and where outn fell (upper). The first search
* starts with both ends of the span, so a trip point outside it fails. The
* second starts at the first search's upper and doubles its steps towards the
* trip point until the decision changes, failing at an end of the span. An
* undecided trial starts steps of one resolution away from the side that
* decided last, up to the first decision, then the other way from the same
* trial, so both edges of the undecided band are found.
*
* Phases are 0 and 1 for the ends of the span, 2 for bisection, 3 for the
* steps through an undecided band and 4 for the doubling steps.
set search = 1
set phase = 0
set lower = 0
set upper = 0
set last = 1
set anchor = 0
set step_at = 0
set direction = 0
set turned = 0
set gallop = 0
set stride = 0
set undecided = 0
set trial = 0
set failed = 0
set done = 0
set reason = none
set trip_outp = 0

* First trial, from the op
let x = -span
set x = "$&x"
set preset = -1
let vinp_value = vcm + split/2 + (vref_diff + $x)/2
let vinn_value = vcm + split/2 - (vref_diff + $x)/2
alter @vinp[pulse] = [ $&vinp_value $&vinp_value 1 1p 1p 1 2 ]
alter @vinn[pulse] = [ $&vinn_value $&vinn_value 1 1p 1p 1 2 ]
let t_pause = 2 * period + edge
stop when time > $&t_pause
tran $&step $&t_end 0 $&step

let searching = 1
while searching

  * The transient must have paused just after this trial
  let t_last = time[length(time) - 1]
  let t_due = ($trial + 1) * 2 * period + edge
  if (t_last lt t_due) or (t_last gt t_due + period/4)
    set failed = 1
    set reason = transient_not_paused_after_the_trial
    break
  end

  * Pins high before both rising edges of the trial
  set reset_high = 1
  foreach n 0 1
    let t_edge = period/2 + (2 * $trial + $n) * period - edge
    meas tran outp_edge find v(outp) at=$&t_edge
    meas tran outn_edge find v(outn) at=$&t_edge
    if (outp_edge le high) or (outn_edge le high)
      set reset_high = 0
    end
  end

  * Preset compare, after the op a first compare at the same input
  let t_read = (2 * $trial + 1) * period - edge
  meas tran outp_read find v(outp) at=$&t_read
  meas tran outn_read find v(outn) at=$&t_read
  let preset_outcome = ((outn_read lt low) and (outp_read gt high)) - ((outp_read lt low) and (outn_read gt high))
  if ($trial gt 0) and (preset_outcome ne $preset)
    set failed = 1
    set reason = preset_compare_did_not_decide_for_its_end
  end

  * Trial compare
  let t_read = (2 * $trial + 2) * period - edge
  meas tran outp_read find v(outp) at=$&t_read
  meas tran outn_read find v(outn) at=$&t_read
  let low_p = outp_read lt low
  let low_n = outn_read lt low
  let high_p = outp_read gt high
  let high_n = outn_read gt high
  let outcome = (low_n and high_p) - (low_p and high_n)
  set outcome = "$&outcome"
  echo search $search trial $trial x $x outp $&outp_read outn $&outn_read outcome $outcome
  if low_p and low_n
    set failed = 1
    set reason = both_pins_fell
  end
  if $reset_high eq 0
    set failed = 1
    set reason = pins_not_high_before_an_edge
  end

  * Ends of the span
  if ($failed eq 0) and ($phase eq 1)
    if $outcome eq 1
      set upper = "$x"
      set phase = 2
    else
      set failed = 1
      set reason = upper_end_of_span_not_outn
    end
  end
  if ($failed eq 0) and ($phase eq 0)
    if $outcome eq -1
      set lower = "$x"
      set phase = 1
    else
      set failed = 1
      set reason = lower_end_of_span_not_outp
    end
  end

  * Doubling steps of the second search
  if ($failed eq 0) and ($phase eq 4)
    let at_end = abs($x) ge span - resolution/100
    if $outcome eq 0
      let count = $undecided + 1
      set undecided = "$&count"
      if $gallop eq 0
        let moved = $x + resolution
        set x_start = "$&moved"
      end
    else
      if $gallop eq 0
        set gallop = "$outcome"
        set stride = "$&resolution"
      end
      if $outcome eq 1
        set upper = "$x"
        set last = 1
      else
        set lower = "$x"
        set last = -1
      end
      if $outcome ne $gallop
        set phase = 2
      end
    end
    if ($phase eq 4) and at_end
      set failed = 1
      set reason = trip_point_after_outn_outside_the_span
    end
  end

  * Steps through an undecided band
  if ($failed eq 0) and ($phase eq 3)
    set step_at = "$x"
    if $outcome eq 0
      let count = $undecided + 1
      set undecided = "$&count"
    else
      if $outcome eq $direction
        if $direction gt 0
          set upper = "$x"
        else
          set lower = "$x"
        end
        set step_at = "$anchor"
        let opposite = -($direction)
        set direction = "$&opposite"
        let turns = $turned + 1
        set turned = "$&turns"
      else
        set failed = 1
        set reason = decision_out_of_order
      end
    end
  end

  * Bisection
  if ($failed eq 0) and ($phase eq 2) and ($x ne $lower) and ($x ne $upper)
    if $outcome eq 1
      set upper = "$x"
      set last = 1
    end
    if $outcome eq -1
      set lower = "$x"
      set last = -1
    end
    if $outcome eq 0
      let count = $undecided + 1
      set undecided = "$&count"
      set phase = 3
      set anchor = "$x"
      set step_at = "$x"
      let away = -($last)
      set direction = "$&away"
      set turned = 0
    end
  end

  * A step that would reach a known decision turns, and after both ways ends
  if ($failed eq 0) and ($phase eq 3)
    foreach check 1 2
      let next = ($step_at) + ($direction) * resolution
      let beyond = ((($direction) gt 0) and (next ge ($upper) - resolution/100)) or ((($direction) lt 0) and (next le ($lower) + resolution/100))
      if beyond or ($turned gt 1)
        set step_at = "$anchor"
        let opposite = -($direction)
        set direction = "$&opposite"
        let turns = $turned + 1
        set turned = "$&turns"
      end
    end
    if $turned gt 1
      set done = 1
    end
  end
  if $undecided ge $&undecided_limit
    set failed = 1
    set reason = undecided_limit
  end

  let count = $trial + 1
  set trial = "$&count"
  let width = ($upper) - ($lower)
  if ($phase eq 2) and (width le resolution)
    set done = 1
  end

  * Second search, after outn fell
  if ($failed eq 0) and ($done eq 1) and ($search eq 1)
    let trip = (($lower) + ($upper)) / 2
    set trip_outp = "$&trip"
    echo search 1 trials $trial undecided $undecided lower $lower upper $upper
    set search = 2
    set phase = 4
    set done = 0
    set gallop = 0
    set x_start = "$upper"
    set preset = 1
  end
  if ($failed eq 0) and ($done eq 0) and ($trial ge $&trial_limit)
    set failed = 1
    set reason = trial_limit
  end
  let searching = ($failed eq 0) and ($done eq 0)

  * Next trial
  if searching
    if $phase eq 1
      let x = span
    end
    if $phase eq 2
      let x = (($lower) + ($upper)) / 2
    end
    if $phase eq 3
      let x = ($step_at) + ($direction) * resolution
    end
    if $phase eq 4
      if $gallop eq 0
        let x = $x_start
      else
        let x = $x - ($gallop) * ($stride)
        let doubled = 2 * ($stride)
        set stride = "$&doubled"
      end
      if x gt span
        let x = span
      end
      if x lt -span
        let x = -span
      end
    end
    set x = "$&x"
    let preset_value = ($preset) * span
    let vinp_preset = vcm + split/2 + (vref_diff + preset_value)/2
    let vinn_preset = vcm + split/2 - (vref_diff + preset_value)/2
    let vinp_value = vcm + split/2 + (vref_diff + $x)/2
    let vinn_value = vcm + split/2 - (vref_diff + $x)/2
    let t_switch = (2 * $trial + 1) * period + edge
    alter @vinp[pulse] = [ $&vinp_preset $&vinp_value $&t_switch 1p 1p 1 2 ]
    alter @vinn[pulse] = [ $&vinn_preset $&vinn_value $&t_switch 1p 1p 1 2 ]
    let t_pause = ($trial + 1) * 2 * period + edge
    delete all
    stop when time > $&t_pause
    resume
  end
end

* Pins high again after the last compare
if $failed eq 0
  let t_edge = period/2 + 2 * $trial * period - edge
  let t_pause = t_edge + edge
  delete all
  stop when time > $&t_pause
  resume
  let t_last = time[length(time) - 1]
  if (t_last lt t_pause) or (t_last gt t_pause + period/4)
    set failed = 1
    set reason = transient_not_paused_after_the_last_compare
  else
    meas tran outp_edge find v(outp) at=$&t_edge
    meas tran outn_edge find v(outn) at=$&t_edge
    if (outp_edge le high) or (outn_edge le high)
      set failed = 1
      set reason = pins_not_high_after_the_last_compare
    end
  end
end

if $failed eq 0
  let trip_outn = (($lower) + ($upper)) / 2
  let offset_mv = ($trip_outp + trip_outn) / 2 * 1e3
  let hysteresis_mv = ($trip_outp - trip_outn) * 1e3
  echo search 2 trials $trial undecided $undecided lower $lower upper $upper
  echo hysteresis_mv = $&hysteresis_mv
  echo offset_mv = $&offset_mv
else
  echo offset search failed after $trial trials: $reason
end
.endc

.end
