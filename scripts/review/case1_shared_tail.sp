Case 1 of the second review: shared input tail against a tail per pair

* Inputs and clock
.param vdd=1.2 vcm=0.84 vpixel=0.54 dv=1m
.param period=4n edge=20p

* Compare phases measured
* The first compare follows the .op, which stands for a long idle in reset.
* The fourth compare is in periodic steady state at 250 MHz.
.param first_start=1.01n steady_start=13.01n compare=2n

* Device sizes in um
.param w_input=12 l_input=1 diffusion=0.29
.param w_switch=4 l_switch=0.5 w_reset=1 l_reset=0.5
.param w_cap=6 l_cap=4 w_precharge=1 l_precharge=0.35
.param c_node=20f

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option TEMP=27

* Input device with drawn diffusion
.subckt input_device d g s vss w=12 l=1
XM d g s vss sky130_fd_pr__nfet_01v8_lvt W={w} L={l}
+ AD={w*diffusion} AS={w*diffusion} PD={2*(w+diffusion)} PS={2*(w+diffusion)}
.ends

* Tail capacitor
* The gate is the tail-side plate and drain, source and body go to ground.
.subckt tail_capacitor plate vss w=6 l=4
XM vss plate vss vss sky130_fd_pr__nfet_01v8_lvt W={w} L={l}
.ends

* Input stage with one tail
.subckt stage_shared a b clk clkb vdd vss vinp=0.84 vinn=0.84 vrefp=0.84 vrefn=0.84
Vinp inp vss {vinp}
Vinn inn vss {vinn}
Vrefp refp vss {vrefp}
Vrefn refn vss {vrefn}
XM1 a inp tail vss input_device w={w_input} l={l_input}
XM3 a refn tail vss input_device w={w_input} l={l_input}
XM2 b refp tail vss input_device w={w_input} l={l_input}
XM4 b inn tail vss input_device w={w_input} l={l_input}
XMtail1 tail clk cap vss sky130_fd_pr__nfet_01v8_lvt W={w_switch} L={l_switch}
XCtail cap vss tail_capacitor w={w_cap} l={l_cap}
XMreset cap clkb vss vss sky130_fd_pr__nfet_01v8_lvt W={w_reset} L={l_reset}
XMA a clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
XMB b clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
Ca a vss {c_node}
Cb b vss {c_node}
.ends

* Input stage with a tail per pair
* Each pair gets half the switch width and half the capacitor.
.subckt stage_split a b clk clkb vdd vss vinp=0.84 vinn=0.84 vrefp=0.84 vrefn=0.84
Vinp inp vss {vinp}
Vinn inn vss {vinn}
Vrefp refp vss {vrefp}
Vrefn refn vss {vrefn}
XM1 a inp tail12 vss input_device w={w_input} l={l_input}
XM2 b refp tail12 vss input_device w={w_input} l={l_input}
XM3 a refn tail34 vss input_device w={w_input} l={l_input}
XM4 b inn tail34 vss input_device w={w_input} l={l_input}
XMtail12 tail12 clk cap12 vss sky130_fd_pr__nfet_01v8_lvt W={w_switch/2} L={l_switch}
XMtail34 tail34 clk cap34 vss sky130_fd_pr__nfet_01v8_lvt W={w_switch/2} L={l_switch}
XCtail12 cap12 vss tail_capacitor w={w_cap/2} l={l_cap}
XCtail34 cap34 vss tail_capacitor w={w_cap/2} l={l_cap}
XMreset12 cap12 clkb vss vss sky130_fd_pr__nfet_01v8_lvt W={w_reset} L={l_reset}
XMreset34 cap34 clkb vss vss sky130_fd_pr__nfet_01v8_lvt W={w_reset} L={l_reset}
XMA a clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
XMB b clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
Ca a vss {c_node}
Cb b vss {c_node}
.ends

* Supply and clocks
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vclkb clkb 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})

