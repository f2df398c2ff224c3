Comparator noise factors of the integrating input stage at 1 mV

.param vdd=1.2 vcm=0.84 fclk=250e6 dvin=1e-3 cload=10e-15
.param edge=50p cycles=6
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

* Positive input, so A falls faster
Vinp vinp 0 {vcm+dvin/2}
Vinn vinn 0 {vcm-dvin/2}

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} vcm={vcm} period={period} edge={edge} cycles={cycles}
.csparam kelvin={celsius+273.15}

.control
set num_threads=1
let boltzmann = 1.380649e-23

* Fingers on node A, counted before any analysis so that the counts stay in the constants plot
* The probe past the last finger of a group fails with an error message, which ends its count.
set groups = ( xm1 xm3 xma xmeq )
set kinds = ( nfet nfet pfet pfet )
let fingers = vector(4) * 0
save all
let g = 1
while g le 4
  set device = $groups[$&g]
  set kind = $kinds[$&g]
  let found = 1
  while found
    let next = fingers[g-1] + 1
    let width = 0
    let width = @m.xdut.{$device}_{$&next}.msky130_fd_pr__{$kind}_01v8_lvt[w]
    if width gt 0
      let fingers[g-1] = next
      save @m.xdut.{$device}_{$&next}.msky130_fd_pr__{$kind}_01v8_lvt[gm] @m.xdut.{$device}_{$&next}.msky130_fd_pr__{$kind}_01v8_lvt[id]
    else
      let found = 0
    end
  end
  let count = fingers[g-1]
  echo fingers $device $&count
  let g = g + 1
end
let finger_w_um = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[w] * 1e6
let finger_l_um = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[l] * 1e6

let tstop = cycles * period
tran 2p $&tstop 0 5p

* Input devices on A, and the pfets that feed A
let gm_input = 0
let id_input = 0
let id_feed = 0
let g = 1
while g le 4
  set device = $groups[$&g]
  set kind = $kinds[$&g]
  let k = 1
  while k le fingers[g-1]
    if g le 2
      let gm_input = gm_input + @m.xdut.{$device}_{$&k}.msky130_fd_pr__{$kind}_01v8_lvt[gm]
      let id_input = id_input + @m.xdut.{$device}_{$&k}.msky130_fd_pr__{$kind}_01v8_lvt[id]
    else
      let id_feed = id_feed + @m.xdut.{$device}_{$&k}.msky130_fd_pr__{$kind}_01v8_lvt[id]
    end
    let k = k + 1
  end
  let g = g + 1
end

* ngspice gives a conducting pfet a positive id, which here is current into A.
let id_out = id_input - id_feed

* Last compare, from the clk edge to the tail enable
let half = supply / 2
let t_before = period/2 + (cycles - 1) * period - edge
meas tran t_edge when v(clk)=$&half rise=1 from=$&t_before
meas tran t_enable when v(xdut.enable)=$&half rise=1 from=$&t_edge
let t_mid = (t_edge + t_enable) / 2
meas tran a_mid find v(xdut.a) at=$&t_mid
meas tran b_mid find v(xdut.b) at=$&t_mid
meas tran common_mid find v(xdut.common) at=$&t_mid
meas tran tailcap_mid find v(xdut.tailcap) at=$&t_mid

* Current-weighted gm/ID
meas tran gm_area integ gm_input from=$&t_edge to=$&t_enable
meas tran id_area integ id_input from=$&t_edge to=$&t_enable
let gm_id = gm_area / id_area

* Swing and capacitance of A, from its kicked peak
* The charge is counted from the peak, since before it clk still pushes A up through the gate overlaps.
meas tran a_peak max v(xdut.a) from=$&t_edge to=$&t_enable
meas tran t_peak max_at v(xdut.a) from=$&t_edge to=$&t_enable
meas tran a_enable find v(xdut.a) at=$&t_enable
meas tran charge integ id_out from=$&t_peak to=$&t_enable
let swing = a_peak - a_enable
let node_c = charge / swing

let mid_ns = (t_mid - t_edge) * 1e9
let enable_ns = (t_enable - t_edge) * 1e9
let node_c_ff = node_c * 1e15
echo mid_ns = $&mid_ns
echo enable_ns = $&enable_ns
echo a_mid_v = $&a_mid
echo b_mid_v = $&b_mid
echo common_mid_v = $&common_mid
echo tailcap_mid_v = $&tailcap_mid
echo a_peak_v = $&a_peak
echo gm_id_input = $&gm_id
echo node_c_ff = $&node_c_ff
echo swing_v = $&swing
set a_mid = $&a_mid
set common_mid = $&common_mid
set gm_id = $&gm_id
set node_c = $&node_c
set swing = $&swing

* One input finger, biased as at the middle of the integration
* Every terminal is forced, so the drain-current noise reaches the output whole.
circbyline input finger at the middle of the integration
circbyline .include corner.spice
circbyline Vgate gate 0 dc $&vcm ac 1
circbyline Vsource source 0 dc $common_mid
circbyline Vdrain forced 0 dc $a_mid
circbyline Vsense forced drain 0
circbyline Hsense out 0 Vsense 1
circbyline Xfinger drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w=$&finger_w_um l=$&finger_l_um
circbyline .end

op
let gm_finger = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_finger = @m.xfinger.msky130_fd_pr__nfet_01v8_lvt[id]
echo id_finger = $&id_finger
echo gm_finger = $&gm_finger
set gm_finger = $&gm_finger

* White density as the floor of the band
* The 1 ohm transimpedance makes the output density in V^2/Hz the drain-current density in A^2/Hz.
noise v(out) Vgate dec 20 10meg 1g
setplot noise1
let sid = vecmin(onoise_spectrum)^2
let gamma = sid / (4 * boltzmann * kelvin * $gm_finger)
echo sid_finger = $&sid
echo gamma_input = $&gamma

* Integrating-stage formula
let noise_uv = 1e6 * sqrt(16 * boltzmann * kelvin * gamma / ($gm_id * $node_c * $swing))
echo noise_uv = $&noise_uv
.endc

.end
