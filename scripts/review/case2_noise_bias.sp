Case 2 of the second review: input-device gm at the static point and mid-integration

* Inputs and clock
.param vdd=1.2 vcm=0.84
.param period=4n edge=20p

* Midpoint of the fourth compare, which is in periodic steady state
.param midpoint=14.01n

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

* Input stage with one tail, all inputs at the common mode
.subckt stage a b clk clkb vdd vss
Vcm cm vss {vcm}
XM1 a cm tail vss input_device w={w_input} l={l_input}
XM3 a cm tail vss input_device w={w_input} l={l_input}
XM2 b cm tail vss input_device w={w_input} l={l_input}
XM4 b cm tail vss input_device w={w_input} l={l_input}
XMtail1 tail clk cap vss sky130_fd_pr__nfet_01v8_lvt W={w_switch} L={l_switch}
XCtail cap vss tail_capacitor w={w_cap} l={l_cap}
XMreset cap clkb vss vss sky130_fd_pr__nfet_01v8_lvt W={w_reset} L={l_reset}
XMA a clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
XMB b clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W={w_precharge} L={l_precharge}
Ca a vss {c_node}
Cb b vss {c_node}
.ends

* Supply and clocks
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vclkb clkb 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})
Vclk_high clk_high 0 {vdd}

* Clocked stage for the transient
Xclocked a_clocked b_clocked clk clkb vdd 0 stage

* Stage held with clk high for the static .op
Xstatic a_static b_static clk_high 0 vdd 0 stage

* M1 copy forced to the mid-integration bias
* The sources start at the common mode and are set from the transient.
Vforce_drain force_drain 0 {vcm}
Vforce_gate force_gate 0 {vcm}
Vforce_source force_source 0 {vcm}
Xforced force_drain force_gate force_source 0 input_device w={w_input} l={l_input}

.csparam midpoint={midpoint}

.control
set num_threads=1
save all @m.xclocked.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[gm]

* Bias at the midpoint of a real integration
tran 2p 15.2n
meas tran tail_mid find v(xclocked.tail) at=$&midpoint
meas tran a_mid find v(a_clocked) at=$&midpoint
meas tran b_mid find v(b_clocked) at=$&midpoint
meas tran gm_transient find @m.xclocked.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[gm] at=$&midpoint
echo
echo midpoint_tail_v = $&tail_mid
echo midpoint_a_v = $&a_mid
echo midpoint_b_v = $&b_mid
echo transient_gm_m1_s = $&gm_transient

* Force that bias and solve both points
alter vforce_drain = $&a_mid
alter vforce_source = $&tail_mid
op

let gm_static = @m.xstatic.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_static = @m.xstatic.xm1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_forced = @m.xforced.xm.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_forced = @m.xforced.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let gm_ratio = gm_forced / gm_static
let gm_over_id_static = gm_static / id_static
let gm_over_id_forced = gm_forced / id_forced
let tail_static = v(xstatic.tail)
let a_static_v = v(a_static)

echo static_tail_v = $&tail_static
echo static_a_v = $&a_static_v
echo static_id_m1_a = $&id_static
echo static_gm_m1_s = $&gm_static
echo static_gm_over_id = $&gm_over_id_static
echo midpoint_id_m1_a = $&id_forced
echo midpoint_gm_m1_s = $&gm_forced
echo midpoint_gm_over_id = $&gm_over_id_forced
echo gm_ratio_midpoint_to_static = $&gm_ratio
.endc

.end
