Comparator input-referred noise from an S-curve under white-noise sources sized at the mid-integration bias

.param vref_diff=0 split=0
.param edge=50p settle=4 step=40p
.param spread=0.75 compares=83 discard=2
.param noise_m1=0 noise_m2=0 noise_m3=0 noise_m4=0
.param period={1/fclk}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference pair, its common mode split below the signal pair's
Vrefp vrefp 0 {vcm-split/2+vref_diff/2}
Vrefn vrefn 0 {vcm-split/2-vref_diff/2}

* Signal pair about the reference difference, set by alter for each level
Vinp vinp 0 {vcm+split/2+vref_diff/2} ac 1
Vinn vinn 0 {vcm+split/2-vref_diff/2}

* Clock, high compares
* The edges come one edge time late, so that the end of each period falls
* just before clk does and the pins can be read on a grid of whole periods.
Vclk clk 0 pulse(0 {vdd} {period/2+edge} {edge} {edge} {period/2-edge} {period})

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* Absolute temperature, read by the .noise sizing
Bkelvin kelvin 0 v=temper+273.15

* Forcing of the integration's nodes for the .noise run
* The resistors stay open at 1e15 ohm in every transient and close to 1 mohm
* only for the .noise run. They are noiseless so that the sense currents carry
* the devices' noise alone.
Rforce_a xdut.a force_a 1e15 noisy=0
Rforce_b xdut.b force_b 1e15 noisy=0
Rforce_common xdut.common force_common 1e15 noisy=0
Rforce_tailcap xdut.tailcap force_tailcap 1e15 noisy=0
Vforce_a force_a 0 0
Vforce_b force_b 0 0
Vforce_common force_common 0 0
Vforce_tailcap force_tailcap 0 0
Hsense_a sense_a 0 Vforce_a 1
Hsense_b sense_b 0 Vforce_b 1

* Drain-current noise of the input devices, trnoise's form written with trrandom
* Each source is zero until alterparam sets its rms from the .noise run.
Inoise_m1 xdut.a xdut.common trrandom(2 {step} 0 {noise_m1} 0)
Inoise_m3 xdut.a xdut.common trrandom(2 {step} 0 {noise_m3} 0)
Inoise_m2 xdut.b xdut.common trrandom(2 {step} 0 {noise_m2} 0)
Inoise_m4 xdut.b xdut.common trrandom(2 {step} 0 {noise_m4} 0)

.csparam supply={vdd} vcm={vcm} split={split} vref_diff={vref_diff} period={period}
.csparam edge={edge} settle={settle} step={step} spread={spread}
.csparam compares={compares} discard={discard}

.control
set num_threads=1
let boltzmann = 1.380649e-23
let half = supply / 2
set counts = noise_counts.txt

* A counts file of an earlier run in this folder is emptied first, and the
* closing line is written only after the last level.
echo "# vin_v outn_fell outp_fell undecided" > $counts

* Bias halfway from the clk edge to the latch tail enable, in the last of a few compares
save all @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
let t_stop = settle * period
tran 2p $&t_stop 0 5p
let t_before = period/2 + (settle - 1) * period - edge
meas tran t_edge when v(clk)=$&half rise=1 from=$&t_before
meas tran t_enable when v(xdut.enable)=$&half rise=1 from=$&t_edge
let t_mid = (t_edge + t_enable) / 2
meas tran a_mid find v(xdut.a) at=$&t_mid
meas tran b_mid find v(xdut.b) at=$&t_mid
meas tran common_mid find v(xdut.common) at=$&t_mid
meas tran tailcap_mid find v(xdut.tailcap) at=$&t_mid

* Factors of the hand formula for A's two devices, from the kicked peak of A to the tail enable
* The charge is that of one finger of M1 and M3 times the finger count, which the .noise run gives.
let gm_pair = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_pair = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran gm_area integ gm_pair from=$&t_edge to=$&t_enable
meas tran id_area integ id_pair from=$&t_edge to=$&t_enable
meas tran a_peak max v(xdut.a) from=$&t_edge to=$&t_enable
meas tran t_peak max_at v(xdut.a) from=$&t_edge to=$&t_enable
meas tran a_enable find v(xdut.a) at=$&t_enable
meas tran finger_charge integ id_pair from=$&t_peak to=$&t_enable
let mid_ns = (t_mid - t_edge) * 1e9
let enable_ns = (t_enable - t_edge) * 1e9
let gm_id = gm_area / id_area
let gm_mean = gm_area / (t_enable - t_edge)
set gm_mean = "$&gm_mean"
let swing = a_peak - a_enable
set mid_ns = "$&mid_ns"
set enable_ns = "$&enable_ns"
set a_mid = "$&a_mid"
set b_mid = "$&b_mid"
set common_mid = "$&common_mid"
set tailcap_mid = "$&tailcap_mid"
set gm_id = "$&gm_id"
set swing = "$&swing"
set a_peak = "$&a_peak"
set finger_charge = "$&finger_charge"

* Forced bias with clk high
alter vforce_a dc = $a_mid
alter vforce_b dc = $b_mid
alter vforce_common dc = $common_mid
alter vforce_tailcap dc = $tailcap_mid
alter rforce_a = 1e-3
alter rforce_b = 1e-3
alter rforce_common = 1e-3
alter rforce_tailcap = 1e-3
alter @vclk[pulse] = [ $&supply $&supply 1 1n 1n 1n 2 ]
op
let gm_finger = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let kelvin = v(kelvin)
set gm_finger = "$&gm_finger"
set kelvin = "$&kelvin"
let forced_a = v(xdut.a) - $a_mid
let forced_common = v(xdut.common) - $common_mid
let forced = (abs(forced_a) lt 1e-6) and (abs(forced_common) lt 1e-6)
set forced_offset = "$&forced_a $&forced_common"
set forced = "$&forced"

