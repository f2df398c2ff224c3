Comparator delay over alternating decisions at 1 mV

.param vdd=1.2 vcm=0.84 fclk=250e6 dvin=1e-3 cload=10e-15
.param vref_diff=0 edge=50p cycles=10
.param period={1/fclk}

.include corner.spice
.include comparator.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp vrefp 0 {vcm+vref_diff/2}
Vrefn vrefn 0 {vcm-vref_diff/2}

* Clock, high compares
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* Input sign alternates, switched in the middle of each reset
Vinp vinp 0 pulse({vcm+(vref_diff+dvin)/2} {vcm+(vref_diff-dvin)/2} {1.25*period} 10p 10p {period-10p} {2*period})
Vinn vinn 0 pulse({vcm-(vref_diff+dvin)/2} {vcm-(vref_diff-dvin)/2} {1.25*period} 10p 10p {period-10p} {2*period})

xdut vinp vinn vrefp vrefn clk outp outn vdd vss comparator
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.csparam supply={vdd} period={period} edge={edge} cycles={cycles}

.control
set num_threads=1

* Pfet thresholds of M5 and the latch, from the reset operating point
op
let vtp_second = abs(@m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vtp_latch = abs(@m.xdut.xm9_1.msky130_fd_pr__pfet_01v8_lvt[vth])
echo vtp_second_v = $&vtp_second
echo vtp_latch_v = $&vtp_latch
set vtp_second = $&vtp_second
set vtp_latch = $&vtp_latch

save all @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xm4_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm4_1.msky130_fd_pr__nfet_01v8_lvt[id]
let tstop = (cycles + 0.5) * period
tran 2p $&tstop 0 5p

* Input devices together
let gm_input = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm4_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_input = @m.xdut.xm1_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm4_1.msky130_fd_pr__nfet_01v8_lvt[id]

* The supply is named supply here, since vdd is also a node.
let high = 0.8 * supply
let half = supply / 2
let second_on = supply - $vtp_second
let latch_on = supply - $vtp_latch
let wrong = 0
let worst = 0
let k = 0
while k lt cycles - 1
  let t_edge = period/2 + k*period + edge/2
  let t_fall = t_edge + period/2 - edge/2
  let t_next = t_edge + period - edge
  let positive = (k % 2) eq 0

  * Pin that must fall, pin that must stay high
  if positive
    meas tran falling_min min v(outn) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outp) from=$&t_edge to=$&t_next
  else
    meas tran falling_min min v(outp) from=$&t_edge to=$&t_fall
    meas tran staying_min min v(outn) from=$&t_edge to=$&t_next
  end
  meas tran outp_next find v(outp) at=$&t_next
  meas tran outn_next find v(outn) at=$&t_next
  let decided = falling_min lt half
  let stayed = staying_min gt high
  let rested = (outp_next gt high) and (outn_next gt high)
  if decided and stayed and rested
    if positive
      meas tran t_pin when v(outn)=$&half fall=1 from=$&t_edge to=$&t_fall
    else
      meas tran t_pin when v(outp)=$&half fall=1 from=$&t_edge to=$&t_fall
    end
    let delay = t_pin - t_edge
    echo decision $&k positive $&positive delay_s $&delay
    if k gt 0
      if delay gt worst
        let worst = delay
        let worst_k = k
      end
    end
  else
    let wrong = wrong + 1
    echo decision $&k positive $&positive wrong: falling_min $&falling_min staying_min $&staying_min next $&outp_next $&outn_next
  end
  let k = k + 1
end

* Phases of the worst decision
if (wrong eq 0) and (worst gt 0)
  let t_edge = period/2 + worst_k*period + edge/2
  let t_fall = t_edge + period/2 - edge/2
  if (worst_k % 2) eq 0
    meas tran t_latch when v(xdut.latchn)=$&half fall=1 from=$&t_edge to=$&t_fall
    meas tran t_t0 when v(xdut.latchn)=$&latch_on fall=1 from=$&t_edge to=$&t_fall
  else
    meas tran t_latch when v(xdut.latchp)=$&half fall=1 from=$&t_edge to=$&t_fall
    meas tran t_t0 when v(xdut.latchp)=$&latch_on fall=1 from=$&t_edge to=$&t_fall
  end
  meas tran t_a when v(xdut.a)=$&second_on fall=1 from=$&t_edge to=$&t_fall
  meas tran t_b when v(xdut.b)=$&second_on fall=1 from=$&t_edge to=$&t_fall
  meas tran t_enable when v(xdut.enable)=$&half rise=1 from=$&t_edge to=$&t_fall
  if t_a lt t_b
    let t_node = t_a
    meas tran node_peak max v(xdut.a) from=$&t_edge to=$&t_node
  else
    let t_node = t_b
    meas tran node_peak max v(xdut.b) from=$&t_edge to=$&t_node
  end
  meas tran common_edge find v(xdut.common) at=$&t_edge

  * Current-weighted gm/ID from the edge to the enable
  meas tran gm_area integ gm_input from=$&t_edge to=$&t_enable
  meas tran id_area integ id_input from=$&t_edge to=$&t_enable

  let delay_ns = worst * 1e9
  let fall_ns = (t_node - t_edge) * 1e9
  let enable_ns = (t_enable - t_edge) * 1e9
  let t0_ns = (t_t0 - t_edge) * 1e9
  let latch_ns = (t_latch - t_edge) * 1e9
  let gm_id = gm_area / id_area
  echo worst_decision = $&worst_k
  echo fall_ns = $&fall_ns
  echo enable_ns = $&enable_ns
  echo t0_ns = $&t0_ns
  echo latch_ns = $&latch_ns
  echo delay_ns = $&delay_ns
  echo a_peak_v = $&node_peak
  echo common_edge_v = $&common_edge
  echo gm_id_input = $&gm_id
else
  echo wrong_decisions = $&wrong
end
.endc

.end