* Shared tail, all inputs at the common mode
Xs_base_shared_normal a_base_shared_normal b_base_shared_normal clk clkb vdd 0 stage_shared vinp={vcm} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_pup_shared_normal a_pup_shared_normal b_pup_shared_normal clk clkb vdd 0 stage_shared vinp={vcm+dv} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_pdown_shared_normal a_pdown_shared_normal b_pdown_shared_normal clk clkb vdd 0 stage_shared vinp={vcm-dv} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_nup_shared_normal a_nup_shared_normal b_nup_shared_normal clk clkb vdd 0 stage_shared vinp={vcm} vinn={vcm+dv} vrefp={vcm} vrefn={vcm}
Xs_ndown_shared_normal a_ndown_shared_normal b_ndown_shared_normal clk clkb vdd 0 stage_shared vinp={vcm} vinn={vcm-dv} vrefp={vcm} vrefn={vcm}

* Shared tail, pixel and ramp crossing at 0.54 V
Xs_base_shared_case a_base_shared_case b_base_shared_case clk clkb vdd 0 stage_shared vinp={vpixel} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_pup_shared_case a_pup_shared_case b_pup_shared_case clk clkb vdd 0 stage_shared vinp={vpixel+dv} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_pdown_shared_case a_pdown_shared_case b_pdown_shared_case clk clkb vdd 0 stage_shared vinp={vpixel-dv} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_nup_shared_case a_nup_shared_case b_nup_shared_case clk clkb vdd 0 stage_shared vinp={vpixel} vinn={vcm+dv} vrefp={vpixel} vrefn={vcm}
Xs_ndown_shared_case a_ndown_shared_case b_ndown_shared_case clk clkb vdd 0 stage_shared vinp={vpixel} vinn={vcm-dv} vrefp={vpixel} vrefn={vcm}

* Tail per pair, all inputs at the common mode
Xs_base_split_normal a_base_split_normal b_base_split_normal clk clkb vdd 0 stage_split vinp={vcm} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_pup_split_normal a_pup_split_normal b_pup_split_normal clk clkb vdd 0 stage_split vinp={vcm+dv} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_pdown_split_normal a_pdown_split_normal b_pdown_split_normal clk clkb vdd 0 stage_split vinp={vcm-dv} vinn={vcm} vrefp={vcm} vrefn={vcm}
Xs_nup_split_normal a_nup_split_normal b_nup_split_normal clk clkb vdd 0 stage_split vinp={vcm} vinn={vcm+dv} vrefp={vcm} vrefn={vcm}
Xs_ndown_split_normal a_ndown_split_normal b_ndown_split_normal clk clkb vdd 0 stage_split vinp={vcm} vinn={vcm-dv} vrefp={vcm} vrefn={vcm}

* Tail per pair, pixel and ramp crossing at 0.54 V
Xs_base_split_case a_base_split_case b_base_split_case clk clkb vdd 0 stage_split vinp={vpixel} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_pup_split_case a_pup_split_case b_pup_split_case clk clkb vdd 0 stage_split vinp={vpixel+dv} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_pdown_split_case a_pdown_split_case b_pdown_split_case clk clkb vdd 0 stage_split vinp={vpixel-dv} vinn={vcm} vrefp={vpixel} vrefn={vcm}
Xs_nup_split_case a_nup_split_case b_nup_split_case clk clkb vdd 0 stage_split vinp={vpixel} vinn={vcm+dv} vrefp={vpixel} vrefn={vcm}
Xs_ndown_split_case a_ndown_split_case b_ndown_split_case clk clkb vdd 0 stage_split vinp={vpixel} vinn={vcm-dv} vrefp={vpixel} vrefn={vcm}

.csparam dv={dv} first_start={first_start} steady_start={steady_start} compare={compare}

.control
set num_threads=1