* Drain-current densities at A and at B
* The per-device vectors are root densities at the sense output, and with
* A, B and the common source forced each device's whole drain noise reaches
* its node's sense. The white floor is the least value over the band.
noise v(sense_a) vinp dec 5 100meg 10g 1
setplot previous
let node_a = vecmin(onoise_spectrum)^2
let finger_m1 = vecmin(onoise.m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt)^2
let finger_m3 = vecmin(onoise.m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt)^2
set node_a = "$&node_a"
set finger_m1 = "$&finger_m1"
set finger_m3 = "$&finger_m3"
noise v(sense_b) vinp dec 5 100meg 10g 1
setplot previous
let node_b = vecmin(onoise_spectrum)^2
let finger_m2 = vecmin(onoise.m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt)^2
let finger_m4 = vecmin(onoise.m.xdut.xm4_1.msky130_fd_pr__nfet_01v8_lvt)^2
set node_b = "$&node_b"
set finger_m2 = "$&finger_m2"
set finger_m4 = "$&finger_m4"

* Finger counts
* All four input devices have one finger size and count. The count is the
* node's density over one finger pair's, and a count that is not a whole
* number means that another device feeds the node, so the run stops.
let fingers_a = $node_a / ($finger_m1 + $finger_m3)
let fingers_b = $node_b / ($finger_m2 + $finger_m4)
let fingers = floor(fingers_a + 0.5)
let whole = (fingers ge 1) and (abs(fingers_a - fingers) lt 0.01 * fingers) and (abs(fingers_b - fingers) lt 0.01 * fingers)
echo finger count at A $&fingers_a at B $&fingers_b
echo forcing offset at A and the common source, volts, $forced_offset

let usable = whole and $forced
if usable
  * Per-device density and the rms of its held samples
  let density_m1 = fingers * $finger_m1
  let density_m2 = fingers * $finger_m2
  let density_m3 = fingers * $finger_m3
  let density_m4 = fingers * $finger_m4
  let rms_m1 = sqrt(density_m1 / (2 * step))
  let rms_m2 = sqrt(density_m2 / (2 * step))
  let rms_m3 = sqrt(density_m3 / (2 * step))
  let rms_m4 = sqrt(density_m4 / (2 * step))
  let gamma = ($finger_m1 + $finger_m3) / (4 * boltzmann * $kelvin * $gm_finger)
  let node_c = fingers * $finger_charge / $swing
  let node_c_ff = node_c * 1e15

  * The sources hold the density of the forced bias through the whole
  * integration, so they scale the noise charge by the pair's gm there over
  * its mean from the edge to the enable, which the hand formula does not.
  let gm_ratio = $gm_finger / $gm_mean

  * Hand formula, which also spaces the S-curve's levels
  let formula = sqrt(16 * boltzmann * $kelvin * gamma / ($gm_id * node_c * $swing))
  let formula_uv = formula * 1e6
  let spacing = spread * formula
  set spacing = "$&spacing"
  echo mid_ns = $mid_ns
  echo enable_ns = $enable_ns
  echo a_mid_v = $a_mid
  echo common_mid_v = $common_mid
  echo a_peak_v = $a_peak
  echo swing_v = $swing
  echo gm_id_input = $gm_id
  echo gamma_input = $&gamma
  echo node_c_ff = $&node_c_ff
  echo formula_uv = $&formula_uv
  echo gm_mid_over_mean = $&gm_ratio
  echo input_fingers = $&fingers
  echo source m1 density $&density_m1 rms $&rms_m1
  echo source m2 density $&density_m2 rms $&rms_m2
  echo source m3 density $&density_m3 rms $&rms_m3
  echo source m4 density $&density_m4 rms $&rms_m4
  alterparam noise_m1 = $&rms_m1
  alterparam noise_m2 = $&rms_m2
  alterparam noise_m3 = $&rms_m3
  alterparam noise_m4 = $&rms_m4

  * The reset also reopens the forcing and restores the clock.
  reset
  delete all
  save v(outp) v(outn)

  * S-curve, one transient per level
  * Both pins are read at the end of each period, one edge time before clk
  * falls. A falling outn counts as a one, a falling outp as a zero, and both
  * high or both low as undecided. The first compares after the op are not counted.
  set written = 0
  foreach level -2.5 -1.5 -0.5 0.5 1.5 2.5
    let vin = $level * $spacing
    set vin_value = "$&vin"
    let vinp_value = vcm + split/2 + (vref_diff + vin)/2
    let vinn_value = vcm + split/2 - (vref_diff + vin)/2
    alter vinp dc = $&vinp_value
    alter vinn dc = $&vinn_value
    let t_stop = compares * period
    tran $&period $&t_stop 0 $&step
    linearize v(outp) v(outn)
    let first = discard + 1
    let last = compares
    let low_p = v(outp)[first,last] lt half
    let low_n = v(outn)[first,last] lt half
    let counted = length(low_p)
    let ones = floor(counted * mean(low_n and not low_p) + 0.5)
    let zeros = floor(counted * mean(low_p and not low_n) + 0.5)
    let undecided = counted - ones - zeros
    echo level $vin_value ones $&ones zeros $&zeros undecided $&undecided
    echo $vin_value $&ones $&zeros $&undecided >> $counts
    let next = $written + 1
    set written = "$&next"
    destroy all
  end
  echo complete $written >> $counts
else
  echo noise sources not sized: finger count or forcing failed
end
.endc

.end
