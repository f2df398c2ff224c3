Comparator trip point of one mismatch sample

.param vdd=1.2 vcm=0.84 fclk=250e6 cload=10e-15
.param edge=50p cycles=2
.param span=100m resolution=0.1m nudges=8
.param period={1/fclk}

.include seed.spice
.include corner.spice
.include comparator.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vcm}
Vrefn vrefn 0 {vcm}

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Input held through each trial, set by alter
Vinp vinp 0 {vcm}
Vinn vinn 0 {vcm}

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} vcm={vcm} period={period} edge={edge} cycles={cycles}
.csparam span={span} resolution={resolution} nudges={nudges}

.control
set num_threads=1

* Each trial runs a few compares at one input and reads both pins just before
* clk falls: 1 when outn fell, -1 when outp fell, 0 when both stayed high.
* Alter keeps the mismatch sample, which a reset would draw again.
* The first two trials check the ends of the span, the rest bisect, and an
* undecided trial is nudged upwards at most nudges times.
set lower = 0
set upper = 0
set trial = 0
set nudge = 0
set failed = 0
let searching = 1
while searching
  if $trial eq 0
    let vin = -span
  end
  if $trial eq 1
    let vin = span
  end
  if $trial gt 1
    let vin = ($lower + $upper) / 2 + $nudge * resolution / 2
  end
  set vin_value = "$&vin"
  let vinp_value = vcm + vin/2
  let vinn_value = vcm - vin/2
  alter vinp dc = $&vinp_value
  alter vinn dc = $&vinn_value
  let t_end = cycles * period
  tran 5p $&t_end 0 10p

  let t_read = cycles * period - edge
  meas tran outp_end find v(outp) at=$&t_read
  meas tran outn_end find v(outn) at=$&t_read
  let low_p = outp_end lt supply/2
  let low_n = outn_end lt supply/2
  let outcome = (low_n and not low_p) - (low_p and not low_n)
  echo trial $trial vin $vin_value outcome $&outcome

  if $trial eq 0
    set lower = "$vin_value"
    if outcome ne -1
      set failed = 1
    end
  end
  if $trial eq 1
    set upper = "$vin_value"
    if outcome ne 1
      set failed = 1
    end
  end
  if $trial gt 1
    if outcome eq 1
      set upper = "$vin_value"
      set nudge = 0
    end
    if outcome eq -1
      set lower = "$vin_value"
      set nudge = 0
    end
    if outcome eq 0
      let nudge_next = $nudge + 1
      set nudge = "$&nudge_next"
      if $nudge ge nudges
        set failed = 1
      end
    end
  end

  let trial_next = $trial + 1
  set trial = "$&trial_next"
  let width = $upper - $lower
  let searching = ($failed eq 0) and (($trial lt 2) or (width gt resolution)) and ($trial lt 40)
end

if ($failed eq 0) and (width le resolution)
  let offset_mv = ($lower + $upper) / 2 * 1e3
  echo offset_mv = $&offset_mv
else
  echo offset search failed after $trial trials
end
.endc

.end