* Device currents and gm of the base copies
save all
foreach combo shared_normal shared_case split_normal split_case
  foreach device xm1 xm2 xm3 xm4
    save @m.xs_base_{$combo}.{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[id]
    save @m.xs_base_{$combo}.{$device}.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
  end
end

* Five clock periods at 250 MHz
tran 2p 15.2n

let first_end = first_start + compare
let steady_end = steady_start + compare

* Gain, charge and integrated gm in the steady compare
foreach combo shared_normal shared_case split_normal split_case
  echo
  echo {$combo}, steady compare
  let diff_pup = v(b_pup_{$combo}) - v(a_pup_{$combo})
  let diff_pdown = v(b_pdown_{$combo}) - v(a_pdown_{$combo})
  let diff_nup = v(a_nup_{$combo}) - v(b_nup_{$combo})
  let diff_ndown = v(a_ndown_{$combo}) - v(b_ndown_{$combo})
  meas tran pup find diff_pup at=$&steady_end
  meas tran pdown find diff_pdown at=$&steady_end
  meas tran nup find diff_nup at=$&steady_end
  meas tran ndown find diff_ndown at=$&steady_end
  let gain_vinp = (pup - pdown) / (2 * dv)
  let gain_vinn = (nup - ndown) / (2 * dv)
  let ratio_vinn_to_vinp = gain_vinn / gain_vinp
  echo gain_vinp_mv_per_mv = $&gain_vinp
  echo gain_vinn_mv_per_mv = $&gain_vinn
  echo ratio_vinn_to_vinp = $&ratio_vinn_to_vinp

  let current_12 = @m.xs_base_{$combo}.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs_base_{$combo}.xm2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let current_34 = @m.xs_base_{$combo}.xm3.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs_base_{$combo}.xm4.xm.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm_1 = @m.xs_base_{$combo}.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gm_4 = @m.xs_base_{$combo}.xm4.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
  meas tran charge_12 integ current_12 from=$&steady_start to=$&steady_end
  meas tran charge_34 integ current_34 from=$&steady_start to=$&steady_end
  meas tran gm_time_1 integ gm_1 from=$&steady_start to=$&steady_end
  meas tran gm_time_4 integ gm_4 from=$&steady_start to=$&steady_end
  let charge_12_fc = charge_12 * 1e15
  let charge_34_fc = charge_34 * 1e15
  let gm_time_1_ff = gm_time_1 * 1e15
  let gm_time_4_ff = gm_time_4 * 1e15
  let gm_time_ratio_4_to_1 = gm_time_4 / gm_time_1
  echo charge_m1_m2_fc = $&charge_12_fc
  echo charge_m3_m4_fc = $&charge_34_fc
  echo integrated_gm_m1_ff = $&gm_time_1_ff
  echo integrated_gm_m4_ff = $&gm_time_4_ff
  echo integrated_gm_ratio_m4_to_m1 = $&gm_time_ratio_4_to_1

  meas tran a_at_end find v(a_base_{$combo}) at=$&steady_end
  meas tran b_at_end find v(b_base_{$combo}) at=$&steady_end
  echo a_at_end_v = $&a_at_end
  echo b_at_end_v = $&b_at_end
end

* Tail voltages in the steady compare
foreach combo shared_normal shared_case
  meas tran tail_at_edge find v(xs_base_{$combo}.tail) at=$&steady_start
  meas tran tail_at_end find v(xs_base_{$combo}.tail) at=$&steady_end
  echo {$combo}_tail_at_edge_v = $&tail_at_edge
  echo {$combo}_tail_at_end_v = $&tail_at_end
end
foreach combo split_normal split_case
  foreach tail tail12 tail34
    meas tran tail_at_edge find v(xs_base_{$combo}.{$tail}) at=$&steady_start
    meas tran tail_at_end find v(xs_base_{$combo}.{$tail}) at=$&steady_end
    echo {$combo}_{$tail}_at_edge_v = $&tail_at_edge
    echo {$combo}_{$tail}_at_end_v = $&tail_at_end
  end
end

* First compare after idle, normal condition
foreach combo shared_normal split_normal
  echo
  echo {$combo}, first compare after idle
  let diff_pup = v(b_pup_{$combo}) - v(a_pup_{$combo})
  let diff_pdown = v(b_pdown_{$combo}) - v(a_pdown_{$combo})
  meas tran pup find diff_pup at=$&first_end
  meas tran pdown find diff_pdown at=$&first_end
  let gain_vinp = (pup - pdown) / (2 * dv)
  echo first_gain_vinp_mv_per_mv = $&gain_vinp
  meas tran a_at_end find v(a_base_{$combo}) at=$&first_end
  echo first_a_at_end_v = $&a_at_end
end
.endc

.end
